* gm/ID tables of sg13_lv_nmos and sg13_lv_pmos, typical corner, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.param length=1u
.param width=10u

* nmos at vds = 0.6 V, pmos at vsd = 0.6 V, vsb = 0
vdn dn 0 0.6
vgn gn 0 dc 0 ac 1
xmn dn gn 0 0 sg13_lv_nmos w={width} l={length} ng=1
vdp dp 0 -0.6
vgp gp 0 dc 0 ac 1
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

  * gate capacitance from the ac gate current at each bias, since the operating point's cgg
  * leaves out the overlap and fringe charges and reads about five times low
  setplot const
  let cggn = vector(121)
  let cggp = vector(121)
  let k = 0
  while k < 121
    let vg = k*0.01
    alter vgn dc = $&vg
    alter vgp dc = 0
    ac lin 1 1meg 1meg
    let const.cggn[k] = -imag(i(vgn))/(2*pi*1e6)
    alter vgn dc = 0
    alter vgp dc = -$&vg
    ac lin 1 1meg 1meg
    let const.cggp[k] = -imag(i(vgp))/(2*pi*1e6)
    destroy all
    let k = k + 1
  end
  alter vgn dc = 0
  alter vgp dc = 0

  save v(gn) v(gp) i(vdn) i(vdp) @n.xmn.nsg13_lv_nmos[gds] @n.xmn.nsg13_lv_nmos[vdss] @n.xmn.nsg13_lv_nmos[vth] @n.xmp.nsg13_lv_pmos[gds] @n.xmp.nsg13_lv_pmos[vdss] @n.xmp.nsg13_lv_pmos[vth]
  dc vgn 0 1.2 0.01
  let vgs = v(gn)
  let idv = -i(vdn)
  let gdsv = @n.xmn.nsg13_lv_nmos[gds]
  let vdsatv = @n.xmn.nsg13_lv_nmos[vdss]
  let cggv = const.cggn
  let vthv = @n.xmn.nsg13_lv_nmos[vth]
  let len = 0*vgs + lnow
  wrdata nmos.dat len vgs idv gdsv vdsatv cggv vthv
  dc vgp 0 -1.2 -0.01
  let vsg = -v(gp)
  let idv = i(vdp)
  let gdsv = @n.xmp.nsg13_lv_pmos[gds]
  let vdsatv = abs(@n.xmp.nsg13_lv_pmos[vdss])
  let cggv = const.cggp
  let vthv = abs(@n.xmp.nsg13_lv_pmos[vth])
  let len = 0*vsg + lnow
  wrdata pmos.dat len vsg idv gdsv vdsatv cggv vthv
  set appendwrite
  destroy all
  let n = n + 1
end
.endc
.end
