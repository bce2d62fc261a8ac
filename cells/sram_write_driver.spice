.subckt sram_write_driver DL DLB D WE PCH_N VDD VDD_PERI VSS

* DATA INVERTER
XMDN DN D VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* 0.6/0.25 PMOS: D settles by 4.5 ns, and the long channel cuts the leakage while D is high
XMDP DN D VDD_PERI VDD_PERI sg13_lv_pmos w=0.6u l=0.25u

* DL PULL-DOWN (WRITES 0)
* 1.0/0.13 stack of three: moves DL, the mux and 20 fF of bitline below the cell trip point in 0.4 ns at ss
XMLW DL WE NL1 VSS sg13_lv_nmos w=1.0u l=0.13u
XMLP NL1 PCH_N NL2 VSS sg13_lv_nmos w=1.0u l=0.13u
XMLD NL2 DN VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* DLB PULL-DOWN (WRITES 1)
XMRW DLB WE NR1 VSS sg13_lv_nmos w=1.0u l=0.13u
XMRP NR1 PCH_N NR2 VSS sg13_lv_nmos w=1.0u l=0.13u
XMRD NR2 D VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* HIGH-SIDE KEEPER
* 0.15/0.13: holds the undriven line against cell and dose leakage, too weak to fight the stack.
* The keepers stay on VDD, since a drain junction on the gated rail would drain the floating
* bitlines in sleep and let every precharge device leak with the whole supply across it.
XMKL DL DLB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMKR DLB DL VDD VDD sg13_lv_pmos w=0.15u l=0.13u
.ends sram_write_driver
