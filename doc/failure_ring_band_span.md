# Ring band span over the VREG window

The architecture asks for each band to span about 20% over the VREG window (0.505 to 0.605 V). The schematic ring spans 28 to 34% at the typical corner, so Kreg at the 4 GHz point is about 12 GHz/V instead of the 6 GHz/V that the plan assumed. The range, overlap and Kf targets are met.

## What we saw

Bench ring, schematic, typical corner, VFINE 0.35 V, with the quadrature buffer as load:

| Ring variant | Band span (low to high band) |
|---|---|
| Bare core, fine tuning and bands idle (VFINE 0 V) | 23 to 26% |
| Triode device on the node, band switches on the node (first cut) | 37 to 41% |
| Triode device at VSS, capacitor on the node | up to 54% (band 7) |
| Triode device on the node, band switches at VSS (current design) | 28 to 34% |

## Cause

- The slvt drivers run at 0.5 to 0.6 V, where the drive current still rises steeply with overdrive. The bare core alone spans 23 to 26%, so 20% is out of reach with this supply window and these devices.
- The fine-tuning capacitor charges only to about VFINE less a threshold. Its share of the node's charge falls as VREG rises, which adds about 5% of span. This is the price of Kf near 4.3 GHz/V.
- Band switches on the node with a 0.7 V gate let their capacitors follow the node only up to about 0.45 V, so the switched load fell with VREG and added 12 to 15% of span. Moving the switches to VSS removed this.
- A triode device at VSS behind the capacitor saturates when the node pushes its drain up, and its coupling then falls steeply with VREG.

## Consequences for the loop

- Kreg is about 12 GHz/V at 4 GHz at every corner, so the DAC step is about 500 ppm of frequency per LSB (ln 1.3 over 511 codes) against the plan's 400 ppm. The integral gain and the sigma-delta dither must be rechecked with the measured Kreg.
- Supply ripple that reaches VREG costs twice the jitter that the regulator budget assumed. The regulator's rejection at 100 MHz needs about 6 dB more than the 24 dB of design review finding R1.
- The wider bands give more overlap for the same step, so the bands could step further apart if range is short later.

## Options not yet tried

- Fewer DAC codes per band (a smaller VREG window) with the same 19% band step.
- A stronger cross-coupled pair. Halving it widened band 3 from 30.4% to 32.5%, so a stronger pair may narrow the span a little, at some cost in power.
