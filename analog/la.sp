* Limiting amplifier
.subckt la inp inn outp outn offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 vdd vss ibias1 ibias2 iboffset

* cancel the offset at the input
Xoffset inp inn offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 iboffset vdd vss offsetdac

* stages
Xstage1 inp inn midp midn vdd vss ibias1 la_stage
Xstage2 midp midn outp outn vdd vss ibias2 la_stage

* wire loads
Cw_midp midp 0 {cw}
Cw_midn midn 0 {cw}
.ends la
