* SUPPLY
VSUP SUP 0 {vdd}
RSUP SUP VDD 1
VCLAMP CLAMP_VDD VDD 0
VSINK CLAMP_VSS 0 0

* SLEEP
* The array idles awake for 100 ns with the footers on, so the clamp is entered from its awake state.
VSLP SLP 0 PWL(0 0 100n 0 100.1n {vdd})
RSLP SLP SLEEP 200

* ARRAY
XLOAD SLEEP VSS_CELL VDD CLAMP_VDD CLAMP_VSS 0 sram_sleep_array

* CHECKERBOARD
.ic v(xload.xcol0.q0)={vdd} v(xload.xcol0.qb0)=0
.ic v(xload.xcol0.q1)=0 v(xload.xcol0.qb1)={vdd}
.ic v(xload.xcol0.q2)={vdd} v(xload.xcol0.qb2)=0
.ic v(xload.xcol0.q3)=0 v(xload.xcol0.qb3)={vdd}
.ic v(xload.xcol0.q4)={vdd} v(xload.xcol0.qb4)=0
.ic v(xload.xcol0.q5)=0 v(xload.xcol0.qb5)={vdd}
.ic v(xload.xcol0.q6)={vdd} v(xload.xcol0.qb6)=0
.ic v(xload.xcol0.q7)=0 v(xload.xcol0.qb7)={vdd}
.ic v(xload.xcol0.q8)={vdd} v(xload.xcol0.qb8)=0
.ic v(xload.xcol0.q9)=0 v(xload.xcol0.qb9)={vdd}
.ic v(xload.xcol0.q10)={vdd} v(xload.xcol0.qb10)=0
.ic v(xload.xcol0.q11)=0 v(xload.xcol0.qb11)={vdd}
.ic v(xload.xcol0.q12)={vdd} v(xload.xcol0.qb12)=0
.ic v(xload.xcol0.q13)=0 v(xload.xcol0.qb13)={vdd}
.ic v(xload.xcol0.q14)={vdd} v(xload.xcol0.qb14)=0
.ic v(xload.xcol0.q15)=0 v(xload.xcol0.qb15)={vdd}
.ic v(xload.xcol1.q0)=0 v(xload.xcol1.qb0)={vdd}
.ic v(xload.xcol1.q1)={vdd} v(xload.xcol1.qb1)=0
.ic v(xload.xcol1.q2)=0 v(xload.xcol1.qb2)={vdd}
.ic v(xload.xcol1.q3)={vdd} v(xload.xcol1.qb3)=0
.ic v(xload.xcol1.q4)=0 v(xload.xcol1.qb4)={vdd}
.ic v(xload.xcol1.q5)={vdd} v(xload.xcol1.qb5)=0
.ic v(xload.xcol1.q6)=0 v(xload.xcol1.qb6)={vdd}
.ic v(xload.xcol1.q7)={vdd} v(xload.xcol1.qb7)=0
.ic v(xload.xcol1.q8)=0 v(xload.xcol1.qb8)={vdd}
.ic v(xload.xcol1.q9)={vdd} v(xload.xcol1.qb9)=0
.ic v(xload.xcol1.q10)=0 v(xload.xcol1.qb10)={vdd}
.ic v(xload.xcol1.q11)={vdd} v(xload.xcol1.qb11)=0
.ic v(xload.xcol1.q12)=0 v(xload.xcol1.qb12)={vdd}
.ic v(xload.xcol1.q13)={vdd} v(xload.xcol1.qb13)=0
.ic v(xload.xcol1.q14)=0 v(xload.xcol1.qb14)={vdd}
.ic v(xload.xcol1.q15)={vdd} v(xload.xcol1.qb15)=0
.ic v(xload.xcol2.q0)={vdd} v(xload.xcol2.qb0)=0
.ic v(xload.xcol2.q1)=0 v(xload.xcol2.qb1)={vdd}
.ic v(xload.xcol2.q2)={vdd} v(xload.xcol2.qb2)=0
.ic v(xload.xcol2.q3)=0 v(xload.xcol2.qb3)={vdd}
.ic v(xload.xcol2.q4)={vdd} v(xload.xcol2.qb4)=0
.ic v(xload.xcol2.q5)=0 v(xload.xcol2.qb5)={vdd}
.ic v(xload.xcol2.q6)={vdd} v(xload.xcol2.qb6)=0
.ic v(xload.xcol2.q7)=0 v(xload.xcol2.qb7)={vdd}
.ic v(xload.xcol2.q8)={vdd} v(xload.xcol2.qb8)=0
.ic v(xload.xcol2.q9)=0 v(xload.xcol2.qb9)={vdd}
.ic v(xload.xcol2.q10)={vdd} v(xload.xcol2.qb10)=0
.ic v(xload.xcol2.q11)=0 v(xload.xcol2.qb11)={vdd}
.ic v(xload.xcol2.q12)={vdd} v(xload.xcol2.qb12)=0
.ic v(xload.xcol2.q13)=0 v(xload.xcol2.qb13)={vdd}
.ic v(xload.xcol2.q14)={vdd} v(xload.xcol2.qb14)=0
.ic v(xload.xcol2.q15)=0 v(xload.xcol2.qb15)={vdd}
.ic v(xload.xcol3.q0)=0 v(xload.xcol3.qb0)={vdd}
.ic v(xload.xcol3.q1)={vdd} v(xload.xcol3.qb1)=0
.ic v(xload.xcol3.q2)=0 v(xload.xcol3.qb2)={vdd}
.ic v(xload.xcol3.q3)={vdd} v(xload.xcol3.qb3)=0
.ic v(xload.xcol3.q4)=0 v(xload.xcol3.qb4)={vdd}
.ic v(xload.xcol3.q5)={vdd} v(xload.xcol3.qb5)=0
.ic v(xload.xcol3.q6)=0 v(xload.xcol3.qb6)={vdd}
.ic v(xload.xcol3.q7)={vdd} v(xload.xcol3.qb7)=0
.ic v(xload.xcol3.q8)=0 v(xload.xcol3.qb8)={vdd}
.ic v(xload.xcol3.q9)={vdd} v(xload.xcol3.qb9)=0
.ic v(xload.xcol3.q10)=0 v(xload.xcol3.qb10)={vdd}
.ic v(xload.xcol3.q11)={vdd} v(xload.xcol3.qb11)=0
.ic v(xload.xcol3.q12)=0 v(xload.xcol3.qb12)={vdd}
.ic v(xload.xcol3.q13)={vdd} v(xload.xcol3.qb13)=0
.ic v(xload.xcol3.q14)=0 v(xload.xcol3.qb14)={vdd}
.ic v(xload.xcol3.q15)={vdd} v(xload.xcol3.qb15)=0
.ic v(xload.xcol4.q0)={vdd} v(xload.xcol4.qb0)=0
.ic v(xload.xcol4.q1)=0 v(xload.xcol4.qb1)={vdd}
.ic v(xload.xcol4.q2)={vdd} v(xload.xcol4.qb2)=0
.ic v(xload.xcol4.q3)=0 v(xload.xcol4.qb3)={vdd}
.ic v(xload.xcol4.q4)={vdd} v(xload.xcol4.qb4)=0
.ic v(xload.xcol4.q5)=0 v(xload.xcol4.qb5)={vdd}
.ic v(xload.xcol4.q6)={vdd} v(xload.xcol4.qb6)=0
.ic v(xload.xcol4.q7)=0 v(xload.xcol4.qb7)={vdd}
.ic v(xload.xcol4.q8)={vdd} v(xload.xcol4.qb8)=0
.ic v(xload.xcol4.q9)=0 v(xload.xcol4.qb9)={vdd}
.ic v(xload.xcol4.q10)={vdd} v(xload.xcol4.qb10)=0
.ic v(xload.xcol4.q11)=0 v(xload.xcol4.qb11)={vdd}
.ic v(xload.xcol4.q12)={vdd} v(xload.xcol4.qb12)=0
.ic v(xload.xcol4.q13)=0 v(xload.xcol4.qb13)={vdd}
.ic v(xload.xcol4.q14)={vdd} v(xload.xcol4.qb14)=0
.ic v(xload.xcol4.q15)=0 v(xload.xcol4.qb15)={vdd}
.ic v(xload.xcol5.q0)=0 v(xload.xcol5.qb0)={vdd}
.ic v(xload.xcol5.q1)={vdd} v(xload.xcol5.qb1)=0
.ic v(xload.xcol5.q2)=0 v(xload.xcol5.qb2)={vdd}
.ic v(xload.xcol5.q3)={vdd} v(xload.xcol5.qb3)=0
.ic v(xload.xcol5.q4)=0 v(xload.xcol5.qb4)={vdd}
.ic v(xload.xcol5.q5)={vdd} v(xload.xcol5.qb5)=0
.ic v(xload.xcol5.q6)=0 v(xload.xcol5.qb6)={vdd}
.ic v(xload.xcol5.q7)={vdd} v(xload.xcol5.qb7)=0
.ic v(xload.xcol5.q8)=0 v(xload.xcol5.qb8)={vdd}
.ic v(xload.xcol5.q9)={vdd} v(xload.xcol5.qb9)=0
.ic v(xload.xcol5.q10)=0 v(xload.xcol5.qb10)={vdd}
.ic v(xload.xcol5.q11)={vdd} v(xload.xcol5.qb11)=0
.ic v(xload.xcol5.q12)=0 v(xload.xcol5.qb12)={vdd}
.ic v(xload.xcol5.q13)={vdd} v(xload.xcol5.qb13)=0
.ic v(xload.xcol5.q14)=0 v(xload.xcol5.qb14)={vdd}
.ic v(xload.xcol5.q15)={vdd} v(xload.xcol5.qb15)=0
.ic v(xload.xcol6.q0)={vdd} v(xload.xcol6.qb0)=0
.ic v(xload.xcol6.q1)=0 v(xload.xcol6.qb1)={vdd}
.ic v(xload.xcol6.q2)={vdd} v(xload.xcol6.qb2)=0
.ic v(xload.xcol6.q3)=0 v(xload.xcol6.qb3)={vdd}
.ic v(xload.xcol6.q4)={vdd} v(xload.xcol6.qb4)=0
.ic v(xload.xcol6.q5)=0 v(xload.xcol6.qb5)={vdd}
.ic v(xload.xcol6.q6)={vdd} v(xload.xcol6.qb6)=0
.ic v(xload.xcol6.q7)=0 v(xload.xcol6.qb7)={vdd}
.ic v(xload.xcol6.q8)={vdd} v(xload.xcol6.qb8)=0
.ic v(xload.xcol6.q9)=0 v(xload.xcol6.qb9)={vdd}
.ic v(xload.xcol6.q10)={vdd} v(xload.xcol6.qb10)=0
.ic v(xload.xcol6.q11)=0 v(xload.xcol6.qb11)={vdd}
.ic v(xload.xcol6.q12)={vdd} v(xload.xcol6.qb12)=0
.ic v(xload.xcol6.q13)=0 v(xload.xcol6.qb13)={vdd}
.ic v(xload.xcol6.q14)={vdd} v(xload.xcol6.qb14)=0
.ic v(xload.xcol6.q15)=0 v(xload.xcol6.qb15)={vdd}
.ic v(xload.xcol7.q0)=0 v(xload.xcol7.qb0)={vdd}
.ic v(xload.xcol7.q1)={vdd} v(xload.xcol7.qb1)=0
.ic v(xload.xcol7.q2)=0 v(xload.xcol7.qb2)={vdd}
.ic v(xload.xcol7.q3)={vdd} v(xload.xcol7.qb3)=0
.ic v(xload.xcol7.q4)=0 v(xload.xcol7.qb4)={vdd}
.ic v(xload.xcol7.q5)={vdd} v(xload.xcol7.qb5)=0
.ic v(xload.xcol7.q6)=0 v(xload.xcol7.qb6)={vdd}
.ic v(xload.xcol7.q7)={vdd} v(xload.xcol7.qb7)=0
.ic v(xload.xcol7.q8)=0 v(xload.xcol7.qb8)={vdd}
.ic v(xload.xcol7.q9)={vdd} v(xload.xcol7.qb9)=0
.ic v(xload.xcol7.q10)=0 v(xload.xcol7.qb10)={vdd}
.ic v(xload.xcol7.q11)={vdd} v(xload.xcol7.qb11)=0
.ic v(xload.xcol7.q12)=0 v(xload.xcol7.qb12)={vdd}
.ic v(xload.xcol7.q13)={vdd} v(xload.xcol7.qb13)=0
.ic v(xload.xcol7.q14)=0 v(xload.xcol7.qb14)={vdd}
.ic v(xload.xcol7.q15)={vdd} v(xload.xcol7.qb15)=0
.ic v(xload.xcol8.q0)={vdd} v(xload.xcol8.qb0)=0
.ic v(xload.xcol8.q1)=0 v(xload.xcol8.qb1)={vdd}
.ic v(xload.xcol8.q2)={vdd} v(xload.xcol8.qb2)=0
.ic v(xload.xcol8.q3)=0 v(xload.xcol8.qb3)={vdd}
.ic v(xload.xcol8.q4)={vdd} v(xload.xcol8.qb4)=0
.ic v(xload.xcol8.q5)=0 v(xload.xcol8.qb5)={vdd}
.ic v(xload.xcol8.q6)={vdd} v(xload.xcol8.qb6)=0
.ic v(xload.xcol8.q7)=0 v(xload.xcol8.qb7)={vdd}
.ic v(xload.xcol8.q8)={vdd} v(xload.xcol8.qb8)=0
.ic v(xload.xcol8.q9)=0 v(xload.xcol8.qb9)={vdd}
.ic v(xload.xcol8.q10)={vdd} v(xload.xcol8.qb10)=0
.ic v(xload.xcol8.q11)=0 v(xload.xcol8.qb11)={vdd}
.ic v(xload.xcol8.q12)={vdd} v(xload.xcol8.qb12)=0
.ic v(xload.xcol8.q13)=0 v(xload.xcol8.qb13)={vdd}
.ic v(xload.xcol8.q14)={vdd} v(xload.xcol8.qb14)=0
.ic v(xload.xcol8.q15)=0 v(xload.xcol8.qb15)={vdd}
.ic v(xload.xcol9.q0)=0 v(xload.xcol9.qb0)={vdd}
.ic v(xload.xcol9.q1)={vdd} v(xload.xcol9.qb1)=0
.ic v(xload.xcol9.q2)=0 v(xload.xcol9.qb2)={vdd}
.ic v(xload.xcol9.q3)={vdd} v(xload.xcol9.qb3)=0
.ic v(xload.xcol9.q4)=0 v(xload.xcol9.qb4)={vdd}
.ic v(xload.xcol9.q5)={vdd} v(xload.xcol9.qb5)=0
.ic v(xload.xcol9.q6)=0 v(xload.xcol9.qb6)={vdd}
.ic v(xload.xcol9.q7)={vdd} v(xload.xcol9.qb7)=0
.ic v(xload.xcol9.q8)=0 v(xload.xcol9.qb8)={vdd}
.ic v(xload.xcol9.q9)={vdd} v(xload.xcol9.qb9)=0
.ic v(xload.xcol9.q10)=0 v(xload.xcol9.qb10)={vdd}
.ic v(xload.xcol9.q11)={vdd} v(xload.xcol9.qb11)=0
.ic v(xload.xcol9.q12)=0 v(xload.xcol9.qb12)={vdd}
.ic v(xload.xcol9.q13)={vdd} v(xload.xcol9.qb13)=0
.ic v(xload.xcol9.q14)=0 v(xload.xcol9.qb14)={vdd}
.ic v(xload.xcol9.q15)={vdd} v(xload.xcol9.qb15)=0
.ic v(xload.xcol10.q0)={vdd} v(xload.xcol10.qb0)=0
.ic v(xload.xcol10.q1)=0 v(xload.xcol10.qb1)={vdd}
.ic v(xload.xcol10.q2)={vdd} v(xload.xcol10.qb2)=0
.ic v(xload.xcol10.q3)=0 v(xload.xcol10.qb3)={vdd}
.ic v(xload.xcol10.q4)={vdd} v(xload.xcol10.qb4)=0
.ic v(xload.xcol10.q5)=0 v(xload.xcol10.qb5)={vdd}
.ic v(xload.xcol10.q6)={vdd} v(xload.xcol10.qb6)=0
.ic v(xload.xcol10.q7)=0 v(xload.xcol10.qb7)={vdd}
.ic v(xload.xcol10.q8)={vdd} v(xload.xcol10.qb8)=0
.ic v(xload.xcol10.q9)=0 v(xload.xcol10.qb9)={vdd}
.ic v(xload.xcol10.q10)={vdd} v(xload.xcol10.qb10)=0
.ic v(xload.xcol10.q11)=0 v(xload.xcol10.qb11)={vdd}
.ic v(xload.xcol10.q12)={vdd} v(xload.xcol10.qb12)=0
.ic v(xload.xcol10.q13)=0 v(xload.xcol10.qb13)={vdd}
.ic v(xload.xcol10.q14)={vdd} v(xload.xcol10.qb14)=0
.ic v(xload.xcol10.q15)=0 v(xload.xcol10.qb15)={vdd}
.ic v(xload.xcol11.q0)=0 v(xload.xcol11.qb0)={vdd}
.ic v(xload.xcol11.q1)={vdd} v(xload.xcol11.qb1)=0
.ic v(xload.xcol11.q2)=0 v(xload.xcol11.qb2)={vdd}
.ic v(xload.xcol11.q3)={vdd} v(xload.xcol11.qb3)=0
.ic v(xload.xcol11.q4)=0 v(xload.xcol11.qb4)={vdd}
.ic v(xload.xcol11.q5)={vdd} v(xload.xcol11.qb5)=0
.ic v(xload.xcol11.q6)=0 v(xload.xcol11.qb6)={vdd}
.ic v(xload.xcol11.q7)={vdd} v(xload.xcol11.qb7)=0
.ic v(xload.xcol11.q8)=0 v(xload.xcol11.qb8)={vdd}
.ic v(xload.xcol11.q9)={vdd} v(xload.xcol11.qb9)=0
.ic v(xload.xcol11.q10)=0 v(xload.xcol11.qb10)={vdd}
.ic v(xload.xcol11.q11)={vdd} v(xload.xcol11.qb11)=0
.ic v(xload.xcol11.q12)=0 v(xload.xcol11.qb12)={vdd}
.ic v(xload.xcol11.q13)={vdd} v(xload.xcol11.qb13)=0
.ic v(xload.xcol11.q14)=0 v(xload.xcol11.qb14)={vdd}
.ic v(xload.xcol11.q15)={vdd} v(xload.xcol11.qb15)=0
.ic v(xload.xcol12.q0)={vdd} v(xload.xcol12.qb0)=0
.ic v(xload.xcol12.q1)=0 v(xload.xcol12.qb1)={vdd}
.ic v(xload.xcol12.q2)={vdd} v(xload.xcol12.qb2)=0
.ic v(xload.xcol12.q3)=0 v(xload.xcol12.qb3)={vdd}
.ic v(xload.xcol12.q4)={vdd} v(xload.xcol12.qb4)=0
.ic v(xload.xcol12.q5)=0 v(xload.xcol12.qb5)={vdd}
.ic v(xload.xcol12.q6)={vdd} v(xload.xcol12.qb6)=0
.ic v(xload.xcol12.q7)=0 v(xload.xcol12.qb7)={vdd}
.ic v(xload.xcol12.q8)={vdd} v(xload.xcol12.qb8)=0
.ic v(xload.xcol12.q9)=0 v(xload.xcol12.qb9)={vdd}
.ic v(xload.xcol12.q10)={vdd} v(xload.xcol12.qb10)=0
.ic v(xload.xcol12.q11)=0 v(xload.xcol12.qb11)={vdd}
.ic v(xload.xcol12.q12)={vdd} v(xload.xcol12.qb12)=0
.ic v(xload.xcol12.q13)=0 v(xload.xcol12.qb13)={vdd}
.ic v(xload.xcol12.q14)={vdd} v(xload.xcol12.qb14)=0
.ic v(xload.xcol12.q15)=0 v(xload.xcol12.qb15)={vdd}
.ic v(xload.xcol13.q0)=0 v(xload.xcol13.qb0)={vdd}
.ic v(xload.xcol13.q1)={vdd} v(xload.xcol13.qb1)=0
.ic v(xload.xcol13.q2)=0 v(xload.xcol13.qb2)={vdd}
.ic v(xload.xcol13.q3)={vdd} v(xload.xcol13.qb3)=0
.ic v(xload.xcol13.q4)=0 v(xload.xcol13.qb4)={vdd}
.ic v(xload.xcol13.q5)={vdd} v(xload.xcol13.qb5)=0
.ic v(xload.xcol13.q6)=0 v(xload.xcol13.qb6)={vdd}
.ic v(xload.xcol13.q7)={vdd} v(xload.xcol13.qb7)=0
.ic v(xload.xcol13.q8)=0 v(xload.xcol13.qb8)={vdd}
.ic v(xload.xcol13.q9)={vdd} v(xload.xcol13.qb9)=0
.ic v(xload.xcol13.q10)=0 v(xload.xcol13.qb10)={vdd}
.ic v(xload.xcol13.q11)={vdd} v(xload.xcol13.qb11)=0
.ic v(xload.xcol13.q12)=0 v(xload.xcol13.qb12)={vdd}
.ic v(xload.xcol13.q13)={vdd} v(xload.xcol13.qb13)=0
.ic v(xload.xcol13.q14)=0 v(xload.xcol13.qb14)={vdd}
.ic v(xload.xcol13.q15)={vdd} v(xload.xcol13.qb15)=0
.ic v(xload.xcol14.q0)={vdd} v(xload.xcol14.qb0)=0
.ic v(xload.xcol14.q1)=0 v(xload.xcol14.qb1)={vdd}
.ic v(xload.xcol14.q2)={vdd} v(xload.xcol14.qb2)=0
.ic v(xload.xcol14.q3)=0 v(xload.xcol14.qb3)={vdd}
.ic v(xload.xcol14.q4)={vdd} v(xload.xcol14.qb4)=0
.ic v(xload.xcol14.q5)=0 v(xload.xcol14.qb5)={vdd}
.ic v(xload.xcol14.q6)={vdd} v(xload.xcol14.qb6)=0
.ic v(xload.xcol14.q7)=0 v(xload.xcol14.qb7)={vdd}
.ic v(xload.xcol14.q8)={vdd} v(xload.xcol14.qb8)=0
.ic v(xload.xcol14.q9)=0 v(xload.xcol14.qb9)={vdd}
.ic v(xload.xcol14.q10)={vdd} v(xload.xcol14.qb10)=0
.ic v(xload.xcol14.q11)=0 v(xload.xcol14.qb11)={vdd}
.ic v(xload.xcol14.q12)={vdd} v(xload.xcol14.qb12)=0
.ic v(xload.xcol14.q13)=0 v(xload.xcol14.qb13)={vdd}
.ic v(xload.xcol14.q14)={vdd} v(xload.xcol14.qb14)=0
.ic v(xload.xcol14.q15)=0 v(xload.xcol14.qb15)={vdd}
.ic v(xload.xcol15.q0)=0 v(xload.xcol15.qb0)={vdd}
.ic v(xload.xcol15.q1)={vdd} v(xload.xcol15.qb1)=0
.ic v(xload.xcol15.q2)=0 v(xload.xcol15.qb2)={vdd}
.ic v(xload.xcol15.q3)={vdd} v(xload.xcol15.qb3)=0
.ic v(xload.xcol15.q4)=0 v(xload.xcol15.qb4)={vdd}
.ic v(xload.xcol15.q5)={vdd} v(xload.xcol15.qb5)=0
.ic v(xload.xcol15.q6)=0 v(xload.xcol15.qb6)={vdd}
.ic v(xload.xcol15.q7)={vdd} v(xload.xcol15.qb7)=0
.ic v(xload.xcol15.q8)=0 v(xload.xcol15.qb8)={vdd}
.ic v(xload.xcol15.q9)={vdd} v(xload.xcol15.qb9)=0
.ic v(xload.xcol15.q10)=0 v(xload.xcol15.qb10)={vdd}
.ic v(xload.xcol15.q11)={vdd} v(xload.xcol15.qb11)=0
.ic v(xload.xcol15.q12)=0 v(xload.xcol15.qb12)={vdd}
.ic v(xload.xcol15.q13)={vdd} v(xload.xcol15.qb13)=0
.ic v(xload.xcol15.q14)=0 v(xload.xcol15.qb14)={vdd}
.ic v(xload.xcol15.q15)={vdd} v(xload.xcol15.qb15)=0
