# Edge logs and levels of the control logic bench, with known answers

namespace eval logic_cases {}

# Power-up with en low, en rising in range A at 1 us and ready at 1.5 us, a
# plain change to B at 2 us, B to C through A at 3 us with range1 1 ns behind
# range0, DAC code 33 at 4 us and en falling at 5 us with ready 2 ns behind,
# each in make-before-break order
proc logic_cases::good_edges {} {
    return {
        {1 range1 0} {1 range0 0} {1 en 0} {1 ready 0}
        {1 dark5 0} {1 dark4 0} {1 dark3 0} {1 dark2 0} {1 dark1 0} {1 dark0 0}
        {80 d5_n 1} {80 d4_n 1} {80 d3_n 1} {80 d2_n 1} {80 d1_n 1} {80 d0_n 1}
        {130 shunt_n 0} {150 d5 0} {150 d4 0} {150 d3 0} {150 d2 0} {150 d1 0} {150 d0 0}
        {250 shunt 1}
        {390 pd_n 0} {460 pd 1}
        {490 sel_c_n 1} {490 sel_b_n 1} {520 sel_a_n 1}
        {590 sel_c 0} {590 sel_b 0} {640 sel_a 0}
        {650 sel_c_late 0} {650 sel_b_late 0} {720 sel_a_late 0}
        {1000000 en 1}
        {1000400 pd_n 1} {1000410 pd 0}
        {1000500 sel_a_n 0} {1000610 sel_a 1} {1000690 sel_a_late 1}
        {1500000 ready 1}
        {1500230 shunt_n 1} {1500350 shunt 0}
        {2000000 range0 1}
        {2000430 sel_b_n 0} {2000520 sel_b 1} {2000590 sel_b_late 1}
        {2000970 sel_a_n 1} {2001090 sel_a 0} {2001170 sel_a_late 0}
        {3000000 range0 0}
        {3000480 sel_a_n 0} {3000590 sel_a 1} {3000670 sel_a_late 1}
        {3001000 range1 1}
        {3001380 sel_c_n 0} {3001470 sel_c 1} {3001540 sel_c_late 1}
        {3001880 sel_b_n 1} {3001890 sel_a_n 1} {3001980 sel_b 0} {3002010 sel_a 0}
        {3002040 sel_b_late 0} {3002090 sel_a_late 0}
        {4000000 dark5 1} {4000000 dark0 1}
        {4000150 d5_n 0} {4000150 d0_n 0} {4000230 d5 1} {4000230 d0 1}
        {5000000 en 0}
        {5000350 shunt_n 0} {5000450 d5_n 1} {5000450 d0_n 1} {5000470 shunt 1}
        {5000500 sel_c_n 1} {5000520 d5 0} {5000520 d0 0}
        {5000540 pd_n 0} {5000600 sel_c 0} {5000640 pd 1} {5000660 sel_c_late 0}
        {5002000 ready 0}
    }
}

# Output levels of good_edges: off, shunt before ready, A, B and C at code 0,
# C at code 33, off
proc logic_cases::good_levels {} {
    return {0.0 0.0 0.3203 0.3951 1.1432 0.8198 0.0}
}

# Edges with one net's edge at a new time, e.g. {2000590 sel_b_late 1} to 2000700
proc logic_cases::moved {edges from to} {
    set index [lsearch -exact $edges $from]
    if {$index < 0} {
        error "logic_cases: no edge $from"
    }
    return [lreplace $edges $index $index [lreplace $from 0 0 $to]]
}

proc logic_cases::without {edges edge} {
    set index [lsearch -exact $edges $edge]
    if {$index < 0} {
        error "logic_cases: no edge $edge"
    }
    return [lreplace $edges $index $index]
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
