Current-setting resistors at -40, 27 and 125 C

* the sizes that set bias_gen's core and pump reference, the filter's zero, the
* ring's base unit and fine followers, and vhold_gen's bias
Vdd vdd 0 {vdd}
Vr1 r1 0 0.3
XR1 r1 0 0 sky130_fd_pr__res_high_po w=1.41 l=27.84
Vr2 r2 0 0.3
XR2 r2 0 0 sky130_fd_pr__res_high_po w=1.41 l=313.3
Vr3 r3 0 0.3
XR3 r3 0 0 sky130_fd_pr__res_high_po w=1.41 l=55.30
Vr4 r4 0 0.3
XR4 r4 0 0 sky130_fd_pr__res_high_po w=0.69 l=78.24
Vr5 r5 0 0.3
XR5 r5 0 0 sky130_fd_pr__res_high_po w=1.41 l=33.49
Vr6 r6 0 0.3
XR6 r6 0 0 sky130_fd_pr__res_high_po w=0.69 l=534.7

.control
echo "resistor temp_c ohms" > resistor_table.txt
* The corner's own temperature is replaced here, as in the ring_temperature bench.
foreach celsius -40 27 125
  option temp=$celsius
  op
  let index = 1
  while index le 6
    let ohms = -0.3 / i(Vr{$&index})
    echo "$&index $celsius $&ohms" >> resistor_table.txt
    let index = index + 1
  end
  destroy all
end
.endc

.end
