* estimated wire loads of nicbuf_rangedrive, dropped once the cell is drawn
xwlob_b lob_b vss cparasitic c=3f
xwearly early vss cparasitic c=2f
xwslow slow vss cparasitic c=2f
xwlate_b late_b vss cparasitic c=2f
xwlate late vss cparasitic c=2f
xwnand nand vss cparasitic c=1f
xwmid_lob mid_lob vss cparasitic c=10f
