# study-fit.test -- interpolation on a factor grid, the per-net factor fit on synthetic folded
# curves, and the accuracy gate "a% or b ps, the larger".
source [file join [file dirname [info script]] common.tcl]
package require usfx::fit

# The error code and message of a script that must fail.
proc fit_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
# The fold grid of the default job with the met2 floor below it.
set ::fit_ks {-0.38 -0.25 0 0.5 1 1.5 2 2.5 3 3.5 4}
# A synthetic folded curve d(k) = a + b*k on the grid, with the target delay of factor kt.
proc fit_case {a b kt {ks ""}} {
    if {$ks eq ""} { set ks $::fit_ks }
    dict create ks $ks ds [lmap k $ks {expr {$a + $b * $k}}] target_ps [expr {$a + $b * $kt}]
}

# ---------------------------------------------------------------- interp

set ::fit_xs {0 1 2 3}
set ::fit_ys {10 12 16 22}

test fit-interp-1 {inside the grid} -body {
    list [usfx::fit::interp $::fit_xs $::fit_ys 0.5 w] [usfx::fit::interp $::fit_xs $::fit_ys 1.5 w] \
        [usfx::fit::interp $::fit_xs $::fit_ys 2.75 w]
} -match approx -result {11.0 14.0 20.5}

test fit-interp-2 {at the grid points and ends} -body {
    lmap x {0 1 2 3} {usfx::fit::interp $::fit_xs $::fit_ys $x w}
} -match approx -result {10.0 12.0 16.0 22.0}

test fit-interp-3 {within 1e-9 of an end counts as the end} -body {
    list [usfx::fit::interp $::fit_xs $::fit_ys -1e-10 w] [usfx::fit::interp $::fit_xs $::fit_ys 3.0000000001 w]
} -match approx -result {10.0 22.0}

test fit-interp-4 {below the grid} -body {
    fit_error { usfx::fit::interp $::fit_xs $::fit_ys -0.5 "curve len 100" }
} -result {{USFX FIT} {curve len 100: -0.5 is outside 0..3}}

test fit-interp-5 {above the grid} -body {
    usfx::fit::interp $::fit_xs $::fit_ys 3.5 c
} -returnCodes error -result {c: 3.5 is outside 0..3}

test fit-interp-6 {lengths differ} -body {
    fit_error { usfx::fit::interp {0 1 2} {1 2} 1 c }
} -result {{USFX FIT} {c: a curve needs two or more points}}

test fit-interp-7 {one point is no curve} -body {
    usfx::fit::interp {0} {1} 0 c
} -returnCodes error -result {c: a curve needs two or more points}

# ---------------------------------------------------------------- factor

test fit-factor-1 {linear curves with targets at k = 1.234 recover it} -body {
    set f [usfx::fit::factor -cases [list [fit_case 100 10 1.234] [fit_case 250 40 1.234] \
        [fit_case 60 3 1.234]] -resolution 0.001]
    list [expr {abs([dict get $f factor] - 1.234) <= 0.0005}] \
        [expr {[dict get $f rms_pct] < 1e-3}] [expr {abs([dict get $f worst_pct]) < 1e-3}] \
        [dict get $f at_bound]
} -result {1 1 1 0}

test fit-factor-2 {a target between grid points, coarse resolution: within the resolution} -body {
    set f [usfx::fit::factor -cases [list [fit_case 100 10 2.71828]] -resolution 0.01]
    list [expr {abs([dict get $f factor] - 2.71828) <= 0.005}] [dict get $f at_bound]
} -result {1 0}

test fit-factor-3 {a negative factor inside the range} -body {
    set f [usfx::fit::factor -cases [list [fit_case 100 20 -0.3]] -resolution 0.001]
    list [expr {abs([dict get $f factor] + 0.3) <= 0.0005}] [dict get $f at_bound]
} -result {1 0}

test fit-factor-4 {two targets on one curve: least squares of the relative errors} -body {
    # d = 100 + 10 k, targets 110 (k = 1) and 130 (k = 3): the best d weighs 1/t^2.
    set w1 [expr {1.0 / 110**2}]
    set w2 [expr {1.0 / 130**2}]
    set d [expr {($w1 * 110 + $w2 * 130) / ($w1 + $w2)}]
    set k [expr {($d - 100) / 10.0}]
    set f [usfx::fit::factor -cases [list [fit_case 100 10 1] [fit_case 100 10 3]] -resolution 0.001]
    set rms [expr {100.0 * sqrt(((($d - 110) / 110.0)**2 + (($d - 130) / 130.0)**2) / 2)}]
    list [expr {abs([dict get $f factor] - $k) <= 0.0005}] \
        [expr {abs([dict get $f rms_pct] - $rms) < 1e-3}] \
        [expr {abs([dict get $f worst_pct] - 100.0 * ($d - 130) / 130.0) < 1e-2}] [dict get $f at_bound]
} -result {1 1 1 0}

test fit-factor-5 {a target beyond the top of the range: the top, flagged} -body {
    set f [usfx::fit::factor -cases [list [fit_case 100 10 10]] -resolution 0.001]
    list [dict get $f factor] [dict get $f worst_pct] [dict get $f at_bound]
} -match approx -result {4.0 -30.0 1}

test fit-factor-6 {a target below the floor: the floor, flagged} -body {
    set f [usfx::fit::factor -cases [list [fit_case 100 10 -1]] -resolution 0.001]
    list [dict get $f factor] [dict get $f at_bound]
} -match approx -result {-0.38 1}

test fit-factor-7 {a target exactly at the top is also at the bound} -body {
    dict get [usfx::fit::factor -cases [list [fit_case 100 10 4]] -resolution 0.001] at_bound
} -result 1

test fit-factor-8 {cases over different factor ranges} -body {
    fit_error { usfx::fit::factor -cases [list [fit_case 100 10 1 {0 1 2 3}] [fit_case 100 10 1 {0 1 2 4}]] -resolution 0.001 }
} -result {{USFX FIT} {fit: cases cover different factor ranges}}

test fit-factor-9 {different lower ends} -body {
    usfx::fit::factor -cases [list [fit_case 100 10 1 {0 1 2 3}] [fit_case 100 10 1 {-0.5 1 2 3}]] -resolution 0.001
} -returnCodes error -result {fit: cases cover different factor ranges}

test fit-factor-10 {a target that is not positive} -body {
    fit_error { usfx::fit::factor -cases [list [dict create ks {0 1} ds {1 2} target_ps 0]] -resolution 0.01 }
} -result {{USFX FIT} {fit: target delay 0 ps is not positive}}

test fit-factor-11 {no cases} -body {
    fit_error { usfx::fit::factor -cases {} -resolution 0.01 }
} -result {{USFX FIT} {fit: no cases}}

test fit-factor-12 {a resolution out of range} -body {
    fit_error { usfx::fit::factor -cases [list [fit_case 100 10 1]] -resolution 2 }
} -result {{USFX ARGS} {fit resolution: 2 is above 1}}

test fit-factor-13 {a missing key} -body {
    fit_error { usfx::fit::factor -cases [list [fit_case 100 10 1]] }
} -result {{USFX ARGS} {fit::factor: missing -resolution}}

# ---------------------------------------------------------------- within: 5% or 2 ps

test fit-within-1 {the result dict} -body {
    usfx::fit::within 840 800 5 2
} -match approx -result {pass 1 error_ps 40.0 error_pct 5.0 bound_ps 40.0}

test fit-within-2 {the absolute bound for a small reference} -body {
    usfx::fit::within 18 20 5 2
} -match approx -result {pass 1 error_ps -2.0 error_pct -10.0 bound_ps 2.0}

# Relative bound dominating: reference 800 ps, 5% = 40 ps > 2 ps.
# Absolute bound dominating: reference 20 ps, 5% = 1 ps < 2 ps.
set i 0
foreach {kind ref limit} {relative 800 40 absolute 20 2} {
    foreach {side sign} {above 1 below -1} {
        foreach {where delta pass} {at 0 1 past 1e-6 0 inside -1e-6 1} {
            incr i
            set value [expr {$ref + $sign * ($limit + $delta)}]
            test fit-within-gate-$i "$kind bound, $side the reference, $where the limit: $value vs $ref" -body {
                dict get [usfx::fit::within $value $ref 5 2] pass
            } -result $pass
        }
    }
}

test fit-within-3 {the larger bound wins when both are given the other way round} -body {
    # 1% of 1000 = 10 ps < 20 ps: an error of 15 ps passes.
    list [dict get [usfx::fit::within 1015 1000 1 20] pass] [dict get [usfx::fit::within 1015 1000 1 20] bound_ps]
} -match approx -result {1 20.0}

test fit-within-4 {a negative reference: the bound uses its magnitude} -body {
    usfx::fit::within -105 -100 5 2
} -match approx -result {pass 1 error_ps -5.0 error_pct -5.0 bound_ps 5.0}

test fit-extrapolate-1 {inside the grid as interp; beyond either end along the end segment} -body {
    list [usfx::fit::extrapolate {0 1 2} {100 200 250} 1.5] [usfx::fit::extrapolate {0 1 2} {100 200 250} -0.5] \
        [usfx::fit::extrapolate {0 1 2} {100 200 250} 3]
} -match approx -result {225.0 50.0 300.0}

test fit-wanted-1 {a target below the whole curve: the fit sits at the grid's floor, wanted goes below it} -body {
    set c [list [dict create ks {-0.4 0 1 2} ds {80 100 150 200} target_ps 70]]
    set f [usfx::fit::factor -cases $c -resolution 0.001]
    list [dict get $f factor] [dict get $f at_bound] [usfx::fit::wanted -cases $c -resolution 0.001]
} -match approx -result {-0.4 1 -0.6}

test fit-wanted-2 {a target inside the grid: wanted is the fit} -body {
    set c [list [dict create ks {-0.4 0 1 2} ds {80 100 150 200} target_ps 175]]
    list [dict get [usfx::fit::factor -cases $c -resolution 0.001] factor] [usfx::fit::wanted -cases $c -resolution 0.001]
} -match approx -result {1.5 1.5}

test fit-line-1 {one grid point is a constant; two or more a line, continued beyond the ends} -body {
    list [usfx::fit::line {400} {-60} 150] [usfx::fit::line {50 400} {-40 -80} 150] \
        [usfx::fit::line {50 400} {-40 -80} 750]
} -match approx -result {-60 -51.4285714286 -120.0}

test fit-bilinear-1 {a table on a 2 x 2 grid: linear in y at each x, then in x; the corners exactly} -body {
    set z [dict create {50 20} -40 {50 300} -30 {400 20} -80 {400 300} -60]
    list [usfx::fit::bilinear {50 400} {20 300} $z 50 20 t] [usfx::fit::bilinear {50 400} {20 300} $z 400 300 t] \
        [usfx::fit::bilinear {50 400} {20 300} $z 225 160 t] [usfx::fit::bilinear {50 400} {20 300} $z 50 580 t]
} -match approx -result {-40 -60 -52.5 -20.0}

test fit-bilinear-2 {a single aggressor slew: constant in y; a single victim slew: constant in x} -body {
    set z [dict create {50 20} -40 {400 20} -80]
    list [usfx::fit::bilinear {50 400} {20} $z 225 100 t] [usfx::fit::bilinear {400} {20} [dict create {400 20} -7] 150 100 t]
} -match approx -result {-60.0 -7}

test fit-bilinear-3 {a grid point without a value is an error naming it} -body {
    usfx::fit::bilinear {50 400} {20 300} [dict create {50 20} 1 {50 300} 2 {400 20} 3] 100 100 "hold model of net x"
} -returnCodes error -result {hold model of net x: the table has no value at (400, 300)}

cleanupTests
