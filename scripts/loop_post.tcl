# Phase margin and crossover from the loop-gain files of a bench
#
# usage: tclsh scripts/loop_post.tcl NAME=CASE,CASE ...
# Each CASE is the file loop_CASE.txt in the run folder. For every CASE it
# prints pm_CASE_deg and fc_CASE_mhz; for NAME, the worst margin of its cases
# as NAME_deg with that case's crossover (pm_a gives pm_a_deg and fc_a_mhz).

source [file join [file dirname [info script]] measure.tcl]

measure::main {
    if {[llength $argv] == 0} {
        error "loop_post: no NAME=CASE list given"
    }
    set folder [measure::run_dir]
    foreach group $argv {
        if {![regexp {^(pm\w*)=([\w,]+)$} $group -> name cases]} {
            error "loop_post: '$group' is not NAME=CASE,CASE with NAME starting pm"
        }
        set results {}
        foreach case [split $cases ,] {
            set table [measure::read_table [file join $folder loop_$case.txt]]
            set names [dict get $table names]
            set vector [lindex $names 1]
            set result [measure::loop_margin [measure::column $table [lindex $names 0]] \
                [measure::column $table $vector 0] [measure::column $table $vector 1]]
            measure::figure pm_${case}_deg [dict get $result pm]
            measure::figure fc_${case}_mhz [expr {[dict get $result fc] / 1e6}]
            lappend results $result
        }
        set worst [measure::worst $results pm min]
        measure::figure ${name}_deg [dict get $worst pm]
        measure::figure [regsub {^pm} $name fc]_mhz [expr {[dict get $worst fc] / 1e6}]
    }
}
