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
a cell over a minimum-length access device. The cell is then 9.45 nA and the macro 3029 nA at the
fast corner (standby bench, schematic). Standby stays open. Closing it needs the bitlines to float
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
The read current stays twice the 15 uA budget.

## Failures met

- **Standby read 384 uA.** Both inputs of each output SR latch start high, so the operating point
  put every latch and its output buffer at the metastable point. The benches now set each latch
  to a known state with `.ic`, as a real latch resolves from noise at power-up.
- **Stressed runs stopped with a timestep too small at node a0.** The operating point left 256
  cells metastable, and the stressed copy could not follow them as they resolved. Every
  whole-macro sequence now starts from set cell and latch states (`.ic`). Gear still failed on the
  stressed copy after that, so the stressed benches use trapezoidal integration.
- **Stressed runs took 60 % more Newton iterations than the schematic.** The gate-series dose
  sources carry tiny displacement currents, which the default abstol of 1 pA held back. The
  stressed benches use abstol 0.1 nA, which brought them back within 15 % of the schematic.
- **The first pattern run projected to 75 CPU minutes.** A print step of 20 ps also capped the
  internal step. At 200 ps the run takes 21.4 CPU minutes at tt, which is still twice the plan's
  10-minute budget. The load of about 2100 PSP devices is 90 % of the time.
- **A butterfly sweep failed on its second half.** The sweep limit was a control-language vector
  named vdd, which the first sweep's node voltage vdd replaced. It is now named supply.
- **PWL times collided after 1 us.** Four significant digits made 2.0001 us equal to 2 us. The
  stimulus now prints times in ns to 1 ps.
- **Input pins with no capacitance.** Once every gate hangs behind a dose source, a top-level
  input has only its 200 ohm feed. The top level now carries 4 fF of estimated wire on each input.
