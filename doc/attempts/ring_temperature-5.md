# Ring over temperature on res_high_po: 70% of the base unit constant-gm

The second attempt on res_high_po. Attempt 4 left the off segments steered to vss and half the base unit constant-gm, with N = 19 at ss 107.6 mV over the window: the low and middle bands at ss drifted -12 to -7% from -40 to 125 C, and at ss a band spans only 1.24 over the window with steps of 1.12, which leaves about 5% of drift in the worst case (a tie between two bands at the calibrating temperature). At ff the bands span 1.46 with steps of 1.17, which leaves about 12%.

## Change

The base unit 70% from the constant-gm reference (XM40 18.4 um) and 30% from V/R (XM3 15.2 um, XR1 97.9 kOhm); the base unit's current at -40 C unchanged.

## Result (ring_temperature bench, schematic)

| corner | margin | N = 12 from cold / hot | N = 19 from cold / hot | drift, mid-window |
|---|---|---|---|---|
| tt | +248.0 mV | +292.5 / +248.0 mV (band 1 / 1) | +361.3 / +366.2 mV (band 4 / 4) | -15.3 to -2.0% |
| ss | -61.8 mV | -61.8 / +87.7 mV (band 0 / 1) | -24.4 / +152.6 mV (band 4 / 5) | -13.3 to -5.3% |
| ff | +51.2 mV | +51.2 / +202.7 mV (band 1 / 0) | +190.3 / +245.4 mV (band 4 / 3) | -15.1 to +8.4% |

Ring bench: ring_low 485.3 MHz, ring_high 1248.8 MHz, band_overlap 36.7% at ss; 441.8 MHz, 1997.9 MHz, 59.0% at ff.

At ss bands 0 to 5 drifted -6.0, -5.7, -5.5, -5.3, -5.3 and -6.5%, at ff +8.4, +7.4, +5.8, +4.2, +1.6 and -2.6%. The 20 points of constant-gm share moved band 0 by +6.1 points at ss and +7.5 at ff. N = 12 at ss ties cold between band 0 (count 30) and band 1 (34), the search keeps band 0, and hot band 0 reaches only 591 MHz at the window's top. The ss corner needs about 1.5 points more rise and ff has about 3 points left, so the next step is a little more constant-gm share.
