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

Every analog block is a hand-written SPICE subcircuit on the kit's devices in `spice/`, and `spice/pll.spice` wires them. The counters and the PFD's flip-flops are kit standard cells, simulated from netlists that `kit/extract.sh` extracts from the kit's own layouts, so that they carry junction areas and wiring capacitance. The SystemVerilog logic, the real-number model, the noise budget, the C bring-up and the layouts are not built yet; `signoff/pending` lists them.

## Results

Figures are from the schematics (no block is drawn yet), printed by the benches in `benches/` in one whole `signoff run` at tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C, passives low). Its verdict is SIGNOFF OPEN: the rows that fail are those of the parts not built yet, listed in `signoff/pending`.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Phase error 1.6 us after a 0.5 ns step, N = 19 (ps) | at most 50 | 18.6 | 39.4 | 9.0 | loop bench, whole loop on transistors, schematic |
| Reference cycles with a count other than 19 | 0 | 0 of 79 | 0 of 79 | 0 of 79 | loop bench, schematic |
| Power in lock at 475 MHz into 300 fF (mW) | at most 20 at tt | 5.73 | 5.22 | 6.67 | loop bench, schematic |
| Lowest frequency, band 0 (MHz) | at most 600 | 384 | 356 | 407 | ring bench, schematic |
| Highest frequency, band 7 (MHz) | at least 950 | 1298 | 1035 | 1582 | ring bench, schematic |
| Worst overlap of adjacent bands (%) | at least 10 | 37.1 | 26.8 | 44.1 | ring bench, schematic |
| Divider miscounts, N = 12 to 19, at N x 50 MHz and 1.3 GHz | 0 | 0 | 0 | 0 | divider bench, schematic |
| Prescaler's highest correct input frequency (MHz) | at least 1050 | 2100 | 1900 | 2200 | prescaler bench, schematic |
| Prescaler and compensator supply at 950 MHz (uA) | at most 300 at tt | 63.0 | 66.2 | 61.9 | prescaler bench, schematic |
| vddp (V) | ordered ss > tt > ff | 1.345 | 1.368 | 1.312 | prescaler bench, schematic |
| Reference spur at the output (dBc) | at most -35 | -83.0 | -84.7 | -79.4 | pump bench, schematic |
| Reference spur, worst of 10 mismatch samples (dBc) | at most -35 | -67.7 | | | pump bench, schematic |
| Pump up and down mismatch over the window (%) | 1.5 in the plan | 0.070 | 0.052 | 0.81 | pump bench, schematic |
| Output duty cycle (%) | 48.5 to 51.5 | 50.11 | 50.07 | 49.82 | duty bench, schematic |
| Duty cycle, mean and 3 sigma of 30 mismatch samples (%) | 48.5 to 51.5 | 49.83 to 50.36 | 49.68 to 50.44 | 49.63 to 50.00 | duty bench, schematic |

## Running it

The project needs `signoff`, the sign-off command installed on the design machines, together with ngspice, Magic, the SKY130 PDK under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

On a fresh machine, set up and run the main job, the whole transistor loop at the typical corner:

```
make setup kit && signoff sim signoff/pll.toml loop --corner tt
```

and pass the tests:

```
python3 -m pytest -q tests
```

`make ring` (or `prescaler`, `divider`, `duty`, `pump`, `loop`) runs one bench at `CORNER=tt`, `ss` or `ff`, and `.ci/run` does what CI does: the tests, then `signoff run` on every configuration in `signoff/`, then the pending list. `make plots` redraws the figures in `doc/plots/` from the runs left in `build/`.

## Run times

The machine has 8 cores. In the whole run, with eight simulations at a time, the loop bench took 33 minutes at tt, 31 at ss and 34 at ff, of which the 1.6 us transistor run was 27.0, 25.3 and 27.9 minutes; finding the preset on the ring alone and timing the step take the rest. On a quieter machine the tt bench took 26.7 minutes (22.0 for the transistor run), and a 100 ns slice at ss took 3.2 minutes. A corner is therefore at or just over the 30 minutes for which the specification allows one run, and the split into a settling run on the fitted model and ten reference cycles on transistors stands in `signoff/pending` until the model exists. The divider bench takes about 20 minutes a corner and the ring bench about 6. `.ci/run` took 58 minutes in all.

## Notes

`signoff` supplies the kit's SPICE view of each standard cell that a block uses, which carries no junction areas. The extracted cells in `build/kit/` are included ahead of it (`[spice] include` in `signoff/pll.toml`), and ngspice keeps the first definition of a subcircuit, so every run prints a harmless "redefinition of .subckt" warning for each kit cell.
