* Mean-current DAC
* Binary cells of 1 uA per fin, each a mirror device under a series switch. The reference carries the same
* always-on switch, so a cell's drain sits at the reference's when the output is near the reference's gate.
.subckt meandac out code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vdd vss

* reference
Nswitchref ibias vdd reference vss nmos_lvt nfin=20 asej=1.78e-14 adej=1.78e-14 psej=1.146e-06 pdej=1.146e-06 $ matches the cell switches
Nref reference ibias vss vss nmos_lvt nfin=20 asej=1.78e-14 adej=1.78e-14 psej=1.146e-06 pdej=1.146e-06 $ 1 uA/fin from 20 uA

* filter the mirror gate
Cgate ibias vss {10p*cfac}

* cells
Nswitch8 out code8 cell8 vss nmos_lvt nfin=256 asej=2.278e-13 adej=2.278e-13 psej=1.389e-05 pdej=1.389e-05 $ bit 8, same density as the reference
Ncell8 cell8 ibias vss vss nmos_lvt nfin=256 asej=2.278e-13 adej=2.278e-13 psej=1.389e-05 pdej=1.389e-05 $ 256 uA
Nswitch7 out code7 cell7 vss nmos_lvt nfin=128 asej=1.139e-13 adej=1.139e-13 psej=6.978e-06 pdej=6.978e-06 $ bit 7, same density as the reference
Ncell7 cell7 ibias vss vss nmos_lvt nfin=128 asej=1.139e-13 adej=1.139e-13 psej=6.978e-06 pdej=6.978e-06 $ 128 uA
Nswitch6 out code6 cell6 vss nmos_lvt nfin=64 asej=5.696e-14 adej=5.696e-14 psej=3.522e-06 pdej=3.522e-06 $ bit 6, same density as the reference
Ncell6 cell6 ibias vss vss nmos_lvt nfin=64 asej=5.696e-14 adej=5.696e-14 psej=3.522e-06 pdej=3.522e-06 $ 64 uA
Nswitch5 out code5 cell5 vss nmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ bit 5, same density as the reference
Ncell5 cell5 ibias vss vss nmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ 32 uA
Nswitch4 out code4 cell4 vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-07 pdej=9.3e-07 $ bit 4, same density as the reference
Ncell4 cell4 ibias vss vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-07 pdej=9.3e-07 $ 16 uA
Nswitch3 out code3 cell3 vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ bit 3, same density as the reference
Ncell3 cell3 ibias vss vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ 8 uA
Nswitch2 out code2 cell2 vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ bit 2, same density as the reference
Ncell2 cell2 ibias vss vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ 4 uA
Nswitch1 out code1 cell1 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ bit 1, same density as the reference
Ncell1 cell1 ibias vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ 2 uA
Nswitch0 out code0 cell0 vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ bit 0, same density as the reference
Ncell0 cell0 ibias vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ 1 uA

* wire loads
Cw_reference reference 0 {cw}
Cw_cell8 cell8 0 {cw}
Cw_cell7 cell7 0 {cw}
Cw_cell6 cell6 0 {cw}
Cw_cell5 cell5 0 {cw}
Cw_cell4 cell4 0 {cw}
Cw_cell3 cell3 0 {cw}
Cw_cell2 cell2 0 {cw}
Cw_cell1 cell1 0 {cw}
Cw_cell0 cell0 0 {cw}
.ends meandac
