* estimated wire loads of nicbuf_bankdrive, dropped once the cell is drawn
xwmid_tb0 mid_tb0 vss cparasitic c=2f
xwmid_tb1 mid_tb1 vss cparasitic c=2f
xwmid_tb2 mid_tb2 vss cparasitic c=2f
xwmid_tb3 mid_tb3 vss cparasitic c=2f
xwmid_lob mid_lob vss cparasitic c=5f
xwmid_ltb0 mid_ltb0 vss cparasitic c=2f
xwmid_ltb1 mid_ltb1 vss cparasitic c=2f
xwmid_ltb2 mid_ltb2 vss cparasitic c=3f
xwmid_ltb3 mid_ltb3 vss cparasitic c=3f
