* Bias generator, constant-gm core with start-up

.subckt bias_gen pd ibias_cp ibias_ring iref_comp vdd vss

* beta multiplier, 1:4 with source resistor
* long L against supply sensitivity
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 vbp vbn nsrc vss sky130_fd_pr__nfet_01v8 W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XM3 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* res_high_po, whose tc1 and tc2 ngspice keeps; 6.69 kOhm at 27 C
XR1 nsrc vss vss sky130_fd_pr__res_high_po w=1.41 l=27.84

* start-up
* weak pull-up, which XM7 overrides once the core runs
XM6 start pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7 start vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* long L limits the kick, which would otherwise overshoot the outputs by 3x
XM8 vbp start vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* minimum inverter; small switches only hold nodes at the rails
XM9 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM11 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 vbn pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 start pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 drive pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 vgs_mirror pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
* weak diode, so the mirrors under the cascodes stay saturated
XM16 vcas vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM17 vcas vcas vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump reference
* We force the gate-source voltage of XM19 across XR2, so Icp follows 1/R of the
* filter's resistor type. At the constant-gm current that voltage is nearly flat
* over temperature, since the falling threshold and rising overdrive cancel.
XM18 drive vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM19 drive vref vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM20 vgs_mirror drive vref vss sky130_fd_pr__nfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 72.4 kOhm, the filter resistor's type and width
XR2 vref vss vss sky130_fd_pr__res_high_po w=1.41 l=313.3
* lvt, since a standard PMOS diode above vref leaves XM20 in triode
XM22 vgs_mirror vgs_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 1:1 output mirror, wide cascode for headroom
XM23 cp_mid vgs_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XM24 ibias_cp vcas cp_mid vdd sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16

* ring reference, 2x
XM25 ring_mid vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XM26 ibias_ring vcas ring_mid vdd sky130_fd_pr__pfet_01v8 W=80 L=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74

* compensator reference
* no cascode, to leave 0.3 V of headroom above the replica stack
XM27 iref_comp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* estimated wire load
C1 vbn vss 2f
C2 vbp vss 3f
C3 nsrc vss 1f
C4 start vss 1f
C5 pdb vss 1f
C6 vcas vss 2f
C7 drive vss 1f
C8 vref vss 1f
C9 vgs_mirror vss 2f
C10 cp_mid vss 1f
C11 ring_mid vss 1f

.ends
