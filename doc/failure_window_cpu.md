# Bench window over its CPU ceiling

Bench window took 11.4, 13.8 and 19.8 CPU minutes (tt, ss, ff; clean-clone `.ci/run` of commit b61f99d) against the plan's 10 a corner. Its figures were right; its runs were longer than they had to be.

## Cause

- **A failed guess.** At ff seed 12's operating point at code 0 fails from the nominal point's nodes: 75 s of gmin stepping, source stepping and ngspice's transient operating point, then 75 s more without the plain Newton attempt, then the deck's power-up (142 s alone, about 300 s in CI). From nothing the same `.op` converges in 3.5 s of gmin stepping, to VREG 0.4554 V, where the power-up ends (0.4554 V).
- **The power-up's record.** It kept every node at every time point: a 1 GB raw file at ff, 4.7 GB in the reader, to take one instant.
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
- `ring.short_stop` has no cap: a slow ring runs as long as its periods need. A run that shows too few periods runs once more as long as the periods it did show need, at least 1.2 times the first. Each table point of a band runs as long as the point below it needs.

## Result

Bench window, schematic, runs `w3_tt`, `w3_ss` and `w3_ff` of commit 73a8b26, the three corners side by side with a bands run (seven of eight cores busy). CPU in seconds, by purpose; the CI run of b61f99d ran beside every other bench, so its CPU reads higher for the same work. A run of the earlier code at ff beside a bands run took 812 s, of which 336 s were operating points.

| | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| operating points | 58 | 55 | 73 | 58 | 542 | 113 |
| spread by block | 51 | 49 | 56 | 45 | 55 | 39 |
| load ring | 16 | 14 | 16 | 14 | 19 | 20 |
| ring table | 321 | 204 | 380 | 266 | 312 | 205 |
| confirmation | 239 | 143 | 301 | 154 | 259 | 132 |
| whole bench | 684 | 465 | 825 | 538 | 1187 | 508 |

- The figures did not move: fmin 1.67, 1.149 and 2.460 GHz, fmax 6.802, 5.114 and 8.812 GHz, least overlap 37.8, 26.6 and 43.8% (tt, ss, ff), each at the same seed and band as before.
- No point came from a power-up (`operating_point_fallbacks = 0`); seed 12 at ff now takes the failed guess (75 s) and the point from nothing.
