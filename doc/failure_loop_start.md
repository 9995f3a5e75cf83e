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
| `uic` from the slow part's own operating point, supplies included | runs at every corner, but the ring starts from a stage in conflict and VREG moves as it starts: at tt the phase error fell from 385 to 48 ps by cycle 10 and rose again to 119 ps by cycle 20, a supply transient rather than the loop |
| `uic` from the slow part's operating point and every ring node from the ring bench's running waveform | the ring starts at 4.0009 GHz, but VREF falls 4 mV in 14 ns (tt, the transistor run's probe deck run by hand, before the regulator redesign): the models' internal nodes start at 0 V under `uic` and take no `.ic`, and the charge they draw kicks the DAC's bias line, which recovers over tens of nanoseconds |
| `.ic` on every node without `uic`: slow part from its operating point, ring and buffers from the ring bench | VREG moves 0.023 mV in 14 ns and the ring runs at 3.9995 to 3.9982 GHz (same deck by hand); in bench loop at tt the phase error falls 385, 49, -5 ps at cycles 0, 10, 20, and VREG moves -0.076 mV over the 20 cycles |

## Fix

- A separate operating point of `rivclk_tuning` (bias, pump, DAC, regulator, PFD and sampler) at the preset code, with the ring as a resistive load at its measured running current and the pump idle, gives the node voltages of the slow part, kit cells' internal nets included.
- The ring bench runs at that operating point's VREG and VFINE, and every node of the ring and its quadrature buffer, band and fine capacitor nodes included, is read at the run's last instant (6 ns) and mapped into the loop deck's hierarchy.
- The transistor run holds all of these with `.ic` and no `uic`. The operating point then only fills in the nodes left free (the models' internal nodes and the divider), and the run starts running.
- The preset is accepted only when that ring bench runs within 0.2% of the target.
- The settling run has no ring, so its own operating point converges. It holds VREF at the preset's value there (the logic's code 0 would otherwise set it) and takes the slow part's voltages as first guesses.

## Transistor run from the running state

| Corner | Start error, cycle 10, cycle 20 | VREG at the step against the operating point, drift over 20 cycles | Ring before the step | Run |
|---|---|---|---|---|
| tt | 385, 49, -5 ps | -0.036 mV, -0.076 mV | +97 ppm | bench loop, controller tracking, after the regulator redesign |
| ss | 380, 26, -13 ps | -0.036 mV, -0.150 mV | -355 ppm | bench loop, as above |
| ff | 387, 77, -15 ps | -0.028 mV, +0.092 mV | +534 ppm | bench loop, as above |
| tt | 385, 55, 0.8 ps | -0.021 mV, -0.076 mV | -269 ppm | bench loop_cost, integral path alone at 1/128 LSB, before the regulator redesign |
| ss | 380, 25, -16 ps | -0.025 mV, -0.088 mV | -361 ppm | the bench's transistor run by hand with the ss corner's header, integral path alone, before the regulator redesign |

The first cut at tt went 385, 48, 119 ps. With the controller, its 1-LSB gear starts about cycle 11 and takes the error a little below zero by cycle 20.
