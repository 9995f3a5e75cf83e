# Bandwidth and peaking under the loop's own noise

## Failure

With the model carrying the chip's noise and the tracking step at 1/1024 LSB after LOCK, the jitter transfer over the sigma sweep misses `bandwidth_low` at every corner and `peaking` at ff (model, `make model-sweep` on the sources of commit 1136a23, model parameters from the bench blocks runs `build/blocks_C` of commit 23b8f35, noise sizes from bench noise's runs of commit 7ea3633; recorded in `tests/cases/noise_sweep.txt`):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| least first −3 dB | at least 5 MHz | **4.40 MHz** (190 MHz, band 4, trim 1) | **4.39 MHz** (187.5 MHz, band 5, trim 1) | **3.94 MHz** (268.75 MHz, band 4, trim 1; jackknife scatter 4.7 MHz) |
| greatest last −3 dB | at most 15 MHz | 12.52 MHz | 9.50 MHz | 13.23 MHz |
| greatest peaking | at most 2 dB | 1.77 dB | 1.29 dB | **2.11 dB** (227.3 MHz, band 2, trim 3; scatter 0.69 dB) |
| sigma at the sampler, chip's own noise | | 3.7 to 4.7 ps | 4.9 to 5.6 ps | 2.5 to 3.3 ps |

Noisy cold starts meet `lock_time` in the same runs: 4.39, 4.81 and 4.09 µs worst with noise, none of 60, 53 and 60 starts over 5 µs; 4.38, 4.95 and 4.09 µs without.

## Cause

- With the fine step the integral zero sits at 0.1 to 0.3 MHz at the chip's sigma, so above 1 MHz the transfer is the proportional path's alone. Its crossover, Kf·Icp·Rp/(2π·16), scales with the output frequency within a band. At the bottom of a band at 3.0 to 3.2 GHz it is 4.6 MHz (tt, band 4, trim 1), 4.7 to 4.9 MHz (ss, bands 5 and 6) and 5.7 MHz (ff, band 1, trim 3), from the model parameters above.
- The transfer holds near 0 dB at low frequency, sags toward −3 dB at a few MHz and rises again before it rolls off. We take the sag to be VBIAS's source resistance, which adds to Rp below its decap's corner, and the rise the ripple pole's peaking; this is not traced. Where the sag reaches −3 dB the first −3 dB point falls to the sag, and its estimate scatters widely under noise (ff, 268.75 MHz: 3.94 MHz with 4.7 MHz of jackknife scatter, where the last −3 dB point is 12.5 MHz).
- The 1/128-LSB step gave the low-frequency gain that hid the sag in the noiseless transfer, but peaks 5 to 6 dB at the chip's sigma (design review, fourth review, K1).
- The pump's trim shares are 0.76, 1, 1.64 and 1.81 against trim 1. Their steps are too coarse and uneven to hold a band's crossover between its bottom at ss and its top at ff: the least first −3 dB and the greatest last −3 dB of the sweep stand 3.0 to 3.4 times apart, against the limits' 3.

## Attempts

All are model runs on the parameters and noise sizes above, at the chip's own noise and 3 ps of injected reference jitter, over every band's reference ends.

1. **Tracking at 1/128 LSB** (the controller before the fine step; `make model-sweep` at commit b06fa22 with the budget's provisional noise sizes, parameters of the clean-clone run of 0ecaace): least first −3 dB 3.19, 2.41 and 4.38 MHz, peaking 5.10, 6.18 and 5.82 dB (tt, ss, ff). Not kept.
2. **Pump current 15% higher** (pump_up_a and pump_down_a scaled in the parameter file, as a larger bias ratio would give; scratch runs of 1136a23): least first −3 dB 4.45 MHz at ss (187.5 MHz, band 5) and 4.45 MHz at ff (187.5 MHz, band 1), peaking at most 1.20 and 1.93 dB. The sag at the bottom of those bands stays under −3 dB. Not kept.
3. **Trim table one step up in bands 3, 4 and 6** (trim 2 in bands 3 and 4, trim 1 in bands 5 and 6; RTL table changed in a scratch copy): ss unchanged at 4.39 MHz (band 5 keeps trim 1, since band 5 at tt reaches 12.2 MHz with it), and at ff band 4 at 281.25 MHz reaches a last −3 dB of 20.2 MHz, over the 15 MHz limit. Not kept.

## Fix

Not made. The rows stand in `signoff/pending` with the figures above. The levers left are in the analog path and need the benches of the pump and the loop:

- a VBIAS decap large enough, or a source resistance low enough, that the proportional gain is flat from the integral zero to the crossover, so the transfer falls once;
- trim shares in a geometric ladder of about 1.3 a step, with a table that holds the crossover near 6 to 9 MHz at every band's ends at every corner;
- a larger estimate (more seeds or longer records) where the first −3 dB point's scatter exceeds a megahertz.
