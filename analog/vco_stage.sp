.subckt vco_stage INP INN OUTP OUTN VREG VSS VFINE B0 B1 B2 B3 B4 B5 B6
* The ring draws about 0.9 mA at 4 GHz at tt; every device and capacitor below scales with that current.

* DRIVERS
Nmp1 OUTN INP VREG VREG pmos_slvt l=40n nfin=38 $ sets about 0.48 mW at 4 GHz at tt
Nmn1 OUTN INP VSS VSS nmos_slvt l=40n nfin=38 $ equal to the PMOS for a centred crossing
Nmp2 OUTP INN VREG VREG pmos_slvt l=40n nfin=38 $ as Nmp1
Nmn2 OUTP INN VSS VSS nmos_slvt l=40n nfin=38 $ as Nmn1

* CROSS-COUPLED PAIR
* Three quarters of the driver: it keeps OUTP and OUTN apart and loads the node with gate
* capacitance that does not switch with the band.
Nmp3 OUTN OUTP VREG VREG pmos_slvt l=40n nfin=28 $ three quarters of the driver
Nmn3 OUTN OUTP VSS VSS nmos_slvt l=40n nfin=28 $ three quarters of the driver
Nmp4 OUTP OUTN VREG VREG pmos_slvt l=40n nfin=28 $ as Nmp3
Nmn4 OUTP OUTN VSS VSS nmos_slvt l=40n nfin=28 $ as Nmn3

* FINE TUNING OUTP
* The triode device sits on the node, so the capacitor charges to about VFINE less a threshold
* and its share of the swing grows with VFINE.
NfP OUTP VFINE FP VSS nmos_slvt l=20n nfin=20 $ about 1 fF a fin, follows VFINE down to 0.2 V
CfP FP VSS {22.5f*cscale} $ Kf about 3.8 GHz/V in band 4 at mid-window at tt
CwfP FP VSS {0.15f*wires}

* FIXED CAPACITOR OUTP
* The devices' own capacitance carries most of the top band's load and leaves room for no more.
CxP OUTP VSS {2.3f*cscale} $ top band at about 6.9 GHz at mid-window at tt

* BAND CAPACITORS OUTP
* Each capacitor adds 0.215 of the load that the node carries in the band above, so every
* band step is about 21% at tt. The device capacitance falls at ss and rises at ff, so the top
* steps there widen and narrow by a few points. The switches sit at VSS, which gives them full
* gate drive at any VREG.
Cb0P OUTP S0P {15.7f*cscale} $ step from band 1 to band 0
Nb0P S0P B0 VSS VSS nmos_slvt l=20n nfin=31 $ about 0.5 fF a fin
Cws0P S0P VSS {0.15f*wires}
Cb1P OUTP S1P {12.9f*cscale} $ step from band 2 to band 1
Nb1P S1P B1 VSS VSS nmos_slvt l=20n nfin=26 $ about 0.5 fF a fin
Cws1P S1P VSS {0.15f*wires}
Cb2P OUTP S2P {10.6f*cscale} $ step from band 3 to band 2
Nb2P S2P B2 VSS VSS nmos_slvt l=20n nfin=21 $ about 0.5 fF a fin
Cws2P S2P VSS {0.15f*wires}
Cb3P OUTP S3P {8.7f*cscale} $ step from band 4 to band 3
Nb3P S3P B3 VSS VSS nmos_slvt l=20n nfin=17 $ about 0.5 fF a fin
Cws3P S3P VSS {0.15f*wires}
Cb4P OUTP S4P {7.2f*cscale} $ step from band 5 to band 4
Nb4P S4P B4 VSS VSS nmos_slvt l=20n nfin=14 $ about 0.5 fF a fin
Cws4P S4P VSS {0.15f*wires}
Cb5P OUTP S5P {5.9f*cscale} $ step from band 6 to band 5
Nb5P S5P B5 VSS VSS nmos_slvt l=20n nfin=12 $ about 0.5 fF a fin
Cws5P S5P VSS {0.15f*wires}
Cb6P OUTP S6P {4.9f*cscale} $ step from band 7 to band 6
Nb6P S6P B6 VSS VSS nmos_slvt l=20n nfin=10 $ about 0.5 fF a fin
Cws6P S6P VSS {0.15f*wires}

* FINE TUNING OUTN
NfN OUTN VFINE FN VSS nmos_slvt l=20n nfin=20 $ about 1 fF a fin, follows VFINE down to 0.2 V
CfN FN VSS {22.5f*cscale} $ Kf about 3.8 GHz/V in band 4 at mid-window at tt
CwfN FN VSS {0.15f*wires}

* FIXED CAPACITOR OUTN
CxN OUTN VSS {2.3f*cscale} $ top band at about 6.9 GHz at mid-window at tt

* BAND CAPACITORS OUTN
Cb0N OUTN S0N {15.7f*cscale} $ step from band 1 to band 0
Nb0N S0N B0 VSS VSS nmos_slvt l=20n nfin=31 $ about 0.5 fF a fin
Cws0N S0N VSS {0.15f*wires}
Cb1N OUTN S1N {12.9f*cscale} $ step from band 2 to band 1
Nb1N S1N B1 VSS VSS nmos_slvt l=20n nfin=26 $ about 0.5 fF a fin
Cws1N S1N VSS {0.15f*wires}
Cb2N OUTN S2N {10.6f*cscale} $ step from band 3 to band 2
Nb2N S2N B2 VSS VSS nmos_slvt l=20n nfin=21 $ about 0.5 fF a fin
Cws2N S2N VSS {0.15f*wires}
Cb3N OUTN S3N {8.7f*cscale} $ step from band 4 to band 3
Nb3N S3N B3 VSS VSS nmos_slvt l=20n nfin=17 $ about 0.5 fF a fin
Cws3N S3N VSS {0.15f*wires}
Cb4N OUTN S4N {7.2f*cscale} $ step from band 5 to band 4
Nb4N S4N B4 VSS VSS nmos_slvt l=20n nfin=14 $ about 0.5 fF a fin
Cws4N S4N VSS {0.15f*wires}
Cb5N OUTN S5N {5.9f*cscale} $ step from band 6 to band 5
Nb5N S5N B5 VSS VSS nmos_slvt l=20n nfin=12 $ about 0.5 fF a fin
Cws5N S5N VSS {0.15f*wires}
Cb6N OUTN S6N {4.9f*cscale} $ step from band 7 to band 6
Nb6N S6N B6 VSS VSS nmos_slvt l=20n nfin=10 $ about 0.5 fF a fin
Cws6N S6N VSS {0.15f*wires}
.ends vco_stage
