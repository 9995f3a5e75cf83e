.subckt bias_gen VDD VSS EN VBIAS IBIAS0 IBIAS1 IBIAS2 IBIAS3

* ENABLE
Nenable_n enable_b EN VSS VSS nmos_lvt l=20n nfin=1 $ static
Nenable_p enable_b EN VDD VDD pmos_lvt l=20n nfin=1 $ static
Nhead head enable_b VDD VDD pmos_slvt l=20n nfin=16 $ wide: its drop does not scale with rscale
Noff_gate gate enable_b VSS VSS nmos_lvt l=20n nfin=1 $ EN low: sinks off
Noff_vbias VBIAS enable_b VSS VSS nmos_lvt l=20n nfin=1 $ EN low: VBIAS low, no current

* REFERENCE
* The current is VDD less the diode voltage across Rset, so each I*R product downstream holds over rscale.
Rset head gate {36k*rscale}
Ndiode gate gate VSS VSS nmos_rvt l=40n nfin=16 $ weak inversion: small 1/gm against Rset holds I*R over rscale
Cgate gate VSS {2p*cscale} $ supply ripple filter for the sinks

* VBIAS
* A branch of its own: the pump's Rp returns here, and its current must not move the sinks.
Rvbias head VBIAS {36k*rscale}
Nvbias VBIAS VBIAS VSS VSS nmos_rvt l=40n nfin=8 $ half the reference diode sets VBIAS near 0.35 V
Cvbias VBIAS VSS {100p*cscale} $ under 0.1 Rp at the 6.5 MHz crossover, and supply ripple filter

* SINKS
Nsink0 IBIAS0 gate VSS VSS nmos_rvt l=40n nfin=16 $ same as the diode, 10 uA
Nsink1 IBIAS1 gate VSS VSS nmos_rvt l=40n nfin=16 $ same as the diode, 10 uA
Nsink2 IBIAS2 gate VSS VSS nmos_rvt l=40n nfin=16 $ same as the diode, 10 uA
Nsink3 IBIAS3 gate VSS VSS nmos_rvt l=40n nfin=16 $ same as the diode, 10 uA

* WIRE LOADS
C1 enable_b VSS {0.15f*wires}
C2 head VSS {0.15f*wires}
C3 gate VSS {0.15f*wires}
.ends
