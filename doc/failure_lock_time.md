# Lock time near 5 µs at 187.5 MHz

From the real-number model around rivclk_ctrl in bench blocks, with the schematic block runs of the same bench (`signoff sim signoff/rivclk.toml blocks --corner C --out build/signoff/RUN_C`). Model figures, not a layout.

## Cause

- At 187.5 MHz 5 µs holds 937 cycles. The sequence before took 96 start + 138 band search + 78 end-code check + 248 coarse search (four trials of 62) + 192 approach (six 32-cycle slots) + 4 + 128 detection: 886 cycles with the first detection window, and every trailing 1-LSB step cost 32 more.
- With the DAC filter of 7.5 pF and the pump at 40 µA the model gave 4.93 µs at tt, 5.10 µs at ss (187.5 MHz, band 4) and 4.76 µs at ff: one extra step or a second detection window passes 5 µs.
- Bandwidth: band 1 at ff carries 3.0 GHz, and with at most 1.5 of nominal pump current in the slow bands the jitter transfer was 3.89 MHz (model, pump at 35 µA).

## Fix

- Coarse search of three bits: trials at the middle of 64-LSB steps, first code 288, end 80 LSB above the result's step (±48 LSB). One trial of 62 cycles fewer.
- The approach starts at 32 LSB (reach ±63 LSB): one more slot.
- A step of 8 LSB or less settles sooner (about ln(2s) time constants past the integral path's delay), so its slot is 28 cycles; after the search and after the 32- and 16-LSB steps it stays 32.
- The vote is the slot's last 4 BB bits, not 8, so that it reads past the delay (22 cycles at ss and 187.5 MHz, below).
- Pump: TRIM1 adds 1.0 of nominal instead of 0.5, so trims give 0.75, 1.0, 1.75 and 2.0; table bands 0 to 2 trim 3, band 3 trim 2, band 4 trim 1, bands 5 to 7 trim 0.

Reset to LOCK at 187.5 MHz is now 840 cycles with the first detection window and no trailing step (was 886, 46 fewer), and a trailing step costs 28 cycles: three fit in 937, a fourth or a second detection window does not.

## Attempts

Model runs of bench blocks (run folders `build/signoff/blocks_C`, `blocks2_C`, `blocks3_C` at the commits named). Lock time at 187.5 / 250 / 281.25 MHz in µs; jitter transfer bandwidth, least and most of the three references, in MHz.

| Attempt | Commit | tt | ss | ff | Bandwidth tt / ss / ff |
|---|---|---|---|---|---|
| before, four coarse trials, 32-cycle slots, vote 8 | main | 4.93 at 187.5 | 5.10 / 3.70 / 4.99 | 4.76 at 187.5 | ff band 1: 3.89 (pump at 35 µA) |
| 1: three coarse trials, approach from 32 LSB, 24-cycle small slots, vote 8; new trims | d9baa1c | 4.56 / 3.42 / 3.41 | **5.37** / 3.83 / 3.29 | 4.56 / 3.32 / 3.12 | 8.24–9.09 / 5.69–9.73 / 6.91–14.20 |
| 2: as 1, vote of 4 bits | 9748568 | 4.56 / 3.42 / 3.41 | **5.37** / 3.83 / 3.29 | 4.56 / 3.32 / 3.12 | 8.24–9.02 / 6.03–9.73 / 6.91–14.20 |
| 3: as 2, 28-cycle small slots | 13f626d | 4.66 / 3.50 / 3.46 | 4.66 / 3.90 / 3.41 | 4.66 / 3.39 / 3.11 | 8.31–8.89 / 6.02–9.73 / 6.93–14.26 |

The row before is from the runs at main, not rerun here.

- Attempt 1 saves 62 cycles, but at ss and 187.5 MHz (band 4) the approach ran 385, 384, 383 against a target near 384.3: the vote after the step to 384 read BB still high. The 1/128 gear started 1 LSB low at cycle 749, saw no BB sign change in its first detection window and locked in the second, at cycle 1,006.
- Attempt 2: BB turned 22 cycles after that step, so a vote over cycles 20 to 23 still read three high bits of four. No decision changed anywhere.
- Attempt 3: the vote over cycles 24 to 27 reads past the delay. 840 cycles (4.48 µs) with no trailing step at 187.5 MHz, 46 fewer than before, and 4 fewer a trailing step. Every corner locks at 187.5 MHz in 4.66 µs (875 cycles).

Attempt 3, every reference (model, `build/signoff/blocks3_C`):

| Corner | 187.5 MHz | 250 MHz | 281.25 MHz | peaking | supply ramp locked |
|---|---|---|---|---|---|
| tt | band 3, trim 2: 4.66 µs, 8.89 MHz | band 4, trim 1: 3.50 µs, 8.31 MHz | band 5, trim 0: 3.46 µs, 8.32 MHz | 0.86 dB | 1 |
| ss | band 4, trim 1: 4.66 µs, 6.02 MHz | band 5, trim 0: 3.90 µs, 7.10 MHz | band 6, trim 0: 3.41 µs, 9.73 MHz | 0.71 dB | 1 |
| ff | band 1, trim 3: 4.66 µs, 6.93 MHz | band 3, trim 2: 3.39 µs, 12.58 MHz | band 3, trim 2: 3.11 µs, 14.26 MHz | 0.83 dB | 1 |

The nine cases span 6.02 to 14.26 MHz, against the 5.6 to 13.5 MHz scaled from the earlier figures; ff at 281.25 MHz keeps 0.74 MHz to the 15-MHz limit.

Bench logic on the tt parameters of `build/signoff/blocks3_tt` (run `build/signoff/logic3`): LOCK 4.651 µs at 187.5 MHz, 3.488 µs at 250 MHz, 3.456 µs at 281.25 MHz; every case passes but missing_edge, whose LOCK stays high 2.0 µs after a left-out REF edge. That case reached its check for the first time; the detector is unchanged.

## Pump trims

Bench pump, schematic (`build/signoff/pump_C`). Sink current at VFINE = VBIAS for trims 0 to 3, and its ratio to trim 1; mismatch of up and down at trim 1 over VBIAS ±0.15 V; VBIAS rejection of 10 mV of supply ripple at 100 MHz.

| Corner | Trim 0 / 1 / 2 / 3 (µA) | Ratio | Mismatch | VBIAS rejection |
|---|---|---|---|---|
| tt | 30.9 / 40.2 / 66.6 / 73.3 | 0.77 / 1 / 1.66 / 1.82 | 3.9% | −56.6 dB |
| ss | 23.3 / 30.1 / 48.2 / 52.6 | 0.77 / 1 / 1.60 / 1.75 | 4.7% | −61.5 dB |
| ff | 42.0 / 54.8 / 92.8 / 104.6 | 0.77 / 1 / 1.69 / 1.91 | 4.4% | −54.2 dB |

- Trims 2 and 3 fall short of 1.75 and 2.0 by 5 to 12%: the mirror compresses at the larger current. The bandwidths above are with these currents.
- The bench measures the mismatch at trim 1 only.

Trims 2 and 3 by hand: bench pump's DC decks of those trims from `build/signoff/pump_C`, rerun in ngspice with the switch drive reversed for the source (scratch decks, not a bench). Up / down mismatch at VFINE = VBIAS − 0.15, VBIAS, VBIAS + 0.15 V:

| Corner | Trim 2 | Trim 3 |
|---|---|---|
| tt | 4.8 / 3.7 / 4.8% | 5.0 / 4.3 / 6.3% |
| ss | 4.4 / 5.2 / **13.6%** | 4.7 / 6.1 / **16.2%** |
| ff | 4.9 / 3.1 / 1.3% | 5.0 / 3.6 / 2.3% |

At ss the source runs out of headroom at VBIAS + 0.15 V with 1.75 and 2.0 of nominal: 42.7 and 45.5 µA against a sink of 48.9 and 53.5 µA. It is sized for 1.75 at most of the earlier trims' 1.5. Open: a wider source device and switch, not yet tried. Trim 0 is not measured either way.

## Start slot at 281.25 MHz

START_CYCLES stays 96: 0.34 µs at 281.25 MHz, against 0.43 µs for VBIAS to come within 5 mV at ss. When the band search starts at 281.25 MHz the model's VBIAS stands at 93.6% of its rest at tt, 76.8% at ss and 99.3% at ff (`model_vbias_at_search_281p25_pct`, blocks3 runs). At ss it still picks band 6, the band of the earlier runs, and locks in 3.41 µs. The partly settled VBIAS costs nothing the model shows; a slot of 121 cycles would cover it at 281.25 MHz but cost 25 cycles at 187.5 MHz.

## Status

- lock_time: met at tt, ss and ff in the model (4.66 µs at 187.5 MHz); 63 cycles to spare at 187.5 MHz, enough for two trailing steps but not a second detection window.
- The cut is 46 cycles, not 60: a slot of 24 cycles is shorter than the integral path's delay at ss.
- bandwidth_low: met at every corner (6.02 MHz least, ss); bandwidth_high 14.26 MHz at ff.
- Bench logic: missing_edge listed as a miss.
- Pump mismatch at ss, trims 2 and 3, VFINE at VBIAS + 0.15 V: 13.6 and 16.2%, over the 10% of the plan; open.

Those figures are the worst of 187.5, 250 and 281.25 MHz alone. Over the reference range the settle slots missed 5 µs at ss at 13 of 38 references; the approach is now a walk to turns of the bang-bang bit (design note on lock over the reference range).
