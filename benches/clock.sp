Clock path over the delay code
* The sign-off tool drops the next line and supplies models, temperature and the corner's vdd, rfac and cfac.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/clkbuf.sp
.include ../analog/delayline.sp

.param vdd=0.70 rfac=1.0 cfac=1.0
.param cw={0.15f*cfac}
.param code=0
.param high={vdd/2+0.15} low={vdd/2-0.15}

* Supply
Vdd vdd 0 {vdd}

* 8 GHz clock, vdd/2 +- 150 mV a side through 50 ohm, 15 ps edges
Vclockp sourcep 0 pulse({low} {high} 50p 15p 15p 47.5p 125p)
Vclockn sourcen 0 pulse({high} {low} 50p 15p 15p 47.5p 125p)
Rclockp sourcep clkinp 50
Rclockn sourcen clkinn 50

* Clock path
Xclkbuf clkinp clkinn ckbufp ckbufn vdd 0 clkbuf
Xdelayline ckbufp ckbufn ck ckb dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dly10 dly11 dly12 dly13 dly14 dly15 dly16 dly17 dly18 dly19 dly20 dly21
+ dly22 dly23 dly24 dly25 dly26 dly27 dly28 dly29 dly30 dly31 dly32 dly33 dly34 dly35 dly36 dly37 dly38 dly39 dly40 dly41 dly42
+ dly43 dly44 dly45 dly46 dly47 dly48 dly49 dly50 dly51 dly52 dly53 dly54 dly55 dly56 dly57 dly58 dly59 dly60 dly61 dly62 dly63 vdd 0 delayline

* Slicer clock pin, divider or flip-flop clock, and wire
Cload_ck ck 0 {10f*cfac}
Cload_ckb ckb 0 {10f*cfac}
Cw_clkinp clkinp 0 {cw}
Cw_clkinn clkinn 0 {cw}
Cw_ckbufp ckbufp 0 {cw}
Cw_ckbufn ckbufn 0 {cw}
Cw_ck ck 0 {cw}
Cw_ckb ckb 0 {cw}

* Thermometer code, held by the logic
Vdly1 dly1 0 {vdd*(code>=1)}
Vdly2 dly2 0 {vdd*(code>=2)}
Vdly3 dly3 0 {vdd*(code>=3)}
Vdly4 dly4 0 {vdd*(code>=4)}
Vdly5 dly5 0 {vdd*(code>=5)}
Vdly6 dly6 0 {vdd*(code>=6)}
Vdly7 dly7 0 {vdd*(code>=7)}
Vdly8 dly8 0 {vdd*(code>=8)}
Vdly9 dly9 0 {vdd*(code>=9)}
Vdly10 dly10 0 {vdd*(code>=10)}
Vdly11 dly11 0 {vdd*(code>=11)}
Vdly12 dly12 0 {vdd*(code>=12)}
Vdly13 dly13 0 {vdd*(code>=13)}
Vdly14 dly14 0 {vdd*(code>=14)}
Vdly15 dly15 0 {vdd*(code>=15)}
Vdly16 dly16 0 {vdd*(code>=16)}
Vdly17 dly17 0 {vdd*(code>=17)}
Vdly18 dly18 0 {vdd*(code>=18)}
Vdly19 dly19 0 {vdd*(code>=19)}
Vdly20 dly20 0 {vdd*(code>=20)}
Vdly21 dly21 0 {vdd*(code>=21)}
Vdly22 dly22 0 {vdd*(code>=22)}
Vdly23 dly23 0 {vdd*(code>=23)}
Vdly24 dly24 0 {vdd*(code>=24)}
Vdly25 dly25 0 {vdd*(code>=25)}
Vdly26 dly26 0 {vdd*(code>=26)}
Vdly27 dly27 0 {vdd*(code>=27)}
Vdly28 dly28 0 {vdd*(code>=28)}
Vdly29 dly29 0 {vdd*(code>=29)}
Vdly30 dly30 0 {vdd*(code>=30)}
Vdly31 dly31 0 {vdd*(code>=31)}
Vdly32 dly32 0 {vdd*(code>=32)}
Vdly33 dly33 0 {vdd*(code>=33)}
Vdly34 dly34 0 {vdd*(code>=34)}
Vdly35 dly35 0 {vdd*(code>=35)}
Vdly36 dly36 0 {vdd*(code>=36)}
Vdly37 dly37 0 {vdd*(code>=37)}
Vdly38 dly38 0 {vdd*(code>=38)}
Vdly39 dly39 0 {vdd*(code>=39)}
Vdly40 dly40 0 {vdd*(code>=40)}
Vdly41 dly41 0 {vdd*(code>=41)}
Vdly42 dly42 0 {vdd*(code>=42)}
Vdly43 dly43 0 {vdd*(code>=43)}
Vdly44 dly44 0 {vdd*(code>=44)}
Vdly45 dly45 0 {vdd*(code>=45)}
Vdly46 dly46 0 {vdd*(code>=46)}
Vdly47 dly47 0 {vdd*(code>=47)}
Vdly48 dly48 0 {vdd*(code>=48)}
Vdly49 dly49 0 {vdd*(code>=49)}
Vdly50 dly50 0 {vdd*(code>=50)}
Vdly51 dly51 0 {vdd*(code>=51)}
Vdly52 dly52 0 {vdd*(code>=52)}
Vdly53 dly53 0 {vdd*(code>=53)}
Vdly54 dly54 0 {vdd*(code>=54)}
Vdly55 dly55 0 {vdd*(code>=55)}
Vdly56 dly56 0 {vdd*(code>=56)}
Vdly57 dly57 0 {vdd*(code>=57)}
Vdly58 dly58 0 {vdd*(code>=58)}
Vdly59 dly59 0 {vdd*(code>=59)}
Vdly60 dly60 0 {vdd*(code>=60)}
Vdly61 dly61 0 {vdd*(code>=61)}
Vdly62 dly62 0 {vdd*(code>=62)}
Vdly63 dly63 0 {vdd*(code>=63)}


.save v(clkinp) v(clkinn) v(ck) v(ckb) v(vdd) i(vdd)

.control
* Results, one entry a code
let delay = vector(64)*0
let dutyerror = vector(64)*0
let skew = vector(64)*0
let power = vector(2)*0
let swing = 0
let stop = 1.5e-9

* Take code 63 first, so the other runs can stop once its last edge is in
let order = vector(64) - 1
let order[0] = 63
let n = 0
while n lt 64
  let k = order[n]
  alterparam code = $&k
  reset
  tran 1p $&stop

  * Find the supply and the clock's edges at the pins of the buffer
  meas tran vsupply avg v(vdd) from=10p to=40p
  let half = vsupply/2
  let differential = v(clkinp) - v(clkinn)
  meas tran infirst when differential=0 fall=1
  meas tran infall when differential=0 fall=3
  meas tran inrise when differential=0 rise=1 td=$&infall

  * Take the third falling edge of CK, once the start-up has left the line
  meas tran ckfirst when v(ck)=$&half fall=1
  meas tran cksecond when v(ck)=$&half fall=2
  meas tran ckfall when v(ck)=$&half fall=3
  meas tran ckrise when v(ck)=$&half rise=1 td=$&ckfall
  meas tran cknext when v(ck)=$&half fall=1 td=$&ckrise
  let early = ckfall - 30p
  let late = ckrise - 30p
  meas tran ckbrise when v(ckb)=$&half rise=1 td=$&early
  meas tran ckbfall when v(ckb)=$&half fall=1 td=$&late

  * Check that CK falls once a period from the first input edge on
  if ckfirst lt infirst
    echo "Error: code $&k: CK fell before the clock reached it"
  end
  let gapfirst = cksecond - ckfirst
  let gapsecond = ckfall - cksecond
  if abs(gapfirst - 125p) gt 30p or abs(gapsecond - 125p) gt 30p
    echo "Error: code $&k: CK lost or gained an edge after start-up"
  end

  * Delay, duty cycle and skew
  let delay[k] = ((ckfall - infall) + (ckrise - inrise))/2
  let dutyerror[k] = 100*abs((cknext - ckrise)/(cknext - ckfall) - 0.5)
  let skewfall = abs(ckbrise - ckfall)
  let skewrise = abs(ckbfall - ckrise)
  let skew[k] = (skewfall + skewrise + abs(skewfall - skewrise))/2

  * Supply power over one period, and the swing with every load on
  if k eq 0 or k eq 63
    meas tran supply avg i(vdd) from=$&ckfall to=$&cknext
    let power[k/63] = -supply*vsupply*1e3
  end
  if k eq 63
    meas tran ckhigh max v(ck) from=$&ckrise to=$&cknext
    meas tran cklow min v(ck) from=$&ckfall to=$&ckrise
    meas tran ckbhigh max v(ckb) from=$&ckfall to=$&ckrise
    meas tran ckblow min v(ckb) from=$&ckrise to=$&cknext
    let lowesthigh = (ckhigh + ckbhigh - abs(ckhigh - ckbhigh))/2
    let highestlow = (cklow + ckblow + abs(cklow - ckblow))/2
    let swing = lowesthigh - highestlow
    let stop = infall + delay[63] + 250p
  end

  let delayps = delay[k]*1e12
  let dutyshown = dutyerror[k]
  let skewps = skew[k]*1e12
  echo "clock: code $&k delay $&delayps ps, duty error $&dutyshown %, skew $&skewps ps"
  destroy all
  let n = n + 1
end

* Steps over the code
let steps = (delay[1,63] - delay[0,62])*1e12
let range_ps = (delay[63] - delay[0])*1e12
let step_max_ps = vecmax(steps)
let step_min_ps = vecmin(steps)
let duty_error_pct = vecmax(dutyerror)
let skew_ps = vecmax(skew)*1e12
let delay_code0_ps = delay[0]*1e12
let delay_code63_ps = delay[63]*1e12
let power_code0_mw = power[0]
let power_code63_mw = power[1]

* Print the figures
echo "range_ps = $&range_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "duty_error_pct = $&duty_error_pct"
echo "skew_ps = $&skew_ps"
echo "swing_min_v = $&swing"
echo "power_mw = $&power_code0_mw"
echo "power_mw = $&power_code63_mw"
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code63_ps = $&delay_code63_ps"
.endc
.end
