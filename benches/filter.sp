Loop filter's admittance from vctrl, at the corner's passives

Vctrl vctrl 0 dc {vdd/2} ac 1
Xfilter vctrl 0 loop_filter

.control
set wr_singlescale
set wr_vecnames
ac dec 10 10k 100meg
let y = -i(Vctrl)
let yr = real(y)
let yi = imag(y)
wrdata filter.txt yr yi
.endc

.end
