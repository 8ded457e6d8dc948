.subckt nicbuf_ota2 inp inn outp outn cmo cmi lo lob ib vcm vdd vss
.include wires/ota2.sp

* bias
xmpib ib ib vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u ; 20 uA diode
xmpnb nbias ib vdd vdd sg13_lv_pmos w=15.040u l=1.000u ng=4 ad=2.858p as=3.986p pd=16.56u ps=24.68u ; copy of mpib
xmnnb nbias nbias vss vss sg13_lv_nmos w=5.840u l=1.000u ng=2 ad=1.11p as=1.986p pd=6.6u ps=13.04u ; master, 20 uA unit

* first stage
xmtail tail nbias vss vss sg13_lv_nmos w=116.800u l=1.000u ng=40 ad=22.19p as=23.07p pd=132u ps=138.4u ; 20 units, 400 uA
xm1p firstp inp tail vss sg13_lv_nmos w=131.490u l=1.000u ng=27 ad=25.71p as=25.71p pd=146.9u ps=146.9u ; 1 um long for gain
xm1n firstn inn tail vss sg13_lv_nmos w=131.490u l=1.000u ng=27 ad=25.71p as=25.71p pd=146.9u ps=146.9u ; 1 um long for gain
xmlp firstp firstcm vdd vdd sg13_lv_pmos w=94.050u l=0.250u ng=19 ad=18.61p as=18.61p pd=106.5u ps=106.5u ; same length as mop
xmln firstn firstcm vdd vdd sg13_lv_pmos w=94.050u l=0.250u ng=19 ad=18.61p as=18.61p pd=106.5u ps=106.5u ; same length as mon
* the cross-coupled pair must stay well below the rest of the first-stage conductance,
* or the first stage latches. its share is its gm over the drains' gds at the operating
* point, and the width ratio only ties that gm to mlp's while the gds follows vds,
* temperature and process, so the share moves between about 0.5 and 0.7 over the corners.
xmxp firstp firstn vdd vdd sg13_lv_pmos w=5.480u l=0.250u ng=2 ad=1.041p as=1.863p pd=6.24u ps=12.32u ; cancels 0.65 of the conductance
xmxn firstn firstp vdd vdd sg13_lv_pmos w=5.480u l=0.250u ng=2 ad=1.041p as=1.863p pd=6.24u ps=12.32u ; cancels 0.65 of the conductance
xrsensep firstp firstcm vss rppd w=0.50u l=58.29u b=0 ; common-mode sense
xrsensen firstn firstcm vss rppd w=0.50u l=58.29u b=0 ; common-mode sense
xcsensep firstp firstcm cap_cmim w=9.95u l=9.95u ; bypass
xcsensen firstn firstcm cap_cmim w=9.95u l=9.95u ; bypass

* output stage and miller compensation
xmop outp firstp vdd vdd sg13_lv_pmos w=697.200u l=0.250u ng=140 ad=132.5p as=134p pd=750.4u ps=761u ; 1.5 mA in both ranges
xmon outn firstn vdd vdd sg13_lv_pmos w=697.200u l=0.250u ng=140 ad=132.5p as=134p pd=750.4u ps=761u ; 1.5 mA in both ranges
* the cmfb drives the output sinks: with the outputs low the sinks turn off and rcm pulls
* the biquad out of its state with every amplifier input low.
xmnp outp cmi vss vss sg13_lv_nmos w=97.600u l=0.250u ng=20 ad=18.54p as=20.01p pd=105.2u ps=115.6u ; mop and rcm's 0.2 mA
xmnn outn cmi vss vss sg13_lv_nmos w=97.600u l=0.250u ng=20 ad=18.54p as=20.01p pd=105.2u ps=115.6u ; mon and rcm's 0.2 mA
xrzerop firstp zerop vss rppd w=4.00u l=5.14u b=0 ; left-half-plane zero
xrzeron firstn zeron vss rppd w=4.00u l=5.14u b=0 ; left-half-plane zero
xccompp zerop outp cap_cmim w=23.04u l=23.04u ; miller
xccompn zeron outn cap_cmim w=23.04u l=23.04u ; miller

* low-range sinks
* rcm's current into the outputs rises from 0.2 to 0.9 mA a side in the low range. these sinks
* take the difference, so that the cmfb pair stays balanced and mop keeps its current.
xmlowp outp lowgate vss vss sg13_lv_nmos w=40.230u l=0.250u ng=9 ad=8.314p as=8.314p pd=48.42u ps=48.42u ; 0.7 mA
xmlown outn lowgate vss vss sg13_lv_nmos w=40.230u l=0.250u ng=9 ad=8.314p as=8.314p pd=48.42u ps=48.42u ; 0.7 mA
xmpass lowgate lo cmi vss sg13_lv_nmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; on in the low range
xmoff lowgate lob vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; on in the high range

* common-mode feedback
* the pair compares the outputs with vcm at vdd/2 directly, because vcm takes no current
* and so can't feed a level-shifting divider. weak inversion leaves the tails their headroom.
xmctp cmtailp nbias vss vss sg13_lv_nmos w=17.520u l=1.000u ng=6 ad=3.329p as=4.205p pd=19.8u ps=26.24u ; three units
xmctn cmtailn nbias vss vss sg13_lv_nmos w=17.520u l=1.000u ng=6 ad=3.329p as=4.205p pd=19.8u ps=26.24u ; three units
xmcsp cmsense outp cmtailp vss sg13_lv_nmos w=84.150u l=1.000u ng=17 ad=16.73p as=16.73p pd=95.86u ps=95.86u ; senses outp
xmcrp cmref vcm cmtailp vss sg13_lv_nmos w=84.150u l=1.000u ng=17 ad=16.73p as=16.73p pd=95.86u ps=95.86u ; reference
xmcsn cmsense outn cmtailn vss sg13_lv_nmos w=84.150u l=1.000u ng=17 ad=16.73p as=16.73p pd=95.86u ps=95.86u ; senses outn
xmcrn cmref vcm cmtailn vss sg13_lv_nmos w=84.150u l=1.000u ng=17 ad=16.73p as=16.73p pd=95.86u ps=95.86u ; reference
xmpcs cmsense cmsense vdd vdd sg13_lv_pmos w=54.670u l=0.500u ng=11 ad=11.13p as=11.13p pd=64.12u ps=64.12u ; diode
xmpcr cmref cmref vdd vdd sg13_lv_pmos w=54.670u l=0.500u ng=11 ad=11.13p as=11.13p pd=64.12u ps=64.12u ; balances mpcs
xmpcm cmo cmsense vdd vdd sg13_lv_pmos w=54.670u l=0.500u ng=11 ad=11.13p as=11.13p pd=64.12u ps=64.12u ; copy into cmo
* mncm is wider than the sink ratio alone gives, for the vds of the sinks at vdd/2.
xmncm cmo cmo vss vss sg13_lv_nmos w=3.840u l=0.250u ng=1 ad=1.306p as=1.306p pd=8.36u ps=8.36u ; sinks 25.4 times its current

* power down
* without ib, leakage through the cmfb reaches cmo and the sinks multiply it, so cmo is
* grounded until the bias returns.
xmwake sleep vss vdd vdd sg13_lv_pmos w=0.300u l=10.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; about 1 uA
xmdown sleep nbias vss vss sg13_lv_nmos w=5.840u l=1.000u ng=2 ad=1.11p as=1.986p pd=6.6u ps=13.04u ; one unit
xmdis cmo sleep vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; off while ib flows
.ends nicbuf_ota2
