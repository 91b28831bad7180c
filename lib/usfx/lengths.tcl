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

# usfx::lengths::cap_limit_um --
#   Purpose: L_cap of the rule. Pure.
#   Arguments: pu (per-unit dict), max_cap_ff, pin_cap_ff, factor.
#   Result: um; {USFX LIMIT} naming the driver when the pin alone exceeds max_capacitance.
proc ::usfx::lengths::cap_limit_um {driver pu max_cap_ff pin_cap_ff factor} {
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
#           {USFX LIMIT} naming the driver when the shortest run already exceeds it.
proc ::usfx::lengths::transition_limit_um {driver sweep max_ps} {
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

# usfx::lengths::limits --
#   Purpose: every victim driver's limits and sample lengths (see the file's rule), each
#            driver of ctxs in the topology its context is of (its per-unit values); the
#            transition sweeps of all drivers run in one simulate stage.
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
    set f [dict get $job length_factor]
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    set lcap [dict create]
    set pts [dict create]
    foreach drv [dict keys $ctxs] {
        dict set lcap $drv [cap_limit_um $drv $perunit [dict get $max_cap_ff $drv] $pin_cap_ff $f]
        dict set pts $drv [sweep_points $job $drv [dict get $lcap $drv]]
    }
    set M [::usfx::study::simulate $ctxs [concat {*}[dict values $pts]] $dir $workers lengths]
    set out [dict create]
    foreach drv [dict keys $ctxs] {
        set byl [dict create]
        foreach p [dict get $pts $drv] {
            set l [dict get $p length_um]
            set s [dict get $M $p far_slew_ps]
            if {![dict exists $byl $l] || $s > [dict get $byl $l]} { dict set byl $l $s }
        }
        set sweep [lmap l [dict keys $byl] {list $l [dict get $byl $l]}]
        set t [transition_limit_um $drv $sweep $maxtr]
        set r [dict create max_cap_ff [dict get $max_cap_ff $drv] pin_cap_ff $pin_cap_ff factor $f \
            lcap_um [dict get $lcap $drv] limited [dict get $t limited]]
        if {[dict get $t limited] && [dict get $t length_um] < [dict get $lcap $drv]} {
            dict set r ltr_um [dict get $t length_um]
            dict set r lmax_um [dict get $t length_um]
            dict set r limit max_transition
        } else {
            if {[dict get $t limited]} { dict set r ltr_um [dict get $t length_um] }
            dict set r lmax_um [dict get $lcap $drv]
            dict set r limit max_capacitance
        }
        dict set r lengths_um [pick $drv [lindex [dict get $job lengths] 1] [dict get $r lmax_um]]
        dict set r sweep $sweep
        dict set r victim_slew_ps [::usfx::study::lone_vslew $job]
        dict set out $drv $r
    }
    return $out
}

package provide usfx::lengths 0.1
