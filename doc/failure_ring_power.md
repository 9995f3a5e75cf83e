# Ring power and the band plan

The first ring drew 0.088 mW at 4 GHz at tt against the plan's 0.5 mW, so its thermal phase noise alone would have taken most of the jitter budget. We scaled it to its budget and reset the bands on the new VREG window (0.46 to 0.56 V).

## Cause

- The first cut was sized for speed with the fewest fins: drivers of 4 fins at minimum length. The fixed loads on each ring node (1 fF of wire and the quadrature buffer's three fins of each kind) were then about half of the top band's load.
- A ring's current at a given VREG is set by its devices, not by its load: at VREG 0.51 V the scaled ring draws 0.85 to 1.0 mA in every band at tt. The power at 4 GHz therefore follows the load of the band that reaches 4 GHz there.

## Fix

- Drivers, cross-coupled pair, triode fine devices and all capacitors scaled together, to 29 driver fins at twice minimum length. Twice minimum length now fits: with the fixed loads weighing less, the top band reaches 5.8 GHz at ss at VREG 0.516 V against the 4.95 GHz it needs.
- The cross-coupled pair went from half to three quarters of the driver. Its gate capacitance does not switch with the band, so it sets the top band's speed without a capacitor of its own.
- The band capacitors step by 0.22 of the load in the band above. The device capacitance that the top bands rest on falls at ss, so the top steps widen there (22 to 27%); the step is set from the ss overlap.

## Attempts

All on the schematic, bench ring (`signoff sim signoff/rivclk.toml ring --corner C`), VFINE 0.35 V, window 0.46 to 0.56 V.

| Ring | Power at 4 GHz, tt | Least overlap tt, ss, ff | Top band at ss, 0.516 V | Bottom band at ff, 0.504 V |
|---|---|---|---|---|
| first cut (old window 0.505 to 0.605 V) | 0.088 mW | 26.8%, -, - | - | - |
| 34-fin drivers, band step 0.25 | 0.494 mW | 28.3%, **15.5%**, 34.9% | 5.97 GHz | 2.35 GHz |
| 29-fin drivers, band step 0.22 (this design) | 0.429 mW | 32.7%, 18.1%, 40.7% | 5.82 GHz | 2.50 GHz |

Intermediate sizes were tried on bench ring's deck at a few points before each full run (drivers of 20 and 36 fins at 20 and 40 nm, cross-coupled pair of a half and three quarters of the driver, a fixed node capacitor); those runs are not kept.

## Consequences

- The ring now draws up to 1.38 mA at the top band at the window top at ff; the regulator's pass device is sized for it.
- Kreg at the 4 GHz point is about 13 to 16 GHz/V: the lower window puts the drivers nearer threshold, where current rises faster with VREG.
