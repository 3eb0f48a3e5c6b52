Pulse-swallow divider at every N, at its lock frequency and at 1.3 GHz

* supplies: Vdd feeds the divider chain only
Vdd vdd 0 {vdd}
Vaux vaux 0 {vdd}

* bias
XRpd pd 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5
Xbias pd ibias_cp ibias_ring iref vaux 0 bias_gen
XMcp ibias_cp ibias_cp 0 0 sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring ibias_ring ibias_ring 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ring-like clock through kit inverters, written by the control block
Vclk src 0 pwl(0 0 1n 0)
Xdrive1 src 0 0 vaux vaux clkb sky130_fd_sc_hd__inv_1
Xdrive2 clkb 0 0 vaux vaux clk sky130_fd_sc_hd__inv_2

* P and S as static levels through resistors, stepped between cases
Vp0 p0src 0 pwl(0 0 1n 0)
Vp1 p1src 0 pwl(0 0 1n 0)
Vp2 p2src 0 pwl(0 0 1n 0)
Vs0 s0src 0 pwl(0 0 1n 0)
Vs1 s1src 0 pwl(0 0 1n 0)
XRp0 p0src p0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRp1 p1src p1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRp2 p2src p2 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRs0 s0src s0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5
XRs1 s1src s1 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5

* divider chain as wired at the top level
Xcomp iref vddp vdd 0 compensator
Xpre clk mc pout vddp vdd 0 prescaler45
Xswallow pout s0 s1 load mc vdd 0 swallow_counter
Xprogram pout p0 p1 p2 load fb vdd 0 program_counter

* the phase detector's flip-flop on fb
Xpfdff fb vaux reset_b 0 0 vaux vaux fbq sky130_fd_sc_hd__dfrtp_1
XRreset vaux reset_b 0 sky130_fd_pr__res_xhigh_po w=0.35 l=5

.options method=trap
.save v(clk) v(pout) v(fb) v(p0) v(p1) v(p2) v(s0) v(s1)

.control
set wr_singlescale
set wr_vecnames

* every N at its lock frequency N x 50 MHz and at 1.3 GHz, 10% above the top of the band that band search picks at ff
compose divisors values 12 13 14 15 16 17 18 19
* Each case is a whole number of fb periods, so every step of P and S lands at
* the same point of the count. Five periods at 1.3 GHz leave two to judge after
* the one skipped wherever that point is; with four, a step just before a
* reload leaves only one. The lead covers the counters' power-up state, whose
* first fb edge comes about 20 input cycles in.
let fast = 1.3e9
let fastperiods = 5
let lockperiods = 3
let settle = 20e-9
let edge = 50e-12
let vsupply = @Vdd[dc]

let ncase = length(divisors)
let total = floor(settle * fast)
let case = 0
while case < ncase
  let total = total + (fastperiods + lockperiods) * divisors[case]
  let case = case + 1
end
let total = total + divisors[ncase - 1]
let clkpwl = vector(8 * total)
let bitpwl = vector(4 * ncase)
let p0pwl = bitpwl
let p1pwl = bitpwl
let p2pwl = bitpwl
let s0pwl = bitpwl
let s1pwl = bitpwl
let now = 0
let index = 0
let bitindex = 0
let case = 0
while case < ncase
  let n = divisors[case]
  let p = floor(n / 4)
  let s = n - 4 * p

  * each bit steps at the start of its case
  compose levels values $&p $&p $&p $&s $&s
  let levels[0] = levels[0] - 2 * floor(levels[0] / 2)
  let levels[1] = floor(levels[1] / 2) - 2 * floor(levels[1] / 4)
  let levels[2] = floor(levels[2] / 4)
  let levels[3] = levels[3] - 2 * floor(levels[3] / 2)
  let levels[4] = floor(levels[4] / 2)
  let levels = vsupply * levels
  if case eq 0
    let p0pwl[0] = 0
    let p0pwl[1] = levels[0]
    let p1pwl[0] = 0
    let p1pwl[1] = levels[1]
    let p2pwl[0] = 0
    let p2pwl[1] = levels[2]
    let s0pwl[0] = 0
    let s0pwl[1] = levels[3]
    let s1pwl[0] = 0
    let s1pwl[1] = levels[4]
    let bitindex = 2
  else
    let p0pwl[bitindex] = now
    let p0pwl[bitindex + 1] = p0pwl[bitindex - 1]
    let p0pwl[bitindex + 2] = now + edge
    let p0pwl[bitindex + 3] = levels[0]
    let p1pwl[bitindex] = now
    let p1pwl[bitindex + 1] = p1pwl[bitindex - 1]
    let p1pwl[bitindex + 2] = now + edge
    let p1pwl[bitindex + 3] = levels[1]
    let p2pwl[bitindex] = now
    let p2pwl[bitindex + 1] = p2pwl[bitindex - 1]
    let p2pwl[bitindex + 2] = now + edge
    let p2pwl[bitindex + 3] = levels[2]
    let s0pwl[bitindex] = now
    let s0pwl[bitindex + 1] = s0pwl[bitindex - 1]
    let s0pwl[bitindex + 2] = now + edge
    let s0pwl[bitindex + 3] = levels[3]
    let s1pwl[bitindex] = now
    let s1pwl[bitindex + 1] = s1pwl[bitindex - 1]
    let s1pwl[bitindex + 2] = now + edge
    let s1pwl[bitindex + 3] = levels[4]
    let bitindex = bitindex + 4
  end

  * 1.3 GHz right after P and S step, then the lock frequency with P and S
  * unchanged. The first case also covers start-up, and the last runs one
  * period longer because fb trails the input clock.
  let speed = 0
  while speed < 2
    let frequency = fast
    let count = fastperiods * n
    if speed eq 1
      let frequency = n * 50e6
      let count = lockperiods * n
    end
    if case eq 0
      if speed eq 0
        let count = count + floor(settle * frequency)
      end
    end
    if case eq ncase - 1
      if speed eq 1
        let count = count + n
      end
    end
    let period = 1 / frequency
    let k = 0
    while k < count
      let clkpwl[index] = now
      let clkpwl[index + 1] = 0
      let clkpwl[index + 2] = now + edge
      let clkpwl[index + 3] = vsupply
      let clkpwl[index + 4] = now + period / 2
      let clkpwl[index + 5] = vsupply
      let clkpwl[index + 6] = now + period / 2 + edge
      let clkpwl[index + 7] = 0
      let index = index + 8
      let now = now + period
      let k = k + 1
    end
    let speed = speed + 1
  end
  let case = case + 1
end
let p0pwl[bitindex] = now
let p1pwl[bitindex] = now
let p2pwl[bitindex] = now
let s0pwl[bitindex] = now
let s1pwl[bitindex] = now
let p0pwl[bitindex + 1] = p0pwl[bitindex - 1]
let p1pwl[bitindex + 1] = p1pwl[bitindex - 1]
let p2pwl[bitindex + 1] = p2pwl[bitindex - 1]
let s0pwl[bitindex + 1] = s0pwl[bitindex - 1]
let s1pwl[bitindex + 1] = s1pwl[bitindex - 1]
alter @Vclk[pwl] = clkpwl
alter @Vp0[pwl] = p0pwl
alter @Vp1[pwl] = p1pwl
alter @Vp2[pwl] = p2pwl
alter @Vs0[pwl] = s0pwl
alter @Vs1[pwl] = s1pwl

* Steps of 40 ps between edges, where the counters sit still; the clock's corners
* and the cells' own edges set finer steps where they switch.
let stop = now
tran 5p $&stop 0 40p
wrdata divider.txt v(clk) v(pout) v(fb) v(p0) v(p1) v(p2) v(s0) v(s1)
.endc

.end
