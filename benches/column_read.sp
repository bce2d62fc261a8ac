data-line split at sense-enable, read of row 0 holding 0 against 15 rows holding 1, drawn column

* SUPPLIES
VSUP VSUP 0 {vdd}
RSUP VSUP VDD 1
RCELL VSS_CELL 0 1

* CONTROLS
* Every control comes through 200 ohm with 0.1 ns edges. Precharge ends at 4 ns, the column stays
* selected, and WL0 crosses half supply at 5.05 ns, so the split is taken 1.5 ns later, where the
* bench-timed sense-enable fires.
VPCH PCHS 0 PWL(0 0 4n 0 4.1n {vdd})
RPCH PCHS PCH_N 200
VSEL SELS 0 {vdd}
RSEL SELS SEL 200
VSELN SELNS 0 0
RSELN SELNS SEL_N 200
VWL0 WLS 0 PWL(0 0 5n 0 5.1n {vdd})
RWL0 WLS WL0 200
RWL1 WL1 0 200
RWL2 WL2 0 200
RWL3 WL3 0 200
RWL4 WL4 0 200
RWL5 WL5 0 200
RWL6 WL6 0 200
RWL7 WL7 0 200
RWL8 WL8 0 200
RWL9 WL9 0 200
RWL10 WL10 0 200
RWL11 WL11 0 200
RWL12 WL12 0 200
RWL13 WL13 0 200
RWL14 WL14 0 200
RWL15 WL15 0 200

* DATA-LINE LOADS
* 20 fF a line: 11 to 13 fF of wiring through the drawn write driver and sense amplifier (their
* extraction), and the sense amplifier's 6.0/0.13 um input gate with the write driver's drains.
CDL DL 0 20f
CDLB DLB 0 20f

* SPLIT PROBE
ESPLIT SPLIT 0 DLB DL 1

XDUT DL DLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N SEL SEL_N VDD VSS_CELL 0 sram_column

* CELL STATES
* Row 0 holds 0, so BL falls. The other 15 rows hold 1, so every one of them leaks from BLB.
.ic v(xdut.q0)=0 v(xdut.qb0)={vdd}
.ic v(xdut.q1)={vdd} v(xdut.qb1)=0 v(xdut.q2)={vdd} v(xdut.qb2)=0 v(xdut.q3)={vdd} v(xdut.qb3)=0
.ic v(xdut.q4)={vdd} v(xdut.qb4)=0 v(xdut.q5)={vdd} v(xdut.qb5)=0 v(xdut.q6)={vdd} v(xdut.qb6)=0
.ic v(xdut.q7)={vdd} v(xdut.qb7)=0 v(xdut.q8)={vdd} v(xdut.qb8)=0 v(xdut.q9)={vdd} v(xdut.qb9)=0
.ic v(xdut.q10)={vdd} v(xdut.qb10)=0 v(xdut.q11)={vdd} v(xdut.qb11)=0 v(xdut.q12)={vdd} v(xdut.qb12)=0
.ic v(xdut.q13)={vdd} v(xdut.qb13)=0 v(xdut.q14)={vdd} v(xdut.qb14)=0 v(xdut.q15)={vdd} v(xdut.qb15)=0

.tran 10p 8n 0 20p

.meas tran dl_sae find v(dl) at=6.55n
.meas tran dlb_sae find v(dlb) at=6.55n
.meas tran split_mv param='1000 * (dlb_sae - dl_sae)'
.meas tran split_350 when v(split)=0.35 rise=1
.meas tran wl_to_350mv_ns param='(split_350 - 5.05n) * 1e9'

.end
