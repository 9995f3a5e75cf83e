.subckt regulator VDD VSS EN IBIAS VREF VREG

* CONSTANT-GM BIAS
* Both legs carry n*Vt*ln(8)/Rgm, so a device at the diode's current density has gm = ln(8)/Rgm over
* process and temperature. The input pair runs at that density and its gm, and with it the crossover,
* goes as 1/(Rgm*Cdecap).
Ngm_diode NGM NGM VSS VSS nmos_lvt l=40n nfin=2 $ 5 uA, 2.5 uA a fin
Ngm_wide PGM NGM GM_SOURCE VSS nmos_lvt l=40n nfin=16 $ 8 times the diode
Rgm GM_SOURCE VSS {13k*rscale} $ 5 uA at tt
Ngm_pdiode PGM PGM VDD VDD pmos_lvt l=40n nfin=4 $ mirror input
Ngm_pcopy NGM PGM VDD VDD pmos_lvt l=40n nfin=4 $ 1:1 into the diode
Ngm_off PGM EN VDD VDD pmos_lvt l=20n nfin=1 $ EN low: bias off
Cgm PGM VDD {50f*cscale} $ keeps the bias loop's second pole clear

* START-UP
* IBIAS is a start only. Until the core runs, its copy pulls KICK high and Nkick pulls the PMOS line down.
* Running, the detector sinks about 20 uA against IBIAS's 7 to 12 uA and KICK sits low.
Nstart_diode IBIAS IBIAS VDD VDD pmos_lvt l=40n nfin=2 $ takes the 10 uA sink
Nstart_copy KICK IBIAS VDD VDD pmos_lvt l=40n nfin=2 $ 1:1 copy
Ndetect KICK NGM VSS VSS nmos_lvt l=40n nfin=8 $ 4 times the diode: 20 uA
Nkick PGM KICK VSS VSS nmos_lvt l=40n nfin=1 $ starts the core

* ERROR AMPLIFIER
* The decap on VREG is the dominant pole. The crossover is beta*gm(input)*N/Cdecap, with N the pass-to-replica
* ratio below, so it holds over the load range.
Nmtail TAIL NGM VSS VSS nmos_lvt l=40n nfin=32 $ 16 times the diode, 80 uA
Nmfb MIRROR FB TAIL VSS nmos_slvt l=40n nfin=32 $ feedback input; slvt keeps the tail saturated at the window bottom at ss
Nmref GATE VREF TAIL VSS nmos_slvt l=40n nfin=32 $ reference input
Nmload1 MIRROR MIRROR VDD VDD pmos_slvt l=40n nfin=16 $ mirror load; MIRROR mid-way in GATE's range at ss
Nmload2 GATE MIRROR VDD VDD pmos_slvt l=40n nfin=16 $ mirror load

* LOAD TRACKING
* Above about 1.6 MHz the replica loads GATE with gm(pass)/250 through Ccouple, so the amplifier's gain falls as the
* pass device's gm rises with load. Ccouple blocks DC, so the replica adds no offset.
Nmreplica REPLICA GATE VDD VDD pmos_lvt l=20n nfin=2 $ 1:250 of the pass device
Rreplica REPLICA VSS {24k*rscale} $ 0.16 V at 1.65 mA load keeps the replica saturated
Ccouple REPLICA GATE {4p*cscale} $ short against Rreplica at the crossover

* PASS DEVICE
Nmpass VREG GATE VDD VDD pmos_lvt l=20n nfin=500 $ 1.15 mA with 60 mV across it at ss, GATE near 0.28 V
Nmoff GATE EN VDD VDD pmos_lvt l=20n nfin=2 $ EN low: pass device off

* FEEDBACK TAP AND DECAP
Rtop VREG FB {20k*rscale} $ 2/3 tap, so VREG is 1.5 VREF
Rbottom FB VSS {40k*rscale}
* Kept at 1.3 nF: 35 dB at 100 MHz at the ss seed top. As a thin-oxide MOS capacitor at an assumed
* 20 fF/um2 it takes about 0.065 mm2.
Cdecap VREG VSS {1.3n*cscale} $ dominant pole, and 33 dB at 100 MHz at the ss top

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
.ends regulator
