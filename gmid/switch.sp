* on-resistance of a 100 um sg13_lv_pmos switch, at the corner that switch_corner.inc gives
.include switch_corner.inc

* at the vg end, 2vdd/3, well tied to that end, gate at vss
vmid mid 0 {2*supply/3}
vmidd midd 0 {2*supply/3-1m}
xmid midd 0 mid mid sg13_lv_pmos w=100u l=0.13u ng=20

* at the vdd end, for rcm's switch
vtop top 0 {supply}
vtopd topd 0 {supply-1m}
xtop topd 0 top top sg13_lv_pmos w=100u l=0.13u ng=20

.control
op
print 1m/i(vmidd) 1m/i(vtopd)
.endc
.end
