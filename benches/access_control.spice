* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

.control
save v(xdut.xarray.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
* Trapezoidal integration rings on Q for some ten steps after each edge, close to the 10 % settling
* band, so xmu 0.4 damps it. Larger steps and tolerances left the access time within 1 %.
option reltol=2e-3 trtol=20 xmu=0.4
tran 200p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata access.txt v(xdut.xarray.wl0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
rusage all > rusage.txt
.endc
