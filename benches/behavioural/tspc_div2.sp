* TSPC divider, behavioural reference
.subckt tspc_div2 clk rst q qb vdd vss
.model track sw vt=0 vh=0 ron=100 roff=1e12
Blow low 0 v=vdd/2-v(clk)
Bhigh high 0 v=v(clk)-vdd/2
Bnext next 0 v=vdd*(v(state)<vdd/2)*(v(rst)<vdd/2)
Smaster next master low 0 track
Cmaster master 0 10f
Sslave master state high 0 track
Sreset 0 state rst 0 resetswitch
.model resetswitch sw vt=0.35 vh=0 ron=100 roff=1e12
Cslave state 0 10f
Bq q 0 v=vdd*(v(state)>vdd/2)
Bqb qb 0 v=vdd*(v(state)<=vdd/2)
.ends tspc_div2
