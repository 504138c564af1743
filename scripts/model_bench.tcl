# Model bench at one corner: block benches, fit, model against transistors

# ngspice finds the kit's OSDI devices only through signoff's start-up file,
# which SPICE_USERINIT_DIR points to, so the decks run with signoff's environment.

source [file join [file dirname [info script]] model_fit.tcl]

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    puts stderr "error: SIGNOFF_DIR is not set; the model bench runs under signoff"
    exit 1
}

namespace eval bench {
    variable root [pwd]
    variable osdi [file join $::env(SIGNOFF_DIR) tia_amp.osdi]
    variable model_top [file join [pwd] benches model tia_top_model.spice]
    variable transistor_top [file join [pwd] spice tia_top.spice]
}

# photodiode of the whole-IP benches
set photodiode_c 1.5e-12
set photodiode_r 10e6

# A deck for this corner: the bench's title, signoff's header and cells, then
# the bench with its includes made absolute. With a model file, tia_top is
# the model's and the model is loaded. Control lines given go first in the
# deck's control section.
proc bench::deck {source folder {model ""} {control {}}} {
    variable osdi
    variable model_top
    variable transistor_top
    if {![file readable $source]} {
        error "no bench deck $source"
    }
    set channel [open $source]
    set lines [split [read $channel] \n]
    close $channel
    set text [list [lindex $lines 0]]
    if {$model ne ""} {
        lappend text ".control" "pre_osdi $osdi" ".endc"
    }
    lappend text ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    if {$model ne ""} {
        lappend text ".include $model"
    }
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path]} {
            set path [file normalize [file join [file dirname $source] [string trim $path {"'}]]]
            if {$model ne "" && $path eq $transistor_top} {
                set path $model_top
            }
            set line ".include $path"
        }
        lappend text $line
        if {[regexp -nocase {^\.control\s*$} $line]} {
            lappend text {*}$control
        }
    }
    file mkdir $folder
    set channel [open [file join $folder run.sp] w]
    puts $channel [join $text \n]
    close $channel
}

# Runs a deck in its folder; a non-zero exit or an error line in its log fails
proc bench::simulate {folder} {
    set log [file join $folder run.log]
    set code [catch {exec sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$code} {
        error "ngspice failed in $folder: [string trim $message]; see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error\b|fatal\b)|aborted|timestep too small|no such command|unable to open} $line]
                && ![regexp {^\s*Error: no such vector index} $line]} {
            error "ngspice in $folder: [string trim $line]; see $log"
        }
    }
    return $text
}

# A figure printed by ngspice's print or echo as "name = number"
proc bench::printed {text name where} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value]
            || ![string is double -strict $value]} {
        error "$where printed no number for $name"
    }
    return $value
}

# Runs a post script on a folder and reads one of its figures
proc bench::post {script folder name args} {
    variable root
    if {[catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] [file join $root scripts $script] {*}$args 2>@1} output]} {
        error "$script on $folder failed: $output"
    }
    printed $output $name $script
}

proc bench::run {name source {model ""} {control {}}} {
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file delete -force $folder
    deck $source $folder $model $control
    list $folder [simulate $folder]
}

# .model card of the fitted parameters
proc bench::model_card {path parameters} {
    set channel [open $path w]
    puts $channel "* tia_amp parameters fitted at $::env(SIGNOFF_CORNER)"
    puts $channel ".model tiamod tia_amp"
    dict for {name value} $parameters {
        puts $channel "+ $name=[format %.6g $value]"
    }
    close $channel
}

# Loop gain of the model in range A from its closed-loop response: the
# amplifier's gain across its ports times Yf/(Yf + Yin), with Yf the range A
# branch and Yin the photodiode and the model's input capacitance. The
# switched-off branch's picosiemens are left out.
proc bench::model_loop {table parameters} {
    set pi [expr {acos(-1)}]
    lassign [fit::complex_column $table vout] frequencies out_re out_im
    lassign [fit::complex_column $table vin] - in_re in_im
    dict with parameters {}
    set real {}
    set imaginary {}
    foreach f $frequencies ore $out_re oim $out_im ire $in_re iim $in_im {
        set w [expr {2 * $pi * $f}]
        set gain [fit::cdiv [list [expr {-$ore}] [expr {-$oim}]] [list $ire $iim]]
        set zf [fit::cdiv [list $rf_a 0.0] [list 1.0 [expr {$w * $rf_a * $cf_a}]]]
        set yf [fit::cdiv {1.0 0.0} [list [expr {[lindex $zf 0] + $ron_a}] [lindex $zf 1]]]
        set total [list [expr {[lindex $yf 0] + 1.0 / $::photodiode_r}] \
            [expr {[lindex $yf 1] + $w * ($::photodiode_c + $cin)}]]
        lassign [fit::cmul $gain [fit::cdiv $yf $total]] re im
        lappend real $re
        lappend imaginary $im
    }
    measure::loop_margin $frequencies $real $imaginary
}

measure::main {
    switch -- $argv {
        "" { set compare 0 }
        compare { set compare 1 }
        default { error "model_bench: unknown arguments '$argv'; give none, or compare" }
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; the model bench runs under signoff"
        }
    }
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $bench::osdi] {
        if {![file readable $path]} {
            error "missing file $path"
        }
    }
    if {![info exists env(SPICE_USERINIT_DIR)]
            || ![file readable [file join $env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "no .spiceinit under SPICE_USERINIT_DIR, so ngspice would load none of the kit's devices"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    set here $env(SIGNOFF_DIR)
    set benches [file join $bench::root benches]

    # block benches
    lassign [bench::run amp_ol [file join $benches model amp_ol.sp]] amp_folder -
    lassign [bench::run amp_slew [file join $benches model amp_slew.sp]] slew_folder -
    lassign [bench::run fbnet [file join $benches model fbnet_ac.sp]] fbnet_folder -

    # The DAC's step is fitted only where the netlist holds tia_dac; otherwise
    # the model keeps its default step, and dac_fitted says so.
    set channel [open $env(SIGNOFF_NETLIST)]
    set netlist [read $channel]
    close $channel
    set dac_folder ""
    if {[regexp -nocase -line {^\s*\.subckt\s+tia_dac\s} $netlist]} {
        lassign [bench::run dac [file join $benches model dac_dc.sp]] dac_folder -
    } else {
        puts "note: no tia_dac in $env(SIGNOFF_NETLIST), so the DAC step is the model's default"
    }

    set fitted [fit::blocks $amp_folder $slew_folder $fbnet_folder $photodiode_c $photodiode_r $dac_folder]
    set parameters [dict get $fitted parameters]

    set card [file join $here tia_amp.params.spice]
    bench::model_card $card $parameters

    # Range A's bandwidth, the model's row, on the model and on the transistors.
    # With compare, every other figure of the comparison follows.
    set only_a {{set ac_ranges = 1}}
    if {$compare} {
        set only_a {}
    }
    lassign [bench::run model_ac [file join $benches ac.sp] $card $only_a] - model_text
    lassign [bench::run ac [file join $benches ac.sp] "" $only_a] - text
    set bw_a_model [bench::printed $model_text bw_a_mhz "the model's ac"]
    set bw_a [bench::printed $text bw_a_mhz "the transistors' ac"]

    set error {{model reference} {expr {100.0 * abs($model - $reference) / $reference}}}
    measure::figure bw_a_err_pct [apply $error $bw_a_model $bw_a]
    measure::figure bw_a_model_mhz $bw_a_model
    measure::figure bw_a_mhz $bw_a

    if {$compare} {
        foreach range {b c} {
            set model [bench::printed $model_text bw_${range}_mhz "the model's ac"]
            set reference [bench::printed $text bw_${range}_mhz "the transistors' ac"]
            measure::figure bw_${range}_err_pct [apply $error $model $reference]
            measure::figure bw_${range}_model_mhz $model
            measure::figure bw_${range}_mhz $reference
        }

        lassign [bench::run model_loop [file join $benches model model_loop.sp] $card] loop_folder -
        set margins {}
        foreach input {zero full} {
            lappend margins [bench::model_loop [fit::table $loop_folder loop_a_$input.txt] $parameters]
        }
        set pm_a_model [dict get [measure::worst $margins pm min] pm]
        lassign [bench::run stb [file join $benches stb.sp]] stb_folder -
        set pm_a [bench::post loop_post.tcl $stb_folder pm_a_deg pm_a=a_zero,a_full]
        measure::figure pm_a_err_deg [expr {abs($pm_a_model - $pm_a)}]
        measure::figure pm_a_model_deg $pm_a_model
        measure::figure pm_a_deg $pm_a

        lassign [bench::run model_settle [file join $benches settle.sp] $card] model_settle_folder -
        lassign [bench::run settle [file join $benches settle.sp]] settle_folder -
        foreach range {a c} {
            set model [bench::post settle_post.tcl $model_settle_folder ts_${range}_ns $range]
            set reference [bench::post settle_post.tcl $settle_folder ts_${range}_ns $range]
            measure::figure settle_${range}_err_pct [apply $error $model $reference]
            measure::figure settle_${range}_model_ns $model
            measure::figure settle_${range}_ns $reference
        }
    }

    # fitted parameters, and how well the two-pole form holds around each crossover
    dict for {name value} $parameters {
        measure::figure param_$name $value
    }
    foreach range {a b} {
        set amplifier [dict get $fitted fit_$range]
        measure::figure fit_fc_${range}_mhz [expr {[dict get $amplifier fc] / 1e6}]
        measure::figure fit_rms_${range}_db [dict get $amplifier rms_db]
        measure::figure fit_rms_${range}_deg [dict get $amplifier rms_deg]
        measure::figure slew_${range}_v_per_us [expr {[dict get $fitted slew_$range] / 1e6}]
    }
    foreach range {b c} {
        set string [dict get $fitted string_$range]
        measure::figure fit_cf_${range}_eff_pf [expr {[dict get $string cf_eff] * 1e12}]
        measure::figure fit_string_${range}_rms_db [dict get $string rms_db]
        measure::figure fit_string_${range}_rms_deg [dict get $string rms_deg]
    }
    measure::figure dac_fitted [expr {$dac_folder ne ""}]
}
