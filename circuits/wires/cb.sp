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
