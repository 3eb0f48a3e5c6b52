# Band 0 at ss, -40 C and low resistors

At ss with 1.71 V, -40 C and low resistors and capacitors the bottom of band 0 should stay at or below 600 MHz, as the locked row ring_low asks at the three signoff corners. The ring runs fastest per unit of current there: the stages are cold, and the offset and fine currents go as 1/R. This is not a locked row. We checked it with a scratch configuration outside the repository whose only corner was that one, on the ring bench (schematic).

| Attempt | Band 0 bottom | Why it was dropped |
|---|---|---|
| Before this work (4 base units, no temperature slope) | 702 MHz | as found |
| Temperature slope alone, 4 base units | 590 MHz in a scratch deck with a 30 fF load in place of the prescaler and divide2 | band 7 stopped at 1041 MHz at ss on the ring bench, under the 1092.5 MHz margin row |
| Starving devices 1.3 times as wide | 821 MHz in the same scratch deck | charge sharing made the cold ring faster still |
| 5 base units, code units of 1.25 (kept) | 724 MHz on the ring bench | kept, because ss overlap, the ss top margin and the bandwidth rows all need it |

The binary band DAC adds equal current steps, and the stages give less frequency for each step in the upper bands. At ss and 125 C the first step is 21% and just overlaps band 0, while the top steps are 4 to 6% and overlap their neighbours by far more than needed. Eight bands of equal frequency ratio would cover 1.2 x 1.15^7, 3.2 times, at ss and 125 C, against the 2.5 times that both this corner and the ss top margin need. The next attempt is therefore a DAC whose current steps grow with the band, such as three cascaded mirrors each switching its ratio by r, r^2 and r^4.
