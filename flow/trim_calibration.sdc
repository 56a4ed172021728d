# trim_calibration constraints
current_design trim_calibration

# clock
create_clock -name clk -period 500 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# system ports
# The block has no reset synchroniser, so rst_n is timed as a signal of clk
# and the system must release it from a register on clk.
set_input_delay -clock clk -max 100 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]
set_output_delay -clock clk -max 100 [get_ports {trim[*] done fault}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] done fault}]

# The carrier's sq has no phase relation to clk and is sampled only by the
# synchroniser's first flop. We bound the wire to that flop to 10 ns, so the
# synchroniser keeps nearly the whole period to settle, and drop its hold check.
# The input delay only names sq's clock, since the bound replaces its setup check.
set_input_delay -clock clk 0 [get_ports sq]
set_max_delay 10 -from [get_ports sq] -ignore_clock_latency
set_false_path -hold -from [get_ports sq]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
