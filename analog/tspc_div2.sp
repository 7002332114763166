* TSPC divider
.subckt tspc_div2 clk rst q qb vdd vss

* Reset holds stage2 high and stage3 low, so q is low and qb high whether the clock stops high or low.
* Stage1 is a NOR of the feedback and rst, so a release while the clock is high cannot toggle before the
* next rising edge.

* invert the reset
Np1 rstb rst vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ static, light load on rst
Nn1 rstb rst vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ static, light load on rst

* sample the inverted state while the clock is low
Np2 stack_reset rst vdd vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ series of three, rises within half a period
Np3 stack_state stage3 stack_reset vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ series of three, rises within half a period
Np4 stage1 clk stack_state vdd pmos_lvt nfin=3 asej=2.67e-15 adej=2.67e-15 psej=2.28e-07 pdej=2.28e-07 $ series of three, rises within half a period
Nn2 stage1 stage3 vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ single device, falls fast
Nn3 stage1 rst vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ holds stage1 low in reset

* precharge while low, evaluate while high
Np5 stage2 clk vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ precharge has half a period
Np6 stage2 rstb vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ holds stage2 high in reset
Nn4 stage2 stage1 stack2 vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ fast discharge, q rises as fast as it falls
Nn5 stack2 clk vss vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ fast discharge, q rises as fast as it falls

* drive while high, hold while low
Np7 stage3 stage2 vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ state rise, q rises as fast as it falls
Nn6 stage3 clk stack3 vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ state fall, series pair
Nn7 stack3 stage2 vss vss nmos_lvt nfin=2 asej=1.78e-15 adej=1.78e-15 psej=1.74e-07 pdej=1.74e-07 $ state fall, series pair
Nn8 stage3 rst vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-07 pdej=1.2e-07 $ holds the state low in reset

* drive the outputs
Np8 qb stage3 vdd vdd pmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ drives the q inverter and the next divider
Nn9 qb stage3 vss vss nmos_lvt nfin=4 asej=3.56e-15 adej=3.56e-15 psej=2.82e-07 pdej=2.82e-07 $ drives the q inverter and the next divider
Np9 q qb vdd vdd pmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ drives up to eight 1:2 cells and the logic
Nn10 q qb vss vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ drives up to eight 1:2 cells and the logic

Cw_rstb rstb 0 {cw}
Cw_stack_reset stack_reset 0 {cw}
Cw_stack_state stack_state 0 {cw}
Cw_stage1 stage1 0 {cw}
Cw_stage2 stage2 0 {cw}
Cw_stack2 stack2 0 {cw}
Cw_stage3 stage3 0 {cw}
Cw_stack3 stack3 0 {cw}
.ends tspc_div2
