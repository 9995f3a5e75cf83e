# Real-number model of the loop

The model is SystemVerilog in `model/`, one block a file, and runs in Icarus 13 (`-g2012`) around the controller RTL. Every parameter comes from the block runs of the same bench run at the same corner: bench blocks measures the blocks, writes `model_parameters.txt` into its run folder and passes it to the model with `+parameters=FILE`. Nothing is cached and no number is committed.

`make model CORNER=tt` runs bench blocks through `signoff sim` and prints the model's figures from its log. A model run fails the bench on any assertion failure, an unreadable trace, or a run that does not reach its end.

## Time step

Every analog block moves once a step (`model_step_s`, 20 ps) on a common tick and reads its inputs as they were one step before. The exceptions are the edges, which are exact:

- the pump integrates its current between UP and DOWN switch events, so each step hands the filter the exact charge;
- the divider places each DIV8 and DIV edge at the instant the ring's phase, running on at its present frequency, crosses the edge's phase.

A 5 µs cold start takes about 13 s of CPU in Icarus (model at 20 ps, development parameters from tt runs).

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
| `model_tb.sv` | testbench | reference (frequency, phase step, sinusoidal phase modulation, a missing edge), supply (level, ramp after lock), reset, register port, preset; writes a trace |
| `parameters.sv` | parameter file | `lookup(name)`; a missing name is fatal |
| `ctrl_standin.sv` | stand-in controller | see below |

`offset` is zero except in a preset run, which sets it so that the ring starts at a given offset from its target (the transistor run's measured offset, as the design review's G4 asks).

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
| `ring_band{b}_kf_ghz_per_v` | Kf at mid-window, VFINE = VBIAS ± 50 mV | `model_b{b}_f{up,down}` |
| `ring_load_ohm` | ring as a resistor on VREG, band 4 mid-window | `model_ring_load` |
| `regulator_{low,high}_bandwidth_hz`, `_peaking_db` | closed-loop response at the VREF of codes 0 and 511, ring load | `model_regulator_{low,high}` (AC) |
| `pump_up_a`, `pump_down_a` | pump currents at VBIAS, trim 01 | `model_pump_{up,down}`: the pump bench's DC sweep |
| `pump_trim{0..3}_share` | current against trim 01 | `model_pump_trim*` |
| `pfd_reset_s` | reset delay (pulse width at zero phase error) | `model_pfd_reset` |
| `pump_rp_ohm`, `pump_cr_f`, `bias_source_ohm`, `bias_decap_f` | VFINE network | `model_network_{vbias,vfine}`: AC current into VBIAS and into VFINE, pump idle |
| `dac_tau_s` | VREF's filter, 63% of a one-unit code step | `model_dac_step` |
| `bias_start_s`, `dac_start_s`, `regulator_start_s` | 63% of VBIAS, VREF and VREG after EN rises from a cold start at code 256 | `model_cold_start` |
| `sampler_offset_s` | sampler time offset | the sampler bench's sweeps (`sampler_coarse`, `sampler_fine`) |
| `model_step_s` | the model's time step | bench setting |

`regulator_start_s` is recorded, not used: the regulator's start follows from its response to VREF.

The file has one `name value` pair a line; lines starting with `#` are comments. A self-checking bench can write its own file in `tests/cases/` with the same names.

## Figures

Bench blocks prints, from the model at its corner:

| Figure | How |
|---|---|
| `lock_time_us` | cold reset (bias, DAC and regulator from zero) to within 100 ppm (32-period windows) with LOCK set, held to the end of the record; worst over 187.5, 250 and 281.25 MHz. A run not locked by the end of its 10 µs record counts 10 µs, a lower bound, and `model_locked_*` is 0 |
| `bw_min_mhz`, `bw_max_mhz`, `peaking_db` | jitter transfer from 20 reference phase-modulation tones (1 to 40 MHz, 3 ps each, growing as 1/f below 5 MHz) over 4 µs, fitted at each tone on the DIV and REF edges; at 3.0, 4.0 and 4.5 GHz (the same three references), each at the band the controller chose in the cold start, the trim its table gave, and the code that puts that band on target at VFINE = VBIAS, preset through the register overrides |
| `supply_ramp_locked`, `supply_ramp_code_excursion_lsb` | cold start at 0.735 V, lock, then the supply ramps to 0.665 V over 20 µs and holds 2 µs; 1 when LOCK stays high and CAL_FAIL low from the ramp on. Run at the reference whose code sat highest in the cold starts |

The ramp rate (3.5 mV/µs) is the bench's choice; a slower ramp gives the integral path more time, and 20 µs keeps the run under two minutes.

## Results at tt

From the model, with parameters from the schematic block runs of bench blocks at tt (`signoff sim signoff/rivclk.toml blocks --corner tt`, run folder `build/signoff/rivclk.sim.blocks/spec/blocks/tt`), around the stand-in controller:

| Figure | Limit | 187.5 MHz (3.0 GHz) | 250 MHz (4.0 GHz) | 281.25 MHz (4.5 GHz) | Worst |
|---|---|---|---|---|---|
| locked from a cold reset within 10 µs | | 0 | 0 | 0 | **lock_time_us 10 (lower bound)** |
| band chosen, trim from the table | | 2, 10 | 4, 01 | 4, 01 | |
| −3 dB of the jitter transfer | 5 to 15 MHz | 6.96 MHz | 7.71 MHz | 8.78 MHz | 6.96 to 8.78 MHz |
| peaking | at most 2 dB | 0.15 dB | 0.49 dB | 0.13 dB | 0.49 dB |
| supply ramp, lock held | 1 | | | | **0** (no lock before the ramp) |

No reference locks: VBIAS's start at tt has a 63% time of 1.42 µs (`model_cold_start`), so band and coarse searches run on a VFINE still 50 to 150 mV below its rest, the searches pick a band or code several percent off, and the fine gear cannot take out what remains within the record. At 281.25 MHz the proportional path then holds a static phase error past half a period and the bang-bang bit reads the wrong sign (the design review's G3 and R10). The bias redesign that settles VBIAS within 0.5 µs is what this row waits for; the stand-in's gear rules are provisional too.

Bench blocks took 11.5 minutes of CPU at tt: ring runs 4.7, other block runs 1.5 (sampler 1.0), model 5.3 (three 10 µs cold starts, three transfer runs of 5 µs, a 33 µs supply-ramp run).

## Entry point for bench loop

`benches.model.preset_trajectory(folder, parameters, reference_hz, band, code, trim, vreg, vfine, offset, phase_error_s, step_cycle, step_s, cycles)` builds the model in `folder`, runs it from a preset (band, code and trim by register override; VREG, VFINE, bias and DAC at rest; the ring `offset` from its target as a fraction; the divided edge `phase_error_s` late at cycle 0; the reference `step_s` earlier from cycle `step_cycle` on) and returns the per-cycle phase error in seconds, positive when DIV lags. `benches.measure.model_error_pct(model, transistor, step=0)` compares two such trajectories indexed from the same cycle (F7).

## Controller

Until the controller RTL is merged, the model runs around `model/ctrl_standin.sv`, a stand-in of its own with the interface's ports: start slot of 144 cycles, band search at code 256 with an end-code check at 511 (64 cycles), a coarse search of the top four code bits, tracking through gears 1, 1/8 and 1/128 LSB with `rtl/integrator.sv`, a lock detector on 128-cycle windows, and a band-to-trim table of 3, 3, 2, 2, 1, 1, 0, 0 for bands 0 to 7. Its register map is its own (0: override and trim override, 1: band, 2: code, 3: trim, 4: status). Figures made with it say so; they are not the controller's.

## Not modelled

- Noise of any kind: the model is noiseless, so the bang-bang path shows only its limit cycle.
- The ring's frequency against VDD at a fixed VREG, and Kf's change with VREG other than in proportion to the frequency.
- The pump's current against VFINE (the currents are taken at VBIAS), its switch charge injection, and the trim's effect on the reset-delay mismatch charge.
- The divider's and buffers' delays, which add a fixed delay to DIV, and the sampler's hysteresis and metastability.
- The DAC's DNL and its glitches; VREF is a three-point line in code.
- The regulator's slew and dropout beyond clipping at VDD, and its supply rejection (supply ripple is not modelled).
- Mismatch: the model runs at a corner's nominal devices.
- Temperature other than the corner's own.
