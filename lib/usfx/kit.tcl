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

package provide usfx::kit 0.1
