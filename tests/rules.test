package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rules.tcl]
source [file join $root tests cases cases.tcl]
set casedir [file join $root tests cases rules]

# Runs the rule script on a layout, returns {exit-code output}
proc rules_run {layout} {
    set code [catch {exec [info nameofexecutable] [file join $::root scripts rules.tcl] $layout 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in: $output"
    }
    return $value
}

proc case_figures {name} {
    lassign [rules_run [file join $::casedir $name.rects]] code output
    if {$code} {
        return [list $code $output]
    }
    return [list $code [figure $output lu_b_worst_um] [figure $output wide_space_violations]]
}

# LU.b

test lu_b-19um {a tie 19 um away passes the 20 um rule} -body {
    case_figures tie_19um
} -result {0 19.000 0}

test lu_b-21um {a tie 21 um away is reported at 21 um} -body {
    case_figures tie_21um
} -result {0 21.000 0}

test lu_b-diagonal {distance is Euclidean to the tie's corner} -body {
    case_figures tie_diagonal
} -result {0 6.403 0}

test lu_b-between {the farthest point can lie inside the area} -body {
    case_figures tie_between
} -result {0 16.000 0}

test lu_b-far-last {two areas, the farther last: its distance is reported} -body {
    case_figures tie_far_last
} -result {0 13.000 0}

test lu_b-far-first {two areas, the farther first: its distance is reported} -body {
    case_figures tie_far_first
} -result {0 13.000 0}

test lu_b-wells {N+ inside an NWell and ties inside it are left out} -body {
    case_figures tie_wells
} -result {0 9.000 0}

test lu_b-no-tie {N+ with no substrate tie fails} -body {
    lassign [case_figures tie_none] code output
    list $code [string match "*no substrate tie*" $output]
} -result {1 1}

test lu_b-no-nplus {a layout with no N+ area fails} -body {
    lassign [case_figures tie_pplus_only] code output
    list $code [string match "*no N+ active area*" $output]
} -result {1 1}

# wide-metal spacing

test wide-m1-021-run11 {Metal1 0.21 um beside a wide line over 1.1 um violates} -body {
    lindex [case_figures m1_gap021_run11] 2
} -result 1

test wide-m1-021-vertical {the same pair stacked in y violates} -body {
    lindex [case_figures m1_gap021_run11_vertical] 2
} -result 1

test wide-m1-023-run11 {Metal1 0.23 um over 1.1 um passes} -body {
    lindex [case_figures m1_gap023_run11] 2
} -result 0

test wide-m1-021-run09 {Metal1 0.21 um over only 0.9 um passes} -body {
    lindex [case_figures m1_gap021_run09] 2
} -result 0

test wide-m1-narrow {a 0.3 um line is not wide, so 0.21 um passes} -body {
    lindex [case_figures m1_narrow_gap021] 2
} -result 0

test wide-m1-pieces {a line drawn as two abutting strips is judged whole} -body {
    lindex [case_figures m1_pieces] 2
} -result 1

test wide-m2-strips {a line drawn as strips of unequal length is judged by its union} -body {
    lindex [case_figures m2_strips] 2
} -result 1

test wide-m2-023 {Metal2 needs 0.24 um, so 0.23 um violates} -body {
    lindex [case_figures m2_gap023_run11] 2
} -result 1

test wide-m5-023 {Metal5 needs 0.24 um, so 0.23 um violates} -body {
    lindex [case_figures m5_gap023_run11] 2
} -result 1

test wide-10um-05 {10.5 um wide over 10.5 um needs 0.6 um, so 0.5 um violates} -body {
    lindex [case_figures m1_wide105_gap05_run105] 2
} -result 1

test wide-10um-065 {10.5 um wide over 10.5 um at 0.65 um passes} -body {
    lindex [case_figures m1_wide105_gap065_run105] 2
} -result 0

test wide-exact-space {a gap of exactly the rule's space passes} -body {
    lindex [case_figures m1_wide_gap_exact] 2
} -result 0

test wide-10um-narrower {9.5 um wide: only the 0.22 um rule applies, 0.5 um passes} -body {
    lindex [case_figures m1_wide95_gap05_run11] 2
} -result 0

test wide-10um-short-run {10.5 um wide over a 9.5 um run: 0.5 um passes} -body {
    lindex [case_figures m1_wide105_gap05_run95] 2
} -result 0

test wide-tm2-4um {TopMetal2 4 um beside a 6 um line over 60 um violates} -body {
    lindex [case_figures tm2_gap4_run60] 2
} -result 1

test wide-tm2-55um {TopMetal2 5.5 um over 60 um passes} -body {
    lindex [case_figures tm2_gap55_run60] 2
} -result 0

test wide-tm2-short-run {TopMetal2 4 um over a 45 um run passes} -body {
    lindex [case_figures tm2_gap4_run45] 2
} -result 0

# bad input

test input-missing {a missing layout fails} -body {
    lassign [rules_run [file join $casedir no_such_layout.rects]] code output
    list $code [string match "*no layout file*" $output]
} -result {1 1}

test input-garbled {a line of four fields fails} -body {
    lassign [case_figures garbled] code output
    list $code [string match "*line 2*" $output]
} -result {1 1}

test input-unknown-layer {an unknown layer name fails} -body {
    lassign [case_figures unknown_layer] code output
    list $code [string match "*Poly*" $output]
} -result {1 1}

# GDSII reader

test gds-flatten {a cell placed plain, rotated and mirrored, and as an array} -body {
    set path [makeFile {} flatten.gds]
    cases::gds $path {
        {unit {{boundary 8 0 0 0 1000 200} {boundary 63 0 0 0 50 50}}}
        {top {{sref unit 10000 0 0 0} {sref unit 0 10000 90 0} {sref unit 0 -10000 0 1}
              {aref unit 20000 0 2 1 3000 0}}}
    }
    set layout [gds::rectangles $path {8/0 Metal1}]
    lsort [dict get $layout Metal1]
} -result {{-0.2 10.0 0.0 11.0} {0.0 -10.2 1.0 -10.0} {10.0 0.0 11.0 0.2} {20.0 0.0 21.0 0.2} {23.0 0.0 24.0 0.2}}

test gds-cut {a stream without ENDLIB fails} -body {
    set path [makeFile {} cut.gds]
    cases::gds $path {{top {{boundary 8 0 0 0 1000 200}}}} 1
    list [catch {gds::rectangles $path {8/0 Metal1}} message] [string match "*ENDLIB*" $message]
} -result {1 1}

test gds-path {a path on a judged layer fails} -body {
    set path [makeFile {} path.gds]
    cases::gds $path {{top {{path 8 0 0 0 1000 0}}}}
    list [catch {gds::rectangles $path {8/0 Metal1}} message] [string match "*path*" $message]
} -result {1 1}

test gds-two-tops {two unreferenced structures fail} -body {
    set path [makeFile {} tops.gds]
    cases::gds $path {{one {{boundary 8 0 0 0 10 10}}} {two {{boundary 8 0 0 0 10 10}}}}
    list [catch {gds::rectangles $path {8/0 Metal1}} message] [string match "*2 top structures*" $message]
} -result {1 1}

test gds-missing {a missing stream fails} -body {
    list [catch {gds::rectangles /nonexistent/core.gds {8/0 Metal1}} message] [string match "*no layout file*" $message]
} -result {1 1}

cleanupTests
