* TSPC flip-flop
.subckt tspc_dff d clk q vdd vss

* The clock reaches the latch through four inverters, so the flip-flop samples about 20 ps after CKB rises.
* Slicer E can settle as late as 45 ps after CK rises, only 17 ps before CKB.

* delay the clock
Np1 clock1 clk vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin, light load on CKB
Nn1 clock1 clk vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin, light load on CKB
Np2 clock2 clock1 vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin, sets the delay
Nn2 clock2 clock1 vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin, sets the delay
Np3 clock3 clock2 vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin, sets the delay
Nn3 clock3 clock2 vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ one fin, sets the delay
Np4 clock clock3 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives seven fins of clock gate
Nn4 clock clock3 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives seven fins of clock gate

* sample data while the clock is low
Np5 stack1 d vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
Np6 stage1 clock stack1 vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ series pair, rises within setup
Nn5 stage1 d vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ single device, falls fast

* precharge while low, evaluate while high
Np7 stage2 clock vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ precharge has half a period
Nn6 stage2 stage1 stack2 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold
Nn7 stack2 clock vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ fast discharge sets hold

* drive while high, hold while low
Np8 stage3 stage2 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output rise
Nn8 stage3 clock stack3 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair
Nn9 stack3 stage2 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ output fall, series pair

* restore the polarity
Np9 q stage3 vdd vdd pmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the 1:2 cell input
Nn10 q stage3 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ drives the 1:2 cell input

Cw_clock1 clock1 0 {cw}
Cw_clock2 clock2 0 {cw}
Cw_clock3 clock3 0 {cw}
Cw_clock clock 0 {cw}
Cw_stack1 stack1 0 {cw}
Cw_stage1 stage1 0 {cw}
Cw_stage2 stage2 0 {cw}
Cw_stack2 stack2 0 {cw}
Cw_stage3 stage3 0 {cw}
Cw_stack3 stack3 0 {cw}
.ends tspc_dff
