* Clock buffer, behavioural reference
.subckt clkbuf ckinp ckinn ckp ckn vdd vss
Rterminationp ckinp 0 100k
Rterminationn ckinn 0 100k
Bp rawp 0 v=vdd/(1+exp(-(v(ckinp)-v(ckinn))/0.02))
Bn rawn 0 v=vdd/(1+exp((v(ckinp)-v(ckinn))/0.02))
Rp rawp ckp 100
Cp ckp 0 20f
Rn rawn ckn 100
Cn ckn 0 20f
.ends clkbuf
