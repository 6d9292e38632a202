Bolt-Pass first resonator section at every code
* ==============================================================================
* section.sp    Centre, Q and terms of resonator 1 at all codes
* ==============================================================================

* sources and load
.include benches/probes.spice
.include benches/fixture.spice
.param enabled = 1
.param every_code = 1
.csparam every_code = {every_code}

* device under test
* The bench reads device operating points inside the section, which the
* extracted netlist renumbers, so it runs the schematic under its own names.
.include build/spice/leaves_sch.spice
.include build/spice/resonator_sch.spice
.include build/spice/boltpass_sch.spice
xdut vdd 0 inp inn outp outn iref en code0 code1 code2 code3 boltpass_sch

* test currents
* One pair a node of resonator 1, in antiphase on its two sides, each off
* except in its own sweep of the terms.
Itx_p   0                   xdut.x1p            DC 0 AC 0
Itx_n   xdut.x1n            0                   DC 0 AC 0
Ity_p   0                   xdut.xres1.yp       DC 0 AC 0
Ity_n   xdut.xres1.yn       0                   DC 0 AC 0
Itz_p   0                   xdut.xres1.xindp.z  DC 0 AC 0
Itz_n   xdut.xres1.xindn.z  0                   DC 0 AC 0
Itn0_p  0                   xdut.xres1.xindp.n0 DC 0 AC 0
Itn0_n  xdut.xres1.xindn.n0 0                   DC 0 AC 0
Itr_p   0                   xdut.xres1.xindp.r  DC 0 AC 0
Itr_n   xdut.xres1.xindn.r  0                   DC 0 AC 0

* analyses
* The response is taken at X1, so it holds the input stage, one section and
* the coupling stage's load. The second sweep opens neg_gm's gate coupling
* (the series resistor inside each coupling cap) for AC alone, so the ratio
* of the two responses at the centre is the enhancement factor F. With
* every_code = 0 (the mismatch rows) only code 0, the highest-Q code, runs.
* The terms come from five more sweeps at 1, 403.5 and 806 MHz, with the
* source off and a differential test current into one node of resonator 1
* each (X, Y, Z, the ladder's first tap n0 and its Cc end r). Each file holds
* the half-differential voltage of all five nodes.
.control
set wr_singlescale
set res = xdut.xres1
set side = xdut.xres1.xindp
set codes = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set every = $&every_code
if every_code = 0
  set codes = ( 0 )
end
foreach code_value $codes
  alterparam code = $code_value
  reset
  op
  let m1_ids  = @n.{$side}.xm1.nsg13_lv_nmos[ids]
  let m1_gm   = @n.{$side}.xm1.nsg13_lv_nmos[gm]
  let m1_gds  = @n.{$side}.xm1.nsg13_lv_nmos[gds]
  let m1_cgg  = @n.{$side}.xm1.nsg13_lv_nmos[cgg]
  let m2p_ids = @n.{$res}.xindp.xm2.nsg13_lv_nmos[ids]
  let m2n_ids = @n.{$res}.xindn.xm2.nsg13_lv_nmos[ids]
  let m2_gm   = @n.{$side}.xm2.nsg13_lv_nmos[gm]
  let m2_gmb  = @n.{$side}.xm2.nsg13_lv_nmos[gmb]
  let m2_cgg  = @n.{$side}.xm2.nsg13_lv_nmos[cgg]
  let mp_ids  = @n.{$side}.xmp.nsg13_lv_pmos[ids]
  let mp_gds  = @n.{$side}.xmp.nsg13_lv_pmos[gds]
  let mp_cdd  = @n.{$side}.xmp.nsg13_lv_pmos[cdd]
  let mp_cjd  = @n.{$side}.xmp.nsg13_lv_pmos[cjd]
  let m1_cjd  = @n.{$side}.xm1.nsg13_lv_nmos[cjd]
  let unit    = @n.{$res}.xloop.xmu1.nsg13_lv_pmos[ids]
  let neg_ids = @n.{$res}.xneg.xmna.nsg13_lv_nmos[ids]
  let neg_gm  = @n.{$res}.xneg.xmna.nsg13_lv_nmos[gm]
  let v_hdr   = v({$side}.hdr)
  let v_y     = v({$res}.yp)
  let v_x     = v(xdut.x1p)
  let v_z     = v({$side}.z)
  let every = $every
  print every m1_ids m1_gm m1_gds m1_cgg m1_cjd m2p_ids m2n_ids m2_gm m2_gmb m2_cgg mp_ids mp_gds mp_cdd mp_cjd unit neg_ids neg_gm v_hdr v_y v_x v_z > section_op{$code_value}.txt
  ac dec 2000 150meg 900meg
  let gain = v($x1p,$x1n)/v(inp,inn)
  wrdata section_code{$code_value}.dat gain
  alter vsig acmag = 0
  foreach node x y z n0 r
    alter @it{$node}_p[acmag] = 1
    alter @it{$node}_n[acmag] = 1
    ac lin 3 1meg 806meg
    let half_x  = (v($x1p) - v($x1n))/2
    let half_y  = (v({$res}.yp) - v({$res}.yn))/2
    let half_z  = (v({$res}.xindp.z) - v({$res}.xindn.z))/2
    let half_n0 = (v({$res}.xindp.n0) - v({$res}.xindn.n0))/2
    let half_r  = (v({$res}.xindp.r) - v({$res}.xindn.r))/2
    wrdata section_terms{$code_value}_{$node}.dat half_x half_y half_z half_n0 half_r
    alter @it{$node}_p[acmag] = 0
    alter @it{$node}_n[acmag] = 0
  end
  alter vsig acmag = 1
  alter r.{$res}.xneg.xca.r1 = 1e12
  alter r.{$res}.xneg.xcb.r1 = 1e12
  ac dec 2000 150meg 900meg
  let gain = v($x1p,$x1n)/v(inp,inn)
  wrdata section_open{$code_value}.dat gain
  destroy all
end
echo bench deck complete
.endc

* printed figures
* section_post.py prints the terms, centre, Q and F of every code and their spans.

.end
