# preserve-sram

preserve-sram is a 256-bit 6T SRAM macro for IHP SG13G2 that holds the sequencing and trim
registers of a satellite power-management chip. It is organised as 16 rows by 16 columns with a
2:1 column mux, so it stores 32 words of 8 bits, and it uses only sg13_lv devices over 1.08 to
1.32 V and -40 to 125 C, untrimmed. It must still read correctly within 5 ns after 100 krad of
total ionizing dose. SG13G2 has one threshold per device and no enclosed-gate layout, so the dose
is absorbed by sizing: the cell ratio is 5.5 and the access device is drawn at 0.18 um rather
than 0.13 um. In deep sleep the periphery's supply is switched off and a referenced clamp holds
the cells' ground (VSS_CELL) high enough to cut their leakage and low enough to keep their data.

A March C- self-test controller in SystemVerilog (`logic/`) comes with the macro, and a Python
model of the read path (`model/`) predicts the data-line split at sense enable, with the bitline
behind the column mux and the wordline through the macro's own WLE path, and the read-failure
probability against dose and supply bounce. The datasheet is `doc/datasheet.md`.

```
 A[4:1] --> predecoders --> 16 row drivers (NAND3 + inverter, gated by WLE) --> WL[15:0]
                                              |
   PCH_N --> precharge/equalize (16) ---------+--- 16 columns x 16 cells --- VSS_CELL
 A[0]  ----> column select -----------------> 16 mux branches (2 per bit)    |      |
                                              |                       8 footers  clamp
 D[7:0], WE --> 8 write drivers ----- DL/DLB -+- 8 sense amplifiers <-- SAE
                                                     |
                                                   Q[7:0]
 SLP --> sleep buffer --> 14 headers: VDD --> VDD_PERI (sense, write, decode, phase buffers)
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| A0 | in | column select: bit b of a word sits in physical column 2b + A0 |
| A1 to A4 | in | row address |
| D0 to D7 | in | write data |
| Q0 to Q7 | out | read data, held by an output latch until the next read, low in sleep |
| WE | in | write enable for the cycle |
| PCH_N | in | precharge and equalize while low |
| WLE | in | wordline enable |
| SAE | in | sense enable, given in every cycle and held low inside the macro in write cycles |
| SLP | in | deep sleep while high: the periphery is off, the cells hold their data, Q is low |
| VDD, VSS | supply | 1.08 to 1.32 V |

The macro has no clock. The host gives the phases of every 20 ns cycle, and only A, D and WE
change from cycle to cycle.

| Phase | Start | End |
|---|---|---|
| A, D, WE change | 0 ns | |
| PCH_N low | 14 ns of the last cycle | 4.0 ns |
| WLE high | 4.5 ns | 12 ns |
| SAE high | 7.5 ns | 14 ns |
| Q valid | SAE + 1.6 ns at the slowest corner | next read's SAE |

The macro holds SAE low inside in a write cycle, so Q keeps the last word read through writes.
At ss_cold after 100 krad the wordline crosses half supply 1.1 ns after WLE rises (access bench,
`signoff sim` of commit 638441e) and Q 3.49 ns after that (the `.ci/run` below), 1.6 ns after
SAE, both extracted.

In idle the host holds PCH_N low with WLE, SAE and WE low. SLP rises and falls only in idle, and
the first access may start one cycle (20 ns) after SLP falls. In sleep:

- the headers cut VDD_PERI, the rail of the sense amplifiers, write driver stacks, predecoders,
  row drivers and phase buffers, and the wordlines, WLE, SAE and WE are held low from VDD
- precharge is held off, so the bitlines float, and the footers turn off
- the clamp holds VSS_CELL so that the cells keep 513 to 980 mV across them, depending on corner
  and dose (design notes, Deep sleep)
- Q is held low, and stays low after wake until the first read

At ss_cold VDD_PERI is back within 5 % of VDD and the footers are on within the wake cycle.

## Results

Figures from the `.ci/run` of commit fdfdabd on a clean clone with an empty HOME (its `signoff
run` of `signoff/preserve_sram.toml`, SIGNOFF OPEN with standby and the column mux slip on the
pending list, and SIGNOFF PASS of `signoff/sram_column.toml`). "Extracted" means that every column and column io of the macro and the butterfly's cell
run from the capacitance-only extraction of their layouts, with the other leaves on their SPICE
and the wire loads of `netlist/`. The sense amplifier's offset row runs its own schematic leaf,
and the clamp's benches run the array's columns, footers and clamp on their SPICE. The 100 krad
and 300 krad figures come from the stressed copy that `sram/dose.py` writes.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typical | 0 bits | 0 | tt, unstressed, extracted |
| function_corners | 0 bits | 0 at every corner | unstressed, extracted |
| pattern_100krad | 0 bits | 0 in all 10 runs | every corner, 100 krad, 2 samples, 60 mV supply step, extracted |
| read_access | 5 ns | 3.635 ns worst (ss_cold, -40 C) | every corner at -40 and 125 C, 100 krad, extracted |
| read_noise_margin | 50 mV | 81.9 mV worst (ff_hot) | 1.08 V, 100 krad, 100 samples a corner, extracted cell |
| write_flip | 1.5 ns | 0.683 ns worst (ss_cold, -40 C) | every corner at -40 and 125 C, 100 krad, adverse 3 sigma target cell, extracted |
| sense_offset | 12 mV | 10.71 mV worst (ff_hot) | 50 samples a corner, kit mismatch, schematic leaf |
| standby | 400 nA | 428.2 nA, unmet (pending) | ff_hot, 1.2 V, 125 C, deep sleep, extracted |
| power | 120 uW | 109.67 uW | tt, extracted |
| pattern_300krad (stretch) | 0 bits | 81 in the checkerboard and 8 in the solid-high read at fs_hot, 0 at the other corners (unmet) | every corner, 300 krad, extracted |
| model_agreement | 15 % | 3.64 % worst (sf_cold) | every corner, 100 krad, supply 60 mV low, weak read cell, model against the extracted bit slice, both with the wordline through the macro's WLE path |
| model_wordline_path (project) | 15 % | 3.64 % worst (sf_cold) | the same, the worse of the nominal and the low supply phase |
| model_timing (project) | 15 % | 5.97 % worst (ss_cold) | the same as model_agreement, time from the wordline to a 350 mV split |
| fail_probability (stretch) | 1e-6 | 3.3e-19 worst (ss_cold) | 100 krad, mean cell, supply 60 mV low, model |
| march_cosim | 0 bits | 0 in 32 reads | controller through d_cosim, tt |
| march_rtl, reset_unknown, self_test | 0 each | 0, 0, 0 | cocotb on Icarus with the array model, RTL |
| flow_setup_slack, flow_hold_slack | 0 ns or more | setup 1.455 ns, hold 0.183 ns | routed controller, slow and fast corners, 5 % derate |
| flow_violations | 0 | 0 | router and the kit's DRC |
| sleep_retention (project) | 0 bits | 0 at every corner | 20 ms asleep, woken and read back, unstressed, extracted |
| sleep_100krad, sleep_100krad_samples (project) | 0 bits | 0 at every corner, and in two more draws at ss_cold and sf_cold | the same at 100 krad |
| sleep_vdd_peri (project) | 300 mV | 5.9 mV | periphery rail at the end of sleep, ff, 1.2 V, 125 C |
| wake_vdd_peri (project) | 95 % | 100.0 % | periphery rail at the first access, ss_cold |
| sleep_setpoint, sleep_setpoint_hot (project) | 650 mV cold and tt, 400 mV at 125 C | 781.2 mV (ss_cold), 513.3 mV (ff_hot) | settled cell voltage asleep, 100 krad, clamp on the array's load |
| sleep_setpoint_fresh, _fresh_hot (project) | the same | 911.1 mV (ss_cold), 626.6 mV (ff_hot) | the same, unstressed |
| sleep_entry, sleep_entry_hot (project) | the same | 846.0 mV (ss_cold), 513.4 mV (ff_hot) | lowest cell voltage from an awake idle into sleep, 100 krad |
| sleep_entry_fresh, _fresh_hot (project) | the same | 1063.7 mV (sf_cold), 626.6 mV (ff_hot) | the same, unstressed |
| sleep_setpoint_standby (project) | 690 mV at most | 555.7 mV | cell voltage asleep at ff, 1.2 V, 125 C |
| sleep_clamp_current (project) | 20 nA | 12.0 nA | clamp and reference at ff, 1.2 V, 125 C |
| sleep_loop_phase_margin, _fresh (project) | 45 deg | 78.6 deg (100 krad, tt), 64.3 deg (unstressed, ss_cold) | clamp loop on the array's load, every corner |
| read_vss_cell (project) | 20 mV | 19.55 mV (ff_hot, 125 C) | VSS_CELL during reads, awake, 100 krad |

In deep sleep the cells keep 555.6 mV at ff, 1.2 V and 125 C (standby bench), and 795.8 mV at
ss_cold after 100 krad (`sleep_100krad`), where the whole stressed macro held every cell down to
555 mV (design notes, The sleep window). At ss_cold VDD_PERI is within 5 % of VDD 7.6 ns after
SLP falls (8.2 ns after 100 krad) and VSS_CELL is under 10 mV after 3.2 ns. The 300 krad stretch
row held at every corner before the deep sleep and now misses at fs_hot: the periphery's dose
leakage through the headers holds VDD_PERI 43 mV under VDD in the supply's low phase, and Q, right,
settles at 0.971 V against the band's edge at 0.972 V (design notes, Deep sleep).

The drawn column alone, from the same `.ci/run` of `signoff/sram_column.toml` (extracted,
unstressed):
SIGNOFF PASS, DRC, LVS and extraction for all seven drawn blocks, the data-line split row at tt,
ss_cold and ff_hot (938.9 mV at ss_cold, against at least 350 mV), and the planted layout fault
caught.

Schematic and extracted side by side. The schematic figures come from the `.ci/run` of commit
3a98276, whose leaves ran from their SPICE with the wire loads taken from the first drawing's
extraction, SAE at 6.6 ns and firing in every cycle. The extracted figures are those above, with
SAE at 7.5 ns and held low in writes (design notes, Split at sense enable and Power).

| Figure | Schematic, commit 3a98276 | Extracted, commit d98fd64 |
|---|---|---|
| Read access, worst | 2.45 ns (ss_cold, 125 C) | 3.49 ns (ss_cold, 125 C) |
| Write flip, worst | 0.443 ns (ss_cold, 125 C) | 0.620 ns (ss_cold, 125 C) |
| Read noise margin, worst | 78.1 mV (ff_hot) | 81.9 mV (ff_hot) |
| Smallest split at SAE, 100 krad pattern runs | 300.8 mV (ss_cold) | 485.5 mV (ss_cold, reltol 2e-3) |
| Power at tt | 127.25 uW | 109.07 uW |

Read access is later by the 0.9 ns that SAE moved, and the split is wider for the same reason.

## Drawn column

![The drawn column](doc/sram_column.png)

The column (16 cells, precharge and mux branch) and the column io (with the write driver and the
sense amplifier, input pair interdigitated between dummies) are drawn by `layout/sram_column.tcl`
and `layout/sram_io.tcl` in Magic with the kit's device generators (`make layout`). The cell tile
is 6.46 by 2.91 um and carries its own n-tap and p-tap, and the column io is 8.41 by 112.21 um.
SAE, WE, SLEEP and the gated rail VDD_PERI cross the column io from edge to edge, SAE and WE on
Metal2 at the height of the devices they gate, so eight column ios abut into one line. `signoff/sram_column.toml` holds DRC, LVS and
capacitance-only extraction of every drawn block, a data-line split row on the drawn column alone
at tt, ss_cold and ff_hot, and the planted layout fault. The models configuration
`signoff/preserve_sram.toml` lists the cell, the column and the column io with their layouts, so
every column of the macro and the butterfly's cell run extracted.

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45,
Magic, Netgen, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog 13 (for the
controller's testbench and its d_cosim run), and Yosys, OpenROAD and OpenROAD-flow-scripts under
`$FLOW_HOME` for the controller's flow. Only a run whose last line reads SIGNOFF PASS is signed
off. While rows stand pending, the verdict is SIGNOFF OPEN.

The main job writes and reads the macro at typical:

    make checkerboard

It first writes four words and reads them back from both columns of every bit (eight cycles,
an answer in about two minutes), then runs the checkerboard and its inverse (129 cycles) and
the read access at both ends of the temperature range, with a line each minute while ngspice
runs. From a fresh clone (commit 7ebdc33, eight cores shared with other runs) the first answer came 2.0 minutes after the
start, and the whole target took 23.0 minutes of wall time and 28.7 CPU minutes (user and system
time of `make checkerboard`, the layout build included).

The tests run pytest on the measurement scripts, build the layout and the controller, print the
pending list and run `signoff run` whole on every configuration in `signoff/`:

    make test

`.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib,
cocotb) and runs `make test`. Other make targets:

| Target | What it does |
|---|---|
| `make march_rtl` | the controller's cocotb testbench on Icarus with the array model |
| `make march-full` | the whole March C- from the controller on the macro at tt through d_cosim (321 cycles) |
| `make flow` | the controller through the OpenROAD flow, its slack at the slow and fast corners and its violations |
| `make flow-picture` | redraws `doc/march_controller_layout.png` from the routed GDS |
| `make datasheet` | the datasheet's curves, from a whole sign-off run (`DATASHEET_RUN`) and three sweeps |
| `make leakage` | device and block leakage at ff, 1.2 V, 125 C |
| `make retention` | the retention limit of one dosed cell, as the cells' own voltage, at four corners and both supply ends |
| `make window` | the array's leakage against a forced VSS_CELL, and with `RUN` set to a `sleep_100krad` run folder the whole stressed macro asleep with VSS_CELL forced in 25 mV steps |
| `make energy` | the power bench at tt beside a table of switched energy by net |
| `make -j 3 crossings` | each block's shortest bench at the crossings that the corners leave out |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the leaf cells, one block a file, with the reason for each size |
| `netlist/` | the levels above them, instances and wire loads only |
| `layout/` | the Magic scripts of the drawn column and the picture script |
| `benches/` | the ngspice decks and the stressed-run, retention and crossing scripts |
| `sram/` | dose copy, stimulus, waveform reader, error count, access and flip edges, butterfly, the sleep bench's retention count, the clamp loop's phase margin and start nodesets, and the energy table |
| `logic/` | the March C- controller, its cocotb testbench and the script that prints its figures |
| `model/` | the read-path model and the array model that stands in for the macro in the testbench |
| `flow/` | the controller's OpenROAD configuration, SDC, track and routing hooks, run and timing scripts, and the layout picture script |
| `signoff/` | the configurations, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet and its curves with their generator, design notes, the design review, the column picture and the controller's layout |

## Run time

The `.ci/run` of commit 1663ef7 on a clean clone with an empty HOME passed (status 0) after 86.5
minutes of wall time and 664.3 CPU minutes (user 39671.2 s, system 186.8 s), with nothing else of
ours running, within the plan's 90 minutes but over its 600 CPU minutes. Two stressed pattern runs
(pattern_100krad ss_cold sample 1 and the 300 krad checkerboard at ss_cold) stopped at reltol 2e-3
at the bitline restore, about 15.4 ns into a read cycle, and ran again whole at 1e-3, which
`rusage` does not count for the stopped part, and the model bench costs about 3.0 CPU minutes a run
against 1.8 before its wordline went through the macro's WLE path, over 15 runs. The same run of
commit fdfdabd, whose figures the results above give and which 1663ef7 repeats figure for figure,
took 94.9 minutes and 732.5 CPU minutes on a slower machine (power 14.6 CPU minutes against 12.9).

CPU minutes of one run below are ngspice's analysis time from each run's `rusage` in the run of
commit 1663ef7, with up to eight runs sharing the machine, unless the row says otherwise.

| Bench | Cycles | CPU minutes a run | Runs in sign-off |
|---|---|---|---|
| pattern_fresh | 129 | 18.2 to 19.2 | 5 |
| pattern_100krad | 129 | 20.5 to 27.4 (27.4 the rerun at 1e-3) | 10 |
| pattern_300krad | 129, then 2 runs of 4 | 120.3 for the 15 parts of the 5 corners | 5 |
| march_cosim | 97 through d_cosim | 14.8 | 1 |
| access_100krad | 2 runs of 5 | 1.2 to 1.9 a read | 10 |
| write_100krad | 5 | 1.3 to 1.9 | 10 |
| power | 65 | 12.9 | 1 |
| sense_offset | 13 short transients | 0.0 to 0.1 | 250, and 250 more for the planted fault |
| butterfly_100krad | DC | not timed by `rusage`, about 1 s a sample | 500 |
| standby, sleep_100krad | 20 ms asleep, then 5 cycles | not timed by `rusage` | 6, and 5 plus 4 samples |
| sleep_clamp, sleep_clamp_100krad, sleep_loop, sleep_loop_100krad | 40 us of the array asleep; the loop benches a 40 us settling run and an AC sweep | not timed by `rusage`, about 1 minute each (user time of `signoff sim` runs) | 6, 5, 5 and 5 |
| model | 52 block ramps, the wordline through the macro's WLE path, 60 sense amplifier runs and two reads | about 3.0 (user time of one `signoff sim` run at ss_cold) | 5, and 10 more for the planted faults |
| march_rtl | 10112 faulted runs of the controller in Icarus | 2.9 (the bench's own count) | 1, and 1 more for the planted fault |
| flow | OpenROAD flow, timing and the kit's DRC | 2.0 of flow, on 2 cores, and about 1.2 of DRC | 1 |
| sram_column (analog configuration) | DRC, LVS, extraction, 3 short reads | under 1 for the whole run | 1 |

The ngspice analysis time of the runs that `rusage` times comes to 514.0 CPU minutes, 431.2 of
them in the twenty whole-macro checkerboard and 300 krad runs. The run of commit 0c3abd0 took
99.7 minutes and 626.5 CPU minutes with another run of ours sharing the machine.

