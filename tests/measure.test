package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
source [file join $root tests cases cases.tcl]
set casedir [file join $root tests cases]

# Runs a post script on a folder, returns {exit-code output}
proc post {script folder args} {
    set code [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] \
        [file join $::root scripts $script] {*}$args 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc fresh {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    return $folder
}

# loop gain

test loop-two-pole {margin and crossover of a two-pole loop} -body {
    set folder [fresh two_pole]
    cases::two_pole_loop [file join $folder loop_x.txt] 1000 1e5 5e7
    set answer [cases::two_pole_answer 1000 1e5 5e7]
    lassign [post loop_post.tcl $folder pm=x] code output
    list $code [expr {abs([figure $output pm_deg] - [dict get $answer pm]) < 0.2}] \
        [expr {abs([figure $output fc_mhz] * 1e6 / [dict get $answer fc] - 1) < 0.01}]
} -result {0 1 1}

test loop-known-values {the two-pole answer is 38.8 deg at 62.5 MHz} -body {
    set answer [cases::two_pole_answer 1000 1e5 5e7]
    list [format %.1f [dict get $answer pm]] [format %.1f [expr {[dict get $answer fc] / 1e6}]]
} -result {38.8 62.5}

test loop-worst-first {the worse loop first, its margin is reported} -body {
    set folder [fresh worst_first]
    cases::two_pole_loop [file join $folder loop_low.txt] 1000 1e5 5e7
    cases::two_pole_loop [file join $folder loop_high.txt] 1000 1e5 5e8
    lassign [post loop_post.tcl $folder pm_a=low,high] code output
    list $code [expr {[figure $output pm_a_deg] == [figure $output pm_low_deg]}] \
        [expr {[figure $output pm_high_deg] > [figure $output pm_low_deg] + 10}] \
        [expr {[figure $output fc_a_mhz] == [figure $output fc_low_mhz]}]
} -result {0 1 1 1}

test loop-worst-last {the worse loop last, its margin is reported} -body {
    set folder [fresh worst_last]
    cases::two_pole_loop [file join $folder loop_low.txt] 1000 1e5 5e7
    cases::two_pole_loop [file join $folder loop_high.txt] 1000 1e5 5e8
    lassign [post loop_post.tcl $folder pm_a=high,low] code output
    list $code [expr {[figure $output pm_a_deg] == [figure $output pm_low_deg]}]
} -result {0 1}

test loop-inverted {a loop gain of the wrong sign fails} -body {
    set folder [fresh inverted]
    cases::two_pole_loop [file join $folder loop_x.txt] 1000 1e5 5e7 -1
    lassign [post loop_post.tcl $folder pm=x] code output
    list $code [string match "*not a negative feedback loop*" $output]
} -result {1 1}

test loop-low-gain {a loop gain below 1 everywhere fails} -body {
    set folder [fresh low_gain]
    cases::two_pole_loop [file join $folder loop_x.txt] 0.5 1e5 5e7
    lassign [post loop_post.tcl $folder pm=x] code output
    list $code [string match "*not above 1*" $output]
} -result {1 1}

test loop-no-crossing {a loop gain that never falls to 1 fails} -body {
    set folder [fresh no_crossing]
    cases::two_pole_loop [file join $folder loop_x.txt] 1e9 1e5 5e7
    lassign [post loop_post.tcl $folder pm=x] code output
    list $code [string match "*never falls to 1*" $output]
} -result {1 1}

test loop-rising-phase {a loop whose phase rises through crossover fails} -body {
    set folder [fresh rising]
    cases::unstable_pair_loop [file join $folder loop_x.txt] 1000 1e5 1e6 2
    lassign [post loop_post.tcl $folder pm=x] code output
    list $code [string match "*right-half-plane*" $output]
} -result {1 1}

test loop-missing {a missing loop file fails} -body {
    set folder [fresh missing]
    lassign [post loop_post.tcl $folder pm=x] code output
    list $code [string match "*no data file*" $output]
} -result {1 1}

foreach {name file pattern} {
    garbled loop_garbled.txt "*is not a number*"
    short-row loop_short_row.txt "*columns*"
    header-only loop_header_only.txt "*too few*"
} {
    test loop-$name "a $name loop file fails" -body {
        set folder [fresh $name]
        file copy [file join $casedir $file] [file join $folder loop_x.txt]
        lassign [post loop_post.tcl $folder pm=x] code output
        list $code [string match $pattern $output]
    } -result {1 1}
}

test loop-no-argument {no case list fails} -body {
    lassign [post loop_post.tcl [fresh none]] code output
    set code
} -result 1

# settling

test settle-rise-slower {first-order steps, rising slower} -body {
    set folder [fresh settle_rise]
    cases::settle_run $folder 10e-9 5e-9
    lassign [post settle_post.tcl $folder] code output
    # 1% of a first-order step is tau ln(100)
    list $code [expr {abs([figure $output ts_rise_ns] - 46.05) < 0.3}] \
        [expr {abs([figure $output ts_fall_ns] - 23.03) < 0.3}] \
        [expr {[figure $output ts_a_ns] == [figure $output ts_rise_ns]}]
} -result {0 1 1 1}

test settle-fall-slower {first-order steps, falling slower} -body {
    set folder [fresh settle_fall]
    cases::settle_run $folder 5e-9 12e-9
    lassign [post settle_post.tcl $folder] code output
    list $code [expr {abs([figure $output ts_fall_ns] - 55.26) < 0.3}] \
        [expr {[figure $output ts_a_ns] == [figure $output ts_fall_ns]}]
} -result {0 1 1}

test settle-not-settled {a step still moving at the end of its window fails} -body {
    set folder [fresh settle_slow]
    cases::settle_run $folder 200e-9 5e-9
    lassign [post settle_post.tcl $folder] code output
    list $code [string match "*outside*" $output]
} -result {1 1}

test settle-no-step {an output that never moves fails} -body {
    set times {0 1e-9 2e-9 3e-9}
    set values {0.5 0.5 0.5 0.5}
    catch {measure::settle_time $times $values 0.5e-9 0.5 0.004} message
    string match "*no step*" $message
} -result 1

test settle-missing-levels {a run folder without its levels fails} -body {
    set folder [fresh settle_missing]
    cases::settle_run $folder 10e-9 5e-9
    file delete [file join $folder settle_levels.txt]
    lindex [post settle_post.tcl $folder] 0
} -result 1

test settle-range-c {range c reads its own files and prints ts_c_ns} -body {
    set folder [fresh settle_c]
    cases::settle_run $folder 10e-9 5e-9
    file rename [file join $folder settle.txt] [file join $folder settle_c.txt]
    file rename [file join $folder settle_levels.txt] [file join $folder settle_c_levels.txt]
    lassign [post settle_post.tcl $folder c] code output
    list $code [expr {abs([figure $output ts_c_ns] - 46.05) < 0.3}] \
        [expr {abs([figure $output ts_c_fall_ns] - 23.03) < 0.3}]
} -result {0 1 1}

test settle-range-c-missing {asking for range c without its files fails} -body {
    set folder [fresh settle_c_missing]
    cases::settle_run $folder 10e-9 5e-9
    lassign [post settle_post.tcl $folder a c] code output
    list $code [string match "*settle_c_levels.txt*" $output]
} -result {1 1}

test settle-range-garbled {a range that is not one letter fails} -body {
    set folder [fresh settle_bad_range]
    cases::settle_run $folder 10e-9 5e-9
    lindex [post settle_post.tcl $folder ac] 0
} -result 1

# wake from power-down

test wake-known {sampled wake of a first-order return, kicks between samples ignored} -body {
    set folder [fresh wake]
    cases::wake_run $folder 1e-6
    lassign [post wake_post.tcl $folder] code output
    # 0.3 exp(-x/tau) reaches 5 mV at tau ln(60) = 4.094 us; the next track end is 4.1 us
    list $code [expr {abs([figure $output wake_us] - 4.1) < 1e-3}] [figure $output wake_samples] \
        [figure $output wake_settled_samples]
} -result {0 1 100 80}

test wake-slower {a three times slower return takes three times longer} -body {
    set folder [fresh wake_slow]
    cases::wake_run $folder 3e-6
    lassign [post wake_post.tcl $folder] code output
    # 3 us ln(60) = 12.283 us, next track end 12.3 us
    list $code [expr {abs([figure $output wake_us] - 12.3) < 1e-3}]
} -result {0 1}

test wake-ends-away {a run that ends 8 mV from rest is undecided and fails} -body {
    set folder [fresh wake_away]
    cases::wake_run $folder 1e-6 8e-3
    lassign [post wake_post.tcl $folder] code output
    list $code [string match "*not decided*" $output]
} -result {1 1}

test wake-settles-late {nine settled samples at the end are too few to decide} -body {
    set folder [fresh wake_late]
    # 4.445 us ln(60) = 18.199 us after EN's rise at 10 us, so the samples
    # from 28.3 us to the last at 29.9 us, nine of them, lie within the band
    cases::wake_run $folder 4.445e-6
    lassign [post wake_post.tcl $folder] code output
    list $code [string match "*not decided*" $output]
} -result {1 1}

test wake-no-levels {a run folder without its levels fails} -body {
    set folder [fresh wake_missing]
    cases::wake_run $folder 1e-6
    file delete [file join $folder wake_levels.txt]
    lindex [post wake_post.tcl $folder] 0
} -result 1

test wake-no-sample-column {a data file without the sampled node fails} -body {
    set folder [fresh wake_column]
    cases::wake_run $folder 1e-6
    set channel [open [file join $folder wake.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder wake.txt] w]
    puts -nonewline $channel [string map {v(xadc.samp) v(other)} $text]
    close $channel
    lindex [post wake_post.tcl $folder] 0
} -result 1

# hold and bypass after a wake

test pd-known {release and bypass times of each range from EN's rise} -body {
    set folder [fresh pd_known]
    cases::pd_run $folder 4.4e-6 5.2e-6 8e-6 9e-6
    lassign [post pd_post.tcl $folder] code output
    list $code [expr {abs([figure $output ready_a_us] - 1.4) < 0.02}] \
        [expr {abs([figure $output ready_c_us] - 2.2) < 0.02}] \
        [expr {abs([figure $output bypass_a_us] - 5.0) < 0.02}] \
        [expr {abs([figure $output bypass_c_us] - 6.0) < 0.02}]
} -result {0 1 1 1 1}

test pd-worst-first {the later release and the shorter bypass in range A are reported} -body {
    set folder [fresh pd_worst_first]
    cases::pd_run $folder 5.2e-6 4.4e-6 8e-6 9e-6
    lassign [post pd_post.tcl $folder] code output
    list $code [expr {abs([figure $output ready_us] - 2.2) < 0.02}] \
        [expr {abs([figure $output bypass_us] - 5.0) < 0.02}]
} -result {0 1 1}

test pd-worst-last {the later release and the shorter bypass in range C are reported} -body {
    set folder [fresh pd_worst_last]
    cases::pd_run $folder 4.4e-6 5.2e-6 9e-6 8e-6
    lassign [post pd_post.tcl $folder] code output
    list $code [expr {abs([figure $output ready_us] - 2.2) < 0.02}] \
        [expr {abs([figure $output bypass_us] - 5.0) < 0.02}]
} -result {0 1 1}

test pd-bypass-to-end {a bypass still on at the end of the run counts to the end} -body {
    set folder [fresh pd_bypass_on]
    cases::pd_run $folder 4.4e-6 4.4e-6
    lassign [post pd_post.tcl $folder] code output
    # the runs end at 10 us, 7 us after EN's rise
    list $code [expr {abs([figure $output bypass_us] - 7.0) < 0.02}]
} -result {0 1}

test pd-bypass-not-rearmed {a bypass that is low at EN's rise counts zero} -body {
    set folder [fresh pd_bypass_low]
    cases::pd_run $folder 4.4e-6 4.4e-6 8e-6 low
    lassign [post pd_post.tcl $folder] code output
    list $code [figure $output bypass_c_us] [figure $output bypass_us] \
        [expr {abs([figure $output bypass_a_us] - 5.0) < 0.02}]
} -result {0 0 0 1}

test pd-never-released {a run whose shunt never falls fails} -body {
    set folder [fresh pd_held]
    cases::pd_run $folder 4.4e-6 ""
    lassign [post pd_post.tcl $folder] code output
    list $code [string match "*never falls*" $output]
} -result {1 1}

test pd-no-range-c {a run folder without range C's file fails} -body {
    set folder [fresh pd_no_c]
    cases::pd_run $folder 4.4e-6 4.4e-6
    file delete [file join $folder pd_c.txt]
    lindex [post pd_post.tcl $folder] 0
} -result 1

test pd-garbled-levels {a levels file without the supply fails} -body {
    set folder [fresh pd_garbled]
    cases::pd_run $folder 4.4e-6 4.4e-6
    set channel [open [file join $folder pd_levels.txt] w]
    puts $channel "en_rise 3e-6"
    close $channel
    lindex [post pd_post.tcl $folder] 0
} -result 1

# start-up

# 0.31 exp(-t/tau) falls to 5 mV after tau ln(62), 4.127 tau
set ramps_known {1 1e-6 10 2e-6 30 1.5e-6 50 3e-6 100 2.5e-6 300 0.5e-6}

test startup-known-times {each ramp's time and the worst, from known taus} -body {
    set folder [fresh startup_known]
    cases::startup_run $folder $ramps_known
    lassign [post startup_post.tcl $folder] code output
    list $code [expr {abs([figure $output t_ready_1us_us] - 4.127) < 0.05}] \
        [expr {abs([figure $output t_ready_10us_us] - 8.254) < 0.05}] \
        [expr {abs([figure $output t_ready_30us_us] - 6.190) < 0.05}] \
        [expr {abs([figure $output t_ready_50us_us] - 12.381) < 0.05}] \
        [expr {abs([figure $output t_ready_100us_us] - 10.317) < 0.1}] \
        [expr {abs([figure $output t_ready_300us_us] - 2.063) < 0.1}] \
        [expr {[figure $output t_ready_us] == [figure $output t_ready_50us_us]}] \
        [figure $output worst_ramp_us]
} -result {0 1 1 1 1 1 1 1 50}

test startup-worst-first {the fastest ramp the slowest to rest} -body {
    set folder [fresh startup_first]
    cases::startup_run $folder {1 4e-6 10 1e-6 100 2e-6 300 1e-6}
    lassign [post startup_post.tcl $folder] code output
    list $code [expr {[figure $output t_ready_us] == [figure $output t_ready_1us_us]}] \
        [expr {abs([figure $output t_ready_us] - 16.508) < 0.05}] [figure $output worst_ramp_us]
} -result {0 1 1 1}

test startup-worst-last {the slowest ramp the slowest to rest} -body {
    set folder [fresh startup_last]
    cases::startup_run $folder {1 1e-6 10 2e-6 100 1e-6 300 4e-6}
    lassign [post startup_post.tcl $folder] code output
    list $code [expr {[figure $output t_ready_us] == [figure $output t_ready_300us_us]}] \
        [expr {abs([figure $output t_ready_us] - 16.508) < 0.15}] [figure $output worst_ramp_us]
} -result {0 1 1 300}

test startup-in-band {a ramp whose output is in the band at t90 counts zero} -body {
    set folder [fresh startup_band]
    cases::startup_run $folder {1 1e-6 300 1e-6}
    # the 300 us ramp rests long before its t90
    set channel [open [file join $folder startup_levels.txt] w]
    puts $channel "level 0.31 supply_ma 1.2 t90_1us 9e-07 t90_300us 0.00029"
    close $channel
    lassign [post startup_post.tcl $folder] code output
    list $code [figure $output t_ready_300us_us] [figure $output worst_ramp_us]
} -result {0 0 1}

test startup-wrong-level {a ramp that rests 40 mV off the operating point fails} -body {
    set folder [fresh startup_stuck]
    cases::startup_run $folder {1 1e-6 50 1e-6 300 1e-6} {50 -0.04}
    lassign [post startup_post.tcl $folder] code output
    list $code [string match "*more than*" $output]
} -result {1 1}

test startup-no-bias {an operating point without bias current fails} -body {
    set folder [fresh startup_dead]
    cases::startup_run $folder {1 1e-6 100 1e-6} {} 0.001
    lassign [post startup_post.tcl $folder] code output
    list $code [string match "*not conducting*" $output]
} -result {1 1}

test startup-missing-ramp {a ramp named in the levels without its data fails} -body {
    set folder [fresh startup_missing]
    cases::startup_run $folder {1 1e-6 50 1e-6 300 1e-6}
    file delete [file join $folder startup_50us.txt]
    lassign [post startup_post.tcl $folder] code output
    list $code [string match "*no data file*startup_50us.txt*" $output]
} -result {1 1}

test startup-no-ramp {levels that name no ramp fail} -body {
    set folder [fresh startup_none]
    cases::startup_run $folder {1 1e-6}
    set channel [open [file join $folder startup_levels.txt] w]
    puts $channel "level 0.31 supply_ma 1.2"
    close $channel
    lassign [post startup_post.tcl $folder] code output
    list $code [string match "*names no ramp*" $output]
} -result {1 1}

test startup-missing-levels {a run folder without its levels fails} -body {
    set folder [fresh startup_nolevels]
    cases::startup_run $folder {1 1e-6}
    file delete [file join $folder startup_levels.txt]
    lassign [post startup_post.tcl $folder] code output
    list $code [string match "*no levels file*" $output]
} -result {1 1}

test startup-garbled-levels {a garbled level fails} -body {
    set folder [fresh startup_garbled]
    cases::startup_run $folder {1 1e-6 100 1e-6}
    set channel [open [file join $folder startup_levels.txt] w]
    puts $channel "level 0.3x supply_ma 1 t90_1us 9e-07 t90_100us 9e-05"
    close $channel
    lassign [post startup_post.tcl $folder] code output
    list $code [string match "*not a number*" $output]
} -result {1 1}

test startup-garbled-t90 {a garbled ramp time fails} -body {
    set folder [fresh startup_garbled_t90]
    cases::startup_run $folder {1 1e-6 100 1e-6}
    set channel [open [file join $folder startup_levels.txt] w]
    puts $channel "level 0.31 supply_ma 1.2 t90_1us 9e-07 t90_100us nine"
    close $channel
    lassign [post startup_post.tcl $folder] code output
    list $code [string match "*t90_100us*not a number*" $output]
} -result {1 1}

test startup-garbled-data {a garbled row in a ramp's data fails} -body {
    set folder [fresh startup_garbled_data]
    cases::startup_run $folder {1 1e-6 100 1e-6}
    set path [file join $folder startup_100us.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lset lines 200 "1.0e-06 0.3q"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lassign [post startup_post.tcl $folder] code output
    list $code [string match "*is not a number*" $output]
} -result {1 1}

# whole-IP transient

# the changes and DAC steps that cases::tran_run makes, as the changes bench's
# post line names them
set changes_full {ab_rest ba_rest ab_full ba_full ac_rest cb_full dac_up dac_down}

test tran-range-b-worse {planted track errors, range B's the larger} -body {
    set folder [fresh tran_b]
    cases::tran_run $folder 0.005 9.1005e-6 0.012 14.3005e-6
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [format %.2f [figure $output track_err_a_pct]] [format %.2f [figure $output track_err_b_pct]] \
        [format %.2f [figure $output track_err_pct]]
} -result {0 0.50 1.20 1.20}

test tran-range-a-worse {planted track errors, range A's the larger} -body {
    set folder [fresh tran_a]
    cases::tran_run $folder 0.015 9.3005e-6 0.003 14.3005e-6
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [format %.2f [figure $output track_err_pct]] [format %.2f [figure $output track_err_b_pct]]
} -result {0 1.50 0.30}

test tran-glitch {glitch, recovery and summing-node excursion of the change at rest} -body {
    set folder [fresh tran_glitch]
    cases::tran_run $folder 0 0 0 0
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    # 50 mV decaying with 100 ns is 11 mV at the track end 151.5 ns after the
    # change and 1.5 mV at the next, 351.5 ns after it; the step from A to B
    # at full scale (40 ns) is 8.5 mV off at its first track end
    list $code [format %.1f [figure $output glitch_ab_rest_mv]] \
        [expr {abs([figure $output recover_ab_rest_ns] - 351.5) <= 2}] \
        [format %.1f [figure $output summing_ab_rest_mv]] \
        [expr {abs([figure $output recover_ab_full_ns] - 351.5) <= 2}] \
        [expr {abs([figure $output recover_ba_rest_ns] - 151.5) <= 2}]
} -result {0 50.0 1 10.0 1 1}

test tran-glitch-full {a change at full scale counts only what leaves the span of its two levels} -body {
    set folder [fresh tran_glitch_full]
    cases::tran_run $folder 0 0 0 0
    # A to B at 17.1505 us moves OUT from 0.34 V up to 0.70 V, B to A at
    # 19.1505 us back down; one sample of each goes 25 mV under 0.34 V and
    # 12 mV over 0.70 V
    set path [file join $folder tran.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set changed {}
    foreach line $lines {
        set t [lindex $line 0]
        if {[string is double -strict $t] && abs($t - 17.152e-6) < 0.5e-9} {
            set line [lreplace $line 1 1 0.315]
        } elseif {[string is double -strict $t] && abs($t - 19.152e-6) < 0.5e-9} {
            set line [lreplace $line 1 1 0.712]
        }
        lappend changed $line
    }
    set channel [open $path w]
    puts $channel [join $changed \n]
    close $channel
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [format %.1f [figure $output glitch_ab_full_mv]] [format %.1f [figure $output glitch_ba_full_mv]]
} -result {0 25.0 12.0}

test tran-unsettled-track {a track phase inside its hold time is not judged} -body {
    set folder [fresh tran_hold]
    # range B edge at 12.1505 us, track end 150 ns later
    cases::tran_run $folder 0 0 0.5 12.3005e-6
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [expr {[figure $output track_err_b_pct] < 0.01}]
} -result {0 1}

test tran-dead-levels {levels from a failed operating point fail} -body {
    set folder [fresh tran_dead]
    cases::tran_run $folder 0 0 0 0
    set channel [open [file join $folder tran_levels.txt] w]
    puts $channel "vdd 1.2 vcm 0.0009 za 19482 zb 74586 zc 745860 zero_c 0.003 dark_c 0.003"
    close $channel
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [string match "*not those of a working IP*" $output]
} -result {1 1}

test tran-truncated {a run cut short fails} -body {
    set folder [fresh tran_cut]
    cases::tran_run $folder 0 0 0 0
    set channel [open [file join $folder tran.txt] r]
    set lines [lrange [split [read $channel] \n] 0 5000]
    close $channel
    set channel [open [file join $folder tran.txt] w]
    puts $channel [join $lines \n]
    close $channel
    lindex [post tran_post.tcl $folder {*}$changes_full] 0
} -result 1

test tran-range-c-worse {planted track errors, range C's the larger} -body {
    set folder [fresh tran_c]
    # 1.55 us after the change from A to C at rest
    cases::tran_run $folder 0.005 9.1005e-6 0.003 14.3005e-6 0.014 23.5005e-6
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [format %.2f [figure $output track_err_c_pct]] [format %.2f [figure $output track_err_b_pct]] \
        [format %.2f [figure $output track_err_pct]] [figure $output track_phases_c]
} -result {0 1.40 0.30 1.40 4}

test tran-range-c-lesser {planted track errors, range C's below range B's, judged at full scale} -body {
    set folder [fresh tran_c_lesser]
    cases::tran_run $folder 0.005 9.1005e-6 0.012 14.3005e-6 0.006 28.3005e-6
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [format %.2f [figure $output track_err_c_pct]] [format %.2f [figure $output track_err_pct]]
} -result {0 0.60 1.20}

test tran-range-c-levels {range C is judged from its own rest level, and its offset and DAC step are printed} -body {
    set folder [fresh tran_c_levels]
    cases::tran_run $folder 0 0 0 0
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [expr {[figure $output track_err_c_pct] < 0.1}] [format %.1f [figure $output offset_c_mv]] \
        [format %.1f [figure $output dark_step_c_mv]]
} -result {0 1 30.0 -80.0}

test tran-dac-plateau {the DAC's plateau is read by its step's settling error, not by track} -body {
    set folder [fresh tran_dac_plateau]
    # 1.55 us after DAC code 8 is set, where range C rests 80 mV lower, the
    # last sample in the step's window
    cases::tran_run $folder 0 0 0 0 0.014 25.1005e-6
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [expr {[figure $output track_err_c_pct] < 0.1}] [format %.2f [figure $output settle_err_dac_up_pct]] \
        [expr {[figure $output settle_err_dac_down_pct] < 0.01}]
} -result {0 1 1.40 1}

test tran-range-c-unsettled {a range C track phase inside its hold time is not judged} -body {
    set folder [fresh tran_c_hold]
    # 1.35 us after the DAC is back at zero: past range B's hold, inside range C's
    cases::tran_run $folder 0 0 0 0 0.5 26.5005e-6
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [expr {[figure $output track_err_c_pct] < 0.1}]
} -result {0 1}

test tran-range-c-recovery {recovery after the changes into and out of range C and the DAC steps} -body {
    set folder [fresh tran_c_recovery]
    cases::tran_run $folder 0 0 0 0
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    # 30 mV from A's rest up to C's with 150 ns is 10.9 mV off at the track
    # end 151.5 ns after the change and 2.9 mV at the next; the DAC's 80 mV
    # is 7.7 mV off at 351.5 ns and 2.0 mV at 551.5 ns; 0.39 V from C's full
    # scale down to B's level with 40 ns is 8.9 mV off at 151.5 ns
    lmap name {ac_rest dac_up dac_down cb_full} {
        expr {round([figure $output recover_${name}_ns] / 10) * 10}
    }
} -result {350 550 550 350}

test tran-range-c-glitch {glitches of the change out of range C and of the DAC's step down} -body {
    set folder [fresh tran_c_glitch]
    cases::tran_run $folder 0 0 0 0
    # C to B at 28.549 us goes from 0.73 V down to 0.34 V, and one sample goes
    # 18 mV under; DAC code 8 to 0 at 25.149 us goes from 0.25 V up to 0.33 V,
    # and one sample goes 11 mV over
    set path [file join $folder tran.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set changed {}
    foreach line $lines {
        set t [lindex $line 0]
        if {[string is double -strict $t] && abs($t - 28.552e-6) < 0.5e-9} {
            set line [lreplace $line 1 1 0.322]
        } elseif {[string is double -strict $t] && abs($t - 25.152e-6) < 0.5e-9} {
            set line [lreplace $line 1 1 0.341]
        }
        lappend changed $line
    }
    set channel [open $path w]
    puts $channel [join $changed \n]
    close $channel
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [format %.1f [figure $output glitch_cb_full_mv]] [format %.1f [figure $output glitch_dac_down_mv]] \
        [expr {[figure $output glitch_ac_rest_mv] < 0.1}] [expr {[figure $output glitch_dac_up_mv] < 0.1}]
} -result {0 18.0 11.0 1 1}

test tran-sampled-glitch {the glitch the ADC samples read, outside the span of the two levels} -body {
    set folder [fresh tran_sampled_glitch]
    cases::tran_run $folder 0 0 0 0
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    # the 50 mV glitch of A to B at rest is 11.2 mV at its first track end,
    # 150 ns after it starts, less the 0.2 mV left at the last one in the
    # window; range C's rise from A's rest stays inside its span
    list $code [format %.1f [figure $output sampled_glitch_ab_rest_mv]] \
        [expr {[figure $output sampled_glitch_ac_rest_mv] < 0.1}]
} -result {0 11.0 1}

test tran-no-zc {levels without range C's transimpedance fail} -body {
    set folder [fresh tran_no_zc]
    cases::tran_run $folder 0 0 0 0
    set channel [open [file join $folder tran_levels.txt] w]
    puts $channel "vdd 1.2 vcm 0.3 za 1e4 zb 1e5 zero_c 0.33 dark_c 0.25"
    close $channel
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [string match "*has no zc*" $output]
} -result {1 1}

test tran-garbled-dark {a garbled DAC level fails} -body {
    set folder [fresh tran_garbled_dark]
    cases::tran_run $folder 0 0 0 0
    set channel [open [file join $folder tran_levels.txt] w]
    puts $channel "vdd 1.2 vcm 0.3 za 1e4 zb 1e5 zc 1e6 zero_c 0.33 dark_c 0.2S"
    close $channel
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [string match "*dark_c*is not a number*" $output]
} -result {1 1}

test tran-no-dark-column {a run without the DAC pin fails} -body {
    set folder [fresh tran_no_dark]
    cases::tran_run $folder 0 0 0 0
    set path [file join $folder tran.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open $path w]
    foreach line $lines {
        puts $channel [join [lreplace $line 6 6] " "]
    }
    close $channel
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [string match "*no column v(dark3)*" $output]
} -result {1 1}

test tran-skew-apart {RANGE1 and RANGE0 too far apart read as two changes, one of which keeps range C, and fail} -body {
    set folder [fresh tran_skew]
    cases::tran_run $folder 0 0 0 0
    # RANGE1 falls 40 ns after RANGE0 rises instead of 3 ns
    set path [file join $folder tran.txt]
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set changed {}
    foreach line $lines {
        set t [lindex $line 0]
        if {[string is double -strict $t] && $t > 28.553e-6 && $t < 28.59e-6} {
            set line [lreplace $line 4 4 1.2]
        }
        lappend changed $line
    }
    set channel [open $path w]
    puts $channel [join $changed \n]
    close $channel
    lassign [post tran_post.tcl $folder {*}$changes_full] code output
    list $code [string match "*the range stays c*" $output]
} -result {1 1}

# overload recovery

test overload-known {recovery after a full-scale pulse and an overload, from known decays} -body {
    set folder [fresh overload_known]
    cases::overload_run $folder 10e-9 200e-9 20e-9
    lassign [post overload_post.tcl $folder] code output
    list $code [expr {abs([figure $output recover_full_ns] - 46.05) < 0.5}] \
        [expr {abs([figure $output recover_over_ns] - 308.3) < 0.5}] \
        [expr {abs([figure $output recover_extra_ns] - 262.3) < 1}] \
        [figure $output out_peak_v] [figure $output summing_peak_mv]
} -result {0 1 1 1 1.2 300}

test overload-faster-than-full {an overload that recovers faster than the full-scale pulse reads a negative extra} -body {
    set folder [fresh overload_fast]
    cases::overload_run $folder 40e-9 0 5e-9
    lassign [post overload_post.tcl $folder] code output
    list $code [expr {abs([figure $output recover_full_ns] - 184.2) < 1}] \
        [expr {[figure $output recover_extra_ns] < -150}]
} -result {0 1 1}

test overload-stuck {an output that stays at the rail after the overload fails} -body {
    set folder [fresh overload_stuck]
    cases::overload_run $folder 10e-9 10e-6 20e-9
    lassign [post overload_post.tcl $folder] code output
    list $code [string match "*outside*" $output]
} -result {1 1}

test overload-full-unsettled {a full-scale pulse still decaying when the overload starts fails} -body {
    set folder [fresh overload_slow]
    cases::overload_run $folder 1e-6 200e-9 20e-9
    lassign [post overload_post.tcl $folder] code output
    list $code [string match "*outside*" $output]
} -result {1 1}

test overload-missing-levels {a run folder without its levels fails} -body {
    set folder [fresh overload_nolevels]
    cases::overload_run $folder 10e-9 200e-9 20e-9
    file delete [file join $folder overload_levels.txt]
    lassign [post overload_post.tcl $folder] code output
    list $code [string match "*no levels file*" $output]
} -result {1 1}

test overload-garbled-data {a garbled row in the waveform fails} -body {
    set folder [fresh overload_garbled]
    cases::overload_run $folder 10e-9 200e-9 20e-9
    set channel [open [file join $folder overload.txt] a]
    puts $channel "1.2e-05 nan 0.3"
    close $channel
    lassign [post overload_post.tcl $folder] code output
    list $code [string match "*not a number*" $output]
} -result {1 1}

# pulse train record

test train-range-b-worse {planted edge errors, range B's the larger} -body {
    set folder [fresh train_b]
    cases::train_run $folder 12 {a 0.5 b 2.0}
    lassign [post train_post.tcl $folder] code output
    list $code [figure $output pulses_a] [figure $output err_a_worst_pct] [figure $output err_a_edge_pct] \
        [figure $output err_b_worst_pct] [figure $output err_worst_pct]
} -result {0 12 0.5 0.5 2 2}

test train-range-a-worse {planted edge errors, range A's the larger} -body {
    set folder [fresh train_a]
    cases::train_run $folder 12 {a 2.0 b 0.5}
    lassign [post train_post.tcl $folder] code output
    list $code [figure $output err_a_worst_pct] [figure $output err_b_worst_pct] [figure $output err_worst_pct]
} -result {0 2 0.5 2}

test train-gain-error {a 1% gain error reads as a mean and no edge error} -body {
    set folder [fresh train_gain]
    cases::train_run $folder 12 {a 0 b 0} 1.0
    lassign [post train_post.tcl $folder] code output
    list $code [expr {[figure $output err_a_worst_pct] == 1}] [expr {[figure $output err_b_mean_pct] > 0.05}] \
        [expr {[figure $output err_b_sigma_pct] > 0.05}] [figure $output err_a_edge_pct]
} -result {0 1 1 1 1}

test train-inverted-track {a track signal of the wrong sense fails} -body {
    set folder [fresh train_inverted]
    cases::train_run $folder 12 {a 0 b 0} 0 1
    lassign [post train_post.tcl $folder] code output
    list $code [string match "*does not track*" $output]
} -result {1 1}

test train-short {a run with fewer pulses than the deck makes fails} -body {
    set folder [fresh train_short]
    cases::train_run $folder 12 {a 0 b 0}
    set channel [open [file join $folder train_levels.txt] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder train_levels.txt] w]
    puts $channel [string map {"pulses 12" "pulses 13"} $text]
    close $channel
    lassign [post train_post.tcl $folder] code output
    list $code [string match "*holds 12 pulses, the deck makes 13*" $output]
} -result {1 1}

test train-missing-range {a run folder without range B's data fails} -body {
    set folder [fresh train_missing]
    cases::train_run $folder 12 {a 0 b 0}
    file delete [file join $folder train_b.txt]
    lassign [post train_post.tcl $folder] code output
    list $code [string match "*no data file*train_b.txt*" $output]
} -result {1 1}

test tran-no-changes {a post line that names no range change fails} -body {
    set folder [fresh tran_no_changes]
    cases::tran_run $folder 0 0 0 0
    lindex [post tran_post.tcl $folder] 0
} -result 1

test tran-unknown-change {a post line with a garbled change name fails} -body {
    set folder [fresh tran_garbled_change]
    cases::tran_run $folder 0 0 0 0
    lassign [post tran_post.tcl $folder ab_rest ax_rest] code output
    list $code [string match "*ax_rest*" $output]
} -result {1 1}

test tran-fewer-changes {a run with more changes than the post line names fails} -body {
    set folder [fresh tran_fewer_changes]
    cases::tran_run $folder 0 0 0 0
    lassign [post tran_post.tcl $folder ab_rest ba_rest dac_up dac_down] code output
    list $code [string match "*range changes*found*" $output]
} -result {1 1}

test tran-no-dac-level {without DAC steps the levels need no dark_c} -body {
    set folder [fresh tran_no_dac]
    cases::tran_run $folder 0 0 0 0
    lassign [post tran_post.tcl $folder ab_rest ba_rest ab_full ba_full ac_rest cb_full] code output
    # the run still steps the DAC, which the post line does not name
    list $code [string match "*DAC steps found*" $output]
} -result {1 1}

cleanupTests
