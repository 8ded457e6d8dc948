* nicbuf operating point: buffer headroom and window, and the range switches' on-resistance
.include cells.inc
.include channel.inc

.control
op
let cb_msourcep_margin_mv = (abs(@n.xdut.xcb.xmsourcep.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmsourcep.nsg13_lv_pmos[vdss])) * 1000
print cb_msourcep_margin_mv
let cb_mcgp_margin_mv = (abs(@n.xdut.xcb.xmcgp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcb.xmcgp.nsg13_lv_nmos[vdss])) * 1000
print cb_mcgp_margin_mv
let cb_msinkp_margin_mv = (abs(@n.xdut.xcb.xmsinkp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcb.xmsinkp.nsg13_lv_nmos[vdss])) * 1000
print cb_msinkp_margin_mv
let cb_mfbp_margin_mv = (abs(@n.xdut.xcb.xmfbp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmfbp.nsg13_lv_pmos[vdss])) * 1000
print cb_mfbp_margin_mv
let cb_mfbsinkp_margin_mv = (abs(@n.xdut.xcb.xmfbsinkp.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcb.xmfbsinkp.nsg13_lv_nmos[vdss])) * 1000
print cb_mfbsinkp_margin_mv
let cb_mshiftp_margin_mv = (abs(@n.xdut.xcb.xmshiftp.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmshiftp.nsg13_lv_pmos[vdss])) * 1000
print cb_mshiftp_margin_mv
let cb_msourcen_margin_mv = (abs(@n.xdut.xcb.xmsourcen.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmsourcen.nsg13_lv_pmos[vdss])) * 1000
print cb_msourcen_margin_mv
let cb_mcgn_margin_mv = (abs(@n.xdut.xcb.xmcgn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcb.xmcgn.nsg13_lv_nmos[vdss])) * 1000
print cb_mcgn_margin_mv
let cb_msinkn_margin_mv = (abs(@n.xdut.xcb.xmsinkn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcb.xmsinkn.nsg13_lv_nmos[vdss])) * 1000
print cb_msinkn_margin_mv
let cb_mfbn_margin_mv = (abs(@n.xdut.xcb.xmfbn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmfbn.nsg13_lv_pmos[vdss])) * 1000
print cb_mfbn_margin_mv
let cb_mfbsinkn_margin_mv = (abs(@n.xdut.xcb.xmfbsinkn.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcb.xmfbsinkn.nsg13_lv_nmos[vdss])) * 1000
print cb_mfbsinkn_margin_mv
let cb_mshiftn_margin_mv = (abs(@n.xdut.xcb.xmshiftn.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmshiftn.nsg13_lv_pmos[vdss])) * 1000
print cb_mshiftn_margin_mv
let cb_mdiode_margin_mv = (abs(@n.xdut.xcb.xmdiode.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmdiode.nsg13_lv_pmos[vdss])) * 1000
print cb_mdiode_margin_mv
let cb_mfeed_margin_mv = (abs(@n.xdut.xcb.xmfeed.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmfeed.nsg13_lv_pmos[vdss])) * 1000
print cb_mfeed_margin_mv
let cb_mndiode_margin_mv = (abs(@n.xdut.xcb.xmndiode.nsg13_lv_nmos[vds]) - abs(@n.xdut.xcb.xmndiode.nsg13_lv_nmos[vdss])) * 1000
print cb_mndiode_margin_mv
let cb_mreplica_margin_mv = (abs(@n.xdut.xcb.xmreplica.nsg13_lv_pmos[vds]) - abs(@n.xdut.xcb.xmreplica.nsg13_lv_pmos[vdss])) * 1000
print cb_mreplica_margin_mv
let x_p_mv = v(inp) * 1000
let x_n_mv = v(inn) * 1000
let vg1_minus_x_p_mv = (v(xdut.vg1p) - v(inp)) * 1000
let vg1_minus_x_n_mv = (v(xdut.vg1n) - v(inn)) * 1000
print x_p_mv x_n_mv vg1_minus_x_p_mv vg1_minus_x_n_mv
alterparam high=0
reset
op
let switch_r3p_ohm = 1 / @n.xdut.xrnet.xsr3p.nsg13_lv_pmos[gds]
print switch_r3p_ohm
let switch_r2p_ohm = 1 / @n.xdut.xrnet.xsr2p.nsg13_lv_pmos[gds]
print switch_r2p_ohm
let switch_r4p_ohm = 1 / @n.xdut.xrnet.xsr4p.nsg13_lv_pmos[gds]
print switch_r4p_ohm
let switch_rcmp_ohm = 1 / @n.xdut.xrnet.xsrcmp.nsg13_lv_pmos[gds]
print switch_rcmp_ohm
let switch_c1_ohm = 1 / @n.xdut.xc1p.xsl.nsg13_lv_pmos[gds]
print switch_c1_ohm
let switch_c2_ohm = 1 / @n.xdut.xc2p.xsl.nsg13_lv_pmos[gds]
print switch_c2_ohm
.endc
.end
