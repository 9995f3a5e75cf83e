# Regulator bandwidth and phase margin

The regulator is a 400-fin slvt pass device with a five-transistor NMOS-input amplifier, a 2/3 tap and 800 pF on VREG as the dominant pole. With the plain amplifier (gain near 27) the loop crossed at 54 to 74 MHz at tt, far above the 4 to 10 MHz window. A resistor across the amplifier output cut the gain enough but moved VREG by over 0.1 V, since the amplifier's balance point turns the pass device fully on. We now cut the gain only above about 200 kHz with a series R and C from the pass gate to the mirror node, which keeps VREG within 6 mV of 1.5 VREF.

| Corner | VREG at VREF 0.337 / 0.403 (V) | Bandwidth bottom / top (MHz) | Peaking bottom / top (dB) | PSR at 100 MHz bottom / top (dB) |
|---|---|---|---|---|
| tt | 0.5097 / 0.6098 | 4.13 / 1.90 | 1.77 / 0 | 50.7 / 37.3 |
| ss | 0.5117 / 0.6039 | 1.69 / 0.045 | 0.02 / 0 | 46.6 / 30.9 |
| ff | 0.5088 / 0.6096 | 7.42 / 7.77 | 2.04 / 0.18 | 50.4 / 43.8 |

Bench regulator (decks regulator_op_*, regulator_bw_*, regulator_psr_*), schematic, load 550 ohm and 0.5 pF, IBIAS from bias_gen.

- Rejection meets 24 dB everywhere. Bandwidth misses 4 MHz at the top of the window at tt and ss, and at the bottom at ss. The bottom at tt and ff peaks about 2 dB, which a second-order loop gives at about 47 degrees of phase margin, below 60.
- Cause: at the window top the pass device nears triode, its transconductance falls several times, and the closed-loop response drops at the lag zero. The lag doublet also leaves a slow settling tail.
- Next: set the crossover by the pass device's drain conductance rather than its transconductance (larger pass device so it stays saturated at the ss top), or move the dominant pole to the pass gate with a smaller decap and check rejection again. The phase margin here is inferred from peaking; a loop-gain run was not made.
