# flow.tcl -- the main job: kit -> layout -> cell models -> wire -> switch-factor study ->
# models for integrators (Liberty, SPEF max/min, SDF, Verilog) -> OpenSTA and Yosys
# checks -> gates -> report. Three stages a caller (or a test, with an input it built)
# can run in turn: run (cells, Liberty, nets, study), models, outputs. Inside run, the
# pieces that simulate (the cells, the receiver, the plain library, the paper's rows, each
# topology's nets and study, the quiet victims) run side by side as tasks (usfx::par;
# usfx::flow::Pieces), each as soon as what it needs is there.
#
# Every number comes from this run's own ngspice simulations. The kit's Liberty is read
# for its header thresholds, its index breakpoints and the tables the gates compare with.

package require usfx::util
package require usfx::par
package require usfx::cells
package require usfx::kit
package require usfx::config
package require usfx::layout
package require usfx::wire
package require usfx::charlib
package require usfx::liberty
package require usfx::study
package require usfx::glitch
package require usfx::paper
package require usfx::receiver
package require usfx::lengths
package require usfx::spef
package require usfx::sdf
package require usfx::verilog
package require usfx::sta
package require usfx::sdc
package require usfx::fit
package require usfx::report
package require usfx::plot

namespace eval ::usfx::flow {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    # The files that model the pin nets and the accuracy gates behind each (the
    # specification's gate.heldout_delay_* and gate.path_delay_pct): a net is written in
    # a file only when every check of every gate behind that file passes on it, and a
    # gate with no check on the net fails (usfx::flow::verdict). heldout.*: the model
    # the file carries, at slews and offsets its fit never saw: the fitted setup factor
    # (the max SPEF's fold and the SDF's max), the fold at the hold factor (the min
    # SPEF's), the hold delay model (hold_delays.csv: the best coupled delay per
    # training slew pair, interpolated between them). The SDF's min is that model at
    # its own training pair (a measured run, no slew it was not run at), so its gates
    # are the whole paths: sdf.*, the SDF's delays themselves; sta.*, OpenSTA with the
    # Liberty and the SDF; spef.*, OpenSTA with the Liberty and that SPEF alone; each
    # against the coupled extremes, per net and edge.
    variable net_files {
        spef_max    {file usfx_pin_nets_max.spef gates {heldout.setup spef.max}}
        spef_min    {file usfx_pin_nets_min.spef gates {heldout.hold spef.min}}
        sdf         {file usfx_pin_nets.sdf      gates {heldout.setup sdf.max sdf.min sta.max sta.min}}
        hold_delays {file hold_delays.csv        gates {heldout.hold_model}}
    }
}

# usfx::flow::cores --
#   Purpose: how many workers to run: the machine's cores (nproc).
proc ::usfx::flow::cores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict $n] || $n < 1} {
        ::usfx::fail ARGS "cannot tell the number of cores (nproc): $n"
    }
    return $n
}

# usfx::flow::cells --
#   Purpose: extract and LVS every cell the job instantiates.
#   Result: the cells dict: short cell name -> usfx::layout::extract's dict (cell subckt
#           lvs_netlist netlist stress ports width_um height_um area_um2 cap_count
#           res_count extresist_tolerance devices) and its LVS verdict: lvs (match) and
#           report (path) (usfx::layout::extract_all).
proc ::usfx::flow::cells {kit job dir workers} {
    set names [lsort -unique [concat [dict get $job drivers] [list [dict get $job aggressor_driver] \
        [dict get $job receiver] [dict get $job inverter] [dict get $job buffer] [dict get $job weak_hold] \
        [dict get $job paper_driver]]]]
    return [::usfx::layout::extract_all -kit $kit -cells $names -dir $dir -workers $workers]
}

# usfx::flow::plain_cells --
#   Purpose: the cells of the Liberty on the kit's plain netlists (usfx::layout::plain:
#            the kit's spice file, transistors only), for the plain library; each with
#            the area of its extracted layout (the same cell's abutment box). The leakage
#            decks take the extracted cell's DC netlist (lvs_netlist: its transistors,
#            LVS-equal to the kit's plain netlist, with their sa/sb and no R or C), not
#            the kit's file: on the kit's isobufsrc_8 (36 transistors, 18 of them on
#            VPB) the leakage transient's VPB current alternates between 6.020e-4 and
#            6.047e-4 nA from step to step (state !A&!SLEEP; CI sample, 2026-12-18),
#            2.7e-6 nA, about 3 times the deck's abstol and above usfx::leakage's
#            allowance of 1e-3 relative plus 1e-6 nA (one abstol), so the check stops the
#            job there; leakage is not held to the kit by any gate.
#   Arguments: kit, job, cells (usfx::flow::cells: every cell of the Liberty extracted).
#   Result: dict short cell name -> dict netlist (the kit's spice file) lvs_netlist
#           (the extracted DC netlist) subckt ports area_um2 devices, in the Liberty's
#           order (usfx::flow::liberty_cells).
proc ::usfx::flow::plain_cells {kit job cells} {
    set out [dict create]
    foreach c [::usfx::flow::liberty_cells $job] {
        foreach k {area_um2 lvs_netlist} {
            if {![dict exists $cells $c $k]} {
                ::usfx::fail ARGS "plain_cells: cell $c has no extracted layout ($k)"
            }
        }
        dict set out $c [dict merge [::usfx::layout::plain -kit $kit -cell $c] \
            [dict create area_um2 [dict get $cells $c area_um2] lvs_netlist [dict get $cells $c lvs_netlist]]]
    }
    return $out
}

# usfx::flow::liberty_cells --
#   Purpose: the cells of the Liberty, in order: the victim drivers, an inverter and a
#            buffer (ABC wants three classes of combinational cell), the receiver latch,
#            the weak hold (the bleeder). Pure.
proc ::usfx::flow::liberty_cells {job} {
    set out {}
    foreach c [concat [dict get $job drivers] [list [dict get $job inverter] [dict get $job buffer] \
                   [dict get $job receiver] [dict get $job weak_hold]]] {
        if {$c ni $out} { lappend out $c }
    }
    return $out
}

# usfx::flow::liberty_limit --
#   Purpose: the Liberty gate's limit (percent median) for a kind of netlist: the job's
#            gates.liberty_median_extracted_pct for the extracted cells,
#            gates.liberty_median_plain_pct for the kit's plain netlists. Pure.
#   Arguments: job, kind (extracted | plain).
#   Result: the limit; {USFX ARGS} for another kind.
proc ::usfx::flow::liberty_limit {job kind} {
    if {$kind ni {extracted plain}} {
        ::usfx::fail ARGS "liberty gate: kind \"$kind\" is not extracted or plain"
    }
    return [dict get $job gates liberty_median_${kind}_pct]
}

# usfx::flow::liberty_gate --
#   Purpose: the Liberty gate of every characterised cell against the kit's arcs and
#            tables of the job's PVT (usfx::kit::arcs, usfx::charlib::kit_compare, at
#            the limit of the netlists' kind: usfx::flow::liberty_limit).
#   Arguments: kit, job, libd (library dict), kind (extracted, default, or plain).
#   Result: dict short cell name -> kit_compare's dict.
proc ::usfx::flow::liberty_gate {kit job libd {kind extracted}} {
    set pvt [dict get $job corner_settings pvt]
    return [::usfx::flow::gate_cells $libd [dict get $kit library] [::usfx::flow::liberty_limit $job $kind] \
        [list ::usfx::flow::KitArcs $kit $pvt] [list ::usfx::flow::KitRows $kit $pvt]]
}

# usfx::flow::gate_cells --
#   Purpose: the Liberty gate of every cell of a library dict (usfx::charlib::kit_compare
#            at limit_pct). Pure but for arcs and lookup.
#   Arguments: libd (library dict), library (the kit's library name, the prefix of every
#              cell name), limit_pct, arcs (command prefix: called with a short cell
#              name, the kit's delay arcs of it), lookup (command prefix: called with the
#              short cell name and kit_compare's lookup arguments, the kit's rows).
#   Result: dict short cell name -> kit_compare's dict, in the library's order.
proc ::usfx::flow::gate_cells {libd library limit_pct arcs lookup} {
    set out [dict create]
    foreach c [dict get $libd cells] {
        set short [::usfx::cells::short_name $library [dict get $c name]]
        dict set out $short [::usfx::charlib::kit_compare $c [concat $lookup [list $short]] \
            [{*}$arcs $short] $limit_pct]
    }
    return $out
}
proc ::usfx::flow::KitArcs {kit pvt cell} {
    return [::usfx::kit::arcs -kit $kit -pvt $pvt -cell $cell -types {combinational rising_edge falling_edge}]
}
proc ::usfx::flow::KitRows {kit pvt cell pin related type table idx1 idx2} {
    set where "cell $cell $related->$pin $type $table"
    return [::usfx::kit::at [::usfx::kit::table -kit $kit -pvt $pvt -cell $cell -pin $pin \
        -related_pin $related -timing_type $type -table $table] $idx1 $idx2 $where]
}

# usfx::flow::gated --
#   Purpose: the library dict with only the cells that pass the Liberty gate: a cell
#            that misses is left out whole. Pure.
#   Arguments: libd (library dict), gate (usfx::flow::liberty_gate's dict), library (the
#              kit's library name, the prefix of every cell name).
#   Result: libd with the cells that pass; {USFX MODEL} naming the cell when the gate
#           has no verdict on it (no entry, or a pass that is not 0 or 1).
proc ::usfx::flow::gated {libd gate library} {
    dict set libd cells [lmap c [dict get $libd cells] {
        set short [::usfx::cells::short_name $library [dict get $c name]]
        if {![dict exists $gate $short pass] || [dict get $gate $short pass] ni {0 1}} {
            ::usfx::fail MODEL "Liberty gate: no verdict on cell $short"
        }
        if {![dict get $gate $short pass]} continue
        set c
    }]
    return $libd
}

# usfx::flow::pick --
#   Purpose: the points of an index at the job's liberty_grid positions ("all", or 1-based
#            positions). Pure.
#   Result: list; {USFX ARGS} naming what for a position past the index.
proc ::usfx::flow::pick {index positions what} {
    if {$positions eq "all"} { return $index }
    return [lmap n $positions {
        if {$n > [llength $index]} {
            ::usfx::fail ARGS "job: liberty_grid: $what has [llength $index] points, no position $n"
        }
        lindex $index [expr {$n - 1}]
    }]
}

# usfx::flow::grid --
#   Purpose: the index points of one cell's tables: the kit's breakpoints of its first
#            arc (usfx::kit::breakpoints), and for a latch those of its setup_falling and
#            min_pulse_width tables, at the job's liberty_grid positions.
#   Result: dict index_1_ps index_2_ff [constraint_index_ps mpw_index_ps] (empty lists for
#           a cell without outputs).
proc ::usfx::flow::grid {kit job cell} {
    set pl [::usfx::cells::plan $cell]
    set g [dict get $job liberty_grid]
    set pvt [dict get $job corner_settings pvt]
    set out [dict create index_1_ps {} index_2_ff {}]
    if {[llength [dict get $pl arcs]]} {
        set a [lindex [dict get $pl arcs] 0]
        set bp [::usfx::kit::breakpoints -kit $kit -pvt $pvt -cell $cell -pin [dict get $a pin] \
            -timing_type combinational -related_pin [dict get $a related_pin]]
        dict set out index_1_ps [::usfx::flow::pick [dict get $bp index_1_ps] [dict get $g index_1] "$cell index_1"]
        dict set out index_2_ff [::usfx::flow::pick [dict get $bp index_2_ff] [dict get $g index_2] "$cell index_2"]
    }
    if {[dict exists $pl seq]} {
        set sq [dict get $pl seq]
        set bp [::usfx::kit::breakpoints -kit $kit -pvt $pvt -cell $cell -pin [dict get $sq data] \
            -timing_type setup_falling -related_pin [dict get $sq enable]]
        if {[dict get $bp index_1_ps] ne [dict get $bp index_2_ps]} {
            ::usfx::fail ARGS "cell $cell: the kit's setup_falling indexes differ ([dict get $bp index_1_ps] / [dict get $bp index_2_ps]); Usfx takes one list for both"
        }
        dict set out constraint_index_ps [::usfx::flow::pick [dict get $bp index_1_ps] [dict get $g constraint] "$cell constraint index"]
        set bp [::usfx::kit::breakpoints -kit $kit -pvt $pvt -cell $cell -pin [dict get $sq enable] \
            -timing_type min_pulse_width]
        dict set out mpw_index_ps [::usfx::flow::pick [dict get $bp index_1_ps] [dict get $g mpw] "$cell min_pulse_width index"]
    }
    return $out
}

# usfx::flow::voltage_map --
#   Purpose: the library's voltage_map: every rail the cells' pg pins name, at the
#            corner's supply (power, backup power, n-well) or 0 V (ground, p-well), in
#            name order. Pure.
proc ::usfx::flow::voltage_map {cells vdd_v} {
    set names {}
    foreach c $cells {
        foreach p [dict get $c pg_pins] {
            if {[dict get $p voltage_name] ni $names} { lappend names [dict get $p voltage_name] }
            dict set type [dict get $p voltage_name] [dict get $p pg_type]
        }
    }
    return [lmap n [lsort $names] {
        list $n [expr {[dict get $type $n] in {primary_ground pwell} ? 0.0 : $vdd_v}]
    }]
}

# usfx::flow::liberty_dict --
#   Purpose: characterise the cells of the Liberty on their extracted netlists, on the
#            kit's index points (or the job's subset of them), and assemble the library dict.
#   Arguments: kit, job, th (thresholds), cells (usfx::flow::cells, or
#              usfx::flow::plain_cells), dir, workers, names (the cells to characterise,
#              in the Liberty's order; empty: every cell of the Liberty,
#              usfx::flow::liberty_cells), kind (extracted, default, or plain: the
#              library's name, usfx::flow::library_name).
#   Result: the library dict (LIBDICT, lib/usfx/models/liberty.tcl's header), made here:
#           name pvt vdd_v temp_c thresholds max_transition_ps voltage_map cells (each
#           usfx::charlib::cell's dict, in the Liberty's order).
proc ::usfx::flow::liberty_dict {kit job th cells dir workers {names {}} {kind extracted}} {
    set corner [dict get $job corner_settings]
    set lib [dict get $kit library]
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    set all [::usfx::flow::liberty_cells $job]
    foreach c $names {
        if {$c ni $all} { ::usfx::fail ARGS "liberty_dict: $c is not a cell of the Liberty ([join $all {, }])" }
    }
    # Each cell is a task of its own (usfx::par): the cells' runs share the cores, and the
    # library lists them in its order whichever ends first.
    set ids {}
    foreach c [expr {[llength $names] ? [lmap c $all {expr {$c in $names ? $c : [continue]}}] : $all}] {
        set e [dict get $cells $c]
        lappend ids [::usfx::par::start ::usfx::charlib::cell -kit $kit -netlist [dict get $e netlist] \
            -dc_netlist [dict get $e lvs_netlist] -cell $c \
            -subckt [dict get $e subckt] -ports [dict get $e ports] -dir [file join $dir $c] \
            -workers $workers -vdd_v [dict get $corner vdd_v] -temp_c [dict get $corner temp_c] \
            -thresholds $th -corner [dict get $corner models] -area_um2 [dict get $e area_um2] \
            -name [dict get $e subckt] -max_transition_ps $maxtr {*}[::usfx::flow::Dashed [::usfx::flow::grid $kit $job $c]]]
    }
    set out [::usfx::par::all $ids]
    return [dict create name [::usfx::flow::library_name $kit $job $kind] pvt [dict get $corner pvt] \
        vdd_v [dict get $corner vdd_v] temp_c [dict get $corner temp_c] thresholds $th \
        max_transition_ps $maxtr voltage_map [::usfx::flow::voltage_map $out [dict get $corner vdd_v]] \
        cells $out]
}

# usfx::flow::library_name --
#   Purpose: the name of a library Usfx writes (its file is NAME.lib):
#            usfx_LIBRARY__PVT for the extracted cells, usfx_plain_LIBRARY__PVT for the
#            kit's plain netlists. Pure.
#   Arguments: kit, job, kind (extracted | plain).
#   Result: the name; {USFX ARGS} for another kind.
proc ::usfx::flow::library_name {kit job kind} {
    set tail [dict get $kit library]__[dict get $job corner_settings pvt]
    switch -- $kind {
        extracted { return usfx_$tail }
        plain     { return usfx_plain_$tail }
    }
    ::usfx::fail ARGS "library_name: kind \"$kind\" is not extracted or plain"
}

# usfx::flow::write_liberty --
#   Purpose: write a gated library dict as OUT/NAME.lib when it has a cell, and have the
#            tools read it: OpenSTA (usfx::sta::read_check: no error, no warning), Yosys
#            reading every cell (usfx::sta::yosys_read: no error, no warning, the
#            library's cells exactly), and Yosys mapping designs/andnot_or_latch.v onto
#            it (usfx::sta::yosys_map: an AND-NOT, an OR and a latch) when the library
#            holds a latch; a library whose latch the gate left out cannot map the
#            design's latch, which the result says (unmapped).
#   Arguments: libd (gated library dict), out (results folder), run (run folder), tag
#              (the run folders' suffix: sta_libTAG, yosysTAG, yosys_readTAG).
#   Result: dict file (the path; empty when no cell is left: nothing written) yosys
#           (yosys_map's dict; empty when not mapped) yosys_read (yosys_read's dict)
#           unmapped (why the design was not mapped; empty when it was).
proc ::usfx::flow::write_liberty {libd out run tag} {
    if {![llength [dict get $libd cells]]} {
        return [dict create file {} yosys {} yosys_read {} unmapped "no cell: nothing written"]
    }
    set libfile [::usfx::liberty::write_file [file join $out [dict get $libd name].lib] $libd]
    ::usfx::sta::read_check -dir [file join $run sta_lib$tag] -liberty [list $libfile]
    set read [::usfx::sta::yosys_read -dir [file join $run yosys_read$tag] -liberty [list $libfile]]
    set names [lsort [lmap c [dict get $libd cells] {dict get $c name}]]
    if {[dict get $read cells] ne $names} {
        ::usfx::fail YOSYS "yosys: [file tail $libfile]: read [join [dict get $read cells] {, }], the library holds [join $names {, }]"
    }
    set latches [lmap c [dict get $libd cells] {expr {[dict exists $c latch] && [dict get $c latch] ne "" ? [dict get $c name] : [continue]}}]
    if {![llength $latches]} {
        return [dict create file $libfile yosys {} yosys_read $read \
            unmapped "designs/andnot_or_latch.v not mapped: the library holds no latch (the gate left it out)"]
    }
    set ymap [::usfx::sta::yosys_map -dir [file join $run yosys$tag] -liberty [list $libfile] \
        -design [list [file join $::usfx::flow::root designs andnot_or_latch.v]] -top andnot_or_latch]
    return [dict create file $libfile yosys $ymap yosys_read $read unmapped ""]
}

# usfx::flow::plain_char --
#   Purpose: the plain library's characterisation: the Liberty's cells on the kit's plain
#            netlists (usfx::flow::plain_cells) characterised as the extracted ones are (the
#            same index points, the same characterisation, into RUN/charlib_plain).
#   Arguments: kit, job, th (thresholds), cells (usfx::flow::cells), run, workers.
#   Result: dict characterised (the library dict) wall_s (the piece's wall time, for the
#           report: it runs beside the others).
proc ::usfx::flow::plain_char {kit job th cells run workers} {
    set t0 [clock milliseconds]
    set plain [::usfx::flow::plain_cells $kit $job $cells]
    set chard [::usfx::flow::liberty_dict $kit $job $th $plain [file join $run charlib_plain] $workers {} plain]
    return [dict create characterised $chard wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# usfx::flow::plain_liberty --
#   Purpose: the plain library from its characterisation (usfx::flow::plain_char): held to
#            the kit at gates.liberty_median_plain_pct (usfx::flow::liberty_gate, kind
#            plain), and the cells that pass written as their own file
#            (usfx::flow::write_liberty, usfx::flow::library_name plain) and read by
#            OpenSTA and Yosys. A cell that misses is left out of the file whole
#            (usfx::flow::left_out names it).
#   Arguments: kit, job, pc (plain_char's dict), out, run.
#   Result: dict characterised (the whole characterisation) gate (liberty_gate's dict)
#           liberty (the gated library dict) file (empty when no cell passed) yosys
#           (write_liberty's yosys, yosys_read and unmapped) wall_s (plain_char's).
proc ::usfx::flow::plain_liberty {kit job pc out run} {
    set chard [dict get $pc characterised]
    set gate [::usfx::flow::liberty_gate $kit $job $chard plain]
    set libd [::usfx::flow::gated $chard $gate [dict get $kit library]]
    set w [::usfx::flow::write_liberty $libd $out $run _plain]
    return [dict create characterised $chard gate $gate liberty $libd file [dict get $w file] \
        yosys [dict remove $w file] wall_s [dict get $pc wall_s]]
}

# usfx::flow::Dashed (internal) -- a dict as key arguments (-key value ...). Pure.
proc ::usfx::flow::Dashed {d} {
    set out {}
    dict for {k v} $d { lappend out -$k $v }
    return $out
}

# usfx::flow::max_cap_ff --
#   Purpose: the max_capacitance (fF) of a cell's output in a library dict. Pure.
proc ::usfx::flow::max_cap_ff {libd cell} {
    foreach c [dict get $libd cells] {
        if {[dict get $c name] ne $cell} continue
        foreach p [dict get $c pins] {
            if {[dict exists $p max_capacitance_ff]} { return [dict get $p max_capacitance_ff] }
        }
    }
    ::usfx::fail ARGS "library has no max_capacitance for $cell"
}

# usfx::flow::pin_cap_ff --
#   Purpose: an input pin's capacitance (fF) in a library dict. Pure.
proc ::usfx::flow::pin_cap_ff {libd cell pin} {
    foreach c [dict get $libd cells] {
        if {[dict get $c name] ne $cell} continue
        foreach p [dict get $c pins] {
            if {[dict get $p name] eq $pin} { return [dict get $p capacitance_ff] }
        }
    }
    ::usfx::fail ARGS "library has no pin $cell/$pin"
}

# usfx::flow::check_load --
#   Purpose: the limit on a sample net: its folded load may not exceed the driver's
#            max_capacitance (as characterised). Pure.
#   Arguments: driver, len (um), factor, load_ff, max_cap_ff.
#   Result: 1; {USFX LIMIT} naming the net when the load is over the limit.
proc ::usfx::flow::check_load {driver len factor load_ff max_cap_ff} {
    ::usfx::flow::LimitValue $driver $len "load (fF) at factor $factor" $load_ff
    ::usfx::flow::LimitValue $driver $len "max_capacitance (fF)" $max_cap_ff
    if {$load_ff > $max_cap_ff} {
        ::usfx::fail LIMIT "net of $driver, $len um: load [::usfx::fmt 3 $load_ff] fF at factor $factor exceeds its max_capacitance [::usfx::fmt 3 $max_cap_ff] fF"
    }
    return 1
}

# usfx::flow::check_slew --
#   Purpose: the limit on a sample net's transition at the receiver pin: at most the
#            spec's max_transition. Pure.
#   Result: 1; {USFX LIMIT} naming the net when the slew is over the limit.
proc ::usfx::flow::check_slew {driver len slew_ps max_ps} {
    ::usfx::flow::LimitValue $driver $len "transition (ps) at the receiver pin" $slew_ps
    ::usfx::flow::LimitValue $driver $len "max_transition (ps)" $max_ps
    if {$slew_ps > $max_ps} {
        ::usfx::fail LIMIT "net of $driver, $len um: transition [::usfx::fmt 1 $slew_ps] ps at the receiver pin exceeds max_transition [::usfx::fmt 1 $max_ps] ps"
    }
    return 1
}

# usfx::flow::LimitValue (internal) --
#   Purpose: a value a limit check compares must be a finite number. Pure.
#   Result: the value; {USFX LIMIT} naming the net and what otherwise.
proc ::usfx::flow::LimitValue {driver len what v} {
    if {![::usfx::finite $v]} {
        ::usfx::fail LIMIT "net of $driver, $len um: $what \"$v\" is not a number"
    }
    return $v
}

# usfx::flow::names --
#   Purpose: the netlist names of one pin net: driver, length and topology (the base
#            topology's nets keep the names they had before there were topologies; the
#            others carry their topology's name). Pure.
#   Arguments: job (its base_topology), net ({driver length_um topology}).
proc ::usfx::flow::names {job net} {
    lassign $net driver len topo
    set tag [::usfx::cells::short $driver]_[string map {. p} [::usfx::fmt 0 $len]]um
    if {$topo ne [dict get $job base_topology]} { append tag _$topo }
    return [dict create tag $tag in in_$tag out q_$tag net pin_$tag drv drv_$tag rcv rcv_$tag]
}

# usfx::flow::ties --
#   Purpose: the ports a cell's tied control pins go to in the pin-net netlist (SLEEP ->
#            sleep, SLEEP_B -> sleep_b), from the net deck's pin roles. Pure.
#   Result: list of pin port pairs.
proc ::usfx::flow::ties {cell} {
    set out {}
    foreach pin [dict keys [::usfx::cells::ties $cell]] {
        lappend out $pin [string tolower $pin]
    }
    return $out
}

# usfx::flow::ports --
#   Purpose: the ports of the pin-net netlist: one input and one output per net, and the
#            shared control inputs (sleep, sleep_b) the cells use. Pure.
#   Result: list of {name input|output}.
proc ::usfx::flow::ports {job nets} {
    set ports [lmap net $nets {list [dict get [::usfx::flow::names $job $net] in] input}]
    set ctl {}
    foreach net $nets {
        foreach {- port} [::usfx::flow::ties [lindex $net 0]] { if {$port ni $ctl} { lappend ctl $port } }
    }
    foreach {- port} [::usfx::flow::ties [dict get $job receiver]] { if {$port ni $ctl} { lappend ctl $port } }
    foreach port $ctl { lappend ports [list $port input] }
    foreach net $nets { lappend ports [list [dict get [::usfx::flow::names $job $net] out] output] }
    return $ports
}

# usfx::flow::verilog_dict --
#   Purpose: the structural netlist of the macro's pin nets, one per net. Pure.
proc ::usfx::flow::verilog_dict {job nets cells} {
    set wires {}
    set insts {}
    set rcv [dict get $job receiver]
    lassign [list [::usfx::cells::role $rcv input] [::usfx::cells::role $rcv output]] rin rout
    foreach net $nets {
        lassign $net drv len
        set n [::usfx::flow::names $job $net]
        lassign [list [::usfx::cells::role $drv input] [::usfx::cells::role $drv output]] din dout
        lappend wires [dict get $n net]
        lappend insts [dict create cell [dict get $cells $drv subckt] inst [dict get $n drv] \
            conns [concat [list $din [dict get $n in]] [::usfx::flow::ties $drv] \
                [list $dout [dict get $n net]]]]
        lappend insts [dict create cell [dict get $cells $rcv subckt] inst [dict get $n rcv] \
            conns [concat [list $rin [dict get $n net]] [::usfx::flow::ties $rcv] \
                [list $rout [dict get $n out]]]]
    }
    return [dict create module usfx_pin_nets ports [::usfx::flow::ports $job $nets] wires $wires instances $insts]
}

# usfx::flow::spef_dict --
#   Purpose: SPEF of the pin nets with a switch factor folded into the ground
#            capacitance: node caps are the pi-split of (Cg + factor*Cc) per segment. Pure.
#   Arguments: job, nets, tpu (dict topology -> its per-unit values, usfx::wire::
#              topology: Cc is the victim's to all its aggressors), factors (dict topology
#              -> driver -> len -> factor), view (max|min), comments (lines for the header,
#              see usfx::report::spef_notes).
proc ::usfx::flow::spef_dict {job nets tpu factors view comments} {
    set n [dict get $job segments]
    set out {}
    set ports [lmap p [::usfx::flow::ports $job $nets] {
        list [lindex $p 0] [expr {[lindex $p 1] eq "input" ? "I" : "O"}]
    }]
    set rin [::usfx::cells::role [dict get $job receiver] input]
    foreach net $nets {
        lassign $net drv len topo
        set perunit [dict get $tpu $topo]
        set nm [::usfx::flow::names $job $net]
        set dpin "[dict get $nm drv]:[::usfx::cells::role $drv output]"
        set rpin "[dict get $nm rcv]:$rin"
        set k [dict get $factors $topo $drv $len]
        set cseg [expr {[::usfx::wire::folded_ff "SPEF ($view view)" $perunit $len $k] / $n}]
        set rseg [expr {$len * [dict get $perunit r_ohm_per_um] / $n}]
        set nodes [list $dpin]
        for {set i 1} {$i < $n} {incr i} { lappend nodes $i }
        lappend nodes $rpin
        set caps {}
        set res {}
        for {set i 0} {$i <= $n} {incr i} {
            lappend caps [list [lindex $nodes $i] [expr {($i == 0 || $i == $n) ? $cseg / 2.0 : $cseg}]]
            if {$i > 0} { lappend res [list [lindex $nodes [expr {$i - 1}]] [lindex $nodes $i] $rseg] }
        }
        lappend out [dict create name [dict get $nm net] \
            conns [list [list kind I pin $dpin dir O] [list kind I pin $rpin dir I]] \
            caps $caps res $res]
    }
    return [dict create design usfx_pin_nets vendor Usfx program "usfx ($view view)" version 0.1 \
        comments $comments ports $ports nets $out]
}

# usfx::flow::sdf_dict --
#   Purpose: SDF of the pin nets: the driver's input->output delay and the wire's delay,
#            max from the setup view (the fold at the fitted setup factor), min from the
#            hold view (the best coupled run, never a fold): study sdf, see
#            usfx::study::model_delays; sdf is keyed topology -> driver -> len. Pure.
proc ::usfx::flow::sdf_dict {job nets cells sdf} {
    set cellsl {}
    set ics {}
    set rin [::usfx::cells::role [dict get $job receiver] input]
    foreach net $nets {
        lassign $net drv len topo
        set nm [::usfx::flow::names $job $net]
        lassign [list [::usfx::cells::role $drv input] [::usfx::cells::role $drv output]] din dout
        set d [dict get $sdf $topo $drv $len]
        set io [list from $din to $dout]
        set wi [list from "[dict get $nm drv]/$dout" to "[dict get $nm rcv]/$rin"]
        foreach edge {rise fall} {
            lappend io $edge [list [dict get $d $edge min drv_ps] [dict get $d $edge max drv_ps]]
            lappend wi $edge [list [dict get $d $edge min wire_ps] [dict get $d $edge max wire_ps]]
        }
        lappend cellsl [dict create celltype [dict get $cells $drv subckt] \
            inst [dict get $nm drv] iopaths [list $io]]
        lappend ics $wi
    }
    return [dict create design usfx_pin_nets program Usfx cells $cellsl interconnects $ics]
}

# usfx::flow::case_analysis --
#   Purpose: OpenSTA commands holding each shared control port at the value the study ties
#            its pin to (usfx::cells::ties: SLEEP 0, SLEEP_B 1). Pure.
#   Result: text, one set_case_analysis per port, in port order.
proc ::usfx::flow::case_analysis {job nets} {
    set vals [dict create]
    foreach cell [concat [lmap n $nets {lindex $n 0}] [list [dict get $job receiver]]] {
        dict for {pin v} [::usfx::cells::ties $cell] {
            dict set vals [string tolower $pin] $v
        }
    }
    set out ""
    foreach p [::usfx::flow::ports $job $nets] {
        set name [lindex $p 0]
        if {[dict exists $vals $name]} {
            append out "set_case_analysis [dict get $vals $name] \[get_ports $name\]\n"
        }
    }
    return $out
}

# usfx::flow::sta_arrivals --
#   Purpose: OpenSTA's arrival at every receiver pin of the given nets with the Liberty
#            and one SPEF view, or the SDF, or both, each pin net's input driven with the
#            given transition (ps).
#   Arguments: dir, lib, vfile, spef (a SPEF file or "" for none), view (max|min),
#              slew_ps, job, nets (those the files carry), sdf (an SDF file or "").
#   Result: dict driver -> len -> topology -> dict min_rise min_fall max_rise max_fall (ps).
proc ::usfx::flow::sta_arrivals {dir lib vfile spef view slew_ps job nets {sdf {}}} {
    set ins {}
    set outs {}
    set ctl {}
    foreach p [::usfx::flow::ports $job $nets] {
        lassign $p name pdir
        if {$pdir eq "output"} { lappend outs $name } elseif {[string match in_* $name]} { lappend ins $name } else { lappend ctl $name }
    }
    set sdc [::usfx::sdc::text -ports [dict create inputs [concat $ins $ctl] outputs $outs] -job $job]
    set cmds "$sdc\nset_input_transition [::usfx::fmt 6 [::usfx::ps2ns $slew_ps]] \[get_ports {[join $ins { }]}\]\n"
    # The control inputs at the values the study holds them (SLEEP low, SLEEP_B high): the
    # arrival at a receiver pin is its net's data path, not an isolation control's arc.
    append cmds [::usfx::flow::case_analysis $job $nets]
    set rin [::usfx::cells::role [dict get $job receiver] input]
    set pins [lmap net $nets {string cat [dict get [::usfx::flow::names $job $net] rcv] / $rin}]
    set args [list -dir $dir -liberty [list $lib] -verilog $vfile -top usfx_pin_nets \
        -commands $cmds -pins $pins]
    if {$spef ne ""} {
        lappend args [expr {$view eq "max" ? "-spef" : "-spef_min"}] $spef
        if {$view eq "min"} { lappend args -spef $spef }
    }
    if {$sdf ne ""} { lappend args -sdf $sdf }
    set arr [::usfx::sta::report_arrivals {*}$args]
    set out [dict create]
    foreach net $nets pin $pins {
        dict set out {*}$net [dict get $arr $pin]
    }
    return $out
}

# usfx::flow::gate_limit --
#   Purpose: a gate's limit as text and its keys of the specification. Pure.
#   Result: list {limit spec}.
proc ::usfx::flow::gate_limit {job gate} {
    set g [dict get $job gates]
    if {[string match heldout.* $gate]} {
        return [list "[dict get $g heldout_delay_pct]% or [dict get $g heldout_delay_ps] ps" \
            {gate.heldout_delay_pct gate.heldout_delay_ps}]
    }
    if {[string match liberty.* $gate]} {
        return [list "[dict get $g liberty_median_extracted_pct]% median" gate.liberty_median_extracted_pct]
    }
    if {[string match liberty_plain.* $gate]} {
        return [list "[dict get $g liberty_median_plain_pct]% median" gate.liberty_median_plain_pct]
    }
    return [list "[dict get $g path_delay_pct]%" gate.path_delay_pct]
}

# usfx::flow::figure --
#   Purpose: one figure from the gate results of its checks. Pure. A figure with no
#            check fails (nothing was judged), and so does a check whose input is
#            missing (error_pct "", with missing saying what).
#   Arguments: checks (list of {label gate}, gate a dict with pass and error_pct, and
#              missing where the input was not there), limit (text), spec (keys), name
#              (the figure or gate, for messages; may be empty).
#   Result: dict pass (every check passes and there is one at least) worst_pct (the
#           largest error by size; "" when none was measured) detail limit spec.
#           {USFX MODEL} naming the figure and the check when a check is not a
#           verdict: not {label gate}, without pass or error_pct, a pass that is not 0
#           or 1, an error that is not a finite number, or no error with a pass or
#           without saying what is missing.
proc ::usfx::flow::figure {checks limit spec {name {}}} {
    set what [string trim "figure $name ($limit)"]
    set pass [expr {[llength $checks] > 0}]
    set worst ""
    set detail {}
    foreach c $checks {
        if {[llength $c] != 2} { ::usfx::fail MODEL "$what: a check is not {label gate}: \"$c\"" }
        lassign $c label w
        if {[catch {dict size $w}] || ![dict exists $w pass] || ![dict exists $w error_pct]} {
            ::usfx::fail MODEL "$what: check $label has no verdict (pass and error_pct): \"$w\""
        }
        set p [dict get $w pass]
        if {$p ni {0 1}} { ::usfx::fail MODEL "$what: check $label: pass \"$p\" is not 0 or 1" }
        if {!$p} { set pass 0 }
        set e [dict get $w error_pct]
        if {$e eq ""} {
            if {$p || ![dict exists $w missing] || [dict get $w missing] eq ""} {
                ::usfx::fail MODEL "$what: check $label has no error measured and does not say what is missing"
            }
            lappend detail "$label: [dict get $w missing]"
            continue
        }
        if {![::usfx::finite $e]} { ::usfx::fail MODEL "$what: check $label: error \"$e\" is not a number" }
        set worst [::usfx::fit::worse $worst $e]
        lappend detail [format "%s: %.1f%%" $label $e]
    }
    if {![llength $checks]} { set detail [list "no check"] }
    return [dict create pass $pass worst_pct $worst detail [join $detail {, }] limit $limit spec $spec]
}

# usfx::flow::Field (internal) --
#   Purpose: a number a check is made of: a finite number under key in d. Pure.
#   Result: the value; {USFX MODEL} naming the gate, the check and the key when the key
#           is missing or its value is not a finite number (empty, a word, inf, nan).
proc ::usfx::flow::Field {d key gate label} {
    if {![dict exists $d $key]} { ::usfx::fail MODEL "gate $gate, $label: no $key" }
    set v [dict get $d $key]
    if {![::usfx::finite $v]} { ::usfx::fail MODEL "gate $gate, $label: $key \"$v\" is not a number" }
    return $v
}

# usfx::flow::checks --
#   Purpose: the checks of one gate on one net, both edges. Pure. The gates:
#            heldout.setup and heldout.hold, the folds at the fitted factors at the
#            held-out slews (study heldout); heldout.hold_model, the hold delay model
#            there (study hold_model checks); sdf.max|min, the SDF's delays; sta.max|min,
#            OpenSTA with the Liberty and the SDF; spef.max|min, OpenSTA with the Liberty
#            and that SPEF alone: each against the coupled extremes, the held-out ones
#            within gates.heldout_delay_pct or _ps, the paths within gates.path_delay_pct.
#   Arguments: job (its gates and edges), study (usfx::flow::merge's: its items carry
#              their topology), arr (dict sta|spef -> max|min -> driver -> len ->
#              topology -> arrivals), gate, net ({driver length_um topology}).
#   Result: list of {label gate-dict}; empty when the gate has no check on the net (its
#           figure fails, usfx::flow::figure). An arrival OpenSTA did not give, or gave
#           as no finite number (inf), is a check that fails (error_pct "", missing
#           saying so); so is an edge of the job with no check where the other edge has
#           one. A study value that is missing or not a finite number is {USFX MODEL}
#           naming the gate, the net and edge, and the key.
proc ::usfx::flow::checks {job study arr gate net} {
    lassign $net drv len topo
    lassign [split $gate .] kind side
    set g [dict get $job gates]
    set tt [expr {$topo eq [dict get $job base_topology] ? "" : " $topo"}]
    set out {}
    set seen {}
    if {$kind eq "heldout"} {
        set list [expr {$side eq "hold_model" ? [dict get $study hold_model checks] : [dict get $study heldout]}]
        set prefix "${len}um$tt"
        foreach c $list {
            if {[dict get $c driver] ne $drv || [dict get $c length_um] != $len || [dict get $c topology] ne $topo
                || ($side ne "hold_model" && [dict get $c view] ne $side)} continue
            set label "[dict get $c length_um]um$tt [dict get $c edge]"
            set where "net [::usfx::cells::short $drv] $label"
            lappend out [list $label \
                [::usfx::fit::within [::usfx::flow::Field $c model_ps $gate $where] \
                    [::usfx::flow::Field $c coupled_ps $gate $where] \
                    [dict get $g heldout_delay_pct] [dict get $g heldout_delay_ps]]]
            lappend seen [dict get $c edge]
        }
    } else {
        set prefix "[::usfx::cells::short $drv] ${len}um$tt"
        foreach p [dict get $study paths] {
            if {[dict get $p triple] ne $side || [dict get $p driver] ne $drv || [dict get $p length_um] != $len
                || [dict get $p topology] ne $topo} continue
            set edge [dict get $p edge]
            set label "[::usfx::cells::short $drv] [dict get $p length_um]um$tt $edge"
            lappend seen $edge
            set coupled [::usfx::flow::Field $p coupled_ps $gate "net $label"]
            if {$coupled == 0} { ::usfx::fail MODEL "gate $gate, net $label: coupled_ps is 0, no delay to hold a model to" }
            if {$kind eq "sdf"} {
                set model [::usfx::flow::Field $p sdf_ps $gate "net $label"]
            } elseif {![dict exists $arr $kind $side $drv $len $topo ${side}_$edge]} {
                lappend out [list $label [dict create pass 0 error_pct "" missing "no arrival from OpenSTA"]]
                continue
            } else {
                set model [dict get $arr $kind $side $drv $len $topo ${side}_$edge]
                if {![::usfx::finite $model]} {
                    lappend out [list $label [dict create pass 0 error_pct "" missing "OpenSTA's arrival is \"$model\", not a number"]]
                    continue
                }
            }
            lappend out [list $label [::usfx::fit::within_pct $model $coupled [dict get $g path_delay_pct]]]
        }
    }
    if {[llength $out]} {
        foreach edge [dict get $job edges] {
            if {$edge ni $seen} {
                lappend out [list "$prefix $edge" [dict create pass 0 error_pct "" missing "no check"]]
            }
        }
    }
    return $out
}

# usfx::flow::verdict --
#   Purpose: one net's verdict for one file: every gate behind the file over its
#            checks (usfx::flow::checks; a gate with no check on the net fails). Pure.
#   Result: dict pass, gates (gate -> figure dict), failed (the gates that fail, in
#           order), worst_pct (the largest error by size over the failing gates; "" when
#           none was measured), detail (text: each failing gate with its checks).
#           {USFX MODEL} naming the net when there is no gate to judge it by.
proc ::usfx::flow::verdict {job study arr net gates} {
    if {![llength $gates]} {
        ::usfx::fail MODEL "verdict: net [dict get [::usfx::flow::names $job $net] net]: no gate to judge it by"
    }
    set out [dict create pass 1 gates {} failed {} worst_pct "" detail ""]
    set text {}
    foreach gate $gates {
        set f [::usfx::flow::figure [::usfx::flow::checks $job $study $arr $gate $net] \
            {*}[::usfx::flow::gate_limit $job $gate] \
            "$gate [dict get [::usfx::flow::names $job $net] net]"]
        dict set out gates $gate $f
        if {[dict get $f pass]} continue
        dict set out pass 0
        dict lappend out failed $gate
        set w [dict get $f worst_pct]
        set cur [dict get $out worst_pct]
        dict set out worst_pct [::usfx::fit::worse $cur $w]
        lappend text "$gate ([dict get $f limit]) [dict get $f detail]"
    }
    dict set out detail [join $text {; }]
    return $out
}

# usfx::flow::judge --
#   Purpose: which nets each file that models the pin nets carries (net_files), and
#            which it leaves out. A net whose driver or receiver the Liberty left out is
#            left out of every file; any other net is written in a file only when every
#            gate behind that file passes on it (usfx::flow::verdict). Pure.
#   Arguments: job, study, arr (see checks), nets, cells, liberty (the written library
#              dict).
#   Result: dict FILE -> dict written (nets, in order) left (list of dicts net gates
#           worst_pct detail).
proc ::usfx::flow::judge {job study arr nets cells liberty} {
    variable net_files
    lassign [::usfx::flow::modelled $job $nets $cells $liberty] - cellout
    set out [dict create]
    dict for {f spec} $net_files {
        set written {}
        set left {}
        foreach net $nets {
            if {$net in $cellout} {
                lappend left [dict create net $net gates liberty worst_pct "" \
                    detail "its driver or receiver is left out of the Liberty"]
                continue
            }
            set v [::usfx::flow::verdict $job $study $arr $net [dict get $spec gates]]
            if {[dict get $v pass]} {
                lappend written $net
            } else {
                lappend left [dict create net $net gates [dict get $v failed] \
                    worst_pct [dict get $v worst_pct] detail [dict get $v detail]]
            }
        }
        dict set out $f [dict create written $written left $left]
    }
    return $out
}

# usfx::flow::left_out --
#   Purpose: everything the gates left out of what is written, one entry per cell, net
#            and file, each with an id (the row of GAPS that names it). Pure.
#   Arguments: job, lgate (usfx::flow::liberty_gate), verdicts (usfx::flow::judge),
#              pgate (the plain library's liberty_gate, kind plain; may be empty).
#   Result: list of dicts id kind (cell|net|file) file (liberty, liberty_plain or a
#           net_files key) name gates worst_pct detail. A cell the Liberty gate left out
#           is left_out.liberty.CELL, one the plain library's left out
#           left_out.liberty_plain.CELL.
proc ::usfx::flow::left_out {job lgate verdicts {pgate {}}} {
    variable net_files
    set out {}
    foreach {file gate} [list liberty $lgate liberty_plain $pgate] {
        dict for {cell v} $gate {
            ::usfx::flow::LibertyVerdict $cell $v
            if {[dict get $v pass]} continue
            set d [expr {[llength [dict get $v unmatched]] ? "arcs unmatched: [join [dict get $v unmatched] {, }]" : ""}]
            if {[dict get $v worst] ne ""} {
                set d [string trimleft "$d; worst table [dict get $v worst]: median [::usfx::fmt 1 [dict get $v worst_pct]]%" "; "]
            }
            if {$file eq "liberty_plain"} { set d "the kit's plain netlist: $d" }
            lappend out [dict create id left_out.$file.$cell kind cell file $file name $cell \
                gates $file.$cell worst_pct [dict get $v worst_pct] \
                detail "$d (limit [lindex [::usfx::flow::gate_limit $job $file.$cell] 0])"]
        }
    }
    dict for {f v} $verdicts {
        foreach l [dict get $v left] {
            set name [dict get [::usfx::flow::names $job [dict get $l net]] net]
            lappend out [dict create id left_out.$f.$name kind net file $f name $name \
                gates [dict get $l gates] worst_pct [dict get $l worst_pct] detail [dict get $l detail]]
        }
        if {![llength [dict get $v written]]} {
            set name [dict get $net_files $f file]
            lappend out [dict create id left_out.file.$name kind file file $f name $name \
                gates [dict get $net_files $f gates] worst_pct "" detail "every net is left out of it: not written"]
        }
    }
    return $out
}

# usfx::flow::LibertyVerdict (internal) --
#   Purpose: one cell's Liberty gate result (usfx::charlib::kit_compare's) must be a
#            verdict: pass 0 or 1, worst, worst_pct (a finite number, or "" with no
#            table) and unmatched. Pure.
#   Result: 1; {USFX MODEL} naming the cell and what is missing otherwise.
proc ::usfx::flow::LibertyVerdict {cell v} {
    if {[catch {dict size $v}]} { ::usfx::fail MODEL "Liberty gate: cell $cell: no verdict: \"$v\"" }
    foreach k {pass worst worst_pct unmatched} {
        if {![dict exists $v $k]} { ::usfx::fail MODEL "Liberty gate: cell $cell: no $k" }
    }
    if {[dict get $v pass] ni {0 1}} { ::usfx::fail MODEL "Liberty gate: cell $cell: pass \"[dict get $v pass]\" is not 0 or 1" }
    set w [dict get $v worst_pct]
    if {$w ne "" && ![::usfx::finite $w]} { ::usfx::fail MODEL "Liberty gate: cell $cell: worst_pct \"$w\" is not a number" }
    return 1
}

# usfx::flow::figures --
#   Purpose: the accuracy gates on what is written: per driver, the held-out checks of
#            the nets written in the files each held-out gate stands behind
#            (heldout.setup.DRIVER: the max SPEF and the SDF; heldout.hold.DRIVER: the
#            min SPEF; heldout.hold_model.DRIVER: hold_delays.csv); per side, the whole
#            paths of the nets each file carries (sdf.*, sta.*: the SDF; spef.max,
#            spef.min: that SPEF); the Liberty gate of every written cell (liberty.CELL,
#            its worst table's median against the kit's), and of every cell the plain
#            library writes (liberty_plain.CELL, at the plain limit). A gate with no
#            written net has no figure (what it stands behind is left out,
#            usfx::flow::left_out). Pure.
#   Arguments: job, study, arr (see checks: OpenSTA on the written files), lgate
#              (liberty_gate's dict; may be empty), written (dict FILE -> nets written),
#              pgate (the plain library's liberty_gate; may be empty).
#   Result: dict figure -> dict pass 0|1 worst_pct detail (text) limit (text) spec (keys).
proc ::usfx::flow::figures {job study arr lgate written {pgate {}}} {
    variable net_files
    set out [dict create]
    set by [dict create]
    dict for {f spec} $net_files {
        foreach gate [dict get $spec gates] {
            foreach net [expr {[dict exists $written $f] ? [dict get $written $f] : {}}] {
                if {![dict exists $by $gate] || $net ni [dict get $by $gate]} { dict lappend by $gate $net }
            }
        }
    }
    # Per driver: the job's, and any other a written net has (never dropped).
    set drivers [dict get $job drivers]
    dict for {gate nets} $by {
        foreach n $nets { if {[lindex $n 0] ni $drivers} { lappend drivers [lindex $n 0] } }
    }
    foreach gate {heldout.setup heldout.hold heldout.hold_model} {
        foreach drv $drivers {
            set nets [lmap n [expr {[dict exists $by $gate] ? [dict get $by $gate] : {}}] {
                expr {[lindex $n 0] eq $drv ? $n : [continue]}
            }]
            if {![llength $nets]} continue
            dict set out $gate.$drv [::usfx::flow::figure [::usfx::flow::NetChecks $job $study $arr $gate $nets] \
                {*}[::usfx::flow::gate_limit $job $gate] $gate.$drv]
        }
    }
    foreach gate {sdf.max sdf.min sta.max sta.min spef.max spef.min} {
        if {![dict exists $by $gate]} continue
        dict set out $gate [::usfx::flow::figure [::usfx::flow::NetChecks $job $study $arr $gate [dict get $by $gate]] \
            {*}[::usfx::flow::gate_limit $job $gate] $gate]
    }
    foreach {file gate} [list liberty $lgate liberty_plain $pgate] {
        dict for {cell v} $gate {
            ::usfx::flow::LibertyVerdict $cell $v
            if {![dict get $v pass]} continue
            lassign [::usfx::flow::gate_limit $job $file.$cell] limit spec
            dict set out $file.$cell [dict create pass 1 worst_pct [dict get $v worst_pct] \
                detail [expr {[dict get $v worst] eq "" ? "no delay arc, as in the kit" : "worst table [dict get $v worst]: median [::usfx::fmt 1 [dict get $v worst_pct]]%"}] \
                limit $limit spec $spec]
        }
    }
    return $out
}

# usfx::flow::NetChecks (internal) --
#   Purpose: the checks of one gate over several nets (usfx::flow::checks), a net with
#            no check on the gate standing as a check that fails, named by the net
#            ("NET: no check"), so that no net drops out of a figure. Pure.
#   Result: list of {label gate-dict}.
proc ::usfx::flow::NetChecks {job study arr gate nets} {
    set out {}
    foreach n $nets {
        set c [::usfx::flow::checks $job $study $arr $gate $n]
        if {![llength $c]} {
            set c [list [list [dict get [::usfx::flow::names $job $n] net] \
                [dict create pass 0 error_pct "" missing "no check"]]]
        }
        lappend out {*}$c
    }
    return $out
}

# usfx::flow::carried --
#   Purpose: each SPEF carries the fold the study measured: OpenSTA's arrival with the
#            Liberty and that SPEF alone against the study's run of the same fold (study
#            spef_folds: the view's factor, victim slew and edge), within the path gate.
#            Pure.
#   Arguments: job, study (usfx::flow::merge's), spef (dict max|min -> driver -> len ->
#              topology -> arrivals, every net).
#   Result: list of the entries outside the gate, each one line naming the view, net,
#           edge, both delays and the error; empty when every net carries its fold.
#           A fold without its arrival (or with one that is not a finite number), a
#           fold whose own delay or factor is missing or not a number, an arrival of a
#           net and edge with no fold of the study, and no fold at all are lines too,
#           each naming what is missing: nothing passes unchecked.
proc ::usfx::flow::carried {job study spef} {
    set g [dict get $job gates path_delay_pct]
    set out {}
    set folds [expr {[dict exists $study spef_folds] ? [dict get $study spef_folds] : {}}]
    if {![llength $folds]} { return [list "the study has no SPEF fold to hold the SPEFs to"] }
    set have [dict create]
    foreach f $folds {
        set miss [lmap k {triple driver length_um topology edge factor fold_ps} {expr {[dict exists $f $k] ? [continue] : $k}}]
        if {[llength $miss]} {
            lappend out "a fold of the study has no [join $miss {, }]: $f"
            continue
        }
        foreach k {triple driver length_um topology edge factor fold_ps} { set $k [dict get $f $k] }
        dict set have [list $triple $driver $length_um $topology $edge] 1
        set head "$triple SPEF, net [dict get [::usfx::flow::names $job [list $driver $length_um $topology]] net] $edge"
        if {![::usfx::finite $fold_ps] || ![::usfx::finite $factor]} {
            lappend out "$head: the study's fold is \"$fold_ps\" ps at SF \"$factor\", not a number"
            continue
        }
        if {![dict exists $spef $triple $driver $length_um $topology ${triple}_$edge]} {
            lappend out "$head: no arrival from OpenSTA"
            continue
        }
        set a [dict get $spef $triple $driver $length_um $topology ${triple}_$edge]
        if {![::usfx::finite $a]} {
            lappend out "$head: OpenSTA's arrival is \"$a\", not a number"
            continue
        }
        set w [::usfx::fit::within_pct $a $fold_ps $g]
        if {![dict get $w pass]} {
            lappend out "$head:\
                OpenSTA [::usfx::fmt 1 $a] ps against the study's fold at SF [::usfx::fmt 3 $factor],\
                [::usfx::fmt 1 $fold_ps] ps ([format %+.1f [dict get $w error_pct]]%, limit $g%)"
        }
    }
    # Every net and edge OpenSTA timed on a SPEF has the study's fold to hold it to.
    dict for {triple byd} $spef {
        dict for {driver byl} $byd {
            dict for {len byt} $byl {
                dict for {topo arr} $byt {
                    foreach key [dict keys $arr ${triple}_*] {
                        set edge [string range $key [string length ${triple}_] end]
                        if {![dict exists $have [list $triple $driver $len $topo $edge]]} {
                            lappend out "$triple SPEF, net [dict get [::usfx::flow::names $job [list $driver $len $topo]] net] $edge: no fold of the study to hold OpenSTA's arrival to"
                        }
                    }
                }
            }
        }
    }
    return $out
}

# usfx::flow::contexts --
#   Purpose: the net deck context of every victim driver of the job. Pure but for the
#            template read. A victim's settling time per fF of load follows its driver's
#            strength: settle_transitions times max_transition per its characterised
#            max_capacitance (at max_capacitance its slowest edge takes max_transition).
#            Every point is still checked to have settled.
#   Arguments: kit, job, th, pu (the topology's per-unit values, usfx::wire::topology),
#              cells, libd, drivers (those the topology runs).
proc ::usfx::flow::contexts {kit job th pu cells libd drivers} {
    set ctxs [dict create]
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    foreach drv $drivers {
        set mc [::usfx::flow::max_cap_ff $libd [dict get $cells $drv subckt]]
        dict set ctxs $drv [::usfx::study::context -kit $kit -job $job -driver $drv \
            -thresholds $th -perunit $pu -cells $cells \
            -settle_ps_per_ff [expr {[dict get $job settle_transitions] * $maxtr / $mc}]]
    }
    return $ctxs
}

# usfx::flow::nets --
#   Purpose: the nets of one topology of the study: each of its drivers (those of ctxs)
#            at its sample lengths, from the rule (usfx::lengths::limits, with the
#            topology's per-unit values) or as the job names them; both checked against
#            the driver's max_capacitance at the rule's factor.
#   Result: dict nets (list of {driver length_um topology}) limits (lengths::limits'
#           dict, or empty for named lengths).
proc ::usfx::flow::nets {job pu libd cells ctxs dir workers} {
    set rcv [dict get $cells [dict get $job receiver] subckt]
    set rin [::usfx::cells::role [dict get $job receiver] input]
    set pincap [::usfx::flow::pin_cap_ff $libd $rcv $rin]
    set maxcap [dict create]
    foreach drv [dict keys $ctxs] {
        dict set maxcap $drv [::usfx::flow::max_cap_ff $libd [dict get $cells $drv subckt]]
    }
    lassign [dict get $job lengths] how vals
    set limits [dict create]
    if {$how eq "fractions"} {
        set limits [::usfx::lengths::limits -job $job -perunit $pu -ctxs $ctxs -max_cap_ff $maxcap \
            -pin_cap_ff $pincap -dir $dir -workers $workers]
    }
    set nets {}
    set f [dict get $job length_factor]
    foreach drv [dict keys $ctxs] {
        switch -- $how {
            fractions  { set lens [dict get $limits $drv lengths_um] }
            per_driver { set lens [dict get $vals $drv] }
            default    { set lens $vals }
        }
        foreach len $lens {
            ::usfx::flow::check_load $drv $len $f \
                [::usfx::wire::limits $pu -length_um $len -factor $f -pin_cap_ff $pincap] [dict get $maxcap $drv]
            lappend nets [list $drv $len [dict get $pu topology]]
        }
    }
    return [dict create nets $nets limits $limits pin_cap_ff $pincap max_cap_ff $maxcap]
}

# usfx::flow::run --
#   Purpose: the main job (usfx::config::job with the given keys replaced): the cells and
#            their Liberty, the nets, the study, then the models and the outputs.
#            Progress: one line per stage on stderr (usfx::flow::stage) and each sweep's
#            points (usfx::ngspice::run_decks), none with -quiet. The results are written
#            into OUT/run/staged and moved into OUT at the end (usfx::flow::begin,
#            usfx::flow::finish); OUT/INCOMPLETE says so until then.
#   Arguments: -out DIR (results), -pdk_root DIR, -workers N, ?-job DICT? (keys of the
#              default job to replace, e.g. the CI sample), ?-quiet? (no progress lines),
#              ?-backend B? (where ngspice runs, usfx::ngspice::backend: local, the default,
#              or "slurm ?PARTITION?"; the same results either way).
#   Result: dict of everything written and measured (files, study, figures, ...).
proc ::usfx::flow::run {args} {
    set o [::usfx::keys flow::run $args {out required pdk_root required workers required
        job {default {}} against {default {}} quiet flag backend {default local}}]
    set prev [list [::usfx::ngspice::progress] [::usfx::ngspice::backend]]
    ::usfx::ngspice::progress [expr {[dict get $o quiet] ? "" : "stderr"}]
    try {
        ::usfx::ngspice::backend [dict get $o backend]
        return [::usfx::flow::Job [dict remove $o backend]]
    } finally {
        ::usfx::par::forget
        ::usfx::ngspice::progress [lindex $prev 0]
        ::usfx::ngspice::backend [lindex $prev 1]
    }
}

# usfx::flow::Job (internal) --
#   Purpose: the main job's stages (usfx::flow::run): set-up (the job, the kit, its
#            thresholds, the run folders), layout; then the pieces that simulate, each a
#            task (usfx::flow::Pieces, usfx::par) running side by side with the others as
#            far as what it needs allows: the cell models, the switch-factor studies,
#            quiet victims, the paper's rows; then the result dict R, the models and the
#            outputs.
#   Arguments: o (run's keys).
#   Result: as usfx::flow::run. R, made here and only here, holds: out kit (its name)
#           corner models_file thresholds perunit topology_perunit cells liberty
#           liberty_gate characterised yosys yosys_unmapped nets liberty_plain
#           liberty_gate_plain characterised_plain yosys_plain plain_wall_s limits study
#           studies receiver glitch paper pin_cap_ff job workers files, effect (with
#           --against), wall_s; usfx::flow::models and usfx::flow::outputs add what they
#           write and judge.
proc ::usfx::flow::Job {o} {
    set out [file normalize [dict get $o out]]
    set workers [::usfx::count "flow::run: -workers" [dict get $o workers]]
    set job [::usfx::config::job [dict get $o job]]
    set t0 [clock milliseconds]
    set kit [::usfx::kit::locate -name [dict get $job kit] -pdk_root [dict get $o pdk_root]]
    set kit [::usfx::kit::model_set $kit [dict get $job models]]
    ::usfx::flow::preflight $job
    set th [::usfx::kit::thresholds $kit [dict get $job corner_settings pvt]]
    ::usfx::flow::check_slews $job $th
    set run [file join $out run]
    set stage [::usfx::flow::begin $out]
    set ::usfx::flow::stages [list 0 [expr {8 + [dict size [dict get $job topologies]] + ([dict size [dict get $o against]] > 0)}]]
    # The decks load the corner's section of the kit's model library on its own.
    set kit [::usfx::kit::models_section $kit [dict get $job corner_settings models] [file join $run models]]

    # Layout: extraction with parasitic R and C and each transistor's sa/sb, LVS
    # against the kit's netlists.
    ::usfx::flow::stage "layout: extraction and LVS of the cells"
    set cells [::usfx::flow::cells $kit $job [file join $run layout] $workers]
    set T [::usfx::flow::Pieces $kit $job $th $cells $run $workers]
    set cm [::usfx::flow::CellModels $kit $job $th $cells $stage $run $T]
    set sw [::usfx::flow::Studies $job $T]
    dict with sw {}
    set base [dict get $job base_topology]
    set glitch [::usfx::par::await [dict get $T glitch]]
    set study [::usfx::flow::merge $studies]
    dict set study table [::usfx::flow::with_noise [dict get $study table] $glitch $base]
    set paper [::usfx::par::await [dict get $T paper]]

    set R [dict create out $out kit [dict get $kit name] corner [dict get $job corner] \
        models_file [::usfx::kit::relative $kit [dict get $kit kit_models_file]] \
        thresholds $th perunit $pu topology_perunit $tpu cells $cells \
        {*}[dict filter $cm key liberty liberty_gate characterised yosys yosys_unmapped] nets $nets \
        {*}[dict filter $cm key liberty_plain liberty_gate_plain characterised_plain yosys_plain plain_wall_s] \
        limits $limits study $study studies $studies receiver [dict get $cm receiver] glitch $glitch \
        paper $paper pin_cap_ff $pincap job $job workers $workers files [dict get $cm files]]
    # On the alternative model set against a discrete run: the set's measured effect
    # (usfx::modelset; compared, not gated).
    if {[dict size [dict get $o against]]} {
        ::usfx::flow::stage "the alternative model set against the discrete run"
        dict set R effect [::usfx::modelset::effect $R [dict get $o against]]
    }
    ::usfx::flow::stage "models: the gates, OpenSTA and the written files"
    set R [::usfx::flow::models $R]
    ::usfx::flow::stage "outputs: plots, tables and the report"
    # The job's wall time to its models (a measured time, for the report; no stage is
    # limited by it).
    dict set R wall_s [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [::usfx::flow::outputs $R]
}

# usfx::flow::Pieces (internal) --
#   Purpose: start the job's pieces that simulate, each a task (usfx::par), so that their
#            ngspice runs share the cores (at most `workers` at once, every piece's
#            together: usfx::ngspice::pool) and none waits for a piece it does not need:
#             - chard: the extracted cells' characterisation (a task per cell inside);
#             - receiver: the receiver's threshold and noise immunity;
#             - plain: the same cells on the kit's plain netlists;
#             - paper: the paper's Tables 2 and 3 re-run on its own lines;
#             - nets TOPOLOGY: the topology's per-unit values, contexts and sample nets
#               (after chard: the drivers' max_capacitance);
#             - study TOPOLOGY: its switch-factor study (after its nets);
#             - glitch: quiet victims on the base topology's nets (after its nets and the
#               receiver's threshold).
#            Each piece's result is its own; what awaits it reads it (usfx::par::await).
#            Where runs wait for a core, the pieces the others need go first (priority 1:
#            the extracted cells; 2: the studies; 3: the receiver and quiet victims; 4: the
#            plain library and the paper's rows, which nothing else needs).
#   Arguments: kit, job, th, cells, run, workers.
#   Result: dict piece -> task id (nets and study: dict topology -> id) and pu tpu (the
#           per-unit values: usfx::wire::perunit, topology -> usfx::wire::topology).
proc ::usfx::flow::Pieces {kit job th cells run workers} {
    ::usfx::flow::stage "cell models: characterisation of the extracted cells"
    set T [dict create]
    dict set T chard [::usfx::par::start -priority 1 ::usfx::flow::liberty_dict $kit $job $th $cells \
        [file join $run charlib] $workers]
    ::usfx::flow::stage "receiver: switching threshold and noise immunity"
    dict set T receiver [::usfx::par::start -priority 3 ::usfx::receiver::characterise -kit $kit -job $job \
        -cells $cells -thresholds $th -dir [file join $run receiver] -workers $workers]
    ::usfx::flow::stage "the plain library: the same cells on the kit's plain netlists"
    dict set T plain [::usfx::par::start -priority 4 ::usfx::flow::plain_char $kit $job $th $cells $run $workers]
    ::usfx::flow::stage "the paper's rows re-run"
    dict set T paper [::usfx::par::start -priority 4 ::usfx::paper::run -kit $kit -job $job -cells $cells \
        -thresholds $th -dir [file join $run paper] -workers $workers]
    set pu [::usfx::wire::perunit -kit $kit -layer [dict get $job layer] -under [dict get $job under]]
    set tpu [dict map {t ts} [dict get $job topology_settings] {
        ::usfx::wire::topology $pu $t [dict get $ts aggressors] [dict get $ts end]
    }]
    dict set T pu $pu
    dict set T tpu $tpu
    dict for {t sel} [dict get $job topologies] {
        set drvs [lmap d [dict get $job drivers] {expr {$sel eq "all" || $d in $sel ? $d : [continue]}}]
        ::usfx::flow::stage "switch-factor study, topology $t: [llength $drvs] drivers"
        dict set T nets $t [::usfx::par::start -priority 2 ::usfx::flow::TopologyNets $kit $job $th \
            [dict get $tpu $t] $cells [dict get $T chard] $drvs [file join $run study $t] $workers]
        dict set T study $t [::usfx::par::start -priority 2 ::usfx::flow::TopologyStudy $job [dict get $tpu $t] \
            [dict get $T nets $t] [file join $run study $t] $workers]
    }
    ::usfx::flow::stage "quiet victims: glitches"
    set base [dict get $job base_topology]
    dict set T glitch [::usfx::par::start -priority 3 ::usfx::flow::Glitches $kit $job $th [dict get $tpu $base] \
        $cells [dict get $T nets $base] [dict get $T receiver] [file join $run glitch] $workers]
    return $T
}

# usfx::flow::TopologyNets (internal) --
#   Purpose: a topology's piece before its study (a task of usfx::flow::Pieces): once the
#            extracted cells are characterised (task chard), the contexts of its drivers
#            and its sample nets (usfx::flow::nets).
#   Result: dict ctxs and nets' dict (nets limits pin_cap_ff max_cap_ff).
proc ::usfx::flow::TopologyNets {kit job th pu cells chard drvs dir workers} {
    set chard [::usfx::par::await $chard]
    set ctxs [::usfx::flow::contexts $kit $job $th $pu $cells $chard $drvs]
    set nl [::usfx::flow::nets $job $pu $chard $cells $ctxs $dir $workers]
    return [dict merge $nl [dict create ctxs $ctxs]]
}

# usfx::flow::TopologyStudy (internal) --
#   Purpose: a topology's switch-factor study (a task of usfx::flow::Pieces): once its
#            nets are known (task nets), the study of every net, checked against its
#            limits (usfx::flow::check_limits).
#   Result: usfx::study::run's S.
proc ::usfx::flow::TopologyStudy {job pu nets dir workers} {
    set nl [::usfx::par::await $nets]
    set st [::usfx::study::run $job [lmap n [dict get $nl nets] {lrange $n 0 1}] [dict get $nl ctxs] $dir $workers]
    ::usfx::flow::check_limits $job $pu $nl $st
    return $st
}

# usfx::flow::Glitches (internal) --
#   Purpose: quiet victims (usfx::glitch; a task of usfx::flow::Pieces): once the base
#            topology's nets and the receiver's threshold are known, its nets held still by
#            their drivers and by the weak hold while the aggressor switches, the glitch
#            model held to every run, and the noise verdicts at the receiver's own
#            threshold.
#   Result: usfx::glitch::run's dict.
proc ::usfx::flow::Glitches {kit job th pu cells nets receiver dir workers} {
    set nl [::usfx::par::await $nets]
    set rx [::usfx::par::await $receiver]
    return [::usfx::glitch::run -kit $kit -job $job -nets [lmap n [dict get $nl nets] {lrange $n 0 1}] \
        -cells $cells -thresholds $th -perunit $pu -pin_cap_ff [dict get $nl pin_cap_ff] \
        -threshold_v [dict get $rx threshold_v] -dir $dir -workers $workers]
}

# usfx::flow::CellModels (internal) --
#   Purpose: Job's cell models from their pieces (usfx::flow::Pieces): the extracted cells
#            characterised, the receiver's threshold and noise immunity on its D pin, the
#            Liberty gate, the gated library written and read by OpenSTA and Yosys; then
#            the plain library, gated and written likewise.
#   Arguments: kit, job, th, cells (usfx::flow::cells), stage (the staged results
#              folder), run, T (Pieces' tasks).
#   Result: dict liberty (the gated library dict) liberty_gate characterised
#           (the whole characterisation, with the receiver's immunity) yosys
#           yosys_unmapped liberty_plain liberty_gate_plain characterised_plain yosys_plain
#           plain_wall_s, and receiver (usfx::receiver::characterise's dict) files (dict
#           liberty, liberty_plain -> path, for the libraries written).
proc ::usfx::flow::CellModels {kit job th cells stage run T} {
    # Cell models: Liberty from this run's characterisation, each cell held to the kit's
    # arcs and tables (a cell that misses is left out of the file whole: a cell with one
    # arc removed would let OpenSTA time a path through it as unconstrained); OpenSTA and
    # Yosys read what is written. The study and the models' checks use the whole
    # characterisation (chard), which the models stage writes into the run folder.
    set chard [::usfx::par::await [dict get $T chard]]
    # The receiver as a noise receiver (usfx::receiver): its switching threshold from its
    # own DC transfer and its noise immunity curve, which its D pin carries in the Liberty.
    set rx [::usfx::par::await [dict get $T receiver]]
    set chard [::usfx::flow::with_immunity $chard [dict get $cells [dict get $job receiver] subckt] \
        [::usfx::cells::role [dict get $job receiver] input] $rx]
    set lgate [::usfx::flow::liberty_gate $kit $job $chard]
    set libd [::usfx::flow::gated $chard $lgate [dict get $kit library]]
    set files [dict create]
    # A library whose latch the gate left out is read by Yosys but maps no whole design
    # (write_liberty says why: yosys_unmapped); the cells left out are named (left_out).
    set w [::usfx::flow::write_liberty $libd $stage $run ""]
    set ymap [dict get $w yosys]
    if {[dict get $w file] ne ""} { dict set files liberty [dict get $w file] }
    # The plain library: the same cells on the kit's plain netlists, held to the
    # specification's gate for plain netlists and written as a file of its own.
    set plain [::usfx::flow::plain_liberty $kit $job [::usfx::par::await [dict get $T plain]] $stage $run]
    if {[dict get $plain file] ne ""} { dict set files liberty_plain [dict get $plain file] }
    return [dict create liberty $libd liberty_gate $lgate characterised $chard yosys $ymap \
        yosys_unmapped [dict get $w unmapped] liberty_plain [dict get $plain liberty] \
        liberty_gate_plain [dict get $plain gate] characterised_plain [dict get $plain characterised] \
        yosys_plain [dict get $plain yosys] plain_wall_s [dict get $plain wall_s] \
        receiver $rx files $files]
}

# usfx::flow::Studies (internal) --
#   Purpose: Job's wire and switch-factor results from their pieces (usfx::flow::Pieces):
#            the per-unit values of a wire with one neighbour (the derivation), then of the
#            victim in each topology of the job; in each topology, each of its drivers'
#            sample lengths from its limits and the switch-factor study of its nets,
#            checked against its limits.
#   Arguments: job, T (Pieces' tasks).
#   Result: dict pu (usfx::wire::perunit) tpu (topology -> usfx::wire::topology) studies
#           (topology -> usfx::study::run's S) nets (every net: {driver length_um
#           topology}) limits (topology -> the nets' limits) pincap (the receiver's pin
#           capacitance, fF, from the base topology).
proc ::usfx::flow::Studies {job T} {
    set base [dict get $job base_topology]
    set studies [dict create]
    set nets {}
    set limits [dict create]
    dict for {t -} [dict get $job topologies] {
        set nl [::usfx::par::await [dict get $T nets $t]]
        dict set studies $t [::usfx::par::await [dict get $T study $t]]
        lappend nets {*}[dict get $nl nets]
        dict set limits $t [dict get $nl limits]
        if {$t eq $base} { set pincap [dict get $nl pin_cap_ff] }
    }
    return [dict create pu [dict get $T pu] tpu [dict get $T tpu] studies $studies nets $nets \
        limits $limits pincap $pincap]
}

# usfx::flow::merge --
#   Purpose: the studies of the job's topologies as one: every row, table row, held-out
#            check, path, SPEF fold and hold model entry with its topology; the factors,
#            the SDF's delays, the slowest transitions and the fits keyed by topology first;
#            each topology's fold grid (its floor is its own: Cg/Cc differ); the pairs
#            whose extreme is at the edge of the offsets, named with their topology. Pure.
#   Arguments: studies (dict topology -> usfx::study::run's S, in the job's order).
#   Result: dict rows table heldout paths spef_folds hold_model (table checks)
#           spef_factors sdf max_slew_ps fits ks (topology -> ...) unbracketed.
proc ::usfx::flow::merge {studies} {
    set S [dict create rows {} table {} heldout {} paths {} spef_folds {} \
        hold_model [dict create table {} checks {}] spef_factors {} sdf {} max_slew_ps {} fits {} ks {} \
        unbracketed {}]
    dict for {t st} $studies {
        foreach key {rows table heldout paths spef_folds} {
            dict set S $key [concat [dict get $S $key] [lmap x [dict get $st $key] {dict set x topology $t}]]
        }
        foreach key {table checks} {
            dict set S hold_model $key [concat [dict get $S hold_model $key] \
                [lmap x [dict get $st hold_model $key] {dict set x topology $t}]]
        }
        foreach key {spef_factors sdf max_slew_ps fits ks} {
            dict set S $key $t [dict get $st $key]
        }
        dict set S unbracketed [concat [dict get $S unbracketed] [lmap u [dict get $st unbracketed] {string cat "$t: " $u}]]
    }
    return $S
}

# usfx::flow::check_limits --
#   Purpose: the fitted setup factors must keep the sample nets within the driver's
#            max_capacitance too, and the receiver pin's transition within the spec's
#            max_transition. Pure.
#   Arguments: job, pu (the topology's per-unit values), nl (usfx::flow::nets' dict:
#              nets pin_cap_ff max_cap_ff), study (the topology's usfx::study::run: its
#              spef_factors and max_slew_ps per driver and length).
#   Result: 1; {USFX LIMIT} naming the net otherwise, or when the net has no fitted
#           factor or slowest transition, and when there is no net to check.
proc ::usfx::flow::check_limits {job pu nl study} {
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    if {![llength [dict get $nl nets]]} { ::usfx::fail LIMIT "limits: no net to check" }
    foreach net [dict get $nl nets] {
        lassign $net drv len
        if {![dict exists $study spef_factors $drv $len max]} {
            ::usfx::fail LIMIT "net of $drv, $len um: the study gives no fitted setup factor (spef_factors max)"
        }
        if {![dict exists $study max_slew_ps $drv $len]} {
            ::usfx::fail LIMIT "net of $drv, $len um: the study gives no receiver-pin transition (max_slew_ps)"
        }
        if {![dict exists $nl max_cap_ff $drv]} {
            ::usfx::fail LIMIT "net of $drv, $len um: no max_capacitance of its driver"
        }
        set k [::usfx::flow::LimitValue $drv $len "fitted setup factor" [dict get $study spef_factors $drv $len max]]
        ::usfx::flow::check_load $drv $len $k \
            [::usfx::wire::limits $pu -length_um $len -factor $k -pin_cap_ff [dict get $nl pin_cap_ff]] \
            [dict get $nl max_cap_ff $drv]
        ::usfx::flow::check_slew $drv $len [dict get $study max_slew_ps $drv $len] $maxtr
    }
    return 1
}

# usfx::flow::net_models --
#   Purpose: write the files that model the pin nets into a folder, each with the nets
#            it carries: the Verilog (every net any of the SPEFs and the SDF carries),
#            SPEF max and min (one folded factor per net and view, with the header notes
#            of report::spef_notes), the SDF (max from the setup folds, min from the best
#            coupled runs) and hold_delays.csv (the hold delay model's table). A file
#            with no net is not written.
#   Arguments: dir, R (the job so far: job nets cells topology_perunit study), carry (dict FILE
#              -> nets, FILE each key of net_files), left (usfx::flow::left_out's
#              entries, named in the SPEFs' headers).
#   Result: dict FILE -> path (verilog and the keys of net_files), only what is written.
proc ::usfx::flow::net_models {dir R carry left} {
    variable net_files
    set job [dict get $R job]
    set cells [dict get $R cells]
    set study [dict get $R study]
    set some [concat [dict get $carry spef_max] [dict get $carry spef_min] [dict get $carry sdf]]
    set all [lmap n [dict get $R nets] {expr {$n in $some ? $n : [continue]}}]
    set files [dict create]
    if {[llength $all]} {
        dict set files verilog [::usfx::verilog::write_file [file join $dir usfx_pin_nets.v] \
            [::usfx::flow::verilog_dict $job $all $cells]]
    }
    foreach tri {max min} {
        set nets [dict get $carry spef_$tri]
        if {![llength $nets]} continue
        set fac [dict create]
        foreach net $nets {
            lassign $net drv len topo
            dict set fac $topo $drv $len [dict get $study spef_factors $topo $drv $len $tri]
        }
        set out [lmap l $left {expr {[dict get $l file] eq "spef_$tri" ? $l : [continue]}}]
        dict set files spef_$tri [::usfx::spef::write_file [file join $dir [dict get $net_files spef_$tri file]] \
            [::usfx::flow::spef_dict $job $nets [dict get $R topology_perunit] $fac $tri \
                [::usfx::report::spef_notes $job $study $tri $nets $out]]]
    }
    if {[llength [dict get $carry sdf]]} {
        dict set files sdf [::usfx::sdf::write_file [file join $dir [dict get $net_files sdf file]] \
            [::usfx::flow::sdf_dict $job [dict get $carry sdf] $cells [dict get $study sdf]]]
    }
    set nets [dict get $carry hold_delays]
    if {[llength $nets]} {
        dict set files hold_delays [::usfx::report::write_hold [file join $dir [dict get $net_files hold_delays file]] \
            [lmap r [dict get $study hold_model table] {
                expr {[list [dict get $r driver] [dict get $r length_um] [dict get $r topology]] in $nets ? $r : [continue]}
            }]]
    }
    return $files
}

# usfx::flow::read_models --
#   Purpose: OpenSTA reads a Liberty and the files that model the pin nets (those of
#            files that are there) with no error or warning (usfx::sta::read_check).
proc ::usfx::flow::read_models {dir lib files} {
    set args [list -dir $dir -liberty [list $lib]]
    if {[dict exists $files verilog]} { lappend args -verilog [dict get $files verilog] -top usfx_pin_nets }
    if {[dict exists $files spef_max]} {
        lappend args -spef [dict get $files spef_max]
        if {[dict exists $files spef_min]} { lappend args -spef_min [dict get $files spef_min] }
    } elseif {[dict exists $files spef_min]} {
        lappend args -spef [dict get $files spef_min]
    }
    if {[dict exists $files sdf]} { lappend args -sdf [dict get $files sdf] }
    return [::usfx::sta::read_check {*}$args]
}

# usfx::flow::arrivals --
#   Purpose: OpenSTA's arrivals on a set of files that model the pin nets: the Liberty
#            with each SPEF alone (spef) and with the SDF alone (sta), max at the slowest
#            training victim slew and min at the fastest, each over the nets its file
#            carries.
#   Arguments: dir, lib, files (net_models' dict), carry (dict FILE -> nets), job.
#   Result: dict spef|sta -> max|min -> driver -> len -> arrivals (usfx::flow::
#           sta_arrivals); nothing for a file that is not there.
proc ::usfx::flow::arrivals {dir lib files carry job} {
    set vt [dict get $job victim_slews_ps]
    set slew [dict create max [tcl::mathfunc::max {*}$vt] min [tcl::mathfunc::min {*}$vt]]
    set arr [dict create spef {} sta {}]
    foreach tri {max min} {
        if {[dict exists $files spef_$tri]} {
            dict set arr spef $tri [::usfx::flow::sta_arrivals [file join $dir spef_$tri] $lib \
                [dict get $files verilog] [dict get $files spef_$tri] $tri [dict get $slew $tri] $job \
                [dict get $carry spef_$tri]]
        }
        if {[dict exists $files sdf]} {
            dict set arr sta $tri [::usfx::flow::sta_arrivals [file join $dir sta_$tri] $lib \
                [dict get $files verilog] "" $tri [dict get $slew $tri] $job [dict get $carry sdf] \
                [dict get $files sdf]]
        }
    }
    return $arr
}

# usfx::flow::modelled --
#   Purpose: the nets whose driver and receiver are both in the written Liberty, and the
#            others. Pure.
#   Result: list {kept left_out} (each a list of nets).
proc ::usfx::flow::modelled {job nets cells liberty} {
    set written [lmap c [dict get $liberty cells] {dict get $c name}]
    set rcv [dict get $cells [dict get $job receiver] subckt]
    set kept {}
    set left {}
    foreach net $nets {
        if {$rcv in $written && [dict get $cells [lindex $net 0] subckt] in $written} {
            lappend kept $net
        } else {
            lappend left $net
        }
    }
    return [list $kept $left]
}

# usfx::flow::with_immunity --
#   Purpose: the library dict with the receiver's noise immunity on its input pin: the
#            widths with a finite point of each level's curve (usfx::receiver), low for a
#            glitch up from 0, high for one down from VDD. Pure.
#   Arguments: libd, cell (the receiver's Liberty name), pin (its input), rx
#              (usfx::receiver::characterise's dict).
proc ::usfx::flow::with_immunity {libd cell pin rx} {
    set tabs [dict create]
    foreach {level side} {0 low 1 high} {
        set ws {}
        set hs {}
        foreach p [dict get $rx immunity] {
            if {[dict get $p level] != $level || ![dict get $p flips]} continue
            lappend ws [dict get $p width_ps]
            lappend hs [dict get $p height_v]
        }
        if {[llength $ws]} { dict set tabs $side [dict create widths_ps $ws heights_v $hs] }
    }
    if {![dict size $tabs]} { return $libd }
    set found 0
    dict set libd cells [lmap c [dict get $libd cells] {
        if {[dict get $c name] eq $cell} {
            dict set c pins [lmap p [dict get $c pins] {
                if {[dict get $p name] eq $pin} { dict set p noise_immunity $tabs; incr found }
                set p
            }]
        }
        set c
    }]
    if {!$found} { ::usfx::fail ARGS "library has no pin $cell/$pin for the noise immunity" }
    return $libd
}

# usfx::flow::with_noise --
#   Purpose: the switch-factor table with each net's worst quiet glitch held by its own
#            driver (glitch_peak_v: the largest receiver-pin deviation over both quiet
#            levels and every aggressor slew) and its noise verdict (noise: fail when any
#            of those runs crosses the receiver's threshold, else pass; both empty for a
#            net the job ran no glitch on: the glitch runs are on the base topology's
#            nets). Pure.
#   Arguments: table (rows with their topology), glitch (usfx::glitch::run's), base (the
#              base topology).
proc ::usfx::flow::with_noise {table glitch base} {
    lmap x $table {
        set pk ""
        set v ""
        foreach r [dict get $glitch rows] {
            if {[dict get $x topology] ne $base || [dict get $r driver] ne [dict get $x driver]
                || [dict get $r length_um] != [dict get $x length_um] || [dict get $r holder] ne [dict get $x driver]} continue
            if {$pk eq "" || [dict get $r peak_v] > $pk} { set pk [dict get $r peak_v] }
            if {$v ne "fail"} { set v [dict get $r verdict] }
        }
        dict set x glitch_peak_v $pk
        dict set x noise $v
        set x
    }
}

# usfx::flow::glitch_judge --
#   Purpose: the glitch gate on the rows (usfx::glitch's model against the simulated peak
#            at the worst wire node, within the job's gates.glitch_peak_mv): a net,
#            holder and level whose model misses at any aggressor slew is left out of
#            glitch.csv, with its worst error. Pure.
#   Arguments: job, glitch (usfx::glitch::run's dict).
#   Result: list {rows-written left-out-entries} (entries as usfx::flow::left_out's, file
#           glitch, gates glitch.peak, worst_mv); {USFX MODEL} naming the row when its
#           error is missing or not a finite number.
proc ::usfx::flow::glitch_judge {job glitch} {
    set lim [dict get $job gates glitch_peak_mv]
    set groups [dict create]
    foreach r [dict get $glitch rows] {
        dict lappend groups [list [dict get $r driver] [dict get $r length_um] [dict get $r holder] [dict get $r level]] $r
    }
    set keep {}
    set left {}
    dict for {k rows} $groups {
        lassign $k drv len holder level
        set worst ""
        foreach r $rows {
            set e ""
            if {[dict exists $r err_mv]} { set e [dict get $r err_mv] }
            if {![::usfx::finite $e]} {
                ::usfx::fail MODEL "glitch gate: net of $drv, $len um, held by $holder at $level, aggressor slew [dict get $r aggressor_slew_ps] ps: the model's error \"$e\" mV is not a number"
            }
            if {[::usfx::fit::worse_than $e [lindex $worst 0]]} { set worst [list $e [dict get $r aggressor_slew_ps]] }
        }
        if {abs([lindex $worst 0]) <= $lim} {
            lappend keep {*}$rows
            continue
        }
        set name [dict get [::usfx::flow::names $job [list $drv $len [dict get $job base_topology]]] net]
        lappend left [dict create id left_out.glitch.$name.[::usfx::cells::short $holder].q$level kind net \
            file glitch name "$name held by [::usfx::cells::short $holder] at $level" gates glitch.peak \
            worst_pct "" worst_mv [lindex $worst 0] \
            detail "glitch.peak ($lim mV): the model is [format %+.1f [lindex $worst 0]] mV off the simulated peak at aggressor slew [::usfx::fmt 0 [lindex $worst 1]] ps"]
    }
    set rows [lmap r [dict get $glitch rows] {expr {$r in $keep ? $r : [continue]}}]
    if {![llength $rows] && [llength [dict get $glitch rows]]} {
        lappend left [dict create id left_out.file.glitch.csv kind file file glitch name glitch.csv \
            gates glitch.peak worst_pct "" detail "every net is left out of it: not written"]
    }
    return [list $rows $left]
}

# usfx::flow::glitch_figure --
#   Purpose: the glitch gate on what is written, as an integrator evaluates it: read
#            glitch.csv and glitch_holders.csv back, evaluate the model of every row from
#            the files' values (usfx::glitch::model_peak with the holder's table, the
#            row's aggressor edge at the wire, the per-unit values and the receiver's pin
#            capacitance) and hold it to the row's simulated peak at the worst wire node.
#            A file with no row, or a row or table it cannot read, fails. Pure but for
#            the reads.
#   Result: dict pass worst_pct ("") worst_mv detail limit spec.
proc ::usfx::flow::glitch_figure {job pu pin_cap_ff th gfile hfile} {
    set lim [dict get $job gates glitch_peak_mv]
    set vdd [dict get $job corner_settings vdd_v]
    set out [dict create pass 0 worst_pct "" worst_mv "" detail "" limit "$lim mV" spec gate.glitch_peak_mv]
    set tables [dict create]
    foreach h [::usfx::flow::read_csv $hfile] {
        dict lappend tables [list [dict get $h holder] [dict get $h level]] [list [dict get $h peak_v] [dict get $h r_hold_ohm]]
    }
    set rows [::usfx::flow::read_csv $gfile]
    if {![llength $rows]} { dict set out detail "no row in [file tail $gfile]"; return $out }
    set worst ""
    set bad {}
    foreach r $rows {
        set k [list [dict get $r holder] [dict get $r level]]
        if {![dict exists $tables $k]} {
            dict set out detail "[file tail $hfile] has no table for [dict get $r holder] at level [dict get $r level]"
            return $out
        }
        set m [::usfx::glitch::model_peak $vdd [::usfx::glitch::net_rc $pu [dict get $r length_um] $pin_cap_ff] \
            [lsort -real -index 0 [dict get $tables $k]] [::usfx::measure::full_ramp_ps $th [dict get $r aslew_wire_ps]]]
        set e [expr {1000.0 * ($m - [dict get $r worst_peak_v])}]
        set worst [::usfx::fit::worse $worst $e]
        if {abs($e) > $lim} {
            lappend bad "[dict get $r driver] [dict get $r length_um] um [dict get $r holder] q[dict get $r level] [dict get $r aggressor_slew_ps] ps: [format %+.1f $e] mV"
        }
    }
    dict set out worst_mv $worst
    dict set out pass [expr {![llength $bad]}]
    dict set out detail [expr {[llength $bad] ? [join $bad {; }] : "[llength $rows] rows, worst [format %+.1f $worst] mV"}]
    return $out
}

# usfx::flow::read_csv --
#   Purpose: a CSV file Usfx wrote as a list of row dicts; every cell of a numeric
#            column must be a number. {USFX MODEL} naming the file and line otherwise.
proc ::usfx::flow::read_csv {path} {
    if {[catch {open $path} fh]} { ::usfx::fail MODEL "cannot read [file tail $path]" }
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set head [split [lindex $lines 0] ,]
    set out {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set cells [split $line ,]
        if {[llength $cells] != [llength $head]} {
            ::usfx::fail MODEL "[file tail $path] line $n: [llength $cells] cells, the header has [llength $head]"
        }
        set d [dict create]
        foreach k $head v $cells {
            if {[regexp {_(v|ps|um|ohm|mv)$} $k] && ![::usfx::finite $v]} {
                ::usfx::fail MODEL "[file tail $path] line $n: $k \"$v\" is not a number"
            }
            dict set d $k $v
        }
        lappend out $d
    }
    return $out
}

# usfx::flow::models --
#   Purpose: the models stage, with its accuracy gates. First every net's models are
#            written into the run folder (run/candidates: the whole characterisation as
#            a Liberty, the Verilog, both SPEFs, the SDF and hold_delays.csv, every net
#            in each); OpenSTA reads them clean and reports the arrivals with each SPEF
#            alone and with the SDF; each SPEF must carry the fold the study measured
#            (usfx::flow::carried, else {USFX MODEL}). Then each net is judged for each
#            file (usfx::flow::judge), and the results get the files with the nets that
#            pass (a file with none is not written); OpenSTA reads what is written and
#            reports its arrivals again, and every gate on what is written must pass
#            (usfx::flow::figures; else {USFX MODEL}: a written model that misses).
#   Arguments: R (the job so far: out job nets cells perunit study liberty liberty_gate
#              characterised files).
#   Result: R with files (the written ones added), candidates (the run folder's files),
#           sta (arrivals on the candidates), sta_written (on the written files),
#           verdicts, written (dict FILE -> nets), left_out, figures.
proc ::usfx::flow::models {R} {
    variable net_files
    set job [dict get $R job]
    set study [dict get $R study]
    set run [file join [dict get $R out] run]
    set cdir [file join $run candidates]
    file mkdir $cdir
    set clib [::usfx::liberty::write_file [file join $cdir characterised.lib] [dict get $R characterised]]
    set every [dict map {f spec} $net_files {dict get $R nets}]
    set cf [::usfx::flow::net_models $cdir $R $every {}]
    dict set cf liberty $clib
    ::usfx::flow::read_models [file join $run sta_candidates read] $clib $cf
    set carr [::usfx::flow::arrivals [file join $run sta_candidates] $clib $cf $every $job]
    set miss [::usfx::flow::carried $job $study [dict get $carr spef]]
    if {[llength $miss]} {
        ::usfx::fail MODEL "models: a SPEF does not carry the fold the study measured: [join $miss {; }]"
    }
    set verdicts [::usfx::flow::judge $job $study $carr [dict get $R nets] [dict get $R cells] [dict get $R liberty]]
    set pgate [expr {[dict exists $R liberty_gate_plain] ? [dict get $R liberty_gate_plain] : {}}]
    set left [::usfx::flow::left_out $job [dict get $R liberty_gate] $verdicts $pgate]
    set carry [dict map {f v} $verdicts {dict get $v written}]

    set stage [::usfx::flow::staging [dict get $R out]]
    file mkdir $stage
    set wf [::usfx::flow::net_models $stage $R $carry $left]
    set warr {}
    if {[dict exists $R files liberty]} {
        set lib [dict get $R files liberty]
        ::usfx::flow::read_models [file join $run sta_written read] $lib $wf
        set warr [::usfx::flow::arrivals [file join $run sta_written] $lib $wf $carry $job]
    }
    set figs [::usfx::flow::figures $job $study $warr [dict get $R liberty_gate] $carry $pgate]
    # The glitch model: every row into the candidates, the rows whose model meets the gate
    # into the results; the written files are read back and the model evaluated from them
    # as an integrator would (usfx::flow::glitch_figure).
    set gl [dict get $R glitch]
    dict set cf glitch [::usfx::report::write_glitch [file join $cdir glitch.csv] [dict get $gl rows]]
    dict set cf glitch_holders [::usfx::report::write_holders [file join $cdir glitch_holders.csv] [dict get $gl holders]]
    lassign [::usfx::flow::glitch_judge $job $gl] grows gleft
    set left [concat $left $gleft]
    if {[llength $grows]} {
        dict set wf glitch [::usfx::report::write_glitch [file join $stage glitch.csv] $grows]
        dict set wf glitch_holders [::usfx::report::write_holders [file join $stage glitch_holders.csv] [dict get $gl holders]]
        dict set figs glitch.peak [::usfx::flow::glitch_figure $job [dict get $R perunit] [dict get $R pin_cap_ff] \
            [dict get $R thresholds] [dict get $wf glitch] [dict get $wf glitch_holders]]
    }
    set bad {}
    dict for {f v} $figs {
        if {![dict get $v pass]} { lappend bad "$f ([dict get $v limit]): [dict get $v detail]" }
    }
    if {[llength $bad]} {
        ::usfx::fail MODEL "models: a written model misses its gate (OpenSTA on the written files): [join $bad {; }]"
    }
    dict set R files [dict merge [dict get $R files] $wf]
    dict set R candidates $cf
    dict set R sta $carr
    dict set R sta_written $warr
    dict set R verdicts $verdicts
    dict set R written $carry
    dict set R glitch_written $grows
    dict set R left_out $left
    dict set R figures $figs
    return $R
}

# usfx::flow::outputs --
#   Purpose: the last stage: the plots, points.csv, switch_factors.csv, report.txt and
#            the whole result (run/result.tcldict, for reports written again without
#            running).
#   Arguments: R (from usfx::flow::models).
#   Result: R with the files written.
proc ::usfx::flow::outputs {R} {
    set run [file join [dict get $R out] run]
    set out [::usfx::flow::staging [dict get $R out]]
    file mkdir $out
    # The delay plots: the base topology's nets.
    set pngs [::usfx::plot::figures -dir [file join $run plots] -out $out \
        -study [dict get $R studies [dict get $R job base_topology]] -job [dict get $R job]]
    dict set R files plot_setup [lindex $pngs 0]
    dict set R files plot_hold [lindex $pngs 1]
    set pngs [::usfx::plot::histograms -dir [file join $run plots] -out $out -job [dict get $R job] \
        -rows [dict get $R study rows]]
    dict set R files hist_setup [lindex $pngs 0]
    dict set R files hist_hold [lindex $pngs 1]
    ::usfx::plot::check_views [dict get $R files]
    dict set R files points [::usfx::report::write_points [file join $out points.csv] $R]
    dict set R files switch_factors [::usfx::report::write_table [file join $out switch_factors.csv] $R]
    dict set R files paper_tables [::usfx::report::write_paper [file join $out paper_tables.csv] [dict get $R paper rows]]
    dict set R latch_kit [::usfx::latchkit::job $R]
    dict set R files report [::usfx::report::write_report [file join $out report.txt] $R]
    return [::usfx::flow::finish $R]
}

# ---------------------------------------------------------------- progress, stop, resume

# The job's stages: {stages said, stages in all} (usfx::flow::stage).
namespace eval ::usfx::flow { variable stages {0 0} }

# usfx::flow::stage --
#   Purpose: one progress line as a stage of the job starts: "usfx: stage K of N: TEXT"
#            (usfx::ngspice::say: on the progress channel, none when quiet).
proc ::usfx::flow::stage {text} {
    variable stages
    lassign $stages k n
    incr k
    set stages [list $k $n]
    ::usfx::ngspice::say "stage $k of $n: $text"
}

# usfx::flow::staging --
#   Purpose: the folder a run writes its results into until it has finished,
#            OUT/run/staged (usfx::flow::finish moves them into OUT). Pure.
proc ::usfx::flow::staging {out} {
    return [file join $out run staged]
}

# usfx::flow::begin --
#   Purpose: the start of a run in OUT, before its first result: OUT/INCOMPLETE (the run
#            has not finished: nothing in OUT is a result of it), the results of an earlier
#            run in OUT taken away (those its run/outputs.txt lists, and run/result.tcldict),
#            and an empty staging folder (usfx::flow::staging). The run folder's kept
#            ngspice points (DIR/points of each sweep) stay, so a run started again
#            resumes.
#   Arguments: out (the results folder).
#   Result: the staging folder.
proc ::usfx::flow::begin {out} {
    set run [file join $out run]
    file mkdir $run
    set fh [open [file join $out INCOMPLETE] w]
    puts $fh "This run of usfx has not finished (it is running, failed or was stopped): no file here is a result of it.
Run the same command again: the ngspice points it kept in run/ are not run again."
    close $fh
    set list [file join $run outputs.txt]
    if {[file exists $list]} {
        set fh [open $list]
        set names [split [string trim [read $fh]] \n]
        close $fh
        foreach n $names {
            if {$n ne "" && [file tail $n] eq $n && $n ne "INCOMPLETE"} { file delete -force [file join $out $n] }
        }
    }
    file delete -force $list [file join $run result.tcldict] [::usfx::flow::staging $out]
    file mkdir [::usfx::flow::staging $out]
    return [::usfx::flow::staging $out]
}

# usfx::flow::finish --
#   Purpose: the end of a run: its results move from the staging folder into OUT (their
#            names listed first in run/outputs.txt), R's files name them there, the whole
#            result is written (run/result.tcldict, under a temporary name, then renamed)
#            and OUT/INCOMPLETE is taken away last.
#   Arguments: R (with out and files).
#   Result: R with files in OUT.
proc ::usfx::flow::finish {R} {
    set out [dict get $R out]
    set run [file join $out run]
    set stage [::usfx::flow::staging $out]
    set moved [dict create]
    dict for {k f} [dict get $R files] {
        if {[file normalize [file dirname $f]] eq [file normalize $stage]} { dict set moved $k $f }
    }
    set fh [open [file join $run outputs.txt] w]
    foreach f [dict values $moved] { puts $fh [file tail $f] }
    close $fh
    dict for {k f} $moved {
        set to [file join $out [file tail $f]]
        file rename -force $f $to
        dict set R files $k $to
    }
    set fh [open [file join $run result.tcldict.tmp] w]
    puts $fh $R
    close $fh
    file rename -force [file join $run result.tcldict.tmp] [file join $run result.tcldict]
    file delete [file join $out INCOMPLETE]
    return $R
}

# usfx::flow::alternative --
#   Purpose: the job keys of a run on the alternative model set against a discrete run:
#            the given keys (the default job's or the CI sample's) with models combined,
#            the given drivers (all of the job's when empty), each at the shortest of its
#            base-topology lengths in the discrete run (one length per driver), in the base
#            topology only (each topology's lengths follow its own limits), and the glitch
#            selections kept to those drivers (a selection left with no driver takes the
#            first driver). Pure.
#   Arguments: override (job keys), against (the discrete run's result), drivers.
#   Result: the job keys; {USFX ARGS} when the discrete run is not a discrete run or has
#           no net of a driver.
proc ::usfx::flow::alternative {override against drivers} {
    set job [::usfx::config::job $override]
    set dm [expr {[dict exists $against job models] ? [dict get $against job models] : "discrete"}]
    if {$dm ne "discrete"} { ::usfx::fail ARGS "--against: that run is on the $dm models, not the discrete ones" }
    if {![llength $drivers]} { set drivers [dict get $job drivers] }
    set base [dict get $job base_topology]
    set lens [dict create]
    foreach d $drivers {
        set ls [lmap n [dict get $against nets] {expr {[lindex $n 0] eq $d && [lindex $n 2] eq $base ? [lindex $n 1] : [continue]}}]
        if {![llength $ls]} { ::usfx::fail ARGS "--against: the discrete run ([dict get $against out]) has no $base net of $d" }
        dict set lens $d [list [tcl::mathfunc::min {*}$ls]]
    }
    set out [dict merge $override [dict create models combined drivers $drivers \
        lengths [list per_driver $lens] topologies [list $base all]]]
    foreach key {glitch_drivers glitch_bleeder_nets} {
        set sel [dict get $job $key]
        if {$sel eq "all"} continue
        set keep [lmap d $sel {expr {$d in $drivers ? $d : [continue]}}]
        if {![llength $keep]} { set keep [list [lindex $drivers 0]] }
        dict set out $key $keep
    }
    return $out
}

# usfx::flow::check_slews --
#   Purpose: every slew of the job starts its ramp at or after time 0 in the net deck:
#            half its full ramp (usfx::measure::full_ramp_ps, the kit's thresholds and
#            derate) at most vin_t50_ps, where the deck puts the inputs' 50% point. Pure.
#   Arguments: job, th (thresholds).
#   Result: ""; {USFX ARGS} naming the first slew past it and the accepted range.
proc ::usfx::flow::check_slews {job th} {
    set t50 [dict get $job vin_t50_ps]
    set most [expr {2.0 * $t50 / [::usfx::measure::full_ramp_per_ps $th]}]
    foreach key {victim_slews_ps aggressor_slews_ps heldout_victim_slews_ps heldout_aggressor_slews_ps} {
        foreach s [dict get $job $key] {
            if {[::usfx::measure::full_ramp_ps $th $s] / 2.0 > $t50} {
                ::usfx::fail ARGS "job: $key: $s ps would start its ramp before time 0 in the net deck\
                    (accepted: above 0 and at most [::usfx::fmt 1 $most] ps, with the inputs' 50% at $t50 ps)"
            }
        }
    }
    return ""
}

# usfx::flow::preflight --
#   Purpose: before the job's first simulation, every tool it runs and every reference it
#            reads (the kit's files are checked by usfx::kit::locate just before): each
#            tool on PATH, the wire's reference values for the job's layer, and the paper's
#            tables when the job re-runs its rows. bin/needs installs the tools; this
#            refuses where a caller did not run it.
#   Arguments: job (dict from usfx::config::job).
#   Result: ""; {USFX TOOL} naming the first tool that is not on PATH and its Debian
#           package (OpenSTA: none), or the reference's own {USFX REF} error.
proc ::usfx::flow::preflight {job} {
    foreach {tool package} {ngspice ngspice stdbuf coreutils magic magic netgen netgen-lvs
            sta "none: OpenSTA must be there already" yosys yosys gnuplot gnuplot-nox} {
        if {[auto_execok $tool] eq ""} {
            ::usfx::fail TOOL "$tool is not on PATH (Debian package $package)"
        }
    }
    ::usfx::wire::reference [dict get $job layer] [dict get $job under]
    if {[llength [dict get $job paper_rows]]} {
        ::usfx::paper::parse [::usfx::paper::document]
    }
    return ""
}

# ---------------------------------------------------------------- goldens

# usfx::flow::golden_files --
#   Purpose: the goldens of a sample among a run's written files, the one list both
#            tests/flow-samples.test (which compares a fresh CI sample with samples/ci/) and
#            `bin/usfx goldens` (usfx::flow::goldens, which refreshes them) read: for the
#            CI sample every file but the plots (PNG: the tests compare no plot), for the
#            full matrix every file but its error histograms, with points.csv as
#            points.csv.gz (samples/ keeps the delay plots for readers; no golden over
#            512 KiB). Pure.
#   Arguments: sample ("" the full matrix, ci the CI sample: usfx::config::sample's
#              names), files (the run's result's files: key -> path; only the file names
#              count).
#   Result: the file names, sorted; {USFX ARGS} naming a sample that has no goldens.
proc ::usfx::flow::golden_files {sample files} {
    if {$sample ni {"" ci}} {
        ::usfx::fail ARGS "goldens: no goldens for sample \"$sample\" (the full matrix \"\" and ci have)"
    }
    set out {}
    foreach f [dict values $files] {
        set n [file tail $f]
        if {$sample eq "ci" && [string match *.png $n]} continue
        # The full matrix's bulk: its error histograms are not kept (report section 7
        # prints their counts), and its points.csv is kept gzipped (usfx::flow::goldens).
        if {$sample eq "" && [string match *_error_histogram.png $n]} continue
        if {$sample eq "" && $n eq "points.csv"} { set n points.csv.gz }
        lappend out $n
    }
    return [lsort -unique $out]
}

# usfx::flow::golden_dir --
#   Purpose: the folder of a sample's goldens in the project: samples/ for the full
#            matrix, samples/ci/ for the CI sample. Pure.
#   Arguments: sample ("" or ci).
#   Result: path.
proc ::usfx::flow::golden_dir {sample} {
    variable root
    ::usfx::flow::golden_files $sample {}
    return [file join $root samples {*}[expr {$sample eq "ci" ? "ci" : ""}]]
}

# usfx::flow::golden_sample --
#   Purpose: which sample a run was (its goldens' sample): the one whose job
#            (usfx::config::job of usfx::config::sample) the run's job is, key for key.
#            Pure.
#   Arguments: job (the run's result's job), what (names the run in errors).
#   Result: "" (the full matrix) or ci; {USFX ARGS} for a job that is neither, naming the
#           keys in which it differs from the nearer one.
proc ::usfx::flow::golden_sample {job what} {
    set best {}
    foreach sample {"" ci} {
        set want [::usfx::config::job [::usfx::config::sample $sample]]
        set diff {}
        foreach k [lsort -unique [concat [dict keys $want] [dict keys $job]]] {
            if {![dict exists $want $k] || ![dict exists $job $k] || [dict get $want $k] ne [dict get $job $k]} {
                lappend diff $k
            }
        }
        if {![llength $diff]} { return $sample }
        if {$best eq "" || [llength $diff] < [llength [lindex $best 1]]} { set best [list $sample $diff] }
    }
    lassign $best sample diff
    ::usfx::fail ARGS "$what: its job is neither the full matrix's nor the CI sample's, which have goldens\
        (it differs from [expr {$sample eq "ci" ? "the CI sample's" : "the full matrix's"}] in [join $diff {, }])"
}

# usfx::flow::golden_kind --
#   Purpose: is a file name of a kind a run writes into OUT (Liberty, Verilog, SPEF,
#            SDF, CSV, PNG, report.txt)? Only such a file in a goldens folder is taken
#            away when the run no longer writes it. Pure.
proc ::usfx::flow::golden_kind {name} {
    foreach pattern {*.lib *.v *.spef *.sdf *.csv *.png report.txt} {
        if {[string match $pattern $name]} { return 1 }
    }
    return 0
}

# usfx::flow::goldens --
#   Purpose: refresh a sample's goldens from a finished run (the way OpenSTA's regression
#            saves a .ok): copy exactly usfx::flow::golden_files of the run from its
#            folder into the goldens folder, and take away each file of a run's kind
#            (usfx::flow::golden_kind) there that the run no longer writes. Refused, with
#            nothing copied or taken away: a folder that is not a finished run (OUT/
#            INCOMPLETE there, or no run/result.tcldict), a run that is not a sample with
#            goldens (usfx::flow::golden_sample), a run folder that lacks a file its run
#            wrote, a goldens folder that is the run folder.
#   Arguments: -from OUT (the run's --out), -to DIR (optional; default the sample's
#              folder, usfx::flow::golden_dir).
#   Result: dict sample to copied (names) removed (names); {USFX ARGS} naming the folder
#           and what is wrong.
proc ::usfx::flow::goldens {args} {
    set o [::usfx::keys "usfx goldens" $args {from required to optional}]
    set from [dict get $o from]
    set what "usfx goldens: --from $from"
    if {![file isdirectory $from]} { ::usfx::fail ARGS "$what: no such folder (the --out of a finished bin/usfx run)" }
    if {[file exists [file join $from INCOMPLETE]]} {
        ::usfx::fail ARGS "$what: the run there has not finished (INCOMPLETE): no file there is a result"
    }
    set rpath [file join $from run result.tcldict]
    if {![file isfile $rpath]} { ::usfx::fail ARGS "$what: no run/result.tcldict there: not the folder of a finished run" }
    set fh [open $rpath]
    set R [read $fh]
    close $fh
    if {[catch {expr {[dict exists $R files] && [dict exists $R job]}} ok] || !$ok
            || [catch {dict size [dict get $R files]}] || [catch {dict size [dict get $R job]}]} {
        ::usfx::fail ARGS "$what: run/result.tcldict is not a run's result (no files or no job)"
    }
    set sample [::usfx::flow::golden_sample [dict get $R job] $what]
    set names [::usfx::flow::golden_files $sample [dict get $R files]]
    if {![llength $names]} { ::usfx::fail ARGS "$what: its run names no file it wrote" }
    # A gzipped golden is made from the run's file of the name without .gz.
    set missing [lmap n $names {
        set src [expr {[file extension $n] eq ".gz" ? [file rootname $n] : $n}]
        expr {[file isfile [file join $from $src]] ? [continue] : $n}
    }]
    if {[llength $missing]} {
        ::usfx::fail ARGS "$what: lacks [join $missing {, }], which its run wrote: no golden copied"
    }
    set to [expr {[dict exists $o to] ? [dict get $o to] : [::usfx::flow::golden_dir $sample]}]
    set to [::usfx::out_dir "usfx goldens: --to" $to]
    if {$to eq [file normalize $from]} { ::usfx::fail ARGS "usfx goldens: --to $to is the run folder itself" }
    file mkdir $to
    set removed {}
    foreach f [lsort [glob -nocomplain -directory $to -types f *]] {
        set n [file tail $f]
        if {$n in $names || ![::usfx::flow::golden_kind $n]} continue
        file delete $f
        lappend removed $n
    }
    foreach n $names {
        if {[file extension $n] ne ".gz"} {
            file copy -force [file join $from $n] [file join $to $n]
            continue
        }
        set fh [open [file join $from [file rootname $n]] rb]
        set data [read $fh]
        close $fh
        set fh [open [file join $to $n] wb]
        puts -nonewline $fh [zlib gzip $data]
        close $fh
    }
    return [dict create sample $sample to $to copied $names removed $removed]
}

package provide usfx::flow 0.1
