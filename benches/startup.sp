* nicbuf start-up from enable, supply up and every node at 0 V, both ranges
.include cells.inc
.include channel.inc

.param enable_before=0
.param enable_at=1u

* a print step of 1 ns keeps the first time step short. with 10 ns the run from every node at 0 v
* stopped at its first time point at fast, with the time step too small at the bias pin.
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(inp) v(inn) v(xdut.xcb.shift_p) v(xdut.xcb.shift_n)
tran 1n 150u 0 50n uic
let outp = v(outp)
let outn = v(outn)
let shiftp = v(xdut.xcb.shift_p) - v(inp)
let shiftn = v(xdut.xcb.shift_n) - v(inn)
wrdata startup_high.dat outp outn shiftp shiftn
alterparam high=0
reset
save v(outp) v(outn) v(inp) v(inn) v(xdut.xcb.shift_p) v(xdut.xcb.shift_n)
tran 1n 150u 0 50n uic
let outp = v(outp)
let outn = v(outn)
let shiftp = v(xdut.xcb.shift_p) - v(inp)
let shiftn = v(xdut.xcb.shift_n) - v(inn)
wrdata startup_low.dat outp outn shiftp shiftn
.endc
.end
