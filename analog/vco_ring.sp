.subckt vco_ring VREG VSS VFINE B0 B1 B2 B3 B4 B5 B6 P0 P1 P2 P3 P4 P5 P6 P7
* STAGES
* The first stage takes P7 and P3, so the loop closes with one inversion.
Xs0 P7 P3 P0 P4 VREG VSS VFINE B0 B1 B2 B3 B4 B5 B6 vco_stage
Xs1 P0 P4 P1 P5 VREG VSS VFINE B0 B1 B2 B3 B4 B5 B6 vco_stage
Xs2 P1 P5 P2 P6 VREG VSS VFINE B0 B1 B2 B3 B4 B5 B6 vco_stage
Xs3 P2 P6 P3 P7 VREG VSS VFINE B0 B1 B2 B3 B4 B5 B6 vco_stage

* RING NODE WIRES
Cw0 P0 VSS {1f*wires}
Cw1 P1 VSS {1f*wires}
Cw2 P2 VSS {1f*wires}
Cw3 P3 VSS {1f*wires}
Cw4 P4 VSS {1f*wires}
Cw5 P5 VSS {1f*wires}
Cw6 P6 VSS {1f*wires}
Cw7 P7 VSS {1f*wires}
.ends vco_ring
