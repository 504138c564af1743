package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set casedir [file join $root tests cases area]

proc area_run {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root scripts area.tcl] \
        [file join $::casedir cells.lef] {*}$args 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

test area-known {device areas, the drawn factor and the estimates of known blocks} -body {
    lassign [area_run drawn 20.784x10 [file join $casedir drawn.spice] [file join $casedir blocks.spice]] code output
    list $code [figure $output drawn_device_um2] [figure $output layout_factor] \
        [figure $output plates_estimated_um2] [figure $output logic_estimated_um2] [figure $output total_um2]
} -result {0 103.9 2.000 160.0 21.8 389.6}

test area-drawn-larger {a drawn cell twice as large doubles the estimates} -body {
    lassign [area_run drawn 41.568x10 [file join $casedir drawn.spice] [file join $casedir blocks.spice]] code output
    list $code [figure $output layout_factor] [figure $output plates_estimated_um2]
} -result {0 4.000 320.0}

test area-unknown-device {a device that is neither a kit device nor a cell of the LEF fails} -body {
    lassign [area_run drawn 20.784x10 [file join $casedir drawn.spice] [file join $casedir unknown.spice]] code output
    list $code [string match "*npn13G2*neither*" $output]
} -result {1 1}

test area-garbled-number {a width that is not a number fails} -body {
    lassign [area_run drawn 20.784x10 [file join $casedir drawn.spice] [file join $casedir garbled.spice]] code output
    list $code [string match "*'2x' is not a number*" $output]
} -result {1 1}

test area-missing-netlist {a missing netlist fails} -body {
    lassign [area_run drawn 20.784x10 [file join $casedir drawn.spice] [file join $casedir none.spice]] code output
    list $code [string match "*no netlist*" $output]
} -result {1 1}

test area-no-drawn-cell {a drawn cell that no netlist holds fails} -body {
    lassign [area_run core 20.784x10 [file join $casedir blocks.spice]] code output
    list $code [string match "*no netlist holds the drawn cell core*" $output]
} -result {1 1}

test area-bad-size {a size that is not WIDTHxHEIGHT fails} -body {
    lassign [area_run drawn 20.784 [file join $casedir drawn.spice]] code output
    list $code [string match "*not WIDTHxHEIGHT*" $output]
} -result {1 1}

cleanupTests
