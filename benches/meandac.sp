Mean DAC bench
.include analog/tia_half.sp
.include analog/meandac.sp
.include analog/bias.sp
.param wireload=1
.param cw={0.15f*cfac*wireload}
* The operating point converges without the transient fallback only with a 1 Gohm shunt on every node, as in the
* lane; it draws under 1 nA a node against the 1 uA step.
.options itl1=500 itl2=500 rshunt=1e9

* The DAC sinks from half B's input, which the TIA holds at its own level as the current grows. A DC sweep of
* the code value steps all 512 codes; each code line is a CMOS level taken from one bit of that value.

* supplies
Vtia vddtia 0 {vdd}
Vbias vddbias 0 {vdd}
Vdac vdddac 0 {vdd}

* bias with its reference and stage loads
Iref vddbias iref 20u
Xbias iref vb1 vb2 ibctle1 ibctle2 ibctle3 ibla1 ibla2 ibdac iboffset vddbias 0 bias
Nloadctle1 ibctle1 ibctle1 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadctle2 ibctle2 ibctle2 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadctle3 ibctle3 ibctle3 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadla1 ibla1 ibla1 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadla2 ibla2 ibla2 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07
Nloadoffset iboffset iboffset 0 0 nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07

* half B and the DAC, with a sense source between them
Xhalfb replica outb vb1 vb2 vddtia 0 tia_half creplica=630f
Vsense replica dacout 0
Xdac dacout code8 code7 code6 code5 code4 code3 code2 code1 code0 ibdac vdddac 0 meandac
Cgateb outb 0 3f

* code lines from the swept code value
Vcode value 0 0
Bcode8 code8 0 v={vdd}*(floor((v(value)+0.25)/256)-2*floor((v(value)+0.25)/512))
Bcode7 code7 0 v={vdd}*(floor((v(value)+0.25)/128)-2*floor((v(value)+0.25)/256))
Bcode6 code6 0 v={vdd}*(floor((v(value)+0.25)/64)-2*floor((v(value)+0.25)/128))
Bcode5 code5 0 v={vdd}*(floor((v(value)+0.25)/32)-2*floor((v(value)+0.25)/64))
Bcode4 code4 0 v={vdd}*(floor((v(value)+0.25)/16)-2*floor((v(value)+0.25)/32))
Bcode3 code3 0 v={vdd}*(floor((v(value)+0.25)/8)-2*floor((v(value)+0.25)/16))
Bcode2 code2 0 v={vdd}*(floor((v(value)+0.25)/4)-2*floor((v(value)+0.25)/8))
Bcode1 code1 0 v={vdd}*(floor((v(value)+0.25)/2)-2*floor((v(value)+0.25)/4))
Bcode0 code0 0 v={vdd}*(floor((v(value)+0.25)/1)-2*floor((v(value)+0.25)/2))

* wire loads
Cw_replica replica 0 {cw}
Cw_outb outb 0 {cw}
Cw_vb1 vb1 0 {cw}
Cw_vb2 vb2 0 {cw}
Cw_ibdac ibdac 0 {cw}

.control
* sweep every code
echo "meandac bench: sweeping 512 codes"
dc Vcode 0 511 1
let current = i(Vsense) * 1e6
let codes = length(current)

* check the code lines at the top code
let top_bits = v(code8)[511] + v(code7)[511] + v(code6)[511] + v(code5)[511] + v(code4)[511] + v(code3)[511] + v(code2)[511] + v(code1)[511] + v(code0)[511]
let expected_bits = 9 * v(vddtia)[511]
if codes = 512 & abs(top_bits - expected_bits) < 1e-6
  let step = current[1,511] - current[0,510]
  let full_scale = current[511]
  let zero_code = current[0]
  let lsb_max = vecmax(step)
  let step_min = vecmin(step)
  let lsb_mean = (current[511] - current[0]) / 511
  let input_low = vecmin(v(replica))
  let input_high = vecmax(v(replica))
  echo "full_scale_ua = $&full_scale"
  echo "zero_code_ua = $&zero_code"
  echo "lsb_max_ua = $&lsb_max"
  echo "lsb_mean_ua = $&lsb_mean"
  echo "step_min_ua = $&step_min"
  echo "input_low_v = $&input_low"
  echo "input_high_v = $&input_high"
else
  echo "Error: the sweep did not give 512 codes with every code line high at code 511"
end
.endc
.end
