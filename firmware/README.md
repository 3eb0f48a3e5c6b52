# Bring-up driver

`pll_bring_up(N, &report)` takes the PLL from any state to lock with the ring at N x 50 MHz (the output runs at half that) and tells what it saw. It is C11 with no dynamic memory and no library calls, so it builds for a bare-metal part as it is. It reaches the register block only through three functions that the platform provides:

| Function | What the platform does |
|---|---|
| `uint32_t pll_platform_read(uint32_t offset)` | one 32-bit APB read of the register at that offset |
| `void pll_platform_write(uint32_t offset, uint32_t value)` | one 32-bit APB write |
| `void pll_platform_wait(uint32_t reference_cycles)` | waits at least that many 50 MHz reference cycles |

Register offsets, fields and reset values are named in `pll.h` and agree with the register table of the datasheet.

## Bring-up sequence

| Step | Register access | What is checked | Return code on failure |
|---|---|---|---|
| Check N | none | N is 12 to 19 | `PLL_ERROR_DIVIDE_RANGE` (1) |
| Program N | write DIVIDE, read DIVIDE | N reads back | `PLL_ERROR_DIVIDE_READBACK` (2) |
| Clear lock lost | write 1 to STATUS bit 3 | | |
| Power up and search | read CTRL, write CTRL with enable and start, read CTRL | enable set, manual clear, bias wait and interrupt enable as before | `PLL_ERROR_CTRL_READBACK` (3) |
| Wait for lock | up to 256 times, wait 16 reference cycles and read STATUS | failed, then locked | `PLL_ERROR_SEARCH_FAILED` (4), `PLL_ERROR_NO_LOCK` (5), `PLL_ERROR_TIMEOUT` (6) |
| Read the result | read BAND, read COUNT | COUNT within one of 32 | `PLL_ERROR_COUNT` (7) |

The start bit restarts calibration from any state, so the same call serves a cold start and a change of N. Manual is cleared, so the band always comes from the search. The bias wait is left as CTRL holds it, which is 50 reference cycles (1 us) after reset.

The wait is bounded by a count of polls, never by a clock. Its 4096 reference cycles are more than twice the slowest outcome of the logic, so a failed calibration is always reported by the hardware before the driver gives up.

## Return codes

| Code | Name | Meaning |
|---|---|---|
| 0 | `PLL_OK` | locked; the report holds the calibrated band and COUNT |
| 1 | `PLL_ERROR_DIVIDE_RANGE` | N lies outside 12 to 19, and nothing was written |
| 2 | `PLL_ERROR_DIVIDE_READBACK` | DIVIDE read back other than written, and the PLL was not started |
| 3 | `PLL_ERROR_CTRL_READBACK` | CTRL read back other than written |
| 4 | `PLL_ERROR_SEARCH_FAILED` | STATUS failed with done low, because no band reaches the target at the window's edge |
| 5 | `PLL_ERROR_NO_LOCK` | STATUS failed with done high, because a band was kept but no lock followed in 32 windows |
| 6 | `PLL_ERROR_TIMEOUT` | neither lock nor failure after 256 polls, so the logic is stuck |
| 7 | `PLL_ERROR_COUNT` | locked, but COUNT is off 32 by two or more |

After the wait has begun, `report.status` and `report.state` hold the last STATUS read and `report.polls` the number of polls. The states are 0 off, 1 bias wait, 2 search, 3 acquire, 4 locked and 5 failed. `pll_result_name()` gives a short text for each code.

## Harness

We run the driver against `pll_ctrl` and the real-number model under Verilator. `make firmware` compiles `pll.c` alone with `gcc -std=c11 -Wall -Wextra -Werror -O2 -c` and links it into `build/firmware/harness`, built from `harness_top.sv` (the logic and the model) and `harness.cpp`, whose platform functions drive the APB and step simulated time. A run takes one parameter set and the cases named on its command line:

    build/firmware/harness +params=model/params/tt.txt n12 too_slow

Each case prints `case NAME PASS|FAIL detail` and the run ends with `summary cases=M failed=K`. A case that runs past 20000 reference cycles stops the run. The firmware bench, `python3 benches/firmware.py` or `signoff sim signoff/pll.toml firmware --corner tt`, builds the harness, checks with `nm` that the driver calls nothing but the three platform functions, runs every case and prints `failures` and `cases`.

| Case | Parameter sets | What must happen |
|---|---|---|
| `n12` to `n19` | tt, ss, ff | lock, with STATUS locked and done, BAND matching the band output, and 2 us later the ring within 0.2% of N x 50 MHz, vctrl inside the window, still locked and COUNT 32 |
| `too_slow` | tt, ss, ff | code 4 and state 5, with the ring scaled so that band 7 at the window's top reaches 80% of 800 MHz |
| `no_lock` | tt, ss, ff | code 5 and state 5, with the ring held 0.5% fast |
| `no_lock_longest_wait` | tt | the same with a bias wait of 255, the slowest failure, well inside the poll limit |
| `reset_values` | tt | every register reads the reset value of `pll.h` |
| `refuse_n11`, `refuse_n20`, `refuse_n44` | tt | code 1 with no bus access (44 is 0x2C, whose low five bits read 12) |
| `divide_pslverr` | tt | raw writes of 11 and 20 get PSLVERR and N still reads 15 |
| `divide_write_lost`, `ctrl_write_lost` | tt | a DIVIDE or CTRL write that the platform drops gives code 2 or 3 and leaves the PLL off |
| `count_off` | tt | with COUNT read as 28 in lock, code 7 |
| `poll_limit` | tt | with STATUS stuck in search, code 6 after exactly 256 reads |
