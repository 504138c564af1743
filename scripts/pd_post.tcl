# Wake time of the pd bench, read as the ADC sees OUT
#
# The 2 pF is read at the end of every track phase after EN's rise. The wake
# time runs to the first of those samples from which every later one lies
# within 5 mV of OUT's rest level. A run whose last sample is still outside
# the band gives the whole window after EN's rise as wake_us, a lower bound,
# with wake_settled = 0, so a slow wake is reported as a figure and not lost.

source [file join [file dirname [info script]] measure.tcl]

set band 5e-3

namespace eval pd {}

proc pd::samples {times values start period first} {
    set sample_times {}
    set sample_values {}
    set at [expr {$first + ceil(($start - $first) / $period) * $period}]
    while {$at <= [lindex $times end]} {
        lappend sample_times $at
        lappend sample_values [measure::value_at $times $values $at]
        set at [expr {$at + $period}]
    }
    if {[llength $sample_times] < 2} {
        error "pd_post: fewer than two track ends after $start s"
    }
    return [list $sample_times $sample_values]
}

proc pd::wake_time {sample_times sample_values start level band} {
    if {abs([lindex $sample_values end] - $level) > $band} {
        return [list [expr {[lindex $sample_times end] - $start}] 0]
    }
    set ready [lindex $sample_times 0]
    foreach t $sample_times v $sample_values next [lrange $sample_times 1 end] {
        if {abs($v - $level) > $band} {
            set ready $next
        }
    }
    return [list [expr {$ready - $start}] 1]
}



measure::main {
    set folder [measure::run_dir]
    set levels [measure::read_levels [file join $folder pd_levels.txt] {rest en_rise period track_end}]
    dict with levels {}
    if {$period <= 0} {
        error "pd_post: track period $period is not positive"
    }
    set table [measure::read_table [file join $folder pd.txt]]
    set times [measure::column $table [lindex [dict get $table names] 0]]
    set values [measure::column $table v(xadc.samp)]
    lassign [pd::samples $times $values $en_rise $period $track_end] sample_times sample_values
    lassign [pd::wake_time $sample_times $sample_values $en_rise $rest $band] wake settled
    if {!$settled} {
        puts "pd_post: the last sample lies outside $band V of $rest V, so wake_us is the window after EN's rise"
    }
    measure::figure wake_samples [llength $sample_times]
    measure::figure wake_settled $settled
    measure::figure wake_us [expr {$wake * 1e6}]
}
