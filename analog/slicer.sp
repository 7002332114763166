* StrongARM slicer
.subckt slicer inp inn clk q qb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss

* StrongARM core
Ntail tail clk vss vss nmos_lvt nfin=48 asej=4.272e-14 adej=4.272e-14 psej=2.658e-6 pdej=2.658e-6 $ keeps tail near ground
Ninputp xp inp tail vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-7 pdej=9.3e-7 $ 6.3 mV sigma, 1 mV in 38 ps at twice the wire load
Ninputn xn inn tail vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-7 pdej=9.3e-7 $ matches input
Ntrimp xp dacp tail vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-7 pdej=9.3e-7 $ input copy, trim stays linear
Ntrimn xn dacn tail vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-7 pdej=9.3e-7 $ input copy, trim stays linear
Nlatchp setb resetb xp vss nmos_lvt nfin=12 asej=1.068e-14 adej=1.068e-14 psej=7.14e-7 pdej=7.14e-7 $ regeneration, wire load a small share
Nlatchn resetb setb xn vss nmos_lvt nfin=12 asej=1.068e-14 adej=1.068e-14 psej=7.14e-7 pdej=7.14e-7 $ regeneration, wire load a small share
Nloadp setb resetb vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-7 pdej=2.82e-7 $ regeneration, holds losing side, light on setb
Nloadn resetb setb vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-7 pdej=2.82e-7 $ regeneration, holds losing side, light on resetb
Nprechargep setb clk vdd vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-7 pdej=2.28e-7 $ resets outputs in 62 ps
Nprechargen resetb clk vdd vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-7 pdej=2.28e-7 $ resets outputs in 62 ps
Nprechargexp xp clk vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ partial reset, faster integration
Nprechargexn xn clk vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ partial reset, faster integration
Nequalizex xp clk xn vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ erases last decision
Nequalizeout setb clk resetb vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-7 pdej=2.28e-7 $ erases last decision under doubled wire load
Cw_tail tail 0 {cw}
Cw_xp xp 0 {cw}
Cw_xn xn 0 {cw}
Cw_setb setb 0 {cw}
Cw_resetb resetb 0 {cw}

* Set-reset latch
* Each output is driven up by its own side and down by the other, and the keepers let go while an input acts.
Nsetinvp set setb vdd vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-7 pdej=2.28e-7 $ skewed, early on falling setb
Nsetinvn set setb vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ clears during precharge only
Nresetinvp reset resetb vdd vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-7 pdej=2.28e-7 $ skewed, early on falling resetb
Nresetinvn reset resetb vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ clears during precharge only
Ndriveqp q setb vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-7 pdej=2.82e-7 $ drives next stage
Ndriveqn q reset vss vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-7 pdej=2.82e-7 $ drives next stage
Ndriveqbp qb resetb vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-7 pdej=2.82e-7 $ drives next stage
Ndriveqbn qb set vss vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-7 pdej=2.82e-7 $ drives next stage
Nkeepqp1 keepqp reset vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ rail side, load state-free
Nkeepqp2 q qb keepqp vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ weak keeper
Nkeepqn1 q qb keepqn vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ weak keeper
Nkeepqn2 keepqn setb vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ rail side, load state-free
Nkeepqbp1 keepqbp set vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ rail side, load state-free
Nkeepqbp2 qb q keepqbp vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ weak keeper
Nkeepqbn1 qb q keepqbn vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ weak keeper
Nkeepqbn2 keepqbn resetb vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ rail side, load state-free
Cw_set set 0 {cw}
Cw_reset reset 0 {cw}
Cw_keepqp keepqp 0 {cw}
Cw_keepqn keepqn 0 {cw}
Cw_keepqbp keepqbp 0 {cw}
Cw_keepqbn keepqbn 0 {cw}

* Trim bit inverters
Ninvertn0 trimb0 trim0 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ 2.7 kohm, small to 2 Mohm leg
Ninvertp0 trimb0 trim0 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ 3.6 kohm, small to 2 Mohm leg
Ninvertn1 trimb1 trim1 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertp1 trimb1 trim1 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertn2 trimb2 trim2 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertp2 trimb2 trim2 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertn3 trimb3 trim3 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertp3 trimb3 trim3 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertn4 trimb4 trim4 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertp4 trimb4 trim4 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertn5 trimb5 trim5 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertp5 trimb5 trim5 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertn6 trimb6 trim6 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertp6 trimb6 trim6 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertn7 trimb7 trim7 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Ninvertp7 trimb7 trim7 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ as bit 0
Cw_trimb0 trimb0 0 {cw}
Cw_trimb1 trimb1 0 {cw}
Cw_trimb2 trimb2 0 {cw}
Cw_trimb3 trimb3 0 {cw}
Cw_trimb4 trimb4 0 {cw}
Cw_trimb5 trimb5 0 {cw}
Cw_trimb6 trimb6 0 {cw}
Cw_trimb7 trimb7 0 {cw}

* Positive ladder, offset binary
* The trim pins drive their legs directly: a driver of a few kohm moves a 2 Mohm leg by under 0.1 LSB.
* Each trim gate takes half its common mode from the inputs, so the trim pair's gain follows the input pair's
* over the input common-mode range. Passive tracking can go no further with a trim pair equal to the input pair.
Rendp ladderp0 vss {2Meg*rfac} $ ends at zero
Rlegp0 ladderp0 trim0 {2Meg*rfac} $ bit 0
Rlegp1 ladderp1 trim1 {2Meg*rfac} $ bit 1
Rlegp2 ladderp2 trim2 {2Meg*rfac} $ bit 2
Rlegp3 ladderp3 trim3 {2Meg*rfac} $ bit 3
Rlegp4 ladderp4 trim4 {2Meg*rfac} $ bit 4
Rlegp5 ladderp5 trim5 {2Meg*rfac} $ bit 5
Rlegp6 ladderp6 trim6 {2Meg*rfac} $ bit 6
Rlegp7 dacp trimb7 {2Meg*rfac} $ inverted sign
Rstepp0 ladderp0 ladderp1 {1Meg*rfac} $ binary step
Rstepp1 ladderp1 ladderp2 {1Meg*rfac} $ binary step
Rstepp2 ladderp2 ladderp3 {1Meg*rfac} $ binary step
Rstepp3 ladderp3 ladderp4 {1Meg*rfac} $ binary step
Rstepp4 ladderp4 ladderp5 {1Meg*rfac} $ binary step
Rstepp5 ladderp5 ladderp6 {1Meg*rfac} $ binary step
Rstepp6 ladderp6 dacp {1Meg*rfac} $ binary step
Rcommonp1 dacp inp {1.36Meg*rfac} $ half the input common mode
Rcommonp2 dacp inn {1.36Meg*rfac} $ half the input common mode
Rupp dacp vdd {2.24Meg*rfac} $ centres on 0.45 V input
Rdownp dacp vss {40Meg*rfac} $ gain 0.340 from ladder, range at 0.665 V
Choldp dacp 0 {20f*cfac} $ absorbs kickback
Cw_ladderp0 ladderp0 0 {cw}
Cw_ladderp1 ladderp1 0 {cw}
Cw_ladderp2 ladderp2 0 {cw}
Cw_ladderp3 ladderp3 0 {cw}
Cw_ladderp4 ladderp4 0 {cw}
Cw_ladderp5 ladderp5 0 {cw}
Cw_ladderp6 ladderp6 0 {cw}
Cw_dacp dacp 0 {cw}

* Negative ladder, complement code
* Ending at vdd adds one LSB, so the ladders differ by exactly vdd x trim / 128 before the gain.
Rendn laddern0 vdd {2Meg*rfac} $ ends at vdd
Rlegn0 laddern0 trimb0 {2Meg*rfac} $ bit 0 inverted
Rlegn1 laddern1 trimb1 {2Meg*rfac} $ bit 1 inverted
Rlegn2 laddern2 trimb2 {2Meg*rfac} $ bit 2 inverted
Rlegn3 laddern3 trimb3 {2Meg*rfac} $ bit 3 inverted
Rlegn4 laddern4 trimb4 {2Meg*rfac} $ bit 4 inverted
Rlegn5 laddern5 trimb5 {2Meg*rfac} $ bit 5 inverted
Rlegn6 laddern6 trimb6 {2Meg*rfac} $ bit 6 inverted
Rlegn7 dacn trim7 {2Meg*rfac} $ sign
Rstepn0 laddern0 laddern1 {1Meg*rfac} $ binary step
Rstepn1 laddern1 laddern2 {1Meg*rfac} $ binary step
Rstepn2 laddern2 laddern3 {1Meg*rfac} $ binary step
Rstepn3 laddern3 laddern4 {1Meg*rfac} $ binary step
Rstepn4 laddern4 laddern5 {1Meg*rfac} $ binary step
Rstepn5 laddern5 laddern6 {1Meg*rfac} $ binary step
Rstepn6 laddern6 dacn {1Meg*rfac} $ binary step
Rcommonn1 dacn inp {1.36Meg*rfac} $ half the input common mode
Rcommonn2 dacn inn {1.36Meg*rfac} $ half the input common mode
Rupn dacn vdd {2.24Meg*rfac} $ centres on 0.45 V input
Rdownn dacn vss {40Meg*rfac} $ gain 0.340 from ladder, range at 0.665 V
Choldn dacn 0 {20f*cfac} $ absorbs kickback
Cw_laddern0 laddern0 0 {cw}
Cw_laddern1 laddern1 0 {cw}
Cw_laddern2 laddern2 0 {cw}
Cw_laddern3 laddern3 0 {cw}
Cw_laddern4 laddern4 0 {cw}
Cw_laddern5 laddern5 0 {cw}
Cw_laddern6 laddern6 0 {cw}
Cw_dacn dacn 0 {cw}
.ends slicer
