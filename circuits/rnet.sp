.subckt nicbuf_rnet vg1p vg1n v1p v1n vg2p vg2n v2p v2n lob vdd vss

* r3, feedback from the far output, sets 2 r3 of transimpedance
xr3p v2n vg1p vss rppd w=2.00u l=7.53u b=0 ; r3 of the high range, makes up the typical loss (1008.0 Ohm)
xsr3p r3p_unit lob vg1p vg1p sg13_lv_pmos w=1375.000u l=0.130u ng=275 ad=262p as=262p pd=1485u ps=1485u ; 2 % of the 290.9 Ohm unit that divides r3 by k (at most 5.82 Ohm at ss, -20 C, 1.08 V)
xur3p v2n r3p_unit vss rppd w=4.00u l=4.18u b=0 ; unit r/(k-1) less the switch's typical 2.8 Ohm (288.0 Ohm)
xr3n v2p vg1n vss rppd w=2.00u l=7.53u b=0 ; r3 of the high range, makes up the typical loss (1008.0 Ohm)
xsr3n r3n_unit lob vg1n vg1n sg13_lv_pmos w=1375.000u l=0.130u ng=275 ad=262p as=262p pd=1485u ps=1485u ; 2 % of the 290.9 Ohm unit that divides r3 by k (at most 5.82 Ohm at ss, -20 C, 1.08 V)
xur3n v2p r3n_unit vss rppd w=4.00u l=4.18u b=0 ; unit r/(k-1) less the switch's typical 2.8 Ohm (288.0 Ohm)

* r2, damping across c1, sets q
xr2p v1n vg1p vss rppd w=2.00u l=7.47u b=0 ; r2 of the high range, 1000.2 Ohm
xsr2p r2p_unit lob vg1p vg1p sg13_lv_pmos w=1385.000u l=0.130u ng=277 ad=263.9p as=263.9p pd=1496u ps=1496u ; 2 % of the 288.4 Ohm unit that divides r2 by k (at most 5.77 Ohm at ss, -20 C, 1.08 V)
xur2p v1n r2p_unit vss rppd w=4.00u l=4.14u b=0 ; unit r/(k-1) less the switch's typical 2.8 Ohm (285.4 Ohm)
xr2n v1p vg1n vss rppd w=2.00u l=7.47u b=0 ; r2 of the high range, 1000.2 Ohm
xsr2n r2n_unit lob vg1n vg1n sg13_lv_pmos w=1385.000u l=0.130u ng=277 ad=263.9p as=263.9p pd=1496u ps=1496u ; 2 % of the 288.4 Ohm unit that divides r2 by k (at most 5.77 Ohm at ss, -20 C, 1.08 V)
xur2n v1p r2n_unit vss rppd w=4.00u l=4.14u b=0 ; unit r/(k-1) less the switch's typical 2.8 Ohm (285.4 Ohm)

* r4, between the integrators
xr4p v1p vg2p vss rppd w=2.00u l=15.21u b=0 ; r4 of the high range, 2000.3 Ohm
xsr4p r4p_unit lob vg2p vg2p sg13_lv_pmos w=695.000u l=0.130u ng=139 ad=132.8p as=132.8p pd=753.1u ps=753.1u ; 2 % of the 576.9 Ohm unit that divides r4 by k (at most 11.54 Ohm at ss, -20 C, 1.08 V)
xur4p v1p r4p_unit vss rppd w=4.00u l=8.56u b=0 ; unit r/(k-1) less the switch's typical 5.6 Ohm (571.4 Ohm)
xr4n v1n vg2n vss rppd w=2.00u l=15.21u b=0 ; r4 of the high range, 2000.3 Ohm
xsr4n r4n_unit lob vg2n vg2n sg13_lv_pmos w=695.000u l=0.130u ng=139 ad=132.8p as=132.8p pd=753.1u ps=753.1u ; 2 % of the 576.9 Ohm unit that divides r4 by k (at most 11.54 Ohm at ss, -20 C, 1.08 V)
xur4n v1n r4n_unit vss rppd w=4.00u l=8.56u b=0 ; unit r/(k-1) less the switch's typical 5.6 Ohm (571.4 Ohm)

* rcm from vdd, switch at the vdd end
xrcmp vdd vg1p vss rppd w=2.00u l=15.21u b=0 ; rcm = 2 r3 puts vg1 at 2vdd/3, 2000.3 Ohm
xsrcmp rcmp_unit lob vdd vdd sg13_lv_pmos w=265.000u l=0.130u ng=53 ad=51.1p as=51.1p pd=290.4u ps=290.4u ; 2 % of the 576.9 Ohm unit that divides rcm by k (at most 11.54 Ohm at ss, 85 C, 1.08 V)
xurcmp rcmp_unit vg1p vss rppd w=4.00u l=8.53u b=0 ; unit r/(k-1) less the switch's typical 7.7 Ohm (569.4 Ohm)
xrcmn vdd vg1n vss rppd w=2.00u l=15.21u b=0 ; rcm = 2 r3 puts vg1 at 2vdd/3, 2000.3 Ohm
xsrcmn rcmn_unit lob vdd vdd sg13_lv_pmos w=265.000u l=0.130u ng=53 ad=51.1p as=51.1p pd=290.4u ps=290.4u ; 2 % of the 576.9 Ohm unit that divides rcm by k (at most 11.54 Ohm at ss, 85 C, 1.08 V)
xurcmn rcmn_unit vg1n vss rppd w=4.00u l=8.53u b=0 ; unit r/(k-1) less the switch's typical 7.7 Ohm (569.4 Ohm)

.include wires/rnet.sp
.ends nicbuf_rnet
