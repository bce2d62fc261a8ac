.subckt sram_array A1 A2 A3 A4 WLE PCH_N SEL SEL_N D0 D1 D2 D3 D4 D5 D6 D7 WE SAE SLEEP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VDD_PERI VSS

* PREDECODE
XPL A1 A2 P0 P1 P2 P3 VDD_PERI VSS sram_predecoder
XPH A3 A4 P4 P5 P6 P7 VDD_PERI VSS sram_predecoder

* ROW DRIVERS
XRD0 P0 P4 WLE SLEEP WL0 VDD_PERI VSS sram_row_driver
XRD1 P1 P4 WLE SLEEP WL1 VDD_PERI VSS sram_row_driver
XRD2 P2 P4 WLE SLEEP WL2 VDD_PERI VSS sram_row_driver
XRD3 P3 P4 WLE SLEEP WL3 VDD_PERI VSS sram_row_driver
XRD4 P0 P5 WLE SLEEP WL4 VDD_PERI VSS sram_row_driver
XRD5 P1 P5 WLE SLEEP WL5 VDD_PERI VSS sram_row_driver
XRD6 P2 P5 WLE SLEEP WL6 VDD_PERI VSS sram_row_driver
XRD7 P3 P5 WLE SLEEP WL7 VDD_PERI VSS sram_row_driver
XRD8 P0 P6 WLE SLEEP WL8 VDD_PERI VSS sram_row_driver
XRD9 P1 P6 WLE SLEEP WL9 VDD_PERI VSS sram_row_driver
XRD10 P2 P6 WLE SLEEP WL10 VDD_PERI VSS sram_row_driver
XRD11 P3 P6 WLE SLEEP WL11 VDD_PERI VSS sram_row_driver
XRD12 P0 P7 WLE SLEEP WL12 VDD_PERI VSS sram_row_driver
XRD13 P1 P7 WLE SLEEP WL13 VDD_PERI VSS sram_row_driver
XRD14 P2 P7 WLE SLEEP WL14 VDD_PERI VSS sram_row_driver
XRD15 P3 P7 WLE SLEEP WL15 VDD_PERI VSS sram_row_driver

* BIT SLICES
XBIT0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D0 WE SAE SLEEP Q0 VDD VDD_PERI VSS_CELL VSS sram_bitslice
XBIT1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D1 WE SAE SLEEP Q1 VDD VDD_PERI VSS_CELL VSS sram_bitslice
XBIT2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D2 WE SAE SLEEP Q2 VDD VDD_PERI VSS_CELL VSS sram_bitslice
XBIT3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D3 WE SAE SLEEP Q3 VDD VDD_PERI VSS_CELL VSS sram_bitslice
XBIT4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D4 WE SAE SLEEP Q4 VDD VDD_PERI VSS_CELL VSS sram_bitslice
XBIT5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D5 WE SAE SLEEP Q5 VDD VDD_PERI VSS_CELL VSS sram_bitslice
XBIT6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D6 WE SAE SLEEP Q6 VDD VDD_PERI VSS_CELL VSS sram_bitslice
XBIT7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N D7 WE SAE SLEEP Q7 VDD VDD_PERI VSS_CELL VSS sram_bitslice

* CELL GROUND
* The eight pairs share one VSS_CELL, so one clamp and its bias serve the array.
XCLAMP VSS_CELL SLEEP VDD VSS sram_vss_clamp

* WIRE LOAD
* 1.3 fF of wordline in each of the 16 drawn columns (extraction) and 10 um to the row driver
CWWL0 WL0 VSS 23f
CWWL1 WL1 VSS 23f
CWWL2 WL2 VSS 23f
CWWL3 WL3 VSS 23f
CWWL4 WL4 VSS 23f
CWWL5 WL5 VSS 23f
CWWL6 WL6 VSS 23f
CWWL7 WL7 VSS 23f
CWWL8 WL8 VSS 23f
CWWL9 WL9 VSS 23f
CWWL10 WL10 VSS 23f
CWWL11 WL11 VSS 23f
CWWL12 WL12 VSS 23f
CWWL13 WL13 VSS 23f
CWWL14 WL14 VSS 23f
CWWL15 WL15 VSS 23f
* 42 um of predecode line along 16 rows
CWP0 P0 VSS 8.4f
CWP1 P1 VSS 8.4f
CWP2 P2 VSS 8.4f
CWP3 P3 VSS 8.4f
CWP4 P4 VSS 8.4f
CWP5 P5 VSS 8.4f
CWP6 P6 VSS 8.4f
CWP7 P7 VSS 8.4f
* 50 um of SLEEP across the eight footers
CWSLEEP SLEEP VSS 10f
* 42 um of WLE along the row drivers
CWWLE WLE VSS 8.4f
* 130 um of VSS_CELL joining the eight pairs beside the column ios
CWVSSC VSS_CELL VSS 26f
.ends sram_array
