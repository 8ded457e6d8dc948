.subckt nicbuf_rf rfp rfn lop lon ip in qp qn ib_i ib_q ibias en vdd vss

xbias ibias en ib_i ib_q ib_gm ib_lo vdd vss nicbuf_iqbias
xgm rfp rfn rfgp rfgn ib_gm en vdd vss nicbuf_gm
xlo lop lon lo0 lo90 lo180 lo270 ib_lo en vdd vss nicbuf_lo
xmixer rfgp rfgn lo0 lo90 lo180 lo270 ip in qp qn vss nicbuf_mixer

.include wires/rf.sp
.ends nicbuf_rf
