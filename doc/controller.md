# Controller

rivclk_ctrl is the start-up sequencer, the integral path and the lock status in synthesizable SystemVerilog, one module a file in `rtl/`. Every register runs on the REFCLK falling edge: BB has settled during REF high, and the controls switch half a period away from the sampler. Figures in the results table are from the RTL testbenches in Icarus (`make test`), around the testbench's own behavioural ring (`tests/rtl/ring_model.svh`: bands 12% apart, ±12.8% over the codes, 500 ppm a code, a proportional path), whose steps are not the chip's. The chip's figures below name their run: band steps 15.5 to 22.8% (bench ring), one DAC LSB 931, 716 and 964 ppm at the 4 GHz point at tt, ss and ff (bench blocks), the regulator at ss 3.0 to 4.5 MHz over the window (bench regulator) and the lowest frequency at ss 0.96 GHz (bench blocks, range_low), all schematic, from the clean-clone CI run of commit 0ecaace.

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
| 0x5 | LEVEL | integrator code: integer [15:7], the top seven of the fraction's ten bits [6:0] |
| 0x6 | COUNT | last DIV8 count [9:0] |

States: 0 start slot, 1 band search, 2 coarse search, 3 hold and walk at 1 LSB a cycle, 4 walk at 1/8 LSB a cycle, 5 tracking (1/128 LSB a cycle until LOCK, 1/1024 after), 6 fail, 7 open loop (code forced), 8 slew gear. The sequencer reads CONTROL, BAND and CODE when the start slot ends; a change of mode after that takes a RESTART. A forced code wins over PRESET.

The band-to-trim table is `TRIM_TABLE` in `rtl/regs.sv`. Trims 0 to 3 set the pump to 0.75, 1.0, 1.75 and 2.0 of nominal (charge_pump: TRIM0 adds 0.25, TRIM1 1.0). Bands 0 to 2 take trim 3, band 3 trim 2, bands 4 and 5 trim 1 and bands 6 and 7 trim 0. With the ring's 21.5% band steps, band 5 carries 3.0 GHz at ss, where trim 0 gave 4.52 MHz of jitter transfer (model, bench blocks at ss) and trim 1 gives 6.4 MHz. The earlier table (trim 3 in bands 0 to 3, 2 in band 4, on a pump whose trims gave at most 1.75) left band 1 at ff, which carries 3.0 GHz there, at 3.89 MHz of jitter transfer (model, bench blocks at ff); the design note on lock time has the runs of the present table. In reset TRIM reads the table's trim for RESET_BAND, 1 for the default band 4; the TRIM register itself resets to 1.

## Sequence

Cycles at 187.5 MHz with the default parameters.

| Step | Cycles (parameter, default) | What happens |
|---|---|---|
| reset release | 2 | synchroniser |
| start slot | START_CYCLES 80 | BIAS_EN high, band 4, code 256, pump off |
| band search | 3 × (BAND_SETTLE_CYCLES 4 + SHORT_CYCLES 32 + DRAIN_CYCLES 8 + 2) | binary search at code 256 |
| end-code check | END_SETTLE_CYCLES 56 + LONG_CYCLES 64 + 8 + 2, twice at the top of the range | chosen band at its end code |
| coarse DAC search | 2 × (COARSE_SETTLE_CYCLES 24 + 32 + 8 + 2); 3 trials after a forced band | code[7:6] by count, code[8] from the band search, pump off |
| hold | APPROACH_CYCLES 12 | pump on, code held |
| walk at 1 LSB | to the third held turn of BB, or the second after a late first | the midpoint of the last two held turns is loaded |
| walk at 1/8 LSB | to the third held turn, GEAR_MEDIUM_LIMIT 192 at most | the midpoint of the second and third held turns is loaded |
| tracking | until reset | 1/128 LSB a cycle until LOCK, then TRACK_STEP (1/1024 LSB); lock detection and slip windows; LOCK after DETECT_CYCLES 128 |
| slew | from SLEW_AFTER_BITS (512) equal bits in tracking to the first held turn | SLEW_STEP (40/1024 LSB) a cycle, then back to tracking |

- freq_count counts DIV8 rising edges over a window of REF cycles. The window's boundaries toggle a marker that two DIV8 flops synchronise; the DIV8 side captures its count at each boundary, on the third DIV8 edge after it. The REF side reads the count DRAIN_CYCLES after the window closes, then clears it, so a stopped DIV8 reads 0. At lock a 32-cycle window counts 64 (1.6% a count) and a 64-cycle window 128 (0.8%).
- DRAIN_CYCLES is 8. At the ring's lowest frequency at ss, 0.96 GHz, three DIV8 edges take 25 ns, 7.0 cycles of a 281.25 MHz reference; 8 cycles cover them down to 0.84 GHz. With the earlier 4 the read came before the capture below 1.69 GHz at 281.25 MHz and took the held count of an earlier boundary, or 0 (design note on the counter's drain). The four extra cycles a count add 28 cycles before the pump turns on.
- Band search: trials at code 256 in bands 3, then 1 or 5, then an even band; a band counted fast clears its bit, so the result is the lowest band counted fast, and the band below it was counted slow. The search leans down: the result is counted at code 0 and must stay at or below 128 less RESERVE (2 counts); if not, it steps one band down. If every trial was slow, band 6 is counted at code 511 and must reach 128 plus RESERVE; if short, band 7 is counted at code 511 too. The extra count falls at the top of the range, where the reference is fastest and 5 µs holds the most cycles. A band one step from a checked band takes its reserve from the band plan's overlap (at least twice the drift plus one count).
- The end-code check's settle slot is 56 cycles, 199 ns at 281.25 MHz: 3.8 time constants of the regulator's slowest response over the window at ss (3.0 MHz, 53 ns; bench regulator, CI run of 0ecaace, schematic). At the worst mismatch seed's window top (1.4 MHz at 0.625 V, same run) it is 1.8, under the 2.6 that the architecture asks; the model's band-boundary cases have not run there. With 8 cycles the check read the band end 1.3 to 3.1% short against a reserve of 1.6% (design review, J16), and at ss the band search kept bands that the code could not hold.
- The band search gives the coarse search its top bit. A band stepped down at the bottom check was counted slow at code 256 one band up, so its target lies above code 256; so does band 6's when it passes the top check. A band kept at the bottom check was counted fast at code 256, so its target lies below. Band 7 overlaps band 6's top with its low codes and takes the lower half.
- Coarse search: trials at the middle of each 64-LSB step, the first at code 160 or 416; a slow count keeps the bit. A trial slower than the target by less than a count (1.6%, 16 to 22 LSB at the 4 GHz point with the CI run's 931, 716 and 964 ppm) may still count 64, so the target lies 32 LSB above the result's step to 96 LSB plus a count above it; the search ends 80 LSB above the result's step (at most 511), within 48 LSB of every target in that span.
- Walks: each walk is the bang-bang integrator at its gear. The code turns where BB turns, which is one loop lag past the target: the sampler's cycle, the DAC filter, the regulator and the proportional crossover, 10 to 35 cycles over the corners and references (model). It turns back one lag past the target on the other side, so the midpoint of two turns is the target whatever the lag, and the next gear starts there. The lag does not have to be known or set in cycles (design review, J13).
- A turn counts only where BB has held its new value for TURN_HOLD_CYCLES (4), and its code is the code where that run began, so the midpoint is still that of the last two real turns. With noise at the sampler a misread near the crossing put two turns together and ended the 1/8-LSB walk up to about 3.3 LSB off (design review, K4). We chose four cycles. Through the proportional path the phase error at the sampler moves by the step's frequency times T_ref over Kp a cycle: 1.6 to 3.8 ps a cycle in the 1/8-LSB walk over the reference range and corners (parameter files of the CI run of 0ecaace, the bands the cold starts choose), 8 times that in the 1-LSB walk. With 2 to 3 ps rms at the sampler a misread near the crossing therefore lasts one or two cycles, while a real turn holds for about twice the lag, 20 cycles or more. Four is twice the longest misread and a fifth of the shortest real run; the hold delays a walk's end by three cycles and never moves its midpoint.
- The first turn of the 1-LSB walk follows the hold, the phase capture after the pump turns on and the settling of the step to the coarse search's end code; the first turn of the 1/8-LSB walk follows the 1-LSB walk's last swing through the DAC filter and the regulator. Both are left out, except a first turn of the 1-LSB walk that comes LATE_TURN_CYCLES (64) or more walking cycles after the hold, when those transients are over. At ss the midpoint of the first two turns of the 1-LSB walk lay up to 7.4 LSB from the final code, that of the second and third 0.62 LSB rms (model, design note on lock over the reference range).
- A walk clipped at code 0 or 511 gives a midpoint off the target; the 1/8-LSB walk then takes it back. If the 1/8-LSB walk has not turned three times in GEAR_MEDIUM_LIMIT cycles, tracking starts at the midpoint of its last two turns, or where it is with fewer.
- Tracking steps 1/128 LSB a cycle until LOCK, then TRACK_STEP, 1/1024 LSB (the fraction has ten bits and the sigma-delta runs on all of them). The section on the integral path's gain has the arithmetic. The noiseless limit cycle is about one lag over the step, a fraction of an LSB either way.
- Slew gear: in tracking, SLEW_AFTER_BITS (512) equal bits in a row enter the slew gear, which steps SLEW_STEP (40/1024 LSB) a cycle against BB until the first held turn, and then loads the code where that turn began, stepped back by SLEW_STEP × SLEW_LAG_CYCLES (22 cycles, 0.86 LSB), which the code overshot by. LOCK, the slip windows and the detector run on through it. The next section has the figures.
- PRESET: the code from the register holds for the hold slot, then the 1/8-LSB walk and tracking follow as above.

Reset to LOCK at 187.5 MHz: 2 + 80 + 126 + 126 + 124 = 458 cycles to the hold (2.44 µs), 12 in the hold, then the walks and the first detection window. At ss the 1-LSB walk takes 100 to 200 cycles, the 1/8-LSB walk about 140 and the detection window 128 to 140; the results section and the model note have the figures over the reference range.

START_CYCLES 80 is 0.43 µs at 187.5 MHz and 0.28 µs at 281.25 MHz. bias_gen's VBIAS comes within 5 mV of its rest in 0.43 µs at ss (model), so at the faster references the band search starts on a VBIAS still settling; the cold starts over the reference range in bench blocks run through that.

## Integral path's gain and slew

The bang-bang bit's linearised gain is √(2/π)/σ, with σ the rms phase error at the sampler, so the integral zero sits at f_z = δ·√(2/π)/(σ·2π·Kp·T_ref), with δ = step × (frequency per LSB) × T_ref the step as a time per cycle and Kp = Kf·Icp·Rp/f_out the proportional correction per cycle; the proportional crossover is f_c = Kp/(2π·T_ref). T_ref cancels in f_z:

f_z = step × (frequency per LSB) × √(2/π) / (2π·σ·Kp), and f_z/f_c = step × (frequency per LSB) × √(2/π) × T_ref / (σ·Kp²).

We evaluated both at every cold start of the lock-time sweep (the band each one chose, its trim from the table, the code that puts it on target), with Kf of that band, Icp the mean of the pump's up and down currents times the trim's share, Rp and the frequency per LSB at that code from the fits, all from the parameter files that bench blocks wrote in the CI run of commit 0ecaace (schematic block runs). At the 4 GHz point the fits give 942, 690 and 989 ppm a code at tt, ss and ff, against the 931, 716 and 964 ppm that bench blocks measured there.

| | tt | ss | ff |
|---|---|---|---|
| frequency per LSB over the sweep | 767 to 1030 ppm | 613 to 953 ppm | 810 to 1098 ppm |
| f_c over the sweep | 5.43 to 8.02 MHz | 5.15 to 5.67 MHz | 5.66 to 9.83 MHz |
| 1/1024 LSB at σ = 1 ps: f_z | 0.46 to 0.71 MHz | 0.54 to 0.66 MHz | 0.44 to 0.72 MHz |
| 1/1024 LSB at σ = 1 ps: worst f_z/f_c | 1/7.6 (191.25 MHz, band 4) | 1/8.5 (200.1 MHz, band 6) | 1/9.4 (187.5 MHz, band 1) |
| σ where the worst f_z/f_c reaches 1/6 | 0.79 ps | 0.70 ps | 0.64 ps |
| 1/128 LSB at σ = 2 ps (the acquisition gear): f_z, worst f_z/f_c | 1.85 to 2.84 MHz, 1/1.9 | 2.16 to 2.66 MHz, 1/2.1 | 1.76 to 2.87 MHz, 1/2.3 |

- With the 1/1024-LSB step the zero stays under a sixth of the crossover down to σ of 0.79 ps at every corner and reference. With no noise the limit cycle scales with the step (design review, K8): at σ = 0.19 ps f_z/f_c reaches 1/1.5 to 1/1.8, so the noiseless end of a σ sweep still peaks; the σ sweep starts at the smallest σ that bench noise gives for the chip.
- Acquisition keeps its gears: 1, 1/8 and 1/128 LSB until LOCK. The detector's window, its ±2 LSB and its two sign changes run on the 1/128-LSB gear as before.
- After LOCK the only losses are a slip, a rail and 1024 equal bits. Over 20 µs after LOCK with no noise (model, RTL of commit aa7fd8d, cold starts at 187.5, 250 and 281.25 MHz at each corner) LOCK held, the longest run of equal bits was 52 to 169 cycles, BB changed sign 1.9 to 7.9 times a 128 cycles, no slew was entered and the DAC code moved one LSB.

Slew gear:

| Figure | Value | Why |
|---|---|---|
| SLEW_STEP | 40/1024 LSB a cycle: 7.3 LSB/µs at 187.5 MHz, 11.0 at 281.25 MHz | at least twice the fastest drift: the supply ramp moves the code 1.05 LSB/µs at ss, the temperature drift about 3 LSB/µs (design review, K2 and K7); the slew follows the drift's rate; the code window, not the slew, limits how far the temperature may move after lock |
| TRACK_STEP | 1/1024 LSB a cycle: 0.18 LSB/µs at 187.5 MHz | too slow for either drift on its own, hence the slew |
| SLEW_AFTER_BITS | 512 | over 16L (about 256 at ss, design review J13) and over the longest noiseless run after LOCK (169), well under the 1024 that lose LOCK. With the temperature drift at 187.5 MHz the code falls 7.7 LSB behind in 512 cycles and the slew closes that in about 330 cycles plus the lag, inside the 512 left |
| SLEW_LAG_CYCLES | 22 | the lag, measured as half the span of the last two turns of the 1-LSB walk in the noiseless cold starts: 15 to 22 cycles at tt, 21.5 to 32.5 at ss, 11 to 16.5 at ff (model, commit eadb7e6). With 22 the step back misses by at most 40 × 11/1024 = 0.43 LSB, which the 1/1024-LSB step walks back in about 440 cycles plus the lag, under the 512 that would enter the slew again the other way |

With a 16-cycle step back, a 20 mV supply step at ss and 281.25 MHz left BB on the overshoot's side for 491 cycles after the slew, 21 short of a slew back; with 22, 249 cycles (model, supply steps of ±20 mV after LOCK at five corner and reference pairs).

## Lock, loss of lock and CAL_FAIL

- Detection runs in tracking and in the slew gear, and LOCK holds through the slew. LOCK rises when a 128-cycle window holds no slip, the integer code stays within ±2 LSB of the window's first code, and BB changes sign at least twice. The first code is taken again in the window's second cycle, since the approach's last midpoint reaches the code one cycle after detection is enabled: a window held to the code before it restarted 111 cycles late at 187.5 MHz at ss, and LOCK came at 5.10 µs (model). A slip, a rail or a code outside ±2 LSB starts the window again at once.
- A slip is a 32-cycle DIV8 count that differs from 64 by 2 or more, or a missing REF cycle: ref_watchdog counts DIV8 falling edges between REF marks (two a cycle at lock) and flags three or more. The count alone misses a lost REF edge, since the loop takes the lost cycle back inside one slip window (logic bench, case missing_edge; design note on the missing reference edge).
- LOCK falls on a slip, a rail, or 1024 equal BB bits in a row; detection then starts again.
- Relock: 1024 equal BB bits in tracking or in the slew, locked or not, send the loop back to the 1-LSB walk, without a hold and without a new band search; the walks and detection then run as after a cold start. After a reference hop of 2% (about 21 LSB) the proportional path holds the phase, BB stays on one side, the slew gear takes over after 512 bits, and the 1024 bits come before it has covered the hop: LOCK falls 3.72 and 4.19 µs after the hop and is back 1.35 and 1.36 µs after its fall (bench logic at tt, cases hop_up and hop_down, commit eadb7e6, model). 1024 bits are more than 16 lags at every corner, so the noiseless loop never returns to a faster gear on its own limit cycle (design review, J13).
- A rail (the code at 0 or 511 for 64 cycles) in a walk or in tracking turns the pump off and starts the band search again, once: a hop past the end of the band ends in a new band and lock (case hop_edge). A second rail before LOCK has risen again ends in CAL_FAIL.
- CAL_FAIL rises, with LOCK low and the pump off, when band 0 stays too fast at code 0 (reference below the range), when band 7 falls short at code 511 (above the range), or on that second rail. The sequencer then holds band and code until reset or RESTART.
- A frequency error too large for the proportional path makes the phase slip continuously; BB then carries no direction, and the loop stays unlocked without CAL_FAIL.

## Results

From `tests/rtl/rivclk_ctrl_tb.sv` (Icarus, the testbench's behavioural ring, no noise, no DAC or regulator latency), RTL of commit aa7fd8d:

| Case | Result |
|---|---|
| 187.5 MHz reference | band 1, pump on at cycle 485, LOCK at cycle 693 (3.70 µs) |
| 250 MHz | band 4, LOCK at cycle 673 (2.69 µs) |
| 281.25 MHz | band 5, LOCK at cycle 675 (2.40 µs) |
| sweep 150 to 440 MHz by 5 MHz | every reachable reference locks in a band that keeps the reserve, every unreachable one ends in CAL_FAIL; longest reset to LOCK from 187.5 to 281.25 MHz 715 cycles (3.67 µs, at 195 MHz) |
| 460 MHz, 140 MHz | CAL_FAIL, cause band 7 and band 0 |
| three REF cycles of DIV8 swallowed after lock | LOCK falls and rises again (one cycle reads 63 in every slip window, inside the count's ±1) |
| drift past code 0 at 1 ppm a cycle | band search, LOCK in the band below |
| drift past code 0 at 30 ppm a cycle, faster than the slew gear | band search, no LOCK, CAL_FAIL cause rail at the second rail |
| drift past code 0 in band 0 | band search, CAL_FAIL cause band 0 |
| preset at 250 MHz | LOCK at cycle 262 of release |

The judge is the real-number model: bench blocks' cold starts over the reference range at every corner (README, results) and the design note on lock over the reference range.

The model around the RTL of commit aa7fd8d, with the parameter files that bench blocks wrote in the CI run of commit 0ecaace, bench blocks' own sweep and supply ramp called from Python (not a bench blocks run, so no transfers):

| Corner | cold starts | worst lock time | supply ramp 0.735 to 0.665 V | CPU of the model runs |
|---|---|---|---|---|
| tt | 60, all locked | 4.357 µs (190.625 MHz) | LOCK held at 187.5 MHz, band 3; the code moves 7 LSB, 7 slews | 481 s |
| ss | 46, all locked | 4.777 µs (281.25 MHz) | LOCK held at 281.25 MHz, band 6; the code moves 20 LSB, 9 slews | 372 s |
| ff | 60, all locked | 4.184 µs (192.5 MHz) | LOCK held at 187.5 MHz, band 1; the code moves 6 LSB, 7 slews | 433 s |

The RTL before (commit 699bac7) gives 4.677 µs at ss on the same files; the 0.10 µs is the count drain's. Bench blocks' jitter transfers on the same files (model, noiseless, its tone stimulus) give 8.29 to 9.02, 6.32 to 8.72 and 6.61 to 11.87 MHz and 0.09, 0.31 and 0.10 dB of peaking at tt, ss and ff, against 0.91, 1.13 and 1.06 dB with the RTL before; at ss LOCK, and with it the 1/1024-LSB step, comes 0.29 to 0.45 µs into the 4 µs modulated record at 187.5 and 281.25 MHz, and 0.09 µs in at 250 MHz. In the ss ramp the slew gear enters every 2.5 µs or so, each time for about 70 cycles, and the longest run of equal bits after LOCK is 578.

With seeded noise (the model of the noise sources' branch at its commit 1f7e3a9, provisional sizes, 2 ps rms at the sampler, reference jitter of 1.5, 2 and 3 ps injected, 156 cold starts a point) the RTL of commit eadb7e6 locks every start within 4.30 to 4.78 µs at every corner, where the RTL before had 1 to 5 starts a point over 5 µs at tt and ss (design note on a misread near the crossing); the supply ramp with noise (2 ps injected, seeds 1 to 3) holds LOCK at every corner with 3 to 7 slews.

Synthesis: `make rtl` runs Yosys (read_slang, synth, check -assert, no latch cells) on rivclk_ctrl; it passes.

## Loop bench wrapper

`benches/preset_top.sv` runs rivclk_ctrl in ngspice's d_cosim from a preset. Ports in d_cosim order: inputs REFCLK BB DIV8 RST_N; outputs THERM[30:0] BIN[3:0] BAND[6:0] TRIM[1:0] PUMP_EN BIAS_EN LOCK CAL_FAIL CODE[8:0], each vector most significant bit first. Parameters PRESET_BAND, PRESET_CODE, START_CYCLES (8). The controller holds the preset band and code from reset, and TRIM reads the table's trim for the preset band from reset on. After reset the wrapper writes BAND, CODE and CONTROL.PRESET, and the start slot ends 8 cycles after release with PUMP_EN high. The code then holds for the 12-cycle hold slot, walks at 1/8 LSB a cycle to its third held turn (192 cycles at most) and loads the midpoint of the second and third; tracking at 1/128 LSB, in which detection runs, follows, and 1/1024 LSB once LOCK is up. From the end of the start slot LOCK takes 12 + 192 + 2 × 128 = 460 cycles at the latest with a second detection window. RST_N must be low for three REFCLK falling edges from the start, then high: d_cosim gives 0 before Icarus starts, so there is no falling edge to see, and the synchronisers take reset on REFCLK falling edges instead. `benches/controller.py` has build() and instance() for it.
