.subckt rivclk_analog VDD VSS REF EN PUMP_EN TRIM0 TRIM1
+ B0 B1 B2 B3 B4 B5 B6
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10
+ THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21
+ THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30
+ BIN0 BIN1 BIN2 BIN3
+ BB DIV DIV8 CK0 CK90 CK180 CK270
xtuning VDD VSS REF DIV EN PUMP_EN TRIM0 TRIM1
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10
+ THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21
+ THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30
+ BIN0 BIN1 BIN2 BIN3 BB VFINE VREG rivclk_tuning
xclock VDD VSS VREG VFINE B0 B1 B2 B3 B4 B5 B6 DIV DIV8 CK0 CK90 CK180 CK270 rivclk_clock

* WIRES BETWEEN BLOCKS
Cw_vfine VFINE VSS {1f*wires}
Cw_vreg VREG VSS {1f*wires}
Cw_ref REF VSS {1f*wires}
Cw_en EN VSS {1f*wires}
Cw_pump_en PUMP_EN VSS {1f*wires}
Cw_trim0 TRIM0 VSS {1f*wires}
Cw_trim1 TRIM1 VSS {1f*wires}
Cw_b0 B0 VSS {1f*wires}
Cw_b1 B1 VSS {1f*wires}
Cw_b2 B2 VSS {1f*wires}
Cw_b3 B3 VSS {1f*wires}
Cw_b4 B4 VSS {1f*wires}
Cw_b5 B5 VSS {1f*wires}
Cw_b6 B6 VSS {1f*wires}
Cw_therm0 THERM0 VSS {1f*wires}
Cw_therm1 THERM1 VSS {1f*wires}
Cw_therm2 THERM2 VSS {1f*wires}
Cw_therm3 THERM3 VSS {1f*wires}
Cw_therm4 THERM4 VSS {1f*wires}
Cw_therm5 THERM5 VSS {1f*wires}
Cw_therm6 THERM6 VSS {1f*wires}
Cw_therm7 THERM7 VSS {1f*wires}
Cw_therm8 THERM8 VSS {1f*wires}
Cw_therm9 THERM9 VSS {1f*wires}
Cw_therm10 THERM10 VSS {1f*wires}
Cw_therm11 THERM11 VSS {1f*wires}
Cw_therm12 THERM12 VSS {1f*wires}
Cw_therm13 THERM13 VSS {1f*wires}
Cw_therm14 THERM14 VSS {1f*wires}
Cw_therm15 THERM15 VSS {1f*wires}
Cw_therm16 THERM16 VSS {1f*wires}
Cw_therm17 THERM17 VSS {1f*wires}
Cw_therm18 THERM18 VSS {1f*wires}
Cw_therm19 THERM19 VSS {1f*wires}
Cw_therm20 THERM20 VSS {1f*wires}
Cw_therm21 THERM21 VSS {1f*wires}
Cw_therm22 THERM22 VSS {1f*wires}
Cw_therm23 THERM23 VSS {1f*wires}
Cw_therm24 THERM24 VSS {1f*wires}
Cw_therm25 THERM25 VSS {1f*wires}
Cw_therm26 THERM26 VSS {1f*wires}
Cw_therm27 THERM27 VSS {1f*wires}
Cw_therm28 THERM28 VSS {1f*wires}
Cw_therm29 THERM29 VSS {1f*wires}
Cw_therm30 THERM30 VSS {1f*wires}
Cw_bin0 BIN0 VSS {1f*wires}
Cw_bin1 BIN1 VSS {1f*wires}
Cw_bin2 BIN2 VSS {1f*wires}
Cw_bin3 BIN3 VSS {1f*wires}
Cw_bb BB VSS {1f*wires}
Cw_div DIV VSS {1f*wires}
Cw_div8 DIV8 VSS {1f*wires}
Cw_ck0 CK0 VSS {1f*wires}
Cw_ck90 CK90 VSS {1f*wires}
Cw_ck180 CK180 VSS {1f*wires}
Cw_ck270 CK270 VSS {1f*wires}
.ends rivclk_analog
