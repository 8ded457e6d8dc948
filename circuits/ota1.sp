.subckt nicbuf_ota1 inp inn outp outn cmo cmi ib vcm vdd vss

* bias
xmpib ib ib vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u ; 20 uA diode
xmpnb nbias ib vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u ; copy of mpib
xmnnb nbias nbias vss vss sg13_lv_nmos w=5.840u l=1.000u ng=2 ad=1.11p as=1.986p pd=6.6u ps=13.04u ; master, 20 uA unit

* first stage
xmtail tail nbias vss vss sg13_lv_nmos w=233.600u l=1.000u ng=80 ad=44.38p as=45.26p pd=264u ps=270.4u ; 40 units, 800 uA
xm1p firstp inp tail vss sg13_lv_nmos w=356.400u l=0.500u ng=72 ad=67.72p as=69.2p pd=383.8u ps=394.3u ; gm 8.4 mS for noise
xm1n firstn inn tail vss sg13_lv_nmos w=356.400u l=0.500u ng=72 ad=67.72p as=69.2p pd=383.8u ps=394.3u ; gm 8.4 mS for noise
xmlp firstp firstcm vdd vdd sg13_lv_pmos w=435.600u l=1.000u ng=88 ad=82.76p as=84.25p pd=469u ps=479.5u ; 1 um long for flicker
xmln firstn firstcm vdd vdd sg13_lv_pmos w=435.600u l=1.000u ng=88 ad=82.76p as=84.25p pd=469u ps=479.5u ; 1 um long for flicker
* the cross-coupled pair must stay well below the rest of the first-stage conductance,
* or the first stage latches. its share is its gm over the drains' gds at the operating
* point, and the width ratio only ties that gm to mlp's while the gds follows vds,
* temperature and process, so the share moves between about 0.5 and 0.7 over the corners.
xmxp firstp firstn vdd vdd sg13_lv_pmos w=32.830u l=1.000u ng=7 ad=6.941p as=6.941p pd=40.48u ps=40.48u ; cancels 0.6 of the conductance
xmxn firstn firstp vdd vdd sg13_lv_pmos w=32.830u l=1.000u ng=7 ad=6.941p as=6.941p pd=40.48u ps=40.48u ; cancels 0.6 of the conductance
xrsensep firstp firstcm vss rppd w=0.50u l=58.29u b=0 ; common-mode sense
xrsensen firstn firstcm vss rppd w=0.50u l=58.29u b=0 ; common-mode sense
xcsensep firstp firstcm cap_cmim w=9.95u l=9.95u ; bypass
xcsensen firstn firstcm cap_cmim w=9.95u l=9.95u ; bypass

* output stage and miller compensation
xmop outp firstp vdd vdd sg13_lv_pmos w=643.500u l=0.250u ng=130 ad=122.3p as=123.8p pd=692.9u ps=703.4u ; at the vsg of mlp, 1.4 ma for the low range
xmon outn firstn vdd vdd sg13_lv_pmos w=643.500u l=0.250u ng=130 ad=122.3p as=123.8p pd=692.9u ps=703.4u ; at the vsg of mlp, 1.4 ma for the low range
* the cmfb drives the output sinks: with the outputs low the sinks turn off and rcm pulls
* the biquad out of its state with every amplifier input low.
xmnp outp cmi vss vss sg13_lv_nmos w=136.640u l=0.500u ng=28 ad=25.96p as=27.43p pd=147.3u ps=157.6u ; set by the cmfb
xmnn outn cmi vss vss sg13_lv_nmos w=136.640u l=0.500u ng=28 ad=25.96p as=27.43p pd=147.3u ps=157.6u ; set by the cmfb
xrzerop firstp zerop vss rppd w=4.00u l=4.37u b=0 ; left-half-plane zero
xrzeron firstn zeron vss rppd w=4.00u l=4.37u b=0 ; left-half-plane zero
xccompp zerop outp cap_cmim w=38.24u l=38.24u ; miller, 2.2 pf
xccompn zeron outn cap_cmim w=38.24u l=38.24u ; miller, 2.2 pf

* common-mode feedback
xmctp cmtailp nbias vss vss sg13_lv_nmos w=11.680u l=1.000u ng=4 ad=2.219p as=3.095p pd=13.2u ps=19.64u ; two units
xmctn cmtailn nbias vss vss sg13_lv_nmos w=11.680u l=1.000u ng=4 ad=2.219p as=3.095p pd=13.2u ps=19.64u ; two units
xmcsp cmsense outp cmtailp vss sg13_lv_nmos w=8.680u l=0.500u ng=2 ad=1.649p as=2.951p pd=9.44u ps=18.72u ; senses outp
xmcrp cmref vcm cmtailp vss sg13_lv_nmos w=8.680u l=0.500u ng=2 ad=1.649p as=2.951p pd=9.44u ps=18.72u ; reference
xmcsn cmsense outn cmtailn vss sg13_lv_nmos w=8.680u l=0.500u ng=2 ad=1.649p as=2.951p pd=9.44u ps=18.72u ; senses outn
xmcrn cmref vcm cmtailn vss sg13_lv_nmos w=8.680u l=0.500u ng=2 ad=1.649p as=2.951p pd=9.44u ps=18.72u ; reference
xmpcs cmsense cmsense vdd vdd sg13_lv_pmos w=36.480u l=0.500u ng=8 ad=6.931p as=8.299p pd=39.52u ps=49.24u ; diode
xmpcr cmref cmref vdd vdd sg13_lv_pmos w=36.480u l=0.500u ng=8 ad=6.931p as=8.299p pd=39.52u ps=49.24u ; balances mpcs
xmpcm cmo cmsense vdd vdd sg13_lv_pmos w=36.480u l=0.500u ng=8 ad=6.931p as=8.299p pd=39.52u ps=49.24u ; copy into cmo
* mncm is wider than the sink ratio alone gives, for the vds of the sinks at 2vdd/3.
xmncm cmo cmo vss vss sg13_lv_nmos w=5.460u l=0.500u ng=2 ad=1.037p as=1.856p pd=6.22u ps=12.28u ; sinks 25 times its current

* power down
* without ib, leakage through the cmfb reaches cmo and the sinks multiply it, so cmo is
* grounded until the bias returns.
xmwake sleep vss vdd vdd sg13_lv_pmos w=0.300u l=10.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; about 1 uA
xmdown sleep nbias vss vss sg13_lv_nmos w=5.840u l=1.000u ng=2 ad=1.11p as=1.986p pd=6.6u ps=13.04u ; one unit
xmdis cmo sleep vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off while ib flows
.ends nicbuf_ota1
