* Limiting amplifier stage
* The input pair's tails are copies of one Widlar current, which goes as absolute temperature over R, so gm times R
* and the gain hold over temperature and resistor spread. The shunt pair's tail is set by a replica instead, which
* holds the tail current times the output resistors at a share of vdd, so the limited swing holds over temperature,
* resistors and process. No PMOS load is a ratio copy facing an NMOS tail: the first-drain loads take their gate
* from their own drains, a fixed shift below them, so they carry whatever the input pair sinks; and the output loads
* are driven by a loop that holds the output common mode at 0.65 of vdd. The degeneration zero is split between a
* capacitor and PMOS gate capacitance, so that it follows the device capacitance that it cancels at every corner.
.subckt la_stage inp inn outp outn vdd vss ibias

* make the Widlar current
Nreference ibias ibias vss vss nmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ diode, takes the 20 uA and twice the Widlar current
Nwidlar pgate ibias widlar vss nmos_lvt nfin=64 asej=5.696e-14 adej=5.696e-14 psej=3.522e-06 pdej=3.522e-06 $ twice the diode, 15 uA at 25 C
Rwidlar widlar vss {4.5k*rfac} $ Widlar, current PTAT over R
Npgate pgate pgate pgatesource vdd pmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-07 pdej=9.3e-07 $ diode, copies match to 5 % sigma
Rpgate vdd pgatesource {6k*rfac} $ 90 mV, degenerates the copies
Ncopy ngate pgate copysource vdd pmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-07 pdej=9.3e-07 $ copies the Widlar current to the tails' diode
Rcopy vdd copysource {6k*rfac} $ 90 mV, matches the diode
Nfeedback ibias pgate feedbacksource vdd pmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ feeds twice the current back, nearer 1/R
Rfeedback vdd feedbacksource {3k*rfac} $ 90 mV, matches the diode
Nngate ngate ngate vss vss nmos_lvt nfin=36 asej=3.204e-14 adej=3.204e-14 psej=2.01e-06 pdej=2.01e-06 $ diode, input tails' density

* set the common-mode target
Rtargettop vdd target {35k*rfac} $ 0.65 of vdd, as the slicers and the next stage need
Rtargetbottom target vss {65k*rfac} $ 7 uA

* degenerated input pair
Ntailp sourcep ngate vss vss nmos_lvt nfin=442 asej=3.934e-13 adej=3.934e-13 psej=2.393e-05 pdej=2.393e-05 $ 180 uA, saturated at 0.1 V
Ntailn sourcen ngate vss vss nmos_lvt nfin=442 asej=3.934e-13 adej=3.934e-13 psej=2.393e-05 pdej=2.393e-05 $ 180 uA, saturated at 0.1 V
Ninputp firstn inp sourcep vss nmos_lvt nfin=115 asej=1.024e-13 adej=1.024e-13 psej=6.276e-06 pdej=6.276e-06 $ offset 2.3 mV sigma, weak inversion
Ninputn firstp inn sourcen vss nmos_lvt nfin=115 asej=1.024e-13 adej=1.024e-13 psej=6.276e-06 pdej=6.276e-06 $ offset 2.3 mV sigma, weak inversion
Rdegeneration sourcep sourcen {490*rfac} $ gain near a resistor ratio
Cdegeneration sourcep sourcen {20f*cfac} $ zero on the first-drain pole
Npeakp vdd sourcep vdd vdd pmos_lvt nfin=687 asej=6.114e-13 adej=6.114e-13 psej=3.716e-05 pdej=3.716e-05 $ rest of the zero, tracks device caps
Npeakn vdd sourcen vdd vdd pmos_lvt nfin=687 asej=6.114e-13 adej=6.114e-13 psej=3.716e-05 pdej=3.716e-05 $ rest of the zero, tracks device caps
Nneutralp firstp inp firstp vss nmos_lvt nfin=17 asej=1.513e-14 adej=1.513e-14 psej=9.84e-07 pdej=9.84e-07 $ cancels input pair Cgd
Nneutraln firstn inn firstn vss nmos_lvt nfin=17 asej=1.513e-14 adej=1.513e-14 psej=9.84e-07 pdej=9.84e-07 $ cancels input pair Cgd

* load the first drains from their own common mode
* The loads' gate sits a fixed 0.12 V below the drains, so the drains sit 0.12 V above vdd less the loads' Vsg. That
* keeps the loads and the shunt pair's tail saturated together from ss at 0.665 V to ff at 0.735 V.
Nloadfirstp firstp loadgate vdd vdd pmos_lvt nfin=60 asej=5.34e-14 adej=5.34e-14 psej=3.306e-06 pdej=3.306e-06 $ takes what the pair sinks, small drain cap
Nloadfirstn firstn loadgate vdd vdd pmos_lvt nfin=60 asej=5.34e-14 adej=5.34e-14 psej=3.306e-06 pdej=3.306e-06 $ takes what the pair sinks, small drain cap
Rsensep firstp loadgate {40k*rfac} $ senses the drains, 3 % of the drain load
Rsensen firstn loadgate {40k*rfac} $ senses the drains, 3 % of the drain load
Nshift loadgate swinggate vss vss nmos_lvt nfin=15 asej=1.335e-14 adej=1.335e-14 psej=8.76e-07 pdej=8.76e-07 $ 6 uA, 0.12 V across the sense resistors

* shunt-feedback pair
Ntail tail swinggate vss vss nmos_lvt nfin=836 asej=7.44e-13 adej=7.44e-13 psej=4.521e-05 pdej=4.521e-05 $ 280 uA, sets the limited swing
Noutputp outp firstn tail vss nmos_lvt nfin=90 asej=8.01e-14 adej=8.01e-14 psej=4.926e-06 pdej=4.926e-06 $ weak inversion, steady gm over corners
Noutputn outn firstp tail vss nmos_lvt nfin=90 asej=8.01e-14 adej=8.01e-14 psej=4.926e-06 pdej=4.926e-06 $ weak inversion, steady gm over corners
Rfeedbackp outp firstn {5k*rfac} $ transimpedance
Rfeedbackn outn firstp {5k*rfac} $ transimpedance
Rcommonp outp common {900*rfac} $ output load, sets the swing with the tail
Rcommonn outn common {900*rfac} $ output load, sets the swing with the tail
Nloadoutp outp outgate vdd vdd pmos_lvt nfin=70 asej=6.23e-14 adej=6.23e-14 psej=3.846e-06 pdej=3.846e-06 $ half the tail, saturated at 0.35 of vdd
Nloadoutn outn outgate vdd vdd pmos_lvt nfin=70 asej=6.23e-14 adej=6.23e-14 psej=3.846e-06 pdej=3.846e-06 $ half the tail, saturated at 0.35 of vdd

* hold the output common mode at the target
Ncommontail commontail ngate vss vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ 1.7 uA, loop at 0.2 to 0.35 GHz
Ncommonsense commonmirror common commontail vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ Vgs leaves the pair 0.1 V at ss
Ncommontarget outgate target commontail vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ Vgs leaves the pair 0.1 V at ss
Ncommonmirror commonmirror commonmirror vdd vdd pmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ diode, common mode 15 mV sigma
Ncommonmirrorout outgate commonmirror vdd vdd pmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ common mode 15 mV sigma
Ccommon outgate vdd {200f*cfac} $ dominant pole of the loop

* hold the swing with a replica of the shunt pair's tail
* The replica takes a quarter of the tail through four times the output load, with its tail near the tail's Vds,
* and the loop holds the resistor's drop at 0.35 of vdd. The limited swing then goes as vdd alone.
Nreplicatail replicatail swinggate vss vss nmos_lvt nfin=208 asej=1.851e-13 adej=1.851e-13 psej=1.13e-05 pdej=1.13e-05 $ a quarter of the tail
Nreplicainput replica target replicatail vss nmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ holds the replica tail near the tail's Vds
Rreplica vdd replica {3.55k*rfac} $ 0.35 of vdd at a quarter of the tail
Nswingtail swingtail ngate vss vss nmos_lvt nfin=6 asej=5.34e-15 adej=5.34e-15 psej=3.9e-07 pdej=3.9e-07 $ 2.7 uA, loop at 0.2 to 0.35 GHz
Nswingsense swingpgate replica swingtail vss nmos_lvt nfin=48 asej=4.272e-14 adej=4.272e-14 psej=2.658e-06 pdej=2.658e-06 $ 3 % of the swing sigma
Nswingtarget swingmirror target swingtail vss nmos_lvt nfin=48 asej=4.272e-14 adej=4.272e-14 psej=2.658e-06 pdej=2.658e-06 $ 3 % of the swing sigma
Nswingmirror swingmirror swingmirror vdd vdd pmos_lvt nfin=48 asej=4.272e-14 adej=4.272e-14 psej=2.658e-06 pdej=2.658e-06 $ diode, 3 % of the swing sigma
Nswingmirrorout swingpgate swingmirror vdd vdd pmos_lvt nfin=48 asej=4.272e-14 adej=4.272e-14 psej=2.658e-06 pdej=2.658e-06 $ 3 % of the swing sigma
Cswing swingpgate vdd {250f*cfac} $ dominant pole of the loop
Nswingcopy swinggate swingpgate vdd vdd pmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ low Vsg, keeps the pair saturated
Nswingdiode swinggate swinggate vss vss nmos_lvt nfin=36 asej=3.204e-14 adej=3.204e-14 psej=2.01e-06 pdej=2.01e-06 $ diode, tail's density

* wire loads
Cw_widlar widlar 0 {cw}
Cw_pgate pgate 0 {cw}
Cw_pgatesource pgatesource 0 {cw}
Cw_copysource copysource 0 {cw}
Cw_feedbacksource feedbacksource 0 {cw}
Cw_ngate ngate 0 {cw}
Cw_target target 0 {cw}
Cw_sourcep sourcep 0 {cw}
Cw_sourcen sourcen 0 {cw}
Cw_firstp firstp 0 {cw}
Cw_firstn firstn 0 {cw}
Cw_loadgate loadgate 0 {cw}
Cw_tail tail 0 {cw}
Cw_common common 0 {cw}
Cw_outgate outgate 0 {cw}
Cw_commontail commontail 0 {cw}
Cw_commonmirror commonmirror 0 {cw}
Cw_swinggate swinggate 0 {cw}
Cw_replicatail replicatail 0 {cw}
Cw_replica replica 0 {cw}
Cw_swingtail swingtail 0 {cw}
Cw_swingpgate swingpgate 0 {cw}
Cw_swingmirror swingmirror 0 {cw}
.ends la_stage
