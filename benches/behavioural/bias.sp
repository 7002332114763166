* Bias, behavioural reference
.subckt bias iref vb1 vb2 ibctle1 ibctle2 ibctle3 ibla1 ibla2 ibdac iboffset vdd vss
Rref iref 0 10k
Vb1 vb1 0 0.2
Vb2 vb2 0 0.5
Ictle1 vdd ibctle1 20u
Ictle2 vdd ibctle2 20u
Ictle3 vdd ibctle3 20u
Ila1 vdd ibla1 20u
Ila2 vdd ibla2 20u
Idac vdd ibdac 20u
Ioffset vdd iboffset 20u
.ends bias
