* on-resistance of a 100 um sg13_lv_pmos switch at ss, -20 C, 1.08 V and at tt, 27 C, 1.2 V
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.param supply=1.08

* at the vg end, 2vdd/3, well tied to that end, gate at vss
vmid mid 0 {2*supply/3}
vmidd midd 0 {2*supply/3-1m}
xmid midd 0 mid mid sg13_lv_pmos w=100u l=0.13u ng=20

* at the vdd end, for rcm's switch
vtop top 0 {supply}
vtopd topd 0 {supply-1m}
xtop topd 0 top top sg13_lv_pmos w=100u l=0.13u ng=20

.control
set temp = -20
op
echo "ss -20 C 1.08 V"
print 1m/i(vmidd) 1m/i(vtopd)
.endc
.end
