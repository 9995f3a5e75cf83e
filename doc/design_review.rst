Design review
=============

The plan was read before any circuit work by reviewers who had no part in it. Each finding
below is a case that fails on the plan as first written, worked by hand from the specification
and the plan's own numbers. The plan carries every fix. The last column names the run that shows
the fix working, or says that run does not exist yet; such runs are listed in ``signoff/pending``.

A second reading of the revised plan found four more cases (S1 to S4). Nothing was simulated
for them before they were entered here.

Serious
-------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the top of the VREG window at ss the pass device has 60 mV across it and sits near
       triode, so 40 to 80% of a 100 MHz supply ripple reaches VREG. At about 6 GHz/V of ring
       gain that is 9 to 19 ps pp of supply jitter against 4 ps.
     - serious
     - The regulator rejects at least 24 dB at 100 MHz at every corner and every VREG of the
       window. Hundreds of pF of decap on VREG, dominant pole at VREG, phase margin at least 60°.
     - bench ``regulator`` prints the rejection at both ends of the window (at least 30.9 dB at
       every corner); bench ``supply`` (row supply_jitter) pending. The ring's measured Kreg is
       11.3 to 12.3 GHz/V, twice the plan's, so the rejection needed is about 6 dB more
   * - R2
     - An integer DAC code stepped 1/16 LSB a cycle puts the integral zero near 6 MHz and peaks
       the loop by 2.6 to 8 dB; one LSB also leaves 5.6 ps of phase wander.
     - serious
     - Seven fractional bits (1/128 LSB a cycle in tracking) and a first-order sigma-delta on
       the fraction into the DAC LSB, filtered by the regulator.
     - RTL ``integrator`` and its Icarus bench (mean DAC code equals the fraction); rows
       bandwidth_low, bandwidth_high and peaking on the model pending
   * - R3
     - In a noiseless run the bang-bang bit follows the integral limit cycle and changes sign only
       4 to 15 times in 128 cycles, so a rule of 16 never sets LOCK.
     - serious
     - Lock on no slip, integer code within ±2 LSB and at least two sign changes over 128 cycles.
       Loss of lock on a slip, a rail or 1024 equal bits.
     - lock detector not built yet (pending)
   * - R4
     - Band search at code 256 alone ends on a band that cannot reach the target for about 29%
       of references (a 271.9 MHz reference lands on a band topping out at 4.30 GHz).
     - serious
     - Count DIV8 (1.6% a count), then count the chosen band at its end code on the side the
       search leaned to and step one band if short. CAL_FAIL when band 0 or 7 fails, or when the
       code sits at a rail for 64 cycles.
     - band search not built yet (pending); the rail flag is in the RTL ``integrator`` bench
   * - R5
     - With VREF equal to VREG, the DAC's sources have 60 mV at the ss window top, VREF tops out
       near 0.56 V, and gaps open between bands.
     - serious
     - The error amplifier compares VREF with a 2/3 tap of VREG, so VREF stays at least 0.2 V
       below VDD.
     - bench ``dac`` (VREF at code 511 at ss) and bench ``blocks`` (VREG at codes 0 and 511);
       row range_high met, band_overlap missed at ss (pending)
   * - R6
     - The crossover Kf·Icp·Rp/(2π·16) was budgeted as the bandwidth, but the -3 dB point lies
       1.2 to 1.5 times higher, giving up to 21 MHz.
     - serious
     - Bandwidth is the -3 dB point of the jitter transfer, held to 5.5 to 13.5 MHz. Crossover
       6.5 MHz, ripple pole 40 MHz, Icp set by a resistor of Rp's kind.
     - bench ``pump`` prints Icp·Rp at each corner; model rows pending
   * - R7
     - With 10 mV per device each edge moves 0.8 to 1 ps, so the worst of 20 seeds misses ±4° at
       4.5 GHz.
     - serious
     - slvt devices, a 1:2:1 average of neighbouring ring nodes at each quadrature buffer, no
       device split to shrink its drawn mismatch.
     - bench ``quadrature`` with 20 seeds pending; bench ``buffer`` gives the spacing without
       mismatch
   * - R8
     - The top band reaches only about 3.9 GHz at ss and the bottom band sits near 3.4 GHz at ff
       if the plan is set from tt.
     - serious
     - The band plan is set from the ss and ff benches: top band at least 4.95 GHz at ss, bottom
       band at most 2.7 GHz at ff.
     - bench ``blocks`` at every corner through DAC and regulator: rows range_low and
       range_high met
   * - R9
     - A binary band bank gives steps shrinking from 13.5% to 7.5%, so either the top pair
       overlaps only 9% or the range misses 3.0 GHz.
     - serious
     - BAND[2:0] is decoded to seven thermometer capacitors sized by the band ratio.
     - bench ``blocks`` (overlap_pct): met at tt and ff, 3.2% at ss against 10% (pending), schematic
   * - R10
     - After band search the integral path can start 7.5% off; the static phase error then passes
       half a period, the bang-bang bit reads the wrong sign and the code runs away.
     - serious
     - A coarse search of the DAC's top four bits by count follows band search.
     - sequencer not built yet (pending)
   * - R11
     - 400 cycles at a 1 ps step on about 300 BSIM-CMG devices may take 40 to 70 minutes a
       corner, and the fallback's ten cycles from lock hold no step for the model comparison.
     - serious
     - Time a ring run and a 20-cycle loop first. The loop runs 200 cycles with a phase step of a
       tenth of the reference period.
     - measured cost in the README (about 17 ms a point for the whole transistor loop, so 200
       cycles would take about two hours a corner); bench ``loop`` uses the specification's two
       runs, both from a tenth-period phase error

Minor
-----

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - m1
     - The plan did not say which way UP drives VFINE, though raising VFINE lowers the frequency.
     - minor
     - UP pulls VFINE down.
     - bench ``pump`` (sign of the pump current against the phase); a swapped-pump fault pending
   * - m2
     - A 55 ps buffer delay grows 1.5 times at ss, about 1.7 ps pp of supply jitter.
     - minor
     - Buffer delay under 40 ps at ss.
     - bench ``buffer`` at ss
   * - m3
     - The DAC's sources put about 30 nV/√Hz on VREF, 1.5 to 2.3 ps of jitter against 0.8 ps.
     - minor
     - VREF is filtered; the DAC's .noise enters the estimate.
     - bench ``noise`` pending
   * - m4
     - 30 dB of VBIAS rejection at 5 GHz/V gives 0.63 ps pp against 0.5 ps.
     - minor
     - At least 36 dB.
     - bench ``pump`` prints the VBIAS rejection at 100 MHz
   * - m5
     - Random jitter was budgeted at the nominal bandwidth; at the lowest, ring and regulator
       terms grow 1.4 to 1.9 times.
     - minor
     - The estimate uses the corner's lowest bandwidth; budget 2.2 ps rms.
     - bench ``noise`` pending

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - About 20 mV rms of offset in the error amplifier becomes 30 mV at VREG through the 2/3
       tap, 6% of frequency rms. At -1.5 sigma the top code at ss falls below 4.5 GHz, and the
       range rows, run without mismatch, would not show it.
     - serious
     - The range bench runs over fixed mismatch seeds with bias, DAC and regulator included; the
       band plan is widened or the pedestal trimmed until the worst seed covers 3.0 to 4.5 GHz.
     - range bench with seeds not built yet (pending)
   * - S2
     - VREF follows the supply through a plain resistor-and-diode bias. A drop from 0.735 to
       0.665 V after lock moves VREG by about 55 mV, 11% of frequency, and the DAC rails.
     - serious
     - A supply-independent bias for VREF; band overlap at least twice the drift left over supply
       and temperature; band search requires that reserve at both end codes.
     - open (pending): needs the bias change and a supply-step run
   * - S3
     - Nothing could switch the pump off, so the proportional loop pulls the ring while the band
       and DAC searches count, and the searches cannot rank bands.
     - serious
     - The charge pump has an enable (PUMP_EN) that holds both switches off with VFINE at
       VBIAS. The sequencer drives it.
     - bench ``pump`` checks VFINE with the pump disabled (within 0.32 mV of VBIAS at every
       corner). The enable cuts the pump's two current sources rather than holding its switches
       off, which serves the same end with no extra device. The loop runs keep the pump off until
       the detector has been reset. The sequencer is not built yet
   * - S4
     - The model-agreement figure, as an RMS difference over 40 cycles divided by the step,
       passes a model with half or twice the bandwidth (16% and 11%).
     - serious
     - Divide the RMS difference by the RMS of the transistor trajectory over the same 40
       cycles; the two cases then give about 58% and 41%.
     - model comparison not built yet (pending); the rule stands in the loop bench's description
