# pincap.tcl -- input pin capacitance (usfx::charlib's procedure for it): the charge into
# a pin while its source ramps, over the ramp's window, divided by the swing. Its points
# (kind cap: one slew, cap_slew_ps, and one load, cap_load_ff, both input edges) are
# planned with the arcs' (usfx::charlib::points, combinational.tcl) and run in the same
# ngspice call; usfx::charlib::Measure measures them here and usfx::charlib::assemble
# gives each pin's rise, fall and mean capacitance.
#
# Pure procs. Units: ps, fF, V. Errors: {USFX MEAS} naming the point (usfx::charlib::measured
# makes it {USFX CHAR} with the deck).

package require usfx::util
package require usfx::measure

namespace eval ::usfx::charlib {
    # Its slew and load (cap_slew_ps, cap_load_ff) are charlib.tcl's, the defaults of
    # run_cell and pin_caps.
}

# usfx::charlib::clip --
#   Purpose: the part of a waveform between two times, with values interpolated linearly
#            at both ends. Pure.
#   Arguments: t (ps, increasing), v, ta_ps, tb_ps (ta < tb, inside the waveform).
#   Result: list {t v} of the clipped waveform; {USFX MEAS} if the window is not inside.
proc ::usfx::charlib::clip {t v ta tb} {
    if {$ta >= $tb || $ta < [lindex $t 0] || $tb > [lindex $t end]} {
        ::usfx::fail MEAS "window [::usfx::fmt 3 $ta]-[::usfx::fmt 3 $tb] ps is not inside the waveform"
    }
    set tt {}
    set vv {}
    set tp {}
    set vp {}
    foreach ti $t vi $v {
        if {$tp ne ""} {
            foreach edge [list $ta $tb] {
                if {$tp < $edge && $ti > $edge} {
                    lappend tt $edge
                    lappend vv [expr {$vp + ($vi - $vp) * ($edge - $tp) / ($ti - $tp)}]
                }
            }
        }
        if {$ti >= $ta && $ti <= $tb} {
            lappend tt $ti
            lappend vv $vi
        }
        set tp $ti
        set vp $vi
    }
    return [list $tt $vv]
}

# usfx::charlib::measure_cap --
#   Purpose: input capacitance of one ramp of a pin: the charge into the pin while its
#            source ramps (from the ramp's start to its end) divided by the swing. Pure.
#            The window is the ramp's, so a rising and a falling ramp differ by the
#            Miller charge the cell's switching moves within it (over the whole run the
#            two charges would be equal: they join the same two states).
#   Arguments: wave, cur_node (current into the pin, 1 V = 1 A), in_edge, ramp_ps
#              ({start end} of the ramp), vdd_v, what.
#   Result: capacitance in fF (> 0); {USFX MEAS} naming what otherwise.
proc ::usfx::charlib::measure_cap {wave cur_node in_edge ramp_ps vdd_v what} {
    try {
        lassign [::usfx::charlib::clip [dict get $wave time_ps] [dict get $wave $cur_node] {*}$ramp_ps] t i
    } trap {USFX MEAS} {msg} {
        ::usfx::fail MEAS "$what: $msg"
    }
    set q_fc [::usfx::measure::charge $t $i]
    set c [expr {($in_edge eq "rise" ? $q_fc : -$q_fc) / $vdd_v}]
    if {$c <= 0} {
        ::usfx::fail MEAS "$what: charge into the pin [::usfx::fmt 4 $q_fc] fC has the wrong sign"
    }
    return $c
}

package provide usfx::pincap 0.1
