Hold-level generator stepping vctrl through the three levels, pump running into its dummy

* supply, with the generator metered apart
Vdd vdd 0 {vdd}
Vgen_meter vdd vdd_gen 0

* reference at 50 MHz, fb 3 ns behind it, through kit buffers
Vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
Vfb fb_src 0 pulse(0 {vdd} 5n 60p 60p 9.94n 20n)
Xref_buffer ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xfb_buffer fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* logic outputs through kit inverters, changing 0.5 ns after a reference edge
* hold from 22.5 ns; levels middle, bottom, middle, top, middle, 12 cycles each
Vhold_src hold_src 0 pwl(0 {vdd} 22.5n {vdd} 22.56n 0)
Vlevel0_src level0_src 0 pwl(0 0 242.5n 0 242.56n {vdd} 482.5n {vdd} 482.56n 0 722.5n 0 722.56n {vdd}
+ 962.5n {vdd} 962.56n 0)
Vlevel1_src level1_src 0 pwl(0 {vdd} 722.5n {vdd} 722.56n 0 962.5n 0 962.56n {vdd})
Xhold_drive hold_src 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
Xlevel0_drive level0_src 0 0 vdd vdd level0 sky130_fd_sc_hd__inv_1
Xlevel1_drive level1_src 0 0 vdd vdd level1 sky130_fd_sc_hd__inv_1
Xpd_drive vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1

* bias, phase detector, pump and filter as in the loop
Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen
XMring1 ibias_ring ibias_ring ring_stack 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMring2 ring_stack ring_stack 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xcomp iref_comp vddp vdd 0 compensator
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb hold vhold ibias_cp vctrl vdd 0 charge_pump
Xfilter vctrl 0 loop_filter
Xgen pd hold level0 level1 vctrl vhold vdd_gen 0 vhold_gen

* wire estimates of the top level
Cw_up up 0 2f
Cw_upb upb 0 2f
Cw_dn dn 0 2f
Cw_dnb dnb 0 2f
Cw_vctrl vctrl 0 8f
Cw_vhold vhold 0 4f
Cw_hold hold 0 3f

* ring's input end on vctrl, as in the loop
XMvco_in vco_sum vctrl vco_fine 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRvco_fine vco_fine 0 0 sky130_fd_pr__res_high_po w=0.69 l=327.8
XMvco_load vco_sum vco_sum vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vctrl starts off mid-window, as after lock elsewhere
.ic v(vctrl)={0.5*vdd-0.2} v(xfilter.zero)={0.5*vdd-0.2}

.options method=trap
.save v(vdd) v(vctrl) v(vhold) v(hold) v(level0) v(level1) i(Vgen_meter)

.control
set wr_singlescale
set wr_vecnames
tran 20p 1205n 0 200p
wrdata vhold.txt v(vdd) v(vctrl) v(vhold) v(hold) v(level0) v(level1) i(Vgen_meter)
.endc

.end
