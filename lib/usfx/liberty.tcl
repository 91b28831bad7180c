# liberty.tcl -- write Liberty (.lib) text from a library dict.
#
# The writer only formats: fixed group and attribute order, fixed number formats
# (usfx::fmt with $digits decimals), so a written sample compares exactly with a
# committed one. Units in the dicts are Usfx's (ps, fF, V, degC, um^2); the text is in
# ns and pF, converted through util.tcl (ps2ns, ff2pf).
#
# LIBDICT keys:
#   name               library name
#   pvt                operating-conditions name, e.g. tt_025C_1v80
#   vdd_v              nominal voltage (V)
#   temp_c             nominal temperature (degC)
#   thresholds         dict as usfx::kit::parse_thresholds returns (percent; derate plain)
#   max_transition_ps  written as default_max_transition and as max_transition on pins
#   cells              list of cell dicts, written in the given order
# Cell dict: name, area_um2, pins (list of pin dicts, written in the given order),
#   optional latch {enable PIN data_in PIN} (written as latch ("IQ","IQ_N")).
# Pin dict: name, direction input|output, optional clock (boolean);
#   input:  capacitance_ff rise_capacitance_ff fall_capacitance_ff, optional timing
#           (constraint arcs only);
#   output: function (Liberty expression), optional max_capacitance_ff, timing.
# Timing dict, delay arc (timing_type combinational, combinational_rise,
#   combinational_fall, rising_edge, falling_edge): related_pin, timing_sense
#   (positive_unate|negative_unate|non_unate), timing_type, index_1_ps (input
#   transitions), index_2_ff (loads), cell_rise cell_fall rise_transition
#   fall_transition (each a list of rows; row i belongs to index_1 point i; ps).
# Timing dict, constraint arc (setup_rising setup_falling hold_rising hold_falling):
#   related_pin, timing_type, index_1_ps (related-pin transitions), index_2_ps
#   (constrained-pin transitions), rise_constraint fall_constraint (rows, ps).
#
# Errors: {USFX LIBERTY} naming the cell, pin, arc and table.

package require usfx::util

namespace eval ::usfx::liberty {
    # Decimals for every number written (ns, pF, V, degC, percent, um^2).
    variable digits 7
    variable delay_types {combinational combinational_rise combinational_fall rising_edge falling_edge}
    variable check_types {setup_rising setup_falling hold_rising hold_falling}
    variable senses {positive_unate negative_unate non_unate}
    variable delay_tables {cell_rise rise_transition cell_fall fall_transition}
    variable check_tables {rise_constraint fall_constraint}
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
    set pad [string repeat " " $indent]
    set t "$pad$kind (\"$template\") \{\n"
    append t "$pad    index_1 (\"$idx1\");\n"
    append t "$pad    index_2 (\"$idx2\");\n"
    append t "$pad    values ([join $lines ", \\\n$pad        "]);\n"
    append t "$pad\}\n"
    return $t
}

# usfx::liberty::TemplateName --
#   Purpose: name of the lu_table_template for an arc class and table size.
#   Arguments: class (delay|constraint), n1, n2.
#   Result: e.g. delay_template_3x3.
proc ::usfx::liberty::TemplateName {class n1 n2} {
    return "${class}_template_${n1}x${n2}"
}

# usfx::liberty::Timing --
#   Purpose: check and write one timing group.
#   Arguments: tdict (timing dict), pins (names of the cell's pins), where, tvar
#              (name of the caller's dict of templates used: name -> {class n1 n2}).
#   Result: text of the timing () group.
proc ::usfx::liberty::Timing {tdict pins where tvar} {
    variable delay_types
    variable check_types
    variable senses
    variable delay_tables
    variable check_tables
    upvar 1 $tvar templates
    set related [Get $tdict related_pin $where]
    set where "$where arc $related"
    if {$related ni $pins} {
        ::usfx::fail LIBERTY "liberty: $where: related_pin is not a pin of the cell"
    }
    set type [Get $tdict timing_type $where]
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
        set sense ""
        set i1 [Get $tdict index_1_ps $where]
        set i2 [Get $tdict index_2_ps $where]
        set idx1 [Index $i1 "$where index_1" ::usfx::ps2ns]
        set idx2 [Index $i2 "$where index_2" ::usfx::ps2ns]
    } else {
        ::usfx::fail LIBERTY "liberty: $where: timing_type \"$type\" is not one of [join [concat $delay_types $check_types] {, }]"
    }
    set n1 [llength $i1]
    set n2 [llength $i2]
    set tname [TemplateName $class $n1 $n2]
    dict set templates $tname [list $class $n1 $n2]
    set t "            timing () \{\n"
    append t "                related_pin : \"$related\";\n"
    if {$sense ne ""} { append t "                timing_sense : $sense;\n" }
    append t "                timing_type : $type;\n"
    foreach kind $tables {
        append t [Table $kind $tname $idx1 $idx2 $n1 $n2 \
                      [Get $tdict $kind $where] $where 16]
    }
    append t "            \}\n"
    return $t
}

# usfx::liberty::Pin --
#   Purpose: check and write one pin group.
#   Arguments: pdict, pins (names of the cell's pins), cellname, max_tr (formatted ns),
#              tvar (templates dict name in the caller).
#   Result: text of the pin () group.
proc ::usfx::liberty::Pin {pdict pins cellname max_tr tvar} {
    upvar 1 $tvar templates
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
            && [dict get $td timing_type] ni $::usfx::liberty::check_types} {
            ::usfx::fail LIBERTY "liberty: $where: input pin may only hold constraint arcs"
        }
        append t [Timing $td $pins $where templates]
    }
    append t "        \}\n"
    return $t
}

# usfx::liberty::Cell --
#   Purpose: check and write one cell group.
#   Arguments: cdict, max_tr (formatted ns), tvar (templates dict name in the caller).
#   Result: text of the cell () group.
proc ::usfx::liberty::Cell {cdict max_tr tvar} {
    upvar 1 $tvar templates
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
    set t "    cell (\"$name\") \{\n"
    append t "        area : [Num [Get $cdict area_um2 $where] "$where area"];\n"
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
    foreach p $pinlist {
        append t [Pin $p $pins $name $max_tr templates]
    }
    append t "    \}\n"
    return $t
}

# usfx::liberty::text --
#   Purpose: Liberty text of a library dict (see the file header for its shape). Pure.
#   Arguments: lib (LIBDICT).
#   Result: the text (ns, pF, V, degC). {USFX LIBERTY} naming the cell, pin, arc and
#           table for a missing key, a table that does not match its index sizes, a
#           value that is not a finite number or an index not strictly increasing.
proc ::usfx::liberty::text {lib} {
    set name [Name [Get $lib name library] library]
    set pvt [Name [Get $lib pvt "library $name"] "library $name pvt"]
    set where "library $name"
    set th [Get $lib thresholds $where]
    set vdd [Num [Get $lib vdd_v $where] "$where vdd_v"]
    set temp [Num [Get $lib temp_c $where] "$where temp_c"]
    set max_tr [Num [Get $lib max_transition_ps $where] "$where max_transition" ::usfx::ps2ns]
    set cells [Get $lib cells $where]
    if {[llength $cells] == 0} {
        ::usfx::fail LIBERTY "liberty: $where has no cells"
    }
    # Cells first: they collect the templates the header must declare.
    set templates [dict create]
    set body ""
    set seen {}
    foreach c $cells {
        set cn [Get $c name "$where cell"]
        if {$cn in $seen} {
            ::usfx::fail LIBERTY "liberty: $where: cell $cn given twice"
        }
        lappend seen $cn
        append body [Cell $c $max_tr templates]
    }
    set one [Num 1 one]
    set t "/* Liberty written by Usfx (lib/usfx/liberty.tcl). Units: ns, pF, V, mA, kohm, nW. */\n"
    append t "library (\"$name\") \{\n"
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
    foreach tname [lsort -dictionary [dict keys $templates]] {
        lassign [dict get $templates $tname] class n1 n2
        if {$class eq "delay"} {
            set v1 input_net_transition
            set v2 total_output_net_capacitance
        } else {
            set v1 related_pin_transition
            set v2 constrained_pin_transition
        }
        set ph1 {}
        for {set i 1} {$i <= $n1} {incr i} { lappend ph1 $i }
        set ph2 {}
        for {set i 1} {$i <= $n2} {incr i} { lappend ph2 $i }
        append t "    lu_table_template (\"$tname\") \{\n"
        append t "        variable_1 : $v1;\n"
        append t "        variable_2 : $v2;\n"
        append t "        index_1 (\"[join $ph1 {, }]\");\n"
        append t "        index_2 (\"[join $ph2 {, }]\");\n"
        append t "    \}\n"
    }
    append t $body
    append t "\}\n"
    return $t
}

# usfx::liberty::write_file --
#   Purpose: write the Liberty text of a library dict to a file.
#   Arguments: path, lib (LIBDICT).
#   Result: the path. Errors as usfx::liberty::text; nothing is written then.
proc ::usfx::liberty::write_file {path lib} {
    return [::usfx::write_text $path [::usfx::liberty::text $lib]]
}

package provide usfx::liberty 0.1
