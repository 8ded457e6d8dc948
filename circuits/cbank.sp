.subckt nicbuf_cbank vg out tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 vss

* fixed part, always in
xcfix vg out cap_cmim w=62.69u l=62.69u ; 13 MHz at code 6, where the typical corner trims, less the off switches (5.905 pF)

* trim units, switch at the vg end with its well on vg
xst0 trim0 tb0 vg vg sg13_lv_pmos w=30.000u l=0.130u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u ; trim bit, same time constant as the low-range switch (at most 281.09 Ohm at ss, -20 C, 1.08 V)
xct0 trim0 out cap_cmim w=13.17u l=13.17u ; trim bit 0, 3.7% of cfix a step (0.2623 pF)
xst1 trim1 tb1 vg vg sg13_lv_pmos w=60.000u l=0.130u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u ; trim bit, same time constant as the low-range switch (at most 140.55 Ohm at ss, -20 C, 1.08 V)
xct1 trim1 out cap_cmim w=18.64u l=18.64u ; trim bit 1, 3.7% of cfix a step (0.5242 pF)
xst2 trim2 tb2 vg vg sg13_lv_pmos w=115.000u l=0.130u ng=23 ad=22.6p as=22.6p pd=129u ps=129u ; trim bit, same time constant as the low-range switch (at most 70.27 Ohm at ss, -20 C, 1.08 V)
xct2 trim2 out cap_cmim w=26.38u l=26.38u ; trim bit 2, 3.7% of cfix a step (1.048 pF)
xst3 trim3 tb3 vg vg sg13_lv_pmos w=230.000u l=0.130u ng=46 ad=43.7p as=45.2p pd=247.5u ps=258.1u ; trim bit, same time constant as the low-range switch (at most 35.14 Ohm at ss, -20 C, 1.08 V)
xct3 trim3 out cap_cmim w=37.34u l=37.34u ; trim bit 3, 3.7% of cfix a step (2.097 pF)

* low-range unit, (k-1) cfix
xsl low lob vg vg sg13_lv_pmos w=2665.000u l=0.130u ng=533 ad=507.1p as=507.1p pd=2873u ps=2873u ; low-range unit, 3 Ohm (at most 3.00 Ohm at ss, -20 C, 1.08 V)
xcl0 low out cap_cmim w=64.82u l=64.82u ; a quarter of (k-1) cfix, four in parallel, with the off switches' share (6.313 pF)
xcl1 low out cap_cmim w=64.82u l=64.82u ; another quarter of the low-range unit
xcl2 low out cap_cmim w=64.82u l=64.82u ; another quarter of the low-range unit
xcl3 low out cap_cmim w=64.82u l=64.82u ; another quarter of the low-range unit

* low-range trim units
xslt0 lowtrim0 ltb0 vg vg sg13_lv_pmos w=100.000u l=0.130u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u ; low-range trim bit, same time constant (at most 81.08 Ohm at ss, -20 C, 1.08 V)
xclt0 lowtrim0 out cap_cmim w=24.56u l=24.56u ; low-range trim bit 0, (k-1) times its unit (0.9087 pF)
xslt1 lowtrim1 ltb1 vg vg sg13_lv_pmos w=200.000u l=0.130u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u ; low-range trim bit, same time constant (at most 40.54 Ohm at ss, -20 C, 1.08 V)
xclt1 lowtrim1 out cap_cmim w=34.75u l=34.75u ; low-range trim bit 1, (k-1) times its unit (1.817 pF)
xslt2 lowtrim2 ltb2 vg vg sg13_lv_pmos w=395.000u l=0.130u ng=79 ad=75.8p as=75.8p pd=430.3u ps=430.3u ; low-range trim bit, same time constant (at most 20.27 Ohm at ss, -20 C, 1.08 V)
xclt2 lowtrim2 out cap_cmim w=49.17u l=49.17u ; low-range trim bit 2, (k-1) times its unit (3.634 pF)
xslt3 lowtrim3 ltb3 vg vg sg13_lv_pmos w=790.000u l=0.130u ng=158 ad=150.1p as=151.6p pd=850u ps=860.6u ; low-range trim bit, same time constant (at most 10.14 Ohm at ss, -20 C, 1.08 V)
xclt3 lowtrim3 out cap_cmim w=69.56u l=69.56u ; low-range trim bit 3, (k-1) times its unit (7.269 pF)

.include wires/cbank.sp
.ends nicbuf_cbank
