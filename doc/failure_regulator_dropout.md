# Regulator dropout at ss

The previous cell (NMOS inputs, PMOS mirror loads) could not pull the pass device's gate below about 0.28 V at ss, because GATE sat above the amplifier's tail. With the top band's current it held VREG only to 0.585 V, so at ss a seed whose window sits 80 mV high ran into dropout. The window now moves down to 0.44 to 0.54 V at tt (VREF 0.2933 to 0.3600 V on the 2/3 tap), and the regulator has to hold VREG up to at least 0.625 V at ss with the heavy load.

## Block

The amplifier still has the specification's five transistors, turned over. It has PMOS inputs with their tail on the constant-gm bias's PMOS line and NMOS mirror loads. GATE is on the NMOS side, so it can pull the pass device's gate under 0.1 V at ss. The feedback input stays on the mirror's diode side, which keeps the loop's sign. The constant-gm bias, its start-up, the load-tracking replica, the EN-low off devices, the decap's dominant pole and the 2/3 tap stay, and the ports do not change.

| Port | Use |
|---|---|
| VDD, VSS | analog supply |
| EN | BIAS_EN; low turns off the bias, the start-up's kick and the mirror, and pulls GATE to VDD |
| IBIAS | 10 µA sink from bias_gen IBIAS2; starts the constant-gm bias only |
| VREF | from dac9, 0.2933 to 0.3600 V over the window at tt |
| VREG | ring supply, 1.5 VREF |

| Device | Size | Why |
|---|---|---|
| Nmfb, Nmref (inputs) | pmos_rvt, l=40n, 192 fins | weak inversion, for gm and for a small share of the offset. Their common mode is VREF, and TAIL sits 0.25 to 0.33 V above it. The rvt threshold lifts TAIL, so Nmref keeps 0.15 V with GATE at 0.39 V at the window bottom at ss. With lvt inputs (attempt M) Nmref sits nearer triode there, and the loop and the accuracy suffer |
| Nmtail | pmos_lvt, l=40n, 96 fins on PGM | 24 times the PMOS diode, about 100 µA. At the 0.625 V point at ss (VREF 0.417 V) it runs in triode at about half its current |
| Nmload1, Nmload2 (mirror) | nmos_lvt, l=40n, 12 fins | 4 µA a fin, so their gm is lower than the inputs' and their share of the offset smaller. MIRROR (0.31 to 0.39 V) lies mid-way in GATE's range, which centres the amplifier's systematic error |
| Nmenable | nmos_slvt, l=20n, 64 fins, gate through 20 kΩ | opens the mirror's common source with EN low (below); 5 to 9 mV across it running |
| Nmpass | pmos_sram, l=20n, 1000 fins | the highest threshold keeps GATE under 0.4 V at the lightest load, inside the amplifier's range, and 1000 fins carry 1.2 mA with 44 mV across them at ss with GATE at 0.23 V. Its gate is 46 fF |
| Nmreplica | pmos_sram, l=20n, 8 fins | 1:125 of the pass device. It loads GATE with gm(pass)/125 above about 1.6 MHz through Ccouple (4 pF) on Rreplica (24 kΩ) |
| Ngm_diode, Ngm_wide | 8 and 64 fins | the bias diode in weak inversion like the inputs, so the inputs' gm goes as 1/Rgm over temperature |
| Ndetect | 32 fins | four times the diode, as before |
| Ngm_off | 4 fins | holds PGM at VDD against the 64-fin leg with EN low |
| Nkick_enable | 1 fin, in series with Nkick | with EN low the kick stays off, so the bias and the tail stay off |
| Cdecap | {1.7n*cscale} | the smallest, in steps of 0.1 nF, that keeps 33 dB at 100 MHz at 0.625 V at ss with the heavy load (1.6 nF gave 33.04 dB, run T16_ss). As a thin-oxide MOS capacitor at an assumed 20 fF/µm² it takes about 0.085 mm² |

With EN low, bias_gen holds the DAC's loop off, and VREF can fall to VSS (not run with dac9). Nmref then conducts from GATE into TAIL, Nmfb passes the current on to the mirror, and without Nmenable the mirror pulls GATE down. VREG then rose to 0.32 V at ss with EN low (operating point by hand, VREF at 0 V). With Nmenable VREG stays at 0.5 mV. With its gate straight on EN, the transient solver stopped at EN's 50 ps edge (timestep too small) in bench regulator's start-up runs at every corner; the 20 kΩ gives the gate about 60 ps.

## Bench

Bench regulator now measures at VREG 0.44 and 0.54 V, and at ss also at 0.625 V, the top of a seed's window 80 mV high. The loads come from the ring's supply current in ring runs of the same bench (vco_stage as committed):

| Ring current (mA) | tt | ss | ff |
|---|---|---|---|
| band 0 at 0.44 V | 0.481 | 0.397 | 0.629 |
| band 7 at the top (0.54 V; 0.625 V at ss) | 0.942 | 1.007 | 1.258 |

The light load is band 0 less 20%, the heavy load band 7 plus 20% (1.21 mA at 0.625 V at ss). The bench adds one figure, regulator_held_vreg_v, the highest VREG up to which every point of the heavy-load VREF sweep from the window bottom lies within 1% of 1.5 VREF. If the sweep's first point is already out, the bench fails with no figure.

## Results

Schematic, bench regulator (`signoff sim signoff/rivclk.toml regulator --corner C --out regulator_runs/regulator_C`, run folders regulator_runs/regulator_C/spec/regulator/C beside the worktree, not committed). Misses in bold.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| highest VREG held within 1%, heavy load (V) | 0.682 | 0.630 | 0.721 | 0.625 at ss |
| VREG at 0.44 V, light / heavy (V) | 0.4403 / 0.4390 | 0.4412 / 0.4367 | 0.4405 / 0.4396 | within 1% |
| VREG at 0.54 V, light / heavy (V) | 0.5407 / 0.5394 | 0.5413 / 0.5382 | 0.5406 / 0.5397 | within 1% |
| VREG at 0.625 V, light / heavy (V) | | 0.6258 / 0.6210 | | within 1% |
| bandwidth at 0.44 V, light / heavy (MHz) | 6.40 / 7.98 | **2.99** / 4.53 | **10.5 / 12.8** | 4 to 10 |
| bandwidth at 0.54 V, light / heavy (MHz) | 5.73 / 6.65 | **3.38 / 3.92** | 9.42 / **11.1** | 4 to 10 |
| bandwidth at 0.625 V, light / heavy (MHz) | | **1.43 / 2.08** | | 4 to 10 |
| phase margin, least (°) | 72.8 | 72.0 | 74.5 | at least 60 |
| rejection at 100 MHz, least (dB) | 45.3 | 33.7 (0.625 V, heavy) | 41.7 | at least 33 |
| peaking, most (dB) | 1.28 | 1.16 | 1.19 | |
| quiescent current, most (µA) | 146 | 147 | 161 | |
| start-up to 1%, light / heavy (ns) | 278 / 208 | 422 / 333 | 266 / 135 | |
| time constant of the last approach, light / heavy (ns) | 72 / 46 | 136 / 96 | 80 / 28 | |
| VREG with EN low, light load (mV) | 0.0 | 0.5 | 0.0 | |

- At 0.625 V at ss with a current source as the load (copy of the bench's operating-point deck, run by hand, not kept), VREG stays within 1% up to 1.51 mA and sits 1.7% low at 2 mA.
- The previous cell on the same bench (runs present_C): tt 6.8 to 9.6 MHz, ff 12.1 to 17.1 MHz, held 0.645 and 0.688 V. At ss it stops at 0.625 V with the heavy load (VREG 0.607 V, loop gain under one at 10 kHz) and gives no figure. At the ss window points with the light load it sits 2.0 and 2.1% high (0.4488 and 0.5513 V).
- Bench start at ss (`signoff sim signoff/rivclk.toml start --corner ss`, run start_ss): VBIAS within 5 mV in 0.429 µs (row cold_start_bias met), VREF in 0.247 µs, VREG within 1% in 0.455 µs, 128 cycles of a 281.25 MHz reference (0.49 µs and 138 cycles with the previous cell).
- Bench regulator takes 38 s of ngspice CPU at ss (33 runs) and 26 s at tt and ff (24 runs each), about 40 s of wall time a corner.

## Offset over seeds

Copies of the bench's operating-point decks at 0.44 and 0.54 V with the light load at each corner, one for each of seeds 1 to 20, with the regulator replaced by a copy from benches/mismatch.py. The copy has 10 mV rms of delvtrand on every transistor and the instance label xregulator, as in rivclk_tuning. Both cells ran on the same decks (by hand, not kept). Sigma is the sample standard deviation over the seeds of the window middle's shift.

| Cell | tt | ss | ff | Seed 8 at tt | Highest seed at tt |
|---|---|---|---|---|---|
| this cell | 24.7 mV | 25.2 mV | 24.3 mV | -70.8 mV | +30.8 mV (seed 4) |
| previous cell | 24.7 mV | 22.7 mV | 25.3 mV | +69.3 mV | +69.3 mV (seed 8) |

- The inputs give 14 mV rms at the input, 21 mV at VREG, and the mirror adds the rest. With 30-fin mirror loads the sigma was 27.8 mV at tt (attempt R1).
- Each device's draw comes from its name, and the names stay. A positive delvtrand strengthens PMOS and NMOS alike, so with the pair now PMOS and the mirror NMOS the same seeds move the window the other way. Seed 8 now sits 71 mV low, the highest seed 31 mV high, and the 20 seeds' mean moves from +9 to -9 mV. Bench window's worst seed will be a low one, at the bottom band's end of the range.

## Bench window with the present DAC

Bench window (20 fixed seeds, 10 mV rms on every device of bias_gen, dac9, regulator, ring and buffer, schematic) with this cell and the committed ladder DAC, so the window still sits at 0.461 to 0.561 V at tt, not at the new 0.44 to 0.54 V (`signoff sim signoff/rivclk.toml window --corner C --out regulator_runs/window_C`):

| Corner | Least overlap | Worst seed | Window sigma | Headroom, worst seed | Previous cell (design note on the window offset) |
|---|---|---|---|---|---|
| tt | 16.2% (row met) | seed 4, bands 6 and 7 | 28.6 mV | 100 mV (seed 12) | -5.80%, seed 8 |
| ss | **-1.50%** (row missed) | seed 4, bands 6 and 7 | 30.1 mV | 64 mV (seed 12) | -39.0%, seed 8 |
| ff | 28.1% (row met) | seed 4, bands 0 and 1 | 27.4 mV | 139 mV (seed 4) | 8.87%, seed 8 |

- The gain comes from the seeds' sign, not from a smaller spread. The sigma is 2.6 mV larger than the previous cell's 26.0 mV at tt. Seed 8, the worst before, now sits low, where the ring's frequency is steep, and the highest seed (seed 4) sits 31 mV high from the regulator against seed 8's 69 mV before.
- At ss the top pair still misses. The rows wait for the new DAC's window and the new band steps.
- The runs took 6.3 CPU minutes at tt and 8.2 at ss and ff.

## Failures and their causes

- Bandwidth at ss is 3.0 to 4.5 MHz over the window against 4 to 10, and ff reaches 12.8 MHz. The inputs' gm goes as 1/Rgm and the crossover as 1/(Rgm·Cdecap), a spread of 1.83 from ss to ff on rscale and cscale alone. On top of that, at the ss bottom with the light load, Nmref's output conductance (54 µS) loads GATE about as much as the replica (65 µS), which takes the light-load crossover down. The previous cell gave 2.2 to 4.9 MHz at ss and 13.0 to 17.2 MHz at ff (design note on the regulator bandwidth), so both ends moved inwards; tt (5.7 to 8.0 MHz) meets.
- At 0.625 V at ss the bandwidth is 1.4 to 2.1 MHz. The pass device has 44 mV across it and works in triode. Its gm falls to about 40% of 125 times the replica's, while its output conductance (23 mS) puts the output pole near the crossover. The tail, with 37 mV across it, also loses half its current.
- The rejection at 0.625 V with the heavy load is set by that output conductance against the decap, so the decap went from 1.3 to 1.7 nF.
- The light-load start-up at ss takes 422 ns (432 ns with the previous cell at the old points). VREG overshoots by 8% at ss and 11% at tt while GATE climbs back from near VSS, and only the load discharges the decap.

## Attempts

Schematic, bench regulator unless named (runs beside the worktree, not committed). Loads and points as above.

| Attempt | What changed | Result |
|---|---|---|
| A to F | slvt inputs of 16 to 64 fins; lvt, rvt and sram pass devices of 500 to 1000 fins (operating points by hand) | at the ss bottom with the light load GATE needs 0.39 to 0.45 V, and with slvt inputs (TAIL 0.51 to 0.59 V) Nmref has too little across it: VREG 16 to 50 mV high there. The sram pass device brings GATE to 0.39 V |
| G | lvt inputs of 64 fins, 16x tail, lvt mirror of 20 fins, sram pass device of 1000 fins, 1:250 replica, 1.3 nF | held 0.632 V at ss; rejection 30.8 dB at 0.625 V, heavy; ss 2.9 to 5.5 MHz over the window, 0.87 MHz at 0.625 V; tt 7.9 to 11.1 MHz |
| K | G, 1.7 nF, bias diode in weak inversion | ss 2.2 to 4.1 MHz, 0.8 to 1.5 MHz at 0.625 V; ff 9.8 to 12.6 MHz; 112 µA |
| L | K with the amplifier doubled and 1:125 replica | ss 2.4 to 4.6 MHz, 1.8 to 2.8 at 0.625 V; ff 11.5 to 14.5; 192 µA; VREG 0.38 V with EN low at ss, where the kick held the bias on |
| M | L at 1.5 times, Ngm_off 4 fins, Nkick_enable | ss 2.3 to 4.0 MHz, 1.4 to 2.3 at 0.625 V; tt 5.7 to 7.2; ff 9.4 to 11.7; 153 µA |
| N | M with rvt inputs of 96 fins | ss 2.8 to 4.1 MHz, 0.9 to 1.5 at 0.625 V, rejection 32.8 dB there; ff 7.7 to 11.1 |
| O48 | M with lvt inputs of 48 fins | VREG 4.6 mV high at the ss bottom with the heavy load, so no held figure |
| P | N with 192 fins | ss 3.2 to 4.9 MHz, 1.3 to 2.1 at 0.625 V, rejection 33.0 dB there |
| R1 | P, 1.8 nF | ss 3.0 to 4.7 MHz, tt 5.5 to 7.8, ff 9.1 to 12.4; VREG 6.6 mV (1.5%) high at the ss bottom with the light load; offset sigma 27.8 mV at tt |
| R2 | R1 with 12 kΩ and 8 pF on the replica | ss 2.7 to 4.1 MHz and 0.55 at 0.625 V; start-up 511 ns at ss. Reverted |
| S | R1 with 12-fin mirror loads | every point within 1%; sigma 24.7 mV at tt; 1.7 nF keeps 33.6 dB. With EN low and VREF at VSS, VREG rose to 0.32 V at ss |
| this cell | S with Nmenable | tables above |

## Next

- Bench window at every corner with this cell and the new DAC, since the worst seed now moves the window down.
- The bandwidth's spread from rscale and cscale needs a bias whose gm does not follow the on-chip resistor, or a decap that tracks it.
- The ring's top band may draw more after its redesign. This cell holds 1.51 mA at 0.625 V at ss within 1%.
