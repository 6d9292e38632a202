Bolt-Pass code steps while enabled at zero input
* ==============================================================================
* codestep.sp    Code steps and kicks while enabled
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param enabled    = 0
.param t_enable   = 10n
.param code       = 8
.param next_code  = 8
.param t_code     = 410n
.param kick       = 20m
.param t_kick     = 415n

* device under test
.include spice/boltpass.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass

* analyses
* Each run enables the filter at 10 ns at its first code, steps the code at
* 410 ns, once the wake allowance is over, and kicks the input
* differentially 5 ns later. The filter is used this way, and the state that
* a wake leaves differs from the operating point that .op finds, because the
* rhigh-biased nodes settle over microseconds. A symmetric netlist seeds a
* differential mode only from rounding, so the kick is what starts one. The
* last run kicks 100 mV at code 0, the highest-Q code, with no step.
* Trapezoidal integration stays, because gear damps a resonance numerically.
.option reltol=1e-4
.control
set wr_singlescale
* step from 8 to 0
alterparam code = 8
alterparam next_code = 0
reset
save v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
tran 100p 577n 350n 100p
wrdata codestep_run0.dat v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
destroy all

* step from 0 to 8
alterparam code = 0
alterparam next_code = 8
reset
save v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
tran 100p 577n 350n 100p
wrdata codestep_run1.dat v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
destroy all

* step from 8 to 15
alterparam code = 8
alterparam next_code = 15
reset
save v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
tran 100p 577n 350n 100p
wrdata codestep_run2.dat v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
destroy all

* step from 15 to 8
alterparam code = 15
alterparam next_code = 8
reset
save v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
tran 100p 577n 350n 100p
wrdata codestep_run3.dat v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
destroy all

* step from 0 to 15
alterparam code = 0
alterparam next_code = 15
reset
save v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
tran 100p 577n 350n 100p
wrdata codestep_run4.dat v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
destroy all

* step from 15 to 0
alterparam code = 15
alterparam next_code = 0
reset
save v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
tran 100p 577n 350n 100p
wrdata codestep_run5.dat v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
destroy all

* kick of 100 mV at code 0
alterparam code = 0
alterparam next_code = 0
alterparam kick = 100m
reset
save v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
tran 100p 577n 350n 100p
wrdata codestep_run6.dat v(outp) v(outn) v($x1p) v($x1n) v($x2p) v($x2n) v(code0) v(code3)
destroy all
echo bench deck complete
.endc

* printed figures
* codestep_post.py prints the decay ratio of every kick and step and
* worst_ratio from codestep_run*.dat.

.end
