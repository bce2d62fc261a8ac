.subckt sram_sleep SLEEP VSS_CELL VDD VSS

* FOOTER GATE
* PMOS 0.3/1.0: off with the whole supply across it in sleep, so it is drawn long against that
* leakage. It still turns the footer on well within the wake cycle.
XMIN AWAKE SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMIP AWAKE SLEEP VDD VDD sg13_lv_pmos w=0.3u l=1.0u

* FOOTER
* 4.0/0.13: two cells read at once through one pair, 20 mV at about 80 uA
XMF VSS_CELL AWAKE VSS VSS sg13_lv_nmos w=4.0u l=0.13u
.ends sram_sleep
