* The failing reads that the controller counted, read at the last falling clock edge, which
* comes after the compare of the last read
.csparam count_supply={vdd}
.control
meas tran fc7 find v(fc7) when v(clk)=0.5 fall=last
meas tran fc6 find v(fc6) when v(clk)=0.5 fall=last
meas tran fc5 find v(fc5) when v(clk)=0.5 fall=last
meas tran fc4 find v(fc4) when v(clk)=0.5 fall=last
meas tran fc3 find v(fc3) when v(clk)=0.5 fall=last
meas tran fc2 find v(fc2) when v(clk)=0.5 fall=last
meas tran fc1 find v(fc1) when v(clk)=0.5 fall=last
meas tran fc0 find v(fc0) when v(clk)=0.5 fall=last
let controller_failing_reads = (128 * fc7 + 64 * fc6 + 32 * fc5 + 16 * fc4 + 8 * fc3 + 4 * fc2 + 2 * fc1 + fc0) / count_supply
print controller_failing_reads
.endc
