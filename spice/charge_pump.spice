* Charge pump, current steering with replica bias

.subckt charge_pump up upb dn dnb hold vhold ibias vctrl vdd vss

* reference, high-swing cascode
* two units, long L on the mirror for matching
XM1 ibias vcn ref_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XM2 ref_s ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2

* sink, 7 units of 5 uA
* Ratioed devices repeat one unit with m=, because a multi-finger device of the
* same total width runs 2% off a single finger. mult= scales the kit's mismatch
* to the same count of units.
XM3 sink_s ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=7 m=7
XM4 ndn vcn sink_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=7 m=7

* source, 7 units of 5 uA
* lvt so that vbp sits high enough for the amplifier's NMOS half. The units are
* large because the lvt PMOS has three times the NMOS's threshold mismatch.
* Source and sink units have four times the area of the first loop's at the
* same W/L: the one replica unit sets all seven, so its own mismatch reaches
* the output almost in full.
XM5 src_s vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=7 m=7
XM6 nup vcp src_s vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=7 m=7

* steering switches, equal sizes so that up and dn see the same load
XM7 pout dn ndn vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM8 dummy dnb ndn vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM9 pout upb nup vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XM10 dummy up nup vdd sky130_fd_pr__pfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* replica, two units of each row, for the row's centre once drawn; switches always on
* Two units, not one: the replica's own mismatch against the row's seven sets
* the locked pump's up and down match, and one unit left 4.45 ps of sigma.
XM11 rep_ps vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=2 m=2
XM12 rep_up vcp rep_ps vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2
* switches at 2/7 the steering width, for the same drop per unit
XM13 rep vss rep_up vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 rep vdd rep_dn vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 rep_dn vcn rep_ns vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XM16 rep_ns ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=2 m=2
* sets the replica amplifier's bandwidth
XC1 rep vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* vbp from a diode stack, trimmed by the amplifier
* three units: two through the source-unit diode, one through the trim
XM17 vbp ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=3 m=3
XM18 bias_ps vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=2 m=2
XM19 vbp vcp bias_ps vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2

* cascode gates
* one unit each into weak diodes, for high-swing cascode gates
XM20 vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM21 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 vcn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM23 vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* trim current into vbp
XM24 trim ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM25 trim trim vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 vbp trim vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica amplifier, NMOS half into vbp
* L=1 pair for a low offset between rep and vctrl
XM27 amp_a rep amp_tn vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM28 vbp vctrl amp_tn vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM29 amp_a amp_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM30 vbp amp_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM31 amp_tn ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica amplifier, PMOS half into the trim diode
* PMOS pair twice as wide, for its lower mobility
XM32 amp_b vctrl amp_tp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM33 trim rep amp_tp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM34 amp_b amp_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM35 trim amp_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM36 amp_tp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* dummy buffer
* sized as the replica amplifier, both halves
XM37 buf_a vctrl buf_tn vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM38 dummy dummy buf_tn vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM39 buf_a buf_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM40 dummy buf_a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM41 buf_tn ibias vss vss sky130_fd_pr__nfet_01v8 W=8 L=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM42 buf_b vctrl buf_tp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM43 dummy dummy buf_tp vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM44 buf_b buf_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM45 dummy buf_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM46 buf_tp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=4 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* carries the dummy through the pump's pulses, which the buffer is too slow to follow
XC2 dummy vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

* hold
* The pass gates are lvt for a low resistance at mid-rail. When off they see at
* least 0.45 V of reverse gate drive inside the window, so they do not leak.
* hold inverter, 2:1 P/N
XM47 hold_b hold vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM48 hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* pump to filter, open during hold
XM49 pout hold_b vctrl vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM50 pout hold vctrl vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* small, parks pout on the dummy during hold
XM51 pout hold dummy vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM52 pout hold_b dummy vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vctrl to vhold during hold
XM53 vctrl hold vhold vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
XM54 vctrl hold_b vhold vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16

* estimated wire load
C1 ref_s vss 0.5f
C2 vcn vss 3f
C3 vcp vss 3f
C4 vbp vss 4f
C5 sink_s vss 2f
C6 src_s vss 2f
C7 ndn vss 2f
C8 nup vss 2f
C9 pout vss 3f
C10 dummy vss 3f
C11 rep_ps vss 0.5f
C12 rep_up vss 0.5f
C13 rep vss 1f
C14 rep_dn vss 0.5f
C15 rep_ns vss 0.5f
C16 bias_ps vss 1f
C17 trim vss 2f
C18 amp_a vss 1f
C19 amp_tn vss 1f
C20 amp_b vss 1f
C21 amp_tp vss 1f
C22 buf_a vss 1f
C23 buf_tn vss 1f
C24 buf_b vss 1f
C25 buf_tp vss 1f
C26 hold_b vss 2f

.ends
