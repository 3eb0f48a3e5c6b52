Ring over temperature, every band at the window's ends and middle at -40 and 125 C

Vdd vdd 0 {vdd}

* bias, powered up through a kit inverter
Vpd pdsrc 0 {vdd}
Xpd pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen
XMcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band code through kit inverters; the control block writes the inverted bits
Vb0 b0src 0 0
Vb1 b1src 0 0
Vb2 b2src 0 0
Xb0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
Xb1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
Xb2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1

* vctrl steps from the window's bottom to its middle and top, through 1 kOhm
* Each level settles for 25 ns (20 ns for the first, from the DC solution) and is
* then measured for 16 ns. After 15 ns the two measuring windows still differed
* by 0.5%. The loop filter is left out, since it would stretch
* each step to microseconds.
Vctrl vset 0 pwl(0 0.45 36n 0.45 36.1n {vdd/2} 77n {vdd/2} 77.1n {vdd-0.45})
Rctrl vset vctrl 1k

* ring on its own supply branch
Vring vdd vdd_ring 0
Xdut vctrl band0 band1 band2 ibias_ring pd 0 ring vdd_ring 0 ring_vco

* prescaler clock input with its rail, the counters' clock behind it
Xcomp iref_comp vddp vdd 0 compensator
Xmc vdd 0 0 vdd vdd mc sky130_fd_sc_hd__inv_1
Xpre ring mc pout vddp vdd 0 prescaler45
Xcount pout 0 0 vdd vdd count_clk sky130_fd_sc_hd__clkbuf_1

* divide2 with the output buffer and the ADC's load behind it
Xdiv2 ring 0 q vdd 0 divide2
Xbuffer q out vdd 0 clock_buffer
Cout out 0 300f

* wire estimates of the top level
Cw_ring ring 0 10f
Cw_q q 0 4f
Cw_pout pout 0 5f

.ic v(xdut.x1)=0

.save v(ring) v(vctrl)
.options method=trap

.control
let vsupply = @Vdd[dc]
let half = vsupply / 2
let temps = vector(2)
let temps[0] = -40
let temps[1] = 125
let starts = vector(3)
let starts[0] = 20n
let starts[1] = 61n
let starts[2] = 102n
echo "temp_c band point vctrl_v freq_mhz freq_late_mhz vdd_v" > ring_temperature_table.txt

* The corner's own temperature is replaced here. An option temp= set between
* analyses gives the same figures as a deck run with that .temp.
let corner = 0
while corner lt 2
  let celsius = temps[corner]
  option temp=$&celsius
  let band = 0
  while band lt 8
    let bit0 = band - 2 * floor(band / 2)
    let bit1 = floor(band / 2) - 2 * floor(band / 4)
    let bit2 = floor(band / 4)
    alter Vb0 dc = vsupply * (1 - bit0)
    alter Vb1 dc = vsupply * (1 - bit1)
    alter Vb2 dc = vsupply * (1 - bit2)
    let step = band lt 4 ? 20e-12 : 12e-12
    tran $&step 118n

    * two periods twice at each level; a failed measure keeps its old value
    let point = 0
    while point lt 3
      let from = starts[point]
      let to = from + 16n
      let early = 0
      let late = 0
      let finish = 0
      let level = 0
      meas tran early trig v(ring) val=$&half td=$&from rise=1 targ v(ring) val=$&half td=$&from rise=3 > /dev/null
      meas tran late trig v(ring) val=$&half td=$&from rise=3 targ v(ring) val=$&half td=$&from rise=5 > /dev/null
      meas tran finish when v(ring)=$&half rise=5 td=$&from > /dev/null
      meas tran level avg v(vctrl) from=$&from to=$&to > /dev/null
      let freq = early gt 0 ? 2e-6 / early : 0
      let freq_late = late gt 0 ? 2e-6 / late : 0

      * a window that ran into the next level measured the wrong one
      let freq_late = finish gt 0 and finish lt to ? freq_late : 0
      echo "$&celsius $&band $&point $&level $&freq $&freq_late $&vsupply" >> ring_temperature_table.txt
      let point = point + 1
    end
    destroy $curplot
    let band = band + 1
  end
  let corner = corner + 1
end
.endc

.end
