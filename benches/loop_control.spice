* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VCLAMP CLAMP_VDD VDD 0
VSINK CLAMP_VSS 0 0
VSLP SLEEP 0 {vdd}

* LOOP
* benches/stressed.sh --open-gate moves the gate of the pair's sensing device XMP1 onto a node of its
* own, driven here from VSS_CELL through VINJ. The gate draws nothing but its own charge, so the
* series source reads the whole loop gain while the operating point stays closed.
VINJ XLOAD.XCLAMP.SENSE VSS_CELL 0 AC 1

* ARRAY
XLOAD SLEEP VSS_CELL VDD CLAMP_VDD CLAMP_VSS 0 sram_sleep_array

* OPERATING POINT
* Every node starts at its voltage at the end of the settling run (benches/loop_settle.spice).
* (stressed.sh includes them from the settling run folder, nodesets.spice)

.control
set num_threads=1
op
let loop_cell_voltage_mv = (v(vdd) - v(vss_cell)) * 1e3
let loop_sink_current_na = -i(vsink) * 1e9
let loop_sink_gate_mv = v(xload.xclamp.g) * 1e3
print loop_cell_voltage_mv loop_sink_current_na loop_sink_gate_mv
* every cell must hold its value at the operating point, or the load is not the array's
let held = v(vdd)
foreach col 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let split = abs(v(xload.xcol{$col}.q{$row}) - v(xload.xcol{$col}.qb{$row}))
    if split < held
      let held = split
    end
  end
end
let loop_weakest_cell_mv = held * 1e3
print loop_weakest_cell_mv
if held < 0.8 * (v(vdd) - v(vss_cell))
  echo "Error: a cell of the array sits between its states at the operating point"
end
ac dec 20 1 1g
let loop_gain = -v(vss_cell) / v(xload.xclamp.sense)
let loop_gain_db = db(loop_gain)
let loop_phase_deg = cph(loop_gain) * 180 / pi
set wr_vecnames
set wr_singlescale
wrdata loop.txt loop_gain_db loop_phase_deg
.endc
