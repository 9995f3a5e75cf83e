# Lock window held to the code before the approach's last load

With the ring's 21.5% band steps and band 5 at trim 1, the model's cold start at 187.5 MHz at ss raised LOCK at 5.10 µs, against the specification's 5 µs. The references beside it (187.6 to 200 MHz) locked at 4.0 to 4.7 µs.

## Cause

- The lock detector takes the window's first code in the window's first cycle. Detection is enabled as the 1/8-LSB walk ends, one cycle before the walk's midpoint reaches the integer code, so the first code is the walk's last code (133), not the midpoint (135 and 136 with the dither).
- The window then holds until the dither first reaches 136, three codes from 133, and starts again. At 187.5 MHz that came 111 cycles into the window (a debug print in a scratch copy of lock_detect), and the second window ended at 5.085 µs.
- Whether and when the dither reaches the third code depends on the fraction, so the late start came at one reference only. It was there before too: with trim 0 in band 5 the same cold start locked at 4.80 µs after a restart 43 cycles in.

## Fix

The detector takes the window's first code again in the window's second cycle (`rtl/lock_detect.sv`). The lock detector's Icarus test passes unchanged.

| Run (model, bench blocks parameters of commit 96a1aae, 38 references a corner) | tt | ss | ff |
|---|---|---|---|
| before, trim 1 in band 5 | | 5.10 µs at 187.5 MHz | |
| after | 4.21 µs | 4.53 µs | 4.09 µs |

The `hop_edge` case of bench logic also had to change with the band steps: with bands that overlap by about half a band, the band search keeps band b−1 for a reference 1.8% above band b's bottom, and a 2% hop could no longer rail the code. The case now locks 1% above the lowest reference the search gives band b and hops 1.5% below band b's code-0 end (design note on the model, logic bench).
