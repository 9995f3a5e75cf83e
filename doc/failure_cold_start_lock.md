# Cold start misses 5 µs at 187.5 MHz

From the real-number model around rivclk_ctrl, parameters from the schematic block runs of bench blocks at each corner (run folders in the design note on the model, sources at commit 919a637).

## First cause, fixed: bias start

With the earlier bias_gen (VBIAS 63% in 1.42 µs) no reference locked at tt: the band search ran on VFINE riding an unsettled VBIAS and picked a band too low. The new bias_gen reaches 63% in 0.136 µs at tt, 0.241 µs at ss and 0.074 µs at ff (`model_cold_start`), and VBIAS stands at 94 to 99% of its rest at tt when the band search starts. Every cold start now picks the band the transfer runs use.

## Lock times now

| Corner | 187.5 MHz | 250 MHz | 281.25 MHz |
|---|---|---|---|
| tt | 5.10 µs (957 cycles) | 4.08 µs | 3.97 µs |
| ss | no LOCK in 6 µs | 5.11 µs | no LOCK in 6 µs |
| ff | 4.76 µs (892 cycles) | 3.83 µs | 3.17 µs |

## Cause at tt: two trailing steps

At 187.5 MHz the approach starts at cycle 568 (code 208) and steps 16, 8, 4 down, 2 and 1 up, then two trailing 1-LSB steps up to 185; the 1/128 gear starts at cycle 828 and the first detection window locks at cycle 957. 937 cycles hold 568 + 6 × 32 + 4 + 128 = 892 and one trailing step.

- The step from 192 to 184 left VREF 0.6 LSB above its rest at the end of its 32-cycle slot (DAC filter 60.8 ns, 11.4 cycles; 32 cycles is 2.8 time constants). The target lies between 184 and 185, so the vote read fast and stepped 4 down; the trailing steps took it back.
- A 16-LSB step needs about 3.5 time constants (40 cycles at tt) to leave less than half an LSB.

## Cause at ss: the integral path against the slots

The DAC filter is 82 ns and the regulator closes at 3.5 to 4.2 MHz (bench regulator's figures at ss are 2.2 to 4.9 MHz): a code step takes about 120 ns to reach the ring, 23 cycles at 187.5 MHz and 34 at 281.25 MHz.

- At 281.25 MHz the end-code check leaves code 0 and the first coarse trial at 272 opens its count 24 cycles (85 ns) later: it counts slow on a VREG still rising, the search ends at 304 against a target of 229, and the approach (reach 31 LSB, four trailing steps) ends at 262. The 1/128 gear never gets the code inside the detection window.
- At 187.5 MHz the approach uses all four trailing steps and ends 4 LSB off; the 1/128 gear walks on past 6 µs.

## Attempts

Model runs on scratch copies of the RTL, parameters of the three runs above with band 4 at trim 1 (model only; none committed):

| Attempt | tt 187.5 / 250 / 281.25 MHz | ss | ff |
|---|---|---|---|
| as built | 5.10 / 4.08 / 3.97 µs | none / 5.11 / none | 4.76 / 3.83 / 3.17 µs |
| START_CYCLES 64 | 4.93 / 3.95 / 3.86 µs | 5.78 / 5.11 / none (with TRAIL_LIMIT 7) | 4.59 / 3.70 / 3.06 µs |
| TRAIL_LIMIT 7 | 5.10 / 4.08 / 3.97 µs | 5.96 / 5.23 / none | 4.76 / 3.83 / 3.17 µs |
| VOTE_CYCLES 4 | 5.10 / 4.08 / 3.97 µs | none / 5.11 / none | 4.76 / 3.83 / 3.17 µs |

- A shorter start slot passes tt with 11 cycles to spare but starts the band search before bias_gen has settled at ss (0.43 µs to 5 mV; 64 cycles is 0.34 µs at 187.5 MHz), and does nothing for ss.
- More trailing steps let ss lock at 187.5 MHz, past 5 µs.
- A later vote changes no decision: the votes are unanimous, the error is the code's lag, not BB's noise.

## What would fix it

- A settle slot in time, not in cycles: the slot after a step of s LSB about τ·ln(2s), τ the integral path's time constant, with the first coarse trial after a long jump given the same. At 281.25 MHz the cycles are there (1,406 in 5 µs); at 187.5 MHz the budget holds 937.
- A faster integral path: the DAC filter at ss (82 ns) and the regulator at ss (3.5 MHz in the model's parameters) set the slots. The plan's 60 ns and 4 to 10 MHz would bring ss near tt.

## Status

Closed in the model by the changes of the design note on the lock time (DAC filter 7.5 pF, three-bit coarse search, 28-cycle slots after small steps, wider pump trim): lock_time_us 4.66 at tt, ss and ff, and every reference locks (bench blocks in the `signoff run` of a clean clone, model). The figures above are the runs before those changes.

Those figures are the worst of 187.5, 250 and 281.25 MHz alone. Over the reference range the settle slots missed 5 µs at ss at 13 of 38 references; the approach is now a walk to turns of the bang-bang bit (design note on lock over the reference range).
