# Ring over temperature with one band unit

The first version of the equal-ratio ring took every DAC segment, base and thermometer segments alike, from one 25 uA unit, half of it the stack's gate-source voltage over XR1 and half a copy of the constant-gm reference, as the linear DAC before it. Its bands met ring_low, ring_high and band_overlap at tt, ss and ff (ring bench, schematic), but ring_temperature_margin read 247, -11 and -178 mV at tt, ss and ff (ring_temperature bench, schematic).

At a fixed band and mid-window vctrl the ring moved from -40 to 125 C by +8.1% in band 0 and -11.6% in band 7 at tt, -4.3% and -10.7% at ss, and +29.5% and -8.9% at ff. The stages lose more frequency when hot the harder they are driven, and the geometric DAC drives band 7 at 3.3 times band 0's current, against 2.75 times in the linear DAC. The fine path adds a rise at the window's bottom, because its lvt followers' gate-source voltage falls with temperature and the fine share is now 0.32 to 0.48 of the band current. At ff, N = 12 was calibrated cold in band 2, which hot starts above 600 MHz; at ss, N = 19 was calibrated cold in band 5, which hot needs vctrl 11 mV over the window.

A fit of the measured drifts, scaling the base and the segments' temperature rise separately, showed the best split near a base unit with 0.82 times and segments with 1.27 times the unit's rise, for a worst mid-window drift of about 12% over the bands that N = 12 and 19 use at the three corners. The next attempt therefore takes the base segment from a unit of mostly offset current and the thermometer segments from the constant-gm current alone.
