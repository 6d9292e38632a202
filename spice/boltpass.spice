* ==============================================================================
* boltpass.spice    Bolt-Pass fourth-order bandpass preselect filter
* ==============================================================================

.subckt boltpass vdd vss inp inn outp outn iref en code0 code1 code2 code3

* bias and tuning decoder
xcore  vdd vss en ena enb run iref vpc boost boostb vpcb bias_core
xlines vdd vss vpc vpcb ena enb boost boostb vbn vz vgn vgi vgb vbp bias_lines
xhold  vdd vss ena enb vpc vbn run boostb boost os osb wake_hold
xdec vdd vss code0 code1 code2 code3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 rf_decoder

* signal path
xgmin vdd vss inp inn x1p x1n vgi vbn vbp os osb gm_input
xres1 vdd vss x1p x1n vz vgn vbp vbn enb os osb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 resonator
xgmc  vdd vss x1p x1n x2p x2n vgi vbn vbp os osb gm_couple
xres2 vdd vss x2p x2n vz vgn vbp vbn enb os osb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 resonator
xbuf  vdd vss x2p x2n outp outn vgb vbn os osb out_buffer

* estimated wire loads between blocks
xwire1p x1p vss cparasitic c=10f
xwire1n x1n vss cparasitic c=10f
xwire2p x2p vss cparasitic c=10f
xwire2n x2n vss cparasitic c=10f
xwireop outp vss cparasitic c=15f
xwireon outn vss cparasitic c=15f

.ends boltpass
