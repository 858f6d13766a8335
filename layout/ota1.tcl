# coordinates are in internal units (0.005 um)
snap internal
drc off
file mkdir build/layout
cd build/layout
load ota1 -force

set gap 100
set pitch 150

proc rect {layer x1 y1 x2 y2} {
  box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
  paint $layer
}

# via1 with the wider enclosure on the vertical sides, or on the horizontal ones at gate pads
proc via1 {x y {wide 0}} {
  set a [expr {$wide ? 32 : 26}]
  set b [expr {$wide ? 26 : 32}]
  rect via1 [expr {$x-26}] [expr {$y-26}] [expr {$x+26}] [expr {$y+26}]
  rect metal1 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
  rect metal2 [expr {$x-$a}] [expr {$y-$b}] [expr {$x+$a}] [expr {$y+$b}]
}
proc via2 {x y} {
  rect via2 [expr {$x-28}] [expr {$y-28}] [expr {$x+28}] [expr {$y+28}]
  rect metal2 [expr {$x-28}] [expr {$y-48}] [expr {$x+28}] [expr {$y+48}]
  rect metal3 [expr {$x-38}] [expr {$y-48}] [expr {$x+38}] [expr {$y+48}]
}

set strap 60
proc m2 {x y1 y2 {w 0}} {
  global strap
  if {$w == 0} { set w $strap }
  rect metal2 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2
}

proc readmag {def} {
  set rects {}
  set layer ""
  set f [open $def.mag]
  foreach line [split [read $f] \n] {
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d] && $layer ne "checkpaint"} {
      lappend rects [list $layer $a $b $c $d]
    }
  }
  close $f
  return $rects
}

# place a kit device with its bounding box at x y and record strips, gate pads and ring
proc device {inst dev x y args} {
  global geo
  box 0 0 0 0
  magic::gencell sky130::sky130_fd_pr__$dev $inst {*}$args
  select cell $inst
  set def [lindex [lindex [what -list] 2] 0 1]
  if {![file exists $def.mag]} { writeall force $def }
  set rects [readmag $def]
  set llx 1e9; set lly 1e9; set urx -1e9; set ury -1e9
  foreach r $rects {
    lassign $r layer a b c d
    set llx [expr {min($llx,$a)}]; set lly [expr {min($lly,$b)}]
    set urx [expr {max($urx,$c)}]; set ury [expr {max($ury,$d)}]
  }
  move to $x $y
  select clear
  set dx [expr {$x-$llx}]; set dy [expr {$y-$lly}]
  set strips {}; set pads {}; set ring {}
  foreach r $rects {
    lassign $r layer a b c d
    set r [list [expr {$a+$dx}] [expr {$b+$dy}] [expr {$c+$dx}] [expr {$d+$dy}]]
    switch $layer {
      ndiffc - pdiffc { lappend strips $r }
      polycont { lappend pads $r }
      psubdiffcont - nsubdiffcont { lappend ring $r }
    }
  }
  set geo($inst,box) [list $x $y [expr {$urx+$dx}] [expr {$ury+$dy}]]
  set geo($inst,strips) [lsort -integer -index 0 $strips]
  set geo($inst,pads) [lsort -integer -index 0 $pads]
  set geo($inst,ring) [lsort -integer -index 1 $ring]
}

proc height {inst} { global geo; lassign $geo($inst,box) a b c d; return [expr {$d-$b}] }
proc right {inst} { global geo; return [lindex $geo($inst,box) 2] }
proc top {inst} { global geo; return [lindex $geo($inst,box) 3] }

# strip i: center x, metal top and bottom
proc sx {inst i} { global geo; lassign [lindex $geo($inst,strips) $i] a b c d; return [expr {($a+$c)/2}] }
proc stop {inst i} { global geo; return [expr {[lindex $geo($inst,strips) $i 3]+12}] }
proc sbot {inst i} { global geo; return [expr {[lindex $geo($inst,strips) $i 1]-12}] }

# gate pad k: center
proc px {inst k} { global geo; lassign [lindex $geo($inst,pads) $k] a b c d; return [expr {($a+$c)/2}] }
proc py {inst} { global geo; lassign [lindex $geo($inst,pads) 0] a b c d; return [expr {($b+$d)/2}] }

# ring bottom side, metal1 span when drawn with viagb
proc ringy {inst} { global geo; lassign [lindex $geo($inst,ring) 0] a b c d; return [expr {($b+$d)/2}] }
proc ringx1 {inst} { global geo; return [expr {[lindex $geo($inst,ring) 0 0]-60}] }
proc ringx2 {inst} { global geo; return [expr {[lindex $geo($inst,ring) 0 2]+60}] }

# track bookkeeping: each net's metal1 track spans every via put on it
proc tap {net x} {
  global span
  lappend span($net) $x
}
proc track {net y} {
  global span level
  set level($net) $y
}
proc tracks {} {
  global span level
  foreach net [array names level] {
    if {![info exists span($net)]} continue
    set xs [lsort -integer $span($net)]
    rect metal1 [expr {[lindex $xs 0]-60}] [expr {$level($net)-40}] [expr {[lindex $xs end]+60}] [expr {$level($net)+40}]
  }
}

# source strip down to its own ring
proc down {inst args} {
  foreach i $args {
    set x [sx $inst $i]
    rect metal1 [expr {$x-23}] [ringy $inst] [expr {$x+23}] [sbot $inst $i]
  }
}

# strip i up (or down) to a track
proc up {inst i net} {
  global level
  set x [sx $inst $i]
  set y [expr {[stop $inst $i]-32}]
  via1 $x $y
  m2 $x [expr {$y-26}] [expr {$level($net)+26}]
  via1 $x $level($net)
  tap $net $x
}
proc dn {inst i net} {
  global level
  set x [sx $inst $i]
  set y [expr {[sbot $inst $i]+32}]
  via1 $x $y
  m2 $x [expr {$level($net)-26}] [expr {$y+26}]
  via1 $x $level($net)
  tap $net $x
}

# gate pads joined, then pad k up or down to a track
proc bar {inst {last ""}} {
  global geo
  if {$last eq ""} { set last $inst }
  set a [lindex $geo($inst,pads) 0]
  set b [lindex $geo($last,pads) end]
  rect metal1 [expr {[lindex $a 0]-12}] [expr {[lindex $a 1]-6}] [expr {[lindex $b 2]+12}] [expr {[lindex $b 3]+6}]
}
proc gate {inst k net} {
  global level
  set x [px $inst $k]
  set y [py $inst]
  via1 $x $y 1
  if {$y > [stop $inst 0]} {
    rect metal1 [expr {$x-45}] [expr {$y-23}] [expr {$x+45}] [expr {$y+40}]
  } else {
    rect metal1 [expr {$x-45}] [expr {$y-40}] [expr {$x+45}] [expr {$y+23}]
  }
  m2 $x [expr {min($y,$level($net))-26}] [expr {max($y,$level($net))+26}]
  via1 $x $level($net)
  tap $net $x
}

# diode: drain strip 1 joined to the gate pad
proc diode {inst} {
  global geo
  lassign [lindex $geo($inst,pads) 0] a b c d
  set x [sx $inst 1]
  if {$b > [stop $inst 1]} {
    rect metal1 [expr {$x-23}] [expr {[stop $inst 1]-20}] [expr {$x+23}] [expr {$d+6}]
  } else {
    rect metal1 [expr {$x-23}] [expr {$b-6}] [expr {$x+23}] [expr {[sbot $inst 1]+20}]
  }
  rect metal1 [expr {$a-12}] [expr {$b-6}] [expr {$x+23}] [expr {$d+6}]
}

proc shift {inst dx} {
  global geo
  select cell $inst
  move e $dx
  select clear
  lassign $geo($inst,box) a b c d
  set geo($inst,box) [list [expr {$a+$dx}] $b [expr {$c+$dx}] $d]
  foreach key {strips pads ring} {
    set moved {}
    foreach r $geo($inst,$key) {
      lassign $r a b c d
      lappend moved [list [expr {$a+$dx}] $b [expr {$c+$dx}] $d]
    }
    set geo($inst,$key) $moved
  }
}

proc pin {name index layer x1 y1 x2 y2} {
  box $x1 $y1 $x2 $y2
  label $name c $layer
  port make $index
}

set pch pfet_01v8_lvt
set nlv nfet_01v8_lvt
set nch nfet_01v8
set up {topc 1 botc 0 viagb 100}

# row 1: pmos on the vdd rail, ibias diode, tail, vbp diode, top sources and cascodes (ABBA)
set y1 200
set x 500
device xbd $pch $x $y1 w 24 l 3 nf 1 {*}$up
set x [expr {[right xbd]+$gap}]
device xtail $pch $x $y1 w 27.75 l 3 nf 4 {*}$up
set x [expr {[right xtail]+$gap}]
device xbpd $pch $x $y1 w 26.7 l 3 nf 1 {*}$up
set x [expr {[right xbpd]+$gap}]
foreach inst {tpa tna tnb tpb} {
  device $inst $pch $x $y1 w 45 l 3 nf 2 {*}$up
  set x [expr {[right $inst]+$gap}]
}
foreach inst {cpa cna cnb cpb} {
  device $inst $pch $x $y1 w 37.5 l 1.5 nf 2 {*}$up
  set x [expr {[right $inst]+$gap}]
}
set row1end [right cpb]
set row1top [top tpa]
rect nwell 500 $y1 $row1end [expr {$y1+[height tpa]}]

# channel A above row 1
set y [expr {$row1top+200}]
foreach net {ibias vbp vcp sp sn outp outn vcn vbn tail} {
  track $net $y
  incr y $pitch
}
set row2y [expr {$y+150}]

down xbd 0
diode xbd
gate xbd 0 ibias
down xtail 0 2 4
bar xtail
gate xtail 1 ibias
up xtail 1 tail
up xtail 3 tail
down xbpd 0
diode xbpd
gate xbpd 0 vbp
foreach inst {tpa tna tnb tpb} { down $inst 0 2 }
bar tpa tpb
gate tpa 0 vbp
up tpa 1 sp
up tna 1 sn
up tnb 1 sn
up tpb 1 sp
bar cpa cpb
gate cpa 0 vcp
foreach inst {cpa cpb} { up $inst 0 sp; up $inst 2 sp; up $inst 1 outp }
foreach inst {cna cnb} { up $inst 0 sn; up $inst 2 sn; up $inst 1 outn }

# row 2: input pair in its own well, sinks (ABBA) and nmos cascodes
set x 500
foreach inst {ipa ina inb ipb} {
  device $inst $pch $x $row2y w 25 l 1 nf 2 {*}$up
  set x [expr {[right $inst]+$gap}]
}
rect nwell 500 $row2y [right ipb] [top ipb]
set x [expr {[right ipb]+400}]
foreach inst {spa sna snb spb} {
  device $inst $nlv $x $row2y w 20 l 4 nf 2 {*}$up
  set x [expr {[right $inst]+$gap}]
}
foreach inst {cnp cnn} {
  device $inst $nch $x $row2y w 15 l 1 nf 2 {*}$up
  set x [expr {[right $inst]+$gap}]
}
set row2top [top ipa]

# channel B above row 2, then the top edge
set y [expr {$row2top+200}]
foreach net {fp fn ctrl inp} {
  track $net $y
  incr y $pitch
}
set ytop [expr {$y+100}]

# input pair: sources and well on tail
foreach inst {ipa ina inb ipb} { down $inst 0 2 }
rect metal1 [ringx1 ipa] [expr {[ringy ipa]-23}] [ringx2 ipb] [expr {[ringy ipa]+23}]
set x [expr {[sx ipa 0]}]
via1 $x [ringy ipa]
m2 $x [expr {$level(tail)-26}] [expr {[ringy ipa]+26}]
via1 $x $level(tail)
tap tail $x
up ipa 1 fn
up ipb 1 fn
up ina 1 fp
up inb 1 fp
bar ipa
bar ipb
gate ipa 0 inp
gate ipb 1 inp
bar ina inb
set xinn [expr {([right ina]+[lindex $geo(inb,box) 0])/2}]
via1 $xinn [py ina]
m2 $xinn [expr {[py ina]-26}] $ytop 200
set xinp [expr {[lindex $geo(ipa,box) 0]+100}]
via1 $xinp $level(inp)
tap inp $xinp
m2 $xinp [expr {$level(inp)-26}] $ytop 200

# sinks and cascodes: sources to the vss ring line
foreach inst {spa sna snb spb} { down $inst 0 2 }
rect metal1 [ringx1 spa] [expr {[ringy spa]-23}] [ringx2 cnn] [expr {[ringy spa]+23}]
up spa 1 fp
up sna 1 fn
up snb 1 fn
up spb 1 fp
bar spa spb
gate sna 1 ctrl
up cnp 0 fp
up cnp 2 fp
up cnn 0 fn
up cnn 2 fn
dn cnp 1 outp
dn cnn 1 outn
bar cnp cnn
gate cnp 0 vcn

# outputs up to the top edge
set xoutp [expr {[right cnn]+300}]
set xoutn [expr {$xoutp+400}]
foreach net {outp outn} xo [list $xoutp $xoutn] {
  via1 $xo $level($net)
  tap $net $xo
  m2 $xo [expr {$level($net)-26}] $ytop 200
}

# bias pmos above the ibias diode and the tail, clear of the straps that pass them
set yb [expr {[top xtail]+200}]
set x 700
foreach inst {xbcn xbbn} wb {5.95 6.05} {
  device $inst $pch $x $yb w $wb l 3 nf 1 {*}$up
  set x [expr {[right $inst]+$gap}]
}
device xbcp $pch $x $yb w 2.4 l 2 nf 1 {*}$up
foreach inst {xbcn xbbn xbcp} { down $inst 0 }
rect metal1 250 [expr {[ringy xbcn]-23}] [ringx2 xbcp] [expr {[ringy xbcn]+23}]
rect metal1 250 0 450 [expr {[ringy xbcn]+23}]
gate xbcn 0 ibias
gate xbbn 0 ibias
up xbcn 1 vcn
up xbbn 1 vbn
diode xbcp
gate xbcp 0 vcp

# ibias pin at the left edge
via1 100 $level(ibias)
tap ibias 100
m2 100 0 [expr {$level(ibias)+26}] 120

# right column: vss riser, cmfb switches and capacitors, bias nmos above them
set xvss [expr {$row1end+400}]
set xn [expr {$xvss+400}]

# cmfb gate tracks and switches
set y 450
foreach net {p1 p2 p1b p2b} {
  track $net $y
  incr y $pitch
}
set ysw [expr {$y+100}]
set sw {topc 0 botc 1 viagb 100}
set x [expr {$xn+900}]
set nsw {xrvpn xrbp xropn xrcp xrd xrcn xronn xrbn xrvnn}
set psw {xrvpp xropp xronp xrvnp}
foreach inst $nsw {
  device $inst $nlv $x $ysw w 0.42 l 0.15 nf 1 {*}$sw
  set x [expr {[right $inst]+$gap}]
}
set x [expr {$x+400}]
set xpw $x
foreach inst $psw {
  device $inst $pch $x $ysw w 0.42 l 0.35 nf 1 {*}$sw
  set x [expr {[right $inst]+$gap}]
}
rect nwell $xpw $ysw [right xrvnp] [top xrvnp]
set swend [right xrvnp]

set y [expr {[top xrvnp]+150}]
foreach net {rtp rbp rtn rbn vcmc vbnc outpc outnc ctrlc} {
  track $net $y
  incr y $pitch
}
set ycap [expr {$y+300}]

proc sd {inst a b g} { up $inst 0 $a; up $inst 1 $b; gate $inst 0 $g }
set strap 52
sd xrvpn rtp vcmc p1
sd xrbp rbp vbnc p1
sd xropn rtp outpc p2
sd xrcp rbp ctrlc p2
sd xrd ctrlc ctrlc p2b
sd xrcn rbn ctrlc p2
sd xronn rtn outnc p2
sd xrbn rbn vbnc p1
sd xrvnn rtn vcmc p1
sd xrvpp rtp vcmc p1b
sd xropp rtp outpc p2b
sd xronp rtn outnc p2b
sd xrvnp rtn vcmc p1b

set strap 60

# switch bodies
rect metal1 [expr {$xvss-100}] [expr {[ringy xrvpn]-23}] [ringx2 xrvnn] [expr {[ringy xrvpn]+23}]
via1 $xvss [ringy xrvpn]
set x [expr {$xpw-200}]
rect metal1 [expr {$x-50}] [expr {[ringy xrvpp]-23}] [ringx2 xrvnp] [expr {[ringy xrvpp]+23}]
via1 $x [ringy xrvpp]
m2 $x 0 [expr {[ringy xrvpp]+26}]
via1 $x 150

# clock pins
set x [expr {$xn+100}]
foreach net {p1 p2 p1b p2b} {
  via1 $x $level($net)
  tap $net $x
  m2 $x 0 [expr {$level($net)+26}]
  set pinx($net) $x
  incr x 200
}

# cap straps take x positions clear of the switch straps below them
proc freex {x0} {
  global used
  for {set d 0} {$d < 1000} {incr d 10} {
    foreach x [list [expr {$x0+$d}] [expr {$x0-$d}]] {
      set ok 1
      foreach u $used { if {abs($x-$u) < 110} { set ok 0; break } }
      if {$ok} { lappend used $x; return $x }
    }
  }
  error "no free lane near $x0"
}
# capacitors: bottom plate down through an extension and via2, top plate up through via3 and via2
proc capacitor {inst x y top bottom} {
  global level
  box $x $y $x $y
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst w 5.4 l 5.4
  select cell $inst
  set b [box values]
  move to $x $y
  select clear
  set cx [expr {$x+([lindex $b 2]-[lindex $b 0])/2}]
  set cy [expr {$y+([lindex $b 3]-[lindex $b 1])/2}]
  # bottom plate
  set bx [freex [expr {$cx+500}]]
  rect metal3 [expr {$bx-100}] [expr {$y-300}] [expr {$bx+100}] [expr {$y+20}]
  via2 $bx [expr {$y-200}]
  m2 $bx [expr {$level($bottom)-26}] [expr {$y-172}]
  via1 $bx $level($bottom)
  tap $bottom $bx
  # top plate
  set tx [freex [expr {$cx-300}]]
  set yt [expr {$cy+501}]
  # the island keeps 1.34 um from the mim edge
  rect metal4 [expr {$tx-100}] [expr {$yt-20}] [expr {$tx+100}] [expr {$yt+700}]
  rect via3 [expr {$tx-32}] [expr {$yt+560}] [expr {$tx+32}] [expr {$yt+624}]
  rect metal3 [expr {$tx-100}] [expr {$yt+420}] [expr {$tx+100}] [expr {$yt+1000}]
  via2 $tx [expr {$yt+880}]
  m2 $tx [expr {$level($top)-26}] [expr {$yt+900}]
  via1 $tx $level($top)
  tap $top $tx
  return [expr {$yt+1000}]
}
set used {}
foreach inst $nsw { lappend used [sx $inst 0] [sx $inst 1] }
foreach inst $psw { lappend used [sx $inst 0] [sx $inst 1] }
set x [expr {$xn+900}]
foreach inst {xcsp xcrp xcrn xcsn} t {outpc rtp rtn outnc} b {ctrlc rbp rbn ctrlc} {
  set captop [capacitor $inst $x $ycap $t $b]
  set x [expr {$x+1700}]
}

# bias nmos: three cascoded sinks and the vcn diode
set yn [expr {$captop+200}]
set x [expr {$xn+600}]
foreach sink {xbbns xbcpn xbpn} casc {xbbnc xbcpc xbpc} {
  device $sink $nlv $x $yn w 5.66 l 4 nf 1 {*}$up
  set x [expr {[right $sink]+$gap}]
}
device xbcn2 $nch $x $yn w 1.15 l 5 nf 1 {*}$up
set ynt [expr {[top xbbns]+200}]
foreach sink {xbbns xbcpn xbpn} casc {xbbnc xbcpc xbpc} {
  # the cascode source sits right above the sink drain
  device $casc $nch 0 $ynt w 2.3 l 1 nf 1 {*}$up
  shift $casc [expr {[sx $sink 1]-[sx $casc 0]}]
}
foreach inst {xbbns xbcpn xbpn xbcn2} { down $inst 0 }
rect metal1 [expr {$xvss-100}] [expr {[ringy xbbns]-23}] [ringx2 xbcn2] [expr {[ringy xbbns]+23}]
via1 $xvss [ringy xbbns]
rect metal1 [expr {$xvss-100}] [expr {[ringy xbbnc]-23}] [ringx2 xbpc] [expr {[ringy xbbnc]+23}]
via1 $xvss [ringy xbbnc]
foreach sink {xbbns xbcpn xbpn} casc {xbbnc xbcpc xbpc} net {vbn vcp vbp} {
  set x [sx $sink 1]
  via1 $x [expr {[stop $sink 1]-32}]
  m2 $x [expr {[stop $sink 1]-58}] [expr {[sbot $casc 0]+58}]
  via1 $x [expr {[sbot $casc 0]+32}]
  up $casc 1 $net
}
bar xbbns xbpn
gate xbbns 0 vbn
bar xbbnc xbpc
gate xbbnc 0 vcn
diode xbcn2
gate xbcn2 0 vcn

# lanes at the right edge between the channels, and the vcm pin
set x [expr {max([right xbcn2],$swend)+400}]
foreach {net far} {vbnc vbn outpc outp outnc outn ctrlc ctrl} {
  via1 $x $level($net)
  via1 $x $level($far)
  m2 $x [expr {$level($net)-26}] [expr {$level($far)+26}]
  tap $net $x
  tap $far $x
  incr x 200
}
via1 $x $level(vcmc)
tap vcmc $x
m2 $x 0 [expr {$level(vcmc)+26}]
set xvcm $x
set xend [expr {$x+200}]

# vss riser from the bottom edge to the row 2 ring line
rect metal1 [ringx2 cnn] [expr {[ringy spa]-23}] [expr {$xvss+100}] [expr {[ringy spa]+23}]
via1 $xvss [ringy spa]
m2 $xvss 0 [expr {[ringy spa]+26}] 200

# vdd rail
rect metal1 0 0 $xend [expr {[ringy xbd]+23}]

tracks

# ports
pin vdd 1 metal1 600 0 1400 200
pin vss 2 metal2 [expr {$xvss-100}] 0 [expr {$xvss+100}] 200
pin inp 3 metal2 [expr {$xinp-100}] [expr {$ytop-200}] [expr {$xinp+100}] $ytop
pin inn 4 metal2 [expr {$xinn-100}] [expr {$ytop-200}] [expr {$xinn+100}] $ytop
pin outp 5 metal2 [expr {$xoutp-100}] [expr {$ytop-200}] [expr {$xoutp+100}] $ytop
pin outn 6 metal2 [expr {$xoutn-100}] [expr {$ytop-200}] [expr {$xoutn+100}] $ytop
pin p1 7 metal2 [expr {$pinx(p1)-30}] 0 [expr {$pinx(p1)+30}] 200
pin p1b 8 metal2 [expr {$pinx(p1b)-30}] 0 [expr {$pinx(p1b)+30}] 200
pin p2 9 metal2 [expr {$pinx(p2)-30}] 0 [expr {$pinx(p2)+30}] 200
pin p2b 10 metal2 [expr {$pinx(p2b)-30}] 0 [expr {$pinx(p2b)+30}] 200
pin vcm 11 metal2 [expr {$xvcm-30}] 0 [expr {$xvcm+30}] 200
pin ibias 12 metal2 40 0 160 200

select top cell
puts "ota1 bounding box [box values]"
writeall force
gds write ota1
quit -noprompt
