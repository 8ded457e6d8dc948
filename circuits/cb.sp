.subckt nicbuf_cb inp inn outp outn drivep driven gatep gaten servo pbias ib vcm en vdd vss

* the buffer loop (drive to gate) and the servo loop (servo to pbias) are closed in the parent,
* so that the stability bench can open them

* bias
xmdiode ib ib vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u ; 20 ua at gm/id 10, low vsg leaves the bias output its headroom
xmfeed nbias ib vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u ; copy of mdiode
xmndiode nbias nbias vss vss sg13_lv_nmos w=8.100u l=4.000u ng=2 ad=1.539p as=2.754p pd=8.86u ps=17.56u ; 2 sink fingers, 4 um long for low flicker

* source bias from the sink master
xmtie pbias nbias vss vss sg13_lv_nmos w=8.100u l=4.000u ng=2 ad=1.539p as=2.754p pd=8.86u ps=17.56u ; copy of mndiode
xmpmaster pbias pbias vdd vdd sg13_lv_pmos w=13.380u l=2.000u ng=2 ad=2.542p as=4.549p pd=14.14u ps=28.12u ; 2 source fingers

* source servo
* one source, mcg and sink finger a side, drains held at vcm and gates at the mcg gates, so the
* copies see the drain voltages of the halves. the servo trims pbias until the copied source
* current equals the copied sink current, which the mirrors alone miss by up to 3 % at the corners
xmsensesourcep sense pbias vdd vdd sg13_lv_pmos w=6.690u l=2.000u ng=1 ad=2.275p as=2.275p pd=14.06u ps=14.06u ; 1 source finger
xmsensecgp sense gatep sense_p vss sg13_lv_nmos w=2.400u l=0.130u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; mcg at 10 ua, widened for the narrow-width threshold so that sense_p sits at x
xmsensesinkp sense_p nbias vss vss sg13_lv_nmos w=4.050u l=4.000u ng=1 ad=1.377p as=1.377p pd=8.78u ps=8.78u ; 1 sink finger
xmsensesourcen sense pbias vdd vdd sg13_lv_pmos w=6.690u l=2.000u ng=1 ad=2.275p as=2.275p pd=14.06u ps=14.06u ; 1 source finger
xmsensecgn sense gaten sense_n vss sg13_lv_nmos w=2.400u l=0.130u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; mcg at 10 ua, widened for the narrow-width threshold so that sense_n sits at x
xmsensesinkn sense_n nbias vss vss sg13_lv_nmos w=4.050u l=4.000u ng=1 ad=1.377p as=1.377p pd=8.78u ps=8.78u ; 1 sink finger
xcservo sense vss cap_cmim w=72.98u l=72.98u ; 8 pf, dominant pole, 0.9 mhz crossover
xmservotail servo_tail nbias vss vss sg13_lv_nmos w=2.430u l=4.000u ng=3 ad=0.5832p as=0.5832p pd=4.68u ps=4.68u ; 6 ua
xmservop servo_up sense servo_tail vss sg13_lv_nmos w=4.060u l=1.000u ng=1 ad=1.38p as=1.38p pd=8.8u ps=8.8u ; gm/id 20, holds sense within 20 mv of vcm
xmservon servo_down vcm servo_tail vss sg13_lv_nmos w=4.060u l=1.000u ng=1 ad=1.38p as=1.38p pd=8.8u ps=8.8u ; gm/id 20, holds sense within 20 mv of vcm
xmservoupd servo_up servo_up vdd vdd sg13_lv_pmos w=15.320u l=1.000u ng=4 ad=2.911p as=4.06p pd=16.84u ps=25.1u ; gm/id 20, low vsg leaves the pair its vds at 1.08 v
xmservodownd servo_down servo_down vdd vdd sg13_lv_pmos w=15.320u l=1.000u ng=4 ad=2.911p as=4.06p pd=16.84u ps=25.1u ; gm/id 20, low vsg leaves the pair its vds at 1.08 v
xmservoup servo servo_up vdd vdd sg13_lv_pmos w=15.320u l=1.000u ng=4 ad=2.911p as=4.06p pd=16.84u ps=25.1u ; copy of mservoupd
xmservodown servo_mirror servo_down vdd vdd sg13_lv_pmos w=15.320u l=1.000u ng=4 ad=2.911p as=4.06p pd=16.84u ps=25.1u ; copy of mservodownd
xmservomirrord servo_mirror servo_mirror vss vss sg13_lv_nmos w=1.690u l=2.000u ng=1 ad=0.5746p as=0.5746p pd=4.06u ps=4.06u ; 3 ua at gm/id 12
xmservomirror servo servo_mirror vss vss sg13_lv_nmos w=1.690u l=2.000u ng=1 ad=0.5746p as=0.5746p pd=4.06u ps=4.06u ; copy of mservomirrord

* shift replica
* the shift current is (vdd - vsg)/rreplica over four, so x follows vdd and the pmos
* threshold and stays inside its headroom window at every corner
xmreplica replica replica vdd vdd sg13_lv_pmos w=9.600u l=16.000u ng=4 ad=1.824p as=2.544p pd=11.12u ps=16.52u ; four copies of mshift
xrreplica replica replica_return vss rppd w=0.50u l=47.30u b=15 ; 390 kohm, shift of 0.6 (vdd - vsg)
xmenable replica_return nbias vss vss sg13_lv_nmos w=4.050u l=4.000u ng=1 ad=1.377p as=1.377p pd=8.78u ps=8.78u ; opens the branch without ib

* start-up pulse
* ctimer is held at vdd while en is low and discharged by about 0.3 ua after, so fast is high
* for 3.5 to 6.5 us after en rises. the fast sources then add twenty times the shift current
* and rfast a twentieth of rshift, same drop, and the shift settles in about 1 us, not 15 us.
* at the end rfast opens first, then the gate switch, then mfastoff, so the replica sees no spike
xmtimerreset timer en vdd vdd sg13_lv_pmos w=0.300u l=0.130u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; switch
xmtimer timer nbias vss vss sg13_lv_nmos w=0.300u l=8.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; about 0.3 ua
xctimer timer vss cap_cmim w=39.95u l=39.95u ; 2.4 pf, pulse length
xmexpiredp expired timer vdd vdd sg13_lv_pmos w=0.300u l=1.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long, little current on the slow edge
xmexpiredn expired timer vss vss sg13_lv_nmos w=0.300u l=1.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; long, little current on the slow edge
xmfastonp fast expired vdd vdd sg13_lv_pmos w=0.600u l=0.500u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; inverter, edges of a few ns
xmfastonn fast expired vss vss sg13_lv_nmos w=0.300u l=0.500u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; inverter, edges of a few ns
xmfastbp fast_b fast vdd vdd sg13_lv_pmos w=0.600u l=0.500u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; inverter
xmfastbn fast_b fast vss vss sg13_lv_nmos w=0.300u l=0.500u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; inverter
xmoffbp off_b fast_b vdd vdd sg13_lv_pmos w=0.600u l=0.500u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u ; inverter
xmoffbn off_b fast_b vss vss sg13_lv_nmos w=0.300u l=0.500u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; inverter
xmfastpassp replica fast_b fast_gate vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; switch, carries no dc
xmfastpassn replica fast fast_gate vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; switch, the pmos alone is off at ss and -20 c
xmfastoff fast_gate off_b vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; switch, holds the fast sources off

* positive half
xmsourcep outp pbias vdd vdd sg13_lv_pmos w=401.400u l=2.000u ng=60 ad=76.27p as=78.27p pd=424.2u ps=438.2u ; 60 source fingers, 600 ua, gm/id 7 for headroom at 1.08 v and 85 c
xmcgp outp gatep inp vss sg13_lv_nmos w=108.900u l=0.130u ng=22 ad=20.69p as=22.18p pd=117.3u ps=127.8u ; 9 ms, shortest channel for the loop
xmsinkp inp nbias vss vss sg13_lv_nmos w=243.000u l=4.000u ng=60 ad=46.17p as=47.39p pd=265.8u ps=274.5u ; 60 sink fingers, 600 ua
xmfbp drivep shift_p vdd vdd sg13_lv_pmos w=146.700u l=0.250u ng=30 ad=27.87p as=29.34p pd=158.1u ps=168.5u ; 0.25 um keeps ft above the crossover
xmfbsinkp drivep nbias vss vss sg13_lv_nmos w=52.650u l=4.000u ng=13 ad=10.61p as=10.61p pd=61.94u ps=61.94u ; 13 sink fingers
xccompp gatep vss cap_cmim w=7.47u l=7.47u ; 85 ff, with the drawn wiring's 45 ff gives 50 degrees and zin under 47 ohm
xmshiftp shift_p replica vdd vdd sg13_lv_pmos w=2.400u l=16.000u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; a quarter of the replica current, large for matching
xrshiftp shift_p inp vss rppd w=0.50u l=46.55u b=39 ; 960 kohm, shift of about 0.38 v
xcshiftp1 inp shift_p cap_cmim w=57.68u l=57.68u ; 15 pf with the next two, noise of the shift
xcshiftp2 inp shift_p cap_cmim w=57.68u l=57.68u ; 5 pf unit
xcshiftp3 inp shift_p cap_cmim w=57.68u l=57.68u ; 5 pf unit
xmfastp shift_p fast_gate vdd vdd sg13_lv_pmos w=48.000u l=16.000u ng=20 ad=9.12p as=9.84p pd=55.6u ps=61u ; twenty copies of mshift
xrfastp shift_p fast_return_p vss rppd w=0.50u l=46.31u b=1 ; rshift over 20 less the switch
xmfastswp fast_return_p fast inp vss sg13_lv_nmos w=4.000u l=0.130u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; switch, 1 % of rfast

* negative half
xmsourcen outn pbias vdd vdd sg13_lv_pmos w=401.400u l=2.000u ng=60 ad=76.27p as=78.27p pd=424.2u ps=438.2u ; 60 source fingers, 600 ua, gm/id 7 for headroom at 1.08 v and 85 c
xmcgn outn gaten inn vss sg13_lv_nmos w=108.900u l=0.130u ng=22 ad=20.69p as=22.18p pd=117.3u ps=127.8u ; 9 ms, shortest channel for the loop
xmsinkn inn nbias vss vss sg13_lv_nmos w=243.000u l=4.000u ng=60 ad=46.17p as=47.39p pd=265.8u ps=274.5u ; 60 sink fingers, 600 ua
xmfbn driven shift_n vdd vdd sg13_lv_pmos w=146.700u l=0.250u ng=30 ad=27.87p as=29.34p pd=158.1u ps=168.5u ; 0.25 um keeps ft above the crossover
xmfbsinkn driven nbias vss vss sg13_lv_nmos w=52.650u l=4.000u ng=13 ad=10.61p as=10.61p pd=61.94u ps=61.94u ; 13 sink fingers
xccompn gaten vss cap_cmim w=7.47u l=7.47u ; 85 ff, with the drawn wiring's 45 ff gives 50 degrees and zin under 47 ohm
xmshiftn shift_n replica vdd vdd sg13_lv_pmos w=2.400u l=16.000u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; a quarter of the replica current, large for matching
xrshiftn shift_n inn vss rppd w=0.50u l=46.55u b=39 ; 960 kohm, shift of about 0.38 v
xcshiftn1 inn shift_n cap_cmim w=57.68u l=57.68u ; 15 pf with the next two, noise of the shift
xcshiftn2 inn shift_n cap_cmim w=57.68u l=57.68u ; 5 pf unit
xcshiftn3 inn shift_n cap_cmim w=57.68u l=57.68u ; 5 pf unit
xmfastn shift_n fast_gate vdd vdd sg13_lv_pmos w=48.000u l=16.000u ng=20 ad=9.12p as=9.84p pd=55.6u ps=61u ; twenty copies of mshift
xrfastn shift_n fast_return_n vss rppd w=0.50u l=46.31u b=1 ; rshift over 20 less the switch
xmfastswn fast_return_n fast inn vss sg13_lv_nmos w=4.000u l=0.130u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; switch, 1 % of rfast
.ends nicbuf_cb
