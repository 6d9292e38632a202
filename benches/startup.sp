Bolt-Pass bias start-up from the enable edge
* ==============================================================================
* startup.sp    Bias line settling after the enable edge
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param enabled  = 0
.param t_enable = 20n

* device under test
.include spice/resonator.spice
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
.option method=gear reltol=1e-4
.control
set wr_singlescale
save v($vbn) v($vbp)
tran 0.1n 1.02u 0 0.1n
wrdata startup.dat v($vbn) v($vbp)
echo bench deck complete
.endc

* printed figures
* startup_post.py prints settle_ns from startup.dat.

.end
