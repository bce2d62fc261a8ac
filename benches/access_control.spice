* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

.control
save v(xdut.xarray.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* Q rings for some ten steps after its edge under trapezoidal integration. xmu 0.4 damped it but
* stopped a run at ff, 1.08 V and -40 C with a timestep too small, so it is left undamped.
tran 200p $&tstop
set wr_singlescale
set wr_vecnames
wrdata access.txt v(xdut.xarray.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
rusage all > rusage.txt
.endc
