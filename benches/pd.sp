Bolt-Pass power-down supply current
* ==============================================================================
* pd.sp    Supply current with en low and iref off
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param enabled  = 0
.param t_enable = 1
.param iref_on  = 0

* device under test
.include spice/resonator.spice
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
* The currents come from a transient, because a failed operating point would
* pass for a transient one without a word. Every device listed below has a
* terminal on vdd, so the list names the supply branches and pd_post.py
* prints what the list leaves out.
.option method=gear reltol=1e-4
.control
set wr_singlescale

* bias supply branches
save i(vdd)
save @n.xdut.xcore.xmp1.nsg13_lv_pmos[ids] @n.xdut.xcore.xmp2.nsg13_lv_pmos[ids] @n.xdut.xcore.xmst.nsg13_lv_pmos[ids] @n.xdut.xcore.xmcu.nsg13_lv_pmos[ids] @n.xdut.xcore.xmpbd.nsg13_lv_pmos[ids] @n.xdut.xcore.xmvbu.nsg13_lv_pmos[ids]
save @n.xdut.xcore.xen1.xp0.nsg13_lv_pmos[ids] @n.xdut.xcore.xen2.xp0.nsg13_lv_pmos[ids] @n.xdut.xcore.xstart.xp0.nsg13_lv_pmos[ids] @n.xdut.xcore.xstartb.xp0.nsg13_lv_pmos[ids]
save @n.xdut.xlines.xmpn.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpz.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpg.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpi.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpb.nsg13_lv_pmos[ids]
save @n.xdut.xlines.xmpnb.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpzb.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpgb.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpib.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpbb.nsg13_lv_pmos[ids]
save @n.xdut.xlines.xmhr.nsg13_lv_pmos[ids] @n.xdut.xlines.xmvu.nsg13_lv_pmos[ids] @n.xdut.xlines.xmps.nsg13_lv_pmos[ids] @n.xdut.xlines.xmrp.nsg13_lv_pmos[ids] @n.xdut.xlines.xmpsb.nsg13_lv_pmos[ids] @n.xdut.xlines.xmrpb.nsg13_lv_pmos[ids]
save @n.xdut.xhold.xmdets.nsg13_lv_pmos[ids] @n.xdut.xhold.xmdetu.nsg13_lv_pmos[ids] @n.xdut.xhold.xmoc1.nsg13_lv_pmos[ids] @n.xdut.xhold.xmoc2.nsg13_lv_pmos[ids]
save @n.xdut.xhold.xdet.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xlat1.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xlat2.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xrunb.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xearly.xp0.nsg13_lv_pmos[ids]
save @n.xdut.xhold.xboostb.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xboostb.xp1.nsg13_lv_pmos[ids] @n.xdut.xhold.xboost.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xdone1.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xdone2.xp0.nsg13_lv_pmos[ids]
save @n.xdut.xhold.xhold.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xhold.xp1.nsg13_lv_pmos[ids] @n.xdut.xhold.xholdb.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xos.xp0.nsg13_lv_pmos[ids] @n.xdut.xhold.xosb.xp0.nsg13_lv_pmos[ids]

* filter supply branches
save @n.xdut.xres1.xindp.xm2.nsg13_lv_nmos[ids] @n.xdut.xres1.xindn.xm2.nsg13_lv_nmos[ids] @n.xdut.xres2.xindp.xm2.nsg13_lv_nmos[ids] @n.xdut.xres2.xindn.xm2.nsg13_lv_nmos[ids]
save @n.xdut.xres1.xindp.xmh.nsg13_lv_pmos[ids] @n.xdut.xres1.xindn.xmh.nsg13_lv_pmos[ids] @n.xdut.xres2.xindp.xmh.nsg13_lv_pmos[ids] @n.xdut.xres2.xindn.xmh.nsg13_lv_pmos[ids]
save @n.xdut.xres1.xindp.xmp.nsg13_lv_pmos[ids] @n.xdut.xres1.xindn.xmp.nsg13_lv_pmos[ids] @n.xdut.xres2.xindp.xmp.nsg13_lv_pmos[ids] @n.xdut.xres2.xindn.xmp.nsg13_lv_pmos[ids]
save @n.xdut.xres1.xneg.xmpa.nsg13_lv_pmos[ids] @n.xdut.xres1.xneg.xmpb.nsg13_lv_pmos[ids] @n.xdut.xres1.xneg.xmpc.nsg13_lv_pmos[ids] @n.xdut.xres1.xneg.xmpd.nsg13_lv_pmos[ids]
save @n.xdut.xres2.xneg.xmpa.nsg13_lv_pmos[ids] @n.xdut.xres2.xneg.xmpb.nsg13_lv_pmos[ids] @n.xdut.xres2.xneg.xmpc.nsg13_lv_pmos[ids] @n.xdut.xres2.xneg.xmpd.nsg13_lv_pmos[ids]
save @n.xdut.xgmin.xmpa.nsg13_lv_pmos[ids] @n.xdut.xgmin.xmpb.nsg13_lv_pmos[ids] @n.xdut.xgmc.xmpa.nsg13_lv_pmos[ids] @n.xdut.xgmc.xmpb.nsg13_lv_pmos[ids]
save @n.xdut.xbuf.xmfa.nsg13_lv_nmos[ids] @n.xdut.xbuf.xmfb.nsg13_lv_nmos[ids]

tran 1n 1u 0 1n
wrdata pd.dat i(vdd)
set wr_vecnames
wrdata pd_branches.dat all
echo bench deck complete
.endc

* printed figures
* pd_post.py prints idd_ua from pd.dat, and from pd_branches.dat the
* bias's own supply current (bias_idd_ua) and the largest branches.

.end
