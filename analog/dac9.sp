.subckt dac9 VDD VSS IBIAS THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 BIN0 BIN1 BIN2 BIN3 VREF

* REFERENCE
* A shunt loop holds REF at the Vgs of Nsense at the 40 uA that bias_gen sources into IBIAS. At 5 uA a fin the
* sram Vgs sits near its zero temperature coefficient (about 0.53 V, within a few mV over the corners
* with the current following 1/rscale). The largest Vgs that leaves headroom at ss is used, since
* VREF is a fixed fraction of it and 10 mV of its threshold is the window's largest mismatch term.
* REF's load does not change with the code (see OUTPUT AND DUMP), so REF does not step with it.
* VREF's noise is REF's, the master's and the output network's, and it reaches VREG times 1.5. The loop, the
* master, the units and the network run eight times the current of a one-fin unit at the same densities and
* voltages, so their thermal and flicker noise at VREF falls by the root of eight and every pole stays put.
Nsense IBIAS REF VSS VSS nmos_sram l=40n nfin=8 $ 5 uA a fin: zero temperature coefficient
Ninvert ref_gate IBIAS VSS VSS nmos_slvt l=40n nfin=16 $ second gain stage, inverts for negative feedback
Nmirror ref_gate ref_gate VDD VDD pmos_lvt l=40n nfin=8 $ mirror input
Nsource REF ref_gate VDD VDD pmos_lvt l=40n nfin=128 $ 16 times the input: REF's 0.46 mA load
Cref ref_zero VSS {160p*cscale} $ dominant pole of the loop; holds REF against switch kicks
Rzero REF ref_zero {25*rscale} $ zero near 40 MHz cancels the IBIAS pole
Camp IBIAS VSS {160f*cscale} $ keeps the second pole clear

* UNIT CURRENT
* The loop forces the master's current to SET/Rmaster, a resistor ratio times REF, and every unit shares
* the master's gate line and its 0.15 V of source degeneration. SET sits mid-window, so the master's drain
* sees what a unit's drain sees. The amplifier's input pair is 14 mV rms of offset on SET's 0.33 V, and the
* master's own threshold moves every unit with it: these two set the span's spread, the units average out.
* The master is four units, so its thermal noise, which moves every unit, is half a unit's in relative terms.
Rset_ref REF SET {19k*rscale} $ SET at 0.62 REF, 0.327 V; 10 uA, for its noise
Rset_vss SET VSS {31k*rscale}
Rmaster_source VDD master_source {8.15625k*rscale} $ 0.15 V at the master's current
Nmaster MASTER GATE master_source VDD pmos_lvt l=40n nfin=32 $ four units' device and current
Rmaster MASTER VSS {17.659375k*rscale} $ 18.5 uA at SET
Nsense_master load_gate MASTER tail VSS nmos_slvt l=40n nfin=4 $ input pair, weak inversion
Nsense_set GATE SET tail VSS nmos_slvt l=40n nfin=4
Rtail tail VSS {35k*rscale} $ 4 uA tail at 0.14 V
Rload_master VDD load_master_source {75k*rscale} $ 0.15 V: the loads' offsets count about a quarter
Nload_master load_gate load_gate load_master_source VDD pmos_lvt l=40n nfin=4 $ diode on the master's side
Rload_gate VDD load_gate_source {75k*rscale}
Nload_gate GATE load_gate load_gate_source VDD pmos_lvt l=40n nfin=4 $ GATE rises when MASTER rises
Cgate GATE VDD {1.2p*cscale} $ dominant pole of the loop: 10.9 MHz crossover at tt; 1p with a quarter of the amplifier's current slowed VREF's cold start by 0.24 us

* OUTPUT AND DUMP
* VREF is REF through a Thevenin divider, 500 ohm in all, plus the steered current times 500 ohm. The dump is a
* copy of the output network, so a unit's drain sees 0.287 to 0.36 V whichever way it is steered, and
* REF's load (the two dividers) stays the same at every code: the two outputs sum to a constant.
Rpedestal_ref REF VREF {0.91775k*rscale} $ code 0 at 0.2867 V
Rpedestal_vss VREF VSS {1.148875k*rscale} $ completes 500 ohm on VREF with the binary ladder's 25k
Rdump_ref REF DUMP {0.91775k*rscale} $ copy of the output network
Rdump_vss DUMP VSS {1.148875k*rscale}
Cfilter VREF VSS {60p*cscale} $ 5.3 MHz pole with the 500 ohm: a code step reaches VREG within the controller's settle slot
Cdump DUMP VSS {60p*cscale} $ the dump settles as the output does, so REF's load does not step

* THERMOMETER UNITS
* A unit is a degenerated source and a switch pair, so it conducts at every code. Units are pmos_lvt of 8 fins
* at 0.58 uA a fin, in moderate inversion (gm/I about 22 /V): a fin at l=40n reaches strong inversion only
* near 5 uA. 0.15 V across the source resistor takes 10 mV of threshold to about 5% of a unit; at 0.1 V it
* was 7% and the master's share of the span's spread a third larger. At ss a unit keeps about 0.15 V from
* source to drain at VREF 0.36 V, where it is still saturated.
* Current at tt: 35 units and the master, 0.18 mA; the two dividers 0.46 mA; SET, the amplifier and the REF
* loop's mirror about 30 uA; about 0.47 mW in all.
Xtbuffer0 VSS VDD THERM0 TB0 INVx1_ASAP7_75t_R
Xtswitch0 VSS VDD TB0 TS0 INVx1_ASAP7_75t_R
Rtsource0 VDD TSOURCE0 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource0 TDRAIN0 GATE TSOURCE0 VDD pmos_lvt l=40n nfin=8
Ntout0 VREF TB0 TDRAIN0 VDD pmos_lvt l=20n nfin=8 $ on when THERM0 is high
Ntdump0 DUMP TS0 TDRAIN0 VDD pmos_lvt l=20n nfin=8
Xtbuffer1 VSS VDD THERM1 TB1 INVx1_ASAP7_75t_R
Xtswitch1 VSS VDD TB1 TS1 INVx1_ASAP7_75t_R
Rtsource1 VDD TSOURCE1 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource1 TDRAIN1 GATE TSOURCE1 VDD pmos_lvt l=40n nfin=8
Ntout1 VREF TB1 TDRAIN1 VDD pmos_lvt l=20n nfin=8 $ on when THERM1 is high
Ntdump1 DUMP TS1 TDRAIN1 VDD pmos_lvt l=20n nfin=8
Xtbuffer2 VSS VDD THERM2 TB2 INVx1_ASAP7_75t_R
Xtswitch2 VSS VDD TB2 TS2 INVx1_ASAP7_75t_R
Rtsource2 VDD TSOURCE2 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource2 TDRAIN2 GATE TSOURCE2 VDD pmos_lvt l=40n nfin=8
Ntout2 VREF TB2 TDRAIN2 VDD pmos_lvt l=20n nfin=8 $ on when THERM2 is high
Ntdump2 DUMP TS2 TDRAIN2 VDD pmos_lvt l=20n nfin=8
Xtbuffer3 VSS VDD THERM3 TB3 INVx1_ASAP7_75t_R
Xtswitch3 VSS VDD TB3 TS3 INVx1_ASAP7_75t_R
Rtsource3 VDD TSOURCE3 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource3 TDRAIN3 GATE TSOURCE3 VDD pmos_lvt l=40n nfin=8
Ntout3 VREF TB3 TDRAIN3 VDD pmos_lvt l=20n nfin=8 $ on when THERM3 is high
Ntdump3 DUMP TS3 TDRAIN3 VDD pmos_lvt l=20n nfin=8
Xtbuffer4 VSS VDD THERM4 TB4 INVx1_ASAP7_75t_R
Xtswitch4 VSS VDD TB4 TS4 INVx1_ASAP7_75t_R
Rtsource4 VDD TSOURCE4 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource4 TDRAIN4 GATE TSOURCE4 VDD pmos_lvt l=40n nfin=8
Ntout4 VREF TB4 TDRAIN4 VDD pmos_lvt l=20n nfin=8 $ on when THERM4 is high
Ntdump4 DUMP TS4 TDRAIN4 VDD pmos_lvt l=20n nfin=8
Xtbuffer5 VSS VDD THERM5 TB5 INVx1_ASAP7_75t_R
Xtswitch5 VSS VDD TB5 TS5 INVx1_ASAP7_75t_R
Rtsource5 VDD TSOURCE5 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource5 TDRAIN5 GATE TSOURCE5 VDD pmos_lvt l=40n nfin=8
Ntout5 VREF TB5 TDRAIN5 VDD pmos_lvt l=20n nfin=8 $ on when THERM5 is high
Ntdump5 DUMP TS5 TDRAIN5 VDD pmos_lvt l=20n nfin=8
Xtbuffer6 VSS VDD THERM6 TB6 INVx1_ASAP7_75t_R
Xtswitch6 VSS VDD TB6 TS6 INVx1_ASAP7_75t_R
Rtsource6 VDD TSOURCE6 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource6 TDRAIN6 GATE TSOURCE6 VDD pmos_lvt l=40n nfin=8
Ntout6 VREF TB6 TDRAIN6 VDD pmos_lvt l=20n nfin=8 $ on when THERM6 is high
Ntdump6 DUMP TS6 TDRAIN6 VDD pmos_lvt l=20n nfin=8
Xtbuffer7 VSS VDD THERM7 TB7 INVx1_ASAP7_75t_R
Xtswitch7 VSS VDD TB7 TS7 INVx1_ASAP7_75t_R
Rtsource7 VDD TSOURCE7 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource7 TDRAIN7 GATE TSOURCE7 VDD pmos_lvt l=40n nfin=8
Ntout7 VREF TB7 TDRAIN7 VDD pmos_lvt l=20n nfin=8 $ on when THERM7 is high
Ntdump7 DUMP TS7 TDRAIN7 VDD pmos_lvt l=20n nfin=8
Xtbuffer8 VSS VDD THERM8 TB8 INVx1_ASAP7_75t_R
Xtswitch8 VSS VDD TB8 TS8 INVx1_ASAP7_75t_R
Rtsource8 VDD TSOURCE8 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource8 TDRAIN8 GATE TSOURCE8 VDD pmos_lvt l=40n nfin=8
Ntout8 VREF TB8 TDRAIN8 VDD pmos_lvt l=20n nfin=8 $ on when THERM8 is high
Ntdump8 DUMP TS8 TDRAIN8 VDD pmos_lvt l=20n nfin=8
Xtbuffer9 VSS VDD THERM9 TB9 INVx1_ASAP7_75t_R
Xtswitch9 VSS VDD TB9 TS9 INVx1_ASAP7_75t_R
Rtsource9 VDD TSOURCE9 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource9 TDRAIN9 GATE TSOURCE9 VDD pmos_lvt l=40n nfin=8
Ntout9 VREF TB9 TDRAIN9 VDD pmos_lvt l=20n nfin=8 $ on when THERM9 is high
Ntdump9 DUMP TS9 TDRAIN9 VDD pmos_lvt l=20n nfin=8
Xtbuffer10 VSS VDD THERM10 TB10 INVx1_ASAP7_75t_R
Xtswitch10 VSS VDD TB10 TS10 INVx1_ASAP7_75t_R
Rtsource10 VDD TSOURCE10 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource10 TDRAIN10 GATE TSOURCE10 VDD pmos_lvt l=40n nfin=8
Ntout10 VREF TB10 TDRAIN10 VDD pmos_lvt l=20n nfin=8 $ on when THERM10 is high
Ntdump10 DUMP TS10 TDRAIN10 VDD pmos_lvt l=20n nfin=8
Xtbuffer11 VSS VDD THERM11 TB11 INVx1_ASAP7_75t_R
Xtswitch11 VSS VDD TB11 TS11 INVx1_ASAP7_75t_R
Rtsource11 VDD TSOURCE11 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource11 TDRAIN11 GATE TSOURCE11 VDD pmos_lvt l=40n nfin=8
Ntout11 VREF TB11 TDRAIN11 VDD pmos_lvt l=20n nfin=8 $ on when THERM11 is high
Ntdump11 DUMP TS11 TDRAIN11 VDD pmos_lvt l=20n nfin=8
Xtbuffer12 VSS VDD THERM12 TB12 INVx1_ASAP7_75t_R
Xtswitch12 VSS VDD TB12 TS12 INVx1_ASAP7_75t_R
Rtsource12 VDD TSOURCE12 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource12 TDRAIN12 GATE TSOURCE12 VDD pmos_lvt l=40n nfin=8
Ntout12 VREF TB12 TDRAIN12 VDD pmos_lvt l=20n nfin=8 $ on when THERM12 is high
Ntdump12 DUMP TS12 TDRAIN12 VDD pmos_lvt l=20n nfin=8
Xtbuffer13 VSS VDD THERM13 TB13 INVx1_ASAP7_75t_R
Xtswitch13 VSS VDD TB13 TS13 INVx1_ASAP7_75t_R
Rtsource13 VDD TSOURCE13 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource13 TDRAIN13 GATE TSOURCE13 VDD pmos_lvt l=40n nfin=8
Ntout13 VREF TB13 TDRAIN13 VDD pmos_lvt l=20n nfin=8 $ on when THERM13 is high
Ntdump13 DUMP TS13 TDRAIN13 VDD pmos_lvt l=20n nfin=8
Xtbuffer14 VSS VDD THERM14 TB14 INVx1_ASAP7_75t_R
Xtswitch14 VSS VDD TB14 TS14 INVx1_ASAP7_75t_R
Rtsource14 VDD TSOURCE14 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource14 TDRAIN14 GATE TSOURCE14 VDD pmos_lvt l=40n nfin=8
Ntout14 VREF TB14 TDRAIN14 VDD pmos_lvt l=20n nfin=8 $ on when THERM14 is high
Ntdump14 DUMP TS14 TDRAIN14 VDD pmos_lvt l=20n nfin=8
Xtbuffer15 VSS VDD THERM15 TB15 INVx1_ASAP7_75t_R
Xtswitch15 VSS VDD TB15 TS15 INVx1_ASAP7_75t_R
Rtsource15 VDD TSOURCE15 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource15 TDRAIN15 GATE TSOURCE15 VDD pmos_lvt l=40n nfin=8
Ntout15 VREF TB15 TDRAIN15 VDD pmos_lvt l=20n nfin=8 $ on when THERM15 is high
Ntdump15 DUMP TS15 TDRAIN15 VDD pmos_lvt l=20n nfin=8
Xtbuffer16 VSS VDD THERM16 TB16 INVx1_ASAP7_75t_R
Xtswitch16 VSS VDD TB16 TS16 INVx1_ASAP7_75t_R
Rtsource16 VDD TSOURCE16 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource16 TDRAIN16 GATE TSOURCE16 VDD pmos_lvt l=40n nfin=8
Ntout16 VREF TB16 TDRAIN16 VDD pmos_lvt l=20n nfin=8 $ on when THERM16 is high
Ntdump16 DUMP TS16 TDRAIN16 VDD pmos_lvt l=20n nfin=8
Xtbuffer17 VSS VDD THERM17 TB17 INVx1_ASAP7_75t_R
Xtswitch17 VSS VDD TB17 TS17 INVx1_ASAP7_75t_R
Rtsource17 VDD TSOURCE17 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource17 TDRAIN17 GATE TSOURCE17 VDD pmos_lvt l=40n nfin=8
Ntout17 VREF TB17 TDRAIN17 VDD pmos_lvt l=20n nfin=8 $ on when THERM17 is high
Ntdump17 DUMP TS17 TDRAIN17 VDD pmos_lvt l=20n nfin=8
Xtbuffer18 VSS VDD THERM18 TB18 INVx1_ASAP7_75t_R
Xtswitch18 VSS VDD TB18 TS18 INVx1_ASAP7_75t_R
Rtsource18 VDD TSOURCE18 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource18 TDRAIN18 GATE TSOURCE18 VDD pmos_lvt l=40n nfin=8
Ntout18 VREF TB18 TDRAIN18 VDD pmos_lvt l=20n nfin=8 $ on when THERM18 is high
Ntdump18 DUMP TS18 TDRAIN18 VDD pmos_lvt l=20n nfin=8
Xtbuffer19 VSS VDD THERM19 TB19 INVx1_ASAP7_75t_R
Xtswitch19 VSS VDD TB19 TS19 INVx1_ASAP7_75t_R
Rtsource19 VDD TSOURCE19 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource19 TDRAIN19 GATE TSOURCE19 VDD pmos_lvt l=40n nfin=8
Ntout19 VREF TB19 TDRAIN19 VDD pmos_lvt l=20n nfin=8 $ on when THERM19 is high
Ntdump19 DUMP TS19 TDRAIN19 VDD pmos_lvt l=20n nfin=8
Xtbuffer20 VSS VDD THERM20 TB20 INVx1_ASAP7_75t_R
Xtswitch20 VSS VDD TB20 TS20 INVx1_ASAP7_75t_R
Rtsource20 VDD TSOURCE20 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource20 TDRAIN20 GATE TSOURCE20 VDD pmos_lvt l=40n nfin=8
Ntout20 VREF TB20 TDRAIN20 VDD pmos_lvt l=20n nfin=8 $ on when THERM20 is high
Ntdump20 DUMP TS20 TDRAIN20 VDD pmos_lvt l=20n nfin=8
Xtbuffer21 VSS VDD THERM21 TB21 INVx1_ASAP7_75t_R
Xtswitch21 VSS VDD TB21 TS21 INVx1_ASAP7_75t_R
Rtsource21 VDD TSOURCE21 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource21 TDRAIN21 GATE TSOURCE21 VDD pmos_lvt l=40n nfin=8
Ntout21 VREF TB21 TDRAIN21 VDD pmos_lvt l=20n nfin=8 $ on when THERM21 is high
Ntdump21 DUMP TS21 TDRAIN21 VDD pmos_lvt l=20n nfin=8
Xtbuffer22 VSS VDD THERM22 TB22 INVx1_ASAP7_75t_R
Xtswitch22 VSS VDD TB22 TS22 INVx1_ASAP7_75t_R
Rtsource22 VDD TSOURCE22 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource22 TDRAIN22 GATE TSOURCE22 VDD pmos_lvt l=40n nfin=8
Ntout22 VREF TB22 TDRAIN22 VDD pmos_lvt l=20n nfin=8 $ on when THERM22 is high
Ntdump22 DUMP TS22 TDRAIN22 VDD pmos_lvt l=20n nfin=8
Xtbuffer23 VSS VDD THERM23 TB23 INVx1_ASAP7_75t_R
Xtswitch23 VSS VDD TB23 TS23 INVx1_ASAP7_75t_R
Rtsource23 VDD TSOURCE23 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource23 TDRAIN23 GATE TSOURCE23 VDD pmos_lvt l=40n nfin=8
Ntout23 VREF TB23 TDRAIN23 VDD pmos_lvt l=20n nfin=8 $ on when THERM23 is high
Ntdump23 DUMP TS23 TDRAIN23 VDD pmos_lvt l=20n nfin=8
Xtbuffer24 VSS VDD THERM24 TB24 INVx1_ASAP7_75t_R
Xtswitch24 VSS VDD TB24 TS24 INVx1_ASAP7_75t_R
Rtsource24 VDD TSOURCE24 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource24 TDRAIN24 GATE TSOURCE24 VDD pmos_lvt l=40n nfin=8
Ntout24 VREF TB24 TDRAIN24 VDD pmos_lvt l=20n nfin=8 $ on when THERM24 is high
Ntdump24 DUMP TS24 TDRAIN24 VDD pmos_lvt l=20n nfin=8
Xtbuffer25 VSS VDD THERM25 TB25 INVx1_ASAP7_75t_R
Xtswitch25 VSS VDD TB25 TS25 INVx1_ASAP7_75t_R
Rtsource25 VDD TSOURCE25 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource25 TDRAIN25 GATE TSOURCE25 VDD pmos_lvt l=40n nfin=8
Ntout25 VREF TB25 TDRAIN25 VDD pmos_lvt l=20n nfin=8 $ on when THERM25 is high
Ntdump25 DUMP TS25 TDRAIN25 VDD pmos_lvt l=20n nfin=8
Xtbuffer26 VSS VDD THERM26 TB26 INVx1_ASAP7_75t_R
Xtswitch26 VSS VDD TB26 TS26 INVx1_ASAP7_75t_R
Rtsource26 VDD TSOURCE26 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource26 TDRAIN26 GATE TSOURCE26 VDD pmos_lvt l=40n nfin=8
Ntout26 VREF TB26 TDRAIN26 VDD pmos_lvt l=20n nfin=8 $ on when THERM26 is high
Ntdump26 DUMP TS26 TDRAIN26 VDD pmos_lvt l=20n nfin=8
Xtbuffer27 VSS VDD THERM27 TB27 INVx1_ASAP7_75t_R
Xtswitch27 VSS VDD TB27 TS27 INVx1_ASAP7_75t_R
Rtsource27 VDD TSOURCE27 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource27 TDRAIN27 GATE TSOURCE27 VDD pmos_lvt l=40n nfin=8
Ntout27 VREF TB27 TDRAIN27 VDD pmos_lvt l=20n nfin=8 $ on when THERM27 is high
Ntdump27 DUMP TS27 TDRAIN27 VDD pmos_lvt l=20n nfin=8
Xtbuffer28 VSS VDD THERM28 TB28 INVx1_ASAP7_75t_R
Xtswitch28 VSS VDD TB28 TS28 INVx1_ASAP7_75t_R
Rtsource28 VDD TSOURCE28 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource28 TDRAIN28 GATE TSOURCE28 VDD pmos_lvt l=40n nfin=8
Ntout28 VREF TB28 TDRAIN28 VDD pmos_lvt l=20n nfin=8 $ on when THERM28 is high
Ntdump28 DUMP TS28 TDRAIN28 VDD pmos_lvt l=20n nfin=8
Xtbuffer29 VSS VDD THERM29 TB29 INVx1_ASAP7_75t_R
Xtswitch29 VSS VDD TB29 TS29 INVx1_ASAP7_75t_R
Rtsource29 VDD TSOURCE29 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource29 TDRAIN29 GATE TSOURCE29 VDD pmos_lvt l=40n nfin=8
Ntout29 VREF TB29 TDRAIN29 VDD pmos_lvt l=20n nfin=8 $ on when THERM29 is high
Ntdump29 DUMP TS29 TDRAIN29 VDD pmos_lvt l=20n nfin=8
Xtbuffer30 VSS VDD THERM30 TB30 INVx1_ASAP7_75t_R
Xtswitch30 VSS VDD TB30 TS30 INVx1_ASAP7_75t_R
Rtsource30 VDD TSOURCE30 {32.625k*rscale} $ 16 LSB, 0.15 V of degeneration
Ntsource30 TDRAIN30 GATE TSOURCE30 VDD pmos_lvt l=40n nfin=8
Ntout30 VREF TB30 TDRAIN30 VDD pmos_lvt l=20n nfin=8 $ on when THERM30 is high
Ntdump30 DUMP TS30 TDRAIN30 VDD pmos_lvt l=20n nfin=8

* BINARY UNITS
* Four sources of a thermometer unit's size, so the bits sit at the units' current density, each steered
* into a node of an R-2R current divider: bit k reaches VREF as 2^k/16 of a unit, 1 to 8 LSB, behind a 25k
* shunt. The dump has the same ladder. The ladder nodes sit at 0.02 to 0.23 V and a bit's switch runs near
* its threshold, so a bit's drain sits at 0.24 to 0.27 V and its current under 1% above a unit's.
Xbbuffer0 VSS VDD BIN0 BB0 INVx1_ASAP7_75t_R
Xbswitch0 VSS VDD BB0 BS0 INVx1_ASAP7_75t_R
Rbsource0 VDD BSOURCE0 {32.625k*rscale} $ 1 LSB through the ladder
Nbsource0 BDRAIN0 GATE BSOURCE0 VDD pmos_lvt l=40n nfin=8
Nbout0 LADDER0 BB0 BDRAIN0 VDD pmos_lvt l=20n nfin=8 $ on when BIN0 is high
Nbdump0 DLADDER0 BS0 BDRAIN0 VDD pmos_lvt l=20n nfin=8
Xbbuffer1 VSS VDD BIN1 BB1 INVx1_ASAP7_75t_R
Xbswitch1 VSS VDD BB1 BS1 INVx1_ASAP7_75t_R
Rbsource1 VDD BSOURCE1 {32.625k*rscale} $ 2 LSB through the ladder
Nbsource1 BDRAIN1 GATE BSOURCE1 VDD pmos_lvt l=40n nfin=8
Nbout1 LADDER1 BB1 BDRAIN1 VDD pmos_lvt l=20n nfin=8 $ on when BIN1 is high
Nbdump1 DLADDER1 BS1 BDRAIN1 VDD pmos_lvt l=20n nfin=8
Xbbuffer2 VSS VDD BIN2 BB2 INVx1_ASAP7_75t_R
Xbswitch2 VSS VDD BB2 BS2 INVx1_ASAP7_75t_R
Rbsource2 VDD BSOURCE2 {32.625k*rscale} $ 4 LSB through the ladder
Nbsource2 BDRAIN2 GATE BSOURCE2 VDD pmos_lvt l=40n nfin=8
Nbout2 LADDER2 BB2 BDRAIN2 VDD pmos_lvt l=20n nfin=8 $ on when BIN2 is high
Nbdump2 DLADDER2 BS2 BDRAIN2 VDD pmos_lvt l=20n nfin=8
Xbbuffer3 VSS VDD BIN3 BB3 INVx1_ASAP7_75t_R
Xbswitch3 VSS VDD BB3 BS3 INVx1_ASAP7_75t_R
Rbsource3 VDD BSOURCE3 {32.625k*rscale} $ 8 LSB through the ladder
Nbsource3 BDRAIN3 GATE BSOURCE3 VDD pmos_lvt l=40n nfin=8
Nbout3 LADDER3 BB3 BDRAIN3 VDD pmos_lvt l=20n nfin=8 $ on when BIN3 is high
Nbdump3 DLADDER3 BS3 BDRAIN3 VDD pmos_lvt l=20n nfin=8
Rterminate LADDER0 VSS {25k*rscale} $ 2R
Rleg0 LADDER0 VSS {25k*rscale} $ 2R
Rleg1 LADDER1 VSS {25k*rscale} $ 2R
Rleg2 LADDER2 VSS {25k*rscale} $ 2R
Rleg3 LADDER3 VSS {25k*rscale} $ 2R
Rseries0 LADDER0 LADDER1 {12.5k*rscale} $ R
Rseries1 LADDER1 LADDER2 {12.5k*rscale} $ R
Rseries2 LADDER2 LADDER3 {12.5k*rscale} $ R
Rladder LADDER3 VREF {12.5k*rscale} $ R: the ladder is 2R behind VREF
Rdterminate DLADDER0 VSS {25k*rscale} $ 2R
Rdleg0 DLADDER0 VSS {25k*rscale} $ 2R
Rdleg1 DLADDER1 VSS {25k*rscale} $ 2R
Rdleg2 DLADDER2 VSS {25k*rscale} $ 2R
Rdleg3 DLADDER3 VSS {25k*rscale} $ 2R
Rdseries0 DLADDER0 DLADDER1 {12.5k*rscale} $ R
Rdseries1 DLADDER1 DLADDER2 {12.5k*rscale} $ R
Rdseries2 DLADDER2 DLADDER3 {12.5k*rscale} $ R
Rdladder DLADDER3 DUMP {12.5k*rscale} $ R: the ladder is 2R behind DUMP

* WIRE LOADS
Cw_ref_gate ref_gate VSS {0.15f*wires}
Cw_ref_zero ref_zero VSS {0.15f*wires}
Cw_ref REF VSS {0.15f*wires}
Cw_set SET VSS {0.15f*wires}
Cw_master_source master_source VSS {0.15f*wires}
Cw_master MASTER VSS {0.15f*wires}
Cw_gate GATE VSS {0.15f*wires}
Cw_tail tail VSS {0.15f*wires}
Cw_load_gate load_gate VSS {0.15f*wires}
Cw_load_master_source load_master_source VSS {0.15f*wires}
Cw_load_gate_source load_gate_source VSS {0.15f*wires}
Cw_dump DUMP VSS {0.15f*wires}
Cw_tb0 TB0 VSS {0.15f*wires}
Cw_ts0 TS0 VSS {0.15f*wires}
Cw_tsource0 TSOURCE0 VSS {0.15f*wires}
Cw_tdrain0 TDRAIN0 VSS {0.15f*wires}
Cw_tb1 TB1 VSS {0.15f*wires}
Cw_ts1 TS1 VSS {0.15f*wires}
Cw_tsource1 TSOURCE1 VSS {0.15f*wires}
Cw_tdrain1 TDRAIN1 VSS {0.15f*wires}
Cw_tb2 TB2 VSS {0.15f*wires}
Cw_ts2 TS2 VSS {0.15f*wires}
Cw_tsource2 TSOURCE2 VSS {0.15f*wires}
Cw_tdrain2 TDRAIN2 VSS {0.15f*wires}
Cw_tb3 TB3 VSS {0.15f*wires}
Cw_ts3 TS3 VSS {0.15f*wires}
Cw_tsource3 TSOURCE3 VSS {0.15f*wires}
Cw_tdrain3 TDRAIN3 VSS {0.15f*wires}
Cw_tb4 TB4 VSS {0.15f*wires}
Cw_ts4 TS4 VSS {0.15f*wires}
Cw_tsource4 TSOURCE4 VSS {0.15f*wires}
Cw_tdrain4 TDRAIN4 VSS {0.15f*wires}
Cw_tb5 TB5 VSS {0.15f*wires}
Cw_ts5 TS5 VSS {0.15f*wires}
Cw_tsource5 TSOURCE5 VSS {0.15f*wires}
Cw_tdrain5 TDRAIN5 VSS {0.15f*wires}
Cw_tb6 TB6 VSS {0.15f*wires}
Cw_ts6 TS6 VSS {0.15f*wires}
Cw_tsource6 TSOURCE6 VSS {0.15f*wires}
Cw_tdrain6 TDRAIN6 VSS {0.15f*wires}
Cw_tb7 TB7 VSS {0.15f*wires}
Cw_ts7 TS7 VSS {0.15f*wires}
Cw_tsource7 TSOURCE7 VSS {0.15f*wires}
Cw_tdrain7 TDRAIN7 VSS {0.15f*wires}
Cw_tb8 TB8 VSS {0.15f*wires}
Cw_ts8 TS8 VSS {0.15f*wires}
Cw_tsource8 TSOURCE8 VSS {0.15f*wires}
Cw_tdrain8 TDRAIN8 VSS {0.15f*wires}
Cw_tb9 TB9 VSS {0.15f*wires}
Cw_ts9 TS9 VSS {0.15f*wires}
Cw_tsource9 TSOURCE9 VSS {0.15f*wires}
Cw_tdrain9 TDRAIN9 VSS {0.15f*wires}
Cw_tb10 TB10 VSS {0.15f*wires}
Cw_ts10 TS10 VSS {0.15f*wires}
Cw_tsource10 TSOURCE10 VSS {0.15f*wires}
Cw_tdrain10 TDRAIN10 VSS {0.15f*wires}
Cw_tb11 TB11 VSS {0.15f*wires}
Cw_ts11 TS11 VSS {0.15f*wires}
Cw_tsource11 TSOURCE11 VSS {0.15f*wires}
Cw_tdrain11 TDRAIN11 VSS {0.15f*wires}
Cw_tb12 TB12 VSS {0.15f*wires}
Cw_ts12 TS12 VSS {0.15f*wires}
Cw_tsource12 TSOURCE12 VSS {0.15f*wires}
Cw_tdrain12 TDRAIN12 VSS {0.15f*wires}
Cw_tb13 TB13 VSS {0.15f*wires}
Cw_ts13 TS13 VSS {0.15f*wires}
Cw_tsource13 TSOURCE13 VSS {0.15f*wires}
Cw_tdrain13 TDRAIN13 VSS {0.15f*wires}
Cw_tb14 TB14 VSS {0.15f*wires}
Cw_ts14 TS14 VSS {0.15f*wires}
Cw_tsource14 TSOURCE14 VSS {0.15f*wires}
Cw_tdrain14 TDRAIN14 VSS {0.15f*wires}
Cw_tb15 TB15 VSS {0.15f*wires}
Cw_ts15 TS15 VSS {0.15f*wires}
Cw_tsource15 TSOURCE15 VSS {0.15f*wires}
Cw_tdrain15 TDRAIN15 VSS {0.15f*wires}
Cw_tb16 TB16 VSS {0.15f*wires}
Cw_ts16 TS16 VSS {0.15f*wires}
Cw_tsource16 TSOURCE16 VSS {0.15f*wires}
Cw_tdrain16 TDRAIN16 VSS {0.15f*wires}
Cw_tb17 TB17 VSS {0.15f*wires}
Cw_ts17 TS17 VSS {0.15f*wires}
Cw_tsource17 TSOURCE17 VSS {0.15f*wires}
Cw_tdrain17 TDRAIN17 VSS {0.15f*wires}
Cw_tb18 TB18 VSS {0.15f*wires}
Cw_ts18 TS18 VSS {0.15f*wires}
Cw_tsource18 TSOURCE18 VSS {0.15f*wires}
Cw_tdrain18 TDRAIN18 VSS {0.15f*wires}
Cw_tb19 TB19 VSS {0.15f*wires}
Cw_ts19 TS19 VSS {0.15f*wires}
Cw_tsource19 TSOURCE19 VSS {0.15f*wires}
Cw_tdrain19 TDRAIN19 VSS {0.15f*wires}
Cw_tb20 TB20 VSS {0.15f*wires}
Cw_ts20 TS20 VSS {0.15f*wires}
Cw_tsource20 TSOURCE20 VSS {0.15f*wires}
Cw_tdrain20 TDRAIN20 VSS {0.15f*wires}
Cw_tb21 TB21 VSS {0.15f*wires}
Cw_ts21 TS21 VSS {0.15f*wires}
Cw_tsource21 TSOURCE21 VSS {0.15f*wires}
Cw_tdrain21 TDRAIN21 VSS {0.15f*wires}
Cw_tb22 TB22 VSS {0.15f*wires}
Cw_ts22 TS22 VSS {0.15f*wires}
Cw_tsource22 TSOURCE22 VSS {0.15f*wires}
Cw_tdrain22 TDRAIN22 VSS {0.15f*wires}
Cw_tb23 TB23 VSS {0.15f*wires}
Cw_ts23 TS23 VSS {0.15f*wires}
Cw_tsource23 TSOURCE23 VSS {0.15f*wires}
Cw_tdrain23 TDRAIN23 VSS {0.15f*wires}
Cw_tb24 TB24 VSS {0.15f*wires}
Cw_ts24 TS24 VSS {0.15f*wires}
Cw_tsource24 TSOURCE24 VSS {0.15f*wires}
Cw_tdrain24 TDRAIN24 VSS {0.15f*wires}
Cw_tb25 TB25 VSS {0.15f*wires}
Cw_ts25 TS25 VSS {0.15f*wires}
Cw_tsource25 TSOURCE25 VSS {0.15f*wires}
Cw_tdrain25 TDRAIN25 VSS {0.15f*wires}
Cw_tb26 TB26 VSS {0.15f*wires}
Cw_ts26 TS26 VSS {0.15f*wires}
Cw_tsource26 TSOURCE26 VSS {0.15f*wires}
Cw_tdrain26 TDRAIN26 VSS {0.15f*wires}
Cw_tb27 TB27 VSS {0.15f*wires}
Cw_ts27 TS27 VSS {0.15f*wires}
Cw_tsource27 TSOURCE27 VSS {0.15f*wires}
Cw_tdrain27 TDRAIN27 VSS {0.15f*wires}
Cw_tb28 TB28 VSS {0.15f*wires}
Cw_ts28 TS28 VSS {0.15f*wires}
Cw_tsource28 TSOURCE28 VSS {0.15f*wires}
Cw_tdrain28 TDRAIN28 VSS {0.15f*wires}
Cw_tb29 TB29 VSS {0.15f*wires}
Cw_ts29 TS29 VSS {0.15f*wires}
Cw_tsource29 TSOURCE29 VSS {0.15f*wires}
Cw_tdrain29 TDRAIN29 VSS {0.15f*wires}
Cw_tb30 TB30 VSS {0.15f*wires}
Cw_ts30 TS30 VSS {0.15f*wires}
Cw_tsource30 TSOURCE30 VSS {0.15f*wires}
Cw_tdrain30 TDRAIN30 VSS {0.15f*wires}
Cw_bb0 BB0 VSS {0.15f*wires}
Cw_bs0 BS0 VSS {0.15f*wires}
Cw_bsource0 BSOURCE0 VSS {0.15f*wires}
Cw_bdrain0 BDRAIN0 VSS {0.15f*wires}
Cw_ladder0 LADDER0 VSS {0.15f*wires}
Cw_dladder0 DLADDER0 VSS {0.15f*wires}
Cw_bb1 BB1 VSS {0.15f*wires}
Cw_bs1 BS1 VSS {0.15f*wires}
Cw_bsource1 BSOURCE1 VSS {0.15f*wires}
Cw_bdrain1 BDRAIN1 VSS {0.15f*wires}
Cw_ladder1 LADDER1 VSS {0.15f*wires}
Cw_dladder1 DLADDER1 VSS {0.15f*wires}
Cw_bb2 BB2 VSS {0.15f*wires}
Cw_bs2 BS2 VSS {0.15f*wires}
Cw_bsource2 BSOURCE2 VSS {0.15f*wires}
Cw_bdrain2 BDRAIN2 VSS {0.15f*wires}
Cw_ladder2 LADDER2 VSS {0.15f*wires}
Cw_dladder2 DLADDER2 VSS {0.15f*wires}
Cw_bb3 BB3 VSS {0.15f*wires}
Cw_bs3 BS3 VSS {0.15f*wires}
Cw_bsource3 BSOURCE3 VSS {0.15f*wires}
Cw_bdrain3 BDRAIN3 VSS {0.15f*wires}
Cw_ladder3 LADDER3 VSS {0.15f*wires}
Cw_dladder3 DLADDER3 VSS {0.15f*wires}
.ends dac9
