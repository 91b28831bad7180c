# flow-resume.test -- long runs a user can trust (issue 28, steps 1-3): progress lines, a clean
# stop and resume, on small synthetic decks through usfx::ngspice::run, on the job's
# results folder rule (usfx::flow::begin, usfx::flow::finish), and on bin/usfx run itself
# stopped early.
#
# The stand-ins: an ngspice on PATH that runs the real one and cuts its output after N
# points (the run then fails, as a run that crashes does), one that fails at once, and a
# synthetic RC ladder deck of 10^5 sections whose points take seconds each, so that a run
# can be stopped from outside with a point under way.
source [file join [file dirname [info script]] common.tcl]
package require usfx::ngspice
package require usfx::flow

set ::rs [file join [tcltest::temporaryDirectory] resume]
file delete -force $::rs
file mkdir $::rs

proc rs_write {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}
proc rs_read {path} {
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}
proc rs_rc {} { rs_read [file join $::usfx_root tests cases rc.sp.tpl] }

# Two swept blocks of n points each on the RC deck (r_ohm swept, 10 ps steps to 2 ns).
proc rs_blocks {n} {
    set a {}
    set b {}
    for {set i 0} {$i < $n} {incr i} {
        lappend a [expr {1000 + 100 * $i}]
        lappend b [expr {50 + 10 * $i}]
    }
    list [dict create fixed {c_ff 100 dr_ohm 0} sweep [list [list r_ohm $a]] tstep_ps 10 tstop_ps 2000] \
         [dict create fixed {r_ohm 500 dr_ohm 0} sweep [list [list c_ff $b]] tstep_ps 10 tstop_ps 2000]
}
# usfx::ngspice::run of the RC deck into dir. Result: its result list.
proc rs_run {dir blocks {workers 2}} {
    usfx::ngspice::run -dir $dir -name rc.sp.tpl -template [rs_rc] -values {TITLE resume VHI_V 1} \
        -blocks $blocks -params {r_ohm dr_ohm c_ff} -probes {a b} \
        -meas {{tb {WHEN v(b)=0.5 RISE=1}}} -workers $workers
}
# Points kept in a sweep folder; points started by its workers (their logs' begin markers).
proc rs_kept {dir} { llength [glob -nocomplain -directory [file join $dir points] *.log] }
proc rs_started {dir} {
    set n 0
    foreach log [glob -nocomplain -directory $dir w*/ngspice.log] {
        incr n [regexp -all -line {^USFX_BEGIN } [rs_read $log]]
    }
    return $n
}
# A folder holding a stand-in ngspice (script text) first on PATH; PATH's value.
proc rs_path {name script} {
    set bin [file join $::rs bin-$name]
    rs_write [file join $bin ngspice] $script
    file attributes [file join $bin ngspice] -permissions 0755
    return "$bin:$::env(PATH)"
}
# Run script with PATH set to path, PATH restored after.
proc rs_with_path {path script} {
    set old $::env(PATH)
    set ::env(PATH) $path
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $old
    }
}
set ::rs_real [auto_execok ngspice]
# The real ngspice with its output cut after n points (each process): then it exits 1.
proc rs_cut {n} {
    rs_path cut$n "#!/bin/bash\n# synthetic stand-in: the real ngspice, stopped after $n points\n$::rs_real \"\$@\" 2>&1 | awk '{print} /^USFX_END / {c++; if (c >= $n) exit 1}'\nexit 1\n"
}
# The real ngspice with SIGPIPE ignored (exec keeps the pid and the ignored signal): it
# does not die when the process reading its output ends, so only the guard ends it.
proc rs_nopipe {} {
    rs_path nopipe "#!/bin/bash\n# synthetic stand-in: the real ngspice, deaf to a closed pipe\ntrap '' PIPE\nexec $::rs_real \"\$@\"\n"
}
# An ngspice that fails at once, writing nothing.
proc rs_dead {} { rs_path dead "#!/bin/sh\nexit 1\n" }
# Whether a pid is a running ngspice.
proc rs_alive {pid} {
    if {[catch {rs_read /proc/$pid/stat} stat]} { return 0 }
    if {![regexp {^\d+ \(([^)]*)\) (\S)} $stat -> comm state]} { return 0 }
    expr {$comm eq "ngspice" && $state ne "Z"}
}

# ---------------------------------------------------------------- resume (a run that fails after N points)

test resume-fail-1 {a run whose ngspice ends after 3 points (each of 2 workers) fails naming a point that did not finish, and keeps exactly the 6 points that ended; started again it runs only the other 18 (single points of partly kept blocks) and returns a result identical to an uninterrupted run's; a third start runs no point (ngspice failing at once changes nothing)} -constraints ngspice -body {
    set blocks [rs_blocks 12]
    set whole [rs_run [file join $::rs whole] $blocks]
    set dir [file join $::rs cut]
    set code [rs_with_path [rs_cut 3] { catch {rs_run $dir $blocks} msg opts }]
    set first [list $code [dict get $opts -errorcode] [regexp {^point .*: did not (run|finish) \(deck rc.sp.tpl w[01]/deck.cir\)$} $msg] \
        [rs_kept $dir]]
    set again [rs_run $dir $blocks]
    set second [list [rs_started $dir] [rs_kept $dir] [expr {$again eq $whole}]]
    set third [rs_with_path [rs_dead] { rs_run $dir $blocks }]
    list $first $second [expr {$third eq $whole}] [llength $whole]
} -result {{1 {USFX SPICE} 1 6} {18 24 1} 1 24}

test resume-fail-2 {control: without the cut the first run keeps every point, and a second start runs none} -constraints ngspice -body {
    set dir [file join $::rs nocut]
    set r1 [rs_run $dir [rs_blocks 4]]
    set k [rs_kept $dir]
    file delete -force {*}[glob -directory $dir w*]
    set r2 [rs_run $dir [rs_blocks 4]]
    list $k [rs_started $dir] [expr {$r1 eq $r2}]
} -result {8 0 1}

test resume-fail-3 {a kept point is not taken for another deck: a changed value (VHI_V) runs every point again} -constraints ngspice -body {
    set dir [file join $::rs other]
    rs_run $dir [rs_blocks 2]
    usfx::ngspice::run -dir $dir -name rc.sp.tpl -template [rs_rc] -values {TITLE resume VHI_V 1.5} \
        -blocks [rs_blocks 2] -params {r_ohm dr_ohm c_ff} -probes {a b} \
        -meas {{tb {WHEN v(b)=0.5 RISE=1}}} -workers 2
    list [rs_started $dir] [rs_kept $dir]
} -result {4 8}

test resume-fail-4 {a kept point whose text was garbled (its meas line gone) is an error naming the kept point, never a silent value} -constraints ngspice -body {
    set dir [file join $::rs garbled]
    rs_run $dir [rs_blocks 1] 1
    set log [lindex [lsort [glob -directory [file join $dir points] *.log]] 0]
    rs_write $log [regsub -all -line {^tb\s.*$} [rs_read $log] {}]
    list [catch {rs_run $dir [rs_blocks 1] 1} msg] [regexp {: meas tb did not appear \(deck kept point points/[0-9a-f]{40} of } $msg]
} -result {1 1}

# ---------------------------------------------------------------- a clean stop (SIGTERM)

# The synthetic ladder deck: a ramp into 10^5 RC sections (nested subcircuits), seconds a
# point; the rc deck's parameters. noinit: no listing of the initial solution, so ngspice
# prints nothing while a point runs (it would die on a closed pipe at its next line).
proc rs_ladder {} {
    set t "* Usfx resume test deck (synthetic): {{TITLE}}\n* A ramp into an RC ladder of 10^5 sections, slow to simulate on purpose.\n"
    append t ".options noinit\n.param r_ohm=1000 dr_ohm=0 c_ff=100\n.subckt s1 i o\nR1 i o {(r_ohm+dr_ohm)*1e-5}\nC1 o 0 {c_ff*1e-20}\n.ends\n"
    for {set k 2} {$k <= 5} {incr k} {
        append t ".subckt s$k i o\n"
        for {set j 1} {$j <= 10} {incr j} {
            set a [expr {$j == 1 ? "i" : "n[expr {$j - 1}]"}]
            set b [expr {$j == 10 ? "o" : "n$j"}]
            append t "X$j $a $b s[expr {$k - 1}]\n"
        }
        append t ".ends\n"
    }
    append t "Vin a 0 PWL(0 0 100p 0 200p {{VHI_V}})\nX0 a b s5\n\n.control\n{{CONTROL}}\n.endc\n.end\n"
}
proc rs_ladder_blocks {} {
    list {fixed {c_ff 100 dr_ohm 0} sweep {{r_ohm {1000 2000}}} tstep_ps 10 tstop_ps 10000} \
         {fixed {c_ff 100 dr_ohm 0} sweep {{r_ohm {3000 4000}}} tstep_ps 10 tstop_ps 15000}
}

test resume-stop-1 {SIGTERM to a process running a sweep (2 workers, points of seconds, ngspice deaf to a closed pipe) once it has kept a point: within 1 s of its end no ngspice it started runs (each by its pid in its worker folder); started again the sweep runs only the points not kept} -constraints ngspice -body {
    set dir [file join $::rs stop]
    set tpl [rs_write [file join $::rs ladder.sp.tpl] [rs_ladder]]
    set script [rs_write [file join $::rs stop.tcl] "lappend auto_path [list [file join $::usfx_root lib]]
package require usfx::ngspice
set fh \[open [list $tpl]\]; set tpl \[read \$fh\]; close \$fh
usfx::ngspice::run -dir [list $dir] -name ladder.sp.tpl -template \$tpl -values {TITLE stop VHI_V 1} \\
    -blocks [list [rs_ladder_blocks]] -params {r_ohm dr_ohm c_ff} -probes {a b} -meas {} -workers 2
"]
    set ch [open |[list env PATH=[rs_nopipe] [info nameofexecutable] $script 2>@1] r]
    set job [pid $ch]
    # Wait (a count, not a time) for the first kept point; 120 s at most.
    for {set i 0} {$i < 1200 && [rs_kept $dir] < 1} {incr i} { after 100 }
    set pids [lmap f [glob -nocomplain -directory $dir w*/ngspice.pid] {string trim [rs_read $f]}]
    set before [llength [lmap p $pids {expr {[rs_alive $p] ? $p : [continue]}}]]
    exec kill -TERM $job
    catch {close $ch}
    after 1000
    set after [lmap p $pids {expr {[rs_alive $p] ? $p : [continue]}}]
    set kept [rs_kept $dir]
    file delete -force {*}[glob -directory $dir w*]
    usfx::ngspice::run -dir $dir -name ladder.sp.tpl -template [rs_ladder] -values {TITLE stop VHI_V 1} \
        -blocks [rs_ladder_blocks] -params {r_ohm dr_ohm c_ff} -probes {a b} -meas {} -workers 2
    list [llength $pids] $before $after [expr {$kept >= 1 && $kept < 4}] [expr {[rs_started $dir] == 4 - $kept}] [rs_kept $dir]
} -result {2 2 {} 1 1 4}

# ---------------------------------------------------------------- progress

test resume-progress-1 {a sweep of 40 points says where it is: one line to start and one per 5% of its points (counted), the last 40 of 40; a sweep started again says how many it kept} -constraints ngspice -body {
    set log [file join $::rs progress.txt]
    set fh [open $log w]
    set prev [usfx::ngspice::progress $fh]
    try {
        rs_run [file join $::rs progress] [rs_blocks 20]
        rs_run [file join $::rs progress] [rs_blocks 20]
    } finally {
        usfx::ngspice::progress $prev
        close $fh
    }
    set lines [split [string trim [rs_read $log]] \n]
    set counts [lmap l $lines {regexp -inline {\d+ of \d+} $l}]
    list [llength $lines] [lindex $counts 0] [lindex $counts 1] [lindex $counts 20] [lindex $lines end] \
        [llength [lsort -unique [lrange $counts 0 20]]]
} -result {22 {{0 of 40}} {{2 of 40}} {{40 of 40}} {usfx: sweep resume/progress (rc.sp.tpl): 40 of 40 points (100%), 40 kept from an earlier run} 21}

test resume-progress-2 {silent when there is no progress channel (the default, and quiet)} -constraints ngspice -body {
    set script [rs_write [file join $::rs quiet.tcl] "lappend auto_path [list [file join $::usfx_root lib]]
package require usfx::ngspice
usfx::ngspice::run -dir [list [file join $::rs quiet]] -name rc.sp.tpl -template [list [rs_rc]] -values {TITLE q VHI_V 1} \\
    -blocks [list [rs_blocks 3]] -params {r_ohm dr_ohm c_ff} -probes {a b} -meas {} -workers 2
puts done
"]
    exec [info nameofexecutable] $script 2>@1
} -result done

# ---------------------------------------------------------------- the results folder (begin, finish)

test resume-folder-1 {a run that stops or fails after its models were staged leaves OUT marked INCOMPLETE with no Liberty, SPEF or SDF in it, and no result.tcldict; finish moves them in, names them there and takes the mark away last} -body {
    set out [file join $::rs folder]
    file delete -force $out
    set stage [usfx::flow::begin $out]
    set files [dict create]
    foreach {k f} {liberty a.lib spef_max n_max.spef sdf n.sdf report report.txt} {
        dict set files $k [rs_write [file join $stage $f] "$k\n"]
    }
    rs_write [file join $out run study points k.log] kept
    set during [list [file exists [file join $out INCOMPLETE]] [lsort [glob -nocomplain -tails -directory $out *.lib *.spef *.sdf]] \
        [file exists [file join $out run result.tcldict]]]
    set R [usfx::flow::finish [dict create out $out files $files]]
    set after [list [file exists [file join $out INCOMPLETE]] [lsort [glob -tails -directory $out *.lib *.spef *.sdf report.txt]] \
        [expr {[dict get $R files sdf] eq [file join $out n.sdf]}] [file exists [file join $out run result.tcldict]] \
        [rs_read [file join $out n.sdf]]]
    list $during $after
} -result {{1 {} 0} {0 {a.lib n.sdf n_max.spef report.txt} 1 1 {sdf
}}}

test resume-folder-2 {a run started again in the same folder takes the earlier run's results away (they would look finished beside an unfinished run) and keeps its kept points and other files} -body {
    set out [file join $::rs folder]
    rs_write [file join $out notes.txt] "not a result\n"
    usfx::flow::begin $out
    list [file exists [file join $out INCOMPLETE]] [lsort [glob -nocomplain -tails -directory $out *]] \
        [file exists [file join $out run study points k.log]] [file exists [file join $out run result.tcldict]] \
        [glob -nocomplain -tails -directory [usfx::flow::staging $out] *]
} -result {1 {INCOMPLETE notes.txt run} 1 0 {}}

# ---------------------------------------------------------------- bin/usfx run

# bin/usfx run --sample ci on 2 workers into a fresh folder, with PATH given. Result: the
# pipe (stdout and stderr) and the folder.
proc rs_job {name path args} {
    set out [file join $::rs job-$name]
    file delete -force $out
    set ch [open |[list env PATH=$path [info nameofexecutable] [file join $::usfx_root bin usfx] run --sample ci \
        --out $out --workers 2 {*}$args 2>@1] r]
    list $ch $out
}
proc rs_finish {ch} {
    set text [read $ch]
    set code [catch {close $ch}]
    list $code [split [string trim $text] \n]
}

test resume-job-1 {bin/usfx run says each stage and each sweep's points on stderr before its first ngspice fails (the layout, then the nine pieces that start side by side, the eight extracted cells' first sweeps among theirs); with --quiet only the error; either way OUT is marked INCOMPLETE and holds no Liberty, SPEF, SDF or result} -constraints {kit ngspice} -body {
    set out {}
    foreach q {{} --quiet} {
        lassign [rs_job dead[llength $q] [rs_dead] {*}$q] ch dir
        lassign [rs_finish $ch] code lines
        lappend out [list $code [llength [lsearch -all -regexp $lines {^usfx: stage \d+ of 12: }]] \
            [llength [lsearch -all -regexp $lines {^usfx: sweep charlib/\S+ \(cell.sp.tpl\): 0 of \d+ points \(0%\)$}]] \
            [regexp {^usfx: .*did not run} [lindex $lines end]] [expr {[llength $lines] == 1}] \
            [file exists [file join $dir INCOMPLETE]] [glob -nocomplain -tails -directory $dir *.lib *.spef *.sdf] \
            [file exists [file join $dir run result.tcldict]]]
    }
    set out
} -result {{1 10 8 1 0 1 {} 0} {1 0 0 1 1 1 {} 0}}

test resume-job-2 {SIGTERM to bin/usfx run while its ngspice runs: within 1 s of its end no ngspice it started runs (by the pids in its worker folders), and OUT is marked INCOMPLETE with no Liberty, SPEF, SDF or result} -constraints {kit ngspice} -body {
    lassign [rs_job term $::env(PATH) --quiet] ch dir
    set job [pid $ch]
    set pids {}
    for {set i 0} {$i < 1200 && ![llength $pids]} {incr i} {
        after 100
        set pids [lmap f [glob -nocomplain -directory [file join $dir run charlib] */*/*/ngspice.pid */*/ngspice.pid] {
            set p [string trim [rs_read $f]]
            expr {[rs_alive $p] ? $p : [continue]}
        }]
    }
    exec kill -TERM $job
    catch {close $ch}
    after 1000
    set all [lmap f [glob -nocomplain -directory [file join $dir run charlib] */*/*/ngspice.pid */*/ngspice.pid] {string trim [rs_read $f]}]
    list [expr {[llength $pids] > 0}] [lmap p $all {expr {[rs_alive $p] ? $p : [continue]}}] \
        [file exists [file join $dir INCOMPLETE]] [glob -nocomplain -tails -directory $dir *.lib *.spef *.sdf] \
        [file exists [file join $dir run result.tcldict]]
} -result {1 {} 1 {} 0}

file delete -force $::rs
cleanupTests
