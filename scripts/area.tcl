# Area of the drawn core and estimates for the schematic blocks
#
# usage: tclsh scripts/area.tcl LEF DRAWN_CELL WIDTHxHEIGHT NETLIST...

# source and drain contact length added to every gate stripe, um
set contact_um 0.48

proc parameter {words name} {
    foreach word $words {
        if {[regexp -nocase "^${name}=(.+)\$" $word -> value]} {
            return [spice_number $value]
        }
    }
    error "area: no $name= in '$words'"
}

proc spice_number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "area: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scale [string tolower $suffix]]}]
}

proc read_lef_sizes {path} {
    if {![file readable $path]} {
        error "area: no LEF file $path"
    }
    set channel [open $path r]
    set sizes {}
    set macro ""
    while {[gets $channel line] >= 0} {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} continue
        if {$macro ne "" && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            dict set sizes $macro [expr {$width * $height}]
            set macro ""
        }
    }
    close $channel
    if {[dict size $sizes] == 0} {
        error "area: $path holds no MACRO with a SIZE"
    }
    return $sizes
}

# Device area of every subcircuit in a netlist, in um2
#
# Gate stripes with their source and drain contacts, resistor bodies, MIM
# plates and the LEF size of each standard cell. Wire loads take no area.
proc netlist_areas {path cells} {
    if {![file readable $path]} {
        error "area: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set areas {}
    set block ""
    foreach line [split [string map {"\n+" " "} $text] \n] {
        # xschem writes a top cell's own .subckt and .ends behind two stars
        regsub {^\*\*(\.subckt|\.ends)} $line {\1} line
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set block [lindex $words 1]
            dict set areas $block 0.0
            continue
        }
        if {$first in {.ends .end}} {
            set block ""
            continue
        }
        if {$block eq "" || [string index $first 0] ne "x"} continue
        set model ""
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} break
            set model $word
        }
        switch -glob -- $model {
            sg13_lv_nmos - sg13_lv_pmos {
                set w [expr {[parameter $words w] * 1e6}]
                set l [expr {[parameter $words l] * 1e6}]
                set fingers [parameter $words ng]
                set area [expr {$w * $l + $w * $::contact_um * ($fingers + 1) / $fingers}]
            }
            rhigh - rppd - rsil - cap_cmim {
                set area [expr {[parameter $words w] * [parameter $words l] * 1e12 * [parameter $words m]}]
            }
            cparasitic {
                set area 0
            }
            default {
                if {![dict exists $cells $model]} {
                    error "area: $path: device '$model' of [lindex $words 0] is neither a kit device nor a standard cell in the LEF"
                }
                set area [dict get $cells $model]
            }
        }
        dict set areas $block [expr {[dict get $areas $block] + $area}]
    }
    if {[dict size $areas] == 0} {
        error "area: $path holds no subcircuit"
    }
    return $areas
}

proc main {argv} {
    if {[llength $argv] < 4} {
        error "usage: tclsh scripts/area.tcl LEF DRAWN_CELL WIDTHxHEIGHT NETLIST..."
    }
    lassign $argv lef drawn size
    if {![regexp {^([0-9.]+)x([0-9.]+)$} $size -> width height]} {
        error "area: '$size' is not WIDTHxHEIGHT in um"
    }
    set cells [read_lef_sizes $lef]
    set areas {}
    foreach path [lrange $argv 3 end] {
        set areas [dict merge $areas [netlist_areas $path $cells]]
    }
    if {![dict exists $areas $drawn]} {
        error "area: no netlist holds the drawn cell $drawn"
    }
    # the drawn core's layout over its own device area scales the others
    set drawn_area [expr {$width * $height}]
    set factor [expr {$drawn_area / [dict get $areas $drawn]}]
    puts [format "%s_device_um2 = %.1f" $drawn [dict get $areas $drawn]]
    puts [format "%s_drawn_um2 = %.1f" $drawn $drawn_area]
    puts [format "layout_factor = %.3f" $factor]
    set total $drawn_area
    foreach block [lsort [dict keys $areas]] {
        if {$block eq $drawn} continue
        set estimate [expr {[dict get $areas $block] * $factor}]
        puts [format "%s_device_um2 = %.1f" $block [dict get $areas $block]]
        puts [format "%s_estimated_um2 = %.1f" $block $estimate]
        set total [expr {$total + $estimate}]
    }
    puts [format "total_um2 = %.1f" $total]
}

if {[catch {main $argv} message]} {
    puts stderr "error: $message"
    exit 1
}
