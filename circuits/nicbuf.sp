.subckt nicbuf inp inn outp outn vdd vss ibias en range trim3 trim2 trim1 trim0

* logic and bias
xctrl en range trim3 trim2 trim1 trim0 bias_en bias_enb lo lob tb3 tb2 tb1 tb0 ltb3 ltb2 ltb1 ltb0 vdd vss nicbuf_ctrl
xbias ibias bias_en bias_enb ib_cb ib_ota1 ib_ota2 ib_dcoc vcm1 vcm2 vdd vss nicbuf_bias

* gate drivers of the switch arrays
* one bank driver serves both banks of a capacitor, since an off switch's gate couples to its vg
* through the accumulated well and the two sides' currents cancel only on a shared gate net.
xdc1 tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 c1_tb0 c1_tb1 c1_tb2 c1_tb3 c1_lob c1_ltb0 c1_ltb1 c1_ltb2 c1_ltb3 vdd vss nicbuf_bankdrive
xdc2 tb0 tb1 tb2 tb3 lob ltb0 ltb1 ltb2 ltb3 c2_tb0 c2_tb1 c2_tb2 c2_tb3 c2_lob c2_ltb0 c2_ltb1 c2_ltb2 c2_ltb3 vdd vss nicbuf_bankdrive
xdrnet lob rnet_lob vdd vss nicbuf_rangedrive

* current buffer into the biquad's virtual grounds
xcb inp inn vg1p vg1n gatep gaten gatep gaten pbias pbias ib_cb vcm1 bias_en vdd vss nicbuf_cb

* tow-thomas biquad
xota1 vg1p vg1n v1p v1n cm1 cm1 ib_ota1 vcm1 vdd vss nicbuf_ota1
xc1p vg1p v1n c1_tb0 c1_tb1 c1_tb2 c1_tb3 c1_lob c1_ltb0 c1_ltb1 c1_ltb2 c1_ltb3 vss nicbuf_cbank
xc1n vg1n v1p c1_tb0 c1_tb1 c1_tb2 c1_tb3 c1_lob c1_ltb0 c1_ltb1 c1_ltb2 c1_ltb3 vss nicbuf_cbank
xota2 vg2p vg2n outp outn cm2 cm2 lo lob ib_ota2 vcm2 vdd vss nicbuf_ota2
xc2p vg2p outn c2_tb0 c2_tb1 c2_tb2 c2_tb3 c2_lob c2_ltb0 c2_ltb1 c2_ltb2 c2_ltb3 vss nicbuf_cbank
xc2n vg2n outp c2_tb0 c2_tb1 c2_tb2 c2_tb3 c2_lob c2_ltb0 c2_ltb1 c2_ltb2 c2_ltb3 vss nicbuf_cbank
xrnet vg1p vg1n v1p v1n vg2p vg2n outp outn rnet_lob vdd vss nicbuf_rnet

* offset loop
xdcoc outp outn vg1p vg1n lo lob cmdc cmdc ib_dcoc vcm2 vdd vss nicbuf_dcoc

.include wires/nicbuf.sp
.ends nicbuf
