* Three-stage CTLE
* All three stages take the one shared code. CTLE3's slices carry a quarter of the conductance and its zero sits
* near 30 GHz at code 15, with 0.9 kohm of degeneration at code 0 as a flat stage, so it tunes the band's top by
* about 2 dB: with full slices and a zero in the band it over-peaked the fast corners.
.subckt ctle inp inn outp outn c3 c2 c1 c0 autozero vdd vss ibias1 ibias2 ibias3

* stagger the zeros, about 0.05, 0.6 and 30 GHz at code 15 and tt; the fixed capacitors stay at 30 and 1.35 fF,
* which hold code 0's peaking under 3 dB at ss
Xstage1 inp inn stage1p stage1n c3 c2 c1 c0 vdd vss ibias1 ctle_stage rdeg=1.1k cdeg=2.6p cfixed=0.0115 rfilter=5k cfilter=1p
Xstage2 stage1p stage1n stage2p stage2n c3 c2 c1 c0 vdd vss ibias2 ctle_stage rdeg=2.2k cdeg=117f cfixed=0.0115
Xstage3 stage2p stage2n outp outn c3 c2 c1 c0 vdd vss ibias3 ctle_stage rdeg=1.12k cdeg=4.7f sliceweight=0.25

* short CTLE2's inputs while the offset DAC is zeroed
Xautozero stage1p stage1n autozero vdd vss autozero

* add the wire load
Cw_stage1p stage1p 0 {cw}
Cw_stage1n stage1n 0 {cw}
Cw_stage2p stage2p 0 {cw}
Cw_stage2n stage2n 0 {cw}
.ends ctle
