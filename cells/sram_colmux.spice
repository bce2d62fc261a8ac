.subckt sram_colmux BL BLB DL DLB SEL SEL_N VDD VSS

* BL BRANCH
* 0.6/0.13 NMOS: pulls the bitline to ground on a write through the 1 um driver stack
XMNBL BL SEL DL VSS sg13_lv_nmos w=0.6u l=0.13u
* 0.6/0.13 PMOS: passes the high level near the rail to the sense amplifier
XMPBL BL SEL_N DL VDD sg13_lv_pmos w=0.6u l=0.13u

* BLB BRANCH
XMNBLB BLB SEL DLB VSS sg13_lv_nmos w=0.6u l=0.13u
XMPBLB BLB SEL_N DLB VDD sg13_lv_pmos w=0.6u l=0.13u
.ends sram_colmux
