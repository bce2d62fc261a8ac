* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

.control
save v(xdut.xarray.wl0) v(xdut.xarray.xbit0.xio.xcol_q0) v(xdut.xarray.xbit0.xio.xcol_qb0)
tran 200p $&tstop
set wr_singlescale
set wr_vecnames
wrdata write.txt v(xdut.xarray.wl0) v(xdut.xarray.xbit0.xio.xcol_q0) v(xdut.xarray.xbit0.xio.xcol_qb0)
rusage all > rusage.txt
.endc
