.subckt sram_predecoder A0 A1 P0 P1 P2 P3 VDD VSS

* ADDRESS INVERTERS
XMA0N A0N A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA0P A0N A0 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMA1N A1N A1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMA1P A1N A1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u

* P0 = !A1 !A0
* NAND 0.6/0.13 per stacked NMOS and 0.3/0.13 PMOS, inverter drives four row-driver inputs.
* The inverter PMOS is 0.25 um long, since three of the four outputs hold it off in idle.
XM0N1 N0 A1N S0 VSS sg13_lv_nmos w=0.6u l=0.13u
XM0N2 S0 A0N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM0P1 N0 A1N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM0P2 N0 A0N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM0IN P0 N0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM0IP P0 N0 VDD VDD sg13_lv_pmos w=0.6u l=0.25u

* P1 = !A1 A0
XM1N1 N1 A1N S1 VSS sg13_lv_nmos w=0.6u l=0.13u
XM1N2 S1 A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM1P1 N1 A1N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM1P2 N1 A0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM1IN P1 N1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM1IP P1 N1 VDD VDD sg13_lv_pmos w=0.6u l=0.25u

* P2 = A1 !A0
XM2N1 N2 A1 S2 VSS sg13_lv_nmos w=0.6u l=0.13u
XM2N2 S2 A0N VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM2P1 N2 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM2P2 N2 A0N VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM2IN P2 N2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM2IP P2 N2 VDD VDD sg13_lv_pmos w=0.6u l=0.25u

* P3 = A1 A0
XM3N1 N3 A1 S3 VSS sg13_lv_nmos w=0.6u l=0.13u
XM3N2 S3 A0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM3P1 N3 A1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM3P2 N3 A0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XM3IN P3 N3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM3IP P3 N3 VDD VDD sg13_lv_pmos w=0.6u l=0.25u
.ends sram_predecoder
