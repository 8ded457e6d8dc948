* estimated wire loads of nicbuf_rnet, dropped once the cell is drawn
xwvg1p vg1p vss cparasitic c=40f
xwvg1n vg1n vss cparasitic c=40f
xwvg2p vg2p vss cparasitic c=30f
xwvg2n vg2n vss cparasitic c=30f
