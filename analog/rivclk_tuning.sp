.subckt rivclk_tuning VDD VSS REF DIV EN PUMP_EN TRIM0 TRIM1
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10
+ THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21
+ THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30
+ BIN0 BIN1 BIN2 BIN3 BB VFINE VREG

* BIAS
xbias VDD VSS EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3 bias_gen
Nspare IBIAS3 IBIAS3 VDD VDD pmos_lvt l=20n nfin=2 $ keeps the spare bias sink in saturation

* PROPORTIONAL PATH
xpfd VDD VSS REF DIV UP UPB DN DNB pfd
xpump VDD VSS PUMP_EN UP UPB DN DNB TRIM0 TRIM1 IBIAS0 VBIAS VFINE charge_pump

* INTEGRAL PATH
xsampler VDD VSS REF DIV BB bb_sampler
xdac VDD VSS IBIAS1
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10
+ THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21
+ THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30
+ BIN0 BIN1 BIN2 BIN3 VREF dac9
xregulator VDD VSS EN IBIAS2 VREF VREG regulator

* WIRES BETWEEN BLOCKS
Cw_vbias VBIAS VSS {1f*wires}
Cw_ibias0 IBIAS0 VSS {1f*wires}
Cw_ibias1 IBIAS1 VSS {1f*wires}
Cw_ibias2 IBIAS2 VSS {1f*wires}
Cw_ibias3 IBIAS3 VSS {1f*wires}
Cw_up UP VSS {1f*wires}
Cw_upb UPB VSS {1f*wires}
Cw_dn DN VSS {1f*wires}
Cw_dnb DNB VSS {1f*wires}
Cw_vref VREF VSS {1f*wires}
.ends rivclk_tuning
