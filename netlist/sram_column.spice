.subckt sram_column DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N VDD VSS_CELL VSS

* CELLS
XC0 BL BLB WL0 Q0 QB0 VDD VSS_CELL VSS sram_cell
XC1 BL BLB WL1 Q1 QB1 VDD VSS_CELL VSS sram_cell
XC2 BL BLB WL2 Q2 QB2 VDD VSS_CELL VSS sram_cell
XC3 BL BLB WL3 Q3 QB3 VDD VSS_CELL VSS sram_cell
XC4 BL BLB WL4 Q4 QB4 VDD VSS_CELL VSS sram_cell
XC5 BL BLB WL5 Q5 QB5 VDD VSS_CELL VSS sram_cell
XC6 BL BLB WL6 Q6 QB6 VDD VSS_CELL VSS sram_cell
XC7 BL BLB WL7 Q7 QB7 VDD VSS_CELL VSS sram_cell
XC8 BL BLB WL8 Q8 QB8 VDD VSS_CELL VSS sram_cell
XC9 BL BLB WL9 Q9 QB9 VDD VSS_CELL VSS sram_cell
XC10 BL BLB WL10 Q10 QB10 VDD VSS_CELL VSS sram_cell
XC11 BL BLB WL11 Q11 QB11 VDD VSS_CELL VSS sram_cell
XC12 BL BLB WL12 Q12 QB12 VDD VSS_CELL VSS sram_cell
XC13 BL BLB WL13 Q13 QB13 VDD VSS_CELL VSS sram_cell
XC14 BL BLB WL14 Q14 QB14 VDD VSS_CELL VSS sram_cell
XC15 BL BLB WL15 Q15 QB15 VDD VSS_CELL VSS sram_cell

* PRECHARGE AND MUX
XPC BL BLB PCH_N VDD sram_precharge
XMUX BL BLB DL DLB SEL SEL_N VDD VSS sram_colmux
.ends sram_column
