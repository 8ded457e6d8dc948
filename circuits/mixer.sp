.subckt nicbuf_mixer rfp rfn lo0 lo90 lo180 lo270 ip in qp qn vss

* i switches
* 96 um gives 18 ohm with the channel's input at 0.4 v (tt) for about 150 ff of gate, so each lo phase
* drives 0.3 pf. drains face the rf nodes, which carry four switches each
xmi0p rfp lo0 ip vss sg13_lv_nmos w=96.000u l=0.130u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; 18 ohm at tt
xmi0n rfn lo0 in vss sg13_lv_nmos w=96.000u l=0.130u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; as mi0p
xmi180p rfp lo180 in vss sg13_lv_nmos w=96.000u l=0.130u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; as mi0p
xmi180n rfn lo180 ip vss sg13_lv_nmos w=96.000u l=0.130u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; as mi0p

* q switches
xmq90p rfp lo90 qp vss sg13_lv_nmos w=96.000u l=0.130u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; as mi0p
xmq90n rfn lo90 qn vss sg13_lv_nmos w=96.000u l=0.130u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; as mi0p
xmq270p rfp lo270 qn vss sg13_lv_nmos w=96.000u l=0.130u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; as mi0p
xmq270n rfn lo270 qp vss sg13_lv_nmos w=96.000u l=0.130u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; as mi0p

* baseband capacitors
* the buffers' inputs rise to 100 ohm and more near the lo and its harmonics, and the commutated
* current lost there cost 2 db of conversion. 4 pf across each channel shorts those products and
* leaves the channel's band alone (under 1 ohm of change in its input below 20 mhz)
xcbbi ip in cap_cmim w=51.59u l=51.59u ; 4 pf
xcbbq qp qn cap_cmim w=51.59u l=51.59u ; 4 pf

.include wires/mixer.sp
.ends nicbuf_mixer
