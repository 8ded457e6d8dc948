.subckt nicbuf_cbank vg out tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 vss

* fixed part, always in
xcfix vg out cap_cmim w=58.54u l=58.54u ; code 1 gives 0.75 of the 13 MHz value, off switches and half of r2's included (5.15 pF)

* trim units, switch at the vg end with its well on vg
* an idle unit's plate is held at vss by a long nmos on its switch's gate. left floating it
* sits wherever leakage and the last range change put it, which forward-biases the switch's
* junction and moves the corner until leakage restores it.
xst0 trim0 tb0 vg vg sg13_lv_pmos w=50.000u l=0.130u ng=10 ad=9.5p as=11p pd=53.8u ps=64.4u ; trim bit, same time constant as the low-range switch (at most 167.56 Ohm at ss, -20 C, 1.08 V)
xht0 trim0 tb0 vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xct0 trim0 out cap_cmim w=15.86u l=15.86u ; trim bit 0, steps the bank by 6.09% of its code-0 value with its off switch (0.3798 pF)
xst1 trim1 tb1 vg vg sg13_lv_pmos w=100.000u l=0.130u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u ; trim bit, same time constant as the low-range switch (at most 83.72 Ohm at ss, -20 C, 1.08 V)
xht1 trim1 tb1 vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xct1 trim1 out cap_cmim w=22.46u l=22.46u ; trim bit 1, steps the bank by 6.09% of its code-0 value with its off switch (0.7603 pF)
xst2 trim2 tb2 vg vg sg13_lv_pmos w=195.000u l=0.130u ng=39 ad=37.8p as=37.8p pd=215.1u ps=215.1u ; trim bit, same time constant as the low-range switch (at most 41.90 Ohm at ss, -20 C, 1.08 V)
xht2 trim2 tb2 vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xct2 trim2 out cap_cmim w=31.77u l=31.77u ; trim bit 2, steps the bank by 6.09% of its code-0 value with its off switch (1.519 pF)
xst3 trim3 tb3 vg vg sg13_lv_pmos w=385.000u l=0.130u ng=77 ad=73.9p as=73.9p pd=419.6u ps=419.6u ; trim bit, same time constant as the low-range switch (at most 20.95 Ohm at ss, -20 C, 1.08 V)
xht3 trim3 tb3 vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xct3 trim3 out cap_cmim w=44.95u l=44.95u ; trim bit 3, steps the bank by 6.09% of its code-0 value with its off switch (3.038 pF)

* low-range unit, (k-1) times the high-range bank
xsl low lob vg vg sg13_lv_pmos w=2665.000u l=0.130u ng=533 ad=507.1p as=507.1p pd=2873u ps=2873u ; low-range unit, 3 Ohm (at most 3.00 Ohm at ss, -20 C, 1.08 V)
xhl low lob vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xcl0 low out cap_cmim w=60.12u l=60.12u ; a quarter of the low-range unit, which makes the bank k times that of the high range (5.431 pF)
xcl1 low out cap_cmim w=60.12u l=60.12u ; another quarter of the low-range unit (5.431 pF)
xcl2 low out cap_cmim w=60.12u l=60.12u ; another quarter of the low-range unit (5.431 pF)
xcl3 low out cap_cmim w=60.12u l=60.12u ; another quarter of the low-range unit (5.431 pF)

* low-range trim units
xslt0 lowtrim0 ltb0 vg vg sg13_lv_pmos w=170.000u l=0.130u ng=34 ad=32.3p as=33.8p pd=182.9u ps=193.5u ; low-range trim bit, same time constant (at most 48.32 Ohm at ss, -20 C, 1.08 V)
xhlt0 lowtrim0 ltb0 vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xclt0 lowtrim0 out cap_cmim w=29.58u l=29.58u ; low-range trim bit 0, (k-1) times its unit (1.317 pF)
xslt1 lowtrim1 ltb1 vg vg sg13_lv_pmos w=335.000u l=0.130u ng=67 ad=64.4p as=64.4p pd=365.8u ps=365.8u ; low-range trim bit, same time constant (at most 24.15 Ohm at ss, -20 C, 1.08 V)
xhlt1 lowtrim1 ltb1 vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xclt1 lowtrim1 out cap_cmim w=41.86u l=41.86u ; low-range trim bit 1, (k-1) times its unit (2.635 pF)
xslt2 lowtrim2 ltb2 vg vg sg13_lv_pmos w=665.000u l=0.130u ng=133 ad=127.1p as=127.1p pd=720.8u ps=720.8u ; low-range trim bit, same time constant (at most 12.08 Ohm at ss, -20 C, 1.08 V)
xhlt2 lowtrim2 ltb2 vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xclt2 lowtrim2 out cap_cmim w=59.21u l=59.21u ; low-range trim bit 2, (k-1) times its unit (5.268 pF)
xslt3 lowtrim3 ltb3 vg vg sg13_lv_pmos w=1325.000u l=0.130u ng=265 ad=252.5p as=252.5p pd=1431u ps=1431u ; low-range trim bit, same time constant (at most 6.04 Ohm at ss, -20 C, 1.08 V)
xhlt3 lowtrim3 ltb3 vss vss sg13_lv_nmos w=0.300u l=5.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; holds the idle plate at vss, so that its switch's junction stays reverse-biased
xclt3 lowtrim3 out cap_cmim w=83.74u l=83.74u ; low-range trim bit 3, (k-1) times its unit (10.53 pF)

.include wires/cbank.sp
.ends nicbuf_cbank
