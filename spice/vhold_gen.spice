* Hold-level generator, amplifier sensing vctrl through the pump's hold switch

.subckt vhold_gen pd hold level0 level1 vctrl vhold vdd vss

* level decode
* bottom_b is low for level 0, top high for levels 2 and 3, both only during hold
Xpd_inv pd vss vss vdd vdd pd_b sky130_fd_sc_hd__inv_1
Xhold_inv hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_1
Xbottom_or level0 level1 hold_b vss vss vdd vdd bottom_b sky130_fd_sc_hd__or3_1
Xtop_and hold level1 vss vss vdd vdd top sky130_fd_sc_hd__and2_1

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
* The amplifier holds sense at middle. With 100 kOhm from vctrl and 200 kOhm to
* a rail, vctrl sits a quarter of vdd from that rail, and at middle with
* neither rail switched in. Sensing vctrl itself takes the hold switch's drop
* out of the level. Outside hold the amplifier follows middle on vhold, which
* keeps the pump's off hold switches reverse biased and the amplifier settled.
* The gates are wide: 4.5 uA flows through them at the window's edges, and each
* rail switch's drop must stay near twice the sense gate's. The rail switches are
* 0.5 um long, since an off switch's leakage runs through Rfeedback into vctrl:
* at minimum length it moved the levels by 7.5 mV at ff and 125 C.
XMsense1 vctrl hold sense_f vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsense2 vctrl hold_b sense_f vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMfollow1 vhold hold_b sense_f vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMfollow2 vhold hold sense_f vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRfeedback sense_f sense vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRbottom1 sense bottom_a vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRbottom2 bottom_a bottom_s vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XMbottom bottom_s bottom_b vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRtop1 sense top_a vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XRtop2 top_a top_s vss sky130_fd_pr__res_xhigh_po w=0.69 l=34.5
XMtop top_s top vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* junction clamps on resistor-only nodes, against the xhigh_po model's false
* high-voltage solution, which stopped the operating point at ff, 125 C, 1.71 V
XMclamp1 ref_a vdd ref_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp2 ref_b vdd ref_b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp3 ref_c vdd ref_c vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp4 ref_d vdd ref_d vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp5 ref_e vdd ref_e vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp6 ref_f vdd ref_f vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp7 bottom_a vdd bottom_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp8 top_a vdd top_a vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp9 sense vdd sense vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMclamp10 miller vdd miller vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias, 5 uA from a resistor
XMbias_on bias_r pd vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRbias bias_r nbias vss sky130_fd_pr__res_xhigh_po w=0.69 l=80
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
* 1.8 kOhm, long and wide: bp2 < 0 in the xhigh_po model turns the resistance
* negative past 10 V across a 1.41 x 1.2 um one, and the operating point at ff
* found that false solution with the Miller node at 11.5 V; at this size, past 37 V.
XRnull miller vhold vss sky130_fd_pr__res_xhigh_po w=5.73 l=5.08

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
C13 bottom_a vss 0.5f
C14 bottom_s vss 1f
C15 top_a vss 0.5f
C16 top_s vss 1f
C17 bias_r vss 1f
C18 nbias vss 3f
C19 tail vss 1f
C20 mirror vss 1f
C21 stage1 vss 2f
C22 miller vss 1f

.ends
