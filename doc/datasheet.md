# Sampling-clock PLL datasheet

## Design

The PLL multiplies a 50 MHz reference by N = 12 to 19 into a ring running at 600 to 950 MHz, and divides the ring by two into the ADC's 300 to 475 MHz sampling clock. A tri-state PFD of two kit flip-flops drives a current-steering charge pump of 35 uA each way into a second-order passive filter (13 kOhm with 40 pF, and 2 pF in shunt). The ring is three current-starved inverters. Its band current is five base units plus one code unit for each step of the 3-bit band code, and each unit is the sum of an offset and a vctrl-driven fine part, so that the oscillator's gain is a roughly fixed share of its frequency and the loop bandwidth does not follow N. The code units have about twice the fine share of the base units, because the stages give less frequency for each added unit in the upper bands. This holds Kvco/f within 0.275 to 0.360 per volt over the bands at tt.

A band must hold over temperature, since the band is chosen once at whatever temperature the part calibrates and then kept. The stages lose about 30% of frequency for each microampere from -40 to 125 C, so about half of each unit is a copy of bias_gen's constant-gm current, which rises about 70% over that span. At fixed band and mid-window the ring then moves by -8.8 to +2.8% over the range at tt, and a band that the logic picks at one end of the range for N = 12 or 19 still reaches its target inside the window at the other (ring_temperature bench). Note that ngspice builds the xhigh_po resistor as a behavioural resistor and drops its temperature coefficient, so our benches see the offset and fine currents flat over temperature; silicon with that coefficient would run the hot bands faster than simulated.

The feedback divider is pulse-swallow. The 4/5 prescaler divides by 5 for S of its output cycles and by 4 for the other P - S, under the swallow counter's mc, and the program counter's terminal count reloads both counters and is fb. The prescaler is an E-TSPC circuit on its own rail, vddp. The compensator sets vddp from a diode NMOS and a diode lvt PMOS in series, fed by bias_gen's constant-gm current, and holds it with a PMOS pass device in a local loop. Because that current's overdrive grows as mobility falls, vddp comes out highest at ss and 125 C and lowest at ff and -40 C, so the prescaler gets just enough current at each corner.

divide2 is a TSPC toggle whose output stage launches both edges from the ring edge through the same number of devices, and clock_buffer is three tapered inverters into 300 fF.

The control logic, `pll_ctrl` in `rtl/`, runs on the reference at 50 MHz and is reached over APB. After enable it holds pd low for the bias wait, then searches the band with vctrl held on vhold: three binary steps from band 4, each counting fb over 32 reference cycles, then the bracketing neighbour, keeping the band whose count is nearer 32. On a tie the lower band is counted again with vctrl at the window's top, and kept only if it reaches 32. An end band that still counts the wrong way is counted again with vctrl at the window's edge, and if it is still out the search fails and STATUS says so. It then releases hold and watches lock.

During hold, vhold_gen sets vctrl to the level that the logic selects. An amplifier senses vctrl itself, on the far side of the pump's hold switch, so the switch's drop does not show in the level. Switched resistors around the amplifier's input put vctrl at a quarter, a half or three quarters of vdd (0.45, 0.9 and 1.35 V at 1.8 V). The edges therefore move 22.5 mV with a 5% supply change, under 1% of ring frequency, against the 3% that one count in 32 resolves. Outside hold the amplifier follows the middle level on vhold at 70 uW, which keeps the pump's off hold switches reverse biased and avoids a step when hold rises.

After pd falls the bias, the ring's current, vddp, the pump's bias and the held vctrl settle within 0.66 us of pd's release from discharged nodes at every corner (startup bench). The slowest is vctrl, which vhold_gen drives onto the filter's 40 pF through its 13 kOhm. The bias wait resets to 50 reference cycles, 1 us.

Lock is judged on phase as well as on count. lock_window, a transistor block of kit cells, samples up a fixed delay after each reference edge and dn the same delay after each fb edge; a pulse still high then sets late or early. The delay puts the threshold near 1 ns of phase error (826 to 1179 ps over the corners). A 32-cycle window is good when it counts exactly 32 fb edges and neither flag shows in any of its cycles, and four good windows in a row declare lock. Once locked, a window off by two counts, or with a flag in four of its cycles, drops lock, raises irq if enabled and starts the search again. A loop held 0.5% off slips a full reference period every 200 cycles, so its phase passes the 1 ns threshold within about 10 cycles of any window, and it never reads locked.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | 50 MHz reference |
| out | out | sampling clock, 300 to 475 MHz, into 300 fF |
| pd | in | power-down, high turns every bias current off |
| hold | in | high holds vctrl at the selected level and steers the pump to its dummy node (band search) |
| hold_level0, hold_level1 | in | level during hold: 0 bottom (vdd/4), 1 middle (vdd/2), 2 or 3 top (3 vdd/4) |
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
| | | 15:8 bias_wait | 50 | reference cycles from pd low to the search, 1 us; the start-up from discharged nodes takes at most 0.66 us (startup bench) |
| 0x04 | DIVIDE | 4:0 N | 19 | 12 to 19; any other value is refused with PSLVERR and N is kept |
| 0x08 | BAND | 2:0 manual band | 4 | |
| | | 10:8 calibrated band | 0 | read only |
| 0x0C | STATUS | 0 locked | 0 | read only |
| | | 1 done | 0 | search finished; with failed: no lock in 32 windows |
| | | 2 failed | 0 | with done low: no band reaches the target |
| | | 3 lock_lost | 0 | write 1 to clear |
| | | 6:4 state | 0 | off, bias wait, search, acquire, locked, failed |
| 0x10 | COUNT | 5:0 | 0 | fb edges in the last 32-cycle window, saturating at 63 |

An unmapped address answers with PSLVERR.

## Blocks

| Block | Devices | Function |
|---|---|---|
| pfd | 36 MOSFETs and 5 kit cells | tri-state PFD, reset through a NAND and two inverters; NAND-latch output pairs for the steering switches |
| charge_pump | 84 MOSFETs, 2 MIM | cascoded 5 uA units of four times the minimum-mismatch area, 7 each way and the replica; replica-bias amplifier; rail-to-rail buffer on the dummy node; lvt hold switches |
| loop_filter | 1 xhigh_po, 42 MIM units | R 13 kOhm, C1 40 pF, C2 2 pF |
| ring_vco | 48 MOSFETs, 4 xhigh_po | three lvt starved inverters; base and code units from two V-to-I stages, half of each unit from the constant-gm current; band DAC of 5 base units and 1.25-unit code steps; level restorer; stage-node wire loads from a floorplan |
| vhold_gen | 32 MOSFETs, 15 xhigh_po, 2 MIM, 4 kit cells | amplifier sensing vctrl through the pump's hold switch; levels from a resistor divider; follower on vhold outside hold |
| prescaler45 | 43 MOSFETs, drawn in 102.9 um2 (not binding) | E-TSPC 4/5 on vddp, level shifter to vdd in its own well; mc sampled at the third clock edge after out rises |
| compensator | 10 MOSFETs, 1 xhigh_po, 2 MIM, drawn in 2697.6 um2 (not binding) | threshold replicas, error amplifier, PMOS pass device, 4.5 pF on vddp |
| swallow_counter | 10 kit cells | 2-bit down counter, registered mc |
| program_counter | 14 kit cells | 3-bit down counter, registered load and fb, fb through a kit buffer |
| divide2 | 16 MOSFETs, drawn in 123.5 um2 (not binding) | TSPC master, clocked-inverter output launched from one inverted clock |
| clock_buffer | 6 MOSFETs | three tapered inverters |
| bias_gen | 27 MOSFETs, 2 xhigh_po | 1:4 beta multiplier with start-up and pd; Icp reference as a gate-source voltage over xhigh_po |
| lock_window | 10 kit cells | four clock-delay buffers on ref and on fb, and a flip-flop that samples up (late) or dn (early) |
| pll_ctrl | 687 kit cells, 6923 um2 of cell area (Yosys mapped to the tt Liberty, before placement, measured before the tie rule of band search) | sequencer, band search, fb counter with synchronisers, lock detection, APB registers |

Every schematic MOSFET carries junction areas and every net of a schematic an estimated wire capacitance. prescaler45, compensator and divide2 are drawn, and every bench simulates their netlists as Magic extracts them from the layouts (capacitance only), so their schematics carry no wire estimates. The kit cells are simulated from netlists extracted from the kit's layouts by `kit/extract.sh`.

## Results

Figures come from the schematics, with prescaler45, compensator and divide2 extracted from their layouts wherever a bench uses them (every transistor bench loads or biases something with them; the runs marked extracted are the drawn blocks' own figures), at the corners of the limits: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low).

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Phase error after a 0.5 ns step, settled, N = 19 (ps) | at most 50 | 4.08 | 1.57 | 2.69 | loop bench, settling run: PFD, pump, filter, bias and vhold_gen on transistors, ring and divider behavioural |
| Model against the settling run, worst cycle of 100 (% of the step's peak) | at most 20 | 2.77 | 2.69 | 1.77 | loop bench, model and settling run |
| Reference cycles with a count other than 19 | 0 | 0 of 10 | 0 of 10 | 0 of 10 | loop bench, whole loop on transistors |
| Power in lock at 475 MHz into 300 fF (mW) | at most 20 at tt | 6.08 | | | loop bench, whole loop on transistors |
| Phase margin, worst over N and lock points (deg) | at least 50 | 60.3 | 61.1 | 58.8 | model bench |
| Closed-loop bandwidth, largest (MHz) | at most 5; 1.5 to 2.5 at tt | 2.32 | 1.57 | 3.12 | model bench |
| Closed-loop bandwidth, smallest (MHz) | at least 1.5 at tt | 1.77 | | | model bench |
| Cold start to within 50 ps, band search included, worst over N (us) | at most 10 | 7.52 | 7.74 | 6.42 | model bench |
| Divider's highest correct frequency over the highest ring frequency reached, less one (%) | at least 10 | 106.6 | 78.7 | 103.8 | model bench |
| Logic bench failures, tt, ss and ff parameter sets | 0 | 0 | | | logic bench |
| Unknown outputs after reset | 0 | 0 | | | logic bench, Icarus |
| Lock window thresholds, late and early (ps) | 300 to 2000 | 974, 826 | 1179, 1021 | 671, 629 | lock_window bench |
| Lock window flags at offsets up to 0.3 ns | 0 | 0 | 0 | 0 | lock_window bench |
| Lowest frequency, band 0 (MHz) | at most 600 | 497 | 522 | 472 | ring bench |
| Highest frequency, band 7 (MHz) | at least 950; 1092.5 at ss | 1479 | 1164 | 1798 | ring bench |
| Worst overlap of adjacent bands (%) | at least 10 | 35.5 | 12.1 | 49.6 | ring bench |
| Worst vctrl margin to the window's edge, band picked at one end of -40 to 125 C and used at the other, N = 12 and 19 (mV) | at least 0 | 328 | 258 | 29.5 | ring_temperature bench |
| Start-up from discharged nodes to 2% (ring current, vddp, pump bias, held vctrl) (ns) | at most 1000 (the bias wait) | 630 | 632, and 630 at -40 C | 542 | startup bench |
| Outputs that never start | 0 | 0 | 0 | 0 | startup bench |
| Hold level error from vdd/4, vdd/2, 3 vdd/4 against 0.45 V, vdd/2, vdd - 0.45 V (mV) | 25, 5, 25 either way | 1.15, 0.05, 0.25 | -21.86, 0.17, 22.34 | 24.00, -0.10, -21.99 | vhold bench |
| Hold settling to 5 mV, slowest change (reference cycles) | at most 8 | 4.52 | 6.22 | 3.23 | vhold bench |
| Divider miscounts, N = 12 to 19, at N x 50 MHz and 1.3 GHz | 0 | 0 | 0 | 0 | divider bench |
| Prescaler's highest correct input frequency (MHz) | at least 1050 | 2300 | 2000 | 2400 | prescaler bench, extracted |
| Prescaler and compensator supply at 950 MHz (uA) | at most 300 at tt | 59.9 | 62.2 | 59.5 | prescaler bench, extracted |
| Reference spur at the pump's lock offset (dBc) | at most -35 | -82.5 | -87.2 | -81.1 | pump bench |
| Reference spur, worst of 10 mismatch samples (dBc) | at most -35 | -78.0 | | | pump bench |
| Pump mismatch times PFD overlap, 3 sigma of 10 samples (ps) | 15 either way | -12.4 to 13.8 | | | pump bench |
| Lock offset from the locked pump's net charge (ps) | 15 either way | -3.11 | 1.23 | -3.28 | pump bench |
| Lock offset, 3 sigma of 10 mismatch samples (ps) | 15 either way, unmet | -80.6 to 48.7 | | | pump bench |
| Output duty cycle, worse of the ring at 600 and 950 MHz (%) | 48.5 to 51.5 | 49.95 | 49.90 | 49.71 | duty bench, divide2 extracted |
| Duty cycle, mean and 3 sigma of 30 mismatch samples (%) | 48.5 to 51.5 | 49.68 to 50.24 | 49.50 to 50.31 | 49.52 to 49.91 | duty bench, divide2 extracted |
| Prescaler's highest correct input frequency, drawn blocks (MHz) | at least 1050 | 2300 | 2000 | 2400 | prescaler bench of `signoff/prescaler.toml`, extracted |
| Prescaler and compensator supply, drawn blocks (uA) | at most 300 at tt | 59.9 | | | prescaler bench of `signoff/prescaler.toml`, extracted |
| Duty cycle of the drawn divide2 on a ring-like clock, worse of 600 and 950 MHz (%) | 48.5 to 51.5 | 49.97 | 49.88 | 49.73 | duty bench of `signoff/divide2.toml`, extracted |

The figures come from one whole `.ci/run` on a clean clone, the run recorded in the README. The loop bench runs the step in two parts: a settling run with the PFD, pump, filter, bias and vhold_gen on transistors and the ring and divider behavioural (the ring a table over band and vctrl, measured on the transistor ring at that corner), 3.0 us after the step; then ten reference cycles of the whole loop on transistors from lock after a 0.3 ns step. The model's step response follows the settling run's within 2.8% of the step (`doc/plots/step_response.png`). The whole loop on transistors, run 1.6 us after the step outside CI before this ring and vhold_gen, is in the README; its lock transient at tt is in `doc/plots/lock_transient.png`, and the ring's tuning at the three corners in `doc/plots/ring_tuning.png`.

The crossings of the ranges (`make crossings`, results in `crossings/results.md`) hold every row of the prescaler, pump, lock window and start-up benches. They miss where the resistors are low or the process fast and hot at low supply: band 0 bottoms out at 632 to 724 MHz, bands 0 and 1 overlap by only 3%, and N = 12 then has no band. The divider miscounts at ff, -40 C with high resistors (N = 12 at 1.3 GHz) and at ss, -40 C with low resistors (five N at N x 50 MHz), and the top hold level is 0.57 mV over its row at ss, -40 C and low resistors. `signoff/pending` lists each.

## Layout

prescaler45, compensator and divide2 are drawn by the scripts in `layout/`, one a block, and pass DRC (the kit's KLayout deck and Magic's full rules) and LVS in `signoff/prescaler.toml` and `signoff/divide2.toml`. The areas are the bounding boxes, reported and not binding.

| Block | Area (um2) | Extracted wiring (fF) | Drawn so that |
|---|---|---|---|
| prescaler45 | 102.9 | 30.4 | the three flip-flops are alike (the second and third one cell, the first its mirror), clk reaches each row on one met2 track from a met3 trunk, and the level shifter sits in a well of its own on vdd |
| compensator | 2697.6 | 214.4, about 180 of it across the MIMs' plates | the replicas, tail, bleed and input pair share one NMOS row beside the 45 um MIM, the PMOS replica above its NMOS twin |
| divide2 | 123.5 | 27.3 | the output stage is symmetric about q and the two launch nets carry 4.03 and 3.83 fF |

| Figure, tt / ss / ff | Schematic with wire estimates | Extracted |
|---|---|---|
| Prescaler's highest correct input frequency (MHz) | 2100 / 1900 / 2200 | 2300 / 2000 / 2400 |
| Prescaler and compensator supply at 950 MHz (uA) | 63.1 / 66.4 / 62.0 | 59.9 / 62.2 / 59.5 |
| Duty cycle on the ring, worse of 600 and 950 MHz (%) | 50.06 / 49.94 / 49.81 | 49.95 / 49.90 / 49.71 |
| Duty cycle, 3 sigma of 30 mismatch samples (%) | 49.77-50.33 / 49.58-50.32 / 49.64-49.98 | 49.68-50.24 / 49.50-50.31 / 49.52-49.91 |

The schematic column is the CI run before the layouts, the extracted one the CI run recorded in the README.

## Model

The real-number model in `model/` has one SystemVerilog module a block and closes the loop around the same RTL. It builds under Verilator (`make model`). Every figure in it is read from a parameter file that the model bench fits at the run's corner on the blocks' own transistors:

| Block | Model | Fitted from |
|---|---|---|
| pfd | tri-state, reset after pfd_reset_s with both outputs high | up and dn with the edges together, loaded by the pump |
| charge_pump | up and down currents interpolated over vctrl | DC currents at seven vctrl points |
| vhold_gen | during hold vctrl approaches the measured level with one time constant | levels and slowest settling from the vhold bench's deck |
| loop_filter | R, C1 and C2, integrated exactly between events | AC admittance of the filter, fitted |
| ring_vco | frequency over band and vctrl, a table of 8 by 7 | transient frequency at each point |
| divider | counts N = 4P + S, drops edges above divider_fmax_hz | the whole divider swept upward at N = 13 and 19 |
| divide2 | toggles on each ring edge | |
| lock_window | samples up and dn lock_window_delay_s after each edge | up's rise to the delayed reference |
| bias_gen | currents up bias_settle_s after pd falls | the start-up bench's deck: supply ramped, discharged nodes, the latest of ring current, vddp, pump bias and held vctrl within 2% |

`model/loop.py` holds the loop's equations. It finds every lock point (N = 12 to 19, each band whose window holds N x 50 MHz), takes the ring's gain and the pump's current there, and solves the open loop with the PFD's half-period sampling delay for crossover, phase margin and the closed loop's 3 dB bandwidth.

The parameter sets that the logic bench runs on, `model/params/{tt,ss,ff}.txt`, are written by `make model-params` from the model bench at each corner, and say so in their first line.

## Not built yet

The noise budget, the bring-up code and the logic's flow are not built. `signoff/pending` lists them with the rows that are still unmet.
