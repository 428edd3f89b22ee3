current_design dabra_ctrl

# clocks
# spike is timed at its shortest spacing and high time, which the analog rows hold at 4 ns and 2 ns
create_clock -name spike -period 4 -waveform {0 2} [get_ports spike]
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty 0.05 [all_clocks]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max 200 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# rst_n is asserted asynchronously and released through the clk synchroniser, and a release
# near a spike edge can only disturb the first window, which is never valid
set_false_path -from [get_ports rst_n]

# gray bus crossing
# the two clocks are asynchronous, so the bus is held only to a 4 ns datapath bound into the
# first synchroniser stage and has no hold check, and nothing is timed from clk into spike
# OpenSTA has no -datapath_only, and -ignore_clock_latency drops the clock paths as it would
set_max_delay 4 -ignore_clock_latency -from [get_clocks spike] -to [get_clocks clk]
set_false_path -hold -from [get_clocks spike] -to [get_clocks clk]
set_false_path -from [get_clocks clk] -to [get_clocks spike]
