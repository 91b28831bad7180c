# cells.tcl -- the one table of what Usfx knows of the kit's cells: their names, pins,
# supplies, characterisation plans and pin roles in the net deck, read through procs.
#
# One entry per cell, keyed by its short name (the kit's name without the library prefix,
# e.g. lpflow_isobufsrc_1; its full name is the library's name, "__" and the short name,
# usfx::cells::full_name; its tag in netlist names and tables drops lpflow_ too,
# usfx::cells::short). Every module reads the table through the procs below (plan,
# has_plan, role, ties, pins, supplies, node, pg_pins, full_name, short, known), never
# through its variables; no other module writes a cell's pins or names in a table of its
# own (tests/kit-cells.test, cells-onetable-*).
#
# Keys of a cell's entry (a key the cell has not is named in its lacks):
#   inputs     signal input pins (the kit netlist's port order)
#   outputs    signal output pins
#   supplies   supply ports; each one's node and pg roles are the library's (rails)
#   functions  output pin -> Liberty function
#   plan       the characterisation plan (usfx::charlib): arcs (each {related_pin pin
#              side}: side the other inputs at their non-controlling logic values, so that
#              every input that can switch the output has its arc); caps (pin -> side values
#              while that pin ramps, so that the output switches with it: the latch is
#              transparent for D, and SLEEP_B opens it onto D high; inputiso1p's SLEEP
#              ramps with A low, so X follows SLEEP; the bleeder's SHORT turns its stack
#              on); optional latch (the Liberty latch group) and seq (the latch's pins for
#              usfx::seqchar)
#   deck       pin roles in the net deck (usfx::study): input and output (the signal path;
#              every driver is non-inverting, so the input edge is the wire's edge; the
#              bleeder has no input: its VPWR pin is its output on a quiet victim,
#              usfx::glitch) and ties (control pins tied so that data passes: pin -> 1
#              (VDD) or 0 (ground): SLEEP low, the latch transparent, SHORT high)
#   lacks      the keys above the cell has not, each with why
# The cells the job characterises have a plan (functions with it); the cells a net deck
# instantiates have deck roles; inv_16 drives the paper's lines only (usfx::paper).

package require usfx::util

namespace eval ::usfx::cells {
    # Supply ports (the library's rule, the same for every cell): the node each is tied to
    # in every deck (vdd or 0) and its Liberty pg roles: pg_type and, for the power and
    # ground rails, their bias pin. Signal pins relate to the backup rail (KAPWR) where the
    # cell has it (the kapwr cells' keep-alive rail powers their logic), else to the
    # primary power; to the primary ground always.
    variable rails {
        VPWR  {node vdd pg_type primary_power related_bias_pin VPB}
        VPB   {node vdd pg_type nwell physical_connection device_layer}
        KAPWR {node vdd pg_type backup_power}
        VGND  {node 0 pg_type primary_ground related_bias_pin VNB}
        VNB   {node 0 pg_type pwell physical_connection device_layer}
    }
    # The prefix the tag of a cell drops (usfx::cells::short).
    variable tag_prefix lpflow_
    # The cells, in the order the characterisation lists them.
    variable table {
        lpflow_isobufsrc_1 {
            inputs    {A SLEEP}
            outputs   {X}
            supplies  {VGND VNB VPB VPWR}
            functions {X {(A&!SLEEP)}}
            plan {
                arcs {{related_pin A pin X side {SLEEP 0}} {related_pin SLEEP pin X side {A 1}}}
                caps {A {SLEEP 0} SLEEP {A 1}}
            }
            deck {input A output X ties {SLEEP 0}}
        }
        lpflow_isobufsrc_8 {
            inputs    {A SLEEP}
            outputs   {X}
            supplies  {VGND VNB VPB VPWR}
            functions {X {(A&!SLEEP)}}
            plan {
                arcs {{related_pin A pin X side {SLEEP 0}} {related_pin SLEEP pin X side {A 1}}}
                caps {A {SLEEP 0} SLEEP {A 1}}
            }
            deck {input A output X ties {SLEEP 0}}
        }
        lpflow_inputiso0p_1 {
            inputs    {A SLEEP}
            outputs   {X}
            supplies  {VGND VNB VPB VPWR}
            functions {X {(A&!SLEEP)}}
            plan {
                arcs {{related_pin A pin X side {SLEEP 0}} {related_pin SLEEP pin X side {A 1}}}
                caps {A {SLEEP 0} SLEEP {A 1}}
            }
            deck {input A output X ties {SLEEP 0}}
        }
        lpflow_inputiso1p_1 {
            inputs    {A SLEEP}
            outputs   {X}
            supplies  {VGND VNB VPB VPWR}
            functions {X {(A|SLEEP)}}
            plan {
                arcs {{related_pin A pin X side {SLEEP 0}} {related_pin SLEEP pin X side {A 0}}}
                caps {A {SLEEP 0} SLEEP {A 0}}
            }
            deck {input A output X ties {SLEEP 0}}
        }
        lpflow_clkinvkapwr_1 {
            inputs    {A}
            outputs   {Y}
            supplies  {KAPWR VGND VNB VPB VPWR}
            functions {Y {!A}}
            plan {
                arcs {{related_pin A pin Y side {}}}
                caps {A {}}
            }
            lacks {deck "no net deck instantiates it (the job's inverter, characterised only)"}
        }
        lpflow_clkbufkapwr_4 {
            inputs    {A}
            outputs   {X}
            supplies  {KAPWR VGND VNB VPB VPWR}
            functions {X {A}}
            plan {
                arcs {{related_pin A pin X side {}}}
                caps {A {}}
            }
            deck {input A output X ties {}}
        }
        lpflow_inputisolatch_1 {
            inputs    {D SLEEP_B}
            outputs   {Q}
            supplies  {VGND VNB VPB VPWR}
            functions {Q IQ}
            plan {
                arcs  {{related_pin D pin Q side {SLEEP_B 1}}}
                caps  {D {SLEEP_B 1} SLEEP_B {D 1}}
                latch {enable SLEEP_B data_in D}
                seq   {enable SLEEP_B data D output Q}
            }
            deck {input D output Q ties {SLEEP_B 1}}
        }
        lpflow_bleeder_1 {
            inputs    {SHORT}
            outputs   {}
            supplies  {VGND VNB VPB VPWR}
            functions {}
            plan {
                arcs {}
                caps {SHORT {}}
            }
            deck {input {} output VPWR ties {SHORT 1}}
        }
        inv_16 {
            inputs    {A}
            outputs   {Y}
            supplies  {VGND VNB VPB VPWR}
            deck {input A output Y ties {}}
            lacks {
                functions "not characterised: it drives the paper's lines only (usfx::paper)"
                plan      "not characterised: it drives the paper's lines only (usfx::paper)"
            }
        }
    }
}

# usfx::cells::known --
#   Purpose: the cells the table knows, in its order. Pure.
#   Arguments: none.
#   Result: list of short names.
proc ::usfx::cells::known {} {
    variable table
    return [dict keys $table]
}

# usfx::cells::Entry (internal) --
#   Purpose: a cell's entry. Arguments: cell (short name). Result: its dict; {USFX ARGS}
#            naming the cell and the cells known when it is none of them.
proc ::usfx::cells::Entry {cell} {
    variable table
    if {![dict exists $table $cell]} {
        ::usfx::fail ARGS "cells: no cell $cell (known: [join [dict keys $table] {, }])"
    }
    return [dict get $table $cell]
}

# usfx::cells::lacks --
#   Purpose: what the table does not know of a cell, and why. Pure.
#   Arguments: cell (short name).
#   Result: dict key (functions, plan or deck) -> why; empty when it knows all.
proc ::usfx::cells::lacks {cell} {
    set e [::usfx::cells::Entry $cell]
    return [expr {[dict exists $e lacks] ? [dict get $e lacks] : {}}]
}

# usfx::cells::full_name --
#   Purpose: the kit's full name of a cell (its subckt and Liberty cell name): the
#            library's name, "__" and the short name. Pure.
#   Arguments: library (e.g. sky130_fd_sc_hd), cell (short name, e.g. lpflow_isobufsrc_1).
#   Result: e.g. sky130_fd_sc_hd__lpflow_isobufsrc_1. A cell name that is not one word of
#           letters, digits and _ is an error {USFX LAYOUT} (the code the layout's readers
#           have always given it).
proc ::usfx::cells::full_name {library cell} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        ::usfx::fail LAYOUT "cell \"$cell\": not a cell name"
    }
    return ${library}__$cell
}

# usfx::cells::short_name --
#   Purpose: a cell's short name from its full name (full_name's inverse). Pure.
#   Arguments: library, full (e.g. sky130_fd_sc_hd__lpflow_isobufsrc_1).
#   Result: the short name; {USFX ARGS} naming a full name without the library's prefix.
proc ::usfx::cells::short_name {library full} {
    if {[string first ${library}__ $full] != 0} {
        ::usfx::fail ARGS "cell $full: not a cell of library $library (no prefix ${library}__)"
    }
    return [string range $full [string length ${library}__] end]
}

# usfx::cells::short --
#   Purpose: a cell's tag in netlist names and tables (the short name without the
#            library's lpflow_ prefix). Pure.
#   Arguments: cell (short name).
#   Result: e.g. isobufsrc_1; a name without the prefix as it is.
proc ::usfx::cells::short {cell} {
    variable tag_prefix
    regsub ^$tag_prefix $cell {} s
    return $s
}

# usfx::cells::pins --
#   Purpose: a cell's pins. Pure.
#   Arguments: cell (short name).
#   Result: dict inputs, outputs, supplies (lists, in the table's order).
proc ::usfx::cells::pins {cell} {
    set e [::usfx::cells::Entry $cell]
    return [dict create inputs [dict get $e inputs] outputs [dict get $e outputs] \
        supplies [dict get $e supplies]]
}

# usfx::cells::supplies --
#   Purpose: a cell's supply ports with their nodes and pg roles (the rails). Pure.
#   Arguments: cell (short name).
#   Result: dict port -> dict node (vdd or 0) pg_type [related_bias_pin]
#           [physical_connection], in the cell's port order.
proc ::usfx::cells::supplies {cell} {
    variable rails
    set out [dict create]
    foreach p [dict get [::usfx::cells::Entry $cell] supplies] {
        dict set out $p [dict get $rails $p]
    }
    return $out
}

# usfx::cells::is_supply --
#   Purpose: is a port name a supply port (one of the rails)? Pure.
#   Arguments: port. Result: 1 or 0.
proc ::usfx::cells::is_supply {port} {
    variable rails
    return [dict exists $rails $port]
}

# usfx::cells::node --
#   Purpose: the node a supply port is tied to in every deck. Pure.
#   Arguments: port (a supply port).
#   Result: vdd or 0; {USFX ARGS} naming a port that is no supply.
proc ::usfx::cells::node {port} {
    variable rails
    if {![dict exists $rails $port]} {
        ::usfx::fail ARGS "cells: port $port is no supply port ([join [dict keys $rails] {, }])"
    }
    return [dict get $rails $port node]
}

# usfx::cells::pg_role --
#   Purpose: a supply port's Liberty pg roles. Pure.
#   Arguments: port (a supply port).
#   Result: dict pg_type [related_bias_pin] [physical_connection]; {USFX ARGS} naming a
#           port that is no supply.
proc ::usfx::cells::pg_role {port} {
    variable rails
    ::usfx::cells::node $port
    return [dict remove [dict get $rails $port] node]
}

# usfx::cells::pg_pins --
#   Purpose: the pg_pin groups of a cell from its supply ports, in the kit's order
#            (alphabetical), and the rails its signal pins relate to: the backup power
#            where the ports have it, else the primary power; the primary ground. Pure.
#   Arguments: cell (for messages), ports (subckt port order).
#   Result: dict pg_pins (list of dicts name pg_type voltage_name [related_bias_pin]
#           [physical_connection]), related_power_pin, related_ground_pin. Ports with no
#           power or no ground rail are {USFX ARGS} naming the cell, its ports and the
#           rails it lacks.
proc ::usfx::cells::pg_pins {cell ports} {
    variable rails
    set out {}
    foreach p [lsort $ports] {
        if {![dict exists $rails $p]} continue
        lappend out [dict merge [dict create name $p] [::usfx::cells::pg_role $p] [dict create voltage_name $p]]
    }
    set of [dict create]
    dict for {p r} $rails { dict lappend of [dict get $r pg_type] $p }
    set powers [concat [dict get $of primary_power] [dict get $of backup_power]]
    set power ""
    foreach type {backup_power primary_power} {
        foreach p [dict get $of $type] {
            if {$power eq "" && $p in $ports} { set power $p }
        }
    }
    set ground ""
    foreach p [dict get $of primary_ground] {
        if {$ground eq "" && $p in $ports} { set ground $p }
    }
    if {$power eq "" || $ground eq ""} {
        ::usfx::fail ARGS "cells: cell $cell: ports ([join $ports { }]) lack a power ([join $powers { or }]) or ground ([join [dict get $of primary_ground] { or }]) rail"
    }
    return [dict create pg_pins $out related_power_pin $power related_ground_pin $ground]
}

# usfx::cells::has_plan --
#   Purpose: does Usfx characterise the cell, i.e. has it a plan? Pure.
#   Arguments: cell (short name; any name).
#   Result: 1 or 0.
proc ::usfx::cells::has_plan {cell} {
    variable table
    return [dict exists $table $cell plan]
}

# usfx::cells::planned --
#   Purpose: the cells with a plan, in the table's order. Pure.
#   Result: list of short names.
proc ::usfx::cells::planned {} {
    return [lmap c [::usfx::cells::known] {expr {[::usfx::cells::has_plan $c] ? $c : [continue]}}]
}

# usfx::cells::plan --
#   Purpose: the characterisation plan of a cell. Pure.
#   Arguments: cell (short name).
#   Result: dict inputs (pin list), outputs (dict pin -> Liberty function), arcs (list of
#           {related_pin pin side}), caps (dict pin -> side), optional latch {enable
#           data_in} and seq {enable data output}. {USFX ARGS} for a cell without a plan,
#           naming the cells that have one.
proc ::usfx::cells::plan {cell} {
    if {![::usfx::cells::has_plan $cell]} {
        ::usfx::fail ARGS "cells: no plan for cell $cell (plans: [join [::usfx::cells::planned] {, }])"
    }
    set e [::usfx::cells::Entry $cell]
    return [dict merge [dict create inputs [dict get $e inputs] outputs [dict get $e functions]] \
        [dict get $e plan]]
}

# usfx::cells::has_roles --
#   Purpose: has the cell pin roles in a net deck? Pure.
#   Arguments: cell (short name; any name). Result: 1 or 0.
proc ::usfx::cells::has_roles {cell} {
    variable table
    return [dict exists $table $cell deck]
}

# usfx::cells::role --
#   Purpose: one entry of a cell's pin roles in the net deck: which pin is the signal
#            input and output, which control pins are tied and to what. Pure.
#   Arguments: cell (short name), key (input, output or ties).
#   Result: the pin name (input, output; {} for the bleeder's input) or, for ties, a dict
#           pin -> 1 (VDD) or 0 (ground); {USFX ARGS} naming a cell without roles or an
#           unknown key.
proc ::usfx::cells::role {cell key} {
    if {![::usfx::cells::has_roles $cell]} {
        ::usfx::fail ARGS "cell $cell: Usfx has no pin roles for it in a net deck"
    }
    ::usfx::oneof "cell $cell: pin role" $key {input output ties}
    return [dict get [::usfx::cells::Entry $cell] deck $key]
}

# usfx::cells::ties --
#   Purpose: a cell's tied pins in the net deck (role ties). Pure.
#   Arguments: cell (short name).
#   Result: dict pin -> 1 (VDD) or 0 (ground); {USFX ARGS} as role.
proc ::usfx::cells::ties {cell} {
    return [::usfx::cells::role $cell ties]
}

# usfx::cells::roles --
#   Purpose: every cell's pin roles in the net deck, as one dict (a copy for readers that
#            take the whole). Pure.
#   Result: dict short name -> dict input output ties, in the table's order.
proc ::usfx::cells::roles {} {
    set out [dict create]
    foreach c [::usfx::cells::known] {
        if {[::usfx::cells::has_roles $c]} { dict set out $c [dict get [::usfx::cells::Entry $c] deck] }
    }
    return $out
}

package provide usfx::cells 0.1
