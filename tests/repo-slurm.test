# repo-slurm.test -- the runner past one machine (issue 27, step 4): the pool's Slurm backend
# (usfx::ngspice::backend slurm ?PARTITION?) runs each sweep's worker folders as one Slurm job
# array, task i running ngspice in folder i, and the same collect judges every point, so a
# sweep returns byte for byte what the local pool returns; a failing point is the same error
# under both; a task that cannot run (its folder gone, no ngspice on the job's PATH) and an
# sbatch that submits nothing are {USFX SPICE} errors naming the folder, never a skip. The
# file starts a one-node Slurm of its own (tests/slurm_local.sh: its configuration, key,
# state and spool in this file's temporary folder) and stops its daemons, by pid, at its end.
# Decks: the runner tests' synthetic RC deck (tests/cases/rc.sp.tpl). The job script, the
# checks after an array and bin/usfx's refusals are tested without the cluster too.
source [file join [file dirname [info script]] common.tcl]
package require usfx::ngspice
package require usfx::flow

set ::sl_tmp [file join [::tcltest::temporaryDirectory] slurm-test]
file delete -force $::sl_tmp
file mkdir $::sl_tmp

# sl_error --
#   Purpose: run a script that must fail. Arguments: script (run in the caller's frame).
#   Result: list {errorcode message options} of its error, or "no error".
proc sl_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg $opts
}

# sl_template --
#   Purpose: the synthetic RC deck with a point number parameter pt. Result: template text.
proc sl_template {} {
    return [string map {".param r_ohm=1000" ".param pt=0 r_ohm=1000"} \
                [::readfile [file join $::usfx_root tests cases rc.sp.tpl]]]
}

# sl_points --
#   Purpose: n numbered RC points, r_ohm 1000 + 100 * pt; the point numbered slow (if any) at
#            100 kohm, whose meas never crosses within 2 ns.
#   Arguments: n, optional slow. Result: list of point dicts (run_points' form).
proc sl_points {n {slow -1}} {
    set out {}
    for {set pt 0} {$pt < $n} {incr pt} {
        set r [expr {$pt == $slow ? 100000 : 1000 + 100 * $pt}]
        lappend out [dict create pt $pt what "rc point $pt" arc "rc arc" \
            values [dict create pt $pt r_ohm $r dr_ohm 0 c_ff 100] tstop_ps 2000 tstep_ps 10]
    }
    return $out
}

# sl_backend --
#   Purpose: run a script with the runner's backend set, the earlier setting put back after.
#   Arguments: backend, script (caller's frame). Result: the script's result or its error.
proc sl_backend {backend script} {
    set prev [usfx::ngspice::backend]
    usfx::ngspice::backend $backend
    try {
        return [uplevel 1 $script]
    } finally {
        usfx::ngspice::backend $prev
    }
}

# sl_run_points --
#   Purpose: run_points on the RC deck, two workers, one meas, into dir.
#   Arguments: dir, points. Result: run_points' result.
proc sl_run_points {dir points} {
    usfx::ngspice::run_points -cell rcx -dir $dir -name rc.sp.tpl -template [sl_template] \
        -values {TITLE {slurm} VHI_V 1} -points $points -params {pt r_ohm dr_ohm c_ff} \
        -probes {a b} -meas {{tb {WHEN v(b)=0.5 RISE=1}}} -workers 2
}

# sl_sweep --
#   Purpose: a study-like sweep on the RC deck: two decks (tags lo, hi: 1 V and 1.8 V), each
#            a swept block (r_ohm 3 values x c_ff 2 values) and a block of one fixed point,
#            three workers; run_decks into dir.
#   Arguments: dir. Result: run_decks' result.
proc sl_sweep {dir} {
    set blocks [list \
        [dict create fixed {pt 0 dr_ohm 0} sweep {{r_ohm {1000 1500 2200}} {c_ff {80 120}}} \
             tstop_ps 2000 tstep_ps 10] \
        [dict create fixed {pt 1 r_ohm 1800 dr_ohm 50 c_ff 90} sweep {} tstop_ps 1500 tstep_ps 5]]
    set decks [lmap {tag v} {lo 1 hi 1.8} {
        dict create tag $tag name rc.sp.tpl template [sl_template] values [dict create TITLE $tag VHI_V $v] \
            blocks $blocks
    }]
    usfx::ngspice::run_decks -dir $dir -decks $decks -params {pt r_ohm dr_ohm c_ff} -probes {a b} \
        -meas {{tb {WHEN v(b)=0.5 RISE=1}} {tm {MAX v(b) FROM=0 TO=1000p}}} -workers 3
}

# sl_with --
#   Purpose: run a script with a proc wrapped for its duration: before calls the original,
#            the script `pre` runs with the call's arguments in `args` (a planted folder
#            removal between writing the folders and the array's run).
#   Arguments: target (the proc), pre (script), script (caller's frame).
#   Result: the script's result, or its error as it was raised.
proc sl_with {target pre script} {
    rename $target ${target}__kept
    proc $target args "$pre\n    return \[${target}__kept {*}\$args\]"
    try {
        return [uplevel 1 $script]
    } finally {
        rename $target {}
        rename ${target}__kept $target
    }
}

# sl_usfx --
#   Purpose: bin/usfx in a child with env settings. Arguments: env (list of NAME=VALUE),
#            args (bin/usfx's words). Result: {exit-code last-line}.
proc sl_usfx {env args} {
    set code [catch {exec env {*}$env [info nameofexecutable] [file join $::usfx_root bin usfx] {*}$args 2>@1} out]
    set lines [split [string trim [regsub {\nchild process exited abnormally$} $out {}]] \n]
    return [list $code [lindex $lines end]]
}

# ---------------------------------------------------------------- without the cluster

test slurm-script-1 {the job script lists the worker folders in task order, each quoted (a space and a quote in a path kept), and runs ngspice line-buffered into ngspice.log, stdout and stderr in order, ending with its marker} -body {
    set s [usfx::ngspice::SlurmScript [list /r/w0 "/r/a b/w1" "/r/it's/w2"]]
    list [regexp -inline {folders=\(\n[^)]*\)} $s] \
        [string match "*stdbuf -oL -eL ngspice -b deck.cir >ngspice.log 2>&1 &*" $s] \
        [string match "*echo \"usfx-task: ngspice ended (\$?) in \$d\"\nexit 0\n" $s]
} -result [list [list "folders=(\n    '/r/w0'\n    '/r/a b/w1'\n    '/r/it'\\''s/w2'\n)"] 1 1]

test slurm-script-2 {the job script in bash: task 1 of three enters its own folder and runs what is on PATH there (a stand-in ngspice); a task id past the list, none, and a folder removed each say "usfx-task:" and exit 2} -body {
    set d [file join $::sl_tmp script]
    file delete -force $d
    foreach w {w0 w1 w2} { file mkdir [file join $d $w]; ::write_text [file join $d $w deck.cir] "* $w\n" }
    file mkdir [file join $d bin]
    ::write_text [file join $d bin ngspice] "#!/bin/sh\necho \"ran \$2 in \$(basename \$PWD)\"\necho to-stderr >&2\n"
    file attributes [file join $d bin ngspice] -permissions 0755
    set script [::write_text [file join $d job.sh] [usfx::ngspice::SlurmScript \
        [lmap w {w0 w1 w2} {file join $d $w}]]]
    set path [file join $d bin]:$::env(PATH)
    set got {}
    foreach id {1 3 {}} {
        lappend got [list [catch {exec env PATH=$path SLURM_ARRAY_TASK_ID=$id bash $script} out] \
            [string map [list $d DIR] $out]]
    }
    file delete -force [file join $d w2]
    lappend got [list [catch {exec env PATH=$path SLURM_ARRAY_TASK_ID=2 bash $script} out] \
        [string map [list $d DIR] $out]]
    lappend got [::readfile [file join $d w1 ngspice.log]] [file exists [file join $d w0 ngspice.log]]
    string map {"\nchild process exited abnormally" ""} $got
} -result {{0 {usfx-task: ngspice ended (0) in DIR/w1}} {1 {usfx-task: task 3 has no folder}} {1 {usfx-task: no array task id ()}} {1 {usfx-task: folder DIR/w2 cannot be entered}} {ran deck.cir in w1
to-stderr
} 0}

# sl_folders --
#   Purpose: three synthetic worker folders of an ended array (w0 w1 w2 under dir, each with
#            a log and a task output that ends with the marker), then the script plant run
#            on them (w: the folders, jdir: the job folder) to break one.
#   Arguments: name (the folder under the scratch), plant (script). Result: {jdir wdirs}.
proc sl_folders {name plant} {
    set d [file join $::sl_tmp $name]
    file delete -force $d
    set jdir [file join $d slurm]
    file mkdir $jdir
    set w {}
    foreach i {0 1 2} {
        set wdir [file join $d w$i]
        file mkdir $wdir
        ::write_text [file join $wdir ngspice.log] "USFX_BEGIN b$i\nUSFX_END b$i\n"
        ::write_text [file join $jdir task-$i.out] "usfx-task: ngspice ended (0) in $wdir\n"
        lappend w $wdir
    }
    eval $plant
    return [list $jdir $w]
}

test slurm-check-1 {control: an array whose three tasks ran ngspice and left their logs, sbatch at 0, passes} -body {
    lassign [sl_folders good {}] jdir w
    usfx::ngspice::SlurmCheck $jdir $w 41 0 41
} -result {}

test slurm-check-2 {one task of three that did not run ngspice (its output without the marker) is {USFX SPICE} naming that folder and the task's last line, not the others; an empty output says so; a missing output too} -body {
    set got {}
    foreach {name plant} {
        mid  {::write_text [file join $jdir task-1.out] "usfx-task: ngspice not on the job's PATH for [lindex $w 1]\n"}
        last {::write_text [file join $jdir task-2.out] ""}
        gone {file delete [file join $jdir task-0.out]}
    } {
        lassign [sl_folders $name $plant] jdir w
        lassign [sl_error {usfx::ngspice::SlurmCheck $jdir $w 42 1 42}] code msg
        lappend got $code [string map [list [file dirname $jdir] D] $msg]
    }
    set got
} -result {{USFX SPICE} {deck in D/w1: Slurm task 1 of job 42 did not run ngspice: usfx-task: ngspice not on the job's PATH for D/w1} {USFX SPICE} {deck in D/w2: Slurm task 2 of job 42 did not run ngspice: no output} {USFX SPICE} {deck in D/w0: Slurm task 0 of job 42 did not run ngspice: no output}}

test slurm-check-3 {a task that ran but left no ngspice.log is {USFX SPICE} naming its folder (the middle one of three)} -body {
    lassign [sl_folders nolog {file delete [file join [lindex $w 1] ngspice.log]}] jdir w
    lassign [sl_error {usfx::ngspice::SlurmCheck $jdir $w 43 0 43}] code msg
    list $code [string map [list [file dirname $jdir] D] $msg]
} -result {{USFX SPICE} {deck in D/w1: Slurm task 1 of job 43 left no ngspice.log}}

test slurm-check-4 {sbatch that submitted nothing (no job id) and one that exited non-zero with every task well are {USFX SPICE} naming the job folder and sbatch's last line; never a pass} -body {
    lassign [sl_folders sub {}] jdir w
    set a [sl_error {usfx::ngspice::SlurmCheck $jdir $w "" 1 "sbatch: error: invalid partition specified: nope"}]
    set b [sl_error {usfx::ngspice::SlurmCheck $jdir $w 44 1 "44\nsbatch: error: job 44 ended with exit code 1"}]
    lmap r [list $a $b] { list [lindex $r 0] [string map [list [file dirname $jdir] D] [lindex $r 1]] }
} -result {{{USFX SPICE} {Slurm: sbatch submitted no job array for 3 decks in D/slurm: sbatch: error: invalid partition specified: nope}} {{USFX SPICE} {Slurm: job 44 in D/slurm: sbatch exited non-zero: sbatch: error: job 44 ended with exit code 1}}}

test slurm-backend-1 {the backend setting: local, slurm and slurm with a partition are taken and read back; anything else (empty, another word, two partitions, a garbled list) is {USFX ARGS} and leaves the setting as it was} -body {
    set prev [usfx::ngspice::backend]
    set got {}
    foreach b {local slurm {slurm gpu}} { lappend got [usfx::ngspice::backend $b] }
    foreach b [list "" remote {slurm a b} "slurm \{"] {
        lappend got [lindex [sl_error {usfx::ngspice::backend $b}] 0] [usfx::ngspice::backend]
    }
    usfx::ngspice::backend $prev
    set got
} -result {local slurm {slurm gpu} {USFX ARGS} {slurm gpu} {USFX ARGS} {slurm gpu} {USFX ARGS} {slurm gpu} {USFX ARGS} {slurm gpu}}

test slurm-flow-1 {usfx::flow::run passes its -backend down to the runner for the job's whole length and puts the earlier setting back after, also when the job fails; the job itself never sees the key; a bad backend is refused before the job starts} -body {
    set seen {}
    set got {}
    sl_with ::usfx::flow::Job {
        lappend ::sl_seen [list [usfx::ngspice::backend] [dict exists [lindex $args 0] backend]]
        if {[dict get [lindex $args 0] out] eq "fail"} { error planted }
        return ok
    } {
        set ::sl_seen {}
        lappend got [usfx::flow::run -out x -pdk_root p -workers 1 -backend {slurm part1} -quiet] [usfx::ngspice::backend]
        lappend got [lindex [sl_error {usfx::flow::run -out fail -pdk_root p -workers 1 -backend slurm -quiet}] 1] \
            [usfx::ngspice::backend]
        lappend got [lindex [sl_error {usfx::flow::run -out x -pdk_root p -workers 1 -backend cloud -quiet}] 0] \
            [usfx::ngspice::backend]
        lappend got [usfx::flow::run -out x -pdk_root p -workers 1 -quiet]
    }
    list $got $::sl_seen
} -result {{ok local planted local {USFX ARGS} local ok} {{{slurm part1} 0} {slurm 0} {local 0}}}

test slurm-cli-1 {bin/usfx run --slurm is refused in one line, before anything is made: sbatch not on PATH; no cluster answers (no SLURM_CONF and none installed: sinfo finds no configuration); --partition without --slurm; an empty --partition} -body {
    set out [file join $::sl_tmp cli-out]
    file delete -force $out
    file mkdir [file join $::sl_tmp emptybin]
    set none [sl_usfx {-u SLURM_CONF} run --sample ci --slurm --out $out]
    list [sl_usfx [list PATH=[file join $::sl_tmp emptybin]] run --sample ci --slurm --out $out] \
        [lindex $none 0] [string match {usfx: usfx run --slurm: no Slurm cluster answers (sinfo: *)} [lindex $none 1]] \
        [sl_usfx {} run --sample ci --partition usfx --out $out] \
        [sl_usfx {} run --sample ci --slurm --partition " " --out $out] \
        [file exists $out]
} -result {{1 {usfx: usfx run --slurm: sbatch is not on PATH (Slurm's client commands, Debian package slurm-wlm)}} 1 1 {1 {usfx: usfx run: --partition goes with --slurm}} {1 {usfx: usfx run: --partition: empty value (a partition of the cluster, or leave --partition out for its default)}} 0}

# ---------------------------------------------------------------- a one-node Slurm

# The cluster of this file: started once, its SLURM_CONF set for this process (and so for
# bin/usfx and sbatch started from it). A start that fails is kept and fails every test
# that needs the cluster (sl_up), never a skip.
set ::sl_cluster [file join [::tcltest::temporaryDirectory] slurm-cluster]
set ::sl_started ""
if {[testConstraint slurm]} {
    if {[catch {exec bash [file join $::usfx_root tests slurm_local.sh] start $::sl_cluster 2>@1} msg]} {
        set ::sl_started "tests/slurm_local.sh start failed: [string trim $msg]"
    } else {
        set ::env(SLURM_CONF) [file join $::sl_cluster slurm.conf]
    }
}

# sl_up --
#   Purpose: fail when this file's cluster did not start. Result: "".
proc sl_up {} {
    if {$::sl_started ne ""} { error $::sl_started }
    return ""
}

test slurm-run-1 {a sweep of two decks (a swept block of 6 points and a fixed point each, 14 points, three workers) on both backends: every point's params, meas and wave byte for byte the same; under Slurm each worker folder ran as a task of one array (job.id, one task output per folder, each ended)} -constraints {slurm ngspice} -body {
    sl_up
    set local [sl_backend local { sl_sweep [file join $::sl_tmp sweep-local] }]
    set dir [file join $::sl_tmp sweep-slurm]
    set slurm [sl_backend slurm { sl_sweep $dir }]
    set wdirs [lsort [glob -directory $dir -types d */w*]]
    set outs [glob -nocomplain -directory [file join $dir slurm] task-*.out]
    set ended [llength [lmap f $outs {expr {[regexp -line {^usfx-task: ngspice ended \(0\) } [::readfile $f]] ? 1 : [continue]}}]]
    list [llength [concat {*}$local]] [expr {$local eq $slurm}] \
        [string is integer -strict [string trim [::readfile [file join $dir slurm job.id]]]] \
        [expr {[llength $outs] == [llength $wdirs] && [llength $wdirs] >= 2}] [expr {$ended == [llength $outs]}]
} -result {14 1 1 1 1}

test slurm-run-2 {a failing point (point 2 of 4: its meas never crosses) under Slurm is the same {USFX SPICE} error as locally: the same text (cell, point, deck) and the same data but for the folder, which is the worker folder under the Slurm run; control: the four good points pass under Slurm} -constraints {slurm ngspice} -body {
    sl_up
    set la [file join $::sl_tmp bad-local]
    set sa [file join $::sl_tmp bad-slurm]
    lassign [sl_backend local { sl_error { sl_run_points $la [sl_points 4 2] } }] lcode lmsg lopts
    lassign [sl_backend slurm { sl_error { sl_run_points $sa [sl_points 4 2] } }] scode smsg sopts
    set ld [dict get $lopts -usfx]
    set sd [dict get $sopts -usfx]
    set good [sl_backend slurm { llength [sl_run_points [file join $::sl_tmp good-slurm] [sl_points 4]] }]
    list $scode [expr {$lcode eq $scode}] [expr {$lmsg eq $smsg}] \
        [string match {cell rcx rc point 2: point pt=2 r_ohm=100000 dr_ohm=0 c_ff=100: *} $smsg] \
        [expr {[dict remove $ld folder] eq [dict remove $sd folder]}] \
        [expr {[dict get $sd folder] eq [file join $sa [file dirname [lindex [dict get $sd deck] 1]]]}] $good
} -result {{USFX SPICE} 1 1 1 1 1 4}

test slurm-run-3 {a worker folder removed before the array runs (the second of two) is {USFX SPICE} naming that folder, from its task's own line; the other is not named} -constraints {slurm ngspice} -body {
    sl_up
    set dir [file join $::sl_tmp removed]
    lassign [sl_with ::usfx::ngspice::SlurmSubmit {
        file delete -force [file join [file dirname [lindex $args 0]] w1]
    } {
        sl_backend slurm { sl_error { sl_run_points $dir [sl_points 4] } }
    }] code msg
    set w1 [file join [file normalize $dir] w1]
    list $code [string match "*deck in $w1: Slurm task 1 of job * did not run ngspice: usfx-task: folder $w1 cannot be entered" $msg] \
        [string match *w0* $msg]
} -result {{USFX SPICE} 1 0}

test slurm-run-4 {ngspice missing from the job's PATH (sbatch, scancel, stdbuf and bash there): {USFX SPICE} naming the first task's folder, from the task's own line; never a pass or an empty result} -constraints {slurm ngspice} -body {
    sl_up
    set bin [file join $::sl_tmp nongspice]
    file delete -force $bin
    file mkdir $bin
    foreach exe {sbatch scancel stdbuf bash sh} { file link -symbolic [file join $bin $exe] [auto_execok $exe] }
    set dir [file join $::sl_tmp nongspice-run]
    set path $::env(PATH)
    set ::env(PATH) $bin
    try {
        lassign [sl_backend slurm { sl_error { sl_run_points $dir [sl_points 2] } }] code msg
    } finally {
        set ::env(PATH) $path
    }
    set w0 [file join [file normalize $dir] w0]
    list $code [string match "*deck in $w0: Slurm task 0 of job * did not run ngspice: usfx-task: ngspice not on the job's PATH for $w0" $msg]
} -result {{USFX SPICE} 1}

test slurm-run-5 {an sbatch that submits nothing (a partition the cluster lacks) is {USFX SPICE} naming the sweep's job folder and sbatch's own line} -constraints {slurm ngspice} -body {
    sl_up
    set dir [file join $::sl_tmp nopart]
    lassign [sl_backend {slurm nosuchpart} { sl_error { sl_run_points $dir [sl_points 2] } }] code msg
    list $code [string match "*Slurm: sbatch submitted no job array for 2 decks in [file join [file normalize $dir] slurm]: sbatch: error: *" $msg]
} -result {{USFX SPICE} 1}

test slurm-guard-1 {a Slurm job told to the pool's guard is cancelled when the guard's pipe closes (this process ending); control: a job told ended ("j-ID") is left alone} -constraints {slurm} -body {
    sl_up
    set d [file join $::sl_tmp guard]
    file mkdir $d
    ::write_text [file join $d sleep.sh] "#!/bin/bash\nsleep 120\n"
    set ids {}
    foreach k {0 1} {
        lappend ids [lindex [split [string trim [exec sbatch --parsable --chdir=$d --output=/dev/null \
            --job-name=usfx-guard [file join $d sleep.sh]]] {;}] 0]
    }
    set g [usfx::ngspice::guard]
    puts $g "j+[lindex $ids 0]"
    puts $g "j+[lindex $ids 1]"
    puts $g "j-[lindex $ids 1]"
    close $g
    # The guard's scancel is asked in its last lines: a count of looks, 0.2 s apart.
    for {set i 0} {$i < 50} {incr i} {
        set q [exec squeue -h -o %i]
        if {[lindex $ids 0] ni $q} break
        after 200
    }
    set q [exec squeue -h -o %i]
    set left [list [expr {[lindex $ids 0] in $q}] [expr {[lindex $ids 1] in $q}]]
    exec scancel [lindex $ids 1]
    set left
} -result {0 1}

test slurm-cli-2 {bin/usfx run --slurm with a --partition the running cluster lacks is refused in one line naming the partitions it has} -constraints {slurm} -body {
    sl_up
    sl_usfx {} run --sample ci --slurm --partition nope --out [file join $::sl_tmp cli2]
} -result {1 {usfx: usfx run --slurm: --partition nope: the cluster has no such partition (sinfo lists: usfx)}}

# The daemons of this file's cluster, stopped by the pids in their pid files.
if {[testConstraint slurm]} {
    catch {exec bash [file join $::usfx_root tests slurm_local.sh] stop $::sl_cluster 2>@1}
}
file delete -force $::sl_cluster $::sl_tmp
cleanupTests
