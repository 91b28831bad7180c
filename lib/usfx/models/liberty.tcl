# liberty.tcl -- write Liberty (.lib) text from a library dict.
#
# The writer only formats: fixed group and attribute order, fixed number formats
# (usfx::fmt with $digits decimals), so a written sample compares exactly with a
# committed one. Units in the dicts are Usfx's (ps, fF, V, degC, um^2, nW); the text is
# in ns, pF, V, degC, um^2 and nW, converted through util.tcl (ps2ns, ff2pf).
#
# LIBDICT keys:
#   name               library name
#   pvt                operating-conditions name, e.g. tt_025C_1v80
#   vdd_v              nominal voltage (V)
#   temp_c             nominal temperature (degC)
#   thresholds         dict as usfx::kit::parse_thresholds returns (percent; derate plain)
#   max_transition_ps  written as default_max_transition and as max_transition on pins
#   voltage_map        list of {NAME VOLTS} pairs (V), written in the given order as
#                      voltage_map ("NAME", VOLTS); after the thresholds. Required once
#                      any cell has the key pg_pins; optional (written if given) otherwise.
#   cells              list of cell dicts, written in the given order
# Cell dict: name, area_um2, pins (list of pin dicts, written in the given order),
#   optional latch {enable PIN data_in PIN} (written as latch ("IQ","IQ_N")),
#   pg_pins   list of pg_pin dicts (not empty), written in the given order before the
#             pins. A cell that has this key must also have leakage and, on each signal
#             pin, related_power_pin and related_ground_pin (the flow adds them later:
#             until then a cell without pg_pins is written as before).
#   leakage   list of leakage dicts (may be empty), written in the given order as
#             leakage_power () groups; required when the cell has pg_pins.
#   cell_leakage_power_nw  cell_leakage_power (nW); required when leakage is not empty.
# pg_pin dict (no other keys): name, pg_type (primary_power primary_ground
#   backup_power nwell pwell), voltage_name (a name of the library's voltage_map),
#   optional related_bias_pin (another pg_pin of the cell), optional
#   physical_connection (device_layer routing_pin).
# Leakage dict (no other keys): when (Boolean expression of the cell's signal pins
#   with ! & | ( ) only, not empty), value_nw (nW).
# Pin dict: name, direction input|output, optional clock (boolean),
#   related_power_pin (a pg_pin of type primary_power or backup_power) and
#   related_ground_pin (a pg_pin of type primary_ground), required when the cell has
#   pg_pins;
#   input:  capacitance_ff rise_capacitance_ff fall_capacitance_ff, optional timing
#           (constraint and min_pulse_width arcs only); a pin with no output (e.g. a
#           bleeder's SHORT) and an input-only cell are written as given; optional
#           noise_immunity (see below);
#   output: function (Liberty expression), optional max_capacitance_ff, timing (at
#           least one arc, except a latch state output, function IQ or IQ_N).
# Timing dict, delay arc (timing_type combinational, combinational_rise,
#   combinational_fall, rising_edge, falling_edge): related_pin, timing_sense
#   (positive_unate|negative_unate|non_unate), timing_type, index_1_ps (input
#   transitions), index_2_ff (loads), cell_rise cell_fall rise_transition
#   fall_transition (each a list of rows; row i belongs to index_1 point i; ps).
# Timing dict, constraint arc (setup_rising setup_falling hold_rising hold_falling):
#   related_pin, timing_type, index_1_ps (related-pin transitions), index_2_ps
#   (constrained-pin transitions), rise_constraint fall_constraint (rows, ps);
#   template constraint_template_N1xN2.
# Timing dict, min_pulse_width (input pins only): related_pin (the pin itself),
#   timing_type min_pulse_width, index_1_ps (the pin's transitions), and at least one of
#   rise_constraint (minimum high pulse width) and fall_constraint (minimum low pulse
#   width), each a flat list of one value per index_1 point (ps); no index_2_ps;
#   template constraint_template_N1 (variable_1 related_pin_transition only).
# Noise immunity (input pins only): noise_immunity is a dict low|high (at least one) ->
#   dict widths_ps (glitch widths, ps, strictly increasing) heights_v (the smallest
#   glitch height that flips the output at each width, V; as many as widths_ps): low is
#   the curve of a glitch up from a low input, high of a glitch down from a high input.
#   Written as noise_immunity_low and noise_immunity_high groups (index_1 in ns, values
#   in V) on template noise_template_N (N widths), which the header declares as a
#   noise_lut_template (variable_1 input_noise_width) after the lu_table_templates.
#   A pin without the key is written as before.
# Constraint and min_pulse_width arcs may carry violation_delay_degrade_pct (a number,
#   percent): written in the timing group, with define(violation_delay_degrade_pct,
#   timing, string); once in the header when any arc carries it (as the kit's Liberty).
#
# Order: header, define, units, thresholds, voltage_map, default_max_transition, nom_*,
#   operating_conditions, templates (lu_table_template, then noise_lut_template); in a
#   cell: area, cell_leakage_power,
#   leakage_power groups, latch, pg_pin groups, pins; in a pin: direction, clock,
#   capacitance trio or function, max_capacitance, max_transition,
#   related_ground_pin, related_power_pin, timing groups, noise_immunity_low,
#   noise_immunity_high; in a timing group:
#   related_pin, timing_sense, timing_type, violation_delay_degrade_pct, tables.
#
# Errors: {USFX LIBERTY} naming the library, cell, pin (or pg_pin, leakage entry),
# arc and table.

package require usfx::util

namespace eval ::usfx::liberty {
    # Decimals for every number written (ns, pF, V, degC, percent, um^2).
    variable digits 7
    variable delay_types {combinational combinational_rise combinational_fall rising_edge falling_edge}
    variable check_types {setup_rising setup_falling hold_rising hold_falling}
    variable senses {positive_unate negative_unate non_unate}
    variable pulse_types {min_pulse_width}
    variable delay_tables {cell_rise rise_transition cell_fall fall_transition}
    variable check_tables {rise_constraint fall_constraint}
    variable pg_types {primary_power primary_ground backup_power nwell pwell}
    variable power_types {primary_power backup_power}
    variable ground_types {primary_ground}
    variable connections {device_layer routing_pin}
    variable noise_sides {low high}
}

# usfx::liberty::Get --
#   Purpose: a required key of a dict, or {USFX LIBERTY} naming where and the key.
#   Arguments: d (dict), key, where (e.g. "cell X pin Y").
#   Result: the value.
proc ::usfx::liberty::Get {d key where} {
    if {![dict exists $d $key]} {
        ::usfx::fail LIBERTY "liberty: $where has no $key"
    }
    return [dict get $d $key]
}

# usfx::liberty::Num --
#   Purpose: check a finite number and format it with the fixed decimals.
#   Arguments: value, where (for the message), optional scale command prefix
#              (e.g. ::usfx::ps2ns) applied before formatting.
#   Result: formatted string; {USFX LIBERTY} naming where if not a finite number.
proc ::usfx::liberty::Num {value where {convert {}}} {
    variable digits
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        ::usfx::fail LIBERTY "liberty: $where: not a finite number: \"$value\""
    }
    if {$convert ne ""} { set value [{*}$convert $value] }
    return [::usfx::fmt $digits $value]
}

# usfx::liberty::Name --
#   Purpose: check a name that is written inside double quotes.
#   Result: the name; {USFX LIBERTY} if it is empty or holds a quote, backslash or newline.
proc ::usfx::liberty::Name {value where} {
    if {$value eq "" || [regexp {["\\\n]} $value]} {
        ::usfx::fail LIBERTY "liberty: $where: bad name \"$value\""
    }
    return $value
}

# usfx::liberty::Index --
#   Purpose: check and format one table index (finite, strictly increasing).
#   Arguments: values, where, convert (unit conversion command).
#   Result: Liberty string "a, b, c".
proc ::usfx::liberty::Index {values where convert} {
    if {[llength $values] < 1} {
        ::usfx::fail LIBERTY "liberty: $where: empty index"
    }
    set out {}
    set prev {}
    foreach v $values {
        set s [Num $v $where $convert]
        if {$prev ne "" && !($v > $prev)} {
            ::usfx::fail LIBERTY "liberty: $where: index not strictly increasing at $v"
        }
        set prev $v
        lappend out $s
    }
    return [join $out ", "]
}

# usfx::liberty::Keys --
#   Purpose: refuse a key of a dict that is not one of the allowed keys.
#   Arguments: d (dict), allowed (list of keys), where (e.g. "cell X pg_pin VPWR").
#   Result: "" ; {USFX LIBERTY} naming where and the first unknown key.
proc ::usfx::liberty::Keys {d allowed where} {
    foreach k [dict keys $d] {
        if {$k ni $allowed} {
            ::usfx::fail LIBERTY "liberty: $where: unknown key $k (allowed: [join $allowed {, }])"
        }
    }
    return ""
}

# usfx::liberty::Table --
#   Purpose: check one table against its index sizes and write it.
#   Arguments: kind (cell_rise ...), template name, idx1 and idx2 (formatted index
#              strings), n1 n2 (index sizes), rows (list of rows, ps), where, indent.
#   Result: text of the table group (ns values).
proc ::usfx::liberty::Table {kind template idx1 idx2 n1 n2 rows where indent} {
    set w "$where table $kind"
    if {[llength $rows] != $n1} {
        ::usfx::fail LIBERTY "liberty: $w: [llength $rows] rows, index_1 has $n1 points"
    }
    set lines {}
    set i 0
    foreach row $rows {
        incr i
        if {[llength $row] != $n2} {
            ::usfx::fail LIBERTY "liberty: $w: row $i has [llength $row] values, index_2 has $n2 points"
        }
        set vals {}
        foreach v $row { lappend vals [Num $v "$w row $i" ::usfx::ps2ns] }
        lappend lines "\"[join $vals {, }]\""
    }
    return [Group $kind $template [list index_1 $idx1 index_2 $idx2] $lines $indent]
}

# usfx::liberty::Group --
#   Purpose: the text of one table group from its formatted indexes and value lines.
#   Arguments: kind, template, indexes (list of index name and formatted string), lines
#              (formatted rows, quoted), indent.
proc ::usfx::liberty::Group {kind template indexes lines indent} {
    set pad [string repeat " " $indent]
    set t "$pad$kind (\"$template\") \{\n"
    foreach {name idx} $indexes { append t "$pad    $name (\"$idx\");\n" }
    append t "$pad    values ([join $lines ", \\\n$pad        "]);\n"
    append t "$pad\}\n"
    return $t
}

# usfx::liberty::Table1 --
#   Purpose: check a one-dimensional table against its index size and write it.
#   Arguments: kind (rise_constraint, fall_constraint), template name, idx1 (formatted
#              index string), n1 (index size), values (flat list, one per index_1
#              point, ps), where, indent.
#   Result: text of the table group (ns values).
proc ::usfx::liberty::Table1 {kind template idx1 n1 values where indent} {
    set w "$where table $kind"
    if {[llength $values] != $n1} {
        ::usfx::fail LIBERTY "liberty: $w: [llength $values] values, index_1 has $n1 points"
    }
    set vals {}
    set i 0
    foreach v $values {
        incr i
        lappend vals [Num $v "$w point $i" ::usfx::ps2ns]
    }
    return [Group $kind $template [list index_1 $idx1] [list "\"[join $vals {, }]\""] $indent]
}

# usfx::liberty::TemplateName --
#   Purpose: name of the lu_table_template for an arc class and table size.
#   Arguments: class (delay|constraint|noise), n1, n2 ("" for a one-dimensional table).
#   Result: e.g. delay_template_3x3, constraint_template_3, noise_template_5.
proc ::usfx::liberty::TemplateName {class n1 n2} {
    if {$n2 eq ""} { return "${class}_template_${n1}" }
    return "${class}_template_${n1}x${n2}"
}

# usfx::liberty::Timing --
#   Purpose: check and write one timing group.
#   Arguments: tdict (timing dict), pins (names of the cell's pins), pin (the pin that
#              holds the arc), where, svar (name of the caller's state dict: templates
#              (name -> {class n1 n2}) and degrade (1 once an arc carries
#              violation_delay_degrade_pct)).
#   Result: text of the timing () group.
proc ::usfx::liberty::Timing {tdict pins pin where svar} {
    variable pulse_types
    upvar 1 $svar st
    set related [Get $tdict related_pin $where]
    set where "$where arc $related"
    if {$related ni $pins} {
        ::usfx::fail LIBERTY "liberty: $where: related_pin is not a pin of the cell"
    }
    set type [Get $tdict timing_type $where]
    set arc [Arc $tdict $type $related $pin $where]
    dict with arc {}
    set degrade ""
    if {[dict exists $tdict violation_delay_degrade_pct]} {
        if {$class ne "constraint"} {
            ::usfx::fail LIBERTY "liberty: $where: violation_delay_degrade_pct is for constraint arcs only, not $type"
        }
        set degrade [Num [dict get $tdict violation_delay_degrade_pct] \
                         "$where violation_delay_degrade_pct"]
        dict set st degrade 1
    }
    set n1 [llength $i1]
    set n2 [expr {$type in $pulse_types ? "" : [llength $i2]}]
    set tname [TemplateName $class $n1 $n2]
    dict set st templates $tname [list $class $n1 $n2]
    set t "            timing () \{\n"
    append t "                related_pin : \"$related\";\n"
    if {$sense ne ""} { append t "                timing_sense : $sense;\n" }
    append t "                timing_type : $type;\n"
    if {$degrade ne ""} { append t "                violation_delay_degrade_pct : $degrade;\n" }
    foreach kind $tables {
        if {$n2 eq ""} {
            append t [Table1 $kind $tname $idx1 $n1 [dict get $tdict $kind] $where 16]
        } else {
            append t [Table $kind $tname $idx1 $idx2 $n1 $n2 \
                          [Get $tdict $kind $where] $where 16]
        }
    }
    append t "            \}\n"
    return $t
}

# usfx::liberty::Arc (internal) --
#   Purpose: what a timing group's type makes of it: its template class, the tables it
#            holds, its sense (delay arcs) and its indexes, checked. Pure.
#   Arguments: tdict (timing dict), type (its timing_type), related (its related_pin),
#              pin (the pin that holds the arc), where ("cell C pin P arc R").
#   Result: dict class (delay or constraint) tables (the table keys to write) sense ("" for
#           a constraint) i1 i2 (the indexes as given: ps, and fF or ps; i2 {} for
#           min_pulse_width) idx1 idx2 (formatted ns, pF). {USFX LIBERTY} naming where for
#           an unknown type or sense, a min_pulse_width on another pin, with an index_2 or
#           without a table, or a bad index.
proc ::usfx::liberty::Arc {tdict type related pin where} {
    variable delay_types
    variable check_types
    variable pulse_types
    variable senses
    variable delay_tables
    variable check_tables
    set sense ""
    set idx2 ""
    set i2 {}
    if {$type in $delay_types} {
        set class delay
        set tables $delay_tables
        set sense [Get $tdict timing_sense $where]
        if {$sense ni $senses} {
            ::usfx::fail LIBERTY "liberty: $where: timing_sense \"$sense\" is not one of [join $senses {, }]"
        }
        set i1 [Get $tdict index_1_ps $where]
        set i2 [Get $tdict index_2_ff $where]
        set idx1 [Index $i1 "$where index_1" ::usfx::ps2ns]
        set idx2 [Index $i2 "$where index_2" ::usfx::ff2pf]
    } elseif {$type in $check_types} {
        set class constraint
        set tables $check_tables
        set i1 [Get $tdict index_1_ps $where]
        set i2 [Get $tdict index_2_ps $where]
        set idx1 [Index $i1 "$where index_1" ::usfx::ps2ns]
        set idx2 [Index $i2 "$where index_2" ::usfx::ps2ns]
    } elseif {$type in $pulse_types} {
        set class constraint
        if {$related ne $pin} {
            ::usfx::fail LIBERTY "liberty: $where: min_pulse_width: related_pin must be the pin itself ($pin)"
        }
        if {[dict exists $tdict index_2_ps] || [dict exists $tdict index_2_ff]} {
            ::usfx::fail LIBERTY "liberty: $where: min_pulse_width has one index only: index_2 given"
        }
        set tables {}
        foreach kind $check_tables {
            if {[dict exists $tdict $kind]} { lappend tables $kind }
        }
        if {[llength $tables] == 0} {
            ::usfx::fail LIBERTY "liberty: $where: min_pulse_width has neither rise_constraint nor fall_constraint"
        }
        set i1 [Get $tdict index_1_ps $where]
        set idx1 [Index $i1 "$where index_1" ::usfx::ps2ns]
    } else {
        ::usfx::fail LIBERTY "liberty: $where: timing_type \"$type\" is not one of [join [concat $delay_types $check_types $pulse_types] {, }]"
    }
    return [dict create class $class tables $tables sense $sense i1 $i1 i2 $i2 idx1 $idx1 idx2 $idx2]
}

# usfx::liberty::Pin --
#   Purpose: check and write one pin group.
#   Arguments: pdict, pins (names of the cell's pins), cellname, max_tr (formatted ns),
#              pgtypes (dict pg_pin name -> pg_type of the cell; empty for none),
#              haspg (1 if the cell has pg_pins: the related_*_pin keys are required),
#              svar (state dict name in the caller, see Timing).
#   Result: text of the pin () group.
proc ::usfx::liberty::Pin {pdict pins cellname max_tr pgtypes haspg svar} {
    variable power_types
    variable ground_types
    upvar 1 $svar st
    set name [Name [Get $pdict name "cell $cellname pin"] "cell $cellname pin"]
    set where "cell $cellname pin $name"
    set dir [Get $pdict direction $where]
    set t "        pin (\"$name\") \{\n"
    append t "            direction : $dir;\n"
    if {[dict exists $pdict clock]} {
        set c [dict get $pdict clock]
        if {![string is boolean -strict $c]} {
            ::usfx::fail LIBERTY "liberty: $where: clock \"$c\" is not a boolean"
        }
        append t "            clock : [expr {$c ? "true" : "false"}];\n"
    }
    switch -- $dir {
        input {
            foreach key {capacitance rise_capacitance fall_capacitance} {
                set v [Get $pdict ${key}_ff $where]
                append t "            $key : [Num $v "$where $key" ::usfx::ff2pf];\n"
            }
        }
        output {
            set f [Get $pdict function $where]
            if {$f eq "" || [regexp {["\\\n]} $f]} {
                ::usfx::fail LIBERTY "liberty: $where: bad function \"$f\""
            }
            append t "            function : \"$f\";\n"
            if {[dict exists $pdict max_capacitance_ff]} {
                set v [dict get $pdict max_capacitance_ff]
                append t "            max_capacitance : [Num $v "$where max_capacitance" ::usfx::ff2pf];\n"
            }
        }
        default {
            ::usfx::fail LIBERTY "liberty: $where: direction \"$dir\" is not one of input, output"
        }
    }
    append t "            max_transition : $max_tr;\n"
    foreach {key allowed} [list related_ground_pin $ground_types related_power_pin $power_types] {
        if {[dict exists $pdict $key]} {
            set v [dict get $pdict $key]
        } elseif {$haspg} {
            set v [Get $pdict $key $where]
        } else {
            continue
        }
        if {![dict exists $pgtypes $v] || [dict get $pgtypes $v] ni $allowed} {
            ::usfx::fail LIBERTY "liberty: $where: $key \"$v\" is not a pg_pin of the cell of type [join $allowed { or }]"
        }
        append t "            $key : \"$v\";\n"
    }
    append t [PinArcs $pdict $pins $name $dir $where st]
    append t "        \}\n"
    return $t
}

# usfx::liberty::PinArcs (internal) --
#   Purpose: check and write a pin's timing groups and noise immunity: a combinational
#            output needs arcs; an input holds only constraint and min_pulse_width arcs,
#            and only an input holds noise_immunity.
#   Arguments: pdict, pins, name (the pin), dir (its direction), where ("cell C pin P"),
#              svar (state dict name in the caller, see Timing).
#   Result: text of the pin's timing () groups and noise immunity tables.
proc ::usfx::liberty::PinArcs {pdict pins name dir where svar} {
    variable check_types
    variable pulse_types
    upvar 1 $svar st
    set t ""
    set timings {}
    if {[dict exists $pdict timing]} { set timings [dict get $pdict timing] }
    # A combinational output needs its arcs. A latch's state output (function IQ or
    # IQ_N) may have none yet: its enable arcs need a sequence of events to characterise.
    if {$dir eq "output" && [llength $timings] == 0
        && ![regexp {^!?IQ(_N)?$} [dict get $pdict function]]} {
        ::usfx::fail LIBERTY "liberty: $where: output pin has no timing arc"
    }
    foreach td $timings {
        if {$dir eq "input" && [dict exists $td timing_type]
            && [dict get $td timing_type] ni [concat $check_types $pulse_types]} {
            ::usfx::fail LIBERTY "liberty: $where: input pin may only hold constraint and min_pulse_width arcs"
        }
        if {$dir eq "output" && [dict exists $td timing_type]
            && [dict get $td timing_type] in $pulse_types} {
            ::usfx::fail LIBERTY "liberty: $where: min_pulse_width belongs on an input pin"
        }
        append t [Timing $td $pins $name $where st]
    }
    if {[dict exists $pdict noise_immunity]} {
        if {$dir ne "input"} {
            ::usfx::fail LIBERTY "liberty: $where: noise_immunity belongs on an input pin"
        }
        append t [NoiseImmunity [dict get $pdict noise_immunity] $where st]
    }
    return $t
}

# usfx::liberty::NoiseImmunity --
#   Purpose: check and write the noise immunity tables of an input pin.
#   Arguments: ni (dict low|high -> dict widths_ps heights_v), where ("cell C pin P"),
#              svar (state dict name in the caller, see Timing: the template is recorded).
#   Result: text of the noise_immunity_low and noise_immunity_high groups, in that order
#           (index_1 in ns, values in V). {USFX LIBERTY} naming where and the side for an
#           empty or unknown side, an unknown key, an empty or not strictly increasing
#           width index, a height that is not a finite number, or counts that differ.
proc ::usfx::liberty::NoiseImmunity {ni where svar} {
    variable noise_sides
    upvar 1 $svar st
    set w "$where noise_immunity"
    if {![string is list $ni] || [llength $ni] % 2 || [llength $ni] == 0} {
        ::usfx::fail LIBERTY "liberty: $w: not a dict of low and/or high tables"
    }
    Keys $ni $noise_sides $w
    set t ""
    foreach side $noise_sides {
        if {![dict exists $ni $side]} continue
        set tab [dict get $ni $side]
        set ws "$w $side"
        if {![string is list $tab] || [llength $tab] % 2} {
            ::usfx::fail LIBERTY "liberty: $ws: \"$tab\" is not a dict"
        }
        Keys $tab {widths_ps heights_v} $ws
        set widths [Get $tab widths_ps $ws]
        set heights [Get $tab heights_v $ws]
        set idx [Index $widths "$ws index_1" ::usfx::ps2ns]
        if {[llength $heights] != [llength $widths]} {
            ::usfx::fail LIBERTY "liberty: $ws: [llength $heights] heights, index_1 has [llength $widths] widths"
        }
        set vals {}
        set i 0
        foreach v $heights {
            incr i
            lappend vals [Num $v "$ws height $i"]
        }
        set tname [TemplateName noise [llength $widths] ""]
        dict set st templates $tname [list noise [llength $widths] ""]
        append t [Group noise_immunity_$side $tname [list index_1 $idx] [list "\"[join $vals {, }]\""] 12]
    }
    return $t
}

# usfx::liberty::PgPins --
#   Purpose: check and write the pg_pin groups of a cell.
#   Arguments: pglist (list of pg_pin dicts), cellname, pins (names of the cell's
#              signal pins), vnames (names of the library's voltage_map).
#   Result: list {TEXT TYPES}: the pg_pin () groups and a dict pg_pin name -> pg_type.
proc ::usfx::liberty::PgPins {pglist cellname pins vnames} {
    variable pg_types
    variable connections
    set where "cell $cellname"
    if {[llength $pglist] == 0} {
        ::usfx::fail LIBERTY "liberty: $where: pg_pins is empty"
    }
    set types [dict create]
    foreach p $pglist {
        if {![string is list $p] || [llength $p] % 2} {
            ::usfx::fail LIBERTY "liberty: $where: pg_pin entry \"$p\" is not a dict"
        }
        set pn [Name [Get $p name "$where pg_pin"] "$where pg_pin"]
        set w "$where pg_pin $pn"
        Keys $p {name pg_type voltage_name related_bias_pin physical_connection} $w
        if {[dict exists $types $pn]} {
            ::usfx::fail LIBERTY "liberty: $where: pg_pin $pn given twice"
        }
        if {$pn in $pins} {
            ::usfx::fail LIBERTY "liberty: $w: also a signal pin of the cell"
        }
        set type [Get $p pg_type $w]
        if {$type ni $pg_types} {
            ::usfx::fail LIBERTY "liberty: $w: pg_type \"$type\" is not one of [join $pg_types {, }]"
        }
        set vn [Get $p voltage_name $w]
        if {$vn ni $vnames} {
            ::usfx::fail LIBERTY "liberty: $w: voltage_name \"$vn\" is not a name of the library's voltage_map"
        }
        if {[dict exists $p physical_connection]
            && [dict get $p physical_connection] ni $connections} {
            ::usfx::fail LIBERTY "liberty: $w: physical_connection \"[dict get $p physical_connection]\" is not one of [join $connections {, }]"
        }
        dict set types $pn $type
    }
    set t ""
    foreach p $pglist {
        set pn [dict get $p name]
        set w "$where pg_pin $pn"
        append t "        pg_pin (\"$pn\") \{\n"
        append t "            pg_type : [dict get $p pg_type];\n"
        append t "            voltage_name : \"[dict get $p voltage_name]\";\n"
        if {[dict exists $p related_bias_pin]} {
            set rb [dict get $p related_bias_pin]
            if {$rb eq $pn || ![dict exists $types $rb]} {
                ::usfx::fail LIBERTY "liberty: $w: related_bias_pin \"$rb\" is not another pg_pin of the cell"
            }
            append t "            related_bias_pin : \"$rb\";\n"
        }
        if {[dict exists $p physical_connection]} {
            append t "            physical_connection : [dict get $p physical_connection];\n"
        }
        append t "        \}\n"
    }
    return [list $t $types]
}

# usfx::liberty::When --
#   Purpose: check a leakage state's when expression: the cell's signal pins, the
#            operators ! & | and parentheses, well formed, not empty. Pure.
#   Arguments: expr, signals (names of the cell's signal pins), where.
#   Result: the expression; {USFX LIBERTY} naming where and the offending word.
proc ::usfx::liberty::When {expr signals where} {
    if {[string trim $expr] eq ""} {
        ::usfx::fail LIBERTY "liberty: $where: when is empty"
    }
    set w "$where: when \"$expr\""
    set toks [regexp -all -inline {[A-Za-z0-9_]+|[!&|()]|[^\sA-Za-z0-9_!&|()]+} $expr]
    foreach tok $toks {
        if {$tok ni {! & | ( )} && $tok ni $signals} {
            ::usfx::fail LIBERTY "liberty: $w: \"$tok\" is neither a signal pin of the cell nor one of ! & | ( )"
        }
    }
    # Operand state: a pin, "!" or "(" must follow; operator state: "&", "|" or ")".
    set operand 1
    set depth 0
    foreach tok $toks {
        if {$operand} {
            switch -- $tok {
                ! {}
                ( { incr depth }
                & - | - ) { ::usfx::fail LIBERTY "liberty: $w: unexpected \"$tok\"" }
                default { set operand 0 }
            }
        } else {
            switch -- $tok {
                & - | { set operand 1 }
                ) {
                    if {$depth == 0} { ::usfx::fail LIBERTY "liberty: $w: unexpected \"$tok\"" }
                    incr depth -1
                }
                default { ::usfx::fail LIBERTY "liberty: $w: unexpected \"$tok\"" }
            }
        }
    }
    if {$operand} {
        ::usfx::fail LIBERTY "liberty: $w: ends where a pin is expected"
    }
    if {$depth > 0} {
        ::usfx::fail LIBERTY "liberty: $w: \"(\" not closed"
    }
    return $expr
}

# usfx::liberty::Leakage --
#   Purpose: check and write the leakage_power groups of a cell.
#   Arguments: llist (list of leakage dicts {when EXPR value_nw N}), signals (names of
#              the cell's signal pins), cellname.
#   Result: text of the leakage_power () groups (nW).
proc ::usfx::liberty::Leakage {llist signals cellname} {
    set t ""
    set i 0
    foreach l $llist {
        incr i
        set w "cell $cellname leakage $i"
        if {![string is list $l] || [llength $l] % 2} {
            ::usfx::fail LIBERTY "liberty: $w: \"$l\" is not a dict"
        }
        Keys $l {when value_nw} $w
        set e [When [Get $l when $w] $signals $w]
        set v [Num [Get $l value_nw $w] "$w value"]
        append t "        leakage_power () \{\n"
        append t "            value : $v;\n"
        append t "            when : \"$e\";\n"
        append t "        \}\n"
    }
    return $t
}

# usfx::liberty::Cell --
#   Purpose: check and write one cell group.
#   Arguments: cdict, max_tr (formatted ns), vnames (names of the library's
#              voltage_map), svar (state dict name in the caller, see Timing).
#   Result: text of the cell () group.
proc ::usfx::liberty::Cell {cdict max_tr vnames svar} {
    upvar 1 $svar st
    set name [Name [Get $cdict name "cell"] "cell"]
    set where "cell $name"
    set pinlist [Get $cdict pins $where]
    set pins {}
    set inputs {}
    foreach p $pinlist {
        set pn [Get $p name "$where pin"]
        if {$pn in $pins} {
            ::usfx::fail LIBERTY "liberty: $where: pin $pn given twice"
        }
        lappend pins $pn
        if {[dict exists $p direction] && [dict get $p direction] eq "input"} {
            lappend inputs $pn
        }
    }
    set haspg [dict exists $cdict pg_pins]
    set pgtext ""
    set pgtypes [dict create]
    if {$haspg} {
        lassign [PgPins [dict get $cdict pg_pins] $name $pins $vnames] pgtext pgtypes
    }
    set leak {}
    if {[dict exists $cdict leakage] || $haspg} {
        set leak [Get $cdict leakage $where]
    }
    set t "    cell (\"$name\") \{\n"
    append t "        area : [Num [Get $cdict area_um2 $where] "$where area"];\n"
    if {[dict exists $cdict cell_leakage_power_nw] || [llength $leak]} {
        set v [Get $cdict cell_leakage_power_nw $where]
        append t "        cell_leakage_power : [Num $v "$where cell_leakage_power"];\n"
    }
    append t [Leakage $leak $pins $name]
    if {[dict exists $cdict latch]} {
        set l [dict get $cdict latch]
        set en [Get $l enable "$where latch"]
        set di [Get $l data_in "$where latch"]
        foreach {what pn} [list enable $en data_in $di] {
            if {$pn ni $inputs} {
                ::usfx::fail LIBERTY "liberty: $where latch: $what \"$pn\" is not an input pin of the cell"
            }
        }
        append t "        latch (\"IQ\",\"IQ_N\") \{\n"
        append t "            enable : \"$en\";\n"
        append t "            data_in : \"$di\";\n"
        append t "        \}\n"
    }
    append t $pgtext
    foreach p $pinlist {
        append t [Pin $p $pins $name $max_tr $pgtypes $haspg st]
    }
    append t "    \}\n"
    return $t
}

# usfx::liberty::VoltageMap --
#   Purpose: check the library's voltage_map and write its lines.
#   Arguments: vmap (list of {NAME VOLTS} pairs, V), where ("library L").
#   Result: list {TEXT NAMES}: the voltage_map lines and the names in order.
proc ::usfx::liberty::VoltageMap {vmap where} {
    set w "$where voltage_map"
    if {![string is list $vmap] || [llength $vmap] == 0} {
        ::usfx::fail LIBERTY "liberty: $w: not a non-empty list of {NAME VOLTS} pairs"
    }
    set t ""
    set names {}
    foreach e $vmap {
        if {![string is list $e] || [llength $e] != 2} {
            ::usfx::fail LIBERTY "liberty: $w: entry \"$e\" is not a {NAME VOLTS} pair"
        }
        lassign $e vn vv
        Name $vn $w
        if {$vn in $names} {
            ::usfx::fail LIBERTY "liberty: $w: $vn given twice"
        }
        lappend names $vn
        append t "    voltage_map (\"$vn\", [Num $vv "$w $vn"]);\n"
    }
    return [list $t $names]
}

# usfx::liberty::text --
#   Purpose: Liberty text of a library dict (see the file header for its shape). Pure.
#   Arguments: lib (LIBDICT).
#   Result: the text (ns, pF, V, degC, nW). {USFX LIBERTY} naming the library, cell,
#           pin, arc and table for a missing key, a table that does not match its
#           index sizes, a value that is not a finite number, an index not strictly
#           increasing, a pg_pin, related pin or leakage state that does not fit the
#           cell or the voltage_map.
proc ::usfx::liberty::text {lib} {
    set name [Name [Get $lib name library] library]
    set where "library $name"
    set head [dict create name $name \
        pvt [Name [Get $lib pvt $where] "$where pvt"] thresholds [Get $lib thresholds $where] \
        vdd [Num [Get $lib vdd_v $where] "$where vdd_v"] temp [Num [Get $lib temp_c $where] "$where temp_c"]]
    set max_tr [Num [Get $lib max_transition_ps $where] "$where max_transition" ::usfx::ps2ns]
    set cells [Get $lib cells $where]
    if {[llength $cells] == 0} {
        ::usfx::fail LIBERTY "liberty: $where has no cells"
    }
    # voltage_map: required once a cell has pg_pins (their voltage_name refer to it).
    set anypg 0
    foreach c $cells {
        if {[dict exists $c pg_pins]} { set anypg 1 }
    }
    set vtext ""
    set vnames {}
    if {$anypg || [dict exists $lib voltage_map]} {
        lassign [VoltageMap [Get $lib voltage_map $where] $where] vtext vnames
    }
    # Cells first: they collect the templates (and the define) the header must declare.
    set st [dict create templates [dict create] degrade 0]
    set body ""
    set seen {}
    foreach c $cells {
        set cn [Get $c name "$where cell"]
        if {$cn in $seen} {
            ::usfx::fail LIBERTY "liberty: $where: cell $cn given twice"
        }
        lappend seen $cn
        append body [Cell $c $max_tr $vnames st]
    }
    set t [Header $head [dict get $st degrade] $vtext $max_tr]
    append t [Templates [dict get $st templates]]
    append t $body
    append t "\}\n"
    return $t
}

# usfx::liberty::Header (internal) --
#   Purpose: the library group's opening and its library-level attributes, up to the
#            templates: units, the thresholds, the voltage_map text, default_max_transition,
#            the nominal and operating conditions. Pure.
#   Arguments: head (dict name pvt thresholds vdd temp: the library's name and values,
#              read by text), degrade (1 when a cell's
#              timing carries violation_delay_degrade_pct, which needs its define), vtext
#              (VoltageMap's text), max_tr (max_transition, ns, formatted).
#   Result: Liberty text. {USFX LIBERTY} naming a missing or non-numeric threshold.
proc ::usfx::liberty::Header {head degrade vtext max_tr} {
    dict with head {}
    set where "library $name"
    set th $thresholds
    set one [Num 1 one]
    set t "/* Liberty written by Usfx (lib/usfx/liberty.tcl). Units: ns, pF, V, mA, kohm, nW. */\n"
    append t "library (\"$name\") \{\n"
    if {$degrade} {
        append t "    define(violation_delay_degrade_pct, timing, string);\n"
    }
    append t "    delay_model : table_lookup;\n"
    append t "    time_unit : \"1ns\";\n"
    append t "    voltage_unit : \"1V\";\n"
    append t "    current_unit : \"1mA\";\n"
    append t "    pulling_resistance_unit : \"1kohm\";\n"
    append t "    leakage_power_unit : \"1nW\";\n"
    append t "    capacitive_load_unit (1, pf);\n"
    foreach {attr key} {
        input_threshold_pct_rise       delay_pct_rise
        input_threshold_pct_fall       delay_pct_fall
        output_threshold_pct_rise      delay_pct_rise
        output_threshold_pct_fall      delay_pct_fall
        slew_lower_threshold_pct_rise  slew_lower_pct_rise
        slew_lower_threshold_pct_fall  slew_lower_pct_fall
        slew_upper_threshold_pct_rise  slew_upper_pct_rise
        slew_upper_threshold_pct_fall  slew_upper_pct_fall
        slew_derate_from_library       slew_derate
    } {
        append t "    $attr : [Num [Get $th $key "$where thresholds"] "$where $attr"];\n"
    }
    append t $vtext
    append t "    default_max_transition : $max_tr;\n"
    append t "    nom_process : $one;\n"
    append t "    nom_voltage : $vdd;\n"
    append t "    nom_temperature : $temp;\n"
    append t "    operating_conditions (\"$pvt\") \{\n"
    append t "        process : $one;\n"
    append t "        voltage : $vdd;\n"
    append t "        temperature : $temp;\n"
    append t "    \}\n"
    append t "    default_operating_conditions : \"$pvt\";\n"
    return $t
}

# usfx::liberty::Templates (internal) --
#   Purpose: the templates the cells used: every lu_table_template (delay: input
#            transition by output load; constraint: related by constrained pin
#            transition), then every noise_lut_template, each in dictionary order. Pure.
#   Arguments: templates (dict name -> {class n1 n2}, as the cells collected them).
#   Result: Liberty text.
proc ::usfx::liberty::Templates {templates} {
    set t ""
    foreach tname [lsort -dictionary [dict keys $templates]] {
        lassign [dict get $templates $tname] class n1 n2
        if {$class eq "noise"} continue
        if {$class eq "delay"} {
            set v1 input_net_transition
            set v2 total_output_net_capacitance
        } else {
            set v1 related_pin_transition
            set v2 constrained_pin_transition
        }
        append t "    lu_table_template (\"$tname\") \{\n"
        append t "        variable_1 : $v1;\n"
        if {$n2 ne ""} {
            append t "        variable_2 : $v2;\n"
            append t "        index_1 (\"[join [Places $n1] {, }]\");\n"
            append t "        index_2 (\"[join [Places $n2] {, }]\");\n"
        } else {
            append t "        index_1 (\"[join [Places $n1] {, }]\");\n"
        }
        append t "    \}\n"
    }
    foreach tname [lsort -dictionary [dict keys $templates]] {
        lassign [dict get $templates $tname] class n1
        if {$class ne "noise"} continue
        append t "    noise_lut_template (\"$tname\") \{\n"
        append t "        variable_1 : input_noise_width;\n"
        append t "        index_1 (\"[join [Places $n1] {, }]\");\n"
        append t "    \}\n"
    }
    return $t
}

# usfx::liberty::Places (internal) --
#   Purpose: a template's placeholder index: 1 .. n (the tables give their own). Pure.
proc ::usfx::liberty::Places {n} {
    set out {}
    for {set i 1} {$i <= $n} {incr i} { lappend out $i }
    return $out
}

# usfx::liberty::write_file --
#   Purpose: write the Liberty text of a library dict to a file.
#   Arguments: path, lib (LIBDICT).
#   Result: the path. Errors as usfx::liberty::text; nothing is written then.
proc ::usfx::liberty::write_file {path lib} {
    return [::usfx::write_text $path [::usfx::liberty::text $lib]]
}

package provide usfx::liberty 0.1
