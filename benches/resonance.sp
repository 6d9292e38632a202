Bolt-Pass resonator section alone at code 8
* ==============================================================================
* resonance.sp    Centre and Q of one section on its own bias
* ==============================================================================

* supply, reference and enable
Vdd    vdd   0     {vdd}
Vbref  ref   0     {vdd}
Iref   ref   iref  10u
Ven    en    0     {vdd}

* bias leaves
xcore  vdd 0 en ena enb run iref vpc boost boostb vpcb bias_core
xlines vdd 0 vpc vpcb ena enb boost boostb vbn vz vgn vgi vgb vbp bias_lines
xhold  vdd 0 ena enb vpc vbn run boostb boost os osb wake_hold

* code 8: the lowest eight segments shorted
Von    on    0     {vdd}
Voff   off   0     0

* device under test, driven by a differential current
xdut vdd 0 xp xn vz vgn vbp vbn enb os osb
+ on on on on on on on on off off off off off off off resonator
Iinp   0     xp    DC 0 AC  0.5
Iinn   0     xn    DC 0 AC -0.5

* analyses
.control
set wr_singlescale
op
let v_x = (v(xp) + v(xn))/2
print v_x
ac dec 4000 150meg 900meg
let z = v(xp, xn)
wrdata resonance.dat z
echo bench deck complete
.endc

* printed figures
* resonance_post.py prints the section's centre and Q.

.end
