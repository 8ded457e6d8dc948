* estimated wire loads of nicbuf_mixer, dropped once the cell is drawn
xwrfp rfp vss cparasitic c=30f
xwrfn rfn vss cparasitic c=30f
xwip ip vss cparasitic c=20f
xwin in vss cparasitic c=20f
xwqp qp vss cparasitic c=20f
xwqn qn vss cparasitic c=20f
xwlo0 lo0 vss cparasitic c=20f
xwlo90 lo90 vss cparasitic c=20f
xwlo180 lo180 vss cparasitic c=20f
xwlo270 lo270 vss cparasitic c=20f
