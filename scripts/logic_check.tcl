# Checks of the control logic's edge log, output levels and power-up states

package require Tcl 8.6

namespace eval logic {
    variable inputs {range1 range0 en ready dark5 dark4 dark3 dark2 dark1 dark0}
    variable enables {sel_a sel_a_n sel_b sel_b_n sel_c sel_c_n}
    variable bits {d5 d4 d3 d2 d1 d0 d5_n d4_n d3_n d2_n d1_n d0_n}
    variable outputs [list {*}$enables {*}$bits pd pd_n shunt shunt_n]
    variable late {sel_a_late sel_b_late sel_c_late}
    variable nets [list {*}$inputs slow_drive {*}$outputs {*}$late]
    variable ranges {a b c}

    # Input edges closer than this belong to one change, and the outputs must
    # be quiet from this long after a change's last input edge (ps)
    variable window 20000

    # shunt must rise this soon after en or ready falls, the flow's bound from
    # an input to an output (ps)
    variable shunt_delay 2000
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
    foreach net $nets {
        if {$net ne "slow_drive" && [llength [dict get $history $net]] == 0} {
            error "logic: $path holds no value of $net"
        }
    }
    return $history
}

# Output levels, one line "SEGMENT VOLTS" for each stretch between changes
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

# Inputs just before a time, as a dict; every one must be 0 or 1
proc logic::inputs_before {history time} {
    variable inputs
    set state [dict create]
    foreach net $inputs {
        set value [value_before $history $net $time]
        if {$value ni {0 1}} {
            error "logic: input $net is '$value' before [expr {$time eq "" ? "the end" : "$time ps"}]"
        }
        dict set state $net $value
    }
    return $state
}

# Range asked for by a set of inputs: a, b, c, or off while en is low
proc logic::asked {state} {
    if {![dict get $state en]} {
        return off
    }
    if {[dict get $state range1]} {
        return c
    }
    return [expr {[dict get $state range0] ? "b" : "a"}]
}

proc logic::code {state} {
    set code 0
    foreach bit {5 4 3 2 1 0} {
        set code [expr {2 * $code + [dict get $state dark$bit]}]
    }
    return $code
}

# Changes: lists of {start last} input edge times, an edge more than window
# after a change's first edge starting the next one
proc logic::changes {history} {
    variable inputs
    set times {}
    foreach net $inputs {
        lappend times {*}[lmap pair [edges_within $history $net 2 ""] {lindex $pair 0}]
    }
    set changes {}
    foreach time [lsort -integer -unique $times] {
        if {[llength $changes] > 0 && $time - [lindex $changes end 0] <= $::logic::window} {
            lset changes end 1 $time
        } else {
            lappend changes [list $time $time]
        }
    }
    return $changes
}

# Ranges asked for in turn during a change, one after each of its input edges
proc logic::asked_during {history start last} {
    variable inputs
    set times {}
    foreach net $inputs {
        foreach pair [edges_within $history $net $start [expr {$last + 1}]] {
            lappend times [lindex $pair 0]
        }
    }
    return [lmap time [lsort -integer -unique $times] {asked [inputs_before $history [expr {$time + 1}]]}]
}

# True when some range's gate has both devices on at every moment of [start, stop)
proc logic::loop_closed {history start stop} {
    variable enables
    set state [dict create]
    set times {}
    foreach net $enables {
        dict set state $net [value_before $history $net $start]
        foreach pair [edges_within $history $net $start $stop] {
            lappend times [lindex $pair 0]
        }
    }
    set times [lsort -integer -unique $times]
    foreach time [list $start {*}$times] {
        foreach net $enables {
            dict set state $net [value_before $history $net [expr {$time + 1}]]
        }
        set closed 0
        foreach range {a b c} {
            if {[dict get $state sel_$range] eq "1" && [dict get $state sel_${range}_n] eq "0"} {
                set closed 1
            }
        }
        if {!$closed} {
            return 0
        }
    }
    return 1
}

# shunt and shunt_n through a change. They must stay put unless en AND ready
# changes, may turn the shunt off only once en and ready are both high, and
# must turn it on within shunt_delay of the first fall of either. Returns a
# failure message, or "" when they pass.
proc logic::shunt_change {history start stop awake_before awake_after} {
    variable shunt_delay
    set shunt_edges [edges_within $history shunt $start $stop]
    set shunt_n_edges [edges_within $history shunt_n $start $stop]
    if {$awake_before == $awake_after} {
        if {[llength $shunt_edges] + [llength $shunt_n_edges] > 0} {
            return "shunt or shunt_n switched while en and ready [expr {$awake_after ? "stayed high" : "were not both high"}]"
        }
        return ""
    }

    set held [expr {!$awake_after}]
    if {[llength $shunt_edges] != 1 || [lindex $shunt_edges 0 1] ne $held
            || [llength $shunt_n_edges] != 1 || [lindex $shunt_n_edges 0 1] ne [expr {1 - $held}]} {
        return "shunt and shunt_n did not switch once each to $held and [expr {1 - $held}]"
    }
    set times [list [lindex $shunt_edges 0 0] [lindex $shunt_n_edges 0 0]]
    if {$awake_after} {
        foreach time $times {
            if {[value_before $history en $time] ne "1" || [value_before $history ready $time] ne "1"} {
                return "the shunt turned off at $time ps, before en and ready were both high"
            }
        }
        return ""
    }
    set falls [lmap net {en ready} {first_edge [edges_within $history $net $start $stop] 0}]
    set dropped [tcl::mathfunc::min {*}[lsearch -all -inline -not -exact $falls ""]]
    foreach time $times {
        if {$time <= $dropped || $time - $dropped > $shunt_delay} {
            return "the shunt turned on at $time ps, not within [expr {$shunt_delay / 1000}] ns after en or ready fell at $dropped ps"
        }
    }
    return ""
}

# Judge the log and the levels
#
# settings holds vcm, za, zb, zc (Ohm), current and lsb (A), shunt (Ohm) and
# tolerance (V). Returns a dict with checks, failures and a list of messages,
# one for each failure.
proc logic::judge {history levels settings} {
    variable enables
    variable ranges
    variable window
    set changes [changes $history]
    if {[llength $levels] != [llength $changes] + 1} {
        error "logic: [llength $levels] output levels for [llength $changes] changes"
    }
    set result [dict create checks 0 failures 0 messages {}]

    set segments [list {0 0}]
    lappend segments {*}$changes
    set count [llength $segments]
    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $segments $k] start last
        set stop [lindex $segments [expr {$k + 1}] 0]
        set label [expr {$k == 0 ? "start" : "change $k"}]
        set after [inputs_before $history [expr {$stop eq "" ? "" : $stop}]]
        set new [asked $after]
        set awake [expr {[dict get $after en] && [dict get $after ready]}]

        if {$k > 0} {
            set before [inputs_before $history $start]
            set old [asked $before]
            set quiet [expr {$last + $window}]
            set moved [lmap net $enables {
                if {[llength [edges_within $history $net $start $stop]] == 0} continue
                set net
            }]
            set late_moves [lmap net $enables {
                if {[llength [edges_within $history $net $quiet $stop]] == 0} continue
                set net
            }]

            if {$old ne "off" && $new ne "off" && $old ne $new} {
                # Range change with en high
                set visited [asked_during $history $start $last]
                set plain [expr {[lsearch -all -inline -not -exact [lrange $visited 0 end-1] $old] eq ""}]
                set on [first_edge [edges_within $history sel_$new $start $stop] 1]
                set on_n [first_edge [edges_within $history sel_${new}_n $start $stop] 0]
                set off [first_edge [edges_within $history sel_$old $start $stop] 0]
                set off_n [first_edge [edges_within $history sel_${old}_n $start $stop] 1]
                set read [first_edge [edges_within $history sel_${new}_late $start $stop] 1]
                set New [string toupper $new]
                set Old [string toupper $old]

                record result [loop_closed $history $start $stop] \
                    "$label: no range's gate was fully on at some moment of the change from $Old to $New"
                record result [expr {$on ne "" && $read ne "" && $read > $on}] \
                    "$label: sel_${new}_late rose before sel_$new, so it is not read back from the driven net"
                record result [expr {[llength [edges_within $history sel_$new $start $stop]] == 1
                        && [llength [edges_within $history sel_${new}_n $start $stop]] == 1
                        && [llength [edges_within $history sel_$old $start $stop]] == 1
                        && [llength [edges_within $history sel_${old}_n $start $stop]] == 1}] \
                    "$label: an enable of range $Old or $New switched more than once or not at all"
                if {$plain} {
                    record result [expr {$on ne "" && $on_n ne "" && $off ne "" && $off_n ne ""
                            && max($on, $on_n) < min($off, $off_n)}] \
                        "$label: range $New did not turn on before range $Old began to turn off"
                    record result [expr {$read ne "" && $off ne "" && $off_n ne "" && min($off, $off_n) > $read}] \
                        "$label: range $Old began to turn off before sel_$new was read back high"
                }
            } elseif {$old eq "off" && $new ne "off"} {
                # en rising: the asked-for range alone turns on
                set others [lsearch -all -inline -not -glob $moved sel_${new}*]
                record result [expr {[llength $others] == 0}] \
                    "$label: [join $others {, }] switched while en rose with range [string toupper $new] asked for"
                record result [expr {[llength [edges_within $history sel_$new $start $stop]] == 1
                        && [llength [edges_within $history sel_${new}_n $start $stop]] == 1}] \
                    "$label: an enable of range [string toupper $new] switched more than once or not at all"
            } elseif {$old eq "off"} {
                # en held low: nothing moves
                record result [expr {[llength $moved] == 0}] \
                    "$label: [join $moved {, }] switched while en was low"
            } elseif {$new ne "off"} {
                # DAC code alone
                record result [expr {[llength $moved] == 0}] \
                    "$label: [join $moved {, }] switched while the range stayed [string toupper $new]"
            }
            record result [expr {[llength $late_moves] == 0}] \
                "$label: [join $late_moves {, }] still switched [expr {$window / 1000}] ns after the inputs"

            set message [shunt_change $history $start $stop \
                [expr {[dict get $before en] && [dict get $before ready]}] $awake]
            record result [expr {$message eq ""}] "$label: $message"
        }

        # Outputs at rest
        set state [lmap net $enables {value_before $history $net $stop}]
        set expected [concat {*}[lmap range $ranges {expr {$range eq $new ? {1 0} : {0 1}}}]]
        record result [expr {$state eq $expected}] \
            "$label: enables at rest are $state ($enables), not $expected"

        set code [expr {[dict get $after en] ? [code $after] : 0}]
        set bits_ok 1
        foreach bit {5 4 3 2 1 0} {
            set want [expr {($code >> $bit) & 1}]
            if {[value_before $history d$bit $stop] ne $want
                    || [value_before $history d${bit}_n $stop] ne [expr {1 - $want}]} {
                set bits_ok 0
            }
        }
        record result $bits_ok "$label: the DAC bits at rest do not hold code $code"

        set down [expr {1 - [dict get $after en]}]
        record result [expr {[value_before $history pd $stop] eq $down
                && [value_before $history pd_n $stop] eq [expr {1 - $down}]}] \
            "$label: pd and pd_n at rest are not $down and [expr {1 - $down}]"

        set shunt [value_before $history shunt $stop]
        set shunt_n [value_before $history shunt_n $stop]
        record result [expr {$shunt in {0 1} && $shunt_n in {0 1} && $shunt != $shunt_n}] \
            "$label: shunt and shunt_n at rest are $shunt and $shunt_n, not complementary"
        record result [expr {$shunt eq [expr {!$awake}]}] \
            "$label: shunt at rest is $shunt with en [dict get $after en] and ready [dict get $after ready]"

        # The model's pd follows shunt, so the output is at VSS until ready
        if {!$awake} {
            set target 0.0
        } else {
            set vcm [dict get $settings vcm]
            set current [expr {[dict get $settings current] + $vcm / [dict get $settings shunt]
                    - $code * [dict get $settings lsb]}]
            set target [expr {$vcm + [dict get $settings z$new] * $current}]
        }
        set level [lindex $levels $k]
        record result [expr {abs($level - $target) <= [dict get $settings tolerance]}] \
            [format "%s: output at rest is %.4f V, %s gives %.4f V" $label $level \
                [expr {$new eq "off" ? "power-down" : !$awake ? "the shunt before ready"
                    : "range [string toupper $new] with code $code"}] $target]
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

# Power-up states, one line "CASE NET VALUE" for each output of each instance
proc logic::count_unknown {path cases} {
    variable outputs
    set seen [dict create]
    set unknown 0
    set number 0
    foreach line [read_lines $path "power-up"] {
        incr number
        if {![regexp {^(\w+) (\w+) ([01xz])$} $line -> case net value] || $net ni $outputs} {
            error "logic: $path line $number is not 'CASE OUTPUT VALUE': $line"
        }
        if {$case ni $cases} {
            error "logic: $path line $number names an unknown case $case"
        }
        if {[dict exists $seen $case,$net]} {
            error "logic: $path line $number repeats $net in case $case"
        }
        dict set seen $case,$net $value
        if {$value in {x z}} {
            incr unknown
        }
    }
    foreach case $cases {
        foreach net $outputs {
            if {![dict exists $seen $case,$net]} {
                error "logic: $path has no state of $net in case $case"
            }
        }
    }
    return $unknown
}
