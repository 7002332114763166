* TIA half
* The PMOS input is AC coupled and biased from vb1, so its current follows iref at every corner. It has no
* cascode because at 0.665 V a PMOS cascode leaves no room for the 0.16 V by which 400 uA lifts the output.
* Below about 0.2 MHz the PMOS drops out of the loop and Zt falls by about 8 %, which only the mean current sees.
.subckt tia_half in out vb1 vb2 vdd vss creplica=0

* amplifier
Npin out gate vdd vdd pmos_lvt nfin=880 asej=7.832e-13 adej=7.832e-13 psej=4.759e-05 pdej=4.759e-05 $ 1.5 uA/fin, Vsd > vdssat at 400 uA
Nnin mid in vss vss nmos_lvt nfin=1350 asej=1.202e-12 adej=1.202e-12 psej=7.297e-05 pdej=7.297e-05 $ weak inversion for gm/Id
Nncas out vb2 mid vss nmos_lvt nfin=540 asej=4.806e-13 adej=4.806e-13 psej=2.923e-05 pdej=2.923e-05 $ low-impedance mid, no Miller on Nnin

* couple the PMOS gate
Ccouple in gate {2p*cfac} $ large against the PMOS gate load
Rgate gate vb1 {400k*rfac} $ 0.2 MHz with Ccouple

* feedback and output level
Rf out in {450*rfac} $ Zt about 410 ohm, puts the noise floor ahead of the CTLE
Rlift in vss {2.2k*rfac} $ lifts the output by Rf/Rlift of the input level, 0.2 as with the old Rf

* decouple the cascode gate
Cvb2 vb2 vss {2p*cfac} $ else the cascode gate follows the output through Cgd

* replica of the detector capacitance
Creplica in vss {creplica*cfac}

* wire loads
Cw_gate gate 0 {cw}
Cw_mid mid 0 {cw}
.ends tia_half
