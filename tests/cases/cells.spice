* a few kit cells, ports in the order of the kit's sg13g2_stdcell.spice
.subckt sg13g2_buf_1 X A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XN1 X net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XP1 X net1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN1 net1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
.ends
.subckt sg13g2_nor2b_1 Y A B_N VDD VSS
XN0 net1 B_N VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1
XP0 net1 B_N VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1
XN1 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XN2 Y net1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
XP1 net2 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
XP2 Y net1 net2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1
.ends
.subckt sg13g2_decap_4 VDD VSS
XN0 VSS VDD VSS VSS sg13_lv_nmos w=420.00n l=1.000u ng=1
XP0 VDD VSS VDD VDD sg13_lv_pmos w=1.000u l=1.000u ng=1
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
