Bolt-Pass common-mode loop gain of resonator 1
* ==============================================================================
* cmloop.sp    Loop gain of both common-mode loops at code 8
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param enabled = 1
.param code    = 8
.param inject_x = 0
.param inject_y = 0

* device under test
* The section is the resonator of spice/resonator.spice with two breaks in
* resonator 1: the loop output vpx reaches neg_gm through 1 GH, and Y reaches
* the loop's inputs through 1 GH, so each loop closes at DC and opens at AC.
* A 1 F capacitor injects the test signal on the far side of each break. The
* driver of vpx keeps its load through a copy of neg_gm's PMOS gates.
.subckt resonator_sch vdd vss xp xn vz vgn vbp vbn enb os osb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
xindp vdd vss xp yp vz vpy vbn enb os osb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 active_inductor_sch
xindn vdd vss xn yn vz vpy vbn enb os osb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 active_inductor_sch
xneg vdd vss xp xn vgn vpx_load os osb neg_gm_sch
xloop vdd vss xp xn yp_sense yn_sense vbp vbn enb vpx vpy cm_loop_sch
xcta xp xn cap_cmim w=5.5e-6 l=5.5e-6 m=1
xctb xn xp cap_cmim w=5.5e-6 l=5.5e-6 m=1

* loop breaks
Lx      vpx       vpx_load  1g
Cx      vpx_load  x_drive   1
Vx      x_drive   vss       DC 0 AC {inject_x}
xdummy  vdd vpx vdd vdd sg13_lv_pmos w=104u l=0.5u ng=14 m=1
Lyp     yp        yp_sense  1g
Lyn     yn        yn_sense  1g
Cyp     yp_sense  y_drive   1
Cyn     yn_sense  y_drive   1
Vy      y_drive   vss       DC 0 AC {inject_y}
.ends resonator_sch

.include build/spice/leaves_sch.spice
.include build/spice/boltpass_sch.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass_sch

* analyses
.control
set wr_singlescale
set res = xdut.xres1
op
let vpx_dc = v({$res}.vpx)
let vpy_dc = v({$res}.vpy)
let unit   = @n.{$res}.xloop.xmu1.nsg13_lv_pmos[ids]
let tail   = @n.{$res}.xloop.xmt2.nsg13_lv_nmos[ids]
let rep    = @n.{$res}.xloop.xmrp.nsg13_lv_pmos[ids]
print vpx_dc vpy_dc unit tail rep > cmloop_op.txt
alterparam inject_x = 1
reset
ac dec 100 100k 2g
let loop_gain = -v({$res}.vpx)/v({$res}.vpx_load)
wrdata cmloop_x.dat loop_gain
alterparam inject_x = 0
alterparam inject_y = 1
reset
ac dec 100 100k 2g
let loop_gain = -(v({$res}.yp) + v({$res}.yn))/(v({$res}.yp_sense) + v({$res}.yn_sense))
wrdata cmloop_y.dat loop_gain
echo bench deck complete
.endc

* printed figures
* cmloop_post.py prints the unity-gain frequency and phase margin of each loop.

.end
