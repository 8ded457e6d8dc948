* estimated wire loads of nicbuf_lo, dropped once the cell is drawn
xwckp ckp vss cparasitic c=10f
xwckn ckn vss cparasitic c=10f
xwip ip vss cparasitic c=5f
xwin in vss cparasitic c=5f
xwqp qp vss cparasitic c=5f
xwqn qn vss cparasitic c=5f
xwic ic vss cparasitic c=15f
xwicb icb vss cparasitic c=15f
xwqc qc vss cparasitic c=15f
xwqcb qcb vss cparasitic c=15f
xwlo0b lo0b vss cparasitic c=10f
xwlo90b lo90b vss cparasitic c=10f
xwlo180b lo180b vss cparasitic c=10f
xwlo270b lo270b vss cparasitic c=10f
