* The same stage with its band filter on res_high_po

.subckt paths vctrl x1 vdd vss
XM1 raw raw vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1 as=1 pd=1 ps=1
XM2 raw ref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1 as=1 pd=1 ps=1
XR1 raw vbn vss sky130_fd_pr__res_high_po w=0.69 l=2166
XM3 vss vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=1 as=1 pd=1 ps=1
XM4 fsum vctrl src vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 ad=1 as=1 pd=1 ps=1
XR2 src vss vss sky130_fd_pr__res_high_po w=1.41 l=43.9
XM5 fsum fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1 as=1 pd=1 ps=1
XM6 x1 vbn vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1 as=1 pd=1 ps=1
XM7 x1 fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.5 ad=1 as=1 pd=1 ps=1
.ends
