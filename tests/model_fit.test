package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]
source [file join $root tests cases model_cases.tcl]

proc fresh {name} {
    set folder [makeDirectory $name]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc gain_data {values {sign 1}} {
    set folder [fresh gain]
    model_cases::amplifier [file join $folder amp_ol_x.txt] $values $sign
    fit::complex_column [fit::table $folder amp_ol_x.txt] gain
}

# amplifier

test amplifier-known-zero {a two-pole gain with its zero is recovered} -body {
    lassign [gain_data $model_cases::amplifier_a] f re im
    set result [fit::amplifier $f $re $im 30e6 120e6]
    lmap key {a0 gbw p2 z} {near [dict get $result $key] [dict get $model_cases::amplifier_a $key] 1e-4}
} -result {1 1 1 1}

test amplifier-known-values {the case's gain at 100 MHz is 600 sqrt2 / (240 x 1.054) = 3.35 at 45 - 89.8 - 18.4 = -63.2 deg} -body {
    lassign [fit::two_pole {*}[dict values $model_cases::amplifier_a] 100e6] re im
    list [format %.2f [expr {hypot($re, $im)}]] [format %.1f [expr {atan2($im, $re) * 180 / acos(-1)}]]
} -result {3.35 -63.2}

test amplifier-right-half-plane-zero {a right-half-plane zero comes out negative} -body {
    set values [dict replace $model_cases::amplifier_a z -100e6]
    lassign [gain_data $values] f re im
    set result [fit::amplifier $f $re $im 30e6 120e6]
    list [expr {[dict get $result z] < 0}] [near [dict get $result z] -100e6 1e-4] \
        [near [dict get $result p2] 300e6 1e-4]
} -result {1 1 1}

test amplifier-inverted {a gain of the wrong sign is rejected} -body {
    lassign [gain_data $model_cases::amplifier_a -1] f re im
    fit::amplifier $f $re $im 30e6 120e6
} -returnCodes error -match glob -result "*not the gain of an inverting amplifier*"

test amplifier-weighted {weights that favour one end leave an exact fit exact} -body {
    lassign [gain_data $model_cases::amplifier_a] f re im
    set weights [lmap x $f {expr {1e6 / ($x + 1e6)}}]
    set result [fit::amplifier $f $re $im 10e6 300e6 $weights]
    lmap key {gbw p2 z} {near [dict get $result $key] [dict get $model_cases::amplifier_a $key] 1e-4}
} -result {1 1 1}

test amplifier-weights-count {a weight list of the wrong length fails} -body {
    lassign [gain_data $model_cases::amplifier_a] f re im
    fit::amplifier $f $re $im 30e6 120e6 {1 1 1}
} -returnCodes error -match glob -result "*3 weights for*"

test amplifier-no-convergence {an iteration count too small to converge fails} -body {
    lassign [gain_data $model_cases::amplifier_a] f re im
    fit::amplifier $f $re $im 30e6 120e6 {} 2
} -returnCodes error -match glob -result "*no convergence in 2 iterations*"

test amplifier-band-outside {a band above the data fails} -body {
    lassign [gain_data $model_cases::amplifier_a] f re im
    fit::amplifier $f $re $im 5e9 2e10
} -returnCodes error -match glob -result "*fewer than 8 points*"

test weights-known {loop gain 1 at DC gives 1/2 x 1/2; loop gain 3 at the branch pole gives 1/4 x 3/4 / sqrt 2} -body {
    set weights [fit::closed_loop_weights [list 1e3 [expr {1e9 / (2 * acos(-1))}]] {1.0 3.0} {0.0 0.0} 1e3 1e-12]
    list [format %.4f [lindex $weights 0]] [format %.4f [lindex $weights 1]]
} -result {0.2500 0.1326}

# the other blocks

test feedback-known {gate, resistor and capacitor of a branch} -body {
    set folder [fresh feedback]
    model_cases::feedback $folder
    set table [fit::table $folder fbnet_through.txt]
    lassign [fit::complex_column $table y_a] f yr yi
    lassign [fit::complex_column $table mid_a] - mr mi
    set result [fit::feedback $f $yr $yi $mr $mi]
    list [near [dict get $result ron] 75 1e-6] [near [dict get $result rf] 10e3 1e-6] \
        [near [dict get $result cf] 0.3e-12 1e-3] [near [dict get $result fcf] 53.05e6 1e-3]
} -result {1 1 1 1}

test string-first-order {range C's string reads as Cf - cstr/6 at low frequency, 0.2 - 0.6/6 = 0.10 pF, and as 1/(Rf + Ron)} -body {
    set y [fit::string_admittance 1e3 700 0.2e-12 1e6 0.6e-12]
    list [format %.2f [expr {[lindex $y 1] / (2 * acos(-1) * 1e3) * 1e12}]] [near [lindex $y 0] [expr {1 / 1000700.0}] 1e-4]
} -result {0.10 1}

test feedback-string-known {gate, resistor, Cf and the string's capacitance of range C} -body {
    set folder [fresh string]
    model_cases::feedback $folder
    set table [fit::table $folder fbnet_through.txt]
    lassign [fit::complex_column $table y_c] f yr yi
    lassign [fit::complex_column $table mid_c] - mr mi
    set result [fit::feedback_string $f $yr $yi $mr $mi 1e4 20e6]
    list [near [dict get $result ron] 740 1e-6] [near [dict get $result rf] 1e6 1e-3] \
        [near [dict get $result cf] 0.185e-12 1e-3] [near [dict get $result cstr] 0.75e-12 1e-3] \
        [format %.3f [expr {[dict get $result cf_eff] * 1e12}]]
} -result {1 1 1 1 0.060}

test feedback-string-swapped {a branch whose gate share is the resistor's fails} -body {
    set folder [fresh swapped]
    model_cases::feedback $folder
    set table [fit::table $folder fbnet_through.txt]
    lassign [fit::complex_column $table y_c] f yr yi
    lassign [fit::complex_column $table mid_c] - mr mi
    fit::feedback_string $f $yr $yi [lmap m $mr {expr {$m * 2000}}] $mi 1e4 20e6
} -returnCodes error -match glob -result "*is not positive*"

test dac-known {a full code of 617.6 nA over 0.2 nA at zero is a step of 9.8 nA} -body {
    set folder [fresh dac]
    set channel [open [file join $folder dac_levels.txt] w]
    puts $channel "zero 0.2e-9 full 617.6e-9 cout 30e-15"
    close $channel
    set result [fit::dac $folder]
    list [format %.2f [expr {[dict get $result lsb] * 1e9}]] [format %.2f [expr {[dict get $result leak] * 1e9}]]
} -result {9.80 0.20}

test dac-reversed {full code below code zero fails} -body {
    set folder [fresh dac_reversed]
    set channel [open [file join $folder dac_levels.txt] w]
    puts $channel "zero 617.6e-9 full 0.2e-9 cout 30e-15"
    close $channel
    fit::dac $folder
} -returnCodes error -match glob -result "*at full code against*"

test dac-missing {a missing DAC run fails} -body {
    fit::dac [fresh dac_missing]
} -returnCodes error -match glob -result "*no levels file*dac_levels.txt"

test slew-known {a falling and a rising ramp at 250 V/us} -body {
    set folder [fresh slew]
    model_cases::slew [file join $folder slew.txt] 250e6
    set table [fit::table $folder slew.txt]
    set t [measure::column $table time]
    set v [measure::column $table v(out)]
    set falling [fit::slew $t $v 20.2e-9 220e-9]
    set rising [fit::slew $t $v 220.2e-9 420e-9]
    list [near [dict get $falling rate] 250e6 1e-3] [near [dict get $rising rate] 250e6 1e-3] \
        [format %.3f [dict get $falling final]] [format %.3f [dict get $rising final]]
} -result {1 1 0.050 1.200}

test noise-known {white and 1/f parts through two frequencies} -body {
    set f {1e5 1e6 1e7}
    set en [lmap x $f {expr {sqrt(1.44e-16 + 2e-10 / $x)}}]
    set result [fit::noise $f $en 1e5 1e7]
    list [near [dict get $result white] 12e-9 1e-9] [near [dict get $result flicker] 2e-10 1e-9]
} -result {1 1}

test noise-rising {noise that rises with frequency fails} -body {
    fit::noise {1e5 1e7} {1e-8 2e-8} 1e5 1e7
} -returnCodes error -match glob -result "*rises with frequency*"

# every block output together

test blocks-known {every parameter from a known set of block outputs} -body {
    set folder [fresh blocks]
    model_cases::blocks $folder
    set result [fit::blocks $folder $folder $folder 1.5e-12 10e6 $folder]
    set p [dict get $result parameters]
    list [near [dict get $p gbw_a] 250e6 1e-4] [near [dict get $p z_a] 100e6 1e-4] \
        [near [dict get $p p2_b] 200e6 1e-4] [near [dict get $p z_b] 60e6 1e-4] \
        [near [dict get $p rf_a] 10e3 1e-6] [near [dict get $p cf_a] 0.3e-12 1e-3] \
        [near [dict get $p cf_b] 0.15e-12 1e-3] [near [dict get $p cstr_b] 0.08e-12 1e-2] \
        [near [dict get $p rf_c] 1e6 1e-3] [near [dict get $p cf_c] 0.185e-12 1e-3] \
        [near [dict get $p ron_c] 740 1e-6] [near [dict get $p cstr_c] 0.75e-12 1e-3] \
        [near [dict get $p cin] 0.70e-12 1e-3] [near [dict get $p idd] 1.75e-3 1e-9] \
        [near [dict get $p itail] [expr {250e6 * 0.975e-12}] 1e-3] \
        [near [dict get $p cc_b] [expr {0.975e-12 / 2}] 1e-3] [near [dict get $p lsb] 9.8e-9 1e-9] \
        [format %.3f [dict get $p vout_low]] [format %.3f [dict get $p vout_high]]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0.050 1.200}

test blocks-without-dac {without a DAC run the step is not fitted} -body {
    set folder [fresh blocks_no_dac]
    model_cases::blocks $folder
    set p [dict get [fit::blocks $folder $folder $folder 1.5e-12 10e6] parameters]
    list [dict exists $p lsb] [near [dict get $p cin] 0.67e-12 1e-3]
} -result {0 1}

test blocks-missing {a block output that is missing fails} -body {
    set folder [fresh missing]
    model_cases::blocks $folder
    file delete [file join $folder amp_ol_b.txt]
    fit::blocks $folder $folder $folder 1.5e-12 10e6
} -returnCodes error -match glob -result "*no data file*amp_ol_b.txt"

test blocks-garbled {a block output with a word in place of a number fails} -body {
    set folder [fresh garbled]
    model_cases::blocks $folder
    set path [file join $folder fbnet_through.txt]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 5 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 5] {\1nan}]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    fit::blocks $folder $folder $folder 1.5e-12 10e6
} -returnCodes error -match glob -result "*line 6: 'nan' is not a number*"

test blocks-short-row {a block output with a row cut short fails} -body {
    set folder [fresh short]
    model_cases::blocks $folder
    set path [file join $folder amp_slew_a.txt]
    set channel [open $path a]
    puts $channel "4.2e-07"
    close $channel
    fit::blocks $folder $folder $folder 1.5e-12 10e6
} -returnCodes error -match glob -result "*has not 2 columns*"

test bench-outside-signoff {the bench stops with an error outside signoff} -body {
    set code [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER [info nameofexecutable] \
        [file join $root scripts model_bench.tcl] 2>@1} output]
    list $code [string match "error: SIGNOFF_DIR is not set*" $output]
} -result {1 1}

cleanupTests
