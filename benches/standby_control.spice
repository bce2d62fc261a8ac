* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

* The macro enters sleep after one idle cycle with every cell set, so the entry is simulated and
* not solved in the operating point. The last fifth of the sleep is averaged, and its VSS_CELL
* drift shows that it settled. The post reads the storage pairs 100 ns before SLP falls and at the
* end of the reads after wake, and the rails while entering, at the end of sleep and at wake.
.control
save i(vsup) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xarray.vss_cell) v(xdut.vdd_peri) $storage
* abstol 1 pA, since the whole macro draws about 1 nA asleep at ss_cold. With the configuration's
* 0.1 nA the stressed run stopped at ss_cold, and gear's long steps flipped cells of an unstressed
* run at fs, 1.2 V and 125 C that hold with 1 pA (design notes, Failures met).
option abstol=1e-12
tran 1n $&tstop 0 200u
* $& keeps six significant digits, which the sleep times are chosen to fit
let settled = 0.8 * tsleep
let sleep_end = tsleep - 100e-9
meas tran idle_current avg i(vsup) from=$&settled to=$&sleep_end
meas tran vss_cell_start find v(xdut.xarray.vss_cell) at=$&settled
meas tran vss_cell_end find v(xdut.xarray.vss_cell) at=$&sleep_end
let idd_na = -idle_current * 1e9
let vss_cell_mv = vss_cell_end * 1e3
let vss_cell_drift_mv = (vss_cell_end - vss_cell_start) * 1e3
print idd_na vss_cell_mv vss_cell_drift_mv
rusage totiter traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata standby.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(vdd) v(xdut.vdd_peri) v(xdut.xarray.vss_cell) $storage
.endc
