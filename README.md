# rivclk

rivclk is a split-tuned ring PLL for an ASAP7 system on chip. It makes the quadrature transmit clock, 3.0 to 4.5 GHz, for the half-rate serializer of a 6 to 9 Gb/s serial link, from a 187.5 to 281.25 MHz reference multiplied by 16. It runs from 0.7 V ±5% over -40 to 125 °C. It is a pre-layout design on the kit's predictive models. Every figure below says whether it comes from the schematic (ngspice on the transistor netlists) or from the real-number model, whose parameters are schematic block runs of the same bench run at the same corner. Nothing is from a layout.

The tuning is split in two. A tri-state PFD and charge pump drive a resistor on the gates of triode NMOS loads on every ring node (the fast, proportional path). A bang-bang sampler feeds a digital integrator whose 9-bit code, dithered by a sigma-delta modulator, sets the ring's regulated supply through a DAC and an LDO (the slow, integral path). A 3-bit thermometer band of switched capacitors sets the coarse range. A controller in the reference domain starts the bias and regulator, searches the band and the DAC code by counting, closes the loop and flags lock.

```
              +--------+  UP/DN  +-------------+  VFINE (Rp to VBIAS, Cr)
 REF ----+--->|  pfd   |-------->| charge_pump |-----------------------------+
         |    +--------+         +-------------+                             | fine
         |    +------------+ BB  +-------------------+ THERM/BIN             v
         +--->| bb_sampler |---->| rivclk_ctrl (RTL) |------> dac9 --VREF--> regulator --VREG--> vco_ring --P0..P7--> quad_buffer --> CK0 CK90 CK180 CK270
         |    +------------+     +-------------------+                                ^ BAND[6:0]              |
         |                          ^ DIV8   | BAND, TRIM, PUMP_EN, BIAS_EN, LOCK, CAL_FAIL                     | CKDIV
         +------------------------------------- DIV <------------------------- divider16 (4 x tspc_div2) <------+
 bias_gen: VBIAS, IBIAS0 (pump), IBIAS1 (DAC), IBIAS2 (regulator start)
```

## Results

The specification's limits are held by `signoff run signoff/rivclk.toml`; each figure names the bench that made it (`signoff sim signoff/rivclk.toml BENCH --corner C`). Figures in bold miss their limit or target and stand in `signoff/pending` with their reason.

### Rows of the specification and of the project

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| range_low, lowest frequency | at most 3.0 GHz | 1.41 GHz | 1.00 GHz | 2.03 GHz | bench blocks, schematic, whole path |
| range_high, highest frequency | at least 4.5 GHz | 8.08 GHz | 6.09 GHz | 10.36 GHz | bench blocks, schematic, whole path |
| band_overlap | at least 10% | 47.7% | 38.1% | 53.6% | bench blocks, schematic, whole path |
| lock_time, cold reset to 100 ppm with LOCK, worst over 187.5 to 281.25 MHz (2.5 MHz steps, and either side of each band change) | at most 5 µs | 4.30 µs (190 MHz) | 4.54 µs (192.5 MHz) | 4.09 µs (190 MHz) | bench blocks, model |
| bandwidth_low, bandwidth_high (-3 dB of the jitter transfer, worst of 3.0, 4.0, 4.5 GHz) | 5 to 15 MHz | 8.14 to 10.49 MHz | 6.43 to 8.97 MHz | 6.60 to 12.12 MHz | bench blocks, model |
| peaking | at most 2 dB | 0.90 dB | 1.14 dB | 1.02 dB | bench blocks, model |
| supply_ramp_lock (project): lock held while VDD ramps 0.735 to 0.665 V | 1 | 1 (code moves 8 LSB) | 1 (21 LSB) | 1 (5 LSB) | bench blocks, model |
| window_range_low (project), worst of 20 mismatch seeds | at most 3.0 GHz | 1.67 GHz | 1.15 GHz | 2.46 GHz | bench window, schematic, whole path |
| window_range_high (project), worst seed | at least 4.5 GHz | 6.80 GHz | 5.11 GHz | 8.81 GHz | bench window, schematic, whole path |
| window_band_overlap (project), worst seed (seed 4) | at least 10% | 37.8% | 26.6% | 43.8% | bench window, schematic, whole path |
| window_sigma, window_seeds (project) | at least 9.5 mV, 20 | 10.2 mV, 20 | 10.2 mV, 20 | 10.2 mV, 20 | bench window |
| cold_start_bias (project): VBIAS within 5 mV after EN | at most 0.5 µs | 0.23 µs | 0.43 µs | 0.12 µs | bench start, schematic |
| logic_failures, logic_cases | 0, at least 6 | 0 failures in 15 cases, no listed miss | | | bench logic, model around the RTL |
| logic_reset, unknown outputs after reset | 0 | 0 | | | bench logic, Icarus |
| lock_typical, lock_corners | locked 1 | 1: LOCK at cycle 200, offset 1.0 ps | 1: cycle 268, 0.3 ps | {FF_LOCK} | bench loop, schematic |
| power at 4 GHz, in the transistor run | at most 12 mW at tt | 1.15 mW | 0.88 mW | 1.33 mW | bench loop, schematic |
| model_agreement, over the ten cycles after a quarter-period step | at most 20% | 2.9% | 5.0% | 4.6% | bench loop, model against schematic |

{RUN_SENTENCE} Its lock_time figures are the worst of the cold starts over the reference range, 39 on the 2.5 MHz grid and the rest around the corner's band changes, each reference's in `lock_sweep.txt` of the run folder. Every row not met is in `signoff/pending`. The window's sigma at VREG over the seeds is 27.8, 29.4 and 26.7 mV, of which the regulator alone gives 24.6, 25.1 and 24.2 mV, dac9 10.9, 10.6 and 10.9 mV and bias_gen 7.4, 8.2 and 6.5 mV (tt, ss, ff); the least headroom of a seed's window top to VDD is 115.7, 87.0 and 153.7 mV (seed 12). At ff seed 12's operating point at code 0 fails as a lone `.op` and comes from the deck's power-up. Bench logic's parameters are taken from a tt blocks run of commit 96a1aae by `tests/cases/take_logic_parameters.py`, which names the run in the file it writes.

Not built yet, and listed: random jitter (bench noise), reference spur, supply-induced jitter, quadrature over 20 mismatch seeds, and the flow rows of the logic.

![Ring bands at the typical corner](doc/tuning_curves.png)

`doc/tuning_curves.png` is written by `make bands-doc CORNER=tt` (bench bands, schematic: VREG at every DAC code through bias, DAC and regulator, and every band's frequency at those VREGs).

### Blocks

| Figure | Target | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| ring power at 4 GHz | plan 0.4 to 0.5 mW at tt | 0.480 mW | 0.335 mW | 0.637 mW | ring |
| ring current, top band at the window top | | 1.19 mA | 0.94 mA | 1.59 mA | ring |
| Kf at the 4 GHz band, mid-window (band 4 at tt, 6 at ss, 2 at ff) | | 3.78 GHz/V | 5.96 GHz/V | 2.65 GHz/V | ring |
| Kreg at the 4 GHz point | | 13.8 GHz/V | 14.2 GHz/V | 14.1 GHz/V | ring |
| band step, both window ends | about 20% | 20.4 to 21.3% | 21.5 to 24.4% | 16.3 to 19.9% | ring |
| top band at VREG 0.48 V, bottom band at 0.51 V (a seed 60 mV low, one 80 mV high) | at least 4.95 GHz at ss, at most 2.75 GHz at ff | 6.54, 1.91 GHz | 5.01, 1.29 GHz | 8.45, **2.85 GHz** | ring |
| least band overlap over 0.43 to 0.54 V | plan 25% | 47.8% | 38.8% | 53.4% | ring |
| frequency per DAC LSB at the 4 GHz point | plan 400 ppm | **741 ppm** | **773 ppm** | **753 ppm** | blocks |
| divider divides right at the ring's lowest and 1.1 times its highest frequency | | 1.39 to 8.72 GHz | 0.99 to 6.61 GHz | 2.02 to 11.24 GHz | divider |
| worst clock delay at 4.5 GHz | plan under 40 ps at ss | 24.8 ps | 36.4 ps | 20.4 ps | buffer |
| quadrature spacing at 4.5 GHz, no mismatch | 86 to 94° | 89.89 to 90.11° | 89.89 to 90.11° | 89.88 to 90.12° | buffer |
| pump current at trim 0, 1, 2, 3 | about 40 µA at trim 1 | 31, 40, 67, 73 µA | 23, 30, 48, 53 µA | 42, 55, 93, 105 µA | pump |
| up/down mismatch over VBIAS ±0.15 V, trim 1 | within 10% | 3.9% | 4.7% | 4.4% | pump |
| Icp·Rp at trim 1, Rp from the run | 0.15 V | 0.151 V | 0.135 V | 0.164 V | pump |
| Rp, VFINE to VBIAS with the pump idle | | 3750 Ω | 4500 Ω | 3000 Ω | pump |
| 100 MHz supply ripple at VFINE through VBIAS | at least 36 dB down | 56.6 dB | 61.5 dB | 54.2 dB | pump |
| sampler time offset | plan under 2 ps | -0.04 ps | 0.27 ps | -0.02 ps | sampler |
| VREF at DAC code 0 and 511 | 0.2867, 0.3600 V; at most 0.375 V at ss | 0.2867, 0.3600 V | 0.2922, 0.3586 V | 0.2918, 0.3582 V | dac |
| DAC DNL at the major carries; worst DNL and INL over all codes | | 0.10; 0.16, 1.01 LSB | 0.23; 0.35, 2.25 LSB | 0.05; 0.09, 0.55 LSB | dac |
| DAC monotonic over 512 codes | | yes | yes | yes | dac |
| DAC unit source: current, degeneration, least headroom at code 511 | about 0.1 V of degeneration | 0.57 µA, 150 mV, 180 mV | 0.43 µA, 149 mV, 147 mV | 0.65 µA, 149 mV, 218 mV | dac |
| VREG move at a fixed code, VDD 0.665 to 0.735 V, ring load from a ring run | under 6 mV | 1.43 mV | 1.30 mV | -0.41 mV | dac |
| REF loop and master loop phase margin | | 84.7°, 90.7° | 96.5°, 92.1° | 82.1°, 90.0° | dac |
| VBIAS source resistance at 100 kHz | | 222 Ω | 782 Ω | 93 Ω | dac |
| cold start: VBIAS within 5 mV, VREF within 1 mV | 0.5 µs, 1 µs | 0.23, 0.28 µs | 0.43, 0.36 µs | 0.13, 0.20 µs | dac |
| bias and DAC power | about 0.1 mW at tt | 0.097 mW | 0.076 mW | 0.126 mW | dac |
| regulator closed-loop bandwidth over the window and loads | plan 4 to 10 MHz | 5.7 to 8.0 MHz | **3.0 to 4.5 MHz** (1.4 at 0.625 V) | **9.4 to 12.8 MHz** | regulator |
| regulator phase margin, least | at least 60° | 72.8° | 72.0° | 74.5° | regulator |
| regulator rejection at 100 MHz, least (window ends, seed top of 0.625 V at ss) | at least 33 dB | 45.3 dB | 33.7 dB | 41.7 dB | regulator |
| highest VREG held within 1% at the heavy load | 0.625 V at ss | 0.682 V | 0.630 V | 0.721 V | regulator |
| regulator start-up to 1% | under 0.5 µs | 278 ns | 422 ns | 266 ns | regulator |
| regulator quiescent current | | 146 µA | 147 µA | 161 µA | regulator |

All block figures are schematic simulations of the block benches (`signoff sim signoff/rivclk.toml BENCH --corner C`); their run folders were not kept. Ring: this state's cells (band steps and window of commit f4629fd). DAC at tt: commit 96a1aae, this state's cell; at ss and ff: commit f894320, the same cell with the pedestal for a 0.2933 V bottom and a unit current 10% lower (VREF 6.6 mV higher at code 0, the rest alike). Regulator: commit 6587cbc, this state's cell, with the window bottom at 0.44 V and its ring loads from the ring before its band steps. Divider: this state (its tested frequencies moved to the new ring's range). Pump, sampler and buffer are from earlier states' runs of cells that this state leaves unchanged, and the pump's VFINE load (the ring's fine-tune gates) grows about 5%, which bench blocks measures in every run. The regulator's decap is 1.7 nF, about 0.085 mm² at an assumed 20 fF/µm² of thin-oxide MOS capacitance. The plan targets are the architecture's; only the specification's limits and the project's rows are held by signoff. Bench dac takes about 1,000 s of CPU a corner, most of it its every-code transfer of 512 operating points; it is not part of CI.

## Tools

The project needs these on the path. `.ci/run` installs the Python packages and Debian's `make` and `rsync`, and fails at once if a tool is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with OSDI and XSPICE | every bench, the BSIM-CMG models of ASAP7, d_cosim for the controller in the loop |
| Icarus Verilog 13 | the RTL's testbenches, the real-number model and the controller inside ngspice (`ivlng`) |
| Yosys with read_slang | the synthesis check of the RTL |
| Python 3.11 with numpy, scipy, matplotlib, pytest | bench scripts, measurements, tests |

The ASAP7 kit is read from `$PDK_ROOT/asap7`: models through OSDI, and the standard-cell SPICE netlists for the kit inverters.

## Commands

`make test` and `make loop` install the Python packages of `requirements.txt` first.

| Command | What it does |
|---|---|
| `make test` | the project's tests: measurements, RTL testbenches in Icarus, the model's own tests, the d_cosim checks, the Yosys check |
| `make loop CORNER=tt` | the whole loop at a 250 MHz reference, ratio 16, for 4 GHz; prints lock, power and quadrature spacing |
| `make model CORNER=tt` | bench blocks: the block runs, then the real-number model around rivclk_ctrl with its assertions; prints lock time, bandwidth, peaking and the supply ramp |
| `make logic` | bench logic: fifteen self-checking cases of rivclk_ctrl around the model and the Icarus reset test. The flow part of the specification's make logic is not built |
| `make bands CORNER=tt` | VREG at every DAC code through bias, DAC and regulator in one ngspice run, then every band's frequency at every code from five ring runs a band; prints range, overlap, DNL and monotonicity (about 19 minutes at tt) |
| `make bands-doc CORNER=tt` | the same, then copies its plot to `doc/tuning_curves.png` |
| `make bench BLOCK=ring CORNER=ff` | one bench (ring, buffer, divider, pump, sampler, dac, regulator, blocks, window, start, logic) |
| `make loop-cost CORNER=tt` | the transistor run alone, for its cost |
| `make signoff` | `signoff run` on the configuration |
| `make cost` | the CPU and wall time of every run of the last `make signoff`, by bench, corner and purpose |
| `bash .ci/run` | everything CI does, in order, with the time of each part |

The specification's `make noise`, `make wire2x` and `make datasheet` are not built yet and stand in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block, each size with its reason. Leaves: vco_stage, quad_buffer, tspc_div2, pfd, charge_pump, bias_gen, bb_sampler, dac9, regulator. Parents: vco_ring, divider16, rivclk_tuning, rivclk_clock, rivclk_analog |
| `rtl/` | the controller in SystemVerilog (rivclk_ctrl, sequencer, freq_count, band_search, integrator, lock_detect, regs, thermometer) |
| `model/` | the real-number model of the analog blocks, its assertions and its testbenches |
| `benches/` | the bench scripts that signoff runs, the shared ngspice runner and its workers, the measurements, the mismatch copies, the controller's d_cosim wrapper and the cost table. Benches import only downward: the block benches (ring, pump, regulator, sampler and the rest) from the runner and measurements, `tuning` (the slow part's operating points, code lines and ring loads) and `fits` (the block fits of the model) from those, and blocks, loop, window, bands and start from all below |
| `signoff/` | the configuration, the committed copy of the locked limits, and the pending list |
| `tests/` | tests of the measurements and benches, the RTL and model testbenches, cases the project writes (`tests/cases`) and the deliberate test bugs of the faults (`tests/faults`) |
| `doc/` | the design review table, the controller and model notes, and a note for each design failure met |

## Controller

`doc/controller.md` has the ports, the register map and the sequence. From reset the controller holds the pump off, enables bias and regulator for an 80-cycle start slot, searches the band at code 256 by counting DIV8 over 32 reference cycles and checks the chosen band at its end code over 64 after a 56-cycle settle, and searches the DAC's next two bits by count (the band search gives the top one). It then turns the pump on and walks the code at 1 LSB a cycle by the bang-bang bit until the bit has turned three times, loads the midpoint of the last two turns, does the same at 1/8 LSB a cycle, and tracks at 1/128 LSB a cycle. The midpoint of two turns is the target whatever the integral path's lag. Lock needs 128 cycles with no slip, the code within ±2 LSB and at least two sign changes of the bang-bang bit. 1024 equal bits while tracking send the loop back to the 1-LSB walk, so that it relocks after a reference hop; a code that rails starts the band search again, once. A reference that no band reaches ends in CAL_FAIL with LOCK low, held until reset. The pump trim comes from a fixed band-to-trim table (bands 0 to 2 trim 3, band 3 trim 2, bands 4 and 5 trim 1, bands 6 and 7 trim 0), in reset too.

## Model

`doc/model.md` has the equations and the run each parameter comes from. Bench blocks measures every block at its corner, writes the parameters into its run folder and runs the model around the controller RTL for cold starts over the reference range, the jitter transfer at 3.0, 4.0 and 4.5 GHz by reference phase modulation, and the supply ramp. Bench logic runs the same model from a committed parameter file of a tt run, since it runs at no corner.

## Range and the window

The ring's range rows come from the whole tuning path. The model's ring fit (an ideal source at the window's ends) chooses the points: band 0 at DAC code 0, band 7 at code 511, and both ends of both bands of the two adjacent pairs of least overlap. Bench blocks runs each of them with `rivclk_tuning` on transistors (bias_gen, dac9 and the regulator making VREG, the idle pump holding VFINE at VBIAS through Rp) feeding the ring, its quadrature buffer and the divider's first stage, and the rows' figures are those runs'. The slow part starts from its own operating point with the band's current (from the model's ring fit) as the regulator's load, and a run whose mean VREG leaves that point by more than 2 mV runs again with the load it measured. The ring starts as in bench ring. A ring that stops or runs too slowly to count fails the bench.

Bench window draws 10 mV rms of threshold on every device of bias_gen, dac9 and the regulator for 20 fixed seeds and finds each seed's VREG window from operating points, each started from the nominal point's nodes. A table of ring runs from a source, over the seeds' whole span of VREG, estimates every seed's bands and chooses the worst seed and band of each row; that seed then runs on the whole path, its own mismatched bias_gen, dac9 and regulator feeding its own mismatched ring and buffer, and the row's figure is that run's. The bench also prints each block's share of the spread: VREG at the reset code over the seeds with that block alone mismatched.

Where a lone `.op` fails, or reads NaN or a node outside the supply, the point is taken from the deck's own power-up (VDD rising over 100 ns, EN at 200 ns, 2 µs, settled within 0.5 mV over its last 200 ns); the run folder's `operating_point_fallbacks.txt` lists each one and the bench prints their count. A power-up that fails or has not settled fails the bench.

## Loop verification

The whole loop on transistors costs 15 to 17 ms of CPU a time point (the transistor runs of the clean-clone `.ci/run` of commit 9a1e6a7) at the 2 ps step the ring needs (reltol 1e-4), so the specification's two runs take its place in bench loop:

1. **Preset.** Operating points of `rivclk_tuning` give the DAC's VREG window and VBIAS at this corner. The ring bench finds the band that reaches 4 GHz nearest mid-window, and the DAC code is found by operating points around the target VREG, so the ring sits within 0.2% of 4 GHz. The pump trim is the controller's table entry for that band.
2. **Settling run.** The oscillator and divider are behavioural, fitted to the ring bench at this corner; bias, PFD, pump, sampler, DAC and regulator are transistors, and the controller RTL runs in d_cosim in its preset mode (band and code from the registers, then its own approach, gears and lock detector). The run ends where LOCK has held 33 reference falling edges (the controller wrapper's HELD, by `stop when`), or at the 527 cycles that the preset sequence may need at the latest to raise LOCK, plus 32.
3. **Transistor run.** Every analog block on transistors with the controller in d_cosim, started in its running state: every ring node by `.ic` from one instant of the ring bench's running waveform at the preset point, the slow part from an operating point with the ring's mean current as its load, the divider from its own operating point. It starts in lock, with the reference edges on the divided edges, and runs twelve reference cycles: two that show the frequency offset and phase error that the preset leaves, then a quarter-period step of the reference (1 ns at 250 MHz) and the specification's ten cycles after it.

`locked = 1` needs the chip's LOCK flag held over the last 32 cycles, at least two bang-bang sign changes over the detector's 128 cycles, a median phase error within 20 ps and 100 ppm over the last 32 cycles, no slip, and in the transistor run one divided edge per reference cycle, 16 output periods per divided period and a correction of the right sign. `model_error_pct` is the RMS difference between the model's and the transistor run's phase-error trajectories over the ten cycles after the step, divided by the RMS of the transistor trajectory, with the model started from the transistor run's own frequency offset (its ring periods before the step) and its first cycle's phase error. With a tenth-period step and no cycle before it, a 0.2% preset offset let a model of half the bandwidth score as well as the right one; with the quarter-period step after two cycles, `tests/test_model_comparison.py` runs the model itself as the loop, 0.2% off, and the right model scores 0.8% where half and twice the pump current score 41%.

The settling run, the transistor run and the model's block runs go side by side, each in a folder of its own, and the model comparison follows. The transistor run takes reltol 1e-4 and a 2 ps step limit. The settling run keeps the default reltol and starts from its own operating point, with every node then held by `.ic`. Its step limit is 100 ps, with a step guard that holds time points in the 160 ps after each edge of the reference source and the behavioural divider (design note on the loop time step, attempt 11): about 40% fewer points than the 20 ps limit before it, with the same lock cycle and codes at every corner.

At this project state both runs meet their checks at every corner (clean-clone `.ci/run` of commit 9a1e6a7). The settling run raises LOCK at cycle 235, 221 and 207 (tt, ss, ff) and holds it over the 32 cycles to the run's end, the code within 275 to 279, 34 to 39 and 348 to 350 and the median phase error -0.7, 0.8 and 0.1 ps. The transistor run starts 14.5, 19.6 and 11.5 ps from lock with the ring 287, 349 and 453 ppm off the target, and takes the step's 966, 959 and 955 ps down to 139, 41 and 60 ps in ten cycles, with no slip and 16.000 output periods a divided period. Its pump runs at the table's trim from its first cycle, since TRIM reads the preset band's trim in reset. The model, with Kf measured at every band, follows it within 1.8%, 13.3% and 5.5%. Before, with a tenth-period step at the first of 20 cycles, ss scored 33.6%, and with TRIM at 1 in reset and Kf interpolated between bands 0, 4 and 7, 16.8% (design note on the model at ss). The settling runs end with no stop (design note on the loop time step, attempt 11).

![Settling run, and the transistor run with its quarter-period step](doc/lock_transient.png)

`doc/lock_transient.png` is drawn by `benches/plots.py` from the tt folder of bench loop in that run (commit 9a1e6a7, schematic): the settling run with its DAC code and LOCK, the transistor run, and the model started from the transistor run's start.

## Simulator cost

CPU and wall time of every bench and corner of the `signoff run` in `.ci/run`, in a clean clone of commit 9a1e6a7 with an empty HOME on 8 cores (the run this README's figures come from). Each ngspice or model run writes its own CPU and wall seconds beside its log, and `make cost` (`benches/cost.py`) tables them by bench, corner and purpose; `.ci/run` prints that table. CPU is the process's own (user and system). ngspice's printed "Total analysis time" is wall time, which grows with the machine's load, so the cost table before this state, which summed it, overstated CPU two to three times.

| Bench | tt: wall, CPU | ss | ff | What runs |
|---|---|---|---|---|
| blocks | 726 s, 892 s | 769 s, 944 s | 744 s, 884 s | block runs on three workers, then 53 cold starts of the model over the reference range on the same three, then its transfers beside the supply ramp |
| loop | 1519 s, 2286 s | 1423 s, 2057 s | 1623 s, 2415 s | preset, then the settling run, the transistor run and the model's block runs side by side, then the model comparison |
| window | 881 s, 442 s | 1070 s, 569 s | 617 s, 460 s | 20 seeds of operating points, a ring table, the worst seeds on transistors |
| start | 75 s, 42 s | 78 s, 46 s | 294 s, 183 s | cold start of bias, DAC and regulator, 5 µs |
| logic | 119 s, 132 s | | | fifteen model cases and the reset test, in Icarus |

Where the CPU goes, by purpose (CPU seconds, time points in parentheses):

| Bench | Runs | tt | ss | ff |
|---|---|---|---|---|
| loop | preset (25 runs) | 127 s (45,255) | 131 s (45,255) | 137 s (45,270) |
| loop | settling start and probe | 50 s (1,108) | 35 s (1,029) | 38 s (1,209) |
| loop | settling run | 809 s (95,003) | 729 s (83,835) | 812 s (93,711) |
| loop | transistor start and probe | 175 s (6,502) | 128 s (4,911) | 189 s (8,303) |
| loop | transistor run | 662 s (40,421) | 545 s (32,116) | 771 s (51,139) |
| loop | block runs of the model | 463 s (226,270) | 488 s (238,887) | 468 s (217,657) |
| loop | model run | 1 s | 1 s | 1 s |
| blocks | block runs | 420 s (229,287) | 456 s (241,904) | 442 s (220,675) |
| blocks | model runs (57) | 472 s | 488 s | 442 s |
| window | operating points | 79 s | 181 s | 85 s |
| window | ring runs for the load | 14 s (6,034) | 21 s (9,051) | 19 s (6,036) |
| window | ring table | 288 s (102,572) | 306 s (120,606) | 301 s (102,603) |
| window | confirmation on transistors | 61 s (21,117) | 60 s (21,116) | 55 s (18,106) |

The faults then rerun bench blocks at every corner with Rp tripled (314, 333 and 363 s of wall time, 751, 793 and 798 s of CPU) and bench logic with the swapped failure cause (72 s, 126 s of CPU); both were caught. The tests took 80 s, the spec check 1624 s with the corners side by side, the faults 364 s, and the whole of `.ci/run` 2073 s, against CI's budget of 3,600 s. Its own count of CPU (bash's `times` over every process it waited for) was 232.7 minutes, against the budget of 400, of which the runs' cost files hold 189.2 minutes for the spec check and 41.1 for the faults. The clean-clone run of commit 9482105, whose sources differ from these only in the logic parameter files' headers, a code load the band search repeated and the settling run's length by two cycles, gave the same figures with the same time points in 1,678 s and 188.6 CPU minutes: a run's CPU moves with the machine it shares.

Bench blocks' wall time in that run was taken with every other bench of the spec check on the same 8 cores; alone at tt, with the machine otherwise idle, the same bench took 292 s of wall time and 747 s of CPU (`signoff sim signoff/rivclk.toml blocks --corner tt` at commit 0ddf8a3, the same sources as far as the bench goes; lock_time 4.19 µs as in the clean-clone run). Its CPU, 14.7 to 15.7 minutes a corner in this run (12.4 to 13.3 in that of 9482105), is over the plan's 8: the model's 57 runs, 53 of them the lock-time sweep's cold starts, take 7.4 to 8.1 minutes of it (pending `plan_blocks_cpu`). The sweep's runs replace the three cold starts of the commit before (blocks then took 486 to 516 s of CPU a corner).

Before this state the clean-clone `.ci/run` took 5,958 s. The time went to bench loop: its transistor run was 20 cycles (now twelve, with a probe of 9 ns instead of 14), its settling run took a 20 ps step limit throughout (now 100 ps with a step guard, 21 to 24% fewer points), and its model fits ran after the transistor run (now beside it). Bench blocks ran its block runs one at a time (now on three workers, under 7 minutes of wall time against 22 to 24).

## Status

The loop calibrates itself from reset in the model at every corner and every reference of the range, relocks after a reference hop, locks on transistors in bench loop at tt, ss and ff, and the model follows the transistor run's phase step within the specification's 20% at every corner. The last clean-clone run of `.ci/run` ended SIGNOFF OPEN in 2073 s and 233 CPU minutes (see the simulator cost above). Everything not yet met or not yet built is listed, with its reason, in `signoff/pending`, which CI prints. `signoff run` ends SIGNOFF OPEN while that list holds anything; only SIGNOFF PASS is signed off.
