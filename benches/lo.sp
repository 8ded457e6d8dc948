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

* two mixer switch gates and 20 ff of wire on each phase
vchannel x 0 0.35
xs0a x lo0 x 0 sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xs0b x lo0 x 0 sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
cwire0 lo0 0 20f
xs90a x lo90 x 0 sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xs90b x lo90 x 0 sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
cwire90 lo90 0 20f
xs180a x lo180 x 0 sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xs180b x lo180 x 0 sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
cwire180 lo180 0 20f
xs270a x lo270 x 0 sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xs270b x lo270 x 0 sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
cwire270 lo270 0 20f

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
