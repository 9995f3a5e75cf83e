# Quadrature spacing over mismatch

Bench quadrature runs the ring and the quadrature buffer at 4.5 GHz into the serializer load and the first divider stage, with 10 mV rms of threshold offset on every device of both, over seeds 1 to 20. VREG comes from a source behind the regulator's 5 ohm at the point where the nominal ring runs at 4.5 GHz in the band that the controller chooses, and VFINE rests at VBIAS. The specification asks for 90 ± 4 degrees at every seed. Over 20 seeds and four spacings the worst lies near 2.6 sigma, so we aim at 1.25 degrees rms a spacing.

The row is still missed. The buffer was redesigned and the ring was not. Every figure below is from the schematic at tt unless a corner is named.

## What we ran

- Bench quadrature on the cells of commit 10c51f0, before this change, and on each attempt in a clone of it, at tt. The clones' run folders were not kept.
- One device at a time at +10 mV, the eight mean spacings read against the nominal run (the sensitivity runs below), for the cells before the change and for the adopted buffer.
- Bench ring at tt for the ring attempts, since range, Kf, Kreg and power must hold.

Before the change, with the band whose window middle runs nearest 4.5 GHz (band 5, VREG 0.4806 V), the spacings spread from 80.2 to 98.9 degrees, 3.34 degrees rms, with 15 of 20 seeds outside 90 ± 4. The duty cycle read 54.9% without mismatch and 51.9 to 58.4% over the seeds.

## Cause

The one-device runs add up to 3.06 degrees rms, close to the seeds' 3.34.

| Devices | Share of the spacing, rms |
|---|---|
| ring drivers, PMOS | 1.77 deg |
| ring drivers, NMOS | 1.56 deg |
| buffer averaging stage, centre inputs | 0.97 deg NMOS, 0.77 deg PMOS |
| ring cross-coupled pair | 0.74 deg PMOS, 0.50 deg NMOS |
| buffer averaging stage, neighbour inputs | 0.40 to 0.58 deg each kind |
| buffer middle and output stages | 0.32 to 0.43 deg each kind |
| fine-tune devices, band switches | 0.38 deg, under 0.01 deg |

- One driver at 10 mV moves one spacing by about 1.3 degrees, about 3% of its inverter's delay. A device's offset shifts its switching point against the input's slope, so the shift does not shrink with the device's size.
- The old buffer's first stage took the ring's 0 to VREG swing on gates powered from VDD, with rvt PMOS devices left weakly on. Its edges were slow and its trip point sat low, which gave the 55% duty cycle and most of the buffer's share.

## Attempts

Ring stage (buffer as before, bench quadrature at tt):

| Attempt | Change | rms a spacing | Range and cost (bench ring, tt) |
|---|---|---|---|
| 1 | cross-coupled pair at a third and at a half of the driver in place of three quarters | 3.49 and 3.39 deg | half: 1.40 to 8.00 GHz, 49.7% overlap |
| 2 | a feed-forward driver on every node from one stage earlier, beside a smaller main driver | 3.31 deg, duty 58% | 1.19 to 9.90 GHz, 36.7% overlap, Kreg 19.9 GHz/V |
| 3 | 600 ohm between each driver and its node, cross-coupled pair at 14 fins | 2.70 deg | 0.97 to 5.64 GHz, 29.6% overlap, Kreg 11.3 GHz/V, 0.29 mW |

- The pair does not amplify the driver's offset, so its share of the driver is not the lever.
- The feed-forward paths averaged less than the square root of two we expected, because the stages that feed the buffer's centre inputs weigh most, and the slower node edges raised the buffer's share.
- The series resistor cuts the drivers' share by about a third at 600 ohm, but the top band falls by 29%, which the range at ss cannot spare. We kept the ring as it was.
- At equal cells the ring's share falls by about 18% between VREG 0.48 and 0.54 V (more overdrive), so where 4.5 GHz sits in its band matters as much as these changes.

Quadrature buffer (ring as before, band 5 near mid-window, bench quadrature at tt):

| Attempt | Change | rms a spacing | Least and greatest | Seeds outside |
|---|---|---|---|---|
| 4 | ring nodes averaged 1:2:1 on capacitors (1, 2 and 1 fF) into an inverter held at its own trip point by 60 kohm, then two inverters | 1.86 deg | 83.8 to 94.9 deg | 6 |
| 5 | as 4 with a 1-fin first stage and 2, 4 and 2 fF | 2.00 deg | 83.4 to 95.4 deg | 7 |
| 6 | as 4 with equal weights | 1.93 deg | 83.1 to 95.2 deg | 6 |
| 7 | as 4 with weak inverter pairs between complementary first stages, 1:3:1, a 4-fin first stage and 1.6, 4.8 and 1.6 fF | 1.65 deg | 85.0 to 93.7 deg | 1 |
| 8 | as 7 with 30 kohm, so the bias settles within the bench's start-up at ss | 1.67 deg | 85.0 to 94.0 deg | 2 |

- Capacitors carry no threshold offset, and the resistor holds each first stage at its own trip point, so that stage's offset no longer moves the crossing and the duty cycle falls to 49 to 51% over the seeds. The buffer's share fell from about 1.7 to 1.2 degrees and, since the centre node now sets most of each output, the ring's from 2.55 to 1.48 degrees.
- At 60 kohm the bias had not settled 2 ns after the start at ss (the spacings moved by 0.26 degrees over six turns). At 30 kohm the corner lies near 0.4 GHz, far below the 3 GHz at which the outputs are used, and the bench starts those nodes near their trip point.
- The self-biased stages would draw current whenever the ring stopped. A footer on VREG, shared by the four so its offset moves them alike, cuts the buffer to 4.2 uA with the loop off (bench buffer at ss), and 0.45 mA flows only with VREG up and the ring stopped.

## Where it stands

A larger attempt 8 (6-fin first stage, 2.4, 7.2 and 2.4 fF, 20 kohm) gave 1.84 degrees against 1.88 in the controller's band at tt, not worth the heavier ring load. We adopted attempt 8. In the band that the controller chooses (the lowest band faster than 4.5 GHz at code 256), 4.5 GHz falls in band 6 near the bottom of the window at tt (VREG 0.448 V), where the ring has the least overdrive. The figures there, from bench quadrature on the adopted cells in the clean-clone `.ci/run` of commit 0ecaace (schematic):

| Corner | Band, VREG | Least and greatest | rms a spacing | Seeds outside | Duty over the seeds |
|---|---|---|---|---|---|
| tt | 6, 0.448 V | 84.3 to 94.6 deg | 1.88 deg | 5 | 48.7 to 51.1% |
| ss | 6, 0.530 V | 85.2 to 93.8 deg | 1.68 deg | 4 | 48.1 to 50.6% |
| ff | 4, 0.455 V | 84.5 to 94.6 deg | 1.76 deg | 4 | 49.2 to 51.2% |

To reach 1.25 degrees, the ring's share must fall by about a third and the buffer's by about a third again. The levers left are a band plan that puts 4.5 GHz in the upper part of a band at every corner, and an R.C share of the ring's delay with widths and band capacitors rescaled to win back the top band. Both move the band plan, so bench ring, blocks and window run again on them.
