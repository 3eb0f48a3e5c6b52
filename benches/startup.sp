Start-up from discharged nodes: supply ramped, then pd released

* supply ramp
* 1 us, the fast end of the usual 1 to 10 us
* A slower ramp is not easier: after 10 us with pd high the held vctrl
* overshoots the middle level at the release and settles later.
.param ramp=1u
.param release={ramp + 100n}
Vdd vdd 0 pwl(0 0 {ramp} {vdd})

* pd from the logic through a kit inverter, released 100 ns after the ramp
* The logic holds pd high through reset, and the earliest enable write comes a
* few reference cycles after the supply is up. This is the worse case: with pd
* low from the start the outputs settled within 70 ns of the supply's arrival
* at tt and 190 ns at ss and -40 C, against 244 and 320 ns here.
Vpd pd_src 0 pwl(0 0 {release} 0 {release + 100p} {vdd})
Xpd pd_src 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* bias, its outputs metered
Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen
Vring_meter ibias_ring ring_bias 0
Vcp_meter ibias_cp cp_bias 0

* band 0; the logic writes the inverted bits
* Band search starts in band 4; the slower band 0 cuts the run by a third and
* gave the same settling times at tt.
Xb0 vdd 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
Xb1 vdd 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
Xb2 vdd 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1

* pump in hold, steering into its dummy, vctrl held at mid-window
Xhold 0 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
Xlevel0 0 0 0 vdd vdd level0 sky130_fd_sc_hd__inv_1
Xlevel1 vdd 0 0 vdd vdd level1 sky130_fd_sc_hd__inv_1
Xgen pd hold level0 level1 vctrl vhold vdd 0 vhold_gen
Cw_vhold vhold 0 4f
Xup vdd 0 0 vdd vdd up sky130_fd_sc_hd__inv_1
Xupb 0 0 0 vdd vdd upb sky130_fd_sc_hd__inv_1
Xdn vdd 0 0 vdd vdd dn sky130_fd_sc_hd__inv_1
Xdnb 0 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_1
Xpump up upb dn dnb hold vhold cp_bias vctrl vdd 0 charge_pump
Xfilter vctrl 0 loop_filter

* ring with its loads: prescaler on vddp, counter clock, divide2's clock input
Xring vctrl band0 band1 band2 ring_bias pd hold ring vdd 0 ring_vco
Xcomp iref_comp vddp vdd 0 compensator
Xmc vdd 0 0 vdd vdd mc sky130_fd_sc_hd__inv_1
Xpre ring mc pout vddp vdd 0 prescaler45
Xcount pout 0 0 vdd vdd count_clk sky130_fd_sc_hd__clkbuf_1
* divide2 and its buffer as their clock input's capacitance, which halves the run
Cdivide ring 0 10f

.save v(vdd) v(pd) v(vddp) v(vctrl) i(Vring_meter) i(Vcp_meter)
* No KLU: it moved the settling at tt by 0.2 ns, which moved the model's lock
* time, fitted on this deck, by a reference cycle.
.options method=trap

.control
set wr_singlescale
set wr_vecnames

* every node and source starts at 0 V; the record ends 1.3 us after the release
* The held vctrl is the slowest: the generator charges the filter's 40 pF through
* its 13 kOhm, so it needs the longer record.
* No frequency is measured, so the step is left to the error control up to
* 250 ps. Against 100 ps it takes 15% fewer iterations at tt, 20% at ss and
* -40 C and 2% at ff, and moves no settling time by more than 3 ns; 500 ps
* saved little more at tt. The record's length stays: ending it 100 ns sooner
* moves vctrl's settling by 8 to 13 ns.
tran 20p 2.4u 0 250p uic
let ring_a = i(Vring_meter)
let pump_a = i(Vcp_meter)
wrdata startup.txt v(vdd) v(pd) v(vddp) v(vctrl) ring_a pump_a
.endc

.end
