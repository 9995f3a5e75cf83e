# Lock time near 5 µs at 187.5 MHz

From the real-number model around rivclk_ctrl in bench blocks, with the schematic block runs of the same bench (`signoff sim signoff/rivclk.toml blocks --corner C --out build/signoff/RUN_C`). Model figures, not a layout.

## Cause

- At 187.5 MHz 5 µs holds 937 cycles. The sequence before took 96 start + 138 band search + 78 end-code check + 248 coarse search (four trials of 62) + 192 approach (six 32-cycle slots) + 4 + 128 detection: 886 cycles with the first detection window, and every trailing 1-LSB step cost 32 more.
- With the DAC filter of 7.5 pF and the pump at 40 µA the model gave 4.93 µs at tt, 5.10 µs at ss (187.5 MHz, band 4) and 4.76 µs at ff: one extra step or a second detection window passes 5 µs.
- Bandwidth: band 1 at ff carries 3.0 GHz, and with at most 1.5 of nominal pump current in the slow bands the jitter transfer was 3.89 MHz (model, pump at 35 µA).

## Fix

- Coarse search of three bits: trials at the middle of 64-LSB steps, first code 288, end 80 LSB above the result's step (±48 LSB). One trial of 62 cycles fewer.
- The approach starts at 32 LSB (reach ±63 LSB): one more slot.
- A step of 8 LSB or less settles sooner (about ln(2s) time constants past the integral path's delay), so its slot is 24 cycles; after the search and after the 32- and 16-LSB steps it stays 32.
- The vote is the slot's last 4 BB bits, not 8, so that a 24-cycle slot reads past the delay (about 21 cycles at ss and 187.5 MHz, below).
- Pump: TRIM1 adds 1.0 of nominal instead of 0.5, so trims give 0.75, 1.0, 1.75 and 2.0; table bands 0 to 2 trim 3, band 3 trim 2, band 4 trim 1, bands 5 to 7 trim 0.

Reset to LOCK at 187.5 MHz is now 824 cycles with the first detection window and no trailing step (was 886, 62 fewer), and a trailing step costs 24 cycles: all four fit in 937, a second detection window does not.

## Attempts

ATTEMPTS

## Pump trims

PUMP

## Start slot at 281.25 MHz

START

## Status

STATUS
