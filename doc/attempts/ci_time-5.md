# CI time, attempt 5: the duty search, the pump's down-current runs, KLU, the lock window's repeats and the model's second divider sweep

The run recorded before this attempt took 52.4 minutes and 335.8 CPU minutes, and a second whole run on the final commit of that stop 52.7 and 363.8 (README, Run times).

## Where the time went

We ran each bench that this attempt could change once at its costliest corner, alone, on the 8-core machine beside other work (load 3 to 11), and read ngspice's iteration and time-point counts (`rusage`) run by run. CPU minutes are the user and system time of `signoff sim` for the one bench at the one corner.

| Bench, corner | CPU min | Where it goes |
|---|---|---|
| duty, ff, nominal and 30 samples | 16.0 | 166 search runs, 5.4 a deck; each has its own operating point by gmin stepping (1.2 s at ff) and a transient; the final runs, at 100 steps a cycle after 10 ns, take about half |
| model, ff | 19.0 | fit 13.7 (ring table 5.8, start-up deck 3.7, divider sweeps at N = 13 and 19 2.6, vhold deck 1.2), noise budget 5.1 |
| pump, tt, nominal and 10 samples | 9.8 | seven operating points a deck by gmin or source stepping, 69% of the time at ff; three of them only give down currents that no row reads |
| lock_window, tt | 2.7 | 52 reference cycles at 25 ps |
| ring, ff | 3.0 | 24 runs of about 1650 time points; 20% of the iterations find the 24 operating points |
| ring_temperature, ff | 4.3 | 48 runs, as in the ring bench |
| startup, ss and ss at -40 C | 3.3 | the 1.3 us after pd's release, with the ring running |
| prescaler, tt | 1.2 | one sweep of 840 ns at 16 ps |
| power_down, ff | 1.7 | the two copies' operating point |

## Changes

Each change was run before and after at the bench's costliest corner. Where a line says paired, the two runs were made at the same time, so that both saw the same load.

| Change | CPU, before and after | Figures, before and after |
|---|---|---|
| duty: KLU; only the five written vectors saved; the search's short runs settle 3 ns instead of 6 (the ring runs within 0.15% of its final frequency after 2 ns at ff and ss); a run may be the final one whenever the measured gain should land it within about 1%, and the gain measured at 950 MHz carries over to 600 MHz | ff, paired: 16.0 to 11.0 min; 166 to 128 search runs | duty_cycle 49.722 to 49.713%; duty_cycle_mismatch, 3 sigma of 30, 49.540 to 49.878 to 49.528 to 49.883% |
| pump: the three runs for the down currents at the window's bottom, middle and top dropped | tt, paired: 9.8 to 8.3 min; with the saved vectors below, 11.9 to 9.4 min in a second paired run on a busier machine | every figure the same; idn_low_ua, idn_mid_ua, idn_high_ua and mismatch_pct are no longer printed |
| pump and prescaler: only the vectors that the deck reads or writes saved | ff (pump), tt (prescaler), paired: 1.61 to 1.47 and 1.17 to 1.04 min | the same |
| model: the divider swept at N = 19 alone | ff, paired: 19.0 to 17.5 min, of which the divider 157 to 89 s and the start-up deck 222 to 195 s with a KLU that was not kept (below), so about 18.4 min for this change | the same, every printed figure; N = 13 and N = 19 were correct to the same step at every corner (2.228, 1.910 and 2.406 GHz at tt, ss and ff) |
| lock_window: each offset once, and 0.3 ns twice for the false flags, in 40 reference cycles instead of 52; the second pass over 0.6 to 3 ns had given the same flags | tt, with KLU below, paired: 2.74 to 1.93 min | the same at tt, ss and ff: 1074 / 1026, 1280 / 1220, 771 / 729 ps, no false flag |
| KLU in the ring, ring_temperature, lock_window and prescaler decks | ff, ff, tt, tt, paired: 2.68 to 2.33, 4.32 to 3.66, 2.20 to 1.80 and 1.17 to 1.09 min | the same |

The duty figure of a sample depends on where its final run lands within the search's 1.5% and on the ring's phase against the prescaler's four-cycle load at the start of the judged window. At ff, final runs at the nominal level and 1 and 2 mV either side of it gave 49.713 to 49.731% at 950 MHz and 49.780 to 49.809% at 600 MHz, so a spread of about 0.02 points, and each sample moved by at most 0.026 points between the two searches.

## Tried and not kept

- startup: KLU, 15% less CPU time at ss and -40 C, where the settling moved from 629.3 to 629.2 ns. At tt it moved from 629.9 to 629.7 ns, and the model bench, which fits its bias delay on this deck, then read a lock time one reference cycle shorter (6.50 to 6.48 us; 5.04 to 4.96 us at N = 18). The deck now says why it keeps the default solver.
- duty: final runs settling 6 ns instead of 10. At ff the nominal figures moved by 0.003 points, within the spread above, but at ss and 600 MHz the mean over five levels 2 mV apart moved from 49.941 to 49.931% (49.927% at 3 ns), against a spread of 0.007 points there. It would have saved about a fifth of the final runs.
- ring: steps of a 65th of the last period measured, where that is coarser than the fixed 20 or 12 ps, so at least 50 a cycle at a point up to 1.3 times faster than the last. It saved about 8% at ff and left ring_low, ring_high and band_overlap there as they were, but at ss ring_high moved from 1249.7 to 1249.5 MHz and band_overlap from 30.73 to 30.66%, and points inside the bands moved by up to 0.09%, more than the 0.06% between the bench's own two windows.
- pump: the down current at the window's top from the spur run's first point, for one match figure. The worst mismatch sample's spur moved from -75.99 to -75.97 dBc.
- ring_temperature: the ring bench's step rule above. It saved 3% at ff and moved the margin from 253.92 to 255.37 mV.
- pump with KLU, and the pump without its DC copy: the lock run at ff started from another operating point and read a lock offset of 18.4 and 21.0 ps against -3.2 ps (doc/failures.md). The deck now says why it keeps both.
- pump with noopiter: the same figures and no less CPU time (118 against 111 s at ff).
- power_down with KLU: no operating point at ff.
- ring with spice3 gmin stepping (`gminsteps=10`): half the iterations of each operating point, about 9% of the bench, but the points moved by up to 0.02% with the other operating point. Not pursued.

Left alone because the figures would move by design: the divider sweep's 8% grid, the lock window's 25 ps step (attempt 4), the noise budget's sweep from 1 kHz to 1 GHz, which the plots show, and its settling times. At ss 20 of the 31 duty searches spend one run at 950 MHz in band 4, which tops out near 918 MHz there, before moving to band 5; stepping the band as soon as the level lands near the window's top would save about a tenth of the bench at ss, but could move a sample at tt from band 4 to 5.

## Estimate of the whole run

The table scales each bench's minutes in the README's recorded run by the change measured at its costliest corner, and keeps the others.

| Bench | Recorded run (min) | Factor | Estimate (min) |
|---|---|---|---|
| loop | 69.4 | 1 | 69.4 |
| model | 69.3 | 0.94 | 65.1 |
| duty | 67.4 | 0.69 | 46.2 |
| pump | 31.1 | 0.79 | 24.6 |
| divider | 28.3 | 1 | 28.3 |
| lock_window | 15.2 | 0.71 | 10.8 |
| ring_temperature | 14.5 | 0.87 | 12.6 |
| startup | 14.4 | 1 | 14.4 |
| ring | 11.7 | 0.87 | 10.2 |
| power_down | 6.0 | 1 | 6.0 |
| flow | 5.1 | 1 | 5.1 |
| prescaler | 4.7 | 0.83 | 3.9 |
| vhold, firmware, logic, filter | 5.8 | 1 | 5.8 |
| Total | 343 | | 302 |

Scaled by the same 302 / 343, with the prescaler configuration's prescaler runs, the whole run should take about 295 to 320 CPU minutes (from the two recorded runs' 335.8 and 363.8) and, at the same packing on 8 cores, about 46 minutes, against the aims of 150 and 30. The loop, model, duty and divider benches still take 209 of the 302 bench minutes, the loop and model benches at ff still run last, and on 2 cores the run would still need about 2.5 hours. A whole CI run on the final commit gives the measured result below.

## Measured

The whole `.ci/run` on the commit 'README and datasheet: pump_swap fault, vhold at the crossings; pending: pump's four operating points', alone on the 8-core machine, took 48.8 minutes and 239.9 CPU minutes (README, Run times), against the estimate of 46 minutes and 295 to 320 CPU minutes. The benches of the spec check took 205 minutes of ngspice in all, against the estimate's 302 on the old measure, and the check itself 26.9 minutes. The faults check took 18.6 minutes, against 3.2 before: the planted fault pump_swap, which came with row loop_correction in the same issue, reruns the loop bench at all three corners, 40.5 minutes of ngspice. The aims of 30 minutes and 150 CPU minutes are still missed, so `own:ci_time` stays in `signoff/pending`.
