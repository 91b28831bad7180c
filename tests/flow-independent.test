# flow-independent.test -- the main job's reported figures against independent ngspice runs,
# for every driver of the boundary matrix the job ran.
#
# Nothing here comes from the job's deck generation or measurement code: the per-unit
# wire values are derived again from ../shared/references/skywater-pdk-rcx, the kit's
# Magic tech file and tech LEF by parsers of this file; the decks (driver and receiver
# instances, PWL sources, pi-segment RC, coupling) are written here, one victim-alone and
# one victim-beside-aggressor deck per driver; ngspice runs them directly, with its own
# `meas tran ... TRIG ... TARG ...`, at a step of 2 ps (the job steps at 10 ps). The job
# gives only what is under test: its result dict (its configuration, nets and length
# limits, the extracted cell netlists it simulated) and the files it wrote (points.csv,
# switch_factors.csv, SDF, max/min SPEF, Liberty).
#
# What is checked, per driver (the driver of a row is its driver column; its netlist the
# job's cells entry): the setup and hold extremes of each edge, the held-out hold extreme
# and the opposite-direction noise row of points.csv, coupled and folded; the SDF (max: the
# fold at the fitted setup factor; min: the hold view's best coupled run, played back as
# a coupled run) and both SPEFs of every net; every row of switch_factors.csv played back (nothing else reads
# it): its fold (the factor, or the floor for below_floor) and its coupled worst point,
# the error between them, and that a below_floor row's coupled delay lies below the
# floor's fold; the length rule: the load at L_cap against the Liberty's
# max_capacitance, the receiver-pin transition at L_tr against max_transition and at the
# sample lengths below it.
#
# Tolerance: 1% of the independent value or 1 ps, whichever is larger (::indep::agree;
# the job's sdf/path gates are 10%, its held-out gate 5% or 2 ps). tests/repo-tolerance.test
# holds this and the other verdicts here just past and just inside each side and term,
# on garbled values and with one item of many. The two paths model the same circuit with the same models,
# so the only differences are the time step (10 ps against 2 ps), the linear
# interpolation of crossings between time points, and the rounding of the written files
# (0.01 ps in the CSVs, 0.001 ps in the SDF, 6 decimals of fF in the SPEF). Measured on
# the CI sample (five drivers, 2026-12): at most 0.43 ps (0.36%), on the held-out 150 ps
# victim slews. The errors this check exists to catch are far larger: a factor of 2 is
# 100%, a swapped rise/fall 3.2% or more on these nets (inputiso1p_1's setup extremes
# are closest), a first crossing for a last hundreds of ps, a missing coupling 12% or
# more, a swapped view 23% or more; the mutation tests at the end prove that each of
# them fails the comparison, and a fold in place of the SDF's min fails where fold and
# coupled run differ. The SDF's INTERCONNECT entries (the wire alone, 0.1 to
# 48 ps) are held to 2% or 0.05 ps (measured: 0.049 ps on a 20 ps entry, 0.025 ps on
# those under 2.5 ps), so that a factor of 2 on them fails too; on the smallest
# (isobufsrc_1 at 70 um, min fall: 0.102 ps in the SDF, 0.106 ps here) the halved entry
# lands only 0.005 ps outside the tolerance.
# The table's err_folded_pct, (F-C)/C in %, is held to 1 percentage point: with F and C
# each within 0.43 ps of the runs here it differed by at most 0.22 pp (measured), and the
# habit (factor 2) on a setup row moves it by 4 pp or more. The length rule's load is
# held to 2e-4 fF: the Liberty writes 7 decimals of pF (0.1 aF) for max_capacitance and
# the receiver pin, so two roundings (measured: 2e-6 fF). Its transition at L_tr, found by
# the job on a 12-run sweep interpolated linearly, is held to 1% of max_transition
# (measured: 0.017%).
# Cost on the CI sample: 138 points in 10 decks (two per driver), shared between the
# checks that want the same point; about 2.5 CPU minutes, 1.5 minutes at two processes.
source [file join [file dirname [info script]] common.tcl]

testConstraint indep [expr {[testConstraint kit] && [testConstraint ngspice] && [testConstraint shared]}]

source [file join [file dirname [info script]] indep.tcl]

# ======================================================================== tests

test indep-perunit-1 {the job's per-unit wire values equal this file's own derivation} -constraints indep -body {
    set pu [::indep::pu]
    set bad {}
    foreach k {r_ohm_per_um cg_ff_per_um cc_ff_per_um} {
        set a [dict get [::job] perunit $k]
        set b [dict get $pu $k]
        if {abs($a - $b) > 1e-6 * abs($b)} { lappend bad "$k: job $a, here $b" }
    }
    set bad
} -result {}

test indep-setup-1 {the job ran the corner and thresholds this file assumes; cell ports match their netlists; every driver has its nets} -constraints indep -body {
    set j [::job]
    set th [dict get $j thresholds]
    set bad {}
    if {[dict get $j job corner] ne "tt"} { lappend bad "corner [dict get $j job corner]" }
    foreach {k v} [list delay_pct_rise $::indep::delay_pct delay_pct_fall $::indep::delay_pct \
            slew_lower_pct_rise $::indep::slew_lo_pct slew_upper_pct_rise $::indep::slew_hi_pct \
            slew_lower_pct_fall $::indep::slew_lo_pct slew_upper_pct_fall $::indep::slew_hi_pct slew_derate 1.0] {
        if {[dict get $th $k] != $v} { lappend bad "$k [dict get $th $k]" }
    }
    foreach c [concat [::indep::cfg drivers] [list [::indep::cfg aggressor_driver] [::indep::cfg receiver]]] {
        lassign [::indep::subckt [dict get $j cells $c netlist]] sub ports
        if {$ports ne [dict get $j cells $c ports]} { lappend bad "$c ports" }
    }
    foreach drv [::indep::cfg drivers] {
        set lens [lmap n [::indep::nets] {expr {[lindex $n 0] eq $drv ? [lindex $n 1] : [continue]}}]
        if {![llength $lens]} { lappend bad "$drv: no net" }
        set lim [::indep::limits]
        if {[dict exists $lim $drv] && $lens ne [dict get $lim $drv lengths_um]} {
            lappend bad "$drv: nets at $lens um, its limits give [dict get $lim $drv lengths_um]"
        }
    }
    set bad
} -result {}

test indep-coupled-1 {delay_coupled_ps of each driver's setup, hold, held-out and noise rows: last crossing for opposite, first for same} -constraints indep -body {
    set bad {}
    set count 0
    dict for {drv byname} [::indep::picks] {
        dict for {name r} $byname {
            lappend bad [::indep::check "[::indep::short $drv] $name delay_coupled_ps" [dict get $r delay_coupled_ps] [::indep::rowsim $r]]
            incr count
        }
    }
    list [expr {$count >= 5 * [llength [::indep::cfg drivers]]}] [::indep::bad $bad]
} -result {1 {}}

test indep-folded-1 {delay_sf0_ps, delay_sf3_ps and delay_fit_ps of each driver's chosen rows (victim alone, factor folded to ground)} -constraints indep -body {
    set items {}
    dict for {drv byname} [::indep::picks] {
        dict for {name r} $byname {
            if {$name eq "noise"} continue
            dict with r {}
            set cols [expr {$name eq "held" ? [list delay_fit_ps $sf_fit] : [list delay_sf0_ps 0 delay_sf3_ps 3 delay_fit_ps $sf_fit]}]
            foreach {col sf} $cols {
                lappend items [list "[::indep::short $drv] $name $col" [dict get $r $col] \
                    [::indep::foldsim $drv $length_um $victim_slew_ps $edge $sf]]
            }
        }
    }
    ::indep::checks $items
} -result {}

test indep-folded-2 {folded victims cross 50% once (first crossing = last)} -constraints indep -body {
    set bad {}
    dict for {id m} [::indep::results] {
        if {[string match pair:* $id]} continue
        if {abs([dict get $m dfirst] - [dict get $m dlast]) > 1e-3} { lappend bad $id }
    }
    set bad
} -result {}

test indep-sdf-1 {SDF max and min of every net: IOPATH, IOPATH + INTERCONNECT and INTERCONNECT against max the fold at the fitted setup factor, min the best coupled run} -constraints indep -body {
    set sdf [::indep::sdf]
    set bad {}
    set count 0
    foreach net [::indep::nets] {
        lassign $net drv len
        set tag [::indep::tag $drv $len]
        if {![dict exists $sdf iopath drv_$tag] || ![dict exists $sdf wire drv_$tag/X]} {
            lappend bad "$tag: not in the SDF"
            continue
        }
        if {[dict get $sdf wire drv_$tag/X to] ne "rcv_$tag/D"} { lappend bad "$tag: wire ends at [dict get $sdf wire drv_$tag/X to]" }
        foreach edge {rise fall} {
            foreach {tri i} {max 1 min 0} {
                set id [::indep::sdf_id $drv $len $edge $tri]
                set io [lindex [dict get $sdf iopath drv_$tag $edge] $i]
                set wi [lindex [dict get $sdf wire drv_$tag/X $edge] $i]
                set what "$tag $edge $tri"
                lappend bad [::indep::check "$what IOPATH" $io [::indep::sim $id ddrv]]
                lappend bad [::indep::check "$what path" [expr {$io + $wi}] [::indep::sim $id dfirst]]
                lappend bad [::indep::check "$what INTERCONNECT" $wi \
                    [expr {[::indep::sim $id dfirst] - [::indep::sim $id ddrv]}] \
                    $::indep::wire_tol_pct $::indep::wire_tol_ps]
                incr count
            }
        }
    }
    list [expr {$count == 4 * [llength [::indep::nets]]}] [::indep::bad $bad]
} -result {1 {}}

test indep-sdf-2 {the SDF's min is a coupled run, never a fold: the fold at the hold factor in its place fails on every net and edge where the two runs differ (the weak drivers' nets, both edges; the strong drivers' falling edge)} -constraints indep -body {
    set sdf [::indep::sdf]
    set vs [tcl::mathfunc::min {*}[::indep::cfg victim_slews_ps]]
    set pass {}
    set apart 0
    foreach net [::indep::nets] {
        lassign $net drv len
        set tag [::indep::tag $drv $len]
        foreach edge {rise fall} {
            set c [::indep::sim [::indep::sdf_id $drv $len $edge min] dfirst]
            set f [::indep::foldsim $drv $len $vs $edge [::indep::fit $drv $len $edge same]]
            if {[::indep::agree $f $c]} continue
            incr apart
            if {[::indep::agree $f [expr {[lindex [dict get $sdf iopath drv_$tag $edge] 0] + [lindex [dict get $sdf wire drv_$tag/X $edge] 0]}]]} {
                lappend pass "$tag $edge"
            }
        }
    }
    list [expr {$apart >= [llength [::indep::nets]]}] $pass
} -result {1 {}}

test indep-spef-1 {the SPEF node caps of every net carry its fitted factor: max the larger setup factor, min the smaller hold factor} -constraints indep -body {
    set pu [::indep::pu]
    set bad {}
    foreach net [::indep::nets] {
        lassign $net drv len
        set tag [::indep::tag $drv $len]
        foreach {view dir pick} {max opposite max min same min} {
            set want [tcl::mathfunc::$pick {*}[lmap e {rise fall} {::indep::fit $drv $len $e $dir}]]
            set spef [::indep::spef [dict get [::job] candidates spef_$view]]
            if {![dict exists $spef pin_$tag]} { lappend bad "$view: no net pin_$tag"; continue }
            set net [dict get $spef pin_$tag]
            set ch [::indep::chain $net drv_$tag:X rcv_$tag:D]
            set c [::tcl::mathop::+ {*}[dict get $ch c]]
            set k [expr {($c / $len - [dict get $pu cg_ff_per_um]) / [dict get $pu cc_ff_per_um]}]
            set r [expr {[::tcl::mathop::+ {*}[dict get $ch r]] / $len}]
            if {abs($k - $want) > 1e-3} { lappend bad "$view $tag: factor [format %.4f $k], fit $want" }
            if {abs($r - [dict get $pu r_ohm_per_um]) > 1e-4 * $r} { lappend bad "$view $tag: r $r ohm/um" }
            if {abs([dict get $net total_ff] - $c) > 1e-3 * $c} { lappend bad "$view $tag: D_NET total [dict get $net total_ff], caps $c" }
            # The pi split: half a segment's cap at each end. (The SPEF writes 6 decimals of fF.)
            set cs [dict get $ch c]
            if {abs(2.0 * [lindex $cs 0] - [lindex $cs 1]) > 1e-5 * [lindex $cs 1] + 2e-6
                || abs(2.0 * [lindex $cs end] - [lindex $cs 1]) > 1e-5 * [lindex $cs 1] + 2e-6} {
                lappend bad "$view $tag: end caps are not half a segment"
            }
        }
    }
    set bad
} -result {}

test indep-spef-2 {every net's SPEF RC, simulated with the extracted driver and receiver, gives the row's delay_fit_ps} -constraints indep -body {
    set bad {}
    set items {}
    foreach s [::indep::spef_cases] {
        dict with s {}
        if {$row eq ""} { lappend bad "$view $tag: no row"; continue }
        lappend items [list "$view $tag SPEF against delay_fit_ps ($edge, sf_fit [dict get $row sf_fit])" \
            [dict get $row delay_fit_ps] [::indep::sim spef.$view.$tag dfirst]]
    }
    concat $bad [::indep::checks $items]
} -result {}

# ------------------------------------------------- the switch-factor table, played back

test indep-table-1 {switch_factors.csv: one row per net, edge and view; its factor is the fit points.csv carries (the floor for below_floor, the grid top for above_grid)} -constraints indep -body {
    set bad {}
    set seen {}
    foreach t [::indep::table] {
        dict with t {}
        set key [list $driver [expr {double($length_um)}] $edge $view]
        if {$key in $seen} { lappend bad "$key twice" }
        lappend seen $key
        set f [::indep::fit $driver $length_um $edge [::indep::dir_of $view]]
        switch -- $factor {
            below_floor {
                if {$f != $floor || $wanted_factor >= $floor} { lappend bad "$key: below_floor, fit $f, floor $floor, wanted $wanted_factor" }
            }
            above_grid {
                if {$f != [::indep::tfactor $t] || $wanted_factor <= $f} { lappend bad "$key: above_grid, fit $f, wanted $wanted_factor" }
            }
            default {
                if {$f != $factor} { lappend bad "$key: factor $factor, points.csv $f" }
            }
        }
    }
    foreach net [::indep::nets] {
        lassign $net drv len
        foreach edge {rise fall} {
            foreach view {setup hold} {
                if {[list $drv [expr {double($len)}] $edge $view] ni $seen} { lappend bad "no row for $drv $len um $edge $view" }
            }
        }
    }
    list [expr {[llength [::indep::table]] == 4 * [llength [::indep::nets]]}] $bad
} -result {1 {}}

test indep-table-2 {every switch-factor row played back: delay_folded_ps (its factor, the floor for below_floor) and delay_coupled_ps (setup last crossing, hold first) at its worst point} -constraints indep -body {
    set items {}
    foreach t [::indep::table] {
        dict with t {}
        set what "[::indep::short $driver] $edge $view"
        lappend items [list "$what delay_folded_ps" $delay_folded_ps \
            [::indep::foldsim $driver $length_um $worst_victim_slew_ps $edge [::indep::tfactor $t]]]
        lappend items [list "$what delay_coupled_ps" $delay_coupled_ps [::indep::rowsim [::indep::tpoint $t]]]
    }
    ::indep::checks $items
} -result {}

test indep-table-3 {every switch-factor row's err_folded_pct equals (F-C)/C of the runs here within err_tol_pp} -constraints indep -body {
    set bad {}
    foreach t [::indep::table] {
        dict with t {}
        set f [::indep::foldsim $driver $length_um $worst_victim_slew_ps $edge [::indep::tfactor $t]]
        set c [::indep::rowsim [::indep::tpoint $t]]
        set e [expr {100.0 * ($f - $c) / $c}]
        lappend bad [::indep::check_abs "[::indep::short $driver] $edge $view err_folded_pct" $err_folded_pct $e \
            $::indep::err_tol_pp pp]
    }
    ::indep::bad $bad
} -result {}

# A below_floor row is confirmed when the coupled delay lies below the floor's fold by more
# than the replay's tolerance (tol_pct or tol_ps): no fold reaches it. A row whose gap is
# within the tolerance is not confirmed here; it stays a listed miss on GAPS (row id
# below_floor.DRIVER.EDGE.VIEW) until it is, and the test fails if the unconfirmed rows and
# the GAPS rows differ either way. Every row, confirmed or not, must still have the coupled
# delay below the floor's fold in the runs here.
proc gaps_below_floor {} {
    set fh [open [file join $::usfx_root GAPS]]
    set text [read $fh]
    close $fh
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^(below_floor\.\S+)\s+\|} $line -> id]} { lappend out $id }
    }
    return [lsort $out]
}
test indep-table-4 {below_floor rows: the coupled delay is below the floor's fold by more than the tolerance (no fold reaches it); a row within the tolerance is exactly a below_floor row of GAPS, and still below the fold} -constraints indep -body {
    set bad {}
    set unconfirmed {}
    set count 0
    foreach t [::indep::table] {
        dict with t {}
        if {$factor ne "below_floor"} continue
        incr count
        set f [::indep::foldsim $driver $length_um $worst_victim_slew_ps $edge $floor]
        set c [::indep::rowsim [::indep::tpoint $t]]
        switch -- [::indep::floor_gap $c $f] {
            above { lappend bad [format "%s %s %s: coupled %.2f ps, floor fold %.2f ps" [::indep::short $driver] $edge $view $c $f] }
            within { lappend unconfirmed below_floor.$driver.$edge.$view }
        }
    }
    list [expr {$count > 0}] $bad [expr {[lsort $unconfirmed] eq [gaps_below_floor]}] [lsort $unconfirmed]
} -result {1 {} 1 below_floor.lpflow_inputiso0p_1.rise.hold}

# ----------------------------------------------------- the length rule, independently

test indep-limits-1 {L_cap of every driver: its load at the rule's factor plus the receiver pin equals the Liberty's max_capacitance} -constraints indep -body {
    set pu [::indep::pu]
    set lib [::indep::liberty]
    set f [::indep::cfg length_factor]
    lassign [::indep::subckt [dict get [::job] cells [::indep::cfg receiver] netlist]] rsub
    set pin [dict get $lib $rsub D capacitance_ff]
    set bad {}
    dict for {drv l} [::indep::limits] {
        lassign [::indep::subckt [dict get [::job] cells $drv netlist]] sub
        set maxcap [dict get $lib $sub X max_capacitance_ff]
        set load [expr {[dict get $l lcap_um] * ([dict get $pu cg_ff_per_um] + $f * [dict get $pu cc_ff_per_um]) + $pin}]
        lappend bad [::indep::check_abs [format "%s: load at L_cap %.3f um against max_capacitance" $drv [dict get $l lcap_um]] \
            $load $maxcap $::indep::cap_tol_ff fF]
        if {[dict get $l factor] != $f} { lappend bad "$drv: factor [dict get $l factor]" }
    }
    ::indep::bad $bad
} -result {}

test indep-limits-2 {L_tr of every driver limited by max_transition: the slower edge's receiver-pin transition there is max_transition within 1%; L_tr is below L_cap} -constraints indep -body {
    set maxtr [expr {1000.0 * [dict get [::indep::cfg limits] max_transition_ns]}]
    set bad {}
    set count 0
    dict for {drv l} [::indep::limits] {
        if {[dict get $l limit] ne "max_transition"} continue
        incr count
        set s [::indep::slower $drv ltr [dict get $l ltr_um]]
        if {![::indep::agree $s $maxtr $::indep::tol_pct 0]} {
            lappend bad [format "%s: %.1f ps at L_tr %.2f um, max_transition %.1f ps" $drv $s [dict get $l ltr_um] $maxtr]
        }
        if {!([dict get $l ltr_um] < [dict get $l lcap_um]) || [dict get $l lmax_um] != [dict get $l ltr_um]} {
            lappend bad "$drv: L_tr [dict get $l ltr_um], L_cap [dict get $l lcap_um], L_max [dict get $l lmax_um]"
        }
    }
    list [expr {$count > 0}] $bad
} -result {1 {}}

test indep-limits-3 {at every sample length the slower edge's receiver-pin transition (rule's factor and slew) is below max_transition} -constraints indep -body {
    set maxtr [expr {1000.0 * [dict get [::indep::cfg limits] max_transition_ns]}]
    set bad {}
    dict for {drv l} [::indep::limits] {
        foreach len [dict get $l lengths_um] {
            set s [::indep::slower $drv len $len]
            if {!($s < $maxtr)} { lappend bad [format "%s %s um: %.1f ps" $drv $len $s] }
        }
    }
    set bad
} -result {}

# ------------------------------------------------------------- mutation tests
# Each applies a known error to the value under test and proves the comparison fails.

test indep-mutation-1 {a factor of 2 (or a half) on any compared delay fails} -constraints indep -body {
    set pass {}
    dict for {drv byname} [::indep::picks] {
        dict for {name r} $byname {
            set sim [::indep::rowsim $r]
            foreach m {2.0 0.5} {
                if {[::indep::agree [expr {$m * [dict get $r delay_coupled_ps]}] $sim]} { lappend pass "$drv $name x$m" }
            }
            if {$name eq "noise"} continue
            set f [::indep::foldsim $drv [dict get $r length_um] [dict get $r victim_slew_ps] [dict get $r edge] [dict get $r sf_fit]]
            foreach m {2.0 0.5} {
                if {[::indep::agree [expr {$m * [dict get $r delay_fit_ps]}] $f]} { lappend pass "$drv $name fit x$m" }
            }
        }
    }
    foreach t [::indep::table] {
        dict with t {}
        set f [::indep::foldsim $driver $length_um $worst_victim_slew_ps $edge [::indep::tfactor $t]]
        set c [::indep::rowsim [::indep::tpoint $t]]
        foreach m {2.0 0.5} {
            if {[::indep::agree [expr {$m * $delay_folded_ps}] $f]} { lappend pass "table $driver $edge $view folded x$m" }
            if {[::indep::agree [expr {$m * $delay_coupled_ps}] $c]} { lappend pass "table $driver $edge $view coupled x$m" }
        }
    }
    set pass
} -result {}

test indep-mutation-2 {a swapped edge fails: each row's value against the other edge's simulation} -constraints indep -body {
    set pass {}
    set checked 0
    dict for {drv p} [::indep::picks] {
        foreach {a b} {opp.rise opp.fall opp.fall opp.rise same.rise same.fall same.fall same.rise} {
            # The smallest same-direction delays of the two edges may coincide: both sit at
            # the bound where the receiver pin would cross ahead of the driver pin (noise).
            # A swap between equal values cannot be seen, so it is checked where they differ.
            set apart [expr {![::indep::agree [dict get $p $b delay_coupled_ps] [dict get $p $a delay_coupled_ps] \
                [expr {2 * $::indep::tol_pct}] [expr {2 * $::indep::tol_ps}]]}]
            if {$apart || [string match opp.* $a]} {
                incr checked
                if {[::indep::agree [dict get $p $b delay_coupled_ps] [::indep::rowsim [dict get $p $a]]]} { lappend pass "$drv $a coupled" }
            }
            # Folded at the same length, slew and factor: only the edge differs.
            set r [dict get $p $a]
            dict with r {}
            foreach {col sf} [list delay_sf0_ps 0 delay_sf3_ps 3] {
                set other [lindex [lmap x [::indep::rows] {
                    expr {[dict get $x driver] eq $drv && [dict get $x length_um] == $length_um
                          && [dict get $x victim_slew_ps] == $victim_slew_ps
                          && [dict get $x edge] ne $edge ? [dict get $x $col] : [continue]}}] 0]
                if {$other eq "" || [::indep::agree $other [::indep::foldsim $drv $length_um $victim_slew_ps $edge $sf]]} {
                    lappend pass "$drv $a $col"
                }
            }
        }
    }
    list [expr {$checked >= 2 * [llength [::indep::cfg drivers]]}] $pass
} -result {1 {}}

test indep-mutation-3 {first crossing for last fails: each noise row's victim crosses 50% twice, the job's value is the last} -constraints indep -body {
    set out {}
    set count 0
    dict for {drv byname} [::indep::picks] {
        if {![dict exists $byname noise]} continue
        incr count
        set r [dict get $byname noise]
        set id [::indep::cid $r]
        set res [list [::indep::agree [dict get $r delay_coupled_ps] [::indep::sim $id dlast]] \
            [::indep::agree [dict get $r delay_coupled_ps] [::indep::sim $id dfirst]]]
        if {$res ne {1 0}} { lappend out "$drv: $res" }
    }
    list [expr {$count > 0}] $out
} -result {1 {}}

test indep-mutation-4 {a missing coupling fails: each driver's coupled extremes against the wire without coupling caps (factor 0)} -constraints indep -body {
    set pass {}
    dict for {drv byname} [::indep::picks] {
        foreach name {opp.rise opp.fall same.rise same.fall} {
            set r [dict get $byname $name]
            dict with r {}
            if {[::indep::agree $delay_coupled_ps [::indep::foldsim $drv $length_um $victim_slew_ps $edge 0]]} {
                lappend pass "$drv $name"
            }
        }
    }
    set pass
} -result {}

test indep-mutation-5 {SDF min for max (and max for min), and rise for fall, fail on every net} -constraints indep -body {
    set sdf [::indep::sdf]
    set pass {}
    foreach net [::indep::nets] {
        lassign $net drv len
        set tag [::indep::tag $drv $len]
        foreach edge {rise fall} other {fall rise} {
            foreach {tri i} {max 1 min 0} {
                set sim [::indep::sim [::indep::sdf_id $drv $len $edge $tri] dfirst]
                set path [lmap e [list $edge $other] {
                    lmap j {0 1} {expr {[lindex [dict get $sdf iopath drv_$tag $e] $j] + [lindex [dict get $sdf wire drv_$tag/X $e] $j]}}
                }]
                if {[::indep::agree [lindex $path 0 [expr {1 - $i}]] $sim]} { lappend pass "$tag $edge $tri: min/max swapped" }
                if {[::indep::agree [lindex $path 1 $i] $sim]} { lappend pass "$tag $edge $tri: rise/fall swapped" }
            }
        }
    }
    set pass
} -result {}

test indep-mutation-6 {a SPEF with its caps halved, with the min view's factor, or without coupling (factor 0) fails on every net} -constraints indep -body {
    set out {}
    foreach s [::indep::spef_cases] {
        dict with s {}
        if {$view ne "max"} continue
        set want [dict get $row delay_fit_ps]
        set res [list [::indep::agree $want [::indep::sim spef.max.$tag dfirst]] \
            [::indep::agree $want [::indep::sim spef.halved.$tag dfirst]] \
            [::indep::agree $want [::indep::sim spef.minformax.$tag dfirst]] \
            [::indep::agree $want [::indep::foldsim $driver $len $vslew $edge 0]]]
        if {$res ne {1 0 0 0}} { lappend out "$tag: $res" }
    }
    set out
} -result {}

test indep-mutation-7 {an SDF INTERCONNECT doubled or halved fails on every net and edge where the wire delay is past twice the tolerance (a hold view's best coupled run sits where the aggressor drags the receiver pin across just after the driver pin: its wire delay can be a few hundredths of a ps, where no comparison sees a factor of 2)} -constraints indep -body {
    set sdf [::indep::sdf]
    set pass {}
    set checked {max 0 min 0}
    foreach net [::indep::nets] {
        lassign $net drv len
        set tag [::indep::tag $drv $len]
        foreach edge {rise fall} {
            foreach {tri i} {max 1 min 0} {
                set id [::indep::sdf_id $drv $len $edge $tri]
                set sim [expr {[::indep::sim $id dfirst] - [::indep::sim $id ddrv]}]
                if {$sim <= 2 * $::indep::wire_tol_ps} continue
                dict incr checked $tri
                set wi [lindex [dict get $sdf wire drv_$tag/X $edge] $i]
                foreach m {2.0 0.5} {
                    if {[::indep::agree [expr {$m * $wi}] $sim $::indep::wire_tol_pct $::indep::wire_tol_ps]} {
                        lappend pass "$tag $edge $tri x$m"
                    }
                }
            }
        }
    }
    list [expr {[dict get $checked max] == 2 * [llength [::indep::nets]] && [dict get $checked min] > 0}] $pass
} -result {1 {}}

test indep-mutation-8 {the table's factor replaced by 2 (the habit) fails on every setup row whose err_sf2_pct is beyond the held-out gate} -constraints indep -body {
    set gate [dict get [::indep::cfg gates] heldout_delay_pct]
    set pass {}
    set beyond 0
    foreach t [::indep::table] {
        dict with t {}
        if {$view ne "setup" || abs($err_sf2_pct) <= $gate} continue
        incr beyond
        # The mutant played back: the fold at 2 against the row's delay_folded_ps, and its
        # error against the row's err_folded_pct; caught when either comparison fails.
        set f2 [::indep::foldsim $driver $length_um $worst_victim_slew_ps $edge 2]
        set c [::indep::rowsim [::indep::tpoint $t]]
        if {[::indep::agree $delay_folded_ps $f2]
            && [::indep::check_abs err $err_folded_pct [expr {100.0 * ($f2 - $c) / $c}] $::indep::err_tol_pp pp] eq ""} {
            lappend pass "$driver $edge"
        }
    }
    list [expr {$beyond > 0}] $pass
} -result {1 {}}

test indep-mutation-9 {a swapped view fails: each setup row against the same-direction run at its slews and offset (either crossing)} -constraints indep -body {
    set pass {}
    foreach t [::indep::table] {
        dict with t {}
        if {$view ne "setup"} continue
        set id [::indep::cid [::indep::tpoint $t same]]
        foreach k {dlast dfirst} {
            if {[::indep::agree $delay_coupled_ps [::indep::sim $id $k]]} { lappend pass "$driver $edge $k" }
        }
    }
    set pass
} -result {}

test indep-mutation-10 {the length rule: L_tr halved, and max_capacitance doubled or halved, fail} -constraints indep -body {
    set maxtr [expr {1000.0 * [dict get [::indep::cfg limits] max_transition_ns]}]
    set pu [::indep::pu]
    set lib [::indep::liberty]
    set f [::indep::cfg length_factor]
    lassign [::indep::subckt [dict get [::job] cells [::indep::cfg receiver] netlist]] rsub
    set pin [dict get $lib $rsub D capacitance_ff]
    set pass {}
    dict for {drv l} [::indep::limits] {
        if {[dict get $l limit] eq "max_transition"} {
            if {[::indep::agree [::indep::slower $drv half [expr {[dict get $l ltr_um] / 2.0}]] $maxtr $::indep::tol_pct 0]} {
                lappend pass "$drv L_tr/2"
            }
        }
        lassign [::indep::subckt [dict get [::job] cells $drv netlist]] sub
        set load [expr {[dict get $l lcap_um] * ([dict get $pu cg_ff_per_um] + $f * [dict get $pu cc_ff_per_um]) + $pin}]
        foreach m {2.0 0.5} {
            if {[::indep::check_abs cap $load [expr {$m * [dict get $lib $sub X max_capacitance_ff]}] $::indep::cap_tol_ff fF] eq ""} {
                lappend pass "$drv max_capacitance x$m"
            }
        }
    }
    set pass
} -result {}

# The run folders stay for a look when a test of this file failed.
if {$::tcltest::numTests(Failed) == $::indep::failed_before} {
    file delete -force $::indep::scratch
} else {
    puts "flow-independent.test: ngspice run folders kept in $::indep::scratch"
}
cleanupTests
