* TSPC 1:2 cell, behavioural reference
* The bit present at the falling edge of clk is the older one (q0); the bit at the rising edge is the newer one (q1);
* both outputs change after the rising edge.
.subckt tspc_demux2 d clk q0 q1 vdd vss
.model track sw vt=0 vh=0 ron=100 roff=1e12
Blow low 0 v=vdd/2-v(clk)
Bhigh high 0 v=v(clk)-vdd/2
Searly d early high 0 track
Cearly early 0 10f
Bearly earlybit 0 v=vdd*(v(early)>vdd/2)
Sold earlybit oldhold low 0 track
Coldhold oldhold 0 10f
Bold oldbit 0 v=vdd*(v(oldhold)>vdd/2)
Snew d newhold low 0 track
Cnewhold newhold 0 10f
Bnew newbit 0 v=vdd*(v(newhold)>vdd/2)
Sq0 oldbit q0hold high 0 track
Cq0 q0hold 0 10f
Sq1 newbit q1hold high 0 track
Cq1 q1hold 0 10f
Bq0 q0 0 v=vdd*(v(q0hold)>vdd/2)
Bq1 q1 0 v=vdd*(v(q1hold)>vdd/2)
.ends tspc_demux2
