# Waveform measurements for the anklet-tia benches

package require Tcl 8.6

namespace eval measure {
    namespace export read_table column loop_margin worst settle_time ready_time \
        crossings value_at
}

# ngspice wrdata table
#
# The benches write their data with wr_singlescale and wr_vecnames set, so a
# file is one header line of vector names and then rows of numbers. A complex
# vector takes two columns under the same name (real, then imaginary).
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 3} {
        error "measure: $path holds [llength $lines] lines, too few for a header and two rows"
    }
    set names [lindex $lines 0]
    if {[llength $names] < 2 || [string is double -strict [lindex $names 0]]} {
        error "measure: $path has no header of vector names"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != [llength $names]} {
            error "measure: $path line $number has not [llength $names] columns"
        }
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "measure: $path line $number: '$value' is not a number"
            }
        }
        lappend rows $line
    }
    return [dict create names $names rows $rows path $path]
}

# Column by name; occurrence 1 is the imaginary part of a complex vector
proc measure::column {table name {occurrence 0}} {
    set found [lsearch -all -exact [dict get $table names] $name]
    if {[llength $found] <= $occurrence} {
        error "measure: [dict get $table path] has no column $name"
    }
    set index [lindex $found $occurrence]
    return [lmap row [dict get $table rows] {lindex $row $index}]
}

# Phase margin of a loop gain T = re + j im
#
# T must be positive and above 1 at the lowest frequency, which is how the
# double-injection result of a negative feedback loop reads. The phase is
# unwrapped from there, every crossing of |T| = 1 is found by interpolation in
# log frequency, and the crossing with the smallest margin is returned. A
# margin above 180 deg means the phase rose on the way down, as right-half-plane
# poles of the opened loop make it do, and no single margin is then read.
proc measure::loop_margin {frequencies real imaginary} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $real] != $count || [llength $imaginary] != $count} {
        error "measure: loop gain needs matching frequency, real and imaginary lists"
    }
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous {}
    foreach f $frequencies re $real im $imaginary {
        if {$f <= 0} {
            error "measure: loop gain frequency $f is not positive"
        }
        lappend magnitudes [expr {hypot($re, $im)}]
        set phase [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} {set phase [expr {$phase - 360}]}
            while {$phase - $previous < -180} {set phase [expr {$phase + 360}]}
        }
        lappend phases $phase
        set previous $phase
    }
    if {[lindex $magnitudes 0] <= 1} {
        error "measure: loop gain [lindex $magnitudes 0] at the lowest frequency is not above 1"
    }
    if {abs([lindex $phases 0]) > 45} {
        error "measure: loop gain phase [lindex $phases 0] deg at the lowest frequency: not a negative feedback loop"
    }

    set best {}
    for {set i 1} {$i < $count} {incr i} {
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        if {($m0 - 1) * ($m1 - 1) > 0 || $m0 == $m1} continue
        if {$m1 == 1 && $i < $count - 1} continue
        set x0 [expr {log([lindex $frequencies [expr {$i - 1}]])}]
        set x1 [expr {log([lindex $frequencies $i])}]
        set share [expr {(0 - log($m0)) / (log($m1) - log($m0))}]
        set crossover [expr {exp($x0 + $share * ($x1 - $x0))}]
        set p0 [lindex $phases [expr {$i - 1}]]
        set phase [expr {$p0 + $share * ([lindex $phases $i] - $p0)}]
        set margin [expr {180 + $phase}]
        if {$margin > 180} {
            error "measure: loop phase [format %.1f $phase] deg at [format %.4g $crossover] Hz lies above zero: the opened loop has right-half-plane poles"
        }
        if {$best eq "" || $margin < [dict get $best pm]} {
            set best [dict create pm $margin fc $crossover]
        }
    }
    if {$best eq ""} {
        error "measure: loop gain never falls to 1 below [lindex $frequencies end] Hz"
    }
    return $best
}

# Worst of several results by one key: min or max
proc measure::worst {results key direction} {
    if {[llength $results] == 0} {
        error "measure: no results to pick the worst $key from"
    }
    set chosen [lindex $results 0]
    foreach result [lrange $results 1 end] {
        set value [dict get $result $key]
        set held [dict get $chosen $key]
        if {($direction eq "min" && $value < $held) || ($direction eq "max" && $value > $held)} {
            set chosen $result
        }
    }
    return $chosen
}

# Time after start until the signal stays within band of final
#
# The signal must be outside the band at start (a step was seen) and inside it
# at the last sample (it settled in the window); anything else is an error.
proc measure::settle_time {times values start final band} {
    if {$band <= 0} {
        error "measure: settling band $band is not positive"
    }
    set last -1
    set seen 0
    set index -1
    foreach t $times v $values {
        incr index
        if {$t < $start} continue
        if {$seen == 0 && abs($v - $final) <= $band} {
            error "measure: signal at $t s is already within $band of $final: no step"
        }
        incr seen
        if {abs($v - $final) > $band} {
            set last $index
        }
    }
    if {$seen < 2} {
        error "measure: fewer than two samples after $start s"
    }
    if {abs([lindex $values end] - $final) > $band} {
        error "measure: signal ends at [lindex $values end], outside $band of $final"
    }

    # interpolate the band crossing between the last outside and first inside sample
    set t0 [lindex $times $last]
    set t1 [lindex $times [expr {$last + 1}]]
    set v0 [lindex $values $last]
    set v1 [lindex $values [expr {$last + 1}]]
    set target [expr {$v0 > $final ? $final + $band : $final - $band}]
    set crossing [expr {$v1 == $v0 ? $t1 : $t0 + ($target - $v0) / ($v1 - $v0) * ($t1 - $t0)}]
    return [expr {$crossing - $start}]
}

# Time after start until the signal rests within band of level
#
# Unlike settle_time it accepts a signal that never left the band, and it
# fails if the signal ends outside the band, because then it rests elsewhere.
proc measure::ready_time {times values start level band} {
    if {[lindex $times end] <= $start} {
        error "measure: data ends at [lindex $times end] s, before $start s"
    }
    if {abs([lindex $values end] - $level) > $band} {
        error "measure: signal ends at [lindex $values end], more than $band from $level"
    }
    set last $start
    foreach t $times v $values {
        if {$t >= $start && abs($v - $level) > $band} {
            set last $t
        }
    }
    return [expr {$last - $start}]
}

# Times where a signal crosses level, falling or rising
proc measure::crossings {times values level direction} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set hit [expr {$direction eq "fall" ? ($v0 >= $level && $v < $level)
                                             : ($v0 <= $level && $v > $level)}]
        if {$hit} {
            lappend found [expr {$t0 + ($level - $v0) / ($v - $v0) * ($t - $t0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

# Linear interpolation of a sampled signal
proc measure::value_at {times values at} {
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "measure: $at s lies outside the data"
    }
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $at} {
            if {$t == $t0} {return $v}
            return [expr {$v0 + ($at - $t0) / ($t - $t0) * ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
}

# Run folder of the bench, from signoff's environment
proc measure::run_dir {} {
    if {![info exists ::env(SIGNOFF_DIR)] || ![file isdirectory $::env(SIGNOFF_DIR)]} {
        error "measure: SIGNOFF_DIR is not set to the bench's run folder"
    }
    return $::env(SIGNOFF_DIR)
}

# Key-value file the decks write with echo, e.g. "vcm 0.3 za 10000"
proc measure::read_levels {path keys} {
    if {![file readable $path]} {
        error "measure: no levels file $path"
    }
    set channel [open $path r]
    set words [string trim [read $channel]]
    close $channel
    if {[catch {dict size $words}]} {
        error "measure: $path is not a list of names and values"
    }
    foreach key $keys {
        if {![dict exists $words $key]} {
            error "measure: $path has no $key"
        }
        if {![string is double -strict [dict get $words $key]]} {
            error "measure: $path: $key '[dict get $words $key]' is not a number"
        }
    }
    return $words
}

proc measure::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Run a post script body; any error is reported and fails the bench
proc measure::main {body} {
    if {[catch {uplevel 1 $body} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
