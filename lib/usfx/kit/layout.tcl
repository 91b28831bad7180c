# layout.tcl -- extract sky130 hd cells from the kit's layout with Magic and check
# them against the kit's netlists with Netgen.
#
# Two thin tool layers (Magic for extraction, Netgen for LVS) around pure procs that
# read and rewrite netlist text and Netgen reports. Lengths are um, areas um^2.
# Error codes: {USFX LAYOUT} for a cell, layout or port problem, {USFX LVS} for an
# LVS mismatch, {USFX TOOL} when Magic or Netgen did not run or left no result.

package require usfx::util
package require usfx::cells
package require usfx::stress

namespace eval ::usfx::layout {
    # extresist's tolerance (Magic's own default). With `extresist all` every net is
    # extracted whatever the tolerance: 1, 10 and 100 gave the same R and C elements on
    # isobufsrc_8 and inputiso0p_1 (measured 2026-12-17; only the order of lines moved).
    variable extresist_tolerance 1
    # What the simulation netlist of every cell carries (../shared/spec/usfx.spec
    # extract.parasitics and extract.stress): R and C elements, and sa and sb on every
    # transistor; extract refuses a netlist without them.
    variable parasitics {r c}
    variable stress_keys {sa sb}
    # Magic script template (decks/layout/extract.tcl under the project's root).
    variable magic_template [file normalize [file join [file dirname [info script]] \
        .. .. .. decks layout extract.tcl]]
    # State of a running extract_all pool (one at a time).
    variable pool [dict create]
    variable pool_event 0
    variable job_count 0
}

# ---------------------------------------------------------------------------
# Pure procs
# ---------------------------------------------------------------------------

# usfx::layout::join_lines --
#   Purpose: join SPICE continuation lines ("+ ...") onto the line before. Pure.
#   Arguments: text (SPICE netlist text).
#   Result: list of logical lines, trailing white space removed.
proc ::usfx::layout::join_lines {text} {
    set out {}
    foreach line [split [string map {\r {}} $text] \n] {
        set line [string trimright $line]
        if {[string index $line 0] eq "+" && [llength $out]} {
            lset out end "[lindex $out end] [string trim [string range $line 1 end]]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# usfx::layout::subckt_text --
#   Purpose: the one subcircuit NAME of a SPICE or CDL netlist text. Pure.
#   Arguments: text, name (full subckt name), source (file name for messages),
#              cell (short name for messages).
#   Result: text from the .subckt line to its .ends line (continuations joined),
#           ending in a newline. No such subckt is an error {USFX LAYOUT}.
proc ::usfx::layout::subckt_text {text name source cell} {
    set keep {}
    set inside 0
    foreach line [join_lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$head eq ".subckt" && [lindex $words 1] eq $name} {
                set inside 1
                lappend keep $line
            }
            continue
        }
        lappend keep $line
        if {$head eq ".ends"} {
            return "[join $keep \n]\n"
        }
    }
    if {$inside} {
        ::usfx::fail LAYOUT "cell $cell: subckt $name in $source has no .ends"
    }
    ::usfx::fail LAYOUT "cell $cell: no subckt $name in $source"
}

# usfx::layout::subckt_ports --
#   Purpose: port list of subckt NAME in a netlist text, in order. Pure.
#   Arguments: text, name, source and cell (for messages).
#   Result: list of port names (parameters name=value are left out).
proc ::usfx::layout::subckt_ports {text name source cell} {
    set sub [subckt_text $text $name $source $cell]
    set words [regexp -all -inline {\S+} [lindex [join_lines $sub] 0]]
    set ports {}
    foreach w [lrange $words 2 end] {
        if {[string first = $w] >= 0} break
        lappend ports $w
    }
    return $ports
}

# usfx::layout::set_ports --
#   Purpose: give subckt NAME in a netlist text the port order WANT. Pure.
#   Arguments: text, name, want (port list in the wanted order), cell (short name).
#   Result: the text with that .subckt line (and its continuations) replaced by one
#           line in the wanted order; unchanged if the order already agrees. Ports
#           that differ as sets are an error {USFX LAYOUT} naming the cell and both lists.
proc ::usfx::layout::set_ports {text name want cell} {
    set have [subckt_ports $text $name "extracted netlist" $cell]
    if {$have eq $want} { return $text }
    if {[lsort $have] ne [lsort $want]} {
        ::usfx::fail LAYOUT "cell $cell: extracted ports {$have} differ from the kit's {$want}"
    }
    set out {}
    set skip 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$skip} {
            if {[string index $line 0] eq "+"} continue
            set skip 0
        }
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            lappend out ".subckt $name [join $want { }]"
            set skip 1
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

# usfx::layout::count_elements --
#   Purpose: count transistors, capacitors and resistors inside subckt NAME. Pure.
#   Arguments: text (netlist), name, cell (short name, for messages).
#   Result: dict devices (X or M elements whose model name contains "fet"),
#           caps (C elements), resistors (R elements).
proc ::usfx::layout::count_elements {text name cell} {
    set devices 0
    set caps 0
    set resistors 0
    foreach line [lrange [join_lines [subckt_text $text $name "extracted netlist" $cell]] 1 end] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [string toupper [string index [lindex $words 0] 0]] {
            C { incr caps }
            R { incr resistors }
            X - M {
                set model ""
                foreach w [lrange $words 1 end] {
                    if {[string first = $w] < 0} { set model $w }
                }
                if {[string match -nocase *fet* $model]} { incr devices }
            }
        }
    }
    return [dict create devices $devices caps $caps resistors $resistors]
}

# usfx::layout::parse_magic_log --
#   Purpose: read the USFX- lines the Magic template prints. Pure.
#   Arguments: text (Magic's log), cell (short name), log (log name for messages).
#   Result: dict name (cell Magic loaded), bbox {x1 y1 x2 y2} (internal units),
#           scale_um (um per internal unit). A script error, a missing USFX-DONE or
#           a missing FIXED_BBOX is an error {USFX LAYOUT} naming the cell and log.
proc ::usfx::layout::parse_magic_log {text cell log} {
    if {[regexp -line {^USFX-ERROR (.*)$} $text -> msg]} {
        ::usfx::fail LAYOUT "cell $cell: Magic failed: [string trim $msg] (see $log)"
    }
    if {![regexp -line {^USFX-DONE$} $text]} {
        ::usfx::fail LAYOUT "cell $cell: Magic did not finish its script (see $log)"
    }
    regexp -line {^USFX-CELL (\S+)} $text -> name
    if {![regexp -line {^USFX-BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $text -> x1 y1 x2 y2]} {
        ::usfx::fail LAYOUT "cell $cell: layout has no FIXED_BBOX (abutment box) (see $log)"
    }
    if {![regexp -line {^USFX-SCALE\s+(\S+)} $text -> scale]
        || ![string is double -strict $scale] || $scale <= 0} {
        ::usfx::fail LAYOUT "cell $cell: Magic gave no output scale (see $log)"
    }
    return [dict create name $name bbox [list $x1 $y1 $x2 $y2] scale_um $scale]
}

# usfx::layout::box_size --
#   Purpose: width, height and area of a box in Magic internal units. Pure.
#   Arguments: bbox {x1 y1 x2 y2}, scale_um (um per internal unit).
#   Result: dict width_um height_um (rounded to the 1 nm grid) area_um2
#           (their product, rounded to 1e-6 um^2).
proc ::usfx::layout::box_size {bbox scale_um} {
    lassign $bbox x1 y1 x2 y2
    set w [expr {round(($x2 - $x1) * $scale_um * 1000.0) / 1000.0}]
    set h [expr {round(($y2 - $y1) * $scale_um * 1000.0) / 1000.0}]
    set a [expr {round($w * $h * 1e6) / 1e6}]
    return [dict create width_um $w height_um $h area_um2 $a]
}

# usfx::layout::parse_lvs_report --
#   Purpose: verdict of a Netgen LVS report. Pure.
#   Arguments: text (the report Netgen wrote with lvs ... REPORT).
#   Result: dict status (match | mismatch), final (the last "Final result:" line),
#           and for a mismatch first (the first line that shows a difference:
#           **Mismatch**, a property difference "w circuit1: .. circuit2: ..",
#           the first fragment of a NET or DEVICE mismatch list prefixed with its
#           heading, no matching instance or pin, "do not match"; white space
#           collapsed). A report without a
#           "Final result:" line is an error {USFX TOOL}.
proc ::usfx::layout::parse_lvs_report {text} {
    set final ""
    set first ""
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^Final result:\s*(.*)$} $line]} {
            set final [string trim $line]
        }
        if {$first ne ""} continue
        if {[regexp {^(NET|DEVICE) mismatches:} $line -> section]} continue
        if {($section eq "NET" && [regexp {^Net: } $line])
            || ($section eq "DEVICE" && [regexp {^Instance: } $line])} {
            set first "$section mismatches: [regsub -all {\s+} [string trim $line] { }]"
        } elseif {[regexp {\*\*Mismatch\*\*|circuit1:.*circuit2:|no matching|\(no pin|do not match|failed} $line]} {
            set first [regsub -all {\s+} [string trim $line] { }]
        }
    }
    if {$final eq ""} {
        ::usfx::fail TOOL "Netgen report has no \"Final result:\" line"
    }
    set ok [regexp {^Final result:\s*Circuits match (uniquely|correctly)\.} $final]
    if {[string first "Property errors were found" $text] >= 0
        || [string first "**Mismatch**" $text] >= 0} {
        set ok 0
    }
    if {$ok} {
        return [dict create status match final $final]
    }
    if {$first eq ""} { set first $final }
    return [dict create status mismatch final $final first $first]
}

# usfx::layout::magic_script --
#   Purpose: fill in the Magic script template. Pure.
#   Arguments: template (text), rundir, mag (layout path), lvs, sim (netlist file names).
#   Result: script text.
proc ::usfx::layout::magic_script {template rundir mag lvs sim} {
    variable extresist_tolerance
    return [string map [list \
        @RUNDIR@ [list $rundir] @MAG@ [list $mag] \
        @LVS@ [list $lvs] @SIM@ [list $sim] @RTOL@ $extresist_tolerance] $template]
}

# ---------------------------------------------------------------------------
# Tool layer
# ---------------------------------------------------------------------------

# usfx::layout::read_text / write_text --
#   Purpose: whole-file read and write (UTF-8 text).
proc ::usfx::layout::read_text {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}
proc ::usfx::layout::write_text {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# usfx::layout::run_tool --
#   Purpose: run one external program with empty input, its output and errors to LOG.
#            Inside a coroutine (extract_all) it runs through a pipe and yields
#            until the program ends, so several cells run at once; otherwise it waits.
#   Arguments: what (tool name for messages), cell (short name), cmd (command list),
#              log (path).
#   Result: the program's exit code. A program that cannot be started is an error
#           {USFX TOOL} naming it and the cell.
proc ::usfx::layout::run_tool {what cell cmd log} {
    if {[info coroutine] eq ""} {
        set rc [catch {exec {*}$cmd << {} >& $log} msg opts]
    } else {
        set out [open $log w]
        if {[catch {open |[list {*}$cmd << {} 2>@1] r} ch]} {
            close $out
            ::usfx::fail TOOL "cell $cell: cannot start $what: $ch"
        }
        fconfigure $ch -blocking 0
        fileevent $ch readable [list [info coroutine]]
        while 1 {
            yield
            puts -nonewline $out [read $ch]
            if {[eof $ch]} break
        }
        fileevent $ch readable {}
        fconfigure $ch -blocking 1
        close $out
        set rc [catch {close $ch} msg opts]
    }
    if {!$rc} { return 0 }
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set status [lindex $code 2]
        if {$status == 127} {
            ::usfx::fail TOOL "cell $cell: $what not found (see [file tail $log])"
        }
        return $status
    }
    ::usfx::fail TOOL "cell $cell: cannot run $what: $msg"
}

# usfx::layout::extract --
#   Purpose: extract one hd cell from the kit's layout with Magic (batch), keeping
#            parasitic capacitors (cthresh 0) and the resistance of every net
#            (extresist all), write the stress distances sa/sb of every transistor on
#            its line (usfx::stress::annotate, from the cell's layout), and write a
#            simulation netlist and an LVS netlist whose .subckt port order is the kit
#            netlist's.
#   Arguments: -kit KITDICT (from usfx::kit::locate), -cell CELL (short name, e.g.
#              lpflow_isobufsrc_1), -dir RUNDIR (created if missing).
#   Result: dict cell (short name), subckt (full name), netlist (RUNDIR/<full>.spice,
#           with R and C elements, C in F suffix form, loads with the kit's models_file
#           .lib tt), lvs_netlist (RUNDIR/<full>.lvs.spice: the same transistors with
#           their sa/sb, no parasitic element; Netgen's input and the leakage decks'),
#           ports (kit order), width_um,
#           height_um, area_um2 (FIXED_BBOX abutment box = LEF SIZE), cap_count,
#           res_count (R elements of the simulation netlist), extresist_tolerance,
#           devices (transistors),
#           stress (one dict per transistor of the simulation netlist: name model
#           w_um l_um sa_um sb_um direction xc_um yc_um x y).
#   Files in RUNDIR: extract.tcl (Magic script), magic.log, <full>.ext, <full>.sim,
#           <full>.nodes, <full>.res.ext.
#   Errors: {USFX LAYOUT} for a cell without layout or kit netlist, a Magic failure,
#           ports that differ; {USFX TOOL} if Magic cannot be run.
proc ::usfx::layout::extract {args} {
    variable extresist_tolerance
    variable parasitics
    set o [::usfx::keys layout::extract $args {kit required cell required dir required}]
    set kit [dict get $o kit]
    set cell [dict get $o cell]
    set dir [file normalize [dict get $o dir]]
    set full [::usfx::cells::full_name [dict get $kit library] $cell]
    set mag [file join [dict get $kit mag_dir] $full.mag]
    if {![file isfile $mag]} {
        ::usfx::fail LAYOUT "cell $cell: the kit has no layout $full.mag"
    }
    set kitports [subckt_ports [read_text [dict get $kit cell_spice]] $full \
        [file tail [dict get $kit cell_spice]] $cell]
    file mkdir $dir
    set lvsname $full.lvs.spice
    set simname $full.spice
    set info [Magic $kit $cell $full $mag $dir $lvsname $simname]
    set out [dict create cell $cell subckt $full]
    set ann [Annotate $cell $full $kitports $mag $dir $info [list lvs_netlist $lvsname netlist $simname]]
    set out [dict merge $out [dict get $ann paths]]
    set stress [dict get $ann stress]
    set counts [dict get $ann counts]
    # Both netlists hold the same transistors with the same sa/sb.
    set shapes [lmap key {netlist lvs_netlist} {
        lsort [lmap d [dict get $stress $key] {
            list [dict get $d model] {*}[lmap k {w_um l_um sa_um sb_um} {format %.4f [dict get $d $k]}]
        }]
    }]
    if {[lindex $shapes 0] ne [lindex $shapes 1]} {
        ::usfx::fail LAYOUT "cell $cell: the simulation and LVS netlists differ in their transistors' W, L, sa or sb"
    }
    dict set out stress [dict get $stress netlist]
    set devices [dict get $counts lvs_netlist devices]
    if {$devices == 0} {
        ::usfx::fail LAYOUT "cell $cell: extraction found no transistors (see magic.log)"
    }
    if {[dict get $counts netlist devices] != $devices} {
        ::usfx::fail LAYOUT "cell $cell: simulation and LVS netlists differ in transistor count"
    }
    if {[dict get $counts lvs_netlist caps] != 0 || [dict get $counts lvs_netlist resistors] != 0} {
        ::usfx::fail LAYOUT "cell $cell: LVS netlist $lvsname has parasitics"
    }
    foreach p $parasitics {
        set n [dict get $counts netlist [dict get {r resistors c caps} $p]]
        if {$n == 0} {
            ::usfx::fail LAYOUT "cell $cell: simulation netlist $simname has no [string toupper $p] element (see magic.log)"
        }
    }
    dict set out ports $kitports
    set out [dict merge $out [box_size [dict get $info bbox] [dict get $info scale_um]]]
    dict set out cap_count [dict get $counts netlist caps]
    dict set out res_count [dict get $counts netlist resistors]
    dict set out extresist_tolerance $extresist_tolerance
    dict set out devices $devices
    return $out
}

# usfx::layout::Magic (internal) --
#   Purpose: extract's first stage: Magic in batch on the cell's layout (extract.tcl from
#            the template, magic.log), its log read and checked: it ran, loaded the cell and
#            wrote the cell's .ext in the run folder.
#   Arguments: kit, cell (short name), full (its full name), mag (the layout), dir (the
#              run folder), lvsname, simname (the netlists' file names).
#   Result: parse_magic_log's dict (name scale_um bbox ...). {USFX LAYOUT} as extract.
proc ::usfx::layout::Magic {kit cell full mag dir lvsname simname} {
    variable magic_template
    foreach f [list $lvsname $simname $full.ext $full.res.ext $full.sim $full.nodes] {
        file delete [file join $dir $f]
    }
    set script [file join $dir extract.tcl]
    write_text $script [magic_script [read_text $magic_template] $dir $mag $lvsname $simname]
    set log [file join $dir magic.log]
    # The kit's magicrc finds the technology through PDK_ROOT.
    set pdk_root [file dirname [dict get $kit dir]]
    set rc [run_tool magic $cell [list env PDK_ROOT=$pdk_root magic -dnull -noconsole \
        -rcfile [dict get $kit magicrc] $script] $log]
    set info [parse_magic_log [read_text $log] $cell magic.log]
    if {$rc != 0} {
        ::usfx::fail LAYOUT "cell $cell: Magic exited with code $rc (see magic.log)"
    }
    if {[dict get $info name] ne $full} {
        ::usfx::fail LAYOUT "cell $cell: Magic loaded [dict get $info name], not $full (see magic.log)"
    }
    # The template sets "extract path": Magic would otherwise write the .ext file
    # next to the kit's layout (into the PDK) when that folder is writable.
    if {![file isfile [file join $dir $full.ext]]} {
        ::usfx::fail LAYOUT "cell $cell: Magic wrote no $full.ext in the run folder (see magic.log)"
    }
    return $info
}

# usfx::layout::Annotate (internal) --
#   Purpose: extract's second stage: each netlist Magic wrote with the kit's port order
#            (set_ports) and every transistor's sa/sb (usfx::stress::annotate; the
#            simulation netlist's nodes named by the .res.ext, the LVS netlist's by the
#            .ext), written back when changed, its elements counted.
#   Arguments: cell, full, kitports (the kit netlist's port order), mag, dir, info
#              (Magic's), names (dict key -> file name: the keys
#              lvs_netlist and netlist, in that order).
#   Result: dict paths (key -> path) stress (key -> the transistors' dicts) counts (key ->
#           count_elements's dict). {USFX LAYOUT} for a file Magic did not write or a
#           transistor without sa/sb.
proc ::usfx::layout::Annotate {cell full kitports mag dir info names} {
    variable stress_keys
    set out [dict create]
    foreach {key name} $names {
        set path [file join $dir $name]
        if {![file isfile $path]} {
            ::usfx::fail LAYOUT "cell $cell: Magic wrote no $name (see magic.log)"
        }
        set text [read_text $path]
        set fixed [set_ports $text $full $kitports $cell]
        # sa/sb on every transistor: the simulation netlist's nodes are named by the
        # .res.ext (each device terminal a node of its own), the LVS netlist's by the .ext.
        set ext [file join $dir [expr {$key eq "netlist" ? "$full.res.ext" : "$full.ext"}]]
        if {![file isfile $ext]} {
            ::usfx::fail LAYOUT "cell $cell: Magic wrote no [file tail $ext] (see magic.log)"
        }
        set st [::usfx::stress::annotate -text $fixed -subckt $full -cell $cell \
            -mag [read_text $mag] -ext [read_text $ext] -scale_um [dict get $info scale_um]]
        set fixed [dict get $st text]
        dict set stress $key [dict get $st devices]
        if {$fixed ne $text} { write_text $path $fixed }
        dict set counts $key [count_elements $fixed $full $cell]
        dict set out $key $path
        set bare [::usfx::stress::missing [subckt_text $fixed $full $name $cell] $stress_keys]
        if {[llength $bare]} {
            ::usfx::fail LAYOUT "cell $cell: transistors without [join $stress_keys /] in $name: [join $bare {, }]"
        }
    }
    return [dict create paths $out stress $stress counts $counts]
}

# usfx::layout::lvs --
#   Purpose: compare an extracted LVS netlist with the kit's netlist of the cell
#            using Netgen in batch with the kit's netgen_setup.
#   Arguments: -kit KITDICT, -cell CELL (short name), -netlist LVS_NETLIST (from
#              extract), -dir RUNDIR; -reference FILE (optional: a SPICE file holding
#              the cell's subckt, instead of the kit's cell_spice).
#   Result: dict cell, status match, report (path of RUNDIR/<full>.lvs.rpt).
#   Files in RUNDIR: <full>.ref.spice (the reference subckt), netgen.log, the report.
#   Errors: a mismatch (devices, nets, pins, W/L beyond Netgen's tolerance) is
#           {USFX LVS} "LVS mismatch for cell CELL (see REPORT): FIRST LINE" with
#           REPORT relative to RUNDIR; Netgen leaving no report or verdict is
#           {USFX TOOL}; a missing reference subckt is {USFX LAYOUT}.
proc ::usfx::layout::lvs {args} {
    set o [::usfx::keys layout::lvs $args {
        kit required cell required netlist required dir required reference {default {}}}]
    set kit [dict get $o kit]
    set cell [dict get $o cell]
    set netlist [file normalize [dict get $o netlist]]
    set dir [file normalize [dict get $o dir]]
    set full [::usfx::cells::full_name [dict get $kit library] $cell]
    set source [dict get $o reference]
    if {$source eq ""} { set source [dict get $kit cell_spice] }
    if {![file isfile $source]} {
        ::usfx::fail LAYOUT "cell $cell: no reference netlist [file tail $source]"
    }
    if {![file isfile $netlist]} {
        ::usfx::fail LAYOUT "cell $cell: no extracted netlist [file tail $netlist]"
    }
    file mkdir $dir
    set ref [file join $dir $full.ref.spice]
    write_text $ref [subckt_text [read_text $source] $full [file tail $source] $cell]
    set rptname $full.lvs.rpt
    set report [file join $dir $rptname]
    file delete $report
    set log [file join $dir netgen.log]
    run_tool netgen $cell [list netgen -batch lvs [list $netlist $full] [list $ref $full] \
        [dict get $kit netgen_setup] $report] $log
    if {![file isfile $report]} {
        ::usfx::fail TOOL "cell $cell: Netgen wrote no report (see netgen.log)"
    }
    if {[catch {parse_lvs_report [read_text $report]} verdict opts]} {
        ::usfx::fail TOOL "cell $cell: $verdict (see $rptname)"
    }
    if {[dict get $verdict status] ne "match"} {
        ::usfx::fail LVS "LVS mismatch for cell $cell (see $rptname): [dict get $verdict first]"
    }
    return [dict create cell $cell status match report $report]
}

# usfx::layout::plain --
#   Purpose: the kit's plain netlist of a cell (libs.ref's spice file: transistors only,
#            no parasitic element, no sa/sb), as the cell's netlist for characterisation.
#            Reads the kit's file; runs no tool.
#   Arguments: -kit KITDICT (from usfx::kit::locate), -cell CELL (short name).
#   Result: dict cell, subckt (full name), netlist and lvs_netlist (both the kit's spice
#           file: the one netlist of the cell, for its transients and its DC operating
#           points), ports (the subckt's, in order), devices (transistors).
#   Errors: {USFX LAYOUT} for a cell the file has no subckt of, or one with no
#           transistor.
proc ::usfx::layout::plain {args} {
    set o [::usfx::keys layout::plain $args {kit required cell required}]
    set kit [dict get $o kit]
    set cell [dict get $o cell]
    set full [::usfx::cells::full_name [dict get $kit library] $cell]
    set path [dict get $kit cell_spice]
    set text [read_text $path]
    set ports [subckt_ports $text $full [file tail $path] $cell]
    set devices [dict get [count_elements $text $full $cell] devices]
    if {$devices == 0} {
        ::usfx::fail LAYOUT "cell $cell: the kit's plain netlist [file tail $path] has no transistor in $full"
    }
    return [dict create cell $cell subckt $full netlist $path lvs_netlist $path ports $ports devices $devices]
}

# usfx::layout::extract_all --
#   Purpose: extract and LVS-check several cells, each in its own folder DIR/CELL,
#            at most WORKERS Magic/Netgen processes at once.
#   Arguments: -kit KITDICT, -cells LIST (short names), -dir DIR, -workers N
#              (default 1).
#   Result: dict CELL -> (extract's dict plus lvs (match) and report (path)).
#   Errors: after every started cell has ended, the error of the first failing cell
#           in LIST order is raised again with its own code.
proc ::usfx::layout::extract_all {args} {
    variable pool
    variable pool_event
    variable job_count
    set o [::usfx::keys layout::extract_all $args {
        kit required cells required dir required workers {default 1}}]
    set workers [::usfx::number "layout::extract_all workers" [dict get $o workers] {1 {}}]
    if {$workers != int($workers)} {
        ::usfx::fail ARGS "layout::extract_all workers: $workers is not a whole number"
    }
    set cells [dict get $o cells]
    if {[llength [lsort -unique $cells]] != [llength $cells]} {
        ::usfx::fail ARGS "layout::extract_all: a cell is listed twice in {$cells}"
    }
    if {[dict size $pool]} {
        ::usfx::fail ARGS "layout::extract_all: already running"
    }
    set kit [dict get $o kit]
    set dir [file normalize [dict get $o dir]]
    set pool [dict create running 0 done {}]
    set queue $cells
    try {
        while 1 {
            while {[dict get $pool running] < $workers && [llength $queue]} {
                set queue [lassign $queue cell]
                dict incr pool running
                coroutine ::usfx::layout::job[incr job_count] \
                    ::usfx::layout::CellJob $kit $cell [file join $dir $cell]
            }
            if {[dict get $pool running] == 0 && ![llength $queue]} break
            if {[dict get $pool running] < $workers && [llength $queue]} continue
            vwait ::usfx::layout::pool_event
        }
        set done [dict get $pool done]
    } finally {
        set pool [dict create]
    }
    set out [dict create]
    foreach cell $cells {
        lassign [dict get $done $cell] rc value opts
        if {$rc} {
            return -options [dict remove $opts -level] -level 1 $value
        }
        dict set out $cell $value
    }
    return $out
}

# usfx::layout::CellJob --
#   Purpose: body of one extract_all coroutine: extract, then LVS, into DIR.
#   Result: none; stores {rc value options} in the pool under the cell.
proc ::usfx::layout::CellJob {kit cell dir} {
    variable pool
    variable pool_event
    set rc [catch {
        set ex [extract -kit $kit -cell $cell -dir $dir]
        set lv [lvs -kit $kit -cell $cell -netlist [dict get $ex lvs_netlist] -dir $dir]
        dict set ex lvs [dict get $lv status]
        dict set ex report [dict get $lv report]
        set ex
    } value opts]
    dict set pool done $cell [list $rc $value $opts]
    dict incr pool running -1
    set pool_event 1
    return
}

package provide usfx::layout 0.1
