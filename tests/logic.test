package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_check.tcl]
source [file join $root scripts ctl_sdf_post.tcl]
source [file join $root tests cases logic_cases.tcl]
set casedir [file join $root tests cases]
set settings [dict create vcm 0.312 za 10e3 zb 100e3 zc 1e6 current 0.8e-6 lsb 9.8e-9 shunt 10e6 tolerance 0.01]
set cases {}
for {set held 0} {$held < 16} {incr held} {
    lappend cases [format %04b $held]
}

# Judge a set of edges and levels, returning {checks failures}
proc judged {edges {levels ""}} {
    if {$levels eq ""} {
        set levels [logic_cases::good_levels]
    }
    set edge_path [makeFile {} edges.txt]
    set level_path [makeFile {} levels.txt]
    logic_cases::write_edges $edge_path $edges
    logic_cases::write_levels $level_path $levels
    set result [logic::judge [logic::read_edges $edge_path] [logic::read_levels $level_path] $::settings]
    return [list [dict get $result checks] [dict get $result failures]]
}

# changes

test logic-good {power-up, en and ready rising, a plain change, a change through a fourth code, DAC and en falling pass} -body {
    judged [logic_cases::good_edges]
} -result {66 0}

test logic-changes {input edges within 20 ns make one change} -body {
    set path [makeFile {} edges.txt]
    logic_cases::write_edges $path [logic_cases::good_edges]
    logic::changes [logic::read_edges $path]
} -result {{1000000 1000000} {1500000 1500000} {2000000 2000000} {3000000 3001000} {4000000 4000000} {5000000 5002000}}

test logic-old-off-early {range A turning off before sel_b is read back fails once} -body {
    judged [logic_cases::moved [logic_cases::good_edges] {2000970 sel_a_n 1} 2000550]
} -result {66 1}

test logic-new-on-late {range B turning on after range A turns off opens the loop and fails the order} -body {
    set edges [logic_cases::moved [logic_cases::good_edges] {2000520 sel_b 1} 2001100]
    set edges [logic_cases::moved $edges {2000590 sel_b_late 1} 2001150]
    judged $edges
} -result {66 3}

test logic-read-back-order {a read-back 20 ps before its driven net fails, 10 ps after passes} -body {
    list [judged [logic_cases::moved [logic_cases::good_edges] {2000590 sel_b_late 1} 2000500]] \
        [judged [logic_cases::moved [logic_cases::good_edges] {2000590 sel_b_late 1} 2000530]]
} -result {{66 1} {66 0}}

test logic-fourth-code-open {both old ranges off before range C is on fails the loop once} -body {
    set edges [logic_cases::good_edges]
    foreach {from to} {{3001880 sel_b_n 1} 3001290 {3001980 sel_b 0} 3001300
                       {3001890 sel_a_n 1} 3001295 {3002010 sel_a 0} 3001310} {
        set edges [logic_cases::moved $edges $from $to]
    }
    judged $edges
} -result {66 1}

test logic-glitch {an enable that switches twice fails the edge count, and after 20 ns the quiet check too} -body {
    list [judged [linsert [logic_cases::good_edges] end {2001500 sel_a 1} {2001550 sel_a 0}]] \
        [judged [linsert [logic_cases::good_edges] end {2500000 sel_a 1} {2500050 sel_a 0}]]
} -result {{66 1} {66 2}}

test logic-en-rise-other {another range turning on as en rises fails} -body {
    judged [linsert [logic_cases::good_edges] end {1000700 sel_b_n 0} {1000800 sel_b 1} \
        {1000900 sel_b_n 1} {1001000 sel_b 0}]
} -result {66 1}

test logic-en-fall-rest {range C left on after en falls fails at rest} -body {
    judged [logic_cases::without [logic_cases::good_edges] {5000600 sel_c 0}]
} -result {66 1}

test logic-dac-bits {a DAC bit left on after en falls, or one that never follows DARK, fails} -body {
    list [judged [logic_cases::without [logic_cases::good_edges] {5000520 d5 0}]] \
        [judged [logic_cases::without [logic_cases::good_edges] {4000150 d0_n 0}]]
} -result {{66 1} {66 1}}

test logic-pd {pd left high after en rises fails at every rest with en high} -body {
    judged [logic_cases::without [logic_cases::good_edges] {1000410 pd 0}]
} -result {66 5}

test logic-level {an output at the wrong level fails, above or below, and within 10 mV passes} -body {
    list [judged [logic_cases::good_edges] {0.0 0.0 0.3203 0.3951 1.1432 1.1432 0.0}] \
        [judged [logic_cases::good_edges] {0.0 0.0 0.3951 0.3203 1.1432 0.8198 0.0}] \
        [judged [logic_cases::good_edges] {0.0 0.0 0.3203 0.3951 1.1432 0.8198 0.3}] \
        [judged [logic_cases::good_edges] {0.009 -0.009 0.3113 0.4041 1.1342 0.8288 -0.009}]
} -result {{66 1} {66 2} {66 1} {66 0}}

test logic-level-shunt {range A's level before ready fails, since the shunt holds the output at VSS} -body {
    judged [logic_cases::good_edges] {0.0 0.3203 0.3203 0.3951 1.1432 0.8198 0.0}
} -result {66 1}

test logic-garbled {a garbled edge log is an error} -body {
    logic::read_edges [file join $casedir logic_edges_garbled.txt]
} -returnCodes error -match glob -result {*line 3 is not*}

test logic-missing-net {a log without a read-back net is an error} -body {
    set path [makeFile {} edges.txt]
    logic_cases::write_edges $path [lsearch -all -inline -not -glob [logic_cases::good_edges] {* sel_c_late *}]
    logic::read_edges $path
} -returnCodes error -match glob -result {*no value of sel_c_late}

test logic-unknown-input {an input that is not 0 or 1 is an error} -body {
    judged [linsert [logic_cases::good_edges] end {2500000 en x}] {0.0 0.0 0.3203 0.3951 0.3951 1.1432 0.8198 0.0}
} -returnCodes error -match glob -result {logic: input en is 'x'*}

test logic-missing-file {a missing edge log is an error} -body {
    logic::read_edges [file join [temporaryDirectory] nothing.txt]
} -returnCodes error -match glob -result {logic: no edge log file*}

test logic-level-count {fewer levels than segments is an error} -body {
    judged [logic_cases::good_edges] {0.0 0.0 0.3203 0.3951 1.1432 0.8198}
} -returnCodes error -result {logic: 6 output levels for 6 changes}

test logic-level-garbled {a level that is no number is an error} -body {
    set path [makeFile "0 0.342\n1 nan(ind)\n" levels.txt]
    logic::read_levels $path
} -returnCodes error -match glob -result {*line 2 is not*}

# shunt

test logic-shunt-early {shunt turning off at en's rise, ahead of ready, fails at the rise, at rest and at ready} -body {
    set edges [logic_cases::moved [logic_cases::good_edges] {1500230 shunt_n 1} 1000230]
    judged [logic_cases::moved $edges {1500350 shunt 0} 1000350]
} -result {66 3}

test logic-shunt-order {shunt_n rising in the same ps as ready fails, 10 ps after passes} -body {
    list [judged [logic_cases::moved [logic_cases::good_edges] {1500230 shunt_n 1} 1500000]] \
        [judged [logic_cases::moved [logic_cases::good_edges] {1500230 shunt_n 1} 1500010]]
} -result {{66 1} {66 0}}

test logic-shunt-slow {shunt rising 2.5 ns after en falls fails, 1.5 ns passes, though ready falls at 2 ns} -body {
    list [judged [logic_cases::moved [logic_cases::good_edges] {5000470 shunt 1} 5002500]] \
        [judged [logic_cases::moved [logic_cases::good_edges] {5000470 shunt 1} 5001500]]
} -result {{66 1} {66 0}}

test logic-shunt-complement {shunt_n left high after en falls fails the change and the rest} -body {
    judged [logic_cases::without [logic_cases::good_edges] {5000350 shunt_n 0}]
} -result {66 2}

test logic-shunt-pulse {a shunt pulse during a range change with en and ready high fails once} -body {
    judged [linsert [logic_cases::good_edges] end {3000500 shunt 1} {3000600 shunt 0}]
} -result {66 1}

test logic-shunt-missing {a log without shunt_n is an error} -body {
    set path [makeFile {} edges.txt]
    logic_cases::write_edges $path [lsearch -all -inline -not -glob [logic_cases::good_edges] {* shunt_n *}]
    logic::read_edges $path
} -returnCodes error -match glob -result {*no value of shunt_n}

# power-up

test powerup-unknown {an x and a z both count, on shunt_n too} -body {
    logic::count_unknown [file join $casedir powerup_unknown.txt] $cases
} -result 3

test powerup-missing {a missing output is an error, not a known one} -body {
    logic::count_unknown [file join $casedir powerup_missing.txt] $cases
} -returnCodes error -result "logic: [file join $casedir powerup_missing.txt] has no state of shunt_n in case 1111"

test powerup-garbled {a garbled line is an error} -body {
    logic::count_unknown [file join $casedir powerup_garbled.txt] $cases
} -returnCodes error -match glob -result {*line 3 is not*}

# cell delays for the bench

proc raw_sdf {} {
    set channel [open [file join $::casedir logic_sdf_raw.sdf] r]
    set text [read $channel]
    close $channel
    return $text
}

test logic-sdf-fill {the larger value is rounded to 10 ps, and a broken arc takes its cell's slowest rise and fall, whichever arc comes first} -body {
    sdf::filled [sdf::read_raw [file join $casedir logic_sdf_raw.sdf]]
} -result {{sg13g2_nand4_1 u_hold_a {{A Y 0.05 0.11} {B Y 0.06 0.11} {C Y 0.06 0.10} {D Y 0.06 0.11}}} {sg13g2_nand4_1 u_hold_b {{A Y 0.07 0.09} {B Y 0.07 0.10} {C Y 0.05 0.10}}} {sg13g2_inv_4 u_pd {{A Y 0.08 0.09}}}}

test logic-sdf-layout {one cell takes two lines after the origin and the header} -body {
    set output [makeFile {} compact.sdf]
    sdf::compact [file join $casedir logic_sdf_raw.sdf] $output tia_ctl "Generated for a test"
    set channel [open $output r]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 0] [lindex $lines 10] [lindex $lines 11] [lindex $lines end-1]
} -result {{// Generated for a test} {  (CELL (CELLTYPE "sg13g2_inv_4") (INSTANCE u_pd)} {    (DELAY (ABSOLUTE (IOPATH A Y (0.08) (0.09)))))} )}

test logic-sdf-wire {a wire delay is an error, not dropped} -body {
    set path [makeFile [string map {"u_en_n.A (0.0000::0.0000)" "u_en_n.A (0.0000::0.0120)"} [raw_sdf]] wire.sdf]
    sdf::read_raw $path
} -returnCodes error -match glob -result {*has a wire delay*}

test logic-sdf-garbled {a line write_sdf does not give is an error} -body {
    set path [makeFile [string map {"(IOPATH C Y (0.0450" "(COND B (IOPATH C Y (0.0450"} [raw_sdf]] garbled.sdf]
    sdf::read_raw $path
} -returnCodes error -match glob -result {*line 38 is not an SDF line*}

test logic-sdf-unfilled {a cell with no timed arc to fill from is an error} -body {
    set path [makeFile [string map {"(IOPATH A Y (0.0700::0.0846) (0.0600::0.0851))" "(IOPATH A Y (0.0000::0.0000))"} [raw_sdf]] unfilled.sdf]
    sdf::filled [sdf::read_raw $path]
} -returnCodes error -result {sdf: u_pd has no timed arc to fill its broken ones from}

test logic-sdf-missing {a missing SDF file is an error} -body {
    sdf::read_raw [file join [temporaryDirectory] nothing.sdf]
} -returnCodes error -match glob -result {sdf: no SDF file*}

cleanupTests
