xwsp sp vss cparasitic c=30f
xwsn sn vss cparasitic c=30f
xwinjp injp vss cparasitic c=30f
xwinjn injn vss cparasitic c=30f
xwintp intp vss cparasitic c=15f
xwintn intn vss cparasitic c=15f
xwsensep sensep vss cparasitic c=10f
xwsensen sensen vss cparasitic c=10f
xwcmo cmo vss cparasitic c=10f
xwcmi cmi vss cparasitic c=10f
xwib ib vss cparasitic c=20f
xwnbias nbias vss cparasitic c=20f
xwlowib lowib vss cparasitic c=10f
xwlownb lownb vss cparasitic c=10f
