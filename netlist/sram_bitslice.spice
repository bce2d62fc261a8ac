.subckt sram_bitslice WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D WE SAE Q VDD VSS

* The pair's sleep footer is not fitted, so the cells' ground is VSS.

* EVEN COLUMN, SELECTED WITH A0 LOW
XIO DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL_N SEL D WE SAE Q VDD VSS VSS sram_column_io

* ODD COLUMN
XODD DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N VDD VSS VSS sram_column

* WIRE LOAD
* 12 um of data line each side across the column pair and into the sense amplifier
CWDL DL VSS 2.4f
CWDLB DLB VSS 2.4f
.ends sram_bitslice
