* Trial copy for the recorded ramp output resistance attempts, not product: where the ramp conductance comes from
.include blocks/ramp_core.spice
.include blocks/preamp.spice
.options method=gear reltol=1e-4 rshunt=1e12

* as the DC part of the ramp bench, swept to 0.50 V
vsupply vdd 0 {vdd}
iiref iref 0 10u
riref iref 0 5meg
vrst rst_in 0 0
xrstbuf ramp_rst rst_in vdd 0 sg13g2_buf_2
vstart_src vstart_in 0 0.08
rstart vstart_in vstart 100
vramp ramp 0 0.08
vhold hold 0 0.25
xpre vdd 0 ramp hold ibn preamp_p preamp_n preamp
xdut vdd 0 iref ramp_rst vstart ramp ibn ramp_core

.control
save v(ramp) i(vramp) v(vdd) v(xdut.vbc) v(xdut.vbp) v(xdut.xsource.nsrc) v(xdut.xsource.nsr) v(xdut.xsource.dump)
save @n.xdut.xsource.xmsrc.nsg13_lv_pmos[ids] @n.xdut.xsource.xmsrc.nsg13_lv_pmos[gds] @n.xdut.xsource.xmsrc.nsg13_lv_pmos[vdss]
save @n.xdut.xsource.xmcas.nsg13_lv_pmos[ids] @n.xdut.xsource.xmcas.nsg13_lv_pmos[gds] @n.xdut.xsource.xmcas.nsg13_lv_pmos[gm]
save @n.xdut.xsource.xmcas.nsg13_lv_pmos[gmb] @n.xdut.xsource.xmcas.nsg13_lv_pmos[vdss] @n.xdut.xsource.xmcas.nsg13_lv_pmos[ijd]
save @n.xdut.xsource.xmrst.nsg13_lv_nmos[ids] @n.xdut.xsource.xmrst.nsg13_lv_nmos[ijd] @n.xdut.xsource.xmrst.nsg13_lv_nmos[igd]
save @n.xdut.xsource.xmdis1.nsg13_lv_nmos[ids] @n.xdut.xsource.xmdis1.nsg13_lv_nmos[ijd] @n.xdut.xsource.xmdis1.nsg13_lv_nmos[igd]
save @n.xpre.xmf1.nsg13_lv_pmos[igs] @n.xpre.xmf1.nsg13_lv_pmos[igd] @n.xpre.xmf1.nsg13_lv_pmos[igb]
save @n.xdut.xbias.xmref1.nsg13_lv_pmos[vds] @n.xdut.xbias.xmref1.nsg13_lv_pmos[vdss]
save @n.xdut.xbias.xmrefc1.nsg13_lv_pmos[vds] @n.xdut.xbias.xmrefc1.nsg13_lv_pmos[vdss]
dc vramp 0.08 0.50 0.01
set wr_singlescale
set wr_vecnames
let iramp = i(vramp)
let src_ids = @n.xdut.xsource.xmsrc.nsg13_lv_pmos[ids]
let src_gds = @n.xdut.xsource.xmsrc.nsg13_lv_pmos[gds]
let src_vdss = @n.xdut.xsource.xmsrc.nsg13_lv_pmos[vdss]
let cas_ids = @n.xdut.xsource.xmcas.nsg13_lv_pmos[ids]
let cas_gds = @n.xdut.xsource.xmcas.nsg13_lv_pmos[gds]
let cas_gm = @n.xdut.xsource.xmcas.nsg13_lv_pmos[gm]
let cas_gmb = @n.xdut.xsource.xmcas.nsg13_lv_pmos[gmb]
let cas_vdss = @n.xdut.xsource.xmcas.nsg13_lv_pmos[vdss]
let cas_ijd = @n.xdut.xsource.xmcas.nsg13_lv_pmos[ijd]
let rst_ids = @n.xdut.xsource.xmrst.nsg13_lv_nmos[ids]
let rst_ijd = @n.xdut.xsource.xmrst.nsg13_lv_nmos[ijd]
let rst_igd = @n.xdut.xsource.xmrst.nsg13_lv_nmos[igd]
let dis_ids = @n.xdut.xsource.xmdis1.nsg13_lv_nmos[ids]
let dis_ijd = @n.xdut.xsource.xmdis1.nsg13_lv_nmos[ijd]
let dis_igd = @n.xdut.xsource.xmdis1.nsg13_lv_nmos[igd]
let fol_igs = @n.xpre.xmf1.nsg13_lv_pmos[igs]
let fol_igd = @n.xpre.xmf1.nsg13_lv_pmos[igd]
let fol_igb = @n.xpre.xmf1.nsg13_lv_pmos[igb]
let ref_vsd = @n.xdut.xbias.xmref1.nsg13_lv_pmos[vds]
let ref_vdss = @n.xdut.xbias.xmref1.nsg13_lv_pmos[vdss]
let refc_vsd = @n.xdut.xbias.xmrefc1.nsg13_lv_pmos[vds]
let refc_vdss = @n.xdut.xbias.xmrefc1.nsg13_lv_pmos[vdss]
let vsd_src = v(vdd) - v(xdut.xsource.nsrc)
let vsd_cas = v(xdut.xsource.nsr) - v(ramp)
let vds_on = v(xdut.xsource.nsrc) - v(xdut.xsource.nsr)
let current_ua = mean(iramp) * 1e6
print current_ua
wrdata ramp_conductance.txt v(ramp) iramp vsd_src vsd_cas vds_on src_ids src_gds src_vdss cas_ids cas_gds cas_gm cas_gmb cas_vdss cas_ijd rst_ids rst_ijd rst_igd dis_ids dis_ijd dis_igd fol_igs fol_igd fol_igb v(xdut.xsource.dump) v(xdut.vbc) ref_vsd ref_vdss refc_vsd refc_vdss
.endc
.end
