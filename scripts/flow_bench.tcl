# Control logic through the stock OpenROAD flow: violations and slack

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] flow_report.tcl]

measure::main {
    set start [clock seconds]
    if {[catch {exec make -s flow >@ stdout 2>@ stderr} message]} {
        error "make flow failed: $message"
    }
    set seconds [expr {[clock seconds] - $start}]

    set base build/flow
    set logs $base/logs/ihp-sg13g2/tia_ctl/base
    set reports $base/reports/ihp-sg13g2/tia_ctl/base
    foreach path [list $logs/6_report.log $base/results/ihp-sg13g2/tia_ctl/base/6_final.gds] {
        if {![file exists $path]} {
            error "the flow stopped before $path"
        }
    }
    set drc [flow::drc_violations $logs/5_2_route.log $reports/5_route_drc.rpt]
    set antenna [flow::antenna_violations $logs/5_2_route.log]
    set worst [flow::worst_slacks $base/sta.txt {slow fast} {u_ready_a u_ready_b u_ready_c}]

    measure::figure drc_violations $drc
    measure::figure antenna_violations $antenna
    measure::figure violations [expr {$drc + $antenna}]
    measure::figure slack_slow_ns [dict get $worst slow]
    measure::figure slack_fast_ns [dict get $worst fast]
    measure::figure run_time_s $seconds
}
