.subckt sram_sleep_array SLEEP VSS_CELL VDD CLAMP_VDD CLAMP_VSS VSS

* COLUMNS
XCOL0 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL1 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL2 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL3 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL4 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL5 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL6 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL7 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL8 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL9 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL10 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL11 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL12 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL13 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL14 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column
XCOL15 VDD VDD VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS VDD VDD VSS_CELL VSS sram_column

* FOOTERS
XSLEEP0 SLEEP VSS_CELL VDD VSS sram_sleep
XSLEEP1 SLEEP VSS_CELL VDD VSS sram_sleep
XSLEEP2 SLEEP VSS_CELL VDD VSS sram_sleep
XSLEEP3 SLEEP VSS_CELL VDD VSS sram_sleep
XSLEEP4 SLEEP VSS_CELL VDD VSS sram_sleep
XSLEEP5 SLEEP VSS_CELL VDD VSS sram_sleep
XSLEEP6 SLEEP VSS_CELL VDD VSS sram_sleep
XSLEEP7 SLEEP VSS_CELL VDD VSS sram_sleep

* CLAMP
XCLAMP VSS_CELL SLEEP CLAMP_VDD CLAMP_VSS sram_vss_clamp
.ends sram_sleep_array
