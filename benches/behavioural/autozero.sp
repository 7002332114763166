* Autozero switch, behavioural reference
.subckt autozero inp inn enable vdd vss
.model short sw vt=0.35 vh=0 ron=400 roff=1e12
Sshort inp inn enable 0 short
.ends autozero
