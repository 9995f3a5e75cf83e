# Model against the transistor run at ss

Row model_agreement asks the real-number model to follow the transistor run's phase error within 20% rms. It does at tt (3.3%) and misses at ss (33.6%): the transistor loop takes the 380 ps step to 3 ps in 10 cycles, the model to 61 ps.

## Runs

Bench loop at ss (signoff sim, schematic, run folder `build/signoff/loop_ss`): band 6, code 37, trim 0 from the table, VREG 0.476 V, start offset -656 ppm. Per reference cycle, read 20 ps before each REF fall:

| Cycle | 0 | 1 | 2 | 3 | 4 | 6 | 8 | 10 |
|---|---|---|---|---|---|---|---|---|
| transistor error (ps) | 380 | 348 | 279 | 212 | 153 | 73 | 27 | 3 |
| model error (ps) | 382 | 352 | 309 | 264 | 220 | 148 | 96 | 61 |
| transistor VFINE (mV) | 341.3 | 336.4 | 331.2 | 331.4 | 332.8 | 336.1 | 338.2 | 339.4 |
| model VFINE (mV) | 340.7 | 335.1 | 332.9 | 332.5 | 332.9 | 334.6 | 336.3 | 337.6 |

VREG holds within 10 µV over the transistor run, so the difference lies in the proportional path. From the transistor run's ring edges, its frequency moves 7.65 GHz/V with VFINE; the preset's own ring fit gives Kf 7.17 GHz/V at this point, while the model's Kf for band 6 (interpolated between the measured bands 4 and 7, then scaled with the band's frequency at VREG) is 6.19 GHz/V.

## Cause

- The bench turns the pump on before the controller has left reset, and rivclk_ctrl's TRIM reads 1 in reset. At ss the table gives trim 0, so the first cycle and a half of the step run at trim 1 (30.4 against 23.3 µA); the settling run shows TRIM moving to 0 at 14.3 ns, the third REF fall.
- The model's Kf at band 6 is 14% under the ring's.

Model runs by hand from the transistor run's start (the bench's parameters, one thing changed at a time):

| Model | model_error_pct |
|---|---|
| as the bench runs it (trim 0, Kf 6.19 GHz/V at the point) | 33.5% |
| trim 1 throughout | 12.2% |
| Kf of the preset's fit | 21.4% |
| both | 5.7% |

Trim 1 throughout is not what the transistor run does, so the pump's share at trim 0 under short pulses is not yet settled either. The same two causes fit ff, where the table's trim is 3: the transistor run starts at trim 1 and settles slower than the model.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | the transistor run holds TRIM0 and TRIM1 at the table's trim, as it holds BAND, instead of taking them from the controller; Kf measured at every band instead of bands 0, 4 and 7 | hand runs of bench loop_cost at ss and ff, with the model comparison added to that bench for the run (`signoff sim`, schematic, run folders `build/signoff/attempt_C` of a branch): 19.6% at ss, 2.9% at ff. The transistor run at ss now goes 380, 362, 311, 249 ps over its first cycles (348, 279, 212 before), and at ff faster than before (318, 245, 185) |

Attempt 1 is not in the design: Kf at every band moves the model's rows in bench blocks, which have not been run with it, and 19.6% leaves little margin at ss.

Attempt 2, in the design: the transistor run of twelve cycles from lock, two with the reference on the divided edges and then a quarter-period step of the reference, the comparison over the ten cycles after the step, and the model started from the offset and first error of the cycles before it (design review, J15). In the clean-clone `.ci/run` of commit 276589d (bench loop, schematic against the model) it scores 1.8%, 16.8% and 4.1% at tt, ss and ff.

Attempt 3, in the design: rivclk_ctrl's TRIM reads the table's trim for its reset band in reset, and the loop bench's wrapper resets at the preset band, so the transistor run's pump runs at the table's trim from its first cycle with nothing held by the bench; the model's Kf is measured at every band, in benches blocks and loop alike. In the clean-clone `.ci/run` of commit 9a1e6a7 (bench loop, schematic against the model) the row scores 1.8%, 13.3% and 5.5% at tt, ss and ff.

## Status

Met at every corner (row model_agreement), with both causes of the first miss removed.
