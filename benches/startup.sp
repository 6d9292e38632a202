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
.include spice/resonator.spice
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
.option method=gear reltol=1e-4
.control
set wr_singlescale
save v(vdd) v(xdut.run) v(xdut.os) v(xdut.osb) v($vbn) v($vbp) v(xdut.vz) v(xdut.vgn) v(xdut.vgi) v(xdut.vgb)
tran 0.1n 1.37u 0 0.1n
wrdata startup.dat v(vdd) v(xdut.run) v(xdut.os) v(xdut.osb) v($vbn) v($vbp) v(xdut.vz) v(xdut.vgn) v(xdut.vgi) v(xdut.vgb)
echo bench deck complete
.endc

* printed figures
* startup_post.py prints settle_ns, hold_ns, hold_short_ns, release_ns,
* os_edge_ns and os_skew_ns from startup.dat.

.end
