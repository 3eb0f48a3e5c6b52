# Ring over temperature with a third of the base unit from the constant-gm reference

Between the first attempt (half of the base unit from the constant-gm reference) and the second (one fifth), the base unit took one third, 16.25 uA of offset and 8.75 uA of constant-gm current, with the segments' unit still all constant-gm. ring_temperature_margin read 278.7 mV at tt, -159.1 mV at ss and -104.7 mV at ff (ring_temperature bench, schematic).

Linear interpolation had put both corners near +55 mV, but the margin is not linear in the mix: it is decided by which band the search picks at the calibrating temperature, and that band changed. At ss, N = 12 calibrated hot in band 2, which cold needs vctrl 159 mV under the window; at ff, N = 12 calibrated hot in band 0 and N = 19 in band 3, which cold leave 105 mV and only 9 mV.

The second attempt's mix is kept, since its worst corner (-99.4 mV at ss) is the best of the three, and ring_temperature_margin stays pending at ss. The drift of the low bands differs between ss and ff by 26 to 28 points in all three attempts, and no share of constant-gm current in the units brings both corners inside the window. What would is a drift that does not depend on the process: the next step is to take the fine followers' gate-source voltage out of the fine current, whose rise at the window's bottom is largest at ff, and to drive band 0 harder so that the stages run where their slope changes less between corners.
