* TSPC flip-flop, behavioural reference
.subckt tspc_dff d clk q vdd vss
.model track sw vt=0 vh=0 ron=100 roff=1e12
Blow low 0 v=vdd/2-v(clk)
Smaster d master low 0 track
Cmaster master 0 10f
Bdecision decision 0 v=vdd*(v(master)>vdd/2)
Bhigh high 0 v=v(clk)-vdd/2
Sslave decision slave high 0 track
Cslave slave 0 10f
Bq q 0 v=vdd*(v(slave)>vdd/2)
.ends tspc_dff
