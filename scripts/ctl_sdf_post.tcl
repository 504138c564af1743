# Rounding and loop-arc fill of OpenSTA's SDF for the logic bench

package require Tcl 8.6

namespace eval sdf {
    # Delays are rounded to this step (ns)
    variable step 0.01
}

proc sdf::read_text {path} {
    if {![file readable $path]} {
        error "sdf: no SDF file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Larger end of a "MIN::MAX" or "MIN:TYP:MAX" triple
proc sdf::largest {triple where} {
    set values [lsearch -all -inline -not -exact [split $triple :] ""]
    if {[llength $values] == 0} {
        error "sdf: $where has an empty delay"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value < 0} {
            error "sdf: $where has a delay '$value'"
        }
    }
    return [tcl::mathfunc::max {*}$values]
}

# Cells of write_sdf's output
#
# Returns a list of {celltype instance arcs}, each arc {from to rise fall}
# with the larger of the early and late values. An arc that OpenSTA broke to
# cut a loop is written as one zero delay and comes back with rise and fall "".
# Interconnect delays must be zero, since the synthesised netlist has no wires.
proc sdf::read_raw {path} {
    set cells {}
    set celltype ""
    set instance ""
    set arcs {}
    set timescale ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        set where "$path line $number"
        if {$line eq "" || $line in {"(DELAYFILE" "(CELL" "(DELAY" "(ABSOLUTE" ")"}} continue
        if {[regexp {^\((SDFVERSION|DESIGN|DATE|VENDOR|PROGRAM|VERSION|DIVIDER|VOLTAGE|PROCESS|TEMPERATURE) [^()]*\)$} $line]} continue
        if {[regexp {^\(TIMESCALE (\S+)\)$} $line -> timescale]} continue
        if {[regexp {^\(CELLTYPE "(\w+)"\)$} $line -> type]} {
            if {$celltype ne "" && $instance ne ""} {
                lappend cells [list $celltype $instance $arcs]
            }
            set celltype $type
            set instance ""
            set arcs {}
            continue
        }
        if {[regexp {^\(INSTANCE ?(\S*)\)$} $line -> instance]} continue
        if {[regexp {^\(INTERCONNECT \S+ \S+ \(([^()]*)\)( \(([^()]*)\))?\)$} $line -> first - second]} {
            if {[largest $first $where] != 0 || ($second ne "" && [largest $second $where] != 0)} {
                error "sdf: $where has a wire delay, which the synthesised netlist cannot have: $line"
            }
            continue
        }
        if {[regexp {^\(IOPATH (\w+) (\w+) \(([^()]*)\) \(([^()]*)\)\)$} $line -> from to rise fall]} {
            if {$instance eq ""} {
                error "sdf: $where has an arc outside a cell instance"
            }
            lappend arcs [list $from $to [largest $rise $where] [largest $fall $where]]
            continue
        }
        if {[regexp {^\(IOPATH (\w+) (\w+) \(([^()]*)\)\)$} $line -> from to only]} {
            if {$instance eq "" || [largest $only $where] != 0} {
                error "sdf: $where has a single delay that is no broken loop arc: $line"
            }
            lappend arcs [list $from $to "" ""]
            continue
        }
        error "sdf: $where is not an SDF line that write_sdf gives: $line"
    }
    if {$celltype ne "" && $instance ne ""} {
        lappend cells [list $celltype $instance $arcs]
    }
    if {$timescale ne "1ns"} {
        error "sdf: $path has timescale '$timescale', not 1ns"
    }
    if {[llength $cells] == 0} {
        error "sdf: $path holds no cell delays"
    }
    return $cells
}

proc sdf::rounded {value} {
    variable step
    return [format %.2f [expr {round($value / $step) * $step}]]
}

# Broken loop arcs take the slowest rise and the slowest fall of the other
# arcs of their own instance; then every delay is rounded
proc sdf::filled {cells} {
    set result {}
    foreach cell $cells {
        lassign $cell celltype instance arcs
        set timed [lsearch -all -inline -not -exact -index 2 $arcs ""]
        if {[llength $timed] == 0} {
            error "sdf: $instance has no timed arc to fill its broken ones from"
        }
        set slowest_rise [tcl::mathfunc::max {*}[lmap arc $timed {lindex $arc 2}]]
        set slowest_fall [tcl::mathfunc::max {*}[lmap arc $timed {lindex $arc 3}]]
        set arcs [lmap arc $arcs {
            lassign $arc from to rise fall
            if {$rise eq ""} {
                set rise $slowest_rise
                set fall $slowest_fall
            }
            list $from $to [rounded $rise] [rounded $fall]
        }]
        lappend result [list $celltype $instance $arcs]
    }
    return [lsort -index 1 $result]
}

# SDF in the bench's layout, one cell to two lines
proc sdf::format_cells {cells design origin} {
    set lines [list "// $origin" "(DELAYFILE" "  (SDFVERSION \"3.0\")" "  (DESIGN \"$design\")" \
        "  (DIVIDER .)" "  (TIMESCALE 1ns)"]
    foreach cell $cells {
        lassign $cell celltype instance arcs
        lappend lines "  (CELL (CELLTYPE \"$celltype\") (INSTANCE $instance)"
        set paths [lmap arc $arcs {
            lassign $arc from to rise fall
            format "(IOPATH %s %s (%s) (%s))" $from $to $rise $fall
        }]
        lappend lines "    (DELAY (ABSOLUTE [join $paths { }])))"
    }
    lappend lines ")"
    return "[join $lines \n]\n"
}

proc sdf::compact {raw output design origin} {
    set text [format_cells [filled [read_raw $raw]] $design $origin]
    set channel [open $output w]
    puts -nonewline $channel $text
    close $channel
}
