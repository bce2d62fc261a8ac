current_design march_controller

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

# Every path is repaired with the sign-off derate.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# MACRO PINS
# The macro's phases come from the host's timing generator on the same reference as clk, so the
# budgets count from the clk port. A, D and WE must settle 3 ns into the cycle, which leaves 1 ns
# ahead of the end of precharge (4.0 ns) for the write drivers and 1.5 ns ahead of WLE (4.5 ns) for
# the predecoders. The old word is used until WLE falls, 8 ns before the edge, so 0 is a safe hold.
set macro_outputs [get_ports {addr[*] data[*] we}]
set_output_delay -clock clk -max [expr {$clk_period - 3.0}] $macro_outputs
set_output_delay -clock clk -min 0.0 $macro_outputs

# Q is valid about 9 ns into the cycle at the slow corner, taken here as 10 ns for the wire and
# the host's phase error. It stays until the next SAE at 7.5 ns, taken here as 6 ns.
set_input_delay -clock clk -max 10.0 [get_ports {q[*]}]
set_input_delay -clock clk -min 6.0 [get_ports {q[*]}]

# HOST
# start and rst_n come from host registers on clk, and the status goes back to them. A fifth of
# the period is left to the host on each side, and 0.5 ns is a host register's least clock to
# output.
set host_inputs [get_ports {start rst_n}]
set host_outputs [get_ports {busy done pass fail_addr[*] fail_element[*] fail_count[*]}]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $host_inputs
set_input_delay -clock clk -min 0.5 $host_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs
