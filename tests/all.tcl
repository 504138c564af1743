# tcltest suite of the measurement scripts; exits 1 on any failed test

package require tcltest
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] anklet-tia-tests-[pid]]
file mkdir $scratch
tcltest::configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch \
    -singleproc 1 {*}$argv
tcltest::runAllTests
file delete -force $scratch
if {[llength $tcltest::failFiles] > 0} {
    puts stderr "failed test files: $tcltest::failFiles"
    exit 1
}
