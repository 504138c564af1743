# Block bench outputs with known answers for the model fit's tests, written by
# the formulas below in the layout that benches/model writes

namespace eval model_cases {
    variable pi [expr {acos(-1)}]

    # the answers
    variable amplifier_a {a0 600.0 gbw 250e6 p2 300e6 z 100e6}
    variable amplifier_b {a0 600.0 gbw 500e6 p2 200e6 z 60e6}
    variable branch_a {ron 75.0 rf 10e3 cf 0.3e-12 shunt 70e-15}
    variable branch_b {ron 750.0 rf 100e3 cf 0.15e-12 cstr 0.08e-12 shunt 66e-15}
    variable branch_c {ron 740.0 rf 1e6 cf 0.185e-12 cstr 0.75e-12 shunt 64e-15}
    variable dac {zero 0.2e-9 full 617.6e-9 cout 30e-15}
    variable cin_amp 0.6e-12
    variable rest {vcm 0.31 out 0.3105 supply 1.75}
    variable noise {white 12e-9 flicker 2e-10}
    variable slew_a 250e6
    variable slew_b 500e6
    variable reach {low 0.05 high 1.2}
}

proc model_cases::write {path header rows} {
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.12e $value}] " "]
    }
    close $channel
}

proc model_cases::frequencies {low high per_decade} {
    set result {}
    set steps [expr {round(log10($high / $low) * $per_decade)}]
    for {set i 0} {$i <= $steps} {incr i} {
        lappend result [expr {$low * 10 ** ($i / double($per_decade))}]
    }
    return $result
}

# open-loop gain as -out/in with the input admittance, as amp_ol.sp writes it
proc model_cases::amplifier {path values {sign 1}} {
    variable pi
    variable cin_amp
    set rows {}
    foreach f [frequencies 10 2e9 40] {
        lassign [fit::two_pole {*}[dict values $values] $f] re im
        lappend rows [list $f [expr {$sign * $re}] [expr {$sign * $im}] 0.0 [expr {2 * $pi * $f * $cin_amp}]]
    }
    write $path " frequency gain gain yin yin" $rows
}

# through admittance, gate voltage share and input admittance of both branches
proc model_cases::feedback {folder} {
    variable pi
    variable branch_a
    variable branch_b
    variable branch_c
    set through {}
    set input {}
    foreach f [frequencies 1e4 1e9 20] {
        set w [expr {2 * $pi * $f}]
        set row [list $f]
        set row_in [list $f]
        set mids {}
        foreach branch [list $branch_a $branch_b $branch_c] {
            dict with branch {}
            if {[dict exists $branch cstr]} {
                set y [fit::string_admittance $f $ron $cf $rf $cstr]
            } else {
                set zrc [fit::cdiv [list $rf 0.0] [list 1.0 [expr {$w * $rf * $cf}]]]
                set y [fit::cdiv {1.0 0.0} [list [expr {[lindex $zrc 0] + $ron}] [lindex $zrc 1]]]
            }
            lappend row {*}$y
            lappend mids [expr {[lindex $y 0] * $ron}] [expr {[lindex $y 1] * $ron}]
            lappend row_in [lindex $y 0] [expr {[lindex $y 1] + $w * $shunt}]
        }
        lappend through [concat $row $mids]
        lappend input $row_in
    }
    write [file join $folder fbnet_through.txt] \
        " frequency y_a y_a y_b y_b y_c y_c mid_a mid_a mid_b mid_b mid_c mid_c" $through
    write [file join $folder fbnet_input.txt] " frequency y_a y_a y_b y_b y_c y_c" $input
}

# output from the top down to the bottom and back at one slew rate
proc model_cases::slew {path rate} {
    variable reach
    dict with reach {}
    set rows {}
    for {set i 0} {$i <= 4200} {incr i} {
        set t [expr {$i * 1e-10}]
        if {$t < 20.2e-9} {
            set v $high
        } elseif {$t < 220.2e-9} {
            set v [expr {max($low, $high - $rate * ($t - 20.2e-9))}]
        } else {
            set v [expr {min($high, $low + $rate * ($t - 220.2e-9))}]
        }
        lappend rows [list $t $v]
    }
    write $path " time v(out)" $rows
}

# a whole set of block outputs in folder
proc model_cases::blocks {folder} {
    variable amplifier_a
    variable amplifier_b
    variable rest
    variable noise
    variable slew_a
    variable slew_b
    variable dac
    amplifier [file join $folder amp_ol_a.txt] $amplifier_a
    amplifier [file join $folder amp_ol_b.txt] $amplifier_b
    set channel [open [file join $folder amp_rest.txt] w]
    puts $channel $rest
    close $channel
    set rows {}
    foreach f [frequencies 100 1e8 10] {
        lappend rows [list $f [expr {sqrt([dict get $noise white] ** 2 + [dict get $noise flicker] / $f)}]]
    }
    write [file join $folder amp_noise.txt] " frequency en" $rows
    slew [file join $folder amp_slew_a.txt] $slew_a
    slew [file join $folder amp_slew_b.txt] $slew_b
    set channel [open [file join $folder amp_slew_times.txt] w]
    puts $channel "fall 20.2e-9 rise 220.2e-9 end 420e-9"
    close $channel
    feedback $folder
    set channel [open [file join $folder dac_levels.txt] w]
    puts $channel $dac
    close $channel
}
