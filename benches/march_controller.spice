* MARCH C- CONTROLLER
* The controller runs in Icarus through d_cosim. Its pins meet the analog side in bridges at half
* supply, and it drives A, D and WE through 200 ohm with 0.1 ns edges like every bench source.
* Bridges and the cosimulation otherwise add 1 ns at each crossing.
.model controller d_cosim delay=10p simulation="ivlng" sim_args=["$ROOT/build/logic/march_controller.vvp"]
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model to_pin dac_bridge(out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n)

* Clock edges at every cycle start from 20 ns, reset pulsed in the idle cycle 0. Icarus resets
* the controller on the falling edge of rst_n, and a level held low from time 0 has none, so the
* pulse starts high.
VCLK CLK 0 PULSE(0 {vdd} 19.95n 0.1n 0.1n 9.9n 20n)
VRST RST_N 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 10n 0 10.1n {vdd})
VSTART START 0 PWL(0 {vdd} 30n {vdd} 30.1n 0)

AIN [CLK RST_N START L7 L6 L5 L4 L3 L2 L1 L0] [dclk drst_n dstart dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] to_logic
ACTL [dclk drst_n dstart dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dwe dbusy ddone dpass
+  dfa4 dfa3 dfa2 dfa1 dfa0 dfe2 dfe1 dfe0 dfc7 dfc6 dfc5 dfc4 dfc3 dfc2 dfc1 dfc0] controller
AOUT [da4 da3 da2 da1 da0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0 dwe]
+ [A4_DRV A3_DRV A2_DRV A1_DRV A0_DRV D7_DRV D6_DRV D5_DRV D4_DRV D3_DRV D2_DRV D1_DRV D0_DRV WE_DRV] to_pin
RA4 A4_DRV A4 200
RA3 A3_DRV A3 200
RA2 A2_DRV A2 200
RA1 A1_DRV A1 200
RA0 A0_DRV A0 200
RD7 D7_DRV D7 200
RD6 D6_DRV D6 200
RD5 D5_DRV D5 200
RD4 D4_DRV D4 200
RD3 D3_DRV D3 200
RD2 D2_DRV D2 200
RD1 D1_DRV D1 200
RD0 D0_DRV D0 200
RWE WE_DRV WE 200

* CONTROLLER'S COUNT
ACOUNT [dfc7 dfc6 dfc5 dfc4 dfc3 dfc2 dfc1 dfc0] [FC7 FC6 FC5 FC4 FC3 FC2 FC1 FC0] to_pin
RFC7 FC7 0 1meg
RFC6 FC6 0 1meg
RFC5 FC5 0 1meg
RFC4 FC4 0 1meg
RFC3 FC3 0 1meg
RFC2 FC2 0 1meg
RFC1 FC1 0 1meg
RFC0 FC0 0 1meg
.control
* An XSPICE device makes ngspice cut trtol from 7 to 1 for the whole circuit, which doubled the
* cost of a cycle. 7 is what the pattern runs use.
set xtrtol=7
save v(clk) v(fc7) v(fc6) v(fc5) v(fc4) v(fc3) v(fc2) v(fc1) v(fc0)
.endc
