# flow.tcl -- the main job: kit -> layout -> cell models -> wire -> switch-factor study ->
# models for integrators (Liberty, SPEF max/min, SDF, Verilog) -> OpenSTA and Yosys
# checks -> gates -> report. Three stages a caller (or a test, with an input it built)
# can run in turn: run (cells, Liberty, nets, study), models, outputs.
#
# Every number comes from this run's own ngspice simulations. The kit's Liberty is read
# for its header thresholds only.

package require usfx::util
package require usfx::kit
package require usfx::config
package require usfx::layout
package require usfx::wire
package require usfx::charlib
package require usfx::liberty
package require usfx::study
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
#   Result: dict short cell name -> dict netlist subckt ports area_um2 (plus layout's keys).
proc ::usfx::flow::cells {kit job dir workers} {
    set names [lsort -unique [concat [dict get $job drivers] [list [dict get $job aggressor_driver] \
        [dict get $job receiver] [dict get $job inverter] [dict get $job buffer] [dict get $job weak_hold]]]]
    return [::usfx::layout::extract_all -kit $kit -cells $names -dir $dir -workers $workers]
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

# usfx::flow::liberty_gate --
#   Purpose: the Liberty gate of every characterised cell against the kit's tables of
#            the job's PVT (usfx::charlib::kit_compare, limit the job's
#            gates.liberty_median_extracted_pct).
#   Result: dict short cell name -> kit_compare's dict.
proc ::usfx::flow::liberty_gate {kit job libd} {
    set limit [dict get $job gates liberty_median_extracted_pct]
    set pvt [dict get $job corner_settings pvt]
    set lib [dict get $kit library]
    set out [dict create]
    foreach c [dict get $libd cells] {
        set short [string range [dict get $c name] [string length ${lib}__] end]
        dict set out $short [::usfx::charlib::kit_compare $c [list ::usfx::flow::KitRows $kit $pvt $short] $limit]
    }
    return $out
}
proc ::usfx::flow::KitRows {kit pvt cell pin related type table idx1 idx2} {
    set where "cell $cell $related->$pin $type $table"
    return [::usfx::kit::at [::usfx::kit::table -kit $kit -pvt $pvt -cell $cell -pin $pin \
        -related_pin $related -timing_type $type -table $table] $idx1 $idx2 $where]
}

# usfx::flow::gated --
#   Purpose: the library dict with only the cells that pass the Liberty gate: a cell
#            that misses is left out whole. Pure.
proc ::usfx::flow::gated {libd gate library} {
    dict set libd cells [lmap c [dict get $libd cells] {
        set short [string range [dict get $c name] [string length ${library}__] end]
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
    set pl [::usfx::charlib::plan $cell]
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
proc ::usfx::flow::liberty_dict {kit job th cells dir workers} {
    set corner [dict get $job corner_settings]
    set lib [dict get $kit library]
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    set out {}
    foreach c [::usfx::flow::liberty_cells $job] {
        set e [dict get $cells $c]
        lappend out [::usfx::charlib::cell -kit $kit -netlist [dict get $e netlist] \
            -dc_netlist [dict get $e lvs_netlist] -cell $c \
            -subckt [dict get $e subckt] -ports [dict get $e ports] -dir [file join $dir $c] \
            -workers $workers -vdd_v [dict get $corner vdd_v] -temp_c [dict get $corner temp_c] \
            -thresholds $th -corner [dict get $corner models] -area_um2 [dict get $e area_um2] \
            -name [dict get $e subckt] -max_transition_ps $maxtr {*}[::usfx::flow::Dashed [::usfx::flow::grid $kit $job $c]]]
    }
    return [dict create name usfx_${lib}__[dict get $corner pvt] pvt [dict get $corner pvt] \
        vdd_v [dict get $corner vdd_v] temp_c [dict get $corner temp_c] thresholds $th \
        max_transition_ps $maxtr voltage_map [::usfx::flow::voltage_map $out [dict get $corner vdd_v]] \
        cells $out]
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
    if {$slew_ps > $max_ps} {
        ::usfx::fail LIMIT "net of $driver, $len um: transition [::usfx::fmt 1 $slew_ps] ps at the receiver pin exceeds max_transition [::usfx::fmt 1 $max_ps] ps"
    }
    return 1
}

# usfx::flow::names --
#   Purpose: the netlist names of one pin net: driver and length. Pure.
proc ::usfx::flow::names {driver len} {
    set tag [::usfx::study::short $driver]_[string map {. p} [::usfx::fmt 0 $len]]um
    return [dict create tag $tag in in_$tag out q_$tag net pin_$tag drv drv_$tag rcv rcv_$tag]
}

# usfx::flow::ties --
#   Purpose: the ports a cell's tied control pins go to in the pin-net netlist (SLEEP ->
#            sleep, SLEEP_B -> sleep_b), from the net deck's pin roles. Pure.
#   Result: list of pin port pairs.
proc ::usfx::flow::ties {cell} {
    set out {}
    foreach pin [dict keys [dict get $::usfx::study::roles $cell ties]] {
        lappend out $pin [string tolower $pin]
    }
    return $out
}

# usfx::flow::ports --
#   Purpose: the ports of the pin-net netlist: one input and one output per net, and the
#            shared control inputs (sleep, sleep_b) the cells use. Pure.
#   Result: list of {name input|output}.
proc ::usfx::flow::ports {job nets} {
    set ports [lmap net $nets {list [dict get [::usfx::flow::names {*}$net] in] input}]
    set ctl {}
    foreach net $nets {
        foreach {- port} [::usfx::flow::ties [lindex $net 0]] { if {$port ni $ctl} { lappend ctl $port } }
    }
    foreach {- port} [::usfx::flow::ties [dict get $job receiver]] { if {$port ni $ctl} { lappend ctl $port } }
    foreach port $ctl { lappend ports [list $port input] }
    foreach net $nets { lappend ports [list [dict get [::usfx::flow::names {*}$net] out] output] }
    return $ports
}

# usfx::flow::verilog_dict --
#   Purpose: the structural netlist of the macro's pin nets, one per net. Pure.
proc ::usfx::flow::verilog_dict {job nets cells} {
    set wires {}
    set insts {}
    set rcv [dict get $job receiver]
    set rr [dict get $::usfx::study::roles $rcv]
    foreach net $nets {
        lassign $net drv len
        set n [::usfx::flow::names $drv $len]
        set dr [dict get $::usfx::study::roles $drv]
        lappend wires [dict get $n net]
        lappend insts [dict create cell [dict get $cells $drv subckt] inst [dict get $n drv] \
            conns [concat [list [dict get $dr input] [dict get $n in]] [::usfx::flow::ties $drv] \
                [list [dict get $dr output] [dict get $n net]]]]
        lappend insts [dict create cell [dict get $cells $rcv subckt] inst [dict get $n rcv] \
            conns [concat [list [dict get $rr input] [dict get $n net]] [::usfx::flow::ties $rcv] \
                [list [dict get $rr output] [dict get $n out]]]]
    }
    return [dict create module usfx_pin_nets ports [::usfx::flow::ports $job $nets] wires $wires instances $insts]
}

# usfx::flow::spef_dict --
#   Purpose: SPEF of the pin nets with a switch factor folded into the ground
#            capacitance: node caps are the pi-split of (Cg + factor*Cc) per segment. Pure.
#   Arguments: job, nets, perunit, factors (dict driver -> len -> factor), view
#              (max|min), comments (lines for the header, see
#              usfx::report::spef_notes).
proc ::usfx::flow::spef_dict {job nets perunit factors view comments} {
    set n [dict get $job segments]
    set cc [dict get $perunit cc_ff_per_um]
    set out {}
    set ports [lmap p [::usfx::flow::ports $job $nets] {
        list [lindex $p 0] [expr {[lindex $p 1] eq "input" ? "I" : "O"}]
    }]
    set rr [dict get $::usfx::study::roles [dict get $job receiver]]
    foreach net $nets {
        lassign $net drv len
        set nm [::usfx::flow::names $drv $len]
        set dpin "[dict get $nm drv]:[dict get $::usfx::study::roles $drv output]"
        set rpin "[dict get $nm rcv]:[dict get $rr input]"
        set k [dict get $factors $drv $len]
        set cseg [expr {$len * ([dict get $perunit cg_ff_per_um] + $k * $cc) / $n}]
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
#            usfx::study::model_delays. Pure.
proc ::usfx::flow::sdf_dict {job nets cells sdf} {
    set cellsl {}
    set ics {}
    set rr [dict get $::usfx::study::roles [dict get $job receiver]]
    foreach net $nets {
        lassign $net drv len
        set nm [::usfx::flow::names $drv $len]
        set dr [dict get $::usfx::study::roles $drv]
        set d [dict get $sdf $drv $len]
        set io [list from [dict get $dr input] to [dict get $dr output]]
        set wi [list from "[dict get $nm drv]/[dict get $dr output]" to "[dict get $nm rcv]/[dict get $rr input]"]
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
#            its pin to (study::roles ties: SLEEP 0, SLEEP_B 1). Pure.
#   Result: text, one set_case_analysis per port, in port order.
proc ::usfx::flow::case_analysis {job nets} {
    set vals [dict create]
    foreach cell [concat [lmap n $nets {lindex $n 0}] [list [dict get $job receiver]]] {
        dict for {pin v} [dict get $::usfx::study::roles $cell ties] {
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
#   Purpose: OpenSTA's arrival at every receiver pin with the Liberty and one SPEF view,
#            and the SDF when one is given, each pin net's input driven with the given
#            transition (ps).
#   Result: dict driver -> len -> dict min_rise min_fall max_rise max_fall (ps).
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
    set rin [dict get $::usfx::study::roles [dict get $job receiver] input]
    set pins [lmap net $nets {string cat [dict get [::usfx::flow::names {*}$net] rcv] / $rin}]
    set args [list -dir $dir -liberty [list $lib] -verilog $vfile -top usfx_pin_nets \
        -commands $cmds -pins $pins]
    lappend args [expr {$view eq "max" ? "-spef" : "-spef_min"}] $spef
    if {$view eq "min"} { lappend args -spef $spef }
    if {$sdf ne ""} { lappend args -sdf $sdf }
    set arr [::usfx::sta::report_arrivals {*}$args]
    set out [dict create]
    foreach net $nets pin $pins {
        dict set out {*}$net [dict get $arr $pin]
    }
    return $out
}

# usfx::flow::figure --
#   Purpose: one figure from the gate results of its checks. Pure.
#   Arguments: checks (list of {label gate}, gate a dict with pass and error_pct), limit
#              (text), spec (keys).
#   Result: dict pass (all checks pass) worst_pct (the largest error by size) detail
#           limit spec.
proc ::usfx::flow::figure {checks limit spec} {
    set pass 1
    set worst ""
    set detail {}
    foreach c $checks {
        lassign $c label w
        if {![dict get $w pass]} { set pass 0 }
        set e [dict get $w error_pct]
        if {$worst eq "" || abs($e) > abs($worst)} { set worst $e }
        lappend detail [format "%s: %.1f%%" $label $e]
    }
    return [dict create pass $pass worst_pct $worst detail [join $detail {, }] limit $limit spec $spec]
}

# usfx::flow::figures --
#   Purpose: judge every gate of the job. Pure. The held-out checks are a figure per view
#            and driver: heldout.setup.DRIVER and heldout.hold.DRIVER judge the folds at
#            the fitted factors, heldout.sdf_min.DRIVER the hold delay model the SDF's min
#            carries (study hold_model). The models' paths are one figure per model and
#            side: sdf (the SDF's delays), sta (OpenSTA with the Liberty, SPEF and SDF),
#            spef (OpenSTA with the Liberty and SPEF alone: one folded factor per net).
#            The Liberty gate is one figure per cell, liberty.CELL (usfx::flow::
#            liberty_gate: its worst table's median against the kit's).
#   Arguments: job, study, arr (dict sta|spef -> max|min -> driver -> len -> arrivals,
#              see sta_arrivals), lgate (liberty_gate's dict; may be empty), left (the
#              nets the models leave out: their paths have no sdf/sta/spef figure; they
#              stand on GAPS through their cell's liberty figure).
#   Result: dict figure -> dict pass 0|1 worst_pct detail (text) limit (text) spec (keys).
proc ::usfx::flow::figures {job study arr {lgate {}} {left {}}} {
    set g [dict get $job gates]
    set hlimit "[dict get $g heldout_delay_pct]% or [dict get $g heldout_delay_ps] ps"
    set hspec {gate.heldout_delay_pct gate.heldout_delay_ps}
    set out [dict create]
    foreach drv [dict get $job drivers] {
        foreach {name view list} [list setup setup [dict get $study heldout] hold hold [dict get $study heldout] \
                                      sdf_min hold [dict get $study hold_model checks]] {
            set checks {}
            foreach c $list {
                if {([dict exists $c view] && [dict get $c view] ne $view) || [dict get $c driver] ne $drv} continue
                lappend checks [list "[dict get $c length_um]um [dict get $c edge]" \
                    [::usfx::fit::within [dict get $c model_ps] [dict get $c coupled_ps] \
                        [dict get $g heldout_delay_pct] [dict get $g heldout_delay_ps]]]
            }
            if {![llength $checks]} continue
            dict set out heldout.$name.$drv [::usfx::flow::figure $checks $hlimit $hspec]
        }
    }
    foreach kind {sdf sta spef} {
        foreach tri {max min} {
            set checks {}
            foreach p [dict get $study paths] {
                if {[dict get $p triple] ne $tri} continue
                set drv [dict get $p driver]
                set len [dict get $p length_um]
                if {[list $drv $len] in $left} continue
                set model [expr {$kind eq "sdf" ? [dict get $p sdf_ps]
                                 : [dict get $arr $kind $tri $drv $len ${tri}_[dict get $p edge]]}]
                lappend checks [list "[::usfx::study::short $drv] ${len}um [dict get $p edge]" \
                    [::usfx::fit::within_pct $model [dict get $p coupled_ps] [dict get $g path_delay_pct]]]
            }
            if {![llength $checks]} continue
            dict set out $kind.$tri [::usfx::flow::figure $checks \
                "[dict get $g path_delay_pct]%" gate.path_delay_pct]
        }
    }
    dict for {cell v} $lgate {
        dict set out liberty.$cell [dict create pass [dict get $v pass] worst_pct [dict get $v worst_pct] \
            detail [expr {[dict get $v worst] eq "" ? "no delay table" : "worst table [dict get $v worst]: median [::usfx::fmt 1 [dict get $v worst_pct]]%"}] \
            limit "[dict get $g liberty_median_extracted_pct]% median" spec gate.liberty_median_extracted_pct]
    }
    return $out
}

# usfx::flow::carried --
#   Purpose: each SPEF carries the fold the study measured: OpenSTA's arrival with the
#            Liberty and that SPEF alone against the study's run of the same fold (study
#            spef_folds: the view's factor, victim slew and edge), within the path gate.
#            Pure.
#   Arguments: job, study, spef (dict max|min -> driver -> len -> arrivals), left (nets
#              the models leave out, usfx::flow::modelled).
#   Result: list of the entries outside the gate, each one line naming the view, net,
#           edge, both delays and the error; empty when every net carries its fold.
proc ::usfx::flow::carried {job study spef {left {}}} {
    set g [dict get $job gates path_delay_pct]
    set out {}
    foreach f [dict get $study spef_folds] {
        dict with f {}
        if {[list $driver $length_um] in $left} continue
        set a [dict get $spef $triple $driver $length_um ${triple}_$edge]
        set w [::usfx::fit::within_pct $a $fold_ps $g]
        if {![dict get $w pass]} {
            lappend out "$triple SPEF, net [dict get [::usfx::flow::names $driver $length_um] net] $edge:\
                OpenSTA [::usfx::fmt 1 $a] ps against the study's fold at SF [::usfx::fmt 3 $factor],\
                [::usfx::fmt 1 $fold_ps] ps ([format %+.1f [dict get $w error_pct]]%, limit $g%)"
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
proc ::usfx::flow::contexts {kit job th pu cells libd} {
    set ctxs [dict create]
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    foreach drv [dict get $job drivers] {
        set mc [::usfx::flow::max_cap_ff $libd [dict get $cells $drv subckt]]
        dict set ctxs $drv [::usfx::study::context -kit $kit -job $job -driver $drv \
            -thresholds $th -perunit $pu -cells $cells \
            -settle_ps_per_ff [expr {[dict get $job settle_transitions] * $maxtr / $mc}]]
    }
    return $ctxs
}

# usfx::flow::nets --
#   Purpose: the nets of the study: each driver at its sample lengths, from the rule
#            (usfx::lengths::limits) or as the job names them; both checked against the
#            driver's max_capacitance at the rule's factor.
#   Result: dict nets (list of {driver length_um}) limits (lengths::limits' dict, or
#           empty for named lengths).
proc ::usfx::flow::nets {job pu libd cells ctxs dir workers} {
    set rcv [dict get $cells [dict get $job receiver] subckt]
    set rin [dict get $::usfx::study::roles [dict get $job receiver] input]
    set pincap [::usfx::flow::pin_cap_ff $libd $rcv $rin]
    set maxcap [dict create]
    foreach drv [dict get $job drivers] {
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
    foreach drv [dict get $job drivers] {
        set lens [expr {$how eq "fractions" ? [dict get $limits $drv lengths_um] : $vals}]
        foreach len $lens {
            ::usfx::flow::check_load $drv $len $f \
                [::usfx::wire::limits $pu -length_um $len -factor $f -pin_cap_ff $pincap] [dict get $maxcap $drv]
            lappend nets [list $drv $len]
        }
    }
    return [dict create nets $nets limits $limits pin_cap_ff $pincap max_cap_ff $maxcap]
}

# usfx::flow::run --
#   Purpose: the main job (usfx::config::job with the given keys replaced): the cells and
#            their Liberty, the nets, the study, then the models and the outputs.
#   Arguments: -out DIR (results), -pdk_root DIR, -workers N, ?-job DICT? (keys of the
#              default job to replace, e.g. the CI sample).
#   Result: dict of everything written and measured (files, study, figures, ...).
proc ::usfx::flow::run {args} {
    set o [::usfx::keys flow::run $args {out required pdk_root required workers required
        job {default {}}}]
    set out [file normalize [dict get $o out]]
    set workers [::usfx::number "workers" [dict get $o workers] {1 {}}]
    set workers [expr {int($workers)}]
    set job [::usfx::config::job [dict get $o job]]
    set kit [::usfx::kit::locate -name [dict get $job kit] -pdk_root [dict get $o pdk_root]]
    set th [::usfx::kit::thresholds $kit [dict get $job corner_settings pvt]]
    set run [file join $out run]
    file mkdir $run
    # The decks load the corner's section of the kit's model library on its own.
    set kit [::usfx::kit::models_section $kit [dict get $job corner_settings models] [file join $run models]]

    # Layout: extraction with parasitic R and C and each transistor's sa/sb, LVS
    # against the kit's netlists.
    set cells [::usfx::flow::cells $kit $job [file join $run layout] $workers]

    # Cell models: Liberty from this run's characterisation, each cell held to the kit's
    # tables (a cell that misses is left out of the file whole); OpenSTA and Yosys read it.
    set chard [::usfx::flow::liberty_dict $kit $job $th $cells [file join $run charlib] $workers]
    set lgate [::usfx::flow::liberty_gate $kit $job $chard]
    set libd [::usfx::flow::gated $chard $lgate [dict get $kit library]]
    set libfile [::usfx::liberty::write_file [file join $out [dict get $libd name].lib] $libd]
    ::usfx::sta::read_check -dir [file join $run sta_lib] -liberty [list $libfile]
    set ymap [::usfx::sta::yosys_map -dir [file join $run yosys] -liberty [list $libfile] \
        -design [list [file join $::usfx::flow::root designs andnot_or_latch.v]] -top andnot_or_latch]

    # Wire and nets: per-unit values; each driver's sample lengths from its limits.
    set pu [::usfx::wire::perunit -kit $kit -layer [dict get $job layer] -under [dict get $job under]]
    set ctxs [::usfx::flow::contexts $kit $job $th $pu $cells $chard]
    set nl [::usfx::flow::nets $job $pu $chard $cells $ctxs [file join $run study] $workers]
    set nets [dict get $nl nets]

    # The switch-factor study.
    set study [::usfx::study::run $job $nets $ctxs [file join $run study] $workers]
    ::usfx::flow::check_limits $job $pu $nl $study

    set R [dict create out $out kit [dict get $kit name] corner [dict get $job corner] \
        models_file [::usfx::kit::relative $kit [dict get $kit kit_models_file]] \
        thresholds $th perunit $pu cells $cells liberty $libd liberty_gate $lgate characterised $chard \
        yosys $ymap nets $nets \
        limits [dict get $nl limits] study $study job $job workers $workers \
        files [dict create liberty $libfile]]
    return [::usfx::flow::outputs [::usfx::flow::models $R]]
}

# usfx::flow::check_limits --
#   Purpose: the fitted setup factors must keep the sample nets within the driver's
#            max_capacitance too, and the receiver pin's transition within the spec's
#            max_transition. Pure.
#   Result: 1; {USFX LIMIT} naming the net otherwise.
proc ::usfx::flow::check_limits {job pu nl study} {
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    foreach net [dict get $nl nets] {
        lassign $net drv len
        set k [dict get $study spef_factors $drv $len max]
        ::usfx::flow::check_load $drv $len $k \
            [::usfx::wire::limits $pu -length_um $len -factor $k -pin_cap_ff [dict get $nl pin_cap_ff]] \
            [dict get $nl max_cap_ff $drv]
        ::usfx::flow::check_slew $drv $len [dict get $study max_slew_ps $drv $len] $maxtr
    }
    return 1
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

# usfx::flow::models --
#   Purpose: the models stage: Verilog, SPEF max and min (one folded factor per net and
#            view, with the header notes of report::spef_notes), SDF (max from the setup folds,
#            min from the best coupled runs); OpenSTA reads them all with no error or
#            warning, then reports the arrivals with the Liberty and each SPEF alone and
#            with the SDF too. Each SPEF must carry the fold the study measured
#            (usfx::flow::carried).
#   Arguments: R (the job so far: out job nets cells perunit study files.liberty).
#   Result: R with files (verilog spef_max spef_min sdf) and sta (dict sta|spef ->
#           max|min -> arrivals). {USFX MODEL} naming every net whose SPEF misses its fold.
proc ::usfx::flow::models {R} {
    dict with R {}
    set run [file join $out run]
    set libfile [dict get $files liberty]
    # A net whose driver or receiver the Liberty gate left out has no model either.
    lassign [::usfx::flow::modelled $job $nets $cells $liberty] nets left
    dict set R models_left_out $left
    if {![llength $nets]} {
        ::usfx::fail MODEL "models: every pin net's driver or receiver is left out of the Liberty (the Liberty gate)"
    }
    set vfile [::usfx::verilog::write_file [file join $out usfx_pin_nets.v] \
        [::usfx::flow::verilog_dict $job $nets $cells]]
    set sp [dict create]
    foreach tri {max min} {
        set fac [dict create]
        foreach net $nets {
            lassign $net drv len
            dict set fac $drv $len [dict get $study spef_factors $drv $len $tri]
        }
        dict set sp $tri [::usfx::spef::write_file [file join $out usfx_pin_nets_$tri.spef] \
            [::usfx::flow::spef_dict $job $nets $perunit $fac $tri \
                [::usfx::report::spef_notes $job $study $tri]]]
    }
    set sdff [::usfx::sdf::write_file [file join $out usfx_pin_nets.sdf] \
        [::usfx::flow::sdf_dict $job $nets $cells [dict get $study sdf]]]
    ::usfx::sta::read_check -dir [file join $run sta_models] -liberty [list $libfile] \
        -verilog $vfile -top usfx_pin_nets -spef [dict get $sp max] -spef_min [dict get $sp min] -sdf $sdff
    set vt [dict get $job victim_slews_ps]
    set slew [dict create max [tcl::mathfunc::max {*}$vt] min [tcl::mathfunc::min {*}$vt]]
    set arr [dict create]
    foreach kind {spef sta} {
        foreach tri {max min} {
            dict set arr $kind $tri [::usfx::flow::sta_arrivals [file join $run ${kind}_$tri] $libfile \
                $vfile [dict get $sp $tri] $tri [dict get $slew $tri] $job $nets \
                [expr {$kind eq "sta" ? $sdff : ""}]]
        }
    }
    set miss [::usfx::flow::carried $job $study [dict get $arr spef] $left]
    if {[llength $miss]} {
        ::usfx::fail MODEL "models: a SPEF does not carry the fold the study measured: [join $miss {; }]"
    }
    dict set R files verilog $vfile
    dict set R files spef_max [dict get $sp max]
    dict set R files spef_min [dict get $sp min]
    dict set R files sdf $sdff
    dict set R sta $arr
    return $R
}

# usfx::flow::outputs --
#   Purpose: the last stage: the figures, the plots, points.csv, switch_factors.csv,
#            hold_delays.csv, report.txt and the whole result (run/result.tcldict, for
#            reports written again without running).
#   Arguments: R (from usfx::flow::models).
#   Result: R with figures and the files written.
proc ::usfx::flow::outputs {R} {
    set out [dict get $R out]
    set run [file join $out run]
    dict set R figures [::usfx::flow::figures [dict get $R job] [dict get $R study] [dict get $R sta] \
        [dict get $R liberty_gate] [dict get $R models_left_out]]
    set pngs [::usfx::plot::figures -dir [file join $run plots] -out $out -study [dict get $R study] -job [dict get $R job]]
    dict set R files plot_setup [lindex $pngs 0]
    dict set R files plot_hold [lindex $pngs 1]
    set pngs [::usfx::plot::histograms -dir [file join $run plots] -out $out -job [dict get $R job] \
        -rows [dict get $R study rows]]
    dict set R files hist_setup [lindex $pngs 0]
    dict set R files hist_hold [lindex $pngs 1]
    dict set R files points [::usfx::report::write_points [file join $out points.csv] $R]
    dict set R files switch_factors [::usfx::report::write_table [file join $out switch_factors.csv] $R]
    dict set R files hold_delays [::usfx::report::write_hold [file join $out hold_delays.csv] $R]
    dict set R files report [::usfx::report::write_report [file join $out report.txt] $R]
    set fh [open [file join $run result.tcldict] w]
    puts $fh $R
    close $fh
    return $R
}

package provide usfx::flow 0.1
