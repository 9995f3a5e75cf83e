# Room in CI

A clean-clone `.ci/run` of commit 21a60ed took 6,739 s and 672 CPU minutes on a machine about 2.1 times slower per core than ours, against CI's 7,200 s (design review, L10). On ours the run of 7cb6e88 took 3,093 s and 318.5 CPU minutes. The target is 2,400 s and 250 CPU minutes here, with no single run over a third of the whole.

## Cause

- **Work done twice.** Bench loop ran its own model block runs (480 s of CPU a corner), most of them decks that bench blocks had just run. The Rp fault reran the whole of bench blocks at every corner (809 to 884 CPU s each), though the patch reaches only the charge pump.
- **The long pole.** Bench loop's settling run was one ngspice process of 754 to 879 CPU s; an analog DIV8 held 28% of its points (design note on the loop's cost). The transistor run ran at trtol 1, which ngspice sets for XSPICE devices (design note on the loop time step, attempt 12).
- **Bench supply** spent 41 to 44 s a whole-path run in gmin stepping (design note on bench supply's CPU).
- **The order.** signoff starts eight bench-and-corner jobs at a time, in the order of the rows that need them: bench loop waits behind blocks, noise and supply, so its settling run ends the spec check (run of 90259be: loop started 12 minutes in).

## Fix

- **Run store** (`benches/store.py`). Each ngspice run's log and output files are kept under the digest of the deck as ngspice reads it: every included file's text in place of its path, of the cell netlist only the subcircuits the deck's instances reach, comments dropped, and ngspice's version and binary. A deck with a noise source, a file source, d_cosim or a shell command is never stored, nor is a failed run. A lock on the key holds a second process until the first has stored it. A stored run's cost file reads 0 CPU s and gives the CPU it stands for; `make cost` counts stored runs apart.
- **Decks that stay the same.** The ring deck carries VREG and VFINE to 0.1 µV (under 0.5 ppm of frequency) and the reset band's load is taken to four digits, so that an operating point that moves by less (Rp tripled moves VREG by about 1 nV at load and the idle points by up to 2 µV) gives the same decks.
- **Bench loop's model fits** take the ring's points at bench blocks' reset-band load, so that its ring fits are bench blocks' decks; the regulator, DAC and slow points stay at the preset's load.
- Bench loop: the settling run counts the oscillator's digital edges as DIV8, both runs on KLU, the transistor run at trtol 7. Bench supply: a pump guess with the detector idle, KLU, `minutes = 40`. Bench logic's output test runs one case.
- **Yardstick.** `make cost` first runs bench ring's nominal deck at tt (one ngspice process, never stored) and gives every time in its units.

## Result

Clean-clone `.ci/run` of commit 90259be, empty HOME, 8 cores, the machine otherwise idle; yardstick 5.79 CPU s (6.92 s at the end of the busier run of ea16088).

| | 7cb6e88 | 90259be |
|---|---|---|
| whole `.ci/run` | 3,093 s | **2,458 s** (424 yardstick runs) |
| CPU, user and system | 318.5 min | **270.4 min** |
| tests | 162 s | 135 s |
| spec check | 2,251 s | 1,908 s |
| faults | 668 s | 401 s |
| Rp fault, bench blocks CPU by corner (tt, ss, ff) | 809, 884, 845 s | 498, 515, 408 s |
| bench loop's block runs, CPU by corner (tt, ss, ff) | 480, 518, 453 s | 196, 191, 135 s (57 to 61 of 70 runs stored); its preset at tt and ss wholly from bench noise's runs |
| longest run (settling run at ss), wall | | 934 s, 38% of the whole |

- Every row keeps its figure except where the model's noisy transfer moved within its jackknife scatter: peaking at tt 1.77 to 1.64 dB (scatter 0.79 dB), bw_max at tt 12.524 to 12.525 MHz; and lock_corners at ff, where LOCK rises at cycle 210 against 209.
- **Not met**: 2,400 s by 58 s, 250 CPU minutes by 20, and the third by the settling run at ss. CPU seconds of one deck read 30 to 45% higher in CI than on a quiet machine: the settling run at ss took 724 CPU s in CI and 501 alone, bench supply 580 against 363. With loop starting twelve minutes in, its chain decides the end.
- Levers not yet tried: the tests beside the spec check, bench blocks on four workers for the faults' two jobs, operating points with the kit cells' nodes as `.nodeset` (33 to 23 s a run at tt, one run only), and the settling run's points after the reference's rising edge (93 a cycle).
