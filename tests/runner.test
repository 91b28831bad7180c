# runner.test -- the test command itself: tests/all.tcl counts a skipped test, a test file
# that does not source, one that ends without its summary and a run of no test as failures,
# and tests/run names what it lacks (a tool, tcllib's json, ../shared) and fails before any
# test runs. Planted test files and stand-in tools are written here, into the scratch
# folder; the real ones are never touched.
source [file join [file dirname [info script]] common.tcl]

proc writefile {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}
set ::rtmp [file join [::tcltest::temporaryDirectory] runner]
file delete -force $::rtmp

# tests/all.tcl on a folder of planted test files, in a scratch folder of its own. Result:
# {exit-code last-line all.tcl's own lines}.
proc run_all {files} {
    set dir [file join $::rtmp cases-[incr ::rcount]]
    dict for {name text} $files { writefile [file join $dir $name] $text }
    set code [catch {exec env USFX_TESTS_TMP=[file join $::rtmp tmp-$::rcount] [info nameofexecutable] [file join $::usfx_root tests all.tcl] -testdir $dir 2>@1} out]
    set lines [split [string trim [regsub {\nchild process exited abnormally$} $out {}]] \n]
    return [list $code [lindex $lines end] [lsearch -all -inline $lines {all.tcl: *}]]
}
set ::head "package require tcltest 2.5\nnamespace import ::tcltest::*\n"
set ::pass "test p-1 {passes} -body {expr {1 + 1}} -result 2\n"

test runner-all-1 {control: planted files that all pass end "N passed, 0 failed" and exit 0} -body {
    run_all [dict create a.test "$::head$::pass\ncleanupTests\n" b.test "$::head[string map {p-1 q-1} $::pass]cleanupTests\n"]
} -result {0 {2 passed, 0 failed} {}}

test runner-all-2 {a skipped test (an unmet constraint) is a failure, named by its constraint} -body {
    run_all [dict create a.test "$::head$::pass\ntestConstraint nothere 0\ntest p-2 {skipped} -constraints nothere -body {expr 1} -result 1\ncleanupTests\n"]
} -result {1 {1 passed, 1 failed} {{all.tcl: 1 test(s) skipped, each counted as failed; unmet constraints: nothere (1)}}}

test runner-all-3 {a file that ends before its summary (exit 0 before cleanupTests) is a failure, named; the others still count} -body {
    run_all [dict create a.test "$::head$::pass\nexit 0\n" b.test "$::head[string map {p-1 q-1} $::pass]cleanupTests\n"]
} -result {1 {1 passed, 1 failed} {{all.tcl: a.test: ended without a tcltest summary (exit before cleanupTests), counted as failed}}}

test runner-all-4 {a file that does not source (an error at its top level) and one that exits non-zero are failures} -body {
    lrange [run_all [dict create a.test "$::head$::pass\nerror {planted: a broken test file}\n" \
        b.test "$::head[string map {p-1 q-1} $::pass]exit 3\n" c.test "$::head[string map {p-1 r-1} $::pass]cleanupTests\n"]] 0 1
} -result {1 {1 passed, 2 failed}}

test runner-all-5 {a run of no test is a failure, never "0 passed, 0 failed"} -body {
    run_all [dict create a.test "$::head\ncleanupTests\n"]
} -result {1 {0 passed, 1 failed} {{all.tcl: no test ran}}}

test runner-all-6 {a failing test is counted once} -body {
    lrange [run_all [dict create a.test "$::head$::pass\ntest p-2 {fails} -body {expr 1} -result 2\ncleanupTests\n"]] 0 1
} -result {1 {1 passed, 1 failed}}

# tests/run --check from a copy of the script in a scratch repo. shared: whether ../shared
# is there (a link to the real one); without: tools taken off PATH; fake: stand-ins put on
# it (name -> script text). Every other tool is the machine's own, reached through a folder
# of links. Result: {exit-code output}.
proc run_check {shared without fake} {
    set top [file join $::rtmp repo-[incr ::rcount]]
    file mkdir [file join $top repo tests]
    file copy [file join $::usfx_root tests run] [file join $top repo tests run]
    if {$shared} { file link -symbolic [file join $top shared] $::usfx_shared }
    set bin [file join $top bin]
    file mkdir $bin
    foreach d [split $::env(PATH) :] {
        foreach f [glob -nocomplain -directory $d -tails *] {
            if {$f in $without || [file exists [file join $bin $f]] || [dict exists $fake $f]} continue
            if {[file isdirectory [file join $d $f]] || ![file executable [file join $d $f]]} continue
            file link -symbolic [file join $bin $f] [file join $d $f]
        }
    }
    dict for {name text} $fake {
        writefile [file join $bin $name] $text
        file attributes [file join $bin $name] -permissions 0755
    }
    set code [catch {exec env PATH=$bin bash [file join $top repo tests run] --check 2>@1} out]
    return [list $code [string trim [regsub {\nchild process exited abnormally$} $out {}]]]
}
# A stand-in apt-get: `update` works, `install` logs what it was asked for and fails.
set ::aptget "#!/bin/sh\nif \[ \"\$1\" = update \]; then exit 0; fi\necho \"\$@\" >> \"\$(dirname \"\$0\")/apt.log\"\nexit 1\n"

test runner-run-1 {control: with every tool and ../shared, tests/run --check is ready} -body {
    run_check 1 {} {}
} -result {0 {tests/run: ready}}

test runner-run-2 {without ../shared tests/run names it and fails before any test} -body {
    run_check 0 {} {}
} -result {1 {tests/run: ../shared/spec/usfx.spec is missing: the specification and the references must sit beside the repo, in ../shared
0 passed, 1 failed}}

test runner-run-3 {a tool taken off PATH (ngspice) is asked of apt by its package name, and a failed install fails the run naming it} -body {
    lassign [run_check 1 {ngspice} [dict create apt-get $::aptget]] code out
    list $code [lrange [split $out \n] end-1 end]
} -result {1 {{tests/run: could not install ngspice} {0 passed, 1 failed}}}

test runner-run-4 {a tclsh without tcllib's json: tcllib is asked for, and its failed install fails the run} -body {
    set real [auto_execok tclsh]
    set fake "#!/bin/sh\nin=\$(cat)\ncase \"\$in\" in *json*) exit 1 ;; esac\nprintf '%s\\n' \"\$in\" | $real \"\$@\"\n"
    lassign [run_check 1 {} [dict create apt-get $::aptget tclsh $fake]] code out
    list $code [lrange [split $out \n] end-1 end]
} -result {1 {{tests/run: could not install tcllib} {0 passed, 1 failed}}}

file delete -force $::rtmp
cleanupTests
