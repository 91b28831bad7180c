# ramp.test -- linear-ramp switch factor (Kahng, Muddu, Sarto) and charge-sharing glitch.
source [file join [file dirname [info script]] common.tcl]
package require usfx::ramp

# The spec's figure for one key (../shared/spec/usfx.spec), as a list of words.
proc spec_value {key} {
    set fh [open [file join $::usfx_shared spec usfx.spec]]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[lindex $line 0] eq $key} { return [lrange $line 1 end] }
    }
    error "spec has no $key"
}

# Thresholds of the kit header (20/80): 2*T_R = slew / 0.6.
set th {-slew_lower_pct 20 -slew_upper_pct 80}
# Victim 1000 ps, aggressor 100 ps: T_R2 = 833.33 ps, T_R1 = 83.33 ps, K = 10.
set tr1 [expr {100 / 0.6 / 2}]
set tr2 [expr {1000 / 0.6 / 2}]
proc sf {how vic agg off dir} {
    if {$how eq "closed"} {
        usfx::ramp::factor -victim_slew_ps $vic -aggressor_slew_ps $agg \
            -offset_ps $off -direction $dir {*}$::th
    } else {
        usfx::ramp::integrate_factor -victim_slew_ps $vic -aggressor_slew_ps $agg \
            -offset_ps $off -direction $dir {*}$::th -steps 20000
    }
}

# --- the spec's values --------------------------------------------------------------

test ramp-spec-1 {spec bounds agree with the unit values} -body {
    list [spec_value ramp.worst_factor] [spec_value sf.setup_bound] \
        [spec_value ramp.best_factor] [spec_value sf.hold_bound]
} -result {3 3 -1 -1}

test ramp-worst-1 {integration: fast aggressor (100 ps) ending as a 1000 ps victim crosses 50 %} -body {
    sf num 1000 100 [expr {-$tr1}] opposite
} -match approx -result [spec_value ramp.worst_factor]

test ramp-worst-2 {closed form, same case} -body {
    sf closed 1000 100 [expr {-$tr1}] opposite
} -match approx -result [spec_value ramp.worst_factor]

test ramp-best-1 {integration: same direction, starting together} -body {
    sf num 1000 100 [expr {$tr1 - $tr2}] same
} -match approx -result [spec_value ramp.best_factor]

test ramp-best-2 {closed form, same case} -body {
    sf closed 1000 100 [expr {$tr1 - $tr2}] same
} -match approx -result [spec_value ramp.best_factor]

test ramp-k15-1 {K = 1.5, aggressor edge covering the whole window: C(1+K), both paths} -body {
    # T_R1 = 83.33, T_R2 = 125: full overlap for offsets in [-83.33, -41.67].
    list [sf closed 150 100 -60 opposite] [sf num 150 100 -60 opposite] \
        [sf closed 150 100 -60 same] [sf num 150 100 -60 same]
} -match approx -result {2.5 2.5 -0.5 -0.5}

test ramp-k1-1 {identical slews starting together: 2 (the paper's 2C)} -body {
    list [sf closed 400 400 0 opposite] [sf num 400 400 0 opposite]
} -match approx -result {2 2}

test ramp-region2-1 {region R2 factor for T_R1 = 50 ps, T_R2 = 1000 ps (eq. 1)} -body {
    set agg [expr {2 * [spec_value ramp.k_example_tr1_ps] * 0.6}]
    set vic [expr {2 * [spec_value ramp.k_example_tr2_ps] * 0.6}]
    usfx::ramp::region2_factor -victim_slew_ps $vic -aggressor_slew_ps $agg \
        -direction opposite {*}$th
} -match approx -result [spec_value ramp.k_example_factor]

test ramp-region2-2 {region R2 factor, same direction (eq. 4), any thresholds} -body {
    usfx::ramp::region2_factor -victim_slew_ps 1000 -aggressor_slew_ps 50 \
        -direction same -slew_lower_pct 10 -slew_upper_pct 90
} -match approx -result -19

# --- no overlap and partial overlap ---------------------------------------------------

test ramp-none-1 {aggressor starting exactly at t4, and later: 1} -body {
    list [sf closed 1000 100 $tr1 opposite] [sf num 1000 100 $tr1 opposite] \
        [sf closed 1000 100 500 same] [sf num 1000 100 500 same]
} -match approx -result {1 1 1 1}

test ramp-none-2 {aggressor ending exactly at t1, and earlier: 1} -body {
    set o [expr {-$tr2 - $tr1}]
    list [sf closed 1000 100 $o opposite] [sf num 1000 100 $o opposite] \
        [sf closed 1000 100 -5000 same] [sf num 1000 100 -5000 same]
} -match approx -result {1 1 1 1}

test ramp-partial-1 {aggressor half inside at the victim's 50 % end: 1 +- 0.5} -body {
    # A starts at t4 - T_R1/2: overlap T_R1/2.
    set o [expr {$tr1 / 2}]
    list [sf closed 1000 100 $o opposite] [sf num 1000 100 $o opposite] \
        [sf closed 1000 100 $o same] [sf num 1000 100 $o same]
} -match approx -result {1.5 1.5 0.5 0.5}

test ramp-partial-2 {aggressor straddling t1, 3/4 of its edge inside: 1 +- 1.5} -body {
    # A ends at t1 + 1.5*T_R1.
    set o [expr {-$tr2 + 0.5 * $tr1}]
    list [sf closed 1000 100 $o opposite] [sf num 1000 100 $o opposite] \
        [sf closed 1000 100 $o same] [sf num 1000 100 $o same]
} -match approx -result {2.5 2.5 -0.5 -0.5}

test ramp-regions-1 {region lengths add up to T_R2; paper's T_A = offset + T_R2 - T_R1} -body {
    set r [usfx::ramp::regions -victim_slew_ps 1000 -aggressor_slew_ps 100 \
        -offset_ps -300 -direction opposite {*}$th]
    dict with r {}
    list [expr {$r1_ps + $r2_ps + $r3_ps - $tr2_ps}] $r2_ps \
        [expr {$t2_ps - $t1_ps - (-300 + $tr2 - $tr1)}] $k
} -match approx -result [list 0 [expr {2 * $tr1}] 0 10]

test ramp-waveforms-1 {explicit PWL ramps, B's 50 % crossing at 0} -body {
    set w [usfx::ramp::waveforms -victim_slew_ps 600 -aggressor_slew_ps 120 \
        -offset_ps -100 -direction same {*}$th]
    concat [dict get $w victim] [dict get $w aggressor] [dict get $w window]
} -match approx -result {-500 1 500 0 -200 1 0 0 -500 0}

# --- closed form against numerical integration --------------------------------------

test ramp-grid-1 {closed form == trapezoid integration on 50 seeded random cases} -body {
    # K in [0.25, 5]; with N = 50000 the trapezoid error on SF is at most K/N <= 1e-4
    # (two aggressor corners between grid points), so the bound holds for SF near 0 too.
    expr {srand(1)}
    set bad {}
    set kinds {}
    for {set c 0} {$c < 50} {incr c} {
        set agg [expr {20.0 + 480.0 * rand()}]
        set k [expr {0.25 + 4.75 * rand()}]
        set vic [expr {$agg * $k}]
        set lo [expr {10 + int(20 * rand())}]
        set hi [expr {70 + int(20 * rand())}]
        set r1 [expr {$agg / (($hi - $lo) / 100.0) / 2}]
        set r2 [expr {$vic / (($hi - $lo) / 100.0) / 2}]
        # From A done well before t1 to A starting well after t4.
        set off [expr {-(2 * $r1 + $r2) * 1.1 + (3 * $r1 + $r2) * 1.2 * rand()}]
        set dir [expr {rand() < 0.5 ? "opposite" : "same"}]
        set a [list -victim_slew_ps $vic -aggressor_slew_ps $agg -offset_ps $off \
            -direction $dir -slew_lower_pct $lo -slew_upper_pct $hi]
        set f [usfx::ramp::factor {*}$a]
        set g [usfx::ramp::integrate_factor {*}$a -steps 50000]
        if {abs($f - $g) > 1e-4 * max(1.0, abs($f))} { lappend bad [list $a $f $g] }
        set rg [usfx::ramp::regions {*}$a]
        dict with rg {
            if {$t3_ps <= $t1_ps} {
                dict set kinds before 1
            } elseif {$t2_ps >= $t4_ps} {
                dict set kinds after 1
            } elseif {abs($r2_ps - min(2 * $tr1_ps, $tr2_ps)) < 1e-9 * $tr2_ps} {
                dict set kinds full 1
            } else {
                dict set kinds partial 1
            }
        }
    }
    list $bad [lsort [dict keys $kinds]]
} -result {{} {after before full partial}}

# --- physics limits -------------------------------------------------------------------

test ramp-limits-1 {over offsets and slew ratios SF stays in [-1, 3]; extremes min(3, 1+K), max(-1, 1-K)} -body {
    set bad {}
    foreach k {0.1 0.5 1 1.5 1.99 2 2.01 3 10 20 100} {
        set agg 100.0
        set vic [expr {$k * $agg}]
        set r1 [expr {$agg / 1.2}]
        set r2 [expr {$vic / 1.2}]
        set hi -1e9; set lo 1e9
        for {set i 0} {$i <= 1000} {incr i} {
            set o [expr {-$r2 - 2 * $r1 + $i * ($r2 + 4 * $r1) / 1000.0}]
            set fo [sf closed $vic $agg $o opposite]
            set fs [sf closed $vic $agg $o same]
            set hi [expr {max($hi, $fo)}]
            set lo [expr {min($lo, $fs)}]
            if {$fo > 3 + 1e-12 || $fo < 1 - 1e-12 || $fs < -1 - 1e-12 || $fs > 1 + 1e-12} {
                lappend bad [list $k $o $fo $fs]
            }
        }
        if {abs($hi - min(3.0, 1.0 + $k)) > 1e-9} { lappend bad [list $k max $hi] }
        if {abs($lo - max(-1.0, 1.0 - $k)) > 1e-9} { lappend bad [list $k min $lo] }
    }
    set bad
} -result {}

test ramp-limits-2 {just past the extreme configurations the factor leaves 3 and -1} -body {
    set d [expr {1e-3 * $tr1}]
    list [expr {[sf closed 1000 100 [expr {-$tr1 + $d}] opposite] < 3}] \
        [expr {[sf closed 1000 100 [expr {$tr1 - $tr2 - $d}] opposite] < 3}] \
        [sf closed 1000 100 [expr {$tr1 - $tr2}] opposite] \
        [sf closed 199 100 [expr {-$tr1}] opposite] \
        [sf closed 1000 100 [expr {$tr1 - $d}] opposite] \
        [expr {[sf closed 1000 100 [expr {$tr1 - $tr2 - $d}] same] > -1}] \
        [expr {[sf closed 1000 100 [expr {-$tr1 + $d}] same] > -1}]
} -match approx -result {1 1 3 2.99 1.001 1 1}

test ramp-limits-3 {K < 2: the aggressor edge is longer than the window, so the maximum is 1+K} -body {
    # K = 1.5: extreme offsets -T_R1 = -83.33 and T_R1 - T_R2 = -41.67.
    list [sf closed 150 100 -83.3 opposite] [sf closed 150 100 -41.7 opposite] \
        [expr {[sf closed 150 100 -90 opposite] < 2.5}] \
        [expr {[sf closed 150 100 -35 opposite] < 2.5}]
} -match approx -result {2.5 2.5 1 1}

# --- extreme offsets ------------------------------------------------------------------

test ramp-offset-1 {worst and best offsets, closed form} -body {
    set a {-victim_slew_ps 1000 -aggressor_slew_ps 100}
    list [usfx::ramp::worst_offset_ps {*}$a {*}$th] [usfx::ramp::best_offset_ps {*}$a {*}$th] \
        [usfx::ramp::worst_offset_ps {*}$a -slew_lower_pct 10 -slew_upper_pct 90]
} -match approx -result [list [expr {-$tr1}] [expr {$tr1 - $tr2}] -62.5]

test ramp-offset-2 {worst and best offsets against a fine sweep of factor} -body {
    set bad {}
    foreach {vic agg} {1000 100  1000 333  150 100  100 100  60 200  5000 7} {
        set a [list -victim_slew_ps $vic -aggressor_slew_ps $agg {*}$th]
        set r1 [expr {$agg / 1.2}]
        set r2 [expr {$vic / 1.2}]
        set step [expr {($r2 + 4 * $r1) / 4000.0}]
        foreach {dir proc_name sign} {opposite worst_offset_ps 1.0 same best_offset_ps -1.0} {
            set ext -1e9
            set at {}
            for {set i 0} {$i <= 4000} {incr i} {
                set o [expr {-$r2 - 2 * $r1 + $i * $step}]
                set f [expr {$sign * [usfx::ramp::factor {*}$a -offset_ps $o -direction $dir]}]
                if {$f > $ext + 1e-12} { set ext $f; set at [list $o] } \
                elseif {$f > $ext - 1e-12} { lappend at $o }
            }
            set o [usfx::ramp::$proc_name {*}$a]
            set f [expr {$sign * [usfx::ramp::factor {*}$a -offset_ps $o -direction $dir]}]
            # The proc's offset reaches the sweep's extreme ...
            if {abs($f - $ext) > 1e-9} { lappend bad [list $vic $agg $dir value $f $ext] }
            # ... and the set of extreme offsets is the interval between -T_R1 and T_R1 - T_R2.
            set lo [expr {min(-$r1, $r1 - $r2)}]
            set hi [expr {max(-$r1, $r1 - $r2)}]
            if {abs([lindex $at 0] - $lo) > $step || abs([lindex $at end] - $hi) > $step} {
                lappend bad [list $vic $agg $dir interval [lindex $at 0] [lindex $at end] $lo $hi]
            }
            if {$o < $lo - 1e-9 || $o > $hi + 1e-9} { lappend bad [list $vic $agg $dir outside $o] }
        }
    }
    set bad
} -result {}

# --- charge sharing -------------------------------------------------------------------

test ramp-glitch-1 {charge-sharing peak on a floating quiet victim} -body {
    usfx::ramp::charge_share -vdd_v [spec_value glitch.example_vdd_v] \
        -cc_ff [spec_value glitch.example_cc_ff] -cg_ff [spec_value glitch.example_cg_ff]
} -match approx -result [spec_value glitch.example_peak_v]

test ramp-glitch-2 {no grounded capacitance: the full swing} -body {
    usfx::ramp::charge_share -vdd_v 1.8 -cc_ff 5 -cg_ff 0
} -match approx -result 1.8

# --- errors ---------------------------------------------------------------------------

test ramp-err-1 {missing key} -body {
    usfx::ramp::factor -victim_slew_ps 1000 -aggressor_slew_ps 100 -offset_ps 0 \
        -direction same -slew_lower_pct 20
} -returnCodes error -result {ramp::factor: missing -slew_upper_pct}
test ramp-err-2 {zero slew} -body {
    usfx::ramp::factor -victim_slew_ps 0 -aggressor_slew_ps 100 -offset_ps 0 \
        -direction same {*}$th
} -returnCodes error -result {ramp::factor: -victim_slew_ps: 0 is not above 0}
test ramp-err-3 {negative slew} -body {
    usfx::ramp::integrate_factor -victim_slew_ps 10 -aggressor_slew_ps -5 -offset_ps 0 \
        -direction same {*}$th -steps 10
} -returnCodes error -result {ramp::integrate_factor: -aggressor_slew_ps: -5 is not above 0}
test ramp-err-4 {offset not a number} -body {
    usfx::ramp::factor -victim_slew_ps 10 -aggressor_slew_ps 5 -offset_ps abc \
        -direction same {*}$th
} -returnCodes error -result {ramp::factor: -offset_ps: not a number: "abc"}
test ramp-err-5 {slew not finite} -body {
    usfx::ramp::factor -victim_slew_ps Inf -aggressor_slew_ps 5 -offset_ps 0 \
        -direction same {*}$th
} -returnCodes error -result {ramp::factor: -victim_slew_ps: not a number: "Inf"}
test ramp-err-6 {threshold outside (0, 100)} -body {
    usfx::ramp::factor -victim_slew_ps 10 -aggressor_slew_ps 5 -offset_ps 0 \
        -direction same -slew_lower_pct 0 -slew_upper_pct 80
} -returnCodes error -result {ramp::factor: -slew_lower_pct: 0 is not inside (0, 100)}
test ramp-err-7 {threshold outside (0, 100), upper} -body {
    usfx::ramp::factor -victim_slew_ps 10 -aggressor_slew_ps 5 -offset_ps 0 \
        -direction same -slew_lower_pct 20 -slew_upper_pct 100
} -returnCodes error -result {ramp::factor: -slew_upper_pct: 100 is not inside (0, 100)}
test ramp-err-8 {lower threshold not below upper} -body {
    usfx::ramp::factor -victim_slew_ps 10 -aggressor_slew_ps 5 -offset_ps 0 \
        -direction same -slew_lower_pct 80 -slew_upper_pct 20
} -returnCodes error -result {ramp::factor: -slew_lower_pct 80 is not below -slew_upper_pct 20}
test ramp-err-9 {direction} -body {
    usfx::ramp::factor -victim_slew_ps 10 -aggressor_slew_ps 5 -offset_ps 0 \
        -direction up {*}$th
} -returnCodes error -result {ramp::factor: -direction: "up" is not one of opposite, same}
test ramp-err-10 {steps} -body {
    usfx::ramp::integrate_factor -victim_slew_ps 10 -aggressor_slew_ps 5 -offset_ps 0 \
        -direction same {*}$th -steps 1.5
} -returnCodes error -result {ramp::integrate_factor: -steps: "1.5" is not an integer in 1..10000000}
test ramp-err-11 {region2 takes no offset} -body {
    usfx::ramp::region2_factor -victim_slew_ps 10 -aggressor_slew_ps 5 -offset_ps 0 \
        -direction same {*}$th
} -returnCodes error -result {ramp::region2_factor: unknown key -offset_ps}
test ramp-err-12 {offsets take no direction} -body {
    usfx::ramp::worst_offset_ps -victim_slew_ps 10 -aggressor_slew_ps 5 -direction same {*}$th
} -returnCodes error -result {ramp::worst_offset_ps: unknown key -direction}
test ramp-err-13 {charge sharing: negative capacitance} -body {
    usfx::ramp::charge_share -vdd_v 1.8 -cc_ff -1 -cg_ff 10
} -returnCodes error -result {ramp::charge_share: -cc_ff: -1 is below 0}
test ramp-err-14 {charge sharing: nothing to share} -body {
    usfx::ramp::charge_share -vdd_v 1.8 -cc_ff 0 -cg_ff 0
} -returnCodes error -result {ramp::charge_share: -cc_ff and -cg_ff are both 0: no capacitance to share}
test ramp-err-15 {charge sharing: supply} -body {
    usfx::ramp::charge_share -vdd_v 0 -cc_ff 5 -cg_ff 10
} -returnCodes error -result {ramp::charge_share: -vdd_v: 0 is not above 0}
test ramp-err-16 {errorcode} -body {
    catch {usfx::ramp::factor -victim_slew_ps 0} msg opts
    dict get $opts -errorcode
} -result {USFX ARGS}

cleanupTests
