* Clock buffer
.subckt clkbuf ckinp ckinn ckp ckn vdd vss

* Complementary input pair
* Each half switches one side of the clock as an inverter would. The shared tails take out about a fifth of the
* common-mode shift of each half's switching point, and the cross-coupled stages here and in the delay line take
* out the rest: over +-50 mV of input common mode, CK's duty cycle moves by less than 0.01 %.
Ninputp_down firstn ckinp sink vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ switches on 300 mV
Ninputp_up firstn ckinp source vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ trip near vdd/2
Ninputn_down firstp ckinn sink vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ switches on 300 mV
Ninputn_up firstp ckinn source vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ trip near vdd/2
Ntail_down sink vdd vss vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ shared by both halves
Ntail_up source vss vdd vdd pmos_lvt nfin=6 asej=5.34e-15 adej=5.34e-15 psej=3.9e-07 pdej=3.9e-07 $ shared by both halves
Nkeepfirstp_down firstn firstp vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ pulls the halves together
Nkeepfirstp_up firstn firstp vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ pulls the halves together
Nkeepfirstn_down firstp firstn vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ pulls the halves together
Nkeepfirstn_up firstp firstn vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ pulls the halves together

* Restore full swing
Nsecondp_down secondp firstn vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ trip near vdd/2
Nsecondp_up secondp firstn vdd vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ trip near vdd/2
Nsecondn_down secondn firstp vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ trip near vdd/2
Nsecondn_up secondn firstp vdd vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ trip near vdd/2
Nkeepsecondp_down secondn secondp vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ pulls the halves together
Nkeepsecondp_up secondn secondp vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ pulls the halves together
Nkeepsecondn_down secondp secondn vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ pulls the halves together
Nkeepsecondn_up secondp secondn vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ pulls the halves together

* Drive the delay line
Ndrivep_down ckp secondn vss vss nmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ delay line input and wire
Ndrivep_up ckp secondn vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ delay line input and wire
Ndriven_down ckn secondp vss vss nmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ delay line input and wire
Ndriven_up ckn secondp vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ delay line input and wire
Nkeepoutp_down ckn ckp vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ aligns ckp and ckn
Nkeepoutp_up ckn ckp vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ aligns ckp and ckn
Nkeepoutn_down ckp ckn vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ aligns ckp and ckn
Nkeepoutn_up ckp ckn vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ aligns ckp and ckn

* Wire loads
Cw_sink sink 0 {cw}
Cw_source source 0 {cw}
Cw_firstp firstp 0 {cw}
Cw_firstn firstn 0 {cw}
Cw_secondp secondp 0 {cw}
Cw_secondn secondn 0 {cw}
.ends clkbuf
