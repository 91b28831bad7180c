# maxcap.tcl -- max_capacitance of a cell's outputs (usfx::charlib's procedure for it):
# the sweep's loads and settling, and the rule.
#
# max_capacitance (the rule is written, and applied, in one place: max_capacitance): for
# each output with timing arcs, the smallest load at which any output transition of that
# output reaches the library's max_transition, over a fine load sweep at the largest
# index_1 slew (points of kind maxcap, in the same ngspice run as the tables: index_2's top
# / 4 up to its top at ratio 2^(1/8), both input edges), interpolated linearly between the
# first bracketing pair of loads, never above index_2's top, lowered below any table
# point inside the limits whose transition is above max_transition, rounded down to 0.001
# fF. A curve over the limit at its lowest load is an error, never a default.
#
# The sweep's points are planned with the arcs' (usfx::charlib::points, combinational.tcl)
# and measured as arc points; usfx::charlib::assemble and usfx::charlib::cell read the
# limit through output_limit. Pure procs. Units: ps, fF. Errors: {USFX CHAR} for a curve
# that starts over the limit, {USFX ARGS} for bad arguments, each naming the cell and the
# output.

package require usfx::util

namespace eval ::usfx::charlib {
    # max_capacitance sweep (see max_capacitance for the rule): loads from index_2's top
    # / 2^maxcap_octaves_below up to the top, maxcap_per_octave loads per octave (ratio
    # 2^(1/8)): 17 loads, both input edges, at the largest index_1 slew. Nothing above
    # index_2's top is swept: max_capacitance never exceeds it (the tables would be
    # extrapolated there).
    variable maxcap_octaves_below 2
    variable maxcap_per_octave 8
    # Settling of a sweep point after its input ramp (ps): 500 plus maxcap_settle_top_ps
    # scaled by load / top. The output ends within rail_tol of its rail about 1.8 of its
    # 20-80% transitions after the ramp (measured 1.77-1.80 on the plain netlists of the six
    # cells), and the kit sizes index_2 so that the transition at its top, at the largest
    # slew, is near its max_transition (1.1-1.8 ns): 4500 ps covers transitions up to 2.5 ns
    # at the top. A point that has not settled is an error naming it (out_edge), not a value.
    variable maxcap_settle_top_ps 4500.0
    # max_capacitance is rounded down to this (fF).
    variable maxcap_round_ff 0.001
}

# usfx::charlib::maxcap_loads --
#   Purpose: the load sweep of the max_capacitance search of an output whose tables end at
#            top_ff (index_2's top): geometric from top / 2^maxcap_octaves_below up to top,
#            maxcap_per_octave loads an octave. Pure.
#   Arguments: top_ff (fF, > 0).
#   Result: list of loads (fF, increasing, 6 significant digits, the last = top_ff; 17
#           loads by default).
proc ::usfx::charlib::maxcap_loads {top_ff} {
    variable maxcap_octaves_below
    variable maxcap_per_octave
    ::usfx::number "charlib::maxcap_loads: top load (fF)" $top_ff {0 {}}
    if {$top_ff <= 0} { ::usfx::fail ARGS "charlib::maxcap_loads: top load $top_ff fF is not positive" }
    set out {}
    for {set k [expr {-$maxcap_octaves_below * $maxcap_per_octave}]} {$k < 0} {incr k} {
        lappend out [expr {double([format %.6g [expr {$top_ff * 2.0 ** ($k / double($maxcap_per_octave))}]])}]
    }
    lappend out [expr {double($top_ff)}]
    return $out
}

# usfx::charlib::maxcap_settle_ps --
#   Purpose: the settling time after the input ramp of a max_capacitance sweep point
#            (ps): 500 + maxcap_settle_top_ps * load_ff / top_ff (fF). Pure.
proc ::usfx::charlib::maxcap_settle_ps {load_ff top_ff} {
    variable maxcap_settle_top_ps
    return [expr {500.0 + $maxcap_settle_top_ps * $load_ff / double($top_ff)}]
}

# usfx::charlib::output_limit --
#   Purpose: max_capacitance of one output from its sweep curves and the transition
#            tables of its delay arcs (max_capacitance's rule; the top is the largest
#            index_2 load of those arcs). Pure.
#   Arguments: cell, pin, sweeps (curve dicts of the max_capacitance sweep), timings (the
#              output's delay timing dicts), max_transition_ps.
#   Result: as max_capacitance.
proc ::usfx::charlib::output_limit {cell pin sweeps timings max_transition_ps} {
    set top {}
    foreach t $timings {
        set m [tcl::mathfunc::max {*}[dict get $t index_2_ff]]
        if {$top eq "" || $m > $top} { set top $m }
    }
    if {$top eq ""} {
        ::usfx::fail ARGS "charlib: cell $cell output $pin: max_capacitance needs the output's tables"
    }
    return [::usfx::charlib::max_capacitance $cell $pin $sweeps $max_transition_ps $top $timings]
}

# usfx::charlib::round_down --
#   Purpose: x rounded down to a multiple of step, where step is 1/q for a whole q (0.001:
#            q = 1000), without the float error of x * q (82.407 stays 82.407). Pure.
#   Result: the multiple (n / q), as a double; {USFX ARGS} for another step.
proc ::usfx::charlib::round_down {x step} {
    set q [expr {round(1.0 / $step)}]
    if {$q < 1 || abs($q * $step - 1.0) > 1e-12} {
        ::usfx::fail ARGS "charlib::round_down: step $step is not 1/n for a whole n"
    }
    set n [expr {entier(floor($x * $q))}]
    while {($n + 1) / double($q) <= $x} { incr n }
    while {$n / double($q) > $x} { incr n -1 }
    return [expr {$n / double($q)}]
}

# usfx::charlib::max_capacitance --
#   Purpose: THE max_capacitance rule of Usfx (the one place it is written and applied).
#            Pure. For an output with timing arcs, max_capacitance is the smallest load at
#            which any output transition of that output (rise_transition or
#            fall_transition, of any arc) at the largest index_1 slew reaches the library's
#            max_transition, over the max_capacitance sweep (curves). It never exceeds
#            index_2's top: the tables hold nothing above it, and a limit there would be
#            extrapolated (max_capacitance_at then says limit index_2). And no table point
#            inside the limits may have a transition above max_transition: where one does
#            (a smaller slew whose transition is the larger), max_capacitance is lowered
#            to just below that point's load (max_capacitance_at says limit table). Each
#            curve (transition against load, one arc, one output edge) is linear between
#            its points: its load is interpolated linearly in the first bracketing pair
#            (below the limit at one load, at or above it at the next; a point exactly at
#            the limit is that load). The result is rounded down to maxcap_round_ff (0.001
#            fF). A curve already at or over the limit at its lowest load is an error
#            (max_capacitance below the sweep), never a default.
#   Arguments: cell, pin (output, for messages), curves (list of dicts related_pin, edge
#              (rise|fall: the output transition), slew_ps, loads_ff (increasing),
#              transition_ps (one per load, ps)), max_transition_ps (ps), top_ff (index_2's
#              top, fF), optional timings (the output's delay timing dicts: their table
#              points are checked as above).
#   Result: dict max_capacitance_ff (fF) max_capacitance_at (dict limit max_transition
#           slew_ps edge related_pin: the transition that reached it; limit index_2
#           load_ff: the table's top; limit table slew_ps edge related_pin load_ff: a table
#           point over max_transition). {USFX CHAR} naming the cell, the output and the
#           curve when a curve starts over the limit; {USFX ARGS} for malformed curves.
proc ::usfx::charlib::max_capacitance {cell pin curves max_transition_ps top_ff {timings {}}} {
    variable maxcap_round_ff
    set where "cell $cell output $pin"
    set lim [::usfx::number "$where: max_transition (ps)" $max_transition_ps {0 {}}]
    ::usfx::number "$where: index_2 top (fF)" $top_ff {0 {}}
    if {![llength $curves]} {
        ::usfx::fail ARGS "$where: max_capacitance: no transition sweep"
    }
    foreach c $curves {
        foreach key {related_pin edge slew_ps loads_ff transition_ps} {
            if {![dict exists $c $key]} { ::usfx::fail ARGS "$where: max_capacitance: a curve has no $key" }
        }
        set loads [dict get $c loads_ff]
        set trans [dict get $c transition_ps]
        if {[llength $loads] < 2 || [llength $loads] != [llength $trans]} {
            ::usfx::fail ARGS "$where: max_capacitance: a curve needs as many transitions as loads, at least 2"
        }
        set prev {}
        foreach x $loads t $trans {
            ::usfx::number "$where: max_capacitance: load (fF)" $x
            ::usfx::number "$where: max_capacitance: transition (ps)" $t
            if {$prev ne "" && $x <= $prev} {
                ::usfx::fail ARGS "$where: max_capacitance: loads do not increase at $x fF"
            }
            set prev $x
        }
    }
    foreach t $timings {
        ::usfx::charlib::Check_transitions $where $t
    }
    set best [list $top_ff [dict create limit index_2 load_ff $top_ff]]
    foreach c $curves {
        dict with c {}
        set name "$edge transition (arc $related_pin->$pin, slew [::usfx::fmt 1 $slew_ps] ps)"
        if {[lindex $transition_ps 0] >= $lim} {
            ::usfx::fail CHAR "$where: max_capacitance is below the sweep: the $name is already [::usfx::fmt 1 [lindex $transition_ps 0]] ps at the lowest load [::usfx::fmt 3 [lindex $loads_ff 0]] fF, at or over max_transition [::usfx::fmt 1 $lim] ps"
        }
        for {set j 1} {$j < [llength $loads_ff]} {incr j} {
            set t1 [lindex $transition_ps $j]
            if {$t1 < $lim} continue
            set c1 [lindex $loads_ff $j]
            if {$t1 == $lim} {
                set x $c1
            } else {
                set c0 [lindex $loads_ff $j-1]
                set t0 [lindex $transition_ps $j-1]
                set x [expr {$c0 + ($lim - $t0) / ($t1 - $t0) * ($c1 - $c0)}]
            }
            if {$x < [lindex $best 0]} {
                set best [list $x [dict create limit max_transition slew_ps $slew_ps edge $edge related_pin $related_pin]]
            }
            break
        }
    }
    set mc [::usfx::charlib::round_down [lindex $best 0] $maxcap_round_ff]
    set at [lindex $best 1]
    foreach t $timings {
        foreach edge {rise fall} {
            foreach s [dict get $t index_1_ps] row [dict get $t ${edge}_transition] {
                if {$s > $lim} continue
                foreach y [dict get $t index_2_ff] v $row {
                    if {$v > $lim && $y <= $mc} {
                        set mc [::usfx::charlib::round_down [expr {$y - $maxcap_round_ff}] $maxcap_round_ff]
                        set at [dict create limit table slew_ps $s edge $edge \
                            related_pin [dict get $t related_pin] load_ff $y]
                    }
                }
            }
        }
    }
    return [dict create max_capacitance_ff $mc max_capacitance_at $at]
}

# usfx::charlib::Check_transitions (internal) --
#   Purpose: a delay arc's transition tables as max_capacitance reads them, checked
#            before it does: a garbled table (a missing index, row or value, one that is
#            no finite number, a shape other than index_1 x index_2) is never read as a
#            table within the limits. Pure.
#   Arguments: where (cell and output, for messages), t (timing dict related_pin
#              index_1_ps index_2_ff rise_transition fall_transition).
#   Result: empty; {USFX ARGS} naming the arc, the table and the point.
proc ::usfx::charlib::Check_transitions {where t} {
    foreach key {related_pin index_1_ps index_2_ff rise_transition fall_transition} {
        if {![dict exists $t $key]} { ::usfx::fail ARGS "$where: max_capacitance: a delay arc has no $key" }
    }
    set arc "arc [dict get $t related_pin]"
    set i1 [dict get $t index_1_ps]
    set i2 [dict get $t index_2_ff]
    if {![llength $i1] || ![llength $i2]} {
        ::usfx::fail ARGS "$where: max_capacitance: $arc has an empty index"
    }
    foreach s $i1 { ::usfx::number "$where: max_capacitance: $arc index_1 (ps)" $s }
    foreach y $i2 { ::usfx::number "$where: max_capacitance: $arc index_2 (fF)" $y }
    foreach edge {rise fall} {
        set rows [dict get $t ${edge}_transition]
        if {[llength $rows] != [llength $i1]} {
            ::usfx::fail ARGS "$where: max_capacitance: $arc ${edge}_transition has [llength $rows] rows, index_1 [llength $i1] points"
        }
        foreach s $i1 row $rows {
            if {[llength $row] != [llength $i2]} {
                ::usfx::fail ARGS "$where: max_capacitance: $arc ${edge}_transition at $s ps has [llength $row] values, index_2 [llength $i2] points"
            }
            foreach y $i2 v $row {
                ::usfx::number "$where: max_capacitance: $arc ${edge}_transition at $s ps, $y fF" $v
            }
        }
    }
    return
}

package provide usfx::maxcap 0.1
