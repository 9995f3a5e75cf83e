# Ring Kf over bands and corners

One fixed band-to-trim table cannot hold Kf·Icp·Rp within ±40% of 0.65 GHz in every band at every corner.

## What we saw

Bench ring, schematic, Kf at VREG 0.51 V, VFINE 0.35 V ±50 mV, with the proposed table (bands 0 to 3 trim 3, band 4 trim 1, bands 5 to 7 trim 0) and Icp·Rp of bench pump (0.153, 0.148, 0.162 V at trim 1):

| Corner | Kf·Icp·Rp, bands 0 to 7 (GHz) | Bands that reach 3.0 to 4.5 GHz |
|---|---|---|
| tt | 0.20 0.30 0.44 0.65 0.65 0.72 1.06 1.51 | 3, 4, 5 |
| ss | 0.13 0.20 0.29 0.45 0.46 0.53 0.82 1.24 | 4, 5, 6 |
| ff | 0.33 0.47 0.68 **0.98** **0.93** 0.98 1.35 1.81 | 1, 2, 3, 4 |

## Cause

- Kf/f is about 1/V in every band and corner: the triode device couples its capacitor over a share of the swing that VFINE sets. Kf of one band therefore follows that band's frequency, which is twice as high at ff as at ss.
- Across bands at one VREG, Kf goes as f squared, since the fine capacitor is a smaller share of a larger load. Over the eight bands that is about 15:1 against the trim's 2:1.
- A cheap change of the fine device does not flatten it. On bench ring's deck, band 4 at VREG 0.51 V, Kf/f at tt, ss, ff was 0.98, 1.01, 0.94 /V for slvt at 20 nm, 0.94, 0.98, 0.89 for lvt and 0.98, 0.99, 0.96 for slvt at 40 nm (an earlier sizing with 36-fin drivers; runs not kept). The spread over corners is the band's frequency spread.

## Options not yet tried

- A fine capacitor that switches with the band, so that it stays a fixed share of the load.
- A trim table of more steps, or one set from the counted frequency as well as the band.
