.subckt preserve_sram A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 WE PCH_N WLE SAE SLP VDD VSS

XCTL A0 SLP PCH_N WLE SAE WE SEL SEL_N PCH_I WLE_I SAE_I WE_I SLEEP VDD VDD_PERI VSS sram_control
XHDR SLEEP VDD VDD_PERI VSS sram_header
XARRAY A1 A2 A3 A4 WLE_I PCH_I SEL SEL_N D0 D1 D2 D3 D4 D5 D6 D7 WE_I SAE_I SLEEP Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 VDD VDD_PERI VSS sram_array

* WIRE LOAD
* 50 um across the 16 columns and 40 um down to the row drivers for each phase line
CWPCH PCH_I VSS 18f
CWSAE SAE_I VSS 10f
CWWE WE_I VSS 10f
CWSEL SEL VSS 10f
CWSELN SEL_N VSS 10f
* 100 um from each input pin to its first gate, across the drawn array or down the column io
CWINA0 A0 VSS 20f
CWINA1 A1 VSS 20f
CWINA2 A2 VSS 20f
CWINA3 A3 VSS 20f
CWINA4 A4 VSS 20f
CWIND0 D0 VSS 20f
CWIND1 D1 VSS 20f
CWIND2 D2 VSS 20f
CWIND3 D3 VSS 20f
CWIND4 D4 VSS 20f
CWIND5 D5 VSS 20f
CWIND6 D6 VSS 20f
CWIND7 D7 VSS 20f
CWINWE WE VSS 20f
CWINPCH_N PCH_N VSS 20f
CWINWLE WLE VSS 20f
CWINSAE SAE VSS 20f
CWINSLP SLP VSS 20f
* 130 um of gated rail across the column ios and 60 um up the row drivers
CWPERI VDD_PERI VSS 40f
.ends preserve_sram
