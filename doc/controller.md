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
| PUMP_EN | out | charge_pump enable; low until the coarse DAC search ends |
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

States: 0 start slot, 1 band search, 2 coarse search, 3 gear 1 LSB, 4 gear 1/8 LSB, 5 tracking at 1/128 LSB, 6 fail, 7 open loop (code forced). The sequencer reads CONTROL, BAND and CODE when the start slot ends; a change of mode after that takes a RESTART. A forced code wins over PRESET.

The band-to-trim table is `TRIM_TABLE` in `rtl/regs.sv`, trim 1 for every band until the ring's Kf per band is measured.

## Sequence

| Step | Cycles (parameter, default) | What happens |
|---|---|---|
| reset release | 2 | synchroniser |
| start slot | START_CYCLES 144 | BIAS_EN high, band 4, code 256, pump off |
| band search | 3 × (BAND_SETTLE_CYCLES 8 + SHORT_CYCLES 32 + DRAIN_CYCLES 4 + 2) | binary search at code 256 |
| end-code check | END_SETTLE_CYCLES 8 + LONG_CYCLES 64 + 4 + 2, twice at the top of the range | chosen band at its end code |
| coarse DAC search | 4 × (COARSE_SETTLE_CYCLES 32 + 32 + 4 + 2) | code[8:5] by count, pump off |
| gear 1 LSB | GEAR_COARSE_CYCLES 16 at least, then until BB changes sign, GEAR_COARSE_LIMIT 64 at most | pump on |
| gear 1/8 LSB | GEAR_MEDIUM_CYCLES 32 | lock detection and slip windows start here |
| gear 1/128 LSB | until reset | LOCK after DETECT_CYCLES 128 of detection |

- freq_count counts DIV8 rising edges over a window of REF cycles. The window's boundaries toggle a marker that two DIV8 flops synchronise; the DIV8 side captures its count at each boundary. The REF side reads the count DRAIN_CYCLES after the window closes, then clears it, so a stopped DIV8 reads 0. At lock a 32-cycle window counts 64 (1.6% a count) and a 64-cycle window 128 (0.8%).
- Band search: trials at code 256 in bands 3, then 1 or 5, then an even band; a band counted fast clears its bit, so the result is the lowest band counted fast, and the band below it was counted slow. The search leans down: the result is counted at code 0 and must stay at or below 128 less RESERVE (2 counts); if not, it steps one band down. If every trial was slow, band 6 is counted at code 511 and must reach 128 plus RESERVE; if short, band 7 is counted at code 511 too. The extra count falls at the top of the range, where the reference is fastest and 5 µs holds the most cycles. A band one step from a checked band takes its reserve from the band plan's overlap (at least twice the drift plus one count).
- Coarse search: trials at the middle of each 32-LSB step, first code 272; a slow count keeps the bit. It leaves about one count of error (1.6%, about 32 LSB at 500 ppm), which the 1-LSB gear removes.
- The 1-LSB gear first holds its minimum while the proportional path settles the phase, then shifts on the first BB sign change.

## Lock, loss of lock and CAL_FAIL

- LOCK rises when a 128-cycle window holds no slip, the integer code stays within ±2 LSB of the window's first code, and BB changes sign at least twice. A slip, a rail or a code outside ±2 LSB starts the window again at once.
- A slip is a 32-cycle DIV8 count that differs from 64 by 2 or more.
- LOCK falls on a slip, a rail, or 1024 equal BB bits in a row; detection then starts again.
- CAL_FAIL rises, with LOCK low and the pump off, when band 0 stays too fast at code 0 (reference below the range), when band 7 falls short at code 511 (above the range), or when the code sits at 0 or 511 for 64 cycles while tracking. The sequencer then holds band and code until reset or RESTART.
- A frequency error too large for the proportional path makes the phase slip continuously; BB then carries no direction, the code does not rail, and the loop stays unlocked without CAL_FAIL.

## Results

From `tests/rtl/rivclk_ctrl_tb.sv` (Icarus, behavioural ring, no noise):

| Case | Result |
|---|---|
| 187.5 MHz reference | band 1, pump on at cycle 645, LOCK at cycle 822 (4.38 µs) |
| 250 MHz | band 4, LOCK at cycle 821 (3.28 µs) |
| 281.25 MHz | band 5, LOCK at cycle 845 (3.00 µs) |
| sweep 150 to 440 MHz by 5 MHz | every reachable reference locks in a band that keeps the reserve, every unreachable one ends in CAL_FAIL |
| 460 MHz, 140 MHz | CAL_FAIL, cause band 7 and band 0 |
| two DIV8 edges swallowed after lock | LOCK falls and rises again |
| drift past code 0 after lock | CAL_FAIL, cause rail |

The plan gives the gears about 16 and 32 cycles. After the coarse search the code can sit about 48 LSB off (one count plus half a step), more than 16 cycles at 1 LSB can take out, so the 1-LSB gear ends on BB's first sign change, with 64 cycles at most. With detection from the 1/8 gear, the longest reset to LOCK in the sweep from 187.5 to 281.25 MHz is 848 cycles (4.46 µs, at 190 MHz) against 937 at 187.5 MHz; the judge is the real-number model.

Synthesis: `make rtl` runs Yosys (read_slang, synth, check -assert, no latch cells) on rivclk_ctrl; 1,490 cells.

## Loop bench wrapper

`benches/preset_top.sv` runs rivclk_ctrl in ngspice's d_cosim from a preset. Ports in d_cosim order: inputs REFCLK BB DIV8 RST_N; outputs THERM[30:0] BIN[3:0] BAND[6:0] TRIM[1:0] PUMP_EN BIAS_EN LOCK CAL_FAIL CODE[8:0], each vector most significant bit first. Parameters PRESET_BAND, PRESET_CODE, START_CYCLES (8). The controller holds the preset band and code from reset; after reset the wrapper writes BAND, CODE and CONTROL.PRESET, the start slot ends 8 cycles after release, and tracking runs through the gears with PUMP_EN high and the trim from the table. RST_N must be low for three REFCLK falling edges from the start, then high: d_cosim gives 0 before Icarus starts, so there is no falling edge to see, and the synchronisers take reset on REFCLK falling edges instead. `benches/controller.py` has build() and instance() for it.
