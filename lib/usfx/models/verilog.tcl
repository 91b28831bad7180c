# verilog.tcl -- write a flat structural Verilog netlist from a netlist dict.
#
# The writer only formats, in the given order, so written samples compare exactly.
#
# VDICT keys:
#   module      module name
#   ports       list of {name dir}, dir input|output|inout
#   wires       list of internal net names (not the ports)
#   instances   list of instance dicts {cell C inst I conns {pin net ...}}; conns is
#               written in the given order; a net is a port, a wire, 1'b0 or 1'b1, or
#               empty for an unconnected pin.
# Names are plain identifiers ([A-Za-z_][A-Za-z0-9_$]*); scalar nets only.
#
# Errors: {USFX VERILOG} naming the instance, pin or net.

package require usfx::util

namespace eval ::usfx::verilog {}

# usfx::verilog::Get --
#   Purpose: a required key of a dict, or {USFX VERILOG} naming where and the key.
proc ::usfx::verilog::Get {d key where} {
    if {![dict exists $d $key]} {
        ::usfx::fail VERILOG "verilog: $where has no $key"
    }
    return [dict get $d $key]
}

# usfx::verilog::Id --
#   Purpose: check a plain Verilog identifier.
proc ::usfx::verilog::Id {value where} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $value]} {
        ::usfx::fail VERILOG "verilog: $where: bad name \"$value\""
    }
    return $value
}

# usfx::verilog::text --
#   Purpose: Verilog text of a netlist dict (see the file header for its shape). Pure.
#   Arguments: v (VDICT).
#   Result: the text. {USFX VERILOG} naming the module, instance, pin or net for a bad
#           name, an unknown net or a name given twice.
proc ::usfx::verilog::text {v} {
    set mod [Id [Get $v module netlist] module]
    set where "module $mod"
    set ports [Get $v ports $where]
    set wires {}
    if {[dict exists $v wires]} { set wires [dict get $v wires] }
    set nets {}
    set pnames {}
    set decl ""
    foreach p $ports {
        lassign $p name dir
        Id $name "$where port"
        if {$dir ni {input output inout}} {
            ::usfx::fail VERILOG "verilog: $where port $name: direction \"$dir\" is not one of input, output, inout"
        }
        if {$name in $nets} {
            ::usfx::fail VERILOG "verilog: $where: net $name given twice"
        }
        lappend nets $name
        lappend pnames $name
        append decl "  $dir $name;\n"
    }
    foreach w $wires {
        Id $w "$where wire"
        if {$w in $nets} {
            ::usfx::fail VERILOG "verilog: $where: net $w given twice"
        }
        lappend nets $w
        append decl "  wire $w;\n"
    }
    set t "// Verilog written by Usfx (lib/usfx/verilog.tcl).\n"
    append t "module $mod ([join $pnames {, }]);\n"
    append t $decl
    set insts {}
    foreach i [Get $v instances $where] {
        set iname [Id [Get $i inst "$where instance"] "$where instance"]
        set w "$where instance $iname"
        if {$iname in $insts} {
            ::usfx::fail VERILOG "verilog: $where: instance $iname given twice"
        }
        lappend insts $iname
        set cell [Id [Get $i cell $w] "$w cell"]
        set conns [Get $i conns $w]
        if {[llength $conns] % 2} {
            ::usfx::fail VERILOG "verilog: $w: conns is not a list of pin net pairs"
        }
        set parts {}
        set pins {}
        foreach {pin net} $conns {
            Id $pin "$w pin"
            if {$pin in $pins} {
                ::usfx::fail VERILOG "verilog: $w: pin $pin given twice"
            }
            lappend pins $pin
            if {$net ne "" && $net ni $nets && $net ni {1'b0 1'b1}} {
                ::usfx::fail VERILOG "verilog: $w pin $pin: net \"$net\" is neither a port nor a wire"
            }
            lappend parts ".$pin\($net\)"
        }
        append t "  $cell $iname ([join $parts {, }]);\n"
    }
    append t "endmodule\n"
    return $t
}

# usfx::verilog::write_file --
#   Purpose: write the Verilog text of a netlist dict to a file.
#   Arguments: path, v (VDICT).
#   Result: the path. Errors as usfx::verilog::text; nothing is written then.
proc ::usfx::verilog::write_file {path v} {
    return [::usfx::write_text $path [::usfx::verilog::text $v]]
}

package provide usfx::verilog 0.1
