# Current-steering DAC: its share of the window's spread

dac9 is now the specification's segmented current-steering DAC into a resistor. Its transfer meets the new window plan at tt, but under mismatch its share of VREF's spread is larger than the ladder's at the middle and top codes. The aim was a share no larger than the ladder's.

## Design

| Part | Devices | Why |
|---|---|---|
| REF | sram Vgs at 5 uA, shunt loop as before | VREF is a fixed fraction of it and does not follow VDD |
| pedestal | REF through 7.176k and 9.466k, with the binary ladder's 200k: 4k on VREF | code 0 a resistor ratio of REF |
| master loop | Nmaster, 287k source resistor, 621.6k to VSS; amplifier with slvt input pair against SET (0.62 REF) | unit current SET/621.6k, a ratio of REF |
| units | 31 pmos_lvt sources, 1 fin, l=40n, 0.52 uA, 0.15 V across 287k; pmos_lvt switch pair | 16 LSB each, conducting at every code |
| binary bits | four sources of a unit's size into an R-2R current divider (2R = 200k) | bits at the units' current density |
| dump | a copy of the output network | REF's load is the same at every code |
| filter | 7.5 pF on 4k | 5.3 MHz, as before |

## Bench dac

Schematic, nominal devices, runs dac_tt_final, dac_ss and dac_ff. Run dac_ss came before the operating points took 1 Tohm on every node; at tt that option moved no figure in its fourth digit.

| Figure | tt | ss | ff |
|---|---|---|---|
| VREF at codes 0 and 511 | 0.2933, 0.3600 V | 0.2922, 0.3586 V | 0.2918, 0.3582 V |
| LSB | 130.5 uV | 129.9 uV | 130.0 uV |
| DNL at the carries 15-16 and 255-256 | -0.06, -0.10 LSB | -0.14, -0.23 LSB | -0.03, -0.05 LSB |
| worst DNL, all codes | -0.15 LSB (code 496) | -0.35 LSB (code 496) | -0.09 LSB (code 496) |
| worst INL, all codes | 0.90 LSB (code 271) | 2.25 LSB (code 271) | 0.55 LSB (code 255) |
| monotonic over 512 codes | yes | yes | yes |
| unit current, degeneration | 0.523 uA, 150 to 151 mV | 0.434 uA, 149 to 153 mV | 0.650 uA, 149 to 150 mV |
| least unit source-to-drain voltage, code 511 | 180 mV | 147 mV | 218 mV |
| DAC power (with bias_gen) | 57.6 uW (96.2 uW) | 46.1 uW (75.6 uW) | 74.8 uW (126.4 uW) |
| VREF, VREG move over 0.665 to 0.735 V | -0.49, -0.53 mV | -0.20, +1.30 mV | -0.39, -0.41 mV |
| REF loop: crossover, phase margin | 80.7 MHz, 84.7° | 28.4 MHz, 96.5° | 168.6 MHz, 82.1° |
| master loop: crossover, phase margin | 11.0 MHz, 90.6° | 5.7 MHz, 92.1° | 18.3 MHz, 90.0° |
| VREF's cold start to 1 mV | 0.27 us | 0.36 us | 0.20 us |

- The INL is a bow: an ON unit's drain sits at VREF, so its current falls a little as VREF rises. At ss, with 0.15 V less headroom, the units' output resistance is lower and the bow reaches 2.2 LSB. The transfer stays monotonic.
- The sweep over every code takes 740 s of the bench's 980 s of CPU at tt (1,010 s at ff), since every operating point needs gmin stepping. A DC sweep of the code stopped at code 2 with every homotopy failed.

Bench start at ss (run start_ss, the same cell) holds its cold_start_bias row: VBIAS within 5 mV in 0.429 us. VREF settles within 1% in 0.295 us and VREG in 0.517 us, 97 cycles of a 187.5 MHz reference and 146 of a 281.25 MHz one.

## Spread at VREF

These figures come from copies of bench dac's operating-point decks at tt, with 10 mV rms of threshold drawn on every transistor of dac9 (instance xdac, seeds 1 to 20, as bench window draws them). They are schematic runs and were not committed. The spread is the rms of the shift from the nominal VREF.

| Design | Code 0 | Code 256 | Code 511 | Seed 8 at code 256 |
|---|---|---|---|---|
| ladder (before) | 5.83 mV | 6.47 mV | 7.10 mV | +13.0 mV |
| current steering, 0.1 V degeneration | 5.55 mV | 7.60 mV | 9.97 mV | +15.6 mV |
| current steering, 0.15 V degeneration (the cell) | 5.55 mV | 7.24 mV | 9.11 mV | +15.5 mV |

VREG moves by 1.5 times these. At code 511, with the devices grouped one group at a time (0.15 V cell unless noted):

| Offsets kept | Spread at code 511 |
|---|---|
| REF sense device Nsense (0.1 V cell) | 6.75 mV |
| master device Nmaster | 3.95 mV (5.43 mV at 0.1 V) |
| amplifier input pair and loads | 2.56 mV |
| the 35 unit sources (0.1 V cell) | 0.75 mV |
| REF loop's gain stage and mirror (0.1 V cell) | 0.64 mV |

- The REF term is smaller than the ladder's because VREF sits lower (0.293 to 0.360 V against 0.307 to 0.374 V).
- The span adds two terms of its own that the ladder did not have. The master's threshold moves the shared gate line, so every unit moves with it: about 6% of the span. The amplifier's input pair puts 14 mV rms on SET's 0.33 V: about 4% of the span.
- The units' own offsets average over 35 units and hardly count.
- A larger source degeneration shrinks the master's term. At 0.15 V a unit keeps about 0.15 V from source to drain at ss (VREF 0.36 V), and 0.2 V would leave it at the edge of saturation. We took 0.15 V, which is more than the plan's 0.1 V.

## Status

Not met. At code 256 the DAC's share is 7.2 mV at VREF against 6.5 mV for the ladder, at code 511 9.1 mV against 7.1 mV. At code 0 it is smaller (5.6 mV against 5.8 mV). Bench window was not run with the new cell. Next:

- raise SET towards the window's top, where the master's drain still sees a unit's drain voltage, to shrink the amplifier's share;
- find a loop that forces the units' summed current rather than one master's, so that the master's threshold averages with the units'.
