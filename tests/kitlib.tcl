# kitlib.tcl -- a small reader of the kit's shipped Liberty, for tests only.
#
# The characterisation code never reads the kit's tables (only its header thresholds, in
# kit.tcl); the tests compare what it makes with the kit's tables through this reader.
# Units out: ps (index_1 and delay/transition values) and fF (index_2 and capacitances).

namespace eval ::kitlib {
    # A regexp atom for a literal open brace (kept out of the procs' own brace counting).
    variable LB {\{}
}

# kitlib::group --
#   Purpose: the text of the first group "KIND (NAME) {...}" inside text, braces balanced.
#   Arguments: text, kind (e.g. cell, pin), name (without quotes; empty for "()").
#   Result: the group body (between its braces); error if absent.
proc ::kitlib::group {text kind name} {
    variable LB
    set q [regsub -all {\W} $name {\\&}]
    set re "\\m$kind\\s*\\(\\s*\"?$q\"?\\s*\\)\\s*$LB"
    if {![regexp -indices $re $text at]} {
        error "kitlib: no $kind ($name)"
    }
    set start [lindex $at 1]
    return [string range $text [expr {$start + 1}] [expr {[::kitlib::closing $text $start] - 1}]]
}

# kitlib::closing --
#   Purpose: index of the brace closing the one at index open.
proc ::kitlib::closing {text open} {
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        switch -- [string index $text $i] {
            "\x7b" { incr depth }
            "\x7d" { incr depth -1; if {$depth == 0} { return $i } }
        }
    }
    error "kitlib: unbalanced braces"
}

# kitlib::groups --
#   Purpose: every direct or nested group "KIND () {...}" bodies in text, in order.
proc ::kitlib::groups {text kind} {
    variable LB
    set out {}
    set pos 0
    while {[regexp -indices -start $pos "\\m$kind\\s*\\(\\s*\\)\\s*$LB" $text at]} {
        set open [lindex $at 1]
        set close [::kitlib::closing $text $open]
        lappend out [string range $text [expr {$open + 1}] [expr {$close - 1}]]
        set pos [expr {$close + 1}]
    }
    return $out
}

# kitlib::numbers --
#   Purpose: the numbers of a quoted list attribute, e.g. index_1("a, b") or values(...).
proc ::kitlib::numbers {text attr} {
    if {![regexp "\\m$attr\\s*\\((\[^)\]*)\\)" $text -> body]} {
        error "kitlib: no $attr"
    }
    return [regexp -all -inline {[-+0-9.eE]+} [string map {\\ " "} $body]]
}

# kitlib::read_lib --
#   Purpose: text of the kit's Liberty for one PVT.
proc ::kitlib::read_lib {kit pvt} {
    set fh [open [usfx::kit::liberty $kit $pvt]]
    set text [read $fh]
    close $fh
    return $text
}

# kitlib::cell_text --
#   Purpose: body of one cell group (full cell name).
proc ::kitlib::cell_text {libtext cell} {
    return [::kitlib::group $libtext cell $cell]
}

# kitlib::table --
#   Purpose: one timing table of a cell.
#   Arguments: libtext, cell (full name), pin (output), related_pin, table (cell_rise,
#              cell_fall, rise_transition, fall_transition), type (timing_type, default
#              combinational).
#   Result: dict index_1_ps index_2_ff values (rows of ps) timing_sense.
proc ::kitlib::table {libtext cell pin related table {type combinational}} {
    variable LB
    set ptext [::kitlib::group [::kitlib::cell_text $libtext $cell] pin $pin]
    foreach t [::kitlib::groups $ptext timing] {
        if {![regexp {related_pin\s*:\s*"([^"]+)"} $t -> rp] || $rp ne $related} continue
        if {![regexp "timing_type\\s*:\\s*\"?$type\"?\\s*;" $t]} continue
        set sense ""
        regexp {timing_sense\s*:\s*"?(\w+)"?} $t -> sense
        if {![regexp -indices "\\m$table\\s*\\(\[^)\]*\\)\\s*$LB" $t at]} {
            error "kitlib: cell $cell pin $pin arc $related has no $table"
        }
        set open [lindex $at 1]
        set tab [string range $t $open [::kitlib::closing $t $open]]
        set i1 [lmap v [::kitlib::numbers $tab index_1] {expr {$v * 1000.0}}]
        set i2 [lmap v [::kitlib::numbers $tab index_2] {expr {$v * 1000.0}}]
        set flat [lmap v [::kitlib::numbers $tab values] {expr {$v * 1000.0}}]
        set rows {}
        for {set i 0} {$i < [llength $i1]} {incr i} {
            lappend rows [lrange $flat [expr {$i * [llength $i2]}] [expr {($i + 1) * [llength $i2] - 1}]]
        }
        return [dict create index_1_ps $i1 index_2_ff $i2 values $rows timing_sense $sense]
    }
    error "kitlib: cell $cell pin $pin has no $type arc from $related"
}

# kitlib::pin_caps --
#   Purpose: capacitance, rise_capacitance, fall_capacitance of an input pin (fF).
proc ::kitlib::pin_caps {libtext cell pin} {
    set ptext [::kitlib::group [::kitlib::cell_text $libtext $cell] pin $pin]
    set out [dict create]
    foreach key {capacitance rise_capacitance fall_capacitance} {
        if {![regexp "(?n)^\\s*$key\\s*:\\s*(\[-0-9.eE+\]+)" $ptext -> v]} {
            error "kitlib: cell $cell pin $pin has no $key"
        }
        dict set out ${key}_ff [expr {$v * 1000.0}]
    }
    return $out
}

# kitlib::at --
#   Purpose: the sub-table of a kit table at given index points, each matched within a
#            relative 1e-4 (the kit writes its indexes with 7 significant digits).
#   Arguments: tab (from kitlib::table), idx1_ps, idx2_ff.
#   Result: rows (idx1 order) of values (idx2 order); error for a point not in the index.
proc ::kitlib::at {tab idx1 idx2} {
    set pos1 [lmap x $idx1 {::kitlib::find [dict get $tab index_1_ps] $x}]
    set pos2 [lmap x $idx2 {::kitlib::find [dict get $tab index_2_ff] $x}]
    return [lmap i $pos1 {
        set row [lindex [dict get $tab values] $i]
        lmap j $pos2 {lindex $row $j}
    }]
}
proc ::kitlib::find {index x} {
    set k 0
    foreach v $index {
        if {abs($v - $x) <= 1e-4 * abs($x)} { return $k }
        incr k
    }
    error "kitlib: $x is not a point of the index ($index)"
}
