# Band 0 at ss, -40 C and low resistors: wider starving devices

To win back the top margin without more current in band 0 we made the starving devices 1.3 times as wide. Band 7 reached 1263 MHz at ss and 125 C, but band 0 ran at 821 MHz at ss, -40 C and low resistors in the scratch deck of the first attempt (30 fF load), because the charge stored on the wider starving devices is dumped at every edge and speeds the cold ring up. Dropped.
