* Delay line, behavioural reference
* An ideal line of 250 ps and an RC stage whose resistance grows with the thermometer count give about 290 ps plus
* 1.5 ps a line, near the transistor line at tt.
.subckt delayline inp inn outp outn dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dly10 dly11 dly12 dly13 dly14 dly15 dly16 dly17 dly18 dly19 dly20 dly21 dly22 dly23 dly24 dly25 dly26 dly27 dly28 dly29 dly30 dly31 dly32 dly33 dly34 dly35 dly36 dly37 dly38 dly39 dly40 dly41 dly42 dly43 dly44 dly45 dly46 dly47 dly48 dly49 dly50 dly51 dly52 dly53 dly54 dly55 dly56 dly57 dly58 dly59 dly60 dly61 dly62 dly63 vdd vss
Bcount count 0 v=(v(dly1)>0.35)+(v(dly2)>0.35)+(v(dly3)>0.35)+(v(dly4)>0.35)+(v(dly5)>0.35)+(v(dly6)>0.35)+(v(dly7)>0.35)+(v(dly8)>0.35)+(v(dly9)>0.35)+(v(dly10)>0.35)+(v(dly11)>0.35)+(v(dly12)>0.35)+(v(dly13)>0.35)+(v(dly14)>0.35)+(v(dly15)>0.35)+(v(dly16)>0.35)+(v(dly17)>0.35)+(v(dly18)>0.35)+(v(dly19)>0.35)+(v(dly20)>0.35)+(v(dly21)>0.35)+(v(dly22)>0.35)+(v(dly23)>0.35)+(v(dly24)>0.35)+(v(dly25)>0.35)+(v(dly26)>0.35)+(v(dly27)>0.35)+(v(dly28)>0.35)+(v(dly29)>0.35)+(v(dly30)>0.35)+(v(dly31)>0.35)+(v(dly32)>0.35)+(v(dly33)>0.35)+(v(dly34)>0.35)+(v(dly35)>0.35)+(v(dly36)>0.35)+(v(dly37)>0.35)+(v(dly38)>0.35)+(v(dly39)>0.35)+(v(dly40)>0.35)+(v(dly41)>0.35)+(v(dly42)>0.35)+(v(dly43)>0.35)+(v(dly44)>0.35)+(v(dly45)>0.35)+(v(dly46)>0.35)+(v(dly47)>0.35)+(v(dly48)>0.35)+(v(dly49)>0.35)+(v(dly50)>0.35)+(v(dly51)>0.35)+(v(dly52)>0.35)+(v(dly53)>0.35)+(v(dly54)>0.35)+(v(dly55)>0.35)+(v(dly56)>0.35)+(v(dly57)>0.35)+(v(dly58)>0.35)+(v(dly59)>0.35)+(v(dly60)>0.35)+(v(dly61)>0.35)+(v(dly62)>0.35)+(v(dly63)>0.35)
Bdrivep drivep 0 v=2*v(inp)
Rsourcep drivep linep 50
Tlinep linep 0 latep 0 z0=50 td=250p
Rterminationp latep 0 50
Rchargep latep slowp 57.7k
Bslowerp slowp latep i=(v(latep)-v(slowp))*(1/57.7k-1/(57.7k+2.16k*v(count)))
Cslowp slowp 0 1f
Bdriven driven 0 v=2*v(inn)
Rsourcen driven linen 50
Tlinen linen 0 laten 0 z0=50 td=250p
Rterminationn laten 0 50
Rchargen laten slown 57.7k
Bslowern slown laten i=(v(laten)-v(slown))*(1/57.7k-1/(57.7k+2.16k*v(count)))
Cslown slown 0 1f
Bp outp 0 v=vdd/(1+exp(-(v(slowp)-v(slown))/0.01))
Bn outn 0 v=vdd/(1+exp((v(slowp)-v(slown))/0.01))
.ends delayline
