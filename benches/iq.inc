* nicbuf_iq with its bench: supply, bias current, logic through kit cells, rf and lo sources, adc loads
.include ../circuits/nicbuf.sp
.include ../circuits/rf.sp
.include ../circuits/nicbuf_iq.sp

.param high=1
.param code=8
.param enable=1
.param enable_before=1
.param enable_at=1n
.param flo=2.6g
.param offset=3meg
.param arf=2m
.param tone=0

vsupply vdd 0 {vdd}
ibias vdd bias 10u

* logic pins, each driven by a kit buffer
ven en_level 0 pwl(0 {vdd*enable_before} {enable_at} {vdd*enable_before} {enable_at+0.1n} {vdd*enable})
xen en en_level vdd 0 sg13g2_buf_1
vrange range_level 0 {vdd*high}
xrange range range_level vdd 0 sg13g2_buf_1
vtrim3 trim3_level 0 {vdd*floor(code/8)}
xtrim3 trim3 trim3_level vdd 0 sg13g2_buf_1
vtrim2 trim2_level 0 {vdd*(floor(code/4)-2*floor(code/8))}
xtrim2 trim2 trim2_level vdd 0 sg13g2_buf_1
vtrim1 trim1_level 0 {vdd*(floor(code/2)-2*floor(code/4))}
xtrim1 trim1 trim1_level vdd 0 sg13g2_buf_1
vtrim0 trim0_level 0 {vdd*(code-2*floor(code/2))}
xtrim0 trim0 trim0_level vdd 0 sg13g2_buf_1

* rf from a 100 ohm differential source, arf peak open-circuit, and two blockers of tone each
vrfp rf_sourcep rf_blockp dc 0 sin(0 {arf/2} {flo+offset})
vrfn rf_sourcen rf_blockn dc 0 sin(0 {-arf/2} {flo+offset})
vblock1p rf_blockp rf_secondp dc 0 sin(0 {tone/2} {flo+61.5meg})
vblock1n rf_blockn rf_secondn dc 0 sin(0 {-tone/2} {flo+61.5meg})
vblock2p rf_secondp 0 dc 0 sin(0 {tone/2} {flo+120meg})
vblock2n rf_secondn 0 dc 0 sin(0 {-tone/2} {flo+120meg})
rrfp rf_sourcep rfp 50
rrfn rf_sourcen rfn 50

* lo at twice the carrier, 0.6 V peak to peak a side from 50 ohm
vlop lo_sourcep 0 dc 0 sin(0 0.3 {2*flo})
vlon lo_sourcen 0 dc 0 sin(0 -0.3 {2*flo})
rlop lo_sourcep lop 50
rlon lo_sourcen lon 50

xdut rfp rfn lop lon outip outin outqp outqn vdd 0 bias en range trim3 trim2 trim1 trim0 nicbuf_iq

* adc loads
cloadip outip 0 1p
cloadin outin 0 1p
cloadqp outqp 0 1p
cloadqn outqn 0 1p
