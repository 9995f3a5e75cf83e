# Bench window over its CPU ceiling

Bench window took 11.4, 13.8 and 19.8 CPU minutes (tt, ss, ff; clean-clone `.ci/run` of commit b61f99d) against the plan's 10 a corner. Its figures were right; its runs were longer than they had to be.

## Cause

- **A failed guess.** At ff seed 12's operating point at code 0 fails from the nominal point's nodes: 75 s of gmin stepping, source stepping and ngspice's transient operating point, then 75 s more without the plain Newton attempt, then the deck's power-up (142 s beside a bands run, and about 340 s in CI, where the other 47 points took about 50 s). From nothing the same `.op` (a copy of the bench's deck, run by hand, not committed) converges in 3.5 s of gmin stepping, to VREG 0.4554 V, where the power-up ends (0.4554 V).
- **The power-up's record.** It kept every node at every time point: a 1 GB raw file at ff, 4.7 GB in the reader, to take one instant (bench window at ff on commit c7ca2b2, beside a bands run).
- **Run lengths capped at the ring bench's.** A ring run holds four periods after a 2 ns start-up, which needs more than 6 ns under about 1.7 GHz. The run-length rule was capped at 6 ns, so the slowest points ran 6 ns, showed too few periods, and ran again over 12 ns (whole path) or 18 ns (table). The lowest frequency's confirmation at tt, on the whole path, ran 6 and then 12 ns where 6.8 ns would do, and every table point of a band ran as long as its slowest.

## Attempts

| Attempt | Result |
|---|---|
| A larger step limit for the ring runs of the table (5 and 10 ps against 2 ps; band 4 and band 0 at ff, copies of the bench's decks, not committed) | the ring does not start: no period after start-up, 61 time points in 6 ns. Not kept |
| Gmin and source stepping off for the attempt from the guess (seed 12's deck at ff) | 66 s against 75 s: ngspice's transient operating point takes most of it. Not kept |
| The fix below | kept |

## Fix

- An operating point whose guess fails runs once from nothing, with the plain Newton attempt and, where that fails, without it. Only then does the power-up give the point.
- The power-up keeps its last 200 ns, the part that `settled_tail` judges.
- `ring.short_stop` has no cap: a slow ring runs as long as its periods need. A run that shows too few periods runs once more as long as the periods it did show need, at least 1.2 times the first.
- In the table each point of a band runs as long as the point below it needs at that one's own frequency, since it runs faster. The reset band runs first; every other band's first point runs as long as it needs if the bands step by 15% above the reset band and 25% below it, which bound bench ring's steps at every corner (16.3 to 24.4%), so that the slow bands at ss no longer run 6 ns before their long run.

## Result

Bench window, schematic, in clean-clone `.ci/run`s with every bench side by side: b61f99d before, df48c2a with every change above but the last, 456a3cd with the last too. CPU in seconds, by purpose.

| | tt b61f99d | tt df48c2a | tt 456a3cd | ss b61f99d | ss df48c2a | ss 456a3cd | ff b61f99d | ff df48c2a | ff 456a3cd |
|---|---|---|---|---|---|---|---|---|---|
| operating points | 58 | 49 | 51 | 73 | 59 | 59 | 542 | 144 | 126 |
| spread by block | 51 | 48 | 47 | 56 | 46 | 47 | 55 | 37 | 38 |
| load ring | 16 | 13 | 12 | 16 | 13 | 13 | 19 | 16 | 16 |
| ring table | 321 | 238 | 233 | 380 | 291 | 258 | 312 | 233 | 202 |
| confirmation | 239 | 183 | 168 | 301 | 196 | 178 | 259 | 135 | 119 |
| whole bench | 684 | 531 | 511 | 825 | 605 | 554 | 1187 | 564 | 501 |

- The figures did not move: fmin 1.67, 1.149 and 2.460 GHz, fmax 6.802, 5.114 and 8.812 GHz, least overlap 37.8, 26.6 and 43.8% (tt, ss, ff), each at the same seed and band as before.
- No point came from a power-up (`operating_point_fallbacks = 0`); seed 12 at ff now takes the failed guess (75 s) and the point from nothing.
- The table's time points went from 107,540, 137,594 and 94,950 (b61f99d) to 102,490, 130,376 and 87,500 (df48c2a) and 96,973, 117,025 and 84,800 (456a3cd). At df48c2a each later point ran as long as the point below it needs at 85% of that one's frequency, and the slow bands' first points at ss still ran 6 ns before their long run.
- Before the first `.ci/run` of df48c2a, the same code ran by hand at three corners side by side (runs `w3_tt`, `w3_ss`, `w3_ff` of commit 73a8b26): 465, 538 and 508 s.
- The same changes cut bench blocks' whole-path runs and ring fits: 23.5 to 24.4 CPU minutes a corner before, 17.1 to 17.8 after, with the same range figures.
