# spice-ramp.test -- linear-ramp switch factor (Kahng, Muddu, Sarto) and charge-sharing glitch.
source [file join [file dirname [info script]] common.tcl]
package require usfx::ramp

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

# The 50 cases of the closed-form check, written out (they are the draw srand(1) gave
# when the test drew them at run time; a gate runs a fixed, written list): direction,
# victim and aggressor transition (ps), offset (ps), the slew thresholds (%). Aggressor
# transitions span 20-500 ps, K = victim/aggressor 0.25-5, offsets from the aggressor done
# well before the victim starts to starting well after it ends; every region kind occurs.
set ::ramp_grid_cases {
    opposite  319.1777285  83.13813831   -315.2469164 19 80
    same       1202.41975  345.8550641     -701.38882 28 77
    opposite  18.44159054  36.59461305   -79.05505907 20 83
    same      116.3072245  52.08427401    53.27278223 23 81
    same      187.4545182  272.9258132    36.39609321 23 78
    same      577.4906378   385.855059   -541.0237758 10 84
    same       1899.07665  383.0770333    581.0394687 17 74
    opposite  1276.378694  381.6108008    230.2217852 11 82
    opposite  892.8624772  229.4774747   -877.5896613 19 74
    same      255.8997315   99.9234562   -377.8170206 27 88
    opposite  708.4874285  262.1709895   -321.8616028 16 89
    opposite  301.9904896  63.55178954   -177.4697317 11 80
    same      1268.714786  458.6323722   -1627.271191 19 88
    same      1629.769308  389.6981824   -291.2164223 12 70
    opposite  1207.233016  322.1808406    216.2412946 24 89
    opposite  320.2589527  167.0344789    93.49854196 20 81
    opposite  648.2904556  423.9251069   -457.7711176 18 80
    same       103.503292  105.5972979   -253.4591353 21 86
    same      1241.377514  259.2704571    195.0617505 24 81
    opposite  427.9523969   424.179014   -812.7094641 14 84
    same      40.11347293  151.8023109    42.29442972 18 70
    opposite  149.9238613  135.1571863   -19.49406185 16 87
    same      722.7652662  347.0461826   -1005.050453 17 79
    same      1300.207165  425.8763165   -1835.445424 29 81
    opposite  199.6992154  216.2080129   -183.3563544 21 75
    opposite  408.4752607  481.3256676   -86.83330767 13 76
    opposite  1065.244268  332.6017959   -754.1767551 26 74
    same      45.23504685  117.5601607   -240.5760561 28 78
    opposite   189.429146  216.9502571   -593.3090944 27 71
    opposite  283.6710807  195.3627338   -182.6211776 12 85
    same        970.34532  237.1040812   -1049.672675 28 83
    same      656.1783062  456.2825049   -477.0473018 27 79
    opposite  1583.835228  412.4295118   -362.5161841 19 89
    same      1464.914603  415.8547457    446.3921308 24 89
    same      445.2814127  158.8717775   -366.6323569 20 72
    same      1031.439552  440.7515451   -65.83576358 24 87
    opposite   1355.07806  359.1370276   -485.8804743 10 87
    opposite  186.6429274  51.29305901   -30.81920944 19 83
    opposite  2006.885002  459.9842699   -2503.605503 27 80
    same      630.3845524  494.8939998   -410.2956914 18 76
    same      570.9179272  231.0682701   -799.5066726 26 77
    same      304.1373986   93.7301502   -562.6459012 22 70
    opposite  651.9018533  369.1207952   -71.08596576 18 83
    same       1524.65591  421.4815423   -2589.790668 26 71
    same      407.8330796  322.1944814   -452.7703044 14 71
    same      997.9822531  474.8216297   -968.1736967 15 83
    opposite  894.2230423  396.2552972   -1575.104405 15 73
    same      693.2887975   491.953183   -878.8645714 26 72
    opposite  438.9842303  104.9025769   -316.4981475 13 89
    same      88.88523239   68.7859414    26.62089824 22 83
}

test ramp-grid-1 {closed form == trapezoid integration on the 50 written cases} -body {
    # K in [0.25, 5]; with N = 50000 the trapezoid error on SF is at most K/N <= 1e-4
    # (two aggressor corners between grid points), so the bound holds for SF near 0 too.
    set bad {}
    set kinds {}
    foreach {dir vic agg off lo hi} $::ramp_grid_cases {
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
    list [expr {[llength $::ramp_grid_cases] / 6}] $bad [lsort [dict keys $kinds]]
} -result {50 {} {after before full partial}}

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
