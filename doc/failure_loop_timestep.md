# Loop runs stopped by "timestep too small"

Every run in this note is a schematic simulation (bench loop, its decks rerun by hand, or short decks as named).

The settling run (behavioural oscillator and divider, transistors elsewhere) stopped with "timestep too small" at the first reference edges whenever the step was allowed to grow past 3 ps. The stop came at a reference rising or falling edge, where the bang-bang sampler's StrongARM stage regenerates.

| max step | charge tolerance | result (typical corner, first 60 ns) |
|---|---|---|
| 10 ps | default (10 fC) | stopped at the first reference edge |
| 5 ps | default | stopped at the first reference edge |
| 3 ps | default | ran, about 340 points a nanosecond |
| 10 ps | 1 fC | stopped at 8.1 ns |
| 50 ps | 0.1 fC | stopped at 8.1 ns |
| 20 ps | 0.1 fC | ran, 107 points a nanosecond |

Other options did not help at a 10 ps step: gear integration, itl4 of 100 or 200, trtol of 1, a tighter reltol or abstol, rshunt.

## Cause

The latch nodes carry well under 1 fC, so with the default charge tolerance the truncation-error control does not see them. The step then grows across the regeneration, and Newton fails at every step size that follows.

## Fix

The settling run sets `.option chgtol=1e-16` with a 20 ps step limit. The transistor run keeps a 2 ps step limit, which the ring needs anyway. The behavioural divider's bridge uses 100 ps edges, and two kit inverters behind it restore a sharp edge at the detector and sampler.

## Also met

d_osc never toggles when a transient starts with `uic` and `init_phase=0`. Any other phase starts it with a rising edge at time 0, which the probe run finds like any other divided edge.

## With the controller in d_cosim

At ss the settling run with the controller stopped at 69.6 ns with "timestep too small" (cause unrecorded) at a 20 ps step limit, and ran to the end with the retry's 5 ps limit (bench loop at ss). Before the stop, ngspice printed "XSPICE time is behind vtime" at seven REF falling edges: the analog solver had cut back a step after d_cosim had already advanced Icarus, which cannot go back. The tt run printed none. The retry took 294,198 points and 1,560 CPU seconds against 152,508 and 896 s at tt. No other setting has been tried yet.

## Near lock, under the approach

With the controller's approach (run of 527 cycles, bench loop at tt, ss and ff, retry at 5 ps), every settling run stopped with "timestep too small" (cause unrecorded, last step 2.5e-23 s or less) before the lock detector could finish a window:

| Run | Stop | Cycle | Divided edge against the reference edge before it | Stop after that reference edge |
|---|---|---|---|---|
| tt, 20 ps | 233.0 ns | 57 | 2 ps | 809 ps |
| ss, 20 ps | 164.4 ns | 40 | 3 ps | 201 ps |
| ff, 20 ps | 516.4 ns | 128 | 2 ps | 184 ps |
| ff, 5 ps retry | 208.3 ns | 51 | 1 ps | 137 ps |

- Each stop follows a reference edge that met the divided edge within 3 ps, the sense amplifier's most balanced decision. The approach brings the phase error there by design: under the old gear the runs held a static error of +126 to +182 ps and never came so close.
- A shorter step limit does not help: the ff retry at 5 ps stopped sooner than the run at 20 ps.
- ss printed "XSPICE time is behind vtime" three times before its stop; tt and ff printed none.

Attempts:

| Attempt | Change | Result |
|---|---|---|
| 1 | bench as above, trap, chgtol 0.1 fC, 20 ps then 5 ps | stops at every corner, table above |
| 2 | ff, the 20 ps deck with `method=gear`, to 700 ns | stopped at 208.3 ns, the ff retry's point; 32,757 points, 270 s |
| 3 | d_cosim delay 100 ps instead of 1 ps, so an output never falls within a step of the input event that caused it | stops at 452 ns (tt), 61.9 ns (ss) and 456 ns (ff) at 20 ps, in the `signoff run` of a clean clone |
| 4 | the ss deck of that run by hand to 150 ns, `.option rshunt=1e12` beside chgtol 0.1 fC | stops at 65.0 ns (unchanged deck: 61.9 ns) |
| 5 | the same deck with the default charge tolerance, with and without rshunt | stops at 8.6 ns and 5.7 ns |

The tt and ss retries at 5 ps had not ended after 52 CPU minutes (about 2.1 µs to simulate) and were stopped, so no settling run at 527 cycles has finished. At 5 ps a run of that length costs more than the bench's budget of about an hour a corner on one core before the transistor run (11 minutes at tt) and the model's block runs (7 minutes).

The transistor run at ff (bench loop_cost at ff, 2 ps step limit) stopped too, at 18.3 ns, before the pump's first correction cycles: "timestep too small", trouble with node vb6#branch, the source that holds band line 6 high. Its retry at 0.5 ps was stopped unfinished. Not yet explained.

The runs proper no longer retry: a 5 ps retry costs over an hour a corner and has not ended, so a stop now fails the bench at once (probe runs, 14 ns long, still retry). The rows lock_typical, lock_corners, power and model_agreement stand in `signoff/pending` until the stop is understood.

## What the stop is

- The ss deck of the clean-clone run, rerun by hand with every node saved from 55 ns: the divided edge came 9 ps after the reference edge at 60.214 ns. 1.7 ns later, at the stop, the sense amplifier's outputs still sat half decided (OUTN 0.54 V and falling, OUTP 0.32 V and rising, the step at its 20 ps limit), while BB held a firm 0. We read it as: once DIV turns in the aperture, the side that was winning loses its path to the tail (XP 20 mV, XN at OUTP), and the latch drifts on subthreshold current.
- Short decks (kit inverters into REF and DIV, the sampler, two cycles, 20 ps limit, chgtol 0.1 fC) stop the same way at all three corners, named at a kit inverter's drain node; with plain two-device inverters in place of the kit cells, and with no sampler (two chains of two inverters), they stop too, named at an inverter's output. Two inverters driven side by side do not stop. The stops move with any change of timing or tolerance, so a single deck proves nothing; we counted stops over decks with random edge timings (seeded, up to 30 ps between REF and DIV, the three corners in turn):

| Options (20 ps limit unless named) | Decks stopped |
|---|---|
| chgtol 0.1 fC (the run's options) | 29 of 45, 19 of 30 |
| default chgtol | 30 of 30 |
| default chgtol, reltol 1e-4 | 44 of 45 |
| gear | 13 of 30 |
| 10 ps limit | 14 of 30 |
| 5 ps limit | 11 of 30 |
| trtol 2 | 16 of 60 |
| trtol 1 | 2 of 60 |
| reltol 2e-4 | 10 of 45 |
| reltol 1e-4 | 1 of 45, 2 of 30 |
| reltol 1e-4, gear | 1 of 45, 1 of 30 |
| 2 ps limit, default options | 0 of 30 |

- On the ss loop deck itself, trtol 1 stopped at the very same instant (61.9205 ns): it shortens no step there. reltol 1e-4 ran on past it to 80 ns, and the tt deck at 1e-4 ran past its stop (452 ns) to 650 ns, the end we gave it, in 1,264 s (107,697 points, 1.8 times the points a nanosecond of the default tolerance).
- At ff, reltol 1e-4 loses the operating point: both gmin steppings and source stepping fail, where the default tolerance needs only dynamic gmin stepping.

| Attempt | Change | Result |
|---|---|---|
| 6 | reltol 1e-4 in the settling run; the run starts from its own operating point found at the default tolerance with VREF held (start run, `.tran 1p 1p`), every node but the source- and bridge-driven ones and the models' internal nodes held there by .ic | ff's operating point converges at once; bench loop (signoff sim at each corner) still stops, at 452.4 ns (tt), 176.5 ns (ss) and 764.3 ns (ff), each 100 to 300 ps after a reference edge that the divided edge followed by 1 to 3 ps. The hand run at tt that ran to 650 ns had started from the old nodesets, with the controller before its REF watchdog; which of the two differences brought the stop back, at the same cycle as at the default tolerance, is not known |
| 7 | bench loop_cost at ff (the transistor run alone, 2 ps step limit, default options) with the blocks of this note | ran past the old stop at 18.3 ns and stopped at 90.3 ns of 92.3 ("cause unrecorded"; 45,460 points, 1,035 s); the transistor run now takes reltol 1e-4 too, its operating point held by .ic as before |

| 8 | the settling decks of attempt 6's runs at tt and ss by hand, with the sense amplifier's fix from the design note on the half-decided sampler in their netlist | tt ran to 650 ns and ss to 300 ns, the ends we gave them, past the stops at 452.4 and 176.5 ns (1,164 s and 574 s) |

| 9 | the sampler's hold devices in the design; bench loop at each corner (signoff sim) | with reltol 1e-4 no settling run stopped, but none had ended when the bench's 90 minutes ran out (83 CPU minutes each) |
| 10 | the settling run back at the default reltol (chgtol 0.1 fC kept), and ended by the controller wrapper's HELD, which rises once LOCK has held 33 falling edges; bench loop at each corner | every settling run ended at HELD, at 1,170 ns (about 290 cycles): 2,180 to 2,412 s of analysis, 124,498 to 141,456 points. LOCK rose at cycle 258 at each corner and held; no stop |

With reltol 1e-4 the transistor runs end at every corner (tt 1,271 s, ss 1,769 s, ff 1,589 s of analysis), so power and model_error_pct are measured even where the settling run stops.

## Cost

A 40 ns piece of the settling deck (hand runs at tt and ss, the machine loaded with eight runs) took 125 s of analysis at reltol 1e-4 and 85 s at the default tolerance, 144 and 92 points a nanosecond; at a 50 ps step limit the tt piece stopped at 0.53 ns, and with the default chgtol both stopped at 0.12 ns. The settling run now ends 33 cycles after LOCK rises instead of running the 527 cycles that preset mode may need at the latest, and costs about 40 CPU minutes a corner, beside the transistor run and the model.

The transistor run's operating point at ss fell through both gmin steppings to source stepping, 27 minutes a run (the probe and the run proper each), since the divider's nodes were not held: a TSPC divider alone needs source stepping too, but in one second. The transistor run now holds the divider at its own operating point with CKDIV at the ring instant's value, and the ss operating point needs only dynamic gmin stepping (1.5 minutes by hand).

A settling run that stops writes its reason into settling_failure.txt in the run folder and prints the figure settling_stop_ns, and the lock rows then have no figure: signoff takes any line but a figure as an error of every row of the bench.

## Status

Closed by attempts 9 and 10: with the sampler's hold devices the settling runs end without a stop at every corner (bench loop, schematic, run folders `build/signoff/loop_C`).
