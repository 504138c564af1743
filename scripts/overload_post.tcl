# Recovery of the overload bench after a full-scale and an overload pulse

source [file join [file dirname [info script]] measure.tcl]

# band around the rest level, as a share of full scale
set share 0.01

measure::main {
    set folder [measure::run_dir]
    set levels [measure::read_levels [file join $folder overload_levels.txt] \
        {vcm rest zb full_scale release_full end_full release_over}]
    dict with levels {}
    if {$zb <= 0 || $full_scale <= 0} {
        error "overload_post: levels zb $zb and full_scale $full_scale are not those of a working IP"
    }
    if {!($release_full < $end_full && $end_full < $release_over)} {
        error "overload_post: the full-scale window $release_full to $end_full s must end before the overload's release at $release_over s"
    }

    set table [measure::read_table [file join $folder overload.txt]]
    set table [dict replace $table names [string tolower [dict get $table names]]]
    set times [measure::column $table time]
    set out [measure::column $table v(out)]
    set summing [measure::column $table v(iin)]
    set band [expr {$share * $full_scale * $zb}]

    # The full-scale pulse is judged up to the start of the overload.
    set window_times {}
    set window_out {}
    foreach t $times v $out {
        if {$t >= $end_full} break
        lappend window_times $t
        lappend window_out $v
    }
    set full [measure::settle_time $window_times $window_out $release_full $rest $band]
    set over [measure::settle_time $times $out $release_over $rest $band]
    measure::figure recover_full_ns [expr {$full * 1e9}]
    measure::figure recover_over_ns [expr {$over * 1e9}]
    measure::figure recover_extra_ns [expr {($over - $full) * 1e9}]

    # peaks from the end of the full-scale window on
    set out_peak [lindex $out 0]
    set excursion 0
    foreach t $times v $out s $summing {
        if {$t < $end_full} continue
        set out_peak [expr {max($out_peak, $v)}]
        set excursion [expr {max($excursion, abs($s - $vcm))}]
    }
    measure::figure out_peak_v $out_peak
    measure::figure summing_peak_mv [expr {$excursion * 1e3}]
}
