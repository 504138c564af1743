# Checks of the range control's edge log, output levels and power-up states

package require Tcl 8.6

namespace eval logic {
    variable nets {range_select slow_drive sel_a sel_a_n sel_b sel_b_n sel_a_late sel_b_late}
    variable outputs {sel_a sel_a_n sel_b sel_b_n}
}

proc logic::read_lines {path what} {
    if {![file readable $path]} {
        error "logic: no $what file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
}

# Edge log
#
# One line per value change, "TIME_PS NET VALUE", in time order. Returns a dict
# from net name to its list of {time value} pairs.
proc logic::read_edges {path} {
    variable nets
    set history [dict create]
    foreach net $nets {
        dict set history $net {}
    }
    set last 0
    set number 0
    foreach line [read_lines $path "edge log"] {
        incr number
        if {![regexp {^(\d+) (\w+) ([01xz])$} $line -> time net value]} {
            error "logic: $path line $number is not 'TIME NET VALUE': $line"
        }
        if {$net ni $nets} {
            error "logic: $path line $number names an unknown net $net"
        }
        if {$time < $last} {
            error "logic: $path line $number goes back in time"
        }
        set last $time
        dict lappend history $net [list $time $value]
    }
    foreach net {range_select sel_a sel_a_n sel_b sel_b_n sel_a_late sel_b_late} {
        if {[llength [dict get $history $net]] == 0} {
            error "logic: $path holds no value of $net"
        }
    }
    return $history
}

# Output levels, one line "SEGMENT VOLTS" for each stretch between range changes
proc logic::read_levels {path} {
    set levels {}
    set number 0
    foreach line [read_lines $path "level"] {
        if {![regexp {^(\d+) (\S+)$} $line -> segment volts]
                || ![string is double -strict $volts] || $segment != $number} {
            error "logic: $path line [expr {$number + 1}] is not 'SEGMENT VOLTS' in order: $line"
        }
        lappend levels $volts
        incr number
    }
    return $levels
}

# Value of a net just before a time, or at the end with time ""
proc logic::value_before {history net time} {
    set value x
    foreach pair [dict get $history $net] {
        lassign $pair at level
        if {$time ne "" && $at >= $time} break
        set value $level
    }
    return $value
}

# Changes of a net within [start, stop), as {time value} pairs
proc logic::edges_within {history net start stop} {
    set previous [value_before $history $net $start]
    set found {}
    foreach pair [dict get $history $net] {
        lassign $pair at level
        if {$at < $start || ($stop ne "" && $at >= $stop)} continue
        if {$level ne $previous} {
            lappend found $pair
        }
        set previous $level
    }
    return $found
}

proc logic::first_edge {edges value} {
    foreach pair $edges {
        if {[lindex $pair 1] eq $value} {
            return [lindex $pair 0]
        }
    }
    return ""
}

# Range changes: {time range} pairs after the starting value of range_select
proc logic::range_changes {history} {
    set pairs [dict get $history range_select]
    set start [lindex $pairs 0 1]
    if {$start ni {0 1}} {
        error "logic: range_select starts at '$start', not at 0 or 1"
    }
    set changes {}
    set previous $start
    foreach pair [lrange $pairs 1 end] {
        lassign $pair at level
        if {$level ni {0 1}} {
            error "logic: range_select is '$level' at $at ps"
        }
        if {$level ne $previous} {
            lappend changes [list $at $level]
        }
        set previous $level
    }
    return [list $start $changes]
}

# Judge the log and the levels
#
# settings holds vcm, za, zb (Ohm), current (A) and tolerance (V). Returns a
# dict with checks, failures and a list of messages, one for each failure.
proc logic::judge {history levels settings} {
    lassign [range_changes $history] start changes
    if {[llength $levels] != [llength $changes] + 1} {
        error "logic: [llength $levels] output levels for [llength $changes] range changes"
    }
    set result [dict create checks 0 failures 0 messages {}]

    set segments [list [list 0 $start]]
    lappend segments {*}$changes
    set count [llength $segments]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $segments $k] at range
        set stop [lindex $segments [expr {$k + 1}] 0]
        set label [expr {$k == 0 ? "start" : "change $k"}]
        set new [expr {$range ? "b" : "a"}]
        set old [expr {$range ? "a" : "b"}]

        if {$k > 0} {
            set new_edges [edges_within $history sel_$new $at $stop]
            set new_n_edges [edges_within $history sel_${new}_n $at $stop]
            set old_edges [edges_within $history sel_$old $at $stop]
            set old_n_edges [edges_within $history sel_${old}_n $at $stop]
            set late_edges [edges_within $history sel_${new}_late $at $stop]

            set on [first_edge $new_edges 1]
            set on_n [first_edge $new_n_edges 0]
            set off [first_edge $old_edges 0]
            set off_n [first_edge $old_n_edges 1]
            set read [first_edge $late_edges 1]

            record result [expr {$on ne "" && $on_n ne "" && $off ne "" && $off_n ne ""
                    && max($on, $on_n) < min($off, $off_n)}] \
                "$label: range [string toupper $new] did not turn on before range [string toupper $old] began to turn off"
            record result [expr {$on ne "" && $read ne "" && $read > $on}] \
                "$label: sel_${new}_late rose before sel_$new, so it is not read back from the driven net"
            record result [expr {$read ne "" && $off ne "" && $off_n ne "" && min($off, $off_n) > $read}] \
                "$label: range [string toupper $old] began to turn off before sel_$new was read back high"
            record result [expr {[llength $new_edges] == 1 && [llength $new_n_edges] == 1
                    && [llength $old_edges] == 1 && [llength $old_n_edges] == 1}] \
                "$label: an enable switched more than once or not at all"
        }

        set state [lmap net {sel_a sel_a_n sel_b sel_b_n} {value_before $history $net $stop}]
        set expected [expr {$range ? {0 1 1 0} : {1 0 0 1}}]
        record result [expr {$state eq $expected}] \
            "$label: enables at rest are $state (sel_a sel_a_n sel_b sel_b_n), not $expected"

        set z [dict get $settings [expr {$range ? "zb" : "za"}]]
        set target [expr {[dict get $settings vcm] + $z * [dict get $settings current]}]
        set level [lindex $levels $k]
        record result [expr {abs($level - $target) <= [dict get $settings tolerance]}] \
            [format "%s: output at rest is %.4f V, range %s gives %.4f V" $label $level \
                [string toupper $new] $target]
    }
    return $result
}

proc logic::record {resultName passed message} {
    upvar 1 $resultName result
    dict incr result checks
    if {!$passed} {
        dict incr result failures
        dict lappend result messages $message
    }
}

# Power-up states, one line "RANGE NET VALUE" for each output of each instance
proc logic::count_unknown {path ranges} {
    variable outputs
    set seen [dict create]
    set unknown 0
    set number 0
    foreach line [read_lines $path "power-up"] {
        incr number
        if {![regexp {^([01]) (\w+) ([01xz])$} $line -> range net value] || $net ni $outputs} {
            error "logic: $path line $number is not 'RANGE OUTPUT VALUE': $line"
        }
        if {[dict exists $seen $range,$net]} {
            error "logic: $path line $number repeats $net at range $range"
        }
        dict set seen $range,$net $value
        if {$value in {x z}} {
            incr unknown
        }
    }
    foreach range $ranges {
        foreach net $outputs {
            if {![dict exists $seen $range,$net]} {
                error "logic: $path has no state of $net with range_select at $range"
            }
        }
    }
    return $unknown
}
