.subckt bb_sampler VDD VSS REF DIV BB

* DIV BUFFER AND COMPLEMENT
* DIVD and DIVB cross about one and a half gate delays after DIV, which cancels most of the sense amplifier's sampling delay.
Nmpb DIVB DIV VDD VDD pmos_lvt l=20n nfin=2 $ drives Nmin2 and the second inverter
Nmnb DIVB DIV VSS VSS nmos_lvt l=20n nfin=2 $ matched to the pull-up
Nmpd DIVD DIVB VDD VDD pmos_lvt l=20n nfin=2 $ drives Nmin1
Nmnd DIVD DIVB VSS VSS nmos_lvt l=20n nfin=2 $ matched to the pull-up

* REF DELAY FOR THE HOLD DEVICES
Nmpr REFB REF VDD VDD pmos_lvt l=20n nfin=1 $ minimum, sets part of the hold delay
Nmnr REFB REF VSS VSS nmos_lvt l=20n nfin=1 $ minimum
Nmprd REFD REFB VDD VDD pmos_lvt l=20n nfin=1 $ minimum, drives the two hold gates
Nmnrd REFD REFB VSS VSS nmos_lvt l=20n nfin=1 $ minimum

* SENSE AMPLIFIER
Nmtail TAIL REF VSS VSS nmos_slvt l=20n nfin=4 $ strong tail for a short aperture
Nmin1 XP DIVD TAIL VSS nmos_slvt l=20n nfin=4 $ input pair sized for gain over its mismatch
Nmin2 XN DIVB TAIL VSS nmos_slvt l=20n nfin=4 $ matched to Nmin1
Nmcn1 OUTN OUTP XP VSS nmos_slvt l=20n nfin=2 $ regeneration
Nmcn2 OUTP OUTN XN VSS nmos_slvt l=20n nfin=2 $ regeneration
Nmcp1 OUTN OUTP VDD VDD pmos_slvt l=20n nfin=2 $ regeneration
Nmcp2 OUTP OUTN VDD VDD pmos_slvt l=20n nfin=2 $ regeneration
* A divided edge inside regeneration turns off the leading side's input device and leaves the latch on subthreshold current.
* The hold devices give both sides a path to the tail some 20 ps after REF, so the cross-coupled pair finishes from its lead.
Nmhold1 XP REFD TAIL VSS nmos_slvt l=20n nfin=2 $ half the input device, after the decision
Nmhold2 XN REFD TAIL VSS nmos_slvt l=20n nfin=2 $ matched to Nmhold1

* RESET
Nmrp1 OUTN REF VDD VDD pmos_slvt l=20n nfin=1 $ precharge in the REF low phase
Nmrp2 OUTP REF VDD VDD pmos_slvt l=20n nfin=1 $ precharge in the REF low phase
Nmrx1 XP REF VDD VDD pmos_slvt l=20n nfin=1 $ precharge keeps no memory on the pair drains
Nmrx2 XN REF VDD VDD pmos_slvt l=20n nfin=1 $ precharge keeps no memory on the pair drains

* SR LATCH
* OUTN falls when DIV is high at the REF edge and sets BB; both stay high while REF is low, so BB holds.
* OUTN and OUTP drive the grounded device of each stack, so their load does not depend on the held state.
Nmsp1 BB OUTN VDD VDD pmos_lvt l=20n nfin=1 $ minimum latch
Nmsp2 BB BBN VDD VDD pmos_lvt l=20n nfin=1 $ minimum latch
Nmsn1 BB BBN SN VSS nmos_lvt l=20n nfin=2 $ stacked pull-down
Nmsn2 SN OUTN VSS VSS nmos_lvt l=20n nfin=2 $ stacked pull-down
Nmrsp1 BBN OUTP VDD VDD pmos_lvt l=20n nfin=1 $ minimum latch
Nmrsp2 BBN BB VDD VDD pmos_lvt l=20n nfin=1 $ minimum latch
Nmrsn1 BBN BB RN VSS nmos_lvt l=20n nfin=2 $ stacked pull-down
Nmrsn2 RN OUTP VSS VSS nmos_lvt l=20n nfin=2 $ stacked pull-down

* WIRE LOADS
Cw1 DIVB VSS {0.15f*wires}
Cw10 DIVD VSS {0.15f*wires}
Cw2 TAIL VSS {0.15f*wires}
Cw3 XP VSS {0.15f*wires}
Cw4 XN VSS {0.15f*wires}
Cw5 OUTN VSS {0.15f*wires}
Cw6 OUTP VSS {0.15f*wires}
Cw7 BBN VSS {0.15f*wires}
Cw8 SN VSS {0.15f*wires}
Cw9 RN VSS {0.15f*wires}
Cw11 REFB VSS {0.15f*wires}
Cw12 REFD VSS {0.15f*wires}
.ends bb_sampler
