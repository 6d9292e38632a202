Bolt-Pass first resonator section at every code
* ==============================================================================
* section.sp    Centre and Q of resonator 1 at all codes
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param enabled = 1

* device under test
.include spice/resonator.spice
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
* The response is taken at X1, so it holds the input stage, one section and
* the coupling stage's load.
.control
set wr_singlescale
foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_value
  reset
  ac dec 2000 150meg 900meg
  let gain = v($x1p,$x1n)/v(inp,inn)
  wrdata section_code{$code_value}.dat gain
  destroy all
end
echo bench deck complete
.endc

* printed figures
* section_post.py prints centre and Q of every code and their spans.

.end
