* Slicer, behavioural reference
* The master holds the trimmed input while clk is high and the slave passes its decision, so q changes after the
* rising edge and holds for a whole period, as the SR latch does.
.subckt slicer inp inn clk q qb trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss
.model track sw vt=0 vh=0 ron=100 roff=1e12
Btrim trim 0 v=2m*(-(v(trim7)>0.35)*128+(v(trim6)>0.35)*64+(v(trim5)>0.35)*32+(v(trim4)>0.35)*16+(v(trim3)>0.35)*8+(v(trim2)>0.35)*4+(v(trim1)>0.35)*2+(v(trim0)>0.35))
Binput input 0 v=v(inp)-v(inn)+v(trim)
Blow low 0 v=0.35-v(clk)
Smaster input master low 0 track
Cmaster master 0 10f
Bdecision decision 0 v=vdd/(1+exp(-v(master)/1m))
Bhigh high 0 v=v(clk)-0.35
Sslave decision slave high 0 track
Cslave slave 0 10f
Bq q 0 v=vdd*(v(slave)>vdd/2)
Bqb qb 0 v=vdd*(v(slave)<=vdd/2)
.ends slicer
