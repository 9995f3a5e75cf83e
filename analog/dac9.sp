.subckt dac9 VDD VSS IBIAS THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 BIN0 BIN1 BIN2 BIN3 VREF

* REFERENCE
* A shunt loop holds REF at the Vgs of Nsense at the 5 uA that bias_gen sources into IBIAS. At 5 uA a fin the
* sram Vgs sits near its zero temperature coefficient (about 0.52 V, within a few mV over the corners
* with the current following 1/rscale). The largest Vgs that leaves headroom at ss is used, since
* VREF is a fixed fraction of it and 10 mV of its threshold is the window's largest mismatch term.
Nsense IBIAS REF VSS VSS nmos_sram l=40n nfin=1 $ 5 uA a fin: zero temperature coefficient
Ninvert ref_gate IBIAS VSS VSS nmos_slvt l=40n nfin=2 $ second gain stage, inverts for negative feedback
Nmirror ref_gate ref_gate VDD VDD pmos_lvt l=40n nfin=1 $ mirror input
Nsource REF ref_gate VDD VDD pmos_lvt l=40n nfin=16 $ 16 times the input: REF's load at 0.14 V headroom at ss
Cref ref_zero VSS {20p*cscale} $ dominant pole of the loop; holds REF against switch kicks
Rzero REF ref_zero {200*rscale} $ zero near 40 MHz cancels the IBIAS pole; with 5p alone the margin was 25 degrees
Camp IBIAS VSS {20f*cscale} $ keeps the second pole clear

* LADDER
* VREF is the conductance-weighted mean of REF and VSS. Every unit stays connected to one or the other,
* so the conductance on VREF, 1/(4k*rscale), does not change with the code and the transfer is a
* ratio of resistors times REF. Each switch is a kit inverter on the REF rail; a first inverter on
* VDD takes the control line. Switch resistance is under 1% of a unit.
Rpedestal_ref REF VREF {6.872k*rscale} $ code 0 at 0.307 V
Rpedestal_vss VREF VSS {13.67k*rscale} $ completes 4k on VREF

* THERMOMETER UNITS
Xtbuffer0 VSS VDD THERM0 TB0 INVx1_ASAP7_75t_R
Xtswitch0 VSS REF TB0 TS0 INVx1_ASAP7_75t_R
Rt0 TS0 VREF {1021k*rscale} $ 16 LSB
Xtbuffer1 VSS VDD THERM1 TB1 INVx1_ASAP7_75t_R
Xtswitch1 VSS REF TB1 TS1 INVx1_ASAP7_75t_R
Rt1 TS1 VREF {1021k*rscale} $ 16 LSB
Xtbuffer2 VSS VDD THERM2 TB2 INVx1_ASAP7_75t_R
Xtswitch2 VSS REF TB2 TS2 INVx1_ASAP7_75t_R
Rt2 TS2 VREF {1021k*rscale} $ 16 LSB
Xtbuffer3 VSS VDD THERM3 TB3 INVx1_ASAP7_75t_R
Xtswitch3 VSS REF TB3 TS3 INVx1_ASAP7_75t_R
Rt3 TS3 VREF {1021k*rscale} $ 16 LSB
Xtbuffer4 VSS VDD THERM4 TB4 INVx1_ASAP7_75t_R
Xtswitch4 VSS REF TB4 TS4 INVx1_ASAP7_75t_R
Rt4 TS4 VREF {1021k*rscale} $ 16 LSB
Xtbuffer5 VSS VDD THERM5 TB5 INVx1_ASAP7_75t_R
Xtswitch5 VSS REF TB5 TS5 INVx1_ASAP7_75t_R
Rt5 TS5 VREF {1021k*rscale} $ 16 LSB
Xtbuffer6 VSS VDD THERM6 TB6 INVx1_ASAP7_75t_R
Xtswitch6 VSS REF TB6 TS6 INVx1_ASAP7_75t_R
Rt6 TS6 VREF {1021k*rscale} $ 16 LSB
Xtbuffer7 VSS VDD THERM7 TB7 INVx1_ASAP7_75t_R
Xtswitch7 VSS REF TB7 TS7 INVx1_ASAP7_75t_R
Rt7 TS7 VREF {1021k*rscale} $ 16 LSB
Xtbuffer8 VSS VDD THERM8 TB8 INVx1_ASAP7_75t_R
Xtswitch8 VSS REF TB8 TS8 INVx1_ASAP7_75t_R
Rt8 TS8 VREF {1021k*rscale} $ 16 LSB
Xtbuffer9 VSS VDD THERM9 TB9 INVx1_ASAP7_75t_R
Xtswitch9 VSS REF TB9 TS9 INVx1_ASAP7_75t_R
Rt9 TS9 VREF {1021k*rscale} $ 16 LSB
Xtbuffer10 VSS VDD THERM10 TB10 INVx1_ASAP7_75t_R
Xtswitch10 VSS REF TB10 TS10 INVx1_ASAP7_75t_R
Rt10 TS10 VREF {1021k*rscale} $ 16 LSB
Xtbuffer11 VSS VDD THERM11 TB11 INVx1_ASAP7_75t_R
Xtswitch11 VSS REF TB11 TS11 INVx1_ASAP7_75t_R
Rt11 TS11 VREF {1021k*rscale} $ 16 LSB
Xtbuffer12 VSS VDD THERM12 TB12 INVx1_ASAP7_75t_R
Xtswitch12 VSS REF TB12 TS12 INVx1_ASAP7_75t_R
Rt12 TS12 VREF {1021k*rscale} $ 16 LSB
Xtbuffer13 VSS VDD THERM13 TB13 INVx1_ASAP7_75t_R
Xtswitch13 VSS REF TB13 TS13 INVx1_ASAP7_75t_R
Rt13 TS13 VREF {1021k*rscale} $ 16 LSB
Xtbuffer14 VSS VDD THERM14 TB14 INVx1_ASAP7_75t_R
Xtswitch14 VSS REF TB14 TS14 INVx1_ASAP7_75t_R
Rt14 TS14 VREF {1021k*rscale} $ 16 LSB
Xtbuffer15 VSS VDD THERM15 TB15 INVx1_ASAP7_75t_R
Xtswitch15 VSS REF TB15 TS15 INVx1_ASAP7_75t_R
Rt15 TS15 VREF {1021k*rscale} $ 16 LSB
Xtbuffer16 VSS VDD THERM16 TB16 INVx1_ASAP7_75t_R
Xtswitch16 VSS REF TB16 TS16 INVx1_ASAP7_75t_R
Rt16 TS16 VREF {1021k*rscale} $ 16 LSB
Xtbuffer17 VSS VDD THERM17 TB17 INVx1_ASAP7_75t_R
Xtswitch17 VSS REF TB17 TS17 INVx1_ASAP7_75t_R
Rt17 TS17 VREF {1021k*rscale} $ 16 LSB
Xtbuffer18 VSS VDD THERM18 TB18 INVx1_ASAP7_75t_R
Xtswitch18 VSS REF TB18 TS18 INVx1_ASAP7_75t_R
Rt18 TS18 VREF {1021k*rscale} $ 16 LSB
Xtbuffer19 VSS VDD THERM19 TB19 INVx1_ASAP7_75t_R
Xtswitch19 VSS REF TB19 TS19 INVx1_ASAP7_75t_R
Rt19 TS19 VREF {1021k*rscale} $ 16 LSB
Xtbuffer20 VSS VDD THERM20 TB20 INVx1_ASAP7_75t_R
Xtswitch20 VSS REF TB20 TS20 INVx1_ASAP7_75t_R
Rt20 TS20 VREF {1021k*rscale} $ 16 LSB
Xtbuffer21 VSS VDD THERM21 TB21 INVx1_ASAP7_75t_R
Xtswitch21 VSS REF TB21 TS21 INVx1_ASAP7_75t_R
Rt21 TS21 VREF {1021k*rscale} $ 16 LSB
Xtbuffer22 VSS VDD THERM22 TB22 INVx1_ASAP7_75t_R
Xtswitch22 VSS REF TB22 TS22 INVx1_ASAP7_75t_R
Rt22 TS22 VREF {1021k*rscale} $ 16 LSB
Xtbuffer23 VSS VDD THERM23 TB23 INVx1_ASAP7_75t_R
Xtswitch23 VSS REF TB23 TS23 INVx1_ASAP7_75t_R
Rt23 TS23 VREF {1021k*rscale} $ 16 LSB
Xtbuffer24 VSS VDD THERM24 TB24 INVx1_ASAP7_75t_R
Xtswitch24 VSS REF TB24 TS24 INVx1_ASAP7_75t_R
Rt24 TS24 VREF {1021k*rscale} $ 16 LSB
Xtbuffer25 VSS VDD THERM25 TB25 INVx1_ASAP7_75t_R
Xtswitch25 VSS REF TB25 TS25 INVx1_ASAP7_75t_R
Rt25 TS25 VREF {1021k*rscale} $ 16 LSB
Xtbuffer26 VSS VDD THERM26 TB26 INVx1_ASAP7_75t_R
Xtswitch26 VSS REF TB26 TS26 INVx1_ASAP7_75t_R
Rt26 TS26 VREF {1021k*rscale} $ 16 LSB
Xtbuffer27 VSS VDD THERM27 TB27 INVx1_ASAP7_75t_R
Xtswitch27 VSS REF TB27 TS27 INVx1_ASAP7_75t_R
Rt27 TS27 VREF {1021k*rscale} $ 16 LSB
Xtbuffer28 VSS VDD THERM28 TB28 INVx1_ASAP7_75t_R
Xtswitch28 VSS REF TB28 TS28 INVx1_ASAP7_75t_R
Rt28 TS28 VREF {1021k*rscale} $ 16 LSB
Xtbuffer29 VSS VDD THERM29 TB29 INVx1_ASAP7_75t_R
Xtswitch29 VSS REF TB29 TS29 INVx1_ASAP7_75t_R
Rt29 TS29 VREF {1021k*rscale} $ 16 LSB
Xtbuffer30 VSS VDD THERM30 TB30 INVx1_ASAP7_75t_R
Xtswitch30 VSS REF TB30 TS30 INVx1_ASAP7_75t_R
Rt30 TS30 VREF {1021k*rscale} $ 16 LSB

* BINARY UNITS
* A 4-bit R-2R ladder of R = unit/2 gives BIN/16 of REF behind unit/2, so with the output resistor
* the section is one unit weighted BIN/16.
Xbbuffer0 VSS VDD BIN0 BB0 INVx1_ASAP7_75t_R
Xbswitch0 VSS REF BB0 BS0 INVx1_ASAP7_75t_R
Rb0 BS0 LADDER0 {1021k*rscale} $ 2R
Xbbuffer1 VSS VDD BIN1 BB1 INVx1_ASAP7_75t_R
Xbswitch1 VSS REF BB1 BS1 INVx1_ASAP7_75t_R
Rb1 BS1 LADDER1 {1021k*rscale} $ 2R
Xbbuffer2 VSS VDD BIN2 BB2 INVx1_ASAP7_75t_R
Xbswitch2 VSS REF BB2 BS2 INVx1_ASAP7_75t_R
Rb2 BS2 LADDER2 {1021k*rscale} $ 2R
Xbbuffer3 VSS VDD BIN3 BB3 INVx1_ASAP7_75t_R
Xbswitch3 VSS REF BB3 BS3 INVx1_ASAP7_75t_R
Rb3 BS3 LADDER3 {1021k*rscale} $ 2R
Rterminate LADDER0 VSS {1021k*rscale} $ 2R
Rseries0 LADDER0 LADDER1 {510.4k*rscale} $ R
Rseries1 LADDER1 LADDER2 {510.4k*rscale} $ R
Rseries2 LADDER2 LADDER3 {510.4k*rscale} $ R
Rladder LADDER3 VREF {510.4k*rscale} $ R to make one unit

* FILTER
Cfilter VREF VSS {7.5p*cscale} $ 5.3 MHz pole with the ladder's 4k: a code step reaches VREG within the controller's settle slot

* WIRE LOADS
Cw_gate ref_gate VSS {0.15f*wires}
Cw_tb0 TB0 VSS {0.15f*wires}
Cw_ts0 TS0 VSS {0.15f*wires}
Cw_tb1 TB1 VSS {0.15f*wires}
Cw_ts1 TS1 VSS {0.15f*wires}
Cw_tb2 TB2 VSS {0.15f*wires}
Cw_ts2 TS2 VSS {0.15f*wires}
Cw_tb3 TB3 VSS {0.15f*wires}
Cw_ts3 TS3 VSS {0.15f*wires}
Cw_tb4 TB4 VSS {0.15f*wires}
Cw_ts4 TS4 VSS {0.15f*wires}
Cw_tb5 TB5 VSS {0.15f*wires}
Cw_ts5 TS5 VSS {0.15f*wires}
Cw_tb6 TB6 VSS {0.15f*wires}
Cw_ts6 TS6 VSS {0.15f*wires}
Cw_tb7 TB7 VSS {0.15f*wires}
Cw_ts7 TS7 VSS {0.15f*wires}
Cw_tb8 TB8 VSS {0.15f*wires}
Cw_ts8 TS8 VSS {0.15f*wires}
Cw_tb9 TB9 VSS {0.15f*wires}
Cw_ts9 TS9 VSS {0.15f*wires}
Cw_tb10 TB10 VSS {0.15f*wires}
Cw_ts10 TS10 VSS {0.15f*wires}
Cw_tb11 TB11 VSS {0.15f*wires}
Cw_ts11 TS11 VSS {0.15f*wires}
Cw_tb12 TB12 VSS {0.15f*wires}
Cw_ts12 TS12 VSS {0.15f*wires}
Cw_tb13 TB13 VSS {0.15f*wires}
Cw_ts13 TS13 VSS {0.15f*wires}
Cw_tb14 TB14 VSS {0.15f*wires}
Cw_ts14 TS14 VSS {0.15f*wires}
Cw_tb15 TB15 VSS {0.15f*wires}
Cw_ts15 TS15 VSS {0.15f*wires}
Cw_tb16 TB16 VSS {0.15f*wires}
Cw_ts16 TS16 VSS {0.15f*wires}
Cw_tb17 TB17 VSS {0.15f*wires}
Cw_ts17 TS17 VSS {0.15f*wires}
Cw_tb18 TB18 VSS {0.15f*wires}
Cw_ts18 TS18 VSS {0.15f*wires}
Cw_tb19 TB19 VSS {0.15f*wires}
Cw_ts19 TS19 VSS {0.15f*wires}
Cw_tb20 TB20 VSS {0.15f*wires}
Cw_ts20 TS20 VSS {0.15f*wires}
Cw_tb21 TB21 VSS {0.15f*wires}
Cw_ts21 TS21 VSS {0.15f*wires}
Cw_tb22 TB22 VSS {0.15f*wires}
Cw_ts22 TS22 VSS {0.15f*wires}
Cw_tb23 TB23 VSS {0.15f*wires}
Cw_ts23 TS23 VSS {0.15f*wires}
Cw_tb24 TB24 VSS {0.15f*wires}
Cw_ts24 TS24 VSS {0.15f*wires}
Cw_tb25 TB25 VSS {0.15f*wires}
Cw_ts25 TS25 VSS {0.15f*wires}
Cw_tb26 TB26 VSS {0.15f*wires}
Cw_ts26 TS26 VSS {0.15f*wires}
Cw_tb27 TB27 VSS {0.15f*wires}
Cw_ts27 TS27 VSS {0.15f*wires}
Cw_tb28 TB28 VSS {0.15f*wires}
Cw_ts28 TS28 VSS {0.15f*wires}
Cw_tb29 TB29 VSS {0.15f*wires}
Cw_ts29 TS29 VSS {0.15f*wires}
Cw_tb30 TB30 VSS {0.15f*wires}
Cw_ts30 TS30 VSS {0.15f*wires}
Cw_bb0 BB0 VSS {0.15f*wires}
Cw_bs0 BS0 VSS {0.15f*wires}
Cw_ladder0 LADDER0 VSS {0.15f*wires}
Cw_bb1 BB1 VSS {0.15f*wires}
Cw_bs1 BS1 VSS {0.15f*wires}
Cw_ladder1 LADDER1 VSS {0.15f*wires}
Cw_bb2 BB2 VSS {0.15f*wires}
Cw_bs2 BS2 VSS {0.15f*wires}
Cw_ladder2 LADDER2 VSS {0.15f*wires}
Cw_bb3 BB3 VSS {0.15f*wires}
Cw_bs3 BS3 VSS {0.15f*wires}
Cw_ladder3 LADDER3 VSS {0.15f*wires}
.ends dac9
