# Control logic bench: the RTL with the amplifier model, then power-up

source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] logic_check.tcl]

# The 10 MOhm shunt at IIN draws VCM / shunt beside the photocurrent
set settings [dict create vcm 0.312 za 10e3 zb 100e3 zc 1e6 current 0.8e-6 lsb 9.8e-9 shunt 10e6 tolerance 0.01]
set changes 16
set powerup_cases {}
for {set held 0} {$held < 16} {incr held} {
    lappend powerup_cases [format %04b $held]
}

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
    file copy -force [file join $root benches logic tia_ctl.sdf] $folder
    file copy -force $model [file join $folder tia_amp.osdi]

    # Changes under the model
    set rtl [file join $root rtl tia_ctl.sv]
    run $folder iverilog_cosim.log iverilog -g2012 -gspecify -o [file join $folder ctl_cosim.vvp] \
        [file join $root benches logic ctl_cosim.v] $rtl $cells
    cd $folder
    run $folder ngspice.log ngspice -b [file join $root benches logic ctl_run.sp]
    set history [logic::read_edges logic_edges.txt]
    set levels [logic::read_levels logic_levels.txt]
    set seen [llength [logic::changes $history]]
    if {$seen != $changes} {
        error "the edge log holds $seen changes of the inputs, not $changes"
    }
    set result [logic::judge $history $levels $settings]

    # Power-up with the inputs held
    cd $root
    run $folder iverilog_powerup.log iverilog -g2012 -gspecify -o [file join $folder powerup.vvp] \
        [file join $root benches logic powerup_tb.v] $rtl $cells
    cd $folder
    if {[catch {exec vvp -n powerup.vvp >& powerup.log} message]} {
        error "vvp failed on the power-up test ($message)"
    }
    set unknown [logic::count_unknown powerup.txt $powerup_cases]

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
