.subckt quad_buffer VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 CK0 CK90 CK180 CK270 CKDIV

* Each output has three inversions, so it averages the complementary nodes: P(k+4) is the
* inverse of P(k) in the pseudo-differential ring, and CK0 lines up with P7, P0 and P1 weighted 1:2:1.

* CK0 FROM P3 P4 P5
Nn0a avg0 P3 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np0a avg0 P3 VDD VDD pmos_rvt l=20n nfin=1 $ rvt so a VREG-high input leaves the PMOS nearly off
Nn0b avg0 P4 VSS VSS nmos_slvt l=20n nfin=2 $ centre weight 2
Np0b avg0 P4 VDD VDD pmos_rvt l=20n nfin=2 $ centre weight 2
Nn0c avg0 P5 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np0c avg0 P5 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn0m mid0 avg0 VSS VSS nmos_slvt l=20n nfin=8 $ taper of three toward the output stage
Np0m mid0 avg0 VDD VDD pmos_slvt l=20n nfin=8 $ taper of three toward the output stage
Nn0o CK0 mid0 VSS VSS nmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
Np0o CK0 mid0 VDD VDD pmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
C0a avg0 VSS {0.15f*wires}
C0m mid0 VSS {0.15f*wires}

* CK90 FROM P5 P6 P7
Nn1a avg1 P5 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np1a avg1 P5 VDD VDD pmos_rvt l=20n nfin=1 $ rvt so a VREG-high input leaves the PMOS nearly off
Nn1b avg1 P6 VSS VSS nmos_slvt l=20n nfin=2 $ centre weight 2
Np1b avg1 P6 VDD VDD pmos_rvt l=20n nfin=2 $ centre weight 2
Nn1c avg1 P7 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np1c avg1 P7 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn1m mid1 avg1 VSS VSS nmos_slvt l=20n nfin=8 $ taper of three toward the output stage
Np1m mid1 avg1 VDD VDD pmos_slvt l=20n nfin=8 $ taper of three toward the output stage
Nn1o CK90 mid1 VSS VSS nmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
Np1o CK90 mid1 VDD VDD pmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
C1a avg1 VSS {0.15f*wires}
C1m mid1 VSS {0.15f*wires}

* CK180 FROM P7 P0 P1
Nn2a avg2 P7 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np2a avg2 P7 VDD VDD pmos_rvt l=20n nfin=1 $ rvt so a VREG-high input leaves the PMOS nearly off
Nn2b avg2 P0 VSS VSS nmos_slvt l=20n nfin=2 $ centre weight 2
Np2b avg2 P0 VDD VDD pmos_rvt l=20n nfin=2 $ centre weight 2
Nn2c avg2 P1 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np2c avg2 P1 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn2m mid2 avg2 VSS VSS nmos_slvt l=20n nfin=8 $ taper of three toward the output stage
Np2m mid2 avg2 VDD VDD pmos_slvt l=20n nfin=8 $ taper of three toward the output stage
Nn2o CK180 mid2 VSS VSS nmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
Np2o CK180 mid2 VDD VDD pmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
C2a avg2 VSS {0.15f*wires}
C2m mid2 VSS {0.15f*wires}

* CK270 FROM P1 P2 P3
Nn3a avg3 P1 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np3a avg3 P1 VDD VDD pmos_rvt l=20n nfin=1 $ rvt so a VREG-high input leaves the PMOS nearly off
Nn3b avg3 P2 VSS VSS nmos_slvt l=20n nfin=2 $ centre weight 2
Np3b avg3 P2 VDD VDD pmos_rvt l=20n nfin=2 $ centre weight 2
Nn3c avg3 P3 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np3c avg3 P3 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn3m mid3 avg3 VSS VSS nmos_slvt l=20n nfin=8 $ taper of three toward the output stage
Np3m mid3 avg3 VDD VDD pmos_slvt l=20n nfin=8 $ taper of three toward the output stage
Nn3o CK270 mid3 VSS VSS nmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
Np3o CK270 mid3 VDD VDD pmos_slvt l=20n nfin=24 $ drives 20 fF serializer load
C3a avg3 VSS {0.15f*wires}
C3m mid3 VSS {0.15f*wires}

* DIVIDER TAP ON P0
Nn4a div P0 VSS VSS nmos_slvt l=20n nfin=1 $ same input as a neighbour weight
Np4a div P0 VDD VDD pmos_rvt l=20n nfin=1 $ same input as a neighbour weight
Nn4o CKDIV div VSS VSS nmos_slvt l=20n nfin=2 $ drives the first divider stage
Np4o CKDIV div VDD VDD pmos_slvt l=20n nfin=2 $ drives the first divider stage
C4 div VSS {0.15f*wires}

* DUMMY LOADS ON P1 TO P7
* Each matches the divider tap input, so every ring node sees three fins of each kind.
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
