# Cold-start run stopped by "timestep too small"

The first cold-start deck (rivclk_tuning with the ring as a resistor, all nodes at 0 V, the supply rising in 10 ns, EN rising at 100 ns) stopped with "timestep too small" at bias_gen's enable node, mostly while EN rose and sometimes before it. All runs below are schematic, tt, the first-cut blocks.

| Integration and options | max step | result |
|---|---|---|
| trap (the configuration's) | 5 ns, 1 ns, 200 ps | stopped at EN |
| gear | 5 ns, 1 ns | stopped at EN |
| gear, chgtol 0.1 fC | 5 ns, 200 ps, 50 ps | stopped at EN or at 0.46 µs |
| trap or gear, cshunt 1e-18 to 1e-16 F | 5 ns | stopped before EN |
| gear, chgtol 0.1 fC, reltol 1e-4 | 5 ns, 1 ns | stopped at 0.41 µs |
| gear, chgtol 0.1 fC, reltol 1e-4, trtol 1, vntol 0.1 µV | 5 ns | ran 10 µs, 3,973 points, 31 s |

Other things that did not help: a 10 or 50 ns EN edge, EN through 1 kΩ or through two kit inverters (the stop moved to that node), and starting from the EN-low operating point instead of all-zero (stopped at 0.4 to 5 ns with nothing moving). bias_gen alone, its sinks held by voltage sources, ran with gear at a 1 ns step and stopped at 5 ns.

## Cause

Not found. The enable inverter (one fin) drives the gate of the 16-fin head switch, whose drain node carries only 0.15 fF and two 36 kΩ resistors, so that node moves by most of VDD in a few picoseconds. The stop follows whichever small node is nearest (the enable node, a kit inverter's internal node, TRIM0), which points at the error control rather than at the circuit. A DC sweep of EN over the same deck converges at every point.

## Fix

Bench start sets `.option method=gear chgtol=1e-16 reltol=1e-4 trtol=1 vntol=1e-7` with a 5 ns step limit. Gear suits a start-up, where nothing oscillates. A run that still stops is run once more with a 1 ns limit, and its log carries the name `_retry`.

## New blocks

Rerun on the blocks with the threshold-over-resistor reference, the compensated loops, the ladder DAC and the regulator's own constant-gm bias (schematic, bench start, gear as above, 5 ns limit). None stopped or retried.

| | tt | ss | ff |
|---|---|---|---|
| run | build/signoff/start_tt | build/signoff/start_ss | build/signoff/start_ff |
| VBIAS within 5 mV | 0.226 us | 0.429 us | 0.122 us |
| VREF within 1% | 0.302 us | 0.422 us | 0.214 us |
| VREG within 1% | 0.226 us | 0.333 us | 0.158 us |
| start slot, 187.5 / 281.25 MHz cycles | 57 / 86 | 81 / 121 | 41 / 61 |
| CPU, whole bench | 50 s | 73 s | 68 s |

Is gear still needed? We ran bench dac's settings (trap, 50 ps limit) on copies of the same decks (build/scratch/trap_tt, trap2_tt, trap2_ff; not committed):

| Attempt | Deck | Result |
|---|---|---|
| 1 | tt, trap, 50 ps, control lines through 1 kohm | stopped at 0.635 us, "timestep too small" at TRIM0 |
| 2 | tt, trap, 50 ps, control lines from VDD-following sources | stopped at 0.635 us, at bias_gen's enable_b |
| 3 | ff, as 2, 2 us | ran: 40,024 points, 187 s CPU; settling within 0.4 ns of gear's |

Trap stops at tt well after everything has settled, with each attempt at a different small node, so the fault is numerical. Gear stays: it runs at every corner, agrees with trap where trap runs (tt to 0.635 us: VBIAS 0.2263 against 0.2264 us), and costs about a seventh of the CPU.
