# mixer_ctrl timing

current_design mixer_ctrl

# Virtual clock
# The decoder has no clock, so a virtual clock gives every port a path.
# Keep the name clk_period: the flow reads the synthesis target from it.
set clk_period 5.0
set port_delay 1.0
create_clock -name virtual_clock -period $clk_period

# Port delays
set_input_delay $port_delay -clock virtual_clock [all_inputs]
set_output_delay $port_delay -clock virtual_clock [all_outputs]

# Output loads
# The largest, hi_n, drives about 24 um of 0.13 um gates in the bias
# generator, some 55 fF with overlap, so every output carries 60 fF.
set_load 0.06 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
