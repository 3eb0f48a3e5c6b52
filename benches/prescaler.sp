Prescaler and compensator, both moduli, input swept upward

* supplies: only Vdd feeds the prescaler and its compensator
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

* modulus control as the swallow counter's flip-flop would drive it
Vmc mcsrc 0 pwl(0 0 1n 0)
Xmc mcsrc 0 0 vaux vaux mc sky130_fd_sc_hd__buf_1

Xcomp iref vddp vdd 0 compensator
Xdut clk mc out vddp vdd 0 prescaler45

* clock inputs of the two counters
Xload1 out 0 0 vaux vaux load1 sky130_fd_sc_hd__clkbuf_1
Xload2 out 0 0 vaux vaux load2 sky130_fd_sc_hd__clkbuf_2
Cload1 load1 0 10f
Cload2 load2 0 14f

.options method=trap klu
.save v(clk) v(out) v(mc) v(vddp) i(Vdd)

.control
set wr_singlescale
set wr_vecnames

* sweep plan in Hz, with 950 MHz for the supply current
* The schematic first fails at 2.0 to 2.3 GHz over the corners, so the plan ends
* at 2.4 GHz. Each modulus runs 25 cycles, which hold at least four whole output
* periods when dividing by 5, so two are left to judge after the two skipped.
compose freqs values 0.6e9 0.7e9 0.8e9 0.9e9 0.95e9 1.0e9 1.1e9 1.2e9 1.3e9 1.4e9 1.5e9 1.6e9 1.7e9 1.8e9 1.9e9 2.0e9 2.1e9 2.2e9 2.3e9 2.4e9
let cycles = 25
let settle = 40e-9
let edge = 50e-12
let vsupply = @Vdd[dc]

* The compensator starts from its idle operating point, so the first
* frequency runs for 40 ns before the sweep proper; vddp has settled to a
* millivolt well before the 950 MHz step.
let nfreq = length(freqs)
let lead = floor(settle * freqs[0])
let total = lead + 2 * cycles * nfreq
let clkpwl = vector(8 * total)
let mcpwl = vector(8 * nfreq + 4)
let now = 0
let index = 0
let segment = 0
let mcpwl[0] = 0
let mcpwl[1] = 0
let mcindex = 2
while segment < 2 * nfreq + 1
  if segment eq 0
    let period = 1 / freqs[0]
    let count = lead
    let level = 0
  else
    let period = 1 / freqs[floor((segment - 1) / 2)]
    let count = cycles
    let level = vsupply * (segment - 1 - 2 * floor((segment - 1) / 2))
    let mcpwl[mcindex] = now
    let mcpwl[mcindex + 1] = mcpwl[mcindex - 1]
    let mcpwl[mcindex + 2] = now + edge
    let mcpwl[mcindex + 3] = level
    let mcindex = mcindex + 4
  end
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
  let segment = segment + 1
end
let mcpwl[mcindex] = now + 1e-9
let mcpwl[mcindex + 1] = mcpwl[mcindex - 1]
alter @Vclk[pwl] = clkpwl
alter @Vmc[pwl] = mcpwl

let stop = now
* 16 ps is 30 steps a cycle at 2.1 GHz, where the verdict falls
tran 4p $&stop 0 16p
wrdata prescaler.txt v(clk) v(out) v(mc) v(vddp) i(Vdd)
.endc

.end
