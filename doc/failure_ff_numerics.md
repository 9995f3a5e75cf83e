# Two numerical stops at ff

Both came up in the clean-clone `.ci/run` of commit 254fe00, after the ring runs of benches start and blocks took the divider's first stage as their CKDIV load, which moved the ring's measured current a little. Every run here is a schematic simulation.

## Cold start at 8.6 µs

Bench start at ff stopped with "timestep too small, trouble with node trim0" at 8.64 µs of its 10 µs record, and its retry at a fifth of the step limit at 8.66 µs. VBIAS, VREF and VREG had not moved by 0.2 mV since 1 µs.

- We reran the deck by hand with gear at 0.2, 0.5 and 1 ns step limits, with trap, and with reltol 1e-5. Every run stopped between 8.63 and 8.73 µs.
- The same deck with a 5 µs record ran to its end (22,801 points).
- Cause: not traced to a device. The circuit is settled, and TRIM0 is a control line tied to VDD through 1 kΩ.
- Fix: the record is 5 µs, ten times the specification's 0.5 µs. A run that has not settled by then is still run four times longer, and the figure still needs the signal inside its band at the record's end. Pending row bias_start_timestep keeps the stop.

## Operating point with Rp tripled

In the fault rerun of bench blocks with Rp tripled, the slow part's `.op` at ff, 0.665 V and code 0 failed every homotopy: dynamic gmin, true gmin, source stepping and the transient op. The run without the fault converged at once by dynamic gmin stepping.

| Deck, by hand | Result |
|---|---|
| as run | every homotopy failed |
| gminsteps 100, srcsteps 100, itl1 500, or method=gear | every homotopy failed |
| `.option noopiter` | dynamic gmin stepping converged |

- Cause: the plain Newton attempt before the homotopies leaves them a start from which none converges. bench bands already skips that attempt for its sweeps.
- Fix: the operating point of rivclk_tuning (`benches/tuning.py`, `simulate_op`, used by every bench that takes one) is run once more with `noopiter` when it fails. The fault is caught at every corner again.

## Bench bands' code sweep

Bench bands at ff stops in its every-code sweep, one ngspice run of 512 operating points, each from nothing without the plain Newton attempt (schematic, runs `bands_ff` of commits 82e4676 and df48c2a).

| Attempt | Codes whose operating point failed every homotopy |
|---|---|
| as built | 329 |
| 1 TΩ from every node to ground (`rshunt=1e12`), as bench dac takes | 277, 408 and 471 |

- Cause: not traced to a device; the neighbouring codes converge from the same start, and which codes fail moves with the convergence aid, so the fault is numerical.
- Not fixed: the sweep keeps its first form, and bench bands, which is not part of `.ci/run`, stays without a figure at ff (pending `bands_corners`). A fix would take each failed code again on its own, from a neighbour's nodes or from the deck's power-up, as bench window does.
