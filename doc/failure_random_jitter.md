# Random jitter over its limit

## Failure

Bench noise estimates 8.36 ps rms at 4 GHz at tt and 10.80 ps at ss against the specification's 5 ps (stretch 4), schematic, runs `build/noise_tt` and `build/noise_ss` (design note on the random jitter estimate). Of it the regulator gives 5.85 and 5.98 ps and the DAC 5.64 and 8.52 ps; the ring gives 1.45 and 2.10 ps white and 0.27 and 0.42 ps flicker, bias_gen 1.03 and 1.50 ps and the pump 0.76 and 1.19 ps.

## Cause

- The regulator's 2/3 tap, Rtop 20 kΩ and Rbottom 40 kΩ, puts 14.8 nV/√Hz of thermal noise on FB, which the loop takes to VREG times 1.5: about 90% of the regulator's 25 nV/√Hz at VREG from 100 kHz to 1 MHz, and 13 nV/√Hz at 10 MHz, past its 7.6 MHz bandwidth (per-device `.noise` of the run's regulator deck).
- VREF carries about 29 nV/√Hz at 100 kHz and 7.6 nV/√Hz at 10 MHz from the DAC's output network and units, which its 5.3 MHz filter and the regulator pass to VREG times 1.5.
- Kreg is 17.3 GHz/V at the 4 GHz point (band 5, low in the window), so 25 nV/√Hz on VREG is a white FM of about 1.2e-14 s²/s, 70 times the ring's own. The loop's 9.4 MHz bandwidth suppresses it only below its crossover, and the timing density left is flat up to about 9 MHz.

## Attempts

Bench noise is `signoff sim signoff/rivclk.toml noise --corner C --out build/NAME`; figures are schematic estimates, folders `build/NAME/spec/noise/C`. Bench regulator's are schematic too.

### Attempt 1: a compensated feedback tap

The regulator's tap became Rtop 2 MΩ and Rbottom 4 MΩ with Ctop 80 pF across Rtop and Cbottom 40 pF across Rbottom. Rtop·Ctop = Rbottom·Cbottom, so the tap is 2/3 at every frequency and VREF reaches VREG as before, while the resistors' noise on FB falls above 1 kHz. The two capacitors are 120 pF, about 0.006 mm² at an assumed 20 fF/µm² of thin-oxide MOS capacitance; their ratio has to hold at 0.14 to 0.36 V of bias, where a MOS capacitor is below its full value, so metal capacitors are the safe choice (more area).

On the way:

- A tap of lower resistance, 2k and 4k (100 µA), left 7 nV/√Hz of tap noise at VREG: rj_regulator_ps 2.60 at tt (run `a1_noise_tt`, a clone of 0cb8b40 with only the tap changed), total 6.53 ps.
- A capacitor across Rtop alone makes VREF's gain 1 above the corner and 1.5 below: a third of every code step would reach VREG on a tail as long as the corner's time constant (16 µs for 10 kHz), in the integral path, which the model's second-order regulator does not represent. Not tried.
- The compensated tap at 200k and 400k (10 kHz corner) stopped bench noise: the regulator's frequency noise, which the model's seeded noise takes as white plus flicker FM from 10 kHz to 1 MHz, missed that shape by 38.8% against the bench's 25% (run `a1c_noise_tt`), because the tap's noise fell as 1/f² above 10 kHz where it still exceeded the amplifier's flicker. At 2 MΩ and 4 MΩ the tap's noise at 10 kHz is under the amplifier's flicker; operating points with the bench's decks give a fit within 19.7% at tt and 11.3% at ss. Nmfb's gate leakage through 1.33 MΩ moves VREG by 0.03 mV at tt and 0.08 mV at ss.

| Figure | before, tt | attempt 1, tt | before, ss | attempt 1, ss |
|---|---|---|---|---|
| rj_ps | 8.36 | **6.27** | 10.80 | **9.26** |
| rj_regulator_ps | 5.85 | 1.91 | 5.98 | 2.22 |
| rj_dac_ps | 5.64 | 5.64 | 8.52 | 8.52 |
| DAC code at the point | 135 | 136 | 282 | 283 |
| integral zero (moves with σ) | 74.7 kHz | 99.5 kHz | 59.4 kHz | 69.3 kHz |
| ring_walk_s2_per_s | 1.21e-14 | 7.42e-15 | 1.98e-14 | 1.54e-14 |

Runs `att1_noise_tt` and `att1_noise_ss` (339 and 396 CPU s), of a clone of commit 0cb8b40 with this tap, committed as 748c951 (with a comment on the decap reworded). "Before" is the design note on the random jitter estimate's runs.

Bench regulator (runs `att1_regulator_C`; the same bench on 0cb8b40 in `base_regulator_C`):

| Figure | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| least phase margin | 73.5, 73.4° | 72.8, 72.6° | 75.2, 75.0° |
| bandwidth over the window and loads | 6.00 to 8.38, 5.89 to 8.23 MHz | 3.27 to 4.76, 3.20 to 4.68 MHz | 9.86 to 13.42, 9.67 to 13.16 MHz |
| bandwidth at the ss seed top (0.625 V) | | 1.27 to 2.50, 1.28 to 2.49 MHz | |
| least rejection at 100 MHz | 44.6, 44.8 dB | **31.98, 32.13 dB** (seed top, heavy) | 41.0, 41.2 dB |
| highest VREG before dropout (heavy load) | 0.6772, 0.6773 V | 0.6267, 0.6273 V | 0.7165, 0.7169 V |
| quiescent current | 149, 142 µA | not printed | 164, 155 µA |
| start-up to 1% | 244, 249 ns | not printed | 168, 173 ns |

At ss bench regulator stops before it prints, on 0cb8b40 as with this tap: at the heavy load VREG sits 4.7 mV (1.1%) under 1.5 VREF at the bottom of the dropout sweep, so the highest VREG held within 1% has no start. Its loop, bandwidth and rejection runs had finished; the ss figures above are from their data files, through the bench's own `loop_margin`, `bandwidth`, `psr_db` and `dropout_limit`, by hand. The rejection at the ss seed top is under the architecture's 33 dB before and after the change.

### Attempt 2: dac9 at eight times the current

Per-device `.noise` of bench noise's VREF deck at tt put the sense device Nsense of dac9's REF loop first (10 nV/√Hz at VREF at 1 MHz, flicker below), then the output network's resistors, the master's two resistors, whose noise moves every unit, and bias_gen's core through IBIAS1. VREF is a ratio of REF, so a lower output resistance alone does not touch REF's share. We scaled dac9 at the same current densities and node voltages, so the window's position and span stay ratios and every pole stays put:

- REF loop eight times (Nsense 8 fins at 5 µA a fin, Ninvert, Nmirror, Nsource, Cref 160 pF, Camp, Rzero), fed 40 µA by bias_gen's Npr (8 fins, 3.75 kΩ).
- Output network and dump 500 Ω Thevenin (from 4 kΩ) with Cfilter and Cdump 60 pF: the same 5.3 MHz pole. Units and bits 8 fins at 0.58 µA a fin behind 32.6 kΩ, ladders 25k and 12.5k.
- The master four units (32 fins, 18.5 µA), so its noise, which moves every unit, falls further; the master loop's amplifier and Cgate four times; the SET divider 19k and 31k.
- Mismatch: 10 mV rms a device whatever its size, and every degeneration voltage is kept, so the units', master's and amplifier's shares are as before (bench window not yet run on this state).
- Cost: the slow part with the ring load draws 0.62 mA more at tt (1.09 to 1.71 mA, operating point of bench noise's VREF deck by hand), about 0.43 mW; the capacitors grow from 35 pF to 281 pF, about 0.012 mm² more at 20 fF/µm².

| Figure | attempt 1, tt | attempt 2, tt | attempt 1, ss | attempt 2, ss |
|---|---|---|---|---|
| rj_ps | 6.27 | **3.96** | 9.26 | **5.52** |
| rj_dac_ps | 5.64 | 2.86 | 8.52 | 4.16 |
| rj_regulator_ps | 1.91 | 1.91 | 2.22 | 2.22 |
| rj_bias_ps | 1.03 | 1.03 | 1.50 | 1.49 |
| DAC code at the point | 136 | 135 | 283 | 281 |
| integral zero | 99.5 kHz | 157 kHz | 69.3 kHz | 116 kHz |
| ring_walk_s2_per_s | 7.42e-15 | 2.52e-15 | 1.54e-14 | 4.64e-15 |
| phase noise at 1 MHz, free running and closed loop | −68.5, −86.1 dBc/Hz | −73.2, −90.6 dBc/Hz | −65.6, −81.2 dBc/Hz | −70.7, −86.0 dBc/Hz |

Runs `att2_noise_tt` and `att2_noise_ss` (341 and 388 CPU s) of the working tree on 748c951 that became a3d28f4. Bench start at tt (`att2_start_tt`, 52 CPU s, against `base_start_tt` on 0cb8b40): VBIAS within 5 mV 0.226 µs (0.226 before), VREF 0.238 µs (0.238), VREG 0.348 µs (0.346), 98 cycles at 281.25 MHz (98).

ss stays over 5 ps. Of the DAC's 32 µV weighted at VREF at ss (operating points and `.noise` by hand with the bench's decks), bias_gen's core (Rref, Npx, Rpx and its sense device) now gives the largest part.

### Attempt 3: bias_gen's core at four times the current

Nsense, Ninvert, Npd, Npx, Np1 and Rref, Rpd, Rpx, Rp1 and Ccore_amp of bias_gen's reference core at four times the current (Rref 8.25 kΩ, 40 µA) at the same densities and voltages, so core_gate and every copy (Npv, Npr, Npn and the sinks) stay as they were. The core's relative current noise, which Npr carries to the DAC's REF and Npv to VBIAS, falls by half. It adds 60 µA at tt; the core's devices keep 10 mV rms each.

| Figure | attempt 2, tt | attempt 3, tt | attempt 2, ss | attempt 3, ss |
|---|---|---|---|---|
| rj_ps | 3.96 | **3.35** | 5.52 | **4.56** |
| rj_dac_ps | 2.86 | 2.03 | 4.16 | 2.91 |
| rj_bias_ps | 1.03 | 0.83 | 1.49 | 1.14 |
| rj_regulator_ps | 1.91 | 1.91 | 2.22 | 2.22 |
| rj_ring_ps, rj_pump_ps | 1.46, 0.76 | 1.46, 0.76 | 2.11, 1.19 | 2.11, 1.20 |
| integral zero | 157 kHz | 186 kHz | 116 kHz | 141 kHz |
| loop peaking (bench noise's linear loop) | 0.16 dB | 0.19 dB | 0.17 dB | 0.20 dB |
| ring_walk_s2_per_s | 2.52e-15 | 1.61e-15 | 4.64e-15 | 2.77e-15 |
| phase noise at 1 MHz, free running and closed loop | −73.2, −90.6 dBc/Hz | −75.0, −92.3 dBc/Hz | −70.7, −86.0 dBc/Hz | −72.8, −88.1 dBc/Hz |

Runs `att3_noise_tt` and `att3_noise_ss` (309 and 416 CPU s) of a clone of 748c951 carrying a3d28f4's dac9 and this core, whose cells are those of fd5dbbd. Bench start at tt (`att3_start_tt`, 53 CPU s): VBIAS within 5 mV 0.227 µs, VREF 0.239 µs, VREG 0.349 µs, 99 cycles at 281.25 MHz.

Both corners meet 5 ps; the stretch of 4 ps holds at tt and not at ss. With σ at the sampler down from 8.4 to 3.4 ps (tt), the bang-bang gain √(2/π)/σ is 2.5 times larger, so the integral zero moved up and the linear loop's peaking from 0.07 to 0.19 dB (the model's bandwidth and peaking rows come from the noiseless model, and do not see this).

## Fix

All three attempts are kept (commits 748c951, a3d28f4, fd5dbbd): 3.35 ps at tt and 4.56 ps at ss, schematic estimate, runs `att3_noise_tt` and `att3_noise_ss`. The row holds at both corners; the stretch of 4 ps misses at ss. We stopped there, after three attempts.

What the change moved elsewhere, on the cells of fd5dbbd (runs `fin_BENCH_C`, schematic; "before" is bench regulator on 0cb8b40 in `base_regulator_C` for the regulator's rows, and the clean-clone run of 0ecaace, whose cells are those of 0cb8b40, for the rest unless named):

| Bench, figure | tt | ss | ff |
|---|---|---|---|
| regulator: least phase margin | 73.4° (73.5) | 72.6° (72.8), by hand, see attempt 1 | 75.0° (75.2) |
| regulator: least rejection at 100 MHz | 44.8 dB (44.6) | **32.1 dB** (32.0) at the seed top | 41.2 dB (41.0) |
| regulator: bandwidth | 5.89 to 8.23 MHz (6.00 to 8.38) | 3.20 to 4.68 MHz (3.27 to 4.76); 1.28 to 2.49 at the seed top (1.27 to 2.50) | 9.67 to 13.16 MHz (9.86 to 13.42) |
| start: VBIAS within 5 mV (cold_start_bias) | 0.227 µs (0.23) | 0.429 µs (0.43) | 0.123 µs (0.12) |
| start: VREF, VREG settled; cycles at 281.25 MHz | 0.239, 0.349 µs; 99 | 0.302, 0.489 µs; 138 | 0.183, 0.237 µs; 67 |
| supply: supply_jitter, worse window end | 0.61 ps (0.75) | not run | not run |
| window: lowest, highest frequency, worst seed | 1.62, 6.39 GHz (1.62, 6.39) | 1.11, 4.76 GHz (1.11, 4.75) | 2.39, 8.39 GHz (2.39, 8.38) |
| window: least overlap, worst seed | 39.7% (39.7) | 31.4% (31.4) | 45.5% (45.4) |
| window: top to VDD, worst seed | 115.6 mV (115.7) | 86.7 mV (87.0) | 153.7 mV (153.7) |
| window: spread of dac9, bias_gen, regulator | 10.9, 7.4, 24.6 mV (10.9, 7.4, 24.6) | 10.6, 8.3, 25.1 mV (10.6, 8.2, 25.1) | 10.9, 6.5, 24.2 mV (10.9, 6.5, 24.2) |
| dac: VREF at codes 0 and 511 | 0.2867, 0.3601 V (0.2867, 0.3600 on 96a1aae) | not run | not run |
| dac: DNL at the major carry; worst DNL, INL | 0.10; −0.16, 1.01 LSB (0.10; 0.16, 1.01) | not run | not run |
| dac: unit current, degeneration, headroom at code 511 | 4.60 µA, 150 mV, 179 mV (0.57 µA, 150, 180) | not run | not run |
| dac: REF loop and master loop phase margin | 85.6°, 91.0° (84.7, 90.7) | not run | not run |
| dac: VREG move for VDD 0.665 to 0.735 V | 1.40 mV (1.43) | not run | not run |
| dac: cold start, VBIAS and VREF | 0.230, 0.279 µs (0.23, 0.28) | not run | not run |
| dac: bias and DAC power | **0.574 mW**, of it dac9 0.468 (0.097 in all) | not run | not run |
| blocks: range, least overlap (whole path) | 1.36 to 7.60 GHz, 49.4% (1.36 to 7.60, 49.4) | not run | not run |
| blocks: lock_time, worst reference (model) | 4.25 µs at 189.4 MHz (4.20 at 190.6) | not run | not run |
| blocks: bandwidth, peaking (model) | 8.14 to 9.09 MHz, 1.11 dB (8.07 to 8.89, 0.91) | not run | not run |
| blocks: reference_spur; supply ramp's code excursion | −68.3 dBc (−68.3); 7 LSB (6) | not run | not run |

CPU a corner from the runs' cost files: regulator 36 to 39 s, start 53, 60 and 49 s, supply 575 s, window 521, 620 and 430 s, blocks 1,105 s, dac 806 s. Bench dac's "before" is the README's run of commit 96a1aae, this cell's first state; bench dac is not in CI and was run at tt only.

- The DAC's and the core's devices keep their densities and degeneration voltages, so bench window's spread by block is as before within 0.1 mV at every corner: the DAC's mismatch share is no worse.
- Power: bias and DAC take 0.574 mW at tt (bench dac) against the plan's 0.1 mW, and the slow part draws about 0.68 mA more with the ring load (1.09 to 1.77 mA, operating point of bench noise's VREF deck by hand), about 0.48 mW against the specification's 12 mW; bench loop, which prints the chip's power, was not rerun.
- Area: 120 pF on the tap and 246 pF more in dac9, about 0.018 mm² at 20 fF/µm² beside the decap's 0.085 mm². The tap's 6 MΩ of resistor was not sized for area.
- The model's parameters from bench blocks at tt moved by under 1% against the clean-clone run's (VREF by 0.05 mV, the regulator's bandwidth by 0.8%), yet its bandwidth and peaking moved as above; we did not trace how.
- With no ring on VREG the tap's 0.1 µA no longer holds VREG down against the pass device: at code 0 VREG sits at 0.499 V where the 10 µA of the old tap held 0.437 V (the slow part's idle operating points of benches noise and blocks). Running, the ring loads VREG with 0.47 mA or more, so the window is unchanged, but the benches' reach load, the reset band's ring at the middle of that idle reach, fell from 541 to 478 Ω at tt. A bleed of about 10 µA on VREG would restore it; not made.
- Bench regulator at ss stops before it prints on 0cb8b40 as on these cells (see attempt 1), and the rejection at the ss seed top is under the architecture's 33 dB on both.
