# report.tcl -- points.csv and report.txt of the main job. Formatting only: fixed column
# order and number formats.

package require usfx::modelset
package require usfx::util
package require usfx::wire
package require usfx::cells
package require usfx::study
package require usfx::lengths
package require usfx::hist
package require usfx::paper
package require usfx::glitch
package require usfx::latchkit

namespace eval ::usfx::report {
    # points.csv: column name and number of decimals ("" for words and integers).
    variable columns {
        driver "" topology "" length_um 1 victim_slew_ps 1 aggressor_slew_ps 1 offset_ps 1
        direction "" edge "" delay_coupled_ps 2 delay_sf0_ps 2 delay_sf1_ps 2
        delay_sf2_ps 2 delay_sf3_ps 2 sf_exact 4 delay_exact_ps 2 sf_fit 3
        delay_fit_ps 2 heldout "" noise ""
    }
    # switch_factors.csv: factor is the fitted factor, or below_floor / above_grid when
    # the fit sits at an end of the fold grid (then floor is what the folds carry and
    # wanted_factor what the coupled runs want, extrapolated).
    variable table_columns {
        driver "" topology "" length_um 1 edge "" view "" factor 3 floor 3 wanted_factor 3
        fit_rms_pct 2 fit_worst_pct 2 err_sf2_pct 2 err_sf3_pct 2 err_exact_pct 2
        worst_victim_slew_ps 1 worst_aggressor_slew_ps 1 worst_offset_ps 1
        delay_coupled_ps 2 delay_folded_ps 2 err_folded_pct 2 noise_points "" coupled_points ""
        glitch_peak_v 4 noise ""
    }
    # glitch.csv: one row per net, holder, quiet level and aggressor slew (usfx::glitch):
    # the peak at the receiver pin and at the worst wire node (deviation from the quiet
    # rail, V), the charge-sharing bound, the glitch model and its error against the
    # worst node (mV), the receiver's threshold, the time past it, the glitch's width at
    # half its height, what the receiver's Q did, and the noise verdict.
    variable glitch_columns {
        driver "" length_um 1 holder "" level "" aggressor_slew_ps 1 aslew_wire_ps 1 peak_v 4
        worst_node "" worst_peak_v 4 bound_v 4 model_v 4 err_mv 1 threshold_v 4 past_ps 1
        width_ps 1 q_dev_v 4 q_flips "" verdict ""
    }
    # glitch_holders.csv: each holder's effective holding resistance at each reference
    # net (usfx::glitch::characterise): the model's table, R_hold against the peak.
    variable holder_columns {
        holder "" level "" length_um 1 aslew_wire_ps 1 peak_v 4 r_hold_ohm 1
    }
    # hold_delays.csv: the hold view's delay model (usfx::study::hold_model), one row per
    # net, edge and training slew pair: the best coupled delay, the uncoupled one (SF=0)
    # and the speed-up between them; sdf_offset_ps, on the pair whose run the SDF's min
    # carries, that run's offset (a non-noise run of that pair, re-run at the model step).
    variable hold_columns {
        driver "" topology "" length_um 1 edge "" victim_slew_ps 1 aggressor_slew_ps 1 offset_ps 1
        delay_best_ps 2 delay_sf0_ps 2 speedup_ps 2 sdf_offset_ps 1
    }
}

# usfx::report::points_text --
#   Purpose: the CSV of the coupled points, one row per point. Pure.
#   Arguments: rows (row dicts from usfx::study::run, each with its driver).
#   Result: CSV text with a header line. An empty delay_exact_ps means the exact factor
#           is below what a folded wire can carry (a node capacitance would be <= 0).
proc ::usfx::report::points_text {rows} {
    variable columns
    return [::usfx::report::csv $columns $rows]
}

# usfx::report::csv --
#   Purpose: CSV text of row dicts: a header of the column names, then one line per row,
#            numbers with the column's decimals (words, and empty cells, as they are).
#            Pure.
#   Arguments: columns (name -> decimals, "" for words and integers), rows.
proc ::usfx::report::csv {columns rows} {
    set out [join [dict keys $columns] ,]\n
    foreach r $rows {
        set cells {}
        dict for {col digits} $columns {
            set v [dict get $r $col]
            if {$digits ne "" && [::usfx::finite $v]} { set v [::usfx::fmt $digits $v] }
            lappend cells $v
        }
        append out [join $cells ,]\n
    }
    return $out
}

# usfx::report::write_points -- write points.csv; returns the path.
proc ::usfx::report::write_points {path result} {
    return [::usfx::write_text $path [::usfx::report::points_text [dict get $result study rows]]]
}

# usfx::report::table_text --
#   Purpose: switch_factors.csv: the switch-factor table, one row per driver x length x
#            edge x view (see usfx::study::table). Pure.
proc ::usfx::report::table_text {table} {
    variable table_columns
    return [::usfx::report::csv $table_columns $table]
}

# usfx::report::write_table -- write switch_factors.csv; returns the path.
proc ::usfx::report::write_table {path result} {
    return [::usfx::write_text $path [::usfx::report::table_text [dict get $result study table]]]
}

# usfx::report::write_hold --
#   Purpose: write hold_delays.csv (the hold view's delay model); returns the path.
proc ::usfx::report::write_hold {path rows} {
    variable hold_columns
    return [::usfx::write_text $path [::usfx::report::csv $hold_columns $rows]]
}

# usfx::report::write_glitch -- write glitch.csv (rows of usfx::glitch); returns the path.
proc ::usfx::report::write_glitch {path rows} {
    variable glitch_columns
    return [::usfx::write_text $path [::usfx::report::csv $glitch_columns $rows]]
}

# usfx::report::write_paper -- write paper_tables.csv (rows of usfx::paper::run, with
#   usfx::paper's columns); returns the path.
proc ::usfx::report::write_paper {path rows} {
    return [::usfx::write_text $path [::usfx::report::csv [::usfx::paper::table_columns] $rows]]
}

# usfx::report::paper_text --
#   Purpose: the report's section 12: the paper's Tables 2 and 3 beside Usfx's runs of the
#            same lines with sky130 drivers. Pure.
proc ::usfx::report::paper_text {r} {
    set job [dict get $r job]
    set p [dict get $r paper]
    set out "12. The paper's Tables 2 and 3 re-run (paper_tables.csv; compared, not gated)\n"
    append out [::usfx::report::wrap "\"[dict get $p document]\" (Kahng, Muddu, Sarto), section 4: its Table 1 lines\
        (R_int, C_gnd, C_coup, the load C_L) as [dict get $job segments] pi segments each, every line driven by\
        sky130_fd_sc_hd__[dict get $job paper_driver] (the hd library's largest inverter, the nearest to the paper's\
        (56, 23) um ones) and loaded by C_L; the paper's slews as full ramps at the inputs, the victim's line falling and\
        the aggressors' rising; the coupled delay the worst last 50% crossing over the aggressor's offset (noise left\
        out), victim input 50% to the line's far end. SF = k folds k*C_coup of each aggressor (Table 3 counts both lines\
        together, 2 to 6 in all, the paper's words: its SF = 1, 2, 3 columns are k per aggressor here). ratio =\
        coupled / SF=3: above 1, SF = 3 is optimistic." "  "]
    set t {}
    foreach x [dict get $p rows] {
        lappend t [list [dict get $x table] [dict get $x row] [dict get $x circuit] [dict get $x driver_loc] \
            "[dict get $x victim_slew_ps]/[dict get $x aggressor_slew_ps]" \
            "[dict get $x paper_coupled_ps] [::usfx::fmt 0 [dict get $x usfx_coupled_ps]]" \
            "[dict get $x paper_sf1_ps] [::usfx::fmt 0 [dict get $x usfx_sf1_ps]]" \
            "[dict get $x paper_sf2_ps] [::usfx::fmt 0 [dict get $x usfx_sf2_ps]]" \
            "[dict get $x paper_sf3_ps] [::usfx::fmt 0 [dict get $x usfx_sf3_ps]]" \
            "[::usfx::fmt 2 [dict get $x paper_ratio]] [::usfx::fmt 2 [dict get $x usfx_ratio]]"]
    }
    append out [::usfx::report::table {table row circuit driver slews_ps coupled_paper_usfx sf1_paper_usfx sf2_paper_usfx sf3_paper_usfx ratio_paper_usfx} $t]
    set under [lmap x [dict get $p rows] {expr {[dict get $x usfx_ratio] > 1.0 ? $x : [continue]}}]
    append out [::usfx::report::wrap "On sky130, SF = 3 is under the coupled delay in [llength $under] of\
        [llength [dict get $p rows]] rows (the paper: [llength [lmap x [dict get $p rows] {expr {[dict get $x paper_ratio] > 1.0 ? 1 : [continue]}}]])." "  "]
    return $out\n
}

# usfx::report::latch_kit_text --
#   Purpose: the report's section 13: the receiver latch's setup_falling, hold_falling and
#            min_pulse_width beside the kit's values at the same index points, both
#            criteria stated, the largest difference per arc (compared, not gated). Pure.
#   Arguments: r (the job's result with latch_kit, usfx::latchkit::job's dict).
#   Result: text. {USFX ARGS} when r has no latch_kit; a row without a value is an
#           error, never a blank.
proc ::usfx::report::latch_kit_text {r} {
    if {![dict exists $r latch_kit]} {
        ::usfx::fail ARGS "report: the result has no latch_kit (usfx::latchkit::job): section 13 cannot be written"
    }
    set lk [dict get $r latch_kit]
    set rows [dict get $lk rows]
    if {![llength $rows]} { ::usfx::fail ARGS "report: latch_kit has no rows: section 13 cannot be written" }
    set cu [dict get $lk criteria usfx]
    set pct [::usfx::fmt 0 [dict get $cu degrade_pct]]
    set out "13. The latch's constraints beside the kit's (compared, not gated)\n"
    append out [::usfx::report::wrap "[dict get $lk cell] (the receiver; [expr {[dict get $lk written]
        ? "the written Liberty carries it" : "LEFT OUT of the written Liberty by its gate (section 11): the characterisation's values"}]):\
        Usfx's setup_falling and hold_falling of D against SLEEP_B and min_pulse_width of SLEEP_B at each of its index\
        points, beside the kit's Liberty ([dict get $lk kit_liberty]) at the same point: the kit's table value at a point\
        of its grid, interpolated between its grid points elsewhere (kit_at). rise_constraint: D rising (min_pulse_width:\
        the high pulse); fall_constraint: D falling; related_ps: SLEEP_B's transition, constrained_ps: D's.\
        diff = Usfx - kit (ps; % of |kit|)." "  "]
    set tri [join [lmap {s w} [dict get $cu triangles] {string cat [::usfx::fmt 1 $w] " ps at " [::usfx::fmt 0 $s] " ps"}] {, }]
    append out [::usfx::report::wrap "Usfx's criteria (lib/usfx/seqchar.tcl; the push-out $pct%, the kit's\
        violation_delay_degrade_pct): setup is the smallest time from D's 50% to SLEEP_B's closing 50% at which the\
        D->Q delay (Q's last crossing) is at most [::usfx::fmt 2 [dict get $cu setup_factor]] times the delay with the latch\
        left open; hold is the smallest time from the closing 50% to D's 50% at which Q stays within $pct% of VDD\
        ([::usfx::fmt 3 [dict get $cu hold_band_v]] V) of the value it holds, the held value's band; min_pulse_width is the\
        narrowest high pulse of SLEEP_B whose SLEEP_B->Q delay (Q's last crossing) is at most\
        [::usfx::fmt 2 [dict get $cu setup_factor]] times that of a long pulse (the triangle +\
        [::usfx::fmt 0 [dict get $cu mpw_long_ps]] ps), never below the triangle (the rise and fall ramps meeting:\
        $tri), the larger of D high and D low." "  "]
    set said {}
    dict for {type k} [dict get $lk criteria kit] {
        set s "$type [expr {[dict get $k degrade_pct] eq "" ? "no violation_delay_degrade_pct" : "violation_delay_degrade_pct [::usfx::fmt 0 [dict get $k degrade_pct]]"}]"
        if {[dict get $k related_output_pin] ne ""} { append s " (related_output_pin [dict get $k related_output_pin])" }
        lappend said $s
    }
    append out [::usfx::report::wrap "The kit's criteria (what its Liberty's arcs carry): [join $said {; }].\
        For setup and min_pulse_width that is a push-out of the delay to Q, the criterion Usfx takes; a closing edge\
        makes no output edge to push out, and the kit's Liberty states no criterion for the value Q holds (no band, no\
        glitch limit): for hold the kit publishes none." "  "]
    set t {}
    foreach x $rows {
        set y [dict get $x constrained_ps]
        set pc "- (kit 0)"
        if {[dict exists $x diff_pct]} { set pc [::usfx::report::signed [dict get $x diff_pct]] }
        lappend t [list [dict get $x type] [dict get $x table] [::usfx::fmt 1 [dict get $x related_ps]] \
            [expr {$y eq "" ? "-" : [::usfx::fmt 1 $y]}] [::usfx::fmt 1 [dict get $x usfx_ps]] \
            [::usfx::fmt 1 [dict get $x kit_ps]] [dict get $x kit_at] [::usfx::report::signed [dict get $x diff_ps]] $pc]
    }
    append out [::usfx::report::table {arc table related_ps constrained_ps usfx_ps kit_ps kit_at diff_ps diff_pct} $t]
    set big {}
    dict for {type x} [::usfx::latchkit::largest $rows] {
        set y [dict get $x constrained_ps]
        lappend big "$type [dict get $x table] at [::usfx::fmt 1 [dict get $x related_ps]][expr {$y eq "" ? "" : "/[::usfx::fmt 1 $y]"}] ps:\
            [::usfx::report::signed [dict get $x diff_ps]] ps[expr {[dict exists $x diff_pct] ? " ([::usfx::report::signed [dict get $x diff_pct]]%)" : ""}]"
    }
    append out [::usfx::report::wrap "Largest difference per arc (by size): [join $big {; }]. Compared, not gated: nothing\
        here moves what is written." "  "]
    return $out\n
}

# usfx::report::write_holders --
#   Purpose: write glitch_holders.csv from usfx::glitch::characterise's dict (holder ->
#            level -> rows), holders and levels in its order; returns the path.
proc ::usfx::report::write_holders {path tables} {
    variable holder_columns
    set rows {}
    dict for {h byl} $tables {
        dict for {level rs} $byl {
            foreach r $rs { lappend rows [dict merge [dict create holder $h level $level] $r] }
        }
    }
    return [::usfx::write_text $path [::usfx::report::csv $holder_columns $rows]]
}

# usfx::report::spef_notes --
#   Purpose: the header lines of one SPEF view: what its one factor per net is, how far
#            that fold is from the coupled extremes per driver over the nets it carries,
#            as the study measured it (study spef_folds: the fold the SPEF carries
#            against the view's coupled extreme at the same victim slew), and the nets
#            left out of it with their worst error. The min view's fold is a floor, not
#            a bound. Pure.
#   Arguments: job, study, view (max|min), nets (the nets the file carries), left
#              (usfx::flow::left_out's entries of this file).
#   Result: list of lines.
proc ::usfx::report::spef_notes {job study view nets {left {}}} {
    set floors [dict map {t ks} [dict get $study ks] {::usfx::fmt 3 [lindex $ks 0]}]
    set range [dict create]
    set vs ""
    foreach f [dict get $study spef_folds] {
        set t [dict get $f topology]
        if {[dict get $f triple] ne $view || [list [dict get $f driver] [dict get $f length_um] $t] ni $nets} continue
        set vs [dict get $f victim_slew_ps]
        set e [::usfx::error_pct [dict get $f fold_ps] [dict get $f coupled_ps] "SPEF notes: fold"]
        set at [list $e "[::usfx::fmt 0 [dict get $f length_um]] um [dict get $f edge][expr {$t eq [dict get $job base_topology] ? "" : " $t"}]"]
        set d [dict get $f driver]
        if {![dict exists $range $d]} { dict set range $d [list $at $at]; continue }
        lassign [dict get $range $d] lo hi
        if {$e < [lindex $lo 0]} { set lo $at }
        if {$e > [lindex $hi 0]} { set hi $at }
        dict set range $d [list $lo $hi]
    }
    if {$view eq "max"} {
        set out [list "Usfx max view (setup): each net's ground capacitance is Cg + SF*Cc (Cc to all its aggressors) with SF the larger" \
            "fitted setup switch factor (SF) of its two edges (switch_factors.csv); capacitance knows no edge," \
            "so the other edge is pessimistic. This view's folded delay against the worst coupled delay" \
            "(opposite switching, last crossing) at victim slew [::usfx::fmt 0 $vs] ps, per driver (negative =" \
            "optimistic for setup):"]
    } else {
        set out [list "Usfx min view (hold): each net's ground capacitance is Cg + SF*Cc with SF the smaller hold" \
            "switch factor (SF) of its two edges, never below its topology's floor (SF = [join [lmap {t f} $floors {string cat $f " " $t}] {, }]), the lowest a" \
            "ground capacitance can carry (Cg + SF*Cc > 0 at every node). This is a FLOOR, NOT A BOUND: the" \
            "coupled runs may want less. This view's folded delay against the best coupled delay (same" \
            "direction, first crossing, noise left out) at victim slew [::usfx::fmt 0 $vs] ps, per driver" \
            "(positive = optimistic for hold):"]
    }
    foreach d [dict get $job drivers] {
        if {![dict exists $range $d]} continue
        lassign [dict get $range $d] lo hi
        lappend out "  $d: [::usfx::report::signed [lindex $lo 0]]% ([lindex $lo 1]) to [::usfx::report::signed [lindex $hi 0]]% ([lindex $hi 1])"
    }
    if {[llength $left]} {
        lappend out "Left out of this file, each past a gate (their nets have no parasitics here):"
        foreach l $left {
            lappend out "  [dict get $l name]: [join [dict get $l gates] {, }], worst [::usfx::report::worst $l]"
        }
    }
    if {$view eq "min"} {
        lappend out "Time hold with usfx_pin_nets.sdf: its min delays are the best coupled runs, not a fold."
    }
    return $out
}

# usfx::report::worst -- a left-out entry's worst error as text ("not measured" when
#   no check measured one). Pure.
proc ::usfx::report::worst {l} {
    if {[dict exists $l worst_mv] && [dict get $l worst_mv] ne ""} { return "[format %+.1f [dict get $l worst_mv]] mV" }
    if {[dict get $l worst_pct] eq ""} { return "not measured" }
    return "[::usfx::report::signed [dict get $l worst_pct]]%"
}

# usfx::report::signed -- a percentage with its sign and one decimal (+0.0 for what
#   rounds to zero). Pure.
proc ::usfx::report::signed {pct} {
    set t [format %+.1f $pct]
    if {$t eq "-0.0"} { return +0.0 }
    return $t
}

# usfx::report::table --
#   Purpose: a plain text table with right-aligned columns. Pure.
#   Arguments: header (list), rows (list of lists).
proc ::usfx::report::table {header rows} {
    set w [lmap h $header {string length $h}]
    foreach r $rows {
        set i 0
        foreach c $r {
            lset w $i [expr {max([lindex $w $i], [string length $c])}]
            incr i
        }
    }
    set line {}
    foreach h $header x $w { lappend line [format "%${x}s" $h] }
    set out "  [join $line {  }]\n"
    foreach r $rows {
        set line {}
        foreach c $r x $w { lappend line [format "%${x}s" $c] }
        append out "  [join $line {  }]\n"
    }
    return $out
}

# usfx::report::histogram --
#   Purpose: a text histogram of values in fixed bins. Pure.
#   Arguments: values, edges (bin edges, increasing), unit (for labels).
#   Result: one line per bin, with the count and a bar (40 characters for the fullest
#           bin); values outside go to the end bins.
proc ::usfx::report::histogram {values edges unit} {
    set n [expr {[llength $edges] + 1}]
    set counts [lrepeat $n 0]
    foreach v $values {
        set i 0
        while {$i < [llength $edges] && $v >= [lindex $edges $i]} { incr i }
        lset counts $i [expr {[lindex $counts $i] + 1}]
    }
    set out ""
    set top [tcl::mathfunc::max {*}$counts]
    for {set i 0} {$i < $n} {incr i} {
        set lo [expr {$i == 0 ? "" : [lindex $edges [expr {$i - 1}]]}]
        set hi [expr {$i == $n - 1 ? "" : [lindex $edges $i]}]
        set label [expr {$lo eq "" ? "< $hi" : ($hi eq "" ? ">= $lo" : "$lo .. $hi")}]
        set bar [expr {$top > 0 ? int(round(40.0 * [lindex $counts $i] / $top)) : 0}]
        append out [format "  %16s %s  %4d %s\n" $label $unit [lindex $counts $i] \
            [string repeat # $bar]]
    }
    return $out
}

# usfx::report::method_errors --
#   Purpose: each method's error against the coupled delay, over the non-noise points of
#            one direction. Pure.
#   Result: list of rows {method n mean_abs_pct max_abs_pct mean_signed_pct}.
proc ::usfx::report::method_errors {rows direction} {
    set out {}
    foreach {method col} [::usfx::hist::methods] {
        set errs {}
        foreach r $rows {
            if {[dict get $r direction] ne $direction || [dict get $r noise]} continue
            if {[dict get $r $col] eq ""} continue
            set c [dict get $r delay_coupled_ps]
            lappend errs [::usfx::error_pct [dict get $r $col] $c "method errors: $method"]
        }
        if {![llength $errs]} {
            lappend out [list $method 0 - - -]
            continue
        }
        set sa 0.0; set ss 0.0; set mx 0.0
        foreach e $errs { set sa [expr {$sa + abs($e)}]; set ss [expr {$ss + $e}]; set mx [expr {max($mx, abs($e))}] }
        set n [llength $errs]
        lappend out [list $method $n [::usfx::fmt 1 [expr {$sa / $n}]] [::usfx::fmt 1 $mx] [::usfx::fmt 1 [expr {$ss / $n}]]]
    }
    return $out
}

# usfx::report::extremes --
#   Purpose: the row each view must bound, one per net and slew pair: the view's extreme
#            coupled delay (usfx::study::extreme_rows, the one rule), noise rows left out.
#            Pure.
proc ::usfx::report::extremes {job rows} {
    return [::usfx::study::extreme_rows $job $rows]
}

# usfx::report::assume --
#   Purpose: the setup factor to tell an integrator: the largest fitted setup factor of
#            the driver's nets and edges, rounded up to 0.1 (never below what any net
#            wants). Pure.
proc ::usfx::report::assume {factors} {
    return [expr {ceil(10.0 * [tcl::mathfunc::max {*}$factors] - 1e-9) / 10.0}]
}

# usfx::report::sentence --
#   Purpose: one plain sentence per driver for an integrator: which factor to assume for
#            setup, what to use for hold, and how wrong the habit (2) is. Pure.
#   Arguments: driver, lengths (um), rows (the driver's switch-factor table rows).
proc ::usfx::report::sentence {driver lengths rows} {
    set su [lmap r $rows {expr {[dict get $r view] eq "setup" ? $r : [continue]}}]
    set ho [lmap r $rows {expr {[dict get $r view] eq "hold" ? $r : [continue]}}]
    set lens "[join $lengths { and }] um"
    set parts {}
    if {[llength $su]} {
        set fits [lmap r $su {expr {[dict get $r factor] eq "above_grid" ? [dict get $r wanted_factor] : [dict get $r fold_factor]}}]
        set e2 [tcl::mathfunc::min {*}[lmap r $su {dict get $r err_sf2_pct}]]
        set e3 [tcl::mathfunc::max {*}[lmap r $su {dict get $r err_sf3_pct}]]
        set byedge {}
        foreach edge {rise fall} {
            set fe [lmap r $su f $fits {expr {[dict get $r edge] eq $edge ? $f : [continue]}}]
            if {![llength $fe]} continue
            set lo [::usfx::fmt 2 [tcl::mathfunc::min {*}$fe]]
            set hi [::usfx::fmt 2 [tcl::mathfunc::max {*}$fe]]
            lappend byedge "$edge [expr {$lo eq $hi ? $lo : "$lo to $hi"}]"
        }
        set s "for setup assume a switch factor of [::usfx::fmt 1 [::usfx::report::assume $fits]]"
        append s " (fitted, over its lengths: [join $byedge {, }]);"
        append s [expr {$e2 < 0 ? " the habit, 2, is up to [::usfx::fmt 0 [expr {-$e2}]]% optimistic at the worst offset"
                                 : " the habit, 2, is pessimistic everywhere (by [::usfx::fmt 0 $e2]% or more)"}]
        append s " and 3 at most [::usfx::fmt 0 [expr {abs($e3)}]]% [expr {$e3 >= 0 ? "pessimistic" : "optimistic"}]"
        lappend parts $s
    }
    if {[llength $ho]} {
        set below [lmap r $ho {expr {[dict get $r factor] eq "below_floor" ? $r : [continue]}}]
        if {[llength $below]} {
            set want [tcl::mathfunc::min {*}[lmap r $below {dict get $r wanted_factor}]]
            set worst [tcl::mathfunc::max {*}[lmap r $below {dict get $r fit_worst_pct}]]
            lappend parts "for hold no folded factor is safe: the coupled runs want [::usfx::fmt 2 $want], below the\
                floor [::usfx::fmt 3 [dict get [lindex $below 0] floor]] a ground capacitance can carry, and the floor is still up to\
                [::usfx::fmt 0 $worst]% optimistic; time hold with the SDF, whose min delays are the best coupled runs\
                (hold_delays.csv at other slews), not with the min SPEF's fold"
        } else {
            set fs [lmap r $ho {dict get $r fold_factor}]
            lappend parts "for hold assume [::usfx::fmt 2 [expr {floor(100.0 * [tcl::mathfunc::min {*}$fs] + 1e-9) / 100.0}]]"
        }
    }
    return "$driver ($lens): [join $parts {; }]."
}

# usfx::report::wrap -- a paragraph wrapped at 92 columns, indented. Pure.
proc ::usfx::report::wrap {text indent} {
    set out ""
    set line $indent
    foreach w [split $text " "] {
        if {$w eq ""} continue
        if {[string length $line] + [string length $w] + 1 > 92 && [string trim $line] ne ""} {
            append out [string trimright $line]\n
            set line "$indent  "
        }
        append line "$w "
    }
    append out [string trimright $line]\n
    return $out
}

# usfx::report::cell -- a table cell: a number with the given decimals, a word as it is.
#   Pure.
proc ::usfx::report::cell {digits v} {
    if {[::usfx::finite $v]} { return [::usfx::fmt $digits $v] }
    return $v
}

# usfx::report::gate_text --
#   Purpose: the Liberty gate's table: each cell's worst table against the kit's, and
#            whether it is written or left out. Pure.
proc ::usfx::report::gate_text {job lgate {kind extracted}} {
    ::usfx::oneof "gate_text: kind" $kind {extracted plain}
    set limit [dict get $job gates liberty_median_${kind}_pct]
    if {$kind eq "plain"} {
        set out "  Plain library gate (the same cells characterised the same way on the kit's plain netlists,\n"
        append out "  no wire R or C, no sa/sb; the specification's gate for plain netlists): median of\n"
        append out "  |ours/kit - 1| at most $limit% per table; a cell that misses is left out of the plain library whole:\n"
    } else {
        set out "  Liberty gate: a cell's delay arcs must be the kit's, and every delay and transition table of them\n"
        append out "  is held to the kit's table of the same arc at the same points, median of |ours/kit - 1| at most\n"
        append out "  $limit%; a cell that misses is left out of the Liberty whole (constraint tables are Usfx's own\n"
        append out "  criteria and are not gated; section 13 sets them beside the kit's):\n"
    }
    set t {}
    dict for {c v} $lgate {
        set meds [lmap x [dict get $v tables] {dict get $x median_pct}]
        set worst [expr {[dict get $v worst] eq "" ? "-" : [dict get $v worst]}]
        if {[llength [dict get $v unmatched]]} { set worst "unmatched: [join [dict get $v unmatched] {, }]" }
        lappend t [list $c [llength $meds] \
            [expr {[llength $meds] ? [::usfx::fmt 1 [::usfx::median $meds]] : "-"}] \
            $worst [::usfx::fmt 1 [dict get $v worst_pct]] [expr {[dict get $v pass] ? "written" : "LEFT OUT"}]]
    }
    append out [::usfx::report::table [list cell tables median_of_medians_pct worst_table worst_median_pct \
        [expr {$kind eq "plain" ? "plain_library" : "liberty"}]] $t]
    return $out\n
}

# usfx::report::written_text --
#   Purpose: what the job wrote and what its gates left out, per file (the report's
#            opening; section 11 gives each left-out item's checks). Pure.
proc ::usfx::report::written_text {r} {
    set n [llength [dict get $r nets]]
    set out "Written (each model within the accuracy gates of ../shared/spec/usfx.spec; section 10):\n"
    set lib [dict get $r liberty]
    set nc [llength [dict get $r characterised cells]]
    if {[dict exists $r files liberty]} {
        append out "  [file tail [dict get $r files liberty]]: [llength [dict get $lib cells]] of $nc cells\n"
    }
    if {[dict exists $r files liberty_plain]} {
        append out "  [file tail [dict get $r files liberty_plain]] (the kit's plain netlists):\
            [llength [dict get $r liberty_plain cells]] of [llength [dict get $r characterised_plain cells]] cells\n"
    }
    # Each file that models the pin nets, by its name (the run folder's candidates hold them all).
    set fnames [dict map {f nets} [dict get $r written] {file tail [dict get $r candidates $f]}]
    dict for {f name} $fnames {
        if {[dict exists $r files $f]} {
            append out "  $name: [llength [dict get $r written $f]] of $n nets\n"
        }
    }
    if {[dict exists $r files verilog]} {
        append out "  usfx_pin_nets.v: the nets any SPEF or the SDF carries\n"
    }
    set left [dict get $r left_out]
    if {![llength $left]} {
        return "$out  Nothing is left out.\n\n"
    }
    append out "Left out, each past a gate (section 11; each is a row of GAPS):\n"
    foreach l $left {
        if {[dict get $l kind] eq "cell"} {
            set which [expr {[dict get $l file] eq "liberty_plain" ? "the plain library" : "the Liberty"}]
            append out "  $which: [dict get $l name] ([dict get $l detail])\n"
        }
    }
    dict for {f name} $fnames {
        set these [lmap l $left {expr {[dict get $l file] eq $f ? $l : [continue]}}]
        if {![llength $these]} continue
        set t [lmap l $these {
            expr {[dict get $l kind] eq "file" ? [continue] : "[dict get $l name] ([join [dict get $l gates] {, }] [::usfx::report::worst $l])"}
        }]
        set head [expr {[dict exists $r files $f] ? "$name:" : "$name, not written (every net is left out of it):"}]
        append out [::usfx::report::wrap "$head [join $t {, }]" "  "]
    }
    return $out\n
}

# usfx::report::cells_pins_text --
#   Purpose: section 5's table of every pin: an input's capacitance, an output's
#            max_capacitance and what limits it, and each pin's arcs
#            (related_pin:timing_type[:timing_sense]). Pure.
#   Arguments: libd (the library dict).
#   Result: the table's text.
proc ::usfx::report::cells_pins_text {libd} {
    set out ""
    set t {}
    foreach c [dict get $libd cells] {
        foreach p [dict get $c pins] {
            set arcs [lmap tm [expr {[dict exists $p timing] ? [dict get $p timing] : {}}] {
                string cat [dict get $tm related_pin] ":" [dict get $tm timing_type] \
                    [expr {[dict exists $tm timing_sense] ? ":[dict get $tm timing_sense]" : ""}]
            }]
            set arcs [expr {[llength $arcs] ? [join $arcs] : "-"}]
            if {[dict get $p direction] eq "input"} {
                lappend t [list [dict get $c name] [dict get $p name] input \
                    [::usfx::fmt 3 [dict get $p capacitance_ff]] - - $arcs]
            } else {
                set mc -
                set by -
                if {[dict exists $p max_capacitance_ff]} {
                    set mc [::usfx::fmt 3 [dict get $p max_capacitance_ff]]
                    set at [dict get $p max_capacitance_at]
                    set by [expr {[dict get $at limit] eq "index_2" ? "index_2"
                        : "[dict get $at related_pin]:[dict get $at edge]@[::usfx::fmt 0 [dict get $at slew_ps]]ps"}]
                }
                lappend t [list [dict get $c name] [dict get $p name] output - $mc $by $arcs]
            }
        }
    }
    append out [::usfx::report::table {cell pin dir cap_ff max_cap_ff limited_by arcs} $t]
    return $out
}

# usfx::report::cells_constraints_text --
#   Purpose: section 5's constraint tables: each input pin's min_pulse_width on one line
#            and each other constraint arc (setup, hold) as a table of its rise and fall
#            constraints, rows the related pin's transition. Pure.
#   Arguments: libd (the library dict).
#   Result: the text, "" when no input pin has a timing arc.
proc ::usfx::report::cells_constraints_text {libd} {
    set out ""
    foreach c [dict get $libd cells] {
        foreach p [dict get $c pins] {
            if {[dict get $p direction] ne "input" || ![dict exists $p timing]} continue
            foreach tm [dict get $p timing] {
                set type [dict get $tm timing_type]
                if {$type eq "min_pulse_width"} {
                    append out "  [dict get $c name] $type of [dict get $p name] (high pulse, 50%-50%, ps) at [dict get $tm related_pin] transitions\
                        [join [lmap v [dict get $tm index_1_ps] {::usfx::fmt 0 $v}] {, }] ps:\
                        [join [lmap v [dict get $tm rise_constraint] {::usfx::fmt 1 $v}] {, }]\n"
                    continue
                }
                append out "  [dict get $c name] $type of [dict get $p name] against [dict get $tm related_pin] (ps; rows: [dict get $tm related_pin] transition, columns: [dict get $p name] transition)\n"
                set t {}
                foreach kind {rise_constraint fall_constraint} {
                    foreach s1 [dict get $tm index_1_ps] row [dict get $tm $kind] {
                        lappend t [concat [list $kind [::usfx::fmt 0 $s1]] [lmap v $row {::usfx::fmt 1 $v}]]
                    }
                }
                append out [::usfx::report::table [concat {table related_ps} [lmap v [dict get $tm index_2_ps] {string cat d_ [::usfx::fmt 0 $v]}]] $t]
            }
        }
    }
    return $out
}

# usfx::report::cells_leakage_text --
#   Purpose: section 5's leakage table: per cell with leakage states, their number, the
#            least and greatest state (nW) and cell_leakage_power. Pure.
#   Arguments: libd (the library dict).
#   Result: the text (a heading and the table).
proc ::usfx::report::cells_leakage_text {libd} {
    set out ""
    set t {}
    foreach c [dict get $libd cells] {
        set vals [lmap l [dict get $c leakage] {dict get $l value_nw}]
        if {![llength $vals]} continue
        lappend t [list [dict get $c name] [llength $vals] [format %.4g [tcl::mathfunc::min {*}$vals]] \
            [format %.4g [tcl::mathfunc::max {*}$vals]] [format %.4g [dict get $c cell_leakage_power_nw]]]
    }
    append out "  Leakage (nW, DC operating point of every input state, supplies' power; the latch's\n"
    append out "  closed states held at each Q; cell_leakage_power the mean):\n"
    append out [::usfx::report::table {cell states min_nw max_nw cell_leakage_nw} $t]
    return $out
}

# usfx::report::cells_text --
#   Purpose: section 5 of the report, the cell models: every pin with its capacitance,
#            max_capacitance and what limits it, every arc with its type and sense, the
#            latch's constraints with their criterion, and the leakage (cells_pins_text,
#            cells_constraints_text, cells_leakage_text). Pure.
#   Arguments: libd (the library dict), file (the Liberty's name), ycells (Yosys's cells).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::cells_text {libd file ycells} {
    set grid {}
    foreach c [dict get $libd cells] {
        foreach p [dict get $c pins] {
            foreach tm [expr {[dict exists $p timing] ? [dict get $p timing] : {}}] {
                if {[dict exists $tm index_2_ff] && $grid eq ""} {
                    set grid "[llength [dict get $tm index_1_ps]] x [llength [dict get $tm index_2_ff]]"
                }
            }
        }
    }
    set out "5. Cell models ($file; OpenSTA reads it clean; Yosys maps designs/andnot_or_latch.v)\n"
    append out [::usfx::report::wrap "Every table lies on the kit's own index breakpoints ($grid delay tables: input\
        transition x load), read from the kit's Liberty (its breakpoints, never its values); max_capacitance is the\
        smallest load where any output transition reaches max_transition\
        ([::usfx::fmt 0 [dict get $libd max_transition_ps]] ps) over the tables and a fine load sweep at the largest\
        slew, and never above the tables' largest load (limited_by index_2)." "  "]
    append out [::usfx::report::cells_pins_text $libd]
    append out [::usfx::report::cells_constraints_text $libd]
    append out [::usfx::report::wrap "Criterion of the latch's constraints (the kit header's\
        violation_delay_degrade_pct 10, lib/usfx/seqchar.tcl): setup is the smallest time from the data's 50% to the\
        enable's closing 50% at which the data->Q delay is at most 10% longer than with the latch left open; hold is\
        the smallest time from the closing 50% to the data's 50% at which Q stays within 10% of VDD of the value it\
        holds (a closing edge has no output transition to push out); min_pulse_width is the narrowest enable pulse\
        whose enable->Q delay is at most 10% longer than a long pulse's, never below a full ramp (found by\
        bisection: a coarse round of 9 offsets, then 10 halvings, to 0.75 ps or better)." "  "]
    append out [::usfx::report::cells_leakage_text $libd]
    append out "  Yosys cells: $ycells\n\n"
    return $out
}

# usfx::report::topology_words --
#   Purpose: a topology's settings in words (config topologies: aggressors, end). Pure.
proc ::usfx::report::topology_words {ts} {
    set n [expr {[dict get $ts aggressors] == 1 ? "one aggressor (on one side)" : "two aggressors (one on each side)"}]
    set e [expr {[dict get $ts end] eq "near" ? "driven from the victim's side" : "driven from the far end (the receiver's side)"}]
    return "$n, $e"
}

# usfx::report::noise_fail_text --
#   Purpose: section 0's verdict on one net, holder and level that fails noise: its
#            glitch at its worst aggressor slew, whether the receiver's Q flips, and the
#            measured repairs (usfx::glitch fixes: a shorter net, another holder). Pure.
#   Arguments: g (the job's glitch dict), k ({driver length_um holder level}), x (its
#              worst glitch row).
#   Result: the verdict as a wrapped paragraph.
proc ::usfx::report::noise_fail_text {g k x} {
    lassign $k drv len holder level
    set t "FAILS NOISE: the net of [::usfx::cells::short $drv] at [::usfx::fmt 0 $len] um held at $level by\
        [::usfx::cells::short $holder]: [::usfx::fmt 3 [dict get $x peak_v]] V off its rail at the receiver pin\
        (aggressor slew [::usfx::fmt 0 [dict get $x aggressor_slew_ps]] ps), past the threshold for\
        [::usfx::fmt 0 [dict get $x past_ps]] ps; the receiver's Q [expr {[dict get $x q_flips] ? "flips" : "does not flip (the glitch is under its immunity curve)"}]."
    foreach f [dict get $g fixes] {
        if {[list [dict get $f driver] [dict get $f length_um] [dict get $f holder] [dict get $f level]] ne $k} continue
        if {[dict get $f safe_um] > 0} {
            append t " Measured repairs: the same holder keeps it below up to [::usfx::fmt 0 [dict get $f safe_um]] um\
                ([::usfx::fmt 3 [dict get $f safe_peak_v]] V; [::usfx::fmt 0 [dict get $f unsafe_um]] um crosses at\
                [::usfx::fmt 3 [dict get $f unsafe_peak_v]] V)"
        } else {
            append t " Measured repairs: no length down to [::usfx::fmt 0 [dict get $f unsafe_um]] um keeps it below with the same holder"
        }
        set ok [lmap h [dict get $f holders] {expr {[lindex $h 2] eq "pass" ? "[::usfx::cells::short [lindex $h 0]] ([::usfx::fmt 3 [lindex $h 1]] V)" : [continue]}}]
        set no [lmap h [dict get $f holders] {expr {[lindex $h 2] eq "fail" ? "[::usfx::cells::short [lindex $h 0]] ([::usfx::fmt 3 [lindex $h 1]] V)" : [continue]}}]
        if {[llength $ok]} { append t "; at [::usfx::fmt 0 $len] um, held by [join $ok {, }] instead, it stays below" }
        if {[llength $no]} { append t "; [join $no {, }] would not" }
        if {![llength [dict get $f holders]]} { append t "; no other holder of level $level was characterised in this job" }
        append t "."
    }
    return [::usfx::report::wrap $t "  "]
}

# usfx::report::noise_glitch_text --
#   Purpose: section 0's glitch table: how the runs are made, then one row per net,
#            holder and level at its worst aggressor slew. Pure.
#   Arguments: job, worst (dict {driver length_um holder level} -> its worst glitch row).
#   Result: the text (a paragraph and the table).
proc ::usfx::report::noise_glitch_text {job worst} {
    set out ""
    append out [::usfx::report::wrap "Runs: the net deck of the study, the victim held still (its driver's input at a rail, or the weak\
        hold's VPWR pin on the victim's driver pin with SHORT high and no driver) while the aggressor makes the edge\
        toward the other rail (rise at 0, fall at 1) at every aggressor slew of the job, step\
        [dict get $job model_tstep_ps] ps. Per net, holder and level at its worst aggressor slew (glitch.csv has every\
        slew): peak at the receiver pin and at the worst wire node, the charge-sharing bound VDD*Cc/(Cc+Cg) (Cg with the\
        receiver's pin), the model and its error against the worst node, the width at half height, the time past the\
        threshold, Q's largest move:" "  "]
    set t {}
    dict for {k x} $worst {
        lassign $k drv len holder level
        lappend t [list [::usfx::cells::short $drv] [::usfx::fmt 0 $len] [::usfx::cells::short $holder] $level \
            [::usfx::fmt 0 [dict get $x aggressor_slew_ps]] [::usfx::fmt 4 [dict get $x peak_v]] \
            "[dict get $x worst_node] [::usfx::fmt 4 [dict get $x worst_peak_v]]" [::usfx::fmt 3 [dict get $x bound_v]] \
            [::usfx::fmt 4 [dict get $x model_v]] [format %+.1f [dict get $x err_mv]] [::usfx::fmt 0 [dict get $x width_ps]] \
            [::usfx::fmt 0 [dict get $x past_ps]] [::usfx::fmt 3 [dict get $x q_dev_v]] [dict get $x verdict]]
    }
    append out [::usfx::report::table {driver len_um holder level aslew_ps peak_v worst_node_v bound_v model_v err_mv width_ps past_ps q_dev_v verdict} $t]
    return $out
}

# usfx::report::noise_holders_text --
#   Purpose: section 0's glitch model and the holders' tables it reads (R_hold against
#            the peak on each reference net). Pure.
#   Arguments: job, g (the job's glitch dict).
#   Result: the text (a paragraph and the table).
proc ::usfx::report::noise_holders_text {job g} {
    set out ""
    append out [::usfx::report::wrap "The glitch model (the RC hold of the seeds' \"Crosstalk and signal integrity\", section \"A\
        quiet victim can still move\"): V = Vcs*(tau/T)*(1 - exp(-T/tau)), Vcs the charge-sharing bound, T the aggressor's\
        full ramp at the wire (its 20-80% transition at its receiver pin, glitch.csv aslew_wire_ps, times 100/60),\
        tau = (R_hold + R_wire/2)*(Cc + Cg); R_hold is the holder's effective resistance at the glitch's own peak,\
        from glitch_holders.csv: characterised on reference nets of [join [dict get $job glitch_ref_um] {, }] um (none a\
        net of the matrix; aggressor slew [::usfx::fmt 0 [lindex [::usfx::glitch::aggressor_slews $job] 0]] ps), linear in the peak\
        between them. Gate: within [dict get $job gates glitch_peak_mv] mV of every run (section 10)." "  "]
    set t {}
    dict for {h byl} [dict get $g holders] {
        dict for {level rs} $byl {
            lappend t [list [::usfx::cells::short $h] $level [join [lmap x $rs {format "%s um: %.4f V / %.0f ohm" \
                [::usfx::fmt 0 [dict get $x length_um]] [dict get $x peak_v] [dict get $x r_hold_ohm]}] {; }]]
        }
    }
    append out [::usfx::report::table {holder level reference_nets_peak_r_hold} $t]
    return $out
}

# usfx::report::noise_immunity_text --
#   Purpose: section 0's receiver noise immunity curve: the smallest glitch on D that
#            flips Q at each width and level, with its bracket. Pure.
#   Arguments: job, rx (the job's receiver dict).
#   Result: the text (a paragraph and the table).
proc ::usfx::report::noise_immunity_text {job rx} {
    set out ""
    append out [::usfx::report::wrap "Receiver noise immunity (the Liberty's noise_immunity_low and _high on its D pin): the\
        smallest glitch on D that flips Q, against the glitch's width (50% to 50% of its height; edges of\
        [::usfx::fmt 0 [dict get $rx slew_ps]] ps 20-80%), bisected in [dict get $job immunity_rounds] rounds:" "  "]
    set t {}
    foreach p [dict get $rx immunity] {
        lappend t [list [dict get $p level] [::usfx::fmt 0 [dict get $p width_ps]] \
            [expr {[dict get $p flips] ? [::usfx::fmt 4 [dict get $p height_v]] : "none up to VDD"}] \
            [expr {[dict get $p flips] ? "[::usfx::fmt 4 [dict get $p lo_v]]-[::usfx::fmt 4 [dict get $p hi_v]]" : "-"}]]
    }
    append out [::usfx::report::table {level width_ps height_v bracket_v} $t]
    return $out
}

# usfx::report::noise_knock_text --
#   Purpose: section 0's last table: per net and edge of the base topology, the study's
#            knock-back noise points beside the largest quiet glitch its own driver lets
#            through at that level. Pure.
#   Arguments: r (the job's result), job, rows (the glitch rows).
#   Result: the text (a paragraph and the table), ending with a blank line.
proc ::usfx::report::noise_knock_text {r job rows} {
    set out ""
    set study [dict get $r study]
    set t {}
    foreach x [dict get $study table] {
        if {[dict get $x view] ne "setup" || [dict get $x topology] ne [dict get $job base_topology]} continue
        set level [expr {[dict get $x edge] eq "rise" ? 1 : 0}]
        set q ""
        foreach y $rows {
            if {[dict get $y driver] eq [dict get $x driver] && [dict get $y length_um] == [dict get $x length_um]
                && [dict get $y holder] eq [dict get $x driver] && [dict get $y level] == $level
                && ($q eq "" || [dict get $y peak_v] > [dict get $q peak_v])} { set q $y }
        }
        lappend t [list [::usfx::cells::short [dict get $x driver]] [::usfx::fmt 0 [dict get $x length_um]] [dict get $x edge] \
            "[dict get $x noise_points]/[dict get $x coupled_points]" $level \
            [expr {$q eq "" ? "not run" : [::usfx::fmt 4 [dict get $q peak_v]]}] [expr {$q eq "" ? "-" : [dict get $q verdict]}]]
    }
    append out [::usfx::report::wrap "The study's knock-back points (opposite direction: a late aggressor pushes a victim that\
        has switched back across 50%; noise, not a delay) are this glitch arriving before the victim has settled at its\
        new level. Per net and edge: those points, and the quiet glitch its own driver lets through at that level:" "  "]
    append out [::usfx::report::table {driver len_um edge knock_back_points level quiet_peak_v verdict} $t]\n
    return $out
}

# usfx::report::noise_text --
#   Purpose: the report's section 0, noise on quiet victims (usfx::glitch, usfx::receiver):
#            the receiver's threshold, the verdicts first (what fails noise and what the
#            runs say would repair it), the glitch table per net, holder and level (its
#            worst aggressor slew), the model's holder tables, the receiver's noise
#            immunity curve, and the study's knock-back noise points beside the quiet
#            glitch of the same net and level (noise_fail_text, noise_glitch_text,
#            noise_holders_text, noise_immunity_text, noise_knock_text). Pure.
#   Arguments: r (the job's result: job glitch receiver study).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::noise_text {r} {
    set job [dict get $r job]
    set g [dict get $r glitch]
    set rx [dict get $r receiver]
    set vdd [dict get $job corner_settings vdd_v]
    set th [dict get $rx threshold_v]
    lassign [dict get $rx threshold_bracket_v] tlo thi
    set out "0. Noise on quiet victims (glitch.csv, glitch_holders.csv; a net that fails noise fails whatever\n"
    append out "  switch factor is assumed, so its verdict comes first)\n"
    append out [::usfx::report::wrap "Receiver [dict get $job receiver] (transparent, SLEEP_B high): switching threshold\
        [::usfx::fmt 4 $th] V, the D level where Q crosses VDD/2 on its own DC transfer (bracket [::usfx::fmt 4 $tlo]-[::usfx::fmt 4 $thi] V).\
        A glitch fails noise when it crosses it at the receiver pin (up from 0, or down from VDD below it)." "  "]
    set rows [dict get $g rows]
    if {![llength $rows]} { return "$out  No glitch run in this job.\n\n" }
    set worst [dict create]
    foreach x $rows {
        set k [list [dict get $x driver] [dict get $x length_um] [dict get $x holder] [dict get $x level]]
        if {![dict exists $worst $k] || [dict get $x peak_v] > [dict get $worst $k peak_v]} { dict set worst $k $x }
    }
    set fails [dict filter $worst script {k x} {expr {[dict get $x verdict] eq "fail"}}]
    if {![dict size $fails]} {
        append out "  Verdict: no net fails noise: every glitch run stays on its side of the threshold.\n"
    }
    dict for {k x} $fails {
        append out [::usfx::report::noise_fail_text $g $k $x]
    }
    append out [::usfx::report::noise_glitch_text $job $worst]
    append out [::usfx::report::noise_holders_text $job $g]
    append out [::usfx::report::noise_immunity_text $job $rx]
    append out [::usfx::report::noise_knock_text $r $job $rows]
    return $out
}

# usfx::report::opening_text --
#   Purpose: the report's title: kit, corner and the Liberty's thresholds, the model set,
#            the nets and each topology's aggressors. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the text up to the blank line before the opening list of what is written.
proc ::usfx::report::opening_text {r} {
    set job [dict get $r job]
    set th [dict get $r thresholds]
    set out "Usfx report: coupling switch factors (SF) on the macro's pin nets\n"
    append out "kit [dict get $r kit], corner [dict get $r corner]; thresholds from the kit's Liberty header:\n"
    append out "  delay [::usfx::fmt 0 [dict get $th delay_pct_rise]]%, slew [::usfx::fmt 0 [dict get $th slew_lower_pct_rise]]-[::usfx::fmt 0 [dict get $th slew_upper_pct_rise]]%, slew derate [::usfx::fmt 2 [dict get $th slew_derate]]\n"
    append out "model set: the kit's [dict get $r models_file] (section [dict get $job corner_settings models]);\
cells extracted by Magic\n  with parasitic R and C and each transistor's sa/sb from its layout (section 3)\n"
    append out "nets: each victim driver (SLEEP low, KAPWR at VPWR) -> [dict get $job layer] over [dict get $job under], [dict get $job segments] pi segments -> [dict get $job receiver] (transparent)\n"
    append out "aggressors: [dict get $job aggressor_driver] on parallel wires at minimum spacing, per topology\n"
    dict for {t ts} [dict get $job topology_settings] {
        append out "  $t: [::usfx::report::topology_words $ts]\n"
    }
    append out "  (two aggressors switch together: the same input, slew and offset)\n\n"
    return $out
}

# usfx::report::factors_text --
#   Purpose: the report's section 1: the switch-factor table (switch_factors.csv) with what
#            its columns mean, then one plain sentence per driver and topology. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::factors_text {r} {
    set job [dict get $r job]
    set study [dict get $r study]
    set drivers [dict get $job drivers]
    set out ""
    append out "1. Switch factors (switch_factors.csv; one row per driver, topology, length, edge and view)\n"
    set t {}
    foreach x [dict get $study table] {
        set ee [dict get $x err_exact_pct]
        lappend t [list [::usfx::cells::short [dict get $x driver]] [dict get $x topology] [::usfx::fmt 0 [dict get $x length_um]] \
            [dict get $x edge] [dict get $x view] \
            [::usfx::report::cell 3 [dict get $x factor]] \
            [::usfx::fmt 3 [dict get $x wanted_factor]] [::usfx::fmt 2 [dict get $x fit_rms_pct]] \
            [::usfx::fmt 2 [dict get $x fit_worst_pct]] [::usfx::fmt 1 [dict get $x err_sf2_pct]] \
            [::usfx::fmt 1 [dict get $x err_sf3_pct]] [::usfx::report::cell 1 $ee] \
            [::usfx::fmt 1 [dict get $x worst_offset_ps]] "[dict get $x noise_points]/[dict get $x coupled_points]"]
    }
    append out [::usfx::report::table {driver topology len_um edge view factor wanted rms_pct worst_pct sf2_pct sf3_pct exact_pct worst_off_ps noise} $t]
    append out [::usfx::report::wrap "factor: least squares over the training slew pairs' extremes (setup: the largest\
        last 50% crossing over offsets, opposite switching; hold: the smallest first crossing, same direction; noise\
        left out). below_floor: the fit sits at the lowest factor a folded wire can carry (Cg + SF*Cc > 0 at every\
        node; SF >= [join [lmap {tp ks} [dict get $study ks] {string cat [::usfx::fmt 3 [lindex $ks 0]] " " $tp}] {, }]);\
        wanted is then the factor the coupled runs want, with the folded curves continued linearly below it.\
        sf2/sf3/exact: the worst error (by size, signed; negative = optimistic) at those extremes of the folds at 2\
        and 3 and of the paper's exact ramp factor. worst_off_ps: the offset of the extreme where the row's fold is\
        furthest off. noise: coupled points classed as noise, of all run." "  "]\n
    append out "  With two aggressors the factor is on each one's Cc (the fold is Cg + SF*2Cc).\n"
    foreach tp [dict keys [dict get $job topologies]] {
        foreach drv $drivers {
            set dr [lmap x [dict get $study table] {expr {[dict get $x driver] eq $drv && [dict get $x topology] eq $tp ? $x : [continue]}}]
            if {![llength $dr]} continue
            set lens [lsort -unique -integer [lmap x $dr {expr {int([dict get $x length_um])}}]]
            set who [expr {$tp eq [dict get $job base_topology] ? $drv : "$drv, $tp"}]
            append out [::usfx::report::wrap [::usfx::report::sentence $who $lens $dr] "  "]
        }
    }
    append out \n
    return $out
}

# usfx::report::lengths_text --
#   Purpose: the report's section 2: the sample lengths, each driver's own limits in each
#            topology and the rule behind them (or the lengths the job names). Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::lengths_text {r} {
    set job [dict get $r job]
    set out ""
    append out "2. Sample lengths (each driver's own limits, in each topology: Cg and Cc are the topology's)\n"
    set base_limits [dict get $r limits [dict get $job base_topology]]
    if {[dict size $base_limits]} {
        append out [::usfx::report::wrap "Rule: L_cap is the longest run whose load at factor\
            [dict get $job length_factor] (L*(Cg + [dict get $job length_factor]*Cc) + the receiver's D pin) stays within the driver's\
            characterised max_capacitance; L_tr the longest whose receiver-pin transition (20-80%, the slower edge, at\
            factor [dict get $job length_factor], victim input slew\
            [::usfx::fmt 0 [dict get [lindex [dict values $base_limits] 0] victim_slew_ps]] ps) stays within\
            max_transition [::usfx::fmt 0 [::usfx::ns2ps [dict get $job limits max_transition_ns]]] ps, interpolated on a sweep\
            of [dict get $job length_sweep_points] folded runs up to L_cap; the sample lengths are\
            [join [lmap f [lindex [dict get $job lengths] 1] {string cat [::usfx::fmt 0 [expr {100 * $f}]] %}] { and }] of\
            min(L_cap, L_tr), rounded down to [::usfx::lengths::round_um] um." "  "]
        set t {}
        dict for {tp byd} [dict get $r limits] {
            dict for {drv l} $byd {
                lappend t [list $drv $tp [::usfx::fmt 2 [dict get $l max_cap_ff]] [::usfx::fmt 1 [dict get $l lcap_um]] \
                    [::usfx::report::cell 1 [expr {[dict exists $l ltr_um] ? [dict get $l ltr_um] : "> L_cap"}]] \
                    [dict get $l limit] [join [dict get $l lengths_um] " "]]
            }
        }
        append out [::usfx::report::table {driver topology max_cap_ff L_cap_um L_tr_um limited_by lengths_um} $t]\n
    } else {
        append out "  The job names its lengths: [join [lindex [dict get $job lengths] 1] {, }] um (checked against each driver's max_capacitance).\n\n"
    }
    return $out
}

# usfx::report::layout_text --
#   Purpose: the report's section 3: the layout extraction and the model set, one row per
#            cell (transistors, parasitics, sa/sb range, area, LVS). Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::layout_text {r} {
    set job [dict get $r job]
    set out ""
    append out "3. Layout (Magic extraction with parasitic R and C, extresist all, tolerance\
[dict get [lindex [dict values [dict get $r cells]] 0] extresist_tolerance]; sa/sb of every\n  transistor from the layout; Netgen LVS against the kit) and model set\
([dict get $r models_file], section [dict get $job corner_settings models])\n"
    set t {}
    dict for {c e} [dict get $r cells] {
        set sa [concat {*}[lmap d [dict get $e stress] {list [dict get $d sa_um] [dict get $d sb_um]}]]
        lappend t [list $c [dict get $e devices] [dict get $e res_count] [dict get $e cap_count] \
            "[::usfx::fmt 2 [tcl::mathfunc::min {*}$sa]]-[::usfx::fmt 2 [tcl::mathfunc::max {*}$sa]]" \
            [::usfx::fmt 3 [dict get $e area_um2]] [dict get $e lvs]]
    }
    append out [::usfx::report::table {cell transistors parasitic_r parasitic_c sa_sb_um area_um2 lvs} $t]\n
    return $out
}

# usfx::report::wire_text --
#   Purpose: the report's section 4: the wire per unit length, its derivation and each
#            topology's Cg and Cc. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::wire_text {r} {
    set out ""
    append out "4. Wire (per unit length)\n"
    foreach line [::usfx::wire::derivation [dict get $r perunit]] { append out [::usfx::report::wrap $line "  "] }
    foreach line [::usfx::wire::topology_lines [dict get $r perunit] [dict values [dict get $r topology_perunit]]] {
        append out [::usfx::report::wrap $line "  "]
    }
    append out \n
    return $out
}

# usfx::report::spef_factors_text --
#   Purpose: the report's section 6: each net's SPEF factors per view, then each written
#            SPEF's header notes (usfx::report::spef_notes) or why it is not written. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::spef_factors_text {r} {
    set job [dict get $r job]
    set study [dict get $r study]
    set out ""
    append out "6. SPEF factors (one per net and view: max folds the larger setup factor of the two edges,\n"
    append out "  min the smaller hold factor, never below the floor; each SPEF's header says how far its fold is\n"
    append out "  from the coupled extremes)\n"
    set t {}
    dict for {tp byd} [dict get $study spef_factors] {
        dict for {drv byl} $byd {
            dict for {len f} $byl {
                lappend t [list $drv $tp $len [::usfx::fmt 3 [dict get $f max]] [::usfx::fmt 3 [dict get $f min]]]
            }
        }
    }
    append out [::usfx::report::table {driver topology length_um max min} $t]
    foreach tri {max min} {
        if {![dict exists $r files spef_$tri]} {
            append out "  usfx_pin_nets_$tri.spef: not written, every net is left out of it (section 11)\n"
            continue
        }
        append out "  usfx_pin_nets_$tri.spef (its header):\n"
        foreach line [::usfx::report::spef_notes $job $study $tri [dict get $r written spef_$tri] \
                          [lmap l [dict get $r left_out] {expr {[dict get $l file] eq "spef_$tri" && [dict get $l kind] eq "net" ? $l : [continue]}}]] {
            append out "    $line\n"
        }
    }
    append out \n
    return $out
}

# usfx::report::methods_text --
#   Purpose: the report's section 7: the points per topology and the wall time, each
#            method's errors at the slew pairs' extremes, the histograms, each method's
#            errors over every offset run, the fitted fold's error histogram and whether
#            the offset search brackets each slew pair's extreme. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::methods_text {r} {
    set job [dict get $r job]
    set study [dict get $r study]
    set rows [dict get $study rows]
    set drivers [dict get $job drivers]
    set nc [llength $rows]
    set nn [llength [lmap x $rows {expr {[dict get $x noise] ? 1 : [continue]}}]]
    set ext [::usfx::report::extremes $job $rows]
    set out ""
    append out "7. Methods against the coupled runs ($nc coupled points, $nn of them noise and left out)\n"
    append out "  Points per topology (coupled: the offset runs; folded: the factor grids, lone aggressors, the\n"
    append out "  fitted and exact folds and the model runs), and the job's wall time:\n"
    set t {}
    dict for {tp st} [dict get $r studies] {
        lappend t [list $tp [llength [dict get $st nets]] [dict get $st points coupled] [dict get $st points folded]]
    }
    append out [::usfx::report::table {topology nets coupled folded} $t]
    if {[dict exists $r wall_s]} { append out "  wall time [::usfx::fmt 1 [expr {[dict get $r wall_s] / 60.0}]] minutes on [dict get $r workers] workers\n" }
    append out "  At each slew pair's extreme offset (the delay a view must bound; [llength $ext] pairs):\n"
    foreach d [dict get $job directions] {
        set view [::usfx::study::view_of $job $d]
        append out "  $d direction ($view; delay = [::usfx::study::rule $job $view crossing] 50% crossing at the receiver pin)\n"
        set t {}
        foreach tp [dict keys [dict get $job topologies]] {
            foreach drv $drivers {
                set mine [lmap x $ext {expr {[dict get $x driver] eq $drv && [dict get $x topology] eq $tp ? $x : [continue]}}]
                if {![llength $mine]} continue
                foreach m [::usfx::report::method_errors $mine $d] {
                    lappend t [concat [list [::usfx::cells::short $drv] $tp] $m]
                }
            }
        }
        append out [::usfx::report::table {driver topology method pairs mean_abs_pct max_abs_pct mean_signed_pct} $t]
    }
    append out "  Error histograms per method, driver and topology at the same extremes (setup_error_histogram.png,\n"
    append out "  hold_error_histogram.png: a panel per driver and topology, a line per method; counts of slew pairs per bin):\n"
    append out [::usfx::hist::text $job $rows]
    append out "  Over every offset run (the search runs many offsets far from the extreme), all drivers:\n"
    foreach d [dict get $job directions] {
        append out "  $d direction\n"
        append out [::usfx::report::table {method points mean_abs_pct max_abs_pct mean_signed_pct} \
            [::usfx::report::method_errors $rows $d]]
    }
    if {"opposite" in [dict get $job directions]} {
        append out "  SF fitted: error of the fold at the fitted switch factor against each coupled point's delay (%),\n"
        append out "  opposite direction, all drivers: points at the extreme offsets are the ones the setup view must bound.\n"
        set errs {}
        foreach x $rows {
            if {[dict get $x direction] ne "opposite" || [dict get $x noise]} continue
            lappend errs [::usfx::error_pct [dict get $x delay_fit_ps] [dict get $x delay_coupled_ps] "SF fitted"]
        }
        append out [::usfx::report::histogram $errs {-5 0 5 10 20 40 80} %]\n
    }

    set ub [dict get $study unbracketed]
    append out "  Offset search: [expr {[llength $ub] ? "[llength $ub] slew pairs end with their extreme at the edge of the offsets run:" : "every slew pair's extreme is bracketed by the offsets run."}]\n"
    foreach u $ub { append out "    $u\n" }
    append out \n
    return $out
}

# usfx::report::heldout_text --
#   Purpose: the report's section 8: the held-out check of the fitted factors, the hold
#            view's delay model and its check at the held-out slews, and the plots. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::heldout_text {r} {
    set job [dict get $r job]
    set study [dict get $r study]
    set out ""
    append out "8. Held-out check (fitted factors at slews and offsets the fit never saw)\n"
    set t {}
    foreach c [dict get $study heldout] {
        lappend t [list [::usfx::cells::short [dict get $c driver]] [dict get $c topology] [dict get $c length_um] [dict get $c edge] [dict get $c view] \
            [::usfx::fmt 1 [dict get $c victim_slew_ps]] [::usfx::fmt 1 [dict get $c aggressor_slew_ps]] \
            [::usfx::fmt 3 [dict get $c factor]] [::usfx::fmt 1 [dict get $c coupled_ps]] \
            [::usfx::fmt 1 [dict get $c model_ps]] \
            [::usfx::fmt 1 [::usfx::error_pct [dict get $c model_ps] [dict get $c coupled_ps] "held-out check"]]]
    }
    append out [::usfx::report::table {driver topology length_um edge view vslew_ps aslew_ps factor coupled_ps model_ps err_pct} $t]
    append out [::usfx::report::wrap "The hold view's delay model (hold_delays.csv; the SDF's min is its value at the\
        fastest training victim slew, a measured run): at each training slew pair\
        the best coupled delay, kept as its speed-up against the uncoupled delay (the victim's fold at SF=0) at the same\
        victim slew; at other slews the uncoupled delay there plus the speed-up interpolated bilinearly in victim and\
        aggressor slew (one training slew is a constant; beyond the training slews the end segment continues). At the\
        held-out slews (heldout.hold_model; where the training slews bracket none, there is no check, and\
        hold_delays.csv is not written):" "  "]
    set t {}
    foreach c [dict get $study hold_model checks] {
        lappend t [list [::usfx::cells::short [dict get $c driver]] [dict get $c topology] [dict get $c length_um] [dict get $c edge] \
            [::usfx::fmt 1 [dict get $c victim_slew_ps]] [::usfx::fmt 1 [dict get $c aggressor_slew_ps]] \
            [::usfx::fmt 1 [dict get $c coupled_ps]] [::usfx::fmt 1 [dict get $c model_ps]] \
            [::usfx::fmt 1 [::usfx::error_pct [dict get $c model_ps] [dict get $c coupled_ps] "held-out check"]]]
    }
    append out [::usfx::report::table {driver topology length_um edge vslew_ps aslew_ps coupled_ps model_ps err_pct} $t]\n

    append out "  Plots: setup_delay_vs_offset.png, hold_delay_vs_offset.png (per driver and edge, its longest\n"
    append out "  net in the base topology, [dict get $job base_topology]: the coupled delay of the slowest victim and fastest aggressor input against offset,\n"
    append out "  with the folded delays).\n\n"
    return $out
}

# usfx::report::paths_text --
#   Purpose: the report's section 9: the models against the coupled extremes on every net
#            (the SDF, OpenSTA with the SDF and with each view's SPEF alone) and whether the
#            written files carry it. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::paths_text {r} {
    set study [dict get $r study]
    set out ""
    append out "9. Models against the coupled extremes, every net (run/candidates: SDF max a fold at the\n"
    append out "  fitted factor, min the best coupled run; OpenSTA with the whole characterisation: Liberty + SDF\n"
    append out "  (sta) and Liberty + that view's SPEF alone (spef)); spef_file and sdf_file: whether the written\n"
    append out "  file carries the net (section 11 for what left it out)\n"
    set t {}
    foreach p [dict get $study paths] {
        set drv [dict get $p driver]
        set len [dict get $p length_um]
        set tp [dict get $p topology]
        set tri [dict get $p triple]
        set c [dict get $p coupled_ps]
        set row [list [::usfx::cells::short $drv] $tp $len [dict get $p edge] $tri [::usfx::fmt 1 $c] \
            [::usfx::fmt 1 [dict get $p sdf_ps]] [::usfx::fmt 1 [::usfx::error_pct [dict get $p sdf_ps] $c "path: SDF"]]]
        foreach kind {sta spef} {
            set a [dict get $r sta $kind $tri $drv $len $tp ${tri}_[dict get $p edge]]
            lappend row [::usfx::fmt 1 $a] [::usfx::fmt 1 [::usfx::error_pct $a $c "path: $kind"]]
        }
        foreach f [list spef_$tri sdf] {
            lappend row [expr {[list $drv $len $tp] in [dict get $r written $f] ? "written" : "left_out"}]
        }
        lappend t $row
    }
    append out [::usfx::report::table {driver topology length_um edge view coupled_ps sdf_ps sdf_err_pct sta_ps sta_err_pct spef_ps spef_err_pct spef_file sdf_file} $t]\n
    return $out
}

# usfx::report::figures_text --
#   Purpose: the report's section 10: each accuracy gate on what is written, met or not,
#            its worst value and its limit. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::figures_text {r} {
    set out ""
    append out "10. Accuracy gates on what is written (OpenSTA on the written files; the job stops with an\n"
    append out "  error if one misses: held-out checks per driver, whole paths per side, the Liberty per cell)\n"
    set t {}
    dict for {f v} [dict get $r figures] {
        set w [expr {[dict exists $v worst_mv] ? "[::usfx::report::cell 1 [dict get $v worst_mv]] mV" : "[::usfx::report::cell 1 [dict get $v worst_pct]]%"}]
        lappend t [list $f [expr {[dict get $v pass] ? "met" : "NOT MET"}] $w [dict get $v limit]]
    }
    append out [::usfx::report::table {figure status worst limit} $t]\n
    return $out
}

# usfx::report::left_out_text --
#   Purpose: the report's section 11: each item left out of what is written, with why. Pure.
#   Arguments: r (the job's result, as usfx::report::report_text).
#   Result: the section's text, ending with its blank line.
proc ::usfx::report::left_out_text {r} {
    set out ""
    append out "11. Left out of what is written (each is a row of GAPS, the project's gap list)\n"
    if {![llength [dict get $r left_out]]} { append out "  Nothing.\n" }
    foreach l [dict get $r left_out] {
        append out [::usfx::report::wrap "[dict get $l id]: [dict get $l detail]" "  "]
    }
    append out \n
    return $out
}

# usfx::report::report_text --
#   Purpose: the short text report of a main job: the answer first (opening_text,
#            written_text, noise_text), then sections 1 to 13 in order, each from its
#            own proc, and section 14 on a run on the alternative model set. Pure.
#   Arguments: r (the job's result: what usfx::flow::outputs holds when it writes
#              report.txt).
#   Result: the text of report.txt.
proc ::usfx::report::report_text {r} {
    set job [dict get $r job]
    set out [::usfx::report::opening_text $r]
    append out [::usfx::report::written_text $r]
    append out [::usfx::report::noise_text $r]
    append out [::usfx::report::factors_text $r]
    append out [::usfx::report::lengths_text $r]
    append out [::usfx::report::layout_text $r]
    append out [::usfx::report::wire_text $r]
    append out [::usfx::report::cells_text [dict get $r characterised] \
        [expr {[dict exists $r files liberty] ? [file tail [dict get $r files liberty]] : "no Liberty written: every cell is left out"}] \
        [expr {[dict exists $r yosys cells] ? [dict get $r yosys cells] : "-"}]]
    append out [::usfx::report::gate_text $job [dict get $r liberty_gate]]
    if {[dict exists $r liberty_gate_plain]} {
        append out [::usfx::report::gate_text $job [dict get $r liberty_gate_plain] plain]
    }
    append out [::usfx::report::spef_factors_text $r]
    append out [::usfx::report::methods_text $r]
    append out [::usfx::report::heldout_text $r]
    append out [::usfx::report::paths_text $r]
    append out [::usfx::report::figures_text $r]
    append out [::usfx::report::left_out_text $r]
    append out [::usfx::report::paper_text $r]
    append out [::usfx::report::latch_kit_text $r]
    # A run on the alternative model set against a discrete run (bin/usfx run --models).
    if {[dict exists $r effect]} {
        append out \n[::usfx::modelset::text 14 [dict get $r effect]]
    }
    return $out
}

# usfx::report::write_report -- write report.txt; returns the path.
proc ::usfx::report::write_report {path result} {
    return [::usfx::write_text $path [::usfx::report::report_text $result]]
}

package provide usfx::report 0.1
