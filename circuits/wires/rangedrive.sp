* estimated wire loads of nicbuf_rangedrive, dropped once the cell is drawn
xwmid_lob mid_lob vss cparasitic c=10f
