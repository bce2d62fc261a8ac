.subckt sram_bitslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D WE SAE SLEEP Q VDD VDD_PERI VSS_CELL VSS

* EVEN COLUMN, SELECTED WITH A0 LOW
XIO DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL_N SEL D WE SAE SLEEP Q VDD VDD_PERI VSS_CELL VSS sram_column_io

* ODD COLUMN
XODD DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N VDD VSS_CELL VSS sram_column

* FOOTER OF THE PAIR
XSLP SLEEP VSS_CELL VDD VSS sram_sleep

* WIRE LOAD
* 7 um of data line each side from the odd column's mux across to the column io
CWDL DL VSS 1.4f
CWDLB DLB VSS 1.4f
* 10 um of VSS_CELL from the pair to the footer
CWVC VSS_CELL VSS 2f
.ends sram_bitslice
