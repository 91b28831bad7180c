# indep.tcl -- the independent checks' own derivations, decks, runner and readers of a
# main job's outputs (sourced by flow-independent.test and repo-faults.test). See the head of
# flow-independent.test for what is checked, with which tolerances, and why.
#
# Everything here reads the job under test through ::job (tests/common.tcl): its result
# dict and the files it wrote. The net models are read from the run folder's candidates
# (run/candidates: every net in every file, before the accuracy gates leave any out);
# flow-job.test (flow-written-2) shows that each written file carries those same nets' entries.
# repo-faults.test uses the decks and runner here on rows of its own (the study stage of a copy
# of the code with a planted fault) and sets ::indep::results to its runs.
namespace eval ::indep {
    variable failed_before $::tcltest::numTests(Failed)
    # The tt corner of the job (Liberty PVT tt_025C_1v80): supply and temperature.
    variable vdd_v 1.8
    variable temp_c 25
    # Delay and slew thresholds (percent of VDD), as in the kit's Liberty header.
    variable delay_pct 50.0
    variable slew_lo_pct 20.0
    variable slew_hi_pct 80.0
    # Transient step (ps): not the job's 10 ps.
    variable step_ps 2
    variable tol_pct 1.0
    variable tol_ps 1.0
    # A replayed victim has settled when its last value is within this fraction of VDD of
    # its rail.
    variable settle_frac 0.05
    variable wire_tol_pct 2.0
    variable wire_tol_ps 0.05
    # err_folded_pct of the switch-factor table against (F-C)/C of the runs here
    # (percentage points; see the head of the file).
    variable err_tol_pp 1.0
    # The length rule's load against the Liberty's max_capacitance (fF; see the head).
    variable cap_tol_ff 2e-4
    # At most this many ngspice processes at once (the machine is shared).
    variable max_procs 2
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        usfx-independent-[pid]]
}

# ------------------------------------------------------------------ small helpers

# A file's text.
proc ::indep::read {path} {
    set fh [open $path]
    set text [::read $fh]
    close $fh
    return $text
}

# ------------------------------------------------------------------ the verdicts
# The replay's verdicts on synthetic numbers are held by tests/repo-tolerance.test: just past
# each side and each term of every tolerance fails, just inside passes, a garbled value
# fails naming it, and one item of many fails naming that item.

# ::indep::number --
#   Purpose: a value a verdict takes, as a finite number.
#   Arguments: what (names the value in the error), v.
#   Result: v. An empty, non-numeric, infinite or NaN value is an error naming what and v.
proc ::indep::number {what v} {
    if {![string is double -strict $v] || [catch {expr {abs($v) < Inf}} fin] || !$fin} {
        error "$what \"$v\" is not a finite number"
    }
    return $v
}

# ::indep::agree --
#   Purpose: the replay's tolerance: the job's value agrees with the value simulated here
#            when |job - sim| <= max(pct % of |sim|, ps), a relative term and an absolute
#            one, whichever is larger. The default is 1% of the independent value or
#            1 ps (tol_pct, tol_ps); ps 0 leaves the relative term alone.
#   Arguments: job (the job's value), sim (the independent one), pct (%), ps (the
#              absolute term, in the values' unit).
#   Result: 1 or 0. A job or sim value that is not a finite number is an error naming it.
proc ::indep::agree {job sim {pct ""} {ps ""}} {
    if {$pct eq ""} { set pct $::indep::tol_pct }
    if {$ps eq ""} { set ps $::indep::tol_ps }
    ::indep::number "job value" $job
    ::indep::number "independent value" $sim
    expr {abs($job - $sim) <= max($pct / 100.0 * abs($sim), $ps)}
}

# ::indep::check --
#   Purpose: ::indep::agree on one named value, as a line.
#   Arguments: what (names the item: net, edge, column), job, sim, pct, ps (as agree).
#   Result: "" when they agree, else a line naming what and both values (or, for a
#           value that is not a finite number, what and that value).
proc ::indep::check {what job sim {pct ""} {ps ""}} {
    if {[catch {::indep::agree $job $sim $pct $ps} ok]} { return "$what: $ok" }
    if {$ok} { return "" }
    format "%s: job %.3f ps, independent %.3f ps (%s)" $what $job $sim \
        [expr {$sim == 0 ? "at 0" : [format %+.2f%% [expr {100.0 * ($job - $sim) / $sim}]]}]
}

# ::indep::checks --
#   Purpose: ::indep::check on every item of a list.
#   Arguments: items (list of {what job sim}), pct, ps (as agree).
#   Result: the lines of the items that disagree, in order; an empty list of items is
#           one line saying so (nothing checked is never a pass).
proc ::indep::checks {items {pct ""} {ps ""}} {
    if {![llength $items]} { return [list "no values to check"] }
    set out {}
    foreach item $items {
        if {[llength $item] != 3} { lappend out "not an item {what job sim}: {$item}"; continue }
        lassign $item what job sim
        set line [::indep::check $what $job $sim $pct $ps]
        if {$line ne ""} { lappend out $line }
    }
    return $out
}

# ::indep::check_abs --
#   Purpose: an absolute tolerance alone: |got - want| <= tol (the switch-factor table's
#            err_folded_pct against the runs here, in percentage points: err_tol_pp; the
#            length rule's load against max_capacitance, in fF: cap_tol_ff).
#   Arguments: what (names the item), got, want, tol, unit (for the line).
#   Result: "" or a line naming what and both values; a value that is not a finite
#           number is a line naming it.
proc ::indep::check_abs {what got want tol unit} {
    if {[catch {::indep::number "value" $got; ::indep::number "reference" $want} msg]} { return "$what: $msg" }
    if {abs($got - $want) <= $tol} { return "" }
    format "%s: %.6g %s, here %.6g %s (%+.3g %s, tolerance %g %s)" $what $got $unit $want $unit \
        [expr {$got - $want}] $unit $tol $unit
}

# ::indep::floor_gap --
#   Purpose: the verdict on a below_floor row: its coupled delay c against the fold at
#            the floor f: confirmed when c is below f by more than the replay's
#            tolerance (tol_pct of f or tol_ps, whichever is larger: no fold reaches it),
#            within when c < f but not by that much, above when c >= f.
#   Arguments: c, f (ps).
#   Result: confirmed, within or above; a value that is not a finite number is an error
#           naming it.
proc ::indep::floor_gap {c f} {
    ::indep::number "coupled delay" $c
    ::indep::number "floor fold" $f
    if {!($c < $f)} { return above }
    if {$c < $f - max($::indep::tol_pct / 100.0 * $f, $::indep::tol_ps)} { return confirmed }
    return within
}

# ------------------------------------------- per-unit wire values, derived here again

# One RCX table: dict row -> column -> value (empty cells left out).
proc ::indep::tsv {name} {
    set path [file join $::usfx_shared references skywater-pdk-rcx $name]
    set lines [split [string map [list \r ""] [::indep::read $path]] \n]
    set cols [lrange [split [lindex $lines 0] \t] 1 end]
    set out [dict create]
    foreach line [lrange $lines 1 end] {
        set cells [split $line \t]
        foreach col $cols v [lrange $cells 1 end] {
            if {$col ne "" && [string trim $v] ne ""} {
                dict set out [string trim [lindex $cells 0]] [string trim $col] [string trim $v]
            }
        }
    }
    return $out
}

# The defaultsidewall CAP (aF/um) and OFFSET (um) of a layer in the first extraction
# style's first variant: the lines of the extract section are read in order, "variants"
# lines switch the variant list in force ("*" is every variant).
proc ::indep::sidewall {text types plane} {
    set in 0
    set want ""
    set active 1
    set hits {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {!$in} {
            if {$line eq "extract"} { set in 1 }
            continue
        }
        if {$line eq "end"} break
        switch -- [lindex $w 0] {
            style {
                if {$want ne ""} break
                set list [expr {[lindex $w 2] eq "variants" ? [lindex $w 3] : "()"}]
                set want [lindex [split $list ,] 0]
            }
            variants {
                set active [expr {[lindex $w 1] eq "*" || $want in [split [lindex $w 1] ,]}]
            }
            defaultsidewall {
                if {$active && [lindex $w 1] eq $types && [lindex $w 2] eq $plane} {
                    lappend hits [list [lindex $w 3] [expr {[llength $w] > 4 ? [lindex $w 4] : 0}]]
                }
            }
        }
    }
    if {[llength $hits] != 1} { error "tech file: [llength $hits] defaultsidewall $types $plane rules" }
    return [lindex $hits 0]
}

# WIDTH and the smallest spacing (width-0 entry of the SPACINGTABLE) of a LEF layer (um).
proc ::indep::lef {text layer} {
    if {![regexp "\nLAYER $layer\n(.*?)\nEND $layer\n" $text -> body]} { error "LEF: no layer $layer" }
    regexp {\n\s*WIDTH\s+([0-9.]+)\s*;} $body -> w
    regexp {SPACINGTABLE\s+PARALLELRUNLENGTH\s+0\s+WIDTH\s+0\s+([0-9.]+)} $body -> s
    list $w $s
}

# r (ohm/um), cg (fF/um: area over the layer beneath times width, plus the downward
# fringe of the one edge that faces no neighbour) and cc (fF/um: Magic's sidewall
# CAP / (space + OFFSET)) of a minimum-width wire at minimum space from its aggressor.
proc ::indep::perunit {layer under} {
    set names {poly Poly li1 {Local interconnect} met1 Metal1 met2 Metal2 met3 Metal3}
    set up [dict get $names $layer]
    set lo [dict get $names $under]
    set root [file join $::env(PDK_ROOT) sky130A]
    lassign [::indep::lef [::indep::read [file join $root libs.ref sky130_fd_sc_hd techlef \
        sky130_fd_sc_hd__nom.tlef]] $layer] w s
    regexp {\d+} $layer n
    lassign [::indep::sidewall [::indep::read [file join $root libs.tech magic sky130A.tech]] \
        allm$n metal$n] cap off
    set r [expr {[dict get [::indep::tsv resistance-values.tsv] $up "Resistivity (mohms/sq)"] / 1000.0 / $w}]
    set cg [expr {([dict get [::indep::tsv capacitance-parallel.tsv] $lo $up] * $w
        + [dict get [::indep::tsv capacitance-fringe-downward.tsv] $up $lo]) / 1000.0}]
    set cc [expr {$cap / ($s + $off) / 1000.0}]
    dict create r_ohm_per_um $r cg_ff_per_um $cg cc_ff_per_um $cc
}

# ------------------------------------------------------------- the job's outputs

# One key of the job's configuration (drivers, slews, cells, segments, ...).
proc ::indep::cfg {key} { dict get [::job] job $key }

# A driver's short name in the job's netlist names (the lpflow_ prefix dropped), and the
# tag of one pin net: SHORT_LENum (pin_TAG, drv_TAG, rcv_TAG).
proc ::indep::short {drv} {
    regsub {^lpflow_} $drv {} s
    return $s
}
proc ::indep::tag {drv len} { return [::indep::short $drv]_[format %.0f $len]um }

# The nets of the job's base topology (the checks here model one aggressor driven from
# the victim's side; the other topologies have checks of their own): list of {driver
# length_um}.
proc ::indep::nets {} {
    set base [::indep::cfg base_topology]
    lmap n [dict get [::job] nets] {expr {[lindex $n 2] eq $base ? [lrange $n 0 1] : [continue]}}
}
# The length limits of the base topology's drivers (usfx::lengths::limits' dict).
proc ::indep::limits {} { dict get [::job] limits [::indep::cfg base_topology] }
# The rows of a CSV the job wrote that belong to the base topology.
proc ::indep::base {rows} {
    set base [::indep::cfg base_topology]
    lmap r $rows {expr {[dict get $r topology] eq $base ? $r : [continue]}}
}

# A CSV file the job wrote, as a list of row dicts (values as written).
proc ::indep::csv {path} {
    set lines [split [string trim [::indep::read $path]] \n]
    set head [split [lindex $lines 0] ,]
    set out {}
    foreach line [lrange $lines 1 end] {
        set d [dict create]
        foreach k $head v [split $line ,] { dict set d $k $v }
        lappend out $d
    }
    return $out
}

# points.csv as a list of row dicts, the base topology's (cached).
proc ::indep::rows {} {
    variable rows
    if {![info exists rows]} { set rows [::indep::base [::indep::csv [dict get [::job] files points]]] }
    return $rows
}

# switch_factors.csv as a list of row dicts, the base topology's (cached).
proc ::indep::table {} {
    variable table
    if {![info exists table]} { set table [::indep::base [::indep::csv [dict get [::job] files switch_factors]]] }
    return $table
}

# The rows under test, chosen per driver from points.csv by fixed rules:
#   opp.EDGE  the opposite-direction training row with the largest delay_coupled_ps
#             among non-noise rows (the setup extreme),
#   same.EDGE the same-direction training non-noise row with the smallest
#             delay_coupled_ps (the hold extreme),
#   held      the held-out same-direction non-noise row with the smallest delay_coupled_ps,
#   noise     the opposite-direction training row marked noise with the smallest
#             delay_coupled_ps, where the driver has one: the job marks opposite noise
#             only where the victim crosses 50% more than once, so its first and last
#             crossings differ.
# Ties go to the first row in the file. Dict driver -> name -> row.
proc ::indep::picks {} {
    variable picks
    if {[info exists picks]} { return $picks }
    set picks [dict create]
    foreach drv [::indep::cfg drivers] {
        foreach {name dir held noise sense} {opp.rise opposite 0 0 max opp.fall opposite 0 0 max
                same.rise same 0 0 min same.fall same 0 0 min held same 1 0 min noise opposite 0 1 min} {
            set edge [lindex [split $name .] 1]
            set best ""
            foreach r [::indep::rows] {
                if {[dict get $r driver] ne $drv || [dict get $r direction] ne $dir
                    || [dict get $r heldout] != $held || [dict get $r noise] != $noise} continue
                if {$edge in {rise fall} && [dict get $r edge] ne $edge} continue
                set v [dict get $r delay_coupled_ps]
                if {$best eq "" || ($sense eq "max" ? $v > [dict get $best delay_coupled_ps]
                        : $v < [dict get $best delay_coupled_ps])} {
                    set best $r
                }
            }
            if {$best eq ""} {
                if {$name eq "noise"} continue
                error "points.csv has no $name row for $drv"
            }
            dict set picks $drv $name $best
        }
    }
    return $picks
}

# The fitted factor of a net, edge and direction (one per net, view and edge; every row
# of the group must carry the same).
proc ::indep::fit {drv len edge dir} {
    set f {}
    foreach r [::indep::rows] {
        if {[dict get $r driver] eq $drv && [dict get $r length_um] == $len
            && [dict get $r edge] eq $edge && [dict get $r direction] eq $dir} {
            lappend f [dict get $r sf_fit]
        }
    }
    set f [lsort -unique -real $f]
    if {[llength $f] != 1} { error "points.csv: $drv $len um $edge $dir rows carry factors $f" }
    return [lindex $f 0]
}

# The coupled run the SDF's min carries for a net and edge: the row of hold_delays.csv
# that names it (sdf_offset_ps: the best run of its pair or a neighbour, re-run at the
# job's model step), whose pair must hold the smallest same-direction training delay of
# points.csv at the smallest training victim slew (noise left out). A dict as a row of
# points.csv (driver length_um victim_slew_ps aggressor_slew_ps offset_ps edge direction).
proc ::indep::sdf_min_row {drv len edge} {
    variable hold
    if {![info exists hold]} { set hold [::indep::base [::indep::csv [dict get [::job] candidates hold_delays]]] }
    set vs [tcl::mathfunc::min {*}[::indep::cfg victim_slews_ps]]
    set h [lmap r $hold {expr {[dict get $r driver] eq $drv && [dict get $r length_um] == $len
        && [dict get $r edge] eq $edge && [dict get $r sdf_offset_ps] ne "" ? $r : [continue]}}]
    if {[llength $h] != 1} { error "hold_delays.csv: [llength $h] rows name the SDF's run of $drv $len um $edge" }
    set h [lindex $h 0]
    set best ""
    foreach r [::indep::rows] {
        if {[dict get $r driver] ne $drv || [dict get $r length_um] != $len || [dict get $r edge] ne $edge
            || [dict get $r direction] ne "same" || [dict get $r noise] || [dict get $r heldout]
            || [dict get $r victim_slew_ps] != $vs} continue
        if {$best eq "" || [dict get $r delay_coupled_ps] < $best} { set best [dict get $r delay_coupled_ps] }
    }
    if {[dict get $h victim_slew_ps] != $vs || $best eq "" || abs([dict get $h delay_best_ps] - $best) > 0.006} {
        error "hold_delays.csv: the SDF's run of $drv $len um $edge is not the smallest same-direction delay at $vs ps ($best)"
    }
    dict create driver $drv length_um $len victim_slew_ps $vs aggressor_slew_ps [dict get $h aggressor_slew_ps] \
        offset_ps [dict get $h sdf_offset_ps] edge $edge direction same
}

# The SDF's run of a net, edge and side: the fold at the fitted setup factor for max (ID
# of the victim alone), the hold view's best coupled run for min (ID of the pair).
proc ::indep::sdf_id {drv len edge tri} {
    set vs [::indep::cfg victim_slews_ps]
    if {$tri eq "max"} {
        return [::indep::fid $drv $len [tcl::mathfunc::max {*}$vs] $edge [::indep::fit $drv $len $edge opposite]]
    }
    return [::indep::cid [::indep::sdf_min_row $drv $len $edge]]
}

# The direction a view bounds (the job's measure rule: setup = opposite, last crossing;
# hold = same, first crossing) and the crossing it measures.
proc ::indep::dir_of {view} { dict get {setup opposite hold same} $view }
proc ::indep::crossing {dir} { dict get {opposite dlast same dfirst} $dir }

# The factor a switch-factor table row folds to ground: the fitted factor; the floor
# column for below_floor; the top of the job's fold grid for above_grid.
proc ::indep::tfactor {t} {
    switch -- [dict get $t factor] {
        below_floor { return [dict get $t floor] }
        above_grid  { return [tcl::mathfunc::max {*}[::indep::cfg fold_factors]] }
        default     { return [dict get $t factor] }
    }
}

# The coupled point of a switch-factor table row: its worst slews and offset, the
# direction of its view (or the one given, for the swapped-view mutant).
proc ::indep::tpoint {t {dir ""}} {
    if {$dir eq ""} { set dir [::indep::dir_of [dict get $t view]] }
    dict create driver [dict get $t driver] length_um [dict get $t length_um] \
        victim_slew_ps [dict get $t worst_victim_slew_ps] \
        aggressor_slew_ps [dict get $t worst_aggressor_slew_ps] \
        offset_ps [dict get $t worst_offset_ps] edge [dict get $t edge] direction $dir
}

# The SDF: dict iopath INST -> EDGE -> {min max}, wire DRIVER -> EDGE -> {min max}, in ps.
proc ::indep::sdf {} {
    set text [::indep::read [dict get [::job] candidates sdf]]
    if {![regexp {\(TIMESCALE\s+(\d+)\s*(ps|ns)\)} $text -> n unit]} { error "SDF: no TIMESCALE" }
    set scale [expr {$n * ($unit eq "ns" ? 1000.0 : 1.0)}]
    set t {\(([-0-9.]*):[-0-9.]*:([-0-9.]*)\)}
    set out [dict create]
    foreach {- inst body} [regexp -all -inline {\(INSTANCE\s+(\S+)\)\s*\(DELAY\s*\(ABSOLUTE((?:\s*\(IOPATH[^\n]*)+)} $text] {
        if {![regexp "\\(IOPATH A X\\s+$t\\s+$t\\)" $body -> r0 r1 f0 f1]} { error "SDF: $inst has no IOPATH A X" }
        dict set out iopath $inst rise [list [expr {$r0 * $scale}] [expr {$r1 * $scale}]]
        dict set out iopath $inst fall [list [expr {$f0 * $scale}] [expr {$f1 * $scale}]]
    }
    foreach {- from to r0 r1 f0 f1} [regexp -all -inline "\\(INTERCONNECT\\s+(\\S+)\\s+(\\S+)\\s+$t\\s+$t\\)" $text] {
        dict set out wire $from to $to
        dict set out wire $from rise [list [expr {$r0 * $scale}] [expr {$r1 * $scale}]]
        dict set out wire $from fall [list [expr {$f0 * $scale}] [expr {$f1 * $scale}]]
    }
    return $out
}

# A SPEF file: dict NET -> dict caps {node fF ...} res {{a b ohm} ...} total_ff conns.
# Coupling capacitors (two nodes) are refused: these SPEFs carry folded ground caps.
proc ::indep::spef {path} {
    variable spefs
    if {[info exists spefs($path)]} { return $spefs($path) }
    set text [::indep::read $path]
    regexp {\*C_UNIT\s+(\S+)\s+(\S+)} $text -> cn cu
    regexp {\*R_UNIT\s+(\S+)\s+(\S+)} $text -> rn ru
    set cs [expr {$cn * [dict get {FF 1.0 PF 1000.0} $cu]}]
    set rs [expr {$rn * [dict get {OHM 1.0 KOHM 1000.0} $ru]}]
    set out [dict create]
    set net ""
    set sect ""
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        switch -glob -- [lindex $w 0] {
            *D_NET { set net [lindex $w 1]; set sect ""
                     dict set out $net [dict create total_ff [expr {[lindex $w 2] * $cs}] caps {} res {} conns {}] }
            *CONN - *CAP - *RES { set sect [lindex $w 0] }
            *END { set net ""; set sect "" }
            default {
                if {$net eq ""} continue
                switch -- $sect {
                    *CONN { dict with out $net { lappend conns [lindex $w 1] } }
                    *CAP {
                        if {[llength $w] != 3} { error "SPEF $net: coupling or malformed cap \"$line\"" }
                        dict with out $net { lappend caps [lindex $w 1] [expr {[lindex $w 2] * $cs}] }
                    }
                    *RES {
                        dict with out $net { lappend res [list [lindex $w 1] [lindex $w 2] [expr {[lindex $w 3] * $rs}]] }
                    }
                }
            }
        }
    }
    set spefs($path) $out
    return $out
}

# The RC of one SPEF net as a chain from the driver pin to the receiver pin:
# dict r {ohm per resistor, from the driver} c {fF per node, driver node first}.
# A net that is not a single path through every resistor is an error.
proc ::indep::chain {net from to} {
    set res [dict get $net res]
    set caps [dict get $net caps]
    set node $from
    set r {}
    set c [list [dict get $caps $node]]
    set left $res
    while {$node ne $to} {
        set i [lsearch -index 0 -exact $left $node]
        set j [lsearch -index 1 -exact $left $node]
        if {($i < 0) == ($j < 0)} { error "SPEF: node $node is not on a single path" }
        set k [expr {$i >= 0 ? $i : $j}]
        set e [lindex $left $k]
        set node [lindex $e [expr {$i >= 0 ? 1 : 0}]]
        lappend r [lindex $e 2]
        lappend c [expr {[dict exists $caps $node] ? [dict get $caps $node] : 0.0}]
        set left [lreplace $left $k $k]
    }
    if {[llength $left]} { error "SPEF: [llength $left] resistors off the path $from -> $to" }
    if {[llength $c] != [dict size $caps]} { error "SPEF: caps on nodes off the path" }
    dict create r $r c $c
}

# The job's Liberty, read here: dict CELL -> PIN -> dict capacitance_ff max_capacitance_ff
# (the keys the pin has), from the cell/pin groups and the capacitive_load_unit.
proc ::indep::liberty {} {
    variable liberty
    if {[info exists liberty]} { return $liberty }
    set text [::indep::read [dict get [::job] files liberty]]
    if {![regexp {capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*(\w+)\s*\)} $text -> n u]} {
        error "Liberty: no capacitive_load_unit"
    }
    set scale [expr {$n * [dict get {ff 1.0 pf 1000.0} [string tolower $u]]}]
    set liberty [dict create]
    set cell ""
    set pin ""
    foreach line [split $text \n] {
        if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> cell]} { set pin ""; continue }
        if {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> pin]} continue
        if {$cell ne "" && $pin ne "" && [regexp {^\s*(capacitance|max_capacitance)\s*:\s*([-0-9.eE+]+)} $line -> k v]} {
            dict set liberty $cell $pin ${k}_ff [expr {$v * $scale}]
        }
    }
    return $liberty
}

# --------------------------------------------------------------------- the decks

# The .subckt name and ports of an extracted netlist.
proc ::indep::subckt {path} {
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} [::indep::read $path] -> name ports]} {
        error "$path: no .subckt line"
    }
    list $name [regexp -all -inline {\S+} $ports]
}

# One instance line of a cell: signal pins from conns, supplies and the isolation
# controls tied here (SLEEP=0 passes A on the isobufsrc and inputiso cells; KAPWR to VDD;
# inputisolatch SLEEP_B=1 is transparent).
proc ::indep::inst {name cell conns} {
    set path [dict get [::job] cells $cell netlist]
    lassign [::indep::subckt $path] sub ports
    set tie {VPWR vdd VPB vdd KAPWR vdd VGND 0 VNB 0 SLEEP 0 SLEEP_B vdd}
    set nodes [lmap p $ports {
        if {[dict exists $conns $p]} { dict get $conns $p } elseif {[dict exists $tie $p]} {
            dict get $tie $p } else { error "$cell: no connection for pin $p" }
    }]
    return "$name [join $nodes] $sub"
}

# The kit's tt models as a library of that one section, in the scratch folder
# (::tt_models, tests/common.tcl).
proc ::indep::models {} {
    ::tt_models [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice] \
        [file join $::indep::scratch models_tt.lib] corners/tt.spice
}

# Deck head: the kit's models (tt), the extracted netlists the job simulated, temperature.
proc ::indep::head {title cells} {
    set t "* $title\n"
    append t ".lib \"[::indep::models]\" tt\n"
    foreach c [lsort -unique $cells] {
        append t ".include \"[dict get [::job] cells $c netlist]\"\n"
    }
    append t ".temp $::indep::temp_c\n"
    return $t
}

# The full input ramp (s) of a 20-80% slew with its 50% at t50 (ps).
proc ::indep::ramp {t50_ps slew_ps} {
    set full [expr {$slew_ps * 100.0 / ($::indep::slew_hi_pct - $::indep::slew_lo_pct)}]
    list [expr {($t50_ps - $full / 2.0) * 1e-12}] [expr {($t50_ps + $full / 2.0) * 1e-12}]
}

# The victim's lines of both decks: the supply, its input source (parameters tv0 tv1
# vfrom vto), its driver onto node n0 and the receiver on node nN.
proc ::indep::victim {drv rcv n} {
    set t "Vdd vdd 0 $::indep::vdd_v\n"
    append t "Vin vin 0 PWL(0 {vfrom} {tv0} {vfrom} {tv1} {vto})\n"
    append t [::indep::inst Xdrv $drv {A vin X n0}] \n
    append t [::indep::inst Xrcv $rcv [list D n$n Q q]] \n
    return $t
}

# Deck of one victim net of driver drv alone: driver -> N-resistor chain with a ground
# cap on every node -> receiver. Parameters r1..rN (ohm), c0..cN (F), tv0 tv1 vfrom vto
# (victim input).
proc ::indep::net_deck {drv n} {
    set rcv [::indep::cfg receiver]
    set t [::indep::head "Usfx independent check: $drv victim net alone" [list $drv $rcv]]
    append t ".param [join [lmap i [::indep::iota 1 $n] {string cat r$i=1}]]\n"
    append t ".param [join [lmap i [::indep::iota 0 $n] {string cat c$i=1e-15}]]\n"
    append t ".param tv0=1e-9 tv1=1.1e-9 vfrom=0 vto=0\n"
    append t [::indep::victim $drv $rcv $n]
    foreach i [::indep::iota 1 $n] { append t "R$i n[expr {$i - 1}] n$i {r$i}\n" }
    foreach i [::indep::iota 0 $n] { append t "C$i n$i 0 {c$i}\n" }
    return $t
}

# Deck of the victim of driver drv beside its aggressor: both wires N pi segments with
# ground caps, coupling caps between nodes of the same index. Parameters rs (ohm per
# segment), cge cgm cce ccm (F: ground and coupling caps at the end and middle nodes),
# tv0 tv1 vfrom vto and ta0 ta1 afrom ato (the two inputs).
proc ::indep::pair_deck {drv n} {
    set agg [::indep::cfg aggressor_driver]
    set rcv [::indep::cfg receiver]
    set t [::indep::head "Usfx independent check: $drv victim beside $agg" [list $drv $agg $rcv]]
    append t ".param rs=1 cge=1e-15 cgm=1e-15 cce=1e-15 ccm=1e-15\n"
    append t ".param tv0=1e-9 tv1=1.1e-9 vfrom=0 vto=0 ta0=1e-9 ta1=1.1e-9 afrom=0 ato=0\n"
    append t [::indep::victim $drv $rcv $n]
    append t "Vagg ain 0 PWL(0 {afrom} {ta0} {afrom} {ta1} {ato})\n"
    append t [::indep::inst Xadrv $agg {A ain X m0}] \n
    append t [::indep::inst Xarcv $rcv [list D m$n Q mq]] \n
    foreach i [::indep::iota 1 $n] {
        append t "Rv$i n[expr {$i - 1}] n$i {rs}\nRa$i m[expr {$i - 1}] m$i {rs}\n"
    }
    foreach i [::indep::iota 0 $n] {
        set e [expr {$i == 0 || $i == $n ? "e" : "m"}]
        append t "Cgv$i n$i 0 {cg$e}\nCga$i m$i 0 {cg$e}\nCc$i n$i m$i {cc$e}\n"
    }
    return $t
}

proc ::indep::iota {a b} {
    set out {}
    for {set i $a} {$i <= $b} {incr i} { lappend out $i }
    return $out
}

# Run length (ps): past the victim input's full ramp and a late aggressor, a settling time
# of 600 ps plus 40 ps per fF of the victim's largest load, and extra_ps more (the
# transition runs, whose receiver pin swings at max_transition), rounded up to 100 ps,
# plus half a step: ngspice 45 can fail "Timestep too small" at the very end of a run
# whose stop time is a whole number of maximum steps. (Every point is checked to have
# settled at the end.)
proc ::indep::tstop {slew_ps offset_ps load_ff {extra_ps 0}} {
    set end [expr {[lindex [::indep::ramp [::indep::cfg vin_t50_ps] $slew_ps] 1] * 1e12}]
    set t [expr {$end + max(0.0, $offset_ps) + 600 + 40.0 * $load_ff + $extra_ps}]
    expr {int(ceil($t / 100.0)) * 100 + $::indep::step_ps / 2.0}
}

# The .control lines of one point: parameters, a transient, ngspice's own meas.
#   p: dict kind net|pair, driver, params (name -> value), edge, tstop_ps, n.
# Every point: dfirst dlast (victim input 50% to the receiver pin's first and last 50%
# crossing), ddrv (to the driver pin's first), vend (receiver pin at the end). Victims
# alone also: tslew, the receiver pin's 20-80% transition.
proc ::indep::control {id p} {
    set E [expr {[dict get $p edge] eq "rise" ? "RISE" : "FALL"}]
    set v50 [expr {$::indep::vdd_v * $::indep::delay_pct / 100.0}]
    set vlo [expr {$::indep::vdd_v * $::indep::slew_lo_pct / 100.0}]
    set vhi [expr {$::indep::vdd_v * $::indep::slew_hi_pct / 100.0}]
    set n [dict get $p n]
    set s $::indep::step_ps
    set tstop [dict get $p tstop_ps]
    set t ""
    dict for {k v} [dict get $p params] { append t "alterparam $k=$v\n" }
    append t "reset\necho INDEP_BEGIN $id\n"
    append t "tran ${s}p ${tstop}p 0 ${s}p\n"
    set trig "TRIG v(vin) VAL=$v50 $E=1"
    append t "meas tran dfirst $trig TARG v(n$n) VAL=$v50 $E=1\n"
    append t "meas tran dlast $trig TARG v(n$n) VAL=$v50 $E=LAST\n"
    append t "meas tran ddrv $trig TARG v(n0) VAL=$v50 $E=1\n"
    if {[dict get $p kind] eq "net"} {
        lassign [expr {$E eq "RISE" ? [list $vlo $vhi] : [list $vhi $vlo]}] a b
        append t "meas tran tslew TRIG v(n$n) VAL=$a $E=1 TARG v(n$n) VAL=$b $E=1\n"
    }
    append t "meas tran vend FIND v(n$n) AT=[expr {$tstop - $s}]p\n"
    append t "echo INDEP_END $id\ndestroy all\n"
    return $t
}

# A point of the victim net of drv alone with a factor folded to ground: N pi segments
# of len * (cg + sf * cc) / N, half of it at each end node (len um, vs ps, sf).
proc ::indep::folded {drv len vs edge sf {extra_ps 0}} {
    set pu [::indep::pu]
    set n [::indep::cfg segments]
    set cseg [expr {$len * ([dict get $pu cg_ff_per_um] + $sf * [dict get $pu cc_ff_per_um]) / $n}]
    set rseg [expr {$len * [dict get $pu r_ohm_per_um] / $n}]
    set r [lrepeat $n $rseg]
    set c [lmap i [::indep::iota 0 $n] {expr {$i == 0 || $i == $n ? $cseg / 2.0 : $cseg}}]
    ::indep::net_point $drv $vs $edge $r $c $extra_ps
}
# A point of the victim net of drv alone from its resistors r (ohm, from the driver) and
# node caps c (fF, driver node first): dict kind driver n edge params tstop_ps.
proc ::indep::net_point {drv vs edge r c {extra_ps 0}} {
    set n [llength $r]
    lassign [::indep::ramp [::indep::cfg vin_t50_ps] $vs] tv0 tv1
    lassign [expr {$edge eq "rise" ? [list 0 $::indep::vdd_v] : [list $::indep::vdd_v 0]}] vf vt
    set params [dict create]
    foreach i [::indep::iota 1 $n] x $r { dict set params r$i $x }
    foreach i [::indep::iota 0 $n] x $c { dict set params c$i [format %.6e [expr {$x * 1e-15}]] }
    set params [dict merge $params [dict create tv0 $tv0 tv1 $tv1 vfrom $vf vto $vt]]
    set load [expr {max(1.0, [::tcl::mathop::+ {*}$c])}]
    dict create kind net driver $drv n $n edge $edge params $params \
        tstop_ps [::indep::tstop $vs 0 $load $extra_ps]
}
# A coupled point (dict driver length_um victim_slew_ps aggressor_slew_ps offset_ps edge
# direction, e.g. a row of points.csv): both wires N pi segments, the aggressor's input
# edge opposite or equal to the victim's, its 50% offset_ps after the victim's.
proc ::indep::coupled {row} {
    set pu [::indep::pu]
    set n [::indep::cfg segments]
    dict with row {}
    set cg [expr {$length_um * [dict get $pu cg_ff_per_um] / $n}]
    set cc [expr {$length_um * [dict get $pu cc_ff_per_um] / $n}]
    set t50 [::indep::cfg vin_t50_ps]
    lassign [::indep::ramp $t50 $victim_slew_ps] tv0 tv1
    lassign [::indep::ramp [expr {$t50 + $offset_ps}] $aggressor_slew_ps] ta0 ta1
    lassign [expr {$edge eq "rise" ? [list 0 $::indep::vdd_v] : [list $::indep::vdd_v 0]}] vf vt
    lassign [expr {$direction eq "same" ? [list $vf $vt] : [list $vt $vf]}] af at
    set params [dict create rs [expr {$length_um * [dict get $pu r_ohm_per_um] / $n}] \
        cge [format %.6e [expr {$cg / 2.0 * 1e-15}]] cgm [format %.6e [expr {$cg * 1e-15}]] \
        cce [format %.6e [expr {$cc / 2.0 * 1e-15}]] ccm [format %.6e [expr {$cc * 1e-15}]] \
        tv0 $tv0 tv1 $tv1 vfrom $vf vto $vt ta0 $ta0 ta1 $ta1 afrom $af ato $at]
    set load [expr {$length_um * ([dict get $pu cg_ff_per_um] + 3.0 * [dict get $pu cc_ff_per_um])}]
    dict create kind pair driver $driver n $n edge $edge params $params \
        tstop_ps [::indep::tstop $victim_slew_ps $offset_ps $load]
}

# The per-unit values of the job's layer over its under-layer, derived here (cached).
proc ::indep::pu {} {
    variable pu
    if {![info exists pu]} {
        set pu [::indep::perunit [::indep::cfg layer] [::indep::cfg under]]
    }
    return $pu
}

# ------------------------------------------------------------------- running

# Log of one deck -> dict ID -> dict dfirst dlast ddrv (ps) vend (V) [tslew (ps)]. A point
# that did not finish, printed an error or a failed meas (or one that is not a finite
# number), or has not settled (its victim's last value more than settle_frac of VDD from
# its rail) is an error naming the deck and the point.
proc ::indep::parse {log deck ids points} {
    set sec [dict create]
    set cur ""
    foreach line [split $log \n] {
        if {[regexp {^INDEP_BEGIN (\S+)} $line -> id]} { set cur $id; dict set sec $id {}; continue }
        if {[regexp {^INDEP_END (\S+)} $line -> id]} { dict lappend sec $id INDEP_END; set cur ""; continue }
        if {$cur ne ""} { dict lappend sec $cur $line }
    }
    set out [dict create]
    foreach id $ids {
        if {![dict exists $sec $id] || [lindex [dict get $sec $id] end] ne "INDEP_END"} {
            error "$deck: point $id did not finish"
        }
        set lines [dict get $sec $id]
        foreach line $lines {
            if {[regexp -nocase {error|warning|failed|timestep too small|aborted|singular|Data Rows : 0} $line]} {
                error "$deck: point $id: ngspice said \"[string trim $line]\""
            }
        }
        set m [dict create]
        set keys {dfirst dlast ddrv vend}
        if {[dict get $points $id kind] eq "net"} { lappend keys tslew }
        foreach k $keys {
            set hit [lsearch -inline -regexp $lines "^$k\\s+="]
            if {![regexp {=\s*(\S+)} $hit -> v] || [catch {::indep::number $k $v}]} {
                error "$deck: point $id: no meas $k"
            }
            dict set m $k [expr {$k eq "vend" ? $v : $v * 1e12}]
        }
        set rail [expr {[dict get $points $id edge] eq "rise" ? $::indep::vdd_v : 0.0}]
        if {abs([dict get $m vend] - $rail) > $::indep::settle_frac * $::indep::vdd_v} {
            error "$deck: point $id: victim ends at [dict get $m vend] V, not settled"
        }
        dict set out $id $m
    }
    return $out
}

# Run the points (dict ID -> point): one deck per driver and kind (victim alone, victim
# beside aggressor), the longest first, at most max_procs ngspice processes at once, each
# in its own folder with a .spiceinit.
proc ::indep::simulate {points} {
    variable scratch
    variable done
    set decks [dict create]
    set cost [dict create]
    dict for {id p} $points {
        set name [dict get $p kind]-[::indep::short [dict get $p driver]]
        dict lappend decks $name $id
        dict incr cost $name [expr {int([dict get $p tstop_ps] * ([dict get $p kind] eq "pair" ? 2 : 1))}]
    }
    set queue {}
    foreach name [lsort -command [list apply {{c a b} {expr {[dict get $c $b] - [dict get $c $a]}}} $cost] [dict keys $decks]] {
        set ids [dict get $decks $name]
        set p0 [dict get $points [lindex $ids 0]]
        lappend queue $name [dict get $p0 kind] [dict get $p0 driver] $ids
    }
    set n [::indep::cfg segments]
    set started 0
    set done {}
    while {[llength $queue] || $started > [llength $done] / 2} {
        while {$started - [llength $done] / 2 < $::indep::max_procs && [llength $queue]} {
            set queue [lassign $queue name kind drv ids]
            set dir [file join $scratch $name]
            file delete -force $dir
            file mkdir $dir
            set fh [open [file join $dir .spiceinit] w]
            puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
            close $fh
            set text [expr {$kind eq "pair" ? [::indep::pair_deck $drv $n] : [::indep::net_deck $drv $n]}]
            append text ".control\n"
            foreach id $ids { append text [::indep::control $id [dict get $points $id]] }
            append text "quit\n.endc\n.end\n"
            set fh [open [file join $dir deck.cir] w]
            puts -nonewline $fh $text
            close $fh
            set pipe [open |[list sh -c {cd "$1" && exec ngspice -b deck.cir > ngspice.log 2>&1} sh $dir] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::indep::reap $pipe $name $ids]
            incr started
        }
        vwait ::indep::done
    }
    set out [dict create]
    foreach {name ids} $done {
        set log [::indep::read [file join $scratch $name ngspice.log]]
        set out [dict merge $out [::indep::parse $log [file join $name deck.cir] $ids $points]]
    }
    return $out
}
# fileevent handler: a finished ngspice process.
proc ::indep::reap {pipe name ids} {
    ::read $pipe
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        lappend ::indep::done $name $ids
    }
}

# ---------------------------------------------------------- the points under test

# A number in an ID: up to 4 decimals, trailing zeros dropped, m for a minus sign.
proc ::indep::w {x} {
    set s [format %.4f $x]
    regsub {\.?0+$} $s {} s
    string map {- m} $s
}
# The ID of a folded point (victim alone): net:SHORT:LEN:VS:EDGE:SF. The same point
# wanted by two checks is run once.
proc ::indep::fid {drv len vs edge sf} {
    return net:[::indep::short $drv]:[::indep::w $len]:[::indep::w $vs]:$edge:[::indep::w $sf]
}
# The ID of a coupled point (see ::indep::coupled): pair:SHORT:LEN:VS:AS:OFF:EDGE:DIR.
proc ::indep::cid {p} {
    dict with p {}
    return pair:[::indep::short $driver]:[::indep::w $length_um]:[::indep::w $victim_slew_ps]:[::indep::w $aggressor_slew_ps]:[::indep::w $offset_ps]:$edge:$direction
}

# The SPEF cases, per net: the max SPEF against the opposite row of the edge whose setup
# factor the SPEF must carry (the larger of the two), at the largest training victim
# slew; the min SPEF against the same-direction row of the edge with the smaller hold
# factor, at the smallest. List of dicts view driver len tag net from to edge vslew
# factor row.
proc ::indep::spef_cases {} {
    variable spef_cases
    if {[info exists spef_cases]} { return $spef_cases }
    set spef_cases {}
    set vs [::indep::cfg victim_slews_ps]
    foreach net [::indep::nets] {
        lassign $net drv len
        set tag [::indep::tag $drv $len]
        foreach {view dir pick vslew} [list max opposite max [tcl::mathfunc::max {*}$vs] \
                min same min [tcl::mathfunc::min {*}$vs]] {
            set best ""
            foreach edge {rise fall} {
                set f [::indep::fit $drv $len $edge $dir]
                if {$best eq "" || ($pick eq "max" ? $f > [lindex $best 1] : $f < [lindex $best 1])} {
                    set best [list $edge $f]
                }
            }
            lassign $best edge f
            set row ""
            foreach r [::indep::rows] {
                if {[dict get $r driver] eq $drv && [dict get $r length_um] == $len && [dict get $r edge] eq $edge
                    && [dict get $r direction] eq $dir && [dict get $r victim_slew_ps] == $vslew} {
                    set row $r
                    break
                }
            }
            lappend spef_cases [dict create view $view driver $drv len $len tag $tag net pin_$tag \
                from drv_$tag:X to rcv_$tag:D edge $edge vslew $vslew factor $f row $row]
        }
    }
    return $spef_cases
}

# The transition runs of the length rule, per driver: the victim alone at the rule's
# factor (the job's length_factor) and victim input slew (the driver's limits), both
# edges: at ltr_um when the driver is limited by max_transition, and at half of it (the
# mutant), and at each of its sample lengths. List of dicts driver what (ltr|half|len)
# len edge id.
proc ::indep::transition_runs {} {
    set out {}
    set f [::indep::cfg length_factor]
    dict for {drv l} [::indep::limits] {
        set lens {}
        if {[dict get $l limit] eq "max_transition"} {
            lappend lens ltr [dict get $l ltr_um] half [expr {[dict get $l ltr_um] / 2.0}]
        }
        foreach x [dict get $l lengths_um] { lappend lens len $x }
        foreach {what len} $lens {
            foreach edge {rise fall} {
                lappend out [dict create driver $drv what $what len $len edge $edge \
                    vs [dict get $l victim_slew_ps] sf $f id [::indep::fid $drv $len [dict get $l victim_slew_ps] $edge $f]]
            }
        }
    }
    return $out
}
# The slower edge's receiver-pin transition (ps) of a driver's runs at one length.
proc ::indep::slower {drv what len} {
    set s {}
    foreach t [::indep::transition_runs] {
        if {[dict get $t driver] eq $drv && [dict get $t what] eq $what && [dict get $t len] == $len} {
            lappend s [::indep::sim [dict get $t id] tslew]
        }
    }
    if {[llength $s] != 2} { error "$drv $what $len um: [llength $s] transition runs" }
    tcl::mathfunc::max {*}$s
}

# Every point, keyed by its ID (fid, cid, spef.*). Rows: the coupled point of each pick,
# the victim alone at factors 0, 3 and the row's fitted factor. SDF: the victim alone at
# the fitted setup factors at the largest training victim slew (max), the hold view's best
# coupled run at the smallest (min; ::indep::sdf_min_row). SPEF: the
# victim alone with the SPEF's RC (spef.VIEW.TAG) and two mutants. Switch-factor table:
# each row's fold and coupled worst point, and for setup rows the fold at 2 and the
# same-direction run (mutants). Length rule: the transition runs.
proc ::indep::plan {} {
    variable plan
    if {[info exists plan]} { return $plan }
    set pts [dict create]
    dict for {drv byname} [::indep::picks] {
        dict for {name r} $byname {
            dict set pts [::indep::cid $r] [::indep::coupled $r]
            set sfs [switch -- $name { held {list fit} noise {list} default {list 0 3 fit} }]
            foreach sf [lmap sf $sfs {expr {$sf eq "fit" ? [dict get $r sf_fit] : $sf}}] {
                dict with r {}
                dict set pts [::indep::fid $drv $length_um $victim_slew_ps $edge $sf] \
                    [::indep::folded $drv $length_um $victim_slew_ps $edge $sf]
            }
        }
    }
    set vs [::indep::cfg victim_slews_ps]
    foreach net [::indep::nets] {
        lassign $net drv len
        foreach edge {rise fall} {
            set vslew [tcl::mathfunc::max {*}$vs]
            set sf [::indep::fit $drv $len $edge opposite]
            dict set pts [::indep::fid $drv $len $vslew $edge $sf] [::indep::folded $drv $len $vslew $edge $sf]
            set r [::indep::sdf_min_row $drv $len $edge]
            dict set pts [::indep::cid $r] [::indep::coupled $r]
            # The fold a min view at the hold factor would carry (a mutant of the SDF's min).
            set vslew [tcl::mathfunc::min {*}$vs]
            set sf [::indep::fit $drv $len $edge same]
            dict set pts [::indep::fid $drv $len $vslew $edge $sf] [::indep::folded $drv $len $vslew $edge $sf]
        }
    }
    set ch [dict create]
    foreach s [::indep::spef_cases] {
        dict with s {}
        dict set ch $view $tag [::indep::chain [dict get [::indep::spef [dict get [::job] candidates spef_$view]] $net] $from $to]
        dict set pts spef.$view.$tag [::indep::net_point $driver $vslew $edge [dict get $ch $view $tag r] [dict get $ch $view $tag c]]
    }
    # SPEF mutants, at each max case's slew and edge: the max SPEF with its caps halved,
    # the min SPEF (the hold factor) in its place, the wire without coupling (factor 0).
    foreach s [::indep::spef_cases] {
        dict with s {}
        if {$view ne "max"} continue
        dict set pts spef.halved.$tag [::indep::net_point $driver $vslew $edge [dict get $ch max $tag r] \
            [lmap x [dict get $ch max $tag c] {expr {$x / 2.0}}]]
        dict set pts spef.minformax.$tag [::indep::net_point $driver $vslew $edge [dict get $ch min $tag r] [dict get $ch min $tag c]]
        dict set pts [::indep::fid $driver $len $vslew $edge 0] [::indep::folded $driver $len $vslew $edge 0]
    }
    foreach t [::indep::table] {
        dict with t {}
        set k [::indep::tfactor $t]
        dict set pts [::indep::fid $driver $length_um $worst_victim_slew_ps $edge $k] \
            [::indep::folded $driver $length_um $worst_victim_slew_ps $edge $k]
        dict set pts [::indep::cid [::indep::tpoint $t]] [::indep::coupled [::indep::tpoint $t]]
        if {$view eq "setup"} {
            dict set pts [::indep::fid $driver $length_um $worst_victim_slew_ps $edge 2] \
                [::indep::folded $driver $length_um $worst_victim_slew_ps $edge 2]
            set sw [::indep::tpoint $t same]
            dict set pts [::indep::cid $sw] [::indep::coupled $sw]
        }
    }
    # The transition runs settle for 2 x max_transition more.
    set extra [expr {2000.0 * [dict get [::indep::cfg limits] max_transition_ns]}]
    foreach t [::indep::transition_runs] {
        dict with t {}
        dict set pts $id [::indep::folded $driver $len $vs $edge $sf $extra]
    }
    set plan $pts
    return $plan
}

# Every simulated point, run once per test process; a failure is kept and raised again
# by every test that asks.
proc ::indep::results {} {
    variable results
    variable failure
    if {[info exists failure]} { return -code error -errorcode $failure(code) $failure(msg) }
    if {![info exists results]} {
        file mkdir $::indep::scratch
        if {[catch {::indep::simulate [::indep::plan]} msg opts]} {
            set failure(msg) $msg
            set failure(code) [dict get $opts -errorcode]
            return -code error -errorcode $failure(code) $msg
        }
        set results $msg
    }
    return $results
}
# One measurement of one simulated point: dfirst dlast ddrv tslew (ps) or vend (V).
proc ::indep::sim {id key} { dict get [::indep::results] $id $key }
# The measured delay of a coupled point: last crossing for opposite, first for same.
proc ::indep::rowsim {r} { ::indep::sim [::indep::cid $r] [::indep::crossing [dict get $r direction]] }
# The folded delay of a net at a slew, edge and factor.
proc ::indep::foldsim {drv len vs edge sf} { ::indep::sim [::indep::fid $drv $len $vs $edge $sf] dfirst }
# Drop the empty entries of a list of check results.
proc ::indep::bad {list} { lsearch -all -inline -not -exact $list "" }

