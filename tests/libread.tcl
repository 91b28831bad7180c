# libread.tcl -- a reader of written Liberty text, and a lookup of its tables off their
# grid, for tests only (tests/flow-libcheck.test, flow-samples.test, repo-grid.test).
#
# Adapted from the reader of tests/char-charlib.test (lib_read, lib_pin), extended to the
# entries of a complete cell: constraint tables (setup/hold: 2-D over the related and the
# constrained pin's transitions; min_pulse_width: 1-D), pg_pin groups, voltage_map,
# leakage_power per state and cell_leakage_power. It reads the TEXT a writer produced, in
# the units its header declares, so the writer's unit conversions are under test too; it
# never looks at the dicts the writer took.
#
# Units out: ps (every time: indexes, delays, transitions, constraints), fF (loads and
# capacitances), nW (leakage power), V (voltage_map, nom_voltage), degC.
# Errors: plain Tcl errors "liberty: WHERE: what", naming the cell, pin, arc and table.

namespace eval ::libread {
    # Index variables of lu_table_template groups and the unit each is read in.
    variable index_units {
        input_net_transition time related_pin_transition time
        constrained_pin_transition time total_output_net_capacitance cap
    }
    # Header attributes read as numbers (the thresholds of every measurement).
    variable header_numbers {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_voltage nom_temperature
    }
    variable table_kinds {cell_rise cell_fall rise_transition fall_transition
        rise_constraint fall_constraint}
}

# libread::tokens --
#   Purpose: the tokens of a Liberty text: quoted strings (quotes kept), { } ( ) : ; and
#            words; comments, commas outside strings and line continuations dropped.
#   Result: list of tokens.
proc ::libread::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {//[^\n]*} $text { } text
    return [regexp -all -inline {"[^"]*"|[{}();:]|[^\s{}();:",\\]+} $text]
}

# libread::unquote --
#   Purpose: a token without its double quotes.
proc ::libread::unquote {tok} {
    if {[string index $tok 0] eq "\""} { return [string range $tok 1 end-1] }
    return $tok
}

# libread::group --
#   Purpose: parse the statements of one group body from token index pos (a variable in
#            the caller) up to its closing brace (or the end at depth 0).
#   Arguments: toks, posVar, where (for messages).
#   Result: dict attrs (simple attribute -> value; a repeated one is an error), complex
#           (complex attribute -> list of argument lists: voltage_map and define repeat)
#           and groups (list of dict kind args attrs complex groups).
proc ::libread::group {toks posVar {where {}}} {
    upvar 1 $posVar i
    set attrs [dict create]
    set complex [dict create]
    set groups {}
    set n [llength $toks]
    while {$i < $n} {
        set w [lindex $toks $i]
        if {$w eq "\x7d"} { incr i; break }
        if {$w eq ";"} { incr i; continue }
        set sep [lindex $toks [expr {$i + 1}]]
        if {$sep eq ":"} {
            set j [expr {$i + 2}]
            set v {}
            while {$j < $n && [lindex $toks $j] ni {; "\x7d"}} {
                lappend v [unquote [lindex $toks $j]]
                incr j
            }
            if {[dict exists $attrs $w]} { error "liberty: $where: $w given twice" }
            dict set attrs $w [join $v " "]
            set i [expr {[lindex $toks $j] eq ";" ? $j + 1 : $j}]
        } elseif {$sep eq "("} {
            set j [expr {$i + 2}]
            set args {}
            while {$j < $n && [lindex $toks $j] ne ")"} {
                lappend args [unquote [lindex $toks $j]]
                incr j
            }
            incr j
            if {[lindex $toks $j] eq "\x7b"} {
                set i [expr {$j + 1}]
                set body [group $toks i [string trim "$where $w ([join $args {, }])"]]
                lappend groups [dict merge [dict create kind $w args $args] $body]
            } else {
                dict lappend complex $w $args
                set i [expr {[lindex $toks $j] eq ";" ? $j + 1 : $j}]
            }
        } else {
            error "liberty: [expr {$where eq "" ? "top level" : $where}]: cannot read \"$w $sep\""
        }
    }
    return [dict create attrs $attrs complex $complex groups $groups]
}

# libread::numbers --
#   Purpose: the numbers of a complex attribute's arguments ("a, b, c" strings).
#   Result: flat list of numbers; a word that is no number is an error.
proc ::libread::numbers {arglist where} {
    set out {}
    foreach a $arglist {
        foreach v [split $a ", "] {
            if {$v eq ""} continue
            if {![string is double -strict $v]} { error "liberty: $where: \"$v\" is not a number" }
            lappend out $v
        }
    }
    return $out
}

# libread::attr --
#   Purpose: a required simple attribute of a group.
proc ::libread::attr {g key where} {
    if {![dict exists $g attrs $key]} { error "liberty: $where has no $key" }
    return [dict get $g attrs $key]
}

# libread::number --
#   Purpose: a required simple attribute that must be a number.
proc ::libread::number {g key where} {
    set v [attr $g $key $where]
    if {![string is double -strict $v]} { error "liberty: $where: $key \"$v\" is not a number" }
    return $v
}

# libread::one_complex --
#   Purpose: the arguments of a complex attribute given exactly once.
proc ::libread::one_complex {g key where} {
    if {![dict exists $g complex $key]} { error "liberty: $where has no $key" }
    set l [dict get $g complex $key]
    if {[llength $l] != 1} { error "liberty: $where: $key given [llength $l] times" }
    return [lindex $l 0]
}

# libread::unit --
#   Purpose: the factor from a written unit to Usfx's unit.
#   Arguments: what (time|cap|power|voltage), text ("1ns", "1nW", "1V", or {1 pf}).
#   Result: ps, fF, nW or V per written unit.
proc ::libread::unit {what text} {
    set text [string tolower [join $text ""]]
    set table [dict get {
        time    {fs 1e-3 ps 1.0 ns 1e3 us 1e6}
        cap     {ff 1.0 pf 1e3 nf 1e6}
        power   {pw 1e-3 nw 1.0 uw 1e3 mw 1e6 w 1e9}
        voltage {mv 1e-3 v 1.0}
    } $what]
    if {![regexp {^([0-9.eE+-]+)([a-z]+)$} $text -> n u] || ![dict exists $table $u]
        || ![string is double -strict $n]} {
        error "liberty: cannot read the $what unit \"$text\""
    }
    return [expr {$n * [dict get $table $u]}]
}

# libread::read --
#   Purpose: a written Liberty file, converted to ps, fF, nW and V by the units its header
#            declares.
#   Arguments: path.
#   Result: dict
#     path, name (library name),
#     units {time_unit capacitive_load_unit leakage_power_unit voltage_unit} as written,
#     ps_per_unit ff_per_unit nw_per_unit v_per_unit,
#     header: dict of the numeric header attributes (libread::header_numbers) present,
#     max_transition_ps (default_max_transition; only when written),
#     voltage_map: dict name -> V (in the order written),
#     templates: dict name -> dict variable_1 [variable_2],
#     cells: dict full name -> dict name area_um2 latch ({} or {enable P data_in P})
#            pg_pins (dict name -> dict pg_type voltage_name; {} when none)
#            leakage (list of dict when value_nw, in the order written)
#            cell_leakage_nw (only when written)
#            pins (list of pin dicts, in the order written: see libread::pin).
proc ::libread::read {path} {
    variable header_numbers
    set fh [open $path]
    set toks [tokens [::read $fh]]
    close $fh
    set i 0
    set top [group $toks i]
    set lib [lindex [dict get $top groups] 0]
    if {$lib eq "" || [dict get $lib kind] ne "library"} { error "liberty: $path: no library group" }
    set where "library [lindex [dict get $lib args] 0]"
    set tu [attr $lib time_unit $where]
    set cu [one_complex $lib capacitive_load_unit $where]
    set units [dict create time_unit $tu capacitive_load_unit $cu]
    set conv [dict create ps [unit time $tu] ff [unit cap $cu] nw {} v 1.0]
    if {[dict exists $lib attrs leakage_power_unit]} {
        dict set units leakage_power_unit [dict get $lib attrs leakage_power_unit]
        dict set conv nw [unit power [dict get $lib attrs leakage_power_unit]]
    }
    if {[dict exists $lib attrs voltage_unit]} {
        dict set units voltage_unit [dict get $lib attrs voltage_unit]
        dict set conv v [unit voltage [dict get $lib attrs voltage_unit]]
    }
    set out [dict create path $path name [lindex [dict get $lib args] 0] units $units \
        ps_per_unit [dict get $conv ps] ff_per_unit [dict get $conv ff] \
        nw_per_unit [dict get $conv nw] v_per_unit [dict get $conv v]]
    set header [dict create]
    foreach k $header_numbers {
        if {[dict exists $lib attrs $k]} {
            dict set header $k [number $lib $k $where]
        }
    }
    if {[dict exists $header nom_voltage]} {
        dict set header nom_voltage [expr {[dict get $header nom_voltage] * [dict get $conv v]}]
    }
    dict set out header $header
    if {[dict exists $lib attrs default_max_transition]} {
        dict set out max_transition_ps [expr {[number $lib default_max_transition $where] * [dict get $conv ps]}]
    }
    set vmap [dict create]
    if {[dict exists $lib complex voltage_map]} {
        foreach a [dict get $lib complex voltage_map] {
            if {[llength $a] != 2 || ![string is double -strict [lindex $a 1]]} {
                error "liberty: $where: voltage_map ([join $a {, }]) is not (name, volts)"
            }
            lassign $a name v
            if {[dict exists $vmap $name]} { error "liberty: $where: voltage_map $name given twice" }
            dict set vmap $name [expr {$v * [dict get $conv v]}]
        }
    }
    dict set out voltage_map $vmap
    set templates [dict create]
    foreach g [dict get $lib groups] {
        if {[dict get $g kind] ni {lu_table_template power_lut_template}} continue
        set tn [lindex [dict get $g args] 0]
        set t [dict create]
        foreach v {variable_1 variable_2 variable_3} {
            if {[dict exists $g attrs $v]} { dict set t $v [dict get $g attrs $v] }
        }
        dict set templates $tn $t
    }
    dict set out templates $templates
    set cells [dict create]
    foreach c [dict get $lib groups] {
        if {[dict get $c kind] ne "cell"} continue
        set name [lindex [dict get $c args] 0]
        if {[dict exists $cells $name]} { error "liberty: $where: cell $name given twice" }
        dict set cells $name [cell $c $name $conv $templates]
    }
    dict set out cells $cells
    return $out
}

# libread::cell --
#   Purpose: one cell group (see libread::read for the dict).
proc ::libread::cell {c name conv templates} {
    set w "cell $name"
    set cd [dict create name $name area_um2 [number $c area $w] latch {} pg_pins {} leakage {}]
    if {[dict exists $c attrs cell_leakage_power]} {
        if {[dict get $conv nw] eq ""} { error "liberty: $w: cell_leakage_power without a leakage_power_unit" }
        dict set cd cell_leakage_nw [expr {[number $c cell_leakage_power $w] * [dict get $conv nw]}]
    }
    set pins {}
    set pg [dict create]
    set leak {}
    foreach g [dict get $c groups] {
        set gw "$w [dict get $g kind] ([join [dict get $g args] {, }])"
        switch -- [dict get $g kind] {
            latch {
                dict set cd latch [dict create enable [attr $g enable $gw] data_in [attr $g data_in $gw]]
            }
            pg_pin {
                set pn [lindex [dict get $g args] 0]
                if {[dict exists $pg $pn]} { error "liberty: $w: pg_pin $pn given twice" }
                dict set pg $pn [dict create pg_type [attr $g pg_type $gw] \
                    voltage_name [attr $g voltage_name $gw]]
            }
            leakage_power {
                if {[dict get $conv nw] eq ""} { error "liberty: $gw: no leakage_power_unit" }
                set l [dict create when [expr {[dict exists $g attrs when] ? [dict get $g attrs when] : ""}] \
                    value_nw [expr {[number $g value $gw] * [dict get $conv nw]}]]
                if {[dict exists $g attrs related_pg_pin]} {
                    dict set l related_pg_pin [dict get $g attrs related_pg_pin]
                }
                lappend leak $l
            }
            pin {
                lappend pins [pin $g [lindex [dict get $g args] 0] $conv $templates "$w pin [lindex [dict get $g args] 0]"]
            }
        }
    }
    dict set cd pg_pins $pg
    dict set cd leakage $leak
    dict set cd pins $pins
    return $cd
}

# libread::pin --
#   Purpose: one pin group.
#   Result: dict name direction, and when written: related_power_pin related_ground_pin
#           clock capacitance_ff rise_capacitance_ff fall_capacitance_ff function
#           max_capacitance_ff max_transition_ps; always timing: a list of arc dicts
#           related_pin timing_type [timing_sense] [related_output_pin]
#           [violation_delay_degrade_pct] and, per table written, its values (rows of ps
#           for 2-D tables, a flat list of ps for 1-D ones) with index_1_ps and, for
#           2-D tables, index_2_ff (delay arcs: variable_2 a load) or index_2_ps
#           (constraint arcs: a transition); variable_1 [variable_2] from the template.
#           The tables of one arc must share one index.
proc ::libread::pin {g name conv templates where} {
    variable table_kinds
    set dir [attr $g direction $where]
    set p [dict create name $name direction $dir]
    foreach k {related_power_pin related_ground_pin clock function} {
        if {[dict exists $g attrs $k]} { dict set p $k [dict get $g attrs $k] }
    }
    foreach k {capacitance rise_capacitance fall_capacitance max_capacitance} {
        if {[dict exists $g attrs $k]} {
            dict set p ${k}_ff [expr {[number $g $k $where] * [dict get $conv ff]}]
        }
    }
    if {[dict exists $g attrs max_transition]} {
        dict set p max_transition_ps [expr {[number $g max_transition $where] * [dict get $conv ps]}]
    }
    set ts {}
    foreach t [dict get $g groups] {
        if {[dict get $t kind] ne "timing"} continue
        set rp [attr $t related_pin $where]
        set type [attr $t timing_type "$where arc $rp"]
        set w "$where arc $rp $type"
        set td [dict create related_pin $rp timing_type $type]
        foreach k {timing_sense related_output_pin} {
            if {[dict exists $t attrs $k]} { dict set td $k [dict get $t attrs $k] }
        }
        if {[dict exists $t attrs violation_delay_degrade_pct]} {
            dict set td violation_delay_degrade_pct [number $t violation_delay_degrade_pct $w]
        }
        foreach tg [dict get $t groups] {
            set kind [dict get $tg kind]
            if {$kind ni $table_kinds} continue
            if {[dict exists $td $kind]} { error "liberty: $w has two $kind tables" }
            set tab [table $tg $conv $templates "$w $kind"]
            foreach k [dict keys $tab] {
                if {$k eq "values"} continue
                if {[dict exists $td $k] && [dict get $td $k] ne [dict get $tab $k]} {
                    error "liberty: $w $kind: $k differs from the arc's other tables"
                }
                dict set td $k [dict get $tab $k]
            }
            dict set td $kind [dict get $tab values]
        }
        lappend ts $td
    }
    dict set p timing $ts
    return $p
}

# libread::table --
#   Purpose: one table group, its indexes in the units its template's variables name.
#   Result: dict variable_1 [variable_2] index_1_ps [index_2_ff | index_2_ps] values.
proc ::libread::table {tg conv templates where} {
    variable index_units
    set tn [lindex [dict get $tg args] 0]
    if {![dict exists $templates $tn]} { error "liberty: $where: template \"$tn\" is not declared" }
    set tmpl [dict get $templates $tn]
    set out [dict create]
    set sizes {}
    foreach k {1 2} {
        if {![dict exists $tmpl variable_$k]} continue
        set var [dict get $tmpl variable_$k]
        if {![dict exists $index_units $var]} { error "liberty: $where: template variable \"$var\" unknown" }
        set u [dict get $index_units $var]
        set f [dict get $conv [expr {$u eq "time" ? "ps" : "ff"}]]
        set idx [lmap v [numbers [one_complex $tg index_$k $where] "$where index_$k"] {expr {$v * $f}}]
        dict set out variable_$k $var
        dict set out index_${k}_[expr {$u eq "time" ? "ps" : "ff"}] $idx
        lappend sizes [llength $idx]
    }
    if {![llength $sizes]} { error "liberty: $where: template \"$tn\" has no variables" }
    set rows [lmap r [one_complex $tg values $where] {
        lmap v [numbers [list $r] "$where values"] {expr {$v * [dict get $conv ps]}}
    }]
    if {[llength $sizes] == 1} {
        set flat [concat {*}$rows]
        if {[llength $flat] != [lindex $sizes 0]} {
            error "liberty: $where: [llength $flat] values, index_1 has [lindex $sizes 0] points"
        }
        dict set out values $flat
    } else {
        lassign $sizes n1 n2
        if {[llength $rows] != $n1 || [llength [lsort -unique [lmap r $rows {llength $r}]]] != 1
            || [llength [lindex $rows 0]] != $n2} {
            error "liberty: $where: values are not $n1 x $n2"
        }
        dict set out values $rows
    }
    return $out
}

# libread::cell_of --
#   Purpose: a cell of a read library by its full name; an error naming the library.
proc ::libread::cell_of {lib name} {
    if {![dict exists $lib cells $name]} {
        error "liberty: [dict get $lib path] has no cell $name"
    }
    return [dict get $lib cells $name]
}

# libread::pin_of --
#   Purpose: a pin dict of a cell dict by name; an error naming the cell.
proc ::libread::pin_of {cd name} {
    foreach p [dict get $cd pins] {
        if {[dict get $p name] eq $name} { return $p }
    }
    error "liberty: cell [dict get $cd name] has no pin $name"
}

# libread::arcs --
#   Purpose: every timing arc of a cell as a flat list of {pin arc} (pin: the pin whose
#            group holds the arc; arc: its dict), in the order written.
proc ::libread::arcs {cd} {
    set out {}
    foreach p [dict get $cd pins] {
        foreach t [dict get $p timing] { lappend out [list [dict get $p name] $t] }
    }
    return $out
}

# libread::interval --
#   Purpose: the interval of a strictly increasing index that a value falls in, for a
#            lookup: the first i with index(i) <= x <= index(i+1); below the first point
#            the first interval, above the last the last (the end interval continues, as
#            OpenSTA extrapolates a table).
#   Arguments: index (numbers, strictly increasing, at least 2), x (a number), where.
#   Result: i (the interval's lower point, 0 .. n-2). An index that is not strictly
#           increasing, or a value that is no finite number, is an error naming where.
proc ::libread::interval {index x where} {
    set n [llength $index]
    if {$n < 2} { error "liberty: $where: an interval needs an index of 2 or more points" }
    foreach v [concat $index [list $x]] {
        if {![string is double -strict $v] || [string tolower [string trimleft $v +-]] in {inf infinity nan}} {
            error "liberty: $where: \"$v\" is not a finite number"
        }
    }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $index $i] <= [lindex $index $i-1]} {
            error "liberty: $where: index ([join $index {, }]) does not increase"
        }
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $index $i+1]} { incr i }
    return $i
}

# libread::linear --
#   Purpose: a 1-D table at x: linear between its two index points around x (the end
#            interval continued beyond the index), a 1-point table its value.
#   Arguments: index, values (one per index point), x, where.
#   Result: the value at x. Counts that differ, an empty table or a value that is no
#           finite number is an error naming where.
proc ::libread::linear {index values x where} {
    if {![llength $index] || [llength $index] != [llength $values]} {
        error "liberty: $where: [llength $values] values on an index of [llength $index] points"
    }
    foreach v $values {
        if {![string is double -strict $v] || [string tolower [string trimleft $v +-]] in {inf infinity nan}} {
            error "liberty: $where: value \"$v\" is not a finite number"
        }
    }
    if {[llength $index] == 1} {
        if {![string is double -strict $x]} { error "liberty: $where: \"$x\" is not a finite number" }
        return [expr {double([lindex $values 0])}]
    }
    set i [interval $index $x $where]
    lassign [lrange $index $i $i+1] x0 x1
    lassign [lrange $values $i $i+1] v0 v1
    return [expr {$v0 + ($v1 - $v0) * ($x - $x0) / double($x1 - $x0)}]
}

# libread::bilinear --
#   Purpose: a 2-D table at (x, y): bilinear in the cell of the index_1 and index_2
#            intervals around the point (each end interval continued beyond its index; an
#            index of one point is a constant along it). The tests' own lookup, apart from
#            the code under test.
#   Arguments: index_1 (x), index_2 (y), rows (one row per index_1 point, one value per
#              index_2 point), x, y, where.
#   Result: the value at (x, y); an error naming where for a table that is not
#           len(index_1) x len(index_2) or holds a value that is no finite number.
proc ::libread::bilinear {index_1 index_2 rows x y where} {
    if {[llength $rows] != [llength $index_1] || ![llength $rows]} {
        error "liberty: $where: [llength $rows] rows on an index_1 of [llength $index_1] points"
    }
    set col {}
    foreach r $rows { lappend col [linear $index_2 $r $y $where] }
    return [linear $index_1 $col $x $where]
}

# libread::lookup --
#   Purpose: a table of a read arc (libread::pin's timing dicts) at a point off or on its
#            grid: bilinear on a 2-D table (index_1 a transition, index_2 a load or a
#            transition), linear on a 1-D one.
#   Arguments: arc (timing dict), kind (cell_rise, rise_transition, rise_constraint, ...),
#              x (index_1's unit, ps), optional y (index_2's unit; required for a 2-D
#              table).
#   Result: the value (ps). An arc without the table, or a 2-D table without y, is an
#           error naming the arc and table.
proc ::libread::lookup {arc kind x {y {}}} {
    set where "arc [expr {[dict exists $arc related_pin] ? [dict get $arc related_pin] : {?}}] $kind"
    if {![dict exists $arc $kind]} { error "liberty: $where: no such table" }
    if {![dict exists $arc index_1_ps]} { error "liberty: $where: no index_1" }
    set i1 [dict get $arc index_1_ps]
    set i2 {}
    foreach k {index_2_ff index_2_ps} {
        if {[dict exists $arc $k]} { set i2 [dict get $arc $k] }
    }
    if {![llength $i2]} { return [linear $i1 [dict get $arc $kind] $x $where] }
    if {$y eq ""} { error "liberty: $where: a 2-D table needs index_2's value" }
    return [bilinear $i1 $i2 [dict get $arc $kind] $x $y $where]
}
