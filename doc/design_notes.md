# Design notes

We keep here the decisions behind the macro, the tables that carry them and the failures met.
Every figure names its run and says model, schematic or extracted.

## Cell sizing

Cell ratio and access length come from DC runs of the read half-cell at 1.08 V with the mean
100 krad shift (NMOS threshold 29.7 mV lower, PMOS 8.0 mV higher), schematic.

| Pull-down | Access | Read margin, tt 25 C | Read margin, ff 125 C | Read current, ss -40 C |
|---|---|---|---|---|
| 0.42/0.13 | 0.15/0.13 | 201 mV | | |
| 0.6/0.13 | 0.15/0.13 | 225 mV | 159 mV | 42 uA |
| 0.6/0.13 | 0.15/0.18 | 235 mV | 175 mV | 36 uA |

The fast corner at 125 C binds. With a margin sigma of about 35 mV under dose, 175 mV leaves mean
minus 3 sigma near 70 mV (55 mV at the minimum access length). The pull-up stays at 0.15/0.3, as
0.15/1.0 cut a pair's sleep current from 85.7 to 68.5 nA but took the read noise margin at ff_hot to
25.7 mV (100 samples, schematic).

## Leakage

Standby is held to 400 nA at ff, 1.2 V and 125 C, so the off-current of single sg13_lv devices was
swept before sizing (`make leakage`, gate at source, 1.2 V across, schematic, nA).

| L (um) | NMOS W 0.15 | NMOS W 0.6 | PMOS W 0.15 | PMOS W 0.6 |
|---|---|---|---|---|
| 0.13 | 2.11 | 3.77 | 2.62 | 9.12 |
| 0.5 | 18.23 | 28.42 | 0.47 | 1.05 |
| 1.0 | 17.81 | 25.37 | 0.23 | 0.62 |

The sg13_lv NMOS leaks more as it gets longer, up to 0.5 um, because its short-channel threshold
is the higher one, so standby is left to the sleep mode and the access device stays at 0.15/0.18 um
for the dose margin (about 2.6 nA a cell more than at 0.13 um). Idle-off PMOS are drawn long.

### Leakage by block

`make leakage` gives each block its own supply (schematic, ff, 1.2 V, 125 C). The first sleep mode
left 2092 nA, 1034 nA of it in the sense amplifiers as when awake (commit c4299c8), and the standby
bench 2116.1 nA extracted (`.ci/run` of commit e50a5d6), so the deep sleep gates the periphery,
whose rail sits at 4.7 mV asleep (runs of the deep sleep change):

| Block asleep | nA | Run |
|---|---|---|
| Array (cells and footers) at the clamp's set point | 304.4 | `sleep_clamp` at ff, 1.2 V, 125 C |
| Clamp and its reference | 12.0 | the same |
| Headers, 14 of 2.0/0.5 | 38.6 | `make leakage` |
| Always-on control (column select, PCH_N, sleep buffer) | 30.8 | `make leakage` |
| Column io, row drivers and predecoders (the rest) | 42.4 | standby less the lines above |
| Standby bench | 428.2 | `signoff sim ... standby`, ff, 1.2 V, 125 C |

### Standby attempts

The locked row is 400 nA and the target 300 nA. The first sleep mode's attempts (2125, 2097.5 and
1463 nA with a read margin of 25.7 mV) are in the design review. Deep sleep attempts (standby bench,
ff, 1.2 V, 125 C, extracted columns, `signoff sim` of the deep sleep change):

1. Four-diode reference over ten load devices, eight headers: 440.1 nA, VSS_CELL 612.8 mV.
2. Three diodes over fourteen, twelve headers, PCH_N pull-down stacked: 405.2 nA, VSS_CELL
   724.9 mV. Rejected, as at ff, 1.32 V, 125 C after 100 krad VREF rose above what the footers hold
   alone, the clamp idled, the cells kept 361 mV (row 400 mV) and the loop gain never reached unity.
3. Four diodes over fourteen, ten headers, the column select's and PCH_N NOR's off PMOS at 0.5 um,
   a narrower sleep buffer NMOS: 417.1 nA, VSS_CELL 644.4 mV. Ten headers let Q leave its band
   (Failures met), so the design has fourteen and 428.2 nA.

Standby stays pending at 428.2 nA. With VSS_CELL at 1.0 V the array still draws 233 nA, and the
footers cap VSS_CELL near 0.72 V, so what is left is in the cell or the footer, against read margin.

## Deep sleep

SLP high turns the periphery off. Fourteen 2.0/0.5 PMOS headers (`sram_header`) feed VDD_PERI,
which carries 360 um2 of NMOS gate decoupling and runs the sense amplifiers, write driver stacks,
decoders and phase buffers. Holds on VDD keep the wordlines, WLE, SAE, WE, Q and SQ low. PCH_N and
one of SEL and SEL_N stay high, so their drivers and the sleep buffer stay on VDD.

`sram_vss_clamp` holds VSS_CELL for the array. Four PMOS diodes over fourteen long PMOS set VREF,
which rises with temperature, so the cells keep more voltage in the cold, where retention binds, and
less at 125 C, where leakage does. A PMOS pair on a VREF-gated tail (3 nA at ff_hot, 14 to 24 nA at
-40 C) drives four 1/0.13 NMOS sinks (1.6 to 2.9 uA of dose current at 100 krad). Only PMOS set the
level, so dose moves it by their 2.82 mV sigma. The sink gate sits at VDD while awake, so VSS_CELL
rises to the set point from below, and the divider reference needs no start-up row.

Set point and loop (`sleep_clamp`, `sleep_loop` and their 100 krad copies, `signoff sim` of the
deep sleep change, schematic), entry being the lowest cell voltage from awake to 40 us asleep:

| Corner | Cells, unstressed (mV) | Cells, 100 krad (mV) | Lowest on entry, 100 krad (mV) | Phase margin, unstressed / 100 krad (deg) |
|---|---|---|---|---|
| tt | 980.0 | 862.5 | 896.2 | 65.3 / 85.2 |
| ss_cold | 910.3 | 781.2 | 846.0 | 70.0 / 103.5 |
| sf_cold | 921.6 | 805.4 | 868.0 | 61.3 / 85.6 |
| fs_hot | 704.4 | 574.2 | 586.8 | 147.9 / 89.3 |
| ff_hot | 626.5 | 513.1 | 513.2 | 91.4 / 113.8 |

At ff, 1.2 V and 125 C the cells keep 555.7 mV and the clamp draws 12.0 nA. The loop is opened at
the pair's sensing gate (`stressed.sh --open-gate`). At the first access after wake VDD_PERI is
within 0.4 % of VDD and VSS_CELL under 0.1 mV (standby bench).

At 300 krad (stretch, fs_hot) the periphery's dose leakage holds VDD_PERI 43 mV under VDD in the
low phase, and Q settles at 0.971 V against the error band's edge at 0.972 V, so the checkerboard
counts 81 bits (`signoff sim` of that part). 21 headers would lift Q by about 15 mV for about
19 nA more standby on a row already missed, so the stretch row is left unmet.

### The sleep window

`make retention` gives the lowest cell voltage (VDD - VSS_CELL) at which row 0 of one 100 krad
column holds, with its three worst 3 sigma dose draws (schematic, DC), holding 0 / holding 1 in mV:

| Process, temperature | 1.08 V, bitlines precharged | 1.08 V, bitlines floating | 1.32 V, bitlines precharged | 1.32 V, bitlines floating |
|---|---|---|---|---|
| ss, -40 C | 555 / 555 | 541 / 478 | 573 / 573 | 405 / 550 |
| sf, -40 C | 502 / 503 | 352 / 361 | 520 / 521 | 352 / 361 |
| fs, 125 C | 293 / 287 | 269 / 263 | 309 / 305 | 277 / 262 |
| ff, 125 C | 239 / 229 | 227 / 215 | 253 / 245 | 239 / 229 |

The bitlines float in sleep. The stressed macro of the first sleep mode lost four cells at 599 mV
(ss_cold), where the single cell held to 541 mV, as 256 cells carry wider draws, so the lower edge
is 650 mV in the cold and at tt, and 400 mV at 125 C (the same margin over 269 mV). Cells lost plus
bits wrong after 20 ms with VSS_CELL forced (`make window RUN=...` on the `sleep_100krad` runs of
commit 527a25a, schematic leaves, extracted columns):

| Cells (mV) | 755 | 730 | 705 | 680 | 655 | 630 | 605 | 580 | 555 | 530 | 505 | 480 | 455 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | stopped | stopped | stopped | stopped |
| sf_cold | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 3 |

At ss_cold the runs from 530 mV down stopped with a timestep too small (one asleep, three at wake),
so the edge there is not found. The clamp keeps 798 mV at ss_cold and 820 mV at sf_cold on the same
draws, at least 243 mV above the lowest level that held. With the set point moved 50 mV up, VSS_CELL
forced at 332 mV at ss_cold (748 mV across the cells), every cell held. Above about 0.72 V the
footers leak more than the cells (`make window`, ff, 1.2 V, 125 C, bitlines floating, schematic):

| VSS_CELL (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 1.0 |
|---|---|---|---|---|---|---|---|---|---|---|
| Array (nA) | 1827 | 968 | 679 | 532 | 435 | 368 | 321 | 287 | 262 | 233 |

## Split at sense enable

The sense amplifier has two stages, as a StrongARM's offset followed the previous read by about 42 mV
and its pair left saturation with the data lines near VDD. Kit mismatch gives 8.1 to 10.7 mV of
offset sigma (50 samples a corner, schematic, `.ci/run` of commit e50a5d6), and dose 51 to 59 mV,
estimated, not simulated. The split at SAE must cover that offset, the 60 mV supply step and the
unselected rows' leakage, for which 350 mV is budgeted. Pattern benches print bit 0's smallest split
(`split_mv`).

| Change | SAE rise | Smallest split, 100 krad, ss_cold (mV) | Run |
|---|---|---|---|
| Schematic with the extracted wire loads | 6.6 ns | 300.8 | `.ci/run` of commit 3a98276, two samples |
| Extracted column, first drawing, SAE held low in writes | 6.6 ns | 295.0 (access bench, 125 C) | `signoff sim` of commit 638441e with that change |
| Extracted, lighter data lines | 7.0 ns | 269.7 to 313.2 | `signoff sim` of commit 84eb0f8 before the sense breakpoints, five samples (the sixth stopped) |
| Extracted, sense breakpoints | 7.5 ns | 426.4 to 581.3 | `signoff sim` of the circuit of commit e50a5d6, six samples |
| The same | 7.5 ns | 499.0 | `.ci/run` of commit e50a5d6, ten runs over the corners |

The lighter data lines took about 2 fF off each 35 fF side, about 6 % of split, and the rest came
from SAE at 7.5 ns, where the slowest wordline crosses half supply at 5.6 ns (ss_cold) and the
weakest read gains about 250 mV a ns, for 3.48 ns of worst access (`.ci/run` of commit e50a5d6,
extracted) against 5 ns. A stronger cell was not taken, as the access device sets the margin.

## Read-path model

The model (`model/`, bench `model`) has its equations in the datasheet (Read-path model). It is
compared with the supply 60 mV low through the whole read, as in every other cycle of the pattern
runs, and the read cell's access device 3 sigma weak (107.1 mV at 100 krad). Row 0 holds 0 and the
others 1. The tables come from a cell at the mean dose shift and the forced cell has only its own
cell-current tables, so the failure probability does not count the weak cell twice.

### Block runs

| Quantity | Run |
|---|---|
| C and leakage of BL, DL, BLB, DLB | each line held by its own source, one side ramped from the supply to 0 in 20 ns and 2 us, the other side held, bitline and data line together so that no current crosses the mux |
| Mux conductance | the same ramp in 200 ns with DL 20 mV under BL, less each line's own charging and leakage |
| Cell current | BL and DL ramped together in 200 ns with WL0 at 30 to 100 % of the supply in 10 % steps, less the wordline-off ramp, at VDD, VDD - 60 mV and VDD - 120 mV (mean cell) and at VDD and VDD - 60 mV (forced cell) |
| Wordline | the macro's WLE path, stressed: WLE at 4.5 ns from the host pin through 200 ohm and the pin's wire into the control block's phase buffer on VDD_PERI behind the headers, the 16 row drivers' WLE gates and wire, and the selected row driver on VDD_PERI into eight slices' wordline charge (3.2 fF each at ss_cold, from a ramp of WL0) and the wordline's wire, at each supply (half supply at 5.48 ns, 5.64 ns in the low phase, at ss_cold); wire loads read from the macro's netlists |
| Sense offset | 40 dose draws of the schematic amplifier (seeds 4101 to 4140), bisected together to 1.6 mV at VDD - 0.1 V common mode, and the first 10 again under a 60 mV step at SAE |
| Transistor read | the forced cell's slice on the same WLE path, with the other slices' wordline load lumped, precharge released at 4.0 ns, split at SAE (7.5 ns), at VDD and VDD - 60 mV |

The tables are transient ramps, since a DC sweep left every cell near 0.5 V. The mux conductance
falls to 3.6 uS near mid-rail at ss_cold against 0.6 mS at the rails, which the single line node
missed: it reached a 350 mV split 22 to 34 % early (commit 50d8464).

### Results

Model bench of the `.ci/run` of fdfdabd (`make model-curves` on c05d5f9 gave the same), 100 krad,
model / extracted bit slice, both with the wordline through the macro's WLE path. The rows judge
the low phase, and `model_wordline_path` the worse of the two.

| Corner | Low phase: split | DL at SAE | Error | Time to 350 mV | Error | Nominal: split | DL at SAE | Error | Time to 350 mV | Error |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1116 / 1120 mV | 13.4 mV | 0.43 % | 0.714 / 0.741 ns | 3.58 % | 1181 / 1191 mV | 5.4 mV | 0.82 % | 0.608 / 0.634 ns | 4.01 % |
| ss_cold | 434 / 444 mV | 554.7 mV | 2.09 % | 1.762 / 1.662 ns | 5.97 % | 838 / 830 mV | 222.6 mV | 1.04 % | 1.464 / 1.277 ns | 14.62 % |
| ff_hot | 1228 / 1251 mV | 5.2 mV | 1.89 % | 0.442 / 0.470 ns | 5.91 % | 1287 / 1313 mV | 4.1 mV | 1.97 % | 0.398 / 0.423 ns | 5.91 % |
| sf_cold | 864 / 834 mV | 168.3 mV | 3.64 % | 1.177 / 1.177 ns | 0.01 % | 1023 / 1023 mV | 48.5 mV | 0.02 % | 0.893 / 0.929 ns | 3.92 % |
| fs_hot | 903 / 879 mV | 117.2 mV | 2.73 % | 0.951 / 1.008 ns | 5.71 % | 1013 / 1007 mV | 56.5 mV | 0.64 % | 0.810 / 0.850 ns | 4.68 % |

At tt and ff_hot DL is near ground by SAE even in the low phase, so `model_timing` carries the
comparison there. The failure probability reads the mean cell in the low phase, with one threshold
sigma of split spread, against the offset under a 60 mV step:

| Corner | Mean cell split, low phase | Split sigma | Offset sigma | Failure probability, 100 krad | 300 krad |
|---|---|---|---|---|---|
| tt | 1123 mV | 1.4 mV | 42.6 mV | 2.1e-151 | 2.7e-8 |
| ss_cold | 815 mV | 81.4 mV | 40.2 mV | 3.3e-19 | 1 (split -45 mV) |
| ff_hot | 1229 mV | 0.3 mV | 74.5 mV | 2.5e-60 | 8.0e-4 |
| sf_cold | 977 mV | 20.7 mV | 40.3 mV | 3.9e-102 | 5.2e-4 |
| fs_hot | 962 mV | 13.7 mV | 51.7 mV | 2.7e-71 | 3.0e-3 |

At ss_cold DL is still mid-swing at SAE, so one threshold sigma moves the split by 81 mV. At 300
krad the unselected cells' dose resistors (1.2 Mohm each) feed the read bitline with about 12 uA,
and the split falls to 208 to 322 mV, and below zero at ss_cold. The model takes every unselected
cell holding the opposite value and leaves out the data-line keeper, so this is pessimistic: the
macro's 300 krad pattern run reads every bit right at ss_cold.

Against the macro's own reads at ss_cold, -40 C, 100 krad (access bench, which reads at the
nominal supply; `.ci/run` of f4045bc, the sign-off draw's cell), the mean cell's split at VDD,
1005.8 mV, lies 1.9 % over the low read's 987.5 mV and 2.3 % under the high read's 1029.0 mV.

### Split in the pattern runs

The pattern runs split less, 601.6 mV at ss_cold unstressed (`.ci/run` of fdfdabd), against 1036
mV in the access bench (ss_cold, -40 C, 100 krad, d98fd64), which reads at the nominal supply. The
pattern benches step the supply 60 mV down at one SAE and back up at the next, so every other read
runs whole at VDD - 60 mV (1.02 V at ss_cold), and that low phase sets the smallest split. It was
traced on the smoke sequence at ss_cold, unstressed, extracted column (`signoff sim
signoff/preserve_sram.toml pattern_fresh -D fresh=smoke -D fresh_reads=4 --corner ss_cold`, split
692.5 mV), SAE at 7.5 ns:

| Cycle | Read | Supply | WL0 at 5.6 ns | Discharging data line at SAE | Split |
|---|---|---|---|---|---|
| 4 | word 0, even column | 1.08 V | 0.685 V | 85 mV | 979 mV |
| 5 | word 1, odd column | 1.02 V | 0.492 V | 277 mV | 719 mV |
| 6 | word 2, even column | 1.08 V | 0.630 V | 108 mV | 959 mV |
| 7 | word 0, even column | 1.02 V | 0.491 V | 275 mV | 725 mV |

### Planted faults

`tests/faults/mux_branch_length_slip.patch` draws the mux's BL branch at l = 1.3 um. The model
measures the leaf's mux, so it follows the slip (1.50 to 8.97 %, worst at fs_hot, and at most
7.74 % on the timing, faults check of the `.ci/run` of fdfdabd). write_flip moves only to 1.17 ns,
and the access read gives no figure (Q dips 6 mV under its band's edge while every bit reads
right), which is no catch, so the slip stays a listed miss in `signoff/pending`.

`tests/faults/model_cell_on_data_line.patch` draws the cell current from the data line, as if BL
and DL were one node, and misses `model_timing` at every corner (22.8 to 36.8 %, faults check of
the `.ci/run` of fdfdabd).

## Layout

`layout/sram_column.tcl` and `layout/sram_io.tcl` draw `sram_column` (6.46 by 51.84 um) and
`sram_column_io` (8.35 by 108.70 um), whose mirrored halves hold a common-centroid input pair and
carry WE and SAE on Metal2, so eight column ios abut. No DRC was run on abutting columns or column
ios. Wiring in `sram_column_io` (`signoff run signoff/sram_column.toml`, capacitance only):

| Net | BL, BLB | DL | DLB | SAE | WE | PCH_N | Q |
|---|---|---|---|---|---|---|---|
| Commit 638441e (fF) | 15.2, 15.1 | 11.51 | 11.97 | 16.61 | 1.15 | 7.17 | 5.02 |
| Now (fF) | 15.2, 15.1 | 9.51 | 10.05 | 8.54 | 1.57 | 7.14 | 5.04 |

The amplifier's pairs agree within 2 %, and DL and DLB couple 0.6 fF to TAIL and under 0.01 fF to
SAE. The drawn column alone holds the split 1.5 ns after the wordline to 350 mV or more, 938.9 mV
at ss_cold (`benches/column_read.sp`, unstressed, extracted).

### Extraction in the macro

The models configuration lists `sram_cell`, `sram_column` and `sram_column_io` with their layouts,
so probes name flat nets (`xio.xcol_q0`). In the `.ci/run` of commit e50a5d6 every bench's first
`cells.spice` was read. Columns, column ios and the butterfly's cell are extracted, and the offset
bench runs the schematic amplifier, as its row asks.

## Power

The power row (alternating read and write over all 32 words at 50 MHz, tt) is 120 uW and the design
target 105 uW. The first drawing drew 161.04 uW extracted (127.25 uW on the schematic with extracted
wire loads). In `signoff sim` of the power bench at tt, extracted, SAE held low in writes brought it
to 116.55 uW (SAE at 6.6 ns), SAE and WE across the column io to 108.69 uW (7.0 ns), and the SAE
driver's last stage cut from 4.0/8.0 to 2.5/5.0 um (7.5 ns) to 108.44 uW (`.ci/run` of commit
e50a5d6). The row is met (109.07 uW in the `.ci/run` of commit d98fd64). By net (`make energy` on
commit e50a5d6, extracted) the bitlines lead at 13.05 and 12.54 uW, as the wordline stays on for
7.5 ns. A wordline that ends at SAE would cut that, but it changes the host's phases and was not
needed.

## Simulation settings and run time

Every run integrates with gear, reltol 1e-3, abstol 0.1 nA and KLU, and each transient bench sets
its own largest step, checked once against the tight one (200 ps, 5 ps for the sense amplifier).

| Bench | Largest step | Own options | Why |
|---|---|---|---|
| pattern_fresh, pattern_100krad, pattern_300krad | 1 ns | reltol 2e-3 | 17 to 23 % fewer iterations than 200 ps, same reads and splits within 1 %; reltol 2e-3 about 15 % fewer again (below) |
| access_100krad | 200 ps | none | xmu 0.4 stopped a run |
| write_100krad | 200 ps | none | 1 ns moved the flip by 2 % |
| sense_offset | 25 ps | none | offsets within 0.1 mV of 5 ps, three times faster |
| power | 200 ps | none | |
| standby, sleep_100krad | 200 us | abstol 1 pA | the macro draws about 1 nA asleep at ss_cold |

The pattern runs took 543 of 629 CPU minutes against a CI budget of 600. At reltol 2e-3 with the
flip breakpoints the stressed run at ss_cold took 74193 and 73491 iterations against 87218 and
88089, and the unstressed one 70745 against 84165 (split 653.5 against 677.8 mV), so the pattern
benches run at 2e-3 for about 15 % fewer iterations and a split 3 to 5 % smaller.
`benches/stressed.sh` reruns a stressed stop at 1e-3 (seed 202 sample 2020002 at 795.3 ns, `signoff
sim` of commit 4aa7ea8, split 581.3 mV). The unstressed bench has no rerun and has not stopped. CI
(`.ci/run` of d98fd64) took 503.0 CPU and 73.0 wall minutes, against 648.3 and 91.0.

## Crossings

`make -j 4 crossings` ran each block's shortest bench at the supply and temperature pairings the
corners leave out (circuit of commit e50a5d6, extracted, 100 krad where stressed). Every row but
standby is met and every cell held through sleep. The read margin at ff, 1.08 V, 125 C (70.5 mV) is
the closest, and standby misses 400 nA at ff and sf at 125 C (1956.6 and 551.3 nA, pending).

## Self-test controller

Under cocotb with `model/array.py` as the array, the March C- controller flags all 512 stuck-at and
9600 neighbour coupling faults (`python3 logic/march_bench.py` on commit c060db0, 168 s of CPU time
with the clock in the simulator, 248 s as a Python coroutine). The planted `march_down_short` gives
failures = 249 and escaped_faults = 92. fail_count saturation is never reached nor tested.

`make flow` takes it through the kit's stock OpenROAD flow (platform ihp-sg13g2) to the final GDS,
27 flip-flops and 260 cells. The SDC sets the 5 % derate and counts budgets from the clk port,
since the macro's phases come from the host's timing generator, not the controller's clock tree.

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

| Ports | Max (ns) | Min (ns) | Reason |
|---|---|---|---|
| addr, data, we (output) | 17 | 0 | settled 3 ns into the cycle, 1 ns before precharge ends and 1.5 ns before WLE |
| q (input) | 10 | 6 | valid about 9 ns into the cycle at the slow corner, held until the next SAE at 7.5 ns |
| start, rst_n (input) | 4 | 0.5 | a host register on clk, with a fifth of the period to the host |
| status (output) | 4 | 0 | read by host registers on clk |

Timing uses the nominal RCX extraction and the kit's Liberty 0.1.4 (the platform has 0.1.3). The
router skips the LEF58 via enclosure rules (DRT-0349), which the kit's KLayout DRC covers. That DRC
runs without its density checks, left to the chip that places the block, since the block carries no
metal fill. `make flow` and `signoff sim` of the flow bench agreed on 1.455 ns setup slack (slow),
0.183 ns hold (fast) and no violation.

`benches/march.sp` runs it beside the macro at tt through d_cosim, with every cell starting at 1.
`signoff sim` of `march_cosim` (commit e43d9d0) read 0 errors in 32 reads in 97 cycles (split
1139.7 mV, 17.5 CPU minutes). `make march-full`, the whole March C- in 321 cycles, stopped at the
bench's 60-minute limit, and its deck under ngspice alone read 0 errors in 160 reads (split
1138.2 mV, 40.6 CPU minutes of analysis).

## Failures met

- **Simulator stops at the latch supply.** A replay of a stop of commit 638441e (`set ngdebug`)
  showed one long step across the turn-on of the latch supply T2 in all eight amplifiers, whose
  Newton solve returned NaN, and the kit's devices start every retry from it. Breakpoints now fall
  four 150 ps apart from 0.3 ns after SAE, and six 250 ps apart from 5.0 ns in every write cycle,
  where reltol 2e-3 stopped at the cell flips. The trapezoid stopped runs after SAE, so benches use
  gear, and `benches/stressed.sh` reruns a gear stop with the trapezoid.
- **Metastable start.** An operating point left the cells and output latches metastable (the
  standby bench read 384 uA), so every whole-macro sequence starts from set states (`.ic`).
- **No reliable DC point asleep.** The sleep benches enter sleep from a set idle state and stay
  asleep 20 ms in long steps, with abstol 1 pA, since 0.1 nA let gear flip 184 cells at fs.
- **Run time.** A 20 ps print step capped the internal step, and gate-series dose sources cost 60 %
  more iterations and 4416 equations, so every bench gives its largest step, and the stressed copy
  adds `dvt` to the delvto of a copy of each kit subcircuit (a pytest case checks it).
- **Bench slips.** A sweep limit named vdd was taken for the node vdd, four-digit PWL times
  collided after 1 us, two samples printed the same figures, a crossing giving only vdd kept the
  temperature sweep, and a note carrying "time = ..." was read as a figure. Each was mended.
- **Layout rules.** Magic's scale misread as 5 nm placed PMOS off and grew thick oxide, pads on
  short stripes and one-contact half-taps broke minimum areas, via stacks crowded contacts and SAE
  came 0.18 um from a VDD via pad (M2.b). The scripts now read each file's scale and size pads, taps
  and line spacing to the rules.
- **Layout balance.** A one-column sense amplifier gave ON 11.8 and OP 14.5 fF and a one-row pair
  coupled DLB 0.56 fF to SAE, cured by the mirrored halves and a two-row pair.
- **Build slips.** `.mag` tiles read back under new paint, a `FIXED_BBOX` area of 9.8e5 um2, wire
  loads that LVS refused, and make taking `layout/` for the target, so the planted fault went
  unbuilt. The scripts write GDS only, netlists hold no wire loads, and the fault uses `make -B`.
- **Deep sleep.** The gated rail dipped to 0.88 V when the amplifiers fired at ss_cold, so VDD_PERI
  carries decoupling. Q left its band after a read with eight headers (ss, 125 C, 100 krad) and ten
  (ff, 1.32 V, 125 C), so there are fourteen. ngspice's `$&` keeps six significant digits, so the
  sleep times are chosen to fit them.
- **Clamp.** A fifth of the tail on the sink gate turned the sink on at 125 C (811 mV across the
  cells) and without it VSS_CELL overshot on entry, so the sink gate sits at VDD while awake. A
  VSS-gated long PMOS tail leaked 0.7 nA of gate current each at 125 C and a VREF mirror fell to
  picoamps at -40 C, where dose lifted VSS_CELL to 0.77 V. From nodesets alone the loop bench left
  the cells metastable, so it starts from every node of a settling run.
- **Stops while the periphery rail collapses.** Asleep, the gated nodes carry well under abstol,
  so the step doubled to 28 us until the solve returned NaN. Breakpoints now fall 20 a decade from
  1 ns after SLP rises and every 0.25 ns for 15 ns of wake (entry peak at tt 215.4 to 210.1 mV).
- **Idle controller passed d_cosim.** Icarus resets on the falling edge of rst_n, which a reset
  held low from time 0 never gives, so every cycle read word 0 (start 0x00) and all 32 reads
  passed. The reset now falls at 2 ns, the cells start at 1, and the bridges' delays are 10 ps.
- **The whole March C- outruns the bench's time-out**, so its deck was run under ngspice alone. A
  first such run lacked the controller, which `signoff sim` copies in under its own name, and ran
  on without error. The bench's `minutes` must rise for `make march-full` to serve.
- **XSPICE cut the time-step control.** ngspice sets trtol to 1 once an XSPICE device is present
  (78 s of analysis against 51 s in a five-cycle trial), so the bench sets `xtrtol` to 7.
- **Power and split.** Both missed with the extracted wiring (Power, Split at sense enable).
