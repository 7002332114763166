* Bias
* vb1 is the gate bias of the TIA's PMOS input, from a replica at its current density. vb2 is the TIA's NMOS
* cascode gate, from a self-cascode whose lower device works in triode.
.subckt bias iref vb1 vb2 ibctle1 ibctle2 ibctle3 ibla1 ibla2 ibdac iboffset vdd vss

* reference, cascoded
Nrefcascode iref iref reference vss nmos_lvt nfin=40 asej=3.56e-14 adej=3.56e-14 psej=2.226e-06 pdej=2.226e-06 $ diode, cascode gate
Nref reference reference vss vss nmos_lvt nfin=20 asej=1.78e-14 adej=1.78e-14 psej=1.146e-06 pdej=1.146e-06 $ diode, 20 uA

* sink into the PMOS mirror and the vb1 replica
Nsinkmirror sinkmirror reference vss vss nmos_lvt nfin=20 asej=1.78e-14 adej=1.78e-14 psej=1.146e-06 pdej=1.146e-06 $ 20 uA
Nsinkmirrorcascode pmirror iref sinkmirror vss nmos_lvt nfin=40 asej=3.56e-14 adej=3.56e-14 psej=2.226e-06 pdej=2.226e-06 $ holds the sink at the reference's Vds
Nsinkvb1 sinkvb1 reference vss vss nmos_lvt nfin=20 asej=1.78e-14 adej=1.78e-14 psej=1.146e-06 pdej=1.146e-06 $ 20 uA
Nsinkvb1cascode vb1 iref sinkvb1 vss nmos_lvt nfin=40 asej=3.56e-14 adej=3.56e-14 psej=2.226e-06 pdej=2.226e-06 $ holds the sink at the reference's Vds
Nmirror pmirror pmirror vdd vdd pmos_lvt nfin=10 asej=8.9e-15 adej=8.9e-15 psej=6.06e-07 pdej=6.06e-07 $ diode, 20 uA

* TIA PMOS replica
Nvb1 vb1 vb1 vdd vdd pmos_lvt nfin=13 asej=1.157e-14 adej=1.157e-14 psej=7.68e-07 pdej=7.68e-07 $ 1/68 of the TIA PMOS

* stage bias outputs
Nctle1 ibctle1 pmirror vdd vdd pmos_lvt nfin=10 asej=8.9e-15 adej=8.9e-15 psej=6.06e-07 pdej=6.06e-07 $ 20 uA
Nctle2 ibctle2 pmirror vdd vdd pmos_lvt nfin=10 asej=8.9e-15 adej=8.9e-15 psej=6.06e-07 pdej=6.06e-07 $ 20 uA
Nctle3 ibctle3 pmirror vdd vdd pmos_lvt nfin=10 asej=8.9e-15 adej=8.9e-15 psej=6.06e-07 pdej=6.06e-07 $ 20 uA
Nla1 ibla1 pmirror vdd vdd pmos_lvt nfin=10 asej=8.9e-15 adej=8.9e-15 psej=6.06e-07 pdej=6.06e-07 $ 20 uA
Nla2 ibla2 pmirror vdd vdd pmos_lvt nfin=10 asej=8.9e-15 adej=8.9e-15 psej=6.06e-07 pdej=6.06e-07 $ 20 uA
Ndac ibdac pmirror vdd vdd pmos_lvt nfin=10 asej=8.9e-15 adej=8.9e-15 psej=6.06e-07 pdej=6.06e-07 $ 20 uA
Noffset iboffset pmirror vdd vdd pmos_lvt nfin=10 asej=8.9e-15 adej=8.9e-15 psej=6.06e-07 pdej=6.06e-07 $ 20 uA

* cascode gate
Nsourcevb2 vb2 pmirror vdd vdd pmos_lvt nfin=12 asej=1.068e-14 adej=1.068e-14 psej=7.14e-07 pdej=7.14e-07 $ 24 uA, centres the TIA cascode source
Ncascode vb2 vb2 cascode vss nmos_lvt nfin=40 asej=3.56e-14 adej=3.56e-14 psej=2.226e-06 pdej=2.226e-06 $ below the TIA cascode density
Ntriode cascode vb2 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ triode, sets the cascode source

* wire loads
Cw_reference reference 0 {cw}
Cw_sinkmirror sinkmirror 0 {cw}
Cw_sinkvb1 sinkvb1 0 {cw}
Cw_pmirror pmirror 0 {cw}
Cw_cascode cascode 0 {cw}
.ends bias
