# latchkit.tcl -- the receiver latch's constraints beside the kit's (report section 13;
# compared, not gated).
#
# Usfx characterises the latch's setup_falling and hold_falling of its data pin against
# its enable and the enable's min_pulse_width (usfx::seqchar, on its own criteria); the
# kit's Liberty ships the same arcs. This module sets each Usfx value beside the kit's
# value at the same index point: the kit's table at a point of its own grid exactly, and
# between its grid points interpolated (bilinear on a 2-D table, linear on a 1-D one); a
# point outside the kit's grid has no kit value (no extrapolation) and is an error naming
# it. The difference is Usfx - kit, in ps and in % of |kit|. Both criteria are stated:
# Usfx's from seqchar's own rules (limit_ps, hold_limit_v, triangle_ps, mpw_long_ps) and
# the push-out percentage the Usfx arcs carry; the kit's from the attributes its arcs
# carry. The kit's Liberty is read for this comparison only: no value of it is written
# into a file Usfx makes.
#
# Units: ps, V. Errors: {USFX LIBERTY} for a missing or garbled Usfx arc, table or value,
# {USFX KIT} for the kit's (a missing arc or table, a point outside its grid), each naming
# the cell, pin, arc, table and point.

package require usfx::util
package require usfx::kit
package require usfx::measure
package require usfx::cells
package require usfx::charlib
package require usfx::seqchar
package require usfx::fit

namespace eval ::usfx::latchkit {
    # The arcs compared, in the report's order: the timing type, the pin whose group
    # holds it (its role in usfx::charlib's plan seq: data or enable; the related pin is
    # the enable), its tables (rise_constraint: the data rising, or the pulse;
    # fall_constraint: the data falling) and their dimensions (2: index_1 the enable's
    # transition, index_2 the data's; 1: index_1 the enable's transition).
    variable arcs {
        setup_falling   {pin data   tables {rise_constraint fall_constraint} dims 2}
        hold_falling    {pin data   tables {rise_constraint fall_constraint} dims 2}
        min_pulse_width {pin enable tables {rise_constraint} dims 1}
    }
    # Two index values within this relative distance are one grid point (the kit writes
    # its indexes with 7 significant digits; usfx::kit::at uses the same).
    variable same_rel 1e-4
}

# usfx::latchkit::usfx_arcs --
#   Purpose: Usfx's constraint arcs of the latch from its Liberty cell dict (as usfx::charlib
#            and usfx::liberty hold it), checked whole. Pure.
#   Arguments: cell (Liberty cell dict: name pins), seq (dict enable data output: the
#              cell's plan seq).
#   Result: dict type -> dict pin related_pin degrade_pct tables (table -> dict index_1_ps
#           [index_2_ps] values_ps: rows of index_1 for a 2-D table, a flat list for a
#           1-D one). {USFX LIBERTY} naming the cell, pin, arc, table and point for a
#           missing arc, table, index or push-out percentage, a table of the wrong
#           dimensions or whose values do not fill its index, or a value (or index
#           point) that is no finite number.
proc ::usfx::latchkit::usfx_arcs {cell seq} {
    variable arcs
    set name [dict get $cell name]
    set en [dict get $seq enable]
    set out [dict create]
    dict for {type spec} $arcs {
        set pin [dict get $seq [dict get $spec pin]]
        set where "Usfx's Liberty: cell $name pin $pin $en->$pin $type"
        set pd ""
        foreach p [dict get $cell pins] {
            if {[dict get $p name] eq $pin} { set pd $p }
        }
        if {$pd eq ""} { ::usfx::fail LIBERTY "Usfx's Liberty: cell $name has no pin $pin" }
        set arc ""
        foreach t [expr {[dict exists $pd timing] ? [dict get $pd timing] : {}}] {
            if {[dict get $t timing_type] eq $type && [dict get $t related_pin] eq $en} { set arc $t }
        }
        if {$arc eq ""} { ::usfx::fail LIBERTY "$where: no such arc" }
        if {![dict exists $arc violation_delay_degrade_pct] || ![::usfx::finite [dict get $arc violation_delay_degrade_pct]]} {
            ::usfx::fail LIBERTY "$where: no violation_delay_degrade_pct (the push-out its search used)"
        }
        set a [dict create pin $pin related_pin $en degrade_pct [dict get $arc violation_delay_degrade_pct] tables {}]
        foreach tab [dict get $spec tables] {
            set w "$where $tab"
            if {![dict exists $arc $tab]} { ::usfx::fail LIBERTY "$w: no such table" }
            set t [dict create index_1_ps [::usfx::latchkit::Index $arc index_1_ps $w]]
            if {[dict get $spec dims] == 2} {
                dict set t index_2_ps [::usfx::latchkit::Index $arc index_2_ps $w]
            } elseif {[dict exists $arc index_2_ps]} {
                ::usfx::fail LIBERTY "$w: an index_2 on a 1-D table"
            }
            dict set t values_ps [::usfx::latchkit::Values $t [dict get $arc $tab] $w LIBERTY]
            dict set a tables $tab $t
        }
        dict set out $type $a
    }
    return $out
}

# usfx::latchkit::Index (internal) --
#   Purpose: an arc's index (key of arc), every point a finite number, at least one.
#            {USFX LIBERTY} naming where otherwise.
proc ::usfx::latchkit::Index {arc key where} {
    if {![dict exists $arc $key] || ![llength [dict get $arc $key]]} { ::usfx::fail LIBERTY "$where: no $key" }
    foreach x [dict get $arc $key] {
        if {![::usfx::finite $x]} { ::usfx::fail LIBERTY "$where: $key point \"$x\" is not a finite number" }
    }
    return [dict get $arc $key]
}

# usfx::latchkit::Values (internal) --
#   Purpose: a table's values checked against its index t (index_1_ps [index_2_ps]):
#            len(index_1) rows of len(index_2) for a 2-D table, len(index_1) values for a
#            1-D one, every value a finite number. {USFX CODE} naming where and the
#            point otherwise.
proc ::usfx::latchkit::Values {t vals where code} {
    set i1 [dict get $t index_1_ps]
    if {![dict exists $t index_2_ps]} {
        if {[llength $vals] != [llength $i1]} {
            ::usfx::fail $code "$where: [llength $vals] values on an index_1 of [llength $i1] points"
        }
        foreach x $i1 v $vals {
            if {![::usfx::finite $v]} { ::usfx::fail $code "$where at [::usfx::fmt 1 $x] ps: \"$v\" is not a finite number" }
        }
        return $vals
    }
    set i2 [dict get $t index_2_ps]
    if {[llength $vals] != [llength $i1]} {
        ::usfx::fail $code "$where: [llength $vals] rows on an index_1 of [llength $i1] points"
    }
    foreach x $i1 row $vals {
        if {[llength $row] != [llength $i2]} {
            ::usfx::fail $code "$where: row [::usfx::fmt 1 $x] ps has [llength $row] values on an index_2 of [llength $i2] points"
        }
        foreach y $i2 v $row {
            if {![::usfx::finite $v]} {
                ::usfx::fail $code "$where at [::usfx::fmt 1 $x]/[::usfx::fmt 1 $y] ps: \"$v\" is not a finite number"
            }
        }
    }
    return $vals
}

# usfx::latchkit::kit_arcs --
#   Purpose: the kit's arcs of the same latch (usfx::kit::constraint), every table the
#            comparison needs checked whole.
#   Arguments: kit (usfx::kit::locate), pvt, short (the cell's short name), seq (dict
#              enable data output).
#   Result: dict type -> dict pin related_pin attrs (the arc's attributes as the kit
#           writes them) tables (as usfx_arcs). {USFX KIT} naming the cell, pin, arc and
#           table for a missing arc or table, a table of the wrong dimensions, or a value
#           that is no finite number.
proc ::usfx::latchkit::kit_arcs {kit pvt short seq} {
    variable arcs
    set en [dict get $seq enable]
    set out [dict create]
    dict for {type spec} $arcs {
        set pin [dict get $seq [dict get $spec pin]]
        set k [::usfx::kit::constraint -kit $kit -pvt $pvt -cell $short -pin $pin -related_pin $en -timing_type $type]
        set a [dict create pin $pin related_pin $en attrs [dict get $k attrs] tables {}]
        foreach tab [dict get $spec tables] {
            set w "kit [dict get $kit name] Liberty $pvt: cell $short pin $pin $en->$pin $type $tab"
            if {![dict exists $k tables $tab]} { ::usfx::fail KIT "$w: no such table" }
            set t [dict get $k tables $tab]
            if {[dict exists $t index_2_ps] != ([dict get $spec dims] == 2)} {
                ::usfx::fail KIT "$w: a [expr {[dict exists $t index_2_ps] ? 2 : 1}]-D table where the comparison needs [dict get $spec dims]-D"
            }
            ::usfx::latchkit::Values $t [dict get $t values_ps] $w KIT
            dict set a tables $tab $t
        }
        dict set out $type $a
    }
    return $out
}

# usfx::latchkit::Axis (internal) --
#   Purpose: where x lies on a strictly increasing index: {i0 i1 w} with the value
#            (1 - w) * v(i0) + w * v(i1); on a grid point (within same_rel) {i i 0}.
#            {USFX KIT} naming where for an index that does not increase, or an x outside
#            the index (no extrapolation).
proc ::usfx::latchkit::Axis {index x axis where} {
    variable same_rel
    set n [llength $index]
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $index $i] <= [lindex $index $i-1]} {
            ::usfx::fail KIT "$where: the kit's $axis ([join $index {, }]) does not increase"
        }
    }
    for {set i 0} {$i < $n} {incr i} {
        set v [lindex $index $i]
        if {abs($v - $x) <= $same_rel * max(abs($x), abs($v))} { return [list $i $i 0.0] }
    }
    for {set i 0} {$i < $n - 1} {incr i} {
        set a [lindex $index $i]
        set b [lindex $index $i+1]
        if {$x > $a && $x < $b} { return [list $i [expr {$i + 1}] [expr {($x - $a) / double($b - $a)}]] }
    }
    ::usfx::fail KIT "$where: [::usfx::fmt 3 $x] ps is outside the kit's $axis ([join $index {, }]): no kit value there (no extrapolation)"
}

# usfx::latchkit::value_at --
#   Purpose: a kit table's value at a point: at a point of its grid its value, between
#            its grid points bilinear (2-D) or linear (1-D) interpolation. Pure.
#   Arguments: t (dict index_1_ps [index_2_ps] values_ps), x (index_1's value, ps), y
#              (index_2's; "" for a 1-D table), where (for messages).
#   Result: list {value how}, how "grid" or "interpolated". {USFX KIT} naming where for a
#           point outside the grid, or a 2-D table given no y.
proc ::usfx::latchkit::value_at {t x y where} {
    # Axis places the point (a grid point, or inside the grid: no extrapolation); the
    # value is the project's one interpolation (usfx::fit::line, usfx::fit::bilinear).
    set xs [dict get $t index_1_ps]
    lassign [::usfx::latchkit::Axis $xs $x index_1 $where] a0 a1
    set vals [dict get $t values_ps]
    if {![dict exists $t index_2_ps]} {
        set v [expr {$a0 == $a1 ? double([lindex $vals $a0]) : [::usfx::fit::line $xs $vals $x]}]
        return [list $v [expr {$a0 == $a1 ? "grid" : "interpolated"}]]
    }
    if {$y eq ""} { ::usfx::fail KIT "$where: a 2-D table needs an index_2 value" }
    set ys [dict get $t index_2_ps]
    lassign [::usfx::latchkit::Axis $ys $y index_2 $where] b0 b1
    if {$a0 == $a1 && $b0 == $b1} { return [list [expr {double([lindex $vals $a0 $b0])}] grid] }
    set z [dict create]
    foreach xi $xs row $vals { foreach yj $ys v $row { dict set z [list $xi $yj] $v } }
    return [list [::usfx::fit::bilinear $xs $ys $z $x $y $where] interpolated]
}

# usfx::latchkit::compare --
#   Purpose: every Usfx value beside the kit's at the same index point. Pure.
#   Arguments: usfx (usfx_arcs), kit (kit_arcs).
#   Result: list of rows in the arcs' order, tables' order, index_1 then index_2 order:
#           dict type table related_ps constrained_ps ("" for a 1-D table) usfx_ps kit_ps
#           kit_at (grid | interpolated) diff_ps (Usfx - kit) and diff_pct (100 * diff /
#           |kit|; absent where the kit's value is 0). The kit's errors name the arc,
#           table and point.
proc ::usfx::latchkit::compare {usfx kit} {
    variable arcs
    set rows {}
    dict for {type spec} $arcs {
        foreach tab [dict get $spec tables] {
            foreach key [list usfx kit] {
                if {![dict exists [set $key] $type tables $tab]} {
                    ::usfx::fail [expr {$key eq "usfx" ? "LIBERTY" : "KIT"}] "latchkit: $key has no $type $tab table"
                }
            }
            set u [dict get $usfx $type tables $tab]
            set k [dict get $kit $type tables $tab]
            set where "the kit's $type $tab"
            set is2 [dict exists $u index_2_ps]
            foreach x [dict get $u index_1_ps] urow [dict get $u values_ps] {
                set pts [expr {$is2 ? [lmap y [dict get $u index_2_ps] v $urow {list $y $v}] : [list [list "" $urow]]}]
                foreach p $pts {
                    lassign $p y uv
                    lassign [::usfx::latchkit::value_at $k $x $y \
                        "$where at [::usfx::fmt 1 $x][expr {$y eq "" ? "" : "/[::usfx::fmt 1 $y]"}] ps"] kv how
                    set r [dict create type $type table $tab related_ps $x constrained_ps $y usfx_ps $uv \
                        kit_ps $kv kit_at $how diff_ps [expr {$uv - $kv}]]
                    if {$kv != 0} { dict set r diff_pct [::usfx::error_pct $uv $kv "$where: diff_pct"] }
                    lappend rows $r
                }
            }
        }
    }
    return $rows
}

# usfx::latchkit::largest --
#   Purpose: per arc type, the row with the largest difference by size (|diff_ps|; the
#            first of equal ones). Pure.
#   Arguments: rows (compare's).
#   Result: dict type -> row, types in the arcs' order (the report's), whatever the
#           order of the rows; a type the arcs do not name after them.
proc ::usfx::latchkit::largest {rows} {
    variable arcs
    set big [dict create]
    foreach r $rows {
        set t [dict get $r type]
        if {![dict exists $big $t] || abs([dict get $r diff_ps]) > abs([dict get $big $t diff_ps])} {
            dict set big $t $r
        }
    }
    set out [dict create]
    foreach t [concat [dict keys $arcs] [dict keys $big]] {
        if {[dict exists $big $t] && ![dict exists $out $t]} { dict set out $t [dict get $big $t] }
    }
    return $out
}

# usfx::latchkit::criteria --
#   Purpose: both criteria as numbers: Usfx's from seqchar's own rules and the push-out
#            its arcs carry, the kit's from the attributes its arcs carry. Pure.
#   Arguments: usfx (usfx_arcs), kit (kit_arcs), vdd_v, thresholds (the kit header's, as
#              usfx::kit::thresholds gives: the full ramp of a transition).
#   Result: dict usfx {degrade_pct P setup_factor F (usfx::seqchar::limit_ps of 1 ps)
#           hold_band_v V (usfx::seqchar::hold_limit_v) mpw_long_ps L (the long pulse
#           beyond the triangle) triangles {transition_ps triangle_ps ...} (the narrowest
#           pulse, usfx::seqchar::triangle_ps, at each of Usfx's pulse-width points)} kit
#           {type -> dict degrade_pct (violation_delay_degrade_pct, "" when the arc
#           carries none) related_output_pin ("" when none)}. {USFX LIBERTY} when Usfx's
#           arcs carry different push-outs.
proc ::usfx::latchkit::criteria {usfx kit vdd_v thresholds} {
    set pcts [lsort -unique -real [lmap {type a} $usfx {dict get $a degrade_pct}]]
    if {[llength $pcts] != 1} {
        ::usfx::fail LIBERTY "latchkit: Usfx's arcs carry different push-outs ([join $pcts {, }]%)"
    }
    set pct [lindex $pcts 0]
    set full [dict create rise [::usfx::measure::full_ramp_per_ps $thresholds rise] \
        fall [::usfx::measure::full_ramp_per_ps $thresholds fall]]
    set tri {}
    foreach s [dict get $usfx min_pulse_width tables rise_constraint index_1_ps] {
        lappend tri $s [::usfx::seqchar::triangle_ps $s $full]
    }
    set u [dict create degrade_pct $pct setup_factor [::usfx::seqchar::limit_ps 1.0 $pct] \
        hold_band_v [::usfx::seqchar::hold_limit_v $pct $vdd_v] \
        mpw_long_ps [::usfx::seqchar::long_pulse_ps] triangles $tri]
    set k [dict create]
    dict for {type a} $kit {
        set at [dict get $a attrs]
        dict set k $type [dict create \
            degrade_pct [expr {[dict exists $at violation_delay_degrade_pct] ? [dict get $at violation_delay_degrade_pct] : ""}] \
            related_output_pin [expr {[dict exists $at related_output_pin] ? [dict get $at related_output_pin] : ""}]]
    }
    return [dict create usfx $u kit $k]
}

# usfx::latchkit::job --
#   Purpose: the comparison of a main job's receiver latch (report section 13): the job's
#            characterisation beside the kit's Liberty of the job's PVT. The one call of
#            usfx::flow::outputs before the report.
#   Arguments: R (the job's result: kit job characterised liberty thresholds), optional
#              kit (usfx::kit::locate's dict; default the kit this process located for
#              R's kit name, usfx::kit::located).
#   Result: dict cell (full name) short written (1 when the written Liberty carries the
#           cell, 0 when its gate left it out) kit_liberty (the kit's Liberty file name)
#           rows (compare) criteria (criteria). Errors as usfx_arcs, kit_arcs and
#           compare: a missing arc, table or value fails naming it, never a row less.
proc ::usfx::latchkit::job {R {kit {}}} {
    if {$kit eq ""} { set kit [::usfx::kit::located [dict get $R kit]] }
    set job [dict get $R job]
    set pvt [dict get $job corner_settings pvt]
    set short [dict get $job receiver]
    set pl [::usfx::cells::plan $short]
    if {![dict exists $pl seq]} { ::usfx::fail ARGS "latchkit: the receiver $short is no latch (its plan has no seq)" }
    set seq [dict get $pl seq]
    set full [::usfx::cells::full_name [dict get $kit library] $short]
    set cell ""
    foreach c [dict get $R characterised cells] {
        if {[dict get $c name] eq $full} { set cell $c }
    }
    if {$cell eq ""} { ::usfx::fail LIBERTY "latchkit: the characterisation has no cell $full" }
    set written [expr {$full in [lmap c [dict get $R liberty cells] {dict get $c name}]}]
    set u [::usfx::latchkit::usfx_arcs $cell $seq]
    set k [::usfx::latchkit::kit_arcs $kit $pvt $short $seq]
    return [dict create cell $full short $short written $written \
        kit_liberty [file tail [::usfx::kit::liberty $kit $pvt]] \
        rows [::usfx::latchkit::compare $u $k] \
        criteria [::usfx::latchkit::criteria $u $k [dict get $job corner_settings vdd_v] [dict get $R thresholds]]]
}

package provide usfx::latchkit 0.1
