* TSPC 1:2 cell
.subckt tspc_demux2 d clk q0 q1 vdd vss

* q0 is the bit sampled on clk falling (the older) and q1 the bit sampled on the next clk rising (the newer).
* Both change after clk rises.

* invert the clock
Np1 clockb clk vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives seven fins of clock gate
Nn1 clockb clk vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives seven fins of clock gate

* sample on the falling edge
NpFall1 fall_stack1 d vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
NpFall2 fall_stage1 clockb fall_stack1 vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
NnFall1 fall_stage1 d vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ single device, falls fast
NpFall3 fall_stage2 clockb vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ precharge has half a period
NnFall2 fall_stage2 fall_stage1 fall_stack2 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold
NnFall3 fall_stack2 clockb vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold
NpFall4 fall_stage3 fall_stage2 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output rise
NnFall4 fall_stage3 clockb fall_stack3 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair
NnFall5 fall_stack3 fall_stage2 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair
NpFall6 older fall_stage3 vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ drives one flip-flop
NnFall6 older fall_stage3 vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ drives one flip-flop

* sample on the rising edge
NpRise1 rise_stack1 d vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
NpRise2 rise_stage1 clk rise_stack1 vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
NnRise1 rise_stage1 d vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ single device, falls fast
NpRise3 rise_stage2 clk vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ precharge has half a period
NnRise2 rise_stage2 rise_stage1 rise_stack2 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold
NnRise3 rise_stack2 clk vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold
NpRise4 rise_stage3 rise_stage2 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output rise
NnRise4 rise_stage3 clk rise_stack3 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair
NnRise5 rise_stack3 rise_stage2 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair
NpRise6 q1 rise_stage3 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the next level
NnRise6 q1 rise_stage3 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the next level

* realign the older bit
NpAlign1 align_stack1 older vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
NpAlign2 align_stage1 clk align_stack1 vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
NnAlign1 align_stage1 older vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ single device, falls fast
NpAlign3 align_stage2 clk vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ precharge has half a period
NnAlign2 align_stage2 align_stage1 align_stack2 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold
NnAlign3 align_stack2 clk vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold
NpAlign4 align_stage3 align_stage2 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output rise
NnAlign4 align_stage3 clk align_stack3 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair
NnAlign5 align_stack3 align_stage2 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair
NpAlign6 q0 align_stage3 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the next level
NnAlign6 q0 align_stage3 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the next level

Cw_clockb clockb 0 {cw}
Cw_fall_stack1 fall_stack1 0 {cw}
Cw_fall_stage1 fall_stage1 0 {cw}
Cw_fall_stage2 fall_stage2 0 {cw}
Cw_fall_stack2 fall_stack2 0 {cw}
Cw_fall_stage3 fall_stage3 0 {cw}
Cw_fall_stack3 fall_stack3 0 {cw}
Cw_older older 0 {cw}
Cw_rise_stack1 rise_stack1 0 {cw}
Cw_rise_stage1 rise_stage1 0 {cw}
Cw_rise_stage2 rise_stage2 0 {cw}
Cw_rise_stack2 rise_stack2 0 {cw}
Cw_rise_stage3 rise_stage3 0 {cw}
Cw_rise_stack3 rise_stack3 0 {cw}
Cw_align_stack1 align_stack1 0 {cw}
Cw_align_stage1 align_stage1 0 {cw}
Cw_align_stage2 align_stage2 0 {cw}
Cw_align_stack2 align_stack2 0 {cw}
Cw_align_stage3 align_stage3 0 {cw}
Cw_align_stack3 align_stack3 0 {cw}
.ends tspc_demux2
