.subckt bias_gen VDD VSS EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3

* ENABLE
Nenable_n enable_b EN VSS VSS nmos_lvt l=20n nfin=1 $ static
Nenable_p enable_b EN VDD VDD pmos_lvt l=20n nfin=1 $ static
Noff_core core_gate EN VDD VDD pmos_lvt l=20n nfin=1 $ EN low: every PMOS copy off
Noff_vbias_gate vbias_gate EN VDD VDD pmos_lvt l=20n nfin=1 $ EN low: VBIAS source off
Noff_vbias VBIAS enable_b VSS VSS nmos_lvt l=20n nfin=1 $ EN low: VBIAS low, no current
Noff_core_amp core_amp enable_b VSS VSS nmos_lvt l=20n nfin=1 $ EN low: first stages held low, not left to leakage
Noff_vbias_amp vbias_amp enable_b VSS VSS nmos_lvt l=20n nfin=1
Noff_dac IBIAS1 enable_b VSS VSS nmos_lvt l=20n nfin=1 $ EN low: the DAC's loop held off

* REFERENCE
* Threshold over resistor: the loop holds the sense gate, core_x, at the Vgs of Nsense at its own
* current, and Rref carries core_x/Rref. At 5 uA a fin the lvt Vgs sits near its zero temperature
* coefficient, and with the current following 1/rscale it stays within a few mV over the corners.
* Every I*R product downstream is a ratio of resistors times that Vgs, so it holds over rscale.
* The loop has no follower on the sense device, so core_x needs no stacked headroom at ss.
* Np1 loads the first stage with a copy of the output current: an inner loop of positive sign, which the
* negative path through core_x must outrun at every frequency. So core_x carries no capacitor and the
* dominant pole sits on core_amp; a capacitor on core_x let the inner loop win above a few MHz and the
* reference ran in a 150 ns limit cycle with the start-up device.
* The core runs four times its first cut's current at the same densities and voltages: its thermal and flicker
* noise, which every copy carries to the DAC's REF and to VBIAS, falls by half, and its poles stay put.
Nsense core_amp core_x VSS VSS nmos_lvt l=40n nfin=8 $ 2.5 uA a fin: near the zero temperature coefficient, and core_x low enough for Npx at ss
Ninvert core_gate core_amp VSS VSS nmos_slvt l=40n nfin=8 $ second gain stage, inverts for negative feedback
Rref core_x VSS {8.25k*rscale} $ 40 uA at 0.33 V
Ccore_amp core_amp VSS {4p*cscale} $ dominant pole: 32 MHz crossover at tt, core_x's pole above 200 MHz

* PMOS MIRROR
* Every copy has 0.15 V across its source resistor, so 10 mV of threshold moves it by about 4%.
Rpd core_src VDD {7.5k*rscale} $ 0.15 V at 20 uA
Npd core_gate core_gate core_src VDD pmos_lvt l=40n nfin=4 $ diode, 20 uA
Rpx x_src VDD {3.75k*rscale}
Npx core_x core_gate x_src VDD pmos_lvt l=40n nfin=8 $ 40 uA into Rref
Rp1 sense_src VDD {7.5k*rscale}
Np1 core_amp core_gate sense_src VDD pmos_lvt l=40n nfin=4 $ 20 uA sense current, so the loop sets its own bias
Rpv vbias_bias_src VDD {15k*rscale}
Npv vbias_amp core_gate vbias_bias_src VDD pmos_lvt l=40n nfin=2 $ 10 uA bias of the VBIAS loop
Rpr dac_src VDD {3.75k*rscale} $ 0.15 V at 40 uA
Npr IBIAS1 core_gate dac_src VDD pmos_lvt l=40n nfin=8 $ 40 uA sourced into the DAC's sense device
Rpn sink_src VDD {15k*rscale}
Npn sink_gate core_gate sink_src VDD pmos_lvt l=40n nfin=2 $ 10 uA into the sink diode

* START-UP
* With no current core_x is low, the detector is off and Rstart pulls kick high, so Nstart pulls
* the PMOS gate line down. Running, the detector sinks 5 uA against under 1 uA in Rstart.
Rstart EN kick {1meg*rscale} $ under 1 uA; EN low: kick held low
Ndetect kick core_x VSS VSS nmos_lvt l=40n nfin=1 $ copies Nsense once the core runs
Nstart core_gate kick VSS VSS nmos_lvt l=40n nfin=1 $ kicks the PMOS line
Ckick kick VSS {0.15f*wires}

* SINKS
* NMOS line from a degenerated diode; each sink has the same 0.1 V across its source resistor.
* IBIAS1 is a source, above: one mirror fewer between the reference and the DAC's sense device.
Rnd sink_deg VSS {10k*rscale} $ 0.1 V at 10 uA
Nnd sink_gate sink_gate sink_deg VSS nmos_lvt l=40n nfin=2 $ diode, 10 uA
Rn0 sink0 VSS {7.5k*rscale} $ the diode runs 8.8 uA at tt, not 10, so the pump's sink takes a smaller resistor for its 10 uA
Nsink0 IBIAS0 sink_gate sink0 VSS nmos_lvt l=40n nfin=2 $ 10 uA, pump
Rn2 sink2 VSS {10k*rscale}
Nsink2 IBIAS2 sink_gate sink2 VSS nmos_lvt l=40n nfin=2 $ 10 uA, regulator
Rn3 sink3 VSS {20k*rscale}
Nsink3 IBIAS3 sink_gate sink3 VSS nmos_lvt l=40n nfin=1 $ 5 uA, spare
Noff_sink sink_gate enable_b VSS VSS nmos_lvt l=20n nfin=1 $ EN low: sinks off

* VBIAS
* A shunt loop of the same kind holds VBIAS at the Vgs of Nvbias_sense at a fixed 10 uA, so the pump's
* current through Rp does not move the reference, and the source resistance is the open-loop one over
* the loop gain. A cold kick charges Cvbias through Nvbias_out at full gate drive.
Nvbias_sense vbias_amp VBIAS VSS VSS nmos_lvt l=40n nfin=3 $ 3.3 uA a fin: VBIAS near 0.35 V, flat over the corners
Nvbias_invert vbias_gate vbias_amp VSS VSS nmos_slvt l=40n nfin=2 $ second gain stage
Nvbias_diode vbias_gate vbias_gate VDD VDD pmos_lvt l=40n nfin=1 $ mirror input
Nvbias_out VBIAS vbias_gate VDD VDD pmos_lvt l=40n nfin=8 $ 8 times the input; about 0.3 mA at full drive
Rvbias VBIAS VSS {35k*rscale} $ 10 uA standing load
Cvbias VBIAS VSS {100p*cscale} $ under 0.1 Rp at the 6.5 MHz crossover, and supply ripple filter
Cvbias_amp vbias_amp VSS {20f*cscale} $ keeps the second pole clear

* WIRE LOADS
C1 enable_b VSS {0.15f*wires}
C2 core_gate VSS {0.15f*wires}
C3 core_x VSS {0.15f*wires}
C4 core_amp VSS {0.15f*wires}
C5 sink_gate VSS {0.15f*wires}
C6 vbias_amp VSS {0.15f*wires}
C7 vbias_gate VSS {0.15f*wires}
.ends
