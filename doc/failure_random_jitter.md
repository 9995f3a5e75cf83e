# Random jitter over its limit

## Failure

Bench noise estimates 8.36 ps rms at 4 GHz at tt and 10.80 ps at ss against the specification's 5 ps (stretch 4), schematic, runs `build/noise_tt` and `build/noise_ss` (design note on the random jitter estimate). Of it the regulator gives 5.85 and 5.98 ps and the DAC 5.64 and 8.52 ps; the ring gives 1.45 and 2.10 ps white and 0.27 and 0.42 ps flicker, bias_gen 1.03 and 1.50 ps and the pump 0.76 and 1.19 ps.

## Cause

- The regulator's 2/3 tap, Rtop 20 kΩ and Rbottom 40 kΩ, puts 14.8 nV/√Hz of thermal noise on FB, which the loop takes to VREG times 1.5: about 90% of the regulator's 25 nV/√Hz at VREG from 100 kHz to 1 MHz, and 13 nV/√Hz at 10 MHz, past its 7.6 MHz bandwidth (per-device `.noise` of the run's regulator deck).
- VREF carries about 29 nV/√Hz at 100 kHz and 7.6 nV/√Hz at 10 MHz from the DAC's output network and units, which its 5.3 MHz filter and the regulator pass to VREG times 1.5.
- Kreg is 17.3 GHz/V at the 4 GHz point (band 5, low in the window), so 25 nV/√Hz on VREG is a white FM of about 1.2e-14 s²/s, 70 times the ring's own. The loop's 9.4 MHz bandwidth suppresses it only below its crossover, and the timing density left is flat up to about 9 MHz.

## Fix

Not made yet: the regulator and dac9 are shared by the range, window, supply and loop benches, and no design attempt has been recorded. The candidates, each to be judged by bench noise and by the rows those benches hold:

- A capacitor across Rtop (a feed-forward tap), so the tap's noise gain falls to 1 above its corner, or a tap of lower resistance.
- A lower VREF filter pole, within what the integral path's lag and the lock time allow.
- A lower Kreg at the 4 GHz point (the band plan), which scales both shares.
