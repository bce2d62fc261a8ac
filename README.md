# preserve-sram

preserve-sram is a 256-bit 6T SRAM macro for IHP SG13G2 that holds the sequencing and trim
registers of a satellite power-management chip. It is organised as 16 rows by 16 columns with a
2:1 column mux, so it stores 32 words of 8 bits, and it uses only sg13_lv devices over 1.08 to
1.32 V and -40 to 125 C, untrimmed. It must still read correctly within 5 ns after 100 krad of
total ionizing dose. SG13G2 has one threshold per device and no enclosed-gate layout, so the dose
is absorbed by sizing: the cell ratio is 5.5 and the access device is drawn at 0.18 um rather
than 0.13 um. A sleep mode lifts the cells' ground (VSS_CELL) to cut the leakage while the macro
holds its data.

```
 A[4:1] --> predecoders --> 16 row drivers (NAND3 + inverter, gated by WLE) --> WL[15:0]
                                              |
   PCH_N --> precharge/equalize (16) ---------+--- 16 columns x 16 cells --- VSS_CELL (8)
 A[0]  ----> column select -----------------> 16 mux branches (2 per bit)        |
                                              |                           8 sleep switches <-- SLP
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
| SLP | in | sleep: the cells hold their data at reduced leakage while high |
| VDD, VSS | supply | 1.08 to 1.32 V |

The macro has no clock. The host gives the phases of every 20 ns cycle, and only A, D and WE
change from cycle to cycle.

| Phase | Start | End |
|---|---|---|
| A, D, WE change | 0 ns | |
| PCH_N low | 14 ns of the last cycle | 4.0 ns |
| WLE high | 4.5 ns | 12 ns |
| SAE high | 6.6 ns | 14 ns |
| Q valid | SAE + 0.8 ns | next SAE |

In idle the host holds PCH_N low with WLE, SAE and WE low. SLP changes only in idle, and the
first access may start one cycle (20 ns) after SLP falls. In sleep the macro holds precharge off,
so the bitlines float, the footer of each column pair turns off and VSS_CELL settles at the
clamp's level (about 0.2 V at ff_hot and up to 0.48 V at ss_cold after 100 krad). The wordlines
stay low, and Q holds the last word read.

## Results

The macro in sign-off now carries the sleep mode and the column's extracted wire loads, so the
figures of the first cut no longer stand. The table of results is filled from the final whole
`signoff run` of this change (the `.ci/run` on a clean clone). Until then, the design notes give
the `signoff sim` runs of single benches and corners on which this change was built.

## Drawn column

![The drawn column](doc/sram_column.png)

The column (16 cells, precharge and mux branch) and the column io (with the write driver and the
sense amplifier, input pair interdigitated between dummies) are drawn by `layout/sram_column.tcl`
and `layout/sram_io.tcl` in Magic with the kit's device generators (`make layout`). The cell tile
is 6.46 by 2.91 um and carries its own n-tap and p-tap. `signoff/sram_column.toml` holds DRC,
LVS and capacitance-only extraction of every drawn block, a data-line split row on the drawn
column alone at tt, ss_cold and ff_hot, and the planted layout fault. The whole macro in
`signoff/preserve_sram.toml` still runs on the schematic leaves, with the wire loads of the
column and column io taken from that extraction (see the pending list).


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
| `cells/` | the leaf cells, one block a file, with the reason for each size |
| `netlist/` | the levels above them, instances and wire loads only |
| `layout/` | the Magic scripts of the drawn column and the picture script |
| `benches/` | the ngspice decks and the stressed-run, retention and crossing scripts |
| `sram/` | dose copy, stimulus, waveform reader, error count, access and flip edges, butterfly, and the sleep bench's retention count |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes, the design review and the column picture |

## Run time

CPU minutes of one run, one thread a run, from ngspice's `rusage` of each run, are filled from the
final whole `signoff run` of this change, with the wall and CPU minutes of the whole CI.
