# study-modelset.test -- the alternative model set (bin/usfx run --models combined): the job's
# models key and per-driver lengths, the kit's alternative set, the job keys of a run
# against a discrete one, and the measured effect (usfx::modelset) on synthetic results:
# medians, ratios, the factors under both sets and the factor to assume, each worst or
# middle value in both orders, and garbled inputs naming what is wrong. Then the CI
# sample's own run on the combined set (one driver) against the CI job: its report
# section recomputed here from the two results.
source [file join [file dirname [info script]] common.tcl]
package require usfx::config
package require usfx::kit
package require usfx::flow
package require usfx::report
package require usfx::modelset

proc ms_error {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [list [dict get $opts -errorcode] $msg] }
    return [list ok $msg]
}

# ---------------------------------------------------------------- the job and the kit

test modelset-config-1 {the job's model set is discrete by default; combined is taken; another name is refused naming it} -body {
    list [dict get [usfx::config::job] models] [dict get [usfx::config::job {models combined}] models] \
        [ms_error { usfx::config::job {models typical} }]
} -result {discrete combined {{USFX ARGS} {job: models: "typical" is not one of discrete, combined}}}

test modelset-config-2 {lengths per driver: every driver of the job needs its own; a bad length is named} -body {
    set d {lpflow_isobufsrc_1 lpflow_isobufsrc_8}
    list [dict get [usfx::config::job [list drivers $d topologies {one_near all} glitch_drivers all glitch_bleeder_nets all \
            lengths {per_driver {lpflow_isobufsrc_1 {75} lpflow_isobufsrc_8 {430 865}}}]] lengths] \
        [ms_error { usfx::config::job [list drivers $d topologies {one_near all} glitch_drivers all glitch_bleeder_nets all \
            lengths {per_driver {lpflow_isobufsrc_1 {75}}}] }] \
        [lindex [ms_error { usfx::config::job [list drivers $d topologies {one_near all} glitch_drivers all glitch_bleeder_nets all \
            lengths {per_driver {lpflow_isobufsrc_1 {75} lpflow_isobufsrc_8 {-4}}}] }] 0]
} -result {{per_driver {lpflow_isobufsrc_1 {75} lpflow_isobufsrc_8 {430 865}}} {{USFX ARGS} {job: lengths per_driver: no length for lpflow_isobufsrc_8}} {USFX ARGS}}

test modelset-kit-1 {the kit's alternative set is the specification's models_file.alternative, its section loaded whole; discrete is the kit as located} -body {
    set kit [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]
    set spec [spec_value models_file.alternative]
    set alt [usfx::kit::model_set $kit combined]
    list [expr {[dict get $alt models_file] eq [file join $::env(PDK_ROOT) sky130A $spec]}] \
        [dict get $alt models_keep] [expr {[usfx::kit::model_set $kit discrete] eq $kit}] \
        [ms_error { usfx::kit::model_set $kit typical }]
} -result {1 {} 1 {{USFX ARGS} {model set: "typical" is not one of discrete, combined}}}

test modelset-kit-2 {the combined set's tt section written as a library of its own keeps every include of the section} -body {
    set kit [usfx::kit::model_set [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)] combined]
    set dir [file join [::tcltest::temporaryDirectory] modelset-kit]
    set k [usfx::kit::models_section $kit tt $dir]
    set fh [open [dict get $k models_file]]
    set t [read $fh]
    close $fh
    file delete -force $dir
    list [regexp -all -line {^\.include } $t] [regexp -all {left out} $t] \
        [expr {[dict get $k kit_models_file] eq [dict get $kit models_file]}]
} -match glob -result {[1-9]* 0 1}

# A discrete run's result, synthetic: nets in two topologies.
set ::ms_against {
    out /runs/discrete
    job {models discrete}
    nets {{lpflow_isobufsrc_1 75 one_near} {lpflow_isobufsrc_1 150 one_near} {lpflow_isobufsrc_1 40 two_near}
          {lpflow_inputiso1p_1 155 one_near} {lpflow_clkbufkapwr_4 485 one_near}}
}

test modelset-alternative-1 {the alternative job: combined, the given drivers at their shortest base length in the discrete run, the base topology, the glitch selections kept to them} -body {
    set o [usfx::flow::alternative $::usfx::config::ci_sample $::ms_against {lpflow_isobufsrc_1}]
    set job [usfx::config::job $o]
    lmap k {models drivers lengths topologies glitch_drivers glitch_bleeder_nets victim_slews_ps} { dict get $job $k }
} -result {combined lpflow_isobufsrc_1 {per_driver {lpflow_isobufsrc_1 75}} {one_near all} lpflow_isobufsrc_1 lpflow_isobufsrc_1 400}

test modelset-alternative-2 {a driver with no base net in the discrete run, and a run that is not discrete, are refused naming them} -body {
    list [ms_error { usfx::flow::alternative {} $::ms_against {lpflow_isobufsrc_8} }] \
        [ms_error { usfx::flow::alternative {} [dict replace $::ms_against job {models combined}] {} }]
} -result {{{USFX ARGS} {--against: the discrete run (/runs/discrete) has no one_near net of lpflow_isobufsrc_8}} {{USFX ARGS} {--against: that run is on the combined models, not the discrete ones}}}

# ---------------------------------------------------------------- the effect (pure)

test modelset-median-1 {median of odd and even counts, in every order; no point and a word fail} -body {
    list [usfx::modelset::median {3 1 2} m] [usfx::modelset::median {2 3 1} m] [usfx::modelset::median {1 3 2} m] \
        [usfx::modelset::median {4 1 3 2} m] [usfx::modelset::median {1 2 3 4} m] [usfx::modelset::median {4 3 2 1} m] \
        [ms_error { usfx::modelset::median {} t }] [ms_error { usfx::modelset::median {1 x} t }]
} -result {2 2 2 2.5 2.5 2.5 {{USFX MODEL} {model set: t: no point to take a median of}} {{USFX MODEL} {model set: t: "x" is not a number}}}

# A characterised cell: one input A, output X with one arc of 2 x 3 tables scaled by k.
proc ms_cell {name k {i2 {1 2 4}}} {
    set rise [list [list [expr {10*$k}] [expr {20*$k}] [expr {40*$k}]] [list [expr {15*$k}] [expr {25*$k}] [expr {50*$k}]]]
    dict create name $name pins [list [dict create name A] [dict create name X timing [list \
        [dict create related_pin A timing_type combinational index_1_ps {10 100} index_2_ff $i2 \
            cell_rise $rise cell_fall [lmap r $rise {lmap v $r {expr {2.0 * $v}}}]]]]]
}

test modelset-tables-1 {per-table median ratio over the points, with min and max (the ratios of a table that differ point by point)} -body {
    set disc [dict create cells [list [ms_cell c1 1.0] [ms_cell c2 1.0]]]
    # c1 alternative: every point 1.1x but one 1.5x and one 0.9x: median 1.1.
    set a [ms_cell c1 1.1]
    set t [dict get [lindex [dict get $a pins] 1] timing]
    set tt [lindex $t 0]
    dict set tt cell_rise [list {15.0 22.0 36.0} {16.5 27.5 55.0}]
    set a [dict replace $a pins [list [dict create name A] [dict create name X timing [list $tt]]]]
    set alt [dict create cells [list $a]]
    lmap r [usfx::modelset::tables $alt $disc] {
        list [dict get $r cell] [dict get $r table] [dict get $r points] [format %.3f [dict get $r median_ratio]] \
            [format %.3f [dict get $r min_ratio]] [format %.3f [dict get $r max_ratio]]
    }
} -result {{c1 cell_rise 6 1.100 0.900 1.500} {c1 cell_fall 6 1.100 1.100 1.100}}

test modelset-tables-2 {a cell, an arc or a table the discrete run lacks, other index points, and a discrete 0 fail naming them} -body {
    set disc [dict create cells [list [ms_cell c1 1.0]]]
    set zero [ms_cell c1 0.0]
    list [ms_error { usfx::modelset::tables [dict create cells [list [ms_cell c9 1.0]]] $disc }] \
        [ms_error { usfx::modelset::tables [dict create cells [list [ms_cell c1 1.0 {1 2 5}]]] $disc }] \
        [lindex [ms_error { usfx::modelset::tables [dict create cells [list [ms_cell c1 1.0]]] [dict create cells [list $zero]] }] 1]
} -result {{{USFX MODEL} {model set: cell c9: not in the discrete run}} {{USFX MODEL} {model set: cell c1 A->X combinational cell_rise: index_2_ff differs (1 2 5 against 1 2 4)}} {model set: cell c1 A->X combinational cell_rise: "10.0" against "0.0" is no ratio}}

# Switch-factor rows.
proc ms_row {drv len edge view factor {wanted {}}} {
    dict create driver $drv topology one_near length_um $len edge $edge view $view factor $factor \
        fold_factor [expr {[string is double -strict $factor] ? $factor : 3.0}] wanted_factor [expr {$wanted eq "" ? 3.0 : $wanted}]
}

test modelset-factors-1 {factors beside each other; above the grid the wanted factor; the factor to assume is each set's largest setup fit rounded up, in both orders of the nets} -body {
    set disc [list [ms_row d 75 rise setup 2.61] [ms_row d 75 fall setup 1.42] [ms_row d 75 rise hold -0.2] [ms_row d 75 fall hold -0.3]]
    set alt  [list [ms_row d 75 rise setup 2.48] [ms_row d 75 fall setup above_grid 4.12] [ms_row d 75 rise hold -0.25] [ms_row d 75 fall hold -0.31]]
    set f1 [usfx::modelset::factors $alt $disc]
    set f2 [usfx::modelset::factors [lreverse $alt] [lreverse $disc]]
    list [lmap r $f1 {format %.2f [dict get $r difference]}] [dict get [lindex $f1 1] alternative] \
        [usfx::modelset::assume $f1] [usfx::modelset::assume $f2]
} -result {{-0.13 2.70 -0.05 -0.01} 4.12 {{driver d discrete 2.7 alternative 4.2 difference 1.5}} {{driver d discrete 2.7 alternative 4.2 difference 1.5}}}

test modelset-factors-2 {the larger setup fit is the one assumed whichever set and order holds it (min and max never change places)} -body {
    set disc [list [ms_row d 75 rise setup 1.01] [ms_row d 75 fall setup 2.93]]
    set alt  [list [ms_row d 75 rise setup 2.93] [ms_row d 75 fall setup 1.01]]
    list [usfx::modelset::assume [usfx::modelset::factors $alt $disc]] \
        [usfx::modelset::assume [usfx::modelset::factors [lreverse $alt] [lreverse $disc]]]
} -result {{{driver d discrete 3.0 alternative 3.0 difference 0.0}} {{driver d discrete 3.0 alternative 3.0 difference 0.0}}}

test modelset-factors-3 {a net the discrete run lacks, and a factor that is not a number, fail naming the net} -body {
    list [ms_error { usfx::modelset::factors [list [ms_row d 80 rise setup 2.0]] [list [ms_row d 75 rise setup 2.0]] }] \
        [ms_error { usfx::modelset::factors [list [dict replace [ms_row d 75 rise setup 2.0] fold_factor x]] [list [ms_row d 75 rise setup 2.0]] }]
} -result {{{USFX MODEL} {model set: switch factor d one_near 80 rise setup: not in the discrete run}} {{USFX MODEL} {model set: switch factor d one_near 75 rise setup: "x" is not a number}}}

test modelset-effect-1 {the run compared against must be a discrete one} -body {
    ms_error { usfx::modelset::effect {job {models combined}} {out /x job {models combined}} }
} -result {{USFX MODEL} {model set: the run compared against is on the combined models, not the discrete ones}}

# ---------------------------------------------------------------- the CI sample on the combined set

# The median of a list, computed here (not through usfx::modelset).
proc ms_median {l} {
    set s [lsort -real $l]
    set n [llength $s]
    expr {$n % 2 ? [lindex $s [expr {$n / 2}]] : 0.5 * ([lindex $s [expr {$n / 2 - 1}]] + [lindex $s [expr {$n / 2}]])}
}

test modelset-ci-1 {the combined run is the CI sample's one driver at the CI job's length, on the combined models, against the CI job} -body {
    set C [job_combined]
    set J [job]
    set base [dict get $J job base_topology]
    set want [lmap n [dict get $J nets] {expr {[lindex $n 0] in $::usfx::config::ci_alternative_drivers && [lindex $n 2] eq $base ? [lindex $n 1] : [continue]}}]
    list [dict get $C job models] [dict get $C job drivers] \
        [expr {[lmap n [dict get $C nets] {expr {[lindex $n 2] eq $base ? [lindex $n 1] : [continue]}}] eq $want}] \
        [string match *combined* [dict get $C models_file]] [expr {[dict get $C effect against] eq [dict get $J out]}]
} -result {combined lpflow_isobufsrc_1 1 1 1}

test modelset-ci-2 {every table of the combined characterisation has its median ratio in the effect, recomputed here from the two runs' tables} -body {
    set C [job_combined]
    set J [job]
    set disc [dict create]
    foreach c [dict get $J characterised cells] { dict set disc [dict get $c name] $c }
    set bad {}
    set n 0
    set rows [dict get $C effect tables]
    foreach c [dict get $C characterised cells] {
        set name [dict get $c name]
        foreach p [dict get $c pins] {
            if {![dict exists $p timing]} continue
            foreach t [dict get $p timing] {
                set dp [lsearch -inline -index 1 [dict get $disc $name pins] [dict get $p name]]
                set dt {}
                foreach x [dict get [dict create {*}$dp] timing] {
                    if {[dict get $x related_pin] eq [dict get $t related_pin] && [dict get $x timing_type] eq [dict get $t timing_type]} { set dt $x }
                }
                foreach k {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
                    if {![dict exists $t $k]} continue
                    set r {}
                    foreach ra [dict get $t $k] rd [dict get $dt $k] { foreach a $ra d $rd { lappend r [expr {$a / $d}] } }
                    set row [lsearch -inline -exact $rows [lindex [lmap x $rows {
                        expr {[dict get $x cell] eq $name && [dict get $x pin] eq [dict get $p name] && [dict get $x related_pin] eq [dict get $t related_pin]
                              && [dict get $x timing_type] eq [dict get $t timing_type] && [dict get $x table] eq $k ? $x : [continue]}}] 0]]
                    incr n
                    if {$row eq ""} { lappend bad "$name [dict get $t related_pin]->[dict get $p name] $k: no row"; continue }
                    if {abs([dict get $row median_ratio] - [ms_median $r]) > 1e-12} { lappend bad "$name $k: [dict get $row median_ratio] != [ms_median $r]" }
                }
            }
        }
    }
    list [expr {$n > 0 && $n == [llength $rows]}] $bad
} -result {1 {}}

test modelset-ci-3 {the factors of the effect are the two runs' switch-factor tables' fits of the same nets; the report section carries them and every table's median} -body {
    set C [job_combined]
    set J [job]
    set bad {}
    foreach r [dict get $C effect factors] {
        foreach {which R} [list alternative $C discrete $J] {
            set m [lmap x [dict get $R study table] {
                expr {[dict get $x driver] eq [dict get $r driver] && [dict get $x topology] eq [dict get $r topology]
                      && [dict get $x length_um] == [dict get $r length_um] && [dict get $x edge] eq [dict get $r edge]
                      && [dict get $x view] eq [dict get $r view] ? $x : [continue]}}]
            if {[llength $m] != 1} { lappend bad "[dict get $r driver] [dict get $r edge] [dict get $r view] $which: [llength $m] rows"; continue }
            set x [lindex $m 0]
            set f [expr {[dict get $x factor] eq "above_grid" ? [dict get $x wanted_factor] : [dict get $x fold_factor]}]
            if {$f != [dict get $r $which]} { lappend bad "[dict get $r driver] [dict get $r edge] [dict get $r view] $which: $f != [dict get $r $which]" }
        }
    }
    set fh [open [dict get $C files report]]
    set text [read $fh]
    close $fh
    set sec [regexp -inline {\n14\. The model set's effect \(combined against discrete[^\n]*\n.*} $text]
    set missing {}
    foreach r [dict get $C effect tables] {
        if {![regexp "[string map {sky130_fd_sc_hd__ {}} [dict get $r cell]]\\s+[dict get $r related_pin]->[dict get $r pin]\\s+\\S+\\s+[dict get $r table]\\s+\\d+\\s+[usfx::fmt 3 [dict get $r median_ratio]]\\M" [lindex $sec 0]]} {
            lappend missing "[dict get $r cell] [dict get $r table]"
        }
    }
    list [expr {[llength [dict get $C effect factors]] >= 4}] $bad [llength $sec] $missing
} -result {1 {} 1 {}}

test modelset-ci-4 {what the combined run writes meets the same gates: each cell in its Liberty passed the 10% gate, each failing cell is left out by name, and every figure it reports is met} -body {
    set C [job_combined]
    set bad {}
    set written [expr {[dict exists $C files liberty] ? [lmap c [dict get $C liberty cells] {dict get $c name}] : {}}]
    dict for {cell g} [dict get $C liberty_gate] {
        set full sky130_fd_sc_hd__$cell
        if {[dict get $g pass] && $full ni $written} { lappend bad "$cell passed but is not written" }
        if {![dict get $g pass] && $full in $written} { lappend bad "$cell missed but is written" }
        if {![dict get $g pass] && ![llength [lsearch -all -glob [lmap l [dict get $C left_out] {dict get $l id}] *$cell*]]} {
            lappend bad "$cell missed and is not left out by name"
        }
    }
    dict for {f v} [dict get $C figures] { if {![dict get $v pass]} { lappend bad "$f not met" } }
    set bad
} -result {}

# ---------------------------------------------------------------- independent runs on the combined set

# tests/libcheck.tcl's own decks (its own stimulus, measurement and runner, not Usfx's),
# here on the combined models (its kit is the combined set): isobufsrc_1's delay tables of
# the combined characterisation (the run's candidates Liberty, run/candidates, which holds
# every characterised cell whatever the gate wrote) at libcheck's points, within its 1%.
source [file join $::usfx_root tests libcheck.tcl]
file mkdir $::scratch

test modelset-indep-1 {the combined characterisation's delays and transitions of isobufsrc_1 agree with independent runs on the combined models (1%); the discrete run's do not (the check sees the model set)} -body {
    # The kit every independent deck of tests/libcheck.tcl loads ([::kit], common.tcl, kept
    # in ::usfx_kit): the combined set from here on.
    set ::usfx_kit [usfx::kit::model_set [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)] combined]
    set C [job_combined]
    set comb [target combined [libread::read [dict get $C candidates liberty]] extracted {lpflow_isobufsrc_1}]
    dict set comb types {delay}
    set disc [target discrete [libread::read [dict get [job] candidates liberty]] extracted {lpflow_isobufsrc_1}]
    dict set disc types {delay}
    dict set disc points_from [dict get $comb lib]
    prepare [list $comb $disc]
    set recs [comparisons $comb {delay}]
    set bad [lmap r $recs { lassign $r cell entry ok words; expr {$ok ? [continue] : "$cell $entry: $words"} }]
    # The discrete run's Liberty at the same points, against the same combined decks.
    set off [llength [lmap r [comparisons $disc {delay}] { lassign $r cell entry ok words; expr {$ok ? [continue] : 1} }]]
    list [expr {[llength $recs] >= 8}] $bad [expr {$off > 0}]
} -result {1 {} 1}

file delete -force $::scratch

cleanupTests
