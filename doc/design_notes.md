# Design notes

We keep here the decisions behind the macro and the tables that carry them. Every figure names
its run and says schematic or extracted. The trials that led here are in the file's history.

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

| L (um) | NMOS W 0.15 | NMOS W 0.6 | PMOS W 0.15 | PMOS W 0.6 |
|---|---|---|---|---|
| 0.13 | 2.11 | 3.77 | 2.62 | 9.12 |
| 0.5 | 18.23 | 28.42 | 0.47 | 1.05 |
| 1.0 | 17.81 | 25.37 | 0.23 | 0.62 |

Off-current in nA. The sg13_lv NMOS leaks more as it gets longer, up to 0.5 um, because its
short-channel threshold is the higher one. A longer access device therefore does not cut bitline
leakage on this kit, and standby is met by the sleep mode rather than by device length. PMOS
leakage falls with length as usual, so the idle-off PMOS of the periphery are drawn long where
timing allows. The access device stays at 0.15/0.18 um for the dose margin, at about 2.6 nA a
cell more than a minimum-length one.

### Leakage by block

`benches/leakage_blocks.sp` (`make leakage`, schematic, ff, 1.2 V, 125 C) gives each block its own
supply. Before deep sleep, with the first sleep mode and its 1.0/0.13 diode clamp (`make leakage`
of commit c4299c8):

| Block | Count | First cut, awake idle (nA) | First sleep mode (nA) |
|---|---|---|---|
| Cells, with their sleep switches | 256 (8 pairs) | 2422 | 769 |
| Sense amplifiers | 8 | 1034 | 1034 |
| Write drivers | 8 | 65 | 82 |
| Row drivers | 16 | 82 | 66 |
| Predecoders | 2 | 104 | 61 |
| Control | 1 | 135 | 79 |
| Sum | | 3842 | 2092 |

The standby bench gave 2116.1 nA extracted (`.ci/run` of commit e50a5d6). In deep sleep, from the
runs of this change (schematic leaves, extracted columns in the standby bench):

| Block asleep | nA | Run |
|---|---|---|
| Array (cells and footers) at the clamp's set point | 304.4 | `sleep_clamp` at ff, 1.2 V, 125 C |
| Clamp and its reference | 12.0 | the same |
| Headers, 14 of 2.0/0.5 | 38.6 | `make leakage` |
| Always-on control (column select, PCH_N, sleep buffer) | 30.8 | `make leakage` |
| Column io, row drivers and predecoders (the rest) | 42.4 | standby less the lines above |
| Standby bench | 428.2 | `signoff sim ... standby`, ff, 1.2 V, 125 C |

The gated rail sits at 4.7 mV at the end of sleep, so the sense amplifiers, write driver stacks,
predecoders and phase buffers leak next to nothing. The array is what is left.

### Standby attempts

The locked standby row is 400 nA and the design target 300 nA. Attempts of the first sleep mode
(2125, 2097.5 and 1463 nA with a read margin of 25.7 mV) are in the review. Attempts of the deep
sleep (standby bench, ff, 1.2 V, 125 C, extracted columns, `signoff sim` runs of this change):

1. Four-diode reference over ten load devices, eight headers: 440.1 nA, VSS_CELL 612.8 mV.
2. Three-diode reference over fourteen, twelve headers, the PCH_N pull-down stacked: 405.2 nA,
   VSS_CELL 724.9 mV. Rejected, because at ff, 1.32 V, 125 C after 100 krad the reference rose
   above the level at which the footers alone hold VSS_CELL. The clamp idled, the cells kept
   361 mV, under the 400 mV row at 125 C, and the loop gain never reached unity.
3. Four diodes over fourteen, ten headers, the column select's and the PCH_N NOR's off PMOS at
   0.5 um, a narrower sleep buffer NMOS: 417.1 nA, VSS_CELL 644.4 mV. With ten headers Q then
   sagged out of its band after a read at ff, 1.32 V, 125 C after 100 krad, so the design has
   fourteen headers and 360 um2 of decoupling: 428.2 nA.

Standby stays pending at 428.2 nA. The array sweep below shows why. Even with VSS_CELL at 1.0 V
the array draws 233 nA, most of it from nodes held at VDD to the substrate, and VSS_CELL cannot go
above about 0.72 V at ff_hot, where the footers' own leakage equals the cells'. What is left is in
the cell or the footer (fewer or longer footers raise that ceiling but slow the awake read), traded
against the read margin that the longer pull-up already cost.

## Deep sleep

SLP high turns the periphery off and holds the cells on VSS_CELL. `sram_header` holds fourteen
2.0/0.5 PMOS headers from VDD to VDD_PERI and 360 um2 of NMOS gate decoupling on VDD_PERI. The
sense amplifiers, write driver stacks, predecoders, row drivers and the WLE, SAE and WE buffers
run on VDD_PERI. What holds a level in sleep stays on VDD: every wordline, WLE, SAE and WE is held
low by an NMOS that SLEEP turns on, Q and the sense latch's SQ are held low, and the column select,
the PCH_N driver and the sleep buffer keep their drivers on VDD, since PCH_N and one of SEL and
SEL_N stay high. Q is low in sleep and after wake until the first read.

`sram_vss_clamp` holds VSS_CELL for the whole array. A ladder of four PMOS diodes over fourteen
long PMOS sets VREF, which rises with temperature, so the cells keep more voltage in the cold,
where retention binds, and less at 125 C, where leakage does. A PMOS pair compares VSS_CELL with
VREF on a tail of four long PMOS gated by VREF (3 nA at ff_hot, 14 to 24 nA at -40 C), and its
output G drives four 1/0.13 NMOS sinks through a two-diode PMOS load. Every device that sets the
level is a PMOS, so the dose moves it by its 2.82 mV sigma and adds no resistor. While awake a
0.15/2 PMOS holds G at VDD and an NMOS cuts the pair and load from VSS, so the sinks are fully on
when the footers turn off and VSS_CELL rises to the set point from below. The reference is a
divider, not self-biased, so it needs no start-up row.

Set point and loop (`sleep_clamp`, `sleep_loop` and their 100 krad copies, `signoff sim` of this
change, schematic). The settled cell voltage comes from the loop bench's operating point, the
entry figure is the lowest cell voltage from an awake idle to 40 us asleep.

| Corner | Cells, unstressed (mV) | Cells, 100 krad (mV) | Lowest on entry, 100 krad (mV) | Phase margin, unstressed / 100 krad (deg) |
|---|---|---|---|---|
| tt | 980.0 | 862.5 | 896.2 | 65.3 / 85.2 |
| ss_cold | 910.3 | 781.2 | 846.0 | 70.0 / 103.5 |
| sf_cold | 921.6 | 805.4 | 868.0 | 61.3 / 85.6 |
| fs_hot | 704.4 | 574.2 | 586.8 | 147.9 / 89.3 |
| ff_hot | 626.5 | 513.1 | 513.2 | 91.4 / 113.8 |

At ff, 1.2 V and 125 C the cells keep 555.7 mV and the clamp draws 12.0 nA. Asleep at 100 krad
the sinks carry 1.6 to 2.9 uA of dose current. The loop is opened at the gate of the pair's
sensing device in the flat copy (`stressed.sh --open-gate`), and its operating point starts from
the node voltages of a 40 us settling run in sleep.

Wake takes one cycle: SLP falls, the headers and footers turn on, and at the first access VDD_PERI
is within 0.4 % of VDD and VSS_CELL under 0.1 mV (standby bench). Awake, the clamp's sinks are on
beside the footers, and VSS_CELL rises at most 11.4 mV during a read (access bench at ss_cold).

At 300 krad (stretch) the headers cost the Q level at fs_hot. The copy's NMOS leak through 1.2
Mohm each there, and the periphery's share flows through the headers: VDD_PERI sits 34 mV under
VDD when idle and 43 mV under it in the supply's low phase, and dips to 0.93 V during a read. In
the reads of the low phase (VDD 1.02 V) Q then settles at 0.971 to 0.972 V, right, but on the
edge of the band that the error count takes (10 % of the corner's 1.08 V), so the checkerboard
counts 81 bits and the solid-high read 8 (`signoff sim` of the checkerboard part at fs_hot,
saving VDD_PERI and VSS_CELL). Before the deep sleep Q rose to VDD itself. Lifting Q by about
15 mV there takes half as many headers again (21), about 19 nA more of standby at ff, 1.2 V and
125 C on the binding row that is already over its limit, so the stretch row is left unmet.

### The sleep window

`make retention` gives the lowest cell voltage (VDD - VSS_CELL) at which row 0 of one 100 krad
column holds, with its three worst 3 sigma dose draws (schematic, DC). Holding 0 / holding 1:

| Process, temperature | Supply (V) | Bitlines precharged (mV) | Bitlines floating (mV) |
|---|---|---|---|
| ss, -40 C | 1.08 | 555 / 555 | 541 / 478 |
| sf, -40 C | 1.08 | 502 / 503 | 352 / 361 |
| fs, 125 C | 1.08 | 293 / 287 | 269 / 263 |
| ff, 125 C | 1.08 | 239 / 229 | 227 / 215 |
| ss, -40 C | 1.32 | 573 / 573 | 405 / 550 |
| sf, -40 C | 1.32 | 520 / 521 | 352 / 361 |
| fs, 125 C | 1.32 | 309 / 305 | 277 / 262 |
| ff, 125 C | 1.32 | 253 / 245 | 239 / 229 |

The bitlines float in sleep. The whole stressed macro of the first sleep mode lost four cells at
599 mV across them (ss_cold, 1.08 V), where the single cell held to 541 mV, because 256 cells
carry wider draws. The window's lower edge is therefore 650 mV in the cold and at tt, and 400 mV
at 125 C, which keeps the same margin over the single cell's 269 mV.

The whole stressed macro asleep for 20 ms with VSS_CELL forced through 1 ohm, then woken and read
(`make window RUN=...` on the `sleep_100krad` run folders of this change, schematic leaves and
extracted columns, cells lost plus bits wrong on wake):

| Cells (mV) | 755 | 730 | 705 | 680 | 655 | 630 | 605 | 580 | 555 | 530 | 505 | 480 | 455 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | stopped | stopped | stopped | stopped |
| sf_cold | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 |

At ss_cold the runs from 530 mV down stopped with a timestep too small (one asleep, three at
wake), so they give no figure and the edge there is not found. The clamp keeps 798 mV at ss_cold
and 820 mV at sf_cold on the same draws, so it sits at least 243 mV above the lowest level that
held. With the set point moved 50 mV up, VSS_CELL forced at 332 mV at ss_cold (748 mV across the
cells), every cell held.

`make window` sweeps the array asleep against a forced VSS_CELL (ff, 1.2 V, 125 C, bitlines
floating, schematic):

| VSS_CELL (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|---|
| Array (nA) | 1827 | 968 | 679 | 532 | 435 | 368 | 321 | 287 | 262 | 233 |

Above about 0.72 V the footers leak more than the cells, so VSS_CELL cannot be held there.

## Sense amplifier

A StrongARM with its SR latch on its own nodes let the offset follow the previous read by about
42 mV, and its pair left saturation with the data lines near VDD. The amplifier is two stages: a
starved NMOS pair with PMOS reset, a separately enabled PMOS latch, and inverters in front of the
SR latch. Kit mismatch gives 8.1 to 10.7 mV of offset sigma (50 samples a corner, schematic,
`.ci/run` of commit e50a5d6). Dose is expected to give 51 to 59 mV, estimated, not simulated.

SAE is held low in write cycles by a NAND of SAE_IN and the inverted WE_IN in the control, so Q
keeps the last word read through a write. WE_IN settles long before SAE_IN rises, so the gate
cannot glitch. The access bench starts each output latch from the word opposite to its read.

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
| Extracted, lighter data lines | 7.0 ns | 269.7 to 313.2 | `signoff sim` of commit 84eb0f8 before the sense breakpoints, five samples (the sixth stopped) |
| Extracted, sense breakpoints | 7.5 ns | 426.4 to 581.3 | `signoff sim` of the circuit of commit e50a5d6, six samples |
| The same | 7.5 ns | 499.0 | `.ci/run` of commit e50a5d6, ten runs over the corners |

The lighter data lines took about 2 fF off each 35 fF side, about 6 % of split. The rest comes
from the host's phases: SAE rises at 7.5 ns, where the slowest wordline crosses half supply at
5.6 ns (ss_cold) and the weakest read gains about 250 mV a ns. It costs the same 0.9 ns of read
access (3.48 ns worst, `.ci/run` of commit e50a5d6, extracted), against 5 ns. A stronger cell was
not taken, since the access device sets the cell ratio and with it the read margin.

## Read-path model

The Python model (`model/`) predicts the data-line split at SAE and the read-failure probability
per bit from block runs made in its own bench (`model`) at each corner. The tables and the
transistor read use one copy of the extracted bit slice (the even column io, the odd column and the
footer) stressed at 100 krad by `sram/dose.py` with the corner's seed, so they share one draw.
Row 0 holds 0 and the other 15 rows hold 1, so every unselected cell leaks from DLB.

The read line (DL, with BL behind the mux) and the reference line (DLB) both leave VDD when WL0
crosses half supply, and the split is taken at SAE:

- C_DL(V) dV_DL/dt = -(I_cell(V_DL) + I_leak,DL(V_DL))
- C_DLB(V) dV_DLB/dt = -I_leak,DLB(V_DLB)
- split = V_DLB - V_DL at SAE, integrated by `scipy.integrate.solve_ivp`

I_cell is the read line's current with WL0 high less the same line's leakage with every wordline
low. A single current cannot stand in for the table, since I t / C at the precharged line gives
1.8 V at ss_cold, above the supply, while the line stops near ground.

A bit is read both ways, so it fails when the sense offset (mean mu, sigma_off) passes the split in
either direction. The split's own spread over cells (sigma_split) is the change of split for one
dose sigma (35.7 mV) of access threshold, taken from a second read-line table with WL0 that much
below the supply. With Q(x) the upper tail of the unit normal,

- P = max over delta of Q((split - mu - delta) / sigma) + Q((split + mu + delta) / sigma)
- sigma^2 = sigma_off^2 + sigma_split^2, and delta is 0 or the offset shift of either supply step

### Block runs

| Quantity | Run |
|---|---|
| I_cell, I_leak,DL, I_leak,DLB | DL or DLB ramped from VDD to 0 through 200 ohm in 200 ns (cell) or 2 us (leakage) |
| C_DL, C_DLB | the same line ramped in 20 ns with every wordline low, less its leakage |
| Sense offset | 40 dose draws of the schematic amplifier (seeds 4101 to 4140), bisected together to 1.6 mV at VDD - 0.1 V common mode |
| Offset shift of the supply step | the first 10 draws again, with the supply stepping 60 mV down or up through 1 ohm in 0.2 ns as SAE rises |
| Transistor read | precharge released at 4.0 ns, WL0 crossing half supply at 5.6 ns, split at 7.5 ns, as in the macro at ss_cold |

The tables are taken from ramps in a transient, and each subtracts the ramp's own C dV/dt. A DC
sweep of the slice left every cell near 0.5 V whatever the nodesets, because the operating point
fell back on gmin stepping. The offset runs start from set idle states with `uic`, since the
operating point of 60 amplifiers took about 10 s a trial.

### Results

Figures from `signoff sim signoff/preserve_sram.toml model --corner C --samples 0` of this tree,
one corner at a time. The splits are from the model and from the extracted bit slice on
transistors, and the offsets from the schematic amplifier, all at 100 krad. The CPU time is the
user time of the whole `signoff sim` run.

| Corner | Model split | Transistor split | Error | Cell current | Line capacitance | Offset sigma (mean) | Step shift, down and up | Failure probability (model) | CPU time |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1188 mV | 1194 mV | 0.52 % | 61.9 uA | 40.7 fF | 42.6 mV (-7.1) | 0.2 and 0 mV | 1.7e-169 | 78.8 s |
| ss_cold | 1047 mV | 1058 mV | 1.12 % | 37.9 uA | 40.2 fF | 40.2 mV (-6.6) | 0 and -0.3 mV | 1.2e-140 | 85.7 s |
| ff_hot | 1297 mV | 1311 mV | 1.09 % | 79.6 uA | 40.8 fF | 74.5 mV (-9.5) | -1.6 and -1.3 mV | 5.0e-67 | 84.6 s |
| sf_cold | 1061 mV | 1071 mV | 0.92 % | 44.4 uA | 40.8 fF | 40.3 mV (-6.6) | 0 and -0.3 mV | 8.0e-150 | 87.8 s |
| fs_hot | 1049 mV | 1058 mV | 0.88 % | 47.3 uA | 40.0 fF | 51.7 mV (-7.8) | -1.1 and -1.3 mV | 7.1e-90 | 77.7 s |

The unselected cells leak 0.15 to 0.35 uA from DLB. The offset sigma under dose is 40 to 75 mV
against the 55 mV expected, and the hot corners are the widest. The supply step moves the offset by
under 2 mV, because the data lines are held by their sources in these runs.

Note that DL has fallen to within about 40 mV of ground by SAE at every corner, so the agreement
checks the integration to the end of the discharge. It shows the model's one weakness when the mux
separates BL from DL (the planted fault below), and a shorter window would test the slope of the
discharge as well.

### Discharge timing

Since the split at SAE saturates, the bench also prints the time from WL0's half-supply crossing to
a 350 mV split, from the model and from the transistor read (`model_time_ns`,
`transistor_time_ns` and `timing_error_pct`). No row holds it. At ss_cold the model reaches
350 mV in 0.415 ns and the transistors in 0.626 ns, 34 % apart (`signoff sim` of the model bench
at ss_cold, commit 50d8464). The model starts the whole cell current at the
half-supply crossing and treats BL and DL as one node, while on transistors the wordline is still
rising and DL follows BL through the mux. The model's slope is therefore not yet checked within
15 %, and the failure probability, which rests on the split at SAE, is the figure that the
agreement row covers. Over the corners (`make model-curves` on the same commit) the model leads by
25.3 % at tt, 33.8 % at ss_cold, 22.1 % at ff_hot, 25.8 % at sf_cold and 23.3 % at fs_hot. A
second line node for BL behind the mux's resistance, and the wordline's rise, are the next step.

One change was tried and not taken: WL0 driven through a stressed `sram_row_driver` with its wire
load and 14 load cells, and the model integrating a cell-current table over both line and
wordline voltage along the driver's own waveform. The split at SAE still saturated (DL 1 to 12 mV
at SAE, errors 0.8 to 1.6 %), and the mux slip below then missed the row at no corner (4.6 to
12.1 %).

The macro's pattern runs show a smaller split than this bench: 653.5 mV at ss_cold unstressed,
where DL has fallen only to about 0.34 V at SAE in every read, against 1058 mV here and 1036 mV in
the macro's own access bench at ss_cold, -40 C and 100 krad (`.ci/run` of commit d98fd64). The
cause is not found. The pattern runs read back to back with the supply stepping 60 mV at every
SAE, and these are the first candidates.

### Failure probability against dose

`make model-curves` runs the bench at the five corners and writes `build/model/curves.csv` and
`curves.png` with `python3 -m model.fail_prob`, from the model alone. Away from 100 krad the
threshold fall and offset sigma are linear in dose between 0, 100 and 300 krad (the dose levels in
`sram/dose.py`), the cell current moves along the weak-cell table's slope, and each unselected
cell adds the dose resistor's current. The supply bounce scales the measured shift. The data-line
keeper is not in the reference table, so at 300 krad the model lets DLB fall further than the
keeper would, and its split (559 mV at tt) is pessimistic. The kit mismatch of the amplifier (the sense_offset row)
is not included, and at 0 krad the model therefore gives no failures.

### Planted fault

`tests/faults/mux_branch_length_slip.patch` draws both devices of the BL branch of the column mux at
l = 1.3 um instead of 0.13 um. BL then runs well ahead of DL in the read, which a single line node
cannot follow, and the 20 ns charge ramp no longer sees all of BL behind the mux. The fault moves
the model's figures (cell current 27 to 46 uA, line capacitance 30 to 34 fF) and misses the
agreement row at fs_hot only, with little margin.

| Corner | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| Error with the fault | 8.31 % | 7.61 % | 13.44 % | 7.81 % | 15.97 % |

These come from `signoff sim` at each corner in a copy of this tree with the slip applied and the
column drawn again.

With the deep sleep's periphery the same slip gave 14.24 % at fs_hot (13.51 % at ff_hot, 4.52 %
at ss_cold, faults check of the `.ci/run` of commit 527a25a), under the row's 15 %. The model is
left as it is. Judging the slip by the read access instead (commit c1461ac) did not catch it
either: in a copy with the slip (`signoff sim` of access_100krad at ss_cold, -40 C) every bit
reads right, Q crosses half the supply 3.34 to 3.45 ns after the wordline in bits 0 to 3 of the
high read (3.635 ns is the worst read without the slip; the low read's split at SAE falls from 987 to
461 mV, still far over the offset), and Q4 dips 6 mV back under its band's edge
0.1 ns after entering it, so the bench gives no figure, which is no catch. write_flip moves to
1.17 ns at ss_cold, 125 C (1.09 ns at sf_cold), under 1.5 ns. The fault stays in as a listed miss
in `signoff/pending` until the model is compared in the supply's low phase, where the line has
not reached ground.

## Layout

`layout/sram_column.tcl` draws the cell, precharge and mux tiles and stacks them into
`sram_column`, and `layout/sram_io.tcl` draws the write driver and sense amplifier that hang below
the mux in `sram_column_io`. Every device takes its size from the leaf's schematic at build time.
Cell tiles mirror about their VSS_CELL and VDD rails and carry their own taps, so the tile alone
passes LVS and the butterfly sees tied bodies. The io blocks are two mirrored halves, so DN and
DP, ON and OP, SN and SP see the same neighbours, and the input pair is four fingers a device on
a common centroid between dummies. WE and SAE cross the io from edge to edge on Metal2 at the
height of the devices they gate, so eight column ios abut into one line, and DL and DLB take the
outer tracks. No DRC was run on abutting columns or column ios.

| Block | Width (um) | Height (um) | Devices |
|---|---|---|---|
| sram_cell | 6.46 | 2.91 | 6 |
| sram_column | 6.46 | 51.84 | 103 |
| sram_write_driver | 6.65 | 13.45 | 10 |
| sram_sense_amp | 6.65 | 40.61 | 34 and 4 dummies |
| sram_column_io | 8.35 | 108.70 | 147, and the sense amplifier's 4 dummies |

Wiring to every other net inside `sram_column_io` (capacitance-only extraction of
`signoff run signoff/sram_column.toml`), for the first drawing (SAE from the top edge) and now:

| Net | BL, BLB | DL | DLB | SAE | WE | PCH_N | Q |
|---|---|---|---|---|---|---|---|
| Commit 638441e (fF) | 15.2, 15.1 | 11.51 | 11.97 | 16.61 | 1.15 | 7.17 | 5.02 |
| Now (fF) | 15.2, 15.1 | 9.51 | 10.05 | 8.54 | 1.57 | 7.14 | 5.04 |

The amplifier's pairs agree within 2 %, and DL and DLB couple 0.6 fF to TAIL and under 0.01 fF
to SAE.

The analog configuration's own row reads row 0 against 15 rows of the opposite value on the
drawn column alone (`benches/column_read.sp`, unstressed, 20 fF on each data line) and holds the
split 1.5 ns after the wordline to 350 mV or more: 938.9 mV at ss_cold (extracted).

### Extraction in the macro

The models configuration lists `sram_cell`, `sram_column` and `sram_column_io` with their layouts.
Inside a drawn block the nets are flat (`xio.xcol_q0`, `xio.xsa_sq`) and the devices renumbered,
so the initial conditions and probes name the flat nets, and the write bench picks its adverse
devices by their nets (`xarray.xbit0.xio@gate=xarray.wl0@net=xarray.xbit0.xio.xcol_q0`). The
`cells.spice` of the first run of every bench in the `.ci/run` of commit e50a5d6 was read: every
column and column io and the butterfly's cell are the extractions, and the sense amplifier's
offset bench runs its schematic leaf, as its row asks. The drawing's fingers and dummies bring
the macro from 2208 to 2366 devices and 8138 equations.

## Power

The power row (alternating read and write over all 32 words at 50 MHz, tt) is 120 uW, and the
design target was 105 uW. With the column and column io listed extracted, the first drawing
drew 161.04 uW, against 127.25 uW on the schematic with the extracted wire loads. The drawn
sense amplifier carries more than its wiring: its input pair is eight fingers with four dummies,
whose junctions and gate edges sit on TAIL.

`make energy` runs the power bench at tt and, beside it, a nine-cycle run of the same macro with
every node saved (an idle cycle, four reads and four writes). Each net's capacitance is its
wiring plus gate and junction capacitance from unit values measured on the kit's devices at tt
(gate 9.49 and 9.11 fF/um2 for NMOS and PMOS), its rises are counted with 20 mV of hysteresis,
and C x swing x VDD x rises x 50 MHz gives its share.

| Net | Count | Wiring, gate, junction (fF) | Swing (V) | Rises a cycle, read and write | uW |
|---|---|---|---|---|---|
| `xbit*.blb` | 16 | 15.07, 0.00, 4.88 | 0.51 | 1.31, 1.34 | 13.05 |
| `xbit*.bl` | 16 | 15.06, 0.00, 4.88 | 0.44 | 1.56, 1.42 | 12.54 |
| `pch_i` | 1 | 82.67, 61.67, 4.75 | 1.20 | 1.00, 1.00 | 10.73 |
| `xbit*.xio.xsa_tail` | 8 | 15.14, 0.00, 25.51 | 0.55 | 1.00, 1.00 | 10.63 |
| `xbit*.dlb` | 8 | 12.08, 10.23, 3.11 | 0.37 | 2.19, 1.84 | 9.07 |
| `xbit*.dl` | 8 | 11.55, 10.23, 3.11 | 0.27 | 2.56, 2.03 | 7.31 |
| `xbit*.xio.xsa_dn` | 8 | 12.62, 8.21, 4.77 | 0.47 | 1.44, 0.44 | 5.44 |
| `wl*` | 16 | 45.61, 10.29, 1.27 | 0.09 | 1.09, 1.09 | 5.23 |
| `xbit*.xio.xsa_dp` | 8 | 12.39, 8.21, 4.77 | 0.37 | 1.56, 0.56 | 4.84 |
| `xbit*.xio.xsa_saeb` | 8 | 9.08, 5.83, 0.85 | 1.20 | 1.00, 0.00 | 4.54 |

The largest rows at tt on the final circuit (`make energy` on commit e50a5d6, extracted). Swing
and rises are means over the nets of a group, so a wordline that rises fully once in 16 cycles
shows a small swing. The table sums to 122.8 uW over 861 nets, or 110.3 uW with the coupling
between two moving nets split half and half, against 108.44 uW from the power bench of the same
run. The bitlines and PCH_N now lead, and the sense amplifier's nodes, which led the
first drawing's table with about 88 uW, switch only in reads.

Attempts, each a `signoff sim` of the power bench at tt on the extracted macro:

1. SAE held low in write cycles, so the amplifiers and SAE switch only in reads: 161.04 to
   116.55 uW (first drawing, SAE at 6.6 ns).
2. SAE and WE across the column io, data lines on the outer tracks: 108.69 uW (SAE at 7.0 ns).
3. SAE driver's last stage from 4.0/8.0 to 2.5/5.0 um for the lighter line, SAE at 7.5 ns:
   108.44 uW, both in `make energy` and in the `.ci/run` of commit e50a5d6.

The same circuit reads 109.07 uW in the `.ci/run` of commit d98fd64, whose stimulus places the
flip breakpoints in the bench's 32 writes (Simulation settings and run time).

The row is met. What is left to take is the bitlines, whose read side swings 1.2 to 1.3 V in
every cycle because the wordline stays on for 7.5 ns, and PCH_N. A wordline that ends at SAE
would cut the first, but it changes the host's phases, and it was not needed.

## Simulator stops at the latch supply

Runs of the whole macro stopped with a timestep too small, most often the 100 krad pattern runs at
ss_cold, under gear and under the trapezoid alike. ngspice names node a0 in every stop, which is
only the first node it checks. A replay of sign-off's own draw of commit 638441e (extracted,
trapezoid, stop at 27.36 ns) from its operating point with `set ngdebug` showed the cause. The
failing step spans the turn-on of the latch supply T2 in all eight sense amplifiers (T2 rising at
5 to 8 V/ns, SAEB falling at 2.4 to 4 V/ns), and its Newton solve returns NaN at every node. The
kit's compiled devices start each solve from the last iterate and a failed step is only cut by
eight, so every shorter retry is NaN too and the step falls to 1e-21 s. The step had doubled
freely from 3.8 to 163 ps after the supply step's breakpoint, so the next step of 160 to 200 ps
spanned the edge. itl4 200, Sparse 1.3 in place of KLU and the kit's own devices in place of the
threshold-shift copy gave the same NaN, and every net of the extracted deck carries capacitance.

Narrowing or lengthening XMEN only moved the stops (0.26 um long ran all three stops tried
through, with the same slews) or delayed Q by 0.12 to 0.22 ns, so the amplifier keeps its sizes.
The mend is in the stimulus instead. In every cycle in which SAE fires, a source with no load
but its resistor places eight breakpoints 100 ps apart from 0.3 ns after SAE rises. T2 turned on
0.76 to 0.95 ns after SAE at ss_cold in the dumped runs, and sooner at the faster corners. Each
breakpoint restarts the step at a tenth of the spacing, so a step across the edge stays near
40 ps. A pattern run at ss_cold takes about 8 % more timepoints for it (24185 to 24739 in six
samples against 22279 to 22678 in the five that ran through).

| Run (extracted, ss_cold, 100 krad) | Without the breakpoints | With them |
|---|---|---|
| Sign-off's seed, sample 1 | 0 errors, split 301.3 mV, 22435 timepoints, 21.8 CPU min | 0 errors, split 499.0 mV, 24325 timepoints, 23.7 CPU min |
| Sign-off's seed, sample 2 | 0 errors, split 306.6 mV, 22535 timepoints, 21.9 CPU min | 0 errors, split 564.8 mV, 24533 timepoints, 23.9 CPU min |
| Seed 101, sample 1010001 | 0 errors, split 294.6 mV | 0 errors, split 539.9 mV |
| Seed 101, sample 1010002 | 0 errors, split 269.7 mV | 0 errors, split 426.4 mV |
| Seed 202, sample 2020001 | stopped under gear at 967.7 ns and under the trapezoid at 1.426 us | 0 errors, split 534.9 mV |
| Seed 202, sample 2020002 | 0 errors, split 313.2 mV | 0 errors, split 581.3 mV |

All are `signoff sim` runs with eight runs sharing the machine, without the breakpoints on
commit 84eb0f8 before they were added (SAE at 7.0 ns) and with them on the circuit of commit
e50a5d6 (SAE at 7.5 ns), so the splits differ by the phase. On commit 638441e the breakpoints
also ran the three replayed stops through (27.36, 227.47 and 127.55 ns). No stressed run tried
here stopped with them, nor any of the `.ci/run` of commit e50a5d6.

The same stop came back at the cell flips when the pattern benches took reltol 2e-3 (next
section). Both stressed runs at ss_cold stopped under gear 5.8 to 6.2 ns into the first writes of
the inverse (1.306 to 1.346 us), where the wordline is up and the eight written cells turn over.
The stimulus now also places six breakpoints 250 ps apart from 5.0 ns in every write cycle, from
before the flip at the fast corners to after it at ss_cold (wordline 1.1 ns after WLE, flip
0.63 ns later), and the sense breakpoints went to four, 150 ps apart.

## Simulation settings and run time

The configuration integrates with gear, reltol 1e-3, abstol 0.1 nA and KLU for every run, and each
transient bench sets its own largest step and writes `rusage all` to its run folder.

| Bench | Largest step | Own options | Why |
|---|---|---|---|
| pattern_fresh, pattern_100krad, pattern_300krad | 1 ns | reltol 2e-3 | 17 to 23 % fewer iterations than 200 ps, same reads and splits within 1 %; reltol 2e-3 about 15 % fewer again (below) |
| access_100krad | 200 ps | none | xmu 0.4 stopped a run |
| write_100krad | 200 ps | none | 1 ns moved the flip by 2 % |
| sense_offset | 25 ps | none | offsets within 0.1 mV of 5 ps, three times faster |
| power | 200 ps | none | |
| standby, sleep_100krad | 200 us | abstol 1 pA | the macro draws about 1 nA asleep at ss_cold |

Each setting was checked once against the tight one (200 ps, 5 ps for the sense amplifier).

The CI's budget of 600 CPU minutes called for cheaper pattern runs, since their 20 runs took 543
of the 629 CPU minutes of ngspice analysis. We tried looser settings on the 100 krad pattern run
at ss_cold, sign-off's draw, two samples, with eight runs sharing the machine:

| Setting | Breakpoints | Result |
|---|---|---|
| reltol 1e-3 (the `.ci/run` of commit e50a5d6) | 8 sense | 0 errors, split 499.0 and 564.8 mV, 87218 and 88089 iterations, 24325 and 24533 timepoints |
| reltol 2e-3 | 8 sense | both stopped under gear at the inverse writes, and again under the trapezoid |
| reltol 2e-3 | 4 sense | both stopped under gear at the inverse writes, the trapezoid at 0.675 and 0.816 us |
| reltol 2e-3, trtol 10 | 8 sense | both stopped under gear at the inverse writes |
| reltol 1.5e-3 | 4 sense | one stopped at 1.486 us, the other ran with 76716 iterations |
| trtol 10 | 4 sense | both stopped, at 1.486 and 1.806 us |
| vntol 10 uV | 4 sense | 0 errors, 83364 and 84080 iterations |
| reltol 2e-3 | 4 sense, 5 flip 200 ps apart from 5.4 ns | 0 errors, split 485.5 and 542.2 mV, 74193 and 73491 iterations, 20854 and 20772 timepoints |

The unstressed run at ss_cold took 70745 iterations at reltol 2e-3 against 84165 at 1e-3, with
0 errors and a split of 653.5 mV against 677.8 mV. So the pattern benches run at reltol 2e-3 with
the flip breakpoints, for about 15 % fewer iterations and a split 3 to 5 % smaller than at 1e-3.
The final stimulus (flip breakpoints from 5.0 ns, 250 ps apart) then ran through at the other
corners tried, each a `signoff sim` of one bench at one corner with eight runs sharing the machine,
all with 0 errors:

| Bench and corner | Iterations | Split at reltol 2e-3 | Split at 1e-3, `.ci/run` of e50a5d6 |
|---|---|---|---|
| pattern_100krad, ff_hot, 2 samples | 70535, 70407 | 1264.8 to 1265.3 mV | |
| pattern_100krad, sf_cold, 2 samples | 73873, 73448 | 837.9 to 847.3 mV | |
| pattern_300krad, ss_cold (checkerboard) | 75133 | 305.6 mV | 321.8 mV |
| pattern_300krad, ff_hot (checkerboard) | 70371 | 1128.3 mV | |
| pattern_fresh, tt | 72266 | 1138.1 mV | 1138.0 mV |
| pattern_fresh, ff_hot | 69024 | 1269.7 mV | |

A stressed run that still stops is run again at the configuration's 1e-3 by
`benches/stressed.sh` before it falls back to the trapezoid. In the `.ci/run` of commit d98fd64 no
run stopped, the twenty checkerboard runs took 18.5 to 21.0 CPU minutes each against 25.1 to 27.9
at 1e-3, and the whole CI came to 503.0 CPU minutes and 73.0 minutes of wall time against 648.3
and 91.0.

The draws of other seeds tried before (ss_cold, 100 krad, `signoff sim` of commit 4aa7ea8, four
runs sharing the machine) read with 0 errors. Seed 101 gave splits of 511.3 and 408.4 mV (539.9
and 426.4 mV at 1e-3), and seed 202 sample 2020001 gave 512.9 mV (534.9 mV). Sample 2020002
stopped at reltol 2e-3 at 795.3 ns, 15.3 ns into a read cycle, while the bitlines are restored
after PCH_N falls, where the trapezoid stopped in the runs tried at 2e-3 above.
`benches/stressed.sh` ran it again at 1e-3, which read with 0 errors and a split of 581.3 mV, as at
1e-3 before. So a third place can still stop a run at the looser tolerance. The rerun keeps the
row's figure, at the cost of about a run and a half for that draw. The unstressed pattern bench is
a plain deck with no such rerun, and none of its runs has stopped.

The stressed copy calls, for every device, a copy of the kit's own subcircuit with `dvt` added
to the kit's delvto, so corners and the kit's mismatch draw stay as they are. A pytest case holds
it against a gate lifted by the same offset. It replaced a source on every gate, which cost 4416
equations and about 10 % of a pattern run's iterations.

## Crossings

`make -j 4 crossings` ran each block's shortest bench once at the supply and temperature
pairings that the corners leave out, on the circuit of commit e50a5d6 (extracted, stressed at
100 krad where the bench is, 8 mismatch samples for the cell and the sense amplifier).

| Crossing | Read margin | Offset sigma | Write flip | Read access | Standby, errors | Sleep at 100 krad |
|---|---|---|---|---|---|---|
| ss, 1.08 V, 125 C | 142.5 mV | 10.43 mV | 0.617 ns | 3.485 ns | 73.6 nA, 0 | 0 errors |
| ff, 1.08 V, 125 C | 70.5 mV | 10.79 mV | 0.337 ns | 3.293 ns | 1956.6 nA, 0 | 0 errors |
| ff, 1.32 V, -40 C | 177.9 mV | 10.19 mV | 0.215 ns | 3.172 ns | 45.0 nA, 0 | 0 errors |
| sf, 1.08 V, 125 C | 131.4 mV | 10.39 mV | 0.503 ns | 3.395 ns | 551.3 nA, 0 | 0 errors |
| fs, 1.08 V, -40 C | 140.6 mV | 10.08 mV | 0.410 ns | 3.340 ns | 6.6 nA, 0 | 0 errors |

Every row but standby is met at every crossing, and every cell held through sleep and wake. The
stressed write at ff, 1.32 V and -40 C, which stopped on an earlier revision, now has a figure.
Standby misses 400 nA at ff and sf at 125 C, as it does at its own corner (pending, and the deep
sleep's part). The read margin at ff, 1.08 V and 125 C is the closest row to its limit. Access and
write at ss, 1.08 V, 125 C and ff, 1.32 V, -40 C repeat runs of the CI, whose rows already run
both temperatures.

## Controller flow

The March C- controller goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts,
platform ihp-sg13g2) with `make flow`, which runs `flow/run.sh`. The script empties
`build/flow/`, runs the flow from the SystemVerilog (read by slang) to the final GDS, times the
routed design at each corner in a session of its own, counts the violations and prints the
figures for the sign-off bench `flow`. It stops with an error when a step fails or a figure is
missing. The controller maps to 27 flip-flops and 260 cells with the port buffers (3150 um2 after
synthesis).

| Setting | Value | Why |
|---|---|---|
| Die and core | 140 um square, core 20 to 120 um | the power ring needs a core of 100 um or more, 20 um inside the die |
| CORNERS | slow fast, with the platform's slow and fast Liberty | the flow repairs every corner, not the typical one alone |
| HOLD_SLACK_MARGIN | 0.1 ns | margin over the difference between the flow's timing and ours |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty limits every net to a fanout of 8, the clock tree included |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, routing takes about a third of the time |
| FILL_CELLS | sg13g2_fill_1 and sg13g2_fill_2 | decap cells break rule M1.b in the kit's DRC |
| OR_SEED | 7 | the detailed router's only seed, fixed so that runs repeat |

The SDC (`flow/constraint.sdc`) sets the 5 % derate, so the flow repairs against the same
timing that we sign off. Budgets count from the clk port, because the macro's phases come from
the host's timing generator on the same reference and not from the controller's clock tree. The
stock repair after clock tree synthesis is therefore kept, and the SDC is not read again after the
tree is built.

| Ports | Max (ns) | Min (ns) | Reason |
|---|---|---|---|
| addr, data, we (output) | 17 | 0 | settled 3 ns into the cycle, 1 ns before precharge ends and 1.5 ns before WLE |
| q (input) | 10 | 6 | valid about 9 ns into the cycle at the slow corner, held until the next SAE at 7.5 ns |
| start, rst_n (input) | 4 | 0.5 | a host register on clk, with a fifth of the period to the host |
| status (output) | 4 | 0 | read by host registers on clk |

Every input is driven by sg13g2_buf_4 and every output carries 20 fF.

The final timing reads `6_final.odb`, the flow's RCX extraction (`6_final.spef`) and the committed
SDC, with the kit's own Liberty (release 0.1.4, where the platform carries 0.1.3), one corner a
session, clocks propagated and the derate at 0.95 early and 1.05 late on cells and wires. The
extraction is nominal, and the same SPEF serves both corners. Violations are the entries of the
detailed router's report (`5_route_drc.rpt`), which must agree with the router's own last count
in its log, plus every signal net of two or more pins that has no wire in the final database,
plus every item that the kit's KLayout DRC (`run_drc.py --no_density`, one thread, about 70 s)
reports on the final GDS. The router skips the LEF58 enclosure rules of every via layer
(DRT-0349), which the kit's deck covers. Density is left to the chip that places the block, since
the block carries no metal fill.

Figures of `make flow` and of `signoff sim signoff/preserve_sram.toml flow --corner tt --samples 0`,
which agreed, on 2 cores with 1.2 to 1.7 wall minutes and 1.4 to 2.1 CPU minutes of flow:

| Corner | Setup slack (ns) | Hold slack (ns) | Worst setup path | Worst hold path |
|---|---|---|---|---|
| slow (1.08 V, 125 C) | 1.455 | 0.430 | element[1] to we | start to fail_count[6] |
| fast (1.32 V, -40 C) | 2.354 | 0.183 | element[1] to we | fail_element[0] to itself |

The router left no violation, no net is unrouted and the kit's DRC found nothing
(`signoff sim` of the flow bench with the kit's DRC, 2.9 wall minutes in all). The flow found no
setup or hold miss to repair at either corner.

## March C- controller bench

The controller (`logic/march_controller.sv`) runs in Icarus under cocotb with `model/array.py`
standing in as the array. The model holds 16 rows of 16 cells with the macro's mapping: row
A[4:1], and bit b of a word in column 2b + A[0]. A cell that was never written reads as X, and a
read passes each stored bit and its cell through a sense function, which is ideal unless a
read-path model is put behind it.

The testbench (`logic/march_testbench.py`) clocks the controller at 20 ns. At 9 ns into each cycle
it reads A, D and WE, performs the operation on the model and drives Q, so Q is settled 11 ns
before the edge that samples it. Q holds the last word read through writes, because the macro
holds SAE low in write cycles, and Q is X at the start of every run. Between faults the controller
is reset and started again inside the same simulation, and the model is built anew.

| Test | Checks |
|---|---|
| reset_clears_every_output | all 33 output bits known and zero after a reset at power-up; a reset after 100 operations, with a stuck cell already counted, clears every output at once; the next run passes |
| fault_free_sequence | the 320 operations equal the Python March C- reference exactly; done and pass high, fail_count 0; the same run with Q following D in writes; a sense function that inverts every bit gives all 160 reads failing, the first at word 0 in up(r0,w1) |
| one_cell_flipped_after_first_element | word 21, bit 6 (row 10, column 13) is flipped after up(w0); exactly one failing read, at word 21 in up(r0,w1) |
| every_single_fault_flagged | each fault below alone; pass low and fail_count nonzero, else it escaped; fail_addr, fail_element and fail_count equal to the reference run on the same faulty model, whose first failing word holds the victim |

The coupling faults act between physical neighbours, side by side in a row and above and below in
a column, 480 pairs in all, each taken in both directions. Every one of those neighbours lies in
another word. A transition needs a known old value, and a coupling acts once the aggressor's word
is written.

| Fault | Injected | Escaped |
|---|---|---|
| Stuck-at 0 and 1, every cell | 512 | 0 |
| Inversion coupling, rising and falling aggressor | 1920 | 0 |
| Idempotent coupling, rising and falling aggressor, victim forced to 0 and 1 | 3840 | 0 |
| State coupling, aggressor at 0 and 1, victim held at 0 and 1 | 3840 | 0 |

`python3 logic/march_bench.py` builds and runs the testbench under `build/march_rtl` and prints
the figures of the march_rtl bench. On the controller of commit c060db0 it printed failures = 0,
escaped_faults = 0 and unknown_outputs = 0 in 168 s of CPU time, and `signoff sim` of that bench
at tt met the rows march_rtl, reset_unknown and self_test. The planted fault `march_down_short`
ends the down elements at address 1. With it the run made 316 operations and printed
failures = 249 (the sequence, the run with Q following D, the all-failing reads and 246 fault
runs flagged at the wrong place or count) and escaped_faults = 92.

Notes on the bench:

- fail_count saturates at 255, but a run makes only 160 reads, so saturation is never reached
  and is not tested.
- The reset is asynchronous in both edges. The host must release rst_n away from the clock edge
  or through its own synchronizer.
- The clock first ran as a Python coroutine, which took 248 s of CPU time for the fault list. The
  clock now runs in the simulator, and the model looks up each word's cells in a table, which
  brought the run to 168 s.

## March C- on the macro

`benches/march.sp` puts the controller next to the macro at tt through d_cosim. Icarus runs
`build/logic/march_controller.vvp` (`make logic`), bridges at half supply carry the clock, the
reset, start and the Q loads' outputs in, and A, D and WE come out through 200 ohm with 0.1 ns
edges. The host's phases come from the same stimulus as the pattern runs (`march` in
`sram/stimulus.py`), which also lists the expected reads. Every cell starts at 1, so a read of 0
passes only where the controller wrote. The controller is reset in cycle 0 and runs up(w0) and
up(r0,w1) in cycles 1 to 96. `sram/pattern.py` judges the 32 reads at the host's sampling edge, and
a run of fewer than 32 reads fails. The bench also prints the failing reads that the controller
itself counted.

| Run | Cycles | Errors | Controller's count | Split at SAE | CPU minutes |
|---|---|---|---|---|---|
| `signoff sim` of `march_cosim` at tt, commit e43d9d0 | 97 | 0 in 32 reads | 0 | 1139.7 mV | 17.5 |
| `make march-full` (the whole March C-), commit e43d9d0 | 321 | no figure: stopped at the bench's 60-minute limit after 56 CPU minutes | | | |
| The deck of that run under ngspice alone, with the controller copied in | 321 | 0 in 160 reads | 0 | 1138.2 mV | 40.6 of analysis (80 of user time, on the kit's own ngspice start-up file) |

- **The first bench passed with the controller idle.** Icarus acts on the falling edge of rst_n,
  and a reset held low from time 0 gives none, so the controller's registers stayed unknown and
  its outputs low. Every cycle then read word 0, whose checkerboard start was 0x00, and all 32
  reads of 0 passed. The whole March C- (`make march-full`) showed it: 64 reads of 1 failed while
  the controller counted none. The reset now falls at 2 ns, the cells start at 1, and the
  bridges' default 1 ns delays are cut to 10 ps.
- **The whole March C- does not fit the bench's time-out.** It needs about 60 CPU minutes, and
  `make march-full` stopped at the bench's 60 minutes, so the deck that `signoff sim` had
  assembled was run under ngspice alone. A first such run left out the compiled controller, which
  `signoff sim` copies into the run folder under its own name, and ngspice ran on with the
  controller's outputs low and no error. Its Q never moved from the start, so the run showed it,
  and the rerun has the copy. The bench's `minutes` must rise for the make target to serve.
- **XSPICE cut the time-step control.** ngspice sets trtol to 1 for the whole circuit once an
  XSPICE device is present, and a five-cycle trial took 78 s of analysis against 51 s. The
  bench sets `xtrtol` to 7, the value that the pattern runs use.
- A run cut to five cycles failed in `sram/pattern.py` on its record ending before the last
  sample, and one with two reads listed failed on fewer than 32 reads, as they must.

## Failures met

- **Simulator stops.** The trapezoid stopped pattern runs about 1 ns after SAE, so every bench
  integrates with gear, and `benches/stressed.sh` runs a stressed run that gear stops once more
  with the trapezoid. The cause was found later (Simulator stops at the latch supply).
- **Metastable start.** An operating point left the cells and output latches metastable (the
  standby bench read 384 uA), so every whole-macro sequence starts from set states (`.ic`).
- **No reliable DC point asleep.** The sleep benches enter sleep from a set idle state and stay
  asleep 20 ms in long steps, with abstol 1 pA, since 0.1 nA let gear flip 184 cells at fs.
- **Run time.** A 20 ps print step capped the internal step, and gate-series dose sources cost
  60 % more iterations. Every bench gives its largest step, and the stressed copy shifts
  thresholds.
- **Bench slips.** A sweep limit named vdd was replaced by the node voltage of the same name,
  PWL times with four digits collided after 1 us, two samples of a sampled row printed the same
  figures, a crossing that gave only vdd kept the row's temperature sweep, and a rerun note that
  carried "time = ..." was read as a figure. Each was mended where it arose.
- **Layout rules.** Magic's cell scale misread as 5 nm placed PMOS off and grew thick oxide,
  via pads on short stripes broke the minimum metal areas, one-contact half-taps broke the Activ
  and pSD areas, via stacks crowded contacts, and the SAE line came 0.18 um from a VDD via pad
  (M2.b). Each was mended in the drawing scripts, which now read the scale from each file, size
  pads and taps to the rules and space line rows as 0.6 um lines.
- **Layout balance.** A one-column sense amplifier gave ON 11.8 and OP 14.5 fF and a one-row
  pair coupled DLB 0.56 fF to SAE, which the mirrored halves and the two-row pair cured.
- **Build slips.** Tiles saved as `.mag` beside the GDS were read back under new paint, a
  `FIXED_BBOX` property made the cell's area figure 9.8e5 um2, the column's schematic carried
  wire loads that LVS refused, and make took the folder `layout/` for the target, so the planted
  fault was not built. The scripts write GDS only, the drawn blocks' netlists hold no wire loads,
  and the fault's build is `make -B layout`.
- **Deep sleep.** The gated rail dipped to 0.88 V when the eight sense amplifiers fired at
  ss_cold, and Q fell out of its band, so NMOS gate decoupling sits on VDD_PERI. With eight
  headers Q still sagged to 0.971 V after a read at ss, 125 C after 100 krad (0.985 V with ten),
  and with ten it left its band at ff, 1.32 V, 125 C, so there are fourteen with 360 um2 of
  decoupling. ngspice's `$&` keeps six significant digits, so the sleep times are chosen to
  fit them. The clamp's first cut kept a fifth of its tail on the sink gate, which turned the sink
  on at 125 C (811 mV across the cells at ff, 1.2 V, 125 C), and without it VSS_CELL overshot on
  entry. The sink gate is now held at VDD while awake. A tail of long PMOS with their gates at
  VSS leaked 0.7 nA of gate current each at 125 C, and a tail mirrored from the reference fell to
  picoamps at -40 C, where the dose current then lifted VSS_CELL to 0.77 V. The loop bench's
  operating point left the cells at a metastable middle from any set of nodesets on the cells
  alone, so it starts from every node of a settling run.
- **Stops while the periphery rail collapses.** The unstressed standby run at sf_cold stopped at
  58.7 us and the 100 krad sleep run at ss_cold at a few us, each naming node a0. The gated nodes
  and the clamp's reference ladder carry well under abstol asleep, so truncation error never
  limited the step. It doubled to 28 us, the solve returned NaN (KLU reported a ladder node
  singular in the stressed run), and every shorter retry started from the NaN. The pace source
  now places breakpoints 20 a decade from 1 ns after SLP rises and every 0.25 ns for 15 ns of the
  wake cycle. At tt the sleep figures are unchanged, and the entry peak of VSS_CELL drops from
  215.4 to 210.1 mV, which a run with a 1 us maximum step confirms (209.9 mV).
- **Power rose above its limit with the extracted wiring** and **the split at SAE fell under
  its budget.** Both are above, in Power and Split at sense enable.
