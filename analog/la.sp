* Limiting amplifier
.subckt la inp inn outp outn vdd vss ibias1 ibias2

* stages
Xstage1 inp inn midp midn vdd vss ibias1 la_stage
Xstage2 midp midn outp outn vdd vss ibias2 la_stage

* wire loads
Cw_midp midp 0 {cw}
Cw_midn midn 0 {cw}
.ends la
