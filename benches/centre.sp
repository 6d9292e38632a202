Bolt-Pass centre at the nominal code
* ==============================================================================
* centre.sp    Centre frequency at code 8
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param code    = 8
.param enabled = 1

* device under test
.include spice/resonator.spice
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
.control
set wr_singlescale
ac dec 2000 200meg 800meg
let gain = v(ifp,ifn)/v(inp,inn)
wrdata centre_ac.dat gain
echo bench deck complete
.endc

* printed figures
* centre_post.py prints centre_mhz from centre_ac.dat.

.end
