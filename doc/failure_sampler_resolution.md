# Sampler left half decided by a late divided edge

At lock the divided edge arrives within a few ps of the reference edge, inside the sense amplifier's regeneration. We found the amplifier's outputs left between the rails for nanoseconds after such an edge, and at ss BB itself near mid-rail when the controller reads it.

## Runs

Deck: bb_sampler alone with ideal REF and DIV edges of 20 ps, DIV rising a set time after REF, 2 ps step limit, chgtol 0.1 fC; OUTN and OUTP read 300 ps after the REF edge, BB 1.9 ns after it, just before the REF falling edge (two cycles; schematic, hand runs, not a bench).

| DIV after REF | tt OUTN / OUTP / BB | ss OUTN / OUTP / BB | ff OUTN / OUTP / BB |
|---|---|---|---|
| 0 ps | 0.00 / 0.70 / 0.70 | 0.00 / 0.66 / 0.66 | 0.00 / 0.73 / 0.73 |
| +2 ps | **0.65 / 0.28** / 0.70 | 0.00 / 0.66 / 0.66 | 0.72 / **0.24** / 0.00 |
| +5 ps | 0.70 / 0.11 / 0.00 | **0.65 / 0.18 / 0.66** | 0.73 / 0.06 / 0.00 |
| +10 ps | 0.70 / -0.01 / 0.00 | 0.66 / 0.05 / 0.00, **0.39** in the second cycle | 0.74 / -0.04 / 0.00 |

- At ss with DIV 5 ps late the amplifier leans to "DIV low" but BB reads high; with DIV 10 ps late BB sits at 0.39 V in the second cycle, 1.9 ns after the edge, where the controller's register samples it.
- In the ss settling run of bench loop the outputs sat at 0.54 and 0.32 V 1.7 ns after an edge with DIV 9 ps late, where ngspice stopped (design note on the loop time step).

## Cause

Once DIV turns during regeneration, the side that was pulling down loses its path to the tail through the input pair, and the other side's cross-coupled device is held nearly off by the low output. The latch then moves on subthreshold current, slowest at ss and 125 °C.

## Fix

Two slvt NMOS of 2 fins from XP and XN to the tail, gated by REF delayed through two minimum lvt inverters, give both sides a path to the tail some 20 ps after the edge, so the cross-coupled pair finishes from whatever lead it has. In the deck above every output reached the rails by 300 ps and BB was clean at every delay and corner. The decision point moved earlier, so the offset was measured again.

Bench sampler with the fix, 0.15 fF times wires on each delay node (signoff sim at each corner, schematic, run folders `build/signoff/sampler_C`; the sampler before the fix from the block runs of the README in brackets):

| Corner | Offset (ps) | Hysteresis (ps) | BB valid (ps) | Power (µW) |
|---|---|---|---|---|
| tt | -0.04 (2.18) | 0.00 (0.39) | 33.9 (33) | 0.60 (0.48) |
| ss | 0.27 (4.65) | 0.00 (0.40) | 45.9 (45) | 0.61 |
| ff | -0.02 (1.39) | -0.01 (0.40) | 25.9 (25) | 0.71 (0.63) |

The fix also meets the plan's 2 ps offset at ss (design note on the sampler time offset). The hand runs without the wire load gave -1.06, -1.59 and -1.03 ps: the wire load delays the hold devices and moves the decision point back.

## Status

Adopted in `analog/bb_sampler.sp`. What it does to the loop's settling runs is in the design note on the loop time step.
