.subckt nicbuf_bias ibias en enb ib_cb ib_ota1 ib_ota2 ib_dcoc vcm1 vcm2 vdd vss

* cascoded master
* mrefd takes a fifth of ibias through rcas, and that drop puts mref's drain about 0.1 v above
* its vdsat. the cascode is diode-connected, so its headroom no longer comes out of mref's vgs,
* which fell short at fast
xmrefc ibias ibias source vss sg13_lv_nmos w=5.960u l=0.500u ng=4 ad=1.132p as=1.579p pd=7.48u ps=11.06u ; 4 x 2 ua at gm/id 20
xmref source gate vss vss sg13_lv_nmos w=7.600u l=1.000u ng=4 ad=1.444p as=2.014p pd=9.12u ps=13.52u ; 4 x 2 ua at gm/id 18
xmrefd gate gate vss vss sg13_lv_nmos w=1.900u l=1.000u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u ; one mref finger
xrcas ibias gate vss rppd w=1.00u l=135.21u b=3 ; 140 kohm

* power-down
* with en low the bench current flows through mdis, so ibias stays near 20 mv and every output is off
xmdis ibias enb vss vss sg13_lv_nmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 mv at 10 ua

* cb output
xmccb ib_cb ibias tail_cb vss sg13_lv_nmos w=14.900u l=0.500u ng=10 ad=2.831p as=3.278p pd=18.7u ps=22.28u ; 10 mrefc fingers
xmcb tail_cb gate vss vss sg13_lv_nmos w=19.000u l=1.000u ng=10 ad=3.61p as=4.18p pd=22.8u ps=27.2u ; 10 mref fingers, 20 ua

* ota1 output
xmcota1 ib_ota1 ibias tail_ota1 vss sg13_lv_nmos w=14.900u l=0.500u ng=10 ad=2.831p as=3.278p pd=18.7u ps=22.28u ; 10 mrefc fingers
xmota1 tail_ota1 gate vss vss sg13_lv_nmos w=19.000u l=1.000u ng=10 ad=3.61p as=4.18p pd=22.8u ps=27.2u ; 10 mref fingers, 20 ua

* ota2 output
xmcota2 ib_ota2 ibias tail_ota2 vss sg13_lv_nmos w=14.900u l=0.500u ng=10 ad=2.831p as=3.278p pd=18.7u ps=22.28u ; 10 mrefc fingers
xmota2 tail_ota2 gate vss vss sg13_lv_nmos w=19.000u l=1.000u ng=10 ad=3.61p as=4.18p pd=22.8u ps=27.2u ; 10 mref fingers, 20 ua

* dcoc output
xmcdcoc ib_dcoc ibias tail_dcoc vss sg13_lv_nmos w=14.900u l=0.500u ng=10 ad=2.831p as=3.278p pd=18.7u ps=22.28u ; 10 mrefc fingers
xmdcoc tail_dcoc gate vss vss sg13_lv_nmos w=19.000u l=1.000u ng=10 ad=3.61p as=4.18p pd=22.8u ps=27.2u ; 10 mref fingers, 20 ua

* common-mode references
xmdivsw top enb vdd vdd sg13_lv_pmos w=10.000u l=0.130u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u ; under 0.1 % of the divider
xrdiv1 top upper vss rppd w=1.00u l=193.79u b=0 ; 50 kohm unit, 4 ua in six
xrdiv2 upper vcm1 vss rppd w=1.00u l=193.79u b=0 ; unit
xrdiv3 vcm1 vcm2 vss rppd w=1.00u l=193.79u b=0 ; unit
xrdiv4 vcm2 lower vss rppd w=1.00u l=193.79u b=0 ; unit
xrdiv5 lower bottom vss rppd w=1.00u l=193.79u b=0 ; unit
xrdiv6 bottom vss vss rppd w=1.00u l=193.79u b=0 ; unit
xcvcm1 vcm1 vss cap_cmim w=57.68u l=57.68u ; 5 pf, 0.4 mhz with the divider
xcvcm2 vcm2 vss cap_cmim w=57.68u l=57.68u ; 5 pf
.ends nicbuf_bias
