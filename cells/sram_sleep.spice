.subckt sram_sleep SLEEP VSS_CELL VDD VSS

* FOOTER GATE
XMIN AWAKE SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMIP AWAKE SLEEP VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* FOOTER
* 4.0/0.13: two cells read at once through one pair, 20 mV at about 80 uA
XMF VSS_CELL AWAKE VSS VSS sg13_lv_nmos w=4.0u l=0.13u
.ends sram_sleep
