.subckt sram_vss_clamp VSS_CELL SLEEP VDD VSS
* placeholder for integration only
XMC VSS_CELL VSS_CELL VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends sram_vss_clamp
