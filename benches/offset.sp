* nicbuf output offset with the offset loop on, untrimmed, from the operating point
.include cells.inc
.include channel.inc

.control
save v(outp) v(outn)
op
let vos_high_mv = (v(outp) - v(outn)) * 1000
print vos_high_mv
alterparam high=0
reset
save v(outp) v(outn)
op
let vos_low_mv = (v(outp) - v(outn)) * 1000
print vos_low_mv
.endc
.end
