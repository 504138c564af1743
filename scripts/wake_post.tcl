# Wake time of the wake bench, read as the ADC sees OUT
#
# The 2 pF is read at the end of every track phase after EN's rise. The wake
# time runs to the first of those samples from which every later one lies
# within 5 mV of OUT's rest level. The run is shorter than the limit, so the
# wake is only decided when the samples have stayed in the band for at least
# the last ten of them; otherwise the script fails rather than guess.

source [file join [file dirname [info script]] measure.tcl]

set band 5e-3
set settled_samples 10

namespace eval wake {}

proc wake::samples {times values start period first} {
    set sample_times {}
    set sample_values {}
    set at [expr {$first + ceil(($start - $first) / $period) * $period}]
    while {$at <= [lindex $times end]} {
        lappend sample_times $at
        lappend sample_values [measure::value_at $times $values $at]
        set at [expr {$at + $period}]
    }
    if {[llength $sample_times] < 2} {
        error "wake_post: fewer than two track ends after $start s"
    }
    return [list $sample_times $sample_values]
}

# Time from start to the first sample of the final run within band, and the
# number of samples in that run
proc wake::wake_time {sample_times sample_values start level band} {
    set ready ""
    set count 0
    foreach t $sample_times v $sample_values {
        if {abs($v - $level) > $band} {
            set ready ""
            set count 0
        } else {
            if {$ready eq ""} {
                set ready $t
            }
            incr count
        }
    }
    if {$ready eq ""} {
        return [list "" 0]
    }
    return [list [expr {$ready - $start}] $count]
}

measure::main {
    set folder [measure::run_dir]
    set levels [measure::read_levels [file join $folder wake_levels.txt] {rest en_rise period track_end}]
    dict with levels {}
    if {$period <= 0} {
        error "wake_post: track period $period is not positive"
    }
    set table [measure::read_table [file join $folder wake.txt]]
    set times [measure::column $table [lindex [dict get $table names] 0]]
    set values [measure::column $table v(xadc.samp)]
    lassign [wake::samples $times $values $en_rise $period $track_end] sample_times sample_values
    lassign [wake::wake_time $sample_times $sample_values $en_rise $rest $band] wake count
    if {$count < $settled_samples} {
        error "wake_post: only the last $count samples lie within $band V of $rest V, fewer than $settled_samples, so the wake is not decided within the run"
    }
    measure::figure wake_samples [llength $sample_times]
    measure::figure wake_settled_samples $count
    measure::figure wake_us [expr {$wake * 1e6}]
}
