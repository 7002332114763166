* Offset DAC
* An R-2R ladder sets one gate of a degenerated pair against a gate held at the ladder's mid-code, and the pair turns
* the difference into a differential current at the LA's input. The ladder is resistors, so the DAC is monotonic
* whatever the device mismatch. PMOS sources return the pair's standing current, so the CTLE3 common-mode loop sees
* no extra load. A higher code sinks more from outn, which raises v(outp) - v(outn).
.subckt offsetdac outp outn code7 code6 code5 code4 code3 code2 code1 code0 ibias vdd vss

* reference
Nreference ibias ibias referencesource vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ diode, takes the 20 uA
Rreference referencesource vss {3k*rfac} $ 60 mV, matches the tails

* return current for the PMOS sources
Nreturn pgate ibias returnsource vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ 20 uA, one to one
Rreturn returnsource vss {3k*rfac} $ 60 mV, matches the reference
Npgate pgate pgate pgatesource vdd pmos_lvt nfin=5 asej=4.45e-15 adej=4.45e-15 psej=3.36e-07 pdej=3.36e-07 $ diode, 20 uA at the sources' density
Rpgate vdd pgatesource {4k*rfac} $ 80 mV, matches the sources

* degenerated pair
Ntailp sourcep ibias tailsourcep vss nmos_lvt nfin=112 asej=9.968e-14 adej=9.968e-14 psej=6.114e-06 pdej=6.114e-06 $ 280 uA, 14 times the reference, reach over CTLE3's 1.4 kohm
Rtailp tailsourcep vss {214*rfac} $ 60 mV, tail matching
Ntailn sourcen ibias tailsourcen vss nmos_lvt nfin=112 asej=9.968e-14 adej=9.968e-14 psej=6.114e-06 pdej=6.114e-06 $ 280 uA, 14 times the reference, reach over CTLE3's 1.4 kohm
Rtailn tailsourcen vss {214*rfac} $ 60 mV, tail matching
Ninputp outn gatep sourcep vss nmos_lvt nfin=50 asej=4.45e-14 adej=4.45e-14 psej=2.766e-06 pdej=2.766e-06 $ 5.6 uA/fin, few fins on the LA input
Ninputn outp gaten sourcen vss nmos_lvt nfin=50 asej=4.45e-14 adej=4.45e-14 psej=2.766e-06 pdej=2.766e-06 $ 5.6 uA/fin, few fins on the LA input
Rdegeneration sourcep sourcen {268*rfac} $ scales as the CTLE's load, so the reach holds over corners

* return the standing current
Nsourcep outp pgate sourcepsource vdd pmos_lvt nfin=70 asej=6.23e-14 adej=6.23e-14 psej=3.846e-06 pdej=3.846e-06 $ 280 uA, the tail's current
Rsourcep vdd sourcepsource {286*rfac} $ 80 mV, halves the sources' mismatch
Nsourcen outn pgate sourcensource vdd pmos_lvt nfin=70 asej=6.23e-14 adej=6.23e-14 psej=3.846e-06 pdej=3.846e-06 $ 280 uA, the tail's current
Rsourcen vdd sourcensource {286*rfac} $ 80 mV, halves the sources' mismatch

* invert the sign bit
Nsignn signbar code7 vss vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ 1 kohm, 0.1 % of its 1 Mohm leg
Nsignp signbar code7 vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ 1 kohm, 0.1 % of its 1 Mohm leg

* ladder, offset binary
* Only the sign bit is inverted, and the other gate sits at the ladder's mid-code, so the gates' common mode moves
* smoothly with the code and never jumps at the sign change.
Rend ladder0 vss {1Meg*rfac} $ ends at zero
Rleg0 ladder0 code0 {1Meg*rfac} $ bit 0
Rleg1 ladder1 code1 {1Meg*rfac} $ bit 1
Rleg2 ladder2 code2 {1Meg*rfac} $ bit 2
Rleg3 ladder3 code3 {1Meg*rfac} $ bit 3
Rleg4 ladder4 code4 {1Meg*rfac} $ bit 4
Rleg5 ladder5 code5 {1Meg*rfac} $ bit 5
Rleg6 ladder6 code6 {1Meg*rfac} $ bit 6
Rleg7 gatep signbar {1Meg*rfac} $ inverted sign
Rstep0 ladder0 ladder1 {500k*rfac} $ binary step
Rstep1 ladder1 ladder2 {500k*rfac} $ binary step
Rstep2 ladder2 ladder3 {500k*rfac} $ binary step
Rstep3 ladder3 ladder4 {500k*rfac} $ binary step
Rstep4 ladder4 ladder5 {500k*rfac} $ binary step
Rstep5 ladder5 ladder6 {500k*rfac} $ binary step
Rstep6 ladder6 gatep {500k*rfac} $ binary step
Rupp gatep vdd {408k*rfac} $ centres the gate on 0.69 vdd
Rdownp gatep vss {1.82Meg*rfac} $ gain 0.40 from the ladder
Choldp gatep vss {50f*cfac} $ holds the gate at 8 GHz, 10 ns with the ladder

* reference gate at mid-code
Rmidup gaten vdd {1Meg*rfac} $ the ladder at code 0
Rmiddown gaten vss {1Meg*rfac} $ the ladder at code 0
Rupn gaten vdd {408k*rfac} $ centres the gate on 0.69 vdd
Rdownn gaten vss {1.82Meg*rfac} $ gain 0.40 from the ladder
Choldn gaten vss {50f*cfac} $ holds the gate at 8 GHz, 10 ns with the ladder

* wire loads
Cw_referencesource referencesource 0 {cw}
Cw_returnsource returnsource 0 {cw}
Cw_pgate pgate 0 {cw}
Cw_pgatesource pgatesource 0 {cw}
Cw_sourcep sourcep 0 {cw}
Cw_sourcen sourcen 0 {cw}
Cw_tailsourcep tailsourcep 0 {cw}
Cw_tailsourcen tailsourcen 0 {cw}
Cw_gatep gatep 0 {cw}
Cw_gaten gaten 0 {cw}
Cw_sourcepsource sourcepsource 0 {cw}
Cw_sourcensource sourcensource 0 {cw}
Cw_signbar signbar 0 {cw}
Cw_ladder0 ladder0 0 {cw}
Cw_ladder1 ladder1 0 {cw}
Cw_ladder2 ladder2 0 {cw}
Cw_ladder3 ladder3 0 {cw}
Cw_ladder4 ladder4 0 {cw}
Cw_ladder5 ladder5 0 {cw}
Cw_ladder6 ladder6 0 {cw}
.ends offsetdac
