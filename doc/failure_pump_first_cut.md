# Pump and bias: what failed in the first cut

Two attempts on the proportional path did not work. Both are fixed in the current charge pump and bias generator; the figures are schematic.

## Mirror-only pump missed the matching at ss

- We first planned a pump of plain mirrors: an NMOS sink and a PMOS source, each mirrored from the bias, each behind one switch.
- DC sweeps of single ASAP7 devices (tt deck, 25 C) show the drain current moving about 3.5 to 5% for each 0.15 V of drain voltage, whatever the length (20 to 200 nm) or threshold flavour. Over VFINE = VBIAS ± 0.15 V the sink and the source move in opposite directions, so up and down part by 9 to 10% at tt. At ss (0.665 V) the source has only 0.165 V at VFINE 0.5 V and the gap passes 13%.
- Fix: a replica sink and source at a quarter of the size, and a small NMOS-input amplifier that holds the replica drain at VFINE by moving the source gate. The source then follows the sink at every VFINE. The worst mismatch is now a few percent at every corner (bench pump, DC sweeps).

## Shared VBIAS and sink gate moved the bias currents

- The first bias generator used one resistor and diode for both VBIAS and the gate of the four sinks.
- The pump's Rp returns to VBIAS, so the pump's average current flowed into the sink gate. In the bench pump run pump_div_leads (tt), a long first pulse pulled VBIAS down by 20 mV. The sink currents, and so Icp, fell by about 15% and took tens of ns to recover, and the ±50 ps check gave -0.42 uA against +0.06 uA instead of a symmetric pair.
- Fix: VBIAS has its own resistor and diode branch with 100 pF of decoupling, and the sinks take their gate from the reference branch. Below about 0.5 MHz the VBIAS source resistance (about 3 kOhm) still adds to Rp, so the loop model should carry it.

## Smaller points met on the way

- slvt pump switches leaked about 0.14 uA at ss (125 C), which is a static phase offset of about 17 ps. rvt switches cut this to about 10 nA.
- Each switch puts its idle drain charge into VFINE when it closes. With a 20-fin source and a 16-fin PMOS switch the net was +61 nA at zero phase error at ss (about 7.5 ps). Sizing the two switches against each other brought it to about 2 ps.
- A series PMOS with only 4 fins in the bias head dropped 30 to 40 mV that does not scale with rscale, and spoiled how well Icp·Rp holds over rscale. It now has 16 fins.
