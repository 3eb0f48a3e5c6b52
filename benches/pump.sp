Phase detector, charge pump and loop filter in lock, with the ring's gain

* supply, with the pump and the phase detector metered apart
Vdd vdd 0 {vdd}
Vpump_meter vdd vdd_pump 0
Vpfd_meter vdd vdd_pfd 0

* reference and feedback at 50 MHz, edges aligned, through kit buffers
Vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
Vfb fb_src 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
Xref_buffer ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
Xfb_buffer fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* static controls: pd, hold and mc low, every band bit high
Xpd_drive vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xhold_drive vdd 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
Xmc_drive vdd 0 0 vdd vdd mc sky130_fd_sc_hd__inv_1
Xband_drive 0 0 0 vdd vdd band_high sky130_fd_sc_hd__inv_1
Vvhold vhold 0 {vdd/2}

* loop in lock, vctrl starting at mid-window
Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen
Xpfd ref fb up upb dn dnb vdd_pfd 0 pfd
Xpump up upb dn dnb hold vhold ibias_cp vctrl vdd_pump 0 charge_pump
Xfilter vctrl 0 loop_filter
.ic v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

* ring in band 7, the highest gain, with vctrl 50 mV below mid-window and then above
Vring_ctrl ring_ctrl 0 pwl(0 {vdd/2-0.05} 200n {vdd/2-0.05} 200.1n {vdd/2+0.05})
Xvco ring_ctrl band_high band_high band_high ibias_ring ring vdd 0 ring_vco
* the ring would sit at its metastable point for tens of ns without a kick
.ic v(xvco.x1)=0

* ring load as in the loop: prescaler with its rail, counter clocks, divide2, buffer
Xcomp iref_comp vddp vdd 0 compensator
Xpre ring mc pout vddp vdd 0 prescaler45
Xcounter_clock1 pout 0 0 vdd vdd counter_clock1 sky130_fd_sc_hd__clkbuf_1
Xcounter_clock2 pout 0 0 vdd vdd counter_clock2 sky130_fd_sc_hd__clkbuf_2
Cclock1 counter_clock1 0 10f
Cclock2 counter_clock2 0 14f
Xdiv2 ring q vdd 0 divide2
Xbuffer q out vdd 0 clock_buffer
Cout out 0 300f

* a second pump at dc for the current match, vctrl held by a source
Xbias_dc pd ibias_dc ibias_ring_dc iref_dc vdd 0 bias_gen
* copy of the ring's reference stack as the load of the unused ring output
XMring_dc1 ibias_ring_dc ibias_ring_dc ring_dc_stack 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMring_dc2 ring_dc_stack ring_dc_stack 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xcomp_dc iref_dc vddp_dc vdd 0 compensator
Vup_select up_select 0 0
Vdn_select dn_select 0 0
Xup_drive1 up_select 0 0 vdd vdd upb_dc sky130_fd_sc_hd__inv_1
Xup_drive2 upb_dc 0 0 vdd vdd up_dc sky130_fd_sc_hd__inv_1
Xdn_drive1 dn_select 0 0 vdd vdd dnb_dc sky130_fd_sc_hd__inv_1
Xdn_drive2 dnb_dc 0 0 vdd vdd dn_dc sky130_fd_sc_hd__inv_1
Vctrl_dc vctrl_dc 0 {vdd/2}
Xpump_dc up_dc upb_dc dn_dc dnb_dc hold vhold ibias_dc vctrl_dc vdd 0 charge_pump

.options method=trap

.control
set wr_singlescale
set wr_vecnames
let vsupply = @Vdd[dc]
let half = vsupply / 2
let failed = 0

* up and down currents at the window's ends and middle
compose window values 0.45 0 0
let window[1] = vsupply / 2
let window[2] = vsupply - 0.45
let iup = vector(3)
let idn = vector(3)
let point = 0
while point < 3
  let level = window[point]
  alter Vctrl_dc dc = $&level
  alter Vup_select dc = $&vsupply
  alter Vdn_select dc = 0
  op
  let iup[point] = i(Vctrl_dc)
  alter Vup_select dc = 0
  alter Vdn_select dc = $&vsupply
  op
  let idn[point] = -i(Vctrl_dc)
  let point = point + 1
end
let mismatch = 100 * abs(iup - idn) / ((iup + idn) / 2)
let mismatch_pct = vecmax(mismatch)
let iup_low_ua = 1e6 * iup[0]
let iup_mid_ua = 1e6 * iup[1]
let iup_high_ua = 1e6 * iup[2]
let idn_low_ua = 1e6 * idn[0]
let idn_mid_ua = 1e6 * idn[1]
let idn_high_ua = 1e6 * idn[2]
echo "iup_low_ua = $&iup_low_ua"
echo "iup_mid_ua = $&iup_mid_ua"
echo "iup_high_ua = $&iup_high_ua"
echo "idn_low_ua = $&idn_low_ua"
echo "idn_mid_ua = $&idn_mid_ua"
echo "idn_high_ua = $&idn_high_ua"
echo "mismatch_pct = $&mismatch_pct"

* lock, with the last ten reference cycles kept
tran 10p 300n 100n 20p

* Each measure is preset, because a failed one keeps whatever was there.
let up_width = 0
let dn_width = 0
let ring_span_low = 0
let ring_span_high = 0
let pump_current = 0
let pfd_current = 0
meas tran up_width trig v(up) val=$&half rise=2 targ v(up) val=$&half fall=2 > /dev/null
meas tran dn_width trig v(dn) val=$&half rise=2 targ v(dn) val=$&half fall=2 > /dev/null
meas tran ring_span_low trig v(ring) val=$&half td=120n rise=1 targ v(ring) val=$&half td=120n rise=41 > /dev/null
meas tran ring_span_high trig v(ring) val=$&half td=220n rise=1 targ v(ring) val=$&half td=220n rise=41 > /dev/null
meas tran pump_current avg i(Vpump_meter) from=100n to=300n > /dev/null
meas tran pfd_current avg i(Vpfd_meter) from=100n to=300n > /dev/null

if up_width <= 0 or dn_width <= 0
  echo "Error: no up or dn pulse in the lock window"
  let failed = 1
end
if ring_span_low <= 0 or ring_span_high <= 0
  echo "Error: the ring did not run 40 cycles in a measuring window"
  let failed = 1
end
if pump_current <= 0 or pfd_current <= 0
  echo "Error: no supply current measured"
  let failed = 1
end

if failed = 0
  let overlap_ps = 1e12 * up_width
  if dn_width < up_width
    let overlap_ps = 1e12 * dn_width
  end
  let pump_power_mw = 1e3 * vsupply * pump_current
  let pfd_power_mw = 1e3 * vsupply * pfd_current
  let ring_low_mhz = 40 / ring_span_low / 1e6
  let ring_high_mhz = 40 / ring_span_high / 1e6
  let kvco_hz_per_v = (40 / ring_span_high - 40 / ring_span_low) / 0.1
  echo "overlap_ps = $&overlap_ps"
  echo "pump_power_mw = $&pump_power_mw"
  echo "pfd_power_mw = $&pfd_power_mw"
  echo "ring_low_mhz = $&ring_low_mhz"
  echo "ring_high_mhz = $&ring_high_mhz"
  echo "kvco_hz_per_v $&kvco_hz_per_v" > ring_gain.txt
  linearize v(vctrl)
  wrdata vctrl.txt v(vctrl)
end
.endc

.end
