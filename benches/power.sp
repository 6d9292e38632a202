Bolt-Pass enabled power
* ==============================================================================
* power.sp    Supply power once enabled and settled
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.include benches/bias_branches.spice
.param enabled  = 0
.param t_enable = 20n

* device under test
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
.option method=gear reltol=1e-4
.control
set wr_singlescale
save i(vdd) v(vdd)
tran 0.1n 1.02u 0 0.1n
wrdata power.dat i(vdd) v(vdd)
set wr_vecnames
wrdata power_branches.dat all
echo bench deck complete
.endc

* printed figures
* power_post.py prints power_mw from power.dat and the bias's own supply
* current (bias_ua) from power_branches.dat.

.end
