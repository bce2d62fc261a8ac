off-state leakage of sg13_lv devices and of one cell, ff, 1.2 V, 125 C

* Run from the project's root with the kit's .spiceinit in reach (make leakage). It is a sizing
* sweep outside sign-off, so it loads the fast corner itself.
.lib cornerMOSlv.lib mos_ff
.temp 125
.include cells/sram_cell.spice
.param supply=1.2

* NMOS AND PMOS, GATE AT SOURCE, 1.2 V ACROSS
.subckt off_pair DN DP VSS VDD
XN DN VSS VSS VSS sg13_lv_nmos w={width*1e-6} l={length*1e-6}
XP DP VDD VDD VDD sg13_lv_pmos w={width*1e-6} l={length*1e-6}
.ends off_pair
.param width=0.15 length=0.13
VDD VDD 0 {supply}
VDN DN 0 {supply}
VDP DP 0 0
XPAIR DN DP 0 VDD off_pair

* ONE CELL IN EACH STATE, BITLINES PRECHARGED, WORDLINE LOW
VWL WL 0 0
XCELL0 VDD VDD WL Q0 QB0 VDD GND0 GND0 sram_cell
VGND0 GND0 0 0
XCELL1 VDD VDD WL Q1 QB1 VDD GND1 GND1 sram_cell
VGND1 GND1 0 0
.ic v(Q0)=0 v(QB0)={supply} v(Q1)={supply} v(QB1)=0

.control
echo "length_um width_um nmos_na pmos_na"
foreach length 0.13 0.15 0.18 0.25 0.35 0.5 0.75 1.0
  foreach width 0.15 0.3 0.6 1.0
    alterparam length=$length
    alterparam width=$width
    reset
    op
    let nmos_na = -i(vdn) * 1e9
    let pmos_na = i(vdp) * 1e9
    echo "$length $width $&nmos_na $&pmos_na"
  end
end

* Each cell holds its state from .ic through a short transient.
tran 10p 2n
let cell_q0_na = i(vgnd0)[length(time) - 1] * 1e9
let cell_q1_na = i(vgnd1)[length(time) - 1] * 1e9
echo "cell_q0_na = $&cell_q0_na"
echo "cell_q1_na = $&cell_q1_na"
.endc
.end
