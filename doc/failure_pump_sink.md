# Pump sink short of its 10 uA

With the threshold-over-resistor reference in bias_gen, the pump's current came out about 12% low at the typical corner, so Icp times Rp fell short of the 0.15 V that the loop's bandwidth and the pump trims were set for.

## Cause

Every NMOS sink copies the degenerated diode Nnd, which takes its current from the PMOS copy Npn. At tt that copy delivers 8.8 uA into the diode, not 10 (an operating point of bias_gen at tt before the change, not a bench figure), so a sink with the diode's own 10k resistor runs short as well. Why Npn runs 12% below the other copies of the same line has not been traced.

## Fix

The pump's sink Rn0 is 7.5k instead of 10k, which brings it back to 10 uA at tt. The other sinks keep 10k, since the regulator and the DAC take their share as a ratio that the calibration absorbs.

Bench pump at tt after the change (signoff sim, schematic): up and down currents 40.6 and 39.9 uA at mid-window, Icp times Rp 0.151 V, mismatch 3.9%.

## Left open

The fix trims one sink for the diode's shortfall at tt; it does not remove or explain the shortfall, so the pump current still follows Npn's drain-voltage error over the corners. Bench pump's trim 1 spread (3.9 to 4.7% mismatch) is in the plan rows of the pending list.
