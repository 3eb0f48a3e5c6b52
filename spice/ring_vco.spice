* Ring oscillator, three current-starved stages with a band DAC

.subckt ring_vco vctrl band0 band1 band2 ibias ring vdd vss

* reference stack
* lvt on top keeps the stack inside the bias output's compliance at ss
XM1 ibias ibias stack vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2 stack stack vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* unit current
* The offset current is the stack's lower gate-source voltage over XR1, the same
* resistor type as the fine path, so the fine share does not move with the
* resistor corner.
XM3 sum ibias base vss sky130_fd_pr__nfet_01v8_lvt W=7.92 L=2 ad=2.2968 as=2.2968 pd=16.42 ps=16.42
XR1 base vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=59.2
* Half of the unit is a copy of the constant-gm reference, which rises about 70%
* from -40 to 125 C. It makes up for the stages, whose frequency per unit of
* current falls 30% over the same span, so a band keeps its frequency when hot.
XM40 sum stack vss vss sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* lvt so the fine path still conducts at the window's bottom when cold
XM4 sum vctrl fine vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 fine vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=54.5

* junction clamps
* The xhigh_po model's resistance turns negative a few hundred volts up, which
* gives the DC solver a false solution with base near 50 kV. A p+ junction to vdd
* on each resistor node rules that out. The channels never conduct.
XM5 base vdd base vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 fine vdd fine vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* current summing
* lvt diode leaves XM3 and XM4 in saturation
XM7 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM8 unit sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* diode sized as one DAC unit
XM9 unit unit vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code unit
* A second V-to-I with twice the fine share feeds the code units. The stages give
* less frequency for each added unit in the upper bands, and the larger fine share
* there holds Kvco/f within 0.33 to 0.36 per volt over the bands that lock at tt.
* Its current is 1.25 base units at mid-window, so that band 7 keeps 15% over
* 950 MHz at ss.
XM41 sumb ibias baseb vss sky130_fd_pr__nfet_01v8_lvt W=7.92 L=2 ad=2.2968 as=2.2968 pd=16.42 ps=16.42
XR3 baseb vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=76.1
XM42 sumb stack vss vss sky130_fd_pr__nfet_01v8 W=6.2 L=2 ad=1.798 as=1.798 pd=12.98 ps=12.98
XM43 sumb vctrl fineb vss sky130_fd_pr__nfet_01v8_lvt W=7.9 L=1 ad=2.291 as=2.291 pd=16.38 ps=16.38
XR4 fineb vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=25.2
* junction clamps, as XM5 and XM6
XM44 baseb vdd baseb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM45 fineb vdd fineb vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM46 sumb sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
XM47 unitb sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=6.25 L=1 ad=1.8125 as=1.8125 pd=13.08 ps=13.08
XM48 unitb unitb vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* band DAC, 5 base units and a code unit for each step of the code
* Five base units keep the first step at 25%, which band 0 still overlaps at ss.
* The mirrors are wide for their current because at ss and 125 C vbp sits only
* 0.3 V above ground.
* switches repeat with their units, short L for a low drop
XM10 vbp unit vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=5 m=5
XM11 tap1 unitb vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12 vbp band0 tap1 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM13 tap2 unitb vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=2 m=2
XM14 vbp band1 tap2 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=2 m=2
XM15 tap4 unitb vss vss sky130_fd_pr__nfet_01v8 W=6 L=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=4 m=4
XM16 vbp band2 tap4 vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 mult=4 m=4

* starving bias, 1:17.5
XM17 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM18 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM19 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* starved stages
* The inverters are lvt because the standard PMOS threshold (about 1 V) leaves the
* starving devices no headroom at 1.71 V. The lvt PMOS sits at its own minimum L.
* The starving devices are kept narrow because the charge stored on sp and sn is
* dumped at every edge, which sped the ring up by 40% at -40 C with twice the width.
XM20 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=8 ad=20.3 as=25.375 pd=142.32 ps=177.9
XM21 x1 x3 sp1 vdd sky130_fd_pr__pfet_01v8_lvt W=84 L=0.35 nf=8 ad=12.18 as=15.225 pd=86.32 ps=107.9
XM22 x1 x3 sn1 vss sky130_fd_pr__nfet_01v8_lvt W=42 L=0.3 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM23 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 W=42 L=0.5 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM24 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=8 ad=20.3 as=25.375 pd=142.32 ps=177.9
XM25 x2 x1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt W=84 L=0.35 nf=8 ad=12.18 as=15.225 pd=86.32 ps=107.9
XM26 x2 x1 sn2 vss sky130_fd_pr__nfet_01v8_lvt W=42 L=0.3 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM27 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 W=42 L=0.5 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM28 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=8 ad=20.3 as=25.375 pd=142.32 ps=177.9
XM29 x3 x2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt W=84 L=0.35 nf=8 ad=12.18 as=15.225 pd=86.32 ps=107.9
XM30 x3 x2 sn3 vss sky130_fd_pr__nfet_01v8_lvt W=42 L=0.3 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM31 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 W=42 L=0.5 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4

* level restorer
* 2:1 P/N, a light first stage on x3
XM32 restore x3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM33 restore x3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34 ring restore vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM35 ring restore vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matching loads on x1 and x2
* each a copy of the restorer's first inverter
XM36 dummy1 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM37 dummy1 x1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38 dummy2 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM39 dummy2 x2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
* The stage nodes come from a floorplan of the ring. The three stages stand side
* by side at an 11 um pitch, each a column of its four 8-finger devices (17.5,
* 10.5, 5.25 and 5.25 um fingers) about 45 um tall. The figures use the kit's
* extraction values (magic tech file): M1 25.8 aF/um2 and 40.6 aF/um of edge,
* 44 aF/um of sidewall at 0.25 um, M2 17.5 and 37.8, poly 106 and 55.
C1 stack vss 1f
C2 base vss 1f
C3 sum vss 1f
C4 fine vss 1f
C5 unit vss 1f
* gate bus over three stages, 45 um M1 (4.0f) and 3 x 8 um of poly heads (3.9f)
C6 vbp vss 8f
C7 vbn vss 8f
C8 tap1 vss 1f
C9 tap2 vss 1f
C10 tap4 vss 1f
* drain strips, 63 um of M1 at 0.23 um (9.0f with the sidewall to the source
* strips), drain spine 35 um M1 (3.1f), 11 um M2 to the next stage (0.9f), its
* gate heads and riser (4.3f), load inverter tap (0.5f)
C11 x1 vss 18f
C12 x2 vss 18f
* as x1 without the hop, with the 30 um M2 feedback wire back to stage 1 (2.4f)
* and its sidewall to the x1 and x2 tracks (1.5f)
C13 x3 vss 21f
* starving drain and inverter source strips, 122 um M1 (10.7f), spine 22 um (2.0f)
C14 sp1 vss 13f
C15 sp2 vss 13f
C16 sp3 vss 13f
* the same on the NMOS side, 47 um of strips (4.1f) and 22 um of spine (2.0f)
C17 sn1 vss 6f
C18 sn2 vss 6f
C19 sn3 vss 6f
C20 restore vss 1f
C21 dummy1 vss 1f
C22 dummy2 vss 1f
C23 sumb vss 1f
C24 baseb vss 1f
C25 fineb vss 1f
C26 unitb vss 1f

.ends
