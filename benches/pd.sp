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
* The current comes from a transient, because a failed operating point would
* pass for a transient one without a word.
.option method=gear reltol=1e-4
.control
set wr_singlescale
save i(vdd)
tran 1n 1u 0 1n
wrdata pd.dat i(vdd)
echo bench deck complete
.endc

* printed figures
* pd_post.py prints idd_ua from pd.dat.

.end
