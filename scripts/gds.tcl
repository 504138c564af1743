# GDSII stream reader: flattened Manhattan rectangles of chosen layers

package require Tcl 8.6

namespace eval gds {
    namespace export rectangles

    # record types that the reader acts on
    variable record_names {
        0x00 HEADER 0x01 BGNLIB 0x02 LIBNAME 0x03 UNITS 0x04 ENDLIB 0x05 BGNSTR
        0x06 STRNAME 0x07 ENDSTR 0x08 BOUNDARY 0x09 PATH 0x0A SREF 0x0B AREF
        0x0C TEXT 0x0D LAYER 0x0E DATATYPE 0x0F WIDTH 0x10 XY 0x11 ENDEL
        0x12 SNAME 0x13 COLROW 0x16 TEXTTYPE 0x19 STRING 0x1A STRANS 0x1B MAG
        0x1C ANGLE 0x2D BOX 0x2E BOXTYPE 0x15 NODE 0x2A NODETYPE
    }
}

# GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc gds::real8 {bytes} {
    binary scan $bytes cu1cu7 head mantissa_bytes
    set sign [expr {$head & 0x80 ? -1 : 1}]
    set exponent [expr {($head & 0x7f) - 64}]
    set mantissa 0
    foreach byte $mantissa_bytes {
        set mantissa [expr {$mantissa * 256 + $byte}]
    }
    return [expr {$sign * double($mantissa) / 2.0**56 * 16.0**$exponent}]
}

# Records of a stream as a list of {type payload}
proc gds::records {path} {
    variable record_names
    if {![file readable $path]} {
        error "gds: no layout file $path"
    }
    set channel [open $path rb]
    set data [read $channel]
    close $channel

    set records {}
    set offset 0
    set size [string length $data]
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            error "gds: $path ends inside a record header at byte $offset"
        }
        binary scan $data @${offset}Sucu length type
        if {$length < 4 || $offset + $length > $size} {
            error "gds: $path has a record of length $length at byte $offset, which does not fit"
        }
        set key [format 0x%02X $type]
        set name [expr {[dict exists $record_names $key] ? [dict get $record_names $key] : $key}]
        lappend records [list $name [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]]
        incr offset $length
        if {$name eq "ENDLIB"} break
    }
    if {[lindex $records end 0] ne "ENDLIB"} {
        error "gds: $path has no ENDLIB record, so the stream is cut short"
    }
    return $records
}

proc gds::integers {payload width} {
    set format [expr {$width == 2 ? "S*" : "I*"}]
    binary scan $payload $format values
    return $values
}

proc gds::text {payload} {
    return [string trimright $payload \0]
}

# Structures of a stream: a dict of name -> list of elements, each a dict
proc gds::parse {path} {
    set structures {}
    set units {}
    set structure ""
    set element {}
    foreach record [records $path] {
        lassign $record name payload
        switch -- $name {
            UNITS {
                set units [list [real8 [string range $payload 0 7]] [real8 [string range $payload 8 15]]]
            }
            BGNSTR { set structure "" }
            STRNAME {
                set structure [text $payload]
                dict set structures $structure {}
            }
            ENDSTR { set structure "" }
            BOUNDARY - PATH - SREF - AREF - TEXT - BOX - NODE {
                set element [dict create kind $name strans 0 mag 1.0 angle 0.0]
            }
            LAYER { dict set element layer [integers $payload 2] }
            DATATYPE - TEXTTYPE - BOXTYPE - NODETYPE { dict set element datatype [integers $payload 2] }
            WIDTH { dict set element width [integers $payload 4] }
            XY { dict set element xy [integers $payload 4] }
            SNAME { dict set element sname [text $payload] }
            COLROW { dict set element colrow [integers $payload 2] }
            STRANS { dict set element strans [lindex [integers $payload 2] 0] }
            MAG { dict set element mag [real8 $payload] }
            ANGLE { dict set element angle [real8 $payload] }
            ENDEL {
                if {$structure eq ""} {
                    error "gds: $path has an element outside a structure"
                }
                dict lappend structures $structure $element
                set element {}
            }
        }
    }
    if {[llength $units] != 2} {
        error "gds: $path has no UNITS record"
    }
    return [dict create structures $structures units $units]
}

# The one structure that no other references
proc gds::top_structure {structures} {
    set used {}
    dict for {name elements} $structures {
        foreach element $elements {
            if {[dict exists $element sname]} {
                dict set used [dict get $element sname] 1
            }
        }
    }
    set tops [lmap name [dict keys $structures] {
        if {[dict exists $used $name]} continue
        set name
    }]
    if {[llength $tops] != 1} {
        error "gds: the layout has [llength $tops] top structures ([join $tops {, }]), not one"
    }
    return [lindex $tops 0]
}

# Transform {a b c d e f}: x' = a x + b y + e, y' = c x + d y + f
proc gds::compose {outer inner} {
    lassign $outer a b c d e f
    lassign $inner p q r s t u
    return [list [expr {$a*$p + $b*$r}] [expr {$a*$q + $b*$s}] \
        [expr {$c*$p + $d*$r}] [expr {$c*$q + $d*$s}] \
        [expr {$a*$t + $b*$u + $e}] [expr {$c*$t + $d*$u + $f}]]
}

proc gds::placement {element x y} {
    set reflect [expr {[dict get $element strans] & 0x8000 ? -1 : 1}]
    set mag [dict get $element mag]
    set angle [dict get $element angle]
    set quarter [expr {round($angle / 90.0)}]
    if {abs($angle - 90.0 * $quarter) > 1e-9} {
        error "gds: a reference to [dict get $element sname] is rotated by $angle degrees, not a multiple of 90"
    }
    set cos [lindex {1 0 -1 0} [expr {$quarter % 4}]]
    set sin [lindex {0 1 0 -1} [expr {$quarter % 4}]]
    # reflect about x, then magnify, then rotate
    return [list [expr {$mag*$cos}] [expr {-$mag*$sin*$reflect}] \
        [expr {$mag*$sin}] [expr {$mag*$cos*$reflect}] $x $y]
}

# Manhattan polygon to rectangles {x1 y1 x2 y2}, by horizontal slabs
proc gds::polygon_rectangles {points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "gds: a polygon of $count points"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set x1 [lindex $points [expr {2*$i}]]
        set y1 [lindex $points [expr {2*$i + 1}]]
        set j [expr {($i + 1) % $count}]
        set x2 [lindex $points [expr {2*$j}]]
        set y2 [lindex $points [expr {2*$j + 1}]]
        if {$x1 != $x2 && $y1 != $y2} {
            error "gds: a polygon edge from ($x1, $y1) to ($x2, $y2) is not Manhattan"
        }
        if {$x1 == $x2 && $y1 != $y2} {
            lappend edges [list $x1 [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]]
        }
        lappend ys $y1
    }
    set ys [lsort -real -unique $ys]
    set rectangles {}
    foreach low [lrange $ys 0 end-1] high [lrange $ys 1 end] {
        set middle [expr {($low + $high) / 2.0}]
        set xs [lsort -real [lmap edge $edges {
            lassign $edge x bottom top
            if {$bottom < $middle && $middle < $top} { set x } else continue
        }]]
        if {[llength $xs] % 2} {
            error "gds: a polygon crosses itself near y = $middle"
        }
        foreach {left right} $xs {
            if {$right > $left} {
                lappend rectangles [list $left $low $right $high]
            }
        }
    }
    return $rectangles
}

proc gds::transform_rectangle {transform rectangle} {
    lassign $transform a b c d e f
    lassign $rectangle x1 y1 x2 y2
    set xa [expr {$a*$x1 + $b*$y1 + $e}]
    set ya [expr {$c*$x1 + $d*$y1 + $f}]
    set xb [expr {$a*$x2 + $b*$y2 + $e}]
    set yb [expr {$c*$x2 + $d*$y2 + $f}]
    # to 0.1 nm, so that abutting shapes compare equal after the scaling
    return [lmap value [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] \
        [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]] {expr {round($value * 1e4) / 1e4}}]
}

# Flattened rectangles of the wanted layers, in um
#
# wanted is a dict of "layer/datatype" -> name. The result is a dict of name ->
# list of {x1 y1 x2 y2}. A path or a non-Manhattan shape on a wanted layer is an
# error, because the rules below can't judge it.
proc gds::rectangles {path wanted} {
    set stream [parse $path]
    set structures [dict get $stream structures]
    set metres_per_unit [lindex [dict get $stream units] 1]
    set scale [expr {$metres_per_unit / 1e-6}]
    set top [top_structure $structures]

    set result {}
    foreach name [dict values $wanted] {
        dict set result $name {}
    }
    set stack [list [list $top [list $scale 0 0 $scale 0 0] 0]]
    while {[llength $stack]} {
        set item [lindex $stack end]
        set stack [lrange $stack 0 end-1]
        lassign $item structure transform depth
        if {$depth > 64} {
            error "gds: references nest deeper than 64 levels under $structure"
        }
        if {![dict exists $structures $structure]} {
            error "gds: a reference to structure $structure, which the stream does not hold"
        }
        foreach element [dict get $structures $structure] {
            set kind [dict get $element kind]
            switch -- $kind {
                BOUNDARY - BOX - PATH {
                    set key "[dict get $element layer]/[dict get $element datatype]"
                    if {![dict exists $wanted $key]} continue
                    if {$kind eq "PATH"} {
                        error "gds: a path on layer $key in $structure; only boundaries can be judged"
                    }
                    set points [lrange [dict get $element xy] 0 end-2]
                    foreach rectangle [polygon_rectangles $points] {
                        dict lappend result [dict get $wanted $key] [transform_rectangle $transform $rectangle]
                    }
                }
                SREF {
                    lassign [dict get $element xy] x y
                    lappend stack [list [dict get $element sname] \
                        [compose $transform [placement $element $x $y]] [expr {$depth + 1}]]
                }
                AREF {
                    lassign [dict get $element colrow] columns rows
                    lassign [dict get $element xy] x0 y0 xc yc xr yr
                    for {set column 0} {$column < $columns} {incr column} {
                        for {set row 0} {$row < $rows} {incr row} {
                            set x [expr {$x0 + ($xc - $x0) * $column / double($columns) + ($xr - $x0) * $row / double($rows)}]
                            set y [expr {$y0 + ($yc - $y0) * $column / double($columns) + ($yr - $y0) * $row / double($rows)}]
                            lappend stack [list [dict get $element sname] \
                                [compose $transform [placement $element $x $y]] [expr {$depth + 1}]]
                        }
                    }
                }
            }
        }
    }
    return $result
}
