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
XR1 base vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=22.36
* lvt so the fine path still conducts at the window's bottom when cold
XM4 sum vctrl fine vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2 fine vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=49.1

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
XM9 unit unit vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band DAC, 4 + code units
* switches repeat with their units, short L for a low drop
XM10 vbp unit vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XM11 tap1 unit vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 vbp band0 tap1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 tap2 unit vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
XM14 vbp band1 tap2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2
XM15 tap4 unit vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XM16 vbp band2 tap4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4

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
C1 stack vss 1f
C2 base vss 1f
C3 sum vss 1f
C4 fine vss 1f
C5 unit vss 1f
C6 vbp vss 3f
C7 vbn vss 3f
C8 tap1 vss 1f
C9 tap2 vss 1f
C10 tap4 vss 1f
C11 x1 vss 3f
C12 x2 vss 3f
C13 x3 vss 3f
C14 sp1 vss 1f
C15 sp2 vss 1f
C16 sp3 vss 1f
C17 sn1 vss 1f
C18 sn2 vss 1f
C19 sn3 vss 1f
C20 restore vss 1f
C21 dummy1 vss 1f
C22 dummy2 vss 1f

.ends
