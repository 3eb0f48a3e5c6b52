Duty cycle of divide2 and clock_buffer into the ADC load

* supply probes
Vdd vdd 0 {vdd}
Vdivide vdd vdd_divide 0
Vbuffer vdd vdd_buffer 0

* ring-like clock at 950 MHz through kit inverters
* Two inv_4 in parallel come close to the ring's own output inverter.
.param fring=950e6 edge=80p
Vsource source 0 pulse(0 {vdd} 0.2n {edge} {edge} {0.5/fring-edge} {1/fring})
Xdrive1 source 0 0 vdd vdd drive sky130_fd_sc_hd__inv_2
Xdrive2 drive 0 0 vdd vdd ring sky130_fd_sc_hd__inv_4
Xdrive3 drive 0 0 vdd vdd ring sky130_fd_sc_hd__inv_4

* The ring also drives the prescaler's clocked gates, about 15 um of gate
* width in prescaler45, and the wire between the two.
Cprescaler ring 0 20f
Cwire ring 0 3f

Xdivide ring q vdd_divide 0 divide2
Xbuffer q out vdd_buffer 0 clock_buffer
Cload out 0 300f

.options method=trap

* 20 ns to settle, then 40 output cycles at about 200 steps each
.control
set wr_singlescale
set wr_vecnames
tran 10p 104.3n 20n 10p
wrdata duty.txt v(out) v(ring) v(vdd) i(vdivide) i(vbuffer)
.endc

.end
