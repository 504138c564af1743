# Range A settling time of the settle bench, the worse of the rising and falling step

source [file join [file dirname [info script]] measure.tcl]

# 1% of the step
set share 0.01

measure::main {
    set folder [measure::run_dir]
    set levels [measure::read_levels [file join $folder settle_levels.txt] {rise fall low high}]
    dict with levels {}
    set step [expr {$high - $low}]
    if {$step < 0.1} {
        error "settle_post: step of $step V is too small for a 0.4 V settling test"
    }
    set table [measure::read_table [file join $folder settle.txt]]
    set times [measure::column $table [lindex [dict get $table names] 0]]
    set values [measure::column $table [lindex [dict get $table names] 1]]

    # rising step up to the falling edge, falling step to the end
    set rising_times {}
    set rising_values {}
    foreach t $times v $values {
        if {$t < $fall - 0.5e-9} {
            lappend rising_times $t
            lappend rising_values $v
        }
    }
    set band [expr {$share * $step}]
    set results [list \
        [dict create edge rise ts [measure::settle_time $rising_times $rising_values $rise $high $band]] \
        [dict create edge fall ts [measure::settle_time $times $values $fall $low $band]]]
    foreach result $results {
        measure::figure ts_[dict get $result edge]_ns [expr {[dict get $result ts] * 1e9}]
    }
    measure::figure ts_a_ns [expr {[dict get [measure::worst $results ts max] ts] * 1e9}]
}
