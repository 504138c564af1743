# tia_opamp core layout, drawn from the kit's Magic device generators.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tia_opamp.tcl

# Sizes, as in xschem/tia_opamp.sch: MOS {type w l ng}, resistors and capacitors {type w l}, in um
set sizes {
  M1   {pmos 120 0.75 24}
  M2   {pmos 120 0.75 24}
  M5   {pmos 300 1 60}
  M7   {pmos 900 1 180}
  M8   {pmos 10 1 2}
  Msp  {pmos 24 1 4}
  M3   {nmos 15 0.5 2}
  M4   {nmos 15 0.5 2}
  M3c  {nmos 15 0.5 2}
  M4c  {nmos 15 0.5 2}
  M6   {nmos 90 0.5 18}
  Mr   {nmos 1 0.5 1}
  Msn  {nmos 36 1 6}
  Mh   {nmos 0.3 2 1}
  Rg7a {rhigh 3 21.7}
  Rg7b {rhigh 3 21.7}
  Rc1  {rhigh 3 21.7}
  Rc2  {rhigh 3 21.7}
  Rb   {rhigh 3 9.5}
  Rx   {rhigh 3 7}
  Cg7  {cmim 44.7 44.7}
  Cb   {cmim 18.3 18.3}
  Cx   {cmim 22 22}
}

# most fingers in one row of M5 and M7
set row_fingers 30

# vertical M3 trunks in the channel, left to right, with their widths
set trunks {
  VDD 1.2  vb7 0.4  vbp 0.4  out 1.2  tail 0.8  vcas 0.4  nb 0.4  nx2 0.4  nx1 0.4
  sel_a_n 0.4  g6 0.4  rep 0.4  inp 0.4  inn 0.4  d2 0.4  x3 0.4  x4 0.4  sel_a 0.4  VSS 1.2
}
set ports {VDD VSS vbp inp inn out sel_a sel_a_n}

# Geometry of the kit's generators, measured on their output: finger pitch is l plus this,
# and the guard ring centre lies this far outside the outer stripes.
set pitch_extra 0.38
set ring_x 0.51

# Ring beyond the poly ends, set here: the generator's own 0.22 um on a side without gate
# contacts leaves the ring's implant 0.22 um from the gate (pSD.i, pSD.j ask for 0.30).
set ring_y 0.35

# track pitch and the gaps on either side of the channel
set track 0.8
set gap_left 2.5
set gap_right 1.5
set row_gap 0.6

proc fail {message} {
  puts stderr "layout: $message"
  exit 1
}

proc snap {value} {
  return [expr {round($value / 0.005) * 0.005}]
}

proc rect {layer x1 y1 x2 y2} {
  set xa [snap [expr {min($x1, $x2)}]]
  set xb [snap [expr {max($x1, $x2)}]]
  set ya [snap [expr {min($y1, $y2)}]]
  set yb [snap [expr {max($y1, $y2)}]]
  box values ${xa}um ${ya}um ${xb}um ${yb}um
  paint $layer
}

# Via n (between metal n and n+1) centred at x y, drawn by the kit's own via procedures
proc via {n x y {w 0.2} {h 0.2}} {
  set x [snap $x]
  set y [snap $y]
  set hw [expr {$w / 2.0}]
  set hh [expr {$h / 2.0}]
  box values [snap [expr {$x - $hw}]]um [snap [expr {$y - $hh}]]um [snap [expr {$x + $hw}]]um [snap [expr {$y + $hh}]]um
  # the kit's via procedures measure the box in internal units
  units internal
  if {$n == 1} {
    sg13g2::via1_draw [expr {$w < $h ? "vert" : "horz"}]
  } else {
    sg13g2::via${n}_draw
  }
  units microns
}

# Vias from metal from up to metal to, with pads on the metals between them (M2.d to M4.d)
proc stack {x y from to} {
  for {set n $from} {$n < $to} {incr n} {
    via $n $x $y [expr {$n == 5 ? 0.62 : 0.2}] [expr {$n == 5 ? 0.62 : 0.2}]
    if {$n > $from && $n < 5} {rect metal$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]}
  }
}

proc size {name} {
  global sizes
  if {![dict exists $sizes $name]} {fail "no size for $name"}
  return [dict get $sizes $name]
}

# type, finger width, length and fingers of a transistor
proc fingers {name} {
  lassign [size $name] type w l ng
  return [list $type [expr {double($w) / $ng}] $l $ng]
}

# Make a kit device and place its origin at x y; stop if it did not come out as expected
proc place {name device params x y expected} {
  if {[catch {magic::gencell_makecell sg13g2::$device {*}$params} cell]} {
    fail "$name: the generator for $device failed: $cell"
  }
  if {[catch {getcell $cell child 0 0 parent [snap $x]um [snap $y]um} instance]} {
    fail "$name: could not place $cell: $instance"
  }
  select cell $instance
  set bbox [box values]
  foreach got $bbox want $expected {
    if {abs($got - $want) > 0.05} {
      fail "$name: $device came out as {$bbox}, expected {$expected}; the kit's generator has changed"
    }
  }
  identify $name
  select clear
}

# Transistor row with its guard ring, placed by the ring's lower left corner.
# pads is "top" (gate contacts above) or "both"; lowest is the lowest track used, below
# the diffusion for a narrow device, which pushes the ring down.
proc mos {name type wf l nf xll yll {pads top} {lowest 0}} {
  global pitch_extra ring_x ring_y track
  set p [expr {$l + $pitch_extra}]
  set half [expr {$nf * $p / 2.0}]
  set ringx [expr {$half + $ring_x}]
  if {$pads eq "both"} {
    set core [expr {$wf / 2.0 + 0.37}]
    set offset 0
    set base 0.45
  } else {
    set core [expr {$wf / 2.0 + 0.275}]
    set offset -0.095
    set base 0.3
  }
  set sy $ring_y
  set low [expr {$base + $track * $lowest}]
  if {$low < 0} {set sy [snap [expr {max($ring_y, 0.26 - $low)}]]}
  set ringy [expr {$core + $sy}]
  set xc [snap [expr {$xll + $ringx + 0.15}]]
  set yc [snap [expr {$yll + $ringy + 0.15}]]
  set params [list w $wf l $l nf $nf guard 1 conn_gates 0 topc 1 botc [expr {$pads eq "both"}] \
    viasrc 0 viadrn 0 viagate 0 doports 0 set_y_to_guard $sy]
  set grow 0.46
  set bbox [list [expr {$xc - $ringx - $grow}] [expr {$yc - $ringy - $grow}] \
    [expr {$xc + $ringx + $grow}] [expr {$yc + $ringy + $grow}]]
  place $name sg13_lv_$type $params $xc $yc $bbox
  set db [expr {$yc + $offset - $wf / 2.0}]
  set dt [expr {$db + $wf}]
  return [dict create name $name nf $nf p $p l $l w $wf xc $xc db $db dt $dt base [expr {$db + $base}] \
    top [expr {$dt + 0.22}] bottom [expr {$db - 0.22}] \
    left [expr {$xc - $ringx}] right [expr {$xc + $ringx}] \
    x1 [expr {$xc - $ringx - 0.15}] x2 [expr {$xc + $ringx + 0.15}] \
    y1 [expr {$yc - $ringy - 0.15}] y2 [expr {$yc + $ringy + 0.15}]]
}

proc stripe_x {g j} {
  return [expr {[dict get $g xc] + ($j - [dict get $g nf] / 2.0) * [dict get $g p]}]
}

proc gate_x {g i} {
  return [expr {[dict get $g xc] + ($i - ([dict get $g nf] - 1) / 2.0) * [dict get $g p]}]
}

proc slot_y {g k} {
  global track
  set y [expr {[dict get $g base] + $track * $k}]
  if {$k >= 0 && $y > [dict get $g dt] - 0.34} {
    fail "[dict get $g name]: track $k does not fit in a [dict get $g w] um finger"
  }
  return $y
}

# Join stripe j to the top gate contact of finger i (dummies, diode-connected devices)
proc tie {g j i} {
  set xs [stripe_x $g $j]
  set xg [gate_x $g $i]
  set yt [dict get $g top]
  rect metal1 [expr {$xs - 0.13}] [expr {[dict get $g dt] - 0.2}] [expr {$xs + 0.13}] [expr {$yt + 0.08}]
  rect metal1 $xs [expr {$yt - 0.11}] $xg [expr {$yt + 0.11}]
}

# Lane from a device, at height y, into the channel. The left side runs on metal2 straight
# to its trunk. The right side climbs to metal4 just outside the channel, so the two sides
# never meet on one layer.
proc lane {net x y side} {
  global trunk_x reach stack_x
  if {![info exists trunk_x($net)]} {fail "no trunk for net $net"}
  set xt $trunk_x($net)
  if {$side eq "east"} {
    rect metal2 $x [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
    via 2 $xt $y
  } else {
    rect metal2 $x [expr {$y - 0.2}] [expr {$stack_x - 0.2}] [expr {$y + 0.2}]
    stack $stack_x $y 2 4
    rect metal4 $stack_x [expr {$y - 0.2}] [expr {$xt - 0.2}] [expr {$y + 0.2}]
    via 3 $xt $y
  }
  lappend reach($net) $y
}

proc edge {g side} {
  return [dict get $g [expr {$side eq "east" ? "x2" : "x1"}]]
}

# Wire a row: stripes gives the net of each source/drain stripe, slots the tracks of each
# net, gate the common gate net ("" where the caller wires the gates)
proc wire {g side stripes slots gate {body ""}} {
  set nf [dict get $g nf]
  if {[llength $stripes] != $nf + 1} {fail "[dict get $g name]: [llength $stripes] stripe nets for $nf fingers"}
  set near [expr {$side eq "east" ? $nf : 0}]

  # gates
  if {$gate ne ""} {
    set yt [dict get $g top]
    if {$nf > 1} {
      rect metal1 [gate_x $g 0] [expr {$yt - 0.08}] [gate_x $g [expr {$nf - 1}]] [expr {$yt + 0.08}]
    }
    set xg [gate_x $g [expr {$side eq "east" ? $nf - 1 : 0}]]
    via 1 $xg $yt
    lane $gate $xg $yt $side
  }

  # sources, drains and the ring
  dict for {net tracks} $slots {
    foreach k $tracks {
      set y [slot_y $g $k]
      set far ""
      for {set j 0} {$j <= $nf} {incr j} {
        if {[lindex $stripes $j] ne $net} continue
        set x [stripe_x $g $j]
        if {$y < [dict get $g db]} {
          rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {[dict get $g db] + 0.1}]
        }
        via 1 $x $y 0.2 0.26
        if {$far eq "" || abs($x - [stripe_x $g $near]) > abs($far - [stripe_x $g $near])} {set far $x}
      }
      set ring [dict get $g [expr {$side eq "east" ? "right" : "left"}]]
      if {$net eq $body} {via 1 $ring $y 0.2 0.26}
      if {$far eq ""} {set far $ring}
      lane $net $far $y $side
    }
  }
}

# Nets of the stripes of a row of one device: source at the even stripes
proc alternate {nf source drain} {
  set nets {}
  for {set j 0} {$j <= $nf} {incr j} {
    lappend nets [expr {$j % 2 ? $drain : $source}]
  }
  return $nets
}

proc paint_well {x1 y1 x2 y2} {
  rect nwell $x1 $y1 $x2 $y2
}

# ---------------------------------------------------------------------------

if {[info commands sg13g2::sg13_lv_nmos_draw] eq ""} {
  fail "the kit's Magic device generators are not loaded; run Magic with the ihp-sg13g2 magicrc"
}

set out_dir build/layout
if {[info exists env(LAYOUT_DIR)]} {set out_dir $env(LAYOUT_DIR)}
file mkdir $out_dir
cd $out_dir

drc off
cellname create tia_opamp
load tia_opamp
box values 0 0 0 0

# channel
set x 0.5
dict for {net width} $trunks {
  set trunk_x($net) [snap [expr {$x + $width / 2.0}]]
  set trunk_w($net) $width
  set x [expr {$x + $width + 0.45}]
}
set channel [snap [expr {$x + 0.05}]]
set stack_x [expr {$channel + 0.5}]
set xr [expr {-$gap_left}]
set xl [expr {$channel + $gap_right}]

# pair sizes
if {[fingers M1] ne [fingers M2]} {fail "M1 and M2 must have one size"}
lassign [fingers M1] type wf1 l1 ng1
if {$ng1 % 4} {fail "M1 needs a multiple of 4 fingers (two rows of two-finger units)"}
lassign [fingers M3] type wf3 l3 ng3
lassign [fingers M4] type wf4 l4 ng4
if {$wf3 != $wf4 || $l3 != $l4 || $ng3 % 2 || $ng4 % 2} {fail "M3 and M4 must share finger size and have even fingers"}

# --- right side, bottom to top: input pair, NMOS, resistors ---

# Input pair, two rows of two-finger units, ABBA in the first row and its complement in the
# second, a dummy at each end of a row. Every position holds A once and B once over the two
# rows, so both centroids fall on the middle.
set units [expr {$ng1 / 2}]
set nf [expr {2 * $units + 2}]
set y 0
set pattern {}
for {set u 0} {$u < $units} {incr u} {lappend pattern [lindex {A B B A} [expr {$u % 4}]]}
foreach row {0 1} {
  set g [mos pair$row pmos $wf1 $l1 $nf $xl $y both]
  set stripes [list tail]
  set gates [list ""]
  foreach unit $pattern {
    if {$row} {set unit [expr {$unit eq "A" ? "B" : "A"}]}
    set drain [expr {$unit eq "A" ? "g6" : "d2"}]
    lappend stripes tail $drain
    lappend gates $unit $unit
  }
  lappend stripes tail tail
  lappend gates ""
  wire $g west $stripes {tail {0 1} d2 {3} g6 {5}} "" tail

  # dummies tied to tail, inp on the top contacts of A, inn on the bottom contacts of B
  tie $g 0 0
  tie $g $nf [expr {$nf - 1}]
  foreach side {top bottom} unit {A B} net {inp inn} {
    set yp [dict get $g $side]
    for {set i 0} {$i < $nf} {incr i} {
      if {[lindex $gates $i] eq $unit} {via 1 [gate_x $g $i] $yp}
    }
    lane $net [gate_x $g [expr {$nf - 2}]] $yp west
  }
  set pair($row) $g
  set y [expr {[dict get $g y2] + $row_gap}]
}
paint_well [expr {[dict get $pair(0) x1] - 0.31}] -0.31 [expr {max([dict get $pair(0) x2], [dict get $pair(1) x2]) + 0.31}] [expr {[dict get $pair(1) y2] + 0.31}]
set y [expr {[dict get $pair(1) y2] + 2.0}]
set nmos_bottom $y

# second stage and mirror
lassign [fingers M6] type wf l ng
set g [mos M6 nmos $wf $l $ng $xl $y]
wire $g west [alternate $ng VSS out] {VSS {0 1} out {3 4}} g6 VSS
set y [expr {[dict get $g y2] + $row_gap}]

set nf [expr {$ng3 + $ng4}]
set g [mos M3 nmos $wf3 $l3 $nf $xl $y]
set stripes [concat [lrange [alternate $ng3 VSS x3] 0 end-1] [alternate $ng4 VSS x4]]
wire $g west $stripes {VSS {0} x3 {2} x4 {4}} d2 VSS
set y [expr {[dict get $g y2] + $row_gap}]

# cascodes side by side on one gate; M4c's tracks pass over M3c
lassign [fingers M3c] type wf l ng
set near [mos M3c nmos $wf $l $ng $xl $y]
lassign [fingers M4c] type wf l ng
set far [mos M4c nmos $wf $l $ng [expr {[dict get $near x2] + $row_gap}] $y]
wire $near west [alternate $ng x3 d2] {x3 {1} d2 {3}} vcas
wire $far west [alternate $ng x4 g6] {x4 {5} g6 {7}} vcas
rect metal1 [dict get $near right] [expr {[dict get $near db] - 0.08}] [dict get $far left] [expr {[dict get $near db] + 0.08}]
set y [expr {max([dict get $near y2], [dict get $far y2]) + $row_gap}]

# Cc_X switch, NMOS half
lassign [fingers Msn] type wf l ng
set g [mos Msn nmos $wf $l $ng $xl $y]
wire $g west [alternate $ng nx1 g6] {nx1 {1} g6 {3}} sel_a
set y [expr {[dict get $g y2] + $row_gap}]

# replica, drain tied to its gate
lassign [fingers Mr] type wf l ng
if {$ng != 1} {fail "Mr is drawn as one finger"}
set g [mos Mr nmos $wf $l 1 $xl $y]
tie $g 0 0
wire $g west {rep VSS} {VSS {0}} rep VSS
set y [expr {[dict get $g y2] + $row_gap}]

# hold switch: too narrow for tracks, so its stripes reach down to tracks below it
lassign [fingers Mh] type wf l ng
if {$ng != 1} {fail "Mh is drawn as one finger"}
set g [mos Mh nmos $wf $l 1 $xl $y top -2]
wire $g west {nx1 rep} {nx1 {-1} rep {-2}} sel_a_n
set y [expr {[dict get $g y2] + $row_gap}]
set nmos_top [dict get $g y2]

# substrate ties: the NMOS rings joined along their channel side
set ring [expr {$xl + 0.15}]
rect metal1 [expr {$ring - 0.08}] $nmos_bottom [expr {$ring + 0.08}] $nmos_top

# Resistors, upright in a row. The gate filter and cascode strings join at the bottom;
# every other end climbs on metal3 to a metal4 lane of its own.
set y [expr {$y + 1.5}]
set lanes_below {Rb nb Rx nx2}
set ends {Rg7a vbp Rg7b vb7 Rc1 vcas Rc2 rep Rb g6 Rx nx1}
set longest 0
foreach name {Rg7a Rg7b Rc1 Rc2 Rb Rx} {
  lassign [size $name] type w l
  set longest [expr {max($longest, $l)}]
}
set ybelow [expr {$y + 0.4}]
set bottom [expr {$y + 2 * $track + 1.0}]
set top [expr {$bottom + $longest}]
set x [expr {$xl + 2.0}]
foreach name {Rg7a Rg7b Rc1 Rc2 Rb Rx} {
  lassign [size $name] type w l
  set xc [expr {$x + $w / 2.0}]
  set yc [expr {$top - $l / 2.0}]
  set half [expr {$l / 2.0 + 0.43}]
  place $name rhigh [list w $w l $l bar 0 guard 0] $xc $yc \
    [list [expr {$xc - $w / 2.0}] [expr {$yc - $half}] [expr {$xc + $w / 2.0}] [expr {$yc + $half}]]
  set pad($name,top) [list $xc [expr {$yc + $l / 2.0 + 0.24}]]
  set pad($name,bottom) [list $xc [expr {$yc - $l / 2.0 - 0.24}]]
  set pad($name,w) [expr {$w / 2.0 - 0.07}]
  set x [expr {$x + $w + 1.5}]
}
foreach {a b} {Rg7a Rg7b Rc1 Rc2} {
  lassign $pad($a,bottom) xa ya
  lassign $pad($b,bottom) xb yb
  rect metal2 [expr {$xa - $pad($a,w)}] [expr {$ya - 0.185}] [expr {$xb + $pad($b,w)}] [expr {$ya + 0.185}]
}
set k 0
foreach {name net} $ends {
  lassign $pad($name,top) xp yp
  set yl [expr {$top + 1.2 + $track * $k}]
  via 2 $xp $yp
  rect metal3 [expr {$xp - 0.2}] $yp [expr {$xp + 0.2}] $yl
  via 3 $xp $yl
  rect metal4 $xp [expr {$yl - 0.2}] [expr {$trunk_x($net) - 0.2}] [expr {$yl + 0.2}]
  via 3 $trunk_x($net) $yl
  lappend reach($net) $yl
  incr k
}
set right_top [expr {$top + 1.2 + $track * $k}]
set k 0
foreach {name net} $lanes_below {
  lassign $pad($name,bottom) xp yp
  set yl [expr {$ybelow + $track * $k}]
  via 2 $xp $yp
  rect metal3 [expr {$xp - 0.2}] $yp [expr {$xp + 0.2}] $yl
  via 3 $xp $yl
  rect metal4 $xp [expr {$yl - 0.2}] [expr {$trunk_x($net) - 0.2}] [expr {$yl + 0.2}]
  via 3 $trunk_x($net) $yl
  lappend reach($net) $yl
  incr k
}

# --- left side, bottom to top: Cc_X switch PMOS half, M8, M5, M7, then Cb and Cx ---
# Rows are aligned on their right ring edge, which runs along the channel.

proc left_row {name type wf l nf y} {
  global xr pitch_extra ring_x
  set width [expr {$nf * ($l + $pitch_extra) + 2 * ($ring_x + 0.15)}]
  return [mos $name $type $wf $l $nf [expr {$xr - $width}] $y]
}

set y 0
lassign [fingers Msp] type wf l ng
set g [left_row Msp pmos $wf $l $ng $y]
wire $g east [alternate $ng nx1 g6] {nx1 {1} g6 {3}} sel_a_n
set y [expr {[dict get $g y2] + $row_gap}]
set left_x1 [dict get $g x1]

lassign [fingers M8] type wf l ng
set g [left_row M8 pmos $wf $l $ng $y]
wire $g east [alternate $ng VDD vcas] {VDD {0} vcas {2}} vbp VDD
set y [expr {[dict get $g y2] + $row_gap}]
set left_x1 [expr {min($left_x1, [dict get $g x1])}]

foreach name {M5 M7} drain {tail out} gate {vbp vb7} {
  lassign [fingers $name] type wf l ng
  set rows [expr {($ng + $row_fingers - 1) / $row_fingers}]
  if {$ng % $rows} {fail "$name: $ng fingers do not split evenly into $rows rows"}
  for {set r 0} {$r < $rows} {incr r} {
    set nf [expr {$ng / $rows}]
    set g [left_row $name$r pmos $wf $l $nf $y]
    wire $g east [alternate $nf VDD $drain] [list VDD {0 1} $drain {3 4}] $gate VDD
    lappend left_rows($name) $g
    set y [expr {[dict get $g y2] + $row_gap}]
    set left_x1 [expr {min($left_x1, [dict get $g x1])}]
  }
}
set pmos_top [expr {$y - $row_gap}]

# well ties joined along the channel side, one well for all
set ring [expr {$xr - 0.15}]
rect metal1 [expr {$ring - 0.08}] 0 [expr {$ring + 0.08}] $pmos_top
paint_well [expr {$left_x1 - 0.31}] -0.31 [expr {$xr + 0.31}] [expr {$pmos_top + 0.31}]

# Cg7 over M5 and M7: a 2 x 2 array whose plates drop straight onto M7's straps in the
# gap beside the channel, the bottom plate on a gate lane and the top plate on a VDD track.
lassign [size Cg7] type w l
set area [expr {$w * $l / 4.0}]
set x1 [expr {$left_x1 + 1.0}]
set x2 $xr
set uw [snap [expr {floor((($x2 - $x1 - 0.6) / 2.0 - 1.2) * 100) / 100.0}]]
set ul [snap [expr {ceil($area / $uw * 100) / 100.0}]]
if {$uw > 30 || $ul > 30} {fail "Cg7 units of $uw x $ul um exceed the generator's 30 um"}
set y1 [dict get [lindex $left_rows(M5) 0] y1]
set cw [expr {2 * ($uw + 1.2) + 0.6}]
set ch [expr {2 * ($ul + 1.2) + 0.6}]
set cx [expr {$x2 - $cw / 2.0}]
set cy [expr {$y1 + $ch / 2.0}]
place Cg7 cap_cmim [list w $uw l $ul nx 2 ny 2] $cx $cy \
  [list [expr {$cx - $cw / 2.0}] [expr {$cy - $ch / 2.0 - 0.3}] $x2 [expr {$cy + $ch / 2.0 + 0.3}]]
set cg7_top [expr {$cy + $ch / 2.0 + 0.3}]

# columns joined: bottom plates on metal5, top plates on metal6
set col [expr {$uw / 2.0 + 0.9}]
rect metal5 [expr {$cx - 0.5}] [expr {$cy - $ch / 4.0 - 1.0}] [expr {$cx + 0.5}] [expr {$cy - $ch / 4.0 + 1.0}]
rect metal6 [expr {$cx - $col}] [expr {$cy + $ch / 4.0 - 1.0}] [expr {$cx + $col}] [expr {$cy + $ch / 4.0 + 1.0}]

# drops: a VDD track under a top plate, then a gate lane under a bottom plate well away from it
proc under_plate {y margin} {
  global cy ul
  foreach row {-1 1} {
    set centre [expr {$cy + $row * ($ul / 2.0 + 0.9)}]
    if {abs($y - $centre) < $ul / 2.0 - $margin} {return 1}
  }
  return 0
}
set drop [expr {$xr / 2.0}]
set yv ""
set yg ""
foreach g $left_rows(M7) {
  set y [slot_y $g 0]
  if {$yv eq "" && [under_plate $y 1.5]} {set yv $y; continue}
  set y [dict get $g top]
  if {$yv ne "" && $yg eq "" && [under_plate $y -0.3] && abs($y - $yv) > 2.5} {set yg $y}
}
if {$yv eq "" || $yg eq ""} {fail "Cg7 does not cover a VDD track and a gate lane of M7"}
rect metal6 [expr {$cx + $col}] [expr {$yv - 1.0}] [expr {$drop + 0.7}] [expr {$yv + 1.0}]
rect metal5 [expr {$drop - 0.6}] [expr {$yv - 0.6}] [expr {$drop + 0.6}] [expr {$yv + 0.6}]
stack $drop $yv 2 6
rect metal5 [expr {$x2 - 0.6}] [expr {$yg - 0.3}] [expr {$drop + 0.35}] [expr {$yg + 0.3}]
stack $drop $yg 2 5

# Cb beside the channel and Cx beyond it, each plate on a tab above the pair, dropping
# to a metal2 lane of its own
set y [expr {max($pmos_top, $cg7_top) + 2.5}]
set x $xr
set ctop 0
foreach name {Cb Cx} net {nb nx2} {
  lassign [size $name] type w l
  set pw [expr {$w + 1.2}]
  set ph [expr {$l + 1.2}]
  set cxc [expr {$x - $pw / 2.0}]
  set cyc [expr {$y + $ph / 2.0}]
  place $name cap_cmim [list w $w l $l] $cxc $cyc [list [expr {$x - $pw}] $y $x [expr {$y + $ph}]]
  set cap($name) [list $cxc $cyc $w $l $net]
  set ctop [expr {max($ctop, $y + $ph)}]
  set x [expr {$x - $pw - 1.0}]
}
set k 0
foreach name {Cb Cx} {
  lassign $cap($name) cxc cyc w l net
  set yl [expr {$ctop + 1.0 + $track * $k}]
  set xt [expr {$cxc + $w / 2.0 - 1.0}]
  rect metal5 [expr {$xt - 0.3}] [expr {$cyc + $l / 2.0}] [expr {$xt + 0.3}] [expr {$yl + 0.3}]
  stack $xt $yl 2 5
  lane $net $xt $yl east
  incr k
}
set yo [expr {$ctop + 1.0 + $track * $k + 1.6}]
foreach name {Cb Cx} {
  lassign $cap($name) cxc cyc w l net
  set xt [expr {$cxc - $w / 2.0 + 2.0}]
  rect metal6 [expr {$xt - 1.0}] [expr {$cyc + $l / 2.0 - 1.0}] [expr {$xt + 1.0}] [expr {$yo + 1.0}]
}
lassign $cap(Cx) cxc
rect metal6 [expr {$cxc - [lindex $cap(Cx) 2] / 2.0 + 1.0}] [expr {$yo - 1.0}] [expr {$drop + 0.7}] [expr {$yo + 1.0}]
rect metal5 [expr {$drop - 0.6}] [expr {$yo - 0.6}] [expr {$drop + 0.6}] [expr {$yo + 0.6}]
stack $drop $yo 2 6
lane out $drop $yo east
set left_top [expr {$yo + 1.0}]

# --- trunks and port labels ---
set n 0
dict for {net width} $trunks {
  if {![info exists reach($net)]} {fail "trunk $net connects nothing"}
  set ys [lsort -real $reach($net)]
  set ya [expr {[lindex $ys 0] - 0.3}]
  set yb [expr {[lindex $ys end] + 0.3}]
  set xt $trunk_x($net)
  rect metal3 [expr {$xt - $width / 2.0}] $ya [expr {$xt + $width / 2.0}] $yb
  set index [lsearch $ports $net]
  if {$index >= 0} {
    box values [snap $xt]um [snap [expr {($ya + $yb) / 2.0}]]um [snap $xt]um [snap [expr {($ya + $yb) / 2.0}]]um
    label $net c metal3
    port make [expr {$index + 1}]
  }
}

# --- write ---
select top cell
set bbox [box values]
puts "tia_opamp: [format %.1f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.1f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
drc on
drc check
drc catchup
puts "tia_opamp: Magic DRC count [drc listall count total]"
if {[catch {writeall force} message]} {fail "could not write the .mag files: $message"}
if {[catch {gds write tia_opamp.gds} message]} {fail "could not write the GDS: $message"}
if {![file exists tia_opamp.gds]} {fail "Magic wrote no GDS"}
exit 0
