* gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, typical corner, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param length=1u
.param width=10u

* nmos at vds = 0.6 V, pmos at vsd = 0.6 V, vsb = 0
vdn dn 0 0.6
vgn gn 0 0
xmn dn gn 0 0 sg13_lv_nmos w={width} l={length} ng=1
vdp dp 0 -0.6
vgp gp 0 0
xmp dp gp 0 0 sg13_lv_pmos w={width} l={length} ng=1

.control
set wr_singlescale
set wr_vecnames
option numdgt=6
let lengths = vector(6)
compose lengths values 0.13u 0.25u 0.5u 1u 2u 4u
let n = 0
while n < length(lengths)
  let lnow = lengths[n]
  alterparam length = $&lnow
  reset
  save v(gn) v(gp) i(vdn) i(vdp) @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[vdss] @n.xmn.nsg13_lv_nmos[cgg] @n.xmn.nsg13_lv_nmos[vth] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[vdss] @n.xmp.nsg13_lv_pmos[cgg] @n.xmp.nsg13_lv_pmos[vth]
  dc vgn 0 1.2 0.01
  let vgs = v(gn)
  let idv = -i(vdn)
  let gdsv = @n.xmn.nsg13_lv_nmos[gds]
  let vdsatv = @n.xmn.nsg13_lv_nmos[vdss]
  let cggv = @n.xmn.nsg13_lv_nmos[cgg]
  let vthv = @n.xmn.nsg13_lv_nmos[vth]
  let len = 0*vgs + lnow
  wrdata nmos.dat len vgs idv gdsv vdsatv cggv vthv
  dc vgp 0 -1.2 -0.01
  let vsg = -v(gp)
  let idv = i(vdp)
  let gdsv = @n.xmp.nsg13_lv_pmos[gds]
  let vdsatv = abs(@n.xmp.nsg13_lv_pmos[vdss])
  let cggv = @n.xmp.nsg13_lv_pmos[cgg]
  let vthv = abs(@n.xmp.nsg13_lv_pmos[vth])
  let len = 0*vsg + lnow
  wrdata pmos.dat len vsg idv gdsv vdsatv cggv vthv
  set appendwrite
  let n = n + 1
end
.endc
.end
