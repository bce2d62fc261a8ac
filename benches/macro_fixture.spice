* MACRO AND Q LOADS
XDUT A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 WE PCH_N WLE SAE SLP VDD 0 preserve_sram
VLOAD VLOAD 0 {vdd}
XL0 L0 Q0 VLOAD 0 sg13g2_buf_1
XL1 L1 Q1 VLOAD 0 sg13g2_buf_1
XL2 L2 Q2 VLOAD 0 sg13g2_buf_1
XL3 L3 Q3 VLOAD 0 sg13g2_buf_1
XL4 L4 Q4 VLOAD 0 sg13g2_buf_1
XL5 L5 Q5 VLOAD 0 sg13g2_buf_1
XL6 L6 Q6 VLOAD 0 sg13g2_buf_1
XL7 L7 Q7 VLOAD 0 sg13g2_buf_1
