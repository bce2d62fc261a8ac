* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1

* The last 100 ns of 200 ns idle are averaged, after the cells and lines settle from their initial conditions.
.control
save i(vsup)
tran 200p $&tstop
meas tran idle_current avg i(vsup) from=100n to=$&tstop
let idd_na = -idle_current * 1e9
print idd_na
.endc
