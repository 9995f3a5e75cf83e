# Window moved out of the band plan by the regulator's input offset

Bench window (20 fixed seeds, 10 mV rms of threshold on every device of bias_gen, dac9, regulator, ring and buffer; schematic) on the blocks with the threshold-over-resistor reference, the ladder DAC and the constant-gm regulator: the range rows hold at every corner, the band-overlap row does not, and the window top comes within 60 mV of VDD. Every seed now has a working window (82 to 100 mV wide); none is pinned at VDD.

## Cause

- VREG is 1.5 VREF, so every offset at the regulator's inputs reaches VREG half as large again. The input pair (Nmfb, Nmref) and the mirror loads (Nmload1, Nmload2) carry 10 mV each, whatever their 32 and 16 fins.
- The window's middle spreads 26.0 mV rms over the seeds at tt (run build/signoff/window_tt), against a band step of about 24% in frequency.
- A window that sits high loses overlap twice: the ring's frequency flattens with VREG, so each band spans a smaller share, and at ss the top codes run into the pass device's dropout (seed 8 at ss: 82 mV of window, 38 mV under VDD).

Seed 8 at tt, one group of offsets at a time (copies of the bench's operating-point decks, schematic, build/scratch/trace; not committed). Window middle against 511.8 mV without mismatch:

| Offsets kept | Shift of the window's middle |
|---|---|
| all | +83.7 mV |
| regulator, all devices | +69.2 mV |
| regulator input pair (Nmfb -20.9 mV, Nmref +15.6 mV) | +54.3 mV |
| regulator mirror loads (Nmload1 +5.4 mV, Nmload2 -13.1 mV) | +16.1 mV |
| dac9, all devices | +19.4 mV |
| dac9 REF sense device Nsense (-18.7 mV) | +17.9 mV |
| bias_gen, all devices | -4.3 mV |
| bias_gen reference (Nsense, Npx, Npr) | -3.8 mV |

The regulator decides the row, its input pair first; the DAC's REF sense device comes second; the bias reference hardly counts.

## Fix

Not in the blocks yet. The window's spread has to shrink (a regulator gain nearer 1, or an offset the calibration absorbs), or the bands' overlap has to cover it.
