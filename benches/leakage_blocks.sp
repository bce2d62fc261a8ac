leakage of each block of the macro in idle, awake and asleep, ff, 1.2 V, 125 C

* Run from the project's root with the kit's .spiceinit in reach (make leakage). Each block has
* its own supply, and every line that the macro would hold at VDD (bitlines, data lines) is fed
* from that supply too, so a block's figure is all the current it draws.
.lib cornerMOSlv.lib mos_ff
.temp 125
.include cells/sram_cell.spice
.include cells/sram_precharge.spice
.include cells/sram_colmux.spice
.include cells/sram_write_driver.spice
.include cells/sram_sense_amp.spice
.include cells/sram_predecoder.spice
.include cells/sram_row_driver.spice
.include cells/sram_control.spice
.include cells/sram_sleep.spice
.include cells/sram_header.spice
.include cells/sram_vss_clamp.spice
.include netlist/sram_column.spice
.param supply=1.2
VHI HI 0 {supply}

* CELLS AWAKE, ONE IN EACH STATE, BITLINES PRECHARGED
VCELL0 VCELL0 0 {supply}
XCELL0 VCELL0 VCELL0 0 Q0 QB0 VCELL0 0 0 sram_cell
VCELL1 VCELL1 0 {supply}
XCELL1 VCELL1 VCELL1 0 Q1 QB1 VCELL1 0 0 sram_cell

* COLUMN PAIR ASLEEP
* Precharge is off and the bitlines float; the data lines are held high as the keepers hold them.
VPAIR VPAIR 0 {supply}
XEVEN VPAIR VPAIR 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 HI 0 HI VPAIR VSS_CELL 0 sram_column
XODD VPAIR VPAIR 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 HI 0 HI VPAIR VSS_CELL 0 sram_column
XSLEEP HI VSS_CELL VPAIR 0 sram_sleep

* CLAMP AND ITS BIAS, ASLEEP
* The clamp holds the pair's VSS_CELL from a supply of its own, so the pair's figure is its leakage
* at the clamp's set point and the clamp's figure is its bias alone (its sink current comes from
* the pair). With a pair in place of the 8 the set point is a little lower than in the macro.
VCLAMP VCLAMP 0 {supply}
XCLAMP VSS_CELL HI VCLAMP 0 sram_vss_clamp

* HEADERS ASLEEP, GATED RAIL COLLAPSED
VHEADER VHEADER 0 {supply}
VPERI_ASLEEP PERI_ASLEEP 0 5m
XHEADER VHEADER VHEADER PERI_ASLEEP 0 sram_header

* SENSE AMPLIFIER, SAE LOW, LATCH HOLDING ONE, AWAKE
VSENSE VSENSE 0 {supply}
XSENSE VSENSE VSENSE 0 0 QS VSENSE 0 sram_sense_amp

* WRITE DRIVER, WE LOW, DATA 0 AND 1, AWAKE (PCH_N LOW)
VWRITE00 VWRITE00 0 {supply}
XWRITE00 VWRITE00 VWRITE00 0 0 0 VWRITE00 VWRITE00 0 sram_write_driver
VWRITE10 VWRITE10 0 {supply}
XWRITE10 VWRITE10 VWRITE10 HI 0 0 VWRITE10 VWRITE10 0 sram_write_driver

* ROW DRIVERS, WLE LOW, BOTH, ONE OR NEITHER PREDECODE LINE HIGH, AWAKE
VROW2 VROW2 0 {supply}
XROW2 VROW2 VROW2 0 0 WL2 VROW2 0 sram_row_driver
VROW1 VROW1 0 {supply}
XROW1 VROW1 0 0 0 WL1 VROW1 0 sram_row_driver
VROW0 VROW0 0 {supply}
XROW0 0 0 0 0 WL0 VROW0 0 sram_row_driver

* PREDECODER AT ADDRESS 0
VPREDECODE VPREDECODE 0 {supply}
XPREDECODE 0 0 P0 P1 P2 P3 VPREDECODE 0 sram_predecoder

* CONTROL IN IDLE, AWAKE, AND ASLEEP WITH ITS GATED PART ON THE COLLAPSED RAIL
VCONTROL0 VCONTROL0 0 {supply}
XCONTROL0 0 0 0 0 0 0 SEL0 SELN0 PCH0 WLE0 SAE0 WE0 SLEEP0 VCONTROL0 VCONTROL0 0 sram_control
VCONTROL1 VCONTROL1 0 {supply}
XCONTROL1 0 VCONTROL1 0 0 0 0 SEL1 SELN1 PCH1 WLE1 SAE1 WE1 SLEEP1 VCONTROL1 PERI_ASLEEP 0 sram_control

* The latch and the cells start from set states and hold them through a short transient.
.ic v(xsense.sq)={supply} v(xsense.sqb)=0 v(Q0)=0 v(QB0)={supply} v(Q1)={supply} v(QB1)=0
* Only the high node of each asleep cell is set, so the low node and VSS_CELL settle freely.
.ic v(xeven.qb0)={supply} v(xeven.q1)={supply} v(xeven.qb2)={supply} v(xeven.q3)={supply} v(xeven.qb4)={supply} v(xeven.q5)={supply} v(xeven.qb6)={supply} v(xeven.q7)={supply} v(xeven.qb8)={supply} v(xeven.q9)={supply} v(xeven.qb10)={supply} v(xeven.q11)={supply} v(xeven.qb12)={supply} v(xeven.q13)={supply} v(xeven.qb14)={supply} v(xeven.q15)={supply}
.ic v(xodd.q0)={supply} v(xodd.qb1)={supply} v(xodd.q2)={supply} v(xodd.qb3)={supply} v(xodd.q4)={supply} v(xodd.qb5)={supply} v(xodd.q6)={supply} v(xodd.qb7)={supply} v(xodd.q8)={supply} v(xodd.qb9)={supply} v(xodd.q10)={supply} v(xodd.qb11)={supply} v(xodd.q12)={supply} v(xodd.qb13)={supply} v(xodd.q14)={supply} v(xodd.qb15)={supply}

.control
tran 0.1n 20n
let last = length(time) - 1
let cell_awake = -(i(vcell0)[last] + i(vcell1)[last]) / 2 * 1e9
let pair_asleep = -i(vpair)[last] * 1e9
let sense = -i(vsense)[last] * 1e9
let write_awake = -(i(vwrite00)[last] + i(vwrite10)[last]) / 2 * 1e9
let clamp = -i(vclamp)[last] * 1e9
let headers = -i(vheader)[last] * 1e9
let row_both = -i(vrow2)[last] * 1e9
let row_one = -i(vrow1)[last] * 1e9
let row_none = -i(vrow0)[last] * 1e9
let predecoder = -i(vpredecode)[last] * 1e9
let control_awake = -i(vcontrol0)[last] * 1e9
let control_asleep = -i(vcontrol1)[last] * 1e9
let vss_cell_mv = v(vss_cell)[last] * 1e3
echo "block_na cell_awake $&cell_awake"
echo "block_na pair_asleep $&pair_asleep vss_cell_mv $&vss_cell_mv"
echo "block_na sense $&sense"
echo "block_na write_awake $&write_awake"
echo "block_na clamp_bias $&clamp headers_asleep $&headers"
echo "block_na row_both $&row_both row_one $&row_one row_none $&row_none"
echo "block_na predecoder $&predecoder"
echo "block_na control_awake $&control_awake control_asleep $&control_asleep"
.endc
.end
