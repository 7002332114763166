Clock path over the delay code
* The sign-off tool drops the next line and supplies models, temperature and the corner's vdd, rfac and cfac.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/clkbuf.sp
.include ../analog/delayline.sp

.param vdd=0.70 rfac=1.0 cfac=1.0
.param wireload=1
.param cw={0.15f*cfac*wireload}
.param high={vdd/2+0.15} low={vdd/2-0.15}

* Walk timing
* Line k's driver input falls at first + (k - 1)*hold, after code 0 has been measured on its third period. The line
* is settled settle after that, and a line about to move already disturbs edges lead before; a hold of two and a half
* periods leaves a whole pair of edges between the two at every corner.
.param first=1n hold=312.5p settle=140p lead=20p tail=600p
.csparam first={first}
.csparam hold={hold}
.csparam settle={settle}
.csparam lead={lead}
.csparam stop={first+62*hold+tail}

* Code line driver, as the logic's register output would drive it
.subckt linedriver a y vdd vss
Nline_up y a vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ register output
Nline_down y a vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ register output
.ends linedriver

* Supplies
* The code line drivers have their own, so that the power figure stays that of the clock path.
Vdd vdd 0 {vdd}
Vline vline 0 {vdd}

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

* Code lines, each from its own driver; the sources give the inverse of the line
Vwalk1 walk1 0 pulse({vdd} 0 {first+0*hold} 20p 20p 1 2)
Vwalk2 walk2 0 pulse({vdd} 0 {first+1*hold} 20p 20p 1 2)
Vwalk3 walk3 0 pulse({vdd} 0 {first+2*hold} 20p 20p 1 2)
Vwalk4 walk4 0 pulse({vdd} 0 {first+3*hold} 20p 20p 1 2)
Vwalk5 walk5 0 pulse({vdd} 0 {first+4*hold} 20p 20p 1 2)
Vwalk6 walk6 0 pulse({vdd} 0 {first+5*hold} 20p 20p 1 2)
Vwalk7 walk7 0 pulse({vdd} 0 {first+6*hold} 20p 20p 1 2)
Vwalk8 walk8 0 pulse({vdd} 0 {first+7*hold} 20p 20p 1 2)
Vwalk9 walk9 0 pulse({vdd} 0 {first+8*hold} 20p 20p 1 2)
Vwalk10 walk10 0 pulse({vdd} 0 {first+9*hold} 20p 20p 1 2)
Vwalk11 walk11 0 pulse({vdd} 0 {first+10*hold} 20p 20p 1 2)
Vwalk12 walk12 0 pulse({vdd} 0 {first+11*hold} 20p 20p 1 2)
Vwalk13 walk13 0 pulse({vdd} 0 {first+12*hold} 20p 20p 1 2)
Vwalk14 walk14 0 pulse({vdd} 0 {first+13*hold} 20p 20p 1 2)
Vwalk15 walk15 0 pulse({vdd} 0 {first+14*hold} 20p 20p 1 2)
Vwalk16 walk16 0 pulse({vdd} 0 {first+15*hold} 20p 20p 1 2)
Vwalk17 walk17 0 pulse({vdd} 0 {first+16*hold} 20p 20p 1 2)
Vwalk18 walk18 0 pulse({vdd} 0 {first+17*hold} 20p 20p 1 2)
Vwalk19 walk19 0 pulse({vdd} 0 {first+18*hold} 20p 20p 1 2)
Vwalk20 walk20 0 pulse({vdd} 0 {first+19*hold} 20p 20p 1 2)
Vwalk21 walk21 0 pulse({vdd} 0 {first+20*hold} 20p 20p 1 2)
Vwalk22 walk22 0 pulse({vdd} 0 {first+21*hold} 20p 20p 1 2)
Vwalk23 walk23 0 pulse({vdd} 0 {first+22*hold} 20p 20p 1 2)
Vwalk24 walk24 0 pulse({vdd} 0 {first+23*hold} 20p 20p 1 2)
Vwalk25 walk25 0 pulse({vdd} 0 {first+24*hold} 20p 20p 1 2)
Vwalk26 walk26 0 pulse({vdd} 0 {first+25*hold} 20p 20p 1 2)
Vwalk27 walk27 0 pulse({vdd} 0 {first+26*hold} 20p 20p 1 2)
Vwalk28 walk28 0 pulse({vdd} 0 {first+27*hold} 20p 20p 1 2)
Vwalk29 walk29 0 pulse({vdd} 0 {first+28*hold} 20p 20p 1 2)
Vwalk30 walk30 0 pulse({vdd} 0 {first+29*hold} 20p 20p 1 2)
Vwalk31 walk31 0 pulse({vdd} 0 {first+30*hold} 20p 20p 1 2)
Vwalk32 walk32 0 pulse({vdd} 0 {first+31*hold} 20p 20p 1 2)
Vwalk33 walk33 0 pulse({vdd} 0 {first+32*hold} 20p 20p 1 2)
Vwalk34 walk34 0 pulse({vdd} 0 {first+33*hold} 20p 20p 1 2)
Vwalk35 walk35 0 pulse({vdd} 0 {first+34*hold} 20p 20p 1 2)
Vwalk36 walk36 0 pulse({vdd} 0 {first+35*hold} 20p 20p 1 2)
Vwalk37 walk37 0 pulse({vdd} 0 {first+36*hold} 20p 20p 1 2)
Vwalk38 walk38 0 pulse({vdd} 0 {first+37*hold} 20p 20p 1 2)
Vwalk39 walk39 0 pulse({vdd} 0 {first+38*hold} 20p 20p 1 2)
Vwalk40 walk40 0 pulse({vdd} 0 {first+39*hold} 20p 20p 1 2)
Vwalk41 walk41 0 pulse({vdd} 0 {first+40*hold} 20p 20p 1 2)
Vwalk42 walk42 0 pulse({vdd} 0 {first+41*hold} 20p 20p 1 2)
Vwalk43 walk43 0 pulse({vdd} 0 {first+42*hold} 20p 20p 1 2)
Vwalk44 walk44 0 pulse({vdd} 0 {first+43*hold} 20p 20p 1 2)
Vwalk45 walk45 0 pulse({vdd} 0 {first+44*hold} 20p 20p 1 2)
Vwalk46 walk46 0 pulse({vdd} 0 {first+45*hold} 20p 20p 1 2)
Vwalk47 walk47 0 pulse({vdd} 0 {first+46*hold} 20p 20p 1 2)
Vwalk48 walk48 0 pulse({vdd} 0 {first+47*hold} 20p 20p 1 2)
Vwalk49 walk49 0 pulse({vdd} 0 {first+48*hold} 20p 20p 1 2)
Vwalk50 walk50 0 pulse({vdd} 0 {first+49*hold} 20p 20p 1 2)
Vwalk51 walk51 0 pulse({vdd} 0 {first+50*hold} 20p 20p 1 2)
Vwalk52 walk52 0 pulse({vdd} 0 {first+51*hold} 20p 20p 1 2)
Vwalk53 walk53 0 pulse({vdd} 0 {first+52*hold} 20p 20p 1 2)
Vwalk54 walk54 0 pulse({vdd} 0 {first+53*hold} 20p 20p 1 2)
Vwalk55 walk55 0 pulse({vdd} 0 {first+54*hold} 20p 20p 1 2)
Vwalk56 walk56 0 pulse({vdd} 0 {first+55*hold} 20p 20p 1 2)
Vwalk57 walk57 0 pulse({vdd} 0 {first+56*hold} 20p 20p 1 2)
Vwalk58 walk58 0 pulse({vdd} 0 {first+57*hold} 20p 20p 1 2)
Vwalk59 walk59 0 pulse({vdd} 0 {first+58*hold} 20p 20p 1 2)
Vwalk60 walk60 0 pulse({vdd} 0 {first+59*hold} 20p 20p 1 2)
Vwalk61 walk61 0 pulse({vdd} 0 {first+60*hold} 20p 20p 1 2)
Vwalk62 walk62 0 pulse({vdd} 0 {first+61*hold} 20p 20p 1 2)
Vwalk63 walk63 0 pulse({vdd} 0 {first+62*hold} 20p 20p 1 2)
Xline1 walk1 dly1 vline 0 linedriver
Xline2 walk2 dly2 vline 0 linedriver
Xline3 walk3 dly3 vline 0 linedriver
Xline4 walk4 dly4 vline 0 linedriver
Xline5 walk5 dly5 vline 0 linedriver
Xline6 walk6 dly6 vline 0 linedriver
Xline7 walk7 dly7 vline 0 linedriver
Xline8 walk8 dly8 vline 0 linedriver
Xline9 walk9 dly9 vline 0 linedriver
Xline10 walk10 dly10 vline 0 linedriver
Xline11 walk11 dly11 vline 0 linedriver
Xline12 walk12 dly12 vline 0 linedriver
Xline13 walk13 dly13 vline 0 linedriver
Xline14 walk14 dly14 vline 0 linedriver
Xline15 walk15 dly15 vline 0 linedriver
Xline16 walk16 dly16 vline 0 linedriver
Xline17 walk17 dly17 vline 0 linedriver
Xline18 walk18 dly18 vline 0 linedriver
Xline19 walk19 dly19 vline 0 linedriver
Xline20 walk20 dly20 vline 0 linedriver
Xline21 walk21 dly21 vline 0 linedriver
Xline22 walk22 dly22 vline 0 linedriver
Xline23 walk23 dly23 vline 0 linedriver
Xline24 walk24 dly24 vline 0 linedriver
Xline25 walk25 dly25 vline 0 linedriver
Xline26 walk26 dly26 vline 0 linedriver
Xline27 walk27 dly27 vline 0 linedriver
Xline28 walk28 dly28 vline 0 linedriver
Xline29 walk29 dly29 vline 0 linedriver
Xline30 walk30 dly30 vline 0 linedriver
Xline31 walk31 dly31 vline 0 linedriver
Xline32 walk32 dly32 vline 0 linedriver
Xline33 walk33 dly33 vline 0 linedriver
Xline34 walk34 dly34 vline 0 linedriver
Xline35 walk35 dly35 vline 0 linedriver
Xline36 walk36 dly36 vline 0 linedriver
Xline37 walk37 dly37 vline 0 linedriver
Xline38 walk38 dly38 vline 0 linedriver
Xline39 walk39 dly39 vline 0 linedriver
Xline40 walk40 dly40 vline 0 linedriver
Xline41 walk41 dly41 vline 0 linedriver
Xline42 walk42 dly42 vline 0 linedriver
Xline43 walk43 dly43 vline 0 linedriver
Xline44 walk44 dly44 vline 0 linedriver
Xline45 walk45 dly45 vline 0 linedriver
Xline46 walk46 dly46 vline 0 linedriver
Xline47 walk47 dly47 vline 0 linedriver
Xline48 walk48 dly48 vline 0 linedriver
Xline49 walk49 dly49 vline 0 linedriver
Xline50 walk50 dly50 vline 0 linedriver
Xline51 walk51 dly51 vline 0 linedriver
Xline52 walk52 dly52 vline 0 linedriver
Xline53 walk53 dly53 vline 0 linedriver
Xline54 walk54 dly54 vline 0 linedriver
Xline55 walk55 dly55 vline 0 linedriver
Xline56 walk56 dly56 vline 0 linedriver
Xline57 walk57 dly57 vline 0 linedriver
Xline58 walk58 dly58 vline 0 linedriver
Xline59 walk59 dly59 vline 0 linedriver
Xline60 walk60 dly60 vline 0 linedriver
Xline61 walk61 dly61 vline 0 linedriver
Xline62 walk62 dly62 vline 0 linedriver
Xline63 walk63 dly63 vline 0 linedriver
Cw_dly1 dly1 0 {cw}
Cw_dly2 dly2 0 {cw}
Cw_dly3 dly3 0 {cw}
Cw_dly4 dly4 0 {cw}
Cw_dly5 dly5 0 {cw}
Cw_dly6 dly6 0 {cw}
Cw_dly7 dly7 0 {cw}
Cw_dly8 dly8 0 {cw}
Cw_dly9 dly9 0 {cw}
Cw_dly10 dly10 0 {cw}
Cw_dly11 dly11 0 {cw}
Cw_dly12 dly12 0 {cw}
Cw_dly13 dly13 0 {cw}
Cw_dly14 dly14 0 {cw}
Cw_dly15 dly15 0 {cw}
Cw_dly16 dly16 0 {cw}
Cw_dly17 dly17 0 {cw}
Cw_dly18 dly18 0 {cw}
Cw_dly19 dly19 0 {cw}
Cw_dly20 dly20 0 {cw}
Cw_dly21 dly21 0 {cw}
Cw_dly22 dly22 0 {cw}
Cw_dly23 dly23 0 {cw}
Cw_dly24 dly24 0 {cw}
Cw_dly25 dly25 0 {cw}
Cw_dly26 dly26 0 {cw}
Cw_dly27 dly27 0 {cw}
Cw_dly28 dly28 0 {cw}
Cw_dly29 dly29 0 {cw}
Cw_dly30 dly30 0 {cw}
Cw_dly31 dly31 0 {cw}
Cw_dly32 dly32 0 {cw}
Cw_dly33 dly33 0 {cw}
Cw_dly34 dly34 0 {cw}
Cw_dly35 dly35 0 {cw}
Cw_dly36 dly36 0 {cw}
Cw_dly37 dly37 0 {cw}
Cw_dly38 dly38 0 {cw}
Cw_dly39 dly39 0 {cw}
Cw_dly40 dly40 0 {cw}
Cw_dly41 dly41 0 {cw}
Cw_dly42 dly42 0 {cw}
Cw_dly43 dly43 0 {cw}
Cw_dly44 dly44 0 {cw}
Cw_dly45 dly45 0 {cw}
Cw_dly46 dly46 0 {cw}
Cw_dly47 dly47 0 {cw}
Cw_dly48 dly48 0 {cw}
Cw_dly49 dly49 0 {cw}
Cw_dly50 dly50 0 {cw}
Cw_dly51 dly51 0 {cw}
Cw_dly52 dly52 0 {cw}
Cw_dly53 dly53 0 {cw}
Cw_dly54 dly54 0 {cw}
Cw_dly55 dly55 0 {cw}
Cw_dly56 dly56 0 {cw}
Cw_dly57 dly57 0 {cw}
Cw_dly58 dly58 0 {cw}
Cw_dly59 dly59 0 {cw}
Cw_dly60 dly60 0 {cw}
Cw_dly61 dly61 0 {cw}
Cw_dly62 dly62 0 {cw}
Cw_dly63 dly63 0 {cw}

.save v(clkinp) v(clkinn) v(ck) v(ckb) v(vdd) i(vdd)
.save v(xdelayline.ck1) v(xdelayline.ck2) v(xdelayline.ck3) v(xdelayline.ck4) v(xdelayline.ck5) v(xdelayline.ck6) v(xdelayline.ck7) v(xdelayline.ck8) v(xdelayline.ck9) v(xdelayline.ck10) v(xdelayline.ck11) v(xdelayline.ck12) v(xdelayline.ck13) v(xdelayline.ck14) v(xdelayline.ck15) v(xdelayline.ck16) v(xdelayline.ck17) v(xdelayline.ck18) v(xdelayline.ck19) v(xdelayline.ck20) v(xdelayline.ck21) v(xdelayline.ck22)

.control
* Run the walk
echo "clock: simulating the walk from code 0 to code 63"
tran 1p $&stop
echo "clock: walk done, measuring each code"

* Results, one entry a code
let delay = vector(64)*0
let dutyerror = vector(64)*0
let skew = vector(64)*0
let power = vector(2)*0
let swing = 0
let errors = 0

* Find the supply and the samples
let vsupply = -1
meas tran vsupply avg v(vdd) from=10p to=40p
if vsupply le 0
  echo "Error: no supply level"
  let errors = errors + 1
end
let half = vsupply/2
let differential = v(clkinp) - v(clkinn)
let samples = length(time)
let later = time[1,samples-1]

* Edge n is the n-th crossing at every node; at the input and at CK odd edges rise.
* Load k sits on stage (k - 1) mod 22 + 1 of the delay line. An edge has seen code k alone when it passed that
* stage after line k settled and the stage of line k + 1 before that line moved, so each code is measured on the
* last pair of edges that did; that needs a hold of a few half periods, not the whole flight through the line.
let k = 0
while k lt 64
  let stage = (k - 1) % 22 + 1
  let nextstage = k % 22 + 1
  let start = first + (k - 1)*hold
  let settled = start + settle
  let ending = start + hold - lead

  * Choose the pair of edges
  if k eq 0
    let na = 6
  end
  if k gt 0 and k lt 63
    let above = v(xdelayline.ck$&nextstage) gt half
    let flips = abs(above[1,samples-1] - above[0,samples-2])
    let na = floor(mean(flips*(later le ending))*length(later) + 0.5) - 1
  end
  if k eq 63
    let above = v(xdelayline.ck$&stage) gt half
    let flips = abs(above[1,samples-1] - above[0,samples-2])
    let na = floor(mean(flips*(later le (settled + 1p)))*length(later) + 0.5) + 1
    let na = na + na % 2
  end
  let nb = na + 1
  let nc = na + 2

  * Find the pair at the input, at CK and one period on
  let inputa = -1
  let inputb = -1
  let inputc = -1
  let outa = -1
  let outb = -1
  let outc = -1
  meas tran inputa when differential=0 cross=$&na
  meas tran inputb when differential=0 cross=$&nb
  meas tran inputc when differential=0 cross=$&nc
  meas tran outa when v(ck)=$&half cross=$&na
  meas tran outb when v(ck)=$&half cross=$&nb
  meas tran outc when v(ck)=$&half cross=$&nc
  if inputa lt 0 or inputb lt 0 or inputc lt 0 or outa lt 0 or outb lt 0 or outc lt 0
    echo "Error: code $&k: edge $&na or the two after it is missing at the input or at CK"
    let errors = errors + 1
  end

  * Time the pair from the input to CK, across CK and from CK to CKB
  * A measure of one time keeps seven digits, 0.01 ps late in the walk, so each figure is measured as a difference.
  let delaya = 1
  let delayb = 1
  let between = 1
  let period = 1
  let skewa = 1
  let skewb = 1
  meas tran delaya trig differential val=0 cross=$&na targ v(ck) val=$&half cross=$&na
  meas tran delayb trig differential val=0 cross=$&nb targ v(ck) val=$&half cross=$&nb
  meas tran between trig v(ck) val=$&half cross=$&na targ v(ck) val=$&half cross=$&nb
  meas tran period trig differential val=0 cross=$&na targ differential val=0 cross=$&nc
  meas tran skewa trig v(ck) val=$&half cross=$&na targ v(ckb) val=$&half cross=$&na
  meas tran skewb trig v(ck) val=$&half cross=$&nb targ v(ckb) val=$&half cross=$&nb
  if delaya gt 0.5 or delayb gt 0.5 or between gt 0.5 or period gt 0.5 or skewa gt 0.5 or skewb gt 0.5
    echo "Error: code $&k: a delay, half period or skew of edges $&na and $&nb is missing"
    let errors = errors + 1
  end

  * Check that code 0 is measured before line 1 moves
  if k eq 0 and outc gt first
    echo "Error: code 0: its period at CK ends after line 1 moves"
    let errors = errors + 1
  end

  * Check that the pair passed the changed stage after line k settled
  if k gt 0
    let stagea = -1
    meas tran stagea when v(xdelayline.ck$&stage)=$&half cross=$&na
    if stagea lt settled
      echo "Error: code $&k: no pair of edges passed stage $&stage after line $&k settled; lengthen the hold"
      let errors = errors + 1
    end
    if stagea lt inputa or stagea gt outa
      echo "Error: code $&k: edge $&na at stage $&stage is not between the input and CK"
      let errors = errors + 1
    end
  end

  * Check that the pair passed the next stage before line k + 1 moved
  if k gt 0 and k lt 63
    let stageb = 1
    meas tran stageb when v(xdelayline.ck$&nextstage)=$&half cross=$&nb
    let nextline = k + 1
    if stageb gt ending or stageb lt inputb
      echo "Error: code $&k: edge $&nb did not pass stage $&nextstage before line $&nextline disturbed it"
      let errors = errors + 1
    end
  end

  * Delay, duty cycle and skew
  * In a settled hold CK's period is the input's, so the pair and the input's period give the duty cycle.
  let high = between
  if na % 2 eq 0
    let high = period - between
  end
  let delay[k] = (delaya + delayb)/2
  let dutyerror[k] = 100*abs(high/period - 0.5)
  let skew[k] = (abs(skewa) + abs(skewb) + abs(abs(skewa) - abs(skewb)))/2

  * Supply power over the period, and the swing with every load on
  if k eq 0 or k eq 63
    let ckperiod = 1
    meas tran ckperiod trig v(ck) val=$&half cross=$&na targ v(ck) val=$&half cross=$&nc
    if abs(ckperiod - period) gt 0.1p
      echo "Error: code $&k: CK's period differs from the input's, so CK is not settled"
      let errors = errors + 1
    end
    let supply = 1
    meas tran supply avg i(vdd) from=$&outa to=$&outc
    if supply ge 0
      echo "Error: code $&k: no supply current"
      let errors = errors + 1
    end
    let power[k/63] = -supply*vsupply*1e3
  end
  if k eq 63
    let ckhigh = -10
    let ckbhigh = -10
    let cklow = 10
    let ckblow = 10
    meas tran ckhigh max v(ck) from=$&outb to=$&outc
    meas tran cklow min v(ck) from=$&outa to=$&outb
    meas tran ckbhigh max v(ckb) from=$&outa to=$&outb
    meas tran ckblow min v(ckb) from=$&outb to=$&outc
    if ckhigh lt -1 or ckbhigh lt -1 or cklow gt 1 or ckblow gt 1
      echo "Error: code 63: no swing at CK or CKB"
      let errors = errors + 1
    end
    let lowesthigh = (ckhigh + ckbhigh - abs(ckhigh - ckbhigh))/2
    let highestlow = (cklow + ckblow + abs(cklow - ckblow))/2
    let swing = lowesthigh - highestlow
  end

  let slackps = 0
  if k gt 0
    let slackps = (stagea - settled)*1e12
  end
  let delayps = delay[k]*1e12
  let dutyshown = dutyerror[k]
  let skewps = skew[k]*1e12
  echo "clock: code $&k delay $&delayps ps, duty error $&dutyshown %, skew $&skewps ps (edges $&na and $&nb, $&slackps ps after the settle)"
  let k = k + 1
end

* Check that CK and CKB kept one edge for each input edge over the whole walk
let instart = -1
let ckstart = -1
meas tran instart when differential=0 cross=1
meas tran ckstart when v(ck)=$&half cross=1
if instart lt 0 or ckstart lt instart
  echo "Error: CK moved before the clock reached it"
  let errors = errors + 1
end
let above = v(ck) gt half
let flips = abs(above[1,samples-1] - above[0,samples-2])
let lastck = floor(mean(flips)*length(later) + 0.5)
let above = v(ckb) gt half
let flips = abs(above[1,samples-1] - above[0,samples-2])
let lastckb = floor(mean(flips)*length(later) + 0.5)
let inlast = -1
let inlastb = -1
let cklast = -1
let ckblast = -1
meas tran inlast when differential=0 cross=$&lastck
meas tran cklast when v(ck)=$&half cross=$&lastck
meas tran inlastb when differential=0 cross=$&lastckb
meas tran ckblast when v(ckb)=$&half cross=$&lastckb
if inlast lt 0 or cklast lt 0 or inlastb lt 0 or ckblast lt 0
  echo "Error: the last edge of CK or CKB has no input edge"
  let errors = errors + 1
end
if abs(cklast - inlast - delay[63]) gt 31p or abs(ckblast - inlastb - delay[63]) gt 31p
  echo "Error: CK or CKB lost or gained an edge during the walk"
  let errors = errors + 1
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
if errors gt 0
  echo "Error: $&errors checks failed, so the clock bench prints no figures"
  quit 1
end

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
