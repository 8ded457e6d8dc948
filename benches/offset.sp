* nicbuf output offset with the offset loop on, untrimmed, from the operating point
.include cells.inc
.include channel.inc

.control
op
let vos_high_mv = (v(outp) - v(outn)) * 1000
print vos_high_mv
let dcoc_int_high_mv = (v(xdut.xdcoc.intp) - v(xdut.xdcoc.intn)) * 1000
print dcoc_int_high_mv
let dcoc_use_high_pct = 50 * (@n.xdut.xdcoc.xmgp.nsg13_lv_nmos[ids] - @n.xdut.xdcoc.xmgn.nsg13_lv_nmos[ids]) / (@n.xdut.xdcoc.xmgtp.nsg13_lv_nmos[ids] + @n.xdut.xdcoc.xmgtlp.nsg13_lv_nmos[ids])
print dcoc_use_high_pct
alterparam high=0
reset
op
let vos_low_mv = (v(outp) - v(outn)) * 1000
print vos_low_mv
let dcoc_int_low_mv = (v(xdut.xdcoc.intp) - v(xdut.xdcoc.intn)) * 1000
print dcoc_int_low_mv
let dcoc_use_low_pct = 50 * (@n.xdut.xdcoc.xmgp.nsg13_lv_nmos[ids] - @n.xdut.xdcoc.xmgn.nsg13_lv_nmos[ids]) / (@n.xdut.xdcoc.xmgtp.nsg13_lv_nmos[ids] + @n.xdut.xdcoc.xmgtlp.nsg13_lv_nmos[ids])
print dcoc_use_low_pct
.endc
.end
