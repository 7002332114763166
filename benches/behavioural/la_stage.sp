* LA stage, behavioural reference
.subckt la_stage inp inn outp outn vdd vss ibias
Blimit limited 0 v=0.16*tanh(3.5*(v(inp)-v(inn))/0.16)
Rout limited filtered 1k
Cout filtered 0 8f
Bp outp 0 v=0.45+v(filtered)/2
Bn outn 0 v=0.45-v(filtered)/2
Rbias ibias 0 10k
.ends la_stage
