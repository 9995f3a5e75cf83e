# Bench loop's settling run over its CPU share

Bench loop was CI's longest bench: 1,362, 1,471 and 1,256 s of wall time and 2,318, 2,349 and 2,249 CPU s (tt, ss, ff; clean-clone `.ci/run` of commit 7cb6e88). Its settling run, one ngspice process, took 810, 879 and 754 CPU s, more than a third of CI's wall time once the machine is shared. The transistor run took 610, 502 and 661 s (its step is in the design note on the loop time step, attempt 12).

## Cause

Where the settling run's time points fall, from the time axis of the tt settling run of bench loop at tt of commit 21a60ed (schematic; 92,135 points, 18,059 of them rejected, 848 CPU s on this machine), 74,075 accepted points over 263 reference cycles, 279 a cycle, by time from the reference's rising edge:

| From the reference's rising edge | Points a cycle | What switches |
|---|---|---|
| -100 to 200 ps | 98 | REF, DIV and DIV8 rising; PFD, pump, sampler's decision |
| 900 to 1,300 ps | 38 | DIV8 falling |
| 1,900 to 2,300 ps | 80 | REF and DIV falling, DIV8 rising; 100 ps on, the controller's outputs into the DAC |
| 2,900 to 3,300 ps | 39 | DIV8 falling |
| elsewhere | 24 | one point each 100 ps, the step limit |

- **DIV8 falling**, a quarter period from every reference edge, held 77 accepted points a cycle, 28% of the run. The behavioural divider's DIV8 drove two kit inverters (each with its parasitic network) into the controller's input bridge, and the step guard followed it. The controller only counts DIV8's edges; no analog block reads it in this deck.
- With the inverters gone, the DIV8 bridge's edges still held 19 points each, at the bridge's ramp and the controller's input bridge: every breakpoint restarts the step small.
- **The operating points.** The settling run spends 48 s before its first step (sparse solver), the probe about 50 s, for 195 Newton iterations: about 240 ms an iteration against 2 ms in the transient. Each of the 3,005 nodes held by `.ic` costs ngspice a search of the matrix for every node at every iteration of the operating point. The transistor run and its probe spend 44 and 56 s the same way.

## Attempts

The tt settling deck of that bench run by hand, from the bench's own start state and schedule, one ngspice process, beside other runs on the machine (load 4 to 8, so CPU seconds compare within about 10%; Newton iterations are the steadier measure).

| Run | Change | Points (rejected) | Newton iterations | CPU s | LOCK from cycle | Codes, end | Median phase error | Kept |
|---|---|---|---|---|---|---|---|---|
| bench | | 92,135 (18,059) | 280,008 | 848 | 229 | 133 to 137, 135 | 0.84 ps | |
| s1 | DIV8 straight from the bridge, no inverters, no guard on it | 81,301 (16,318) | 238,906 | 619 | 229 | 133 to 137, 135 | 0.84 ps | into s3 |
| s2 | s1 on KLU | 81,157 (16,361) | 238,755 | 522 | 229 | 133 to 137, 135 | 0.82 ps | yes |
| s3 | the controller counts the oscillator's digital output (EIGHTH) as DIV8: no analog DIV8 | 65,880 (13,032) | 203,394 | 532 | 229 | 133 to 137, 135 | 0.81 ps | yes |
| s4 | s3 on KLU | 65,772 (13,025) | 203,043 | 444 | 229 | 133 to 137, 135 | 0.81 ps | yes |
| s5 | s4 without the guard's corners after edges | 64,078 (12,869) | 196,610 | 408 | 229 | 133 to 137, 135 | 0.82 ps | no (design note on the loop time step, attempt 13) |
| u1 | s3 with `uic` and every node of the start run, the models' internal nodes too, by `.ic` (30 ns) | | | 19 | | | | no: ngspice ignores `.ic` on the models' internal nodes ("IC on non-existent node"), which start at 0 V; VFINE started at 0 V and VREF fell 12 mV in 30 ns |
| o2 | s3's operating point alone with VREF held by `.ic` and every other node as `.nodeset` | | 1,184 (dynamic gmin stepping) | 31 | | | | no: the detector ends in another state (UP and DN high, 0.7 V off the idle state the bench sets) |

- KLU cut the settling run's load and factoring time per iteration by 15% and the operating point from 48 to 31 s, with the same points and figures. On the transistor run it saved 3% (design note on the loop time step, attempt 12), within the load's scatter; it is kept there too, with the same figures.
- With the digital DIV8, 198 accepted points a cycle remain: the reference's rising edge 93, its falling edge 50, the controller's outputs 20, the rest at the step limit and the guard.

## Fix

- The settling deck feeds the oscillator's digital output to the controller's DIV8 input (`controller.instance` takes inputs that are already digital without a bridge). The behavioural divider's bridge drives DIVRAW alone, and the guard follows SOURCE and DIVRAW. The transistor run keeps its DIV8 from the divider, into the counter's kit inverter.
- Both runs use KLU.

## Result

Bench loop at each corner on commit 4155aff (`signoff sim`, one corner after the other beside other work on the machine, schematic), against the clean-clone `.ci/run` of commit 7cb6e88. Both runs met every check at every corner, with no stop and no retry.

| Corner | Settling run: points, CPU s | LOCK from cycle, codes, median error | Transistor run: points, CPU s | model_error_pct | Bench: wall s, CPU s |
|---|---|---|---|---|---|
| tt | 65,756, 543 (92,135, 810) | 229, 133 to 137, 0.85 ps (229, 133 to 137, 0.8 ps) | 28,573, 441 (38,517, 610) | 5.7% (5.7%) | 769, 1,709 (1,362, 2,318) |
| ss | 74,105, 501 (102,741, 879) | 279, 277 to 284, 1.67 ps (279, 277 to 284, 1.7 ps) | 29,217, 335 (35,354, 502) | 1.6% (1.5%) | 742, 1,591 (1,471, 2,349) |
| ff | 62,418, 391 (90,924, 754) | 209, 156 to 159, 0.09 ps (209, 156 to 159, 0.1 ps) | 31,279, 386 (44,820, 661) | 3.5% (3.4%) | 622, 1,390 (1,256, 2,249) |

The settling run stays above 450 CPU s at tt and ss in these runs. Its tt deck took 444 s by hand (s4 above) for the same points: the machine's load moves a run's CPU by up to a fifth.

## Open

- The operating points with every node held by `.ic` still take 30 to 45 s a run (settling run, its probe, the transistor run and its probe): ngspice's handling of `.ic` searches the matrix once per held node and node at every iteration. Holding fewer nodes was tried on the tt settling deck's operating point alone (KLU): with the 2,726 nodes inside kit cells given as `.nodeset` and the other 279 held, it took 23 s against 33 s and reached the held state within 0.1 nV at every node. It is not in the bench: it was not run at ss and ff, nor through a whole run.
- The settling run's remaining points: 198 accepted a reference cycle at tt, 93 of them after the reference's rising edge (PFD, pump, sampler), 50 after its falling edge, 20 after the controller's outputs into the DAC. The run's length is the controller's: LOCK from cycle 229 at tt and 279 at ss, then the 32 cycles the lock rows hold it.
