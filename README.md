# rivclk

rivclk is a split-tuned ring PLL for an ASAP7 system on chip. It makes the quadrature transmit clock, 3.0 to 4.5 GHz, for the half-rate serializer of a 6 to 9 Gb/s serial link, from a 187.5 to 281.25 MHz reference multiplied by 16. It runs from 0.7 V ±5% over -40 to 125 °C. It is a pre-layout design on the kit's predictive models: every figure below is from the schematic or from the model, none from a layout.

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

The specification's limits are held by `signoff run signoff/rivclk.toml`. Each figure names the bench that made it (`signoff sim signoff/rivclk.toml BENCH --corner C`). All are schematic simulations in ngspice unless marked model.

RESULTS_TABLE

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

SIMULATOR_COST

## Loop verification

LOOP_VERIFICATION

## Status

The first loop is closed on transistors. Everything not yet met or not yet built is listed, with its reason, in `signoff/pending`, which CI prints. `signoff run` ends SIGNOFF OPEN while that list holds anything; only SIGNOFF PASS is signed off.
