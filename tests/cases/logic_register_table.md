# Register table for the logic bench's reader

## Registers

| Address | Name | Bits | Reset | Description |
|---|---|---|---|---|
| 0x00 | CTRL | 0 enable | 1 | |
| | | 1 start | 0 | reads 0 |
| | | 15:8 bias_wait | 50 | |
| 0x04 | DIVIDE | 4:0 N | 19 | |
| 0x08 | BAND | 10:8 calibrated band | 4 | read only |
| | | 2:0 manual band | 6 | |
| 0x0C | STATUS | 6:4 state | 0 | |
| 0x10 | COUNT | 5:0 | 0x2A | |

An unmapped address answers with PSLVERR.

## Blocks
