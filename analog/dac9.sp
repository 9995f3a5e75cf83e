.subckt dac9 VDD VSS IBIAS THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 BIN0 BIN1 BIN2 BIN3 VREF

* BIAS
* The sources run in weak inversion at about 25 nA a fin, so the pedestal of over 2000 LSB costs little power.
* High-threshold devices keep the on gate drive near 0.19 V at ss and 125 C, so an off unit leaks under 2%.
Nmdiode IBIAS IBIAS VDD VDD pmos_sram l=40n nfin=400 $ IBIAS over 400 fins sets the LSB current
Nmped VREF IBIAS VDD VDD pmos_sram l=40n nfin=2264 $ pedestal: VREF at code 0 over the LSB step, trimmed in simulation for the mirror's drain-voltage error
Cbp IBIAS VDD {10p*cscale} $ holds the master line against kicks through the copy

* SWITCH RAIL
* The inverters that switch the unit gates dump gate charge and crowbar current into the rail they pull
* down to. On the master line that charge shifted the pedestal by several LSB while the code dithered,
* so the rail is a copy of the master with its own diode.
Nmcopy COPY IBIAS VDD VDD pmos_sram l=40n nfin=400 $ copies the master current
Nmsink COPY COPY VSS VSS nmos_lvt l=40n nfin=4 $ diode for the copy
Nmrail RAIL COPY VSS VSS nmos_lvt l=40n nfin=4 $ mirrors the copy into the rail
Nmraildiode RAIL RAIL VDD VDD pmos_sram l=40n nfin=400 $ rail at the master's gate voltage
Crail RAIL VDD {20p*cscale} $ absorbs the switching kicks
Cw_copy COPY VSS {0.15f*wires}
Cw_rail RAIL VSS {0.15f*wires}

* THERMOMETER UNITS
Xtinv0 RAIL VDD THERM0 TG0 INVx1_ASAP7_75t_R
Nmt0 VREF TG0 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv1 RAIL VDD THERM1 TG1 INVx1_ASAP7_75t_R
Nmt1 VREF TG1 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv2 RAIL VDD THERM2 TG2 INVx1_ASAP7_75t_R
Nmt2 VREF TG2 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv3 RAIL VDD THERM3 TG3 INVx1_ASAP7_75t_R
Nmt3 VREF TG3 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv4 RAIL VDD THERM4 TG4 INVx1_ASAP7_75t_R
Nmt4 VREF TG4 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv5 RAIL VDD THERM5 TG5 INVx1_ASAP7_75t_R
Nmt5 VREF TG5 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv6 RAIL VDD THERM6 TG6 INVx1_ASAP7_75t_R
Nmt6 VREF TG6 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv7 RAIL VDD THERM7 TG7 INVx1_ASAP7_75t_R
Nmt7 VREF TG7 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv8 RAIL VDD THERM8 TG8 INVx1_ASAP7_75t_R
Nmt8 VREF TG8 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv9 RAIL VDD THERM9 TG9 INVx1_ASAP7_75t_R
Nmt9 VREF TG9 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv10 RAIL VDD THERM10 TG10 INVx1_ASAP7_75t_R
Nmt10 VREF TG10 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv11 RAIL VDD THERM11 TG11 INVx1_ASAP7_75t_R
Nmt11 VREF TG11 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv12 RAIL VDD THERM12 TG12 INVx1_ASAP7_75t_R
Nmt12 VREF TG12 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv13 RAIL VDD THERM13 TG13 INVx1_ASAP7_75t_R
Nmt13 VREF TG13 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv14 RAIL VDD THERM14 TG14 INVx1_ASAP7_75t_R
Nmt14 VREF TG14 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv15 RAIL VDD THERM15 TG15 INVx1_ASAP7_75t_R
Nmt15 VREF TG15 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv16 RAIL VDD THERM16 TG16 INVx1_ASAP7_75t_R
Nmt16 VREF TG16 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv17 RAIL VDD THERM17 TG17 INVx1_ASAP7_75t_R
Nmt17 VREF TG17 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv18 RAIL VDD THERM18 TG18 INVx1_ASAP7_75t_R
Nmt18 VREF TG18 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv19 RAIL VDD THERM19 TG19 INVx1_ASAP7_75t_R
Nmt19 VREF TG19 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv20 RAIL VDD THERM20 TG20 INVx1_ASAP7_75t_R
Nmt20 VREF TG20 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv21 RAIL VDD THERM21 TG21 INVx1_ASAP7_75t_R
Nmt21 VREF TG21 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv22 RAIL VDD THERM22 TG22 INVx1_ASAP7_75t_R
Nmt22 VREF TG22 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv23 RAIL VDD THERM23 TG23 INVx1_ASAP7_75t_R
Nmt23 VREF TG23 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv24 RAIL VDD THERM24 TG24 INVx1_ASAP7_75t_R
Nmt24 VREF TG24 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv25 RAIL VDD THERM25 TG25 INVx1_ASAP7_75t_R
Nmt25 VREF TG25 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv26 RAIL VDD THERM26 TG26 INVx1_ASAP7_75t_R
Nmt26 VREF TG26 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv27 RAIL VDD THERM27 TG27 INVx1_ASAP7_75t_R
Nmt27 VREF TG27 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv28 RAIL VDD THERM28 TG28 INVx1_ASAP7_75t_R
Nmt28 VREF TG28 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv29 RAIL VDD THERM29 TG29 INVx1_ASAP7_75t_R
Nmt29 VREF TG29 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB
Xtinv30 RAIL VDD THERM30 TG30 INVx1_ASAP7_75t_R
Nmt30 VREF TG30 VDD VDD pmos_sram l=40n nfin=16 $ 16 LSB

* BINARY UNITS
Xbinv0 RAIL VDD BIN0 BG0 INVx1_ASAP7_75t_R
Nmb0 VREF BG0 VDD VDD pmos_sram l=40n nfin=1 $ 1 LSB
Xbinv1 RAIL VDD BIN1 BG1 INVx1_ASAP7_75t_R
Nmb1 VREF BG1 VDD VDD pmos_sram l=40n nfin=2 $ 2 LSB
Xbinv2 RAIL VDD BIN2 BG2 INVx1_ASAP7_75t_R
Nmb2 VREF BG2 VDD VDD pmos_sram l=40n nfin=4 $ 4 LSB
Xbinv3 RAIL VDD BIN3 BG3 INVx1_ASAP7_75t_R
Nmb3 VREF BG3 VDD VDD pmos_sram l=40n nfin=8 $ 8 LSB

* LOAD AND FILTER
Rload VREF VSS {5.5k*rscale} $ same kind as the bias resistor, so VREF holds over rscale
Cfilter VREF VSS {15p*cscale} $ 2 MHz pole with Rload filters the sources' noise

* WIRE LOADS

Cw_tg0 TG0 VSS {0.15f*wires}
Cw_tg1 TG1 VSS {0.15f*wires}
Cw_tg2 TG2 VSS {0.15f*wires}
Cw_tg3 TG3 VSS {0.15f*wires}
Cw_tg4 TG4 VSS {0.15f*wires}
Cw_tg5 TG5 VSS {0.15f*wires}
Cw_tg6 TG6 VSS {0.15f*wires}
Cw_tg7 TG7 VSS {0.15f*wires}
Cw_tg8 TG8 VSS {0.15f*wires}
Cw_tg9 TG9 VSS {0.15f*wires}
Cw_tg10 TG10 VSS {0.15f*wires}
Cw_tg11 TG11 VSS {0.15f*wires}
Cw_tg12 TG12 VSS {0.15f*wires}
Cw_tg13 TG13 VSS {0.15f*wires}
Cw_tg14 TG14 VSS {0.15f*wires}
Cw_tg15 TG15 VSS {0.15f*wires}
Cw_tg16 TG16 VSS {0.15f*wires}
Cw_tg17 TG17 VSS {0.15f*wires}
Cw_tg18 TG18 VSS {0.15f*wires}
Cw_tg19 TG19 VSS {0.15f*wires}
Cw_tg20 TG20 VSS {0.15f*wires}
Cw_tg21 TG21 VSS {0.15f*wires}
Cw_tg22 TG22 VSS {0.15f*wires}
Cw_tg23 TG23 VSS {0.15f*wires}
Cw_tg24 TG24 VSS {0.15f*wires}
Cw_tg25 TG25 VSS {0.15f*wires}
Cw_tg26 TG26 VSS {0.15f*wires}
Cw_tg27 TG27 VSS {0.15f*wires}
Cw_tg28 TG28 VSS {0.15f*wires}
Cw_tg29 TG29 VSS {0.15f*wires}
Cw_tg30 TG30 VSS {0.15f*wires}
Cw_bg0 BG0 VSS {0.15f*wires}
Cw_bg1 BG1 VSS {0.15f*wires}
Cw_bg2 BG2 VSS {0.15f*wires}
Cw_bg3 BG3 VSS {0.15f*wires}
.ends dac9
