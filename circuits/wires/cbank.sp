* estimated wire loads of nicbuf_cbank, dropped once the cell is drawn
xwvg vg vss cparasitic c=30f
xwout out vss cparasitic c=30f
xwtrim0 trim0 vss cparasitic c=5f
xwtrim1 trim1 vss cparasitic c=5f
xwtrim2 trim2 vss cparasitic c=10f
xwtrim3 trim3 vss cparasitic c=10f
xwlow low vss cparasitic c=20f
xwlowtrim0 lowtrim0 vss cparasitic c=5f
xwlowtrim1 lowtrim1 vss cparasitic c=10f
xwlowtrim2 lowtrim2 vss cparasitic c=10f
xwlowtrim3 lowtrim3 vss cparasitic c=15f
