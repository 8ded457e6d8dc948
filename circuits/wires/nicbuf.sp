* estimated wire loads between the blocks of nicbuf, dropped once the channel is drawn
xwinp inp vss cparasitic c=50f
xwinn inn vss cparasitic c=50f
xwvg1p vg1p vss cparasitic c=60f
xwvg1n vg1n vss cparasitic c=60f
xwv1p v1p vss cparasitic c=60f
xwv1n v1n vss cparasitic c=60f
xwvg2p vg2p vss cparasitic c=60f
xwvg2n vg2n vss cparasitic c=60f
xwoutp outp vss cparasitic c=80f
xwoutn outn vss cparasitic c=80f
xwlob lob vss cparasitic c=100f

* decoder to the gate drivers, across the channel
xwtb0 tb0 vss cparasitic c=20f
xwtb1 tb1 vss cparasitic c=20f
xwtb2 tb2 vss cparasitic c=20f
xwtb3 tb3 vss cparasitic c=20f
xwltb0 ltb0 vss cparasitic c=20f
xwltb1 ltb1 vss cparasitic c=20f
xwltb2 ltb2 vss cparasitic c=20f
xwltb3 ltb3 vss cparasitic c=20f

* gate drivers to their switch arrays, two banks each
xwc1_tb0 c1_tb0 vss cparasitic c=20f
xwc1_tb1 c1_tb1 vss cparasitic c=20f
xwc1_tb2 c1_tb2 vss cparasitic c=20f
xwc1_tb3 c1_tb3 vss cparasitic c=30f
xwc1_lob c1_lob vss cparasitic c=60f
xwc1_ltb0 c1_ltb0 vss cparasitic c=20f
xwc1_ltb1 c1_ltb1 vss cparasitic c=20f
xwc1_ltb2 c1_ltb2 vss cparasitic c=30f
xwc1_ltb3 c1_ltb3 vss cparasitic c=40f
xwc2_tb0 c2_tb0 vss cparasitic c=20f
xwc2_tb1 c2_tb1 vss cparasitic c=20f
xwc2_tb2 c2_tb2 vss cparasitic c=20f
xwc2_tb3 c2_tb3 vss cparasitic c=30f
xwc2_lob c2_lob vss cparasitic c=60f
xwc2_ltb0 c2_ltb0 vss cparasitic c=20f
xwc2_ltb1 c2_ltb1 vss cparasitic c=20f
xwc2_ltb2 c2_ltb2 vss cparasitic c=30f
xwc2_ltb3 c2_ltb3 vss cparasitic c=40f
xwrnet_lob rnet_lob vss cparasitic c=100f
