# Writes the synthetic bench outputs that the measurement tests read.
# Every case is generated into a folder given by the test, from the formulas
# below, so each has a known answer.

namespace eval cases {}

proc cases::write {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.9e $value}] " "]
    }
    close $channel
}

# Two-pole loop gain A0 / ((1 + jf/f1)(1 + jf/f2)), times sign
proc cases::two_pole_loop {path a0 f1 f2 {sign 1}} {
    set rows {}
    for {set i 0} {$i <= 280} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 40.0)}]
        # (1 + j a)(1 + j b) = (1 - ab) + j (a + b)
        set a [expr {$f / $f1}]
        set b [expr {$f / $f2}]
        set dr [expr {1 - $a * $b}]
        set di [expr {$a + $b}]
        set d2 [expr {$dr * $dr + $di * $di}]
        lappend rows [list $f [expr {$sign * $a0 * $dr / $d2}] [expr {-$sign * $a0 * $di / $d2}]]
    }
    write $path " frequency t t" $rows
}

# A0 / ((1 + jf/f1)(1 - j f/(Q f0) - (f/f0)^2)): a right-half-plane pole pair
proc cases::unstable_pair_loop {path a0 f1 f0 q} {
    set rows {}
    for {set i 0} {$i <= 280} {incr i} {
        set f [expr {1e3 * 10 ** ($i / 40.0)}]
        set a [expr {$f / $f1}]
        set x [expr {$f / $f0}]
        # (1 + j a)(1 - x^2 - j x/q)
        set pr [expr {1 - $x * $x}]
        set pi [expr {-$x / $q}]
        set dr [expr {$pr - $a * $pi}]
        set di [expr {$pi + $a * $pr}]
        set d2 [expr {$dr * $dr + $di * $di}]
        lappend rows [list $f [expr {$a0 * $dr / $d2}] [expr {-$a0 * $di / $d2}]]
    }
    write $path " frequency t t" $rows
}

# Exact crossover and margin of the same loop, by bisection
proc cases::two_pole_answer {a0 f1 f2} {
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set gain [expr {$a0 / sqrt((1 + ($middle / $f1) ** 2) * (1 + ($middle / $f2) ** 2))}]
        if {$gain > 1} {set low $middle} else {set high $middle}
    }
    set pi [expr {acos(-1)}]
    set pm [expr {180 - (atan($low / $f1) + atan($low / $f2)) * 180 / $pi}]
    return [dict create fc $low pm $pm]
}

# First-order steps: up from low to high at rise, down at fall
proc cases::settle_run {folder tau_rise tau_fall} {
    set low 0.3
    set high 0.7
    set rise 100.5e-9
    set fall 501.5e-9
    set rows {}
    for {set i 0} {$i <= 1800} {incr i} {
        set t [expr {$i * 0.5e-9}]
        if {$t < $rise} {
            set v $low
        } elseif {$t < $fall} {
            set v [expr {$high - ($high - $low) * exp(-($t - $rise) / $tau_rise)}]
        } else {
            set start [expr {$high - ($high - $low) * exp(-($fall - $rise) / $tau_rise)}]
            set v [expr {$low + ($start - $low) * exp(-($t - $fall) / $tau_fall)}]
        }
        lappend rows [list $t $v]
    }
    write [file join $folder settle.txt] " time v(out)" $rows
    set channel [open [file join $folder settle_levels.txt] w]
    puts $channel "rise $rise fall $fall low $low high $high"
    close $channel
}

# Startup bench run: OUT rises from zero towards level with tau after t90
#
# taus holds a ramp time in us and its tau in s for each ramp; offsets may
# move a ramp's end level away from the operating point's.
proc cases::startup_run {folder taus {offsets {}} {supply_ma 1.2}} {
    set level 0.31
    set levels [open [file join $folder startup_levels.txt] w]
    puts $levels "level $level supply_ma $supply_ma"
    foreach {ramp tau} $taus {
        set t90 [expr {0.9e-6 * $ramp}]
        set stop [expr {$ramp * 1e-6 + 40e-6}]
        set final $level
        if {[dict exists $offsets $ramp]} {
            set final [expr {$level + [dict get $offsets $ramp]}]
        }
        set rows {}
        for {set i 0} {$i <= 4000} {incr i} {
            set t [expr {$i * $stop / 4000}]
            set v [expr {$t < $t90 ? 0 : $final * (1 - exp(-($t - $t90) / $tau))}]
            lappend rows [list $t $v]
        }
        write [file join $folder startup_${ramp}us.txt] " time v(out)" $rows
        puts $levels "t90_${ramp}us $t90"
    }
    close $levels
}

# Whole-IP run on the tran bench's schedule, with track errors planted
#
# OUT follows its level with a first-order lag, 10 ns in range A, 40 ns in
# range B and 150 ns in range C. Range C rests 30 mV above VCM, as the
# photodiode's shunt lifts it, and 80 mV lower with DAC code 8. The change
# from A to B at rest adds a 50 mV glitch decaying with 100 ns on OUT and a
# 10 mV one on the summing node. The sampled node equals OUT except at the
# track end given for each range, where the error given (a share of full
# scale) is added.
proc cases::tran_run {folder error_a end_a error_b end_b {error_c 0} {end_c 0}} {
    set vdd 1.2
    set vcm 0.3
    set zero_c 0.33
    set dark_c 0.25
    set z {a 1e4 b 1e5 c 1e6}
    set full {a 40e-6 b 4e-6 c 0.4e-6}
    set tau {a 10e-9 b 40e-9 c 150e-9}
    set stim_events {8.15 4 8.55 0 8.95 4 9.35 0 9.75 2 10.15 0 12.15 0.4 12.95 0 13.75 0.4
        14.55 0 16.15 0.4 20.15 0 21.15 4 21.55 0 26.75 0.04}

    # RANGE1 and RANGE0 at each edge, C to B through 11, and DARK3
    set pin_events {10.55 {0 1} 15.35 {0 0} 17.15 {0 1} 19.15 {0 0} 21.95 {1 0} 28.55 {1 1}
        28.553 {0 1}}
    set dark_events {23.55 1 25.15 0}

    set stim 0
    set pins {0 0}
    set dark 0
    set out $vcm
    set step 2e-9
    set rows {}
    for {set i 0} {$i <= 14700} {incr i} {
        set t [expr {$i * $step}]
        foreach {at value} $stim_events {
            if {abs($t - ($at * 1e-6 + 0.5e-9)) < $step / 2} {set stim $value}
        }
        foreach {at value} $pin_events {
            if {abs($t - ($at * 1e-6 + 0.5e-9)) < $step / 2} {set pins $value}
        }
        foreach {at value} $dark_events {
            if {abs($t - ($at * 1e-6 + 0.5e-9)) < $step / 2} {set dark $value}
        }
        lassign $pins range1 range0
        set range [expr {$range1 ? "c" : ($range0 ? "b" : "a")}]
        set base $vcm
        if {$range eq "c"} {
            set base [expr {$dark ? $dark_c : $zero_c}]
        }
        set level [expr {$base + $stim * 10e-6 * [dict get $z $range]}]
        set out [expr {$out + ($level - $out) * (1 - exp(-$step / [dict get $tau $range]))}]
        set glitch 0
        set summing $vcm
        set since [expr {$t - 10.550e-6}]
        if {$since >= 0} {
            set glitch [expr {0.05 * exp(-$since / 100e-9)}]
            set summing [expr {$vcm + 0.01 * exp(-$since / 100e-9)}]
        }
        set phase [expr {fmod($t, 200e-9)}]
        if {$phase < 1e-9} {
            set track [expr {$vdd * $phase / 1e-9}]
        } elseif {$phase < 100e-9} {
            set track $vdd
        } elseif {$phase < 101e-9} {
            set track [expr {$vdd * (101e-9 - $phase) / 1e-9}]
        } else {
            set track 0
        }
        set sampled [expr {$out + $glitch}]
        foreach {which error end} [list a $error_a $end_a b $error_b $end_b c $error_c $end_c] {
            if {abs($t - $end) < 4e-9} {
                set sampled [expr {$sampled + $error * [dict get $full $which] * [dict get $z $which]}]
            }
        }
        lappend rows [list $t [expr {$out + $glitch}] $sampled $stim [expr {$range1 * $vdd}] \
            [expr {$range0 * $vdd}] [expr {$dark * $vdd}] $track $summing]
    }
    write [file join $folder tran.txt] \
        " time v(out) v(xadc.samp) v(stim) v(range1) v(range0) v(dark3) v(track) v(iin)" $rows
    set channel [open [file join $folder tran_levels.txt] w]
    puts $channel "vdd $vdd vcm $vcm za 1e4 zb 1e5 zc 1e6 zero_c $zero_c dark_c $dark_c"
    close $channel
}

# Small GDSII streams for the layout reader, written record by record
proc cases::gds_record {type payload} {
    # data type byte: none, 2-byte or 4-byte integers, 8-byte reals or text
    set kinds {0x00 2 0x01 2 0x02 6 0x03 5 0x05 2 0x06 6 0x0D 2 0x0E 2 0x0F 3 0x10 3
        0x12 6 0x13 2 0x1A 1 0x1C 5}
    set kind [expr {[dict exists $kinds $type] ? [dict get $kinds $type] : 0}]
    return [binary format Scc [expr {[string length $payload] + 4}] $type $kind]$payload
}

proc cases::gds_real8 {value} {
    # excess-64 base-16, positive values only
    set exponent 64
    set mantissa [expr {abs($value)}]
    while {$mantissa >= 1.0} { set mantissa [expr {$mantissa / 16.0}]; incr exponent }
    while {$mantissa < 1.0 / 16.0} { set mantissa [expr {$mantissa * 16.0}]; incr exponent -1 }
    set bits [expr {wide(round($mantissa * 2.0**56))}]
    set bytes [binary format c $exponent]
    for {set shift 48} {$shift >= 0} {incr shift -8} {
        append bytes [binary format c [expr {($bits >> $shift) & 0xff}]]
    }
    return $bytes
}

# structures: list of {name elements}; an element is {boundary LAYER DATATYPE x1 y1 x2 y2},
# {path LAYER DATATYPE x1 y1 x2 y2}, {sref NAME x y ANGLE REFLECT} or {aref NAME x y COLUMNS ROWS DX DY}
# Coordinates are in nm (database unit 1 nm). With cut, the ENDLIB record is left off.
proc cases::gds {path structures {cut 0}} {
    set data [gds_record 0x00 [binary format S 600]]
    append data [gds_record 0x01 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append data [gds_record 0x02 "LIB\0"]
    append data [gds_record 0x03 [gds_real8 1e-3][gds_real8 1e-9]]
    foreach structure $structures {
        lassign $structure name elements
        append data [gds_record 0x05 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
        if {[string length $name] % 2} { append name \0 }
        append data [gds_record 0x06 $name]
        foreach element $elements {
            set kind [lindex $element 0]
            switch -- $kind {
                boundary - path {
                    lassign $element kind layer datatype x1 y1 x2 y2
                    append data [gds_record [expr {$kind eq "boundary" ? 0x08 : 0x09}] ""]
                    append data [gds_record 0x0D [binary format S $layer]]
                    append data [gds_record 0x0E [binary format S $datatype]]
                    if {$kind eq "path"} {
                        append data [gds_record 0x0F [binary format I 200]]
                        append data [gds_record 0x10 [binary format I4 [list $x1 $y1 $x2 $y2]]]
                    } else {
                        append data [gds_record 0x10 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
                    }
                }
                sref {
                    lassign $element kind sname x y angle reflect
                    append data [gds_record 0x0A ""]
                    if {[string length $sname] % 2} { append sname \0 }
                    append data [gds_record 0x12 $sname]
                    append data [gds_record 0x1A [binary format S [expr {$reflect ? 0x8000 : 0}]]]
                    if {$angle != 0} { append data [gds_record 0x1C [gds_real8 $angle]] }
                    append data [gds_record 0x10 [binary format I2 [list $x $y]]]
                }
                aref {
                    lassign $element kind sname x y columns rows dx dy
                    append data [gds_record 0x0B ""]
                    if {[string length $sname] % 2} { append sname \0 }
                    append data [gds_record 0x12 $sname]
                    append data [gds_record 0x13 [binary format S2 [list $columns $rows]]]
                    append data [gds_record 0x10 [binary format I6 [list $x $y \
                        [expr {$x + $columns * $dx}] $y $x [expr {$y + $rows * $dy}]]]]
                }
            }
            append data [gds_record 0x11 ""]
        }
        append data [gds_record 0x07 ""]
    }
    if {!$cut} {
        append data [gds_record 0x04 ""]
    }
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
}

# Overload bench run in range B: rest 0.3 V, a 0.4 V full-scale pulse that
# decays with tau_full after its release at 3 us, then an overload held at
# 1.2 V that stays there for delay after its release at 8 us before it decays
# with tau_over. The summing node dips 0.3 V below VCM during the overload.
proc cases::overload_run {folder tau_full delay tau_over {end 12e-6}} {
    set rest 0.3
    set release_full 3.0005e-6
    set release_over 8.0005e-6
    set rows {}
    for {set i 0} {$i * 0.5e-9 <= $end + 1e-15} {incr i} {
        set t [expr {$i * 0.5e-9}]
        set summing $rest
        if {$t < 1e-6} {
            set v $rest
        } elseif {$t < $release_full} {
            set v [expr {$rest + 0.4}]
        } elseif {$t < 6e-6} {
            set v [expr {$rest + 0.4 * exp(-($t - $release_full) / $tau_full)}]
        } elseif {$t < $release_over + $delay} {
            set v 1.2
            if {$t < $release_over} {
                set summing [expr {$rest - 0.3}]
            }
        } else {
            set v [expr {$rest + 0.9 * exp(-($t - $release_over - $delay) / $tau_over)}]
        }
        lappend rows [list $t $v $summing]
    }
    write [file join $folder overload.txt] " time v(out) v(iin)" $rows
    set channel [open [file join $folder overload_levels.txt] w]
    puts $channel "vcm $rest rest $rest zb 1e5 full_scale 4e-6 release_full $release_full end_full 6e-6 release_over $release_over"
    close $channel
}

# Train record of both ranges on a 50 ns grid: a 1 us pulse every 4 us, its
# heights cycling through 20%, 50% and 100% of full scale. Each track end holds
# the level of its input, plus a gain error (offset, in percent) and
# edge_error (a share of full scale in percent) on each sample that follows an
# edge. The hold phase after it carries a further 5% step.
proc cases::train_run {folder pulses errors {offset 0} {invert 0}} {
    set vdd 1.2
    set vcm 0.3
    set z {a 1e4 b 1e5}
    set full {a 40e-6 b 4e-6}
    set heights {0.2 0.5 1.0}
    set step 50e-9
    set count [expr {round($pulses * 4e-6 / $step)}]
    foreach which {a b} {
        set span [expr {[dict get $full $which] * [dict get $z $which]}]
        set edge_error [dict get $errors $which]
        set rows {}
        set held $vcm
        set previous 0
        for {set i 0} {$i <= $count} {incr i} {
            set t [expr {$i * $step}]
            set slot [expr {int($t / 4e-6)}]
            set within [expr {$t - $slot * 4e-6}]
            set stim [expr {$within > 1.1505e-6 && $within < 2.1505e-6
                ? [lindex $heights [expr {$slot % 3}]] : 0.0}]
            set phase [expr {$i % 4}]
            set track [expr {($phase == 1 || $phase == 2) ? $vdd : 0.0}]
            if {$invert} {
                set track [expr {$vdd - $track}]
            }
            if {$phase == 2} {
                set held [expr {$vcm + $stim * $span * (1 + $offset / 100.0)}]
                if {abs($stim - $previous) > 1e-6} {
                    set held [expr {$held + $edge_error / 100.0 * $span}]
                }
                set previous $stim
            }
            # the switch's step when it opens, which must not be read as the sample
            set sampled [expr {$phase == 1 ? $vcm + $stim * $span : $phase == 2 ? $held : $held + 0.05 * $span}]
            lappend rows [list $t $sampled $stim $track]
        }
        write [file join $folder train_$which.txt] " time v(xadc.samp) v(stim) v(track)" $rows
    }
    set channel [open [file join $folder train_levels.txt] w]
    puts $channel "vdd $vdd rest_a $vcm rest_b $vcm za 1e4 zb 1e5 fs_a 40e-6 fs_b 4e-6 period 200e-9 track_end 100e-9 first 1e-6 pulses $pulses pulse_period 4e-6"
    close $channel
}

# Wake bench run: after EN rises at 10 us the sampled output falls from
# rest + 0.3 V with tau; between track ends OUT carries a 20 mV kick that the
# samples must not see. end_offset moves the level that the run ends at.
proc cases::wake_run {folder tau {end_offset 0}} {
    set rest 0.31
    set rows {}
    for {set i 0} {$i <= 3000} {incr i} {
        set t [expr {$i * 10e-9}]
        if {$t < 10e-6} {
            set v 0
        } else {
            set v [expr {$rest + $end_offset + 0.3 * exp(-($t - 10e-6) / $tau)}]
        }
        set phase [expr {fmod($t, 200e-9)}]
        set out [expr {$phase > 140e-9 && $phase < 160e-9 ? $v + 0.02 : $v}]
        lappend rows [list $t $out $v]
    }
    write [file join $folder wake.txt] " time v(out) v(xadc.samp)" $rows
    set channel [open [file join $folder wake_levels.txt] w]
    puts $channel "rest $rest en_rise 10e-6 period 200e-9 track_end 100e-9"
    close $channel
}

# pd bench run of one range: EN rises at 3 us; shunt falls at release (or
# never, with ""), byp falls at bypass_end (or never, with "", or is low
# throughout, with "low"), 1.2 V supply, 10 us long
proc cases::pd_range {path release bypass_end} {
    set rows {}
    for {set i 0} {$i <= 1000} {incr i} {
        set t [expr {$i * 10e-9}]
        set en [expr {$t < 0.5e-6 || $t >= 3e-6 ? 1.2 : 0}]
        set shunt [expr {$t >= 0.5e-6 && ($release eq "" || $t < $release) ? 1.2 : 0}]
        if {$bypass_end eq "low"} {
            set bypass 0
        } else {
            set bypass [expr {$t >= 0.5e-6 && ($bypass_end eq "" || $t < $bypass_end) ? 1.2 : 0}]
        }
        lappend rows [list $t 0.7 0.31 $en $shunt $bypass]
    }
    write $path " time v(out) v(iin) v(en) v(xdut.xcore.shunt) v(xdut.xcore.byp)" $rows
}

proc cases::pd_run {folder release_a release_c {bypass_a ""} {bypass_c ""}} {
    pd_range [file join $folder pd_a.txt] $release_a $bypass_a
    pd_range [file join $folder pd_c.txt] $release_c $bypass_c
    set channel [open [file join $folder pd_levels.txt] w]
    puts $channel "vdd 1.2 en_rise 3e-6"
    close $channel
}
