.subckt sram_header SLEEP VDD VDD_PERI VSS

* HEADERS
* Fourteen 2.0/0.5 fingers, 28 um in all. At 0.5 um a PMOS leaks 1.55 nA/um with the supply
* across it at ff and 125 C, the lowest on-resistance for its leakage of the lengths swept. With
* eight, Q sagged out of its 10 % band after a read at ss, 1.08 V, 125 C after 100 krad, and with
* ten at ff, 1.32 V, 125 C.
XMH0 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH1 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH2 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH3 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH4 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH5 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH6 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH7 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH8 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH9 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH10 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH11 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH12 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMH13 VDD_PERI SLEEP VDD VDD sg13_lv_pmos w=2.0u l=0.5u

* RAIL DECOUPLING
* NMOS gate capacitance, 36 of 5.0/2.0 (360 um2, about 3.7 pF). The eight sense amplifiers fire
* within a few hundred ps, which the headers alone let pull the rail 200 mV down at ss_cold, and
* the latch and Q with it. The rail is at VSS in sleep, so this leaks nothing there. 2.0 um keeps
* the channel's RC well under the firing time.
XMD0 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD1 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD2 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD3 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD4 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD5 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD6 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD7 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD8 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD9 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD10 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD11 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD12 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD13 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD14 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD15 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD16 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD17 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD18 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD19 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD20 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD21 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD22 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD23 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD24 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD25 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD26 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD27 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD28 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD29 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD30 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD31 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD32 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD33 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD34 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
XMD35 VSS VDD_PERI VSS VSS sg13_lv_nmos w=5.0u l=2.0u
.ends sram_header
