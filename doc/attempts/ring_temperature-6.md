# Ring over temperature on res_high_po: 76% of the base unit constant-gm, and why the mix cannot meet the row

The third attempt on res_high_po. Attempt 5 (70% constant-gm) left N = 12 at ss 61.8 mV under the window with the low bands drifting about -6% from -40 to 125 C, while ff's low bands drifted +7 to +8% with about 3 points to spare.

## Change

The base unit 76% from the constant-gm reference (XM40 19.9 um) and 24% from V/R (XM3 12.25 um, XR1 121.5 kOhm). This design is kept.

## Result (ring_temperature bench, schematic)

| corner | margin | N = 12 from cold / hot | N = 19 from cold / hot | drift, mid-window |
|---|---|---|---|---|
| tt | +207.8 mV | +207.8 / +241.9 mV (band 1 / 1) | +390.2 / +363.1 mV (band 4 / 4) | -15.2 to +0.1% |
| ss | -1.2 mV | +10.1 / +83.6 mV (band 0 / 1) | -1.2 / +151.2 mV (band 4 / 5) | -13.2 to -4.2% |
| ff | -41.6 mV | -41.6 / +215.2 mV (band 1 / 0) | +154.6 / +252.6 mV (band 4 / 3) | -15.0 to +10.5% |

Ring bench at ss: ring_low 496.3 MHz, ring_high 1250.0 MHz, band_overlap 37.5%. These figures are from single-corner runs. The CI run's figures for the kept design are in the README.

## Why a mix of V/R and constant-gm current cannot meet the row

The row asks that a band chosen at one end of -40 to 125 C still reach its target inside the window at the other end. In the worst case the target lies halfway between two bands' mid-window frequencies at the calibrating temperature, so the band kept is half a step from the target, and the drift it can take is what is left of half the band's span: with span s and step r, about sqrt(s / r) - 1. At ss s = 1.24 and r = 1.12 (about 4.7%); at ff s = 1.46 and r = 1.17 (about 11.7%). For both corners to hold, the drift at ss must lie above -4.7% and the drift at ff below +11.7%, so the two corners' drifts may differ by at most about 16 points.

With the band currents rising alike at both corners (band 0's rawn current +26% at ss and +27% at ff in attempt 4, once the off segments no longer leak), the stages' own frequency for a given current falls 30% from -40 to 125 C at ss and 20% at ff. In the three attempts on res_high_po the low bands' drift at ff stayed 13 to 15 points above ss's (band 0: -12.1 / +0.9, -6.0 / +8.4, -4.2 / +10.5%), and the ties that the search meets at each corner take the rest. The constant-gm share moves both corners by the same few points (20 points of share moved band 0 by +6.1 at ss and +7.5 at ff), so it trades one corner's margin for the other's: between attempts 5 and 6 the balance point, where both corners read the same, lies near -17 mV.

What would meet the row is a drift that depends less on the process, or wider bands at ss. The fine path is where ss loses span: its followers barely conduct at the window's bottom at ss, so band 0 spans 1.10 over the lower half of the window at ss against 1.21 at ff. A fine path whose current does not carry the followers' threshold (a replica that subtracts it) would widen the ss bands and take the process out of their span, at the cost of a new fit of the loop's gain, kappa and bandwidth rows at every corner; it is left for a later change. ring_temperature_margin stays pending, with attempts 4 to 6 on the true resistor (and 1 to 3 on the flat one) as its record.
