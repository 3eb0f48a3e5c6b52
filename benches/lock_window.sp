Lock window on the phase detector's pulses, fb stepped against ref

Vdd vdd 0 {vdd}

* reference at 50 MHz through a kit buffer
Vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
Xref_buffer ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* fb at 50 MHz, each edge offset from ref's: four cycles at zero (two to
* settle), then lag and lead alternately: 0.3 ns twice, 0.4 to 1.7 ns in
* 0.1 ns steps, then 2 and 3 ns. 0.3 ns, where the false flags are judged,
* runs twice; a second pass over the others gave the same flags.
Vfb fb_src 0 pwl(0 0
+ 2n 0 2.06n {vdd} 12n {vdd} 12.06n 0
+ 22n 0 22.06n {vdd} 32n {vdd} 32.06n 0
+ 42n 0 42.06n {vdd} 52n {vdd} 52.06n 0
+ 62n 0 62.06n {vdd} 72n {vdd} 72.06n 0
+ 82.3n 0 82.36n {vdd} 92.3n {vdd} 92.36n 0
+ 101.7n 0 101.76n {vdd} 111.7n {vdd} 111.76n 0
+ 122.3n 0 122.36n {vdd} 132.3n {vdd} 132.36n 0
+ 141.7n 0 141.76n {vdd} 151.7n {vdd} 151.76n 0
+ 162.4n 0 162.46n {vdd} 172.4n {vdd} 172.46n 0
+ 181.6n 0 181.66n {vdd} 191.6n {vdd} 191.66n 0
+ 202.5n 0 202.56n {vdd} 212.5n {vdd} 212.56n 0
+ 221.5n 0 221.56n {vdd} 231.5n {vdd} 231.56n 0
+ 242.6n 0 242.66n {vdd} 252.6n {vdd} 252.66n 0
+ 261.4n 0 261.46n {vdd} 271.4n {vdd} 271.46n 0
+ 282.7n 0 282.76n {vdd} 292.7n {vdd} 292.76n 0
+ 301.3n 0 301.36n {vdd} 311.3n {vdd} 311.36n 0
+ 322.8n 0 322.86n {vdd} 332.8n {vdd} 332.86n 0
+ 341.2n 0 341.26n {vdd} 351.2n {vdd} 351.26n 0
+ 362.9n 0 362.96n {vdd} 372.9n {vdd} 372.96n 0
+ 381.1n 0 381.16n {vdd} 391.1n {vdd} 391.16n 0
+ 403n 0 403.06n {vdd} 413n {vdd} 413.06n 0
+ 421n 0 421.06n {vdd} 431n {vdd} 431.06n 0
+ 443.1n 0 443.16n {vdd} 453.1n {vdd} 453.16n 0
+ 460.9n 0 460.96n {vdd} 470.9n {vdd} 470.96n 0
+ 483.2n 0 483.26n {vdd} 493.2n {vdd} 493.26n 0
+ 500.8n 0 500.86n {vdd} 510.8n {vdd} 510.86n 0
+ 523.3n 0 523.36n {vdd} 533.3n {vdd} 533.36n 0
+ 540.7n 0 540.76n {vdd} 550.7n {vdd} 550.76n 0
+ 563.4n 0 563.46n {vdd} 573.4n {vdd} 573.46n 0
+ 580.6n 0 580.66n {vdd} 590.6n {vdd} 590.66n 0
+ 603.5n 0 603.56n {vdd} 613.5n {vdd} 613.56n 0
+ 620.5n 0 620.56n {vdd} 630.5n {vdd} 630.56n 0
+ 643.6n 0 643.66n {vdd} 653.6n {vdd} 653.66n 0
+ 660.4n 0 660.46n {vdd} 670.4n {vdd} 670.46n 0
+ 683.7n 0 683.76n {vdd} 693.7n {vdd} 693.76n 0
+ 700.3n 0 700.36n {vdd} 710.3n {vdd} 710.36n 0
+ 724n 0 724.06n {vdd} 734n {vdd} 734.06n 0
+ 740n 0 740.06n {vdd} 750n {vdd} 750.06n 0
+ 765n 0 765.06n {vdd} 775n {vdd} 775.06n 0
+ 779n 0 779.06n {vdd} 789n {vdd} 789.06n 0)
Xfb_buffer fb_src 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2

* static controls: pd and hold low
Xpd_drive vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xhold_drive vdd 0 0 vdd vdd hold sky130_fd_sc_hd__inv_1
Vvhold vhold 0 {vdd/2}

* bias, with the ring's reference stack and the compensator as its other loads
Xbias pd ibias_cp ibias_ring iref_comp vdd 0 bias_gen
XMring1 ibias_ring ibias_ring ring_stack 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMring2 ring_stack ring_stack 0 0 sky130_fd_pr__nfet_01v8 W=16 L=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
Xcomp iref_comp vddp vdd 0 compensator

* phase detector, pump and filter as in the loop
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb hold vhold ibias_cp vctrl vdd 0 charge_pump
Xfilter vctrl 0 loop_filter
.ic v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2}

* wire loads as at the top level
Cw_up up 0 3f
Cw_upb upb 0 2f
Cw_dn dn 0 3f
Cw_dnb dnb 0 2f
Cw_fb fb 0 6f

* the block under test
Xwindow ref fb pd up dn late early vdd 0 lock_window

* the logic's input flip-flops on late and early, on a clock buffered apart
Xlogic_clock ref_src 0 0 vdd vdd logic_clock sky130_fd_sc_hd__buf_2
Xlate_input logic_clock late 0 0 vdd vdd late_q sky130_fd_sc_hd__dfxtp_1
Xearly_input logic_clock early 0 0 vdd vdd early_q sky130_fd_sc_hd__dfxtp_1
Cw_late late 0 5f
Cw_early early 0 5f

.options method=trap klu
.save v(ref) v(fb) v(late) v(early) v(xwindow.ref_delayed) v(xwindow.fb_delayed)

.control
set wr_singlescale
set wr_vecnames
let half = @Vdd[dc] / 2
let low = 0.2 * @Vdd[dc]
let high = 0.8 * @Vdd[dc]

* the two cycles that settle the bias and the flip-flops are not kept
* Steps of at most 25 ps put the delayed clock within 5 ps of a 10 ps run, at
* half its time; the offsets tested are 100 ps apart.
tran 25p 802n 40n

* delays in the first kept cycle, at zero offset
* Each measure is preset, because a failed one keeps whatever was there.
let ref_delay = 0
let fb_delay = 0
let clock_rise = 0
meas tran ref_delay trig v(ref) val=$&half rise=1 targ v(xwindow.ref_delayed) val=$&half rise=1 > /dev/null
meas tran fb_delay trig v(fb) val=$&half rise=1 targ v(xwindow.fb_delayed) val=$&half rise=1 > /dev/null
meas tran clock_rise trig v(xwindow.ref_delayed) val=$&low rise=1 targ v(xwindow.ref_delayed) val=$&high rise=1 > /dev/null
if ref_delay <= 0 or fb_delay <= 0 or clock_rise <= 0
  echo "Error: no delayed clock edge in the first kept cycle"
else
  let ref_delay_ps = 1e12 * ref_delay
  let fb_delay_ps = 1e12 * fb_delay
  let clock_rise_ps = 1e12 * clock_rise
  echo "ref_delay_ps = $&ref_delay_ps"
  echo "fb_delay_ps = $&fb_delay_ps"
  echo "clock_rise_ps = $&clock_rise_ps"
end

wrdata lock_window.txt v(ref) v(fb) v(late) v(early)
.endc

.end
