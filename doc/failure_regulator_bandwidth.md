# Regulator bandwidth, rejection and dropout

## Block

The regulator is a 500-fin lvt PMOS pass device, a five-transistor amplifier with slvt NMOS inputs that compares VREF with a 2/3 tap of VREG, and 1.3 nF on VREG as the dominant pole. The amplifier's tail comes from a constant-gm bias inside the cell (a threshold-difference loop, 8:1, on 13 kΩ); IBIAS only starts it. A 2-fin replica of the pass device drives GATE through 4 pF (its drain on 24 kΩ). Above about 1.6 MHz the replica loads GATE with about gm(pass)/250, so the crossover is about β·gm(input)·250/Cdecap whatever the load. Ccouple blocks DC, so the replica adds no offset.

| Port | Use |
|---|---|
| VDD, VSS | analog supply |
| EN | BIAS_EN; low turns off the bias and pulls GATE to VDD |
| IBIAS | 10 µA sink from bias_gen IBIAS2; starts the constant-gm bias only |
| VREF | from dac9, 0.307 to 0.373 V over the window (0.403 V at the worst seed's top at ss) |
| VREG | ring supply, 1.5 VREF |

- Pass device: 500 fins carry 1.15 mA with 60 mV across it at ss with GATE near 0.28 V (device sweep, ss, 125 °C).
- Decap: {1.3n*cscale}, kept: rejection at the ss seed top with the heavy load is 35.2 dB, 2.2 dB over the limit, so it allows at most about 20% less, and the bandwidth at ss is already short. ASAP7 has no capacitor device. As a thin-oxide MOS capacitor at an assumed 20 fF/µm² it would take about 0.065 mm².
- Quiescent current: 153 µA at tt, 161 at ss, 166 at ff (bench regulator, most over the points).

## Bench

Bench regulator runs bias_gen and the regulator with the ring as a resistor VREG/I, in parallel with 2.5 pF. The loads come from the ring's supply current on the schematic (ring deck of bench ring, VFINE 0.35 V, run by hand this round; the runs are not kept):

| Ring current (mA) | tt | ss | ff |
|---|---|---|---|
| band 0 at 0.46 V | 0.55 | 0.45 | 0.73 |
| band 7 at 0.56 V | 1.03 | 0.81 | 1.38 (bench ring) |
| band 7 at 0.605 V | | 0.94 | |

- light: band 0 at the window bottom less 20%: 0.44, 0.36 and 0.58 mA at 0.46 V;
- heavy: band 7 at the window top plus 20%: 1.25 mA at 0.56 V at tt, 1.65 mA at ff, and 1.15 mA at 0.605 V at ss.

We measure at the window ends, VREG 0.46 and 0.56 V, and at ss also at 0.605 V. At each point the bench prints the loop gain's crossover and phase margin (1 V injected between the tap and the feedback input's gate of an open copy), the closed-loop -3 dB bandwidth of VREG/VREF, and the rejection at 100 MHz. It also prints the highest VREG held within 5 mV at the heavy load, the quiescent current, and start-up (EN rises with VREF up and VREG at zero; settling to 1% and the time constant of the last approach).

## Results

Schematic, bench regulator (`signoff sim signoff/rivclk.toml regulator --corner C --out build/signoff/f1C`, run folder build/signoff/f1C/spec/regulator/C). Misses in bold.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| bandwidth, bottom light / heavy (MHz) | 7.28 / 9.78 | **3.00** / 4.93 | **12.9 / 16.6** | 4 to 10 |
| bandwidth, top light / heavy (MHz) | 7.56 / 9.37 | **2.84 / 3.74** | **13.9 / 17.1** | 4 to 10 |
| bandwidth at 0.605 V, light / heavy (MHz) | | **2.19 / 2.28** | | 4 to 10 |
| phase margin, least (°) | 79.8 | 79.9 | 80.6 | at least 60 |
| rejection at 100 MHz, least (dB) | 41.6 | 35.2 (0.605 V, heavy) | 38.7 | at least 33 |
| VREG at 0.46 / 0.56 / 0.605 V set, light load (V) | 0.462 / 0.562 | 0.469 / 0.570 / 0.612 | 0.460 / 0.560 | |
| VREG at 0.605 V set, heavy load (V) | | 0.597 | | |
| highest VREG held, heavy load (V) | 0.638 | **0.584** | 0.682 | 0.605 at ss |
| quiescent current, most (µA) | 153 | 161 | 166 | |
| start-up to 1%, light / heavy (ns) | 257 / 240 | 432 / 368 | 171 / 150 | under 500 |
| time constant of the last approach, light / heavy (ns) | 89 / 78 | 151 / 120 | 57 / 50 | |

The offset over 20 seeds was not rerun for this cell; the last figure (19.3 mV at tt, previous cell) stands unconfirmed.

## Failures and their causes

- The constant-gm bias holds the core's gm/I, but the bandwidth still spreads 7.8 times from ss to ff (2.19 to 17.1 MHz). At tt it sits at 7.3 to 9.8 MHz, so the in-cell bias is worth keeping; what remains is the pass device and the replica.
- At ss the DC loop gain is only 2 to 35 (tt 60 to 125). At 0.56 and 0.605 V the pass device is in triode and its gm falls, while the replica, on its own resistor, stays saturated: the ratio gm(pass)/gm(replica) falls and the crossover with it.
- Holding 0.605 V at ss with the heavy load: slvt inputs put TAIL at about 0.16 V there, and GATE cannot fall below about 0.29 V, so 500 fins top out at VREG 0.584 V. The previous cell (600 fins, lvt inputs) held 0.609 V.
- Light-load accuracy at ss: VREG sits 7 to 10 mV above 1.5 VREF (it was 13 to 17). At the seed top that leaves 53 mV to VDD, under the 60 mV asked. The cause is the amplifier's low gain (40 nm devices) with GATE away from MIRROR at light load.
- Start-up is under 0.5 µs at every corner. The smaller replica coupling (24 kΩ and 4 pF, about 100 ns) and the faster loop shorten the tail.

## Attempts

| Attempt | What changed | Result (schematic, bench regulator) |
|---|---|---|
| 1 | 360-fin slvt pass device, 6-fin replica on 6 kΩ and 20 pF, 700 pF | tt bandwidth 1.0 to 2.5 MHz; VREG 16 to 26 mV high; rejection 31.5 dB at the tt top, heavy load |
| 2 | 480 fins, 4-fin replica, 1.2 nF, tail at 6 times IBIAS | tt 2.3 to 3.1 MHz; ss could not hold 0.605 V |
| 3 | lvt 600-fin pass device and replica, 4-fin slvt mirror, tail at 8 times IBIAS, 1.3 nF (the previous cell) | tt 3.6 to 4.8, ss 0.87 to 2.5, ff 5.7 to 10.0 MHz, with the estimated loads |
| 4 | as 3 with slvt inputs | at ss GATE could not pull low enough for 0.605 V. Reverted |
| 5 | measured loads; in-cell constant-gm bias, lvt inputs at its density, 400-fin pass device, 1:200 replica | at ss TAIL fell to 0.05 V at the window bottom and the loop gain at 10 kHz was under one; not regulating (probe decks, not kept) |
| 6 | 5 with slvt inputs, 500 fins, 4-fin mirror | at ss the 4-fin slvt mirror could not carry the tail: VREG 23 to 143 mV high (probe decks) |
| 7 | 6 with 12-fin mirror | ss 0.8 to 3.9 MHz crossover, VREG 14 to 17 mV high at light load (probe decks) |
| 8 | 7 with Rreplica to VREG (3 kΩ, 30 pF), so the replica follows the pass device into triode | 1/Rreplica swamps gm(replica) and the crossover fell three times: tt 2.0 to 3.1 MHz (probe decks). Reverted |
| 9 | 7 with 16-fin mirror (this cell) | table above |

## Next

- The ss points need the replica to follow the pass device into triode without a low-resistance return: a replica drain held at VREG's level by a follower, or a tap of the pass device itself.
- The ss dropout needs GATE lower at the seed top: a PMOS-input stage, or a follower between the amplifier and GATE.

## Later

The cell described here, with its NMOS input pair, was replaced by a PMOS-input cell that pulls the pass gate under 0.1 V, for the dropout at ss under the lower VREG window. Its bandwidth and the attempts made on it are in the design note on the regulator's dropout.
