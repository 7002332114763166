Slicer bench
.include analog/slicer.sp

.param wireload=1
.param cw={0.15f*cfac*wireload}
.param vcm=0.45
.option noopiter

* Start every run with the output latch at zero, as after a zero decision.
* A latch left balanced in the operating point falls either way by rounding and moves the threshold.
.ic v(q)=0 v(qb)={vdd}

* Supplies
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}

* Clock through 50 ohm
Vclock clocksource 0 dc 0 pulse(0 {vdd} 0 15p 15p 47.5p 125p)
Rclock clocksource clocknode {50*rfac}
Vclockmeter clocknode clk 0
Cw_clocknode clocknode 0 {cw}

* Differential data through 300 ohm a side
* The input is the sum of a DC search value and a pattern, split evenly about vcm.
Vsearch searchnode 0 dc 0 ac 1
Vpattern difference searchnode dc 0 pwl(0 0 1n 0)
Bsourcep sourcep 0 v={vcm}+0.5*v(difference)
Bsourcen sourcen 0 v={vcm}-0.5*v(difference)
Rsourcep sourcep wirep {300*rfac}
Rsourcen sourcen wiren {300*rfac}
Vmeterp wirep inp 0
Vmetern wiren inn 0
Cw_wirep wirep 0 {cw}
Cw_wiren wiren 0 {cw}

* Kickback seen at the pins
Bkickdifference kickdifference 0 v=v(inp)-v(inn)-v(difference)
Bkickcommon kickcommon 0 v=0.5*(v(inp)+v(inn))-{vcm}

* Trim code
Vtrim7 trim7 0 dc 0
Vtrim6 trim6 0 dc 0
Vtrim5 trim5 0 dc 0
Vtrim4 trim4 0 dc 0
Vtrim3 trim3 0 dc 0
Vtrim2 trim2 0 dc 0
Vtrim1 trim1 0 dc 0
Vtrim0 trim0 0 dc 0

* Slicer under test
Xslicer inp inn clk q qb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 slicer

* Next stage on each output
.subckt nextstage in out vdd vss
Nn out in vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ flip-flop input
Np out in vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-7 pdej=1.74e-7 $ flip-flop input
.ends nextstage
Xloadq q loadq vload 0 nextstage
Xloadqb qb loadqb vload 0 nextstage
Cw_q q 0 {cw}
Cw_qb qb 0 {cw}
Cw_loadq loadq 0 {cw}
Cw_loadqb loadqb 0 {cw}

.control
* Create every vector before the first analysis: a vector made later belongs to that analysis and goes with it.
let vsup = 0
let fins = 0
let sigma = 0
let needed = 0
let needed400 = 0
let threshold = 0*vector(256)
let code = 0
let index = 0
let word = 0
let level = 0
let predicted = 0
let size = 0
let probe = 0
let low = 0
let high = 0
let haslow = 0
let hashigh = 0
let tries = 0
let trials = 0
let undecided = 0
let margin = 0
let resolution = 40e-6
let final = 0
let swing = 0.15
let thresholdzero = 0
let afterone = 0
let afterzero = 0
let half = 0
let sign = 0
let delay = 0
let kickend = 0
let plus = 0
let minus = 0
let chargestart = 0
let chargeend = 0
let risetime = 0
let falltime = 0
let rise20 = 0
let fall20 = 0
let worstdifference = 0
let worstcommon = 0
let power = 0
let clockcap = 0
let capprecharge = 0
let capevaluate = 0
let history = 0
let stepmean = 0
let stepmax = 0
let stepmin = 0
let rangepos = 0
let rangeneg = 0

* Read the corner and the input pair
op
let vsup = v(vdd)
let fins = @n.xslicer.ninputp[nfin]
let sigma = 25e-3/sqrt(fins)
* half the LA's largest swing over the corners (335 mVppd at ff_hot) plus four sigma
let needed = 0.17 + 4*sigma
let needed400 = 0.2 + 4*sigma
destroy all
echo "slicer bench: vdd $&vsup V, input pair $&fins fins"

* Sweep the trim code from +127 down to -128
* Each trial is one evaluation from a precharged start, read 52 ps after the clock edge.
echo "slicer bench: trim sweep"
let code = 127
while code >= -128
  let index = code + 128
  let word = code
  if code < 0
    let word = code + 256
  end
  foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6 vtrim7
    let level = (word % 2)*vsup
    alter $source dc = $&level
    let word = floor(word/2)
  end

  * Predict from the last two codes
  if code = 127
    let predicted = 0
    let size = 2e-3
  else
    if code = 126
      let predicted = threshold[index+1]*126/127
      let size = 0.2e-3
    else
      let predicted = 2*threshold[index+1] - threshold[index+2]
      let size = resolution
    end
  end

  * Bracket, then bisect
  let probe = predicted - 0.5*resolution
  let haslow = 0
  let hashigh = 0
  let tries = 0
  let final = 0
  while final = 0
    if (haslow = 1) & (hashigh = 1)
      let probe = 0.5*(low + high)
    end
    alter vsearch dc = $&probe
    tran 1p 60p
    let last = length(time) - 1
    if time[last] < 59.9e-12
      echo "Error: slicer bench: transient stopped at code $&code"
      quit 1
    end
    let margin = v(xslicer.resetb)[last] - v(xslicer.setb)[last]
    destroy all
    let trials = trials + 1
    let tries = tries + 1
    if abs(margin) < 0.2*vsup
      let undecided = undecided + 1
    end
    if margin > 0
      let high = probe
      let hashigh = 1
    else
      let low = probe
      let haslow = 1
    end
    if (haslow = 0) | (hashigh = 0)
      if hashigh = 1
        let probe = high - size
      else
        let probe = low + size
      end
      let size = 2*size
    else
      if high - low <= 1.01*resolution
        let final = 1
      end
    end
    if (abs(probe) > 0.6) | (tries > 40)
      echo "Error: slicer bench: no decision flip within 600 mV at code $&code"
      quit 1
    end
  end
  let threshold[index] = 0.5*(low + high)
  if code % 32 = 0
    let level = threshold[index]*1e3
    echo "trim code $&code threshold $&level mV after $&trials trials"
  end
  let code = code - 1
end

* Step and range
let stepmean = (threshold[0] - threshold[255])/255*1e3
let stepmax = -1
let stepmin = 1
let index = 0
while index < 255
  let level = threshold[index] - threshold[index+1]
  let stepmax = max(stepmax, level)
  let stepmin = min(stepmin, level)
  let index = index + 1
end
let stepmax = stepmax*1e3
let stepmin = stepmin*1e3
let rangepos = -threshold[255]*1e3
let rangeneg = threshold[0]*1e3
let thresholdzero = threshold[128]
let level = thresholdzero*1e3
echo "trim_step_mv = $&stepmean"
echo "trim_step_max_mv = $&stepmax"
echo "trim_step_min_mv = $&stepmin"
echo "trim_range_pos_mv = $&rangepos"
echo "trim_range_neg_mv = $&rangeneg"
let level = needed*1e3
echo "trim_range_needed_mv = $&level"
let level = needed400*1e3
echo "trim_range_needed_400_mv = $&level"

* take the margin of the shorter side
let margin = rangepos - needed*1e3
if rangeneg < rangepos
  let margin = rangeneg - needed*1e3
end
echo "trim_range_margin_mv = $&margin"
let level = thresholdzero*1e3
echo "threshold_code0_mv = $&level"
echo "search_trials = $&trials"
echo "search_undecided = $&undecided"
if stepmin <= 0
  echo "Error: slicer bench: trim is not monotonic, smallest step $&stepmin mV"
  quit 1
end

* Trim code 0 for the rest
foreach source vtrim0 vtrim1 vtrim2 vtrim3 vtrim4 vtrim5 vtrim6 vtrim7
  alter $source dc = 0
end
let half = 0.5*vsup

* Find the threshold after a one and after a zero
echo "slicer bench: history search"
foreach condition 1 -1
  let sign = $condition
  let level = sign*swing
  alter @vpattern[pwl] = [ 0 $&level 80p $&level 90p 0 1n 0 ]
  let probe = thresholdzero - 0.5*resolution
  let size = resolution
  let haslow = 0
  let hashigh = 0
  let tries = 0
  let final = 0
  while final = 0
    if (haslow = 1) & (hashigh = 1)
      let probe = 0.5*(low + high)
    end
    alter vsearch dc = $&probe
    tran 1p 185p
    let last = length(time) - 1
    if time[last] < 184.9e-12
      echo "Error: slicer bench: transient stopped in the history search"
      quit 1
    end
    let margin = v(xslicer.resetb)[last] - v(xslicer.setb)[last]
    destroy all
    let trials = trials + 1
    let tries = tries + 1
    if margin > 0
      let high = probe
      let hashigh = 1
    else
      let low = probe
      let haslow = 1
    end
    if (haslow = 0) | (hashigh = 0)
      if hashigh = 1
        let probe = high - size
      else
        let probe = low + size
      end
      let size = 2*size
    else
      if high - low <= 1.01*resolution
        let final = 1
      end
    end
    if (abs(probe) > 0.6) | (tries > 40)
      echo "Error: slicer bench: no decision flip in the history search"
      quit 1
    end
  end
  if sign > 0
    let afterone = 0.5*(low + high)
  else
    let afterzero = 0.5*(low + high)
  end
end
let history = (afterone - afterzero)*1e3
echo "history_offset_mv = $&history"

* Resolve 1 mV and 20 mV after the opposite decision
echo "slicer bench: resolve runs"
alter vsearch dc = 0
foreach amplitude 1e-3 20e-3
  foreach direction 1 -1
    let sign = $direction
    let level = -sign*swing
    let final = thresholdzero + sign*$amplitude
    alter @vpattern[pwl] = [ 0 $&level 80p $&level 90p $&final 1n $&final ]
    tran 1p 250p
    let clockedge = -1
    let qedge = -1
    let qbefore = -1
    let kickmax = -1
    let kickmin = 1
    let cmmax = -1
    let cmmin = 1
    meas tran clockedge when v(clk)=$&half rise=2
    meas tran qbefore find v(q) at=$&clockedge
    if sign > 0
      meas tran qedge when v(q)=$&half rise=1 td=$&clockedge
    else
      meas tran qedge when v(q)=$&half fall=1 td=$&clockedge
    end
    let kickend = clockedge + 110e-12
    meas tran kickmax max v(kickdifference) from=$&clockedge to=$&kickend
    meas tran kickmin min v(kickdifference) from=$&clockedge to=$&kickend
    meas tran cmmax max v(kickcommon) from=$&clockedge to=$&kickend
    meas tran cmmin min v(kickcommon) from=$&clockedge to=$&kickend
    if (clockedge < 0) | (qedge < clockedge)
      echo "Error: slicer bench: q did not follow a $amplitude V input"
      quit 1
    end
    if abs(qbefore - 0.5*vsup*(1 - sign)) > 0.1*vsup
      echo "Error: slicer bench: the first decision did not set q"
      quit 1
    end
    let delay = (qedge - clockedge)*1e12
    if $amplitude < 2e-3
      let worstdifference = max(worstdifference, max(kickmax, -kickmin))
      let worstcommon = max(worstcommon, max(cmmax, -cmmin))
      if sign > 0
        let risetime = delay
      else
        let falltime = delay
      end
    else
      if sign > 0
        let rise20 = delay
      else
        let fall20 = delay
      end
    end
    destroy all
  end
end
let level = max(risetime, falltime)
echo "resolve_1mv_ps = $&level"
echo "resolve_1mv_rise_ps = $&risetime"
echo "resolve_1mv_fall_ps = $&falltime"
let level = max(rise20, fall20)
echo "clk_to_q_20mv_ps = $&level"
let level = worstdifference*1e3
echo "kickback_diff_mv = $&level"
let level = worstcommon*1e3
echo "kickback_cm_mv = $&level"

* Toggle every cycle for power and clock charge
echo "slicer bench: toggling run"
let plus = swing
let minus = -swing
alter @vpattern[pwl] = [ 0 $&plus 80p $&plus 90p $&minus 205p $&minus 215p $&plus 330p $&plus 340p $&minus 455p $&minus 465p $&plus 580p $&plus 590p $&minus ]
tran 1p 650p
let edgea = -1
let edgeb = -1
let supply = 1
let charge = -1
let toggle = -1
meas tran edgea when v(clk)=$&half rise=2
meas tran edgeb when v(clk)=$&half rise=6
meas tran supply avg i(vdd) from=$&edgea to=$&edgeb
let chargestart = edgea + 115e-12
let chargeend = edgea + 165e-12
meas tran charge integ i(vclockmeter) from=$&chargestart to=$&chargeend
meas tran toggle when v(q)=$&half cross=5
if (edgea < 0) | (edgeb < 0) | (supply >= 0) | (charge <= 0) | (toggle < 0)
  echo "Error: slicer bench: the toggling run failed"
  quit 1
end
let power = -supply*vsup*1e3
let clockcap = charge/vsup*1e15
destroy all
echo "power_mw = $&power"
echo "clock_cap_ff = $&clockcap"

* Input capacitance per side for a differential signal, clock low and high
echo "slicer bench: input capacitance"
alter @vpattern[pwl] = [ 0 0 1n 0 ]
let level = thresholdzero + 20e-3
alter vsearch dc = $&level
ac lin 1 1e9 1e9
let capprecharge = imag(i(vmeterp)/v(inp))/(2*pi*1e9)*1e15
destroy all
alter vclock dc = $&vsup
ac lin 1 1e9 1e9
let capevaluate = imag(i(vmeterp)/v(inp))/(2*pi*1e9)*1e15
destroy all
if (capprecharge <= 0) | (capevaluate <= 0)
  echo "Error: slicer bench: input capacitance not found"
  quit 1
end
echo "input_cap_precharge_ff = $&capprecharge"
echo "input_cap_evaluate_ff = $&capevaluate"

echo "slicer bench complete"
.endc
.end
