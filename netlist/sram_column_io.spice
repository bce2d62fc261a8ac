.subckt sram_column_io DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D WE SAE Q VDD VSS_CELL VSS

XCOL DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N VDD VSS_CELL VSS sram_column
XWD DL DLB D WE PCH_N VDD VSS sram_write_driver
XSA DL DLB SAE Q VDD VSS sram_sense_amp

* WIRE LOAD
* From the capacitance-only extraction of the drawn column io: the data lines run down the write
* driver and the sense amplifier, and SAE and PCH_N reach every device of theirs inside it
CWDL DL VSS 11.5f
CWDLB DLB VSS 12.0f
CWSAE SAE VSS 16.6f
CWPCH PCH_N VSS 7.2f
CWQ Q VSS 4.9f
.ends sram_column_io
