* nicbuf_ota1 as the biquad's first integrator: loaded gain at 1 MHz and gain-bandwidth product
.include ../circuits/ota1.sp

vsupply vdd 0 {vdd}
ibias ib 0 20u
vref vcm 0 {2*vdd/3}

xdut vg1p vg1n v1p v1n cm1 cm1 ib vcm vdd 0 nicbuf_ota1

* c1 at mid-code and r2, crossed as in the channel
xc1p vg1p v1n cap_cmim w=75.96u l=75.96u
xc1n vg1n v1p cap_cmim w=75.96u l=75.96u
xr2p v1n vg1p 0 rppd w=2.00u l=7.47u b=0
xr2n v1p vg1n 0 rppd w=2.00u l=7.47u b=0

* r3 from the second integrator's output at vdd/2 and rcm from vdd hold vg1 at 2vdd/3
vout2 v2 0 {vdd/2}
xr3p v2 vg1p 0 rppd w=2.00u l=7.53u b=0
xr3n v2 vg1n 0 rppd w=2.00u l=7.53u b=0
xrcmp vdd vg1p 0 rppd w=2.00u l=15.21u b=0
xrcmn vdd vg1n 0 rppd w=2.00u l=15.21u b=0

* r4 into the second amplifier's virtual ground, which a source at 2vdd/3 stands for
vvg2 vg2 0 {2*vdd/3}
xr4p v1p vg2 0 rppd w=2.00u l=15.21u b=0
xr4n v1n vg2 0 rppd w=2.00u l=15.21u b=0

iin vg1n vg1p dc 0 ac 1

.control
save v(v1p) v(v1n) v(vg1p) v(vg1n)
ac dec 50 100k 1g
let gain_db = db((v(v1p) - v(v1n)) / (v(vg1p) - v(vg1n)))
let gain_1mhz_db = -999
meas ac gain_1mhz_db find gain_db at=1e6
if gain_1mhz_db > -999
  print gain_1mhz_db
else
  echo "error: no loaded gain at 1 MHz"
end

* the loaded gain falls at 20 dB a decade around 10 MHz, so the product there is the amplifier's bandwidth
let gain_10mhz_db = -999
meas ac gain_10mhz_db find gain_db at=10e6
if gain_10mhz_db > -999
  let gbw_mhz = 10 * 10 ^ (gain_10mhz_db / 20)
  print gbw_mhz
else
  echo "error: no loaded gain at 10 MHz"
end
.endc
.end
