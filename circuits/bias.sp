.subckt nicbuf_bias ibias en enb ib_cb ib_ota1 ib_ota2 ib_dcoc vcm1 vcm2 vdd vss
.include wires/bias.sp

* cascoded master
xrcas ibias gate vss rppd w=1.00u l=96.76u b=0 ; 25 kohm, cascode gate 0.25 v above the master gate
xmrefc gate ibias source vss sg13_lv_nmos w=5.200u l=0.500u ng=2 ad=0.988p as=1.768p pd=5.96u ps=11.76u ; gm/id 18, low vgs
xmref source gate vss vss sg13_lv_nmos w=8.560u l=2.000u ng=2 ad=1.626p as=2.91p pd=9.32u ps=18.48u ; 10 ua at gm/id 14, 2 um long

* power-down
* with en low the bench current still flows, through rcas and mdis, so ibias stays near 0.25 v
xmdis gate enb vss vss sg13_lv_nmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 20 mv at 10 ua

* cb output
xmccb ib_cb ibias tail_cb vss sg13_lv_nmos w=10.400u l=0.500u ng=4 ad=1.976p as=2.756p pd=11.92u ps=17.72u ; 2 x mrefc
xmcb tail_cb gate vss vss sg13_lv_nmos w=17.120u l=2.000u ng=4 ad=3.253p as=4.537p pd=18.64u ps=27.8u ; 2 x mref, 20 ua

* ota1 output
xmcota1 ib_ota1 ibias tail_ota1 vss sg13_lv_nmos w=10.400u l=0.500u ng=4 ad=1.976p as=2.756p pd=11.92u ps=17.72u ; 2 x mrefc
xmota1 tail_ota1 gate vss vss sg13_lv_nmos w=17.120u l=2.000u ng=4 ad=3.253p as=4.537p pd=18.64u ps=27.8u ; 2 x mref, 20 ua

* ota2 output
xmcota2 ib_ota2 ibias tail_ota2 vss sg13_lv_nmos w=10.400u l=0.500u ng=4 ad=1.976p as=2.756p pd=11.92u ps=17.72u ; 2 x mrefc
xmota2 tail_ota2 gate vss vss sg13_lv_nmos w=17.120u l=2.000u ng=4 ad=3.253p as=4.537p pd=18.64u ps=27.8u ; 2 x mref, 20 ua

* dcoc output
xmcdcoc ib_dcoc ibias tail_dcoc vss sg13_lv_nmos w=10.400u l=0.500u ng=4 ad=1.976p as=2.756p pd=11.92u ps=17.72u ; 2 x mrefc
xmdcoc tail_dcoc gate vss vss sg13_lv_nmos w=17.120u l=2.000u ng=4 ad=3.253p as=4.537p pd=18.64u ps=27.8u ; 2 x mref, 20 ua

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
