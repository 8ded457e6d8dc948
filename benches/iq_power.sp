* nicbuf_iq supply power with the lo running, both ranges
.include iq_cells.inc
.include iq.inc

.control
save i(vsupply) v(vdd)
tran 5p 14.5n 0 5p
let supply_mw = -i(vsupply) * v(vdd) * 1000
meas tran p_high_mw avg supply_mw from=10n to=13.846n
let p_mw = p_high_mw
print p_mw
alterparam high=0
reset
save i(vsupply) v(vdd)
tran 5p 14.5n 0 5p
let supply_mw = -i(vsupply) * v(vdd) * 1000
meas tran p_low_mw avg supply_mw from=10n to=13.846n
let p_mw = p_low_mw
print p_mw
.endc
.end
