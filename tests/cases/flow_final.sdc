current_design pll_ctrl
create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
create_clock -name fb -period 8.0000 [get_ports {fb}]
set_propagated_clock [get_clocks {fb}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
