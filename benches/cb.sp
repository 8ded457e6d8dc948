* nicbuf_cb alone: differential input impedance, loaded by the biquad's first integrator
.include ../circuits/cb.sp
.include ../circuits/ota1.sp

vsupply vdd 0 {vdd}
vref vcm 0 {2*vdd/3}
ven en 0 {vdd}

* bias currents that nicbuf_bias sinks from each block's pin
ibiascb ib_cb 0 20u
ibiasota1 ib_ota1 0 20u

* both loops closed as in the parent: drive to gate, servo to pbias
xdut inp inn vg1p vg1n gatep gaten gatep gaten pbias pbias ib_cb vcm en vdd 0 nicbuf_cb

* norton source of the gm stage
rsource inp inn 1k
csource inp inn 0.3p
iin inn inp dc 0 ac 1

* first integrator: ota1 with c1 at mid-code and r2 crossed, r3 from the second
* integrator's output at vdd/2 and rcm from vdd, r4 into the second virtual ground
xota1 vg1p vg1n v1p v1n cm1 cm1 ib_ota1 vcm vdd 0 nicbuf_ota1
xc1p vg1p v1n cap_cmim w=75.96u l=75.96u
xc1n vg1n v1p cap_cmim w=75.96u l=75.96u
xr2p v1n vg1p 0 rppd w=2.00u l=7.47u b=0
xr2n v1p vg1n 0 rppd w=2.00u l=7.47u b=0
vout2 v2 0 {vdd/2}
xr3p v2 vg1p 0 rppd w=2.00u l=7.53u b=0
xr3n v2 vg1n 0 rppd w=2.00u l=7.53u b=0
xrcmp vdd vg1p 0 rppd w=2.00u l=15.21u b=0
xrcmn vdd vg1n 0 rppd w=2.00u l=15.21u b=0
vvg2 vg2 0 {2*vdd/3}
xr4p v1p vg2 0 rppd w=2.00u l=15.21u b=0
xr4n v1n vg2 0 rppd w=2.00u l=15.21u b=0

.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn)
ac dec 40 500k 200meg
let zin = v(inp) - v(inn)
wrdata zin.dat zin
.endc
.end
