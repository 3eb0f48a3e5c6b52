# Pump overlap, attempt 1: reset straight from the NAND

The overlap of up and down in lock is the NAND, two delay inverters and the kit flip-flop's reset-to-Q. We removed the two inverters, so that the NAND drove both flip-flops' resets.

| Corner | Overlap before (ps) | Overlap after (ps) |
|---|---|---|
| tt | 403 | 350 |
| ss | 580 | 521 |

These are nominal schematic figures of the pump bench (runs build/q_tt and build/q_ss).

It failed under mismatch. In 3 of 10 samples at tt (pump bench, schematic) the flip-flops' outputs reached only about half the supply before the reset came, and the reset then ended before one flip-flop had cleared. That flip-flop stayed set, so dn stayed on and the bench found no overlapping pulses. The reset pulse must outlast the flip-flop's own reset, which the two inverters ensure. Only 13% of the overlap was in them anyway: the rest is the flip-flop's reset-to-Q, which a shorter overlap would have to attack with a flip-flop of our own.
