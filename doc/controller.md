# Controller

rivclk_ctrl is the start-up sequencer, the integral path and the lock status in synthesizable SystemVerilog, one module a file in `rtl/`. Every register runs on the REFCLK falling edge: BB has settled during REF high, and the controls switch half a period away from the sampler. Figures below are from the RTL testbenches in Icarus (`make test`), around a behavioural ring (`tests/rtl/ring_model.svh`: bands 12% apart, ±12.8% over the codes, 500 ppm a code, a proportional path), not from the real-number model or a schematic.

## Ports

| Port | Dir | Meaning |
|---|---|---|
| REFCLK | in | reference, 187.5 to 281.25 MHz |
| RST_N | in | asynchronous assert, released through two REFCLK falling edges |
| BB | in | 1 when DIV leads REF; read on the REFCLK falling edge |
| DIV8 | in | divider's third stage, two rising edges per REF cycle at lock |
| BIAS_EN | out | bias_gen and regulator enable; low in reset |
| PUMP_EN | out | charge_pump enable; low until the coarse DAC search ends, high from the approach on |
| TRIM[1:0] | out | pump trim, from the band table unless forced |
| BAND[6:0] | out | band b drives lines b..6 high; band 7 is all low, the fastest |
| THERM[30:0], BIN[3:0] | out | THERM[k] high when code[8:4] > k, BIN = code[3:0], LSB dithered by the fraction |
| LOCK, CAL_FAIL | out | status |
| REG_ADDR[3:0], REG_WDATA[15:0], REG_WE | in | register port, sampled on the REFCLK falling edge |
| REG_RDATA[15:0] | out | the word at REG_ADDR, one falling edge later |

All outputs are registered. The register port works from the third falling edge after RST_N rises.

## Register map

| Address | Name | Bits |
|---|---|---|
| 0x0 | CONTROL | [0] PRESET: skip band and coarse search, track from the BAND and CODE values. [1] RESTART: write 1 to start again from the start slot; reads 0 |
| 0x1 | BAND | [2:0] band (reset 4), [15] FORCE: the BAND lines follow the value at once, band search is skipped |
| 0x2 | CODE | [8:0] code (reset 256), [15] FORCE: the integrator holds the value at once, no tracking, pump off |
| 0x3 | TRIM | [1:0] trim (reset 1), [15] FORCE: TRIM follows the value instead of the band table |
| 0x4 | STATUS | [0] LOCK, [1] CAL_FAIL, [2] BIAS_EN, [3] PUMP_EN, [6:4] band, [9:8] trim, [11:10] fail cause (1 band 7 short, 2 band 0 fast, 3 rail), [15:12] state |
| 0x5 | LEVEL | integrator code: integer [15:7], fraction [6:0] |
| 0x6 | COUNT | last DIV8 count [9:0] |

States: 0 start slot, 1 band search, 2 coarse search, 3 hold and walk at 1 LSB a cycle, 4 walk at 1/8 LSB a cycle, 5 tracking at 1/128 LSB, 6 fail, 7 open loop (code forced). The sequencer reads CONTROL, BAND and CODE when the start slot ends; a change of mode after that takes a RESTART. A forced code wins over PRESET.

The band-to-trim table is `TRIM_TABLE` in `rtl/regs.sv`. Trims 0 to 3 set the pump to 0.75, 1.0, 1.75 and 2.0 of nominal (charge_pump: TRIM0 adds 0.25, TRIM1 1.0). Bands 0 to 2 take trim 3, band 3 trim 2, bands 4 and 5 trim 1 and bands 6 and 7 trim 0. With the ring's 21.5% band steps, band 5 carries 3.0 GHz at ss, where trim 0 gave 4.52 MHz of jitter transfer (model, bench blocks at ss) and trim 1 gives 6.4 MHz. The earlier table (trim 3 in bands 0 to 3, 2 in band 4, on a pump whose trims gave at most 1.75) left band 1 at ff, which carries 3.0 GHz there, at 3.89 MHz of jitter transfer (model, bench blocks at ff); the design note on lock time has the runs of the present table. In reset TRIM reads the table's trim for RESET_BAND, 1 for the default band 4; the TRIM register itself resets to 1.

## Sequence

Cycles at 187.5 MHz with the default parameters.

| Step | Cycles (parameter, default) | What happens |
|---|---|---|
| reset release | 2 | synchroniser |
| start slot | START_CYCLES 80 | BIAS_EN high, band 4, code 256, pump off |
| band search | 3 × (BAND_SETTLE_CYCLES 4 + SHORT_CYCLES 32 + DRAIN_CYCLES 4 + 2) | binary search at code 256 |
| end-code check | END_SETTLE_CYCLES 56 + LONG_CYCLES 64 + 4 + 2, twice at the top of the range | chosen band at its end code |
| coarse DAC search | 2 × (COARSE_SETTLE_CYCLES 24 + 32 + 4 + 2); 3 trials after a forced band | code[7:6] by count, code[8] from the band search, pump off |
| hold | APPROACH_CYCLES 12 | pump on, code held |
| walk at 1 LSB | to the third turn of BB, or the second after a late first | the midpoint of the last two turns is loaded |
| walk at 1/8 LSB | to the third turn, GEAR_MEDIUM_LIMIT 192 at most | the midpoint of the second and third turns is loaded |
| tracking at 1/128 LSB | until reset | lock detection and slip windows; LOCK after DETECT_CYCLES 128 |

- freq_count counts DIV8 rising edges over a window of REF cycles. The window's boundaries toggle a marker that two DIV8 flops synchronise; the DIV8 side captures its count at each boundary. The REF side reads the count DRAIN_CYCLES after the window closes, then clears it, so a stopped DIV8 reads 0. At lock a 32-cycle window counts 64 (1.6% a count) and a 64-cycle window 128 (0.8%).
- Band search: trials at code 256 in bands 3, then 1 or 5, then an even band; a band counted fast clears its bit, so the result is the lowest band counted fast, and the band below it was counted slow. The search leans down: the result is counted at code 0 and must stay at or below 128 less RESERVE (2 counts); if not, it steps one band down. If every trial was slow, band 6 is counted at code 511 and must reach 128 plus RESERVE; if short, band 7 is counted at code 511 too. The extra count falls at the top of the range, where the reference is fastest and 5 µs holds the most cycles. A band one step from a checked band takes its reserve from the band plan's overlap (at least twice the drift plus one count).
- The end-code check's settle slot is 56 cycles, 199 ns at 281.25 MHz: 2.8 time constants of the regulator's slowest response in bench regulator (2.2 MHz at ss, 72 ns). With 8 cycles the check read the band end 1.3 to 3.1% short against a reserve of 1.6% (design review, J16), and at ss the band search kept bands that the code could not hold.
- The band search gives the coarse search its top bit. A band stepped down at the bottom check was counted slow at code 256 one band up, so its target lies above code 256; so does band 6's when it passes the top check. A band kept at the bottom check was counted fast at code 256, so its target lies below. Band 7 overlaps band 6's top with its low codes and takes the lower half.
- Coarse search: trials at the middle of each 64-LSB step, the first at code 160 or 416; a slow count keeps the bit. A trial slower than the target by less than a count (about 32 LSB) may still count 64, so the target lies 32 to 128 LSB above the result's step; the search ends 80 LSB above the result's step (at most 511), which centres that span at ±48 LSB.
- Walks: each walk is the bang-bang integrator at its gear. The code turns where BB turns, which is one loop lag past the target: the sampler's cycle, the DAC filter, the regulator and the proportional crossover, 10 to 35 cycles over the corners and references (model). It turns back one lag past the target on the other side, so the midpoint of two turns is the target whatever the lag, and the next gear starts there. The lag does not have to be known or set in cycles (design review, J13).
- The first turn of the 1-LSB walk follows the hold, the phase capture after the pump turns on and the settling of the step to the coarse search's end code; the first turn of the 1/8-LSB walk follows the 1-LSB walk's last swing through the DAC filter and the regulator. Both are left out, except a first turn of the 1-LSB walk that comes LATE_TURN_CYCLES (64) or more walking cycles after the hold, when those transients are over. At ss the midpoint of the first two turns of the 1-LSB walk lay up to 7.4 LSB from the final code, that of the second and third 0.62 LSB rms (model, design note on lock over the reference range).
- A walk clipped at code 0 or 511 gives a midpoint off the target; the 1/8-LSB walk then takes it back. If the 1/8-LSB walk has not turned three times in GEAR_MEDIUM_LIMIT cycles, tracking starts at the midpoint of its last two turns, or where it is with fewer.
- The 1/128-LSB gear's limit cycle is about one lag over 128, a fraction of an LSB.
- PRESET: the code from the register holds for the hold slot, then the 1/8-LSB walk and tracking follow as above.

Reset to LOCK at 187.5 MHz: 2 + 80 + 126 + 126 + 124 = 458 cycles to the hold (2.44 µs), 12 in the hold, then the walks and the first detection window. At ss the 1-LSB walk takes 100 to 200 cycles, the 1/8-LSB walk about 140 and the detection window 128 to 140; the results section and the model note have the figures over the reference range.

START_CYCLES 80 is 0.43 µs at 187.5 MHz and 0.28 µs at 281.25 MHz. bias_gen's VBIAS comes within 5 mV of its rest in 0.43 µs at ss (model), so at the faster references the band search starts on a VBIAS still settling; the cold starts over the reference range in bench blocks run through that.

## Lock, loss of lock and CAL_FAIL

- Detection runs in the 1/128-LSB gear only. LOCK rises when a 128-cycle window holds no slip, the integer code stays within ±2 LSB of the window's first code, and BB changes sign at least twice. The first code is taken again in the window's second cycle, since the approach's last midpoint reaches the code one cycle after detection is enabled: a window held to the code before it restarted 111 cycles late at 187.5 MHz at ss, and LOCK came at 5.10 µs (model). A slip, a rail or a code outside ±2 LSB starts the window again at once.
- A slip is a 32-cycle DIV8 count that differs from 64 by 2 or more, or a missing REF cycle: ref_watchdog counts DIV8 falling edges between REF marks (two a cycle at lock) and flags three or more. The count alone misses a lost REF edge, since the loop takes the lost cycle back inside one slip window (logic bench, case missing_edge; design note on the missing reference edge).
- LOCK falls on a slip, a rail, or 1024 equal BB bits in a row; detection then starts again.
- Relock: 1024 equal BB bits in the 1/128-LSB gear, locked or not, send the loop back to the 1-LSB walk, without a hold and without a new band search; the walks and detection then run as after a cold start. After a reference hop of 2% the proportional path holds the phase, BB stays on one side while the code walks at 1/128 LSB a cycle, and the 1024 bits come 4 µs after the hop; LOCK is back 1.5 µs after its fall (logic bench, cases hop_up and hop_down). 1024 bits are more than 16 lags at every corner, so the noiseless loop never returns to a faster gear on its own limit cycle (design review, J13).
- A rail (the code at 0 or 511 for 64 cycles) in a walk or in tracking turns the pump off and starts the band search again, once: a hop past the end of the band ends in a new band and lock (case hop_edge). A second rail before LOCK has risen again ends in CAL_FAIL.
- CAL_FAIL rises, with LOCK low and the pump off, when band 0 stays too fast at code 0 (reference below the range), when band 7 falls short at code 511 (above the range), or on that second rail. The sequencer then holds band and code until reset or RESTART.
- A frequency error too large for the proportional path makes the phase slip continuously; BB then carries no direction, and the loop stays unlocked without CAL_FAIL.

## Results

From `tests/rtl/rivclk_ctrl_tb.sv` (Icarus, behavioural ring, no noise, no DAC or regulator latency), RTL of commit 9a1e6a7:

| Case | Result |
|---|---|
| 187.5 MHz reference | band 1, pump on at cycle 461, LOCK at cycle 687 (3.66 µs) |
| 250 MHz | band 4, LOCK at cycle 652 (2.61 µs) |
| 281.25 MHz | band 5, LOCK at cycle 652 (2.32 µs) |
| sweep 150 to 440 MHz by 5 MHz | every reachable reference locks in a band that keeps the reserve, every unreachable one ends in CAL_FAIL; longest reset to LOCK from 187.5 to 281.25 MHz 655 cycles (3.45 µs, at 190 MHz) |
| 460 MHz, 140 MHz | CAL_FAIL, cause band 7 and band 0 |
| three REF cycles of DIV8 swallowed after lock | LOCK falls and rises again (one cycle reads 63 in every slip window, inside the count's ±1) |
| drift past code 0 at 1 ppm a cycle | band search, LOCK in the band below |
| drift past code 0 at 30 ppm a cycle, faster than the 1/128-LSB gear | band search, no LOCK, CAL_FAIL cause rail at the second rail |
| drift past code 0 in band 0 | band search, CAL_FAIL cause band 0 |
| preset at 250 MHz | LOCK at cycle 257 of release |

The judge is the real-number model: bench blocks' cold starts over the reference range at every corner (README, results) and the design note on lock over the reference range.

Synthesis: `make rtl` runs Yosys (read_slang, synth, check -assert, no latch cells) on rivclk_ctrl; it passes.

## Loop bench wrapper

`benches/preset_top.sv` runs rivclk_ctrl in ngspice's d_cosim from a preset. Ports in d_cosim order: inputs REFCLK BB DIV8 RST_N; outputs THERM[30:0] BIN[3:0] BAND[6:0] TRIM[1:0] PUMP_EN BIAS_EN LOCK CAL_FAIL CODE[8:0], each vector most significant bit first. Parameters PRESET_BAND, PRESET_CODE, START_CYCLES (8). The controller holds the preset band and code from reset, and TRIM reads the table's trim for the preset band from reset on. After reset the wrapper writes BAND, CODE and CONTROL.PRESET, and the start slot ends 8 cycles after release with PUMP_EN high. The code then holds for the 12-cycle hold slot, walks at 1/8 LSB a cycle to its third turn (192 cycles at most) and loads the midpoint of the second and third; the 1/128-LSB gear, in which detection runs, follows. From the end of the start slot LOCK takes 12 + 192 + 2 × 128 = 460 cycles at the latest with a second detection window. RST_N must be low for three REFCLK falling edges from the start, then high: d_cosim gives 0 before Icarus starts, so there is no falling edge to see, and the synchronisers take reset on REFCLK falling edges instead. `benches/controller.py` has build() and instance() for it.
