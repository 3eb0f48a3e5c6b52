# CI time, attempt 4: power-down's operating point, leaner ring, ring_temperature, model fit and start-up benches

The run recorded before this attempt took 75.4 minutes and 368.1 CPU minutes; 30 of them were the power_down bench at ff running to its time-out in ngspice's transient fallback, and the landing run of that commit took 49.0 minutes.

| Change | Effect |
|---|---|
| vhold_gen's pd pull and a long Rnull; the power_down bench holds vctrl with a source and shunts floating nodes with 1 TOhm | power_down at ff finds its operating point: 2.6 minutes in the run below, against its 30-minute time-out |
| ring bench: each point from its own operating point, measured after 8 ns over two windows of four periods, a run as long as ten periods of the slowest point so far | 106 k to 39 k time points at tt; 24.4 to 11.7 bench minutes over the three corners in the run below |
| ring_temperature bench: the same, with two windows of two periods, in place of one stepped run per band | 127 k to 58 k time points at tt; 26.5 to 14.5 bench minutes |
| model fit: the ring table settles point by point (8 to 20 ns), steps at 50 a cycle of 1.2 times the band below's top; the divider sweep stops at the first wrong segment, with a 25 ps step | 27 to 30% fewer time points in the fit; lone runs 18.0 / 15.5 / 20.1 to 14.0 / 11.8 / 18.1 fit CPU minutes at tt / ss / ff |
| startup bench: steps up to 250 ps, and no ring voltage saved | 2 to 20% fewer iterations by corner |

Tried and not kept: a 25 ps run for the lock window's delays with its flags on 50 ps steps moved the late threshold at ss from 1280 to 1382 ps; a 100 ps step in the divider bench moved fb's edges 25 to 60 ps; no safe cut was found in the pump bench, whose seven operating points each need gmin stepping.

Result: 52.4 minutes and 335.8 CPU minutes for the `.ci/run` recorded in the README, run beside the README's main job, which raised the load to 9 to 10 on 8 cores; the duty, pump and divider benches, which did not change, read 25 to 35% above the run before. The spec check took 45.3 minutes, the faults check 3.2. The aims of 30 minutes and 150 CPU minutes are still missed: the loop, model and duty benches take 206 of the 343 bench minutes, and the loop and model benches at ff (27 and 26 minutes) run on the critical path once the 90 duty samples have gone before them. A second run on the final commit of the stop, with no other job beside it, took 52.7 minutes and 363.8 CPU minutes.
