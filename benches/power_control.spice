* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
.csparam supply={vdd}

* Cycle 0 is the idle start, so the average runs over the 64 access cycles after it.
.control
save i(vsup)
tran 200p $&tstop
meas tran supply_current avg i(vsup) from=20n to=$&tstop
let power_uw = -supply_current * supply * 1e6
print power_uw
rusage all > rusage.txt
.endc
