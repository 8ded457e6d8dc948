* nicbuf two-tone im3, 50 uA at 61.5 and 120 MHz, product at 3 MHz, both ranges
.include cells.inc
.include channel.inc

.param tone=50u
.option vntol=1e-7
iac inn inp dc 0 ac 1
itone1 inn inp dc 0 sin(0 {tone} 61.5meg)
itone2 inn inp dc 0 sin(0 {tone} 120meg)

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
ac lin 1 3meg 3meg
let zt = v(outp) - v(outn)
wrdata im3_high_ac.dat zt
tran 40p 1.2u 0 40p
let vout = v(outp) - v(outn)
wrdata im3_high.dat vout
alterparam high=0
reset
save v(outp) v(outn)
ac lin 1 3meg 3meg
let zt = v(outp) - v(outn)
wrdata im3_low_ac.dat zt
tran 40p 1.2u 0 40p
let vout = v(outp) - v(outn)
wrdata im3_low.dat vout
.endc
.end
