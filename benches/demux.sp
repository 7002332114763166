Deserialiser timing bench
* For a hand run at another corner, put the corner's header in place of these two lines.
.param vdd=0.70 rfac=1.0 cfac=1.0
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm

.include ../analog/slicer.sp
.include ../analog/tspc_dff.sp
.include ../analog/tspc_demux2.sp
.include ../analog/tspc_div2.sp
.include ../analog/demux8.sp

.param wireload=1
.param cw={0.15f*cfac*wireload}
.option klu

* timing
.param tbit=125p tedge=12p tck0=300p trst={tck0+3*tbit+20p}
.param delay_e=30p delay_o=30p
.param sweep=0 step=2p stop_time=12n

* Sweep profile: after ramp_start bits every data source moves later in steps of 5 ps, then 2 ps up to
* its peak, back in steps of 5 ps to 35 ps before nominal, then in steps of 2 ps to 91 ps before nominal.
.param step_fast=5p step_fine=2p ramp_start=12
.param ramp_a={ramp_start+6} ramp_b={ramp_a+20} ramp_c={ramp_b+21} ramp_d={ramp_c+28}
.param ramp_peak={6*step_fast+20*step_fine} ramp_turn={ramp_peak-21*step_fast} ramp_end={ramp_turn-28*step_fine}
.func ramp(k) {k <= ramp_start ? 0 : (k <= ramp_a ? (k-ramp_start)*step_fast :
+ (k <= ramp_b ? 6*step_fast+(k-ramp_a)*step_fine : (k <= ramp_c ? ramp_peak-(k-ramp_b)*step_fast :
+ (k <= ramp_d ? ramp_turn-(k-ramp_c)*step_fine : ramp_end))))}
.func edge_e(k) {tck0+k*tbit+delay_e+sweep*ramp(k)}
.func edge_o(k) {tck0+tbit/2+k*tbit+delay_o+sweep*ramp(k)}
.func edge_f(k) {tck0+k*tbit+tbit/2+sweep*ramp(k)}

* bench inverters
.subckt driver in out vdd vss
Np out in vdd vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07
Nn out in vss vss nmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07
.ends driver
.subckt clock_driver in out vdd vss
Np out in vdd vdd pmos_lvt nfin=12 asej=1.068e-14 adej=1.068e-14 psej=7.14e-07 pdej=7.14e-07
Nn out in vss vss nmos_lvt nfin=12 asej=1.068e-14 adej=1.068e-14 psej=7.14e-07 pdej=7.14e-07
.ends clock_driver

* supplies, ramped so that the start needs no operating point
Vdut vdd_dut 0 pwl(0 0 100p {vdd})
Vbench vdd_bench 0 pwl(0 0 100p {vdd})

* CK and CKB at 8 GHz
Vck ck_source 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tbit/2-tedge} {tbit})
Vckb ckb_source 0 pulse({vdd} 0 {tck0} {tedge} {tedge} {tbit/2-tedge} {tbit})
Xck1 ck_source ck_inverted vdd_bench 0 driver
Xck2 ck_inverted ck vdd_bench 0 clock_driver
Xckb1 ckb_source ckb_inverted vdd_bench 0 driver
Xckb2 ckb_inverted ckb vdd_bench 0 clock_driver

* reset from the logic
Vrst rst_source 0 pwl(0 {vdd} {trst} {vdd} {trst+tedge} 0)
Xrst1 rst_source rst_inverted vdd_bench 0 driver
Xrst2 rst_inverted rst vdd_bench 0 driver

* Stand-ins for the slicer outputs: PRBS7 (x^7 + x^6 + 1) from the all-ones state, even bits to E and odd
* bits to O. E changes delay_e after CK rises and O delay_o after CK falls, and the sweep run moves both.
* benches/demux_sources.py writes this bench's PWL sources; a test keeps them equal.
Ve slicer_e_source 0 pwl(
+ 0 0 {edge_e(3)} 0 {edge_e(3)+tedge} {vdd} {edge_e(4)} {vdd} {edge_e(4)+tedge} 0 {edge_e(6)} 0 {edge_e(6)+tedge} {vdd}
+ {edge_e(7)} {vdd} {edge_e(7)+tedge} 0 {edge_e(9)} 0 {edge_e(9)+tedge} {vdd} {edge_e(11)} {vdd} {edge_e(11)+tedge} 0 {edge_e(12)} 0 {edge_e(12)+tedge} {vdd}
+ {edge_e(14)} {vdd} {edge_e(14)+tedge} 0 {edge_e(15)} 0 {edge_e(15)+tedge} {vdd} {edge_e(16)} {vdd} {edge_e(16)+tedge} 0 {edge_e(17)} 0 {edge_e(17)+tedge} {vdd}
+ {edge_e(19)} {vdd} {edge_e(19)+tedge} 0 {edge_e(20)} 0 {edge_e(20)+tedge} {vdd} {edge_e(24)} {vdd} {edge_e(24)+tedge} 0 {edge_e(25)} 0 {edge_e(25)+tedge} {vdd}
+ {edge_e(27)} {vdd} {edge_e(27)+tedge} 0 {edge_e(30)} 0 {edge_e(30)+tedge} {vdd} {edge_e(32)} {vdd} {edge_e(32)+tedge} 0 {edge_e(33)} 0 {edge_e(33)+tedge} {vdd}
+ {edge_e(34)} {vdd} {edge_e(34)+tedge} 0 {edge_e(36)} 0 {edge_e(36)+tedge} {vdd} {edge_e(37)} {vdd} {edge_e(37)+tedge} 0 {edge_e(38)} 0 {edge_e(38)+tedge} {vdd}
+ {edge_e(41)} {vdd} {edge_e(41)+tedge} 0 {edge_e(42)} 0 {edge_e(42)+tedge} {vdd} {edge_e(45)} {vdd} {edge_e(45)+tedge} 0 {edge_e(47)} 0 {edge_e(47)+tedge} {vdd}
+ {edge_e(49)} {vdd} {edge_e(49)+tedge} 0 {edge_e(51)} 0 {edge_e(51)+tedge} {vdd} {edge_e(52)} {vdd} {edge_e(52)+tedge} 0 {edge_e(53)} 0 {edge_e(53)+tedge} {vdd}
+ {edge_e(54)} {vdd} {edge_e(54)+tedge} 0 {edge_e(55)} 0 {edge_e(55)+tedge} {vdd} {edge_e(56)} {vdd} {edge_e(56)+tedge} 0 {edge_e(57)} 0 {edge_e(57)+tedge} {vdd}
+ {edge_e(64)} {vdd} {edge_e(64)+tedge} 0 {edge_e(70)} 0 {edge_e(70)+tedge} {vdd} {edge_e(71)} {vdd} {edge_e(71)+tedge} 0 {edge_e(76)} 0 {edge_e(76)+tedge} {vdd}
+ {edge_e(78)} {vdd} {edge_e(78)+tedge} 0 {edge_e(82)} 0 {edge_e(82)+tedge} {vdd} {edge_e(83)} {vdd} {edge_e(83)+tedge} 0 {edge_e(84)} 0 {edge_e(84)+tedge} {vdd}
+ {edge_e(85)} {vdd} {edge_e(85)+tedge} 0 {edge_e(88)} 0 {edge_e(88)+tedge} {vdd} {edge_e(92)} {vdd} {edge_e(92)+tedge} 0 {edge_e(94)} 0 {edge_e(94)+tedge} {vdd}
+ {edge_e(95)} {vdd} {edge_e(95)+tedge} 0
+ )
Vo slicer_o_source 0 pwl(
+ 0 0 {edge_o(6)} 0 {edge_o(6)+tedge} {vdd} {edge_o(7)} {vdd} {edge_o(7)+tedge} 0 {edge_o(12)} 0 {edge_o(12)+tedge} {vdd}
+ {edge_o(14)} {vdd} {edge_o(14)+tedge} 0 {edge_o(18)} 0 {edge_o(18)+tedge} {vdd} {edge_o(19)} {vdd} {edge_o(19)+tedge} 0 {edge_o(20)} 0 {edge_o(20)+tedge} {vdd}
+ {edge_o(21)} {vdd} {edge_o(21)+tedge} 0 {edge_o(24)} 0 {edge_o(24)+tedge} {vdd} {edge_o(28)} {vdd} {edge_o(28)+tedge} 0 {edge_o(30)} 0 {edge_o(30)+tedge} {vdd}
+ {edge_o(31)} {vdd} {edge_o(31)+tedge} 0 {edge_o(34)} 0 {edge_o(34)+tedge} {vdd} {edge_o(35)} {vdd} {edge_o(35)+tedge} 0 {edge_o(36)} 0 {edge_o(36)+tedge} {vdd}
+ {edge_o(38)} {vdd} {edge_o(38)+tedge} 0 {edge_o(40)} 0 {edge_o(40)+tedge} {vdd} {edge_o(43)} {vdd} {edge_o(43)+tedge} 0 {edge_o(44)} 0 {edge_o(44)+tedge} {vdd}
+ {edge_o(45)} {vdd} {edge_o(45)+tedge} 0 {edge_o(46)} 0 {edge_o(46)+tedge} {vdd} {edge_o(47)} {vdd} {edge_o(47)+tedge} 0 {edge_o(49)} 0 {edge_o(49)+tedge} {vdd}
+ {edge_o(54)} {vdd} {edge_o(54)+tedge} 0 {edge_o(55)} 0 {edge_o(55)+tedge} {vdd} {edge_o(56)} {vdd} {edge_o(56)+tedge} 0 {edge_o(60)} 0 {edge_o(60)+tedge} {vdd}
+ {edge_o(63)} {vdd} {edge_o(63)+tedge} 0 {edge_o(66)} 0 {edge_o(66)+tedge} {vdd} {edge_o(67)} {vdd} {edge_o(67)+tedge} 0 {edge_o(69)} 0 {edge_o(69)+tedge} {vdd}
+ {edge_o(70)} {vdd} {edge_o(70)+tedge} 0 {edge_o(72)} 0 {edge_o(72)+tedge} {vdd} {edge_o(74)} {vdd} {edge_o(74)+tedge} 0 {edge_o(75)} 0 {edge_o(75)+tedge} {vdd}
+ {edge_o(77)} {vdd} {edge_o(77)+tedge} 0 {edge_o(78)} 0 {edge_o(78)+tedge} {vdd} {edge_o(79)} {vdd} {edge_o(79)+tedge} 0 {edge_o(80)} 0 {edge_o(80)+tedge} {vdd}
+ {edge_o(82)} {vdd} {edge_o(82)+tedge} 0 {edge_o(83)} 0 {edge_o(83)+tedge} {vdd} {edge_o(87)} {vdd} {edge_o(87)+tedge} 0 {edge_o(88)} 0 {edge_o(88)+tedge} {vdd}
+ {edge_o(90)} {vdd} {edge_o(90)+tedge} 0 {edge_o(93)} 0 {edge_o(93)+tedge} {vdd} {edge_o(95)} {vdd} {edge_o(95)+tedge} 0
+ )
Xe1 slicer_e_source slicer_e_inverted vdd_bench 0 driver
Xe2 slicer_e_inverted slicer_e vdd_bench 0 driver
Xo1 slicer_o_source slicer_o_inverted vdd_bench 0 driver
Xo2 slicer_o_inverted slicer_o vdd_bench 0 driver

* Retime, dividers and trees. Each divider after the first runs on the previous one's qb, so its edges fall
* midway between the changes of the tree level before.
Xretime slicer_e ckb retimed vdd_dut 0 tspc_dff
Xdivide4 ck rst clk4 clk4b vdd_dut 0 tspc_div2
Xdivide2 clk4b rst clk2 clk2b vdd_dut 0 tspc_div2
Xdivide1 clk2b rst clk1g clk1b vdd_dut 0 tspc_div2
Xdivide500 clk1b rst clk500 clk500b vdd_dut 0 tspc_div2
Xtree_e retimed clk4 clk2 clk1g d14 d12 d10 d8 d6 d4 d2 d0 vdd_dut 0 demux8
Xtree_o slicer_o clk4 clk2 clk1g d15 d13 d11 d9 d7 d5 d3 d1 vdd_dut 0 demux8

* Real slicers load CK and CKB as the lane's slicers do and give the slicer's delay: the one on CK sees 1 mV
* and gives the slowest, the one on CKB sees 250 mV and gives the fastest. Each input has 300 ohm behind it.
.param vcm=0.45 small=1m large=250m
.func edge_slow(k) {tck0+k*tbit-tbit/2}
.func edge_fast(k) {tck0+k*tbit}
Vslow_p slow_p_source 0 pwl(
+ 0 {vcm-small/2} {edge_slow(3)} {vcm-small/2} {edge_slow(3)+tedge} {vcm+small/2} {edge_slow(4)} {vcm+small/2} {edge_slow(4)+tedge} {vcm-small/2} {edge_slow(6)} {vcm-small/2} {edge_slow(6)+tedge} {vcm+small/2}
+ {edge_slow(7)} {vcm+small/2} {edge_slow(7)+tedge} {vcm-small/2} {edge_slow(9)} {vcm-small/2} {edge_slow(9)+tedge} {vcm+small/2} {edge_slow(11)} {vcm+small/2} {edge_slow(11)+tedge} {vcm-small/2} {edge_slow(12)} {vcm-small/2} {edge_slow(12)+tedge} {vcm+small/2}
+ {edge_slow(14)} {vcm+small/2} {edge_slow(14)+tedge} {vcm-small/2} {edge_slow(15)} {vcm-small/2} {edge_slow(15)+tedge} {vcm+small/2} {edge_slow(16)} {vcm+small/2} {edge_slow(16)+tedge} {vcm-small/2} {edge_slow(17)} {vcm-small/2} {edge_slow(17)+tedge} {vcm+small/2}
+ {edge_slow(19)} {vcm+small/2} {edge_slow(19)+tedge} {vcm-small/2} {edge_slow(20)} {vcm-small/2} {edge_slow(20)+tedge} {vcm+small/2} {edge_slow(24)} {vcm+small/2} {edge_slow(24)+tedge} {vcm-small/2} {edge_slow(25)} {vcm-small/2} {edge_slow(25)+tedge} {vcm+small/2}
+ {edge_slow(27)} {vcm+small/2} {edge_slow(27)+tedge} {vcm-small/2} {edge_slow(30)} {vcm-small/2} {edge_slow(30)+tedge} {vcm+small/2} {edge_slow(32)} {vcm+small/2} {edge_slow(32)+tedge} {vcm-small/2} {edge_slow(33)} {vcm-small/2} {edge_slow(33)+tedge} {vcm+small/2}
+ {edge_slow(34)} {vcm+small/2} {edge_slow(34)+tedge} {vcm-small/2} {edge_slow(36)} {vcm-small/2} {edge_slow(36)+tedge} {vcm+small/2} {edge_slow(37)} {vcm+small/2} {edge_slow(37)+tedge} {vcm-small/2} {edge_slow(38)} {vcm-small/2} {edge_slow(38)+tedge} {vcm+small/2}
+ {edge_slow(41)} {vcm+small/2} {edge_slow(41)+tedge} {vcm-small/2} {edge_slow(42)} {vcm-small/2} {edge_slow(42)+tedge} {vcm+small/2} {edge_slow(45)} {vcm+small/2} {edge_slow(45)+tedge} {vcm-small/2} {edge_slow(47)} {vcm-small/2} {edge_slow(47)+tedge} {vcm+small/2}
+ {edge_slow(49)} {vcm+small/2} {edge_slow(49)+tedge} {vcm-small/2} {edge_slow(51)} {vcm-small/2} {edge_slow(51)+tedge} {vcm+small/2} {edge_slow(52)} {vcm+small/2} {edge_slow(52)+tedge} {vcm-small/2} {edge_slow(53)} {vcm-small/2} {edge_slow(53)+tedge} {vcm+small/2}
+ {edge_slow(54)} {vcm+small/2} {edge_slow(54)+tedge} {vcm-small/2} {edge_slow(55)} {vcm-small/2} {edge_slow(55)+tedge} {vcm+small/2} {edge_slow(56)} {vcm+small/2} {edge_slow(56)+tedge} {vcm-small/2} {edge_slow(57)} {vcm-small/2} {edge_slow(57)+tedge} {vcm+small/2}
+ {edge_slow(64)} {vcm+small/2} {edge_slow(64)+tedge} {vcm-small/2} {edge_slow(70)} {vcm-small/2} {edge_slow(70)+tedge} {vcm+small/2} {edge_slow(71)} {vcm+small/2} {edge_slow(71)+tedge} {vcm-small/2} {edge_slow(76)} {vcm-small/2} {edge_slow(76)+tedge} {vcm+small/2}
+ {edge_slow(78)} {vcm+small/2} {edge_slow(78)+tedge} {vcm-small/2} {edge_slow(82)} {vcm-small/2} {edge_slow(82)+tedge} {vcm+small/2} {edge_slow(83)} {vcm+small/2} {edge_slow(83)+tedge} {vcm-small/2} {edge_slow(84)} {vcm-small/2} {edge_slow(84)+tedge} {vcm+small/2}
+ {edge_slow(85)} {vcm+small/2} {edge_slow(85)+tedge} {vcm-small/2} {edge_slow(88)} {vcm-small/2} {edge_slow(88)+tedge} {vcm+small/2} {edge_slow(92)} {vcm+small/2} {edge_slow(92)+tedge} {vcm-small/2} {edge_slow(94)} {vcm-small/2} {edge_slow(94)+tedge} {vcm+small/2}
+ {edge_slow(95)} {vcm+small/2} {edge_slow(95)+tedge} {vcm-small/2}
+ )
Vslow_n slow_n_source 0 pwl(
+ 0 {vcm+small/2} {edge_slow(3)} {vcm+small/2} {edge_slow(3)+tedge} {vcm-small/2} {edge_slow(4)} {vcm-small/2} {edge_slow(4)+tedge} {vcm+small/2} {edge_slow(6)} {vcm+small/2} {edge_slow(6)+tedge} {vcm-small/2}
+ {edge_slow(7)} {vcm-small/2} {edge_slow(7)+tedge} {vcm+small/2} {edge_slow(9)} {vcm+small/2} {edge_slow(9)+tedge} {vcm-small/2} {edge_slow(11)} {vcm-small/2} {edge_slow(11)+tedge} {vcm+small/2} {edge_slow(12)} {vcm+small/2} {edge_slow(12)+tedge} {vcm-small/2}
+ {edge_slow(14)} {vcm-small/2} {edge_slow(14)+tedge} {vcm+small/2} {edge_slow(15)} {vcm+small/2} {edge_slow(15)+tedge} {vcm-small/2} {edge_slow(16)} {vcm-small/2} {edge_slow(16)+tedge} {vcm+small/2} {edge_slow(17)} {vcm+small/2} {edge_slow(17)+tedge} {vcm-small/2}
+ {edge_slow(19)} {vcm-small/2} {edge_slow(19)+tedge} {vcm+small/2} {edge_slow(20)} {vcm+small/2} {edge_slow(20)+tedge} {vcm-small/2} {edge_slow(24)} {vcm-small/2} {edge_slow(24)+tedge} {vcm+small/2} {edge_slow(25)} {vcm+small/2} {edge_slow(25)+tedge} {vcm-small/2}
+ {edge_slow(27)} {vcm-small/2} {edge_slow(27)+tedge} {vcm+small/2} {edge_slow(30)} {vcm+small/2} {edge_slow(30)+tedge} {vcm-small/2} {edge_slow(32)} {vcm-small/2} {edge_slow(32)+tedge} {vcm+small/2} {edge_slow(33)} {vcm+small/2} {edge_slow(33)+tedge} {vcm-small/2}
+ {edge_slow(34)} {vcm-small/2} {edge_slow(34)+tedge} {vcm+small/2} {edge_slow(36)} {vcm+small/2} {edge_slow(36)+tedge} {vcm-small/2} {edge_slow(37)} {vcm-small/2} {edge_slow(37)+tedge} {vcm+small/2} {edge_slow(38)} {vcm+small/2} {edge_slow(38)+tedge} {vcm-small/2}
+ {edge_slow(41)} {vcm-small/2} {edge_slow(41)+tedge} {vcm+small/2} {edge_slow(42)} {vcm+small/2} {edge_slow(42)+tedge} {vcm-small/2} {edge_slow(45)} {vcm-small/2} {edge_slow(45)+tedge} {vcm+small/2} {edge_slow(47)} {vcm+small/2} {edge_slow(47)+tedge} {vcm-small/2}
+ {edge_slow(49)} {vcm-small/2} {edge_slow(49)+tedge} {vcm+small/2} {edge_slow(51)} {vcm+small/2} {edge_slow(51)+tedge} {vcm-small/2} {edge_slow(52)} {vcm-small/2} {edge_slow(52)+tedge} {vcm+small/2} {edge_slow(53)} {vcm+small/2} {edge_slow(53)+tedge} {vcm-small/2}
+ {edge_slow(54)} {vcm-small/2} {edge_slow(54)+tedge} {vcm+small/2} {edge_slow(55)} {vcm+small/2} {edge_slow(55)+tedge} {vcm-small/2} {edge_slow(56)} {vcm-small/2} {edge_slow(56)+tedge} {vcm+small/2} {edge_slow(57)} {vcm+small/2} {edge_slow(57)+tedge} {vcm-small/2}
+ {edge_slow(64)} {vcm-small/2} {edge_slow(64)+tedge} {vcm+small/2} {edge_slow(70)} {vcm+small/2} {edge_slow(70)+tedge} {vcm-small/2} {edge_slow(71)} {vcm-small/2} {edge_slow(71)+tedge} {vcm+small/2} {edge_slow(76)} {vcm+small/2} {edge_slow(76)+tedge} {vcm-small/2}
+ {edge_slow(78)} {vcm-small/2} {edge_slow(78)+tedge} {vcm+small/2} {edge_slow(82)} {vcm+small/2} {edge_slow(82)+tedge} {vcm-small/2} {edge_slow(83)} {vcm-small/2} {edge_slow(83)+tedge} {vcm+small/2} {edge_slow(84)} {vcm+small/2} {edge_slow(84)+tedge} {vcm-small/2}
+ {edge_slow(85)} {vcm-small/2} {edge_slow(85)+tedge} {vcm+small/2} {edge_slow(88)} {vcm+small/2} {edge_slow(88)+tedge} {vcm-small/2} {edge_slow(92)} {vcm-small/2} {edge_slow(92)+tedge} {vcm+small/2} {edge_slow(94)} {vcm+small/2} {edge_slow(94)+tedge} {vcm-small/2}
+ {edge_slow(95)} {vcm-small/2} {edge_slow(95)+tedge} {vcm+small/2}
+ )
Vfast_p fast_p_source 0 pwl(
+ 0 {vcm-large/2} {edge_fast(6)} {vcm-large/2} {edge_fast(6)+tedge} {vcm+large/2} {edge_fast(7)} {vcm+large/2} {edge_fast(7)+tedge} {vcm-large/2} {edge_fast(12)} {vcm-large/2} {edge_fast(12)+tedge} {vcm+large/2}
+ {edge_fast(14)} {vcm+large/2} {edge_fast(14)+tedge} {vcm-large/2} {edge_fast(18)} {vcm-large/2} {edge_fast(18)+tedge} {vcm+large/2} {edge_fast(19)} {vcm+large/2} {edge_fast(19)+tedge} {vcm-large/2} {edge_fast(20)} {vcm-large/2} {edge_fast(20)+tedge} {vcm+large/2}
+ {edge_fast(21)} {vcm+large/2} {edge_fast(21)+tedge} {vcm-large/2} {edge_fast(24)} {vcm-large/2} {edge_fast(24)+tedge} {vcm+large/2} {edge_fast(28)} {vcm+large/2} {edge_fast(28)+tedge} {vcm-large/2} {edge_fast(30)} {vcm-large/2} {edge_fast(30)+tedge} {vcm+large/2}
+ {edge_fast(31)} {vcm+large/2} {edge_fast(31)+tedge} {vcm-large/2} {edge_fast(34)} {vcm-large/2} {edge_fast(34)+tedge} {vcm+large/2} {edge_fast(35)} {vcm+large/2} {edge_fast(35)+tedge} {vcm-large/2} {edge_fast(36)} {vcm-large/2} {edge_fast(36)+tedge} {vcm+large/2}
+ {edge_fast(38)} {vcm+large/2} {edge_fast(38)+tedge} {vcm-large/2} {edge_fast(40)} {vcm-large/2} {edge_fast(40)+tedge} {vcm+large/2} {edge_fast(43)} {vcm+large/2} {edge_fast(43)+tedge} {vcm-large/2} {edge_fast(44)} {vcm-large/2} {edge_fast(44)+tedge} {vcm+large/2}
+ {edge_fast(45)} {vcm+large/2} {edge_fast(45)+tedge} {vcm-large/2} {edge_fast(46)} {vcm-large/2} {edge_fast(46)+tedge} {vcm+large/2} {edge_fast(47)} {vcm+large/2} {edge_fast(47)+tedge} {vcm-large/2} {edge_fast(49)} {vcm-large/2} {edge_fast(49)+tedge} {vcm+large/2}
+ {edge_fast(54)} {vcm+large/2} {edge_fast(54)+tedge} {vcm-large/2} {edge_fast(55)} {vcm-large/2} {edge_fast(55)+tedge} {vcm+large/2} {edge_fast(56)} {vcm+large/2} {edge_fast(56)+tedge} {vcm-large/2} {edge_fast(60)} {vcm-large/2} {edge_fast(60)+tedge} {vcm+large/2}
+ {edge_fast(63)} {vcm+large/2} {edge_fast(63)+tedge} {vcm-large/2} {edge_fast(66)} {vcm-large/2} {edge_fast(66)+tedge} {vcm+large/2} {edge_fast(67)} {vcm+large/2} {edge_fast(67)+tedge} {vcm-large/2} {edge_fast(69)} {vcm-large/2} {edge_fast(69)+tedge} {vcm+large/2}
+ {edge_fast(70)} {vcm+large/2} {edge_fast(70)+tedge} {vcm-large/2} {edge_fast(72)} {vcm-large/2} {edge_fast(72)+tedge} {vcm+large/2} {edge_fast(74)} {vcm+large/2} {edge_fast(74)+tedge} {vcm-large/2} {edge_fast(75)} {vcm-large/2} {edge_fast(75)+tedge} {vcm+large/2}
+ {edge_fast(77)} {vcm+large/2} {edge_fast(77)+tedge} {vcm-large/2} {edge_fast(78)} {vcm-large/2} {edge_fast(78)+tedge} {vcm+large/2} {edge_fast(79)} {vcm+large/2} {edge_fast(79)+tedge} {vcm-large/2} {edge_fast(80)} {vcm-large/2} {edge_fast(80)+tedge} {vcm+large/2}
+ {edge_fast(82)} {vcm+large/2} {edge_fast(82)+tedge} {vcm-large/2} {edge_fast(83)} {vcm-large/2} {edge_fast(83)+tedge} {vcm+large/2} {edge_fast(87)} {vcm+large/2} {edge_fast(87)+tedge} {vcm-large/2} {edge_fast(88)} {vcm-large/2} {edge_fast(88)+tedge} {vcm+large/2}
+ {edge_fast(90)} {vcm+large/2} {edge_fast(90)+tedge} {vcm-large/2} {edge_fast(93)} {vcm-large/2} {edge_fast(93)+tedge} {vcm+large/2} {edge_fast(95)} {vcm+large/2} {edge_fast(95)+tedge} {vcm-large/2}
+ )
Vfast_n fast_n_source 0 pwl(
+ 0 {vcm+large/2} {edge_fast(6)} {vcm+large/2} {edge_fast(6)+tedge} {vcm-large/2} {edge_fast(7)} {vcm-large/2} {edge_fast(7)+tedge} {vcm+large/2} {edge_fast(12)} {vcm+large/2} {edge_fast(12)+tedge} {vcm-large/2}
+ {edge_fast(14)} {vcm-large/2} {edge_fast(14)+tedge} {vcm+large/2} {edge_fast(18)} {vcm+large/2} {edge_fast(18)+tedge} {vcm-large/2} {edge_fast(19)} {vcm-large/2} {edge_fast(19)+tedge} {vcm+large/2} {edge_fast(20)} {vcm+large/2} {edge_fast(20)+tedge} {vcm-large/2}
+ {edge_fast(21)} {vcm-large/2} {edge_fast(21)+tedge} {vcm+large/2} {edge_fast(24)} {vcm+large/2} {edge_fast(24)+tedge} {vcm-large/2} {edge_fast(28)} {vcm-large/2} {edge_fast(28)+tedge} {vcm+large/2} {edge_fast(30)} {vcm+large/2} {edge_fast(30)+tedge} {vcm-large/2}
+ {edge_fast(31)} {vcm-large/2} {edge_fast(31)+tedge} {vcm+large/2} {edge_fast(34)} {vcm+large/2} {edge_fast(34)+tedge} {vcm-large/2} {edge_fast(35)} {vcm-large/2} {edge_fast(35)+tedge} {vcm+large/2} {edge_fast(36)} {vcm+large/2} {edge_fast(36)+tedge} {vcm-large/2}
+ {edge_fast(38)} {vcm-large/2} {edge_fast(38)+tedge} {vcm+large/2} {edge_fast(40)} {vcm+large/2} {edge_fast(40)+tedge} {vcm-large/2} {edge_fast(43)} {vcm-large/2} {edge_fast(43)+tedge} {vcm+large/2} {edge_fast(44)} {vcm+large/2} {edge_fast(44)+tedge} {vcm-large/2}
+ {edge_fast(45)} {vcm-large/2} {edge_fast(45)+tedge} {vcm+large/2} {edge_fast(46)} {vcm+large/2} {edge_fast(46)+tedge} {vcm-large/2} {edge_fast(47)} {vcm-large/2} {edge_fast(47)+tedge} {vcm+large/2} {edge_fast(49)} {vcm+large/2} {edge_fast(49)+tedge} {vcm-large/2}
+ {edge_fast(54)} {vcm-large/2} {edge_fast(54)+tedge} {vcm+large/2} {edge_fast(55)} {vcm+large/2} {edge_fast(55)+tedge} {vcm-large/2} {edge_fast(56)} {vcm-large/2} {edge_fast(56)+tedge} {vcm+large/2} {edge_fast(60)} {vcm+large/2} {edge_fast(60)+tedge} {vcm-large/2}
+ {edge_fast(63)} {vcm-large/2} {edge_fast(63)+tedge} {vcm+large/2} {edge_fast(66)} {vcm+large/2} {edge_fast(66)+tedge} {vcm-large/2} {edge_fast(67)} {vcm-large/2} {edge_fast(67)+tedge} {vcm+large/2} {edge_fast(69)} {vcm+large/2} {edge_fast(69)+tedge} {vcm-large/2}
+ {edge_fast(70)} {vcm-large/2} {edge_fast(70)+tedge} {vcm+large/2} {edge_fast(72)} {vcm+large/2} {edge_fast(72)+tedge} {vcm-large/2} {edge_fast(74)} {vcm-large/2} {edge_fast(74)+tedge} {vcm+large/2} {edge_fast(75)} {vcm+large/2} {edge_fast(75)+tedge} {vcm-large/2}
+ {edge_fast(77)} {vcm-large/2} {edge_fast(77)+tedge} {vcm+large/2} {edge_fast(78)} {vcm+large/2} {edge_fast(78)+tedge} {vcm-large/2} {edge_fast(79)} {vcm-large/2} {edge_fast(79)+tedge} {vcm+large/2} {edge_fast(80)} {vcm+large/2} {edge_fast(80)+tedge} {vcm-large/2}
+ {edge_fast(82)} {vcm-large/2} {edge_fast(82)+tedge} {vcm+large/2} {edge_fast(83)} {vcm+large/2} {edge_fast(83)+tedge} {vcm-large/2} {edge_fast(87)} {vcm-large/2} {edge_fast(87)+tedge} {vcm+large/2} {edge_fast(88)} {vcm+large/2} {edge_fast(88)+tedge} {vcm-large/2}
+ {edge_fast(90)} {vcm-large/2} {edge_fast(90)+tedge} {vcm+large/2} {edge_fast(93)} {vcm+large/2} {edge_fast(93)+tedge} {vcm-large/2} {edge_fast(95)} {vcm-large/2} {edge_fast(95)+tedge} {vcm+large/2}
+ )
Rslow_p slow_p_source slow_p {300*rfac}
Rslow_n slow_n_source slow_n {300*rfac}
Rfast_p fast_p_source fast_p {300*rfac}
Rfast_n fast_n_source fast_n {300*rfac}
Xslow slow_p slow_n ck slow_q slow_qb 0 0 0 0 0 0 0 0 vdd_slicers 0 slicer
Xfast fast_p fast_n ckb fast_q fast_qb 0 0 0 0 0 0 0 0 vdd_slicers 0 slicer

* The slicers' trim gates hold 20 fF behind megohm ladders and settle over nanoseconds. Started from zero, the
* ladders' charging left up to 6 mV between the trim gates for the whole run, enough to move the untrimmed
* threshold past the 1 mV input at ff_hot. So the slicers run on a steady supply, with their ladders and trim
* gates started at their operating point: benches/demux.py writes the corner's values in place of these, from tt.
Vslicers vdd_slicers 0 {vdd}
.ic v(xslow.dacp)=0.450045 v(xslow.dacn)=0.450096 v(xslow.ladderp0)=0.00351598 v(xslow.ladderp1)=0.00703196
+ v(xslow.ladderp2)=0.0140639 v(xslow.ladderp3)=0.0281278 v(xslow.ladderp4)=0.0562557 v(xslow.ladderp5)=0.112511
+ v(xslow.ladderp6)=0.225023 v(xslow.laddern0)=0.698039 v(xslow.laddern1)=0.696081 v(xslow.laddern2)=0.692166
+ v(xslow.laddern3)=0.684343 v(xslow.laddern4)=0.668705 v(xslow.laddern5)=0.637449 v(xslow.laddern6)=0.574973
+ v(xfast.dacp)=0.450045 v(xfast.dacn)=0.450096 v(xfast.ladderp0)=0.00351598 v(xfast.ladderp1)=0.00703196
+ v(xfast.ladderp2)=0.0140639 v(xfast.ladderp3)=0.0281278 v(xfast.ladderp4)=0.0562557 v(xfast.ladderp5)=0.112511
+ v(xfast.ladderp6)=0.225023 v(xfast.laddern0)=0.698039 v(xfast.laddern1)=0.696081 v(xfast.laddern2)=0.692166
+ v(xfast.laddern3)=0.684343 v(xfast.laddern4)=0.668705 v(xfast.laddern5)=0.637449 v(xfast.laddern6)=0.574973
Xslow_load slow_q slow_load vdd_bench 0 driver
Xfast_load fast_q fast_load vdd_bench 0 driver

* the logic's flip-flops and clock inputs
Clogic_clk1g clk1g 0 {1f*cfac}
Clogic_clk500 clk500 0 {1f*cfac}
Clogic_d0 d0 0 {0.6f*cfac}
Clogic_d1 d1 0 {0.6f*cfac}
Clogic_d2 d2 0 {0.6f*cfac}
Clogic_d3 d3 0 {0.6f*cfac}
Clogic_d4 d4 0 {0.6f*cfac}
Clogic_d5 d5 0 {0.6f*cfac}
Clogic_d6 d6 0 {0.6f*cfac}
Clogic_d7 d7 0 {0.6f*cfac}
Clogic_d8 d8 0 {0.6f*cfac}
Clogic_d9 d9 0 {0.6f*cfac}
Clogic_d10 d10 0 {0.6f*cfac}
Clogic_d11 d11 0 {0.6f*cfac}
Clogic_d12 d12 0 {0.6f*cfac}
Clogic_d13 d13 0 {0.6f*cfac}
Clogic_d14 d14 0 {0.6f*cfac}
Clogic_d15 d15 0 {0.6f*cfac}

* A lone 1:2 cell with its own 4 GHz clock gives the cell's setup and hold in the sweep run.
Vfixture_clk fixture_clk_source 0 pulse(0 {vdd} {tck0} {tedge} {tedge} {tbit-tedge} {2*tbit})
Xfixture_clk1 fixture_clk_source fixture_clk_inverted vdd_bench 0 driver
Xfixture_clk2 fixture_clk_inverted fixture_clk vdd_bench 0 driver
Vfixture_d fixture_d_source 0 pwl(
+ 0 0 {edge_f(6)} 0 {edge_f(6)+tedge} {vdd} {edge_f(7)} {vdd} {edge_f(7)+tedge} 0 {edge_f(12)} 0 {edge_f(12)+tedge} {vdd}
+ {edge_f(14)} {vdd} {edge_f(14)+tedge} 0 {edge_f(18)} 0 {edge_f(18)+tedge} {vdd} {edge_f(19)} {vdd} {edge_f(19)+tedge} 0 {edge_f(20)} 0 {edge_f(20)+tedge} {vdd}
+ {edge_f(21)} {vdd} {edge_f(21)+tedge} 0 {edge_f(24)} 0 {edge_f(24)+tedge} {vdd} {edge_f(28)} {vdd} {edge_f(28)+tedge} 0 {edge_f(30)} 0 {edge_f(30)+tedge} {vdd}
+ {edge_f(31)} {vdd} {edge_f(31)+tedge} 0 {edge_f(34)} 0 {edge_f(34)+tedge} {vdd} {edge_f(35)} {vdd} {edge_f(35)+tedge} 0 {edge_f(36)} 0 {edge_f(36)+tedge} {vdd}
+ {edge_f(38)} {vdd} {edge_f(38)+tedge} 0 {edge_f(40)} 0 {edge_f(40)+tedge} {vdd} {edge_f(43)} {vdd} {edge_f(43)+tedge} 0 {edge_f(44)} 0 {edge_f(44)+tedge} {vdd}
+ {edge_f(45)} {vdd} {edge_f(45)+tedge} 0 {edge_f(46)} 0 {edge_f(46)+tedge} {vdd} {edge_f(47)} {vdd} {edge_f(47)+tedge} 0 {edge_f(49)} 0 {edge_f(49)+tedge} {vdd}
+ {edge_f(54)} {vdd} {edge_f(54)+tedge} 0 {edge_f(55)} 0 {edge_f(55)+tedge} {vdd} {edge_f(56)} {vdd} {edge_f(56)+tedge} 0 {edge_f(60)} 0 {edge_f(60)+tedge} {vdd}
+ {edge_f(63)} {vdd} {edge_f(63)+tedge} 0 {edge_f(66)} 0 {edge_f(66)+tedge} {vdd} {edge_f(67)} {vdd} {edge_f(67)+tedge} 0 {edge_f(69)} 0 {edge_f(69)+tedge} {vdd}
+ {edge_f(70)} {vdd} {edge_f(70)+tedge} 0 {edge_f(72)} 0 {edge_f(72)+tedge} {vdd} {edge_f(74)} {vdd} {edge_f(74)+tedge} 0 {edge_f(75)} 0 {edge_f(75)+tedge} {vdd}
+ {edge_f(77)} {vdd} {edge_f(77)+tedge} 0 {edge_f(78)} 0 {edge_f(78)+tedge} {vdd} {edge_f(79)} {vdd} {edge_f(79)+tedge} 0 {edge_f(80)} 0 {edge_f(80)+tedge} {vdd}
+ {edge_f(82)} {vdd} {edge_f(82)+tedge} 0 {edge_f(83)} 0 {edge_f(83)+tedge} {vdd} {edge_f(87)} {vdd} {edge_f(87)+tedge} 0 {edge_f(88)} 0 {edge_f(88)+tedge} {vdd}
+ {edge_f(90)} {vdd} {edge_f(90)+tedge} 0 {edge_f(93)} 0 {edge_f(93)+tedge} {vdd} {edge_f(95)} {vdd} {edge_f(95)+tedge} 0
+ )
Xfixture_d1 fixture_d_source fixture_d_inverted vdd_bench 0 driver
Xfixture_d2 fixture_d_inverted fixture_d vdd_bench 0 driver
Xfixture fixture_d fixture_clk fixture_q0 fixture_q1 vdd_bench 0 tspc_demux2
Cfixture_q0 fixture_q0 0 {0.4f*cfac}
Cfixture_q1 fixture_q1 0 {0.4f*cfac}

* wire loads between blocks
Cw_ck ck 0 {cw}
Cw_ckb ckb 0 {cw}
Cw_rst rst 0 {cw}
Cw_slicer_e slicer_e 0 {cw}
Cw_slicer_o slicer_o 0 {cw}
Cw_retimed retimed 0 {cw}
Cw_clk4 clk4 0 {cw}
Cw_clk4b clk4b 0 {cw}
Cw_clk2 clk2 0 {cw}
Cw_clk2b clk2b 0 {cw}
Cw_clk1g clk1g 0 {cw}
Cw_clk1b clk1b 0 {cw}
Cw_clk500 clk500 0 {cw}
Cw_clk500b clk500b 0 {cw}
Cw_d0 d0 0 {cw}
Cw_d1 d1 0 {cw}
Cw_d2 d2 0 {cw}
Cw_d3 d3 0 {cw}
Cw_d4 d4 0 {cw}
Cw_d5 d5 0 {cw}
Cw_d6 d6 0 {cw}
Cw_d7 d7 0 {cw}
Cw_d8 d8 0 {cw}
Cw_d9 d9 0 {cw}
Cw_d10 d10 0 {cw}
Cw_d11 d11 0 {cw}
Cw_d12 d12 0 {cw}
Cw_d13 d13 0 {cw}
Cw_d14 d14 0 {cw}
Cw_d15 d15 0 {cw}
Cw_fixture_d fixture_d 0 {cw}
Cw_fixture_clk fixture_clk 0 {cw}
Cw_fixture_q0 fixture_q0 0 {cw}
Cw_fixture_q1 fixture_q1 0 {cw}
Cw_slow_p slow_p 0 {cw}
Cw_slow_n slow_n 0 {cw}
Cw_slow_q slow_q 0 {cw}
Cw_slow_qb slow_qb 0 {cw}
Cw_slow_load slow_load 0 {cw}
Cw_fast_p fast_p 0 {cw}
Cw_fast_n fast_n 0 {cw}
Cw_fast_q fast_q 0 {cw}
Cw_fast_qb fast_qb 0 {cw}
Cw_fast_load fast_load 0 {cw}

* One run: the supplies ramp from zero, so the start needs no operating point
.save v(vdd_dut) v(ck) v(clk4) v(clk2) v(clk1g) v(clk500) v(slicer_e) v(slicer_o) v(retimed) i(vdut)
+ v(xtree_e.split0) v(xtree_e.split1) v(xtree_o.split0) v(xtree_o.split1)
+ v(xtree_e.split00) v(xtree_e.split01) v(xtree_e.split10) v(xtree_e.split11)
+ v(xtree_o.split00) v(xtree_o.split01) v(xtree_o.split10) v(xtree_o.split11)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15)
+ v(slow_q) v(fast_q) v(fixture_clk) v(fixture_d) v(fixture_q0) v(fixture_q1)
.tran {step} {stop_time} 0 {step} uic
.control
run
wrdata demux_waves.txt v(vdd_dut) v(ck) v(clk4) v(clk2) v(clk1g) v(clk500) v(slicer_e) v(slicer_o) v(retimed) i(vdut) v(xtree_e.split0) v(xtree_e.split1) v(xtree_o.split0) v(xtree_o.split1) v(xtree_e.split00) v(xtree_e.split01) v(xtree_e.split10) v(xtree_e.split11) v(xtree_o.split00) v(xtree_o.split01) v(xtree_o.split10) v(xtree_o.split11) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(d8) v(d9) v(d10) v(d11) v(d12) v(d13) v(d14) v(d15) v(slow_q) v(fast_q) v(fixture_clk) v(fixture_d) v(fixture_q0) v(fixture_q1)
.endc
.end
