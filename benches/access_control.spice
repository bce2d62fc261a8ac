* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

.control
save v(xdut.xarray.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* Q rings by up to 150 mV from step to step after its edge under trapezoidal integration, which
* left as little as 38 mV of the settling band at ss_cold. xmu 0.4 damps it.
option xmu=0.4
tran 200p $&tstop
set wr_singlescale
set wr_vecnames
wrdata access.txt v(xdut.xarray.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
rusage all > rusage.txt
.endc
