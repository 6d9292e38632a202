Bolt-Pass kick response at every code
* ==============================================================================
* kick.sp    Differential kick and supply step at zero input
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param enabled     = 1
.param kick        = 20m
.param t_kick      = 10n
.param supply_step = 20m
.param t_supply    = 10n

* device under test
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
* Trapezoidal integration stays, because gear damps a resonance numerically.
* At a step of a fiftieth of the period, gear read a ratio of 0.19 as 0.17
* on two sections of Q near 40, while trapezoidal read it within 1%. Should
* the kit's devices need gear, the step must drop to a two-hundredth of the
* period.
.option reltol=1e-4
.control
set wr_singlescale
foreach code_value 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code_value
  reset
  save v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v($y1) v($y2)
  tran 100p 180n 0 100p
  wrdata kick_code{$code_value}.dat v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v($y1) v($y2)
  destroy all
end
echo bench deck complete
.endc

* printed figures
* kick_post.py prints decay_ratio for both kicks and M2's gate-source
* voltage per section at every code from kick_code*.dat.

.end
