# tia_opamp core layout, drawn from the kit's Magic device generators.
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/tia_opamp.tcl

# Sizes, as in xschem/tia_opamp.sch: MOS {type w l ng}, resistors and capacitors {type w l}, in um
set sizes {
  M1   {pmos 200 0.6 40}
  M2   {pmos 200 0.6 40}
  M5   {pmos 300 1 60}
  M7   {pmos 1260 1 252}
  M8   {pmos 10 1 2}
  M9   {pmos 10 1 2}
  Msp  {pmos 4 1 1}
  M3   {nmos 90 0.75 12}
  M4   {nmos 90 0.75 12}
  M4c  {nmos 180 0.5 15}
  Mrc  {nmos 12 0.5 1}
  Mrm  {nmos 8.2 0.75 1}
  M6   {nmos 72 0.3 16}
  Mr   {nmos 0.57 0.3 1}
  Msn  {nmos 8 1 2}
  Mh   {nmos 0.3 2 1}
  Rls  {rhigh 3 2}
  Rg5a {rhigh 3 21.7}
  Rg5b {rhigh 3 21.7}
  Rg7a {rhigh 3 65}
  Rg7b {rhigh 3 65}
  Rb   {rhigh 3 12}
  Rx   {rhigh 3 16}
  Cg5  {cmim 30 30}
  Cg7  {cmim 44.7 44.7}
  Cb   {cmim 17 17}
  Cx   {cmim 19 19}
}

# most fingers in one row of M5 and M7
set row_fingers 51

# Vertical metal3 trunks in the channel, left to right, with their widths. VDD keeps out
# away from the bias lines, and inn sits far from out.
set trunks {
  vbp 0.3  vb5 0.3  vb7 0.3  vcas 0.3  VDD 1.2  out 1.2  tail 0.8  nx1 0.3  sel_a_n 0.3  g6 0.3
  d2 0.3  d3 0.3  x4 0.3  xr 0.3  rep 0.3  sel_a 0.3  inp 0.3  inn 0.3  VSS 1.2
}
set ports {VDD VSS vbp inp inn out sel_a sel_a_n}

# Geometry of the kit's generators, measured on their output: finger pitch is l plus this,
# and the guard ring centre lies this far outside the outer stripes.
set pitch_extra 0.38
set ring_x 0.51

# Ring beyond the poly ends, set here: on a side without gate contacts the generator's
# default leaves the ring's implant 0.22 um from the gate (pSD.i and pSD.j ask for 0.30).
set ring_y 0.35

# track pitch, gaps on either side of the channel, space between rows
set track 0.8
set gap_left 2.5
set gap_right 1.6
set row_gap 0.6

proc fail {message} {
  puts stderr "layout: $message"
  exit 1
}

# Magic reports a Tcl error in a script and carries on to exit 0, so every step runs here
proc run {script} {
  if {[catch {uplevel #0 $script} message]} {fail $message}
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

# Via n (metal n to n+1) centred at x y, drawn by the kit's own via procedures, which
# measure the box in internal units and skip a via that is too small
proc via {n x y {w 0.2} {h 0.2}} {
  set x [snap $x]
  set y [snap $y]
  set hw [expr {$w / 2.0}]
  set hh [expr {$h / 2.0}]
  box values [snap [expr {$x - $hw}]]um [snap [expr {$y - $hh}]]um [snap [expr {$x + $hw}]]um [snap [expr {$y + $hh}]]um
  units internal
  set least [expr {$n == 5 ? 124 : 40}]
  if {[box width] < $least || [box height] < $least} {fail "via $n at $x $y is below the kit's size"}
  if {$n == 1} {
    sg13g2::via1_draw [expr {$w < $h ? "vert" : "horz"}]
  } else {
    sg13g2::via${n}_draw
  }
  units microns
}

# Vias from metal from up to metal to, with pads on the metals between them (M3.d, M4.d)
proc stack {x y from to {w 0.2}} {
  for {set n $from} {$n < $to} {incr n} {
    via $n $x $y [expr {$n == 5 ? 0.62 : $w}] [expr {$n == 5 ? 0.62 : 0.2}]
    if {$n > $from && $n < 5} {rect metal$n [expr {$x - $w / 2 - 0.1}] [expr {$y - 0.2}] [expr {$x + $w / 2 + 0.1}] [expr {$y + 0.2}]}
  }
}

proc size {name} {
  global sizes
  if {![dict exists $sizes $name]} {fail "no size for $name"}
  set entry [dict get $sizes $name]
  if {[llength $entry] != ([lindex $entry 0] in {nmos pmos} ? 4 : 3)} {fail "$name: size {$entry} is not {type w l ng} or {type w l}"}
  return $entry
}

# type, finger width, length and fingers of a transistor
proc fingers {name} {
  lassign [size $name] type w l ng
  return [list $type [expr {double($w) / $ng}] $l $ng]
}

# Make a kit device and place its origin at x y; stop if it did not come out as expected
proc place {name device params x y expected {turn 0}} {
  set checked [sg13g2::${device}_check [dict merge [sg13g2::${device}_defaults] $params]]
  dict for {key value} $params {
    set got [dict get $checked $key]
    if {[string is double -strict $value] ? abs($got - $value) > 1e-6 : $got ne $value} {
      fail "$name: the kit's generator refuses $key $value for $device"
    }
  }
  if {[catch {magic::gencell_makecell sg13g2::$device {*}$params} cell]} {
    fail "$name: the generator for $device failed: $cell"
  }
  if {[catch {getcell $cell $turn child 0 0 parent [snap $x]um [snap $y]um} instance]} {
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
  set bbox [list [expr {$xc - $ringx - 0.46}] [expr {$yc - $ringy - 0.46}] \
    [expr {$xc + $ringx + 0.46}] [expr {$yc + $ringy + 0.46}]]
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

# Gate contacts of fingers not joined on metal1 are below M1.d's 0.09 um2 at l=0.5 um and
# l=0.6 um, so their metal1 grows 0.2 um outward, away from the diffusion
proc gate_pad {g i side} {
  set x [gate_x $g $i]
  set half [expr {([dict get $g l] - 0.04) / 2.0}]
  if {$side eq "top"} {
    set y [dict get $g top]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.08}] [expr {$x + $half}] [expr {$y + 0.12}]
  } else {
    set y [dict get $g bottom]
    rect metal1 [expr {$x - $half}] [expr {$y - 0.12}] [expr {$x + $half}] [expr {$y + 0.08}]
  }
}

# x of a net's trunk, and the width of via that fits it
proc trunk {net y} {
  global trunk_x trunks reach
  if {![info exists trunk_x($net)]} {fail "no trunk for net $net"}
  lappend reach($net) $y
  return [list $trunk_x($net) [expr {[dict get $trunks $net] - 0.1}]]
}

# Lane from a device, at height y, into the channel. The left side runs on metal2 straight
# to its trunk. The right side climbs to metal4 just outside the channel, so the two sides
# never meet on one layer. Vias are two cuts or more where the lane turns.
proc lane {net x y side} {
  global stack_x busy
  lassign [trunk $net $y] xt wt
  if {$side eq "east"} {
    rect metal2 $x [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
    via 2 $xt $y $wt
  } else {
    rect metal2 $x [expr {$y - 0.2}] [expr {$stack_x - 0.2}] [expr {$y + 0.2}]
    stack $stack_x $y 2 4 0.7
    lappend busy $y
    rect metal4 $stack_x [expr {$y - 0.2}] [expr {$xt - 0.2}] [expr {$y + 0.2}]
    via 3 $xt $y $wt
  }
}

# From a metal2 pad at x y up to a metal4 lane at height to, over the right side's devices
proc climb {net x y to} {
  global busy
  lassign [trunk $net $to] xt wt
  lappend busy $to
  via 2 $x $y
  rect metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] $to
  via 3 $x $to
  rect metal4 $x [expr {$to - 0.2}] [expr {$xt - 0.2}] [expr {$to + 0.2}]
  via 3 $xt $to $wt
}

# Nearest height from y, stepping by step, that keeps a metal4 lane clear of every one
# already on the right side
proc free_height {y step} {
  global busy
  for {set i 0} {$i < 400} {incr i} {
    set candidate [snap [expr {$y + $i * $step}]]
    set clear 1
    foreach used $busy {
      if {abs($candidate - $used) < 0.8} {set clear 0; break}
    }
    if {$clear} {return $candidate}
  }
  fail "no free metal4 height near $y"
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
    } else {
      gate_pad $g 0 top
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

# Ring of a far device joined on metal1 to the ring of its near neighbour
proc bridge {near far y} {
  set xa [dict get $near right]
  set xb [dict get $far left]
  if {$xa > $xb} {
    set xa [dict get $near left]
    set xb [dict get $far right]
  }
  rect metal1 $xa [expr {$y - 0.08}] $xb [expr {$y + 0.08}]
}

# Resistor centred at x y, upright or turned flat; returns its pad centres, top or east first
proc resistor {name x y {turn 0}} {
  lassign [size $name] type w l
  set half [expr {$l / 2.0 + 0.43}]
  set pad [expr {$l / 2.0 + 0.24}]
  if {$turn} {
    set box [list [expr {$x - $half}] [expr {$y - $w / 2.0}] [expr {$x + $half}] [expr {$y + $w / 2.0}]]
    set ends [list [list [expr {$x + $pad}] $y] [list [expr {$x - $pad}] $y]]
  } else {
    set box [list [expr {$x - $w / 2.0}] [expr {$y - $half}] [expr {$x + $w / 2.0}] [expr {$y + $half}]]
    set ends [list [list $x [expr {$y + $pad}]] [list $x [expr {$y - $pad}]]]
  }
  place $name rhigh [list w $w l $l bar 0 guard 0] $x $y $box $turn
  return $ends
}

# Two resistors laid flat, one above the other from height y, in series: their far ends are
# joined and their near ends, beside the channel, go to the two nets. On the right side the
# near ends can climb instead, the lower one down and the upper one up, to free heights.
proc resistor_pair {a neta b netb side edge y {route lane}} {
  set far {}
  set top $y
  foreach name [list $a $b] net [list $neta $netb] {
    lassign [size $name] type w l
    set half [expr {$l / 2.0 + 0.43}]
    set yc [expr {$top + $w / 2.0}]
    set xc [expr {$side eq "east" ? $edge - $half : $edge + $half}]
    lassign [resistor $name $xc $yc 90] east west
    set near [expr {$side eq "east" ? $east : $west}]
    lappend far {*}[expr {$side eq "east" ? $west : $east}]
    lassign $near xn yn
    if {$route eq "climb"} {
      climb $net $xn $yn [free_height $yn [expr {$name eq $a ? -0.05 : 0.05}]]
    } else {
      lane $net $xn $yn $side
    }
    set top [expr {$top + $w + 1.5}]
  }
  lassign $far xa ya xb yb
  rect metal2 [expr {min($xa, $xb) - 0.185}] $ya [expr {max($xa, $xb) + 0.185}] $yb
  return [expr {$top - 1.5}]
}

# One capacitor placed by its plate's lower left corner; returns the plate's box
proc capacitor {name x y} {
  lassign [size $name] type w l
  set pw [expr {$w + 1.2}]
  set ph [expr {$l + 1.2}]
  place $name cap_cmim [list w $w l $l] [expr {$x + $pw / 2.0}] [expr {$y + $ph / 2.0}] \
    [list $x $y [expr {$x + $pw}] [expr {$y + $ph}]]
  return [list $x $y [expr {$x + $pw}] [expr {$y + $ph}]]
}

# ---------------------------------------------------------------------------

if {[info commands sg13g2::sg13_lv_nmos_draw] eq ""} {
  fail "the kit's Magic device generators are not loaded; run Magic with the ihp-sg13g2 magicrc"
}

run {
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
    set x [expr {$x + $width + 0.3}]
  }
  set channel [snap [expr {$x + 0.2}]]
  set stack_x [expr {$channel + 0.6}]
  set xr [expr {-$gap_left}]
  set xl [expr {$channel + $gap_right}]

  # heights of the right side's metal4 lanes
  set busy {}

  if {[fingers M1] ne [fingers M2]} {fail "M1 and M2 must have one size"}
  lassign [fingers M1] type wf1 l1 ng1
  if {$ng1 % 4} {fail "M1 needs a multiple of 4 fingers (two rows of two-finger units)"}
  lassign [fingers M3] type wf3 l3 ng3
  lassign [fingers M4] type wf4 l4 ng4
  if {$wf3 != $wf4 || $l3 != $l4 || $ng3 % 2 || $ng4 % 2} {fail "M3 and M4 must share finger size and have even fingers"}
}

# --- right side, bottom to top: input pair, NMOS, Rls, Rg5a and Rg5b, Cx and Cb over them ---

# Input pair, two rows of two-finger units, ABBA in the first row and its complement in the
# second, a dummy at each end of a row. Every position holds A once and B once over the two
# rows, so both centroids fall on the middle.
run {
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
      lappend stripes tail [expr {$unit eq "A" ? "g6" : "d2"}]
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
        gate_pad $g $i $side
        if {[lindex $gates $i] eq $unit} {via 1 [gate_x $g $i] $yp}
      }
      lane $net [gate_x $g [expr {$nf - 2}]] $yp west
    }
    set pair($row) $g
    set y [expr {[dict get $g y2] + $row_gap}]
  }
  rect nwell [expr {$xl - 0.31}] -0.31 [expr {[dict get $pair(0) x2] + 0.31}] [expr {[dict get $pair(1) y2] + 0.31}]
  set y [expr {[dict get $pair(1) y2] + 2.0}]
  set nmos_bottom $y
}

# Second stage and mirror, bottom to top. M4c stands beside M6 with its replica Mrc beside
# it at the same finger, and Mrm beside the mirror. Each far device's tracks pass over its
# near neighbours on tracks those do not use.
run {
  lassign [fingers M6] type wf l ng
  set m6 [mos M6 nmos $wf $l $ng $xl $y]
  set m6_tracks {VSS {0 1} out {2 3 4}}
  wire $m6 west [alternate $ng VSS out] $m6_tracks g6 VSS

  # M4c's tracks pass over M6 above its gate lane
  lassign [fingers M4c] type wf l ng
  set m4c [mos M4c nmos $wf $l $ng [expr {[dict get $m6 x2] + $row_gap}] $y]
  if {[slot_y $m4c 7] - [dict get $m6 top] < 0.65} {fail "M4c's tracks run into M6's gate lane"}
  wire $m4c west [alternate $ng x4 g6] {x4 {7 8} g6 {10 11}} vcas
  bridge $m6 $m4c [dict get $m6 db]

  lassign [fingers Mrc] type wf l ng
  if {$ng != 1} {fail "Mrc is drawn as one finger"}
  set g [mos Mrc nmos $wf $l 1 [expr {[dict get $m4c x2] + $row_gap}] $y]
  wire $g west {vcas xr} {vcas {13} xr {14}} vcas
  bridge $m4c $g [dict get $m4c db]
  set right_x2 [dict get $g x2]
  set y [expr {max([dict get $m6 y2], [dict get $m4c y2], [dict get $g y2]) + $row_gap}]

  # M3 and M4 in one row, alternate two-finger units
  set nf [expr {$ng3 + $ng4}]
  set mirror [mos M3 nmos $wf3 $l3 $nf $xl $y]
  set stripes [list VSS]
  set a [expr {$ng3 / 2}]
  set b [expr {$ng4 / 2}]
  while {$a + $b > 0} {
    if {$a > 0} {lappend stripes d3 VSS; incr a -1}
    if {$b > 0} {lappend stripes x4 VSS; incr b -1}
  }
  wire $mirror west $stripes {VSS {0 1} d3 {2} x4 {3}} d3 VSS

  # taller than the mirror, so its gate lane passes above the mirror's
  lassign [fingers Mrm] type wf l ng
  if {$ng != 1} {fail "Mrm is drawn as one finger"}
  if {$wf < $wf3 + 0.6} {fail "Mrm's gate lane runs into the mirror's"}
  set g [mos Mrm nmos $wf $l 1 [expr {[dict get $mirror x2] + $row_gap}] $y]
  wire $g west {VSS xr} {xr {5} VSS {7}} xr
  bridge $mirror $g [dict get $mirror db]
  set right_x2 [expr {max($right_x2, [dict get $g x2])}]
  set y [expr {max([dict get $mirror y2], [dict get $g y2]) + $row_gap}]
  set small_y $y

  lassign [fingers Msn] type wf l ng
  set g [mos Msn nmos $wf $l $ng $xl $y]
  wire $g west [alternate $ng nx1 g6] {nx1 {1} g6 {3}} sel_a
  set small_x2 [dict get $g x2]
  set y [expr {[dict get $g y2] + $row_gap}]

  # Mr and Mh are too narrow for tracks inside their diffusion, so their stripes reach down
  # to tracks below it
  lassign [fingers Mr] type wf l ng
  if {$ng != 1} {fail "Mr is drawn as one finger"}
  set g [mos Mr nmos $wf $l 1 $xl $y top -1]
  tie $g 0 0
  wire $g west {rep VSS} {VSS {-1}} rep VSS
  set y [expr {[dict get $g y2] + $row_gap}]

  lassign [fingers Mh] type wf l ng
  if {$ng != 1} {fail "Mh is drawn as one finger"}
  set g [mos Mh nmos $wf $l 1 $xl $y top -2]
  wire $g west {nx1 rep} {nx1 {-1} rep {-2}} sel_a_n
  set nmos_top [dict get $g y2]

  # substrate ties: the NMOS rings joined along the channel side
  set ring [expr {$xl + 0.15}]
  rect metal1 [expr {$ring - 0.08}] $nmos_bottom [expr {$ring + 0.08}] $nmos_top

  # Rls upright above them, both ends straight into the channel
  lassign [size Rls] type w l
  set yc [expr {$nmos_top + $row_gap + $l / 2.0 + 0.43}]
  lassign [resistor Rls [expr {$xl + 1.0 + $w / 2.0}] $yc] upper lower
  lane d2 {*}$upper west
  lane d3 {*}$lower west
  set small_x2 [expr {max($small_x2, $xl + 1.0 + $w)}]
}

# Cx and Cb over the NMOS, top plates joined and dropped onto an out track of M6. Rx and
# Rb stand beside the widest row, each joined to its plate on metal5 at one end and climbing
# to a spare track of the mirror row, and on to the channel, at the other. Rg5a and Rg5b lie
# flat beside the small devices above the mirror and climb to free heights.
run {
  set drop_x [expr {[stripe_x $m6 1] + 1.0}]
  set drop_y [slot_y $m6 [lindex [dict get $m6_tracks out] end]]
  lappend busy $drop_y
  set cx [capacitor Cx $xl [expr {$drop_y + 1.2}]]
  set cb [capacitor Cb $xl [expr {[lindex $cx 3] + 1.0}]]
  rect metal6 [expr {$drop_x - 1.0}] [expr {$drop_y - 1.0}] [expr {$drop_x + 1.0}] [expr {[lindex $cb 1] + 2.0}]
  rect metal5 [expr {$drop_x - 0.6}] [expr {$drop_y - 0.6}] [expr {$drop_x + 0.6}] [expr {$drop_y + 0.6}]
  stack $drop_x $drop_y 2 6

  set x [expr {max([lindex $cx 2], [lindex $cb 2], $right_x2) + 1.5}]
  set x_rx $x
  foreach name {Rx Rb} plate [list $cx $cb] net {nx1 g6} k {4 6} {
    lassign [size $name] type w l
    set xc [expr {$x + $w / 2.0}]
    set yc [expr {([lindex $plate 1] + [lindex $plate 3]) / 2.0}]
    if {$name eq "Rb"} {set yc [expr {[lindex $plate 1] + 2.0 - $l / 2.0}]}
    lassign [resistor $name $xc $yc] upper lower
    lassign $upper xp yp
    if {$yp < [lindex $plate 1] + 0.6 || $yp > [lindex $plate 3] - 0.6} {fail "$name does not reach its plate"}
    rect metal5 [expr {[lindex $plate 2] - 0.6}] [expr {$yp - 0.3}] [expr {$xp + 0.3}] [expr {$yp + 0.3}]
    stack $xp $yp 2 5
    climb $net {*}$lower [slot_y $mirror $k]
    set x [expr {$x + $w + 1.5}]
  }

  # M5's gate filter beside the small devices, under Cb
  lassign [size Rg5a] type w l
  if {$small_x2 + 1.5 + $l + 0.86 > $x_rx - 1.0} {fail "Rg5a runs into Rx"}
  resistor_pair Rg5a vbp Rg5b vb5 west [expr {$small_x2 + 1.5}] $small_y climb
}

# --- left side, bottom to top: M8 and M9 with the Cc_X switch's PMOS half, M5, M7, Rg7a and Rg7b ---
# Rows are aligned on their right ring edge, which runs along the channel.

proc left_row {name type wf l nf y {edge ""}} {
  global xr pitch_extra ring_x
  if {$edge eq ""} {set edge $xr}
  set width [expr {$nf * ($l + $pitch_extra) + 2 * ($ring_x + 0.15)}]
  return [mos $name $type $wf $l $nf [expr {$edge - $width}] $y]
}

run {
  set y 0

  # M8 and M9 share one row and its VDD stripes
  if {[fingers M8] ne [fingers M9]} {fail "M8 and M9 must have one size"}
  lassign [fingers M8] type wf l ng
  if {$ng % 2} {fail "M8 and M9 need even fingers"}
  set m8 [left_row M8 pmos $wf $l [expr {2 * $ng}] $y]
  set stripes [concat [alternate $ng VDD vcas] [lrange [alternate $ng VDD rep] 1 end]]
  wire $m8 east $stripes {VDD {0} vcas {2} rep {4}} vbp VDD

  # Msp's gate lane passes over M8's row, clear of M8's own gate lane
  lassign [fingers Msp] type wf l ng
  if {$wf > [dict get $m8 w] - 0.6 && $wf < [dict get $m8 w] + 0.6} {fail "Msp's gate lane runs into M8's"}
  set msp [left_row Msp pmos $wf $l $ng $y [expr {[dict get $m8 x1] - $row_gap}]]
  wire $msp east [alternate $ng nx1 g6] {nx1 {1} g6 {3}} sel_a_n
  bridge $m8 $msp [dict get $m8 db]
  set y [expr {max([dict get $m8 y2], [dict get $msp y2]) + $row_gap}]
  set left_x1 [dict get $msp x1]
  set wells [list [list $left_x1 [expr {min([dict get $m8 y2], [dict get $msp y2])}] $y]]

  foreach name {M5 M7} drain {tail out} gate {vb5 vb7} {
    lassign [fingers $name] type wf l ng
    set rows [expr {($ng + $row_fingers - 1) / $row_fingers}]
    for {set r 0} {$r < $rows} {incr r} {
      set nf [expr {$ng / $rows + ($r < $ng % $rows)}]
      set g [left_row $name$r pmos $wf $l $nf $y]
      # the drain keeps two tracks clear of the gate lane above it
      wire $g east [alternate $nf VDD $drain] [list VDD {0 1} $drain {2 3}] $gate VDD
      lappend left_rows($name) $g
      set y [expr {[dict get $g y2] + $row_gap}]
      set left_x1 [expr {min($left_x1, [dict get $g x1])}]
      lappend wells [list [dict get $g x1] [dict get $g y2] $y]
    }
  }
  set pmos_top [expr {$y - $row_gap}]

  # well ties joined along the channel side, and each row's well closed up to the next
  set ring [expr {$xr - 0.15}]
  rect metal1 [expr {$ring - 0.08}] 0 [expr {$ring + 0.08}] $pmos_top
  foreach well [lrange $wells 0 end-1] {
    lassign $well x low high
    rect nwell [expr {$x - 0.31}] [expr {$low - 0.31}] [expr {$xr + 0.31}] [expr {$high + 0.31}]
  }
}

# Gate capacitor over a group of PMOS rows: an nx x ny array of cap_cmim units from height
# y, right-aligned on the rows, whose plates drop straight onto the rows' straps in the gap
# beside the channel, the top plate on a VDD track of rows and the bottom plate on a gate
# lane of gate_rows. Returns the array's top.
proc gate_cap {name rows gate_rows nx ny y} {
  global left_x1 xr
  lassign [size $name] type w l
  set area [expr {$w * $l / ($nx * $ny)}]
  set x1 [expr {$left_x1 + 1.0}]
  set x2 $xr
  set uw [snap [expr {min(30.0, floor((($x2 - $x1 - 0.6 * ($nx - 1)) / $nx - 1.2) * 100) / 100.0)}]]
  set ul [snap [expr {ceil($area / $uw * 100) / 100.0}]]
  if {$ul > 30} {fail "$name: units of $uw x $ul um exceed the generator's 30 um"}
  set cw [expr {$nx * ($uw + 1.2) + 0.6 * ($nx - 1)}]
  set ch [expr {$ny * ($ul + 1.2) + 0.6 * ($ny - 1)}]
  set cx [expr {$x2 - $cw / 2.0}]

  # the tabs that join a column's bottom plates reach 0.3 um beyond it
  set tab [expr {$ny > 1 ? 0.3 : 0}]
  set cy [expr {$y + $ch / 2.0 + $tab}]
  place $name cap_cmim [list w $uw l $ul nx $nx ny $ny] $cx $cy \
    [list [expr {$cx - $cw / 2.0}] [expr {$cy - $ch / 2.0 - $tab}] $x2 [expr {$cy + $ch / 2.0 + $tab}]]
  set columns {}
  for {set i 0} {$i < $nx} {incr i} {lappend columns [expr {$cx - $cw / 2.0 + ($uw + 1.2) / 2.0 + $i * ($uw + 1.8)}]}
  set centres {}
  for {set i 0} {$i < $ny} {incr i} {lappend centres [expr {$cy - $ch / 2.0 + ($ul + 1.2) / 2.0 + $i * ($ul + 1.8)}]}

  # Metal4 at VDD between the rows and the bottom plate, so that the drain tracks face
  # VDD rather than the gate's own node
  foreach g $rows {
    rect metal4 [expr {[dict get $g x1] + 0.3}] [dict get $g db] [expr {[dict get $g x2] - 0.3}] [dict get $g dt]
    stack [stripe_x $g 1] [slot_y $g 0] 2 4
  }

  # Columns joined: bottom plates on metal5, top plates on metal6 in the highest row. The
  # bottom plates are bridged in every row, although one would do, because the rule script
  # reads the 0.6 um between two wide plates as 0.59999 and reports it.
  foreach left [lrange $columns 0 end-1] {
    set gap [expr {$left + ($uw + 1.8) / 2.0}]
    foreach centre $centres {
      rect metal5 [expr {$gap - 0.5}] [expr {$centre - 1.0}] [expr {$gap + 0.5}] [expr {$centre + 1.0}]
    }
  }
  set high [lindex $centres end]
  rect metal6 [lindex $columns 0] [expr {$high - 1.0}] [lindex $columns end] [expr {$high + 1.0}]

  # a VDD track under a top plate, and a gate lane under a bottom plate well away from it
  set under {}
  foreach g $rows {
    lappend under [slot_y $g 0] 1.5 vdd
  }
  foreach g $gate_rows {
    lappend under [dict get $g top] -0.3 gate
  }
  set found {}
  foreach {yv mv kv} $under {
    if {$kv ne "vdd" || ![under_plate $yv $mv $centres $ul]} continue
    foreach {yg mg kg} $under {
      if {$kg eq "gate" && [under_plate $yg $mg $centres $ul] && abs($yg - $yv) > 2.5} {
        set found [list $yv $yg]
        break
      }
    }
    if {$found ne ""} break
  }
  if {$found eq ""} {fail "$name does not cover a VDD track and a gate lane of its rows"}
  lassign $found yv yg
  set drop [expr {$xr / 2.0}]
  rect metal6 [lindex $columns end] [expr {$yv - 1.0}] [expr {$drop + 0.7}] [expr {$yv + 1.0}]
  rect metal5 [expr {$drop - 0.6}] [expr {$yv - 0.6}] [expr {$drop + 0.6}] [expr {$yv + 0.6}]
  stack $drop $yv 2 6
  rect metal5 [expr {$x2 - 0.6}] [expr {$yg - 0.3}] [expr {$drop + 0.35}] [expr {$yg + 0.3}]
  stack $drop $yg 2 5
  return [expr {$cy + $ch / 2.0 + $tab}]
}

proc under_plate {y margin centres ul} {
  foreach centre $centres {
    if {abs($y - $centre) < $ul / 2.0 - $margin} {return 1}
  }
  return 0
}

# Cg5 over M8, M9, Msp and M5, Cg7 over M7, then M7's gate filter above it all. The metal4
# sheet over M8's row reaches over Msp as well.
run {
  set bottom [dict replace $m8 x1 [dict get $msp x1] dt [expr {max([dict get $m8 dt], [dict get $msp dt])}]]
  set top [gate_cap Cg5 [concat [list $bottom] $left_rows(M5)] $left_rows(M5) 2 1 [dict get $m8 y1]]
  # TopMetal1 of a column reaches 0.3 um beyond its plates, and TM1.b asks for 1.64 um
  set top [gate_cap Cg7 $left_rows(M7) $left_rows(M7) 2 2 [expr {$top + 0.9}]]
  resistor_pair Rg7a vbp Rg7b vb7 east $xr [expr {max($pmos_top, $top) + 1.5}]
}

# --- trunks, port labels, output ---
run {
  dict for {net width} $trunks {
    if {![info exists reach($net)]} {fail "trunk $net connects nothing"}
    set ys [lsort -real $reach($net)]
    set ya [expr {[lindex $ys 0] - 0.3}]
    set yb [expr {[lindex $ys end] + 0.3}]
    set xt $trunk_x($net)
    rect metal3 [expr {$xt - $width / 2.0}] $ya [expr {$xt + $width / 2.0}] $yb
    set index [lsearch $ports $net]
    if {$index >= 0} {
      set ym [snap [expr {($ya + $yb) / 2.0}]]
      box values [snap $xt]um ${ym}um [snap $xt]um ${ym}um
      label $net c metal3
      port make [expr {$index + 1}]
    }
  }

  select top cell
  set bbox [box values]
  puts "tia_opamp: [format %.1f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x [format %.1f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
  drc on
  drc check
  drc catchup
  puts "tia_opamp: Magic DRC count [drc listall count total]"
  writeall force
  gds write tia_opamp.gds
  if {![file exists tia_opamp.gds]} {fail "Magic wrote no GDS"}
}
exit 0
