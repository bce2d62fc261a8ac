* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

.control
save v(xdut.xarray.wl0) v(xdut.xarray.xbit0.xio.xcol.q0) v(xdut.xarray.xbit0.xio.xcol.qb0)
* Q and QB ring for some ten steps after each edge under trapezoidal integration, so xmu 0.4 damps it.
option reltol=2e-3 trtol=20 xmu=0.4
tran 200p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata write.txt v(xdut.xarray.wl0) v(xdut.xarray.xbit0.xio.xcol.q0) v(xdut.xarray.xbit0.xio.xcol.qb0)
rusage all > rusage.txt
.endc
