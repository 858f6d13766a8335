drc off
snap internal
set root [pwd]
file mkdir build/layout
cd build/layout

proc u {x} { return [expr {int(round($x / 0.005))}] }

proc rect {layer x1 y1 x2 y2} {
  box [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
  paint $layer
}

# via cut areas as magic draws them, with both metals padded around
array set via_layers {via1 {metal1 metal2 0.26 0.36} via2 {metal2 metal3 0.32 0.40} via3 {metal3 metal4 0.32 0.40}}
proc via {kind x y} {
  global via_layers
  lassign $via_layers($kind) lower upper size pad
  set h [expr {$pad / 2}]
  rect $lower [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  rect $upper [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
  set h [expr {$size / 2}]
  rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2}] $x2 [expr {$y + $w / 2}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2}] $y1 [expr {$x + $w / 2}] $y2 }

proc place {cell x y {orient ""}} {
  box [u $x] [u $y] [u $x] [u $y]
  if {$orient eq ""} {
    getcell $cell child 0 0 parent [u $x] [u $y]
  } else {
    getcell $cell $orient child 0 0 parent [u $x] [u $y]
  }
}

proc mag_rects {cell} {
  set rects [dict create]
  set layer ""
  set file [open $cell.mag]
  foreach line [split [read $file] "\n"] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[lindex $line 0] eq "rect"} {
      dict lappend rects $layer [lmap v [lrange $line 1 4] {expr {$v * 0.005}}]
    }
  }
  close $file
  return $rects
}

# label positions of a saved cell, as name -> {layer x1 y1 x2 y2}
proc mag_labels {cell} {
  set labels [dict create]
  set file [open $cell.mag]
  foreach line [split [read $file] "\n"] {
    set kind [lindex $line 0]
    if {$kind ne "rlabel" && $kind ne "flabel"} continue
    set fields [lrange $line 1 end]
    set layer [lindex $fields 0]
    set fields [lrange $fields 1 end]
    if {[lindex $fields 0] eq "s"} { set fields [lrange $fields 1 end] }
    set coords [lmap v [lrange $fields 0 3] {expr {$v * 0.005}}]
    dict set labels [lindex $line end] [concat $layer $coords]
  }
  close $file
  return $labels
}

# transistor cells, with the contact positions that the wiring needs
array set device {}
proc make_device {kind w l} {
  global device
  set key $kind/$w/$l
  if {[info exists device($key)]} { return $key }
  if {$kind eq "n"} { set type sky130::sky130_fd_pr__nfet_01v8_lvt } else { set type sky130::sky130_fd_pr__pfet_01v8_lvt }
  set cell [magic::gencell_makecell $type w $w l $l nf 1 topc 0 viagb 100]
  load $cell
  save $cell
  set rects [mag_rects $cell]
  set contacts [lsort -real -index 1 [dict get $rects viali]]
  set ring_bottom [lindex $contacts 0 1]
  set ring_top [lindex $contacts 0 3]
  set others [lmap r $contacts {if {[lindex $r 1] > $ring_bottom + 0.1} {set r} else continue}]
  set sorted [lsort -real -decreasing -index 0 [lmap r $others {list [expr {[lindex $r 3] - [lindex $r 1]}] $r}]]
  set terminals [lsort -real -index 0 [lmap r [lrange $sorted 0 1] {lindex $r 1}]]
  set gate [lindex $sorted 2 1]
  if {$kind eq "n"} { set taps [dict get $rects psubdiff] } else { set taps [dict get $rects nsubdiff] }
  set tap_top [tcl::mathfunc::max {*}[lmap r $taps {lindex $r 3}]]
  set well_top 0.0
  if {[dict exists $rects nwell]} { set well_top [lindex [dict get $rects nwell] 0 3] }
  set device($key) [dict create cell $cell \
    ring_bottom [expr {$ring_bottom - 0.03}] ring_top [expr {$ring_top + 0.03}] tap_top $tap_top well_top $well_top \
    left [expr {([lindex $terminals 0 0] + [lindex $terminals 0 2]) / 2}] \
    right [expr {([lindex $terminals 1 0] + [lindex $terminals 1 2]) / 2}] \
    strip_top [expr {[lindex $terminals 0 3] + 0.06}] \
    gate_x [expr {([lindex $gate 0] + [lindex $gate 2]) / 2}] gate_top [expr {[lindex $gate 3] + 0.03}]]
  load int1
  return $key
}

# start from an empty cell, since load would otherwise read the last run's int1.mag
file delete -force int1.mag
load int1
box 0 0 0 0

# ota1 from its own build, placed by its labels
load ota1
select top cell
set ota_box [lmap v [box values] {expr {$v * 0.005}}]
set ota_width [expr {[lindex $ota_box 2] - [lindex $ota_box 0]}]
set ota_height [expr {[lindex $ota_box 3] - [lindex $ota_box 1]}]
set ota_labels [mag_labels ota1]
load int1

# two buses: the lower one feeds ota1 from below, the upper one the switch row, and the
# nets that both need are joined by m2 straps down the left edge
set lower_nets {ibias vcm p2b p2 p1b p1 vdd vss}
set upper_nets {rstb rst dacnb dacn dacpb dacp p2a p1a p2b p2 p1b p1 vdd vss}
set shared_nets {p2b p2 p1b p1 vdd vss}

proc make_bus {name nets y} {
  global bus
  foreach net $nets {
    if {$net in {vdd vss}} { set w 1.5 } else { set w 0.4 }
    set bus($name/$net) [list [expr {$y + $w / 2}] $w]
    set y [expr {$y + $w + 0.4}]
  }
  return [expr {$y - 0.4}]
}
set lower_top [make_bus lower $lower_nets 0.0]
array set bus_reach {lower 0.0 upper 0.0}

proc to_bus {name net x y_from layer} {
  global bus bus_reach
  lassign $bus($name/$net) y w
  if {$layer eq "metal1"} {
    vwire metal1 $x $y $y_from 0.36
    via via1 $x $y
  } else {
    vwire metal2 $x $y $y_from 0.3
  }
  via via2 $x $y
  set bus_reach($name) [expr {max($bus_reach($name), $x + 0.5)}]
}

# ota1 on the lower bus, its bottom pins dropped straight onto it
set ota_x 7.0
set ota_y [expr {$lower_top + 1.0}]
set ota_top [expr {$ota_y + $ota_height}]
place ota1 [expr {$ota_x - [lindex $ota_box 0]}] [expr {$ota_y - [lindex $ota_box 1]}]
proc ota_pin {name} {
  global ota_labels ota_x ota_y ota_box
  lassign [dict get $ota_labels $name] layer x1 y1 x2 y2
  set dx [expr {$ota_x - [lindex $ota_box 0]}]
  set dy [expr {$ota_y - [lindex $ota_box 1]}]
  return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}
foreach net {vdd vss p1 p1b p2 p2b vcm ibias} {
  lassign [ota_pin $net] layer x1 y1 x2 y2
  to_bus lower $net [expr {($x1 + $x2) / 2}] [expr {$y1 + 0.2}] $layer
}

set upper_bottom [expr {$ota_top + 1.0}]
set upper_top [make_bus upper $upper_nets $upper_bottom]
set k 0
foreach net $shared_nets {
  set x [expr {2.0 + 0.8 * $k}]
  vwire metal2 $x [lindex $bus(lower/$net) 0] [lindex $bus(upper/$net) 0] 0.3
  via via2 $x [lindex $bus(lower/$net) 0]
  via via2 $x [lindex $bus(upper/$net) 0]
  incr k
}

# the output and summing-node pins rise in m2 through gaps kept in the switch row
set ota_risers {}
set windows {}
foreach {pin net} {inp sump inn sumn outp y1n outn y1p} {
  lassign [ota_pin $pin] layer x1 y1 x2 y2
  set px [expr {($x1 + $x2) / 2}]
  lappend ota_risers [list $net $px [expr {$y2 - 0.3}]]
  lappend windows $px
}
proc clear_of_windows {x half} {
  global windows
  while 1 {
    set moved 0
    foreach w $windows {
      if {abs($x - $w) < $half + 0.6} { set x [expr {$w + $half + 0.65}]; set moved 1 }
    }
    if {!$moved} { return $x }
  }
}

# switches: pfets left, nfets right, one row, rings on a common bottom line
set pfets {
  xsip.p 8 p2b inp bp   xdpp.p 8 dacpb bp refp   xdpn.p 8 dacnb bp refn
  xsin.p 8 p2b inn bn   xdnn.p 8 dacpb bn refn   xdnp.p 8 dacnb bn refp
  xgsp.p 0.42 p2b y2n gbp   xgsh.p 0.42 p1b gbp gbn   xgsn.p 0.42 p2b y2p gbn
  xry.p 2 rstb y1p y1n
}
set nfets {
  xsip.n 4 p2 inp bp   xdpp.n 4 dacp bp refp   xdpn.n 4 dacn bp refn
  xsin.n 4 p2 inn bn   xdnn.n 4 dacp bn refn   xdnp.n 4 dacn bn refp
  xgsp.n 0.42 p2 y2n gbp   xgsh.n 0.42 p1 gbp gbn   xgsn.n 0.42 p2 y2p gbn
  xry.n 1 rst y1p y1n
  xtvp 2 p2a tp vcmi   xtsp 2 p1a tp sump   xtsn 2 p1a tn sumn   xtvn 2 p2a tn vcmi
  xgvp 0.42 p2a gtp vcmi   xgtp 0.42 p1a gtp sump   xgtn 0.42 p1a gtn sumn   xgvn 0.42 p2a gtn vcmi
  xrs 1 rst sump sumn   xrvp 0.42 rst sump vcmi   xrvn 0.42 rst sumn vcmi
}

set ring_line [expr {$upper_top + 1.6}]
set strap_y [expr {$ring_line - 0.65}]
set risers {}
set row_top 0.0

proc place_switch {kind x w gate a b} {
  global device ring_line risers row_top strap_y
  if {$kind eq "n"} { set key [make_device n $w 0.15] } else { set key [make_device p $w 0.35] }
  set d $device($key)
  set y [expr {$ring_line - [dict get $d ring_bottom]}]
  place [dict get $d cell] $x $y

  # body ring down to its strap
  rect metal1 [expr {$x - 0.7}] [expr {$strap_y}] [expr {$x + 0.7}] [expr {$ring_line + 0.05}]

  # gate: the contact pad is stretched down to fit a via1, then dropped to the bus
  set gx [expr {$x + [dict get $d gate_x]}]
  set top [expr {$y + [dict get $d gate_top]}]
  set bottom [expr {$y + [dict get $d ring_top] + 0.15}]
  rect metal1 [expr {$gx - 0.16}] $bottom [expr {$gx + 0.16}] $top
  via via1 $gx [expr {($top + $bottom) / 2}]
  to_bus upper $gate $gx [expr {($top + $bottom) / 2}] metal2

  # source and drain rise over the ring to via stacks 0.9 um apart
  set pad_y [expr {$y + [dict get $d tap_top] + 0.4}]
  foreach side {left right} net [list $a $b] sign {-1 1} {
    set sx [expr {$x + [dict get $d $side]}]
    set px [expr {$x + $sign * 0.45}]
    rect metal1 [expr {$sx - 0.115}] [expr {$y + [dict get $d strip_top] - 0.1}] [expr {$sx + 0.115}] [expr {$pad_y + 0.18}]
    rect metal1 [expr {$px - 0.18}] [expr {$pad_y - 0.18}] [expr {$px + 0.18}] [expr {$pad_y + 0.18}]
    via via1 $px $pad_y
    via via2 $px $pad_y
    lappend risers [list $net $px $pad_y]
  }
  set row_top [expr {max($row_top, $pad_y + 0.2)}]
  return [expr {$y + [dict get $d well_top]}]
}

set vdd_tie [clear_of_windows 7.5 0.3]
set x [clear_of_windows [expr {$vdd_tie + 1.6}] 1.2]
set pfet_first $x
set well_top 0.0
foreach {name w gate a b} $pfets {
  set x [clear_of_windows $x 1.2]
  set well_top [expr {max($well_top, [place_switch p $x $w $gate $a $b])}]
  set pfet_last $x
  set x [expr {$x + 2.4}]
}
set vss_tie [clear_of_windows [expr {$pfet_last + 2.4}] 0.3]
set x [clear_of_windows [expr {$vss_tie + 1.6}] 1.1]
set nfet_first $x
foreach {name w gate a b} $nfets {
  set x [clear_of_windows $x 1.1]
  place_switch n $x $w $gate $a $b
  set nfet_last $x
  set x [expr {$x + 2.2}]
}

# one well over all pfets, because separate wells this close break the 1.27 um nwell spacing
rect nwell [expr {$pfet_first - 1.155}] [expr {$ring_line - 0.2}] [expr {$pfet_last + 1.155}] $well_top

# body straps, each tied to its rail at the group's left end
hwire metal1 [expr {$vdd_tie - 0.3}] [expr {$pfet_last + 1.0}] $strap_y 0.5
hwire metal1 [expr {$vss_tie - 0.3}] [expr {$nfet_last + 1.0}] $strap_y 0.5
via via1 $vdd_tie $strap_y
to_bus upper vdd $vdd_tie $strap_y metal2
via via1 $vss_tie $strap_y
to_bus upper vss $vss_tie $strap_y metal2

# resonator capacitors, two units in series a side, the midpoint joined on m4
set cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2.3 l 2.3]
load $cap
save $cap
load int1
set x [expr {$nfet_last + 4.0}]
set cy [expr {$ring_line + 2.0}]
foreach {top bottom} {gtp gbp gtn gbn} {
  set x [expr {[clear_of_windows [expr {$x + 3.0}] 5.2] - 3.0}]
  set x2 [expr {$x + 6.0}]
  place $cap $x $cy
  place $cap $x2 $cy
  hwire metal4 [expr {$x + 1.6}] [expr {$x2 - 1.5}] $cy 0.8
  vwire metal4 [expr {$x - 0.7}] [expr {$cy + 0.5}] [expr {$cy + 3.1}] 0.4
  via via3 [expr {$x - 0.7}] [expr {$cy + 2.9}]
  lappend risers [list $top [expr {$x - 0.7}] [expr {$cy + 2.9}]]
  vwire metal3 [expr {$x2 - 0.5}] [expr {$cy + 1.0}] [expr {$cy + 2.2}] 0.4
  lappend risers [list $bottom [expr {$x2 - 0.5}] [expr {$cy + 2.0}]]
  set row_top [expr {max($row_top, $cy + 3.1)}]
  set x [expr {$x2 + 6.0}]
}

# horizontal channel under the array, top-plate nets nearest the array on metal4
set tracks {inn inp refn refp y2n y2p vcmi gbn gbp gtn gtp bn bp y1n y1p sumn sump tn tp}
set top_nets {tp tn sump sumn}
set channel_y [expr {$row_top + 0.8}]
set i 0
foreach net $tracks {
  set track($net) [expr {$channel_y + 0.4 + 0.8 * $i}]
  if {$net in $top_nets} { set track_layer($net) metal4 } else { set track_layer($net) metal2 }
  set reach($net) {}
  incr i
}
set channel_top [expr {$channel_y + 0.8 * $i + 0.4}]

proc riser {net x y} {
  global track track_layer reach
  vwire metal3 $x [expr {$y - 0.2}] [expr {$track($net) + 0.2}] 0.4
  if {$track_layer($net) eq "metal4"} { via via3 $x $track($net) } else { via via2 $x $track($net) }
  lappend reach($net) $x
}
foreach r $ota_risers {
  lassign $r net x y
  vwire metal2 $x $y [expr {$channel_y - 0.2}] 0.4
  via via2 $x [expr {$channel_y - 0.4}]
  lappend risers [list $net $x [expr {$channel_y - 0.4}]]
}
set blocked {}
foreach r $risers {
  lassign $r net x y
  riser $net $x $y
  if {$net in $top_nets} { lappend blocked $x }
}

# capacitor array: 6 x 6 core in a ring of dummies, rows from the top, point-symmetric so
# that all four centroids fall on the center (a = cs1 p, b = cs1 n, c = ci1 p, d = ci1 n)
set core_map {
  {d b c d a c}
  {c a d c b d}
  {d c b a d c}
  {c d a b c d}
  {d b c d a c}
  {c a d c b d}
}
array set group_top {a tp b tn c sump d sumn}
array set group_bottom {a bp b bn c y1p d y1n}
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03]
load $unit
save $unit
load int1

# unit geometry about its center: m3 plate 12.89 x 11.43, top plate m4 to 6.05 on the capm
# side, bottom plate brought up to a m4 strip on the other side
set unit_w 12.89
set unit_h 11.43
set small_gap 1.2
set channel_w 8.0
set bottom_offsets {1.35 1.95 2.55 3.15}
set top_offsets {4.0 4.8 5.6 6.4}
set array_bottom_nets {y1p y1n bp bn}
set array_top_nets {sump sumn tp tn}

# odd columns are mirrored, so that the bottom-plate strips face the narrow gaps and
# every routing channel sees the capm side of both its columns
set column_x {}
set x 0.0
for {set c 0} {$c < 8} {incr c} {
  lappend column_x $x
  if {$c in {1 3 5}} { set x [expr {$x + $unit_w + $channel_w}] } else { set x [expr {$x + $unit_w + $small_gap}] }
}
set array_w [expr {$x - $small_gap}]

# shift the array right until no array riser meets a riser from below in the top band
set array_x 3.0
while 1 {
  set clash 0
  foreach c {1 3 5} {
    set ch [expr {$array_x + [lindex $column_x $c] + $unit_w}]
    foreach off $top_offsets {
      foreach b $blocked {
        if {abs($ch + $off - $b) < 0.75} { set clash 1 }
      }
    }
  }
  if {!$clash} break
  set array_x [expr {$array_x + 0.1}]
}
set array_y [expr {$channel_top + 1.0}]

set column_top [dict create]
for {set c 0} {$c < 8} {incr c} {
  for {set r 0} {$r < 8} {incr r} {
    set left [expr {$array_x + [lindex $column_x $c]}]
    set bottom [expr {$array_y + $r * ($unit_h + $small_gap)}]
    set cx [expr {$left + $unit_w / 2}]
    set cy [expr {$bottom + $unit_h / 2}]
    set mirrored [expr {$c % 2 == 1}]
    if {$mirrored} { place $unit $cx $cy h } else { place $unit $cx $cy }
    if {$c == 0 || $c == 7 || $r == 0 || $r == 7} {
      # dummy: both plates tied on m4, then joined around the ring
      rect metal4 [expr {$cx - 6.425}] [expr {$cy - 5.32}] [expr {$cx + 6.425}] [expr {$cy + 5.32}]
      if {($r == 0 || $r == 7) && $c < 7} {
        set next [expr {$array_x + [lindex $column_x [expr {$c + 1}]] + $unit_w / 2}]
        hwire metal4 $cx $next $cy 2.0
      }
      if {($c == 0 || $c == 7) && $r < 7} {
        vwire metal4 $cx $cy [expr {$cy + $unit_h + $small_gap}] 2.0
      }
      continue
    }
    set group [lindex $core_map [expr {7 - $r - 1}] [expr {$c - 1}]]
    set top_net $group_top($group)
    set bottom_net $group_bottom($group)

    # the bottom plate leaves on a m3 tab and a m2 stub to its m1 riser, the top plate on a
    # m4 stub to its m3 riser, so that every stub crosses the other risers on another layer
    if {$mirrored} {
      set edge [expr {$left + $unit_w}]
      set xb [expr {$edge + [lindex $bottom_offsets [lsearch $array_bottom_nets $bottom_net]]}]
      set xt [expr {$edge + [lindex $top_offsets [lsearch $array_top_nets $top_net]]}]
      set yb [expr {$bottom + 8.6}]
      set yt [expr {$bottom + 7.0}]
      rect metal3 [expr {$edge - 0.3}] [expr {$yb - 0.3}] [expr {$edge + 0.8}] [expr {$yb + 0.3}]
      via via2 [expr {$edge + 0.4}] $yb
      hwire metal2 [expr {$edge + 0.2}] [expr {$xb + 0.2}] $yb 0.4
      hwire metal4 [expr {$cx + 5.9}] [expr {$xt + 0.2}] $yt 0.4
      set channel $c
    } else {
      set edge $left
      set ch [expr {$edge - $channel_w}]
      set xb [expr {$ch + [lindex $bottom_offsets [lsearch $array_bottom_nets $bottom_net]]}]
      set xt [expr {$ch + [lindex $top_offsets [lsearch $array_top_nets $top_net]]}]
      set yb [expr {$bottom + 2.9}]
      set yt [expr {$bottom + 4.5}]
      rect metal3 [expr {$edge - 0.8}] [expr {$yb - 0.3}] [expr {$edge + 0.3}] [expr {$yb + 0.3}]
      via via2 [expr {$edge - 0.4}] $yb
      hwire metal2 [expr {$xb - 0.2}] [expr {$edge - 0.2}] $yb 0.4
      hwire metal4 [expr {$xt - 0.2}] [expr {$cx - 5.9}] $yt 0.4
      set channel [expr {$c - 1}]
    }
    via via1 $xb $yb
    via via3 $xt $yt
    foreach {net xr yr} [list $bottom_net $xb $yb $top_net $xt $yt] {
      set key $channel/$net
      if {![dict exists $column_top $key] || [dict get $column_top $key] < $yr} {
        dict set column_top $key $yr
      }
    }
  }
}

# channel risers down to the horizontal tracks: bottom plates on m1, top plates on m3
foreach c {1 3 5} {
  set edge [expr {$array_x + [lindex $column_x $c] + $unit_w}]
  foreach net $array_bottom_nets off $bottom_offsets {
    set xr [expr {$edge + $off}]
    vwire metal1 $xr [expr {$track($net) - 0.2}] [expr {[dict get $column_top $c/$net] + 0.2}] 0.3
    via via1 $xr $track($net)
    lappend reach($net) $xr
  }
  foreach net $array_top_nets off $top_offsets {
    set xr [expr {$edge + $off}]
    vwire metal3 $xr [expr {$track($net) - 0.2}] [expr {[dict get $column_top $c/$net] + 0.2}] 0.4
    via via3 $xr $track($net)
    lappend reach($net) $xr
  }
}

# dummy ring to vss down the left edge, clear of the switches
set ring_x 1.0
set dummy_y [expr {$array_y + $unit_h / 2}]
hwire metal4 [expr {$ring_x - 0.2}] [expr {$array_x + 1.0}] $dummy_y 1.0
via via3 $ring_x $dummy_y
vwire metal3 $ring_x [lindex $bus(upper/vss) 0] $dummy_y 0.4

# block outline and ports
set block_w [expr {max($array_x + $array_w, $ota_x + $ota_width, $bus_reach(lower), $bus_reach(upper)) + 1.0}]
set edge_ports {inp inn refp refn y2p y2n vcmi}
foreach net $tracks {
  set xs $reach($net)
  set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
  set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
  if {$net in $edge_ports} { set x1 0.0 }
  if {$net in {y1p y1n}} { set x2 $block_w }
  hwire $track_layer($net) $x1 $x2 $track($net) 0.4
}
foreach name {lower upper} {
  foreach net [set ${name}_nets] {
    lassign $bus($name/$net) y w
    hwire metal3 0.0 $bus_reach($name) $y $w
  }
}

set ports {vdd vss inp inn refp refn y2p y2n p1 p1b p1a p2 p2b p2a dacp dacpb dacn dacnb rst rstb vcm vcmi ibias y1p y1n}
set index 1
foreach net $ports {
  if {[info exists bus(lower/$net)] || [info exists bus(upper/$net)]} {
    if {$net in $lower_nets} { lassign $bus(lower/$net) y w } else { lassign $bus(upper/$net) y w }
    set layer metal3
    set x1 0.0
  } else {
    set y $track($net)
    set w 0.4
    set layer metal2
    if {$net in {y1p y1n}} { set x1 [expr {$block_w - 0.6}] } else { set x1 0.0 }
  }
  box [u $x1] [u [expr {$y - $w / 2}]] [u [expr {$x1 + 0.6}]] [u [expr {$y + $w / 2}]]
  label $net c $layer
  port make $index
  incr index
}

select top cell
set bbox [lmap v [box values] {expr {$v * 0.005}}]
puts "int1 size: [format %.2f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.2f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
save int1
gds write int1
cd $root
quit -noprompt
