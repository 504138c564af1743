# Edge logs and levels of the range control bench, with known answers

namespace eval logic_cases {}

# Start in range A, change to B at 2 us and back to A at 4 us, with the
# enables in make-before-break order and the read-back after the driven net
proc logic_cases::good_edges {} {
    return {
        {1 range_select 0}
        {290 sel_a_n 0} {410 sel_a 1} {480 sel_a_late 1}
        {690 sel_b_n 1} {800 sel_b 0} {870 sel_b_late 0}
        {2000000 range_select 1}
        {2000220 sel_b_n 0} {2000310 sel_b 1} {2000380 sel_b_late 1}
        {2000610 sel_a_n 1} {2000730 sel_a 0} {2000800 sel_a_late 0}
        {4000000 range_select 0}
        {4000290 sel_a_n 0} {4000410 sel_a 1} {4000480 sel_a_late 1}
        {4000690 sel_b_n 1} {4000800 sel_b 0} {4000870 sel_b_late 0}
    }
}

# Edges with one net's edge at a new time, e.g. {2000380 sel_b_late 1} to 2000700
proc logic_cases::moved {edges from to} {
    set index [lsearch -exact $edges $from]
    if {$index < 0} {
        error "logic_cases: no edge $from"
    }
    return [lreplace $edges $index $index [lreplace $from 0 0 $to]]
}

proc logic_cases::write_edges {path edges} {
    set channel [open $path w]
    foreach edge [lsort -integer -index 0 $edges] {
        puts $channel [join $edge " "]
    }
    close $channel
}

proc logic_cases::write_levels {path levels} {
    set channel [open $path w]
    set index 0
    foreach level $levels {
        puts $channel "$index $level"
        incr index
    }
    close $channel
}
