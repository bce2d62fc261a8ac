# preserve-sram

preserve-sram is a 256-bit 6T SRAM macro for IHP SG13G2 that holds the sequencing and trim
registers of a satellite power-management chip. It is organised as 16 rows by 16 columns with a
2:1 column mux, so it stores 32 words of 8 bits, and it uses only sg13_lv devices over 1.08 to
1.32 V and -40 to 125 C, untrimmed. It must still read correctly within 5 ns after 100 krad of
total ionizing dose. SG13G2 has one threshold per device and no enclosed-gate layout, so the dose
is absorbed by sizing: the cell ratio is 5.5 and the access device is drawn at 0.18 um rather
than 0.13 um. The cell keeps its pull-down sources on a port of their own
(VSS_CELL), which the macro in sign-off ties to VSS. A sleep mode that lifts VSS_CELL in standby
is designed (see the design notes) but not yet fitted to the macro.

```
 A[4:1] --> predecoders --> 16 row drivers (NAND3 + inverter, gated by WLE) --> WL[15:0]
                                              |
   PCH_N --> precharge/equalize (16) ---------+--- 16 columns x 16 cells
 A[0]  ----> column select -----------------> 16 mux branches (2 per bit)
                                              |
 D[7:0], WE --> 8 write drivers ----- DL/DLB -+- 8 sense amplifiers <-- SAE
                                                     |
                                                   Q[7:0]
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| A0 | in | column select: bit b of a word sits in physical column 2b + A0 |
| A1 to A4 | in | row address |
| D0 to D7 | in | write data |
| Q0 to Q7 | out | read data, held by an output latch until the next SAE |
| WE | in | write enable for the cycle |
| PCH_N | in | precharge and equalize while low |
| WLE | in | wordline enable |
| SAE | in | sense enable, fires in every cycle |
| VDD, VSS | supply | 1.08 to 1.32 V |

The macro has no clock. The host gives the phases of every 20 ns cycle, and only A, D and WE
change from cycle to cycle. In idle the host holds PCH_N low with WLE, SAE and WE low.

| Phase | Start | End |
|---|---|---|
| A, D, WE change | 0 ns | |
| PCH_N low | 14 ns of the last cycle | 4.0 ns |
| WLE high | 4.5 ns | 12 ns |
| SAE high | 6.6 ns | 14 ns |
| Q valid | SAE + 0.8 ns | next SAE |

## Results

The whole macro in sign-off is electrically the first cut, so its figures are still those of the
first whole `signoff run signoff/preserve_sram.toml` (commit 210c6ca). No whole run was completed
on the final commit of this change (see Run time). "Schematic" means the leaf cells' SPICE with
the estimated wire loads of `netlist/`. The 100 krad and 300 krad figures come from the stressed
copy that `sram/dose.py` writes.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typical | 0 bits | 0 | tt, unstressed, schematic |
| function_corners | 0 bits | 0 at every corner | unstressed, schematic |
| pattern_100krad | 0 bits | 0 in all 10 runs | every corner, 100 krad, 2 samples, 60 mV supply step, schematic |
| read_access | 5 ns | 2.27 ns worst (ss_cold, -40 C) | every corner at -40 and 125 C, 100 krad, schematic |
| read_noise_margin | 50 mV | 78.1 mV worst (ff_hot) | 1.08 V, 100 krad, 100 samples a corner, schematic cell |
| write_flip | 1.5 ns | 0.31 ns worst (ss_cold, -40 C) | every corner at -40 and 125 C, 100 krad, adverse 3 sigma target cell, schematic |
| sense_offset | 12 mV | 10.65 mV worst (ff_hot) | 50 samples a corner, kit mismatch, schematic |
| standby | 400 nA | 3817 nA, unmet | ff_hot, 1.2 V, 125 C, awake idle, schematic |
| power | 120 uW | 96.6 uW | tt, schematic |
| pattern_300krad (stretch) | 0 bits | 0 at every corner, checkerboard and both solid-column reads (smallest split 638.6 mV, ss_cold) | every corner, 300 krad, schematic, from the unfinished `.ci/run` of commit 0af2d26 (643 mV in that of a23faf5) |
| model_agreement, fail_probability, logic and flow rows | | not built | |

The drawn column alone, from `signoff run signoff/sram_column.toml` on the final commit of this
change (extracted, capacitance only, unstressed): the data-line split at SAE of a read against
15 rows of the opposite value is 938.9 mV at ss_cold, and up to 1303.2 mV at ff_hot, against at
least 350 mV. DRC, LVS and extraction pass for all seven drawn blocks, and the planted layout
fault is caught.

Schematic and extracted side by side, where both were run:

| Figure | Schematic | Extracted |
|---|---|---|
| Read noise margin, ff_hot, 1.08 V, 100 krad, 100 samples | 78.1 mV (first sign-off run) | 81.9 mV (`signoff sim` with the drawn cell tile listed) |
| Bitline wiring | 10.4 fF estimated | 15.0 fF |
| Data-line wiring in the column io | 2.4 fF estimated for the pair | 11.5 to 12.0 fF |

Read access and write flip were run on the extracted column only on the sleep-mode revision of
the macro at tt (2.86 ns and 0.31 ns at 125 C, `signoff sim`), which differs from the macro in
sign-off, so they are not set beside the schematic figures.

## Drawn column

![The drawn column](doc/sram_column.png)

The column (16 cells, precharge and mux branch) and the column io (with the write driver and the
sense amplifier, input pair interdigitated between dummies) are drawn by `layout/sram_column.tcl`
and `layout/sram_io.tcl` in Magic with the kit's device generators (`make layout`). The cell tile
is 6.46 by 2.91 um and carries its own n-tap and p-tap. `signoff/sram_column.toml` holds DRC,
LVS and capacitance-only extraction of every drawn block, a data-line split row on the drawn
column alone at tt, ss_cold and ff_hot, and the planted layout fault. The whole macro in
`signoff/preserve_sram.toml` still runs on the schematic leaves with estimated wire loads (see
the pending list).


## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45,
Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads
SIGNOFF PASS is signed off. While rows stand pending, the verdict is SIGNOFF OPEN.

The main job runs the checkerboard and its inverse at typical and prints the bit errors, then the
read access at typical at both ends of the temperature range:

    make checkerboard

The tests run pytest on the measurement scripts, build the layout, print the pending list and
run `signoff run` whole on every configuration in `signoff/`:

    make test

`.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib)
and runs `make test`. Design sweeps outside sign-off are make targets too: `make leakage` (device
and block leakage at ff, 1.2 V, 125 C), `make retention` (the retention limit of VSS_CELL) and
`make -j 3 crossings` (each block's shortest bench at the crossings that the corners leave out,
three runs at a time).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the leaf cells, one block a file, with the reason for each size (`sram_sleep` is not fitted yet) |
| `netlist/` | the levels above them, instances and wire loads only |
| `layout/` | the Magic scripts of the drawn column and the picture script |
| `benches/` | the ngspice decks and the stressed-run, retention and crossing scripts |
| `sram/` | dose copy, stimulus, waveform reader, error count, access and flip edges, butterfly, and the sleep bench's retention count |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review and the column picture |

## Run time

CPU minutes of one run, one thread a run, from ngspice's `rusage` of each run. The stressed copy
now shifts each device's threshold through the kit's delvto instead of lifting its gate through a
source, and the pattern benches take a 1 ns largest step (design notes, Run time and crossings).
The pattern figures come from `signoff sim` trials of commit 0af2d26 with seven runs sharing the
machine, and from the first runs of the `.ci/run` of that commit with eight. The other rows are from earlier whole runs (commit 210c6ca and a23faf5),
whose benches did not change.

| Bench | Cycles | CPU minutes a run | Runs in sign-off |
|---|---|---|---|
| pattern_fresh | 129 | 19.5 to 21.3 (seven runs sharing) | 5 |
| pattern_100krad | 129 | 23.7 to 23.9 (seven sharing), 25.4 to 30.1 (eight sharing) | 10 |
| pattern_300krad | 129, then 2 runs of 4 | 22.2 to 23.4 for the checkerboard and 0.9 to 1.2 for each solid-column read (seven sharing), 28.8 to 31.9 and 1.2 to 1.8 (eight sharing) | 5 |
| access_100krad | 2 runs of 5 | 4.5 | 10 |
| write_100krad | 5 | 2 | 10 |
| butterfly_100krad | DC | under 0.1 | 500 |
| sense_offset | 13 short transients | 0.05 | 250, and 250 more for the planted fault |
| standby | 10 idle | 1 | 1 |
| power | 65 | 10 | 1 |
| sram_column (analog configuration) | DRC, LVS, extraction, 3 short reads | under 1 for the whole run | 1 |

The landed `.ci/run` of the last change (commit 5cf9655, gate sources and 200 ps steps) passed in
7113 s. The `.ci/run` of commit 0af2d26 was started on a clean clone at 15:12 and was still
running when this was written, 78 minutes later. Its 300 krad and 100 krad runs had finished: the
five 300 krad runs took 28.8 to 31.9 CPU minutes for the checkerboard and 1.2 to 1.8 for each
solid-column read, and the ten 100 krad runs (0 errors each) 25.4 to 30.1. With eight runs sharing the machine a
whole-macro run is therefore about 10 % faster than before, against about 25 % in the trials
with seven, and the whole CI is expected at about 700 CPU minutes and 95 minutes of wall time.
That is inside the two hours that CI allows, and still over the plan's budget of 15 and 18 CPU
minutes a whole-macro run, 500 CPU minutes and 75 minutes for the whole CI.
