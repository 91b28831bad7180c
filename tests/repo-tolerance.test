# repo-tolerance.test -- the tests' own checkers held at their edges: the verdicts of the
# independent replay (tests/indep.tcl), of libcheck (tests/libcheck.tcl) and of the
# samples comparison (tests/samplecmp.tcl), on synthetic numbers.
#
# For each tolerance: a value just past it on each side (above and below the reference)
# fails and one just inside passes, once for each term of the verdict ("within pct OR
# within abs": the relative term tested where it is the larger, the absolute term where
# it is); a garbled value (missing, non-numeric, inf, nan, an empty list, a log without
# its measurement, a missing file or column) fails and names it; one item of many (rows,
# points, pins, cells), just past on one side or the other, of one term or the other,
# while the rest are inside, fails and names that item alone. "Just past" and "just
# inside" are the tolerance read from the checker's own variables times (1 + 1e-3) and
# (1 - 1e-3): nothing here retypes a tolerance. Pure: no job, no ngspice.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] indep.tcl]
source [file join [file dirname [info script]] libcheck.tcl]
source [file join [file dirname [info script]] samplecmp.tcl]

# The fraction of a tolerance by which "just past" and "just inside" miss its edge.
set ::eps 1e-3

# edge_values --
#   Purpose: the values just past and just inside a tolerance tol around a reference ref,
#            above and below.
#   Arguments: ref, tol (the allowed difference, > 0).
#   Result: list {past-above inside-above past-below inside-below}; the verdicts a
#           checker must give on them are {fail pass fail pass}.
proc edge_values {ref tol} {
    list [expr {$ref + $tol * (1 + $::eps)}] [expr {$ref + $tol * (1 - $::eps)}] \
        [expr {$ref - $tol * (1 + $::eps)}] [expr {$ref - $tol * (1 - $::eps)}]
}
# term_refs --
#   Purpose: a reference at which each term of "pct % of |ref| or abs" decides: relative
#            where pct % of ref is four times abs, absolute where it is a quarter of abs.
#   Arguments: pct (%), abs (> 0).
#   Result: dict rel {REF TOL} abs {REF TOL} (TOL: the allowed difference there).
proc term_refs {pct abs} {
    set rr [expr {4.0 * $abs * 100.0 / $pct}]
    set ra [expr {0.25 * $abs * 100.0 / $pct}]
    dict create rel [list $rr [expr {$pct / 100.0 * $rr}]] abs [list $ra $abs]
}
# The garbled values every verdict must refuse.
set ::garbled [list "" abc inf -Inf nan 1.0.0]

# ===================================================== the independent replay (indep.tcl)

test tolerance-indep-1 {the replay's tolerance (tol_pct of the independent value or tol_ps, the larger): just past above and below fails, just inside passes, for the relative term and the absolute term alone} -body {
    set out {}
    dict for {term rt} [term_refs $::indep::tol_pct $::indep::tol_ps] {
        lassign $rt ref tol
        lappend out $term [lmap v [edge_values $ref $tol] {::indep::agree $v $ref}]
    }
    set out
} -result {rel {0 1 0 1} abs {0 1 0 1}}

test tolerance-indep-2 {the replay's other tolerances at their edges: the SDF's INTERCONNECT (wire_tol_pct or wire_tol_ps), each term; L_tr's transition against max_transition (tol_pct alone, ps 0: at a value where tol_ps would decide, the relative edge still holds)} -body {
    set out {}
    dict for {term rt} [term_refs $::indep::wire_tol_pct $::indep::wire_tol_ps] {
        lassign $rt ref tol
        lappend out wire.$term [lmap v [edge_values $ref $tol] {::indep::agree $v $ref $::indep::wire_tol_pct $::indep::wire_tol_ps}]
    }
    lassign [dict get [term_refs $::indep::tol_pct $::indep::tol_ps] abs] ref
    set tol [expr {$::indep::tol_pct / 100.0 * $ref}]
    lappend out ltr [lmap v [edge_values $ref $tol] {::indep::agree $v $ref $::indep::tol_pct 0}]
    # The same values with the default absolute term pass: the relative term alone decided.
    lappend out ltr.with_ps [lmap v [edge_values $ref $tol] {::indep::agree $v $ref}]
    set out
} -result {wire.rel {0 1 0 1} wire.abs {0 1 0 1} ltr {0 1 0 1} ltr.with_ps {1 1 1 1}}

test tolerance-indep-3 {the absolute tolerances: err_folded_pct (err_tol_pp) and the length rule's load (cap_tol_ff), just past above and below fail naming the item, just inside pass} -body {
    set out {}
    foreach {name tol unit ref} [list err $::indep::err_tol_pp pp -12.5 cap $::indep::cap_tol_ff fF 37.25] {
        lappend out $name [lmap v [edge_values $ref $tol] {
            set line [::indep::check_abs "net_$name" $v $ref $tol $unit]
            expr {$line eq "" ? "pass" : [string match "net_$name: *" $line] ? "fail" : $line}
        }]
    }
    set out
} -result {err {fail pass fail pass} cap {fail pass fail pass}}

test tolerance-indep-4 {a below_floor row: confirmed past the replay's tolerance below the floor's fold, within inside it, above at or over the fold; each term} -body {
    set out {}
    dict for {term rt} [term_refs $::indep::tol_pct $::indep::tol_ps] {
        lassign $rt f tol
        lassign [edge_values $f $tol] - - past inside
        lappend out $term [list [::indep::floor_gap $past $f] [::indep::floor_gap $inside $f] \
            [::indep::floor_gap [expr {$f * (1 - 1e-9)}] $f] [::indep::floor_gap $f $f] \
            [::indep::floor_gap [expr {$f + $tol * (1 + $::eps)}] $f]]
    }
    set out
} -result {rel {confirmed within within above above} abs {confirmed within within above above}}

test tolerance-indep-5 {garbled values fail naming them: agree is an error naming the job's or the independent value, check, check_abs and checks give a line naming the item; floor_gap is an error; an empty list of items is never a pass} -body {
    set out {}
    foreach g $::garbled {
        set a [list [catch {::indep::agree $g 100.0} m1] [string match "job value \"$g\" is not a finite number" $m1] \
            [catch {::indep::agree 100.0 $g} m2] [string match "independent value \"$g\" is not a finite number" $m2]]
        set c [list [::indep::check "isobufsrc_1_75um rise max IOPATH" $g 100.0] \
            [::indep::check_abs "isobufsrc_1 err_folded_pct" 1.0 $g 1.0 pp] \
            [catch {::indep::floor_gap $g 100.0}]]
        if {$a ne {1 1 1 1} || ![string match "isobufsrc_1_75um rise max IOPATH: job value \"$g\" *" [lindex $c 0]]
            || ![string match "isobufsrc_1 err_folded_pct: reference \"$g\" *" [lindex $c 1]] || [lindex $c 2] != 1} {
            lappend out [list $g $a $c]
        }
    }
    lappend out [::indep::checks {}] [::indep::checks {{only two}}] [::indep::bad [list "" "" ""]]
} -result {{{no values to check}} {{not an item {what job sim}: {only two}}} {}}

test tolerance-indep-6 {one of many: among five items inside the tolerance, one just past (above or below, relative or absolute term) fails and is the only one named} -body {
    set out {}
    dict for {term rt} [term_refs $::indep::tol_pct $::indep::tol_ps] {
        lassign $rt ref tol
        lassign [edge_values $ref $tol] pa ia pb ib
        foreach {side past} [list above $pa below $pb] {
            foreach k {0 2 4} {
                set items {}
                foreach i {0 1 2 3 4} {
                    set v [expr {$i == $k ? $past : ($i % 2 ? $ia : $ib)}]
                    lappend items [list "net$i rise" $v $ref]
                }
                set lines [::indep::checks $items]
                lappend out [expr {[llength $lines] == 1 && [string match "net$k rise: job *" [lindex $lines 0]]}]
            }
        }
    }
    lsort -unique $out
} -result 1

test tolerance-indep-7 {one of many for the absolute tolerances: one net's err_folded_pct or load just past (above or below) among nets inside is the one named} -body {
    set out {}
    foreach {tol unit ref} [list $::indep::err_tol_pp pp 3.0 $::indep::cap_tol_ff fF 52.5] {
        lassign [edge_values $ref $tol] pa ia pb ib
        foreach past [list $pa $pb] k {1 3} {
            set lines [::indep::bad [lmap i {0 1 2 3} {
                ::indep::check_abs "drv$i" [expr {$i == $k ? $past : ($i % 2 ? $ia : $ib)}] $ref $tol $unit
            }]]
            lappend out [expr {[llength $lines] == 1 && [string match "drv$k: *" [lindex $lines 0]]}]
        }
    }
    set out
} -result {1 1 1 1}

# A replay deck's log of one point (::indep::parse reads it): the meas lines given.
proc indep_log {id lines} { string cat "INDEP_BEGIN $id\n" [join $lines \n] "\nINDEP_END $id\n" }
test tolerance-indep-8 {the replay's log reader: a victim that ends just past settle_frac of VDD from its rail (above or below) is an error naming the deck and point, just inside is read; a log without a meas, with a meas of inf or nan, or a point that did not finish is an error naming it} -body {
    set vdd $::indep::vdd_v
    set tol [expr {$::indep::settle_frac * $vdd}]
    set out {}
    foreach {edge rail} [list rise $vdd fall 0.0] {
        lappend out $edge [lmap v [edge_values $rail $tol] {
            set log [indep_log p1 [list "dfirst = 1e-10" "dlast = 1.1e-10" "ddrv = 5e-11" "vend = $v"]]
            expr {[catch {::indep::parse $log deckA {p1} [dict create p1 [dict create kind pair edge $edge]]} m]
                ? [string match "deckA: point p1: victim ends at * V, not settled" $m] ? "error" : $m : "read"}
        }]
    }
    set pts [dict create p1 [dict create kind net edge rise]]
    set full [list "dfirst = 1e-10" "dlast = 1.1e-10" "ddrv = 5e-11" "vend = 1.8" "tslew = 2e-10"]
    foreach {name log} [list notslew [indep_log p1 [lrange $full 0 3]] infdlast [indep_log p1 [lreplace $full 1 1 "dlast = inf"]] \
            nanddrv [indep_log p1 [lreplace $full 2 2 "ddrv = nan"]] unfinished [string map {"INDEP_END p1" ""} [indep_log p1 $full]] \
            failed [indep_log p1 [concat $full [list "Error: measure dlast failed"]]]] {
        catch {::indep::parse $log deckB {p1} $pts} m
        lappend out $name $m
    }
    set out
} -result {rise {error read error read} fall {error read error read} notslew {deckB: point p1: no meas tslew} infdlast {deckB: point p1: no meas dlast} nanddrv {deckB: point p1: no meas ddrv} unfinished {deckB: point p1 did not finish} failed {deckB: point p1: ngspice said "Error: measure dlast failed"}}

test tolerance-indep-9 {a missing file the replay reads is an error naming it} -body {
    set p [file join $::scratch no_such_points.csv]
    list [catch {::indep::csv $p} m] [string match "*no_such_points.csv*no such file*" $m]
} -result {1 1}

# ================================================================ libcheck (libcheck.tcl)

# The tolerances of libcheck's numeric comparisons: name, tol_pct, tol_abs (0: relative
# alone), unit.
set ::lib_tols [list delay $::tol_delay_pct 0.0 ps cap $::tol_cap_pct 0.0 fF \
    maxcap $::tol_maxcap_pct 0.0 ps leak $::tol_leak_pct $::tol_leak_nw nW]

test tolerance-lib-1 {num_rec at each of libcheck's tolerances (delay 1%, capacitance 0.5%, max_transition at max_capacitance 0.5%, leakage 1% or 2e-6 nW): just past above and below fails, just inside passes, for each term} -body {
    set out {}
    foreach {name pct abs unit} $::lib_tols {
        set terms [expr {$abs > 0 ? [term_refs $pct $abs] : [dict create rel [list 250.0 [expr {$pct / 100.0 * 250.0}]]]}]
        dict for {term rt} $terms {
            lassign $rt ref tol
            lappend out $name.$term [lmap v [edge_values $ref $tol] {
                lindex [num_rec c e what $v $ref $pct $unit $abs] 2
            }]
        }
    }
    set out
} -result {delay.rel {0 1 0 1} cap.rel {0 1 0 1} maxcap.rel {0 1 0 1} leak.rel {0 1 0 1} leak.abs {0 1 0 1}}

test tolerance-lib-2 {max_capacitance at the largest index_2 load: the limiting transition just past max_transition plus tol_maxcap_pct fails, just inside passes; below max_transition passes (one-sided)} -body {
    set mt 1500.0
    set tol [expr {$mt * $::tol_maxcap_pct / 100.0}]
    lmap v [concat [edge_values $mt $tol] [expr {$mt * 0.5}]] {lindex [top_rec c "X max_capacitance" w $v $mt] 2}
} -result {0 1 1 1 1}

test tolerance-lib-3 {the latch's verdicts (seq_pass) at violation_delay_degrade_pct: the push-out just past fails and inside passes; Q's final level and the hold band just past the band of pct% of VDD fail on each side, inside pass} -body {
    set pct $::degrade_pct
    set vdd 1.8
    set band [expr {$pct / 100.0 * $vdd}]
    set ref {qe 1.8 dq_ps 300.0}
    set out {}
    # The push-out: dq at most (1 + pct/100) x the reference's; faster always passes.
    lappend out push [lmap dq [lrange [edge_values 300.0 [expr {$pct / 100.0 * 300.0}]] 0 1] {
        seq_pass setup rise [dict create qe $vdd dq_ps $dq] $ref $vdd $pct
    }]
    foreach kind {setup mpw} {
        lappend out $kind.qe [lmap qe [edge_values $vdd $band] {seq_pass $kind rise [dict create qe $qe dq_ps 300.0] $ref $vdd $pct}]
    }
    foreach {e held} [list rise 0.0 fall $vdd] {
        lappend out hold.$e [lmap qx [edge_values $held $band] {seq_pass hold $e [dict create qe $held qx $qx] {} $vdd $pct}]
    }
    set out
} -result {push {0 1} setup.qe {0 1 0 1} mpw.qe {0 1 0 1} hold.rise {0 1 0 1} hold.fall {0 1 0 1}}

# A delay copy's log: the meas lines arc_result reads (levels in V, times in s).
proc arc_log {tag v0 v1 {d 50e-12} {s 80e-12}} {
    set e [expr {$v1 > $v0 ? "rise" : "fall"}]
    string cat "${tag}_v0 = $v0\n${tag}_v1 = $v1\n${tag}_d$e = $d\n${tag}_s$e = $s\n"
}
test tolerance-lib-4 {the rail tolerance of a delay run (rail_tol of VDD): an output that starts or ends just past it (above or below its rail) is an error naming the probe, just inside is read} -body {
    set vdd 1.8
    set thr [dict create vdd_v $vdd derate 1.0]
    set tol [expr {$::rail_tol * $vdd}]
    set out {}
    foreach {what rail other} [list start.low 0.0 $vdd start.high $vdd 0.0] {
        lappend out $what [lmap v0 [edge_values $rail $tol] {
            expr {[catch {arc_result t [arc_log t $v0 $other] $thr "probe P"} m] ? [string match "libcheck: probe P: output goes from*" $m] ? "error" : $m : "read"}
        }]
    }
    foreach {what rail other} [list end.high $vdd 0.0 end.low 0.0 $vdd] {
        lappend out $what [lmap v1 [edge_values $rail $tol] {
            expr {[catch {arc_result t [arc_log t $other $v1] $thr "probe P"} m] ? [string match "libcheck: probe P: output has not settled*" $m] ? "error" : $m : "read"}
        }]
    }
    set out
} -result {start.low {error read error read} start.high {error read error read} end.high {error read error read} end.low {error read error read}}

test tolerance-lib-5 {garbled values fail naming them: num_rec and top_rec give a failing record naming the Liberty's or the run's value; a meas of inf, nan or a word is no value; a log without its measurement is an error naming the probe} -body {
    set out {}
    foreach g $::garbled {
        set r1 [num_rec iso "A capacitance" rise_capacitance $g 2.0 0.5 fF]
        set r2 [num_rec iso "A capacitance" rise_capacitance 2.0 $g 0.5 fF]
        set r3 [top_rec iso "X max_capacitance" words $g 1500.0]
        if {[lrange $r1 0 2] ne {iso {A capacitance} 0} || ![string match "rise_capacitance: Liberty value \"$g\" *" [lindex $r1 3]]
            || [lindex $r2 2] != 0 || ![string match "rise_capacitance: run value \"$g\" *" [lindex $r2 3]]
            || [lindex $r3 2] != 0 || ![string match "words: limiting transition \"$g\" *" [lindex $r3 3]]
            || [meas_value "x_q = $g\n" x_q] ne ""} {
            lappend out [list $g $r1 $r2 $r3]
        }
    }
    set thr [dict create vdd_v 1.8 derate 1.0]
    set full [arc_log t 0.0 1.8]
    foreach {name log} [list nolevel [regsub -line {^t_v1 =.*\n} $full {}] nodelay [regsub -line {^t_drise =.*\n} $full {}] \
            infdelay [string map {50e-12 inf} $full] empty ""] {
        catch {arc_result t $log $thr "probe P"} m
        lappend out $name $m
    }
    foreach {script} {
        {cap_result t "t_x = 1\n" {vdd_v 1.8} rise "probe C"}
        {seq_values t "t_qe = 1.8\n" hold "probe S"}
        {seq_values t "" setup "probe S"}
        {leak_result t "t_p = nan\n" lpflow_clkinvkapwr_1 {vdd_v 1.8} {} "probe L"}
    } {
        catch $script m
        lappend out $m
    }
    set out
} -result {nolevel {libcheck: probe P: no output level} nodelay {libcheck: probe P: no delay or transition of the rise output} infdelay {libcheck: probe P: no delay or transition of the rise output} empty {libcheck: probe P: no output level} {libcheck: probe C: meas t_q failed} {libcheck: probe S: no extreme of Q} {libcheck: probe S: no final Q} {libcheck: probe L: no power}}

test tolerance-lib-6 {a missing or garbled Liberty file is an error naming it} -body {
    set d [file join $::scratch tolerance]
    file mkdir $d
    set bad [file join $d garbled.lib]
    set fh [open $bad w]
    puts $fh [regsub {values \("} [readfile [file join $::usfx_root tests cases libcheck_plain.lib]] {values ("abc, }]
    close $fh
    list [catch {libread::read [file join $d no_such.lib]} m1] [string match {*no_such.lib*} $m1] \
        [catch {libread::read $bad} m2] [string match {liberty: *abc*} $m2]
} -cleanup {
    file delete -force [file join $::scratch tolerance]
} -result {1 1 1 1}

# --- one cell, pin, arc or state of many: a synthetic target on the reader fixture
# (tests/cases/libcheck_plain.lib), whose runs are planted: each run is the Liberty's own
# value, so every comparison agrees, and one value of the Liberty is then moved.
set ::one_cells {lpflow_isobufsrc_1 lpflow_clkinvkapwr_1}
set ::plain_src(lpflow_isobufsrc_1) [dict create tag plain netlist synthetic \
    subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 ports {A SLEEP VGND VNB VPB VPWR X}]
set ::plain_src(lpflow_clkinvkapwr_1) [dict create tag plain netlist synthetic \
    subckt sky130_fd_sc_hd__lpflow_clkinvkapwr_1 ports {A KAPWR VGND VNB VPB VPWR Y}]

# one_lib --
#   Purpose: the reader fixture made consistent with planted runs: each input's
#            capacitance the mean of its rise and fall values, each cell's
#            cell_leakage_power the mean of its states; leakage values times lscale (a
#            small scale puts the leakage where the absolute term decides).
#   Result: a read library.
proc one_lib {{lscale 1.0}} {
    set lib [libread::read [file join $::usfx_root tests cases libcheck_plain.lib]]
    foreach cell $::one_cells {
        set full sky130_fd_sc_hd__$cell
        set c [dict get $lib cells $full]
        set pins [lmap p [dict get $c pins] {
            if {[dict get $p direction] eq "input"} {
                dict set p capacitance_ff [expr {([dict get $p rise_capacitance_ff] + [dict get $p fall_capacitance_ff]) / 2.0}]
            }
            set p
        }]
        set leak [lmap l [dict get $c leakage] {dict set l value_nw [expr {[dict get $l value_nw] * $lscale}]}]
        set mean [expr {[tcl::mathop::+ {*}[lmap l $leak {dict get $l value_nw}]] / double([llength $leak])}]
        dict set lib cells $full [dict replace $c pins $pins leakage $leak cell_leakage_nw $mean]
    }
    return $lib
}
# plant_results --
#   Purpose: runs for every probe of a target's delay, capacitance and leakage checks,
#            each the Liberty's own value (the out edge from the arc's timing_sense), into
#            ::res.
proc plant_results {t} {
    set thr [thr_of [dict get $t lib]]
    foreach cell [dict get $t cells] {
        set cd [lib_cell [dict get $t lib] [dict get $t src] $cell]
        foreach pa [libread::arcs $cd] {
            lassign $pa pin a
            if {![is_delay_arc $a]} continue
            foreach p [delay_points $a {} [npoints $t]] {
                lassign $p i j
                foreach e {rise fall} {
                    set oe [expr {[dict get $a timing_sense] eq "negative_unate" ? ($e eq "rise" ? "fall" : "rise") : $e}]
                    set probe [dict create pin $pin related_pin [dict get $a related_pin] timing_type [dict get $a timing_type] \
                        edge $e slew_ps [lindex [dict get $a index_1_ps] $i] load_ff [lindex [dict get $a index_2_ff] $j]]
                    set ::res([probe_key [dict get $t src] $thr delay $cell $probe]) [dict create out_edge $oe \
                        delay_ps [lindex [dict get $a cell_$oe] $i $j] transition_ps [lindex [dict get $a ${oe}_transition] $i $j]]
                }
            }
        }
        foreach p [dict get $cd pins] {
            if {[dict get $p direction] ne "input"} continue
            foreach e {rise fall} {
                set ::res([probe_key [dict get $t src] $thr cap $cell [dict create pin [dict get $p name] edge $e]]) \
                    [dict get $p ${e}_capacitance_ff]
            }
        }
        foreach l [dict get $cd leakage] {
            set ::res([probe_key [dict get $t src] $thr leak $cell [dict create state [when_state [dict get $l when]]]]) \
                [dict create power_nw [dict get $l value_nw]]
        }
    }
}
# failing --
#   Purpose: the failing records of a target's delay, capacitance and leakage checks, as
#            "cell, entry: words".
#   Arguments: lib (the library checked), clean (the one the runs are planted from, and
#              whose values choose the delay points).
proc failing {lib clean} {
    plant_results [dict merge [target one $clean plain $::one_cells] [dict create types {delay cap leak}]]
    set t [dict merge [target one $lib plain $::one_cells] [dict create points_from $clean types {delay cap leak}]]
    disagreements $t {delay cap leak}
}
# moved --
#   Purpose: a library with one value moved to a given value.
#   Arguments: lib, cell, path (keys inside the cell's pin or leakage list: see below), v.
#     {pin P KEY}                    a pin attribute
#     {arc P RP TABLE I J}           one table value of the arc of P related to RP
#     {leak K}                       leakage_power group K
proc moved {lib cell path v} {
    set full sky130_fd_sc_hd__$cell
    set c [dict get $lib cells $full]
    switch -- [lindex $path 0] {
        pin {
            lassign $path - pn key
            set pins [lmap p [dict get $c pins] {expr {[dict get $p name] eq $pn ? [dict replace $p $key $v] : $p}}]
            dict set c pins $pins
        }
        arc {
            lassign $path - pn rp tab i j
            set pins [lmap p [dict get $c pins] {
                if {[dict get $p name] eq $pn} {
                    dict set p timing [lmap a [dict get $p timing] {
                        if {[dict get $a related_pin] eq $rp} {
                            set rows [dict get $a $tab]
                            lset rows $i $j $v
                            dict set a $tab $rows
                        }
                        set a
                    }]
                }
                set p
            }]
            dict set c pins $pins
        }
        leak {
            set leak [dict get $c leakage]
            lset leak [lindex $path 1] [dict replace [lindex $leak [lindex $path 1]] value_nw $v]
            dict set c leakage $leak
        }
    }
    dict set lib cells $full $c
    return $lib
}
# value_at --
#   Purpose: the value moved() would replace.
proc value_at {lib cell path} {
    set c [dict get $lib cells sky130_fd_sc_hd__$cell]
    switch -- [lindex $path 0] {
        pin { lassign $path - pn key; return [dict get [libread::pin_of $c $pn] $key] }
        arc {
            lassign $path - pn rp tab i j
            foreach a [dict get [libread::pin_of $c $pn] timing] {
                if {[dict get $a related_pin] eq $rp} { return [lindex [dict get $a $tab] $i $j] }
            }
        }
        leak { return [dict get [lindex [dict get $c leakage] [lindex $path 1]] value_nw] }
    }
}
# A checked point of an arc (the first delay_points gives).
proc checked_point {lib cell pin rp} {
    foreach a [dict get [libread::pin_of [dict get $lib cells sky130_fd_sc_hd__$cell] $pin] timing] {
        if {[dict get $a related_pin] eq $rp} { return [lindex [delay_points $a] 0] }
    }
}

test tolerance-lib-7 {one of many: on a synthetic target of two cells (three arcs, three inputs, six leakage states) whose planted runs all agree, one value moved just past (above or below) fails and is the only one named, by cell and entry; moved just inside, none fails} -body {
    set clean [one_lib]
    set small [one_lib 1e-3]
    lassign [checked_point $clean lpflow_isobufsrc_1 X SLEEP] si sj
    lassign [checked_point $clean lpflow_clkinvkapwr_1 Y A] ci cj
    # case: library, cell, path, tolerance term (pct abs), the words the one failure must start with
    set cases [list \
        $clean lpflow_isobufsrc_1 [list arc X SLEEP cell_fall $si $sj] [list $::tol_delay_pct 0] "lpflow_isobufsrc_1, SLEEP->X combinational: cell_fall at" \
        $clean lpflow_clkinvkapwr_1 [list arc Y A rise_transition $ci $cj] [list $::tol_delay_pct 0] "lpflow_clkinvkapwr_1, A->Y combinational: rise_transition at" \
        $clean lpflow_isobufsrc_1 {pin SLEEP rise_capacitance_ff} [list $::tol_cap_pct 0] "lpflow_isobufsrc_1, SLEEP capacitance: rise_capacitance:" \
        $clean lpflow_isobufsrc_1 {leak 2} [list $::tol_leak_pct 0] "lpflow_isobufsrc_1, leakage: leakage_power when A&!SLEEP:" \
        $small lpflow_clkinvkapwr_1 {leak 1} [list 0 $::tol_leak_nw] "lpflow_clkinvkapwr_1, leakage: leakage_power when A:"]
    set out [list [failing $clean $clean] [failing $small $small]]
    foreach {lib cell path term want} $cases {
        lassign $term pct abs
        set ref [value_at $lib $cell $path]
        set tol [expr {max($abs, $pct / 100.0 * abs($ref))}]
        if {$abs > 0 && $pct / 100.0 * abs($ref) >= $abs} { lappend out "$path: the relative term decides at $ref" }
        set verdicts {}
        foreach v [edge_values $ref $tol] {
            set f [failing [moved $lib $cell $path $v] $lib]
            lappend verdicts [expr {[llength $f] == 0 ? "pass" : [llength $f] == 1 && [string match "$want*" [lindex $f 0]] ? "fail" : $f}]
        }
        lappend out $verdicts
    }
    set out
} -result {{} {} {fail pass fail pass} {fail pass fail pass} {fail pass fail pass} {fail pass fail pass} {fail pass fail pass}}

test tolerance-lib-8 {an empty check is never a pass: a target with no cells, or no comparison of an entry type, is one line naming the type and target; one failing value among many is the one line of its type} -body {
    set clean [one_lib]
    plant_results [dict merge [target one $clean plain $::one_cells] [dict create types {delay cap leak}]]
    lassign [checked_point $clean lpflow_clkinvkapwr_1 Y A] i j
    set path [list arc Y A rise_transition $i $j]
    set lib [moved $clean lpflow_clkinvkapwr_1 $path [expr {2.0 * [value_at $clean lpflow_clkinvkapwr_1 $path]}]]
    set t [dict merge [target one $lib plain $::one_cells] [dict create points_from $clean types {delay cap leak}]]
    set f [type_bad $t delay delay]
    list [type_bad [target none $clean plain {}] delay delay] [type_bad $t seq seq] [type_bad $t cap cap] \
        [llength $f] [string match "lpflow_clkinvkapwr_1, A->Y combinational: rise_transition at *" [lindex $f 0]]
} -result {{{no delay comparison on target none}} {{no seq comparison on target one}} {} 1 1}

# ================================================== the samples comparison (samplecmp.tcl)

test tolerance-samples-1 {the samples tolerance (sample_rel of the committed value or sample_abs; glitch peaks sample_glitch_abs): just past above and below fails, just inside passes, for each term} -body {
    set out {}
    foreach {name abs} [list value $::sample_abs glitch $::sample_glitch_abs] {
        dict for {term rt} [term_refs [expr {100.0 * $::sample_rel}] $abs] {
            lassign $rt ref tol
            lappend out $name.$term [lmap v [edge_values $ref $tol] {expr {[sample_cmp $v $ref $abs] eq ""}}]
        }
    }
    lassign [dict get [term_refs [expr {100.0 * $::sample_rel}] $::sample_abs] rel] ref tol
    lappend out near [lmap v [edge_values $ref $tol] {near $v $ref}]
    set out
} -result {value.rel {0 1 0 1} value.abs {0 1 0 1} glitch.rel {0 1 0 1} glitch.abs {0 1 0 1} near {0 1 0 1}}

test tolerance-samples-2 {garbled input fails naming it: a value that is inf, nan, a word or missing against a number; an empty text; no points, rows or cells; a row without a column; a missing file; a points.csv without a key column} -body {
    set out {}
    foreach g $::garbled {
        set d [sample_cmp $g 100.0]
        if {$d eq "" || [string first "\"$g\"" $d] < 0 || [near $g 100.0]} { lappend out [list $g $d] }
    }
    lappend out [sample_cmp inf inf] [samecontent "" ""] [samecontent "a 1" ""] \
        [rows_agree {} {}] [same_cols {} {} peak_v "glitch row"] [subset_disagreements {cells {}} {cells {}}]
    set row [dict create delay_coupled_ps 100 delay_sf0_ps 1 delay_sf1_ps 1 delay_sf2_ps 1 delay_sf3_ps 1 sf_exact 1 delay_exact_ps "" noise 0]
    lappend out [rows_agree [dict create p1 [dict remove $row sf_exact]] [dict create p1 $row]] \
        [rows_agree [dict create p1 $row] [dict create p1 [dict remove $row noise]]] \
        [rows_agree [dict create p1 [dict replace $row delay_sf2_ps inf]] [dict create p1 $row]]
    set d [file join $::scratch tolerance-samples]
    file mkdir $d
    set csv [file join $d points.csv]
    set fh [open $csv w]
    puts $fh "driver,length_um,victim_slew_ps\nd,1,2"
    close $fh
    lappend out [catch {csv_rows [file join $d no_such.csv]} m] [string match {*no_such.csv*} $m] \
        [catch {csv_rows $csv} m] [string match {*points.csv: no column topology} $m] \
        [catch {keyed $csv {driver holder}} m] [string match {*points.csv: no column holder} $m]
    file delete -force $d
    set out
} -result {{"inf" is not a finite number} {empty text} {empty text} {no points to compare} {no glitch rows to compare} {{no cells to compare}} {point p1: no sf_exact in the sample} {point p1: no noise in the full} {point p1: delay_sf2_ps "inf" is not a finite number} 1 1 1 1 1 1}

test tolerance-samples-3 {one of many: among five points (and glitch rows) inside the tolerance, one just past (above or below, relative or absolute term) fails and is the one named, with its column} -body {
    set out {}
    foreach {name abs cmp} [list point $::sample_abs rows_agree "glitch row" $::sample_glitch_abs same_cols] {
        dict for {term rt} [term_refs [expr {100.0 * $::sample_rel}] $abs] {
            lassign $rt ref tol
            lassign [edge_values $ref $tol] pa ia pb ib
            foreach past [list $pa $pb] k {1 3} {
                set s [dict create]
                set f [dict create]
                foreach i {0 1 2 3 4} {
                    set v [expr {$i == $k ? $past : ($i % 2 ? $ia : $ib)}]
                    set r [dict create delay_coupled_ps 200.0 delay_sf0_ps 1 delay_sf1_ps 1 delay_sf2_ps 1 delay_sf3_ps 1 \
                        sf_exact 1 delay_exact_ps "" noise 0 peak_v 0.5]
                    dict set s [list d$i rise] [dict replace $r delay_sf1_ps $v peak_v $v]
                    dict set f [list d$i rise] [dict replace $r delay_sf1_ps $ref peak_v $ref]
                }
                set got [expr {$cmp eq "rows_agree" ? [rows_agree $s $f] : [same_cols $s $f {peak_v} $name]}]
                set col [expr {$cmp eq "rows_agree" ? "delay_sf1_ps" : "peak_v"}]
                lappend out [string match "$name d$k rise: $col $past != $ref" $got]
            }
        }
    }
    # A text of many numbers, one just past: the comparison names its token.
    lassign [dict get [term_refs [expr {100.0 * $::sample_rel}] $::sample_abs] abs] ref tol
    lassign [edge_values $ref $tol] pa ia pb ib
    lappend out [samecontent "a $ia b $ib c $pb d $ia" "a $ref b $ref c $ref d $ref"] "token 5: $pb != $ref" \
        [samecontent "a $ia b $ib c $ia d $ia" "a $ref b $ref c $ref d $ref"]
    list [lrange $out 0 end-3] [string equal [lindex $out end-2] [lindex $out end-1]] [lindex $out end]
} -result {{1 1 1 1 1 1 1 1} 1 {}}

test tolerance-samples-4 {one of many in the Liberty subset comparison: one value of one table moved just past (above or below) among a library's values fails naming its cell, pin, arc, table and point; just inside passes} -body {
    set full [libread::read [file join $::usfx_root tests cases libcheck_plain.lib]]
    set path [list arc Y A cell_rise 1 0]
    set ref [value_at $full lpflow_clkinvkapwr_1 $path]
    set tol [expr {max($::sample_abs, $::sample_rel * abs($ref))}]
    lmap v [edge_values $ref $tol] {
        set bad [subset_disagreements [moved $full lpflow_clkinvkapwr_1 $path $v] $full]
        expr {$bad eq "" ? "pass" : [llength $bad] == 1 && [string match "sky130_fd_sc_hd__lpflow_clkinvkapwr_1 Y arc A combinational cell_rise at *: got $v, full $ref" [lindex $bad 0]] ? "fail" : $bad}
    }
} -result {fail pass fail pass}

file delete -force $::scratch
cleanupTests
