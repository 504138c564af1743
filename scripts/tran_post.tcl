# Track error and change figures of the tran bench
#
# Every track phase that ends on a settled plateau with the DAC at zero is
# judged: the 2 pF must hold the range's level for the input at the end of
# the phase. Each range change and each DAC step reports the output's glitch
# outside the span from its old level to its new one, on OUT and in the ADC
# samples, the time until the samples are back within 1% of full scale, and
# the largest summing-node excursion. A DAC step also reports how far its
# last sample lies from the level of its code.

source [file join [file dirname [info script]] measure.tcl]

# photocurrent per volt of stim, each range's full-scale current, and the
# DAC code that DARK3 alone sets
set amps_per_volt 10e-6
set full_scale {a 40e-6 b 4e-6 c 0.4e-6}
set dark_code 8

# a plateau is judged once the input has held this long, and the range this long
set hold {a 140e-9 b 540e-9 c 1.5e-6}
set range_hold {a 1e-6 b 1e-6 c 1.5e-6}

# window after a change into each range, the span of the glitch before the
# next track phase starts, and the least judged track phases a range
set window {a 0.8e-6 b 0.8e-6 c 1.6e-6}
set glitch_span 45e-9
set edge_margin 2e-9
set least_samples 4

# end of start-up, before which nothing is judged, and the most that
# RANGE1 and RANGE0 can lie apart within one change
set first_judged 8e-6
set skew 10e-9

# What the deck does, from the arguments in order: range changes named by
# the old and new range and the input (ab_rest, cb_full), and DAC steps in
# range C (dac_up, dac_down)
set changes_made {}
set dac_steps {}
foreach name $argv {
    if {[regexp {^dac_(up|down)$} $name -> step]} {
        lappend dac_steps $step
    } elseif {[regexp {^[abc][abc]_(rest|full)$} $name]} {
        lappend changes_made $name
    } else {
        puts stderr "error: tran_post: '$name' names no range change or DAC step"
        exit 1
    }
}
if {[llength $changes_made] == 0} {
    puts stderr "error: tran_post: name the deck's range changes"
    exit 1
}

proc last_change_before {changes t} {
    set found -1
    foreach change $changes {
        if {$change > $t} break
        set found $change
    }
    return $found
}

proc range_at {t} {
    global times range1 range0 vdd
    if {[measure::value_at $times $range1 $t] > $vdd / 2} {
        return c
    }
    if {[measure::value_at $times $range0 $t] > $vdd / 2} {
        return b
    }
    return a
}

proc edges {signal} {
    global times vdd
    return [lsort -real [concat [measure::crossings $times $signal [expr {$vdd / 2}] rise] \
        [measure::crossings $times $signal [expr {$vdd / 2}] fall]]]
}

measure::main {
    set folder [measure::run_dir]
    # the level of a DAC code is only needed where the deck steps the DAC
    set keys {vdd vcm za zb zc zero_c}
    if {[llength $dac_steps] > 0} {
        lappend keys dark_c
    }
    set levels [measure::read_levels [file join $folder tran_levels.txt] $keys]
    foreach key $keys {
        set $key [dict get $levels $key]
    }
    set z [dict create a $za b $zb c $zc]

    # a failed operating point leaves levels that no working IP gives
    if {[info exists ::env(SIGNOFF_VDD)] && abs($vdd - $::env(SIGNOFF_VDD)) > 0.01} {
        error "tran_post: the levels were taken at VDD = $vdd V, not at the corner's $::env(SIGNOFF_VDD) V"
    }
    if {$vcm < 0.1 || $vcm > 0.6 || $za <= 0 || $zb / $za < 5 || $zb / $za > 20
            || $zc / $zb < 5 || $zc / $zb > 20} {
        error "tran_post: levels vcm $vcm V, za $za, zb $zb, zc $zc are not those of a working IP"
    }
    if {abs($zero_c - $vcm) > 0.15} {
        error "tran_post: range C rests at $zero_c V, not as a working IP with VCM at $vcm V"
    }
    if {[info exists dark_c] && ($dark_c > $zero_c + 0.005 || $dark_c < $zero_c - 0.3)} {
        error "tran_post: range C rests at $dark_c V with DAC code $dark_code, not below its $zero_c V at code zero"
    }

    set table [measure::read_table [file join $folder tran.txt]]
    set table [dict replace $table names [string tolower [dict get $table names]]]
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set sampled [measure::column $table v(xadc.samp)]
    set stim [measure::column $table v(stim)]
    set range1 [measure::column $table v(range1)]
    set range0 [measure::column $table v(range0)]
    set dark [measure::column $table v(dark3)]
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
    set dark_changes [edges $dark]
    set input_changes [lsort -real [concat $stim_changes $dark_changes]]

    # each range change from its first pin edge to its last
    set groups {}
    foreach edge [lsort -real [concat [edges $range1] [edges $range0]]] {
        if {[llength $groups] > 0 && $edge - [lindex $groups end end] < $skew} {
            lset groups end end+1 $edge
        } else {
            lappend groups [list $edge]
        }
    }
    set range_changes [lmap group $groups {lindex $group 0}]

    # track phases on settled plateaus
    set track_ends [measure::crossings $times $track [expr {$vdd / 2}] fall]
    set errors {a {} b {} c {}}
    foreach t_end $track_ends {
        if {$t_end < $first_judged} continue
        set which [range_at $t_end]
        if {$t_end - [last_change_before $range_changes $t_end] < [dict get $range_hold $which]} continue
        if {$t_end - [last_change_before $input_changes $t_end] < [dict get $hold $which]} continue
        # The rows run with the DAC at zero. Range C's line starts from its
        # rest level at zero input, which the photodiode's shunt and any
        # leakage into IIN lift off VCM.
        if {[measure::value_at $times $dark $t_end] > $vdd / 2} continue
        set base [expr {$which eq "c" ? $zero_c : $vcm}]
        set current [expr {[measure::value_at $times $stim $t_end] * $amps_per_volt}]
        set expected [expr {$base + $current * [dict get $z $which]}]
        set span [expr {[dict get $full_scale $which] * [dict get $z $which]}]
        set error [expr {abs([measure::value_at $times $sampled $t_end] - $expected) / $span * 100}]
        dict lappend errors $which $error
    }
    set worst 0
    foreach which {a b c} {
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
    measure::figure offset_c_mv [expr {($zero_c - $vcm) * 1e3}]
    if {[info exists dark_c]} {
        measure::figure dark_step_c_mv [expr {($dark_c - $zero_c) * 1e3}]
    }

    # names of the changes
    set named {}
    foreach group $groups {
        set start [lindex $group 0]
        set old [range_at [expr {$start - $edge_margin}]]
        set new [range_at [expr {[lindex $group end] + 5e-9}]]
        if {$old eq $new} {
            error "tran_post: the range pins change at $start s, but the range stays $old"
        }
        set current [expr {[measure::value_at $times $stim $start] * $amps_per_volt}]
        set input [expr {$current < 0.1 * [dict get $full_scale c] ? "rest" : "full"}]
        lappend named $start $new ${old}${new}_$input
    }
    set found [lmap {start new name} $named {set name}]
    if {$found ne $changes_made} {
        error "tran_post: range changes '$found' found, the deck makes '$changes_made'"
    }
    if {[llength $dark_changes] != [llength $dac_steps]} {
        error "tran_post: [llength $dark_changes] DAC steps found, the deck makes [llength $dac_steps]"
    }
    foreach start $dark_changes name $dac_steps {
        if {[range_at $start] ne "c"} {
            error "tran_post: the DAC steps at $start s in range [range_at $start], where the levels hold no code"
        }
        lappend named $start c dac_$name
    }
    set every_change [lsort -real [concat $range_changes $input_changes]]

    # glitch, recovery and summing node of each change
    # The ADC kicks OUT at every track edge, so the glitch is read on OUT only
    # up to the next track phase, and the recovery on the track-end samples:
    # the time until every later sample in the window is within 1% of full
    # scale of the last one.
    foreach {change which name} $named {
        set ends [lmap t $track_ends {
            if {$t <= $change || $t > $change + [dict get $window $which]} continue
            set t
        }]
        if {[llength $ends] < 2} {
            error "tran_post: fewer than two track phases end within [dict get $window $which] s of the change at $change s"
        }
        foreach other $every_change {
            if {$other > $change + $skew && $other < [lindex $ends end]} {
                error "tran_post: the change at $other s falls within the window of the change $name at $change s"
            }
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

        # Range C recovers over several track phases, so what the ADC reads
        # outside the span is printed beside the glitch on OUT.
        set sampled_glitch 0
        foreach value $samples {
            set sampled_glitch [expr {max($sampled_glitch, $low - $value, $value - $high)}]
        }
        set glitch 0
        set excursion 0
        foreach t $times v $out s $summing {
            if {$t < $change - $edge_margin} continue
            if {$t > $change + $glitch_span} break
            set glitch [expr {max($glitch, $low - $v, $v - $high)}]
            set excursion [expr {max($excursion, abs($s - $vcm))}]
        }
        measure::figure glitch_${name}_mv [expr {$glitch * 1e3}]
        measure::figure sampled_glitch_${name}_mv [expr {$sampled_glitch * 1e3}]
        measure::figure recover_${name}_ns [expr {($recovered - $change) * 1e9}]
        measure::figure summing_${name}_mv [expr {$excursion * 1e3}]

        # a DAC step settles to the level of its code at rest
        if {[string match dac_* $name]} {
            set code_level [expr {$name eq "dac_up" ? $dark_c : $zero_c}]
            set span [expr {[dict get $full_scale c] * $zc}]
            measure::figure settle_err_${name}_pct [expr {abs($level - $code_level) / $span * 100}]
        }
    }
}
