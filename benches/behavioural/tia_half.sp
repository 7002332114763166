* TIA half, behavioural reference
.subckt tia_half in out vb1 vb2 vdd vss creplica=0
Vvirtual virtual 0 0.35
Vsense virtual sense 0
Rin sense in 20
Creplica in 0 {creplica*cfac}
Btransimpedance raw 0 v=0.38+290*i(Vsense)
Rpole raw out 100
Cpole out 0 199f
Rvb1 vb1 0 1meg
Rvb2 vb2 0 1meg
.ends tia_half
