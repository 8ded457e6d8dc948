.subckt nicbuf_gm rfp rfn outp outn iref en vdd vss

* enable
xmenablep enb en vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inverter
xmenablen enb en vss vss sg13_lv_nmos w=0.500u l=0.130u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; inverter
xmoff iref enb vss vss sg13_lv_nmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; holds both nmos gates at vss while en is low

* reference
* a slice of mn at 10 ua. the narrow device has the higher threshold, so the halves run at
* 4.75 ma, 475 times the reference, on a width ratio of 351
xmref iref iref source_ref vss sg13_lv_nmos w=1.550u l=0.130u ng=1 ad=0.527p as=0.527p pd=3.78u ps=3.78u ; mn over 351
xrref source_ref vss vss rppd w=1.00u l=5.22u b=0 ; 1.4 kohm, r1 times 351

* positive half
xccnp1 rfp gaten_p cap_cmim w=57.68u l=57.68u ; 10 pf with the next, 0.95 of the pin reaches the gate at 2.6 ghz
xccnp2 rfp gaten_p cap_cmim w=57.68u l=57.68u ; 5 pf unit
xccpp1 rfp gatep_p cap_cmim w=57.68u l=57.68u ; 15 pf with the next two, 0.93 of the pin reaches the gate, mp has twice the gate of mn
xccpp2 rfp gatep_p cap_cmim w=57.68u l=57.68u ; 5 pf unit
xccpp3 rfp gatep_p cap_cmim w=57.68u l=57.68u ; 5 pf unit
xrbiasp gaten_p iref vss rppd w=0.50u l=9.23u b=3 ; 20 kohm, high-pass at 0.8 mhz with ccn
xmnp drain_p gaten_p source_p vss sg13_lv_nmos w=543.720u l=0.130u ng=138 ad=103.3p as=104.5p pd=596.2u ps=604.6u ; 4.75 ma at gm/id 13, 63 ms, 4 um fingers
xrdegenp1 source_p vss vss rppd w=10.00u l=0.50u b=0 ; 4 ohm with the next four, gm r1 of 0.25
xrdegenp2 source_p vss vss rppd w=10.00u l=0.50u b=0 ; 20 ohm leg
xrdegenp3 source_p vss vss rppd w=10.00u l=0.50u b=0 ; 20 ohm leg
xrdegenp4 source_p vss vss rppd w=10.00u l=0.50u b=0 ; 20 ohm leg
xrdegenp5 source_p vss vss rppd w=10.00u l=0.50u b=0 ; 20 ohm leg
xmpp drain_p gatep_p vdd vdd sg13_lv_pmos w=1018.880u l=0.130u ng=256 ad=193.6p as=194.8p pd=1116u ps=1125u ; the nmos current at gm/id 13, 64 ms, output at 0.69 v
xrfeedp gatep_p drain_p vss rppd w=0.50u l=9.23u b=3 ; 20 kohm, diode at dc only
xcoutp1 drain_p outp cap_cmim w=57.68u l=57.68u ; 10 pf with the next, 6 ohm at 2.6 ghz
xcoutp2 drain_p outp cap_cmim w=57.68u l=57.68u ; 5 pf unit

* negative half
xccnn1 rfn gaten_n cap_cmim w=57.68u l=57.68u ; as ccnp1
xccnn2 rfn gaten_n cap_cmim w=57.68u l=57.68u ; 5 pf unit
xccpn1 rfn gatep_n cap_cmim w=57.68u l=57.68u ; as ccpp1
xccpn2 rfn gatep_n cap_cmim w=57.68u l=57.68u ; 5 pf unit
xccpn3 rfn gatep_n cap_cmim w=57.68u l=57.68u ; 5 pf unit
xrbiasn gaten_n iref vss rppd w=0.50u l=9.23u b=3 ; as rbiasp
xmnn drain_n gaten_n source_n vss sg13_lv_nmos w=543.720u l=0.130u ng=138 ad=103.3p as=104.5p pd=596.2u ps=604.6u ; as mnp
xrdegenn1 source_n vss vss rppd w=10.00u l=0.50u b=0 ; as rdegenp1
xrdegenn2 source_n vss vss rppd w=10.00u l=0.50u b=0 ; 20 ohm leg
xrdegenn3 source_n vss vss rppd w=10.00u l=0.50u b=0 ; 20 ohm leg
xrdegenn4 source_n vss vss rppd w=10.00u l=0.50u b=0 ; 20 ohm leg
xrdegenn5 source_n vss vss rppd w=10.00u l=0.50u b=0 ; 20 ohm leg
xmpn drain_n gatep_n vdd vdd sg13_lv_pmos w=1018.880u l=0.130u ng=256 ad=193.6p as=194.8p pd=1116u ps=1125u ; as mpp
xrfeedn gatep_n drain_n vss rppd w=0.50u l=9.23u b=3 ; as rfeedp
xcoutn1 drain_n outn cap_cmim w=57.68u l=57.68u ; as coutp1
xcoutn2 drain_n outn cap_cmim w=57.68u l=57.68u ; 5 pf unit

.include wires/gm.sp
.ends nicbuf_gm
