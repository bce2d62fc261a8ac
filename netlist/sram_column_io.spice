.subckt sram_column_io DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D WE SAE SLEEP Q VDD VDD_PERI VSS_CELL VSS

XCOL DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N VDD VSS_CELL VSS sram_column
XWD DL DLB D WE PCH_N VDD VDD_PERI VSS sram_write_driver
XSA DL DLB SAE SLEEP Q VDD_PERI VSS sram_sense_amp
.ends sram_column_io
