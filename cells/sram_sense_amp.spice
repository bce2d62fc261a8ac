.subckt sram_sense_amp DL DLB SAE SLEEP Q VDD VSS

* Two stages rather than a StrongARM: with the data lines near VDD, a StrongARM pair drops out of
* saturation before its latch fires, and the latch NMOS then set the offset at up to twice their own.

* FIRST STAGE
* 0.5/0.13: starves the pair to a low overdrive, so DN and DP split further per mV of input
XMT TAIL SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* 6.0/0.13: 0.78 um2 gives 4.4 mV of kit mismatch a device; more area mostly loads the data lines
XMIL DN DL TAIL VSS sg13_lv_nmos w=6.0u l=0.13u
XMIR DP DLB TAIL VSS sg13_lv_nmos w=6.0u l=0.13u
* 0.3/0.13: restores DN and DP to VDD well within the low phase
XMRL DN SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XMRR DP SAE VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* LATCH SUPPLY
* 0.5/0.13 pair: turns the latch supply on one gate delay after the first stage starts
XMEN SAEB SAE VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMEP SAEB SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* 4.0/0.13: a stiff supply lets the latch decide while DN and DP are still far apart at ff_hot
XMT2 T2 SAEB VDD VDD sg13_lv_pmos w=4.0u l=0.13u

* LATCH
* 2.5/0.3 PMOS: area and length against the kit's threshold and length mismatch
XMPL ON OP T2 VDD sg13_lv_pmos w=2.5u l=0.3u
XMPR OP ON T2 VDD sg13_lv_pmos w=2.5u l=0.3u
* 0.5/0.13 NMOS: only pulls the losing side down after the decision, so it stays small
XMNL ON OP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNR OP ON VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* HOLD
* 2.5/0.3: holds ON and OP low until DN or DP falls; its mismatch reaches the input at 0.2 to 0.6
XMHL ON DP VSS VSS sg13_lv_nmos w=2.5u l=0.3u
XMHR OP DN VSS VSS sg13_lv_nmos w=2.5u l=0.3u

* OUTPUT INVERTERS
* Keep the SR latch's gate load off ON and OP. It changes with the stored bit, and fed straight
* it gave a 40 mV offset that followed the previous read.
* 0.8/0.13 NMOS and 0.6/0.13 PMOS: early trip, still above the losing side's bump at a 2 mV split
XMSNN SN ON VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMSNP SN ON VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMSPN SP OP VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XMSPP SP OP VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* SR OUTPUT LATCH
* NAND pair at 0.6/0.13 NMOS and 1.0/0.13 PMOS: SQB turns within 0.1 ns of SN falling
XMQ1 SQ SP VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMQ2 SQ SQB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMQ3 SQ SQB NQ VSS sg13_lv_nmos w=0.6u l=0.13u
XMQ4 NQ SP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMB1 SQB SN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMB2 SQB SQ VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMB3 SQB SQ NB VSS sg13_lv_nmos w=0.6u l=0.13u
XMB4 NB SN VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* OUTPUT GATE
* Copy of the SQ gate that drives Q, so a read of 1 reaches Q one gate after SP falls.
* 1.0/0.13: drives a kit buffer and its wire
XMO1 Q SP VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMO2 Q SQB VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMO3 Q SQB NO VSS sg13_lv_nmos w=1.0u l=0.13u
XMO4 NO SP VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* MIRROR
* 1.0/0.13: copy of the output gate on SN, so SN and SP carry the same load
XMM1 QM SN VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMM2 QM SQ VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XMM3 QM SQ NM VSS sg13_lv_nmos w=1.0u l=0.13u
XMM4 NM SN VSS VSS sg13_lv_nmos w=1.0u l=0.13u

* SLEEP HOLDS
* The amplifier sits on the gated rail, so Q is held low in sleep. 0.3/0.13: at entry it fights the
* output gate until the rail has drained, and that current helps to drain it.
XMQH Q SLEEP VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* SQ held low too, so the output latch powers up at wake holding 0 and Q stays low until the
* first read. 0.15/0.13: the latch NAND is small and its rail is gone.
XMSH SQ SLEEP VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends sram_sense_amp
