# repo-charrun.test -- the cell side as the study runs (issue 26, step 2): one runner call
# (usfx::ngspice::run_points) that returns each point with the deck and folder that ran it,
# a failing point's cell, arc, point and deck carried as data (-usfx) and in the text;
# errors that keep their class (only a measurement failure, {USFX MEAS}, becomes {USFX
# CHAR}); and scans of lib/usfx/char and lib/usfx/study (no worker bookkeeping, no error
# text parsed, no catch that recodes an error without looking at its class) and of the
# files of the cell side (no proc over 80 lines). Runs: a synthetic RC deck
# (tests/cases/rc.sp.tpl with a point number) on two workers; everything else is pure.
source [file join [file dirname [info script]] common.tcl]
package require usfx::ngspice
package require usfx::charlib
package require usfx::seqchar
package require usfx::leakage

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-charrun-[pid]]
set ::thr {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0
    slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}

# ---------------------------------------------------------------- helpers

# cr_error --
#   Purpose: run a script that must fail. Arguments: script (run in the caller's frame).
#   Result: list {errorcode message options} of its error, or "no error".
proc cr_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg $opts
}

# cr_template --
#   Purpose: the synthetic RC deck of the runner tests with a point number parameter pt.
#   Result: template text.
proc cr_template {} {
    set fh [open [file join $::usfx_root tests cases rc.sp.tpl]]
    set text [read $fh]
    close $fh
    return [string map {".param r_ohm=1000" ".param pt=0 r_ohm=1000"} $text]
}

# cr_points --
#   Purpose: n numbered RC points (run_points' form), r_ohm 1000 + 100 * pt; the point
#            numbered slow (if any) at 100 kohm, whose meas never crosses within 2 ns.
#   Arguments: n, optional slow. Result: list of point dicts.
proc cr_points {n {slow -1}} {
    set out {}
    for {set pt 0} {$pt < $n} {incr pt} {
        set r [expr {$pt == $slow ? 100000 : 1000 + 100 * $pt}]
        lappend out [dict create pt $pt what "rc point $pt" arc "rc arc" \
            values [dict create pt $pt r_ohm $r dr_ohm 0 c_ff 100] tstop_ps 2000 tstep_ps 10]
    }
    return $out
}

# cr_run --
#   Purpose: run_points on the RC deck, two workers, one meas.
#   Arguments: dir, points, optional extra run_points arguments. Result: run_points' result.
proc cr_run {dir points args} {
    usfx::ngspice::run_points -cell rcx -dir $dir -name rc.sp.tpl -template [cr_template] \
        -values {TITLE {run_points} VHI_V 1} -points $points -params {pt r_ohm dr_ohm c_ff} \
        -probes {a b} -meas {{tb {WHEN v(b)=0.5 RISE=1}}} -workers 2 {*}$args
}

# cr_deck_holds --
#   Purpose: whether the worker deck a result names holds the point's control lines (its
#            alterparam of pt and r_ohm).
#   Arguments: base (the folder deck names count from), p (a run_points point).
#   Result: 1 or 0.
proc cr_deck_holds {base p} {
    set rel [lindex [dict get $p deck] 1]
    set fh [open [file join $base $rel]]
    set text [read $fh]
    close $fh
    set pt [dict get $p pt]
    set r [dict get $p values r_ohm]
    return [expr {[string first "alterparam pt=$pt\n" $text] >= 0
                  && [string first "alterparam r_ohm=$r\n" $text] >= 0}]
}

# cr_with --
#   Purpose: run a script with a proc replaced for its duration (a planted fault in a
#            measure proc), the original put back after.
#   Arguments: name (proc), argl, body (the planted proc), script (caller's frame).
#   Result: the script's result, or its error as it was raised.
proc cr_with {name argl body script} {
    rename $name ${name}__kept
    proc $name $argl $body
    try {
        return [uplevel 1 $script]
    } finally {
        rename $name {}
        rename ${name}__kept $name
    }
}

# ---------------------------------------------------------------- the runner (ngspice)

test charrun-runner-1 {run_points on two workers: every point back in order with meas, wave, the deck that ran it ("NAME wK/deck.cir", both workers used) and that deck's folder; the deck named holds the point's control lines} -constraints ngspice -setup {
    file delete -force [file join $::scratch two]
} -body {
    set dir [file join $::scratch two]
    set res [cr_run $dir [cr_points 4]]
    list [lmap p $res {dict get $p pt}] \
        [lsort -unique [lmap p $res {regexp {^rc\.sp\.tpl w[01]/deck\.cir$} [dict get $p deck]}]] \
        [lsort -unique [lmap p $res {dict get $p deck}]] \
        [lsort -unique [lmap p $res {expr {[dict get $p folder] eq [file join $dir [file dirname [lindex [dict get $p deck] 1]]]}}]] \
        [lsort -unique [lmap p $res {cr_deck_holds $dir $p}]] \
        [lsort -unique [lmap p $res {expr {[dict exists $p meas tb] && [dict exists $p wave b]}}]]
} -result {{0 1 2 3} 1 {{rc.sp.tpl w0/deck.cir} {rc.sp.tpl w1/deck.cir}} 1 1 1}

test charrun-runner-2 {a sub-folder: decks named from the run folder ("NAME r1/wK/deck.cir"), as the round searches name them; the deck named holds the point} -constraints ngspice -setup {
    file delete -force [file join $::scratch sub]
} -body {
    set dir [file join $::scratch sub]
    set res [cr_run $dir [cr_points 3] -sub r1 -label "round 1"]
    list [lsort -unique [lmap p $res {regexp {^rc\.sp\.tpl r1/w[01]/deck\.cir$} [dict get $p deck]}]] \
        [lsort -unique [lmap p $res {cr_deck_holds $dir $p}]] \
        [lsort -unique [lmap p $res {string match [file join $dir r1 w*] [dict get $p folder]}]]
} -result {1 1 1}

test charrun-runner-3 {a point kept from an earlier run names its kept file: started again, every point comes back from points/KEY, with the same waves} -constraints ngspice -setup {
    file delete -force [file join $::scratch kept]
} -body {
    set dir [file join $::scratch kept]
    set first [cr_run $dir [cr_points 3]]
    set again [cr_run $dir [cr_points 3]]
    list [lsort -unique [lmap p $again {regexp {^kept point points/[0-9a-f]{40} of } [dict get $p deck]}]] \
        [lsort -unique [lmap p $again {file exists [file join [dict get $p folder] [file tail [lindex [dict get $p deck] 2]].log]}]] \
        [lsort -unique [lmap p $again {expr {[dict get $p folder] eq [file join $dir points]}}]] \
        [expr {[lmap p $first {dict get $p wave}] eq [lmap p $again {dict get $p wave}]}]
} -result {1 1 1 1}

test charrun-runner-4 {a failing point (point 2 of 4: its meas never crosses) is {USFX SPICE} naming the cell, the point's what and its deck in the text, and carrying cell, arc, point, pt, deck and folder as data; the deck it names holds that point} -constraints ngspice -setup {
    file delete -force [file join $::scratch bad]
} -body {
    set dir [file join $::scratch bad]
    lassign [cr_error {cr_run $dir [cr_points 4 2]}] code msg opts
    set d [dict get $opts -usfx]
    list $code [string match {cell rcx rc point 2: point pt=2 r_ohm=100000 dr_ohm=0 c_ff=100: ngspice said "*" (deck rc.sp.tpl w?/deck.cir)} $msg] \
        [dict get $d cell] [dict get $d arc] [dict get $d point] [dict get $d pt] \
        [expr {[string first "(deck [dict get $d deck])" $msg] >= 0}] \
        [expr {[dict get $d folder] eq [file join $dir [file dirname [lindex [dict get $d deck] 1]]]}] \
        [cr_deck_holds $dir [dict merge [lindex [cr_points 4 2] 2] [dict create deck [dict get $d deck]]]]
} -result {{USFX SPICE} 1 rcx {rc arc} {rc point 2} 2 1 1 1}

test charrun-runner-5 {control: the same four points without the slow one all pass} -constraints ngspice -setup {
    file delete -force [file join $::scratch good]
} -body {
    llength [cr_run [file join $::scratch good] [cr_points 4]]
} -result 4

test charrun-runner-6 {the study's run_decks keeps its result as it was: each point params, meas, wave only (no deck or folder)} -constraints ngspice -setup {
    file delete -force [file join $::scratch decks]
} -body {
    set deck [dict create tag "" name rc.sp.tpl template [cr_template] values {TITLE decks VHI_V 1} \
        blocks [usfx::ngspice::point_blocks [cr_points 2]]]
    set res [usfx::ngspice::run_decks -dir [file join $::scratch decks] -decks [list $deck] \
        -params {pt r_ohm dr_ohm c_ff} -probes {a b} -meas {} -workers 2]
    lsort -unique [lmap p [lindex $res 0] {dict keys $p}]
} -result {{params meas wave}}

test charrun-runner-7 {a kept point garbled (its log emptied) is {USFX SPICE} naming the kept file as its deck, in the text and as data; never a silent value} -constraints ngspice -setup {
    file delete -force [file join $::scratch garbled]
} -body {
    set dir [file join $::scratch garbled]
    cr_run $dir [cr_points 2]
    set logs [lsort [glob -directory [file join $dir points] *.log]]
    close [open [lindex $logs 0] w]
    lassign [cr_error {cr_run $dir [cr_points 2]}] code msg opts
    set d [dict get $opts -usfx]
    list $code [regexp {^kept point points/[0-9a-f]{40} of } [dict get $d deck]] \
        [expr {[string first "(deck [dict get $d deck])" $msg] >= 0}] \
        [file exists [file join [dict get $d folder] [file tail [lindex [dict get $d deck] 2]].log]] \
        [expr {[dict get $d pt] in {0 1}}]
} -result {{USFX SPICE} 1 1 1 1}

test charrun-runner-8 {an error that names no point (an unknown key) is passed on unchanged in class, with the cell in front} -body {
    lassign [cr_error {usfx::ngspice::run_points -cell rcx -dir [file join $::scratch none] -name rc.sp.tpl \
        -template [cr_template] -values {TITLE x} -points [cr_points 1] -params {pt r_ohm dr_ohm c_ff} \
        -probes {a b} -workers 1 -label "round 3"}] code msg
    list $code $msg
} -result {{USFX DECK} {cell rcx round 3: deck rc.sp.tpl: placeholder {{VHI_V}} has no value}}

# ---------------------------------------------------------------- errors keep their class (pure)

# cr_raise --
#   Purpose: raise {USFX CODE} from a proc, as a measure proc does (usfx::fail).
#   Arguments: code, msg. Result: none.
proc cr_raise {code msg} { usfx::fail $code $msg }

test charrun-class-1 {measured: a measurement failure (MEAS) becomes CHAR, its text with the deck, cell, arc, point and deck as data} -body {
    lassign [cr_error {usfx::charlib::measured {cell c1 arc {arc A->X} point p3 deck {cell.sp.tpl w1/deck.cir}} {
        cr_raise MEAS "cell c1 p3: no rise crossing"
    }}] code msg opts
    list $code $msg [dict get $opts -usfx]
} -result {{USFX CHAR} {cell c1 p3: no rise crossing (deck cell.sp.tpl w1/deck.cir)} {cell c1 arc {arc A->X} point p3 deck {cell.sp.tpl w1/deck.cir}}}

test charrun-class-2 {measured: any other error is raised as it was (ARGS, SPICE, CHAR, a Tcl error from a bug): errorcode and text kept, errorinfo holding the original; control: a result passes through} -body {
    set out {}
    foreach s {{cr_raise ARGS "bad arg"} {cr_raise SPICE "no run"} {cr_raise CHAR "no close"}
               {error "planted bug" "" {PLANTED BUG}} {expr {1 / 0}}} {
        lassign [cr_error {usfx::charlib::measured {cell c1 arc a point p deck d} $s}] code msg opts
        lappend out [list $code $msg [dict exists $opts -usfx] [string match "*$msg*" [dict get $opts -errorinfo]]]
    }
    lappend out [usfx::charlib::measured {cell c1 arc a point p deck d} {expr {6 * 7}}]
} -result {{{USFX ARGS} {bad arg} 0 1} {{USFX SPICE} {no run} 0 1} {{USFX CHAR} {no close} 0 1} {{PLANTED BUG} {planted bug} 0 1} {{ARITH DIVZERO {divide by zero}} {divide by zero} 0 1} 42}

# A synthetic arc point of cell c1 (A->X, input rising over 100..200 ps, 1.8 V), simulated:
# vout rail to rail (falling) when good, stuck at 0.2..0.3 V when not.
proc cr_sim {good} {
    set t {0 100 150 200 300 400 600}
    set a {0 0 0.9 1.8 1.8 1.8 1.8}
    set x [expr {$good ? {1.8 1.8 1.8 1.5 0.3 0.0 0.0} : {0.2 0.2 0.25 0.3 0.3 0.3 0.3}}]
    dict create pt 5 kind arc item 0 what "arc A->X" in_edge rise slew_ps 100 load_ff 2 \
        wave [dict create time_ps $t pin_a $a pin_x $x] deck "cell.sp.tpl w1/deck.cir" folder /nowhere/w1
}
set ::cr_ctx [dict create cell c1 vdd_v 1.8 thresholds $::thr \
    arcs {{related_pin A pin X side {} index_1_ps 100 index_2_ff 2}}]

test charrun-class-3 {charlib Measure: a planted measurement failure (output not rail to rail) is CHAR with cell, arc, point and deck as data and in the text; control: a good point measures (falling output, no wave kept)} -body {
    lassign [cr_error {usfx::charlib::Measure $::cr_ctx [list [cr_sim 0]]}] code msg opts
    set good [lindex [usfx::charlib::Measure $::cr_ctx [list [cr_sim 1]]] 0]
    list $code [string match {cell c1 arc A->X input rise slew_ps=100 load_ff=2: output goes from * (deck cell.sp.tpl w1/deck.cir)} $msg] \
        [dict get $opts -usfx] [dict get $good m out_edge] [dict exists $good wave]
} -result {{USFX CHAR} 1 {cell c1 arc {arc A->X} point {arc A->X input rise slew_ps=100 load_ff=2} deck {cell.sp.tpl w1/deck.cir}} fall 0}

test charrun-class-4 {charlib Measure: a planted bug inside the measurement (measure_arc raising a Tcl error, or an ARGS error) is not recoded: its errorcode and text are kept} -body {
    set a [cr_with ::usfx::charlib::measure_arc args {error "planted bug" "" {PLANTED BUG}} {
        lrange [cr_error {usfx::charlib::Measure $::cr_ctx [list [cr_sim 1]]}] 0 1
    }]
    set b [cr_with ::usfx::charlib::measure_arc args {usfx::fail ARGS "planted args"} {
        lrange [cr_error {usfx::charlib::Measure $::cr_ctx [list [cr_sim 1]]}] 0 1
    }]
    list $a $b
} -result {{{PLANTED BUG} {planted bug}} {{USFX ARGS} {planted args}}}

test charrun-class-5 {charlib measure_cap: a window outside the waveform is MEAS (then CHAR in Measure); a bug in clip (a Tcl error) is not recoded to MEAS} -body {
    set w {time_ps {0 100 200} cur_a {0 1 0}}
    set m [lrange [cr_error {usfx::charlib::measure_cap $w cur_a rise {50 300} 1.8 "cell c1 pin A"}] 0 1]
    set b [cr_with ::usfx::charlib::clip args {error "planted bug" "" {PLANTED BUG}} {
        lrange [cr_error {usfx::charlib::measure_cap $w cur_a rise {50 150} 1.8 "cell c1 pin A"}] 0 1
    }]
    list $m $b
} -result {{{USFX MEAS} {cell c1 pin A: window 50.000-300.000 ps is not inside the waveform}} {{PLANTED BUG} {planted bug}}}

# A simulated setup point of the latch (seqchar Verdicts' input).
set ::cr_seq_ctx [dict create cell l1 nodes {en pin_gate dat pin_d q pin_q} vdd_v 1.8 thresholds $::thr \
    pct 10 refs {dref {} dlong {} arcs {}}]
set ::cr_seq_sim [dict create pt 0 kind setup what "setup_falling D rise offset_ps=10.000" search 3 \
    offset_ps 10 deck "latch.sp.tpl r2/w0/deck.cir" wave {time_ps {0 1} pin_q {0 0}}]

test charrun-class-6 {seqchar Verdicts: a verdict's measurement failure (MEAS) is CHAR with cell, arc, point and deck; a planted bug (Tcl error) and an ARGS error keep their class; control: a verdict passes through with its deck} -body {
    set m [cr_with ::usfx::seqchar::verdict args {usfx::fail MEAS "cell l1 setup: Q crosses twice"} {
        lassign [cr_error {usfx::seqchar::Verdicts $::cr_seq_ctx [list $::cr_seq_sim]}] code msg opts
        list $code $msg [dict get $opts -usfx]
    }]
    set b [cr_with ::usfx::seqchar::verdict args {error "planted bug" "" {PLANTED BUG}} {
        lrange [cr_error {usfx::seqchar::Verdicts $::cr_seq_ctx [list $::cr_seq_sim]}] 0 1
    }]
    set a [cr_with ::usfx::seqchar::verdict args {usfx::fail ARGS "no verdict"} {
        lrange [cr_error {usfx::seqchar::Verdicts $::cr_seq_ctx [list $::cr_seq_sim]}] 0 1
    }]
    set ok [cr_with ::usfx::seqchar::verdict args {dict create pass 1} {
        usfx::seqchar::Verdicts $::cr_seq_ctx [list $::cr_seq_sim]
    }]
    list $m $b $a $ok
} -result {{{USFX CHAR} {cell l1 setup: Q crosses twice (deck latch.sp.tpl r2/w0/deck.cir)} {cell l1 arc setup point {setup_falling D rise offset_ps=10.000} deck {latch.sp.tpl r2/w0/deck.cir}}} {{PLANTED BUG} {planted bug}} {{USFX ARGS} {no verdict}} {{search 3 offset_ps 10 pass 1 deck {latch.sp.tpl r2/w0/deck.cir}}}}

test charrun-class-7 {seqchar References: a reference's measurement failure is CHAR with data; a planted bug in judge_dref keeps its class} -body {
    set sim [dict create pt 1 kind dref what "setup_falling reference D->Q" v 1 d_ps 100 \
        deck "latch.sp.tpl r0/w1/deck.cir" wave {time_ps {0 1} pin_d {0 1} pin_q {0 1} pin_gate {0 0}}]
    set m [cr_with ::usfx::seqchar::judge_dref args {usfx::fail MEAS "cell l1 ref: Q does not follow D"} {
        lassign [cr_error {usfx::seqchar::References $::cr_seq_ctx [list $sim]}] code msg opts
        list $code $msg [dict get $opts -usfx deck] [dict get $opts -usfx arc]
    }]
    set b [cr_with ::usfx::seqchar::judge_dref args {error "planted bug" "" {PLANTED BUG}} {
        lrange [cr_error {usfx::seqchar::References $::cr_seq_ctx [list $sim]}] 0 1
    }]
    list $m $b
} -result {{{USFX CHAR} {cell l1 ref: Q does not follow D (deck latch.sp.tpl r0/w1/deck.cir)} {latch.sp.tpl r0/w1/deck.cir} dref} {{PLANTED BUG} {planted bug}}}

test charrun-class-8 {leakage Measure: judge's verdict (CHAR) keeps its class and text and carries cell, arc, point and deck; a planted bug in judge keeps its class} -body {
    set plan [dict create cell c1 supply_v {} outputs {} functions {} vdd_v 1.8]
    set sim [dict create pt 0 what "state !A" state {A 0} wave {} deck "leak.sp.tpl w0/deck.cir"]
    set c [cr_with ::usfx::leakage::judge args {usfx::fail CHAR "cell c1 state !A: supply moved (deck leak.sp.tpl w0/deck.cir)"} {
        lassign [cr_error {usfx::leakage::Measure $plan [list $sim]}] code msg opts
        list $code $msg [dict get $opts -usfx]
    }]
    set b [cr_with ::usfx::leakage::judge args {error "planted bug" "" {PLANTED BUG}} {
        lrange [cr_error {usfx::leakage::Measure $plan [list $sim]}] 0 1
    }]
    list $c $b
} -result {{{USFX CHAR} {cell c1 state !A: supply moved (deck leak.sp.tpl w0/deck.cir)} {cell c1 arc leakage point {state !A} deck {leak.sp.tpl w0/deck.cir}}} {{PLANTED BUG} {planted bug}}}

test charrun-class-9 {charlib assemble: an arc whose output edge does not follow its input (a characterisation verdict) is CHAR carrying cell, arc, point and deck as data; control: an arc that flips passes} -body {
    set pts {}
    set k 0
    foreach ie {rise fall} oe {fall fall} {
        lappend pts [dict create pt $k kind arc item 0 in_edge $ie i 0 j 0 slew_ps 1 load_ff 1 \
            m [dict create out_edge $oe delay_ps 1 transition_ps 1]]
        incr k
    }
    set arcs {{related_pin A pin Y index_1_ps 1 index_2_ff 1}}
    set pts [lmap p $pts d {{cell.sp.tpl w0/deck.cir} {cell.sp.tpl w1/deck.cir}} {dict set p deck $d}]
    lassign [cr_error {usfx::charlib::assemble c $arcs {} $pts {}}] code msg opts
    set q [lindex $pts 1]
    dict set q m out_edge rise
    lset pts 1 $q
    set ok [usfx::charlib::assemble c $arcs {} $pts {}]
    list $code [dict get $opts -usfx] [dict get [lindex [dict get $ok arcs] 0] timing_sense]
} -result {{USFX CHAR} {cell c arc {arc A->Y} point {arc A->Y input fall slew_ps=1 load_ff=1} deck {cell.sp.tpl w1/deck.cir}} negative_unate}

test charrun-class-10 {receiver Measure: a DC level's measurement failure keeps its class (MEAS, not recoded) and text, and carries cell, arc, point and deck; a planted bug in dc_level keeps its class} -body {
    package require usfx::receiver
    set ctx [dict create cell r1 vdd_v 1.8]
    set q [dict get [usfx::receiver::nodes] q]
    set sim [dict create pt 0 kind dc d_v 0.8 what "cell r1 transfer D=0.8 V" arc threshold \
        deck "rcv.sp.tpl r1/w0/deck.cir" wave [dict create time_ps {0 100} $q {0.7 0.7}]]
    set m [cr_with ::usfx::receiver::dc_level args {usfx::fail MEAS "planted: Q moved"} {
        lassign [cr_error {usfx::receiver::Measure $ctx [list $sim]}] code msg opts
        list $code $msg [dict get $opts -usfx]
    }]
    set b [cr_with ::usfx::receiver::dc_level args {error "planted bug" "" {PLANTED BUG}} {
        lrange [cr_error {usfx::receiver::Measure $ctx [list $sim]}] 0 1
    }]
    set ok [lindex [usfx::receiver::Measure $ctx [list $sim]] 0]
    list $m $b $ok
} -result {{{USFX MEAS} {planted: Q moved} {cell r1 arc threshold point {cell r1 transfer D=0.8 V} deck {rcv.sp.tpl r1/w0/deck.cir}}} {{PLANTED BUG} {planted bug}} {{0.8 0.7}}}

# ---------------------------------------------------------------- scans (structure)

# cr_sources --
#   Purpose: the .tcl files under lib/usfx/DIR of a tree. Arguments: root, dirs.
#   Result: sorted paths.
proc cr_sources {root dirs} {
    set out {}
    foreach d $dirs { lappend out {*}[glob -nocomplain -directory [file join $root lib usfx $d] *.tcl] }
    return [lsort $out]
}

# cr_code_lines --
#   Purpose: a file's lines without comments (lines whose first word starts with #).
#   Arguments: path. Result: list of {line-number text}.
proc cr_code_lines {path} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set out {}
    set n 0
    foreach l $lines {
        incr n
        if {[regexp {^\s*#} $l]} continue
        lappend out [list $n $l]
    }
    return $out
}

# cr_commands --
#   Purpose: the whole commands of a file that begin on a line matching a pattern (the
#            lines joined until the command is complete).
#   Arguments: path, pattern (regexp). Result: list of {line-number command-text}.
proc cr_commands {path pattern} {
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh
    set out {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*#} $l] || ![regexp $pattern $l]} continue
        set cmd [string trimleft $l]
        set j $i
        while {![info complete $cmd\n] && $j < [llength $lines] - 1} {
            incr j
            append cmd \n[lindex $lines $j]
        }
        lappend out [list [expr {$i + 1}] $cmd]
    }
    return $out
}

# cr_scan_runner --
#   Purpose: the worker bookkeeping and error-text parsing left in a tree's char/ and
#            study/: every call of usfx::ngspice::assign, every regexp on "pt=", every
#            worker deck name built ("w$K/deck.cir") outside spice/.
#   Arguments: root. Result: list of "FILE:LINE: what" (empty when clean).
proc cr_scan_runner {root} {
    set out {}
    foreach f [cr_sources $root {char study}] {
        foreach e [cr_code_lines $f] {
            lassign $e n l
            set where "[file join {*}[lrange [file split $f] end-1 end]]:$n"
            if {[regexp {ngspice::assign\M} $l]} { lappend out "$where: ngspice::assign" }
            if {[regexp {regexp\s.*pt=} $l]} { lappend out "$where: regexp on pt=" }
            if {[regexp {w\$\w+/deck\.cir} $l]} { lappend out "$where: worker deck name" }
        }
    }
    return $out
}

# cr_scan_recode --
#   Purpose: the catches of a tree's char/ and study/ that recode an error without looking
#            at its class: a catch whose script calls a usfx proc and whose handler (the if
#            body it guards) raises again without the caught error code (no "errorcode"
#            in it), or a try whose "on error" handler raises a usfx error.
#   Arguments: root. Result: list of "FILE:LINE: what".
proc cr_scan_recode {root} {
    set out {}
    foreach f [cr_sources $root {char study}] {
        set file [file join {*}[lrange [file split $f] end-1 end]]
        foreach e [cr_commands $f {\mif\s+\{?!?\[catch\M}] {
            lassign $e n cmd
            if {[catch {lindex $cmd 1} cond] || [catch {lindex $cmd 2} body]} continue
            if {![regexp {::usfx::} $cond]} continue
            if {[regexp {::usfx::fail|return\s+-code\s+error|\merror\M} $body] && ![regexp {errorcode} $body]} {
                lappend out "$file:$n: catch recodes"
            }
        }
        foreach e [cr_commands $f {^\s*catch\s+\{}] {
            lassign $e n cmd
            if {[regexp {::usfx::} $cmd]} { lappend out "$file:$n: catch swallows" }
        }
        foreach e [cr_code_lines $f] {
            lassign $e n l
            if {[regexp {\}\s*on\s+error\M} $l]} { lappend out "$file:$n: try on error" }
        }
    }
    return $out
}

# cr_scan_long --
#   Purpose: the procs over max lines (from "proc" to its closing brace) in files.
#   Arguments: files, max. Result: list of "FILE PROC LINES".
proc cr_scan_long {files max} {
    set out {}
    foreach f $files {
        foreach e [cr_commands $f {^proc\s}] {
            lassign $e n cmd
            set len [llength [split $cmd \n]]
            if {$len > $max} { lappend out "[file tail $f] [lindex $cmd 1] $len" }
        }
    }
    return $out
}

# The files of the cell side (issue 26's step 2): the runner and the characterisers.
proc cr_cell_files {root} {
    concat [list [file join $root lib usfx spice ngspice.tcl]] \
        [lmap n {charlib seqchar leakage receiver latchkit} {file join $root lib usfx char $n.tcl}]
}

# A planted tree: copies of the files a scan reads, with one planted line appended to a proc.
proc cr_plant {name file text} {
    set root [file join $::scratch plant-$name]
    file delete -force $root
    foreach d {char study spice} {
        file mkdir [file join $root lib usfx $d]
        foreach f [glob -nocomplain -directory [file join $::usfx_root lib usfx $d] *.tcl] {
            file copy $f [file join $root lib usfx $d]
        }
    }
    set fh [open [file join $root lib usfx {*}$file] a]
    puts $fh $text
    close $fh
    return $root
}

test charrun-scan-1 {lib/usfx/char and study/ hold no ngspice::assign call, no regexp on pt= and no worker deck name of their own} -body {
    cr_scan_runner $::usfx_root
} -result {}

test charrun-scan-2 {the runner scan finds each planted copy, by file and line (one per kind, the rest clean)} -body {
    set out {}
    foreach {name text} {
        assign "proc ::x::a {b} {\n    foreach wb \[::usfx::ngspice::assign \$b 2\] {}\n}"
        regexp "proc ::x::b {res} {\n    regexp {pt=(\\d+)} \$res -> n\n}"
        deck "proc ::x::c {w} {\n    return \"cell.sp.tpl w\$w/deck.cir\"\n}"} {
        set root [cr_plant $name {char leakage.tcl} $text]
        lappend out [lmap m [cr_scan_runner $root] {regsub {:\d+:} $m {:N:}}]
    }
    set out
} -result {{{char/leakage.tcl:N: ngspice::assign}} {{char/leakage.tcl:N: regexp on pt=}} {{char/leakage.tcl:N: worker deck name}}}

test charrun-scan-3 {lib/usfx/char and study/ hold no catch that recodes an error without looking at its class} -body {
    cr_scan_recode $::usfx_root
} -result {}

test charrun-scan-4 {the recode scan finds a planted catch that turns any error into CHAR, one that swallows errors and a try on error that raises; a catch that keeps the caught errorcode and a try that traps MEAS are not flagged} -body {
    set out {}
    foreach {name text} {
        recode "proc ::x::a {} {\n    if {\[catch {::usfx::charlib::measure_arc 1} m\]} {\n        ::usfx::fail CHAR \"\$m\"\n    }\n}"
        swallow "proc ::x::b {} {\n    catch {::usfx::charlib::measure_arc 1}\n}"
        onerror "proc ::x::c {} {\n    try {\n        ::usfx::charlib::measure_arc 1\n    } on error {m} {\n        ::usfx::fail CHAR \$m\n    }\n}"
        keeps "proc ::x::d {} {\n    if {\[catch {::usfx::charlib::measure_arc 1} m o\]} {\n        return -code error -errorcode \[dict get \$o -errorcode\] \$m\n    }\n}"
        traps "proc ::x::e {} {\n    try {\n        ::usfx::charlib::measure_arc 1\n    } trap {USFX MEAS} {m} {\n        ::usfx::fail CHAR \$m\n    }\n}"} {
        set root [cr_plant $name {study fit.tcl} $text]
        lappend out [lmap m [cr_scan_recode $root] {regsub {:\d+:} $m {:N:}}]
    }
    set out
} -result {{{study/fit.tcl:N: catch recodes}} {{study/fit.tcl:N: catch swallows}} {{study/fit.tcl:N: try on error}} {} {}}

test charrun-scan-5 {no proc of the cell side (spice/ngspice.tcl, char/charlib, seqchar, leakage, receiver, latchkit) is over 80 lines} -body {
    cr_scan_long [cr_cell_files $::usfx_root] 80
} -result {}

test charrun-scan-6 {the length scan: a planted proc of 81 lines is named with its length; one of 80 is not} -body {
    set body81 "proc ::x::long81 {} {\n[string repeat "    set a 1\n" 79]}"
    set body80 "proc ::x::long80 {} {\n[string repeat "    set a 1\n" 78]}"
    set root [cr_plant long {char receiver.tcl} "$body81\n$body80"]
    cr_scan_long [cr_cell_files $root] 80
} -result {{receiver.tcl ::x::long81 81}}

file delete -force $::scratch
cleanupTests
