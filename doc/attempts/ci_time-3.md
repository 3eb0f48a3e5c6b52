# CI time, attempt 3: the planted filter fault, the duty search, the loop's probes

The landing run before this stop did not finish within CI's two hours. Its spec check took 5125 s and its faults check 1900 s, most of that the planted `filter_resistor` fault, which reran the whole model bench at tt after every other bench had ended.

| Change | Effect, measured on one bench at one corner |
|---|---|
| The `filter_resistor` fault aims at row `filter_resistor` of a new filter bench, an AC fit of the loop filter alone, instead of `bandwidth_typical` of the model bench | the faults check loses a model bench at tt, 17.5 CPU minutes in a lone run; the filter bench takes seconds |
| The duty bench's search steps by the equal-ratio bands and starts 600 MHz three bands below where it found 950 MHz | nominal decks: 7, 8 and 7 search runs at tt, ss and ff became 6, 5 and 5, same duty cycles |
| The loop bench's band probes settle for 20 ns from the DC solution instead of 60 ns | five probe runs of 100 ns became 60 ns each, about 2 of the bench's 18 CPU minutes at tt |

Two changes of this stop cost time: the model's ring table settles each vctrl step for 20 ns instead of 15, since the longer fine diodes settle slower at ff and -40 C (about 50 CPU seconds a corner), and the new filter bench.

Lone runs at tt before the cuts, on this machine (CPU minutes): duty 21.5 (31 decks), pump 18.6 (11 decks), loop 18.2, model 17.5 (fit 14.0, of which the ring table 5.6, divider sweep 3.7 and start-up deck 3.2; noise budget 4.2), ring 7.2, divider 6.8, lock_window 4.0.

Result: 43.6 minutes and 269.3 CPU minutes with vhold_gen's string clamped to vss, then 75.4 minutes and 368.1 CPU minutes for the recorded run, in which the power_down bench at ff, with those clamps gone, ran to its 30-minute time-out in ngspice's transient fallback for the operating point, and the README's main job ran beside it.
