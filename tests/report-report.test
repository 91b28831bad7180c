# report-report.test -- report.txt's writer (usfx::report::report_text and its section procs): the
# CI job's report written again from the job's saved result equals the file the job wrote,
# byte for byte (no new simulation), every section comes from its own proc, in order, and a
# changed or missing input is seen.
source [file join [file dirname [info script]] common.tcl]
package require usfx::report

# ::first_diff --
#   Purpose: where two texts first differ, by line.
#   Arguments: want (the file's text), got (the regenerated text).
#   Result: "" when they are equal byte for byte, else "line N: want {..} got {..}" (a line
#           past the end of one text is given as <end>).
proc ::first_diff {want got} {
    if {$want eq $got} { return "" }
    set w [split $want \n]
    set g [split $got \n]
    set n [expr {max([llength $w], [llength $g])}]
    for {set i 0} {$i < $n} {incr i} {
        set a [expr {$i < [llength $w] ? [lindex $w $i] : "<end>"}]
        set b [expr {$i < [llength $g] ? [lindex $g $i] : "<end>"}]
        if {$a ne $b} { return "line [expr {$i + 1}]: want {$a} got {$b}" }
    }
    return "the same lines, other bytes"
}

# ::writer_r --
#   Purpose: the result as usfx::flow::outputs held it when it wrote report.txt: the job's
#            saved result (run/result.tcldict) less files report, which is added after the
#            report is written. (The saved paths are those in OUT, not the staging
#            folder's: the report writes only their file names, which are the same.)
#   Result: the result dict.
proc ::writer_r {} {
    set R [::job]
    dict unset R files report
    return $R
}

# ::report_diff --
#   Purpose: report_text of a result against a written report.txt.
#   Arguments: R, path (the report file; a missing file is an error, never a pass).
#   Result: as ::first_diff.
proc ::report_diff {R path} {
    return [::first_diff [::sample_text $path] [usfx::report::report_text $R]]
}

test report-regen-1 {report.txt written again from the CI job's result (the R the writer saw) equals the file the job wrote, byte for byte} -body {
    ::report_diff [::writer_r] [dict get [::job] files report]
} -result {}

test report-regen-2 {the comparison sees one changed value: a garbled limit of one accuracy gate (section 10) is named at its line, the first gate's and the last one's} -body {
    set out {}
    set figs [dict keys [dict get [::writer_r] figures]]
    foreach f [list [lindex $figs 0] [lindex $figs end]] {
        set R [::writer_r]
        dict set R figures $f limit "garbled"
        set d [::report_diff $R [dict get [::job] files report]]
        set named [expr {[regexp {^line [0-9]+: want \{(.*)\} got \{(.*)\}$} $d -> w g]
            && [lindex $w 0] eq $f && [lindex $g 0] eq $f && [string match "* garbled" $g]}]
        lappend out [expr {$named ? "named $f" : $d}]
    }
    expr {$out eq [list "named [lindex $figs 0]" "named [lindex $figs end]"] ? "ok" : $out}
} -result ok

test report-regen-3 {a result without a key the report reads is an error, never a text: study, figures, left_out, glitch, latch_kit} -body {
    set out {}
    foreach key {study figures left_out glitch latch_kit} {
        set R [::writer_r]
        dict unset R $key
        lappend out [list $key [catch {usfx::report::report_text $R} msg] [string match *$key* $msg]]
    }
    set out
} -result {{study 1 1} {figures 1 1} {left_out 1 1} {glitch 1 1} {latch_kit 1 1}}

test report-regen-4 {a report file that is not there is an error, never a pass} -body {
    ::report_diff [::writer_r] [file join [temporaryDirectory] no-such-report.txt]
} -returnCodes error -match glob -result {couldn't open*no-such-report.txt*}

test report-sections-1 {report.txt's sections, 0 to 13, each once and in order} -body {
    regexp -all -inline -line {^[0-9]+(?=\. )} [usfx::report::report_text [::writer_r]]
} -result {0 1 2 3 4 5 6 7 8 9 10 11 12 13}

test report-sections-2 {each section of report.txt is its own proc's text: it opens with the section's heading, the report holds it whole, and it ends with a blank line (13 is the last: no blank line after it)} -body {
    set R [::writer_r]
    set job [dict get $R job]
    set text [usfx::report::report_text $R]
    set parts [list 0 [usfx::report::noise_text $R] 1 [usfx::report::factors_text $R] \
        2 [usfx::report::lengths_text $R] 3 [usfx::report::layout_text $R] 4 [usfx::report::wire_text $R] \
        5 [usfx::report::cells_text [dict get $R characterised] x.lib -] \
        6 [usfx::report::spef_factors_text $R] 7 [usfx::report::methods_text $R] \
        8 [usfx::report::heldout_text $R] 9 [usfx::report::paths_text $R] 10 [usfx::report::figures_text $R] \
        11 [usfx::report::left_out_text $R] 12 [usfx::report::paper_text $R] 13 [usfx::report::latch_kit_text $R]]
    set bad {}
    foreach {n t} $parts {
        if {![string match "$n. *" $t]} { lappend bad "$n: heading" }
        if {$n != 5 && [string first $t $text] < 0} { lappend bad "$n: not in the report" }
        if {$n != 13 && ![string match "*\n\n" $t]} { lappend bad "$n: no blank line at its end" }
    }
    list $bad [string match "Usfx report: *" [usfx::report::opening_text $R]] \
        [expr {[string first [usfx::report::opening_text $R][usfx::report::written_text $R][usfx::report::noise_text $R] $text] == 0}]
} -result {{} 1 1}

# ---------------------------------------------------------------- least and greatest, either order

test report-orders-1 {section 0: a net's worst glitch (glitch table) and the quiet glitch beside its knock-back points are the largest peak of its runs, not the smallest, in either order of the runs} -body {
    set R [::writer_r]
    set job [dict get $R job]
    set x [lindex [lmap t [dict get $R study table] {
        expr {[dict get $t view] eq "setup" && [dict get $t topology] eq [dict get $job base_topology] ? $t : [continue]}
    }] 0]
    set level [expr {[dict get $x edge] eq "rise" ? 1 : 0}]
    set base [dict merge [lindex [dict get $R glitch rows] 0] [dict create driver [dict get $x driver] \
        length_um [dict get $x length_um] holder [dict get $x driver] level $level verdict pass]]
    set lo [dict merge $base {aggressor_slew_ps 30 peak_v 0.2125}]
    set hi [dict merge $base {aggressor_slew_ps 70 peak_v 0.6375}]
    set short [usfx::cells::short [dict get $x driver]]
    set out {}
    foreach rows [list [list $lo $hi] [list $hi $lo]] {
        dict set R glitch rows $rows
        set text [usfx::report::noise_text $R]
        set g [lsearch -all -inline -regexp [split $text \n] "^ +$short +\[0-9\]+ +$short +$level +\[0-9\]+ +0\\.\[0-9\]+ "]
        set k [lsearch -all -inline -regexp [split $text \n] "^ +$short +\[0-9\]+ +[dict get $x edge] +\[0-9\]+/\[0-9\]+ +$level "]
        lappend out [list [lmap l $g {lrange $l 4 5}] [lmap l $k {lindex $l 5}]]
    }
    set out
} -result {{{{70 0.6375}} 0.6375} {{{70 0.6375}} 0.6375}}

test report-orders-2 {section 3: a cell's sa/sb range is its least and its greatest distance, in either order of the transistors and of sa and sb} -body {
    set R [::writer_r]
    set out {}
    foreach stress {{{0.5 0.3} {0.2 0.9}} {{0.2 0.9} {0.5 0.3}} {{0.9 0.5} {0.3 0.2}}} {
        set e [dict create extresist_tolerance 10 devices 2 res_count 3 cap_count 4 area_um2 5.5 lvs match \
            stress [lmap s $stress {dict create sa_um [lindex $s 0] sb_um [lindex $s 1]}]]
        dict set R cells [dict create cell_x $e]
        lappend out [lindex [regexp -inline -line {^ +cell_x .*$} [usfx::report::layout_text $R]] 0 4]
    }
    set out
} -result {0.20-0.90 0.20-0.90 0.20-0.90}

cleanupTests
