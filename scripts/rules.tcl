# Latch-up tie distance (LU.b) and wide-metal spacing, measured on a layout
#
# usage: tclsh scripts/rules.tcl LAYOUT
# LAYOUT is a GDSII file (.gds) or a rectangle list: one "LAYER x1 y1 x2 y2"
# a line in um, with # comments. It prints lu_b_worst_um and
# wide_space_violations, and a line for each violation.

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] gds.tcl]

namespace eval rules {
    # GDS layer/datatype of each layer the rules read
    variable gds_layers {
        1/0 Activ 14/0 pSD 7/21 nSD_block 31/0 NWell 46/21 PWell_block
        8/0 Metal1 10/0 Metal2 30/0 Metal3 50/0 Metal4 67/0 Metal5 134/0 TopMetal2
    }

    variable lu_b_limit 20.0

    # Wide-metal spacing: layer, width and parallel run that must both be
    # exceeded, and the least space beside such a line
    variable wide_rules {
        {Metal1 0.3 1.0 0.22} {Metal1 10.0 10.0 0.6}
        {Metal2 0.39 1.0 0.24} {Metal2 10.0 10.0 0.6}
        {Metal3 0.39 1.0 0.24} {Metal3 10.0 10.0 0.6}
        {Metal4 0.39 1.0 0.24} {Metal4 10.0 10.0 0.6}
        {Metal5 0.39 1.0 0.24} {Metal5 10.0 10.0 0.6}
        {TopMetal2 5.0 50.0 5.0}
    }

    # bound on the cells that the tie-distance search may open, per N+ area
    variable search_cells 200000
    variable tolerance 0.002

    # Coordinates are on a 0.1 nm grid, but their differences carry float
    # error, so a gap of exactly the rule's space must not read as less
    variable grain 1e-6
}

# Rectangle list file: a dict of layer -> {x1 y1 x2 y2} ...
proc rules::read_list {path} {
    variable gds_layers
    if {![file readable $path]} {
        error "rules: no layout file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set known [dict values $gds_layers]
    set layout {}
    foreach name $known {
        dict set layout $name {}
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} continue
        if {[catch {llength $line} count] || $count != 5} {
            error "rules: $path line $number is not LAYER x1 y1 x2 y2"
        }
        lassign $line layer x1 y1 x2 y2
        if {$layer ni $known} {
            error "rules: $path line $number names layer '$layer', which the rules don't read"
        }
        foreach value [list $x1 $y1 $x2 $y2] {
            if {![string is double -strict $value]} {
                error "rules: $path line $number: '$value' is not a number"
            }
        }
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "rules: $path line $number is an empty or inverted rectangle"
        }
        dict lappend layout $layer [list $x1 $y1 $x2 $y2]
    }
    return $layout
}

proc rules::read_layout {path} {
    variable gds_layers
    if {[string match -nocase *.gds $path]} {
        return [gds::rectangles $path $gds_layers]
    }
    return [read_list $path]
}

# Rectangle algebra

proc rules::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc rules::touches {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc rules::intersection {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}] \
        [expr {min($ax2, $bx2)}] [expr {min($ay2, $by2)}]]
}

# a less b, as up to four rectangles
proc rules::minus {a b} {
    if {![overlaps $a $b]} {
        return [list $a]
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign [intersection $a $b] ix1 iy1 ix2 iy2
    set pieces {}
    if {$iy1 > $ay1} { lappend pieces [list $ax1 $ay1 $ax2 $iy1] }
    if {$iy2 < $ay2} { lappend pieces [list $ax1 $iy2 $ax2 $ay2] }
    if {$ix1 > $ax1} { lappend pieces [list $ax1 $iy1 $ix1 $iy2] }
    if {$ix2 < $ax2} { lappend pieces [list $ix2 $iy1 $ax2 $iy2] }
    return $pieces
}

proc rules::subtract {rectangles cutters} {
    foreach cutter $cutters {
        set rectangles [concat {*}[lmap rectangle $rectangles {minus $rectangle $cutter}]]
    }
    return $rectangles
}

proc rules::intersect_all {first second} {
    set result {}
    foreach a $first {
        foreach b $second {
            if {[overlaps $a $b]} {
                lappend result [intersection $a $b]
            }
        }
    }
    return $result
}

# Joins rectangles that abut or overlap along a shared full side, so that a
# line drawn in pieces is judged by its whole width and length
proc rules::merge {rectangles} {
    while 1 {
        set before [llength $rectangles]
        foreach axis {x y} {
            set groups {}
            foreach rectangle $rectangles {
                lassign $rectangle x1 y1 x2 y2
                if {$axis eq "x"} {
                    dict lappend groups [list $y1 $y2] [list $x1 $x2]
                } else {
                    dict lappend groups [list $x1 $x2] [list $y1 $y2]
                }
            }
            set rectangles {}
            dict for {span intervals} $groups {
                lassign $span low high
                set intervals [lsort -real -index 0 $intervals]
                lassign [lindex $intervals 0] start end
                foreach interval [lrange $intervals 1 end] {
                    lassign $interval next_start next_end
                    if {$next_start <= $end} {
                        set end [expr {max($end, $next_end)}]
                        continue
                    }
                    lappend rectangles [expr {$axis eq "x" ? [list $start $low $end $high] : [list $low $start $high $end]}]
                    set start $next_start
                    set end $next_end
                }
                lappend rectangles [expr {$axis eq "x" ? [list $start $low $end $high] : [list $low $start $high $end]}]
            }
        }
        if {[llength $rectangles] == $before} {
            return $rectangles
        }
    }
}

proc rules::point_distance {x y rectangle} {
    lassign $rectangle x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0.0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0.0, $y - $y2)}]
    return [expr {hypot($dx, $dy)}]
}

proc rules::gap_distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, 0.0, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, 0.0, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

# LU.b
#
# N+ active outside the wells is Activ less pSD, the nSD block, NWell and the
# PWell block; a substrate tie is Activ under pSD outside NWell and the PWell
# block. For each N+ area the farthest point from every tie is found by
# splitting the area into cells: the largest distance over a cell to one tie
# is at a corner of the cell, so the least of those over the ties bounds the
# cell from above, and cells that can't beat the best point so far are dropped.
proc rules::lu_b {layout} {
    variable search_cells
    variable tolerance
    foreach layer {Activ pSD nSD_block NWell PWell_block} {
        if {![dict exists $layout $layer]} {
            error "rules: the layout has no $layer list"
        }
    }
    set wells [concat [dict get $layout NWell] [dict get $layout PWell_block]]
    set activ [dict get $layout Activ]
    set plus [dict get $layout pSD]
    set n_areas [merge [subtract $activ [concat $plus [dict get $layout nSD_block] $wells]]]
    set ties [merge [subtract [intersect_all $activ $plus] $wells]]
    if {[llength $n_areas] == 0} {
        error "rules: the layout has no N+ active area outside a well, so LU.b has nothing to judge"
    }
    if {[llength $ties] == 0} {
        error "rules: the layout has no substrate tie"
    }

    set worst -1.0
    set worst_point {}
    foreach area $n_areas {
        lassign $area x1 y1 x2 y2

        # ties that can be the nearest to some point of this area
        set reach [tcl::mathfunc::min {*}[lmap tie $ties {
            tcl::mathfunc::max {*}[lmap {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {point_distance $x $y $tie}]
        }]]
        set near [lmap tie $ties {
            if {[gap_distance $area $tie] > $reach} continue
            set tie
        }]

        set best -1.0
        set best_point {}
        set cells [list $area]
        set opened 0
        while {[llength $cells]} {
            set cell [lindex $cells end]
            set cells [lrange $cells 0 end-1]
            if {[incr opened] > $search_cells} {
                error "rules: the LU.b search opened more than $search_cells cells in the N+ area $area without a result"
            }
            lassign $cell cx1 cy1 cx2 cy2
            set corners [list $cx1 $cy1 $cx1 $cy2 $cx2 $cy1 $cx2 $cy2]
            set upper 1e30
            foreach tie $near {
                set far [tcl::mathfunc::max {*}[lmap {x y} $corners {point_distance $x $y $tie}]]
                set upper [expr {min($upper, $far)}]
            }
            foreach {x y} $corners {
                set nearest [tcl::mathfunc::min {*}[lmap tie $near {point_distance $x $y $tie}]]
                if {$nearest > $best} {
                    set best $nearest
                    set best_point [list $x $y]
                }
            }
            if {$upper > $best + $tolerance} {
                set mx [expr {($cx1 + $cx2) / 2.0}]
                set my [expr {($cy1 + $cy2) / 2.0}]
                if {$cx2 - $cx1 >= $cy2 - $cy1} {
                    lappend cells [list $cx1 $cy1 $mx $cy2] [list $mx $cy1 $cx2 $cy2]
                } else {
                    lappend cells [list $cx1 $cy1 $cx2 $my] [list $cx1 $my $cx2 $cy2]
                }
            }
        }
        if {$best > $worst} {
            set worst $best
            set worst_point $best_point
        }
    }
    return [dict create worst $worst point $worst_point areas [llength $n_areas] ties [llength $ties]]
}

# Union of rectangles as strips along one axis
#
# For axis x the result is horizontal strips {y1 y2 {x1 x2 x1 x2 ...}}, each
# with the merged x intervals that the union covers between y1 and y2; for
# axis y the roles of x and y swap.
proc rules::strips {rectangles axis} {
    set cuts {}
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$axis eq "x"} {
            lappend cuts $y1 $y2
        } else {
            lappend cuts $x1 $x2
        }
    }
    set cuts [lsort -real -unique $cuts]
    set index {}
    set position 0
    foreach cut $cuts {
        dict set index $cut $position
        incr position
    }

    # intervals that each strip holds, before merging
    set pieces [lrepeat [llength $cuts] {}]
    foreach rectangle $rectangles {
        lassign $rectangle x1 y1 x2 y2
        if {$axis eq "x"} {
            set interval [list $x1 $x2]
            set first [dict get $index $y1]
            set last [dict get $index $y2]
        } else {
            set interval [list $y1 $y2]
            set first [dict get $index $x1]
            set last [dict get $index $x2]
        }
        for {set strip $first} {$strip < $last} {incr strip} {
            lset pieces $strip [linsert [lindex $pieces $strip] end $interval]
        }
    }

    set result {}
    for {set strip 0} {$strip < [llength $cuts] - 1} {incr strip} {
        set intervals [lsort -real -index 0 [lindex $pieces $strip]]
        if {[llength $intervals] == 0} continue
        set merged {}
        lassign [lindex $intervals 0] start end
        foreach interval [lrange $intervals 1 end] {
            lassign $interval next_start next_end
            if {$next_start <= $end} {
                set end [expr {max($end, $next_end)}]
            } else {
                lappend merged $start $end
                set start $next_start
                set end $next_end
            }
        }
        lappend merged $start $end
        lappend result [list [lindex $cuts $strip] [lindex $cuts $strip+1] $merged]
    }
    return $result
}

# Strips shrunk by half along their own axis, as rectangles; an interval
# no longer than twice half is dropped
proc rules::shrink_strips {strips axis half} {
    variable grain
    set result {}
    foreach strip $strips {
        lassign $strip low high intervals
        foreach {start end} $intervals {
            set start [expr {$start + $half}]
            set end [expr {$end - $half}]
            if {$end - $start <= $grain} continue
            lappend result [expr {$axis eq "x" ? [list $start $low $end $high] : [list $low $start $high $end]}]
        }
    }
    return $result
}

# Parts of a layer wider than width in both directions: the union eroded by
# a square of that side (a horizontal, then a vertical erosion) and grown
# back, as the kit's deck finds them by sizing down and up
proc rules::wide_parts {rectangles width} {
    set half [expr {$width / 2.0}]
    set eroded [shrink_strips [strips $rectangles x] x $half]
    if {[llength $eroded] == 0} {
        return {}
    }
    set eroded [shrink_strips [strips $eroded y] y $half]
    return [merge [lmap rectangle $eroded {
        lassign $rectangle x1 y1 x2 y2
        list [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }]]
}

# Wide-metal spacing
#
# The wide parts of a layer are compared with every piece of the layer (its
# union as merged strips) that they don't touch: where the two face each
# other over a parallel run longer than the rule's, the gap must be at least
# the rule's space.
proc rules::wide_space {layout {report {}}} {
    variable wide_rules
    variable grain
    set violations {}
    set lines {}
    set seen {}
    foreach rule $wide_rules {
        lassign $rule layer width run space
        if {![dict exists $layout $layer]} {
            error "rules: the layout has no $layer list"
        }
        if {![dict exists $lines $layer]} {
            dict set lines $layer [merge [shrink_strips [strips [dict get $layout $layer] x] x 0.0]]
        }
        set all [dict get $lines $layer]
        set wide [wide_parts [dict get $layout $layer] $width]
        foreach a $wide {
            lassign $a ax1 ay1 ax2 ay2
            foreach b $all {
                if {[touches $a $b]} continue
                lassign $b bx1 by1 bx2 by2
                set x_gap [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
                set y_gap [expr {max($by1 - $ay2, $ay1 - $by2)}]
                if {$x_gap > 0 && $y_gap < 0} {
                    set gap $x_gap
                    set overlap [expr {min($ay2, $by2) - max($ay1, $by1)}]
                } elseif {$y_gap > 0 && $x_gap < 0} {
                    set gap $y_gap
                    set overlap [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
                } else {
                    continue
                }
                set pair [list $rule $a $b]
                if {$overlap > $run + $grain && $gap < $space - $grain && ![dict exists $seen $pair]} {
                    dict set seen $pair 1
                    lappend violations [list $layer $width $space $gap $overlap $a $b]
                }
            }
        }
        if {$report ne ""} {
            {*}$report "wide spacing: [llength $wide] parts of $layer wider than $width um, $space um over runs above $run um"
        }
    }
    return $violations
}

proc rules::main {argv} {
    variable lu_b_limit
    if {[llength $argv] != 1} {
        error "usage: tclsh scripts/rules.tcl LAYOUT"
    }
    set layout [read_layout [lindex $argv 0]]

    set tie [lu_b $layout]
    puts "LU.b: [dict get $tie areas] N+ areas outside the wells, [dict get $tie ties] substrate ties"
    puts "LU.b: the farthest N+ point is at ([join [dict get $tie point] {, }]) um"
    puts [format "lu_b_worst_um = %.3f" [dict get $tie worst]]

    set violations [wide_space $layout puts]
    foreach violation $violations {
        lassign $violation layer width space gap overlap a b
        puts [format "wide spacing: %s line wider than %g um at {%s}, %.3f um from {%s} over %.3f um, less than %g um" \
            $layer $width $a $gap $b $overlap $space]
    }
    puts "wide_space_violations = [llength $violations]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
