* Lock window: the phase detector's pulses sampled a fixed delay after each input edge

.subckt lock_window ref fb pd up dn late early vdd vss

* input gates
* The reference keeps running in pd; gating it stops the delay lines and
* flip-flops switching. fb passes an identical gate, so both sides keep the
* same delay.
Xpd_inv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
Xref_gate ref pd_b vss vss vdd vdd ref_on sky130_fd_sc_hd__and2_1
Xfb_gate fb pd_b vss vss vdd vdd fb_on sky130_fd_sc_hd__and2_1

* ref delayed by about 2.2 ns at tt, its gate included
* Clock-delay buffers scale over corners like the PFD's own reset path, so the
* threshold (delay less the time up takes to fall at zero offset) moves much
* less than the delay does. Four of them put it near 1 ns, and the last one
* hands the flip-flop a 60 ps clock edge.
Xref_delay1 ref_on vss vss vdd vdd ref_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xref_delay2 ref_d1 vss vss vdd vdd ref_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xref_delay3 ref_d2 vss vss vdd vdd ref_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xref_delay4 ref_d3 vss vss vdd vdd ref_delayed sky130_fd_sc_hd__clkdlybuf4s50_1

* up still high at the delayed edge: fb lagged
* drive 1; the D pin adds under 2 fF to the pump's switch drive
Xlate ref_delayed up vss vss vdd vdd late sky130_fd_sc_hd__dfxtp_1

* fb side, built as the ref side
Xfb_delay1 fb_on vss vss vdd vdd fb_d1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xfb_delay2 fb_d1 vss vss vdd vdd fb_d2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xfb_delay3 fb_d2 vss vss vdd vdd fb_d3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xfb_delay4 fb_d3 vss vss vdd vdd fb_delayed sky130_fd_sc_hd__clkdlybuf4s50_1

* dn still high at the delayed edge: fb led
Xearly fb_delayed dn vss vss vdd vdd early sky130_fd_sc_hd__dfxtp_1

* estimated wire load, abutted cells in one row
C9 pd_b vss 1f
C10 ref_on vss 1f
C11 fb_on vss 1f
C1 ref_d1 vss 1f
C2 ref_d2 vss 1f
C3 ref_d3 vss 1f
C4 ref_delayed vss 1.5f
C5 fb_d1 vss 1f
C6 fb_d2 vss 1f
C7 fb_d3 vss 1f
C8 fb_delayed vss 1.5f

.ends
