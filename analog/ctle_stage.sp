* CTLE stage
* rfilter and cfilter low-pass the inn input, which CTLE1 takes from the replica half, so that the replica's noise
* stops at about 30 MHz.
.subckt ctle_stage inp inn outp outn c3 c2 c1 c0 vdd vss ibias rdeg=2.2k cdeg=60f rfilter=0 cfilter=0 sliceweight=1 cfixed=0.015

* amplify
Npairp outn inp tailp vss nmos_lvt nfin=192 asej=1.709e-13 adej=1.709e-13 psej=1.043e-05 pdej=1.043e-05 $ Vgs 0.28 V at ss_cold, 160 uA, noise half the power of 96 fins
Npairn outp innfiltered tailn vss nmos_lvt nfin=192 asej=1.709e-13 adej=1.709e-13 psej=1.043e-05 pdej=1.043e-05 $ Vgs 0.28 V at ss_cold, 160 uA, noise half the power of 96 fins
Ntailp tailp tailgate vss vss nmos_lvt nfin=192 asej=1.709e-13 adej=1.709e-13 psej=1.043e-05 pdej=1.043e-05 $ weak inversion, saturated from 0.1 V
Ntailn tailn tailgate vss vss nmos_lvt nfin=192 asej=1.709e-13 adej=1.709e-13 psej=1.043e-05 pdej=1.043e-05 $ weak inversion, saturated from 0.1 V

* filter the inn input
Rfilter inn innfiltered {max(rfilter,1)*rfac} $ 1 ohm, a plain wire, when rfilter is 0
Cfilter innfiltered vss {cfilter*cfac+1e-18} $ 1 aF when cfilter is 0

* load the outputs
Rloadp vdd outp {1.4k*rfac} $ 200 uA at tt, half the noise power of 2.8 kohm
Rloadn vdd outn {1.4k*rfac} $ 200 uA at tt, half the noise power of 2.8 kohm
Rshuntp outp common {1.35k*rfac} $ sets the gain and bandwidth
Rshuntn common outn {1.35k*rfac} $ sets the gain and bandwidth
Ccommon common vss {400f*cfac} $ common-mode load falls to the shunt above 0.3 GHz

* sense the common mode
Rsensep outp sense {20k*rfac} $ light differential load
Rsensen sense outn {20k*rfac} $ light differential load

* degenerate at code 15
Rdegeneration tailp tailn {rdeg*rfac}
Cdegeneration tailp tailn {cfixed*cdeg*cfac} $ keeps code 0 above 0 dB

* switch the resistor slices, in for a zero bit
* A one bit takes a resistor slice out and puts a capacitor branch in, so both raise the peaking together.
* sliceweight scales the slices' conductance, so a stage can take the code with less DC gain step.
Rslice3p tailp slice3p {15*rdeg/16/sliceweight*rfac} $ 8/15 of 1/rdeg in all
Nslice3 slice3p code3bar slice3n vss nmos_lvt nfin=64 asej=5.696e-14 adej=5.696e-14 psej=3.522e-06 pdej=3.522e-06 $ Ron about 5 % of the slice
Rslice3n slice3n tailn {15*rdeg/16/sliceweight*rfac} $ 8/15 of 1/rdeg in all
Rslice2p tailp slice2p {15*rdeg/8/sliceweight*rfac} $ 4/15 of 1/rdeg in all
Nslice2 slice2p code2bar slice2n vss nmos_lvt nfin=32 asej=2.848e-14 adej=2.848e-14 psej=1.794e-06 pdej=1.794e-06 $ Ron about 5 % of the slice
Rslice2n slice2n tailn {15*rdeg/8/sliceweight*rfac} $ 4/15 of 1/rdeg in all
Rslice1p tailp slice1p {15*rdeg/4/sliceweight*rfac} $ 2/15 of 1/rdeg in all
Nslice1 slice1p code1bar slice1n vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-07 pdej=9.3e-07 $ Ron about 5 % of the slice
Rslice1n slice1n tailn {15*rdeg/4/sliceweight*rfac} $ 2/15 of 1/rdeg in all
Rslice0p tailp slice0p {15*rdeg/2/sliceweight*rfac} $ 1/15 of 1/rdeg in all
Nslice0 slice0p code0bar slice0n vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-07 pdej=4.98e-07 $ Ron about 5 % of the slice
Rslice0n slice0n tailn {15*rdeg/2/sliceweight*rfac} $ 1/15 of 1/rdeg in all

* switch the capacitor branches, in for a one bit
* Each bit is split into two branches facing opposite ways, so each source sees the same switch parasitics.
Ccap3p tailp cap3p {0.985*cdeg*8/30*cfac} $ half of 8/15 of cdeg
Ncap3p cap3p c3 tailn vss nmos_lvt nfin=48 asej=4.272e-14 adej=4.272e-14 psej=2.658e-06 pdej=2.658e-06 $ 180 fins in all, 35 ohm at code 15
Rbleed3p cap3p tailn {100k*rfac} $ holds the node when off
Ccap3n tailn cap3n {0.985*cdeg*8/30*cfac} $ half of 8/15 of cdeg
Ncap3n cap3n c3 tailp vss nmos_lvt nfin=48 asej=4.272e-14 adej=4.272e-14 psej=2.658e-06 pdej=2.658e-06 $ 180 fins in all, 35 ohm at code 15
Rbleed3n cap3n tailp {100k*rfac} $ holds the node when off
Ccap2p tailp cap2p {0.985*cdeg*4/30*cfac} $ half of 4/15 of cdeg
Ncap2p cap2p c2 tailn vss nmos_lvt nfin=24 asej=2.136e-14 adej=2.136e-14 psej=1.362e-06 pdej=1.362e-06 $ same Ron times C as bit 3
Rbleed2p cap2p tailn {100k*rfac} $ holds the node when off
Ccap2n tailn cap2n {0.985*cdeg*4/30*cfac} $ half of 4/15 of cdeg
Ncap2n cap2n c2 tailp vss nmos_lvt nfin=24 asej=2.136e-14 adej=2.136e-14 psej=1.362e-06 pdej=1.362e-06 $ same Ron times C as bit 3
Rbleed2n cap2n tailp {100k*rfac} $ holds the node when off
Ccap1p tailp cap1p {0.985*cdeg*2/30*cfac} $ half of 2/15 of cdeg
Ncap1p cap1p c1 tailn vss nmos_lvt nfin=12 asej=1.068e-14 adej=1.068e-14 psej=7.14e-07 pdej=7.14e-07 $ same Ron times C as bit 3
Rbleed1p cap1p tailn {100k*rfac} $ holds the node when off
Ccap1n tailn cap1n {0.985*cdeg*2/30*cfac} $ half of 2/15 of cdeg
Ncap1n cap1n c1 tailp vss nmos_lvt nfin=12 asej=1.068e-14 adej=1.068e-14 psej=7.14e-07 pdej=7.14e-07 $ same Ron times C as bit 3
Rbleed1n cap1n tailp {100k*rfac} $ holds the node when off
Ccap0p tailp cap0p {0.985*cdeg*1/30*cfac} $ half of 1/15 of cdeg
Ncap0p cap0p c0 tailn vss nmos_lvt nfin=6 asej=5.34e-15 adej=5.34e-15 psej=3.9e-07 pdej=3.9e-07 $ same Ron times C as bit 3
Rbleed0p cap0p tailn {100k*rfac} $ holds the node when off
Ccap0n tailn cap0n {0.985*cdeg*1/30*cfac} $ half of 1/15 of cdeg
Ncap0n cap0n c0 tailp vss nmos_lvt nfin=6 asej=5.34e-15 adej=5.34e-15 psej=3.9e-07 pdej=3.9e-07 $ same Ron times C as bit 3
Rbleed0n cap0n tailp {100k*rfac} $ holds the node when off

* invert the code for the resistor slices
Ninvdown3 code3bar c3 vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ static gate drive
Ninvup3 code3bar c3 vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ static gate drive
Ninvdown2 code2bar c2 vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ static gate drive
Ninvup2 code2bar c2 vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ static gate drive
Ninvdown1 code1bar c1 vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ static gate drive
Ninvup1 code1bar c1 vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ static gate drive
Ninvdown0 code0bar c0 vss vss nmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ static gate drive
Ninvup0 code0bar c0 vdd vdd pmos_lvt nfin=1 asej=8.9e-16 adej=8.9e-16 psej=1.2e-7 pdej=1.2e-7 $ static gate drive

* set the common-mode reference
Rreferencetop vdd reference {40k*rfac} $ 7 uA
Rreferencebottom reference vss {60k*rfac} $ 0.6 of vdd

* close the common-mode loop
* The loop drives the tails and holds the outputs at 0.6 of vdd, so the stage current scales as 1/rfac and gm
* times every resistor stays put across corners. ibias only biases the loop amplifier.
Nbias ibias ibias vss vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-7 pdej=9.3e-7 $ takes the 20 uA at 1.25 uA/fin
Namptail amptail ibias vss vss nmos_lvt nfin=16 asej=1.424e-14 adej=1.424e-14 psej=9.3e-7 pdej=9.3e-7 $ 20 uA, one to one
Nsense ampmirror sense amptail vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-7 pdej=4.98e-7 $ 10 uA, same density
Nreference tailgate reference amptail vss nmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-7 pdej=4.98e-7 $ 10 uA, same density
Nmirror ampmirror ampmirror vdd vdd pmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-7 pdej=4.98e-7 $ 10 uA
Nmirrorout tailgate ampmirror vdd vdd pmos_lvt nfin=8 asej=7.12e-15 adej=7.12e-15 psej=4.98e-7 pdej=4.98e-7 $ 10 uA
Ccompensation tailgate vss {100f*cfac} $ dominant pole of the loop

* add the wire load
Cw_innfiltered innfiltered 0 {cw}
Cw_tailp tailp 0 {cw}
Cw_tailn tailn 0 {cw}
Cw_common common 0 {cw}
Cw_sense sense 0 {cw}
Cw_reference reference 0 {cw}
Cw_tailgate tailgate 0 {cw}
Cw_amptail amptail 0 {cw}
Cw_ampmirror ampmirror 0 {cw}
Cw_slice3p slice3p 0 {cw}
Cw_slice3n slice3n 0 {cw}
Cw_slice2p slice2p 0 {cw}
Cw_slice2n slice2n 0 {cw}
Cw_slice1p slice1p 0 {cw}
Cw_slice1n slice1n 0 {cw}
Cw_slice0p slice0p 0 {cw}
Cw_slice0n slice0n 0 {cw}
Cw_cap3p cap3p 0 {cw}
Cw_cap3n cap3n 0 {cw}
Cw_cap2p cap2p 0 {cw}
Cw_cap2n cap2n 0 {cw}
Cw_cap1p cap1p 0 {cw}
Cw_cap1n cap1n 0 {cw}
Cw_cap0p cap0p 0 {cw}
Cw_cap0n cap0n 0 {cw}
Cw_code3bar code3bar 0 {cw}
Cw_code2bar code2bar 0 {cw}
Cw_code1bar code1bar 0 {cw}
Cw_code0bar code0bar 0 {cw}
.ends ctle_stage
