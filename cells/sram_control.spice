.subckt sram_control A0 PCH_N_IN WLE_IN SAE_IN WE_IN SEL SEL_N PCH_N WLE SAE WE VDD VSS

* COLUMN SELECT
* first stages 0.3/0.6 um, last stages 1.0/2.0 um for 16 mux branches of 1.2 um gate each
XMS1N A0N A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1P A0N A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMS2N A0B A0N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2P A0B A0N VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMSEN SEL A0N VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMSEP SEL A0N VDD VDD sg13_lv_pmos w=2.0u l=0.13u
XMSNN SEL_N A0B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMSNP SEL_N A0B VDD VDD sg13_lv_pmos w=2.0u l=0.13u

* PRECHARGE PHASE
* last stage 2.0/4.0 um: 48 precharge gates and 8 driver stacks, about 0.4 pF with wire
XMP1N PCH_B PCH_N_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1P PCH_B PCH_N_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMP2N PCH_N PCH_B VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XMP2P PCH_N PCH_B VDD VDD sg13_lv_pmos w=4.0u l=0.13u

* WORDLINE ENABLE
* last stage 1.0/2.0 um; its pull-up is off while idle, so it is drawn at 0.18 um to halve that leakage
XMW1N WLE_B WLE_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMW1P WLE_B WLE_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMW2N WLE WLE_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMW2P WLE WLE_B VDD VDD sg13_lv_pmos w=2.0u l=0.18u

* SENSE ENABLE
* last stage 2.0/4.0 um: eight 2 um tails and 32 reset gates
XME1N SAE_B SAE_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XME1P SAE_B SAE_IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XME2N SAE SAE_B VSS VSS sg13_lv_nmos w=2.0u l=0.13u
XME2P SAE SAE_B VDD VDD sg13_lv_pmos w=4.0u l=0.18u

* WRITE ENABLE
XMR1N WE_B WE_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR1P WE_B WE_IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMR2N WE WE_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMR2P WE WE_B VDD VDD sg13_lv_pmos w=2.0u l=0.18u
.ends sram_control
