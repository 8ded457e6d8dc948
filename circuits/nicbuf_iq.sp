.subckt nicbuf_iq rfp rfn lop lon outip outin outqp outqn vdd vss ibias en range trim3 trim2 trim1 trim0

* gm stage, lo generator, mixer and their bias
xrf rfp rfn lop lon ip in qp qn ib_i ib_q ibias en vdd vss nicbuf_rf

* i and q channels
xi ip in outip outin vdd vss ib_i en range trim3 trim2 trim1 trim0 nicbuf
xq qp qn outqp outqn vdd vss ib_q en range trim3 trim2 trim1 trim0 nicbuf

.ends nicbuf_iq
