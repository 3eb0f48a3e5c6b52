# Sampling-clock PLL datasheet

## Design

The PLL multiplies a 50 MHz reference by N = 12 to 19 into a ring running at 600 to 950 MHz, and divides the ring by two into the ADC's 300 to 475 MHz sampling clock. A tri-state PFD of two kit flip-flops drives a current-steering charge pump of 35 uA each way into a second-order passive filter (13 kOhm with 40 pF, and 2 pF in shunt). The ring is three current-starved inverters, each starved on both sides by two devices in parallel: a band device on a filtered bias and a fine device on the vctrl path. The band current comes from two 25 uA units through a thermometer DAC into diodes that carry 1/8 of the stages' band current, and from those diodes through 1 MOhm and 20 pF (8 kHz) onto the band devices' gates. The filter sits well below the loop's 2 MHz bandwidth, so the DAC's, the units' and bias_gen's noise is cut where the loop no longer suppresses the ring's, and since no vctrl signal passes through it, it adds no pole to the loop. While hold is high the filter's resistors are bypassed, so a band settles within the search's settling cycles. The fine current comes from degenerated lvt followers on vctrl, one per DAC segment and switched with it, into an lvt diode that drives the fine devices 1:4. It is thus a fixed share of the band current in every band, and the oscillator's gain stays a roughly fixed share of its frequency, so that the loop bandwidth does not follow N.

The bands stand in equal ratios. Each band starts 1.157 times above the one below and spans about 1.33 over the window, so that eight bands cover 3.7 times with about half a band of overlap. This spread covers the 2.3 times that band 0's bottom moves over the resistor's and the process's range, on top of the 1.58 times that 600 to 950 MHz needs. The stages give less frequency for each added microampere the harder they run, so the DAC's segments grow with the band (0.147 to 0.711 of the base segment) and the fine segments grow faster still.

A band must hold over temperature, since the band is chosen once at whatever temperature the part calibrates and then kept. The stages lose frequency for a given current when hot, more the harder they run, and more at ss than at ff (30% against 20% from -40 to 125 C in band 0). The base segment's unit is therefore a quarter an offset current (a gate-source voltage over res_high_po, -6% from -40 to 125 C at ss) and three quarters a copy of bias_gen's constant-gm current (+58%), and the upper segments' unit is all constant-gm current. Each off segment's drain is pulled to vss, so that its lvt switches do not leak into the band current when hot (14.9 uA at ff and 125 C before). Every resistor that sets a current, a gain or the filter's zero is res_high_po, whose tc1 and tc2 ngspice keeps (R rises 9.3% from -40 to 125 C; resistor bench, row resistor_tc); ngspice drops the coefficient of the behavioural xhigh_po body, which we keep only where no current rests on it and its false operating points cannot strand a node (vhold_gen's ratio string and bandgap, the drawn compensator's Miller resistor); the band filters moved to res_high_po when xhigh_po's body held 0.83 V with no current across one of them (`doc/failures.md`). A band that the logic picks at one end of the range for N = 12 or 19 still reaches its target inside the window at the other at tt and ss (138.4 and 53.4 mV to spare, ring_temperature bench, schematic, CI run), but at ff N = 12 lands 86.1 mV outside it, and at ss with low passives N = 19 25.7 mV (crossings run; Open items). ff read 35.3 mV outside before the power-down pull on vbp stopped leaking: its 9 nA at 125 C held vbp up and slowed the hot ring, which hid part of the drift. The stages' drift differs too much between ss and ff for any one mix of the two currents to hold both (doc/attempts/ring_temperature-6.md).

In power-down ring_vco turns its reference, both DACs and the starving biases off and pulls its stage nodes to the rails, whatever the filter holds on vctrl. The ring then stops with its output high, and divide2 pulls its master's latch_q low, which leaves every divide2 node static. The lock window's ref and fb pass identical and2_1 gates that pd closes. The PFD is left ungated and clocks on the running reference: gating its inputs the same way removed its 1.2 uA but doubled the lock offset's spread under mismatch (pump bench, 22.1 to 46.1 ps of sigma at tt). vhold_gen pulls vhold, and through the pump's hold switches vctrl, to vss in pd, so that no node of the filter and hold path floats and a restart begins from the discharged vctrl that the startup bench runs. With pd high and vctrl held at the window's top the whole IP draws 1.22 uA at tt, 1.48 uA at ss and 1.26 uA at ff, 1.20 uA of it the PFD at tt (power_down bench, CI run). The 2 uA of row power_down_current holds at those three corners only. Fast devices at 125 C leak far more: the same deck draws 17.0 uA at ff, 1.89 V and 125 C and 12.7 uA at ff, 1.71 V and 125 C (power_down bench alone there, schematic with the drawn blocks extracted, outside CI), so a standby budget for a hot part should allow 17 uA.

The feedback divider is pulse-swallow. The 4/5 prescaler divides by 5 for S of its output cycles and by 4 for the other P - S, under the swallow counter's mc, and the program counter's terminal count reloads both counters and is fb. The prescaler is an E-TSPC circuit on its own rail, vddp. The compensator sets vddp from a diode NMOS and a diode lvt PMOS in series, fed by bias_gen's constant-gm current, and holds it with a PMOS pass device in a local loop. Because that current's overdrive grows as mobility falls, vddp comes out highest at ss and 125 C and lowest at ff and -40 C, so the prescaler gets just enough current at each corner.

The prescaler samples mc at the third clock rise after out rises, so the swallow counter has three input periods, less out's delay and its own clock-to-Q, to change the modulus. At 1.3 GHz mc arrives at least 1.17 ns ahead of that edge at the two cold crossings, where vddp falls to 1.21 V (ff, 1.89 V, -40 C, high passives) and the counters are slowest (ss, 1.71 V, -40 C, low passives), in hand runs of the divider bench's deck with mc and the prescaler's nodes saved. fb trails the ring edge that launches it through the prescaler, the level shifter and the program counter, by 0.72 ns at ff up to 1.20 ns at ss (divider bench at tt, ss, ff and the two cold crossings, extracted prescaler). That lag is a fixed phase, which the loop takes up, but it is longer than one ring period at the top of the range. The divider bench therefore counts each fb period's input cycles between the prescaler edges that launch fb, and separately requires fb's lag behind them to stay within half an input period.

divide2 is a TSPC toggle whose output stage launches both edges from the ring edge through the same number of devices, and clock_buffer is three tapered inverters into 300 fF.

The control logic, `pll_ctrl` in `rtl/`, runs on the reference at 50 MHz and is reached over APB. After enable it holds pd low for the bias wait, then searches the band with vctrl held on vhold: three binary steps from band 4, each settling 8 reference cycles after the band changes and then counting fb over 32, then the bracketing neighbour, keeping the band whose count is nearer 32. On a tie the lower band is counted again with vctrl at the window's top. An end band that still counts the wrong way (band 0 above 32, band 7 below) is counted again with vctrl at the window's edge. Every such recount must pass the target by a whole count, at least 33 at the top and at most 31 at the bottom, because a band that reads 32 at an edge may reach the target only just outside the window. The tied lower band is kept only if it does, and an end band that does not fails the search, which STATUS reports. For example, at ss and N = 13 with counts of 29 and 35 at mid-window, the lower band reading 32 at the top is dropped and the upper band kept. An end band less than a count from the target reads 32 or the count on its own side according to fb's phase, so an end band's recount that reads exactly 32 goes on counting. The windows run back to back, and their sum carries a single count of phase error, so the band passes once the sum clears 32 times the number of windows by a count, and fails if the sum is still on the target after four windows. At ss, 1.71 V, -40 C with low passives, band 0 runs at 591.0 MHz at the window's bottom, 31.5 counts at N = 12 (model fitted there), and reads 31 or 32 in its first window, 63 or 64 over two and 94 or 95 over three, so it passes within three windows whatever the phase. At the logic bench's four start phases N = 12 passes there in the first or second window. Cold starts of the model's testbench on the crossings' sets lock within 9.22 us at every N (N = 12 at that crossing, in band 0, outside CI). The search then switches to the kept band and waits 16 settling cycles with hold still high, so the band filters settle through their bypass before hold falls and the bypass opens. The same holds for every relock. Without that wait the last band step (103 MHz at ss and mid-window, from band 5 to 4 as at N = 17, hand-over bench) would settle through the filter's 20 us after the loop had closed, while the lock window already read locked. The kept band waits twice as long as a trial because what is left on the filters when hold falls drifts out over the next 20 us, and the loop must follow it (row handover_drift below). The search then releases hold and watches lock.

During hold, vhold_gen sets vctrl to the level that the logic selects: the window's bottom (0.45 V), its middle (vdd/2) or its top (vdd - 0.45 V). An amplifier senses vctrl itself, on the far side of the pump's hold switch, so the switch's drop does not show in the level, and holds its sense node at vdd/2 from a resistor string. For the middle level vctrl simply follows. For the top level a resistor equal to the 100 kOhm feedback resistor is switched from the sense node to vss, which alone would put vctrl at vdd, and an edge current of 4.5 uA is steered into the node, which takes vctrl 0.45 V down from there. The bottom level is the same from vdd, with the edge current drawn out of the node. The edges therefore sit 0.45 V from their rails at any supply, where levels at a quarter and three quarters of vdd moved 22.5 mV with a 5% supply change.

The edge current comes from a current-mode bandgap inside vhold_gen. Each of its branches carries Vbe/R1 and dVbe/R0 of a 1:24 pair of the kit's PNPs, and two branch currents through the feedback resistor make the edge. The edge is thus a ratio of xhigh_po resistors times a sum of Vbe and dVbe, so neither the resistor's corner nor its temperature coefficient moves it, and R1/R0 is set for a flat sum: at tt the edge reads 447.3, 449.7 and 447.4 mV at -40, 27 and 125 C (operating point of the vhold bench's deck, from the bottom and top levels). The bandgap's amplifier takes its tail from the edge mirror and has about 5 pF on its output, so level changes and hold's edges leave it within 0.25 mV (vhold bench's deck, tt). It settles within 1.5 us of pd's release at tt, ss, ff and the five crossings (a scratch deck of vhold_gen alone), well before the search's first recount at an edge. The edge currents run all the time and are steered to a rail when their level is not selected. Outside hold the amplifier follows the middle level on vhold, which keeps the pump's off hold switches reverse biased and avoids a step when hold rises. The generator draws 104 uW in lock at tt (vhold bench), 34 uW more than with ratio levels.

The levels stay within 7 mV of their targets at every corner and crossing, and settle within 6.12 reference cycles at the corners and 6.0 at the crossings (vhold bench, schematic; `crossings/results.md`). Under mismatch they spread more than the ratio levels did: over 20 mismatch samples at tt (operating points of the vhold bench's deck, schematic) the bottom, middle and top levels have a sigma of 18.5, 6.8 and 16.7 mV, against 11.7, 7.7 and 14.2 mV before. Each edge now carries twice the amplifier's offset and the string's error, and the full mismatch of two equal resistors, where the ratio levels carried one and a half times the first two and half of the last.

After a 1 us supply ramp from discharged nodes, the bias, the ring's current, vddp, the pump's bias and the held vctrl settle within 0.66 us of pd's release at every corner (startup bench). The slowest is vctrl, which vhold_gen drives onto the filter's 40 pF through its 13 kOhm. After a slower ramp, with pd held high through it as the logic holds it through reset, the held vctrl overshoots the middle level and settles later: at ss 1.10 us after pd's release following a 10 us ramp (startup bench's deck with only the ramp changed, 3 us record, outside CI), 0.10 us past the bias wait's reset value of 50 reference cycles, 1 us. bias_wait should therefore not be set below its reset value.

Lock is judged on phase as well as on count. lock_window, a transistor block of kit cells, samples up a fixed delay after each reference edge and dn the same delay after each fb edge; a pulse still high then sets late or early. The delay puts the threshold near 1 ns of phase error (826 to 1179 ps over the corners). The lock detector's windows run back to back, so every reference cycle belongs to exactly one window, both for the fb count and for the flags, and COUNT takes a new value every 32 reference cycles. Each boundary toggles a mark that the fb side picks up through a two-flop synchroniser. The fb side captures its count on the edge that sees the mark change and restarts on the same edge, so every window is 32 reference cycles long, shifted by the synchroniser's latency, and its count reaches the reference side a few cycles into the next window. A window is good when it counts exactly 32 fb edges and neither flag shows in any of its cycles, and four good windows in a row declare lock. Once locked, a window off by two counts, or with a flag in four of its cycles, drops lock, raises irq if enabled and starts the search again. The windows stop on the cycle that drops lock, and the counter is armed again only by the search, after its 8 settling cycles in band 4. A loop held 0.5% off slips a full reference period every 200 cycles, so its phase passes the 1 ns threshold within about 10 cycles of any window, and it never reads locked.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | 50 MHz reference |
| out | out | sampling clock, 300 to 475 MHz, into 300 fF |
| pd | in | power-down, high turns every bias current and the ring off, holds divide2's output still and gates the lock window's inputs; the PFD still clocks on the running reference, 1.2 uA at tt (Open items) |
| hold | in | high holds vctrl at the selected level and steers the pump to its dummy node (band search) |
| hold_level0, hold_level1 | in | level during hold: 0 bottom (0.45 V), 1 middle (vdd/2), 2 or 3 top (vdd - 0.45 V) |
| band2..band0 | in | ring current band, band2 the MSB |
| p2..p0 | in | P of N = 4P + S, 3 or 4 |
| s1..s0 | in | S of N = 4P + S, 0 to 3 |
| vdd, vss | supply | 1.8 V +-5% |
| late, early | out | lock_window's phase flags, to the logic |

The logic's ports, `rtl/pll_ctrl.sv`:

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | 50 MHz reference, the logic's and APB's clock |
| rst_n | in | asynchronous reset, active low |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB |
| prdata[31:0], pready, pslverr | out | APB; pready is always high |
| irq | out | lock lost or calibration failed, when enabled |
| fb, late, early | in | from the analog top |
| pd, hold, hold_level[1:0], band[2:0], p[2:0], s[1:0] | out | to the analog top; hold_level 0, 1, 2 for the window's bottom, middle and top |

## Registers

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0x00 | CTRL | 0 enable | 0 | power up and calibrate; 0 powers down |
| | | 1 start | 0 | write 1 to search again; reads 0 |
| | | 2 manual | 0 | skip the search and use BAND's manual band |
| | | 3 irq_enable | 0 | |
| | | 15:8 bias_wait | 50 | reference cycles from pd low to the search, 1 us; the start-up from discharged nodes takes at most 0.66 us after a 1 us supply ramp (startup bench), and after a slower ramp the held vctrl settles later, beyond 1 us at ss, so do not set it below 50 |
| 0x04 | DIVIDE | 4:0 N | 19 | 12 to 19; any other value is refused with PSLVERR and N is kept |
| 0x08 | BAND | 2:0 manual band | 4 | |
| | | 10:8 calibrated band | 4 | read only; the search starts from band 4 |
| 0x0C | STATUS | 0 locked | 0 | read only |
| | | 1 done | 0 | search finished; with failed: no lock in 32 windows (1024 reference cycles) |
| | | 2 failed | 0 | with done low: no band reaches the target |
| | | 3 lock_lost | 0 | write 1 to clear |
| | | 6:4 state | 0 | off, bias wait, search, acquire, locked, failed |
| 0x10 | COUNT | 5:0 | 0 | fb edges in the last 32-cycle window, saturating at 63; renewed every 32 reference cycles while the lock detector runs |

An unmapped address answers with PSLVERR. The logic bench reads every register after reset and compares it with the Reset column of this table, which it reads from this file.

## Blocks

| Block | Devices | Function |
|---|---|---|
| pfd | 36 MOSFETs and 5 kit cells | tri-state PFD, reset through a NAND and two inverters; NAND-latch output pairs for the steering switches |
| charge_pump | 84 MOSFETs, 2 MIM | cascoded 5 uA units of four times the minimum-mismatch area, 7 each way and a replica of 2; replica-bias amplifier; rail-to-rail buffer on the dummy node; lvt hold switches |
| loop_filter | 1 res_high_po, 42 MIM units | R 13 kOhm, C1 40 pF, C2 2 pF |
| ring_vco | 163 MOSFET instances (two of them MOS capacitors of 12 units), 11 res_high_po | three lvt starved inverters, each side a band device on a filtered bias and a fine device; two 25 uA band units; thermometer band DAC with off segments steered to vss, into 1:8 diodes, 1 MOhm and 20 pF filters with a bypass in hold; switched fine followers on vctrl into 1:4 diodes four times the stages' length; pd gating; level restorer; stage-node wire loads from a floorplan |
| vhold_gen | 60 MOSFETs (one a MOS capacitor), 25 PNPs, 14 xhigh_po, 2 res_high_po, 2 MIM, 6 kit cells | amplifier sensing vctrl through the pump's hold switch; middle from a resistor string; edges 0.45 V from each rail from a switched rail resistor and a steered bandgap current; follower on vhold outside hold; vhold pulled to vss in pd |
| prescaler45 | 43 MOSFETs, drawn in 102.9 um2 (not binding) | E-TSPC 4/5 on vddp, level shifter to vdd in its own well; mc sampled at the third clock edge after out rises |
| compensator | 10 MOSFETs, 1 xhigh_po, 2 MIM, drawn in 2697.6 um2 (not binding) | threshold replicas, error amplifier, PMOS pass device, 4.5 pF on vddp |
| swallow_counter | 10 kit cells | 2-bit down counter, registered mc |
| program_counter | 14 kit cells | 3-bit down counter, registered load and fb, fb through a kit buffer |
| divide2 | 17 MOSFETs, drawn in 138.5 um2 (not binding) | TSPC master, clocked-inverter output launched from one inverted clock; a minimum pull on latch_q in pd |
| clock_buffer | 6 MOSFETs | three tapered inverters |
| bias_gen | 25 MOSFETs, 2 res_high_po | 1:4 beta multiplier with start-up and pd; Icp reference as a gate-source voltage over res_high_po, the filter resistor's type |
| lock_window | 13 kit cells | ref and fb gated by pd through identical and2_1 cells, four clock-delay buffers on each, and a flip-flop that samples up (late) or dn (early) |
| pll_ctrl | 1438 kit cells (319 of them well taps, 178 flip-flops), 11637 um2 of cell area after the stock OpenROAD flow (flow bench), on a 158.4 um square die | sequencer, band search, fb counter with synchronisers, lock detection, APB registers |

Every schematic MOSFET carries junction areas and every net of a schematic an estimated wire capacitance. prescaler45, compensator and divide2 are drawn, and every bench simulates their netlists as Magic extracts them from the layouts (capacitance only), so their schematics carry no wire estimates. The kit cells are simulated from netlists extracted from the kit's layouts by `kit/extract.sh`.

## Results

Every row of the limits is below, with its limit, its figure at each corner and where the figure comes from: the real-number model fitted at that corner, the schematics, or the extracted layouts of prescaler45, compensator and divide2, which every transistor bench uses wherever it loads or biases something with them. The corners are those of the limits: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). Every figure comes from the CI run recorded in the README.

| Row | Limit | tt | ss | ff | From | Run |
|---|---|---|---|---|---|---|
| ring_low, band 0's lowest frequency (MHz) | at most 600 | 389.6 | 413.7 | 355.4 | schematic | ring bench |
| ring_high, band 7's highest frequency (MHz) | at least 950 | 1605.2 | 1240.7 | 1960.9 | schematic | ring bench |
| band_overlap, worst of adjacent bands (%) | at least 10 | 48.9 | 32.9 | 56.8 | schematic | ring bench |
| prescaler_speed (MHz) | at least 1050 | 2300 | 1900 | 2400 | extracted | prescaler bench |
| prescaler_current, prescaler and compensator at 950 MHz (uA) | at most 300 at tt | 59.9 | | | extracted | prescaler bench |
| prescaler_current_corners, stretch (uA) | none | 59.9 | 60.8 | 60.1 | extracted | prescaler bench |
| swallow, N from 12 to 19 counted wrong | 0 | 0 | 0 | 0 | extracted prescaler, schematic counters | divider bench |
| duty_cycle, worse of the ring at 600 and 950 MHz (%) | 48.5 to 51.5 | 49.97 | 49.91 | 49.71 | extracted divide2 | duty bench |
| duty_cycle_mismatch, mean and 3 sigma of 30 samples (%) | 48.5 to 51.5 | 49.65 to 50.30 | 49.45 to 50.38 | 49.51 to 49.95 | extracted divide2 | duty bench |
| duty_cycle_tight, stretch (%) | 49.25 to 50.75 | met, as above | | | extracted divide2 | duty bench |
| reference_spur (dBc) | at most -35 | -81.0 | -81.7 | -80.6 | schematic | pump bench, at the pump's lock offset |
| reference_spur_mismatch, worst of 10 samples (dBc) | at most -35 | -74.1 | | | schematic | pump bench |
| phase_margin, worst over N and lock points (deg) | at least 50 | 60.5 | 61.3 | 58.9 | model | model bench |
| bandwidth, largest (MHz) | at most 5 | 2.19 | 1.81 | 2.88 | model | model bench |
| bandwidth_typical (MHz) | 1.5 to 2.5 at tt | 2.19 | | | model | model bench |
| bandwidth_typical_low, smallest (MHz) | at least 1.5 at tt | 1.60 | | | model | model bench |
| lock_time, cold start with band search, worst over N (us) | at most 10 | 6.88 | 7.14 | 5.88 | model | model bench, with the band filters' state |
| jitter, 10 kHz to 20 MHz, worst over N and lock points (ps) | at most 10 | 7.39 | 8.04 | 6.48 | model with the noise estimate, schematic | model bench, noise budget (see Noise) |
| jitter_stretch (ps) | at most 7, unmet at tt and ss | 7.39 | 8.04 | 6.48 | as jitter | as jitter |
| prescaler_headroom (%) | at least 10 | 81.9 | 86.3 | 75.6 | model, fitted on the extracted prescaler | model bench |
| lock_typical, phase error settled after a 0.5 ns step, N = 19 (ps) | at most 50 at tt | 2.26 | | | schematic | loop bench, settling run |
| lock_corners (ps) | at most 50 | 2.26 | 1.63 | 1.46 | schematic | loop bench, settling run |
| divider_count, cycles counting other than 19 | 0 | 0 of 10 | 0 of 10 | 0 of 10 | schematic, drawn blocks extracted | loop bench, ten transistor cycles |
| power, in lock at 475 MHz into 300 fF (mW) | at most 20 at tt | 7.04 | 6.42 | 8.13 | schematic, drawn blocks extracted | loop bench, ten transistor cycles |
| model_agreement, against the settling run (% of the step's peak) | at most 20 | 1.65 | 2.28 | 1.56 | model and schematic | loop bench |
| loop_correction, over the ten cycles after a 0.3 ns step (ps) | at least 10 | 279.8 | 207.7 | 286.7 | schematic, drawn blocks extracted | loop bench, ten transistor cycles |
| model_agreement_whole, against the ten transistor cycles, worst cycle (% of the step) | at most 20 | 9.58 | 14.06 | 7.56 | model and schematic, drawn blocks extracted | loop bench, model started from the ten-cycle run's state before the step |
| logic_bench, failed checks | 0 | 0 | | | RTL around the model | logic bench, tt, ss and ff parameter sets |
| search_crossings, failed checks of cold starts at every N from four phases of fb (our own) | 0 | 0 | | | RTL around the model | logic bench, parameter sets fitted at the five crossings |
| logic_reset, unknown outputs after reset | 0 | 0 | | | RTL | logic bench, Icarus |
| bringup, failed cases of 41 | 0 | 0 | | | C driver, RTL and model | firmware bench, tt, ss and ff parameter sets |
| flow_violations, DRC and antenna | 0 | 0 | | | routed logic | flow bench |
| flow_setup, worst of slow and fast, 5% derate (ns) | at least 0 | 0.340 | | | routed logic | flow bench |
| flow_hold, worst of slow and fast (ns) | at least 0 | 0.192 | | | routed logic | flow bench |
| prescaler_area, compensator_area, divide2_area (um2) | not binding | 102.9, 2697.6, 138.5 | | | layout, bounding box | signoff's LVS |
| drawn_prescaler_speed (MHz), `signoff/prescaler.toml` | at least 1050 | 2300 | 1900 | 2400 | extracted | prescaler bench |
| drawn_prescaler_current (uA), `signoff/prescaler.toml` | at most 300 at tt | 59.9 | | | extracted | prescaler bench |
| drawn_duty_cycle (%), `signoff/divide2.toml` | 48.5 to 51.5 | 49.97 | 49.88 | 49.73 | extracted | duty bench of the drawn divide2 on a copy of the ring's output stage |

Our own rows, in `signoff/pll.toml`:

| Row | Limit | tt | ss | ff | From | Run |
|---|---|---|---|---|---|---|
| filter_resistor, the loop filter's series resistor (kOhm) | 12.5 to 14.4 at tt | 13.01 | | | schematic | filter bench, a fit of the filter's admittance |
| resistor_tc, res_high_po's ratio to 27 C at -40 and 125 C against the kit card's tc1 and tc2, worse of the two (%) | at most 2 | 0.191 | 0.189 | 0.196 | schematic | resistor bench |
| lock_window_threshold_late, early (ps) | 300 to 2000 | 1074, 1026 | 1280, 1220 | 771, 729 | schematic | lock_window bench |
| lock_window_false_flags, offsets up to 0.3 ns | 0 | 0 | 0 | 0 | schematic | lock_window bench |
| pump_offset, mismatch times overlap, 3 sigma of 10 samples (ps) | 15 either way, unmet | -11.26 to 17.43 | | | schematic | pump bench |
| pump_lock_offset (ps) | 15 either way | -3.10 | 1.72 | -2.98 | schematic | pump bench |
| pump_lock_offset_mismatch, 3 sigma of 10 samples (ps) | 15 either way, unmet | -114.2 to 97.2 | | | schematic | pump bench |
| startup_settle, from discharged nodes to 2% (ns) | at most 1000, the bias wait | 630.2 | 633.3 | 542.5 | schematic | startup bench |
| startup_settle_ss_cold, at ss and -40 C (ns) | at most 1000 | | 627.3 | | schematic | startup bench |
| startup_stuck, outputs that never start | 0 | 0 | 0 | 0 | schematic | startup bench |
| swallow_ss_cold, N from 12 to 19 counted wrong at ss and -40 C | 0 | | 0 | | extracted prescaler, schematic counters | divider bench |
| ring_temperature_margin, band picked at one end of -40 to 125 C and used at the other (mV) | at least 0, unmet at ff | 138.4 | 53.4 | -86.1 | schematic | ring_temperature bench; -35.3 at ff with the vbp pull's leak |
| ring_high_margin, band 7's top at ss (MHz) | at least 1092.5 | | 1240.7 | | schematic | ring bench |
| power_down_current, whole IP with pd high and vctrl held at vdd - 0.45 V, worse of bands 4 and 7 (uA) | at most 2 | 1.22 | 1.48 | 1.26 | schematic, drawn blocks extracted | power_down bench; ring_vco alone 3.4 nA at tt and 0.11 uA at ss; holds at tt, ss and ff, missed with fast devices at 125 C (power-down paragraph) |
| vhold_bottom, middle, top, level error (mV) | 25, 5, 25 either way | 1.52, 0.24, 2.15 | -2.83, 0.28, 4.98 | 0.51, -0.09, 4.22 | schematic | vhold bench |
| vhold_settling, to 5 mV (reference cycles) | at most 8 | 4.55 | 6.16 | 3.32 | schematic | vhold bench |
| handover_drift, ring's drift from 20 ns to 20 us after hold falls, band 5 then band 4 as at N = 17 (MHz) | 1 either way | | -0.73 | | schematic | hand-over bench; -2.10 with 8 settling cycles, -34.0 with the old single cycle |

The loop bench runs the step in two parts: a settling run with the PFD, pump, filter, bias and vhold_gen on transistors and the ring and divider behavioural (the ring a table over band and vctrl, measured on the transistor ring at that corner), 3.0 us after the step; then ten reference cycles of the whole loop on transistors from lock after a 0.3 ns step, which must count 19 in every cycle and pull the phase error toward zero (row loop_correction). The model's step response follows the settling run's within 2.3% of the step's peak at every corner (CI run recorded in the README; `doc/plots/step_response.png` draws that run at tt). The model is also run on the step that the ten cycles saw, from their own state 1.3 ns before it: the transistor ring's frequency over the last feedback period read off the model's table, both filter voltages shifted by the same offset, and the step as it reached the PFD. We need that start because until the step the PFD sees fb against itself through a mux and buffer, 234 ps late at tt, so C1 sits 2 to 5 mV above vctrl when the step comes. The largest difference over the ten cycles, as a share of the step, is row model_agreement_whole. The whole loop on transistors, run 1.6 us after the step outside CI on the netlists of an earlier change (before the resistors moved to res_high_po; the README names its commit), is in the README; its lock transient at tt is in `doc/plots/lock_transient.png`, and the ring's tuning at the three corners in `doc/plots/ring_tuning.png`.

The hand-over bench runs bias_gen and ring_vco with the ring's loads through the end of the worst cold start at ss: band 5 from its operating point, band 4 from 50 ns, and hold's fall 16 reference cycles later, with vctrl held at mid-window. It measures the ring 20 ns after hold falls, then reruns band 4 with its bypass on throughout for the levels that the filters relax to, and takes the filters' RC from an .ac with the bypass open (22.2 us at ss). Once the bypass opens, vbn and vbp relax toward those levels along that RC, so the drift to 20 us is the difference of the two frequencies times 1 - exp(-19.98/22.2). We do not run the 20 us on transistors: the filters integrate the charge that each time step gets slightly wrong, and over the 180 ns after hold falls the choice of step and tolerance moved the frequency's slope by up to 0.7 MHz/us, which 20 us would carry to megahertz. A 20 us run also took 43 CPU minutes at ss, where the two short transients and the .ac take 1.7. Two such runs, outside CI with 25 ps steps and a reltol of 1e-4, read -1.13 MHz at 8 settling cycles and -32.4 MHz on the old single cycle, against the bench's -2.10 and -34.0 from the same frequencies at 20 ns. The final frequencies that those two long runs imply differ by 1.1 MHz, although both end in the same state, so we take that much as the long runs' own error and keep the short bench, which read the larger drift in both. At 16 cycles 0.12 MHz of the band step is left when hold falls; most of the -0.73 MHz is the bypass switches' charge, which moves the ring 1.2 MHz when they open.

The crossings of the ranges (`make crossings`, results in `crossings/results.md`, schematic, the drawn blocks extracted) hold every row of the ring, prescaler, divider, duty, pump, lock window, start-up and vhold benches at all five crossings, and every row of the ring_temperature bench except at the two below; all nine benches were rerun there on this change's netlists. Band 0 now bottoms out at 591.5 MHz at ss, -40 C and low passives, the highest of the five and under ring_low's 600 MHz (612.3 MHz before), and the duty bench finds its 600 MHz band at every crossing. A band picked at one end of the temperature range and used at the other holds by 51.1 mV at ss_cold, 289.3 mV at ff_hot_low (235.1 mV once the vbp pull stopped leaking, ring_temperature bench alone there on the later ring) and 18.8 mV at ff_high_rc, but misses by 25.7 mV at ss with low passives (N = 19, band 4 picked at 125 C and used at -40 C). The pump's locked offset lies within -6.9 to 2.9 ps at the five crossings, where bias_gen's pump current ranges from 29.9 to 42.2 uA. The divider counts right at all five crossings (divider bench, extracted prescaler). The hold levels lie within 6.77 mV of their targets at all five crossings. `signoff/pending` lists what still misses.

## Layout

prescaler45, compensator and divide2 are drawn by the scripts in `layout/`, one a block, and pass DRC (the kit's KLayout deck and Magic's full rules) and LVS in `signoff/prescaler.toml` and `signoff/divide2.toml`. The areas are the bounding boxes, reported and not binding.

| Block | Area (um2) | Extracted wiring (fF) | Drawn so that |
|---|---|---|---|
| prescaler45 | 102.9 | 30.4 | the three flip-flops are alike (the second and third one cell, the first its mirror), clk reaches each row on one met2 track from a met3 trunk, and the level shifter sits in a well of its own on vdd |
| compensator | 2697.6 | 214.4, about 180 of it across the MIMs' plates | the replicas, tail, bleed and input pair share one NMOS row beside the 45 um MIM, the PMOS replica above its NMOS twin |
| divide2 | 138.5 | 28.8 | the output stage is symmetric about q and the two launch nets carry 4.03 and 3.83 fF |

| Figure, tt / ss / ff | Schematic with wire estimates | Extracted |
|---|---|---|
| Prescaler's highest correct input frequency (MHz) | 2100 / 1900 / 2200 | 2300 / 2000 / 2400 |
| Prescaler and compensator supply at 950 MHz (uA) | 63.1 / 66.4 / 62.0 | 59.9 / 62.2 / 59.5 |
| Duty cycle on the ring, worse of 600 and 950 MHz (%) | 50.06 / 49.94 / 49.81 | 49.95 / 49.90 / 49.71 |
| Duty cycle, 3 sigma of 30 mismatch samples (%) | 49.77-50.33 / 49.58-50.32 / 49.64-49.98 | 49.68-50.24 / 49.50-50.31 / 49.52-49.91 |

The schematic column is the CI run before the layouts, the extracted one the first CI run on the drawn blocks. Later changes to the other blocks moved the duty figures of the CI run recorded in the README by up to 0.08 points (Results).

## Model

The real-number model in `model/` has one SystemVerilog module a block and closes the loop around the same RTL. It builds under Verilator (`make model`). Every figure in it is read from a parameter file that the model bench fits at the run's corner on the blocks' own transistors:

| Block | Model | Fitted from |
|---|---|---|
| pfd | tri-state, reset after pfd_reset_s with both outputs high | up and dn with the edges together, loaded by the pump |
| charge_pump | up and down currents interpolated over vctrl | DC currents at seven vctrl points |
| vhold_gen | during hold vctrl approaches the measured level with one time constant | levels and slowest settling from the vhold bench's deck |
| loop_filter | R, C1 and C2, integrated exactly between events | AC admittance of the filter, fitted |
| ring_vco | frequency over band and vctrl, a table of 8 by 7; a band change moves it at once by the unfiltered share and by the filtered share through a first-order state, with the bypass's time constant while hold is high and the filters' RC while it is low | transient frequency at each point; a step from band 3 to 4 at mid-window with hold low, then hold raised, for the share and the bypass; an .ac of vbn and vbp over their diodes for the RC |
| divider | counts N = 4P + S, drops edges above divider_fmax_hz | the whole divider swept upward at N = 13 and 19 |
| divide2 | toggles on each ring edge | |
| lock_window | samples up and dn lock_window_delay_s after each edge | up's rise to the delayed reference |
| bias_gen | currents up bias_settle_s after pd falls | the start-up bench's deck: supply ramped, discharged nodes, the latest of ring current, vddp, pump bias and held vctrl within 2% |

`model/loop.py` holds the loop's equations. It finds every lock point (N = 12 to 19, each band whose window holds N x 50 MHz), takes the ring's gain and the pump's current there, and solves the open loop with the PFD's half-period sampling delay for crossover, phase margin and the closed loop's 3 dB bandwidth.

The parameter sets that the logic bench runs on, `model/params/{tt,ss,ff}.txt`, are the params.txt that the model bench writes at each corner, as `make model-params` collects them, and say so in their first line. Today's sets come from `make model-params` on this change's netlists, every current-setting resistor and the band filters on res_high_po. At every set the logic bench runs cold starts at every N from four start phases of fb, and it runs the same on sets fitted at the five crossings of `crossings/crossings.toml` (`model/params/ss_cold.txt` and the others), which `make model-params-crossings` collects from the model bench run at each crossing outside CI (row search_crossings). A slow band 0 gives the fit's 16 ns windows too few periods at ff, 1.89 V, -40 C with high passives (234 MHz), so a band whose window ends short is run again with 40 ns windows.

## Noise

The noise budget (`noise/`, described in `doc/noise_budget.md`) estimates the output's random jitter at every lock point of the model bench's corner. It is an estimate, not a measured random jitter, since ngspice has no periodic noise analysis and its devices are silent in transient. The ring's stages come from their impulse sensitivity, measured with 20 charge kicks in one transient, and from .noise at 24 bias points of the running cycle. The ring's bias chain, the pump and the filter resistor come from .noise at the lock point, every resistor of it res_high_po, whose thermal noise ngspice keeps, and the dividers and buffers from a kT/C bound at their switching nodes. The model's fitted loop shapes them, the ring's through 1/(1 + L) and the reference side's through L/(1 + L), and the jitter is integrated from 10 kHz to 20 MHz.

The ring's bias chain now splits in three: the band chain (units, DAC, diodes and bias_gen, behind the 8 kHz filters), the band filters' own resistors, and the unfiltered fine path (followers, their resistors and the fine diodes). The budget takes a gain for each of the four starving gates (vbp, vbn, fsum, vfn) from a current step into each in the running ring.

| Figure at the worst lock point (model bench, schematic, estimate) | tt, before | tt | ss | ff |
|---|---|---|---|---|
| Worst lock point | N = 12, band 0, 0.981 V | N = 12, band 1, 1.138 V | N = 12, band 1, 1.205 V | N = 13, band 1, 1.373 V |
| Jitter, 10 kHz to 20 MHz (ps rms; limit 10, stretch 7) | 108.9 | 7.39 | 8.04 | 6.48 |
| of which the ring's stages | 6.0 | 5.69 | 6.13 | 4.82 |
| the fine path | | 3.69 | 3.93 | 3.68 |
| the pump | 2.2 | 1.82 | 2.18 | 1.36 |
| the band chain (before: the whole bias chain) | 108.7 | 1.63 | 1.82 | 1.31 |
| the band filters' resistors | | 1.13 | 1.33 | 0.88 |
| the loop filter's resistor | 0.96 | 0.98 | 1.05 | 0.85 |
| the feedback divider, upper bound | 0.47 | 0.48 | 0.80 | 0.38 |
| divide2 and clock_buffer, upper bound | 0.03 | 0.03 | 0.04 | 0.02 |
| Free ring L(1 MHz) at the carrier (dBc/Hz) | -72.7 | -96.8 | -97.8 | -96.0 |
| of which the stages alone | -98.0 | -98.4 | -99.4 | -98.0 |
| of which the fine path | | -102.2 | -103.1 | -100.6 |
| Free ring L(10 MHz) at the carrier (dBc/Hz) | -97.0 | -119.1 | -119.2 | -119.2 |

The carrier is the ring at the worst lock point, 600 MHz at N = 12 and 650 MHz at N = 13. The "before" column is the CI run before the band current was redesigned (L(10 MHz) from `make noise-before`, which replays the budget on that ring); the other columns are the CI run recorded in the README.

The band filter took the bias chain from 108.7 ps to about 1.6 ps (1.2 ps on xhigh_po, whose body ngspice leaves silent and noise/ gave a 4kT/R copy). The fine path, whose current is not filtered, was next: at L = 0.5 its diodes XM111 and XM113 gave 8.3 of 10.8 ps at tt. Diodes four times as long (XM111 and XM112 60/2, XM113 12/2) brought it to 3.7 ps, so the jitter meets its 10 ps at every corner. The stretch's 7 ps held at ss and ff on xhigh_po; on res_high_po the worst point at ss moved to the top of band 1 (N = 12 at 1.205 V, where the fine gain is larger) and reads 8.04 ps, so the stretch now holds at ff alone. The ring's stages are the largest source. The fine path's largest device is still XM113, mostly in flicker. `doc/plots/noise_ring_before.png` and `doc/plots/noise_ring.png` give the free ring's phase noise by source at the worst lock point at tt before and after, and `doc/plots/noise_output.png` the output's by source with the loop.

## Bring-up

The C driver in `firmware/` (`pll.h`, `pll.c`) is what a system engineer runs first. `pll_bring_up(N, &report)` reaches the registers only through the platform's read, write and wait functions, and bounds every wait by a count of polls.

| Step | Register access | Checked | Return code on failure |
|---|---|---|---|
| Check N | none | N is 12 to 19 | 1, N out of range |
| Program N | write and read DIVIDE | N reads back | 2 |
| Clear lock lost | write 1 to STATUS bit 3 | | |
| Power up and search | read CTRL, write enable and start, read CTRL | enable set and manual clear, bias wait and interrupt enable kept | 3 |
| Wait for lock | up to 256 times, wait 16 reference cycles and read STATUS | failed, then locked | 4 no band reaches the target, 5 no lock in 32 windows, 6 poll limit |
| Read the result | read BAND and COUNT | COUNT within one of 32 | 7 |

The firmware bench compiles the driver with gcc, links it into a Verilator harness of `pll_ctrl` and the real-number model, and drives the APB from the driver's platform functions. Its cases are every N at the tt, ss and ff parameter sets, three refused N (11, 20 and 44, whose low five bits read 12), raw writes that the logic refuses with PSLVERR, a calibration that cannot succeed (ring too slow for the target), a loop that never locks (ring held 0.5% fast), writes that the platform drops, a COUNT off target and a logic stuck in search. `firmware/README.md` lists them with what each must show.

## Logic's layout

`pll_ctrl` goes through the kit's stock OpenROAD flow on sky130hd by `benches/flow.py` (`make flow`), with the configuration and SDC in `flow/`. It is timed at the slow (ss, 1.60 V, 100 C, the slowest hd view of the kit) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% derate. The APB inputs arrive 40% of the cycle after the clock and the outputs must be valid 40% before the next, both counted from the clock tree's mean arrival, and late and early are timed from the lock window's own flip-flops. The crossings between ref_clk and fb are the counter's and the early flag's synchronisers and the captured count that ref reads after its echo comes back, each bounded to one fb period.

| Figure (flow bench) | slow | fast | Limit |
|---|---|---|---|
| Setup slack (ns) | 0.340 | 2.030 | at least 0 |
| Hold slack (ns) | 0.593 | 0.192 | at least 0 |
| DRC and antenna violations after routing | 0 | | 0 |
| Cells, area | 1438 cells (319 well taps, 178 flip-flops), 11637 um2 on a 158.4 um square die | | not binding |

The worst setup path is the combinational APB read from pwdata to pslverr at the slow corner, which the 40% budgets on each side leave a fifth of the cycle. Tighter bus budgets would break this path first.

## Open items

`signoff/pending` lists every row that is still unmet, with its reason and figure, and the fixes of the last review that are not built yet.
