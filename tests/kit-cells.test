# kit-cells.test -- the one table of cell knowledge (usfx::cells, lib/usfx/kit/cells.tcl):
# every cell of the brief in it, its names and pins against the kit's own netlist and
# Liberty (read here, never retyped), its roles, supplies and plans consistent, the procs
# that read it, and a scan of lib/ that holds that no other module writes a cell's pins or
# names in a table of its own (one table, one place; issue 26, step 3). Pure but for the
# kit's files.
source [file join [file dirname [info script]] common.tcl]
package require usfx::cells
package require usfx::config
package require usfx::charlib
package require usfx::study
package require usfx::kit

# cells_error --
#   Purpose: run a script that must fail. Arguments: script. Result: {errorcode message}.
proc cells_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return [list none $msg] }
    return [list [dict get $opts -errorcode] $msg]
}

# cells_subckts --
#   Purpose: the kit's cell netlist read here (the tests' own reader): every .subckt line,
#            continuation lines joined. Result: dict subckt name -> port list.
proc cells_subckts {} {
    if {![info exists ::cells_subckts]} {
        set text [string map {\r {}} [readfile [dict get [::kit] cell_spice]]]
        regsub -all {\n\+} $text { } text
        set ::cells_subckts [dict create]
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
                dict set ::cells_subckts $name [regexp -all -inline {\S+} $ports]
            }
        }
    }
    return $::cells_subckts
}

# cells_liberty_cells --
#   Purpose: the cell names of the kit's Liberty at the CI corner (read here). Result: list.
proc cells_liberty_cells {} {
    if {![info exists ::cells_libcells]} {
        set pvt [dict get [usfx::config::corner tt] pvt]
        set text [readfile [usfx::kit::liberty [::kit] $pvt]]
        set ::cells_libcells {}
        foreach {- name} [regexp -all -inline {\mcell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)} $text] {
            lappend ::cells_libcells $name
        }
    }
    return $::cells_libcells
}

# cells_pin_misses --
#   Purpose: the check of one cell's pins against its subckt's ports: the table's inputs,
#            outputs and supplies, each in port order, are the ports of that class, and
#            together every port once.
#   Arguments: cell, pins (dict inputs outputs supplies), ports (the subckt's).
#   Result: list of problems, each naming the cell and the pin; empty when they agree.
proc cells_pin_misses {cell pins ports} {
    set bad {}
    set all [concat [dict get $pins inputs] [dict get $pins outputs] [dict get $pins supplies]]
    foreach p $all {
        if {$p ni $ports} { lappend bad "$cell: pin $p is no port of its subckt" }
        if {[llength [lsearch -all -exact $all $p]] > 1} { lappend bad "$cell: pin $p listed twice" }
    }
    foreach p $ports {
        if {$p ni $all} { lappend bad "$cell: port $p is not in the table" }
    }
    foreach class {inputs outputs supplies} {
        set mine [dict get $pins $class]
        set want [lmap p $ports {expr {$p in $mine ? $p : [continue]}}]
        if {$mine ne $want} { lappend bad "$cell: $class ($mine) not in port order ($want)" }
    }
    return [lsort -unique $bad]
}

# cells_role_misses --
#   Purpose: the check of one cell's net-deck roles against its pins: the input is an
#            input pin (or none), the output an output or supply pin, ties only on input
#            pins, each to 0 or 1.
#   Arguments: cell, pins (dict inputs outputs supplies), roles (dict input output ties).
#   Result: list of problems naming the cell and the pin.
proc cells_role_misses {cell pins roles} {
    set bad {}
    set in [dict get $roles input]
    if {$in ne "" && $in ni [dict get $pins inputs]} { lappend bad "$cell: input role $in is no input pin" }
    set out [dict get $roles output]
    if {$out ni [concat [dict get $pins outputs] [dict get $pins supplies]]} {
        lappend bad "$cell: output role $out is no output or supply pin"
    }
    dict for {p v} [dict get $roles ties] {
        if {$p ni [dict get $pins inputs]} { lappend bad "$cell: tie on $p, no input pin" }
        if {$p eq $in} { lappend bad "$cell: tie on $p, its signal input" }
        if {$v ni {0 1}} { lappend bad "$cell: tie on $p to \"$v\", not 0 or 1" }
    }
    return $bad
}

# cells_table_of --
#   Purpose: the table as the checks read it, through the procs only: for every known
#            cell, its pins and (when it has them) its roles.
#   Result: dict cell -> dict pins [roles].
proc cells_table_of {} {
    set out [dict create]
    foreach c [usfx::cells::known] {
        dict set out $c pins [usfx::cells::pins $c]
        if {[usfx::cells::has_roles $c]} {
            dict set out $c roles [dict create input [usfx::cells::role $c input] \
                output [usfx::cells::role $c output] ties [usfx::cells::ties $c]]
        }
    }
    return $out
}

# ---------------------------------------------------------------- the cells of the brief

test cells-known-1 {every cell of the spec (drivers, receiver, weak hold), of the job (aggressor driver, inverter, buffer, the paper's driver) and of the brief is in the table, each once} -body {
    set job [usfx::config::job]
    set want [concat [::spec_value cells.drivers] [::spec_value cells.receiver] [::spec_value cells.weak_hold] \
        [dict get $job drivers] [dict get $job aggressor_driver] [dict get $job receiver] \
        [dict get $job inverter] [dict get $job buffer] [dict get $job weak_hold] [dict get $job paper_driver] \
        lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4 \
        lpflow_inputisolatch_1 lpflow_bleeder_1 lpflow_clkinvkapwr_1]
    set known [usfx::cells::known]
    list [lmap c [lsort -unique $want] {expr {$c in $known ? [continue] : $c}}] \
        [expr {[llength $known] == [llength [lsort -unique $known]]}] [expr {[llength $known] >= 9}]
} -result {{} 1 1}

test cells-known-2 {the job's characterised cells all have a plan; every cell a net deck instantiates (drivers, aggressor driver, receiver, weak hold, the paper's driver) has roles; inv_16 has roles only and says what it lacks; clkinvkapwr_1 is characterised, no deck's} -body {
    set job [usfx::config::job]
    set deck [concat [dict get $job drivers] [dict get $job aggressor_driver] [dict get $job receiver] \
        [dict get $job weak_hold] [dict get $job paper_driver]]
    set char [concat [dict get $job drivers] [dict get $job receiver] [dict get $job inverter] \
        [dict get $job buffer] [dict get $job weak_hold]]
    list [lmap c $deck {expr {[usfx::cells::has_roles $c] ? [continue] : $c}}] \
        [lmap c $char {expr {[usfx::cells::has_plan $c] ? [continue] : $c}}] \
        [usfx::cells::has_plan inv_16] [lsort [dict keys [usfx::cells::lacks inv_16]]] \
        [usfx::cells::has_roles lpflow_clkinvkapwr_1] [dict keys [usfx::cells::lacks lpflow_clkinvkapwr_1]] \
        [usfx::cells::has_plan lpflow_clkinvkapwr_1] [usfx::cells::lacks lpflow_isobufsrc_1]
} -result {{} {} 0 {functions plan} 0 deck 1 {}}

test cells-known-3 {what a cell lacks is named with why, and a cell knows it or lacks it, never both, never neither: functions with the plan; every entry of every cell} -body {
    set bad {}
    foreach c [usfx::cells::known] {
        set lacks [usfx::cells::lacks $c]
        set has [dict create functions [usfx::cells::has_plan $c] plan [usfx::cells::has_plan $c] \
            deck [usfx::cells::has_roles $c]]
        dict for {k v} $has {
            if {$v == [dict exists $lacks $k]} { lappend bad "$c $k: has $v, lacks [dict exists $lacks $k]" }
            if {[dict exists $lacks $k] && [string length [dict get $lacks $k]] < 10} { lappend bad "$c $k: no why" }
        }
        foreach k [dict keys $lacks] { if {$k ni {functions plan deck}} { lappend bad "$c: lacks $k" } }
    }
    set bad
} -result {}

test cells-known-4 {a cell the table does not know is {USFX ARGS} naming it and the cells known, for every proc that reads a cell's entry} -body {
    set out {}
    foreach cmd {pins supplies lacks} {
        lappend out [cells_error [list usfx::cells::$cmd lpflow_nosuch_1]]
    }
    lsort -unique [lmap e $out {list [lindex $e 0] [regexp {^cells: no cell lpflow_nosuch_1 \(known: lpflow_isobufsrc_1, .*inv_16\)$} [lindex $e 1]]}]
} -result {{{USFX ARGS} 1}}

# ---------------------------------------------------------------- names

test cells-name-1 {full name of a cell (moved from layout-name-1)} -body {
    usfx::cells::full_name sky130_fd_sc_hd lpflow_isobufsrc_1
} -result sky130_fd_sc_hd__lpflow_isobufsrc_1
test cells-name-2 {a cell name with a path in it is refused (moved from layout-name-2), an empty one too} -body {
    list [cells_error {usfx::cells::full_name sky130_fd_sc_hd ../x}] [cells_error {usfx::cells::full_name sky130_fd_sc_hd {}}]
} -result {{{USFX LAYOUT} {cell "../x": not a cell name}} {{USFX LAYOUT} {cell "": not a cell name}}}
test cells-name-3 {the short name from the full name (full_name's inverse, every cell), the tag without lpflow_ (inv_16 as it is); a full name of another library, or none, is refused naming it} -body {
    set back [lmap c [usfx::cells::known] {
        expr {[usfx::cells::short_name sky130_fd_sc_hd [usfx::cells::full_name sky130_fd_sc_hd $c]] eq $c ? [continue] : $c}
    }]
    list $back [usfx::cells::short lpflow_isobufsrc_1] [usfx::cells::short inv_16] [usfx::cells::short lpflow_bleeder_1] \
        [cells_error {usfx::cells::short_name sky130_fd_sc_hd sky130_fd_sc_hs__inv_16}] \
        [cells_error {usfx::cells::short_name sky130_fd_sc_hd inv_16}]
} -result {{} isobufsrc_1 inv_16 bleeder_1 {{USFX ARGS} {cell sky130_fd_sc_hs__inv_16: not a cell of library sky130_fd_sc_hd (no prefix sky130_fd_sc_hd__)}} {{USFX ARGS} {cell inv_16: not a cell of library sky130_fd_sc_hd (no prefix sky130_fd_sc_hd__)}}}

# cells_name_misses --
#   Purpose: the check of the cells' full names against the kit: each a subckt of its cell
#            netlist and a cell of its Liberty.
#   Arguments: cells (short names), library, subckts (dict name -> ports), libcells (list).
#   Result: list of problems, each naming the cell and what it lacks.
proc cells_name_misses {cells library subckts libcells} {
    set bad {}
    foreach c $cells {
        set full [usfx::cells::full_name $library $c]
        if {![dict exists $subckts $full]} { lappend bad "$c: no subckt $full" }
        if {$full ni $libcells} { lappend bad "$c: no Liberty cell $full" }
    }
    return $bad
}

test cells-name-4 {the full name of every cell is a subckt of the kit's cell netlist and a cell of the kit's Liberty (both read here)} -constraints kit -body {
    set subs [cells_subckts]
    set libcells [cells_liberty_cells]
    list [expr {[dict size $subs] > 100 && [llength $libcells] > 100}] \
        [cells_name_misses [usfx::cells::known] [dict get [::kit] library] $subs $libcells]
} -result {1 {}}

test cells-name-5 {the name check: one cell of three missing from the netlist, or from the Liberty, is named, the other two pass; an empty netlist and Liberty (a file read as nothing) fail every cell} -body {
    set lib sky130_fd_sc_hd
    set subs [dict create ${lib}__a {A Y} ${lib}__b {A Y} ${lib}__c {A Y}]
    set libcells [list ${lib}__a ${lib}__b ${lib}__c]
    list [cells_name_misses {a b c} $lib [dict remove $subs ${lib}__b] $libcells] \
        [cells_name_misses {a b c} $lib $subs [lrange $libcells 0 1]] \
        [cells_name_misses {a b c} $lib $subs $libcells] [llength [cells_name_misses {a b c} $lib {} {}]]
} -result {{{b: no subckt sky130_fd_sc_hd__b}} {{c: no Liberty cell sky130_fd_sc_hd__c}} {} 6}

# ---------------------------------------------------------------- pins

test cells-pins-1 {each cell's pins in the table (inputs, outputs, supplies, each in port order) are its subckt's ports in the kit's netlist, every port once} -constraints kit -body {
    set lib [dict get [::kit] library]
    set bad {}
    foreach c [usfx::cells::known] {
        lappend bad {*}[cells_pin_misses $c [usfx::cells::pins $c] [dict get [cells_subckts] [usfx::cells::full_name $lib $c]]]
    }
    set bad
} -result {}

test cells-pins-2 {the pin check: one cell of three planted with a pin missing, a pin the subckt lacks, a pin twice, a class out of port order, fails naming that cell and pin; the other two pass} -body {
    set ports {A SLEEP VGND VNB VPB VPWR X}
    set good {inputs {A SLEEP} outputs X supplies {VGND VNB VPB VPWR}}
    set out {}
    foreach plant [list \
        [dict replace $good inputs A] \
        [dict replace $good outputs {X Z}] \
        [dict replace $good inputs {A SLEEP A}] \
        [dict replace $good supplies {VNB VGND VPB VPWR}] \
        [dict replace $good outputs {}]] {
        set bad {}
        foreach {c pins} [list c1 $good c2 $plant c3 $good] {
            lappend bad {*}[cells_pin_misses $c $pins $ports]
        }
        lappend out $bad
    }
    set out
} -result {{{c2: port SLEEP is not in the table}} {{c2: outputs (X Z) not in port order (X)} {c2: pin Z is no port of its subckt}} {{c2: inputs (A SLEEP A) not in port order (A SLEEP)} {c2: pin A listed twice}} {{c2: supplies (VNB VGND VPB VPWR) not in port order (VGND VNB VPB VPWR)}} {{c2: port X is not in the table}}}

test cells-pins-3 {the pin check on garbled input is never a pass: an empty port list (a subckt read as nothing) or a cell with no pins at all fails naming it} -body {
    set good {inputs {A SLEEP} outputs X supplies {VGND VNB VPB VPWR}}
    list [llength [cells_pin_misses c1 $good {}]] \
        [cells_pin_misses c2 {inputs {} outputs {} supplies {}} {A VGND VPWR X}]
} -result {10 {{c2: port A is not in the table} {c2: port VGND is not in the table} {c2: port VPWR is not in the table} {c2: port X is not in the table}}}

# ---------------------------------------------------------------- supplies

# cells_supply_misses --
#   Purpose: the check of one cell's supply ports: every port of its subckt that is no
#            signal pin of the table has a node (vdd or 0) and a pg role and is in the
#            cell's supplies, and the ports have a power and a ground rail (pg_pins).
#   Arguments: cell, pins (dict inputs outputs supplies), supplies (usfx::cells::supplies
#              of the cell), ports (the subckt's).
#   Result: list of problems, each naming the cell and the port.
proc cells_supply_misses {cell pins supplies ports} {
    set bad {}
    foreach p $ports {
        if {$p in [dict get $pins inputs] || $p in [dict get $pins outputs]} continue
        if {![usfx::cells::is_supply $p]} { lappend bad "$cell: port $p: no supply"; continue }
        if {[usfx::cells::node $p] ni {vdd 0}} { lappend bad "$cell: port $p: node [usfx::cells::node $p]" }
        if {![dict exists [usfx::cells::pg_role $p] pg_type]} { lappend bad "$cell: port $p: no pg_type" }
        if {![dict exists $supplies $p node]} { lappend bad "$cell: port $p: not in its supplies" }
    }
    if {[catch {usfx::cells::pg_pins $cell $ports} m]} { lappend bad "$cell: $m" }
    return $bad
}

test cells-supplies-1 {every supply port of every cell's subckt (its ports that are no signal pin, read from the kit) has a node (vdd or 0) and a pg role, and the cell's pg pins have a power and a ground rail} -constraints kit -body {
    set lib [dict get [::kit] library]
    set bad {}
    foreach c [usfx::cells::known] {
        lappend bad {*}[cells_supply_misses $c [usfx::cells::pins $c] [usfx::cells::supplies $c] \
            [dict get [cells_subckts] [usfx::cells::full_name $lib $c]]]
    }
    set bad
} -result {}

test cells-supplies-4 {the supply check: one cell of three with a port that is no supply, with a supply its table entry lacks, or with no ground rail, is named, the other two pass; an empty port list fails} -body {
    set pins {inputs A outputs X supplies {VGND VNB VPB VPWR}}
    set sup [dict create VGND {node 0} VNB {node 0} VPB {node vdd} VPWR {node vdd}]
    set ports {A VGND VNB VPB VPWR X}
    set out {}
    foreach {pp ss} [list {A VGND VNB VPB VPWR VDDX X} $sup {A KAPWR VGND VNB VPB VPWR X} $sup {A VNB VPB VPWR X} $sup] {
        set bad {}
        foreach {c p s} [list c1 $ports $sup c2 $pp $ss c3 $ports $sup] { lappend bad {*}[cells_supply_misses $c $pins $s $p] }
        lappend out $bad
    }
    lappend out [cells_supply_misses c1 $pins $sup {}]
} -result {{{c2: port VDDX: no supply}} {{c2: port KAPWR: not in its supplies}} {{c2: cells: cell c2: ports (A VNB VPB VPWR X) lack a power (VPWR or KAPWR) or ground (VGND) rail}} {{c1: cells: cell c1: ports () lack a power (VPWR or KAPWR) or ground (VGND) rail}}}

test cells-supplies-2 {the supply rule in one place: for every supply port, the net deck's instance (usfx::study::instance), the characterisation's roles (usfx::charlib::roles) and the table (usfx::cells::node) tie it to the same node; a cell's supplies carry node and pg roles} -body {
    set ports {A SLEEP KAPWR VGND VNB VPB VPWR X}
    set line [usfx::study::instance X1 lpflow_isobufsrc_1 sub $ports in out]
    set deck [dict create]
    foreach p $ports n [lrange $line 1 end-1] { dict set deck $p $n }
    set char [dict get [usfx::charlib::roles c $ports X] supplies]
    set bad {}
    foreach p {KAPWR VGND VNB VPB VPWR} {
        set n [usfx::cells::node $p]
        if {[dict get $deck $p] ne $n || [dict get $char $p] ne $n} { lappend bad "$p: deck [dict get $deck $p], charlib [dict get $char $p], table $n" }
    }
    list $bad [lmap p {KAPWR VGND VNB VPB VPWR} {usfx::cells::node $p}] \
        [usfx::cells::supplies lpflow_clkbufkapwr_4]
} -result {{} {vdd 0 0 vdd vdd} {KAPWR {node vdd pg_type backup_power} VGND {node 0 pg_type primary_ground related_bias_pin VNB} VNB {node 0 pg_type pwell physical_connection device_layer} VPB {node vdd pg_type nwell physical_connection device_layer} VPWR {node vdd pg_type primary_power related_bias_pin VPB}}}

test cells-supplies-3 {a port that is no supply has no node nor pg role: {USFX ARGS} naming it and the supply ports} -body {
    list [usfx::cells::is_supply A] [usfx::cells::is_supply VPWR] [cells_error {usfx::cells::node A}] [cells_error {usfx::cells::pg_role {}}]
} -result {0 1 {{USFX ARGS} {cells: port A is no supply port (VPWR, VPB, KAPWR, VGND, VNB)}} {{USFX ARGS} {cells: port  is no supply port (VPWR, VPB, KAPWR, VGND, VNB)}}}

test cells-pg-1 {pg pins from the supply ports in the kit's order; the kapwr cells relate their pins to KAPWR, the others to VPWR; ground VGND (the charlib-pg-1 case, through the table)} -body {
    list [usfx::cells::pg_pins c {A KAPWR VGND VNB VPB VPWR Y}] \
        [dict get [usfx::cells::pg_pins c {SHORT VGND VNB VPB VPWR}] related_power_pin] \
        [dict get [usfx::cells::pg_pins c {KAPWR VGND Y}] related_power_pin]
} -result {{pg_pins {{name KAPWR pg_type backup_power voltage_name KAPWR} {name VGND pg_type primary_ground related_bias_pin VNB voltage_name VGND} {name VNB pg_type pwell physical_connection device_layer voltage_name VNB} {name VPB pg_type nwell physical_connection device_layer voltage_name VPB} {name VPWR pg_type primary_power related_bias_pin VPB voltage_name VPWR}} related_power_pin KAPWR related_ground_pin VGND} VPWR KAPWR}

test cells-pg-2 {ports without a ground rail, without a power rail, or none at all are {USFX ARGS} naming the cell, its ports and the rails} -body {
    list [cells_error {usfx::cells::pg_pins c {A VPWR Y}}] [cells_error {usfx::cells::pg_pins c {A VGND VPB Y}}] \
        [cells_error {usfx::cells::pg_pins c {}}]
} -result {{{USFX ARGS} {cells: cell c: ports (A VPWR Y) lack a power (VPWR or KAPWR) or ground (VGND) rail}} {{USFX ARGS} {cells: cell c: ports (A VGND VPB Y) lack a power (VPWR or KAPWR) or ground (VGND) rail}} {{USFX ARGS} {cells: cell c: ports () lack a power (VPWR or KAPWR) or ground (VGND) rail}}}

# ---------------------------------------------------------------- roles and ties

test cells-roles-1 {every cell's roles: the input an input pin (or none), the output an output or supply pin, ties only on input pins, each to 0 or 1} -body {
    set bad {}
    dict for {c e} [cells_table_of] {
        if {[dict exists $e roles]} { lappend bad {*}[cells_role_misses $c [dict get $e pins] [dict get $e roles]] }
    }
    list [llength [lmap c [usfx::cells::known] {expr {[usfx::cells::has_roles $c] ? $c : [continue]}}]] $bad
} -result {8 {}}

test cells-roles-2 {the roles check: one cell of three planted with a tie on its output, a tie on its signal input, a tie to 2, an input role that is no input pin, fails naming that cell and pin; the other two pass} -body {
    set pins {inputs {A SLEEP} outputs X supplies {VGND VNB VPB VPWR}}
    set good {input A output X ties {SLEEP 0}}
    set out {}
    foreach plant [list [dict replace $good ties {SLEEP 0 X 1}] [dict replace $good ties {A 0}] \
                        [dict replace $good ties {SLEEP 2}] [dict replace $good input VGND] \
                        [dict replace $good output SLEEP]] {
        set bad {}
        foreach {c r} [list c1 $good c2 $plant c3 $good] { lappend bad {*}[cells_role_misses $c $pins $r] }
        lappend out $bad
    }
    set out
} -result {{{c2: tie on X, no input pin}} {{c2: tie on A, its signal input}} {{c2: tie on SLEEP to "2", not 0 or 1}} {{c2: input role VGND is no input pin}} {{c2: output role SLEEP is no output or supply pin}}}

test cells-roles-3 {the roles each cell has (moved from layering-accessors-1 and study's table): the latch D -> Q with SLEEP_B high, the isolation cells A -> X with SLEEP low, the bleeder's VPWR its output with SHORT high and no input, inv_16 A -> Y} -body {
    lmap c {lpflow_inputisolatch_1 lpflow_isobufsrc_8 lpflow_inputiso1p_1 lpflow_clkbufkapwr_4 lpflow_bleeder_1 inv_16} {
        list [usfx::cells::role $c input] [usfx::cells::role $c output] [usfx::cells::ties $c]
    }
} -result {{D Q {SLEEP_B 1}} {A X {SLEEP 0}} {A X {SLEEP 0}} {A X {}} {{} VPWR {SHORT 1}} {A Y {}}}

test cells-roles-4 {role and ties refuse a cell without pin roles (clkinvkapwr_1, an unknown cell) and a key that is no role, naming them} -body {
    list [cells_error {usfx::cells::role lpflow_clkinvkapwr_1 input}] [cells_error {usfx::cells::ties lpflow_nosuch_1}] \
        [cells_error {usfx::cells::role lpflow_isobufsrc_1 supply}]
} -result {{{USFX ARGS} {cell lpflow_clkinvkapwr_1: Usfx has no pin roles for it in a net deck}} {{USFX ARGS} {cell lpflow_nosuch_1: Usfx has no pin roles for it in a net deck}} {{USFX ARGS} {cell lpflow_isobufsrc_1: pin role: "supply" is not one of input, output, ties}}}

test cells-roles-5 {the whole roles dict is the table's, cell by cell, and usfx::study keeps no copy of it} -body {
    package require usfx::study
    set r [usfx::cells::roles]
    list [dict keys $r] [info exists ::usfx::study::roles] \
        [lsort -unique [lmap c [dict keys $r] {expr {[dict get $r $c ties] eq [usfx::cells::ties $c]}}]]
} -result {{lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_clkbufkapwr_4 lpflow_inputisolatch_1 lpflow_bleeder_1 inv_16} 0 1}

# ---------------------------------------------------------------- plans

test cells-plan-1 {every plan is consistent with the cell's pins: its inputs and outputs the cell's, a function per output, arcs from an input to an output with the other inputs (only) on the side, a cap side for every input} -body {
    set bad {}
    foreach c [usfx::cells::planned] {
        set pl [usfx::cells::plan $c]
        set pins [usfx::cells::pins $c]
        if {[dict get $pl inputs] ne [dict get $pins inputs]} { lappend bad "$c: inputs" }
        if {[dict keys [dict get $pl outputs]] ne [dict get $pins outputs]} { lappend bad "$c: outputs" }
        foreach a [dict get $pl arcs] {
            set rp [dict get $a related_pin]
            if {$rp ni [dict get $pins inputs] || [dict get $a pin] ni [dict get $pins outputs]} { lappend bad "$c: arc $a" }
            if {[lsort [dict keys [dict get $a side]]] ne [lsort [lsearch -all -inline -not -exact [dict get $pins inputs] $rp]]} {
                lappend bad "$c: arc $a: side"
            }
        }
        if {[lsort [dict keys [dict get $pl caps]]] ne [lsort [dict get $pins inputs]]} { lappend bad "$c: caps" }
    }
    list [llength [usfx::cells::planned]] $bad
} -result {8 {}}

test cells-plan-2 {charlib keeps no plan of its own (the table is read through usfx::cells::plan); the latch alone has latch and seq; a cell without a plan names the cells that have one} -body {
    list [lsort -unique [lmap c [usfx::cells::planned] {expr {[info commands ::usfx::charlib::plan] eq ""}}]] \
        [lmap c [usfx::cells::planned] {expr {[dict exists [usfx::cells::plan $c] seq] ? $c : [continue]}}] \
        [dict get [usfx::cells::plan lpflow_inputisolatch_1] latch] [dict get [usfx::cells::plan lpflow_inputisolatch_1] outputs] \
        [cells_error {usfx::cells::plan inv_16}] [usfx::cells::has_plan inv_16]
} -result {1 lpflow_inputisolatch_1 {enable SLEEP_B data_in D} {Q IQ} {{USFX ARGS} {cells: no plan for cell inv_16 (plans: lpflow_isobufsrc_1, lpflow_isobufsrc_8, lpflow_inputiso0p_1, lpflow_inputiso1p_1, lpflow_clkinvkapwr_1, lpflow_clkbufkapwr_4, lpflow_inputisolatch_1, lpflow_bleeder_1)}} 0}

# ---------------------------------------------------------------- one table, one place

# cells_names_pins --
#   Purpose: what names a cell and its pins: every known cell's short name, tag and full
#            name in the kit's library, each with its pins. Result: dict name -> pins.
proc cells_names_pins {} {
    set out [dict create]
    foreach c [usfx::cells::known] {
        set pins [concat {*}[dict values [usfx::cells::pins $c]]]
        foreach n [list $c [usfx::cells::short $c] [usfx::cells::full_name sky130_fd_sc_hd $c]] {
            dict set out $n $pins
        }
    }
    return $out
}

# cells_tables --
#   Purpose: the tables of cell knowledge a source text writes: a `variable` whose value
#            names a cell (short name, tag or full name) with one of that cell's pins, or
#            two supply ports (a supply rule), and a braced list on a code line that names
#            two supply ports (e.g. `$p in {VPWR VPB KAPWR}`). Comment lines are skipped.
#   Arguments: name (the file's, for the result), text, names (cells_names_pins).
#   Result: list of "name:LINE what", in line order.
proc cells_tables {name text names} {
    set rails [lmap p {VPWR VPB KAPWR VGND VNB} {expr {[usfx::cells::is_supply $p] ? $p : [continue]}}]
    set bad {}
    set n 0
    set cmd ""
    foreach line [split $text \n] {
        incr n
        if {$cmd eq ""} {
            if {[regexp {^\s*#} $line]} continue
            if {![regexp {^\s*variable\s+\w+\s} $line]} {
                foreach {- body} [regexp -all -inline {\{([^{}]*)\}} $line] {
                    set words [regexp -all -inline {\w+} $body]
                    if {[llength [lmap p $rails {expr {$p in $words ? $p : [continue]}}]] >= 2} {
                        lappend bad "$name:$n supply ports in a list"
                    }
                }
                continue
            }
            set from $n
        }
        append cmd $line\n
        if {![info complete $cmd]} continue
        set words [regexp -all -inline {\w+} [regsub {^\s*variable\s+\w+} $cmd {}]]
        set cmd ""
        set hit ""
        foreach w $words {
            if {[dict exists $names $w]} {
                foreach p [dict get $names $w] { if {$p in $words} { set hit "cell $w with pin $p" } }
            }
        }
        if {$hit eq "" && [llength [lmap p $rails {expr {$p in $words ? $p : [continue]}}]] >= 2} {
            set hit "supply ports"
        }
        if {$hit ne ""} { lappend bad "$name:$from $hit" }
    }
    return $bad
}

test cells-onetable-1 {one table, one place: no file under lib/usfx but kit/cells.tcl writes a cell's pins, names with pins, or the supply rule in a table of its own; the scan finds kit/cells.tcl's own two (the cells and the rails)} -body {
    set names [cells_names_pins]
    set bad {}
    set files [::lib_sources]
    foreach f $files {
        set rel [string range $f [string length [file join $::usfx_root lib usfx]/] end]
        if {$rel eq "kit/cells.tcl"} continue
        lappend bad {*}[cells_tables $rel [readfile $f] $names]
    }
    list [expr {[llength $files] >= 34}] $bad [expr {[llength [cells_tables kit/cells.tcl [readfile [file join $::usfx_root lib usfx kit cells.tcl]] $names]] >= 2}]
} -result {1 {} 1}

test cells-onetable-2 {the scan names each kind of cell table in another file, with its line: a roles table (short names), a plans table, a table keyed by tags or full names, a supply-node table, a pg-role table, a supply list in code; it passes a list of cell names alone (the job's drivers), a proc call, a comment, a copy made by a call} -body {
    set text {namespace eval ::usfx::other {
    variable drivers {lpflow_inputiso0p_1 lpflow_isobufsrc_1}
    # variable roles {lpflow_isobufsrc_1 {input A output X}} in a comment is no table
    variable roles [::usfx::cells::roles]
    variable deck {
        lpflow_isobufsrc_1 {input A output X ties {SLEEP 0}}
    }
    variable plans {
        lpflow_bleeder_1 {
            inputs {SHORT}
        }
    }
    variable tags {isobufsrc_8 X}
    variable full {sky130_fd_sc_hd__inv_16 {Y}}
    variable supplies {VPWR vdd VGND 0}
    variable pg {
        KAPWR {pg_type backup_power}
        VNB   {pg_type pwell}
    }
}
proc ::usfx::other::a {p} {
    set r [::usfx::cells::role lpflow_isobufsrc_1 input]
    return [expr {$p in {VGND VNB} ? 0 : 1}]
}}
    cells_tables other.tcl $text [cells_names_pins]
} -result {{other.tcl:5 cell lpflow_isobufsrc_1 with pin X} {other.tcl:8 cell lpflow_bleeder_1 with pin SHORT} {other.tcl:13 cell isobufsrc_8 with pin X} {other.tcl:14 cell sky130_fd_sc_hd__inv_16 with pin Y} {other.tcl:15 supply ports} {other.tcl:16 supply ports} {other.tcl:23 supply ports in a list}}

cleanupTests
