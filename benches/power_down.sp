Whole PLL in power-down, vctrl left at the window's top, bands 4 and 7

.include spice/pll.spice

* supplies
* Each copy of the IP has its own supply, metered by its source. The kit
* gates that stand in for the logic sit on a third supply, so that their
* current stays out of the figure.
Vband4 vdd4 0 {vdd}
Vband7 vdd7 0 {vdd}
Vlogic vlogic 0 {vdd}

* reference at 50 MHz through a kit buffer
* The reference keeps running while the IP is off, so the phase detector
* and the lock window see its edges.
Vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
Xref_buffer ref_src 0 0 vlogic vlogic ref sky130_fd_sc_hd__buf_2

* logic outputs in the sequencer's off state, through kit inverters
* pd and hold high, hold level middle, N = 19 (P = 4, S = 3)
Xpd 0 0 0 vlogic vlogic pd sky130_fd_sc_hd__inv_1
Xhold 0 0 0 vlogic vlogic hold sky130_fd_sc_hd__inv_1
Xlevel0 0 0 0 vlogic vlogic level0 sky130_fd_sc_hd__inv_1
Xlevel1 vlogic 0 0 vlogic vlogic level1 sky130_fd_sc_hd__inv_1
Xp0 vlogic 0 0 vlogic vlogic p0 sky130_fd_sc_hd__inv_1
Xp1 vlogic 0 0 vlogic vlogic p1 sky130_fd_sc_hd__inv_1
Xp2 0 0 0 vlogic vlogic p2 sky130_fd_sc_hd__inv_1
Xs0 0 0 0 vlogic vlogic s0 sky130_fd_sc_hd__inv_1
Xs1 0 0 0 vlogic vlogic s1 sky130_fd_sc_hd__inv_1

* band codes, 4 (the search's first) and 7 (the widest DAC)
Xhigh 0 0 0 vlogic vlogic one sky130_fd_sc_hd__inv_1
Xlow vlogic 0 0 vlogic vlogic zero sky130_fd_sc_hd__inv_1

* the two copies
Xpll4 ref out4 pd hold level0 level1 zero zero one p0 p1 p2 s0 s1 late4 early4 vdd4 0 pll
Xpll7 ref out7 pd hold level0 level1 one one one p0 p1 p2 s0 s1 late7 early7 vdd7 0 pll

* the ADC's sampling load and the lock detector's inputs
Cout4 out4 0 300f
Cout7 out7 0 300f
Clate4 late4 0 2f
Cearly4 early4 0 2f
Clate7 late7 0 2f
Cearly7 early7 0 2f

* vctrl left at the window's top, as when pd rises after a lock there
* vhold_gen's pd pull would drain it within microseconds; these sources hold it
* at the top, the ring's worst case, and take the pull's current off the supply.
Vleft4 xpll4.vctrl 0 {vdd-0.45}
Vleft7 xpll7.vctrl 0 {vdd-0.45}

* Trap rings on the supply current from one step to the next; the measure's
* windows end on time points, where the ringing cancels.
* In pd the ring, the prescaler's dynamic nodes and vhold_gen's string float or
* hang on leakage alone, and at ff and -40 C Newton, gmin and source stepping
* all failed; ngspice's transient fallback then landed on a false solution with
* nodes at hundreds of volts. 1 TOhm from every node to ground stands in for
* the leakage that sets them in silicon. With KLU no operating point was found
* at ff.
.options method=trap rshunt=1e12
.save v(vdd4) i(Vband4) i(Vband7) v(ref) v(xpll4.vctrl) v(xpll7.vctrl) v(xpll4.ring) v(xpll7.ring)
+ v(out4) v(out7)

.control
set wr_singlescale
set wr_vecnames

* 15 reference cycles, the last ten judged
* Only the gates behind the reference switch, so the step is left to the error
* control up to 1 ns. A 100 ps limit took 0.12 s of CPU a step for the two copies.
tran 20p 300n 0 1n
let band4_a = -i(Vband4)
let band7_a = -i(Vband7)
wrdata power_down.txt v(vdd4) v(ref) band4_a band7_a v(xpll4.vctrl) v(xpll7.vctrl) v(xpll4.ring) v(xpll7.ring) v(out4) v(out7)
.endc

.end
