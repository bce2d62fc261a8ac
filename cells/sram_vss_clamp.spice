.subckt sram_vss_clamp VSS_CELL VDD VSS

* REFERENCE
* 0.3/1 diodes, four in series, each in its own well: VREF sits near VDD/5 plus a PTAT term
XMR1 VDD R1 R1 VDD sg13_lv_pmos w=0.3u l=1u
XMR2 R1 R2 R2 R1 sg13_lv_pmos w=0.3u l=1u
XMR3 R2 R3 R3 R2 sg13_lv_pmos w=0.3u l=1u
XMR4 R3 VREF VREF R3 sg13_lv_pmos w=0.3u l=1u
* ten 0.15/20 in series, gates at VSS: VREF 0.33 V at -40 C and 0.68 V at 125 C, 6 nA at ff_hot
XML0 VREF VSS L1 VREF sg13_lv_pmos w=0.15u l=20u
XML1 L1 VSS L2 VREF sg13_lv_pmos w=0.15u l=20u
XML2 L2 VSS L3 VREF sg13_lv_pmos w=0.15u l=20u
XML3 L3 VSS L4 VREF sg13_lv_pmos w=0.15u l=20u
XML4 L4 VSS L5 VREF sg13_lv_pmos w=0.15u l=20u
XML5 L5 VSS L6 VREF sg13_lv_pmos w=0.15u l=20u
XML6 L6 VSS L7 VREF sg13_lv_pmos w=0.15u l=20u
XML7 L7 VSS L8 VREF sg13_lv_pmos w=0.15u l=20u
XML8 L8 VSS L9 VREF sg13_lv_pmos w=0.15u l=20u
XML9 L9 VSS VSS VREF sg13_lv_pmos w=0.15u l=20u

* TAIL
* fifteen 0.15/20 in series, gates at VSS: a few nA at every corner, since the reference current
* falls to picoamps at -40 C and could not drive the sink gate on entry
XMT0 VDD VSS T1 VDD sg13_lv_pmos w=0.15u l=20u
XMT1 T1 VSS T2 VDD sg13_lv_pmos w=0.15u l=20u
XMT2 T2 VSS T3 VDD sg13_lv_pmos w=0.15u l=20u
XMT3 T3 VSS T4 VDD sg13_lv_pmos w=0.15u l=20u
XMT4 T4 VSS T5 VDD sg13_lv_pmos w=0.15u l=20u
XMT5 T5 VSS T6 VDD sg13_lv_pmos w=0.15u l=20u
XMT6 T6 VSS T7 VDD sg13_lv_pmos w=0.15u l=20u
XMT7 T7 VSS T8 VDD sg13_lv_pmos w=0.15u l=20u
XMT8 T8 VSS T9 VDD sg13_lv_pmos w=0.15u l=20u
XMT9 T9 VSS T10 VDD sg13_lv_pmos w=0.15u l=20u
XMT10 T10 VSS T11 VDD sg13_lv_pmos w=0.15u l=20u
XMT11 T11 VSS T12 VDD sg13_lv_pmos w=0.15u l=20u
XMT12 T12 VSS T13 VDD sg13_lv_pmos w=0.15u l=20u
XMT13 T13 VSS T14 VDD sg13_lv_pmos w=0.15u l=20u
XMT14 T14 VSS TAIL VDD sg13_lv_pmos w=0.15u l=20u

* PAIR
* 2/1: 2.82 mV of dose sigma and little kit mismatch against the 20 mV window
XMP1 VSS VSS_CELL TAIL TAIL sg13_lv_pmos w=2u l=1u
XMP2 G VREF TAIL TAIL sg13_lv_pmos w=2u l=1u
* 0.5/1 beside XMP1 keeps a fifth of its current on G, so the sink gate is already up when the
* footers turn off. Without it VSS_CELL overshot to 0.73 V on entry at sf_cold after 100 krad.
XMW G VSS_CELL TAIL TAIL sg13_lv_pmos w=0.5u l=1u

* LOAD
* two 1/1 diodes to VSS: lifts G to about two PMOS thresholds, high at -40 C and low at 125 C
XMLA G X X G sg13_lv_pmos w=1u l=1u
XMLB X VSS VSS X sg13_lv_pmos w=1u l=1u

* SINK
* four separate 1/0.13 devices: 2.4 uA at sf_cold after dose, and four dose draws average out
XMS0 VSS_CELL G VSS VSS sg13_lv_nmos w=1u l=0.13u
XMS1 VSS_CELL G VSS VSS sg13_lv_nmos w=1u l=0.13u
XMS2 VSS_CELL G VSS VSS sg13_lv_nmos w=1u l=0.13u
XMS3 VSS_CELL G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends sram_vss_clamp
