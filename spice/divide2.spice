* Divide-by-2, TSPC master and a balanced clocked output stage

.subckt divide2 clk pd q vdd vss

* clock split
* Both launch clocks are taken from clk_b, so the ring's edge rate and
* XA2's mismatch move both output edges alike.
XA1 clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XA2 clk_b clk vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* the falling edge of launch_n only opens the master, so the NMOS is smaller
XB1 launch_n clk_b vdd vdd sky130_fd_pr__pfet_01v8 W=4.6 L=0.15 ad=1.334 as=1.334 pd=9.78 ps=9.78
XB2 launch_n clk_b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pass gate matched to XB1's delay, NMOS-heavy for the timed falling edge
XT1 launch_p vdd clk_b vss sky130_fd_pr__nfet_01v8 W=1.35 L=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XT2 launch_p vss clk_b vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* master latch, open while clk is low
* first stage small: light on q, drives only the second
XM1 stack_a q vdd vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM2 latch_a launch_n stack_a vdd sky130_fd_pr__pfet_01v8 W=1.2 L=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XM3 latch_a q vss vss sky130_fd_pr__nfet_01v8 W=0.6 L=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* sized to settle the output stage's gates within half a ring cycle at ss
XM4 stack_b latch_a vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 latch_q launch_n stack_b vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 latch_q latch_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down pull
* In pd the ring stops with clk high, which leaves latch_q floating and the
* output stage conducting both ways. Pulling latch_q low sets q high and
* latch_a low, a static state.
* minimum size, its drain junction loads latch_q
XMpd latch_q pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* Each edge of q is launched by the clock device next to q, one stage after the
* split. q is held only by its capacitance while clk is low.
* P stack sized for the N stack's delay, widths above minimum for matching
XS1 stack_up latch_q vdd vdd sky130_fd_pr__pfet_01v8 W=8.5 L=0.15 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16
XS2 q launch_p stack_up vdd sky130_fd_pr__pfet_01v8 W=8.5 L=0.15 nf=2 ad=1.232 as=2.465 pd=9.08 ps=18.16
XS3 q launch_n stack_down vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98
XS4 stack_down latch_q vss vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98

.ends
