# sdf.tcl -- write SDF 3.0 text (IOPATH and INTERCONNECT delays) from a delay dict.
#
# The writer only formats: fixed order (cells, then one CELL for the interconnects),
# fixed number format (ps, $digits decimals), so written samples compare exactly.
# Header: SDFVERSION "3.0", DESIGN, VENDOR/PROGRAM/VERSION, DIVIDER /, TIMESCALE 1ps.
#
# Triples are written (min::max), the typ field empty. How OpenSTA reads them (checked
# on OpenSTA 3.1.0, the one the tests run, and in its sdf/SdfReader.cc and Sdf.tcl):
#   - a triple holds three optional values, index 0 min, 1 typ, 2 max; an empty field
#     is simply absent, so (min::max) parses;
#   - OpenSTA 3.1.0 (read_sdf [-path] [-scene] [-cond_use] ...) annotates the min
#     delay-calculation point with field 0 and the max point with field 2 with the
#     default analysis type, so report_checks -path_delay min sees `min` and
#     -path_delay max sees `max` (tests/sta-sta.test proves it on a two-instance netlist);
#   - older OpenSTA (read_sdf -analysis_type/-type/-min_type/-max_type) reads field 2
#     only in analysis type single; there, run `set_operating_conditions -analysis_type
#     bc_wc` (or read_sdf -analysis_type bc_wc) before read_sdf so that the min
#     analysis takes field 0 (its default -min_type sdf_min) and max field 2.
#   The typ field is not read by OpenSTA 3.1.0 (checked: (100:150:200) gives min 100,
#   max 200); older versions read it only with -type/-min_type/-max_type sdf_typ.
#
# SDFDICT keys:
#   design          design name (also the CELLTYPE of the interconnect cell)
#   vendor program version   header strings (optional; default "Usfx", "usfx", "0.1")
#   cells           list of cell dicts {celltype C inst I iopaths {IOPATH ...}}
#                   IOPATH: {from PIN to PIN rise {min max} fall {min max}}; from may
#                   be "posedge PIN" or "negedge PIN" (written (posedge PIN))
#   interconnects   list of {from "inst/pin" to "inst/pin" rise {min max} fall {min max}}
#                   (a top port is written by its name alone)
# Delays in ps; min <= max. Names are plain identifiers ([A-Za-z_][A-Za-z0-9_]*).
#
# Errors: {USFX SDF} naming the instance, arc or interconnect.

package require usfx::util

namespace eval ::usfx::sdf {
    # Decimals for delays (ps).
    variable digits 3
}

# usfx::sdf::Get --
#   Purpose: a required key of a dict, or {USFX SDF} naming where and the key.
proc ::usfx::sdf::Get {d key where} {
    if {![dict exists $d $key]} {
        ::usfx::fail SDF "sdf: $where has no $key"
    }
    return [dict get $d $key]
}

# usfx::sdf::Id --
#   Purpose: check a plain identifier.
#   Result: the identifier; {USFX SDF} naming where otherwise.
proc ::usfx::sdf::Id {value where} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        ::usfx::fail SDF "sdf: $where: bad name \"$value\""
    }
    return $value
}

# usfx::sdf::Path --
#   Purpose: check an interconnect end, "inst/pin" or a top port name.
proc ::usfx::sdf::Path {value where} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*(/[A-Za-z_][A-Za-z0-9_]*)?$} $value]} {
        ::usfx::fail SDF "sdf: $where: bad pin \"$value\" (inst/pin or port)"
    }
    return $value
}

# usfx::sdf::Triple --
#   Purpose: one triple (min::max) from a {min max} pair.
#   Arguments: pair (ps), where (for the message).
#   Result: "(min::max)"; {USFX SDF} naming where if not two finite numbers min <= max.
proc ::usfx::sdf::Triple {pair where} {
    variable digits
    if {[llength $pair] != 2} {
        ::usfx::fail SDF "sdf: $where: need {min max}, got \"$pair\""
    }
    foreach v $pair {
        if {![string is double -strict $v] || [string match -nocase *nan* $v]
            || [string match -nocase *inf* $v]} {
            ::usfx::fail SDF "sdf: $where: not a finite number: \"$v\""
        }
    }
    lassign $pair lo hi
    if {$lo > $hi} {
        ::usfx::fail SDF "sdf: $where: min $lo is above max $hi"
    }
    return "([::usfx::fmt $digits $lo]::[::usfx::fmt $digits $hi])"
}

# usfx::sdf::Delays --
#   Purpose: the rise and fall triples of an arc dict.
proc ::usfx::sdf::Delays {d where} {
    return "[Triple [Get $d rise $where] "$where rise"] [Triple [Get $d fall $where] "$where fall"]"
}

# usfx::sdf::text --
#   Purpose: SDF text of a delay dict (see the file header for its shape). Pure.
#   Arguments: sdf (SDFDICT).
#   Result: the text (TIMESCALE 1ps). {USFX SDF} naming the instance, arc or
#           interconnect for a missing key, a bad name or a bad triple.
proc ::usfx::sdf::text {sdf} {
    set design [Id [Get $sdf design sdf] design]
    set vendor Usfx
    set program usfx
    set version 0.1
    foreach key {vendor program version} {
        if {[dict exists $sdf $key]} {
            set v [dict get $sdf $key]
            if {[regexp {["\\\n]} $v]} {
                ::usfx::fail SDF "sdf: $key: bad string \"$v\""
            }
            set $key $v
        }
    }
    set t "(DELAYFILE\n"
    append t "  (SDFVERSION \"3.0\")\n"
    append t "  (DESIGN \"$design\")\n"
    append t "  (VENDOR \"$vendor\")\n"
    append t "  (PROGRAM \"$program\")\n"
    append t "  (VERSION \"$version\")\n"
    append t "  (DIVIDER /)\n"
    append t "  (TIMESCALE 1ps)\n"
    set cells {}
    if {[dict exists $sdf cells]} { set cells [dict get $sdf cells] }
    foreach c $cells {
        set inst [Id [Get $c inst cell] instance]
        set where "instance $inst"
        set ct [Id [Get $c celltype $where] "$where celltype"]
        append t "  (CELL\n"
        append t "    (CELLTYPE \"$ct\")\n"
        append t "    (INSTANCE $inst)\n"
        append t "    (DELAY\n"
        append t "      (ABSOLUTE\n"
        set paths [Get $c iopaths $where]
        if {[llength $paths] == 0} {
            ::usfx::fail SDF "sdf: $where has no iopaths"
        }
        foreach p $paths {
            set from [Get $p from "$where iopath"]
            set to [Id [Get $p to "$where iopath"] "$where iopath to"]
            set w "$where iopath $from -> $to"
            if {[llength $from] == 2 && [lindex $from 0] in {posedge negedge}} {
                set fromtext "([lindex $from 0] [Id [lindex $from 1] $w])"
            } else {
                set fromtext [Id $from $w]
            }
            append t "        (IOPATH $fromtext $to [Delays $p $w])\n"
        }
        append t "      )\n"
        append t "    )\n"
        append t "  )\n"
    }
    set wires {}
    if {[dict exists $sdf interconnects]} { set wires [dict get $sdf interconnects] }
    if {[llength $wires] > 0} {
        append t "  (CELL\n"
        append t "    (CELLTYPE \"$design\")\n"
        append t "    (INSTANCE)\n"
        append t "    (DELAY\n"
        append t "      (ABSOLUTE\n"
        foreach w $wires {
            set from [Path [Get $w from interconnect] interconnect]
            set to [Path [Get $w to "interconnect from $from"] "interconnect from $from"]
            set where "interconnect $from -> $to"
            append t "        (INTERCONNECT $from $to [Delays $w $where])\n"
        }
        append t "      )\n"
        append t "    )\n"
        append t "  )\n"
    }
    if {[llength $cells] == 0 && [llength $wires] == 0} {
        ::usfx::fail SDF "sdf: design $design has no cells and no interconnects"
    }
    append t ")\n"
    return $t
}

# usfx::sdf::write_file --
#   Purpose: write the SDF text of a delay dict to a file.
#   Arguments: path, sdf (SDFDICT).
#   Result: the path. Errors as usfx::sdf::text; nothing is written then.
proc ::usfx::sdf::write_file {path sdf} {
    return [::usfx::write_text $path [::usfx::sdf::text $sdf]]
}

package provide usfx::sdf 0.1
