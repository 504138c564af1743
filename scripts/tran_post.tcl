# Track error and range-change figures of the tran bench
#
# Every track phase that ends on a settled plateau is judged: the 2 pF must
# hold VCM + I*Z of the range at the end of the phase. Each range change
# reports the output's glitch outside the span from its old level to its new
# one, the time until the ADC samples are back within 1% of full scale, and
# the largest summing-node excursion.

source [file join [file dirname [info script]] measure.tcl]

# photocurrent per volt of stim, and each range's full-scale current
set amps_per_volt 10e-6
set full_scale {a 40e-6 b 4e-6}

# a plateau is judged once the input has held this long, and the range 1 us
set hold {a 140e-9 b 540e-9}
set range_hold 1e-6

# window after a change, the span of the glitch before the next track phase
# starts, the least judged track phases a range, and the end of start-up,
# before which nothing is judged
set window 0.8e-6
set glitch_span 45e-9
set edge_margin 2e-9
set least_samples 4
set first_judged 8e-6

proc last_change_before {changes t} {
    set found -1
    foreach change $changes {
        if {$change > $t} break
        set found $change
    }
    return $found
}

measure::main {
    set folder [measure::run_dir]
    set levels [measure::read_levels [file join $folder tran_levels.txt] {vdd vcm za zb}]
    set vdd [dict get $levels vdd]
    set vcm [dict get $levels vcm]
    set z [dict create a [dict get $levels za] b [dict get $levels zb]]

    # a failed operating point leaves levels that no working IP gives
    if {[info exists ::env(SIGNOFF_VDD)] && abs($vdd - $::env(SIGNOFF_VDD)) > 0.01} {
        error "tran_post: the levels were taken at VDD = $vdd V, not at the corner's $::env(SIGNOFF_VDD) V"
    }
    if {$vcm < 0.1 || $vcm > 0.6 || [dict get $z a] <= 0 || [dict get $z b] / [dict get $z a] < 5
            || [dict get $z b] / [dict get $z a] > 20} {
        error "tran_post: levels vcm $vcm V, za [dict get $z a], zb [dict get $z b] are not those of a working IP"
    }

    set table [measure::read_table [file join $folder tran.txt]]
    set table [dict replace $table names [string tolower [dict get $table names]]]
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set sampled [measure::column $table v(xadc.samp)]
    set stim [measure::column $table v(stim)]
    set range [measure::column $table v(range)]
    set track [measure::column $table v(track)]
    set summing [measure::column $table v(iin)]

    # input and range events
    set stim_changes {}
    set previous [lindex $stim 0]
    foreach t $times s $stim {
        if {abs($s - $previous) > 1e-6} {
            lappend stim_changes $t
        }
        set previous $s
    }
    set range_changes [lsort -real [concat \
        [measure::crossings $times $range [expr {$vdd / 2}] rise] \
        [measure::crossings $times $range [expr {$vdd / 2}] fall]]]
    if {[llength $range_changes] != 4} {
        error "tran_post: [llength $range_changes] range changes found, the deck makes 4"
    }

    # track phases on settled plateaus
    set track_ends [measure::crossings $times $track [expr {$vdd / 2}] fall]
    set errors {a {} b {}}
    foreach t_end $track_ends {
        set which [expr {[measure::value_at $times $range $t_end] > $vdd / 2 ? "b" : "a"}]
        if {$t_end - [last_change_before $range_changes $t_end] < $range_hold} continue
        if {$t_end < $first_judged} continue
        if {$t_end - [last_change_before $stim_changes $t_end] < [dict get $hold $which]} continue
        set current [expr {[measure::value_at $times $stim $t_end] * $amps_per_volt}]
        set expected [expr {$vcm + $current * [dict get $z $which]}]
        set span [expr {[dict get $full_scale $which] * [dict get $z $which]}]
        set error [expr {abs([measure::value_at $times $sampled $t_end] - $expected) / $span * 100}]
        dict lappend errors $which $error
    }
    set worst 0
    foreach which {a b} {
        set list [dict get $errors $which]
        if {[llength $list] < $least_samples} {
            error "tran_post: only [llength $list] judged track phases in range $which"
        }
        set largest [tcl::mathfunc::max {*}$list]
        measure::figure track_err_${which}_pct $largest
        measure::figure track_phases_$which [llength $list]
        set worst [expr {max($worst, $largest)}]
    }
    measure::figure track_err_pct $worst

    # range changes
    # The ADC kicks OUT at every track edge, so the glitch is read on OUT only
    # up to the next track phase, and the recovery on the track-end samples:
    # the time until every later sample in the window is within 1% of full
    # scale of the last one.
    set reported {}
    foreach change $range_changes {
        set which [expr {[measure::value_at $times $range [expr {$change + 5e-9}]] > $vdd / 2 ? "b" : "a"}]
        set direction [expr {$which eq "b" ? "ab" : "ba"}]
        set current [expr {[measure::value_at $times $stim $change] * $amps_per_volt}]
        set input [expr {$current < 0.1e-6 ? "rest" : "full"}]
        if {"$direction$input" in $reported} {
            error "tran_post: a second change $direction at $input input at $change s"
        }
        lappend reported $direction$input

        set ends [lmap t $track_ends {
            if {$t <= $change || $t > $change + $window} continue
            set t
        }]
        if {[llength $ends] < 2} {
            error "tran_post: fewer than two track phases end within $window s of the change at $change s"
        }
        set samples [lmap t $ends {measure::value_at $times $sampled $t}]
        set level [lindex $samples end]
        set band [expr {0.01 * [dict get $full_scale $which] * [dict get $z $which]}]
        set recovered [lindex $ends 0]
        foreach t $ends value $samples next [lrange $ends 1 end] {
            if {abs($value - $level) > $band && $next ne ""} {
                set recovered $next
            }
        }

        # A change at full scale moves OUT by the difference of the two ranges'
        # levels, which is the signal and not a glitch.
        set before [measure::value_at $times $out [expr {$change - $edge_margin}]]
        set low [expr {min($before, $level)}]
        set high [expr {max($before, $level)}]
        set glitch 0
        set excursion 0
        foreach t $times v $out s $summing {
            if {$t < $change - $edge_margin} continue
            if {$t > $change + $glitch_span} break
            set glitch [expr {max($glitch, $low - $v, $v - $high)}]
            set excursion [expr {max($excursion, abs($s - $vcm))}]
        }
        measure::figure glitch_${direction}_${input}_mv [expr {$glitch * 1e3}]
        measure::figure recover_${direction}_${input}_ns [expr {($recovered - $change) * 1e9}]
        measure::figure summing_${direction}_${input}_mv [expr {$excursion * 1e3}]
    }
}
