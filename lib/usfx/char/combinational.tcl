# combinational.tcl -- delay and transition tables of every combinational arc of a cell
# (usfx::charlib's procedure for them, decks/cell.sp.tpl): the points of a cell's run
# (Items, points: the arcs' tables, and with them the pin capacitance points of
# pincap.tcl and the max_capacitance sweep of maxcap.tcl, every point one block of the
# same ngspice call), the measurement of an arc point on its waveforms (out_edge,
# measure_arc, with measure.tcl), and the tables, capacitances and max_capacitance
# assembled from the measured points (assemble, Curves).
#
# Loaded by usfx::charlib, which requires it: these procs call charlib.tcl's shared ones
# (full_per_ps, window, point_name) and read its variables t0_ps and rail_tol, so the way
# to them is `package require usfx::charlib`.
#
# Pure procs. Units: ps, fF, V. Errors: {USFX MEAS} from a point's measurement naming the
# point; {USFX CHAR} from assemble naming the cell, arc, point and deck (-usfx data);
# {USFX ARGS} for bad arguments.

package require usfx::util
package require usfx::measure
package require usfx::ngspice
package require usfx::maxcap

namespace eval ::usfx::charlib {
    # Its variables (t0_ps, the ramp's start; rail_tol, the settling tolerance) are
    # charlib.tcl's, shared with the deck values and the window.
}

# usfx::charlib::Items (internal) --
#   Purpose: what points characterises, one item per arc, capacitance pin and (with
#            max_transition_ps) max_capacitance sweep: dicts kind (arc|cap|maxcap), item
#            (the arc's position or the pin), pin (the ramped input), side, idx1, idx2
#            (the slews and loads it runs), what (in words), and for maxcap top (index_2's
#            largest load) and i (the largest slew's index_1 position). Pure.
#   Arguments: as points. Result: the items; {USFX ARGS} for a max_transition that is not
#           positive or an index value that is not a positive number.
proc ::usfx::charlib::Items {cell arcs caps cap_slew_ps cap_load_ff max_transition_ps} {
    if {$max_transition_ps ne ""} {
        ::usfx::number "charlib: cell $cell: max_transition (ps)" $max_transition_ps {0 {}}
        if {$max_transition_ps <= 0} {
            ::usfx::fail ARGS "charlib: cell $cell: max_transition $max_transition_ps ps is not positive"
        }
    }
    set items {}
    set k 0
    foreach a $arcs {
        lappend items [dict create kind arc item $k pin [dict get $a related_pin] \
            side [dict get $a side] idx1 [dict get $a index_1_ps] idx2 [dict get $a index_2_ff] \
            what "arc [dict get $a related_pin]->[dict get $a pin]"]
        incr k
    }
    dict for {pin side} $caps {
        lappend items [dict create kind cap item $pin pin $pin side $side \
            idx1 [list $cap_slew_ps] idx2 [list $cap_load_ff] what "pin $pin capacitance"]
    }
    if {$max_transition_ps ne ""} {
        set k 0
        foreach a $arcs {
            set i1 [dict get $a index_1_ps]
            set i2 [dict get $a index_2_ff]
            set what "arc [dict get $a related_pin]->[dict get $a pin] max_capacitance sweep"
            foreach v [concat $i1 $i2] {
                ::usfx::number "charlib: cell $cell $what: index value" $v {0 {}}
            }
            set top [tcl::mathfunc::max {*}$i2]
            set slew [tcl::mathfunc::max {*}$i1]
            lappend items [dict create kind maxcap item $k pin [dict get $a related_pin] \
                side [dict get $a side] idx1 [list $slew] idx2 [::usfx::charlib::maxcap_loads $top] \
                what $what top $top i [lsearch -exact -real $i1 $slew]]
            incr k
        }
    }
    return $items
}

# usfx::charlib::points --
#   Purpose: every simulation point of a cell, numbered from 0. Pure.
#   Arguments: cell, inputs (input pins), arcs (list of {related_pin pin side index_1_ps
#              index_2_ff}), caps (dict pin -> side), vdd_v, thresholds, cap_slew_ps,
#              cap_load_ff, max_transition_ps (ps; empty for no max_capacitance sweep).
#   Result: list of point dicts: pt, kind (arc|cap|maxcap), item (index in arcs, or the
#           pin), in_edge (rise|fall), i, j (index_1 and index_2 positions for arcs; for
#           maxcap i is the largest slew's index_1 position and j the position in the
#           sweep, maxcap_loads of index_2's top), pin (the ramped pin), slew_ps, load_ff,
#           ramp_ps ({start end} of the input ramp), values (dict param -> value for the
#           block), tstop_ps, tstep_ps (usfx::charlib::window), what (the item in
#           words): the plan's points. Arc points come first, then capacitance points,
#           then the max_capacitance sweep of each arc (when max_transition_ps is given).
#           A side pin that is not an input, an input without a side value, or a side
#           value that is not 0 or 1 is {USFX ARGS} naming the cell and arc.
proc ::usfx::charlib::points {cell inputs arcs caps vdd_v thresholds cap_slew_ps cap_load_ff max_transition_ps} {
    variable t0_ps
    set out {}
    set pt 0
    set items [::usfx::charlib::Items $cell $arcs $caps $cap_slew_ps $cap_load_ff $max_transition_ps]
    foreach it $items {
        dict with it {}
        if {$pin ni $inputs} {
            ::usfx::fail ARGS "charlib: cell $cell $what: $pin is not an input ([join $inputs { }])"
        }
        dict for {sp sv} $side {
            if {$sp ni $inputs || $sp eq $pin} {
                ::usfx::fail ARGS "charlib: cell $cell $what: side pin $sp is not another input"
            }
            if {$sv ni {0 1}} {
                ::usfx::fail ARGS "charlib: cell $cell $what: side value of $sp is \"$sv\", not 0 or 1"
            }
        }
        set fixed [dict create]
        foreach p $inputs {
            set l [string tolower $p]
            if {$p eq $pin} {
                dict set fixed r_$l 1
                dict set fixed s_$l 0
            } elseif {[dict exists $side $p]} {
                dict set fixed r_$l 0
                dict set fixed s_$l [expr {[dict get $side $p] ? $vdd_v : 0}]
            } else {
                ::usfx::fail ARGS "charlib: cell $cell $what: input $p has no side value"
            }
        }
        foreach edge {rise fall} {
            lassign [expr {$edge eq "rise" ? [list 0 $vdd_v] : [list $vdd_v 0]}] from to
            set full [::usfx::charlib::full_per_ps $cell $thresholds $edge]
            set ii 0
            foreach s $idx1 {
                set j 0
                foreach c $idx2 {
                    ::usfx::number "charlib: cell $cell $what: input slew (ps)" $s {0 {}}
                    ::usfx::number "charlib: cell $cell $what: load (fF)" $c {0 {}}
                    set vals [dict merge $fixed [dict create pt $pt slew_ps $s load_ff $c \
                                                     in_from $from in_to $to]]
                    set ramp [list $t0_ps [expr {$t0_ps + $s * $full}]]
                    if {$kind eq "maxcap"} {
                        set win [::usfx::charlib::window $s $c $full \
                            [::usfx::charlib::maxcap_settle_ps $c $top]]
                        set pi $i
                    } else {
                        set win [::usfx::charlib::window $s $c $full]
                        set pi $ii
                    }
                    lappend out [dict merge [dict create pt $pt kind $kind item $item \
                        what $what in_edge $edge i $pi j $j pin $pin slew_ps $s load_ff $c \
                        ramp_ps $ramp values $vals] $win]
                    incr pt
                    incr j
                }
                incr ii
            }
        }
    }
    return $out
}

# usfx::charlib::out_edge --
#   Purpose: the edge an output makes over a waveform: it must start and end within
#            rail_tol*VDD of opposite rails. Pure.
#   Arguments: v (V), vdd_v, what (message). Result: rise|fall; {USFX MEAS} otherwise.
proc ::usfx::charlib::out_edge {v vdd_v what} {
    variable rail_tol
    set tol [expr {$rail_tol * $vdd_v}]
    set a [lindex $v 0]
    set b [lindex $v end]
    if {abs($a) <= $tol && abs($b - $vdd_v) <= $tol} { return rise }
    if {abs($a - $vdd_v) <= $tol && abs($b) <= $tol} { return fall }
    ::usfx::fail MEAS "$what: output goes from [::usfx::fmt 3 $a] V to [::usfx::fmt 3 $b] V, not rail to rail"
}

# usfx::charlib::measure_arc --
#   Purpose: delay and output transition of one arc point from its waveforms. Pure.
#   Arguments: wave (dict time_ps and node -> V), in_node, out_node, in_edge, vdd_v,
#              thresholds, what (message).
#   Result: dict out_edge delay_ps transition_ps. The delay runs from the input's delay
#           threshold to the output's first crossing of its own; the transition is the
#           output's first slew (times slew_derate). {USFX MEAS} naming what otherwise.
proc ::usfx::charlib::measure_arc {wave in_node out_node in_edge vdd_v thresholds what} {
    set t [dict get $wave time_ps]
    set vin [dict get $wave $in_node]
    set vout [dict get $wave $out_node]
    set oe [::usfx::charlib::out_edge $vout $vdd_v $what]
    set d [::usfx::measure::delay $t $vin $in_edge $vout $oe $vdd_v $thresholds first $what]
    set s [::usfx::measure::slew $t $vout $vdd_v $thresholds $oe first $what]
    return [dict create out_edge $oe delay_ps $d transition_ps $s]
}

# usfx::charlib::assemble --
#   Purpose: tables, capacitances and max_capacitance from measured points. Pure.
#   Arguments: cell, arcs (as for points), caps (dict pin -> side), points (from
#              points, each with a key m: the dict measure_arc or measure_cap gave, and
#              deck: the deck that ran it, for messages), max_transition_ps (ps; empty when
#              the points hold no max_capacitance sweep).
#   Result: dict arcs (list of timing dicts in the order of arcs: related_pin timing_sense
#           timing_type index_1_ps index_2_ff cell_rise cell_fall rise_transition
#           fall_transition, ps), caps (dict pin -> capacitance_ff rise_capacitance_ff
#           fall_capacitance_ff), max_caps (dict output pin -> max_capacitance_ff
#           max_capacitance_at, as max_capacitance; empty without max_transition_ps). An
#           arc whose output edges disagree (not unate) or do not flip with the input edge,
#           in its tables or in its sweep, is {USFX CHAR} naming the cell, arc, point and
#           deck.
proc ::usfx::charlib::assemble {cell arcs caps points max_transition_ps} {
    set byarc [dict create]
    set bysweep [dict create]
    set bycap [dict create]
    foreach p $points {
        switch -- [dict get $p kind] {
            arc    { dict lappend byarc [dict get $p item] $p }
            maxcap { dict lappend bysweep [dict get $p item] $p }
            default { dict set bycap [dict get $p item] [dict get $p in_edge] [dict get $p m] }
        }
    }
    if {$max_transition_ps eq "" && [dict size $bysweep]} {
        ::usfx::fail ARGS "charlib: cell $cell: max_capacitance sweep points without a max_transition"
    }
    set tout {}
    set curves [dict create]
    set k 0
    foreach a $arcs {
        set what "arc [dict get $a related_pin]->[dict get $a pin]"
        set i1 [dict get $a index_1_ps]
        set i2 [dict get $a index_2_ff]
        set sense ""
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
            set $tab [lrepeat [llength $i1] [lrepeat [llength $i2] {}]]
        }
        set sweep {}
        if {[dict exists $bysweep $k]} { set sweep [dict get $bysweep $k] }
        if {$max_transition_ps ne "" && ![llength $sweep]} {
            ::usfx::fail CHAR "cell $cell $what: no max_capacitance sweep"
        }
        set sweep_edges [dict create]
        foreach p [concat [dict get $byarc $k] $sweep] {
            set m [dict get $p m]
            set ie [dict get $p in_edge]
            set oe [dict get $m out_edge]
            set s [expr {$ie eq $oe ? "positive_unate" : "negative_unate"}]
            if {$sense eq ""} {
                set sense $s
            } elseif {$s ne $sense} {
                set pw [expr {[dict get $p kind] eq "maxcap" ? "$what max_capacitance sweep" : $what}]
                set pw "$pw [::usfx::charlib::point_name $p]"
                set deck [dict get $p deck]
                ::usfx::fail CHAR "cell $cell $pw: output [dict get $m out_edge]s, so the arc is not $sense (deck $deck)" [dict create cell $cell arc $what point $pw deck $deck]
            }
            if {[dict get $p kind] eq "maxcap"} {
                dict set sweep_edges $oe [dict get $p j] [list [dict get $p load_ff] [dict get $m transition_ps] [dict get $p slew_ps]]
                continue
            }
            lset cell_$oe [dict get $p i] [dict get $p j] [dict get $m delay_ps]
            lset ${oe}_transition [dict get $p i] [dict get $p j] [dict get $m transition_ps]
        }
        foreach c [::usfx::charlib::Curves $a $sweep_edges] { dict lappend curves [dict get $a pin] $c }
        lappend tout [dict create related_pin [dict get $a related_pin] \
            timing_sense $sense timing_type combinational \
            index_1_ps $i1 index_2_ff $i2 \
            cell_rise $cell_rise cell_fall $cell_fall \
            rise_transition $rise_transition fall_transition $fall_transition]
        incr k
    }
    set cout [dict create]
    dict for {pin -} $caps {
        set r [dict get $bycap $pin rise]
        set f [dict get $bycap $pin fall]
        dict set cout $pin [dict create capacitance_ff [expr {($r + $f) / 2.0}] \
            rise_capacitance_ff $r fall_capacitance_ff $f]
    }
    set mout [dict create]
    dict for {pin cs} $curves {
        dict set mout $pin [::usfx::charlib::output_limit $cell $pin $cs \
            [lmap a $arcs t $tout {if {[dict get $a pin] ne $pin} continue; set t}] $max_transition_ps]
    }
    return [dict create arcs $tout caps $cout sweeps $curves max_caps $mout]
}

# usfx::charlib::Curves (internal) --
#   Purpose: an arc's max_capacitance sweep as curves, one per output edge. Pure.
#   Arguments: a (the arc), sweep_edges (dict out edge -> j -> {load_ff transition_ps
#              slew_ps}).
#   Result: list of dicts related_pin edge slew_ps loads_ff transition_ps (loads in j order).
proc ::usfx::charlib::Curves {a sweep_edges} {
    set out {}
    dict for {oe byj} $sweep_edges {
        set loads {}
        set trans {}
        foreach j [lsort -integer [dict keys $byj]] {
            lassign [dict get $byj $j] c t slew
            lappend loads $c
            lappend trans $t
        }
        lappend out [dict create related_pin [dict get $a related_pin] \
            edge $oe slew_ps $slew loads_ff $loads transition_ps $trans]
    }
    return $out
}

package provide usfx::combinational 0.1
