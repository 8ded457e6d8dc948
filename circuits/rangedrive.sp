.subckt nicbuf_rangedrive lob lob_gate vdd vss

xnin_lob lob_b lob vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_lob lob_b lob vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos

* late copy of lob
* the range switches open only once late has risen, some ns after the banks' low-range switches, so that
* the banks' gate charge leaves vg1 and vg2 through the low range's resistors. they close with lob.
xnearly early lob_b vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; restores lob for the nand
xpearly early lob_b vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; restores lob for the nand
xnslow slow lob_b vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pulls slow down at once, so the range switches close with lob
xpslow slow lob_b vdd vdd sg13_lv_pmos w=0.300u l=2.000u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; slow rise into cslow delays the range switches' opening by 5.5 to 9.5 ns over fast, tt and slow
xcslow slow vss cap_cmim w=5.11u l=5.11u ; load of pslow (0.03999 pF)
xnlate_b late_b slow vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two inverters restore the slow edge for the nand
xplate_b late_b slow vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two inverters restore the slow edge for the nand
xnlate late late_b vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; two inverters restore the slow edge for the nand
xplate late late_b vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; two inverters restore the slow edge for the nand

* nand and last stage
xnnand_early mid_lob early nand vss sg13_lv_nmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand of lob and its late copy, stacked pair twice the inverter's nmos
xnnand_late nand late vss vss sg13_lv_nmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand of lob and its late copy, stacked pair twice the inverter's nmos
xpnand_early mid_lob early vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand of lob and its late copy
xpnand_late mid_lob late vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; nand of lob and its late copy
xnout_lob lob_gate mid_lob vss vss sg13_lv_nmos w=18.080u l=0.130u ng=4 ad=3.435p as=4.791p pd=19.6u ps=29.24u ; fall of 2 ns into the eight range switches, 11.7 pF with wiring, at ss, -20 C, 1.08 V
xpout_lob lob_gate mid_lob vdd vdd sg13_lv_pmos w=36.640u l=0.130u ng=8 ad=6.962p as=8.336p pd=39.68u ps=49.44u ; rise of 2 ns into the eight range switches, 11.7 pF with wiring, at ss, -20 C, 1.08 V

.include wires/rangedrive.sp
.ends nicbuf_rangedrive
