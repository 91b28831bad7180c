# flow-libcheck.test -- the independent check of a written Liberty (tests/libcheck.tcl: what is
# read, what is simulated, each entry type's check and tolerance, and the cost) on the CI
# job's Liberty and the committed full sample, with the tests of the check's reach: each
# mutation of a read Liberty (tests/libcheck.tcl, mutate) is reported on its cell and
# entry and nowhere else.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libcheck.tcl]

set ::case_lib [file join $::usfx_root tests cases libcheck_plain.lib]
# ---------------------------------------------------------------------------
# tests/cases/libcheck_plain.lib is a reader fixture: a small Liberty of four cells, written
# once from runs on the kit's plain netlist (a 2 x 2 grid, 2 x 2 constraints); the read
# tests below parse it. The job's Liberty is the one checked against runs.
# ---------------------------------------------------------------------------
# ===========================================================================
# Tests
# ===========================================================================
file mkdir $::scratch

# --- The reader (tests/libread.tcl) ----------------------------------------
proc write_scratch {name text} {
    set path [file join $::scratch $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}
test libcheck-read-1 {the case Liberty: units, header, voltage_map, templates, cells} -body {
    set l [libread::read $::case_lib]
    list [dict get $l units] [dict get $l ps_per_unit] [dict get $l ff_per_unit] [dict get $l nw_per_unit] \
        [dict get $l max_transition_ps] [dict get $l header nom_voltage] [dict get $l voltage_map] \
        [dict get $l templates constraint_template_2] [lsort [dict keys [dict get $l cells]]]
} -match approx -result {{time_unit 1ns capacitive_load_unit {1 pf} leakage_power_unit 1nW voltage_unit 1V} 1000.0 1000.0 1.0 1500.0 1.8 {VPWR 1.8 KAPWR 1.8 VGND 0.0 VPB 1.8 VNB 0.0} {variable_1 related_pin_transition} {sky130_fd_sc_hd__lpflow_bleeder_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_isobufsrc_1}}
test libcheck-read-2 {the latch: pg_pins, six leakage states, constraint tables over two transitions, a 1-D pulse width} -body {
    set c [libread::cell_of [libread::read $::case_lib] sky130_fd_sc_hd__lpflow_inputisolatch_1]
    set d [libread::pin_of $c D]
    set su [lindex [dict get $d timing] 0]
    set mp [lindex [dict get [libread::pin_of $c SLEEP_B] timing] 0]
    list [dict keys [dict get $c pg_pins]] [dict get $c pg_pins VPWR] [llength [dict get $c leakage]] \
        [dict get $c latch] [dict get $d related_power_pin] [dict get $su timing_type] \
        [dict get $su index_1_ps] [dict get $su index_2_ps] [llength [dict get $su rise_constraint]] \
        [dict get $mp timing_type] [dict get $mp index_1_ps] [llength [dict get $mp rise_constraint]] \
        [dict exists $mp index_2_ps] [dict get $mp violation_delay_degrade_pct]
} -match approx -result {{VGND VNB VPB VPWR} {pg_type primary_power voltage_name VPWR} 6 {enable SLEEP_B data_in D} VPWR setup_falling {10.0 500.0} {10.0 500.0} 2 min_pulse_width {10.0 500.0} 2 0 10.0}
test libcheck-read-3 {units other than ns, pF and nW are converted} -body {
    set p [write_scratch u.lib {library (u) { time_unit : "1ps"; capacitive_load_unit (1, ff); leakage_power_unit : "1pW";
  voltage_map (VPWR, 1.8); voltage_map (VGND, 0);
  lu_table_template (t1) { variable_1 : related_pin_transition; index_1 ("1, 2"); }
  cell (c) { area : 1; cell_leakage_power : 2500; leakage_power () { value : 2000; when : "A"; }
    pin (A) { direction : input; capacitance : 1.5; rise_capacitance : 1.6; fall_capacitance : 1.4;
      timing () { related_pin : "A"; timing_type : min_pulse_width; rise_constraint (t1) { index_1 ("10, 500"); values ("300, 833"); } } } } }}]
    set l [libread::read $p]
    set c [dict get $l cells c]
    set a [lindex [dict get [lindex [dict get $c pins] 0] timing] 0]
    list [dict get $l voltage_map] [dict get $c cell_leakage_nw] [dict get [lindex [dict get $c leakage] 0] value_nw] \
        [dict get [lindex [dict get $c pins] 0] capacitance_ff] [dict get $a index_1_ps] [dict get $a rise_constraint]
} -match approx -result {{VPWR 1.8 VGND 0.0} 2.5 2.0 1.5 {10.0 500.0} {300.0 833.0}}
test libcheck-read-4 {a table of the wrong shape, an undeclared template, an attribute given twice} -body {
    set out {}
    foreach body {
        {lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; }
         cell (c) { area : 1; pin (Y) { direction : output; timing () { related_pin : "A"; timing_type : combinational;
           cell_rise (t) { index_1 ("1, 2"); index_2 ("1, 2"); values ("1, 2", "3"); } } } }}
        {cell (c) { area : 1; pin (Y) { direction : output; timing () { related_pin : "A"; timing_type : combinational;
           cell_rise (nope) { index_1 ("1"); values ("1"); } } } }}
        {cell (c) { area : 1; area : 2; }}
    } {
        catch {libread::read [write_scratch bad.lib "library (b) \{ time_unit : \"1ns\"; capacitive_load_unit (1, pf); $body \}"]} msg
        lappend out $msg
    }
    set out
} -result {{liberty: cell c pin Y arc A combinational cell_rise: values are not 2 x 2} {liberty: cell c pin Y arc A combinational cell_rise: template "nope" is not declared} {liberty: library (b) cell (c): area given twice}}

# --- Pure procs ------------------------------------------------------------
test libcheck-when-1 {when strings: conjunctions of literals only} -body {
    list [when_state "!D&SLEEP_B&Q"] [when_state "(A & !SLEEP)"] [when_state "A|B"] [when_state "A&A"] \
        [state_key {SLEEP 0 A 1}]
} -result {{D 0 SLEEP_B 1 Q 1} {A 1 SLEEP 0} {} {} A&!SLEEP}
test libcheck-states-1 {the states leakage must cover: all input combinations; the latch's six} -body {
    set lat {ports {D SLEEP_B VGND VNB VPB VPWR Q}}
    set iso {ports {A SLEEP VGND VNB VPB VPWR X}}
    list [lmap s [leak_states lpflow_inputisolatch_1 $lat] {state_key $s}] \
        [lmap s [leak_states lpflow_isobufsrc_1 $iso] {state_key $s}]
} -result {{!D&!Q&!SLEEP_B !D&Q&!SLEEP_B !D&!Q&SLEEP_B D&!Q&!SLEEP_B D&Q&!SLEEP_B D&Q&SLEEP_B} {!A&!SLEEP !A&SLEEP A&!SLEEP A&SLEEP}}
test libcheck-ramp-1 {ramps from the header: full ramp, threshold crossing, triangle; derate as Liberty defines it} -body {
    set thr {in_rise 0.5 in_fall 0.5 lo_rise 0.2 hi_rise 0.8 lo_fall 0.2 hi_fall 0.8 derate 1.0}
    set thr2 {in_rise 0.5 in_fall 0.5 lo_rise 0.3 hi_rise 0.7 lo_fall 0.1 hi_fall 0.9 derate 0.5}
    list [full_ps $thr rise 600] [to_mid_ps $thr fall 600] [triangle_ps $thr 500] \
        [full_ps $thr2 rise 600] [full_ps $thr2 fall 600] [triangle_ps $thr2 600]
} -match approx -result {1000.0 500.0 833.3333333333 750.0 375.0 562.5}
test libcheck-points-1 {delay points: the largest rise/fall difference of the delays and of the transitions; a CI point excluded} -body {
    set a {index_1_ps {10 100} index_2_ff {1 10} cell_rise {{10 20} {30 40}} cell_fall {{11 20} {30 80}}
        rise_transition {{5 50} {5 50}} fall_transition {{5 40} {5 50}}}
    list [delay_points $a] [delay_points $a {index_1_ps {100} index_2_ff {10}}] \
        [delay_points {index_1_ps {10} index_2_ff {1} cell_rise {{1}} cell_fall {{1}} rise_transition {{1}} fall_transition {{1}}}]
} -result {{{1 1} {0 1}} {{0 0} {0 1}} {{0 0}}}
test libcheck-points-2 {constraint and pulse points: first and last, less the CI's} -body {
    set a {index_1_ps {10 500 1500} index_2_ps {10 500 1500}}
    list [seq_points $a] [seq_points $a {index_1_ps {10 1500} index_2_ps {10 1500}}] [mpw_points $a] \
        [mpw_points $a {index_1_ps {10 1500}}]
} -result {{{0 0} {2 2}} {{0 1} {2 1}} {0 2} 1}
test libcheck-pass-1 {verdicts: setup by push-out and final value, hold by the held band, pulse by push-out} -body {
    set ref {qe 1.8 dq_ps 300.0}
    list [seq_pass setup rise {qe 1.79 dq_ps 330.0} $ref 1.8 10] [seq_pass setup rise {qe 1.79 dq_ps 330.1} $ref 1.8 10] \
        [seq_pass setup rise {qe 1.5 dq_ps 300.0} $ref 1.8 10] [seq_pass setup rise {qe 1.79 dq_ps {}} $ref 1.8 10] \
        [seq_pass hold rise {qe 0.0 qx 0.18} {} 1.8 10] [seq_pass hold rise {qe 0.0 qx 0.181} {} 1.8 10] \
        [seq_pass hold fall {qe 1.8 qx 1.62} {} 1.8 10] [seq_pass mpw fall {qe 0.0 dq_ps 200.0} {qe 0.0 dq_ps 190.0} 1.8 10] \
        [catch {seq_pass setup rise {qe 1.8 dq_ps 1} {qe 0.0 dq_ps 5} 1.8 10} msg] $msg
} -result {1 0 0 0 1 0 1 1 1 {libcheck: the setup reference run did not switch Q to 1.8 V}}
test libcheck-widths-1 {pulse widths to run: w +- delta; near the triangle: the triangle; below it: none} -body {
    set thr {in_rise 0.5 in_fall 0.5 lo_rise 0.2 hi_rise 0.8 lo_fall 0.2 hi_fall 0.8 derate 1.0}
    concat [mpw_widths $thr 10 180] [mpw_widths $thr 500 833.3333] [mpw_widths $thr 500 834.5] [mpw_widths $thr 500 800]
} -match approx -result {182.0 178.0 833.3333333333 836.5 833.3333333333}
test libcheck-pwl-1 {a PWL whose times do not increase is an error} -body {
    pwl Vx n {0 0 10 1 10 0}
} -returnCodes error -result {libcheck: PWL Vx: time 10 ps does not increase}
test libcheck-mutate-1 {mutations change one cell's entry only} -body {
    set l [libread::read $::case_lib]
    set f sky130_fd_sc_hd__lpflow_clkinvkapwr_1
    set m [mutate $l $f swap_tables Y A combinational cell_rise cell_fall]
    set a [lindex [dict get [libread::pin_of [dict get $m cells $f] Y] timing] 0]
    set a0 [lindex [dict get [libread::pin_of [dict get $l cells $f] Y] timing] 0]
    set m2 [mutate $l sky130_fd_sc_hd__lpflow_inputisolatch_1 swap_types D SLEEP_B setup_falling hold_falling]
    list [expr {[dict get $a cell_rise] eq [dict get $a0 cell_fall]}] \
        [lmap x [dict get [libread::pin_of [dict get $m2 cells sky130_fd_sc_hd__lpflow_inputisolatch_1] D] timing] {dict get $x timing_type}] \
        [expr {[dict get $m cells sky130_fd_sc_hd__lpflow_inputisolatch_1] eq [dict get $l cells sky130_fd_sc_hd__lpflow_inputisolatch_1]}]
} -result {1 {hold_falling setup_falling} 1}
test libcheck-plan-1 {the side values here agree with usfx::charlib's plans where it has one} -body {
    package require usfx::charlib
    set bad {}
    dict for {cell f} $::facts {
        if {[catch {usfx::cells::plan $cell} pl]} continue
        if {[dict get $pl caps] ne [dict get $f caps]} { lappend bad "$cell caps {[dict get $pl caps]}" }
        foreach a [dict get $pl arcs] {
            set mine [lsearch -inline -index 0 [dict get $f arcs] [dict get $a related_pin]]
            if {[lindex $mine 3] ne [dict get $a side]} { lappend bad "$cell [dict get $a related_pin] side {[dict get $a side]}" }
        }
    }
    set bad
} -result {}
test libcheck-plan-2 {the constraint load here is the characteriser's} -body {
    package require usfx::charlib
    if {![info exists ::usfx::charlib::seq_load_ff]} { return "charlib declares no seq_load_ff" }
    expr {$::usfx::charlib::seq_load_ff == $::seq_load_ff}
} -result 1

# --- The CI job's Liberty (and the committed full sample) on the job's extracted netlists
# The job runs once per test session (::job, tests/common.tcl). Every entry type is
# checked; a Liberty that lacks one fails libcheck-job-complete, it is not skipped.
set ::sample_lib_path [file join $::usfx_root samples usfx_sky130_fd_sc_hd__tt_025C_1v80.lib]
set ::job_error ""
if {[testConstraint sim]} {
    if {[catch {
        set ::job_lib [libread::read [dict get [::job] files liberty]]
        set ::job_cells [lmap c $::all_cells {
            if {![dict exists [::job] cells $c] || [lib_cell $::job_lib extracted $c] eq ""} continue
            set c
        }]
        set ::job_t [target job $::job_lib extracted $::job_cells]
        set ::sample_lib [libread::read $::sample_lib_path]
        set ::sample_cells [lmap c $::job_cells { if {[lib_cell $::sample_lib extracted $c] eq ""} continue; set c }]
        set ::sample_t [target sample $::sample_lib extracted $::sample_cells $::job_lib]
    } msg]} {
        set ::job_error $msg
    }
}
set ::all_checks {delay maxcap cap leak seq struct complete}
# A target whose library carries mutation k of a list.
proc mutant_target {t muts k} {
    lassign [lrange $muts [expr {4 * $k}] [expr {4 * $k + 3}]] cell how args
    set lib [dict get $t lib]
    set full [expr {$cell eq "library" ? "" : [dict get [source_of [dict get $t src] $cell] subckt]}]
    dict set t lib [mutate $lib $full $how {*}$args]
    dict set t points_from $lib
    dict set t label "[dict get $t label] mutant $k"
    return $t
}
# Every failing comparison over all checks and the voltage_map: dict {cell entry} ->
# sorted list of the failing comparisons' words.
proc all_bad_words {t} {
    set recs [comparisons $t $::all_checks]
    if {"pg" in [types_of $t]} { lappend recs {*}[compare_voltage_map $t] }
    set out [dict create]
    foreach r $recs {
        lassign $r cell entry ok words
        if {!$ok} { dict lappend out [list $cell $entry] $words }
    }
    return [dict map {k v} $out { lsort $v }]
}
# The {cell entry} pairs whose failing comparisons differ between a mutant and its
# unmutated target (so a target that already fails somewhere still shows where a
# mutation is reported), sorted.
proc changed_entries {mutant base} {
    set a [all_bad_words $mutant]
    set b [all_bad_words $base]
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set x [expr {[dict exists $a $k] ? [dict get $a $k] : {}}]
        set y [expr {[dict exists $b $k] ? [dict get $b $k] : {}}]
        if {$x ne $y} { lappend out $k }
    }
    return [lsort $out]
}
# The entry type of a mutation's expected entries.
proc entry_type {want} {
    set e [lindex $want 0 1]
    switch -glob -- $e {
        *->* { return delay }
        *max_capacitance { return maxcap }
        *capacitance { return cap }
        leakage { return leak }
        *_falling { return seq }
        *min_pulse_width { return mpw }
        default { return pg }
    }
}
test libcheck-job-0 {the CI job's result and Liberty can be read} -constraints sim -body {
    set ::job_error
} -result {}

# The job's mutations, built from what its Liberty holds: {cell how args expected}.
proc job_mutations {} {
    if {[info exists ::job_muts]} { return $::job_muts }
    set t $::job_t
    set m {}
    foreach cell $::job_cells {
        set cd [lib_cell $::job_lib extracted $cell]
        set first 1
        foreach pa [libread::arcs $cd] {
            lassign $pa pin a
            set rp [dict get $a related_pin]
            set tt [dict get $a timing_type]
            set e [list [list $cell "$rp->$pin $tt"]]
            if {[is_delay_arc $a]} {
                lappend m $cell scale_table [list $pin $rp $tt cell_rise 2] $e
                lappend m $cell scale_table [list $pin $rp $tt fall_transition 2] $e
                lappend m $cell swap_tables [list $pin $rp $tt cell_rise cell_fall] $e
                lappend m $cell swap_tables [list $pin $rp $tt rise_transition fall_transition] $e
                set s [dict get $a timing_sense]
                lappend m $cell set_sense [list $pin $rp $tt [expr {$s eq "positive_unate" ? "negative_unate" : "positive_unate"}]] $e
            } elseif {$tt eq "setup_falling"} {
                # Setup taken for hold (and hold for setup) at the last point checked.
                lassign [lindex [seq_points $a] end] i j
                foreach tab {rise_constraint fall_constraint} {
                    lappend m $cell swap_value [list $pin $rp setup_falling hold_falling $tab $i $j] \
                        [list [list $cell "$pin hold_falling"] [list $cell "$pin setup_falling"]]
                }
                lappend m $cell scale_table [list $pin $rp $tt rise_constraint 2] [list [list $cell "$pin $tt"]]
            } elseif {$tt eq "hold_falling"} {
                lappend m $cell scale_table [list $pin $rp $tt fall_constraint 2] [list [list $cell "$pin $tt"]]
            } elseif {$tt eq "min_pulse_width"} {
                lappend m $cell scale_table [list $pin $rp $tt rise_constraint 2] [list [list $cell "$pin $tt"]]
            }
        }
        foreach p [dict get $cd pins] {
            set pin [dict get $p name]
            if {[dict exists $p capacitance_ff] && $pin in [dict keys [fact $cell caps]]} {
                lappend m $cell scale_pin [list $pin {capacitance_ff rise_capacitance_ff fall_capacitance_ff} 2] [list [list $cell "$pin capacitance"]]
                lappend m $cell swap_pin [list $pin rise_capacitance_ff fall_capacitance_ff] [list [list $cell "$pin capacitance"]]
            }
            if {[dict exists $p max_capacitance_ff] && $cell in {lpflow_isobufsrc_1 lpflow_clkinvkapwr_1}} {
                foreach f {2 0.5} { lappend m $cell scale_pin [list $pin max_capacitance_ff $f] [list [list $cell "$pin max_capacitance"]] }
            }
            if {[dict exists $p related_power_pin]} {
                set other [expr {[dict get $p related_power_pin] eq "VPWR" ? "KAPWR" : "VPWR"}]
                lappend m $cell set_pin [list $pin related_power_pin $other] [list [list $cell related_pin]]
            }
        }
        if {[llength [dict get $cd leakage]]} {
            lappend m $cell scale_leak {0 2} [list [list $cell leakage]]
            lappend m $cell scale_leak {cell 2} [list [list $cell leakage]]
        }
        if {[dict exists $cd pg_pins VNB]} {
            lappend m $cell set_pg {VNB pg_type nwell} [list [list $cell pg_pin]]
            lappend m $cell drop_pg {VPB} [list [list $cell pg_pin]]
        }
    }
    if {[dict exists $::job_lib voltage_map VPWR]} {
        set want [list {library voltage_map}]
        foreach cell $::job_cells {
            if {[dict exists [lib_cell $::job_lib extracted $cell] pg_pins VPWR voltage_name]
                && [dict get [lib_cell $::job_lib extracted $cell] pg_pins VPWR voltage_name] eq "VPWR"} {
                lappend want [list $cell pg_pin]
            }
        }
        lappend m library set_vmap {VPWR 0.0} $want
    }
    set ::job_muts $m
}
# The job's target, its mutants and the sample's, prepared together.
proc extracted_prepared {} {
    if {[info exists ::extracted_error]} { error $::extracted_error }
    if {[info exists ::extracted_done]} return
    set ts [list $::job_t]
    for {set k 0} {$k < [llength [job_mutations]] / 4} {incr k} {
        lappend ts [mutant_target $::job_t [job_mutations] $k]
    }
    lappend ts $::sample_t
    set t0 [clock milliseconds]
    if {[catch {prepare $ts} msg]} { set ::extracted_error $msg; error $msg }
    set ::extracted_seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    set ::extracted_done 1
}
foreach {ty checks} {delay delay maxcap maxcap cap cap leak leak seq seq mpw seq pg {struct}} {
    test libcheck-job-$ty "the CI job's Liberty agrees with the runs on its extracted netlists: $ty" -constraints sim -body {
        extracted_prepared
        type_bad $::job_t $ty $checks [expr {$ty eq "pg"}]
    } -result {}
}
test libcheck-job-complete {the CI job's Liberty is complete: every cell, arc, constraint, pin capacitance, max_capacitance and leakage} -constraints sim -body {
    disagreements $::job_t complete
} -result {}
test libcheck-job-mutants {every mutation of the CI job's Liberty is reported on its cell and entry and nowhere else} -constraints sim -body {
    extracted_prepared
    set wrong {}
    set m [job_mutations]
    for {set k 0} {$k < [llength $m] / 4} {incr k} {
        lassign [lrange $m [expr {4 * $k}] [expr {4 * $k + 3}]] cell how margs want
        set got [changed_entries [mutant_target $::job_t $m $k] $::job_t]
        if {$got ne [lsort -unique $want]} { lappend wrong "$cell $how {$margs}: {$got}" }
    }
    set wrong
} -result {}
foreach {ty checks} {delay delay seq seq mpw seq maxcap maxcap cap cap leak leak pg struct} {
    test libcheck-sample-$ty "the committed full Liberty agrees at points the CI Liberty does not hold: $ty" -constraints sim -body {
        extracted_prepared
        type_bad $::sample_t $ty $checks
    } -result {}
}

# --- Cost ------------------------------------------------------------------------
test libcheck-decks-1 {every deck that ran (one per netlist source and deck group) ran once} -constraints sim -body {
    dict filter $::deck_runs script {k v} { expr {$v != 1} }
} -result {}

if {[info exists ::case_seconds]} {
    puts [::tcltest::outputChannel] [format "libcheck: case Liberty (plain netlist): %.1f s" $::case_seconds]
}
if {[info exists ::extracted_seconds]} {
    puts [::tcltest::outputChannel] [format "libcheck: job and sample Liberty (extracted netlists): %.1f s" $::extracted_seconds]
}
puts [::tcltest::outputChannel] [format "libcheck: %d decks, %.1f s of ngspice (two at a time)" [dict size $::deck_runs] $::sim_seconds]
foreach name [lsort [array names ::deck_ms]] {
    puts [::tcltest::outputChannel] [format "libcheck:   deck %-34s %4d copies %6.1f s" $name $::deck_copies($name) [expr {$::deck_ms($name) / 1000.0}]]
}

# The decks and their logs stay for a look when a test failed.
if {$::tcltest::numTests(Failed) > 0} {
    puts [::tcltest::outputChannel] "libcheck: decks and logs kept in $::scratch"
} else {
    file delete -force $::scratch
}
cleanupTests
