* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

.control
save v(xdut.xarray.vss_cell) v(xdut.xarray.xbit0.dl) v(xdut.xarray.xbit0.dlb) v(xdut.xarray.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
tran 200p $&tstop
* Largest rise of the cell ground of bit 0 during the read, which the footer carries awake
meas tran vss_cell_peak max v(xdut.xarray.vss_cell) from=60n to=87.5n
let vss_cell_drop_mv = vss_cell_peak * 1e3
print vss_cell_drop_mv
set wr_singlescale
set wr_vecnames
wrdata access.txt v(xdut.xarray.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xarray.xbit0.dl) v(xdut.xarray.xbit0.dlb)
rusage all > rusage.txt
.endc
