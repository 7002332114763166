* 1:8 tree
* q0 is the oldest bit of the eight and q7 the newest. Every output changes after clk1 rises, so capture
* them on clk1 falling. Run clk2 from the qb of the clk4 divider and clk1 from the qb of the clk2 divider,
* so that each level samples midway between the changes of the level before. In the lane, tree E drives
* d16[0], d16[2] ... d16[14] from q0 ... q7 and tree O drives d16[1], d16[3] ... d16[15], which puts each
* E bit ahead of the O bit that followed it.
.subckt demux8 d clk4 clk2 clk1 q7 q6 q5 q4 q3 q2 q1 q0 vdd vss

* split at 4 GHz: split0 carries bits 0, 2, 4, 6 and split1 bits 1, 3, 5, 7
Xlevel1 d clk4 split0 split1 vdd vss tspc_demux2

* split at 2 GHz: split00 carries bits 0, 4, split01 bits 2, 6, split10 bits 1, 5, split11 bits 3, 7
Xlevel2a split0 clk2 split00 split01 vdd vss tspc_demux2
Xlevel2b split1 clk2 split10 split11 vdd vss tspc_demux2

* split at 1 GHz
Xlevel3a split00 clk1 q0 q4 vdd vss tspc_demux2
Xlevel3b split10 clk1 q1 q5 vdd vss tspc_demux2
Xlevel3c split01 clk1 q2 q6 vdd vss tspc_demux2
Xlevel3d split11 clk1 q3 q7 vdd vss tspc_demux2

Cw_split0 split0 0 {cw}
Cw_split1 split1 0 {cw}
Cw_split00 split00 0 {cw}
Cw_split01 split01 0 {cw}
Cw_split10 split10 0 {cw}
Cw_split11 split11 0 {cw}
.ends demux8
