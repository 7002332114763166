CTLE bench
.include analog/ctle_stage.sp
.include analog/ctle.sp
.include analog/tia_half.sp
.include analog/meandac.sp
.include analog/bias.sp
.include analog/autozero.sp
.include analog/offsetdac.sp
.include benches/detector.sp

.param wireload=1
.param cw={0.15f*cfac*wireload}

* split the code into bits
.param code=15
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* power each block apart
Vctle vddctle 0 {vdd}
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdac vdddac 0 {vdd}

* bias the stages, LA outputs into diodes
Iref vddbias iref 20u
Xbias iref vb1 vb2 bias1 bias2 bias3 ibla1 ibla2 ibdac iboffset vddbias 0 bias
Vbias1 bias1 ibias1 0
Vbias2 bias2 ibias2 0
Vbias3 bias3 ibias3 0
Nloadla1 ibla1 ibla1 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadla2 ibla2 ibla2 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07

* drive half A through the detector
Iphoto 0 photo dc 150u ac 1
Xdetectora photo pad detector
Xhalfa pad inp vb1 vb2 vddtia 0 tia_half

* balance half B, DAC near 150 uA
Xhalfb replica inn vb1 vb2 vddtia 0 tia_half creplica=630f
Xdac replica dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 ibdac vdddac 0 meandac
Vdac8 dac8 0 0
Vdac7 dac7 0 {vdd}
Vdac6 dac6 0 0
Vdac5 dac5 0 0
Vdac4 dac4 0 {vdd}
Vdac3 dac3 0 0
Vdac2 dac2 0 {vdd}
Vdac1 dac1 0 {vdd}
Vdac0 dac0 0 0

* set the code lines
Vc3 c3 0 {vdd*bit3}
Vc2 c2 0 {vdd*bit2}
Vc1 c1 0 {vdd*bit1}
Vc0 c0 0 {vdd*bit0}

* equalise
Vautozero autozero 0 0
Xctle inp inn outp outn c3 c2 c1 c0 autozero vddctle 0 ibias1 ibias2 ibias3 ctle

* load with the LA input, its pair and the offset DAC at code 0
Cloadp outp 0 3f
Cloadn outn 0 3f
Voffsetsupply vddoffset 0 {vdd}
Xoffset outp outn 0 0 0 0 0 0 0 0 iboffset vddoffset 0 offsetdac

* add the wire load
Cw_pad pad 0 {cw}
Cw_replica replica 0 {cw}
Cw_inp inp 0 {cw}
Cw_inn inn 0 {cw}
Cw_outp outp 0 {cw}
Cw_outn outn 0 {cw}
Cw_vb1 vb1 0 {cw}
Cw_vb2 vb2 0 {cw}
Cw_ibdac ibdac 0 {cw}

* short a second detector
Ishort 0 shortphoto dc 0 ac 1
Xdetectorb shortphoto shortpad detector
Vshort shortpad 0 0

.control
* take the operating point at code 15
echo "ctle bench: operating point at code 15"
op
let supplycurrent = -i(vctle) + i(vbias1) + i(vbias2) + i(vbias3)
let power = 1e3*v(vddctle)*supplycurrent
let stagepower = power/3
echo "power_mw = $&power"
echo "power_stage_mean_mw = $&stagepower"
let vgsp = v(inp) - v(xctle.xstage1.tailp)
let vgsn = v(inn) - v(xctle.xstage1.tailn)
compose vgsboth values $&vgsp $&vgsn
let vgs = vecmax(vgsboth)
echo "ctle1_vgs_v = $&vgs"
let tailp = v(xctle.xstage1.tailp)
let tailn = v(xctle.xstage1.tailn)
compose tailboth values $&tailp $&tailn
let tailvds = vecmin(tailboth)
echo "ctle1_tail_vds_v = $&tailvds"
let common1 = (v(xctle.stage1p) + v(xctle.stage1n))/2
let common2 = (v(xctle.stage2p) + v(xctle.stage2n))/2
let common3 = (v(outp) + v(outn))/2
let inputcommon = (v(inp) + v(inn))/2
let inputoffset = 1e3*(v(inp) - v(inn))
echo "input_cm_v = $&inputcommon"
echo "input_offset_mv = $&inputoffset"
echo "output_cm1_v = $&common1"
echo "output_cm2_v = $&common2"
echo "output_cm3_v = $&common3"

* sweep the code, gain from the CTLE pins to its outputs
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  echo "ctle bench: code $k"
  alterparam code=$k
  reset
  ac dec 100 1e5 2e10
  let gaindb = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
  meas ac gainlow find gaindb at=1e5
  meas ac gainhigh find gaindb at=8e9
  let peak = gainhigh - gainlow
  echo "peaking_code{$k}_db = $&peak"
  set peak{$k} = "$&peak"
end

* take the range and least step
compose peaks values $peak0 $peak1 $peak2 $peak3 $peak4 $peak5 $peak6 $peak7 $peak8 $peak9 $peak10 $peak11 $peak12 $peak13 $peak14 $peak15
let steps = peaks[1,15] - peaks[0,14]
let stepmin = vecmin(steps)
let peakmin = peaks[0]
let peakmax = peaks[15]
echo "peaking_min_db = $&peakmin"
echo "peaking_max_db = $&peakmax"
echo "peaking_step_min_db = $&stepmin"

* set code 15 beside the detector
* A measure that finds nothing leaves its name unset here, so the echo below it fails the run.
echo "ctle bench: code 15 beside the detector"
alterparam code=15
reset
ac dec 100 1e5 2e10
let gaindb = db(v(outp) - v(outn)) - db(v(inp) - v(inn))
let detectordb = db(i(vshort))
let combineddb = gaindb + detectordb
meas ac gaindc find gaindb at=1e5
meas ac gain8g find gaindb at=8e9
echo "gain_dc_db = $&gaindc"
echo "gain_8g_db = $&gain8g"
compose points values 0.1e9 0.2e9 0.5e9 1e9 2e9 4e9 8e9
let index = 0
foreach label 0p1 0p2 0p5 1 2 4 8
  let point = points[index]
  unlet ctleat detectorat combinedat
  meas ac ctleat find gaindb at=$&point
  meas ac detectorat find detectordb at=$&point
  meas ac combinedat find combineddb at=$&point
  echo "ctle_db_at_{$label}ghz = $&ctleat"
  echo "detector_db_at_{$label}ghz = $&detectorat"
  echo "combined_db_at_{$label}ghz = $&combinedat"
  let index = index + 1
end
* take the ripple of the product
meas ac combinedmax max combineddb from=1e8 to=8e9
meas ac combinedmin min combineddb from=1e8 to=8e9
let ripple = combinedmax - combinedmin
echo "combined_ripple_db = $&ripple"
echo "ctle bench: done"
.endc
.end
