Bolt-Pass bias start-up and hold from the enable edge
* ==============================================================================
* startup.sp    Bias line settling and hold timing after enable
* ==============================================================================

* sources and load
* The second enable follows 150 ns off, so the hold must be emptied in time.
.include benches/probes.spice
.include benches/fixture.spice
.param enabled    = 0
.param t_enable   = 20n
.param t_disable  = 620n
.param t_reenable = 770n

* device under test
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
.option method=gear reltol=1e-4
.control
set wr_singlescale
save @n.xdut.xcore.xmn1.nsg13_lv_nmos[ids] @n.xdut.xlines.xmdn.nsg13_lv_nmos[ids] @n.xdut.xlines.xmrp.nsg13_lv_pmos[ids]
save @n.xdut.xlines.xmdz.nsg13_lv_nmos[ids] @n.xdut.xlines.xmdg.nsg13_lv_nmos[ids] @n.xdut.xlines.xmdi.nsg13_lv_nmos[ids] @n.xdut.xlines.xmdb.nsg13_lv_nmos[ids]
save v(vdd) v(xdut.run) v(xdut.os) v(xdut.osb) v($vbn) v($vbp) v(xdut.vz) v(xdut.vgn) v(xdut.vgi) v(xdut.vgb)
tran 0.1n 1.37u 0 0.1n
wrdata startup.dat v(vdd) v(xdut.run) v(xdut.os) v(xdut.osb) v($vbn) v($vbp) v(xdut.vz) v(xdut.vgn) v(xdut.vgi) v(xdut.vgb)

* settled line currents, 600 ns after the second enable
let last      = length(time) - 1
let i_core_ua = @n.xdut.xcore.xmn1.nsg13_lv_nmos[ids][last] * 1e6
let i_vbn_ua  = @n.xdut.xlines.xmdn.nsg13_lv_nmos[ids][last] * 1e6
let i_vbp_ua  = abs(@n.xdut.xlines.xmrp.nsg13_lv_pmos[ids][last]) * 1e6
let i_vz_ua   = @n.xdut.xlines.xmdz.nsg13_lv_nmos[ids][last] * 1e6
let i_vgn_ua  = @n.xdut.xlines.xmdg.nsg13_lv_nmos[ids][last] * 1e6
let i_vgi_ua  = @n.xdut.xlines.xmdi.nsg13_lv_nmos[ids][last] * 1e6
let i_vgb_ua  = @n.xdut.xlines.xmdb.nsg13_lv_nmos[ids][last] * 1e6
print i_core_ua i_vbn_ua i_vbp_ua i_vz_ua i_vgn_ua i_vgi_ua i_vgb_ua
echo bench deck complete
.endc

* printed figures
* The deck prints the settled currents of the core diode and of each line's
* replica (i_core_ua and i_vbn_ua to i_vgb_ua). startup_post.py prints
* settle_ns, hold_ns, hold_short_ns, release_ns, os_edge_ns and os_skew_ns
* from startup.dat.

.end
