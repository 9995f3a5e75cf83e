# Settling run stopped by the detector's start at ff

With the quadrature buffer's coupling capacitors on the ring nodes, the ring runs about 6% slower at one VREG, and bench loop's preset at ff took band 3 at code 158 and trim 2 (the ring bench's 4 GHz band at ff was band 2 on the old buffer). The clean-clone `.ci/run` of commit f86b1c6 then failed row lock_corners at ff. The settling run's probe stopped with "timestep too small" at 60 ps, and so did its retry at a quarter of the step limit, so bench loop printed no `locked`. The transistor run at ff met its checks in the same run.

## What we ran

- The probe deck of that run by hand, to 1 ns, with method=gear, with rshunt at 1e10 and with gmin at 1e-10: each stopped at 60 or 80 ps.
- The same deck written out at 59 ps: every node but the step guard's had moved by under 7 mV, and the fastest were the PFD's reset nodes, starting near 0.28 V.
- The same deck with the PFD's nodes held as a reset leaves them (UP and DN low, the hold and arm nodes high): it ran to 1 ns.

## Cause

With REF and DIV held low the PFD's hold nodes are dynamic. The settling run's start point (its own operating point) leaves them at a leakage balance near 0.28 V with UP and DN both high, and the reset loop regenerates out of that at the start of the run. Bench supply had met the same start (about 2.6 ns into its runs at tt, a 0.13 mV kick on VFINE). At the new ff preset the regeneration fell on the step guard's first breakpoints and Newton failed there.

## Fix

The settling run's held start takes the detector as a reset leaves it, and leaves the pump and VFINE out of the held nodes, so the operating point solves them around it. The rule and the node lists sit in `benches/tuning.py` (idle_detector), shared with bench supply. The transistor run starts from its own points and is unchanged. The whole-path runs of benches blocks and window start with the detector as their operating point leaves it (pending `bench_path_pfd_start`).
