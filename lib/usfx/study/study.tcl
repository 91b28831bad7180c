# study.tcl -- the switch-factor study of the boundary matrix: every victim driver of the
# job, each at its sample lengths, beside one aggressor.
#
# A study is stages passing one state dict S that starts from the validated job dict:
#   plan      the nets, the folded points (quiet victims on a factor grid, lone
#             aggressors) and the slew pairs whose offsets the search will run (pure);
#   simulate  the runner: points -> raw measurements, one ngspice session per worker,
#             every point judged by its own output (net decks, one per victim driver);
#   reduce    each coupled point's view, delay and noise class: the view rule and the
#             noise classification live in ONE place, usfx::study::classify;
#   search    the offset rounds of every slew pair (simulate + reduce + refine);
#   fit       one factor per net, view and edge on the training pairs' extremes, and the
#             exact linear-ramp factor of every coupled point;
#   check     folded runs at the fitted and exact factors, the held-out checks, the
#             points table, the switch-factor table, the hold view's delay model
#             (hold_model), and the delays the models carry (model runs at the job's
#             model_tstep_ps: the SDF's max a fold at the fitted setup factor, its min the
#             best coupled run; the folds the SPEFs carry, against the coupled extremes).
#
# One vocabulary for a point, everywhere (code, points.csv, report): driver length_um
# victim_slew_ps aggressor_slew_ps offset_ps (ps, aggressor input 50% minus victim input
# 50%) edge (the victim's edge at the wire: rise|fall) direction (opposite|same|quiet: the
# aggressor's edge relative to the victim's) mode (coupled|folded) sf (the factor folded
# to ground on the victim; coupled runs carry 1). Slews are 20-80% input transitions (ps)
# at the driver inputs, as in Liberty. The net deck's parameters carry the same names.

package require usfx::util
package require usfx::cells
package require usfx::deck
package require usfx::ngspice
package require usfx::measure
package require usfx::wire
package require usfx::ramp
package require usfx::fit

namespace eval ::usfx::study {
    # How many of each pair's best non-noise runs the model step judges again for the
    # SDF's min (model_best). On the full matrix the run it takes was each time among its
    # pair's three best at the study's step (the best 14 times, the second 5 times, the
    # third once).
    variable model_candidates 3
    # Every parameter the net deck's control loop sets.
    variable params {length_um victim_slew_ps aggressor_slew_ps offset_ps vin_from vin_to ain_from ain_to couple sf}
    variable sweep_keys {length_um victim_slew_ps aggressor_slew_ps offset_ps}
    # The keys of a point, in their one order (points are dict keys).
    variable point_keys {driver mode length_um victim_slew_ps aggressor_slew_ps offset_ps edge direction sf}
    # The pins of the cells the net deck instantiates, their roles there (signal input
    # and output, tied pins) and the node of every supply port: usfx::cells (kit/cells.tcl),
    # read through its procs (usfx::cells::role).
}

# ---------------------------------------------------------------- the view rule

# usfx::study::views --
#   Purpose: the view rule, in one place: which direction each view bounds, which 50%
#            crossing of a non-monotonic victim is its delay (the job's measure keys, from
#            the spec: max delay = last crossing, min delay = first), which extreme over
#            offsets it must bound, and which side of the models (SPEF/SDF) carries it.
#            Pure.
#   Result: dict view -> dict direction crossing extreme triple.
proc ::usfx::study::views {job} {
    set m [dict get $job measure]
    return [dict create \
        setup [dict create direction opposite crossing [dict get $m max_delay_crossing] extreme max triple max] \
        hold  [dict create direction same crossing [dict get $m min_delay_crossing] extreme min triple min]]
}

# usfx::study::view_of -- the view a switching direction belongs to. Pure.
proc ::usfx::study::view_of {job direction} {
    dict for {v r} [::usfx::study::views $job] {
        if {[dict get $r direction] eq $direction} { return $v }
    }
    ::usfx::fail ARGS "no view bounds direction \"$direction\""
}

# usfx::study::rule -- one key of a view's rule (direction crossing extreme triple). Pure.
proc ::usfx::study::rule {job view key} {
    return [dict get [::usfx::study::views $job] $view $key]
}

# usfx::study::beyond --
#   Purpose: is delay a beyond delay b in the view's direction (larger for max, smaller
#            for min)? Pure.
proc ::usfx::study::beyond {job view a b} {
    return [expr {[rule $job $view extreme] eq "max" ? $a > $b : $a < $b}]
}

# usfx::study::classify --
#   Purpose: the delay and noise class of a coupled point from its raw measurement: the
#            one place that applies the view rule and the noise classification. Pure.
#            The delay is the view's crossing (last for setup, first for hold) from the
#            victim input's 50% to the receiver pin's 50%. A victim that crosses 50% more
#            than once is noise, a functional failure rather than a delay:
#             - opposite: when the aggressor's edge started at the receiver pin (left its
#               rail by the slew threshold) after the victim's first crossing: it had
#               switched and was pushed back; otherwise it is a slow non-monotonic edge;
#             - same: always (the aggressor dragged it across 50% ahead of its driver,
#               which pulled it back).
#            A same-direction victim is noise too when its receiver pin crosses 50%
#            before its driver's output pin: the new value there came from the aggressor.
#   Arguments: job, p (point), m (measure_point's dict).
#   Result: dict view delay_coupled_ps noise (0|1).
proc ::usfx::study::classify {job p m} {
    set view [view_of $job [dict get $p direction]]
    set delay [dict get $m delay_[rule $job $view crossing]_ps]
    set noise 0
    if {[dict get $p direction] eq "same"} {
        if {[dict get $m crossings] > 1 || [dict get $m delay_first_ps] < [dict get $m drv_first_ps]} {
            set noise 1
        }
    } elseif {[dict get $m crossings] > 1 && [dict get $m agg_start_ps] > [dict get $m delay_first_ps]} {
        set noise 1
    }
    return [dict create view $view delay_coupled_ps $delay noise $noise]
}

# ---------------------------------------------------------------- points and decks

# usfx::study::aggressor_edge --
#   Purpose: the edge the aggressor makes while the victim makes the given edge: the
#            victim's own edge when they switch in the same direction, the other edge
#            when in the opposite; the one place a direction becomes an edge (the decks
#            drive it, the measurements read it). Pure.
proc ::usfx::study::aggressor_edge {edge direction} {
    ::usfx::oneof "point edge" $edge {rise fall}
    switch -- $direction {
        same     { return $edge }
        opposite { return [expr {$edge eq "rise" ? "fall" : "rise"}] }
        default  { ::usfx::fail ARGS "point direction \"$direction\": the aggressor makes no edge" }
    }
}

# usfx::study::pt --
#   Purpose: make a point dict with its keys in the one fixed order (points are dict keys).
proc ::usfx::study::pt {driver mode len vs as off edge dir sf} {
    return [dict create driver $driver mode $mode length_um $len victim_slew_ps $vs \
        aggressor_slew_ps $as offset_ps $off edge $edge direction $dir sf $sf]
}

# usfx::study::instance --
#   Purpose: one SPICE instance line: each port on the node of its role in the net deck
#            (usfx::cells::role: the signal input and output, the tied pins) or of its
#            supply (usfx::cells::node). Pure.
#   Arguments: name, cell (short name), subckt, ports (in the subckt's order),
#              in_node, out_node.
#   Result: the line; {USFX ARGS} naming a cell without roles or a port with no node.
proc ::usfx::study::instance {name cell subckt ports in_node out_node} {
    set in [::usfx::cells::role $cell input]
    set out [::usfx::cells::role $cell output]
    set ties [::usfx::cells::role $cell ties]
    set nodes {}
    foreach p $ports {
        if {$p eq $in} {
            lappend nodes $in_node
        } elseif {$p eq $out} {
            lappend nodes $out_node
        } elseif {[dict exists $ties $p]} {
            lappend nodes [expr {[dict get $ties $p] ? "vdd" : "0"}]
        } elseif {[::usfx::cells::is_supply $p]} {
            lappend nodes [::usfx::cells::node $p]
        } else {
            ::usfx::fail ARGS "cell $cell: pin $p has no connection in the net deck"
        }
    }
    return "$name [join $nodes { }] $subckt"
}

# usfx::study::context --
#   Purpose: everything the net deck of one victim driver in one wire topology needs,
#            computed once.
#   Arguments: -kit K -job JOB (usfx::config::job) -driver CELL (a victim driver)
#              -thresholds T -perunit PU (usfx::wire::topology's: the victim's per-unit
#              values in its topology, with aggressors (1|2) and end (near|far))
#              -cells DICT (short cell name -> dict netlist subckt ports)
#              -settle_ps_per_ff S (how long the victim's load takes to settle, ps per
#              fF; see tstop_ps).
#   The deck: the victim driven at v0, its receiver at vN; aggressor wire a beside it
#   (and b on its other side with two aggressors), each driven by the job's aggressor
#   driver from the input ain, at its node 0 (near: the victim's side) or its node N
#   (far: the receiver's side), with its own receiver at the other end.
#   Result: dict driver, topology, template, values (placeholders), vdd_v, thresholds,
#           perunit, segments, probes, far (the victim's receiver pin), afar (aggressor
#           a's node beside the victim's receiver pin: its receiver pin when driven
#           from the near end, its driver pin from the far end; both aggressors of a
#           two-aggressor net make the same edge), k_floor (the lowest factor the folded
#           wire can carry with every node capacitance still positive, 5% of Cg left),
#           job.
proc ::usfx::study::context {args} {
    set o [::usfx::keys study::context $args {kit required job required driver required
        thresholds required perunit required cells required settle_ps_per_ff required}]
    dict with o {}
    foreach key {aggressors end topology cga_ff_per_um cc_one_ff_per_um} {
        if {![dict exists $perunit $key]} {
            ::usfx::fail ARGS "study::context: $driver: the per-unit values have no $key (usfx::wire::topology gives them)"
        }
    }
    set corner [dict get $job corner_settings]
    set n [dict get $job segments]
    set agg [dict get $job aggressor_driver]
    set rcv [dict get $job receiver]
    set need [list $driver $agg $rcv]
    foreach c $need {
        if {![dict exists $cells $c]} { ::usfx::fail ARGS "study: no netlist for cell $c" }
    }
    set includes {}
    foreach c [lsort -unique $need] {
        lappend includes ".include \"[dict get $cells $c netlist]\""
    }
    lassign [expr {[dict get $perunit end] eq "near" ? [list 0 $n] : [list $n 0]}] ad ar
    set wires [lrange {a b} 0 [expr {[dict get $perunit aggressors] - 1}]]
    # Drivers first, then receivers (the order of the one-aggressor deck before there
    # were topologies: the same netlist, the same numbers).
    set spec [list Xvd $driver vin v0]
    foreach w $wires { lappend spec X${w}d $agg ain $w$ad }
    lappend spec Xvr $rcv v$n vq
    foreach w $wires { lappend spec X${w}r $rcv $w$ar ${w}q }
    set inst {}
    foreach {name cell in out} $spec {
        lappend inst [::usfx::study::instance $name $cell [dict get $cells $cell subckt] \
            [dict get $cells $cell ports] $in $out]
    }
    set lo [dict get $thresholds slew_lower_pct_rise]
    set hi [dict get $thresholds slew_upper_pct_rise]
    set side [expr {[dict get $perunit end] eq "near" ? "the same side" : "the far end"}]
    set values [dict create \
        TITLE "$driver victim beside [llength $wires] $agg aggressor(s) driven from $side ([dict get $perunit topology]), [dict get $job layer] over [dict get $job under]" \
        MODELS_FILE [dict get $kit models_file] \
        CORNER [dict get $corner models] \
        INCLUDES [join $includes \n] \
        TEMP_C [dict get $corner temp_c] \
        VDD_V [dict get $corner vdd_v] \
        SEGMENTS $n \
        R_OHM_PER_UM [dict get $perunit r_ohm_per_um] \
        CG_FF_PER_UM [dict get $perunit cg_ff_per_um] \
        CGA_FF_PER_UM [dict get $perunit cga_ff_per_um] \
        CC_FF_PER_UM [dict get $perunit cc_one_ff_per_um] \
        AGGRESSORS [llength $wires] \
        SLEW_FULL_FACTOR [::usfx::measure::full_ramp_per_ps $thresholds] \
        VIN_T50_PS [dict get $job vin_t50_ps] \
        INSTANCES [join $inst \n] \
        WIRE [join [::usfx::wire::pair_netlist -segments $n -victim_prefix v -aggressor_prefix a \
            -aggressor2_prefix [lindex $wires 1]] \n]]
    set k_floor [::usfx::wire::floor_factor "study::context: $driver" $perunit]
    ::usfx::number "study::context: $driver settle_ps_per_ff" $settle_ps_per_ff {0 {}}
    return [dict create driver $driver topology [dict get $perunit topology] \
        template [::usfx::deck::read net.sp.tpl] values $values \
        settle_ps_per_ff $settle_ps_per_ff \
        vdd_v [dict get $corner vdd_v] thresholds $thresholds perunit $perunit \
        segments $n probes [list vin ain v0 v$n a0 a$n] far v$n afar a$n \
        k_floor $k_floor job $job]
}

# usfx::study::deck_params --
#   Purpose: the deck parameters of a point. Pure.
proc ::usfx::study::deck_params {ctx p} {
    set vdd [dict get $ctx vdd_v]
    set edge [dict get $p edge]
    ::usfx::oneof "point edge" $edge {rise fall}
    ::usfx::oneof "point direction" [dict get $p direction] {opposite same quiet}
    ::usfx::oneof "point mode" [dict get $p mode] {coupled folded}
    if {[dict get $p driver] ne [dict get $ctx driver]} {
        ::usfx::fail ARGS "point [::usfx::study::name $p]: not a point of the [dict get $ctx driver] net deck"
    }
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] vf vt
    lassign {0 0} af at
    if {[dict get $p direction] ne "quiet"} {
        lassign [expr {[aggressor_edge $edge [dict get $p direction]] eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] af at
    }
    set sf [dict get $p sf]
    if {[dict get $p mode] eq "folded"} {
        ::usfx::wire::check_fold "point [::usfx::study::name $p]" [dict get $ctx perunit] $sf
    }
    return [dict create length_um [dict get $p length_um] victim_slew_ps [dict get $p victim_slew_ps] \
        aggressor_slew_ps [dict get $p aggressor_slew_ps] offset_ps [dict get $p offset_ps] \
        vin_from $vf vin_to $vt ain_from $af ain_to $at \
        couple [expr {[dict get $p mode] eq "coupled" ? 1 : 0}] sf $sf]
}

# usfx::study::name -- a point as readable words, for messages. Pure.
proc ::usfx::study::name {p} {
    variable point_keys
    set w {}
    foreach k $point_keys {
        if {[dict exists $p $k]} { lappend w $k=[dict get $p $k] }
    }
    return [join $w " "]
}

# usfx::study::blocks --
#   Purpose: group points into ngspice blocks: the same fixed parameters, swept lengths,
#            slews and offsets as nested loops where they form a full grid. Pure.
#   Result: list of block dicts (fixed, sweep, tstep_ps, tstop_ps).
proc ::usfx::study::blocks {ctx dparams} {
    variable sweep_keys
    set job [dict get $ctx job]
    set groups [dict create]
    foreach d [lsort -unique $dparams] {
        set fixed [dict remove $d {*}$sweep_keys]
        dict lappend groups $fixed $d
    }
    set out {}
    dict for {fixed ds} $groups {
        foreach sub [::usfx::study::grids $ds $sweep_keys] {
            lassign $sub sweep
            # The deck puts the earlier input's 50% at vin_t50_ps: the later one is
            # |offset| after it.
            set offs [lindex [lsearch -inline -index 0 $sweep offset_ps] 1]
            set maxoff [tcl::mathfunc::max 0 {*}[lmap o $offs {expr {abs($o)}}]]
            set tstop [::usfx::study::tstop_ps $ctx $fixed $sweep $maxoff]
            lappend out [dict create fixed $fixed sweep $sweep \
                tstep_ps [dict get $job tstep_ps] tstop_ps $tstop]
        }
    }
    return $out
}

# usfx::study::tstop_ps --
#   Purpose: how long a block's transients run: the earlier input's 50% time, the
#            latest offset from it (|offset|), and a settling time that grows with the
#            victim's folded load (settle_base_ps + the context's settle_ps_per_ff * load:
#            the flow sizes it from the driver's characterised max_capacitance, see
#            usfx::flow::contexts), rounded up to 100 ps. Pure. Every point is checked
#            afterwards to have settled; this only sizes the run (the runner adds half a
#            step, see usfx::ngspice::control_text).
proc ::usfx::study::tstop_ps {ctx fixed sweep maxoff} {
    set job [dict get $ctx job]
    set pu [dict get $ctx perunit]
    set lens [lindex [lsearch -inline -index 0 $sweep length_um] 1]
    set len [tcl::mathfunc::max {*}$lens]
    set sf [expr {[dict get $fixed couple] ? 3.0 : max(1.0, [dict get $fixed sf])}]
    set load [::usfx::wire::folded_ff study::tstop_ps $pu $len $sf]
    set t [expr {[dict get $job vin_t50_ps] + $maxoff + [dict get $job settle_base_ps]
        + [dict get $ctx settle_ps_per_ff] * $load}]
    return [expr {int(ceil($t / 100.0)) * 100}]
}

# usfx::study::grids --
#   Purpose: split deck-parameter dicts into full grids over the sweep keys. Pure.
#   Result: list of {sweep} where sweep is a list of {key values}.
proc ::usfx::study::grids {ds keys} {
    set sweep {}
    set size 1
    foreach k $keys {
        set vals [lsort -unique -real [lmap d $ds {dict get $d $k}]]
        lappend sweep [list $k $vals]
        set size [expr {$size * [llength $vals]}]
    }
    if {$size == [llength $ds]} { return [list [list $sweep]] }
    # Not a full grid: split on the first key with more than one value.
    set out {}
    foreach s $sweep {
        lassign $s k vals
        if {[llength $vals] < 2} continue
        foreach v $vals {
            set part [lmap d $ds {expr {[dict get $d $k] == $v ? $d : [continue]}}]
            lappend out {*}[::usfx::study::grids $part $keys]
        }
        return $out
    }
    ::usfx::fail SPICE "study: duplicate points in a block"
}

# usfx::study::canon -- deck parameters in a fixed order with numbers normalised. Pure.
proc ::usfx::study::canon {d} {
    variable params
    return [lmap k $params {expr {double([dict get $d $k])}}]
}

# ---------------------------------------------------------------- simulate

# usfx::study::simulate --
#   Purpose: the runner stage: run a list of points (duplicates run once) on the net decks
#            of their drivers, sharing one pool of workers, and measure each.
#   Arguments: ctxs (dict driver -> context), points, dir, workers, tag (run folder).
#   Result: dict point -> raw measurement (see measure_point).
proc ::usfx::study::simulate {ctxs points dir workers tag} {
    variable params
    set dps [dict create]
    set bydrv [dict create]
    foreach p $points {
        set drv [dict get $p driver]
        if {![dict exists $ctxs $drv]} {
            ::usfx::fail ARGS "point [::usfx::study::name $p]: no net deck for driver $drv"
        }
        set d [::usfx::study::deck_params [dict get $ctxs $drv] $p]
        dict set dps $p $d
        dict lappend bydrv $drv $d
    }
    set decks {}
    set drivers [dict keys $bydrv]
    foreach drv $drivers {
        set ctx [dict get $ctxs $drv]
        lappend decks [dict create tag [expr {[llength $drivers] > 1 ? $drv : ""}] \
            name net.sp.tpl template [dict get $ctx template] values [dict get $ctx values] \
            blocks [::usfx::study::blocks $ctx [dict get $bydrv $drv]]]
    }
    set res [::usfx::ngspice::run_decks -dir [file join $dir $tag] -decks $decks \
        -params $params -probes [dict get [lindex [dict values $ctxs] 0] probes] -meas {} \
        -workers $workers]
    set byparams [dict create]
    foreach drv $drivers r $res {
        foreach one $r {
            dict set byparams $drv [::usfx::study::canon [dict get $one params]] [dict get $one wave]
        }
    }
    set out [dict create]
    foreach p $points {
        set drv [dict get $p driver]
        set key [::usfx::study::canon [dict get $dps $p]]
        if {![dict exists $byparams $drv $key]} {
            ::usfx::fail SPICE "point [::usfx::study::name $p]: no result came back"
        }
        dict set out $p [::usfx::study::measure_point [dict get $ctxs $drv] $p [dict get $byparams $drv $key]]
    }
    return $out
}

# usfx::study::measure_point --
#   Purpose: the raw measurements of one point from its waveforms. Pure.
#   Result: dict delay_first_ps delay_last_ps (victim input 50% to receiver-pin 50%,
#           first and last crossing), crossings, drv_first_ps drv_last_ps (to the
#           driver's output pin), far_t50_ps far_slew_ps (victim receiver pin, last
#           crossing, times from the victim input 50%), and, when the aggressor switches,
#           agg_t50_ps agg_slew_ps (at the aggressor node beside the victim's receiver pin,
#           the context's afar: the aggressor's receiver pin when it is driven from the
#           victim's side, its driver pin when from the far end; from the aggressor input
#           50%) and agg_start_ps (when the aggressor's edge leaves its rail by the slew
#           threshold there, from the victim input 50%). A folded victim
#           that crosses 50% more than once, or any victim that has not settled, is
#           {USFX MEAS} naming the point.
proc ::usfx::study::measure_point {ctx p w} {
    set t [dict get $w time_ps]
    set vdd [dict get $ctx vdd_v]
    set th [dict get $ctx thresholds]
    set edge [dict get $p edge]
    set what "point [::usfx::study::name $p]"
    set vin [dict get $w vin]
    set far [dict get $w [dict get $ctx far]]
    set L [::usfx::measure::levels $vdd $th $edge]
    set tin [::usfx::measure::cross_time $t $vin [dict get $L delay_v] $edge first "$what victim input"]
    set v [::usfx::measure::victim $t $far $edge $vdd $th "$what victim receiver pin"]
    if {[dict get $p mode] eq "folded" && [dict get $v crossings] != 1} {
        ::usfx::fail MEAS "$what: a folded victim crosses 50% [dict get $v crossings] times"
    }
    ::usfx::measure::final_ok $far [expr {$edge eq "rise" ? $vdd : 0.0}] [expr {0.1 * $vdd}] "$what victim receiver pin"
    set drv [dict get $w v0]
    set d0f [::usfx::measure::cross_time $t $drv [dict get $L delay_v] $edge first "$what victim driver pin"]
    set d0l [::usfx::measure::cross_time $t $drv [dict get $L delay_v] $edge last "$what victim driver pin"]
    set out [dict create \
        delay_first_ps [expr {[dict get $v first_ps] - $tin}] \
        delay_last_ps [expr {[dict get $v last_ps] - $tin}] \
        crossings [dict get $v crossings] \
        drv_first_ps [expr {$d0f - $tin}] drv_last_ps [expr {$d0l - $tin}] \
        far_t50_ps [expr {[dict get $v last_ps] - $tin}] \
        far_slew_ps [::usfx::measure::slew $t $far $vdd $th $edge last "$what victim receiver pin"]]
    if {[dict get $p direction] ne "quiet"} {
        set aedge [::usfx::study::aggressor_edge $edge [dict get $p direction]]
        set La [::usfx::measure::levels $vdd $th $aedge]
        set ain [dict get $w ain]
        set afar [dict get $w [dict get $ctx afar]]
        set tai [::usfx::measure::cross_time $t $ain [dict get $La delay_v] $aedge first "$what aggressor input"]
        set taf [::usfx::measure::cross_time $t $afar [dict get $La delay_v] $aedge last "$what aggressor receiver pin"]
        dict set out agg_t50_ps [expr {$taf - $tai}]
        dict set out agg_slew_ps [::usfx::measure::slew $t $afar $vdd $th $aedge last "$what aggressor receiver pin"]
        set start_v [expr {$aedge eq "rise" ? [dict get $La lower_v] : [dict get $La upper_v]}]
        set tas [::usfx::measure::cross_time $t $afar $start_v $aedge first "$what aggressor receiver pin start"]
        dict set out agg_start_ps [expr {$tas - $tin}]
    }
    return $out
}

# ---------------------------------------------------------------- plan

# usfx::study::fold_grid --
#   Purpose: the factors every folded curve is simulated at: the job's grid, with the
#            folded wire's floor added below it when the floor is lower. Pure.
proc ::usfx::study::fold_grid {job k_floor} {
    set ks [lsort -real [dict get $job fold_factors]]
    foreach k [dict get $job sf_fixed] {
        if {[lsearch -exact -real $ks $k] < 0} { ::usfx::fail FIT "the fold factors lack $k" }
    }
    # Factors at or below the floor cannot be folded (a node capacitance would be <= 0).
    set floor [expr {round($k_floor * 1e4) / 1e4}]
    set ks [lmap k $ks {expr {$k > $floor ? $k : [continue]}}]
    return [linsert $ks 0 $floor]
}

# usfx::study::pair --
#   Purpose: the key of a slew pair (the coupled points of one net, edge, direction and
#            victim and aggressor slews, over offsets), in one fixed order. Pure.
proc ::usfx::study::pair {driver len edge dir vs as} {
    return [dict create driver $driver length_um $len edge $edge direction $dir \
        victim_slew_ps $vs aggressor_slew_ps $as]
}

# usfx::study::pair_of -- the slew pair a coupled point belongs to. Pure.
proc ::usfx::study::pair_of {p} {
    dict with p {}
    return [::usfx::study::pair $driver $length_um $edge $direction $victim_slew_ps $aggressor_slew_ps]
}

# usfx::study::pair_name -- a slew pair in words, for messages. Pure.
proc ::usfx::study::pair_name {pr} {
    dict with pr {}
    return "net $driver length_um=$length_um victim_slew_ps=$victim_slew_ps aggressor_slew_ps=$aggressor_slew_ps edge=$edge $direction"
}

# usfx::study::quiet_aslew, lone_vslew --
#   Purpose: the slews the folded runs carry where they do not matter, the same in every
#            job with the same slews (so a sample's points are the full job's): a quiet
#            aggressor's slew parameter (its input does not move) is the smallest
#            aggressor slew of the job; the victim beside a lone aggressor (folded, not
#            coupled to it) ramps at the largest victim slew. Pure.
proc ::usfx::study::quiet_aslew {job} {
    return [tcl::mathfunc::min {*}[dict get $job aggressor_slews_ps] {*}[dict get $job heldout_aggressor_slews_ps]]
}
proc ::usfx::study::lone_vslew {job} {
    return [tcl::mathfunc::max {*}[dict get $job victim_slews_ps] {*}[dict get $job heldout_victim_slews_ps]]
}

# usfx::study::plan --
#   Purpose: the plan of the whole matrix. Pure.
#   Arguments: job, nets (list of {driver length_um}), k_floor.
#   Result: dict job nets ks (fold grid), folded (the quiet-victim and lone-aggressor
#           points), pairs (dict pair -> heldout 0|1, every slew pair of every net, edge
#           and direction: training pairs from the job's training slews, held-out pairs
#           from its held-out slews).
proc ::usfx::study::plan {job nets k_floor} {
    set vt [dict get $job victim_slews_ps]
    set at [dict get $job aggressor_slews_ps]
    set vh [dict get $job heldout_victim_slews_ps]
    set ah [dict get $job heldout_aggressor_slews_ps]
    set ks [::usfx::study::fold_grid $job $k_floor]
    set a0 [::usfx::study::quiet_aslew $job]
    set v0 [::usfx::study::lone_vslew $job]
    set folded {}
    set pairs [dict create]
    foreach net $nets {
        lassign $net drv len
        foreach edge [dict get $job edges] {
            foreach vs [concat $vt $vh] {
                foreach k $ks { lappend folded [pt $drv folded $len $vs $a0 0 $edge quiet $k] }
            }
            foreach as [concat $at $ah] {
                foreach d [dict get $job directions] { lappend folded [pt $drv folded $len $v0 $as 0 $edge $d 1] }
            }
            foreach d [dict get $job directions] {
                foreach {vss ass half} [list $vt $at 0 $vh $ah 1] {
                    foreach vs $vss {
                        foreach as $ass {
                            dict set pairs [pair $drv $len $edge $d $vs $as] $half
                        }
                    }
                }
            }
        }
    }
    return [dict create job $job nets $nets ks $ks k_floor $k_floor folded $folded pairs $pairs]
}

# ---------------------------------------------------------------- reduce

# usfx::study::reduce_folded --
#   Purpose: the folded curves (delay against factor, quiet aggressor), the quiet victims
#            at factors 0 and 1, and the lone aggressors, from the folded runs. Pure.
#   Result: S with curves (driver len vs edge -> dict ks ds), quiet (driver len vs edge
#           k -> measurement), aggr (driver len as edge direction -> measurement).
proc ::usfx::study::reduce_folded {S M} {
    set job [dict get $S job]
    set ks [dict get $S ks]
    set a0 [::usfx::study::quiet_aslew $job]
    set v0 [::usfx::study::lone_vslew $job]
    set curves [dict create]
    set quiet [dict create]
    set aggr [dict create]
    foreach net [dict get $S nets] {
        lassign $net drv len
        foreach edge [dict get $job edges] {
            foreach vs [concat [dict get $job victim_slews_ps] [dict get $job heldout_victim_slews_ps]] {
                set ds [lmap k $ks {dict get $M [pt $drv folded $len $vs $a0 0 $edge quiet $k] delay_first_ps}]
                dict set curves $drv $len $vs $edge [dict create ks $ks ds $ds]
                foreach k {0 1} {
                    dict set quiet $drv $len $vs $edge $k [dict get $M [pt $drv folded $len $vs $a0 0 $edge quiet [kval $ks $k]]]
                }
            }
            foreach as [concat [dict get $job aggressor_slews_ps] [dict get $job heldout_aggressor_slews_ps]] {
                foreach d [dict get $job directions] {
                    dict set aggr $drv $len $as $edge $d [dict get $M [pt $drv folded $len $v0 $as 0 $edge $d 1]]
                }
            }
        }
    }
    return [dict merge $S [dict create curves $curves quiet $quiet aggr $aggr]]
}

# usfx::study::reduce --
#   Purpose: the reduce stage of coupled points: each point's raw measurement with its
#            view, coupled delay and noise class (usfx::study::classify). Pure.
#   Result: dict point -> measurement + view delay_coupled_ps noise.
proc ::usfx::study::reduce {job M} {
    set out [dict create]
    dict for {p m} $M {
        dict set out $p [dict merge $m [::usfx::study::classify $job $p $m]]
    }
    return $out
}

# usfx::study::by_pair --
#   Purpose: the reduced coupled points grouped by slew pair. Pure.
#   Result: dict pair -> list of {offset_ps delay_coupled_ps noise}, sorted by offset.
proc ::usfx::study::by_pair {R} {
    set out [dict create]
    dict for {p r} $R {
        dict lappend out [pair_of $p] [list [dict get $p offset_ps] [dict get $r delay_coupled_ps] [dict get $r noise]]
    }
    dict for {k v} $out { dict set out $k [lsort -real -index 0 $v] }
    return $out
}

# ---------------------------------------------------------------- search

# usfx::study::best --
#   Purpose: the index of the extreme run of one slew pair: the view's extreme among the
#            non-noise runs (largest setup delay, smallest hold delay). Pure.
#   Arguments: job, view, runs (sorted {offset delay noise}), what (the pair, for
#              messages). Result: index; {USFX MEAS} naming the pair when all are noise.
proc ::usfx::study::best {job view runs what} {
    set best -1
    set i 0
    foreach r $runs {
        lassign $r off val noise
        if {!$noise && ($best < 0 || [beyond $job $view $val [lindex $runs $best 1]])} {
            set best $i
        }
        incr i
    }
    if {$best < 0} {
        ::usfx::fail MEAS "$what: every offset run is noise"
    }
    return $best
}

# usfx::study::extreme -- the delay a view must bound for one slew pair: its best run's
#   delay (see best). Pure.
proc ::usfx::study::extreme {job view runs what} {
    return [lindex $runs [::usfx::study::best $job $view $runs $what] 1]
}

# usfx::study::view_extreme --
#   Purpose: the one rule for the extreme of several values in a view: the one beyond
#            every other in the view's direction (usfx::study::beyond: the largest for
#            setup, the smallest for hold), the first of equal ones. Pure.
#   Arguments: job, view, values (a non-empty list of numbers), what (names them in
#              messages).
#   Result: that value, as given; {USFX ARGS} naming what for an empty list or a value
#           that is not a finite number.
proc ::usfx::study::view_extreme {job view values what} {
    if {![llength $values]} { ::usfx::fail ARGS "$what: no value to take the $view view's extreme of" }
    set out ""
    foreach v $values {
        if {![::usfx::finite $v]} { ::usfx::fail ARGS "$what: \"$v\" is not a number" }
        if {$out eq "" || [beyond $job $view $v $out]} { set out $v }
    }
    return $out
}

# usfx::study::extreme_rows --
#   Purpose: a slew pair's extreme over rows (points.csv's row dicts with their view):
#            the non-noise rows grouped by driver, topology (where a row has one), length,
#            edge, direction and slew pair, each group's row at its view's extreme
#            coupled delay (usfx::study::best on the group's runs in row order: the first
#            such row on a tie). Pure.
#   Arguments: job (measure), rows.
#   Result: list of rows, one per slew pair, in the order the pairs first appear.
proc ::usfx::study::extreme_rows {job rows} {
    set groups [dict create]
    foreach r $rows {
        if {[dict get $r noise]} continue
        set k [lmap c {driver topology length_um edge direction victim_slew_ps aggressor_slew_ps} {
            expr {[dict exists $r $c] ? [dict get $r $c] : ""}
        }]
        dict lappend groups $k $r
    }
    set out {}
    dict for {k rs} $groups {
        set runs [lmap r $rs {list [dict get $r offset_ps] [dict get $r delay_coupled_ps] 0}]
        lappend out [lindex $rs [best $job [dict get [lindex $rs 0] view] $runs "rows of $k"]]
    }
    return $out
}

# usfx::study::bracketed --
#   Purpose: is the best run of a slew pair bracketed: a run on each side of it, or a
#            noise run next to it (the worst delay sits at the edge of noise)? Pure.
#   Result: 1 or 0.
proc ::usfx::study::bracketed {job view runs what} {
    set best [::usfx::study::best $job $view $runs $what]
    set n [llength $runs]
    if {$best > 0 && $best < $n - 1} { return 1 }
    foreach k [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {$k >= 0 && $k < $n && [lindex $runs $k 2]} { return 1 }
    }
    return 0
}

# usfx::study::refine --
#   Purpose: the next offsets to run for one slew pair, to close in on its extreme
#            (see best). Around the best offset so far: towards a noise neighbour if it
#            has one (the worst delay sits at the edge of noise), else between its two
#            neighbours: `count` offsets evenly inside that interval. When the best is at
#            an end of what has run, the extreme may lie beyond: the next `count` offsets
#            march outwards at 1, 2, 4, ... times the step to its neighbour, so a few
#            rounds reach far. When every run so far is noise (two strong aggressors can
#            drag a weakly grounded victim across 50% ahead of its own driver at every
#            offset of the first grid), count offsets march outward on each side in the same
#            way. Offsets are rounded to 0.1 ps; none is one already run. Pure.
proc ::usfx::study::refine {job view runs count what} {
    set n [llength $runs]
    if {$n < 2} {
        ::usfx::fail MEAS "$what: one offset run cannot be refined (the job needs two or more offsets)"
    }
    if {![llength [lmap r $runs {expr {[lindex $r 2] ? [continue] : 1}}]]} {
        # Every run so far is noise (aggressors that drag the victim across at every offset
        # run): march outward on both sides, 1, 2, 4, ... times the step between the first
        # two runs, to where the victim switches on its own.
        set lo [lindex $runs 0 0]
        set hi [lindex $runs end 0]
        set h [expr {[lindex $runs 1 0] - $lo}]
        set new {}
        for {set j 0} {$j < $count} {incr j} {
            lappend new [expr {$lo - $h * 2 ** $j}] [expr {$hi + $h * 2 ** $j}]
        }
        set done [lmap x $runs {lindex $x 0}]
        return [lmap o $new {
            set o [expr {round(10.0 * $o) / 10.0}]
            expr {[lsearch -exact -real $done $o] < 0 ? $o : [continue]}
        }]
    }
    set best [::usfx::study::best $job $view $runs $what]
    set off [lindex $runs $best 0]
    set left [expr {$best > 0 ? [lindex $runs [expr {$best - 1}]] : ""}]
    set right [expr {$best < $n - 1 ? [lindex $runs [expr {$best + 1}]] : ""}]
    set new {}
    if {$right ne "" && [lindex $right 2]} {
        set lo $off; set hi [lindex $right 0]
    } elseif {$left ne "" && [lindex $left 2]} {
        set lo [lindex $left 0]; set hi $off
    } elseif {$left eq ""} {
        set h [expr {[lindex $right 0] - $off}]
        for {set j 0} {$j < $count} {incr j} { lappend new [expr {$off - $h * 2 ** $j}] }
    } elseif {$right eq ""} {
        set h [expr {$off - [lindex $left 0]}]
        for {set j 0} {$j < $count} {incr j} { lappend new [expr {$off + $h * 2 ** $j}] }
    } else {
        set lo [lindex $left 0]; set hi [lindex $right 0]
    }
    if {![llength $new]} {
        for {set j 1} {$j <= $count} {incr j} {
            lappend new [expr {$lo + ($hi - $lo) * $j / ($count + 1.0)}]
        }
    }
    set done [lmap x $runs {lindex $x 0}]
    set out {}
    foreach o $new {
        set o [expr {round(10.0 * $o) / 10.0}]
        if {[lsearch -exact -real $done $o] < 0 && [lsearch -exact -real $out $o] < 0} {
            lappend out $o
        }
    }
    return $out
}

# usfx::study::offsets --
#   Purpose: the offsets (ps, at the driver inputs) to run first for one slew pair,
#            placed from the linear-ramp theory on the quiet (folded) waveforms at the
#            receiver pins: opposite: centred where the aggressor's edge ends as the victim
#            crosses 50% (the paper's worst case); same: centred on the middle of the span
#            where the whole aggressor edge lies inside the victim's 0-50% window (the
#            best case). Step = a quarter of the victim's 0-50% time. Pure.
#   Arguments: ctx (for its thresholds), victim (measured folded victim: far_t50_ps
#              far_slew_ps), aggressor (agg_t50_ps agg_slew_ps), direction, count
#              (held-out grids take one point fewer, so their points fall between the
#              training grid's).
#   Result: list of offsets (ps, rounded to 0.1 ps).
proc ::usfx::study::offsets {ctx victim aggressor direction count} {
    set th [dict get $ctx thresholds]
    set lo [dict get $th slew_lower_pct_rise]
    set hi [dict get $th slew_upper_pct_rise]
    set full [::usfx::measure::full_ramp_per_ps $th]
    set tr2 [expr {0.5 * $full * [dict get $victim far_slew_ps]}]
    set tr1 [expr {0.5 * $full * [dict get $aggressor agg_slew_ps]}]
    set keys [list -victim_slew_ps [dict get $victim far_slew_ps] \
        -aggressor_slew_ps [dict get $aggressor agg_slew_ps] -slew_lower_pct $lo -slew_upper_pct $hi \
        -slew_derate [dict get $th slew_derate]]
    if {$direction eq "opposite"} {
        set node [::usfx::ramp::worst_offset_ps {*}$keys]
    } else {
        set node [expr {0.5 * (-$tr1 + [::usfx::ramp::best_offset_ps {*}$keys])}]
    }
    # Node offset -> input offset: the aggressor's input leads its receiver pin by agg_t50.
    set c [expr {$node + [dict get $victim far_t50_ps] - [dict get $aggressor agg_t50_ps]}]
    set h [expr {$tr2 / 4.0}]
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [expr {round(10.0 * ($c + ($i - ($count - 1) / 2.0) * $h)) / 10.0}]
    }
    return $out
}

# usfx::study::search --
#   Purpose: the offset search of every slew pair: a grid from the ramp theory, then
#            refine_rounds rounds of refine_points offsets each around the extreme (a
#            count, never a time). Each round is simulate + reduce.
#   Result: S with R (dict coupled point -> reduced measurement), runs (pair -> sorted
#           runs), unbracketed (names of pairs whose extreme is at an end of the offsets
#           run).
proc ::usfx::study::search {S ctxs dir workers} {
    set job [dict get $S job]
    set todo {}
    dict for {pr half} [dict get $S pairs] {
        dict with pr {}
        set n [expr {$half ? [dict get $job heldout_offsets] : [dict get $job offsets]}]
        set kc [expr {$direction eq "opposite" ? 1 : 0}]
        set offs [::usfx::study::offsets [dict get $ctxs $driver] \
            [dict get $S quiet $driver $length_um $victim_slew_ps $edge $kc] \
            [dict get $S aggr $driver $length_um $aggressor_slew_ps $edge $direction] $direction $n]
        foreach off $offs {
            lappend todo [pt $driver coupled $length_um $victim_slew_ps $aggressor_slew_ps $off $edge $direction 1]
        }
    }
    set R [dict create]
    for {set round 0} {1} {incr round} {
        set R [dict merge $R [::usfx::study::reduce $job [::usfx::study::simulate $ctxs $todo $dir $workers coupled$round]]]
        set runs [::usfx::study::by_pair $R]
        if {$round >= [dict get $job refine_rounds]} break
        set todo {}
        dict for {pr -} [dict get $S pairs] {
            dict with pr {}
            set view [view_of $job $direction]
            foreach off [::usfx::study::refine $job $view [dict get $runs $pr] \
                    [dict get $job refine_points] [pair_name $pr]] {
                lappend todo [pt $driver coupled $length_um $victim_slew_ps $aggressor_slew_ps $off $edge $direction 1]
            }
        }
    }
    set unbracketed {}
    dict for {pr -} [dict get $S pairs] {
        set view [view_of $job [dict get $pr direction]]
        if {![::usfx::study::bracketed $job $view [dict get $runs $pr] [pair_name $pr]]} {
            lappend unbracketed [pair_name $pr]
        }
    }
    return [dict merge $S [dict create R $R runs $runs unbracketed $unbracketed]]
}

# ---------------------------------------------------------------- fit

# usfx::study::kval -- the grid factor equal to k (the grid holds 0, 1, 2, 3). Pure.
proc ::usfx::study::kval {ks k} {
    set i [lsearch -exact -real $ks $k]
    if {$i < 0} { ::usfx::fail FIT "the fold grid has no factor $k" }
    return [lindex $ks $i]
}

# usfx::study::exact_factor --
#   Purpose: the paper's exact linear-ramp factor of one coupled point, from the quiet
#            victim (factor 1) and the lone aggressor at the victim's receiver end: their
#            20-80% slews and the offset of their 50% crossings there. Pure.
#            The aggressor's waveform is the one at the node beside the victim's receiver
#            pin (measure_point's agg_*): where the victim's delay is measured, and where
#            its last crossing meets the aggressor's edge. Driven from the far end, that
#            node is the aggressor's driver pin: its edge there is its fastest and earliest,
#            and it reaches the rest of the victim later. Each aggressor of a two-aggressor
#            net gets the same factor (the same driver, slew, offset and geometry), folded
#            on each one's Cc.
#   Arguments: th (thresholds), p (coupled point), victim (quiet victim measurement),
#              aggressor (lone aggressor measurement).
#   Result: the factor, rounded to 1e-4.
proc ::usfx::study::exact_factor {th p victim aggressor} {
    set node_off [expr {[dict get $p offset_ps] + [dict get $aggressor agg_t50_ps] - [dict get $victim far_t50_ps]}]
    set sf [::usfx::ramp::factor -victim_slew_ps [dict get $victim far_slew_ps] \
        -aggressor_slew_ps [dict get $aggressor agg_slew_ps] -offset_ps $node_off \
        -direction [dict get $p direction] -slew_lower_pct [dict get $th slew_lower_pct_rise] \
        -slew_upper_pct [dict get $th slew_upper_pct_rise] -slew_derate [dict get $th slew_derate]]
    return [expr {round($sf * 1e4) / 1e4}]
}

# usfx::study::fit --
#   Purpose: the fit stage: the exact factor of every coupled point, and one factor per
#            net, view and edge: the least-squares factor of the folded curves against
#            the training pairs' extremes (usfx::fit::factor), rounded to 1e-3, with the
#            factor the coupled runs want when the fit sits at an end of the grid
#            (usfx::fit::wanted). One factor per net and view goes into each SPEF
#            (capacitance knows no edge): the larger setup factor for max, the smaller
#            hold factor for min. Pure.
#   Result: S with exact (point -> factor), fits (driver len view edge -> fit dict with
#           status fit|below_floor|above_grid and wanted), spef_factors (driver len ->
#           max|min -> factor).
proc ::usfx::study::fit {S th} {
    set job [dict get $S job]
    set exact [dict create]
    dict for {p r} [dict get $S R] {
        dict with p {}
        dict set exact $p [::usfx::study::exact_factor $th $p \
            [dict get $S quiet $driver $length_um $victim_slew_ps $edge 1] \
            [dict get $S aggr $driver $length_um $aggressor_slew_ps $edge $direction]]
    }
    set fits [dict create]
    set spef [dict create]
    foreach net [dict get $S nets] {
        lassign $net drv len
        foreach view {setup hold} {
            set d [rule $job $view direction]
            if {$d ni [dict get $job directions]} continue
            foreach edge [dict get $job edges] {
                set cases {}
                foreach vs [dict get $job victim_slews_ps] {
                    foreach as [dict get $job aggressor_slews_ps] {
                        set pr [pair $drv $len $edge $d $vs $as]
                        set c [dict get $S curves $drv $len $vs $edge]
                        dict set c target_ps [extreme $job $view [dict get $S runs $pr] [pair_name $pr]]
                        lappend cases $c
                    }
                }
                set f [::usfx::fit::factor -cases $cases -resolution [dict get $job fit_resolution]]
                dict set f factor [expr {round([dict get $f factor] * 1e3) / 1e3}]
                set ks [dict get $S ks]
                set status fit
                set wanted [dict get $f factor]
                if {[dict get $f at_bound]} {
                    set status [expr {abs([dict get $f factor] - [lindex $ks 0]) < abs([dict get $f factor] - [lindex $ks end]) ? "below_floor" : "above_grid"}]
                    set wanted [expr {round([::usfx::fit::wanted -cases $cases \
                        -resolution [dict get $job fit_resolution]] * 1e3) / 1e3}]
                }
                dict set f status $status
                dict set f wanted $wanted
                dict set fits $drv $len $view $edge $f
            }
            set fs [lmap e [dict get $job edges] {dict get $fits $drv $len $view $e factor}]
            dict set spef $drv $len [rule $job $view triple] \
                [view_extreme $job $view $fs "$drv $len um $view factors"]
        }
    }
    return [dict merge $S [dict create exact $exact fits $fits spef_factors $spef]]
}

# ---------------------------------------------------------------- check

# usfx::study::fold_points --
#   Purpose: the folded runs the check stage needs: every coupled point's exact factor
#            (where a folded wire can carry it) and every net's fitted factors at every
#            victim slew. Pure.
proc ::usfx::study::fold_points {S} {
    set job [dict get $S job]
    set a0 [::usfx::study::quiet_aslew $job]
    set pts {}
    dict for {p sfe} [dict get $S exact] {
        dict with p {}
        # Factors at or below the floor cannot be folded (a node capacitance would be <= 0).
        if {$sfe > [dict get $S k_floor]} { lappend pts [pt $driver folded $length_um $victim_slew_ps $a0 0 $edge quiet $sfe] }
    }
    dict for {drv byl} [dict get $S fits] {
        dict for {len byv} $byl {
            dict for {view bye} $byv {
                dict for {edge f} $bye {
                    foreach vs [concat [dict get $job victim_slews_ps] [dict get $job heldout_victim_slews_ps]] {
                        lappend pts [pt $drv folded $len $vs $a0 0 $edge quiet [dict get $f factor]]
                    }
                }
            }
        }
    }
    return [lsort -unique $pts]
}

# usfx::study::order -- sort order of coupled points in the report: driver (the job's
#   order), length, edge, direction, slews, offset. Pure.
proc ::usfx::study::order {drivers a b} {
    set c [expr {[lsearch -exact $drivers [dict get $a driver]] - [lsearch -exact $drivers [dict get $b driver]]}]
    if {$c} { return $c }
    foreach k {length_um edge direction victim_slew_ps aggressor_slew_ps offset_ps} {
        set x [dict get $a $k]
        set y [dict get $b $k]
        set c [expr {[string is double -strict $x] ? ($x < $y ? -1 : ($x > $y ? 1 : 0)) : [string compare $x $y]}]
        if {$c} { return $c }
    }
    return 0
}

# usfx::study::check --
#   Purpose: the check stage from the folded runs at the exact and fitted factors (F):
#            the points table, the held-out checks, the switch-factor table, and, from
#            the model runs (Mo, model_points at the job's model_tstep_ps), the delays and
#            slews the models carry. Pure.
#   Result: S with rows, heldout, table, hold_model, sdf, paths, spef_folds,
#           max_slew_ps.
proc ::usfx::study::check {S F Mo} {
    set job [dict get $S job]
    set a0 [::usfx::study::quiet_aslew $job]
    set ks [dict get $S ks]
    set rows {}
    foreach p [lsort -command [list ::usfx::study::order [dict get $job drivers]] [dict keys [dict get $S R]]] {
        dict with p {}
        set r [dict get $S R $p]
        set view [dict get $r view]
        set sfe [dict get $S exact $p]
        set ep [pt $driver folded $length_um $victim_slew_ps $a0 0 $edge quiet $sfe]
        set sff [dict get $S fits $driver $length_um $view $edge factor]
        set row [dict create driver $driver length_um $length_um victim_slew_ps $victim_slew_ps \
            aggressor_slew_ps $aggressor_slew_ps offset_ps $offset_ps direction $direction edge $edge \
            delay_coupled_ps [dict get $r delay_coupled_ps]]
        foreach k {0 1 2 3} {
            dict set row delay_sf${k}_ps [lindex [dict get $S curves $driver $length_um $victim_slew_ps $edge ds] [lsearch -exact -real $ks $k]]
        }
        dict set row sf_exact $sfe
        dict set row delay_exact_ps [expr {[dict exists $F $ep] ? [dict get $F $ep delay_first_ps] : ""}]
        dict set row sf_fit $sff
        dict set row delay_fit_ps [dict get $F [pt $driver folded $length_um $victim_slew_ps $a0 0 $edge quiet $sff] delay_first_ps]
        dict set row heldout [dict get $S pairs [pair_of $p]]
        dict set row noise [dict get $r noise]
        dict set row view $view
        lappend rows $row
    }
    dict set S rows $rows
    dict set S heldout [::usfx::study::heldout_checks $S $F]
    dict set S table [::usfx::study::table $S $rows]
    set S [dict merge $S [::usfx::study::model_delays $S $F $Mo]]
    dict set S hold_model [::usfx::study::hold_model $S]
    return $S
}

# usfx::study::best_run --
#   Purpose: the best coupled run of the hold view at one victim slew of a net and edge:
#            over the training aggressor slews and every offset run, the smallest first
#            crossing of the same-direction runs, noise left out (usfx::study::best),
#            with the model_candidates best non-noise runs of each of those pairs (the
#            runs the model step judges again: the best sits at the edge of noise, see
#            model_best). Pure.
#   Result: dict point (the coupled point) delay_ps (its delay at the study's step)
#           candidates (those runs, per pair in order of delay).
proc ::usfx::study::best_run {S drv len edge vs} {
    set job [dict get $S job]
    set d [rule $job hold direction]
    set out ""
    set cands {}
    foreach as [dict get $job aggressor_slews_ps] {
        set pr [pair $drv $len $edge $d $vs $as]
        set runs [dict get $S runs $pr]
        lassign [lindex $runs [best $job hold $runs [pair_name $pr]]] off val
        if {$out eq "" || [beyond $job hold $val [dict get $out delay_ps]]} {
            set out [dict create point [pt $drv coupled $len $vs $as $off $edge $d 1] delay_ps $val]
        }
        variable model_candidates
        set ok [lmap r $runs {expr {[lindex $r 2] ? [continue] : $r}}]
        foreach r [lrange [lsort -command [list ::usfx::study::first $job hold] $ok] \
                       0 [expr {$model_candidates - 1}]] {
            lappend cands [pt $drv coupled $len $vs $as [lindex $r 0] $edge $d 1]
        }
    }
    dict set out candidates $cands
    return $out
}

# usfx::study::first --
#   Purpose: lsort -command order of runs ({offset delay noise}) by a view's extreme: the
#            run whose delay is beyond the other's first (usfx::study::beyond). Pure.
proc ::usfx::study::first {job view a b} {
    if {[beyond $job $view [lindex $a 1] [lindex $b 1]]} { return -1 }
    if {[beyond $job $view [lindex $b 1] [lindex $a 1]]} { return 1 }
    return 0
}

# usfx::study::model_points --
#   Purpose: the runs the models carry, at the job's model_tstep_ps (model_delays reads
#            them): the setup view's fold at each net and edge's fitted factor at the
#            slowest training victim slew (the SDF's max) and the fold the max SPEF
#            carries there; at the fastest, the best non-noise runs of the hold view's
#            pairs (the SDF's min: a coupled run, never a fold; see model_best) and the fold
#            the min SPEF carries. Pure.
proc ::usfx::study::model_points {S} {
    set job [dict get $S job]
    set a0 [::usfx::study::quiet_aslew $job]
    set vt [dict get $job victim_slews_ps]
    set vmax [tcl::mathfunc::max {*}$vt]
    set vmin [tcl::mathfunc::min {*}$vt]
    set pts {}
    foreach net [dict get $S nets] {
        lassign $net drv len
        foreach edge [dict get $job edges] {
            if {[rule $job setup direction] in [dict get $job directions]} {
                lappend pts [pt $drv folded $len $vmax $a0 0 $edge quiet [dict get $S fits $drv $len setup $edge factor]]
                lappend pts [pt $drv folded $len $vmax $a0 0 $edge quiet [dict get $S spef_factors $drv $len max]]
            }
            if {[rule $job hold direction] in [dict get $job directions]} {
                lappend pts {*}[dict get [best_run $S $drv $len $edge $vmin] candidates]
                lappend pts [pt $drv folded $len $vmin $a0 0 $edge quiet [dict get $S spef_factors $drv $len min]]
            }
        }
    }
    return [lsort -unique $pts]
}

# usfx::study::fine --
#   Purpose: the net deck contexts with the job's model_tstep_ps as their step (the runs
#            the SDF carries). Pure.
proc ::usfx::study::fine {ctxs} {
    dict map {drv ctx} $ctxs {
        dict set ctx job tstep_ps [dict get $ctx job model_tstep_ps]
    }
}

# usfx::study::heldout_checks --
#   Purpose: the fitted factors at slews and offsets the fit never saw: for every net,
#            edge, view and held-out slew pair, the folded delay at the fitted factor
#            against the pair's coupled extreme. Pure.
#   Result: list of dicts driver length_um edge victim_slew_ps aggressor_slew_ps view
#           factor coupled_ps model_ps.
proc ::usfx::study::heldout_checks {S F} {
    set job [dict get $S job]
    set a0 [::usfx::study::quiet_aslew $job]
    set out {}
    foreach net [dict get $S nets] {
        lassign $net drv len
        foreach edge [dict get $job edges] {
            foreach vs [dict get $job heldout_victim_slews_ps] {
                foreach as [dict get $job heldout_aggressor_slews_ps] {
                    foreach view {setup hold} {
                        set d [rule $job $view direction]
                        if {$d ni [dict get $job directions]} continue
                        set pr [pair $drv $len $edge $d $vs $as]
                        set sff [dict get $S fits $drv $len $view $edge factor]
                        lappend out [dict create driver $drv length_um $len edge $edge \
                            victim_slew_ps $vs aggressor_slew_ps $as view $view factor $sff \
                            coupled_ps [extreme $job $view [dict get $S runs $pr] [pair_name $pr]] \
                            model_ps [dict get $F [pt $drv folded $len $vs $a0 0 $edge quiet $sff] delay_first_ps]]
                    }
                }
            }
        }
    }
    return $out
}

# usfx::study::table --
#   Purpose: the switch-factor table, one row per driver x length x edge x view, from the
#            points table and the fits. Pure. Each row: the fitted factor (or the word
#            below_floor / above_grid, with the floor and the factor the coupled runs
#            want), the fit's rms and worst % error, and at the training pairs' extremes
#            the worst (largest by size, signed) % error of the folds at 2 and 3 and of
#            the exact factor (below_floor when no extreme's exact factor can be folded);
#            the worst point (the training extreme where the row's fold, fitted or floor,
#            is furthest off: its slews, offset, coupled and folded delay); and the
#            number of coupled points classed as noise, of all coupled points.
#   Result: list of row dicts (keys as switch_factors.csv).
proc ::usfx::study::table {S rows} {
    set job [dict get $S job]
    set floor [lindex [dict get $S ks] 0]
    set out {}
    foreach net [dict get $S nets] {
        lassign $net drv len
        foreach edge [dict get $job edges] {
            foreach view {setup hold} {
                set d [rule $job $view direction]
                if {$d ni [dict get $job directions]} continue
                set f [dict get $S fits $drv $len $view $edge]
                # The training extremes: one row of points.csv per training pair.
                set train {}
                set noise 0
                set count 0
                foreach r $rows {
                    if {[dict get $r driver] ne $drv || [dict get $r length_um] != $len
                        || [dict get $r edge] ne $edge || [dict get $r direction] ne $d} continue
                    incr count
                    if {[dict get $r noise]} { incr noise; continue }
                    if {[dict get $r heldout]} continue
                    lappend train [dict replace $r view $view]
                }
                set e2 ""; set e3 ""; set ee ""; set worst ""
                foreach r [extreme_rows $job $train] {
                    set c [dict get $r delay_coupled_ps]
                    set e2 [::usfx::fit::worse $e2 [::usfx::error_pct [dict get $r delay_sf2_ps] $c "table: SF=2"]]
                    set e3 [::usfx::fit::worse $e3 [::usfx::error_pct [dict get $r delay_sf3_ps] $c "table: SF=3"]]
                    if {[dict get $r delay_exact_ps] ne ""} {
                        set ee [::usfx::fit::worse $ee [::usfx::error_pct [dict get $r delay_exact_ps] $c "table: SF exact"]]
                    }
                    set ef [::usfx::error_pct [dict get $r delay_fit_ps] $c "table: SF fitted"]
                    if {[::usfx::fit::worse_than $ef [lindex $worst 0]]} { set worst [list $ef $r] }
                }
                lassign $worst ef r
                lappend out [dict create driver $drv length_um $len edge $edge view $view \
                    factor [expr {[dict get $f status] eq "fit" ? [dict get $f factor] : [dict get $f status]}] \
                    floor $floor wanted_factor [dict get $f wanted] \
                    fit_rms_pct [dict get $f rms_pct] fit_worst_pct [dict get $f worst_pct] \
                    err_sf2_pct $e2 err_sf3_pct $e3 \
                    err_exact_pct [expr {$ee eq "" ? "below_floor" : $ee}] \
                    worst_victim_slew_ps [dict get $r victim_slew_ps] \
                    worst_aggressor_slew_ps [dict get $r aggressor_slew_ps] \
                    worst_offset_ps [dict get $r offset_ps] \
                    delay_coupled_ps [dict get $r delay_coupled_ps] delay_folded_ps [dict get $r delay_fit_ps] \
                    err_folded_pct $ef fold_factor [dict get $f factor] \
                    noise_points $noise coupled_points $count]
            }
        }
    }
    return $out
}

# usfx::study::model_delays --
#   Purpose: what the models carry, from the model runs Mo (model_points, at the job's
#            model_tstep_ps): the SDF's driver and wire delays per net and edge, max from
#            the setup view's fold at the fitted factor at the slowest training victim
#            slew, min from the hold view's best coupled run at the fastest (the pairs'
#            best non-noise runs re-run at the model step and judged again: model_best); the
#            models' paths
#            against the coupled extremes at the same victim slew (over every training
#            aggressor slew and offset run); the folds the SPEFs carry (one factor per
#            net and view) against the same coupled extremes (the min SPEF's is a floor,
#            not a bound: its measured optimism); and the slowest receiver-pin transition
#            of each net in the setup view (from F). Pure.
#   Result: dict sdf (driver len edge max|min -> drv_ps wire_ps total_ps victim_slew_ps
#           source fold|coupled, and factor for a fold, aggressor_slew_ps offset_ps for a
#           coupled run), paths (list of driver length_um edge triple sdf_ps
#           coupled_ps), spef_folds (list of driver length_um edge triple factor
#           victim_slew_ps fold_ps coupled_ps), max_slew_ps (driver len -> ps).
proc ::usfx::study::model_delays {S F Mo} {
    set job [dict get $S job]
    set a0 [::usfx::study::quiet_aslew $job]
    set vt [dict get $job victim_slews_ps]
    set vmax [tcl::mathfunc::max {*}$vt]
    set vmin [tcl::mathfunc::min {*}$vt]
    set sdf [dict create]
    set paths {}
    set folds {}
    set slews [dict create]
    foreach net [dict get $S nets] {
        lassign $net drv len
        foreach edge [dict get $job edges] {
            if {[rule $job setup direction] in [dict get $job directions]} {
                set sff [dict get $S fits $drv $len setup $edge factor]
                set m [dict get $Mo [pt $drv folded $len $vmax $a0 0 $edge quiet $sff]]
                dict set sdf $drv $len $edge max [dict merge [::usfx::study::split_delay $m] \
                    [dict create victim_slew_ps $vmax source fold factor $sff]]
                set c [::usfx::study::slew_extreme $S $drv $len $edge setup $vmax]
                lappend paths [dict create driver $drv length_um $len edge $edge triple max \
                    sdf_ps [dict get $m delay_first_ps] coupled_ps $c]
                set k [dict get $S spef_factors $drv $len max]
                lappend folds [dict create driver $drv length_um $len edge $edge triple max factor $k \
                    victim_slew_ps $vmax \
                    fold_ps [dict get $Mo [pt $drv folded $len $vmax $a0 0 $edge quiet $k] delay_first_ps] \
                    coupled_ps $c]
            }
            if {[rule $job hold direction] in [dict get $job directions]} {
                set b [best_run $S $drv $len $edge $vmin]
                lassign [::usfx::study::model_best $job $Mo [dict get $b candidates]] p m
                dict set sdf $drv $len $edge min [dict merge [::usfx::study::split_delay $m] \
                    [dict create victim_slew_ps $vmin source coupled \
                        aggressor_slew_ps [dict get $p aggressor_slew_ps] offset_ps [dict get $p offset_ps]]]
                lappend paths [dict create driver $drv length_um $len edge $edge triple min \
                    sdf_ps [dict get $m delay_first_ps] coupled_ps [dict get $b delay_ps]]
                set k [dict get $S spef_factors $drv $len min]
                lappend folds [dict create driver $drv length_um $len edge $edge triple min factor $k \
                    victim_slew_ps $vmin \
                    fold_ps [dict get $Mo [pt $drv folded $len $vmin $a0 0 $edge quiet $k] delay_first_ps] \
                    coupled_ps [dict get $b delay_ps]]
            }
        }
        set worst 0.0
        if {"opposite" in [dict get $job directions]} {
            foreach vs [concat $vt [dict get $job heldout_victim_slews_ps]] {
                foreach edge [dict get $job edges] {
                    set m [dict get $F [pt $drv folded $len $vs $a0 0 $edge quiet [dict get $S fits $drv $len setup $edge factor]]]
                    set worst [expr {max($worst, [dict get $m far_slew_ps])}]
                }
            }
        }
        dict set slews $drv $len $worst
    }
    return [dict create sdf $sdf paths $paths spef_folds $folds max_slew_ps $slews]
}

# usfx::study::model_best --
#   Purpose: the SDF's min run: of the best non-noise runs of the hold view's pairs at
#            the victim slew (best_run's candidates), re-run at the model step, the smallest
#            first crossing that is still not noise there. The best run sits at the edge
#            of noise (the aggressor drags the receiver pin across 50% just after the
#            driver's pin), and a finer step may move it across that edge with no change
#            of delay (measured: clkbufkapwr_4 at 1055 um, falling, victim slew 50 ps: the
#            receiver pin 0.02 ps after the driver's pin at 10 ps, 0.05 ps before it at 5,
#            2 and 1 ps, at 127.6 ps each time). Pure.
#   Arguments: job, Mo (model runs), candidates (points).
#   Result: {point measurement}; {USFX MEAS} naming the points when every one is noise at
#           the model step.
proc ::usfx::study::model_best {job Mo candidates} {
    set best ""
    foreach p $candidates {
        set m [dict merge [dict get $Mo $p] [::usfx::study::classify $job $p [dict get $Mo $p]]]
        if {[dict get $m noise]} continue
        if {$best eq "" || [beyond $job hold [dict get $m delay_first_ps] [dict get [lindex $best 1] delay_first_ps]]} {
            set best [list $p $m]
        }
    }
    if {$best eq ""} {
        ::usfx::fail MEAS "the best non-noise runs of the hold view's pairs are all noise at the model step ([dict get $job model_tstep_ps] ps): [join [lmap p $candidates {::usfx::study::name $p}] {; }]"
    }
    return $best
}

# usfx::study::split_delay --
#   Purpose: a run's delay as the SDF splits it: the driver's (victim input 50% to the
#            driver's output pin, first crossing) and the wire's (on to the receiver pin,
#            first crossing). Pure.
#   Result: dict drv_ps wire_ps total_ps.
proc ::usfx::study::split_delay {m} {
    set dd [dict get $m drv_first_ps]
    return [dict create drv_ps $dd wire_ps [expr {[dict get $m delay_first_ps] - $dd}] \
        total_ps [dict get $m delay_first_ps]]
}

# usfx::study::slew_extreme --
#   Purpose: a view's coupled extreme at one victim slew of a net and edge: over the
#            training aggressor slews, the extreme of each pair's extreme (largest for
#            setup, smallest for hold; noise left out). Pure.
proc ::usfx::study::slew_extreme {S drv len edge view vs} {
    set job [dict get $S job]
    set d [rule $job $view direction]
    set es [lmap as [dict get $job aggressor_slews_ps] {
        set pr [pair $drv $len $edge $d $vs $as]
        extreme $job $view [dict get $S runs $pr] [pair_name $pr]
    }]
    return [view_extreme $job $view $es "$drv $len um $edge $view at victim slew $vs ps"]
}

# usfx::study::sdf_offset --
#   Purpose: the offset of the coupled run the SDF's min carries for a net and edge, if
#            it belongs to the given slew pair, else "" (S holds sdf, model_delays). Pure.
proc ::usfx::study::sdf_offset {S drv len edge vs as} {
    if {![dict exists $S sdf $drv $len $edge min]} { return "" }
    set m [dict get $S sdf $drv $len $edge min]
    if {[dict get $m victim_slew_ps] != $vs || [dict get $m aggressor_slew_ps] != $as} { return "" }
    return [dict get $m offset_ps]
}

# usfx::study::inside -- is x within the range of a list of two or more values? Pure.
proc ::usfx::study::inside {x xs} {
    return [expr {[llength $xs] > 1 && $x >= [tcl::mathfunc::min {*}$xs] && $x <= [tcl::mathfunc::max {*}$xs]}]
}

# usfx::study::hold_model --
#   Purpose: the hold view's delay model, the one the SDF's min carries, and its
#            held-out check. Per net and edge, at every training slew pair, the best
#            coupled delay (smallest first crossing, same direction, noise left out)
#            and its speed-up against the uncoupled delay at the same victim slew (the
#            victim's fold at factor 0): speedup = best - uncoupled. At other slews the
#            model is the uncoupled delay there plus the speed-up interpolated bilinearly
#            in victim and aggressor slew (usfx::fit::bilinear). The held-out check is made
#            where the training slews bracket the held-out ones (a table is not judged
#            outside the slews it was made at: a job with one training victim or
#            aggressor slew, like the CI sample, has no held-out check of this model).
#            Pure.
#   Result: dict table (list of driver length_um edge victim_slew_ps aggressor_slew_ps
#           offset_ps delay_best_ps delay_sf0_ps speedup_ps sdf_offset_ps, one per
#           training pair; sdf_offset_ps is the offset of the run the SDF's min carries
#           where this pair feeds it (see model_best), else empty),
#           checks (list of driver length_um edge victim_slew_ps aggressor_slew_ps
#           coupled_ps model_ps, one per held-out pair).
proc ::usfx::study::hold_model {S} {
    set job [dict get $S job]
    set table {}
    set checks {}
    if {[rule $job hold direction] ni [dict get $job directions]} {
        return [dict create table {} checks {}]
    }
    set d [rule $job hold direction]
    set vt [lsort -real [dict get $job victim_slews_ps]]
    set at [lsort -real [dict get $job aggressor_slews_ps]]
    foreach net [dict get $S nets] {
        lassign $net drv len
        foreach edge [dict get $job edges] {
            set z [dict create]
            foreach vs $vt {
                set d0 [dict get $S quiet $drv $len $vs $edge 0 delay_first_ps]
                foreach as $at {
                    set pr [pair $drv $len $edge $d $vs $as]
                    set runs [dict get $S runs $pr]
                    lassign [lindex $runs [best $job hold $runs [pair_name $pr]]] off val
                    dict set z [list $vs $as] [expr {$val - $d0}]
                    lappend table [dict create driver $drv length_um $len edge $edge \
                        victim_slew_ps $vs aggressor_slew_ps $as offset_ps $off \
                        delay_best_ps $val delay_sf0_ps $d0 speedup_ps [expr {$val - $d0}] \
                        sdf_offset_ps [::usfx::study::sdf_offset $S $drv $len $edge $vs $as]]
                }
            }
            foreach vs [dict get $job heldout_victim_slews_ps] {
                if {![::usfx::study::inside $vs $vt]} continue
                set d0 [dict get $S quiet $drv $len $vs $edge 0 delay_first_ps]
                foreach as [dict get $job heldout_aggressor_slews_ps] {
                    if {![::usfx::study::inside $as $at]} continue
                    set pr [pair $drv $len $edge $d $vs $as]
                    set sp [::usfx::fit::bilinear $vt $at $z $vs $as "hold model of [pair_name $pr]"]
                    lappend checks [dict create driver $drv length_um $len edge $edge \
                        victim_slew_ps $vs aggressor_slew_ps $as \
                        coupled_ps [extreme $job hold [dict get $S runs $pr] [pair_name $pr]] \
                        model_ps [expr {$d0 + $sp}]]
                }
            }
        }
    }
    return [dict create table $table checks $checks]
}

# ---------------------------------------------------------------- the stages together

# usfx::study::run --
#   Purpose: the whole study of the matrix: plan -> simulate and reduce (folded runs,
#            offset search) -> fit -> check.
#   Arguments: job (usfx::config::job), nets (list of {driver length_um}), ctxs (dict
#              driver -> usfx::study::context), dir (run folder), workers.
#   Result: S: job nets ks curves quiet aggr pairs R runs unbracketed exact fits
#           spef_factors rows heldout table hold_model sdf paths spef_folds max_slew_ps (see
#           the stages), points (dict coupled folded: the number of coupled runs, the
#           offset search's and those the model step runs again, and of folded runs, the
#           factor grids and lone aggressors, the fitted and exact folds and the model
#           step's folds).
proc ::usfx::study::run {job nets ctxs dir workers} {
    set ctx0 [lindex [dict values $ctxs] 0]
    set S [::usfx::study::plan $job $nets [dict get $ctx0 k_floor]]
    set S [::usfx::study::reduce_folded $S \
        [::usfx::study::simulate $ctxs [dict get $S folded] $dir $workers folded]]
    set S [::usfx::study::search $S $ctxs $dir $workers]
    set S [::usfx::study::fit $S [dict get $ctx0 thresholds]]
    set F [::usfx::study::simulate $ctxs [::usfx::study::fold_points $S] $dir $workers fitted]
    set Mo [::usfx::study::simulate [::usfx::study::fine $ctxs] [::usfx::study::model_points $S] $dir $workers models]
    set S [::usfx::study::check $S $F $Mo]
    set mc [llength [lmap p [dict keys $Mo] {expr {[dict get $p mode] eq "coupled" ? 1 : [continue]}}]]
    dict set S points [dict create coupled [expr {[dict size [dict get $S R]] + $mc}] \
        folded [expr {[llength [dict get $S folded]] + [dict size $F] + [dict size $Mo] - $mc}]]
    # The raw coupled measurements are in rows; the folded lists are not kept.
    return [dict remove $S folded R]
}

package provide usfx::study 0.1
