# preserve-sram

preserve-sram is a 256-bit 6T SRAM macro for IHP SG13G2 that holds the sequencing and trim
registers of a satellite power-management chip. It is organised as 16 rows by 16 columns with a
2:1 column mux, so it stores 32 words of 8 bits, and it uses only sg13_lv devices over 1.08 to
1.32 V and -40 to 125 C, untrimmed. It must still read correctly within 5 ns after 100 krad of
total ionizing dose. SG13G2 has one threshold per device and no enclosed-gate layout, so the dose
is absorbed by sizing. The cell ratio is 5.5 and the access device is drawn at 0.18 um rather
than 0.13 um, which keeps about 175 mV of read margin at 1.08 V after the mean dose shift (see
`doc/design_notes.md`).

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

The macro has no clock. The host gives the phases of every 20 ns cycle (PCH_N low from 14 ns to
4 ns of the next cycle, WLE high from 4.5 to 12 ns, SAE high from 6.6 to 14 ns), and only A, D and
WE change from cycle to cycle. Bit b of a word sits in physical column 2b + A0. In idle, PCH_N is
held low with WLE, SAE and WE low.

## Results

Every row of the locked limits, as last measured. "Schematic" means the leaf cells' SPICE with the
estimated wire loads of `netlist/` (0.2 fF per um of metal), since nothing is drawn yet. The
100 krad and 300 krad figures come from the stressed copy that `sram/dose.py` writes.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| function_typical | 0 bits | 0 | tt, unstressed, schematic | `signoff sim ... pattern_fresh --corner tt` |
| function_corners | 0 bits | pending the full run | every corner, unstressed, schematic | |
| pattern_100krad | 0 bits | pending the full run | every corner, 100 krad, 2 samples, schematic | |
| read_access | 5 ns | 2.15 ns at ss_cold, 125 C | 100 krad, fixed seed, schematic | `signoff sim ... access_100krad --corner ss_cold --at temp=125` |
| read_noise_margin | 50 mV | pending the full run | 1.08 V, 100 krad, 100 samples, schematic cell | |
| write_flip | 1.5 ns | 0.24 ns at sf_cold, -40 C | 100 krad, adverse 3 sigma target cell, schematic | `signoff sim ... write_100krad --corner sf_cold --at temp=-40` |
| sense_offset | 12 mV | pending the full run | 50 samples, schematic mismatch | |
| standby | 400 nA | 3029 nA, unmet | ff_hot, 1.2 V, 125 C, schematic | `signoff sim ... standby --corner ff_hot` |
| power | 120 uW | pending the full run | tt, schematic | |
| model_agreement | 15 % | not built | model against transistors | |
| pattern_300krad (stretch) | 0 bits | pending the full run | every corner, 300 krad, schematic | |
| fail_probability (stretch) | 1e-6 | not built | model | |
| march_rtl, reset_unknown, self_test | 0 | not built | RTL | |
| march_cosim | 0 bits | not built | tt, transistors | |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | not built | OpenROAD flow | |

Rows that are not met or not built stand in `signoff/pending`, each with its reason.

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and
the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is signed
off. While rows stand pending, the verdict is SIGNOFF OPEN.

The main job runs the checkerboard and its inverse at typical and prints the bit errors, then the
read access at typical at both ends of the temperature range:

    make checkerboard

The tests run pytest on the measurement scripts, print the pending list and run `signoff run`
whole on every configuration in `signoff/`:

    make test

`.ci/run` installs the Python packages of `requirements.txt` (numpy, scipy, pytest, matplotlib)
and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the eight leaf cells, one block a file, with the reason for each size |
| `netlist/` | the levels above them, instances and estimated wire loads only |
| `benches/` | the ngspice decks and the stressed-run script |
| `sram/` | dose copy, stimulus, error count, access and flip edges, butterfly |
| `signoff/` | the configuration, the locked limits and the pending list |
| `tests/` | pytest cases, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design notes and the design review |

## Run time

Measured on this machine, one thread a run.

| Bench | CPU minutes a run | Runs in sign-off |
|---|---|---|
| pattern_fresh (129 cycles) | 21.4 at tt | 5 |
