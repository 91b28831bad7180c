# lengths.tcl -- the sample lengths of each victim driver, from its own limits.
#
# The rule (one place; the report states it with the numbers):
#   L_cap  the longest run whose folded load at factor F (the job's length_factor, the
#          linear-ramp setup bound 3) stays within the driver's characterised
#          max_capacitance: L*(Cg + F*Cc) + Cpin(receiver D) <= max_capacitance;
#   L_tr   the longest run whose receiver-pin transition (20-80%, the slower edge) at the
#          same factor, driven at the job's slowest victim input slew, stays within the
#          spec's max_transition: found on a sweep of length_sweep_points folded runs at
#          L_cap*i/n (i = 1..n), interpolated linearly between the two runs that bracket
#          it (none when even L_cap stays within: then L_cap limits);
#   L_max  = min(L_cap, L_tr);
#   lengths: each fraction of the job's rule times L_max, rounded down to 5 um.
# A job may instead name its lengths (lengths {um {...}}); the flow then checks each
# against the same two limits.
#
# Units: um, fF, ps.

package require usfx::util
package require usfx::wire
package require usfx::study

namespace eval ::usfx::lengths {
    # Lengths are rounded down to a multiple of this (um).
    variable step_um 5
}

# usfx::lengths::round_um --
#   Purpose: the step the sample lengths are rounded down to (um, step_um), for the
#            report's rule. Pure.
#   Result: um.
proc ::usfx::lengths::round_um {} {
    variable step_um
    return $step_um
}

# usfx::lengths::cap_limit_um --
#   Purpose: L_cap of the rule. Pure.
#   Arguments: pu (per-unit dict), max_cap_ff, pin_cap_ff, factor.
#   Result: um; {USFX LIMIT} naming the driver when the pin alone exceeds max_capacitance.
proc ::usfx::lengths::cap_limit_um {driver pu max_cap_ff pin_cap_ff factor} {
    foreach {what v} [list "max_capacitance (fF)" $max_cap_ff "receiver pin capacitance (fF)" $pin_cap_ff factor $factor] {
        if {![::usfx::finite $v]} { ::usfx::fail LIMIT "driver $driver: $what \"$v\" is not a number" }
    }
    if {$pin_cap_ff >= $max_cap_ff} {
        ::usfx::fail LIMIT "driver $driver: the receiver pin ([::usfx::fmt 3 $pin_cap_ff] fF) alone reaches its max_capacitance [::usfx::fmt 3 $max_cap_ff] fF"
    }
    return [::usfx::wire::max_length_um $pu -max_cap_ff $max_cap_ff -factor $factor -pin_cap_ff $pin_cap_ff]
}

# usfx::lengths::transition_limit_um --
#   Purpose: L_tr of the rule from a length sweep. Pure.
#   Arguments: driver (for messages), sweep (list of {length_um slew_ps}, the slower edge's
#              receiver-pin transition, increasing lengths), max_ps (max_transition).
#   Result: dict limited 1 length_um L (the first crossing of max_ps, interpolated
#           linearly) or limited 0 (the sweep never reaches max_ps).
#           {USFX LIMIT} naming the driver when the shortest run already exceeds it, and
#           when the sweep has no run, a run that is not {length_um slew_ps} with finite
#           numbers, lengths that do not increase, or max_ps is not a number.
proc ::usfx::lengths::transition_limit_um {driver sweep max_ps} {
    if {![::usfx::finite $max_ps]} { ::usfx::fail LIMIT "driver $driver: max_transition \"$max_ps\" ps is not a number" }
    if {![llength $sweep]} { ::usfx::fail LIMIT "driver $driver: the transition sweep has no run" }
    set prev ""
    foreach run $sweep {
        if {[llength $run] != 2} { ::usfx::fail LIMIT "driver $driver: sweep run \"$run\" is not {length_um slew_ps}" }
        lassign $run l sl
        if {![::usfx::finite $l] || ![::usfx::finite $sl]} {
            ::usfx::fail LIMIT "driver $driver: sweep run at \"$l\" um: transition \"$sl\" ps is not a number"
        }
        if {$prev ne "" && $l <= $prev} {
            ::usfx::fail LIMIT "driver $driver: the sweep's lengths do not increase at $l um"
        }
        set prev $l
    }
    lassign [lindex $sweep 0] l0 s0
    if {$s0 > $max_ps} {
        ::usfx::fail LIMIT "driver $driver: the receiver-pin transition is [::usfx::fmt 1 $s0] ps at $l0 um, the shortest run of the sweep, over max_transition [::usfx::fmt 1 $max_ps] ps"
    }
    foreach a [lrange $sweep 0 end-1] b [lrange $sweep 1 end] {
        lassign $a la sa
        lassign $b lb sb
        if {$sb > $max_ps} {
            return [dict create limited 1 length_um [expr {$la + ($lb - $la) * ($max_ps - $sa) / double($sb - $sa)}]]
        }
    }
    return [dict create limited 0]
}

# usfx::lengths::pick --
#   Purpose: the sample lengths: each fraction of L_max, rounded down to step_um. Pure.
#   Result: list of lengths (um, integers); {USFX LIMIT} naming the driver when one would
#           be below step_um or two coincide.
proc ::usfx::lengths::pick {driver fractions lmax_um} {
    variable step_um
    set out {}
    foreach f $fractions {
        set l [expr {int(floor($f * $lmax_um / $step_um)) * $step_um}]
        if {$l < $step_um} {
            ::usfx::fail LIMIT "driver $driver: fraction $f of its longest run ([::usfx::fmt 1 $lmax_um] um) is below $step_um um"
        }
        if {$l in $out} {
            ::usfx::fail LIMIT "driver $driver: fractions [join $fractions {, }] of [::usfx::fmt 1 $lmax_um] um give the length $l um twice"
        }
        lappend out $l
    }
    return $out
}

# usfx::lengths::sweep_points --
#   Purpose: the folded runs of the transition sweep of one driver: both edges at each
#            length L_cap*i/n (rounded to 0.1 um), quiet aggressor, at the factor. Pure.
proc ::usfx::lengths::sweep_points {job driver lcap_um} {
    set n [dict get $job length_sweep_points]
    set vs [::usfx::study::lone_vslew $job]
    set as [::usfx::study::quiet_aslew $job]
    set pts {}
    for {set i 1} {$i <= $n} {incr i} {
        set l [expr {round(10.0 * $lcap_um * $i / $n) / 10.0}]
        foreach edge [dict get $job edges] {
            lappend pts [::usfx::study::pt $driver folded $l $vs $as 0 $edge quiet [dict get $job length_factor]]
        }
    }
    return $pts
}

# usfx::lengths::plan --
#   Purpose: the first half of the rule: every driver's L_cap and the folded runs of
#            its transition sweep. Pure.
#   Arguments: job, pu (the topology's per-unit values), drivers, max_cap_ff (driver ->
#              characterised max_capacitance), pin_cap_ff (the receiver's D).
#   Result: dict lcap (driver -> um) pts (driver -> sweep_points). {USFX LIMIT} naming
#           a driver without a max_capacitance, and as cap_limit_um.
proc ::usfx::lengths::plan {job pu drivers max_cap_ff pin_cap_ff} {
    set f [dict get $job length_factor]
    set lcap [dict create]
    set pts [dict create]
    foreach drv $drivers {
        if {![dict exists $max_cap_ff $drv]} { ::usfx::fail LIMIT "driver $drv: no max_capacitance" }
        dict set lcap $drv [cap_limit_um $drv $pu [dict get $max_cap_ff $drv] $pin_cap_ff $f]
        dict set pts $drv [sweep_points $job $drv [dict get $lcap $drv]]
    }
    return [dict create lcap $lcap pts $pts]
}

# usfx::lengths::decide --
#   Purpose: the second half of the rule, from the sweep's runs: per driver, the
#            slower edge's receiver-pin transition at each length of its sweep, L_tr
#            (transition_limit_um), L_max = min(L_cap, L_tr) and the lengths. Pure.
#   Arguments: job, max_cap_ff (driver -> fF), pin_cap_ff, plan (usfx::lengths::plan's),
#              M (point -> measurements, far_slew_ps among them: usfx::study::simulate's).
#   Result: dict driver -> as usfx::lengths::limits. {USFX LIMIT} naming the driver
#           (and the run) when a run of its sweep has no transition, and as
#           transition_limit_um and pick.
proc ::usfx::lengths::decide {job max_cap_ff pin_cap_ff plan M} {
    set f [dict get $job length_factor]
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    set out [dict create]
    dict for {drv pts} [dict get $plan pts] {
        set lcap [dict get $plan lcap $drv]
        set byl [dict create]
        foreach p $pts {
            set l [dict get $p length_um]
            if {![dict exists $M $p far_slew_ps]} {
                ::usfx::fail LIMIT "driver $drv: the sweep's run at $l um ([dict get $p edge]) gave no receiver-pin transition"
            }
            set s [dict get $M $p far_slew_ps]
            if {![::usfx::finite $s]} {
                ::usfx::fail LIMIT "driver $drv: the sweep's run at $l um ([dict get $p edge]): transition \"$s\" ps is not a number"
            }
            if {![dict exists $byl $l] || $s > [dict get $byl $l]} { dict set byl $l $s }
        }
        set sweep [lmap l [dict keys $byl] {list $l [dict get $byl $l]}]
        set t [transition_limit_um $drv $sweep $maxtr]
        set r [dict create max_cap_ff [dict get $max_cap_ff $drv] pin_cap_ff $pin_cap_ff factor $f \
            lcap_um $lcap limited [dict get $t limited]]
        if {[dict get $t limited] && [dict get $t length_um] < $lcap} {
            dict set r ltr_um [dict get $t length_um]
            dict set r lmax_um [dict get $t length_um]
            dict set r limit max_transition
        } else {
            if {[dict get $t limited]} { dict set r ltr_um [dict get $t length_um] }
            dict set r lmax_um $lcap
            dict set r limit max_capacitance
        }
        dict set r lengths_um [pick $drv [lindex [dict get $job lengths] 1] [dict get $r lmax_um]]
        dict set r sweep $sweep
        dict set r victim_slew_ps [::usfx::study::lone_vslew $job]
        dict set out $drv $r
    }
    return $out
}

# usfx::lengths::limits --
#   Purpose: every victim driver's limits and sample lengths (see the file's rule), each
#            driver of ctxs in the topology its context is of (its per-unit values); the
#            transition sweeps of all drivers run in one simulate stage (plan, simulate,
#            decide).
#   Arguments: -job, -perunit (the topology's), -ctxs (driver -> study context), -max_cap_ff (driver ->
#              characterised max_capacitance), -pin_cap_ff (the receiver's D), -dir,
#              -workers.
#   Result: dict driver -> dict max_cap_ff pin_cap_ff factor lcap_um limited (0|1) [ltr_um]
#           lmax_um limit (max_capacitance|max_transition) lengths_um sweep (list of
#           {length_um slew_ps}) victim_slew_ps.
proc ::usfx::lengths::limits {args} {
    set o [::usfx::keys lengths::limits $args {job required perunit required ctxs required
        max_cap_ff required pin_cap_ff required dir required workers required}]
    dict with o {}
    set pl [plan $job $perunit [dict keys $ctxs] $max_cap_ff $pin_cap_ff]
    set M [::usfx::study::simulate $ctxs [concat {*}[dict values [dict get $pl pts]]] $dir $workers lengths]
    return [decide $job $max_cap_ff $pin_cap_ff $pl $M]
}

package provide usfx::lengths 0.1
