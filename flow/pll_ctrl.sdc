set period 20.0

# clocks
create_clock -name ref_clk -period $period [get_ports ref_clk]
# fb runs at the reference rate in lock and at up to ring/12 during band search.
# 8 ns covers a ring at 1.5 GHz.
create_clock -name fb -period 8.0 [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set apb_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready pslverr irq}]
set controls [get_ports {pd hold hold_level[*] band[*] p[*] s[*]}]
set flags [get_ports {late early}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $apb_inputs $flags]
set_load 0.01 [all_outputs]

# bus master on ref_clk
# Budgets count from our tree's mean arrival, as a master on the same balanced tree sees it.
# It takes 40% of the cycle on the way in and keeps 40% for its setup, which leaves the
# combinational read path from paddr to prdata a fifth. Its clock-to-Q counts as zero for hold.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max [expr {0.4 * $period}] $apb_inputs
set_input_delay {*}$outside -min 0.0 $apb_inputs
set_output_delay {*}$outside -max [expr {0.4 * $period}] $apb_outputs
set_output_delay {*}$outside -min 0.0 $apb_outputs

# analog controls
# The analog blocks take these as levels and none samples them on ref, so half a cycle only
# bounds their skew.
set_output_delay {*}$outside -max [expr {0.5 * $period}] $controls
set_output_delay {*}$outside -min 0.0 $controls

# lock window flags
# The lock window launches late and early from flip-flops clocked through its four-buffer
# delay from ref and fb, ahead of our tree. Delay and clock-to-Q take 1.4 ns in the fast
# Liberty and 3.8 ns in the slow one, so 5 ns covers them and 1 ns stays below.
set_input_delay -clock ref_clk -max 5.0 [get_ports late]
set_input_delay -clock ref_clk -min 1.0 [get_ports late]
set_input_delay -clock fb -max 5.0 [get_ports early]
set_input_delay -clock fb -min 1.0 [get_ports early]

# ref_clk and fb crossings
# Between the clocks run only the two-flop synchronisers of the counter's mark and echo
# and of early, the clear of the fb side, and the captured count, which ref reads at least
# two cycles after the echo changes. Each keeps a bound of one fb period without the clock trees,
# and no hold or removal check.
set_max_delay -ignore_clock_latency 8.0 -from [get_clocks ref_clk] -to [get_clocks fb]
set_max_delay -ignore_clock_latency 8.0 -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks fb]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]
