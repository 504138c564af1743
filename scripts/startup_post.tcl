# Start-up time of the startup bench, the slower of the two supply ramps
#
# The level is the deck's own operating point, where the IP must draw its
# bias current; a ramp that ends away from it fails the bench.

source [file join [file dirname [info script]] measure.tcl]

# output band and least supply current that shows the bias conducting
set band 5e-3
set conducting_ma 0.2

measure::main {
    set folder [measure::run_dir]
    set levels [measure::read_levels [file join $folder startup_levels.txt] {level supply_ma fast_t90 slow_t90}]
    if {[dict get $levels supply_ma] < $conducting_ma} {
        error "startup_post: the operating point draws [dict get $levels supply_ma] mA, so the bias is not conducting there"
    }
    set results {}
    foreach {ramp key} {1us fast_t90 100us slow_t90} {
        set table [measure::read_table [file join $folder startup_$ramp.txt]]
        set names [dict get $table names]
        set ready [measure::ready_time [measure::column $table [lindex $names 0]] \
            [measure::column $table [lindex $names 1]] [dict get $levels $key] [dict get $levels level] $band]
        measure::figure t_ready_${ramp}_us [expr {$ready * 1e6}]
        lappend results [dict create ramp $ramp ready $ready]
    }
    measure::figure t_ready_us [expr {[dict get [measure::worst $results ready max] ready] * 1e6}]
}
