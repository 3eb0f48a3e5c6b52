* Loop filter, second order

.subckt loop_filter vctrl vss

* 13 kOhm
* res_high_po at 1.41 um, as the pump reference, so Icp x R tracks
XR1 vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=55.30

* 40 pF and 2 pF in 1 pF units
XC1 zero vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=40 m=40
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 mult=2 m=2

* estimated wire load
C1 zero vss 2f

.ends
