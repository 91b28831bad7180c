# kit.tcl -- locate the process kit and read the thresholds from its Liberty header.
#
# The kit's Liberty is read here for its header thresholds and index breakpoints, and
# for the delay and transition tables the Liberty gate compares with (usfx::kit::table);
# no value of the kit's is written into a file Usfx makes.

package require usfx::util
package require usfx::cells

namespace eval ::usfx::kit {
    # Kits Usfx knows, with the files it takes from each, relative to the kit's folder.
    # models_file is the model set of every run (the kit's discrete models, as the
    # specification says); models_keep the includes of its sections the decks load
    # (usfx::kit::models_section: the MOSFETs; %s is the section); models_alternative
    # the other model set (the specification's models_file.alternative), for a run on
    # request (usfx::kit::model_set; its section is loaded whole).
    variable known {
        sky130A {
            library       sky130_fd_sc_hd
            models_file   libs.tech/ngspice/sky130.lib.spice
            models_keep   {corners/%s.spice}
            models_alternative libs.tech/combined/sky130.lib.spice
            cell_spice    libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            cell_cdl      libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl
            mag_dir       libs.ref/sky130_fd_sc_hd/mag
            magicrc       libs.tech/magic/sky130A.magicrc
            magic_tech    libs.tech/magic/sky130A.tech
            netgen_setup  libs.tech/netgen/sky130A_setup.tcl
            tech_lef      libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
            liberty_dir   libs.ref/sky130_fd_sc_hd/lib
        }
    }
}

# usfx::kit::locate --
#   Purpose: find a kit under the PDK root and check the files Usfx reads from it.
#   Arguments: -name KIT (required), -pdk_root DIR (required; the caller passes $PDK_ROOT).
#   Result: dict with name, dir and every file key of the kit above as absolute paths.
#   Errors: {USFX KIT} with a one-line message that contains "nokit" for an unknown kit
#           name, an empty or missing PDK root, or a missing kit folder or file.
proc ::usfx::kit::locate {args} {
    variable known
    set o [::usfx::keys kit::locate $args {name required pdk_root required}]
    set name [dict get $o name]
    set root [dict get $o pdk_root]
    if {![dict exists $known $name]} {
        ::usfx::fail KIT "nokit: unknown kit \"$name\" (Usfx knows [join [dict keys $known] {, }])"
    }
    if {$root eq ""} {
        ::usfx::fail KIT "nokit: PDK_ROOT is not set; kit $name cannot be found"
    }
    set dir [file join $root $name]
    if {![file isdirectory $dir]} {
        ::usfx::fail KIT "nokit: kit $name not found: no folder $name under PDK_ROOT"
    }
    set kit [dict create name $name dir $dir]
    dict for {key rel} [dict get $known $name] {
        if {$key in {library models_keep}} { dict set kit $key $rel; continue }
        set path [file join $dir $rel]
        if {![file exists $path]} {
            ::usfx::fail KIT "nokit: kit $name has no $rel"
        }
        dict set kit $key $path
    }
    variable located
    dict set located $name $kit
    return $kit
}

# usfx::kit::located --
#   Purpose: the kit dict usfx::kit::locate last gave for a kit name in this process (the
#            job's own kit, for a stage that has its name only: usfx::latchkit::job).
#   Arguments: name (kit name).
#   Result: the dict; {USFX KIT} "nokit: ..." naming the kit when this process has not
#           located it.
proc ::usfx::kit::located {name} {
    variable located
    if {![info exists located] || ![dict exists $located $name]} {
        ::usfx::fail KIT "nokit: kit $name has not been located in this process (usfx::kit::locate)"
    }
    return [dict get $located $name]
}

# usfx::kit::section_text --
#   Purpose: one corner section of a SPICE model library, as a library of its own: the
#            lines from ".lib CORNER" to ".endl CORNER", each .include (or .lib) path made
#            absolute against the library's folder. Pure. ngspice reads every section of a
#            library named in a .lib line (measured on sky130A's combined library: 7.6 s
#            to load its tt section that way, 0.4 s for the same section on its own, with
#            byte-identical transients), so the decks load this instead.
#            keep (optional): the include paths of the section to keep, as written in
#            it; every other include of the section is left out (a comment line says
#            which). Empty keeps them all.
#   Arguments: text (the library), corner, dir (the library's folder), source (its name,
#              for messages), keep.
#   Result: text; {USFX KIT} naming the corner and source when the section, or an
#           include to keep, is missing.
proc ::usfx::kit::section_text {text corner dir source {keep {}}} {
    set out {}
    set on 0
    set kept {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {!$on} {
            if {[string tolower [lindex $w 0]] eq ".lib" && [llength $w] == 2 && [lindex $w 1] eq $corner} {
                set on 1
                lappend out $line
            }
            continue
        }
        if {[string tolower [lindex $w 0]] in {.include .lib} && [llength $w] >= 2} {
            set path [string trim [lindex $w 1] {"'}]
            if {[llength $keep] && $path ni $keep} {
                lappend out "* left out (defines no device of Usfx's decks): $path"
                continue
            }
            lappend kept $path
            set line "[lindex $w 0] \"[file normalize [file join $dir $path]]\"[expr {[llength $w] > 2 ? " [join [lrange $w 2 end]]" : ""}]"
        }
        lappend out $line
        if {[string tolower [lindex $w 0]] eq ".endl"} {
            foreach path $keep {
                if {$path ni $kept} {
                    ::usfx::fail KIT "nokit: $source section \"$corner\" has no include $path"
                }
            }
            return [join $out \n]\n
        }
    }
    ::usfx::fail KIT "nokit: $source has no complete section \"$corner\" (.lib $corner ... .endl)"
}

# usfx::kit::model_set --
#   Purpose: the kit dict for one model set: discrete (the kit's models_file, as located)
#            or combined (its models_alternative, whose corner section usfx::kit::
#            models_section then writes whole: no include is left out). Pure.
#   Arguments: kit (usfx::kit::locate), which (discrete|combined).
#   Result: the kit dict; {USFX KIT} when the kit has no alternative set, {USFX ARGS} for
#           another name.
proc ::usfx::kit::model_set {kit which} {
    ::usfx::oneof "model set" $which {discrete combined}
    if {$which eq "discrete"} { return $kit }
    if {![dict exists $kit models_alternative]} {
        ::usfx::fail KIT "kit [dict get $kit name] has no alternative model set"
    }
    dict set kit models_file [dict get $kit models_alternative]
    # No include left out: the whole section.
    dict set kit models_keep {}
    return $kit
}

# usfx::kit::models_section --
#   Purpose: write the kit's model library section of one corner as a library of its own
#            (usfx::kit::section_text) into a run folder, and give the decks that one.
#   Arguments: kit (usfx::kit::locate), corner (section, e.g. tt), dir (run folder).
#   Result: the kit dict with models_file the written library (kit_models_file keeps
#           the kit's own).
proc ::usfx::kit::models_section {kit corner dir} {
    set lib [dict get $kit models_file]
    if {[dict exists $kit kit_models_file]} { set lib [dict get $kit kit_models_file] }
    set keep {}
    if {[dict exists $kit models_keep]} {
        set keep [lmap k [dict get $kit models_keep] {format $k $corner}]
    }
    set fh [open $lib]
    set text [read $fh]
    close $fh
    file mkdir $dir
    set path [file join [file normalize $dir] models_$corner.lib]
    ::usfx::write_text $path [::usfx::kit::section_text $text $corner [file dirname $lib] $lib $keep]
    dict set kit kit_models_file $lib
    dict set kit models_file $path
    return $kit
}

# usfx::kit::relative --
#   Purpose: a path of the kit named relative to the kit's folder (as the specification
#            and the reports name them). Pure.
proc ::usfx::kit::relative {kit path} {
    set dir [file normalize [dict get $kit dir]]
    set p [file normalize $path]
    if {[string first $dir/ $p] != 0} { return $p }
    return [string range $p [string length $dir/] end]
}

# usfx::kit::liberty --
#   Purpose: path of the kit's shipped Liberty for one PVT name (e.g. tt_025C_1v80).
#   Result: absolute path; {USFX KIT} "nokit: ..." if the kit does not ship it.
proc ::usfx::kit::liberty {kit pvt} {
    set lib [dict get $kit library]
    set path [file join [dict get $kit liberty_dir] ${lib}__${pvt}.lib]
    if {![file exists $path]} {
        ::usfx::fail KIT "nokit: kit [dict get $kit name] has no Liberty for $pvt"
    }
    return $path
}

# usfx::kit::parse_thresholds --
#   Purpose: read the measurement thresholds from the text of a Liberty header
#            (the part before the first cell group). Pure.
#   Arguments: text (Liberty text), source (name for messages).
#   Result: dict delay_pct_rise delay_pct_fall slew_lower_pct_rise slew_lower_pct_fall
#           slew_upper_pct_rise slew_upper_pct_fall slew_derate (percent of VDD; derate
#           is a plain factor). input and output delay thresholds must agree.
proc ::usfx::kit::parse_thresholds {text source} {
    set head $text
    set at [string first "cell (" $text]
    if {$at >= 0} { set head [string range $text 0 $at] }
    set want {
        input_threshold_pct_rise    in_rise
        input_threshold_pct_fall    in_fall
        output_threshold_pct_rise   out_rise
        output_threshold_pct_fall   out_fall
        slew_lower_threshold_pct_rise slew_lower_pct_rise
        slew_lower_threshold_pct_fall slew_lower_pct_fall
        slew_upper_threshold_pct_rise slew_upper_pct_rise
        slew_upper_threshold_pct_fall slew_upper_pct_fall
        slew_derate_from_library    slew_derate
    }
    set got [dict create]
    foreach {attr key} $want {
        if {![regexp "(?n)^\\s*$attr\\s*:\\s*(\[-0-9.eE+\]+)\\s*;" $head -> v]} {
            ::usfx::fail KIT "$source: Liberty header has no $attr"
        }
        dict set got $key [expr {double($v)}]
    }
    foreach edge {rise fall} {
        if {[dict get $got in_$edge] != [dict get $got out_$edge]} {
            ::usfx::fail KIT "$source: input and output delay thresholds differ for $edge"
        }
    }
    return [dict create \
        delay_pct_rise      [dict get $got in_rise] \
        delay_pct_fall      [dict get $got in_fall] \
        slew_lower_pct_rise [dict get $got slew_lower_pct_rise] \
        slew_lower_pct_fall [dict get $got slew_lower_pct_fall] \
        slew_upper_pct_rise [dict get $got slew_upper_pct_rise] \
        slew_upper_pct_fall [dict get $got slew_upper_pct_fall] \
        slew_derate         [dict get $got slew_derate]]
}

# usfx::kit::thresholds --
#   Purpose: thresholds of the kit's shipped Liberty for one PVT (reads its header only).
#   Result: as parse_thresholds.
proc ::usfx::kit::thresholds {kit pvt} {
    set path [::usfx::kit::liberty $kit $pvt]
    set fh [open $path]
    # The header ends long before the first cell; 64 kB is ample.
    set text [read $fh 65536]
    close $fh
    return [::usfx::kit::parse_thresholds $text [file tail $path]]
}

# usfx::kit::liberty_text --
#   Purpose: the whole text of the kit's Liberty for one PVT, read once per process.
proc ::usfx::kit::liberty_text {kit pvt} {
    variable texts
    set path [::usfx::kit::liberty $kit $pvt]
    if {![info exists texts($path)]} {
        set fh [open $path]
        set texts($path) [read $fh]
        close $fh
    }
    return $texts($path)
}

# usfx::kit::Group --
#   Purpose: the body of the first group `KIND ("NAME") {...}` (NAME empty: `KIND () {`)
#            at or after index from in text, braces balanced. Pure.
#   Result: list {body start end} (indexes of the body's braces in text), or {} if none.
proc ::usfx::kit::Group {text kind name {from 0}} {
    set q [regsub -all {\W} $name {\\&}]
    set re [expr {$name eq "" ? "\\m$kind\\s*\\(\\s*\\)\\s*\\x7b"
                                : "\\m$kind\\s*\\(\\s*\"?$q\"?\\s*\\)\\s*\\x7b"}]
    if {![regexp -indices -start $from $re $text at]} { return {} }
    set open [lindex $at 1]
    set depth 0
    set i $open
    while {1} {
        set i [::usfx::kit::NextBrace $text $i]
        if {$i < 0} { return {} }
        if {[string index $text $i] eq "\x7b"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [list [string range $text $open+1 $i-1] $open $i] }
        incr i
    }
}
proc ::usfx::kit::NextBrace {text i} {
    set a [string first "\x7b" $text $i]
    set b [string first "\x7d" $text $i]
    if {$a < 0} { return $b }
    if {$b < 0} { return $a }
    return [expr {min($a, $b)}]
}

# usfx::kit::breakpoints --
#   Purpose: the index breakpoints of one timing table of a cell in the kit's shipped
#            Liberty (its breakpoints only: no table value is read). Used so that Usfx's
#            tables lie on the kit's own index points.
#   Arguments: -kit KIT -pvt PVT -cell CELL (short name) -pin PIN (the pin holding the
#              timing group) -timing_type TYPE (combinational, rising_edge, setup_falling,
#              hold_falling, min_pulse_width, ...) [-related_pin PIN] (default any).
#   Result: dict index_1_ps and, for a delay arc, index_2_ff (load, fF), for a 2-D
#           constraint index_2_ps (constrained-pin transition, ps); a 1-D table has no
#           index_2. {USFX KIT} naming the cell, pin and timing type when absent.
proc ::usfx::kit::breakpoints {args} {
    set o [::usfx::keys kit::breakpoints $args {kit required pvt required cell required
        pin required timing_type required related_pin {default {}}}]
    dict with o {}
    set where "kit [dict get $kit name] Liberty $pvt: cell $cell pin $pin $timing_type"
    set tt [::usfx::kit::Timing $kit $pvt $cell $pin $timing_type $related_pin $where]
    foreach tab {cell_rise rise_constraint fall_constraint} {
        if {![regexp -indices "\\m$tab\\s*\\(" $tt at]} continue
        set out [dict create index_1_ps [::usfx::kit::Numbers $tt [lindex $at 0] index_1 1000.0 $where]]
        if {[regexp -start [lindex $at 0] {index_2\s*\(} $tt]
            && [string first index_2 $tt [lindex $at 0]] < [string first values $tt [lindex $at 0]]} {
            set key [expr {$tab eq "cell_rise" ? "index_2_ff" : "index_2_ps"}]
            dict set out $key [::usfx::kit::Numbers $tt [lindex $at 0] index_2 1000.0 $where]
        }
        return $out
    }
    ::usfx::fail KIT "$where: no such timing group"
}

# usfx::kit::table --
#   Purpose: one delay or transition table of a cell in the kit's shipped Liberty, for
#            the Liberty gate to compare with (never to write: no value of the kit's
#            reaches a file Usfx writes).
#   Arguments: -kit KIT -pvt PVT -cell CELL (short name) -pin PIN (the output)
#              -related_pin PIN -timing_type TYPE (combinational, rising_edge, ...)
#              -table NAME (cell_rise cell_fall rise_transition fall_transition).
#   Result: dict index_1_ps index_2_ff values_ps (rows of index_1). {USFX KIT} naming
#           the cell, pin, arc and table when absent.
proc ::usfx::kit::table {args} {
    set o [::usfx::keys kit::table $args {kit required pvt required cell required
        pin required related_pin required timing_type required table required}]
    dict with o {}
    set where "kit [dict get $kit name] Liberty $pvt: cell $cell pin $pin $related_pin->$pin $timing_type $table"
    set tt [::usfx::kit::Timing $kit $pvt $cell $pin $timing_type $related_pin $where]
    if {![regexp -indices "\\m$table\\s*\\(" $tt at]} { ::usfx::fail KIT "$where: no such table" }
    set from [lindex $at 0]
    set i1 [::usfx::kit::Numbers $tt $from index_1 1000.0 $where]
    set i2 [::usfx::kit::Numbers $tt $from index_2 1000.0 $where]
    if {![regexp -start $from {\mvalues\s*\(([^)]*)\)} $tt -> vals]} { ::usfx::fail KIT "$where: no values" }
    set flat [lmap v [regexp -all -inline {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?} $vals] {expr {$v * 1000.0}}]
    if {[llength $flat] != [llength $i1] * [llength $i2]} {
        ::usfx::fail KIT "$where: [llength $flat] values for a [llength $i1] x [llength $i2] table"
    }
    set rows {}
    for {set i 0} {$i < [llength $i1]} {incr i} {
        lappend rows [lrange $flat [expr {$i * [llength $i2]}] [expr {($i + 1) * [llength $i2] - 1}]]
    }
    return [dict create index_1_ps $i1 index_2_ff $i2 values_ps $rows]
}

# usfx::kit::arcs --
#   Purpose: the delay arcs of a cell in the kit's shipped Liberty: every timing group
#            of a given type on any of its pins, as "RELATED->PIN TYPE" (the Liberty
#            gate holds Usfx's arcs to this list). Pure but for the Liberty read.
#   Arguments: -kit KIT -pvt PVT -cell CELL (short name) -types LIST (timing types).
#   Result: list of arc names in the kit's order; {USFX KIT} naming the cell when absent.
proc ::usfx::kit::arcs {args} {
    set o [::usfx::keys kit::arcs $args {kit required pvt required cell required types required}]
    dict with o {}
    set where "kit [dict get $kit name] Liberty $pvt: cell $cell"
    set full [::usfx::cells::full_name [dict get $kit library] $cell]
    set c [::usfx::kit::Group [::usfx::kit::liberty_text $kit $pvt] cell $full]
    if {![llength $c]} { ::usfx::fail KIT "$where: no such cell" }
    set body [lindex $c 0]
    set out {}
    set from 0
    while {[regexp -indices -start $from {\mpin\s*\(\s*"?([^")\s]+)"?\s*\)\s*\x7b} $body at nm]} {
        set pin [string range $body {*}$nm]
        set p [::usfx::kit::Group $body pin $pin [lindex $at 0]]
        set from [expr {[lindex $p 2] + 1}]
        set pb [lindex $p 0]
        set tf 0
        while {[llength [set t [::usfx::kit::Group $pb timing "" $tf]]]} {
            set tf [expr {[lindex $t 2] + 1}]
            if {![regexp {timing_type\s*:\s*"?(\w+)"?\s*;} [lindex $t 0] -> type] || $type ni $types} continue
            if {![regexp {related_pin\s*:\s*"([^"]*)"} [lindex $t 0] -> rp]} {
                ::usfx::fail KIT "$where: a $type timing group of pin $pin has no related_pin"
            }
            lappend out "$rp->$pin $type"
        }
    }
    return $out
}

# usfx::kit::Timing --
#   Purpose: the text of the first timing group of a cell's pin in the kit's Liberty with
#            the timing type (and related pin, when given). {USFX KIT} "WHERE: no such
#            cell | pin | timing group" otherwise.
proc ::usfx::kit::Timing {kit pvt cell pin timing_type related_pin where} {
    set text [::usfx::kit::liberty_text $kit $pvt]
    set c [::usfx::kit::Group $text cell [::usfx::cells::full_name [dict get $kit library] $cell]]
    if {![llength $c]} { ::usfx::fail KIT "$where: no such cell" }
    set p [::usfx::kit::Group [lindex $c 0] pin $pin]
    if {![llength $p]} { ::usfx::fail KIT "$where: no such pin" }
    set body [lindex $p 0]
    set from 0
    while {[llength [set t [::usfx::kit::Group $body timing "" $from]]]} {
        set from [expr {[lindex $t 2] + 1}]
        set tt [lindex $t 0]
        if {![regexp "timing_type\\s*:\\s*\"?$timing_type\"?\\s*;" $tt]} continue
        if {$related_pin ne "" && ![regexp "related_pin\\s*:\\s*\"$related_pin\"" $tt]} continue
        return $tt
    }
    ::usfx::fail KIT "$where: no such timing group"
}

# usfx::kit::constraint --
#   Purpose: one constraint or pulse-width arc of a cell in the kit's shipped Liberty
#            (setup_falling, hold_falling, min_pulse_width, ...): its constraint tables
#            and the attributes that state its criterion, for the report to set Usfx's
#            latch beside (never to write: no value of the kit's reaches a file Usfx
#            writes).
#   Arguments: -kit KIT -pvt PVT -cell CELL (short name) -pin PIN (the pin holding the
#              timing group) -related_pin PIN -timing_type TYPE.
#   Result: dict tables (rise_constraint and fall_constraint, each the arc has: dict
#           index_1_ps, index_2_ps for a 2-D table, values_ps: rows of index_1 for a 2-D
#           table, a flat list for a 1-D one; ps, from the kit's ns) and attrs (the
#           arc's simple attributes as written, e.g. violation_delay_degrade_pct,
#           related_output_pin, sim_opt). {USFX KIT} naming the cell, pin, arc and table
#           when the arc or every constraint table is absent, or a table's values do
#           not fill its index.
proc ::usfx::kit::constraint {args} {
    set o [::usfx::keys kit::constraint $args {kit required pvt required cell required
        pin required related_pin required timing_type required}]
    dict with o {}
    set where "kit [dict get $kit name] Liberty $pvt: cell $cell pin $pin $related_pin->$pin $timing_type"
    set tt [::usfx::kit::Timing $kit $pvt $cell $pin $timing_type $related_pin $where]
    set tables [dict create]
    foreach tab {rise_constraint fall_constraint} {
        if {![regexp -indices "\\m$tab\\s*\\(\[^)\]*\\)\\s*\x7b" $tt at]} continue
        set body [::usfx::kit::Braced $tt [lindex $at 1] "$where $tab"]
        set w "$where $tab"
        set i1 [::usfx::kit::Numbers $body 0 index_1 1000.0 $w]
        set i2 {}
        if {[regexp {\mindex_2\s*\(} $body]} { set i2 [::usfx::kit::Numbers $body 0 index_2 1000.0 $w] }
        if {![regexp {\mvalues\s*\(([^)]*)\)} $body -> vals]} { ::usfx::fail KIT "$w: no values" }
        set flat [lmap v [regexp -all -inline {[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?} $vals] {expr {$v * 1000.0}}]
        set n2 [expr {[llength $i2] ? [llength $i2] : 1}]
        if {![llength $i1] || [llength $flat] != [llength $i1] * $n2} {
            ::usfx::fail KIT "$w: [llength $flat] values for a [llength $i1] x [llength $i2] table"
        }
        set t [dict create index_1_ps $i1]
        if {[llength $i2]} {
            dict set t index_2_ps $i2
            set rows {}
            for {set i 0} {$i < [llength $i1]} {incr i} {
                lappend rows [lrange $flat [expr {$i * $n2}] [expr {($i + 1) * $n2 - 1}]]
            }
            dict set t values_ps $rows
        } else {
            dict set t values_ps $flat
        }
        dict set tables $tab $t
    }
    if {![dict size $tables]} { ::usfx::fail KIT "$where: no rise_constraint or fall_constraint table" }
    # The arc's own simple attributes (its tables hold none).
    set attrs [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*(\w+)\s*:\s*([^;]*);} $tt] {
        if {$k in {related_pin timing_type}} continue
        dict set attrs $k [string trim [string trim $v] \"]
    }
    return [dict create tables $tables attrs $attrs]
}

# usfx::kit::Braced (internal) --
#   Purpose: the body of a group whose opening brace is at index open of text, braces
#            balanced. {USFX KIT} naming where when the group does not close.
proc ::usfx::kit::Braced {text open where} {
    set depth 0
    set i $open
    while {1} {
        set i [::usfx::kit::NextBrace $text $i]
        if {$i < 0} { ::usfx::fail KIT "$where: the group does not close" }
        if {[string index $text $i] eq "\x7b"} { incr depth } else { incr depth -1 }
        if {$depth == 0} { return [string range $text $open+1 $i-1] }
        incr i
    }
}

# usfx::kit::at --
#   Purpose: the values of a table (usfx::kit::table) at some of its index points, each
#            matched within a relative 1e-4 (the kit writes its indexes with 7 significant
#            digits). Pure.
#   Result: rows (index_1 order) of values (index_2 order); {USFX KIT} naming where for a
#           point that is not in the index.
proc ::usfx::kit::at {tab index_1_ps index_2_ff where} {
    set rows {}
    foreach x $index_1_ps {
        set i [::usfx::kit::Find [dict get $tab index_1_ps] $x "$where index_1"]
        set row [lindex [dict get $tab values_ps] $i]
        lappend rows [lmap y $index_2_ff {lindex $row [::usfx::kit::Find [dict get $tab index_2_ff] $y "$where index_2"]}]
    }
    return $rows
}
proc ::usfx::kit::Find {index x where} {
    set k 0
    foreach v $index {
        if {abs($v - $x) <= 1e-4 * abs($x)} { return $k }
        incr k
    }
    ::usfx::fail KIT "$where: $x is not a point of the kit's index ($index)"
}

proc ::usfx::kit::Numbers {text from attr scale where} {
    if {![regexp -start $from "\\m$attr\\s*\\(\\s*\"(\[^\"\]*)\"" $text -> body]} {
        ::usfx::fail KIT "$where: no $attr"
    }
    return [lmap v [split $body ,] {expr {double([format %.10g [expr {double([string trim $v]) * $scale}]])}}]
}

package provide usfx::kit 0.1
