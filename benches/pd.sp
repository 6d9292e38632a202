Bolt-Pass power-down supply current
* ==============================================================================
* pd.sp    Supply current with en low and iref off
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.include benches/bias_branches.spice
.param enabled  = 0
.param t_enable = 1
.param iref_on  = 0

* device under test
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
* The currents come from a transient, because a failed operating point would
* pass for a transient one without a word. Every device saved here and in
* bias_branches.spice has a terminal on vdd, so the list names the supply
* branches, and pd_post.py prints what it leaves out.
.option method=gear reltol=1e-4
.control
set wr_singlescale
save i(vdd)

* filter supply branches
* The sections' devices are left out, because the extracted section
* renumbers them; their share is what the listed branches leave.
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
