* estimated wire loads of nicbuf_cbank, dropped once the cell is drawn
xwvg vg vss cparasitic c=30f
xwout out vss cparasitic c=30f
