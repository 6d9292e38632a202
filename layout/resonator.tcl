# ==============================================================================
# resonator.tcl    Layout of one resonator section
# ==============================================================================
#
# Floorplan, y upward, axis x = 0 (side p left, side n right, mirror images)
#   foot        XRX lying along the section
#   N0          the hold amplifier's NMOS
#   P2          the hold amplifier's mirror and pull-ups, in a well of their own
#   N2          M2 of both sides ABBA at the axis, cm_loop pairs, switches
#   N3          neg_gm pair ABBA at the axis, cm_loop's Y loop NMOS
#   P1          neg_gm's sources above the pair, MP, MH, in a well of its own
#   ladders     code bus t0..t14, switch row, resistor row, R0 next to the axis
#   N1          M1 of both sides ABBAABBA at the axis, MS and MYD
#   P3          MTS and MTP, each in a well on its body net
#   top         tank halves and XCA at the axis, RL, RZ, RG, then CY, Cc, CZ
# N1 stands just below the hold switches and the capacitors, so that Z is
# short, and the ladders just below N1, so that r is. cm_loop's single devices
# stand at the outer end of side n. Metal4 channels run between the rows,
# metal5 spines join them, vss and vdd run up both edges on metal2.
#
# Every half is drawn in u, the distance from the axis: x = -u on side p with
# devices as generated, x = +u on side n with devices flipped left to right.

snap internal

# ------------------------------------------------------------------------------
# Device sizes (um), from the leaf schematics
# ------------------------------------------------------------------------------
# MOS rows give the schematic's whole w and its fingers (ng). A matched pair is
# split into two-finger devices, shared out by the row's pattern.

#            name     w      l     nf  D     G     S     shift
set m1     {xm1_     26     0.13  8  {y.   z.    vss}}
set m2     {xm2_     16     0.5   4  {vdd  y.    x.}}
set pair   {xmn_     4.0    0.13  4  {x.   g.    vss}}

set n1_own {
  {xms      32     1.0   4  {x.   vbn   vss}}
  {xmyd     1      0.13  1  {y.   enb   vss}}
}
set n0_own {
  {xmht     64     1.0   8  {tm.  vbn   vss}}
  {xmhf     8      0.13  1  {tn.  ea.   tm.}}
  {xmhe     8      0.13  1  {tn.  os    tail.}}
  {xmhs     16     1.0   4  {zh.  zs.   tail.}}
  {xmhr     16     1.0   4  {da.  vz    tail.}}
  {xmein    0.5    0.13  1  {ea.  enb   vss}}
}
set n2_own {
  {xmc      4.55   0.5   1  {vpx  y.    x.}}
  {xmtn     1      0.13  1  {g.   os    vgn}}
}
set n2_extra {
  {xmt2     3.5    1.0   1  {t2   vbn   vss}}
  {xmin     1      0.13  1  {ena  enb   vss}}
}
set n3_own {
  {xm2ab    4      1.0   1  {db   y.    t2}}
}
set n3_extra {
  {xm2r     8      1.0   2  {vpy  yr    t2}    0.6}
  {xmr      1.6    0.5   1  {yr   yr    xr}}
}
set p1_own {
  {xmpab    48     0.5   6  {x.   vpx   vdd}}
  {xmpcd    4      0.5   1  {x.   vpx   vdd}}
  {xmp      80     0.5  10  {y.   vpy   vdd}}
  {xmh      20     0.13  4  {hdr. enb   vdd}}
  {xmtg     1      0.13  1  {vgn  osb   g.}}
  {xmeip    1      0.13  1  {ea.  enb   vdd}}
}
set p1_extra {
  {xmu1     7      0.5   1  {vpx  vbp   vdd}}
  {xmoff1   1      0.13  1  {vpx  ena   vdd}}
  {xmoff2   1      0.13  1  {vpy  ena   vdd}}
  {xmip     2      0.13  1  {ena  enb   vdd}}
  {xmrp     2      0.5   1  {yr   vbp   vdd}}
  {xm2d     4      0.5   1  {db   db    vdd}}
  {xm2m     4      0.5   1  {vpy  db    vdd}}
}
set p2_own {
  {xmhb     64     0.5   8  {zh.  da.   vdd}}
  {xmha     64     0.5   8  {da.  da.   vdd}}
  {xmho     2      0.13  1  {da.  os    vdd}}
  {xmhu     1      0.13  1  {zh.  os    vdd}}
  {xmsu     1      0.13  1  {zs.  os    vdd}}
  {xmhd     1      0.13  1  {da.  ea.   vdd}}
}

# ladder: switches, R0, then segments A0..A14 (w 1 um)
#                 w       l       nf
set switch      { 8.0     0.13    2  }
set r0_l        1.235
set ladder_l {3.205 3.095 2.870 2.660 2.470 2.290 2.120 1.960 1.815 1.675
              1.515 1.370 1.200 0.800 0.835}

# hold switches, each in a well on its body net
#              name   w     l     nf  D     G     S     body  u
set islands {
  {xmts   1     0.13  1  {zs.  osb   z.}  D     3.0}
  {xmtp   8     0.13  2  {z.   osb   zh.} S     9.0}
}

# resistors, standing
#              name   type   w     l      bottom  top   u
set resistors {
  {xrl    rppd   2.0   27.5   y.      hdr.  2.5}
  {xrz    rhigh  0.5   37.0   z.      vz    6.0}
  {xrg    rhigh  0.5   37.0   g.      vgn   9.0}
}

# capacitors (square), the second half of Cc stands above the first
#              name   w       top   bottom
set caps {
  {xct    5.5     x.    x~}
  {xca    8.0     x~    g.}
  {xcy    2.0     y.    vss}
  {xcc    25.81   r.    z.}
  {xcz    8.94    z.    vss}
}

# Y loop's replica resistor along the foot, w 0.5
set xrx_l       112.0

# ------------------------------------------------------------------------------
# Grid and drawing
# ------------------------------------------------------------------------------

proc um {v} { return [format "%.3fum" [expr {round($v / 0.005) * 0.005}]] }

# side -1 draws side p (x = -u), +1 side n (x = +u)
set side -1
proc X {u} { return [expr {$::side * $u}] }

proc rect {layer x1 y1 x2 y2} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

# a rectangle given in u
proc urect {layer u1 y1 u2 y2} { rect $layer [X $u1] $y1 [X $u2] $y2 }

set vialayers {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}

# via stack centred at (u, y) from one metal to another
proc vias {u y from to {size 0.4}} {
  set first [lsearch $::vialayers $from]
  set last [lsearch $::vialayers $to]
  set h [expr {$size / 2}]
  for {set i [expr {$first + 1}]} {$i < $last} {incr i 2} {
    urect [lindex $::vialayers $i] [expr {$u - $h}] [expr {$y - $h}] [expr {$u + $h}] [expr {$y + $h}]
  }
}

# vertical and horizontal wires in u, width w
proc vwire {layer u y1 y2 {w 0.3}} {
  urect $layer [expr {$u - $w / 2}] $y1 [expr {$u + $w / 2}] $y2
}
proc hwire {layer u1 u2 y {w 0.3}} {
  urect $layer $u1 [expr {$y - $w / 2}] $u2 [expr {$y + $w / 2}]
}

proc pin {layer x1 y1 x2 y2 name} {
  if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
  box [um $x1] [um $y1] [um $x2] [um $y2]
  label $name FreeSans 0.1um 0 0 0 c $layer
  port make
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
# A device sits with its own origin at (u, y); "v" flips it upside down. On
# side n it is also flipped left to right, so that it mirrors side p.

proc place {gen name u y params {flip ""}} {
  box 0 0 0 0
  set p [sg13g2::${gen}_defaults]
  foreach {k v} $params { dict set p $k $v }
  magic::gencell sg13g2::$gen $name {*}$p
  select cell $name
  set def [instance list celldef]
  delete
  set orient [dict get {"" "" v v} $flip]
  if {$::side > 0} { set orient [dict get {"" h v 180} $orient] }
  if {$orient eq ""} {
    getcell $def child 0 0 parent [um [X $u]] [um $y]
  } else {
    getcell $def $orient child 0 0 parent [um [X $u]] [um $y]
  }
  identify $name
  set ::dev($name) [dict create u $u y $y flip $flip params $p]
}

# MOS with its gates strapped; columns and gate strip kept for the wiring
proc mos {type name u y w l nf {flip ""}} {
  place sg13_lv_$type $name $u $y [list w $w l $l nf $nf botc 0 conn_gates 1 \
    viasrc 0 viadrn 0 viagate 0] $flip
  set pitch [expr {$l + 0.38}]
  set sy [expr {$flip eq "v" ? -1 : 1}]
  set cols {}
  for {set k 0} {$k <= $nf} {incr k} {
    lappend cols [expr {$u - ($k - $nf / 2.0) * $pitch}]
  }
  dict set ::dev($name) cols $cols
  dict set ::dev($name) sy $sy
  dict set ::dev($name) col_y [lsort -real [list [expr {$y + $sy * (-$w / 2 - 0.025)}] \
    [expr {$y + $sy * ($w / 2 - 0.165)}]]]
  dict set ::dev($name) gate_y [expr {$y + $sy * ($w / 2 + 0.125)}]
}

# u of a MOS terminal's columns: D on even columns, S on odd, unless the
# device's inner flag puts D on the odd ones
proc columns {name kind} {
  set d $::dev($name)
  set even [expr {($kind eq "D") != ([dict exists $d inner] && [dict get $d inner])}]
  set out {}
  set k 0
  foreach u [dict get $d cols] {
    if {($k % 2 == 0) == $even} { lappend out $u }
    incr k
  }
  return $out
}

# Nets whose wiring load sets the centre. Their spines, tracks, risers and
# capacitor drops are drawn narrower than the other nets'.
set critical {xp xn yp yn zp zn rp rn}

# metal2 bar across a terminal's columns at height y, out to every u in reach
proc strap {name kind y {reach {}}} {
  set us [columns $name $kind]
  foreach u $us { vias $u $y metal1 metal2 0.32 }
  set all [concat $us $reach]
  hwire metal2 [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all] $y 0.32
}

# gate pad on metal1 beyond the gate strip, via stack up to metal3 at u
proc gate {name u to {reach 0.5}} {
  set d $::dev($name)
  set sy [dict get $d sy]
  set yg [dict get $d gate_y]
  set y [expr {$yg + $sy * $reach}]
  vwire metal1 $u $yg $y 0.4
  vias $u $y metal1 $to
  return $y
}

# ------------------------------------------------------------------------------
# Ladder
# ------------------------------------------------------------------------------
# Chain 0 is R0, chain i = 1..15 is segment A(15-i) with its switch below it.
# The chain snakes: node n(i) joins chains i and i+1 at the top for even i and
# at the bottom for odd i. A switch's upper bar meets its resistor's lower head;
# its lower bar reaches the metal3 drop of the top node in the gap beside it.

set ladder_pitch 2.6
set ladder_u0    3.0
set bus_y0       0.8
set bus_pitch    0.7
set tie_y        11.5
set switch_y     15.0
set drain_y      16.6
set source_y     13.6
set res_y        18.0

proc bus_y {k} { return [expr {$::bus_y0 + $k * $::bus_pitch}] }
proc chain_u {i} { return [expr {$::ladder_u0 + $i * $::ladder_pitch}] }
set bus_u [expr {[chain_u 15] + 1.0}]

set lengths [concat $r0_l [lreverse $ladder_l]]
set top_y [expr {$res_y + [tcl::mathfunc::max {*}$lengths] + 1.25}]

proc ladder {} {
  global switch lengths top_y res_y drain_y source_y switch_y ladder_pitch
  set half [expr {$ladder_pitch / 2}]
  lassign $switch sw sl snf
  set sw [expr {$sw / $snf}]

  for {set i 0} {$i <= 15} {incr i} {
    set u [chain_u $i]
    set l [lindex $lengths $i]
    set tag [expr {$i == 0 ? "R0" : "A[expr {15 - $i}]"}]
    place rppd xr${tag}$::suffix $u [expr {$res_y + $l / 2 + 0.425}] \
      [list w 1 l $l bar 0 guard 0]

    # top node up to the join line, bottom joins for odd chains
    vwire metal2 $u [expr {$res_y + $l + 0.7}] [expr {$top_y + 0.15}]
    if {$i % 2 == 0 && $i < 15} {
      hwire metal2 $u [chain_u [expr {$i + 1}]] $top_y
      vias [expr {$u + $half}] $top_y metal2 metal3 0.32
      vwire metal3 [expr {$u + $half}] $::source_y $top_y
      vias [expr {$u + $half}] $::source_y metal2 metal3 0.32
    }
    if {$i % 2 == 1 && $i < 15} {
      hwire metal2 $u [chain_u [expr {$i + 1}]] [expr {$res_y + 0.185}] 0.37
    }
    if {$i == 0} continue

    # switch and its gate to the code bus
    set k [expr {15 - $i}]
    set name xs${k}$::suffix
    mos nmos $name $u $switch_y $sw $sl $snf v
    strap $name D $drain_y
    vwire metal2 $u $drain_y [expr {$res_y + 0.3}] 1.34
    set gap [expr {$i % 2 == 1 ? $u - $half : $u + $half}]
    strap $name S $source_y [list $gap]
    set y [gate $name $u metal3]
    vwire metal3 $u [bus_y $k] $y
    vias $u [bus_y $k] metal3 metal4 0.32
  }

  # ends: x from R0 and r from A0 up to the first channel
  set u [chain_u 0]
  set yh [expr {$res_y + 0.185}]
  hwire metal2 [expr {$u - $half}] $u $yh 0.37
  vias [expr {$u - $half}] $yh metal2 metal3 0.32
  set yt [reach C1 [net x.] [X [expr {$u - $half}]]]
  vwire metal3 [expr {$u - $half}] $yh $yt 0.2
  vias [expr {$u - $half}] $yt metal3 metal4 0.32
  set u [chain_u 15]
  hwire metal2 $u [expr {$u + $half}] $yh 0.37
  vias [expr {$u + $half}] $yh metal2 metal3 0.32
  set yt [reach C1 [net r.] [X [expr {$u + $half}]]]
  vwire metal3 [expr {$u + $half}] $yh $yt 0.2
  vias [expr {$u + $half}] $yt metal3 metal4 0.32
}

# ------------------------------------------------------------------------------
# Channels and nets
# ------------------------------------------------------------------------------
# A channel holds metal4 tracks between two rows. A net written with "." is a
# side's own net (y. is yp on side p, yn on side n) and its two tracks share a
# height; "~" names the other side's net. Nets met in more than one channel are
# joined by a metal5 spine, the supplies by metal2 lines on both edges.
# Sources come down from the row above onto the highest tracks, so that no
# drain or gate rising from below meets their metal3 landing. Among the nets
# that rise, X, Y and Z take the lowest tracks. Tracks of X, Y, Z and r stand
# 0.4 um farther from their neighbours, because the coupling between closer
# tracks costs them more than the longer spines of a taller channel.

set track_pitch 1.0
set track_extra 0.4

proc net {name} {
  set other [dict get {p n n p} $::suffix]
  if {[string match *. $name]} {
    set r [string range $name 0 end-1]$::suffix
    set ::netside($r) $::side
    return $r
  }
  if {[string match *~ $name]} {
    set r [string range $name 0 end-1]$other
    set ::netside($r) [expr {-$::side}]
    return $r
  }
  return $name
}

proc channel {name y0 nets} {
  set y $y0
  set last 0
  foreach n $nets {
    # a side's own net (x.) stands for both sides' names, as in critical
    set hot [expr {[string map {. p} $n] in $::critical}]
    if {$n ne [lindex $nets 0]} {
      set y [expr {$y + $::track_pitch + ($hot || $last ? $::track_extra : 0)}]
    }
    foreach {::side ::suffix} {-1 p 1 n} { set ::track($name,[net $n]) $y }
    set last $hot
  }
  return [expr {$y + $::track_pitch}]
}

# a drop at absolute x reaching net's track in channel
proc reach {chan net x} {
  if {![info exists ::track($chan,$net)]} { error "no track for $net in $chan" }
  lappend ::span($chan,$net) $x
  return $::track($chan,$net)
}

# ------------------------------------------------------------------------------
# Rows of MOS
# ------------------------------------------------------------------------------
# Drains leave upward on metal3 from the bar's end nearer the axis, gates
# upward from the centre, sources downward on metal2 from the far end. A source
# on the row's own supply goes straight down to the tie strip.

set device_gap 1.8

proc halfwidth {l nf} { return [expr {($nf * ($l + 0.38) + 0.3) / 2}] }

# riser width
proc width {net} { return [expr {$net in $::critical ? 0.2 : 0.3}] }

proc device {type name u y w l nf nets below above rail} {
  lassign $nets d g s
  set d [net $d]; set g [net $g]; set s [net $s]
  set name $name$::suffix
  mos $type $name $u $y $w $l $nf
  # A drain on X, Y or Z takes the inner columns, one fewer than the outer
  # ones, which then carry the source.
  dict set ::dev($name) inner [expr {$d in $::critical && $s ni $::critical}]
  lassign [dict get $::dev($name) col_y] c1 c2
  set hw [halfwidth $l $nf]
  set ud [expr {$u - $hw - 0.4}]
  set us [expr {$u + $hw + 0.4}]

  # drain
  set yd [expr {$c2 - 0.16}]
  strap $name D $yd [list $ud]
  set yt [reach $above $d [X $ud]]
  vias $ud $yd metal2 metal3 0.32
  vwire metal3 $ud $yd $yt [width $d]
  vias $ud $yt metal3 metal4 0.32

  # gate, moved over the outer source column where drain and gate are both
  # critical (M1), so that Z's pad and riser stand off Y's column and riser
  set ug $u
  if {$d in $::critical && $g in $::critical} {
    set ug [lindex [dict get $::dev($name) cols] 0]
  }
  set yg [gate $name $ug metal3]
  set yt [reach $above $g [X $ug]]
  vwire metal3 $ug $yg $yt [width $g]
  vias $ug $yt metal3 metal4 0.32

  # source, below the diffusion where the device is too short for two bars
  set ys [expr {$c1 + 0.16}]
  if {$w < 0.8} {
    set ys [expr {$c1 - 0.36}]
    foreach uc [columns $name S] { vwire metal1 $uc $ys $c1 0.26 }
  }
  strap $name S $ys [list $us]
  if {$s eq $rail} {
    vwire metal2 $us $::rail_y $ys
    vias $us $::rail_y metal1 metal2 0.32
  } else {
    set yt [reach $below $s [X $us]]
    vwire metal2 $us $yt $ys
    vias $us $yt metal2 metal4
  }
  return [expr {$u + $hw}]
}

# widest device of a row
proc row_w {specs} {
  set w 0
  foreach spec $specs { set w [expr {max($w, double([lindex $spec 1]) / [lindex $spec 3])}] }
  return $w
}

# matched devices by pattern (A on side p, B on side n), then each side's own
# devices outward from u0; extra devices of side n follow its own
proc row {type y below above rail matched u0 own extra} {
  lassign $matched pitch pattern spec
  set k 0
  set count [llength $pattern]
  foreach owner $pattern {
    set x [expr {($k - ($count - 1) / 2.0) * $pitch}]
    set ::side [expr {$x < 0 ? -1 : 1}]
    set ::suffix [dict get {A p B n} $owner]
    # nets follow the owner, the position follows x
    lassign $spec name w l ng nets
    set nf [expr {$ng * 2 / $count}]
    set w [expr {double($w) / $ng}]
    set resolved {}
    foreach n $nets { lappend resolved [net $n] }
    # A matched device with its source on the rail stands with its top on
    # the row's top, so that its drain and gate rise less.
    set yk $y
    if {[lindex $nets 2] eq $rail} {
      set yk [expr {$y + ([row_w [concat [list $spec] $own $extra]] - $w) / 2}]
    }
    device $type $name$k [expr {abs($x)}] $yk $w $l $nf $resolved $below $above $rail
    incr k
  }
  set far 0
  foreach {::side ::suffix} {-1 p 1 n} {
    set u $u0
    set specs $own
    if {$::side > 0} { set specs [concat $own $extra] }
    foreach spec $specs {
      lassign $spec name w l nf nets shift
      if {$shift eq ""} { set shift 0 }
      set w [expr {double($w) / $nf}]
      set u [expr {$u + $shift + [halfwidth $l $nf]}]
      set u [expr {[device $type $name $u $y $w $l $nf $nets $below $above $rail] + $::device_gap}]
    }
    set far [expr {max($far, $u)}]
  }
  set ::far [expr {max($::far, $far)}]
}

# tie strip across the section, drawn once the width is known
proc tie {kind y} { lappend ::ties [list $kind $y] }

# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

load resonator -silent
set far 0
set ties {}
set wells {}
set cap_x {}

# row origin above a tie strip, for the row's widest device
proc row_y {tie specs} { return [expr {$tie + 1.1 + [row_w $specs] / 2}] }
proc row_top {y specs} { return [expr {$y + [row_w $specs] / 2 + 1.0}] }

# PMOS row in a well of its own, tied along its foot and above its gates;
# returns the height at which the channel above it starts
proc well_row {y0 specs} {
  set ::rail_y [expr {$y0 + 0.9}]
  tie ntap $::rail_y
  set y [row_y $::rail_y $specs]
  set well_tie [expr {$y + [row_w $specs] / 2 + 1.6}]
  tie ntap $well_tie
  lappend ::wells [list $y0 [expr {$well_tie + 0.9}]]
  return [list $y [expr {$well_tie + 1.2}]]
}

# row N0 at the foot: the hold amplifier's NMOS, away from X, Y and Z
set y [channel C9 0.5 {tail. tm.}]
set rail_y [expr {$y + 0.6}]
tie ptap $rail_y
set y0 [row_y $rail_y $n0_own]
set y [channel C10 [expr {[row_top $y0 $n0_own] + 0.4}] \
  {tn. tm. ea. os zh. zs. da. vz vbn enb}]
row nmos $y0 C9 C10 vss {0 {} {}} 1.0 $n0_own {}

# row P2 at the foot: the hold amplifier's mirror and pull-ups
set specs $p2_own
lassign [well_row [expr {$y - 0.1}] $specs] y5 y
set y [channel C0 $y {da. os zs. ea. zh. xp vgn xn}]
row pmos $y5 C0 C0 vdd {0 {} {}} 1.0 $p2_own {}

# row N2: M2 of both sides, ABBA
set rail_y [expr {$y + 0.6}]
tie ptap $rail_y
set specs [concat [list $m2] $n2_own $n2_extra]
set y2 [row_y $rail_y $specs]
set y [channel C3 [expr {[row_top $y2 $specs] + 0.4}] \
  {yp yn vdd vpx g. os vbn ena enb t2 xr}]
row nmos $y2 C0 C3 vss [list 3.6 {A B B A} $m2] [expr {5.4 + 1.03 + $device_gap}] $n2_own $n2_extra

# row N3: the negative-conductance pair, common centroid
set rail_y [expr {$y + 0.6}]
tie ptap $rail_y
set specs [concat [list $pair] $n3_own $n3_extra]
set y3 [row_y $rail_y $specs]
set y [channel C4 [expr {[row_top $y3 $specs] + 0.4}] \
  {xp xn yp yn db vpy yr gp gn}]
row nmos $y3 C3 C4 vss [list 3.0 {A B B A} $pair] [expr {4.5 + 0.66 + $device_gap}] $n3_own $n3_extra

# row P1 above the pair
set specs [concat $p1_own $p1_extra]
lassign [well_row [expr {$y - 0.1}] $specs] y4 y
set y [channel C5 $y {y. x. vpy hdr. enb vpx vgn osb vbp ena yr ea. db}]
row pmos $y4 C4 C5 vdd {0 {} {}} 1.0 $p1_own $p1_extra

# ladder and its code bus above P1, so that r reaches Cc across N1 only
set ladder_y0 $y
foreach name {bus_y0 tie_y switch_y drain_y source_y res_y top_y} {
  set $name [expr {[set $name] + $ladder_y0}]
}
tie ptap $tie_y
set y [channel C1 [expr {$top_y + 0.9}] {r. x.}]
foreach {side suffix} {-1 p 1 n} { ladder }

# row N1: M1 of both sides, ABBAABBA, then MS and MYD, right below
# the hold switches and the capacitors, so that Z stays short
set rail_y [expr {$y + 0.6}]
tie ptap $rail_y
set specs [concat [list $m1] $n1_own]
set y1 [row_y $rail_y $specs]
# A vss track in C2 keeps X off the Z tracks, where both run across the axis,
# and enb keeps zp off zn.
set y [channel C2 [expr {[row_top $y1 $specs] + 0.4}] \
  {yp yn x. vss zp enb zn vbn zh.}]
set span(C2,vss) {}
row nmos $y1 C1 C2 vss [list 3.0 {A B B A A B B A} $m1] [expr {10.5 + 0.66 + $device_gap}] $n1_own {}

puts "resonator: rows at $y1 $y2 $y3 $y4 $y5, far $far"

# row P3: the hold switches, each in a well of its own on its body net
set rail_y [expr {$y + 1.2}]
set y6 [expr {$rail_y + 1.6 + [row_w $islands] / 2}]
set y [channel C7 [expr {[row_top $y6 $islands] + 0.4}] {z. zs. osb}]
foreach {side suffix} {-1 p 1 n} {
  foreach spec $islands {
    lassign $spec name w l nf nets body u
    set w [expr {double($w) / $nf}]
    device pmos $name $u $y6 $w $l $nf $nets C2 C7 none
    set hw [halfwidth $l $nf]
    urect nwell [expr {$u - $hw - 1.0}] [expr {$rail_y - 0.9}] \
      [expr {$u + $hw + 1.0}] [expr {$y6 + $w / 2 + 0.4}]
    urect nsubdiff [expr {$u - $hw - 0.6}] [expr {$rail_y - 0.5}] \
      [expr {$u + $hw + 0.6}] [expr {$rail_y + 0.5}]
    urect nsubdiffcont [expr {$u - $hw - 0.5}] [expr {$rail_y - 0.1}] \
      [expr {$u + $hw + 0.5}] [expr {$rail_y + 0.1}]
    hwire metal1 [expr {$u - $hw - 0.6}] [expr {$u + $hw + 0.6}] $rail_y 0.4
    if {$body eq "D"} {
      set ud [expr {$u - $hw - 0.4}]
      vias $ud $rail_y metal1 metal3
      vwire metal3 $ud $rail_y [expr {[lindex [dict get $dev($name$suffix) col_y] 1] - 0.16}]
    } else {
      vias [expr {$u + $hw + 0.4}] $rail_y metal1 metal2 0.32
    }
  }
}

# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------
# They stand between the tank capacitors and the others, and both heads land on
# channel C8: the lower head carries the node that must stay small (Y, Z or
# the pair's gate), the upper one comes down on metal3 beside the body.
# Every drop into C8 comes from above, so X, Y, Z and r hold its highest
# tracks, where their drops are short. r, z and y run between xp and xn,
# because coupling from xp to xn loads the differential mode twice. Z sits
# next to xp and r next to xn, whose tracks end short of theirs. vz keeps Y
# two tracks from Z, and vgn keeps it off the pair's gate.

set y [channel C8 [expr {$y + 0.6}] {vss hdr. g. vgn y. vz xp z. r. xn}]
set res_bottom [expr {$y + 2.4}]
# a group of resistors from u0 outward; returns the group's outer end
proc resistor_row {u0} {
  global resistors res_bottom
  set end $u0
  foreach spec $resistors {
    lassign $spec name type w l bottom top u
    set u [expr {$u0 + $u}]
    set yc [expr {$res_bottom + $l / 2 + 0.425}]
    place $type $name$::suffix $u $yc [list w $w l $l bar 0 guard 0]
    set yb [expr {$res_bottom + 0.185}]
    set yt [reach C8 [net $bottom] [X $u]]
    vwire metal2 $u $yt $yb
    vias $u $yt metal2 metal4
    set yh [expr {$res_bottom + $l + 0.665}]
    set ud [expr {$u + $w / 2 + 0.5}]
    set yt [reach C8 [net $top] [X $ud]]
    hwire metal2 $u $ud $yh 0.37
    vias $ud $yh metal2 metal3 0.32
    vwire metal3 $ud $yh $yt
    vias $ud $yt metal3 metal4 0.32
    set end [expr {max($end, $ud + 0.3)}]
  }
  return $end
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Top plates leave on TopMetal1 and drop through TopVia1 to metal5, bottom
# plates on metal5; both land on channel C8 through via4. The second half of
# Cc stands above the first, plate on plate.

set cap_bottom [expr {$y + 2.4}]
set cap_gap 2.0

proc cap_drop {u y_plate net} {
  lappend ::cap_x [X $u]
  set net [net $net]
  set yt [reach C8 $net [X $u]]
  vwire metal5 $u $yt $y_plate [expr {$net in $::critical ? 0.4 : 0.6}]
  vias $u $yt metal4 metal5
}

# a group of capacitors from u outward; returns the group's outer end
proc cap_row {names u} {
  global caps cap_bottom cap_gap cap_top
  foreach spec $caps {
    lassign $spec name w top bottom
    if {$name ni $names} continue
    set half [expr {$w / 2 + 0.6}]
    set u [expr {$u + $half}]
    set yc [expr {$cap_bottom + $half}]
    place cap_cmim $name$::suffix $u $yc [list w $w l $w]
    cap_drop [expr {$u + $half - 0.3}] [expr {$cap_bottom + 0.3}] $bottom
    set yp [expr {$cap_bottom - 1.5}]
    vwire metal6 $u $yp $yc 2.0
    urect metal6 [expr {$u - 1.0}] [expr {$yp - 1.0}] [expr {$u + 1.0}] [expr {$yp + 1.0}]
    urect metal5 [expr {$u - 0.6}] [expr {$yp - 0.6}] [expr {$u + 0.6}] [expr {$yp + 0.6}]
    urect via5 [expr {$u - 0.5}] [expr {$yp - 0.5}] [expr {$u + 0.5}] [expr {$yp + 0.5}]
    cap_drop $u $yp $top
    if {$name eq "xcc"} {
      set yc2 [expr {$yc + 2 * $half + $cap_gap}]
      place cap_cmim xcc2$::suffix $u $yc2 [list w $w l $w]
      vwire metal6 $u $yc $yc2 2.0
      vwire metal5 [expr {$u + $half - 1.0}] [expr {$yc + $half - 0.1}] [expr {$yc2 - $half + 0.1}] 2.0
      set cap_top [expr {$yc2 + $half}]
    }
    set u [expr {$u + $half + $cap_gap}]
  }
  return $u
}

# The tank halves and XCA/XCB stand at the axis, because each of them
# carries the other side's X across it.
set inner_caps {xct xca}
set outer_caps {xcy xcc xcz}
foreach {side suffix} {-1 p 1 n} {
  set u [cap_row $inner_caps 1.0]
  set u [resistor_row [expr {$u - 1.0}]]
  set u [cap_row $outer_caps [expr {$u + 1.5}]]
  set far [expr {max($far, $u)}]
}
set y $cap_top

# ------------------------------------------------------------------------------
# XRX, the Y loop's replica resistor, along the foot of the section
# ------------------------------------------------------------------------------

set xrx_y -2.5
box 0 0 0 0
set p [sg13g2::rppd_defaults]
foreach {k v} [list w 0.5 l $xrx_l bar 0 guard 0] { dict set p $k $v }
magic::gencell sg13g2::rppd xrx {*}$p
select cell xrx
set def [instance list celldef]
delete
getcell $def 90 child 0 0 parent 0 [um $xrx_y]
identify xrx
set xrx_head [expr {$xrx_l / 2 + 0.24}]
lappend pins(xr) $xrx_y

# ------------------------------------------------------------------------------
# Spines, supplies, tracks and ties
# ------------------------------------------------------------------------------

set spine_pitch 2.0

# channels of every net
foreach key [array names span] {
  lassign [split $key ,] chan name
  lappend chans($name) $chan
}

# One spine per net met in more than one channel, standing as near as it can
# to the median of its drops so that its tracks stay short; a spine keeps
# clear of its neighbours and of the capacitors' metal5 drops.
proc median {values} {
  set v [lsort -real $values]
  return [lindex $v [expr {[llength $v] / 2}]]
}
# A Z spine keeps two pitches from a Y spine, because the pair is M1's gate
# and drain.
proc free {name x} {
  foreach {other taken} [array get ::spine] {
    set gap $::spine_pitch
    if {[string index $name 0] in {y z} && [string index $other 0] eq [dict get {y z z y} [string index $name 0]]
        && $name in $::critical && $other in $::critical} {
      set gap [expr {2 * $::spine_pitch}]
    }
    if {abs($taken - $x) < $gap} { return 0 }
  }
  foreach taken $::cap_x {
    if {abs($taken - $x) < $::spine_pitch} { return 0 }
  }
  return 1
}
set wanted {}
foreach name [array names chans] {
  if {$name in {vdd vss} || ([llength $chans($name)] < 2 && ![info exists pins($name)])} continue
  set xs {}
  foreach chan $chans($name) { set xs [concat $xs $span($chan,$name)] }
  lappend wanted [list $name [median $xs]]
}
# the tank, Y, Z and r nodes choose first: their load sets the centre and Q
set first {xp xn yp yn zp zn rp rn}
set order {}
foreach name $first {
  set k [lsearch -index 0 $wanted $name]
  if {$k >= 0} { lappend order [lindex $wanted $k] }
}
foreach item [lsort -real -index 1 $wanted] {
  if {[lindex $item 0] ni $first} { lappend order $item }
}
foreach item $order {
  lassign $item name x
  for {set k 0} {1} {incr k} {
    set dx [expr {($k + 1) / 2 * $spine_pitch * ($k % 2 ? 1 : -1)}]
    set try [expr {round(($x + $dx) / 0.05) * 0.05}]
    # a side's own net keeps to its half, where its tracks share heights
    if {[info exists netside($name)] && $try * $netside($name) < 1.0} continue
    if {[free $name $try]} break
  }
  set spine($name) $try
}
set spine_u [expr {max($far, $bus_u) + 1.5}]
foreach {name x} [array get spine] { set spine_u [expr {max($spine_u, abs($x) + 1.0)}] }
set edge [expr {$spine_u + 1.0}]
set supply_x(vss) $edge
set supply_x(vdd) [expr {$edge + 2.0}]
set top_y $y

foreach name [array names spine] {
  set x $spine($name)
  set ys {}
  if {[info exists pins($name)]} {
    foreach yp $pins($name) {
      lappend ys $yp
      set side 1
      vias $x $yp metal2 metal5
    }
  }
  foreach chan $chans($name) {
    lappend span($chan,$name) $x
    lappend ys $track($chan,$name)
    set side 1
    vias $x $track($chan,$name) metal4 metal5
  }
  set side 1
  vwire metal5 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] [width $name]
}

# supplies on both edges, full height
set side 1
foreach name {vss vdd} {
  foreach s {-1 1} {
    vwire metal2 [expr {$s * $supply_x($name)}] -4.0 $top_y 1.0
  }
}
foreach key [array names span] {
  lassign [split $key ,] chan name
  if {$name ni {vdd vss}} continue
  foreach s {-1 1} {
    set x [expr {$s * $supply_x($name)}]
    lappend span($key) $x
    vias $x $track($chan,$name) metal2 metal4
  }
}

# XRX from the xr spine to vss
set s [expr {$spine(xr) < 0 ? -1 : 1}]
hwire metal2 $spine(xr) [expr {$s * $xrx_head}] $xrx_y
hwire metal2 [expr {-$s * $xrx_head}] [expr {-$s * $supply_x(vss)}] $xrx_y

# tracks
foreach key [array names span] {
  lassign [split $key ,] chan name
  set xs $span($key)
  hwire metal4 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] $track($chan,$name) [expr {$name in $critical ? 0.3 : 0.4}]
}

# tie strips reach their supply on both edges
foreach t $ties {
  lassign $t kind y
  set name [dict get {ptap vss ntap vdd} $kind]
  set x2 [expr {$supply_x($name) + 0.3}]
  set x1 [expr {$supply_x(vss) - 1.0}]
  set diff [dict get {ptap psubdiff ntap nsubdiff} $kind]
  # an N+ tie narrower than 1 um draws a buried layer too narrow for NBL.a
  set h [dict get {ptap 0.2 ntap 0.5} $kind]
  rect $diff [expr {-$x1}] [expr {$y - $h}] $x1 [expr {$y + $h}]
  rect ${diff}cont [expr {-$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x1 - 0.1}] [expr {$y + 0.1}]
  hwire metal1 [expr {-$x2}] $x2 $y 0.4
  foreach s {-1 1} { vias [expr {$s * $supply_x($name)}] $y metal1 metal2 }
}
foreach w $wells {
  lassign $w y1 y2
  set x1 [expr {$supply_x(vss) - 0.5}]
  rect nwell [expr {-$x1}] $y1 $x1 $y2
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

foreach name {vss vdd} {
  set x $supply_x($name)
  pin metal2 [expr {-$x - 0.5}] [expr {$top_y - 1.0}] [expr {-$x + 0.5}] $top_y $name
}
foreach name {xp xn vz vgn vbp vbn enb os osb} {
  foreach key [lsort [array names span *,$name]] {
    set y $track($key)
    set x [tcl::mathfunc::min {*}$span($key)]
    pin metal4 $x [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}] $name
    break
  }
}

# code bus across both ladders
for {set k 0} {$k <= 14} {incr k} {
  hwire metal4 [expr {-$bus_u}] $bus_u [bus_y $k]
  pin metal4 [expr {-$bus_u}] [expr {[bus_y $k] - 0.15}] [expr {-$bus_u + 0.3}] [expr {[bus_y $k] + 0.15}] t$k
}

select top cell
puts "resonator: bounding box [box values]"
writeall force
gds write resonator
quit -noprompt
