# Band 0 at ss, -40 C and low resistors: five base units

The kept ring has five base units and code units of 1.25 base units from a second V-to-I with twice the fine share, with wider band mirrors and switches. The ss overlap (12.1%), the ss top margin (1164 MHz) and the bandwidth rows all need it. Band 0 at ss, -40 C and low resistors bottoms out at 724 MHz on the ring bench (schematic), over 600 MHz.

The binary band DAC adds equal current steps, and the stages give less frequency for each step in the upper bands. At ss and 125 C the first step is 21% and just overlaps band 0, while the top steps are 4 to 6% and overlap their neighbours by far more than needed. Eight bands of equal frequency ratio would cover 1.2 x 1.15^7, 3.2 times, at ss and 125 C, against the 2.5 times that both this crossing and the ss top margin need. The next step is therefore a DAC whose current steps grow with the band, such as three cascaded mirrors switching their ratios by r, r^2 and r^4.
