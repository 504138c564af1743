package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_report.tcl]
set casedir [file join $root tests cases]

proc case {name} {
    return [file join $::casedir $name]
}

# Worst slacks of a slack file holding these lines
proc worst_of {lines} {
    set path [makeFile [join $lines \n] sta.txt]
    return [flow::worst_slacks $path {slow fast} {u_ready_a u_ready_b u_ready_c}]
}

set good_lines [split [string trim [tcltest::viewFile [case flow_sta_good.txt]]] \n]

# violations

test flow-drc-last {the router's last count is read, not its first} -body {
    flow::drc_violations [case flow_route_clean.log] [case flow_drc_none.rpt]
} -result 0

test flow-drc-listed {two listed violations agree with a count of two} -body {
    flow::drc_violations [case flow_route_dirty.log] [case flow_drc_two.rpt]
} -result 2

test flow-drc-disagree {a report that disagrees with the count is an error} -body {
    flow::drc_violations [case flow_route_dirty.log] [case flow_drc_none.rpt]
} -returnCodes error -match glob -result {*lists 0 violations, the router counted 2}

test flow-drc-stopped {a route log without a final count is an error} -body {
    flow::drc_violations [case flow_route_stopped.log] [case flow_drc_none.rpt]
} -returnCodes error -match glob -result {*holds no count of routing violations}

test flow-drc-missing {a missing report is an error} -body {
    flow::drc_violations [case flow_route_clean.log] [case nothing.rpt]
} -returnCodes error -match glob -result {flow: no file *nothing.rpt}

test flow-antenna {antenna nets of the last check} -body {
    list [flow::antenna_violations [case flow_route_clean.log]] \
        [flow::antenna_violations [case flow_route_dirty.log]]
} -result {0 1}

test flow-antenna-stopped {a route log without an antenna check is an error} -body {
    flow::antenna_violations [case flow_route_stopped.log]
} -returnCodes error -match glob -result {*holds no antenna net count}

# slack

test flow-slack-good {worst of every kept ready gate and both checks at each corner} -body {
    worst_of $good_lines
} -result {slow 0.1749 fast 0.1260}

test flow-slack-order {the worst is found whichever line comes first} -body {
    set changed [lreplace $good_lines 0 0 {slack slow u_ready_a max -0.0500}]
    list [worst_of $changed] [worst_of [lreverse $changed]]
} -result {{slow -0.0500 fast 0.1260} {slow -0.0500 fast 0.1260}}

test flow-slack-unconstrained {a path with no slack is an error} -body {
    flow::worst_slacks [case flow_sta_unconstrained.txt] {slow fast} {u_ready_a u_ready_b u_ready_c}
} -returnCodes error -match glob -result {*line 2 has no constrained slack*}

test flow-slack-garbled {an unparsed line is an error} -body {
    flow::worst_slacks [case flow_sta_garbled.txt] {slow fast} {u_ready_a u_ready_b u_ready_c}
} -returnCodes error -match glob -result {*line 2 is not a slack line*}

test flow-slack-missing {a missing ready gate is an error} -body {
    worst_of [lrange $good_lines 0 7]
} -returnCodes error -match glob -result {*no max slack at slow with u_ready_c kept}

cleanupTests
