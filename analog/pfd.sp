.subckt pfd VDD VSS REF DIV UP UPB DN DNB

* REF FLOP
Nup_arm_ref up_stack REF VDD VDD pmos_lvt l=20n nfin=1 $ arms while REF is low
Nup_arm_rst up_arm RST up_stack VDD pmos_lvt l=20n nfin=1 $ keeps arming off during reset, no fight
Nup_clear up_arm RST VSS VSS nmos_lvt l=20n nfin=1 $ disarms on reset
Nup_rise up_hold up_arm VDD VDD pmos_lvt l=20n nfin=1 $ restores the hold node on reset
Nup_eval up_hold REF up_foot VSS nmos_lvt l=20n nfin=2 $ two fins for the series stack
Nup_foot up_foot up_arm VSS VSS nmos_lvt l=20n nfin=2 $ two fins for the series stack
Nup_outn UP up_hold VSS VSS nmos_lvt l=20n nfin=2 $ drives the pump switch gate
Nup_outp UP up_hold VDD VDD pmos_lvt l=20n nfin=2 $ drives the pump switch gate
Nupb_n UPB UP VSS VSS nmos_lvt l=20n nfin=2 $ complement for the pump
Nupb_p UPB UP VDD VDD pmos_lvt l=20n nfin=2 $ complement for the pump

* DIV FLOP
Ndn_arm_ref dn_stack DIV VDD VDD pmos_lvt l=20n nfin=1 $ arms while DIV is low
Ndn_arm_rst dn_arm RST dn_stack VDD pmos_lvt l=20n nfin=1 $ keeps arming off during reset, no fight
Ndn_clear dn_arm RST VSS VSS nmos_lvt l=20n nfin=1 $ disarms on reset
Ndn_rise dn_hold dn_arm VDD VDD pmos_lvt l=20n nfin=1 $ restores the hold node on reset
Ndn_eval dn_hold DIV dn_foot VSS nmos_lvt l=20n nfin=2 $ two fins for the series stack
Ndn_foot dn_foot dn_arm VSS VSS nmos_lvt l=20n nfin=2 $ two fins for the series stack
Ndn_outn DN dn_hold VSS VSS nmos_lvt l=20n nfin=2 $ same drive as UP
Ndn_outp DN dn_hold VDD VDD pmos_lvt l=20n nfin=2 $ same drive as UP
Ndnb_n DNB DN VSS VSS nmos_lvt l=20n nfin=2 $ drives the pump switch gate
Ndnb_p DNB DN VDD VDD pmos_lvt l=20n nfin=2 $ drives the pump switch gate

* RESET
* Both hold nodes low means both outputs high; the NOR and two inverters set the reset delay.
Nnor_p1 nor_stack up_hold VDD VDD pmos_lvt l=20n nfin=1 $ NOR of the hold nodes
Nnor_p2 rst_a dn_hold nor_stack VDD pmos_lvt l=20n nfin=1 $ NOR of the hold nodes
Nnor_n1 rst_a up_hold VSS VSS nmos_lvt l=20n nfin=1 $ NOR of the hold nodes
Nnor_n2 rst_a dn_hold VSS VSS nmos_lvt l=20n nfin=1 $ NOR of the hold nodes
Ndelay_n1 rst_b rst_a VSS VSS nmos_lvt l=40n nfin=1 $ long channel, reset delay
Ndelay_p1 rst_b rst_a VDD VDD pmos_lvt l=40n nfin=1 $ long channel, reset delay
Ndelay_n2 RST rst_b VSS VSS nmos_lvt l=20n nfin=1 $ one fin sets the reset delay near 40 ps at tt
Ndelay_p2 RST rst_b VDD VDD pmos_lvt l=20n nfin=1 $ one fin sets the reset delay near 40 ps at tt

* WIRE LOADS
C1 up_stack VSS {0.15f*wires}
C2 up_arm VSS {0.15f*wires}
C3 up_hold VSS {0.15f*wires}
C4 up_foot VSS {0.15f*wires}
C5 dn_stack VSS {0.15f*wires}
C6 dn_arm VSS {0.15f*wires}
C7 dn_hold VSS {0.15f*wires}
C8 dn_foot VSS {0.15f*wires}
C9 nor_stack VSS {0.15f*wires}
C10 rst_a VSS {0.15f*wires}
C11 rst_b VSS {0.15f*wires}
C12 RST VSS {0.15f*wires}
.ends
