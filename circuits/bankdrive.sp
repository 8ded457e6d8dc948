.subckt nicbuf_bankdrive tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 tb0_gate tb1_gate tb2_gate tb3_gate lob_gate ltb0_gate ltb1_gate ltb2_gate ltb3_gate vdd vss

* trim units
xnin_tb0 mid_tb0 tb0 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_tb0 mid_tb0 tb0 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_tb0 tb0_gate mid_tb0 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; first stage's size, already faster than 2 ns into st0 and its hold in both banks (0.212 pF with wiring)
xpout_tb0 tb0_gate mid_tb0 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; first stage's size, already faster than 2 ns into st0 and its hold in both banks (0.212 pF with wiring)
xnin_tb1 mid_tb1 tb1 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_tb1 mid_tb1 tb1 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_tb1 tb1_gate mid_tb1 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; first stage's size, already faster than 2 ns into st1 and its hold in both banks (0.368 pF with wiring)
xpout_tb1 tb1_gate mid_tb1 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; first stage's size, already faster than 2 ns into st1 and its hold in both banks (0.368 pF with wiring)
xnin_tb2 mid_tb2 tb2 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_tb2 mid_tb2 tb2 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_tb2 tb2_gate mid_tb2 vss vss sg13_lv_nmos w=1.030u l=0.130u ng=1 ad=0.3502p as=0.3502p pd=2.74u ps=2.74u ; fall of 2 ns into st2 and its hold in both banks, 0.664 pF with wiring, at ss, -20 C, 1.08 V
xpout_tb2 tb2_gate mid_tb2 vdd vdd sg13_lv_pmos w=2.080u l=0.130u ng=1 ad=0.7072p as=0.7072p pd=4.84u ps=4.84u ; rise of 2 ns into st2 and its hold in both banks, 0.664 pF with wiring, at ss, -20 C, 1.08 V
xnin_tb3 mid_tb3 tb3 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_tb3 mid_tb3 tb3 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_tb3 tb3_gate mid_tb3 vss vss sg13_lv_nmos w=1.960u l=0.130u ng=1 ad=0.6664p as=0.6664p pd=4.6u ps=4.6u ; fall of 2 ns into st3 and its hold in both banks, 1.27 pF with wiring, at ss, -20 C, 1.08 V
xpout_tb3 tb3_gate mid_tb3 vdd vdd sg13_lv_pmos w=3.970u l=0.130u ng=1 ad=1.35p as=1.35p pd=8.62u ps=8.62u ; rise of 2 ns into st3 and its hold in both banks, 1.27 pF with wiring, at ss, -20 C, 1.08 V

* low-range unit
xnin_lob mid_lob lob vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_lob mid_lob lob vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_lob lob_gate mid_lob vss vss sg13_lv_nmos w=12.990u l=0.130u ng=3 ad=3.118p as=3.118p pd=18.76u ps=18.76u ; fall of 2 ns into sl and its hold in both banks, 8.41 pF with wiring, at ss, -20 C, 1.08 V
xpout_lob lob_gate mid_lob vdd vdd sg13_lv_pmos w=26.340u l=0.130u ng=6 ad=5.005p as=6.322p pd=28.62u ps=38u ; rise of 2 ns into sl and its hold in both banks, 8.41 pF with wiring, at ss, -20 C, 1.08 V

* low-range trim units
xnin_ltb0 mid_ltb0 ltb0 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_ltb0 mid_ltb0 ltb0 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_ltb0 ltb0_gate mid_ltb0 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; first stage's size, already faster than 2 ns into slt0 and its hold in both banks (0.586 pF with wiring)
xpout_ltb0 ltb0_gate mid_ltb0 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; first stage's size, already faster than 2 ns into slt0 and its hold in both banks (0.586 pF with wiring)
xnin_ltb1 mid_ltb1 ltb1 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_ltb1 mid_ltb1 ltb1 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_ltb1 ltb1_gate mid_ltb1 vss vss sg13_lv_nmos w=1.700u l=0.130u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u ; fall of 2 ns into slt1 and its hold in both banks, 1.1 pF with wiring, at ss, -20 C, 1.08 V
xpout_ltb1 ltb1_gate mid_ltb1 vdd vdd sg13_lv_pmos w=3.450u l=0.130u ng=1 ad=1.173p as=1.173p pd=7.58u ps=7.58u ; rise of 2 ns into slt1 and its hold in both banks, 1.1 pF with wiring, at ss, -20 C, 1.08 V
xnin_ltb2 mid_ltb2 ltb2 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_ltb2 mid_ltb2 ltb2 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_ltb2 ltb2_gate mid_ltb2 vss vss sg13_lv_nmos w=3.300u l=0.130u ng=1 ad=1.122p as=1.122p pd=7.28u ps=7.28u ; fall of 2 ns into slt2 and its hold in both banks, 2.14 pF with wiring, at ss, -20 C, 1.08 V
xpout_ltb2 ltb2_gate mid_ltb2 vdd vdd sg13_lv_pmos w=6.700u l=0.130u ng=2 ad=1.273p as=2.278p pd=7.46u ps=14.76u ; rise of 2 ns into slt2 and its hold in both banks, 2.14 pF with wiring, at ss, -20 C, 1.08 V
xnin_ltb3 mid_ltb3 ltb3 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_ltb3 mid_ltb3 ltb3 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_ltb3 ltb3_gate mid_ltb3 vss vss sg13_lv_nmos w=6.500u l=0.130u ng=2 ad=1.235p as=2.21p pd=7.26u ps=14.36u ; fall of 2 ns into slt3 and its hold in both banks, 4.21 pF with wiring, at ss, -20 C, 1.08 V
xpout_ltb3 ltb3_gate mid_ltb3 vdd vdd sg13_lv_pmos w=13.170u l=0.130u ng=3 ad=3.161p as=3.161p pd=19u ps=19u ; rise of 2 ns into slt3 and its hold in both banks, 4.21 pF with wiring, at ss, -20 C, 1.08 V

.include wires/bankdrive.sp
.ends nicbuf_bankdrive
