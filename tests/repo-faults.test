# repo-faults.test -- the planted faults (tests/faults/list.tcl: the study's four and CI's four),
# each run end to end through the stage it reaches and caught by a value outside its
# check's tolerance on the arcs or nets it moves, and not on a control of the same run.
#
# How a fault runs: the test copies lib/ decks/ bin/ designs/ into its temporary folder,
# applies the fault's patch to the copy (a code fault; a patch that no longer applies fails
# its test, it is never skipped) or builds the faulty netlist from the CI sample's own
# extracted one (an input fault), and runs the copy's stage on the CI sample's result
# (tests/faults/stage.tcl, one tclsh per run: only the copy's lib/ is on its auto_path).
# The unpatched copy runs the same stages on the same inputs, and passes the same checks
# in the same test.
#
# The checks (each the same for the unpatched copy and the faults):
#   replay    the study stage on the training slew pair's extreme rows (usfx::hist::
#             extremes) of lpflow_isobufsrc_1 and lpflow_inputiso1p_1, four per net (both
#             edges and directions), each with the victim alone at factor 0 beside it;
#             every value against tests/indep.tcl's own run of the same row (its own
#             decks, per-unit values and aggressor directions, the netlists the layout
#             step extracted): 1% or 1 ps (::indep::agree).
#   carried   the models stage (usfx::flow::models) on the CI sample's result: OpenSTA's
#             arrival with the Liberty and each SPEF alone (read here from the stage's own
#             OpenSTA logs) against the fold the study measured at that SPEF's factor
#             (study spef_folds): the path gate, 10%. The stage itself must stop with
#             {USFX MODEL} naming exactly the nets the fault moves.
#   libcheck  the Liberty the stage writes against tests/libcheck.tcl's runs on the
#             extracted netlists, delay arcs and pin capacitances of lpflow_isobufsrc_1 and
#             lpflow_clkinvkapwr_1 (delays 1% of the run, capacitances 0.5%, timing_sense
#             equal to the edges the runs make); the delay points are those the unpatched
#             Liberty's values choose.
# Each fault's items are split by its patterns (list.tcl: must, also) into those it must
# move, those it may move, and the control; the verdict is "caught" when every item it
# must move is outside its tolerance, every control item inside (and there is one), and
# every item of the unpatched copy inside. The verdicts
# are printed at the end, one line per fault with where it was caught, the measured
# values and the tolerance.
source [file join [file dirname [info script]] common.tcl]
package require usfx::flow
source [file join $::usfx_root tests faults list.tcl]

namespace eval ::faults {
    variable dir [file join [tcltest::temporaryDirectory] faults]
    variable victim lpflow_isobufsrc_1
    variable control lpflow_inputiso1p_1
    # The cells libcheck checks for the Liberty faults.
    variable lib_cells {lpflow_isobufsrc_1 lpflow_clkinvkapwr_1}
    # The verdicts, fault -> dict (see ::faults::judge).
    variable verdicts [dict create]
}
file delete -force $::faults::dir
file mkdir $::faults::dir
set J [::job]

# ---------------------------------------------------------------- copies and stages

# A copy of the code with a fault's patch applied (patch "" for none). Result: its root.
# A patch that does not apply, or applies with fuzz or an offset, or leaves a rejected hunk,
# is an error naming it.
proc ::faults::copy {name patch} {
    set root [file join $::faults::dir copies $name]
    file delete -force $root
    file mkdir $root
    foreach d {lib decks bin designs} { file copy [file join $::usfx_root $d] [file join $root $d] }
    # The copy reads the references beside it, as the code does (../shared).
    set shared [file join [file dirname $root] shared]
    if {![file exists $shared]} { file link -symbolic $shared $::usfx_shared }
    if {$patch ne ""} {
        if {[catch {exec patch -p1 --batch --forward --fuzz=0 --no-backup-if-mismatch \
                        -d $root -i $patch 2>@1} out]} {
            error "fault $name: [file tail $patch] does not apply: $out"
        }
        if {[regexp -nocase {offset|fuzz|reject} $out]} {
            error "fault $name: [file tail $patch] applies only loosely: $out"
        }
    }
    return $root
}

# A file's text.
proc ::faults::text {path} {
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}

# The copy of a fault (cached): the unpatched copy for an input fault.
proc ::faults::copy_of {name} {
    variable copies
    set key [expr {$name ne "unpatched" && [dict get $::faults_list $name kind] eq "patch" ? $name : "unpatched"}]
    if {![info exists copies($key)]} {
        set copies($key) [::faults::copy $key \
            [expr {$key eq "unpatched" ? "" : [file join $::usfx_root tests faults $key.patch]}]]
    }
    return $copies($key)
}

# One stage of the copy (tests/faults/stage.tcl) on the CI sample's result, with the
# stage's own keys. Result: the stage's dict. A stage that fails is an error naming the
# run and the stage's last words.
proc ::faults::stage {copy stage run keys} {
    set d [file join $::faults::dir runs $run]
    file delete -force $d
    file mkdir $d
    set in [file join $d in.tcldict]
    set out [file join $d out.tcldict]
    set fh [open $in w]
    puts $fh [dict merge [dict create result [::faults::result_path] dir [file join $d run] \
        workers [usfx::flow::cores]] $keys]
    close $fh
    if {[catch {exec tclsh [file join $::usfx_root tests faults stage.tcl] $copy $stage $in $out 2>@1} msg]} {
        set lines [lsearch -all -inline -not -exact [split [string trim $msg] \n] "child process exited abnormally"]
        set said [lsearch -inline -glob $lines "stage: *"]
        error "run $run ($stage): [expr {$said ne "" ? $said : [lindex $lines end]}]"
    }
    set fh [open $out]
    set r [read $fh]
    close $fh
    return $r
}

# The CI sample's result file (the stages' input).
proc ::faults::result_path {} {
    if {[info exists ::env(USFX_TEST_JOB)] && $::env(USFX_TEST_JOB) ne ""} { return $::env(USFX_TEST_JOB) }
    return [file join $::usfx_root build test-job run result.tcldict]
}

# An input fault: a copy of an extracted netlist with the channel length of the chosen
# transistors doubled, its first line a comment saying so. select: pulldown (every nfet with
# a drain or source on the output pin's node, OUT or OUT.*) or {one NAME}. Result:
# dict path, devices (the instance names changed).
proc ::faults::lengthen {path out select outpin name} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    set done {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s} $line -> inst d g s b model]} {
            set node [format {^%s(\.\S+)?$} $outpin]
            switch -- [lindex $select 0] {
                pulldown {
                    if {$outpin eq ""} { error "lengthen: $path: a pulldown selection needs the output pin" }
                    set hit [expr {[string match *nfet* $model] && ([regexp $node $d] || [regexp $node $s])}]
                }
                one      { set hit [expr {$inst eq [lindex $select 1]}] }
                default  { error "lengthen: no selection [lindex $select 0]" }
            }
            if {$hit} {
                if {![regexp {\ml=([0-9.eE+-]+)\M} $line -> l]} { error "$path: $inst has no channel length" }
                regsub {\ml=[0-9.eE+-]+\M} $line "l=[expr {2.0 * $l}]" line
                lappend done $inst
            }
        }
        lappend lines $line
    }
    if {![llength $done]} { error "$path: no transistor matches {$select}" }
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts $fh "* Deliberate test fault ($name): channel length doubled on [join $done {, }] (tests/repo-faults.test)"
    puts -nonewline $fh [join $lines \n]
    close $fh
    return [dict create path $out devices $done]
}

# The netlist of an input fault (cached). Result: dict cell path devices.
proc ::faults::netlist {name} {
    variable netlists
    if {![info exists netlists($name)]} {
        set n [dict get $::faults_list $name netlist]
        set cell [dict get $n cell]
        set src [dict get [::job] cells $cell netlist]
        # The output pin whose pull-down a pulldown selection lengthens (a study driver's).
        set role [expr {[::usfx::cells::has_roles $cell] ? [::usfx::cells::role $cell output] : ""}]
        set netlists($name) [dict merge [dict create cell $cell] \
            [::faults::lengthen $src [file join $::faults::dir netlists $name [file tail $src]] \
                [dict get $n select] $role $name]]
    }
    return $netlists($name)
}

# ---------------------------------------------------------------- the replay check

# The rows the study stage reruns: the training slew pair's extreme rows of the victim
# and control drivers (usfx::hist::extremes: the view's extreme, noise left out).
proc ::faults::rows {} {
    set out {}
    set base [dict get [::job] job base_topology]
    foreach r [usfx::hist::extremes [dict get [::job] job] [dict get [::job] study rows]] {
        if {[dict get $r driver] ni [list $::faults::victim $::faults::control] || [dict get $r heldout]
            || [dict get $r topology] ne $base} continue
        lappend out [dict filter $r key driver length_um victim_slew_ps aggressor_slew_ps offset_ps edge direction]
    }
    return $out
}

# The independent runs of those rows (once): each coupled row as labelled, and each net's
# victim alone at factor 0.
source [file join $::usfx_root tests indep.tcl]
proc ::faults::replayed {} {
    if {[info exists ::indep::results]} { return }
    set pts [dict create]
    foreach r [::faults::rows] {
        dict with r {}
        dict set pts [::indep::cid $r] [::indep::coupled $r]
        dict set pts [::indep::fid $driver $length_um $victim_slew_ps $edge 0] \
            [::indep::folded $driver $length_um $victim_slew_ps $edge 0]
    }
    file mkdir $::indep::scratch
    set ::indep::results [::indep::simulate $pts]
}

# Items of a study stage's rows against the replay: key "DRIVER|EDGE|DIRECTION|VALUE" ->
# dict ok line.
proc ::faults::replay_items {rows} {
    ::faults::replayed
    set items [dict create]
    foreach r $rows {
        dict with r {}
        set what "[::indep::short $driver] $edge $direction"
        foreach {v job sim} [list delay_coupled_ps $delay_coupled_ps [::indep::rowsim $r] \
                             delay_sf0_ps $delay_sf0_ps [::indep::foldsim $driver $length_um $victim_slew_ps $edge 0]] {
            set ok [::indep::agree $job $sim]
            dict set items "$driver|$edge|$direction|$v" [dict create ok $ok \
                line [format "%s %s: %.1f ps, independent %.1f ps (%+.1f%%, tolerance 1%% or 1 ps)" \
                    $what $v $job $sim [expr {100.0 * ($job - $sim) / $sim}]]]
        }
    }
    return $items
}

# ---------------------------------------------------------------- the carried check

# The arrivals of a models stage's OpenSTA run (its log), pin -> {min_rise min_fall
# max_rise max_fall}, read here.
proc ::faults::arrivals {log} {
    set fh [open $log]
    set text [read $fh]
    close $fh
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^USFX_ARRIVAL (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $line -> pin a b c d]} {
            dict set out $pin [dict create min_rise $a min_fall $b max_rise $c max_fall $d]
        }
    }
    if {![dict size $out]} { error "$log: no arrival" }
    return $out
}

# Items of a models stage run: key "VIEW|NET|EDGE" -> dict ok line, each SPEF's arrival
# against the study's fold (spef_folds) within the path gate.
proc ::faults::carried_items {run} {
    set job [dict get [::job] job]
    set g [dict get $job gates path_delay_pct]
    set rin [::usfx::cells::role [dict get $job receiver] input]
    set items [dict create]
    foreach tri {max min} {
        set arr [::faults::arrivals [file join $::faults::dir runs $run run run sta_candidates spef_$tri sta.log]]
        foreach f [dict get [::job] study spef_folds] {
            if {[dict get $f triple] ne $tri} continue
            dict with f {}
            set n [usfx::flow::names $job [list $driver $length_um $topology]]
            set pin [dict get $n rcv]/$rin
            if {![dict exists $arr $pin]} { error "run $run: OpenSTA gave no arrival at $pin" }
            set a [dict get $arr $pin ${tri}_$edge]
            set e [expr {100.0 * ($a - $fold_ps) / $fold_ps}]
            dict set items "$tri|[dict get $n net]|$edge" [dict create ok [expr {abs($e) <= $g}] \
                line [format "%s SPEF %s %s: OpenSTA %.1f ps, the study's fold at SF %s %.1f ps (%+.1f%%, tolerance %s%%)" \
                    $tri [dict get $n net] $edge $a [usfx::fmt 3 $factor] $fold_ps $e $g]]
        }
    }
    return $items
}

# ---------------------------------------------------------------- the libcheck check

set ::scratch [file join $::faults::dir libcheck]
source [file join $::usfx_root tests libcheck.tcl]

# The libcheck target of a Liberty file (delay and cap of the chosen cells, points chosen
# on the unpatched Liberty's values).
proc ::faults::lib_target {label path} {
    set lib [libread::read $path]
    set t [target $label $lib extracted $::faults::lib_cells]
    dict set t types {delay cap}
    dict set t points_from [expr {[info exists ::faults::base_lib] ? $::faults::base_lib : $lib}]
    return $t
}

# Items of a target: key "CELL|ENTRY|WHAT" -> dict ok line.
proc ::faults::libcheck_items {t} {
    set items [dict create]
    foreach r [comparisons $t {delay cap}] {
        lassign $r cell entry ok words
        set what [lindex [split $words :] 0]
        set key "$cell|$entry|$words"
        regsub {: Liberty.*$} $key {} key
        if {[dict exists $items $key]} { error "libcheck item $key twice" }
        dict set items $key [dict create ok $ok line "$cell $entry $words"]
    }
    return $items
}

# ---------------------------------------------------------------- verdicts

# The verdict of a fault from its items and the unpatched copy's: dict verdict
# (caught|missed) caught (lines of the items it must move that it moved past the
# tolerance) missed (those that stayed within) also (lines of the items it may move, with
# ok 0|1) leaked (control items past the tolerance) base (the unpatched copy's items past
# the tolerance) controls (how many control items held).
proc ::faults::judge {name items base} {
    set m [dict get $::faults_list $name]
    set also [expr {[dict exists $m also] ? [dict get $m also] : {^$}}]
    set out [dict create caught {} missed {} also {} leaked {} base {} controls 0]
    if {[lsort [dict keys $items]] ne [lsort [dict keys $base]]} {
        error "fault $name: its items are not the unpatched copy's"
    }
    dict for {k v} $items {
        if {[regexp [dict get $m must] $k]} {
            dict lappend out [expr {[dict get $v ok] ? "missed" : "caught"}] [dict get $v line]
        } elseif {[regexp $also $k]} {
            dict lappend out also [list [dict get $v ok] [dict get $v line]]
        } elseif {[dict get $v ok]} {
            dict incr out controls
        } else {
            dict lappend out leaked [dict get $v line]
        }
    }
    dict for {k v} $base {
        if {![dict get $v ok]} { dict lappend out base [dict get $v line] }
    }
    dict set out verdict [expr {[llength [dict get $out caught]] && ![llength [dict get $out missed]]
        && ![llength [dict get $out leaked]] && ![llength [dict get $out base]]
        && [dict get $out controls] > 0 ? "caught" : "missed"}]
    dict set ::faults::verdicts $name $out
    return $out
}

# A short form of a verdict for a test result: verdict, how many items caught, missed,
# leaked (controls past the tolerance), past it in the unpatched copy, controls within,
# and of the items it may move, how many it moved past the tolerance.
proc ::faults::brief {v} {
    list [dict get $v verdict] [llength [dict get $v caught]] [llength [dict get $v missed]] \
        [llength [dict get $v leaked]] [llength [dict get $v base]] [dict get $v controls] \
        [llength [lsearch -all -index 0 [dict get $v also] 0]]
}

# ---------------------------------------------------------------- the list

test faults-list-1 {the fixed list: the study's four and CI's four, each a patch that says it is a deliberate test bug, or an input fault with its netlist} -body {
    set bad {}
    foreach {suite want} {study {cc_pf hold_plus3 directions_swapped pulldown_long}
                          ci {rise_fall_swapped unit_1000 timing_sense one_long}} {
        set have [lmap {n f} $::faults_list {expr {[dict get $f suite] eq $suite ? $n : [continue]}}]
        if {$have ne $want} { lappend bad "$suite: $have" }
    }
    dict for {n f} $::faults_list {
        if {[dict get $f kind] eq "patch"} {
            set p [file join $::usfx_root tests faults $n.patch]
            if {![file exists $p]} { lappend bad "$n: no $n.patch"; continue }
            set fh [open $p]
            set first [gets $fh]
            close $fh
            if {![string match "Deliberate test bug: *" $first]} { lappend bad "$n: first line \"$first\"" }
        } elseif {![dict exists $f netlist]} {
            lappend bad "$n: an input fault with no netlist"
        }
        if {![dict exists $f must]} { lappend bad "$n: no items it must move" }
    }
    set bad
} -result {}

test faults-list-2 {every patch applies to the code as it is, exactly (no fuzz, no offset), and changes one file of lib/usfx} -constraints patch -body {
    set bad {}
    dict for {n f} $::faults_list {
        if {[dict get $f kind] ne "patch"} continue
        set root [::faults::copy_of $n]
        set changed {}
        set n0 [llength [file split $root]]
        foreach path [::lib_sources $root] {
            set rel [file join {*}[lrange [file split $path] $n0 end]]
            if {[::faults::text $path] ne [::faults::text [file join $::usfx_root $rel]]} { lappend changed $rel }
        }
        if {[llength $changed] != 1} { lappend bad "$n: changes {$changed}" }
    }
    set bad
} -result {}

test faults-list-3 {a patch that no longer applies fails, naming the fault (it is never skipped)} -constraints patch -body {
    set p [file join $::faults::dir stale.patch]
    set fh [open [file join $::usfx_root tests faults cc_pf.patch]]
    set text [read $fh]
    close $fh
    set fh [open $p w]
    puts -nonewline $fh [string map {{[::usfx::af2ff $cc_af]} {[::usfx::af2ff $cc_aF]}} $text]
    close $fh
    list [catch {::faults::copy stale $p} msg] [string match "fault stale: stale.patch does not apply:*" $msg]
} -result {1 1}

test faults-netlist-1 {the input faults' netlists: a copy of the CI sample's extracted netlist whose first line says it is a deliberate test fault, with l doubled on exactly the chosen transistors (isobufsrc_1's pull-down: the nfets X3 (gate SLEEP) and X5 (gate a_74_47) with a drain on X; clkinvkapwr_1's one nfet X1) and every other line as extracted} -constraints kit -body {
    set out {}
    foreach name {pulldown_long one_long} {
        set n [::faults::netlist $name]
        set fh [open [dict get $n path]]
        set lines [split [read $fh] \n]
        close $fh
        set fh [open [dict get [::job] cells [dict get $n cell] netlist]]
        set src [split [read $fh] \n]
        close $fh
        set diff {}
        foreach a $src b [lrange $lines 1 end] {
            if {$a ne $b} {
                regexp {\ml=([0-9.]+)} $a -> la
                regexp {\ml=([0-9.]+)} $b -> lb
                lappend diff [lindex $b 0] [expr {[regsub {\ml=[0-9.]+} $a {} x] eq [regsub {\ml=[0-9.]+} $b {} y] ? $lb / $la : "other"}]
            }
        }
        lappend out [string match "\\* Deliberate test fault ($name): *" [lindex $lines 0]] [dict get $n devices] $diff
    }
    set out
} -result {1 {X3 X5} {X3 2.0 X5 2.0} 1 X1 {X1 2.0}}

test faults-judge-1 {a verdict on planted items: caught only when every item it must move is past the tolerance, every control within, the unpatched copy within, and some control held; each term failing alone makes it missed} -body {
    set save $::faults::verdicts
    dict set ::faults_list planted [dict create must {^a\|} also {^b\|}]
    set ok [dict create ok 1 line ok]
    set no [dict create ok 0 line no]
    set base [dict create a|1 $ok a|2 $ok b|1 $ok c|1 $ok c|2 $ok]
    set out {}
    foreach {label items b} [list \
        all_good [dict create a|1 $no a|2 $no b|1 $no c|1 $ok c|2 $ok] $base \
        one_missed [dict create a|1 $no a|2 $ok b|1 $no c|1 $ok c|2 $ok] $base \
        one_leaked [dict create a|1 $no a|2 $no b|1 $ok c|1 $ok c|2 $no] $base \
        base_bad [dict create a|1 $no a|2 $no b|1 $ok c|1 $ok c|2 $ok] [dict replace $base c|2 $no] \
        no_control [dict create a|1 $no a|2 $no b|1 $no] [dict create a|1 $ok a|2 $ok b|1 $ok]] {
        lappend out $label [::faults::brief [::faults::judge planted $items $b]]
    }
    lappend out [catch {::faults::judge planted [dict create a|1 $no] [dict create a|2 $ok]} msg] $msg
    dict unset ::faults_list planted
    set ::faults::verdicts $save
    set out
} -result {all_good {caught 2 0 0 0 2 1} one_missed {missed 1 1 0 0 2 1} one_leaked {missed 2 0 1 0 1 0} base_bad {missed 2 0 0 1 2 0} no_control {missed 2 0 0 0 0 1} 1 {fault planted: its items are not the unpatched copy's}}

test faults-tol-1 {the replay's tolerance (tol_pct or tol_ps, the larger; tests/repo-tolerance.test holds it at every edge): just past it on each side fails and just inside passes, in % (where tol_pct of the value is 4 x tol_ps) and in ps (a quarter)} -body {
    set out {}
    foreach sim [list [expr {400.0 * $::indep::tol_ps / $::indep::tol_pct}] [expr {25.0 * $::indep::tol_ps / $::indep::tol_pct}]] {
        set tol [expr {max($::indep::tol_pct / 100.0 * $sim, $::indep::tol_ps)}]
        foreach f {1.001 -1.001 0.999 -0.999} { lappend out [::indep::agree [expr {$sim + $f * $tol}] $sim] }
    }
    set out
} -result {0 0 1 1 0 0 1 1}

# A planted OpenSTA log of a models run: every net's receiver pin with the arrivals that
# put its fold off by the given percent (max and min views alike).
proc ::faults::planted_logs {run pct {drop ""}} {
    set job [dict get [::job] job]
    set rin [::usfx::cells::role [dict get $job receiver] input]
    foreach tri {max min} {
        set lines {}
        set byp [dict create]
        foreach f [dict get [::job] study spef_folds] {
            if {[dict get $f triple] ne $tri} continue
            set pin [dict get [usfx::flow::names $job [list [dict get $f driver] [dict get $f length_um] [dict get $f topology]]] rcv]/$rin
            dict set byp $pin ${tri}_[dict get $f edge] [expr {[dict get $f fold_ps] * (1 + $pct / 100.0)}]
        }
        dict for {pin a} $byp {
            if {$pin eq $drop} continue
            set v [lmap k {min_rise min_fall max_rise max_fall} {expr {[dict exists $a $k] ? [dict get $a $k] : 1.0}}]
            lappend lines "USFX_ARRIVAL $pin [join $v { }]"
        }
        set d [file join $::faults::dir runs $run run run sta_candidates spef_$tri]
        file mkdir $d
        set fh [open [file join $d sta.log] w]
        puts $fh [join $lines \n]
        close $fh
    }
}

test faults-carried-1 {the fold check on planted OpenSTA logs: 10.01% off the study's fold fails on every net, edge and view, 9.99% passes, on each side; a log with no arrival or one pin missing is an error, never a pass} -body {
    set out {}
    foreach pct {10.01 -10.01 9.99 -9.99} {
        ::faults::planted_logs planted $pct
        set items [::faults::carried_items planted]
        lappend out [llength [lmap {k v} $items {expr {[dict get $v ok] ? [continue] : $k}}]]/[dict size $items]
    }
    ::faults::planted_logs planted 0 [lindex [dict keys [::faults::arrivals [file join $::faults::dir runs planted run run sta_candidates spef_max sta.log]]] 0]
    lappend out [catch {::faults::carried_items planted} msg] [string match "run planted: OpenSTA gave no arrival at *" $msg]
    set fh [open [file join $::faults::dir runs planted run run sta_candidates spef_max sta.log] w]
    puts $fh "garbled"
    close $fh
    lappend out [catch {::faults::carried_items planted} msg] [string match "*sta.log: no arrival" $msg]
} -cleanup {
    file delete -force [file join $::faults::dir runs planted]
} -result {32/32 32/32 0/32 0/32 1 1 1 1}

test faults-stage-1 {a copy that crashes in its stage is an error naming the run and the stage's last words, never a verdict} -constraints {patch} -body {
    # A deliberate test bug of this test's own, made here: the net decks' parameters stop
    # with an error.
    set a [file join $::faults::dir crash a.tcl]
    set b [file join $::faults::dir crash b.tcl]
    file mkdir [file dirname $a]
    file copy -force [file join $::usfx_root lib usfx study study.tcl] $a
    set fh [open $a]
    set text [read $fh]
    close $fh
    set head "proc ::usfx::study::deck_params \{ctx p\} \{\n"
    set fh [open $b w]
    puts -nonewline $fh [string map [list $head "$head    error \"crashed on purpose\"\n"] $text]
    close $fh
    catch {exec diff -u --label a/lib/usfx/study/study.tcl --label b/lib/usfx/study/study.tcl $a $b} d
    set p [file join $::faults::dir crash crash.patch]
    set fh [open $p w]
    puts $fh "Deliberate test bug: the net decks' parameters stop with an error (faults-stage-1).\n"
    puts $fh $d
    close $fh
    set root [::faults::copy crash $p]
    list [catch {::faults::stage $root study crash [dict create rows [lrange [::faults::rows] 0 0] netlists {}]} msg] $msg
} -cleanup {
    file delete -force [file join $::faults::dir copies crash] [file join $::faults::dir runs crash] [file join $::faults::dir crash]
} -result {1 {run crash (study): stage: crashed on purpose}}

# ---------------------------------------------------------------- the study's faults

test faults-base-study {the unpatched copy's study stage gives the job's own values, and every one agrees with the independent replay} -constraints {sim shared patch} -body {
    set ::faults::base_study [::faults::stage [::faults::copy_of unpatched] study base-study \
        [dict create rows [::faults::rows] netlists {}]]
    set ::faults::base_replay [::faults::replay_items [dict get $::faults::base_study rows]]
    set off {}
    foreach r [dict get $::faults::base_study rows] {
        foreach jr [dict get $J study rows] {
            if {[dict get $jr topology] ne [dict get $J job base_topology]} continue
            if {[dict filter $jr key driver length_um victim_slew_ps aggressor_slew_ps offset_ps edge direction]
                eq [dict filter $r key driver length_um victim_slew_ps aggressor_slew_ps offset_ps edge direction]} {
                if {abs([dict get $jr delay_coupled_ps] - [dict get $r delay_coupled_ps]) > 1e-6} { lappend off $r }
            }
        }
    }
    list [llength [dict get $::faults::base_study rows]] $off \
        [lmap {k v} $::faults::base_replay {expr {[dict get $v ok] ? [continue] : [dict get $v line]}}]
} -result {8 {} {}}

# The input fault pulldown_long: isobufsrc_1 is X = A & !SLEEP, an inverter (X1, X4: A to
# a_74_47) and a NOR of a_74_47 and SLEEP; its pull-down is the two nfets from X to VGND,
# X3 (gate SLEEP) and X5 (gate a_74_47). With their channel length doubled each conducts
# about half as much and X falls later: the falling delays +7.9% to +18.7% (printed by this
# file, its "faults:" lines, on the CI sample at f835322). The rising delays move too,
# +3.1% to +10.5%: X5's gate is twice as large, so a_74_47, whose fall (A rising, through
# X4) turns the pull-up X0 on, falls later. inputiso1p_1's net, run in the same stage on its
# own netlist, is the control.
foreach name {cc_pf directions_swapped pulldown_long} {
    test faults-$name "the study's fault $name: [dict get $::faults_list $name caught] outside the replay's tolerance; [dict get $::faults_list $name control] within" -constraints {sim shared patch} -body {
        set keys [dict create rows [::faults::rows] netlists {}]
        if {[dict get $::faults_list $name kind] eq "input"} {
            set n [::faults::netlist $name]
            dict set keys netlists [dict create [dict get $n cell] [dict get $n path]]
        }
        set s [::faults::stage [::faults::copy_of $name] [dict get $::faults_list $name stage] $name $keys]
        ::faults::brief [::faults::judge $name [::faults::replay_items [dict get $s rows]] $::faults::base_replay]
    } -result [dict get {
        cc_pf {caught 8 0 0 0 8 0}
        directions_swapped {caught 8 0 0 0 8 0}
        pulldown_long {caught 8 0 0 0 8 0}
    } $name]
}

test faults-hold_plus3 "the study's fault hold_plus3: [dict get $::faults_list hold_plus3 caught] outside the path gate, the stage stops with {USFX MODEL} naming exactly those; [dict get $::faults_list hold_plus3 control] within; the unpatched copy's models stage passes" -constraints {sim shared patch} -body {
    set b [::faults::stage [::faults::copy_of unpatched] models base-models {}]
    set f [::faults::stage [::faults::copy_of hold_plus3] [dict get $::faults_list hold_plus3 stage] hold_plus3 {}]
    set v [::faults::judge hold_plus3 [::faults::carried_items hold_plus3] [::faults::carried_items base-models]]
    set named [lsort [regexp -all -inline {min SPEF, net \S+ (?:rise|fall)} [dict get $f message]]]
    set want [lsort [lmap l [dict get $v caught] {regsub {^min SPEF (\S+) (rise|fall):.*$} $l {min SPEF, net \1 \2}}]]
    list [dict get $b rc] [dict get $f rc] [dict get $f errorcode] [expr {$named eq $want}] {*}[::faults::brief $v]
} -result {0 1 {USFX MODEL} 1 caught 16 0 0 0 16 0}

# ---------------------------------------------------------------- CI's faults (Liberty)

test faults-base-liberty {the unpatched copy's Liberty (stage liberty) agrees with libcheck's runs on every entry checked} -constraints {sim shared patch} -body {
    set l [::faults::stage [::faults::copy_of unpatched] liberty base-liberty {}]
    set ::faults::base_lib [libread::read [dict get $l liberty]]
    set ::faults::targets [dict create base [::faults::lib_target base [dict get $l liberty]]]
    dict for {name f} $::faults_list {
        if {[dict get $f suite] ne "ci"} continue
        set keys {}
        if {[dict get $f kind] eq "input"} {
            set n [::faults::netlist $name]
            set keys [dict create cells [lsort -unique [concat [dict get $n cell] $::faults::lib_cells]] \
                netlists [dict create [dict get $n cell] [dict get $n path]]]
        }
        set r [::faults::stage [::faults::copy_of $name] [dict get $f stage] $name $keys]
        dict set ::faults::targets $name [::faults::lib_target $name [dict get $r liberty]]
    }
    prepare [dict values $::faults::targets]
    set ::faults::base_items [::faults::libcheck_items [dict get $::faults::targets base]]
    list [dict size $::faults::base_items] \
        [lmap {k v} $::faults::base_items {expr {[dict get $v ok] ? [continue] : [dict get $v line]}}]
} -result {36 {}}

# The input fault one_long: X1 is clkinvkapwr_1's only nfet, Y's pull-down (drain Y, gate
# A, source VGND). With its channel length doubled it conducts about half as much, so Y
# falls later: cell_fall and fall_transition of A->Y, +32% to +36% at both points libcheck
# checks (printed by this file, its "faults:" lines, on the CI sample at f835322), the
# entries it must be caught on. Its gate is twice as large too, so A's pin capacitance
# rises (+6% to +11%) and at the smallest load Y rises 3.3% later: reported with their
# values, not required. isobufsrc_1, characterised in the same charlib run on its own
# netlist, is the control.
foreach name {rise_fall_swapped unit_1000 timing_sense one_long} {
    test faults-$name "CI's fault $name: [dict get $::faults_list $name caught] outside libcheck's tolerance; [dict get $::faults_list $name control] within" -constraints {sim shared patch} -body {
        ::faults::brief [::faults::judge $name [::faults::libcheck_items [dict get $::faults::targets $name]] $::faults::base_items]
    } -result [dict get {
        rise_fall_swapped {caught 4 0 0 0 32 0}
        unit_1000 {caught 9 0 0 0 27 0}
        timing_sense {caught 1 0 0 0 35 0}
        one_long {caught 4 0 0 0 24 4}
    } $name]
}

# ---------------------------------------------------------------- the list's verdicts

test faults-gaps-1 {GAPS has a row fault.NAME for exactly the faults of the list not caught} -body {
    set fh [open [file join $::usfx_root GAPS]]
    set rows {}
    foreach line [split [read $fh] \n] {
        if {[regexp {^(fault\.\S+) \|} $line -> id]} { lappend rows $id }
    }
    close $fh
    set want [lmap n [dict keys $::faults_list] {
        expr {[dict exists $::faults::verdicts $n] && [dict get $::faults::verdicts $n verdict] eq "caught" ? [continue] : "fault.$n"}
    }]
    list [lsort $rows] [lsort $want]
} -match glob -result {{} {}}

# The list, printed with each fault's verdict: where it was caught, with the measured
# values and the tolerance, how many control items held.
puts [::tcltest::outputChannel] "faults: the planted faults (tests/faults/list.tcl), each on the CI sample"
dict for {n f} $::faults_list {
    if {![dict exists $::faults::verdicts $n]} {
        puts [::tcltest::outputChannel] [format "faults: %-19s %-5s %-5s NOT RUN" $n [dict get $f suite] [dict get $f kind]]
        continue
    }
    set v [dict get $::faults::verdicts $n]
    puts [::tcltest::outputChannel] [format "faults: %-19s %-5s %-5s %s by %s on %d item(s); %d control item(s) within" \
        $n [dict get $f suite] [dict get $f kind] [string toupper [dict get $v verdict]] [dict get $f check] \
        [llength [dict get $v caught]] [dict get $v controls]]
    foreach k {caught missed leaked base} {
        foreach l [dict get $v $k] { puts [::tcltest::outputChannel] "faults:     $k: $l" }
    }
    foreach a [dict get $v also] {
        lassign $a ok l
        puts [::tcltest::outputChannel] "faults:     [expr {$ok ? {also within} : {also moved}}]: $l"
    }
}

if {$::tcltest::numTests(Failed) == 0} { file delete -force $::faults::dir }
# The replay's ngspice runs are in TMPDIR, which the tests leave empty (tests/all.tcl).
if {[info exists ::indep::scratch]} { file delete -force $::indep::scratch }
cleanupTests
