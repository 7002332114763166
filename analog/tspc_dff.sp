* TSPC flip-flop
.subckt tspc_dff d clk q vdd vss

* The clock passes two inverters, which keeps the load on CKB small and puts the sampling point about 10 ps
* after CKB rises. Four inverters gave slicer E more setup but left under 20 ps for the tree's first level at ss.

* buffer the clock
Np1 clockb clk vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin, light load on CKB
Nn1 clockb clk vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin, light load on CKB
Np2 clock clockb vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives seven fins of clock gate
Nn2 clock clockb vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives seven fins of clock gate

* sample data while the clock is low
Np3 stack1 d vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
Np4 stage1 clock stack1 vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
Nn3 stage1 d vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ single device, falls fast

* precharge while low, evaluate while high
Np5 stage2 clock vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ precharge has half a period
Nn4 stage2 stage1 stack2 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold
Nn5 stack2 clock vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold

* drive while high, hold while low
Np6 stage3 stage2 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output rise
Nn6 stage3 clock stack3 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair
Nn7 stack3 stage2 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair

* restore the polarity
Np7 q stage3 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the 1:2 cell input
Nn8 q stage3 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the 1:2 cell input

Cw_clockb clockb 0 {cw}
Cw_clock clock 0 {cw}
Cw_stack1 stack1 0 {cw}
Cw_stage1 stage1 0 {cw}
Cw_stage2 stage2 0 {cw}
Cw_stack2 stack2 0 {cw}
Cw_stage3 stage3 0 {cw}
Cw_stack3 stack3 0 {cw}
.ends tspc_dff
