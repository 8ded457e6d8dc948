.subckt nicbuf_dcoc sp sn injp injn lo lob cmo cmi ib vcm vdd vss
.include wires/dcoc.sp

* bias
xmpib ib ib vdd vdd sg13_lv_pmos w=17.900u l=2.000u ng=10 ad=3.401p as=3.938p pd=21.7u ps=25.88u ; ten 2 uA units
xmpnb nbias ib vdd vdd sg13_lv_pmos w=3.580u l=2.000u ng=2 ad=0.6802p as=1.217p pd=4.34u ps=8.52u ; two units
xmnnb nbias nbias vss vss sg13_lv_nmos w=4.180u l=2.000u ng=2 ad=0.7942p as=1.421p pd=4.94u ps=9.72u ; two 2 uA units
xmpcb ncasc ib vdd vdd sg13_lv_pmos w=1.790u l=2.000u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u ; one unit
xmncb ncasc ncasc vss vss sg13_lv_nmos w=0.430u l=4.000u ng=1 ad=0.1462p as=0.1462p pd=1.54u ps=1.54u ; gm/ID 6, sinks 0.1 V above vdsat
xmnvb pcasc nbias vss vss sg13_lv_nmos w=2.090u l=2.000u ng=1 ad=0.7106p as=0.7106p pd=4.86u ps=4.86u ; one unit
xmpvb pcasc pcasc vdd vdd sg13_lv_pmos w=1.620u l=4.000u ng=1 ad=0.5508p as=0.5508p pd=3.92u ps=3.92u ; gm/ID 5.5, fold sources 0.1 V above vdsat
xmnfd feed nbias vss vss sg13_lv_nmos w=2.090u l=2.000u ng=1 ad=0.7106p as=0.7106p pd=4.86u ps=4.86u ; one unit
xmnfdc pfold ncasc feed vss sg13_lv_nmos w=2.810u l=1.000u ng=1 ad=0.9554p as=0.9554p pd=6.3u ps=6.3u ; keeps mnfd at the vds of mnnb
xmpfd pfold pfold vdd vdd sg13_lv_pmos w=20.000u l=8.000u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; same as the fold sources

* sense divider
xrbp sp sensep vss rppd w=1.00u l=193.79u b=0 ; 50 kOhm, gain 0.75
xrtp1 sensep topp1 vss rppd w=1.00u l=193.79u b=0 ; three units to vdd, sensep at 0.625 vdd
xrtp2 topp1 topp2 vss rppd w=1.00u l=193.79u b=0 ; unit
xrtp3 topp2 vdd vss rppd w=1.00u l=193.79u b=0 ; unit
xrbn sn sensen vss rppd w=1.00u l=193.79u b=0 ; 50 kOhm, gain 0.75
xrtn1 sensen topn1 vss rppd w=1.00u l=193.79u b=0 ; three units to vdd, sensen at 0.625 vdd
xrtn2 topn1 topn2 vss rppd w=1.00u l=193.79u b=0 ; unit
xrtn3 topn2 vdd vss rppd w=1.00u l=193.79u b=0 ; unit

* folded cascode integrator
* the pair is crossed, so intp rises while v(sp) > v(sn) and mgp then sinks from injp
xmtail tail nbias vss vss sg13_lv_nmos w=2.090u l=2.000u ng=1 ad=0.7106p as=0.7106p pd=4.86u ps=4.86u ; one unit
xminp foldn sensep tail vss sg13_lv_nmos w=20.000u l=4.000u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; area for 0.4 mV sigma
xminn foldp sensen tail vss sg13_lv_nmos w=20.000u l=4.000u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; area for 0.4 mV sigma
xmfoldp foldp pfold vdd vdd sg13_lv_pmos w=20.000u l=8.000u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; 8 um long for matching
xmfoldn foldn pfold vdd vdd sg13_lv_pmos w=20.000u l=8.000u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u ; 8 um long for matching
xmcpp intp pcasc foldp vdd sg13_lv_pmos w=10.530u l=1.000u ng=3 ad=2.527p as=2.527p pd=15.48u ps=15.48u ; gm/ID 24 for a low vsg
xmcpn intn pcasc foldn vdd sg13_lv_pmos w=10.530u l=1.000u ng=3 ad=2.527p as=2.527p pd=15.48u ps=15.48u ; gm/ID 24 for a low vsg
xmcnp intp ncasc sinkp vss sg13_lv_nmos w=2.810u l=1.000u ng=1 ad=0.9554p as=0.9554p pd=6.3u ps=6.3u ; gm/ID 24 for a low vgs
xmcnn intn ncasc sinkn vss sg13_lv_nmos w=2.810u l=1.000u ng=1 ad=0.9554p as=0.9554p pd=6.3u ps=6.3u ; gm/ID 24 for a low vgs
xmsinkp sinkp cmi vss vss sg13_lv_nmos w=2.200u l=8.000u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; 8 um long for matching
xmsinkn sinkn cmi vss vss sg13_lv_nmos w=2.200u l=8.000u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; 8 um long for matching

* integrating capacitors
xcd1 intp intn cap_cmim w=48.94u l=48.94u ; 8 kHz corner in both ranges
xcd2 intp intn cap_cmim w=48.94u l=48.94u ; 8 kHz corner in both ranges
xcd3 intp intn cap_cmim w=48.94u l=48.94u ; 8 kHz corner in both ranges
xcd4 intp intn cap_cmim w=48.94u l=48.94u ; 8 kHz corner in both ranges
xcgp intp vss cap_cmim w=49.95u l=49.95u ; sets the cmfb crossover
xcgn intn vss cap_cmim w=49.95u l=49.95u ; sets the cmfb crossover

* common-mode feedback
xmctp cmtailp nbias vss vss sg13_lv_nmos w=2.090u l=2.000u ng=1 ad=0.7106p as=0.7106p pd=4.86u ps=4.86u ; one unit
xmctn cmtailn nbias vss vss sg13_lv_nmos w=2.090u l=2.000u ng=1 ad=0.7106p as=0.7106p pd=4.86u ps=4.86u ; one unit
xmcsp cmsense intp cmtailp vss sg13_lv_nmos w=2.610u l=2.000u ng=1 ad=0.8874p as=0.8874p pd=5.9u ps=5.9u ; weak inversion for tail headroom
xmcrp cmref vcm cmtailp vss sg13_lv_nmos w=2.610u l=2.000u ng=1 ad=0.8874p as=0.8874p pd=5.9u ps=5.9u ; weak inversion for tail headroom
xmcsn cmsense intn cmtailn vss sg13_lv_nmos w=2.610u l=2.000u ng=1 ad=0.8874p as=0.8874p pd=5.9u ps=5.9u ; weak inversion for tail headroom
xmcrn cmref vcm cmtailn vss sg13_lv_nmos w=2.610u l=2.000u ng=1 ad=0.8874p as=0.8874p pd=5.9u ps=5.9u ; weak inversion for tail headroom
xmpcs cmsense cmsense vdd vdd sg13_lv_pmos w=1.790u l=2.000u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u ; one unit
xmpcr cmref cmref vdd vdd sg13_lv_pmos w=1.790u l=2.000u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u ; one unit
xmpcm cmo cmsense vdd vdd sg13_lv_pmos w=1.790u l=2.000u ng=1 ad=0.6086p as=0.6086p pd=4.26u ps=4.26u ; one unit
xmncm1 cmo cmo vss vss sg13_lv_nmos w=2.200u l=8.000u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; sink replica
xmncm2 cmo cmo vss vss sg13_lv_nmos w=2.200u l=8.000u ng=1 ad=0.748p as=0.748p pd=5.08u ps=5.08u ; sink replica

* injection transconductor
xmtopp injp ib vdd vdd sg13_lv_pmos w=26.850u l=2.000u ng=15 ad=5.37p as=5.37p pd=34.64u ps=34.64u ; fifteen units, balances its tail
xmtopn injn ib vdd vdd sg13_lv_pmos w=26.850u l=2.000u ng=15 ad=5.37p as=5.37p pd=34.64u ps=34.64u ; fifteen units, balances its tail
xmgp injp intp sourcep vss sg13_lv_nmos w=235.200u l=2.000u ng=48 ad=44.69p as=46.16p pd=253.4u ps=263.8u ; gm 0.6 mS at 30 uA
xmgn injn intn sourcen vss sg13_lv_nmos w=235.200u l=2.000u ng=48 ad=44.69p as=46.16p pd=253.4u ps=263.8u ; gm 0.6 mS at 30 uA
xmgtp sourcep nbias vss vss sg13_lv_nmos w=31.350u l=2.000u ng=15 ad=6.27p as=6.27p pd=39.44u ps=39.44u ; fifteen units
xmgtn sourcen nbias vss vss sg13_lv_nmos w=31.350u l=2.000u ng=15 ad=6.27p as=6.27p pd=39.44u ps=39.44u ; fifteen units
xrdeg sourcep sourcen vss rppd w=1.00u l=90.00u b=0 ; 76 uS a side in the high range

* low-range injection range
* the correction that the low range needs grows with its k-times smaller resistors, so thirty more
* units a side are switched in at their gates, which keeps them exact copies of the others.
xmtoplp injp lowib vdd vdd sg13_lv_pmos w=53.700u l=2.000u ng=30 ad=10.2p as=10.74p pd=65.1u ps=69.28u ; thirty units
xmtopln injn lowib vdd vdd sg13_lv_pmos w=53.700u l=2.000u ng=30 ad=10.2p as=10.74p pd=65.1u ps=69.28u ; thirty units
xmpassp lowib lob ib vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; passes ib's gate in the low range
xmoffp lowib lo vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the units off in the high range
xmgtlp sourcep lownb vss vss sg13_lv_nmos w=62.700u l=2.000u ng=30 ad=11.91p as=12.54p pd=74.1u ps=78.88u ; thirty units
xmgtln sourcen lownb vss vss sg13_lv_nmos w=62.700u l=2.000u ng=30 ad=11.91p as=12.54p pd=74.1u ps=78.88u ; thirty units
xmpassn lownb lo nbias vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; passes nbias in the low range
xmoffn lownb lob vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds the tails off in the high range

* low range
* lob is not used, since mlow keeps at least 0.3 V of overdrive with its gate at vdd.
xrlowp sourcep lowp vss rppd w=2.00u l=19.62u b=0 ; with mlow and xrlown, raises the gm by k
xmlow lowp lo lown vss sg13_lv_nmos w=8.000u l=0.130u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; 150 Ohm on
xrlown lown sourcen vss rppd w=2.00u l=19.62u b=0 ; with mlow and xrlowp, raises the gm by k
.ends nicbuf_dcoc
