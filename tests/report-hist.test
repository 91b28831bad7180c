# report-hist.test -- the error histograms of the switch-factor (SF) methods (usfx::hist) and
# their figures (usfx::plot::histograms): bins, the extreme each slew pair keeps, the
# report text, the gnuplot script, and a PNG drawn by gnuplot. No ngspice run.
source [file join [file dirname [info script]] common.tcl]
package require usfx::config
package require usfx::hist
package require usfx::plot

# The error code and message of a script that must fail.
proc hi_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
set ::hi_job [usfx::config::job {}]

# One row of points.csv (of the base topology): driver length edge direction vslew aslew
# offset coupled, then the delays at SF=0..3, exact and fitted (ps), held-out and noise
# flags.
proc hi_row {drv len edge dir vs as off c d0 d1 d2 d3 ex fit {heldout 0} {noise 0}} {
    dict create driver $drv topology one_near length_um $len victim_slew_ps $vs aggressor_slew_ps $as \
        offset_ps $off direction $dir edge $edge delay_coupled_ps $c delay_sf0_ps $d0 \
        delay_sf1_ps $d1 delay_sf2_ps $d2 delay_sf3_ps $d3 sf_exact 2.5 delay_exact_ps $ex \
        sf_fit 2.8 delay_fit_ps $fit heldout $heldout noise $noise \
        view [expr {$dir eq "opposite" ? "setup" : "hold"}]
}
# Two drivers, the job's second one first, each with a few slew pairs; the expected
# errors (%) at each pair's extreme are in the comments, in the order SF=0 SF=1 SF=2
# SF=3 exact fitted.
set ::hi_a lpflow_inputiso0p_1
set ::hi_b lpflow_isobufsrc_1
set ::hi_rows [list \
    [hi_row $::hi_b 70 fall opposite 100 20 -50 40  30 35 40 45 42 40] \
    [hi_row $::hi_b 70 fall opposite 100 20 0   50  40 45 50 55 52 50] \
    [hi_row $::hi_b 70 fall same     100 20 0   50  150 100 25 24 50 51] \
    [hi_row $::hi_a 140 rise opposite 100 20 -50 90  80 90 100 110 105 101] \
    [hi_row $::hi_a 140 rise opposite 100 20 0   100 75 85 95 105 103 100.5] \
    [hi_row $::hi_a 140 rise opposite 100 20 50  95  90 90 90 90 90 90] \
    [hi_row $::hi_a 140 rise opposite 100 20 100 200 10 10 10 10 10 10 0 1] \
    [hi_row $::hi_a 140 rise opposite 400 20 0   200 100 150 190 210 {} 202 1] \
    [hi_row $::hi_a 140 rise same     100 20 -50 80  100 90 80 70 {} 60] \
    [hi_row $::hi_a 140 rise same     100 20 0   60  90 75 60 45 {} 57] \
    [hi_row $::hi_a 140 rise same     100 20 50  20  5 5 5 5 5 5 0 1]]
# b setup: -20 -10 0 10 4 0 (offset 0, the largest);  b hold: 200 100 -50 -52 0 2.
# a setup: -25 -15 -5 5 3 0.5 (offset 0; the noise row at 100 is left out) and, held
# out, -50 -25 -5 5 (no exact) 1;  a hold: 50 25 0 -25 (no exact) -5 (offset 0, the
# smallest; the noise row at 50 is left out).

# ---------------------------------------------------------------- methods, bins

test hist-methods-1 {the methods in their one order, each with its column} -body {
    usfx::hist::methods
} -result {SF=0 delay_sf0_ps SF=1 delay_sf1_ps SF=2 delay_sf2_ps SF=3 delay_sf3_ps {SF exact} delay_exact_ps {SF fitted} delay_fit_ps}

test hist-bins-1 {fixed edges and 12 labels} -body {
    list [usfx::hist::bins] [usfx::hist::bin_labels]
} -result {{-50 -20 -10 -5 0 5 10 20 50 100 200} {{< -50} -50..-20 -20..-10 -10..-5 -5..0 0..5 5..10 10..20 20..50 50..100 100..200 {>= 200}}}

test hist-bins-2 {a value exactly on an edge goes to the upper bin} -body {
    lmap e [usfx::hist::bins] {usfx::hist::bin_of $e}
} -result {1 2 3 4 5 6 7 8 9 10 11}

test hist-bins-3 {just below, at and just above an edge; below -50; at and above 200} -body {
    list [usfx::hist::counts {-0.001 0 0.001}] \
        [usfx::hist::counts {-1000 -50.001 -50 -49.999}] \
        [usfx::hist::counts {199.999 200 200.001 1e6}] \
        [usfx::hist::counts {}]
} -result {{0 0 0 0 1 2 0 0 0 0 0 0} {2 2 0 0 0 0 0 0 0 0 0 0} {0 0 0 0 0 0 0 0 0 0 1 3} {0 0 0 0 0 0 0 0 0 0 0 0}}

test hist-bins-4 {an error that is not a number} -body {
    hi_error { usfx::hist::counts {1 abc} }
} -result {{USFX ARGS} {hist: error "abc" is not a number}}

# ---------------------------------------------------------------- errors

test hist-errors-1 {views setup then hold, drivers in the job's order, every method} -body {
    set e [usfx::hist::errors $::hi_job $::hi_rows]
    list [dict keys $e] [dict keys [dict get $e setup]] [dict keys [dict get $e hold]] \
        [dict keys [dict get $e setup $::hi_a]]
} -result {{setup hold} {lpflow_inputiso0p_1 lpflow_isobufsrc_1} {lpflow_inputiso0p_1 lpflow_isobufsrc_1} {SF=0 SF=1 SF=2 SF=3 {SF exact} {SF fitted}}}

test hist-errors-2 {setup: the largest coupled delay of each pair; the noise row (larger still) left out; the held-out pair kept} -body {
    set e [usfx::hist::errors $::hi_job $::hi_rows]
    lmap m {SF=0 SF=1 SF=2 SF=3 {SF exact} {SF fitted}} {llength [dict get $e setup $::hi_a $m]}
} -result {2 2 2 2 1 2}

test hist-errors-2b {setup: the errors, training pair then held-out pair, per method} -body {
    set e [usfx::hist::errors $::hi_job $::hi_rows]
    concat {*}[dict values [dict get $e setup $::hi_a]]
} -match approx -result {-25 -50 -15 -25 -5 -5 5 5 3 0.5 1}

test hist-errors-3 {hold: the smallest coupled delay of each pair; the noise row (smaller still) left out; empty exact delays skipped} -body {
    set e [usfx::hist::errors $::hi_job $::hi_rows]
    dict get $e hold $::hi_a
} -match approx -result {SF=0 50 SF=1 25 SF=2 0 SF=3 -25 {SF exact} {} {SF fitted} -5}

test hist-errors-4 {the other driver, both views} -body {
    set e [usfx::hist::errors $::hi_job $::hi_rows]
    concat {*}[dict values [dict get $e setup $::hi_b]] {*}[dict values [dict get $e hold $::hi_b]]
} -match approx -result {-20 -10 0 10 4 0 200 100 -50 -52 0 2}

test hist-errors-5 {a driver without rows is left out; only noise rows leave nothing} -body {
    set b [lmap r $::hi_rows {expr {[dict get $r driver] eq $::hi_b ? $r : [continue]}}]
    set n [lmap r $::hi_rows {dict set r noise 1}]
    list [dict keys [dict get [usfx::hist::errors $::hi_job $b] setup]] [usfx::hist::errors $::hi_job $n]
} -result {lpflow_isobufsrc_1 {}}

# ---------------------------------------------------------------- text

test hist-text-1 {the report text of the small case, exactly} -body {
    usfx::hist::text $::hi_job $::hi_rows
} -result {  setup view (opposite switching, the largest last crossing per slew pair): signed error of each method at the extreme, % (negative = optimistic for setup)
        driver     method  n  < -50  -50..-20  -20..-10  -10..-5  -5..0  0..5  5..10  10..20  20..50  50..100  100..200  >= 200  worst_pct
  inputiso0p_1       SF=0  2      0         2         0        0      0     0      0       0       0        0         0       0      -50.0
  inputiso0p_1       SF=1  2      0         1         1        0      0     0      0       0       0        0         0       0      -25.0
  inputiso0p_1       SF=2  2      0         0         0        0      2     0      0       0       0        0         0       0       -5.0
  inputiso0p_1       SF=3  2      0         0         0        0      0     0      2       0       0        0         0       0        5.0
  inputiso0p_1   SF exact  1      0         0         0        0      0     1      0       0       0        0         0       0        3.0
  inputiso0p_1  SF fitted  2      0         0         0        0      0     2      0       0       0        0         0       0        1.0
   isobufsrc_1       SF=0  1      0         0         1        0      0     0      0       0       0        0         0       0      -20.0
   isobufsrc_1       SF=1  1      0         0         0        1      0     0      0       0       0        0         0       0      -10.0
   isobufsrc_1       SF=2  1      0         0         0        0      0     1      0       0       0        0         0       0        0.0
   isobufsrc_1       SF=3  1      0         0         0        0      0     0      0       1       0        0         0       0       10.0
   isobufsrc_1   SF exact  1      0         0         0        0      0     1      0       0       0        0         0       0        4.0
   isobufsrc_1  SF fitted  1      0         0         0        0      0     1      0       0       0        0         0       0        0.0
  hold view (same switching, the smallest first crossing per slew pair): signed error of each method at the extreme, % (positive = optimistic for hold)
        driver     method  n  < -50  -50..-20  -20..-10  -10..-5  -5..0  0..5  5..10  10..20  20..50  50..100  100..200  >= 200  worst_pct
  inputiso0p_1       SF=0  1      0         0         0        0      0     0      0       0       0        1         0       0       50.0
  inputiso0p_1       SF=1  1      0         0         0        0      0     0      0       0       1        0         0       0       25.0
  inputiso0p_1       SF=2  1      0         0         0        0      0     1      0       0       0        0         0       0        0.0
  inputiso0p_1       SF=3  1      0         1         0        0      0     0      0       0       0        0         0       0      -25.0
  inputiso0p_1   SF exact  0      0         0         0        0      0     0      0       0       0        0         0       0          -
  inputiso0p_1  SF fitted  1      0         0         0        0      1     0      0       0       0        0         0       0       -5.0
   isobufsrc_1       SF=0  1      0         0         0        0      0     0      0       0       0        0         0       1      200.0
   isobufsrc_1       SF=1  1      0         0         0        0      0     0      0       0       0        0         1       0      100.0
   isobufsrc_1       SF=2  1      0         1         0        0      0     0      0       0       0        0         0       0      -50.0
   isobufsrc_1       SF=3  1      1         0         0        0      0     0      0       0       0        0         0       0      -52.0
   isobufsrc_1   SF exact  1      0         0         0        0      0     1      0       0       0        0         0       0        0.0
   isobufsrc_1  SF fitted  1      0         0         0        0      0     1      0       0       0        0         0       0        2.0
}

# ---------------------------------------------------------------- data and script

test hist-data-1 {one line per bin: the bin index, then each method's count} -body {
    usfx::hist::data [dict create SF=0 {-60 -50 0} {SF exact} {250}]
} -result {# bin_index SF=0 SF_exact (slew pairs per bin)
0 1 0
1 1 0
2 0 0
3 0 0
4 0 0
5 1 0
6 0 0
7 0 0
8 0 0
9 0 0
10 0 0
11 0 1
}

set ::hi_methods [dict keys [usfx::hist::methods]]
proc hi_script {n} {
    set panels {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend panels [dict create title "driver $i" data d$i.dat methods $::hi_methods]
    }
    usfx::hist::script out.png "the figure's title" $panels
}
# The plot clauses of a script's first plot command, one per method.
proc hi_clauses {s} {
    regexp -line {^plot (.*)$} $s -> p
    split [string map {", '" "\x01'"} $p] \x01
}

test hist-script-1 {the dashed pngcairo terminal, 300 px per row of panels (500 at least), two columns} -body {
    set s1 [hi_script 1]
    set s3 [hi_script 3]
    set s5 [hi_script 5]
    list [lindex [split $s1 \n] 0] [regexp -inline -line {^set multiplot layout \S+} $s1] \
        [regexp -inline -line {^set terminal.*$} $s3] [regexp -inline -line {^set multiplot layout \S+} $s3] \
        [regexp -inline -line {^set terminal pngcairo size \S+} $s5] [regexp -inline -line {^set multiplot layout \S+} $s5] \
        [regexp -all -line {^plot } $s5]
} -result {{set terminal pngcairo size 1400,500 font ',9' noenhanced dashed} {{set multiplot layout 1,2}} {{set terminal pngcairo size 1400,600 font ',9' noenhanced dashed}} {{set multiplot layout 2,2}} {{set terminal pngcairo size 1400,900}} {{set multiplot layout 3,2}} 5}

test hist-script-2 {one line per method: the method names as titles, each its own colour, dash type and point type} -body {
    set c [hi_clauses [hi_script 2]]
    set titles [lmap x $c {regexp {title '([^']*)'$} $x -> t; set t}]
    set colours [lmap x $c {regexp {lc rgb '(#[0-9a-f]{6})'} $x -> v; set v}]
    set dts [lmap x $c {regexp {dt (\S+)} $x -> v; set v}]
    set pts [lmap x $c {regexp { pt (\S+)} $x -> v; set v}]
    list [llength $c] [expr {$titles eq $::hi_methods}] \
        [llength [lsort -unique $colours]] [llength [lsort -unique $dts]] [llength [lsort -unique $pts]] \
        [lsearch -all -inline -regexp $colours {(?i)#ff(ff|e)|#f0e442}] \
        [llength [lsearch -all -exact $dts 1]] \
        [lmap x $c {regexp {with linespoints lw 2 } $x}] \
        [lmap x $c i {2 3 4 5 6 7} {regexp "^'d1.dat' using 1:$i " $x}]
} -result {6 1 6 6 6 {} 1 {1 1 1 1 1 1} {1 1 1 1 1 1}}

test hist-script-3 {the axes: bin labels as x tics, the labels of both axes; the key inside top right, head room for it} -body {
    set s [hi_script 1]
    list [regexp -inline -line {^set xtics.*$} $s] [regexp -inline -line {^set [xy]label.*$} $s] \
        [regexp -line {^set key inside top right} $s] [regexp -line {^set xrange \[-0.5:11.5\]$} $s] \
        [regexp -line {^set offsets 0, 0, graph 0.7, 0$} $s]
} -result {{{set xtics rotate by -30 left ('< -50' 0, '-50..-20' 1, '-20..-10' 2, '-10..-5' 3, '-5..0' 4, '0..5' 5, '5..10' 6, '10..20' 7, '20..50' 8, '50..100' 9, '100..200' 10, '>= 200' 11)}} {{set xlabel 'error against the coupled extreme (%)'}} 1 1 1}

test hist-script-4 {quotes in titles are doubled for gnuplot; the panel titles in order} -body {
    set s [hi_script 2]
    list [regexp -inline -line {^set multiplot.*$} $s] [regexp -all -inline -line {^set title.*$} $s]
} -result {{{set multiplot layout 1,2 title 'the figure''s title'}} {{set title 'driver 1'} {set title 'driver 2'}}}

test hist-script-5 {a method without a plot style} -body {
    hi_error { usfx::hist::script o.png t [list [dict create title x data d methods {SF=9}]] }
} -result {{USFX ARGS} {hist: no plot style for method "SF=9"}}

# ---------------------------------------------------------------- figures

set ::hi_tmp [file join [tcltest::temporaryDirectory] hist_test]
proc hi_first_bytes {path n} {
    set fh [open $path rb]
    set b [read $fh $n]
    close $fh
    return $b
}

test hist-plot-1 {two PNGs, setup then hold, each a PNG file; one data file per view and driver} -constraints gnuplot -setup {
    file delete -force $::hi_tmp
} -body {
    set pngs [usfx::plot::histograms -dir [file join $::hi_tmp run] -out [file join $::hi_tmp out] \
        -job $::hi_job -rows $::hi_rows]
    list [lmap p $pngs {file tail $p}] [lmap p $pngs {expr {[hi_first_bytes $p 4] eq "\x89PNG"}}] \
        [lmap p $pngs {expr {[file size $p] > 1000}}] \
        [lsort [lmap f [glob -directory [file join $::hi_tmp run] *.dat] {file tail $f}]]
} -cleanup {
    file delete -force $::hi_tmp
} -result {{setup_error_histogram.png hold_error_histogram.png} {1 1} {1 1} {hold_lpflow_inputiso0p_1_hist.dat hold_lpflow_isobufsrc_1_hist.dat setup_lpflow_inputiso0p_1_hist.dat setup_lpflow_isobufsrc_1_hist.dat}}

test hist-plot-2 {no rows to plot} -body {
    hi_error { usfx::plot::histograms -dir x -out y -job $::hi_job -rows {} }
} -result {{USFX ARGS} {plot: no non-noise coupled rows to draw histograms of}}

# Run usfx::plot::histograms in a child tclsh with PATH set to path (gnuplot is found, or
# not, through PATH); the result is the child's {errorcode message} or {ok pngs}.
proc hi_child {path} {
    file mkdir $::hi_tmp
    set rf [::usfx::write_text [file join $::hi_tmp rows.tcldict] $::hi_rows]
    set sf [::usfx::write_text [file join $::hi_tmp child.tcl] {
        lappend auto_path [lindex $argv 0]
        package require usfx::config
        package require usfx::plot
        set fh [open [lindex $argv 1]]
        set rows [read $fh]
        close $fh
        set d [lindex $argv 2]
        if {[catch {usfx::plot::histograms -dir [file join $d run] -out [file join $d out] \
                -job [usfx::config::job {}] -rows $rows} msg opts]} {
            puts [list [dict get $opts -errorcode] $msg]
        } else {
            puts [list ok $msg]
        }
    }]
    set old $::env(PATH)
    set ::env(PATH) $path
    try {
        set out [exec [info nameofexecutable] $sf [file join $::usfx_root lib] $rf $::hi_tmp]
    } finally {
        set ::env(PATH) $old
    }
    return [string map [list $::hi_tmp TMP] $out]
}
# A stand-in gnuplot: a shell script with the given body.
proc hi_fake {body} {
    set d [file join $::hi_tmp fakebin]
    file mkdir $d
    set f [::usfx::write_text [file join $d gnuplot] "#!/bin/sh\n$body\n"]
    file attributes $f -permissions 0755
    return $d
}

test hist-plot-3 {gnuplot not on PATH: a TOOL error} -setup {
    file delete -force $::hi_tmp
} -body {
    hi_child ""
} -cleanup {
    file delete -force $::hi_tmp
} -result {{USFX TOOL} {plot: gnuplot is not on PATH (Debian package gnuplot-nox)}}

test hist-plot-4 {a gnuplot that fails: a TOOL error with its output} -setup {
    file delete -force $::hi_tmp
} -body {
    hi_child [hi_fake "echo broken; exit 1"]
} -cleanup {
    file delete -force $::hi_tmp
} -result {{USFX TOOL} {plot: gnuplot failed on TMP/run/setup_hist.gp: broken
child process exited abnormally}}

test hist-plot-5 {a gnuplot that writes no PNG: a TOOL error} -setup {
    file delete -force $::hi_tmp
} -body {
    hi_child [hi_fake "exit 0"]
} -cleanup {
    file delete -force $::hi_tmp
} -result {{USFX TOOL} {plot: gnuplot wrote no TMP/out/setup_error_histogram.png}}

cleanupTests
