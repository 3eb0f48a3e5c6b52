* Phase-frequency detector, tri-state

.subckt pfd ref fb up upb dn dnb vdd vss

* edge flip-flops
* drive 1, loads are a few local gates
Xff_up ref vdd rst_b vss vss vdd vdd qup sky130_fd_sc_hd__dfrtp_1
Xff_dn fb vdd rst_b vss vss vdd vdd qdn sky130_fd_sc_hd__dfrtp_1

* reset when both are high
Xand qup qdn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
* two stages set the overlap long enough for the pump to turn fully on
Xdelay1 both_b vss vss vdd vdd both_d sky130_fd_sc_hd__inv_1
Xdelay2 both_d vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1

* Each output pair comes from a cross-coupled NAND latch, so that one switch of a
* steering pair turns on before the other turns off. A gap with both off makes the
* pump's source node jump and costs charge that depends on vctrl. Both sides are
* built alike, so what the latch does to the pulse width cancels between up and dn.

* up side: complement and pass gate into the latch
* 2:1 P/N; the pass gate copies the inverter for equal delay
XM1 qup_n qup vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM2 qup_n qup vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM3 qup_d vdd qup vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM4 qup_d vss qup vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
* series NMOS as wide as the PMOS for equal edges
XM5 up_n qup_d up_n_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 up_n_s upb_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 up_n qup_d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 up_n upb_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 upb_n qup_n upb_n_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 upb_n_s up_n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM11 upb_n qup_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12 upb_n up_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one inverter, so up and upb are both low while they swap
* 2:1 P/N, stronger to drive the pump's switches
XM13 up up_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 up up_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM15 upb upb_n vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 upb upb_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dn side, built as the up side
XM17 qdn_n qdn vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM18 qdn_n qdn vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM19 qdn_d vdd qdn vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM20 qdn_d vss qdn vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM21 dnb_l qdn_d dnb_l_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 dnb_l_s dn_l vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM23 dnb_l qdn_d vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM24 dnb_l dn_l vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM25 dn_l qdn_n dn_l_s vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 dn_l_s dnb_l vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM27 dn_l qdn_n vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM28 dn_l dnb_l vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two inverters, so dn and dnb are both high while they swap
* 2:1 P/N; last pair as on the up side
XM29 dnb_m dnb_l vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM30 dnb_m dnb_l vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM31 dn_m dn_l vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XM32 dn_m dn_l vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM33 dnb dnb_m vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM34 dnb dnb_m vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM35 dn dn_m vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM36 dn dn_m vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire load
C1 qup vss 2f
C2 qdn vss 2f
C3 both_b vss 1f
C4 both_d vss 1f
C5 rst_b vss 2f
C6 qup_n vss 1f
C7 qup_d vss 1f
C8 up_n vss 2f
C9 upb_n vss 2f
C10 up_n_s vss 0.5f
C11 upb_n_s vss 0.5f
C12 qdn_n vss 1f
C13 qdn_d vss 1f
C14 dnb_l vss 2f
C15 dn_l vss 2f
C16 dnb_l_s vss 0.5f
C17 dn_l_s vss 0.5f
C18 dnb_m vss 1f
C19 dn_m vss 1f

.ends
