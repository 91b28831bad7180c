# glitch.tcl -- quiet victims: the glitch a switching aggressor makes on a pin net whose
# victim holds still, held by its own driver or by the weak hold (the bleeder); the
# glitch model an integrator evaluates from Usfx's files, held to every run; the noise
# verdict of each net and what would repair one that fails.
#
# Definitions (each written here once and applied in the one proc named in brackets):
#   - Glitch point [point_params]: holder (a driver of the study, or the weak hold),
#     level (0|1: the victim's quiet value), length_um, aggressor_slew_ps. The net deck
#     of the study (decks/net.sp.tpl, coupled) with the holder on the victim's driver
#     pin: a driver's input sits at the level's rail; the weak hold
#     (lpflow_bleeder_1) has its VPWR pin on the victim's driver pin, SHORT high and no
#     driver, and holds 0 only. The aggressor makes the edge that pushes the victim
#     toward the other rail (rise at level 0, fall at level 1), its input 50% at the
#     deck's vin_t50_ps. The step is the job's model_tstep_ps (5 ps: measured
#     2026-12-17 on separate decks of isobufsrc_1's, isobufsrc_8's and the bleeder's
#     nets, the peaks within 0.1 mV of a 1 ps step; 10 ps was 1.2 mV off on a 40 ps
#     aggressor edge).
#   - Deviation: at each victim node, the voltage's distance from the quiet rail toward
#     the other rail (V). Measured [measure]: the peak deviation at the receiver pin
#     (peak_v) and at the worst wire node (worst_node, worst_peak_v); the glitch's width
#     at half its height at the receiver pin (width_ps); the time the receiver pin
#     spends past the receiver's switching threshold (past_ps); the aggressor's 20-80%
#     transition at its own receiver pin (aslew_wire_ps, the model's input: the
#     aggressor's edge at the wire); the receiver's Q, its largest deviation (q_dev_v)
#     and whether it crosses VDD/2 (q_flips). The victim must sit within rail_tol of VDD
#     of its rail until the aggressor's input edge begins (held), and its receiver pin
#     must end within settle_tol of VDD of it and below half its peak (settled); a run
#     that does neither is an error naming the point, never a value.
#   - Charge-sharing bound [usfx::ramp::charge_share]: VDD * Cc / (Cc + Cg), Cc the
#     wire's coupling, Cg its ground capacitance with the receiver's pin: the peak of a
#     floating victim under an aggressor step (the seeds' "Crosstalk and signal
#     integrity", section "A quiet victim can still move").
#   - The glitch model [rc_peak, model_peak]: that lesson's RC hold, a victim held
#     through a resistance R under an aggressor ramp of full length T:
#     V = Vcs * (tau/T) * (1 - exp(-T/tau)), tau = R * (Cc + Cg). On a pin net R is the
#     holder's effective resistance R_hold plus half the wire's resistance (the charge
#     the aggressor injects evenly along the wire flows back to the holder, and the
#     receiver pin sees the drop of a current that falls linearly to zero along the
#     wire: R_wire/2), and T is the full ramp of the aggressor's 20-80% transition at
#     the wire (usfx::measure::full_ramp_ps: times 100/(80-20), the slew thresholds of
#     the kit's Liberty header).
#   - R_hold [characterise, hold_r, r_at]: per holder and level, runs on reference nets
#     at the job's glitch_ref_um lengths (none a length of the matrix), aggressor at the
#     job's fastest aggressor slew: R_hold at each is the resistance that makes the model
#     reproduce that run's peak; the table is {peak_v r_hold_ohm} by peak. The model at
#     a net takes R_hold at its own peak: linear in the peak between the table's points,
#     the end value beyond them, and the peak solved for by bisection (rounds, a count).
#   - The gate [usfx::flow::glitch_judge, usfx::flow::glitch_figure]: every written
#     row's model within the job's gates.glitch_peak_mv of the simulated peak at the
#     worst wire node. A net, holder and level whose model misses at any aggressor slew
#     is left out of glitch.csv and named (a row of GAPS); the written files are read
#     back and the model evaluated from them.
#   - Noise verdict [crosses]: a run fails noise when its receiver-pin glitch crosses the
#     receiver's switching threshold (usfx::receiver: D where Q crosses VDD/2 on the DC
#     transfer): at level 0 the peak voltage above it, at level 1 the trough below it.
#     No switch factor repairs a net that fails noise.
#   - Repair [fixes]: for each net, holder and level that fails (at its worst aggressor
#     slew): the longest length that stays below the threshold with the same holder
#     (bisection in runs between 0 and the net's length, fix_rounds rounds, lengths in
#     whole um), and every other characterised holder of that level at the net's length
#     (one run each): those that keep it below.
#
# Units: V, ps, fF, ohm, um, mV for model errors. Errors: {USFX MEAS} for a run that is
# not a glitch the definitions explain, {USFX FIT} for a model that cannot be solved,
# {USFX ARGS} for bad arguments; ngspice errors ({USFX SPICE}) are passed on.

package require usfx::util
package require usfx::ngspice
package require usfx::measure
package require usfx::ramp
package require usfx::study

namespace eval ::usfx::glitch {
    # A held victim sits within rail_tol of VDD of its rail before the aggressor's edge.
    variable rail_tol 0.05
    # A settled victim ends within settle_tol of VDD of its rail (and below half its
    # peak, so that its width is defined).
    variable settle_tol 0.1
    # Bisection rounds of R_hold (over log R in r_range_ohm) and of the model's peak.
    variable solve_rounds 60
    variable r_range_ohm {1.0 1e7}
    # The parameters every glitch block sets (the net deck's).
    variable params {length_um victim_slew_ps aggressor_slew_ps offset_ps vin_from vin_to ain_from ain_to couple sf}
    # The columns of glitch.csv, in order (written by usfx::report::write_glitch).
    variable columns {driver length_um holder level aggressor_slew_ps aslew_wire_ps peak_v worst_node
        worst_peak_v bound_v model_v err_mv threshold_v past_ps width_ps q_dev_v q_flips verdict}
}

# ---------------------------------------------------------------- the model (pure)

# usfx::glitch::rc_peak --
#   Purpose: the peak of the seeds' RC hold: a victim held through r_ohm, coupled by
#            cc_ff to an aggressor that ramps by VDD over edge_ps, with cg_ff to ground.
#            Pure. With r_ohm 0 the victim cannot move (0 V); with edge_ps 0 (a step) or
#            no hold it is the charge-sharing bound VDD * Cc / (Cc + Cg).
#   Arguments: vdd_v, cc_ff, cg_ff (>= 0, not both 0), r_ohm (>= 0, or "" for no hold),
#              edge_ps (>= 0, the ramp's full length).
#   Result: V.
proc ::usfx::glitch::rc_peak {vdd_v cc_ff cg_ff r_ohm edge_ps} {
    set vcs [::usfx::ramp::charge_share -vdd_v $vdd_v -cc_ff $cc_ff -cg_ff $cg_ff]
    if {$edge_ps < 0} { ::usfx::fail ARGS "glitch::rc_peak: edge $edge_ps ps is below 0" }
    set c [expr {double($cc_ff) + $cg_ff}]
    if {$r_ohm eq "" || $edge_ps == 0} { return $vcs }
    if {$r_ohm < 0} { ::usfx::fail ARGS "glitch::rc_peak: resistance $r_ohm ohm is below 0" }
    if {$r_ohm == 0} { return 0.0 }
    # ohm * fF = 1e-15 s = 1e-3 ps.
    set tau [expr {$r_ohm * $c * 1e-3}]
    set x [expr {$edge_ps / $tau}]
    if {$x < 1e-9} { return $vcs }
    return [expr {$vcs * (1.0 - exp(-$x)) / $x}]
}

# usfx::glitch::rc_wave --
#   Purpose: the victim's voltage of the same RC hold t_ps after the aggressor's ramp
#            begins: rising as Vcs*(tau/T)*(1 - exp(-t/tau)) during the ramp, then
#            decaying with tau from its peak. Pure.
#   Arguments: as rc_peak (r_ohm > 0, edge_ps > 0), t_ps (>= 0).
#   Result: V.
proc ::usfx::glitch::rc_wave {vdd_v cc_ff cg_ff r_ohm edge_ps t_ps} {
    set vcs [::usfx::ramp::charge_share -vdd_v $vdd_v -cc_ff $cc_ff -cg_ff $cg_ff]
    if {$r_ohm <= 0 || $edge_ps <= 0} {
        ::usfx::fail ARGS "glitch::rc_wave: needs a resistance and an edge above 0"
    }
    set c [expr {double($cc_ff) + $cg_ff}]
    set tau [expr {$r_ohm * $c * 1e-3}]
    if {$t_ps <= $edge_ps} {
        return [expr {$vcs * $tau / $edge_ps * (1.0 - exp(-$t_ps / $tau))}]
    }
    return [expr {[rc_peak $vdd_v $cc_ff $cg_ff $r_ohm $edge_ps] * exp(-($t_ps - $edge_ps) / $tau)}]
}

# usfx::glitch::net_rc --
#   Purpose: the lumped values of a pin net the model takes: Cc = L*cc, Cg = L*cg + the
#            receiver's pin, and the wire's resistance L*r. Pure.
#   Arguments: pu (per-unit dict: r_ohm_per_um cg_ff_per_um cc_ff_per_um), length_um,
#              pin_cap_ff.
#   Result: dict cc_ff cg_ff r_wire_ohm.
proc ::usfx::glitch::net_rc {pu length_um pin_cap_ff} {
    return [dict create cc_ff [expr {$length_um * [dict get $pu cc_ff_per_um]}] \
        cg_ff [expr {$length_um * [dict get $pu cg_ff_per_um] + $pin_cap_ff}] \
        r_wire_ohm [expr {$length_um * [dict get $pu r_ohm_per_um]}]]
}

# usfx::glitch::hold_r --
#   Purpose: the holder's effective resistance R_hold that makes the model reproduce a
#            measured peak on a net: rc_peak with R_hold + r_wire/2 equal to peak_v,
#            bisected over log R (solve_rounds rounds). Pure.
#   Arguments: vdd_v, rc (net_rc), edge_ps, peak_v, what (the holder and net, for
#              messages).
#   Result: ohm; {USFX FIT} naming what when the peak is not inside what a resistance
#           can give (0 .. the charge-sharing bound) or needs R_hold below 0.
proc ::usfx::glitch::hold_r {vdd_v rc edge_ps peak_v what} {
    variable solve_rounds
    variable r_range_ohm
    dict with rc {}
    set bound [rc_peak $vdd_v $cc_ff $cg_ff "" 0]
    if {$peak_v <= 0 || $peak_v >= $bound} {
        ::usfx::fail FIT "$what: peak [::usfx::fmt 4 $peak_v] V is not inside 0 .. [::usfx::fmt 4 $bound] V (the charge-sharing bound): no resistance gives it"
    }
    lassign $r_range_ohm lo hi
    set lo [expr {log($lo)}]
    set hi [expr {log($hi)}]
    if {[rc_peak $vdd_v $cc_ff $cg_ff [expr {exp($hi)}] $edge_ps] < $peak_v} {
        ::usfx::fail FIT "$what: peak [::usfx::fmt 4 $peak_v] V needs more than [::usfx::fmt 0 [expr {exp($hi)}]] ohm"
    }
    for {set i 0} {$i < $solve_rounds} {incr i} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[rc_peak $vdd_v $cc_ff $cg_ff [expr {exp($m)}] $edge_ps] < $peak_v} { set lo $m } else { set hi $m }
    }
    set r [expr {exp(0.5 * ($lo + $hi)) - 0.5 * $r_wire_ohm}]
    if {$r < 0} {
        ::usfx::fail FIT "$what: peak [::usfx::fmt 4 $peak_v] V needs less than the wire's own half resistance ([::usfx::fmt 1 [expr {0.5 * $r_wire_ohm}]] ohm)"
    }
    return $r
}

# usfx::glitch::r_at --
#   Purpose: R_hold at a peak from a holder's table: linear in the peak between the
#            table's points, the end value beyond them. Pure.
#   Arguments: table (list of {peak_v r_hold_ohm}, peaks strictly increasing), v.
#   Result: ohm; {USFX FIT} for an empty or unsorted table.
proc ::usfx::glitch::r_at {table v} {
    if {![llength $table]} { ::usfx::fail FIT "glitch::r_at: the holder's table is empty" }
    set prev ""
    foreach row $table {
        if {$prev ne "" && [lindex $row 0] <= $prev} {
            ::usfx::fail FIT "glitch::r_at: the holder's table is not sorted by peak"
        }
        set prev [lindex $row 0]
    }
    if {$v <= [lindex $table 0 0]} { return [lindex $table 0 1] }
    if {$v >= [lindex $table end 0]} { return [lindex $table end 1] }
    for {set i 1} {[lindex $table $i 0] < $v} {incr i} {}
    lassign [lindex $table [expr {$i - 1}]] x0 y0
    lassign [lindex $table $i] x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($v - $x0) / double($x1 - $x0)}]
}

# usfx::glitch::model_peak --
#   Purpose: the glitch model at a net: the peak V with
#            V = rc_peak(R_hold(V) + r_wire/2), bisected on 0 .. the charge-sharing
#            bound (solve_rounds rounds; at 0 the model is above V, at the bound below
#            it). Pure.
#   Arguments: vdd_v, rc (net_rc), table (the holder's {peak_v r_hold_ohm}), edge_ps.
#   Result: V.
proc ::usfx::glitch::model_peak {vdd_v rc table edge_ps} {
    variable solve_rounds
    dict with rc {}
    set lo 0.0
    set hi [rc_peak $vdd_v $cc_ff $cg_ff "" 0]
    for {set i 0} {$i < $solve_rounds} {incr i} {
        set m [expr {0.5 * ($lo + $hi)}]
        set f [rc_peak $vdd_v $cc_ff $cg_ff [expr {[r_at $table $m] + 0.5 * $r_wire_ohm}] $edge_ps]
        if {$f > $m} { set lo $m } else { set hi $m }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# usfx::glitch::crosses --
#   Purpose: THE noise verdict of one receiver-pin glitch: does it cross the receiver's
#            threshold (level 0: the peak voltage above it; level 1: the trough below
#            it)? Pure.
#   Arguments: level, peak_v (deviation), threshold_v, vdd_v.
#   Result: 1 (fails noise) or 0.
proc ::usfx::glitch::crosses {level peak_v threshold_v vdd_v} {
    if {$level} { return [expr {$vdd_v - $peak_v < $threshold_v}] }
    return [expr {$peak_v > $threshold_v}]
}

# ---------------------------------------------------------------- measurement (pure)

# usfx::glitch::deviation --
#   Purpose: a waveform as its deviation from the quiet rail toward the other rail. Pure.
proc ::usfx::glitch::deviation {v level vdd_v} {
    if {$level} { return [lmap x $v {expr {$vdd_v - $x}}] }
    return [lmap x $v {expr {double($x)}}]
}

# usfx::glitch::width_ps --
#   Purpose: the width of a glitch at half its height: from the first time its deviation
#            rises through half the peak to the last time it falls back through it. Pure.
#   Arguments: t (ps), d (deviation, V), peak_v, what.
#   Result: ps; {USFX MEAS} naming what when it does not fall back below half its peak.
proc ::usfx::glitch::width_ps {t d peak_v what} {
    set half [expr {0.5 * $peak_v}]
    set cs [::usfx::measure::crossings $t $d $half]
    set up [lmap c $cs {expr {[lindex $c 1] eq "rise" ? [lindex $c 0] : [continue]}}]
    set dn [lmap c $cs {expr {[lindex $c 1] eq "fall" ? [lindex $c 0] : [continue]}}]
    if {![llength $up] || ![llength $dn] || [lindex $dn end] <= [lindex $up 0]} {
        ::usfx::fail MEAS "$what: the glitch does not fall back below half its height ([::usfx::fmt 4 $half] V)"
    }
    return [expr {[lindex $dn end] - [lindex $up 0]}]
}

# usfx::glitch::past_ps --
#   Purpose: the time a waveform spends past a level on one side (above for level 0,
#            below for level 1), linear between samples. Pure.
proc ::usfx::glitch::past_ps {t v level threshold_v} {
    set total 0.0
    set cs [::usfx::measure::crossings $t $v $threshold_v]
    set into [expr {$level ? "fall" : "rise"}]
    set inside [expr {$level ? [lindex $v 0] < $threshold_v : [lindex $v 0] > $threshold_v}]
    set from [expr {$inside ? [lindex $t 0] : ""}]
    foreach c $cs {
        lassign $c tc dir
        if {$dir eq $into} {
            set from $tc
        } elseif {$from ne ""} {
            set total [expr {$total + $tc - $from}]
            set from ""
        }
    }
    if {$from ne ""} { set total [expr {$total + [lindex $t end] - $from}] }
    return $total
}

# usfx::glitch::measure --
#   Purpose: the measurements of one glitch run (see the header). Pure.
#   Arguments: ctx (the holder's net-deck context: vdd_v thresholds segments far afar),
#              p (glitch point), w (waveforms: time_ps, vin, ain, v0..vN, aN, vq),
#              threshold_v (the receiver's), edge_start_ps (when the aggressor's input
#              edge begins), what (the point, for messages).
#   Result: dict peak_v worst_node worst_peak_v width_ps past_ps aslew_wire_ps q_dev_v
#           q_flips.
proc ::usfx::glitch::measure {ctx p w threshold_v edge_start_ps what} {
    variable rail_tol
    variable settle_tol
    set t [dict get $w time_ps]
    set vdd [dict get $ctx vdd_v]
    set level [dict get $p level]
    set n [dict get $ctx segments]
    set worst ""
    for {set k 0} {$k <= $n} {incr k} {
        set d [deviation [dict get $w v$k] $level $vdd]
        set pk [tcl::mathfunc::max {*}$d]
        if {$worst eq "" || $pk > [lindex $worst 1]} { set worst [list v$k $pk] }
        if {$k == $n} { set far $d; set peak $pk }
    }
    foreach ti $t di $far {
        if {$ti >= $edge_start_ps} break
        if {abs($di) > $rail_tol * $vdd} {
            ::usfx::fail MEAS "$what: the victim is not held at its rail before the aggressor's edge (at [::usfx::fmt 1 $ti] ps it is [::usfx::fmt 3 $di] V off)"
        }
    }
    set last [lindex $far end]
    if {abs($last) > $settle_tol * $vdd || $last > 0.5 * $peak} {
        ::usfx::fail MEAS "$what: the victim has not settled back to its rail by the end of the run ([::usfx::fmt 3 $last] V off)"
    }
    if {$peak <= 0} { ::usfx::fail MEAS "$what: the victim never moves toward the other rail" }
    set th [dict get $ctx thresholds]
    set aedge [expr {$level ? "fall" : "rise"}]
    set q [deviation [dict get $w vq] $level $vdd]
    set qfar [dict get $w vq]
    set half [expr {0.5 * $vdd}]
    return [dict create peak_v $peak worst_node [lindex $worst 0] worst_peak_v [lindex $worst 1] \
        width_ps [width_ps $t $far $peak "$what receiver pin"] \
        past_ps [past_ps $t [dict get $w [dict get $ctx far]] $level $threshold_v] \
        aslew_wire_ps [::usfx::measure::slew $t [dict get $w [dict get $ctx afar]] $vdd $th $aedge last "$what aggressor receiver pin"] \
        q_dev_v [tcl::mathfunc::max {*}$q] \
        q_flips [expr {[llength [::usfx::measure::crossings $t $qfar $half]] > 0}]]
}

# ---------------------------------------------------------------- points and runs

# usfx::glitch::pt --
#   Purpose: a glitch point, its keys in one fixed order (points are dict keys). Pure.
proc ::usfx::glitch::pt {holder level len as} {
    return [dict create holder $holder level $level length_um $len aggressor_slew_ps $as]
}

# usfx::glitch::name -- a glitch point in words, for messages. Pure.
proc ::usfx::glitch::name {p} {
    dict with p {}
    return "glitch holder=$holder level=$level length_um=$length_um aggressor_slew_ps=$aggressor_slew_ps"
}

# usfx::glitch::point_params --
#   Purpose: the net deck's parameters of a glitch point (see the header). Pure.
#   Arguments: job, vdd_v, p.
proc ::usfx::glitch::point_params {job vdd_v p} {
    set level [dict get $p level]
    ::usfx::oneof "glitch level" $level {0 1}
    set v [expr {$level ? double($vdd_v) : 0.0}]
    set a [expr {$level ? 0.0 : double($vdd_v)}]
    return [dict create length_um [dict get $p length_um] \
        victim_slew_ps [tcl::mathfunc::min {*}[dict get $job victim_slews_ps]] \
        aggressor_slew_ps [dict get $p aggressor_slew_ps] offset_ps 0 \
        vin_from $v vin_to $v ain_from $v ain_to $a couple 1 sf 1]
}

# usfx::glitch::edge_start_ps --
#   Purpose: when a glitch point's aggressor input edge begins (the deck puts its 50% at
#            vin_t50_ps). Pure.
proc ::usfx::glitch::edge_start_ps {job th p} {
    return [expr {[dict get $job vin_t50_ps] - 0.5 * [::usfx::measure::full_ramp_ps $th [dict get $p aggressor_slew_ps]]}]
}

# usfx::glitch::blocks --
#   Purpose: the runner's blocks of one holder's points: one block per level, the
#            lengths and aggressor slews swept where they form a full grid
#            (usfx::study::grids); each runs to the aggressor's input edge's end plus the
#            job's settle_base_ps plus glitch_settle_ps_per_ff per fF of the longest
#            victim's wire, rounded up to 100 ps, at the job's model_tstep_ps. Pure.
proc ::usfx::glitch::blocks {job pu th vdd_v points} {
    set groups [dict create]
    foreach p $points {
        set d [point_params $job $vdd_v $p]
        dict lappend groups [dict remove $d length_um aggressor_slew_ps] $d
    }
    set out {}
    dict for {fixed ds} $groups {
        foreach sub [::usfx::study::grids $ds {length_um aggressor_slew_ps}] {
            lassign $sub sweep
            set lens [lindex [lsearch -inline -index 0 $sweep length_um] 1]
            set ass [lindex [lsearch -inline -index 0 $sweep aggressor_slew_ps] 1]
            set c [::usfx::wire::folded_ff glitch::blocks $pu [tcl::mathfunc::max {*}$lens] 1]
            set t [expr {[dict get $job vin_t50_ps] + 0.5 * [::usfx::measure::full_ramp_ps $th [tcl::mathfunc::max {*}$ass]]
                + [dict get $job settle_base_ps] + [dict get $job glitch_settle_ps_per_ff] * $c}]
            lappend out [dict create fixed $fixed sweep $sweep tstep_ps [dict get $job model_tstep_ps] \
                tstop_ps [expr {int(ceil($t / 100.0)) * 100}]]
        }
    }
    return $out
}

# usfx::glitch::simulate --
#   Purpose: run glitch points (duplicates once) on their holders' net decks, one pool
#            of workers, and measure each.
#   Arguments: job, ctxs (holder -> net-deck context), points, threshold_v, dir,
#              workers, tag (run folder).
#   Result: dict point -> measurement (usfx::glitch::measure).
proc ::usfx::glitch::simulate {job ctxs points threshold_v dir workers tag} {
    variable params
    set points [lsort -unique $points]
    set ctx0 [lindex [dict values $ctxs] 0]
    set vdd [dict get $ctx0 vdd_v]
    set th [dict get $ctx0 thresholds]
    set pu [dict get $ctx0 perunit]
    set n [dict get $ctx0 segments]
    set probes [list vin ain]
    for {set k 0} {$k <= $n} {incr k} { lappend probes v$k }
    lappend probes [dict get $ctx0 afar] vq
    set byh [dict create]
    foreach p $points {
        if {![dict exists $ctxs [dict get $p holder]]} {
            ::usfx::fail ARGS "[name $p]: no net deck for holder [dict get $p holder]"
        }
        dict lappend byh [dict get $p holder] $p
    }
    set decks {}
    set holders [dict keys $byh]
    foreach h $holders {
        set ctx [dict get $ctxs $h]
        lappend decks [dict create tag $h name net.sp.tpl template [dict get $ctx template] \
            values [dict get $ctx values] blocks [blocks $job $pu $th $vdd [dict get $byh $h]]]
    }
    set res [::usfx::ngspice::run_decks -dir [file join $dir $tag] -decks $decks -params $params \
        -probes $probes -meas {} -workers $workers]
    set out [dict create]
    foreach h $holders r $res {
        set waves [dict create]
        foreach one $r { dict set waves [::usfx::study::canon [dict get $one params]] [dict get $one wave] }
        foreach p [dict get $byh $h] {
            set key [::usfx::study::canon [point_params $job $vdd $p]]
            if {![dict exists $waves $key]} { ::usfx::fail SPICE "[name $p]: no result came back" }
            dict set out $p [measure [dict get $ctxs $h] $p [dict get $waves $key] $threshold_v \
                [edge_start_ps $job $th $p] [name $p]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- the stages

# usfx::glitch::holders --
#   Purpose: the holders and levels of a job's glitch runs and the nets each runs on.
#            Pure.
#   Arguments: job, nets (list of {driver length_um}).
#   Result: dict net (list of {driver len holder level}: one per net, holder and level;
#           a driver holds its own net at 0 and 1, the weak hold the nets of
#           glitch_bleeder_nets at 0), holders (dict holder -> levels).
proc ::usfx::glitch::holders {job nets} {
    set weak [dict get $job weak_hold]
    set out {}
    set hl [dict create]
    foreach {key who} {glitch_drivers driver glitch_bleeder_nets weak} {
        set sel [dict get $job $key]
        foreach net $nets {
            lassign $net drv len
            if {$sel ne "all" && $drv ni $sel} continue
            if {$who eq "driver"} {
                foreach level {0 1} { lappend out [list $drv $len $drv $level] }
                dict set hl $drv {0 1}
            } else {
                lappend out [list $drv $len $weak 0]
                dict set hl $weak {0}
            }
        }
    }
    return [dict create nets $out holders $hl]
}

# usfx::glitch::contexts --
#   Purpose: the net-deck context of every holder (usfx::study::context with the holder
#            on the victim's driver pin; the weak hold's pin roles are the study's).
proc ::usfx::glitch::contexts {kit job th pu cells holders} {
    set out [dict create]
    foreach h $holders {
        dict set out $h [::usfx::study::context -kit $kit -job $job -driver $h -thresholds $th \
            -perunit $pu -cells $cells -settle_ps_per_ff [dict get $job glitch_settle_ps_per_ff]]
    }
    return $out
}

# usfx::glitch::aggressor_slews -- every aggressor slew of the job (training and held-out),
#   ascending. Pure.
proc ::usfx::glitch::aggressor_slews {job} {
    return [lsort -real -unique [concat [dict get $job aggressor_slews_ps] [dict get $job heldout_aggressor_slews_ps]]]
}

# usfx::glitch::characterise --
#   Purpose: each holder's R_hold table from its reference runs (see the header). Pure.
#   Arguments: job, vdd_v, th, pu, pin_cap_ff, holders (dict holder -> levels), M (the
#              reference runs' measurements).
#   Result: dict holder -> level -> list of dicts length_um peak_v aslew_wire_ps
#           r_hold_ohm (by peak; the table is {peak_v r_hold_ohm} of these).
proc ::usfx::glitch::characterise {job vdd_v th pu pin_cap_ff holders M} {
    set as [lindex [aggressor_slews $job] 0]
    set out [dict create]
    dict for {h levels} $holders {
        foreach level $levels {
            set rows {}
            foreach len [dict get $job glitch_ref_um] {
                set m [dict get $M [pt $h $level $len $as]]
                set what "R_hold of $h at level $level on the ${len} um reference net"
                set r [hold_r $vdd_v [net_rc $pu $len $pin_cap_ff] \
                    [::usfx::measure::full_ramp_ps $th [dict get $m aslew_wire_ps]] [dict get $m peak_v] $what]
                lappend rows [dict create length_um $len peak_v [dict get $m peak_v] \
                    aslew_wire_ps [dict get $m aslew_wire_ps] r_hold_ohm $r]
            }
            set rows [lsort -command {apply {{a b} {
                expr {[dict get $a peak_v] < [dict get $b peak_v] ? -1 : ([dict get $a peak_v] > [dict get $b peak_v] ? 1 : 0)}
            }}} $rows]
            set prev ""
            foreach r $rows {
                if {$prev ne "" && [dict get $r peak_v] <= $prev} {
                    ::usfx::fail FIT "R_hold of $h at level $level: two reference nets give the same peak ([::usfx::fmt 4 $prev] V)"
                }
                set prev [dict get $r peak_v]
            }
            dict set out $h $level $rows
        }
    }
    return $out
}

# usfx::glitch::table -- a holder's {peak_v r_hold_ohm} table from characterise's rows.
#   Pure.
proc ::usfx::glitch::table {rows} {
    return [lmap r $rows {list [dict get $r peak_v] [dict get $r r_hold_ohm]}]
}

# usfx::glitch::row --
#   Purpose: one row of the glitch table from a run: the measurements, the charge-sharing
#            bound, the model and its error against the worst wire node's peak, the
#            receiver's threshold and the verdict. Pure.
proc ::usfx::glitch::row {vdd_v th pu pin_cap_ff tables threshold_v drv len holder level as m} {
    set rc [net_rc $pu $len $pin_cap_ff]
    set model [model_peak $vdd_v $rc [table [dict get $tables $holder $level]] \
        [::usfx::measure::full_ramp_ps $th [dict get $m aslew_wire_ps]]]
    set r [dict create driver $drv length_um $len holder $holder level $level aggressor_slew_ps $as]
    foreach k {aslew_wire_ps peak_v worst_node worst_peak_v} { dict set r $k [dict get $m $k] }
    dict set r bound_v [rc_peak $vdd_v [dict get $rc cc_ff] [dict get $rc cg_ff] "" 0]
    dict set r model_v $model
    dict set r err_mv [expr {1000.0 * ($model - [dict get $m worst_peak_v])}]
    dict set r threshold_v $threshold_v
    foreach k {past_ps width_ps q_dev_v q_flips} { dict set r $k [dict get $m $k] }
    dict set r verdict [expr {[crosses $level [dict get $m peak_v] $threshold_v $vdd_v] ? "fail" : "pass"}]
    return $r
}

# usfx::glitch::others -- the characterised holders of a level other than the given
#   one, in the tables' order. Pure.
proc ::usfx::glitch::others {tables holder level} {
    set out {}
    dict for {h byl} $tables {
        if {$h ne $holder && [dict exists $byl $level]} { lappend out $h }
    }
    return $out
}

# usfx::glitch::fixes --
#   Purpose: what repairs each net, holder and level that fails noise (see the header):
#            the longest length the same holder keeps below the threshold (bisection in
#            runs, fix_rounds rounds), and the other holders of that level at the net's
#            length (one run each).
#   Arguments: job, ctxs, tables, rows, threshold_v, vdd_v, dir, workers, M (the runs
#              made already: a point among them is not run again).
#   Result: list of dicts driver length_um holder level aggressor_slew_ps peak_v
#           safe_um (the longest length found below the threshold; 0 when none) safe_peak_v
#           unsafe_um unsafe_peak_v (the shortest found above it) holders (list of
#           {holder peak_v verdict}).
proc ::usfx::glitch::fixes {job ctxs tables rows threshold_v vdd_v dir workers M} {
    set fail [dict create]
    foreach r $rows {
        if {[dict get $r verdict] ne "fail"} continue
        set k [list [dict get $r driver] [dict get $r length_um] [dict get $r holder] [dict get $r level]]
        if {![dict exists $fail $k] || [dict get $r peak_v] > [dict get $fail $k peak_v]} { dict set fail $k $r }
    }
    if {![dict size $fail]} { return {} }
    # The other holders at each failing net's length: one round.
    set alt {}
    dict for {k r} $fail {
        lassign $k drv len holder level
        foreach h [others $tables $holder $level] {
            lappend alt [pt $h $level $len [dict get $r aggressor_slew_ps]]
        }
    }
    set M [dict merge $M [Missing $job $ctxs $M $alt $threshold_v $dir $workers fix_holders]]
    # The length: every failing group's bisection runs in one round at a time.
    set br [dict create]
    dict for {k r} $fail {
        dict set br $k [dict create lo 0 lo_peak "" hi [dict get $r length_um] hi_peak [dict get $r peak_v]]
    }
    for {set round 0} {$round < [dict get $job fix_rounds]} {incr round} {
        set todo [dict create]
        dict for {k b} $br {
            set mid [expr {round(0.5 * ([dict get $b lo] + [dict get $b hi]))}]
            if {$mid <= [dict get $b lo] || $mid >= [dict get $b hi]} continue
            lassign $k drv len holder level
            dict set todo $k [pt $holder $level $mid [dict get $fail $k aggressor_slew_ps]]
        }
        if {![dict size $todo]} break
        set M [dict merge $M [Missing $job $ctxs $M [dict values $todo] $threshold_v $dir $workers fix_length$round]]
        dict for {k p} $todo {
            set pk [dict get $M $p peak_v]
            if {[crosses [lindex $k 3] $pk $threshold_v $vdd_v]} {
                dict set br $k hi [dict get $p length_um]
                dict set br $k hi_peak $pk
            } else {
                dict set br $k lo [dict get $p length_um]
                dict set br $k lo_peak $pk
            }
        }
    }
    set out {}
    dict for {k r} $fail {
        lassign $k drv len holder level
        set b [dict get $br $k]
        set hs {}
        foreach h [others $tables $holder $level] {
            set pk [dict get $M [pt $h $level $len [dict get $r aggressor_slew_ps]] peak_v]
            lappend hs [list $h $pk [expr {[crosses $level $pk $threshold_v $vdd_v] ? "fail" : "pass"}]]
        }
        lappend out [dict create driver $drv length_um $len holder $holder level $level \
            aggressor_slew_ps [dict get $r aggressor_slew_ps] peak_v [dict get $r peak_v] \
            safe_um [dict get $b lo] safe_peak_v [dict get $b lo_peak] \
            unsafe_um [dict get $b hi] unsafe_peak_v [dict get $b hi_peak] holders $hs]
    }
    return $out
}

# usfx::glitch::Missing (internal) -- simulate the points not in M (none: no run).
proc ::usfx::glitch::Missing {job ctxs M points threshold_v dir workers tag} {
    set todo [lmap p [lsort -unique $points] {expr {[dict exists $M $p] ? [continue] : $p}}]
    if {![llength $todo]} { return {} }
    return [simulate $job $ctxs $todo $threshold_v $dir $workers $tag]
}

# usfx::glitch::run --
#   Purpose: the quiet-victim stage: reference runs and each holder's R_hold, the glitch
#            runs of the job's nets (every aggressor slew of the job), the rows with the
#            model and the verdicts, and the repairs of what fails noise.
#   Arguments: -kit, -job, -nets (list of {driver length_um}), -cells, -thresholds,
#              -perunit, -pin_cap_ff (the receiver's input pin), -threshold_v (the
#              receiver's switching threshold), -dir, -workers.
#   Result: dict holders (characterise's), rows (one per net, holder, level and
#           aggressor slew, in the job's driver order), fixes, threshold_v.
proc ::usfx::glitch::run {args} {
    set o [::usfx::keys glitch::run $args {kit required job required nets required cells required
        thresholds required perunit required pin_cap_ff required threshold_v required dir required
        workers required}]
    dict with o {}
    set plan [holders $job $nets]
    set hl [dict get $plan holders]
    if {![dict size $hl]} { return [dict create holders {} rows {} fixes {} threshold_v $threshold_v] }
    set ctxs [contexts $kit $job $thresholds $perunit $cells [dict keys $hl]]
    set vdd [dict get $job corner_settings vdd_v]
    set as0 [lindex [aggressor_slews $job] 0]
    set pts {}
    dict for {h levels} $hl {
        foreach level $levels {
            foreach len [dict get $job glitch_ref_um] { lappend pts [pt $h $level $len $as0] }
        }
    }
    foreach g [dict get $plan nets] {
        lassign $g drv len h level
        foreach as [aggressor_slews $job] { lappend pts [pt $h $level $len $as] }
    }
    set M [simulate $job $ctxs $pts $threshold_v $dir $workers runs]
    set tables [characterise $job $vdd $thresholds $perunit $pin_cap_ff $hl $M]
    set rows {}
    foreach g [dict get $plan nets] {
        lassign $g drv len h level
        foreach as [aggressor_slews $job] {
            lappend rows [row $vdd $thresholds $perunit $pin_cap_ff $tables $threshold_v $drv $len $h $level $as \
                [dict get $M [pt $h $level $len $as]]]
        }
    }
    set fx [fixes $job $ctxs $tables $rows $threshold_v $vdd $dir $workers $M]
    return [dict create holders $tables rows $rows fixes $fx threshold_v $threshold_v]
}

package provide usfx::glitch 0.1
