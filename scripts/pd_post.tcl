# Hold and bypass times of the pd bench, from EN's rise in each range's run
#
# ready_X_us runs from EN's rise until shunt falls through half the supply,
# which releases IIN and OUT; a run in which shunt never falls fails. The
# VCM filter's bypass must still be on well after the wake: bypass_X_us runs
# from EN's rise until byp falls through half the supply, or to the end of
# the run while byp is still high, a lower bound. It is zero when byp is
# already low at EN's rise.

source [file join [file dirname [info script]] measure.tcl]

namespace eval pd {}

# First crossing of half the supply after start, in the given direction
proc pd::first_crossing {times values start level direction} {
    foreach t [measure::crossings $times $values $level $direction] {
        if {$t >= $start} {
            return $t
        }
    }
    return ""
}

proc pd::range_times {path en_rise vdd} {
    set table [measure::read_table $path]
    set times [measure::column $table [lindex [dict get $table names] 0]]
    set shunt [measure::column $table v(xdut.xcore.shunt)]
    set bypass [measure::column $table v(xdut.xcore.byp)]
    if {[lindex $times end] <= $en_rise} {
        error "pd_post: $path ends at [lindex $times end] s, before EN's rise"
    }
    set half [expr {$vdd / 2}]
    if {[measure::value_at $times $shunt $en_rise] < $half} {
        error "pd_post: shunt is already low at EN's rise in $path"
    }
    set release [first_crossing $times $shunt $en_rise $half fall]
    if {$release eq ""} {
        error "pd_post: shunt never falls after EN's rise in $path, so IIN and OUT stay held"
    }
    if {[measure::value_at $times $bypass $en_rise] < $half} {
        set bypass_end $en_rise
    } else {
        set bypass_end [first_crossing $times $bypass $en_rise $half fall]
        if {$bypass_end eq ""} {
            set bypass_end [lindex $times end]
        }
    }
    return [list [expr {$release - $en_rise}] [expr {$bypass_end - $en_rise}]]
}

measure::main {
    set folder [measure::run_dir]
    set levels [measure::read_levels [file join $folder pd_levels.txt] {vdd en_rise}]
    dict with levels {}
    set ready {}
    set bypass {}
    foreach range {a c} {
        lassign [pd::range_times [file join $folder pd_$range.txt] $en_rise $vdd] release held
        measure::figure ready_${range}_us [expr {$release * 1e6}]
        measure::figure bypass_${range}_us [expr {$held * 1e6}]
        lappend ready $release
        lappend bypass $held
    }
    measure::figure ready_us [expr {[tcl::mathfunc::max {*}$ready] * 1e6}]
    measure::figure bypass_us [expr {[tcl::mathfunc::min {*}$bypass] * 1e6}]
}
