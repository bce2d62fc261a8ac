* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

* The macro enters sleep after one idle cycle with every cell set, so the entry is simulated and
* not solved in the operating point. The last fifth of the sleep is averaged, and its VSS_CELL
* drift shows that it settled. The storage pairs are read 100 ns before SLP falls and again after
* the reads that follow the wake.
.control
save i(vsup) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xarray.vss_cell) v(xdut.vdd_peri) $storage
* abstol 1 pA, since the whole macro draws about 1 nA asleep at ss_cold. With the configuration's
* 0.1 nA the stressed run stopped at ss_cold, and gear's long steps flipped cells of an unstressed
* run at fs, 1.2 V and 125 C that hold with 1 pA (design notes, Failures met).
option abstol=1e-12
tran 1n $&tstop 0 200u
let settled = 0.8 * tsleep
let sleep_end = tsleep - 100n
let first_access = tsleep + 20n
meas tran idle_current avg i(vsup) from=$&settled to=$&sleep_end
meas tran vss_cell_entry max v(xdut.xarray.vss_cell) from=$&tasleep to=$&settled
meas tran vss_cell_start find v(xdut.xarray.vss_cell) at=$&settled
meas tran vss_cell_end find v(xdut.xarray.vss_cell) at=$&sleep_end
meas tran supply_end find v(vdd) at=$&sleep_end
meas tran vdd_peri_end find v(xdut.vdd_peri) at=$&sleep_end
meas tran vdd_peri_access find v(xdut.vdd_peri) at=$&first_access
meas tran supply_access find v(vdd) at=$&first_access
meas tran vss_cell_access find v(xdut.xarray.vss_cell) at=$&first_access
let idd_na = -idle_current * 1e9
let vss_cell_mv = vss_cell_end * 1e3
let vss_cell_drift_mv = (vss_cell_end - vss_cell_start) * 1e3
let vss_cell_entry_mv = vss_cell_entry * 1e3
let cell_voltage_mv = (supply_end - vss_cell_end) * 1e3
let vdd_peri_mv = vdd_peri_end * 1e3
let wake_vdd_peri_pct = vdd_peri_access / supply_access * 100
let wake_vss_cell_mv = vss_cell_access * 1e3
print idd_na vss_cell_mv vss_cell_drift_mv vss_cell_entry_mv cell_voltage_mv vdd_peri_mv wake_vdd_peri_pct wake_vss_cell_mv
rusage totiter traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata standby.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) $storage
.endc
