# charlib.tcl -- characterise cells for Liberty, from ngspice runs: the cell entry
# (usfx::charlib::cell, and arc and pin_caps), its runner (plan -> simulate -> measure ->
# assemble), and what every characterisation procedure shares (the cell plan, pin roles
# and pg pins, deck values, a point's window and name, the step rule, the cell dict). One
# file per procedure under char/, each its own package that this one requires, every proc
# in the namespace usfx::charlib:
#   - combinational.tcl (usfx::combinational): delay and transition tables of every
#     combinational arc (decks/cell.sp.tpl): the points of a run, the measurement of an
#     arc point, the tables;
#   - pincap.tcl (usfx::pincap): input pin capacitances, measured on the same run;
#   - maxcap.tcl (usfx::maxcap): max_capacitance, its sweep and its rule;
#   - kitgate.tcl (usfx::kitgate): the Liberty gate, every delay and transition table
#     against the kit's;
# and, in namespaces of their own, through usfx::seqchar (seqchar.tcl, decks/latch.sp.tpl)
# and usfx::leakage (leakage.tcl, decks/leak.sp.tpl), a latch's sequential arcs and their
# search and every cell's leakage_power.
#
# Index: every table lies on the kit's own index breakpoints, read from the kit's Liberty
# by usfx::kit::breakpoints (never a value of it); the flow passes them, or a fixed subset
# of them (the CI sample), to cell.
#
# Layers:
#   - pure procs: the cell plan, pin roles and pg pins, deck values, the cell dict (here);
#     the points and blocks of a run, the measurement of one arc point (on its waveforms,
#     with measure.tcl) and the tables (combinational.tcl); the measurement of one
#     capacitance point (pincap.tcl); the max_capacitance rule (maxcap.tcl); the Liberty
#     gate (kit_compare, kitgate.tcl);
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
# The procedures, one file each; they call the shared procs below when they run, so
# `package require usfx::charlib` is the way to them.
package require usfx::combinational
package require usfx::pincap
package require usfx::maxcap
package require usfx::kitgate

namespace eval ::usfx::charlib {
    # Start of every input ramp (ps); the operating point settles before it.
    variable t0_ps 50
    # Pin capacitance: a moderate input slew (ps, the middle slew index) and a small
    # output load (fF), so the output switches within the ramp as in use.
    variable cap_slew_ps 122.4745
    variable cap_load_ff 2.0
    # An output must start and end within this fraction of VDD of its rails.
    variable rail_tol 0.05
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
    # The max_capacitance sweep's loads, settling and rounding: maxcap.tcl, beside the
    # procs that read them.
    # The cells' plans, pins, supplies and pg roles: usfx::cells (kit/cells.tcl), the one
    # table of cell knowledge, read through its procs.
}

# ---------------------------------------------------------------------------
# Pure procs
# ---------------------------------------------------------------------------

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

# usfx::charlib::point_name --
#   Purpose: a point in words for messages. Pure.
proc ::usfx::charlib::point_name {p} {
    return "input [dict get $p in_edge] slew_ps=[dict get $p slew_ps] load_ff=[dict get $p load_ff]"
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
        ::usfx::fail CHAR "cell $cell $what: the output transition [::usfx::fmt 2 [dict get $p m transition_ps]] ps is resolved by fewer than $::usfx::charlib::min_steps_per_transition steps of [dict get $p tstep_ps] ps (deck [dict get $p deck])" [dict create cell $cell arc [dict get $p what] point $what deck [dict get $p deck]]
    }
    return [::usfx::charlib::assemble $cell [dict get $o arcs] [dict get $o caps] $pts \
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
        ::usfx::fail CHAR "$msg (deck [dict get $data deck])" $data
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
        -caps $caps -outputs $outs -latch $latch -pg [::usfx::cells::pg_pins $cell [dict get $o ports]] \
        -leakage $leak -input_timing $input_timing]
}

package provide usfx::charlib 0.1
