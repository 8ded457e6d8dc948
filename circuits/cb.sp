.subckt nicbuf_cb inp inn outp outn drivep driven gatep gaten ib vdd vss
.include wires/cb.sp

* the buffer loop is closed in the parent, drive to gate, so that the stability bench can open it

* bias
xmdiode ib ib vdd vdd sg13_lv_pmos w=9.820u l=2.000u ng=2 ad=1.866p as=3.339p pd=10.58u ps=21u ; 20 ua, 2 um long for low flicker
xmfeed nbias ib vdd vdd sg13_lv_pmos w=9.820u l=2.000u ng=2 ad=1.866p as=3.339p pd=10.58u ps=21u ; copy of mdiode
xmndiode nbias nbias vss vss sg13_lv_nmos w=8.100u l=4.000u ng=2 ad=1.539p as=2.754p pd=8.86u ps=17.56u ; 20 ua, 4 um long for low flicker

* shift replica
* the shift current is (vdd - vsg)/rreplica over four, so x follows vdd and the pmos
* threshold and stays inside its headroom window at every corner
xmreplica replica replica vdd vdd sg13_lv_pmos w=2.400u l=4.000u ng=4 ad=0.456p as=0.636p pd=3.92u ps=5.72u ; four copies of mshift
xrreplica replica replica_return vss rppd w=0.50u l=761.07u b=0 ; 390 kohm, shift of 0.6 (vdd - vsg)
xmenable replica_return nbias vss vss sg13_lv_nmos w=4.050u l=4.000u ng=1 ad=1.377p as=1.377p pd=8.78u ps=8.78u ; opens the branch without ib

* positive half
xmsourcep outp ib vdd vdd sg13_lv_pmos w=294.600u l=2.000u ng=60 ad=55.97p as=57.45p pd=317.4u ps=327.8u ; 30 x mdiode, 600 ua
xmcgp outp gatep inp vss sg13_lv_nmos w=108.900u l=0.130u ng=22 ad=20.69p as=22.18p pd=117.3u ps=127.8u ; 9 ms, shortest channel for the loop
xmsinkp inp nbias vss vss sg13_lv_nmos w=243.000u l=4.000u ng=60 ad=46.17p as=47.39p pd=265.8u ps=274.5u ; 30 x mndiode, 600 ua
xmfbp drivep shift_p vdd vdd sg13_lv_pmos w=146.700u l=0.250u ng=30 ad=27.87p as=29.34p pd=158.1u ps=168.5u ; 0.25 um keeps ft above the crossover
xmfbsinkp drivep nbias vss vss sg13_lv_nmos w=52.650u l=4.000u ng=13 ad=10.61p as=10.61p pd=61.94u ps=61.94u ; 6.5 x mndiode
xccompp gatep vss cap_cmim w=8.51u l=8.51u ; 55 degrees of phase margin
xmshiftp shift_p replica vdd vdd sg13_lv_pmos w=0.600u l=4.000u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; a quarter of the replica current
xrshiftp shift_p inp vss rppd w=0.50u l=1903.08u b=0 ; 975 kohm, shift of about 0.38 v
xcshiftp1 inp shift_p cap_cmim w=57.68u l=57.68u ; 15 pf with the next two, noise of the shift
xcshiftp2 inp shift_p cap_cmim w=57.68u l=57.68u ; 5 pf unit
xcshiftp3 inp shift_p cap_cmim w=57.68u l=57.68u ; 5 pf unit

* negative half
xmsourcen outn ib vdd vdd sg13_lv_pmos w=294.600u l=2.000u ng=60 ad=55.97p as=57.45p pd=317.4u ps=327.8u ; 30 x mdiode, 600 ua
xmcgn outn gaten inn vss sg13_lv_nmos w=108.900u l=0.130u ng=22 ad=20.69p as=22.18p pd=117.3u ps=127.8u ; 9 ms, shortest channel for the loop
xmsinkn inn nbias vss vss sg13_lv_nmos w=243.000u l=4.000u ng=60 ad=46.17p as=47.39p pd=265.8u ps=274.5u ; 30 x mndiode, 600 ua
xmfbn driven shift_n vdd vdd sg13_lv_pmos w=146.700u l=0.250u ng=30 ad=27.87p as=29.34p pd=158.1u ps=168.5u ; 0.25 um keeps ft above the crossover
xmfbsinkn driven nbias vss vss sg13_lv_nmos w=52.650u l=4.000u ng=13 ad=10.61p as=10.61p pd=61.94u ps=61.94u ; 6.5 x mndiode
xccompn gaten vss cap_cmim w=8.51u l=8.51u ; 55 degrees of phase margin
xmshiftn shift_n replica vdd vdd sg13_lv_pmos w=0.600u l=4.000u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; a quarter of the replica current
xrshiftn shift_n inn vss rppd w=0.50u l=1903.08u b=0 ; 975 kohm, shift of about 0.38 v
xcshiftn1 inn shift_n cap_cmim w=57.68u l=57.68u ; 15 pf with the next two, noise of the shift
xcshiftn2 inn shift_n cap_cmim w=57.68u l=57.68u ; 5 pf unit
xcshiftn3 inn shift_n cap_cmim w=57.68u l=57.68u ; 5 pf unit
.ends nicbuf_cb
