sense amplifier input offset by bisection, one mismatch sample a run

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vcm={vdd - 0.1}

* SUPPLIES
VSUP VDD 0 {vdd}
VLOAD VLOAD 0 {vdd}

* DATA LINES
* The trial split is altered between runs. A -200 mV step on DL until 3.7 ns fires the amplifier
* the other way first, so every trial starts from Q low whatever the last one left.
VCM CM 0 {vcm}
VSPLITL SPLITL CM DC 0
VPRESET DLS SPLITL PWL(0 -0.2 3.7n -0.2 3.8n 0)
VSPLITR DLBS CM DC 0
RDL DLS DL 200
RDLB DLBS DLB 200
CDL DL 0 25f
CDLB DLB 0 25f

* SENSE ENABLE
* Preset fire at 1 ns, trial fire at 5 ns. Each stays high for 2.4 ns, since a split within a
* fraction of a mV of the offset takes well over 1 ns to resolve at ss_cold.
VSAE SAES 0 PULSE(0 {vdd} 1n 0.1n 0.1n 2.4n 4n)
RSAE SAES SAE 200

XDUT DL DLB SAE 0 Q VDD 0 sram_sense_amp

* Q LOAD
XLOAD LQ Q VLOAD 0 sg13g2_buf_1

.control
save q vdd
* Every trial holds its step to 25 ps, which moved no offset by more than 0.1 mV from 5 ps steps.
let low = -0.1
let high = 0.1
let resolved = 1
* ngspice rejects a vector first set inside an if block, so these start here.
let split = 0
let half = 0
let opposite = 0

* ENDS OF THE RANGE
alter vsplitl dc = 0.05
alter vsplitr dc = -0.05
tran 5p 7.4n 0 25p
let last = length(v(q)) - 1
if v(q)[last] < v(vdd)[last] / 2
  let resolved = 0
end
alter vsplitl dc = -0.05
alter vsplitr dc = 0.05
tran 5p 7.4n 0 25p
let last = length(v(q)) - 1
if v(q)[last] > v(vdd)[last] / 2
  let resolved = 0
end

* BISECTION
* Eleven halvings of 200 mV leave a 0.1 mV bracket.
if resolved
  repeat 11
    let split = (low + high) / 2
    let half = split / 2
    let opposite = -half
    alter vsplitl dc = $&half
    alter vsplitr dc = $&opposite
    tran 5p 7.4n 0 25p
    let last = length(v(q)) - 1
    if v(q)[last] > v(vdd)[last] / 2
      let high = split
    else
      let low = split
    end
  end
  let offset_mv = 1000 * (low + high) / 2
  print offset_mv
else
  echo "Error: the sense amplifier does not read a 100 mV split both ways"
end
rusage all > rusage.txt
.endc

.end
