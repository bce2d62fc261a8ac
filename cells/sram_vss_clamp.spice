.subckt sram_vss_clamp VSS_CELL SLEEP VDD VSS

* REFERENCE
* 0.3/1 diodes, four in series, each in its own well: the cells keep about four PMOS diode drops
XMR1 VDD R1 R1 VDD sg13_lv_pmos w=0.3u l=1u
XMR2 R1 R2 R2 R1 sg13_lv_pmos w=0.3u l=1u
XMR3 R2 R3 R3 R2 sg13_lv_pmos w=0.3u l=1u
XMR4 R3 VREF VREF R3 sg13_lv_pmos w=0.3u l=1u
* fourteen 0.15/20 in series, gates at VSS: VREF near a third of VDD at -40 C and over half at
* 125 C, a few nA at ff_hot. Ten left 31 mV more across the cells at ff, 1.2 V, 125 C, and three
* diodes above left too little at ff, 1.32 V, 125 C after 100 krad (design notes, Deep sleep).
XML0 VREF VSS L1 VREF sg13_lv_pmos w=0.15u l=20u
XML1 L1 VSS L2 VREF sg13_lv_pmos w=0.15u l=20u
XML2 L2 VSS L3 VREF sg13_lv_pmos w=0.15u l=20u
XML3 L3 VSS L4 VREF sg13_lv_pmos w=0.15u l=20u
XML4 L4 VSS L5 VREF sg13_lv_pmos w=0.15u l=20u
XML5 L5 VSS L6 VREF sg13_lv_pmos w=0.15u l=20u
XML6 L6 VSS L7 VREF sg13_lv_pmos w=0.15u l=20u
XML7 L7 VSS L8 VREF sg13_lv_pmos w=0.15u l=20u
XML8 L8 VSS L9 VREF sg13_lv_pmos w=0.15u l=20u
XML9 L9 VSS L10 VREF sg13_lv_pmos w=0.15u l=20u
XML10 L10 VSS L11 VREF sg13_lv_pmos w=0.15u l=20u
XML11 L11 VSS L12 VREF sg13_lv_pmos w=0.15u l=20u
XML12 L12 VSS L13 VREF sg13_lv_pmos w=0.15u l=20u
XML13 L13 VSS VSS VREF sg13_lv_pmos w=0.15u l=20u

* TAIL
* four 0.15/20 in series with their gates at VREF: 3 nA at ff, 1.2 V, 125 C and 14 to 24 nA at
* -40 C, since only VDD - VREF turns them on and VREF falls in the cold. The cold current holds
* the sink gate up against the dose current. Gates at VSS leaked 0.6 nA a device at 125 C.
XMT0 VDD VREF T1 VDD sg13_lv_pmos w=0.15u l=20u
XMT1 T1 VREF T2 VDD sg13_lv_pmos w=0.15u l=20u
XMT2 T2 VREF T3 VDD sg13_lv_pmos w=0.15u l=20u
XMT3 T3 VREF TAIL VDD sg13_lv_pmos w=0.15u l=20u

* PAIR
* 2/1: 2.82 mV of dose sigma and little kit mismatch against the 20 mV window
XMP1 Z VSS_CELL TAIL TAIL sg13_lv_pmos w=2u l=1u
XMP2 G VREF TAIL TAIL sg13_lv_pmos w=2u l=1u

* LOAD
* two 1/1 diodes to VSS: lifts G to about two PMOS thresholds, high at -40 C and low at 125 C
XMLA G X X G sg13_lv_pmos w=1u l=1u
XMLB X Z Z X sg13_lv_pmos w=1u l=1u

* AWAKE
* While the footers are on, G is held at VDD and the pair and load are cut from VSS, so the sink
* is already fully on when SLEEP rises and VSS_CELL comes up to the set point from below. 0.15/2
* only has to hold G against the leakage of the cut-off paths.
XMPC G SLEEP VDD VDD sg13_lv_pmos w=0.15u l=2u
* 0.3/0.13 carries the pair's and the load's few nA to VSS in sleep with no measurable drop
XMZ Z SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* SINK
* four separate 1/0.13 devices: 2.4 uA at sf_cold after dose, and four dose draws average out
XMS0 VSS_CELL G VSS VSS sg13_lv_nmos w=1u l=0.13u
XMS1 VSS_CELL G VSS VSS sg13_lv_nmos w=1u l=0.13u
XMS2 VSS_CELL G VSS VSS sg13_lv_nmos w=1u l=0.13u
XMS3 VSS_CELL G VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends sram_vss_clamp
