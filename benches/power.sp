* nicbuf supply power, settled after enable, both ranges
.include cells.inc
.include channel.inc

.control
save i(vsupply) v(vdd)
tran 2n 2u
let supply_mw = -i(vsupply) * v(vdd) * 1000
meas tran p_high_mw avg supply_mw from=1u to=2u
let p_mw = p_high_mw
print p_mw
alterparam high=0
reset
save i(vsupply) v(vdd)
tran 2n 2u
let supply_mw = -i(vsupply) * v(vdd) * 1000
meas tran p_low_mw avg supply_mw from=1u to=2u
let p_mw = p_low_mw
print p_mw
.endc
.end
