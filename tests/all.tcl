# all.tcl -- run every tests/*.test file and end with "N passed, N failed".
# Usage: tclsh tests/all.tcl [-file PATTERN] [other tcltest options]
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
set tmp [file join [file dirname $here] build tests-tmp]
file delete -force $tmp
file mkdir $tmp
set log [file join $tmp tests-[pid].log]
# Each test file runs in a process of its own, so one that crashes cannot take the others
# down; the main job they share runs once per session (see ::job in common.tcl).
set ::env(USFX_TEST_SESSION) [pid]-[clock milliseconds]
::tcltest::configure -testdir $here -tmpdir $tmp -singleproc 0 -outfile $log {*}$argv
::tcltest::runAllTests
close $::tcltest::outputChannel
set fh [open $log]
set text [read $fh]
close $fh
file delete $log
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> t p s f]} {
    puts "0 passed, 1 failed"
    exit 1
}
# A test file that fails to source is an error too.
set broken [regexp -all {Test file error:} $text]
if {$broken} { incr f $broken }
puts "$p passed, $f failed"
exit [expr {$f > 0 ? 1 : 0}]
