* nicbuf_iq whole front end on transistors, blockers at the lo plus 61.5 and 120 MHz, a small tone at 4.5 MHz
.include iq_cells.inc
.include iq.inc

* -20 dBm a blocker at the pins of an input that does not load the source, and a tone 30 dB lower
.param tone=44.72m
.param offset=4.5meg
.param arf=1.414m

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(outip) v(outin)
tran 5p 0.87u 0.15u 5p
let vrf = v(rfp) - v(rfn)
let vi = v(outip) - v(outin)
wrdata iip3_full.dat vrf vi
.endc
.end
