.subckt regulator VDD VSS EN IBIAS VREF VREG

* BIAS
Nmbias IBIAS IBIAS VDD VDD pmos_lvt l=40n nfin=2 $ takes the 10 uA sink
Nmcopy NBIAS_P IBIAS VDD VDD pmos_lvt l=40n nfin=2 $ 1:1 copy
Nmen NBIAS_P EN NBIAS VSS nmos_lvt l=20n nfin=2 $ EN low: no bias current
Nmndiode NBIAS NBIAS VSS VSS nmos_lvt l=40n nfin=2 $ tail reference

* ERROR AMPLIFIER
* A low-gain, fast amplifier: the dominant pole is the decap on VREG, and the pass gate pole must sit well above it.
Nmtail TAIL NBIAS VSS VSS nmos_lvt l=40n nfin=8 $ 4x IBIAS keeps the pass gate pole above 50 MHz
Nmfb MIRROR FB TAIL VSS nmos_lvt l=40n nfin=8 $ feedback input
Nmref GATE VREF TAIL VSS nmos_lvt l=40n nfin=8 $ reference input
Nmload1 MIRROR MIRROR VDD VDD pmos_lvt l=40n nfin=4 $ mirror load; ties the pass gate to VDD at high frequency
Nmload2 GATE MIRROR VDD VDD pmos_lvt l=40n nfin=4 $ mirror load

* LAG NETWORK
* Above about 200 kHz the series R and C cut the amplifier gain, so the loop crosses near 4 to 8 MHz
* while the full gain holds VREG at DC.
Rlag GATE LAG {15k*rscale} $ sets the crossover
Clag LAG MIRROR {60p*cscale} $ zero near 180 kHz, well below the crossover
Cgate GATE VDD {0.05p*cscale} $ helps the pass gate follow VDD at 100 MHz

* PASS DEVICE
Nmpass VREG GATE VDD VDD pmos_slvt l=20n nfin=400 $ 1.5 mA with 60 mV across it at ss
Nmoff GATE EN VDD VDD pmos_lvt l=20n nfin=2 $ EN low: pass device off

* FEEDBACK TAP AND DECAP
Rtop VREG FB {20k*rscale} $ 2/3 tap, so VREG is 1.5 VREF
Rbottom FB VSS {40k*rscale}
Cdecap VREG VSS {800p*cscale} $ dominant pole, and supply rejection at 100 MHz with the pass device in triode

* WIRE LOADS
Cw1 NBIAS_P VSS {0.15f*wires}
Cw2 NBIAS VSS {0.15f*wires}
Cw4 TAIL VSS {0.15f*wires}
Cw5 MIRROR VSS {0.15f*wires}
Cw6 GATE VSS {0.15f*wires}
Cw7 FB VSS {0.15f*wires}
Cw8 LAG VSS {0.15f*wires}
.ends regulator
