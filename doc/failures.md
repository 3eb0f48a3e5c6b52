# Design failures

Each entry is something that did not work, with its cause and the fix. Figures are schematic.

## Loop

**Behavioural loop started 9 ns off.** The first behavioural deck let the divider start from a count of zero, so its first feedback edge came at 0.5 ns, 9 ns ahead of the reference. The loop then settled from a 9 ns error and still showed 66 ps after 1.7 us. Fix: the reference is timed from the first feedback edge, so the loop starts from the intended 0.5 ns step. The behavioural deck presets the divider's count, and the transistor bench finds the first feedback edge in a short run with the reference held low.

## bias_gen and ring_vco

**Standard-threshold starved inverters.** With the PMOS threshold near 1 V the starving devices had no headroom at 1.71 V, and the frequency rose only as the square root of the current. Fix: lvt inverters.

**Ring summing diode left the V-to-I in triode.** A standard PMOS diode sat 0.6 V below vdd, leaving the offset and vctrl NMOS devices with almost no drain voltage. Fix: an lvt diode and mirror. The pump reference in bias_gen had the same fault, where a standard PMOS diode stacked on a gate-source voltage needed more than 1.8 V. Same fix.

**Start-up overshoot.** The start-up's sense node sat at 0.65 V and kept injecting current into the core, and the first fixed version overshot the outputs by 3x. Fix: a 4/1 um sense NMOS, a 20 um long pull-up and a 2 um long injector.

**iref_comp 10% low.** Its output device was 4 um long against a 2 um core device. Fix: the core's own device size.

**Fine share moved with the resistor corner.** With the offset current taken from a constant-gm mirror and the fine current from vctrl over xhigh_po, kappa spread from 0.125 to 0.40 per volt. Fix: the offset is a gate-source voltage over the same resistor type.

**False DC solution.** The xhigh_po model's resistance turns negative a few hundred volts up, and with an initial condition on the ring the solver put a resistor node at 48.6 kV, so the ring ran at 60 MHz. Fix: a PMOS junction clamp to vdd on every resistor node that has no other DC path. The compensator's Miller resistor later gave the same out-of-range error during the DC solution at ss, and got the same clamp.

**Control-language comparisons.** In ngspice's control language `<` and `>` are file redirections, which broke the bench's loops. Fix: `lt` and `gt`.

**Faster when cold.** Charge stored under 280 um wide starving devices made band 0 run at 657 MHz at tt and -40 C, over the 600 MHz limit, and at ss and -40 C the frequency fell as vctrl rose. Fix: starving devices of half the width, a DAC offset of 4 units and a larger fine share.

**Starving devices next to the output.** Tried and dropped, because the ring became switch-limited at 189 to 330 MHz.

**Slower when hot.** At a fixed band and vctrl the ring fell 22% from -40 to 125 C at tt. The stages give 30% less frequency for each microampere when hot, and the unit current rose only 10%. Fix: half of each unit is a copy of the constant-gm reference, which rises about 70% over the range. Over -40 to 125 C a band's mid-window frequency now moves by -8.8 to +2.8% at tt, -6.7 to -3.3% at ss and -7.6 to +17% at ff, where band 0 gains most.

**xhigh_po has no temperature coefficient in ngspice.** Its body resistance depends on its own voltage, so ngspice builds it as a behavioural resistor and drops the model's tc1 of -2.5e-3 per kelvin. Only the head resistors keep theirs. A 0.5 V drop across one gave 7.090, 7.089 and 7.092 uA at -40, 27 and 125 C. The offset and fine currents are therefore flat over temperature in every bench, and a part whose resistor does have that coefficient would run hot bands faster than simulated. The combined models that signoff reads do the same (finding 27): the card gives R(125 C) / R(27 C) = 0.78 and R(-40 C) / R(27 C) = 1.17, and every ss and ff figure resting on bias_gen's references, the ring's base unit and fine followers, the filter's zero or vhold_gen's bias was made on a flat resistor. Fix: each of those is res_high_po, a head and a body of plain model resistors whose tc1 and tc2 ngspice keeps (+9.3% from -40 to 125 C), at the resistance it had at 27 C; the resistor bench (row resistor_tc) fails a flat resistor by 5.8%. xhigh_po stays only where no current rests on it: vhold_gen's ratio string and bandgap, whose edge is a ratio of its resistors, and the drawn compensator's Miller resistor. The band filters stayed xhigh_po at first too (next note).

**Off segments leaked into the band current when hot.** With the base unit rebalanced on res_high_po, band 0 drifted -22.9% from -40 to 125 C at ss and -2.3% at ff. At ff and 125 C the lvt switches of the seven off segments leaked 14.9 uA into rawn (0.5 uA at ss), 13% of band 0's current, since each off segment's mirror pulls its drain to vdd and leaves the switches a full Vds at Vgs = 0. Fix: an NMOS network on each segment's drain, the dual of its switches, pulls the drain to vss while the segment is off, so the switches are reverse-biased; band 0's current then rises 26% and 27% over the range at ss and ff.

**Base unit rebalanced at the wrong temperature.** Moving the base unit toward constant-gm current, we kept its current at ss and -40 C. The constant-gm share rises fastest with temperature, so at 76% the unit ran 21.8% more current at tt and 27 C than before, kappa fell by 15%, the model bench's smallest bandwidth at tt fell to 1.36 MHz (under 1.5) and band 0's bottom rose to 687.0 MHz at ss, -40 C and low resistors. The constant-gm current also goes as 1/R², so low resistors raise it more than a V/R current. Fix: both parts scaled to the old unit's 25.8 uA at tt, 27 C; band 0's bottom there is 591.5 MHz.

**False operating points across the band filters.** The first whole CI run on res_high_po failed the duty bench at tt in mismatch sample 24: from the fourth of its eight runs on, the operating point held 0.83 V across the xhigh_po body of the band filter XR5 with no current through it, and 1.2 V across XR6, so vbn sat at 0.16 V and vbp at 1.56 V, the band current never reached the stages, and the ring ran at 570 MHz where it had read 952 MHz in band 4 a run before. The 1 MOhm filters carry no DC current, so nothing but the resistor ties vbn to rawn, and the behavioural body's solution is not unique there. Fix: both band filters on res_high_po, 2166 um at 0.69 um, 1.02 MOhm against the 0.997 MOhm of the xhigh_po, a plain model resistor that has one solution and whose thermal noise ngspice keeps, so noise/ counts it in the band-filter group without the hand-made copy.

**A planted fault that no longer applied.** The faults check of the same run stopped on `filter_resistor`: its patch still named the loop filter's xhigh_po line, which the move to res_high_po had changed, so patch failed and the fault was never simulated. Fix: the patch halves the res_high_po resistor's length, 55.30 to 27.65 um.

**Band mirrors out of headroom at ss.** At ss and 125 C vbp sat 0.31 V above ground, the band mirrors ran in triode, and the top bands stepped by only 4 to 5%. Band 7 stopped at 1041 MHz. Fix: mirrors of twice the width, switches three times as wide, and code units of 1.25 base units.

**Wider starving devices for the top margin.** Tried at 1.3 times the width: band 7 reached 1263 MHz at ss and 125 C, but band 0 ran at 821 MHz at ss, -40 C and low resistors, charge sharing again. Dropped.

**Code units of 1.5 with four base units.** Band 7 reached 1173 MHz at ss, but the first step grew to 41% and band 0 no longer overlapped band 1 (2.7% at tt, -30% at ss). Fix: five base units and code units of 1.25.

**Kvco/f fell with the band.** The stages give less frequency for each added unit in the upper bands, so kappa ran from 0.41 per volt in band 0 to 0.25 in band 7 at tt. Fix: the code units come from a second V-to-I with twice the fine share of the base units.

**Fast process, hot and low supply.** At ff, 1.71 V and 125 C, outside the signoff corners, the linear DAC's band 0 bottomed out at 632 MHz and bands 0 and 1 overlapped by only 3% (ring bench, scratch corner), so N = 12 had no band there. Fix: the equal-ratio DAC (crossings/results.md has today's figures).

**Band current as noisy as its unit diode.** The noise budget put 99% of the jitter (106 to 111 ps) on the ring's bias chain. The 12 uA unit of W = 4, L = 1 devices went through two mirrors and a gain of 17.5 into the stages, and nothing filtered it inside the loop's bandwidth. Fix: band and fine paths apart, the band bias filtered at 8 kHz with a bypass during hold, 25 uA units of four times the area and a 1:8 mirror (review finding 26).

**Linear DAC spent its range at the top.** Five base units and 1.25-unit code steps gave 25% steps at the bottom and 10% at the top, so the low-passive crossings lost band 0's bottom. Fix: a thermometer DAC whose segments grow by the stages' measured frequency per current, so each band starts 1.157 times above the one below.

**Standard PMOS switches near 1 V.** The first switches of both DACs were standard PMOS between the segments and diodes that sit 1.0 to 1.3 V up, with 1.0 to 1.3 V of gate drive. The fine base segment's switch dropped 0.55 V at 52 uA and the fine current stopped rising at the window's top. Fix: lvt PMOS switches in the band DAC, and NMOS switches between each fine follower and its resistor.

**Filter bypass too slow on vbn.** An NMOS bypass alone, with vbn near 1.1 V, left vbn 62 mV short and the ring 6.8% slow 160 ns after a band step from 4 to 7 at tt. Fix: an lvt PMOS on holdb beside it; the ring is now within 0.2% after the same 160 ns.

**One unit for every band moved with temperature.** With every segment on one half-offset, half constant-gm unit, band 0 ran 8% faster and band 7 12% slower hot at tt, and at ff band 2 ran 30% faster, so ring_temperature_margin read -178 mV at ff and -11 mV at ss. The stages lose more when driven harder, and the geometric DAC drives band 7 at 3.3 times band 0. Fix: two units, the base segment's mostly offset current and the segments' all constant-gm (doc/attempts/ring_temperature-1.md to -3.md).

**Fine switches cut off at the window's top.** With the fine segments' NMOS switches between follower and resistor, their sources sat 0.8 V up at vctrl = 1.26 V, and at ss and 1.71 V they cut off: band 3 fell from 878 to 866 MHz as vctrl rose at ss, 125 C and low resistors (crossings run). Fix: the switches under the resistors, sources on vss.

**False solution on an off segment.** With the switches under the resistors, a segment whose switches are off leaves its resistor with no DC path at either end, and at tt band 4 at the window's top found the xhigh_po model's false solution, drawing 13.9 mW and running at 1749 MHz (ring bench). Fix: a PMOS junction clamp on both resistor nodes of every fine segment.

**Fine path as noisy as its diodes.** With the band bias filtered, the unfiltered fine path set 8.3 of the 10.8 ps of jitter at N = 12, tt, most of it the flicker of the fine diodes XM113 and XM111 (W/L 4/0.5 and 15/0.5) behind a 1:4 mirror. The first fix made both diodes four times longer at the same W/L (16/2 and 60/2): jitter fell to 7.55 ps at tt and 6.38 ps at ff, but the stages' L = 0.5 NMOS, whose threshold is the higher, then carried well under four times XM113's current at low vctrl, the ring's gain at N = 16 fell by a tenth and bandwidth_typical_low read 1.414 MHz (model bench, tt). Fix: XM113 a quarter narrower, 12/2, which gave 1.57 MHz and 7.36 ps at tt.

**Power-down left other blocks drawing.** With ring_vco off in pd (3.4 nA at tt), the IP still drew 78.9 uA at tt and 103.3 uA at ff on the power_down bench: divide2's master latch floats when the ring stops high and its output stage conducts both ways (66 to 68 uA), and the lock window and PFD keep switching on the running reference (14 uA). At ss vhold_gen's reference string, whose bottom pd leaves open, landed on a false solution of the xhigh_po model and drew 1.9 mA in simulation. Fix: a minimum pd pull on divide2's latch_q (drawn, through LVS) and the lock window's ref and fb gated by identical and2_1 cells. The IP now draws 1.22 uA at tt, 1.20 uA of it the PFD. For vhold_gen's string we tried a tie to vdd in pd, which slowed the start-up's vctrl past the startup bench's 2.4 us record at ss and, unclamped, found the false solution at ff, and junction clamps of the string's nodes to vss, which left the whole loop's operating point unfound at ff in the loop bench (CI run). Both were taken out; without them the recorded CI run still reads 1.64 uA at ss. At ff no operating point is found. Gating the PFD the same way removed that too but doubled the lock offset's sigma under mismatch (22.1 to 46.1 ps, pump bench, tt, 10 samples), so the PFD stays ungated. Still open: at ff the bench's operating point lands on the xhigh_po false solution across vhold_gen's Rnull (vctrl at -0.94 V) after Newton, gmin and source stepping fail, while the same deck run by hand converges at 1.26 uA.

**Power-down current read with ringing.** Once the IP drew about 20 nA, trap's step-to-step ringing of about 13 uA on the supply current moved a window's mean by up to 0.1 uA and the bench's settle check failed. Fix: the measure's windows end on the record's own time points and take the trapezoid's charge, which does not ring.

**A pd pull leaking into vbp.** The power-down pull-up on the filtered vbp, XM106 (0.42/0.15 PMOS), leaked 9.40 nA at ff, 1.71 V and 125 C with pd low, which put vbp 8.67 mV above rawp across the band filter's 1 MOhm once the bypass opened, and let it drift there over the filter's 20 us after every hold's fall. Fix: XM106 and its NMOS twin on vbn, XM103, at L = 1, which still pull both nodes off in pd. The same operating point (bias_gen, the compensator and ring_vco at that crossing, band 4, hand deck) gives 0.14 pA through XM106 and vbp 0.15 mV under rawp; power_down_current stays at 1.478 uA at ss.

## Prescaler, compensator and counters

**Prescaler divided by 6 at 1.2 GHz.** vddp at 1.1 V was below vtn + |vtp| (about 1.19 V at tt), and the path from q2 back into the first flip-flop had three PMOS devices in series plus an inverter. Fix: the inverter moved ahead of the second flip-flop, the OR split over two input latches with an AND in the n stage, and vddp raised to about 1.3 V. At ff with vddp at 1.26 V the limit rose from about 1.4 to 1.9 GHz.

**Three inverting TSPC flip-flops cannot count 4/5.** The two flip-flop loop needs an odd number of inversions. Fix: one static inverter in the loop.

**Replica stack too high.** With standard devices at 10 uA the stack needs 1.8 to 1.9 V before vddp orders ss > tt > ff, far above the reference's headroom. Fix: an lvt PMOS and an NMOS at high current density, giving 1.35 V at tt, 1.38 V at ss and 1.32 V at ff.

**Regulator sagged at start-up.** Standard PMOS loads left the amplifier's input pair in triode, and with the pass device off at DC vddp sagged to 1.11 V for 30 ns. Fix: lvt loads, a 10 uA bleed, a long input pair and a smaller Miller capacitor. The regulator then undershot when the load fell, which a 60 kOhm resistor in series with the Miller capacitor cured.

**fb period one cycle long at the end of the divider run.** fb trails the clock, so the last run lost its final edge and counted one miscount at N = 19. Fix: one more period at the end of the bench's plan.

**Divider bench took 30 minutes a corner.** Almost all of it is the kit cells' transistors. Fix: five fb periods at 1.2 GHz and three at N x 50 MHz, with one period skipped only after P and S change, about 20 minutes a corner.

**Divider miscounts at the cold crossings were the measure's.** The crossings run counted seven values of N one cycle short at ff_high_rc and one at ss_cold_low_rc (review finding 25), each time in the first fb period at N x 50 MHz after the 1.3 GHz run of the same N. In those records the prescaler edges that launched fb were exactly N input cycles apart in every period, and every prescaler period was 4 or 5 as mc asked. fb trails the clk edge that launches it by the prescaler, the level shifter and the program counter: 0.77 to 0.86 ns at ff_high_rc and 1.12 to 1.18 ns at ss_cold_low_rc (divider bench, extracted prescaler), which is more than a period at 1.3 GHz (0.77 ns) and less than one at N x 50 MHz (1.05 to 1.67 ns). A period that opened with an fb edge launched at 1.3 GHz and closed with one launched at the lower frequency therefore held one clk edge fewer between its fb edges. Whether a run met this depended only on where the fast run's last launch fell, so tt, ss and ff passed by phase: tt at -40 C reads 7 on the old count, and the schematic prescaler, 0.12 ns faster, gives 7 at ss_cold_low_rc and none at ff_high_rc. Fix: measure/divider.py counts the input cycles between the prescaler edges that launch fb, which trail clk by under 0.45 ns. The circuit is unchanged. In the same records mc reaches the prescaler at least 1.17 ns before the clk rise that samples it, the level shifter swings rail to rail from vddp at 1.21 V, and the counters' inputs settle at least 2 ns before their next clock.

## PFD, charge pump and loop filter

**Multi-finger ratio error.** A 7-finger source carried 1.8% more current per unit than a single finger, for 2.1% mismatch at ss. Fix: repeated units.

**Mismatch doubled in the sample runs.** Without the kit's mult parameter equal to m, the mismatch model gives an m-fold device the spread of one unit. Fix: mult equal to m.

**No headroom with standard PMOS sources.** No amplifier output level suited both halves of the replica loop over the window. Fix: lvt sources, and the amplifier split into an NMOS half driving vbp and a PMOS half driving a trim diode.

**Output pass gate dropped 156 mV.** A standard-threshold pass gate in the output path was 4.5 kOhm at mid-rail. Fix: lvt pass gates. The hold switch had the same fault, leaving vctrl 65 mV short of vhold after 100 ns; a wider lvt gate brought that to 9.5 mV.

**PMOS cascode in triode.** The cascode bias diode (W = 1, L = 4) set too low a gate voltage, so the cascode left saturation at the window top at ss and Iup fell 1%. Fix: W = 1, L = 1 and wider PMOS units, now 0.05%.

**Up to 2.7 fC of net charge a cycle.** Both steering switches were off during each crossover and the complement path (a pass gate) was skewed against the true path (an inverter), so the source node jumped and squeezed the cascode. That is up to 77 ps of static offset. Weak cross-coupled inverters, sizing the paths to cancel, and a NOR latch were tried and failed. Fix: identical NAND-latch stages on both sides, now -0.21 to +0.35 fC.

**lvt PMOS mismatch three times the NMOS's.** With W = 6, L = 1 units the worst mismatch over the window was about 6% rms. Fix: W = 12, L = 2 PMOS and W = 4, L = 2 NMOS units, now about 3% rms.

**Replica one unit of seven.** One 5 uA replica unit set the currents of a seven-unit array, so the replica's own mismatch reached the output almost in full, and the pump's copy showed 1.9% sigma of up and down mismatch over the window in 10 samples at tt. Fix: every source and sink unit, the replica's too, has four times the area at the same W/L (PMOS W = 24, L = 4, NMOS W = 8, L = 4), and the replica stays one unit of the row. Now 0.92% sigma over the window and 1.06% sigma for the locked pump at mid-window.

**Nominal offset at ss is not the pump's.** Review finding 13 put a nominal -36 ps at ss on the pump. With the edges aligned at the PFD's inputs, the PFD, pump and filter alone gave a net charge of -0.03 fC a cycle at ss and -0.11 fC at tt before any change here, which is under 1 ps and 3.1 ps of offset. The pump bench now finds the lock offset from that charge and reads -3.1, +1.2 and -3.3 ps at tt, ss and ff. The -14 to -41 ps of the whole transistor run therefore come from what that run adds (ring, divider, supply, and a record that had not settled). We have not traced them further.

**One replica unit against seven, again.** After the ring's redesign the pump bench's copy of the ring's input end grew, the mismatch samples drew new values, and row pump_offset read 15.6 ps at tt (mean 2.5 ps, sigma 4.45 ps over 10 samples) against 15 ps. The replica's single unit still set most of the spread. Fix: two replica units of each row, with switches of twice the width, for 13.0 ps (sigma 3.54 ps) on the same samples and 9 uW more.

**Reset straight from the NAND.** Driving the flip-flops' resets from the NAND without the two delay inverters cut the overlap from 403 to 350 ps at tt and from 580 to 521 ps at ss. In 3 of 10 mismatch samples at tt the reset pulse then ended before one flip-flop had cleared, its output stayed high and the PFD held dn on for good. Fix: the two inverters stay (doc/attempts/pump_overlap_1.md). The rest of the overlap is the kit flip-flop's reset-to-Q.

**Lock offset under mismatch comes from the PFD.** Over 10 samples at tt the locked pump's lock offset has a sigma of 21.6 ps (-45 to +23 ps), while its current mismatch times the overlap has 4.4 ps. The rest, about 0.7 fC a cycle in sigma, is most likely a difference between the up and down pulses from mismatch in the PFD's flip-flops and output stages, which we have not yet shown with a run. Not fixed yet.

## Closed loop

**Ring bias still settling when the reference started.** In the first transistor loop the ring ran at 878 MHz 5 ns after start and 927 MHz at 15 ns, while its band bias settled, and the reference arrived at 19.6 ns. The loop saw a frequency step on top of the phase step, undershot by 272 ps and still read 45.7 ps at the end. Fix: the bench holds the loop open through the pump's hold input with vctrl at the preset for 80 ns, then releases it just before the step. The ring's later version, with half-width starving devices, settles its band bias with a time constant of about 6 ns.

**Model against the ten transistor cycles, started from rest.** The first comparison of the model with the ten-cycle transistor run read 41.3% of the step at tt: the transistor loop corrected 319 ps to 37 ps in nine cycles, the model only to 168 ps. Until the release the PFD sees fb against itself through the mux and buffer, 234 ps late, so each cycle gives a dn pulse; at the step C1 sat 3.25 mV above vctrl and the ring was still ramping up, a state that the model, started with both capacitors at one voltage, did not have. Fix: the model starts 1.3 ns before the step from the transistor run's own state there, both filter voltages shifted by the offset between the model's table and the transistor ring over the last feedback period, and with the step as it reached the PFD; it then read 9.65% at tt.

**Feedback edge three times slower than the reference's.** fb came straight from a kit flip-flop with a 100 ps edge, against 30 ps on the reference, and the loop locked with fb 35 ps early at vdd/2 (15 ps at 1.2 V). Fix: fb leaves the program counter through the same kit buffer as the reference.

## divide2 and clock_buffer

**Duty cycle followed the ring's edge rate.** The first output stage took its two launch clocks straight from the ring, one through a pass gate and an inverter, the other through two inverters. The pass gate passes a slow edge while the inverters sharpen it, so the duty cycle moved 0.45% between an 80 ps and a 270 ps ring edge. Fix: both launch clocks come from one inverted node, which also makes that inverter's mismatch common to both edges and lightens the ring's load.

**Mismatch too high with near-minimum devices.** With timed devices about 0.7 um wide, sigma of the duty cycle was 0.28% at tt, since the threshold mismatch of small NMOS devices is large. Fix: widen the slave NMOS, the pass-gate NMOS and the buffer's first stage, and skew the split inverters so that only the device carrying the timed edge is wide. Sigma fell to 0.09% at tt.

**Edges drifted apart at ss and -40 C.** With an even taper the buffer gave 49.41% at ss and -40 C against 50.12% at ss, because PMOS-driven delays differed between the two edge paths. Fix: an uneven taper (second stage NMOS 4 um, last stage NMOS 18 um and PMOS 54 um). The spread over the three corners and both crossings is now 49.82 to 50.13%.

**Master latch too weak.** After the slave grew, the master's output rose in 272 ps at ss and settled only 50 ps before the next edge at 950 MHz. At 1.3 GHz, ss and -40 C, the duty cycle collapsed to 33%. Fix: a wider master second stage. divide2 now divides correctly to 1.3 GHz at ss.

**Cross-coupled inverters between the launch clocks did not pay.** They were added to align the two launch clocks, cost about 50 uW and aligned them little, so they were taken out.

## lock_window

**Three delay cells gave a 0.45 ns window.** At zero offset up falls 1.06 ns after the reference edge (0.67 ns from ref to up, then the 0.39 ns reset overlap), so a delayed reference of 1.5 ns left the late flag only 0.45 ns of threshold. Fix: a fourth clock-delay buffer; the thresholds are now 974 and 826 ps at tt.

**dlygate4sd3_1 was slower at tt than at ss.** Its delay does not track the PFD's reset path over corners, and the window moved against the overlap. Fix: clkdlybuf4s50_1, whose delay scales as the PFD's own gates do, so the threshold moves far less than the delay.

**A 10 ps offset step took 5 minutes.** The bench swept the fb offset in 10 ps steps. Fix: 25 ps steps, which resolve the threshold within the row's 300 ps floor many times over.

**Model window started at the reference edge.** The first fit timed ref_delayed from the reference edge (2.07 ns at tt) and the model took the threshold as that delay less its reset delay, but the model's PFD raises up at the reference edge itself while the transistor PFD does so 0.67 ns later. The model's window was 0.67 ns wide of the circuit's. Fix: the fit times ref_delayed from up's rise, 1.41 ns at tt.

## Logic

**Lines short of the format read as -1.** Verilator's $sscanf returns -1 on a line shorter than its format, which the first parameter reader took as a count of fields. Fix: the reader checks for the count it asked for and fails otherwise.

**A comment read as a pragma.** A comment line that began with the word Verilator was taken by Verilator as a directive. Fix: reworded.

**Lock seen during reset.** The reset testbench checked "locked never seen" from time zero, before reset had cleared the flops. Fix: the check starts when reset releases.

**Rounding by int'(x + 0.5).** The count's target in the testbench rounded differently from the RTL's integer arithmetic at exact halves. Fix: $rtoi on a value with its half added, as the RTL does.

**A tie kept a band that could not reach.** With the ring's new bands the ss parameter set put 650 MHz (N = 13) between band 0, which counted 29 at mid-window and reaches only 642 MHz at the window's top, and band 1, which counted 35. Equal distances kept the lower band, and the loop locked at 1.31 V, outside the window. Fix: on a tie the lower band is counted again at the window's top and kept only if it reaches 32, else the upper band is kept.

**A recount of 32 at an edge kept a band that reached only outside the window.** On the ss set at N = 13, with bands 2 and 3 counting 28.5 and 34.4 at mid-window and band 2 reaching 31.8 counts at the window's top, one of 16 start phases read 29 and 35, a tie. Band 2 then read 32 at the top hold level, was kept, and the loop locked at 1.283 V, above the window's 1.26 V (logic bench, case tie_phase11, on a scratch copy with the old rule). A count of 32 at an edge is also what a band that reaches the target just past the edge reads, and the end bands' recounts accepted it in the same way. Fix: every recount at an edge must pass the target by a whole count, at least 33 at the top and at most 31 at the bottom. The tied band 2 is now dropped in every phase, and an end band that reads exactly 32 at its edge fails the search.

**Band 0 within a count of the target at the window's bottom.** At ss, 1.71 V, -40 C with low passives, band 0 runs at 591.0 MHz at the window's bottom (model fitted there, loaded as in the loop), 31.5 counts of the 32 that N = 12 asks. The search keeps band 0 counting 34 or 35 at mid-window and counts it again at the bottom, where a single window reads 31 or 32 according to fb's phase, and 32 failed the search. On the old RTL three of four start phases at N = 12 ended failed (logic bench on that crossing's set). The recount's one-count margin needs band 0 at most 581.25 MHz there for every phase, where ring_low asks only 600. Fix: a recount at an edge that reads exactly 32 goes on with back-to-back windows, whose sum carries a single count of phase error, and passes once the sum clears 32 times the windows by a count, failing if it is still on the target after four windows. At that crossing N = 12 now passes in the first or second window at each of the logic bench's four start phases, and a band held exactly on the target fails after four windows (logic bench, case band0_edge_exact32).

**Lock windows with gaps.** The counter ran one window at a time. After 32 cycles it waited for fb's run flag to come back through the synchronisers, handed over its count and was started again by the lock detector, so COUNT changed every 39 to 42 reference cycles and about 8 cycles in 40 were watched for neither count nor flags. Fix: the windows run back to back. Each boundary toggles a mark that the fb side synchronises, and the fb side captures its count and restarts on the same fb edge, so every window is 32 cycles long and the flags are tallied over the same contiguous windows. In lock COUNT now changes every 32 cycles, and a single flag at each of the 32 places in a window is tallied once (logic bench, case windows).

**The lock detector armed the counter after a loss.** lock_detect still saw run on the cycle that raised lost and started a new window, and the counter, enabled by either search_run or lock_run, took it, so band 4's first count began 3 cycles after the band switch instead of after the search's 8 settling cycles. Fix: each owner of the counter holds its own run level, the lock detector drops its own on the edge that raises lost and keeps it low while lost is high, and a counter whose run falls is cleared. After a loss the counter is now armed by band search 8 cycles after the band switch (logic bench, case relock).

**Flag injection that missed half the window.** The first windows case injected late on even offsets and early on odd ones. early passes one more flop than late, so every injected flag reached the tally on an even cycle of the window, and a tally that dropped the window's last cycle still passed. Fix: both flags are injected at each of the 32 offsets, and the same faulty tally now fails the case.

**The last band change landed on hold's fall.** band_search set the kept band and done on one edge and the sequencer dropped hold on the next, so the band filters' bypass opened 20 ns after the band current moved and the rest of the step settled through 1 MOhm and 20 pF. On the old RTL the logic bench's hand-over check reads 0 cycles from the last band change to hold's fall and fails 21 cases. On transistors (hand-over bench at ss, band 5 then band 4, schematic) the ring then drifts -34.0 MHz from 20 ns to 20 us after hold falls. Fix, in two steps: the search switches to the kept band and settles it with hold high before done, every relock too. At the trials' 8 cycles the drift was still -2.10 MHz, 4 MHz of the step being left when hold fell, so the kept band now settles 16 cycles (KEPT_SETTLE), which reads -0.73 MHz, most of it the bypass switches' own charge.

## Model

**PFD reset swapped.** Verilator evaluated an intra-assignment delay (`up = #d 0`) with the value at the end of the delay, so the model's PFD reset the wrong output. Fix: a delay statement and then a blocking assignment.

**$fgets short-circuit.** The parameter reader tested `$fgets(...) && line != ""`, and Verilator skipped the call when the left side was already false on the previous line. Fix: the call stands alone.

**$realtime rounded inside a package function.** In a package function $realtime rounded to the package's time unit, so filter integration lost sub-nanosecond steps. Fix: times are taken in the module and passed in.

**Declarations with initialisers inside loops.** Both simulators run the initialiser once, not on every pass, and the filter's step carried the previous pass's values. Fix: declarations at the top, assignments in the loop.

**Icarus could not read the model.** Icarus lacks "\r" in strings, methods on array elements and queues of reals. Fix: the model builds under Verilator only, which the C bring-up uses too; the reset test, which needs X, runs the RTL alone in Icarus.

**The model's ring had no band filter.** The model's ring moved its whole frequency on a band change, so the model bench's cold starts could not show a band step left on the filters when hold fell, and lock_time read 6.9 us at ss, N = 17, where a transistor deck of the same timing lagged about 0.5 ns for tens of microseconds. Fix: ring_vco_model carries the filtered share of a band change through a first-order state, with the bypass's time constant while hold is high and the filters' RC while it is low, each fitted from a transistor step and an .ac (79.3%, 46.1 ns and 22.0 us at ss, make model-params).

## vhold_gen

**vctrl dropped to 0.19 V when hold rose.** The first generator was powered down outside hold, with its first stage parked at vdd. When hold rose, the output sink turned on at once while the driver stayed off until the first stage had recharged the 1 pF Miller capacitor by 0.7 V from its 10 uA tail, about 70 ns. vctrl fell from 0.73 to 0.19 V and took 170 ns to reach mid-window (bench vhold, tt). Fix: the amplifier stays on outside hold and follows the middle reference on vhold, and hold adds 60 uA of output current as matched driver and sink pairs. vctrl now reaches mid-window from 0.7 V in under 90 ns, and the generator draws 70 uW in lock.

**Levels moved with rail-switch leakage.** At ff and 125 C (a crossing, scratch run of the vhold bench) the middle level read -7.5 mV and the top -30 mV. The off bottom switch, a minimum-length PMOS, leaked about 75 nA from vdd into the sense node, and that current ran out through the 100 kOhm feedback resistor, pulling vctrl down. Fix: both rail switches 0.5 um long, the PMOS 10 um wide to keep its on drop near twice the sense gate's. The middle level reads 0.19 mV there now.

**Whole-loop run started off the preset without hold.** With hold no longer tying vctrl to an ideal source, the loop bench's transistor run starts with hold low. A pre-run that fed the PFD's reference from fb, unlike the real run, changed the netlist, and the operating point put the divider in another state, so the real run's feedback edges came 4 ns from the pre-run's and vctrl fell 100 mV before the step. Later a PFD flip-flop left set at the operating point pulled vctrl 134 mV off the preset before the first edge. Fix: both runs share one netlist, a kit mux feeding the reference from fb until the step, and the PFD's reset line is held low for the operating point.

**No operating point at ff, 125 C and 1.71 V.** ngspice stopped on an overflow in the xhigh_po model, the false high-voltage solution met in bias_gen. Fix: a PMOS junction clamp to vdd on every node that only resistors and gates reach.

**Start-up bench held vctrl on an ideal source.** The first start-up bench ramped a source on vhold with the supply, so it timed only the bias, the ring's current, vddp and the pump's bias (at most 0.32 us at ss and -40 C), and the bias wait was cut to 40 cycles. With vhold_gen in the bench, the held vctrl is the slowest output: the generator charges the filter's 40 pF through its 13 kOhm from 0 V and settles within 2% 0.54 to 0.66 us after pd's release. Fix: vctrl joins the start-up measurement, and the bias wait went back to 50 cycles (1 us).

**Edges from a gate-source voltage moved with the resistor corner.** Our first edge current was a copy of bias_gen's pump reference, a gate-source voltage at the constant-gm current over a resistor of the feedback resistor's type. In a probe deck (operating point, schematic) its voltage read 673 mV at tt, 743 mV at ss with low resistors and 634 mV at ff with high resistors: the overdrive that flattens it over temperature goes as 1/R. bias_gen's own reference reads 726 to 771 mV over the corners and crossings, which alone would move a 0.45 V edge by -14.5 to +12.7 mV. Fix: a current-mode bandgap, so that the edge is a ratio of resistors times a sum of Vbe and dVbe.

**Reference nodes named like the string's.** The bandgap's first nodes reused the mid-supply string's names (ref_a, ref_b, ref_e) and shorted into it. middle sat at 0.73 V and the middle level read -176 mV (vhold bench, tt). Fix: the reference's nodes are gap_a, gap_b and gap_e.

**False solution on a bandgap node.** In the probe deck the DC solution at tt and -40 C put gap_a at -2.1 kV, on the xhigh_po model's false solution, since the PNP blocks a negative swing and R1 is 189 um long. Fix: an n+ junction clamp to vss on gap_a and gap_b.

**Standard NMOS switches on the edge currents.** With sense near vdd/2 an NMOS switch with its gate at vdd had too little drive after its body effect. The top source's drain stuck at 1.64 V in triode and the top level read +70 mV (vhold bench, tt). Fix: lvt switches, a PMOS on the top current and an NMOS on the bottom one.

**Edge units switched at their drains.** Switched off, the output units sat in triode at a rail, and when switched on their channel charge pulled edge_gate down while the reference recovered. The top level took 146 ns to settle at tt (7.3 reference cycles, against 8). Fix: the units run all the time and are steered to a rail when their level is not selected, so they stay saturated (4.7 cycles at tt).

**Wide bottom rail switch held sense up.** At 60 um, chosen to make its drop at 9 uA negligible, the switch's drain charge held sense 0.2 V up for 10 ns after the bottom level ended, and the amplifier first drove vctrl the wrong way. The return to middle took 137 ns at ss against 95 ns at 20 um (vhold bench). Fix: 20 um, whose 3 to 4 mV of drop stays in the bottom level's error.

**Reference offset under mismatch.** With 16/1 lvt inputs and 1:8 PNPs, the bandgap's amplifier had 2.8 mV of offset sigma over 20 mismatch samples (operating point at tt, schematic). An offset moves the edge by 0.8% a millivolt there, and the bottom and top levels spread with 22.1 and 17.4 mV of sigma. Fix: 32/2 inputs and 1:24 PNPs, for 1.0 mV of offset sigma that moves the edge by 0.5% a millivolt.

**Reference rang after hold rose.** With the larger inputs and the amplifier's tail on the main amplifier's nbias, hold's rise pulled nbias from 0.71 to 0.61 V, gap_a jumped 20 mV and the bandgap took over 400 ns to settle, so the bottom level read 6.0 mV and vhold_settling 7.58 cycles at tt (vhold bench). Fix: the tail comes from the flip diode, and a MOS capacitor on edge_gate sets the loop's dominant pole. The bandgap now stays within 0.25 mV through every level change, and the bench reads 4.55 cycles at tt.

**Reference rang at start-up.** With 2 pF on edge_gate and a two-unit tail, the bandgap rang at 2 to 3 MHz for 1.5 us after pd fell at ss and -40 C (scratch deck of vhold_gen alone, bottom level held), with gap_a and gap_b up to 0.38 V apart. Fix: a one-unit tail and about 5 pF, after which edge_gate settles within 1 mV 0.6 to 1.4 us after pd falls at tt, ss, ff and the five crossings, decaying without ringing.

**False solution on the PNPs' emitters.** In the same scratch deck the DC solution in pd at ss put gap_e at -69 MV, on the xhigh_po model's false solution across R0, and the bandgap never started. gap_a and gap_b had clamps and gap_e had none. Fix: an n+ junction clamp on gap_e as well.

## Benches and CI time

**A divider limit counted from clock edges.** The model's divider sweep counted the clock edges between two feedback edges. At N = 18 at tt the feedback edge fell on a clock edge, so the count read 19, 18, 17 at 1.1 GHz and the limit came out at 1.05 GHz instead of 2.08. Fix: each feedback period is measured in time against the segment's clock period.

**Pump bench hung on its operating point.** With a second bias_gen and compensator feeding the DC copy of the pump, the operating point failed under mismatch at some ss and ff samples, and ngspice's transient fallback, which runs 10 us by default, had not ended after 11 minutes. Removing the DC branch, or its compensator alone, let the same sample converge by gmin stepping. Fix: a diode stands for the second compensator on the reference it takes. A first try that ran the ring from the main bias instead converged, but took 2.3 minutes a run with the ring always running, and hung at another ff sample.

**Filter resistor overflowed in an op.** With the down currents taken by plain op runs, gmin stepping at one ss sample drove the filter's zero node far enough that the resistor model's exponent overflowed, an ngspice error that voids the run. Fix: each down current is the first point of a 20 ps run, whose initial point holds the filter and the ring at their .ic values, with the ring's bias off.

**Settling run judged while it still moved.** At ss the settling run of the loop bench ended 2.4 us after the step, and its last 100 cycles still drifted 1.99 ps, on the 2 ps bar. Fix: 3.0 us.

**Model bench over its time.** The model's divider sweep took 3.7 CPU minutes for N = 19 alone, and three moduli in 5% steps made the bench 9.4 CPU minutes at tt. Every N failed first at the same step, the prescaler's limit, so the sweep now takes N = 13 and 19 in 8% steps, and the bench takes 5.4 CPU minutes at tt.

**Start-up read as still moving at ss and -40 C.** One CI run of the start-up bench failed startup_settle_ss_cold: a single time step landed on a peak of the ring's switching current, 0.56% above the final value late in the record, and the settling check allows 0.5% over the last fifth. The same deck gave 0.22% in other runs, where ngspice took a few hundred different steps. Fix: measure/startup.py averages each output over 10 ns, five periods of band 0 at ss and -40 C, before judging it. The failed record now reads 629.7 ns, as the passing runs did.

**Whole loop's operating point at ff.** With the drawn compensator in the loop, the transistor runs of the loop bench at ff found no operating point: gmin and source stepping both failed, and ngspice's transient fallback ran 10 us at the run's 20 ps step, past the bench's 45-minute time-out. The only change was the pass device extracted as four devices instead of one of four fingers. With that device as one instance the same deck converged, and with the extracted one it converged on the default sparse solver instead of KLU: the loop's operating point lies at the edge of what stepping finds, and small differences decide it. Fix: the bench tries KLU and then the default solver on a 40 ps run and takes the first that finds the operating point by stepping, for both the pre-run and the real run, and the fallback is cut to 1 ns so that a run which still needs it fails at once. At ff the default solver found it; the run takes 10 CPU minutes.

**Duty sample on the transient fallback.** In the CI run with the drawn blocks, one ff mismatch sample of the duty bench found one operating point only by ngspice's transient fallback, 10 us at the run's step, and took 11.1 of the bench's 18.8 CPU minutes at ff. Fix: the fallback is cut to 300 ns, which covers the bias's start; that sample then gave the same duty cycle (49.80% at 950 MHz) in 37 s, and the ff corner takes 8.2 CPU minutes.

**Bring-up case that could succeed.** The first failed-calibration case of the firmware bench scaled the ring by a fixed 0.5, as the logic bench does. At the ff parameter set the scaled ring still reached 800 MHz, so the driver rightly returned ok and the case failed. Fix: the case scales the ring so that band 7 at the window's top reaches 80% of the target, and it fails to calibrate at every set.

**Logic case that could lock.** The logic bench's too_slow case still scaled the ring by a fixed 0.5. With the fine diodes' refit the tt table's band 7 reached 1605 MHz at the window's top, so the halved ring reached 802 MHz and locked at N = 16, and the case failed. Fix: as in the firmware bench, the case scales the ring so that band 7 at the window's top reaches 80% of the target.

**Harness not relinked.** Verilator's make does not relink the harness when the driver's object changes, so a changed driver was first run with the old binary. Fix: `make firmware` deletes the harness before linking it.

**Noise budget's divider run too short at ss.** The budget's run of the prescaler, counters, divide2 and clock_buffer found no feedback edge at ss, because from their start-up state the counters had not reached terminal count. Fix: the run lasts eight prescaler cycles at modulus 5 and one feedback period more.

**Noise table with a nan at ff.** At ff and -40 C the kit's BSIM4 gave the fully-on base switch of the fine path, XM80, a negative channel density, which ngspice prints as nan, and the budget refused the whole table. Fix: a non-finite channel part of a MOSFET whose other parts are finite is taken as zero, the device's total is rebuilt from the others and the output total gets the negative density back; the budget's log names the device. The switch sits under a 14 kOhm resistor, so its own thermal noise is small beside the resistor's.

**Hand runs without signoff's initialisation.** Decks run by hand without signoff's `.spiceinit` (ngbehavior=hsa) put the ring about 1.3% fast. Hand runs of the project's decks point SPICE_USERINIT_DIR at the `spice` folder of a signoff run.

**Power-down with no operating point at ff.** At ff and -40 C the power_down bench found no operating point: Newton, gmin and source stepping failed, and ngspice's transient fallback either ran past the bench's 30 minutes or landed on a false solution, in one run with vhold_gen's Miller node at 11.5 V and vctrl at -0.94 V drawing 20 mA. Three causes met. vhold_gen's Rnull was a 1.41 x 1.2 um xhigh_po, whose model turns its resistance negative past 10 V across it (bp2 < 0), so a floating node could run away through it; in pd, vhold, the Miller node, vctrl and the sense network had no DC path at all; and in pd the ring, the prescaler's dynamic nodes and the string hang on leakage, which the stepping does not resolve at ff and -40 C. Fix: Rnull is 5.73 x 5.08 um, the same 1.8 kOhm with its negative region past 37 V; a pd pull (0.42/0.5 NMOS) takes vhold, and through the hold switches vctrl, to vss in pd, so a restart begins from the discharged vctrl that the start-up bench runs; the bench holds vctrl at the window's top with a source, which takes the pull's current off the supply, and gives every node 1 TOhm to ground in place of the leakage (about 4 nA more at tt: 1.2232 against 1.2191 uA). The bench now gives 1.22 / 1.47 / 1.26 uA at tt / ss / ff in 2 to 4 minutes.

**Duty sample with vctrl left behind.** One ff mismatch sample of the duty bench gave no figure: for its last run gmin stepping failed, source stepping stopped on a singular matrix at vctrl, and ngspice's 300 ns transient fallback left vctrl at 0.5 V instead of 1.11 V, because the source set it through 100 kOhm of xhigh_po into the filter's 42 pF (4.2 us). The ring did not run at that level within the run. Fix: the source sets vctrl through an ideal 1 kOhm (42 ns), still well above the filter's 130 Ohm at 600 MHz. With the old resistor kept in a copy of the deck, shorted, so that the mismatch draws stayed in their order, the same sample found that operating point by gmin stepping and gave 49.79% at 600 MHz. In the committed deck the draws that follow the removed resistor have moved, so the samples are not the CI run's.

**ring_temperature's middle points read before they settled.** The bench stepped vctrl through 1 kOhm and measured each level 25 ns after the step; a 0.45 to 0.9 V step at tt and band 0 was still 0.2% low then, so the middle points read up to 0.45% low (ss, 125 C), which moves a margin by a few mV. Its 16 ns windows also could not hold five edges of band 0 at ff, -40 C and high passives (260 MHz), so that crossing gave no value. Fix: each level starts from its own operating point and runs six periods of the slowest point so far after 8 ns, with one 80 ns rerun where a run ends too soon; margins moved by 2 to 9 mV, and ff_high_rc reads 130.8 mV.

**A false operating point in the ring bench at one crossing.** At ss, -40 C and low passives, band 1 at the window's top reads 1644 MHz with -172.6 mW of ring power, in the ring bench before and after this stop's change; the operating point there starts from the point before, and a lone operating point at the same band and level gives 2.1 mA of ring current. measure/ring.py took the point, and that crossing's band_overlap with it. Fix, in part: the measure refuses a point that draws no supply power, so the ring bench now gives no figures at that crossing instead of wrong ones; the bench still reached that operating point then. On the res_high_po ring the bench no longer reaches it, and gives its figures at that crossing (crossings run of the resistor change). The measure gives the same figures on the CI run's tables at tt, ss and ff, none of whose points reads negative.

**Pump's locked offset at ss, -40 C and high passives.** The crossings run of this stop gave a locked offset of 34.4 ps at ss_cold against 15, where the run on the one-unit replica gave -1.5 ps. The pump bench's lock there lands at vctrl 0.31 V, under the window's 0.45 V bottom, and with two replica units the locked up and down currents differ by 2.0% against 0.8% with one. A rerun of the pump bench on the netlists of just before the resistor change gives -2.1 ps there, so the 34.4 ps came from an older netlist. On res_high_po the same crossing gives -2.0 ps at vctrl 0.38 V, but ss, -40 C with low passives, where bias_gen's pump current rises to 42.2 uA, gives 75.1 ps at vctrl 0.59 V with locked currents of 35.3 and 32.2 uA, where the netlists of before gave 40.7 uA and 2.2 ps. Fix: the lock run's vctrl preset through a switch (next note but one on the pump bench's operating point); the same crossing then reads 2.1 ps with locked currents of 35.2 and 35.3 uA, and the pump bench meets its rows at all five crossings.

**Pump bench's lock offset rests on its operating point.** At ff, the pump bench's deck run with KLU, or with the DC copy of the pump taken out, started its lock run from another operating point: the locked up and down currents read 33.1 and 32.3 uA (KLU) against 34.6 and 34.1 uA, and the lock offset 18.4 ps (KLU) and 21.0 ps (no DC copy) against -3.2 ps, while the ring's frequencies and the DC copy's up currents stayed within 0.01%. The second reference cycle, where the charge is taken, still carries the state that the stepping left, so the figure depends on which solution gmin stepping lands on. The deck kept the default solver and the DC copy, and said why. The cause came out when the band filters moved to res_high_po: the same lock run at ff read 21.0 ps again, and its operating point, reached only by ngspice's transient fallback after gmin and source stepping failed, had dropped the .ic on vctrl, so the run started at 0.35 V, under the window. Fix: vctrl is preset through an ideal switch from a vdd/2 source that opens at 1 ns, before the first reference edge, and the bench fails a lock run that does not start within 10 mV of it. The deck now reads -2.98 ps at ff and 1.72 ps at ss (pump bench), against -3.20 and 1.45 ps in the CI run before the resistor change. The unexplained spread of pump_lock_offset_mismatch may still come partly from the operating point: the bench run at ss under mismatch (outside CI) stopped on a lock offset beyond 1 ns in one of 10 samples.

**A pump lock below the window went unseen.** The pump bench did not print where its lock run held vctrl, so no figure showed the 0.31 V lock at ss, -40 C and high passives of the note above. The bench now prints the locked vctrl (pump.lock_vctrl_v, the mean over the cycle where the charge is taken) and fails a lock run whose vctrl lies outside 0.45 V to vdd - 0.45 V, where the loop never stays. The stopped ring's followers load vctrl with their gates only and the aligned edges move it by under 0.1 mV, so the preset alone sets the lock point, and every crossing now locks at vdd/2 (pump bench alone at the five crossings, schematic): lock offsets of -0.89, -0.36, 2.95, -6.91 and 2.06 ps at ss_cold, ff_hot_low, ss_low_rc, ff_high_rc and ss_cold_low_rc, the figures of `crossings/results.md`. A copy of the ss_cold deck with the preset at 0.31 V fails with the window error alone. The same deck built its lock vector with `vector(5)`, which counts 0 to 4, so every failed lock run also reported a lock offset beyond 1 ns. Fix: the vector starts at zeros.

## Layout

**divide2: implants too close.** Each device drawn by `kit.mos` has its own nsdm or psdm box, and where XT, XB and the first master stage stand 0.27 to 0.57 um apart the boxes came 0.02 to 0.32 um apart, under the 0.38 um implant spacing in both decks. Fix: one bridging implant box between each such pair, taken from the two devices' diffs.

**divide2: vias on neighbouring rows.** The channel rows are 0.45 um apart, enough for met2 tracks, but a via1 landing is 0.32 um tall on met1. The launch_p drop's via and the latch_q gate via at XS1's outer finger came 0.13 um apart on met1. Fix: the latch_q vias step 0.14 um outwards from their gate pads.

**divide2: launch_n carried more wire than launch_p.** The first drawing matched the two routed paths in length, but the extraction gave 4.17 fF on launch_n and 2.73 fF on launch_p. Taking XB1 down to 1 um in a trial cell showed that its 4.6 um drain column (li, contacts and met1 over the well) brings about 1 fF, and the lateral gap to its vdd column very little (0.17 um strips moved it 0.05 fF and fail the 0.03 um met1 enclosure of mcon anyway). Fix: launch_n moved to the row of the P gate pads, which removed the master's two drops, and launch_p's drain strips were run on up the P row and down the N row. The nets now carry 4.03 and 3.83 fF.

**Compensator implants too close.** The first compensator layout failed one KLayout rule, psdm.1: the clamp XM10 and the load pair XM7/XM8 each carry their own p implant, and the two boxes sat 0.12 um apart against a spacing of 0.38 um. Fix: one p implant box over all the devices of the vdd well, as the NMOS row already had for its n implant.

**prescaler45: the level shifter's two input contacts.** M38 (q2) and M39 (q2b) sit 0.44 um apart, between shift's column on one side and shiftb's on the other, so their gate contacts have no room side by side. The first try moved M38's contact left at the same height and left its gate line running up beside it, 0.11 um from M39's contact (poly.2). The second raised M39's contact by 0.24 um and stopped M38's gate line just inside its own contact, which left a 0.05 um step of poly at the joint (poly.1a). Fix: shiftb runs on met1 instead of li, M38's contact covers its whole gate line 0.04 um to the left, M39's is centred on its gate 0.21 um away at the same height, and q2b's li climbs over M38's contact to an mcon above the vss column. The PMOS contact levels kept the raised height, which q2b's li needs.
