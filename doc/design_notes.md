# Design notes

These notes keep the decisions behind the macro and the tables that carry them. Every figure
names the run that made it and says whether it comes from the schematic or the extracted layout.
The trials that led here are in the history of this file.

## Cell sizing

Cell ratio and access length were chosen from DC runs of the read half-cell with the mean 100 krad
shift applied (NMOS threshold 29.7 mV lower, PMOS 8.0 mV higher), at 1.08 V, schematic.

| Pull-down | Access | Read margin, tt 25 C | Read margin, ff 125 C | Read current, ss -40 C |
|---|---|---|---|---|
| 0.42/0.13 | 0.15/0.13 | 201 mV | | |
| 0.6/0.13 | 0.15/0.13 | 225 mV | 159 mV | 42 uA |
| 0.6/0.13 | 0.15/0.18 | 235 mV | 175 mV | 36 uA |

The fast corner at 125 C is the worst for read margin. With a margin sigma of about 35 mV under
dose, 175 mV leaves mean minus 3 sigma near 70 mV, where the minimum-length access leaves 55 mV.
The pull-up stays at 0.15/0.3: at 0.15/1.0 it cut a column pair's sleep current from 85.7 to
68.5 nA, but the read noise margin at ff_hot fell to 25.7 mV (100 samples, schematic).

## Leakage

Standby is held to 400 nA at ff, 1.2 V and 125 C, so the off-state current of single sg13_lv
devices was swept before sizing (`make leakage`, gate at source, 1.2 V across, schematic).

| L (um) | NMOS W 0.15 | NMOS W 0.6 | NMOS W 1.0 | PMOS W 0.15 | PMOS W 0.6 | PMOS W 1.0 |
|---|---|---|---|---|---|---|
| 0.13 | 2.11 | 3.77 | 6.67 | 2.62 | 9.12 | 13.88 |
| 0.18 | 4.70 | 9.23 | 15.77 | 1.77 | 3.40 | 4.98 |
| 0.35 | 14.72 | 24.67 | 39.40 | 0.72 | 1.42 | 2.07 |
| 0.5 | 18.23 | 28.42 | 44.36 | 0.47 | 1.05 | 1.55 |
| 1.0 | 17.81 | 25.37 | 38.52 | 0.23 | 0.62 | 0.93 |

Off-current in nA. The sg13_lv NMOS leaks more as it gets longer, up to 0.5 um, because its
short-channel threshold is the higher one. A longer access device therefore does not cut bitline
leakage on this kit, and standby is met by the sleep mode rather than by device length. PMOS
leakage falls with length as usual, so the idle-off PMOS of the periphery are drawn long where
timing allows. The access device stays at 0.15/0.18 um for the dose margin, at about 2.6 nA a
cell more than a minimum-length one.

### Leakage by block

`benches/leakage_blocks.sp` (`make leakage`, schematic, ff, 1.2 V, 125 C) gives each block its own
supply. The first column is the first cut awake, the second the sleep mode in the macro.

| Block | Count | First cut, awake idle (nA) | Sleep (nA) |
|---|---|---|---|
| Cells, with their sleep switches | 256 (8 pairs) | 2422 | 685 |
| Sense amplifiers | 8 | 1034 | 1034 |
| Write drivers | 8 | 65 | 82 |
| Row drivers | 16 | 82 | 66 |
| Predecoders | 2 | 104 | 61 |
| Control | 1 | 135 | 82 |
| Sum | | 3842 | 2010 |

The standby bench of the `.ci/run` of commit 3a98276 gave 2097.5 nA (schematic). Asleep, a column
pair settles at VSS_CELL = 174 mV. The sense amplifiers are the larger half: each holds its latch
supply device (4.0/0.13 PMOS) and the PMOS of its output latch off with the whole supply across
them.

### Standby attempts

The locked standby row is 400 nA and the design target was 300 nA. It is not met.

1. Sleep mode with the first-cut periphery: 2125 nA (standby bench, schematic), every cell held.
2. Longer idle-off PMOS in the periphery and the sense latch supply at 4.0/0.18: 1463 nA. The
   latch supply raised the sense offset sigma at ff_hot from 10.65 to 11.38 mV and the longer
   output-latch PMOS brought back simulator stops, so the sense amplifier kept its first-cut
   sizes (1655 nA, then 2097.5 nA with the 1.0 um clamp).
3. The cell pull-up at 0.15/1.0 and PMOS clamps: the read margin fell to 25.7 mV (above).

What remains needs the periphery's supply gated in sleep and a clamp referenced to a bias, which is
the deep sleep of the next stage.

## Sleep mode

The pull-down sources of every cell sit on VSS_CELL, one rail per column pair, and `sram_sleep`
holds the footer (4.0/0.13, on while SLP is low) and a diode-connected clamp (1.0/0.13) from
VSS_CELL to VSS. In sleep the control holds PCH_N high, so the bitlines float, and the footer
turns off, so VSS_CELL rises until the clamp carries what the cells leak. The wordlines stay low
through the row drivers, and Q holds the last word read.

### Retention limit of VSS_CELL

`make retention` sweeps VSS_CELL on one 100 krad column at 1.08 V and -40 C, with row 0 at its
three worst 3 sigma dose draws (schematic, DC). The limit is the highest VSS_CELL at which row 0
still holds.

| Process | Bitlines | Holding 0 (mV) | Holding 1 (mV) |
|---|---|---|---|
| ss | precharged | 526 | 525 |
| ss | floating | 612 | 545 |
| sf | precharged | 569 | 577 |
| sf | floating | 728 | 719 |

Floating bitlines raise the limit, since the access device's dose resistor then no longer feeds
the low node. The whole stressed macro asleep lost four cells at ss_cold with VSS_CELL at 481 mV,
below the single cell's 545 mV, because 256 cells carry draws beyond one cell's 3 sigma.

### Choosing the clamp

A diode clamp conducts far more at 125 C than at -40 C, while the dose current at ss_cold is
ohmic, so no passive clamp sits high at ff_hot and low at ss_cold at once. Whole macro asleep
(`sleep_100krad` at ss_cold after 100 krad, standby bench at ff, 1.2 V, 125 C, schematic, gear,
abstol 1 pA):

| Clamp | VSS_CELL ss_cold, 100 krad (mV) | Cells lost | Standby at ff_hot (nA) | VSS_CELL ff_hot (mV) |
|---|---|---|---|---|
| NMOS diode 0.3/0.13 | 480.7 | 4 | 2013.9 | 217.3 |
| NMOS diode 0.6/0.13 | 449.4 | 0 | 2054.7 | 194.6 |
| NMOS diode 1.0/0.13 (chosen) | 427.5 | 0 | 2097.5 | 173.8 |
| NMOS diode 2.0/0.13 | 399.7 | 0 | 2172.4 | 143.6 |

The clamp is 1.0/0.13, about 50 mV under the level where cells were lost. Holding the data after
dose comes before standby, which is missed by five times either way.

### Awake drop of VSS_CELL

The access bench prints the highest VSS_CELL of bit 0 during its read. In the `.ci/run` of commit
3a98276 (schematic, 100 krad) it rose 12.1 mV at ss_cold up to 20.97 mV at ff_hot and 125 C. The
footer is not widened for it, since read access and read margin are met and a wider footer leaks
more in sleep.

## Sense amplifier

The first amplifier was a StrongARM with its SR latch on the StrongARM nodes. The latch loaded
them by the stored bit, so the offset followed the previous read by about 42 mV, and with the
data lines near VDD the pair left saturation before the latch fired. The amplifier is now two
stages: a starved NMOS pair with PMOS reset, a separately enabled PMOS latch, and inverters in
front of the SR latch. Kit mismatch gives 8.1 to 10.7 mV of offset sigma (50 samples a corner,
schematic, ff_hot the worst). After dose, 35.7 mV per NMOS threshold is expected to give 51 to
59 mV of offset sigma, estimated from the measured sensitivities.

SAE is held low in write cycles inside the control (a NAND of SAE_IN and the inverted WE_IN), so
the amplifiers and the SAE line switch only in reads and Q keeps the last word read through a
write. WE_IN settles at the start of the cycle, long before SAE_IN rises, so the gate cannot
glitch. The access bench starts each output latch from the word opposite to the one it reads.

## Split at sense enable

The data-line split at SAE must cover the dosed sense offset, the 60 mV supply step and the
leakage of the unselected rows, for which 350 mV is budgeted. The pattern benches print the
smallest split of bit 0 over their 64 reads (`split_mv`), and the access bench prints the split of
each of its two reads beside the access time. The weakest cell of bit 0 sets the pattern figure,
since each cell carries its own dose draw.

| Change | SAE rise | Smallest split, 100 krad, ss_cold (mV) | Run |
|---|---|---|---|
| Schematic with the extracted wire loads | 6.6 ns | 300.8 | `.ci/run` of commit 3a98276, two samples |
| Extracted column, first drawing, SAE held low in writes | 6.6 ns | 295.0 (access bench, 125 C) | `signoff sim` of commit 638441e with that change |
| Extracted, lighter data lines | 7.0 ns | 269.7 to 313.2 | `signoff sim` of commit 84eb0f8 without the sense breakpoints, five samples of the seeds of sign-off, 101 and 202 (the sixth stopped) |
| Extracted, lighter data lines, sense breakpoints | 7.5 ns | 426.4 to 581.3 | `signoff sim` of this change, two samples each of the seeds of sign-off, 101 and 202 |

The lighter data lines of the new drawing took about 2 fF off each 35 fF side, which is worth
about 6 % of split. The rest comes from the host's phases: SAE now rises at 7.5 ns, 3 ns after
WLE, where the slowest wordline crosses half supply at 5.6 ns at ss_cold. Near SAE the weakest
read gains about 250 mV a ns, so the half nanosecond buys about 120 mV. It costs the same half
nanosecond of read access (3.48 ns worst, access bench at ss_cold and 125 C, `signoff sim` of this change, extracted), against 5 ns. A stronger cell was not taken, since
the access device sets the cell ratio and with it the read margin.

## Layout

### Write driver and sense amplifier

`layout/sram_io.tcl` draws `sram_write_driver` and `sram_sense_amp` with the kit's device
generators. Each device takes its size from the leaf's schematic at build time, a device wider
than 2 um is split into fingers, and rows are placed from the generated cells' own geometry. Both
cells are drawn as two mirrored halves, so each net and its partner (DN and DP, ON and OP, SN and
SP) see the same neighbours. The input pair is four fingers a device in two rows of six (dummy,
A A, B B, dummy over dummy, B B, A A, dummy), which puts it on a common centroid with one end of
each device beside a dummy. WE and SAE run across each cell on a Metal2 line at the height of the
devices they gate, and DL and DLB take the outer track columns.

| Cell | Width (um) | Height (um) | Devices |
|---|---|---|---|
| sram_write_driver | 6.65 | 13.45 | 10 |
| sram_sense_amp | 6.65 | 40.61 | 34 and 4 dummies |

### Drawn column

`layout/sram_column.tcl` draws the cell, precharge and mux tiles and stacks them into
`sram_column`, then hangs the write driver and sense amplifier below the mux for `sram_column_io`.
The cell tile holds its NMOS in one row and the pull-ups above, with VSS_CELL along the lower edge
and VDD with its n-tap along the upper edge, so tiles mirror about both rails. Each tile carries
its own p-tap and n-tap, so the tile alone passes LVS and the butterfly sees tied bodies. WE and
SAE cross `sram_column_io` from edge to edge with a label at each end, so eight column ios abut
into one line. No DRC was run on abutting columns or column ios.

| Tile | Width (um) | Height (um) | Devices |
|---|---|---|---|
| sram_cell | 6.46 | 2.91 | 6 |
| sram_precharge | 6.46 | 2.03 | 3 |
| sram_colmux | 6.46 | 3.25 | 4 |
| sram_column | 6.46 | 51.84 | 103 |
| sram_column_io | 8.35 | 108.70 | 147, and the sense amplifier's 4 dummies |

### Extracted capacitance

Wiring capacitance to every other net inside `sram_column_io`, capacitance-only extraction of
`signoff run signoff/sram_column.toml`. The first column is the drawing of commit 638441e, with SAE
brought in from the top edge and the data lines running the height of both blocks.

| Net | Commit 638441e (fF) | Now (fF) |
|---|---|---|
| BL, BLB | 15.2, 15.1 | unchanged |
| DL | 11.51 | 9.51 |
| DLB | 11.97 | 10.05 |
| SAE | 16.61 | 8.54 |
| WE | 1.15 | 1.57 |
| PCH_N | 7.17 | 7.14 |
| Q | 5.02 | 5.04 |

Inside the amplifier the pairs agree within 2 % (DN 12.62 and DP 12.39 fF, ON 10.35 and OP
10.33 fF, SN 7.62 and SP 7.60 fF). DL and DLB couple 0.60 and 0.61 fF to TAIL and under 0.01 fF
to SAE.

### Read split of the drawn column

`benches/column_read.sp` reads row 0 against 15 rows of the opposite value on the drawn column
alone, unstressed, with 20 fF on each data line. The split is taken 1.5 ns after the wordline
crosses half supply. The row `column_read_split` holds it to at least 350 mV: 1187 mV at tt,
939 mV at ss_cold and 1303 mV at ff_hot (extracted).

### Extraction in the macro

The models configuration lists `sram_cell`, `sram_column` and `sram_column_io` with their layouts,
so every column of the array and the butterfly's cell run extracted. Inside a drawn block the nets
are flat (`xio.xcol_q0`, `xio.xsa_sq`) and the devices are renumbered, so the stimulus's initial
conditions and the probes name the flat nets, and the write bench chooses its adverse devices by
their nets (`xarray.xbit0.xio@gate=xarray.wl0@net=xarray.xbit0.xio.xcol_q0`).

EXTRACTED_CHECK

POWER_SECTION

## Simulator stops at the latch supply

Runs of the whole macro stopped with a timestep too small, most often the 100 krad pattern runs at
ss_cold, under gear and under the trapezoid alike. ngspice names node a0 in every stop, which is
only the first node it checks. The cause was found by replaying sign-off's own draw of commit
638441e (extracted, trapezoid, stop at 27.36 ns) from its operating point with `set ngdebug`:

- The step that fails is the one that spans the turn-on of the latch supply T2 in all eight
  sense amplifiers, where T2 rises at 5 to 8 V/ns and SAEB falls at 2.4 to 4 V/ns. Its Newton
  solve returns NaN at every node, and ngspice printed ten NaN warnings right after the last
  accepted point.
- The kit's compiled devices start each Newton solve from the last iterate, and a failed step is
  only cut by eight. Once an iterate is NaN every shorter retry is NaN too, so the step falls to
  1e-21 s. itl4 200, Sparse 1.3 in place of KLU and the kit's own devices in place of the
  threshold-shift copy gave the same NaN.
- The step is long there because nothing else moves. After the breakpoint of the supply step the
  step doubled freely from 3.8 to 163 ps, and the next step of 160 to 200 ps spanned the T2 edge.
  Every net of the extracted deck carries capacitance, so no floating node is involved.

Narrowing or lengthening XMEN only moved the stops (0.26 um long ran all three stops tried
through, with the same slews) or delayed Q by 0.12 to 0.22 ns, so the amplifier keeps its sizes.
The mend is in the stimulus instead. In every cycle in which SAE fires, a source with no load
but its resistor places eight breakpoints 100 ps apart from 0.3 ns after SAE rises, which covers
the T2 edge from ff_hot to ss_cold. Each breakpoint restarts the step short, so no step across
the edge is longer than about 40 ps. A pattern run at ss_cold takes about 8 % more timepoints and
6 % more iterations for it (24185 to 24739 timepoints against 22279 to 22678, six samples each).

| Run (extracted, ss_cold, 100 krad) | Without the breakpoints | With them |
|---|---|---|
| Sign-off's seed, sample 1 | 0 errors, split 301.3 mV, 22435 timepoints, 21.8 CPU min | 0 errors, split 499.0 mV, 24325 timepoints, 23.7 CPU min |
| Sign-off's seed, sample 2 | 0 errors, split 306.6 mV, 22535 timepoints, 21.9 CPU min | 0 errors, split 564.8 mV, 24533 timepoints, 23.9 CPU min |
| Seed 101, sample 1010001 | 0 errors, split 294.6 mV | 0 errors, split 539.9 mV |
| Seed 101, sample 1010002 | 0 errors, split 269.7 mV | 0 errors, split 426.4 mV |
| Seed 202, sample 2020001 | stopped under gear at 967.7 ns and under the trapezoid at 1.426 us | 0 errors, split 534.9 mV |
| Seed 202, sample 2020002 | 0 errors, split 313.2 mV | 0 errors, split 581.3 mV |

Both columns are `signoff sim` runs, two samples of each seed, with eight runs sharing the
machine. The runs without the breakpoints are of commit 84eb0f8 before they were added, with SAE
at 7.0 ns, and those with them are of the final circuit, with SAE at 7.5 ns, so their splits
differ by the phase and not by the breakpoints. On commit 638441e the
breakpoints also ran through the three stops of the replays above (sign-off's draw under the
trapezoid at 27.36 ns and under gear at 227.47 ns, seed 101 sample 1010001 under gear at
127.55 ns). No stressed run tried here stopped with them.

## Simulation settings and run time

The configuration integrates with gear, reltol 1e-3, abstol 0.1 nA and KLU for every run, and each
transient bench sets its own largest step in its control block. Every control block writes
`rusage all` to `rusage.txt` in its run folder.

| Bench | Largest step | Own options | Why |
|---|---|---|---|
| pattern_fresh, pattern_100krad, pattern_300krad | 1 ns | none | 17 to 23 % fewer iterations than 200 ps, same reads and splits within 1 % |
| access_100krad | 200 ps | none | xmu 0.4 stopped a run |
| write_100krad | 200 ps | none | 1 ns moved the flip by 2 % |
| sense_offset | 25 ps | none | offsets within 0.1 mV of 5 ps, three times faster |
| power | 200 ps | none | |
| standby, sleep_100krad | 200 us | abstol 1 pA | the macro draws about 1 nA asleep at ss_cold |

Each setting was checked once against the tight one (200 ps, 5 ps for the sense amplifier, the
configuration's options alone). Looser tolerances (reltol 2e-3, trtol 20) stopped stressed and
unstressed runs at ss_cold with a timestep too small, so they stay out.

The stressed copy calls, for every device, a copy of the kit's own subcircuit with a parameter
`dvt` added to the kit's delvto, made at run time from the model files that the run's header
selects. Corners and the kit's mismatch draw stay as they are. A pytest case holds a shifted
device against the plain device with its gate lifted by the same offset (NMOS within 1e-9, PMOS
within 0.2 %). It replaced a voltage source on every gate, which cost 4416 equations and about
10 % of a pattern run's iterations.

Under the trapezoid Q rings from step to step after every edge (about 80 mV, decaying 12 % a
step). Gear does not ring, and every bench now integrates with gear.

CROSSINGS_SECTION

## Failures met

- **Simulator stops under the trapezoid.** Trapezoidal integration stopped pattern runs with a
  timestep too small about 1 ns after SAE, where the sense amplifiers resolve. Single changes
  moved the stops without curing them. Gear ran past every such stop at the same cost once the
  stressed copy shifted thresholds, so every bench integrates with gear. Gear in turn stopped the
  300 krad checkerboard at ff_hot, which the trapezoid ran through, so `benches/stressed.sh` runs
  a stressed run that gear stops once more whole with the trapezoid and fails on any second stop.
- **Metastable start.** An operating point left 256 cells and the output latches metastable, the
  standby bench read 384 uA and the stressed copy stopped as the cells resolved. Every
  whole-macro sequence now starts from set cell and latch states (`.ic`).
- **The whole macro asleep had no reliable DC point.** Gmin and source stepping lost the
  nodesets or failed at some corners. The sleep benches enter sleep from a set idle state and stay
  asleep 20 ms in long steps. With abstol 0.1 nA the stressed sleep run stopped at ss_cold and gear's
  long steps flipped 184 cells of an unstressed run at fs, 1.2 V and 125 C, so the sleep benches
  set abstol 1 pA.
- **Dose sources held back by abstol.** The former gate-series dose sources carried tiny
  currents that the default abstol of 1 pA held back (60 % more iterations), so the
  configuration sets 0.1 nA.
- **The first pattern run projected to 75 CPU minutes.** A 20 ps print step also capped the
  internal step. Every bench now gives its largest step.
- **A butterfly sweep failed on its second half.** The sweep limit was a control-language vector
  named vdd, which the first sweep's node voltage replaced. It is now named supply.
- **PWL times collided after 1 us.** Four significant digits made 2.0001 us equal to 2 us. The
  stimulus prints times in ns to 1 ps.
- **Two samples of the 100 krad pattern row printed the same.** Sign-off refuses a sampled row
  whose runs print the same figures, so the pattern benches also print the smallest split.
- **The crossings first ran every bench on every sample** and kept a row's own temperature sweep
  where only vdd was given. Each bench now runs in its own call with its own count, and every
  crossing gives both vdd and temp.
- **A rerun note read as a figure.** The note of a gear stop carried "time = ...", which sign-off
  reads as a figure, so the row failed. The note is a comment line without an equals sign.
- **Every PMOS of the sense amplifier extracted as a thick-oxide device.** The geometry reader
  took Magic's internal unit as 5 nm, but Magic saves a cell at the coarsest scale that holds it.
  The reader takes the scale from each file.
- **Minimum metal areas (M1.d, M2.d) failed on 36 shapes.** Via pads on short stripes were too
  small. Stripe metal reaches 0.36 um below each via top and stubs are at least 0.76 um long.
- **An unbalanced first sense amplifier.** One column of devices gave ON 11.8 and OP 14.5 fF. The
  mirrored halves balanced every pair and brought the height from 61.6 to 39.4 um.
- **Data lines coupled to SAE and TAIL.** A one-row input pair put DLB's stub beside XMT's gate
  (0.56 fF to SAE) and only one device beside the dummies. A second VSS strap and the two-row
  pattern cured both.
- **A DRC error that no edit moved.** The script saved each tile as `.mag` beside the GDS and the
  next run read it back under the new paint. The script writes GDS only and erases a cell first.
- **The cell's area figure read 9.8e5 um2** from a `FIXED_BBOX` property, which was dropped.
- **Half-taps under the minimum areas.** A one-contact p-tap broke the Activ and pSD minimum
  areas. The p-tap is 0.46 um square.
- **Crowded contacts and vias.** The wordline via stack came within 0.18 um of the access
  device's contacts, the PCH_N via stack had no room under the bitline jogs, and a Metal3 pad of
  the DLB jog broke M3.b. Each stack was moved and the pad kept to the track width.
- **A wide tile.** Spacing PMOS by their own n-well boxes made the tile 8.45 um wide. PMOS are
  spaced by diffusion and the tile is 6.46 um wide.
- **LVS refused the column's schematic** while it carried estimated wire loads as capacitors.
  The drawn blocks' netlists now hold no wire loads.
- **The planted layout fault went uncaught in a merged copy.** make took the folder `layout/` for
  the target. The fault's build is `make -B layout`.
- **The SAE line failed M2.b** at 0.18 um from the io's VDD via pad. Line rows are spaced as
  0.6 um lines.
- **Power rose above its limit with the extracted wiring** (127.25 uW at tt, schematic with the
  extracted wire loads, against 98.9 uW with the first cut's estimates). Power attempts, above.
- **The split at SAE fell under its budget** (300.8 mV at ss_cold after 100 krad in the `.ci/run`
  of commit 3a98276). Split at sense enable, above.
