# sta.tcl -- the thin layer that runs OpenSTA and Yosys on written models.
#
# Each run writes its script and log into a run folder the caller names, runs the tool
# there and judges the run by its log:
#   read_check      OpenSTA reads Liberty, Verilog and optionally SPEF and SDF; any log
#                   line with "error" or "warning" (any case) fails {USFX STA}.
#   report_arrivals as read_check, then the min and max arrival at pins (ps).
#   yosys_map       Yosys synthesises a design onto Liberty cells; an error or a cell
#                   left unmapped ($...) fails {USFX YOSYS}.
#
# OpenSTA (3.1.0 here): `sta -no_init -no_splash -threads 1 -exit SCRIPT`. An error in
# the script stops it with status 1. Min/max parasitics: `read_spef -max F` and
# `read_spef -min F` annotate only that side of the analysis (no -min/-max: both).
# SDF triples (min::max): see sdf.tcl; `read_sdf F` with the default analysis type
# gives -path_delay min the min field and max the max field.
#
# Yosys: run with TMPDIR=/tmp and TERM=xterm (ABC hangs where TERM is unset or "dumb"
# and TMPDIR is long). ABC refuses a library without an inverter ("ABC failed with
# status B", as reported to the project) and, checked here, one with fewer than three
# combinational cell classes ("Library with only 2 cell classes cannot be used"). Yosys 0.69's dfflibmap maps $_DLATCH_P_ onto a
# Liberty latch cell (latch group with enable/data_in).

package require usfx::util

namespace eval ::usfx::sta {
    # Executables; the tests and the flow find them on PATH.
    variable sta_exe sta
    variable yosys_exe yosys
}

# usfx::sta::Exe --
#   Purpose: the full path of an executable, or {USFX code} naming it.
proc ::usfx::sta::Exe {name code} {
    set path [auto_execok $name]
    if {$path eq ""} {
        ::usfx::fail $code "[string tolower $code]: $name not found on PATH"
    }
    return [lindex $path 0]
}

# usfx::sta::ReadText --
#   Purpose: the text of a file ("" if it does not exist).
proc ::usfx::sta::ReadText {path} {
    if {![file exists $path]} { return "" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# usfx::sta::Run --
#   Purpose: run a command in a folder with stdout and stderr into a log; restore the
#            environment and folder afterwards. No time limit: Usfx limits work by
#            count, never by seconds.
#   Arguments: dir, log (path), cmd (list), env (dict of variables to set for the run).
#   Result: "" on success, else how the run failed ("exited with status N",
#           "killed by SIGNAL", "could not be started: ...");
#           the failure is also appended to the log as an "Error:" line.
proc ::usfx::sta::Run {dir log cmd env} {
    set exe [file tail [lindex $cmd 0]]
    set saved [dict create]
    dict for {k v} $env {
        if {[info exists ::env($k)]} { dict set saved $k [list 1 $::env($k)] } else { dict set saved $k {0 {}} }
        set ::env($k) $v
    }
    set here [pwd]
    cd $dir
    set how ""
    try {
        exec {*}$cmd >& $log < /dev/null
    } trap CHILDSTATUS {msg opts} {
        set how "exited with status [lindex [dict get $opts -errorcode] 2]"
    } trap CHILDKILLED {msg opts} {
        set how "killed by [lindex [dict get $opts -errorcode] 2]"
    } on error {msg opts} {
        set how "could not be started: $msg"
    } finally {
        cd $here
        dict for {k s} $saved {
            lassign $s had v
            if {$had} { set ::env($k) $v } else { unset -nocomplain ::env($k) }
        }
    }
    if {$how ne ""} {
        set fh [open $log a]
        puts $fh "Error: $exe $how"
        close $fh
    }
    return $how
}

# usfx::sta::FirstBadLine --
#   Purpose: the first line of a log that holds "error" or "warning" (any case). Pure.
#   Arguments: text.
#   Result: the line, or "" if there is none.
proc ::usfx::sta::FirstBadLine {text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {error|warning} $line]} { return $line }
    }
    return ""
}

# usfx::sta::Script --
#   Purpose: the OpenSTA script that reads the models. Pure.
#   Arguments: opts (dict from read_check's keys).
#   Result: script text (one command a line, file names list-quoted).
proc ::usfx::sta::Script {opts} {
    set s "# OpenSTA script written by Usfx (lib/usfx/sta.tcl).\n"
    foreach lib [dict get $opts liberty] {
        append s [list read_liberty [file normalize $lib]] \n
    }
    set verilog [dict get $opts verilog]
    set top [dict get $opts top]
    set spef [dict get $opts spef]
    set spef_min [dict get $opts spef_min]
    if {$verilog ne "" && $top eq ""} {
        ::usfx::fail ARGS "usfx::sta::read_check: -verilog needs -top"
    }
    if {$verilog eq "" && ($top ne "" || $spef ne "" || $spef_min ne ""
                           || [dict get $opts sdf] ne "")} {
        ::usfx::fail ARGS "usfx::sta::read_check: -top, -spef, -spef_min and -sdf need -verilog"
    }
    if {$spef_min ne "" && $spef eq ""} {
        ::usfx::fail ARGS "usfx::sta::read_check: -spef_min needs -spef (the max parasitics)"
    }
    if {$verilog ne ""} {
        append s [list read_verilog [file normalize $verilog]] \n
        append s [list link_design $top] \n
    }
    if {$spef ne "" && $spef_min ne ""} {
        append s [list read_spef -max [file normalize $spef]] \n
        append s [list read_spef -min [file normalize $spef_min]] \n
    } elseif {$spef ne ""} {
        append s [list read_spef [file normalize $spef]] \n
    }
    if {[dict get $opts sdf] ne ""} {
        append s [list read_sdf [file normalize [dict get $opts sdf]]] \n
    }
    if {[dict get $opts commands] ne ""} {
        append s [dict get $opts commands] \n
    }
    return $s
}

# usfx::sta::read_check --
#   Purpose: have OpenSTA read Liberty, Verilog and optionally SPEF and SDF, then run
#            extra commands; judge the run by its log.
#   Arguments: -dir RUNDIR (created if missing; sta.tcl and sta.log are written there)
#              -liberty {LIB ...} ?-verilog V -top T? ?-spef S? ?-spef_min S2?
#              ?-sdf D? ?-commands TCL?
#              Without -verilog only the Liberty files are read (and -commands run).
#              With -spef_min, -spef is read with -max and -spef_min with -min; with
#              -spef alone, it is read for both.
#   Result: dict log PATH text LOGTEXT. {USFX STA} naming a model file that is not
#           there (before the run), or the log and its first line with "error" or
#           "warning" (any case); a run that failed, crashed or timed out always has such
#           a line (Run appends one).
proc ::usfx::sta::read_check {args} {
    variable sta_exe
    set o [::usfx::keys usfx::sta::read_check $args {
        dir required liberty required verilog {default {}} top {default {}}
        spef {default {}} spef_min {default {}} sdf {default {}}
        commands {default {}}
    }]
    set exe [Exe $sta_exe STA]
    # Every model named must be there: a missing file is named before OpenSTA runs.
    foreach key {liberty verilog spef spef_min sdf} {
        foreach f [expr {$key eq "liberty" ? [dict get $o $key] : [list [dict get $o $key]]}] {
            if {$f ne "" && ![file isfile $f]} {
                ::usfx::fail STA "sta: -$key file $f is not there"
            }
        }
    }
    set dir [file normalize [dict get $o dir]]
    file mkdir $dir
    set script [file join $dir sta.tcl]
    set log [file join $dir sta.log]
    ::usfx::write_text $script [Script $o]
    set how [Run $dir $log [list $exe -no_init -no_splash -threads 1 -exit $script] {}]
    set text [ReadText $log]
    set bad [FirstBadLine $text]
    if {$bad ne ""} {
        ::usfx::fail STA "sta: $log: $bad"
    }
    if {$how ne ""} {
        ::usfx::fail STA "sta: $log: sta $how"
    }
    return [dict create log $log text $text]
}

# usfx::sta::report_arrivals --
#   Purpose: read the models as read_check, then report the min and max arrival at
#            each of the given pins (the constraints come from -commands, e.g.
#            create_clock and set_input_delay).
#   Arguments: as read_check, plus -pins {PIN ...} (hierarchical pin or port names).
#   Result: dict PIN -> dict min_rise min_fall max_rise max_fall (ps).
#           {USFX STA} as read_check, or naming a pin without an arrival (none
#           reported, or one of its four not a finite number: inf, nan, a word), a pin
#           reported twice or not asked for, and an arrival line it cannot parse.
proc ::usfx::sta::report_arrivals {args} {
    set o [::usfx::keys usfx::sta::report_arrivals $args {
        dir required liberty required verilog required top required
        spef {default {}} spef_min {default {}} sdf {default {}}
        commands {default {}} pins required
    }]
    set cmds [dict get $o commands]
    # Times in ps whatever the Liberty's time_unit. Arrivals are asked for after a full
    # timing update: OpenSTA 3.1.0 crashes (SIGSEGV) on get_property arrival_* before
    # one when parasitics are read.
    append cmds "\nset_cmd_units -time ps\n"
    append cmds "report_checks -path_delay min_max -unconstrained -format end\n"
    foreach pin [dict get $o pins] {
        # "inst/pin" is an instance pin, a bare name a top port.
        set get [expr {[string first / $pin] >= 0 ? "get_pins" : "get_ports"}]
        set obj "\[$get [list $pin]\]"
        set line "puts \"USFX_ARRIVAL $pin"
        foreach prop {arrival_min_rise arrival_min_fall arrival_max_rise arrival_max_fall} {
            append line " \[get_property $obj $prop\]"
        }
        append cmds "$line\"\n"
    }
    set pins [dict get $o pins]
    dict unset o pins
    dict set o commands $cmds
    set run [read_check {*}[concat {*}[lmap {k v} $o {list -$k $v}]]]
    set out [dict create]
    foreach line [split [dict get $run text] \n] {
        if {![string match USFX_ARRIVAL* $line]} continue
        if {![regexp {^USFX_ARRIVAL (\S+) (\S+) (\S+) (\S+) (\S+)\s*$} $line -> pin a b c d]} {
            ::usfx::fail STA "sta: [dict get $run log]: unparsed arrival line \"$line\""
        }
        if {$pin ni $pins} {
            ::usfx::fail STA "sta: [dict get $run log]: an arrival for pin $pin, which was not asked for"
        }
        if {[dict exists $out $pin]} {
            ::usfx::fail STA "sta: [dict get $run log]: pin $pin reported twice"
        }
        foreach v [list $a $b $c $d] prop {min_rise min_fall max_rise max_fall} {
            # A finite number only: "inf" (no path), "nan" and words are no arrival.
            if {![::usfx::finite $v]} {
                ::usfx::fail STA "sta: [dict get $run log]: pin $pin has no $prop arrival ($v)"
            }
        }
        dict set out $pin [dict create min_rise [expr {double($a)}] min_fall [expr {double($b)}] \
                               max_rise [expr {double($c)}] max_fall [expr {double($d)}]]
    }
    foreach pin $pins {
        if {![dict exists $out $pin]} {
            ::usfx::fail STA "sta: [dict get $run log]: no arrival reported for pin $pin"
        }
    }
    return $out
}

# usfx::sta::YosysScript --
#   Purpose: the Yosys script that maps a design onto Liberty cells. Pure.
#   Arguments: libs (list), designs (list of Verilog files), top, stat (path of the
#              JSON statistics), netlist (path of the mapped Verilog).
#   Result: script text.
proc ::usfx::sta::YosysScript {libs designs top stat netlist} {
    foreach f [concat $libs $designs [list $stat $netlist]] {
        if {[regexp {[\s"]} $f]} {
            ::usfx::fail ARGS "usfx::sta::yosys_map: path with a blank or quote: \"$f\""
        }
    }
    set l ""
    foreach lib $libs { append l " -liberty [file normalize $lib]" }
    set s "# Yosys script written by Usfx (lib/usfx/sta.tcl).\n"
    foreach d $designs { append s "read_verilog [file normalize $d]\n" }
    append s "synth -top $top\n"
    append s "dfflibmap$l\n"
    append s "abc$l\n"
    append s "opt_clean\n"
    append s "tee -q -o $stat stat -json$l\n"
    append s "write_verilog -noattr $netlist\n"
    return $s
}

# usfx::sta::yosys_map --
#   Purpose: synthesise a design with Yosys onto the cells of Liberty files.
#   Arguments: -dir RUNDIR (created if missing; yosys.ys, yosys.log, yosys.out,
#              stat.json and mapped.v are written there) -liberty {LIB ...} -design {VFILE ...}
#              -top T
#   Result: dict cells {CELL COUNT ...} (sorted by cell name) area_um2 AREA
#           netlist PATH log PATH. {USFX YOSYS} naming the log and its first ERROR
#           line, how the run failed (status, signal), or the cells left
#           unmapped. Warnings (e.g. "Latch inferred") do not fail the run.
proc ::usfx::sta::yosys_map {args} {
    variable yosys_exe
    set o [::usfx::keys usfx::sta::yosys_map $args {
        dir required liberty required design required top required
    }]
    package require json
    set exe [Exe $yosys_exe YOSYS]
    set dir [file normalize [dict get $o dir]]
    file mkdir $dir
    set script [file join $dir yosys.ys]
    set log [file join $dir yosys.log]
    set stat [file join $dir stat.json]
    set netlist [file join $dir mapped.v]
    file delete -force $stat $netlist
    ::usfx::write_text $script [YosysScript [dict get $o liberty] [dict get $o design] \
                           [dict get $o top] $stat $netlist]
    set env [dict create TMPDIR /tmp]
    if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} {
        dict set env TERM xterm
    }
    set outfile [file join $dir yosys.out]
    set how [Run $dir $outfile [list $exe -q -l $log -s $script] $env]
    # -l writes the full log; yosys.out holds what -q still prints (warnings, errors).
    set text "[ReadText $outfile]\n[ReadText $log]"
    foreach line [split $text \n] {
        if {[regexp {^(ERROR|ABC: Error)} $line]} {
            ::usfx::fail YOSYS "yosys: $log: $line"
        }
    }
    if {$how ne ""} {
        ::usfx::fail YOSYS "yosys: $log: yosys $how"
    }
    if {![file exists $stat]} {
        ::usfx::fail YOSYS "yosys: $log: no statistics written ($stat)"
    }
    set js [::json::json2dict [ReadText $stat]]
    if {![dict exists $js design num_cells_by_type]} {
        ::usfx::fail YOSYS "yosys: $stat: no design cell counts"
    }
    set cells [dict get $js design num_cells_by_type]
    set out [dict create]
    set unmapped {}
    foreach name [lsort [dict keys $cells]] {
        if {[string index $name 0] eq "\$"} { lappend unmapped $name }
        dict set out $name [dict get $cells $name]
    }
    if {[llength $unmapped]} {
        ::usfx::fail YOSYS "yosys: $log: cells left unmapped: [join $unmapped {, }]"
    }
    set area 0.0
    if {[dict exists $js design area]} { set area [expr {double([dict get $js design area])}] }
    return [dict create cells $out area_um2 $area netlist $netlist log $log]
}

# usfx::sta::yosys_read --
#   Purpose: have Yosys read Liberty files as an integrator's flow does before mapping:
#            read_liberty of each (every cell imported as a module with its function,
#            a latch or flip-flop with its group), then list the modules.
#   Arguments: -dir RUNDIR (created if missing; read.ys, read.log and read.out are
#              written there) -liberty {LIB ...}
#   Result: dict cells (the modules read, sorted) log PATH. {USFX YOSYS} naming the log
#           and its first line with "error" or "warning" (any case), how the run failed
#           (status, signal), or a library that gave no module.
proc ::usfx::sta::yosys_read {args} {
    variable yosys_exe
    set o [::usfx::keys usfx::sta::yosys_read $args {dir required liberty required}]
    set exe [Exe $yosys_exe YOSYS]
    set dir [file normalize [dict get $o dir]]
    file mkdir $dir
    set script [file join $dir read.ys]
    set log [file join $dir read.log]
    set s "# Yosys script written by Usfx (lib/usfx/sta.tcl).\n"
    foreach lib [dict get $o liberty] {
        if {[regexp {[\s"]} $lib]} { ::usfx::fail ARGS "usfx::sta::yosys_read: path with a blank or quote: \"$lib\"" }
        if {![file exists $lib]} { ::usfx::fail YOSYS "yosys: no Liberty $lib" }
        append s "read_liberty [file normalize $lib]\n"
    }
    append s "ls\n"
    ::usfx::write_text $script $s
    set env [dict create TMPDIR /tmp]
    if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} { dict set env TERM xterm }
    set outfile [file join $dir read.out]
    set how [Run $dir $outfile [list $exe -q -l $log -s $script] $env]
    set text "[ReadText $outfile]\n[ReadText $log]"
    foreach line [split $text \n] {
        if {[regexp -nocase {error|warning} $line]} { ::usfx::fail YOSYS "yosys: $log: $line" }
    }
    if {$how ne ""} { ::usfx::fail YOSYS "yosys: $log: yosys $how" }
    set cells {}
    set in 0
    foreach line [split [ReadText $log] \n] {
        if {[regexp {^\d+ modules:$} [string trim $line]]} { set in 1; continue }
        if {$in} {
            if {[string trim $line] eq ""} { if {[llength $cells]} { set in 0 }; continue }
            lappend cells [string trim $line]
        }
    }
    if {![llength $cells]} { ::usfx::fail YOSYS "yosys: $log: no cell read" }
    return [dict create cells [lsort $cells] log $log]
}

package provide usfx::sta 0.1
