# leakage.tcl -- leakage power of every input state of a cell, from ngspice operating
# points of decks/leak.sp.tpl.
#
# Definitions (the one place they are written):
#   - State: a value 0|1 of every input pin (2^n states, inputs in the given order, the
#     first the most significant). A latch's states with the enable low are split by the
#     held output value (0 and 1); with the enable high the output equals the data input.
#   - Supplies: every supply port has its own DC source (VPWR, VPB, KAPWR at vdd_v; VGND,
#     VNB at 0 V; usfx::cells' supply rails), so that its current is seen.
#     The leakage power of a state is the power the supplies deliver: the sum over the
#     supply sources of V * I_delivered (I_delivered: out of the source's + terminal into
#     the cell). The 0 V sources add nothing, whatever they carry; their currents are kept
#     in the record. The unit is nW (V * nA; the deck writes currents in nA).
#   - Inputs are ideal DC sources at 0 V or vdd_v. The current they deliver (the gate
#     current of the input pins) is not counted; it is kept in the record (input_na). With
#     the sky130 models' igcmod = igbmod = 0 it is zero up to the solver's precision.
#   - Operating point: ngspice's DC operating point. The runner (usfx::ngspice::run_points) runs
#     one transient per point; the sources are constant, so the transient's first sample
#     (t = 0) IS the operating point that ngspice computes before it. The values are read
#     at t = 0; every supply current at the last sample must agree with it within
#     agree_rel of its value plus agree_abs_na, otherwise the point is an error naming the
#     cell and the state, never a value.
#   - A latch's held output (a state key that is an output pin) is selected with .nodeset
#     on the output's pin node AND on the input node of the inverter that drives that pin
#     (output_driver, found in the netlist; set to the complement). The pin's nodeset alone
#     does not select the state: the output inverter's input is the latch's storage node
#     and nothing feeds the pin back into it (measured: Q followed D whatever its nodeset).
#     The solution must have the output within rail_tol * VDD of the held value's rail,
#     otherwise {USFX CHAR} naming the cell and the state.
#   - Every other output must sit within rail_tol * VDD of its logic value: the value of its
#     Liberty function (usfx::cells::plan's outputs: usfx::leakage::functions) on the
#     state; an output without a function must sit at one of the rails.
#   - A leakage power that is not a finite positive number is an error naming the cell and
#     the state, never a value (zero is included: a failed operating point reads 0).
#   - cell_leakage_power_nw is the mean of the states' values, every state weighted
#     equally.
#   - Solver options: ngspice's defaults (gmin 1e-12 S across every junction, abstol
#     1e-12 A) are of the size of these cells' leakage (pA at 1.8 V). gmin_s = 1e-18
#     (measured: the default raises the states of lpflow_isobufsrc_1 up to 3.6x; 1e-15
#     moves the latch's by 0.3%, 1e-20 by under 1e-4) and abstol_a = 1e-15 (1e-17 failed
#     "Timestep too small" at the first time point). reltol_rel = 1e-5: with the kit's
#     discrete models ngspice's 1e-3 leaves the operating point of isobufsrc_1's state
#     A&!SLEEP short of its settled value, and its supply currents move by up to 48% of
#     it over the transient (VPWR, measured 2026-12-17); at 1e-5 every state agrees within
#     the allowance below. On the combined models 1e-5 moved no state of the eight cells
#     by more than 1.2e-4 of its value.
#   - Netlist: the cell's transistors with their sa/sb, without the parasitic R and C of
#     the simulation netlist (usfx::layout::extract's lvs_netlist): they carry no DC
#     current of their own, and on the RC netlist ngspice's supply currents of a state
#     wander over the transient by up to 3e-5 nA whatever reltol and abstol (clkbufkapwr_4,
#     KAPWR, reltol down to 1e-7; measured 2026-12-17).
#
# Units: V, nA, nW, ps, degC. Errors: {USFX ARGS} for bad arguments, {USFX CHAR} for a
# point that is not a valid leakage state (naming the cell, the state and the deck);
# ngspice errors ({USFX SPICE}) are passed on with the cell and the state put in front.

package require usfx::util
package require usfx::kit
package require usfx::deck
package require usfx::ngspice
package require usfx::layout
# usfx::charlib requires this package only when its cell runs, so this one requires
# usfx::charlib when it loads (port roles, plans).
package require usfx::cells
package require usfx::charlib

namespace eval ::usfx::leakage {
    # ngspice options of the deck (see the header).
    variable gmin_s 1e-18
    variable abstol_a 1e-15
    variable reltol_rel 1e-5
    # The constant transient after the operating point (ps): 10 steps.
    variable tstop_ps 100.0
    variable tstep_ps 10.0
    # A supply current at the transient's end agrees with the operating point's within
    # agree_rel of it plus agree_abs_na (nA; 1e-6 nA = the deck's abstol, 1e-15 A).
    # Measured on the plain netlists of the eight cells: up to 1.8e-4 relative, at most
    # 13% of the allowance.
    variable agree_rel 1e-3
    variable agree_abs_na 1e-6
    # An output (held or not) sits within this fraction of VDD of its rail.
    variable rail_tol 0.05
    variable deck_name leak.sp.tpl
}

# ---------------------------------------------------------------------------
# Pure procs
# ---------------------------------------------------------------------------

# usfx::leakage::states --
#   Purpose: every input state of a cell. Pure.
#   Arguments: -inputs LIST (input pins; the first is the most significant),
#              -latch DICT (enable PIN data_in PIN output PIN) or empty for none.
#   Result: list of state dicts pin -> 0|1, in counting order (all zero first). With a
#           latch, a state whose enable is 0 is given twice, with the output 0 and then
#           1; one whose enable is 1 once, with the output equal to data_in (2^n + 2^(n-1)
#           states: 6 for two inputs). The output key comes after the inputs.
#           {USFX ARGS} for no inputs, a repeated input, or a latch whose enable or
#           data_in is not an input, whose output is one, or with other keys.
proc ::usfx::leakage::states {args} {
    set o [::usfx::keys leakage::states $args {inputs required latch required}]
    set inputs [dict get $o inputs]
    set latch [dict get $o latch]
    if {![llength $inputs]} {
        ::usfx::fail ARGS "leakage::states: no inputs"
    }
    if {[llength [lsort -unique $inputs]] != [llength $inputs]} {
        ::usfx::fail ARGS "leakage::states: inputs {$inputs} repeat a pin"
    }
    if {$latch ne ""} {
        if {[catch {dict size $latch}] || [lsort [dict keys $latch]] ne {data_in enable output}} {
            ::usfx::fail ARGS "leakage::states: latch {$latch} must give enable, data_in and output"
        }
        foreach key {enable data_in} {
            if {[dict get $latch $key] ni $inputs} {
                ::usfx::fail ARGS "leakage::states: latch $key [dict get $latch $key] is not an input ([join $inputs { }])"
            }
        }
        if {[dict get $latch output] in $inputs} {
            ::usfx::fail ARGS "leakage::states: latch output [dict get $latch output] is an input"
        }
    }
    set n [llength $inputs]
    set out {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set s [dict create]
        set i 0
        foreach pin $inputs {
            dict set s $pin [expr {($k >> ($n - 1 - $i)) & 1}]
            incr i
        }
        if {$latch eq ""} {
            lappend out $s
        } elseif {[dict get $s [dict get $latch enable]]} {
            lappend out [dict merge $s [dict create [dict get $latch output] [dict get $s [dict get $latch data_in]]]]
        } else {
            lappend out [dict merge $s [dict create [dict get $latch output] 0]]
            lappend out [dict merge $s [dict create [dict get $latch output] 1]]
        }
    }
    return $out
}

# usfx::leakage::when --
#   Purpose: the Liberty when string of a state, pins in the state's order. Pure.
#   Arguments: state (dict pin -> 0|1).
#   Result: e.g. "D&!SLEEP_B&Q". {USFX ARGS} for an empty state or a value not 0 or 1.
proc ::usfx::leakage::when {state} {
    if {[catch {dict size $state} n] || $n == 0} {
        ::usfx::fail ARGS "leakage::when: empty state"
    }
    set terms {}
    dict for {pin v} $state {
        if {$v ni {0 1}} {
            ::usfx::fail ARGS "leakage::when: pin $pin has value \"$v\", not 0 or 1"
        }
        lappend terms [expr {$v ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

# usfx::leakage::logic --
#   Purpose: the value of a Liberty function on pin values. Pure.
#   Arguments: fn (Liberty expression: pin names, 0, 1, ! (not), & or * (and), | or +
#              (or), ^ (xor), parentheses), values (dict pin -> 0|1), what (for messages).
#   Result: 0 or 1. {USFX ARGS} naming what for a pin without a value or text that is
#           not such an expression (e.g. the postfix ' or an and by juxtaposition).
proc ::usfx::leakage::logic {fn values what} {
    set e ""
    set s $fn
    while {$s ne ""} {
        if {[regexp {^\s+(.*)$} $s -> s]} continue
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $s -> name s]} {
            if {![dict exists $values $name]} {
                ::usfx::fail ARGS "$what: function \"$fn\" names $name, which has no value"
            }
            set v [dict get $values $name]
            if {$v ni {0 1}} {
                ::usfx::fail ARGS "$what: pin $name has value \"$v\", not 0 or 1"
            }
            append e " $v "
            continue
        }
        set c [string index $s 0]
        set s [string range $s 1 end]
        switch -- $c {
            0 - 1 - ( - ) - ^ - ! { append e " $c " }
            & - * { append e " && " }
            | - + { append e " || " }
            default { ::usfx::fail ARGS "$what: function \"$fn\": cannot read \"$c\"" }
        }
    }
    # Only the tokens above reach expr.
    if {[catch {expr $e} v] || ![string is integer -strict $v]} {
        ::usfx::fail ARGS "$what: function \"$fn\" is not an expression"
    }
    return [expr {$v ? 1 : 0}]
}

# usfx::leakage::functions --
#   Purpose: the Liberty functions of a cell's outputs from its characterisation plan
#            (usfx::cells::plan), or empty for a cell without a plan. Pure.
#   Result: dict output pin -> function.
proc ::usfx::leakage::functions {cell} {
    if {![::usfx::cells::has_plan $cell]} { return {} }
    return [dict get [::usfx::cells::plan $cell] outputs]
}

# usfx::leakage::power_nw --
#   Purpose: THE leakage power of a state: the power the supplies deliver, the sum over
#            the supply sources of V * I_delivered. Pure.
#   Arguments: supply_v (dict port -> V), supply_na (dict port -> current the port's
#              source delivers into the cell, nA; negative when it takes current), what
#              (names the cell and the state, for messages).
#   Result: power (nW). {USFX ARGS} when the two dicts do not name the same ports or a
#           value is not a number; {USFX CHAR} naming what when the power is not a finite
#           positive number.
proc ::usfx::leakage::power_nw {supply_v supply_na what} {
    if {[lsort [dict keys $supply_v]] ne [lsort [dict keys $supply_na]] || ![dict size $supply_v]} {
        ::usfx::fail ARGS "$what: supplies {[dict keys $supply_v]} and currents {[dict keys $supply_na]} differ"
    }
    set p 0.0
    dict for {port v} $supply_v {
        set i [dict get $supply_na $port]
        if {![::usfx::finite $v]} { ::usfx::fail ARGS "$what: supply $port voltage \"$v\" is not a number" }
        if {![::usfx::finite $i]} { ::usfx::fail CHAR "$what: supply $port current \"$i\" nA is not a number" }
        set p [expr {$p + double($v) * double($i)}]
    }
    if {![::usfx::finite $p] || $p <= 0} {
        ::usfx::fail CHAR "$what: leakage power [format %.6g $p] nW is not positive"
    }
    return $p
}

# usfx::leakage::output_driver --
#   Purpose: the input node of the inverter that drives an output pin: the one gate net of
#            the transistors with a drain or source on the pin, which must be a p-channel
#            one to a supply port at vdd and an n-channel one to a supply port at 0 V (an
#            inverter, fingers allowed). A latch's held output is set through it. Pure.
#   Arguments: text (netlist text), subckt (name), cell, pin.
#   Result: the net name as the netlist writes it. {USFX CHAR} naming the cell and the
#           pin when the pin is not driven by one inverter from an internal net.
proc ::usfx::leakage::output_driver {text subckt cell pin} {
    set sub [::usfx::layout::subckt_text $text $subckt netlist $cell]
    set lines [::usfx::layout::join_lines $sub]
    set ports [::usfx::layout::subckt_ports $text $subckt netlist $cell]
    set sup [dict get [::usfx::charlib::roles $cell $ports {}] supplies]
    set gates {}
    set kinds {}
    foreach line [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $w 0]] || [llength $w] < 6} continue
        lassign $w - d g s b model
        if {![string match *fet* $model]} continue
        if {$d ne $pin && $s ne $pin} continue
        set other [expr {$d eq $pin ? $s : $d}]
        lappend gates $g
        if {[string match *pfet* $model] && [dict exists $sup $other] && [dict get $sup $other] ne "0"} {
            lappend kinds p
        } elseif {[string match *nfet* $model] && [dict exists $sup $other] && [dict get $sup $other] eq "0"} {
            lappend kinds n
        } else {
            lappend kinds other
        }
    }
    set g [lsort -unique $gates]
    if {[llength $g] != 1 || [lindex $g 0] in $ports || "other" in $kinds
        || "p" ni $kinds || "n" ni $kinds} {
        ::usfx::fail CHAR "cell $cell: output $pin is not driven by one inverter from an internal node (gates {$g}), so its held value cannot be set"
    }
    return [lindex $g 0]
}

# usfx::leakage::supply_cur_node --
#   Purpose: deck node whose voltage is the current a supply port's source delivers
#            (1 V = 1 nA). Pure.
proc ::usfx::leakage::supply_cur_node {port} { return "isup_[string tolower $port]" }
# usfx::leakage::input_cur_node --
#   Purpose: deck node whose voltage is the current an input's source delivers into the
#            pin (1 V = 1 nA). Pure.
proc ::usfx::leakage::input_cur_node {pin} { return "iin_[string tolower $pin]" }

# usfx::leakage::deck_values --
#   Purpose: the placeholder values of decks/leak.sp.tpl for one cell (all but CONTROL).
#            Pure.
#   Arguments: dict with models_file, corner, netlist (path), subckt, cell, ports,
#              outputs, held (dict output pin -> driver net, for the held outputs),
#              vdd_v, temp_c.
#   Result: dict placeholder -> text.
proc ::usfx::leakage::deck_values {d} {
    variable gmin_s
    variable abstol_a
    variable reltol_rel
    dict with d {}
    set r [::usfx::charlib::roles $cell $ports $outputs]
    set pp {}
    set ins {}
    foreach pin [dict get $r inputs] {
        set l [string tolower $pin]
        lappend pp ".param v_$l=0"
        lappend ins "Vin_$l [::usfx::charlib::node $pin] 0 {v_$l}"
        lappend ins "Bin_$l [::usfx::leakage::input_cur_node $pin] 0 V={-i(Vin_$l)*1e9}"
    }
    set sups {}
    dict for {port node} [dict get $r supplies] {
        set l [string tolower $port]
        set v [expr {$node eq "0" ? "0" : "{vdd_v}"}]
        lappend sups "Vsup_$l sup_$l 0 $v"
        lappend sups "Bsup_$l [::usfx::leakage::supply_cur_node $port] 0 V={-i(Vsup_$l)*1e9}"
    }
    set ns {}
    dict for {pin net} $held {
        set l [string tolower $pin]
        lappend pp ".param n_$l=0"
        lappend ns "* $pin is held at n_$l volts: its pin and its driving inverter's input $net."
        lappend ns ".nodeset v([::usfx::charlib::node $pin])={n_$l}"
        lappend ns ".nodeset v(xdut.[string tolower $net])={vdd_v-n_$l}"
    }
    set nodes {}
    foreach p $ports {
        if {[dict exists $r supplies $p]} {
            lappend nodes sup_[string tolower $p]
        } else {
            lappend nodes [::usfx::charlib::node $p]
        }
    }
    return [dict create \
        TITLE "$cell ($subckt)" \
        MODELS_FILE $models_file CORNER $corner NETLIST $netlist \
        TEMP_C $temp_c VDD_V $vdd_v GMIN_S $gmin_s ABSTOL_A $abstol_a RELTOL $reltol_rel \
        PIN_PARAMS [join $pp \n] \
        SUPPLIES [join $sups \n] \
        INPUTS [join $ins \n] \
        INSTANCE "Xdut [join $nodes { }] $subckt" \
        NODESETS [join $ns \n]]
}

# usfx::leakage::judge --
#   Purpose: the leakage of one state from its point's waveforms. Pure.
#   Arguments: cell, state (dict pin -> 0|1; a key that is an output is held), wave (dict
#              time_ps and node -> V as usfx::ngspice::run gives: every output's pin node,
#              every supply's and input's current node), supply_v (dict port -> V),
#              outputs (output pins), functions (dict output -> Liberty function), vdd_v,
#              where (the deck, for messages).
#   Result: dict when value_nw supply_v supply_na (port -> nA delivered, at the operating
#           point) input_na (pin -> nA into the pin, not counted) output_v (pin -> V).
#           {USFX CHAR} naming the cell, the state and the deck: a supply current that
#           moved over the transient, an output not at its rail, a power that is not
#           finite and positive.
proc ::usfx::leakage::judge {cell state wave supply_v outputs functions vdd_v where} {
    variable agree_rel
    variable agree_abs_na
    variable rail_tol
    set w [::usfx::leakage::when $state]
    set what "cell $cell state $w"
    set t [dict get $wave time_ps]
    set t0 [::usfx::fmt 0 [lindex $t 0]]
    set t1 [::usfx::fmt 0 [lindex $t end]]
    set supply_na [dict create]
    dict for {port -} $supply_v {
        set i [dict get $wave [::usfx::leakage::supply_cur_node $port]]
        set a [lindex $i 0]
        set b [lindex $i end]
        if {abs($b - $a) > $agree_rel * abs($a) + $agree_abs_na} {
            ::usfx::fail CHAR "$what: supply $port delivers [format %.6g $a] nA at $t0 ps and [format %.6g $b] nA at $t1 ps: the transient left the operating point (deck $where)"
        }
        dict set supply_na $port $a
    }
    set input_na [dict create]
    dict for {pin -} $state {
        if {$pin in $outputs} continue
        dict set input_na $pin [lindex [dict get $wave [::usfx::leakage::input_cur_node $pin]] 0]
    }
    set tol [expr {$rail_tol * $vdd_v}]
    set output_v [dict create]
    foreach pin $outputs {
        set v [dict get $wave [::usfx::charlib::node $pin]]
        set ends [list [lindex $v 0] [lindex $v end]]
        dict set output_v $pin [lindex $v 0]
        if {[dict exists $state $pin]} {
            set rail [expr {[dict get $state $pin] ? double($vdd_v) : 0.0}]
            foreach x $ends {
                if {abs($x - $rail) > $tol} {
                    ::usfx::fail CHAR "$what: $pin is [::usfx::fmt 3 $x] V, not at its nodeset rail [::usfx::fmt 3 $rail] V (within [expr {round($rail_tol * 100)}]% of VDD) (deck $where)"
                }
            }
        } elseif {[dict exists $functions $pin]} {
            set fn [dict get $functions $pin]
            set lv [::usfx::leakage::logic $fn $state "$what output $pin"]
            set rail [expr {$lv ? double($vdd_v) : 0.0}]
            foreach x $ends {
                if {abs($x - $rail) > $tol} {
                    ::usfx::fail CHAR "$what: $pin is [::usfx::fmt 3 $x] V, not at its logic value $lv of $fn ([::usfx::fmt 3 $rail] V, within [expr {round($rail_tol * 100)}]% of VDD) (deck $where)"
                }
            }
        } else {
            foreach x $ends {
                if {abs($x) > $tol && abs($x - $vdd_v) > $tol} {
                    ::usfx::fail CHAR "$what: $pin is [::usfx::fmt 3 $x] V, at neither rail (within [expr {round($rail_tol * 100)}]% of VDD) (deck $where)"
                }
            }
        }
    }
    try {
        set p [::usfx::leakage::power_nw $supply_v $supply_na $what]
    } trap {USFX} {msg opts} {
        return -code error -errorcode [dict get $opts -errorcode] "$msg (deck $where)"
    }
    return [dict create when $w value_nw $p supply_v $supply_v supply_na $supply_na \
        input_na $input_na output_v $output_v]
}

# usfx::leakage::summary --
#   Purpose: the Liberty leakage of a cell from its states' records. Pure.
#   Arguments: records (list of dicts with when and value_nw, the states' order).
#   Result: dict leakage (list of dicts when W value_nw P) cell_leakage_power_nw (the mean
#           of the values, every state weighted equally). {USFX ARGS} for no records.
proc ::usfx::leakage::summary {records} {
    if {![llength $records]} {
        ::usfx::fail ARGS "leakage::summary: no states"
    }
    set sum 0.0
    set out {}
    foreach r $records {
        lappend out [dict create when [dict get $r when] value_nw [dict get $r value_nw]]
        set sum [expr {$sum + [dict get $r value_nw]}]
    }
    return [dict create leakage $out cell_leakage_power_nw [expr {$sum / [llength $records]}]]
}

# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------

# usfx::leakage::cell --
#   Purpose: leakage power of every given state of one cell, one ngspice operating point
#            per state: plan (Plan), simulate (usfx::ngspice::run_points), measure (Measure:
#            judge each state), assemble (summary and records).
#   Arguments: -kit KIT (usfx::kit::locate), -netlist PATH (the cell's .subckt: the kit's
#              plain netlist or an extracted one), -cell CELL (short name), -subckt NAME
#              (default LIBRARY__CELL), -ports LIST (the subckt's port order, as
#              usfx::layout::subckt_ports gives it; checked against the netlist), -outputs
#              LIST, -states LIST (state dicts as states gives; every state gives every
#              input and the same held outputs), -dir RUNDIR, -workers N, -vdd_v V,
#              -temp_c C, -corner NAME (the models section, e.g. tt). The outputs'
#              functions are usfx::leakage::functions CELL's.
#   Result: dict leakage (list of dicts when W value_nw P, the states' order),
#           cell_leakage_power_nw (the mean of the values, equal weights), records (list,
#           the states' order, of dicts state when value_nw supply_v supply_na input_na
#           output_v deck: the supply currents at the operating point for the record).
#           Errors name the cell, the state and the deck, in the text and as data
#           (-usfx {cell arc point deck}, arc "leakage", point "state W").
proc ::usfx::leakage::cell {args} {
    variable deck_name
    set o [::usfx::keys leakage::cell $args {
        kit required netlist required cell required subckt {default {}} ports required
        outputs required states required dir required workers required vdd_v required
        temp_c required corner required}]
    set plan [::usfx::leakage::Plan $o]
    set sims [::usfx::ngspice::run_points -cell [dict get $o cell] -dir [dict get $o dir] \
        -name $deck_name -values [dict get $plan values] -points [dict get $plan points] \
        -params [dict get $plan params] -probes [dict get $plan probes] -workers [dict get $o workers]]
    set records [::usfx::leakage::Measure $plan $sims]
    return [dict merge [::usfx::leakage::summary $records] [dict create records $records]]
}

# usfx::leakage::Plan (internal) --
#   Purpose: leakage::cell's plan: its arguments checked against the netlist, one point
#            per state, the deck's values, parameters and probes.
#   Arguments: o (cell's parsed keys).
#   Result: dict (the plan) cell vdd_v functions outputs (the signal outputs) supply_v
#           (port -> V) values params probes points (list of dicts pt what ("state W")
#           arc (leakage) state values (the point's parameters) tstop_ps tstep_ps: the
#           plan's points). {USFX ARGS} as cell.
proc ::usfx::leakage::Plan {o} {
    variable tstop_ps
    variable tstep_ps
    dict with o {}
    if {$subckt eq ""} { set subckt [::usfx::cells::full_name [dict get $kit library] $cell] }
    set functions [::usfx::leakage::functions $cell]
    if {![file exists $netlist]} {
        ::usfx::fail ARGS "leakage: cell $cell: no netlist $netlist"
    }
    set vdd_v [::usfx::number "leakage: cell $cell: vdd_v" $vdd_v {0 {}}]
    ::usfx::number "leakage: cell $cell: temp_c" $temp_c
    set fh [open $netlist]
    set text [::read $fh]
    close $fh
    set have [::usfx::layout::subckt_ports $text $subckt [file tail $netlist] $cell]
    if {$have ne $ports} {
        ::usfx::fail ARGS "leakage: cell $cell: ports {$ports} are not the netlist's {$have}"
    }
    set r [::usfx::charlib::roles $cell $ports $outputs]
    set inputs [dict get $r inputs]
    if {![llength $states]} {
        ::usfx::fail ARGS "leakage: cell $cell: no states"
    }
    # Held outputs: the output keys of the first state; every state gives the same keys.
    set held [dict create]
    foreach k [dict keys [lindex $states 0]] {
        if {$k in $outputs} {
            dict set held $k [::usfx::leakage::output_driver $text $subckt $cell $k]
        }
    }
    set want [lsort [concat $inputs [dict keys $held]]]
    set supply_v [dict create]
    dict for {port node} [dict get $r supplies] {
        dict set supply_v $port [expr {$node eq "0" ? 0.0 : $vdd_v}]
    }
    set points {}
    foreach s $states {
        set w [::usfx::leakage::when $s]
        if {[lsort [dict keys $s]] ne $want} {
            ::usfx::fail ARGS "leakage: cell $cell: state $w gives {[dict keys $s]}, not the inputs and held outputs {$want}"
        }
        set fixed [dict create pt [llength $points]]
        dict for {pin v} $s {
            set pre [expr {[dict exists $held $pin] ? "n" : "v"}]
            dict set fixed ${pre}_[string tolower $pin] [expr {$v ? $vdd_v : 0}]
        }
        lappend points [dict create pt [llength $points] what "state $w" arc leakage state $s \
            values $fixed tstop_ps $tstop_ps tstep_ps $tstep_ps]
    }
    set params [concat pt [lmap p $inputs {string cat v_ [string tolower $p]}] \
        [lmap p [dict keys $held] {string cat n_ [string tolower $p]}]]
    set values [::usfx::leakage::deck_values [dict create models_file [dict get $kit models_file] \
        corner $corner netlist [file normalize $netlist] subckt $subckt cell $cell ports $ports \
        outputs $outputs held $held vdd_v $vdd_v temp_c $temp_c]]
    set probes [lmap p [dict get $r outputs] {::usfx::charlib::node $p}]
    foreach p [dict keys $supply_v] { lappend probes [::usfx::leakage::supply_cur_node $p] }
    foreach p $inputs { lappend probes [::usfx::leakage::input_cur_node $p] }
    return [dict create cell $cell vdd_v $vdd_v functions $functions outputs [dict get $r outputs] \
        supply_v $supply_v values $values params $params probes $probes points $points]
}

# usfx::leakage::Measure (internal) --
#   Purpose: judge every simulated state (usfx::leakage::judge).
#   Arguments: plan (Plan's dict), sims (the points as usfx::ngspice::run_points gives).
#   Result: the records, the states' order: dicts state, judge's keys, deck (a measured
#           point). judge's errors keep their class and text and carry -usfx {cell arc
#           point deck}; any other error is raised as it was.
proc ::usfx::leakage::Measure {plan sims} {
    set cell [dict get $plan cell]
    return [lmap p $sims {
        set deck [dict get $p deck]
        set rec [::usfx::with_data [dict create cell $cell arc leakage point [dict get $p what] deck $deck] {
            ::usfx::leakage::judge $cell [dict get $p state] [dict get $p wave] \
                [dict get $plan supply_v] [dict get $plan outputs] [dict get $plan functions] \
                [dict get $plan vdd_v] $deck
        }]
        dict merge [dict create state [dict get $p state]] $rec [dict create deck $deck]
    }]
}

package provide usfx::leakage 0.1
