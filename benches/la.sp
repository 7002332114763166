Limiting amplifier bench
.include analog/la_stage.sp
.include analog/la.sp
.include analog/ctle_stage.sp
.include analog/bias.sp
.include analog/slicer.sp
.include analog/offsetdac.sp

.param wireload=1
.param cw={0.15f*cfac*wireload}

* CTLE3 at code 0 drives the LA, whose offset DAC sits at code 0, and the LA drives both slicers, clocked at 8 GHz.
* Gain and bandwidth are taken from the LA's input pins to the slicer inputs. The transient sends 8 bits of 1010
* and then the first 56 bits of PRBS7 at 16 Gb/s. The swing is taken from the settled ends of the first run of
* seven ones and the run of six zeros after it. Power counts the LA supply and the three bias currents that the LA
* sinks, its offset DAC's too. The power of one stage is taken from a copy of the first stage on a supply of its own,
* whose inputs follow the LA's and whose bias follows the first stage's.
.param amp=0.028 $ about 30 mVppd at the LA input

* supplies
Vla vddla 0 {vdd}
Vbiassupply vddbias 0 {vdd}
Vctlesupply vddctle 0 {vdd}
Vslicersupply vddslicer 0 {vdd}

* bias with its reference
Iref vddbias iref 20u
Xbias iref vb1 vb2 ibctle1 ibctle2 ibctle3 ibla1 ibla2 ibdac iboffset vddbias 0 bias
Vsenseibias1 ibla1 ibias1 0
Vsenseibias2 ibla2 ibias2 0
Vsenseiboffset iboffset ibiasoffset 0

* pattern at the CTLE3 input, through CTLE2's output resistance
Vpattern pattern 0 dc 0 ac 1 pwl(0p {amp/2} 52.5p {amp/2} 72.5p {-amp/2} 115p {-amp/2} 135p {amp/2}
+ 177.5p {amp/2} 197.5p {-amp/2} 240p {-amp/2} 260p {amp/2} 302.5p {amp/2} 322.5p {-amp/2} 365p {-amp/2}
+ 385p {amp/2} 427.5p {amp/2} 447.5p {-amp/2} 490p {-amp/2} 510p {amp/2} 927.5p {amp/2} 947.5p {-amp/2}
+ 1302.5p {-amp/2} 1322.5p {amp/2} 1365p {amp/2} 1385p {-amp/2} 1677.5p {-amp/2} 1697.5p {amp/2} 1802.5p {amp/2}
+ 1822.5p {-amp/2} 2052.5p {-amp/2} 2072.5p {amp/2} 2115p {amp/2} 2135p {-amp/2} 2177.5p {-amp/2}
+ 2197.5p {amp/2} 2240p {amp/2} 2260p {-amp/2} 2427.5p {-amp/2} 2447.5p {amp/2} 2677.5p {amp/2} 2697.5p {-amp/2}
+ 2802.5p {-amp/2} 2822.5p {amp/2} 2865p {amp/2} 2885p {-amp/2} 3052.5p {-amp/2} 3072.5p {amp/2} 3115p {amp/2}
+ 3135p {-amp/2} 3177.5p {-amp/2} 3197.5p {amp/2} 3302.5p {amp/2} 3322.5p {-amp/2} 3427.5p {-amp/2}
+ 3447.5p {amp/2} 3615p {amp/2} 3635p {-amp/2} 3677.5p {-amp/2} 3697.5p {amp/2} 3740p {amp/2} 3760p {-amp/2}
+ 3802.5p {-amp/2} 3822.5p {amp/2} 3865p {amp/2} 3885p {-amp/2})
Vctlecm ctlecm 0 {0.6*vdd}
Epatternp drivep ctlecm pattern 0 0.5
Epatternn driven ctlecm pattern 0 -0.5
Rdrivep drivep ctleinp {315*rfac}
Rdriven driven ctleinn {315*rfac}

* CTLE3 at code 0, where the CTLE holds it
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Xctle3 ctleinp ctleinn ctlep ctlen c3 c2 c1 c0 vddctle 0 ibctle3 ctle_stage rdeg=1.12k cdeg=4.7f sliceweight=0.25

* limiting amplifier, input current sensed for its capacitance
Vsenseinp ctlep inp 0
Vsenseinn ctlen inn 0
Xla inp inn slicep slicen 0 0 0 0 0 0 0 0 vddla 0 ibias1 ibias2 ibiasoffset la

* copy the first stage for its power
Vstagesupply vddstage 0 {vdd}
Estageinp stageinp 0 inp 0 1
Estageinn stageinn 0 inn 0 1
Fstagebias vddstage stagebias vsenseibias1 1
Xstage stageinp stageinn stageoutp stageoutn vddstage 0 stagebias la_stage

* slicers with trim at zero, E on CK and O on CKB
Vck ckdrive 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Vckb ckbdrive 0 pulse({vdd} 0 0 15p 15p 47.5p 125p)
Rck ckdrive ck {100*rfac}
Rckb ckbdrive ckb {100*rfac}
Xslicere slicep slicen ck qe qeb 0 0 0 0 0 0 0 0 vddslicer 0 slicer
Xslicero slicep slicen ckb qo qob 0 0 0 0 0 0 0 0 vddslicer 0 slicer

* wire loads
Cw_ctleinp ctleinp 0 {cw}
Cw_ctleinn ctleinn 0 {cw}
Cw_ctlep ctlep 0 {cw}
Cw_ctlen ctlen 0 {cw}
Cw_slicep slicep 0 {cw}
Cw_slicen slicen 0 {cw}
Cw_ibias1 ibias1 0 {cw}
Cw_ibias2 ibias2 0 {cw}
Cw_ibiasoffset ibiasoffset 0 {cw}
Cw_ibctle3 ibctle3 0 {cw}
Cw_ck ck 0 {cw}
Cw_ckb ckb 0 {cw}
Cw_stageinp stageinp 0 {cw}
Cw_stageinn stageinn 0 {cw}
Cw_stageoutp stageoutp 0 {cw}
Cw_stageoutn stageoutn 0 {cw}
Cw_stagebias stagebias 0 {cw}

.control
echo "la bench: small-signal response"
op
ac dec 50 1e6 100e9
let gain = db((v(slicep)-v(slicen))/(v(inp)-v(inn)))
meas ac gain_low find gain at=1e6
meas ac gain_max max gain
let gain_corner = gain_low - 3
meas ac bandwidth when gain=gain_corner fall=1
let admittance = i(vsenseinp)/v(inp)
let capacitance = imag(admittance)/(2*pi*frequency)
meas ac input_cap find capacitance at=8e9

* fail on any measure that did not complete
let missing = 0
foreach name gain_low gain_max bandwidth input_cap
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "la bench: measure $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

let peaking = gain_max - gain_low
let bandwidth_ghz = bandwidth/1e9
let capacitance_ff = 1e15*input_cap
echo "gain_db = $&gain_low"
echo "peaking_db = $&peaking"
echo "bandwidth_ghz = $&bandwidth_ghz"
echo "input_cap_ff = $&capacitance_ff"

echo "la bench: 16 Gb/s pattern"
tran 1p 4n
let outdiff = v(slicep)-v(slicen)
let indiff = v(inp)-v(inn)
let outcommon = (v(slicep)+v(slicen))/2
let supplypower = v(vddla)*(-i(vla) + i(vsenseibias1) + i(vsenseibias2) + i(vsenseiboffset))
let stagepower = -v(vddstage)*i(vstagesupply)
meas tran out_one avg outdiff from=730p to=915p
meas tran out_zero avg outdiff from=1100p to=1290p
meas tran in_one avg indiff from=690p to=875p
meas tran in_zero avg indiff from=1065p to=1250p
meas tran out_common avg outcommon from=500p to=4n
meas tran supply_power avg supplypower from=500p to=4n
meas tran stage_supply_power avg stagepower from=500p to=4n

* fail on any measure that did not complete
let missing = 0
foreach name out_one out_zero in_one in_zero out_common supply_power stage_supply_power
  let found = 0
  if length($name) > 0
    let found = 1
  end
  if found = 0
    echo "la bench: measure $name failed"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

let swing = 1e3*(out_one - out_zero)
let input_swing = 1e3*(in_one - in_zero)
let power = 1e3*supply_power
let stage_power = 1e3*stage_supply_power
echo "swing_mvppd = $&swing"
echo "input_mvppd = $&input_swing"
echo "out_cm_v = $&out_common"
echo "power_mw = $&power"
echo "stage_power_mw = $&stage_power"
echo "la bench: done"
.endc
.end
