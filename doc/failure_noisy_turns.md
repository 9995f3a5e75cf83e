# A misread near the crossing ended a walk off target

## Cause

- A walk at 1 or 1/8 LSB a cycle counted a turn at every change of BB. With noise at the sampler, BB can misread for a cycle or two near the crossing, which counts two turns together; the walk then ends at its third turn with a midpoint off target, up to about 3.3 LSB in the 1/8-LSB walk, and tracking at 1/128 LSB a cycle takes several hundred cycles to walk it back (design review, fourth review, K4).

## Fix

- A turn counts only where BB has held its new value for TURN_HOLD_CYCLES (4), at the code where that run began, so the midpoint stays that of the last two real turns. The controller note gives the reason for four.
- `tests/rtl/sequencer_tb.sv` walks both gears with flips of one and two cycles and checks the midpoint of the held turns against its hand-worked value.

## Results

Noisy cold starts in the model with seeded noise (the model of the noise sources' branch at its commit 1f7e3a9, with its provisional noise sizes: 2 ps rms at the sampler), 39 references over 187.5 to 281.25 MHz and 4 seeds each, 156 starts a point, parameter files of the CI run of 0ecaace:

| Reference jitter injected | controller before (699bac7): worst, over 5 µs | with the turn hold (eadb7e6): worst, over 5 µs |
|---|---|---|
| ss, 1.5 ps | 5.67 µs, 3 | 4.77 µs, 0 |
| ss, 2 ps | 5.48 µs, 1 | 4.77 µs, 0 |
| ss, 3 ps | 5.47 µs, 5 | 4.78 µs, 0 |
| tt, 1.5 / 2 / 3 ps | 5.06, 5.06, 5.10 µs; 1, 1, 2 | 4.30, 4.30, 4.31 µs; 0 |
| ff, 1.5 / 2 / 3 ps | 4.24, 4.49, 4.57 µs; 0 | 4.20, 4.20, 4.22 µs; 0 |

These runs are not part of bench blocks: this branch's model is noiseless.
