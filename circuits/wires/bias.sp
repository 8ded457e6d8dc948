xwibias ibias vss cparasitic c=20f
xwgate gate vss cparasitic c=30f
xwibcb ib_cb vss cparasitic c=50f
xwibota1 ib_ota1 vss cparasitic c=50f
xwibota2 ib_ota2 vss cparasitic c=50f
xwibdcoc ib_dcoc vss cparasitic c=50f
xwvcm1 vcm1 vss cparasitic c=50f
xwvcm2 vcm2 vss cparasitic c=50f
