# charlib.tcl -- characterise cells for Liberty, from ngspice runs: delay and transition
# tables of every combinational arc (decks/cell.sp.tpl), input pin capacitances,
# max_capacitance, and, through usfx::seqchar (decks/latch.sp.tpl) and usfx::leakage
# (decks/leak.sp.tpl), a latch's sequential arcs and every cell's leakage_power.
#
# Index: every table lies on the kit's own index breakpoints, read from the kit's Liberty
# by usfx::kit::breakpoints (never a value of it); the flow passes them, or a fixed subset
# of them (the CI sample), to cell.
#
# max_capacitance (the rule is written, and applied, in one place: max_capacitance): for
# each output with timing arcs, the smallest load at which any output transition of that
# output reaches the library's max_transition, over a fine load sweep at the largest
# index_1 slew (points of kind maxcap, in the same ngspice run as the tables: index_2's top
# / 4 up to its top at ratio 2^(1/8), both input edges), interpolated linearly between the
# first bracketing pair of loads, never above index_2's top, lowered below any table
# point inside the limits whose transition is above max_transition, rounded down to 0.001
# fF. A curve over the limit at its lowest load is an error, never a default.
#
# Layers:
#   - pure procs: the cell plan, pin roles and pg pins, deck values, the points and
#     blocks of a run, the measurement of one point (on its waveforms, with measure.tcl),
#     the tables, the max_capacitance rule, the cell dict and the Liberty gate (kit_compare);
#   - one runner, run_cell, that reads plan -> simulate -> measure -> assemble (Plan,
#     Simulate: every point of a cell in one usfx::ngspice::run_points call, Measure,
#     assemble); arc, pin_caps and cell are thin wrappers around it (cell also calls
#     usfx::seqchar::latch for a latch and usfx::leakage::cell for every cell).
#
# Units: ps, fF, V, degC, um^2, nW. Tables are lists of rows; row i belongs to index_1
# point i (input transition, ps), column j to index_2 point j (output load, fF).
# Errors: {USFX CHAR} for a measurement ({USFX MEAS} in the measure procs, recoded by
# usfx::charlib::measured only) or result problem, naming the cell, the arc or pin, the
# point and the deck, in the text and as data (-usfx {cell arc point deck}); any other
# error is raised as it was; {USFX ARGS} for bad arguments. The accuracy gate
# (kit_compare) is a verdict, not an error: the flow leaves a cell that misses out of the
# Liberty. ngspice errors ({USFX SPICE}) are passed on with the cell and the arc or pin put
# in front.

package require usfx::util
package require usfx::cells
package require usfx::kit
package require usfx::deck
package require usfx::ngspice
package require usfx::measure

namespace eval ::usfx::charlib {
    # Start of every input ramp (ps); the operating point settles before it.
    variable t0_ps 50
    # Pin capacitance: a moderate input slew (ps, the middle slew index) and a small
    # output load (fF), so the output switches within the ramp as in use.
    variable cap_slew_ps 122.4745
    variable cap_load_ff 2.0
    # An output must start and end within this fraction of VDD of its rails.
    variable rail_tol 0.05
    # max_capacitance sweep (see max_capacitance for the rule): loads from index_2's top
    # / 2^maxcap_octaves_below up to the top, maxcap_per_octave loads per octave (ratio
    # 2^(1/8)): 17 loads, both input edges, at the largest index_1 slew. Nothing above
    # index_2's top is swept: max_capacitance never exceeds it (the tables would be
    # extrapolated there).
    variable maxcap_octaves_below 2
    variable maxcap_per_octave 8
    # Settling of a sweep point after its input ramp (ps): 500 plus maxcap_settle_top_ps
    # scaled by load / top. The output ends within rail_tol of its rail about 1.8 of its
    # 20-80% transitions after the ramp (measured 1.77-1.80 on the plain netlists of the six
    # cells), and the kit sizes index_2 so that the transition at its top, at the largest
    # slew, is near its max_transition (1.1-1.8 ns): 4500 ps covers transitions up to 2.5 ns
    # at the top. A point that has not settled is an error naming it (out_edge), not a value.
    variable maxcap_settle_top_ps 4500.0
    # max_capacitance is rounded down to this (fF).
    variable maxcap_round_ff 0.001
    # The step rule (window sizes a point's step from its load, for the weakest cells): an
    # output transition (20-80%) must span at least min_steps_per_transition steps; a point
    # that ran coarser runs once more at its transition / fine_steps_per_transition (coarse,
    # refine). Measured on isobufsrc_8's SLEEP->X: a 30 ps fall_transition at 44.5 fF ran
    # at the rule's 10 ps step read 30.25 ps, 2.1% above runs at 0.1-4 ps (29.63 ps).
    variable min_steps_per_transition 10
    variable fine_steps_per_transition 20
    # Sequential arcs of a latch (usfx::seqchar): the load on the output during the
    # constraint and pulse-width runs (fF: index_2's third kit point of the latch's Q, a
    # fan-out of about two inputs), the push-out criterion (the kit header's
    # violation_delay_degrade_pct) and the bisection rounds (a count: after seqchar's
    # coarse round of 9 offsets, 10 halvings close every bracket to 0.75 ps or less, 0.73
    # ps at the slowest transitions, 1500/1500 ps).
    variable seq_load_ff 3.43455
    variable seq_degrade_pct 10.0
    variable seq_rounds 10
    # The cells' plans, pins, supplies and pg roles: usfx::cells (kit/cells.tcl), the one
    # table of cell knowledge, read through its procs.
}

# ---------------------------------------------------------------------------
# Pure procs
# ---------------------------------------------------------------------------

# usfx::charlib::plan --
#   Purpose: the characterisation plan of a cell (short name), usfx::cells::plan's. Pure.
#   Result: dict inputs (pin list), outputs (dict pin -> Liberty function), arcs (list of
#           {related_pin pin side}), caps (dict pin -> side), optional latch {enable
#           data_in} and seq {enable data output}. {USFX ARGS} for a cell without a plan.
proc ::usfx::charlib::plan {cell} {
    if {![::usfx::cells::has_plan $cell]} {
        ::usfx::fail ARGS "charlib: no plan for cell $cell (plans: [join [::usfx::cells::planned] {, }])"
    }
    return [::usfx::cells::plan $cell]
}

# usfx::charlib::has_plan --
#   Purpose: does Usfx characterise the cell (short name), i.e. has it a plan
#            (usfx::cells::has_plan)? Pure.
#   Result: 1 or 0.
proc ::usfx::charlib::has_plan {cell} {
    return [::usfx::cells::has_plan $cell]
}

# usfx::charlib::start_ps --
#   Purpose: the start of every input ramp of a characterisation deck (ps, t0_ps): the
#            operating point settles before it. Pure.
#   Result: ps.
proc ::usfx::charlib::start_ps {} {
    variable t0_ps
    return $t0_ps
}

# usfx::charlib::rail_tol_v --
#   Purpose: how near its rail an output must start and end (V): rail_tol of VDD, the one
#            settling tolerance of the cell decks (usfx::seqchar, usfx::receiver). Pure.
#   Arguments: vdd_v (V).
#   Result: V.
proc ::usfx::charlib::rail_tol_v {vdd_v} {
    variable rail_tol
    return [expr {$rail_tol * $vdd_v}]
}

# usfx::charlib::min_steps --
#   Purpose: the step rule's count: an output transition (20-80%) must span at least
#            this many time steps (min_steps_per_transition; usfx::charlib::resolved
#            applies it), for messages that name it. Pure.
#   Result: a whole number.
proc ::usfx::charlib::min_steps {} {
    variable min_steps_per_transition
    return $min_steps_per_transition
}

# usfx::charlib::pg_pins --
#   Purpose: the pg_pin groups of a cell from its supply ports and the rails its signal
#            pins relate to: usfx::cells::pg_pins's. Pure.
#   Arguments: cell (for messages), ports (subckt port order).
#   Result: as usfx::cells::pg_pins.
proc ::usfx::charlib::pg_pins {cell ports} {
    return [::usfx::cells::pg_pins $cell $ports]
}

# usfx::charlib::roles --
#   Purpose: sort a cell's ports into supplies, inputs and outputs. Pure.
#   Arguments: cell (for messages), ports (subckt port order), outputs (output pins).
#   Result: dict supplies (port -> node: vdd or 0, port order), inputs (list, port order),
#           outputs (list, port order). An output that is no port, or a supply, is
#           {USFX ARGS}.
proc ::usfx::charlib::roles {cell ports outputs} {
    foreach o $outputs {
        if {$o ni $ports || [::usfx::cells::is_supply $o]} {
            ::usfx::fail ARGS "charlib: cell $cell: output $o is not a signal port ([join $ports { }])"
        }
    }
    set sup [dict create]
    set ins {}
    set outs {}
    foreach p $ports {
        if {[::usfx::cells::is_supply $p]} {
            dict set sup $p [::usfx::cells::node $p]
        } elseif {$p in $outputs} {
            lappend outs $p
        } else {
            lappend ins $p
        }
    }
    return [dict create supplies $sup inputs $ins outputs $outs]
}

# usfx::charlib::node --
#   Purpose: deck node of a signal pin (pin_NAME, lower case, as ngspice writes it). Pure.
proc ::usfx::charlib::node {pin} { return "pin_[string tolower $pin]" }

# usfx::charlib::cur_node --
#   Purpose: deck node whose voltage is the current into an input pin (1 V = 1 A). Pure.
proc ::usfx::charlib::cur_node {pin} { return "cur_[string tolower $pin]" }

# usfx::charlib::full_per_ps --
#   Purpose: the full 0-100% ramp of an input edge per ps of its Liberty transition, for
#            a cell's decks: usfx::measure::full_ramp_per_ps (the one rule, with the slew
#            derate), its error naming the cell. Pure.
#   Arguments: cell (for messages), thresholds, edge (rise|fall).
#   Result: ps per ps; {USFX ARGS} naming the cell for thresholds that make no edge.
proc ::usfx::charlib::full_per_ps {cell thresholds edge} {
    try {
        return [::usfx::measure::full_ramp_per_ps $thresholds $edge]
    } trap {USFX ARGS} {msg} {
        ::usfx::fail ARGS "charlib: cell $cell: $msg"
    }
}

# usfx::charlib::deck_values --
#   Purpose: the placeholder values of decks/cell.sp.tpl for one cell (all but CONTROL).
#            Pure.
#   Arguments: dict with models_file, corner, netlist (path), subckt, cell, ports,
#              outputs, vdd_v, temp_c, thresholds (as usfx::kit::parse_thresholds).
#   Result: dict placeholder -> text.
proc ::usfx::charlib::deck_values {d} {
    variable t0_ps
    dict with d {}
    set r [::usfx::charlib::roles $cell $ports $outputs]
    foreach edge {rise fall} {
        # Full 0-100% ramp per ps of Liberty transition (the one rule, with the derate).
        set full($edge) [::usfx::charlib::full_per_ps $cell $thresholds $edge]
    }
    set pp {}
    set src {}
    foreach pin [dict get $r inputs] {
        set l [string tolower $pin]
        set n [::usfx::charlib::node $pin]
        lappend pp ".param r_$l=0 s_$l=0"
        append src ".param f_$l={r_$l*in_from+(1-r_$l)*s_$l} e_$l={r_$l*in_to+(1-r_$l)*s_$l}\n"
        append src "Vin_$l $n 0 PWL(0 {f_$l} {t0} {f_$l} {t0+tr} {e_$l})\n"
        append src "Bcur_$l [::usfx::charlib::cur_node $pin] 0 V={-i(Vin_$l)}\n"
    }
    set nodes {}
    foreach p $ports {
        if {[dict exists $r supplies $p]} {
            lappend nodes [dict get $r supplies $p]
        } else {
            lappend nodes [::usfx::charlib::node $p]
        }
    }
    set loads {}
    foreach o [dict get $r outputs] {
        lappend loads "Cload_[string tolower $o] [::usfx::charlib::node $o] 0 {load_ff*1e-15}"
    }
    return [dict create \
        TITLE "$cell ($subckt)" \
        MODELS_FILE $models_file CORNER $corner NETLIST $netlist \
        TEMP_C $temp_c VDD_V $vdd_v \
        FULL_RISE $full(rise) FULL_FALL $full(fall) T0_PS $t0_ps \
        PIN_PARAMS [join $pp \n] \
        SOURCES [string trimright $src] \
        INSTANCE "Xdut [join $nodes { }] $subckt" \
        LOADS [join $loads \n]]
}

# usfx::charlib::params --
#   Purpose: every deck parameter a block sets, for a cell's inputs. Pure.
proc ::usfx::charlib::params {inputs} {
    set p {pt slew_ps load_ff in_from in_to}
    foreach pin $inputs {
        set l [string tolower $pin]
        lappend p r_$l s_$l
    }
    return $p
}

# usfx::charlib::window --
#   Purpose: simulation end and step of one point. Pure.
#   Arguments: slew_ps (input transition), load_ff, full (0-100% ramp per ps of slew),
#              optional settle_ps (time after the ramp; default by load, as below).
#   Result: dict tstop_ps tstep_ps. The time after the ramp allows the output to settle
#           to within rail_tol of its rail (checked on every point); the step follows the
#           fastest output edge the load allows (within 0.2% of a run at 1/8 the step).
proc ::usfx::charlib::window {slew_ps load_ff full {settle_ps {}}} {
    variable t0_ps
    set ramp [expr {$slew_ps * $full}]
    if {$settle_ps eq ""} {
        set settle [expr {500.0 + 40.0 * $load_ff}]
    } else {
        set settle [::usfx::number "charlib::window: settle (ps)" $settle_ps {0 {}}]
    }
    # The output's fastest edge is set by the load (about 15 ps at 3 fF to 300 ps at
    # 80 fF for the _1 cells), whatever the input slew.
    set step [expr {min(10.0, max(1.0, (10.0 + 10.0 * $load_ff) / 40.0))}]
    set stop [expr {$t0_ps + $ramp + $settle}]
    return [dict create tstop_ps [expr {round(ceil($stop / $step)) * $step}] tstep_ps $step]
}

# usfx::charlib::maxcap_loads --
#   Purpose: the load sweep of the max_capacitance search of an output whose tables end at
#            top_ff (index_2's top): geometric from top / 2^maxcap_octaves_below up to top,
#            maxcap_per_octave loads an octave. Pure.
#   Arguments: top_ff (fF, > 0).
#   Result: list of loads (fF, increasing, 6 significant digits, the last = top_ff; 17
#           loads by default).
proc ::usfx::charlib::maxcap_loads {top_ff} {
    variable maxcap_octaves_below
    variable maxcap_per_octave
    ::usfx::number "charlib::maxcap_loads: top load (fF)" $top_ff {0 {}}
    if {$top_ff <= 0} { ::usfx::fail ARGS "charlib::maxcap_loads: top load $top_ff fF is not positive" }
    set out {}
    for {set k [expr {-$maxcap_octaves_below * $maxcap_per_octave}]} {$k < 0} {incr k} {
        lappend out [expr {double([format %.6g [expr {$top_ff * 2.0 ** ($k / double($maxcap_per_octave))}]])}]
    }
    lappend out [expr {double($top_ff)}]
    return $out
}

# usfx::charlib::maxcap_settle_ps --
#   Purpose: the settling time after the input ramp of a max_capacitance sweep point
#            (ps): 500 + maxcap_settle_top_ps * load_ff / top_ff (fF). Pure.
proc ::usfx::charlib::maxcap_settle_ps {load_ff top_ff} {
    variable maxcap_settle_top_ps
    return [expr {500.0 + $maxcap_settle_top_ps * $load_ff / double($top_ff)}]
}

# usfx::charlib::Items (internal) --
#   Purpose: what points characterises, one item per arc, capacitance pin and (with
#            max_transition_ps) max_capacitance sweep: dicts kind (arc|cap|maxcap), item
#            (the arc's position or the pin), pin (the ramped input), side, idx1, idx2
#            (the slews and loads it runs), what (in words), and for maxcap top (index_2's
#            largest load) and i (the largest slew's index_1 position). Pure.
#   Arguments: as points. Result: the items; {USFX ARGS} for a max_transition that is not
#           positive or an index value that is not a positive number.
proc ::usfx::charlib::Items {cell arcs caps cap_slew_ps cap_load_ff max_transition_ps} {
    if {$max_transition_ps ne ""} {
        ::usfx::number "charlib: cell $cell: max_transition (ps)" $max_transition_ps {0 {}}
        if {$max_transition_ps <= 0} {
            ::usfx::fail ARGS "charlib: cell $cell: max_transition $max_transition_ps ps is not positive"
        }
    }
    set items {}
    set k 0
    foreach a $arcs {
        lappend items [dict create kind arc item $k pin [dict get $a related_pin] \
            side [dict get $a side] idx1 [dict get $a index_1_ps] idx2 [dict get $a index_2_ff] \
            what "arc [dict get $a related_pin]->[dict get $a pin]"]
        incr k
    }
    dict for {pin side} $caps {
        lappend items [dict create kind cap item $pin pin $pin side $side \
            idx1 [list $cap_slew_ps] idx2 [list $cap_load_ff] what "pin $pin capacitance"]
    }
    if {$max_transition_ps ne ""} {
        set k 0
        foreach a $arcs {
            set i1 [dict get $a index_1_ps]
            set i2 [dict get $a index_2_ff]
            set what "arc [dict get $a related_pin]->[dict get $a pin] max_capacitance sweep"
            foreach v [concat $i1 $i2] {
                ::usfx::number "charlib: cell $cell $what: index value" $v {0 {}}
            }
            set top [tcl::mathfunc::max {*}$i2]
            set slew [tcl::mathfunc::max {*}$i1]
            lappend items [dict create kind maxcap item $k pin [dict get $a related_pin] \
                side [dict get $a side] idx1 [list $slew] idx2 [::usfx::charlib::maxcap_loads $top] \
                what $what top $top i [lsearch -exact -real $i1 $slew]]
            incr k
        }
    }
    return $items
}

# usfx::charlib::points --
#   Purpose: every simulation point of a cell, numbered from 0. Pure.
#   Arguments: cell, inputs (input pins), arcs (list of {related_pin pin side index_1_ps
#              index_2_ff}), caps (dict pin -> side), vdd_v, thresholds, cap_slew_ps,
#              cap_load_ff, max_transition_ps (ps; empty for no max_capacitance sweep).
#   Result: list of point dicts: pt, kind (arc|cap|maxcap), item (index in arcs, or the
#           pin), in_edge (rise|fall), i, j (index_1 and index_2 positions for arcs; for
#           maxcap i is the largest slew's index_1 position and j the position in the
#           sweep, maxcap_loads of index_2's top), pin (the ramped pin), slew_ps, load_ff,
#           ramp_ps ({start end} of the input ramp), values (dict param -> value for the
#           block), tstop_ps, tstep_ps (usfx::charlib::window), what (the item in
#           words): the plan's points. Arc points come first, then capacitance points,
#           then the max_capacitance sweep of each arc (when max_transition_ps is given).
#           A side pin that is not an input, an input without a side value, or a side
#           value that is not 0 or 1 is {USFX ARGS} naming the cell and arc.
proc ::usfx::charlib::points {cell inputs arcs caps vdd_v thresholds cap_slew_ps cap_load_ff max_transition_ps} {
    variable t0_ps
    set out {}
    set pt 0
    set items [::usfx::charlib::Items $cell $arcs $caps $cap_slew_ps $cap_load_ff $max_transition_ps]
    foreach it $items {
        dict with it {}
        if {$pin ni $inputs} {
            ::usfx::fail ARGS "charlib: cell $cell $what: $pin is not an input ([join $inputs { }])"
        }
        dict for {sp sv} $side {
            if {$sp ni $inputs || $sp eq $pin} {
                ::usfx::fail ARGS "charlib: cell $cell $what: side pin $sp is not another input"
            }
            if {$sv ni {0 1}} {
                ::usfx::fail ARGS "charlib: cell $cell $what: side value of $sp is \"$sv\", not 0 or 1"
            }
        }
        set fixed [dict create]
        foreach p $inputs {
            set l [string tolower $p]
            if {$p eq $pin} {
                dict set fixed r_$l 1
                dict set fixed s_$l 0
            } elseif {[dict exists $side $p]} {
                dict set fixed r_$l 0
                dict set fixed s_$l [expr {[dict get $side $p] ? $vdd_v : 0}]
            } else {
                ::usfx::fail ARGS "charlib: cell $cell $what: input $p has no side value"
            }
        }
        foreach edge {rise fall} {
            lassign [expr {$edge eq "rise" ? [list 0 $vdd_v] : [list $vdd_v 0]}] from to
            set full [::usfx::charlib::full_per_ps $cell $thresholds $edge]
            set ii 0
            foreach s $idx1 {
                set j 0
                foreach c $idx2 {
                    ::usfx::number "charlib: cell $cell $what: input slew (ps)" $s {0 {}}
                    ::usfx::number "charlib: cell $cell $what: load (fF)" $c {0 {}}
                    set vals [dict merge $fixed [dict create pt $pt slew_ps $s load_ff $c \
                                                     in_from $from in_to $to]]
                    set ramp [list $t0_ps [expr {$t0_ps + $s * $full}]]
                    if {$kind eq "maxcap"} {
                        set win [::usfx::charlib::window $s $c $full \
                            [::usfx::charlib::maxcap_settle_ps $c $top]]
                        set pi $i
                    } else {
                        set win [::usfx::charlib::window $s $c $full]
                        set pi $ii
                    }
                    lappend out [dict merge [dict create pt $pt kind $kind item $item \
                        what $what in_edge $edge i $pi j $j pin $pin slew_ps $s load_ff $c \
                        ramp_ps $ramp values $vals] $win]
                    incr pt
                    incr j
                }
                incr ii
            }
        }
    }
    return $out
}

# usfx::charlib::point_name --
#   Purpose: a point in words for messages. Pure.
proc ::usfx::charlib::point_name {p} {
    return "input [dict get $p in_edge] slew_ps=[dict get $p slew_ps] load_ff=[dict get $p load_ff]"
}

# usfx::charlib::out_edge --
#   Purpose: the edge an output makes over a waveform: it must start and end within
#            rail_tol*VDD of opposite rails. Pure.
#   Arguments: v (V), vdd_v, what (message). Result: rise|fall; {USFX MEAS} otherwise.
proc ::usfx::charlib::out_edge {v vdd_v what} {
    variable rail_tol
    set tol [expr {$rail_tol * $vdd_v}]
    set a [lindex $v 0]
    set b [lindex $v end]
    if {abs($a) <= $tol && abs($b - $vdd_v) <= $tol} { return rise }
    if {abs($a - $vdd_v) <= $tol && abs($b) <= $tol} { return fall }
    ::usfx::fail MEAS "$what: output goes from [::usfx::fmt 3 $a] V to [::usfx::fmt 3 $b] V, not rail to rail"
}

# usfx::charlib::measure_arc --
#   Purpose: delay and output transition of one arc point from its waveforms. Pure.
#   Arguments: wave (dict time_ps and node -> V), in_node, out_node, in_edge, vdd_v,
#              thresholds, what (message).
#   Result: dict out_edge delay_ps transition_ps. The delay runs from the input's delay
#           threshold to the output's first crossing of its own; the transition is the
#           output's first slew (times slew_derate). {USFX MEAS} naming what otherwise.
proc ::usfx::charlib::measure_arc {wave in_node out_node in_edge vdd_v thresholds what} {
    set t [dict get $wave time_ps]
    set vin [dict get $wave $in_node]
    set vout [dict get $wave $out_node]
    set oe [::usfx::charlib::out_edge $vout $vdd_v $what]
    set d [::usfx::measure::delay $t $vin $in_edge $vout $oe $vdd_v $thresholds first $what]
    set s [::usfx::measure::slew $t $vout $vdd_v $thresholds $oe first $what]
    return [dict create out_edge $oe delay_ps $d transition_ps $s]
}

# usfx::charlib::clip --
#   Purpose: the part of a waveform between two times, with values interpolated linearly
#            at both ends. Pure.
#   Arguments: t (ps, increasing), v, ta_ps, tb_ps (ta < tb, inside the waveform).
#   Result: list {t v} of the clipped waveform; {USFX MEAS} if the window is not inside.
proc ::usfx::charlib::clip {t v ta tb} {
    if {$ta >= $tb || $ta < [lindex $t 0] || $tb > [lindex $t end]} {
        ::usfx::fail MEAS "window [::usfx::fmt 3 $ta]-[::usfx::fmt 3 $tb] ps is not inside the waveform"
    }
    set tt {}
    set vv {}
    set tp {}
    set vp {}
    foreach ti $t vi $v {
        if {$tp ne ""} {
            foreach edge [list $ta $tb] {
                if {$tp < $edge && $ti > $edge} {
                    lappend tt $edge
                    lappend vv [expr {$vp + ($vi - $vp) * ($edge - $tp) / ($ti - $tp)}]
                }
            }
        }
        if {$ti >= $ta && $ti <= $tb} {
            lappend tt $ti
            lappend vv $vi
        }
        set tp $ti
        set vp $vi
    }
    return [list $tt $vv]
}

# usfx::charlib::measure_cap --
#   Purpose: input capacitance of one ramp of a pin: the charge into the pin while its
#            source ramps (from the ramp's start to its end) divided by the swing. Pure.
#            The window is the ramp's, so a rising and a falling ramp differ by the
#            Miller charge the cell's switching moves within it (over the whole run the
#            two charges would be equal: they join the same two states).
#   Arguments: wave, cur_node (current into the pin, 1 V = 1 A), in_edge, ramp_ps
#              ({start end} of the ramp), vdd_v, what.
#   Result: capacitance in fF (> 0); {USFX MEAS} naming what otherwise.
proc ::usfx::charlib::measure_cap {wave cur_node in_edge ramp_ps vdd_v what} {
    try {
        lassign [::usfx::charlib::clip [dict get $wave time_ps] [dict get $wave $cur_node] {*}$ramp_ps] t i
    } trap {USFX MEAS} {msg} {
        ::usfx::fail MEAS "$what: $msg"
    }
    set q_fc [::usfx::measure::charge $t $i]
    set c [expr {($in_edge eq "rise" ? $q_fc : -$q_fc) / $vdd_v}]
    if {$c <= 0} {
        ::usfx::fail MEAS "$what: charge into the pin [::usfx::fmt 4 $q_fc] fC has the wrong sign"
    }
    return $c
}

# usfx::charlib::assemble --
#   Purpose: tables, capacitances and max_capacitance from measured points. Pure.
#   Arguments: cell, arcs (as for points), caps (dict pin -> side), points (from
#              points, each with a key m: the dict measure_arc or measure_cap gave), where
#              (dict pt -> deck name, for messages), max_transition_ps (ps; empty when
#              the points hold no max_capacitance sweep).
#   Result: dict arcs (list of timing dicts in the order of arcs: related_pin timing_sense
#           timing_type index_1_ps index_2_ff cell_rise cell_fall rise_transition
#           fall_transition, ps), caps (dict pin -> capacitance_ff rise_capacitance_ff
#           fall_capacitance_ff), max_caps (dict output pin -> max_capacitance_ff
#           max_capacitance_at, as max_capacitance; empty without max_transition_ps). An
#           arc whose output edges disagree (not unate) or do not flip with the input edge,
#           in its tables or in its sweep, is {USFX CHAR} naming the cell, arc, point and
#           deck.
proc ::usfx::charlib::assemble {cell arcs caps points where max_transition_ps} {
    set byarc [dict create]
    set bysweep [dict create]
    set bycap [dict create]
    foreach p $points {
        switch -- [dict get $p kind] {
            arc    { dict lappend byarc [dict get $p item] $p }
            maxcap { dict lappend bysweep [dict get $p item] $p }
            default { dict set bycap [dict get $p item] [dict get $p in_edge] [dict get $p m] }
        }
    }
    if {$max_transition_ps eq "" && [dict size $bysweep]} {
        ::usfx::fail ARGS "charlib: cell $cell: max_capacitance sweep points without a max_transition"
    }
    set tout {}
    set curves [dict create]
    set k 0
    foreach a $arcs {
        set what "arc [dict get $a related_pin]->[dict get $a pin]"
        set i1 [dict get $a index_1_ps]
        set i2 [dict get $a index_2_ff]
        set sense ""
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
            set $tab [lrepeat [llength $i1] [lrepeat [llength $i2] {}]]
        }
        set sweep {}
        if {[dict exists $bysweep $k]} { set sweep [dict get $bysweep $k] }
        if {$max_transition_ps ne "" && ![llength $sweep]} {
            ::usfx::fail CHAR "cell $cell $what: no max_capacitance sweep"
        }
        set sweep_edges [dict create]
        foreach p [concat [dict get $byarc $k] $sweep] {
            set m [dict get $p m]
            set ie [dict get $p in_edge]
            set oe [dict get $m out_edge]
            set s [expr {$ie eq $oe ? "positive_unate" : "negative_unate"}]
            if {$sense eq ""} {
                set sense $s
            } elseif {$s ne $sense} {
                set pw [expr {[dict get $p kind] eq "maxcap" ? "$what max_capacitance sweep" : $what}]
                set pw "$pw [::usfx::charlib::point_name $p]"
                set deck [dict get $where [dict get $p pt]]
                ::usfx::ngspice::fail_point CHAR [dict create cell $cell arc $what point $pw deck $deck] \
                    "cell $cell $pw: output [dict get $m out_edge]s, so the arc is not $sense (deck $deck)"
            }
            if {[dict get $p kind] eq "maxcap"} {
                dict set sweep_edges $oe [dict get $p j] [list [dict get $p load_ff] [dict get $m transition_ps] [dict get $p slew_ps]]
                continue
            }
            lset cell_$oe [dict get $p i] [dict get $p j] [dict get $m delay_ps]
            lset ${oe}_transition [dict get $p i] [dict get $p j] [dict get $m transition_ps]
        }
        foreach c [::usfx::charlib::Curves $a $sweep_edges] { dict lappend curves [dict get $a pin] $c }
        lappend tout [dict create related_pin [dict get $a related_pin] \
            timing_sense $sense timing_type combinational \
            index_1_ps $i1 index_2_ff $i2 \
            cell_rise $cell_rise cell_fall $cell_fall \
            rise_transition $rise_transition fall_transition $fall_transition]
        incr k
    }
    set cout [dict create]
    dict for {pin -} $caps {
        set r [dict get $bycap $pin rise]
        set f [dict get $bycap $pin fall]
        dict set cout $pin [dict create capacitance_ff [expr {($r + $f) / 2.0}] \
            rise_capacitance_ff $r fall_capacitance_ff $f]
    }
    set mout [dict create]
    dict for {pin cs} $curves {
        dict set mout $pin [::usfx::charlib::output_limit $cell $pin $cs \
            [lmap a $arcs t $tout {if {[dict get $a pin] ne $pin} continue; set t}] $max_transition_ps]
    }
    return [dict create arcs $tout caps $cout sweeps $curves max_caps $mout]
}

# usfx::charlib::Curves (internal) --
#   Purpose: an arc's max_capacitance sweep as curves, one per output edge. Pure.
#   Arguments: a (the arc), sweep_edges (dict out edge -> j -> {load_ff transition_ps
#              slew_ps}).
#   Result: list of dicts related_pin edge slew_ps loads_ff transition_ps (loads in j order).
proc ::usfx::charlib::Curves {a sweep_edges} {
    set out {}
    dict for {oe byj} $sweep_edges {
        set loads {}
        set trans {}
        foreach j [lsort -integer [dict keys $byj]] {
            lassign [dict get $byj $j] c t slew
            lappend loads $c
            lappend trans $t
        }
        lappend out [dict create related_pin [dict get $a related_pin] \
            edge $oe slew_ps $slew loads_ff $loads transition_ps $trans]
    }
    return $out
}

# usfx::charlib::output_limit --
#   Purpose: max_capacitance of one output from its sweep curves and the transition
#            tables of its delay arcs (max_capacitance's rule; the top is the largest
#            index_2 load of those arcs). Pure.
#   Arguments: cell, pin, sweeps (curve dicts of the max_capacitance sweep), timings (the
#              output's delay timing dicts), max_transition_ps.
#   Result: as max_capacitance.
proc ::usfx::charlib::output_limit {cell pin sweeps timings max_transition_ps} {
    set top {}
    foreach t $timings {
        set m [tcl::mathfunc::max {*}[dict get $t index_2_ff]]
        if {$top eq "" || $m > $top} { set top $m }
    }
    if {$top eq ""} {
        ::usfx::fail ARGS "charlib: cell $cell output $pin: max_capacitance needs the output's tables"
    }
    return [::usfx::charlib::max_capacitance $cell $pin $sweeps $max_transition_ps $top $timings]
}

# usfx::charlib::round_down --
#   Purpose: x rounded down to a multiple of step, where step is 1/q for a whole q (0.001:
#            q = 1000), without the float error of x * q (82.407 stays 82.407). Pure.
#   Result: the multiple (n / q), as a double; {USFX ARGS} for another step.
proc ::usfx::charlib::round_down {x step} {
    set q [expr {round(1.0 / $step)}]
    if {$q < 1 || abs($q * $step - 1.0) > 1e-12} {
        ::usfx::fail ARGS "charlib::round_down: step $step is not 1/n for a whole n"
    }
    set n [expr {entier(floor($x * $q))}]
    while {($n + 1) / double($q) <= $x} { incr n }
    while {$n / double($q) > $x} { incr n -1 }
    return [expr {$n / double($q)}]
}

# usfx::charlib::max_capacitance --
#   Purpose: THE max_capacitance rule of Usfx (the one place it is written and applied).
#            Pure. For an output with timing arcs, max_capacitance is the smallest load at
#            which any output transition of that output (rise_transition or
#            fall_transition, of any arc) at the largest index_1 slew reaches the library's
#            max_transition, over the max_capacitance sweep (curves). It never exceeds
#            index_2's top: the tables hold nothing above it, and a limit there would be
#            extrapolated (max_capacitance_at then says limit index_2). And no table point
#            inside the limits may have a transition above max_transition: where one does
#            (a smaller slew whose transition is the larger), max_capacitance is lowered
#            to just below that point's load (max_capacitance_at says limit table). Each
#            curve (transition against load, one arc, one output edge) is linear between
#            its points: its load is interpolated linearly in the first bracketing pair
#            (below the limit at one load, at or above it at the next; a point exactly at
#            the limit is that load). The result is rounded down to maxcap_round_ff (0.001
#            fF). A curve already at or over the limit at its lowest load is an error
#            (max_capacitance below the sweep), never a default.
#   Arguments: cell, pin (output, for messages), curves (list of dicts related_pin, edge
#              (rise|fall: the output transition), slew_ps, loads_ff (increasing),
#              transition_ps (one per load, ps)), max_transition_ps (ps), top_ff (index_2's
#              top, fF), optional timings (the output's delay timing dicts: their table
#              points are checked as above).
#   Result: dict max_capacitance_ff (fF) max_capacitance_at (dict limit max_transition
#           slew_ps edge related_pin: the transition that reached it; limit index_2
#           load_ff: the table's top; limit table slew_ps edge related_pin load_ff: a table
#           point over max_transition). {USFX CHAR} naming the cell, the output and the
#           curve when a curve starts over the limit; {USFX ARGS} for malformed curves.
proc ::usfx::charlib::max_capacitance {cell pin curves max_transition_ps top_ff {timings {}}} {
    variable maxcap_round_ff
    set where "cell $cell output $pin"
    set lim [::usfx::number "$where: max_transition (ps)" $max_transition_ps {0 {}}]
    ::usfx::number "$where: index_2 top (fF)" $top_ff {0 {}}
    if {![llength $curves]} {
        ::usfx::fail ARGS "$where: max_capacitance: no transition sweep"
    }
    foreach c $curves {
        foreach key {related_pin edge slew_ps loads_ff transition_ps} {
            if {![dict exists $c $key]} { ::usfx::fail ARGS "$where: max_capacitance: a curve has no $key" }
        }
        set loads [dict get $c loads_ff]
        set trans [dict get $c transition_ps]
        if {[llength $loads] < 2 || [llength $loads] != [llength $trans]} {
            ::usfx::fail ARGS "$where: max_capacitance: a curve needs as many transitions as loads, at least 2"
        }
        set prev {}
        foreach x $loads t $trans {
            ::usfx::number "$where: max_capacitance: load (fF)" $x
            ::usfx::number "$where: max_capacitance: transition (ps)" $t
            if {$prev ne "" && $x <= $prev} {
                ::usfx::fail ARGS "$where: max_capacitance: loads do not increase at $x fF"
            }
            set prev $x
        }
    }
    foreach t $timings {
        ::usfx::charlib::Check_transitions $where $t
    }
    set best [list $top_ff [dict create limit index_2 load_ff $top_ff]]
    foreach c $curves {
        dict with c {}
        set name "$edge transition (arc $related_pin->$pin, slew [::usfx::fmt 1 $slew_ps] ps)"
        if {[lindex $transition_ps 0] >= $lim} {
            ::usfx::fail CHAR "$where: max_capacitance is below the sweep: the $name is already [::usfx::fmt 1 [lindex $transition_ps 0]] ps at the lowest load [::usfx::fmt 3 [lindex $loads_ff 0]] fF, at or over max_transition [::usfx::fmt 1 $lim] ps"
        }
        for {set j 1} {$j < [llength $loads_ff]} {incr j} {
            set t1 [lindex $transition_ps $j]
            if {$t1 < $lim} continue
            set c1 [lindex $loads_ff $j]
            if {$t1 == $lim} {
                set x $c1
            } else {
                set c0 [lindex $loads_ff $j-1]
                set t0 [lindex $transition_ps $j-1]
                set x [expr {$c0 + ($lim - $t0) / ($t1 - $t0) * ($c1 - $c0)}]
            }
            if {$x < [lindex $best 0]} {
                set best [list $x [dict create limit max_transition slew_ps $slew_ps edge $edge related_pin $related_pin]]
            }
            break
        }
    }
    set mc [::usfx::charlib::round_down [lindex $best 0] $maxcap_round_ff]
    set at [lindex $best 1]
    foreach t $timings {
        foreach edge {rise fall} {
            foreach s [dict get $t index_1_ps] row [dict get $t ${edge}_transition] {
                if {$s > $lim} continue
                foreach y [dict get $t index_2_ff] v $row {
                    if {$v > $lim && $y <= $mc} {
                        set mc [::usfx::charlib::round_down [expr {$y - $maxcap_round_ff}] $maxcap_round_ff]
                        set at [dict create limit table slew_ps $s edge $edge \
                            related_pin [dict get $t related_pin] load_ff $y]
                    }
                }
            }
        }
    }
    return [dict create max_capacitance_ff $mc max_capacitance_at $at]
}

# usfx::charlib::Check_transitions (internal) --
#   Purpose: a delay arc's transition tables as max_capacitance reads them, checked
#            before it does: a garbled table (a missing index, row or value, one that is
#            no finite number, a shape other than index_1 x index_2) is never read as a
#            table within the limits. Pure.
#   Arguments: where (cell and output, for messages), t (timing dict related_pin
#              index_1_ps index_2_ff rise_transition fall_transition).
#   Result: empty; {USFX ARGS} naming the arc, the table and the point.
proc ::usfx::charlib::Check_transitions {where t} {
    foreach key {related_pin index_1_ps index_2_ff rise_transition fall_transition} {
        if {![dict exists $t $key]} { ::usfx::fail ARGS "$where: max_capacitance: a delay arc has no $key" }
    }
    set arc "arc [dict get $t related_pin]"
    set i1 [dict get $t index_1_ps]
    set i2 [dict get $t index_2_ff]
    if {![llength $i1] || ![llength $i2]} {
        ::usfx::fail ARGS "$where: max_capacitance: $arc has an empty index"
    }
    foreach s $i1 { ::usfx::number "$where: max_capacitance: $arc index_1 (ps)" $s }
    foreach y $i2 { ::usfx::number "$where: max_capacitance: $arc index_2 (fF)" $y }
    foreach edge {rise fall} {
        set rows [dict get $t ${edge}_transition]
        if {[llength $rows] != [llength $i1]} {
            ::usfx::fail ARGS "$where: max_capacitance: $arc ${edge}_transition has [llength $rows] rows, index_1 [llength $i1] points"
        }
        foreach s $i1 row $rows {
            if {[llength $row] != [llength $i2]} {
                ::usfx::fail ARGS "$where: max_capacitance: $arc ${edge}_transition at $s ps has [llength $row] values, index_2 [llength $i2] points"
            }
            foreach y $i2 v $row {
                ::usfx::number "$where: max_capacitance: $arc ${edge}_transition at $s ps, $y fF" $v
            }
        }
    }
    return
}

# usfx::charlib::cell_dict --
#   Purpose: the cell dict the Liberty writer takes (lib/usfx/models/liberty.tcl). Pure.
#   Arguments: -name CELL (Liberty cell name), -area_um2 A, -caps DICT (input pin ->
#              capacitance dict, in pin order), -outputs LIST (of dicts name, function,
#              timing: list of timing dicts, and for an output with timing
#              max_capacitance_ff (fF, > 0) and max_capacitance_at, as max_capacitance
#              gives them), -latch DICT ({enable PIN data_in PIN}, or empty for none),
#              -pg DICT (pg_pins related_power_pin related_ground_pin, as pg_pins gives),
#              -leakage DICT (leakage: list of {when W value_nw P}, cell_leakage_power_nw),
#              -input_timing DICT (input pin -> list of constraint timing dicts; may be
#              empty).
#   Result: dict name area_um2 pg_pins leakage cell_leakage_power_nw pins [latch]. Inputs
#           come first, then outputs; every signal pin relates to the cell's power and
#           ground rails; a latch's enable is a clock (clock true). An output with timing
#           but no max_capacitance_ff or max_capacitance_at is {USFX ARGS}; without timing
#           they are written only when given.
proc ::usfx::charlib::cell_dict {args} {
    set o [::usfx::keys charlib::cell_dict $args {
        name required area_um2 required caps required outputs required latch {default {}}
        pg required leakage required input_timing {default {}}}]
    set name [dict get $o name]
    ::usfx::number "charlib::cell_dict: cell $name area (um^2)" [dict get $o area_um2] {0 {}}
    set pg [dict get $o pg]
    set rails [dict create related_power_pin [dict get $pg related_power_pin] \
        related_ground_pin [dict get $pg related_ground_pin]]
    set enable [expr {[dict get $o latch] ne "" ? [dict get $o latch enable] : ""}]
    set pins {}
    dict for {pin c} [dict get $o caps] {
        set pd [dict create name $pin direction input]
        if {$pin eq $enable} { dict set pd clock true }
        foreach key {capacitance_ff rise_capacitance_ff fall_capacitance_ff} {
            if {![dict exists $c $key]} {
                ::usfx::fail ARGS "charlib::cell_dict: cell $name pin $pin has no $key"
            }
            dict set pd $key [dict get $c $key]
        }
        set pd [dict merge $pd $rails]
        if {[dict exists [dict get $o input_timing] $pin]} {
            dict set pd timing [dict get $o input_timing $pin]
        }
        lappend pins $pd
    }
    foreach pin [dict keys [dict get $o input_timing]] {
        if {![dict exists [dict get $o caps] $pin]} {
            ::usfx::fail ARGS "charlib::cell_dict: cell $name: constraint arcs on $pin, which is not an input"
        }
    }
    foreach out [dict get $o outputs] {
        foreach key {name function} {
            if {![dict exists $out $key]} {
                ::usfx::fail ARGS "charlib::cell_dict: cell $name output has no $key"
            }
        }
        set pd [dict create name [dict get $out name] direction output function [dict get $out function]]
        set timing {}
        if {[dict exists $out timing]} { set timing [dict get $out timing] }
        foreach key {max_capacitance_ff max_capacitance_at} {
            if {[llength $timing] && ![dict exists $out $key]} {
                ::usfx::fail ARGS "charlib::cell_dict: cell $name output [dict get $out name] has timing but no $key"
            }
        }
        if {[dict exists $out max_capacitance_ff]} {
            set mc [dict get $out max_capacitance_ff]
            ::usfx::number "charlib::cell_dict: cell $name output [dict get $out name] max_capacitance (fF)" $mc {0 {}}
            if {$mc <= 0} {
                ::usfx::fail ARGS "charlib::cell_dict: cell $name output [dict get $out name] max_capacitance $mc fF is not positive"
            }
            dict set pd max_capacitance_ff $mc
        }
        if {[dict exists $out max_capacitance_at]} {
            dict set pd max_capacitance_at [dict get $out max_capacitance_at]
        }
        set pd [dict merge $pd $rails]
        dict set pd timing $timing
        lappend pins $pd
    }
    set cd [dict create name $name area_um2 [dict get $o area_um2] pg_pins [dict get $pg pg_pins] \
        leakage [dict get $o leakage leakage] \
        cell_leakage_power_nw [dict get $o leakage cell_leakage_power_nw] pins $pins]
    if {[dict get $o latch] ne ""} {
        dict set cd latch [dict get $o latch]
    }
    return $cd
}

# usfx::charlib::median_rel_error_pct --
#   Purpose: median of the absolute relative errors of a table against a reference
#            table of the same shape. Pure.
#   Arguments: ref, got (lists of rows, or flat lists; same shape).
#   Result: percent (>= 0). A shape mismatch or a zero reference value is {USFX ARGS}.
proc ::usfx::charlib::median_rel_error_pct {ref got} {
    set r [join $ref]
    set g [join $got]
    if {[llength $r] != [llength $g] || [llength $r] == 0
        || [llength $ref] != [llength $got]} {
        ::usfx::fail ARGS "charlib::median_rel_error_pct: tables differ in shape"
    }
    set errs {}
    foreach a $r b $g {
        ::usfx::number "charlib::median_rel_error_pct: reference" $a
        ::usfx::number "charlib::median_rel_error_pct: value" $b
        if {$a == 0} {
            ::usfx::fail ARGS "charlib::median_rel_error_pct: reference value 0"
        }
        lappend errs [expr {abs([::usfx::error_pct $b $a "charlib::median_rel_error_pct"])}]
    }
    return [::usfx::median $errs]
}

# usfx::charlib::kit_compare --
#   Purpose: the Liberty gate of one cell (the job's limit is the spec's
#            gate.liberty_median_extracted_pct): its delay arcs (combinational,
#            rising_edge, falling_edge) must be the kit's, and every delay and transition
#            table of them is held to the kit's table of the same arc at the same index
#            points by the median of the absolute relative errors (median_rel_error_pct).
#            Pure but for lookup. Constraint tables (setup, hold, min_pulse_width) are not
#            compared: Usfx's criteria for them are its own (usfx::seqchar), not the kit's.
#   Arguments: cell (cell dict, as cell_dict), lookup (command prefix; called with pin
#              related_pin timing_type table index_1_ps index_2_ff, it gives the kit's
#              rows at those points; a table it cannot give is an error, never a pass),
#              kit_arcs (the kit's delay arcs of the cell, "RELATED->PIN TYPE",
#              usfx::kit::arcs), limit_pct.
#   Result: dict tables (list of dicts arc table median_pct, in the cell's order),
#           worst_pct and worst (arc and table; 0 and "" for a cell with no delay table),
#           unmatched (the arcs only one side has, each "RELATED->PIN TYPE: only in
#           Usfx|the kit"), pass (1 when nothing is unmatched and worst_pct <= limit_pct).
proc ::usfx::charlib::kit_compare {cell lookup kit_arcs limit_pct} {
    set types {combinational rising_edge falling_edge}
    set tables {}
    set ours {}
    set worst 0.0
    set wname ""
    foreach p [dict get $cell pins] {
        if {[dict get $p direction] ne "output" || ![dict exists $p timing]} continue
        foreach t [dict get $p timing] {
            set type [dict get $t timing_type]
            if {$type ni $types} continue
            set arc "[dict get $t related_pin]->[dict get $p name] $type"
            lappend ours $arc
            if {$arc ni $kit_arcs} continue
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                set ref [{*}$lookup [dict get $p name] [dict get $t related_pin] $type $tab \
                    [dict get $t index_1_ps] [dict get $t index_2_ff]]
                set e [::usfx::charlib::median_rel_error_pct $ref [dict get $t $tab]]
                lappend tables [dict create arc $arc table $tab median_pct $e]
                if {$e > $worst || $wname eq ""} {
                    set worst $e
                    set wname "$arc $tab"
                }
            }
        }
    }
    set unmatched {}
    foreach a $ours { if {$a ni $kit_arcs} { lappend unmatched "$a: only in Usfx" } }
    foreach a $kit_arcs { if {$a ni $ours} { lappend unmatched "$a: only in the kit" } }
    return [dict create tables $tables worst_pct $worst worst $wname unmatched $unmatched \
        pass [expr {![llength $unmatched] && $worst <= $limit_pct}]]
}

# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

# usfx::charlib::run_cell --
#   Purpose: characterise arcs and pin capacitances of one cell: plan (Plan: the points),
#            simulate (Simulate: usfx::ngspice::run_points), measure (Measure), a finer
#            round for the points whose output edge the step resolves too coarsely, then
#            assemble (assemble).
#   Arguments: -kit KIT (dict from usfx::kit::locate), -netlist PATH (SPICE file holding
#              the cell's .subckt: the kit's plain netlist or an extracted one), -cell CELL
#              (short name), -subckt NAME (default LIBRARY__CELL), -ports LIST (subckt
#              port order), -outputs LIST (output pins), -arcs LIST (dicts related_pin,
#              pin, side {PIN 0|1 ...}, index_1_ps, index_2_ff), -caps DICT (pin -> side),
#              -dir RUNDIR, -workers N, -vdd_v V, -temp_c C, -thresholds DICT,
#              -corner NAME (the models section), -max_transition_ps PS (the library's
#              max_transition: every arc's max_capacitance sweep runs in the same call;
#              empty, given on purpose, for none), -cap_slew_ps, -cap_load_ff.
#   Result: dict arcs (timing dicts, ps) caps (pin -> capacitance dict, fF) max_caps
#           (output pin -> max_capacitance_ff max_capacitance_at), as assemble. Errors
#           name the cell, arc or pin, point and deck, in the text and as data (-usfx
#           {cell arc point deck}): {USFX SPICE} from the runner, {USFX CHAR} for a
#           measurement that fails ({USFX MEAS} in measure_arc, measure_cap) or a verdict;
#           any other error as it was raised.
proc ::usfx::charlib::run_cell {args} {
    variable cap_slew_ps
    variable cap_load_ff
    set o [::usfx::keys charlib::run_cell $args [dict create \
        kit required netlist required cell required subckt {default {}} ports required \
        outputs required arcs {default {}} caps {default {}} dir required workers required \
        vdd_v required temp_c required thresholds required corner required \
        max_transition_ps required \
        cap_slew_ps [list default $cap_slew_ps] cap_load_ff [list default $cap_load_ff]]]
    set ctx [::usfx::charlib::Plan $o]
    set pts [dict get $ctx points]
    set dir [dict get $o dir]
    # Every point once; then the points whose output edge the step resolves too coarsely
    # (coarse) once more at a finer step; none may be left coarse after that.
    foreach {round rdir} [list "" $dir fine [file join $dir fine]] {
        set todo [expr {$round eq "" ? $pts
                        : [lmap ns [::usfx::charlib::coarse $pts] {::usfx::charlib::refine [lindex $pts [lindex $ns 0]] [lindex $ns 1]}]}]
        if {![llength $todo]} break
        foreach p [::usfx::charlib::Measure $ctx [::usfx::charlib::Simulate $ctx $todo $rdir $round]] {
            lset pts [dict get $p pt] $p
        }
    }
    set cell [dict get $o cell]
    foreach ns [::usfx::charlib::coarse $pts] {
        set p [lindex $pts [lindex $ns 0]]
        set what "[dict get $p what] [::usfx::charlib::point_name $p]"
        ::usfx::ngspice::fail_point CHAR [dict create cell $cell arc [dict get $p what] point $what deck [dict get $p deck]] \
            "cell $cell $what: the output transition [::usfx::fmt 2 [dict get $p m transition_ps]] ps is resolved by fewer than $::usfx::charlib::min_steps_per_transition steps of [dict get $p tstep_ps] ps (deck [dict get $p deck])"
    }
    set where [dict create]
    foreach p $pts { dict set where [dict get $p pt] [dict get $p deck] }
    return [::usfx::charlib::assemble $cell [dict get $o arcs] [dict get $o caps] $pts $where \
        [dict get $o max_transition_ps]]
}

# usfx::charlib::Plan (internal) --
#   Purpose: run_cell's plan: its arguments checked, the cell's points, the deck's values
#            and probes.
#   Arguments: o (run_cell's parsed keys).
#   Result: dict (the plan) cell arcs vdd_v thresholds values (the deck's placeholders)
#           inputs (signal inputs) probes workers points (usfx::charlib::points: the
#           plan's points, keys written down there). {USFX ARGS} as run_cell.
proc ::usfx::charlib::Plan {o} {
    dict with o {}
    if {$subckt eq ""} { set subckt [::usfx::cells::full_name [dict get $kit library] $cell] }
    if {![file exists $netlist]} {
        ::usfx::fail ARGS "charlib: cell $cell: no netlist $netlist"
    }
    ::usfx::number "charlib: cell $cell: vdd_v" $vdd_v {0 {}}
    foreach a $arcs {
        if {[dict get $a pin] ni $outputs} {
            ::usfx::fail ARGS "charlib: cell $cell arc [dict get $a related_pin]->[dict get $a pin]: [dict get $a pin] is not an output"
        }
    }
    set r [::usfx::charlib::roles $cell $ports $outputs]
    set inputs [dict get $r inputs]
    set pts [::usfx::charlib::points $cell $inputs $arcs $caps $vdd_v $thresholds $cap_slew_ps $cap_load_ff $max_transition_ps]
    if {![llength $pts]} {
        ::usfx::fail ARGS "charlib: cell $cell: nothing to characterise"
    }
    set values [::usfx::charlib::deck_values [dict create models_file [dict get $kit models_file] \
        corner $corner netlist [file normalize $netlist] subckt $subckt cell $cell ports $ports \
        outputs $outputs vdd_v $vdd_v temp_c $temp_c thresholds $thresholds]]
    set probes {}
    foreach p $inputs { lappend probes [::usfx::charlib::node $p] [::usfx::charlib::cur_node $p] }
    foreach p [dict get $r outputs] { lappend probes [::usfx::charlib::node $p] }
    return [dict create cell $cell arcs $arcs vdd_v $vdd_v thresholds $thresholds values $values \
        inputs $inputs probes $probes workers $workers points $pts]
}

# usfx::charlib::Simulate (internal) --
#   Purpose: run points of a cell (any subset of its points, each its own block) in one
#            usfx::ngspice::run_points call.
#   Arguments: ctx (Plan's dict), pts (plan's points), dir (run folder), label (names the
#              round in the deck's name: "" or e.g. fine).
#   Result: the points, each with wave, deck and folder added (a simulated point: as
#           run_points gives). Errors as run_points: "cell CELL WHAT POINT: ..." with
#           -usfx {cell arc point pt deck folder}.
proc ::usfx::charlib::Simulate {ctx pts dir label} {
    set tpl cell.sp.tpl
    set run [lmap p $pts {
        dict create pt [dict get $p pt] what "[dict get $p what] [::usfx::charlib::point_name $p]" \
            arc [dict get $p what] values [dict get $p values] tstop_ps [dict get $p tstop_ps] \
            tstep_ps [dict get $p tstep_ps]
    }]
    set res [::usfx::ngspice::run_points -cell [dict get $ctx cell] -dir $dir \
        -name [string trim "$tpl $label"] -template [::usfx::deck::read $tpl] -values [dict get $ctx values] \
        -points $run -params [::usfx::charlib::params [dict get $ctx inputs]] \
        -probes [dict get $ctx probes] -workers [dict get $ctx workers]]
    return [lmap p $pts r $res {
        dict merge $p [dict create wave [dict get $r wave] deck [dict get $r deck] folder [dict get $r folder]]
    }]
}

# usfx::charlib::Measure (internal) --
#   Purpose: measure simulated points: an arc or max_capacitance point by measure_arc, a
#            capacitance point by measure_cap.
#   Arguments: ctx (Plan's dict), sims (simulated points, Simulate's).
#   Result: the points with m (measure_arc's or measure_cap's result) and without their
#           wave (a measured point). A measurement that fails ({USFX MEAS}) is {USFX CHAR}
#           naming the cell, point and deck, with -usfx {cell arc point deck}
#           (usfx::charlib::measured); any other error is raised as it was.
proc ::usfx::charlib::Measure {ctx sims} {
    set cell [dict get $ctx cell]
    set vdd_v [dict get $ctx vdd_v]
    set thresholds [dict get $ctx thresholds]
    return [lmap p $sims {
        set pw "[dict get $p what] [::usfx::charlib::point_name $p]"
        set what "cell $cell $pw"
        set wave [dict get $p wave]
        set data [dict create cell $cell arc [dict get $p what] point $pw deck [dict get $p deck]]
        dict set p m [::usfx::charlib::measured $data {
            if {[dict get $p kind] in {arc maxcap}} {
                set a [lindex [dict get $ctx arcs] [dict get $p item]]
                ::usfx::charlib::measure_arc $wave [::usfx::charlib::node [dict get $a related_pin]] \
                    [::usfx::charlib::node [dict get $a pin]] [dict get $p in_edge] $vdd_v $thresholds $what
            } else {
                ::usfx::charlib::measure_cap $wave [::usfx::charlib::cur_node [dict get $p pin]] \
                    [dict get $p in_edge] [dict get $p ramp_ps] $vdd_v $what
            }
        }]
        dict remove $p wave
    }]
}

# usfx::charlib::measured --
#   Purpose: THE rule for a measurement's error in the cell characterisers: a measurement
#            that fails ({USFX MEAS}) is a characterisation failure, {USFX CHAR}, its
#            text followed by " (deck DECK)" and its options carrying -usfx data; any other
#            error (ARGS, SPICE, a Tcl error from a bug) is raised as it was, errorcode and
#            errorinfo kept.
#   Arguments: data (dict cell arc point deck), script (run in the caller's frame).
#   Result: the script's result.
proc ::usfx::charlib::measured {data script} {
    try {
        return [uplevel 1 $script]
    } trap {USFX MEAS} {msg} {
        return -code error -errorcode {USFX CHAR} -usfx $data "$msg (deck [dict get $data deck])"
    }
}

# usfx::charlib::coarse --
#   Purpose: THE step rule's check, after a point ran: the points whose output transition
#            (20-80%) spans fewer than min_steps_per_transition of their time steps, with
#            the step they run again at (the transition over fine_steps_per_transition,
#            three significant digits, rounded down). Pure.
#   Arguments: pts (measured points: key m with transition_ps; capacitance points, which
#              measure no output edge, are left out).
#   Result: list of {pt step_ps}.
proc ::usfx::charlib::coarse {pts} {
    variable fine_steps_per_transition
    set out {}
    foreach p $pts {
        if {[dict get $p kind] ni {arc maxcap}} continue
        set t [dict get $p m transition_ps]
        if {[::usfx::charlib::resolved [dict get $p tstep_ps] $t]} continue
        set step [expr {$t / $fine_steps_per_transition}]
        set e [expr {int(floor(log10($step))) - 2}]
        lappend out [list [dict get $p pt] [expr {floor($step / 10.0 ** $e) * 10.0 ** $e}]]
    }
    return $out
}

# usfx::charlib::resolved --
#   Purpose: THE step rule: does a time step (ps) resolve an output transition (ps, 20-80%)
#            by at least min_steps_per_transition steps? Pure. (usfx::seqchar applies it
#            to the latch's enable arc.)
proc ::usfx::charlib::resolved {step_ps transition_ps} {
    variable min_steps_per_transition
    return [expr {$step_ps * $min_steps_per_transition <= $transition_ps}]
}

# usfx::charlib::refine --
#   Purpose: a point with a finer time step (ps) and the same end, rounded up to a whole
#            number of steps; its measurement is dropped. Pure.
proc ::usfx::charlib::refine {p step_ps} {
    set stop [expr {round(ceil([dict get $p tstop_ps] / $step_ps)) * $step_ps}]
    return [dict remove [dict merge $p [dict create tstep_ps $step_ps tstop_ps $stop]] m]
}

# usfx::charlib::Common (internal) --
#   Purpose: the key spec shared by arc, pin_caps and cell (usfx::keys form). Pure.
proc ::usfx::charlib::Common {} {
    return {kit required netlist required cell required subckt {default {}} ports required
        dir required workers required vdd_v required temp_c required
        thresholds required corner required}
}
# usfx::charlib::CommonArgs (internal) --
#   Purpose: the run_cell arguments of the shared keys, from a parsed key dict. Pure.
#   Arguments: o (parsed keys), optional keys (the keys to pass; default all shared ones),
#              optional over (dict key -> value replacing o's).
proc ::usfx::charlib::CommonArgs {o {keys {kit netlist cell subckt ports dir workers vdd_v temp_c thresholds corner}} {over {}}} {
    set o [dict merge $o $over]
    set out {}
    foreach k $keys {
        lappend out -$k [dict get $o $k]
    }
    return $out
}

# usfx::charlib::arc --
#   Purpose: characterise one timing arc.
#   Arguments: the run_cell keys -kit -netlist -cell [-subckt] -ports -dir [-workers]
#              [-vdd_v] [-temp_c] -thresholds [-corner], and -related_pin A -pin X
#              -side {PIN 0|1 ...} -index_1_ps {slews} -index_2_ff {loads}.
#   Result: timing dict related_pin timing_sense timing_type index_1_ps index_2_ff
#           cell_rise cell_fall rise_transition fall_transition (ps; rows = index_1).
#           No max_capacitance sweep (a pin's limit, see cell).
proc ::usfx::charlib::arc {args} {
    set o [::usfx::keys charlib::arc $args [dict merge [::usfx::charlib::Common] {
        related_pin required pin required side {default {}} index_1_ps required index_2_ff required}]]
    set a [dict create related_pin [dict get $o related_pin] pin [dict get $o pin] \
        side [dict get $o side] index_1_ps [dict get $o index_1_ps] index_2_ff [dict get $o index_2_ff]]
    set r [::usfx::charlib::run_cell {*}[::usfx::charlib::CommonArgs $o] \
        -outputs [list [dict get $o pin]] -arcs [list $a] -max_transition_ps {}]
    return [lindex [dict get $r arcs] 0]
}

# usfx::charlib::pin_caps --
#   Purpose: input capacitance of one pin (charge into it over a rising and a falling
#            ramp of -slew_ps, divided by VDD; outputs loaded with -load_ff).
#   Arguments: the run_cell keys, and -pin P -side {PIN 0|1 ...} -outputs LIST
#              [-slew_ps] [-load_ff].
#   Result: dict capacitance_ff (mean) rise_capacitance_ff fall_capacitance_ff.
proc ::usfx::charlib::pin_caps {args} {
    variable cap_slew_ps
    variable cap_load_ff
    set o [::usfx::keys charlib::pin_caps $args [dict merge [::usfx::charlib::Common] [dict create \
        pin required side {default {}} outputs required \
        slew_ps [list default $cap_slew_ps] load_ff [list default $cap_load_ff]]]]
    set r [::usfx::charlib::run_cell {*}[::usfx::charlib::CommonArgs $o] \
        -outputs [dict get $o outputs] -caps [dict create [dict get $o pin] [dict get $o side]] \
        -max_transition_ps {} -cap_slew_ps [dict get $o slew_ps] -cap_load_ff [dict get $o load_ff]]
    return [dict get $r caps [dict get $o pin]]
}

# usfx::charlib::cell --
#   Purpose: characterise a whole cell by its plan and give the Liberty writer's cell
#            dict: every combinational arc, pin capacitance and max_capacitance sweep in
#            one ngspice run; a latch's sequential arcs (usfx::seqchar::latch); the
#            leakage of every state (usfx::leakage::cell); its pg pins.
#   Arguments: the run_cell keys, and -dc_netlist PATH (the netlist of the leakage
#              decks, default -netlist: the cell's transistors without their parasitic R
#              and C, which carry no DC current of their own; on the RC netlists ngspice's
#              supply currents of a state wander over the transient by up to 3e-5 nA,
#              above the leakage check's allowance, measured 2026-12-17), -area_um2 A, -name LIBNAME (Liberty cell name,
#              default the subckt name), -max_transition_ps PS (required: the library's
#              max_transition, from which every output's max_capacitance is
#              characterised; see max_capacitance), -index_1_ps LIST (input transitions)
#              and -index_2_ff LIST (loads) of every delay table (required for a cell with
#              outputs: the kit's breakpoints or a subset), and for a latch
#              -constraint_index_ps LIST (setup/hold: enable and data transitions) and
#              -mpw_index_ps LIST (min_pulse_width: enable transitions).
#   Result: cell dict as cell_dict; each output with timing carries max_capacitance_ff
#           and max_capacitance_at.
proc ::usfx::charlib::cell {args} {
    variable seq_load_ff
    variable seq_degrade_pct
    variable seq_rounds
    package require usfx::seqchar
    package require usfx::leakage
    set o [::usfx::keys charlib::cell $args [dict merge [::usfx::charlib::Common] {
        area_um2 required name {default {}} max_transition_ps required dc_netlist {default {}}
        index_1_ps required index_2_ff required constraint_index_ps {default {}}
        mpw_index_ps {default {}}}]]
    set maxtr [::usfx::number "charlib::cell: max_transition (ps)" [dict get $o max_transition_ps] {0 {}}]
    set cell [dict get $o cell]
    set pl [::usfx::cells::plan $cell]
    set outputs [dict keys [dict get $pl outputs]]
    if {[llength $outputs] && (![llength [dict get $o index_1_ps]] || ![llength [dict get $o index_2_ff]])} {
        ::usfx::fail ARGS "charlib::cell: cell $cell: the tables' index_1_ps and index_2_ff are empty"
    }
    set arcs [lmap a [dict get $pl arcs] {
        dict merge $a [dict create index_1_ps [dict get $o index_1_ps] index_2_ff [dict get $o index_2_ff]]
    }]
    set r [::usfx::charlib::run_cell {*}[::usfx::charlib::CommonArgs $o] \
        -outputs $outputs -arcs $arcs -caps [dict get $pl caps] \
        -max_transition_ps [expr {[llength $arcs] ? $maxtr : ""}]]
    set subckt [dict get $o subckt]
    if {$subckt eq ""} { set subckt [::usfx::cells::full_name [dict get $o kit library] $cell] }
    set timing [dict create]
    foreach a $arcs t [dict get $r arcs] { dict lappend timing [dict get $a pin] $t }
    set input_timing [dict create]
    if {[dict exists $pl seq]} {
        set sq [dict get $pl seq]
        foreach key {constraint_index_ps mpw_index_ps} {
            if {![llength [dict get $o $key]]} {
                ::usfx::fail ARGS "charlib::cell: cell $cell is a latch: -$key is empty"
            }
        }
        set s [::usfx::seqchar::latch {*}[::usfx::charlib::CommonArgs $o \
                {kit netlist cell subckt ports dir workers vdd_v temp_c thresholds corner} \
                [dict create subckt $subckt dir [file join [dict get $o dir] seq]]] \
            -enable [dict get $sq enable] -data [dict get $sq data] -output [dict get $sq output] \
            -index_1_ps [dict get $o index_1_ps] -index_2_ff [dict get $o index_2_ff] \
            -constraint_index_ps [dict get $o constraint_index_ps] -mpw_index_ps [dict get $o mpw_index_ps] \
            -constraint_load_ff $seq_load_ff -degrade_pct $seq_degrade_pct -rounds $seq_rounds]
        dict lappend timing [dict get $sq output] [dict get $s enable_arc]
        dict set input_timing [dict get $sq data] [list [dict get $s setup] [dict get $s hold]]
        dict set input_timing [dict get $sq enable] [list [dict get $s mpw]]
    }
    set outs {}
    dict for {pin fn} [dict get $pl outputs] {
        set od [dict create name $pin function $fn]
        set ts [expr {[dict exists $timing $pin] ? [dict get $timing $pin] : {}}]
        if {[llength $ts]} {
            set od [dict merge $od [::usfx::charlib::output_limit $cell $pin \
                [dict get $r sweeps $pin] $ts $maxtr]]
        }
        dict set od timing $ts
        lappend outs $od
    }
    set caps [dict create]
    foreach pin [dict get $pl inputs] { dict set caps $pin [dict get $r caps $pin] }
    set latch [expr {[dict exists $pl latch] ? [dict get $pl latch] : {}}]
    set dc [dict get $o dc_netlist]
    if {$dc eq ""} { set dc [dict get $o netlist] }
    set leak [::usfx::leakage::cell {*}[::usfx::charlib::CommonArgs $o \
            {kit netlist cell subckt ports dir workers vdd_v temp_c corner} \
            [dict create subckt $subckt dir [file join [dict get $o dir] leakage] workers 1 netlist $dc]] \
        -outputs $outputs \
        -states [::usfx::leakage::states -inputs [dict get $pl inputs] \
                     -latch [expr {[dict exists $pl seq] ? [dict create enable [dict get $pl seq enable] \
                         data_in [dict get $pl seq data] output [dict get $pl seq output]] : {}}]]]
    set name [dict get $o name]
    if {$name eq ""} { set name $subckt }
    return [::usfx::charlib::cell_dict -name $name -area_um2 [dict get $o area_um2] \
        -caps $caps -outputs $outs -latch $latch -pg [::usfx::charlib::pg_pins $cell [dict get $o ports]] \
        -leakage $leak -input_timing $input_timing]
}

package provide usfx::charlib 0.1
