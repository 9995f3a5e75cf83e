# Loop preset off its target at ss

The first loop bench took the DAC code for the preset's VREG from the straight line between the VREG of codes 0 and 511, and ran the ring bench only at the VREG it aimed for. At ss the ring in the loop then ran about 1.5% fast, the proportional path held a static error of about -250 ps on transistors, and the transistor run missed its correction rule (row lock_corners).

## Cause

- The DAC and regulator are not straight from code 0 to 511. At ss (schematic, before the regulator redesign) the straight line gave code 273 for VREG 0.5898 V, while operating points give that VREG at code 242: 31 codes, about 6 mV, 1.5 to 1.7% at Kreg near 12 GHz/V.
- The ring bench feeds VREG from a source behind a small resistance, so its VREG node sits below the source by the ring's current times that resistance. A preset read from the source voltage is off by that drop too.
- The integral path at 1/128 LSB a cycle needs thousands of cycles to take out such an error, so neither run showed the loop as the chip would run it.

## Fix

- The code is bracketed by operating points of the slow part (bias, DAC, regulator, with the ring's measured mean current as its load) and narrowed between the nearest codes on either side, at most six operating points.
- The ring bench then runs at that operating point's VREG and VFINE, its source raised until its VREG node lies within 0.3 mV of the operating point's; the target VREG moves by the fitted Kreg until the ring runs within 0.2% of 4 GHz.
- The same ring run gives the transistor run its starting state (see the note on the loop start) and anchors the settling run's behavioural oscillator.

| Corner | Band, code | Ring at the preset | Run |
|---|---|---|---|
| tt | 4, 141 | 3.9991 GHz, -0.022% | bench loop_cost, before the regulator redesign |
| tt | 4, 148 | 4.0006 GHz, +0.016% | bench loop, after the regulator redesign |
| ss | 5, 242 (line: 273) | 4.0008 GHz, +0.020% | the bench's preset by hand with the ss corner's header, before the regulator redesign |
