# Figures of the control logic's flow, read from its logs and reports

package require Tcl 8.6

namespace eval flow {}

proc flow::read_text {path} {
    if {![file readable $path]} {
        error "flow: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Last value of a counted message in a log, such as DRT-0199's violations
proc flow::last_count {path pattern what} {
    set found [regexp -all -inline -line $pattern [read_text $path]]
    if {[llength $found] == 0} {
        error "flow: $path holds no $what"
    }
    return [lindex $found end]
}

# Routing DRC: the detailed router's last count, which its report must agree with
proc flow::drc_violations {route_log drc_report} {
    set count [last_count $route_log {DRT-0199\]\s+Number of violations = (\d+)\.} "count of routing violations"]
    set listed [regexp -all -line {^\s*violation type:} [read_text $drc_report]]
    if {$listed != $count} {
        error "flow: $drc_report lists $listed violations, the router counted $count"
    }
    return $count
}

# Antenna: nets and pins of the last check after detailed routing
proc flow::antenna_violations {route_log} {
    set nets [last_count $route_log {ANT-0002\] Found (\d+) net violations\.} "antenna net count"]
    set pins [last_count $route_log {ANT-0001\] Found (\d+) pin violations\.} "antenna pin count"]
    if {($nets == 0) != ($pins == 0)} {
        error "flow: $route_log counts $nets antenna nets but $pins pins"
    }
    return $nets
}

# Slack lines of flow_sta.tcl: "slack CORNER CUT max|min VALUE"
#
# CUT names the ready gate kept in place while the others are cut. Every corner
# needs a max and a min slack for each of them. Returns a dict from corner to
# its worst slack in ns.
proc flow::worst_slacks {path corners cuts} {
    set found [dict create]
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^slack (\w+) (\w+) (max|min) (\S+)$} $line -> corner cut delay value]} {
            error "flow: $path line $number is not a slack line: $line"
        }
        if {$corner ni $corners || $cut ni $cuts} {
            error "flow: $path line $number names an unknown corner or cut: $line"
        }
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "flow: $path line $number has no constrained slack: $line"
        }
        if {[dict exists $found $corner,$cut,$delay]} {
            error "flow: $path line $number repeats $corner $cut $delay"
        }
        dict set found $corner,$cut,$delay $value
    }
    set worst [dict create]
    foreach corner $corners {
        foreach cut $cuts {
            foreach delay {max min} {
                if {![dict exists $found $corner,$cut,$delay]} {
                    error "flow: $path has no $delay slack at $corner with $cut kept"
                }
                set value [dict get $found $corner,$cut,$delay]
                if {![dict exists $worst $corner] || $value < [dict get $worst $corner]} {
                    dict set worst $corner $value
                }
            }
        }
    }
    return $worst
}
