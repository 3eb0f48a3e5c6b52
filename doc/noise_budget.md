# Noise budget

The model bench ends with an estimate of the loop's random jitter, integrated from 10 kHz to 20 MHz at every lock point of its corner. ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an estimate built from .noise at fixed bias points and from the ring's impulse sensitivity function (ISF) measured with charge kicks. None of it is a measured random jitter, and the jitter of a noiseless transient is never read as one. The code is in `noise/`, and `noise/budget.py` holds the equations.

## Results

With the band bias filtered at 8 kHz, the bias chain that set the old ring's noise (108.7 ps at tt, the DAC's unit diode XM9 its largest source) gives about 1.6 ps, and the band filters' own resistors about 1.1 ps. The unfiltered fine path came next: with its diodes at L = 0.5 it gave 8.3 of 10.8 ps at tt, almost all of it flicker in XM113, the NMOS diode that makes vfn and is copied 1:4 into the stages' fine NMOS. With the fine diodes four times as long (XM111 and XM112 60/2, XM113 12/2) the jitter meets the specification's 10 ps at every corner, and the stretch's 7 ps at ff; the ring's stages are now the largest source. On res_high_po the worst point at ss moved to the top of band 1, where the fine gain is larger, and the stretch no longer holds there. Each figure below comes from the model bench's noise budget at its corner, on the schematic, in the CI run recorded in the README.

| Figure | tt | ss | ff |
|---|---|---|---|
| Worst lock point | N = 12, band 1, 1.138 V | N = 12, band 1, 1.205 V | N = 13, band 1, 1.373 V |
| Jitter at the worst point, 10 kHz to 20 MHz (ps rms) | 7.39 | 8.04 | 6.48 |
| of which the ring's stages | 5.69 | 6.13 | 4.82 |
| the fine path | 3.71 | 3.93 | 3.68 |
| the pump | 1.82 | 2.18 | 1.36 |
| the band chain | 1.63 | 1.82 | 1.31 |
| the band filters' resistors | 1.13 | 1.33 | 0.88 |
| the loop filter's resistor | 0.98 | 1.05 | 0.85 |
| the feedback divider, bound | 0.48 | 0.80 | 0.38 |
| divide2 and clock_buffer, bound | 0.03 | 0.04 | 0.02 |
| Jitter at the best lock point (ps rms) | 4.51 | 4.21 | 4.70 |
| Free ring L(1 MHz) (dBc/Hz; carrier 600, 600, 650 MHz) | -96.8 | -97.8 | -96.0 |
| stages, band chain, band filters, fine path | -98.4, -115.9, -115.7, -102.2 | -99.4, -118.8, -118.0, -103.1 | -98.0, -114.5, -114.8, -100.6 |
| Free ring L(10 MHz) (dBc/Hz) | -119.1 | -119.2 | -119.2 |
| stages, band chain, band filters, fine path | -121.0, -160.1, -155.7, -123.6 | -120.9, -162.0, -158.0, -124.1 | -121.7, -158.9, -154.8, -122.9 |
| XM113 alone at 1 MHz, with its flicker share | -105.6, 60% | -107.3, 46% | -103.0, 76% |
| Gains of vbp, vbn, fsum, vfn (GHz/V) | -1.130, 1.774, -0.532, 0.490 | -0.943, 1.144, -0.411, 0.346 | -1.268, 2.119, -0.793, 0.742 |
| CPU time of the budget (minutes) | 3.15 | 3.51 | 3.59 |

Before the band filter, `make noise-before` (ring_vco of commit 543bb5c at tt) gives 113.55 ps at N = 12, band 0, 0.981 V: the bias chain 113.36, the stages 6.05, and L(1 MHz) -72.3 dBc/Hz (stages -97.9), L(10 MHz) -97.0 (stages -120.7), XM9 alone -76.5 dBc/Hz with 74% flicker. With the band filter and the fine diodes at L = 0.5 (model bench runs of the bench alone) the worst points gave 10.79 ps at tt and 11.47 ps at ff, the fine path 8.3 and 9.5 ps of it.

`doc/plots/noise_ring.png` shows the free ring by source at the worst point at tt, and `doc/plots/noise_output.png` the output by source with the loop and the jitter as the integration's upper end rises. `make plots` draws them from a model bench run left in `build/`, which keeps its small tables as `noise_points.txt`, `noise_ring.txt` and `noise_output.txt`.

## Sources

We split the output's timing noise into eight sources. The ring's own noise reaches the output through 1/(1 + L), and the sources on the reference side through L/(1 + L), with L(s) from `model/loop.py` at each lock point's Icp, Kvco and N, PFD delay included. The output's own edges add directly.

| Source | How it is simulated | Shaping |
|---|---|---|
| ring_stages | .noise of the current into stage node x1 at 24 points of the running cycle, with the three stage nodes held at those voltages, combined with the ISF | 1/(1 + L) |
| band_chain | .noise of the sum of K_i v(gate_i) with the ring held still, from the reference unit, the band DAC, its mirrors and bias_gen | 1/(1 + L) |
| band_filter | the same output, from the band filters' resistors XR5 and XR6 | 1/(1 + L) |
| fine_path | the same output, from the fine V-to-I's followers, switches and resistors and the diodes on fsum and vfn | 1/(1 + L) |
| pump | .noise of the pump's output current with up and dn both on, at the lock point's vctrl, gated by the PFD's overlap | L/(1 + L) |
| resistor | the loop filter resistor's 4kTR, by hand | L/(1 + L) |
| divider | a bound on a feedback edge's jitter from kT/C at the prescaler's and counters' nodes | L/(1 + L) |
| buffers | the same bound on an output edge through divide2 and clock_buffer | none |

The model bench prints the jitter of each source at the worst lock point, and the free ring's L at 1 MHz and 10 MHz in all and for each of the ring's four sources.

## The ring

A kick of charge q at phase theta of the cycle moves every later edge by h(theta) q. We measure h in one transient of 20 kicks of 4 fC on x1, four periods apart, each a 20 ps pulse against the stage's 0.4 ns edge and under 2% of the node's q_max. Each kick's shift is read from lines fitted to the six edge sequences of x1, x2 and x3 before and after it, leaving out the first period after the kick. The three stages are alike, so x2 and x3 see the same h shifted by a third of a cycle, and their noise adds three times stage 1's share. Half the kick gave the same h within 0.02% in rms at N = 12, tt; single points moved by up to 11%, except where h falls steeply through the falling edge of x1.

With dx/dt = h(theta) i(t) for the excess time x, the stage noise combines as in Hajimiri and Lee's treatment of cyclostationary noise. The white part gives S_y = mean over the cycle of h^2 S_i(theta). Each device's flicker follows its bias over the cycle, so only the cycle's mean of h sqrt(S_i) passes, and S_y = 3 (mean of h sqrt(S_i(theta)))^2, device by device.

The stages take their current through four starving gates. The band path runs from the reference unit (XM3 over XR1 and the constant-gm copy XM40) into the diode `sum`, through the equal-ratio DAC into `rawn` and its copy `rawp`, and through a filter of about 1 MOhm and 20 pF onto `vbn` and `vbp`. In lock hold is low and the bypass switches XM41 and XM42 are off, so the filters are in, and every deck of the budget ties hold low. The fine path runs from vctrl through the degenerated followers into the diode `fsum` and its copy `vfn`, with no filter. The gates are named in one list, `GATES` in `noise/ring.py`, each with the current that moves it by about 3 mV, the sign its gain must have and its path, so a ring with other gates needs only another list.

The bias chain's deck holds the stage nodes still and writes the ring's frequency noise directly, through noiseless VCVS in series, as the sum of K_i v(gate_i). Each K_i comes from a DC current into one gate at a time: the frequency shifts from the running ring, and the gate moves from operating points of the held ring that .noise sees. The steps are solved together, because a step into fsum moves vfn too through XM112. This makes the product right for any current into the gates whatever the two rings' impedances are. The band gates settle through 1 MOhm onto 20 pF in about 20 us, far longer than any run, so each step goes in before the operating point. The cycle deck runs one short transient of the ring alone and one with each gate's current, in one ngspice process. A gain against its gate's sign stops the budget.

As a check at tt, at the lock point N = 12 in band 1 (vctrl 1.313 V), the four gains with the gates' moves against vctrl give 187.7 MHz/V, where the running ring at vctrl 1.303 and 1.323 V gives 187.3 MHz/V. Windows from 12 and from 20 ns after the start gave the same gains within 0.6%. On the ring before the band filter, at N = 12 in band 0, the same check gave 213.8 against 212.3 MHz/V, with the gain on vbp at -1.65 GHz/V. The earlier steps of 1 uA inside one transient, with 8 ns to settle, had read it as -1.45 GHz/V.

The fine path holds every device on a drain-source or resistor path from a fine gate to a supply, and the band filter the resistors with an end on a band gate, both found in the netlist. Every other device of the chain, bias_gen's among them, counts in the band chain.

The kit builds the xhigh_po body as a behavioural resistor, which is silent in .noise. noise/ puts a thermal copy across each such body in the cells it reads, a plain resistor of the body's value at the operating point read by a noiseless VCCS of gain 1/R, which adds 4kT/R. The ring's chain now holds none: the band filters' XR5 and XR6, the fine path's XR10 to XR17, the reference unit's XR1 and bias_gen's XR1 and XR2 are all res_high_po, a head and a body of plain model resistors, which ngspice makes noisy itself; their two parts add up under the resistor's name. ngspice 45 writes each copy's noise once more in a column ending in `_thermal`, which the split by device reads as a part of the copy and not as a device of its own.

## The pump and the filter

The pump's currents reach the filter only while the PFD's reset overlaps them, for pfd_reset_s of the model's fit in every 20 ns. The white part of its output noise is weighted by that duty and the flicker by its square. A mean current i reads as a timing error i / (Icp fref). The filter resistor's 4kTR in series with C1 becomes the current 4kTR |jwC1 / (1 + jwRC1)|^2 into vctrl, taken the same way.

## The dividers and the buffer

One short transient runs the prescaler, both counters, divide2 and clock_buffer from a ring-like clock at the lowest N. Every node that drives a gate and crosses its mid-swing between the clock edge that starts an edge and that edge adds kT/C over its slew squared. C counts the netlist's capacitors and the gates on the node but no junction, so the figure bounds the thermal jitter from above. Parallel branches that switch in the same window are counted too.

## Lock points and cost

To keep the budget's CPU time down, each band's lowest and highest vctrl are measured and the points between them interpolated, log-linear in vctrl for every source. The ISF is measured at the measured points of lowest and highest ring frequency, and h f0 is interpolated in f0 between them. At tt its rms moved by 4% between bands 2 and 4 at N = 19. The pump is measured at every lock point's vctrl. The bench prints which points were measured and which interpolated.

## Running the budget alone

`python3 -m noise.replay OUT --run RUN` runs the budget again on the header and cells of a finished model bench run and its `params.txt`, without the fit, and prints the same figures and tables into OUT. With `--before` it puts ring_vco of 543bb5c, the ring before the band filter, in place of the run's, with that ring's ports and its two gates vbp and vbn. `make noise-before` does this with the old ring's committed `model/params/tt.txt` and draws `doc/plots/noise_ring_before.png`.

## Conventions

Timing jitter in seconds is the same at the ring and at the divided output. Phase noise is printed as L(f) = S_phi(f)/2 in dBc/Hz at the ring's carrier N x 50 MHz, and the plots of the output use 2 pi times the output frequency.
