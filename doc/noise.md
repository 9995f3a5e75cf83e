# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so bench noise (`benches/noise.py`, `make noise CORNER=tt`) estimates the random jitter at 4 GHz from simulated sensitivities and device noise on the schematic, then closes a linear model of the loop around them. Every figure below is such an estimate. No figure here is a noiseless transient's jitter.

## How the estimate is made

- **Point.** The 4 GHz point is bench loop's preset: the band that reaches 4 GHz nearest mid-window, the DAC code from operating points of the slow part with the ring's current as its load, the trim from the controller's table, and the ring bench's deck (ring, quadrature buffer with 20 fF a phase, the divider's first stage) at that operating point's VREG, VFINE at VBIAS. Kf and Kreg come from ring runs either side of the point.
- **Impulse sensitivity.** One transient of that deck, trap integration at 200 points a period, puts 44 kicks of 0.5 fC and then 4 of 1 fC into P0 (triangular, 2 ps), 4.618 periods apart, so each lands at a new phase. A kick's shift is the step between straight lines through the edges of all eight nodes, both directions, before the kick and from 1.5 periods after it. The double kicks must match twice the single kicks' sensitivity at their phases within 20% of its peak.
- **Ring devices.** The devices with a drain or source on P0 (both drivers, the cross-coupled pair, the fine-tune device) are each held at their terminal voltages at 32 instants of one running period, and `.noise` gives each one's drain-current density, fitted as A + B/f from 1 kHz to 10 GHz. With g the sensitivity in rad/C, the white part is the cycle mean of g²A and the flicker part the square of the cycle mean of g√B, the effective sensitivity of the theory in "Jitter and Phase Noise in Ring Oscillators" (Hajimiri, Limotyrakis and Lee, Section III). The eight nodes carry the same devices a phase apart, so the ring's noise is eight times P0's.
- **Blocks.** `.noise` at the operating points: VFINE with bias_gen and the idle pump (Rp included), each block's devices summed apart; the pump's current noise with both currents on, counted for the detector's reset pulse each cycle; VREF of rivclk_tuning at the code; VREG of the regulator with VREF from a source and the ring as its load; the sampler balanced with REF high, its output noise over its gain from DIV, turned into time by the slope of the divider stage's edge. VFINE's noise goes through Kf, VREF's through the regulator (its measured gain, the model's response) and Kreg, VREG's through Kreg.
- **Dither.** The first-order modulator's quantisation, 1/12 LSB² white over half the reference, shaped by 1 − z⁻¹, held for a cycle, through the DAC's pole and the regulator, at the LSB the run measures (operating points 8 codes either side of the point, times Kreg).
- **Loop.** The real-number model's equations in the phase domain: the pump's charge Icp·te a cycle into Cr on VFINE, Rp to VBIAS and VBIAS's source resistance and decoupling; Kf; the bang-bang bit linearised as √(2/π)/σ, integrated at the tracking step (`TRACKING_STEP_LSB`, 1/1024 LSB a cycle), through the DAC's pole, the regulator's second-order response from its −3 dB point and peaking, and Kreg. σ, the rms timing error at the sampler from 1 kHz to 2 GHz, is solved as a fixed point. The bit's quantisation, (π/2 − 1)σ² of white timing noise, enters the integral path as a source of its own (`rj_bang_bang_ps`).
- **Figures.** Each source's closed-loop timing density is integrated from 10 kHz to 100 MHz (`rj_NAME_ps`), and `rj_ps` is their root sum of squares. The run folder holds `phase_noise.txt` (phase noise by source), `phase_noise.png` and `impulse_sensitivity.txt`. `make noise-doc` copies the plot to `doc/phase_noise.png`.

The real-number model's seeded noise is sized from `sigma_sampler_ps` and `proportional_crossover_hz`: its one random walk is the one that leaves this σ at the sampler under a first-order loop at this crossover (model note, Noise). `ring_walk_s2_per_s` (white-FM timing random walk, σt² = c·τ, every white-FM source of the free-running oscillator; `ring_walk_ring_s2_per_s` the ring's alone) and `flicker_corner_hz` are printed beside it; a block's frequency noise is fitted as white, 1/f and 1/f² from 10 kHz to 1 MHz, since the regulator's compensated tap falls past its corner inside that band at ff.

## Results

Schematic, estimate. Runs `signoff sim signoff/rivclk.toml noise --corner C --out build/att3_noise_C`, folders `build/att3_noise_tt/spec/noise/tt` and `build/att3_noise_ss/spec/noise/ss`, of a clone of commit 748c951 carrying the dac9 and bias_gen of fd5dbbd, so the cells of fd5dbbd (the regulator's compensated tap, dac9 at eight times the current, bias_gen's core at four times); the plot's title names that clone's commit. CPU is the sum of the runs' cost files. The design note on random jitter has the three attempts that led here and the figures before them.

| Figure | tt | ss |
|---|---|---|
| rj_ps (limit 5, stretch 4) | 3.35 | **4.56** (stretch missed) |
| rj_regulator_ps | 1.91 | 2.22 |
| rj_dac_ps | 2.03 | 2.91 |
| rj_ring_ps, rj_ring_flicker_ps | 1.46, 0.25 | 2.11, 0.39 |
| rj_bias_ps | 0.83 | 1.14 |
| rj_pump_ps | 0.76 | 1.20 |
| rj_bang_bang_ps | 0.12 | 0.14 |
| rj_dither_ps | 0.11 | 0.06 |
| rj_sampler_ps | 0.0002 | 0.0004 |
| sigma_sampler_ps | 3.37 | 4.57 |
| sampler_jitter_ps | 0.004 | 0.009 |
| bandwidth, peaking | 9.41 MHz, 0.19 dB | 6.99 MHz, 0.20 dB |
| proportional crossover, integral zero | 7.40 MHz, 186 kHz | 5.51 MHz, 141 kHz |
| ring_walk_s2_per_s, ring's alone | 1.61e-15, 1.73e-16 | 2.77e-15, 2.69e-16 |
| flicker_corner_hz, ring's alone | 197 kHz, 99 kHz | 166 kHz, 92 kHz |
| phase noise at 1 MHz: free running, ring alone, closed loop | −75.0, −85.2, −92.3 dBc/Hz | −72.8, −83.3, −88.1 dBc/Hz |
| band, code, trim; Kf, Kreg; LSB | 5, 135, 1; 4.93, 17.3 GHz/V; 937 ppm | 6, 281, 0; 5.34, 13.2 GHz/V; 717 ppm |
| double kicks against single | 0.9% of the peak | 1.9% of the peak |
| CPU | 309 s | 416 s |

The row holds at both corners; the stretch of 4 ps holds at tt only. At ss the ring (2.11 ps), the DAC (2.91 ps) and the regulator's error amplifier (2.22 ps; the tap's own noise now falls above 1 kHz) are the largest shares. The regulator's frequency noise is white plus flicker FM within 19.7% at tt and 11.3% at ss from 10 kHz to 1 MHz (operating points and `.noise` by hand with the bench's decks), inside the bench's 25%: the tap's noise falls as 1/f² above its corner, and at a 10 kHz corner (200k and 400k) that shape missed by 38.8% and stopped the bench.

![Phase noise by source at tt](phase_noise.png)

With the regulator's 60 kΩ bleed and the 1/f² term in the blocks' fit, bench noise gave the same rj_ps at tt and ss, 3.35 and 4.56 ps, and 2.28 ps at ff, where the row does not apply (runs `build/noise_C` of a clone of commit 7ea3633, schematic); the clean-clone `.ci/run` of commit 7cb6e88 gave 3.35 and 4.56 ps at tt and ss, at 5.6 and 6.1 CPU minutes. Those three runs' σ at the sampler and proportional crossover size the model's noise (`tests/cases/noise_sizes.txt`).

`doc/phase_noise.png` is the plot of bench noise at tt in the clean-clone `.ci/run` of commit 7cb6e88 (`build/signoff/rivclk/spec/noise/tt`, schematic estimate), copied from its run folder as `make noise-doc CORNER=tt` copies it; its title names that run.

## Not modelled

- The ring's noise at one node times eight: the nodes are taken as alike, and the buffer's unequal load on P0 (the divider tap) is not resolved.
- The band switches' and the buffer's input devices' channel noise, and the fine-tune device's noise is taken as wholly injected into the node, not shared with its capacitor.
- Flicker upconverted near the harmonics, and the cross-correlation of one device's noise reaching the loop by two paths (bias_gen through VBIAS, IBIAS1 and IBIAS2 is counted in each path's share).
- The reference's own jitter, the divider's and the buffers' noise, and supply noise.
- The sampler's time-varying noise (it is linearised at its balance) and its metastability; the bang-bang bit's limit cycle, which the loop's noise swamps at 1/1024 LSB.
- The dither's tones: a first-order modulator with a held fraction makes tones, taken here as white quantisation.
- The loop is continuous-time, with no sampling delay, and sits at the preset band only; the other band that reaches 4 GHz at the corner is not evaluated, so the lowest bandwidth the corner gives at 4 GHz is not searched.
