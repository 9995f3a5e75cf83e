# Loop settling run: the 1-LSB gear leaves the code at the far end of its swing

With the controller's own tracking in the settling run (preset mode: band and code by register, then the gears 1, 1/8 and 1/128 LSB a cycle and the lock detector), the loop does not lock at tt, although the preset puts the ring within 0.02% of 4 GHz.

## What the run shows

Bench loop at tt, settling run (behavioural oscillator and divider fitted to the ring bench, every other block on transistors, controller RTL in d_cosim), after the current blocks with the redesigned regulator:

| Cycles after the step | Phase error | BB | Code |
|---|---|---|---|
| 0 to 10 | 385 to 62 ps, the proportional path alone | 0 | 148 (preset) |
| 11 to 19 | 49 to 0 ps | 0 | 149 to 157, 1 LSB a cycle |
| 19 to 50 | 0 to -24 to 0 ps | 1 | 157 down to 125, 1 LSB a cycle |
| 51 | +2 ps, first sign change after the gear's 16 cycles | 0 | 125, gear 1/8 LSB |
| 83 | +188 ps | 0 | 130, gear 1/128 LSB |
| 270 to 300 | +128 ps, spread 4.7 ps | 0 | 130 to 131 |

- The 1-LSB gear (about 600 ppm a cycle at this Kreg) slews much faster than the proportional path settles, so the code swings about ±16 LSB around its right value.
- The gear ends on BB's first sign change after its 16 cycles. BB changes sign when the phase error crosses zero, which is where the code sits at the far end of its swing, here 23 LSB below the preset (about 1.4%).
- The 1/8-LSB gear moves at most 4 LSB in its 32 cycles, and the 1/128-LSB gear then needs about 128 cycles a LSB. The proportional path holds the remaining frequency error as a static phase error of +128 ps, BB stays 0, and the lock detector never sees its two sign changes: LOCK stays low.

ss and ff show the same (bench loop, settling run):

| Corner | Preset code | Code range, end | Median error, last 32 cycles | Sign changes, last 128 |
|---|---|---|---|---|
| tt | 148 | 125 to 157, 131 | +126 ps | 0 |
| ss | 246 | 215 to 251, 221 | +139 ps | 0 |
| ff | 96 | 73 to 105, 79 | +182 ps | 0 |

## Where the fix belongs

The gear rule of the controller's sequencer, not the bench. A gear that ends where the code turns (between its two last extremes) rather than at a phase zero crossing, or a first gear slow enough for the proportional path to follow, would leave the code near its right value. The real-number model should show the same swing; its stand-in controller has gear rules of its own.

## Under the approach

The controller now steps by settle slots (controller note, sequence; the design note on the controller's gear). The settling run lasts 527 cycles: preset mode's latest LOCK, 484 cycles after the wrapper's start slot (three settle slots, four trailing slots, the 1/8 gear, two detection windows), the reset synchroniser and the start slot before it, LOCK's register, and the 32 cycles LOCK must hold. The bench's tests tie these counts to the controller's parameters.

Bench loop at tt, ss and ff on the new blocks (schematic; behavioural oscillator and divider in the settling run), from the part of each settling run before it stopped:

| Corner | Band, code | Phase error, end of the first slot | Vote, step | After |
|---|---|---|---|---|
| tt | 4, 277 (trim 1, the table before band 4 took trim 2) | +11 ps, BB 0 | up 2 LSB at cycle 44 | +3 ps at cycle 56; stop at 57 |
| ss | 6, 37 | +1 to +3 ps, BB 1 from cycle 16 | (stopped at cycle 40) | |
| ff | 2, 349 | +8 ps, BB 0 | up 2 LSB at cycle 44 | -23 ps at cycle 76, 1 LSB down at 76 and at 108, +1 ps at 124; stop at 128 |

- The approach does what the gear did not: the code stays within 2 LSB of the preset and the phase error comes within a few picoseconds of zero, against the old gear's 18 to 23 codes and +126 to +182 ps.
- At ss BB reads 1 while the divided edge lags the reference edge by 1 to 3 ps: the sampler's offset, inside the median limit of 20 ps.
- No run has yet reached the lock detector: each stopped with "timestep too small" just after a reference edge that met the divided edge within 3 ps (the note on loop timestep stops, near lock). locked is not measured at any corner.

## Status

Open. The gear fault is fixed in the controller as far as the runs go; whether LOCK rises and holds awaits a settling run that gets past the sampler's balanced decisions.
