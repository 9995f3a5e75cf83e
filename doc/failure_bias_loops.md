# Bias loops: reference in a limit cycle

In bench dac's cold-start run at tt (EN rising over 10 ns, code 511) VBIAS sat at 0.368 V, not at its 0.346 V operating point, and VREF was still moving by 2 mV at 2 us. None of the three shunt loops (reference, VBIAS, DAC REF) had had its loop gain run.

## Cause

- The reference loop never settled: the saved nodes showed core_gate swinging between 0.02 and 0.6 V with a period of about 150 ns, the start-up device firing each time core_x fell (schematic, tt, scratch copy of the cold-start deck).
- Np1 feeds the first stage (core_amp) with a copy of the output current. That is an inner loop of positive sign through Ninvert and the PMOS gate line; the loop is stable only while the negative path through Rref and Nsense outweighs it, which at DC it does about ten to one. Ccore (1 pF on core_x, meant as the dominant pole) slowed only the negative path, so above a few MHz the positive path won.
- VBIAS's output device only sources, so it rectified the ripple of its bias current and sat high; VREF followed the DAC's reference current.
- The DAC REF loop had 25 degrees of margin at 90 MHz: the IBIAS node's pole near 20 MHz sat under the crossover.
- The VBIAS loop itself was fine (85 degrees at 7 MHz).

## Fix

- bias_gen: Ccore removed; the dominant pole is 1 pF on core_amp, which both paths pass, so core_x's own pole stays above 200 MHz.
- dac9: Cref 20 pF in series with 200 ohm: the zero near 40 MHz cancels the IBIAS pole.
- bias_gen: core_amp, vbias_amp and IBIAS1 are pulled low at EN low instead of resting on leakage.
- bench dac breaks each loop at a gate that every path passes (Ninvert's gate for the reference, the sense gates for VBIAS and REF) with an AC source in series, and prints crossover and margin at codes 0 and 511. Breaking the reference at Nsense's gate gives a misleading answer: the inner loop reverses the sign of the measured return.

## Result

Loop gain from the broken copies (bench dac's AC runs; schematic), code 511:

| Loop | Before, tt | tt | ss | ff |
|---|---|---|---|---|
| reference | -87 deg at 423 MHz | 90.4 deg at 32 MHz | 94.3 deg at 7.3 MHz | 89.2 deg at 90 MHz |
| VBIAS | 84.6 deg at 7.1 MHz | 84.6 deg at 7.1 MHz | 90.1 deg at 1.8 MHz | 75.8 deg at 18 MHz |
| DAC REF | 25.0 deg at 90 MHz | 88.6 deg at 55 MHz | 103.3 deg at 15 MHz | 81.8 deg at 114 MHz |

Cold start and source impedance, bench dac (schematic; runs build/signoff/rivclk.sim.dac, rivclk.sim.dac_ss, rivclk.sim.dac_ff). Settling is from the EN edge to within 5 mV (VBIAS) and 1 mV (VREF) of the operating point at code 511; the REF loop's worst margin over codes 0 and 511 is at code 0 at tt and ss.

| | tt | ss | ff |
|---|---|---|---|
| VBIAS settling | 0.229 us | 0.430 us | 0.126 us |
| VREF settling | 0.390 us | 0.542 us | 0.277 us |
| REF loop, worst of codes 0 and 511 | 87.1 deg | 101.5 deg | 81.6 deg |
| VBIAS source impedance, 100 kHz and 1 MHz | 222, 220 ohm | 782, 692 ohm | 93, 93 ohm |
| bias and DAC power | 62.8 uW | 48.9 uW | 83.0 uW |
| DNL at the major carries | 0.16 LSB | 0.49 LSB | 0.07 LSB |

Before the fix VBIAS ended 22 mV above its operating point, so it never settled to it.

## Attempts

| Attempt | Change | Figure (tt unless said) |
|---|---|---|
| 1 | Ccore 1 pF to 20 fF, 2 pF on core_amp; Cref 5 to 30 pF | reference 86.5 deg; REF 51.9 deg at 31 MHz |
| 2 | 1 pF on core_amp; Cref 20 pF with 100, 200 or 400 ohm in series | REF 70.4, 88.6, 98.2 deg; 200 ohm kept |
| 3 | pull-downs at EN low; cold start | the ff cold start stopped with "timestep too small" at enable_b, 15.15 ns, with a 100 ps step limit |

## Step limit

The cold start keeps a step limit, now 50 ps. The fault is numerical, not a floating node: at ff the trapezoidal rule stalls at the enable inverter's output as it switches (time step 1e-22 s at 15.15 ns) with 100 ps, and passes with 50 ps or with gear integration (40 ns runs of the same deck, schematic). The design before this fix passed at ff with 100 ps. Without any limit the tt run had not finished after 9 minutes against about 60 s with one, so we stopped it.

## Pump with the new VBIAS

Bench pump (schematic; runs build/signoff/rivclk.sim.pump_tt, pump_ss, pump_ff). IBIAS1 there still ends in a PMOS diode stand-in, which carries no current now that IBIAS1 is a source.

| | tt | ss | ff |
|---|---|---|---|
| VBIAS | 0.346 V | 0.340 V | 0.348 V |
| VFINE against 100 MHz supply ripple | -56.7 dB | -61.8 dB | -54.2 dB |
| pump current, trim 01 | 35.2 uA | 26.8 uA | 47.2 uA |
| Icp·Rp | 0.132 V | 0.121 V | 0.142 V |

Open: the pump current is 35 uA at tt, not 41 uA, and Icp·Rp 0.132 V, not 0.15 V. The IBIAS0 sink gives 8.63 uA in bench dac's operating point with this bias_gen and with the one before this fix alike, so the shortfall predates the compensation; we have not traced it further.
