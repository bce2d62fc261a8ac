.subckt sram_row_driver PA PB WLE SLEEP WL VDD VSS

* NAND3
* 0.9/0.13 per stacked NMOS: a stack of three pulls WLB down as fast as one 0.3 um device
XMNA WLB PA NA1 VSS sg13_lv_nmos w=0.9u l=0.13u
XMNB NA1 PB NA2 VSS sg13_lv_nmos w=0.9u l=0.13u
XMNE NA2 WLE VSS VSS sg13_lv_nmos w=0.9u l=0.13u
XMPA WLB PA VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPB WLB PB VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMPE WLB WLE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* WORDLINE INVERTER
* pull-up 1.2/0.3: 32 access gates and 40 um of wordline in 0.4 ns, and the long channel cuts the
* leakage of the only device that is off with the whole supply across it in idle
XMWP WL WLB VDD VDD sg13_lv_pmos w=1.2u l=0.3u
* pull-down 0.4/0.13: releases the wordline at the end of WLE
XMWN WL WLB VSS VSS sg13_lv_nmos w=0.4u l=0.13u

* SLEEP HOLD
* The driver sits on the gated rail, so the wordline is held at VSS in sleep. 0.15/0.13 is enough,
* since nothing drives the wordline up once the rail has collapsed.
XMWH WL SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends sram_row_driver
