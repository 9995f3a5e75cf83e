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
