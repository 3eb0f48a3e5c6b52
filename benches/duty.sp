Duty cycle of divide2 and clock_buffer on the ring, into the ADC load

* supply probes
Vdd vdd 0 {vdd}
Vdivide vdd vdd_divide 0
Vbuffer vdd vdd_buffer 0

* bias, powered up through a kit inverter
Vpd pdsrc 0 {vdd}
Xpd pdsrc 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen
XMcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* band code through kit inverters, set by the search below
Vb0 b0src 0 0
Vb1 b1src 0 0
Vb2 b2src 0 0
Xb0 b0src 0 0 vdd vdd band0 sky130_fd_sc_hd__inv_1
Xb1 b1src 0 0 vdd vdd band1 sky130_fd_sc_hd__inv_1
Xb2 b2src 0 0 vdd vdd band2 sky130_fd_sc_hd__inv_1

* vctrl held by a source against the loop filter
* 1 kOhm, well above the filter's 130 Ohm at the ring's frequency, and fast
* enough (42 ns into 42 pF) for ngspice's 300 ns transient fallback to reach
* vctrl's level. Behind 100 kOhm of xhigh_po that fallback left vctrl at 0.5 V
* in an ff mismatch sample, and the ring did not run.
Vctrl vset 0 0.9
Rctrl vset vctrl 1k
Xfilter vctrl 0 loop_filter

Xring vctrl band0 band1 band2 ibias_ring pd 0 ring vdd 0 ring_vco

* prescaler on its rail, mc low, the counters' clock buffers behind it
Xcomp iref_comp vddp vdd 0 compensator
Xmc vdd 0 0 vdd vdd mc sky130_fd_sc_hd__inv_1
Xpre ring mc pout vddp vdd 0 prescaler45
Xswallow_clock pout 0 0 vdd vdd swallow_clock sky130_fd_sc_hd__clkbuf_1
Xprogram_clock pout 0 0 vdd vdd program_clock sky130_fd_sc_hd__clkbuf_2

* output path
Xdivide ring 0 q vdd_divide 0 divide2
Xbuffer q out vdd_buffer 0 clock_buffer
Cload out 0 300f

* wire estimates of the top level
Cw_ring ring 0 10f
Cw_q q 0 4f
Cw_pout pout 0 5f
Cw_mc mc 0 3f
Cw_vddp vddp 0 5f
Cw_vctrl vctrl 0 8f
Cw_ibias_cp ibias_cp 0 5f
Cw_ibias_ring ibias_ring 0 5f
Cw_iref_comp iref_comp 0 5f

* The ring starts from its metastable operating point and would sit there for
* tens of nanoseconds, so we start it with one node low.
.ic v(xring.x1)=0

* At ff and -40 C the direct Newton iteration fails at every operating point
* of this deck. Once in 221 runs gmin and source stepping then failed too and
* ngspice fell back to a 10 us transient with the ring running, 11 minutes for
* one sample. Going straight to gmin stepping avoided it.
* KLU gave the same duty cycles to five digits in 15% less CPU time.
.options method=trap noopiter klu
.save v(out) v(ring) v(vdd) i(vdivide) i(vbuffer)

.control
set wr_singlescale
set wr_vecnames
* Where gmin and source stepping both fail, ngspice's transient fallback runs
* 10 us at the run's step: 11 minutes for one ff sample of a whole run. 300 ns
* covers the bias's start and gave that sample the same duty cycle in 37 s.
optran 0 1 1 1n 300n 0
let vsupply = @Vdd[dc]
let half = vsupply / 2
let lowest = 0.45
let highest = vsupply - 0.45
echo "target_mhz band vctrl_v freq_mhz runs" > duty_search.txt

* relative gain per volt, a first guess until two runs in one band measure it
* The gain near 950 MHz was 0.29, 0.36 and 0.44 at ss, tt and ff.
let gain = 0.36
let gain_measured = 0
let band_found = 5

* The search's state stays in the const plot, since each run's plot is
* destroyed with every vector made in it. Figures leave a run's plot as
* shell variables.
* 950 MHz starts in band 4, 600 MHz three bands below where 950 MHz was found
* The bands step by 1.157, so 950 / 600 lies 3.1 bands apart. On the nominal
* runs 950 MHz lay in band 4 at tt and ff and 5 at ss, 600 MHz in band 1, 2 and 1.
foreach target 950 600
  let goal = $target * 1e6
  let band = $target gt 800 ? 4 : band_found - 3
  let band = band lt 0 ? 0 : band
  let level = vsupply / 2
  let level_last = 0
  let freq_last = 0
  let last = 0
  let runs = 0
  let found = 0
  while found eq 0
    let bit0 = band - 2 * floor(band / 2)
    let bit1 = floor(band / 2) - 2 * floor(band / 4)
    let bit2 = floor(band / 4)
    alter Vb0 dc = vsupply * (1 - bit0)
    alter Vb1 dc = vsupply * (1 - bit1)
    alter Vb2 dc = vsupply * (1 - bit2)
    alter Vctrl dc = level
    let runs = runs + 1

    * Far from the target a short run only places the level, 50 steps a
    * cycle after 3 ns, when the ring already runs within 0.15% of its final
    * frequency (ff and ss). A run that may be the last settles for 10 ns,
    * which the ring bias needs at ss, and takes 100 steps a cycle for edges
    * within 1 ps. Two output cycles make one whole cycle of the prescaler.
    let settle = last ? 10n : 3n
    let step = last ? 0.01 / goal : 0.02 / goal
    let stop = settle + (last ? 7 : 8) / goal
    tran $&step $&stop $&settle $&step

    * four ring cycles, one of the prescaler's
    * A failed measure keeps its old value, so it is cleared first. It fails
    * when the ring runs far below the target, and the swing then tells
    * that from a ring that does not run.
    let span = 0
    meas tran span trig v(ring) val=$&half td=$&settle rise=1 targ v(ring) val=$&half td=$&settle rise=5 > /dev/null
    let swing = vecmax(v(ring)) - vecmin(v(ring))
    let freq_run = span gt 0 ? 4 / span : (swing gt half ? 0.6 * goal : 0)
    if last and span gt 0 and abs(freq_run / goal - 1) le 0.015
      wrdata duty_{$target}.txt v(out) v(ring) v(vdd) i(vdivide) i(vbuffer)
    end
    set freq = "$&freq_run"
    destroy $curplot
    echo "duty search: $target MHz, band $&band, vctrl $&level V, $freq Hz"

    let freq = $freq
    if freq eq 0
      echo "Error: the ring does not run in band $&band at vctrl $&level V"
      quit 1
    end
    let miss = abs(freq / goal - 1)
    if last and miss le 0.015
      let found = 1
      let band_found = band
      let freq_mhz = freq / 1e6
      echo "$target $&band $&level $&freq_mhz $&runs" >> duty_search.txt
    end
    if found eq 0 and runs ge 8
      echo "Error: no band and vctrl within 1.5% of $target MHz after 8 runs, last $&freq Hz"
      quit 1
    end

    * gain by secant over two runs in one band
    * It carries over to 600 MHz within 5% of that band's own gain (tt, ss, ff).
    let secant = level_last gt 0 and abs(level - level_last) gt 0.01
    if secant
      let slope = (ln(freq) - ln(freq_last)) / (level - level_last)
      let gain = slope gt 0.05 ? slope : gain
      let gain_measured = gain_measured or slope gt 0.05
    end

    * next level from this run's frequency and the gain
    if found eq 0
      let level_next = level + ln(goal / freq) / gain
      let level_last = level
      let freq_last = freq

      * Out of the window: one band up or down, or two when the level lies
      * more than a band's step beyond the window, and the level moved back
      * by that step. A band's step is ln(1.157) = 0.146. Adjacent bands share
      * half their span, so a step towards the target never passes it.
      let beyond = level_next gt highest ? (level_next - highest) * gain : 0
      let beyond = level_next lt lowest ? (lowest - level_next) * gain : beyond
      let step_band = beyond gt 0
      let bands = beyond gt 0.146 ? 2 : 1
      let up = step_band and level_next gt highest and band lt 7
      let down = step_band and level_next lt lowest and band gt 0
      if up
        let bands = (band + bands) gt 7 ? 7 - band : bands
        let band = band + bands
        let level_next = level_next - bands * 0.146 / gain
        let level_last = 0
      end
      if down
        let bands = (band - bands) lt 0 ? band : bands
        let band = band - bands
        let level_next = level_next + bands * 0.146 / gain
        let level_last = 0
      end

      * The next run is the slow one that may be the last when its level
      * should land within about 1%: from a miss of up to 10% on a measured
      * gain, 6% on the first guess, which lies within 25% of the gain at every
      * corner. A run in a new band only places the level.
      let reach = gain_measured ? 0.1 : 0.06
      let last = (up or down) ? 0 : (miss le reach)
      let level = level_next gt highest ? highest : level_next
      let level = level lt lowest ? lowest : level
    end
  end
end
.endc

.end
