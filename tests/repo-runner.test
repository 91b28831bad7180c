# repo-runner.test -- the test command itself: tests/all.tcl counts a skipped test, a test file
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
proc run_all {files args} {
    set dir [file join $::rtmp cases-[incr ::rcount]]
    dict for {name text} $files { writefile [file join $dir $name] $text }
    set code [catch {exec env USFX_TESTS_TMP=[file join $::rtmp tmp-$::rcount] [info nameofexecutable] [file join $::usfx_root tests all.tcl] -testdir $dir {*}$args 2>@1} out]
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

test runner-all-7 {tests the caller leaves out with -match are not counted; a skip by constraint in the same run still is} -body {
    run_all [dict create a.test "$::head$::pass\ntest p-2 {other} -body {expr 1} -result 1\ntestConstraint nothere 0\ntest p-3 {skipped} -constraints nothere -body {expr 1} -result 1\ncleanupTests\n"] -match {p-1 p-3}
} -result {1 {1 passed, 1 failed} {{all.tcl: 1 test(s) skipped, each counted as failed; unmet constraints: nothere (1)}}}

test runner-all-8 {a test file that leaves a file in TMPDIR fails the run, naming it} -body {
    run_all [dict create a.test "$::head$::pass\nclose \[open \[file join \$::env(TMPDIR) left-behind.txt\] w\]\ncleanupTests\n"]
} -result {1 {1 passed, 1 failed} {{all.tcl: the tests left left-behind.txt in TMPDIR, counted as one failure}}}

test runner-all-6 {a failing test is counted once} -body {
    lrange [run_all [dict create a.test "$::head$::pass\ntest p-2 {fails} -body {expr 1} -result 2\ncleanupTests\n"]] 0 1
} -result {1 {1 passed, 1 failed}}

# tests/run --check from a copy of the script in a scratch repo. shared: whether ../shared
# is there (a link to the real one); without: tools taken off PATH; fake: stand-ins put on
# it (name -> script text). Every other tool is the machine's own, reached through a folder
# of links. Result: {exit-code output}.
proc run_check {shared without fake} {
    set top [file join $::rtmp repo-[incr ::rcount]]
    file mkdir [file join $top repo tests] [file join $top repo bin]
    file copy [file join $::usfx_root tests run] [file join $top repo tests run]
    file copy [file join $::usfx_root bin needs] [file join $top repo bin needs]
    if {$shared} { file link -symbolic [file join $top shared] $::usfx_shared }
    set bin [linkbin [file join $top bin] $without $fake]
    set code [catch {exec env PATH=$bin bash [file join $top repo tests run] --check 2>@1} out]
    return [list $code [string trim [regsub {\nchild process exited abnormally$} $out {}]]]
}
# A folder of links to every program on PATH but those in without, with stand-ins (name ->
# script text) in their place. Result: the folder.
proc linkbin {bin without fake} {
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
    return $bin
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

# The main job (bin/usfx run) on a PATH without one tool, with a stand-in apt-get whose
# install fails and a stand-in ngspice that only logs that it was started: it must refuse
# in one line naming the tool (or its package) before anything simulates, and write no
# output folder. Result: {exit-code output ngspice-started out-folder-exists}.
proc run_job_without {tool} {
    set top [file join $::rtmp job-[incr ::rcount]]
    set log [file join $top ngspice.log]
    set fake [dict create apt-get $::aptget]
    if {$tool ne "ngspice"} {
        dict set fake ngspice "#!/bin/sh\necho started >> $log\nexit 1\n"
    }
    set bin [linkbin [file join $top bin] [list $tool] $fake]
    set out [file join $top out]
    set code [catch {exec env PATH=$bin PDK_ROOT=$::env(PDK_ROOT) [info nameofexecutable] \
        [file join $::usfx_root bin usfx] run --sample ci --out $out --workers 1 2>@1} text]
    list $code [string trim [regsub {\nchild process exited abnormally$} $text {}]] \
        [file exists $log] [file exists $out]
}

foreach {tool line} {
    ngspice {usfx run: could not install ngspice}
    magic   {usfx run: could not install magic}
    netgen  {usfx run: could not install netgen-lvs}
    yosys   {usfx run: could not install yosys}
    gnuplot {usfx run: could not install gnuplot-nox}
    sta     {usfx run: OpenSTA (sta) is not on PATH and has no Debian package}
} {
    test runner-job-$tool "the main job without $tool refuses in one line naming it, before any ngspice starts and before it writes its output folder" -body {
        lassign [run_job_without $tool] code text started made
        list $code [lindex [split $text \n] end] $started $made
    } -result [list 1 $line 0 0]
}

test runner-job-control {control: with every tool there, the same stand-ins let the job go on to its first ngspice run (which the stand-in fails)} -body {
    lassign [run_job_without none] code text started made
    list $code $started $made
} -result {1 1 1}

# usfx::flow::preflight in a child tclsh whose PATH lacks tool. Result: the child's output.
proc preflight_without {tool} {
    set top [file join $::rtmp pre-[incr ::rcount]]
    set bin [linkbin [file join $top bin] [list $tool] {}]
    set script [file join $top pre.tcl]
    writefile $script "lappend auto_path [list [file join $::usfx_root lib]]
package require usfx::flow
if {\[catch {usfx::flow::preflight \[usfx::config::job {}\]} m o\]} { puts \"\[dict get \$o -errorcode\]: \$m\" } else { puts ok }
"
    string trim [exec env PATH=$bin [info nameofexecutable] $script]
}

test runner-preflight-1 {the flow's own check, for a caller that did not run bin/needs: each tool off PATH is named with its package; control: all there} -body {
    lmap t {none ngspice magic netgen sta yosys gnuplot} { preflight_without $t }
} -result {ok {USFX TOOL: ngspice is not on PATH (Debian package ngspice)} {USFX TOOL: magic is not on PATH (Debian package magic)} {USFX TOOL: netgen is not on PATH (Debian package netgen-lvs)} {USFX TOOL: sta is not on PATH (Debian package none: OpenSTA must be there already)} {USFX TOOL: yosys is not on PATH (Debian package yosys)} {USFX TOOL: gnuplot is not on PATH (Debian package gnuplot-nox)}}

test runner-ci-1 {.ci/run clears what would point the tests at an earlier job: its tests/run sees no USFX_TEST_JOB} -body {
    set top [file join $::rtmp ci-[incr ::rcount]]
    file mkdir [file join $top .ci] [file join $top tests]
    file copy [file join $::usfx_root .ci run] [file join $top .ci run]
    writefile [file join $top GAPS] "# planted\n"
    writefile [file join $top tests run] "echo \"job=\${USFX_TEST_JOB-unset} session=\${USFX_TEST_SESSION-unset}\"\n"
    lindex [split [string trim [exec env USFX_TEST_JOB=/stale/run/result.tcldict USFX_TEST_SESSION=old \
        bash [file join $top .ci run]]] \n] end
} -result {job=unset session=unset}

test runner-shared-1 {a shared CI job that fails runs once in a session: every file that needs it fails at once with the job's own error} -body {
    set top [file join $::rtmp shared-[incr ::rcount]]
    file mkdir [file join $top tests] [file join $top bin]
    foreach f {common.tcl all.tcl} { file copy [file join $::usfx_root tests $f] [file join $top tests $f] }
    file link -symbolic [file join $top lib] [file join $::usfx_root lib]
    set count [file join $top runs.log]
    writefile [file join $top bin usfx] "set fh \[open [list $count] a\]; puts \$fh run; close \$fh\nputs {usfx: planted job failure (a deliberate test stand-in)}\nexit 1\n"
    set body "source \[file join \[file dirname \[info script\]\] common.tcl\]\ntest NAME-1 {needs the job} -body {llength \[job\]} -result 1\ncleanupTests\n"
    foreach n {a b c} { writefile [file join $top tests $n.test] [string map [list NAME $n] $body] }
    set code [catch {exec env -u USFX_TEST_JOB -u CI USFX_TESTS_TMP=[file join $top tmp] \
        [info nameofexecutable] [file join $top tests all.tcl] 2>@1} out]
    set fh [open $count]; set runs [llength [split [string trim [read $fh]] \n]]; close $fh
    list $code $runs [llength [regexp -all -inline {the shared CI job failed: usfx: planted job failure} $out]] \
        [llength [regexp -all -inline {failed earlier in this session \(not run again\): usfx: planted job failure} $out]] \
        [lindex [split [string trim [regsub {\nchild process exited abnormally$} $out {}]] \n] end]
} -result {1 1 1 2 {0 passed, 3 failed}}

file delete -force $::rtmp
cleanupTests
