# preserve-sram datasheet

preserve-sram is a 256-bit static RAM macro for IHP SG13G2, organised as 32 words of 8 bits. It
holds the sequencing and trim registers of a power-management chip and is sized to read
correctly after 100 krad of total ionizing dose. It uses only sg13_lv devices, runs from one
supply of 1.08 to 1.32 V over -40 to 125 C, and has no trim. The array is 16 rows by 16 columns
of 6T cells with a 2:1 column mux, so bit b of a word sits in physical column 2b + A0 and every
physical neighbour of a cell belongs to another word. The host gives the phases of every cycle,
so the macro has no clock and no timing arcs of its own. A sleep input switches the periphery off
and lets a referenced clamp hold the cells' ground while the data is kept.

A March C- self-test controller in SystemVerilog comes with the macro. It drives A, D and WE one
operation a cycle and reports pass, done and the first failing address.

## Pins

| Pin | Direction | Function |
|---|---|---|
| A0 | in | column select: bit b of the word sits in column 2b + A0 |
| A1 to A4 | in | row address |
| D0 to D7 | in | write data |
| Q0 to Q7 | out | read data, held by an output latch until the next read, low in sleep |
| WE | in | write enable for the cycle |
| PCH_N | in | precharge and equalize while low |
| WLE | in | wordline enable |
| SAE | in | sense enable, given in every cycle and held low inside the macro in write cycles |
| SLP | in | deep sleep while high: the periphery is off and the cells hold their data |
| VDD, VSS | supply | 1.08 to 1.32 V |

## Operation

A cycle is 20 ns (50 MHz). A, D and WE change at the start of the cycle, and the host's phase
generator gives the same phases in every cycle.

| Phase | Start | End |
|---|---|---|
| A, D, WE change | 0 ns | |
| PCH_N low | 14 ns of the previous cycle | 4.0 ns |
| WLE high | 4.5 ns | 12 ns |
| SAE high | 7.5 ns | 14 ns |
| Q valid | SAE + 1.6 ns at the slowest corner after 100 krad | the next read's SAE |

- In a read the selected wordline rises about 1.1 ns after WLE (ss_cold, 100 krad), the cell
  discharges one bitline, and the sense amplifier resolves the data lines when SAE rises.
- In a write the write driver pulls one data line low through the column mux while the wordline
  is high. The macro holds SAE low inside in a write, so Q keeps the last word read.
- The host samples Q at the start of the next cycle.
- In idle the host holds PCH_N low with WLE, SAE and WE low.

### Sleep and wake

- SLP rises and falls only in idle. While SLP is high, fourteen PMOS headers cut the periphery's rail
  (the sense amplifiers, write driver stacks, decoders and phase buffers), precharge is held off
  so the bitlines float, and the footers turn off.
- A clamp referenced to PMOS thresholds then holds VSS_CELL. The cells keep more voltage in the
  cold, where retention binds, and less at 125 C, where leakage does (table below).
- The wordlines, WLE, SAE and WE are held low from the always-on supply. Q is low in sleep and
  after wake until the first read.
- The first access may start one cycle (20 ns) after SLP falls. By then the periphery's rail is
  within 5 % of VDD and the footers are on, at ss_cold.
- Sleep keeps the data at every corner, unstressed and after 100 krad, for 20 ms asleep (rows
  sleep_retention and sleep_100krad, extracted).

Cell voltage (VDD - VSS_CELL) in sleep, from the operating point of the clamp's loop bench on the
array's load (schematic, `signoff sim` of the deep sleep change). The cells need at least 650 mV
in the cold and at tt and 400 mV at 125 C (design notes, The sleep window).

| Corner | Unstressed (mV) | 100 krad (mV) |
|---|---|---|
| tt, 1.2 V, 25 C | 980 | 862 |
| ss_cold, 1.08 V, -40 C | 910 | 781 |
| sf_cold, 1.08 V, -40 C | 922 | 805 |
| fs_hot, 1.08 V, 125 C | 704 | 574 |
| ff_hot, 1.32 V, 125 C | 626 | 513 |
| ff, 1.2 V, 125 C (standby) | 556 | |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 25 | 125 | C |
| Total ionizing dose (read within 5 ns, no bit errors) | | | 100 | krad |
| Cycle time | 20 | | | ns |
| Input edges (as characterised, 200 ohm source) | | 0.1 | | ns |
| Q load (as characterised) | | one sg13g2_buf_1 | | |
| Supply step at SAE (as characterised, through 1 ohm) | | 60 | | mV |

The characterisation reads every other cycle at VDD - 60 mV, since the pattern benches step the
supply 60 mV down at one SAE and back up at the next. This is the stricter reading of a 60 mV step
at each SAE.

The corners are tt (1.2 V, 25 C), ss_cold (1.08 V, -40 C), ff_hot (1.32 V, 125 C), sf_cold
(1.08 V, -40 C) and fs_hot (1.08 V, 125 C). Dose is modelled as a fixed-seed stressed copy of the
netlist: every NMOS threshold falls 29.7 mV (sigma 35.7 mV) and every PMOS threshold magnitude
rises 8.0 mV (sigma 2.82 mV), and every NMOS carries a drain-source leakage of 10 nA at 1.2 V. The
second level (300 krad) doubles and more.

## Results

Every figure below comes from one `.ci/run` on a clean clone (commit fdfdabd), the whole `signoff
run` of `signoff/preserve_sram.toml`. Limits are those of the specification. Rows marked (project)
are the macro's own.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| Checkerboard and inverse, unstressed, tt | 0 bits | 0 (split at SAE 1133.8 mV) | | extracted |
| Checkerboard and inverse, unstressed, every corner | 0 bits | 0 (smallest split 601.6 mV) | ss_cold | extracted |
| Checkerboard and inverse, 100 krad, 2 mismatch samples a corner, 60 mV step at SAE | 0 bits | 0 (smallest split 498.8 mV) | ss_cold | extracted |
| Read access, wordline to Q, 100 krad, -40 and 125 C | 5 ns | 3.635 ns | ss_cold, -40 C | extracted |
| Write flip, wordline to cell flip, 100 krad, -40 and 125 C, adverse 3 sigma cell | 1.5 ns | 0.683 ns | ss_cold, -40 C | extracted |
| Read noise margin, mean minus 3 sigma, 1.08 V, 100 krad, 100 samples | 50 mV | 81.9 mV | ff_hot | extracted cell |
| Sense amplifier offset sigma, kit mismatch, 50 samples | 12 mV | 10.71 mV | ff_hot | schematic |
| Standby, deep sleep, 1.2 V, 125 C | 400 nA | 428.2 nA, not met | ff_hot | extracted |
| Power, alternating read and write at 50 MHz | 120 uW | 109.67 uW | tt | extracted |
| Model against transistors, differential at SAE, supply 60 mV low, weak read cell, 100 krad, wordline through the macro's WLE path | 15 % | 3.64 % (0.43 to 3.64 %) | sf_cold | model and extracted |
| The same, the worse of the nominal and the low supply phase (project) | 15 % | 3.64 % (0.82 to 3.64 %) | sf_cold | model and extracted |
| Model against transistors, time to a 350 mV split, supply 60 mV low (project) | 15 % | 5.97 % (0.01 to 5.97 %) | ss_cold | model and extracted |
| Read-failure probability a bit, 100 krad, mean cell, supply 60 mV low (stretch) | 1e-6 | 3.3e-19 | ss_cold | model |
| Checkerboard and row against solid column, 300 krad (stretch) | 0 bits | 81 in the checkerboard and 8 in the solid-high read, not met | fs_hot | extracted |
| March C- up(w0), up(r0,w1) through d_cosim, 32 reads | 0 bits | 0 in 32 reads | tt | extracted |
| Controller testbench failures, unknown outputs after reset, escaped faults | 0 each | 0, 0, 0 | | RTL |
| Controller setup and hold slack, slow and fast corners, 5 % derate | 0 ns or more | 1.455 ns setup (slow), 0.183 ns hold (fast) | | routed layout |
| Controller routing and DRC violations | 0 | 0 | | routed layout |
| Cells lost in sleep and bits wrong on wake, 20 ms asleep (project) | 0 bits | 0 at every corner | | extracted |
| The same at 100 krad, and two more draws at ss_cold and sf_cold (project) | 0 bits | 0 at every corner (795.8 mV across the cells at ss_cold) | | extracted |
| Lowest cell voltage asleep, settled and on entry, 100 krad and unstressed (project) | 650 mV cold and tt, 400 mV at 125 C | 781.2 mV cold, 513.3 mV at 125 C | ss_cold, ff_hot | schematic |
| Clamp loop phase margin, 100 krad and unstressed (project) | 45 deg | 64.3 deg | ss_cold, unstressed | schematic |
| VSS_CELL during a read, awake, 100 krad (project) | 20 mV | 19.55 mV | ff_hot, 125 C | extracted |

"Extracted" means that every column, column io and the butterfly's cell ran from the
capacitance-only extraction of their layouts, with the other leaves on their SPICE and estimated
wire loads.

## Read-path model

The model (`model/`) integrates both sides of the read path from the end of precharge to SAE.
Each side is a bitline behind the column mux and a data line, and the selected cell draws its
current from the read bitline while the wordline rises:

- C_BL(V_BL) dV_BL/dt = -I_cell(V_WL(t), V_BL) - I_BL(V_BL) - G_mux(V_M) (V_BL - V_DL)
- C_DL(V_DL) dV_DL/dt = G_mux(V_M) (V_BL - V_DL) - I_DL(V_DL)
- the reference side (BLB, DLB) the same, with no cell current
- split = V_DLB - V_DL at SAE, integrated by `scipy.integrate.solve_ivp`

V_M is the mean of the two line voltages. I_cell is a table over wordline and bitline voltage,
taken with the supply VDD, VDD - 60 mV and VDD - 120 mV held through the read, and V_WL(t) is the
wordline that the macro's own path gives at each of those supplies: WLE from the host pin through
the control block's phase buffer on VDD_PERI, behind the headers, into the WLE gates of all 16 row
drivers and their wire, and the selected row driver on VDD_PERI into the array's load. The
capacitances, leakages and the mux conductance are taken once, at VDD. A dose other than 100 krad
moves the cell along its wordline axis by the change of threshold and adds the unselected cells'
dose resistors to both bitlines.

A bit is read both ways, so it fails when the sense offset (mean mu, sigma_off) passes the split in
either direction. The failure probability takes a cell at the mean dose shift, read with the supply
as far under VDD as the bounce, between the three tables. The split's own spread over cells
(sigma_split) is the change of split for one dose sigma of access threshold. With Q(x) the upper
tail of the unit normal:

- P = max over delta of min(1, Q((split - mu - delta) / sigma) + Q((split + mu + delta) / sigma))
- sigma^2 = sigma_off^2 + sigma_split^2, and delta is 0 or the offset shift of either supply step
- the two polarities exclude each other while the split is positive; past zero one of them is
  certain, so P is held at 1

The model is held against a transistor read of the same stressed bit slice whose wordline comes
through that same path, with the read cell's access device 3 sigma weak: with the supply 60 mV low
through the read (`model_agreement`), and in the worse of that and the nominal supply (project row
`model_wordline_path`). The time from the wordline to a 350 mV split is held as well, since the
data line is near ground by SAE at the fast corners (design notes, Read-path model).

## Curves

![Read access against temperature](access_temperature.png)

Read access from the wordline at half supply to Q at half supply, after 100 krad, on the
extracted column. The host's SAE at 7.5 ns sets most of it, so it changes little with
temperature. Points at -40 and 125 C come from the `.ci/run` of commit d98fd64, and those at 0,
25 and 85 C from `signoff sim` of `access_100krad` with `--at temp=0,25,85` on commit c4299c8,
whose circuit is the same.

![Read noise margin spread](read_margin_spread.png)

Read noise margin of each of 100 samples a corner at 1.08 V after 100 krad, extracted cell,
whiskers at the extreme samples (`.ci/run` of commit d98fd64). The row holds mean minus 3 sigma
to 50 mV.

![Differential and failure probability against dose](dose.png)

The read-path model's data-line differential at SAE and read-failure probability a bit against
dose, for a cell at the mean dose shift read with the supply 60 mV low and the wordline through
the macro's WLE path, from the tables of the model bench at 100 krad (`make model-curves` on
commit c05d5f9, whose figures the `.ci/run` of commit fdfdabd gave again, model). Probabilities
under 1e-30 are drawn at 1e-30. At 100 krad the worst corner is ss_cold at 3.3e-19, where the data
line is still mid-swing at SAE and one dose sigma of access threshold moves the split by 81 mV.
Above 100 krad the unselected cells' dose resistors feed the read bitline: the model's split
crosses the 350 mV budget near 200 krad at ss_cold and reaches 208 to 322 mV at 300 krad at the
other corners (2.7e-8 to 3.0e-3), and at ss_cold it falls below zero, a wrong read. The model
takes every unselected cell of the column holding the opposite value and leaves out the data-line
keeper, so these figures are pessimistic: at 300 krad and ss_cold the macro's checkerboard reads
with a split of 290.4 mV, and it and its row against a solid column read every bit right
(`.ci/run` of commit fdfdabd, extracted).

![Standby by block](standby_breakdown.png)

Current asleep by block at ff, 1.2 V and 125 C (`make leakage`, schematic leaves, each block on
its own supply). The gated periphery is left out, as its rail sits at about 5 mV in sleep. The
bench's column pair runs with a clamp of its own, which holds VSS_CELL lower than in the macro,
so the cells' bar reads higher than the 304 nA of the whole array at the macro's set point. The
standby bench gives 428.2 nA, the one row missed (Open items).

![The drawn column](sram_column.png)

The drawn column lying down: 16 cells, the precharge and the mux branch (6.46 by 51.84 um).

## Self-test controller

`logic/march_controller.sv` runs March C- on solid words:
{up(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); up(r0)}, 320 operations, one a
cycle at 50 MHz. It compares Q with the expected word at the clock edge that ends each read.

| Port | Direction | Function |
|---|---|---|
| clk | in | 50 MHz, rising edge at the start of each macro cycle |
| rst_n | in | asynchronous reset, active low |
| start | in | begins a test when the controller is idle |
| q[7:0] | in | the macro's Q |
| addr[4:0], data[7:0], we | out | the macro's A, D and WE |
| busy, done, pass | out | status; pass is done with no failing read |
| fail_addr[4:0], fail_element[2:0] | out | address and element of the first failing read |
| fail_count[7:0] | out | failing reads, saturating at 255 |

The controller runs in three places:

- In Icarus under cocotb with `model/array.py` standing in as the array (bench march_rtl). The
  320 operations match a Python reference of March C-, no output is unknown after reset, one cell
  flipped between the first two elements gives exactly one failing read at its word, and every
  one of 512 stuck-at and 9600 neighbour coupling faults (inversion, idempotent and state, both
  directions of all 480 neighbour pairs) is flagged at the right address and element.
- On the transistor macro at tt through d_cosim (bench march_cosim): up(w0) and up(r0,w1), 96
  cycles after the reset cycle, with the 32 reads judged at the host's sampling edge. The cells
  start from a checkerboard, so a read of a cell that was not written fails.
- Through the kit's OpenROAD flow (bench flow), routed in a 140 um square with the kit's DRC
  clean and timed at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5 % derate.

| Flow corner | Setup slack | Hold slack |
|---|---|---|
| slow, 1.08 V, 125 C | 1.455 ns | 0.430 ns |
| fast, 1.32 V, -40 C | 2.354 ns | 0.183 ns |

The controller is 27 flip-flops and 260 cells with its port buffers. Its SDC expects A, D and WE
at the macro 3 ns into the cycle and Q 10 ns into it. rst_n is asynchronous on both edges, so the
host releases it away from the clock edge or through its own synchronizer.

![The controller after the flow](march_controller_layout.png)

## Sizing from the first cut

Sizes are W/L in um. Each change below is recorded with its runs in the design notes.

| Device | First cut | Now | Why |
|---|---|---|---|
| Cell pull-down | 0.42/0.13 | 0.6/0.13 | A cell ratio of 5.5 keeps 175 mV of read margin at ff, 125 C and 1.08 V with the mean dose shift (DC, schematic), so mean minus 3 sigma stays near 70 mV |
| Cell access | 0.15/0.13 | 0.15/0.18 | The longer device absorbs the 30 mV dose drop of its threshold, worth 16 mV of margin at ff, 125 C, for 6 uA less read current at ss_cold |
| Cell pull-up | 0.15/0.3 | 0.15/0.3 | 0.15/1.0 was tried against sleep leakage, but the read margin at ff_hot fell to 25.7 mV |
| Sense amplifier | StrongARM with an SR latch | Two stages: starved NMOS pair 6.0/0.13 on a 0.5/0.13 tail, PMOS latch 2.5/0.3 on its own 4.0/0.13 supply | The StrongARM's offset followed the previous read by about 42 mV and its pair left saturation with the data lines near VDD. A 4.0/0.18 latch supply cut leakage but raised the offset sigma at ff_hot from 10.65 to 11.38 mV |
| Sleep footer | none (cells on VSS) | 4.0/0.13 a column pair | Two cells read at once through one pair with VSS_CELL about 20 mV up |
| Sleep clamp | 0.3/0.13 diode | PMOS-referenced clamp with four 1/0.13 sinks | A diode conducts far more at 125 C than at -40 C, so no diode sat high enough at ff_hot and low enough at ss_cold after 100 krad |
| Periphery headers | none | fourteen 2.0/0.5 PMOS | With eight, Q sagged out of its band after a read at ss, 125 C after 100 krad, and with ten at ff, 1.32 V, 125 C |
| Idle-off periphery PMOS | L 0.13 to 0.18 | L 0.25 | PMOS leakage falls with length (the NMOS does not on this kit), where timing allows |
| SAE driver, last stage | 2.0/4.0 | 2.5/5.0 | Sized up for the first drawing's SAE line, then down when SAE crossed the column io on Metal2 |
| Write driver data inverter PMOS | 0.6/0.13 | 0.6/0.25 | Leakage while D is high; D settles by 4.5 ns |

## Open items

- **Standby** is not met: 428.2 nA against 400 nA at ff, 1.2 V and 125 C in deep sleep (standby
  bench, extracted columns). Of it the array draws about 304 nA at the clamp's set point, some
  90 nA of which flows to the substrate whatever VSS_CELL is, and the footers' own leakage keeps
  VSS_CELL under about 0.72 V. Three attempts of the deep sleep are recorded in the design notes.
- The macro's pattern runs show a smaller split at SAE (601.6 mV at ss_cold unstressed) than its
  access bench (about 1030 mV, read at the nominal supply), since they read every other cycle
  with the supply 60 mV low (1.02 V at ss_cold), and that low phase sets the smallest split
  (design notes, Read-path model).
- The planted slip of the column mux's BL branch is caught by no row (signoff/pending): the model
  measures the mux it is given and follows it.
- At 300 krad (stretch) the checkerboard counts 81 bits at fs_hot, where Q settles 1 mV under its
  error band's edge with the periphery's dose leakage across the headers.
- Awake, VSS_CELL rises by up to 19.6 mV during a read (ff_hot, 125 C, 100 krad), against 20 mV.
  The clamp's sinks are on beside the footers while awake.
