* estimated wire loads of nicbuf_gm, dropped once the cell is drawn
xwdrain_p drain_p vss cparasitic c=60f
xwdrain_n drain_n vss cparasitic c=60f
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f
xwgaten_p gaten_p vss cparasitic c=30f
xwgaten_n gaten_n vss cparasitic c=30f
xwgatep_p gatep_p vss cparasitic c=40f
xwgatep_n gatep_n vss cparasitic c=40f
xwrfp rfp vss cparasitic c=60f
xwrfn rfn vss cparasitic c=60f
