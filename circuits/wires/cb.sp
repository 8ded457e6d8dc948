xwinp inp vss cparasitic c=30f
xwinn inn vss cparasitic c=30f
xwoutp outp vss cparasitic c=30f
xwoutn outn vss cparasitic c=30f
xwgatep gatep vss cparasitic c=20f
xwgaten gaten vss cparasitic c=20f
xwshiftp shift_p vss cparasitic c=20f
xwshiftn shift_n vss cparasitic c=20f
xwib ib vss cparasitic c=30f
xwnbias nbias vss cparasitic c=30f
xwreplica replica vss cparasitic c=10f
xwpbias pbias vss cparasitic c=60f
xwsense sense vss cparasitic c=10f
xwvcm vcm vss cparasitic c=20f
xwen en vss cparasitic c=10f
xwtimer timer vss cparasitic c=5f
xwfast fast vss cparasitic c=10f
xwfastb fast_b vss cparasitic c=10f
xwexpired expired vss cparasitic c=5f
xwoffb off_b vss cparasitic c=5f
xwfastgate fast_gate vss cparasitic c=10f
