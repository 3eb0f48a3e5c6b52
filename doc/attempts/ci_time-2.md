# CI time, attempt 2: the loop bench's band, and the duty bench's fallback

The drawn blocks add a second run of the prescaler bench (`signoff/prescaler.toml`, about 3 CPU minutes), the divide2 bench and DRC, LVS and extraction, about 4 minutes in all.

| Change | Effect |
|---|---|
| The loop bench chooses its band by probes of the transistor ring at mid-window and measures that band's table alone, instead of all eight | tt: 9.6 to 8.0 CPU minutes, same band and preset |
| The duty bench's transient fallback for the operating point cut from 10 us to 300 ns | one ff sample: 11.1 minutes to 37 s, same duty cycle |

Result: 28.6 minutes and 152.3 CPU minutes with the drawn blocks but before the duty cut, then 30.1 minutes and 161.9 CPU minutes after it. The two runs differ more than the cut: the whole job's CPU time moves by several minutes from run to run under full load (the loop bench read 33.8 minutes in the second against 25.6 in the first, from the runs' file times). The loop, model and duty benches take half of the total; a further cut needs the model bench's fit (ring table, divider sweep and start-up deck, 6.5 to 9 minutes a corner) to be shared or made shorter, which we have not done.
