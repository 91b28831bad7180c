# kitgate.tcl -- the Liberty gate of a characterised cell (usfx::charlib's procedure for
# it): its delay arcs must be the kit's, and every delay and transition table of them is
# held to the kit's table of the same arc at the same index points by the median of the
# absolute relative errors (the job's limits: the spec's gate.liberty_median_extracted_pct,
# and gate.liberty_median_plain_pct for the plain library; usfx::flow::liberty_gate).
#
# Pure but for the lookup of the kit's tables (a command prefix the caller gives). Units:
# percent. The gate is a verdict, not an error; {USFX ARGS} for tables that cannot be
# compared.

package require usfx::util

namespace eval ::usfx::charlib {}

# usfx::charlib::median_rel_error_pct --
#   Purpose: median of the absolute relative errors of a table against a reference
#            table of the same shape. Pure.
#   Arguments: ref, got (lists of rows, or flat lists; same shape).
#   Result: percent (>= 0). A shape mismatch or a zero reference value is {USFX ARGS}.
proc ::usfx::charlib::median_rel_error_pct {ref got} {
    set r [join $ref]
    set g [join $got]
    if {[llength $r] != [llength $g] || [llength $r] == 0
        || [llength $ref] != [llength $got]} {
        ::usfx::fail ARGS "charlib::median_rel_error_pct: tables differ in shape"
    }
    set errs {}
    foreach a $r b $g {
        ::usfx::number "charlib::median_rel_error_pct: reference" $a
        ::usfx::number "charlib::median_rel_error_pct: value" $b
        if {$a == 0} {
            ::usfx::fail ARGS "charlib::median_rel_error_pct: reference value 0"
        }
        lappend errs [expr {abs([::usfx::error_pct $b $a "charlib::median_rel_error_pct"])}]
    }
    return [::usfx::median $errs]
}

# usfx::charlib::kit_compare --
#   Purpose: the Liberty gate of one cell (the job's limit is the spec's
#            gate.liberty_median_extracted_pct): its delay arcs (combinational,
#            rising_edge, falling_edge) must be the kit's, and every delay and transition
#            table of them is held to the kit's table of the same arc at the same index
#            points by the median of the absolute relative errors (median_rel_error_pct).
#            Pure but for lookup. Constraint tables (setup, hold, min_pulse_width) are not
#            compared: Usfx's criteria for them are its own (usfx::seqchar), not the kit's.
#   Arguments: cell (cell dict, as cell_dict), lookup (command prefix; called with pin
#              related_pin timing_type table index_1_ps index_2_ff, it gives the kit's
#              rows at those points; a table it cannot give is an error, never a pass),
#              kit_arcs (the kit's delay arcs of the cell, "RELATED->PIN TYPE",
#              usfx::kit::arcs), limit_pct.
#   Result: dict tables (list of dicts arc table median_pct, in the cell's order),
#           worst_pct and worst (arc and table; 0 and "" for a cell with no delay table),
#           unmatched (the arcs only one side has, each "RELATED->PIN TYPE: only in
#           Usfx|the kit"), pass (1 when nothing is unmatched and worst_pct <= limit_pct).
proc ::usfx::charlib::kit_compare {cell lookup kit_arcs limit_pct} {
    set types {combinational rising_edge falling_edge}
    set tables {}
    set ours {}
    set worst 0.0
    set wname ""
    foreach p [dict get $cell pins] {
        if {[dict get $p direction] ne "output" || ![dict exists $p timing]} continue
        foreach t [dict get $p timing] {
            set type [dict get $t timing_type]
            if {$type ni $types} continue
            set arc "[dict get $t related_pin]->[dict get $p name] $type"
            lappend ours $arc
            if {$arc ni $kit_arcs} continue
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                set ref [{*}$lookup [dict get $p name] [dict get $t related_pin] $type $tab \
                    [dict get $t index_1_ps] [dict get $t index_2_ff]]
                set e [::usfx::charlib::median_rel_error_pct $ref [dict get $t $tab]]
                lappend tables [dict create arc $arc table $tab median_pct $e]
                if {$e > $worst || $wname eq ""} {
                    set worst $e
                    set wname "$arc $tab"
                }
            }
        }
    }
    set unmatched {}
    foreach a $ours { if {$a ni $kit_arcs} { lappend unmatched "$a: only in Usfx" } }
    foreach a $kit_arcs { if {$a ni $ours} { lappend unmatched "$a: only in the kit" } }
    return [dict create tables $tables worst_pct $worst worst $wname unmatched $unmatched \
        pass [expr {![llength $unmatched] && $worst <= $limit_pct}]]
}

package provide usfx::kitgate 0.1
