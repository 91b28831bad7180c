# ramp.tcl -- switch factor of a coupling capacitor between two linear ramps
# (Kahng, Muddu, Sarto, "On Switch Factor Based Analysis of Coupled RC Interconnects",
# sections 2.1 and 2.2) and the charge-sharing glitch on a floating quiet victim. Pure procs.
#
# Definitions used by every proc here:
#   - Victim B and aggressor A are linear ramps at the two nodes of one coupling capacitor C.
#   - A slew is a Liberty transition in ps: the time between the lower and upper slew
#     thresholds times the library's slew derate (sky130 hd header: 20 % and 80 %,
#     slew_derate_from_library 1.0). The thresholds and the derate are arguments
#     (-slew_lower_pct, -slew_upper_pct, -slew_derate), so the full 0-100 % ramp time is
#     2*T_R = usfx::measure::full_ramp_ps (the one full-ramp rule): slew / derate /
#     ((upper - lower) / 100) (slew/0.6 for 20/80 at derate 1), and T_R is the 0-50 %
#     time. T_R1 belongs to the aggressor, T_R2 to the victim.
#   - K = T_R2 / T_R1 (victim over aggressor) = victim slew / aggressor slew.
#   - offset_ps = (time of A's 50 % crossing) - (time of B's 50 % crossing). Negative:
#     the aggressor switches earlier than the victim. In the paper's terms
#     T_A = t2 - t1 = offset + T_R2 - T_R1.
#   - direction: opposite (B falls while A rises; the setup / max-delay case) or same
#     (both fall; the hold / min-delay case). The result does not depend on which edge
#     is rising, only on whether the two are opposite.
#   - The window is B's start t1 to B's 50 % crossing t4 = t1 + T_R2. A starts at t2
#     and ends at t3 = t2 + 2*T_R1.
#   - Switch factor SF = time average over [t1, t4] of C_eq(B)/C; for ramps this is the
#     charge through C over the window divided by C times B's swing over the window:
#         SF = 1 + s * overlap / T_R1,   s = +1 opposite, -1 same,
#     overlap = length of [t2, t3] intersected with [t1, t4]. Equivalently the paper's
#     region average (R1: A not yet moving, C_eq = C; R2: both moving, C_eq = C(1 +- K);
#     R3: A done, C_eq = C).
#   - Consequences: SF lies in [-1, 3]. 3 needs K >= 2 and the whole aggressor edge
#     inside the window; for K < 2 the window (length T_R2 = K*T_R1) is shorter than the
#     aggressor edge, so the maximum is 1 + K (2 for K = 1) and the minimum 1 - K.
#     No overlap (A done before t1, or A starting at or after t4) gives exactly 1.

package require usfx::util
package require usfx::measure

namespace eval ::usfx::ramp {
    # Keys shared by the ramp procs (the thresholds required: none is hard-wired; the
    # derate is 1 where not given, as Liberty's slew_derate_from_library is when a
    # library does not write it).
    variable ramp_keys {
        victim_slew_ps    required
        aggressor_slew_ps required
        offset_ps         required
        direction         required
        slew_lower_pct    required
        slew_upper_pct    required
        slew_derate       {default 1.0}
    }
}

# usfx::ramp::Inputs (internal) --
#   Purpose: parse and check the ramp keys for one command.
#   Arguments: cmd (name for messages), argl (the caller's -key value list), spec (the
#              keys the command takes, a subset or superset of ramp_keys).
#   Result: dict of the checked values (doubles), plus tr1_ps, tr2_ps (0-50 % times of
#           aggressor and victim, ps) and k (T_R2/T_R1) when both slews are present.
#           Errors {USFX ARGS} naming the argument.
proc ::usfx::ramp::Inputs {cmd argl spec} {
    set o [::usfx::keys $cmd $argl $spec]
    set out [dict create]
    foreach key {slew_lower_pct slew_upper_pct} {
        if {![dict exists $o $key]} continue
        set v [::usfx::number "$cmd: -$key" [dict get $o $key]]
        if {$v <= 0.0 || $v >= 100.0} {
            ::usfx::fail ARGS "$cmd: -$key: [dict get $o $key] is not inside (0, 100)"
        }
        dict set out $key $v
    }
    if {[dict exists $out slew_lower_pct] && [dict exists $out slew_upper_pct]
        && [dict get $out slew_lower_pct] >= [dict get $out slew_upper_pct]} {
        ::usfx::fail ARGS "$cmd: -slew_lower_pct [dict get $o slew_lower_pct] is not\
            below -slew_upper_pct [dict get $o slew_upper_pct]"
    }
    if {[dict exists $o slew_derate]} {
        set v [::usfx::number "$cmd: -slew_derate" [dict get $o slew_derate]]
        if {$v <= 0.0} {
            ::usfx::fail ARGS "$cmd: -slew_derate: [dict get $o slew_derate] is not above 0"
        }
        dict set out slew_derate $v
    }
    foreach key {victim_slew_ps aggressor_slew_ps} {
        if {![dict exists $o $key]} continue
        set v [::usfx::number "$cmd: -$key" [dict get $o $key]]
        if {$v <= 0.0} {
            ::usfx::fail ARGS "$cmd: -$key: [dict get $o $key] is not above 0"
        }
        dict set out $key $v
    }
    if {[dict exists $o offset_ps]} {
        dict set out offset_ps [::usfx::number "$cmd: -offset_ps" [dict get $o offset_ps]]
    }
    if {[dict exists $o direction]} {
        dict set out direction \
            [::usfx::oneof "$cmd: -direction" [dict get $o direction] {opposite same}]
    }
    if {[dict exists $o steps]} {
        set n [dict get $o steps]
        if {![string is entier -strict $n] || $n < 1 || $n > 10000000} {
            ::usfx::fail ARGS "$cmd: -steps: \"$n\" is not an integer in 1..10000000"
        }
        dict set out steps [expr {int($n)}]
    }
    if {[dict exists $out slew_lower_pct] && [dict exists $out slew_upper_pct]} {
        set th [dict create slew_lower_pct_rise [dict get $out slew_lower_pct] \
            slew_upper_pct_rise [dict get $out slew_upper_pct] \
            slew_derate [expr {[dict exists $out slew_derate] ? [dict get $out slew_derate] : 1.0}]]
        foreach {key tr} {aggressor_slew_ps tr1_ps victim_slew_ps tr2_ps} {
            if {[dict exists $out $key]} {
                dict set out $tr [expr {[::usfx::measure::full_ramp_ps $th [dict get $out $key]] / 2.0}]
            }
        }
        if {[dict exists $out tr1_ps] && [dict exists $out tr2_ps]} {
            dict set out k [expr {[dict get $out tr2_ps] / [dict get $out tr1_ps]}]
        }
    }
    return $out
}

# usfx::ramp::regions --
#   Purpose: the paper's time points and the lengths of regions R1, R2, R3 inside the
#            victim's window [t1, t4], for linear ramps.
#   Arguments: -victim_slew_ps, -aggressor_slew_ps (ps, > 0), -offset_ps (ps, A's 50 %
#              crossing minus B's), -direction opposite|same, -slew_lower_pct,
#              -slew_upper_pct (percent of VDD). All required; and -slew_derate (the
#              library's slew derate, > 0; 1 when not given).
#   Result: dict tr1_ps tr2_ps k t1_ps t2_ps t3_ps t4_ps r1_ps r2_ps r3_ps, times in ps
#           with B's 50 % crossing at 0 (t4 = 0, t1 = -T_R2, t2 = offset - T_R1,
#           t3 = offset + T_R1). r1: window time before A starts (C_eq = C); r2: overlap
#           (C_eq = C(1 +- K)); r3: window time after A ends (C_eq = C); r1+r2+r3 = T_R2.
proc ::usfx::ramp::regions {args} {
    variable ramp_keys
    return [Regions [Inputs ramp::regions $args $ramp_keys]]
}

# usfx::ramp::Regions (internal) --
#   Purpose: the body of usfx::ramp::regions, on the checked inputs of Inputs.
#   Arguments: p (dict from Inputs with tr1_ps tr2_ps k offset_ps).
#   Result: as usfx::ramp::regions.
proc ::usfx::ramp::Regions {p} {
    dict with p {}
    set t1 [expr {-$tr2_ps}]
    set t4 0.0
    set t2 [expr {$offset_ps - $tr1_ps}]
    set t3 [expr {$offset_ps + $tr1_ps}]
    # R1 ends where A starts (clamped to the window); R2 ends where A ends.
    set a [expr {min(max($t2, $t1), $t4)}]
    set b [expr {min(max($t3, $t1), $t4)}]
    return [dict create tr1_ps $tr1_ps tr2_ps $tr2_ps k $k \
        t1_ps $t1 t2_ps $t2 t3_ps $t3 t4_ps $t4 \
        r1_ps [expr {$a - $t1}] r2_ps [expr {$b - $a}] r3_ps [expr {$t4 - $b}]]
}

# usfx::ramp::factor --
#   Purpose: exact switch factor for linear ramps, from the closed-form region average
#            C_eq^avg(B)/C = (r1*1 + r2*(1 +- K) + r3*1) / T_R2 (paper eq. 3, 6 and the
#            partial-overlap equation), i.e. 1 +- overlap/T_R1.
#   Arguments: as usfx::ramp::regions (the same keys).
#   Result: SF (dimensionless), in [-1, 3]: 3 for K >= 2 with A's whole edge inside
#           [t1, t4]; 1 + K at most for K < 2; 1 without overlap; -1 best case, same
#           direction, K >= 2.
proc ::usfx::ramp::factor {args} {
    variable ramp_keys
    set p [Inputs ramp::factor $args $ramp_keys]
    set r [Regions $p]
    set s [expr {[dict get $p direction] eq "opposite" ? 1.0 : -1.0}]
    set ceq_r2 [expr {1.0 + $s * [dict get $r k]}]
    dict with r {
        return [expr {($r1_ps * 1.0 + $r2_ps * $ceq_r2 + $r3_ps * 1.0) / $tr2_ps}]
    }
}

# usfx::ramp::region2_factor --
#   Purpose: C_eq^R2(B)/C while both nodes move (paper eq. 1 and eq. 4): the
#            instantaneous factor in region R2, not a time average, unbounded in K.
#   Arguments: -victim_slew_ps, -aggressor_slew_ps (ps, > 0), -direction opposite|same,
#              -slew_lower_pct, -slew_upper_pct. All required; -slew_derate as regions.
#              (Both slews share the thresholds, so K is the slew ratio; the thresholds
#              are still checked.)
#   Result: 1 + K (opposite) or 1 - K (same), dimensionless. Example: T_R1 = 50 ps,
#           T_R2 = 1000 ps gives 21.
proc ::usfx::ramp::region2_factor {args} {
    variable ramp_keys
    set spec [dict remove $ramp_keys offset_ps]
    set p [Inputs ramp::region2_factor $args $spec]
    set s [expr {[dict get $p direction] eq "opposite" ? 1.0 : -1.0}]
    return [expr {1.0 + $s * [dict get $p k]}]
}

# usfx::ramp::waveforms --
#   Purpose: the two ramps as explicit piecewise-linear waveforms with VDD = 1, in the
#            manner of a SPICE PWL source; B's 50 % crossing is at time 0.
#   Arguments: as usfx::ramp::regions (the same keys).
#   Result: dict victim {t v t v} aggressor {t v t v} window {t1 t4}; times in ps,
#           voltages in units of VDD. The victim falls from 1 to 0; the aggressor rises
#           (opposite) or falls (same). Before its first point and after its last a
#           waveform holds the nearest value.
proc ::usfx::ramp::waveforms {args} {
    variable ramp_keys
    set p [Inputs ramp::waveforms $args $ramp_keys]
    dict with p {}
    set tb0 [expr {-$tr2_ps}]
    set tb1 [expr {$tr2_ps}]
    set ta0 [expr {$offset_ps - $tr1_ps}]
    set ta1 [expr {$offset_ps + $tr1_ps}]
    if {$direction eq "opposite"} {
        set agg [list $ta0 0.0 $ta1 1.0]
    } else {
        set agg [list $ta0 1.0 $ta1 0.0]
    }
    return [dict create victim [list $tb0 1.0 $tb1 0.0] aggressor $agg \
        window [list $tb0 0.0]]
}

# usfx::ramp::Segments (internal) --
#   Purpose: the sloped segments of a piecewise-linear waveform.
#   Arguments: pts {t0 v0 t1 v1 ...} with increasing times (ps), sign (+1 or -1, a
#              factor on every slope).
#   Result: list of {t_start t_end slope} (slope in units per ps, times sign).
proc ::usfx::ramp::Segments {pts sign} {
    set segs {}
    foreach {ta va} [lrange $pts 0 end-2] {tb vb} [lrange $pts 2 end] {
        if {$ta eq ""} break
        lappend segs [list $ta $tb [expr {$sign * ($vb - $va) / ($tb - $ta)}]]
    }
    return $segs
}

# usfx::ramp::Value (internal) --
#   Purpose: value of a piecewise-linear waveform at time t (held outside its points).
#   Arguments: pts {t0 v0 t1 v1 ...} with increasing times, t.
#   Result: the value.
proc ::usfx::ramp::Value {pts t} {
    set value [lindex $pts 1]
    foreach {ta va} [lrange $pts 0 end-2] {tb vb} [lrange $pts 2 end] {
        if {$ta eq ""} break
        if {$t >= $tb} {
            set value $vb
        } elseif {$t > $ta} {
            set value [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
        }
    }
    return $value
}

# usfx::ramp::integrate_factor --
#   Purpose: the switch factor by numerical integration, independent of the closed form:
#            builds the PWL waveforms (usfx::ramp::waveforms), samples the coupling
#            current i = C d(V_B - V_A)/dt on a uniform grid of N steps over [t1, t4],
#            integrates it by the trapezoid rule and divides by C * dV_B over the window.
#            At an interior grid point on a corner of a waveform (within 1e-6 of a step)
#            the current is the mean of its left and right limits; at t1 the right limit,
#            at t4 the left limit. Corners between grid points are where the trapezoid
#            error comes from: at most about K/N relative (opposite direction), from the
#            aggressor's two corners.
#   Arguments: the keys of usfx::ramp::regions (the same keys) and -steps N (required,
#              integer 1..10000000; e.g. 20000).
#   Result: SF = Q / (C * dV_B), both signed, so opposite switching gives SF > 1
#           (dimensionless).
proc ::usfx::ramp::integrate_factor {args} {
    variable ramp_keys
    set spec [dict merge $ramp_keys {steps required}]
    set p [Inputs ramp::integrate_factor $args $spec]
    set w [waveforms {*}[dict remove $args -steps --steps]]
    set vb [dict get $w victim]
    set va [dict get $w aggressor]
    lassign [dict get $w window] t1 t4
    # d(V_B - V_A)/dt is the sum of the slopes of B's segments and minus A's.
    set segs [concat [Segments $vb 1.0] [Segments $va -1.0]]
    set n [dict get $p steps]
    set h [expr {($t4 - $t1) / double($n)}]
    set eps [expr {1e-6 * $h}]
    set sum 0.0
    for {set k 0} {$k <= $n} {incr k} {
        set t [expr {$k == $n ? $t4 : $t1 + $k * $h}]
        set left 0.0
        set right 0.0
        foreach seg $segs {
            lassign $seg ta tb m
            if {$t > $ta + $eps && $t <= $tb + $eps} { set left [expr {$left + $m}] }
            if {$t >= $ta - $eps && $t < $tb - $eps} { set right [expr {$right + $m}] }
        }
        if {$k == 0} {
            set sum [expr {$sum + 0.5 * $right}]
        } elseif {$k == $n} {
            set sum [expr {$sum + 0.5 * $left}]
        } else {
            set sum [expr {$sum + 0.5 * ($left + $right)}]
        }
    }
    # C = 1: it cancels between the charge and C * dV_B.
    set charge [expr {$sum * $h}]
    set dvb [expr {[Value $vb $t4] - [Value $vb $t1]}]
    return [expr {$charge / $dvb}]
}

# usfx::ramp::worst_offset_ps --
#   Purpose: an offset that maximises the opposite-direction switch factor: the
#            aggressor's edge ends as the victim crosses 50 % (t3 = t4, paper Figure 2),
#            i.e. offset = -T_R1. It depends on the aggressor slew only.
#   Arguments: -victim_slew_ps, -aggressor_slew_ps (ps, > 0), -slew_lower_pct,
#              -slew_upper_pct. All required; -slew_derate as regions.
#   Result: offset in ps (negative). The maximum is not unique: every offset between
#           -T_R1 and T_R1 - T_R2 gives the same maximum, min(3, 1 + K); -T_R1 is one
#           end of that interval (the late end for K >= 2, the early end for K < 2).
proc ::usfx::ramp::worst_offset_ps {args} {
    variable ramp_keys
    set spec [dict remove $ramp_keys offset_ps direction]
    set p [Inputs ramp::worst_offset_ps $args $spec]
    return [expr {-[dict get $p tr1_ps]}]
}

# usfx::ramp::best_offset_ps --
#   Purpose: an offset that minimises the same-direction switch factor: both edges start
#            together (t2 = t1, paper eq. 6), i.e. offset = T_R1 - T_R2.
#   Arguments: as usfx::ramp::worst_offset_ps.
#   Result: offset in ps. The minimum, max(-1, 1 - K), is reached on the same interval
#           of offsets as the opposite-direction maximum (between -T_R1 and T_R1 - T_R2);
#           T_R1 - T_R2 is its other end.
proc ::usfx::ramp::best_offset_ps {args} {
    variable ramp_keys
    set spec [dict remove $ramp_keys offset_ps direction]
    set p [Inputs ramp::best_offset_ps $args $spec]
    return [expr {[dict get $p tr1_ps] - [dict get $p tr2_ps]}]
}

# usfx::ramp::charge_share --
#   Purpose: peak glitch on a floating quiet victim when the aggressor steps by VDD:
#            charge sharing between coupling and grounded capacitance,
#            V = VDD * Cc / (Cc + Cg). No driver holds the victim (an upper bound).
#   Arguments: -vdd_v (V, > 0), -cc_ff (coupling, fF, >= 0), -cg_ff (victim to ground,
#              fF, >= 0), with Cc + Cg > 0. All required.
#   Result: peak glitch in V (0.600 for 1.8 V, 5 fF, 10 fF).
proc ::usfx::ramp::charge_share {args} {
    set cmd ramp::charge_share
    set o [::usfx::keys $cmd $args {vdd_v required cc_ff required cg_ff required}]
    set vdd [::usfx::number "$cmd: -vdd_v" [dict get $o vdd_v]]
    if {$vdd <= 0.0} { ::usfx::fail ARGS "$cmd: -vdd_v: [dict get $o vdd_v] is not above 0" }
    set cc [::usfx::number "$cmd: -cc_ff" [dict get $o cc_ff] {0 {}}]
    set cg [::usfx::number "$cmd: -cg_ff" [dict get $o cg_ff] {0 {}}]
    if {$cc + $cg <= 0.0} {
        ::usfx::fail ARGS "$cmd: -cc_ff and -cg_ff are both 0: no capacitance to share"
    }
    return [expr {$vdd * $cc / ($cc + $cg)}]
}

package provide usfx::ramp 0.1
