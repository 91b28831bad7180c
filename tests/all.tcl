# all.tcl -- run every tests/*.test file and end with "N passed, N failed".
# Usage: tclsh tests/all.tcl [-file PATTERN] [other tcltest options]
# A skipped test is a failed one: every constraint a test file declares (kit, ngspice,
# patch, sta, yosys, gnuplot, ../shared) is something tests/run installs or names before it
# starts, so a skip here can only hide a check that never ran. A test file that fails to
# source counts as one failure. The scratch folder is build/tests-tmp, or USFX_TESTS_TMP
# where it is set (tests/repo-structure.test runs this file on planted test files there).
package require tcltest 2.5
set here [file dirname [file normalize [info script]]]
if {[info exists ::env(USFX_TESTS_TMP)] && $::env(USFX_TESTS_TMP) ne ""} {
    set tmp [file normalize $::env(USFX_TESTS_TMP)]
} else {
    set tmp [file join [file dirname $here] build tests-tmp]
}
file delete -force $tmp
file mkdir $tmp
set log [file join $tmp tests-[pid].log]
# The test files' TMPDIR: a short folder of this run's own (Yosys's ABC hangs where TMPDIR is
# long), which must be empty when the run ends: a file or folder a test leaves there is a
# failure, named.
set ttmp [file join /tmp usfx-t[pid]]
file delete -force $ttmp
file mkdir $ttmp
set ::env(TMPDIR) $ttmp
# Each test file runs in a process of its own, so one that crashes cannot take the others
# down; the main job they share runs once per session (see ::job in common.tcl).
set ::env(USFX_TEST_SESSION) [pid]-[clock milliseconds]
# Each file's own summary line (tcltest's "FILE:\tTotal ...", which runAllTests reads from
# the file's process) is counted here by name: a file that ends without one (an exit before
# cleanupTests) ran tests nobody counted, and is a failure like a file that does not source.
set ::ran {}
set ::summed {}
trace add variable ::tcltest::numTestFiles write {apply {args {
    if {![catch {uplevel 1 {set file}} f]} { lappend ::ran [file tail $f] }
}}}
trace add variable ::tcltest::numTests(Total) write {apply {args {
    if {[string match *runAllTests [lindex [info level -1] 0]] && ![catch {uplevel 1 {set testFile}} f]} {
        lappend ::summed [file tail $f]
    }
}}}
::tcltest::configure -testdir $here -tmpdir $tmp -singleproc 0 -outfile $log {*}$argv
::tcltest::runAllTests
close $::tcltest::outputChannel
set fh [open $log]
set text [read $fh]
close $fh
file delete $log
puts -nonewline $text
if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> t p s f]} {
    puts "all.tcl: no tcltest summary line in the test log"
    puts "0 passed, 1 failed"
    exit 1
}
if {$t == 0} {
    puts "all.tcl: no test ran"
    incr f
}
# Tests left out by the caller's own -match or -skip are not hidden checks; every other
# skip is (tcltest names the constraint of each).
set why {}
set hidden 0
foreach {- n c} [regexp -all -inline -line {^\t(\d+)\t(.+)$} $text] {
    if {$c in {userSpecifiedNonMatch userSpecifiedSkip}} continue
    lappend why "$c ($n)"
    incr hidden $n
}
if {$hidden > 0} {
    puts "all.tcl: $hidden test(s) skipped, each counted as failed; unmet constraints: [join $why {, }]"
    incr f $hidden
}
set broken [regexp -all {Test file error:} $text]
if {$broken} { incr f $broken }
set silent {}
foreach name $::ran {
    if {$name ni $::summed && ![regexp -line "^  [string map {. \\.} $name]\$" $text]} { lappend silent $name }
}
if {[llength $silent]} {
    puts "all.tcl: [join $silent {, }]: ended without a tcltest summary (exit before cleanupTests), counted as failed"
    incr f [llength $silent]
}
set left [lsort [glob -nocomplain -tails -directory $ttmp * .*]]
set left [lsearch -all -inline -not -regexp $left {^\.\.?$}]
if {[llength $left]} {
    puts "all.tcl: the tests left [join $left {, }] in TMPDIR, counted as one failure"
    incr f
}
file delete -force $ttmp
puts "$p passed, $f failed"
exit [expr {$f > 0 ? 1 : 0}]
