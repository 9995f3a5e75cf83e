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

## Fix tried, not yet adopted

Two slvt NMOS of 2 fins from XP and XN to the tail, gated by REF delayed through two minimum inverters, give both sides a path to the tail some 20 ps after the edge, so the cross-coupled pair finishes from whatever lead it has. In the same deck every output reached the rails by 300 ps and BB was clean at every delay and corner. The decision point moved earlier, between -2 and 0 ps at tt and ff and between -5 and -2 ps at ss (against 0 to +2 and +2 to +10 ps), so the sampler's offset had to be measured again with bench sampler before it goes in.

Bench sampler with the fix in the netlist (signoff sim at each corner, schematic; the present sampler's figures from the block runs of the README in brackets): offset -1.06 ps at tt (2.18), -1.59 ps at ss (4.65), -1.03 ps at ff (1.39); hysteresis under 0.001 ps (0.39 to 0.40); BB valid 34, 46 and 26 ps after REF (33, 45, 25); 0.56 to 0.67 uW (0.48 to 0.63). The fix so also meets the plan's 2 ps offset at ss. Those runs had no wire load on the two delay nodes; the branch now carries 0.15 fF times wires on each, not yet rerun.

The settling run of bench loop at ss with that sampler in its netlist (hand run from the deck of bench loop at ss) ran to 300 ns, past the 176.5 ns where the same deck with the present sampler stopped.

## Status

Open: listed in `signoff/pending` as plan_sampler_resolution. The fix waits on a branch of its own (sampler-hold) for bench loop's runs with it at every corner, which decide the lock rows.
