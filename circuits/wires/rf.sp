* estimated wire loads of nicbuf_rf, dropped once the front end is drawn
xwrfgp rfgp vss cparasitic c=30f
xwrfgn rfgn vss cparasitic c=30f

* lo phases, from the generator across the mixer's two switch pairs
xwlo0 lo0 vss cparasitic c=20f
xwlo90 lo90 vss cparasitic c=20f
xwlo180 lo180 vss cparasitic c=20f
xwlo270 lo270 vss cparasitic c=20f

* mixer to the channels' inputs
xwip ip vss cparasitic c=40f
xwin in vss cparasitic c=40f
xwqp qp vss cparasitic c=40f
xwqn qn vss cparasitic c=40f
