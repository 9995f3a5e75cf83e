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

The settling run sets `.option chgtol=1e-16` with a 20 ps step limit (a 100 ps limit with a step guard since attempt 11). The transistor run keeps a 2 ps step limit, which the ring needs anyway. The behavioural divider's bridge used 100 ps edges (20 ps since attempt 11), and two kit inverters behind it restore a sharp edge at the detector and sampler.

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

## Step guard (attempt 11)

Attempt 10's settling runs took 2,180 to 2,412 s of analysis a corner at the 20 ps step limit, too long for bench loop to fit in 35 minutes a corner. We looked for a longer limit between edges that still ends without a stop. Every figure here is from the schematic: short decks, or the settling decks of a bench loop run at this project state (tt, ss, ff) rerun by hand.

### Short decks

`tests/cases/sampler_stop_decks.py` writes and runs them. REF comes from a 20 ps source through two INVx2 and DIV from a ramp through two INVx1, as in the settling deck, into the sampler, with BB into an INVx1 and 1 fF wires, for three reference cycles. Each DIV edge meets its REF edge at the sampler within a seeded random ±30 ps. Deck i runs at tt, ss, ff in turn with seed 1 + i, 60 decks a setting unless named. The decks have no PFD, pump or controller. The settings with 20 ps bridge edges first kept the advance of the DIV ramp measured for 100 ps edges, so their DIV edges met REF from 42 ps early to 18 ps late. The rows marked "measured advance" place them within ±30 ps.

The guard is an XSPICE `triangle` oscillator that drives nothing. Its control is the largest difference between a guarded node and a copy lagged by an RC, both read through controlled sources, so it runs fast for a short while after each edge of a guarded node and at 1 MHz elsewhere. ngspice takes a time point at each of its corners and the step after it at first order. A variant puts a sine on a capacitor instead, whose truncation error holds the step near a 7.5th of its period (measured alone).

| Setting (generator name) | Step limit | Bridge edges | Guard: nodes, time between corners, lag | Decks stopped |
|---|---|---|---|---|
| step20, the setting before this attempt | 20 ps | 100 ps | none | 13 of 60 (9 ff, 3 tt, 1 ss) |
| step50, step100, step200 | 50, 100, 200 ps | 100 ps | none | 36, 20, 20 of 60 |
| xmu4, xmu3 (`xmu` 0.4, 0.3) | 20 ps | 100 ps | none | 16, 35 of 60 |
| outputs100, outputs200 | 100, 200 ps | 100 ps | REF, DIV, 20 ps, 100 ps | 17, 16 of 60 |
| raw100, raw200 | 100, 200 ps | 100 ps | SOURCE, REF, DIVRAW, DIV, 20 ps, 50 ps | 2, 1 of 60 |
| raw100_10 | 100 ps | 100 ps | the same, 10 ps corners | 0 of 60 |
| wave100, wave200 | 100, 200 ps | 100 ps | the same nodes, sine for a 20 ps step | 31, 24 of 60 |
| sources200 | 200 ps | 100 ps | SOURCE, DIVRAW, 20 ps, 50 ps | 3 of 60 |
| edge20, edge20_step100, edge20_step200 | 20, 100, 200 ps | 20 ps | none | 5, 6, 6 of 60 |
| edge20_step100 with trtol 1, trtol 10, reltol 2e-3 | 100 ps | 20 ps | none | 0, 35, 52 of 60 |
| edge20_sources200 and its variants (10, 40, 80 ps corners; 25 ps lag) | 200 ps | 20 ps | SOURCE, DIVRAW, 20 ps, 50 ps | 0 of 60 each |
| edge20_raw200_10 | 200 ps | 20 ps | SOURCE, REF, DIVRAW, DIV, 10 ps, 50 ps | 0 of 60 |
| edge20_s80t25 | 200 ps | 20 ps | SOURCE, DIVRAW, 80 ps, 25 ps | 0 of 120 |
| edge20_s160t25 | 200 ps | 20 ps | SOURCE, DIVRAW, 160 ps, 25 ps | 0 of 120, and 0 of 120 at seeds 1001 to 1120 |
| edge20_s160t25_step100 (the candidate) | 100 ps | 20 ps | SOURCE, DIVRAW, 160 ps, 25 ps | 0 of 120 |
| edge20_s160t25_step100_advance3, the candidate, measured advance | 100 ps | 20 ps | SOURCE, DIVRAW, 160 ps, 25 ps | 0 of 120 |
| edge20_step100_advance3, measured advance | 100 ps | 20 ps | none | 7 of 60 |
| edge20_s80t25 with chgtol 1 fC, 0.5 fC | 200 ps | 20 ps | as edge20_s80t25 | 18, 8 of 60 |
| edge20_s20t50_chg1f | 200 ps | 20 ps | SOURCE, DIVRAW, 20 ps, 50 ps, chgtol 1 fC | 31 of 60 |
| edge20_s80t25, edge20_s160t25 with reltol 2e-3 | 200 ps | 20 ps | as named | 1 of 120 each |
| edge20_s160t25_gear | 200 ps | 20 ps | as edge20_s160t25 | 0 of 60, 27% more points |
| edge20_s80t25 with trtol 10, 14; edge20_s20t25_trtol10 | 200 ps | 20 ps | as named | 0 of 60 each |

- The setting before this attempt stops in 13 of 60 short decks, each while the DIV chain switches across a 20 ps step. Attempt 10's settling runs at that setting did not stop, so the short decks compare settings with each other and do not stand in for the loop.
- A longer limit alone stops more often. The sine guard, which only shortens the step, does not help. The triangle's corners do, once they follow the sources (SOURCE, DIVRAW) rather than REF and DIV, which switch later.
- With 20 ps bridge edges a corner now and then is enough: 160 ps between corners and a 25 ps lag give no stop in 240 decks at a 200 ps limit and in 240 at 100 ps (120 of them with the measured advance), where the same decks without the guard stop in 7 of 60.
- A charge tolerance above 0.1 fC or reltol 2e-3 brings stops back under the guard, so both stay. trtol 10 and 14 left the guarded decks' point counts unchanged, and in the tt settling deck a separate `.option trtol=1` line changed nothing; we have not found why.
- A second `chgtol` on the same `.option` line is ignored (the first one holds), so each option is written once.

### The tt settling deck, first 100 ns

The settling deck of the bench loop run at tt, cut at 100 ns and run by hand, one after the other with other runs on the machine (load 3 to 8), so CPU seconds compare only roughly and Newton iterations are the steadier measure. The guard follows SOURCE, DIVRAW and DIV8RAW unless named ("all six": SOURCE, REF, DIVRAW, DIV, DIV8RAW, DIV8).

| Setting | Points a ns | Newton iterations | Rejected points | CPU s | Result |
|---|---|---|---|---|---|
| 20 ps, 100 ps bridge (before) | 99.8 | 34,580 | 2,086 | 71 | ran |
| 100 ps, 100 ps bridge, no guard | | | | | stopped at 0.54 ns, the first DIV8 edge |
| 200 ps, 100 ps bridge, no guard | | | | | stopped at 0.54 ns |
| 200 ps, 100 ps bridge, 20 ps corners, 50 ps lag | 118.2 | 42,323 | 2,690 | 88 | ran |
| 200 ps, 100 ps bridge, all six, 20 ps corners, 50 ps lag | 124.8 | 43,798 | 2,714 | 85 | ran |
| 100 ps, 100 ps bridge, all six, 10 ps corners, 50 ps lag | 170.5 | 55,930 | 3,210 | 105 | ran |
| 200 ps, 100 ps bridge, all six, 10 ps corners, 50 ps lag | 170.5 | 56,157 | 3,182 | 110 | ran |
| 100 ps, 20 ps bridge, no guard | 68.5 | 27,319 | 1,946 | 57 | ran |
| 200 ps, 20 ps bridge, no guard | 65.0 | 26,779 | 1,942 | 58 | ran |
| 100 ps, 20 ps bridge, 20 ps corners, 50 ps lag | 114.9 | 39,998 | 2,516 | 79 | ran |
| 200 ps, 20 ps bridge, 20 ps corners, 50 ps lag | 112.2 | 39,833 | 2,557 | 79 | ran |
| 200 ps, 20 ps bridge, 20 ps corners, 25 ps lag | 96.2 | 35,623 | 2,180 | 91 | ran |
| 200 ps, 20 ps bridge, 80 ps corners, 50 ps lag | 81.6 | 31,431 | 2,191 | 79 | ran |
| 200 ps, 20 ps bridge, 80 ps corners, 25 ps lag | 75.6 | 29,909 | 2,029 | 73 | ran |
| 200 ps, 20 ps bridge, 160 ps corners, 25 ps lag | 72.5 | 28,978 | 2,014 | 73 | ran |
| the same with reltol 2e-3 | 58.4 | 23,411 | 1,552 | 56 | ran |
| 200 ps, 20 ps bridge, 80 ps corners, 25 ps lag, reltol 2e-3 | 61.8 | 24,413 | 1,578 | 62 | ran |
| 200 ps, 20 ps bridge, 80 ps corners, 25 ps lag, chgtol 1 fC | 44.6 | 18,353 | 959 | 44 | ran |
| 100 ps, 20 ps bridge, 160 ps corners, 25 ps lag (the candidate) | 75.0 | | | | ran, from the whole run below |

- Most points sit in the 100 to 200 ps after each edge, where the truncation error holds the step at 1 to 2 ps. The step limit only governs the stretches between, so the longest limit saves at most a third of the points.
- Dense guards add more points than the longer limit saves, as the dense breakpoints in the tool notes (ngspice) did. The sparse guard (160 ps corners, 25 ps lag) adds 8% to the iterations of the 20 ps bridge alone at 200 ps.
- The settings that cut most (reltol 2e-3, chgtol 1 fC) stop in the short decks.

### The ff probe run

The probe run (14 ns, divider edges only, no reference edge) of the ff settling deck, 20 ps bridge edges unless named:

| Setting | Result | Points | Newton iterations |
|---|---|---|---|
| 20 ps, 100 ps bridge (before) | ran | 1,213 | 3,950 |
| 100 ps, no guard | ran | 720 | 2,671 |
| 100 ps, 160 ps corners, 25 ps lag | ran | 817 | 2,960 |
| 100 ps, 80 ps corners, 25 ps lag | ran | 842 | 3,037 |
| 100 ps, 40 ps corners, 25 ps lag | ran | 924 | 3,251 |
| 100 ps, 20 ps corners, 50 ps lag | ran | 1,319 | 4,222 |
| 200 ps, 160 ps corners, 25 ps lag | stopped at 3.50 ns | | |
| 200 ps, 80 ps corners, 25 ps lag | stopped at 11.5 ns | | |
| 200 ps, 20 ps corners, 25 ps lag | stopped at 9.51 ns | | |
| 200 ps, 20 ps corners, 50 ps lag | ran | 1,226 | 4,635 |

At ff a 200 ps limit stops after the divider edges with the sparse guards, so the candidate takes 100 ps.

### Whole settling runs

The settling decks of the bench loop runs at each corner by hand at the candidate setting (100 ps limit, 20 ps bridge edges, guard on SOURCE, DIVRAW and DIV8RAW with 160 ps corners and a 25 ps lag, chgtol 0.1 fC, default reltol). Each first ran its probe at that setting and took its reference schedule from the probe's divided edges, as bench loop does. The three ran side by side on an otherwise quiet machine (load 3 to 4).

| Corner | End | LOCK from cycle | Code range, end | Median phase error | Points | Points a ns | Newton iterations | CPU s | Result |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1,170.3 ns, HELD | 258 | 277 to 279, 277 | 0.6 ps | 80,386 | 68.7 | 303,687 | 621 | locked, no stop |
| ss | 1,170.3 ns, HELD | 258 | 37 to 39, 37 | -2.1 ps | 75,690 | 64.7 | 285,782 | 586 | locked, no stop |
| ff | 1,170.3 ns, HELD | 258 | 349 to 351, 349 | 0.1 ps | 88,145 | 75.3 | 336,935 | 689 | locked, no stop |
| tt, the setting before (20 ps, 100 ps bridge), beside bench loop at tt | 1,170.3 ns, HELD | 258 | 277 to 279, 277 | 0.5 ps | 110,682 | 94.6 | 369,846 | 765 | locked, no stop |

Attempt 10 at the 20 ps limit gave the same lock cycle, 258, and the same code ranges (277 to 279, 37 to 39, 349 to 351) with median errors of 0.5, -2.2 and -0.1 ps, from 124,498 to 141,456 points. At tt on a quiet machine the candidate takes 27% fewer points, 18% fewer Newton iterations and 19% less CPU time (621 s against 765 s) than the old one. Attempt 10's 2,180 to 2,412 s came from a machine loaded with other benches: about 5.4 ms a Newton iteration at tt (the tool notes' breakdown of that run) against 2.0 ms here.

### Bench loop with the candidate

We wrote the candidate into `settling_deck` (probe, start and settling runs) and ran bench loop (signoff sim) at each corner, the machine carrying other benches from the middle of the ss run on.

| Corner | Wall time | Settling run | Rows |
|---|---|---|---|
| tt | 24.3 minutes | no stop, LOCK from cycle 258, code 277 to 279, 626 CPU s, ended 6 minutes before the transistor run (814 CPU s) | all met, model_agreement 3.3% |
| ss | 22.8 minutes | no stop, LOCK from cycle 258, code 37 to 39, 721 CPU s | all met but model_agreement (33.6%, the pending row at ss) |
| ff | stopped by us | probe and settling run stopped with "timestep too small" at 42.9 ps, before any reference edge (the probe's 25 ps retry ran) | settling rows failed |

- The ff bench's own probe deck stops at 42.9 ps with the guard, without it, with 20 ps corners, with 80 ps corners and at a 50 ps limit. At 20 ps it runs. Our hand run of the ff probe at 100 ps had run, from the start state of the bench run at the old setting. The two start states differ by 0.15 mV at most (pump and PFD nodes), and the guard's own nodes do not matter (the deck without their `.ic` lines stops too).
- The ff start state leaves the PFD's reset loop balanced near mid-rail (rst 0.276 V, rst_b 0.353 V). It resolves in the first tens of picoseconds, and the step, doubling from the start, reaches 41 ps there: with a 20 ps limit it cannot. A divided edge delayed by 200 ps or 1 ns (d_osc's output delays) leaves the stop at 42.9 ps, so the edge at time 0 is not its cause. How the resolution hangs on the 0.15 mV differences is not known.
- The guard now also runs with 20 ps corners over the first nanosecond (a controlled source of time added to its control). The ff bench probe deck then runs (939 points, 3,355 iterations), and so do the whole settling decks of the three bench runs by hand, each from the bench's own start state and schedule:

| Corner | End | LOCK from cycle | Code range, end | Median phase error | Points | Newton iterations | CPU s | Result |
|---|---|---|---|---|---|---|---|---|
| tt | 1,170.3 ns, HELD | 258 | 277 to 279, 277 | 0.6 ps | 80,547 | 304,376 | 671 | locked, no stop |
| ss | 1,170.3 ns, HELD | 258 | 37 to 39, 37 | -2.2 ps | 75,838 | 286,171 | 637 | locked, no stop |
| ff | 1,170.3 ns, HELD | 258 | 349 to 351, 349 | 0.0 ps | 88,181 | 337,038 | 736 | locked, no stop |

- The three ran side by side with other benches on the machine for their first half. The short decks at this setting (edge20_s160t25_step100_start, measured advance) stop in 0 of 120.

## Status

Closed by attempts 9 and 10: with the sampler's hold devices the settling runs end without a stop at every corner (bench loop, schematic, run folders `build/signoff/loop_C`).

Attempt 11 moves the settling run to a 100 ps step limit with the step guard (corners every 160 ps for about 80 ps after each edge of SOURCE, DIVRAW and DIV8RAW, every 20 ps over the first nanosecond) and 20 ps divider bridge edges, with chgtol 0.1 fC and the default reltol kept. Its settling decks end at HELD at every corner with LOCK from cycle 258 and the code ranges of attempt 10, by hand from the bench runs' own decks, and bench loop met its rows at tt and ss (ss short of model_agreement, the pending row) before the start guard was added. At tt on a quiet machine the settling run took 19% less CPU time than at the 20 ps limit (621 s against 765 s), less than the transistor run beside it (814 s), which now sets bench loop's length. Attempt 10's 2,180 to 2,412 s came with the machine loaded, so the bench's wall time depends on the load as much as on the step.

Bench loop at ff (signoff sim) with the start guard in `settling_deck`: its probe ran at 100 ps and its settling run ended at HELD with no stop, LOCK from cycle 258, code 349 to 351 (88,399 points, 778 CPU s). We stopped the bench during its transistor run, so its rows and wall time are not measured. The short decks stop at the old setting (13 of 60) where the loop did not, so they rank settings and do not prove a setting free of stops.

In the clean-clone `.ci/run` of commit 276589d (bench loop, schematic) the settling runs ended at HELD with no stop and no retry at every corner: LOCK from cycle 258, codes 277 to 279, 37 to 39 and 349 to 351, 100,460, 94,458 and 111,793 points, 558, 541 and 617 s of CPU (tt, ss, ff). The run of the commit before the start term (ce2833c) stopped at ff at 42.9 ps as above and ran to HELD on its 25 ps retry, which bench loop keeps for a settling run that stops (139,750 points, 779 s).

## trtol under XSPICE (attempts 12 and 13)

ngspice lowers trtol from its default of 7 to 1 in any circuit that holds an XSPICE device, unless the control variable `xtrtol` is set; every loop run's log says so ("Reducing trtol to 1 for xspice 'A' devices"). So every settling and transistor run has run at trtol 1, and a `.option trtol` line in them changes nothing, which is why the separate `.option trtol=1` line in the tt settling deck changed nothing (attempt 11). The same holds for attempt 11's short decks: those with the step guard (an XSPICE triangle) ran at trtol 1 whatever trtol they named, and those without it at the trtol they named, 7 by default. The guard's rows and the unguarded rows therefore differ in trtol as well as in the guard; the one unguarded row at trtol 1 (edge20_step100 with trtol 1) stopped in 0 of 60, as the guarded rows did.

### Attempt 12: the transistor run

The transistor deck of bench loop at tt of commit 21a60ed (schematic) by hand, one run at a time beside other runs on the machine (load 4 to 8), reltol 1e-4 throughout. The phase errors are those of bench loop's own measure from the run's records; "against 2 ps" is the RMS difference of the ten cycles from the step against the 2 ps run's, in percent of its RMS, as model_error_pct takes it; "model" is model_error_pct against the model trajectory of that bench run (the model started from the 2 ps run's offset, so it reads a little off for the others).

| Max step | trtol | Solver | Points | Rejected | Newton iterations | CPU s | Offset before the step | Error at the step, ten cycles on | Against 2 ps | Model |
|---|---|---|---|---|---|---|---|---|---|---|
| 2 ps (bench) | 1 | sparse | 38,517 | 4,580 | 138,970 | 596 | 798 ppm | 959.4, 77.9 ps | | 5.67% |
| 4 ps | 1 | sparse | 36,367 | 8,588 | 136,067 | 556 | 344 ppm | 966.1, 86.5 ps | 1.57% | 4.15% |
| 5 ps | 1 | sparse | 36,952 | 9,535 | 139,108 | 543 | 275 ppm | 967.3, 89.1 ps | 1.98% | 3.77% |
| 2 ps | 7 | sparse | 28,573 | 0 | 108,490 | 379 | 712 ppm | 960.6, 79.5 ps | 0.29% | 5.39% |
| 4 ps | 7 | sparse | 19,167 | 2,506 | 79,634 | 299 | -622 ppm | 980.5, 106.4 ps | 5.39% | 1.46% |
| 2 ps | 7 | KLU | 28,573 | 0 | 108,494 | 368 | 712 ppm | 960.6, 79.5 ps | 0.29% | 5.39% |

- At trtol 1 the truncation error, not the 2 ps limit, sets most steps: a longer limit takes fewer points but rejects twice as many, for 7 to 9% less CPU.
- A longer limit moves the ring's own frequency: 450 ppm at 4 ps, 1,420 ppm at 4 ps with trtol 7. The 2 ps limit stays.
- trtol 7 at the 2 ps limit takes 26% fewer points with none rejected, and 36% less CPU, for phase errors within 1.7 ps of the 2 ps run and an offset 86 ppm from it.

Kept: trtol 7 (`set xtrtol=7` in a control block ahead of the deck's own) with the 2 ps limit and reltol 1e-4, on KLU; the bench checks the run's log for ngspice's "Override trtol to 7" and fails without it. The settling run keeps trtol 1: the short decks' rows at trtol 2 and above stop far more often (attempt 11, and the table before it).

### Attempt 13: the settling run without the edge guard

The guard's corners follow SOURCE and DIVRAW; its start term holds 20 ps corners over the first nanosecond. With the controller's DIV8 taken from the oscillator's digital output (design note on the loop's cost) and KLU, the tt settling deck of the same bench run by hand with the start term alone (no corners after edges) took 64,078 points (12,869 rejected) and 196,610 Newton iterations against 65,772 (13,025) and 203,043 with the guard, 3% fewer, with the same lock cycle (229), codes (133 to 137, 135 at the end) and median phase error (0.82 against 0.81 ps). Its CPU time, 408 s against 444 s, moved with the machine's load more than with the points. Not kept: 3% does not pay for a guard whose removal was not run at ss and ff, where the stops came.
