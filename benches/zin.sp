* nicbuf current-buffer differential input impedance to 300 MHz, high range, buffer loaded by the biquad
.include cells.inc
.include channel.inc

iin inn inp dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn)
ac dec 40 500k 300meg
let zin = v(inp) - v(inn)
wrdata zin.dat zin
.endc
.end
