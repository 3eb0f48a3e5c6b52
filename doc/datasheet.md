# Sampling-clock PLL datasheet

## Design

The PLL multiplies a 50 MHz reference by N = 12 to 19 into a ring running at 600 to 950 MHz, and divides the ring by two into the ADC's 300 to 475 MHz sampling clock. A tri-state PFD of two kit flip-flops drives a current-steering charge pump of 35 uA each way into a second-order passive filter (13 kOhm with 40 pF, and 2 pF in shunt). The ring is three current-starved inverters whose current is the sum of an offset and a vctrl-driven fine part, scaled by a 3-bit band DAC, so that the oscillator's gain is a roughly fixed share of its frequency and the loop bandwidth does not follow N.

The feedback divider is pulse-swallow. The 4/5 prescaler divides by 5 for S of its output cycles and by 4 for the other P - S, under the swallow counter's mc, and the program counter's terminal count reloads both counters and is fb. The prescaler is an E-TSPC circuit on its own rail, vddp. The compensator sets vddp from a diode NMOS and a diode lvt PMOS in series, fed by bias_gen's constant-gm current, and holds it with a PMOS pass device in a local loop. Because that current's overdrive grows as mobility falls, vddp comes out highest at ss and 125 C and lowest at ff and -40 C, so the prescaler gets just enough current at each corner.

divide2 is a TSPC toggle whose output stage launches both edges from the ring edge through the same number of devices, and clock_buffer is three tapered inverters into 300 fF.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | 50 MHz reference |
| out | out | sampling clock, 300 to 475 MHz, into 300 fF |
| pd | in | power-down, high turns every bias current off |
| hold | in | high ties vctrl to vhold and steers the pump to its dummy node (band search) |
| vhold | in | voltage that vctrl takes during hold |
| band2..band0 | in | ring current band, band2 the MSB |
| p2..p0 | in | P of N = 4P + S, 3 or 4 |
| s1..s0 | in | S of N = 4P + S, 0 to 3 |
| vdd, vss | supply | 1.8 V +-5% |

## Blocks

| Block | Devices | Function |
|---|---|---|
| pfd | 36 MOSFETs and 5 kit cells | tri-state PFD, reset through a NAND and two inverters; NAND-latch output pairs for the steering switches |
| charge_pump | 84 MOSFETs, 2 MIM | cascoded 5 uA units, 7 each way; replica-bias amplifier; rail-to-rail buffer on the dummy node; lvt hold switches |
| loop_filter | 1 xhigh_po, 42 MIM units | R 13 kOhm, C1 40 pF, C2 2 pF |
| ring_vco | 39 MOSFETs, 2 xhigh_po | three lvt starved inverters, offset plus binary band DAC (4 + code units), level restorer |
| prescaler45 | 43 MOSFETs | E-TSPC 4/5 on vddp, level shifter to vdd; mc sampled at the third clock edge after out rises |
| compensator | 10 MOSFETs, 1 xhigh_po, 2 MIM | threshold replicas, error amplifier, PMOS pass device, 4.5 pF on vddp |
| swallow_counter | 10 kit cells | 2-bit down counter, registered mc |
| program_counter | 14 kit cells | 3-bit down counter, registered load and fb, fb through a kit buffer |
| divide2 | 16 MOSFETs | TSPC master, clocked-inverter output launched from one inverted clock |
| clock_buffer | 6 MOSFETs | three tapered inverters |
| bias_gen | 27 MOSFETs, 2 xhigh_po | 1:4 beta multiplier with start-up and pd; Icp reference as a gate-source voltage over xhigh_po |

Every MOSFET carries junction areas and every net an estimated wire capacitance. The kit cells are simulated from netlists extracted from the kit's layouts by `kit/extract.sh`, which carry the same.

## Results

All figures are from schematics (no block is drawn yet), at the corners of the limits: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low).

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Phase error 1.6 us after a 0.5 ns step, N = 19 (ps) | at most 50 | 18.6 | 39.4 | 9.0 | loop bench |
| Static offset at the end, fb minus ref (ps) | | -17.1 | -35.7 | -8.6 | loop bench |
| Reference cycles with a count other than 19 | 0 | 0 of 79 | 0 of 79 | 0 of 79 | loop bench |
| Power in lock, whole IP, 475 MHz into 300 fF (mW) | at most 20 at tt | 5.73 | 5.22 | 6.67 | loop bench |
| Band and vctrl preset for 950 MHz | | 4, 1.015 V | 7, 0.817 V | 3, 1.033 V | loop bench |
| Ring gain at the preset (MHz/V) | | 286 | 204 | 357 | loop bench |
| Lowest frequency, band 0 at the window bottom (MHz) | at most 600 | 384 | 356 | 407 | ring bench |
| Highest frequency, band 7 at the window top (MHz) | at least 950 | 1298 | 1035 | 1582 | ring bench |
| Worst overlap of adjacent bands (%) | at least 10 | 37.1 | 26.8 | 44.1 | ring bench |
| Kvco/f at mid-window, lowest to highest band (1/V) | | 0.25 to 0.41 | 0.20 to 0.38 | 0.29 to 0.42 | ring bench |
| Ring power, band 7 at the window top (mW) | | 5.40 | 4.05 | 7.40 | ring bench |
| Prescaler's highest correct input frequency (MHz) | at least 1050 | 2100 | 1900 | 2200 | prescaler bench |
| Prescaler and compensator supply at 950 MHz (uA) | at most 300 at tt | 63.0 | 66.2 | 61.9 | prescaler bench |
| vddp (V) | ordered ss > tt > ff | 1.345 | 1.368 | 1.312 | prescaler bench |
| Divider miscounts, N = 12 to 19, at N x 50 MHz and 1.3 GHz | 0 | 0 | 0 | 0 | divider bench |
| Reference spur at the output (dBc) | at most -35 | -83.0 | -84.7 | -79.4 | pump bench |
| Reference spur, worst of 10 mismatch samples (dBc) | at most -35 | -67.7 | | | pump bench |
| Pump up and down mismatch over the window (%) | 1.5 in the plan | 0.07 | 0.05 | 0.81 | pump bench |
| Output duty cycle (%) | 48.5 to 51.5 | 50.11 | 50.07 | 49.82 | duty bench |
| Duty cycle, mean and 3 sigma, 30 mismatch samples (%) | 48.5 to 51.5 | 49.83 to 50.36 | 49.68 to 50.44 | 49.63 to 50.00 | duty bench |
| Output rise and fall, 10 to 90% into 300 fF (ps) | | 84, 76 | 103, 100 | 69, 57 | duty bench |

Every figure above comes from one whole `signoff run` of `signoff/pll.toml` on the schematics, whose verdict was SIGNOFF OPEN. The loop figures are from the whole loop on transistors, held open for 80 ns at the preset while the bias settles, then released just before the reference steps 0.5 ns ahead. Its lock transient at tt is in `doc/plots/lock_transient.png`, and the ring's tuning at the three corners in `doc/plots/ring_tuning.png`.

A few figures come from scratch runs of single blocks made while designing, and are marked so where they appear. At the crossings of the ranges, ss at -40 C with low resistors puts band 0's bottom at 702 MHz, over the 600 MHz limit, because the ring's offset current goes as 1/R. ss at -40 C and 1.71 V and ff at 125 C and 1.71 V hold the ring rows, and the prescaler (1700 and 2100 MHz), the duty cycle (50.12% and 50.13%) and the pump (mismatch at most 0.31%) hold theirs there.

## Not built yet

The logic, the model, the noise budget, the bring-up code and the layouts are not built. The rules below were found for them in review and stand for when they are.

- Lock and loss of lock are judged on phase. Every PFD pulse inside a 32-cycle window must be shorter than about 1 ns, and the count of 32 is kept as a coarse check. The logic bench gets cases with the loop held 0.5% and 3% off frequency.
- A transistor vhold generator gives band search its three levels (window bottom, middle and top) and settles within 8 reference cycles while the pump runs into its dummy node.
- The sequencer's bias wait is set above the settling that a start-up bench measures from discharged nodes with the supply ramped, at every corner and at ss and -40 C. Scratch runs of bias_gen alone settle within 171 to 242 ns of pd's release at tt, ss and ff.
- The model drops divider edges above the lower of the prescaler's fixed-modulus limit and the divider's tested switching frequency (1.3 GHz).
- The ring's frequency at fixed band and vctrl falls 22% from -40 C to 125 C at tt (scratch run, band 4, mid-window), more than the window can absorb, so a band chosen at one temperature extreme does not hold at the other. The band current needs a compensating temperature slope.
