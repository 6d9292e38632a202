* ==============================================================================
* bias_branches.spice    Supply-side devices of the bias leaves
* ==============================================================================
* Every device here has its source on vdd (the drain for the follower MNF),
* so the sum of their currents is the bias's own supply current. A deck that
* includes this file saves them.

.control
save @n.xdut.xcore.xmp1.nsg13_lv_pmos[ids] @n.xdut.xcore.xmp2.nsg13_lv_pmos[ids] @n.xdut.xcore.xmst.nsg13_lv_pmos[ids] @n.xdut.xcore.xmcu.nsg13_lv_pmos[ids] @n.xdut.xcore.xmpbd.nsg13_lv_pmos[ids] @n.xdut.xcore.xmvbu.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xmnf.nsg13_lv_nmos[ids] @n.xdut.xcore.xmpcn.nsg13_lv_pmos[ids] @n.xdut.xcore.xmstc.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xen1.xp0.nsg13_lv_pmos[ids] @n.xdut.xcore.xen2.xp0.nsg13_lv_pmos[ids] @n.xdut.xcore.xstart.xp0.nsg13_lv_pmos[ids] @n.xdut.xcore.xstartb.xp0.nsg13_lv_pmos[ids]
save @n.xdut.xlines.xmpn.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpz.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpg.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpi.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpb.nsg13_lv_pmos[ids]
save @n.xdut.xlines.xmpnb.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpzb.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpgb.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpib.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpbb.nsg13_lv_pmos[ids]
save @n.xdut.xlines.xmhr.nsg13_lv_pmos[ids] @n.xdut.xlines.xmvu.nsg13_lv_pmos[ids] @n.xdut.xlines.xmps.nsg13_lv_pmos[ids] @n.xdut.xlines.xmrp.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpsb.nsg13_lv_pmos[ids] @n.xdut.xlines.xmrpb.nsg13_lv_pmos[ids]
save @n.xdut.xhold.xmdets.nsg13_lv_pmos[ids] @n.xdut.xhold.xmdetu.nsg13_lv_pmos[ids] @n.xdut.xhold.xmoc1.nsg13_lv_pmos[ids] @n.xdut.xhold.xmoc2.nsg13_lv_pmos[ids]
save @n.xdut.xhold.xdet.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xlat1.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xlat2.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xrunb.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xearly.xp0.nsg13_lv_pmos[ids]
save @n.xdut.xhold.xboostb.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xboostb.xp1.nsg13_lv_pmos[ids] @n.xdut.xhold.xboost.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xdone1.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xdone2.xp0.nsg13_lv_pmos[ids]
save @n.xdut.xhold.xhold.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xhold.xp1.nsg13_lv_pmos[ids] @n.xdut.xhold.xholdb.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xos.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xosb.xp0.nsg13_lv_pmos[ids]
.endc
