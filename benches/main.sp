* nicbuf whole channel on transistors, 10 uA at 1 MHz, high range, transient
.include cells.inc
.include channel.inc

iin inn inp dc 0 sin(0 10u 1meg)

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 1n 6u
let vout = v(outp) - v(outn)
wrdata main.dat vout
.endc
.end
