* Mean-current DAC, behavioural reference
.subckt meandac out code8 code7 code6 code5 code4 code3 code2 code1 code0 ibias vdd vss
Bsink out 0 i=1.06u*((v(code8)>0.35)*256+(v(code7)>0.35)*128+(v(code6)>0.35)*64+(v(code5)>0.35)*32+(v(code4)>0.35)*16+(v(code3)>0.35)*8+(v(code2)>0.35)*4+(v(code1)>0.35)*2+(v(code0)>0.35))
Rbias ibias 0 10k
.ends meandac
