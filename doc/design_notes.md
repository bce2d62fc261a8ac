# Design notes

## Leakage sweep

Standby is held to 400 nA for the whole macro at the fast corner, 1.2 V and 125 C, so we swept
the off-state current of single sg13_lv devices before sizing the cell. Each device has its gate
at its source and 1.2 V across it. The table comes from `benches/leakage_sweep.sp` (`make leakage`,
kit models at ff, 1.2 V, 125 C, schematic).

| L (um) | NMOS W 0.15 | NMOS W 0.3 | NMOS W 0.6 | NMOS W 1.0 | PMOS W 0.15 | PMOS W 0.3 | PMOS W 0.6 | PMOS W 1.0 |
|---|---|---|---|---|---|---|---|---|
| 0.13 | 2.11 | 1.94 | 3.77 | 6.67 | 2.62 | 5.00 | 9.12 | 13.88 |
| 0.15 | 2.89 | 2.98 | 5.63 | 9.84 | 2.24 | 3.20 | 5.37 | 7.97 |
| 0.18 | 4.70 | 5.09 | 9.23 | 15.77 | 1.77 | 2.14 | 3.40 | 4.98 |
| 0.25 | 9.54 | 10.33 | 17.41 | 28.65 | 1.13 | 1.30 | 2.02 | 2.94 |
| 0.35 | 14.72 | 15.53 | 24.67 | 39.40 | 0.72 | 0.90 | 1.42 | 2.07 |
| 0.5 | 18.23 | 18.72 | 28.42 | 44.36 | 0.47 | 0.66 | 1.05 | 1.55 |
| 0.75 | 18.92 | 18.98 | 27.82 | 42.63 | 0.31 | 0.47 | 0.77 | 1.15 |
| 1.0 | 17.81 | 17.63 | 25.37 | 38.52 | 0.23 | 0.37 | 0.62 | 0.93 |

Off-current in nA. The same deck puts one cell of the final sizes in each state, with the
bitlines at 1.2 V and the wordline low. It leaks 9.45 nA in either state.

What we read from it:

- The NMOS off-current rises with length up to 0.5 um and stays there. The short-channel
  threshold of sg13_lv NMOS sits well above the long-channel one, so a longer NMOS leaks more.
  The plan's idea that a longer access device also cuts bitline leakage does not hold on this kit.
- The minimum NMOS leaks about 2 nA at any width up to 0.3 um. A cell always has one pull-down
  and one access device off with the full supply across them, so about 4 nA a cell is a floor for
  any 6T sizing, and 256 cells take about 1 uA before the pull-ups and the periphery.
- PMOS leakage falls with length as usual, so the pull-ups are drawn at 0.3 um, and the idle-off
  pull-ups of the row drivers and phase buffers are drawn longer than minimum.

We kept the access device at 0.15/0.18 um for the dose margin (below), at a cost of about 2.6 nA
a cell over a minimum-length access device. The cell is then 9.45 nA and the macro 3817 nA at the
fast corner (standby bench in the sign-off run, schematic, with the two-stage sense amplifier). Standby stays open. Closing it needs the bitlines to float
in idle or a source bias on the array, and either changes the interface.

## Cell sizing

Cell ratio and access length were chosen from DC runs of the read half-cell with the mean 100 krad
shift applied (NMOS threshold 29.7 mV lower, PMOS 8.0 mV higher), at 1.08 V.

| Pull-down | Access | Read margin, tt 25 C | Read margin, ff 125 C | Read current, ss -40 C |
|---|---|---|---|---|
| 0.42/0.13 | 0.15/0.13 | 201 mV | | |
| 0.6/0.13 | 0.15/0.13 | 225 mV | 159 mV | 42 uA |
| 0.6/0.13 | 0.15/0.18 | 235 mV | 175 mV | 36 uA |

The fast corner at 125 C is the worst for read margin. With a margin sigma of about 35 mV under
dose, 175 mV leaves mean minus 3 sigma near 70 mV, where the minimum-length access leaves 55 mV.
The read current stays twice the 15 uA budget. With every device drawn
separately (100 samples a corner, kit mismatch and dose together) the sign-off run measured a
mean of 136.8 mV and a sigma of 19.6 mV at ff_hot, so 78.1 mV at mean minus 3 sigma. The mean
is lower than the half-cell estimate because the smaller lobe of each sample is taken.

## Sleep mode

The sleep mode below is in the macro in sign-off, with its standby bench and the project's rows
`sleep_retention` and `sleep_100krad`. It was first built on commit b5a14c5 of main and taken out
again in commit a23faf5, since whole-macro pattern runs stopped in ngspice under trapezoidal
integration and gear then looked too slow for CI. Since the stressed copy shifts thresholds
instead of lifting gates, gear runs a pattern run at the trapezoid's cost, so every bench now
integrates with gear and the sleep mode is back (Failures met).

Standby is met, where it can be, in a retention mode entered with SLP. The pull-down sources of
every cell sit on VSS_CELL, one rail per column pair, and `sram_sleep` holds the footer (4.0/0.13,
on while SLP is low) and a diode-connected clamp (1.0/0.13) from VSS_CELL to VSS. In sleep the
control holds PCH_N high, so precharge is off and the bitlines float, and the footer turns off, so
VSS_CELL rises until the clamp and the footer's own leakage carry what the cells leak. The row
drivers are never gated, so the wordlines stay low through their pull-downs. Q holds the last
word read, because the output latches keep their supply.

### Leakage by block

`benches/leakage_blocks.sp` (`make leakage`, schematic, ff, 1.2 V, 125 C) gives each block its own
supply, with the lines the macro holds high fed from it too. The macro figures multiply the
block by its count (row drivers by how many see both, one or neither predecode line high at
address 0). The first column was measured on the first cut. The sleep column is `make leakage`
on the macro in sign-off, whose periphery has the longer idle-off PMOS of the second standby
attempt below and the SAE driver's last stage at 4.0/8.0 um (73 nA of control before that
change, 2001 nA in all).

| Block | Count | First cut, awake idle (nA) | Sleep (nA) |
|---|---|---|---|
| Cells, with their sleep switches | 256 (8 pairs) | 2422 | 685 |
| Sense amplifiers | 8 | 1034 | 1034 |
| Write drivers | 8 | 65 | 82 |
| Row drivers | 16 | 82 | 66 |
| Predecoders | 2 | 104 | 61 |
| Control | 1 | 135 | 82 |
| Precharge and mux | 16 | 0 | 0 |
| Sum | | 3842 | 2010 |

The first-cut sum agrees with the 3817 nA of the first sign-off run's standby bench. Asleep, a
column pair settles at VSS_CELL = 217 mV and 85.7 nA (2.7 nA a cell against 9.5 nA awake). The
sense amplifiers are now the larger half. Each holds its latch supply device (4.0/0.13 PMOS,
55 nA) and two NAND pairs of its output latch and output gate (1.0/0.13 PMOS) off with the whole
supply across them. They keep their first-cut sizes (Standby attempts, below).

### Retention limit of VSS_CELL

`benches/retention.sh` (`make retention`) sweeps VSS_CELL on one 100 krad column at 1.08 V and
-40 C, with row 0 holding its value through its three worst 3 sigma dose draws (pull-down on the
low side and pull-up on the high side weak, access device on the low side strong) and the other
rows at their own seeded draws. The limit is the highest VSS_CELL at which row 0 still holds
(schematic, the run of this change).

| Process | Bitlines | Holding 0 (mV) | Holding 1 (mV) |
|---|---|---|---|
| ss | precharged | 526 | 525 |
| ss | floating | 612 | 545 |
| sf | precharged | 569 | 577 |
| sf | floating | 728 | 719 |

Floating bitlines raise the limit by 20 to 150 mV, since the access device's dose resistor then
no longer feeds the low node from a precharged line. The clamp must therefore hold VSS_CELL below
545 mV at ss_cold after 100 krad. A column pair with the stressed copy (schematic, one seeded
draw, DC) settled at 466 mV at ss_cold, 452 mV at sf_cold and 463 mV at fs_hot, 80 to 90 mV under
the limit. A DC point of the whole macro at ss_cold after 100 krad settled at 481 mV with every
cell on its side, but the transient sleep bench lost four cells there with the first clamp, and
the clamp was widened (Choosing the clamp, below).

### Choosing the clamp

The two bounds pull the clamp in opposite directions. At ff_hot, unstressed, the cells leak less
the higher VSS_CELL rises, about a decade per 0.3 V. At ss_cold after 100 krad every NMOS carries
its 120 Mohm dose resistor, the pair leaks about 0.2 uA whatever the bias, and the clamp must sink
that below the retention limit. A diode-connected device conducts far more at 125 C than at
-40 C, so no passive clamp sits high at ff_hot and low at ss_cold at once. Column pairs run at
the pair level (schematic, DC, ff 1.2 V 125 C unstressed and ss 1.08 V -40 C at 100 krad):

| Clamp | VSS_CELL ff_hot (mV) | Pair leakage ff_hot (nA) | VSS_CELL ss_cold, 100 krad (mV) |
|---|---|---|---|
| none, 4.0 um footer alone | 557 | 27 | runs away with the dose current |
| NMOS diode 0.3/0.13 (first choice) | 217 | 86 | 466 |
| NMOS diode 0.15/0.13 | 193 | 71 | 490 |
| PMOS diode 0.6/0.13 | 263 | 64 | 552 |
| PMOS diode 0.15/0.13 | 297 | 55 | 596 |

We first kept the NMOS diode at 0.3/0.13, which left 80 mV to the floating-bitline limit at
ss_cold. A longer NMOS leaks more on this kit (0.15/2.0 gave 121 mV at ff_hot), so length is no
lever. The way out is a clamp referenced to a bias that follows temperature, which is not built.

With the sleep mode in the whole macro, the `sleep_100krad` bench (stressed copy of the whole
macro, 20 ms asleep, then woken and read back; `signoff sim` in build/, schematic, gear with
abstol 1 pA) lost four cells of one column pair (bit 4) at ss_cold with the 0.3/0.13 clamp, with
VSS_CELL of bit 0 at 480.7 mV. Those cells sank slowly over about 1 us as VSS_CELL rose, and the
trapezoid gave five, so the loss is the circuit's, not the integration's. The single-cell limit of
the table above holds one row's worst draws with the pair's other draws seeded, and the whole
macro's other pairs carry other draws, so it is not a bound on every pair. A wider clamp holds
VSS_CELL lower (same bench, ss_cold at 100 krad, and the standby bench at ff, 1.2 V, 125 C):

| Clamp | VSS_CELL ss_cold, 100 krad (mV) | Cells lost | Smallest split at the end of sleep (mV) | Standby at ff_hot (nA) | VSS_CELL ff_hot (mV) |
|---|---|---|---|---|---|
| NMOS diode 0.3/0.13 | 480.7 | 4 | | 2013.9 | 217.3 |
| NMOS diode 0.6/0.13 | 449.4 | 0 | 493.9 | 2054.7 | 194.6 |
| NMOS diode 1.0/0.13 (chosen) | 427.5 | 0 | 532.2 | 2097.5 | 173.8 |
| NMOS diode 2.0/0.13 | 399.7 | 0 | | 2172.4 | 143.6 |

The clamp is now 1.0/0.13, about 50 mV under the level where cells were lost, for 84 nA more at
ff_hot than the first choice. Holding the data after dose comes before standby, which is missed
by five times either way.

### Awake drop of VSS_CELL

The access bench prints the largest VSS_CELL of bit 0 during its read. In the `.ci/run` of
commit 3a98276 (schematic, 100 krad) it rose from 12.1 mV at ss_cold to 20.97 mV at ff_hot and
125 C, against the plan's 20 mV. The footer (4.0/0.13) is not widened for it, since the read
access and the read noise margin are met with it and a wider footer leaks more in sleep.

### Standby attempts

The locked standby row (whole macro, ff, 1.2 V, 125 C, unstressed) is 400 nA, and the design
target was 300 nA. It is not met.

1. Sleep mode with the first-cut periphery: 2125 nA (standby bench, schematic, run by hand at ff,
   1.2 V, 125 C), VSS_CELL 217 mV, every cell held and read back.
2. The periphery's idle-off PMOS drawn longer where timing allows (sense amplifier output latch,
   output gate and its mirror at 0.25 um, row driver pull-up 1.2/0.3, predecoder and select
   inverters, write driver data inverter, the SLP device of the precharge NOR), and the sense
   latch supply at 4.0/0.18: 1463 nA (`signoff sim` of the standby bench on the schematic). The
   latch supply at 0.18 um raised the sense offset sigma at ff_hot from 10.65 to 11.38 mV (50
   samples), so it went back to 0.13 um (1655 nA). The longer output-latch PMOS then brought
   back the stressed timestep stops (Failures met), so the sense amplifier went back to its
   first-cut sizes, at about 350 nA more. The other changes of this attempt stay.
3. The cell pull-up at 0.15/1.0, the first lever against the off pull-up's leakage: a column pair
   asleep fell from 85.7 to 68.5 nA, but the read noise margin at ff_hot fell to 25.7 mV at mean
   minus 3 sigma (100 samples, limit 50 mV), so the pull-up stays at 0.15/0.3. The PMOS clamps of
   the table above were the other part of this attempt.

What remains is the sense amplifiers (1034 nA) and the cells (685 nA). Meeting 400 nA needs the
sense amplifier's supply gated in sleep with its output held, and a clamp referenced to a bias.
Both change the periphery's ports or add a bias block, which this change does not do. The row
stays pending with the figure of the final sign-off run.

## Failures met

- **Trapezoidal integration stopped eleven of the twenty pattern runs of one whole sign-off
  run** (on commit 0afed69, stopped early): one at ss_cold unstressed, four at 100 krad and all
  five at 300 krad, each with a timestep too small about 1 ns after SAE, where the sense
  amplifiers resolve. ngspice names the first node that fails its convergence test, and that was
  always a0, the first node of the deck, so a0 is not the cause. Single changes moved the stops
  without removing them: a 0.01 fF capacitance on every node (`cshunt`), 20 fF in place of 4 fF
  on the input pins, tighter or looser tolerances, and the first-cut sense amplifier each cured
  one case and failed another. Gear ran past the stop in every case tried (the unstressed run,
  three 100 krad and three 300 krad runs, each to 20 ns past its stop). A whole sign-off run
  under gear (commit f61ca31) was stopped after 45 minutes, when none of its first eight pattern
  runs had finished and the 300 krad run at ff_hot had stopped under gear too, at 1.385 us. At
  that pace the run would pass the two hours that CI allows. The macro in sign-off therefore
  went back to the first cut's circuit and wire loads under trapezoidal integration (commit
  a23faf5), which completed every pattern run of the first sign-off run. The sleep mode came back
  with gear (next entry).
- **The trapezoid still stopped the sleep-mode macro with the threshold-shift copy.** The
  sleep-mode revision was put back on the threshold-shift copy and the 1 ns largest step, and
  run by `signoff sim` in build/ (schematic, one bench and corner a call, up to eight runs
  sharing the machine). Every pattern run at ss_cold stopped with a timestep too small: the
  unstressed run at 47.7 ns, the two 100 krad samples at 7.6 and 327.6 ns, the 300 krad
  checkerboard at 47.5 ns. At ff_hot the two 100 krad samples stopped at 87.2 ns and 2.007 us.
  Every stop fell 0.5 to 1.1 ns after an SAE rise. A dump of every node up to a stop showed the
  fastest nodes to be the sense amplifiers' latch supply (T2) rising and SAEB and DP falling, at
  3 to 5 V/ns in all eight bits. On the unstressed ss_cold run cut short at 400 ns, single changes each ran
  past the first stop: 4 fF pins, no extracted wiring in the column io, VSS_CELL tied to VSS,
  the first cut's periphery lengths, a shunt capacitance of 0.1 fF or 1 fF on every node,
  chgtol 1e-16 and trtol 1. The first cut's wordline load did not, and the first cut's bitline
  load stopped at 7.7 ns, so as before a change moves a stop rather than curing it. The SAE
  driver's last stage at 4.0/8.0 um, for the extracted SAE wire, moved the stops to 27.3, 47.4,
  107.4 and 447.5 ns and ran the ff_hot samples through. Gear ran all four stopped ss_cold runs
  to the end (0 errors each) in 19.0 to 20.2 CPU minutes with eight runs sharing the machine,
  the trapezoid's cost at the other corners (19.1 to 20.0 CPU minutes at tt and ff_hot). The
  trapezoid then also stopped the stressed sleep run at ss_cold, sf_cold and fs_hot (in sleep or
  at the wake) and, after the SAE driver change, the access read at ss_cold and -40 C, which had
  run through before it. The configuration now integrates every bench with gear. Gear in turn
  stopped the 300 krad checkerboard at ff_hot at 1.605 us, 0.65 ns after a wordline rise, which
  the trapezoid had run through (0 errors, split 1053 mV). As before, gear at ff_hot and the
  trapezoid at ss_cold stop different runs, and of the runs tried none stopped under both.
  `benches/stressed.sh` therefore runs a stressed run that gear stops again whole with the
  trapezoid, keeps the first log as `run_gear.log` and fails on any second stop. The
  unstressed benches have no second run, since sign-off runs their decks itself. In a
  `signoff sim` run of the 300 krad bench at ff_hot the checkerboard was run again that way and
  gave 0 errors and a split of 1053.0 mV, and both solid-column reads 0 errors. That run's note
  of the rerun carried the stop's "time = ..." from the log, which sign-off reads as a figure, so
  the row failed. The note is now a comment line that gives the time without an equals sign.
- **The stressed sleep run needed a tighter abstol.** Under gear with the configuration's 0.1 nA
  the stressed sleep run still stopped at ss_cold, 1.43 us into sleep, where the whole macro
  draws about 1 nA, and the unstressed run at fs, 1.2 V and 125 C came back with 184 cells
  flipped, each in a single step of over 1 us. The sleep bench sets abstol 1 pA in its control
  block, with which both ran through and every cell held.
- **Power rose above its limit with the extracted wire loads.** The power bench at tt gave
  126.4 uW on the sleep-mode macro (trapezoid, clamp 0.3/0.13), against 96.6 uW on the first cut
  and a limit of 120 uW. The same run with the first cut's estimated loads on the column and
  column io gave 98.9 uW, and with the SAE driver at its former 2.0/4.0, 125.4 uW. So the
  extracted wiring of the column and column io costs about 27 uW: the SAE wire (16.6 fF a column
  io, about 10 uW), the data lines in the column io (11.5 to 12 fF a side, about 7 uW), the
  heavier bitlines (about 5 uW) and PCH_N (about 4 uW), by C V squared f. The plan's budget was
  20 fF of bitline and data line a side, and the drawn column has about 35. With gear and the
  1.0/0.13 clamp the bench gave 127.25 uW. The row is pending. The levers are the column io's
  routing of SAE and the data lines, which the layout sets, and a wordline that ends at SAE,
  which the host's phases do not have.
- **The input pins carried 4 fF.** With the drawn column io 107 um tall and the array 103 um wide,
  a pin reaches its first gate over about 100 um, so the sleep-mode revision gave each input pin
  20 fF. The macro in sign-off keeps the first cut's 4 fF until the drawn macro is listed.
- **The whole macro asleep had no reliable DC point.** The first sleep bench started from a DC
  point with SLP high. With `.nodeset` on the cells, ngspice fell back to gmin stepping and lost
  the nodesets, and every cell came up holding a one. With only the high node set, gmin stepping,
  source stepping or both failed at some corners (tt, ff_hot at 1.32 V, and the stressed copy at
  ss_cold with a singular matrix), and a run took up to 8 CPU minutes. The bench now enters
  sleep at 0 from the set idle state, as the macro does in use, and stays asleep for 20 ms. The
  static macro takes steps of 0.2 ms, VSS_CELL settles on the cells' own leakage (at ss_cold
  unstressed to 272.5 mV, the value that the DC point gave), and the drift over the last 4 ms is
  printed.
- **The stressed whole macro asleep stops in ngspice.** At ff_hot the 100 krad sleep run stopped
  3.1 us into sleep with a timestep too small at node a0, after singular-matrix warnings at a
  storage node, and at ss_cold it ran past 10 CPU minutes. Run by hand on the schematic from a
  DC point (tighter abstol, ss_cold), the same sleep took 7.4 CPU minutes and gave every cell
  on its side with VSS_CELL at 481 mV. The `sleep_100krad` row was then left out of sign-off.
  It is back with the threshold-shift copy, gear and abstol 1 pA (below).
- **Longer PMOS in the sense amplifier's output latch brought back the timestep stops.** With
  the output latch, output gate and mirror PMOS at 0.25 um, both 100 krad pattern samples at
  ss_cold stopped with a timestep too small at node a0, 0.9 ns after SAE (cycles 3 and 7). With
  the first-cut sizes the same draw ran past that point. The amplifier keeps its first-cut sizes.
- **A cell pull-up of 0.15/1.0 um lost the read margin.** It cut a column pair's sleep current
  from 85.7 to 68.5 nA, but the butterfly at ff_hot and 1.08 V gave 25.7 mV at mean minus 3 sigma
  (100 samples) against 50 mV. The pull-up stays at 0.15/0.3.
- **The estimated wire loads were too light for the drawn column.** The drawn tile is 6.46 um
  wide, and the extraction gave 15.0 fF a bitline, 11.5 to 12.0 fF of data line, 16.6 fF of SAE,
  7.2 fF of PCH_N and 33 fF of VSS_CELL inside each column or column io, against 10.4 fF, 2.4 fF
  and nothing estimated. The sleep-mode revision carried the extracted wiring, and the macro in
  sign-off keeps the first cut's estimates (pending).
- **The whole macro on the extracted column was too slow for CI.** With `sram_column` and
  `sram_column_io` listed with their layouts, an access read at tt passed its 10-minute limit and
  the standby run stopped with a timestep too small. The extracted read access at tt, 125 C was
  2.86 ns against about 2.3 ns on the schematic of the time. The models configuration runs the
  schematic leaves instead.
- **Standby read 384 uA.** Both inputs of each output SR latch start high, so the operating point
  put every latch and its output buffer at the metastable point. The benches now set each latch
  to a known state with `.ic`, as a real latch resolves from noise at power-up.
- **Stressed runs stopped with a timestep too small at node a0.** The operating point left 256
  cells metastable, and the stressed copy could not follow them as they resolved. Every
  whole-macro sequence now starts from set cell and latch states (`.ic`). Gear then still stopped
  a stressed write run and a schematic power run, and trapezoidal integration set by a second
  `.option` line in the stressed deck still stopped two 100 krad pattern runs at ss_cold (cycles
  63 and 71). Tighter tolerance (reltol 1e-4) got past that point at twice the run time, while
  rshunt, vntol, itl4, Sparse 1.3 in place of KLU and a damped trapezoid (xmu 0.4) did not.
  The configuration now sets trapezoidal integration for every run, and the sense amplifier was
  redesigned in the same step (below). After both changes the ten 100 krad pattern runs of the
  sign-off run completed. Which of the two cured the stop was not isolated.
- **Stressed runs took 60 % more Newton iterations than the schematic.** The gate-series dose
  sources carry tiny displacement currents, which the default abstol of 1 pA held back. Every run
  uses abstol 0.1 nA, which brought the stressed runs back within 15 % of the schematic.
- **The first sense amplifier could not meet 12 mV.** Its SR latch hung straight on the StrongARM
  nodes and loaded them by the stored bit, so the offset followed the previous read by about
  42 mV, and the kit mismatch alone gave about 29 mV sigma at tt. With the data lines near VDD
  the StrongARM pair leaves saturation before its latch fires, so no sizing of it reached 12 mV.
  The amplifier is now a two-stage latch with inverters in front of the SR latch. Its offset no
  longer depends on the last read, and a `signoff sim` run of 50 samples a corner gave 8.1 to
  10.7 mV sigma (ff_hot the worst). After dose, about 35.7 mV per NMOS threshold is expected to
  give 51 to 59 mV of offset sigma, estimated from the measured sensitivities and not simulated.
- **The first pattern run projected to 75 CPU minutes.** A print step of 20 ps also capped the
  internal step. At 200 ps the run takes 21.4 CPU minutes at tt, which is still twice the plan's
  10-minute budget. The load of about 2100 PSP devices is 90 % of the time.
- **A butterfly sweep failed on its second half.** The sweep limit was a control-language vector
  named vdd, which the first sweep's node voltage vdd replaced. It is now named supply.
- **PWL times collided after 1 us.** Four significant digits made 2.0001 us equal to 2 us. The
  stimulus now prints times in ns to 1 ps.
- **Input pins had no wire load.** The top level left its input pins with only their 200 ohm feed
  and the gates behind them. It now carries 4 fF of estimated wire on each input. This was found
  while chasing the timestep stop above, which it did not cure.
- **The whole sign-off run came to about 110 minutes.** The 300 krad pattern row is the last in
  the limits, so its five runs of 165 cycles started after an hour and set the end of the run,
  close to the two hours that CI allows. The access bench wrote the 15 other rows of its column
  before each of its two reads (38 cycles), and the 300 krad bench wrote 16 rows before each
  solid-column read. Both now start those rows from initial states (`.ic`) and write only the
  target and one neighbour, so the access bench runs 2 runs of 5 cycles and the 300 krad bench
  129 cycles and 2 runs of 4. The access time at ss_cold and -40 C moved from 2.274 to 2.272 ns.
- **Two samples of the 100 krad pattern row printed the same.** Both printed 0 errors and nothing
  else, and sign-off refuses a sampled row whose runs all print the same, since it cannot show
  that mismatch acted. The pattern benches now also print `split_mv`, the smallest split of the
  bit 0 data lines at SAE over all reads, signed towards the expected bit.

## Write driver and sense amplifier layout

`layout/sram_io.tcl` draws `sram_write_driver` and `sram_sense_amp` in Magic with the kit's
device generators. `draw_write_driver` and `draw_sense_amp` each build their cell in Magic's
working directory and return the pin places. Each device takes its `w` and `l` from the leaf's
schematic at build time. A device wider than 2 um is split into fingers of at most 2 um. Devices
are stacked in rows, each placed from the generated cell's own geometry, so a change of size
moves the rows and keeps the rules. Every terminal leaves its row on a Metal2 stub at a height of
its own and ends on a vertical Metal3 track of its net. The tracks run over the devices.

Both cells are drawn as two mirrored halves. A row holds a device on the left and its partner
(XMNL and XMNR, XMB1 and XMQ1, XMLW and XMRW) flipped on the right. The right half of the tracks
is the mirror image of the left with each net's partner (DN and DP, ON and OP, SN and SP). Devices
without a partner (XMT, XMEN, XMEP, XMT2 and the data inverter) and the cross-coupled keepers sit
on the centre line and reach the tracks of both halves. ON, OP, SQ and SQB are joined across the
halves by Metal4 bridges. Each cell ties its substrate with p-tap straps on VSS and each n-well with n-tap
straps on VDD. The straps carry Metal1 and Metal2 across the full width.

| Cell | Width (um) | Height (um) | Area (um2) | Devices |
|---|---|---|---|---|
| sram_write_driver | 6.65 | 12.79 | 85.1 | 10 |
| sram_sense_amp | 6.65 | 39.40 | 262.4 | 34 and 4 dummies |

Both cells take the width of the wider one, so DL and DLB sit on the same tracks in each and the
column's data lines can run straight down through the write driver onto the sense amplifier.
Coordinates are from each cell's lower left corner.

| Cell | Pin | Layer | Rectangle (um) |
|---|---|---|---|
| sram_write_driver | DL | Metal3 | 0.51 to 0.71, 12.59 to 12.79 |
| sram_write_driver | DLB | Metal3 | 5.94 to 6.14, 12.59 to 12.79 |
| sram_write_driver | WE | Metal3 | 3.225 to 3.425, 12.59 to 12.79 |
| sram_write_driver | PCH_N | Metal3 | 3.225 to 3.425, 10.92 to 11.12 |
| sram_write_driver | D | Metal3 | 4.71 to 4.91, 8.89 to 9.09 |
| sram_write_driver | VSS | Metal2 | full width, 5.55 to 5.85 |
| sram_write_driver | VDD | Metal2 | full width, 0.33 to 0.63 |
| sram_sense_amp | DL | Metal3 | 0.51 to 0.71, 39.20 to 39.40 |
| sram_sense_amp | DLB | Metal3 | 5.94 to 6.14, 39.20 to 39.40 |
| sram_sense_amp | SAE | Metal3 | 0.51 to 0.71, 32.72 to 32.92 |
| sram_sense_amp | Q | Metal3 | 5.12 to 5.32, 9.98 to 10.18 |
| sram_sense_amp | VSS | Metal2 | full width, 39.08 to 39.38 (also straps at 33.24 to 33.54 and 0.02 to 0.32) |
| sram_sense_amp | VDD | Metal2 | full width, 24.01 to 24.31 |

The signal pins are the upper ends of their tracks. The sense amplifier has three VSS straps and
the write driver one of each rail. Every strap is joined inside its cell.

### Input pair

XMIL and XMIR are drawn as four fingers each, at a quarter of their width (1.5 um for 6.0 um), in
two rows of six fingers: dummy, A A, B B, dummy over dummy, B B, A A, dummy. The two fingers of
one device share their drain, so every drain stripe is inside a row and DN and DP see the same
diffusion. The second row takes the devices in the other order, which puts the pair on a common
centroid in both directions and gives each device one end beside a dummy. The dummies share the
tail stripes and have gate, source and drain on TAIL, so LVS drops them. A's gates are joined by
vias above each row and B's below it, and a VSS strap lies both above and below the pair, so DL
and DLB have the same neighbours. The drawing stops with an error if a finger would be shorter
than 1.28 um, since three stubs then no longer fit in a stripe.

### Results

From a `signoff run` of a scratch analog configuration (drc, lvs and pex) on the extracted
layout, capacitance only:

| Cell | DRC (kit KLayout deck) | LVS | Wiring (fF) | DL (fF) | DLB (fF) |
|---|---|---|---|---|---|
| sram_write_driver | no violation | 10 devices and 7 ports match | 17.0 | 4.43 | 4.59 |
| sram_sense_amp | no violation | 34 devices and 6 ports match | 112.4 | 5.64 | 5.75 |

DL and DLB are the total wiring capacitance on each net inside the cell, to every other net.
Gate and junction capacitance is not included. In the sense amplifier, the wiring on the nets of
each pair agrees within 2 %: DN 13.31 and DP 13.06 fF, ON and OP 14.99 fF each, SN 9.91 and SP
9.81 fF. DL and DLB couple 1.48 and 1.49 fF to TAIL. Antenna rules were not run. The same two
cells were also drawn from copies of the schematics with other sizes (input pair 7.2 um, latch
PMOS 3.0/0.35, stacks 1.4 um, keepers 0.2 um) and passed DRC and LVS unchanged.

### Failures met

- **Every PMOS of the sense amplifier extracted as a thick-oxide device.** The geometry reader took
  Magic's internal unit as 5 nm, but Magic saves a cell at the coarsest scale that holds it, and the
  cells of the 0.3 um latch devices were saved at 10 nm. Those devices were placed 0.4 um off and
  overlapped their neighbours, and Magic's GDS output grew a ThickGateOx over the n-well. The reader
  now takes the scale from each file.
- **Minimum metal area (M1.d, M2.d) failed on 36 shapes.** Via pads on short diffusion stripes and
  stubs whose track lay right above the terminal were below 0.09 and 0.144 um2. Stripe metal now
  reaches 0.36 um below each via top, stubs are at least 0.76 um long, and a track with one stub is
  0.76 um long.
- **The first sense amplifier was one column of devices and badly unbalanced.** With a single set
  of tracks, ON carried 11.8 fF and OP 14.5 fF of wiring, SN 9.1 fF and SP 12.2 fF, mostly from
  their neighbours (OP ran 5.3 fF beside VDD). It was also 61.6 um tall. Drawing the two halves as
  mirror images balanced every pair and brought the height to 39.4 um.
- **DLB coupled 0.56 fF to SAE.** Under a one-row input pair, DLB's stub ran beside the gate stub of
  XMT, while DL's ran beside the VSS strap. A second VSS strap under the pair brought it to
  0.01 fF.
- **DL coupled 0.79 fF to TAIL and DLB 0.56 fF.** In the one-row pattern A A B B B B A A, only A had
  fingers beside the dummies, whose gates are on TAIL. The two-row pattern above gives each device
  one end, which brought both to 1.48 fF, at about 1 fF more wiring on each data line.

## Drawn column

`layout/sram_column.tcl` draws the cell, precharge and mux tiles in Magic with the kit's device
generators and stacks them into `sram_column`. Every device takes its `w` and `l` from the leaf's
schematic at build time, and each tile is placed from the generated cells' own geometry, so a
change of size moves the devices and keeps the rules. `make layout` writes the GDS of each tile and
of the column to `build/layout/`, and with `layout/sram_io.tcl` beside it also the write driver, the
sense amplifier and `sram_column_io`. The LVS schematics of the column and the column io are their
netlists without the wire loads, which `make layout` writes beside the GDS.

The cell tile holds its NMOS in one row (access, pull-down, pull-down, access) and the two pull-ups
above the pull-downs, each inverter's gates joined by a poly strip. Q and QB cross between the rows
on Metal1 to a poly contact on the other inverter's strip. VSS_CELL runs on Metal1 along the lower
edge and VDD with its n-tap along the upper edge, so tiles mirror about both rails. The p-tap on VSS
sits at the lower left corner as a half-tap under the VSS track. Five Metal2 tracks run the length
of the column (VSS, BL, BLB, VSS_CELL, VDD) and each wordline runs across on Metal3. Q and QB are
labelled on their Metal1 risers in the tile. The mux sits below the cells and passes DL and DLB down
on Metal2, and the precharge sits above them.

| Tile | Width (um) | Height (um) | Devices |
|---|---|---|---|
| sram_cell | 6.46 | 2.91 | 6 |
| sram_precharge | 6.46 | 2.03 | 3 |
| sram_colmux | 6.46 | 3.25 | 4 |
| sram_column | 6.46 | 51.84 | 103 |
| sram_column_io | 8.35 | 106.83 | 147, and the sense amplifier's 4 dummies |

The sizes are drawn pitches. Sign-off's area figure of the cell, 23.5 um2, also counts the half-taps
and well that overhang the tile edges. The column pitch is the tile width, 6.46 um. Rails stop
0.1 um and tracks 0.15 um short of the side edges, so columns can abut unmirrored, but no array was
drawn and no DRC was run on abutting columns. In `sram_column_io` the write driver and the sense
amplifier hang below the mux, shifted 0.8 um right. DL and DLB jog on Metal2 to the blocks' Metal3
tracks and run straight down both blocks. PCH_N comes down from the precharge gates on a Metal4
strap, and Metal4 straps take VDD and VSS from the column's tracks to the blocks' Metal2 straps.

### Extracted capacitance

Wiring capacitance to all other nets, summed from the netlists of the whole
`signoff run signoff/sram_column.toml` on commit 6d1d85f with `layout/sram_io.tcl` of the layout-io
branch at 19e9f98 (Magic, capacitance only, extracted layout). The junctions of the devices come on
top from the MOS model, with the drawn areas.

| Net | In sram_column (fF) | In sram_column_io (fF) |
|---|---|---|
| BL | 14.9 | 15.2 |
| BLB | 15.0 | 15.1 |
| DL | 0.6 | 11.5 |
| DLB | 0.6 | 12.0 |
| WL0 | 1.2 | 1.3 |

A bitline with its data line carries 26.7 fF (DL side) and 27.1 fF (DLB side) of wiring before
any junction, against the 20 fF per side budgeted for swing and power. The bitline is 46.6 um of
Metal2 beside a supply track and under 16 Metal3 wordlines, and each data line runs the height of
the write driver and sense amplifier on Metal3. The read still splits wide (below), and the power
row has not been rerun on the drawn column.

### Read split

`benches/column_read.sp` reads row 0 holding 0 while the other 15 rows hold 1 (set by `.ic`), with
every control through 200 ohm and 0.1 ns edges and 20 fF on each data line for the blocks below.
The split of DL and DLB is taken 1.5 ns after the wordline crosses half supply, where the
bench-timed SAE fires. Figures from the same sign-off run, unstressed, extracted column.

| Corner | Split at SAE (mV) | Wordline to a 350 mV split (ns) |
|---|---|---|
| tt | 1187 | 0.35 |
| ss_cold | 939 | 0.69 |
| ff_hot | 1303 | 0.25 |

The row `column_read_split` holds the split to at least 350 mV, the differential budgeted at SAE
after 100 krad. The whole analog run (DRC, LVS and extraction of seven cells, three corners of the
bench and the planted fault) took 21 s of wall time and 34 CPU seconds on two cores, and one run of
the bench took 0.6 to 1.5 s of ngspice analysis in the runs made here.

The planted fault `tests/faults/cell_gate_contact_missing.patch` drops the poly contact that joins
Q to the gates of the QB inverter. LVS of `sram_cell` then finds the QB inverter's gates on a net
of their own, and the faults check passes.

We also built the layout from a scratch copy with the pull-ups at 0.15/1.0 um. The tile grew to
7.16 um wide and every cell passed DRC and LVS (`signoff run --only drc,lvs`, not committed).

### Failures met in the layout

- **A DRC error that no edit moved.** The script saved each tile as a `.mag` beside the GDS, and the
  next run's `load` read that file back, so the old paint stayed under the new. The script now
  writes GDS only and erases a cell's paint and instances before drawing it.
- **The cell's area figure read 9.8e5 um2.** A `FIXED_BBOX` property on the tile made sign-off's
  area figure about 40,000 times the drawn area. Tiles are placed by coordinates, so the property
  was dropped.
- **Half-taps under the minimum areas.** A one-contact p-tap broke the minimum Activ (0.122 um2)
  and pSD (0.25 um2) areas, since the tile alone must pass DRC. The p-tap is now 0.46 um square.
- **The wordline via stack crowded the access device's contacts.** A larger Metal1 pad centred on
  the gate contact came within 0.18 um of the diffusion contacts. The stack now hangs below the
  gate contact, and its pad keeps the generator's upper edge.
- **LVS refused the column's schematic.** `netlist/sram_column.spice` carries the estimated
  bitline loads as capacitors, which LVS counts as ideal elements. `make layout` writes the LVS
  schematic without them.
- **No room for the PCH_N via stack.** The bitline jogs of the precharge sat 0.03 um above where
  the stack's Metal2 pad had to go. The jog vias now sit high on the precharge devices' contacts.
- **A wide tile.** Devices were first spaced by their generated bounding boxes, and a PMOS box
  holds its own n-well, 0.31 um each side, so the tile came out 8.45 um wide and a narrower one no
  longer took the precharge. PMOS are now spaced by diffusion. Narrowing then opened Metal1 notches
  between the Q riser and the pull-down's contact and between the supply drops and their contacts,
  so each riser stands on the access device's contact and each supply joins its two contacts with
  one solid plate. The tile is 6.46 um wide.
- **Metal3 rules at the blocks.** A square Metal3 pad of the DLB jog via reached within 0.12 um of
  the DL track (M3.b), and a via3 at the upper end of the driver's PCH_N track lacked its end
  enclosure (V3.c1). The jog's Metal3 pad now keeps to the track width, and the via3 stands back
  0.16 um from the end.
- **The planted fault went uncaught in a copy merged with main.** The merge dropped `layout` from
  the Makefile's phony targets, and make then took the folder `layout/` for the target and built
  nothing, so the faulty script never reached the GDS. The fault's build is now `make -B layout`.

## Run time and crossings

Each transient bench now holds its own largest step and tolerances in its control block. The
configuration sets gear integration, reltol 1e-3, abstol 0.1 nA and KLU for every run, and a
control block only overrides them with `option` ahead of its `tran`. The trials of this part up to
the sleep mode's return ran under trapezoidal integration, which the configuration set then; gear
came with the sleep mode (Failures met). Every control
block writes `rusage all` to `rusage.txt` in its run folder, which gives the Newton iterations,
the timepoints and the analysis time of each run. All runs below are schematic, one thread,
`signoff sim` in build/, with other simulations on the machine at the same time.

| Bench | Largest step | Options in the control block | Why |
|---|---|---|---|
| pattern_fresh, pattern_100krad, pattern_300krad | 1 ns | none | 17 to 23 % fewer iterations with the stressed copy's threshold shift (below), same reads |
| access_100krad | 200 ps | none | the same, and xmu 0.4 stopped a run (below) |
| write_100krad | 200 ps | none | looser settings moved the flip by more than 1 % |
| sense_offset | 25 ps (was 5 ps) | none | offsets within 0.1 mV, about three times faster |
| power | 200 ps | none | not timed, left as it was |
| standby, sleep_100krad | 200 us | abstol 1 pA | the macro draws about 1 nA asleep at ss_cold (Failures met) |

The unstressed pattern bench had its own control block for a while, with a 1 ns step, reltol
2e-3 and trtol 20 (37 % fewer iterations at tt), while the stressed pattern runs kept 200 ps. That
looser setting was later seen to stop an unstressed run at ss_cold, and since the stressed copy
shifts thresholds instead of lifting gates, a 1 ns step with the configuration's tolerances also
pays for the stressed runs. All three pattern benches now share `pattern_control.spice` at that
setting (Stressed copy through the kit's threshold shift, below).

### Comparison with the tight setting

The tight setting is the one the benches had before: 200 ps largest step (5 ps for the sense
amplifier) and the configuration's options alone. The 100 krad pattern run used `--samples 0`,
which keeps the fixed dose draw of every device (seed 20261222) with the nominal kit models.
CPU minutes are the analysis time that `rusage` prints.

| Bench and corner | Setting | Figures | Newton iterations | CPU min |
|---|---|---|---|---|
| pattern_fresh, tt | tight | 0 errors, split 1139.1 mV | 83866 | 28.5 |
| pattern_fresh, tt | new | 0 errors, split 1138.2 mV | 52974 | 19.5 |
| pattern_100krad, ss_cold | tight, kept | stopped at 1.684 us, timestep too small at a0 | 151622 up to the stop | 27.9 up to the stop |
| access_100krad, ss_cold, -40 C | tight, kept | 2.3001 ns (low read 2.3001, high read 2.2409) | 4878 + 5446 | 2.6 + 3.0 |
| write_100krad, ss_cold, -40 C | tight, kept | 0.3023 ns | 5226 | 2.5 |
| sense_offset, tt, 4 samples | tight | -0.73, 14.60, 14.99, 7.18 mV | 44258 to 44403 a run | 0.18 to 0.20 a run |
| sense_offset, tt, 4 samples | new | -0.73, 14.70, 14.99, 7.18 mV | 10718 to 11045 a run | 0.05 to 0.06 a run |
| sense_offset, ff_hot, 4 samples | tight | -2.10, 14.70, 19.48, 3.76 mV | 43557 to 43920 a run | 0.17 to 0.18 a run |
| sense_offset, ff_hot, 4 samples | new | -2.10, 14.70, 19.58, 3.76 mV | 10800 to 10946 a run | 0.05 a run |

The stressed benches kept the tight setting. These trials, on the stressed write and access
runs at ss_cold and -40 C unless noted, are why:

| Trial | Write flip | Write iterations, CPU min | Access, low read |
|---|---|---|---|
| tight | 0.3023 ns | 5226, 2.5 | 2.3001 ns, 4878, 2.6 |
| 1 ns step | 0.3031 ns | 9581, 3.8 | not run |
| 1 ns step, reltol 2e-3, trtol 20 | stopped at 45.4 ns, timestep too small at a0 | | not run |
| 1 ns step, reltol 2e-3, trtol 20, xmu 0.4 | stopped at 4.85 ns, timestep too small at a0 | | 9222 iterations, 4.3 min, and the high read passed the 10-minute limit |
| reltol 2e-3, trtol 20 | 0.3073 ns (+1.7 %) | 5090, 2.6 | not run |
| xmu 0.4 | 0.2961 ns (-2.1 %) | 6885, 3.4 | 2.2766 ns (-1.0 %), 6051, 2.9 |
| xmu 0.4, ff_hot at 1.08 V and -40 C | not run | | stopped at 85.6 ns, timestep too small at a0 |
| tight, ff_hot at 1.08 V and -40 C | not run | | 2.2307 ns, 6974, 3.6 |

The stressed copy takes more Newton iterations a timepoint as the step grows (14 to 17 at 1 ns,
6 at 200 ps), so a larger step saves nothing there. Every stop was at node a0, the address pin
that also enters the control block, and the 200 ohm feed and 4 fF pin load
of that node have a time constant below a picosecond. We did not isolate the cause.

### Ringing

These trials were run on the sleep-mode revision with trapezoidal integration. Every bench now
integrates with gear, which did not show the ringing in the trial that found it, so what follows
holds for the trapezoid. Q rings from step to step after every edge under trapezoidal integration and
decays by about 12 % a step. What it touches:

- **Access settling band.** After the low read at ss_cold and -40 C, Q swings from -77 mV to
  +70 mV, which leaves as little as 38 mV of the 108 mV band that `sram.edges` requires Q to
  keep. With xmu 0.4 the least margin was 81 mV, at 24 % more iterations, but the same setting
  stopped the low read at ff_hot, 1.08 V and -40 C, which completes undamped. The access bench is
  left undamped, and its band check passes with the margin above. A gentler xmu was not tried.
- **Pattern sampling.** At the sample times Q changes by at most 0.5 mV a step (tight) and
  5.3 mV a step with 1 ns steps, against a least margin of 60.1 mV to the 90 % and 10 % levels in
  both runs of pattern_fresh at tt. The pattern benches are not damped.
- **Write flip.** Q and QB ring by up to 64 mV after the flip, but the flip is their first
  crossing after the wordline and they are about 1 V apart before it, so the ringing cannot
  move it. The write bench is not damped.

### Run time with the new settings

CPU minutes of one run (analysis time), one run at a time with other simulations on the
machine, and the time-out (`minutes`) now set for each bench in the configuration. A time-out is
about one and a half to two times the slowest run seen, for eight runs sharing the machine.

| Bench | Setting | Run and corner | CPU minutes a run | Time-out |
|---|---|---|---|---|
| pattern_fresh | new | tt | 19.5 | 45 |
| pattern_100krad | tight | ss_cold, stopped at 65 % of the run | 27.9 up to the stop, about 43 projected | 90 |
| pattern_300krad | tight | ff_hot | 39.3 for the checkerboard, 1.4 and 2.0 for the solid-column runs, 42.7 in all | 90 |
| access_100krad | tight | ss_cold, -40 C, and the five crossings | 5.6 to 10 for both reads (the second figure under full load) | 20 |
| write_100krad | tight | ss_cold, -40 C, and the five crossings | 2.5 to 3.7 | 10 |
| sense_offset | new | tt and ff_hot, 4 samples each | 0.05 to 0.06 | 5 |
| butterfly_100krad | DC | the five crossings, 8 samples each | about 1 s a sample | 5 |
| standby | not changed | not timed | | 15 |
| power | not changed | not timed | | 30 |

The 300 krad checkerboard at ff_hot printed 0 errors and a split of 1112.8 mV, and both
solid-column reads 0 errors. At these figures a whole CI run stays far above the budget of 500
CPU minutes: the ten 100 krad pattern runs alone come to about 430 by the projection above, since their stressed copies
gain nothing from larger steps. The budget needs a shorter stressed sequence or a smaller
stressed netlist, not integration settings.

### Stressed copy through the kit's threshold shift

The stressed copy first lifted each device's gate through a voltage source of its own, which gave
the 2208 devices of the macro 2208 sources and 4416 more equations (12049 in all). `sram/dose.py`
now calls, for every stressed device, a copy of the kit's own subcircuit that adds a parameter
`dvt` to the kit's delvto. The copy is made at run time from the model files that the run's
header selects, so the corner and the kit's mismatch draw stay as they are (a mismatch run adds
`dvt` to the kit's agauss term). The kit's delvto raises the threshold magnitude of either kind,
so an NMOS takes the offset with its sign turned. A pytest case runs the kit in ngspice and holds
the plain device with its gate lifted 30 mV against the copy shifted by the same offset. The
NMOS currents agree to 1e-9 and the PMOS currents to 0.2 %, since delvto moves the PMOS
flat-band voltage rather than its gate.

Runs of the macro at ss_cold, 1.08 V and -40 C at 100 krad, schematic, with two to seven runs
sharing the machine. The write runs were run by hand from the corner's model sections (nominal
models, as the write row runs), and the pattern runs by `signoff sim` in build/:

| Bench | Copy and step | Figures | Newton iterations | Timepoints | CPU min |
|---|---|---|---|---|---|
| write_100krad (nominal models) | gate sources, 200 ps | flip 0.3088 ns | 5731 | 820 | 2.8 |
| write_100krad (nominal models) | threshold shift, 200 ps | flip 0.3096 ns | 3673 | 820 | 1.7 |
| write_100krad (nominal models) | threshold shift, 1 ns | flip 0.3157 ns (+2.0 %) | 3027 | 585 | 1.5 |
| write_100krad (nominal models) | threshold shift, 1 ns, reltol 2e-3, trtol 20 | stopped at 7.1 ns, timestep too small at a0 | | | |
| pattern_100krad, 2 samples | gate sources, 200 ps (the CI run of commit a23faf5, eight runs sharing) | 0 errors | 87986, 88964 | 21210, 21348 | 32.1, 31.7 |
| pattern_100krad, 2 samples | threshold shift, 200 ps | 0 errors, split 824.32 to 863.57 mV | 85311, 84524 | 21198, 21312 | 28.5, 28.7 |
| pattern_100krad, 2 samples | threshold shift, 1 ns | 0 errors, split 822.71 to 865.94 mV | 70483, 69918 | 15578, 15658 | 23.9, 23.7 |
| pattern_100krad, 2 samples | threshold shift, 1 ns, reltol 2e-3, trtol 20 | both stopped at 4.85 ns, timestep too small at a0 | | | |
| pattern_fresh (unstressed) | 1 ns, reltol 2e-3, trtol 20 | stopped at 167 ns, timestep too small at a0 | | | |

In the short write run the sources cost a third of the iterations, most of them in the operating
point. In the pattern run they cost only 3 % of the iterations, so the threshold shift saves about
10 % there, and the larger step saves another 17 % of the iterations once the sources are gone.
With the sources, the 1 ns step had cost iterations instead (above). The pattern benches, stressed
and unstressed, now take a 1 ns largest step with the configuration's tolerances. The write
bench keeps 200 ps, since 1 ns moved its flip by 2 %. The looser tolerances stopped runs at
ss_cold, stressed and unstressed, as before, and stay out.

The pattern benches with the 1 ns step at the other corners (`signoff sim`, schematic, seven
runs sharing the machine). The splits moved by less than 1 % from the 200 ps runs where both
were run (1139.1 mV at tt on the sleep-mode revision, 643 mV for the 300 krad checkerboard at
ss_cold in the CI run of commit a23faf5):

| Bench | Corner | Figures | Newton iterations | CPU min |
|---|---|---|---|---|
| pattern_fresh | tt | 0 errors, split 1138.5 mV | 65110 | 21.1 |
| pattern_fresh | ss_cold | 0 errors, split 898.13 mV | 67195 | 20.9 |
| pattern_fresh | ff_hot | 0 errors, split 1259 mV | 66918 | 21.3 |
| pattern_fresh | sf_cold | 0 errors, split 997.69 mV | 65653 | 20.4 |
| pattern_fresh | fs_hot | 0 errors, split 996.75 mV | 62902 | 19.5 |
| pattern_300krad | ss_cold | 0 errors in all three parts, split 638.61 mV | 73063 and 2 x 2400 | 23.4 + 2.3 |
| pattern_300krad | ff_hot | 0 errors in all three parts, split 1130.1 mV | 68738 and 2 x 2200 | 22.2 + 1.9 |

A whole-macro run now takes about 21 CPU minutes unstressed and 24 stressed with seven runs
sharing the machine, against the plan's 15 and 18. The twenty pattern runs come to about
470 CPU minutes, so the whole CI stays above the plan's 500 CPU minutes (Run time in the
README gives the final run). Further cuts need fewer device evaluations, since the step and
tolerances have no margin left at ss_cold.

With eight runs sharing the machine the saving shrank. In the `.ci/run` of commit 0af2d26 the
300 krad checkerboards took 28.8 to 31.9 CPU minutes and the first three 100 krad runs 28.1 to
30.1, against about 32 in the CI run of commit a23faf5, so about 10 %. The runs were not
profiled, so what the eighth run costs the others is not known.

### Crossings

`make -j 3 crossings` runs the shortest bench of each block once at each supply and temperature
pairing that the corners leave out, stressed where the bench is. The cell and the sense
amplifier take 8 mismatch samples each, and each crossing and bench has its own folder under
build/crossings. The sleep benches go into `CROSSING_BENCHES` when they land. The limits are
a read noise margin of at least 50 mV (mean minus 3 sigma), an offset sigma of at most 12 mV, a
flip of at most 1.5 ns and an access time of at most 5 ns.

All runs are schematic, stressed at 100 krad where the bench is, on the revision with the cell
ground on VSS_CELL and the first-cut periphery (commit 1fd488a of main), under the trapezoid.
The macro in sign-off now has the sleep mode, the extracted wire loads, the longer idle-off PMOS,
the stronger SAE driver and gear, and `make crossings` was not run again on it.

| Crossing | Cell read noise margin, 8 samples | Sense offset sigma, 8 samples | Write flip | Read access |
|---|---|---|---|---|
| ss, 1.08 V, 125 C | 124.9 mV | 10.44 mV | 0.292 ns | 2.306 ns |
| ff, 1.08 V, 125 C | 62.3 mV | 10.77 mV | 0.168 ns | 2.258 ns |
| ff, 1.32 V, -40 C | 167.5 mV | 10.22 mV | no figure: stopped at 50.8 ns, timestep too small at a0 | 2.205 ns |
| sf, 1.08 V, 125 C | 116.1 mV | 10.39 mV | 0.253 ns | 2.304 ns |
| fs, 1.08 V, -40 C | 117.2 mV | 10.11 mV | 0.206 ns | ACCFS |

Every figure meets its limit. The write path has no figure at ff, 1.32 V and -40 C, where its
stressed run stopped (Failures met, below), so that row is missed there. The read noise margin
row holds the cell at 1.08 V at every corner, so its ff crossing at 1.08 V and 125 C is the
condition of the sign-off row at ff_hot, and it is the closest to its limit (62.3 mV against
50 mV). The command line's 1.32 V overrides the row's supply at the other ff crossing. The offset sigmas come from 8 samples each, so they are
rough, and they lie between 10.1 and 10.8 mV against the 12 mV limit.

The first version of the target gave the ff crossing at 1.08 V only the supply, so the write
and access rows also ran at -40 C there. The write flipped in 0.1675 ns, and the access run
(then with xmu 0.4) stopped, which it does not without it (trials above). The access figures of
that first run, with xmu 0.4, were 2.304, 2.240, 2.202, 2.309 and 2.240 ns in the order of the
table.

### Failures met

- **A 100 krad pattern run stopped at ss_cold with the configuration's settings.** With the
  fixed dose draw and nominal kit models (`--samples 0`), the checkerboard stopped at 1.684 us
  (cycle 84) with a timestep too small at node a0, after 27.9 CPU minutes. This is the stop of
  the earlier notes, now on the design with the cell ground on VSS_CELL. It was not cured here,
  since the cell and periphery are changing in main.
- **The stressed write stopped at ff_hot, 1.32 V and -40 C** (crossing run, configuration's
  settings), at 50.8 ns with a timestep too small at node a0. The write path has no figure there.
- **Larger steps and a damped trapezoid brought the stop back.** A 1 ns step with reltol 2e-3 and
  trtol 20 stopped the stressed write at 45.4 ns, and with xmu 0.4 as well at 4.85 ns. xmu 0.4
  alone stopped an access read at ff_hot, 1.08 V and -40 C. The stressed benches keep 200 ps
  steps and the configuration's tolerances, undamped.
- **The crossings first ran every bench on every sample.** `signoff sim --samples 8` also
  sampled the write and access benches, whose rows have no samples, and a crossing that set only
  vdd kept the row's own temperature sweep. Each bench now runs in its own call with its own
  count (0 unless it is sampled), and every crossing gives both vdd and temp.
