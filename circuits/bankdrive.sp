.subckt nicbuf_bankdrive tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 tb0_gate tb1_gate tb2_gate tb3_gate lob_gate ltb0_gate ltb1_gate ltb2_gate ltb3_gate vdd vss

* trim units
xnin_tb0 mid_tb0 tb0 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_tb0 mid_tb0 tb0 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_tb0 tb0_gate mid_tb0 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; first stage's size, already faster than 2 ns into st0 and its hold in both banks (0.264 pF with wiring)
xpout_tb0 tb0_gate mid_tb0 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; first stage's size, already faster than 2 ns into st0 and its hold in both banks (0.264 pF with wiring)
xnin_tb1 mid_tb1 tb1 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_tb1 mid_tb1 tb1 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_tb1 tb1_gate mid_tb1 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; first stage's size, already faster than 2 ns into st1 and its hold in both banks (0.42 pF with wiring)
xpout_tb1 tb1_gate mid_tb1 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; first stage's size, already faster than 2 ns into st1 and its hold in both banks (0.42 pF with wiring)
xnin_tb2 mid_tb2 tb2 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_tb2 mid_tb2 tb2 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_tb2 tb2_gate mid_tb2 vss vss sg13_lv_nmos w=1.150u l=0.130u ng=1 ad=0.391p as=0.391p pd=2.98u ps=2.98u ; fall of 2 ns into st2 and its hold in both banks, 0.747 pF with wiring, at ss, -20 C, 1.08 V
xpout_tb2 tb2_gate mid_tb2 vdd vdd sg13_lv_pmos w=2.340u l=0.130u ng=1 ad=0.7956p as=0.7956p pd=5.36u ps=5.36u ; rise of 2 ns into st2 and its hold in both banks, 0.747 pF with wiring, at ss, -20 C, 1.08 V
xnin_tb3 mid_tb3 tb3 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_tb3 mid_tb3 tb3 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_tb3 tb3_gate mid_tb3 vss vss sg13_lv_nmos w=2.160u l=0.130u ng=1 ad=0.7344p as=0.7344p pd=5u ps=5u ; fall of 2 ns into st3 and its hold in both banks, 1.4 pF with wiring, at ss, -20 C, 1.08 V
xpout_tb3 tb3_gate mid_tb3 vdd vdd sg13_lv_pmos w=4.370u l=0.130u ng=1 ad=1.486p as=1.486p pd=9.42u ps=9.42u ; rise of 2 ns into st3 and its hold in both banks, 1.4 pF with wiring, at ss, -20 C, 1.08 V

* low-range unit
xnin_lob mid_lob lob vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_lob mid_lob lob vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_lob lob_gate mid_lob vss vss sg13_lv_nmos w=13.860u l=0.130u ng=3 ad=3.326p as=3.326p pd=19.92u ps=19.92u ; fall of 2 ns into sl and its hold in both banks, 8.99 pF with wiring, at ss, -20 C, 1.08 V
xpout_lob lob_gate mid_lob vdd vdd sg13_lv_pmos w=28.140u l=0.130u ng=6 ad=5.347p as=6.754p pd=30.42u ps=40.4u ; rise of 2 ns into sl and its hold in both banks, 8.99 pF with wiring, at ss, -20 C, 1.08 V

* low-range trim units
xnin_ltb0 mid_ltb0 ltb0 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_ltb0 mid_ltb0 ltb0 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_ltb0 ltb0_gate mid_ltb0 vss vss sg13_lv_nmos w=1.010u l=0.130u ng=1 ad=0.3434p as=0.3434p pd=2.7u ps=2.7u ; fall of 2 ns into slt0 and its hold in both banks, 0.654 pF with wiring, at ss, -20 C, 1.08 V
xpout_ltb0 ltb0_gate mid_ltb0 vdd vdd sg13_lv_pmos w=2.050u l=0.130u ng=1 ad=0.697p as=0.697p pd=4.78u ps=4.78u ; rise of 2 ns into slt0 and its hold in both banks, 0.654 pF with wiring, at ss, -20 C, 1.08 V
xnin_ltb1 mid_ltb1 ltb1 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_ltb1 mid_ltb1 ltb1 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_ltb1 ltb1_gate mid_ltb1 vss vss sg13_lv_nmos w=1.870u l=0.130u ng=1 ad=0.6358p as=0.6358p pd=4.42u ps=4.42u ; fall of 2 ns into slt1 and its hold in both banks, 1.22 pF with wiring, at ss, -20 C, 1.08 V
xpout_ltb1 ltb1_gate mid_ltb1 vdd vdd sg13_lv_pmos w=3.800u l=0.130u ng=1 ad=1.292p as=1.292p pd=8.28u ps=8.28u ; rise of 2 ns into slt1 and its hold in both banks, 1.22 pF with wiring, at ss, -20 C, 1.08 V
xnin_ltb2 mid_ltb2 ltb2 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_ltb2 mid_ltb2 ltb2 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_ltb2 ltb2_gate mid_ltb2 vss vss sg13_lv_nmos w=3.600u l=0.130u ng=1 ad=1.224p as=1.224p pd=7.88u ps=7.88u ; fall of 2 ns into slt2 and its hold in both banks, 2.33 pF with wiring, at ss, -20 C, 1.08 V
xpout_ltb2 ltb2_gate mid_ltb2 vdd vdd sg13_lv_pmos w=7.300u l=0.130u ng=2 ad=1.387p as=2.482p pd=8.06u ps=15.96u ; rise of 2 ns into slt2 and its hold in both banks, 2.33 pF with wiring, at ss, -20 C, 1.08 V
xnin_ltb3 mid_ltb3 ltb3 vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_ltb3 mid_ltb3 ltb3 vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_ltb3 ltb3_gate mid_ltb3 vss vss sg13_lv_nmos w=7.040u l=0.130u ng=2 ad=1.338p as=2.394p pd=7.8u ps=15.44u ; fall of 2 ns into slt3 and its hold in both banks, 4.56 pF with wiring, at ss, -20 C, 1.08 V
xpout_ltb3 ltb3_gate mid_ltb3 vdd vdd sg13_lv_pmos w=14.280u l=0.130u ng=3 ad=3.427p as=3.427p pd=20.48u ps=20.48u ; rise of 2 ns into slt3 and its hold in both banks, 4.56 pF with wiring, at ss, -20 C, 1.08 V

.include wires/bankdrive.sp
.ends nicbuf_bankdrive
