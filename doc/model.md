# Real-number model of the loop

The model is SystemVerilog in `model/`, one block a file, and runs around the controller RTL (`rtl/`, rivclk_ctrl with its default parameters) in Verilator 5.046 for bench blocks and bench loop, and in Icarus 13 (`-g2012`) for bench logic (Simulators, below). Every parameter comes from the block runs of the same bench run at the same corner: bench blocks measures the blocks, writes `model_parameters.txt` into its run folder and passes it to the model with `+parameters=FILE`. No number is committed. A block run whose deck, cells and simulator are those of an earlier run is taken from the run store (README, Simulator cost) with that run's outputs, which a rerun would repeat to the digit.

`make model CORNER=tt` runs bench blocks through `signoff sim` and prints the model's figures from its log. A model run fails the bench on any assertion failure, an unreadable trace, a run that does not reach its end, or a cold start without a lock time.

## Time step

Every analog block moves once a step (`model_step_s`, 40 ps) on a common tick and reads its inputs as they were one step before. The exceptions are the edges, which are exact:

- the pump integrates its current between UP and DOWN switch events, so each step hands the filter the exact charge;
- the divider places each DIV8 and DIV edge at the instant the ring's phase, running on at its present frequency, crosses the edge's phase.

A 6 µs cold start takes about 10 s of CPU in Icarus. Going from 20 to 40 ps moved the bandwidth at 250 and 281.25 MHz by 0.6% and 0.3% (7.93 to 7.98 MHz, 8.75 to 8.78 MHz) and left the peaking at 0 dB (model, parameters of the tt run of bench blocks with the stand-in controller, preset runs around rivclk_ctrl); it halves the model's time.

## Simulators

| Runs | Simulator |
|---|---|
| bench blocks: the cold starts of the lock-time sweep, the transfers and the supply ramp | Verilator 5.046 |
| bench loop: the model's preset run (`preset_trajectory`) | Verilator 5.046 |
| bench logic: its fifteen cases, and the reset test of the RTL | Icarus 13 |
| `tests/test_model_simulators.py`: the agreement test | both |

- Both compile the same sources. `benches/model.py` builds once a run folder: bench blocks in its corner folder, whose three workers run that build, and bench loop in its model folder.
- The Verilator options are in one place, `VERILATOR_OPTIONS` in `benches/model.py`: `--binary --timing`, one build job and one Verilator thread, registers from 0 (`--x-assign 0 --x-initial 0`), `-ffp-contract=off` so that the C++ rounds every product and sum on its own as Icarus does, and `-O1` for the model's C++ (12 to 17 s of build CPU on this shared machine against 15 to 21 s at Verilator's default `-Os`, with the same run time). Warnings do not stop the build.
- The build's CPU goes into `model_build.cost`, which `benches/cost.py` counts among the model runs, and its messages into `model_build.log`.
- Verilator is 2-state: the model's check of unknown controller outputs (`model_checks.sv`) cannot fire there. Bench logic keeps Icarus for that check, together with its Icarus reset test (`tests/rtl/reset_tb.sv`), and bench blocks' model runs leave the check of unknown outputs to bench logic. The model's other assertions (LOCK with the code outside 1..510, LOCK with CAL_FAIL, thermometer codes) run in both.

### Where Verilator reads the model differently

| Source | Icarus 13 | Verilator 5.046 | The model now |
|---|---|---|---|
| `$realtime * 1e-12` | the time to 1 fs | `$realtime` cut to whole ps before the product (the C++ casts it to an integer): every edge time in the trace, the pump's charge and the ring's placement off by up to 1 ps | `$realtime / 1e12` |
| `always @(div)` in the sampler | runs at each DIV edge | taken as combinational logic, and the edge time's assignment dropped: the sampler never read DIV from before an edge inside its offset. At 250 MHz a DIV edge 32 fs before REF, inside the -35 fs offset, gave BB 1 in place of 0 at 3.34 µs, and the code parted 13 cycles later | `@(posedge div or negedge div)` |
| DIV8 and DIV set high in an initial block | unknown to 1 before the trace's `@(posedge DIV)` waits: no edge | 0 to 1 at time 0: a divided edge at 0 in the trace | high from their declaration |
| the controller's reset synchroniser | unknown to 0 when RST_N falls: the synchronised reset falls and every register takes its reset at once | starts at 0 and never falls: the registers take their reset at the first REF fall in reset (6 ns at 250 MHz), and the state line there read band 7, code 0 | states traced from the REF fall after that one |

- A first Verilator run seemed to end at 4.00 µs against Icarus's 4.25 µs. That was Verilator's closing summary, which rounds the time ("$finish at 4us"); both traces end at 4.250002 µs.
- Alike in both: the parameter and tone files (`$fgets`, `$sscanf`), plusargs, `$finish`, `$fatal` (Verilator prints `%Fatal` and exits with 1, which fails the run), and the `#` delays computed at run time, rounded to 1 fs in both. Verilator warns that such a delay may be zero (ZERODLY) and keeps the scheduling that allows one.

### Agreement test

`tests/test_model_simulators.py` builds the model in both simulators and runs four short cases on `tests/cases/logic_parameters.txt`:

| Case | Run |
|---|---|
| cold start | 281.25 MHz, reset to 1 µs after LOCK |
| preset run with a phase step | bench loop's: band 4 at 4 GHz, 0.2% off, the quarter-period step after two cycles, 13 cycles |
| transfer | preset at 250 MHz in band 4, tones at 4, 10 and 20 MHz over 1 µs |
| supply ramp | bench blocks' ramp at its 3.5 mV/µs, over 10 mV from 0.2 µs after LOCK, 250 MHz, band 4 |

It asks for the same edges, the same lock time, the same markers, state lines whose LOCK, CAL_FAIL, band, code, PUMP_EN, BB, TRIM and sequencer state are equal, levels within 1 µV, and times and per-cycle phase errors within 10 fs. Both simulators place every event on the model's 1 fs grid and do the same double arithmetic in the same order, so the traces agree to the digit; 10 fs and 1 µV are the trace's printed steps (times past 10 µs, levels). A bang-bang bit decided the other way or a time cut to the ps moves later edges by far more and changes the code. The test fails on a build failure in either simulator and on a garbled or unfinished trace.

With any one of the four changes above undone the test fails: the time cut, the divider's start and the controller's reset in the cold start, the sampler in the transfer. It takes about 25 s, most of it the Verilator build and the Icarus cold start.

### Speed and figures

Bench blocks at tt, commit 2dc17da (`signoff sim`, run folder `build/blocks_tt`), model in Verilator, against the model part of bench blocks run in Icarus at the same commit on that run's parameter file (`figures_from_blocks` on one worker, folder `build/icarus_tt`), and the clean-clone CI run of commit 0ecaace (Icarus). The block parameters of the 2dc17da run equal those of the 0ecaace run at tt. All figures are the model's.

| Figure | Verilator, 2dc17da | Icarus, 2dc17da | CI, 0ecaace |
|---|---|---|---|
| `lock_time_us` | 4.199 (190.625 MHz) | 4.199 (190.625 MHz) | 4.20 (190.6 MHz) |
| `lock_time_references`, band changes | 60, 3 | 60, 3 | |
| `bw_min_mhz`, `bw_max_mhz` | 8.068, 8.890 | 8.068, 8.890 | 8.07, 8.89 |
| `peaking_db` | 0.909 | 0.909 | 0.91 |
| `supply_ramp_locked` | 1 (code moves 6 LSB) | 1 (6 LSB) | 1 (6 LSB) |
| CPU of the model runs | 27 s | 511 s | 360 s |
| of which build, 60 cold starts, 3 transfers, ramp | 14.7, 10.8, 0.7, 0.7 s | 0.04, 451.6, 23.1, 36.5 s | |

The two 2dc17da sweeps (`lock_sweep.txt`) and all 64 traces are identical. The Icarus runs took more CPU than the CI run's; they shared the machine with other work (load average about 7 on 8 cores). Bench blocks at tt took 812 s of CPU in its runs (317 s of wall time on three workers) against 1,140 s in the 0ecaace CI run. ss and ff were not run.

Bench loop's preset run is short: on the test's parameters, 0.04 s in Verilator after a 17 s build, against 0.9 s in Icarus after a 0.05 s build (commit 2dc17da, one core). There the build costs more than Icarus did.

## Blocks and their equations

| File | Block | Equations |
|---|---|---|
| `bias_model.sv` | bias_gen | VBIAS source Vs' = (Vb(VDD) − Vs)/τs with EN, Vs → 0 without; Vb(VDD) through the three supplies; τs = t63 − Rb·Cb |
| `fine_filter_model.sv` | Rp, Cr, VBIAS network | Cr·VFINE' = i + (VBIAS − VFINE)/Rp; Cb·VBIAS' = (Vs − VBIAS)/Rb + (VFINE − VBIAS)/Rp; trapezoidal rule |
| `pump_model.sv` | charge_pump | i = share(TRIM)·(DOWN·Idown − UP·Iup) with PUMP_EN, integrated exactly between switch events |
| `pfd_model.sv` | pfd | UP set by REF, DOWN by DIV, both cleared one reset delay after both are set |
| `sampler_model.sv` | bb_sampler | BB = DIV(t_REF + offset), held until the next REF rise |
| `dac_model.sv` | dac9 | code = 16·Σ THERM + BIN; VREF' = (r·V(code, VDD) − VREF)/τdac; V through codes 0, 256, 511 and the three supplies; start share r' = (1 − r)/τr, τr = t63 − τdac |
| `regulator_model.sv` | regulator | target = G(VREF, VDD) through the measured (VREF, VREG) points, clipped to 0..VDD; VREG'' = ωn²(target − VREG) − 2ζωn·VREG' (first order, VREG' = ω(target − VREG), when neither window end peaks); ωn and ζ from the −3 dB point and peaking at each window end, interpolated by VREG |
| `ring_model.sv` | vco_ring | f = f_b(VREG)·(1 − Kf_b/f_b(mid)·(VFINE − VBIAS0))·(1 + offset), f_b through the band's three points, ends extended; phase' = f |
| `divider_model.sv` | divider16 | DIV8 rises at phase 8k, DIV at phase 16k, both with 50% duty |
| `model_checks.sv` | assertions | no unknown controller output once reset has been applied; LOCK only with the DAC code in 1..510; never LOCK with CAL_FAIL; BAND and THERM thermometer codes |
| `rivclk_model.sv` | top | the blocks around `rivclk_ctrl`, with the ports of the controller's interface, VDD as a real input |
| `model_tb.sv` | testbench | reference (frequency, phase step, sinusoidal phase modulation, a missing edge), supply (level, ramp after lock), reset, register port, preset, open loop; writes a trace |
| `logic_tb.sv` | self-checking bench | bench logic's cases, one a run (below) |
| `parameters.sv` | parameter file | `lookup(name)`; a missing name is fatal |
| `noise.sv` | noise streams | seeded Gaussian numbers (below) |

`offset` is zero except in a preset run, which sets it so that the ring starts at a given offset from its target (the transistor run's measured offset, as the design review's G4 asks).

## Noise

With `+noise_seed=N` the model carries three seeded noise sources. Without a seed it reads no noise size and is exactly the noiseless model (bench loop's preset comparison, bench logic and the noiseless cold starts run so). A seed with every size at zero gives the same trace as no seed.

| Source | Equation | Size |
|---|---|---|
| ring, white FM | phase(k+1) = phase(k) + (f(k) + f(k+1))·h/2 − f(k+1)·Δt(k), Δt(k) ~ N(0, c·h) each model step h | `noise_ring_walk_s2_per_s` (c) |
| sampler, input-referred | BB = DIV(t_REF + offset + n), n ~ N(0, σs²) at each decision | `noise_sampler_jitter_s` (σs) |
| reference edges | edge k at k·T + modulation + e(k), e(k) ~ N(0, σr²) | `+reference_jitter_s` (σr), a testbench setting |

A free-running ring's edges then wander as a random walk, var(J(t + τ) − J(t)) = c·τ. The one walk stands for every source that bench noise estimates. The white FM that bench noise fits from 10 kHz to 1 MHz would carry the DAC's and regulator's plateau past their poles and leave the model's σ 1.5 to 2.5 times bench noise's, so `tests/cases/take_noise_sizes.py` takes the walk that leaves bench noise's σ at the sampler under a first-order loop at bench noise's proportional crossover, c = 4π·fc·σ². The sizes of the ring and sampler are in the parameter file; the reference's is a plusarg, since it is the stimulus of the noise sweep and not a part of the chip. A seed with a size missing, a negative size, a seed that is not a positive whole number, or reference jitter without a seed is fatal.

Every source draws from a stream of its own, so one source's numbers do not depend on how often another draws. A stream is xorshift64* seeded by splitmix64 of the seed and the stream's number (ring 1, sampler 2, reference 3); a Gaussian number is Box-Muller's cosine branch of two uniforms from the top 53 bits. The generator is integer arithmetic and the C library's logarithm and cosine, so Icarus and Verilator give the same numbers for a seed: `tests/test_model_noise.py` checks the first draws against a Python copy, and `tests/test_model_simulators.py` requires the same trace from both simulators for a seeded transfer run with reference jitter. Verilator folded `noise_seed()` to 0 when the call stood inside a constructor's arguments, so every block keeps the seed in a variable first.

A draw costs about 13 µs of CPU in Icarus (64-bit vector arithmetic), and the ring draws once a step, so noise makes an Icarus run about half as long again. An 18 µs noisy transfer run takes 0.53 s of CPU in Verilator against about 28 s in Icarus (scratch runs at tt).

Flicker FM is not modelled.

## Parameters and the runs that give them

All runs are bench blocks at the corner, in its run folder. Supplies are 0.665 V, the corner's, and 0.735 V.

| Parameter | Meaning | Run |
|---|---|---|
| `supply_{low,nominal,high}_v` | the three supplies | |
| `dac_{supply}_code{0,256,511}_vref_v` | VREF | `model_slow_*`: operating point of rivclk_tuning with the ring as a resistor (the loop bench's `slow_part`) |
| `regulator_{supply}_code{0,256,511}_vreg_v` | VREG | same runs |
| `bias_{supply}_vbias_v` | VBIAS at rest | same runs |
| `ring_vreg{0,1,2}_v`, `ring_vfine_v` | window ends and middle at the corner's supply; VFINE = VBIAS | same runs |
| `ring_band{b}_ghz{0,1,2}` | band b at the window's ends and middle | `model_b{b}_v{0,1,2}`: the ring bench's deck |
| `ring_band{b}_kf_ghz_per_v` | Kf at mid-window, VFINE = VBIAS ± 50 mV, at every band | `model_b{b}_f{up,down}` |
| `ring_band{b}_amps{0,2}` | band b's mean VREG current at the window's ends; not used by the model, it loads the regulator in bench blocks' runs of the whole path | `model_b{b}_v{0,2}` |
| `ring_load_ohm` | ring as a resistor on VREG, band 4 mid-window | `model_ring_load` |
| `regulator_{low,high}_bandwidth_hz`, `_peaking_db` | closed-loop response at the VREF of codes 0 and 511, ring load | `model_regulator_{low,high}` (AC) |
| `pump_up_a`, `pump_down_a` | pump currents at VBIAS, trim 01 | `model_pump_{up,down}`: the pump bench's DC sweep |
| `pump_trim{0..3}_share` | current against trim 01 | `model_pump_trim*` |
| `pfd_reset_s` | reset delay (pulse width at zero phase error) | `model_pfd_reset` |
| `pump_rp_ohm`, `pump_cr_f`, `bias_source_ohm`, `bias_decap_f` | VFINE network | `model_network_{vbias,vfine}`: AC current into VBIAS and into VFINE, pump idle |
| `dac_tau_s` | VREF's filter, 63% of a one-unit code step | `model_dac_step` |
| `bias_start_s`, `dac_start_s`, `regulator_start_s` | 63% of VBIAS, VREF and VREG after EN rises (1 ns edge, timed from its middle) from a cold start at code 256 | `model_cold_start` |
| `sampler_offset_s` | sampler time offset | the sampler bench's sweeps (`sampler_coarse`, `sampler_fine`) |
| `model_step_s` | the model's time step | bench setting |

`regulator_start_s` is recorded, not used: the regulator's start follows from its response to VREF.

Kf is measured at every band. Interpolated between bands 0, 4 and 7 it was within 2.4% at tt, but 14% under the ring's at band 6 at ss, one of the two causes of the model's first miss of row model_agreement there (design note on the model against the transistor run at ss).

`model_dac_step` runs with a 200 ps step limit and `model_cold_start` with 50 ps, trap integration both: with 2 and 5 ns dac9 and bias_gen stop with "timestep too small", and the cold start passes at 50 ps only with the 1 ns enable edge (20 ps with a 100 ps edge, at three times the cost). The two runs take 15 s and 70 to 80 s of CPU a corner.

The file has one `name value` pair a line; lines starting with `#` are comments. A self-checking bench can write its own file in `tests/cases/` with the same names.

## Figures

Bench blocks prints, from the model at its corner:

| Figure | How |
|---|---|
| `lock_time_us` | the worse of `lock_time_noiseless_us` and `lock_time_noisy_us` |
| `lock_time_noiseless_us`, `lock_time_worst_reference_mhz` | cold reset (bias, DAC and regulator from zero) to within 100 ppm (32-period windows) with LOCK set, held to the end of the record; worst over the noiseless sweep, and the reference that gave it. A cold start not locked by the end of its 6 µs record, or whose trace cannot be read, fails the bench: no lock time is printed |
| `lock_time_noisy_us`, `lock_time_noisy_reference_mhz`, `lock_time_noisy_over_limit`, `lock_time_noisy_starts` | the same over the noisy cold starts (below), their count over 5 µs and their number; a noisy start not locked by the end of its 12 µs record, or with fewer than 128 divided periods after its lock time, fails the bench |
| `lock_time_references`, `lock_time_band_changes` | cold starts in the sweep, and the band changes it located |
| `model_lock_*_us`, `model_band_*`, `model_code_*`, `model_state_*` | lock time, and the band, code and sequencer state at the end, of the cold starts at 187.5, 250 and 281.25 MHz |
| `model_search_start_*_us`, `model_{vbias,vref,vreg}_at_search_*_pct` | when the band search starts in the cold start, and VBIAS, VREF and VREG there as a share of their rest at code 256 |
| `bw_min_mhz`, `bw_max_mhz`, `peaking_db` | jitter transfer under noise (below) at the worst points of the recorded sigma sweep at this corner: the least of the first −3 dB points, the greatest of the last ones, and the greatest peaking over those points |
| `noise{k}_*` | each point run: reference, band, injected jitter, sigma at the sampler, first and last −3 dB, peaking and its scatter |
| `bw_{min,max}_{reference_mhz,sigma_ps,scatter_mhz}`, `peaking_{reference_mhz,sigma_ps,scatter_db}` | where each row's figure was found, sigma at the sampler there, and the figure's scatter |
| `noise_sizes_provisional`, `noise_chip_sigma_ps` | 1 while the noise sizes are the budget's and not bench noise's; bench noise's sigma at the sampler for the corner |
| `supply_ramp_locked`, `supply_ramp_code_excursion_lsb`, `supply_ramp_lost_at_v` | preset at 0.735 V at the band and code of the reference (of 187.5, 250 and 281.25 MHz, in the band its cold start chose) whose code sits highest, lock, then the supply ramps to 0.665 V over 20 µs and holds 2 µs; 1 when LOCK stays high and CAL_FAIL low from the ramp on. The run stops 50 ns after a loss and gives the supply there; it stops 6 µs after the preset if LOCK never rises |

The sweep runs a cold start at every 2.5 MHz from 187.5 to 280 MHz and at 281.25 MHz, 39 references. Where two neighbours end in different bands, bisection runs narrow the change to under 0.4 MHz (three runs from a 2.5 MHz step), and we add cold starts 0.25 and 0.5 MHz either side of the narrowed interval's middle, inside the range. Each side of every change then holds at least three cold starts within 0.5 MHz of that middle. A change that only those side runs show is not narrowed further. Every cold start goes into `lock_sweep.txt` in the run folder (reference, lock time, band and code at the end, and whether it is a grid, bisection or side run), which is written before the bench fails on a start without a lock time.

The cold starts run on bench blocks' three workers, after the block runs. The supply ramp, the transfers at the recorded worst points and the noisy cold starts follow.

## Noisy cold starts

The lock-time sweep runs again with the corner's noise sizes (ring walk and sampler jitter, no reference jitter), one fixed seed a cold start: seed k at the k-th reference from the bottom. The references are those of the noiseless sweep (its grid, bisection and side runs), and, should there be fewer than 53, the middles of the widest gaps between them until there are 53. The record is 12 µs, so that a start past 5 µs still shows its lock time, and runs 2 µs past LOCK's rise. Every start goes into `lock_sweep_noisy.txt` in the run folder.

The frequency is judged over windows of 128 divided periods instead of 32. With noise, the phase error at the ends of a 32-period window alone moves the window's frequency by about 27 ppm rms (ss, 272.5 MHz), so a locked loop reads past 100 ppm every few microseconds: a start there with LOCK high from 4.52 µs read −85 ppm at 5.38 µs and passed 100 ppm just after, ending its record 1 µs past LOCK without a lock time (model, scratch run of this state). Over 128 periods jitter moves a window by about 7 ppm rms. A longer window ends later, so where the frequency and not LOCK sets the lock time it reads up to 96 periods later than the noiseless measure would.

## Jitter transfer under noise

The bang-bang bit's linearised gain is √(2/π)/σ, with σ the rms timing error the sampler decides on, so the loop's bandwidth and peaking depend on its own jitter (design review, fourth review, K1 and K8). We measure the transfer with the noise sources on, over a sweep of σ, and take the rows from the worst point.

- Stimulus: 23 reference phase-modulation tones from 1 to 40 MHz with Schroeder phases, each 0.09 times the corner's σ at the sampler from bench noise (0.30, 0.41 and 0.21 ps at tt, ss and ff) from 5 MHz up and growing as 1/f below, spaced 0.25 MHz from 2 to 3.5 MHz where the integral path peaked at 1/128 LSB. The record is 16 µs from 1 µs after the preset, so every tone holds a whole number of periods.
- Tone size: the tones must be small beside the loop's own noise, or they lower the bang-bang gain they measure, and large enough that the estimate's scatter stays below the limits. At tt, 250 MHz, band 5, with the budget's sizes and 1/128-LSB tracking, 0.1, 0.2 and 0.4 ps tones gave peaking of 5.8, 4.9 and 3.9 dB (model, scratch runs with 17 tones, parameters of the clean-clone run of 0ecaace), with jackknife scatters of about 1.5, 0.8 and 0.5 dB over 16 seeds. With bench noise's white FM as the walk, σ at ss was 5.9 to 7.4 ps and fixed 0.2 ps tones read 2.9 to 4.0 dB of peaking (4.05 dB at 187.5 MHz in band 5); with the walk sized from σ (below) and tones of 0.09 σ the same point reads 1.09 dB (scratch runs at ss on the parameters of bench blocks of 23b8f35, the first with the trim table of the bandwidth note's third attempt, which leaves band 5 as it is). At 0.09 σ the 23 tones together add about a tenth to σ²; their share, Σ|1 − H|²·|X|²/2 from the combined transfer, is printed at every point (`tone_sigma_ps`).
- Seeds: 32 fixed seeds a point (1 to 32). The complex tone amplitudes of the reference edges (X) and the divided edges (Y) are fitted in each record, and combined as H = Σ Y·X* / Σ |X|² over the records, so that noise the input does not carry averages out while the injected reference jitter, which both carry, adds to the stimulus without a bias.
- −3 dB: with the integral path peaking, H can dip under −3 dB just past its peak and come back above it before its roll-off (at tt, 250 MHz, single 0.5 ps tones over 32 seeds gave +4.5, −1.5, −3.2 and −2.7 dB at 2.5, 3.5, 6 and 8 MHz). We take the first fall under −3 dB after the peak as the low −3 dB point, which judges `bandwidth_low`, and the last fall under it as the high point, which judges `bandwidth_high`; they are one point where H falls once.
- Scatter: a jackknife over the seeds (each left out in turn) gives the standard error of both figures, printed beside them. The greatest of noisy tones reads high, so the peaking's own error lies toward the limit.
- σ at the sampler: the spread of the phase error (divided edge less reference edge) about its mean over the record, with the sampler's input-referred jitter added in quadrature, averaged over the seeds. It includes the tones.
- Sweep: reference edge jitter of 0, 1, 2, 3, 5, 7 and 10 ps rms on top of the recorded sizes; the first point is the chip's own noise (the recorded sizes alone), the last takes σ past 10 ps.
- References: for each band that the noiseless lock-time sweep chose, the lowest and the highest reference that chose it. These are the range's ends and both sides of every band change, where a band's code, and so its Kf and its frequency per LSB, is at its extremes. Each runs in the band its cold start chose, at the trim of the controller's table and the code that puts the band on target at VFINE = VBIAS, through CONTROL.PRESET.

`tests/test_noise_transfer.py` measures a sampled loop of known transfer (a proportional and an integral path, peaking 3.0 dB, −3 dB 8.9 MHz) under a random walk that leaves about 1.2 ps rms at its detector, with the sweep's tones and seeds: over ten sets of 32 seeds the peaking reads 0.3 dB high on average with 0.35 dB of spread, and the jackknife gives 0.38 dB.

## Sweeps and their cost

`make model-sweep CORNER=C` runs the whole model sweep at a corner from the parameters of a bench blocks run (`make model CORNER=C` first, or `SWEEP_PARAMETERS=FILE`), on two workers in Verilator: the noiseless and noisy cold starts and the transfer at every band's reference ends over the seven sweep points. Its run folder `build/model_sweep/C` holds `lock_sweep.txt`, `lock_sweep_noisy.txt` and `noise_sweep.txt` (reference, band, trim, code, injected jitter, σ at the sampler, the tones' share of σ, −3 dB, peaking and their scatter), and it prints the figures. `tests/cases/take_noise_sweep.py` records the three corners' tables in `tests/cases/noise_sweep.txt` with the runs and commit in its header. Bench blocks reads its corner's lines there and reruns the point of least −3 dB, the point of greatest −3 dB and the point of greatest peaking, each over the 32 seeds, in the recorded band (or, should that band not reach the target with this run's parameters, the band whose code for it lies nearest 256): the rows are those points' figures. A corner missing from the record fails the bench.

The ramp rate (3.5 mV/µs) is the bench's choice. At tt a supply change of 70 mV moves VREG at a fixed code by about 110 mV, some 520 LSB, against the tracking gear's slew: the ramp row waits on a supply-independent bias (design review, S2). The slew gear that the controller enters after 512 equal bits follows 7.3 LSB/µs at 187.5 MHz (controller note).

## Results under noise

From `make model-sweep` at tt, ss and ff on the sources of commit 1136a23 (controller tracking at 1/1024 LSB after LOCK), the model parameters of the bench blocks runs `build/blocks_C` of commit 23b8f35 (the same cells), and the noise sizes of bench noise's runs of commit 7ea3633: model, run folders `build/model_sweep/C`, recorded in `tests/cases/noise_sweep.txt`.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| σ at the sampler, recorded sizes alone, over the references | | 3.74 to 4.74 ps | 4.86 to 5.58 ps | 2.55 to 3.27 ps |
| σ at the top of the sweep (10 ps injected) | | 11.14 to 11.45 ps | 11.50 to 11.83 ps | 10.85 to 11.09 ps |
| `bw_min_mhz`, least first −3 dB | at least 5 MHz | **4.40** (190 MHz, σ 4.73 ps) | **4.39** (187.5 MHz, σ 5.47 ps) | **3.94** (268.75 MHz, σ 3.00 ps) |
| `bw_max_mhz`, greatest last −3 dB | at most 15 MHz | 12.52 (276.59 MHz) | 9.50 (281.25 MHz) | 13.23 (269.09 MHz) |
| `peaking_db` ± jackknife | at most 2 dB | 1.77 ± 0.69 (229.66 MHz) | 1.29 ± 0.63 (200.63 MHz) | **2.11 ± 0.69** (227.28 MHz) |
| peaking at 10 ps injected, over the references | | 0.71 to 0.99 dB | 0.62 to 0.87 dB | 0.31 to 1.47 dB |
| sweep points (references × 7) | | 56 | 28 | 56 |
| `lock_time_noiseless_us` (starts) | at most 5 µs | 4.38 (60) | 4.95 (46) | 4.09 (60) |
| `lock_time_noisy_us` (starts), over 5 µs | at most 5 µs | 4.39 at 190 MHz (60), 0 | 4.81 at 187.5 MHz (53), 0 | 4.09 at 190 MHz (60), 0 |
| CPU of the sweep (its runs' cost files) | | 18.9 min | 9.9 min | 19.1 min |

- With the fine step the peaking falls from 5.1 to 6.2 dB (1/128 LSB, the budget's sizes, commit b06fa22) to 1.3 to 2.1 dB, and it still falls as σ grows. `bandwidth_low` misses at every corner at the bottom of a band, and `peaking` at ff by 0.11 dB with 0.69 dB of scatter (design note on bandwidth and peaking under noise).
- The noisy cold starts lock within 5 µs at every corner with these sizes and no injected reference jitter.

## Results

From the model around rivclk_ctrl, with parameters from the schematic block runs of bench blocks at each corner, in the `signoff run` of the clean-clone `.ci/run` of commit 9a1e6a7 (run folders `build/signoff/rivclk/spec/blocks/C`). Range and overlap are the ring's block runs, the rest the model. The bandwidth and peaking here are the noiseless transfer that bench blocks ran then (3 ps tones at 187.5, 250 and 281.25 MHz), which it no longer runs; the results under noise above replace them.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| `lock_time_us`, worst of 53 cold starts | at most 5 µs | 4.19 (187.5 MHz) | 4.70 (192.5 MHz) | 4.01 (187.5 MHz) |
| band changes of the sweep | | near 203.4 and 251.6 MHz | near 189.2 and 241.4 MHz | near 193.0 and 232.0 MHz |
| `bw_min_mhz` | at least 5 MHz | 8.28 | 5.72 | 7.12 |
| `bw_max_mhz` | at most 15 MHz | 8.73 | 10.25 | 14.54 |
| `peaking_db` | at most 2 dB | 0.87 | 0.75 | 0.87 |
| `supply_ramp_locked` | 1 | 1 (4 LSB) | 1 (6 LSB) | 1 (4 LSB) |
| `fmin_ghz` | at most 3.0 | 1.42 | 1.01 | 2.07 |
| `fmax_ghz` | at least 4.5 | 8.65 | 6.79 | 10.77 |
| `overlap_pct` | at least 10% | 31.2 | 13.7 | 40.6 |
| CPU of bench blocks | | 14.9 min | 15.7 min | 14.7 min |

By reference (lock time in µs; band, code and trim of the transfer run; −3 dB and peaking):

| Corner | 187.5 MHz (3.0 GHz) | 250 MHz (4.0 GHz) | 281.25 MHz (4.5 GHz) |
|---|---|---|---|
| tt | 4.19; 3, 183, 2; 8.73 MHz, 0.49 dB | 3.39; 4, 301, 1; 8.28 MHz, 0.76 dB | 3.03; 5, 158, 0; 8.44 MHz, 0.87 dB |
| ss | 4.64; 4, 385, 1; 5.72 MHz, 0.72 dB | 3.69; 6, 63, 0; 8.98 MHz, 0.75 dB | 3.34; 6, 234, 0; 10.25 MHz, 0.44 dB |
| ff | 4.01; 1, 229, 3; 7.12 MHz, 0.87 dB | 3.13; 3, 107, 2; 12.61 MHz, 0.42 dB | 2.65; 3, 264, 2; 14.54 MHz, 0.36 dB |

The band search starts at 0.46, 0.34 and 0.30 µs (187.5, 250 and 281.25 MHz) with VBIAS at 96.9, 92.3 and 89.5% of its rest at tt, 85.9, 73.6 and 67.8% at ss, above 98% at ff; the start slot is 80 cycles. The bands chosen in the cold starts are the transfer bands at every corner.

- Lock time: near each band change the band search chooses one band or the next over about 0.5 MHz, and the references just above a change land near a band's bottom code, where the 1-LSB walk is longest. At ss the worst, 4.70 µs at 192.5 MHz, is band 5 at code 44; the design note on lock over the reference range has the approach's runs.
- With `tests/faults/pump_rp_triple.patch` (Rp tripled) the faults' rerun of bench blocks gives bw_max_mhz 23.4, 22.4 and 36.6 MHz and peaking 2.95, 4.20 and 3.41 dB (tt, ss, ff, same `.ci/run`): bandwidth_high fails, as its [[fault]] entry expects. The fault has not been rerun on the transfer under noise; its tones reach 40 MHz, so a last −3 dB point up to there is measured.

## Entry point for bench loop

`benches.model.preset_trajectory(folder, parameters, reference_hz, band, code, trim, vreg, vfine, offset, phase_error_s, step_cycle, step_s, cycles)` builds the model in `folder`, runs it from a preset (band, code and trim by register override; VREG, VFINE, bias and DAC at rest; the ring `offset` from its target as a fraction; the divided edge `phase_error_s` late at cycle 0; the reference `step_s` earlier from cycle `step_cycle` on) and returns the per-cycle phase error in seconds, positive when DIV lags. `benches.measure.model_error_pct(model, transistor, step=0)` compares two such trajectories indexed from the same cycle (F7).

## Controller

The model compiles `rtl/*.sv` with rivclk_ctrl's default parameters and reaches it only through its ports and the register map of the controller note. A preset run writes BAND, CODE, TRIM (with FORCE, unless the trim is left to the table) and CONTROL.PRESET from the third REFCLK falling edge after reset; the controller loads them when its start slot (START_CYCLES, 80) ends, and turns the pump on there. The testbench places the analog states at that REFCLK fall, so cycle 0 of a preset run is the next REFCLK rise. The sequencer's state is in the trace. The trim table is `TRIM_TABLE` in `rtl/regs.sv`: trim 3 in bands 0 to 2, 2 in band 3, 1 in bands 4 and 5, 0 in bands 6 and 7.

## Logic bench

`model/logic_tb.sv` closes the loop around rivclk_ctrl in the model and checks the controller, one case a run. `benches/logic.py` (bench logic, `make logic`) runs the fifteen cases two at a time and the Icarus reset test, and prints `failures`, `listed_miss_failures`, `cases` and `unknown_outputs`. The parameters are a bench blocks run at tt, taken into `tests/cases/logic_parameters.txt` by `tests/cases/take_logic_parameters.py`, whose header names the run. A case that does not reach its end, or whose model assertions fail, counts a failure.

`boundary_worst_seed` runs on `tests/cases/logic_parameters_worst_seed.txt` instead: the same parameters with the ring's band table of the bench window seed of least band overlap, written by `tests/cases/take_worst_seed_bands.py` from a bench window run at tt, whose header names the run. Bench window writes each seed's bands at its code-0 end, middle and code-511 end (VFINE at the seed's VBIAS) into `window_seed_bands.txt` in its run folder; the script sets them at the model's three VREG points.

| Case | Checks |
|---|---|
| `lock_187p5`, `lock_250`, `lock_281p25` | LOCK within 5 µs of a cold reset, CAL_FAIL low, LOCK held 0.5 µs, within 100 ppm over 32 periods, code inside 1..510 |
| `boundary_271p9` | the same at 271.9 MHz, the boundary of bands 3 and 4 in an earlier band table; with the present one it locks in band 5 at code 113 |
| `boundary_worst_seed` | the same on the worst seed's band table, at the middle of the overlap (geometric mean of the lower band's top and the upper band's bottom) of the band pair nearest 3.75 GHz |
| `hop_up`, `hop_down` | from LOCK at 250 MHz: the reference hops by +2% or −2%, phase continuous. LOCK may stay high (watched 8 µs); once it falls it is back within 5 µs of its fall, no CAL_FAIL, LOCK high at the end, within 100 ppm over 32 periods, code inside 1..510. The log gives when LOCK fell and rose |
| `hop_edge` | the same for a hop down from a lock near the bottom of a band, sized to ask for 1.5% less than the band's code 0 gives: LOCK falls, a new band search (state 1), LOCK back within 5 µs of its fall, no CAL_FAIL, within 100 ppm at the end |
| `above_range`, `below_range` | reference 10% past band 7's top or band 0's bottom: CAL_FAIL within 5 µs, STATUS cause 1 or 2, LOCK never high, band, code, pump off and CAL_FAIL held 1 µs, reset clears it |
| `band_override` | from LOCK at 187.5 MHz: BAND forced one up, lines follow in two cycles, STATUS reads it, LOCK drops, release returns the chosen band |
| `code_override` | from LOCK: CODE forced 40 LSB off, DAC code follows in three cycles, pump off, held 1 µs, LOCK low |
| `reset_mid_lock` | reset in the coarse search: outputs at reset values, LOCK within 5 µs of the second release |
| `missing_edge` | from LOCK: one reference edge left out, LOCK drops and is back within 4 µs, code within 16 LSB, within 100 ppm |
| `supply_step` | from LOCK: supply 10 mV down, LOCK high within 4 µs, code within 16 LSB plus the shift the step asks for |

`hop_edge` locks 1% above the lowest reference that the band search gives band b, the middle of band b−1 (the search keeps the lowest band that runs fast at code 256), taking the band b whose lock reference lies nearest 250 MHz; the case checks that the lock lands in that band. Its hop down then asks for 1.5% less than band b's code 0 gives. With bands that overlap by about half a band, band b−1's middle lies about 5% above band b's code-0 end (tt parameters), so the hop is about 7%. Before the ring's 21.5% steps the case locked 1.8% above band b's bottom and hopped 2%; on the present bands the search keeps band b−1 there, 23% above its code-0 end, and the hop cannot rail the code.

`tests/cases/logic_misses.txt` lists the cases that fail today with their reason; they run and print, and their failed checks are counted in `listed_miss_failures`, not `failures`.

Results from bench logic of commit aa7fd8d (`signoff sim signoff/rivclk.toml logic --corner tt`, the controller with tracking at 1/1024 LSB after LOCK, the turn hold, the slew gear and an 8-cycle count drain), parameters from bench blocks at tt of commit 96a1aae and the worst seed from bench window at tt of the same commit (seed 4: bands 0 and 1 overlap by 38.15% of band width in bench window's seed table); model:

| Case | Result |
|---|---|
| `lock_187p5`, `lock_250`, `lock_281p25` | LOCK at 4.208, 3.524 and 3.196 µs; bands 3, 5 and 5 |
| `boundary_271p9` | LOCK at 3.214 µs, band 5, code 200 |
| `boundary_worst_seed` | LOCK at 3.479 µs in band 4 at code 91 |
| `hop_up`, `hop_down` | the slew gear enters after 512 equal bits and has not covered the 2% hop (about 21 LSB) when 1024 come: LOCK falls 3.72 and 4.19 µs after the hop and is back 1.35 and 1.36 µs after its fall; code 130 and 88 at the end |
| `hop_edge` | lock in band 5 at code 58, 6.28% above its code-0 end; LOCK falls 4.65 µs after the −7% hop, a new band search chooses band 4, LOCK back 4.02 µs after its fall at code 179 |
| `supply_step` | LOCK held through the 10 mV step; code 212 to 214 |
| other cases | pass |

`failures = 0`, `listed_miss_failures = 0`, `cases = 15`, `unknown_outputs = 0`; 122 s of CPU over the fifteen cases, two workers. The lock times are 0.09 to 0.28 µs later than those of commit b61f99d (4.048, 3.244 and 3.104 µs); the count drain's 28 more cycles before the pump turns on account for 0.10 to 0.15 µs of that.

`boundary_271p9` no longer sits at a band boundary of the present parameter file (271.9 MHz locks in band 5 at code 200); `boundary_worst_seed` takes its reference from the band table it runs on.

The planted lock-detector bug (`tests/faults/lock_sign_changes.patch`, three BB sign changes asked for in place of two) is not caught by bench logic: on a scratch copy of the RTL of commit 0ddf8a3 it delays LOCK at 281.25 MHz from 3.022 to 3.477 µs and leaves every other case as it was, all inside their limits, and gives `failures = 0`. It has no [[fault]] entry; the Icarus test of the lock detector catches it.

## Not modelled

- Noise other than the three sources above: the pump, Rp, bias, DAC and regulator have no source of their own, and the ring has no flicker FM.
- The ring's frequency against VDD at a fixed VREG, and Kf's change with VREG other than in proportion to the frequency.
- The pump's current against VFINE (the currents are taken at VBIAS), its switch charge injection, and the trim's effect on the reset-delay mismatch charge.
- The divider's and buffers' delays, which add a fixed delay to DIV, and the sampler's hysteresis and metastability.
- The DAC's DNL and its glitches; VREF is a three-point line in code.
- The regulator's slew and dropout beyond clipping at VDD, and its supply rejection (supply ripple is not modelled).
- Mismatch: the model runs at a corner's nominal devices, except for the worst seed's band table in `boundary_worst_seed`.
- Temperature other than the corner's own.
