* Two-stage starved inverter, for the netlist readers

.subckt starved in out bias vdd vss
XM1 top bias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1 as=1 pd=1 ps=1
XM2 out in top vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=1 as=1 pd=1 ps=1
XM3 out in bottom vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.3 ad=1 as=1 pd=1 ps=1
XM4 bottom bias vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=1 as=1 pd=1 ps=1 mult=2 m=2
XM5 load out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=1 as=1 pd=1 ps=1
XM6 load out vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=1 as=1 pd=1 ps=1
XR1 bias vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=20
C1 out vss 2f
C2 top vss 1f
.ends

.subckt pair in out vdd vss
Xfirst in middle middle vdd vss starved
Xsecond middle out middle vdd vss starved
C1 middle vss 3f
.ends
