* Prescaler supply from threshold replicas, direct compensation

.subckt compensator iref vddp vdd vss

* threshold replicas on iref
* The NMOS runs at a high current density, so its overdrive grows as mobility
* falls and vddp comes out ordered ss > tt > ff. The PMOS is lvt to keep the
* stack under 1.4 V at ss, where the reference needs 0.3 V of headroom.
XM1 mid mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2 mid mid iref iref sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail and bleed, 10 uA each from the replica
* the bleed keeps the pass device conducting when the clock stops
XM3 tail mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4 vddp mid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* error amplifier
* long input pair for a low gm, which sets the loop's crossover
XM5 sense vddp tail vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 gate iref tail vss sky130_fd_pr__nfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt load leaves the input pair in saturation at 1.71 V
XM7 sense sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 gate sense vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass device
* minimum L, for a low drop at the prescaler's current
XM9 vddp gate vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* Miller compensation with a zero resistor
* The resistor, about 60 kOhm, puts a zero near crossover. Without it the loop
* rings when the load falls to the bleed current alone.
* xhigh_po, whose coefficient ngspice drops: a copy that keeps it (R 0.78 at
* 125 C, 1.17 at -40 C) left the prescaler bench at ss and ff unchanged and vddp
* settling in the startup bench at 212.5 against 213.8 ns at ss
XR1 gate zero vss sky130_fd_pr__res_xhigh_po w=0.35 l=8
* junction clamp, since the DC solver can run the resistor's model out of range
XM10 zero vdd zero vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC1 zero vddp sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* rail decoupling, 45 x 45 um (about 4.5 pF)
XC2 vddp vss sky130_fd_pr__cap_mim_m3_1 W=45 L=45

.ends
