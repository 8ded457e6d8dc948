.subckt nicbuf_iqbias ibias en ib_i ib_q ib_gm ib_lo vdd vss

* enable
xmenablep enb en vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inverter
xmenablen enb en vss vss sg13_lv_nmos w=0.500u l=0.130u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverter

* cascoded nmos master, as in nicbuf_bias
xmrefc ibias ibias source vss sg13_lv_nmos w=5.960u l=0.500u ng=4 ad=1.132p as=1.579p pd=7.48u ps=11.06u ; 4 x 2 ua at gm/id 20
xmref source gate vss vss sg13_lv_nmos w=7.600u l=1.000u ng=4 ad=1.444p as=2.014p pd=9.12u ps=13.52u ; 4 x 2 ua at gm/id 18
xmrefd gate gate vss vss sg13_lv_nmos w=1.900u l=1.000u ng=1 ad=0.646p as=0.646p pd=4.48u ps=4.48u ; one mref finger
xrcas ibias gate vss rppd w=1.00u l=135.21u b=3 ; 140 kohm
xmdis ibias enb vss vss sg13_lv_nmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; takes the bench current while en is low

* pmos master
* the whole 10 ua crosses rpcas, so the cascode gate sits 0.25 v below the mirror gate and
* mpref keeps about 0.2 v across it
xmcsink pcas ibias sink_tail vss sg13_lv_nmos w=7.450u l=0.500u ng=5 ad=1.639p as=1.639p pd=11.14u ps=11.14u ; 5 mrefc fingers
xmsink sink_tail gate vss vss sg13_lv_nmos w=9.500u l=1.000u ng=5 ad=2.09p as=2.09p pd=13.6u ps=13.6u ; 5 mref fingers, 10 ua
xrpcas pgate pcas vss rppd w=0.50u l=11.69u b=3 ; 25 kohm
xmprefc pgate pcas psource vdd sg13_lv_pmos w=11.000u l=0.500u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u ; 10 ua at gm/id 15
xmpref psource pgate vdd vdd sg13_lv_pmos w=11.720u l=1.000u ng=4 ad=2.227p as=3.106p pd=13.24u ps=19.7u ; 10 ua at gm/id 12
xmpoff pgate en vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds every pmos off while en is low
xmpcasoff pcas en vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; switch

* outputs, cascoded copies of the pmos master
xmi tail_i pgate vdd vdd sg13_lv_pmos w=11.720u l=1.000u ng=4 ad=2.227p as=3.106p pd=13.24u ps=19.7u ; copy of mpref
xmci ib_i pcas tail_i vdd sg13_lv_pmos w=11.000u l=0.500u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u ; copy of mprefc
xmq tail_q pgate vdd vdd sg13_lv_pmos w=11.720u l=1.000u ng=4 ad=2.227p as=3.106p pd=13.24u ps=19.7u ; copy of mpref
xmcq ib_q pcas tail_q vdd sg13_lv_pmos w=11.000u l=0.500u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u ; copy of mprefc
xmgm tail_gm pgate vdd vdd sg13_lv_pmos w=11.720u l=1.000u ng=4 ad=2.227p as=3.106p pd=13.24u ps=19.7u ; copy of mpref
xmcgm ib_gm pcas tail_gm vdd sg13_lv_pmos w=11.000u l=0.500u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u ; copy of mprefc
xmlo tail_lo pgate vdd vdd sg13_lv_pmos w=11.720u l=1.000u ng=4 ad=2.227p as=3.106p pd=13.24u ps=19.7u ; copy of mpref
xmclo ib_lo pcas tail_lo vdd sg13_lv_pmos w=11.000u l=0.500u ng=4 ad=2.09p as=2.915p pd=12.52u ps=18.62u ; copy of mprefc
.ends nicbuf_iqbias
