# Settling time of the settle bench, the worse of the rising and falling step
#
# usage: tclsh scripts/settle_post.tcl ?RANGE ...?  (default: a)
# Range a reads settle.txt and settle_levels.txt, any other range X reads
# settle_X.txt and settle_X_levels.txt; each prints ts_X_ns.

source [file join [file dirname [info script]] measure.tcl]

# 1% of the step
set share 0.01

proc settle_range {folder range share} {
    set suffix [expr {$range eq "a" ? "" : "_$range"}]
    set levels [measure::read_levels [file join $folder settle${suffix}_levels.txt] {rise fall low high}]
    dict with levels {}
    set step [expr {$high - $low}]
    if {$step < 0.1} {
        error "settle_post: step of $step V is too small for a 0.4 V settling test"
    }
    set table [measure::read_table [file join $folder settle${suffix}.txt]]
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
        measure::figure ts${suffix}_[dict get $result edge]_ns [expr {[dict get $result ts] * 1e9}]
    }
    measure::figure ts_${range}_ns [expr {[dict get [measure::worst $results ts max] ts] * 1e9}]
}

measure::main {
    set ranges [expr {[llength $argv] ? $argv : "a"}]
    foreach range $ranges {
        if {![regexp {^[a-z]$} $range]} {
            error "settle_post: range '$range' is not one letter"
        }
        settle_range [measure::run_dir] $range $share
    }
}
