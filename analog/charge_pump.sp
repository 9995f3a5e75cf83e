.subckt charge_pump VDD VSS EN UP UPB DN DNB TRIM0 TRIM1 IBIAS VBIAS VFINE
* UP switches the sink (VFINE falls) and DNB the source (VFINE rises); UPB and DN are unused.

* BIAS MIRROR AND TRIM
Nbias IBIAS IBIAS VDD VDD pmos_lvt l=40n nfin=4 $ diode for the 10 uA bias sink
Nbase master IBIAS VDD VDD pmos_lvt l=40n nfin=3 $ 0.75 of nominal
Ntrim0 trim0_drain IBIAS VDD VDD pmos_lvt l=40n nfin=1 $ TRIM0 adds 0.25 of nominal
Ntrim0_switch master TRIM0 trim0_drain VSS nmos_lvt l=20n nfin=1 $ static trim switch
Ntrim1 trim1_drain IBIAS VDD VDD pmos_lvt l=40n nfin=4 $ TRIM1 adds 1.0 of nominal
Ntrim1_switch master TRIM1 trim1_drain VSS nmos_lvt l=20n nfin=2 $ static trim switch, two fins for its current
Nmaster master master VSS VSS nmos_slvt l=40n nfin=2 $ low gate drive keeps the sink out of triode at VFINE 0.2 V
Cmaster master VSS {50f*cscale} $ holds the sink gate against switch kicks

* SINK, SWITCHED BY UP
* Each switch dumps its idle drain charge into VFINE when it closes; the two sides are sized to cancel.
Nsink sink_drain master VSS VSS nmos_slvt l=40n nfin=8 $ four times the master current
Nup_switch VFINE UP sink_drain VSS nmos_rvt l=20n nfin=32 $ rvt for leakage; 32 fins balance the source side's drain charge

* SOURCE, SWITCHED BY DNB
Nsource source_drain slave VDD VDD pmos_slvt l=40n nfin=20 $ wide for headroom at VFINE 0.5 V at ss
Ndn_switch VFINE DNB source_drain VDD pmos_rvt l=20n nfin=14 $ rvt for leakage; 14 fins for headroom at VFINE 0.5 V at ss

* REPLICA
* The amplifier holds the replica drain at VFINE, so the source matches the sink at every VFINE.
Nreplica_sink replica master VSS VSS nmos_slvt l=40n nfin=2 $ quarter of the sink
Nreplica_source replica slave VDD VDD pmos_slvt l=40n nfin=5 $ quarter of the source
Ntail tail master VSS VSS nmos_slvt l=40n nfin=1 $ half the master current
Ninput_replica mirror replica tail VSS nmos_slvt l=20n nfin=2 $ subthreshold pair works down to VFINE 0.2 V
Ninput_fine slave VFINE tail VSS nmos_slvt l=20n nfin=2 $ subthreshold pair works down to VFINE 0.2 V
Nload_diode mirror mirror VDD VDD pmos_lvt l=40n nfin=2 $ mirror load
Nload slave mirror VDD VDD pmos_lvt l=40n nfin=2 $ mirror load
Ccomp slave VDD {200f*cscale} $ dominant pole of the replica loop

* ENABLE
* EN low pulls the PMOS bias gates to VDD: the mirrors stop, the sink gate drains to near VSS,
* and the source is cut off, so VFINE rests at VBIAS whatever UP and DNB do.
Nen_bias IBIAS EN VDD VDD pmos_lvt l=20n nfin=1 $ only a pull-up
Nen_slave slave EN VDD VDD pmos_lvt l=20n nfin=1 $ only a pull-up

* LOOP FILTER
Rp VFINE VBIAS {3.75k*rscale} $ Icp*Rp 0.15 V
Cr VFINE VSS {1.06p*cscale} $ ripple pole 40 MHz

* WIRE LOADS
C1 master VSS {0.15f*wires}
C2 trim0_drain VSS {0.15f*wires}
C3 trim1_drain VSS {0.15f*wires}
C4 sink_drain VSS {0.15f*wires}
C5 source_drain VSS {0.15f*wires}
C6 slave VSS {0.15f*wires}
C7 replica VSS {0.15f*wires}
C8 tail VSS {0.15f*wires}
C9 mirror VSS {0.15f*wires}
.ends
