* Output clock buffer into the ADC's 300 fF sampling load

.subckt clock_buffer in out vdd vss

* P/N ratio in each stage for equal rise and fall delay
XM1 stage1 in vdd vdd sky130_fd_pr__pfet_01v8 W=6.3 L=0.15 ad=1.827 as=1.827 pd=13.18 ps=13.18
XM2 stage1 in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 stage2 stage1 vdd vdd sky130_fd_pr__pfet_01v8 W=12.6 L=0.15 nf=2 ad=1.827 as=3.654 pd=13.18 ps=26.36
XM4 stage2 stage1 vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* The taper is uneven on purpose. A small stage2 and a large last stage share
* the delay so that PMOS and NMOS drift over the corners cancels between the
* two output edges, divide2's stages included.
XM5 out stage2 vdd vdd sky130_fd_pr__pfet_01v8 W=54.3 L=0.15 nf=4 ad=7.873 as=11.81 pd=55.46 ps=83.19
XM6 out stage2 vss vss sky130_fd_pr__nfet_01v8 W=18 L=0.15 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74

* estimated wire load
C1 stage1 vss 1f
C2 stage2 vss 2f

.ends
