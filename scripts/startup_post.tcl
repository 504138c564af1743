# Start-up time of the startup bench, the slowest of its supply ramps
#
# The level is the deck's own operating point, where the IP must draw its
# bias current; a ramp that ends away from it fails the bench.

source [file join [file dirname [info script]] measure.tcl]

# output band and least supply current that shows the bias conducting
set band 5e-3
set conducting_ma 0.2

measure::main {
    set folder [measure::run_dir]
    set path [file join $folder startup_levels.txt]
    set levels [measure::read_levels $path {level supply_ma}]
    if {[dict get $levels supply_ma] < $conducting_ma} {
        error "startup_post: the operating point draws [dict get $levels supply_ma] mA, so the bias is not conducting there"
    }

    # every ramp the deck ran has a t90 entry and a data file
    set ramps {}
    dict for {key value} $levels {
        if {[regexp {^t90_(\d+us)$} $key -> ramp]} {
            lappend ramps $ramp
        }
    }
    if {[llength $ramps] == 0} {
        error "startup_post: $path names no ramp"
    }
    set ramps [lsort -dictionary $ramps]
    measure::read_levels $path [lmap ramp $ramps {string cat t90_ $ramp}]

    set results {}
    foreach ramp $ramps {
        set table [measure::read_table [file join $folder startup_$ramp.txt]]
        set names [dict get $table names]
        set ready [measure::ready_time [measure::column $table [lindex $names 0]] \
            [measure::column $table [lindex $names 1]] [dict get $levels t90_$ramp] \
            [dict get $levels level] $band]
        measure::figure t_ready_${ramp}_us [expr {$ready * 1e6}]
        lappend results [dict create ramp $ramp ready $ready]
    }
    set worst [measure::worst $results ready max]
    measure::figure t_ready_us [expr {[dict get $worst ready] * 1e6}]
    measure::figure worst_ramp_us [string trimright [dict get $worst ramp] us]
}
