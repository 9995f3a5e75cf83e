# Quadrature buffer mismatch

The first cut of the quadrature buffer meets its delay target (36.4 ps at ss, under 40 ps) but spends most of the random spacing budget on its own. The architecture allows 0.9 ps rms of random spacing error for ring and buffers together.

## What we ran

- Buffer bench deck at 4.5 GHz, tt, schematic, with ideal-timed VREG-powered drivers and 10 mV rms delvtrand on every buffer device, seeds 0 to 9 (buffer only, ring without mismatch).
- One device at a time shifted by 10 mV, CK0 delay read on rising and falling edges (tt, schematic).

| Run | Result |
|---|---|
| 10 seeds, 1:2:1 averaging | spacing 87.3 to 93.4 deg (limit 86 to 94 deg for ring and buffers) |
| 10 seeds, single centre input instead of the average | spacing 87.9 to 92.1 deg |
| one device at 10 mV, sum of squares over the CK0 chain | 0.59 ps rising, 0.52 ps falling |

So each output edge moves about 0.55 ps rms and a spacing about 0.8 ps rms, close to the whole 0.9 ps budget before the ring adds its share.

## Cause

- The delay shift per device is roughly its stage delay times the relative current change, and the offset is 10 mV per instance whatever its fin count. All three stages add about equally (averaging stage 0.45 ps, middle stage 0.28 ps, output stage 0.25 ps).
- The averaging stage interpolates between edges 27.8 ps apart at 4.5 GHz, so a few percent of current imbalance between its inverters moves the averaged edge by a fraction of a picosecond. The rvt PMOS and the NMOS gates at VREG have little overdrive, which makes this worse. It still removes most of the ring's own node error, which is why it stays in.

## Fixes to try

- Cross-couple the complementary middle nodes (mid0 with mid2, mid1 with mid3) with small inverter pairs, which averages each pair's error. The eight devices can come from the seven ring dummies, if the divider tap moves to an averaged internal node with dummy gates on the other three.
- Fewer, faster stages into the 20 fF load, since the error scales with total delay.
- Judge the result in the quadrature bench with the ring, over 20 seeds, which has not been run yet.
