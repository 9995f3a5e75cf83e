# DAC window lost to mismatch and supply

The first bias generator made every current as (VDD less a diode) over a resistor, and the first DAC set VREF as a weak-inversion current times a resistor: a 2264-fin pedestal and 16-fin units at about 25 nA a fin. With 10 mV rms of threshold on every device of bias_gen, dac9 and regulator at tt (20 seeds), VREG at code 0 spread 0.23 to 0.70 V (151 mV rms); one block at a time dac9 gave 197 mV rms and bias_gen 116. A supply fall from 0.735 to 0.665 V lowered VREG by about 55 mV at a fixed code.

## Cause

- In weak inversion 10 mV of threshold is 25 to 35% of a current, and the window's position rested on one device's current.
- The reference current followed VDD, so VREF did too.

## Fix

- bias_gen: a threshold-over-resistor reference (lvt sense device at 2.5 uA a fin, near its zero temperature coefficient) with a second gain stage instead of a follower, so the sense gate needs no stacked headroom at ss. Copies carry 0.15 V across their source resistors. VBIAS comes from a shunt loop of the same kind at a fixed current.
- dac9: VREF is a conductance-weighted mean of a reference REF and VSS through a resistor ladder (31 thermometer units and a 4-bit R-2R section, each switched by a kit inverter on the REF rail). Position and span are ratios of resistors times REF. REF is the Vgs of one sram device at 5 uA a fin (about 0.53 V), held by a shunt loop; it is the largest Vgs that leaves the loop's output device headroom at ss, since VREF is 0.58 to 0.71 of it.

## Result

The mismatch figures are from a 20-seed run of bench dac's operating points at codes 0 and 511, 10 mV rms delvtrand on every transistor of bias_gen and dac9 (the kit inverters of the ladder not included), schematic:

| | tt | ss | ff |
|---|---|---|---|
| VREF sigma at code 0 | 7.3 mV | 8.6 mV | 7.0 mV |
| VREF sigma at code 511 | 8.9 mV | 10.6 mV | 8.5 mV |
| span, least and most of 20 seeds | 61.7 to 68.5 mV | 61.3 to 69.8 mV | 61.6 to 67.6 mV |

The span holds within -8% and +6% of its mean. The position misses its budget of about 6 mV: about 6 mV of it is REF's own sense device, which no ratio downstream can remove, and the rest is the 5 uA that sets REF's current, through the sram device's slope of about 90 mV for each factor of e. The tt figure is after the third attempt (the ss and ff figures are from the second, with 0.1 V across the copies' source resistors):

| Attempt | Change | Code-0 sigma at tt |
|---|---|---|
| 1 | DAC sense current through a bias_gen sink and a PMOS mirror in dac9 | 8.5 mV |
| 2 | bias_gen sources the sense current directly: one mirror fewer | 7.5 mV |
| 3 | 0.15 V instead of 0.1 V across every copy's source resistor | 7.3 mV |

## Loop stability

The cold-start fault that stood open here (VBIAS at 0.368 V instead of 0.346 V after 2 us) was the reference loop in a limit cycle; the design note on the bias loops has its cause, fix and figures.
