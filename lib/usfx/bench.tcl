# bench.tcl -- the benchmark of Usfx's speed (issue 27, step 3): `bin/usfx bench`.
#
# One command, one short text (bench.txt), three measurements, each against its goal:
#   1. core-seconds per point against the one-session bound: a fixed list of K points of
#      one study net deck as the job wrote it, run twice, each in one ngspice process, side by
#      side: the job's way (its own control lines: alterparam + reset per point,
#      usfx::ngspice::control_text) and the bound (the models loaded once, each point set by
#      `alter` on the elements themselves: the PWL sources' times, the wire's resistors and
#      folded capacitors, with no reset). The bound sets exactly the doubles ngspice gives
#      the elements the job's way (printed by a values run before, each written back as an
#      integer times a power of two), so both simulate the same numbers; both must print the
#      same meas results on every point (to the printed digits), else the bound is no bound
#      and the benchmark fails. Core time is each ngspice process's own user + system time
#      (/proc/PID/stat, read by a shell line before the first point and after the last),
#      never wall time.
#   2. the job's speed-up at each worker count: wall(1) / wall(N), the wall time of each run
#      being the job's own wall_s (run/result.tcldict: set-up to its models, the time
#      report.txt gives); the runs' outputs must be byte-identical (report.txt's wall-time
#      line aside), and those that differ are named.
#   3. the offsets the search ran per slew pair (points.csv): mean, min and max, and the mean
#      as a fraction of a 25-point grid.
# Every number comes from the runs named in the text; a run that fails, or a file that lacks
# what is read from it, is an error naming it, never a zero or a blank.

package require usfx::util
package require usfx::config
package require usfx::ngspice

namespace eval ::usfx::bench {
    # The goals of issue 27 (not figures of ../shared/spec/usfx.spec): the job's core time
    # per point at most 1.1 times the one-session bound; the full job at least 6 times faster
    # at 8 workers than at 1; the offsets per slew pair at most a quarter of a 25-point grid.
    variable goals {
        session_ratio_max 1.1
        speedup_min 6.0
        speedup_workers 8
        grid_points 25
        grid_fraction_max 0.25
    }
    # The columns of points.csv that name a slew pair (with offset_ps, a coupled point).
    variable pair_columns {driver topology length_um victim_slew_ps aggressor_slew_ps direction edge}
    # report.txt's wall-time line (usfx::report, section 7), the one line runs at different
    # worker counts may write differently.
    variable wall_line {^\s*wall time [0-9.]+ minutes on [0-9]+ workers?$}
    # Where progress lines go: a channel, or "" for none (usfx::bench::progress).
    variable progress stderr
}

# ---------------------------------------------------------------- the command

# usfx::bench::options --
#   Purpose: bin/usfx bench's keys, each checked before anything runs. Pure but for the
#            check that --out can be written and that each --from folder is there.
#   Arguments: argl (the words after "bench").
#   Result: dict sample (ci | full) workers (sorted counts to run or read) points (K) out
#           (normalised) from (list of folders). {USFX ARGS} naming the key and what is
#           accepted.
proc ::usfx::bench::options {argl} {
    set o [::usfx::keys "usfx bench" $argl {sample {default ci} workers {default 1,2,4,8}
        out {default build/bench} points {default 20} from {default {}}}]
    ::usfx::oneof "usfx bench: --sample" [dict get $o sample] {ci full}
    set ws {}
    foreach w [split [dict get $o workers] ,] {
        set n [::usfx::count "usfx bench: --workers (a list such as 1,2,4,8)" $w]
        if {$n in $ws} { ::usfx::fail ARGS "usfx bench: --workers: $n is listed twice" }
        lappend ws $n
    }
    set k [::usfx::count "usfx bench: --points" [dict get $o points]]
    set from {}
    foreach d [split [dict get $o from] ,] {
        if {[string trim $d] eq ""} continue
        if {![file isdirectory $d]} { ::usfx::fail ARGS "usfx bench: --from $d: no such folder (an earlier run's --out)" }
        lappend from [file normalize $d]
    }
    set out [::usfx::out_dir "usfx bench: --out" [dict get $o out]]
    return [dict create sample [dict get $o sample] workers [lsort -integer $ws] points $k \
        out $out from $from]
}

# usfx::bench::command --
#   Purpose: the whole benchmark (bin/usfx bench): read each --from run, run the job (bin/usfx
#            run --quiet, a fresh folder OUT/SAMPLE-wN each) at every listed worker count no
#            --from run has, check every run, the speed-ups, the outputs across runs, the
#            offsets per pair, then the one-session bound on a net deck of the first run;
#            the text written to OUT/bench.txt.
#   Arguments: argl (the words after "bench"), root (the project's root: bin/usfx is run
#              from it), line (the command line as typed, for the text).
#   Result: the text; {USFX ARGS} for a bad key, {USFX BENCH} naming a run that failed or a
#           file that lacks what is read from it; errors of the session run (SPICE) as they
#           come.
proc ::usfx::bench::command {argl root line} {
    set o [::usfx::bench::options $argl]
    set out [dict get $o out]
    set sample [dict get $o sample]
    # The commit and the cores as the runs start (they may take hours).
    set commit [::usfx::bench::commit $root]
    set cores [::usfx::bench::cores]
    set runs {}
    foreach d [dict get $o from] {
        set r [::usfx::bench::read_run $d]
        ::usfx::bench::check_job $r $sample
        if {[dict get $r workers] in [lmap x $runs {dict get $x workers}]} {
            ::usfx::fail ARGS "usfx bench: --from: two runs at [dict get $r workers] workers"
        }
        lappend runs [dict set r how "read from --from"]
    }
    set have [lmap x $runs {dict get $x workers}]
    foreach w [dict get $o workers] {
        if {$w in $have} continue
        set dir [file join $out $sample-w$w]
        ::usfx::bench::run_job $root $sample $w $dir
        set r [::usfx::bench::read_run $dir]
        ::usfx::bench::check_job $r $sample
        lappend runs [dict set r how "run now"]
    }
    set runs [lsort -integer -command {apply {{a b} {expr {[dict get $a workers] - [dict get $b workers]}}}} $runs]
    set first [lindex $runs 0]
    set deck [::usfx::bench::study_deck [dict get $first dir] [dict get $o points]]
    ::usfx::bench::say "the one-session bound on $deck ([dict get $o points] points, two ngspice runs)"
    set s [::usfx::bench::session -deck $deck -points [dict get $o points] -dir [file join $out session]]
    dict set s deck [::usfx::bench::relative $deck [dict get $first dir]]
    dict set s run [file tail [dict get $first dir]]
    set data [dict create line $line commit $commit cores $cores sample $sample session $s runs $runs \
        speedups [::usfx::bench::speedups [::usfx::bench::walls $runs]] \
        differ [::usfx::bench::differ $runs] \
        offsets [lmap r $runs {::usfx::bench::offsets_per_pair [::usfx::bench::readfile [dict get $r points]] \
            [dict get $r points]}]]
    set text [::usfx::bench::text $data]
    file mkdir $out
    ::usfx::write_text [file join $out bench.txt] $text
    return $text
}

# usfx::bench::progress --
#   Purpose: where progress lines go (usfx::bench::say): a channel (stderr unless set), or
#            "" for none.
#   Arguments: optional chan; without it, only the current setting is returned.
#   Result: the setting.
proc ::usfx::bench::progress {args} {
    variable progress
    if {[llength $args] > 1} { ::usfx::fail ARGS "bench::progress: one channel or none" }
    if {[llength $args]} { set progress [lindex $args 0] }
    return $progress
}

# usfx::bench::say --
#   Purpose: one progress line ("usfx bench: TEXT") on the progress channel: the benchmark
#            runs for a long time and says what it starts.
proc ::usfx::bench::say {text} {
    variable progress
    if {$progress eq ""} return
    puts $progress "usfx bench: $text"
    flush $progress
}

# usfx::bench::run_job --
#   Purpose: run the job once: bin/usfx run (--sample ci for the CI sample, nothing for the
#            full job) --workers N --out DIR --quiet, in a child process that inherits this
#            one's cores; what it prints goes to DIR.log.
#   Arguments: root (the project's root), sample (ci | full), workers, dir (must not exist:
#              a fresh folder per run, so no point is resumed from an earlier run).
#   Result: dir; {USFX BENCH} naming a folder that exists already, or the run that failed
#           with the last line it printed and its log.
proc ::usfx::bench::run_job {root sample workers dir} {
    if {[file exists $dir]} {
        ::usfx::fail BENCH "usfx bench: $dir exists: each run goes into a fresh folder (remove it, give another --out, or read it with --from)"
    }
    file mkdir [file dirname $dir]
    set log $dir.log
    set cmd [list [info nameofexecutable] [file join $root bin usfx] run \
        {*}[expr {$sample eq "ci" ? {--sample ci} : {}}] --workers $workers --out $dir --quiet]
    ::usfx::bench::say "the [::usfx::bench::job_name $sample] at $workers worker(s) into $dir"
    if {[catch {exec {*}$cmd >& $log}]} {
        set lines [lsearch -all -inline -not [split [::usfx::bench::readfile $log] \n] ""]
        set last [expr {[llength $lines] ? [lindex $lines end] : "no output"}]
        ::usfx::fail BENCH "usfx bench: the run at $workers worker(s) failed: $last (log $log)"
    }
    return $dir
}

# usfx::bench::job_name -- the job a sample names, in words. Pure.
proc ::usfx::bench::job_name {sample} {
    return [expr {$sample eq "ci" ? "CI sample" : "full job"}]
}

# usfx::bench::readfile --
#   Purpose: a file's text. Result: the text; {USFX BENCH} naming a file that cannot be read.
proc ::usfx::bench::readfile {path} {
    if {[catch {open $path} fh]} { ::usfx::fail BENCH "usfx bench: $path cannot be read" }
    set text [read $fh]
    close $fh
    return $text
}

# ---------------------------------------------------------------- the runs

# usfx::bench::read_run --
#   Purpose: what the benchmark reads of a finished run: its result (run/result.tcldict:
#            workers, wall_s, job) and the path of its points.csv.
#   Arguments: dir (the run's --out folder).
#   Result: dict dir workers wall_s job points; {USFX BENCH} naming the folder: a run that
#           has not finished (INCOMPLETE there), a result that is missing or not a dict, or
#           one without workers or wall_s (or with one that is not a number above 0), no
#           points.csv.
proc ::usfx::bench::read_run {dir} {
    set what "usfx bench: run $dir"
    if {[file exists [file join $dir INCOMPLETE]]} { ::usfx::fail BENCH "$what: has not finished (INCOMPLETE there)" }
    set rpath [file join $dir run result.tcldict]
    if {![file isfile $rpath]} { ::usfx::fail BENCH "$what: no run/result.tcldict" }
    set r [::usfx::bench::readfile $rpath]
    if {[catch {dict size $r}]} { ::usfx::fail BENCH "$what: run/result.tcldict is not a dict" }
    foreach k {workers wall_s job} {
        if {![dict exists $r $k]} {
            ::usfx::fail BENCH "$what: run/result.tcldict has no [expr {$k eq "wall_s" ? "wall time (wall_s)" : $k}]"
        }
    }
    set w [dict get $r workers]
    if {![string is integer -strict $w] || $w < 1} { ::usfx::fail BENCH "$what: workers \"$w\" is not a count" }
    set wall [dict get $r wall_s]
    if {![::usfx::finite $wall] || $wall <= 0} { ::usfx::fail BENCH "$what: wall time (wall_s) \"$wall\" is not a number above 0" }
    set points [file join $dir points.csv]
    if {![file isfile $points]} { ::usfx::fail BENCH "$what: no points.csv" }
    return [dict create dir [file normalize $dir] workers $w wall_s [expr {double($wall)}] \
        job [dict get $r job] points $points]
}

# usfx::bench::check_job --
#   Purpose: a run must be of the job the benchmark times: its job dict equal, key by key,
#            to the sample's (usfx::config::job of the CI sample or of the default).
#   Arguments: run (read_run's dict), sample (ci | full).
#   Result: ""; {USFX BENCH} naming the run and the keys that differ.
proc ::usfx::bench::check_job {run sample} {
    set want [::usfx::config::job [::usfx::config::sample [expr {$sample eq "ci" ? "ci" : ""}]]]
    set job [dict get $run job]
    set diff {}
    if {[catch {
        foreach k [lsort -unique [concat [dict keys $want] [dict keys $job]]] {
            if {![dict exists $want $k] || ![dict exists $job $k] || [dict get $want $k] ne [dict get $job $k]} {
                lappend diff $k
            }
        }
    }]} { set diff {"its job is not a dict"} }
    if {[llength $diff]} {
        ::usfx::fail BENCH "usfx bench: run [dict get $run dir]: not the [::usfx::bench::job_name $sample]'s job (it differs in [join $diff {, }])"
    }
    return ""
}

# usfx::bench::walls -- dict workers -> wall_s of the runs. Pure.
proc ::usfx::bench::walls {runs} {
    set out [dict create]
    foreach r $runs { dict set out [dict get $r workers] [dict get $r wall_s] }
    return $out
}

# usfx::bench::speedups --
#   Purpose: the speed-up at each worker count: wall(1) / wall(N); "n/a" for every count
#            when there is no 1-worker run. Pure.
#   Arguments: walls (dict workers -> wall time, s).
#   Result: dict workers -> speed-up or n/a, in increasing worker count; {USFX BENCH} for a
#           wall time that is not a number above 0, or no runs.
proc ::usfx::bench::speedups {walls} {
    if {![dict size $walls]} { ::usfx::fail BENCH "usfx bench: no runs to time" }
    dict for {w t} $walls {
        if {![::usfx::finite $t] || $t <= 0} {
            ::usfx::fail BENCH "usfx bench: the run at $w worker(s) has wall time \"$t\", not a number above 0"
        }
    }
    set out [dict create]
    foreach w [lsort -integer [dict keys $walls]] {
        dict set out $w [expr {[dict exists $walls 1] ? double([dict get $walls 1]) / [dict get $walls $w] : "n/a"}]
    }
    return $out
}

# usfx::bench::output_files --
#   Purpose: the outputs of a run that must not depend on its worker count: every file in
#            its folder (run/ and its logs aside, which hold worker folders and wall times),
#            each with its text; report.txt without its wall-time line. Not pure: reads.
#   Arguments: dir.
#   Result: dict name -> bytes (report.txt: its text without the wall-time line).
proc ::usfx::bench::output_files {dir} {
    variable wall_line
    set out [dict create]
    foreach f [lsort [glob -nocomplain -types f -directory $dir *]] {
        set name [file tail $f]
        set fh [open $f rb]
        set data [read $fh]
        close $fh
        if {$name eq "report.txt"} {
            set data [join [lmap l [split $data \n] {expr {[regexp $wall_line $l] ? [continue] : $l}}] \n]
        }
        dict set out $name $data
    }
    return $out
}

# usfx::bench::differ --
#   Purpose: the outputs that are not byte-identical across the runs (output_files of each
#            against the first run's).
#   Arguments: runs (read_run dicts, the first the reference).
#   Result: list of "NAME (at N workers)" for each file that differs from the first run's or
#           is missing in one of the two; empty when every run wrote the same bytes.
proc ::usfx::bench::differ {runs} {
    set ref [::usfx::bench::output_files [dict get [lindex $runs 0] dir]]
    set bad {}
    foreach r [lrange $runs 1 end] {
        set got [::usfx::bench::output_files [dict get $r dir]]
        foreach name [lsort -unique [concat [dict keys $ref] [dict keys $got]]] {
            if {![dict exists $ref $name] || ![dict exists $got $name]
                || [dict get $ref $name] ne [dict get $got $name]} {
                lappend bad "$name (at [dict get $r workers] workers)"
            }
        }
    }
    return $bad
}

# ---------------------------------------------------------------- offsets per pair

# usfx::bench::offsets_per_pair --
#   Purpose: the offsets the search ran per slew pair, from a points.csv text: the pairs
#            (pair_columns), the distinct offsets of each, their mean, min and max, and the
#            mean as a fraction of a grid of grid_points. Pure.
#   Arguments: text (points.csv), what (its file, for messages).
#   Result: dict pairs mean min max fraction; {USFX BENCH} naming the file for a header
#           without a needed column, a row of another width or a non-numeric offset, or no
#           row.
proc ::usfx::bench::offsets_per_pair {text what} {
    variable pair_columns
    variable goals
    set lines [split [string trim $text] \n]
    set head [split [string trim [lindex $lines 0]] ,]
    set idx {}
    foreach c [concat $pair_columns offset_ps] {
        set i [lsearch -exact $head $c]
        if {$i < 0} {
            ::usfx::fail BENCH "usfx bench: $what: no column $c in its first line (not a points.csv header: \"[string range [lindex $lines 0] 0 60]\")"
        }
        lappend idx $i
    }
    set seen [dict create]
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set row [split [string trim $line] ,]
        if {[llength $row] != [llength $head]} {
            ::usfx::fail BENCH "usfx bench: $what line $n: [llength $row] fields, the header has [llength $head]"
        }
        set off [lindex $row [lindex $idx end]]
        if {![::usfx::finite $off]} { ::usfx::fail BENCH "usfx bench: $what line $n: offset_ps \"$off\" is not a number" }
        dict set seen [lmap i [lrange $idx 0 end-1] {lindex $row $i}] [expr {double($off)}] 1
    }
    if {![dict size $seen]} { ::usfx::fail BENCH "usfx bench: $what: no coupled point (no row under its header)" }
    set counts [lmap {pair offs} $seen {dict size $offs}]
    set mean [expr {double([tcl::mathop::+ {*}$counts]) / [llength $counts]}]
    return [dict create pairs [llength $counts] mean $mean min [tcl::mathfunc::min {*}$counts] \
        max [tcl::mathfunc::max {*}$counts] fraction [expr {$mean / [dict get $goals grid_points]}]]
}

# ---------------------------------------------------------------- verdicts and the text

# usfx::bench::verdict --
#   Purpose: one goal's verdict. Pure.
#   Arguments: goal (session: the core-time ratio, at most session_ratio_max; speedup: the
#              speed-up at speedup_workers, at least speedup_min; offsets: the fraction of
#              the grid, at most grid_fraction_max), value (a number, or n/a).
#   Result: met, unmet, or n/a for a value that is n/a; {USFX BENCH} for an unknown goal or
#           a value that is not a number.
proc ::usfx::bench::verdict {goal value} {
    variable goals
    if {$value eq "n/a"} { return n/a }
    if {![::usfx::finite $value]} { ::usfx::fail BENCH "usfx bench: goal $goal: \"$value\" is not a number" }
    switch -- $goal {
        session { set ok [expr {$value <= [dict get $goals session_ratio_max]}] }
        speedup { set ok [expr {$value >= [dict get $goals speedup_min]}] }
        offsets { set ok [expr {$value <= [dict get $goals grid_fraction_max]}] }
        default { ::usfx::fail BENCH "usfx bench: no goal $goal" }
    }
    return [expr {$ok ? "met" : "unmet"}]
}

# usfx::bench::goal_speedup --
#   Purpose: the speed-up the goal judges and why it may be n/a: the full job's at
#            speedup_workers; the CI sample's is shown, not judged. Pure.
#   Arguments: sample, speedups (usfx::bench::speedups).
#   Result: list {value note}: value a number or n/a, note "" or why it is n/a.
proc ::usfx::bench::goal_speedup {sample speedups} {
    variable goals
    set w [dict get $goals speedup_workers]
    if {$sample ne "full"} { return [list n/a "the goal is the full job's; this is the CI sample"] }
    if {![dict exists $speedups $w]} { return [list n/a "no $w-worker run"] }
    if {[dict get $speedups $w] eq "n/a"} { return [list n/a "no 1-worker run"] }
    return [list [dict get $speedups $w] ""]
}

# usfx::bench::text --
#   Purpose: the benchmark's text (under 40 lines): the command, the commit, the machine,
#            the goals with their verdicts first, then the three measurements. Pure.
#   Arguments: data: dict line commit cores (dict all open) sample session (session's dict
#              with deck run) runs (read_run dicts with how) speedups differ (differ's
#              list) offsets (offsets_per_pair's dict per run, in the runs' order).
#   Result: the text, ending in a newline.
proc ::usfx::bench::text {data} {
    variable goals
    dict with data {}
    set fr [lmap o $offsets {dict get $o fraction}]
    set worst [tcl::mathfunc::max {*}$fr]
    lassign [::usfx::bench::goal_speedup $sample $speedups] sv note
    set w [dict get $goals speedup_workers]
    set out "Usfx benchmark: core time per point, speed-up, offsets per slew pair (bin/usfx bench)\n"
    append out "command: $line\ncommit:  $commit\n"
    append out "machine: [dict get $cores all] cores, [dict get $cores open] open to this run (its CPU affinity)\n"
    append out "job:     the [::usfx::bench::job_name $sample]\n\nGoals\n"
    set rows [list \
        [list "core-seconds per point <= [dict get $goals session_ratio_max] x the one-session bound" \
            [format %.3f [dict get $session ratio]] [::usfx::bench::verdict session [dict get $session ratio]]] \
        [list "speed-up at $w workers >= [::usfx::bench::num [dict get $goals speedup_min]] (the full job)" \
            [::usfx::bench::shown 2 $sv] \
            [string trim "[::usfx::bench::verdict speedup $sv] [expr {$note eq "" ? "" : "($note)"}]"]] \
        [list "offsets per slew pair <= [::usfx::bench::num [dict get $goals grid_fraction_max]] of a [dict get $goals grid_points]-point grid" \
            [format %.3f $worst] [::usfx::bench::verdict offsets $worst]]]
    foreach r $rows { append out [format "  %-58s %7s  %s\n" {*}$r] }
    append out [::usfx::bench::session_text $session]
    append out [::usfx::bench::speedup_text $sample $runs $speedups $differ]
    append out "\n3. Offsets per slew pair (points.csv: the distinct offset_ps of each pair)\n"
    append out [format "  %-14s %6s %7s %5s %5s  %s\n" run pairs mean min max "of [dict get $goals grid_points]"]
    foreach r $runs o $offsets {
        append out [format "  %-14s %6d %7.2f %5d %5d  %.3f\n" [file tail [dict get $r dir]] \
            [dict get $o pairs] [dict get $o mean] [dict get $o min] [dict get $o max] [dict get $o fraction]]
    }
    return $out
}

# usfx::bench::shown -- a number with digits after the point, or n/a as it is. Pure.
proc ::usfx::bench::shown {digits value} {
    if {$value eq "n/a"} { return n/a }
    return [format %.${digits}f $value]
}

# usfx::bench::num -- a goal's number as written (6.0 -> 6, 0.25 -> 1/4 when a quarter). Pure.
proc ::usfx::bench::num {x} {
    if {$x == 0.25} { return 1/4 }
    if {$x == round($x)} { return [expr {int(round($x))}] }
    return $x
}

# usfx::bench::session_text --
#   Purpose: section 1 of the text: the one-session bound. Pure.
#   Arguments: s (session's dict with deck and run).
#   Result: text.
proc ::usfx::bench::session_text {s} {
    set out "\n1. Core-seconds per point against the one-session bound (one ngspice process each way)\n"
    append out "  deck: [dict get $s deck] of [dict get $s run], [dict get $s k] of its [dict get $s deck_points] points\n"
    append out [format "  %-46s %.4f core-s a point\n" "the job's way (alterparam + reset per point)" [dict get $s job_s]]
    append out [format "  %-46s %.4f core-s a point\n" "the bound (alter on the elements, no reset)" [dict get $s bound_s]]
    append out "  ratio [format %.3f [dict get $s ratio]]; both ways printed the same [dict get $s nmeas] meas results on\
        each point (to the printed digits)\n"
    return $out
}

# usfx::bench::speedup_text --
#   Purpose: section 2 of the text: the runs' wall times and speed-ups, and which outputs
#            differ across them (at most 5 named). Pure.
#   Arguments: sample, runs (read_run dicts with how), speedups, differ.
#   Result: text.
proc ::usfx::bench::speedup_text {sample runs speedups differ} {
    set out "\n2. Speed-up of the [::usfx::bench::job_name $sample] (wall: run/result.tcldict wall_s, its set-up to its models)\n"
    append out [format "  %7s %9s %9s  %s\n" workers wall_min speed-up run]
    foreach r $runs {
        set s [dict get $speedups [dict get $r workers]]
        append out [format "  %7d %9.2f %9s  %s (%s)\n" [dict get $r workers] [expr {[dict get $r wall_s] / 60.0}] \
            [::usfx::bench::shown 2 $s] [file tail [dict get $r dir]] [dict get $r how]]
    }
    set ws [join [lmap r $runs {dict get $r workers}] {, }]
    if {![llength $differ]} {
        append out "  outputs byte-identical across $ws workers (report.txt's wall-time line aside)\n"
    } else {
        set more [expr {[llength $differ] > 5 ? ", and [expr {[llength $differ] - 5}] more" : ""}]
        append out "  outputs that differ from the first run's: [join [lrange $differ 0 4] {, }]$more\n"
    }
    return $out
}

# usfx::bench::commit --
#   Purpose: the commit the benchmark runs at (git's short hash), and whether the tree has
#            changes to tracked files. Not pure: runs git.
#   Arguments: root. Result: text; {USFX BENCH} when git cannot tell (not a checkout).
proc ::usfx::bench::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        ::usfx::fail BENCH "usfx bench: no commit to name: git rev-parse failed in $root"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=no} st]} { set st "" }
    return [expr {[string trim $st] eq "" ? $head : "$head, with uncommitted changes to tracked files"}]
}

# usfx::bench::cores --
#   Purpose: the machine's cores (nproc --all) and those open to this process (nproc: its
#            CPU affinity, e.g. taskset). Result: dict all open; {USFX BENCH} when nproc fails.
proc ::usfx::bench::cores {} {
    foreach {k args} {all --all open {}} {
        if {[catch {exec nproc {*}$args} n] || ![string is integer -strict $n]} {
            ::usfx::fail BENCH "usfx bench: nproc $args failed: $n"
        }
        dict set out $k $n
    }
    return $out
}

# usfx::bench::relative -- a path relative to a folder it lies in (as given otherwise). Pure.
proc ::usfx::bench::relative {path dir} {
    set p [file normalize $path]
    set d [file normalize $dir]
    if {[string first $d/ $p] == 0} { return [string range $p [string length $d/] end] }
    return $path
}

# ---------------------------------------------------------------- the one-session bound

# usfx::bench::study_deck --
#   Purpose: the net deck of one driver the bound is measured on: of a finished run's study
#            worker decks (run/study/.../wN/deck.cir whose first line is the net deck's), the
#            first in sorted order with at least k points, a deck of coupled runs (a folder
#            named coupled*) before any other.
#   Arguments: dir (the run's --out folder), k.
#   Result: the deck's path; {USFX BENCH} naming the folder when no deck has k points.
proc ::usfx::bench::study_deck {dir k} {
    set decks {}
    set todo [list [file join $dir run study]]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        set f [file join $d deck.cir]
        if {[file isfile $f] && [string match "* Usfx net deck*" [lindex [split [::usfx::bench::readfile $f] \n] 0]]} {
            lappend decks $f
        }
        lappend todo {*}[lsort [glob -nocomplain -types d -directory $d *]]
    }
    set coupled [lmap f [lsort $decks] {expr {[string match */coupled*/* $f] ? $f : [continue]}}]
    foreach f [concat $coupled [lsort $decks]] {
        set n [llength [dict get [::usfx::bench::parse_deck [::usfx::bench::readfile $f] $f] points]]
        if {$n >= $k} { return $f }
    }
    ::usfx::fail BENCH "usfx bench: run $dir: no study net deck under run/study has $k points ([llength $decks] decks; give fewer --points)"
}

# usfx::bench::parse_deck --
#   Purpose: a study worker deck read back: its circuit (the text before .control) and its
#            control lines, which must be exactly what usfx::ngspice::control_text writes for
#            the blocks read from them (so the job's way below runs the job's own lines).
#            Pure.
#   Arguments: text (the deck), where (its path, for messages).
#   Result: dict head (the circuit, up to .control) params (every parameter the blocks set)
#           probes points (one single-point block per point, in the deck's order: fixed
#           every parameter, sweep {}, tstop_ps, tstep_ps); {USFX BENCH} naming the deck
#           when it has no one .control section or its control lines are not control_text's.
proc ::usfx::bench::parse_deck {text where} {
    set i [string first "\n.control\n" $text]
    set j [string last "\n.endc\n" $text]
    if {$i < 0 || $j < $i || [string first "\n.control\n" $text [expr {$i + 1}]] >= 0
        || ![regexp {^\n\.endc\n\.end\n?$} [string range $text $j end]]} {
        ::usfx::fail BENCH "usfx bench: deck $where: not a net deck with one .control section at its end"
    }
    set head [string range $text 0 $i]
    set ctl [string range $text [expr {$i + 10}] [expr {$j - 1}]]
    lassign [::usfx::bench::control_blocks $ctl $where] blocks probes
    set params [lsort -unique [concat {*}[lmap ib $blocks {
        concat [dict keys [dict get [lindex $ib 1] fixed]] [lmap s [dict get [lindex $ib 1] sweep] {lindex $s 0}]}]]]
    if {[catch {::usfx::ngspice::control_text $blocks $params $probes {}} again] || $again ne $ctl} {
        ::usfx::fail BENCH "usfx bench: deck $where: its control lines are not those usfx::ngspice::control_text writes for the blocks read from them"
    }
    set points {}
    foreach ib $blocks {
        set b [lindex $ib 1]
        foreach p [::usfx::ngspice::block_points $b] {
            lappend points [dict create fixed [dict remove $p key] sweep {} \
                tstop_ps [dict get $b tstop_ps] tstep_ps [dict get $b tstep_ps]]
        }
    }
    return [dict create head $head params $params probes $probes points $points]
}

# usfx::bench::control_blocks --
#   Purpose: the blocks a control text of usfx::ngspice::control_text runs: per "* block I",
#            its foreach loops (the swept parameters, in loop order), its fixed alterparam
#            lines, its tran line (tstop_ps = the stop less the half step control_text adds)
#            and the probes of its wrdata line. Pure.
#   Arguments: ctl, where (for messages).
#   Result: list {blocks probes}: blocks a list of {index block}; {USFX BENCH} naming the
#           deck when there is no block, or a block without its tran line.
proc ::usfx::bench::control_blocks {ctl where} {
    set blocks {}
    set b ""
    set probes {}
    foreach line [concat [split $ctl \n] [list "* block end"]] {
        set t [string trim $line]
        if {[regexp {^\* block (\S+)$} $t -> i]} {
            if {$b ne ""} {
                if {![dict exists $b tstop_ps]} { ::usfx::fail BENCH "usfx bench: deck $where: block [dict get $b index] has no tran line" }
                lappend blocks [list [dict get $b index] [dict remove $b index loops]]
            }
            set b [dict create index $i fixed {} sweep {} loops {}]
        } elseif {$b eq ""} {
            continue
        } elseif {[regexp {^foreach (\w+) (.+)$} $t -> var vals]} {
            dict set b loops $var $vals
        } elseif {[regexp {^alterparam (\w+)=\$(\w+)$} $t -> p var] && [dict exists $b loops $var]} {
            dict lappend b sweep [list $p [dict get $b loops $var]]
        } elseif {[regexp {^alterparam (\w+)=(\S+)$} $t -> p v]} {
            dict set b fixed $p $v
        } elseif {[regexp {^tran (\S+)p (\S+)p 0 \S+p$} $t -> step stop]} {
            dict set b tstep_ps $step
            dict set b tstop_ps [expr {$stop - 0.5 * $step}]
        } elseif {[regexp {^wrdata \S+ (.*)$} $t -> vecs]} {
            set probes [lmap {- n} [regexp -all -inline {v\(([^()]+)\)} $vecs] {set n}]
        }
    }
    if {![llength $blocks]} { ::usfx::fail BENCH "usfx bench: deck $where: no block in its control lines" }
    return [list $blocks $probes]
}

# usfx::bench::pick --
#   Purpose: k points spread evenly over a list of n (index floor(i*n/k), i = 0..k-1): a
#            fixed list, the same for the same deck. Pure.
#   Result: the k items; {USFX BENCH} when the list has fewer than k.
proc ::usfx::bench::pick {items k} {
    set n [llength $items]
    if {$n < $k} { ::usfx::fail BENCH "usfx bench: $k points asked, the deck has $n" }
    set out {}
    for {set i 0} {$i < $k} {incr i} { lappend out [lindex $items [expr {$i * $n / $k}]] }
    return $out
}

# usfx::bench::circuit --
#   Purpose: the elements of a net deck's circuit whose values its parameters set: every
#            element line with an expression, R and C ({expr}: their resistance and
#            capacitance), V with a PWL holding expressions (pwl) or a DC {expr} (dc). The
#            bound sets these with alter, at the values ngspice itself gives them
#            (values_control). Pure.
#   Arguments: head (the circuit text), where (for messages).
#   Result: list of {name param} (name in lower case, as ngspice keeps it; param the
#           instance parameter: resistance, capacitance, pwl or dc); {USFX BENCH} naming a
#           line that carries an expression elsewhere (the bound could not set it), or a
#           circuit with no such element.
proc ::usfx::bench::circuit {head where} {
    set out {}
    foreach line [split $head \n] {
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*" || [regexp -nocase {^\.param\M} $t] || [string first "\{" $t] < 0} continue
        set words [regexp -all -inline {[^\s(){}]+\([^()]*\)|\{[^{}]*\}|\S+} $t]
        set name [string tolower [lindex $words 0]]
        set kind [string index $name 0]
        if {$kind eq "v" && [llength $words] == 4 && [regexp -nocase {^pwl\(} [lindex $words 3]]} {
            lappend out [list $name pwl]
        } elseif {$kind in {r c v} && [llength $words] == 4 && [regexp {^\{[^{}]*\}$} [lindex $words 3]]} {
            lappend out [list $name [dict get {r resistance c capacitance v dc} $kind]]
        } else {
            ::usfx::fail BENCH "usfx bench: deck $where: \"$t\" carries an expression the bound cannot set with alter"
        }
    }
    if {![llength $out]} { ::usfx::fail BENCH "usfx bench: deck $where: no element whose value a parameter sets" }
    return $out
}

# usfx::bench::values_control --
#   Purpose: the control lines of the values run: each point's alterparam and reset lines
#            as the job's (ctl), then the value of every element of the circuit printed
#            (print @name[param], 17 digits after the point: the double itself), between the
#            point's markers; no transient (and no option line of ctl: numdgt=17 holds).
#            Pure.
#   Arguments: ctl (control_text of single-point blocks), circuit (usfx::bench::circuit).
#   Result: the control text.
proc ::usfx::bench::values_control {ctl circuit} {
    set out "option numdgt=17\n"
    foreach line [split [string range $ctl 0 end-1] \n] {
        if {[regexp {^\s*echo USFX_END } $line]} {
            foreach e $circuit { append out "print @[lindex $e 0]\[[lindex $e 1]\]\n" }
        }
        if {[regexp {^\s*(set |\* block |echo USFX_|alterparam |reset$|quit$)} $line]} { append out $line\n }
    }
    return $out
}

# usfx::bench::read_values --
#   Purpose: the element values each point of the values run printed. Pure.
#   Arguments: log (its ngspice.log), circuit, n (its points, tags b0 .. b(n-1)), where.
#   Result: list (one per point) of dicts name -> value text (a number; a PWL's numbers as
#           "[ t0 v0 t1 v1 ... ]"); {USFX BENCH} naming the point and element whose value
#           was not printed.
proc ::usfx::bench::read_values {log circuit n where} {
    set sections [dict create]
    set cur ""
    foreach line [split $log \n] {
        if {[regexp {^USFX_BEGIN (\S+)$} $line -> cur]} { dict set sections $cur "" ; continue }
        if {[regexp {^USFX_END } $line]} { set cur "" ; continue }
        if {$cur ne ""} { dict append sections $cur "$line\n" }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set text [expr {[dict exists $sections b$i] ? [dict get $sections b$i] : ""}]
        set vals [dict create]
        foreach e $circuit {
            lassign $e name param
            set at [string map {[ \\[ ] \\]} "@$name\[$param\]"]
            if {[regexp -nocase "(?:^|\n)$at = \\((\[^()\]*)\\)" $text -> xs]} {
                dict set vals $name "\[ [join [regexp -all -inline {\S+} $xs] { }] \]"
            } elseif {[regexp -nocase "(?:^|\n)$at = (\\S+)" $text -> x] && [::usfx::finite $x]} {
                dict set vals $name $x
            } else {
                ::usfx::fail BENCH "usfx bench: $where: point b$i: ngspice printed no value of @$name\[$param\]"
            }
        }
        lappend out $vals
    }
    return $out
}

# usfx::bench::alter_lines --
#   Purpose: the lines that take the elements from one state to the next: for each element
#            whose value changes (every element when there is no state before: the first
#            point), alter @name[param] = X, each number written as its exact binary value
#            (usfx::bench::exact), a PWL's vector built first with let (usfx_pwl). ngspice's
#            reading of a decimal number in an alter vector can miss the double by an ulp
#            (6.66666666666666639e-10 read as ...536e-10, seen with ngspice 45), and a
#            transient moves with it (the 6th digit of an integral); an integer times a power
#            of two is exact. Pure.
#   Arguments: circuit, from (dict name -> value, or {} before the first point), to (dict
#              name -> value: a number, or a PWL's "[ t0 v0 ... ]").
#   Result: text (lines).
proc ::usfx::bench::alter_lines {circuit from to} {
    set out ""
    foreach e $circuit {
        lassign $e name param
        if {[dict exists $from $name] && [dict get $from $name] eq [dict get $to $name]} continue
        if {$param eq "pwl"} {
            set xs [lrange [dict get $to $name] 1 end-1]
            append out "let usfx_pwl = vector([llength $xs])\n"
            set j 0
            foreach x $xs {
                append out "let usfx_pwl\[$j\] = [::usfx::bench::exact $x]\n"
                incr j
            }
            append out "alter @$name\[pwl\] = usfx_pwl\n"
        } else {
            append out "alter @$name\[$param\] = [::usfx::bench::exact [dict get $to $name]]\n"
        }
    }
    return $out
}

# usfx::bench::exact --
#   Purpose: a double as an ngspice expression that gives exactly it: 0, or (-)M * 2 ^ (K)
#            with M an odd integer below 2^53 (read exactly) and K the binary exponent. Pure.
#   Arguments: x (a finite number).
#   Result: the expression text.
proc ::usfx::bench::exact {x} {
    binary scan [binary format Q [expr {double($x)}]] W bits
    set e [expr {($bits >> 52) & 0x7ff}]
    set m [expr {$bits & 0xfffffffffffff}]
    if {$e == 0 && $m == 0} { return 0 }
    if {$e == 0} { set k -1074 } else { set m [expr {$m | (1 << 52)}]; set k [expr {$e - 1075}] }
    while {($m & 1) == 0} { set m [expr {$m >> 1}]; incr k }
    return "[expr {($bits >> 63) & 1 ? "-" : ""}]$m * 2 ^ ($k)"
}

# usfx::bench::cpu_script --
#   Purpose: the shell script a session's control lines run (`shell sh cpu.sh`) to print
#            the CPU time ngspice has used so far: its nearest ngspice ancestor's user and
#            system time (/proc/PID/stat, clock ticks) and the ticks per second, as
#            "USFX_CPU USER SYSTEM HZ"; "USFX_CPU none" when no ngspice is found. Pure.
proc ::usfx::bench::cpu_script {} {
    return {#!/bin/sh
# Usfx bench: the CPU time of the ngspice that runs this (user, system, ticks per second).
p=$PPID
while [ "$p" -gt 1 ] 2>/dev/null; do
    if [ "$(cat /proc/$p/comm 2>/dev/null)" = ngspice ]; then
        set -- $(sed 's/^.*) //' /proc/$p/stat)
        echo "USFX_CPU ${12} ${13} $(getconf CLK_TCK)"
        exit 0
    fi
    p=$(sed 's/^.*) //' /proc/$p/stat | cut -d' ' -f2)
done
echo "USFX_CPU none"
}
}

# usfx::bench::timed --
#   Purpose: control lines with ngspice's CPU time printed (cpu_script) just before the
#            first block and just before quit: what lies between is the points' own time,
#            the deck's load before it. Pure.
#   Arguments: ctl (control_text's form: "* block" lines, "quit" last).
#   Result: the control text; {USFX BENCH} when it has no block or no quit at its end.
proc ::usfx::bench::timed {ctl} {
    set i [string first "* block " $ctl]
    if {$i < 0 || ![regexp {\nquit\n$} $ctl]} { ::usfx::fail BENCH "usfx bench: control lines without a block or a quit at their end" }
    set ctl "[string range $ctl 0 [expr {$i - 1}]]shell sh cpu.sh\n[string range $ctl $i end]"
    return "[string range $ctl 0 end-5]shell sh cpu.sh\nquit\n"
}

# usfx::bench::bound_control --
#   Purpose: the bound's control lines from the job's (control_text of single-point
#            blocks b0, b1, ...): each point's alterparam and reset lines replaced by the
#            alter lines that set its values on the elements (alter_lines, from the state
#            the previous point left); every other line (tran, meas, wrdata, markers,
#            destroy) as the job's. Pure.
#   Arguments: ctl, circuit, values (read_values: one dict per point).
#   Result: the control text.
proc ::usfx::bench::bound_control {ctl circuit values} {
    set state {}
    set out ""
    foreach line [split [string range $ctl 0 end-1] \n] {
        if {[regexp {^\s*(alterparam|reset)\M} $line]} continue
        append out $line\n
        if {[regexp {^\s*echo USFX_BEGIN b(\d+)$} $line -> i]} {
            set next [lindex $values $i]
            append out [::usfx::bench::alter_lines $circuit $state $next]
            set state $next
        }
    }
    return $out
}

# usfx::bench::meas_specs --
#   Purpose: the meas lines both ways print on each point, to compare them: the integral of
#            every probe's voltage (vin and ain check the PWL sources, the wire ends the
#            rest), and the last 50% crossing of each victim wire node (v0, vN: the names
#            usfx::wire::pair_netlist gives the victim). Pure.
#   Arguments: probes, vdd_v.
#   Result: list of {name spec} (usfx::ngspice::control_text's meas).
proc ::usfx::bench::meas_specs {probes vdd_v} {
    set out {}
    foreach p $probes { lappend out [list i_$p "integ v($p)"] }
    foreach p $probes {
        if {[regexp {^v[0-9]+$} $p]} { lappend out [list t_$p "when v($p)=[format %.6g [expr {$vdd_v / 2.0}]] cross=last"] }
    }
    return $out
}

# usfx::bench::folder --
#   Purpose: one session's folder: .spiceinit as every worker's (one thread), the CPU
#            script and deck.cir (the circuit and the timed control lines).
#   Arguments: wdir (made afresh), head (the circuit), ctl (timed control lines).
#   Result: wdir.
proc ::usfx::bench::folder {wdir head ctl} {
    file delete -force $wdir
    file mkdir $wdir
    ::usfx::write_text [file join $wdir .spiceinit] [::usfx::ngspice::spiceinit]
    ::usfx::write_text [file join $wdir cpu.sh] [::usfx::bench::cpu_script]
    ::usfx::write_text [file join $wdir deck.cir] "$head.control\n$ctl\n.endc\n.end\n"
    return $wdir
}

# usfx::bench::judge --
#   Purpose: one session after its run: every point judged by its own output
#            (usfx::ngspice::parse_log) and the CPU time between its two USFX_CPU lines.
#   Arguments: wdir, blocks ({index block} list), meas (names), where (names the way in
#              messages).
#   Result: dict meas (parse_log's: tag -> meas) cpu_s; {USFX SPICE} as parse_log for a
#           point that failed, {USFX BENCH} when the CPU time was not printed twice.
proc ::usfx::bench::judge {wdir blocks meas where} {
    set log [::usfx::bench::readfile [file join $wdir ngspice.log]]
    set parsed [::usfx::ngspice::parse_log $log $where $blocks $meas]
    set cpu [regexp -all -inline -line {^USFX_CPU (\d+) (\d+) (\d+)$} $log]
    if {[llength $cpu] != 8} {
        ::usfx::fail BENCH "usfx bench: $where: ngspice's CPU time was printed [expr {[llength $cpu] / 4}] times, not twice (cpu.sh in $wdir)"
    }
    lassign $cpu - u0 s0 hz - u1 s1
    return [dict create meas $parsed cpu_s [expr {double($u1 + $s1 - $u0 - $s0) / $hz}]]
}

# usfx::bench::session --
#   Purpose: the one-session bound: k points of a study net deck (pick, spread over it) run
#            the job's way (control_text's lines for single-point blocks: alterparam + reset
#            per point, as the deck's own) and the bound's (bound_control: alter on the
#            elements, no reset), each in one ngspice process, the two at once on the job's
#            runner (usfx::ngspice::pool: one thread each, so both see the same machine),
#            with the same meas lines (meas_specs); every meas of every point must print the
#            same digits both ways. The values the bound alters are those ngspice gives the
#            elements after each point's alterparam and reset (a values run before, not
#            timed: values_control), so both ways simulate the same numbers bit for bit.
#   Arguments: -deck (a worker deck, as the job wrote it), -points k, -dir (the session's
#              folder: values/, job/ and bound/ under it).
#   Result: dict k deck_points nmeas job_s bound_s (CPU seconds a point) ratio
#           (job_s / bound_s); {USFX BENCH} naming the point and meas where the ways differ
#           ("the bound is not a bound"), or a bound time of 0; {USFX SPICE} for a point
#           that failed.
proc ::usfx::bench::session {args} {
    set o [::usfx::keys bench::session $args {deck required points required dir required}]
    set where [dict get $o deck]
    set k [::usfx::count "bench::session: -points" [dict get $o points]]
    set d [::usfx::bench::parse_deck [::usfx::bench::readfile $where] $where]
    set head [dict get $d head]
    set points [::usfx::bench::pick [dict get $d points] $k]
    set circuit [::usfx::bench::circuit $head $where]
    if {![regexp -nocase -line {^\.param\s(?:.*\s)?vdd_v=([^\s{}]+)} $head -> vdd] || ![::usfx::finite $vdd]} {
        ::usfx::fail BENCH "usfx bench: deck $where: no .param vdd_v with a number"
    }
    set meas [::usfx::bench::meas_specs [dict get $d probes] $vdd]
    set names [lmap m $meas {lindex $m 0}]
    set blocks {}
    foreach p $points { lappend blocks [list [llength $blocks] $p] }
    set ctl [::usfx::ngspice::control_text $blocks [dict get $d params] [dict get $d probes] $meas]
    set dir [dict get $o dir]
    set vdir [::usfx::bench::folder [file join $dir values] $head [::usfx::bench::values_control $ctl $circuit]]
    ::usfx::ngspice::pool [list $vdir] 1
    set log [::usfx::bench::readfile [file join $vdir ngspice.log]]
    ::usfx::ngspice::parse_log $log "the values run on $k points of $where" $blocks {}
    set values [::usfx::bench::read_values $log $circuit $k "the values run on $k points of $where"]
    set jdir [::usfx::bench::folder [file join $dir job] $head [::usfx::bench::timed $ctl]]
    set bdir [::usfx::bench::folder [file join $dir bound] $head \
        [::usfx::bench::timed [::usfx::bench::bound_control $ctl $circuit $values]]]
    ::usfx::ngspice::pool [list $jdir $bdir] 2
    set job [::usfx::bench::judge $jdir $blocks $names "the job's way on $k points of $where"]
    set bound [::usfx::bench::judge $bdir $blocks $names "the bound on $k points of $where"]
    ::usfx::bench::same $job $bound $names $points $where
    set js [expr {[dict get $job cpu_s] / $k}]
    set bs [expr {[dict get $bound cpu_s] / $k}]
    if {$bs <= 0} { ::usfx::fail BENCH "usfx bench: the bound's CPU time on $where is 0: nothing to divide by" }
    return [dict create k $k deck_points [llength [dict get $d points]] nmeas [llength $names] \
        job_s $js bound_s $bs ratio [expr {$js / $bs}]]
}

# usfx::bench::same --
#   Purpose: both ways printed the same digits for every meas of every point. Pure.
#   Arguments: job, bound (judge's dicts), names (meas), points (single-point blocks, for
#              the message), where.
#   Result: ""; {USFX BENCH} naming the first point and meas that differ.
proc ::usfx::bench::same {job bound names points where} {
    dict for {tag m} [dict get $job meas] {
        foreach n $names {
            set a [dict get $m meas $n]
            set b [dict get $bound meas $tag meas $n]
            if {$a ne $b} {
                set pt [::usfx::ngspice::point_name [dict get [lindex $points [string range $tag 1 end]] fixed]]
                ::usfx::fail BENCH "usfx bench: the bound is not a bound: point $pt of $where: meas $n printed $a the job's way, $b with alter"
            }
        }
    }
    return ""
}

package provide usfx::bench 0.1
