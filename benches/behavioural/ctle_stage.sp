* CTLE stage, behavioural reference
* H(s) = g (1 + k s/wp) / (1 + s/wp), with k rising linearly from 1 at code 0 to kmax at code 15. The zero at code
* 15 lies at 1/(2 pi rdeg cdeg), as in the transistor stage. Each output has the transistor stage's 1.3 kohm, so
* that the offset DAC and the autozero switch act on it. sliceweight scales the code's reach as in the transistor
* stage; rfilter, cfilter and cfixed are taken and unused.
.subckt ctle_stage inp inn outp outn c3 c2 c1 c0 vdd vss ibias rdeg=4.4k cdeg=30f kmax=2.6 gain=0.63 sliceweight=1
+ rfilter=0 cfilter=0 cfixed=0.015
Bdifference difference 0 v=v(inp)-v(inn)
Rlow difference low 1k
Clow low 0 {rdeg*cdeg/(kmax*1k)}
Bcode code 0 v=(v(c3)>0.35)*8+(v(c2)>0.35)*4+(v(c1)>0.35)*2+(v(c0)>0.35)
Bshaped shaped 0 v={gain}*(v(low)+(1+v(code)*({kmax}-1)*{sliceweight}/15)*(v(difference)-v(low)))
Rout shaped filtered 1k
Cout filtered 0 8f
Bp drivep 0 v=0.4+v(filtered)/2
Bn driven 0 v=0.4-v(filtered)/2
Routp drivep outp 1.3k
Routn driven outn 1.3k
Rbias ibias 0 10k
.ends ctle_stage
