# ==============================================================================
# resonator.tcl    Layout of one resonator section
# ==============================================================================
#
# Floorplan, y upward, axis x = 0 (side p left, side n right, mirror images)
#   y   0 .. 11   ladder code bus t0..t14 on metal4, shared by both ladders
#   y  11 .. 26   ladders: switch row, resistor row above, R0 at the axis side
#
# Every half is drawn in u, the distance from the axis: x = -u on side p with
# devices as generated, x = +u on side n with devices flipped left to right.

snap internal

# ------------------------------------------------------------------------------
# Device sizes (um), from the leaf schematics
# ------------------------------------------------------------------------------

#                 w       l       nf
set size(RL)    { 2.0     22.0    1  }
set size(S)     { 4.0     0.13    2  }
set size(R0)    { 1.0     0.882   1  }

# ladder segments A0..A14 (w 1 um), lengths in um
set ladder_l {3.859 3.549 3.260 2.990 2.739 2.505 2.286 2.083 1.893 1.716
              1.551 1.398 1.255 1.121 0.997}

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
  if {$last - $first == 2} { set size [expr {max($size, 0.32)}] }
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
  dict set ::dev($name) gate_u [list [lindex $cols 0] [lindex $cols end]]
}

# u of a MOS terminal's columns: D on even columns, S on odd
proc columns {name kind} {
  set out {}
  set k 0
  foreach u [dict get $::dev($name) cols] {
    if {($k % 2 == 0) == ($kind eq "D")} { lappend out $u }
    incr k
  }
  return $out
}

# metal2 bar across a terminal's columns at height y, reaching u1 and u2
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

set lengths [concat [lindex $size(R0) 1] [lreverse $ladder_l]]
set top_y [expr {$res_y + [tcl::mathfunc::max {*}$lengths] + 1.25}]

proc ladder {} {
  global size lengths top_y res_y drain_y source_y switch_y ladder_pitch
  set half [expr {$ladder_pitch / 2}]
  lassign $size(S) sw sl snf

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

  # substrate tie under the switches
  set u1 [expr {[chain_u 0] - 0.5}]
  set u2 [expr {[chain_u 15] + 0.8}]
  urect psubdiff $u1 [expr {$::tie_y - 0.2}] $u2 [expr {$::tie_y + 0.2}]
  urect psubdiffcont [expr {$u1 + 0.1}] [expr {$::tie_y - 0.1}] [expr {$u2 - 0.1}] [expr {$::tie_y + 0.1}]
  hwire metal1 $u1 $u2 $::tie_y 0.4
}

# ------------------------------------------------------------------------------
# Section
# ------------------------------------------------------------------------------

load resonator -silent

foreach {side suffix} {-1 p 1 n} {
  ladder
}
set side 1

# code bus across both ladders
set bus_u [expr {[chain_u 15] + 1.0}]
for {set k 0} {$k <= 14} {incr k} {
  hwire metal4 [expr {-$bus_u}] $bus_u [bus_y $k]
  pin metal4 [expr {-$bus_u}] [expr {[bus_y $k] - 0.15}] [expr {-$bus_u + 0.3}] [expr {[bus_y $k] + 0.15}] t$k
}

select top cell
puts "resonator: bounding box [box values]"
writeall force
gds write resonator
quit -noprompt
