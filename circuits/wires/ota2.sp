xwinp inp vss cparasitic c=20f
xwinn inn vss cparasitic c=20f
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f
xwfirstp firstp vss cparasitic c=15f
xwfirstn firstn vss cparasitic c=15f
xwtail tail vss cparasitic c=10f
xwcmo cmo vss cparasitic c=10f
xwcmi cmi vss cparasitic c=20f
xwib ib vss cparasitic c=20f
xwnbias nbias vss cparasitic c=20f
xwvcm vcm vss cparasitic c=10f
xwlowgate lowgate vss cparasitic c=10f
xwsleep sleep vss cparasitic c=5f
