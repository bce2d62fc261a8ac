.subckt sram_cell BL BLB WL Q QB VDD VSS_CELL VSS

* ACCESS
* 0.15/0.18: longer than minimum so the 30 mV dose drop of the access threshold leaves the cell ratio near 5.5
XMAQ BL WL Q VSS sg13_lv_nmos w=0.15u l=0.18u
XMAQB BLB WL QB VSS sg13_lv_nmos w=0.15u l=0.18u

* PULL-DOWN
* 0.6/0.13: cell ratio 5.5 over the access, holds 160 mV of read margin at 1.08 V after dose
XMDQ Q QB VSS_CELL VSS sg13_lv_nmos w=0.6u l=0.13u
XMDQB QB Q VSS_CELL VSS sg13_lv_nmos w=0.6u l=0.13u

* PULL-UP
* 0.15/0.3: weak load so a weak access device still writes, and a third of the minimum-length leakage
XMUQ Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.3u
XMUQB QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.3u
.ends sram_cell
