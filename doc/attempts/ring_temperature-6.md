# Ring over temperature on res_high_po: 76% of the base unit constant-gm, and why the mix does not meet the row

The third attempt on res_high_po. Attempt 5 (70% constant-gm) left N = 12 at ss 61.8 mV under the window with the low bands drifting about -6% from -40 to 125 C, while ff's low bands drifted +7 to +8% with about 3 points to spare.

## Change

The base unit 76% from the constant-gm reference and 24% from V/R. This mix is kept.

Attempts 4 and 5 and the first run of this one held the base unit's current at ss and -40 C where it was, with XM40 19.9 um, XM3 12.25 um and XR1 121.5 kOhm. Since the constant-gm share rises fastest with temperature, that raised the unit's current at tt and 27 C by 21.8% (31.5 against 25.8 uA, operating point of ring_vco and bias_gen at band 0, mid-window), which lowered kappa (0.233 against 0.275 /V at ss), took the model bench's smallest bandwidth at tt to 1.36 MHz, under bandwidth_typical_low's 1.5, and put band 0's bottom at 660.1 and 687.0 MHz at ss_low_rc and ss_cold_low_rc (ring bench at the crossings), over ring_low's 600. The kept design scales both parts by 0.821 to the old unit's 25.8 uA at tt, 27 C: XM40 16.35 um, XM3 10.06 um (the same current density) and XR1 147.9 kOhm.

## Result (ring_temperature bench, schematic)

| corner | margin | N = 12 from cold / hot | N = 19 from cold / hot | drift, mid-window |
|---|---|---|---|---|
| tt | +138.4 mV | +168.3 / +205.1 mV (band 2 / 2) | +189.0 / +138.4 mV (band 4 / 5) | -14.0 to +0.4% |
| ss | +51.3 mV | +51.3 / +57.5 mV (band 1 / 2) | +291.1 / +332.0 mV (band 5 / 5) | -12.1 to -3.8% |
| ff | -40.1 mV | -40.1 / +257.9 mV (band 2 / 1) | +389.4 / +463.8 mV (band 4 / 4) | -13.6 to +10.8% |

The first run, at the unit's current held at -40 C, read +207.8, -1.2 and -41.6 mV at tt, ss and ff. After the band filters moved from xhigh_po to res_high_po (false operating points, `doc/failures.md`), which leaves the balance as it was, the whole CI run read +138.4, +51.1 and -35.3 mV, and the crossings run -25.7 mV at ss with low passives.

Ring bench (schematic, kept design): ring_low 389.6 / 413.7 / 355.4 MHz, ring_high 1605.2 / 1240.7 / 1960.9 MHz, band_overlap 48.9 / 32.9 / 56.8% at tt / ss / ff; at the five crossings every ring row is met, band 0's bottom highest at ss_cold_low_rc with 591.5 MHz (ring bench through `crossings/run.py`). The CI run's figures for the kept design are in the README.

## Why a mix of V/R and constant-gm current does not meet the row

The row asks that a band chosen at one end of -40 to 125 C still reach its target inside the window at the other end. In the worst case the target lies halfway between two bands' mid-window frequencies at the calibrating temperature, so the band kept is half a step from the target, and the drift it can take is what is left of half the band's span: with span s and step r, about sqrt(s / r) - 1. At ss s = 1.24 and r = 1.12 (about 4.7%); at ff s = 1.46 and r = 1.17 (about 11.7%). For both corners to hold, the drift at ss must lie above -4.7% and the drift at ff below +11.7%, so the two corners' drifts may differ by at most about 16 points, less where the targets happen to fall near a tie.

With the band currents rising alike at both corners (band 0's rawn current +26% at ss and +27% at ff in attempt 4, once the off segments no longer leak), the stages' own frequency for a given current falls 30% from -40 to 125 C at ss and 20% at ff. In the three attempts on res_high_po the low bands' drift at ff stayed 13 to 15 points above ss's (band 0: -12.1 / +0.9, -6.0 / +8.4, -4.2 / +10.5% in the first run of this attempt), and the search's ties at each corner take the rest. The constant-gm share moves both corners by the same few points (20 points of share moved band 0 by +6.1 at ss and +7.5 at ff), so it trades one corner's margin for the other's. In the kept design ss holds by 51.3 mV and ff misses by 40.1 mV, 11 mV of margin between them, so a share between attempts 5 and 6 might leave a few millivolts at both corners and nothing for the crossings, which move the resistors and the supply as well.

What would meet the row with room is a drift that depends less on the process, or wider bands at ss. The fine path is where ss loses span: its followers barely conduct at the window's bottom at ss, so band 0 spans 1.10 over the lower half of the window at ss against 1.21 at ff. A fine path whose current does not carry the followers' threshold would widen the ss bands and take the process out of their span, at the cost of a new fit of kappa and the loop's bandwidth rows at every corner; it is left for a later change. ring_temperature_margin stays pending, with attempts 4 to 6 on the true resistor (and 1 to 3 on the flat one) as its record.
