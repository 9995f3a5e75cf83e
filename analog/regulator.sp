.subckt regulator VDD VSS EN IBIAS VREF VREG

* CONSTANT-GM BIAS
* Both legs carry n*Vt*ln(8)/Rgm. The diode sits in weak inversion like the input pair, so the pair's gm,
* and with it the crossover, goes as 1/(Rgm*Cdecap) over process and temperature.
Ngm_diode NGM NGM VSS VSS nmos_lvt l=40n nfin=8 $ 5 uA, weak inversion
Ngm_wide PGM NGM GM_SOURCE VSS nmos_lvt l=40n nfin=64 $ 8 times the diode
Rgm GM_SOURCE VSS {13k*rscale} $ 5 uA at tt
Ngm_pdiode PGM PGM VDD VDD pmos_lvt l=40n nfin=4 $ mirror input, and the tail's diode
Ngm_pcopy NGM PGM VDD VDD pmos_lvt l=40n nfin=4 $ 1:1 into the diode
Ngm_off PGM EN VDD VDD pmos_lvt l=20n nfin=4 $ EN low: bias off, held against the 64-fin leg
Cgm PGM VDD {50f*cscale} $ keeps the bias loop's second pole clear

* START-UP
* IBIAS is a start only. Until the core runs, its copy pulls KICK high and Nkick pulls the PMOS line down.
* Running, the detector takes all of IBIAS's copy and KICK sits near VSS.
Nstart_diode IBIAS IBIAS VDD VDD pmos_lvt l=40n nfin=2 $ takes the 10 uA sink
Nstart_copy KICK IBIAS VDD VDD pmos_lvt l=40n nfin=2 $ 1:1 copy
Ndetect KICK NGM VSS VSS nmos_lvt l=40n nfin=32 $ 4 times the diode: 20 uA
Nkick PGM KICK KICK_SOURCE VSS nmos_lvt l=40n nfin=1 $ starts the core
Nkick_enable KICK_SOURCE EN VSS VSS nmos_lvt l=40n nfin=1 $ EN low: no kick, so the bias stays off

* ERROR AMPLIFIER
* PMOS inputs and NMOS mirror loads put GATE on the NMOS side, so it can pull the pass device's gate
* under 0.1 V at ss. TAIL sits 0.25 to 0.33 V above VREF. The rvt inputs lift it, so Nmref keeps 0.15 V
* with GATE at 0.39 V at the window bottom at ss. At the ss seed top (VREF 0.417 V) the tail runs in
* triode at about half its current.
* The decap on VREG is the dominant pole. The crossover is beta*gm(input)*N/Cdecap, with N the pass-to-replica
* ratio below, so it holds over the load range.
Nmtail TAIL PGM VDD VDD pmos_lvt l=40n nfin=96 $ 24 times the PMOS diode, about 100 uA
Nmfb MIRROR FB TAIL VDD pmos_rvt l=40n nfin=192 $ feedback input, on the diode side, weak inversion
Nmref GATE VREF TAIL VDD pmos_rvt l=40n nfin=192 $ reference input
Nmload1 MIRROR MIRROR LOAD_SOURCE VSS nmos_lvt l=40n nfin=12 $ mirror load, 4 uA a fin: lower gm than the inputs, and MIRROR mid-way in GATE's range
Nmload2 GATE MIRROR LOAD_SOURCE VSS nmos_lvt l=40n nfin=12 $ mirror load
* With EN low and VREF at VSS, Nmref conducts from GATE into TAIL and the mirror would pull GATE down and
* turn the pass device on. Nmenable opens the mirror's common source, so Nmoff holds GATE at VDD.
* Renable slows the switch's gate: on EN's 50 ps edge with the gate on EN, the transient solver stopped
* (timestep too small) at every corner.
Nmenable LOAD_SOURCE ENABLE_GATE VSS VSS nmos_slvt l=20n nfin=64 $ EN low: mirror open. 5 to 9 mV across it running
Renable EN ENABLE_GATE {20k*rscale} $ about 60 ps with the switch's 3 fF of gate

* LOAD TRACKING
* Above about 1.6 MHz the replica loads GATE with gm(pass)/125 through Ccouple, so the amplifier's gain falls as the
* pass device's gm rises with load. Ccouple blocks DC, so the replica adds no offset.
Nmreplica REPLICA GATE VDD VDD pmos_sram l=20n nfin=8 $ 1:125 of the pass device
Rreplica REPLICA VSS {24k*rscale}
Ccouple REPLICA GATE {4p*cscale} $ short against Rreplica at the crossover

* PASS DEVICE
* The sram device's higher threshold keeps GATE under 0.4 V at the lightest load, within the amplifier's
* range, and 1000 fins carry 1.2 mA with 44 mV across them at ss with GATE at 0.23 V.
Nmpass VREG GATE VDD VDD pmos_sram l=20n nfin=1000 $ 46 fF of gate
Nmoff GATE EN VDD VDD pmos_lvt l=20n nfin=2 $ EN low: pass device off

* FEEDBACK TAP AND DECAP
* The tap is a compensated divider, Rtop*Ctop = Rbottom*Cbottom, so it is 2/3 at every frequency: a code step
* reaches VREG as before, while the resistors' thermal noise on FB falls above 1 kHz. A capacitor across Rtop
* alone would carry a third of every code step on a 160 us tail. Both capacitors take about 0.006 mm2 at an
* assumed 20 fF/um2, but the ratio must hold at 0.14 to 0.36 V of bias, where a thin-oxide MOS capacitor is
* not at its full value: metal capacitors keep it. Nmfb's gate leakage through the tap moves VREG by under
* 0.1 mV, and the tap's noise at 10 kHz stays under the amplifier's flicker there.
* The tap's 0.1 uA would not hold VREG down against the pass device's leakage with no ring on VREG (0.50 V
* at code 0 at tt), so a bleed carries the old tap's current; its noise current into VREG is negligible.
Rtop VREG FB {2meg*rscale} $ 2/3 tap, so VREG is 1.5 VREF; 0.1 uA of load
Rbottom FB VSS {4meg*rscale}
Rbleed VREG VSS {60k*rscale} $ 7.7 uA at 0.46 V, the 20k/40k tap's load
Ctop VREG FB {80p*cscale} $ 160 us with Rtop: a 1 kHz corner
Cbottom FB VSS {40p*cscale} $ Rbottom*Cbottom = Rtop*Ctop; Nmfb's gate adds well under 1%
* At the ss seed top (0.625 V, heavy load) the pass device is in triode and its output conductance, about
* 25 mS, works against the decap alone: 1.7 nF was sized for 33.6 dB at 100 MHz there, and bench regulator
* now gives 32.1 dB, under the architecture's 33 dB. As a thin-oxide MOS capacitor at an assumed 20 fF/um2
* it takes about 0.085 mm2.
Cdecap VREG VSS {1.7n*cscale} $ dominant pole, and the rejection at the ss seed top

* WIRE LOADS
Cw1 NGM VSS {0.15f*wires}
Cw2 PGM VSS {0.15f*wires}
Cw3 GM_SOURCE VSS {0.15f*wires}
Cw4 TAIL VSS {0.15f*wires}
Cw5 MIRROR VSS {0.15f*wires}
Cw6 GATE VSS {0.15f*wires}
Cw7 FB VSS {0.15f*wires}
Cw8 REPLICA VSS {0.15f*wires}
Cw9 KICK VSS {0.15f*wires}
Cw10 KICK_SOURCE VSS {0.15f*wires}
Cw11 LOAD_SOURCE VSS {0.15f*wires}
Cw12 ENABLE_GATE VSS {0.15f*wires}
.ends regulator
