* Ring oscillator, three current-starved stages with an equal-ratio band DAC

.subckt ring_vco vctrl band0 band1 band2 ibias pd hold ring vdd vss

* power-down and band bits
* pd forces every inverted bit high and every bit low.
XM50 pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM51 pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM52 b0n band0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM53 b0n pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM54 b0n band0 nand0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM55 nand0 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM56 b1n band1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM57 b1n pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM58 b1n band1 nand1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM59 nand1 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM60 b2n band2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM61 b2n pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM62 b2n band2 nand2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM63 nand2 pdb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM64 b0p b0n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM65 b0p b0n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM66 b1p b1n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM67 b1p b1n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM68 b2p b2n vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM69 b2p b2n vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference stack
* lvt on top keeps the stack inside the bias output's compliance at ss
XM1 ibias ibias stack vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM2 stack stack vss vss sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* band units, 25 uA each
* The stages' frequency for a given current falls with temperature, and falls
* further the harder they are driven, so the upper bands need a current that rises
* more. The base unit takes 24% of its current from the stack's lower gate-source
* voltage over XR1 (-6% from -40 to 125 C at ss, res_high_po rising 9%) and 76%
* from the constant-gm reference (+58%); the segments' unit is all constant-gm
* current. On res_high_po one fifth from the constant-gm reference left N = 12
* at ss 279 mV under the window, one half N = 19 at ss 108 mV over it, 70% N = 12
* at ss 62 mV under it (doc/attempts/ring_temperature-4.md to -6.md).
* XM3 keeps its current density, so base keeps its level, and the unit keeps
* the old unit's 25.8 uA at tt, 27 C.
XM3 sum ibias base vss sky130_fd_pr__nfet_01v8_lvt W=10.06 L=2 nf=2 ad=1.459 as=2.917 pd=11.64 ps=23.28
* res_high_po, 147.9 kOhm at 27 C; ngspice keeps its tc1 and tc2
XR1 base vss vss sky130_fd_pr__res_high_po w=0.69 l=312.9
XM40 sum stack vss vss sky130_fd_pr__nfet_01v8 W=16.35 L=2 nf=2 ad=2.371 as=4.742 pd=17.67 ps=35.34
XM48 sumb stack vss vss sky130_fd_pr__nfet_01v8 W=25.5 L=2 nf=2 ad=3.698 as=7.395 pd=26.08 ps=52.16
* lvt diodes leave XM3, XM40 and XM48 in saturation
XM7 sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XM8 sumb sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* band DAC, equal ratios
* Over the crossings band 0's bottom moved 2.3 times (314 to 724 MHz) with the
* resistor and process, and the window needs 950/600 = 1.58, so the ring must span
* about 1.58 x 2.3 = 3.7 in all. Eight bands starting r = 1.157 apart, each
* 1.33 wide, give 1.157^7 x 1.33 = 3.7, and adjacent bands share (1.33 - 1.157) /
* 0.33 = 52% of a band. The stages give less frequency for each added microampere
* the harder they run (f goes as I^1.0 in band 0 and I^0.5 in band 7 at tt), so
* the current steps grow with the band: the thermometer segments weigh 0.147,
* 0.168, 0.206, 0.257, 0.332, 0.457 and 0.711 of the 57 um base, all at L = 2,
* read off the ring's measured frequency against current at tt.
XM10 draw0 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=57 L=2 nf=8 ad=16.53 as=16.53 pd=114.6 ps=114.6
XM11 draw1 sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8.362 L=2 nf=2 ad=2.425 as=2.425 pd=17.3 ps=17.3
XM12 draw2 sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=9.587 L=2 nf=2 ad=2.78 as=2.78 pd=19.75 ps=19.75
XM13 draw3 sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=11.74 L=2 nf=2 ad=3.404 as=3.404 pd=24.05 ps=24.05
XM14 draw4 sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=14.64 L=2 nf=2 ad=4.245 as=4.245 pd=29.86 ps=29.86
XM15 draw5 sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=18.95 L=2 nf=2 ad=5.495 as=5.495 pd=38.47 ps=38.47
XM16 draw6 sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=26.04 L=2 nf=2 ad=7.551 as=7.551 pd=52.66 ps=52.66
XM17 draw7 sumb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40.54 L=2 nf=4 ad=11.76 as=11.76 pd=81.67 ps=81.67
* base segment's pd switch; the others open with their bits
XM18 draw0 pd rawn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* segment 1: any bit
XM19 draw1 b0n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM20 draw1 b1n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM21 draw1 b2n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* segment 2: band1 or band2
XM22 draw2 b1n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM23 draw2 b2n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* segment 3: band2, or band1 and band0
XM24 draw3 b2n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM25 draw3 b1n dser3 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM26 dser3 b0n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* segment 4: band2
XM27 draw4 b2n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* segment 5: band2, and band1 or band0
XM28 draw5 b2n dser5 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM29 dser5 b1n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM30 dser5 b0n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* segment 6: band2 and band1
XM31 draw6 b2n dser6 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM32 dser6 b1n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* segment 7: all three
XM33 draw7 b2n dser7a vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM34 dser7a b1n dser7b vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM35 dser7b b0n rawn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* off segments steered to vss
* An off segment's mirror pulls its drain to vdd, and its lvt switches then leak
* into rawn: 15 uA at ff and 125 C, 13% of band 0, which made band 0's drift
* with temperature differ by 20 points between ss and ff. Pulled to vss, the
* drain sits under rawn and the switches are reverse-biased. Each network is
* the dual of the segment's switches, so it conducts exactly when they are off.
XM170 draw1 b0n s1a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM171 s1a b1n s1b vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM172 s1b b2n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM173 draw2 b1n s2a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM174 s2a b2n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM175 draw3 b2n s3a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM176 s3a b1n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM177 s3a b0n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM178 draw4 b2n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM179 draw5 b2n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM180 draw5 b1n s5a vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM181 s5a b0n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM182 draw6 b2n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM183 draw6 b1n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM184 draw7 b2n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM185 draw7 b1n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM186 draw7 b0n vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band current into the stages, 1:8
* 100 uA in band 0 keeps the diode's 1/gm near 1.5 kOhm, so the filter settles in
* 40 ns with its bypass on, five times within the search's 8 settling cycles.
XM36 rawn rawn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM37 rawp rawn vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM38 rawp rawp vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58

* band filters, 1 MOhm and 20 pF, 8 kHz
* The loop crosses over near 2 MHz and its zero sits near 300 kHz, so the DAC's
* and bias_gen's noise above 8 kHz is cut before the loop stops suppressing the
* ring's. The resistor's own noise integrates to kT/C below the corner, where the
* loop suppresses it. The filters carry no vctrl signal, so they add no pole to
* the loop. During hold the band may change, and the bypass switches settle the
* filters within the search's settling cycles.
* res_high_po, 1.02 MOhm at 2166 um (the xhigh_po before read 0.997): that type's
* behavioural body found false operating points here, 0.83 V across it with no
* current and the band gates near the rails (duty bench, tt, mismatch sample 24)
XR5 rawn vbn vss sky130_fd_pr__res_high_po w=0.69 l=2166
XR6 rawp vbp vss sky130_fd_pr__res_high_po w=0.69 l=2166
* vbn sits near 1 V, where an NMOS switch alone left 60 mV after the 8 cycles, so
* an lvt PMOS on holdb joins it
XM41 rawn hold vbn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM45 rawn holdb vbn vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM42 rawp hold vbp vss sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM46 holdb hold vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM47 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* gate capacitors, 20 x 10 um x 12 each, under the DAC's routing
XM43 vss vbn vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=12 m=12
XM44 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=12 m=12

* fine V-to-I, the same segments as the band DAC
* Each segment is its own degenerated follower on vctrl, width and conductance in
* the segment's weight, so the fine current is a fixed share of the band current
* in every band. Base: 21 um over 10.4 kOhm of res_high_po, whose coefficient
* ngspice keeps (the resistances of the xhigh_po before). The fine segments grow faster than the
* band's (0.155 to 1.302 of the base), since a band needs a larger share of fine
* current for the same 1.33 span where the stages run harder.
* lvt so the fine path still conducts at the window's bottom when cold.
* The switches sit under the resistors with their sources on vss. Between follower
* and resistor they cut off at the window's top at ss and 1.71 V, where band 3
* then fell with vctrl.
XM70 fsum vctrl fsrc0 vss sky130_fd_pr__nfet_01v8_lvt W=21 L=1 nf=4 ad=6.09 as=6.09 pd=42.58 ps=42.58
XM80 fres0 pdb vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR10 fsrc0 fres0 vss sky130_fd_pr__res_high_po w=1.41 l=43.9
* segment 1: any bit
XM71 fsum vctrl fsrc1 vss sky130_fd_pr__nfet_01v8_lvt W=3.247 L=1 ad=0.9415 as=0.9415 pd=7.073 ps=7.073
XM81 fres1 b0p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM82 fres1 b1p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM83 fres1 b2p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR11 fsrc1 fres1 vss sky130_fd_pr__res_high_po w=1.41 l=289.5
* segment 2: band1 or band2
XM72 fsum vctrl fsrc2 vss sky130_fd_pr__nfet_01v8_lvt W=4.92 L=1 ad=1.427 as=1.427 pd=10.42 ps=10.42
XM84 fres2 b1p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM85 fres2 b2p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR12 fsrc2 fres2 vss sky130_fd_pr__res_high_po w=1.41 l=190.66
* segment 3: band2, or band1 and band0
XM73 fsum vctrl fsrc3 vss sky130_fd_pr__nfet_01v8_lvt W=6.533 L=1 ad=1.895 as=1.895 pd=13.65 ps=13.65
XM86 fres3 b2p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM87 fres3 b1p fser3a vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM88 fser3a b0p vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR13 fsrc3 fres3 vss sky130_fd_pr__res_high_po w=1.41 l=143.36
* segment 4: band2
XM74 fsum vctrl fsrc4 vss sky130_fd_pr__nfet_01v8_lvt W=8.73 L=1 ad=2.532 as=2.532 pd=18.04 ps=18.04
XM89 fres4 b2p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR14 fsrc4 fres4 vss sky130_fd_pr__res_high_po w=1.41 l=107.03
* segment 5: band2, and band1 or band0
XM75 fsum vctrl fsrc5 vss sky130_fd_pr__nfet_01v8_lvt W=12.14 L=1 ad=3.522 as=3.522 pd=24.87 ps=24.87
XM90 fres5 b2p fser5 vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM91 fser5 b1p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM92 fser5 b0p vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR15 fsrc5 fres5 vss sky130_fd_pr__res_high_po w=1.41 l=76.66
* segment 6: band2 and band1
XM76 fsum vctrl fsrc6 vss sky130_fd_pr__nfet_01v8_lvt W=17.54 L=1 ad=5.086 as=5.086 pd=35.65 ps=35.65
XM93 fres6 b2p fser6a vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM94 fser6a b1p vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR16 fsrc6 fres6 vss sky130_fd_pr__res_high_po w=1.41 l=52.76
* segment 7: all three
XM77 fsum vctrl fsrc7 vss sky130_fd_pr__nfet_01v8_lvt W=27.35 L=1 ad=7.931 as=7.931 pd=55.28 ps=55.28
XM95 fres7 b2p fser7a vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM96 fser7a b1p fser7b vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM97 fser7b b0p vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR17 fsrc7 fres7 vss sky130_fd_pr__res_high_po w=1.41 l=33.49

* junction clamps
* With its switches off a segment's resistor has no DC path at either end; on
* xhigh_po, band 4 at the window's top then found a false solution at 13.9 mW.
XM160 fsrc0 vdd fsrc0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM161 fsrc1 vdd fsrc1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM162 fsrc2 vdd fsrc2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM163 fsrc3 vdd fsrc3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM164 fsrc4 vdd fsrc4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM165 fsrc5 vdd fsrc5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM166 fsrc6 vdd fsrc6 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM167 fsrc7 vdd fsrc7 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM150 fres0 vdd fres0 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM151 fres1 vdd fres1 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM152 fres2 vdd fres2 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM153 fres3 vdd fres3 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM154 fres4 vdd fres4 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM155 fres5 vdd fres5 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM156 fres6 vdd fres6 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM157 fres7 vdd fres7 vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fine current into the stages, 1:4, unfiltered
* lvt, since an lvt diode leaves the followers in saturation at the window's top;
* the stages' fine PMOS are lvt to match it. The diodes are four times as long as
* the stages' fine devices, for flicker: the fine path is unfiltered, and at
* L = 0.5 the diodes set 8.3 of the 10.8 ps of jitter at N = 12, tt. XM111 and
* XM112 keep the W/L of 15/0.5. XM113 is a quarter narrower than 16/2, because the
* stages' short NMOS have the higher threshold: at 16/2 they carried well under
* four times its current at low vctrl, and bandwidth_typical_low fell to 1.41 MHz.
XM111 fsum fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=4 ad=8.7 as=10.875 pd=61.16 ps=76.45
XM112 vfn fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=4 ad=8.7 as=10.875 pd=61.16 ps=76.45
XM113 vfn vfn vss vss sky130_fd_pr__nfet_01v8 W=12 L=2 nf=2 ad=1.74 as=2.175 pd=13.16 ps=16.45

* power-down pulls
* Every bias to its off rail and every stage node to a rail, so that neither the
* held vctrl nor a floating stage node draws current.
XM100 ibias pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM101 sum pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM115 sumb pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM102 rawn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the filtered nodes' pulls are long: at L = 0.15 XM106 leaked 9.5 nA at ff, 1.71 V,
* 125 C, 9.5 mV across the 1 MOhm once the bypass opens
XM103 vbn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM104 vfn pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM105 rawp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM106 vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM107 fsum pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM108 x1 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM109 x2 pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM110 x3 pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* starved stages
* The inverters are lvt because the standard PMOS threshold (about 1 V) leaves the
* starving devices no headroom at 1.71 V. The lvt PMOS sits at its own minimum L.
* Each side starves through a band device on its filtered bias and a fine device
* on the fine bias, together as wide as the single devices they replace. The
* starving devices are kept narrow because the charge stored on sp and sn is
* dumped at every edge, which sped the ring up by 40% at -40 C with twice the width.
XM120 sp1 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=8 ad=13.92 as=17.4 pd=99.32 ps=124.15
XM121 sp1 fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=4 ad=8.7 as=10.875 pd=61.16 ps=76.45
XM122 x1 x3 sp1 vdd sky130_fd_pr__pfet_01v8_lvt W=84 L=0.35 nf=8 ad=12.18 as=15.225 pd=86.32 ps=107.9
XM123 x1 x3 sn1 vss sky130_fd_pr__nfet_01v8_lvt W=42 L=0.3 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM124 sn1 vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=41.16 ps=51.45
XM125 sn1 vfn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45
XM126 sp2 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=8 ad=13.92 as=17.4 pd=99.32 ps=124.15
XM127 sp2 fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=4 ad=8.7 as=10.875 pd=61.16 ps=76.45
XM128 x2 x1 sp2 vdd sky130_fd_pr__pfet_01v8_lvt W=84 L=0.35 nf=8 ad=12.18 as=15.225 pd=86.32 ps=107.9
XM129 x2 x1 sn2 vss sky130_fd_pr__nfet_01v8_lvt W=42 L=0.3 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM130 sn2 vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=41.16 ps=51.45
XM131 sn2 vfn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45
XM132 sp3 vbp vdd vdd sky130_fd_pr__pfet_01v8 W=96 L=0.5 nf=8 ad=13.92 as=17.4 pd=99.32 ps=124.15
XM133 sp3 fsum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=0.5 nf=4 ad=8.7 as=10.875 pd=61.16 ps=76.45
XM134 x3 x2 sp3 vdd sky130_fd_pr__pfet_01v8_lvt W=84 L=0.35 nf=8 ad=12.18 as=15.225 pd=86.32 ps=107.9
XM135 x3 x2 sn3 vss sky130_fd_pr__nfet_01v8_lvt W=42 L=0.3 nf=8 ad=6.09 as=7.6125 pd=44.32 ps=55.4
XM136 sn3 vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=41.16 ps=51.45
XM137 sn3 vfn vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=2.9 pd=17.16 ps=21.45

* level restorer
* 2:1 P/N, a light first stage on x3
XM140 restore x3 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM141 restore x3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM142 ring restore vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM143 ring restore vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* matching loads on x1 and x2
* each a copy of the restorer's first inverter
XM144 dummy1 x1 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM145 dummy1 x1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM146 dummy2 x2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM147 dummy2 x2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire load
* The stage nodes come from a floorplan of the ring. The three stages stand side
* by side at an 11 um pitch, each a column of its 8-finger devices about 45 um
* tall. The figures use the kit's extraction values (magic tech file): M1
* 25.8 aF/um2 and 40.6 aF/um of edge, 44 aF/um of sidewall at 0.25 um, M2 17.5
* and 37.8, poly 106 and 55.
C1 stack vss 1f
C2 base vss 1f
C3 sum vss 2f
C4 sumb vss 4f
C5 rawn vss 2f
C6 rawp vss 2f
* gate buses over three stages, 45 um M1 (4.0f) and 3 x 8 um of poly heads (3.9f)
C7 vbp vss 8f
C8 vbn vss 8f
C9 fsum vss 8f
C10 vfn vss 8f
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

.ends
