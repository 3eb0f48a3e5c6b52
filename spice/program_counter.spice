* Program counter, 3-bit down counter on kit cells

.subckt program_counter clk p0 p1 p2 load fb vdd vss

* clock buffer, drive 2 for five flip-flops
Xclock clk vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_2

* count down, load takes P
Xborrow q1 q0 vss vss vdd vdd borrow sky130_fd_sc_hd__nor2_1
Xtoggle1 q1 q0 vss vss vdd vdd step1 sky130_fd_sc_hd__xnor2_1
Xtoggle2 q2 borrow vss vss vdd vdd step2 sky130_fd_sc_hd__xor2_1
Xpick0 q0b p0 load vss vss vdd vdd next0 sky130_fd_sc_hd__mux2_1
Xpick1 step1 p1 load vss vss vdd vdd next1 sky130_fd_sc_hd__mux2_1
Xpick2 step2 p2 load vss vss vdd vdd next2 sky130_fd_sc_hd__mux2_1
Xbit0 ck next0 vss vss vdd vdd q0 q0b sky130_fd_sc_hd__dfxbp_1
Xbit1 ck next1 vss vss vdd vdd q1 sky130_fd_sc_hd__dfxtp_1
Xbit2 ck next2 vss vss vdd vdd q2 q2b sky130_fd_sc_hd__dfxbp_1

* terminal count decoded one state early and registered, so load and fb
* are glitch-free and high for exactly the last prescaler cycle
Xtwo q2b q1 q0b vss vss vdd vdd two sky130_fd_sc_hd__and3_1
Xload ck two vss vss vdd vdd load sky130_fd_sc_hd__dfxtp_1
* fb from its own flip-flop keeps the six select inputs on load off the phase edge
Xfb ck two vss vss vdd vdd fb_q sky130_fd_sc_hd__dfxtp_1
* The flip-flop alone gives fb a 100 ps edge against the reference's 30 ps, and the
* PFD then locks 35 ps off at vdd/2. A buffer like the reference's evens the edges.
Xfb_buffer fb_q vss vss vdd vdd fb sky130_fd_sc_hd__buf_2

* estimated wire load
C1 ck vss 4f
C2 q0 vss 1f
C3 q0b vss 1f
C4 q1 vss 1f
C5 q2 vss 1f
C6 q2b vss 1f
C7 borrow vss 0.5f
C8 step1 vss 0.5f
C9 step2 vss 0.5f
C10 next0 vss 0.5f
C11 next1 vss 0.5f
C12 next2 vss 0.5f
C13 two vss 0.5f
C14 fb_q vss 0.5f

.ends
