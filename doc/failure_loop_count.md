# Count check after the quarter-period step

Every run in this note is a schematic simulation of bench loop at tt (`signoff sim signoff/rivclk.toml loop --corner tt`).

The transistor run now starts in lock and steps the reference a quarter period earlier after two cycles. Its first run at tt failed the count check, `transistor_count_ok = 0`, with `transistor_ratio = 15.955` against 16 ± 0.01. The loop itself counted right: no slip, and the error fell from 966 to 139 ps over the ten cycles.

## Cause

The ratio was the median divided period over the median output period, over the last eight cycles. After a 1 ns step each pump pulse is a few hundred picoseconds long, so VFINE kicks the ring faster for part of every cycle. The median output period is then a slow one, and the ratio reads low. With the tenth-period step of the earlier run the last cycles had settled and the two medians agreed.

## Fix

The count follows the output's phase: at each divided edge, the number of whole and fractional CK0 periods since the first CK0 edge, and the ratio is its growth over the divided periods of the window. The same tt run gives 15.9994. `tests/test_loop.py` holds a case with uneven periods that the median ratio would misread.
