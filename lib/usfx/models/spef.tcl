# spef.tcl -- write IEEE 1481 SPEF text from a parasitics dict.
#
# The writer only formats: header, *PORTS and *D_NET sections in the given order with
# fixed number formats, so written samples compare exactly. Units are Usfx's and are
# written as such: *T_UNIT 1 PS, *C_UNIT 1 FF, *R_UNIT 1 OHM, *L_UNIT 1 HENRY.
# No *NAME_MAP: names are written in full. Divider "/", pin delimiter ":".
#
# SPEFDICT keys:
#   design             design name
#   vendor program version   header strings (optional; default "Usfx", "usfx", "0.1")
#   comments           list of lines written after the header as "// line" comments
#                      (optional; IEEE 1481 comments, OpenSTA reads them silently)
#   ports              list of {name dir}, dir I|O|B (optional; *PORTS only if any)
#   nets               list of net dicts, written in the given order
# Net dict:
#   name               net name
#   conns              list of conn dicts {kind I|P  pin NAME  dir I|O|B}: kind I is an
#                      instance pin, pin "inst:pin"; kind P is a top port, pin = port name
#   caps               list of {node cap_ff}: ground caps only, each > 0
#   res                list of {node1 node2 ohm}, each > 0
# A node is a conn pin ("inst:pin" or a port name), an internal node given as an
# integer N (written NET:N) or already written as "NET:N". The *D_NET total is the sum
# of the caps.
#
# Errors: {USFX SPEF} naming the net and node. A cap <= 0 is refused: ngspice hangs
# on such a deck and OpenSTA silently zeroes a net with negative node caps.

package require usfx::util

namespace eval ::usfx::spef {
    # Decimals: capacitance (fF) and resistance (ohm).
    variable cap_digits 6
    variable res_digits 4
}

# usfx::spef::Get --
#   Purpose: a required key of a dict, or {USFX SPEF} naming where and the key.
proc ::usfx::spef::Get {d key where} {
    if {![dict exists $d $key]} {
        ::usfx::fail SPEF "spef: $where has no $key"
    }
    return [dict get $d $key]
}

# usfx::spef::Positive --
#   Purpose: check a finite number > 0.
#   Arguments: value, where (for the message), what (e.g. "cap (fF)").
#   Result: the value as a double; {USFX SPEF} naming where otherwise.
proc ::usfx::spef::Positive {value where what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        ::usfx::fail SPEF "spef: $where: $what is not a finite number: \"$value\""
    }
    if {!($value > 0)} {
        ::usfx::fail SPEF "spef: $where: $what $value is not > 0"
    }
    return [expr {double($value)}]
}

# usfx::spef::Word --
#   Purpose: check a name written bare in SPEF (no blanks, quotes or backslashes).
proc ::usfx::spef::Word {value where} {
    if {$value eq "" || [regexp {[\s"\\*]} $value]} {
        ::usfx::fail SPEF "spef: $where: bad name \"$value\""
    }
    return $value
}

# usfx::spef::Node --
#   Purpose: the written name of a node of a net, checked against its conns.
#   Arguments: node (conn pin, integer N or NET:N), net (name), pins (conn pins).
#   Result: the written node name.
proc ::usfx::spef::Node {node net pins} {
    if {[string is integer -strict $node] && $node > 0} {
        return "$net:$node"
    }
    if {$node in $pins} { return $node }
    set pre "$net:"
    if {[string equal -length [string length $pre] $pre $node]
        && [string is integer -strict [string range $node [string length $pre] end]]} {
        return $node
    }
    ::usfx::fail SPEF "spef: net $net node $node: not a conn of the net nor an internal node $net:N"
}

# usfx::spef::Header --
#   Purpose: the header of the SPEF text: design, vendor, program and version (defaults
#            "Usfx", "usfx", "0.1"), the fixed units and delimiters, then the comment
#            lines. Pure.
#   Arguments: spef (SPEFDICT).
#   Result: the text from *SPEF to the last comment line. {USFX SPEF} for a missing or
#           bad design name, a header string with a quote, backslash or newline, or a
#           comment line holding a newline.
proc ::usfx::spef::Header {spef} {
    set design [Word [Get $spef design spef] design]
    set vendor Usfx
    set program usfx
    set version 0.1
    foreach key {vendor program version} {
        if {[dict exists $spef $key]} {
            set v [dict get $spef $key]
            if {[regexp {["\\\n]} $v]} {
                ::usfx::fail SPEF "spef: $key: bad string \"$v\""
            }
            set $key $v
        }
    }
    set t "*SPEF \"IEEE 1481-1998\"\n"
    append t "*DESIGN \"$design\"\n"
    append t "*DATE \"\"\n"
    append t "*VENDOR \"$vendor\"\n"
    append t "*PROGRAM \"$program\"\n"
    append t "*VERSION \"$version\"\n"
    append t "*DESIGN_FLOW \"PIN_CAP NONE\"\n"
    append t "*DIVIDER /\n"
    append t "*DELIMITER :\n"
    append t "*BUS_DELIMITER \[ \]\n"
    append t "*T_UNIT 1 PS\n"
    append t "*C_UNIT 1 FF\n"
    append t "*R_UNIT 1 OHM\n"
    append t "*L_UNIT 1 HENRY\n"
    if {[dict exists $spef comments]} {
        foreach line [dict get $spef comments] {
            if {[string first \n $line] >= 0} {
                ::usfx::fail SPEF "spef: a comment line holds a newline: \"$line\""
            }
            append t [string trimright "// $line"]\n
        }
    }
    return $t
}

# usfx::spef::Ports --
#   Purpose: the *PORTS section of the SPEF text. Pure.
#   Arguments: spef (SPEFDICT; its ports key is optional).
#   Result: the section with a blank line before it, "" when there are no ports.
#           {USFX SPEF} naming the port for a bad name or a direction not I, O or B.
proc ::usfx::spef::Ports {spef} {
    set t ""
    set ports {}
    if {[dict exists $spef ports]} { set ports [dict get $spef ports] }
    if {[llength $ports] > 0} {
        append t "\n*PORTS\n"
        foreach p $ports {
            lassign $p name dir
            Word $name port
            if {$dir ni {I O B}} {
                ::usfx::fail SPEF "spef: port $name: direction \"$dir\" is not one of I, O, B"
            }
            append t "$name $dir\n"
        }
    }
    return $t
}

# usfx::spef::Conns --
#   Purpose: the *CONN lines of one net, each conn checked. Pure.
#   Arguments: conns (the net's conn dicts), where ("net NAME", for the messages).
#   Result: {pins text}: the conns' pins in order and their lines (without the *CONN
#           line). {USFX SPEF} naming the net and pin for a missing key, a kind not I or P,
#           a direction not I, O or B, an instance pin not inst:pin, or a pin given twice.
proc ::usfx::spef::Conns {conns where} {
    set pins {}
    set ctext ""
    foreach c $conns {
        set kind [Get $c kind "$where conn"]
        set pin [Word [Get $c pin "$where conn"] "$where conn"]
        set dir [Get $c dir "$where conn $pin"]
        if {$kind ni {I P}} {
            ::usfx::fail SPEF "spef: $where conn $pin: kind \"$kind\" is not one of I, P"
        }
        if {$dir ni {I O B}} {
            ::usfx::fail SPEF "spef: $where conn $pin: direction \"$dir\" is not one of I, O, B"
        }
        if {$kind eq "I" && ![regexp {^[^:]+:[^:]+$} $pin]} {
            ::usfx::fail SPEF "spef: $where conn $pin: an instance pin is written inst:pin"
        }
        if {$pin in $pins} {
            ::usfx::fail SPEF "spef: $where conn $pin given twice"
        }
        lappend pins $pin
        append ctext "*$kind $pin $dir\n"
    }
    return [list $pins $ctext]
}

# usfx::spef::Caps --
#   Purpose: the *CAP lines of one net and their total, each cap checked. Pure.
#   Arguments: caps (list of {node cap_ff}), name (the net), pins (its conn pins),
#              where ("net NAME").
#   Result: {total text}: the sum of the caps (fF, added in the given order) and the
#           numbered lines (without the *CAP line). {USFX SPEF} naming the net and node
#           for an unknown node or a cap that is not a finite number > 0, or naming the
#           net when it has no caps.
proc ::usfx::spef::Caps {caps name pins where} {
    variable cap_digits
    set total 0.0
    set captext ""
    set i 0
    foreach c $caps {
        lassign $c node cap
        set w "$where node $node"
        set wn [Node $node $name $pins]
        set v [Positive $cap $w "cap (fF)"]
        set total [expr {$total + $v}]
        incr i
        append captext "$i $wn [::usfx::fmt $cap_digits $v]\n"
    }
    if {$i == 0} {
        ::usfx::fail SPEF "spef: $where has no caps"
    }
    return [list $total $captext]
}

# usfx::spef::Res --
#   Purpose: the *RES lines of one net, each resistor checked. Pure.
#   Arguments: res (list of {node1 node2 ohm}), name (the net), pins (its conn pins),
#              where ("net NAME").
#   Result: the numbered lines (without the *RES line), "" when there are none.
#           {USFX SPEF} naming the net and nodes for an unknown node, a resistor to
#           itself or a resistance that is not a finite number > 0.
proc ::usfx::spef::Res {res name pins where} {
    variable res_digits
    set restext ""
    set i 0
    foreach r $res {
        lassign $r n1 n2 ohm
        set w1 [Node $n1 $name $pins]
        set w2 [Node $n2 $name $pins]
        if {$w1 eq $w2} {
            ::usfx::fail SPEF "spef: $where node $n1: resistor to itself"
        }
        set v [Positive $ohm "$where nodes $n1 $n2" "resistance (ohm)"]
        incr i
        append restext "$i $w1 $w2 [::usfx::fmt $res_digits $v]\n"
    }
    return $restext
}

# usfx::spef::DNet --
#   Purpose: one net's *D_NET section: the total, *CONN, *CAP and (when it has
#            resistors) *RES, then *END. Pure.
#   Arguments: net (a net dict), name (its name, already checked).
#   Result: the section with a blank line before it. Errors as Conns, Caps and Res, and
#           {USFX SPEF} naming the net for a missing conns or caps key or no conns.
proc ::usfx::spef::DNet {net name} {
    variable cap_digits
    set where "net $name"
    set conns [Get $net conns $where]
    if {[llength $conns] == 0} {
        ::usfx::fail SPEF "spef: $where has no conns"
    }
    lassign [Conns $conns $where] pins ctext
    lassign [Caps [Get $net caps $where] $name $pins $where] total captext
    set res {}
    if {[dict exists $net res]} { set res [dict get $net res] }
    set restext [Res $res $name $pins $where]
    set t "\n*D_NET $name [::usfx::fmt $cap_digits $total]\n"
    append t "*CONN\n$ctext"
    append t "*CAP\n$captext"
    if {$restext ne ""} { append t "*RES\n$restext" }
    append t "*END\n"
    return $t
}

# usfx::spef::text --
#   Purpose: SPEF text of a parasitics dict (see the file header for its shape): the
#            header (Header), the ports (Ports) and each net's *D_NET (DNet) in the given
#            order. Pure.
#   Arguments: spef (SPEFDICT).
#   Result: the text (PS, FF, OHM). {USFX SPEF} naming the net and node for a cap or
#           resistance that is not a finite number > 0, an unknown node or a missing key,
#           and naming a net given twice.
proc ::usfx::spef::text {spef} {
    set t [Header $spef]
    append t [Ports $spef]
    set seen {}
    foreach net [Get $spef nets spef] {
        set name [Word [Get $net name "net"] net]
        if {$name in $seen} {
            ::usfx::fail SPEF "spef: net $name given twice"
        }
        lappend seen $name
        append t [DNet $net $name]
    }
    return $t
}

# usfx::spef::write_file --
#   Purpose: write the SPEF text of a parasitics dict to a file.
#   Arguments: path, spef (SPEFDICT).
#   Result: the path. Errors as usfx::spef::text; nothing is written then.
proc ::usfx::spef::write_file {path spef} {
    return [::usfx::write_text $path [::usfx::spef::text $spef]]
}

package provide usfx::spef 0.1
