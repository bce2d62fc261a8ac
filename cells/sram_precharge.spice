.subckt sram_precharge BL BLB PCH_N VDD

* PRECHARGE
* 0.6/0.13: restores a 20 fF bitline from 0 V within the 4.5 ns precharge phase at ss
XMPBL BL PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMPBLB BLB PCH_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* EQUALIZE
* 0.3/0.13: shares charge between the lines, half the precharge width is enough
XMEQ BL PCH_N BLB VDD sg13_lv_pmos w=0.3u l=0.13u
.ends sram_precharge
