TIA bench
.include analog/tia_half.sp
.include analog/meandac.sp
.include analog/bias.sp
.include analog/ctle_stage.sp
.include benches/detector.sp
.param wireload=1
.param cw={0.15f*cfac*wireload}

* Half A takes the detector at 150 uA mean, half B the replica capacitance and the mean DAC at code 150 (about
* 150 uA). CTLE1 at code 15 loads both outputs. Zt is taken at 100 MHz, above the 0.2 MHz corner of the PMOS
* gate coupling; below it Zt reads about 8 % lower.

* supplies
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdac vdddac 0 {vdd}
Vctle vddctle 0 {vdd}

* bias with its reference and stage loads
Iref vddbias iref 20u
Xbias iref vb1 vb2 ibctle1 ibctle2 ibctle3 ibla1 ibla2 ibdac iboffset vddbias 0 bias
Nloadctle2 ibctle2 ibctle2 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadctle3 ibctle3 ibctle3 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadla1 ibla1 ibla1 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadla2 ibla2 ibla2 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadoffset iboffset iboffset 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07

* half A with the detector and the test current
Iphoto 0 photo dc 150u
Xdetector photo pad detector
Itest pad 0 dc 0 ac 1
Xhalfa pad outa vb1 vb2 vddtia 0 tia_half

* half B with the mean DAC
Xhalfb replica outb vb1 vb2 vddtia 0 tia_half creplica=630f
Vdacsense replica dacout 0
Xdac dacout code8 code7 code6 code5 code4 code3 code2 code1 code0 ibdac vdddac 0 meandac
Vcode8 code8 0 0
Vcode7 code7 0 {vdd}
Vcode6 code6 0 0
Vcode5 code5 0 0
Vcode4 code4 0 {vdd}
Vcode3 code3 0 0
Vcode2 code2 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode0 code0 0 0

* CTLE1
Xctle1 outa outb ctle1p ctle1n ctlecode3 ctlecode2 ctlecode1 ctlecode0 vddctle 0 ibctle1 ctle_stage rdeg=1.1k cdeg=2.6p cfixed=0.0115 rfilter=5k cfilter=1p
Vctlecode3 ctlecode3 0 {vdd}
Vctlecode2 ctlecode2 0 {vdd}
Vctlecode1 ctlecode1 0 {vdd}
Vctlecode0 ctlecode0 0 {vdd}

* wire loads
Cw_pad pad 0 {cw}
Cw_replica replica 0 {cw}
Cw_outa outa 0 {cw}
Cw_outb outb 0 {cw}
Cw_vb1 vb1 0 {cw}
Cw_vb2 vb2 0 {cw}
Cw_ibdac ibdac 0 {cw}
Cw_ibctle1 ibctle1 0 {cw}
Cw_ctle1p ctle1p 0 {cw}
Cw_ctle1n ctle1n 0 {cw}

.control
* take the operating point
echo "tia bench: operating point"
op
let out_dc = v(outa)
let outb_dc = v(outb)
let power = (-i(Vtia) - i(Vbias)) * v(vddtia) * 1e3
let power_half = -i(Vtia) * v(vddtia) * 1e3 / 2
let power_bias = -i(Vbias) * v(vddtia) * 1e3
let dac_current = i(Vdacsense) * 1e6
echo "out_dc_v = $&out_dc"
echo "outb_dc_v = $&outb_dc"
echo "power_mw = $&power"
echo "power_half_mw = $&power_half"
echo "power_bias_mw = $&power_bias"
echo "dac_ua = $&dac_current"

* measure Zt of half A
echo "tia bench: transimpedance"
ac dec 50 1e3 40e9
let zt = abs(v(outa))
meas ac zt_dc find zt at=1e3
meas ac zt_band find zt at=1e8
meas ac zt_peak max zt from=1e8 to=40e9
let zt_limit = zt_band / sqrt(2)
meas ac f3db when zt=zt_limit fall=1 from=1e8
if length(f3db) > 0
  let bandwidth = f3db / 1e9
  let peaking = 20 * log10(zt_peak / zt_band)
  echo "zt_ohm = $&zt_band"
  echo "zt_dc_ohm = $&zt_dc"
  echo "peaking_db = $&peaking"
  echo "bandwidth_ghz = $&bandwidth"
else
  echo "Error: Zt did not fall 3 dB below 40 GHz"
end

* integrate the input-referred noise of half A to 12 GHz
echo "tia bench: noise of half A"
noise v(outa) Itest dec 50 1e6 12e9
setplot noise2
let noise_a = inoise_total * 1e6
echo "noise_ua_rms = $&noise_a"

* the same across both halves, with half B and the DAC
echo "tia bench: noise across the halves"
noise v(outa, outb) Itest dec 50 1e6 12e9
setplot noise4
let noise_ab = inoise_total * 1e6
echo "noise_pair_ua_rms = $&noise_ab"
.endc
.end
