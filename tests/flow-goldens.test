# flow-goldens.test -- `bin/usfx goldens` (usfx::flow::goldens): the goldens refreshed from a
# finished run, the way OpenSTA's regression saves a .ok. Planted run folders (a job of
# the CI sample or of the full matrix, synthetic file contents): what is copied, what is
# taken away, and every refusal (a run that has not finished, no result, a job that is no
# sample's, a missing file), each with nothing copied. tests/flow-samples.test holds that the
# list is the one it compares. Pure: no ngspice, no job run.
source [file join [file dirname [info script]] common.tcl]
package require usfx::flow
package require usfx::config

# plant --
#   Purpose: a synthetic finished run folder: run/result.tcldict with the job and files
#            (key -> name, given as paths of another folder, as a moved run's are), and
#            each of names written with the text "synthetic NAME".
#   Arguments: dir, job, files (dict key -> name), names (the files written).
#   Result: dir.
proc plant {dir job files names} {
    file delete -force $dir
    file mkdir [file join $dir run]
    set fh [open [file join $dir run result.tcldict] w]
    puts $fh [dict create job $job files [dict map {k n} $files {file join /elsewhere $n}]]
    close $fh
    foreach n $names {
        set fh [open [file join $dir $n] w]
        puts $fh "synthetic $n"
        close $fh
    }
    return $dir
}

# The files of a CI run and a full-matrix run (names as bin/usfx run writes them).
set ::files {liberty usfx_sky130_fd_sc_hd__tt_025C_1v80.lib verilog usfx_pin_nets.v spef_max usfx_pin_nets_max.spef
    sdf usfx_pin_nets.sdf points points.csv plot_setup setup_delay_vs_offset.png hist_setup setup_error_histogram.png
    report report.txt}
set ::ci_job [usfx::config::job [usfx::config::sample ci]]
set ::full_job [usfx::config::job [usfx::config::sample ""]]
set ::tmp [file join [tcltest::temporaryDirectory] goldens]

# The result of a refused call: {errorcode message}, and whether the goldens folder was
# made or changed is the caller's to check.
proc refusal {args} {
    if {![catch {usfx::flow::goldens {*}$args} msg opts]} { return [list ok $msg] }
    return [list [dict get $opts -errorcode] $msg]
}

test goldens-list-1 {the CI sample's goldens are every file its run wrote but the plots; the full matrix's every file but its error histograms, delay plots too, with points.csv gzipped; each sample's folder is samples/ci or samples} -body {
    list [usfx::flow::golden_files ci $::files] [usfx::flow::golden_files "" $::files] \
        [string range [usfx::flow::golden_dir ci] [string length $::usfx_root] end] \
        [string range [usfx::flow::golden_dir ""] [string length $::usfx_root] end]
} -result {{points.csv report.txt usfx_pin_nets.sdf usfx_pin_nets.v usfx_pin_nets_max.spef usfx_sky130_fd_sc_hd__tt_025C_1v80.lib} {points.csv.gz report.txt setup_delay_vs_offset.png usfx_pin_nets.sdf usfx_pin_nets.v usfx_pin_nets_max.spef usfx_sky130_fd_sc_hd__tt_025C_1v80.lib} /samples/ci /samples}

test goldens-list-2 {a sample with no goldens is refused by name} -body {
    catch {usfx::flow::golden_files ss {}} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{USFX ARGS} {goldens: no goldens for sample "ss" (the full matrix "" and ci have)}}

test goldens-copy-1 {a CI run: exactly its goldens are copied (not its plot nor a stray file), a golden of a run's kind it no longer writes is taken away, a file of no run's kind stays} -setup {
    set out [plant [file join $::tmp out] $::ci_job $::files [concat [dict values $::files] notes.txt]]
    set to [file join $::tmp ci]
    file delete -force $to
    file mkdir $to
    foreach n {usfx_pin_nets_min.spef hold_delays.csv points.csv README.md} {
        set fh [open [file join $to $n] w]
        puts $fh old
        close $fh
    }
} -body {
    set g [usfx::flow::goldens -from $out -to $to]
    list [dict get $g sample] [dict get $g copied] [dict get $g removed] \
        [lsort [lmap f [glob -directory $to *] {file tail $f}]] [readfile [file join $to points.csv]]
} -cleanup {
    file delete -force $::tmp
} -result {ci {points.csv report.txt usfx_pin_nets.sdf usfx_pin_nets.v usfx_pin_nets_max.spef usfx_sky130_fd_sc_hd__tt_025C_1v80.lib} {hold_delays.csv usfx_pin_nets_min.spef} {README.md points.csv report.txt usfx_pin_nets.sdf usfx_pin_nets.v usfx_pin_nets_max.spef usfx_sky130_fd_sc_hd__tt_025C_1v80.lib} {synthetic points.csv
}}

test goldens-copy-2 {a full-matrix run: its delay plots are goldens too, not its error histograms, and its points.csv is kept gzipped; a folder inside the goldens folder (samples/ci inside samples) is left alone} -setup {
    set out [plant [file join $::tmp out] $::full_job $::files [dict values $::files]]
    set to [file join $::tmp samples]
    file mkdir [file join $to ci]
    set fh [open [file join $to ci points.csv] w]
    puts $fh ci
    close $fh
} -body {
    set g [usfx::flow::goldens -from $out -to $to]
    list [dict get $g sample] [llength [dict get $g copied]] [file exists [file join $to setup_delay_vs_offset.png]] \
        [readfile [file join $to ci points.csv]] [file exists [file join $to setup_error_histogram.png]] \
        [file exists [file join $to points.csv]] [::sample_text [file join $to points.csv.gz]]
} -cleanup {
    file delete -force $::tmp
} -result {{} 7 1 {ci
} 0 0 {synthetic points.csv
}}

test goldens-refuse-1 {a run folder that lacks one golden its run wrote is refused naming that file (each of two in turn), with nothing copied or taken away} -body {
    set out {}
    foreach gone {report.txt usfx_pin_nets.v} {
        set names [lsearch -all -inline -not -exact [dict values $::files] $gone]
        plant [file join $::tmp out] $::ci_job $::files $names
        set to [file join $::tmp ci]
        file delete -force $to
        file mkdir $to
        set fh [open [file join $to hold_delays.csv] w]
        puts $fh old
        close $fh
        lassign [refusal -from [file join $::tmp out] -to $to] code msg
        lappend out $code [string match "*: lacks $gone, which its run wrote: no golden copied" $msg] \
            [lsort [lmap f [glob -directory $to *] {file tail $f}]]
    }
    set out
} -cleanup {
    file delete -force $::tmp
} -result {{USFX ARGS} 1 hold_delays.csv {USFX ARGS} 1 hold_delays.csv}

test goldens-refuse-2 {a run that has not finished (OUT/INCOMPLETE, as issue 28's runs leave it until they end) is refused, with every file there} -body {
    set out [plant [file join $::tmp out] $::ci_job $::files [dict values $::files]]
    close [open [file join $out INCOMPLETE] w]
    lassign [refusal -from $out -to [file join $::tmp ci]] code msg
    list $code [string match "*the run there has not finished (INCOMPLETE)*" $msg] [file exists [file join $::tmp ci]]
} -cleanup {
    file delete -force $::tmp
} -result {{USFX ARGS} 1 0}

test goldens-refuse-3 {no result, a garbled result, a result with no files, a run that names no file: each refused, nothing made} -body {
    set out [plant [file join $::tmp out] $::ci_job $::files [dict values $::files]]
    set r [file join $out run result.tcldict]
    set got {}
    file delete $r
    lappend got [string match "*no run/result.tcldict there*" [lindex [refusal -from $out -to [file join $::tmp ci]] 1]]
    foreach text [list "job \{" [dict create job $::ci_job] [dict create job $::ci_job files {}]] {
        set fh [open $r w]
        puts $fh $text
        close $fh
        lappend got [lindex [refusal -from $out -to [file join $::tmp ci]] 1]
    }
    lappend got [string match "*no such folder*" [lindex [refusal -from [file join $::tmp none] -to [file join $::tmp ci]] 1]]
    list [lmap m $got {regsub {^usfx goldens: --from \S+: } $m {}}] [file exists [file join $::tmp ci]]
} -cleanup {
    file delete -force $::tmp
} -result {{1 {run/result.tcldict is not a run's result (no files or no job)} {run/result.tcldict is not a run's result (no files or no job)} {its run names no file it wrote} 1} 0}

test goldens-refuse-4 {a run whose job is neither sample's (one key changed, or a key removed) is refused naming the key; a goldens folder that is the run folder is refused} -body {
    set got {}
    foreach job [list [dict replace $::ci_job victim_slews_ps {400 50}] [dict remove $::ci_job paper_rows]] {
        plant [file join $::tmp out] $job $::files [dict values $::files]
        lappend got [regsub {^usfx goldens: --from \S+: } [lindex [refusal -from [file join $::tmp out] -to [file join $::tmp ci]] 1] {}]
    }
    plant [file join $::tmp out] $::ci_job $::files [dict values $::files]
    lappend got [string match "*is the run folder itself" [lindex [refusal -from [file join $::tmp out] -to [file join $::tmp out]] 1]]
    list $got [file exists [file join $::tmp ci]]
} -cleanup {
    file delete -force $::tmp
} -result {{{its job is neither the full matrix's nor the CI sample's, which have goldens (it differs from the CI sample's in victim_slews_ps)} {its job is neither the full matrix's nor the CI sample's, which have goldens (it differs from the CI sample's in paper_rows)} 1} 0}

test goldens-cli-1 {bin/usfx goldens: the command copies and says what it copied and took away; a refusal is one line "usfx: ..." and exit 1; --from is required} -body {
    set out [plant [file join $::tmp out] $::ci_job $::files [dict values $::files]]
    set to [file join $::tmp ci]
    file mkdir $to
    close [open [file join $to hold_delays.csv] w]
    set cmd [list [info nameofexecutable] [file join $::usfx_root bin usfx] goldens]
    set text [exec {*}$cmd --from $out --to $to]
    close [open [file join $out INCOMPLETE] w]
    set rc [catch {exec {*}$cmd --from $out --to $to} msg]
    set rc2 [catch {exec {*}$cmd --to $to} msg2]
    list [regexp -all -line {^  copied: } $text] [regexp -line {^  removed: hold_delays.csv } $text] \
        [regexp {^usfx goldens: the CI sample's goldens in } $text] \
        $rc [llength [split $msg \n]] [string match "usfx: usfx goldens: --from *INCOMPLETE*" $msg] $rc2 $msg2
} -cleanup {
    file delete -force $::tmp
} -result {6 1 1 1 1 1 1 {usfx: usfx goldens: missing -from}}

cleanupTests
