.subckt nicbuf_rangedrive lob lob_gate vdd vss

xnin_lob mid_lob lob vss vss sg13_lv_nmos w=1.000u l=0.130u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; small input, a few fF on the decoder
xpin_lob mid_lob lob vdd vdd sg13_lv_pmos w=2.000u l=0.130u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the nmos
xnout_lob lob_gate mid_lob vss vss sg13_lv_nmos w=17.960u l=0.130u ng=4 ad=3.412p as=4.759p pd=19.48u ps=29.06u ; fall of 2 ns into the eight range switches, 11.6 pF with wiring, at ss, -20 C, 1.08 V
xpout_lob lob_gate mid_lob vdd vdd sg13_lv_pmos w=36.400u l=0.130u ng=8 ad=6.916p as=8.281p pd=39.44u ps=49.14u ; rise of 2 ns into the eight range switches, 11.6 pF with wiring, at ss, -20 C, 1.08 V

.include wires/rangedrive.sp
.ends nicbuf_rangedrive
