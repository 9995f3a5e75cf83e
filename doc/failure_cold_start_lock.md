# Cold start does not lock in the model

From the real-number model around rivclk_ctrl at tt (bench blocks, run folder `build/signoff/rivclk.sim.blocks/spec/blocks/tt`, parameters from the schematic block runs). None of 187.5, 250 and 281.25 MHz reaches LOCK within 6 µs of a cold reset.

## Cause

- **Bias start.** bias_gen's VBIAS reaches 63% of its rest 1.42 µs after EN (schematic, `model_cold_start`); the model gives 1.51 µs, and 99% at 5.19 µs. The start slot of 144 cycles ends at 0.53 to 0.80 µs, with VBIAS at 18 to 31% of its rest. VFINE rides on VBIAS, and Kf/f_mid is about 1/V, so the band search counts the ring 15 to 25% fast and picks a band too low. For the searches to count within half a count (0.8%), VFINE must be within about 8 mV of its rest: VBIAS within about 2%, some four time constants, before the band search.
- **1-LSB gear against the integral path's latency.** A code step reaches VREG through the DAC filter (74 ns) and the regulator (1.3 MHz closed loop at tt, against the plan's 4 to 10 MHz): about 40 reference cycles. At 1 LSB a cycle the gear runs on until BB turns, 25 to 50 LSB past the target; the 1/8 gear (32 cycles) and the 1/128 gear (1.5 to 2.2 LSB/µs) leave the rest. Preset at the exact code at 250 MHz, the loop ends 15 to 20 LSB off with a static phase error and no LOCK within 3.4 µs. With VBIAS's and VREF's starts set to 0.1 µs and VBIAS's decap to 10 pF in the parameters (a what-if, parameters of the tt run with the stand-in controller), the band search picks a band that reaches the target and the coarse search lands within about one count (272 against 271 at 187.5 MHz, 400 against 364 at 281.25 MHz), and still no reference locks within 10 µs: the 1-LSB gear took the code from 272 to 219 at 187.5 MHz.

## What would fix it

- bias_gen settling to 2% before the band search, or a start slot long enough for it (at 1.42 µs the lock time would pass 5 µs whatever the slot).
- A coarse gear no faster than the integral path can follow: about 1 LSB per 40 cycles at today's regulator, or a faster regulator (the plan's 4 to 10 MHz), or a gear that waits for the code to take effect before it reads BB. This is the controller's sequence; it is not changed here.

## Status

Open. The rows lock_time and bandwidth_low (3.86 MHz at 187.5 MHz, where the transfer runs with BB held at one sign) wait on it; bench logic lists its nine cases that need LOCK as misses.
