* nicbuf transimpedance, high-pass corner and buffer loss, both ranges
.include cells.inc
.include channel.inc

iin inn inp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn)
ac dec 20 100 100meg
let zt = v(outp) - v(outn)
let zin = v(inp) - v(inn)
wrdata zt_high.dat zt zin
alterparam high=0
reset
save v(outp) v(outn) v(inp) v(inn)
ac dec 20 100 100meg
let zt = v(outp) - v(outn)
let zin = v(inp) - v(inn)
wrdata zt_low.dat zt zin
.endc
.end
