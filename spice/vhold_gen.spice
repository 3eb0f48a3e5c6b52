* Hold-level generator, amplifier sensing vctrl through the pump's hold switch

.subckt vhold_gen pd hold level0 level1 vctrl vhold vdd vss

* level decode
* bottom_b is low for level 0, top high for levels 2 and 3, both only during hold
Xpd_inv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
Xhold_inv hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
Xbottom_or level0 level1 hold_b vss vss vdd vdd bottom_b sky130_fd_sc_hd__or3_1
Xtop_and hold level1 vss vss vdd vdd top sky130_fd_sc_hd__and2_1
Xbottom_inv bottom_b vss vss vdd vdd bottom sky130_fd_sc_hd__inv_1
Xtop_inv top vss vss vdd vdd top_b sky130_fd_sc_hd__inv_1

* mid-supply reference, 4 x 100 kOhm a side
XRref1 vdd ref_a vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRref2 ref_a ref_b vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRref3 ref_b ref_c vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRref4 ref_c middle vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRref5 middle ref_d vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRref6 ref_d ref_e vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRref7 ref_e ref_f vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRref8 ref_f ref_on vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
* wide, a few hundred ohms against 400 kOhm
XMref_on ref_on pd_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* filters the divider's noise at the amplifier's input
XCref middle vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* sense network
* The amplifier holds sense at middle, and vctrl reaches sense through
* Rfeedback. For the top level Rtop to vss and the edge current into sense give
* vctrl = vdd - Iedge x Rfeedback, and for the bottom Rbottom from vdd and the
* edge current out of sense give vctrl = Iedge x Rfeedback: the rail resistors
* equal Rfeedback, so vdd/2 cancels. With neither rail switched in vctrl sits at
* middle. Sensing vctrl itself takes the hold switch's drop out of the level.
* Outside hold the amplifier follows middle on vhold, which keeps the pump's off
* hold switches reverse biased and the amplifier settled.
* wide, for the edges' 4.5 uA
XMsense1 vctrl hold sense_f vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense2 vctrl hold_b sense_f vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMfollow1 vhold hold_b sense_f vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfollow2 vhold hold sense_f vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRfeedback sense_f sense vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRbottom bottom_s sense vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRtop sense top_s vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
* Rail switches 0.5 um long, since an off switch leaks through Rfeedback into
* vctrl (7.5 mV at minimum length, ff and 125 C). Their drop at 9 uA adds to the
* edges. Wider than this, the bottom switch's drain held sense up for 10 ns after
* the bottom level and the return to middle slowed by 40 ns at ss.
XMbottom bottom_s bottom_b vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=10.58 ps=21.16
XMtop top_s top vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* edge currents, two reference units each way
* The units run all the time and are steered to a rail when not selected, so they
* stay saturated. Switched off at their drains, they went into triode and dumped
* their channel charge onto edge_gate when switched on, and the top level took
* 146 ns to settle at tt. lvt steering switches, since sense sits near vdd/2.
XMedge_top1 edge_top edge_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMedge_top2 edge_top edge_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMedge_top_on sense top_b edge_top vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMedge_top_park edge_top top_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMedge_flip1 edge_flip edge_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMedge_flip2 edge_flip edge_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* narrow, so that edge_flip sits nearer the sinks' drains at vdd/2: at W = 4 the
* sinks read 0.6% high
XMedge_diode1 edge_flip edge_flip vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMedge_diode2 edge_flip edge_flip vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMedge_bottom1 edge_bottom edge_flip vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMedge_bottom2 edge_bottom edge_flip vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMedge_bottom_on sense bottom edge_bottom vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMedge_bottom_park edge_bottom bottom vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* edge reference, current-mode bandgap
* Each branch carries Vbe/R1 in its R1 and dVbe/R0 in its PNPs, with R1/R0 set
* for a flat sum from -40 to 125 C, and two branch currents through Rfeedback
* make the 0.45 V edge. The edge is thus a ratio of resistors. All of them are
* xhigh_po, so its spread cancels, and so does its temperature coefficient on
* silicon, which ngspice leaves out of xhigh_po. res_high_po would serve too, but at a sixth of
* the sheet resistance the 1.5 MOhm here would take about seven times the area.
* Moving R1 or R0 to another type alone would put that type's spread on the edge.
* branch units 8 um long for output resistance, since the branches sit near
* 0.75 V and sense near vdd/2
XMgap_a gap_a edge_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMgap_b gap_b edge_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XQgap_a vss vss gap_a sky130_fd_pr__pnp_05v5_W0p68L0p68
* R1, 2.25 uA a branch at tt
XRgap_a gap_a vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=189.3
XRgap_b gap_b vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=189.3
* R0 and 24 PNPs: 85 mV of dVbe, so that the amplifier's offset moves the edge
* only 0.5% a millivolt
XRgap_0 gap_b gap_e vss sky130_fd_pr__res_xhigh_po w=0.69 l=33.1
XQgap_b1 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b2 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b3 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b4 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b5 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b6 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b7 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b8 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b9 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b10 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b11 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b12 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b13 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b14 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b15 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b16 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b17 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b18 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b19 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b20 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b21 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b22 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b23 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
XQgap_b24 vss vss gap_e sky130_fd_pr__pnp_05v5_W0p68L0p68
* n+ junction clamps, since the PNPs do not stop a negative swing. A first deck's
* DC solution at -40 C put gap_a at -2.1 kV, on the xhigh_po model's false
* solution, and one in pd at ss put gap_e at -69 MV.
XMgap_clamp_a gap_a vss gap_a vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgap_clamp_b gap_b vss gap_b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgap_clamp_e gap_e vss gap_e vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference amplifier
* The tail is one flip unit. On the main amplifier's nbias, hold's rise kicked
* the tail and the reference took over 400 ns to settle. lvt inputs of 64 um2
* for offset, with the tail 0.21 V up at ss, where gap_a sits at 0.57 V. The
* loads run at the branch units' density, so edge_gate sits where the branches
* need it.
XMgap_tail gap_tail edge_flip vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgap_in_b gap_load gap_b gap_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
XMgap_in_a edge_gate gap_a gap_tail vss sky130_fd_pr__nfet_01v8_lvt W=32 L=2 nf=2 ad=4.64 as=9.28 pd=33.16 ps=66.32
XMgap_load1 gap_load gap_load vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMgap_load2 edge_gate gap_load vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MOS capacitor of about 5 pF to vdd as the loop's dominant pole, since by hand
* gap_b's own pole lies near 2 MHz. At 2 pF the reference rang for 1.5 us after
* pd fell (ss, -40 C). It also keeps the steering kicks off the edge currents.
XMgap_comp vdd edge_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=16 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* reference start-up and pd
* With both PNPs off the branches could rest at a low current through R1 alone.
* While gap_a is under an NMOS threshold, start stays high and pulls edge_gate
* down through a 2 um long device, which limits the kick.
XMgap_start_up start pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgap_start_sense start gap_a vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgap_start_kick edge_gate start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgap_start_off start pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMgap_off edge_gate pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* junction clamps on resistor-only nodes, against the xhigh_po model's false
* high-voltage solution, which stopped the operating point at ff, 125 C, 1.71 V
XMclamp1 ref_a vdd ref_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp2 ref_b vdd ref_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp3 ref_c vdd ref_c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* middle too: at ff the model bench's pump fit found a false solution of
* XRref5's model at 1e143 V once the bias resistors were res_high_po
XMclamp7 middle vdd middle vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp4 ref_d vdd ref_d vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp5 ref_e vdd ref_e vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp6 ref_f vdd ref_f vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp9 sense vdd sense vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp10 miller vdd miller vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias, 5 uA from a resistor
* res_high_po, 252 kOhm at 27 C, a type whose coefficient ngspice keeps
XMbias_on bias_r pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRbias bias_r nbias vss sky130_fd_pr__res_high_po w=0.69 l=534.7
XMbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbias_off nbias pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first stage, 20 uA
* lvt pair, for headroom with its inputs at vdd/2 at ss
XMtail tail nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMin1 mirror sense tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMin2 stage1 middle tail vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two units of 5 uA each side
XMload1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMload2 stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XMstage1_off stage1 pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage, 20 uA, and 60 uA more during hold
* Every output unit runs at the load units' 5 uA, so the driver sits at the
* mirror's gate voltage with no systematic offset in either mode. The hold
* units switch in as driver and sink pairs, which keeps vhold still when hold
* rises. In hold the sink takes the filter's 35 uA and still slews 2 pF down.
XMdrive vhold stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMsink vhold nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4
XMdrive_on drive_s hold_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMdrive_hold vhold stage1 drive_s vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12
XMsink_hold vhold nbias sink_s vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=12 m=12
XMsink_on sink_s hold vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pd pull
* In pd with hold high, vhold, vctrl through the pump's hold switches, the sense
* network and the Miller node have no other DC path. Left floating, the
* operating point found a false solution of the xhigh_po model across Rnull at
* ff. Restart from a discharged vctrl is the start-up bench's own case.
* 0.5 um long for its leakage on vhold outside pd. Alone into the filter's 42 pF
* from 1.35 V it starts at 92 uA at tt (148 uA at ff, -40 C), the filter's
* charge and not the supply's, and takes vctrl to a tenth in 0.76 us (0.44).
XMpd_pull vhold pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Miller compensation with a nulling resistor
XCmiller stage1 miller sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
* 1.82 kOhm of res_high_po, which is linear: on xhigh_po the operating point at
* ff once found a false solution of its model with the Miller node at 11.5 V.
XRnull miller vhold vss sky130_fd_pr__res_high_po w=1.41 l=6.70

* estimated wire load
C1 hold_b vss 2f
C23 pd_b vss 1f
C24 ref_on vss 0.5f
C25 drive_s vss 1f
C26 sink_s vss 1f
C2 bottom_b vss 2f
C3 top vss 2f
C4 ref_a vss 0.5f
C5 ref_b vss 0.5f
C6 ref_c vss 0.5f
C7 middle vss 3f
C8 ref_d vss 0.5f
C9 ref_e vss 0.5f
C10 ref_f vss 0.5f
C11 sense_f vss 1f
C12 sense vss 2f
C14 bottom_s vss 1f
C16 top_s vss 1f
C17 bias_r vss 1f
C18 nbias vss 3f
C19 tail vss 1f
C20 mirror vss 1f
C21 stage1 vss 2f
C22 miller vss 1f
C27 bottom vss 1f
C28 top_b vss 1f
C29 edge_top vss 2f
C30 edge_flip vss 2f
C31 edge_bottom vss 2f
C32 edge_gate vss 4f
C33 gap_a vss 2f
C34 gap_b vss 2f
C35 gap_e vss 2f
C36 gap_tail vss 1f
C37 gap_load vss 1f
C38 start vss 1f

.ends
