.subckt tspc_div2 VDD VSS CK Q QB

* INPUT LATCH, TRANSPARENT WHILE CK IS LOW
Nmp1 stack1 QB VDD VDD pmos_slvt l=20n nfin=1 $ D is QB for toggling
Nmp2 first CK stack1 VDD pmos_slvt l=20n nfin=1 $ cut off while CK is high
Nmn1 first QB VSS VSS nmos_slvt l=20n nfin=1 $ D is QB for toggling

* PRECHARGE STAGE
Nmp3 second CK VDD VDD pmos_slvt l=20n nfin=1 $ precharges while CK is low
Nmn2 second first stack2 VSS nmos_slvt l=20n nfin=2 $ two fins for the series stack
Nmn3 stack2 CK VSS VSS nmos_slvt l=20n nfin=2 $ evaluates while CK is high

* OUTPUT LATCH
Nmp4 QB second VDD VDD pmos_slvt l=20n nfin=1 $ pulls QB high on evaluation
Nmn4 QB CK stack3 VSS nmos_slvt l=20n nfin=2 $ two fins for the series stack
Nmn5 stack3 second VSS VSS nmos_slvt l=20n nfin=2 $ two fins for the series stack

* OUTPUT INVERTER
Nmn6 Q QB VSS VSS nmos_slvt l=20n nfin=2 $ drives the next stage clock
Nmp6 Q QB VDD VDD pmos_slvt l=20n nfin=2 $ drives the next stage clock

* WIRE LOADS
C1 stack1 VSS {0.15f*wires}
C2 first VSS {0.15f*wires}
C3 second VSS {0.15f*wires}
C4 stack2 VSS {0.15f*wires}
C5 stack3 VSS {0.15f*wires}
.ends
