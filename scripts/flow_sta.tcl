# Worst slack of the routed range control at each Liberty corner, run by openroad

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

# The cross-coupled NAND pair is a combinational loop, which OpenSTA would
# break at a place of its own choosing. We cut it at each NAND's read-back
# input in turn, so that both make-before-break sequences get timed.
foreach cut {u_nand_a u_nand_b} {
  set_disable_timing -from B -to Y [get_cells $cut]
  foreach corner {slow fast} {
    foreach delay {max min} {
      set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1]
      if {[llength $paths] == 0} {
        puts "slack $corner $cut $delay none"
      } else {
        puts [format "slack %s %s %s %.4f" $corner $cut $delay [get_property [lindex $paths 0] slack]]
      }
    }
  }
  unset_disable_timing -from B -to Y [get_cells $cut]
}
