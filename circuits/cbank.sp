.subckt nicbuf_cbank vg out tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 vss

* fixed part, always in
xcfix vg out cap_cmim w=56.24u l=56.24u ; code 1 gives 0.75 of the 13 MHz value, off switches and half of r2's included (4.753 pF)

* trim units, switch at the vg end with its well on vg
* an idle unit's plate is held at vg's level by a long nmos on its switch's gate, so that selecting
* or dropping a unit moves no charge. left floating it sits wherever leakage and the last range
* change put it. held at vss it took 20 pC from vg on selection and drifted back over microseconds.
xst0 trim0 tb0 vg vg sg13_lv_pmos w=55.000u l=0.130u ng=11 ad=11.2p as=11.2p pd=64.48u ps=64.48u ; trim bit, same time constant as the low-range switch (at most 165.89 Ohm at ss, -20 C, 1.08 V)
xht0 trim0 tb0 vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xct0 trim0 out cap_cmim w=15.94u l=15.94u ; trim bit 0, steps the bank by 6.09% of its code-0 value with its off switch (0.3837 pF)
xst1 trim1 tb1 vg vg sg13_lv_pmos w=105.000u l=0.130u ng=21 ad=20.7p as=20.7p pd=118.3u ps=118.3u ; trim bit, same time constant as the low-range switch (at most 83.05 Ohm at ss, -20 C, 1.08 V)
xht1 trim1 tb1 vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xct1 trim1 out cap_cmim w=22.55u l=22.55u ; trim bit 1, steps the bank by 6.09% of its code-0 value with its off switch (0.7664 pF)
xst2 trim2 tb2 vg vg sg13_lv_pmos w=210.000u l=0.130u ng=42 ad=39.9p as=41.4p pd=226u ps=236.6u ; trim bit, same time constant as the low-range switch (at most 41.53 Ohm at ss, -20 C, 1.08 V)
xht2 trim2 tb2 vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xct2 trim2 out cap_cmim w=31.91u l=31.91u ; trim bit 2, steps the bank by 6.09% of its code-0 value with its off switch (1.532 pF)
xst3 trim3 tb3 vg vg sg13_lv_pmos w=415.000u l=0.130u ng=83 ad=79.6p as=79.6p pd=451.8u ps=451.8u ; trim bit, same time constant as the low-range switch (at most 20.77 Ohm at ss, -20 C, 1.08 V)
xht3 trim3 tb3 vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xct3 trim3 out cap_cmim w=45.15u l=45.15u ; trim bit 3, steps the bank by 6.09% of its code-0 value with its off switch (3.065 pF)

* low-range unit, (k-1) times the high-range bank
xsl low lob vg vg sg13_lv_pmos w=2840.000u l=0.130u ng=568 ad=539.6p as=541.1p pd=3056u ps=3066u ; low-range unit, 3 Ohm (at most 3.00 Ohm at ss, -20 C, 1.08 V)
xhl low lob vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xcl0 low out cap_cmim w=60.37u l=60.37u ; a quarter of the low-range unit, which makes the bank k times that of the high range (5.476 pF)
xcl1 low out cap_cmim w=60.37u l=60.37u ; another quarter of the low-range unit (5.476 pF)
xcl2 low out cap_cmim w=60.37u l=60.37u ; another quarter of the low-range unit (5.476 pF)
xcl3 low out cap_cmim w=60.37u l=60.37u ; another quarter of the low-range unit (5.476 pF)

* low-range trim units
xslt0 lowtrim0 ltb0 vg vg sg13_lv_pmos w=180.000u l=0.130u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u ; low-range trim bit, same time constant (at most 47.87 Ohm at ss, -20 C, 1.08 V)
xhlt0 lowtrim0 ltb0 vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xclt0 lowtrim0 out cap_cmim w=29.72u l=29.72u ; low-range trim bit 0, (k-1) times its unit (1.33 pF)
xslt1 lowtrim1 ltb1 vg vg sg13_lv_pmos w=360.000u l=0.130u ng=72 ad=68.4p as=69.9p pd=387.4u ps=398u ; low-range trim bit, same time constant (at most 23.96 Ohm at ss, -20 C, 1.08 V)
xhlt1 lowtrim1 ltb1 vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xclt1 lowtrim1 out cap_cmim w=42.03u l=42.03u ; low-range trim bit 1, (k-1) times its unit (2.657 pF)
xslt2 lowtrim2 ltb2 vg vg sg13_lv_pmos w=715.000u l=0.130u ng=143 ad=136.6p as=136.6p pd=774.6u ps=774.6u ; low-range trim bit, same time constant (at most 11.98 Ohm at ss, -20 C, 1.08 V)
xhlt2 lowtrim2 ltb2 vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xclt2 lowtrim2 out cap_cmim w=59.47u l=59.47u ; low-range trim bit 2, (k-1) times its unit (5.315 pF)
xslt3 lowtrim3 ltb3 vg vg sg13_lv_pmos w=1425.000u l=0.130u ng=285 ad=271.5p as=271.5p pd=1539u ps=1539u ; low-range trim bit, same time constant (at most 5.99 Ohm at ss, -20 C, 1.08 V)
xhlt3 lowtrim3 ltb3 vg vss sg13_lv_nmos w=0.150u l=20.000u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u ; holds the idle plate at vg's level so that selecting it moves no charge, 1.7 MOhm or more
xclt3 lowtrim3 out cap_cmim w=84.11u l=84.11u ; low-range trim bit 3, (k-1) times its unit (10.63 pF)

.include wires/cbank.sp
.ends nicbuf_cbank
