# Range control bench: the RTL with the amplifier model, then power-up

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] logic_check.tcl]

set settings [dict create vcm 0.312 za 10e3 zb 100e3 current 3e-6 tolerance 0.02]
set range_changes 4

proc run {folder log args} {
    if {[catch {exec {*}$args >& [file join $folder $log]} message]} {
        error "[lindex $args 0] failed ($message), see [file join $folder $log]"
    }
}

measure::main {
    set root [pwd]
    set folder [file normalize [measure::run_dir]]
    set cells [file join $root build logic kit_cells.v]
    set model [file join $root build model tia_amp.osdi]
    foreach tool {iverilog vvp ngspice} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed"
        }
    }
    if {![file exists $cells]} {
        error "$cells is missing; run make logic"
    }
    if {![file exists $model]} {
        error "$model is missing; run make model"
    }
    foreach stale {logic_edges.txt logic_levels.txt powerup.txt} {
        file delete [file join $folder $stale]
    }
    file copy -force [file join $root benches logic tia_rangectl.sdf] $folder
    file copy -force $model [file join $folder tia_amp.osdi]

    # Range changes under the model
    set rtl [file join $root rtl tia_rangectl.sv]
    run $folder iverilog_cosim.log iverilog -g2012 -gspecify -o [file join $folder rangectl_cosim.vvp] \
        [file join $root benches logic rangectl_cosim.v] $rtl $cells
    cd $folder
    run $folder ngspice.log ngspice -b [file join $root benches logic range_change.sp]
    set history [logic::read_edges logic_edges.txt]
    set levels [logic::read_levels logic_levels.txt]
    set result [logic::judge $history $levels $settings]
    set seen [llength [lindex [logic::range_changes $history] 1]]
    if {$seen != $range_changes} {
        error "the edge log holds $seen range changes, not $range_changes"
    }

    # Power-up with range_select held
    cd $root
    run $folder iverilog_powerup.log iverilog -g2012 -gspecify -o [file join $folder powerup.vvp] \
        [file join $root benches logic powerup_tb.v] $rtl $cells
    cd $folder
    if {[catch {exec vvp -n powerup.vvp >& powerup.log} message]} {
        error "vvp failed on the power-up test ($message)"
    }
    set unknown [logic::count_unknown powerup.txt {0 1}]

    foreach message [dict get $result messages] {
        puts "failed: $message"
    }
    measure::figure checks [dict get $result checks]
    measure::figure failures [dict get $result failures]
    measure::figure unknown_outputs $unknown
    if {[dict get $result checks] == 0} {
        error "the bench made no checks"
    }
}
