Phase detector, charge pump and loop filter in lock, with the ring's gain

* supply, with the pump and the phase detector metered apart
Vdd vdd 0 {vdd}
Vpump_meter vdd vdd_pump 0
Vpfd_meter vdd vdd_pfd 0

* reference and feedback at 50 MHz through kit buffers
* fb is aligned for two cycles, then 2 ns late and 2 ns early, which gives
* the locked pump's up and down currents alone. The spur run moves its edges.
Vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
Vfb fb_src 0 pwl(0 0 2n 0 2.06n {vdd} 12n {vdd} 12.06n 0 22n 0 22.06n {vdd} 32n {vdd} 32.06n 0
+ 44n 0 44.06n {vdd} 54n {vdd} 54.06n 0 60n 0 60.06n {vdd})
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
* the meter gives the net charge into the filter
Vfilter_meter vctrl vfilter 0
Xfilter vfilter 0 loop_filter
* vctrl preset to mid-window through a switch that opens at 1 ns, before the
* first reference edge. An .ic alone was lost where the operating point fell to
* ngspice's transient fallback: at ff the lock run then started at 0.35 V, under
* the window, and read 21.0 ps.
Vpreset preset 0 {vdd/2}
Vpreset_open preset_open 0 pwl(0 1 1n 1 1.01n 0)
Spreset vctrl preset preset_open 0 preset_switch
.model preset_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* ring in band 7, the highest gain, on a control source and a bias of its own
Vring_ctrl ring_ctrl 0 0
Xvco ring_ctrl band_high band_high band_high ibias_vco ring_pd 0 ring vdd 0 ring_vco
* the ring would sit at its metastable point for tens of ns without a kick
.ic v(xvco.x1)=0

* ring load as in the loop: prescaler with its rail, counter clocks, divide2, buffer
Xcomp iref_comp vddp vdd 0 compensator
Xpre ring mc pout vddp vdd 0 prescaler45
Xcounter_clock1 pout 0 0 vdd vdd counter_clock1 sky130_fd_sc_hd__clkbuf_1
Xcounter_clock2 pout 0 0 vdd vdd counter_clock2 sky130_fd_sc_hd__clkbuf_2
Cclock1 counter_clock1 0 10f
Cclock2 counter_clock2 0 14f
Xdiv2 ring 0 q vdd 0 divide2
Xbuffer q out vdd 0 clock_buffer
Cout out 0 300f

* a second pump at dc for the up currents, vctrl held by a source
Xbias_dc pd ibias_dc ibias_ring_dc iref_dc vdd 0 bias_gen
* copy of the ring's reference stack as the load of the unused ring output
XMring_dc1 ibias_ring_dc ibias_ring_dc ring_dc_stack 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMring_dc2 ring_dc_stack ring_dc_stack 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* A diode stands for the compensator on the reference that it takes: with a
* second compensator's loop the operating point failed under mismatch (ss
* and ff samples), and its transient fallback ran for over 10 minutes. Its
* size matters little: the copy's pump current comes from another branch.
XMcomp_dc iref_dc iref_dc 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vup_select up_select 0 0
Vdn_select dn_select 0 0
Xup_drive1 up_select 0 0 vdd vdd upb_dc sky130_fd_sc_hd__inv_1
Xup_drive2 upb_dc 0 0 vdd vdd up_dc sky130_fd_sc_hd__inv_1
Xdn_drive1 dn_select 0 0 vdd vdd dnb_dc sky130_fd_sc_hd__inv_1
Xdn_drive2 dnb_dc 0 0 vdd vdd dn_dc sky130_fd_sc_hd__inv_1
Vctrl_dc vctrl_dc 0 {vdd/2}
Xpump_dc up_dc upb_dc dn_dc dnb_dc hold vhold ibias_dc vctrl_dc vdd 0 charge_pump

* the ring's bias, which the control block powers down for the lock run
Vring_on ring_on 0 {vdd}
Xring_pd_drive ring_on 0 0 vdd vdd ring_pd sky130_fd_sc_hd__inv_1
Xbias_ring ring_pd ibias_ring_cp ibias_vco iref_ring vdd 0 bias_gen
XMring_cp ibias_ring_cp ibias_ring_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_comp iref_ring iref_ring 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The ring's input end, its reference unit and its fine followers, is
* copied from spice/ring_vco.spice and must follow it. It loads vctrl and the
* pump's bias as the ring does in the loop.
XMload1 ibias_ring ibias_ring load_stack 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMload2 load_stack load_stack 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMload3 load_sum ibias_ring load_base 0 sky130_fd_pr__nfet_01v8_lvt W=5.03 L=2 ad=1.459 as=1.459 pd=11.64 ps=11.64
XRload1 load_base 0 0 sky130_fd_pr__res_high_po w=0.69 l=626.9
XMload4 load_sum load_stack 0 0 sky130_fd_pr__nfet_01v8 W=18.1 L=2 nf=2 ad=2.625 as=5.249 pd=19.26 ps=38.52
XMload6 load_sum load_sum vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* the fine followers of band 7 as one device: 95.2 um and their 2.33 kOhm in parallel
XMload7 load_fine vctrl load_source 0 sky130_fd_pr__nfet_01v8_lvt W=95.2 L=1 nf=8 ad=13.8 as=15.53 pd=98.52 ps=110.83
XRload2 load_source 0 0 sky130_fd_pr__res_high_po w=1.41 l=8.90
XMload8 load_fine load_fine vdd vdd sky130_fd_pr__pfet_01v8_lvt W=60 L=2 nf=4 ad=8.7 as=10.875 pd=61.16 ps=76.45
Cload1 load_stack 0 1f
Cload2 load_base 0 1f
Cload3 load_sum 0 4f
Cload4 load_source 0 1f
Cload5 load_fine 0 8f

* No KLU: with it, or without the dc copy of the pump above, the lock run at ff
* started from another operating point and read a lock offset of 18.4 or
* 21.0 ps where this deck read -3.2 ps, before vctrl had its preset; not
* retried since.
.options method=trap
.save v(ring) v(up) v(dn) v(vctrl) i(Vctrl_dc) i(Vfilter_meter) i(Vpump_meter) i(Vpfd_meter)

.control
set wr_singlescale
set wr_vecnames

* Vectors made before the first analysis stay visible in every later plot; one
* made after an analysis is lost with that analysis's plot.
let vsupply = @Vdd[dc]
let half = vsupply / 2
let ring_low = half - 0.05
let ring_high = half + 0.05
compose window values 0.45 0 0
let window[1] = vsupply / 2
let window[2] = vsupply - 0.45
let iup = vector(3)
let level = 0
let failed = 0

* Each measure is preset, because a failed one keeps whatever was there.
let ring_span_low = 0
let ring_span_high = 0
let net_charge = 0
let residual_charge = 0
let up_rise = 0
let up_fall = 0
let dn_rise = 0
let dn_fall = 0
let lock_up_current = 0
let lock_dn_current = 0
let vctrl_start = 0
let lock_vctrl = 0

* net charge, up and down currents, overlap and lock offset of the locked pump
* zeros, since vector(5) counts 0 to 4 and a failed run would read a lock offset of 4 s
let lock = 0 * vector(5)
let pump_current = 0
let pfd_current = 0

* ring's gain, one short run at each control level
* Its bias settles from the operating point within 6 ns, and we time the next
* four cycles. The dc pump holds still through every run, with up on and vctrl
* at the window's bottom, middle and top in turn, so each run's first point
* gives one up current. Three more runs for the down currents cost a quarter
* of the bench's CPU time at ff, and no row reads them.
alter Vup_select dc = $&vsupply
alter Vdn_select dc = 0
let level = window[0]
alter Vctrl_dc dc = $&level
alter Vring_ctrl dc = $&ring_low
tran 10p 12n 0 20p
meas tran ring_span_low trig v(ring) val=$&half td=6n rise=1 targ v(ring) val=$&half td=6n rise=5 > /dev/null
let iup[0] = i(Vctrl_dc)[0]
set ring_span_low = "$&ring_span_low"

let level = window[1]
alter Vctrl_dc dc = $&level
alter Vring_ctrl dc = $&ring_high
tran 10p 12n 0 20p
meas tran ring_span_high trig v(ring) val=$&half td=6n rise=1 targ v(ring) val=$&half td=6n rise=5 > /dev/null
let iup[1] = i(Vctrl_dc)[0]
set ring_span_high = "$&ring_span_high"

* locked pump's charge, overlap and currents, with the ring stopped
* The ripple is about 50 uV on a 0.9 V node, under the default tolerance of
* 0.9 mV, so the lock runs tighten it; with the ring stopped their steps are
* long between the reference edges. The first reference cycle builds most of
* vctrl's offset across the filter's resistor, so the charge is taken over the
* second. Each current is averaged once its switch has settled and before the
* other side's edge.
alter Vring_ctrl dc = 0
alter Vring_on dc = 0
let level = window[2]
alter Vctrl_dc dc = $&level
option reltol=1e-5
tran 10p 63n 0 500p
meas tran net_charge integ i(Vfilter_meter) from=20n to=40n > /dev/null
meas tran vctrl_start find v(vctrl) at=1.5n > /dev/null
meas tran lock_vctrl avg v(vctrl) from=20n to=40n > /dev/null
meas tran up_rise when v(up)=$&half rise=1 td=20n > /dev/null
meas tran up_fall when v(up)=$&half fall=1 td=20n > /dev/null
meas tran dn_rise when v(dn)=$&half rise=1 td=20n > /dev/null
meas tran dn_fall when v(dn)=$&half fall=1 td=20n > /dev/null
meas tran lock_up_current avg i(Vfilter_meter) from=43.5n to=44.4n > /dev/null
meas tran lock_dn_current avg i(Vfilter_meter) from=61.5n to=62.4n > /dev/null
let iup[2] = i(Vctrl_dc)[0]
let lock[0] = net_charge
let lock[1] = lock_up_current
let lock[2] = -lock_dn_current

let overlap = up_fall - up_rise
if dn_fall < up_fall
  let overlap = dn_fall - up_rise
end
if dn_rise > up_rise
  let overlap = overlap - (dn_rise - up_rise)
end
let lock[3] = overlap
if abs(vctrl_start - half) > 0.01
  echo "Error: the lock run started with vctrl at $&vctrl_start V, not at its preset"
  let failed = 1
end
* The logic picks the band whose lock point lies inside the window, so a charge
* taken with vctrl outside it is a case the loop never stays in. Here the preset
* alone sets vctrl: the stopped ring's followers load it with their gates only,
* and the aligned edges' net charge moves it by under 0.1 mV.
if lock_vctrl < window[0] or lock_vctrl > window[2]
  echo "Error: the lock run's vctrl of $&lock_vctrl V is outside the lock window"
  let failed = 1
end
if up_rise <= 20e-9 or dn_rise <= 20e-9 or overlap <= 0 or overlap >= 2e-9
  echo "Error: no overlapping up and dn pulses in the second reference cycle"
  let failed = 1
end
if lock[1] <= 0 or lock[2] <= 0
  echo "Error: no up or down current from the locked pump"
  let failed = 1
end

* spur run at the lock offset, where the net charge a cycle is zero
* fb leads by the net charge of aligned edges over the down current.
if failed = 0
  let lock[4] = lock[0] / lock[2]
end
if abs(lock[4]) > 1e-9
  echo "Error: lock offset beyond 1 ns"
  let failed = 1
  let lock[4] = 0
end
let edge = 2e-9 - lock[4]
let edge_top = edge + 60e-12
let edge_end = edge + 10e-9
let edge_low = edge + 10.06e-9
let edge2 = edge + 20e-9
let edge2_top = edge_top + 20e-9
let edge2_end = edge_end + 20e-9
let edge2_low = edge_low + 20e-9
let edge3 = edge + 40e-9
let edge3_top = edge_top + 40e-9
let edge3_end = edge_end + 40e-9
let edge3_low = edge_low + 40e-9
alter @Vfb[pwl] = [ 0 0 $&edge 0 $&edge_top $&vsupply $&edge_end $&vsupply $&edge_low 0 $&edge2 0 $&edge2_top $&vsupply $&edge2_end $&vsupply $&edge2_low 0 $&edge3 0 $&edge3_top $&vsupply $&edge3_end $&vsupply $&edge3_low 0 ]
tran 10p 60n 20n 500p
meas tran residual_charge integ i(Vfilter_meter) from=40n to=60n > /dev/null
meas tran pump_current avg i(Vpump_meter) from=20n to=60n > /dev/null
meas tran pfd_current avg i(Vpfd_meter) from=20n to=60n > /dev/null
let ring_span_low = $ring_span_low
let ring_span_high = $ring_span_high

let iup_low_ua = 1e6 * iup[0]
let iup_mid_ua = 1e6 * iup[1]
let iup_high_ua = 1e6 * iup[2]
echo "iup_low_ua = $&iup_low_ua"
echo "iup_mid_ua = $&iup_mid_ua"
echo "iup_high_ua = $&iup_high_ua"

if ring_span_low <= 0 or ring_span_high <= 0
  echo "Error: the ring did not run four cycles in a measuring window"
  let failed = 1
end
if pump_current <= 0 or pfd_current <= 0
  echo "Error: no supply current measured"
  let failed = 1
end

if failed = 0
  let overlap_ps = 1e12 * lock[3]
  let lock_iup_ua = 1e6 * lock[1]
  let lock_idn_ua = 1e6 * lock[2]
  let lock_mismatch = (lock[1] - lock[2]) / ((lock[1] + lock[2]) / 2)
  let lock_mismatch_pct = 100 * lock_mismatch
  let offset_ps = lock_mismatch * overlap_ps
  let lock_offset_ps = 1e12 * lock[4]
  let residual_ps = 1e12 * residual_charge / lock[2]
  let pump_power_mw = 1e3 * vsupply * pump_current
  let pfd_power_mw = 1e3 * vsupply * pfd_current
  let ring_low_mhz = 4 / ring_span_low / 1e6
  let ring_high_mhz = 4 / ring_span_high / 1e6
  let kvco_hz_per_v = (4 / ring_span_high - 4 / ring_span_low) / 0.1
  echo "overlap_ps = $&overlap_ps"
  echo "lock_iup_ua = $&lock_iup_ua"
  echo "lock_idn_ua = $&lock_idn_ua"
  echo "lock_mismatch_pct = $&lock_mismatch_pct"
  echo "offset_ps = $&offset_ps"
  echo "lock_offset_ps = $&lock_offset_ps"
  echo "lock_vctrl_v = $&lock_vctrl"
  echo "residual_ps = $&residual_ps"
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
