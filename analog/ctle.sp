* Three-stage CTLE
.subckt ctle inp inn outp outn c3 c2 c1 c0 autozero vdd vss ibias1 ibias2 ibias3

* stagger the zeros, 0.11, 1.2 and about 5 GHz
Xstage1 inp inn stage1p stage1n c3 c2 c1 c0 vdd vss ibias1 ctle_stage rdeg=2.2k cdeg=650f
Xstage2 stage1p stage1n stage2p stage2n c3 c2 c1 c0 vdd vss ibias2 ctle_stage rdeg=4.4k cdeg=30f
Xstage3 stage2p stage2n outp outn c3 c2 c1 c0 vdd vss ibias3 ctle_stage rdeg=3.6k cdeg=5f

* short CTLE2's inputs while the offset DAC is zeroed
Xautozero stage1p stage1n autozero vdd vss autozero

* add the wire load
Cw_stage1p stage1p 0 {cw}
Cw_stage1n stage1n 0 {cw}
Cw_stage2p stage2p 0 {cw}
Cw_stage2n stage2n 0 {cw}
.ends ctle
