# seqchar.tcl -- the sequential arcs of a latch that is transparent while its enable is
# high (sky130_fd_sc_hd__lpflow_inputisolatch_1: SLEEP_B, D, Q), from ngspice runs of
# decks/latch.sp.tpl: the enable arc (rising_edge), setup_falling and hold_falling of the
# data pin against the enable's closing edge, and the enable's min_pulse_width.
#
# Definitions. v is the value the data pin brings (1 or 0) and !v the other; rail(1) =
# VDD, rail(0) = 0 V. "50%" and "20-80%" are the delay and slew thresholds of the kit's
# Liberty header (-thresholds); every input edge's 20-80% time is its Liberty transition
# (its full 0-100% ramp is the transition times usfx::charlib::deck_values's FULL_RISE
# or FULL_FALL). Each rule is written here and applied in the one proc named in brackets.
#   - Settled [final_state]: Q is settled at the end of a run when it is within
#     usfx::charlib::rail_tol (5%) of VDD of a rail; a point whose Q ends elsewhere is an
#     error naming it, never a value.
#   - Held [held]: Q stays within rail_tol of VDD of rail(!v) from the start of the run
#     until the edge under test begins; otherwise the point is an error (the latch did
#     not hold what it was given).
#   - Enable arc, rising_edge [stimulus, judge_arc]: the latch starts transparent with
#     D = !v (Q = !v); the enable falls (fast_ps) and closes it; D goes to v (fast_ps);
#     the enable rises with transition s (index_1). Delay = enable 50% -> Q 50%, Q's
#     first crossing; transition = Q's 20-80%; cell_rise from v = 1, cell_fall from v = 0;
#     load = index_2. Q must make the edge of v and cross its 50% once, and its transition
#     must span usfx::charlib's min_steps_per_transition steps (charlib::resolved), else
#     the point is an error.
#   - Push-out limit [limit_ps]: a delay passes when it is at most (1 + degrade_pct/100)
#     times its reference delay (degrade_pct: the kit header's
#     violation_delay_degrade_pct, 10).
#   - setup_falling (D edge v) [stimulus, judge_setup]: D, transparent from the start at
#     !v, makes its edge with transition s_d, its 50% `setup` ps BEFORE the enable's
#     falling 50% (enable transition s_en). The reference d_ref [judge_dref] is the D 50%
#     -> Q 50% delay of the same D edge with the latch staying open (load
#     constraint_load_ff). PASS when Q is settled at rail(v) at the end and its D 50% ->
#     Q 50% delay, to Q's LAST crossing, is within the push-out limit of d_ref. The setup
#     constraint is the smallest passing `setup`.
#   - hold_falling (D edge v) [stimulus, judge_hold]: D holds !v from the start, the
#     enable falls (its 50% at t_close, transition s_en), D makes its edge toward v (s_d)
#     with its 50% `hold` ps AFTER t_close. A closing edge has no output edge to push
#     out, so the same percentage bounds the held output [hold_limit_v]: PASS when Q stays
#     within degrade_pct% of VDD of rail(!v) for the whole run after t_close (and is
#     settled at the end). The hold constraint is the smallest passing `hold` (it may be
#     negative).
#   - min_pulse_width (a high pulse of the enable, transition s on both edges)
#     [stimulus, judge_mpw]: transparent with D = !v, the enable falls (fast_ps), D goes
#     to v (fast_ps), then the enable makes one high pulse of width w (50% to 50%). PASS
#     when Q is settled at rail(v) and the enable-rise 50% -> Q 50% delay (Q's last
#     crossing) is within the push-out limit of that of a long pulse [judge_mpwref: w =
#     triangle + mpw_long_ps; Q must be settled at rail(v) before its falling edge
#     begins]. w is never below the triangle pulse (rise and fall ramps meeting: the
#     mean of the two full ramps of s) [triangle_ps]; when the triangle passes it is the
#     value. The value of a transition is the larger of the two data values' (Q rising,
#     Q falling).
#   - Search [ranges, grid, bracket, coarse_result, narrow]: every setup, hold and
#     pulse-width search (one per related transition, constrained transition and D
#     edge) is a bracket [lo, hi] in which lo fails and hi passes. Round 0 runs, in ONE
#     usfx::ngspice::run_points call, the enable arc's points, the references and
#     coarse_intervals + 1 evenly spaced offsets of every search (lo and hi among them):
#     lo passing (but a triangle) or hi failing is an error {USFX CHAR} naming the cell,
#     arc, search, offset and deck, and so is a coarse grid whose verdicts do not change
#     once from fail to pass; the bracket becomes the adjacent fail/pass pair. Each of the
#     -rounds further rounds (a count) runs the midpoint of every open search, all in one
#     usfx::ngspice::run_points call, and keeps the half that still brackets. The value is the
#     final hi (the smallest passing offset found); the final bracket width is the
#     resolution (result key search).
#   - Time step [step_ps]: usfx::charlib::window's step for the load, times step_scale
#     (1; 0.5 halves it for the step check). Measured on the kit's plain netlist at 5 fF
#     (1.5 ps against 0.75 ps; transitions 10 and 500 ps, 10 rounds): no setup or hold
#     value of the 16 searches left its final bracket (0.13-0.33 ps wide), and the enable
#     arc's delays and transitions moved by at most 0.012 ps.
#
# Every point is judged by its own output; a Q that never settles, does not hold, or
# does something the definitions above do not explain is an error naming the point and
# its deck, never a value. Layers: pure procs (stimulus, PWL breakpoints, deck values,
# points, judges, searches, assembly) and one runner, latch, that reads plan ->
# simulate -> measure -> assemble and calls usfx::ngspice::run_points once per round.
#
# usfx::charlib requires this package only when its cell runs, so this file requires
# usfx::charlib when it loads (deck values, window, measurements).
#
# Units: ps, fF, V, degC. Tables are lists of rows, row i = index_1 point i.
# Errors: {USFX CHAR} for a measurement or search problem, naming the cell, the arc, the
# point and the deck; {USFX ARGS} for bad arguments; ngspice errors ({USFX SPICE}) are
# passed on with the cell and the round in front.

package require usfx::util
package require usfx::deck
package require usfx::ngspice
package require usfx::measure
package require usfx::charlib

namespace eval ::usfx::seqchar {
    # Start of the first input ramp of every run (ps); the operating point settles before.
    variable t0_ps 100.0
    # Transition (ps) of the edges that set a point up (closing the latch, moving D
    # while it is closed): the kit's smallest index_1 transition.
    variable fast_ps 10.0
    # Time (ps) from the end of one set-up edge to the start of the next: the latch
    # settles (Q is checked to hold; see Held).
    variable gap_ps 400.0
    # Setup and hold searches span -(F_en + F_d)/2 - margin_ps .. +(F_en + F_d)/2 +
    # margin_ps (F: the full ramps of the two transitions): beyond the two ramps' half
    # lengths by more than the latch's own delays (kit tt: setup and hold within 362 ps
    # of that window).
    variable margin_ps 500.0
    # Pulse-width searches span triangle .. triangle + mpw_margin_ps; the long reference
    # pulse is triangle + mpw_long_ps.
    variable mpw_margin_ps 1000.0
    variable mpw_long_ps 2000.0
    # Round 0 spaces coarse_intervals + 1 offsets over every search's range.
    variable coarse_intervals 8
    # Two breakpoint times closer than this (ps) are one time: float rounding of a
    # triangle pulse's meeting ramps must not leave two PWL times 1e-13 ps apart (ngspice
    # warns of non-increasing times when it prints them).
    variable join_ps 1e-6
    # Edges each source can make (the PWL has 2 breakpoints per edge).
    variable edges {en 3 dat 1}
    # Scale of the time step (see step_ps).
    variable step_scale 1.0
    # The point kinds and the offset each one's searches move.
    variable offset_names {setup setup_ps hold hold_ps mpw width_ps mpwref width_ps}
    variable arc_types {setup setup_falling hold hold_falling mpw min_pulse_width}
}

# ---------------------------------------------------------------------------
# Pure procs: stimulus, breakpoints, deck values, points
# ---------------------------------------------------------------------------

# usfx::seqchar::long_pulse_ps --
#   Purpose: how much the long reference pulse of a pulse-width search exceeds its
#            triangle (ps, mpw_long_ps), for the comparison with the kit's latch
#            (usfx::latchkit). Pure.
#   Result: ps.
proc ::usfx::seqchar::long_pulse_ps {} {
    variable mpw_long_ps
    return $mpw_long_ps
}

# usfx::seqchar::level --
#   Purpose: the rail of a logic value (V). Pure.
proc ::usfx::seqchar::level {bit vdd_v} { return [expr {$bit ? double($vdd_v) : 0.0}] }

# usfx::seqchar::dir --
#   Purpose: the edge that brings a logic value: rise for 1, fall for 0. Pure.
proc ::usfx::seqchar::dir {bit} { return [expr {$bit ? "rise" : "fall"}] }

# usfx::seqchar::ramp_ps --
#   Purpose: the full 0-100% length (ps) of an edge of Liberty transition slew_ps. Pure.
#   Arguments: slew_ps, edge (rise|fall), full (dict rise fall: full ramp per ps of
#              transition, as FULL_RISE/FULL_FALL of usfx::charlib::deck_values).
proc ::usfx::seqchar::ramp_ps {slew_ps edge full} {
    return [expr {double($slew_ps) * [dict get $full $edge]}]
}

# usfx::seqchar::triangle_ps --
#   Purpose: the narrowest high pulse with transition slew_ps on both edges, 50% to 50%:
#            the rise and fall ramps meet (mean of their full ramps). Pure.
proc ::usfx::seqchar::triangle_ps {slew_ps full} {
    return [expr {([::usfx::seqchar::ramp_ps $slew_ps rise $full] + [::usfx::seqchar::ramp_ps $slew_ps fall $full]) / 2.0}]
}

# usfx::seqchar::Edge (internal) --
#   Purpose: an edge {a_ps b_ps to_v} whose 50% time is t50 (ramps are linear, so the
#            50% time is the middle of the ramp for 50% thresholds; the ramp is placed by
#            its middle).
proc ::usfx::seqchar::Edge {t50 slew_ps bit full vdd_v} {
    set F [::usfx::seqchar::ramp_ps $slew_ps [::usfx::seqchar::dir $bit] $full]
    return [list [expr {$t50 - $F / 2.0}] [expr {$t50 + $F / 2.0}] [::usfx::seqchar::level $bit $vdd_v]]
}
# usfx::seqchar::EdgeFrom (internal) --
#   Purpose: an edge {a_ps b_ps to_v} that starts at a_ps.
proc ::usfx::seqchar::EdgeFrom {a slew_ps bit full vdd_v} {
    set F [::usfx::seqchar::ramp_ps $slew_ps [::usfx::seqchar::dir $bit] $full]
    return [list $a [expr {$a + $F}] [::usfx::seqchar::level $bit $vdd_v]]
}

# usfx::seqchar::stimulus --
#   Purpose: THE stimulus of every point kind (the timing of the definitions in the
#            header). Pure.
#   Arguments: kind (arc|dref|setup|hold|mpw|mpwref), p (dict v (0|1), s_ps (enable
#              transition), d_ps (data transition), offset_ps (setup, hold or pulse
#              width; kinds setup, hold, mpw, mpwref)), full (dict rise fall), vdd_v.
#              Keys a kind does not use may be absent.
#   Result: dict en and dat (each dict v0 (V) edges (list of {a_ps b_ps to_v})),
#           held_until_ps (Q holds !v until then), end_ps (the last input edge ends),
#           t_close_ps (setup, hold: the enable's falling 50%), settled_by_ps (mpwref: Q
#           must be settled at rail(v) by then). A pulse below its triangle is {USFX ARGS}.
proc ::usfx::seqchar::stimulus {kind p full vdd_v} {
    variable join_ps
    variable t0_ps
    variable fast_ps
    variable gap_ps
    set v [dict get $p v]
    set nv [expr {!$v}]
    set hi [::usfx::seqchar::level 1 $vdd_v]
    set out [dict create]
    switch -- $kind {
        arc {
            set c [::usfx::seqchar::EdgeFrom $t0_ps $fast_ps 0 $full $vdd_v]
            set d [::usfx::seqchar::EdgeFrom [expr {[lindex $c 1] + $gap_ps}] $fast_ps $v $full $vdd_v]
            set r [::usfx::seqchar::EdgeFrom [expr {[lindex $d 1] + $gap_ps}] [dict get $p s_ps] 1 $full $vdd_v]
            dict set out en [dict create v0 $hi edges [list $c $r]]
            dict set out dat [dict create v0 [::usfx::seqchar::level $nv $vdd_v] edges [list $d]]
            dict set out held_until_ps [lindex $r 0]
            dict set out end_ps [lindex $r 1]
        }
        dref {
            set d [::usfx::seqchar::EdgeFrom $t0_ps [dict get $p d_ps] $v $full $vdd_v]
            dict set out en [dict create v0 $hi edges {}]
            dict set out dat [dict create v0 [::usfx::seqchar::level $nv $vdd_v] edges [list $d]]
            dict set out held_until_ps [lindex $d 0]
            dict set out end_ps [lindex $d 1]
        }
        setup - hold {
            # D's 50% is delta after the enable's falling 50%.
            set off [::usfx::number "seqchar: $kind offset (ps)" [dict get $p offset_ps]]
            set delta [expr {$kind eq "setup" ? -$off : $off}]
            set Fen [::usfx::seqchar::ramp_ps [dict get $p s_ps] fall $full]
            set Fd [::usfx::seqchar::ramp_ps [dict get $p d_ps] [::usfx::seqchar::dir $v] $full]
            set tc [expr {$t0_ps + max($Fen / 2.0, $Fd / 2.0 - $delta)}]
            set c [::usfx::seqchar::Edge $tc [dict get $p s_ps] 0 $full $vdd_v]
            set d [::usfx::seqchar::Edge [expr {$tc + $delta}] [dict get $p d_ps] $v $full $vdd_v]
            dict set out en [dict create v0 $hi edges [list $c]]
            dict set out dat [dict create v0 [::usfx::seqchar::level $nv $vdd_v] edges [list $d]]
            dict set out held_until_ps [lindex $d 0]
            dict set out end_ps [expr {max([lindex $c 1], [lindex $d 1])}]
            dict set out t_close_ps $tc
        }
        mpw - mpwref {
            set s [dict get $p s_ps]
            set w [::usfx::number "seqchar: pulse width (ps)" [dict get $p offset_ps]]
            set tri [::usfx::seqchar::triangle_ps $s $full]
            if {$w < $tri - $join_ps} {
                ::usfx::fail ARGS "seqchar: pulse width [::usfx::fmt 3 $w] ps is below the triangle [::usfx::fmt 3 $tri] ps of transition $s ps"
            }
            set c [::usfx::seqchar::EdgeFrom $t0_ps $fast_ps 0 $full $vdd_v]
            set d [::usfx::seqchar::EdgeFrom [expr {[lindex $c 1] + $gap_ps}] $fast_ps $v $full $vdd_v]
            set r [::usfx::seqchar::EdgeFrom [expr {[lindex $d 1] + $gap_ps}] $s 1 $full $vdd_v]
            set t50 [expr {([lindex $r 0] + [lindex $r 1]) / 2.0}]
            set f [::usfx::seqchar::Edge [expr {$t50 + $w}] $s 0 $full $vdd_v]
            dict set out en [dict create v0 $hi edges [list $c $r $f]]
            dict set out dat [dict create v0 [::usfx::seqchar::level $nv $vdd_v] edges [list $d]]
            dict set out held_until_ps [lindex $r 0]
            dict set out end_ps [lindex $f 1]
            if {$kind eq "mpwref"} { dict set out settled_by_ps [lindex $f 0] }
        }
        default {
            ::usfx::fail ARGS "seqchar: unknown point kind $kind"
        }
    }
    return $out
}

# usfx::seqchar::pwl --
#   Purpose: the PWL breakpoints of one source. Pure.
#   Arguments: src (dict v0 edges, as stimulus gives), nedges (edges the deck's source
#              has), tstop_ps (end of the run), what (for messages).
#   Result: list of {t_ps v} pairs, 2*nedges of them (the source starts at v0 at t=0).
#           Edge k runs from (a, level before) to (b, its level); an edge that starts
#           where the previous one ends, within join_ps (a triangle pulse, whose two
#           ramps meet up to float rounding), has its first breakpoint at
#           the middle of its ramp, at the middle level: the same waveform, with strictly
#           increasing times, as a PWL needs (ngspice only warns at equal times). Unused
#           edges keep the last level at tstop_ps + 1000*k and + 500 ps. Edges that
#           overlap, start at or before 0, or end after tstop_ps, or more edges than
#           nedges, are {USFX ARGS} naming what.
proc ::usfx::seqchar::pwl {src nedges tstop_ps what} {
    variable join_ps
    set edges [dict get $src edges]
    if {[llength $edges] > $nedges} {
        ::usfx::fail ARGS "seqchar: $what: [llength $edges] edges, the deck's source has $nedges"
    }
    set pts {}
    set last [dict get $src v0]
    set tprev 0.0
    foreach e $edges {
        lassign $e a b to
        if {$a <= 0 || $b <= $a || $b > $tstop_ps} {
            ::usfx::fail ARGS "seqchar: $what: edge [::usfx::fmt 3 $a]-[::usfx::fmt 3 $b] ps is not inside 0-[::usfx::fmt 3 $tstop_ps] ps"
        }
        if {$a < $tprev - $join_ps} {
            ::usfx::fail ARGS "seqchar: $what: edge [::usfx::fmt 3 $a]-[::usfx::fmt 3 $b] ps overlaps the one before"
        }
        if {$a <= $tprev + $join_ps} {
            lappend pts [list [expr {($a + $b) / 2.0}] [expr {($last + $to) / 2.0}]]
        } else {
            lappend pts [list $a $last]
        }
        lappend pts [list $b $to]
        set last $to
        set tprev $b
    }
    for {set k [expr {[llength $edges] + 1}]} {$k <= $nedges} {incr k} {
        lappend pts [list [expr {$tstop_ps + 1000.0 * $k}] $last]
        lappend pts [list [expr {$tstop_ps + 1000.0 * $k + 500.0}] $last]
    }
    return $pts
}

# usfx::seqchar::pwl_values --
#   Purpose: the deck parameters of both sources of a stimulus. Pure.
#   Result: dict ROLE_v0, ROLE_tJ, ROLE_vJ (J = 1..2*edges of ROLE) -> value.
proc ::usfx::seqchar::pwl_values {stim tstop_ps what} {
    variable edges
    set out [dict create]
    dict for {role n} $edges {
        set src [dict get $stim $role]
        dict set out ${role}_v0 [dict get $src v0]
        set j 1
        foreach pt [::usfx::seqchar::pwl $src $n $tstop_ps "$what ($role source)"] {
            dict set out ${role}_t$j [lindex $pt 0]
            dict set out ${role}_v$j [lindex $pt 1]
            incr j
        }
    }
    return $out
}

# usfx::seqchar::params --
#   Purpose: every parameter a block of the latch deck sets. Pure.
proc ::usfx::seqchar::params {} {
    variable edges
    set p {pt load_ff}
    dict for {role n} $edges {
        lappend p ${role}_v0
        for {set j 1} {$j <= 2 * $n} {incr j} { lappend p ${role}_t$j ${role}_v$j }
    }
    return $p
}

# usfx::seqchar::deck_values --
#   Purpose: the placeholder values of decks/latch.sp.tpl (all but CONTROL). Pure.
#   Arguments: d (dict as usfx::charlib::deck_values takes, with outputs {OUTPUT}),
#              enable, data (pins).
#   Result: dict placeholder -> text, and the key full (dict rise fall: full ramp per ps
#           of transition) apart: list {values full}.
proc ::usfx::seqchar::deck_values {d enable data} {
    variable edges
    set cv [::usfx::charlib::deck_values $d]
    set start {}
    set src {}
    foreach {role pin} [list en $enable dat $data] {
        set n [dict get $edges $role]
        set words [list ${role}_v0=0]
        set pwl [list 0 "{${role}_v0}"]
        for {set j 1} {$j <= 2 * $n} {incr j} {
            lappend words ${role}_t$j=[expr {1000 * $j}] ${role}_v$j=0
            lappend pwl "{${role}_t$j*1e-12}" "{${role}_v$j}"
        }
        lappend start ".param [join $words { }]"
        lappend src "V$role [::usfx::charlib::node $pin] 0 PWL([join $pwl { }])"
    }
    set values [dict create]
    foreach key {TITLE MODELS_FILE CORNER NETLIST TEMP_C VDD_V INSTANCE LOADS} {
        dict set values $key [dict get $cv $key]
    }
    dict set values PARAMS [join $start \n]
    dict set values SOURCES [join $src \n]
    return [list $values [dict create rise [dict get $cv FULL_RISE] fall [dict get $cv FULL_FALL]]]
}

# usfx::seqchar::step_ps --
#   Purpose: the time step of a point (ps): usfx::charlib::window's step at its load,
#            times step_scale. Pure.
proc ::usfx::seqchar::step_ps {load_ff} {
    variable step_scale
    return [expr {[dict get [::usfx::charlib::window 0 $load_ff 1.0] tstep_ps] * $step_scale}]
}

# usfx::seqchar::point --
#   Purpose: one simulation point. Pure.
#   Arguments: pt (number), kind, p (as stimulus, plus load_ff), full, vdd_v, what
#              (the point in words, for messages).
#   Result: dict pt kind what load_ff stim (as stimulus) values (dict param -> value)
#           tstop_ps tstep_ps, and p's keys. The run ends usfx::charlib::window's settling
#           time (500 + 40 * load_ff ps) after the last input edge.
proc ::usfx::seqchar::point {pt kind p full vdd_v what} {
    set stim [::usfx::seqchar::stimulus $kind $p $full $vdd_v]
    set load [dict get $p load_ff]
    # window: its "ramp" is the whole stimulus from charlib's t0 (full = 1).
    set w [::usfx::charlib::window [expr {[dict get $stim end_ps] - [::usfx::charlib::start_ps]}] $load 1.0]
    set step [::usfx::seqchar::step_ps $load]
    set stop [expr {ceil([dict get $w tstop_ps] / $step) * $step}]
    set values [dict merge [dict create pt $pt load_ff $load] \
        [::usfx::seqchar::pwl_values $stim $stop $what]]
    return [dict merge $p [dict create pt $pt kind $kind what $what stim $stim values $values \
        tstop_ps $stop tstep_ps $step]]
}

# ---------------------------------------------------------------------------
# Pure procs: judges (on waveform lists: t (ps), volts)
# ---------------------------------------------------------------------------

# usfx::seqchar::rail_tol_v --
#   Purpose: the settling tolerance (V): usfx::charlib::rail_tol of VDD. Pure.
proc ::usfx::seqchar::rail_tol_v {vdd_v} {
    return [::usfx::charlib::rail_tol_v $vdd_v]
}

# usfx::seqchar::limit_ps --
#   Purpose: THE push-out limit: (1 + degrade_pct/100) * ref_ps. Pure.
proc ::usfx::seqchar::limit_ps {ref_ps degrade_pct} {
    return [expr {(1.0 + $degrade_pct / 100.0) * $ref_ps}]
}

# usfx::seqchar::hold_limit_v --
#   Purpose: THE hold limit: how far Q may leave its held rail, degrade_pct% of VDD (V).
#            Pure.
proc ::usfx::seqchar::hold_limit_v {degrade_pct vdd_v} {
    return [expr {$degrade_pct / 100.0 * $vdd_v}]
}

# usfx::seqchar::final_state --
#   Purpose: THE settled rule: where Q ends, relative to the value v it may take. Pure.
#   Arguments: vq (V), v (0|1), vdd_v, what.
#   Result: new (settled at rail(v)) or held (at rail(!v)); {USFX MEAS} naming what when
#           Q ends within neither rail's tolerance.
proc ::usfx::seqchar::final_state {vq v vdd_v what} {
    set tol [::usfx::seqchar::rail_tol_v $vdd_v]
    set last [lindex $vq end]
    if {abs($last - [::usfx::seqchar::level $v $vdd_v]) <= $tol} { return new }
    if {abs($last - [::usfx::seqchar::level [expr {!$v}] $vdd_v]) <= $tol} { return held }
    ::usfx::fail MEAS "$what: Q ends at [::usfx::fmt 3 $last] V, settled at neither rail"
}

# usfx::seqchar::deviation --
#   Purpose: the largest |v - level| at or after from_ps (the value at from_ps
#            interpolated). Pure.
#   Arguments: t (ps), v (V), level (V), from_ps (inside the waveform).
#   Result: volts.
proc ::usfx::seqchar::deviation {t v level from_ps} {
    set worst 0.0
    set tp {}
    set vp {}
    foreach ti $t vi $v {
        if {$ti >= $from_ps} {
            if {$tp ne "" && $tp < $from_ps} {
                set va [expr {$vp + ($vi - $vp) * ($from_ps - $tp) / ($ti - $tp)}]
                set worst [expr {max($worst, abs($va - $level))}]
            }
            set worst [expr {max($worst, abs($vi - $level))}]
        }
        set tp $ti
        set vp $vi
    }
    return $worst
}

# usfx::seqchar::held --
#   Purpose: THE held rule: Q within rail_tol of VDD of rail(!v) from the start until
#            until_ps. Pure.
#   Arguments: t, vq, v (the value being brought), until_ps, vdd_v, what.
#   Result: 1; {USFX MEAS} naming what, the level Q reached and when, otherwise.
proc ::usfx::seqchar::held {t vq v until_ps vdd_v what} {
    set tol [::usfx::seqchar::rail_tol_v $vdd_v]
    set rail [::usfx::seqchar::level [expr {!$v}] $vdd_v]
    foreach ti $t vi $vq {
        if {$ti > $until_ps} break
        if {abs($vi - $rail) > $tol} {
            ::usfx::fail MEAS "$what: Q leaves [::usfx::fmt 3 $rail] V before the edge under test (at [::usfx::fmt 1 $ti] ps it is [::usfx::fmt 3 $vi] V)"
        }
    }
    return 1
}

# usfx::seqchar::Level (internal) --
#   Purpose: the delay threshold (V) of an edge.
proc ::usfx::seqchar::Level {vdd_v thresholds edge} {
    return [dict get [::usfx::measure::levels $vdd_v $thresholds $edge] delay_v]
}

# usfx::seqchar::judge_arc --
#   Purpose: the enable arc of one point (see the header). Pure.
#   Arguments: wave (dict time_ps and nodes), en_node, q_node, v, held_until_ps, vdd_v,
#              thresholds, what.
#   Result: dict out_edge delay_ps transition_ps (usfx::charlib::measure_arc: first
#           crossing, first slew). {USFX MEAS} when Q does not hold before the enable
#           rises, makes another edge than v's, or crosses its 50% more than once.
proc ::usfx::seqchar::judge_arc {wave en_node q_node v held_until_ps vdd_v thresholds what} {
    set t [dict get $wave time_ps]
    set vq [dict get $wave $q_node]
    ::usfx::seqchar::held $t $vq $v $held_until_ps $vdd_v $what
    set m [::usfx::charlib::measure_arc $wave $en_node $q_node rise $vdd_v $thresholds $what]
    if {[dict get $m out_edge] ne [::usfx::seqchar::dir $v]} {
        ::usfx::fail MEAS "$what: Q makes a [dict get $m out_edge] edge; the latch took D = $v"
    }
    set n [llength [::usfx::measure::crossings $t $vq [::usfx::seqchar::Level $vdd_v $thresholds [dict get $m out_edge]]]]
    if {$n != 1} {
        ::usfx::fail MEAS "$what: Q crosses its delay threshold $n times, not once"
    }
    return $m
}

# usfx::seqchar::judge_dref --
#   Purpose: the reference D -> Q delay of a D edge with the latch open. Pure.
#   Arguments: t, vd, vq, v, vdd_v, thresholds, what.
#   Result: delay (ps), D 50% -> Q 50% (Q must start at rail(!v), end settled at rail(v)
#           and cross its 50% once; {USFX MEAS} naming what otherwise).
proc ::usfx::seqchar::judge_dref {t vd vq v vdd_v thresholds what} {
    set e [::usfx::seqchar::dir $v]
    ::usfx::seqchar::held $t $vq $v [lindex $t 0] $vdd_v $what
    if {[::usfx::seqchar::final_state $vq $v $vdd_v $what] ne "new"} {
        ::usfx::fail MEAS "$what: Q does not follow D through the open latch"
    }
    set lv [::usfx::seqchar::Level $vdd_v $thresholds $e]
    set n [llength [::usfx::measure::crossings $t $vq $lv]]
    if {$n != 1} {
        ::usfx::fail MEAS "$what: Q crosses its delay threshold $n times, not once"
    }
    return [::usfx::measure::delay $t $vd $e $vq $e $vdd_v $thresholds first $what]
}

# usfx::seqchar::judge_setup --
#   Purpose: THE setup predicate of one point (see the header). Pure.
#   Arguments: t, vd, vq, v, d_ref_ps (reference delay), vdd_v, thresholds, degrade_pct,
#              what.
#   Result: dict pass (1|0) state (new|held) and, when Q took v, delay_ps (D 50% -> Q's
#           last 50% crossing) and limit_ps. {USFX MEAS} when Q is not settled.
proc ::usfx::seqchar::judge_setup {t vd vq v d_ref_ps vdd_v thresholds degrade_pct what} {
    set state [::usfx::seqchar::final_state $vq $v $vdd_v $what]
    if {$state eq "held"} { return [dict create pass 0 state held] }
    set e [::usfx::seqchar::dir $v]
    set d [::usfx::measure::delay $t $vd $e $vq $e $vdd_v $thresholds last $what]
    set lim [::usfx::seqchar::limit_ps $d_ref_ps $degrade_pct]
    return [dict create pass [expr {$d <= $lim}] state new delay_ps $d limit_ps $lim]
}

# usfx::seqchar::judge_hold --
#   Purpose: THE hold predicate of one point (see the header). Pure.
#   Arguments: t, ven (enable, V), vq, v, vdd_v, thresholds, degrade_pct, what.
#   Result: dict pass (1|0) state (new|held) deviation_v (largest |Q - rail(!v)| after
#           the enable's falling 50%) limit_v. {USFX MEAS} when Q is not settled or the
#           enable never falls.
proc ::usfx::seqchar::judge_hold {t ven vq v vdd_v thresholds degrade_pct what} {
    set state [::usfx::seqchar::final_state $vq $v $vdd_v $what]
    set tc [::usfx::measure::cross_time $t $ven [::usfx::seqchar::Level $vdd_v $thresholds fall] fall first "$what (enable)"]
    set dev [::usfx::seqchar::deviation $t $vq [::usfx::seqchar::level [expr {!$v}] $vdd_v] $tc]
    set lim [::usfx::seqchar::hold_limit_v $degrade_pct $vdd_v]
    return [dict create pass [expr {$dev <= $lim}] state $state deviation_v $dev limit_v $lim]
}

# usfx::seqchar::judge_mpwref --
#   Purpose: the reference delay of a long enable pulse: enable-rise 50% -> Q 50%. Pure.
#   Arguments: t, ven, vq, v, settled_by_ps, vdd_v, thresholds, what.
#   Result: delay (ps). Q must be settled at rail(v) by settled_by_ps (before the pulse
#           falls), stay there, and cross its 50% once; {USFX MEAS} naming what otherwise.
proc ::usfx::seqchar::judge_mpwref {t ven vq v settled_by_ps vdd_v thresholds what} {
    set e [::usfx::seqchar::dir $v]
    if {[::usfx::seqchar::final_state $vq $v $vdd_v $what] ne "new"} {
        ::usfx::fail MEAS "$what: the long pulse does not bring Q to D"
    }
    set dev [::usfx::seqchar::deviation $t $vq [::usfx::seqchar::level $v $vdd_v] $settled_by_ps]
    if {$dev > [::usfx::seqchar::rail_tol_v $vdd_v]} {
        ::usfx::fail MEAS "$what: Q is not settled at its new rail before the long pulse falls (off by [::usfx::fmt 3 $dev] V)"
    }
    set n [llength [::usfx::measure::crossings $t $vq [::usfx::seqchar::Level $vdd_v $thresholds $e]]]
    if {$n != 1} {
        ::usfx::fail MEAS "$what: Q crosses its delay threshold $n times, not once"
    }
    return [::usfx::measure::delay $t $ven rise $vq $e $vdd_v $thresholds first $what]
}

# usfx::seqchar::judge_mpw --
#   Purpose: THE pulse-width predicate of one point (see the header). Pure.
#   Arguments: t, ven, vq, v, d_long_ps (the long pulse's delay), vdd_v, thresholds,
#              degrade_pct, what.
#   Result: dict pass (1|0) state (new|held) and, when Q took v, delay_ps (enable rise
#           50% -> Q's last 50% crossing) and limit_ps. {USFX MEAS} when Q is not settled.
proc ::usfx::seqchar::judge_mpw {t ven vq v d_long_ps vdd_v thresholds degrade_pct what} {
    set state [::usfx::seqchar::final_state $vq $v $vdd_v $what]
    if {$state eq "held"} { return [dict create pass 0 state held] }
    set e [::usfx::seqchar::dir $v]
    set d [::usfx::measure::delay $t $ven rise $vq $e $vdd_v $thresholds last $what]
    set lim [::usfx::seqchar::limit_ps $d_long_ps $degrade_pct]
    return [dict create pass [expr {$d <= $lim}] state new delay_ps $d limit_ps $lim]
}

# usfx::seqchar::verdict --
#   Purpose: the verdict of one search point on its own waveforms: Q held until the edge
#            under test (held), then the predicate of its kind. Pure.
#   Arguments: p (a setup, hold or mpw point with its wave), nodes (dict en dat q: deck
#              nodes), dref (dict {d_ps v} -> reference delay), dlong (dict {s_ps v} ->
#              long-pulse delay), vdd_v, thresholds, degrade_pct, what.
#   Result: the predicate's dict (pass ...).
proc ::usfx::seqchar::verdict {p nodes dref dlong vdd_v thresholds degrade_pct what} {
    set wave [dict get $p wave]
    set t [dict get $wave time_ps]
    set vq [dict get $wave [dict get $nodes q]]
    set ven [dict get $wave [dict get $nodes en]]
    set v [dict get $p v]
    ::usfx::seqchar::held $t $vq $v [dict get $p stim held_until_ps] $vdd_v $what
    switch -- [dict get $p kind] {
        setup {
            return [::usfx::seqchar::judge_setup $t [dict get $wave [dict get $nodes dat]] $vq $v \
                [dict get $dref [list [dict get $p d_ps] $v]] $vdd_v $thresholds $degrade_pct $what]
        }
        hold {
            return [::usfx::seqchar::judge_hold $t $ven $vq $v $vdd_v $thresholds $degrade_pct $what]
        }
        mpw {
            return [::usfx::seqchar::judge_mpw $t $ven $vq $v \
                [dict get $dlong [list [dict get $p s_ps] $v]] $vdd_v $thresholds $degrade_pct $what]
        }
    }
    ::usfx::fail ARGS "seqchar: $what: point kind [dict get $p kind] has no verdict"
}

# ---------------------------------------------------------------------------
# Pure procs: searches
# ---------------------------------------------------------------------------

# usfx::seqchar::ranges --
#   Purpose: the bracket a search starts from (ps). Pure.
#   Arguments: kind (setup|hold|mpw), s_ps (enable transition), d_ps (data transition;
#              unused for mpw), full.
#   Result: list {lo hi}: setup and hold +-((F_en + F_d)/2 + margin_ps) with F the full
#           ramps (the enable's falling one; the data's larger one); mpw triangle ..
#           triangle + mpw_margin_ps.
proc ::usfx::seqchar::ranges {kind s_ps d_ps full} {
    variable margin_ps
    variable mpw_margin_ps
    if {$kind eq "mpw"} {
        set tri [::usfx::seqchar::triangle_ps $s_ps $full]
        return [list $tri [expr {$tri + $mpw_margin_ps}]]
    }
    set Fd [expr {max([::usfx::seqchar::ramp_ps $d_ps rise $full], [::usfx::seqchar::ramp_ps $d_ps fall $full])}]
    set h [expr {([::usfx::seqchar::ramp_ps $s_ps fall $full] + $Fd) / 2.0 + $margin_ps}]
    return [list [expr {-$h}] $h]
}

# usfx::seqchar::grid --
#   Purpose: n + 1 evenly spaced offsets from lo to hi (both included). Pure.
proc ::usfx::seqchar::grid {lo hi n} {
    set out {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend out [expr {$k == $n ? double($hi) : $lo + ($hi - $lo) * $k / double($n)}]
    }
    return $out
}

# usfx::seqchar::bracket --
#   Purpose: THE bracket check of a search's coarse round. Pure.
#   Arguments: what (the cell and search, for messages), name (the offset's name, e.g.
#              setup_ps), offsets (increasing), verdicts (1 pass / 0 fail, one per
#              offset), decks (one deck name per offset).
#   Result: list {lo hi}: the adjacent fail/pass pair. {USFX CHAR} naming what, the
#           offset and its deck when the low end passes, the high end fails, or the
#           verdicts change more than once.
proc ::usfx::seqchar::bracket {what name offsets verdicts decks} {
    set n [llength $offsets]
    if {$n < 2 || [llength $verdicts] != $n || [llength $decks] != $n} {
        ::usfx::fail ARGS "seqchar: $what: a bracket needs two offsets or more, one verdict and deck each"
    }
    if {[lindex $verdicts 0]} {
        ::usfx::fail CHAR "$what: the low end of the bracket, $name=[::usfx::fmt 3 [lindex $offsets 0]], passes; it must fail (deck [lindex $decks 0])"
    }
    if {![lindex $verdicts end]} {
        ::usfx::fail CHAR "$what: the high end of the bracket, $name=[::usfx::fmt 3 [lindex $offsets end]], fails; it must pass (deck [lindex $decks end])"
    }
    set k [lsearch -exact $verdicts 1]
    for {set j $k} {$j < $n} {incr j} {
        if {![lindex $verdicts $j]} {
            ::usfx::fail CHAR "$what: not monotonic: $name=[::usfx::fmt 3 [lindex $offsets $k]] passes but $name=[::usfx::fmt 3 [lindex $offsets $j]] fails (deck [lindex $decks $j])"
        }
    }
    return [list [lindex $offsets [expr {$k - 1}]] [lindex $offsets $k]]
}

# usfx::seqchar::coarse_result --
#   Purpose: a search after its coarse round: a pulse-width search whose triangle (its
#            low end) passes is closed at the triangle; every other search is bracketed
#            (bracket). Pure.
#   Arguments: s (search dict), g (its coarse points in increasing offset: list of
#              {offset_ps pass deck}), what (the cell and search, for messages).
#   Result: s with lo hi and how (triangle: also state closed and value; bisect).
proc ::usfx::seqchar::coarse_result {s g what} {
    variable offset_names
    if {[dict get $s kind] eq "mpw" && [lindex $g 0 1]} {
        set x [lindex $g 0 0]
        return [dict merge $s [dict create state closed how triangle value $x lo $x hi $x]]
    }
    lassign [::usfx::seqchar::bracket $what [dict get $offset_names [dict get $s kind]] \
        [lmap x $g {lindex $x 0}] [lmap x $g {lindex $x 1}] [lmap x $g {lindex $x 2}]] lo hi
    return [dict merge $s [dict create lo $lo hi $hi how bisect]]
}

# usfx::seqchar::narrow --
#   Purpose: one bisection step: the half of {lo hi} that still brackets, given the
#            verdict at its midpoint. Pure.
#   Result: list {lo hi}.
proc ::usfx::seqchar::narrow {lohi verdict} {
    lassign $lohi lo hi
    set mid [expr {($lo + $hi) / 2.0}]
    return [expr {$verdict ? [list $lo $mid] : [list $mid $hi]}]
}

# ---------------------------------------------------------------------------
# Pure procs: searches, points of a round, assembly
# ---------------------------------------------------------------------------

# usfx::seqchar::searches --
#   Purpose: every search of a latch, and the references they need. Pure.
#   Arguments: constraint_index_ps, mpw_index_ps (transitions, ps), full.
#   Result: list of search dicts: id, kind (setup|hold|mpw), v, s_ps, d_ps (setup, hold),
#           i, j (index positions), lo, hi (the starting range, ranges), state open.
proc ::usfx::seqchar::searches {constraint_index_ps mpw_index_ps full} {
    set out {}
    set id 0
    foreach kind {setup hold} {
        set i 0
        foreach s $constraint_index_ps {
            set j 0
            foreach d $constraint_index_ps {
                foreach v {1 0} {
                    lassign [::usfx::seqchar::ranges $kind $s $d $full] lo hi
                    lappend out [dict create id $id kind $kind v $v s_ps $s d_ps $d i $i j $j \
                        lo $lo hi $hi state open]
                    incr id
                }
                incr j
            }
            incr i
        }
    }
    set i 0
    foreach s $mpw_index_ps {
        foreach v {1 0} {
            lassign [::usfx::seqchar::ranges mpw $s {} $full] lo hi
            lappend out [dict create id $id kind mpw v $v s_ps $s i $i lo $lo hi $hi state open]
            incr id
        }
        incr i
    }
    return $out
}

# usfx::seqchar::search_name --
#   Purpose: a search (or point) in words: arc type, pins, edge and transitions. Pure.
#   Arguments: s (search or point dict: kind v s_ps [d_ps]), pins (dict enable data output).
proc ::usfx::seqchar::search_name {s pins} {
    variable arc_types
    set en [dict get $pins enable]
    set da [dict get $pins data]
    set q [dict get $pins output]
    set e [::usfx::seqchar::dir [dict get $s v]]
    switch -- [dict get $s kind] {
        setup - hold {
            return "[dict get $arc_types [dict get $s kind]] $da $e ${en}_ps=[dict get $s s_ps] ${da}_ps=[dict get $s d_ps]"
        }
        mpw {
            return "min_pulse_width $en high pulse ($q $e) ${en}_ps=[dict get $s s_ps]"
        }
        mpwref {
            return "min_pulse_width long reference pulse of $en ($q $e) ${en}_ps=[dict get $s s_ps]"
        }
        dref {
            return "setup_falling reference $da->$q ($da $e, latch open) ${da}_ps=[dict get $s d_ps]"
        }
        arc {
            return "rising_edge $en->$q ($q $e) ${en}_ps=[dict get $s s_ps] load_ff=[dict get $s load_ff]"
        }
    }
}

# usfx::seqchar::point_what --
#   Purpose: a search point in words: the search and its offset. Pure.
proc ::usfx::seqchar::point_what {s offset pins} {
    variable offset_names
    return "[::usfx::seqchar::search_name $s $pins] [dict get $offset_names [dict get $s kind]]=[::usfx::fmt 3 $offset]"
}

# usfx::seqchar::table --
#   Purpose: a table (rows of index_1, columns of index_2) from a dict {i j} -> value.
#            Pure. A missing cell is {USFX CHAR} naming what.
proc ::usfx::seqchar::table {vals n1 n2 what} {
    set rows {}
    for {set i 0} {$i < $n1} {incr i} {
        set row {}
        for {set j 0} {$j < $n2} {incr j} {
            if {![dict exists $vals [list $i $j]]} {
                ::usfx::fail CHAR "$what: no value at index_1 point $i, index_2 point $j"
            }
            lappend row [dict get $vals [list $i $j]]
        }
        lappend rows $row
    }
    return $rows
}

# usfx::seqchar::assemble --
#   Purpose: the result dict from the enable arc's measurements and the closed searches.
#            Pure.
#   Arguments: cell, pins (dict enable data output), index_1_ps, index_2_ff,
#              constraint_index_ps, mpw_index_ps, arcs (dict {v i j} -> judge_arc dict),
#              searches (closed: each with value), degrade_pct, stats (dict rounds
#              simulations).
#   Result: dict enable_arc setup hold mpw search (see latch).
proc ::usfx::seqchar::assemble {cell pins index_1_ps index_2_ff constraint_index_ps mpw_index_ps arcs searches degrade_pct stats} {
    set en [dict get $pins enable]
    set n1 [llength $index_1_ps]
    set n2 [llength $index_2_ff]
    set tabs [dict create]
    dict for {k m} $arcs {
        lassign $k v i j
        set e [::usfx::seqchar::dir $v]
        dict set tabs cell_$e [list $i $j] [dict get $m delay_ps]
        dict set tabs ${e}_transition [list $i $j] [dict get $m transition_ps]
    }
    set ea [dict create related_pin $en timing_sense non_unate timing_type rising_edge \
        index_1_ps $index_1_ps index_2_ff $index_2_ff]
    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        set vals [expr {[dict exists $tabs $tab] ? [dict get $tabs $tab] : {}}]
        dict set ea $tab [::usfx::seqchar::table $vals $n1 $n2 "cell $cell rising_edge $en $tab"]
    }
    set res [dict create]
    set nc [llength $constraint_index_ps]
    set widest 0.0
    set mpwv [dict create]
    set cv [dict create]
    foreach s $searches {
        if {[dict get $s state] ne "closed"} {
            ::usfx::fail CHAR "cell $cell [::usfx::seqchar::search_name $s $pins]: the search did not close"
        }
        if {[dict get $s how] eq "bisect"} {
            set widest [expr {max($widest, [dict get $s hi] - [dict get $s lo])}]
        }
        set tab [expr {[dict get $s v] ? "rise_constraint" : "fall_constraint"}]
        if {[dict get $s kind] eq "mpw"} {
            set i [dict get $s i]
            if {![dict exists $mpwv $i] || [dict get $s value] > [dict get $mpwv $i]} {
                dict set mpwv $i [dict get $s value]
            }
        } else {
            dict set cv [dict get $s kind] $tab [list [dict get $s i] [dict get $s j]] [dict get $s value]
        }
    }
    foreach kind {setup hold} type {setup_falling hold_falling} {
        set d [dict create related_pin $en timing_type $type index_1_ps $constraint_index_ps \
            index_2_ps $constraint_index_ps]
        foreach tab {rise_constraint fall_constraint} {
            set vals [expr {[dict exists $cv $kind $tab] ? [dict get $cv $kind $tab] : {}}]
            dict set d $tab [::usfx::seqchar::table $vals $nc $nc "cell $cell $type [dict get $pins data] $tab"]
        }
        dict set d violation_delay_degrade_pct $degrade_pct
        dict set res $kind $d
    }
    set flat {}
    for {set i 0} {$i < [llength $mpw_index_ps]} {incr i} {
        if {![dict exists $mpwv $i]} {
            ::usfx::fail CHAR "cell $cell min_pulse_width $en: no value at index_1 point $i"
        }
        lappend flat [dict get $mpwv $i]
    }
    dict set res mpw [dict create related_pin $en timing_type min_pulse_width \
        index_1_ps $mpw_index_ps rise_constraint $flat violation_delay_degrade_pct $degrade_pct]
    return [dict create enable_arc $ea setup [dict get $res setup] hold [dict get $res hold] \
        mpw [dict get $res mpw] \
        search [dict merge $stats [dict create resolution_ps $widest]]]
}

# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

# usfx::seqchar::latch --
#   Purpose: characterise the sequential arcs of a latch transparent while -enable is
#            high (see the header for every definition): plan (Plan, Round0), simulate
#            (Simulate: usfx::ngspice::run_points per round), measure (References,
#            Verdicts), the bisection rounds, assemble (usfx::seqchar::assemble).
#   Arguments (every key required): -kit KIT (usfx::kit::locate), -netlist PATH (SPICE
#              file with the subckt: the kit's plain netlist or an extracted one), -cell
#              CELL (short name), -subckt NAME, -ports LIST (subckt port order), -enable
#              PIN, -data PIN, -output PIN, -dir RUNDIR, -workers N, -vdd_v V, -temp_c C,
#              -thresholds DICT (usfx::kit::thresholds), -corner NAME (models section),
#              -index_1_ps LIST (enable transitions of the enable arc), -index_2_ff LIST
#              (its Q loads), -constraint_index_ps LIST (enable and data transitions of
#              setup and hold), -mpw_index_ps LIST (enable transitions of
#              min_pulse_width), -constraint_load_ff F (Q's load in the constraint, pulse
#              and reference runs), -degrade_pct P (violation_delay_degrade_pct),
#              -rounds N (bisection rounds after the coarse round: a count).
#   Result: dict (ps; tables are lists of rows, row i = index_1 point i)
#             enable_arc {related_pin ENABLE timing_sense non_unate timing_type
#                         rising_edge index_1_ps index_2_ff cell_rise cell_fall
#                         rise_transition fall_transition}
#             setup {related_pin ENABLE timing_type setup_falling index_1_ps (enable)
#                    index_2_ps (data) rise_constraint (D rising) fall_constraint (D
#                    falling) violation_delay_degrade_pct}
#             hold  {the same keys, timing_type hold_falling}
#             mpw   {related_pin ENABLE timing_type min_pulse_width index_1_ps
#                    rise_constraint (flat list: the minimum high pulse)
#                    violation_delay_degrade_pct}
#             search {rounds (usfx::ngspice::run_points calls) simulations (points)
#                     resolution_ps (the widest final bracket of a bisected search)}
#           Errors name the cell, the arc, the point and the deck.
proc ::usfx::seqchar::latch {args} {
    set o [::usfx::keys seqchar::latch $args {
        kit required netlist required cell required subckt required ports required
        enable required data required output required dir required workers required
        vdd_v required temp_c required thresholds required corner required
        index_1_ps required index_2_ff required constraint_index_ps required
        mpw_index_ps required constraint_load_ff required degrade_pct required
        rounds required}]
    set ctx [::usfx::seqchar::Plan $o]
    # Round 0: the enable arc, the references and the coarse grid of every search.
    set sims [::usfx::seqchar::Simulate $ctx 0 [::usfx::seqchar::Round0 $ctx]]
    set nsim [llength $sims]
    set nrounds 1
    set refs [::usfx::seqchar::References $ctx $sims]
    dict set ctx refs $refs
    set coarse [dict create]
    foreach v [::usfx::seqchar::Verdicts $ctx $sims] {
        dict lappend coarse [dict get $v search] [list [dict get $v offset_ps] [dict get $v pass] [dict get $v deck]]
    }
    set pins [dict get $ctx pins]
    set S [lmap s [dict get $ctx searches] {
        ::usfx::seqchar::coarse_result $s [dict get $coarse [dict get $s id]] \
            "cell [dict get $o cell] [::usfx::seqchar::search_name $s $pins]"
    }]
    # Bisection rounds: the midpoint of every open search.
    for {set k 1} {$k <= [dict get $o rounds]} {incr k} {
        set pts {}
        foreach s $S {
            if {[dict get $s state] ne "open"} continue
            set x [expr {([dict get $s lo] + [dict get $s hi]) / 2.0}]
            set p [dict merge $s [dict create offset_ps $x load_ff [dict get $ctx cload] search [dict get $s id]]]
            lappend pts [::usfx::seqchar::point [llength $pts] [dict get $s kind] $p [dict get $ctx full] \
                [dict get $ctx vdd_v] [::usfx::seqchar::point_what $s $x $pins]]
        }
        if {![llength $pts]} break
        set sims [::usfx::seqchar::Simulate $ctx $k $pts]
        incr nsim [llength $sims]
        incr nrounds
        set verdict [dict create]
        foreach v [::usfx::seqchar::Verdicts $ctx $sims] { dict set verdict [dict get $v search] [dict get $v pass] }
        set S [lmap s $S {
            if {[dict exists $verdict [dict get $s id]]} {
                lassign [::usfx::seqchar::narrow [list [dict get $s lo] [dict get $s hi]] \
                    [dict get $verdict [dict get $s id]]] lo hi
                dict set s lo $lo
                dict set s hi $hi
            }
            set s
        }]
    }
    set S [lmap s $S {
        if {[dict get $s state] eq "open"} {
            dict set s value [dict get $s hi]
            dict set s state closed
        }
        set s
    }]
    dict with o {}
    return [::usfx::seqchar::assemble $cell $pins $index_1_ps $index_2_ff $constraint_index_ps \
        $mpw_index_ps [dict get $refs arcs] $S [dict get $ctx pct] [dict create rounds $nrounds simulations $nsim]]
}

# usfx::seqchar::Plan (internal) --
#   Purpose: latch's plan: its arguments checked, the deck's values, nodes and searches.
#   Arguments: o (latch's parsed keys).
#   Result: dict (the plan) cell pins (enable data output) values (the deck's
#           placeholders) full (0-100% ramp per ps of slew) nodes (en dat q: probe nodes)
#           probes cload (constraint load, fF) pct (degrade %) vdd_v thresholds dir
#           workers searches (usfx::seqchar::searches) index_1_ps index_2_ff
#           constraint_index_ps mpw_index_ps. {USFX ARGS} as latch.
proc ::usfx::seqchar::Plan {o} {
    dict with o {}
    if {![file exists $netlist]} {
        ::usfx::fail ARGS "seqchar: cell $cell: no netlist $netlist"
    }
    ::usfx::number "seqchar: cell $cell: vdd_v" $vdd_v {0 {}}
    if {$vdd_v <= 0} { ::usfx::fail ARGS "seqchar: cell $cell: vdd_v $vdd_v is not positive" }
    ::usfx::number "seqchar: cell $cell: temp_c" $temp_c
    foreach key {index_1_ps index_2_ff constraint_index_ps mpw_index_ps} {
        if {![llength [set $key]]} { ::usfx::fail ARGS "seqchar: cell $cell: -$key is empty" }
        foreach x [set $key] {
            ::usfx::number "seqchar: cell $cell: -$key value" $x {0 {}}
            if {$x <= 0} { ::usfx::fail ARGS "seqchar: cell $cell: -$key value $x is not positive" }
        }
    }
    set cload [::usfx::number "seqchar: cell $cell: -constraint_load_ff" $constraint_load_ff {0 {}}]
    set pct [::usfx::number "seqchar: cell $cell: -degrade_pct" $degrade_pct {0 {}}]
    if {$pct <= 0} { ::usfx::fail ARGS "seqchar: cell $cell: -degrade_pct $degrade_pct is not positive" }
    if {![string is integer -strict $rounds] || $rounds < 0} {
        ::usfx::fail ARGS "seqchar: cell $cell: -rounds \"$rounds\" is not a count"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        ::usfx::fail ARGS "seqchar: cell $cell: -workers \"$workers\" is not a positive count"
    }
    set r [::usfx::charlib::roles $cell $ports [list $output]]
    if {[lsort [dict get $r inputs]] ne [lsort [list $enable $data]] || $enable eq $data} {
        ::usfx::fail ARGS "seqchar: cell $cell: the signal inputs ([join [dict get $r inputs] { }]) are not -enable $enable and -data $data"
    }
    lassign [::usfx::seqchar::deck_values [dict create models_file [dict get $kit models_file] \
        corner $corner netlist [file normalize $netlist] subckt $subckt cell $cell ports $ports \
        outputs [list $output] vdd_v $vdd_v temp_c $temp_c thresholds $thresholds] $enable $data] values full
    set nodes [dict create en [::usfx::charlib::node $enable] dat [::usfx::charlib::node $data] \
        q [::usfx::charlib::node $output]]
    return [dict create cell $cell pins [dict create enable $enable data $data output $output] \
        values $values full $full nodes $nodes probes [dict values $nodes] cload $cload pct $pct \
        vdd_v $vdd_v thresholds $thresholds dir $dir workers $workers \
        searches [::usfx::seqchar::searches $constraint_index_ps $mpw_index_ps $full] \
        index_1_ps $index_1_ps index_2_ff $index_2_ff constraint_index_ps $constraint_index_ps \
        mpw_index_ps $mpw_index_ps]
}

# usfx::seqchar::Round0 (internal) --
#   Purpose: round 0's points: the enable arc's, the references' (D->Q through the open
#            latch, the long enable pulse) and the coarse grid of every search. Pure.
#   Arguments: ctx (Plan's dict).
#   Result: the plan's points, usfx::seqchar::point dicts numbered from 0.
proc ::usfx::seqchar::Round0 {ctx} {
    variable coarse_intervals
    variable mpw_long_ps
    dict with ctx {}
    set pts {}
    set i 0
    foreach s $index_1_ps {
        set j 0
        foreach c $index_2_ff {
            foreach v {1 0} {
                set p [dict create v $v s_ps $s load_ff $c i $i j $j]
                lappend pts [::usfx::seqchar::point [llength $pts] arc $p $full $vdd_v \
                    [::usfx::seqchar::search_name [dict merge $p {kind arc}] $pins]]
            }
            incr j
        }
        incr i
    }
    foreach d [lsort -unique $constraint_index_ps] {
        foreach v {1 0} {
            set p [dict create v $v d_ps $d load_ff $cload]
            lappend pts [::usfx::seqchar::point [llength $pts] dref $p $full $vdd_v \
                [::usfx::seqchar::search_name [dict merge $p {kind dref}] $pins]]
        }
    }
    foreach s [lsort -unique $mpw_index_ps] {
        foreach v {1 0} {
            set w [expr {[::usfx::seqchar::triangle_ps $s $full] + $mpw_long_ps}]
            set p [dict create v $v s_ps $s offset_ps $w load_ff $cload]
            lappend pts [::usfx::seqchar::point [llength $pts] mpwref $p $full $vdd_v \
                "[::usfx::seqchar::search_name [dict merge $p {kind mpwref}] $pins] width_ps=[::usfx::fmt 3 $w]"]
        }
    }
    foreach s $searches {
        foreach x [::usfx::seqchar::grid [dict get $s lo] [dict get $s hi] $coarse_intervals] {
            set p [dict merge $s [dict create offset_ps $x load_ff $cload search [dict get $s id]]]
            lappend pts [::usfx::seqchar::point [llength $pts] [dict get $s kind] $p $full $vdd_v \
                "[::usfx::seqchar::point_what $s $x $pins]"]
        }
    }
    return $pts
}

# usfx::seqchar::Simulate (internal) --
#   Purpose: one round of points on the latch's deck (usfx::ngspice::run_points, in the
#            round's folder DIR/rK; decks named "latch.sp.tpl rK/wN/deck.cir").
#   Arguments: ctx (Plan's dict), k (the round), pts (the round's points).
#   Result: the simulated points (run_points' keys added: meas wave deck folder). Errors
#           as run_points: "cell CELL WHAT round K: ...".
proc ::usfx::seqchar::Simulate {ctx k pts} {
    return [::usfx::ngspice::run_points -cell [dict get $ctx cell] -dir [dict get $ctx dir] -sub r$k \
        -label "round $k" -name latch.sp.tpl -values [dict get $ctx values] \
        -points [lmap p $pts {dict set p arc [dict get $p kind]}] -params [::usfx::seqchar::params] \
        -probes [dict get $ctx probes] -workers [dict get $ctx workers]]
}

# usfx::seqchar::References (internal) --
#   Purpose: measure round 0's enable arc and reference points (judge_arc, judge_dref,
#            held and judge_mpwref); the enable arc's output edge must be resolved by its
#            time step (usfx::charlib::resolved).
#   Arguments: ctx (Plan's dict), sims (simulated points; the search points are skipped).
#   Result: dict (the measured references) arcs ({v i j} -> judge_arc's dict) dref ({d_ps
#           v} -> D->Q delay, ps) dlong ({s_ps v} -> the long pulse's delay, ps). A failed
#           measurement is {USFX CHAR} naming the point and deck (usfx::charlib::measured),
#           as is a coarse step; any other error is raised as it was.
proc ::usfx::seqchar::References {ctx sims} {
    dict with ctx {}
    set out [dict create arcs {} dref {} dlong {}]
    foreach p $sims {
        if {[dict get $p kind] ni {arc dref mpwref}} continue
        set what "cell $cell [dict get $p what]"
        set data [dict create cell $cell arc [dict get $p kind] point [dict get $p what] deck [dict get $p deck]]
        set wave [dict get $p wave]
        set t [dict get $wave time_ps]
        set v [dict get $p v]
        set q [dict get $wave [dict get $nodes q]]
        ::usfx::charlib::measured $data {
            switch -- [dict get $p kind] {
                arc {
                    set m [::usfx::seqchar::judge_arc $wave [dict get $nodes en] [dict get $nodes q] $v \
                               [dict get $p stim held_until_ps] $vdd_v $thresholds $what]
                    dict set out arcs [list $v [dict get $p i] [dict get $p j]] $m
                }
                dref {
                    dict set out dref [list [dict get $p d_ps] $v] \
                        [::usfx::seqchar::judge_dref $t [dict get $wave [dict get $nodes dat]] $q $v $vdd_v $thresholds $what]
                }
                mpwref {
                    ::usfx::seqchar::held $t $q $v [dict get $p stim held_until_ps] $vdd_v $what
                    dict set out dlong [list [dict get $p s_ps] $v] \
                        [::usfx::seqchar::judge_mpwref $t [dict get $wave [dict get $nodes en]] $q \
                             $v [dict get $p stim settled_by_ps] $vdd_v $thresholds $what]
                }
            }
        }
        if {[dict get $p kind] eq "arc" && ![::usfx::charlib::resolved [dict get $p tstep_ps] [dict get $m transition_ps]]} {
            ::usfx::fail CHAR "$what: Q's transition [::usfx::fmt 2 [dict get $m transition_ps]] ps is resolved by fewer than [::usfx::charlib::min_steps] steps of [dict get $p tstep_ps] ps (deck [dict get $p deck])" $data
        }
    }
    return $out
}

# usfx::seqchar::Verdicts (internal) --
#   Purpose: the verdict of every simulated search point (usfx::seqchar::verdict, against
#            the references in ctx refs).
#   Arguments: ctx (Plan's dict with refs: References' dict), sims (simulated points; the
#              enable arc's and the references' are skipped).
#   Result: list (the measured search points) of dicts search offset_ps pass deck. A
#           failed measurement is {USFX CHAR} naming the point and deck
#           (usfx::charlib::measured); any other error is raised as it was.
proc ::usfx::seqchar::Verdicts {ctx sims} {
    dict with ctx {}
    set out {}
    foreach p $sims {
        if {[dict get $p kind] ni {setup hold mpw}} continue
        set what "cell $cell [dict get $p what]"
        set data [dict create cell $cell arc [dict get $p kind] point [dict get $p what] deck [dict get $p deck]]
        set m [::usfx::charlib::measured $data {
            ::usfx::seqchar::verdict $p $nodes [dict get $refs dref] [dict get $refs dlong] $vdd_v $thresholds $pct $what
        }]
        lappend out [dict create search [dict get $p search] offset_ps [dict get $p offset_ps] \
            pass [dict get $m pass] deck [dict get $p deck]]
    }
    return $out
}

package provide usfx::seqchar 0.1
