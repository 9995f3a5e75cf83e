# DAC pedestal pulled by switching kicks

In the first 200-cycle settling run at the typical corner, the bang-bang bit read 0 (divided clock lagging) at every reference cycle, so the code rose as it should. VREF still fell by about 2 mV, some 16 LSB, once the sigma-delta began to dither the LSB, and the phase error grew again after cycle 150.

## Cause

The kit inverters that switch the unit gates ran between VDD and the master bias line, the gate of the 400-fin diode and of the 2264-fin pedestal source. Each time a unit turned on, its inverter dumped the unit's gate charge and its crowbar current into that line. At 25 nA a fin the line's impedance is high, so the average kick raised it by about 60 uV and cut the pedestal current by several LSB.

A DAC-only run showed it: with BIN0 toggling at 125 MHz, VREF should have risen by half an LSB (64 uV) and instead fell by 576 uV.

## Fix

The inverters now pull down to a rail of their own. The rail is a copy of the master: a 400-fin PMOS copies the master current into an NMOS mirror, which feeds a second 400-fin diode. 20 pF sits on the rail and 10 pF on the master line. In the same DAC-only run, VREF now moves by +23 uV. The code-0 level rose by 1.4 mV (11 LSB), since the rail's diode sits at a slightly different drain voltage, and the preset code follows it.

After the change, bench dac gives a worst DNL at the major carries of 0.03 LSB at tt, 0.18 LSB at ss and 0.03 LSB at ff, where the first cut had about 2 LSB at ss.
