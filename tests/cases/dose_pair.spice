* two cells and a precharge pair for the dose tests

.subckt sram_cell BL BLB WL Q QB VDD VSS
XM1 Q QB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM2 QB Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM3 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XM4 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
* access devices
XM5 BL WL Q VSS sg13_lv_nmos
+ w=0.3u l=0.18u ad=0.1p as=0.1p pd=1.2u ps=1.2u $ longer access
XM6 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.18u ; same as XM5
C1 Q QB 0.2f
.ends sram_cell

.subckt sram_pair BL BLB WL0 WL1 PCH_N VDD VSS
xbit0 BL BLB WL0 q0 qb0 VDD VSS sram_cell
xbit1 BL BLB WL1 q1 qb1 VDD VSS sram_cell
XP1 BL PCH_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u m=2
XP2 BLB PCH_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends sram_pair
