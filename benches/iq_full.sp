* nicbuf_iq whole front end on transistors, tone 3 MHz above the lo
.include iq_cells.inc
.include iq.inc

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(outip) v(outin) v(outqp) v(outqn)
tran 5p 0.45u 0.05u 5p
let vrf = v(rfp) - v(rfn)
let vi = v(outip) - v(outin)
let vq = v(outqp) - v(outqn)
wrdata iq_full.dat vrf vi vq
.endc
.end
