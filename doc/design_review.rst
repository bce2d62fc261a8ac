Design review
=============

The plan for preserve-sram was reviewed before any design work began. The review was done by
reading only, against the requirements and the limits of the specification, and the cases were
worked through step by step at their corner, supply and dose. Each finding below was fixed in the plan
or in the limits.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - Only leaf cells were listed for sign-off, so the rows that ask for an extracted cell or column
       would have run on schematic leaves. A flat column extraction also hides Q and QB from the
       butterfly, and a configuration of kind models runs no DRC or LVS.
     - High
     - ``sram_column_io`` (column, write driver and sense amplifier) is the drawn unit. The layout
       stage lists ``sram_cell``, ``sram_column`` and ``sram_column_io`` with their layouts, keeps Q
       and QB as labelled ports of the cell tile, and adds ``signoff/sram_column.toml`` (kind analog)
       for DRC, LVS and extraction with one row on each drawn block. Rows whose benches reach a
       column carry no ``cell`` key.
     - The analog configuration ``signoff/sram_column.toml`` (DRC, LVS, extraction and a read
       split on the drawn column), and the models configuration, which lists the drawn cell,
       column and column io with their layouts, so every row that reaches a column runs it
       extracted (design notes, Extraction in the macro).
   * - D2
     - Slow NMOS was checked only at -40 C, although the slowest corner of the PDK at 1.08 V is ss
       at 125 C (its 64x64 macro reads in 5.22 ns there against 3.11 ns at typical). The slowest
       read and the slowest write were not simulated anywhere.
     - High
     - The five corners are kept. The read access and write flip rows run every corner at both
       -40 and 125 C, and the crossings outside CI add ss at 1.08 V and 125 C for the shortest bench
       of each block.
     - ``access_100krad`` and ``write_100krad`` at every corner at -40 and 125 C. The crossings run
       outside CI include ss at 1.08 V and 125 C.
   * - D3
     - The dose sigma is set per device and does not fall with area, so an NMOS input pair has about
       50 mV of offset sigma at 100 krad at any size. With the unstressed 12 mV in the model, the
       failure probability row would have shown about 25 sigma of margin.
     - Medium
     - The plan takes 55 mV as a floor set by dose and budgets 350 mV of bitline differential at
       SAE. The model draws its own dose samples of the sense amplifier at each corner.
     - The model bench, which draws 40 dosed sense amplifiers at each corner and prints their offset
       sigma (40.2 to 74.5 mV) beside the failure probability. The planted mux slip moves the
       model's cell current and line capacitance and misses ``model_agreement``. No planted fault
       is aimed at the offset sigma itself.
   * - D4
     - March C- opens with a write-only element, which gives zero errors whatever the array does.
       A later element run alone reads cells that were not yet written and settle metastable at
       typical.
     - Medium
     - d_cosim runs up(w0) and then up(r0, w1), counts errors in the reads, and fails when fewer
       than 32 reads were made.
     - ``march_cosim`` (up(w0) then up(r0, w1) through d_cosim on the macro at tt, with its 32 reads
       judged at the host's sampling edge and a run of fewer reads failing), and the case
       ``one_cell_flipped_after_first_element`` of the ``march_rtl`` testbench, which flips one cell
       between the two elements and expects exactly one failing read at its word.
   * - D5
     - SAE fires in write cycles as well, so after a write and a read of the same value Q does not
       move, and the search for the last crossing lands in an earlier cycle. The same rule passed a
       Q that crosses and falls back, and a record that stops after a glitch.
     - Medium
     - The other 15 cells of the column hold the opposite value, the target is written, another
       cell of the column is written to the opposite value last, and then the target is read. SAE
       is now held low in write cycles, so Q keeps its initial word through the writes, and the
       access bench starts each output latch from the word opposite to the one it reads. The
       crossing is sought only from WL to the next SAE. ``sram/edges.py`` fails on a record that
       ends early, on a missing crossing, and on a Q that leaves 10 % of the correct rail after
       crossing.
     - The pytest cases of ``sram/edges.py`` for a constant Q, a record cut at SAE + 0.3 ns and a
       glitch that returns, each of which must fail, and the write order and output latch start
       of the access bench.
   * - D6
     - A single cell current gives I t / C = 15 uA times 1.5 ns over 20 fF, or 1.1 V, which is above
       the supply. The transistor differential saturates once the access device leaves saturation,
       and a one-current model cannot agree with it within 15 %.
     - Medium
     - The model integrates a table of cell current against bitline voltage, taken from a DC sweep
       of the cell at the same corner, less the leakage of the unselected cells.
     - The model bench (``model_agreement``), 0.5 to 1.1 % at every corner, with the table taken from
       ramps in a transient rather than a DC sweep (design notes, Read-path model). At SAE the read
       line has reached ground, so the bench also prints the time to a 350 mV split, where the
       model still leads the transistors by 22 to 34 %.
   * - D7
     - With a gate source on each device, one whole-macro run of 128 cycles can take about 26 CPU
       minutes. The rows need about 21 such runs, which puts CI at 70 to 115 minutes on 8 cores,
       and a run longer than 30 minutes fails its bench.
     - High
     - The budget is 10 CPU minutes a run. The first stage times one run, uses KLU, saves only the
       nodes it needs, sets the ``minutes`` of each bench above its measured time, and places
       planted circuit faults on short rows. Splitting benches or dropping samples and corners was
       rejected because it narrows what the specification checks.
     - The CPU time of each bench and the wall time of CI, recorded in the README.
   * - D8
     - At ff, 1.2 V and 125 C a minimum cell leaks 1 to 3 nA on the off-current and slope of the
       PDK, and 256 cells draw 0.3 to 0.8 uA before any periphery against the 400 nA limit. A longer
       device does not help by itself, because the long-channel NMOS threshold (0.20 V) is lower
       than the short-channel one (0.50 V).
     - High
     - The first bench is a DC leakage sweep of one cell and one row driver over length and width
       at that corner, and the sizes are taken at its minimum. A floating-bitline idle is allowed if
       the datasheet defines it and the pattern benches start from it. If no size meets the limit,
       the row stays pending with the analysis.
     - ``benches/leakage_sweep.sp`` and its table in ``doc/design_notes.md``, and the ``standby``
       bench.
   * - D9
     - At 100 krad the NMOS threshold sigma is about 41 mV and the margin sigma about 33 mV. Mean
       minus 3 sigma estimated from 30 samples spreads by about 15 mV, which is all of the margin
       in the budget.
     - Medium
     - The margin row takes 100 samples a corner, and the budgeted mean is 185 mV.
     - ``butterfly_100krad`` with 100 samples a corner.
   * - D10
     - In a checkerboard 8 and 7 of the other cells leak onto the two bitlines, and at 300 krad this
       leakage nearly cancels. A read against a solid column puts the leakage of the other cells on
       one bitline, and the pattern did not include that read.
     - Low
     - ``pattern_300krad`` ends with a row read against a solid column in each polarity.
     - ``pattern_300krad``, ending with the solid-column read.
   * - D11
     - The power budget used C V f. With 1.0 pF at 1.2 V and 50 MHz the switched power is C V squared
       f, or 72 uW rather than 60 uW.
     - Low
     - The budget reads 72 uW, which is still under the 120 uW limit.
     - The ``power`` bench.

Benches are in ``benches/`` and their rows in ``signoff/preserve_sram.toml``. A cover that comes
with a later part stays on the pending list until that part lands.

Second review
-------------

A further reading of the plan after the first review found three more cases. They were worked by
hand in the same way, and nothing was simulated at the time.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The stress script rewrote the leaf subcircuit and the levels above instantiated it, so all
       copies of a cell shared one dose draw. A 100 krad pattern run tested one set of six device
       offsets instead of 256 sets, and over the ten runs of ``pattern_100krad`` a cell that is bad
       one time in a thousand would be seen with about 1 % probability rather than 92 %.
     - High
     - ``sram/dose.py`` flattens the whole netlist below the named top before it draws, and each
       device of each instance receives a separate offset. Extracted netlists are treated the same way.
     - The pytest case in which two copies of one cell receive different offsets.
   * - S2
     - At 300 krad each access device leaks through about 1.2 Mohm, and 15 unselected cells load a
       bitline with about 80 kohm. With 20 fF the bitline discharges with a 1.6 ns time constant
       between the end of precharge and the rise of WL, so a cell read against a solid column can be
       overturned before it is sensed. The cross-coupled PMOS of the write driver can then reinforce
       the wrong side.
     - Medium (stretch row)
     - None yet. The 300 krad row is a stretch row, printed with its figure whether met or not. The mending needs
       precharge held until WL rises, an earlier SAE and a cell current budgeted against 15 uA of
       opposing leakage. It changes the phases of the host and the cell, and is left to the corner
       work.
     - ``pattern_300krad``, with the solid-column read in each polarity.
   * - S3
     - The write flip row drew no samples and measured one target cell with whatever offsets the
       fixed seed gave it. The slowest of the 512 access devices in the array sits about 3 sigma
       (107 mV) above the mean threshold, and that row missed it.
     - Medium
     - ``write_100krad`` gives the target cell adverse 3 sigma dose offsets through the adverse
       option of the stress script, for both written values. Its two access devices are weak by
       3 sigma and its two pull-ups strong by 3 sigma. The pull-downs keep their random draws,
       because a weak pull-down on the rising side helps the flip.
     - ``write_100krad`` at every corner at -40 and 125 C.

Review of the sleep mode and the drawn column
---------------------------------------------

The first cut met every row but standby, so the plan gained a sleep mode with a source-biased
cell ground (VSS_CELL) and set how the column is drawn and listed. This change was read against the
specification and the whole plan, and the cases below were worked by hand. The awake read and
write and the wake itself were found sound: a 20 mV footer drop acts as a 20 mV lower cell supply.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, 1.08 V, -40 C and 100 krad every NMOS carries its 120 Mohm dose resistor, so a column
       pair leaks about 0.3 uA into VSS_CELL, ten times what the clamp carries at ff_hot. A clamp
       sized to lift VSS_CELL far at ff_hot then sits near 0.5 V, where a worst-draw pull-down can
       no longer sink what its access device's resistor feeds in from the bitline, and the cell
       flips.
     - High
     - The retention limit of VSS_CELL was found first, by a DC sweep of one dosed cell at its
       adverse 3 sigma draws with the bitlines precharged and floating, and the clamp was chosen
       below it. The bitlines float in sleep. The clamp is a plain NMOS diode, which keeps VSS_CELL
       about 80 mV under the limit at ss_cold and so gives up standby at ff_hot.
     - ``benches/retention.sh`` (``make retention``) and its table in ``doc/design_notes.md``, and
       the project's ``sleep_100krad`` row at every corner.
   * - R2
     - At ff, 1.2 V and 125 C the budget's parts (cells 256 nA, periphery 100 nA) came to more than
       the 300 nA target. In sleep the off pull-up keeps its whole gate drive and leaks 0.8 to
       0.9 nA, and the footer, wide for a 20 mV awake drop, leaks tens of nA.
     - High
     - The block leakage table was measured before and after sleep. The longer pull-up (0.15/1.0)
       cut the pair's sleep current by a fifth but took the read noise margin at ff_hot to 25.7 mV,
       so the pull-up stays at 0.15/0.3. Standby is not met and stays pending with three recorded
       attempts.
     - ``benches/leakage_blocks.sp`` (``make leakage``) and its table in the design notes, and the
       locked ``standby`` row.
   * - R3
     - At -40 C a cell leaks well under 1 pA and VSS_CELL holds about 0.1 pF, so it takes about
       0.7 ms to rise. A transient sized for ff_hot would leave VSS_CELL near 0 V at cold and test
       a cell that is in effect awake.
     - Medium
     - The whole macro asleep had no reliable DC point in ngspice, so the sleep bench enters sleep
       from the set idle state and stays asleep for 20 ms, which the static macro crosses in steps
       of 0.2 ms. VSS_CELL then settles at ss_cold to the value that the DC point gave, and the
       drift over the last 4 ms is printed.
     - The ``standby`` and ``sleep_100krad`` benches, which print ``vss_cell_drift_mv``.
   * - R4
     - The CI budget left out the sleep benches and counted 15 CPU minutes for stressed runs,
       which are slower.
     - Medium
     - The stressed budget is 18 CPU minutes a run and the whole CI 500, and the whole-macro rows
       come first in the limits. The stressed copy now shifts thresholds through the kit's delvto
       instead of lifting gates through sources, and the pattern benches take a 1 ns step under
       gear. The budget is still not met: in the ``.ci/run`` of commit e50a5d6, with the column
       extracted and the sense breakpoints, a pattern run took 25.1 to 30.4 CPU minutes with
       eight runs sharing the machine, and the whole CI 91.0 minutes and 648.3 CPU minutes
       against the plan's 90 and 600.
     - The run-time table of the README.
   * - R5
     - With ties only in the column's tap rows, the cell tile extracted alone has a floating n-well
       and no conductor on its VSS port, so its LVS cannot match and a butterfly on it runs with
       the PMOS bodies floating.
     - Medium
     - Each cell tile carries half-taps at its edge, an n-tap on VDD and a p-tap on VSS.
     - LVS of ``sram_cell`` in ``signoff/sram_column.toml``, and the butterfly run on the extracted
       tile outside CI.

Review of the deep sleep
------------------------

The first sleep mode held every cell but drew 2097 nA asleep, so the plan changed to a deep sleep
with the periphery on a switched rail and VSS_CELL held by a referenced clamp. The change was
read for faults in the mode changes, at the limits and in error cases, and the standby budget was
recomputed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - The retention edge came from one cell. At ss_cold, 1.08 V and 100 krad the whole macro lost
       four cells at a VSS_CELL of 481 mV, where the single cell held to 545 mV, so the planned set
       point left 21 mV to a level that lost data.
     - High
     - The cells keep at least 650 mV in the cold and at tt, and 400 mV at 125 C, where the
       single dosed cell needs at most 269 mV. The clamp keeps 781 mV or more in the cold after
       100 krad.
     - ``make retention`` at 1.08 and 1.32 V at four corners, the ``sleep_setpoint`` and
       ``sleep_entry`` rows unstressed and at 100 krad at every corner, and ``sleep_100krad`` at
       every corner with two more draws at ss_cold and sf_cold. The forced-VSS_CELL macro runs
       (``make window RUN=...``) are listed in the design notes.
   * - S2
     - Entering sleep outran a bias started by SLEEP. At ss_cold after 100 krad the dose current
       lifts VSS_CELL to 0.43 V about 100 ns after the footers turn off, and the standby stimulus
       held SLP high from time zero, so the operating point solved the entry.
     - High
     - The reference and the pair run whenever VDD is up. While awake the sink gate is held at
       VDD, so the sinks are fully on when the footers turn off and VSS_CELL rises to the set
       point from below. The sleep benches open with an idle cycle.
     - ``sleep_entry`` unstressed and at 100 krad at every corner, and the standby and
       ``sleep_100krad`` benches, which print the highest VSS_CELL during entry. The reference is
       a divider, not self-biased, so there is no start-up row.
   * - S3
     - A node held high fed VDD_PERI through its gated driver. PCH_N and one of SEL and SEL_N stay
       high in sleep, and a driver on VDD_PERI would forward-bias its drain into the collapsing
       rail and power the periphery.
     - High
     - The column select, the PCH_N driver and the sleep buffer stay on VDD. Hold devices only
       pull gated nodes low, and no always-on gate is driven from VDD_PERI.
     - The standby bench's ``vdd_peri_mv`` at the end of sleep (4.7 mV at ff, 1.2 V, 125 C in the
       runs of this change), and the ``sleep_retention`` row at every corner.
   * - S4
     - The standby budget did not add up. The array alone came to 277 nA at the planned 0.45 V
       of VSS_CELL, and the always-on logic to 85 to 92 nA.
     - Medium
     - The always-on logic and the headers have lines of their own in the leakage table. The
       clamp holds VSS_CELL at 644 mV at ff, 1.2 V, 125 C, and the always-on PMOS are drawn long.
       Standby is 428.2 nA after three recorded attempts, and stays pending.
     - The leakage-by-block table of the design notes and the locked ``standby`` row.
   * - S5
     - The clamp's rows would run where the clamp idles. Unstressed the cells leak picoamps in the
       cold, so a loop's gain never reaches unity, and on the stressed copy each NMOS of a bias
       carries a 120 Mohm resistor.
     - Medium
     - The reference, tail, pair and load are PMOS. The set-point, entry and phase-margin rows run
       unstressed and at 100 krad at every corner, and the loop bench fails when the gain never
       reaches unity, so an idle clamp cannot pass.
     - ``sleep_setpoint``, ``sleep_entry`` and ``sleep_loop_phase_margin`` with their unstressed
       twins, at every corner.

Review of the low-phase model comparison
----------------------------------------

Before the read-path model was moved to the supply's low phase, the changed model paragraphs of
the plan were read with the built model bench, fixture and design notes, and the cases were worked
through them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - At ff_hot the low-phase comparison is still saturated. The 100 krad pattern runs there put
       DL at ground at SAE in every read, and a 3 sigma access device does not lift it, so the
       split checks only the end point.
     - High
     - The bench prints the transistor line's voltage at SAE beside the split, and a project row
       holds the time from the wordline to a 350 mV split, model against transistors, to 15 %.
     - ``model_timing`` at every corner. In the runs of this change the line sits at 4.1 mV (tt)
       and 3.5 mV (ff_hot) at SAE in the low phase, and at 204 mV at ss_cold.
   * - M2
     - The planted mux-branch slip may stop failing its row, since a BL node models exactly the
       error that the slip leaves.
     - High
     - The slip was run on the new bench: the model follows it (10.27 % at ss_cold at most), so
       it stays in as a listed miss. A slip of the model itself, the cell drawn from the data line,
       is planted beside it and aimed at ``model_timing``. The model was not made worse.
     - The faults check of the models configuration, with the mux slip on ``signoff/pending``.
   * - M3
     - The failure probability would count the weak cell twice, once in the tables and again in
       the split's spread around them.
     - High
     - The tables come from a cell at the mean dose shift (access and pull-down devices at the
       mean). The forced cell has only its own cell-current ramps and serves the comparison.
     - The pytest cases ``test_estimate_is_centred_on_the_mean_cell`` and
       ``test_the_weak_cell_is_not_counted_twice``, and the stretch row.
   * - M4
     - The bounce axis moved only the sense offset, while 60 mV of supply moves the discharging
       line at SAE by about 190 mV.
     - Medium
     - Cell-current tables and wordlines at VDD, VDD - 60 mV and VDD - 120 mV. The split is
       interpolated over the bounce between them, with capacitance and leakage taken once.
     - The pytest case ``test_the_bounce_reads_between_the_supply_phases`` and the dose curve of
       the datasheet.
   * - M5
     - The budgets did not add up: whole-macro runs of 24 and 28 CPU minutes came to 576 of the
       600, the split budget's sigma count was one-tailed, and the phase table had SAE at 6.6 ns.
     - Low
     - Per-run budgets of 22 and 25 CPU minutes, 4.9 sigma of 55 mV (270 mV) under the 350 mV
       split budget, and SAE at 7.5 ns.
     - The README's run-time table from the final CI run.
   * - M6
     - The model's wordline and its transistor reference skipped WLE's phase buffer, so both read
       about 0.5 ns early.
     - High
     - Both take WLE through the macro's path.
     - The project row ``model_wordline_path``.
