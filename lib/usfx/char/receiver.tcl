# receiver.tcl -- the receiver latch (sky130_fd_sc_hd__lpflow_inputisolatch_1, transparent:
# SLEEP_B tied to VDD, Q follows D) as a noise receiver, from ngspice runs of
# decks/receiver.sp.tpl: its switching threshold from its own DC transfer D -> Q, and its
# noise immunity curve (the smallest glitch height on D that flips Q, per glitch width).
#
# Definitions (the one place they are written; each rule is applied in the proc named in
# brackets):
#   - DC point [steady_pwl, dc_level]: D held at a constant level d_v for a short
#     transient (dc_tstop_ps) whose sources are constant. Its first sample (t = 0) is the
#     operating point ngspice computes before the transient, and Q is read there; Q at the
#     last sample must agree with it within agree_v (1 mV), otherwise the point is an
#     error {USFX MEAS} naming the point and the deck, never a value.
#   - Switching threshold [grid, interior, bracket, crossing]: the D level at which Q
#     crosses VDD/2. Round 0 runs threshold_points + 1 evenly spaced levels over 0..VDD;
#     over every grid Q must cross VDD/2 exactly once (a level is "high" when Q > VDD/2),
#     otherwise {USFX MEAS} naming the grid and the decks. Each of threshold_rounds further
#     rounds runs the threshold_points - 1 interior levels of the bracketing interval and
#     takes the adjacent pair that brackets. The threshold is the linear interpolation of
#     Q = VDD/2 inside the final bracket. Every DC point run is kept: the transfer.
#   - Glitch [usfx::measure::full_ramp_ps, pulse]: D quiet at its rail (level 0: 0 V; level 1: VDD) leaves it
#     at start_ps toward the other rail by the height h (V), on a linear edge whose full
#     0-100% length is F = immunity_slew_ps * 100 / (slew_upper_pct_rise -
#     slew_lower_pct_rise) (the kit Liberty header's slew thresholds: immunity_slew_ps is
#     the edge's 20-80% time), holds a flat top, and returns to the rail on a second edge
#     of the same length. The width w is measured between the two edges' 50% points (half
#     the height), so the flat top lasts w - F; w < F is {USFX ARGS}.
#   - Flip [judge]: Q starts at its quiet rail (within usfx::charlib::rail_tol of VDD at
#     every sample before the glitch begins) and ends back within rail_tol of VDD of it
#     (the latch is transparent: Q follows D back); otherwise {USFX MEAS} naming the point
#     and the deck. The glitch flips Q when Q is past VDD/2 toward the other rail at any
#     sample at or after the glitch begins.
#   - Immunity search [searches, narrow]: per level and width, round 0 runs the full-height
#     glitch h = VDD. When it does not flip, that width has no finite point (flips 0).
#     Otherwise the bracket [lo, hi] = [0, VDD] (lo does not flip, hi flips) is bisected
#     for immunity_rounds rounds: each runs the midpoint of every open search, all in one
#     usfx::ngspice::run_points call, and keeps the half that still brackets. The height is the
#     final hi (the smallest flipping height found); lo_v and hi_v are the final bracket.
#   - Time: every run steps at the job's model_tstep_ps; a glitch run lasts settle_ps after
#     its last edge (the end-of-run rule above checks it settled), rounded up to a whole
#     step. Q carries no load (the receiver's own output node).
#
# Rounds: round k runs threshold round k (while k <= threshold_rounds) and immunity round
# k (while a search is open) in the same usfx::ngspice::run_points call; the deck and its models
# load once per worker per round.
#
# Layers: pure procs (ramp length, PWL breakpoints, deck values, points, judges, grids,
# brackets, searches, the Liberty tables) and one runner, characterise, that calls
# usfx::ngspice::run_points once per round.
#
# Units: ps, V, degC. Errors: {USFX ARGS} for bad arguments, {USFX MEAS} for a point or a
# grid the definitions above do not explain (naming the cell, the point and the deck);
# ngspice errors ({USFX SPICE}) are passed on with the cell, the round and the point in
# front.

package require usfx::util
package require usfx::deck
package require usfx::ngspice
package require usfx::measure
package require usfx::charlib
package require usfx::study

namespace eval ::usfx::receiver {
    namespace export characterise pulse judge
    variable deck_name receiver.sp.tpl
    # The glitch begins here (ps); the operating point holds before it.
    variable start_ps 100.0
    # A glitch run goes on this long after its last edge (ps).
    variable settle_ps 1000.0
    # A DC point's constant transient (ps).
    variable dc_tstop_ps 100.0
    # Q at a DC point's last sample agrees with its operating point within this (V).
    variable agree_v 0.001
    # Two breakpoint times closer than this (ps) are one time (a glitch with no flat top).
    variable join_ps 1e-6
    # Breakpoints of the deck's D source after its start value.
    variable nbreak 4
}

# ---------------------------------------------------------------------------
# Pure procs: ramp, breakpoints, deck values, points
# ---------------------------------------------------------------------------

# usfx::receiver::rail --
#   Purpose: the quiet rail of a level (V): 0 for level 0, VDD for level 1. Pure.
#   Arguments: level (0|1), vdd_v.
#   Result: volts. {USFX ARGS} for a level that is not 0 or 1.
proc ::usfx::receiver::rail {level vdd_v} {
    if {$level ni {0 1}} { ::usfx::fail ARGS "receiver: level \"$level\" is not 0 or 1" }
    return [expr {$level ? double($vdd_v) : 0.0}]
}

# usfx::receiver::pulse --
#   Purpose: THE glitch on D as PWL breakpoints (see Glitch in the header). Pure.
#   Arguments: level (0|1: D quiet at 0 V or at VDD), h (height, V, 0..VDD: deviation
#              from the quiet rail toward the other), w (width, ps, between the two
#              edges' 50% points), F (full 0-100% length of each edge, ps), start_ps (the
#              first edge begins), vdd_v.
#   Result: list of 5 {t_ps v} pairs, times strictly increasing, the first at t = 0:
#           {0 q} {start q} {start+F p} {start+w p} {start+w+F q} (q the quiet rail, p
#           = q +- h). With no flat top (w = F, within join_ps) the two edges meet: the
#           third breakpoint is the first edge's middle, {start+F/2 (q+p)/2}, and the
#           fourth the peak, {start+F p} (the same waveform). {USFX ARGS} for w < F, F
#           not positive, h outside 0..VDD, start_ps not positive.
proc ::usfx::receiver::pulse {level h w F start_ps vdd_v} {
    variable join_ps
    set q [::usfx::receiver::rail $level $vdd_v]
    set h [::usfx::number "receiver: glitch height (V)" $h [list 0 $vdd_v]]
    set w [::usfx::number "receiver: glitch width (ps)" $w]
    set F [::usfx::number "receiver: glitch edge (ps)" $F]
    set t0 [::usfx::number "receiver: glitch start (ps)" $start_ps]
    if {$F <= 0} { ::usfx::fail ARGS "receiver: glitch edge [::usfx::fmt 3 $F] ps is not positive" }
    if {$t0 <= 0} { ::usfx::fail ARGS "receiver: glitch start [::usfx::fmt 3 $t0] ps is not positive" }
    if {$w < $F - $join_ps} {
        ::usfx::fail ARGS "receiver: glitch width [::usfx::fmt 3 $w] ps is below its full edge [::usfx::fmt 3 $F] ps"
    }
    set p [expr {$level ? $q - $h : $q + $h}]
    if {$w <= $F + $join_ps} {
        return [list [list 0.0 $q] [list $t0 $q] [list [expr {$t0 + $F / 2.0}] [expr {($q + $p) / 2.0}]] \
            [list [expr {$t0 + $F}] $p] [list [expr {$t0 + 2.0 * $F}] $q]]
    }
    return [list [list 0.0 $q] [list $t0 $q] [list [expr {$t0 + $F}] $p] [list [expr {$t0 + $w}] $p] \
        [list [expr {$t0 + $w + $F}] $q]]
}

# usfx::receiver::steady_pwl --
#   Purpose: the D source of a DC point: the same breakpoints, all at one level, past the
#            end of the run. Pure.
#   Arguments: d_v (V), tstop_ps.
#   Result: list of 5 {t_ps v} pairs, the first at t = 0.
proc ::usfx::receiver::steady_pwl {d_v tstop_ps} {
    variable nbreak
    set out [list [list 0.0 [expr {double($d_v)}]]]
    for {set k 1} {$k <= $nbreak} {incr k} {
        lappend out [list [expr {$tstop_ps + 1000.0 * $k}] [expr {double($d_v)}]]
    }
    return $out
}

# usfx::receiver::pwl_values --
#   Purpose: the deck parameters of the D source from its breakpoints. Pure.
#   Arguments: pairs (list of nbreak + 1 {t_ps v}, the first at t = 0), what.
#   Result: dict d_v0, d_tJ, d_vJ (J = 1..nbreak). {USFX ARGS} naming what for a wrong
#           count, a first time that is not 0 or times that do not increase.
proc ::usfx::receiver::pwl_values {pairs what} {
    variable nbreak
    if {[llength $pairs] != $nbreak + 1} {
        ::usfx::fail ARGS "receiver: $what: [llength $pairs] breakpoints, the deck's D source has [expr {$nbreak + 1}]"
    }
    if {[lindex $pairs 0 0] != 0} {
        ::usfx::fail ARGS "receiver: $what: the first breakpoint is at [lindex $pairs 0 0] ps, not 0"
    }
    set out [dict create d_v0 [lindex $pairs 0 1]]
    set prev 0.0
    for {set j 1} {$j <= $nbreak} {incr j} {
        lassign [lindex $pairs $j] t v
        if {$t <= $prev} {
            ::usfx::fail ARGS "receiver: $what: breakpoint time $t ps does not increase"
        }
        dict set out d_t$j $t
        dict set out d_v$j $v
        set prev $t
    }
    return $out
}

# usfx::receiver::params --
#   Purpose: every parameter a block of the receiver deck sets. Pure.
#   Arguments: none.
#   Result: list of names: pt, d_v0 and d_tJ d_vJ for J = 1..nbreak.
proc ::usfx::receiver::params {} {
    variable nbreak
    set p {pt d_v0}
    for {set j 1} {$j <= $nbreak} {incr j} { lappend p d_t$j d_v$j }
    return $p
}

# usfx::receiver::nodes --
#   Purpose: the deck nodes of D and Q (usfx::charlib::node's names). Pure.
#   Arguments: none.
#   Result: dict d NODE q NODE.
proc ::usfx::receiver::nodes {} {
    return [dict create d [::usfx::charlib::node D] q [::usfx::charlib::node Q]]
}

# usfx::receiver::deck_values --
#   Purpose: the placeholder values of decks/receiver.sp.tpl (all but CONTROL). Pure.
#   Arguments: models_file, corner (models section), cell (short name), entry (dict
#              netlist subckt ports), vdd_v, temp_c.
#   Result: dict placeholder -> text. The instance line is usfx::study::instance's (the
#           receiver's roles: input D, output Q, SLEEP_B tied to VDD).
proc ::usfx::receiver::deck_values {models_file corner cell entry vdd_v temp_c} {
    variable nbreak
    set n [::usfx::receiver::nodes]
    set words {pt=0 d_v0=0}
    set pwl [list 0 "{d_v0}"]
    for {set j 1} {$j <= $nbreak} {incr j} {
        lappend words d_t$j=[expr {100 * $j}] d_v$j=0
        lappend pwl "{d_t$j*1e-12}" "{d_v$j}"
    }
    return [dict create \
        TITLE "$cell transparent (SLEEP_B at VDD), D driven, Q unloaded" \
        MODELS_FILE $models_file \
        CORNER $corner \
        NETLIST [dict get $entry netlist] \
        TEMP_C $temp_c \
        VDD_V $vdd_v \
        PARAMS ".param [join $words { }]" \
        SOURCE "Vd [dict get $n d] 0 PWL([join $pwl { }])" \
        INSTANCE [::usfx::study::instance Xrcv $cell [dict get $entry subckt] [dict get $entry ports] \
            [dict get $n d] [dict get $n q]]]
}

# usfx::receiver::stop_ps --
#   Purpose: the end of a run: end_ps rounded up to a whole number of steps. Pure.
#   Arguments: end_ps, tstep_ps.
#   Result: ps.
proc ::usfx::receiver::stop_ps {end_ps tstep_ps} {
    return [expr {ceil($end_ps / double($tstep_ps) - 1e-9) * $tstep_ps}]
}

# usfx::receiver::dc_point --
#   Purpose: one DC point. Pure.
#   Arguments: pt (number), d_v (V), tstep_ps, what (the point in words).
#   Result: dict pt kind (dc) d_v what values tstop_ps tstep_ps.
proc ::usfx::receiver::dc_point {pt d_v tstep_ps what} {
    variable dc_tstop_ps
    set stop [::usfx::receiver::stop_ps $dc_tstop_ps $tstep_ps]
    set values [dict merge [dict create pt $pt] \
        [::usfx::receiver::pwl_values [::usfx::receiver::steady_pwl $d_v $stop] $what]]
    return [dict create pt $pt kind dc d_v $d_v what $what values $values tstop_ps $stop tstep_ps $tstep_ps]
}

# usfx::receiver::glitch_point --
#   Purpose: one glitch point. Pure.
#   Arguments: pt, search (dict id level width_ps), h (V), F (ps), vdd_v, tstep_ps, what.
#   Result: dict pt kind (glitch) search level width_ps h_v what values tstop_ps tstep_ps
#           start_ps. The run ends settle_ps after the last edge, on a whole step.
proc ::usfx::receiver::glitch_point {pt search h F vdd_v tstep_ps what} {
    variable start_ps
    variable settle_ps
    set pairs [::usfx::receiver::pulse [dict get $search level] $h [dict get $search width_ps] $F $start_ps $vdd_v]
    set stop [::usfx::receiver::stop_ps [expr {[lindex $pairs end 0] + $settle_ps}] $tstep_ps]
    set values [dict merge [dict create pt $pt] [::usfx::receiver::pwl_values $pairs $what]]
    return [dict create pt $pt kind glitch search [dict get $search id] level [dict get $search level] \
        width_ps [dict get $search width_ps] h_v $h what $what values $values \
        tstop_ps $stop tstep_ps $tstep_ps start_ps $start_ps]
}

# ---------------------------------------------------------------------------
# Pure procs: judges (t in ps, volts)
# ---------------------------------------------------------------------------

# usfx::receiver::Wave (internal) --
#   Purpose: check a waveform: t and q lists of the same length, two samples or more,
#            finite numbers, t strictly increasing. Pure.
#   Arguments: t (ps), q (V), what (names the point and the deck).
#   Result: "" ; {USFX MEAS} naming what otherwise.
proc ::usfx::receiver::Wave {t q what} {
    if {[catch {llength $t} nt] || [catch {llength $q} nq]} {
        ::usfx::fail MEAS "$what: the waveform is not a list"
    }
    if {$nt < 2 || $nt != $nq} {
        ::usfx::fail MEAS "$what: the waveform has $nt times and $nq values of Q (two or more, as many each)"
    }
    set prev {}
    foreach ti $t qi $q {
        if {![::usfx::finite $ti] || ![::usfx::finite $qi]} {
            ::usfx::fail MEAS "$what: the waveform holds \"$ti\" ps, \"$qi\" V: not numbers"
        }
        if {$prev ne "" && $ti <= $prev} {
            ::usfx::fail MEAS "$what: the waveform's time does not increase at $ti ps"
        }
        set prev $ti
    }
    return ""
}

# usfx::receiver::dc_level --
#   Purpose: Q of a DC point: its value at the operating point (the first sample), which
#            the last sample must agree with within agree_v. Pure.
#   Arguments: t (ps), q (V), what (names the point and the deck).
#   Result: Q (V). {USFX MEAS} naming what for a bad waveform or disagreement.
proc ::usfx::receiver::dc_level {t q what} {
    variable agree_v
    ::usfx::receiver::Wave $t $q $what
    set a [lindex $q 0]
    set b [lindex $q end]
    if {abs($b - $a) > $agree_v} {
        ::usfx::fail MEAS "$what: Q is [::usfx::fmt 6 $a] V at the operating point and [::usfx::fmt 6 $b] V at [lindex $t end] ps: the constant transient left it by more than [::usfx::fmt 4 $agree_v] V"
    }
    return [expr {double($a)}]
}

# usfx::receiver::judge --
#   Purpose: THE flip rule of a glitch run (see Flip in the header). Pure.
#   Arguments: level (0|1, D's quiet rail), t (ps), q (V), start_ps (the glitch begins),
#              vdd_v, what (names the point and the deck).
#   Result: 1 when Q is past VDD/2 toward the other rail at any sample at or after
#           start_ps, else 0. {USFX MEAS} naming what for a missing or garbled waveform,
#           one that does not reach start_ps, a Q that does not start at its quiet rail
#           (any sample before start_ps, the first always) or does not end back within
#           rail_tol of VDD of it.
proc ::usfx::receiver::judge {level t q start_ps vdd_v what} {
    set rail [::usfx::receiver::rail $level $vdd_v]
    ::usfx::receiver::Wave $t $q $what
    if {[lindex $t end] < $start_ps} {
        ::usfx::fail MEAS "$what: the waveform ends at [lindex $t end] ps, before the glitch begins at $start_ps ps"
    }
    set tol [::usfx::charlib::rail_tol_v $vdd_v]
    set half [expr {$vdd_v / 2.0}]
    set flip 0
    set k 0
    foreach ti $t qi $q {
        if {$k == 0 || $ti < $start_ps} {
            if {abs($qi - $rail) > $tol} {
                ::usfx::fail MEAS "$what: Q is [::usfx::fmt 3 $qi] V at [::usfx::fmt 1 $ti] ps, before the glitch: not at its quiet rail [::usfx::fmt 3 $rail] V (within [::usfx::fmt 3 $tol] V)"
            }
        } elseif {$level ? $qi < $half : $qi > $half} {
            set flip 1
        }
        incr k
    }
    set last [lindex $q end]
    if {abs($last - $rail) > $tol} {
        ::usfx::fail MEAS "$what: Q ends at [::usfx::fmt 3 $last] V, not back at its quiet rail [::usfx::fmt 3 $rail] V (within [::usfx::fmt 3 $tol] V)"
    }
    return $flip
}

# ---------------------------------------------------------------------------
# Pure procs: the threshold's grids and brackets, the immunity searches
# ---------------------------------------------------------------------------

# usfx::receiver::grid --
#   Purpose: n + 1 evenly spaced values over lo..hi, both ends exact. Pure.
#   Arguments: lo, hi (V), n (intervals, a count of 1 or more).
#   Result: list of n + 1 values, increasing.
proc ::usfx::receiver::grid {lo hi n} {
    set out {}
    for {set k 0} {$k <= $n} {incr k} {
        lappend out [expr {$k == 0 ? double($lo) : ($k == $n ? double($hi) : $lo + ($hi - $lo) * $k / double($n))}]
    }
    return $out
}

# usfx::receiver::interior --
#   Purpose: the n - 1 interior values of grid lo hi n. Pure.
#   Arguments: lo, hi (V), n (intervals).
#   Result: list of n - 1 values, increasing, lo and hi left out.
proc ::usfx::receiver::interior {lo hi n} {
    return [lrange [::usfx::receiver::grid $lo $hi $n] 1 end-1]
}

# usfx::receiver::bracket --
#   Purpose: THE threshold bracket of a grid of DC points. Pure.
#   Arguments: pairs (list of {d_v q_v}, d_v increasing), vdd_v, what (names the grid),
#              decks (one deck name per pair, for messages).
#   Result: list {{d_lo q_lo} {d_hi q_hi}}: the adjacent pair across which Q crosses
#           VDD/2 (a level is high when Q > VDD/2). {USFX MEAS} naming what and the decks
#           when Q crosses VDD/2 other than exactly once over the grid; {USFX ARGS} for
#           fewer than two pairs or levels not increasing.
proc ::usfx::receiver::bracket {pairs vdd_v what decks} {
    set n [llength $pairs]
    if {$n < 2 || [llength $decks] != $n} {
        ::usfx::fail ARGS "receiver: $what: a bracket needs two DC points or more, one deck each"
    }
    set half [expr {$vdd_v / 2.0}]
    set found {}
    set count 0
    for {set k 1} {$k < $n} {incr k} {
        lassign [lindex $pairs $k-1] d0 q0
        lassign [lindex $pairs $k] d1 q1
        if {$d1 <= $d0} {
            ::usfx::fail ARGS "receiver: $what: D levels do not increase at $d1 V"
        }
        if {($q0 > $half) != ($q1 > $half)} {
            incr count
            set found [list [lindex $pairs $k-1] [lindex $pairs $k]]
        }
    }
    if {$count != 1} {
        set qs [join [lmap p $pairs {format "%s:%s" [::usfx::fmt 4 [lindex $p 0]] [::usfx::fmt 4 [lindex $p 1]]}] " "]
        ::usfx::fail MEAS "$what: Q crosses VDD/2 = [::usfx::fmt 3 $half] V $count times over D (D:Q in V: $qs), not once (decks [join [lsort -unique $decks] {, }])"
    }
    return $found
}

# usfx::receiver::crossing --
#   Purpose: the D level at which Q = VDD/2, interpolated linearly inside a bracket. Pure.
#   Arguments: br (list {{d_lo q_lo} {d_hi q_hi}} as bracket gives), vdd_v.
#   Result: V.
proc ::usfx::receiver::crossing {br vdd_v} {
    lassign $br a b
    lassign $a d0 q0
    lassign $b d1 q1
    set half [expr {$vdd_v / 2.0}]
    return [expr {$d0 + ($d1 - $d0) * ($half - $q0) / double($q1 - $q0)}]
}

# usfx::receiver::narrow --
#   Purpose: THE bisection step: keep the half of [lo, hi] that still brackets, lo not
#            flipping and hi flipping. Pure.
#   Arguments: lohi (list {lo hi}, lo < hi), flipped (the verdict at the midpoint, 1|0).
#   Result: {lo mid} when the midpoint flips, {mid hi} when it does not. {USFX ARGS} for
#           lo >= hi or a verdict that is not 0 or 1.
proc ::usfx::receiver::narrow {lohi flipped} {
    lassign $lohi lo hi
    if {!($lo < $hi)} { ::usfx::fail ARGS "receiver: bracket {$lohi} is not lo < hi" }
    if {$flipped ni {0 1}} { ::usfx::fail ARGS "receiver: verdict \"$flipped\" is not 0 or 1" }
    set mid [expr {($lo + $hi) / 2.0}]
    return [expr {$flipped ? [list $lo $mid] : [list $mid $hi]}]
}

# usfx::receiver::searches --
#   Purpose: every immunity search, in the result's order: level 0, widths ascending, then
#            level 1. Pure.
#   Arguments: widths_ps (list), vdd_v.
#   Result: list of dicts id level width_ps lo (0) hi (vdd_v) state (open).
proc ::usfx::receiver::searches {widths_ps vdd_v} {
    set out {}
    set id 0
    foreach level {0 1} {
        foreach w [lsort -real $widths_ps] {
            lappend out [dict create id $id level $level width_ps $w lo 0.0 hi [expr {double($vdd_v)}] state open]
            incr id
        }
    }
    return $out
}

# usfx::receiver::point_what --
#   Purpose: a glitch point in words, for messages. Pure.
#   Arguments: cell, level, w (ps), h (V).
#   Result: text naming the cell, the level, the width and the height.
proc ::usfx::receiver::point_what {cell level w h} {
    return "cell $cell immunity level $level width_ps=[::usfx::fmt 3 $w] height_v=[::usfx::fmt 6 $h]"
}

# usfx::receiver::noise_immunity --
#   Purpose: the Liberty noise immunity tables of an input pin from characterise's
#            immunity list: only the widths with a finite point. Pure.
#   Arguments: immunity (list of dicts level width_ps flips height_v ...).
#   Result: dict low|high -> dict widths_ps heights_v (low = level 0, a glitch up from a
#           low input; high = level 1, a glitch down from a high input); a side without
#           a finite point is left out.
proc ::usfx::receiver::noise_immunity {immunity} {
    set out [dict create]
    foreach side {low high} level {0 1} {
        set rows {}
        foreach r $immunity {
            if {[dict get $r level] == $level && [dict get $r flips]} {
                lappend rows [list [dict get $r width_ps] [dict get $r height_v]]
            }
        }
        if {![llength $rows]} continue
        set rows [lsort -real -index 0 $rows]
        dict set out $side [dict create widths_ps [lmap r $rows {lindex $r 0}] \
            heights_v [lmap r $rows {lindex $r 1}]]
    }
    return $out
}

# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

# usfx::receiver::Count (internal) --
#   Purpose: a job key that must be a count of at least min.
#   Arguments: job, key, min.
#   Result: the value; {USFX ARGS} naming the key otherwise.
proc ::usfx::receiver::Count {job key min} {
    set v [dict get $job $key]
    if {![string is integer -strict $v] || $v < $min} {
        ::usfx::fail ARGS "receiver: job $key \"$v\" is not a count of $min or more"
    }
    return $v
}

# usfx::receiver::characterise --
#   Purpose: the receiver's switching threshold (from its DC transfer D -> Q) and its
#            noise immunity curve (see the header for every definition): plan (Plan),
#            then per round the points (Points), simulate (usfx::ngspice::run_points, in
#            DIR/rK), measure (Measure), and the bracket and searches narrowed; assembled
#            into the result.
#   Arguments (every key required): -kit KIT (usfx::kit::locate; its models_file),
#              -job JOB (usfx::config::job: receiver, corner_settings {models vdd_v
#              temp_c}, model_tstep_ps, threshold_points, threshold_rounds,
#              immunity_widths_ps, immunity_slew_ps, immunity_rounds), -cells CELLS (short
#              cell name -> dict netlist subckt ports), -thresholds TH
#              (usfx::kit::thresholds), -dir RUNDIR, -workers N.
#   Result: dict threshold_v (V), threshold_bracket_v {lo hi} (V, the final bracket),
#           transfer (list of {d_v q_v}, every DC point run, sorted by d_v), slew_ps (the
#           glitch edges' 20-80% time), immunity (list of dicts level width_ps flips
#           height_v lo_v hi_v, level 0 widths ascending then level 1; height_v, lo_v
#           and hi_v empty when flips is 0). Errors name the cell, the point and the deck.
proc ::usfx::receiver::characterise {args} {
    set o [::usfx::keys receiver::characterise $args {
        kit required job required cells required thresholds required dir required workers required}]
    set ctx [::usfx::receiver::Plan $o]
    set vdd [dict get $ctx vdd_v]
    set S [dict get $ctx searches]
    set transfer {}
    set decks [dict create]
    set br {}
    for {set k 0} {1} {incr k} {
        set pts [::usfx::receiver::Points $ctx $k $S $br]
        if {![llength $pts]} break
        set sims [::usfx::ngspice::run_points -cell [dict get $ctx cell] -dir [dict get $o dir] -sub r$k \
            -label "round $k" -name [dict get $ctx deck_name] -values [dict get $ctx values] -points $pts \
            -params [::usfx::receiver::params] -probes [dict get $ctx probes] -workers [dict get $o workers]]
        lassign [::usfx::receiver::Measure $ctx $sims] grid tdecks verdict
        lappend transfer {*}$grid
        if {[llength $grid]} {
            # Round 0's grid spans 0..VDD; a later round's is its interior levels with the
            # bracket's two ends.
            if {$k > 0} { lappend grid {*}$br }
            set grid [lsort -real -index 0 $grid]
            set decks [dict merge $decks $tdecks]
            set br [::usfx::receiver::bracket $grid $vdd "cell [dict get $ctx cell] threshold round $k" \
                [lmap g $grid {dict get $decks [lindex $g 0]}]]
        }
        set S [lmap s $S {
            set id [dict get $s id]
            if {[dict exists $verdict $id]} {
                set f [dict get $verdict $id]
                if {$k == 0} {
                    if {!$f} { dict set s state none }
                } else {
                    lassign [::usfx::receiver::narrow [list [dict get $s lo] [dict get $s hi]] $f] lo hi
                    dict set s lo $lo
                    dict set s hi $hi
                }
            }
            set s
        }]
    }
    set immunity [lmap s $S {
        if {[dict get $s state] eq "none"} {
            dict create level [dict get $s level] width_ps [dict get $s width_ps] flips 0 \
                height_v {} lo_v {} hi_v {}
        } else {
            dict create level [dict get $s level] width_ps [dict get $s width_ps] flips 1 \
                height_v [dict get $s hi] lo_v [dict get $s lo] hi_v [dict get $s hi]
        }
    }]
    return [dict create threshold_v [::usfx::receiver::crossing $br $vdd] \
        threshold_bracket_v [list [lindex $br 0 0] [lindex $br 1 0]] \
        transfer [lsort -real -index 0 $transfer] slew_ps [dict get $ctx slew_ps] immunity $immunity]
}

# usfx::receiver::Plan (internal) --
#   Purpose: characterise's plan: its arguments checked, the deck's values, the glitch
#            edge and the searches.
#   Arguments: o (characterise's parsed keys).
#   Result: dict (the plan) cell deck_name values probes vdd_v step (model_tstep_ps)
#           npts trounds irounds slew_ps F (the glitch's full edge, ps) searches
#           (usfx::receiver::searches). {USFX ARGS} as characterise.
proc ::usfx::receiver::Plan {o} {
    variable join_ps
    variable deck_name
    dict with o {}
    set cell [dict get $job receiver]
    if {![dict exists $cells $cell]} {
        ::usfx::fail ARGS "receiver: no netlist for cell $cell"
    }
    set entry [dict get $cells $cell]
    foreach key {netlist subckt ports} {
        if {![dict exists $entry $key]} { ::usfx::fail ARGS "receiver: cell $cell has no $key" }
    }
    if {![file exists [dict get $entry netlist]]} {
        ::usfx::fail ARGS "receiver: cell $cell: no netlist [dict get $entry netlist]"
    }
    dict set entry netlist [file normalize [dict get $entry netlist]]
    if {![string is integer -strict $workers] || $workers < 1} {
        ::usfx::fail ARGS "receiver: cell $cell: -workers \"$workers\" is not a positive count"
    }
    set corner [dict get $job corner_settings]
    set vdd [::usfx::number "receiver: cell $cell: vdd_v" [dict get $corner vdd_v] {0 {}}]
    if {$vdd <= 0} { ::usfx::fail ARGS "receiver: cell $cell: vdd_v $vdd is not positive" }
    ::usfx::number "receiver: cell $cell: temp_c" [dict get $corner temp_c]
    set step [::usfx::number "receiver: cell $cell: model_tstep_ps" [dict get $job model_tstep_ps] {0 {}}]
    if {$step <= 0} { ::usfx::fail ARGS "receiver: cell $cell: model_tstep_ps $step is not positive" }
    set npts [::usfx::receiver::Count $job threshold_points 2]
    set trounds [::usfx::receiver::Count $job threshold_rounds 0]
    set irounds [::usfx::receiver::Count $job immunity_rounds 0]
    set slew [dict get $job immunity_slew_ps]
    set F [::usfx::measure::full_ramp_ps $thresholds $slew]
    set widths [dict get $job immunity_widths_ps]
    if {![llength $widths]} { ::usfx::fail ARGS "receiver: cell $cell: no immunity_widths_ps" }
    foreach w $widths {
        ::usfx::number "receiver: cell $cell: immunity width (ps)" $w
        if {$w < $F - $join_ps} {
            ::usfx::fail ARGS "receiver: cell $cell: immunity width $w ps is below the glitch's full edge [::usfx::fmt 3 $F] ps (slew $slew ps)"
        }
    }
    set values [::usfx::receiver::deck_values [dict get $kit models_file] [dict get $corner models] \
        $cell $entry $vdd [dict get $corner temp_c]]
    set n [::usfx::receiver::nodes]
    return [dict create cell $cell deck_name $deck_name values $values \
        probes [list [dict get $n d] [dict get $n q]] vdd_v $vdd step $step npts $npts \
        trounds $trounds irounds $irounds slew_ps $slew F $F searches [::usfx::receiver::searches $widths $vdd]]
}

# usfx::receiver::Points (internal) --
#   Purpose: round k's points: the threshold round's DC levels (the grid over 0..VDD in
#            round 0, then the interior of the bracket) and the immunity round's glitches
#            (the full height in round 0, then the midpoint of every open search). Pure.
#   Arguments: ctx (Plan's dict), k, S (the searches as they stand), br (the bracket:
#              two {d_v q_v}; empty in round 0).
#   Result: the plan's points (dc_point's and glitch_point's dicts), numbered from 0;
#           empty when both kinds of round are done.
proc ::usfx::receiver::Points {ctx k S br} {
    dict with ctx {}
    set pts {}
    if {$k <= $trounds} {
        set levels [expr {$k == 0 ? [::usfx::receiver::grid 0.0 $vdd_v $npts]
                          : [::usfx::receiver::interior [lindex $br 0 0] [lindex $br 1 0] $npts]}]
        foreach d $levels {
            lappend pts [dict merge [::usfx::receiver::dc_point [llength $pts] $d $step \
                "cell $cell transfer D=[::usfx::fmt 6 $d] V"] {arc threshold}]
        }
    }
    if {$k <= $irounds} {
        foreach s $S {
            if {[dict get $s state] ne "open"} continue
            set h [expr {$k == 0 ? $vdd_v : ([dict get $s lo] + [dict get $s hi]) / 2.0}]
            lappend pts [dict merge [::usfx::receiver::glitch_point [llength $pts] $s $h $F $vdd_v $step \
                [::usfx::receiver::point_what $cell [dict get $s level] [dict get $s width_ps] $h]] {arc immunity}]
        }
    }
    return $pts
}

# usfx::receiver::Measure (internal) --
#   Purpose: measure a round's simulated points: a DC point's level of Q (dc_level), a
#            glitch point's verdict (judge). Their errors ({USFX MEAS} naming the point and
#            deck) keep their class and text and carry -usfx {cell arc point deck}; any
#            other error is raised as it was.
#   Arguments: ctx (Plan's dict), sims (run_points' points).
#   Result: list {grid tdecks verdict} (the measured points): grid (list of {d_v q_v}, the
#           round's DC points), tdecks (dict d_v -> deck), verdict (dict search id -> 1
#           when the glitch flips Q).
proc ::usfx::receiver::Measure {ctx sims} {
    set grid {}
    set tdecks [dict create]
    set verdict [dict create]
    set qn [dict get [::usfx::receiver::nodes] q]
    foreach p $sims {
        set deck [dict get $p deck]
        set what "[dict get $p what] (deck $deck)"
        set t [dict get $p wave time_ps]
        set q [dict get $p wave $qn]
        ::usfx::with_data [dict create cell [dict get $ctx cell] arc [dict get $p arc] \
                point [dict get $p what] deck $deck] {
            if {[dict get $p kind] eq "dc"} {
                lappend grid [list [dict get $p d_v] [::usfx::receiver::dc_level $t $q $what]]
                dict set tdecks [dict get $p d_v] $deck
            } else {
                dict set verdict [dict get $p search] \
                    [::usfx::receiver::judge [dict get $p level] $t $q [dict get $p start_ps] [dict get $ctx vdd_v] $what]
            }
        }
    }
    return [list $grid $tdecks $verdict]
}

package provide usfx::receiver 0.1
