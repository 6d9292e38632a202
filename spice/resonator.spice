* ==============================================================================
* resonator.spice    One Q-enhanced resonator section
* ==============================================================================

.subckt resonator vdd vss xp xn vz vgn vbp vbn enb os osb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14

* active inductors, one per side
xindp vdd vss xp yp vz vpy vbn enb os osb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 active_inductor
xindn vdd vss xn yn vz vpy vbn enb os osb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 active_inductor

* negative conductance
xneg vdd vss xp xn vgn vpx os osb neg_gm

* common-mode loops: M2's current and Y's level
xloop vdd vss xp xn yp yn vbp vbn enb vpx vpy cm_loop

* tank capacitor, two anti-parallel halves of 52 fF
xcta xp xn cap_cmim w=5.5e-6 l=5.5e-6 m=1
xctb xn xp cap_cmim w=5.5e-6 l=5.5e-6 m=1

.ends resonator
