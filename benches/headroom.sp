Headroom bench
.include analog/tia_half.sp
.include analog/meandac.sp
.include analog/bias.sp
.include analog/ctle_stage.sp
.include benches/detector.sp
.param wireload=1
.param cw={0.15f*cfac*wireload}
.options itl1=500 itl2=500

* Operating points over photocurrent and mean, at CTLE codes 15 and 0. The mean DAC sits at each mean from 0 to
* 400 uA in 50 uA steps, and the photocurrent at that mean and 100 uA either side, within 0 to 400 uA (23 points a
* code). Vds less vdssat is taken for every TIA device and for CTLE1's input pair at every point.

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

* half A with the detector
Iphoto 0 photo dc 0
Xdetector photo pad detector
Xhalfa pad outa vb1 vb2 vddtia 0 tia_half

* half B with the mean DAC
Xhalfb replica outb vb1 vb2 vddtia 0 tia_half creplica=630f
Vdacsense replica dacout 0
Xdac dacout code8 code7 code6 code5 code4 code3 code2 code1 code0 ibdac vdddac 0 meandac
Vcode8 code8 0 {vdd}
Vcode7 code7 0 {vdd}
Vcode6 code6 0 {vdd}
Vcode5 code5 0 {vdd}
Vcode4 code4 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode2 code2 0 {vdd}
Vcode1 code1 0 {vdd}
Vcode0 code0 0 {vdd}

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
* take the DAC step at its operating point
echo "headroom bench: DAC full scale"
op
let supply = v(vddtia)
let step = i(Vdacsense) / 511
set step_value = "$&step"
set supply_value = "$&supply"
let step_ua = step * 1e6
echo "dac_lsb_ua = $&step_ua"

set least_pin = 1e9
set least_nin = 1e9
set least_ncas = 1e9
set least_pair = 1e9
set points = 0
foreach ctle_level $supply_value 0
  * set the CTLE code to 15 or 0
  alter vctlecode3 dc = $ctle_level
  alter vctlecode2 dc = $ctle_level
  alter vctlecode1 dc = $ctle_level
  alter vctlecode0 dc = $ctle_level
  foreach mean 0 50e-6 100e-6 150e-6 200e-6 250e-6 300e-6 350e-6 400e-6
    * set the DAC to the mean
    let code = floor($mean / $step_value + 0.5)
    let level8 = $supply_value * (floor(code / 256) - 2 * floor(code / 512))
    let level7 = $supply_value * (floor(code / 128) - 2 * floor(code / 256))
    let level6 = $supply_value * (floor(code / 64) - 2 * floor(code / 128))
    let level5 = $supply_value * (floor(code / 32) - 2 * floor(code / 64))
    let level4 = $supply_value * (floor(code / 16) - 2 * floor(code / 32))
    let level3 = $supply_value * (floor(code / 8) - 2 * floor(code / 16))
    let level2 = $supply_value * (floor(code / 4) - 2 * floor(code / 8))
    let level1 = $supply_value * (floor(code / 2) - 2 * floor(code / 4))
    let level0 = $supply_value * (floor(code) - 2 * floor(code / 2))
    alter vcode8 dc = $&level8
    alter vcode7 dc = $&level7
    alter vcode6 dc = $&level6
    alter vcode5 dc = $&level5
    alter vcode4 dc = $&level4
    alter vcode3 dc = $&level3
    alter vcode2 dc = $&level2
    alter vcode1 dc = $&level1
    alter vcode0 dc = $&level0
    foreach offset -100e-6 0 100e-6
      let current = $mean + $offset
      set current_value = "$&current"
      if current >= -1e-9 & current <= 400.1e-6
        * take the operating point
        alter iphoto dc = $current_value
        op
        let pin_a = v(vddtia) - v(outa) - @n.xhalfa.npin[vdssat]
        let nin_a = v(xhalfa.mid) - @n.xhalfa.nnin[vdssat]
        let ncas_a = v(outa) - v(xhalfa.mid) - @n.xhalfa.nncas[vdssat]
        let pin_b = v(vddtia) - v(outb) - @n.xhalfb.npin[vdssat]
        let nin_b = v(xhalfb.mid) - @n.xhalfb.nnin[vdssat]
        let ncas_b = v(outb) - v(xhalfb.mid) - @n.xhalfb.nncas[vdssat]
        let pin_both = 500 * (pin_a + pin_b - abs(pin_a - pin_b))
        let nin_both = 500 * (nin_a + nin_b - abs(nin_a - nin_b))
        let ncas_both = 500 * (ncas_a + ncas_b - abs(ncas_a - ncas_b))
        let pair_p = v(ctle1n) - v(xctle1.tailp) - @n.xctle1.npairp[vdssat]
        let pair_n = v(ctle1p) - v(xctle1.tailn) - @n.xctle1.npairn[vdssat]
        let pair_both = 500 * (pair_p + pair_n - abs(pair_p - pair_n))
        let dac_ua = i(Vdacsense) * 1e6
        let current_ua = $current_value * 1e6
        echo "point: photo $&current_ua uA, dac $&dac_ua uA, outa $&v(outa) V, outb $&v(outb) V, margins pin $&pin_both, nin $&nin_both, ncas $&ncas_both, ctle1 pair $&pair_both mV"
        if pin_both < $least_pin
          set least_pin = "$&pin_both"
        end
        if nin_both < $least_nin
          set least_nin = "$&nin_both"
        end
        if ncas_both < $least_ncas
          set least_ncas = "$&ncas_both"
        end
        if pair_both < $least_pair
          set least_pair = "$&pair_both"
        end
        let points_now = $points + 1
        set points = "$&points_now"
      end
    end
  end
end

* report the least margins
if $points = 46
  let pin_least = $least_pin
  let nin_least = $least_nin
  let ncas_least = $least_ncas
  let pair_least = $least_pair
  let input_least = (pin_least + nin_least - abs(pin_least - nin_least)) / 2
  let tia_least = (input_least + ncas_least - abs(input_least - ncas_least)) / 2
  let all_least = (tia_least + pair_least - abs(tia_least - pair_least)) / 2
  echo "margin_pin_mv = $&pin_least"
  echo "margin_nin_mv = $&nin_least"
  echo "margin_ncas_mv = $&ncas_least"
  echo "margin_ctle1_pair_mv = $&pair_least"
  echo "vds_margin_min_mv = $&all_least"
else
  echo "Error: the sweep took $points points, not 46"
end
.endc
.end
