package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_check.tcl]
source [file join $root tests cases logic_cases.tcl]
set casedir [file join $root tests cases]
set settings [dict create vcm 0.312 za 10e3 zb 100e3 current 3e-6 tolerance 0.02]

# Judge a set of edges and levels, returning {checks failures}
proc judged {edges levels} {
    set edge_path [makeFile {} edges.txt]
    set level_path [makeFile {} levels.txt]
    logic_cases::write_edges $edge_path $edges
    logic_cases::write_levels $level_path $levels
    set result [logic::judge [logic::read_edges $edge_path] [logic::read_levels $level_path] $::settings]
    return [list [dict get $result checks] [dict get $result failures]]
}

# range changes

test logic-good {two clean changes pass every check} -body {
    judged [logic_cases::good_edges] {0.342 0.612 0.342}
} -result {14 0}

test logic-old-off-early {range A turning off before sel_b is read back fails once} -body {
    set edges [logic_cases::moved [logic_cases::good_edges] {2000610 sel_a_n 1} 2000350]
    judged $edges {0.342 0.612 0.342}
} -result {14 1}

test logic-new-on-late {range B turning on after range A turns off fails} -body {
    set edges [logic_cases::moved [logic_cases::good_edges] {2000310 sel_b 1} 2000750]
    set edges [logic_cases::moved $edges {2000380 sel_b_late 1} 2000760]
    judged $edges {0.342 0.612 0.342}
} -result {14 2}

test logic-read-back-ahead {a read-back that rises before its driven net fails once} -body {
    set edges [logic_cases::moved [logic_cases::good_edges] {2000380 sel_b_late 1} 2000300]
    judged $edges {0.342 0.612 0.342}
} -result {14 1}

test logic-read-back-order {a read-back 10 ps after its driven net passes, 10 ps before fails} -body {
    set early [logic_cases::moved [logic_cases::good_edges] {2000380 sel_b_late 1} 2000300]
    set late [logic_cases::moved [logic_cases::good_edges] {2000380 sel_b_late 1} 2000320]
    list [judged $early {0.342 0.612 0.342}] [judged $late {0.342 0.612 0.342}]
} -result {{14 1} {14 0}}

test logic-glitch {an enable that switches twice fails the edge count} -body {
    set edges [linsert [logic_cases::good_edges] end {2000900 sel_a 1} {2000950 sel_a 0}]
    judged $edges {0.342 0.612 0.342}
} -result {14 1}

test logic-rest {sel_b never turning off fails order, edge count and rest} -body {
    set edges [lsearch -all -inline -not -exact [logic_cases::good_edges] {4000800 sel_b 0}]
    judged $edges {0.342 0.612 0.342}
} -result {14 4}

test logic-level {an output at the other range's level fails, above or below} -body {
    list [judged [logic_cases::good_edges] {0.612 0.612 0.342}] \
        [judged [logic_cases::good_edges] {0.342 0.342 0.342}] \
        [judged [logic_cases::good_edges] {0.355 0.599 0.329}]
} -result {{14 1} {14 1} {14 0}}

test logic-garbled {a garbled edge log is an error} -body {
    logic::read_edges [file join $casedir logic_edges_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not*}

test logic-missing-net {a log without the read-back nets is an error} -body {
    set path [makeFile {} edges.txt]
    logic_cases::write_edges $path [lsearch -all -inline -not -glob [logic_cases::good_edges] {* sel_b_late *}]
    logic::read_edges $path
} -returnCodes error -match glob -result {*no value of sel_b_late}

test logic-missing-file {a missing edge log is an error} -body {
    logic::read_edges [file join [temporaryDirectory] nothing.txt]
} -returnCodes error -match glob -result {logic: no edge log file*}

test logic-level-count {fewer levels than segments is an error} -body {
    judged [logic_cases::good_edges] {0.342 0.612}
} -returnCodes error -result {logic: 2 output levels for 2 range changes}

test logic-level-garbled {a level that is no number is an error} -body {
    set path [makeFile "0 0.342\n1 nan(ind)\n" levels.txt]
    logic::read_levels $path
} -returnCodes error -match glob -result {*line 2 is not*}

# power-up

test powerup-unknown {an x and a z both count} -body {
    logic::count_unknown [file join $casedir powerup_unknown.txt] {0 1}
} -result 2

test powerup-missing {a missing output is an error, not a known one} -body {
    logic::count_unknown [file join $casedir powerup_missing.txt] {0 1}
} -returnCodes error -result "logic: [file join $casedir powerup_missing.txt] has no state of sel_b_n with range_select at 1"

test powerup-garbled {a garbled line is an error} -body {
    logic::count_unknown [file join $casedir powerup_garbled.txt] {0 1}
} -returnCodes error -match glob -result {*line 3 is not*}

cleanupTests
