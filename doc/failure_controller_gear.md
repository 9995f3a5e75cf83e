# The 1-LSB gear runs past the target

## Cause

- A code step reaches VREG only through the DAC filter and the regulator: about 40 reference cycles with the earlier blocks (DAC 74 ns, regulator 1.3 MHz closed loop), about 20 to 30 with the plan's (60 ns, 4 to 10 MHz). BB answers the frequency within a few cycles.
- A bang-bang integrator of step s with a loop latency of D cycles limit-cycles at about s·D. The gear at 1 LSB a cycle ran 25 to 50 LSB past the target before BB turned (model, tt, run folder `build/signoff/rivclk.sim.blocks/spec/blocks/tt` at commit 239d38c; the design note on the cold start has the figures), and the 1/8 gear of 32 cycles left about D/8 LSB.
- The coarse search ended at the middle of its 32-LSB step below the target, and a trial slower than the target by less than one count can still count 64: the code ended 0 to 63 LSB below the target, a bias of about 32 LSB.

## Fix

- Every step waits for the integral path. After the coarse search an approach steps 16, 8, 4, 2 and 1 LSB, each followed by a 32-cycle settle slot; the majority of BB over the slot's last 8 cycles decides the next step, with the pump on so that BB reads the sign of the frequency error. Up to four 1-LSB steps follow while the decision keeps its direction.
- The 1/8 gear runs 4 cycles (half an LSB), the 1/128 gear tracks, and lock detection runs in the 1/128 gear only.
- The coarse search ends 48 LSB above its result's step, which centres its error at ±32 LSB.
- The start slot went from 144 to 96 cycles and the coarse settle from 32 to 24 to fit 937 cycles at 187.5 MHz. The controller note has the sequence and cycle counts.
- Later, for lock time: a coarse search of three bits ending at ±48 LSB, an approach from 32 LSB, 28-cycle slots after steps of 8 LSB or less and a vote of the slot's last 4 BB bits. The design note on lock time has the runs.

## Results

| Run | Parameters | 187.5 MHz | 250 MHz | 281.25 MHz | 271.9 MHz |
|---|---|---|---|---|---|
| bench logic, earlier sequence | tt block runs at 239d38c | no LOCK | no LOCK | no LOCK | no LOCK |
| bench logic, approach | the same | no LOCK | no LOCK | no LOCK | no LOCK |
| bench logic, approach, what-if | the same with VBIAS and VREF starts 0.1 µs, DAC filter 60 ns, regulator 6 MHz | no LOCK | LOCK 4.58 µs | LOCK 4.42 µs | LOCK 3.86 µs |

All from the model around rivclk_ctrl (bench logic, `python3 -m benches.logic`, with `--parameters` for the what-if; no committed figure). With the parameters of the tt block runs, bias_gen's VBIAS reaches 63% of its rest only 1.42 µs after EN, and no reference locks whatever the sequence. The what-if, which stands for a bias_gen that settles within 0.5 µs and the plan's DAC and regulator, locks three of four references within 5 µs with little margin; 187.5 MHz, where the slots are longest in time but the cycles fewest, does not lock, and above_range ends in a rail instead of band 7 short. Neither is explained yet.

Bench blocks at tt on the present blocks stops before the model: ngspice `model_dac_step` ends with "Timestep too small", so there are no parameters of the new ring, regulator and DAC to run.

## Status

Closed in the model. With the DAC filter at 7.5 pF, the three-bit coarse search and 28-cycle slots after small steps (design note on the lock time), every reference locks from a cold reset within 4.66 µs at tt, ss and ff (bench blocks in the `signoff run` of a clean clone, model).

Those figures are the worst of 187.5, 250 and 281.25 MHz alone. Over the reference range the settle slots missed 5 µs at ss at 13 of 38 references; the approach is now a walk to turns of the bang-bang bit (design note on lock over the reference range).
