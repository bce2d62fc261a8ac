.control
set num_threads=1
save v(vdd) v(vss_cell) i(vclamp) i(vsink) i(vsup)
tran 1n 40u 0 20n
let cell = v(vdd) - v(vss_cell)
meas tran cell_end avg cell from=36u to=40u
meas tran cell_early avg cell from=30u to=32u
meas tran entry_low min cell from=100n to=40u
meas tran bias_current avg i(vclamp) from=36u to=40u
meas tran sink_current avg i(vsink) from=36u to=40u
meas tran supply_current avg i(vsup) from=36u to=40u
let cell_voltage_mv = cell_end * 1e3
let entry_cell_voltage_mv = entry_low * 1e3
let cell_drift_mv = (cell_end - cell_early) * 1e3
let clamp_current_na = -bias_current * 1e9
let sink_current_na = -sink_current * 1e9
let array_current_na = -supply_current * 1e9
print cell_voltage_mv entry_cell_voltage_mv cell_drift_mv clamp_current_na sink_current_na array_current_na
.endc
