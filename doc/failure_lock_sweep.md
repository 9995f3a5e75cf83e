# Lock over the reference range at ss

Row lock_time asks for lock within 5 µs at every reference from 187.5 to 281.25 MHz. Taken at three references it read 4.66 µs at every corner, but cold starts at 2.5 MHz steps at ss missed at 13 of 38 references, and two had no LOCK after 10 µs (design review, J11).

## Runs

All runs below are the model around the controller RTL, cold starts from reset at 187.5 to 280 MHz in 2.5 MHz steps (38 references, 10 µs records), with the parameter files of bench blocks from the clean-clone `.ci/run` of commit 03a6343 (schematic block runs). Each controller is the RTL of this note's fix with the parameters in the row changed on rivclk_ctrl. The last row at ss takes the parameter file of a bench blocks run at ss of commit a5cdb3e (Kf measured at every band); its sweep in that run found 5.00 µs at 189.47 MHz, a reference 0.5 MHz above a band change.

| Controller | ss | tt | ff |
|---|---|---|---|
| landed: settle slots of 28 and 32 cycles, 4-bit votes, halving steps, up to 4 trailing steps | 13 of 38 over 5 µs, 237.5 and 252.5 MHz not locked | | |
| walks to two turns, 1-LSB midpoint from turns 2 and 3, 1/8-LSB midpoint from turns 1 and 2; hold 32, three coarse trials, END_SETTLE 8 | all lock, worst 6.20 µs, 20 over | | |
| 1/8-LSB midpoint from turns 2 and 3 | worst 5.08 µs, 3 over | | |
| top bit of the coarse search from the band search, hold 16 | worst 4.64 µs | | |
| END_SETTLE_CYCLES 56 | worst 5.02 µs (190 MHz), 1 over | 4.37 µs | 4.26 µs |
| a hold of 16 or 32 cycles after the 1-LSB midpoint, 1/8-LSB midpoint from turns 1 and 2 | worst 5.23 µs | 4.19 / 4.31 µs | 4.11 / 4.24 µs |
| COARSE_SETTLE_CYCLES 16 | worst 4.98 µs | 4.11 µs | 3.92 µs |
| START_CYCLES 80, BAND_SETTLE_CYCLES 4, hold 12 | worst 4.86 µs (190 MHz) | 4.19 µs | 4.01 µs |
| the same with DETECT_CYCLES 96 | worst 4.71 µs | 4.02 µs | 3.84 µs |
| **a first turn 64 or more walking cycles late counts** (the design), 49 references with 11 near the band changes at ss | **worst 4.70 µs (192.5 MHz)** | **4.19 µs** | **4.07 µs** |

## Cause

- Each approach step waited a settle slot of 28 or 32 cycles and the last 4 BB bits decided the next. At ss the integral path's lag (DAC filter 41 ns, regulator 3.6 to 4.5 MHz, proportional crossover) is 20 to 35 cycles, so a vote read the step before it only in part. At 190 MHz the steps went 400, 432, 416, 408, 412, 414 against a final code of 410.
- The first slot after the pump turns on reads the phase capture, not the frequency. At 205 MHz BB read 0 for the whole first slot with the code 10 LSB high, the first step went 32 LSB the wrong way, and the halving steps could not come back: tracking started 7 LSB off, which the 1/128-LSB gear walks in about 900 cycles.
- With walks in place of slots, the first turn of each walk carries what came before it: the pump-on capture and the step to the coarse search's end code for the 1-LSB walk, the 1-LSB walk's last swing for the 1/8-LSB walk. The midpoint of the 1-LSB walk's first two turns lay up to 7.4 LSB from the final code at ss, that of the second and third 0.62 LSB rms.
- The end-code check at 56 cycles keeps bands that 8 cycles stepped down, which puts some references near a band's bottom code (190 MHz in band 5 at code 25 at ss). The coarse search ends at code 80 there, so the first walk is long (58 LSB at 189.47 MHz), and a walk that clips at code 0 leaves its midpoint off.

## Fix

- The approach walks at 1 LSB a cycle and then 1/8 LSB a cycle, each to its third turn of BB, and loads the midpoint of the second and third turns. The midpoint is the target whatever the lag, so nothing is timed in cycles from the regulator's bandwidth, and the code steps back by exactly the rate times the lag (design review, J13).
- A first turn that comes 64 or more walking cycles after the hold counts: the transients are over by then, and skipping it would cost two lags on exactly the references whose walk is already long. Its midpoint is then within about 2.3 LSB, which the 1/8-LSB walk takes back.
- The band search gives the coarse search its top bit, which saves a trial of 62 cycles; the start slot and the band settle were cut to pay for the end-code check's 56 cycles (design review, J16).
- We keep the detector's 128-cycle window of the plan: a 96-cycle window would gain 0.15 µs at ss.

Bench blocks' sweep over the range, with its band-change references, has the design's figures at every corner (README, results).

## Faults the controller's tests found in the new sequence

- The 1/8-LSB walk missed its limit exit when a turn fell on the limit's cycle, and walked on toward a rail (`tests/rtl/sequencer_tb.sv`, a preset with GEAR_MEDIUM_LIMIT 40 and BB turning on cycle 40). The exit now waits for the next cycle without a turn, two cycles at most, and the loop bench's settling run counts them.
- A LOCK on the same edge as a second rail still ended in CAL_FAIL, since the sequencer read the flag that LOCK clears one edge late. The rail now reads LOCK too.
- On a rail's band search, BAND showed the band search's last band for one cycle before its first trial. The chosen band stays on the lines for that cycle.
