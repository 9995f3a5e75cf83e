# The counter read a stale count of a slow ring

## Cause

- freq_count's DIV8 side captures its count on the third DIV8 edge after a window boundary, and the REF side read it DRAIN_CYCLES (4) after the boundary. Three DIV8 edges fit in 4 reference cycles only above 6 times the reference: 1.69 GHz at 281.25 MHz, 1.13 GHz at 187.5 MHz.
- The ring's lowest frequency at ss is 0.96 GHz (bench blocks, range_low, CI run of commit 0ecaace, schematic). There three DIV8 edges take 25 ns, 7.0 cycles of a 281.25 MHz reference.
- A read before the capture takes what the held register holds: 0 when it was cleared after the last read, or the count of the window's opening boundary (the gap before the window) when that capture also came after the clear. The design review's fourth review (K6) found it.

## Fix

- DRAIN_CYCLES is 8, which covers three DIV8 edges down to 0.84 GHz at 281.25 MHz. Each count takes 4 cycles more: 28 cycles from reset to the pump at the default sequence.
- `tests/rtl/freq_count_tb.sv` counts a 0.96 GHz ring at 281.25 MHz over 24 windows of both lengths with gaps of 1 to 70 cycles and over 8 windows back to back: each reads 13 or 14 (27 or 28). With DRAIN_CYCLES 4 the same test reads 33 (the gap's count) and 0.

## Results

Model cold starts over the reference range (bench blocks' sweep called from Python on the parameter files of the CI run of 0ecaace, RTL of commit aa7fd8d): the worst lock time is 4.78 µs at ss (281.25 MHz), 4.36 µs at tt and 4.18 µs at ff, against 4.68, 4.20 and 4.04 µs in that CI run with the drain of 4 (the RTL before gives 4.68 µs at ss on the same files here too); the controller note has the runs.
