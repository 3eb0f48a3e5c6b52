# Ring over temperature with two band units

The base segment took its current from a unit of four fifths offset current (the stack's gate-source voltage over XR1, +3% from -40 to 125 C at tt) and one fifth constant-gm current (+74%), and the thermometer segments from a second unit of constant-gm current alone. At 27 C both units carry 25 uA, so the bands hardly moved at tt: 388.7 to 1495 MHz with 43.2% overlap (ring bench, schematic).

ring_temperature_margin read 284.0 mV at ff, up from -178.2 mV, and -99.4 mV at ss, down from -11.4 mV (ring_temperature bench, schematic; tt not run). At ff the drift at mid-window fell to +10.7% in band 0 and +12.4% in band 1, and the upper bands held within -11.4%. At ss every band now slowed when hot, by 17.5% in band 0 and 13.9% in band 1, so N = 12, calibrated cold in band 1, needed vctrl 99 mV under the window hot.

Between ss and ff the low bands' drift differs by 26 to 28 points in both attempts, against 18 in the linear ring, so the unit's share of constant-gm current trades one corner against the other. Linear interpolation of the two attempts' N = 12 margins puts both corners near +55 mV with a base unit of one third constant-gm current, which is the next attempt.
