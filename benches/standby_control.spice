* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

* Every node gets 1 pS to ground, because gmin stepping failed on the whole macro asleep, where
* the floating bitlines and data lines are held only by leakage. See the design notes for what it
* adds at the cold corners.
.option rshunt=1e12

* The macro starts asleep from a DC point, and the current is averaged over the settled first
* cycles. The storage pairs are read at 38 ns, before SLP falls at 40 ns.
.control
save i(vsup) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xarray.xbit0.vss_cell) $storage
tran 100p $&tstop 0 1n
meas tran idle_current avg i(vsup) from=5n to=35n
meas tran vss_cell_start find v(xdut.xarray.xbit0.vss_cell) at=5n
meas tran vss_cell_end find v(xdut.xarray.xbit0.vss_cell) at=35n
let idd_na = -idle_current * 1e9
let vss_cell_mv = vss_cell_end * 1e3
let vss_cell_drift_mv = (vss_cell_end - vss_cell_start) * 1e3
print idd_na vss_cell_mv vss_cell_drift_mv
set wr_singlescale
set wr_vecnames
wrdata standby.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) $storage
.endc
