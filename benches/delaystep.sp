Clock path with dividers under delay code changes
* The sign-off tool drops the next line and supplies models, temperature and the corner's vdd, rfac and cfac.
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../analog/clkbuf.sp
.include ../analog/delayline.sp
.include ../analog/tspc_div2.sp

.param vdd=0.70 rfac=1.0 cfac=1.0
.param wireload=1
.param cw={0.15f*cfac*wireload}
.param high={vdd/2+0.15} low={vdd/2-0.15}

* Code line driver, as the logic's register output would drive it
.subckt linedriver a y vdd vss
Nline_up y a vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ register output
Nline_down y a vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ register output
.ends linedriver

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

* Dividers to 500 MHz, as in the lane, released from reset after 300 ps
Vreset rst 0 pulse({vdd} 0 300p 20p 20p 1 2)
Xdivide4 ck rst clk4 clk4b vdd 0 tspc_div2
Xdivide2 clk4b rst clk2 clk2b vdd 0 tspc_div2
Xdivide1 clk2b rst clk1g clk1b vdd 0 tspc_div2
Xdivide500 clk1b rst clk500 clk500b vdd 0 tspc_div2

* Slicer clock pins, retime flip-flop and wire
Cload_ck ck 0 {7f*cfac}
Cload_ckb ckb 0 {9f*cfac}
Cload_clk500 clk500 0 {1f*cfac}
Cw_clkinp clkinp 0 {cw}
Cw_clkinn clkinn 0 {cw}
Cw_ckbufp ckbufp 0 {cw}
Cw_ckbufn ckbufn 0 {cw}
Cw_ck ck 0 {cw}
Cw_ckb ckb 0 {cw}
Cw_clk4 clk4 0 {cw}
Cw_clk4b clk4b 0 {cw}
Cw_clk2 clk2 0 {cw}
Cw_clk2b clk2b 0 {cw}
Cw_clk1g clk1g 0 {cw}
Cw_clk1b clk1b 0 {cw}
Cw_clk500b clk500b 0 {cw}

* Code lines, each from its own driver; the sources give the inverse of the line
* Lines 1 to 31 and 33 to 63 jump together; line 32 alone walks the code between 31 and 32. The code jumps 0 to 63,
* 63 to 0 and 0 to 31, then walks 31 to 32 and back, 0.75 ns apart: longer than the line's delay and its drivers'
* settling at every corner, so each change starts from a settled code. The changes sit 37 ps after a multiple of the
* clock period, at no particular phase of CK.
.param phase=37p
Vlower lower 0 pwl(0 {vdd} {3.6n+phase} {vdd} {3.62n+phase} 0 {4.35n+phase} 0 {4.37n+phase} {vdd} {5.1n+phase} {vdd} {5.12n+phase} 0)
Vwalkup walkup 0 pwl(0 {vdd} {3.6n+phase} {vdd} {3.62n+phase} 0 {4.35n+phase} 0 {4.37n+phase} {vdd} {7.6n+phase} {vdd} {7.62n+phase} 0 {8.35n+phase} 0 {8.37n+phase} {vdd})
Vupper upper 0 pwl(0 {vdd} {3.6n+phase} {vdd} {3.62n+phase} 0 {4.35n+phase} 0 {4.37n+phase} {vdd})
Xline1 lower dly1 vdd 0 linedriver
Xline2 lower dly2 vdd 0 linedriver
Xline3 lower dly3 vdd 0 linedriver
Xline4 lower dly4 vdd 0 linedriver
Xline5 lower dly5 vdd 0 linedriver
Xline6 lower dly6 vdd 0 linedriver
Xline7 lower dly7 vdd 0 linedriver
Xline8 lower dly8 vdd 0 linedriver
Xline9 lower dly9 vdd 0 linedriver
Xline10 lower dly10 vdd 0 linedriver
Xline11 lower dly11 vdd 0 linedriver
Xline12 lower dly12 vdd 0 linedriver
Xline13 lower dly13 vdd 0 linedriver
Xline14 lower dly14 vdd 0 linedriver
Xline15 lower dly15 vdd 0 linedriver
Xline16 lower dly16 vdd 0 linedriver
Xline17 lower dly17 vdd 0 linedriver
Xline18 lower dly18 vdd 0 linedriver
Xline19 lower dly19 vdd 0 linedriver
Xline20 lower dly20 vdd 0 linedriver
Xline21 lower dly21 vdd 0 linedriver
Xline22 lower dly22 vdd 0 linedriver
Xline23 lower dly23 vdd 0 linedriver
Xline24 lower dly24 vdd 0 linedriver
Xline25 lower dly25 vdd 0 linedriver
Xline26 lower dly26 vdd 0 linedriver
Xline27 lower dly27 vdd 0 linedriver
Xline28 lower dly28 vdd 0 linedriver
Xline29 lower dly29 vdd 0 linedriver
Xline30 lower dly30 vdd 0 linedriver
Xline31 lower dly31 vdd 0 linedriver
Xline32 walkup dly32 vdd 0 linedriver
Xline33 upper dly33 vdd 0 linedriver
Xline34 upper dly34 vdd 0 linedriver
Xline35 upper dly35 vdd 0 linedriver
Xline36 upper dly36 vdd 0 linedriver
Xline37 upper dly37 vdd 0 linedriver
Xline38 upper dly38 vdd 0 linedriver
Xline39 upper dly39 vdd 0 linedriver
Xline40 upper dly40 vdd 0 linedriver
Xline41 upper dly41 vdd 0 linedriver
Xline42 upper dly42 vdd 0 linedriver
Xline43 upper dly43 vdd 0 linedriver
Xline44 upper dly44 vdd 0 linedriver
Xline45 upper dly45 vdd 0 linedriver
Xline46 upper dly46 vdd 0 linedriver
Xline47 upper dly47 vdd 0 linedriver
Xline48 upper dly48 vdd 0 linedriver
Xline49 upper dly49 vdd 0 linedriver
Xline50 upper dly50 vdd 0 linedriver
Xline51 upper dly51 vdd 0 linedriver
Xline52 upper dly52 vdd 0 linedriver
Xline53 upper dly53 vdd 0 linedriver
Xline54 upper dly54 vdd 0 linedriver
Xline55 upper dly55 vdd 0 linedriver
Xline56 upper dly56 vdd 0 linedriver
Xline57 upper dly57 vdd 0 linedriver
Xline58 upper dly58 vdd 0 linedriver
Xline59 upper dly59 vdd 0 linedriver
Xline60 upper dly60 vdd 0 linedriver
Xline61 upper dly61 vdd 0 linedriver
Xline62 upper dly62 vdd 0 linedriver
Xline63 upper dly63 vdd 0 linedriver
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

.save v(ck) v(ckb) v(clk500) v(vdd) v(dly32) v(dly1)

.control
* The bench counts edges, and a 2 ps step gave the same slips as 1 ps at every corner.
tran 1p 9.8n 0 2p
echo "delaystep: run done, counting edges"

* Find the supply and the rising edges of CK and of the 500 MHz clock, sample by sample
meas tran vsupply avg v(vdd) from=10p to=40p
let half = vsupply/2
let samples = length(time)
let t = time[1,samples-1]
let ckabove = v(ck) gt half
let divabove = v(clk500) gt half
let ckrises = ckabove[1,samples-1]*(1 - ckabove[0,samples-2])
let divrises = divabove[1,samples-1]*(1 - divabove[0,samples-2])

* Check that the dividers run at CK/16 before any code change
let quietstart = -1
let quietend = -1
meas tran quietstart when v(clk500)=$&half rise=1 td=1.0n
meas tran quietend when v(clk500)=$&half rise=1 td=$&quietstart
let quietperiod = quietend - quietstart
if quietstart lt 0 or quietend lt 0
  echo "Error: the 500 MHz clock has no two rising edges before any code change"
end
if abs(quietperiod - 2n) gt 20p
  echo "Error: the 500 MHz clock runs at a period of $&quietperiod s before any code change"
end

* Count over whole 500 MHz periods around the jumps, 0 to 63, 63 to 0 and 0 to 31
* The divided clock rises near 1.4, 3.4, 5.4, 7.4 and 9.4 ns: the jumps lie in the first three periods, the walk in
* the fourth.
let jumpstart = -1
let jumpend = -1
let walkstart = -1
let walkend = -1
meas tran jumpstart when v(clk500)=$&half rise=1 td=1.0n
meas tran jumpend when v(clk500)=$&half rise=1 td=6.6n
let window = (t gt jumpstart + 10p)*(t le jumpend + 10p)
let ckjump = mean(ckrises*window)*length(window)
let divjump = mean(divrises*window)*length(window)
let slips_jump = abs(ckjump - 16*divjump)
echo "delaystep: jumps, $&ckjump CK edges against $&divjump divided edges"

* Count over whole 500 MHz periods around the walk, 31 to 32 and back
meas tran walkstart when v(clk500)=$&half rise=1 td=6.6n
meas tran walkend when v(clk500)=$&half rise=1 td=8.6n
let window = (t gt walkstart + 10p)*(t le walkend + 10p)
let ckwalk = mean(ckrises*window)*length(window)
let divwalk = mean(divrises*window)*length(window)
let slips_walk = abs(ckwalk - 16*divwalk)
echo "delaystep: walk, $&ckwalk CK edges against $&divwalk divided edges"
if divwalk lt 1 or divjump lt 1
  echo "Error: a counting window holds no divided edge"
end
if jumpstart lt 0 or jumpend lt 0 or walkstart lt 0 or walkend lt 0
  echo "Error: a counting window has no 500 MHz edge at one of its ends"
end

* Collect the CK crossings around the walk
let crossings = vector(40)*0
let found = 0
let from = 7.0n
while found lt 40
  let crossing = -1
  meas tran crossing when v(ck)=$&half cross=1 td=$&from
  if crossing lt 0
    echo "Error: CK has no crossing after $&from s"
    break
  end
  let crossings[found] = crossing
  let from = crossing + 2p
  let found = found + 1
end

* Compare each half-period with the same half before the walk
let halves = crossings[1,39] - crossings[0,38]
let reference = vector(39)*0
let index = 0
while index lt 39
  let reference[index] = (halves[0] + halves[2])/2
  if index % 2 eq 1
    let reference[index] = (halves[1] + halves[3])/2
  end
  let index = index + 1
end
let half_period_change_max_ps = vecmax(abs(halves - reference))*1e12
let lasttime = crossings[39]
if lasttime lt 9.0n
  echo "Error: the crossings end at $&lasttime s, before the walk is over"
end

* Find the shortest CK half-period through the jumps
let jumpcrossings = vector(48)*0
let found = 0
let from = 3.5n
while found lt 48
  let crossing = -1
  meas tran crossing when v(ck)=$&half cross=1 td=$&from
  if crossing lt 0
    echo "Error: CK has no crossing after $&from s"
    break
  end
  let jumpcrossings[found] = crossing
  let from = crossing + 2p
  let found = found + 1
end
let half_period_min_jump_ps = vecmin(jumpcrossings[1,47] - jumpcrossings[0,46])*1e12

* Print the figures
echo "slips_walk = $&slips_walk"
echo "slips_jump = $&slips_jump"
echo "half_period_change_max_ps = $&half_period_change_max_ps"
echo "half_period_min_jump_ps = $&half_period_min_jump_ps"
.endc
.end
