Hand-over from band search to the loop: band 5 tried, band 4 kept, hold falls

* sequence of the reference cycles
* band_search holds the kept band for its KEPT_SETTLE cycles before done, and
* the sequencer drops hold on the next edge, so the band's last change comes
* at least 16 cycles before hold falls.
.param cycle=20n
.param settle_cycles=16
.param edge=100p
.param band_change=50n
.param hold_fall={band_change + settle_cycles * cycle}
* starting levels, which the settled run and the .ac change
.param hold_start={vdd}
.param band0_start={vdd}

Vdd vdd 0 {vdd}

* logic outputs through 1 kOhm, as the control block drives them
* Band 5 from the operating point, where its filters stand settled, then
* band 4 (bit 0 falls) until hold falls.
Vpd pd_src 0 0
Rpd pd_src pd 1k
Vhold hold_src 0 pwl(0 {hold_start} {hold_fall} {hold_start} {hold_fall + edge} 0)
Rhold hold_src hold 1k
Vband0 band0_src 0 pwl(0 {band0_start} {band_change} {band0_start} {band_change + edge} 0)
Rband0 band0_src band0 1k
Vband1 band1_src 0 0
Rband1 band1_src band1 1k
Vband2 band2_src 0 {vdd}
Rband2 band2_src band2 1k

* vctrl at the middle hold level, where the loop takes it over
Vctrl vctrl_src 0 {vdd / 2}
Rctrl vctrl_src vctrl 1k

* moves the band current alone in the .ac, and nothing at DC
Iprobe 0 ibias_ring dc 0 ac 1u

* bias with the pump's input diode as its load
Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen
XMcp_load ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xvco vctrl band0 band1 band2 ibias_ring pd hold ring vdd 0 ring_vco

* the ring's loads in the loop
Xcomp iref_comp vddp vdd 0 compensator
Vmc mc_src 0 0
Rmc mc_src mc 1k
Xpre ring mc pout vddp vdd 0 prescaler45
Xcounter_clock1 pout 0 0 vdd vdd counter_clock1 sky130_fd_sc_hd__clkbuf_1
Xcounter_clock2 pout 0 0 vdd vdd counter_clock2 sky130_fd_sc_hd__clkbuf_2
Xdiv2 ring 0 q vdd 0 divide2
Xbuffer q out vdd 0 clock_buffer
Cout out 0 300f

* wire estimates of the top level
Cw_ring ring 0 10f
Cw_q q 0 4f
Cw_pout pout 0 5f
Cw_hold hold 0 3f
Cw_mc mc 0 3f
Cw_vddp vddp 0 5f
Cw_ibias_cp ibias_cp 0 5f
Cw_ibias_ring ibias_ring 0 5f
Cw_iref_comp iref_comp 0 5f

* kicks the ring off its metastable point
.ic v(xvco.x1)=0

* The filter nodes take 1 MOhm into 20 pF, so a step's error in the charge that
* the stages' edges couple onto vbn and vbp adds up over a run. Over the 180 ns
* after hold falls at ss, 25 ps with the default reltol moved the frequency by
* +0.06 MHz/us, 20 ps by +0.57, 10 ps by +0.30 and 5 ps by +0.02, against -0.10
* at 2.5 ps and -0.13 at 20 ps with reltol 1e-5. 25 ps with reltol 1e-4 reads
* -0.13 at 1.6 times the default's CPU time. The same error over a 20 us run
* would reach megahertz, so the runs stop 60 ns after hold falls and the
* filters' relaxation comes from their RC.
.options method=trap klu reltol=1e-4
.save v(ring) v(hold) v(band0) v(xvco.vbn) v(xvco.rawn) v(xvco.vbp) v(xvco.rawp)

.control
set wr_singlescale
set wr_vecnames

* the sequence, to 60 ns past hold's fall
tran 25p 430n 0 25p
wrdata handover.txt v(ring) v(hold) v(band0)
destroy all

* band 4 with its bypass on throughout: the levels the filters relax to
alterparam band0_start=0
alterparam hold_fall=1u
reset
tran 25p 360n 0 25p
wrdata settled.txt v(ring) v(hold) v(band0)
destroy all

* the filters' RC with the bypass open
alterparam hold_start=0
reset
ac dec 5 100 1meg
let vbn_re = real(v(xvco.vbn) / v(xvco.rawn))
let vbn_im = imag(v(xvco.vbn) / v(xvco.rawn))
let vbp_re = real(v(xvco.vbp) / v(xvco.rawp))
let vbp_im = imag(v(xvco.vbp) / v(xvco.rawp))
wrdata filter_ac.txt vbn_re vbn_im vbp_re vbp_im
.endc

.end
