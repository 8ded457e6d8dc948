* nicbuf_lo driving the mixer's switch gates, started by en with the 5.2 GHz input running
.include ../circuits/lo.sp

.param enable_at=1n
.param input_at=0
.param input_amplitude=0.3

vsupply vdd 0 {vdd}
vlo vdd_lo 0 {vdd}
iref vdd iref 10u

* en through a kit buffer, stepped after the operating point
ven en_level 0 pwl(0 0 {enable_at} 0 {enable_at+0.1n} {vdd})
xen en en_level vdd 0 sg13g2_buf_1

* differential 5.2 ghz from 50 ohm a side
vlop sourcep 0 dc 0 sin(0 {input_amplitude} 5.2g {input_at})
vlon sourcen 0 dc 0 sin(0 {-input_amplitude} 5.2g {input_at})
rlop sourcep lop 50
rlon sourcen lon 50

xdut lop lon lo0 lo90 lo180 lo270 iref en vdd_lo 0 nicbuf_lo

* the mixer as load, its rf and baseband nodes held at the channels' input level
.include ../circuits/mixer.sp
vchannel x 0 0.4
xmixer x x lo0 lo90 lo180 lo270 x x x x 0 nicbuf_mixer

.control
set wr_singlescale
set wr_vecnames
save en lo0 lo90 lo180 lo270 vdd_lo i(vlo)
tran 1p 16n 0 2p
let supply = v(vdd_lo)
let current = -i(vlo)
wrdata lo.dat en lo0 lo90 lo180 lo270 supply current
.endc
.end
