# A walk's midpoint lost its top bits when the fraction grew

## Cause

- The code grew from 16 bits (7 of fraction) to 19 (10 of fraction). The sequencer's midpoint of two turns, the 20-bit sum of two codes, was still taken as bits [16:1], which drops the integer's top bits.
- The first model cold start at ss (187.5 MHz) loaded code 4 after a 1-LSB walk near code 190, walked to code 0, railed, searched the band again and did not lock within 6 µs. The Icarus tests of the sequencer had not been widened yet.

## Fix

- The midpoints take bits [19:1]. The sequencer's testbench checks each walk's midpoint in the 19-bit code against hand-worked values, and the integrator's testbench every gear's step and the sigma-delta's mean on the 10-bit fraction.
