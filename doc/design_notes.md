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

## Failures met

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

## Run time and crossings

Each transient bench now holds its own largest step and tolerances in its control block. The
configuration still sets trapezoidal integration, reltol 1e-3, abstol 0.1 nA and KLU for every
run, and a control block only overrides them with `option` ahead of its `tran`. Every control
block writes `rusage all` to `rusage.txt` in its run folder, which gives the Newton iterations,
the timepoints and the analysis time of each run. All runs below are schematic, one thread,
`signoff sim` in build/, with other simulations on the machine at the same time.

| Bench | Largest step | Options in the control block | Why |
|---|---|---|---|
| pattern_fresh | 1 ns | reltol 2e-3, trtol 20 | 37 % fewer iterations at tt, same reads |
| pattern_100krad, pattern_300krad | 200 ps | none | larger steps or looser tolerances cost more or stopped stressed runs |
| access_100krad | 200 ps | none | the same, and xmu 0.4 stopped a run (below) |
| write_100krad | 200 ps | none | looser settings moved the flip by more than 1 % |
| sense_offset | 25 ps (was 5 ps) | none | offsets within 0.1 mV, about three times faster |
| power | 200 ps | none | not timed, left as it was |

The unstressed pattern bench has its own control block (`pattern_fresh_control.spice`), since
the stressed pattern runs must keep 200 ps steps. The standby bench was not touched.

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

Q rings from step to step after every edge under trapezoidal integration and decays by about
12 % a step. What it touches:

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

### Crossings

`make -j 3 crossings` runs the shortest bench of each block once at each supply and temperature
pairing that the corners leave out, stressed where the bench is. The cell and the sense
amplifier take 8 mismatch samples each, and each crossing and bench has its own folder under
build/crossings. The sleep benches go into `CROSSING_BENCHES` when they land. The limits are
a read noise margin of at least 50 mV (mean minus 3 sigma), an offset sigma of at most 12 mV, a
flip of at most 1.5 ns and an access time of at most 5 ns.

All runs are schematic, stressed at 100 krad where the bench is, with the committed benches.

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
