.subckt quad_buffer VDD VSS VREG P0 P1 P2 P3 P4 P5 P6 P7 CK0 CK90 CK180 CK270 CKDIV

* Each output averages three ring nodes on capacitors, 1:3:1, into an inverter held at its own
* trip point by a resistor, then two inverters restore the edge into the serializer load. The
* capacitors carry no threshold offset, and the resistor holds the bias at the trip point whatever
* the inverter's offset, so the duty cycle stays near 50%. CK0 lines up with P7, P0 and P1, the
* complements of P3, P4 and P5, after three inversions.

* CK0 FROM P3 P4 P5
C0a P3 avg0 {1.6f*cscale} $ neighbour weight 1
C0b P4 avg0 {4.8f*cscale} $ centre weight 3, beats 1:2:1 over the seeds
C0c P5 avg0 {1.6f*cscale} $ neighbour weight 1
R0f avg0 in0 {30k*rscale} $ bias settles in about 0.4 ns, corner near 0.4 GHz
N0n in0 avg0 foot VSS nmos_slvt l=20n nfin=4 $ 2 fins spread more over the seeds
N0p in0 avg0 VDD VDD pmos_slvt l=20n nfin=4 $ equal to the NMOS
Nn0m mid0 in0 VSS VSS nmos_slvt l=20n nfin=10 $ taper toward the output stage
Np0m mid0 in0 VDD VDD pmos_slvt l=20n nfin=10 $ taper toward the output stage
Nn0o CK0 mid0 VSS VSS nmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
Np0o CK0 mid0 VDD VDD pmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
C0w avg0 VSS {0.15f*wires}
C0i in0 VSS {0.15f*wires}
C0m mid0 VSS {0.15f*wires}

* CK90 FROM P5 P6 P7
C1a P5 avg1 {1.6f*cscale} $ neighbour weight 1
C1b P6 avg1 {4.8f*cscale} $ centre weight 3
C1c P7 avg1 {1.6f*cscale} $ neighbour weight 1
R1f avg1 in1 {30k*rscale} $ as R0f
N1n in1 avg1 foot VSS nmos_slvt l=20n nfin=4 $ as N0n
N1p in1 avg1 VDD VDD pmos_slvt l=20n nfin=4 $ as N0p
Nn1m mid1 in1 VSS VSS nmos_slvt l=20n nfin=10 $ as Nn0m
Np1m mid1 in1 VDD VDD pmos_slvt l=20n nfin=10 $ as Np0m
Nn1o CK90 mid1 VSS VSS nmos_slvt l=20n nfin=24 $ as Nn0o
Np1o CK90 mid1 VDD VDD pmos_slvt l=20n nfin=24 $ as Np0o
C1w avg1 VSS {0.15f*wires}
C1i in1 VSS {0.15f*wires}
C1m mid1 VSS {0.15f*wires}

* CK180 FROM P7 P0 P1
C2a P7 avg2 {1.6f*cscale} $ neighbour weight 1
C2b P0 avg2 {4.8f*cscale} $ centre weight 3
C2c P1 avg2 {1.6f*cscale} $ neighbour weight 1
R2f avg2 in2 {30k*rscale} $ as R0f
N2n in2 avg2 foot VSS nmos_slvt l=20n nfin=4 $ as N0n
N2p in2 avg2 VDD VDD pmos_slvt l=20n nfin=4 $ as N0p
Nn2m mid2 in2 VSS VSS nmos_slvt l=20n nfin=10 $ as Nn0m
Np2m mid2 in2 VDD VDD pmos_slvt l=20n nfin=10 $ as Np0m
Nn2o CK180 mid2 VSS VSS nmos_slvt l=20n nfin=24 $ as Nn0o
Np2o CK180 mid2 VDD VDD pmos_slvt l=20n nfin=24 $ as Np0o
C2w avg2 VSS {0.15f*wires}
C2i in2 VSS {0.15f*wires}
C2m mid2 VSS {0.15f*wires}

* CK270 FROM P1 P2 P3
C3a P1 avg3 {1.6f*cscale} $ neighbour weight 1
C3b P2 avg3 {4.8f*cscale} $ centre weight 3
C3c P3 avg3 {1.6f*cscale} $ neighbour weight 1
R3f avg3 in3 {30k*rscale} $ as R0f
N3n in3 avg3 foot VSS nmos_slvt l=20n nfin=4 $ as N0n
N3p in3 avg3 VDD VDD pmos_slvt l=20n nfin=4 $ as N0p
Nn3m mid3 in3 VSS VSS nmos_slvt l=20n nfin=10 $ as Nn0m
Np3m mid3 in3 VDD VDD pmos_slvt l=20n nfin=10 $ as Np0m
Nn3o CK270 mid3 VSS VSS nmos_slvt l=20n nfin=24 $ as Nn0o
Np3o CK270 mid3 VDD VDD pmos_slvt l=20n nfin=24 $ as Np0o
C3w avg3 VSS {0.15f*wires}
C3i in3 VSS {0.15f*wires}
C3m mid3 VSS {0.15f*wires}

* COMPLEMENTARY COUPLING
* Weak inverter pairs between the self-biased stages of complementary outputs, so an edge of CK0
* averages with the opposite edge of CK180.
Nx0n in2 in0 foot VSS nmos_slvt l=20n nfin=2 $ half the self-biased stage
Nx0p in2 in0 VDD VDD pmos_slvt l=20n nfin=2 $ half the self-biased stage
Nx2n in0 in2 foot VSS nmos_slvt l=20n nfin=2 $ as Nx0n
Nx2p in0 in2 VDD VDD pmos_slvt l=20n nfin=2 $ as Nx0p
Nx1n in3 in1 foot VSS nmos_slvt l=20n nfin=2 $ as Nx0n
Nx1p in3 in1 VDD VDD pmos_slvt l=20n nfin=2 $ as Nx0p
Nx3n in1 in3 foot VSS nmos_slvt l=20n nfin=2 $ as Nx0n
Nx3p in1 in3 VDD VDD pmos_slvt l=20n nfin=2 $ as Nx0p

* FOOTER
* The self-biased stages sit at their trip point and would draw current with the loop off. The
* footer turns them off with VREG, and being shared, its offset moves every output alike.
Nfoot foot VREG VSS VSS nmos_slvt l=20n nfin=32 $ four stages' current at a few mV
Cfoot foot VSS {0.15f*wires}

* DIVIDER TAP ON P0
Nn4a div P0 VSS VSS nmos_slvt l=20n nfin=1 $ same input as a neighbour weight
Np4a div P0 VDD VDD pmos_rvt l=20n nfin=1 $ same input as a neighbour weight
Nn4o CKDIV div VSS VSS nmos_slvt l=20n nfin=2 $ drives the first divider stage
Np4o CKDIV div VDD VDD pmos_slvt l=20n nfin=2 $ drives the first divider stage
C4 div VSS {0.15f*wires}

* DUMMY LOADS ON P1 TO P7
* Each matches the divider tap input, so every ring node carries the same gates beside its
* coupling capacitors (4.8 fF centre or two 1.6 fF neighbours).
Nn5 dummy1 P1 VSS VSS nmos_slvt l=20n nfin=1 $ matches the divider tap input
Np5 dummy1 P1 VDD VDD pmos_rvt l=20n nfin=1 $ matches the divider tap input
Nn6 dummy2 P2 VSS VSS nmos_slvt l=20n nfin=1 $ matches the divider tap input
Np6 dummy2 P2 VDD VDD pmos_rvt l=20n nfin=1 $ matches the divider tap input
Nn7 dummy3 P3 VSS VSS nmos_slvt l=20n nfin=1 $ matches the divider tap input
Np7 dummy3 P3 VDD VDD pmos_rvt l=20n nfin=1 $ matches the divider tap input
Nn8 dummy4 P4 VSS VSS nmos_slvt l=20n nfin=1 $ matches the divider tap input
Np8 dummy4 P4 VDD VDD pmos_rvt l=20n nfin=1 $ matches the divider tap input
Nn9 dummy5 P5 VSS VSS nmos_slvt l=20n nfin=1 $ matches the divider tap input
Np9 dummy5 P5 VDD VDD pmos_rvt l=20n nfin=1 $ matches the divider tap input
Nn10 dummy6 P6 VSS VSS nmos_slvt l=20n nfin=1 $ matches the divider tap input
Np10 dummy6 P6 VDD VDD pmos_rvt l=20n nfin=1 $ matches the divider tap input
Nn11 dummy7 P7 VSS VSS nmos_slvt l=20n nfin=1 $ matches the divider tap input
Np11 dummy7 P7 VDD VDD pmos_rvt l=20n nfin=1 $ matches the divider tap input
C5 dummy1 VSS {0.15f*wires}
C6 dummy2 VSS {0.15f*wires}
C7 dummy3 VSS {0.15f*wires}
C8 dummy4 VSS {0.15f*wires}
C9 dummy5 VSS {0.15f*wires}
C10 dummy6 VSS {0.15f*wires}
C11 dummy7 VSS {0.15f*wires}
.ends
