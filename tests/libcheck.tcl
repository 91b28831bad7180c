# libcheck.tcl -- an independent check of a written Liberty, entry type by entry type,
# against ngspice runs of this file's own decks (issue 6).
#
# What is read: the Liberty TEXT (tests/libread.tcl), in the units its header declares,
# with its own thresholds (input/output_threshold_pct, slew_lower/upper, derate),
# nom_voltage, nom_temperature and default_max_transition. What is simulated: the netlist
# the Liberty was characterised from (the CI job's extracted netlists, its result's
# `cells`; the kit's plain netlist for the Liberty of tests/cases/), with the kit's
# model set (its discrete models, libs.tech/ngspice) at tt, VPWR VPB KAPWR at nom_voltage and VGND VNB at 0. Nothing comes
# from lib/usfx's deck templates or measurement code: the decks are written here, one
# ngspice process per deck with many copies of the cell in it, and measured by ngspice's
# own `meas` (TRIG/TARG, FIND AT, MAX/MIN, INTEG) and `op`. Only ON-GRID points of the
# Liberty are checked (no interpolation).
#
# Entry types, their checks and tolerances (numbers measured on this machine, 2026-12,
# ngspice 45):
#  a) delay arcs (combinational, rising_edge): cell_rise cell_fall rise_transition
#     fall_transition at two grid points per arc (the one where the delays of the two
#     edges differ most, the one where the transitions differ most, or the first point
#     if those coincide; for the full sample the first of these among the points the CI
#     Liberty does not hold) and timing_sense from the edges the runs make. Tolerance 1% of
#     the run: two implementations on the same netlist differ by the time step and the
#     crossing interpolation only. Measured against a CI job's 3x3 tables (extracted):
#     clkinvkapwr_1 at most 0.16% (23 ps, 26 fF), isobufsrc_8 at most 0.33% except its
#     fall_transition at 44.5 fF, where the job's value is 0.9-1.4% above this deck's
#     (the characteriser steps 10 ps at that load on a 53 ps edge; this deck at 4, 2 and
#     1 ps agrees within 0.15% there). The closest rise/fall pair a swap must separate is
#     clkinvkapwr_1's transitions, 7-10% apart at their best points.
#  b) setup_falling / hold_falling of D against SLEEP_B (criterion: the push-out of
#     violation_delay_degrade_pct, the kit's 10%, read from the arc when it is written):
#     a Liberty value c agrees when the run at c + delta passes and the run at c - delta
#     fails, at a fixed subset of each table (its first and last point; for the full
#     sample the table's points the CI Liberty does not hold, first and last of them),
#     both D edges, Q loaded with the characteriser's 3.43455 fF. delta = 2 ps: this
#     deck's bisected boundaries move by at most 0.08 ps between steps of 2 ps and
#     0.5 ps (0.19 ps from 1 ps, whose brackets were wider), and the characteriser's
#     bisection (10 rounds) closes to 0.75 ps or less (0.33 ps at the CI sample's 500/500
#     ps, 0.73 ps at 1500/1500 ps): 2 ps is over twice their sum, and
#     still catches setup taken for hold (the window setup + hold is 16 ps or more) and a
#     factor of 2 on any value above 4 ps.
#  c) min_pulse_width of SLEEP_B (rise_constraint, a high pulse): w agrees when the run
#     at w + delta passes for both data values and the run at w - delta fails for one of
#     them (w itself is a bisection's last passing point: within noise of failing); a w
#     at the triangle pulse (the two ramps meeting, within 0.05 ps) must pass; between
#     the triangle and triangle + delta, w + delta must pass and the triangle fail.
#  d) pin capacitance: the charge into the pin over its ramp (INTEG) / VDD, rise and fall
#     and their mean, every input of every cell (the project's rule: 122.4745 ps ramp,
#     2 fF on the outputs, the other inputs as charlib's plan gives them). Tolerance
#     0.5% (measured 0.02% against the CI job's values); the closest rise/fall pair a swap
#     must separate is clkinvkapwr_1's A, 2.9% apart.
#  e) max_capacitance: at the Liberty's max_capacitance, driven at the largest index_1
#     slew of its arcs, the limiting output transition equals default_max_transition
#     within 0.5%: the transition is linear in the load there (isobufsrc_1 at 1.5 ns:
#     19.9 and 20.0 ps/fF over 68.5-70 fF), so interpolating between sweep loads 9%
#     apart and rounding down to 0.001 fF move it by under 0.1%, and this deck's runs at
#     5 ps, 1 ps and 0.25 ps agree within 0.01 ps. Where max_capacitance is the largest
#     index_2 load, the transition there must be below max_transition.
#  f) leakage_power: one `op` of one copy per state, each supply port on its own source;
#     power = the sum of V*I the supplies deliver; the latch's closed states are chosen
#     by .nodeset (Q and the storage node) and checked on Q. Every `when` state of each
#     cell and cell_leakage_power (the mean of the states) within 1% or 2e-6 nW. Solver
#     options gmin 1e-20 S, abstol 1e-16 A, reltol 1e-5: every value moved by at most
#     0.01% between these and (1e-18, 1e-15, 1e-5) or (1e-18, 1e-15, 1e-4); reltol 1e-6
#     does not converge (the op falls back to a transient, which this check refuses).
#  g) structure: voltage_map names and values, the pg_pin set = the netlist's supply
#     ports with their pg_type, related_power_pin (KAPWR on the kapwr cells, else VPWR)
#     and related_ground_pin (VGND) on every signal pin; every arc, constraint and state
#     a complete Liberty must hold.
#  h) mutations (mutate, below): a read Liberty with one entry altered, for the tests of
#     this check's reach (tests/flow-libcheck.test: each is reported on its cell and entry and
#     nowhere else). The planted faults of Usfx's code are patches, not these
#     (tests/faults/list.tcl).
#
# The procs here are sourced by tests/flow-libcheck.test (the CI job's Liberty and the full
# sample) and tests/repo-faults.test (the Liberties of the planted faults); the caller sources
# common.tcl first and may set ::scratch (the decks' folder) before sourcing this file.
#
# Which Liberty: the CI job's (`[dict get [::job] files liberty]`, every cell on the
# job's extracted netlists) and the committed full sample at points the CI Liberty does
# not hold, every entry type of both (libcheck-job-complete fails a Liberty that lacks
# one). tests/cases/libcheck_plain.lib is a reader fixture only.
#
# Cost: one ngspice process per deck, two at a time (the longest first); per netlist
# source one deck for the leakage of every cell, one for the pin capacitances of every
# cell, one for the max_capacitance probes of every cell, one per cell for its delay
# probes, one for the latch's constraints and one for its pulse widths; every Liberty
# and mutant checked on that source shares them (prepare). Limits by count. Measured
# (2 of 8 shared cores, other sessions running): 2 min 39 s for the file on a CI job
# whose Liberty holds every entry type (12 decks, 148 s of ngspice).
source [file join [file dirname [info script]] libread.tcl]
package require usfx::kit

if {![info exists ::scratch]} {
    set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                       usfx-libcheck-[pid]]
}

# ---------------------------------------------------------------------------
# The cells, as this check knows them (written here, not taken from usfx::charlib)
# ---------------------------------------------------------------------------
# arcs: {related_pin pin timing_type side}: side = the other inputs at their
#   non-controlling values while related_pin switches (SLEEP=0 for A->X, A=1 for
#   isobufsrc's and inputiso0p's SLEEP->X, A=0 for inputiso1p's; the latch transparent
#   for D->Q; its rising_edge arc has a sequence of its own, see arc_copy);
# caps: pin -> the other inputs while that pin ramps (the project's rule, charlib's plan
#   `caps`; libcheck-plan-1 holds the two equal);
# outputs; power: every signal pin's related_power_pin; latch: enable, data, the storage
#   node (state) and whether it holds Q (state_sense 1) or !Q (0).
set ::facts {
    lpflow_inputiso0p_1 {
        outputs X power VPWR
        arcs {{A X combinational {SLEEP 0}} {SLEEP X combinational {A 1}}}
        caps {A {SLEEP 0} SLEEP {A 1}}
    }
    lpflow_inputiso1p_1 {
        outputs X power VPWR
        arcs {{A X combinational {SLEEP 0}} {SLEEP X combinational {A 0}}}
        caps {A {SLEEP 0} SLEEP {A 0}}
    }
    lpflow_isobufsrc_1 {
        outputs X power VPWR
        arcs {{A X combinational {SLEEP 0}} {SLEEP X combinational {A 1}}}
        caps {A {SLEEP 0} SLEEP {A 1}}
    }
    lpflow_isobufsrc_8 {
        outputs X power VPWR
        arcs {{A X combinational {SLEEP 0}} {SLEEP X combinational {A 1}}}
        caps {A {SLEEP 0} SLEEP {A 1}}
    }
    lpflow_clkbufkapwr_4 {
        outputs X power KAPWR
        arcs {{A X combinational {}}}
        caps {A {}}
    }
    lpflow_inputisolatch_1 {
        outputs Q power VPWR
        arcs {{D Q combinational {SLEEP_B 1}} {SLEEP_B Q rising_edge {}}}
        caps {D {SLEEP_B 1} SLEEP_B {D 1}}
        latch {enable SLEEP_B data D state a_476_47# state_sense 0}
    }
    lpflow_bleeder_1 {
        outputs {} power VPWR
        arcs {}
        caps {SHORT {}}
    }
    lpflow_clkinvkapwr_1 {
        outputs Y power KAPWR
        arcs {{A Y combinational {}}}
        caps {A {}}
    }
}
set ::all_cells [dict keys $::facts]
# Supply ports: the node each is tied to (vdd: nom_voltage) and the pg_type it must have.
set ::supplies {VPWR vdd VPB vdd KAPWR vdd VGND 0 VNB 0}
set ::pg_types {VPWR primary_power VGND primary_ground VPB nwell VNB pwell KAPWR backup_power}

proc fact {cell key} {
    if {![dict exists $::facts $cell]} { error "libcheck: no facts for cell $cell" }
    if {![dict exists $::facts $cell $key]} { return {} }
    return [dict get $::facts $cell $key]
}

# ---------------------------------------------------------------------------
# Conditions and tolerances (see the file header for the measurements behind them)
# ---------------------------------------------------------------------------
# Start of every first input edge (ps): the operating point settles before it.
set ::t0_ps 100.0
# The latch's set-up edges (closing it, moving D while it is closed): their Liberty
# transition (ps, the kit's smallest index_1 point) and the gap (ps) after each.
set ::fast_ps 10.0
set ::gap_ps 400.0
# An output is settled when within this fraction of VDD of a rail.
set ::rail_tol 0.05
# Maximum time step (ps) of the delay transients (see a: 2 ps is within 0.07% of 0.25 ps
# on clkinvkapwr_1 and within 0.14% of 1 ps on isobufsrc_8's 30 ps edges), of the
# capacitance transients (0.5 ps: 0.02% from 0.1 ps) and of the latch's constraint and
# pulse transients (see b: 2 ps is within 0.08 ps of 0.5 ps on the bisected values).
set ::step_ps 2.0
set ::cap_step_ps 0.5
set ::seq_step_ps 2.0
# ... and of the max_capacitance transients, whose edges are the slowest of the tables
# (the largest slew; transitions near max_transition): 1 ps and 0.25 ps agree within
# 0.01 ps on isobufsrc_1's 1.5 ns edges, and 4 ps moved 50 ps edges by about 1%.
set ::maxcap_step_ps 5.0
# Pin capacitance: the project's rule (usfx::charlib cap_slew_ps, cap_load_ff).
set ::cap_slew_ps 122.4745
set ::cap_load_ff 2.0
# Q's load in every constraint and pulse-width run (fF): the kit's third index_2 point
# of the latch's Q, as the characteriser declares it (usfx::charlib seq_load_ff;
# libcheck-plan-2 holds the two equal).
set ::seq_load_ff 3.43455
# After the last ramp of a constraint or pulse copy Q may take this long (ps) to settle
# (the D->Q delay at 3.4 fF is under 0.7 ns after D's 50%, at most 0.75 of a ramp ago).
set ::seq_settle_ps 800.0
# The reference pulse of min_pulse_width: the triangle plus this (ps); Q has settled
# long before its end (the enable-to-Q delay at 3.4 fF is under 0.4 ns).
set ::mpw_long_ps 1000.0
# The push-out criterion when an arc does not write violation_delay_degrade_pct (the
# kit header's, 10%).
set ::degrade_pct 10.0
# delta (ps) of the constraint and pulse-width checks (b, c): see the file header.
set ::seq_delta_ps 2.0
# Tolerances.
set ::tol_delay_pct 1.0
set ::tol_cap_pct 0.5
set ::tol_maxcap_pct 0.5
set ::tol_leak_pct 1.0
set ::tol_leak_nw 2e-6
# Leakage solver options (f); itl1 1000: with the default 100 Newton iterations the op of
# the whole deck (every cell's states) falls back to gmin stepping, which loses the
# latch's .nodeset states (the Q check then refuses the run).
set ::leak_options "gmin=1e-20 abstol=1e-16 reltol=1e-5 itl1=1000"

# ---------------------------------------------------------------------------
# Kit, netlists, thresholds
# ---------------------------------------------------------------------------
# The ports of a subckt in a netlist file, in order.
proc netlist_ports {netlist subckt} {
    set fh [open $netlist]
    set text [read $fh]
    close $fh
    if {![regexp -nocase -line "^\\.subckt\\s+[regsub -all {\W} $subckt {\\&}]\\s+(.*)$" $text -> ports]} {
        error "libcheck: no subckt $subckt in $netlist"
    }
    return [string trim $ports]
}
# A check source: dict tag (plain | extracted), netlist (path), subckt, ports.
proc plain_source {cell} {
    if {![info exists ::plain_src($cell)]} {
        set net [dict get [kit] cell_spice]
        set sub [dict get [kit] library]__$cell
        set ::plain_src($cell) [dict create tag plain netlist $net subckt $sub \
            ports [netlist_ports $net $sub]]
    }
    return $::plain_src($cell)
}
# The netlist the CI job characterised a cell on (its result's cells): the simulation
# netlist (R and C), or for leakage (dc 1) the same transistors without parasitics, as
# the job's leakage decks take them (R and C carry no DC current of their own).
proc job_source {cell {dc 0}} {
    if {![dict exists [::job] cells $cell]} { error "libcheck: the job extracted no cell $cell" }
    set c [dict get [::job] cells $cell]
    dict create tag extracted netlist [dict get $c [expr {$dc ? "lvs_netlist" : "netlist"}]] \
        subckt [dict get $c subckt] ports [dict get $c ports]
}
proc source_of {kind cell {dc 0}} {
    expr {$kind eq "plain" ? [plain_source $cell] : [job_source $cell $dc]}
}
# The signal inputs of a cell: its ports that are neither supplies nor outputs.
proc inputs_of {cell src} {
    lmap p [dict get $src ports] {
        if {[dict exists $::supplies $p] || $p in [fact $cell outputs]} continue
        set p
    }
}

# thr_of --
#   Purpose: the measurement conditions a Liberty declares.
#   Result: dict vdd_v temp_c in_rise in_fall out_rise out_fall lo_rise lo_fall hi_rise
#           hi_fall (fractions of VDD), derate, max_tr_ps. A missing one is an error.
proc thr_of {lib} {
    set h [dict get $lib header]
    set out {}
    foreach {k a} {vdd_v nom_voltage temp_c nom_temperature
        in_rise input_threshold_pct_rise in_fall input_threshold_pct_fall
        out_rise output_threshold_pct_rise out_fall output_threshold_pct_fall
        lo_rise slew_lower_threshold_pct_rise lo_fall slew_lower_threshold_pct_fall
        hi_rise slew_upper_threshold_pct_rise hi_fall slew_upper_threshold_pct_fall
        derate slew_derate_from_library} {
        if {![dict exists $h $a]} { error "libcheck: [dict get $lib path] declares no $a" }
        set v [dict get $h $a]
        if {[string match *_pct_* $a]} { set v [expr {$v / 100.0}] }
        dict set out $k $v
    }
    if {![dict exists $lib max_transition_ps]} {
        error "libcheck: [dict get $lib path] declares no default_max_transition"
    }
    dict set out max_tr_ps [dict get $lib max_transition_ps]
    return $out
}
# The full 0-100% ramp (ps) of an input edge whose Liberty transition is slew_ps: the
# Liberty transition times slew_derate_from_library is the time between the slew
# thresholds.
proc full_ps {thr edge slew_ps} {
    expr {$slew_ps * [dict get $thr derate] / ([dict get $thr hi_$edge] - [dict get $thr lo_$edge])}
}
# The time (ps) from the start of such a ramp to its input-threshold crossing.
proc to_mid_ps {thr edge slew_ps} {
    set f [dict get $thr in_$edge]
    expr {[full_ps $thr $edge $slew_ps] * ($edge eq "rise" ? $f : 1.0 - $f)}
}
# The triangle pulse (ps) of an enable transition: its rise and fall ramps meet; from
# the rise's threshold crossing to the fall's.
proc triangle_ps {thr slew_ps} {
    expr {[full_ps $thr rise $slew_ps] - [to_mid_ps $thr rise $slew_ps] + [to_mid_ps $thr fall $slew_ps]}
}

# ---------------------------------------------------------------------------
# Deck text and the runner
# ---------------------------------------------------------------------------
proc fmt_t {ps} { format %.4fp $ps }
proc node {tag pin} { return ${tag}_[string tolower $pin] }
# A PWL source from breakpoints {t_ps v ...}; times must increase.
proc pwl {name n pts} {
    set words {}
    set prev -1e9
    foreach {t v} $pts {
        if {!($t > $prev)} { error "libcheck: PWL $name: time $t ps does not increase" }
        set prev $t
        lappend words [fmt_t $t] $v
    }
    return "$name $n 0 PWL([join $words { }])"
}
# The head of a deck: models, netlists, temperature, options, the supply node.
proc deck_head {title netlists thr {options {}}} {
    set d "* libcheck: $title\n"
    append d ".lib \"[tt_models [dict get [kit] models_file] [file join $::scratch models_tt.lib] \
        [lmap k [dict get [kit] models_keep] {format $k tt}]]\" tt\n"
    foreach n [lsort -unique $netlists] { append d ".include \"$n\"\n" }
    append d ".temp [dict get $thr temp_c]\n"
    if {$options ne ""} { append d ".option $options\n" }
    append d "Vsup vdd 0 [dict get $thr vdd_v]\n"
    return $d
}
# One copy of the cell: signal ports on nodes TAG_pin; supplies on their node, or with
# own_supplies each on a source of its own, V<TAG>_<port>.
proc copy_inst {tag src thr {own_supplies 0}} {
    set nodes {}
    set extra ""
    foreach p [dict get $src ports] {
        if {![dict exists $::supplies $p]} {
            lappend nodes [node $tag $p]
        } elseif {$own_supplies} {
            lappend nodes [node $tag $p]
            set v [expr {[dict get $::supplies $p] eq "vdd" ? [dict get $thr vdd_v] : 0}]
            append extra "V[node $tag $p] [node $tag $p] 0 $v\n"
        } else {
            lappend nodes [dict get $::supplies $p]
        }
    }
    return "X$tag [join $nodes { }] [dict get $src subckt]\n$extra"
}

set ::deck_runs [dict create]
set ::sim_seconds 0.0
# run_decks --
#   Purpose: run decks (list of {name text}), two ngspice processes at a time, each in a
#            folder of its own with a .spiceinit (one thread); every log is judged by
#            run_judge (an error naming the deck).
#   Result: dict name -> log text.
proc run_decks {decks} {
    set out {}
    set t0 [clock milliseconds]
    # Longest first (copies times the run's end), two processes at a time: a process
    # starts as soon as one ends.
    set queue [lsort -decreasing -real -index 2 [lmap dk $decks {
        lassign $dk name text
        regexp {tran \S+ ([0-9.]+)p} $text -> tstop
        if {![info exists tstop]} { set tstop 1.0 }
        set w [expr {[regexp -all -line {^X} $text] * $tstop}]
        unset tstop
        list $name $text $w
    }]]
    set ::run_pool [dict create]
    while {[llength $queue] || [dict size $::run_pool]} {
        while {[llength $queue] && [dict size $::run_pool] < 2} {
            set queue [lassign $queue dk]
            lassign $dk name text
            set dir [file join $::scratch decks $name]
            file mkdir $dir
            set fh [open [file join $dir .spiceinit] w]
            puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
            close $fh
            set fh [open [file join $dir deck.cir] w]
            puts -nonewline $fh $text
            close $fh
            dict incr ::deck_runs $name
            set ::deck_copies($name) [regexp -all -line {^X} $text]
            set ch [open |[list sh -c "cd '$dir' && s=\$(date +%s%N) && ngspice -b deck.cir 2>&1; echo LIBCHECK_WALL_MS \$(( (\$(date +%s%N) - s) / 1000000 ))"] r]
            fconfigure $ch -blocking 0
            dict set ::run_pool $name [dict create ch $ch dir $dir]
            set ::run_log($name) ""
            fileevent $ch readable [list run_read $name]
        }
        vwait ::run_event
        set done $::run_event
        set d [dict get $::run_pool $done]
        dict unset ::run_pool $done
        if {[catch {run_judge $done [dict get $d dir] [dict get $d log] [dict get $d status]} log opts]} {
            # Let the other process end before the error goes up (no orphan ngspice).
            while {[dict size $::run_pool]} {
                vwait ::run_event
                dict unset ::run_pool $::run_event
            }
            return -options $opts $log
        }
        dict set out $done $log
    }
    set ::sim_seconds [expr {$::sim_seconds + ([clock milliseconds] - $t0) / 1000.0}]
    return $out
}
# Read what a running deck printed; at its end, note its close status and wake the pool.
proc run_read {name} {
    set ch [dict get $::run_pool $name ch]
    append ::run_log($name) [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set st [expr {[catch {close $ch} msg] ? $msg : ""}]
        dict set ::run_pool $name status $st
        dict set ::run_pool $name log $::run_log($name)
        unset ::run_log($name)
        set ::run_event $name
    }
}
# run_judge --
#   Purpose: a finished deck's log, refused (an error naming the deck) when ngspice failed
#            or its log shows an aborted or failed analysis, or an error line other than a
#            failed meas; for a leakage deck (name leak*) also an operating point that only
#            ngspice's pseudo-transient fallback found.
proc run_judge {name dir log status} {
    if {$status ne ""} { error "libcheck: deck $name: ngspice: $status" }
    set lf [open [file join $dir deck.log] w]
    puts -nonewline $lf $log
    close $lf
    set where "deck $name ([file join $dir deck.cir])"
    if {[regexp {LIBCHECK_WALL_MS (\d+)} $log -> ms]} { set ::deck_ms($name) $ms }
    set bads {{Timestep too small} {simulation(s) aborted} {solution failed}
        {singular matrix} {No. of Data Rows : 0}}
    if {[string match leak* $name]} { lappend bads {source stepping failed} {Transient op} }
    foreach bad $bads {
        if {[string first $bad $log] >= 0} { error "libcheck: $where: ngspice says \"$bad\"" }
    }
    # A failed meas prints "Error: measure ..." (the variant for the other output edge
    # always fails); any other error line is the deck's fault.
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error} $line] && ![regexp -nocase {^\s*error: measure} $line]} {
            error "libcheck: $where: ngspice: [string trim $line]"
        }
    }
    return $log
}
# meas_value --
#   Purpose: the value of a meas, or of a "RESULT name value" line, in a log.
#   Arguments: log (text), name (the meas).
#   Result: the number; empty when ngspice printed none (a failed meas) or printed one
#           that is not a finite number (inf, nan, a word): the caller's error names it.
proc meas_value {log name} {
    set q [regsub -all {\W} $name {\\&}]
    foreach re [list "^$q\\s+=\\s+(\\S+)" "^RESULT $q (\\S+)"] {
        if {[regexp -line $re $log -> v] && [finite $v]} { return $v }
    }
    return ""
}
# finite --
#   Purpose: 1 when v is a finite number (not empty, a word, inf or nan), else 0.
proc finite {v} {
    expr {[string is double -strict $v] && ![catch {expr {abs($v) < Inf}} ok] && $ok}
}

# ---------------------------------------------------------------------------
# Copies of a cell, one per probe
# ---------------------------------------------------------------------------
# arc_copy --
#   Purpose: one copy of a cell for a delay probe (types delay and maxcap).
#   Arguments: tag, cell, src, thr, probe: dict pin related_pin timing_type edge slew_ps
#              load_ff (edge: the related pin's edge of a combinational arc; Q's edge of
#              the latch's rising_edge arc), settle_ps (time the output may take after
#              the measured edge's ramp).
#   Result: dict text end_ps meas (command prefix: given tstop_ps, the meas lines).
#   The rising_edge sequence: transparent with D = !v, the enable falls (fast_ps), D goes
#   to v (fast_ps), the enable rises with the probe's transition.
proc arc_copy {tag cell src thr probe settle_ps} {
    dict with probe {}
    set vdd [dict get $thr vdd_v]
    set out [node $tag $pin]
    set text [copy_inst $tag $src $thr]
    append text "C$tag $out 0 [format %.6f $load_ff]f\n"
    if {$timing_type eq "combinational"} {
        set side {}
        set found 0
        foreach a [fact $cell arcs] {
            lassign $a rp p tt sd
            if {$rp eq $related_pin && $p eq $pin && $tt eq $timing_type} { set side $sd; set found 1 }
        }
        if {!$found} { error "libcheck: cell $cell has no arc $related_pin->$pin $timing_type to simulate" }
        set t1 $::t0_ps
        set full [full_ps $thr $edge $slew_ps]
        lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        set in [node $tag $related_pin]
        append text "[pwl V$tag $in [list 0 $v0 $t1 $v0 [expr {$t1 + $full}] $v1]]\n"
        foreach p [inputs_of $cell $src] {
            if {$p eq $related_pin} continue
            if {![dict exists $side $p]} { error "libcheck: cell $cell arc $related_pin->$pin: no side value for $p" }
            append text "V[node $tag $p] [node $tag $p] 0 [expr {[dict get $side $p] ? $vdd : 0}]\n"
        }
        set in_edge $edge
    } elseif {$timing_type eq "rising_edge"} {
        set l [fact $cell latch]
        if {$related_pin ne [dict get $l enable]} {
            error "libcheck: cell $cell: rising_edge from $related_pin, not the enable [dict get $l enable]"
        }
        set v [expr {$edge eq "rise"}]
        set ff [full_ps $thr fall $::fast_ps]
        set fd [full_ps $thr [expr {$v ? "rise" : "fall"}] $::fast_ps]
        set ta $::t0_ps
        set tb [expr {$ta + $ff + $::gap_ps}]
        set t1 [expr {$tb + $fd + $::gap_ps}]
        set full [full_ps $thr rise $slew_ps]
        set in [node $tag $related_pin]
        append text "[pwl V$tag $in [list 0 $vdd $ta $vdd [expr {$ta + $ff}] 0 $t1 0 [expr {$t1 + $full}] $vdd]]\n"
        lassign [expr {$v ? [list 0 $vdd] : [list $vdd 0]}] d0 d1
        set dn [node $tag [dict get $l data]]
        append text "[pwl V$dn $dn [list 0 $d0 $tb $d0 [expr {$tb + $fd}] $d1]]\n"
        set in_edge rise
    } else {
        error "libcheck: cell $cell: no copy for timing_type $timing_type"
    }
    set mid_in [expr {[dict get $thr in_$in_edge] * $vdd}]
    return [dict create text $text end_ps [expr {$t1 + $full + $settle_ps}] \
        meas [list arc_meas $tag $in $out $t1 $mid_in [string toupper $in_edge] $thr]]
}
# The meas lines of an arc copy: the output's level before the edge and at the end, and
# for each output edge its delay (input threshold -> output threshold, the first
# crossings after the edge starts) and its transition (slew thresholds). The variant of
# the edge the output does not make fails, as it must.
proc arc_meas {tag in out t1 mid_in dir thr tstop} {
    set vdd [dict get $thr vdd_v]
    set td [fmt_t [expr {$t1 - 1.0}]]
    set l [list "${tag}_v0 FIND v($out) AT=[fmt_t $t1]" \
        "${tag}_v1 FIND v($out) AT=[fmt_t [expr {$tstop - 1.0}]]"]
    foreach e {rise fall} E {RISE FALL} {
        set mo [expr {[dict get $thr out_$e] * $vdd}]
        lassign [expr {$e eq "rise" ? [list lo hi] : [list hi lo]}] a b
        set va [expr {[dict get $thr ${a}_$e] * $vdd}]
        set vb [expr {[dict get $thr ${b}_$e] * $vdd}]
        lappend l "${tag}_d$e TRIG v($in) VAL=$mid_in TD=$td $dir=1 TARG v($out) VAL=$mo TD=$td $E=1" \
            "${tag}_s$e TRIG v($out) VAL=$va TD=$td $E=1 TARG v($out) VAL=$vb TD=$td $E=1"
    }
    return $l
}
# arc_result --
#   Purpose: a delay probe's values: dict out_edge (rise|fall) delay_ps transition_ps.
#            An output that does not start at a rail, or (settle 1) does not end at the
#            other, is an error naming the probe; with settle 0 (max_capacitance) an
#            output that has not crossed its upper slew threshold by the end gives
#            transition_ps "unfinished".
proc arc_result {tag log thr what {settle 1}} {
    set vdd [dict get $thr vdd_v]
    set m {}
    foreach q {v0 v1 drise dfall srise sfall} { dict set m $q [meas_value $log ${tag}_$q] }
    if {[dict get $m v0] eq "" || [dict get $m v1] eq ""} { error "libcheck: $what: no output level" }
    set v0 [dict get $m v0]
    set v1 [dict get $m v1]
    set tol [expr {$::rail_tol * $vdd}]
    if {abs($v0) < $tol && ($v1 > $vdd / 2.0 || (!$settle && $v1 > $tol))} {
        set e rise
    } elseif {abs($v0 - $vdd) < $tol && ($v1 < $vdd / 2.0 || (!$settle && $v1 < $vdd - $tol))} {
        set e fall
    } else {
        error [format "libcheck: %s: output goes from %.3f V to %.3f V" $what $v0 $v1]
    }
    set rail [expr {$e eq "rise" ? $vdd : 0.0}]
    if {$settle && abs($v1 - $rail) > $tol} {
        error [format "libcheck: %s: output has not settled (%.3f V at the end)" $what $v1]
    }
    set d [dict get $m d$e]
    set s [dict get $m s$e]
    if {!$settle && $s eq ""} {
        return [dict create out_edge $e delay_ps "" transition_ps unfinished]
    }
    if {$d eq "" || $s eq ""} { error "libcheck: $what: no delay or transition of the $e output" }
    dict create out_edge $e delay_ps [usfx::s2ps $d] \
        transition_ps [expr {[usfx::s2ps $s] / [dict get $thr derate]}]
}

# cap_copy --
#   Purpose: one copy of a cell whose pin ramps (edge rise|fall) with the project's
#            capacitance slew, the other inputs at the values `caps` gives, every output
#            loaded with cap_load_ff.
#   Result: dict text end_ps meas (lines: the INTEG of the pin source's current over the
#           ramp).
proc cap_copy {tag cell src thr pin edge} {
    set vdd [dict get $thr vdd_v]
    set text [copy_inst $tag $src $thr]
    foreach o [fact $cell outputs] { append text "C[node $tag $o] [node $tag $o] 0 ${::cap_load_ff}f\n" }
    set side [dict get [fact $cell caps] $pin]
    set t1 $::t0_ps
    set t2 [expr {$t1 + [full_ps $thr $edge $::cap_slew_ps]}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
    append text "[pwl V$tag [node $tag $pin] [list 0 $v0 $t1 $v0 $t2 $v1]]\n"
    foreach p [inputs_of $cell $src] {
        if {$p eq $pin} continue
        if {![dict exists $side $p]} { error "libcheck: cell $cell pin $pin capacitance: no side value for $p" }
        append text "V[node $tag $p] [node $tag $p] 0 [expr {[dict get $side $p] ? $vdd : 0}]\n"
    }
    return [dict create text $text end_ps [expr {$t2 + 10.0}] \
        meas [list "${tag}_q INTEG i(V$tag) FROM=[fmt_t $t1] TO=[fmt_t $t2]"]]
}
# cap_result --
#   Purpose: the capacitance (fF) of a cap copy: the charge into the pin (i(V) runs into
#            the source's + node, so the pin takes -i(V)) over VDD; a charge of the wrong
#            sign is an error.
proc cap_result {tag log thr edge what} {
    set q [meas_value $log ${tag}_q]
    if {$q eq ""} { error "libcheck: $what: meas ${tag}_q failed" }
    set qin [expr {-[usfx::f2ff $q]}]
    set c [expr {($edge eq "rise" ? $qin : -$qin) / [dict get $thr vdd_v]}]
    if {$c <= 0} { error [format "libcheck: %s: charge into the pin %.4f fC has the wrong sign" $what $qin] }
    return $c
}

# seq_copy --
#   Purpose: one latch copy for a constraint or pulse probe, Q loaded with seq_load_ff.
#   Arguments: tag, cell, src, thr, probe: dict kind edge and
#              setup, hold: cslew_ps (the enable's), dslew_ps (D's), offset_ps;
#              open: dslew_ps;  mpw: slew_ps width_ps;  mpwref: slew_ps.
#              edge: v's edge (rise: v = 1).
#   The stimuli (v the new data value, !v the other):
#     setup: transparent with D = !v; D's edge toward v has its threshold crossing
#            offset_ps BEFORE the enable's falling one.
#     open:  the same D edge with the latch left open (the setup reference).
#     hold:  D held at !v; the enable falls; D's edge toward v crosses offset_ps AFTER.
#     mpw:   transparent with D = !v, the enable falls (fast_ps), D goes to v (fast_ps),
#            then one high pulse of the enable, both edges with slew_ps, width_ps from
#            its rising to its falling threshold crossing.
#     mpwref: the same with the triangle plus mpw_long_ps.
#   Result: dict text end_ps meas (command prefix taking tstop_ps).
proc seq_copy {tag cell src thr probe} {
    set vdd [dict get $thr vdd_v]
    set l [fact $cell latch]
    set en [node $tag [dict get $l enable]]
    set dn [node $tag [dict get $l data]]
    set qn [node $tag [fact $cell outputs]]
    set kind [dict get $probe kind]
    set e [dict get $probe edge]
    set v [expr {$e eq "rise"}]
    lassign [expr {$v ? [list 0 $vdd] : [list $vdd 0]}] d0 d1
    set text [copy_inst $tag $src $thr]
    append text "C$tag $qn 0 ${::seq_load_ff}f\n"
    set t0 $::t0_ps
    set tm $t0
    switch -- $kind {
        setup - hold {
            set cs [dict get $probe cslew_ps]
            set ds [dict get $probe dslew_ps]
            set off [dict get $probe offset_ps]
            set cf [full_ps $thr fall $cs]
            set cm [to_mid_ps $thr fall $cs]
            set df [full_ps $thr $e $ds]
            set dm [to_mid_ps $thr $e $ds]
            # D's crossing is at t_close + rel.
            set rel [expr {$kind eq "setup" ? -$off : $off}]
            set tclose [expr {$t0 + max($cm, $dm - $rel)}]
            set tc [expr {$tclose - $cm}]
            set td [expr {$tclose + $rel - $dm}]
            append text "[pwl V$en $en [list 0 $vdd $tc $vdd [expr {$tc + $cf}] 0]]\n"
            append text "[pwl V$dn $dn [list 0 $d0 $td $d0 [expr {$td + $df}] $d1]]\n"
            set end [expr {max($tc + $cf, $td + $df) + $::seq_settle_ps}]
        }
        open {
            set df [full_ps $thr $e [dict get $probe dslew_ps]]
            append text "V$en $en 0 $vdd\n"
            append text "[pwl V$dn $dn [list 0 $d0 $t0 $d0 [expr {$t0 + $df}] $d1]]\n"
            set end [expr {$t0 + $df + $::seq_settle_ps}]
        }
        mpw - mpwref {
            set s [dict get $probe slew_ps]
            set ff [full_ps $thr fall $::fast_ps]
            set fd [full_ps $thr $e $::fast_ps]
            set fr [full_ps $thr rise $s]
            set fl [full_ps $thr fall $s]
            set tri [triangle_ps $thr $s]
            set w [expr {$kind eq "mpw" ? [dict get $probe width_ps] : $tri + $::mpw_long_ps}]
            if {$w < $tri - 1e-6} { error "libcheck: cell $cell: a pulse of $w ps is below the triangle $tri ps" }
            set ta $t0
            set tb [expr {$ta + $ff + $::gap_ps}]
            set tr [expr {$tb + $fd + $::gap_ps}]
            # The fall starts so that its crossing comes width after the rise's.
            set tf [expr {max($tr + $fr, $tr + [to_mid_ps $thr rise $s] + $w - [to_mid_ps $thr fall $s])}]
            set pts [list 0 $vdd $ta $vdd [expr {$ta + $ff}] 0 $tr 0 [expr {$tr + $fr}] $vdd]
            if {$tf > $tr + $fr + 1e-3} { lappend pts $tf $vdd }
            lappend pts [expr {$tf + $fl}] 0
            append text "[pwl V$en $en $pts]\n"
            append text "[pwl V$dn $dn [list 0 $d0 $tb $d0 [expr {$tb + $fd}] $d1]]\n"
            set end [expr {$tf + $fl + $::seq_settle_ps}]
            set tm $tr
        }
        default { error "libcheck: no latch copy of kind $kind" }
    }
    return [dict create text $text end_ps $end \
        meas [list seq_meas $tag $kind $e $dn $en $qn $tm $thr]]
}
# The meas lines of a latch copy: Q at the end; setup and open: D's threshold crossing
# to Q's LAST output-threshold crossing; hold: Q's extreme toward v over the run; mpw and
# mpwref: the enable's rising crossing to Q's last crossing.
proc seq_meas {tag kind e dn en qn tm thr tstop} {
    set vdd [dict get $thr vdd_v]
    set E [expr {$e eq "rise" ? "RISE" : "FALL"}]
    set mo [expr {[dict get $thr out_$e] * $vdd}]
    set td [fmt_t [expr {$tm - 1.0}]]
    set l [list "${tag}_qe FIND v($qn) AT=[fmt_t [expr {$tstop - 1.0}]]"]
    switch -- $kind {
        setup - open {
            lappend l "${tag}_dq TRIG v($dn) VAL=[expr {[dict get $thr in_$e] * $vdd}] TD=$td $E=1 TARG v($qn) VAL=$mo TD=$td CROSS=LAST"
        }
        hold {
            lappend l "${tag}_qx [expr {$e eq "rise" ? "MAX" : "MIN"}] v($qn) FROM=$td TO=[fmt_t [expr {$tstop - 1.0}]]"
        }
        mpw - mpwref {
            lappend l "${tag}_dq TRIG v($en) VAL=[expr {[dict get $thr in_rise] * $vdd}] TD=$td RISE=1 TARG v($qn) VAL=$mo TD=$td CROSS=LAST"
        }
    }
    return $l
}
# seq_values --
#   Purpose: the values of a latch probe: dict qe (V) and dq_ps (empty when Q never
#            crossed) or qx (V).
proc seq_values {tag log kind what} {
    set qe [meas_value $log ${tag}_qe]
    if {$qe eq ""} { error "libcheck: $what: no final Q" }
    set out [dict create qe $qe]
    if {$kind eq "hold"} {
        set qx [meas_value $log ${tag}_qx]
        if {$qx eq ""} { error "libcheck: $what: no extreme of Q" }
        dict set out qx $qx
    } else {
        set dq [meas_value $log ${tag}_dq]
        dict set out dq_ps [expr {$dq eq "" ? "" : [usfx::s2ps $dq]}]
    }
    return $out
}
# seq_pass --
#   Purpose: the verdict on a setup, hold or pulse probe: 1 pass, 0 fail.
#   Arguments: kind, edge (v's), vals (seq_values), ref (the reference's, for setup and
#              mpw), vdd_v, pct (violation_delay_degrade_pct).
#   setup, mpw: Q ends within pct% of VDD of rail(v) and its delay to Q's last crossing
#   is at most (1 + pct/100) times the reference's; hold: Q stays within pct% of VDD of
#   rail(!v) over the whole run. A reference that does not switch Q is an error.
proc seq_pass {kind edge vals ref vdd pct} {
    set v [expr {$edge eq "rise"}]
    set band [expr {$pct / 100.0 * $vdd}]
    if {$kind eq "hold"} {
        set held [expr {$v ? 0.0 : $vdd}]
        return [expr {abs([dict get $vals qx] - $held) <= $band}]
    }
    set rail [expr {$v ? $vdd : 0.0}]
    if {[dict get $ref dq_ps] eq "" || abs([dict get $ref qe] - $rail) > $band} {
        error "libcheck: the $kind reference run did not switch Q to $rail V"
    }
    if {abs([dict get $vals qe] - $rail) > $band || [dict get $vals dq_ps] eq ""} { return 0 }
    return [expr {[dict get $vals dq_ps] <= (1.0 + $pct / 100.0) * [dict get $ref dq_ps]}]
}

# leak_states --
#   Purpose: the states a cell's leakage_power groups must cover: every input
#            combination; the latch: enable high with Q = D, enable low with D and Q free
#            (the kit's six).
#   Result: list of dicts pin -> 0|1 (inputs, and the latch's Q).
proc leak_states {cell src} {
    set out {{}}
    foreach p [inputs_of $cell $src] {
        set next {}
        foreach s $out { foreach v {0 1} { lappend next [dict merge $s [dict create $p $v]] } }
        set out $next
    }
    set l [fact $cell latch]
    if {$l eq ""} { return $out }
    set q [fact $cell outputs]
    set res {}
    foreach s $out {
        if {[dict get $s [dict get $l enable]]} {
            lappend res [dict merge $s [dict create $q [dict get $s [dict get $l data]]]]
        } else {
            foreach v {0 1} { lappend res [dict merge $s [dict create $q $v]] }
        }
    }
    return $res
}
# when_state --
#   Purpose: the state of a `when` that is a conjunction of literals (PIN or !PIN joined
#            by &, optionally in parentheses); empty when it is anything else.
proc when_state {when} {
    set w [string map {" " ""} $when]
    while {[string index $w 0] eq "(" && [string index $w end] eq ")"} { set w [string range $w 1 end-1] }
    set s {}
    foreach lit [split $w &] {
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $lit -> neg pin] || [dict exists $s $pin]} { return {} }
        dict set s $pin [expr {$neg eq "" ? 1 : 0}]
    }
    return $s
}
# A state in words, pins in alphabetical order: "!A&SLEEP".
proc state_key {s} {
    join [lmap k [lsort [dict keys $s]] {expr {[dict get $s $k] ? $k : "!$k"}}] &
}
# leak_copy --
#   Purpose: one copy of a cell in one state: every supply port on a source of its own,
#            every input on a DC source, the latch's held state set by .nodeset on Q and
#            on its storage node.
#   Result: dict text control (lines after `op`: RESULT lines of the copy's power, W,
#           and of its output, V).
proc leak_copy {tag cell src thr state} {
    set vdd [dict get $thr vdd_v]
    set text [copy_inst $tag $src $thr 1]
    foreach p [inputs_of $cell $src] {
        append text "V${tag}_in_[string tolower $p] [node $tag $p] 0 [expr {[dict get $state $p] ? $vdd : 0}]\n"
    }
    set terms {}
    foreach p [dict get $src ports] {
        if {![dict exists $::supplies $p]} continue
        set v [expr {[dict get $::supplies $p] eq "vdd" ? $vdd : 0}]
        # i(V) is the current into the source's + node: the source delivers -v*i(V).
        lappend terms "(-$v*i(V[node $tag $p]))"
    }
    set ctl "let ${tag}_p = [join $terms +]\necho RESULT ${tag}_p \$&${tag}_p\n"
    foreach q [fact $cell outputs] {
        if {[dict exists $state $q]} {
            set qv [dict get $state $q]
            set l [fact $cell latch]
            set sv [expr {[dict get $l state_sense] ? $qv : !$qv}]
            append text ".nodeset v([node $tag $q])=[expr {$qv ? $vdd : 0}]\n"
            append text ".nodeset v(x$tag.[dict get $l state])=[expr {$sv ? $vdd : 0}]\n"
        }
        append ctl "let ${tag}_q = v([node $tag $q])\necho RESULT ${tag}_q \$&${tag}_q\n"
    }
    return [dict create text $text control $ctl]
}

# ---------------------------------------------------------------------------
# What a Liberty asks to be simulated: targets and probes
# ---------------------------------------------------------------------------
# A target: dict label, lib (libread::read), src (plain | extracted), cells (short names
# of the cells to check), exclude (a lib whose grid points are NOT checked here, or {}),
# optional types (the entry types checked) and points_from (a mutant's unmutated lib: the
# delay points are chosen on its values, so that a mutant is checked where its
# original is).
proc target {label lib src cells {exclude {}}} {
    dict create label $label lib $lib src $src cells $cells exclude $exclude
}
# The Liberty cell of a short cell name (by the subckt the netlist names it), or {}.
proc lib_cell {lib src cell} {
    set full [dict get [source_of $src $cell] subckt]
    if {![dict exists $lib cells $full]} { return {} }
    return [dict get $lib cells $full]
}
# The arc of the same pin, related pin and timing_type in another cell dict, or {}.
proc same_arc {cd pin arc} {
    if {$cd eq ""} { return {} }
    foreach pa [libread::arcs $cd] {
        lassign $pa p a
        if {$p eq $pin && [dict get $a related_pin] eq [dict get $arc related_pin]
            && [dict get $a timing_type] eq [dict get $arc timing_type]} { return $a }
    }
    return {}
}
# The delay points per arc of a target: 2; 1 where it is checked beyond another
# Liberty's grid (the full sample beyond the CI Liberty's: cost).
proc npoints {t} { expr {[dict get $t exclude] eq "" ? 2 : 1} }
# The arc whose values choose the delay points of an arc of a target.
proc point_arc {t cell pin a} {
    if {![dict exists $t points_from]} { return $a }
    set o [same_arc [lib_cell [dict get $t points_from] [dict get $t src] $cell] $pin $a]
    expr {$o eq "" ? $a : $o}
}
proc is_delay_arc {a} { expr {[dict get $a timing_type] in {combinational rising_edge}} }
proc is_seq_arc {a} { expr {[dict get $a timing_type] in {setup_falling hold_falling}} }
proc in_index {x idx} {
    foreach v $idx { if {abs($v - $x) <= 1e-4 * max(abs($x), 1e-9)} { return 1 } }
    return 0
}
# The grid points {i j} of an arc's tables the check may use: all of them, less those
# (by value) the excluded arc holds too.
proc grid_points {arc k2 {ex {}}} {
    set out {}
    set i 0
    foreach x [dict get $arc index_1_ps] {
        set j 0
        foreach y [dict get $arc $k2] {
            if {$ex eq "" || ![in_index $x [dict get $ex index_1_ps]] || ![in_index $y [dict get $ex $k2]]} {
                lappend out [list $i $j]
            }
            incr j
        }
        incr i
    }
    return $out
}
# delay_points --
#   Purpose: the n (2) points of a delay arc to check: where its two delays differ most
#            (relatively), where its two transitions differ most, and, when those are one
#            point, the first candidate; none excluded (n 1: the first alone). Pure.
proc delay_points {arc {ex {}} {n 2}} {
    set cand [grid_points $arc index_2_ff $ex]
    if {![llength $cand]} { return {} }
    set out {}
    foreach {ta tb} {cell_rise cell_fall rise_transition fall_transition} {
        if {![dict exists $arc $ta] || ![dict exists $arc $tb]} continue
        set best {}
        set bd -1
        foreach p $cand {
            lassign $p i j
            set x [lindex [dict get $arc $ta] $i $j]
            set y [lindex [dict get $arc $tb] $i $j]
            set d [expr {abs($x - $y) / double(max(min(abs($x), abs($y)), 1e-9))}]
            if {$d > $bd} { set bd $d; set best $p }
        }
        if {$best ni $out} { lappend out $best }
    }
    foreach p $cand {
        if {[llength $out] >= $n} break
        if {$p ni $out} { lappend out $p }
    }
    return [lrange $out 0 [expr {$n - 1}]]
}
# seq_points --
#   Purpose: the points of a constraint table to check: the first and the last of the
#            candidates (cost: see the file header). Pure.
proc seq_points {arc {ex {}}} {
    set cand [grid_points $arc index_2_ps $ex]
    if {[llength $cand] <= 2} { return $cand }
    return [list [lindex $cand 0] [lindex $cand end]]
}
# mpw_points --
#   Purpose: the index points of a pulse-width table to check: the first and the last of
#            those the excluded arc does not hold. Pure.
proc mpw_points {arc {ex {}}} {
    set cand {}
    set i 0
    foreach x [dict get $arc index_1_ps] {
        if {$ex eq "" || ![in_index $x [dict get $ex index_1_ps]]} { lappend cand $i }
        incr i
    }
    if {[llength $cand] <= 2} { return $cand }
    return [list [lindex $cand 0] [lindex $cand end]]
}
# The push-out percentage of a constraint or pulse arc.
proc degrade_of {arc} {
    expr {[dict exists $arc violation_delay_degrade_pct] ? [dict get $arc violation_delay_degrade_pct] : $::degrade_pct}
}
# The largest value of a list of tables at one point.
proc max_at {arc tabs i j} {
    set m 0.0
    foreach t $tabs {
        if {[dict exists $arc $t]} { set m [expr {max($m, abs([lindex [dict get $arc $t] $i $j]))}] }
    }
    return $m
}

# The entry types a target checks (its key types; all by default).
proc types_of {t} {
    expr {[dict exists $t types] ? [dict get $t types] : {delay maxcap cap leak seq mpw pg}}
}
# probes_of --
#   Purpose: every probe a target's cell needs, for every entry type it holds and checks.
#   Result: list of dicts type (delay maxcap cap leak seq mpw) probe (the copy's dict)
#           and, for delay and maxcap, settle_ps (from the Liberty's own values at the
#           point: 200 ps plus its larger delay plus twice its larger transition (an
#           output is within 5% of its rail 1.7 transitions after its 50% crossing); for
#           max_capacitance 300 ps plus three max_transitions. An output that has not
#           settled by then is an error naming it, never a value).
proc probes_of {t cell} {
    set types [types_of $t]
    set lib [dict get $t lib]
    set thr [thr_of $lib]
    set cd [lib_cell $lib [dict get $t src] $cell]
    if {$cd eq ""} { return {} }
    set excd {}
    if {[dict get $t exclude] ne ""} { set excd [lib_cell [dict get $t exclude] [dict get $t src] $cell] }
    set d $::seq_delta_ps
    set out {}
    foreach pa [libread::arcs $cd] {
        lassign $pa pin a
        set ex [same_arc $excd $pin $a]
        if {[is_delay_arc $a] && [dict exists $a index_2_ff]} {
            if {"delay" ni $types} continue
            foreach p [delay_points [point_arc $t $cell $pin $a] $ex [npoints $t]] {
                lassign $p i j
                set settle [expr {200.0 + [max_at $a {cell_rise cell_fall} $i $j]
                                  + 2.0 * [max_at $a {rise_transition fall_transition} $i $j]}]
                foreach e {rise fall} {
                    lappend out [dict create type delay settle_ps $settle probe [dict create pin $pin \
                        related_pin [dict get $a related_pin] timing_type [dict get $a timing_type] edge $e \
                        slew_ps [lindex [dict get $a index_1_ps] $i] load_ff [lindex [dict get $a index_2_ff] $j]]]
                }
            }
        } elseif {[is_seq_arc $a] && [dict exists $a index_2_ps]} {
            if {"seq" ni $types} continue
            set kind [expr {[dict get $a timing_type] eq "setup_falling" ? "setup" : "hold"}]
            foreach tab {rise_constraint fall_constraint} e {rise fall} {
                if {![dict exists $a $tab]} continue
                foreach p [seq_points $a $ex] {
                    lassign $p i j
                    set c [lindex [dict get $a $tab] $i $j]
                    set base [dict create kind $kind edge $e cslew_ps [lindex [dict get $a index_1_ps] $i] \
                        dslew_ps [lindex [dict get $a index_2_ps] $j]]
                    foreach off [list [expr {$c + $d}] [expr {$c - $d}]] {
                        lappend out [dict create type seq probe [dict merge $base [dict create offset_ps $off]]]
                    }
                    if {$kind eq "setup"} {
                        lappend out [dict create type seq probe [dict create kind open edge $e \
                            dslew_ps [lindex [dict get $a index_2_ps] $j]]]
                    }
                }
            }
        } elseif {[dict get $a timing_type] eq "min_pulse_width" && [dict exists $a rise_constraint]} {
            if {"mpw" ni $types} continue
            foreach i [mpw_points $a $ex] {
                set s [lindex [dict get $a index_1_ps] $i]
                foreach w [mpw_widths $thr $s [lindex [dict get $a rise_constraint] $i]] {
                    foreach e {rise fall} {
                        lappend out [dict create type mpw probe [dict create kind mpw edge $e slew_ps $s width_ps $w]]
                    }
                }
                foreach e {rise fall} {
                    lappend out [dict create type mpw probe [dict create kind mpwref edge $e slew_ps $s]]
                }
            }
        }
    }
    foreach p [dict get $cd pins] {
        set name [dict get $p name]
        if {[dict get $p direction] eq "output" && [dict exists $p max_capacitance_ff] && "maxcap" in $types} {
            foreach a [dict get $p timing] {
                if {![is_delay_arc $a] || ![dict exists $a index_1_ps]} continue
                foreach e {rise fall} {
                    lappend out [dict create type maxcap settle_ps [expr {300.0 + 3.0 * [dict get $thr max_tr_ps]}] \
                        probe [dict create pin $name related_pin [dict get $a related_pin] \
                        timing_type [dict get $a timing_type] edge $e \
                        slew_ps [tcl::mathfunc::max {*}[dict get $a index_1_ps]] load_ff [dict get $p max_capacitance_ff]]]
                }
            }
        }
        if {[dict get $p direction] eq "input" && [dict exists [fact $cell caps] $name]
            && [dict exists $p capacitance_ff] && "cap" in $types} {
            foreach e {rise fall} {
                lappend out [dict create type cap probe [dict create pin $name edge $e]]
            }
        }
    }
    if {[llength [dict get $cd leakage]] && "leak" in $types} {
        foreach s [leak_states $cell [source_of [dict get $t src] $cell]] {
            lappend out [dict create type leak probe [dict create state $s]]
        }
    }
    return $out
}
# mpw_widths --
#   Purpose: the widths a pulse-width value w needs runs at (see c) in the header): w + and
#            w - delta, or when w - delta is below the triangle, w + delta and the triangle
#            itself (a w within 0.05 ps of the triangle: the triangle alone); none for a w
#            below the triangle (a disagreement without a run). Pure.
proc mpw_widths {thr s w} {
    set tri [triangle_ps $thr $s]
    set d $::seq_delta_ps
    if {abs($w - $tri) <= 0.05} { return [list $tri] }
    if {$w < $tri} { return {} }
    if {$w - $d < $tri} { return [list [expr {$w + $d}] $tri] }
    return [list [expr {$w + $d}] [expr {$w - $d}]]
}
# The deck group of a probe type: one deck per netlist source for every cell's leakage,
# one for every cell's pin capacitances, one for every cell's max_capacitance probes, one
# per cell for its delay probes, one per cell for its constraint probes and one for its
# pulse-width probes.
proc deck_group {type cell} {
    switch -- $type {
        leak { return leak }
        cap { return cap }
        maxcap { return maxcap }
        delay { return arc-$cell }
        seq { return seq-$cell }
        mpw { return mpw-$cell }
    }
    error "libcheck: no deck group for $type"
}
# A probe's key: its netlist source, the conditions (thresholds), type, cell, and the
# probe with its numbers to 1e-4.
proc probe_key {src thr type cell probe} {
    set words [list $src [lmap k [lsort [dict keys $thr]] {format %s=%.6g $k [dict get $thr $k]}] $type $cell]
    foreach k [lsort [dict keys $probe]] {
        set v [dict get $probe $k]
        if {[string is double -strict $v]} { set v [format %.4f $v] }
        lappend words $k=$v
    }
    return [join $words |]
}
proc result_of {t cell type probe} {
    set key [probe_key [dict get $t src] [thr_of [dict get $t lib]] $type $cell $probe]
    if {![info exists ::res($key)]} { error "libcheck: no run for $key (prepare it first)" }
    return $::res($key)
}

# prepare --
#   Purpose: run every probe the targets need that has not run yet, in one deck per
#            netlist source and deck group (deck_group), two ngspice processes at a time;
#            the values go into ::res by probe_key. Prepare every target that shares a
#            source in ONE call: a deck name run twice is what libcheck-decks-1 refuses.
proc prepare {targets} {
    set groups [dict create]
    foreach t $targets {
        set thr [thr_of [dict get $t lib]]
        set sig [lmap k [lsort [dict keys $thr]] {format %.6g [dict get $thr $k]}]
        if {![info exists ::thr_suffix($sig)]} {
            set ::thr_suffix($sig) [expr {[array size ::thr_suffix] ? "-t[array size ::thr_suffix]" : ""}]
        }
        foreach cell [dict get $t cells] {
            foreach rec [probes_of $t $cell] {
                set type [dict get $rec type]
                set key [probe_key [dict get $t src] $thr $type $cell [dict get $rec probe]]
                if {[info exists ::res($key)]} continue
                set name "[deck_group $type $cell]-[dict get $t src]$::thr_suffix($sig)"
                if {![dict exists $groups $name]} {
                    dict set groups $name [dict create src [dict get $t src] thr $thr recs {}]
                }
                set old [expr {[dict exists $groups $name recs $key] ? [dict get $groups $name recs $key] : {}}]
                if {$old ne "" && [dict exists $old settle_ps]} {
                    dict set rec settle_ps [expr {max([dict get $old settle_ps], [dict get $rec settle_ps])}]
                }
                dict set groups $name recs $key [dict merge $rec [dict create cell $cell]]
            }
        }
    }
    set decks {}
    set tags [dict create]
    dict for {name g} $groups {
        lassign [group_deck $name $g] text tagmap
        lappend decks [list $name $text]
        dict set tags $name $tagmap
    }
    set logs [run_decks $decks]
    dict for {name g} $groups {
        set log [dict get $logs $name]
        set thr [dict get $g thr]
        dict for {key tag} [dict get $tags $name] {
            set rec [dict get $g recs $key]
            set cell [dict get $rec cell]
            set what "cell $cell [dict get $rec type] probe {[dict get $rec probe]} (deck $name)"
            set p [dict get $rec probe]
            switch -- [dict get $rec type] {
                delay  { set ::res($key) [arc_result $tag $log $thr $what 1] }
                maxcap { set ::res($key) [arc_result $tag $log $thr $what 0] }
                cap    { set ::res($key) [cap_result $tag $log $thr [dict get $p edge] $what] }
                seq - mpw { set ::res($key) [seq_values $tag $log [dict get $p kind] $what] }
                leak   { set ::res($key) [leak_result $tag $log $cell $thr [dict get $p state] $what] }
            }
        }
    }
}
# group_deck --
#   Purpose: the deck text of one group of probes, and its copies' tags.
#   Result: list {text tagmap} (tagmap: probe key -> copy tag).
proc group_deck {name g} {
    set thr [dict get $g thr]
    set src [dict get $g src]
    set dc [string match leak* $name]
    set nets {}
    dict for {key rec} [dict get $g recs] { lappend nets [dict get [source_of $src [dict get $rec cell] $dc] netlist] }
    set k 0
    set tagmap [dict create]
    set body ""
    set meas {}
    set tstop 0.0
    if {[string match leak* $name]} {
        set ctl ""
        dict for {key rec} [dict get $g recs] {
            set cell [dict get $rec cell]
            set c [leak_copy l$k $cell [source_of $src $cell 1] $thr [dict get $rec probe state]]
            append body [dict get $c text]
            append ctl [dict get $c control]
            dict set tagmap $key l$k
            incr k
        }
        set text [deck_head "leakage, $src netlists" $nets $thr $::leak_options]
        append text $body ".control\nset numdgt=8\nop\n$ctl" "quit\n.endc\n.end\n"
        return [list $text $tagmap]
    }
    dict for {key rec} [dict get $g recs] {
        set cell [dict get $rec cell]
        set s [source_of $src $cell]
        set p [dict get $rec probe]
        set tag c$k
        switch -- [dict get $rec type] {
            delay - maxcap { set c [arc_copy $tag $cell $s $thr $p [dict get $rec settle_ps]] }
            cap { set c [cap_copy $tag $cell $s $thr [dict get $p pin] [dict get $p edge]] }
            seq - mpw { set c [seq_copy $tag $cell $s $thr $p] }
        }
        append body [dict get $c text]
        lappend meas [dict get $c meas]
        set tstop [expr {max($tstop, [dict get $c end_ps])}]
        dict set tagmap $key $tag
        incr k
    }
    set step [expr {[string match *seq-* $name] || [string match *mpw-* $name] ? $::seq_step_ps
                    : [string match *maxcap-* $name] ? $::maxcap_step_ps
                    : [string match *cap-* $name] ? $::cap_step_ps : $::step_ps}]
    set tstop [expr {ceil($tstop / $step) * $step}]
    set text [deck_head "$name, $src netlists" $nets $thr]
    append text $body ".control\ntran ${step}p [fmt_t $tstop] 0 ${step}p\n"
    foreach m $meas {
        # A copy's meas is a list of lines or a command prefix taking tstop.
        set lines [expr {[string match *_meas [lindex $m 0]] ? [{*}$m $tstop] : $m}]
        foreach line $lines { append text "meas tran $line\n" }
    }
    append text "quit\n.endc\n.end\n"
    return [list $text $tagmap]
}
# leak_result --
#   Purpose: a leakage probe's values: dict power_nw, and out_v (the output's level). A
#            latch copy whose Q is not the state's value is an error (the .nodeset did
#            not hold it).
proc leak_result {tag log cell thr state what} {
    set p [meas_value $log ${tag}_p]
    if {$p eq ""} { error "libcheck: $what: no power" }
    set out [dict create power_nw [expr {$p * 1e9}]]
    foreach q [fact $cell outputs] {
        set v [meas_value $log ${tag}_q]
        if {$v eq ""} { error "libcheck: $what: no level of $q" }
        dict set out out_v $v
        if {[dict exists $state $q]} {
            set want [expr {[dict get $state $q] ? [dict get $thr vdd_v] : 0.0}]
            if {abs($v - $want) > $::rail_tol * [dict get $thr vdd_v]} {
                error [format "libcheck: %s: %s is %.3f V, not the state's %.1f V" $what $q $v $want]
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------------------
# Comparisons: each a list of records {cell entry ok words}
# ---------------------------------------------------------------------------
# The verdicts on synthetic numbers are held by tests/repo-tolerance.test: just past each side
# and each term of every tolerance fails, just inside passes, a garbled value fails
# naming it, and one cell or pin of many fails naming that item.
# rec --
#   Purpose: one comparison's record.
#   Arguments: cell, entry, ok (true: agrees), words (what was compared, with the values).
#   Result: list {cell entry 0|1 words}.
proc rec {cell entry ok words} { list $cell $entry [expr {$ok ? 1 : 0}] $words }
# pct_err --
#   Purpose: the signed error of got against ref in % of ref (ref not 0).
proc pct_err {got ref} { expr {($got - $ref) / $ref * 100.0} }
# num_rec --
#   Purpose: a numeric comparison: the Liberty's value got agrees with the run's ref when
#            |got - ref| <= max(tol_abs, tol_pct % of |ref|), a relative term and an
#            absolute one, whichever is larger (tol_abs 0: the relative term alone).
#            libcheck's tolerances: delay and transition 1% (tol_delay_pct), pin
#            capacitance 0.5% (tol_cap_pct), max_transition at max_capacitance 0.5%
#            (tol_maxcap_pct), leakage 1% or 2e-6 nW (tol_leak_pct, tol_leak_nw).
#   Arguments: cell, entry, what (the value's name and point), got (Liberty), ref (run),
#              tol_pct (%), unit, tol_abs (in unit).
#   Result: a rec; a got or ref that is not a finite number is a failing rec naming it.
proc num_rec {cell entry what got ref tol_pct {unit ps} {tol_abs 0.0}} {
    foreach {v name} [list $got Liberty $ref run] {
        if {![finite $v]} { return [rec $cell $entry 0 "$what: $name value \"$v\" is not a finite number"] }
    }
    set ok [expr {abs($got - $ref) <= max($tol_abs, $tol_pct / 100.0 * abs($ref))}]
    set e [expr {$ref == 0 ? "at 0" : [format %+.3f%% [pct_err $got $ref]]}]
    rec $cell $entry $ok [format "%s: Liberty %.6g %s, run %.6g %s (%s, tolerance %.2f%%%s)" \
        $what $got $unit $ref $unit $e $tol_pct [expr {$tol_abs > 0 ? " or $tol_abs $unit" : ""}]]
}
# top_rec --
#   Purpose: max_capacitance at the largest index_2 load (the tables end there): the
#            limiting transition tr there must not exceed max_transition mt by more than
#            tol_maxcap_pct % (one-sided: any transition below passes).
#   Arguments: cell, entry, words (the comparison in words), tr, mt (ps).
#   Result: a rec; a tr or mt that is not a finite number is a failing rec naming it.
proc top_rec {cell entry words tr mt} {
    foreach {v name} [list $tr "limiting transition" $mt max_transition] {
        if {![finite $v]} { return [rec $cell $entry 0 "$words: $name \"$v\" is not a finite number"] }
    }
    rec $cell $entry [expr {$tr <= $mt * (1.0 + $::tol_maxcap_pct / 100.0)}] $words
}
# The expected arcs of a cell that the Liberty's arc matches (facts), or {}.
proc fact_arc {cell pin a} {
    foreach f [fact $cell arcs] {
        lassign $f rp p tt
        if {$rp eq [dict get $a related_pin] && $p eq $pin && $tt eq [dict get $a timing_type]} { return $f }
    }
    return {}
}

# compare_delay --
#   Purpose: a) for one cell of a target: every delay arc's tables at its points and its
#            timing_sense against the runs.
proc compare_delay {t cell} {
    set cd [lib_cell [dict get $t lib] [dict get $t src] $cell]
    set excd [expr {[dict get $t exclude] eq "" ? {} : [lib_cell [dict get $t exclude] [dict get $t src] $cell]}]
    set out {}
    foreach pa [libread::arcs $cd] {
        lassign $pa pin a
        if {![is_delay_arc $a]} continue
        set entry "[dict get $a related_pin]->$pin [dict get $a timing_type]"
        if {[fact_arc $cell $pin $a] eq ""} {
            lappend out [rec $cell $entry 0 "an arc the cell does not have"]
            continue
        }
        set missing [lmap k {cell_rise cell_fall rise_transition fall_transition} {
            if {[dict exists $a $k]} continue; set k }]
        if {[llength $missing]} {
            lappend out [rec $cell $entry 0 "no [join $missing {, }] table"]
            continue
        }
        set sensed ""
        foreach p [delay_points [point_arc $t $cell $pin $a] [same_arc $excd $pin $a] [npoints $t]] {
            lassign $p i j
            set s [lindex [dict get $a index_1_ps] $i]
            set l [lindex [dict get $a index_2_ff] $j]
            set r [dict create]
            foreach e {rise fall} {
                dict set r $e [result_of $t $cell delay [dict create pin $pin related_pin [dict get $a related_pin] \
                    timing_type [dict get $a timing_type] edge $e slew_ps $s load_ff $l]]
            }
            set oer [dict get $r rise out_edge]
            set oef [dict get $r fall out_edge]
            if {[dict get $a timing_type] eq "rising_edge"} {
                set sense [expr {$oer eq "rise" && $oef eq "fall" ? "non_unate" : "none"}]
            } elseif {$oer ne $oef} {
                set sense [expr {$oer eq "rise" ? "positive_unate" : "negative_unate"}]
            } else {
                set sense "none"
            }
            if {$sensed eq ""} {
                set sensed $sense
                set got [expr {[dict exists $a timing_sense] ? [dict get $a timing_sense] : "(none)"}]
                lappend out [rec $cell $entry [expr {$got eq $sense}] "timing_sense: Liberty $got, runs $sense"]
            }
            foreach e {rise fall} {
                set oe [dict get $r $e out_edge]
                set at [format "(%.4f ps, %.4f fF)" $s $l]
                lappend out [num_rec $cell $entry "cell_$oe at $at" [lindex [dict get $a cell_$oe] $i $j] \
                    [dict get $r $e delay_ps] $::tol_delay_pct]
                lappend out [num_rec $cell $entry "${oe}_transition at $at" [lindex [dict get $a ${oe}_transition] $i $j] \
                    [dict get $r $e transition_ps] $::tol_delay_pct]
            }
        }
    }
    return $out
}

# compare_maxcap --
#   Purpose: e) every output's max_capacitance against the runs at that load.
proc compare_maxcap {t cell} {
    set cd [lib_cell [dict get $t lib] [dict get $t src] $cell]
    set thr [thr_of [dict get $t lib]]
    set mt [dict get $thr max_tr_ps]
    set out {}
    foreach p [dict get $cd pins] {
        if {[dict get $p direction] ne "output" || ![dict exists $p max_capacitance_ff]} continue
        set pin [dict get $p name]
        set entry "$pin max_capacitance"
        set mc [dict get $p max_capacitance_ff]
        set lim {}
        set top 0.0
        foreach a [dict get $p timing] {
            if {![is_delay_arc $a] || ![dict exists $a index_1_ps]} continue
            set top [expr {max($top, [tcl::mathfunc::max {*}[dict get $a index_2_ff]])}]
            foreach e {rise fall} {
                set r [result_of $t $cell maxcap [dict create pin $pin related_pin [dict get $a related_pin] \
                    timing_type [dict get $a timing_type] edge $e \
                    slew_ps [tcl::mathfunc::max {*}[dict get $a index_1_ps]] load_ff $mc]]
                set tr [dict get $r transition_ps]
                set what "[dict get $r out_edge] transition of [dict get $a related_pin]->$pin ([dict get $a timing_type], input $e)"
                if {$lim eq "" || $tr eq "unfinished" || ([lindex $lim 0] ne "unfinished" && $tr > [lindex $lim 0])} {
                    set lim [list $tr $what]
                }
            }
        }
        if {$lim eq ""} {
            lappend out [rec $cell $entry 0 "max_capacitance on an output without delay arcs"]
            continue
        }
        lassign $lim tr what
        if {$tr eq "unfinished"} {
            lappend out [rec $cell $entry 0 [format "at %.4f fF the %s does not finish within the run: far above max_transition %.1f ps" $mc $what $mt]]
        } elseif {abs($mc - $top) <= 1e-4 * $top} {
            lappend out [top_rec $cell $entry [format "max_capacitance %.4f fF is the largest index_2 load: the limiting %s there is %.2f ps, max_transition %.1f ps" $mc $what $tr $mt] $tr $mt]
        } else {
            lappend out [num_rec $cell $entry [format "the limiting %s at max_capacitance %.4f fF against max_transition" $what $mc] \
                $mt $tr $::tol_maxcap_pct]
        }
    }
    return $out
}

# compare_cap --
#   Purpose: d) every input's capacitance, rise_capacitance and fall_capacitance.
proc compare_cap {t cell} {
    set cd [lib_cell [dict get $t lib] [dict get $t src] $cell]
    set out {}
    foreach p [dict get $cd pins] {
        set pin [dict get $p name]
        if {[dict get $p direction] ne "input" || ![dict exists [fact $cell caps] $pin]} continue
        set entry "$pin capacitance"
        if {![dict exists $p capacitance_ff]} {
            lappend out [rec $cell $entry 0 "no capacitance"]
            continue
        }
        set r [result_of $t $cell cap [dict create pin $pin edge rise]]
        set f [result_of $t $cell cap [dict create pin $pin edge fall]]
        foreach k {rise_capacitance fall_capacitance capacitance} ref [list $r $f [expr {($r + $f) / 2.0}]] {
            if {![dict exists $p ${k}_ff]} {
                lappend out [rec $cell $entry 0 "no $k"]
                continue
            }
            lappend out [num_rec $cell $entry $k [dict get $p ${k}_ff] $ref $::tol_cap_pct fF]
        }
    }
    return $out
}

# compare_leak --
#   Purpose: f) every state's leakage_power and cell_leakage_power (the mean of the
#            states' runs); a state missing, given twice or not one of the cell's is a
#            disagreement.
proc compare_leak {t cell} {
    set cd [lib_cell [dict get $t lib] [dict get $t src] $cell]
    set src [source_of [dict get $t src] $cell]
    set out {}
    set entry leakage
    # A cell without leakage_power groups is compare_complete's to report.
    if {![llength [dict get $cd leakage]]} { return {} }
    set runs {}
    set byst [dict create]
    foreach l [dict get $cd leakage] {
        set s [when_state [dict get $l when]]
        if {$s eq ""} {
            lappend out [rec $cell $entry 0 "when \"[dict get $l when]\" is not a state of the cell's pins"]
            continue
        }
        dict lappend byst [state_key $s] [dict get $l value_nw]
    }
    foreach s [leak_states $cell $src] {
        set k [state_key $s]
        set r [dict get [result_of $t $cell leak [dict create state $s]] power_nw]
        lappend runs $r
        if {![dict exists $byst $k]} {
            lappend out [rec $cell $entry 0 "state $k has no leakage_power"]
            continue
        }
        set vals [dict get $byst $k]
        dict unset byst $k
        if {[llength $vals] != 1} {
            lappend out [rec $cell $entry 0 "state $k has [llength $vals] leakage_power groups"]
            continue
        }
        lappend out [num_rec $cell $entry "leakage_power when $k" [lindex $vals 0] $r $::tol_leak_pct nW $::tol_leak_nw]
    }
    foreach k [dict keys $byst] {
        lappend out [rec $cell $entry 0 "when \"$k\" is not a state the cell's leakage needs"]
    }
    set mean [expr {[tcl::mathop::+ {*}$runs] / double([llength $runs])}]
    if {![dict exists $cd cell_leakage_nw]} {
        lappend out [rec $cell $entry 0 "no cell_leakage_power"]
    } else {
        lappend out [num_rec $cell $entry "cell_leakage_power (mean of the states)" [dict get $cd cell_leakage_nw] \
            $mean $::tol_leak_pct nW $::tol_leak_nw]
    }
    return $out
}

# compare_seq --
#   Purpose: b), c) the latch's setup_falling and hold_falling tables and the enable's
#            min_pulse_width at their points, by the runs at value + and - delta.
proc compare_seq {t cell} {
    set cd [lib_cell [dict get $t lib] [dict get $t src] $cell]
    set excd [expr {[dict get $t exclude] eq "" ? {} : [lib_cell [dict get $t exclude] [dict get $t src] $cell]}]
    set thr [thr_of [dict get $t lib]]
    set vdd [dict get $thr vdd_v]
    set d $::seq_delta_ps
    set out {}
    foreach pa [libread::arcs $cd] {
        lassign $pa pin a
        set tt [dict get $a timing_type]
        set entry "$pin $tt"
        set pct [degrade_of $a]
        set ex [same_arc $excd $pin $a]
        if {[is_seq_arc $a] && "seq" ni [types_of $t]} continue
        if {$tt eq "min_pulse_width" && "mpw" ni [types_of $t]} continue
        if {[is_seq_arc $a]} {
            if {![dict exists $a index_2_ps]} {
                lappend out [rec $cell $entry 0 "not a table over the two transitions"]
                continue
            }
            set kind [expr {$tt eq "setup_falling" ? "setup" : "hold"}]
            foreach tab {rise_constraint fall_constraint} e {rise fall} {
                if {![dict exists $a $tab]} {
                    lappend out [rec $cell $entry 0 "no $tab"]
                    continue
                }
                foreach p [seq_points $a $ex] {
                    lassign $p i j
                    set cs [lindex [dict get $a index_1_ps] $i]
                    set ds [lindex [dict get $a index_2_ps] $j]
                    set c [lindex [dict get $a $tab] $i $j]
                    set base [dict create kind $kind edge $e cslew_ps $cs dslew_ps $ds]
                    set ref {}
                    if {$kind eq "setup"} {
                        set ref [result_of $t $cell seq [dict create kind open edge $e dslew_ps $ds]]
                    }
                    set hi [seq_pass $kind $e [result_of $t $cell seq [dict merge $base [dict create offset_ps [expr {$c + $d}]]]] $ref $vdd $pct]
                    set lo [seq_pass $kind $e [result_of $t $cell seq [dict merge $base [dict create offset_ps [expr {$c - $d}]]]] $ref $vdd $pct]
                    lappend out [rec $cell $entry [expr {$hi && !$lo}] [format \
                        "%s at (SLEEP_B %.4f ps, D %.4f ps) = %.3f ps: at +%.1f ps %s, at -%.1f ps %s" \
                        $tab $cs $ds $c $d [expr {$hi ? "passes" : "FAILS"}] $d [expr {$lo ? "PASSES" : "fails"}]]]
                }
            }
        } elseif {$tt eq "min_pulse_width"} {
            if {![dict exists $a rise_constraint]} {
                lappend out [rec $cell $entry 0 "no rise_constraint (the minimum high pulse)"]
                continue
            }
            foreach i [mpw_points $a $ex] {
                set s [lindex [dict get $a index_1_ps] $i]
                set w [lindex [dict get $a rise_constraint] $i]
                set tri [triangle_ps $thr $s]
                set ws [mpw_widths $thr $s $w]
                set at [format "rise_constraint at %.4f ps = %.3f ps (triangle %.3f ps)" $s $w $tri]
                if {![llength $ws]} {
                    lappend out [rec $cell $entry 0 "$at: below the triangle"]
                    continue
                }
                set verdict {}
                foreach x $ws {
                    set n 0
                    foreach e {rise fall} {
                        set ref [result_of $t $cell mpw [dict create kind mpwref edge $e slew_ps $s]]
                        incr n [seq_pass mpw $e [result_of $t $cell mpw [dict create kind mpw edge $e slew_ps $s width_ps $x]] $ref $vdd $pct]
                    }
                    lappend verdict $n
                }
                if {[llength $ws] == 1} {
                    lappend out [rec $cell $entry [expr {[lindex $verdict 0] == 2}] \
                        "$at: the triangle, [expr {[lindex $verdict 0] == 2 ? "passes" : "FAILS"}] for both data values"]
                } else {
                    lassign $verdict vh vl
                    lappend out [rec $cell $entry [expr {$vh == 2 && $vl < 2}] [format "%s: at %.3f ps %s, at %.3f ps %s" \
                        $at [lindex $ws 0] [expr {$vh == 2 ? "passes" : "FAILS"}] [lindex $ws 1] [expr {$vl < 2 ? "fails" : "PASSES"}]]]
                }
            }
        }
    }
    return $out
}

# compare_struct --
#   Purpose: g) a cell's pg_pin groups, pg_types and voltage names, and every signal
#            pin's related power and ground pins, against its netlist's supply ports.
#            Pure.
proc compare_struct {t cell} {
    set lib [dict get $t lib]
    set cd [lib_cell $lib [dict get $t src] $cell]
    set src [source_of [dict get $t src] $cell]
    set thr [thr_of $lib]
    set out {}
    set want [lmap p [dict get $src ports] {expr {[dict exists $::supplies $p] ? $p : [continue]}}]
    set have [dict keys [dict get $cd pg_pins]]
    lappend out [rec $cell pg_pin [expr {[lsort $want] eq [lsort $have]}] \
        "pg_pin groups {[lsort $have]}, the netlist's supply ports {[lsort $want]}"]
    dict for {pg g} [dict get $cd pg_pins] {
        if {![dict exists $::pg_types $pg]} continue
        set ty [dict get $g pg_type]
        lappend out [rec $cell pg_pin [expr {$ty eq [dict get $::pg_types $pg]}] "pg_pin $pg pg_type $ty, want [dict get $::pg_types $pg]"]
        set vn [dict get $g voltage_name]
        set v [expr {[dict get $::supplies $pg] eq "vdd" ? [dict get $thr vdd_v] : 0.0}]
        if {![dict exists $lib voltage_map $vn]} {
            lappend out [rec $cell pg_pin 0 "pg_pin $pg voltage_name $vn is not in voltage_map"]
        } else {
            lappend out [rec $cell pg_pin [expr {abs([dict get $lib voltage_map $vn] - $v) < 1e-6}] \
                "pg_pin $pg voltage_name $vn at [dict get $lib voltage_map $vn] V, want $v V"]
        }
    }
    foreach p [dict get $cd pins] {
        foreach {k want} [list related_power_pin [fact $cell power] related_ground_pin VGND] {
            set got [expr {[dict exists $p $k] ? [dict get $p $k] : "(none)"}]
            lappend out [rec $cell related_pin [expr {$got eq $want}] "pin [dict get $p name] $k $got, want $want"]
        }
    }
    return $out
}
# compare_voltage_map --
#   Purpose: g) the library's voltage_map: exactly the supply names of the checked cells,
#            power and well-bias rails at nom_voltage, grounds at 0 V. Pure.
proc compare_voltage_map {t} {
    set lib [dict get $t lib]
    set vdd [dict get [thr_of $lib] vdd_v]
    set want {}
    foreach cell [dict get $t cells] {
        foreach p [dict get [source_of [dict get $t src] $cell] ports] {
            if {[dict exists $::supplies $p] && $p ni $want} { lappend want $p }
        }
    }
    set vm [dict get $lib voltage_map]
    set out [list [rec library voltage_map [expr {[lsort [dict keys $vm]] eq [lsort $want]}] \
        "voltage_map names {[lsort [dict keys $vm]]}, the cells' supply ports {[lsort $want]}"]]
    dict for {n v} $vm {
        if {![dict exists $::supplies $n]} continue
        set w [expr {[dict get $::supplies $n] eq "vdd" ? $vdd : 0.0}]
        lappend out [rec library voltage_map [expr {abs($v - $w) < 1e-6}] "voltage_map $n $v V, want $w V"]
    }
    return $out
}
# compare_complete --
#   Purpose: g) the entries a complete Liberty holds for a cell: every arc of the cell's
#            function with its four tables, the latch's setup_falling and hold_falling
#            of D against SLEEP_B and SLEEP_B's min_pulse_width, the capacitance trio of
#            every input, max_capacitance of every output, leakage. Pure.
proc compare_complete {t cell} {
    set cd [lib_cell [dict get $t lib] [dict get $t src] $cell]
    if {$cd eq ""} { return [list [rec $cell complete 0 "the Liberty has no such cell"]] }
    set out {}
    set have [lmap pa [libread::arcs $cd] {
        lassign $pa pin a
        list [dict get $a related_pin] $pin [dict get $a timing_type]
    }]
    set want [lmap f [fact $cell arcs] {lrange $f 0 2}]
    set l [fact $cell latch]
    if {$l ne ""} {
        lappend want [list [dict get $l enable] [dict get $l data] setup_falling] \
            [list [dict get $l enable] [dict get $l data] hold_falling] \
            [list [dict get $l enable] [dict get $l enable] min_pulse_width]
    }
    foreach w $want {
        lappend out [rec $cell complete [expr {$w in $have}] "arc [lindex $w 0]->[lindex $w 1] [lindex $w 2]"]
    }
    foreach h $have {
        if {$h ni $want} { lappend out [rec $cell complete 0 "arc [lindex $h 0]->[lindex $h 1] [lindex $h 2] is not one of the cell's"] }
    }
    foreach p [dict get $cd pins] {
        set n [dict get $p name]
        if {[dict get $p direction] eq "input"} {
            lappend out [rec $cell complete [expr {[dict exists $p capacitance_ff] && [dict exists $p rise_capacitance_ff]
                && [dict exists $p fall_capacitance_ff]}] "pin $n capacitance, rise_capacitance, fall_capacitance"]
        } elseif {[llength [dict get $p timing]]} {
            lappend out [rec $cell complete [dict exists $p max_capacitance_ff] "pin $n max_capacitance"]
        }
    }
    lappend out [rec $cell complete [expr {[llength [dict get $cd leakage]] > 0 && [dict exists $cd cell_leakage_nw]}] \
        "leakage_power and cell_leakage_power"]
    return $out
}

# comparisons --
#   Purpose: every comparison of the given types (delay maxcap cap leak seq struct) for
#            a target's cells (run `prepare` first for the simulated ones).
proc comparisons {t types} {
    set out {}
    set on [types_of $t]
    foreach cell [dict get $t cells] {
        if {[lib_cell [dict get $t lib] [dict get $t src] $cell] eq ""} continue
        foreach ty $types {
            # The entry types a comparison needs (complete needs no run).
            set req [dict get {delay delay maxcap maxcap cap cap leak leak seq {seq mpw} struct pg complete {}} $ty]
            set any [llength [lmap x $req {expr {$x in $on ? $x : [continue]}}]]
            if {[llength $req] && !$any} continue
            lappend out {*}[compare_$ty $t $cell]
        }
    }
    return $out
}
# disagreements --
#   Purpose: the comparisons that fail, in words "cell C, ENTRY: what".
proc disagreements {t types} {
    set bad {}
    foreach r [comparisons $t $types] {
        lassign $r cell entry ok words
        if {!$ok} { lappend bad "$cell, $entry: $words" }
    }
    return $bad
}
# type_bad --
#   Purpose: the failing comparisons of one entry type on a target, in words "cell C,
#            ENTRY: what" (seq: the setup_falling and hold_falling entries; mpw: the
#            min_pulse_width ones, both of compare_seq).
#   Arguments: t (a target, prepared), ty (delay maxcap cap leak seq mpw pg), checks (the
#              comparisons that hold it: delay maxcap cap leak seq struct), vmap (1: the
#              library's voltage_map too).
#   Result: the lines; a target with no comparison of the type is one line saying so
#           (nothing checked is never a pass).
proc type_bad {t ty checks {vmap 0}} {
    set recs [comparisons $t $checks]
    if {$vmap} { lappend recs {*}[compare_voltage_map $t] }
    if {$ty in {seq mpw}} {
        set pat [expr {$ty eq "mpw" ? "* min_pulse_width" : "* *_falling"}]
        set recs [lmap r $recs {expr {[string match $pat [lindex $r 1]] ? $r : [continue]}}]
    }
    if {![llength $recs]} { return [list "no $ty comparison on target [dict get $t label]"] }
    lmap r $recs {
        lassign $r cell entry ok words
        if {$ok} continue
        string cat "$cell, $entry: $words"
    }
}
# The {cell entry} pairs that disagree, sorted and unique.
proc bad_entries {t types} {
    set out {}
    foreach r [comparisons $t $types] {
        lassign $r cell entry ok
        if {!$ok} { lappend out [list $cell $entry] }
    }
    return [lsort -unique $out]
}

# ---------------------------------------------------------------------------
# Mutations of a read Liberty (h)
# ---------------------------------------------------------------------------
# mutate --
#   Purpose: a copy of a read library with one fault planted in one cell.
#   Arguments: lib, full (the cell's full name), how, args:
#     scale_table PIN RP TYPE TABLE FACTOR [I J]   one value (or the whole table) x FACTOR
#     swap_tables PIN RP TYPE A B                   two tables of an arc swapped
#     set_sense PIN RP TYPE SENSE                   the arc's timing_sense
#     swap_types PIN RP TYPE_A TYPE_B               the timing_types of two arcs swapped
#     swap_value PIN RP TYPE_A TYPE_B TABLE I J     one value of a table swapped between
#                                                   two arcs (setup taken for hold there)
#     scale_pin PIN KEYS FACTOR                     pin attributes x FACTOR
#     swap_pin PIN KEY_A KEY_B                      two pin attributes swapped
#     set_pin PIN KEY VALUE                         a pin attribute set
#     scale_leak K FACTOR                           leakage_power group K (or "cell") x FACTOR
#     set_pg PG KEY VALUE                           a pg_pin attribute set
#     drop_pg PG                                    a pg_pin group removed
#     set_vmap NAME VOLTS                           a voltage_map entry (library; full ignored)
#   Result: the library.
proc mutate {lib full how args} {
    if {$how eq "set_vmap"} {
        dict set lib voltage_map [lindex $args 0] [lindex $args 1]
        return $lib
    }
    set cd [dict get $lib cells $full]
    switch -- $how {
        set_pg {
            lassign $args pg k v
            dict set cd pg_pins $pg $k $v
            dict set lib cells $full $cd
            return $lib
        }
        drop_pg {
            dict unset cd pg_pins [lindex $args 0]
            dict set lib cells $full $cd
            return $lib
        }
        scale_leak {
            lassign $args k f
            if {$k eq "cell"} {
                dict set cd cell_leakage_nw [expr {$f * [dict get $cd cell_leakage_nw]}]
            } else {
                set ls [dict get $cd leakage]
                set l [lindex $ls $k]
                dict set l value_nw [expr {$f * [dict get $l value_nw]}]
                lset ls $k $l
                dict set cd leakage $ls
            }
            dict set lib cells $full $cd
            return $lib
        }
    }
    set pins {}
    foreach p [dict get $cd pins] {
        if {[dict get $p name] eq [lindex $args 0]} {
            switch -- $how {
                scale_pin {
                    lassign $args - ks f
                    foreach k $ks { dict set p $k [expr {$f * [dict get $p $k]}] }
                }
                set_pin {
                    lassign $args - k v
                    dict set p $k $v
                }
                swap_pin {
                    lassign $args - a b
                    set x [dict get $p $a]
                    dict set p $a [dict get $p $b]
                    dict set p $b $x
                }
                swap_value {
                    lassign $args - rp ta tb tab i j
                    set ts [dict get $p timing]
                    set ka [lsearch -exact [lmap a $ts {expr {[dict get $a related_pin] eq $rp ? [dict get $a timing_type] : ""}}] $ta]
                    set kb [lsearch -exact [lmap a $ts {expr {[dict get $a related_pin] eq $rp ? [dict get $a timing_type] : ""}}] $tb]
                    set a [lindex $ts $ka]
                    set b [lindex $ts $kb]
                    set ra [dict get $a $tab]
                    set rb [dict get $b $tab]
                    set x [lindex $ra $i $j]
                    lset ra $i $j [lindex $rb $i $j]
                    lset rb $i $j $x
                    dict set a $tab $ra
                    dict set b $tab $rb
                    lset ts $ka $a
                    lset ts $kb $b
                    dict set p timing $ts
                }
                default {
                    set ts {}
                    foreach a [dict get $p timing] {
                        set ts [lappend ts [mutate_arc $a $how {*}[lrange $args 1 end]]]
                    }
                    dict set p timing $ts
                }
            }
        }
        lappend pins $p
    }
    dict set cd pins $pins
    dict set lib cells $full $cd
    return $lib
}
proc mutate_arc {a how rp args} {
    if {[dict get $a related_pin] ne $rp} { return $a }
    set tt [dict get $a timing_type]
    switch -- $how {
        scale_table {
            lassign $args type tab f i j
            if {$tt ne $type} { return $a }
            set rows [dict get $a $tab]
            if {$i eq ""} {
                set rows [lmap r $rows {lmap v $r {expr {$f * $v}}}]
            } elseif {$j eq ""} {
                lset rows $i [expr {$f * [lindex $rows $i]}]
            } else {
                lset rows $i $j [expr {$f * [lindex $rows $i $j]}]
            }
            dict set a $tab $rows
        }
        swap_tables {
            lassign $args type x y
            if {$tt ne $type} { return $a }
            set v [dict get $a $x]
            dict set a $x [dict get $a $y]
            dict set a $y $v
        }
        set_sense {
            lassign $args type s
            if {$tt eq $type} { dict set a timing_sense $s }
        }
        swap_types {
            lassign $args ta tb
            if {$tt eq $ta} { dict set a timing_type $tb } elseif {$tt eq $tb} { dict set a timing_type $ta }
        }
        default { error "libcheck: no mutation $how" }
    }
    return $a
}
