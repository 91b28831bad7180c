# paper.tcl -- the paper's own delay tables re-run on sky130: Kahng, Muddu and Sarto, "On
# Switch Factor Based Analysis of Coupled RC Interconnects", section 4 (Simulation
# Results), Tables 2 and 3, on the coupled lines of its Table 1. Compared, not gated:
# whether the paper's conclusions (SF = 3 close to but under the coupled delay for slow
# victims; two aggressors need more than 3 per line) hold with sky130 drivers.
#
# Definitions (each written here once and applied in the one proc named in brackets):
#   - The document [document, parse]: read from ../shared/references when Usfx runs,
#     never retyped: Table 1 (per circuit: width, spacing, length, R_int, C_gnd, C_coup),
#     its caption's loads (C_L for every circuit, and the one circuit marked * with its
#     own), Table 2 (two lines, drivers on the same or opposite sides) and Table 3 (two
#     aggressors), each row: circuit, driver location, victim/aggressor slew, and the
#     50% delays of the coupled lines and of SF = 1, 2, 3. A document without them is
#     {USFX REF} naming the table.
#   - The lines [values]: each line N pi segments (the job's segments) of the circuit's
#     whole R_int and C_gnd; each aggressor couples C_coup to the victim, spread along
#     the line. Every line is driven by the same sky130 hd inverter (the job's
#     paper_driver) and loaded at its other end by C_L, a capacitor. The victim is driven
#     from its near end; the aggressors from the same end ("Same") or the far end
#     ("Opp.").
#   - Slews: the paper's slews are taken as full 0-100% linear ramps at the inverters'
#     inputs (its Section 3's ramps of slew time T_R).
#   - Edges: the victim's line falls (its input rises) and the aggressors' lines rise:
#     opposite switching, the paper's Figure 5.
#   - Delay [measure]: from the victim input's 50% to its line's far end (the load)
#     crossing 50%: the coupled delay is the last crossing (the study's view rule,
#     usfx::study::classify, with its noise rule: a knock-back past the first crossing
#     is noise), the worst over the aggressor's offset [search: a grid of paper_offsets
#     centred where the aggressor's edge reaches the far end as the victim crosses 50%,
#     then the study's refine rounds, usfx::study::refine]. SF = k folds k*C_coup of
#     each aggressor to the victim's ground (the paper's Table 3 counts both lines
#     together, 2k: the same fold).
#
# Units: ps, fF, ohm, V. Errors: {USFX REF} for a document without what it must give,
# {USFX MEAS} for a run the definitions do not explain, {USFX ARGS} for bad arguments.

package require usfx::util
package require usfx::deck
package require usfx::ngspice
package require usfx::measure
package require usfx::wire
package require usfx::refs
package require usfx::study

namespace eval ::usfx::paper {
    # The document's title (its first line): usfx::refs finds it in ../shared/references.
    variable title "On Switch Factor Based Analysis of Coupled RC Interconnects"
    variable params {r_ohm cg_ff cc_ff cl_ff victim_ramp_ps aggressor_ramp_ps offset_ps couple sf}
    variable factors {1 2 3}
    # After the later input's ramp and the line's own delay, how long a run goes on (ps);
    # every point is checked to have settled.
    variable settle_ps 3000.0
    # The columns of paper_tables.csv (usfx::report::write_paper).
    variable columns {
        table "" row "" circuit "" driver_loc "" aggressors "" victim_slew_ps 0 aggressor_slew_ps 0
        paper_coupled_ps 0 usfx_coupled_ps 1 paper_sf1_ps 0 usfx_sf1_ps 1 paper_sf2_ps 0 usfx_sf2_ps 1
        paper_sf3_ps 0 usfx_sf3_ps 1 paper_ratio 3 usfx_ratio 3 worst_offset_ps 1 noise_points ""
        coupled_points ""
    }
}

# usfx::paper::table_columns --
#   Purpose: the columns of paper_tables.csv and the decimals of each (the table columns;
#            usfx::report::write_paper writes with them). Pure.
#   Result: dict column -> decimals ("" for words and counts).
proc ::usfx::paper::table_columns {} {
    variable columns
    return $columns
}

# ---------------------------------------------------------------- the document (pure)

# usfx::paper::document --
#   Purpose: the paper's text, read from ../shared/references beside the project.
#   Result: text; {USFX REF} naming the document when it is not there.
proc ::usfx::paper::document {} {
    variable title
    return [::usfx::refs::text $title]
}

# usfx::paper::parse --
#   Purpose: Tables 1, 2 and 3 and the loads of the paper's text (see the header). Pure.
#   Arguments: text.
#   Result: dict circuits (number -> dict width_um spacing_um length_um r_ohm cg_ff cc_ff
#           cl_ff), rows (list of dicts table 2|3, row (1-based in its table), circuit,
#           driver_loc (the paper's words), side near|far, aggressors 1|2,
#           victim_slew_ps aggressor_slew_ps paper_coupled_ps paper_sf1_ps paper_sf2_ps
#           paper_sf3_ps).
#           {USFX REF} naming what is missing.
proc ::usfx::paper::parse {text} {
    variable title
    set lines [split [string map [list \r ""] $text] \n]
    set where "paper \"$title\""
    if {![regexp {C_L = ([0-9.]+)\$? fF due to inverter gate capacitance for all cases} $text -> cl]} {
        ::usfx::fail REF "$where: Table 1's caption gives no C_L for all cases"
    }
    set star {}
    if {[regexp {\*Circuit (\d+) is based on [^.]*?gate load used is \$?C_L = ([0-9.]+)\$? fF} $text -> sn scl]} {
        set star [list $sn $scl]
    }
    set circuits [dict create]
    set i [lsearch -regexp $lines {^Circuit Number\twidth}]
    if {$i < 0} { ::usfx::fail REF "$where: no Table 1 (Circuit Number, width, ...)" }
    foreach line [lrange $lines [expr {$i + 1}] end] {
        if {![regexp {^(\d+)(\*?)\t([0-9.]+)\t([0-9.]+)\t([0-9.]+)\t([0-9.]+)\t([0-9.]+)\t([0-9.]+)\s*$} $line -> n s w sp len r cg cc]} break
        set load $cl
        if {$s eq "*"} {
            if {![llength $star] || [lindex $star 0] != $n} { ::usfx::fail REF "$where: Table 1 marks circuit $n but gives it no load" }
            set load [lindex $star 1]
        }
        dict set circuits $n [dict create width_um $w spacing_um $sp length_um $len r_ohm $r cg_ff $cg cc_ff $cc cl_ff $load]
    }
    if {![dict size $circuits]} { ::usfx::fail REF "$where: Table 1 has no circuit" }
    set rows {}
    foreach {table head aggs} {2 {^Circuit Number\tDriver Loc\.} 1 3 {^Circuits\tDriver Loc\.} 2} {
        set i [lsearch -regexp $lines $head]
        if {$i < 0} { ::usfx::fail REF "$where: no Table $table" }
        if {![regexp {Coupled RC\tSF=1\tSF=2\tSF=3} [lindex $lines [expr {$i + 1}]]]} {
            ::usfx::fail REF "$where: Table $table's columns are not Coupled RC, SF=1, SF=2, SF=3"
        }
        set k 0
        foreach line [lrange $lines [expr {$i + 2}] end] {
            if {![regexp {^(\d+)\t([^\t]+)\t(\d+)/(\d+)\t(\d+)\t(\d+)\t(\d+)\t(\d+)\s*$} $line -> c loc vs as cd s1 s2 s3]} break
            if {![dict exists $circuits $c]} { ::usfx::fail REF "$where: Table $table names circuit $c, which Table 1 does not give" }
            switch -regexp -- $loc {
                {^Same} { set side near }
                {^Opp}  { set side far }
                default { ::usfx::fail REF "$where: Table $table: driver location \"$loc\" is neither Same nor Opp." }
            }
            lappend rows [dict create table $table row [incr k] circuit $c driver_loc $loc side $side \
                aggressors $aggs victim_slew_ps $vs aggressor_slew_ps $as paper_coupled_ps $cd paper_sf1_ps $s1 paper_sf2_ps $s2 paper_sf3_ps $s3]
        }
        if {!$k} { ::usfx::fail REF "$where: Table $table has no row" }
    }
    return [dict create circuits $circuits rows $rows]
}

# usfx::paper::select --
#   Purpose: the rows a job re-runs (its paper_rows: per table, "all" or row numbers).
#            Pure.
#   Result: list of row dicts; {USFX ARGS} naming a row the table does not have.
proc ::usfx::paper::select {doc sel} {
    set out {}
    foreach r [dict get $doc rows] {
        set key table[dict get $r table]
        if {![dict exists $sel $key]} continue
        set want [dict get $sel $key]
        if {$want eq "all" || [dict get $r row] in $want} { lappend out $r }
    }
    dict for {key want} $sel {
        if {$want eq "all"} continue
        foreach n $want {
            if {![llength [lmap r $out {expr {"table[dict get $r table]" eq $key && [dict get $r row] == $n ? 1 : [continue]}}]]} {
                ::usfx::fail ARGS "job: paper_rows: $key has no row $n"
            }
        }
    }
    return $out
}

# ---------------------------------------------------------------- decks and points (pure)

# usfx::paper::values --
#   Purpose: the placeholders of decks/paper.sp.tpl for one configuration: aggressors
#            (1|2) and side (near|far). Pure.
#   Arguments: kit, job, cells (the paper driver's entry among them), aggressors, side.
#   Result: dict placeholder -> text (all but CONTROL).
proc ::usfx::paper::values {kit job cells aggressors side} {
    set drv [dict get $job paper_driver]
    if {![dict exists $cells $drv]} { ::usfx::fail ARGS "paper: no netlist for cell $drv" }
    set n [dict get $job segments]
    set corner [dict get $job corner_settings]
    set sub [dict get $cells $drv subckt]
    set ports [dict get $cells $drv ports]
    lassign [expr {$side eq "near" ? [list 0 $n] : [list $n 0]}] ad al
    set wires [lrange {a b} 0 [expr {$aggressors - 1}]]
    set inst [list [::usfx::study::instance Xvd $drv $sub $ports vin v0] "Clv v$n 0 {cl}"]
    foreach w $wires {
        lappend inst [::usfx::study::instance X${w}d $drv $sub $ports ain $w$ad] "Cl$w $w$al 0 {cl}"
    }
    return [dict create \
        TITLE "the paper's lines: victim and $aggressors aggressor(s), aggressors driven from the [expr {$side eq "near" ? "same" : "opposite"}] side, $drv drivers" \
        MODELS_FILE [dict get $kit models_file] CORNER [dict get $corner models] \
        INCLUDES ".include \"[dict get $cells $drv netlist]\"" TEMP_C [dict get $corner temp_c] \
        VDD_V [dict get $corner vdd_v] SEGMENTS $n AGGRESSORS $aggressors \
        VIN_T50_PS [dict get $job vin_t50_ps] INSTANCES [join $inst \n] \
        WIRE [join [::usfx::wire::pair_netlist -segments $n -victim_prefix v -aggressor_prefix a \
            -aggressor2_prefix [lindex $wires 1]] \n]]
}

# usfx::paper::point --
#   Purpose: the deck parameters of one run of a row: coupled at an offset, or folded at
#            a factor (offset 0). Pure.
#   Arguments: doc, row, mode (coupled|folded), x (the offset, ps, or the factor).
proc ::usfx::paper::point {doc row mode x} {
    set c [dict get $doc circuits [dict get $row circuit]]
    set p [dict create r_ohm [dict get $c r_ohm] cg_ff [dict get $c cg_ff] cc_ff [dict get $c cc_ff] \
        cl_ff [dict get $c cl_ff] victim_ramp_ps [dict get $row victim_slew_ps] \
        aggressor_ramp_ps [dict get $row aggressor_slew_ps]]
    if {$mode eq "coupled"} {
        return [dict merge $p [dict create offset_ps $x couple 1 sf 1]]
    }
    return [dict merge $p [dict create offset_ps 0 couple 0 sf $x]]
}

# usfx::paper::config -- a row's deck configuration {aggressors side}. Pure.
proc ::usfx::paper::config {row} {
    return [list [dict get $row aggressors] [dict get $row side]]
}

# usfx::paper::tstop_ps --
#   Purpose: how long a run goes on: the later input's ramp end, the line's delay at SF 3
#            (R_int times its capacitance, twice), and settle_ps, rounded up to 100 ps.
#            Pure.
proc ::usfx::paper::tstop_ps {job p} {
    variable settle_ps
    set late [expr {[dict get $job vin_t50_ps] + abs([dict get $p offset_ps])
        + 0.5 * max([dict get $p victim_ramp_ps], [dict get $p aggressor_ramp_ps])}]
    set rc [expr {[dict get $p r_ohm] * ([::usfx::wire::fold paper::tstop_ps [dict get $p cg_ff] [dict get $p cc_ff] 6.0]
        + [dict get $p cl_ff]) * 1e-3}]
    return [expr {int(ceil(($late + 2.0 * $rc + $settle_ps) / 100.0)) * 100}]
}

# usfx::paper::measure --
#   Purpose: one run's delay (see the header). Pure.
#   Arguments: vdd_v, th, mode, w (waveforms: time_ps vin ain v0 vN aN), n (segments),
#              what.
#   Result: dict delay_first_ps delay_last_ps crossings drv_first_ps agg_start_ps (the
#           aggressor's edge leaving its rail by the slew threshold beside the victim's
#           far end, from the victim input 50%; coupled runs only).
proc ::usfx::paper::measure {vdd_v th mode w n what} {
    set t [dict get $w time_ps]
    set L [::usfx::measure::levels $vdd_v $th rise]
    set tin [::usfx::measure::cross_time $t [dict get $w vin] [dict get $L delay_v] rise first "$what victim input"]
    set v [::usfx::measure::victim $t [dict get $w v$n] fall $vdd_v $th "$what victim line end"]
    if {$mode eq "folded" && [dict get $v crossings] != 1} {
        ::usfx::fail MEAS "$what: a folded victim crosses 50% [dict get $v crossings] times"
    }
    ::usfx::measure::final_ok [dict get $w v$n] 0.0 [expr {0.1 * $vdd_v}] "$what victim line end"
    set d0 [::usfx::measure::cross_time $t [dict get $w v0] [dict get $L delay_v] fall first "$what victim driver pin"]
    set out [dict create delay_first_ps [expr {[dict get $v first_ps] - $tin}] \
        delay_last_ps [expr {[dict get $v last_ps] - $tin}] crossings [dict get $v crossings] \
        drv_first_ps [expr {$d0 - $tin}]]
    if {$mode eq "coupled"} {
        set ts [::usfx::measure::cross_time $t [dict get $w a$n] [dict get $L lower_v] rise first "$what aggressor beside the victim's end"]
        dict set out agg_start_ps [expr {$ts - $tin}]
    }
    return $out
}

# usfx::paper::offsets --
#   Purpose: the first offsets of a row's search: paper_offsets of them, a victim ramp
#            wide, centred where the aggressor's edge (its line as the victim's at SF 1,
#            its own quiet neighbour) reaches the far end as the victim crosses 50% there
#            at SF 3: offset = delay(SF 3) - delay(SF 1) - the aggressor's half ramp. Pure.
proc ::usfx::paper::offsets {job row d1 d3} {
    set n [dict get $job paper_offsets]
    set c [expr {$d3 - $d1 - 0.5 * [dict get $row aggressor_slew_ps]}]
    set h [expr {[dict get $row victim_slew_ps] / double(max(1, $n - 1))}]
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [expr {round(10.0 * ($c + ($i - ($n - 1) / 2.0) * $h)) / 10.0}]
    }
    return $out
}

# ---------------------------------------------------------------- runs

# usfx::paper::simulate --
#   Purpose: run points (dict id -> {row mode x}) on their configurations' decks, one pool
#            of workers, and measure each.
#   Result: dict id -> measurement.
proc ::usfx::paper::simulate {kit job th cells doc points dir workers tag} {
    variable params
    set vdd [dict get $job corner_settings vdd_v]
    set n [dict get $job segments]
    set byc [dict create]
    dict for {id pt} $points {
        lassign $pt row mode x
        dict lappend byc [config $row] [list $id [point $doc $row $mode $x] $mode]
    }
    set decks {}
    set keys {}
    dict for {cfg list} $byc {
        lassign $cfg aggs side
        set blocks [lmap e $list {
            lassign $e id p mode
            dict create fixed $p sweep {} tstep_ps [dict get $job model_tstep_ps] tstop_ps [tstop_ps $job $p]
        }]
        lappend decks [dict create tag ${aggs}_$side name paper.sp.tpl template [::usfx::deck::read paper.sp.tpl] \
            values [values $kit $job $cells $aggs $side] blocks $blocks]
        lappend keys $cfg
    }
    set res [::usfx::ngspice::run_decks -dir [file join $dir $tag] -decks $decks -params $params \
        -probes [list vin ain v0 v$n a$n] -meas {} -workers $workers]
    set out [dict create]
    foreach cfg $keys r $res {
        set byp [dict create]
        foreach one $r { dict set byp [lmap k $params {expr {double([dict get $one params $k])}}] [dict get $one wave] }
        foreach e [dict get $byc $cfg] {
            lassign $e id p mode
            set key [lmap k $params {expr {double([dict get $p $k])}}]
            if {![dict exists $byp $key]} { ::usfx::fail SPICE "paper: run $id: no result came back" }
            dict set out $id [measure $vdd $th $mode [dict get $byp $key] $n "paper run $id"]
        }
    }
    return $out
}

# usfx::paper::name -- a row in words, for ids and messages. Pure.
proc ::usfx::paper::name {row} {
    return "table[dict get $row table]_row[dict get $row row]"
}

# usfx::paper::run --
#   Purpose: the paper's rows the job selects, re-run (see the header): the folds at
#            SF = 1, 2, 3, then the coupled offset search, rounds of the study's refine.
#   Arguments: -kit -job -cells -thresholds -dir -workers.
#   Result: dict document (the title), rows (the selected rows, each with usfx_sf1_ps
#           usfx_sf2_ps usfx_sf3_ps usfx_coupled_ps worst_offset_ps noise_points
#           coupled_points and the paper's and Usfx's coupled/SF3 ratios).
proc ::usfx::paper::run {args} {
    variable factors
    variable title
    set o [::usfx::keys paper::run $args {kit required job required cells required thresholds required
        dir required workers required}]
    dict with o {}
    set doc [parse [document]]
    set rows [select $doc [dict get $job paper_rows]]
    set pts [dict create]
    foreach r $rows {
        foreach k $factors { dict set pts [name $r]/sf$k [list $r folded $k] }
    }
    set F [simulate $kit $job $thresholds $cells $doc $pts $dir $workers folded]
    set runs [dict create]
    set todo [dict create]
    foreach r $rows {
        set id [name $r]
        foreach off [offsets $job $r [dict get $F $id/sf1 delay_first_ps] [dict get $F $id/sf3 delay_first_ps]] {
            dict set todo $id/$off [list $r coupled $off]
        }
        dict set runs $id {}
    }
    set rounds [dict get $job refine_rounds]
    for {set round 0} {1} {incr round} {
        set M [simulate $kit $job $thresholds $cells $doc $todo $dir $workers coupled$round]
        dict for {key pt} $todo {
            lassign $pt r - off
            set m [dict merge [dict get $M $key] [::usfx::study::classify $job {direction opposite} [dict get $M $key]]]
            dict lappend runs [name $r] [list $off [dict get $m delay_coupled_ps] [dict get $m noise]]
        }
        dict for {id list} $runs { dict set runs $id [lsort -real -index 0 $list] }
        if {$round >= $rounds} break
        set todo [dict create]
        foreach r $rows {
            set id [name $r]
            foreach off [::usfx::study::refine $job setup [dict get $runs $id] [dict get $job refine_points] "paper $id"] {
                dict set todo $id/$off [list $r coupled $off]
            }
        }
        if {![dict size $todo]} break
    }
    set out {}
    foreach r $rows {
        set id [name $r]
        set list [dict get $runs $id]
        set b [::usfx::study::best $job setup $list "paper $id"]
        lassign [lindex $list $b] off cd
        foreach k $factors { dict set r usfx_sf${k}_ps [dict get $F $id/sf$k delay_first_ps] }
        dict set r usfx_coupled_ps $cd
        dict set r worst_offset_ps $off
        dict set r noise_points [llength [lmap x $list {expr {[lindex $x 2] ? 1 : [continue]}}]]
        dict set r coupled_points [llength $list]
        dict set r paper_ratio [expr {double([dict get $r paper_coupled_ps]) / [dict get $r paper_sf3_ps]}]
        dict set r usfx_ratio [expr {$cd / [dict get $r usfx_sf3_ps]}]
        lappend out $r
    }
    return [dict create document $title rows $out]
}

package provide usfx::paper 0.1
