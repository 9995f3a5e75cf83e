# Bench supply over its CPU ceiling

Bench supply took 11.5, 10.0 and 11.8 CPU minutes (tt, ss, ff; clean-clone `.ci/run` of commit 7cb6e88) against the architecture's ceiling of 10 a corner, and it had no `minutes` key, so on a slower shared machine signoff's default patience stopped it at tt (design review, fifth review, L10). Its figures were right; its two whole-path runs cost more than they had to.

## Cause

Runs of bench supply at commit 21a60ed, schematic, one corner at a time on two workers with the machine shared (`build/signoff/base_tt`, `base_ss`, and `base_ff` from an export of that commit). CPU in seconds, time points in parentheses.

| Runs | tt | ss | ff |
|---|---|---|---|
| window and band (operating points, 6 ns ring runs) | 46 (15,085) | 67 (27,151) | 45 (15,090) |
| ring state, 20 ns, both window ends | 51 (20,034) | 40 (20,034) | 48 (20,036) |
| operating points at the ends | 3 | 4 | 2 |
| whole path with ripple, both window ends | 525 (31,420) | 378 (31,420) | 387 (31,420) |
| whole bench | 625 | 490 | 482 |

- **The whole path's start.** Each whole-path run starts from an operating point with 2,891 nodes held by `.ic` and the pump and VFINE solved from `.nodeset`. Those guesses are the slow part's own values, taken with the detector half reset, where the pump's switch nodes sit near VFINE (0.346 V); around the idle detector they sit at 0.0003 and 0.6995 V. Plain Newton failed at tt and ff, and dynamic gmin stepping took 171 iterations and 41 to 44 s of each run (18 s of load time per 80 iterations even with the plain attempt skipped). At ss plain Newton converged in 5 iterations.
- **The solver.** The whole path's 4,031 equations ran on Sparse: 18.5 s of factoring and 5.9 s of solving in a 261 s run at tt.
- **The step.** Every run sits at its 2 ps limit from end to end (15,710 points over 31.4 ns), at 3.3 Newton iterations a point; device loading is 80% of the CPU.

## The run's own scatter

We judged each trial against two measures of the 2 ps run's own scatter, both from its CK0 edges over the three ripple periods: the pp deviation of each ripple period on its own, and the rms of what is left after a line, a cubic settling trend and the first three ripple harmonics.

| 2 ps run | sij_ps | each period, ps | left after the fit, rms |
|---|---|---|---|
| tt code 0 | 0.681 | 0.672, 0.446, 0.634 | 0.011 ps |
| tt code 511 | 0.445 | 0.429, 0.435, 0.423 | 0.012 ps |
| ss code 0 | 0.642 | 0.605, 0.604, 0.592 | 0.006 ps |
| ss code 511 | 0.614 | 0.572, 0.539, 0.561 | 0.006 ps |
| ff code 0 | 1.011 | 1.003, 0.471, 0.677 | 0.014 ps |
| ff code 511 | 0.441 | 0.426, 0.320, 0.328 | 0.012 ps |

## Attempts

Copies of the bench's whole-path decks run by hand (not committed), unless named otherwise.

| Attempt | Result | Kept |
|---|---|---|
| 3 ps step limit, tt | 10,477 points, 140 and 155 s; sij 0.671 and 0.460 ps against 0.681 and 0.445, frequency 0.05 and 0.09% lower | no |
| 3 ps step limit, ss code 511 | 0.636 ps against 0.614, scatter left after the fit 0.011 against 0.006 ps | no |
| 3 ps step limit, ff (the bench, uncommitted, `build/signoff/new0_ff`) | 1.074 and 0.570 ps against 1.011 and 0.441, scatter 0.050 against 0.013 ps | no |
| 4 ps step limit, tt | 0.752 and 0.788 ps against 0.681 and 0.445 | no |
| 3 ps, crossings found on a cubic through four points instead of a line | ff code 511 0.502 ps against 0.570 (0.451 at 2 ps): most of the error is the simulation's, not the crossing's | no |
| `noopiter` for the whole path's start | 19 s against 41 s at tt, but at ss, where plain Newton converges in 5 iterations, it would add gmin stepping | no |
| `itl1` 20 and 500 for that start | 20: no change (171 iterations, 38 s); 500: 606 iterations, 134 s | no |
| `reltol` 2e-3, tt code 511 | 3% fewer iterations; sij 0.444 against 0.445 ps | no |
| the pump's guess from the exact solution, tt code 511 | 5 iterations, 1.4 s; sij the same to four digits | led to the fix |
| KLU, tt code 511 | factoring 9.6 against 15.3 s, solving 3.1 against 5.0 s; sij the same to four digits | yes |

A coarser step lowers the ring's frequency and adds scatter at every corner, more at ff, whose CK0 rises in 8.8 ps (12.4 at tt, 18.4 at ss), so the step stays 2 ps.

## Fix

- Before each whole-path run the slow part alone, with the ring as its load resistor, takes an operating point at the start of a 1 ps transient with the detector held as a reset leaves it (`idle_pump`). Its pump nodes and VFINE, within 0.02 mV of the whole path's own solution at tt, are the whole path's `.nodeset` guesses. The whole path still solves them itself, with every other node held as before. The guess takes 1 to 5 s; the whole path's start then takes 5 iterations at every corner.
- The whole-path run factors on KLU (`.option klu`).
- Nothing else moved: step, ripple, periods, window ends and checks are as before.

## Result

Bench supply, schematic, one corner at a time on two workers with the machine shared: commit 21a60ed before (runs above), commit b9b259b after (`build/signoff/new_tt`, `new_ss`, `new_ff`). CPU in seconds, time points in parentheses.

| Runs | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| window and band | 46 | 43 | 67 | 65 | 45 | 52 |
| ring state | 51 | 44 | 40 | 39 | 48 | 49 |
| operating points and pump guess | 3 | 13 | 4 | 5 | 2 | 14 |
| whole path with ripple | 525 (31,420) | 282 (31,420) | 378 (31,420) | 249 (31,420) | 387 (31,420) | 391 (31,420) |
| whole bench, CPU | 625 | 380 | 490 | 359 | 482 | 507 |
| whole bench, wall | 340 | 219 | 288 | 220 | 276 | 293 |
| sij_code0_ps | 0.6812 | 0.6813 | 0.6424 | 0.6424 | 1.0105 | 1.0105 |
| sij_code511_ps | 0.4452 | 0.4452 | 0.6137 | 0.6137 | 0.4413 | 0.4412 |

- At ff the machine's load average stood near 16 on 8 cores through the run after (it was near 6 for the others), so its CPU carries that load: its whole-path runs took 3.5 ms an iteration against 2.7 ms at tt, for the same points and 5 start iterations in place of 171.
- The figures agree to the fourth digit, far inside the scatter above; the ripple at VDD, drift and VREG figures agree to the last printed digit or two.
- The whole path's time points did not change; its start went from 171 iterations to 5 at tt and ff.
- In `.ci/run`, beside every other bench, the bench's CPU rose 9 to 21% over a quieter machine for the same points; at that rate the bench stays under 8 CPU minutes a corner.
