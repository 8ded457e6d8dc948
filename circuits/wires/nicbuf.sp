* estimated wire loads between the blocks of nicbuf, dropped once the channel is drawn
xwinp inp vss cparasitic c=50f
xwinn inn vss cparasitic c=50f
xwvg1p vg1p vss cparasitic c=60f
xwvg1n vg1n vss cparasitic c=60f
xwv1p v1p vss cparasitic c=60f
xwv1n v1n vss cparasitic c=60f
xwvg2p vg2p vss cparasitic c=60f
xwvg2n vg2n vss cparasitic c=60f
xwoutp outp vss cparasitic c=80f
xwoutn outn vss cparasitic c=80f
xwlob lob vss cparasitic c=100f
