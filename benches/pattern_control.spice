* SUPPLY
* 1 ohm feed, and a 60 mV step at every SAE rise, down and up by turns
VSUP SUP 0 {vdd}
VSTEP SUP STEP PULSE(0 0.06 7.5n 0.2n 0.2n 19.8n 40n)
RSUP STEP VDD 1

.control
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xarray.xbit0.dl) v(xdut.xarray.xbit0.dlb)
* A 1 ns largest step at reltol 2e-3, which takes about 15 % fewer iterations than the
* configuration's 1e-3. It stopped stressed runs at ss_cold at the first cell flips until the
* stimulus placed breakpoints across each write. A rerun by benches/stressed.sh defines `tight`
* and keeps the configuration's tolerance.
if $?tight = 0
  option reltol=2e-3
end
tran 200p $&tstop 0 1n
set wr_singlescale
set wr_vecnames
wrdata q.txt v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xdut.xarray.xbit0.dl) v(xdut.xarray.xbit0.dlb)
rusage all > rusage.txt
.endc
