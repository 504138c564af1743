# Settling error of every ADC sample in the pulse trains of the train record
#
# A sample is the 2 pF's voltage at the end of its track phase, against the
# static level of its range at the same input. The step that the sampling
# switch leaves when it opens belongs to the ADC, and the static offset to the
# trim, so neither is counted.

source [file join [file dirname [info script]] measure.tcl]

proc judge_range {folder which levels} {
    dict with levels {}
    set z [dict get $levels z$which]
    set rest [dict get $levels rest_$which]
    set span [expr {[dict get $levels fs_$which] * $z}]

    set table [measure::read_table [file join $folder train_$which.txt]]
    set table [dict replace $table names [string tolower [dict get $table names]]]
    set times [measure::column $table time]
    set sampled [measure::column $table v(xadc.samp)]
    set stim [measure::column $table v(stim)]
    set track [measure::column $table v(track)]

    # The data must lie on a grid that holds every track end and mid-hold point.
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    set per_period [expr {round($period / $step)}]
    if {$step <= 0 || $per_period < 4 || $per_period % 4 != 0
            || abs($per_period * $step - $period) > 1e-3 * $step} {
        error "train_post: train_$which.txt has a step of $step s, not a quarter of the $period s clock or finer"
    }
    set quarter [expr {$per_period / 4}]
    set count [llength $times]

    set errors {}
    set first_errors {}
    set pulses 0
    set previous_stim 0
    for {set k 0} {1} {incr k} {
        set t_end [expr {$track_end + $k * $period}]
        set index [expr {round($t_end / $step)}]
        if {$index + $quarter >= $count} break
        if {abs([lindex $times $index] - $t_end) > 1e-3 * $step} {
            error "train_post: train_$which.txt is not on a uniform grid near $t_end s"
        }
        set hold [expr {$index + $quarter}]
        if {[lindex $track [expr {$index - $quarter}]] < $vdd / 2 || [lindex $track $hold] > $vdd / 2} {
            error "train_post: train_$which.txt: the ADC does not track before $t_end s and hold after it"
        }
        set share [lindex $stim $index]
        if {$share > 1e-6 && $previous_stim <= 1e-6} {
            incr pulses
        }
        set edge [expr {abs($share - $previous_stim) > 1e-6}]
        set previous_stim $share
        if {$t_end < $first} continue

        set expected [expr {$rest + $share * $span}]
        set error [expr {([lindex $sampled $index] - $expected) / $span * 100}]
        lappend errors $error
        if {$edge} {
            lappend first_errors $error
        }
    }
    if {$pulses != $levels_pulses} {
        error "train_post: train_$which.txt holds $pulses pulses, the deck makes $levels_pulses"
    }
    if {[llength $first_errors] < 2 * $pulses - 1} {
        error "train_post: train_$which.txt: only [llength $first_errors] samples follow an edge"
    }

    set worst 0
    set sum 0
    foreach error $errors {
        set worst [expr {max($worst, abs($error))}]
        set sum [expr {$sum + $error}]
    }
    set mean [expr {$sum / [llength $errors]}]
    set squares 0
    foreach error $errors {
        set squares [expr {$squares + ($error - $mean) ** 2}]
    }
    set first_worst 0
    foreach error $first_errors {
        set first_worst [expr {max($first_worst, abs($error))}]
    }
    measure::figure pulses_$which $pulses
    measure::figure samples_$which [llength $errors]
    measure::figure err_${which}_worst_pct $worst
    measure::figure err_${which}_edge_pct $first_worst
    measure::figure err_${which}_mean_pct $mean
    measure::figure err_${which}_sigma_pct [expr {sqrt($squares / [llength $errors])}]
    return $worst
}

measure::main {
    set folder [measure::run_dir]
    set levels [measure::read_levels [file join $folder train_levels.txt] \
        {vdd rest_a rest_b za zb fs_a fs_b period track_end first pulses}]
    dict set levels levels_pulses [dict get $levels pulses]
    if {[dict get $levels za] <= 0 || [dict get $levels zb] / [dict get $levels za] < 5
            || [dict get $levels zb] / [dict get $levels za] > 20} {
        error "train_post: transimpedances [dict get $levels za] and [dict get $levels zb] are not those of a working IP"
    }
    set worst 0
    foreach which {a b} {
        set worst [expr {max($worst, [judge_range $folder $which $levels])}]
    }
    measure::figure err_worst_pct $worst
}
