.subckt nicbuf_lo lop lon lo0 lo90 lo180 lo270 iref en vdd vss

* enable
xmenbn enb en vss vss sg13_lv_nmos w=0.500u l=0.130u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; enb for the power-down devices
xmenbp enb en vdd vdd sg13_lv_pmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static

* bias
xmref iref iref vss vss sg13_lv_nmos w=1.000u l=0.260u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; takes iref, 10 ua/um
xmdis iref enb vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; shorts iref while en is low, so every mirror is off
xmbias pbias iref vss vss sg13_lv_nmos w=4.000u l=0.260u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; four mref, 40 ua, so the mirrors below charge their gates four times faster than from iref
xmpd pbias pbias vdd vdd sg13_lv_pmos w=8.000u l=0.260u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 40 ua diode
xmpoff pbias en vdd vdd sg13_lv_pmos w=0.500u l=0.130u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the pmos mirrors off while en is low
xmptail vtail pbias vdd vdd sg13_lv_pmos w=8.000u l=0.260u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; 40 ua into the tail diode
xmtaild vtail vtail vss vss sg13_lv_nmos w=4.000u l=0.260u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; tail diode, a tenth of a tail
xmpck vbclk pbias vdd vdd sg13_lv_pmos w=16.000u l=0.260u ng=8 ad=3.04p as=3.64p pd=19.04u ps=23.64u ; 80 ua into the clock replica
xmckr vbclk vbclk ckr vss sg13_lv_nmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a clock device at its working density, 40 ua/um, so vbclk follows its vgs
xrckr ckr ckf vss rppd w=1.00u l=9.43u b=0 ; 0.2 v across the tails at 80 ua (2499.7 Ohm)
xmckf ckf en vss vss sg13_lv_nmos w=4.000u l=0.130u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; cuts the replica while en is low
xmckpre vdd enb vbclk vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; holds vbclk a threshold below vdd while en is low, so the clock gates start near their working level

* clock coupling
xcckp lop ckp cap_cmim w=5.72u l=5.72u ; passes about 75 % of the input to the clock gates (0.04999 pF)
xcckn lon ckn cap_cmim w=5.72u l=5.72u ; equal (0.04999 pF)
xrckp ckp vbclk vss rppd w=1.00u l=11.37u b=0 ; corner near 0.8 ghz, settles within a nanosecond of en (2999.5 Ohm)
xrckn ckn vbclk vss rppd w=1.00u l=11.37u b=0 ; equal (2999.5 Ohm)

* master latch
xrlmp vdd ip vss rppd w=1.00u l=5.55u b=0 ; 0.6 v swing at 400 ua (1500.0 Ohm)
xrlmn vdd in vss rppd w=1.00u l=5.55u b=0 ; equal (1500.0 Ohm)
xmmdp in qn mtrack vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; switches fully on the other latch's 0.6 v
xmmdn ip qp mtrack vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; equal
xmmxp in ip mhold vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; loop gain near 2 with the load
xmmxn ip in mhold vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; equal
xmmct mtrack ckp mtail vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; clock pair
xmmch mhold ckn mtail vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; equal
xmmtail mtail vtail vss vss sg13_lv_nmos w=40.000u l=0.260u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; 400 ua, ten tail diodes

* slave latch
xrlsp vdd qp vss rppd w=1.00u l=5.55u b=0 ; 0.6 v swing at 400 ua (1500.0 Ohm)
xrlsn vdd qn vss rppd w=1.00u l=5.55u b=0 ; equal (1500.0 Ohm)
xmsdp qn ip strack vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; switches fully on the other latch's 0.6 v
xmsdn qp in strack vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; equal
xmsxp qn qp shold vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; loop gain near 2 with the load
xmsxn qp qn shold vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; equal
xmsct strack ckn stail vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; clock pair
xmsch shold ckp stail vss sg13_lv_nmos w=5.000u l=0.130u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u ; equal
xmstail stail vtail vss vss sg13_lv_nmos w=40.000u l=0.260u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u ; 400 ua, ten tail diodes

* converter supply
xmconvh hconv enb vdd vdd sg13_lv_pmos w=24.000u l=0.130u ng=10 ad=4.56p as=5.28p pd=27.8u ps=33.2u ; cuts the converters while en is low, shared

* converter from ip
xccip ip aip cap_cmim w=5.72u l=5.72u ; four times the converter's gate (0.04999 pF)
xrfip bip aip vss rppd w=0.50u l=38.77u b=0 ; self-bias at the converter's own threshold, settles in 0.2 ns (20000.0 Ohm)
xmip1n bip aip vss vss sg13_lv_nmos w=3.000u l=0.130u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; converter, fan-out of 1.3
xmip1p bip aip hconv vdd sg13_lv_pmos w=6.000u l=0.130u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; twice the nmos, threshold near vdd/2
xmip2n cip bip vss vss sg13_lv_nmos w=4.000u l=0.130u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; fan-out of 2.5
xmip2p cip bip vdd vdd sg13_lv_pmos w=8.000u l=0.130u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; twice the nmos
xmip3n icb cip vss vss sg13_lv_nmos w=10.000u l=0.130u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; drives two nand inputs, fan-out of 2.5
xmip3p icb cip vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; twice the nmos

* converter from in
xccin in ain cap_cmim w=5.72u l=5.72u ; four times the converter's gate (0.04999 pF)
xrfin bin ain vss rppd w=0.50u l=38.77u b=0 ; self-bias at the converter's own threshold, settles in 0.2 ns (20000.0 Ohm)
xmin1n bin ain vss vss sg13_lv_nmos w=3.000u l=0.130u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; converter, fan-out of 1.3
xmin1p bin ain hconv vdd sg13_lv_pmos w=6.000u l=0.130u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; twice the nmos, threshold near vdd/2
xmin2n cin bin vss vss sg13_lv_nmos w=4.000u l=0.130u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; fan-out of 2.5
xmin2p cin bin vdd vdd sg13_lv_pmos w=8.000u l=0.130u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; twice the nmos
xmin3n ic cin vss vss sg13_lv_nmos w=10.000u l=0.130u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; drives two nand inputs, fan-out of 2.5
xmin3p ic cin vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; twice the nmos

* converter from qp
xccqp qp aqp cap_cmim w=5.72u l=5.72u ; four times the converter's gate (0.04999 pF)
xrfqp bqp aqp vss rppd w=0.50u l=38.77u b=0 ; self-bias at the converter's own threshold, settles in 0.2 ns (20000.0 Ohm)
xmqp1n bqp aqp vss vss sg13_lv_nmos w=3.000u l=0.130u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; converter, fan-out of 1.3
xmqp1p bqp aqp hconv vdd sg13_lv_pmos w=6.000u l=0.130u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; twice the nmos, threshold near vdd/2
xmqp2n cqp bqp vss vss sg13_lv_nmos w=4.000u l=0.130u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; fan-out of 2.5
xmqp2p cqp bqp vdd vdd sg13_lv_pmos w=8.000u l=0.130u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; twice the nmos
xmqp3n qcb cqp vss vss sg13_lv_nmos w=10.000u l=0.130u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; drives two nand inputs, fan-out of 2.5
xmqp3p qcb cqp vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; twice the nmos

* converter from qn
xccqn qn aqn cap_cmim w=5.72u l=5.72u ; four times the converter's gate (0.04999 pF)
xrfqn bqn aqn vss rppd w=0.50u l=38.77u b=0 ; self-bias at the converter's own threshold, settles in 0.2 ns (20000.0 Ohm)
xmqn1n bqn aqn vss vss sg13_lv_nmos w=3.000u l=0.130u ng=2 ad=0.57p as=1.02p pd=3.76u ps=7.36u ; converter, fan-out of 1.3
xmqn1p bqn aqn hconv vdd sg13_lv_pmos w=6.000u l=0.130u ng=3 ad=1.44p as=1.44p pd=9.44u ps=9.44u ; twice the nmos, threshold near vdd/2
xmqn2n cqn bqn vss vss sg13_lv_nmos w=4.000u l=0.130u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u ; fan-out of 2.5
xmqn2p cqn bqn vdd vdd sg13_lv_pmos w=8.000u l=0.130u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u ; twice the nmos
xmqn3n qc cqn vss vss sg13_lv_nmos w=10.000u l=0.130u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u ; drives two nand inputs, fan-out of 2.5
xmqn3p qc cqn vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; twice the nmos

* driver of lo0
xmlo0nt lo0b ic lo0s vss sg13_lv_nmos w=18.000u l=0.130u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u ; rise trigger, next to the output, the stack moves the duty 1 % a micron
xmlo0nb lo0s qcb vss vss sg13_lv_nmos w=18.000u l=0.130u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u ; enable, on for the quarter period before the rise, as wide as the trigger
xmlo0pr lo0b ic vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; equal to the fall trigger
xmlo0pe lo0b qcb vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; fall trigger, a third of the output inverter's gate
xmlo0n lo0 lo0b vss vss sg13_lv_nmos w=24.000u l=0.130u ng=10 ad=4.56p as=5.28p pd=27.8u ps=33.2u ; two 96 um switch gates and 40 ff of wire, about 340 ff, fan-out of 3.6
xmlo0p lo0 lo0b vdd vdd sg13_lv_pmos w=36.800u l=0.130u ng=16 ad=6.992p as=7.682p pd=42.88u ps=48.08u ; sets the rise and the peak (1.16 v at tt), trimmed for 25 % duty at tt (0.2 % a micron)

* driver of lo90
xmlo90nt lo90b qc lo90s vss sg13_lv_nmos w=18.000u l=0.130u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u ; rise trigger, next to the output, the stack moves the duty 1 % a micron
xmlo90nb lo90s ic vss vss sg13_lv_nmos w=18.000u l=0.130u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u ; enable, on for the quarter period before the rise, as wide as the trigger
xmlo90pr lo90b qc vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; equal to the fall trigger
xmlo90pe lo90b ic vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; fall trigger, a third of the output inverter's gate
xmlo90n lo90 lo90b vss vss sg13_lv_nmos w=24.000u l=0.130u ng=10 ad=4.56p as=5.28p pd=27.8u ps=33.2u ; two 96 um switch gates and 40 ff of wire, about 340 ff, fan-out of 3.6
xmlo90p lo90 lo90b vdd vdd sg13_lv_pmos w=36.800u l=0.130u ng=16 ad=6.992p as=7.682p pd=42.88u ps=48.08u ; sets the rise and the peak (1.16 v at tt), trimmed for 25 % duty at tt (0.2 % a micron)

* driver of lo180
xmlo180nt lo180b icb lo180s vss sg13_lv_nmos w=18.000u l=0.130u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u ; rise trigger, next to the output, the stack moves the duty 1 % a micron
xmlo180nb lo180s qc vss vss sg13_lv_nmos w=18.000u l=0.130u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u ; enable, on for the quarter period before the rise, as wide as the trigger
xmlo180pr lo180b icb vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; equal to the fall trigger
xmlo180pe lo180b qc vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; fall trigger, a third of the output inverter's gate
xmlo180n lo180 lo180b vss vss sg13_lv_nmos w=24.000u l=0.130u ng=10 ad=4.56p as=5.28p pd=27.8u ps=33.2u ; two 96 um switch gates and 40 ff of wire, about 340 ff, fan-out of 3.6
xmlo180p lo180 lo180b vdd vdd sg13_lv_pmos w=36.800u l=0.130u ng=16 ad=6.992p as=7.682p pd=42.88u ps=48.08u ; sets the rise and the peak (1.16 v at tt), trimmed for 25 % duty at tt (0.2 % a micron)

* driver of lo270
xmlo270nt lo270b qcb lo270s vss sg13_lv_nmos w=18.000u l=0.130u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u ; rise trigger, next to the output, the stack moves the duty 1 % a micron
xmlo270nb lo270s icb vss vss sg13_lv_nmos w=18.000u l=0.130u ng=8 ad=3.42p as=4.095p pd=21.04u ps=26.14u ; enable, on for the quarter period before the rise, as wide as the trigger
xmlo270pr lo270b qcb vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; equal to the fall trigger
xmlo270pe lo270b icb vdd vdd sg13_lv_pmos w=20.000u l=0.130u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u ; fall trigger, a third of the output inverter's gate
xmlo270n lo270 lo270b vss vss sg13_lv_nmos w=24.000u l=0.130u ng=10 ad=4.56p as=5.28p pd=27.8u ps=33.2u ; two 96 um switch gates and 40 ff of wire, about 340 ff, fan-out of 3.6
xmlo270p lo270 lo270b vdd vdd sg13_lv_pmos w=36.800u l=0.130u ng=16 ad=6.992p as=7.682p pd=42.88u ps=48.08u ; sets the rise and the peak (1.16 v at tt), trimmed for 25 % duty at tt (0.2 % a micron)

.include wires/lo.sp
.ends nicbuf_lo
