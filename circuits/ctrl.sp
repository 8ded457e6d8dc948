.subckt nicbuf_ctrl en range trim3 trim2 trim1 trim0 bias_en bias_enb lo lob tb3 tb2 tb1 tb0 ltb3 ltb2 ltb1 ltb0 vdd vss

* enable
xenb bias_enb en vdd vss sg13g2_inv_1
xen bias_en bias_enb vdd vss sg13g2_inv_1

* range: lo is the low range, gated by enable
xlo lo bias_enb range vdd vss sg13g2_nor2_1
* lob drives about 30 pF of switch gates in the network and the banks
xlob lob lo vdd vss sg13g2_inv_8

* trim units, active low
xtb3 tb3 bias_en trim3 vdd vss sg13g2_nand2_2
xtb2 tb2 bias_en trim2 vdd vss sg13g2_nand2_2
xtb1 tb1 bias_en trim1 vdd vss sg13g2_nand2_2
xtb0 tb0 bias_en trim0 vdd vss sg13g2_nand2_2

* low-range trim units, active low
xltb3 ltb3 lo trim3 vdd vss sg13g2_nand2_2
xltb2 ltb2 lo trim2 vdd vss sg13g2_nand2_2
xltb1 ltb1 lo trim1 vdd vss sg13g2_nand2_2
xltb0 ltb0 lo trim0 vdd vss sg13g2_nand2_2

.ends nicbuf_ctrl
