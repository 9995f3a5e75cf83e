# Loop start from an operating point

The first loop deck asked ngspice for the operating point of the whole loop and then ran the transient from it. The operating point failed at the typical corner: dynamic and true gmin stepping, source stepping and the transient fallback all gave up, with a singular matrix at a drain of the ring's cross-coupled pair.

## Cause

- The ring's pseudo-differential stages latch through their cross-coupled pairs, so the ring has no single DC solution, and the TSPC divider and the detector's flops add more bistable loops.
- The RTL in d_cosim gives every output as 0 at the operating point and the preset code only after its first step. An operating point of the whole loop would therefore sit at code 0 and band 7 anyway.

## Fix

- The loop runs start with `uic` from initial conditions.
- The slow part (bias, pump, DAC and regulator in `rivclk_tuning`) gets its own operating point at the preset code, with the ring as a resistive load and the pump idle. Its node voltages become the loop's initial conditions, so VREF, VREG, VBIAS and the regulator's lag network start settled.
- The ring starts with one stage in conflict (P0..P3 at VREG, P4..P7 at 0), so a single wave runs round it at once.

A first try held only VREF and VREG with `.ic` and let EN start at 0 V. The regulator's EN switch then kicked the pass gate above VDD at time 0, and VREG sagged for tens of nanoseconds while the lag network recovered. The top-level control nets now start at their operating-point levels too.
