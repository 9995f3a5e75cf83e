# Ring band steps on the lower VREG window

The VREG window moves down to 0.44 to 0.54 V, and the band plan now asks for band steps of about 17 to 19%, so that the mismatch seeds get their margin from overlap. We re-stepped the ring's bands to 19% at the typical corner. The steps at tt, the overlap at every corner, the top band's plan point, the 4 GHz point and its power are met. The top bands step up to 21.8% at ss and down to 14.4% at ff, outside 17 to 19%. The bottom band's plan point is not met: band 0 at VREG 0.52 V runs at 3.41 GHz at ff against at most 2.75 GHz. With equal steps no band step meets both plan points and 35% of overlap at ss, because the ring runs about twice as fast at ff as at ss at one VREG.

## Design

| Item | Before | Now | Reason |
|---|---|---|---|
| drivers | 29 fins, 40 nm | 38 fins, 40 nm | the 4 GHz band sits at a lower VREG and drew 0.28 mW |
| cross-coupled pair | 22 fins | 28 fins | three quarters of the driver, as before |
| fine device and capacitor | 19 fins, 21.1 fF | 20 fins, 22.5 fF | the same share of the 4 GHz band's load, Kf near 4 GHz/V |
| fixed capacitor on each node | none | 2.3 fF | puts the top band 19% above band 6 at tt |
| band capacitors, bands 0 to 6 | 14.1 to 4.28 fF, each 0.22 of the load above | 12.1, 10.2, 8.5, 7.2, 6.1, 5.1, 4.3 fF, each 0.19 of the load above | 19% steps |
| band switches | 28 to 9 fins at VSS | 24 to 9 fins at VSS | two fins a femtofarad as before, full gate drive at any VREG |

Bench ring's window is now 0.44, 0.49 and 0.54 V, with VFINE at 0.35 V. Its plan points are band 7 at VREG 0.48 V (the window top less 60 mV) at ss and band 0 at 0.52 V (the window bottom plus 80 mV) at ff.

## Results

Bench ring (`signoff sim signoff/rivclk.toml ring --corner C`, runs ring_tt, ring_ss and ring_ff of this design), schematic, with an ideal VREG source behind 5 Ω and the quadrature buffer and the divider's first stage as load. Band ends in GHz at VREG 0.44 and 0.54 V:

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 1.696 to 2.433 | 1.203 to 1.644 | 2.459 to 3.623 |
| 1 | 2.008 to 2.889 | 1.432 to 1.966 | 2.884 to 4.252 |
| 2 | 2.378 to 3.432 | 1.709 to 2.358 | 3.379 to 4.982 |
| 3 | 2.813 to 4.072 | 2.040 to 2.830 | 3.944 to 5.814 |
| 4 | 3.332 to 4.836 | 2.444 to 3.411 | 4.597 to 6.767 |
| 5 | 3.954 to 5.748 | 2.945 to 4.132 | 5.350 to 7.852 |
| 6 | 4.691 to 6.811 | 3.563 to 5.014 | 6.199 to 9.047 |
| 7 | 5.572 to 8.044 | 4.340 to 6.091 | 7.156 to 10.354 |

| Figure | tt | ss | ff | Plan |
|---|---|---|---|---|
| band step, both window ends | 18.1 to 18.9% | 19.1 to 21.8% | 14.4 to 17.4% | about 17 to 19% |
| band span over the window | 43.5 to 45.4% | 36.6 to 40.7% | 44.7 to 47.5% | 35 to 45% |
| least overlap of adjacent bands | 48.3% | 38.5% | 54.0% | at least 35% |
| band 7 at VREG 0.48 V | 6.63 GHz | **5.08 GHz** | 8.56 GHz | at least 4.95 GHz at ss |
| band 0 at VREG 0.52 V | 2.29 GHz | 1.56 GHz | **3.41 GHz** | at most 2.75 GHz at ff |
| 4 GHz point | band 4, 0.482 V | band 6, 0.469 V | band 2, 0.476 V | inside a band at mid-window |
| ring current and power there | 0.859 mA, 0.414 mW | 0.668 mA, 0.313 mW | 1.073 mA, 0.511 mW | 0.4 to 0.5 mW at tt |
| Kreg there | 15.3 GHz/V | 15.0 GHz/V | 16.6 GHz/V | |
| top band's current at the window top | 1.19 mA | 0.94 mA | 1.59 mA | |

The steps grow toward the top band at ss and shrink there at ff, since the top bands rest partly on the devices' own capacitance, which falls at ss and rises at ff. At tt the steps are equal within a point.

Gains at mid-window (VREG 0.49 V). Kf is from VFINE 0.30 and 0.40 V, Kreg is the band's mean over the window, both in GHz/V:

| Band | Kf tt | Kf ss | Kf ff | Kreg tt | Kreg ss | Kreg ff |
|---|---|---|---|---|---|---|
| 0 | 1.19 | 0.82 | 1.77 | 7.4 | 4.4 | 11.6 |
| 1 | 1.65 | 1.15 | 2.41 | 8.8 | 5.3 | 13.7 |
| 2 | 2.29 | 1.61 | 3.26 | 10.5 | 6.5 | 16.0 |
| 3 | 3.16 | 2.26 | 4.36 | 12.6 | 7.9 | 18.7 |
| 4 | 4.34 | 3.20 | 5.79 | 15.0 | 9.7 | 21.7 |
| 5 | 5.95 | 4.53 | 7.60 | 17.9 | 11.9 | 25.0 |
| 6 | 8.02 | 6.35 | 9.79 | 21.2 | 14.5 | 28.5 |
| 7 | 10.57 | 8.65 | 12.33 | 24.7 | 17.5 | 32.0 |

Kf spreads 8.9 times over the bands at tt, against 15.5 times for the previous ring on the same window.

## Why the bottom plan point is out of reach

- The plan points ask band 7 at ss at 0.48 V to run at least 1.80 times as fast as band 0 at ff at 0.52 V. This ring gives 5.08 over 3.41 GHz, 1.49 times.
- At one VREG the ring runs 2.15 times as fast at ff as at ss in band 0 (3.07 against 1.43 GHz at 0.49 V), and 1.69 times in band 7. The band plan assumed about 1.83 (ss at 0.76 of tt, ff at 1.39). On the lower window the drivers sit nearer threshold, and the linear capacitors spread by 10% with the corners on top of the devices. On the previous ring at 0.49 V, a fixed 15 fF on each node took band 7's spread from 1.65 to 2.0 times (scratch runs, not kept).
- The 40 mV between the two plan points adds about 17% in band 0 at ff.
- Larger steps close the gap at the cost of overlap at ss. With 22% steps (scratch runs of bench ring's deck at both window ends and the plan points, not kept), band 0 at 0.52 V still runs at 2.98 GHz at ff and the least overlap at ss falls to 29.3%. The bottom point would need steps of about 23% at tt, an estimate from these two designs that we did not run.

So the window, the plan points or the overlap target has to move. A seed 80 mV high at ff leaves band 0 above the specification's 3.0 GHz in this design.

## Why the top band rests on the devices

- The top band must run at 4 GHz times 1.19 cubed, about 6.7 to 6.9 GHz at mid-window at tt. With the drivers at 40 nm, the devices, the buffer and the wires carry about 21 fF of each node's load in the top band (a fit of the mid-window frequencies against the switched capacitance, tt), and only 2.3 fF of fixed capacitance fits beside them.
- A cross-coupled pair of half the driver frees little of that load: on the previous ring it took the top band from 6.90 to 7.81 GHz at 0.49 V (scratch runs).
- Drivers at 20 nm run the top band alone at 10.4 GHz (scratch run, 20 and 15 fins), so a fixed capacitor could carry about a third of it. Twice minimum length stays, for the ring's flicker noise.

## Attempts

All on bench ring's deck at the three corners, schematic, window 0.44 to 0.54 V.

| Ring | Band step tt, ss, ff | Least overlap tt, ss, ff | Band 7 at 0.48 V, ss | Band 0 at 0.52 V, ff | Power at 4 GHz, tt |
|---|---|---|---|---|---|
| previous ring on the new window (bench ring, runs base_tt, base_ss, base_ff) | 22.0 to 25.0%, 22.6 to 30.0%, 19.2 to 21.2% | 38.7%, **24.7%**, 46.2% | 5.14 GHz | 2.64 GHz | **0.283 mW** (band 5) |
| 38-fin drivers, 0.19 steps, 1.7 fF fixed, fine capacitor 24.7 fF on 22 fins (bench ring, runs not kept) | 18.3 to 19.2%, 19.1 to 22.5%, 14.7 to 17.4% | 48.6%, 38.4%, 54.2% | 5.15 GHz | **3.41 GHz** | 0.416 mW, Kf 4.83 GHz/V in band 4 |
| this design | 18.1 to 18.9%, 19.1 to 21.8%, 14.4 to 17.4% | 48.3%, 38.5%, 54.0% | 5.08 GHz | **3.41 GHz** | 0.414 mW, Kf 4.34 GHz/V in band 4 |
| 0.22 steps, 1.1 fF fixed (scratch, band ends and plan points only) | 21.3 to 22.2%, 22.2 to 26.1%, 16.8 to 20.5% | 40.9%, **29.3%**, 47.1% | 5.39 GHz | **2.98 GHz** | not run |

Before these we ran bench ring's deck at a few points: the top band of the previous ring alone and with 15 fF fixed, its cross-coupled pair at 15 fins, drivers at 20 nm, and 38-fin drivers with 0.19 steps with and without a fixed capacitor. Those runs are not kept.

## Consequences

- Each band still spans 37 to 47% over the 0.1 V window, so one DAC LSB (about 196 µV of VREG) moves the frequency by about 610 to 760 ppm against the architecture's 400 ppm. Smaller steps do not narrow the span, which the drivers near threshold set.
- The regulator carries more current than before. At the window top the top band draws 1.19, 0.94 and 1.59 mA (tt, ss, ff), against 1.03, 0.80 and 1.38 mA of the previous ring at its window top of 0.56 V. At VREG 0.62 V it draws 1.25 mA at ss (7.22 GHz) and 2.22 mA at ff (12.1 GHz), from runs of bench ring's deck on this design, not kept.
- The fine devices put about 5% more gate capacitance on VFINE. Bench pump reads it from a ring run.
- The ring's range is now 1.70 to 8.04 GHz at tt, 1.20 to 6.09 GHz at ss and 2.46 to 10.35 GHz at ff, inside the range that bench divider tests, so we did not rerun it.
- Bench buffer holds its inputs at the new window bottom, 0.44 V. There its held high inputs draw 6.2 µA at tt (bench buffer, run buffer_tt), against 0.92 µA at 0.505 V (the same deck rerun by hand).
