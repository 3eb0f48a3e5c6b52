* Swallow counter, 2-bit down counter on kit cells

.subckt swallow_counter clk s0 s1 load mc vdd vss

* clock buffer, drive 1 for three flip-flops
Xclock clk vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_1

* count down to zero and hold there, load takes S
Xdown0 c1 c0b vss vss vdd vdd step0 sky130_fd_sc_hd__and2_1
Xdown1 c1 c0 vss vss vdd vdd step1 sky130_fd_sc_hd__and2_1
Xpick0 step0 s0 load vss vss vdd vdd next0 sky130_fd_sc_hd__mux2_1
Xpick1 step1 s1 load vss vss vdd vdd next1 sky130_fd_sc_hd__mux2_1
Xbit0 ck next0 vss vss vdd vdd c0 c0b sky130_fd_sc_hd__dfxbp_1
Xbit1 ck next1 vss vss vdd vdd c1 sky130_fd_sc_hd__dfxtp_1

* mc registered as "next count is not zero", so it never glitches
* mc changes one clock-to-Q after out rises; the prescaler samples it at the third clk rise after out, 3 input periods later
Xany s0 s1 vss vss vdd vdd sany sky130_fd_sc_hd__or2_1
Xpickmc c1 sany load vss vss vdd vdd nextmc sky130_fd_sc_hd__mux2_1
Xmc ck nextmc vss vss vdd vdd mc sky130_fd_sc_hd__dfxtp_1

* estimated wire load
C1 ck vss 3f
C2 c0 vss 1f
C3 c0b vss 1f
C4 c1 vss 2f
C5 step0 vss 0.5f
C6 step1 vss 0.5f
C7 next0 vss 0.5f
C8 next1 vss 0.5f
C9 sany vss 0.5f
C10 nextmc vss 0.5f

.ends
