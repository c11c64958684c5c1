# CLOCK
create_clock -name clk -period 97.656 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
# Each output drives a few switch drivers or the macro pin, about 20 fF.
set_load 0.02 [all_outputs]

# PORT DELAYS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparators decide within 20 ns of LATCH rising on the falling edge that opens slot 15, and
# their SR latches hold the result until the next decision. The 5 ns beyond that covers LATCH itself.
set_input_delay {*}$outside -clock_fall -max 25.0 [get_ports {cmp[*]}]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports {cmp[*]}]

# Trim is static but keeps an ordinary budget, so its one-hot decoder stays bounded.
set_input_delay {*}$outside -max 10.0 [get_ports {trim[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {trim[*]}]

# The phases change on both edges. Every output must settle within half a slot (24.4 ns) of the edge
# that launches it, so each output delay is set against both edges.
set_output_delay {*}$outside -max 24.4 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -clock_fall -max 24.4 -add_delay [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0.0 -add_delay [all_outputs]

# POWER-DOWN
# PD sets the two synchronizer flops asynchronously and may fall at any time, because the second flop
# absorbs a release that lands on a clock edge. Its recovery check is therefore replaced by a 10 ns
# bound to both flops, and its removal check is dropped.
set_input_delay {*}$outside 0.0 [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
