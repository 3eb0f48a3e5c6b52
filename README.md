# Sampling-clock PLL for a 10-bit pipeline ADC, SKY130

This IP turns a 50 MHz reference into a 300 to 475 MHz sampling clock for a 10-bit pipeline ADC, at 1.8 V from -40 to 125 C. It is an integer-N charge-pump PLL. A three-stage current-starved ring runs at twice the output frequency (600 to 950 MHz) in one of eight current bands, and a TSPC divide-by-2 makes the 50% output that a tapered buffer drives into the ADC's 300 fF sampling load. The feedback divider is pulse-swallow (N = 4P + S = 12 to 19) around a dual-modulus 4/5 E-TSPC prescaler. The prescaler runs from its own rail, vddp, which a compensator sets from NMOS and PMOS threshold replicas fed by a constant-gm current, so that the prescaler draws just enough current at each corner.

```
             up/dn            vctrl                    ring 600-950 MHz
 ref ──►[pfd]──►[charge_pump]──┬──►[ring_vco]──┬──►[divide2]──►[clock_buffer]──► out 300-475 MHz
 50 MHz   ▲          ▲     [loop_filter]  ▲ band│                                  (300 fF)
          │          │ hold               │     ▼
          │ fb  [program_counter]◄──[prescaler45]◄── vddp ──[compensator]◄──[bias_gen]
          └─────────[swallow_counter]──mc──►                                  (all bias currents)
```

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `spice/`, and `spice/pll.spice` wires them. The counters, the PFD's flip-flops and the lock window are kit standard cells, simulated from netlists that `kit/extract.sh` extracts from the kit's own layouts, so that they carry junction areas and wiring capacitance.

The control logic in `rtl/` (`pll_ctrl`, clocked by the reference) powers the analog part up, picks the band by counting fb, closes the loop and judges lock on phase from the lock window's flags as well as on count; software reaches it over APB. The real-number model in `model/` has one SystemVerilog module a block, fitted to the blocks' own transistors at each corner, and closes the loop around the same RTL under Verilator. `doc/datasheet.md` describes both, with the registers. The prescaler, its compensator and divide2 are drawn in KLayout by short scripts in `layout/`, and every bench simulates them from their extracted netlists. The logic goes through the kit's stock OpenROAD flow (`flow/`), the C bring-up driver in `firmware/` runs against the model and the logic under Verilator, and the noise budget in `noise/` estimates the random jitter from .noise and the ring's impulse sensitivity (`doc/noise_budget.md`).

## Results

Figures are printed by the benches in `benches/` in one whole `.ci/run` on a clean clone (the run recorded under Run times), at tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C, passives low). Every bench simulates the schematics, except prescaler45, compensator and divide2, which it takes from their extracted layouts wherever it uses them (every transistor bench loads or biases something with them); the runs marked extracted are those whose figures are the drawn blocks' own. The verdicts are SIGNOFF OPEN for `signoff/pll.toml`, where every row that fails is listed in `signoff/pending` with its reason, and SIGNOFF PASS for `signoff/prescaler.toml` and `signoff/divide2.toml`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Phase error after a 0.5 ns step, settled, N = 19 (ps) | at most 50 | 2.26 | 1.63 | 1.46 | loop bench, settling run: PFD, pump, filter, bias and vhold_gen on transistors, ring and divider behavioural |
| Model against the settling run, worst cycle of 100 (% of the step's peak) | at most 20 | 1.65 | 2.28 | 1.56 | loop bench, model and settling run |
| Reference cycles with a count other than 19 | 0 | 0 of 10 | 0 of 10 | 0 of 10 | loop bench, whole loop on transistors |
| Power in lock at 475 MHz into 300 fF (mW) | at most 20 at tt | 7.04 | | | loop bench, whole loop on transistors |
| Correction over the ten cycles after a 0.3 ns step (ps) | at least 10 | 279.8 | 207.7 | 286.7 | loop bench, whole loop on transistors |
| Model against the ten transistor cycles, worst cycle (% of the step) | at most 20 | 9.58 (cycle 3) | 14.06 (cycle 5) | 7.56 (cycle 2) | loop bench, model started from the ten-cycle run's state before the step |
| Phase margin, worst over N and lock points (deg) | at least 50 | 60.5 | 61.3 | 58.9 | model bench |
| Closed-loop bandwidth, largest (MHz) | at most 5; 1.5 to 2.5 at tt | 2.19 | 1.81 | 2.88 | model bench |
| Closed-loop bandwidth, smallest (MHz) | at least 1.5 at tt | 1.60 | | | model bench: 1.598 |
| Cold start to within 50 ps, band search included, worst over N (us) | at most 10 | 6.88 | 7.14 | 5.88 | model bench, with the band filters' state and the kept band's 16 settling cycles |
| Random jitter, 10 kHz to 20 MHz, worst over N and lock points (ps) | at most 10 (stretch 7, unmet at tt and ss) | 7.39 | 8.04 | 6.48 | model bench, noise budget: an estimate from .noise and the ring's impulse sensitivity, schematic (datasheet, Noise); 108.9 / 105.9 / 111.0 before the band filter, in an earlier run |
| Divider's highest correct frequency over the highest ring frequency reached, less one (%) | at least 10 | 81.9 | 86.3 | 75.6 | model bench |
| Logic bench failures, tt, ss and ff parameter sets | 0 | 0 | | | logic bench |
| Band search at the crossings: failed checks of cold starts at every N from four phases of fb | 0 (row search_crossings, our own) | 0 | | | logic bench, model fitted at each of the five crossings |
| Unknown outputs after reset | 0 | 0 | | | logic bench, Icarus |
| Bring-up failures, C driver against the logic and the model, 41 cases | 0 | 0 | | | firmware bench, model at the tt, ss and ff parameter sets |
| DRC and antenna violations of the logic's routed layout | 0 | 0 | | | flow bench |
| Worst setup slack of the logic, 5% derate (ns) | at least 0 | 0.340 | | | flow bench: 0.340 at the slow Liberty corner, 2.030 at the fast |
| Worst hold slack of the logic, 5% derate (ns) | at least 0 | 0.192 | | | flow bench: 0.593 at slow, 0.192 at fast |
| Lock window thresholds, late and early (ps) | 300 to 2000 | 1074, 1026 | 1280, 1220 | 771, 729 | lock_window bench |
| Lock window flags at offsets up to 0.3 ns | 0 | 0 | 0 | 0 | lock_window bench |
| Loop filter's series resistor, from a fit of its admittance (kOhm) | 12.5 to 14.4 at tt | 13.01 | | | filter bench |
| res_high_po's ratio to 27 C at -40 and 125 C, worst error against the kit card's tc1 and tc2 (%) | at most 2 | 0.191 | 0.189 | 0.196 | resistor bench (row resistor_tc, our own) |
| Lowest frequency, band 0 (MHz) | at most 600 | 390 | 414 | 355 | ring bench |
| Highest frequency, band 7 (MHz) | at least 950; 1092.5 at ss | 1605 | 1241 | 1961 | ring bench |
| Worst overlap of adjacent bands (%) | at least 10 | 48.9 | 32.9 | 56.8 | ring bench |
| Worst vctrl margin to the window's edge, band picked at one end of -40 to 125 C and used at the other, N = 12 and 19 (mV) | at least 0, unmet at ff | 138.4 | 53.4 | -86.1 | ring_temperature bench; -35.3 at ff while the vbp pull leaked |
| Start-up from discharged nodes to 2% (ring current, vddp, pump bias, held vctrl) (ns) | at most 1000 (the bias wait) | 630 | 633, and 627 at -40 C | 543 | startup bench |
| Outputs that never start | 0 | 0 | 0 | 0 | startup bench |
| Supply current in power-down, vctrl held at vdd - 0.45 V, worse of bands 4 and 7 (uA) | at most 2 | 1.22 | 1.48 | 1.26 | power_down bench: 1.20 uA of it the PFD, which still clocks on the reference |
| Hold level error against 0.45 V, vdd/2, vdd - 0.45 V (mV) | 25, 5, 25 either way | 1.52, 0.24, 2.15 | -2.83, 0.28, 4.98 | 0.51, -0.09, 4.22 | vhold bench |
| Hold settling to 5 mV, slowest change (reference cycles) | at most 8 | 4.55 | 6.16 | 3.32 | vhold bench |
| Ring's drift from 20 ns to 20 us after hold falls, band 5 then band 4 (MHz) | 1 either way at ss (row handover_drift, our own) | | -0.727 | | hand-over bench: -2.10 with 8 settling cycles, -34.0 with the old single cycle |
| Divider miscounts, N = 12 to 19, at N x 50 MHz and 1.3 GHz | 0 | 0 | 0 | 0 | divider bench |
| The same at ss and -40 C (row swallow_ss_cold, our own) | 0 | | 0 | | divider bench |
| Prescaler's highest correct input frequency (MHz) | at least 1050 | 2300 | 1900 | 2400 | prescaler bench, extracted |
| Prescaler and compensator supply at 950 MHz (uA) | at most 300 at tt | 59.9 | 60.8 | 60.1 | prescaler bench, extracted |
| Reference spur at the pump's lock offset (dBc) | at most -35 | -81.0 | -81.7 | -80.6 | pump bench |
| Reference spur, worst of 10 mismatch samples (dBc) | at most -35 | -74.1 | | | pump bench |
| Pump mismatch times PFD overlap, 3 sigma of 10 samples (ps) | 15 either way, unmet | -11.26 to 17.43 | | | pump bench |
| Lock offset from the locked pump's net charge (ps) | 15 either way | -3.10 | 1.72 | -2.98 | pump bench |
| Lock offset, 3 sigma of 10 mismatch samples (ps) | 15 either way, unmet | -114.2 to 97.2 | | | pump bench |
| Output duty cycle, worse of the ring at 600 and 950 MHz (%) | 48.5 to 51.5 | 49.97 | 49.91 | 49.71 | duty bench, divide2 extracted |
| Duty cycle, mean and 3 sigma of 30 mismatch samples (%) | 48.5 to 51.5 | 49.65 to 50.30 | 49.45 to 50.38 | 49.51 to 49.95 | duty bench, divide2 extracted |
| Prescaler's highest correct input frequency, drawn blocks (MHz) | at least 1050 | 2300 | 1900 | 2400 | prescaler bench of `signoff/prescaler.toml`, extracted |
| Prescaler and compensator supply, drawn blocks (uA) | at most 300 at tt | 59.9 | | | prescaler bench of `signoff/prescaler.toml`, extracted |
| Duty cycle of the drawn divide2 on a ring-like clock, worse of 600 and 950 MHz (%) | 48.5 to 51.5 | 49.97 | 49.88 | 49.73 | duty bench of `signoff/divide2.toml`, extracted |

The prescaler's limit in the model bench is swept from 1.3 GHz in 8% steps (from 1 GHz before), so its headroom reads on a different grid from the schematic run's 85.4, 73.1 and 82.9%. The duty bench drives divide2 from the ring itself, biased and loaded as in the loop (prescaler on vddp with the counters' clock buffers, divide2, clock_buffer into 300 fF and the top level's wire estimates). It finds a band and vctrl for 950 and 600 MHz at each corner and in each mismatch sample, within 1.5%, and judges the duty cycle farther from 50%. The pump bench finds the lead of fb at which the locked pump's net charge a cycle is zero and takes the spur there.

The loop bench runs the step in two parts, as the specification allows where the whole transistor run passes 30 minutes a corner. The settling run puts the PFD, pump, filter and bias on transistors and the ring and divider in XSPICE, the ring's frequency read from a table over band and vctrl that the bench measures on the transistor ring at the same corner; it runs 3.0 us after the step and judges the last 8 cycles, and the model's response to the same step is compared with it over the first 100. The band is the one whose frequency at mid-window, probed on the transistor ring, lies nearest 950 MHz (band 4 at tt, 5 at ss and 4 at ff), and only that band's table is measured. The second part runs the whole loop on transistors for ten reference cycles from lock after a 0.3 ns step, and prints the divider's count, the power and the correction. It starts with hold low and vctrl preset, with no source on vhold. Its operating point is found by gmin or source stepping with KLU, or failing that with the default sparse solver (at ff in the recorded run); a run that needs ngspice's transient fallback fails. Until the step a kit mux feeds the PFD's reference from fb itself, so the pump stays nearly idle while the ring's bias settles; a pre-run of the same netlist finds the feedback edges, and the mux then switches to the reference source, whose first edge leads the next feedback edge by 0.3 ns. The settling run does not repeat exactly: a second CI run of the same netlists gave 2.07, 2.04 and 2.63 ps (drift 0.00, -0.10 and 0.01 ps) and a model agreement of 2.25, 1.72 and 1.55%; we have not traced where the run-to-run spread of under 1 ps comes from.

The whole loop on transistors, 1.6 us after the 0.5 ns step (`make loop-full CORNER=tt,ss,ff`, outside CI, on the commit 'Merge branch 'vhold' ...', schematic with the drawn blocks extracted; not rerun since the resistors moved to res_high_po):

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst phase error over the last 8 cycles (ps) | 50.80 | 56.76 | 15.48 |
| Mean of those cycles, fb minus ref (ps) | -49.50 | -54.74 | -15.23 |
| Drift over those cycles (ps) | 2.12 | 4.19 | 0.01 |
| Cycles with a count other than 19 | 0 of 79 | 0 of 79 | 0 of 79 |
| Power over the last 8 cycles (mW) | 6.71 | 6.18 | 7.75 |
| Model against this run, worst cycle of 78 (% of the step's peak) | 8.35 (cycle 76) | 10.19 (cycle 4) | 5.67 (cycle 2) |
| Model against its first 10 cycles (% of the step) | 6.62 (cycle 3) | 10.26 (cycle 4) | 5.67 (cycle 2) |
| vctrl's slope over the last 30 cycles (mV/us) | -1.15 | -0.49 | 0.15 |
| Transistor run (min) | 26.7 | 25.9 | 29.5 |
| Whole bench, fit and preset included (min) | 31.4 | 30.2 | 34.2 |

The three corners ran at once on the 8-core machine beside other runs (34.2 minutes and 95.6 CPU minutes for the three). A rerun at tt by itself, on the same netlists and beside other work, gave the same drift (2.12 ps) and the same step errors against the model (8.35% at cycle 76, 6.62% at cycle 3) after 28.3 minutes of transistor run and 32.5 minutes in all; `doc/plots/lock_transient.png` draws that rerun. At tt and ss the error still moves by more than 2 ps over the judged cycles after 1.6 us, so `measure/lock.py` refuses those two records as not settled (review finding 12) and the bench stops there after printing the step error; the figures above for them come from the same records, read without the drift check by the same functions. At tt the worst error, 50.80 ps, lies over the 50 ps that row lock_typical holds the settling run to. The model starts from the transistor run's own state 1.3 ns before the step, as in the ten-cycle comparison of CI's loop bench (datasheet, Results). The whole run's offset, -15 to -55 ps, is far larger than the settling run's. Part of it follows a slow rise of the transistor ring's frequency: vctrl still falls by 1.15 mV/us at tt, which the pump must track with about 48 nA, or 28 ps of lead at 35 uA, and 0.49 mV/us (about 12 ps) at ss. We have not traced that drift to a node; the band filters' 20 us, which the operating point sets for a ring that is not yet running, would be one candidate. The rest, about -21 ps at tt and -43 ps at ss, is the static offset that the run before this one also showed (-23 and -41 ps on the loop before the ring's temperature slope and vhold_gen). The pump is not the cause: with the edges aligned at the PFD's inputs, the PFD, pump and filter alone leave under 0.11 fC a cycle, about 3 ps of offset (pump bench).

## Layout

The prescaler, its compensator and divide2 are drawn by one short KLayout script each in `layout/` (`make layout` writes the GDS to `build/gds/`), placing every device and wire by hand-chosen coordinates on the primitives of `layout/kit.py`. Two configurations of kind analog sign them off: `signoff/prescaler.toml` runs the prescaler bench on the extracted prescaler45 and compensator, and `signoff/divide2.toml` runs `benches/divide2_duty.sp`, which drives the extracted divide2 from a copy of the ring's output stage with the prescaler's load, through clock_buffer into 300 fF at 600 and 950 MHz. The three cells have their `layout` keys in `signoff/pll.toml` too, so every bench of the loop simulates their extracted netlists (capacitance only) and the schematics carry no wire estimates of their own.

| Block | Area (um2) | Extracted wiring (fF) | DRC (KLayout deck, Magic's full rules) | LVS | Layout |
|---|---|---|---|---|---|
| prescaler45 | 102.9 | 30.4 | clean | 43 devices match | two rows sharing a vss tap; the second and third flip-flops are one cell placed twice, the first its mirror image; clk on a met3 trunk and one met2 track a row; the level shifter's PMOS in an n-well of their own on vdd |
| compensator | 2697.6 | 214.4, of which about 180 lies across the two MIMs' plates | clean | 13 devices match | the 45 um MIM on the right; the replicas, tail, bleed and input pair in one NMOS row beside it, the PMOS replica straight above its NMOS twin |
| divide2 | 138.5 | 28.8 | clean | 17 devices match | P devices above a 2 um channel and N below; the output stage symmetric about q, the N stack turned to straddle q's axis; launch_n and launch_p matched to 4.03 and 3.83 fF; the pd pull on latch_q right of the output stage |

Areas are the bounding boxes, reported and not binding (stretch rows `prescaler_area`, `compensator_area`, `divide2_area`). From schematic with wire estimates to extracted layout the figures move as below; the schematic column is the CI run before the layouts, the extracted one the first CI run on the drawn blocks. Later changes to the other blocks moved the duty figures of the run recorded above by up to 0.08 points (Results).

| Figure | Schematic, tt / ss / ff | Extracted, tt / ss / ff |
|---|---|---|
| Prescaler's highest correct input frequency (MHz) | 2100 / 1900 / 2200 | 2300 / 2000 / 2400 |
| Prescaler and compensator supply at 950 MHz (uA) | 63.1 / 66.4 / 62.0 | 59.9 / 62.2 / 59.5 |
| Duty cycle on the ring, worse of 600 and 950 MHz (%) | 50.06 / 49.94 / 49.81 | 49.95 / 49.90 / 49.71 |
| Duty cycle, 3 sigma of 30 mismatch samples (%) | 49.77-50.33 / 49.58-50.32 / 49.64-49.98 | 49.68-50.24 / 49.50-50.31 / 49.52-49.91 |
| Duty cycle on the drawn bench, worse of 600 and 950 MHz (%) | | 49.97 / 49.88 / 49.73 |

The drawn prescaler is a step of the bench's 100 MHz sweep faster than its schematic: its diffusions are shared and its 30 fF of wiring is less than the 41 fF the schematic estimated. The planted layout fault of `signoff/prescaler.toml`, `replica_length`, draws the compensator's NMOS threshold replica 0.18 um long instead of 0.15 um and is caught by LVS.

The logic, `pll_ctrl`, goes through the kit's stock OpenROAD flow on sky130hd (`make flow`, configuration and SDC in `flow/`), timed at the kit's slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners with a 5% derate. In the recorded CI run it placed 1438 cells, 319 of them well taps and 178 flip-flops, with 11637 um2 of cell area on a 158.4 um square die at 49% utilisation, and routed with no DRC or antenna violation (flow bench).

The planted faults of `signoff/pll.toml`, each a patch applied to a copy of the project: `filter_resistor` halves the loop filter's resistor (6.65 kOhm in the recorded run) and is caught by row `filter_resistor` (filter bench at tt, a fit of the filter's admittance, seconds where the model bench's `bandwidth_typical` took 18 CPU minutes); `logic_wrong_neighbour` makes band search keep the farther of the two bracketing bands and is caught by row `logic_bench`; `startup_injector` wires bias_gen's start-up injector to the wrong gate line, so the bias never leaves its zero-current state, and is caught by row `startup_stuck` (startup bench at every corner); `pump_swap` swaps the pump's up and dn in `pll.spice`, so the ten transistor cycles drive the phase error away from zero, and is caught by row `loop_correction` (loop bench at every corner, the costliest fault: -604.4, -358.4 and -1270.0 ps at tt, ss and ff in the recorded run); `pump_reference_ratio` draws the pump's reference mirror with four units instead of two, so Icp halves (17.65 against 35.28 uA at mid-window), and is caught by row `bandwidth_typical_low` (model bench at tt: 0.85 MHz against 1.599 MHz and a minimum of 1.5 in the recorded run, 8.1 minutes).

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Magic, Netgen, KLayout's Python module, Verilator, Icarus Verilog, gcc, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

On a fresh machine, set up (the Python packages, the kit's cells, the drawn blocks and the model) and run the main job, the loop bench at the typical corner:

```
make setup && signoff sim signoff/pll.toml loop --corner tt
```

On a fresh clone with an empty HOME, alone on the 8-core machine of the recorded CI run and on the same netlists (commit 'Logic bench: cold starts from four start phases ...' and its docs), the two took 12.7 minutes in all (18.6 CPU minutes), against 8.0 and 11.6 for the same work on the day of the run recorded before, most of it the loop bench, whose settling run and ten transistor cycles run as two ngspice runs at once. The bench prints every loop row and meets each of them at tt (lock_typical 2.25 ps, model_agreement 1.65%, loop_correction 279.8 ps, model_agreement_whole 9.58%, power 7.04 mW), and `signoff sim` exits with status 0.

and pass the tests:

```
python3 -m pytest -q tests
```

which takes under a minute (658 tests, 45 s on the same fresh clone).

| Target | What it does |
|---|---|
| `make loop` (or `model`, `ring`, `ring_temperature`, `prescaler`, `divider`, `duty`, `pump`, `startup`, `vhold`, `resistor`, `lock_window`, `handover`) | one bench at `CORNER=tt`, `ss` or `ff`; `handover` judges its row at ss alone |
| `make layout` | the drawn blocks' GDS in `build/gds/` |
| `make layout-plots` | a PNG of each drawn block in `doc/plots/` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI, into `crossings/results.md` |
| `make loop-full CORNER=tt,ss,ff` | the whole loop on transistors for 1.6 us after the step, outside CI |
| `make logic` | the logic bench around the model at the committed parameter sets |
| `make flow` | the logic through the stock OpenROAD flow, in `build/flow/orfs` |
| `make firmware` | the bring-up driver and its Verilator harness, in `build/firmware` |
| `make rtl` | Verilator lint of the logic and a Yosys synthesis that must hold no latch |
| `make model` | the model's testbenches under Verilator, in `build/model/` |
| `make model-params` | the model bench at tt, ss and ff, and `model/params/{tt,ss,ff}.txt` from its fits |
| `make model-params-crossings` | the model bench at the five crossings, outside CI, and the logic bench's sets there from its fits |
| `make plots` | the figures in `doc/plots/` from the runs left in `build/`, the noise budget's from a model bench run |
| `.ci/run` | what CI does: the tests, the model's build, `signoff run` on every configuration in `signoff/`, then the pending list |

## Run times

The `.ci/run` recorded here ran alone on a clean clone with an empty HOME on an 8-core machine, on the commit 'Logic bench: cold starts from four start phases of fb at the tt, ss and ff sets too' (324e867). It took 66.5 minutes and 298.3 CPU minutes (user and system time of the whole job), against 41.2 and 192.7 for the run recorded before (8fcbbb5), on the same machine. Most of the rise is the machine's speed on the day: the README's two commands, whose loop bench at tt this change does not touch, took 12.7 minutes and 18.6 CPU minutes against 8.0 and 11.6 on that day, 1.6 times as long, and the benches that this change leaves alone took 1.2 to 1.8 times their minutes of that run. The change itself adds the logic bench's sets at the crossings and its start phases, about 2.5 CPU minutes, and as much again where the faults check reruns the logic bench for `logic_wrong_neighbour`. Of the 66.5 minutes, the spec check of `signoff/pll.toml` took 29.2 and its faults check 33.4, most of them the planted fault `pump_swap`, which reruns the loop bench at all three corners (46.1 ngspice minutes), beside `pump_reference_ratio`, which reruns the model bench at tt (13.6 minutes). The run is over CI's aims of 30 minutes and 150 CPU minutes, and `own:ci_time` in `signoff/pending` stands for it, with five rounds of cuts in doc/attempts/ci_time-1.md to -5.md. On 2 cores its CPU minutes would need about 150 minutes at this day's speed, over CI's two hours there, and about 100 at the speed of the run before. Each simulation runs on one thread; the flow runs on up to 4 cores, and the loop bench runs its settling run and its ten transistor cycles as two ngspice runs at once. By bench, from the recorded run, in minutes of ngspice: the sum over the bench's runs of each run's time from its deck to its last log line, summed over corners and mismatch samples. Each run is one single-threaded ngspice, so this is about its CPU time under the run's load of 8 to 10; the model bench's figure is the span of its run folder, which includes its Verilator runs, the flow's its own print of wall minutes, and the logic and firmware benches' their own prints of CPU time.

| Bench | tt | ss | ff | Total (min) |
|---|---|---|---|---|
| loop | 21.4 | 20.8 | 22.7 | 64.9 |
| model | 16.7 | 16.5 | 19.8 | 53.0 |
| duty | 10.3 | 8.5 | 11.2 | 30.0 |
| divider | 5.9 | 11.3 | 5.6 | 22.9 |
| pump | 11.3 | 1.3 | 1.2 | 13.8 |
| startup | 2.6 | 4.5 | 3.2 | 10.3 |
| lock_window | 3.6 | 2.7 | 3.2 | 9.6 |
| ring_temperature | 2.9 | 2.8 | 3.0 | 8.7 |
| ring | 2.1 | 2.2 | 2.3 | 6.6 |
| flow | 5.5 | | | 5.5 |
| power_down | 1.3 | 1.3 | 2.0 | 4.5 |
| logic | 4.0 | | | 4.0 |
| prescaler | 1.0 | 1.0 | 1.0 | 3.0 |
| handover | | 2.7 | | 2.7 |
| vhold | 0.7 | 0.6 | 1.3 | 2.6 |
| firmware | 1.6 | | | 1.6 |
| resistor | 0.0 | 0.0 | 0.0 | 0.0 |
| filter | 0.0 | | | 0.0 |
| faults check: pump_swap (loop bench) | 14.1 | 15.0 | 17.0 | 46.1 |
| faults check: pump_reference_ratio (model bench) | 13.6 | | | 13.6 |
| faults check: startup_injector (startup bench 4.9), logic_wrong_neighbour (logic bench 4.8), filter_resistor | | | | 9.7 |
| `signoff/prescaler.toml`, prescaler bench | 1.1 | 1.1 | 1.1 | 3.3 |
| `signoff/divide2.toml`, duty bench | 0.2 | 0.1 | 0.1 | 0.4 |

The pump bench's tt column holds its 10 mismatch samples, the duty bench's each corner's 30, and the startup bench's ss column its run at -40 C, as the divider bench's ss column holds swallow_ss_cold. The tests (`python3 -m pytest -q tests`), the model's build and `make layout` take a few minutes more.

`make crossings` runs nine block benches at five crossings outside CI; its last run, of all nine on this change's netlists (45 runs, `python3 crossings/run.py --jobs 5`), took 34 minutes on 5 cores, the first 15 of them beside the model bench at three corners.

## Notes

`signoff` supplies the kit's SPICE view of each standard cell that a block uses, which carries no junction areas. The extracted cells in `build/kit/` are included ahead of it (`[spice] include` in `signoff/pll.toml`), and ngspice keeps the first definition of a subcircuit, so every run prints a harmless "redefinition of .subckt" warning for each kit cell.
