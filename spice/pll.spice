* Sampling-clock PLL, top level

.subckt pll ref out pd hold hold_level0 hold_level1 band0 band1 band2 p0 p1 p2 s0 s1 late early vdd vss

Xbias pd ibias_cp ibias_ring iref_comp vdd vss bias_gen

* phase detector, pump, filter
* The PFD is left ungated in pd and clocks on the running reference (1.2 uA at
* tt). Gating ref and fb with and2_1 cells doubled the lock offset's spread
* under mismatch on the pump bench.
Xpfd ref fb up upb dn dnb vdd vss pfd
Xpump up upb dn dnb hold vhold ibias_cp vctrl vdd vss charge_pump
Xfilter vctrl vss loop_filter

* hold levels for band search
Xhold pd hold hold_level0 hold_level1 vctrl vhold vdd vss vhold_gen

* phase flags for the lock detector
Xwindow ref fb pd up dn late early vdd vss lock_window

Xvco vctrl band0 band1 band2 ibias_ring pd hold ring vdd vss ring_vco

* pulse-swallow divider
Xcomp iref_comp vddp vdd vss compensator
Xpre ring mc pout vddp vdd vss prescaler45
Xswallow pout s0 s1 load mc vdd vss swallow_counter
Xprogram pout p0 p1 p2 load fb vdd vss program_counter

* output
Xdiv2 ring pd q vdd vss divide2
Xbuffer q out vdd vss clock_buffer

* estimated wire loads between blocks
Cw_ring ring vss 10f
Cw_q q vss 4f
Cw_fb fb vss 6f
Cw_pout pout vss 5f
Cw_mc mc vss 3f
Cw_load load vss 3f
Cw_up up vss 2f
Cw_upb upb vss 2f
Cw_dn dn vss 2f
Cw_dnb dnb vss 2f
Cw_up_window up vss 1f
Cw_dn_window dn vss 1f
Cw_vctrl vctrl vss 8f
Cw_vhold vhold vss 4f
Cw_hold hold vss 3f
Cw_vddp vddp vss 5f
Cw_ibias_cp ibias_cp vss 5f
Cw_ibias_ring ibias_ring vss 5f
Cw_iref_comp iref_comp vss 5f

.ends
