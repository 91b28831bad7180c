# measure.tcl -- delay, slew and crossing measurements on waveforms. Pure procs on lists.
#
# A waveform is two lists of equal length: time_ps (strictly increasing) and volts.
# Thresholds are percent of VDD as read from the kit's Liberty header. Delays and
# slews are in ps. A measurement that cannot be made is an error {USFX MEAS} that names
# what was asked (the caller adds the point); never a default value.

package require usfx::util

namespace eval ::usfx::measure {}

# usfx::measure::crossings --
#   Purpose: every time a waveform crosses a level, with direction.
#   Arguments: t (ps), v (V), level (V).
#   Result: list of {time_ps dir} with dir rise|fall, linear interpolation between samples.
#           A sample exactly on the level counts once, when the waveform leaves it on the
#           other side.
proc ::usfx::measure::crossings {t v level} {
    if {[llength $t] != [llength $v] || [llength $t] < 2} {
        ::usfx::fail MEAS "waveform needs at least two samples and equal lengths"
    }
    set out {}
    set side 0
    set tlast {}
    set vlast {}
    set ton {}
    foreach ti $t vi $v {
        set s [expr {$vi > $level ? 1 : ($vi < $level ? -1 : 0)}]
        if {$s == 0} {
            # On the level: remember the first such sample since the last one off it.
            if {$ton eq ""} { set ton $ti }
            continue
        }
        if {$side != 0 && $s != $side} {
            if {$ton ne ""} {
                # It crossed by way of samples on the level: the first of them is the time.
                set tc [expr {double($ton)}]
            } else {
                set tc [expr {$tlast + ($level - $vlast) * ($ti - $tlast) / ($vi - $vlast)}]
            }
            lappend out [list $tc [expr {$s > 0 ? "rise" : "fall"}]]
        }
        set side $s
        set tlast $ti
        set vlast $vi
        set ton {}
    }
    return $out
}

# usfx::measure::cross_time --
#   Purpose: time of the first or last crossing of a level in a given direction.
#   Arguments: t, v, level (V), dir (rise|fall|either), which (first|last), what (message).
#   Result: time in ps; {USFX MEAS} naming what if there is no such crossing.
proc ::usfx::measure::cross_time {t v level dir which what} {
    set hits {}
    foreach c [::usfx::measure::crossings $t $v $level] {
        if {$dir eq "either" || [lindex $c 1] eq $dir} { lappend hits [lindex $c 0] }
    }
    if {![llength $hits]} {
        ::usfx::fail MEAS "$what: no $dir crossing of [::usfx::fmt 4 $level] V"
    }
    return [expr {$which eq "first" ? [lindex $hits 0] : [lindex $hits end]}]
}

# usfx::measure::levels --
#   Purpose: the voltages of the delay and slew thresholds for one edge.
#   Arguments: vdd_v, thresholds (dict from usfx::kit::parse_thresholds), edge rise|fall.
#   Result: dict delay_v lower_v upper_v (lower/upper are the slew thresholds in V).
proc ::usfx::measure::levels {vdd_v thresholds edge} {
    return [dict create \
        delay_v [expr {$vdd_v * [dict get $thresholds delay_pct_$edge] / 100.0}] \
        lower_v [expr {$vdd_v * [dict get $thresholds slew_lower_pct_$edge] / 100.0}] \
        upper_v [expr {$vdd_v * [dict get $thresholds slew_upper_pct_$edge] / 100.0}]]
}

# usfx::measure::slew --
#   Purpose: transition time of an edge between the slew thresholds, as Liberty counts
#            it (times slew_derate_from_library).
#   Arguments: t, v, vdd_v, thresholds, edge rise|fall, which (first|last: which pair of
#              crossings; last for a max measurement), what.
#   Result: ps.
proc ::usfx::measure::slew {t v vdd_v thresholds edge which what} {
    set L [::usfx::measure::levels $vdd_v $thresholds $edge]
    set tl [::usfx::measure::cross_time $t $v [dict get $L lower_v] $edge $which "$what (slew low)"]
    set tu [::usfx::measure::cross_time $t $v [dict get $L upper_v] $edge $which "$what (slew high)"]
    set s [expr {$edge eq "rise" ? $tu - $tl : $tl - $tu}]
    if {$s <= 0} {
        ::usfx::fail MEAS "$what: slew thresholds crossed out of order"
    }
    return [expr {$s * [dict get $thresholds slew_derate]}]
}

# usfx::measure::full_ramp_per_ps --
#   Purpose: THE full-ramp rule of Usfx (the one place it is written): the full 0-100%
#            length of a linear edge per ps of its Liberty transition. A Liberty
#            transition is the slew-threshold time times slew_derate (as
#            usfx::measure::slew counts it), so the threshold time is transition /
#            slew_derate, and the full edge that time times 100 / (upper - lower) (the
#            kit header's slew thresholds of the edge, in percent). Every deck takes its
#            ramps from here: the cells' and the latch's (usfx::charlib::deck_values and
#            usfx::charlib::points; usfx::seqchar through charlib's FULL_RISE/FULL_FALL),
#            the nets' (usfx::study: SLEW_FULL_FACTOR and the offsets), the ramp theory
#            (usfx::ramp) and the glitch and receiver decks (full_ramp_ps). Pure.
#   Arguments: thresholds (dict as usfx::kit::thresholds gives), optional edge (rise|fall:
#              whose slew thresholds; default rise).
#   Result: ps of full edge per ps of transition (1/0.6 for 20-80% at derate 1);
#           {USFX ARGS} for thresholds that make no edge (a missing or non-numeric
#           threshold, lower not below upper, a derate not above 0).
proc ::usfx::measure::full_ramp_per_ps {thresholds {edge rise}} {
    lassign [::usfx::measure::Ramp_thresholds $thresholds $edge] lo hi d
    return [expr {100.0 / ($hi - $lo) / $d}]
}

# usfx::measure::full_ramp_ps --
#   Purpose: the full 0-100% length (ps) of a linear edge whose Liberty transition is
#            slew_ps: the rule of usfx::measure::full_ramp_per_ps applied to one slew
#            (slew_ps / slew_derate * 100 / (upper - lower), in that order of operations,
#            the order the glitch and receiver decks have always used). Pure.
#   Arguments: thresholds (dict as usfx::kit::thresholds gives), slew_ps, optional edge
#              (rise|fall; default rise).
#   Result: ps; {USFX ARGS} for a slew that is not above 0 or thresholds that make no edge.
proc ::usfx::measure::full_ramp_ps {thresholds slew_ps {edge rise}} {
    set s [::usfx::number "full ramp: transition (ps)" $slew_ps]
    lassign [::usfx::measure::Ramp_thresholds $thresholds $edge] lo hi d
    if {$s <= 0} {
        ::usfx::fail ARGS "full ramp: transition $slew_ps ps between $lo% and $hi% (derate $d) makes no edge"
    }
    return [expr {$s / $d * 100.0 / ($hi - $lo)}]
}

# usfx::measure::Ramp_thresholds (internal) --
#   Purpose: the slew thresholds and derate of the full-ramp rule, checked once.
#   Arguments: thresholds, edge (rise|fall).
#   Result: list {lower_pct upper_pct derate} (doubles); {USFX ARGS} naming the key for a
#           missing or non-numeric one, lower not below upper or a derate not above 0.
proc ::usfx::measure::Ramp_thresholds {thresholds edge} {
    set edge [::usfx::oneof "full ramp: edge" $edge {rise fall}]
    foreach key [list slew_lower_pct_$edge slew_upper_pct_$edge slew_derate] {
        if {![dict exists $thresholds $key]} {
            ::usfx::fail ARGS "full ramp: the thresholds have no $key"
        }
    }
    set lo [::usfx::number "full ramp: slew_lower_pct_$edge" [dict get $thresholds slew_lower_pct_$edge] {0 100}]
    set hi [::usfx::number "full ramp: slew_upper_pct_$edge" [dict get $thresholds slew_upper_pct_$edge] {0 100}]
    set d [::usfx::number "full ramp: slew_derate" [dict get $thresholds slew_derate]]
    if {$hi <= $lo || $d <= 0} {
        ::usfx::fail ARGS "full ramp: slew thresholds $lo% and $hi% ($edge, derate $d) make no edge"
    }
    return [list $lo $hi $d]
}

# usfx::measure::delay --
#   Purpose: delay from an input edge (its first delay-threshold crossing) to an output
#            edge (its first or last crossing).
#   Arguments: t, vin, in_edge, vout, out_edge, vdd_v, thresholds, which first|last, what.
#   Result: ps.
proc ::usfx::measure::delay {t vin in_edge vout out_edge vdd_v thresholds which what} {
    set Li [::usfx::measure::levels $vdd_v $thresholds $in_edge]
    set Lo [::usfx::measure::levels $vdd_v $thresholds $out_edge]
    set ti [::usfx::measure::cross_time $t $vin [dict get $Li delay_v] $in_edge first "$what (input)"]
    set to [::usfx::measure::cross_time $t $vout [dict get $Lo delay_v] $out_edge $which "$what (output)"]
    return [expr {$to - $ti}]
}

# usfx::measure::victim --
#   Purpose: a victim edge that may be non-monotonic: its first and last crossing of the
#            delay threshold in its own direction, and how many times it crosses at all.
#            Whether a re-crossing is a delay or noise needs the aggressor's timing and is
#            judged by the caller.
#   Arguments: t, v, edge (the victim's intended edge), vdd_v, thresholds, what.
#   Result: dict first_ps last_ps crossings. {USFX MEAS} if it never crosses in its
#           direction or ends on the wrong side.
proc ::usfx::measure::victim {t v edge vdd_v thresholds what} {
    set L [::usfx::measure::levels $vdd_v $thresholds $edge]
    set cs [::usfx::measure::crossings $t $v [dict get $L delay_v]]
    set forward [lmap c $cs {expr {[lindex $c 1] eq $edge ? [lindex $c 0] : [continue]}}]
    if {![llength $forward]} {
        ::usfx::fail MEAS "$what: the victim never crosses [::usfx::fmt 4 [dict get $L delay_v]] V ($edge)"
    }
    if {[lindex $cs end 1] ne $edge} {
        ::usfx::fail MEAS "$what: the victim ends on the wrong side of [::usfx::fmt 4 [dict get $L delay_v]] V"
    }
    return [dict create first_ps [lindex $forward 0] last_ps [lindex $forward end] \
        crossings [llength $cs]]
}

# usfx::measure::final_ok --
#   Purpose: check that a waveform has settled to a rail by its end.
#   Arguments: v, target_v, tol_v, what. Result: 1, or {USFX MEAS} naming what.
proc ::usfx::measure::final_ok {v target_v tol_v what} {
    set last [lindex $v end]
    if {abs($last - $target_v) > $tol_v} {
        ::usfx::fail MEAS "$what: ends at [::usfx::fmt 3 $last] V, not settled to [::usfx::fmt 3 $target_v] V"
    }
    return 1
}

# usfx::measure::charge --
#   Purpose: charge delivered by a source current over the whole waveform (trapezoid).
#   Arguments: t (ps), i (A). Result: charge in fC (A*ps = 1e-12 C = 1000 fC).
proc ::usfx::measure::charge {t i} {
    set q 0.0
    set tp {}
    set ip {}
    foreach ti $t ii $i {
        if {$tp ne ""} { set q [expr {$q + 0.5 * ($ii + $ip) * ($ti - $tp)}] }
        set tp $ti
        set ip $ii
    }
    return [expr {$q * 1000.0}]
}

package provide usfx::measure 0.1
