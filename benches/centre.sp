Bolt-Pass centre at the nominal code
* ==============================================================================
* centre.sp    Centre at code 8, cold and hot
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param code    = 8
.param enabled = 1

* device under test
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
* The cold and hot sweeps set the circuit temperature in place of the
* corner's, and write the two temperatures for centre_post.py.
.control
set wr_singlescale
let t_cold = -20
let t_hot  = 85
print t_cold t_hot > centre_temps.txt
ac dec 2000 200meg 800meg
let gain = v(ifp,ifn)/v(inp,inn)
wrdata centre_ac.dat gain
destroy all
option temp=$&t_cold
ac dec 2000 200meg 800meg
let gain = v(ifp,ifn)/v(inp,inn)
wrdata centre_cold.dat gain
destroy all
option temp=$&t_hot
ac dec 2000 200meg 800meg
let gain = v(ifp,ifn)/v(inp,inn)
wrdata centre_hot.dat gain
echo bench deck complete
.endc

* printed figures
* centre_post.py prints centre_mhz and tempco_ppm from the three sweeps.

.end
