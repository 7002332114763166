* Receiver lane
* Even bits (E) are sampled on CK rising and retimed on CKB, odd bits (O) on CK falling, so both paths change after
* CK falls. d16 holds one 1 GHz word in age order: d0 is the oldest E bit, d1 the O bit after it, and so on.
* The supplies come first because ngspice 45 reads a port past the hundredth as a parameter when one of that name
* exists, and every corner header defines vdd.
.subckt rx_lane vdd vss pad clkinp clkinn iref rst c3 c2 c1 c0 code8 code7 code6 code5 code4 code3 code2 code1 code0 trime7 trime6 trime5 trime4 trime3 trime2 trime1 trime0 trimo7 trimo6 trimo5 trimo4 trimo3 trimo2 trimo1 trimo0
+ offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 autozero
+ dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dly10 dly11 dly12 dly13 dly14 dly15 dly16 dly17 dly18 dly19 dly20 dly21 dly22 dly23 dly24 dly25 dly26 dly27 dly28 dly29 dly30 dly31 dly32 dly33 dly34 dly35 dly36 dly37 dly38 dly39 dly40 dly41 dly42 dly43 dly44 dly45 dly46 dly47 dly48 dly49 dly50 dly51 dly52 dly53 dly54 dly55 dly56 dly57 dly58 dly59 dly60 dly61 dly62 dly63
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 clk1g clk500

* bias
Xbias iref vb1 vb2 ibctle1 ibctle2 ibctle3 ibla1 ibla2 ibdac iboffset vdd vss bias

* front end
Xtiaa pad tiaa vb1 vb2 vdd vss tia_half
Xtiab replica tiab vb1 vb2 vdd vss tia_half creplica=630f
Xmeandac replica code8 code7 code6 code5 code4 code3 code2 code1 code0 ibdac vdd vss meandac

* equaliser and limiter
Xctle tiaa tiab ctlep ctlen c3 c2 c1 c0 autozero vdd vss ibctle1 ibctle2 ibctle3 ctle
Xla ctlep ctlen slicep slicen offset7 offset6 offset5 offset4 offset3 offset2 offset1 offset0 vdd vss ibla1 ibla2 iboffset la

* clock path
Xclkbuf clkinp clkinn ckbufp ckbufn vdd vss clkbuf
Xdelayline ckbufp ckbufn ck ckb dly1 dly2 dly3 dly4 dly5 dly6 dly7 dly8 dly9 dly10 dly11 dly12 dly13 dly14 dly15 dly16 dly17 dly18 dly19 dly20 dly21 dly22 dly23 dly24 dly25 dly26 dly27 dly28 dly29 dly30 dly31 dly32 dly33 dly34 dly35 dly36 dly37 dly38 dly39 dly40 dly41 dly42 dly43 dly44 dly45 dly46 dly47 dly48 dly49 dly50 dly51 dly52 dly53 dly54 dly55 dly56 dly57 dly58 dly59 dly60 dly61 dly62 dly63 vdd vss delayline

* slicers and retime
Xslicere slicep slicen ck qe qeb trime7 trime6 trime5 trime4 trime3 trime2 trime1 trime0 vdd vss slicer
Xslicero slicep slicen ckb qo qob trimo7 trimo6 trimo5 trimo4 trimo3 trimo2 trimo1 trimo0 vdd vss slicer
Xretime qe ckb qer vdd vss tspc_dff

* dividers, each on the edge that sits mid-bit for the next tree level
Xdivide4 ck rst clk4 clk4b vdd vss tspc_div2
Xdivide2 clk4b rst clk2 clk2b vdd vss tspc_div2
Xdivide1 clk2b rst clk1g clk1b vdd vss tspc_div2
Xdivide500 clk1b rst clk500 clk500b vdd vss tspc_div2

* trees
Xtreeeven qer clk4 clk2 clk1g d14 d12 d10 d8 d6 d4 d2 d0 vdd vss demux8
Xtreeodd qo clk4 clk2 clk1g d15 d13 d11 d9 d7 d5 d3 d1 vdd vss demux8

* wire loads
Cw_tiaa tiaa 0 {cw}
Cw_tiab tiab 0 {cw}
Cw_replica replica 0 {cw}
Cw_ctlep ctlep 0 {cw}
Cw_ctlen ctlen 0 {cw}
Cw_slicep slicep 0 {cw}
Cw_slicen slicen 0 {cw}
Cw_ckbufp ckbufp 0 {cw}
Cw_ckbufn ckbufn 0 {cw}
Cw_ck ck 0 {cw}
Cw_ckb ckb 0 {cw}
Cw_qe qe 0 {cw}
Cw_qeb qeb 0 {cw}
Cw_qer qer 0 {cw}
Cw_qo qo 0 {cw}
Cw_qob qob 0 {cw}
Cw_clk4 clk4 0 {cw}
Cw_clk4b clk4b 0 {cw}
Cw_clk2 clk2 0 {cw}
Cw_clk2b clk2b 0 {cw}
Cw_clk1b clk1b 0 {cw}
Cw_clk500b clk500b 0 {cw}
Cw_vb1 vb1 0 {cw}
Cw_vb2 vb2 0 {cw}
Cw_ibctle1 ibctle1 0 {cw}
Cw_ibctle2 ibctle2 0 {cw}
Cw_ibctle3 ibctle3 0 {cw}
Cw_ibla1 ibla1 0 {cw}
Cw_ibla2 ibla2 0 {cw}
Cw_ibdac ibdac 0 {cw}
Cw_iboffset iboffset 0 {cw}
.ends rx_lane
