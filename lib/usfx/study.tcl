# study.tcl -- the switch-factor study of one macro pin net: coupled runs, folded runs at
# fixed, exact and fitted factors, the per-net fit and the held-out check.
#
# A point is a dict: len_um vslew_ps aslew_ps offset_ps (ps, aggressor input 50% minus
# victim input 50%), edge (the victim's edge at the wire: rise|fall), direction
# (opposite|same|quiet: the aggressor's edge relative to the victim's), mode
# (coupled|folded), sf (the factor folded to ground on the victim; coupled runs carry 1).
# Slews are 20-80% input transitions (ps) at the driver inputs, as in Liberty.

package require usfx::util
package require usfx::deck
package require usfx::ngspice
package require usfx::measure
package require usfx::wire
package require usfx::ramp
package require usfx::fit

namespace eval ::usfx::study {
    # Every parameter the net deck's control loop sets.
    variable params {len_um vslew_ps aslew_ps offset_ps vin_from vin_to ain_from ain_to couple sf}
    variable sweep_keys {len_um vslew_ps aslew_ps offset_ps}
    # Pins of the cells the net deck instantiates: signal roles and tied inputs
    # (1 = VDD, 0 = ground). Power pins VPWR VPB KAPWR go to VDD, VGND VNB to ground.
    variable roles {
        lpflow_isobufsrc_1     {input A output X ties {SLEEP 0} sense positive_unate}
        lpflow_isobufsrc_8     {input A output X ties {SLEEP 0} sense positive_unate}
        lpflow_inputisolatch_1 {input D output Q ties {SLEEP_B 1} sense positive_unate}
    }
}

# usfx::study::instance --
#   Purpose: one SPICE instance line. Pure.
#   Arguments: name, cell (short name), subckt, ports (in the subckt's order),
#              in_node, out_node.
proc ::usfx::study::instance {name cell subckt ports in_node out_node} {
    variable roles
    if {![dict exists $roles $cell]} {
        ::usfx::fail ARGS "cell $cell: Usfx has no pin roles for it in a net deck"
    }
    set r [dict get $roles $cell]
    set nodes {}
    foreach p $ports {
        if {$p eq [dict get $r input]} {
            lappend nodes $in_node
        } elseif {$p eq [dict get $r output]} {
            lappend nodes $out_node
        } elseif {[dict exists $r ties $p]} {
            lappend nodes [expr {[dict get $r ties $p] ? "vdd" : "0"}]
        } elseif {$p in {VPWR VPB KAPWR}} {
            lappend nodes vdd
        } elseif {$p in {VGND VNB}} {
            lappend nodes 0
        } else {
            ::usfx::fail ARGS "cell $cell: pin $p has no connection in the net deck"
        }
    }
    return "$name [join $nodes { }] $subckt"
}

# usfx::study::context --
#   Purpose: everything the net deck needs, computed once.
#   Arguments: -kit K -job JOB (dict, see usfx::config::job) -corner C (dict from
#              usfx::config::corner) -thresholds T -perunit PU (usfx::wire::perunit)
#              -cells DICT (short cell name -> dict netlist subckt ports).
#   Result: dict with template, values (placeholders), vdd_v, thresholds, perunit,
#           segments, probes, k_floor (the lowest factor the folded wire can carry with
#           every node capacitance still positive, 5% of Cg left).
proc ::usfx::study::context {args} {
    set o [::usfx::keys study::context $args {kit required job required corner required
        thresholds required perunit required cells required}]
    dict with o {}
    set n [dict get $job segments]
    set need [list [dict get $job victim_driver] [dict get $job aggressor_driver] [dict get $job receiver]]
    foreach c $need {
        if {![dict exists $cells $c]} { ::usfx::fail ARGS "study: no netlist for cell $c" }
    }
    set includes {}
    foreach c [lsort -unique $need] {
        lappend includes ".include \"[dict get $cells $c netlist]\""
    }
    set inst {}
    foreach {name cell in out} [list \
        Xvd [dict get $job victim_driver] vin v0 \
        Xad [dict get $job aggressor_driver] ain a0 \
        Xvr [dict get $job receiver] v$n vq \
        Xar [dict get $job receiver] a$n aq] {
        lappend inst [::usfx::study::instance $name $cell [dict get $cells $cell subckt] \
            [dict get $cells $cell ports] $in $out]
    }
    set lo [dict get $thresholds slew_lower_pct_rise]
    set hi [dict get $thresholds slew_upper_pct_rise]
    set values [dict create \
        TITLE "[dict get $job victim_driver] victim beside [dict get $job aggressor_driver], [dict get $job layer] over [dict get $job under]" \
        MODELS_FILE [dict get $kit models_file] \
        CORNER [dict get $corner models] \
        INCLUDES [join $includes \n] \
        TEMP_C [dict get $corner temp_c] \
        VDD_V [dict get $corner vdd_v] \
        SEGMENTS $n \
        R_OHM_PER_UM [dict get $perunit r_ohm_per_um] \
        CG_FF_PER_UM [dict get $perunit cg_ff_per_um] \
        CC_FF_PER_UM [dict get $perunit cc_ff_per_um] \
        SLEW_FULL_FACTOR [expr {100.0 / ($hi - $lo)}] \
        VIN_T50_PS [dict get $job vin_t50_ps] \
        INSTANCES [join $inst \n] \
        WIRE [join [::usfx::wire::pair_netlist -segments $n -victim_prefix v -aggressor_prefix a] \n]]
    set k_floor [expr {-0.95 * [dict get $perunit cg_ff_per_um] / [dict get $perunit cc_ff_per_um]}]
    return [dict create template [::usfx::deck::read net.sp.tpl] values $values \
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
    # The drivers of a net deck are non-inverting: the input edge is the wire's edge.
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] vf vt
    switch -- [dict get $p direction] {
        opposite { lassign [list $vt $vf] af at }
        same     { lassign [list $vf $vt] af at }
        quiet    { lassign {0 0} af at }
    }
    set sf [dict get $p sf]
    if {[dict get $p mode] eq "folded" && $sf <= -[dict get $ctx perunit cg_ff_per_um] / [dict get $ctx perunit cc_ff_per_um]} {
        ::usfx::fail FOLD "point [::usfx::study::name $p]: factor $sf leaves a wire node capacitance <= 0 (Cg + sf*Cc); it cannot be folded"
    }
    return [dict create len_um [dict get $p len_um] vslew_ps [dict get $p vslew_ps] \
        aslew_ps [dict get $p aslew_ps] offset_ps [dict get $p offset_ps] \
        vin_from $vf vin_to $vt ain_from $af ain_to $at \
        couple [expr {[dict get $p mode] eq "coupled" ? 1 : 0}] sf $sf]
}

# usfx::study::name -- a point as readable words, for messages. Pure.
proc ::usfx::study::name {p} {
    set w {}
    foreach k {mode len_um vslew_ps aslew_ps offset_ps edge direction sf} {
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
            set offs [lindex [lsearch -inline -index 0 $sweep offset_ps] 1]
            set maxoff [tcl::mathfunc::max 0 {*}$offs]
            set tstop [::usfx::study::tstop_ps $ctx $fixed $sweep $maxoff]
            lappend out [dict create fixed $fixed sweep $sweep \
                tstep_ps [dict get $job tstep_ps] tstop_ps $tstop]
        }
    }
    return $out
}

# usfx::study::tstop_ps --
#   Purpose: how long a block's transients run: the victim input's 50% time, the latest
#            offset, and a settling time that grows with the victim's folded load
#            (settle_base_ps + settle_ps_per_ff * load). Pure. Every point is checked
#            afterwards to have settled; this only sizes the run.
proc ::usfx::study::tstop_ps {ctx fixed sweep maxoff} {
    set job [dict get $ctx job]
    set pu [dict get $ctx perunit]
    set lens [lindex [lsearch -inline -index 0 $sweep len_um] 1]
    set len [tcl::mathfunc::max {*}$lens]
    set sf [expr {[dict get $fixed couple] ? 3.0 : max(1.0, [dict get $fixed sf])}]
    set load [expr {$len * ([dict get $pu cg_ff_per_um] + $sf * [dict get $pu cc_ff_per_um])}]
    set t [expr {[dict get $job vin_t50_ps] + $maxoff + [dict get $job settle_base_ps]
        + [dict get $job settle_ps_per_ff] * $load}]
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

# usfx::study::simulate --
#   Purpose: run a list of points (duplicates run once) and measure each.
#   Arguments: ctx, points, -dir, -workers, -tag (name of the run folder).
#   Result: dict point -> measured dict (see measure_point).
proc ::usfx::study::simulate {ctx points dir workers tag} {
    variable params
    set dps [dict create]
    foreach p $points {
        dict set dps $p [::usfx::study::deck_params $ctx $p]
    }
    set blocks [::usfx::study::blocks $ctx [dict values $dps]]
    set res [::usfx::ngspice::run -dir [file join $dir $tag] -name net.sp.tpl \
        -template [dict get $ctx template] -values [dict get $ctx values] \
        -blocks $blocks -params $params -probes [dict get $ctx probes] -meas {} \
        -workers $workers]
    set byparams [dict create]
    foreach r $res {
        dict set byparams [::usfx::study::canon [dict get $r params]] [dict get $r wave]
    }
    set out [dict create]
    foreach p $points {
        set key [::usfx::study::canon [dict get $dps $p]]
        if {![dict exists $byparams $key]} {
            ::usfx::fail SPICE "point [::usfx::study::name $p]: no result came back"
        }
        dict set out $p [::usfx::study::measure_point $ctx $p [dict get $byparams $key]]
    }
    return $out
}

# usfx::study::canon -- deck parameters in a fixed order with numbers normalised. Pure.
proc ::usfx::study::canon {d} {
    variable params
    return [lmap k $params {expr {double([dict get $d $k])}}]
}

# usfx::study::measure_point --
#   Purpose: the measurements of one point from its waveforms. Pure.
#   Result: dict delay_first_ps delay_last_ps (victim input 50% to receiver-pin 50%,
#           first and last crossing), crossings, noise, drv_first_ps drv_last_ps (to the
#           driver's output pin), far_t50_ps far_slew_ps (victim receiver pin, last
#           crossing, times from the victim input 50%), agg_t50_ps agg_slew_ps
#           (aggressor receiver pin, from the aggressor input 50%) when it switches.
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
        crossings [dict get $v crossings] noise 0 \
        drv_first_ps [expr {$d0f - $tin}] drv_last_ps [expr {$d0l - $tin}] \
        far_t50_ps [expr {[dict get $v last_ps] - $tin}] \
        far_slew_ps [::usfx::measure::slew $t $far $vdd $th $edge last "$what victim receiver pin"]]
    if {[dict get $p direction] ne "quiet"} {
        set aedge [expr {([dict get $p direction] eq "same") == ($edge eq "rise") ? "rise" : "fall"}]
        set La [::usfx::measure::levels $vdd $th $aedge]
        set ain [dict get $w ain]
        set afar [dict get $w [dict get $ctx afar]]
        set tai [::usfx::measure::cross_time $t $ain [dict get $La delay_v] $aedge first "$what aggressor input"]
        set taf [::usfx::measure::cross_time $t $afar [dict get $La delay_v] $aedge last "$what aggressor receiver pin"]
        dict set out agg_t50_ps [expr {$taf - $tai}]
        dict set out agg_slew_ps [::usfx::measure::slew $t $afar $vdd $th $aedge last "$what aggressor receiver pin"]
        # The aggressor's edge starts at the receiver pin when it leaves its rail by the
        # slew threshold. A victim that crosses 50% more than once is noise, a functional
        # failure rather than a delay:
        #  - opposite: when that start came after its first crossing (it had switched; the
        #    aggressor pushed it back); otherwise it is a slow non-monotonic edge and the
        #    max delay is its last crossing;
        #  - same: always (the aggressor dragged it across 50% ahead of its own driver,
        #    which pulled it back: the first crossing is a glitch, not an early arrival).
        # A same-direction victim is noise too when its receiver pin crosses 50% before its
        # driver's output pin does: the new value there came from the aggressor, not from
        # the victim's driver (an early enough aggressor makes that "delay" negative).
        set start_v [expr {$aedge eq "rise" ? [dict get $La lower_v] : [dict get $La upper_v]}]
        set tas [::usfx::measure::cross_time $t $afar $start_v $aedge first "$what aggressor receiver pin start"]
        dict set out agg_start_ps [expr {$tas - $tin}]
        if {[dict get $p direction] eq "same"} {
            if {[dict get $v crossings] > 1 || [dict get $v first_ps] < $d0f} { dict set out noise 1 }
        } elseif {[dict get $v crossings] > 1 && $tas > [dict get $v first_ps]} {
            dict set out noise 1
        }
    }
    return $out
}

package provide usfx::study 0.1

# usfx::study::pt --
#   Purpose: make a point dict with its keys in the one fixed order (points are dict keys).
proc ::usfx::study::pt {mode len vs as off edge dir sf} {
    return [dict create mode $mode len_um $len vslew_ps $vs aslew_ps $as \
        offset_ps $off edge $edge direction $dir sf $sf]
}

# usfx::study::fold_grid --
#   Purpose: the factors every folded curve is simulated at: the job's grid, with the
#            folded wire's floor added below it when the floor is lower. Pure.
proc ::usfx::study::fold_grid {ctx} {
    set ks [lsort -real [dict get $ctx job fold_factors]]
    foreach k {0 1 2 3} {
        if {[lsearch -exact -real $ks $k] < 0} { ::usfx::fail FIT "the fold factors lack $k" }
    }
    # Factors at or below the floor cannot be folded (a node capacitance would be <= 0).
    set floor [expr {round([dict get $ctx k_floor] * 1e4) / 1e4}]
    set ks [lmap k $ks {expr {$k > $floor ? $k : [continue]}}]
    return [linsert $ks 0 $floor]
}

# usfx::study::offsets --
#   Purpose: the offsets (ps, at the driver inputs) to run for one slew pair, placed from
#            the linear-ramp theory on the quiet (folded) waveforms at the receiver pins:
#            opposite: centred where the aggressor's edge ends as the victim crosses 50%
#            (the paper's worst case); same: centred on the middle of the span where the
#            whole aggressor edge lies inside the victim's 0-50% window (the best case).
#            Step = a quarter of the victim's 0-50% time. Pure.
#   Arguments: ctx, victim (measured folded victim: far_t50_ps far_slew_ps), aggressor
#              (agg_t50_ps agg_slew_ps), direction, count (held-out grids take one point
#              fewer, so their points fall between the training grid's).
#   Result: list of offsets (ps, rounded to 0.1 ps).
proc ::usfx::study::offsets {ctx victim aggressor direction count} {
    set th [dict get $ctx thresholds]
    set lo [dict get $th slew_lower_pct_rise]
    set hi [dict get $th slew_upper_pct_rise]
    set full [expr {100.0 / ($hi - $lo)}]
    set tr2 [expr {0.5 * $full * [dict get $victim far_slew_ps]}]
    set tr1 [expr {0.5 * $full * [dict get $aggressor agg_slew_ps]}]
    set keys [list -victim_slew_ps [dict get $victim far_slew_ps] \
        -aggressor_slew_ps [dict get $aggressor agg_slew_ps] -slew_lower_pct $lo -slew_upper_pct $hi]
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

# usfx::study::run --
#   Purpose: the whole study of one net (one victim driver, every length of the job).
#   Arguments: ctx (usfx::study::context), dir (run folder), workers.
#   Result: dict rows (one row dict per coupled point, the columns of points.csv),
#           fits (len -> view -> edge -> fit dict), spef_factors (len -> max|min ->
#           factor), heldout (check dicts), sdf (len -> edge -> max|min -> delays),
#           paths (SDF against the coupled extremes), curves, ks, max_slew_ps (len ->
#           the slowest 20-80% transition at the receiver pin in the setup view),
#           unbracketed (slew pairs whose extreme is at an end of the offsets run).
proc ::usfx::study::run {ctx dir workers} {
    set job [dict get $ctx job]
    set lengths [dict get $job lengths_um]
    set vtrain [dict get $job victim_slews_ps]
    set atrain [dict get $job aggressor_slews_ps]
    set vho [dict get $job heldout_victim_slews_ps]
    set aho [dict get $job heldout_aggressor_slews_ps]
    set edges [dict get $job edges]
    set dirs [dict get $job directions]
    set ks [::usfx::study::fold_grid $ctx]
    set a0 [lindex $atrain 0]
    set v0 [lindex $vtrain 0]

    # 1. Folded curves with a quiet aggressor, and the aggressor alone (folded, victim at 1).
    set pts {}
    foreach len $lengths {
        foreach vs [concat $vtrain $vho] {
            foreach edge $edges {
                foreach k $ks { lappend pts [pt folded $len $vs $a0 0 $edge quiet $k] }
            }
        }
        foreach as [concat $atrain $aho] {
            foreach edge $edges {
                foreach d $dirs { lappend pts [pt folded $len $v0 $as 0 $edge $d 1] }
            }
        }
    }
    set M [::usfx::study::simulate $ctx $pts $dir $workers folded]
    set curves [dict create]
    set quiet [dict create]
    set aggr [dict create]
    foreach len $lengths {
        foreach vs [concat $vtrain $vho] {
            foreach edge $edges {
                set ds [lmap k $ks {dict get $M [pt folded $len $vs $a0 0 $edge quiet $k] delay_first_ps}]
                dict set curves $len $vs $edge [dict create ks $ks ds $ds]
                foreach k {0 1} {
                    dict set quiet $len $vs $edge $k [dict get $M [pt folded $len $vs $a0 0 $edge quiet [kval $ks $k]]]
                }
            }
        }
        foreach as [concat $atrain $aho] {
            foreach edge $edges {
                foreach d $dirs {
                    dict set aggr $len $as $edge $d [dict get $M [pt folded $len $v0 $as 0 $edge $d 1]]
                }
            }
        }
    }

    # 2. Coupled points: a grid of offsets per slew pair, then a count-limited refinement
    #    of the extreme (see usfx::study::refine).
    set pairs {}
    foreach len $lengths {
        foreach edge $edges {
            foreach d $dirs {
                foreach {vss ass half} [list $vtrain $atrain 0 $vho $aho 1] {
                    foreach vs $vss {
                        foreach as $ass {
                            set n [expr {$half ? [dict get $job heldout_offsets] : [dict get $job offsets]}]
                            set kc [expr {$d eq "opposite" ? 1 : 0}]
                            set offs [::usfx::study::offsets $ctx [dict get $quiet $len $vs $edge $kc] \
                                [dict get $aggr $len $as $edge $d] $d $n]
                            lappend pairs [dict create len $len vs $vs as $as edge $edge d $d \
                                half $half offsets $offs]
                        }
                    }
                }
            }
        }
    }
    set C [dict create]
    set todo [concat {*}[lmap pr $pairs {
        dict with pr {}
        lmap off $offsets {pt coupled $len $vs $as $off $edge $d 1}
    }]]
    for {set round 0} {1} {incr round} {
        set C [dict merge $C [::usfx::study::simulate $ctx $todo $dir $workers coupled$round]]
        if {$round >= [dict get $job refine_rounds]} break
        set todo {}
        foreach pr $pairs {
            dict with pr {}
            lappend todo {*}[lmap off [::usfx::study::refine $C $len $vs $as $edge $d \
                [dict get $job refine_points]] {pt coupled $len $vs $as $off $edge $d 1}]
        }
    }
    # Pairs whose extreme is still at an end of the offsets run: the true extreme may lie
    # beyond; the report lists them and a test holds the default job to none.
    set unbracketed {}
    foreach pr $pairs {
        dict with pr {}
        if {![::usfx::study::bracketed $C $len $vs $as $edge $d]} {
            lappend unbracketed "len_um=$len vslew_ps=$vs aslew_ps=$as edge=$edge $d"
        }
    }
    set heldout [dict create]
    foreach pr $pairs {
        dict with pr {}
        dict for {p m} $C {
            if {[dict get $p len_um] == $len && [dict get $p vslew_ps] == $vs
                && [dict get $p aslew_ps] == $as && [dict get $p edge] eq $edge
                && [dict get $p direction] eq $d} {
                dict set heldout $p $half
            }
        }
    }

    # 3. The exact linear-ramp factor of each coupled point, from the quiet waveforms at
    #    the receiver pins (victim at factor 1, aggressor alone).
    set th [dict get $ctx thresholds]
    set exact [dict create]
    set fpts {}
    dict for {p m} $C {
        dict with p {}
        set v [dict get $quiet $len_um $vslew_ps $edge 1]
        set a [dict get $aggr $len_um $aslew_ps $edge $direction]
        set node_off [expr {$offset_ps + [dict get $a agg_t50_ps] - [dict get $v far_t50_ps]}]
        set sf [::usfx::ramp::factor -victim_slew_ps [dict get $v far_slew_ps] \
            -aggressor_slew_ps [dict get $a agg_slew_ps] -offset_ps $node_off \
            -direction $direction -slew_lower_pct [dict get $th slew_lower_pct_rise] \
            -slew_upper_pct [dict get $th slew_upper_pct_rise]]
        set sf [expr {round($sf * 1e4) / 1e4}]
        dict set exact $p $sf
        if {$sf > [dict get $ctx k_floor]} {
            lappend fpts [pt folded $len_um $vslew_ps $a0 0 $edge quiet $sf]
        }
    }

    # 4. Fit one factor per net, view and edge on the training pairs.
    set fits [dict create]
    foreach len $lengths {
        foreach view {setup hold} d {opposite same} {
            foreach edge $edges {
                set cases {}
                foreach vs $vtrain {
                    foreach as $atrain {
                        set c [dict get $curves $len $vs $edge]
                        dict set c target_ps [::usfx::study::extreme $C $heldout $len $vs $as $edge $d 0]
                        lappend cases $c
                    }
                }
                set f [::usfx::fit::factor -cases $cases -resolution [dict get $job fit_resolution]]
                dict set f factor [expr {round([dict get $f factor] * 1e3) / 1e3}]
                dict set fits $len $view $edge $f
                foreach vs [concat $vtrain $vho] {
                    lappend fpts [pt folded $len $vs $a0 0 $edge quiet [dict get $f factor]]
                }
            }
        }
    }
    # One factor per net and view goes into each SPEF (capacitance knows no edge): the
    # larger setup factor for max, the smaller hold factor for min.
    set spef_factors [dict create]
    foreach len $lengths {
        set su [lmap e $edges {dict get $fits $len setup $e factor}]
        set ho [lmap e $edges {dict get $fits $len hold $e factor}]
        dict set spef_factors $len max [tcl::mathfunc::max {*}$su]
        dict set spef_factors $len min [tcl::mathfunc::min {*}$ho]
    }

    # 5. Folded runs at the exact and fitted factors.
    set F [::usfx::study::simulate $ctx [lsort -unique $fpts] $dir $workers fitted]

    # 6. Rows, held-out checks, SDF delays.
    set rows {}
    foreach p [lsort -command ::usfx::study::order [dict keys $C]] {
        dict with p {}
        set m [dict get $C $p]
        set view [expr {$direction eq "opposite" ? "setup" : "hold"}]
        set sfe [dict get $exact $p]
        set ep [pt folded $len_um $vslew_ps $a0 0 $edge quiet $sfe]
        set sff [dict get $fits $len_um $view $edge factor]
        set row [dict create length_um $len_um victim_slew_ps $vslew_ps aggressor_slew_ps $aslew_ps \
            offset_ps $offset_ps direction $direction edge $edge \
            delay_coupled_ps [dict get $m [expr {$direction eq "opposite" ? "delay_last_ps" : "delay_first_ps"}]]]
        foreach k {0 1 2 3} {
            dict set row delay_sf${k}_ps [lindex [dict get $curves $len_um $vslew_ps $edge ds] [lsearch -exact -real $ks $k]]
        }
        dict set row sf_exact $sfe
        dict set row delay_exact_ps [expr {[dict exists $F $ep] ? [dict get $F $ep delay_first_ps] : ""}]
        dict set row sf_fit $sff
        dict set row delay_fit_ps [dict get $F [pt folded $len_um $vslew_ps $a0 0 $edge quiet $sff] delay_first_ps]
        dict set row heldout [dict get $heldout $p]
        dict set row noise [dict get $m noise]
        lappend rows $row
    }
    set checks {}
    foreach len $lengths {
        foreach edge $edges {
            foreach vs $vho {
                foreach as $aho {
                    foreach view {setup hold} d {opposite same} {
                        set sff [dict get $fits $len $view $edge factor]
                        lappend checks [dict create length_um $len edge $edge victim_slew_ps $vs \
                            aggressor_slew_ps $as view $view factor $sff \
                            coupled_ps [::usfx::study::extreme $C $heldout $len $vs $as $edge $d 1] \
                            model_ps [dict get $F [pt folded $len $vs $a0 0 $edge quiet $sff] delay_first_ps]]
                    }
                }
            }
        }
    }
    set sdf [dict create]
    set paths {}
    set vmax [tcl::mathfunc::max {*}$vtrain]
    set vmin [tcl::mathfunc::min {*}$vtrain]
    foreach len $lengths {
        foreach edge $edges {
            foreach view {setup hold} tri {max min} vs [list $vmax $vmin] d {opposite same} {
                set sff [dict get $fits $len $view $edge factor]
                set m [dict get $F [pt folded $len $vs $a0 0 $edge quiet $sff]]
                set drv [dict get $m drv_first_ps]
                dict set sdf $len $edge $tri [dict create drv_ps $drv \
                    wire_ps [expr {[dict get $m delay_first_ps] - $drv}] \
                    total_ps [dict get $m delay_first_ps] victim_slew_ps $vs factor $sff]
                set all {}
                foreach r $rows {
                    if {[dict get $r length_um] == $len && [dict get $r edge] eq $edge
                        && [dict get $r direction] eq $d && ![dict get $r noise]} {
                        lappend all [dict get $r delay_coupled_ps]
                    }
                }
                set ext [expr {$tri eq "max" ? [tcl::mathfunc::max {*}$all] : [tcl::mathfunc::min {*}$all]}]
                lappend paths [dict create length_um $len edge $edge triple $tri \
                    sdf_ps [dict get $m delay_first_ps] coupled_ps $ext]
            }
        }
    }
    # The slowest transition at a receiver pin: every folded run at the setup factors.
    set slews [dict create]
    foreach len $lengths {
        set worst 0.0
        foreach vs [concat $vtrain $vho] {
            foreach edge $edges {
                set m [dict get $F [pt folded $len $vs $a0 0 $edge quiet [dict get $fits $len setup $edge factor]]]
                set worst [expr {max($worst, [dict get $m far_slew_ps])}]
            }
        }
        dict set slews $len $worst
    }
    return [dict create rows $rows fits $fits spef_factors $spef_factors heldout $checks \
        sdf $sdf paths $paths curves $curves ks $ks max_slew_ps $slews \
        unbracketed $unbracketed]
}

# usfx::study::order -- sort order of coupled points in the report. Pure.
proc ::usfx::study::order {a b} {
    foreach k {len_um edge direction vslew_ps aslew_ps offset_ps} {
        set x [dict get $a $k]
        set y [dict get $b $k]
        set c [expr {[string is double -strict $x] ? ($x < $y ? -1 : ($x > $y ? 1 : 0)) : [string compare $x $y]}]
        if {$c} { return $c }
    }
    return 0
}

# usfx::study::runs --
#   Purpose: the coupled runs of one slew pair so far, by offset, and the best of them:
#            the largest non-noise last-crossing delay (opposite) or the smallest first-
#            crossing delay (same). Pure.
#   Result: dict runs (list of {offset_ps delay_ps noise}, sorted) best (its index).
#           {USFX MEAS} naming the net when every run is noise.
proc ::usfx::study::runs {C len vs as edge d} {
    set runs {}
    dict for {p m} $C {
        if {[dict get $p len_um] != $len || [dict get $p vslew_ps] != $vs
            || [dict get $p aslew_ps] != $as || [dict get $p edge] ne $edge
            || [dict get $p direction] ne $d} continue
        set val [dict get $m [expr {$d eq "opposite" ? "delay_last_ps" : "delay_first_ps"}]]
        lappend runs [list [dict get $p offset_ps] $val [dict get $m noise]]
    }
    set runs [lsort -real -index 0 $runs]
    set best -1
    set i 0
    foreach r $runs {
        lassign $r off val noise
        if {!$noise} {
            if {$best < 0 || ($d eq "opposite" ? $val > [lindex $runs $best 1] : $val < [lindex $runs $best 1])} {
                set best $i
            }
        }
        incr i
    }
    if {$best < 0} {
        ::usfx::fail MEAS "net len_um=$len vslew_ps=$vs aslew_ps=$as edge=$edge $d: every offset run is noise"
    }
    return [dict create runs $runs best $best]
}

# usfx::study::bracketed --
#   Purpose: is the best run of a slew pair bracketed: a run on each side of it, or a
#            noise run next to it (the worst delay sits at the edge of noise)? Pure.
#   Result: 1 or 0.
proc ::usfx::study::bracketed {C len vs as edge d} {
    set r [::usfx::study::runs $C $len $vs $as $edge $d]
    set best [dict get $r best]
    set n [llength [dict get $r runs]]
    if {$best > 0 && $best < $n - 1} { return 1 }
    foreach k [list [expr {$best - 1}] [expr {$best + 1}]] {
        if {$k >= 0 && $k < $n && [lindex [dict get $r runs] $k 2]} { return 1 }
    }
    return 0
}

# usfx::study::refine --
#   Purpose: the next offsets to run for one slew pair, to close in on its extreme
#            (see usfx::study::runs). Around the best offset so far: towards a noise
#            neighbour if it has one (the worst delay sits at the edge of noise), else
#            between its two neighbours: `count` offsets evenly inside that interval.
#            When the best is at an end of what has run, the extreme may lie beyond: the
#            next `count` offsets march outwards at 1, 2, 4, ... times the step to its
#            neighbour, so a few rounds reach far.
#            Offsets are rounded to 0.1 ps; none is one already run. Pure.
proc ::usfx::study::refine {C len vs as edge d count} {
    set r [::usfx::study::runs $C $len $vs $as $edge $d]
    set runs [dict get $r runs]
    set best [dict get $r best]
    set n [llength $runs]
    if {$n < 2} {
        ::usfx::fail MEAS "net len_um=$len vslew_ps=$vs aslew_ps=$as edge=$edge $d: one offset run cannot be refined (the job needs two or more offsets)"
    }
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

# usfx::study::kval -- the grid factor equal to k (the grid holds 0, 1, 2, 3). Pure.
proc ::usfx::study::kval {ks k} {
    set i [lsearch -exact -real $ks $k]
    if {$i < 0} { ::usfx::fail FIT "the fold grid has no factor $k" }
    return [lindex $ks $i]
}

# usfx::study::extreme --
#   Purpose: the coupled delay a view must bound for one slew pair: the largest last
#            crossing over offsets (opposite; noise points excluded) or the smallest
#            first crossing (same). Pure.
proc ::usfx::study::extreme {C heldout len vs as edge d half} {
    set vals {}
    dict for {p m} $C {
        if {[dict get $p len_um] != $len || [dict get $p vslew_ps] != $vs
            || [dict get $p aslew_ps] != $as || [dict get $p edge] ne $edge
            || [dict get $p direction] ne $d || [dict get $heldout $p] != $half} continue
        if {[dict get $m noise]} continue
        lappend vals [dict get $m [expr {$d eq "opposite" ? "delay_last_ps" : "delay_first_ps"}]]
    }
    if {![llength $vals]} {
        ::usfx::fail MEAS "net len_um=$len vslew_ps=$vs aslew_ps=$as edge=$edge $d: no usable coupled point (all noise)"
    }
    return [expr {$d eq "opposite" ? [tcl::mathfunc::max {*}$vals] : [tcl::mathfunc::min {*}$vals]}]
}
