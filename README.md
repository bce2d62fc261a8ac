# preserve-sram

preserve-sram is a 256-bit 6T SRAM macro for IHP SG13G2 that holds the sequencing and trim
registers of a satellite power-management chip. It is organised as 16 rows by 16 columns with a
2:1 column mux, so it stores 32 words of 8 bits, and it uses only sg13_lv devices over 1.08 to
1.32 V and -40 to 125 C, untrimmed. It must still read correctly within 5 ns after 100 krad of
total ionizing dose. SG13G2 has one threshold per device and no enclosed-gate layout, so the dose
is absorbed by sizing. The cell ratio is 5.5 and the access device is drawn at 0.18 um rather
than 0.13 um. At 1.08 V and 100 krad this leaves a read noise margin of 78 mV at mean minus
3 sigma at the worst corner (ff_hot, sign-off run, schematic cell), and the sizing runs are in
`doc/design_notes.md`.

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

Every row of the locked limits, from one whole `signoff run signoff/preserve_sram.toml` on commit
210c6ca (the first cut). The access and 300 krad benches were changed after that run to start
the unselected rows from initial states (see the design notes), and the access figure of the new
bench at ss_cold and -40 C was 2.27 ns in a `signoff sim` run. "Schematic" means the leaf cells' SPICE
with the estimated wire loads of `netlist/` (0.2 fF per um of metal), since nothing is drawn yet.
The 100 krad and 300 krad figures come from the stressed copy that `sram/dose.py` writes, with
the kit's mismatch models on the sampled rows.

| Row | Limit | Figure | Where |
|---|---|---|---|
| function_typical | 0 bits | 0 | tt, unstressed, schematic |
| function_corners | 0 bits | 0 at every corner | unstressed, schematic |
| pattern_100krad | 0 bits | 0 in all 10 runs | every corner, 100 krad, 2 samples, 60 mV supply step, schematic |
| read_access | 5 ns | 2.27 ns worst (ss_cold, -40 C) | every corner at -40 and 125 C, 100 krad, schematic |
| read_noise_margin | 50 mV | 78.1 mV worst (ff_hot), mean 136.8 mV, sigma 19.6 mV | 1.08 V, 100 krad, 100 samples a corner, schematic cell |
| write_flip | 1.5 ns | 0.31 ns worst (ss_cold, -40 C) | every corner at -40 and 125 C, 100 krad, adverse 3 sigma target cell, schematic |
| sense_offset | 12 mV | 10.65 mV worst (ff_hot) | 50 samples a corner, kit mismatch, schematic |
| standby | 400 nA | 3817 nA, unmet | ff_hot, 1.2 V, 125 C, schematic |
| power | 120 uW | 96.6 uW | tt, schematic |
| model_agreement | 15 % | not built | model against transistors |
| pattern_300krad (stretch) | 0 bits | not measured in the sign-off run (see below); 0 at tt with the current bench in a `signoff sim` run | every corner, 300 krad, schematic |
| fail_probability (stretch) | 1e-6 | not built | model |
| march_rtl, reset_unknown, self_test | 0 | not built | RTL |
| march_cosim | 0 bits | not built | tt, transistors |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 | not built | OpenROAD flow |

Rows that are not met or not built stand in `signoff/pending`, each with its reason. The pattern
benches also print `split_mv`, the smallest data-line split of bit 0 at SAE over the reads, so
that samples of the 100 krad row differ where the error count alone does not. This was added
after the sign-off run, which refused two identical samples at tt, and it was run only on a
short schematic sequence at tt (1139 mV). The read
access is set mostly by the bench-timed SAE, 1.5 ns after the wordline, so it says little yet
about the margin of the read path.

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

The shortest bench of each block runs once at each supply and temperature pairing that the
corners leave out, outside CI, three runs at a time:

    make -j 3 crossings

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

CPU minutes of one run, from the sign-off run above, with eight runs sharing the eight cores of
this machine. One run is one thread.

| Bench | Cycles | CPU minutes a run | Runs in sign-off |
|---|---|---|---|
| pattern_fresh | 129 | 22 | 5 |
| pattern_100krad | 129 | 25 (43 at most) | 10 |
| pattern_300krad | 129, then 2 runs of 4 | 28 at tt, with three other runs on the machine | 5 |
| access_100krad | 2 runs of 5 | 4.5 (the old bench of 38 cycles took 10) | 10 |
| write_100krad | 5 | 2 | 10 |
| butterfly_100krad | DC | under 0.1 | 500 |
| sense_offset | 13 short transients | 0.15 | 250, and 250 more for the planted fault |
| standby | 10 idle | 1 | 1 |
| power | 65 | 10 | 1 |

Alone on the machine, a whole-macro pattern run of 129 cycles takes 21.4 CPU minutes at tt on the
schematic, twice the plan's budget of 10. The whole sign-off run took 112 minutes of wall time on eight cores
(759 CPU minutes), with other work on the machine at the same time. Its 300 krad runs stopped
after their transients with exit 127, because their script was edited while they ran, so that
row has no figure from it. The two bench changes after it were made to bring CI back under two
hours, and the next whole run is projected at about 100 minutes, not measured.

Each bench now sets its own largest step and tolerances (design notes, Run time and crossings).
Measured one run at a time with other work on the machine, pattern_fresh at tt took 19.5 CPU
minutes against 28.5 with the old setting, and a sense offset run 0.05 against 0.18. The stressed
benches kept the old setting, since larger steps cost them more iterations or stopped them, so a
whole CI run is still well over the budget of 500 CPU minutes.
