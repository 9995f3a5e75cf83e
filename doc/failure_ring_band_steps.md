# Ring band steps on the lower VREG window

The VREG window moves down to 0.43 to 0.54 V, and the bands step by about 21.5% at the typical corner, so that the mismatch seeds get their margin from overlap and the corners and seeds still reach 3.0 and 4.5 GHz. A first cut at 19% steps on a 0.44 to 0.54 V window met the overlap everywhere but left band 0 at 3.41 GHz at ff at the bottom plan point, because the ring runs about twice as fast at ff as at ss at one VREG. The present design meets the top plan point at ss and the overlap at every corner, and leaves the bottom plan point at 2.85 GHz against the 2.75 aimed at, inside the specification's 3.0.

## Design

| Item | Before | Now | Reason |
|---|---|---|---|
| drivers | 29 fins, 40 nm | 38 fins, 40 nm | the 4 GHz band sits at a lower VREG and drew 0.28 mW |
| cross-coupled pair | 22 fins | 28 fins | three quarters of the driver, as before |
| fine device and capacitor | 19 fins, 21.1 fF | 20 fins, 22.5 fF | about the same share of the 4 GHz band's load |
| fixed capacitor on each node | none | 2.3 fF | all the devices' own capacitance leaves room for |
| band capacitors, bands 0 to 6 | 14.1 to 4.28 fF, each 0.22 of the load above | 15.7, 12.9, 10.6, 8.7, 7.2, 5.9, 4.9 fF, each 0.215 of the load above | 21.5% steps |
| band switches | 28 to 9 fins at VSS | 31 to 10 fins at VSS | two fins a femtofarad as before, full gate drive at any VREG |

Bench ring's window is now 0.43, 0.485 and 0.54 V, with VFINE at 0.35 V. Its plan points stand for the worst mismatch seeds: band 7 at VREG 0.48 V (the window top less 60 mV) at ss, and band 0 at 0.51 V (the window bottom plus 80 mV) at ff.

## Results

Bench ring (`signoff sim signoff/rivclk.toml ring --corner C` at the commit that brought this design, runs ring_tt, ring_ss and ring_ff, not kept), schematic, with an ideal VREG source behind 5 Ω and the quadrature buffer and the divider's first stage as load. Band ends in GHz at VREG 0.43 and 0.54 V:

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 1.390 to 2.085 | 0.991 to 1.402 | 2.016 to 3.130 |
| 1 | 1.680 to 2.528 | 1.203 to 1.712 | 2.415 to 3.752 |
| 2 | 2.028 to 3.065 | 1.463 to 2.094 | 2.885 to 4.487 |
| 3 | 2.449 to 3.715 | 1.782 to 2.568 | 3.438 to 5.348 |
| 4 | 2.955 to 4.500 | 2.175 to 3.157 | 4.082 to 6.344 |
| 5 | 3.571 to 5.451 | 2.669 to 3.901 | 4.835 to 7.494 |
| 6 | 4.315 to 6.589 | 3.291 to 4.836 | 5.700 to 8.788 |
| 7 | 5.225 to 7.933 | 4.095 to 6.006 | 6.695 to 10.221 |

| Figure | tt | ss | ff | Plan |
|---|---|---|---|---|
| band step, both window ends | 20.4 to 21.3% | 21.5 to 24.4% | 16.3 to 19.9% | |
| band span over the window | 50.0 to 52.7% | 41.5 to 47.0% | 52.7 to 55.5% | |
| least overlap of adjacent bands | 47.8% | 38.8% | 53.4% | at least 35% |
| band 7 at VREG 0.48 V | 6.54 GHz | 5.01 GHz | 8.45 GHz | at least 4.95 GHz at ss |
| band 0 at VREG 0.51 V | 1.91 GHz | 1.29 GHz | **2.85 GHz** | at most 2.75 GHz at ff |
| 4 GHz point | band 4, 0.502 V | band 6, 0.479 V | band 2, 0.504 V | inside a band at mid-window |
| ring current and power there | 0.955 mA, 0.480 mW | 0.701 mA, 0.335 mW | 1.264 mA, 0.637 mW | 0.4 to 0.5 mW at tt |
| Kreg there | 13.8 GHz/V | 14.2 GHz/V | 14.1 GHz/V | |
| top band's current at the window top | 1.19 mA | 0.94 mA | 1.59 mA | |

The steps grow toward the top band at ss and shrink there at ff, since the top bands rest partly on the devices' own capacitance, which falls at ss and rises at ff.

Gains at mid-window (VREG 0.485 V). Kf is from VFINE 0.30 and 0.40 V, Kreg is the band's mean over the window, both in GHz/V:

| Band | Kf tt | Kf ss | Kf ff | Kreg tt | Kreg ss | Kreg ff |
|---|---|---|---|---|---|---|
| 0 | 0.88 | 0.60 | 1.32 | 6.3 | 3.7 | 10.1 |
| 1 | 1.27 | 0.88 | 1.88 | 7.7 | 4.6 | 12.2 |
| 2 | 1.84 | 1.29 | 2.65 | 9.4 | 5.7 | 14.6 |
| 3 | 2.65 | 1.88 | 3.71 | 11.5 | 7.1 | 17.4 |
| 4 | 3.78 | 2.76 | 5.11 | 14.0 | 8.9 | 20.6 |
| 5 | 5.38 | 4.07 | 6.96 | 17.1 | 11.2 | 24.2 |
| 6 | 7.56 | 5.96 | 9.29 | 20.7 | 14.1 | 28.1 |
| 7 | 10.35 | 8.47 | 12.08 | 24.6 | 17.4 | 32.1 |

## Why the steps are 21.5%, not 17 to 19%

- The plan points ask band 7 at ss at 0.48 V to run at least 1.80 times as fast as band 0 at ff at the seed-high bottom. The 19% design gave 1.49 times (5.08 over 3.41 GHz at 0.52 V).
- At one VREG the ring runs 2.15 times as fast at ff as at ss in band 0 (3.07 against 1.43 GHz at 0.49 V, 19% design), and 1.69 times in band 7. The band plan assumed about 1.83 (ss at 0.76 of tt, ff at 1.39). On the lower window the drivers sit nearer threshold, and the linear capacitors spread by 10% with the corners on top of the devices. On the previous ring at 0.49 V, a fixed 15 fF on each node took band 7's spread from 1.65 to 2.0 times (scratch runs, not kept).
- A window 10 mV lower at its bottom and 21.5% steps take band 0 at ff at the seed-high bottom to 2.85 GHz, with 38.8% of overlap left at ss. The wider window costs frequency per LSB (below).

## Why the top band rests on the devices

- The top band must run at 4 GHz times 1.19 cubed, about 6.7 to 6.9 GHz at mid-window at tt. With the drivers at 40 nm, the devices, the buffer and the wires carry about 21 fF of each node's load in the top band (a fit of the mid-window frequencies against the switched capacitance, tt), and only 2.3 fF of fixed capacitance fits beside them.
- A cross-coupled pair of half the driver frees little of that load: on the previous ring it took the top band from 6.90 to 7.81 GHz at 0.49 V (scratch runs).
- Drivers at 20 nm run the top band alone at 10.4 GHz (scratch run, 20 and 15 fins), so a fixed capacitor could carry about a third of it. Twice minimum length stays, for the ring's flicker noise.

## Attempts

All on bench ring's deck at the three corners, schematic, window 0.44 to 0.54 V unless stated.

| Ring | Band step tt, ss, ff | Least overlap tt, ss, ff | Band 7 at 0.48 V, ss | Band 0 at 0.52 V, ff | Power at 4 GHz, tt |
|---|---|---|---|---|---|
| previous ring on the new window (bench ring, runs base_tt, base_ss, base_ff) | 22.0 to 25.0%, 22.6 to 30.0%, 19.2 to 21.2% | 38.7%, **24.7%**, 46.2% | 5.14 GHz | 2.64 GHz | **0.283 mW** (band 5) |
| 38-fin drivers, 0.19 steps, 1.7 fF fixed, fine capacitor 24.7 fF on 22 fins (bench ring, runs not kept) | 18.3 to 19.2%, 19.1 to 22.5%, 14.7 to 17.4% | 48.6%, 38.4%, 54.2% | 5.15 GHz | **3.41 GHz** | 0.416 mW, Kf 4.83 GHz/V in band 4 |
| 0.19 steps, 2.3 fF fixed | 18.1 to 18.9%, 19.1 to 21.8%, 14.4 to 17.4% | 48.3%, 38.5%, 54.0% | 5.08 GHz | **3.41 GHz** | 0.414 mW, Kf 4.34 GHz/V in band 4 |
| 0.22 steps, 1.1 fF fixed (scratch, band ends and plan points only) | 21.3 to 22.2%, 22.2 to 26.1%, 16.8 to 20.5% | 40.9%, **29.3%**, 47.1% | 5.39 GHz | **2.98 GHz** | not run |
| 0.215 steps, 2.3 fF fixed, window 0.43 to 0.54 V (bench ring, runs ring_tt, ring_ss, ring_ff; band 0 taken at 0.51 V), kept | 20.4 to 21.3%, 21.5 to 24.4%, 16.3 to 19.9% | 47.8%, 38.8%, 53.4% | 5.01 GHz | 2.85 GHz | 0.480 mW, Kf 3.78 GHz/V in band 4 |

Before these we ran bench ring's deck at a few points: the top band of the previous ring alone and with 15 fF fixed, its cross-coupled pair at 15 fins, drivers at 20 nm, and 38-fin drivers with 0.19 steps with and without a fixed capacitor. Those runs are not kept.

## Consequences

- Each band spans 41 to 56% over the 0.11 V window, so one DAC LSB (about 215 µV of VREG) moves the frequency by about 700 to 800 ppm against the architecture's 400 ppm (bench blocks prints it at the 4 GHz point). Smaller steps do not narrow the span, which the drivers near threshold set, and the corners and seeds need the range.
- The regulator carries more current than before. At the window top the top band draws 1.19, 0.94 and 1.59 mA (tt, ss, ff), against 1.03, 0.80 and 1.38 mA of the previous ring at its window top of 0.56 V. At VREG 0.62 V it draws 1.25 mA at ss (7.22 GHz) and 2.22 mA at ff (12.1 GHz), from runs of bench ring's deck on this design, not kept.
- The fine devices put about 5% more gate capacitance on VFINE. Bench pump reads it from a ring run.
- The ring's range is now 1.39 to 7.93 GHz at tt, 0.99 to 6.01 GHz at ss and 2.02 to 10.22 GHz at ff. Bench divider tests those ends (1.1 times the top) and divides right at every corner.
- Bench buffer holds its inputs at the window bottom, now 0.43 V. At 0.44 V its held high inputs drew 6.2 µA at tt (bench buffer, run buffer_tt), against 0.92 µA at 0.505 V (the same deck rerun by hand); the architecture asks for no static current in the buffer, which the quadrature work takes up.
