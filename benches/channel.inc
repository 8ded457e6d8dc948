* nicbuf with its bench: supply, bias current, logic through kit cells, norton source and adc load
.include ../circuits/nicbuf.sp

.param high=1
.param code=8
.param enable=1
.param enable_before=1
.param enable_at=1u

vsupply vdd 0 {vdd}
ibias vdd bias 10u

* logic pins, each driven by a kit buffer
ven en_level 0 dc {vdd*enable} pwl(0 {vdd*enable_before} {enable_at} {vdd*enable_before} {enable_at+0.2n} {vdd*enable})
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

xdut inp inn outp outn vdd 0 bias en range trim3 trim2 trim1 trim0 nicbuf

* norton source of the gm stage: 1 kOhm, noiseless so that noise excludes it, and 0.3 pF
rsource inp inn 1k noisy=0
csource inp inn 0.3p

* adc load
cloadp outp 0 1p
cloadn outn 0 1p
