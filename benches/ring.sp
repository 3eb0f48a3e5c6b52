Ring oscillator and bias generator, every band at the window's ends and middle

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

* vctrl held by a weak source against the loop filter, as by an idle pump
Vctrl vset 0 0.9
XRset vset vctrl 0 sky130_fd_pr__res_xhigh_po w=1.41 l=67.6
Xfilter vctrl 0 loop_filter

* ring on its own supply branch for the power figure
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

* The ring starts from its metastable operating point and would sit there for
* tens of nanoseconds, so we start it with one node low.
.ic v(xdut.x1)=0

.save v(ring) v(vctrl) i(Vring)
.options method=trap klu

.control
let vsupply = @Vdd[dc]
let half = vsupply / 2
let points = vector(3)
let points[0] = 0.45
let points[1] = vsupply / 2
let points[2] = vsupply - 0.45
echo "band point vctrl_v freq_mhz freq_late_mhz swing_v power_mw vdd_v" > ring_table.txt

* Each point starts from its own operating point, where the bias is already
* right: 7 ns later the ring runs within 0.05% of its final frequency (band 0,
* tt), so two windows of four periods follow 8 ns. A run lasts ten periods of
* the slowest point so far after that, since a band's bottom is its slowest
* point and lies above the band below's. The first run allows for 230 MHz, and a
* point that still runs out of time gets one run of 80 ns.
let settle = 8n
set period = 4.35e-9
let band = 0
while band lt 8
  let bit0 = band - 2 * floor(band / 2)
  let bit1 = floor(band / 2) - 2 * floor(band / 4)
  let bit2 = floor(band / 4)
  alter Vb0 dc = vsupply * (1 - bit0)
  alter Vb1 dc = vsupply * (1 - bit1)
  alter Vb2 dc = vsupply * (1 - bit2)
  let point = 0
  while point lt 3
    let vset = points[point]
    alter Vctrl dc = vset
    let step = band lt 4 ? 20e-12 : 12e-12
    let stop = settle + 10 * $period + 1n
    foreach length $&stop 80e-9
      tran $&step $length

      * a failed measure keeps its old value, so each is cleared first
      let early = 0
      let late = 0
      let first = 0
      let last = 0
      meas tran early trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=5 > /dev/null
      meas tran late trig v(ring) val=$&half td=$&settle rise=5 targ v(ring) val=$&half td=$&settle rise=9 > /dev/null
      meas tran first when v(ring)=$&half td=$&settle rise=1 > /dev/null
      meas tran last when v(ring)=$&half td=$&settle rise=9 > /dev/null
      if last gt 0
        break
      end
    end

    * swing and supply current over the eight whole periods
    let high = 0
    let low = 0
    let current = 0
    if last gt 0
      meas tran high max v(ring) from=$&first to=$&last > /dev/null
      meas tran low min v(ring) from=$&first to=$&last > /dev/null
      meas tran current avg i(Vring) from=$&first to=$&last > /dev/null
    end
    let vctrl_now = v(vctrl)[length(v(vctrl)) - 1]
    let freq = early gt 0 ? 4e-6 / early : 0
    let freq_late = late gt 0 ? 4e-6 / late : 0
    let swing = high - low
    let power = current * vsupply * 1e3
    echo "$&band $&point $&vctrl_now $&freq $&freq_late $&swing $&power $&vsupply" >> ring_table.txt
    if point eq 0 and early gt 0
      let bound = early / 4
      set period = "$&bound"
    end
    destroy all
    let point = point + 1
  end
  let band = band + 1
end
.endc

.end
