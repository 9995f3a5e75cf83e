# Regulator bandwidth, rejection and dropout

## Block

The regulator is a 600-fin lvt PMOS pass device, a five-transistor amplifier with NMOS inputs that compares VREF with a 2/3 tap of VREG, and 1.3 nF on VREG as the dominant pole. A 4-fin replica of the pass device drives GATE through 6 pF (its drain on 18 kΩ). Above about 1.5 MHz the replica loads GATE with about gm(pass)/150, so the amplifier's gain falls as the pass device's gm rises with load. The crossover is then about β·gm(input)·150/Cdecap whatever the load. Ccouple blocks DC, so the replica adds no offset.

| Port | Use |
|---|---|
| VDD, VSS | analog supply |
| EN | BIAS_EN; low turns off the bias and pulls GATE to VDD |
| IBIAS | 10 µA sink from bias_gen IBIAS2; the tail runs at 8 times it |
| VREF | from dac9, 0.307 to 0.373 V over the window (0.403 V at the worst seed's top at ss) |
| VREG | ring supply, 1.5 VREF |

- Pass device: with 60 mV across it at ss it is in triode for any width. It carries 1.25 mA there with GATE near 0.3 V, which leaves the amplifier its swing.
- Decap: in triode the pass device conducts about 15 mS a mA from VDD to VREG, nearly independent of its width. 33 dB at 100 MHz at 1.25 mA then needs about 1.2 nF. The block holds {1.3n*cscale}. ASAP7 has no capacitor device. As a thin-oxide MOS capacitor at an assumed 20 fF/µm² it would take about 0.065 mm².
- Quiescent current: 88 to 132 µA (the replica's share follows the load).

## Bench

Bench regulator runs bias_gen and the regulator with the ring as a resistor VREG/I, in parallel with 2.5 pF. We use two loads:

- light: 0.4 mA at 0.46 V, the bottom band at the window bottom;
- heavy: the top band at the window top, 2.0 mA at 0.56 V at tt and 2.5 mA at ff, and 1.25 mA at 0.605 V at ss.

The ss and tt heavy loads are estimates. We scaled the first-cut ring's power at 4 GHz and its top frequency against ff's (about 0.9 and 1.5 mA) and added margin. The scaled ring's own bench must confirm them.

We measure at the window ends, VREG 0.46 and 0.56 V, and at ss also at 0.605 V. At each point the bench prints:

- the loop gain's crossover and phase margin, from an open copy of the cell with 1 V injected between the tap and the feedback input's gate;
- the closed-loop -3 dB bandwidth of VREG/VREF;
- the rejection at 100 MHz.

It also prints the highest VREG held within 5 mV at the heavy load, the quiescent current, and start-up. For start-up, EN rises with VREF up and VREG at zero. The bench reports the settling time to 1% and the time constant of the last approach.

## Results

All figures are from the schematic, bench regulator (`signoff sim signoff/rivclk.toml regulator --corner C`, run folder build/signoff/rivclk.sim.regulator/spec/regulator/C).

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| bandwidth, bottom light / heavy (MHz) | 3.57 / 4.74 | **1.90 / 2.47** | 5.71 / 7.91 | 4 to 10 |
| bandwidth, top light / heavy (MHz) | 4.04 / 4.79 | **1.73 / 1.72** | 7.21 / **10.01** | 4 to 10 |
| bandwidth at 0.605 V, light / heavy (MHz) | | **0.87 / 0.81** | | 4 to 10 |
| phase margin, least over points and loads (°) | 67.3 | 67.1 | 68.1 | at least 60 |
| rejection at 100 MHz, least (dB) | 39.0 | 33.4 (0.605 V, heavy) | 37.7 | at least 33 |
| VREG at 0.46 / 0.56 V set, light load (V) | 0.464 / 0.567 | 0.473 / 0.577 | 0.462 / 0.564 | |
| highest VREG held, heavy load (V) | 0.644 | 0.609 | 0.690 | 0.605 at ss |
| quiescent current, most (µA) | 100 | 88 | 132 | |
| start-up to 1%, light / heavy (ns) | 442 / 389 | **730 / 642** | 287 / 253 | well under 500 |
| time constant of the last approach, light / heavy (ns) | 136 / 109 | 198 / 239 | 85 / 67 | |

The offset comes from a script that is not kept. It renames a copy of the subcircuit and gives each device its own delvtrand, 10 mV rms, over 20 fixed seeds, with VREF 0.34 V and 550 Ω. VREG sigma is 19.3 mV at tt, 18.6 at ss and 19.5 at ff. The first-cut cell gives 21.1 mV at tt over the same seeds.

## Failures and their causes

- The bandwidth follows gm(input) over temperature and IBIAS. From ss to ff it rises 3.0 times at the bottom with the light load and 5.8 times at the top with the heavy load (1.72 to 10.0 MHz), against the 2.5 that 4 to 10 MHz allows. IBIAS falls at ss ((VDD less a diode) over 1.2 R), gm/I falls at 125 °C, and cscale adds 10% each way.
- At 0.605 V at ss the pass device is in triode and its gm drops about four times, so the loop there is 0.8 MHz wide.
- At light load at ss, VREG sits 13 to 17 mV above 1.5 VREF (14 mV at the 0.605 V point). GATE cannot rise far enough toward VDD, because the mirror load needs its own Vsd.
- Start-up at ss ends on the replica network's lag (18 kΩ and 6 pF, and the amplifier's slew into them), so it settles in 0.64 to 0.73 µs.

## Attempts

| Attempt | What changed | Result (bench regulator) |
|---|---|---|
| 1 | 360-fin slvt pass device, 6-fin replica on 6 kΩ and 20 pF, 700 pF | tt bandwidth 1.0 to 2.5 MHz; VREG 16 to 26 mV high, since GATE could not rise; rejection 31.5 dB at the tt top, heavy load |
| 2 | 480 fins, 4-fin replica, 1.2 nF, tail at 6 times IBIAS | tt 2.3 to 3.1 MHz; ss could not hold 0.605 V, with the replica in triode |
| 3 | lvt pass device (600 fins) and replica, 4-fin slvt mirror, tail at 8 times IBIAS, 1.3 nF (this cell) | table above |
| 4 | as 3 with slvt inputs | tt 4.2 to 6.1 MHz, ff 7.4 to 11.4 MHz; at ss TAIL rose so far that GATE could not pull low enough for 0.605 V. Reverted |

## Next

- Bias the input pair from a constant-gm source, gm ∝ 1/R, so that the crossover goes as 1/(R·C) (a ratio of about 1.8 from ss to ff). This is the fix for the bandwidth spread. It depends on what bias_gen's new IBIAS2 becomes.
- A second, slower replica or a GATE clamp at start-up would shorten the lag tail.
