Lock window on the phase detector's pulses, fb stepped against ref

Vdd vdd 0 {vdd}

* reference at 50 MHz through a kit buffer
Vref ref_src 0 pulse(0 {vdd} 2n 60p 60p 9.94n 20n)
Xref_buffer ref_src 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* fb at 50 MHz, each edge offset from ref's: four cycles at zero (two to
* settle), then lag and lead alternately: 0.3 ns twice, 0.4 to 1.7 ns in
* 0.1 ns steps (0.6, 0.9, 1.2 and 1.5 ns twice), then 2 and 3 ns twice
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
+ 282.6n 0 282.66n {vdd} 292.6n {vdd} 292.66n 0
+ 301.4n 0 301.46n {vdd} 311.4n {vdd} 311.46n 0
+ 322.7n 0 322.76n {vdd} 332.7n {vdd} 332.76n 0
+ 341.3n 0 341.36n {vdd} 351.3n {vdd} 351.36n 0
+ 362.8n 0 362.86n {vdd} 372.8n {vdd} 372.86n 0
+ 381.2n 0 381.26n {vdd} 391.2n {vdd} 391.26n 0
+ 402.9n 0 402.96n {vdd} 412.9n {vdd} 412.96n 0
+ 421.1n 0 421.16n {vdd} 431.1n {vdd} 431.16n 0
+ 442.9n 0 442.96n {vdd} 452.9n {vdd} 452.96n 0
+ 461.1n 0 461.16n {vdd} 471.1n {vdd} 471.16n 0
+ 483n 0 483.06n {vdd} 493n {vdd} 493.06n 0
+ 501n 0 501.06n {vdd} 511n {vdd} 511.06n 0
+ 523.1n 0 523.16n {vdd} 533.1n {vdd} 533.16n 0
+ 540.9n 0 540.96n {vdd} 550.9n {vdd} 550.96n 0
+ 563.2n 0 563.26n {vdd} 573.2n {vdd} 573.26n 0
+ 580.8n 0 580.86n {vdd} 590.8n {vdd} 590.86n 0
+ 603.2n 0 603.26n {vdd} 613.2n {vdd} 613.26n 0
+ 620.8n 0 620.86n {vdd} 630.8n {vdd} 630.86n 0
+ 643.3n 0 643.36n {vdd} 653.3n {vdd} 653.36n 0
+ 660.7n 0 660.76n {vdd} 670.7n {vdd} 670.76n 0
+ 683.4n 0 683.46n {vdd} 693.4n {vdd} 693.46n 0
+ 700.6n 0 700.66n {vdd} 710.6n {vdd} 710.66n 0
+ 723.5n 0 723.56n {vdd} 733.5n {vdd} 733.56n 0
+ 740.5n 0 740.56n {vdd} 750.5n {vdd} 750.56n 0
+ 763.5n 0 763.56n {vdd} 773.5n {vdd} 773.56n 0
+ 780.5n 0 780.56n {vdd} 790.5n {vdd} 790.56n 0
+ 803.6n 0 803.66n {vdd} 813.6n {vdd} 813.66n 0
+ 820.4n 0 820.46n {vdd} 830.4n {vdd} 830.46n 0
+ 843.7n 0 843.76n {vdd} 853.7n {vdd} 853.76n 0
+ 860.3n 0 860.36n {vdd} 870.3n {vdd} 870.36n 0
+ 884n 0 884.06n {vdd} 894n {vdd} 894.06n 0
+ 900n 0 900.06n {vdd} 910n {vdd} 910.06n 0
+ 924n 0 924.06n {vdd} 934n {vdd} 934.06n 0
+ 940n 0 940.06n {vdd} 950n {vdd} 950.06n 0
+ 965n 0 965.06n {vdd} 975n {vdd} 975.06n 0
+ 979n 0 979.06n {vdd} 989n {vdd} 989.06n 0
+ 1005n 0 1005.06n {vdd} 1015n {vdd} 1015.06n 0
+ 1019n 0 1019.06n {vdd} 1029n {vdd} 1029.06n 0)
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

.options method=trap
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
tran 25p 1042n 40n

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
