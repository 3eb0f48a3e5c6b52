# Band 0 at ss, -40 C and low resistors: temperature slope alone

At ss with 1.71 V, -40 C and low resistors and capacitors the bottom of band 0 should stay at or below 600 MHz, as ring_low asks at the three sign-off corners. The ring runs fastest per unit of current there, because the stages are cold and the offset and fine currents go as 1/R. Before this work (four base units, no temperature slope) band 0 bottomed out at 702 MHz on the ring bench (schematic, a scratch configuration whose only corner was this one).

We first gave the unit current its temperature slope (half of it a copy of the constant-gm reference) and kept four base units. In a scratch deck with a 30 fF load in place of the prescaler and divide2, band 0 bottomed out at 590 MHz. The same ring stopped at 1041 MHz in band 7 at ss and 125 C on the ring bench, because the band mirrors ran out of headroom, which misses the 1092.5 MHz margin row. Dropped.
