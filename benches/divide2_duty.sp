Duty cycle of the drawn divide2 through clock_buffer into the ADC load, on a ring-like clock

* supply probes
Vdd vdd 0 {vdd}
Vdivide vdd vdd_divide 0
Vbuffer vdd vdd_buffer 0

* clock with the ring's edge
* A pulse through a kit inverter stands for the last starved stage, and the
* ring's own level restorer (2/1 then 4/2 um, as XM32 to XM35 of ring_vco) drives
* the clock node, so divide2 sees the ring's edge into the ring's load.
.param period=1.6n
Vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {period / 2 - 100p} {period})
Xstage clk_src 0 0 vdd vdd x3 sky130_fd_sc_hd__inv_1
XMr1 restore x3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 restore x3 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3 ring restore vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMr4 ring restore 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the ring's other load: prescaler on its rail, mc low, the counters' clocks
Vpd pdsrc 0 {vdd}
Xpd pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen
* diodes stand for the pump's and the ring's bias inputs, as in the duty bench
XMcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring ibias_ring ibias_ring 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcomp iref_comp vddp vdd 0 compensator
Xmc vdd 0 0 vdd vdd mc sky130_fd_sc_hd__inv_1
Xpre ring mc pout vddp vdd 0 prescaler45
Xswallow_clock pout 0 0 vdd vdd swallow_clock sky130_fd_sc_hd__clkbuf_1
Xprogram_clock pout 0 0 vdd vdd program_clock sky130_fd_sc_hd__clkbuf_2

* output path, divide2 drawn and extracted
* The prescaler above is its schematic, which has no wire estimates of its own
* now; its clock input loads the ring a little less than the drawn one would.
Xdivide ring 0 q vdd_divide 0 divide2
Xbuffer q out vdd_buffer 0 clock_buffer
Cload out 0 300f

* wire estimates of the top level
Cw_ring ring 0 10f
Cw_q q 0 4f
Cw_pout pout 0 5f

.options method=trap

.control
set wr_singlescale
set wr_vecnames

* 20 ns for the bias and the rail, then eight ring cycles, 100 steps a cycle
foreach target 950 600
  let period = 1e-6 / $target
  alterparam period = $&period
  reset
  let step = period / 100
  let stop = 20n + 8 * period
  tran $&step $&stop 20n $&step
  wrdata duty_{$target}.txt v(out) v(ring) v(vdd) i(vdivide) i(vbuffer)
  destroy $curplot
end
.endc

.end
