# Sampler time offset at the slow corner

The sense amplifier decides a few picoseconds after the REF edge crosses mid-rail, because the precharge devices hold the pair's drains until REF is near the rail. We cancel most of that delay in the DIV path: DIV goes through two lvt inverters, and the pair compares the buffered DIV with its complement, which cross about one and a half gate delays after DIV.

| Corner | Offset (ps) | Hysteresis (ps) | BB valid (ps) |
|---|---|---|---|
| tt | 1.42 | 0.00 | 31.8 |
| ss | 3.91 | 0.00 | 42.7 |
| ff | 0.49 | 0.41 | 24.3 |

Bench sampler (decks sampler_coarse and sampler_fine), schematic, nominal devices, 0.4 ps resolution. The target of 2 ps is missed at ss.

- Cause: the slvt sense amplifier slows more from tt to ss than the lvt inverters that compensate it, so the cancellation tracks only partly. With slvt inverters of one fin the tt offset was 2.0 ps and the ss fine sweep missed the flip.
- We also found and fixed a state memory of about 4 ps: the SR latch loaded OUTN and OUTP by the held state. OUTN and OUTP now drive the grounded device of each NAND stack.
- Next: size the compensation from the ss and ff benches together (mixed slvt and lvt inverters), or trade the tt offset for a centred spread of about plus and minus 1.7 ps. Mismatch was not run.
- Trap integration stalls ("timestep too small") in this cell with steps above 2 ps when the input pair switches after a decision. The bench uses a 2 ps maximum step, and gear integration runs clean.

## Status

Met. The hold devices added against a half-decided amplifier (design note on the half-decided sampler) moved the decision point: bench sampler gives -0.04, 0.27 and -0.02 ps at tt, ss and ff (schematic, run folders `build/signoff/sampler_C`).
