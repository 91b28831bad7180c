# flow-samples.test -- what a fresh CI sample writes against what samples/ holds.
#
# samples/ holds the small outputs of the full matrix (`bin/usfx run`); samples/ci/ those
# of the fixed CI sample (`bin/usfx run --sample ci`, the job the tests run). Two checks:
#  - the CI sample writes samples/ci/ again: the same text, numbers within a small
#    tolerance (the writers' formats are fixed; ngspice runs are deterministic on one
#    machine, a few digits may move on another). A regression shows here first.
#  - the CI sample's points are points of the full matrix: every row of its points.csv is
#    a row of samples/points.csv.gz (same driver, length, slews, offset, direction, edge),
#    with the same coupled and folded delays, exact factor and noise class. (The fitted
#    factors differ: the sample fits one slew pair, the matrix four.)
# The comparison's procs and its tolerance (1e-3 or 0.01) are in tests/samplecmp.tcl;
# tests/repo-tolerance.test holds them just past and just inside each side and term, on
# garbled input and with one point, row or cell of many.
source [file join [file dirname [info script]] common.tcl]

source [file join [file dirname [info script]] samplecmp.tcl]

set J [::job]

# The goldens of the CI sample: the files this file compares with samples/ci/, from the one
# list `bin/usfx goldens` copies (usfx::flow::golden_files: every file the run wrote but
# its plots).
package require usfx::flow
set ::goldens [usfx::flow::golden_files ci [dict get $J files]]

test samples-ci-files {samples/ci holds the CI sample's written models, tables and report, and no file it no longer writes (its min SPEF and hold_delays.csv are left out: GAPS)} -body {
    set wrote $::goldens
    list $wrote [expr {$wrote eq [lsort [lmap f [glob -directory [file join $::usfx_root samples ci] *] {file tail $f}]]}]
} -result {{glitch.csv glitch_holders.csv paper_tables.csv points.csv report.txt switch_factors.csv usfx_pin_nets.sdf usfx_pin_nets.v usfx_pin_nets_max.spef usfx_plain_sky130_fd_sc_hd__tt_025C_1v80.lib usfx_sky130_fd_sc_hd__tt_025C_1v80.lib} 1}

foreach name $::goldens {
    test samples-ci-$name "the CI sample writes samples/ci/$name again" -body {
        samecontent [readfile [file join [dict get $J out] $name]] \
            [readfile [file join $::usfx_root samples ci $name]]
    } -result {}
}

# `bin/usfx goldens` copies exactly the files compared above: a planted run folder of the
# CI sample (its job, its files' names, synthetic contents) with a file its run did not
# write (a plot and a stray note: not goldens) gives every golden and nothing else; the
# same folder lacking one golden is refused by that file's name, with nothing copied.
test samples-goldens-1 {bin/usfx goldens copies exactly the files this file compares (a planted run folder with an extra file), and refuses it when one of them is missing, naming it} -setup {
    set d [file join [tcltest::temporaryDirectory] samples-goldens]
    file delete -force $d
    set out [file join $d run-out]
    file mkdir [file join $out run]
    set fh [open [file join $out run result.tcldict] w]
    puts $fh [dict create job [dict get $J job] files [dict map {k f} [dict get $J files] {file join /elsewhere [file tail $f]}]]
    close $fh
    foreach n [concat [lmap f [dict values [dict get $J files]] {file tail $f}] notes.txt] {
        set fh [open [file join $out $n] w]
        puts $fh "synthetic $n"
        close $fh
    }
} -body {
    set cmd [list [info nameofexecutable] [file join $::usfx_root bin usfx] goldens --from $out]
    exec {*}$cmd --to [file join $d ci]
    set copied [lsort [lmap f [glob -directory [file join $d ci] *] {file tail $f}]]
    set gone [lindex $::goldens end]
    file delete [file join $out $gone]
    set rc [catch {exec {*}$cmd --to [file join $d ci2]} msg]
    list [expr {$copied eq $::goldens}] [expr {[llength $copied] == [llength $::goldens]}] \
        [expr {"notes.txt" ni $copied}] [expr {[llength [lsearch -all $copied *.png]] == 0}] \
        $rc [string match "*lacks $gone, which its run wrote*" $msg] [file exists [file join $d ci2]]
} -cleanup {
    file delete -force $d
} -result {1 1 1 1 1 1 0}

test samples-matrix-1 {every point of the CI sample is a point of the full matrix (samples/points.csv.gz), with the same delays, exact factor and noise class} -body {
    set s [csv_rows [dict get $J files points]]
    set f [csv_rows [file join $::usfx_root samples points.csv.gz]]
    list [expr {[dict size $s] > 0}] [rows_agree $s $f]
} -result {1 {}}

test samples-matrix-2 {the comparison sees a moved delay, a changed noise class and a point the matrix lacks} -body {
    set f [dict create {d 1 2 3 4 opposite rise} {delay_coupled_ps 100.0 delay_sf0_ps 1 delay_sf1_ps 1 delay_sf2_ps 1 delay_sf3_ps 1 sf_exact 1 delay_exact_ps "" noise 0}]
    set a [dict create {d 1 2 3 4 opposite rise} {delay_coupled_ps 100.2 delay_sf0_ps 1 delay_sf1_ps 1 delay_sf2_ps 1 delay_sf3_ps 1 sf_exact 1 delay_exact_ps "" noise 0}]
    set b [dict create {d 1 2 3 4 opposite rise} {delay_coupled_ps 100.0 delay_sf0_ps 1 delay_sf1_ps 1 delay_sf2_ps 1 delay_sf3_ps 1 sf_exact 1 delay_exact_ps "" noise 1}]
    set c [dict create {d 1 2 3 5 opposite rise} {delay_coupled_ps 100.0}]
    list [rows_agree $f $f] [rows_agree $a $f] [rows_agree $b $f] [rows_agree $c $f]
} -result {{} {point d 1 2 3 4 opposite rise: delay_coupled_ps 100.2 != 100.0} {point d 1 2 3 4 opposite rise: noise 1 != 0} {point d 1 2 3 5 opposite rise is not a point of the full matrix}}

test samples-matrix-3 {samples/ holds the full matrix: every driver at two lengths in each of the four topologies, the training pairs and the held-out pair} -body {
    set f [csv_rows [file join $::usfx_root samples points.csv.gz]]
    set nets [dict create]
    set pairs [dict create]
    dict for {k r} $f {
        dict set nets [lrange $k 0 2] 1
        dict set pairs [lrange $k 3 4] 1
    }
    set per [dict create]
    dict for {n -} $nets { dict incr per [lrange $n 0 1] }
    list [lsort -unique [lmap k [dict keys $per] {lindex $k 0}]] [lsort -unique [lmap k [dict keys $per] {lindex $k 1}]] \
        [lsort -unique [dict values $per]] [lsort [dict keys $pairs]]
} -result {{lpflow_clkbufkapwr_4 lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8} {one_far one_near two_far two_near} 2 {{150.0 100.0} {400.0 20.0} {400.0 300.0} {50.0 20.0} {50.0 300.0}}}

# The glitch runs of the CI sample are runs of the full matrix: each row of its glitch.csv
# (net, holder, level, aggressor slew) is a row of samples/glitch.csv with the same peaks
# and aggressor edge, and each holder's reference runs are the full matrix's.
test samples-matrix-glitch-1 {every glitch run of the CI sample, and every reference run of its holders, is one of the full matrix's with the same peaks (within 0.1 mV or 0.1%: a move just past it is seen, one just inside is not) and aggressor edge} -body {
    set gk {driver length_um holder level aggressor_slew_ps}
    set hk {holder level length_um}
    list [same_cols [keyed [dict get $J files glitch] $gk] [keyed [file join $::usfx_root samples glitch.csv] $gk] \
              {aslew_wire_ps peak_v worst_node worst_peak_v verdict} "glitch row"] \
        [same_cols [keyed [dict get $J files glitch_holders] $hk] [keyed [file join $::usfx_root samples glitch_holders.csv] $hk] \
              {aslew_wire_ps peak_v r_hold_ohm} "holder run"] \
        [same_cols [dict create {a 1} {peak_v 0.5006}] [dict create {a 1} {peak_v 0.5}] peak_v t] \
        [same_cols [dict create {a 1} {peak_v 0.5004}] [dict create {a 1} {peak_v 0.5}] peak_v t]
} -result {{} {} {t a 1: peak_v 0.5006 != 0.5} {}}

# The CI sample characterises a fixed subset of the Liberty's points (config ci_sample
# liberty_grid): every value it writes must be the full matrix's committed Liberty's value
# at the same index points (numbers within rel 1e-3 or abs 0.01 in ps, fF or nW).
source [file join [file dirname [info script]] libread.tcl]

set ::full_lib [file join $::usfx_root samples usfx_sky130_fd_sc_hd__tt_025C_1v80.lib]

test samples-liberty-1 {the CI sample's Liberty holds a subset of the full Liberty's points, every value the full one's} -body {
    set sub [libread::read [dict get $J files liberty]]
    set full [libread::read $::full_lib]
    set n 0
    dict for {cn c} [dict get $sub cells] {
        foreach p [dict get $c pins] { incr n [llength [dict get $p timing]] }
    }
    list [dict size [dict get $sub cells]] [expr {$n > 0}] [subset_disagreements $sub $full]
} -result {8 1 {}}
test samples-liberty-2 {the subset comparison passes a value moved by 0.09% and sees one moved by 0.2%, a point the full table lacks and a changed sense} -body {
    set full [libread::read $::full_lib]
    set cn [lindex [dict keys [dict get $full cells]] 0]
    set c [dict get $full cells $cn]
    set pins [dict get $c pins]
    set k [lsearch -index 3 $pins output]
    set p [lindex $pins $k]
    set t [lindex [dict get $p timing] 0]
    set rows [dict get $t cell_rise]
    lset rows 0 0 [expr {[lindex $rows 0 0] * 1.002}]
    set moved [dict replace $t cell_rise $rows]
    set rows [dict get $t cell_rise]
    lset rows 0 0 [expr {[lindex $rows 0 0] * 1.0009 + 0.0}]
    set inside [dict replace $t cell_rise $rows]
    set lacks [dict replace $t index_1_ps [lreplace [dict get $t index_1_ps] 0 0 [expr {[lindex [dict get $t index_1_ps] 0] * 1.01}]]]
    set sense [dict replace $t timing_sense [expr {[dict get $t timing_sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]]
    lmap bad [list $inside $moved $lacks $sense] {
        set q [dict replace $p timing [list $bad]]
        set one [dict replace $c pins [list $q]]
        llength [subset_disagreements [dict create cells [dict create $cn $one]] $full]
    }
} -result {0 1 4 1}

# The full Liberty's limits: every delay table reaches max_transition in index_1 and the
# output's max_capacitance in index_2 (nothing inside the limits is extrapolated), and no
# output transition at a table point inside both limits exceeds max_transition.
proc limit_violations {lib} {
    set bad {}
    set maxtr [dict get $lib max_transition_ps]
    dict for {cn c} [dict get $lib cells] {
        foreach p [dict get $c pins] {
            if {[dict get $p direction] ne "output"} continue
            set mc [dict get $p max_capacitance_ff]
            foreach t [dict get $p timing] {
                set w "$cn [dict get $p name] arc [dict get $t related_pin]"
                if {[lindex [dict get $t index_1_ps] end] < $maxtr} { lappend bad "$w: index_1 ends below max_transition" }
                if {[lindex [dict get $t index_2_ff] end] < $mc} { lappend bad "$w: index_2 ends below max_capacitance" }
                foreach tab {rise_transition fall_transition} {
                    foreach x [dict get $t index_1_ps] row [dict get $t $tab] {
                        foreach y [dict get $t index_2_ff] v $row {
                            if {$x <= $maxtr && $y <= $mc && $v > $maxtr} {
                                lappend bad "$w $tab at $x ps, $y fF: $v ps"
                            }
                        }
                    }
                }
            }
        }
    }
    return $bad
}
test samples-liberty-3 {the full Liberty: nothing inside max_transition and max_capacitance is extrapolated or over max_transition} -body {
    set full [libread::read $::full_lib]
    set n 0
    dict for {cn c} [dict get $full cells] {
        foreach p [dict get $c pins] {
            foreach t [dict get $p timing] {
                if {[dict exists $t index_2_ff]} { incr n [llength [join [dict get $t cell_rise]]] }
            }
        }
    }
    list [expr {$n >= 12 * 49}] [limit_violations $full]
} -result {1 {}}
test samples-liberty-4 {the limit check sees a transition just over max_transition inside the limits, and max_capacitance past index_2} -body {
    set lib [dict create max_transition_ps 1500 cells [dict create c [dict create pins [list \
        [dict create name X direction output max_capacitance_ff 50 timing [list [dict create related_pin A \
            index_1_ps {100 1500} index_2_ff {10 40 60} cell_rise {{1 1 1} {1 1 1}} \
            rise_transition {{100 200 300} {900 1500.001 1700}} fall_transition {{1 1 1} {1 1 1}}]]]]]]]
    set lib2 [dict replace $lib cells [dict create c [dict create pins [list \
        [dict create name X direction output max_capacitance_ff 61 timing [list [dict create related_pin A \
            index_1_ps {100 1500} index_2_ff {10 40 60} cell_rise {{1 1 1} {1 1 1}} \
            rise_transition {{100 200 300} {900 1400 1499}} fall_transition {{1 1 1} {1 1 1}}]]]]]]]
    list [limit_violations $lib] [limit_violations $lib2]
} -result {{{c X arc A rise_transition at 1500 ps, 40 fF: 1500.001 ps}} {{c X arc A: index_2 ends below max_capacitance}}}

test samples-liberty-5 {OpenSTA reads the committed full Liberty with no error or warning, and Yosys maps designs/ with it} -body {
    package require usfx::sta
    set d [file join $::usfx_root build tests-tmp samples-sta]
    usfx::sta::read_check -dir [file join $d sta] -liberty [list $::full_lib]
    set y [usfx::sta::yosys_map -dir [file join $d yosys] -liberty [list $::full_lib] \
        -design [list [file join $::usfx_root designs andnot_or_latch.v]] -top andnot_or_latch]
    lsort [dict keys [dict get $y cells]]
} -cleanup {
    file delete -force [file join $::usfx_root build tests-tmp samples-sta]
} -result {sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_isobufsrc_1}

test samples-compare-1 {the comparison sees a changed number and a changed word} -body {
    list [samecontent "a 1.000 b" "a 1.000 b"] [samecontent "a 100.2 b" "a 100.0 b"] \
        [samecontent "a 1.000 c" "a 1.000 b"] [samecontent "x 20.009" "x 20.0"]
} -result {{} {token 1: 100.2 != 100.0} {token 2: "c" != "b"} {}}

# ------------------------------------------------ the hold delay model of the full matrix


# The held-out check of the SDF's hold delay model, recomputed here from the full
# matrix's hold_delays.csv and points.csv (none of the job's code): at each held-out pair,
# the uncoupled delay there (the rows' delay_sf0_ps) plus the speed-ups of the training
# pairs interpolated bilinearly (linear in aggressor slew, then in victim slew), against
# the pair's smallest non-noise same-direction delay, on every net hold_delays.csv holds.
# Result: list of {driver topology length edge model coupled err_pct}.
proc hold_heldout {hd pts} {
    set out {}
    set held [dict create]
    set written [dict create]
    foreach r $hd {
        dict set written [list [dict get $r driver] [dict get $r topology] [dict get $r length_um] [dict get $r edge]] 1
    }
    foreach r $pts {
        if {![dict get $r heldout] || [dict get $r direction] ne "same"} continue
        set k [list [dict get $r driver] [dict get $r topology] [dict get $r length_um] [dict get $r edge]]
        if {![dict exists $written $k]} continue
        dict set held $k d0 [dict get $r delay_sf0_ps]
        dict set held $k vs [dict get $r victim_slew_ps]
        dict set held $k as [dict get $r aggressor_slew_ps]
        if {[dict get $r noise]} continue
        if {![dict exists $held $k best] || [dict get $r delay_coupled_ps] < [dict get $held $k best]} {
            dict set held $k best [dict get $r delay_coupled_ps]
        }
    }
    dict for {k h} $held {
        set z [dict create]
        foreach r $hd {
            if {[list [dict get $r driver] [dict get $r topology] [dict get $r length_um] [dict get $r edge]] ne $k} continue
            dict set z [dict get $r victim_slew_ps] [dict get $r aggressor_slew_ps] [dict get $r speedup_ps]
        }
        # The grid of the training pairs (every victim slew at every aggressor slew),
        # looked up by the tests' own bilinear lookup (tests/libread.tcl: the interval
        # around the point on each axis, the end interval continued beyond it).
        set vs [lsort -real [dict keys $z]]
        set as [lsort -real -unique [concat {*}[lmap v $vs {dict keys [dict get $z $v]}]]]
        set rows [lmap v $vs {
            lmap a $as {
                if {![dict exists $z $v $a]} { error "hold model of $k: no speed-up at victim $v ps, aggressor $a ps" }
                dict get $z $v $a
            }
        }]
        set sp [libread::bilinear $vs $as $rows [dict get $h vs] [dict get $h as] "hold model of $k"]
        set m [expr {[dict get $h d0] + $sp}]
        set c [dict get $h best]
        lappend out [list {*}$k $m $c [expr {100.0 * ($m - $c) / $c}]]
    }
    return $out
}

test samples-hold-1 {the full matrix's hold delay model at the held-out slews (recomputed here from samples/hold_delays.csv and points.csv) is within the held-out gate on every net and edge, and the report's section 8 says the same} -body {
    set hd [csv_list [file join $::usfx_root samples hold_delays.csv]]
    set pts [csv_list [file join $::usfx_root samples points.csv.gz]]
    set g [dict get $J job gates]
    set text [readfile [file join $::usfx_root samples report.txt]]
    set bad {}
    set n 0
    foreach c [hold_heldout $hd $pts] {
        lassign $c drv topo len edge m cp e
        incr n
        if {abs($m - $cp) > max([dict get $g heldout_delay_pct] / 100.0 * $cp, [dict get $g heldout_delay_ps])} { lappend bad $c }
        set short [regsub {^lpflow_} $drv {}]
        if {![regexp -line "^\\s+$short\\s+$topo\\s+[format %.0f $len]\\s+$edge\\s+150.0\\s+100.0\\s+(\\S+)\\s+(\\S+)\\s+\\S+\$" $text -> rc rm]
            || abs($rc - $cp) > 0.06 || abs($rm - $m) > 0.1} {
            lappend bad "report: $c"
        }
    }
    list $n $bad
} -result {76 {}}

test samples-hold-2 {the recomputation sees a model 5% off: a speed-up moved by 6% of the delay fails the gate} -body {
    set hd {}
    foreach {vs as sp} {50 20 -40 50 300 -30 400 20 -80 400 300 -60} {
        lappend hd [dict create driver d topology one_near length_um 10 edge rise victim_slew_ps $vs aggressor_slew_ps $as speedup_ps $sp]
    }
    set pts [list [dict create driver d topology one_near length_um 10 edge rise direction same heldout 1 noise 0 \
        victim_slew_ps 150 aggressor_slew_ps 100 delay_sf0_ps 275.0 delay_coupled_ps 220.0]]
    lassign [lindex [hold_heldout $hd $pts] 0] - - - - m c e
    set m2 [expr {$m + 0.06 * $c}]
    list [format %.4f $m] [expr {abs($m2 - $c) > 0.05 * $c}]
} -result {227.2449 1}

test samples-hold-3 {the recomputation's lookup on a synthetic 3 x 3 grid of training pairs (corners all differ, each cell its own slopes): off the grid in both slews in the first, the last and a mixed interval, and beyond the last, as the bilinear formula on the cell around each held-out pair} -body {
    set vs {50 150 400}
    set as {20 100 300}
    set sp {{-48 -44 -31} {-55 -40 -73} {-98 -70 -79}}
    # held-out pairs {victim aggressor i j}: (i, j) the cell that holds the pair.
    set held {100 60 0 0 300 200 1 1 100 200 0 1 300 60 1 0 500 350 1 1}
    set hd {}
    set pts {}
    set n 0
    foreach {hv ha i j} $held {
        set drv d$n
        foreach v $vs row $sp {
            foreach a $as s $row {
                lappend hd [dict create driver $drv topology one_near length_um 10 edge rise \
                    victim_slew_ps $v aggressor_slew_ps $a speedup_ps $s]
            }
        }
        lappend pts [dict create driver $drv topology one_near length_um 10 edge rise direction same \
            heldout 1 noise 0 victim_slew_ps $hv aggressor_slew_ps $ha delay_sf0_ps 275.0 delay_coupled_ps 220.0]
        incr n
    }
    set bad {}
    foreach c [hold_heldout $hd $pts] {hv ha i j} $held {
        lassign [lrange $vs $i $i+1] v0 v1
        lassign [lrange $as $j $j+1] a0 a1
        set u [expr {($hv - $v0) / double($v1 - $v0)}]
        set w [expr {($ha - $a0) / double($a1 - $a0)}]
        set want [expr {275.0 + [lindex $sp $i $j] * (1 - $u) * (1 - $w) + [lindex $sp $i+1 $j] * $u * (1 - $w)
                        + [lindex $sp $i $j+1] * (1 - $u) * $w + [lindex $sp $i+1 $j+1] * $u * $w}]
        if {abs([lindex $c 4] - $want) > 1e-9 * $want} { lappend bad "$hv/$ha: [lindex $c 4], want $want" }
    }
    list [llength [hold_heldout $hd $pts]] $bad
} -result {5 {}}


# ------------------------------------------- the full matrix's models for integrators

# The rows of a report table section: the lines after the header line that starts with the
# given words, up to the first blank line; each a list of its words.
proc report_table {text header} {
    set out {}
    set on 0
    foreach line [split $text \n] {
        if {!$on} {
            if {[regexp "^\\s+[join $header {\s+}]\\s*\$" $line]} { set on 1 }
            continue
        }
        if {[string trim $line] eq ""} break
        lappend out [regexp -all -inline {\S+} $line]
    }
    return $out
}

test samples-models-1 {the full matrix's models hold the pin nets of the matrix (every driver at both lengths in each of the four topologies) in one design, each file the nets its gates kept (report section 11 names the rest), and OpenSTA reads them with the committed Liberty with no error or warning} -body {
    package require usfx::sta
    set dir [file join $::usfx_root samples]
    set v [readfile [file join $dir usfx_pin_nets.v]]
    set nets [lsort -unique [regexp -all -inline {pin_[a-z0-9_]+?um(?:_one_far|_two_near|_two_far)?\M} $v]]
    set in {}
    foreach f {usfx_pin_nets_max.spef usfx_pin_nets.sdf} {
        set t [readfile [file join $dir $f]]
        lappend in [llength [lmap n $nets {expr {[regexp "\\*D_NET $n |INSTANCE [string map {pin_ drv_} $n]\\)" $t] ? $n : [continue]}}]]
    }
    set d [file join $::usfx_root build tests-tmp samples-models]
    usfx::sta::read_check -dir $d -liberty [list $::full_lib] -verilog [file join $dir usfx_pin_nets.v] \
        -top usfx_pin_nets -spef [file join $dir usfx_pin_nets_max.spef] -sdf [file join $dir usfx_pin_nets.sdf]
    list [llength $nets] $in [file exists [file join $dir usfx_pin_nets_min.spef]]
} -cleanup {
    file delete -force [file join $::usfx_root build tests-tmp samples-models]
} -result {40 {24 40} 0}

test samples-models-2 {the full matrix's models against the coupled extremes (report section 9): every net, edge and side the SDF carries is within 10% (the SDF and OpenSTA with it); every net a SPEF carries is within 10% on OpenSTA with it alone, and every net left out of it is past 10% on one edge or named in section 11 for its held-out check} -body {
    set text [readfile [file join $::usfx_root samples report.txt]]
    set t [report_table $text \
        {driver topology length_um edge view coupled_ps sdf_ps sdf_err_pct sta_ps sta_err_pct spef_ps spef_err_pct spef_file sdf_file}]
    set gate [dict get $J job gates path_delay_pct]
    set bad {}
    set worst [dict create]
    foreach r $t {
        lassign $r drv topo len edge view c sdf se sta te sp pe sf df
        set net "pin_${drv}_${len}um[expr {$topo eq "one_near" ? "" : "_$topo"}]"
        if {$df ne "written" || abs($se) > $gate || abs($te) > $gate} { lappend bad $r }
        if {$sf eq "written" && abs($pe) > $gate} { lappend bad $r }
        dict set worst $view $net [expr {max([expr {[dict exists $worst $view $net] ? [dict get $worst $view $net] : 0}], abs($pe))}]
        dict set file $view $net $sf
    }
    foreach view {max min} {
        dict for {net w} [dict get $worst $view] {
            if {[dict get $file $view $net] eq "written"} continue
            if {$w <= $gate && ![regexp "left_out.spef_$view.$net: heldout" $text]} { lappend bad "$view $net left out at $w%" }
        }
    }
    list [llength $t] $bad
} -result {160 {}}

cleanupTests
