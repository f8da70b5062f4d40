# trim_sar constraints, 32 kHz CLK
current_design trim_sar

set clk_period 31250
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
# The outputs drive the transistor buffers of the analog blocks, a gate and a
# short wire each.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# port budgets
# Budgets count from the mean clock arrival at the registers. The CTS hook
# reads this file again once the tree is built.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The latch decides on the rising edge of latch_clk and cmp is read on the
# falling CLK edge half a period later, so the latch may take up to 5 us.
set_input_delay {*}$outside -max 5000 [get_ports cmp]
set_input_delay {*}$outside -min 0 [get_ports cmp]

# Outputs only switch analog controls, so 1 us after the clock edge is left to
# their buffers and wiring. code changes on the falling edge and still has
# half a period.
set_output_delay {*}$outside -max 1000 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous enable
# en is the asynchronous reset and its release is synchronised in the RTL, so
# it gets a 1 us bound to every reset pin instead of recovery and removal
# checks against CLK.
set_input_delay {*}$outside 0 [get_ports en]
set_max_delay 1000 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]
