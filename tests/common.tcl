# common.tcl -- shared set-up for Usfx tests: paths, packages, float matching.
package require tcltest 2.5
namespace import ::tcltest::*
set ::usfx_root [file normalize [file join [file dirname [info script]] ..]]
if {[lsearch -exact $::auto_path [file join $::usfx_root lib]] < 0} {
    lappend ::auto_path [file join $::usfx_root lib]
}
# The shared folder beside the project's root: references, spec, notes.
set ::usfx_shared [file normalize [file join $::usfx_root .. shared]]

# Float matching: "-match approx" compares lists of numbers with relative 1e-6
# (or absolute 1e-12 near zero); words must be equal.
proc ::approx_match {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            set tol [expr {max(1e-12, 1e-6 * abs($e))}]
            if {abs($e - $a) > $tol} { return 0 }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch approx ::approx_match

# A file's text; a .gz file (the full matrix's points.csv.gz) unzipped.
proc ::sample_text {path} {
    set fh [open $path rb]
    set data [read $fh]
    close $fh
    if {[file extension $path] eq ".gz"} { set data [zlib gunzip $data] }
    return [encoding convertfrom utf-8 $data]
}

# A CSV file as a list of row dicts (values as written).
proc ::csv_list {path} {
    set lines [split [string trim [::sample_text $path]] \n]
    set head [split [lindex $lines 0] ,]
    lmap line [lrange $lines 1 end] {
        set d [dict create]
        foreach k $head v [split $line ,] { dict set d $k $v }
        set d
    }
}

# The tt section of the kit's model library (lib, a path) as a library of that one
# section, written to path (once): ngspice reads every section of a library named in a
# .lib line (7.6 s a load for the kit's combined file, 0.4 s for its tt section alone,
# with byte-identical transients; measured). keep: the section's includes to keep (as
# written in it; the rest are left out), empty for all: of the discrete library's tt
# section the decks need only corners/tt.spice (0.75 s a load against 2.4 s for the
# whole section, the same delays; measured 2026-12-17). The tests' own copy, apart from
# usfx::kit. Result: path.
proc ::tt_models {lib path {keep {}}} {
    if {[file exists $path]} { return $path }
    set fh [open $lib]
    set text [read $fh]
    close $fh
    if {![regexp {\n\.lib tt\n(.*?)\n\.endl tt\n} $text -> body]} { error "$lib has no tt section" }
    set out ".lib tt\n"
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> rel]} {
            if {[llength $keep] && $rel ni $keep} continue
            set line ".include \"[file join [file dirname $lib] $rel]\""
        }
        append out $line\n
    }
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh "$out.endl tt\n"
    close $fh
    return $path
}

# The main job's fixed CI sample (usfx::config::ci_sample: every driver at one length
# and one slew pair, both edges and directions, with the held-out pair), shared by every
# test file that needs it: it runs afresh, once per test session (tests/all.tcl sets
# USFX_TEST_SESSION), into build/test-job with one worker per core, through
# `bin/usfx run --sample ci --quiet` (what it prints also into build/test-job.log); later files of
# the session read its result. A job that fails is not run again in the session: its
# error is kept beside the stamp (build/test-job.failed), and every later file that needs
# the job fails at once with it. A developer may point USFX_TEST_JOB at the
# result.tcldict of an earlier run to skip the run (never in CI: .ci/run clears it, and
# ::job refuses it where CI is set).
proc ::job {} {
    if {[info exists ::usfx_job]} { return $::usfx_job }
    if {[info exists ::env(USFX_TEST_JOB)] && $::env(USFX_TEST_JOB) ne ""} {
        if {[info exists ::env(CI)] && $::env(CI) ne ""} {
            error "USFX_TEST_JOB is set in CI: CI must run the job afresh"
        }
        set result $::env(USFX_TEST_JOB)
    } else {
        set result [::shared_run test-job "the shared CI job" {run --sample ci --quiet}]
    }
    set fh [open $result]
    set ::usfx_job [read $fh]
    close $fh
    set ::usfx_job_path $result
    return $::usfx_job
}

# ::shared_run --
#   Purpose: one bin/usfx run shared by the test files of a session: run afresh into
#            build/NAME once per session (tests/all.tcl sets USFX_TEST_SESSION; the stamp
#            build/NAME.session says which session ran it), what it prints also into
#            build/NAME.log (flow-cli-1). A run that fails is not run again in the session:
#            its own last line (bin/usfx prints "usfx: ..." on an error) is kept in
#            build/NAME.failed, and every later call fails at once with it.
#   Arguments: name (the folder), what (names the run in errors), cmd (bin/usfx's words,
#              without --out).
#   Result: the path of its result.tcldict.
proc ::shared_run {name what cmd} {
    set out [file join $::usfx_root build $name]
    set result [file join $out run result.tcldict]
    set stamp [file join $::usfx_root build $name.session]
    set failed [file join $::usfx_root build $name.failed]
    set session [expr {[info exists ::env(USFX_TEST_SESSION)] ? $::env(USFX_TEST_SESSION) : "none"}]
    set have ""
    if {[file exists $stamp]} {
        set fh [open $stamp]
        set have [string trim [read $fh]]
        close $fh
    }
    if {$session ne "none" && $have eq $session && [file exists $failed]} {
        set fh [open $failed]
        set why [string trim [read $fh]]
        close $fh
        error "$what failed earlier in this session (not run again): $why"
    }
    if {$session ne "none" && $have eq $session && [file exists $result]} { return $result }
    file delete -force $out $stamp $failed $out.log
    file mkdir [file dirname $out]
    set rc [catch {exec [info nameofexecutable] [file join $::usfx_root bin usfx] {*}$cmd --out $out \
        2>@ stderr | tee $out.log >@ stdout} msg]
    set fh [open $stamp w]
    puts $fh $session
    close $fh
    if {$rc || ![file exists $result]} {
        set why [expr {$rc ? [string trim $msg] : "no result.tcldict"}]
        if {[file exists $out.log]} {
            set fh [open $out.log]
            set lines [lsearch -all -inline -not [split [read $fh] \n] ""]
            close $fh
            if {[llength $lines]} { set why [lindex $lines end] }
        }
        set fh [open $failed w]
        puts $fh $why
        close $fh
        error "$what failed: $why"
    }
    return $result
}

# The CI sample's run on the kit's alternative model set (`bin/usfx run --sample ci --models
# combined --against` the CI job's result: one driver, usfx::config::ci_alternative_drivers),
# into build/test-combined, once per test session like ::job (::shared_run). Result: its
# result dict.
proc ::job_combined {} {
    if {[info exists ::usfx_job_combined]} { return $::usfx_job_combined }
    ::job
    set result [::shared_run test-combined "the CI sample's combined run" \
        [list run --sample ci --models combined --against $::usfx_job_path --quiet]]
    set fh [open $result]
    set ::usfx_job_combined [read $fh]
    close $fh
    return $::usfx_job_combined
}

# ::lib_sources --
#   Purpose: the code's source files: every .tcl file under lib/usfx, in its domain folders
#            and at the top (pkgIndex.tcl, flow.tcl, config.tcl), walked recursively.
#   Arguments: root (a tree of the project's layout: the project's root, or a copy of it).
#   Result: sorted list of the files' paths.
proc ::lib_sources {{root ""}} {
    if {$root eq ""} { set root $::usfx_root }
    set out {}
    set todo [list [file join $root lib usfx]]
    while {[llength $todo]} {
        set todo [lassign $todo dir]
        lappend out {*}[glob -nocomplain -types f -directory $dir *.tcl]
        lappend todo {*}[glob -nocomplain -types d -directory $dir *]
    }
    return [lsort $out]
}

# ---------------------------------------------------------------------------------------
# Declared once for every test file (tests/repo-structure.test, structure-tests-*, holds that
# no constraint or proc is declared in two test files, or in a test file and here).

# The constraints of the tools and inputs the tests use (tests/run installs or names each
# before a test starts; tests/all.tcl counts a skip as a failure):
#   kit      the sky130A kit under $PDK_ROOT
#   ngspice, patch, sta, yosys, gnuplot   the program on PATH
#   shared   ../shared beside the project, with the kit's extraction references
#   sim      kit and ngspice: a characterisation or replay of the kit's cells
#   slurm    Slurm's daemons and client commands and munge's (slurm-wlm) on PATH: a one-node
#            Slurm the test starts itself (tests/slurm_local.sh)
testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
    && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint patch [expr {[auto_execok patch] ne ""}]
testConstraint sta [expr {[auto_execok sta] ne ""}]
testConstraint yosys [expr {[auto_execok yosys] ne ""}]
testConstraint gnuplot [expr {[auto_execok gnuplot] ne ""}]
testConstraint shared [file isdirectory [file join $::usfx_shared references skywater-pdk-rcx]]
testConstraint sim [expr {[testConstraint kit] && [testConstraint ngspice]}]
testConstraint slurm [expr {[llength [lmap e {slurmctld slurmd sbatch sinfo scancel munged mungekey} {
    expr {[auto_execok $e] eq "" ? [continue] : $e}}]] == 7}]

# ::readfile --
#   Purpose: a text file's contents, read in the system encoding (::sample_text reads the
#            samples' files as UTF-8, and unzips a .gz).
#   Arguments: path.
#   Result: the text.
proc ::readfile {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# ::write_text --
#   Purpose: write text to a file as it is (no newline added); the file's folder must exist.
#   Arguments: path, text.
#   Result: path.
proc ::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# ::spec_value --
#   Purpose: one key's figure read straight from ../shared/spec/usfx.spec ('#' starts a
#            comment): a test's own expected value (the ramp and glitch examples, the cells'
#            names); tests/config-spec.test holds the code's figures to the same file.
#   Arguments: key.
#   Result: the key's value words as a list; an error for a key the spec lacks.
proc ::spec_value {key} {
    foreach line [split [::readfile [file join $::usfx_shared spec usfx.spec]] \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[lindex $line 0] eq $key} { return [lrange $line 1 end] }
    }
    error "spec has no $key"
}

# ::lib_case, ::two_inst --
#   Purpose: the small synthetic Liberty case (tests/cases/lib_small.tcl) and the
#            two-instance netlist case (tests/cases/two_inst.tcl), sourced inside the proc so
#            their variables stay local.
#   Arguments: none.
#   Result: what the case file returns (its last command's value).
proc ::lib_case {} { source [file join $::usfx_root tests cases lib_small.tcl] }
proc ::two_inst {} { source [file join $::usfx_root tests cases two_inst.tcl] }

# ::kit --
#   Purpose: the kit sky130A under $PDK_ROOT (usfx::kit::locate), found once per test file.
#            A file whose decks load the kit's tt section on its own, as the flow's do, names
#            a folder for that section before its first call: ::kit_models (under the test's
#            temporary folder; usfx::kit::models_section). A file that sets ::kit_pvt gets
#            ::thr, the kit Liberty's header thresholds at that PVT (usfx::kit::thresholds).
#            Kept in ::usfx_kit (a test body's own variable kit is a global one).
#   Arguments: none.
#   Result: the kit dict.
proc ::kit {} {
    if {![info exists ::usfx_kit]} {
        package require usfx::kit
        set k [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]
        if {[info exists ::kit_pvt]} { set ::thr [usfx::kit::thresholds $k $::kit_pvt] }
        if {[info exists ::kit_models]} {
            set k [usfx::kit::models_section $k tt [file join [tcltest::temporaryDirectory] $::kit_models]]
        }
        set ::usfx_kit $k
    }
    return $::usfx_kit
}
