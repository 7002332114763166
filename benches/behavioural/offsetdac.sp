* Offset DAC, behavioural reference
* A signed code moves 0.38 uA a step from outn to outp, about 1 mV a step across the CTLE's 1.3 kohm outputs.
.subckt offsetdac outp outn code7 code6 code5 code4 code3 code2 code1 code0 ibias vdd vss
Bdac outn outp i=0.38u*(-(v(code7)>0.35)*128+(v(code6)>0.35)*64+(v(code5)>0.35)*32+(v(code4)>0.35)*16+(v(code3)>0.35)*8+(v(code2)>0.35)*4+(v(code1)>0.35)*2+(v(code0)>0.35))
Rbias ibias 0 10k
.ends offsetdac
