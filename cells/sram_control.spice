.subckt sram_control A0 SLP PCH_N_IN WLE_IN SAE_IN WE_IN SEL SEL_N PCH_N WLE SAE WE SLEEP VDD VDD_PERI VSS

* COLUMN SELECT
* on VDD, since one of SEL and SEL_N stays high in sleep and a driver on the gated rail would feed
* that rail from the held node through its PMOS
* first stages 0.3/0.6 um, last stages 1.0/2.0 um for 16 mux branches of 1.2 um gate each.
* The select settles during precharge, so its later PMOS are 0.5 um long against the leakage of
* the one driver held low in sleep.
XMS1N A0N A0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS1P A0N A0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMS2N A0B A0N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMS2P A0B A0N VDD VDD sg13_lv_pmos w=0.6u l=0.5u
XMSEN SEL A0N VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMSEP SEL A0N VDD VDD sg13_lv_pmos w=2.0u l=0.5u
XMSNN SEL_N A0B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMSNP SEL_N A0B VDD VDD sg13_lv_pmos w=2.0u l=0.5u

* PRECHARGE PHASE
* NOR with SLP, so precharge is off in sleep and the bitlines float. On VDD, since PCH_N stays high
* in sleep.
* PMOS stack of 2.0/0.13 and 3.0/0.5. The SLP device is off in sleep with the whole supply across
* it, so it is the long one.
XMP1N PCH_B PCH_N_IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1S PCH_B SLP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMP1P PCH_B PCH_N_IN NP1 VDD sg13_lv_pmos w=2.0u l=0.13u
XMP1Q NP1 SLP VDD VDD sg13_lv_pmos w=3.0u l=0.5u
* last stage 2.0/4.0 um: 48 precharge gates and 8 driver stacks, about 0.4 pF with wire. The
* pull-down is two 4.0/0.13 in series, as fast as the single 2.0 um, and the lower one is off in
* sleep, where PCH_N is held high: the single device leaked about 12 nA at ff and 125 C.
XMP2N PCH_N PCH_B NP2 VSS sg13_lv_nmos w=4.0u l=0.13u
XMP2S NP2 SLP_B VSS VSS sg13_lv_nmos w=4.0u l=0.13u
XMP2P PCH_N PCH_B VDD VDD sg13_lv_pmos w=4.0u l=0.13u

* WORDLINE ENABLE
* The phase buffers of WLE, SAE and WE sit on the gated rail, and their outputs are held low in sleep.
* last stage 1.0/2.0 um; its pull-up is off while idle, so it is drawn at 0.25 um against that leakage
XMW1N WLE_B WLE_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMW1P WLE_B WLE_IN VDD_PERI VDD_PERI sg13_lv_pmos w=0.6u l=0.13u
XMW2N WLE WLE_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMW2P WLE WLE_B VDD_PERI VDD_PERI sg13_lv_pmos w=2.0u l=0.25u

* SENSE ENABLE
* SAE is held low in write cycles, so the sense amplifiers and the SAE line switch only in reads
* and Q keeps the last word read through a write. WE_IN settles at the start of the cycle, long
* before SAE_IN rises, so the gate cannot glitch.
* NAND2 with 1.0/0.13 NMOS in series and 1.0/0.13 PMOS: the first stage's former 0.5/1.0 inverter
* with the series pair doubled
XME1A SAE_B SAE_IN NE1 VSS sg13_lv_nmos w=1.0u l=0.13u
XME1B NE1 WE_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XME1P SAE_B SAE_IN VDD_PERI VDD_PERI sg13_lv_pmos w=1.0u l=0.13u
XME1Q SAE_B WE_B VDD_PERI VDD_PERI sg13_lv_pmos w=1.0u l=0.13u
* last stage 2.5/5.0 um: 8.5 fF of extracted SAE line and five gates in each column io, about
* 0.12 pF with the line across the odd columns. The PMOS stays 0.25 um long, since SAE is low in
* idle and in sleep.
XME2N SAE SAE_B VSS VSS sg13_lv_nmos w=2.5u l=0.13u
XME2P SAE SAE_B VDD_PERI VDD_PERI sg13_lv_pmos w=5.0u l=0.25u

* WRITE ENABLE
XMR1N WE_B WE_IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR1P WE_B WE_IN VDD_PERI VDD_PERI sg13_lv_pmos w=0.6u l=0.13u
XMR2N WE WE_B VSS VSS sg13_lv_nmos w=1.0u l=0.13u
XMR2P WE WE_B VDD_PERI VDD_PERI sg13_lv_pmos w=2.0u l=0.25u

* PHASE HOLDS
* 0.3/0.13: the outputs are already low in idle, so the holds only keep them there
XMWH WLE SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMEH SAE SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMRH WE SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SLEEP
* Always on. 0.3/0.6 then 0.4/1.2 um: the headers' gates, eight footer inverters and the hold
* devices, switched only at the slow edges of SLP in idle. The last NMOS is off in sleep with the
* supply across it, so it is the narrower one.
XMZ1N SLP_B SLP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMZ1P SLP_B SLP VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XMZ2N SLEEP SLP_B VSS VSS sg13_lv_nmos w=0.4u l=0.13u
XMZ2P SLEEP SLP_B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ends sram_control
