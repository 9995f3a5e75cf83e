.subckt divider16 VDD VSS CKDIV DIV8 DIV

* DIVIDE BY 2 CHAIN
Xstage1 VDD VSS CKDIV q1 qb1 tspc_div2
Xstage2 VDD VSS q1 q2 qb2 tspc_div2
Xstage3 VDD VSS q2 DIV8 qb3 tspc_div2
Xstage4 VDD VSS DIV8 DIV qb4 tspc_div2

* WIRE LOADS
C1 q1 VSS {0.15f*wires}
C2 qb1 VSS {0.15f*wires}
C3 q2 VSS {0.15f*wires}
C4 qb2 VSS {0.15f*wires}
C5 qb3 VSS {0.15f*wires}
C6 qb4 VSS {0.15f*wires}
.ends
