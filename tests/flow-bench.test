# flow-bench.test -- `bin/usfx bench` (usfx::bench, issue 27 step 3): the speed-up, the
# offsets per slew pair, the goals' verdicts just past each goal on both sides, the text's
# format, the runs read and compared (tests/cases/bench: small run folders: result, points.csv
# and report.txt), every garbled or missing input a one-line error naming it; the deck read
# back and the bound's alter lines on a synthetic net deck; and one small real session (3
# points of a study net deck of the shared CI job, both ways, one ngspice each).
source [file join [file dirname [info script]] common.tcl]
package require usfx::bench
package require usfx::config
package require usfx::ngspice

set ::bcases [file join $::usfx_root tests cases bench]
set ::btmp [file join [tcltest::temporaryDirectory] bench]
# No progress lines here (the runs they announce are planted).
usfx::bench::progress ""

# bench_error --
#   Purpose: the error of a script that must fail.
#   Arguments: script (run in the caller's frame).
#   Result: {errorcode message}, or {ok RESULT}.
proc bench_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return [list ok $msg] }
    return [list [dict get $opts -errorcode] $msg]
}

# bench_case --
#   Purpose: a fixture run folder's path with the case folder cut to "CASES" (messages name
#            the folder; the test's result must not hold a path of this machine).
#   Arguments: text.
#   Result: the text with $::bcases replaced.
proc bench_case {text} { string map [list $::bcases CASES] $text }

# ---------------------------------------------------------------- the goals

test bench-goals-1 {the goals are the issue's: core time at most 1.1 times the bound, at least 6 times at 8 workers, offsets at most 1/4 of a 25-point grid} -body {
    set g $usfx::bench::goals
    list [dict get $g session_ratio_max] [dict get $g speedup_min] [dict get $g speedup_workers] \
        [dict get $g grid_points] [dict get $g grid_fraction_max]
} -result {1.1 6.0 8 25 0.25}

test bench-verdict-1 {each verdict just past its goal on both sides: at the goal met, 1e-9 past it unmet, 1e-9 inside met, read from the module's goals} -body {
    set g $usfx::bench::goals
    set out {}
    foreach {goal key dir} {session session_ratio_max upto speedup speedup_min from offsets grid_fraction_max upto} {
        set x [dict get $g $key]
        set past [expr {$dir eq "upto" ? $x * (1 + 1e-9) : $x * (1 - 1e-9)}]
        set inside [expr {$dir eq "upto" ? $x * (1 - 1e-9) : $x * (1 + 1e-9)}]
        lappend out $goal [usfx::bench::verdict $goal $x] [usfx::bench::verdict $goal $past] \
            [usfx::bench::verdict $goal $inside]
    }
    set out
} -result {session met unmet met speedup met unmet met offsets met unmet met}

test bench-verdict-2 {n/a stays n/a; a value that is not a number or an unknown goal is an error, never a verdict} -body {
    list [usfx::bench::verdict speedup n/a] [bench_error {usfx::bench::verdict session ""}] \
        [bench_error {usfx::bench::verdict offsets inf}] [bench_error {usfx::bench::verdict speed 1}]
} -result {n/a {{USFX BENCH} {usfx bench: goal session: "" is not a number}} {{USFX BENCH} {usfx bench: goal offsets: "inf" is not a number}} {{USFX BENCH} {usfx bench: no goal speed}}}

test bench-goal-speedup-1 {the speed-up goal judges the full job's at 8 workers; the CI sample's, a run set without 8 or without 1 worker is n/a with its reason} -body {
    list [usfx::bench::goal_speedup full {1 1.0 8 6.5}] [usfx::bench::goal_speedup ci {1 1.0 8 6.5}] \
        [usfx::bench::goal_speedup full {1 1.0 4 3.5}] [usfx::bench::goal_speedup full {8 n/a}]
} -result {{6.5 {}} {n/a {the goal is the full job's; this is the CI sample}} {n/a {no 8-worker run}} {n/a {no 1-worker run}}}

# ---------------------------------------------------------------- the speed-up

test bench-speedup-1 {speed-up = wall(1) / wall(N) at each worker count, in increasing count; without a 1-worker run every speed-up is n/a} -body {
    list [usfx::bench::speedups {8 100.0 1 600.0 2 330.0 4 200}] [usfx::bench::speedups {8 100.0 4 200.0}]
} -match approx -result {{1 1.0 2 1.8181818181818181 4 3.0 8 6.0} {4 n/a 8 n/a}}

test bench-speedup-2 {a wall time that is 0, negative, missing or a word, or no runs at all, is an error naming the run, never a speed-up} -body {
    list [bench_error {usfx::bench::speedups {1 600.0 2 0}}] [bench_error {usfx::bench::speedups {1 600.0 4 -3}}] \
        [bench_error {usfx::bench::speedups {1 {} 2 300}}] [bench_error {usfx::bench::speedups {1 600 8 fast}}] \
        [bench_error {usfx::bench::speedups {}}]
} -result {{{USFX BENCH} {usfx bench: the run at 2 worker(s) has wall time "0", not a number above 0}} {{USFX BENCH} {usfx bench: the run at 4 worker(s) has wall time "-3", not a number above 0}} {{USFX BENCH} {usfx bench: the run at 1 worker(s) has wall time "", not a number above 0}} {{USFX BENCH} {usfx bench: the run at 8 worker(s) has wall time "fast", not a number above 0}} {{USFX BENCH} {usfx bench: no runs to time}}}

# ---------------------------------------------------------------- the runs read

test bench-run-1 {a finished run's workers, wall time and points.csv are read from its folder} -body {
    set r [usfx::bench::read_run [file join $::bcases w2]]
    list [dict get $r workers] [dict get $r wall_s] [bench_case [dict get $r points]] [dict get $r job]
} -result {2 330.0 CASES/w2/points.csv {sample case}}

test bench-run-2 {a run without its wall time, without a result, unfinished, or without points.csv is a one-line error naming the run} -setup {
    file delete -force $::btmp
    file mkdir [file join $::btmp unfinished run] [file join $::btmp noresult] [file join $::btmp nopoints run] \
        [file join $::btmp garbled run] [file join $::btmp zero run]
    write_text [file join $::btmp unfinished INCOMPLETE] ""
    write_text [file join $::btmp nopoints run result.tcldict] "workers 1 wall_s 60.0 job {}"
    write_text [file join $::btmp garbled run result.tcldict] "workers 1 wall_s"
    write_text [file join $::btmp zero run result.tcldict] "workers 1 wall_s 0 job {}"
} -body {
    set out [list [bench_case [bench_error {usfx::bench::read_run [file join $::bcases nowall]}]]]
    foreach c {unfinished noresult nopoints garbled zero} {
        lappend out [string map [list $::btmp TMP] [bench_error {usfx::bench::read_run [file join $::btmp $c]}]]
    }
    set out
} -cleanup {
    file delete -force $::btmp
} -result {{{USFX BENCH} {usfx bench: run CASES/nowall: run/result.tcldict has no wall time (wall_s)}} {{USFX BENCH} {usfx bench: run TMP/unfinished: has not finished (INCOMPLETE there)}} {{USFX BENCH} {usfx bench: run TMP/noresult: no run/result.tcldict}} {{USFX BENCH} {usfx bench: run TMP/nopoints: no points.csv}} {{USFX BENCH} {usfx bench: run TMP/garbled: run/result.tcldict is not a dict}} {{USFX BENCH} {usfx bench: run TMP/zero: wall time (wall_s) "0" is not a number above 0}}}

test bench-run-3 {a run of another job than the sample's is refused naming the keys that differ; the sample's own job passes} -body {
    set job [usfx::config::job [usfx::config::sample ci]]
    set other [dict replace $job offsets 99]
    list [usfx::bench::check_job [dict create dir d job $job] ci] \
        [bench_error {usfx::bench::check_job [dict create dir d job $other] ci}] \
        [bench_error {usfx::bench::check_job [dict create dir d job $job] full}]
} -result {{} {{USFX BENCH} {usfx bench: run d: not the CI sample's job (it differs in offsets)}} {{USFX BENCH} {usfx bench: run d: not the full job's job (it differs in aggressor_slews_ps, glitch_bleeder_nets, glitch_drivers, lengths, liberty_grid, paper_rows, topologies, victim_slews_ps)}}}

test bench-differ-1 {outputs compared across runs: report.txt's wall-time line aside the 1- and 2-worker cases are byte-identical; a points.csv that differs is named with its worker count} -body {
    set runs [lmap w {w1 w2 w4} {usfx::bench::read_run [file join $::bcases $w]}]
    list [usfx::bench::differ [lrange $runs 0 1]] [usfx::bench::differ $runs]
} -result {{} {{points.csv (at 4 workers)}}}

test bench-differ-2 {a file one run wrote and another did not is named; a report that differs beyond its wall-time line is named} -setup {
    file delete -force $::btmp
    file mkdir $::btmp
    foreach w {a b c} { file copy [file join $::bcases w1] [file join $::btmp $w] }
    write_text [file join $::btmp b extra.csv] "x\n"
    set t [readfile [file join $::btmp c report.txt]]
    write_text [file join $::btmp c report.txt] [string map {"extreme offset" "extreme offsets"} $t]
} -body {
    set runs [lmap w {a b c} {
        set r [usfx::bench::read_run [file join $::btmp $w]]
        dict set r workers [string map {a 1 b 2 c 3} $w]
    }]
    usfx::bench::differ $runs
} -cleanup {
    file delete -force $::btmp
} -result {{extra.csv (at 2 workers)} {report.txt (at 3 workers)}}

# ---------------------------------------------------------------- offsets per pair

test bench-offsets-1 {offsets per slew pair: the distinct offsets of each pair (a repeated offset counted once), their mean, min and max, the mean over a 25-point grid} -body {
    set o [usfx::bench::offsets_per_pair [readfile [file join $::bcases w1 points.csv]] w1/points.csv]
    list [dict get $o pairs] [dict get $o mean] [dict get $o min] [dict get $o max] [dict get $o fraction]
} -match approx -result {3 6.333333333333333 5 8 0.25333333333333335}

test bench-offsets-2 {a points.csv without its header, with a row of another width, a word for an offset, or no rows is a one-line error naming the file} -body {
    set good [readfile [file join $::bcases w1 points.csv]]
    set lines [split [string trim $good] \n]
    list [bench_error {usfx::bench::offsets_per_pair [readfile [file join $::bcases noheader points.csv]] noheader/points.csv}] \
        [bench_error {usfx::bench::offsets_per_pair [join [lreplace $lines 3 3 "a,b"] \n] short.csv}] \
        [bench_error {usfx::bench::offsets_per_pair [join [lreplace $lines 2 2 [string map {-58.1 soon} [lindex $lines 2]]] \n] word.csv}] \
        [bench_error {usfx::bench::offsets_per_pair [lindex $lines 0] empty.csv}] \
        [bench_error {usfx::bench::offsets_per_pair "" none.csv}]
} -result {{{USFX BENCH} {usfx bench: noheader/points.csv: no column driver in its first line (not a points.csv header: "lpflow_isobufsrc_1,one_near,155.0,150.0,100.0,-85.2,opposite,")}} {{USFX BENCH} {usfx bench: short.csv line 4: 2 fields, the header has 19}} {{USFX BENCH} {usfx bench: word.csv line 3: offset_ps "soon" is not a number}} {{USFX BENCH} {usfx bench: empty.csv: no coupled point (no row under its header)}} {{USFX BENCH} {usfx bench: none.csv: no column driver in its first line (not a points.csv header: "")}}}

# ---------------------------------------------------------------- the text

# A benchmark's data on the fixture runs (w1, w2 and w4), with a synthetic session.
proc bench_data {sample} {
    set runs {}
    foreach w {w1 w2 w4} how {{run now} {run now} {read from --from}} {
        set r [usfx::bench::read_run [file join $::bcases $w]]
        lappend runs [dict set r how $how]
    }
    dict create line "bin/usfx bench --sample $sample --workers 1,2" commit "0123abc" cores {all 8 open 6} \
        sample $sample runs $runs \
        session {k 20 deck_points 96 nmeas 8 job_s 0.2812 bound_s 0.2374 ratio 1.1845 deck run/study/d/w0/deck.cir run w1} \
        speedups [usfx::bench::speedups [usfx::bench::walls $runs]] differ [usfx::bench::differ $runs] \
        offsets [lmap r $runs {usfx::bench::offsets_per_pair [readfile [dict get $r points]] points.csv}]
}

test bench-text-1 {the text: command, commit, machine, the goals with a verdict each first, then the three measurements, as tests/cases/bench/bench.txt; under 40 lines} -body {
    set t [usfx::bench::text [bench_data ci]]
    list [expr {$t eq [readfile [file join $::bcases bench.txt]]}] [expr {[llength [split [string trim $t] \n]] < 40}]
} -result {1 1}

test bench-text-2 {the full job: the speed-up goal judged at 8 workers (met at 6 times; n/a with its reason without an 8-worker run); the goal lines' verdicts follow the values} -body {
    set d [bench_data full]
    set without [lindex [split [usfx::bench::text $d] \n] 8]
    set r [lindex [dict get $d runs] 2]
    dict set r workers 8
    dict set r wall_s 100.0
    dict set d runs [lreplace [dict get $d runs] 2 2 $r]
    dict set d speedups [usfx::bench::speedups [usfx::bench::walls [dict get $d runs]]]
    set goals [lrange [split [usfx::bench::text $d] \n] 7 9]
    list [lmap l $goals {lrange $l end-1 end}] $without
} -result {{{1.185 unmet} {6.00 met} {0.253 unmet}} {  speed-up at 8 workers >= 6 (the full job)                      n/a  n/a (no 8-worker run)}}

test bench-text-3 {a difference in the outputs is named in the text, at most five, with how many more} -body {
    set d [bench_data ci]
    dict set d differ {a.csv b.csv c.csv d.csv e.csv f.csv g.csv}
    lsearch -inline [split [usfx::bench::text $d] \n] *differ*
} -result {  outputs that differ from the first run's: a.csv, b.csv, c.csv, d.csv, e.csv, and 2 more}

# ---------------------------------------------------------------- the options

test bench-options-1 {the command's keys: defaults, and each bad value refused in one line before anything runs} -body {
    set o [usfx::bench::options {}]
    list [dict get $o sample] [dict get $o workers] [dict get $o points] [file tail [dict get $o out]] \
        [dict get [usfx::bench::options {--workers 8,1,4}] workers] \
        [bench_error {usfx::bench::options {--sample ss}}] [bench_error {usfx::bench::options {--workers 1,x}}] \
        [bench_error {usfx::bench::options {--workers 2,2}}] [bench_error {usfx::bench::options {--points 0}}] \
        [bench_error {usfx::bench::options {--from /no/such/run}}]
} -result {ci {1 2 4 8} 20 bench {1 4 8} {{USFX ARGS} {usfx bench: --sample: "ss" is not one of ci, full}} {{USFX ARGS} {usfx bench: --workers (a list such as 1,2,4,8): "x" is not a whole number from 1 (accepted: 1, 2, 3, ...)}} {{USFX ARGS} {usfx bench: --workers: 2 is listed twice}} {{USFX ARGS} {usfx bench: --points: "0" is not a whole number from 1 (accepted: 1, 2, 3, ...)}} {{USFX ARGS} {usfx bench: --from /no/such/run: no such folder (an earlier run's --out)}}}

test bench-job-1 {a run that fails is an error naming its worker count, its last line and its log; a folder that exists is refused (a fresh folder per run)} -setup {
    file delete -force $::btmp
    file mkdir [file join $::btmp root bin] [file join $::btmp out ci-w2]
    write_text [file join $::btmp root bin usfx] "puts {usfx: run: planted failure}\nexit 1\n"
} -body {
    list [string map [list $::btmp TMP] [bench_error {usfx::bench::run_job [file join $::btmp root] ci 4 [file join $::btmp out ci-w4]}]] \
        [string map [list $::btmp TMP] [bench_error {usfx::bench::run_job [file join $::btmp root] ci 2 [file join $::btmp out ci-w2]}]]
} -cleanup {
    file delete -force $::btmp
} -result {{{USFX BENCH} {usfx bench: the run at 4 worker(s) failed: usfx: run: planted failure (log TMP/out/ci-w4.log)}} {{USFX BENCH} {usfx bench: TMP/out/ci-w2 exists: each run goes into a fresh folder (remove it, give another --out, or read it with --from)}}}

# ---------------------------------------------------------------- the deck and the bound's lines

# A synthetic net deck in the job's form: two resistors and a capacitor set by parameters, a
# PWL source, and control_text's lines for two blocks (one swept, one fixed).
set ::bench_head {* synthetic net deck
.param vdd_v=1.80 nseg=2 r_ohm_per_um=0.5 cg_ff_per_um=0.04
.param length_um=100 victim_slew_ps=100 offset_ps=0 couple=1
.param r_seg={r_ohm_per_um*length_um/nseg}
.param cg_seg={cg_ff_per_um*length_um/nseg*1e-15 + (1-couple)*2*1e-15}
.param tshift={max(0, -offset_ps)}
.param tv0={(1000 + tshift - 0.5*victim_slew_ps)*1e-12}
Vvin vin 0 PWL(0 0 {tv0} 0 {tv0+victim_slew_ps*1e-12} {vdd_v})
Vdd vdd 0 {vdd_v}
Rv_1 vin v1 {r_seg}
Rv_2 v1 v2 {r_seg}
Cgv_2 v2 0 {cg_seg/2}
Cfix v2 0 1f
}
set ::bench_blocks [list \
    [list 0 {fixed {couple 1 offset_ps 0} sweep {{length_um {100 200}} {victim_slew_ps {50 80}}} tstep_ps 10 tstop_ps 3000}] \
    [list 1 {fixed {couple 0 offset_ps -40 length_um 150 victim_slew_ps 60} sweep {} tstep_ps 10 tstop_ps 2500}]]
set ::bench_params {couple length_um offset_ps victim_slew_ps}
proc bench_deck {} {
    return "$::bench_head.control\n[usfx::ngspice::control_text $::bench_blocks $::bench_params {vin v2} {}]\n.endc\n.end\n"
}

test bench-deck-1 {a worker deck read back: its points in the runner's order, each a single-point block with its block's run times, its probes and parameters} -body {
    set d [usfx::bench::parse_deck [bench_deck] synthetic.cir]
    list [dict get $d probes] [dict get $d params] [llength [dict get $d points]] \
        [lmap p [dict get $d points] {list [dict get $p fixed] [dict get $p tstop_ps]}] \
        [expr {[dict get $d head] eq $::bench_head}]
} -result {{vin v2} {couple length_um offset_ps victim_slew_ps} 5 {{{couple 1 offset_ps 0 length_um 100 victim_slew_ps 50} 3000.0} {{couple 1 offset_ps 0 length_um 100 victim_slew_ps 80} 3000.0} {{couple 1 offset_ps 0 length_um 200 victim_slew_ps 50} 3000.0} {{couple 1 offset_ps 0 length_um 200 victim_slew_ps 80} 3000.0} {{couple 0 offset_ps -40 length_um 150 victim_slew_ps 60} 2500.0}} 1}

test bench-deck-2 {a deck whose control lines are not control_text's, or with no control section, is refused naming the deck; k points are spread over the deck, more than it has refused} -body {
    set d [bench_deck]
    list [bench_error {usfx::bench::parse_deck [string map {"reset\n" ""} $d] x.cir}] \
        [bench_error {usfx::bench::parse_deck [string map {.control .ctl} $d] y.cir}] \
        [usfx::bench::pick {a b c d e f g} 3] [bench_error {usfx::bench::pick {a b} 3}]
} -result {{{USFX BENCH} {usfx bench: deck x.cir: its control lines are not those usfx::ngspice::control_text writes for the blocks read from them}} {{USFX BENCH} {usfx bench: deck y.cir: not a net deck with one .control section at its end}} {a c e} {{USFX BENCH} {usfx bench: 3 points asked, the deck has 2}}}

test bench-circuit-1 {the elements the parameters set: R and C with an expression, a PWL source holding expressions, a DC source with one; a plain element and the .param lines are not the bound's} -body {
    usfx::bench::circuit $::bench_head h.cir
} -result {{vvin pwl} {vdd dc} {rv_1 resistance} {rv_2 resistance} {cgv_2 capacitance}}

test bench-circuit-2 {a line the bound cannot set with alter (an expression on an instance or a dot line other than .param) is refused naming it; a circuit with nothing to set is refused} -body {
    list [bench_error {usfx::bench::circuit "Xa a b cell w={w_um}\n" d.cir}] \
        [bench_error {usfx::bench::circuit ".ic v(a)={v0}\n" d.cir}] \
        [bench_error {usfx::bench::circuit "R1 a 0 1k\n" d.cir}]
} -result {{{USFX BENCH} {usfx bench: deck d.cir: "Xa a b cell w={w_um}" carries an expression the bound cannot set with alter}} {{USFX BENCH} {usfx bench: deck d.cir: ".ic v(a)={v0}" carries an expression the bound cannot set with alter}} {{USFX BENCH} {usfx bench: deck d.cir: no element whose value a parameter sets}}}

test bench-exact-1 {a double as an exact ngspice expression: an odd integer below 2^53 times a power of two, giving the double bit for bit (numbers ngspice 45 reads off by an ulp among them); 0 and negative numbers} -body {
    set out {}
    foreach x {6.66666666666666639e-10 1.33333333333333286e-09 1.67443320000000009e-16 6.69642857142857117e+00 1.8 -0.75 0 4e-320} {
        set e [usfx::bench::exact $x]
        if {$e eq "0"} { lappend out 0; continue }
        regexp {^(-?)(\d+) \* 2 \^ \((-?\d+)\)$} $e -> sign m k
        set back [expr {($sign eq "-" ? -1.0 : 1.0) * $m * 2.0 ** $k}]
        lappend out [list [expr {$m % 2 == 1 && $m < 2 ** 53}] [expr {$back == double($x)}]]
    }
    list [usfx::bench::exact 1.8] [usfx::bench::exact -0.75] $out
} -result {{8106479329266893 * 2 ^ (-52)} {-3 * 2 ^ (-2)} {{1 1} {1 1} {1 1} {1 1} {1 1} {1 1} 0 {1 1}}}

# The synthetic deck's elements at two points, as a values run prints them (17 digits).
set ::bench_values {
    {vvin {[ 0.00000000000000000e+00 0.00000000000000000e+00 9.75000000000000047e-10 0.00000000000000000e+00 1.02500000000000005e-09 1.80000000000000004e+00 ]}
     vdd 1.80000000000000004e+00 rv_1 2.50000000000000000e+01 rv_2 2.50000000000000000e+01 cgv_2 1.00000000000000008e-15}
    {vvin {[ 0.00000000000000000e+00 0.00000000000000000e+00 9.75000000000000047e-10 0.00000000000000000e+00 1.02500000000000005e-09 1.80000000000000004e+00 ]}
     vdd 1.80000000000000004e+00 rv_1 5.00000000000000000e+01 rv_2 5.00000000000000000e+01 cgv_2 2.00000000000000016e-15}
}

test bench-values-1 {the values run: each point's alterparam and reset lines, then every element printed with 17 digits, between its markers; no transient, meas, wrdata or other numdgt} -body {
    set c [usfx::bench::circuit $::bench_head v.cir]
    set ctl [usfx::ngspice::control_text [lrange $::bench_blocks 1 1] $::bench_params {vin v2} {{t_v2 "when v(v2)=0.9 cross=last"}}]
    split [string trim [usfx::bench::values_control $ctl $c]] \n
} -result {{option numdgt=17} {set wr_singlescale} {set wr_vecnames} {* block 1} {echo USFX_BEGIN b1} {alterparam couple=0} {alterparam offset_ps=-40} {alterparam length_um=150} {alterparam victim_slew_ps=60} reset {print @vvin[pwl]} {print @vdd[dc]} {print @rv_1[resistance]} {print @rv_2[resistance]} {print @cgv_2[capacitance]} {echo USFX_END b1} quit}

test bench-values-2 {a values run's log read back: a PWL printed over several lines as its vector, scalars as printed; an element not printed is an error naming the point and element} -body {
    set c [usfx::bench::circuit $::bench_head v.cir]
    set log "Circuit: synthetic\nUSFX_BEGIN b0\nReset re-loads circuit\n@vvin\[pwl\] = (  0.00000000000000000e+00\t0.00000000000000000e+00\t9.75000000000000047e-10\n\t0.00000000000000000e+00\t1.02500000000000005e-09\t1.80000000000000004e+00\n\t)\n@vdd\[dc\] = 1.80000000000000004e+00\n@rv_1\[resistance\] = 2.50000000000000000e+01\n@rv_2\[resistance\] = 2.50000000000000000e+01\n@cgv_2\[capacitance\] = 1.00000000000000008e-15\nUSFX_END b0\n"
    list [expr {[usfx::bench::read_values $log $c 1 w] eq [list [dict create {*}[lindex $::bench_values 0]]]}] \
        [bench_error {usfx::bench::read_values [string map {@rv_2 @rx_2} $log] $c 1 w}] \
        [bench_error {usfx::bench::read_values $log $c 2 w}]
} -result {1 {{USFX BENCH} {usfx bench: w: point b0: ngspice printed no value of @rv_2[resistance]}} {{USFX BENCH} {usfx bench: w: point b1: ngspice printed no value of @vvin[pwl]}}}

test bench-alter-1 {the bound's lines: alterparam and reset replaced by alter lines, every element at the first point, at the next only those whose value changed (the resistors and the capacitor, not the PWL), each number exact, a PWL through a let vector; every other line as the job's} -body {
    set c [usfx::bench::circuit $::bench_head s.cir]
    set pts [lrange [dict get [usfx::bench::parse_deck [bench_deck] s.cir] points] 0 1]
    set ctl [usfx::ngspice::control_text [list [list 0 [lindex $pts 0]] [list 1 [lindex $pts 1]]] $::bench_params {vin v2} {}]
    set b [split [usfx::bench::bound_control $ctl $c $::bench_values] \n]
    list [lsearch -all -inline -regexp $b {^(alter|let) }] \
        [expr {[lsearch -all -inline -not -regexp $b {^(alter|let) }] eq [lsearch -all -inline -not -regexp [split $ctl \n] {^(alterparam|reset)}]}]
} -result {{{let usfx_pwl = vector(6)} {let usfx_pwl[0] = 0} {let usfx_pwl[1] = 0} {let usfx_pwl[2] = 2357405348248527 * 2 ^ (-81)} {let usfx_pwl[3] = 0} {let usfx_pwl[4] = 1239148965104995 * 2 ^ (-80)} {let usfx_pwl[5] = 8106479329266893 * 2 ^ (-52)} {alter @vvin[pwl] = usfx_pwl} {alter @vdd[dc] = 8106479329266893 * 2 ^ (-52)} {alter @rv_1[resistance] = 25 * 2 ^ (0)} {alter @rv_2[resistance] = 25 * 2 ^ (0)} {alter @cgv_2[capacitance] = 2535301200456459 * 2 ^ (-101)} {alter @rv_1[resistance] = 25 * 2 ^ (1)} {alter @rv_2[resistance] = 25 * 2 ^ (1)} {alter @cgv_2[capacitance] = 2535301200456459 * 2 ^ (-100)}} 1}

test bench-timed-1 {the CPU time is printed before the first block and before quit, and nowhere else} -body {
    set t [usfx::bench::timed [usfx::ngspice::control_text [lrange $::bench_blocks 1 1] $::bench_params {vin} {}]]
    set l [split [string trim $t] \n]
    list [lsearch -all $l "shell sh cpu.sh"] [lindex $l [expr {[lsearch $l "shell sh cpu.sh"] + 1}]] [lrange $l end-1 end] [llength $l]
} -result {{3 15} {* block 1} {{shell sh cpu.sh} quit} 17}

# ---------------------------------------------------------------- one small real session

test bench-session-1 {3 points of a study net deck of the CI job, the job's way and the bound's, one ngspice each: both print the same meas on every point, and the ratio of their core time is a finite number from 0.5} -constraints sim -body {
    set run [dict get [::job] out]
    set deck [usfx::bench::study_deck $run 3]
    set s [usfx::bench::session -deck $deck -points 3 -dir [file join [tcltest::temporaryDirectory] bench-session]]
    list [dict get $s k] [dict get $s nmeas] [expr {[dict get $s job_s] > 0 && [dict get $s bound_s] > 0}] \
        [expr {[::usfx::finite [dict get $s ratio]] && [dict get $s ratio] >= 0.5}] \
        [string match */coupled*/w*/deck.cir $deck]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] bench-session]
} -result {3 8 1 1 1}

cleanupTests
