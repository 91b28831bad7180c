# kit.tcl -- locate the process kit and read the thresholds from its Liberty header.
#
# The kit's Liberty is read here for its header thresholds only; no table of it is used.

package require usfx::util

namespace eval ::usfx::kit {
    # Kits Usfx knows, with the files it takes from each, relative to the kit's folder.
    variable known {
        sky130A {
            library       sky130_fd_sc_hd
            models_file   libs.tech/combined/sky130.lib.spice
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
        if {$key eq "library"} { dict set kit library $rel; continue }
        set path [file join $dir $rel]
        if {![file exists $path]} {
            ::usfx::fail KIT "nokit: kit $name has no $rel"
        }
        dict set kit $key $path
    }
    return $kit
}

# usfx::kit::section_text --
#   Purpose: one corner section of a SPICE model library, as a library of its own: the
#            lines from ".lib CORNER" to ".endl CORNER", each .include (or .lib) path made
#            absolute against the library's folder. Pure. ngspice reads every section of a
#            library named in a .lib line (measured on sky130A's combined library: 7.6 s
#            to load its tt section that way, 0.4 s for the same section on its own, with
#            byte-identical transients), so the decks load this instead.
#   Arguments: text (the library), corner, dir (the library's folder), source (its name,
#              for messages).
#   Result: text; {USFX KIT} naming the corner and source when the section is missing.
proc ::usfx::kit::section_text {text corner dir source} {
    set out {}
    set on 0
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
            set line "[lindex $w 0] \"[file normalize [file join $dir $path]]\"[expr {[llength $w] > 2 ? " [join [lrange $w 2 end]]" : ""}]"
        }
        lappend out $line
        if {[string tolower [lindex $w 0]] eq ".endl"} {
            return [join $out \n]\n
        }
    }
    ::usfx::fail KIT "nokit: $source has no complete section \"$corner\" (.lib $corner ... .endl)"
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
    set fh [open $lib]
    set text [read $fh]
    close $fh
    file mkdir $dir
    set path [file join [file normalize $dir] models_$corner.lib]
    ::usfx::write_text $path [::usfx::kit::section_text $text $corner [file dirname $lib] $lib]
    dict set kit kit_models_file $lib
    dict set kit models_file $path
    return $kit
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
    set text [::usfx::kit::liberty_text $kit $pvt]
    set full [dict get $kit library]__$cell
    set where "kit [dict get $kit name] Liberty $pvt: cell $cell pin $pin $timing_type"
    set c [::usfx::kit::Group $text cell $full]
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
    }
    ::usfx::fail KIT "$where: no such timing group"
}
proc ::usfx::kit::Numbers {text from attr scale where} {
    if {![regexp -start $from "\\m$attr\\s*\\(\\s*\"(\[^\"\]*)\"" $text -> body]} {
        ::usfx::fail KIT "$where: no $attr"
    }
    return [lmap v [split $body ,] {expr {double([format %.10g [expr {double([string trim $v]) * $scale}]])}}]
}

package provide usfx::kit 0.1
