# rivclk

rivclk is a split-tuned ring PLL for an ASAP7 system on chip. It makes the quadrature transmit clock, 3.0 to 4.5 GHz, for the half-rate serializer of a 6 to 9 Gb/s serial link, from a 187.5 to 281.25 MHz reference multiplied by 16. It runs from 0.7 V ±5% over -40 to 125 °C. It is a pre-layout design on the kit's predictive models: every figure below is from the schematic, none from the model (not built yet) or a layout.

The tuning is split in two. A tri-state PFD and charge pump drive a resistor on the gates of triode NMOS loads on every ring node (the fast, proportional path). A bang-bang sampler feeds a digital integrator whose 9-bit code, dithered by a sigma-delta modulator, sets the ring's regulated supply through a DAC and an LDO (the slow, integral path). A 3-bit thermometer band of switched capacitors sets the coarse range.

```
              +--------+  UP/DN  +-------------+  VFINE (Rp to VBIAS, Cr)
 REF ----+--->|  pfd   |-------->| charge_pump |-----------------------------+
         |    +--------+         +-------------+                             | fine
         |    +------------+ BB  +------------------+ THERM/BIN              v
         +--->| bb_sampler |---->| integrator (RTL) |-------> dac9 --VREF--> regulator --VREG--> vco_ring --P0..P7--> quad_buffer --> CK0 CK90 CK180 CK270
         |    +------------+     +------------------+                                 ^ BAND[6:0]              |
         |                                                                                                      | CKDIV
         +------------------------------------- DIV <------------------------- divider16 (4 x tspc_div2) <------+
                                                                                   DIV8 -> counters
 bias_gen: VBIAS, IBIAS0 (pump), IBIAS1 (DAC), IBIAS2 (regulator)
```

## Results

The specification's limits are held by `signoff run signoff/rivclk.toml`. Each figure names the bench that made it (`signoff sim signoff/rivclk.toml BENCH --corner C`). All are schematic simulations in ngspice.

### Loop

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| locked (both runs, criteria below) | 1 at tt (row lock_typical), 1 at every corner (row lock_corners) | 1 | **0** | 1 | bench loop |
| power from the analog supply at 4 GHz | at most 12 mW at tt (stretch 8) | 0.50 mW | 0.45 mW | 0.66 mW | bench loop, transistor run |
| quadrature spacing at 4 GHz in the loop, no mismatch | | 89.8 to 90.3° | 89.5 to 90.5° | 88.9 to 90.6° | bench loop, transistor run |
| settling run: median phase error, last 32 cycles | within 10% of the period (400 ps) | -19 ps | -150 ps | -3 ps | bench loop, settling run |
| settling run: spread of the phase error, last 32 cycles | at most 20 ps | 4.7 ps | 6.0 ps | 1.8 ps | bench loop, settling run |
| settling run: divided frequency, last 32 cycles | within 100 ppm | -36 ppm | -49 ppm | -14 ppm | bench loop, settling run |
| transistor run: phase error at the start, after 10 and after 20 cycles | after 10 at most half the start | 385, 48, 119 ps | 380, **-253**, -272 ps | 386, 190, 320 ps | bench loop, transistor run |
| transistor run: output periods per divided period | 16 | 16.00 | 16.00 | 16.00 | bench loop, transistor run |
| preset band, DAC code and pump trim | | 4, 149, 01 | 5, 276, 01 | 2, 94, 11 | bench loop, preset |

All loop figures are from the schematic (the settling run with a behavioural oscillator and divider, as the specification allows), made by `signoff run signoff/rivclk.toml` in a clean clone at this project state. At ss the preset leaves the ring about 1.5% fast, so the proportional path overshoots to a static error of about -250 ps on transistors and -150 ps in the settling run; the transistor run's correction then misses its own threshold, and row lock_corners stays in `signoff/pending`.

![Loop from a tenth-period phase error](doc/lock_transient.png)

### Range

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| lowest frequency over bands and codes | at most 3.0 GHz | 1.78 GHz | 1.35 GHz | 2.69 GHz | blocks |
| highest frequency over bands and codes | at least 4.5 GHz | 8.18 GHz | 6.56 GHz | 10.63 GHz | blocks |
| least overlap of adjacent bands | at least 10% | 29.1% | **3.2%** (missed) | 29.3% | blocks |
| VREG at DAC code 0 and 511 | | 0.513, 0.622 V | 0.539, 0.637 V | 0.530, 0.638 V | blocks |
| VBIAS, where VFINE rests | | 0.355 V | 0.333 V | 0.368 V | blocks |

Bench blocks runs the ring with its quadrature buffer at every band, at the VREG that bias, DAC and regulator give at codes 0 and 511, with VFINE at the corner's VBIAS. Mismatch is not drawn in it yet. At ss the DAC and regulator give a VREG window of 98 mV that starts 34 mV above the ring plan's, so adjacent bands barely meet there.

![Ring bands at the typical corner](doc/tuning_curves.png)

The plots are made by `benches/plots.py` from the run folders of benches blocks and loop.

### Blocks

| Figure | Target | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Kf at the 4 GHz point, VFINE 0.35 V ±50 mV | plan 4.3 GHz/V | 4.27 GHz/V | 6.57 GHz/V | 3.03 GHz/V | ring |
| Kreg at the 4 GHz point | plan 6 GHz/V | 11.5 GHz/V | 12.3 GHz/V | 11.3 GHz/V | ring |
| ring power at 4 GHz | plan 0.5 mW | 0.088 mW | 0.064 mW | 0.114 mW | ring |
| worst clock delay at 4.5 GHz | plan under 40 ps at ss | 24.8 ps | 36.4 ps | 20.4 ps | buffer |
| quadrature spacing at 4.5 GHz, no mismatch | 86 to 94° | 89.89 to 90.11° | 89.89 to 90.11° | 89.88 to 90.12° | buffer |
| buffer power, 4 GHz, 4 × 20 fF | | 0.263 mW | 0.244 mW | 0.299 mW | buffer |
| divider divides right, tested range | 2 GHz to 1.1 × ring top | 2 to 7 GHz | 2 to 6 GHz | 2 to 7 GHz | divider |
| pump current at VBIAS, up and down | about 40 µA | 41.0, 40.3 µA | 33.2, 32.4 µA | 54.4, 53.7 µA | pump |
| worst up/down mismatch over VBIAS ±0.15 V | within 10% | 3.8% | 5.4% | 4.1% | pump |
| Icp·Rp | 0.15 V | 0.153 V | 0.148 V | 0.162 V | pump |
| PFD reset pulse, up and down | 30 to 60 ps | 39.4, 41.1 ps | 54.0, 56.6 ps | 30.3, 31.3 ps | pump |
| 100 MHz supply ripple at VFINE through VBIAS | at least 36 dB down | 72.4 dB | 75.1 dB | 69.9 dB | pump |
| VFINE with the pump disabled and UP active | at VBIAS | +0.12 mV | +0.32 mV | +0.06 mV | pump |
| sampler time offset | plan under 2 ps | 2.18 ps | **4.65 ps** | 1.39 ps | sampler |
| VREF at DAC code 0 and 511 | at least 0.2 V below VDD | 0.335, 0.406 V | 0.337, 0.409 V | 0.349, 0.419 V | dac |
| DAC DNL at the major carries | | 0.03 LSB | 0.18 LSB | 0.03 LSB | dac |
| regulator bandwidth, window bottom and top | plan 4 to 10 MHz | 4.13, **1.90** MHz | **1.69, 0.045** MHz | 7.42, 7.77 MHz | regulator |
| regulator rejection at 100 MHz, bottom and top | at least 24 dB | 50.7, 37.3 dB | 46.6, 30.9 dB | 50.4, 43.8 dB | regulator |

Figures in bold miss their target; each is in `signoff/pending` with a design note in `doc/`. The plan targets are the architecture's; only the specification's limits are held by signoff.

Not measured yet: random jitter, reference spur, supply-induced jitter, quadrature over 20 mismatch seeds, bandwidth, peaking and lock time (which need the real-number model), and the controller's logic and flow rows.

## Tools

The project needs these on the path. `.ci/run` installs the Python packages and Debian's `make` and `rsync`, and fails at once if a tool is missing.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with OSDI and XSPICE | every bench, the BSIM-CMG models of ASAP7, d_cosim for the RTL in the loop |
| Icarus Verilog 13 | the RTL's testbenches and the integrator inside ngspice (`ivlng`) |
| Yosys with read_slang | the synthesis check of the RTL |
| Python 3.11 with numpy, scipy, matplotlib, pytest | bench scripts, measurements, tests |

The ASAP7 kit is read from `$PDK_ROOT/asap7`: models through OSDI, and the standard-cell SPICE netlists for the kit inverters.

## Commands

| Command | What it does |
|---|---|
| `make test` | the project's tests: measurements, RTL testbenches in Icarus, the d_cosim check, the Yosys check |
| `make loop CORNER=tt` | the whole loop at a 250 MHz reference, ratio 16, for 4 GHz; prints lock, power and quadrature spacing |
| `make bench BLOCK=ring CORNER=ff` | one block's bench (ring, buffer, divider, pump, sampler, dac, regulator, blocks) |
| `make loop-cost CORNER=tt` | the transistor run alone, for its cost |
| `make signoff` | `signoff run` on the configuration |
| `bash .ci/run` | everything CI does, in order, with the time of each part |

The specification's `make bands`, `make model`, `make noise`, `make logic`, `make wire2x` and `make datasheet` are not built yet. They stand in `signoff/pending`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `analog/` | one hand-written SPICE subcircuit a block, each size with its reason. Leaves: vco_stage, quad_buffer, tspc_div2, pfd, charge_pump, bias_gen, bb_sampler, dac9, regulator. Parents: vco_ring, divider16, rivclk_tuning, rivclk_clock, rivclk_analog |
| `rtl/` | the integral path in SystemVerilog: integrator, thermometer decoder, and the wrapper that runs in the loop |
| `benches/` | the bench scripts that signoff runs, the shared ngspice runner and the measurements |
| `signoff/` | the configuration, the committed copy of the locked limits, and the pending list |
| `tests/` | tests of the measurements, the RTL testbenches, and cases the project writes (`tests/cases`) |
| `doc/` | the design review table and a note for each design failure met |

## Simulator cost

We timed the simulator first, since it decides how the loop is verified. The figures are CPU seconds of ngspice's transient analysis over its accepted time points, one thread, on this machine.

| Run | Devices | Time points | CPU per point | Source |
|---|---|---|---|---|
| ring with quadrature buffer and loads, band 4, tt | 160 | 2,517 | 3.3 ms | plain deck of bench ring |
| divider at 4 GHz, tt | 54 | 15,242 | 1.8 ms | bench divider |
| whole loop on transistors, start and 20 reference cycles, tt | about 420 | 45,092 | 20.0 ms | bench loop, transistor run |
| settling run, 200 reference cycles, tt | about 210 and two behavioural parts | 82,014 | 8.8 ms | bench loop, settling run |

The same runs at every corner, from the `signoff run` above:

| Corner | Settling run: points, CPU | Transistor run: points, CPU, per point |
|---|---|---|
| tt | 82,014, 725 s | 45,092, 900 s, 20.0 ms |
| ss | 84,148, 804 s | 44,087, 849 s, 19.3 ms |
| ff | 81,324, 731 s | 45,091, 929 s, 20.6 ms |

With its presets and probe runs, bench loop takes about 30 minutes a corner, and `.ci/run` about 35 minutes on 8 cores, three corners running side by side.

The whole transistor loop needs about 500 points a nanosecond at a 2 ps step limit, which the ring needs anyway. 200 reference cycles (800 ns) would then take about 400,000 points and close to two hours a corner, far over the specification's 30 minutes. Bench loop therefore uses the specification's two runs in its place (next section).

## Loop verification

Bench loop runs at each corner, in this order:

1. **Preset.** The operating point of `rivclk_tuning` (bias, pump, DAC, regulator, PFD and sampler, with the ring as a resistive load) at codes 0 and 511 gives the VREG window the DAC reaches at this corner, and VBIAS, where VFINE rests. The ring bench then finds the band that reaches 4 GHz nearest the middle of that window, with VFINE at VBIAS, and the VREG for 4 GHz there. The ring is fitted near that point: frequency and supply current as straight lines in VREG and VFINE (five ring runs). The pump trim is the one whose Kf·Icp·Rp comes nearest 0.65 GHz, as the controller's trim table will choose it, and the DAC code is interpolated for the VREG.
2. **Settling run**, 200 reference cycles. The oscillator and divider are behavioural, fitted at this corner by step 1: an XSPICE d_osc at a sixteenth of the fitted frequency, its output through two kit inverters, and the ring's supply current as a fitted conductance on VREG. Bias, PFD, pump, sampler, DAC and regulator are transistors, and the integral path is the RTL in d_cosim. The run starts from the ordinary operating point with VREF held at the preset's value.
3. **Transistor run**, every analog block on transistors with the RTL in d_cosim, for the start and 20 reference cycles. The ring is held with one stage in conflict at the operating point and then let go.

Both runs are limited to a 2 ps step (transistor run) or a 20 ps step with a charge tolerance of 0.1 fC (settling run); a run that stops with "timestep too small" is run once more with a quarter of the step limit, and the log says so by the run's name.

Both runs start from the same phase error, a tenth of the reference period with the divided clock lagging. A probe run of the same deck, with the reference held low and the pump off, first finds the divided edges. The run proper then places an extra reference edge between the second and third divided edge to clear whatever the PFD latched at power-up, turns the pump on, and starts the reference proper a tenth of a period ahead of the third divided edge. Until the extra edge the two runs are the same circuit with the same inputs.

The bench prints `locked = 1` only when all of these hold:

| Criterion | Run | Threshold |
|---|---|---|
| no cycle slip after the start (one divided edge within half a period of each reference edge) | settling | 0 slips |
| phase error settled: spread over the last 32 reference cycles | settling | at most 0.5% of the reference period (20 ps) |
| phase error settled: median over the last 32 cycles | settling | at most 10% of the period |
| divided frequency over the last 32 cycles | settling | within 100 ppm of the reference |
| right count: one divided edge per reference cycle, and 16 output periods per divided period | transistor | 0 slips, ratio within 0.01 of 16 |
| correction of the right sign: the pump first moves VFINE the way that cuts the error, and after ten cycles the error is at most half the start error | transistor | as stated |

`power_mw` is the mean power from the analog supply over the last eight reference cycles of the transistor run. The reference drivers and the logic's input loads run from a separate supply, and the RTL's own power is not counted. The quadrature spacing is read from the transistor run's last eight cycles at about 4 GHz, with no mismatch; the specification's quadrature rows (20 seeds at 4.5 GHz) are not built yet.

The phase-error trajectories of both runs are written to the bench's run folder (`settling_phase_error.txt`, `transistor_phase_error.txt`) for the model comparison, which is not built yet.

## Status

The first loop is closed on transistors. Everything not yet met or not yet built is listed, with its reason, in `signoff/pending`, which CI prints. `signoff run` ends SIGNOFF OPEN while that list holds anything; only SIGNOFF PASS is signed off.
