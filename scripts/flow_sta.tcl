# Worst slack of the routed control logic at each Liberty corner, run by openroad

foreach name {FLOW_RESULTS FLOW_SDC SLOW_LIB FAST_LIB} {
  if {![info exists ::env($name)]} {
    puts stderr "error: $name is not set"
    exit 1
  }
}

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef -corner slow $::env(FLOW_RESULTS)/6_final.spef
read_spef -corner fast $::env(FLOW_RESULTS)/6_final.spef
read_sdc $::env(FLOW_SDC)

# The enables hold themselves and release each other through their read-back,
# so the netlist is full of combinational loops, which OpenSTA would break at
# places of its own choosing. Each enable's own hold is cut, and only one
# range's ready gate is kept at a time, so that the sequence in which that
# range turns the others off is timed whole. With two ready gates in place
# STA would also chain one range's release into another's, which no input
# change can do.
set ranges {a b c}
foreach range $ranges {
  set_disable_timing -from B -to Y [get_cells u_hold_$range]
}
foreach kept $ranges {
  foreach range $ranges {
    if {$range ne $kept} {
      set_disable_timing [get_cells u_ready_$range]
    }
  }
  foreach corner {slow fast} {
    foreach delay {max min} {
      set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
      if {[llength $paths] == 0} {
        puts "slack $corner u_ready_$kept $delay none"
      } else {
        puts [format "slack %s %s %s %.4f" $corner u_ready_$kept $delay [get_property [lindex $paths 0] slack]]
      }
    }
  }
  foreach range $ranges {
    if {$range ne $kept} {
      unset_disable_timing [get_cells u_ready_$range]
    }
  }
}
