.subckt regulator VDD VSS EN IBIAS VREF VREG

* BIAS
Nmbias IBIAS IBIAS VDD VDD pmos_lvt l=40n nfin=2 $ takes the 10 uA sink
Nmcopy NBIAS_P IBIAS VDD VDD pmos_lvt l=40n nfin=2 $ 1:1 copy
Nmen NBIAS_P EN NBIAS VSS nmos_lvt l=20n nfin=2 $ EN low: no bias current
Nmndiode NBIAS NBIAS VSS VSS nmos_lvt l=40n nfin=2 $ tail reference

* ERROR AMPLIFIER
* The decap on VREG is the dominant pole. The crossover is beta*gm(input)*N/Cdecap, with N the pass-to-replica
* ratio below, so it holds over the load range; it still follows gm(input) over temperature and IBIAS.
Nmtail TAIL NBIAS VSS VSS nmos_lvt l=40n nfin=16 $ 8x IBIAS sets gm(input) for the crossover
Nmfb MIRROR FB TAIL VSS nmos_lvt l=40n nfin=32 $ feedback input; low density keeps TAIL up at the window bottom
Nmref GATE VREF TAIL VSS nmos_lvt l=40n nfin=32 $ reference input
Nmload1 MIRROR MIRROR VDD VDD pmos_slvt l=40n nfin=4 $ mirror load; low Vsg lets GATE rise at light load
Nmload2 GATE MIRROR VDD VDD pmos_slvt l=40n nfin=4 $ mirror load

* LOAD TRACKING
* Above about 1.5 MHz the replica loads GATE with gm(pass)/150 through Ccouple, so the amplifier's gain falls as the
* pass device's gm rises with load. Ccouple blocks DC, so the replica adds no offset.
Nmreplica REPLICA GATE VDD VDD pmos_lvt l=20n nfin=4 $ 1:150 of the pass device
Rreplica REPLICA VSS {18k*rscale} $ 0.3 V at 2.5 mA load keeps the replica saturated
Ccouple REPLICA GATE {6p*cscale} $ short against Rreplica at the crossover

* PASS DEVICE
Nmpass VREG GATE VDD VDD pmos_lvt l=20n nfin=600 $ 1.25 mA with 60 mV across it at ss, gate near 0.3 V
Nmoff GATE EN VDD VDD pmos_lvt l=20n nfin=2 $ EN low: pass device off

* FEEDBACK TAP AND DECAP
Rtop VREG FB {20k*rscale} $ 2/3 tap, so VREG is 1.5 VREF
Rbottom FB VSS {40k*rscale}
* With 60 mV across it the pass device is in triode, about 15 mS a mA to the supply, so 33 dB at 100 MHz
* takes about 1.3 nF at 1.25 mA. As a thin-oxide MOS capacitor at 20 fF/um2 that is about 0.065 mm2.
Cdecap VREG VSS {1.3n*cscale} $ dominant pole, and 33 dB at 100 MHz at the ss top

* WIRE LOADS
Cw1 NBIAS_P VSS {0.15f*wires}
Cw2 NBIAS VSS {0.15f*wires}
Cw4 TAIL VSS {0.15f*wires}
Cw5 MIRROR VSS {0.15f*wires}
Cw6 GATE VSS {0.15f*wires}
Cw7 FB VSS {0.15f*wires}
Cw8 REPLICA VSS {0.15f*wires}
.ends regulator
