# modelset.tcl -- the model set's measured effect: a run on the kit's alternative model
# set (the specification's models_file.alternative, libs.tech/combined: bin/usfx run
# --models combined) against a run on its discrete models (the set every result of Usfx
# comes from), on the same extracted cells, nets and index points.
#
#   - Liberty [tables]: for every cell of the alternative run's characterisation, every
#     arc and table of it, the median over the table's points of the ratio
#     alternative / discrete (both tables at the same index points: the same job grid).
#   - Switch factors [factors, assume]: the switch-factor table's factors of each driver's
#     nets (the alternative run takes the discrete run's lengths, one per driver) under
#     both sets, and the setup factor an integrator would be told to assume
#     (usfx::report::assume over the same fits as report section 1's sentence) under each,
#     with the difference.
#
# Pure: the two results (dicts of usfx::flow::run) in, the effect out. The alternative
# run's files are gated as any run's (the accuracy gates decide what it writes); this
# compares, it gates nothing.
#
# Errors: {USFX MODEL} naming the cell, arc, table, net or driver one run has and the
# other lacks, or a value that is not a finite number; a median of no point.

package require usfx::util
# usfx::report (assume, wrap, table) is loaded by its caller: report.tcl requires this.

namespace eval ::usfx::modelset {
    # The tables compared, in the order written.
    variable kinds {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
}

# usfx::modelset::median --
#   Purpose: the median of a list of numbers (the mean of the two middle ones for an even
#            count). Pure.
#   Arguments: values, what (for messages).
#   Result: the median; {USFX MODEL} for no value or one that is not a finite number.
proc ::usfx::modelset::median {values what} {
    if {![llength $values]} { ::usfx::fail MODEL "model set: $what: no point to take a median of" }
    foreach v $values {
        if {![::usfx::finite $v]} { ::usfx::fail MODEL "model set: $what: \"$v\" is not a number" }
    }
    set s [lsort -real $values]
    set n [llength $s]
    set m [expr {$n / 2}]
    if {$n % 2} { return [lindex $s $m] }
    return [expr {0.5 * ([lindex $s [expr {$m - 1}]] + [lindex $s $m])}]
}

# usfx::modelset::Arcs --
#   Purpose: a characterised cell's arcs: dict {pin related_pin timing_type} -> timing
#            dict. Pure.
proc ::usfx::modelset::Arcs {cell} {
    set out [dict create]
    foreach p [dict get $cell pins] {
        if {![dict exists $p timing]} continue
        foreach t [dict get $p timing] {
            dict set out [list [dict get $p name] [dict get $t related_pin] [dict get $t timing_type]] $t
        }
    }
    return $out
}

# usfx::modelset::tables --
#   Purpose: the per-table median ratio alternative / discrete of every cell of the
#            alternative characterisation. Pure.
#   Arguments: alt, disc (characterised Liberty dicts: keys cells, each with name and pins).
#   Result: list of dicts cell pin related_pin timing_type table points median_ratio
#           min_ratio max_ratio, in the alternative's order.
#   Errors: {USFX MODEL} naming a cell, arc or table the discrete run lacks, tables on
#           other index points, or a discrete value of 0 or not a number.
proc ::usfx::modelset::tables {alt disc} {
    variable kinds
    set dcells [dict create]
    foreach c [dict get $disc cells] { dict set dcells [dict get $c name] $c }
    set out {}
    foreach c [dict get $alt cells] {
        set name [dict get $c name]
        if {![dict exists $dcells $name]} { ::usfx::fail MODEL "model set: cell $name: not in the discrete run" }
        set da [Arcs [dict get $dcells $name]]
        dict for {key t} [Arcs $c] {
            lassign $key pin rel type
            set where "cell $name $rel->$pin $type"
            if {![dict exists $da $key]} { ::usfx::fail MODEL "model set: $where: not in the discrete run" }
            set d [dict get $da $key]
            foreach k $kinds {
                if {![dict exists $t $k]} continue
                if {![dict exists $d $k]} { ::usfx::fail MODEL "model set: $where $k: not in the discrete run" }
                foreach ix {index_1_ps index_2_ff index_2_ps} {
                    set a [expr {[dict exists $t $ix] ? [dict get $t $ix] : ""}]
                    set b [expr {[dict exists $d $ix] ? [dict get $d $ix] : ""}]
                    if {$a ne $b} { ::usfx::fail MODEL "model set: $where $k: $ix differs ($a against $b)" }
                }
                set ratios {}
                foreach ra [dict get $t $k] rd [dict get $d $k] {
                    if {[llength $ra] != [llength $rd]} {
                        ::usfx::fail MODEL "model set: $where $k: the tables differ in shape"
                    }
                    foreach va $ra vd $rd {
                        if {![::usfx::finite $va] || ![::usfx::finite $vd] || $vd == 0} {
                            ::usfx::fail MODEL "model set: $where $k: \"$va\" against \"$vd\" is no ratio"
                        }
                        lappend ratios [expr {double($va) / $vd}]
                    }
                }
                lappend out [dict create cell $name pin $pin related_pin $rel timing_type $type table $k \
                    points [llength $ratios] median_ratio [median $ratios "$where $k"] \
                    min_ratio [tcl::mathfunc::min {*}$ratios] max_ratio [tcl::mathfunc::max {*}$ratios]]
            }
        }
    }
    return $out
}

# usfx::modelset::Fit --
#   Purpose: a switch-factor row's fitted factor as report section 1's sentence takes it
#            (the wanted factor above the grid, the fold factor otherwise). Pure.
proc ::usfx::modelset::Fit {r} {
    return [expr {[dict get $r factor] eq "above_grid" ? [dict get $r wanted_factor] : [dict get $r fold_factor]}]
}

# usfx::modelset::factors --
#   Purpose: the switch-factor table's rows of the alternative run beside the discrete
#            run's rows of the same net, edge and view. Pure.
#   Arguments: alt, disc (switch-factor tables: lists of row dicts with driver topology
#              length_um edge view factor fold_factor wanted_factor).
#   Result: list of dicts driver topology length_um edge view discrete alternative
#           difference (alternative - discrete fitted factors) discrete_factor
#           alternative_factor (the tables' factor words: a number, below_floor or
#           above_grid), in the alternative's order.
#   Errors: {USFX MODEL} naming a row the discrete run lacks.
proc ::usfx::modelset::factors {alt disc} {
    set d [dict create]
    foreach r $disc {
        dict set d [list [dict get $r driver] [dict get $r topology] [dict get $r length_um] [dict get $r edge] [dict get $r view]] $r
    }
    set out {}
    foreach r $alt {
        set key [list [dict get $r driver] [dict get $r topology] [dict get $r length_um] [dict get $r edge] [dict get $r view]]
        if {![dict exists $d $key]} { ::usfx::fail MODEL "model set: switch factor [join $key { }]: not in the discrete run" }
        set o [dict get $d $key]
        set fa [Fit $r]
        set fd [Fit $o]
        foreach v [list $fa $fd] {
            if {![::usfx::finite $v]} { ::usfx::fail MODEL "model set: switch factor [join $key { }]: \"$v\" is not a number" }
        }
        lappend out [dict create driver [lindex $key 0] topology [lindex $key 1] length_um [lindex $key 2] \
            edge [lindex $key 3] view [lindex $key 4] discrete $fd alternative $fa \
            difference [expr {$fa - $fd}] discrete_factor [dict get $o factor] alternative_factor [dict get $r factor]]
    }
    return $out
}

# usfx::modelset::assume --
#   Purpose: per driver, the setup factor to tell an integrator under each set
#            (usfx::report::assume over the driver's setup fits of the compared nets) and
#            the difference. Pure.
#   Arguments: rows (from factors).
#   Result: list of dicts driver discrete alternative difference, in the rows' order of
#           drivers.
proc ::usfx::modelset::assume {rows} {
    set by [dict create]
    foreach r $rows {
        if {[dict get $r view] ne "setup"} continue
        dict lappend by [dict get $r driver] $r
    }
    set out {}
    dict for {drv rs} $by {
        set a [::usfx::report::assume [lmap r $rs {dict get $r alternative}]]
        set d [::usfx::report::assume [lmap r $rs {dict get $r discrete}]]
        lappend out [dict create driver $drv discrete $d alternative $a difference [expr {$a - $d}]]
    }
    return $out
}

# usfx::modelset::effect --
#   Purpose: the alternative run's measured effect against a discrete run. Pure.
#   Arguments: alt (the alternative run's result: job, characterised, study), disc (the
#              discrete run's result, the same keys).
#   Result: dict models (the alternative's set) against (the discrete run's output
#           folder) tables (tables) factors (factors) assume (assume).
#   Errors: {USFX MODEL} when disc is not a discrete run, and as tables and factors.
proc ::usfx::modelset::effect {alt disc} {
    set dm [expr {[dict exists $disc job models] ? [dict get $disc job models] : "discrete"}]
    if {$dm ne "discrete"} { ::usfx::fail MODEL "model set: the run compared against is on the $dm models, not the discrete ones" }
    set f [factors [dict get $alt study table] [dict get $disc study table]]
    return [dict create models [dict get $alt job models] against [dict get $disc out] \
        tables [tables [dict get $alt characterised] [dict get $disc characterised]] \
        factors $f assume [assume $f]]
}

# usfx::modelset::text --
#   Purpose: the report's section on the model set's effect. Pure.
#   Arguments: number (the section's), e (from effect).
#   Result: text.
proc ::usfx::modelset::text {number e} {
    set out "$number. The model set's effect ([dict get $e models] against discrete; compared, not gated)\n"
    append out [::usfx::report::wrap "Every result of Usfx comes from the kit's discrete models (the\
        specification's models_file); this run is on its [dict get $e models] set\
        (models_file.alternative), on the same extracted cells, index points and nets (each\
        driver at its length in the discrete run). Its files are written only where they meet\
        the same accuracy gates (sections 10 and 11). Liberty: per table, the median over its\
        points of [dict get $e models] / discrete (min and max beside it):" "  "]
    set t {}
    foreach r [dict get $e tables] {
        lappend t [list [string map {sky130_fd_sc_hd__ ""} [dict get $r cell]] "[dict get $r related_pin]->[dict get $r pin]" \
            [dict get $r timing_type] [dict get $r table] [dict get $r points] [::usfx::fmt 3 [dict get $r median_ratio]] \
            [::usfx::fmt 3 [dict get $r min_ratio]] [::usfx::fmt 3 [dict get $r max_ratio]]]
    }
    append out [::usfx::report::table {cell arc timing_type table points median_ratio min_ratio max_ratio} $t]
    append out "  Switch factors (fitted) of the same nets under both sets:\n"
    set t {}
    foreach r [dict get $e factors] {
        lappend t [list [string map {lpflow_ ""} [dict get $r driver]] [dict get $r topology] [::usfx::fmt 0 [dict get $r length_um]] \
            [dict get $r edge] [dict get $r view] [::usfx::fmt 3 [dict get $r discrete]] [::usfx::fmt 3 [dict get $r alternative]] \
            [::usfx::fmt 3 [dict get $r difference]]]
    }
    append out [::usfx::report::table [list driver topology length_um edge view discrete [dict get $e models] difference] $t]
    append out "  The setup factor an integrator would be told to assume (section 1's rule):\n"
    set t {}
    foreach r [dict get $e assume] {
        lappend t [list [string map {lpflow_ ""} [dict get $r driver]] [::usfx::fmt 1 [dict get $r discrete]] \
            [::usfx::fmt 1 [dict get $r alternative]] [::usfx::fmt 1 [dict get $r difference]]]
    }
    append out [::usfx::report::table [list driver discrete [dict get $e models] difference] $t]\n
    return $out
}

package provide usfx::modelset 0.1
