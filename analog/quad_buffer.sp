.subckt quad_buffer VDD VSS P0 P1 P2 P3 P4 P5 P6 P7 CK0 CK90 CK180 CK270 CKDIV

* CK0 AVERAGE OF P7 P0 P1
Nn0a avg0 P7 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np0a avg0 P7 VDD VDD pmos_rvt l=20n nfin=1 $ rvt so a VREG-high input leaves the PMOS nearly off
Nn0b avg0 P0 VSS VSS nmos_slvt l=20n nfin=2 $ centre weight 2
Np0b avg0 P0 VDD VDD pmos_rvt l=20n nfin=2 $ centre weight 2
Nn0c avg0 P1 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np0c avg0 P1 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn0o CK0 avg0 VSS VSS nmos_slvt l=20n nfin=6 $ drives 20 fF serializer load
Np0o CK0 avg0 VDD VDD pmos_slvt l=20n nfin=6 $ drives 20 fF serializer load
C0 avg0 VSS {0.15f*wires}

* CK90 AVERAGE OF P1 P2 P3
Nn1a avg1 P1 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np1a avg1 P1 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn1b avg1 P2 VSS VSS nmos_slvt l=20n nfin=2 $ centre weight 2
Np1b avg1 P2 VDD VDD pmos_rvt l=20n nfin=2 $ centre weight 2
Nn1c avg1 P3 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np1c avg1 P3 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn1o CK90 avg1 VSS VSS nmos_slvt l=20n nfin=6 $ drives 20 fF serializer load
Np1o CK90 avg1 VDD VDD pmos_slvt l=20n nfin=6 $ drives 20 fF serializer load
C1 avg1 VSS {0.15f*wires}

* CK180 AVERAGE OF P3 P4 P5
Nn2a avg2 P3 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np2a avg2 P3 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn2b avg2 P4 VSS VSS nmos_slvt l=20n nfin=2 $ centre weight 2
Np2b avg2 P4 VDD VDD pmos_rvt l=20n nfin=2 $ centre weight 2
Nn2c avg2 P5 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np2c avg2 P5 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn2o CK180 avg2 VSS VSS nmos_slvt l=20n nfin=6 $ drives 20 fF serializer load
Np2o CK180 avg2 VDD VDD pmos_slvt l=20n nfin=6 $ drives 20 fF serializer load
C2 avg2 VSS {0.15f*wires}

* CK270 AVERAGE OF P5 P6 P7
Nn3a avg3 P5 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np3a avg3 P5 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn3b avg3 P6 VSS VSS nmos_slvt l=20n nfin=2 $ centre weight 2
Np3b avg3 P6 VDD VDD pmos_rvt l=20n nfin=2 $ centre weight 2
Nn3c avg3 P7 VSS VSS nmos_slvt l=20n nfin=1 $ neighbour weight 1
Np3c avg3 P7 VDD VDD pmos_rvt l=20n nfin=1 $ neighbour weight 1
Nn3o CK270 avg3 VSS VSS nmos_slvt l=20n nfin=6 $ drives 20 fF serializer load
Np3o CK270 avg3 VDD VDD pmos_slvt l=20n nfin=6 $ drives 20 fF serializer load
C3 avg3 VSS {0.15f*wires}

* DIVIDER TAP ON P0
Nn4a div P0 VSS VSS nmos_slvt l=20n nfin=1 $ same input as a neighbour weight
Np4a div P0 VDD VDD pmos_rvt l=20n nfin=1 $ same input as a neighbour weight
Nn4o CKDIV div VSS VSS nmos_slvt l=20n nfin=2 $ drives the first divider stage
Np4o CKDIV div VDD VDD pmos_slvt l=20n nfin=2 $ drives the first divider stage
C4 div VSS {0.15f*wires}

* DUMMY LOADS ON P1 TO P7
* Each matches the divider tap input, so every ring node sees three fins of each kind.
Nn5 dummy1 P1 VSS VSS nmos_slvt l=20n nfin=1
Np5 dummy1 P1 VDD VDD pmos_rvt l=20n nfin=1
Nn6 dummy2 P2 VSS VSS nmos_slvt l=20n nfin=1
Np6 dummy2 P2 VDD VDD pmos_rvt l=20n nfin=1
Nn7 dummy3 P3 VSS VSS nmos_slvt l=20n nfin=1
Np7 dummy3 P3 VDD VDD pmos_rvt l=20n nfin=1
Nn8 dummy4 P4 VSS VSS nmos_slvt l=20n nfin=1
Np8 dummy4 P4 VDD VDD pmos_rvt l=20n nfin=1
Nn9 dummy5 P5 VSS VSS nmos_slvt l=20n nfin=1
Np9 dummy5 P5 VDD VDD pmos_rvt l=20n nfin=1
Nn10 dummy6 P6 VSS VSS nmos_slvt l=20n nfin=1
Np10 dummy6 P6 VDD VDD pmos_rvt l=20n nfin=1
Nn11 dummy7 P7 VSS VSS nmos_slvt l=20n nfin=1
Np11 dummy7 P7 VDD VDD pmos_rvt l=20n nfin=1
C5 dummy1 VSS {0.15f*wires}
C6 dummy2 VSS {0.15f*wires}
C7 dummy3 VSS {0.15f*wires}
C8 dummy4 VSS {0.15f*wires}
C9 dummy5 VSS {0.15f*wires}
C10 dummy6 VSS {0.15f*wires}
C11 dummy7 VSS {0.15f*wires}
.ends
