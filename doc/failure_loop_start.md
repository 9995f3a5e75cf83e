# Loop start from an operating point

The first loop deck asked ngspice for the operating point of the whole loop and then ran the transient from it. The operating point failed at the typical corner: dynamic and true gmin stepping, source stepping and the transient fallback all gave up, with a singular matrix at a drain of the ring's cross-coupled pair.

## Cause

- The ring's pseudo-differential stages latch through their cross-coupled pairs, so the ring has no single DC solution, and the TSPC divider and the detector's flops add more bistable loops.
- The RTL in d_cosim gives every output as 0 at the operating point and the preset code only after its first step. An operating point of the whole loop would therefore sit at code 0 and band 7.

## What we tried

| Start | Result |
|---|---|
| operating point of the whole loop | fails at tt |
| `uic` with VREF and VREG held, everything else at 0 V | EN and VDD stepped from 0 V at time 0 and kicked the regulator's pass gate above VDD; VREG sagged for tens of nanoseconds while the lag network recovered |
| operating point with the ring held in one state by `.ic` | converges at tt, fails at ff; at tt the held ring draws another current than the running one, so VREG drifts about 0.05 mV/ns after release |
| `uic` from the slow part's own operating point, supplies included | runs at every corner (current transistor run) |

## Fix

- A separate operating point of `rivclk_tuning` (bias, pump, DAC, regulator, PFD and sampler) at the preset code, with the ring as a resistive load at its measured running current and the pump idle, gives the node voltages of the slow part.
- The transistor run starts with `uic` from those voltages, supplies and control lines included, and with the ring's stage 0 in conflict (P0..P3 at VREG, P4..P7 at 0) so that a single wave runs round it at once.
- The settling run has no ring, so its own operating point converges. It holds VREF at the preset's value there (the logic's code 0 would otherwise set it) and takes the slow part's voltages as first guesses.
