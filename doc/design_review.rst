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
     - bench ``regulator`` prints the rejection at both ends of the window (G2 below: at least
       35.2 dB at every corner); bench ``supply`` (row supply_jitter) pending
   * - R2
     - An integer DAC code stepped 1/16 LSB a cycle puts the integral zero near 6 MHz and peaks
       the loop by 2.6 to 8 dB; one LSB also leaves 5.6 ps of phase wander.
     - serious
     - Seven fractional bits (1/128 LSB a cycle in tracking) and a first-order sigma-delta on
       the fraction into the DAC LSB, filtered by the regulator.
     - RTL ``integrator`` and its Icarus bench (mean DAC code equals the fraction); rows
       bandwidth_low, bandwidth_high and peaking met at every corner (model)
   * - R3
     - In a noiseless run the bang-bang bit follows the integral limit cycle and changes sign only
       4 to 15 times in 128 cycles, so a rule of 16 never sets LOCK.
     - serious
     - Lock on no slip, integer code within ±2 LSB and at least two sign changes over 128 cycles.
       Loss of lock on a slip, a rail or 1024 equal bits.
     - RTL ``lock_detect`` and its Icarus bench; bench ``logic`` lock cases around the model
   * - R4
     - Band search at code 256 alone ends on a band that cannot reach the target for about 29%
       of references (a 271.9 MHz reference lands on a band topping out at 4.30 GHz).
     - serious
     - Count DIV8 (1.6% a count), then count the chosen band at its end code on the side the
       search leaned to and step one band if short. CAL_FAIL when band 0 or 7 fails, or when the
       code sits at a rail for 64 cycles.
     - RTL ``band_search`` bench; bench ``logic``: references of 187.5, 250, 281.25 and 271.9 MHz
       lock, and references above and below every band end in CAL_FAIL
   * - R5
     - With VREF equal to VREG, the DAC's sources have 60 mV at the ss window top, VREF tops out
       near 0.56 V, and gaps open between bands.
     - serious
     - The error amplifier compares VREF with a 2/3 tap of VREG, so VREF stays at least 0.2 V
       below VDD.
     - bench ``dac`` (VREF at code 511 at ss) and bench ``blocks`` (VREG at codes 0 and 511);
       rows range_high and band_overlap met at every corner
   * - R6
     - The crossover Kf·Icp·Rp/(2π·16) was budgeted as the bandwidth, but the -3 dB point lies
       1.2 to 1.5 times higher, giving up to 21 MHz.
     - serious
     - Bandwidth is the -3 dB point of the jitter transfer, held to 5.5 to 13.5 MHz. Crossover
       6.5 MHz, ripple pole 40 MHz, Icp set by a resistor of Rp's kind.
     - bench ``pump`` prints Icp·Rp at each corner; rows bandwidth_low, bandwidth_high and
       peaking met at every corner (model, 6.02 to 14.26 MHz)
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
     - bench ``blocks`` (overlap_pct): 31.2%, 13.7% and 40.6% at tt, ss and ff, schematic
   * - R10
     - After band search the integral path can start 7.5% off; the static phase error then passes
       half a period, the bang-bang bit reads the wrong sign and the code runs away.
     - serious
     - A coarse search of the DAC's top four bits by count follows band search.
     - RTL ``sequencer`` bench; row lock_time met at every corner (model)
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
     - bench ``pump`` (sign of the pump current against the phase); the circuit fault of the
       configuration triples Rp instead, and bench blocks catches it on row bandwidth_high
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
     - bench ``window`` (F1 below): range held at the worst seed, overlap missed (pending)
   * - S2
     - VREF follows the supply through a plain resistor-and-diode bias. A drop from 0.735 to
       0.665 V after lock moves VREG by about 55 mV, 11% of frequency, and the DAC rails.
     - serious
     - A supply-independent bias for VREF; band overlap at least twice the drift left over supply
       and temperature; band search requires that reserve at both end codes.
     - bench ``dac`` supply moves and row supply_ramp_lock (F2 below)
   * - S3
     - Nothing could switch the pump off, so the proportional loop pulls the ring while the band
       and DAC searches count, and the searches cannot rank bands.
     - serious
     - The charge pump has an enable (PUMP_EN) that holds both switches off with VFINE at
       VBIAS. The sequencer drives it.
     - bench ``pump`` checks VFINE with the pump disabled (within 0.32 mV of VBIAS at every
       corner). The enable cuts the pump's two current sources rather than holding its switches
       off, which serves the same end with no extra device. The loop runs keep the pump off until
       the detector has been reset. The sequencer holds PUMP_EN low until the coarse search ends
   * - S4
     - The model-agreement figure, as an RMS difference over 40 cycles divided by the step,
       passes a model with half or twice the bandwidth (16% and 11%).
     - serious
     - Divide the RMS difference by the RMS of the transistor trajectory over the same 40
       cycles; the two cases then give about 58% and 41%.
     - ``model_error_pct`` and its tests; row model_agreement measured in bench ``loop`` (F7 below)

Review of the first loop on transistors
---------------------------------------

The first loop, every block on transistors and lock met at tt, was read again as a design review:
netlists, bench scripts, run folders of a clean-clone run, and short runs with 10 mV rms of
threshold on every device of the named blocks over fixed seeds (F1 to F10). A second reading of
the revised plan worked cases by hand (G1 to G6). The last rows (H1 to H6) are faults that the
runs of the revision found. Figures are schematic unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The DAC's sources, its pedestal and bias_gen's mirrors ran in weak inversion, so with
       bias_gen, dac9 and regulator mismatched VREG at code 0 spread 0.23 to 0.70 V (151 mV rms)
       and 4 seeds of 20 had no window at all.
     - serious
     - bias_gen takes a threshold-over-resistor reference with degenerated copies; dac9 is a
       resistor ladder on a held reference, so position and span are ratios; the regulator biases
       itself by a constant-gm cell.
     - bench ``window`` (20 seeds at every corner): window sigma 26 mV at tt, every seed has a
       window, fmin and fmax met at the worst seed; overlap at the worst seed missed (-5.8% at tt,
       -48.5% at ss, 8.9% at ff; pending, three design attempts in the note on the window offset)
   * - F2
     - VREF followed VDD, so a drop from 0.735 to 0.665 V after lock moved VREG by about 55 mV and
       railed the code.
     - serious
     - The DAC's current no longer follows VDD; band search keeps a reserve of two counts at both
       end codes.
     - bench ``dac`` at tt on the cells of fd5dbbd: VREG moves at most 1.4 mV at a fixed code over the
       supply range (ss and ff not rerun on those cells); row supply_ramp_lock met at every corner
       (model, clean-clone run of 7cb6e88, code moves 8, 20 and 5 LSB)
   * - F3
     - At ss the regulator's pass device was in dropout at the window top (45 kHz of bandwidth,
       overlap 3.2%), with 400 fins and 800 pF for a ring that drew 0.1 to 0.2 mA.
     - serious
     - Pass device of 500 fins for the scaled ring's current, an in-cell constant-gm bias, a
       load-tracking replica, 1.3 nF of decap (about 0.065 mm² at 20 fF/µm²).
     - bench ``regulator``: phase margin at least 79.8° and rejection at least 35.2 dB at every
       point; bandwidth 7.3 to 9.8 MHz at tt, 2.2 to 4.9 at ss and 12.9 to 17.1 at ff against 4 to
       10 (pending); row band_overlap met at every corner (13.7% at ss)
   * - F4
     - The transistor run started from an operating point with the ring as a resistor, so VREG
       moved as the ring started and the run showed a supply transient, not the loop.
     - serious
     - The run starts by .ic from one instant of the ring bench's running waveform at the
       preset point, the slow part from an operating point with the ring's mean current.
     - bench ``loop``, transistor run: 385, 59 and 8 ps at cycles 0, 10 and 20 at tt, VREG drift
       0.06 mV over 20 cycles; every corner meets its count and correction checks
   * - F5
     - The loop bench chose the pump trim from the corner's fitted Kf, which the chip cannot know.
     - serious
     - One band-to-trim table in the RTL (``regs``), read by the loop bench and used by the model.
     - rows bandwidth_low, bandwidth_high and peaking met at every corner with that table (model)
   * - F6
     - Bench divider tested 6 to 7 GHz, below 1.1 times the ring's top.
     - minor
     - The bench tests the ring's lowest frequency and 1.1 times its highest at each corner.
     - bench ``divider``: divides right from 1.41 to 9.43 GHz (tt), 0.98 to 7.24 (ss), 2.09 to
       11.92 (ff)
   * - F7
     - The model-agreement figure, divided by the step, passed a model of half or twice the
       bandwidth.
     - serious
     - Divide by the RMS of the transistor trajectory over the same cycles.
     - ``model_error_pct`` and its tests (half and twice the bandwidth score 56% and 43%); bench
       ``loop``: 3.3% at tt, 33.6% at ss, 17.1% at ff (row model_agreement pending at ss; design
       note on the model at ss)
   * - F8
     - Ring stages and buffer give about 2.2° rms a spacing at 4.5 GHz under mismatch, outside
       90 ± 4° in 5 seeds of 20.
     - serious
     - Fewer devices in each edge's path and more overdrive, or averaging across more nodes.
     - bench ``quadrature``; see K3
   * - F9
     - The loop's lock verdict accepted a proportional-path equilibrium while the integrator
       still slewed, and the ss preset landed 1.7% fast.
     - serious
     - The settling run runs the controller's own approach, gears and lock detector, and needs
       the chip's LOCK flag; the preset code comes from operating points around the target.
     - bench ``loop``: presets within 0.05% at every corner; the settling run raises LOCK at cycle
       258 and holds it at every corner (rows lock_typical and lock_corners), after the sampler's hold
       devices (design notes on the loop time step and the half-decided sampler)
   * - F10
     - The ring drew 0.088 mW at 4 GHz at tt, which leaves about 3 ps rms of jitter from the ring
       alone.
     - serious
     - Widths and capacitors scaled together.
     - bench ``ring`` (commit f86b1c6, schematic): 0.363 mW at 4 GHz at tt in band 5, under the plan's 0.4 (pending
       ``plan_ring_power_4ghz``); bench ``noise`` not built yet (pending)
   * - G1
     - The regulator's offset spreads the window's top by about 75 mV over 20 seeds, more than
       the top band's room at ss.
     - serious
     - The band plan is set from the extreme seeds: top band at least 4.95 GHz at ss at 0.516 V,
       bottom band at most 2.7 GHz at ff at 0.504 V.
     - bench ``ring``: 5.82 GHz and 2.50 GHz; bench ``window`` as for F1
   * - G2
     - 24 dB of regulator rejection was set at 6 GHz/V; at the measured 12 to 15 GHz/V it leaves
       about 3 ps pp from the regulator path.
     - serious
     - At least 33 dB at 100 MHz at every corner, window end and the worst seed's top.
     - bench ``regulator``: at least 41.6, 35.2 and 38.7 dB (tt, ss, ff); row supply_jitter
       pending
   * - G3
     - VBIAS's 100 pF through 36 kΩ took about 3 µs to settle, so band and code were chosen on a
       moving ring.
     - serious
     - VBIAS from a loop of its own; the start slot set from a cold-start bench.
     - bench ``start``: VBIAS within 5 mV in 0.23, 0.43 and 0.12 µs (row cold_start_bias met);
       row lock_time met at every corner (model)
   * - G4
     - LOCK cannot rise within 200 settling cycles, and a 0.2% preset error scored as model error.
     - serious
     - The settling run lasts as long as the preset sequence can take plus 32 cycles; the model
       starts from the transistor run's measured offset and phase error.
     - bench ``loop`` (527 cycles, from the controller's parameters, with a test); the test in
       which a 0.2% offset scores 2.5%
   * - G5
     - A pre-run until the regulator settles, or 20 seeds on transistors, would take 13 to 85
       minutes a corner.
     - minor
     - .ic start from the ring bench; seeds from operating points against a frequency table,
       the worst confirmed on transistors.
     - bench times in the README
   * - G6
     - The end-code check at 1.6% a count leaves too little reserve against drift after lock.
     - serious
     - The end-code check counts 64 cycles; the band kept needs a reserve at both end codes.
     - bench ``logic`` case at 271.9 MHz, a band boundary; row supply_ramp_lock
   * - H1
     - The controller's gear of 1 LSB a cycle ran 25 to 50 LSB past the target, because a code
       step reaches VREG only after the DAC filter and the regulator (model, no lock within 6 µs).
     - serious
     - An approach by the bang-bang bit, one step a settle slot (32 down to 1 LSB), then the
       1/8 and 1/128 gears; lock detection in the last gear.
     - row lock_time met at every corner (4.66 µs, model); bench ``logic``
   * - H2
     - bias_gen's reference loop ran in a 150 ns limit cycle through a positive inner loop, and
       VBIAS settled 22 mV off after a cold start.
     - serious
     - Dominant pole moved to the first stage, first stages held low at EN low, a zero in the
       DAC's reference loop.
     - bench ``dac``: loop margins of at least 75.8° at every corner; bench ``start``
   * - H3
     - Kf grows about as the square of the band's frequency, so the pump's 2:1 trim left 3.0 GHz
       at ff at 3.9 MHz of bandwidth.
     - serious
     - The trim's top step doubles the nominal current, and the table gives the slow bands the
       most.
     - rows bandwidth_low and bandwidth_high met at every corner (6.02 to 14.26 MHz, model);
       pump mismatch at trims 2 and 3 at ss over 10% (pending)
   * - H4
     - The calibration sequence took about 890 of the 937 cycles that fit 5 µs at 187.5 MHz.
     - serious
     - A coarse search of three bits, settle slots of 28 cycles after small steps, a vote of the
       slot's last four bits.
     - row lock_time met at every corner (model)
   * - H5
     - A missing reference edge left LOCK high: the loop takes the lost cycle back inside one
       32-cycle slip window, which then counts exactly 64.
     - serious
     - A REF watchdog counts DIV8 falling edges between REF marks and flags three or more as a
       slip.
     - bench ``logic`` case missing_edge: LOCK drops 0.045 µs after the edge and returns 0.683 µs
       later; ``tests/rtl/ref_watchdog_tb.sv``
   * - H6
     - A divided edge a few ps after the reference edge leaves the sense amplifier half decided
       for nanoseconds, and at ss BB near mid-rail when the controller reads it; the loop's
       settling runs stop there.
     - serious
     - Hold devices on a delayed REF give both sides a path to the tail after the aperture.
     - bench ``sampler``: offset -0.04, 0.27 and -0.02 ps (tt, ss, ff), no hysteresis (design note
       on the half-decided sampler); bench ``loop``'s settling runs (design note on the loop time step)

Third review: the self-calibrating loop
---------------------------------------

The loop that calibrates itself from reset was read again as a design review: netlists, benches,
the pending list and the run folders of a clean-clone ``signoff run``. The cost work closed J1, J7,
J9, J15 and J17, the fits' tests J8, and the controller's rework J4, J6, J11 to J13, J16 and j3.
The other rows have no run yet: each names the ``signoff/pending`` row that holds it. Figures are schematic unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1
     - The clean-clone ``.ci/run`` took 5,958 s against CI's limit of 7,200 s: bench loop 59 to 79
       minutes a corner, bench blocks 22 to 24, and the faults rerun blocks at every corner.
     - serious
     - The transistor run is twelve cycles from lock, the step after the second (20 before). Its
       probe stops at 9 ns (14 before), since the divider starts from its own operating point and
       its first edge counts. The settling run, the transistor run and the model's block runs go
       side by side. Bench blocks runs its block and model runs on three workers.
     - clean-clone ``.ci/run`` of commit 03a6343: 1,767 s; bench loop 22 to 24 minutes a corner,
       bench blocks under 7 (README, simulator cost)
   * - J7
     - VFINE in benches blocks and pump was loaded by 1 fF, not by the ring's eight fine-tune gates.
     - minor
     - A ramp on VFINE in a ring run measures the gates, 4.98, 4.34 and 5.87 fF (tt, ss, ff; bench
       pump). Benches pump and blocks load VFINE with it. The review's estimate of about 0.15 pF
       came from a comment of 1 fF a fin; the gates measure about 0.03 fF a fin, so Cr's fit moves
       only from 1.062 to 1.067 pF and the bandwidth at tt from 8.28 to 8.61 MHz to 8.29 to
       8.72 MHz (bench blocks, model).
     - bench ``pump`` figure ``vfine_ring_load_ff``; bench ``blocks`` figure ``vfine_ring_load_ff``
   * - J8
     - The fits that feed the model had no tests.
     - minor
     - The arithmetic of the pump, VFINE network and oscillator fits is a function of its runs'
       data. Each fit and rising_time is tested on a synthetic record with a closed-form answer,
       and on missing and garbled records, which now fail where they returned NaN or a clamped
       value. Read back from the data files of the clean-clone ``.ci/run`` of commit 8d88b9d at
       tt, ss and ff, the functions give the figures that run wrote: its model parameters to all
       ten digits, Kreg and Kf to all six.
     - ``tests/test_fits.py``
   * - J9
     - Bench pump took Icp·Rp from a constant Rp, the regulator and DAC benches loaded VREG with
       committed numbers, and the ring runs of benches blocks, loop, window and bands loaded CKDIV
       with two kit inverters.
     - minor
     - Rp comes from a DC sweep into VFINE with the pump idle; with Rp tripled in a copy of the
       pump the figure reads 0.4525 V against 0.1508 V. The regulator's light and heavy loads and
       the DAC's load come from ring runs at the corner (0.550 and 1.028 mA, 0.776 mA at tt).
       Every ring run carries the divider's first stage on CKDIV.
     - benches ``pump``, ``regulator`` and ``dac`` at every corner; ``tests/test_bench_loads.py``
   * - J15
     - Ten transistor cycles with the step at the first leave no cycle to measure the preset's
       offset; with a tenth-period step and a 0.2% offset a half-bandwidth model scored 13.2%
       against 12.5% for the right one.
     - serious
     - Two cycles in lock before the step measure the offset and the first error; the step is a
       quarter period (1 ns at 250 MHz).
     - ``tests/test_model_comparison.py``: the model as the loop, 0.2% off, the right model 0.8%,
       half and twice the pump current 41%; row ``model_agreement`` 1.8%, 16.8% and 4.1% (tt,
       ss, ff; clean-clone ``.ci/run`` of commit 03a6343)
   * - J17
     - The benches' CPU ceilings and the fault reruns add up to 420 to 450 CPU minutes, more than
       eight packed cores give in an hour.
     - serious
     - The budget is kept in CPU minutes with the fault reruns counted. Every run writes its own
       CPU and wall seconds beside its log, ``benches/cost.py`` tables them by bench, corner and
       purpose, and ``.ci/run`` prints that table and its own CPU.
     - clean-clone ``.ci/run`` of commit 456a3cd: 238.5 CPU minutes by its own count, of which the
       fault reruns took 47.5; bench window 8.4 to 9.2 CPU minutes a corner (README, simulator cost)
   * - J2
     - dac9 is a resistor ladder where the specification names a segmented current-steering DAC into a resistor.
     - serious
     - dac9 is 31 thermometer units of 16 LSB and four binary bits, each a degenerated PMOS source steered
       between the output network and a copy of it, so REF's load is the same at every code. The pedestal is
       REF through a Thevenin divider; the unit current is a resistor ratio of REF over a resistor, forced on
       a master source whose gate line the units share. The units run in moderate inversion, as the
       architecture's dac9 row now states, and the DAC's share of the window's spread is a little above the
       ladder's (pending ``plan_dac_mismatch_share``).
     - bench dac at tt, ss, ff (design note on the current-steering DAC): VREF 0.2867 to 0.3600 V at tt,
       monotonic over 512 codes; bench window's spread by block: dac9 10.6 to 10.9 mV at VREG
   * - J3
     - The range rows run the ring from an ideal VREG source behind 5 Ω, not from the regulator.
     - serious
     - The range rows' points run on the whole path: rivclk_tuning on transistors (bias_gen, dac9,
       regulator, the idle pump holding VFINE at VBIAS through Rp) feeds the ring, its buffers and the
       divider's first stage, the slow part started at its own operating point with the band's current as
       its load. The model's ring fit chooses the points (band 0 at code 0, band 7 at code 511, both ends of
       the two band pairs of least overlap); the window's worst seeds run the same way with their own
       mismatched copies, chosen by its table of ring runs.
     - rows ``range_low``, ``range_high``, ``band_overlap`` (bench blocks) and the window rows (bench window),
       clean-clone ``.ci/run`` (README, results)
   * - J4
     - model_agreement at ss was 33.6%: the transistor run's first cycles ran at TRIM's reset value (1)
       against the table's 0, and the model's Kf at band 6 was interpolated from bands 4 and 7, 14%
       under the ring's.
     - serious
     - Two cycles before the step (J15). TRIM reads the table's trim for the reset band in reset, and
       the loop bench's wrapper resets at the preset band, so the pump runs at the table's trim from
       the first cycle; the settling run checks it at every cycle. Kf is measured at every band, in
       benches blocks and loop alike.
     - row ``model_agreement``: 1.8%, 13.3% and 5.5% (tt, ss, ff; clean-clone
       ``.ci/run`` of commit 9a1e6a7)
   * - J5
     - The window's worst seed leaves -5.8% to -48.5% of overlap; a lone ``.op`` that fails and a stopped ring are not handled.
     - serious
     - The window moves to 0.43 to 0.54 V, the bands step 21.5% (design note on the ring's band steps), and a
       PMOS-input regulator holds VREG to 0.630 V at ss under the top band's load (design note on the
       regulator's dropout). An operating point that fails from a nearby point's nodes, or reads NaN or outside
       the supply, runs once more from nothing, and then is taken from the deck's own power-up and written
       down in the run folder (design note on bench window's CPU); a ring that stops or runs too slowly
       to count fails the bench.
     - row ``window_band_overlap``: 37.8%, 26.6% and 43.8% at the worst seed (tt, ss, ff; bench window,
       runs w1 of commit 96a1aae); ``tests/test_tuning.py``
   * - J6
     - A cold start that did not lock printed a lock time of 6.0 µs, the record length.
     - minor
     - A cold start that does not lock, or a trace that cannot be read, prints no lock time and fails
       bench blocks with the references that failed.
     - ``tests/test_model_figures.py`` and ``tests/test_model_measure.py``: unlocked and garbled traces
       fail
   * - J10
     - Quadrature over 20 seeds spreads 83.7 to 95.8° at 2.54° rms a spacing.
     - serious
     - Fewer devices in each edge's path, phase averaging, an R·C share of each delay.
     - bench ``quadrature``; see K3
   * - J11
     - Lock time was taken at three references; over the range in 2.5 MHz steps the model at ss missed
       5 µs at 14 of 39 references, and two had no LOCK after 10 µs.
     - serious
     - lock_time is the worst cold start over 187.5 to 281.25 MHz in 2.5 MHz steps and within 0.5 MHz
       either side of each band change (53 references a corner). The approach walks to turns of the
       bang-bang bit in place of settle slots (J13). The cold start before it was cut by 42 cycles:
       the band search gives the coarse search its top bit, the start slot is 80 cycles and the band
       settle 4 (design note on lock over the reference range).
     - row ``lock_time`` over 53 references a corner: 4.19, 4.70 and 4.01 µs (tt,
       ss, ff; model, clean-clone ``.ci/run`` of commit 9a1e6a7)
   * - J12
     - After a ±2% hop LOCK fell on the 1,024-equal-bits rule and rose again 12.7 to 20 µs later (model).
     - serious
     - 1,024 equal bits while tracking send the loop back to the 1-LSB walk, without a new band search.
     - bench ``logic`` cases ``hop_up`` and ``hop_down``: LOCK back 1.54 and 1.45 µs
       after its fall (model, same run)
   * - J13
     - A gear that ends on a bit flip overshoots by the integral path's lag.
     - serious
     - Each walk runs to turns of the bang-bang bit and loads the midpoint of two of them, which is the
       target whatever the lag: the code steps back by the rate times the lag without the lag being
       known. The first turn of each walk, which carries the transients before it, is left out unless
       it comes late. No return to a faster gear inside 1,024 equal bits, more than 16 lags at every
       corner.
     - row ``lock_time`` over the sweep (J11)
   * - J14
     - Band steps of 24 to 29% make one DAC LSB 590 to 780 ppm.
     - minor
     - Steps of 21.5% at tt. Steps of 19% met the overlap but left band 0 at 3.41 GHz at ff at a seed 80 mV
       high, since the ring runs about twice as fast at ff as at ss at one VREG; the window stays about
       0.1 V wide for the seeds' 27 to 29 mV rms, so one LSB stays near 750 ppm.
     - ``lsb_ppm_4ghz`` of bench blocks: 741, 773, 753 ppm; pending ``review_j14_band_steps``
   * - J16
     - The end-code check waited 8 cycles, under the regulator's time constant at ss.
     - serious
     - A settle slot of 56 cycles, 199 ns at 281.25 MHz, 2.8 time constants of the nominal regulator's
       slowest response at ss (72 ns) but 1.8 at the worst seed's window top (pending
       ``end_settle_worst_seed``). Bench logic's band-boundary case also runs on the worst seed's band
       table (bench window at tt, seed 8), taken by ``tests/cases/take_worst_seed_bands.py``.
     - bench ``logic`` cases ``boundary_271p9`` and ``boundary_worst_seed``; row ``lock_time`` at ss
   * - j1
     - VREF at least 0.2 V below VDD leaves the DAC's sources no degeneration at ss.
     - minor
     - VREF at most 0.36 V at code 511 (0.305 V below VDD at ss); the unit sources carry 0.15 V of
       degeneration, stated beside them, and keep 147 mV from source to drain at ss.
     - bench dac at ss (design note on the current-steering DAC)
   * - j2
     - At 1.5° rms a spacing, 43% of seed sets would fail ±4°.
     - minor
     - Quadrature budget 1.25° rms a spacing.
     - bench ``quadrature`` prints ``spacing_sigma_deg``; see K3
   * - j3
     - A +2% hop near a band edge rails the code into CAL_FAIL.
     - minor
     - A rail while walking or tracking starts the band search again, once; a second rail before LOCK
       ends in CAL_FAIL.
     - bench ``logic`` case ``hop_edge``: band 5 to band 4, LOCK back 3.41 µs
       after its fall (model, same run)

Fourth review: the tuning path as specified, and the loop where the chip runs
-----------------------------------------------------------------------------

The landed tuning path was run from a clean clone and read again, with short runs of the loop at its own
jitter, over temperature after lock and over mismatch at the quadrature outputs. The rows without a run
name the ``signoff/pending`` row that holds them. Figures are schematic unless they say model.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The integral path's gain is set by the jitter at the sampler, and with 1 to 2 ps there the model
       peaked 7.8 to 11.7 dB.
     - serious
     - Bench noise estimates the chip's jitter (3.35 and 4.56 ps rms at tt and ss after three design
       attempts on the regulator's tap, dac9 and bias_gen) and its σ at the sampler; the model carries
       seeded noise sized from it and measures the transfer with σ-sized tones over σ up to 10 ps and
       every band's reference ends. Tracking steps 1/1024 LSB after LOCK: peaking 1.77, 1.29 and
       2.11 dB (was 5.1 to 6.2 at 1/128). The first −3 dB point falls to 3.94 to 4.40 MHz at the bottom
       of a band, where the proportional crossover is 4.6 to 5.7 MHz.
     - rows ``random_jitter``, ``bandwidth_high`` met; pending ``rivclk:spec:bandwidth_low`` and
       ``rivclk:spec:peaking`` (design note on bandwidth and peaking under noise, three attempts)
   * - K2
     - Calibrated once, the loop cannot hold from -40 to 125 °C: the tuning path drifts about 23% at a
       fixed code.
     - serious
     - Not built: VREG rising with temperature at a fixed code, or a band change while tracking.
     - pending ``review_k2_drift_after_lock``
   * - K3
     - Ring and buffer spread 82.4 to 97.0° over 20 seeds at tt, 3.13° rms a spacing.
     - serious
     - Bench quadrature runs ring and buffer at 4.5 GHz in the controller's band over 20 seeds at every
       corner. The buffer now averages the ring nodes 1:3:1 on capacitors into inverters held at their
       own trip point, which took the duty cycle to 49 to 51% and the spread from 3.34 to 1.88° rms at
       tt. Three ring attempts (the cross-coupled pair's share, feed-forward drivers, a series
       resistor) did not hold the range and were not taken.
     - bench ``quadrature``, rows ``quadrature_nominal_low`` and ``quadrature_nominal_high``; pending
       ``rivclk:spec:quadrature_low`` and ``rivclk:spec:quadrature_high`` (design note on quadrature
       spacing over mismatch)
   * - K4
     - With noise at the sampler, cold starts at ss run over 5 µs (4 of 127 at 2 ps).
     - serious
     - A turn in the walks counts once the bit has held its new value for four cycles. The lock-time
       sweep runs again with the chip's noise, at least 53 cold starts a corner: 4.39, 4.81 and
       4.09 µs worst, none over 5 µs (model, ``make model-sweep`` of 1136a23).
     - row ``lock_time`` (worst of noiseless and noisy starts); design note on noisy turns
   * - K5
     - At ss, 0.665 V and -40 °C the slow part's operating point fails; the crossings have not been
       run.
     - serious
     - Not run yet.
     - pending ``corner_crossings``
   * - K6
     - Documents quote earlier states of the controller and the regulator.
     - minor
     - The controller note and the RTL comments quote the clean-clone run of 0ecaace or drop the
       figure. freq_count drains 8 cycles, which covers three DIV8 edges down to 0.84 GHz at 281.25 MHz.
     - Icarus test of the counter at 0.96 GHz (a drain of 4 reads 33 and 0); pending
       ``count_drain_corners``
   * - K7
     - A finer tracking step slews too slowly for the supply ramp and the drift.
     - serious
     - A slew gear after 512 equal bits in tracking steps 40/1024 LSB a cycle (7.3 LSB/µs at
       187.5 MHz, twice the 3 LSB/µs of the drift) and leaves at the first held turn, stepping back by
       22 cycles of slew.
     - row ``supply_ramp_lock`` at every corner; the drift itself waits on ``review_k9_band_change``
   * - K8
     - Without noise the limit cycle scales with the step, so the noiseless end of a sweep peaks at any
       step.
     - minor
     - The sweep starts at the chip's own noise (the sizes bench noise gives, recorded by corner) and
       goes to about 11 ps.
     - ``tests/cases/noise_sweep.txt`` and bench blocks' worst points
   * - K9
     - A band change while tracking jumps about 21.5% and slips the PFD.
     - serious
     - Not built.
     - pending ``review_k9_band_change``
   * - K10
     - The benches still to come would take CI past its 400 CPU minutes.
     - serious
     - Each new bench states its CPU in the README's cost table. The model runs in Verilator (0.2 s
       for a cold start against 4.6 s in Icarus, traces equal), the sigma sweep is ``make
       model-sweep`` with a recorded table whose three worst points bench blocks reruns, and bench
       noise takes 5 to 7 CPU minutes a corner. A run store keeps each block run under the digest of
       the deck, the cells it reaches and ngspice: the Rp fault's bench blocks reruns only the decks
       that reach the charge pump (its fits, the spur's runs, the slow part's operating points and the
       whole path, where the idle pump sits) and the model, and bench loop's model fits take the
       ring's points of bench blocks. Neither fault nor loop has a bench of its own.
     - the README's cost table (clean-clone run of 90259be); design note on room in CI
   * - K11
     - The quadrature redesign reruns several benches at three corners an attempt.
     - minor
     - Each attempt ran bench quadrature at tt alone, and bench ring where the ring changed; only the
       adopted buffer ran at every corner and in the whole of CI.
     - design note on quadrature spacing over mismatch
   * - k1
     - The budget row for quadrature read 0.9 ps and 2.4 sigma.
     - minor
     - 0.77 ps and 2.6 sigma (1.25°).
     - bench ``quadrature`` prints ``spacing_sigma_deg``
   * - k2
     - 33 dB of regulator rejection at 14.2 GHz/V gives 1.27 ps pp.
     - minor
     - Bench supply measures the jitter on the whole path with the buffers' own supply path.
     - row ``supply_jitter``
   * - k3
     - The end-code settle slot is 1.75 time constants of the worst seed's regulator.
     - minor
     - Not done: the slot stays 56 cycles.
     - pending ``end_settle_worst_seed``

Fifth review: the loop at its own noise
---------------------------------------

The landed state was run from a clean clone on a machine about 2.1 times slower per core than the one
of the README's cost table. Only the row on CI's room is taken up here.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L10
     - A clean-clone ``.ci/run`` of 21a60ed took 6,739 s and 672 CPU minutes there, against CI's 7,200 s;
       bench loop's ss settling run was one ngspice process of about 35 minutes. Bench supply had no
       ``minutes`` key and was stopped there at tt.
     - serious
     - ``make cost`` times a yardstick run (bench ring's nominal deck at tt, one ngspice process) and
       gives every figure in its units. The settling run counts the oscillator's digital edges as
       DIV8 and runs on KLU, the transistor run takes trtol 7 on KLU, the run store serves the Rp
       fault and bench loop's model fits, bench supply starts its whole path from a pump guessed with
       the detector idle and runs on KLU, with ``minutes = 40``, and bench logic's output test runs one
       case. The run of 90259be took 2,458 s and 270.4 CPU minutes (3,093 s and 318.5 before); the targets of 2,400 s and 250 minutes and the third for one run (settling run at ss, 934 s) are not met yet.
     - the README's cost table and its yardstick (clean-clone run of 90259be); design notes on room in
       CI, on the loop's cost and on bench supply's CPU
