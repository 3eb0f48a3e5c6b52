# CI time, attempt 1: search starts, divider sweep, ring-fit windows

The last stop's CI run took 30.7 minutes and 165 CPU minutes, over the aim of 150.

We cut three benches without touching what they measure:

| Change | Effect, measured on one bench at one corner |
|---|---|
| Duty search starts 950 MHz in band 4 and 600 MHz five bands below where 950 MHz was found | ss: 7.6 to 4.5 search runs a sample, 6.0 to 4.7 CPU minutes, same duty figures |
| The model's divider sweep starts at 1.3 GHz, the divider bench's top speed, instead of 1 GHz | tt: 170 to 124 CPU seconds; the limit reads on a new grid (2.063 against 1.999 GHz at tt) |
| Ring-fit windows hold nine periods of the band below's bottom, each window whole four-period patterns | tt: 180 to 139 CPU seconds; tables within 0.05% |

Result: the next whole run, before the layouts, took 28.5 minutes and 151.1 CPU minutes. Still over by about 1 minute.
