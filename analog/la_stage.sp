* Limiting amplifier stage
* Every current is a copy of one Widlar current, which goes as absolute temperature over R, so gm times R and the
* gain hold over temperature and resistor spread, and the swing follows temperature. The outputs and the first-pair
* drains return through resistors to a diode-connected NMOS, which holds the output common mode near one NMOS Vgs,
* as the slicers need. The degeneration zero is split between a capacitor and PMOS gate capacitance, so that it
* follows the device capacitance that it cancels at every corner.
.subckt la_stage inp inn outp outn vdd vss ibias

* bias
Nreference ibias ibias vss vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-07 pdej=9.3e-07 $ diode, takes the 20 uA
Nwidlar pgate ibias widlar vss nmos_lvt nfin=64 asej=5.696e-14 adej=5.696e-14 psej=3.522e-06 pdej=3.522e-06 $ four times the diode, 17 uA at 25 C
Rwidlar widlar vss {3440*rfac} $ Widlar, current PTAT over R
Npgate pgate pgate vdd vdd pmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ diode, gate of the PMOS loads
Nngatecopy ngate pgate vdd vdd pmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ copies the Widlar current
Nngate ngate ngate vss vss nmos_lvt nfin=36 asej=3.204e-14 adej=3.204e-14 psej=2.01e-06 pdej=2.01e-06 $ diode, low density for tail headroom

* degenerated input pair
Ntailp sourcep ngate vss vss nmos_lvt nfin=442 asej=3.934e-13 adej=3.934e-13 psej=2.393e-05 pdej=2.393e-05 $ 205 uA, saturated at 0.1 V
Ntailn sourcen ngate vss vss nmos_lvt nfin=442 asej=3.934e-13 adej=3.934e-13 psej=2.393e-05 pdej=2.393e-05 $ 205 uA, saturated at 0.1 V
Ninputp firstn inp sourcep vss nmos_lvt nfin=115 asej=1.024e-13 adej=1.024e-13 psej=6.276e-06 pdej=6.276e-06 $ offset 2.3 mV sigma, weak inversion
Ninputn firstp inn sourcen vss nmos_lvt nfin=115 asej=1.024e-13 adej=1.024e-13 psej=6.276e-06 pdej=6.276e-06 $ offset 2.3 mV sigma, weak inversion
Rdegeneration sourcep sourcen {490*rfac} $ gain near a resistor ratio
Cdegeneration sourcep sourcen {17.2f*cfac} $ zero on the first-drain pole
Npeakp vdd sourcep vdd vdd pmos_lvt nfin=687 asej=6.114e-13 adej=6.114e-13 psej=3.716e-05 pdej=3.716e-05 $ rest of the zero, tracks device caps
Npeakn vdd sourcen vdd vdd pmos_lvt nfin=687 asej=6.114e-13 adej=6.114e-13 psej=3.716e-05 pdej=3.716e-05 $ rest of the zero, tracks device caps
Nneutralp firstp inp firstp vss nmos_lvt nfin=17 asej=1.513e-14 adej=1.513e-14 psej=9.84e-07 pdej=9.84e-07 $ cancels input pair Cgd
Nneutraln firstn inn firstn vss nmos_lvt nfin=17 asej=1.513e-14 adej=1.513e-14 psej=9.84e-07 pdej=9.84e-07 $ cancels input pair Cgd
Nloadfirstp firstp pgate vdd vdd pmos_lvt nfin=107 asej=9.523e-14 adej=9.523e-14 psej=5.844e-06 pdej=5.844e-06 $ input pair current plus a little
Nloadfirstn firstn pgate vdd vdd pmos_lvt nfin=107 asej=9.523e-14 adej=9.523e-14 psej=5.844e-06 pdej=5.844e-06 $ input pair current plus a little

* shunt-feedback pair
Ntail tail ngate vss vss nmos_lvt nfin=836 asej=7.44e-13 adej=7.44e-13 psej=4.521e-05 pdej=4.521e-05 $ 410 uA, sets the limited swing
Noutputp outp firstn tail vss nmos_lvt nfin=82 asej=7.298e-14 adej=7.298e-14 psej=4.494e-06 pdej=4.494e-06 $ weak inversion, steady gm over corners
Noutputn outn firstp tail vss nmos_lvt nfin=82 asej=7.298e-14 adej=7.298e-14 psej=4.494e-06 pdej=4.494e-06 $ weak inversion, steady gm over corners
Nloadoutp outp pgate vdd vdd pmos_lvt nfin=138 asej=1.228e-13 adej=1.228e-13 psej=7.518e-06 pdej=7.518e-06 $ half the tail plus the diode share
Nloadoutn outn pgate vdd vdd pmos_lvt nfin=138 asej=1.228e-13 adej=1.228e-13 psej=7.518e-06 pdej=7.518e-06 $ half the tail plus the diode share
Rfeedbackp outp firstn {4200*rfac} $ transimpedance
Rfeedbackn outn firstp {4200*rfac} $ transimpedance
Rcommonp outp common {560*rfac} $ output load, sets the swing
Rcommonn outn common {560*rfac} $ output load, sets the swing
Ncommon common common vss vss nmos_lvt nfin=11 asej=9.79e-15 adej=9.79e-15 psej=6.6e-07 pdej=6.6e-07 $ output common mode near 0.45 V

* wire loads
Cw_widlar widlar 0 {cw}
Cw_pgate pgate 0 {cw}
Cw_ngate ngate 0 {cw}
Cw_sourcep sourcep 0 {cw}
Cw_sourcen sourcen 0 {cw}
Cw_firstp firstp 0 {cw}
Cw_firstn firstn 0 {cw}
Cw_tail tail 0 {cw}
Cw_common common 0 {cw}
.ends la_stage
