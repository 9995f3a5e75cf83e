# Broken-loop decks of bench dac without an operating point at ff

Bench dac measures the margins of the VBIAS and DAC loops with the loop broken at one gate and an AC source in the break. At ff the VBIAS loop's deck found no operating point: dynamic and true gmin stepping and source stepping all failed, and the bench stopped.

## Cause

With the loop broken, the loop no longer holds the high-impedance nodes behind the break, and the solver must find them from the devices' small currents alone. The closed-loop decks do not meet it. Which node failed to settle was not recorded.

## Fix

The broken-loop decks only (not the closed-loop or transient decks) set `.option rshunt=1e12`: 1 Tohm from every node to ground, under 1 pA at the rails, far below the microamps of the loop currents. The operating point then converges at every corner, and the margins are read as before.

Not tried: nodesets from the closed-loop operating point, which would also seed the solver without a shunt.
