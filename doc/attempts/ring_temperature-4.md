# Ring over temperature on res_high_po: off segments steered, half the base unit constant-gm

The first attempt on a resistor whose coefficient ngspice keeps. Attempts 1 to 3 ran on xhigh_po, which ngspice simulates flat over temperature (finding 27).

## Starting point

With every current-setting resistor moved to res_high_po at the resistance it had at 27 C, and the band units as attempt 2 left them (four fifths of the base unit from the stack's gate-source voltage over XR1, one fifth constant-gm), ring_temperature_margin read -44.6 mV at tt, -278.8 mV at ss and +367.2 mV at ff (ring_temperature bench, schematic). res_high_po rises 9.3% from -40 to 125 C, so the V/R share of the base unit now falls 6% over the range and the constant-gm current rises 46% where it rose 74% on the flat resistor. The mid-window drift from -40 to 125 C was -22.9 to -9.7% at ss, -18.6 to -10.4% at tt and -15.3 to -0.1% at ff. Band 0's drift differed by 16 points between ss and ff.

An operating point of ring_vco and bias_gen at band 0, mid-window, showed why ff's low bands drift least: at ff and 125 C the lvt switches of the seven off segments leak 14.9 uA into rawn (0.5 uA at ss), 13% of band 0's current, since each off segment's mirror pulls its drain to vdd.

## Change

- Off segments steered to vss: each segment's drain has an NMOS network, the dual of its switches, that pulls it to vss when the segment is off, so the off switches are reverse-biased.
- The base unit half from the constant-gm reference (XM40 13.35 um), half from V/R (XM3 24.9 um at the old current density, XR1 59.6 kOhm).

## Result (ring_temperature bench, schematic)

| corner | margin | N = 12 from cold / hot | N = 19 from cold / hot | drift, mid-window |
|---|---|---|---|---|
| tt | +254.7 mV | +328.8 / +296.5 mV (band 1 / 1) | +254.7 / +389.9 mV (band 4 / 4) | -15.5 to -7.0% |
| ss | -107.6 mV | +217.9 / +131.3 mV (band 1 / 1) | -107.6 / +166.9 mV (band 4 / 5) | -13.5 to -7.2% |
| ff | +321.7 mV | +383.2 / +454.0 mV (band 1 / 1) | +321.7 / +353.5 mV (band 4 / 4) | -15.2 to +1.5% |

Ring bench at ss: ring_low 444.3 MHz, ring_high 1244.2 MHz, band_overlap 34.5%; at ff 427.0 MHz, 1992 MHz, 58.6%.

At ss the drift of bands 0 to 5 was -12.1, -10.4, -9.3, -8.0, -7.2 and -7.7%, at ff +0.9, +1.5, +1.3, +0.9, -0.5 and -3.8%. With the leakage gone the band currents rise alike at ss and ff (band 0's rawn current +26% and +27%, fine current +19% and +9%), so the 11 points left between the corners are the stages' own: their frequency for a given current falls 30% from -40 to 125 C at ss and 20% at ff. N = 19 at ss ties between bands 4 and 5 cold (counts 30 and 34), the search keeps band 4, and hot band 4 reaches only 926 MHz at the window's top. At ss a band spans 1.24 over the window and the bands step 1.12, so the drift there must stay within about 5%.
