# repo-rules.test -- one rule, one place (issue 26, step 3): the fold Cg + SF*Cc and its floor
# (usfx::wire), the signed % error (usfx::error_pct), the worse of two signed errors
# (usfx::fit::worse) and a slew pair's extreme in a view (usfx::study::view_extreme,
# extreme_rows), each on synthetic unequal inputs in both orders, with the refusals of
# what is missing or not a number; and a scan of every file under lib/usfx (at any depth)
# that fails where a rule's formula is written outside its proc, with a planted copy the
# scan must name by file and line. The full-ramp factor's own place is held by
# tests/measure.test (measure-fullramp-place-1). Pure: no job, no ngspice run.
source [file join [file dirname [info script]] common.tcl]
source [file join $::usfx_root tests cases net_context.tcl]
package require usfx::wire
package require usfx::fit
package require usfx::study
package require usfx::hist
package require usfx::report
package require usfx::charlib

# rules_error --
#   Purpose: the error code and message of a script that must fail.
#   Arguments: script (run in the caller's frame).
#   Result: {errorcode message}, or "no error".
proc rules_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}

# The synthetic per-unit values of tests/cases/net_context.tcl: Cg 0.04 fF/um, Cc 0.1
# fF/um (unequal, so a swap of Cg and Cc shows), -Cg/Cc = -0.4, the floor -0.38.
set ::ru_pu $::net_perunit
set ::ru_job [usfx::config::job]

# ---------------------------------------------------------------- the fold and its floor

test rules-fold-1 {the fold Cg + SF*Cc on unequal Cg and Cc, in both roles (a swap of Cg and Cc changes it), per um, lumped and times a length} -body {
    list [usfx::wire::fold t 0.04 0.1 2] [usfx::wire::fold t 0.1 0.04 2] \
        [usfx::wire::folded_per_um t $::ru_pu 2] \
        [usfx::wire::folded_ff t $::ru_pu 100 2] \
        [usfx::wire::folded_ff t [dict replace $::ru_pu cg_ff_per_um 0.1 cc_ff_per_um 0.04] 100 2] \
        [usfx::wire::fold t 0.04 0.1 -0.25] [usfx::wire::fold t 0.04 0.1 0]
} -match approx -result {0.24 0.18 0.24 24.0 18.0 0.015 0.04}

test rules-fold-2 {the fold in each caller's order of operations, bit for bit: L*(Cg + SF*Cc), (L*(Cg + SF*Cc))/n, settle*L*(Cg + F*Cc), R*((Cg + 6*Cc) + C_L)} -body {
    set cg 0.0417; set cc 0.1093; set len 233.7; set sf 2.913; set n 7
    set pu [dict replace $::ru_pu cg_ff_per_um $cg cc_ff_per_um $cc]
    list [expr {[usfx::wire::folded_ff t $pu $len $sf] == $len * ($cg + $sf * $cc)}] \
        [expr {[usfx::wire::folded_ff t $pu $len $sf] / $n == $len * ($cg + $sf * $cc) / $n}] \
        [expr {37.3 * $len * [usfx::wire::folded_per_um t $pu $sf] == 37.3 * $len * ($cg + $sf * $cc)}] \
        [expr {81.1 * ([usfx::wire::fold t 12.7 3.3 6.0] + 9.1) * 1e-3 == 81.1 * (12.7 + 6.0 * 3.3 + 9.1) * 1e-3}] \
        [expr {[usfx::wire::folded_ff t $pu $len 1] == $len * ($cg + $cc)}]
} -result {1 1 1 1 1}

test rules-fold-3 {the fold refuses a missing per-unit value, a value or factor that is not a number (empty, a word, inf) and a negative length, naming it; never a number} -body {
    list [rules_error { usfx::wire::folded_ff t [dict remove $::ru_pu cc_ff_per_um] 100 1 }] \
        [rules_error { usfx::wire::folded_ff t $::ru_pu 100 "" }] \
        [rules_error { usfx::wire::folded_ff t $::ru_pu 100 x }] \
        [rules_error { usfx::wire::folded_ff t $::ru_pu 100 inf }] \
        [rules_error { usfx::wire::folded_ff t $::ru_pu -1 1 }] \
        [rules_error { usfx::wire::fold t 0.04 NaN 1 }]
} -result {{{USFX WIRE} {t: per-unit dict has no cc_ff_per_um}} {{USFX WIRE} {t: -factor is not a number: ""}} {{USFX WIRE} {t: -factor is not a number: "x"}} {{USFX WIRE} {t: -factor is not a number: "inf"}} {{USFX WIRE} {t: -length_um -1 is below 0}} {{USFX WIRE} {t: -cc is not a number: "NaN"}}}

test rules-floor-1 {the zero factor -Cg/Cc and the floor -0.95*Cg/Cc (Cg and Cc unequal, in both roles: a swap moves both), in the study's order of operations bit for bit} -body {
    set sw [dict replace $::ru_pu cg_ff_per_um 0.1 cc_ff_per_um 0.04]
    list [usfx::wire::zero_factor t $::ru_pu] [usfx::wire::floor_factor t $::ru_pu] \
        [usfx::wire::zero_factor t $sw] [usfx::wire::floor_factor t $sw] \
        [expr {[usfx::wire::floor_factor t $::ru_pu] == -0.95 * 0.04 / 0.1}] \
        [expr {[usfx::wire::zero_factor t $::ru_pu] == -0.04 / 0.1}] \
        [expr {[usfx::wire::floor_factor t $::ru_pu] > [usfx::wire::zero_factor t $::ru_pu]}] \
        [expr {[dict get [net_context] k_floor] == [usfx::wire::floor_factor t $::ru_pu]}]
} -match approx -result {-0.4 -0.38 -2.5 -2.375 1 1 1 1}

test rules-floor-2 {check_fold: a factor at the zero factor or just below it (0.1% past) is refused {USFX FOLD} naming the point and the factor; just above it (0.1% inside) and far above pass} -body {
    set z [usfx::wire::zero_factor t $::ru_pu]
    set below [expr {$z * (1 + 1e-3)}]
    set above [expr {$z * (1 - 1e-3)}]
    set why {leaves a wire node capacitance <= 0 (Cg + sf*Cc); it cannot be folded}
    list [expr {[rules_error { usfx::wire::check_fold "point P" $::ru_pu $z }]
                eq [list {USFX FOLD} "point P: factor $z $why"]}] \
        [expr {[rules_error { usfx::wire::check_fold "point P" $::ru_pu $below }]
                eq [list {USFX FOLD} "point P: factor $below $why"]}] \
        [expr {[usfx::wire::check_fold "point P" $::ru_pu $above] == $above}] \
        [usfx::wire::check_fold "point P" $::ru_pu 3] [format %.6g $z]
} -result {1 1 1 3 -0.4}

test rules-floor-3 {the bounds refuse a Cc that is 0, negative, missing or not a number, and a factor that is not a number, never a bound} -body {
    list [rules_error { usfx::wire::zero_factor t [dict replace $::ru_pu cc_ff_per_um 0] }] \
        [rules_error { usfx::wire::floor_factor t [dict replace $::ru_pu cc_ff_per_um -0.1] }] \
        [rules_error { usfx::wire::floor_factor t [dict remove $::ru_pu cc_ff_per_um] }] \
        [rules_error { usfx::wire::floor_factor t [dict replace $::ru_pu cg_ff_per_um x] }] \
        [rules_error { usfx::wire::check_fold t $::ru_pu "" }]
} -result {{{USFX WIRE} {t: cc_ff_per_um 0 is not above 0: no factor bounds the fold}} {{USFX WIRE} {t: cc_ff_per_um -0.1 is not above 0: no factor bounds the fold}} {{USFX WIRE} {t: per-unit dict has no cc_ff_per_um}} {{USFX WIRE} {t: -cg_ff_per_um is not a number: "x"}} {{USFX WIRE} {t: -factor is not a number: ""}}}

test rules-floor-4 {the study's deck parameters refuse a folded point at the zero factor and just below, and take one just above; a coupled point is not a fold} -body {
    set ctx [net_context]
    set z [usfx::wire::zero_factor t $::ru_pu]
    set out {}
    foreach sf [list $z [expr {$z * (1 + 1e-3)}] [expr {$z * (1 - 1e-3)}]] {
        set p [usfx::study::pt lpflow_isobufsrc_1 folded 100 50 50 0 rise quiet $sf]
        set r [rules_error { usfx::study::deck_params $ctx $p }]
        lappend out [expr {$r eq "no error" ? $r : [lindex $r 0]}]
    }
    lappend out [dict get [usfx::study::deck_params $ctx [usfx::study::pt lpflow_isobufsrc_1 coupled 100 50 50 0 rise opposite $z]] couple]
} -result {{USFX FOLD} {USFX FOLD} {no error} 1}

test rules-floor-5 {the floor in the study: the fold grid starts at the floor (to 1e-4) and drops a factor at it or just below; a factor just above is kept; an exact factor at the floor or just below is not folded, one just above is} -body {
    set fl [usfx::wire::floor_factor t $::ru_pu]
    set gf [expr {round($fl * 1e4) / 1e4}]
    set grid [usfx::study::fold_grid [dict replace $::ru_job fold_factors \
        [list [expr {$gf * (1 + 1e-3)}] $gf [expr {$gf * (1 - 1e-3)}] 0 1 2 3]] $fl]
    set below [expr {$fl * (1 + 1e-3)}]
    set above [expr {$fl * (1 - 1e-3)}]
    set exact [dict create]
    foreach {i sf} [list 1 $below 2 $fl 3 $above] {
        dict set exact [usfx::study::pt lpflow_isobufsrc_1 coupled 100 50 50 $i rise opposite 1] $sf
    }
    set pts [usfx::study::fold_points [dict create job $::ru_job exact $exact fits {} k_floor $fl]]
    list [lmap k $grid {format %.6g $k}] [lmap p $pts {format %.6g [dict get $p sf]}]
} -result {{-0.38 -0.37962 0 1 2 3} -0.37962}

# ---------------------------------------------------------------- the signed % error

test rules-error-1 {the signed error: positive for a value above its reference, negative below, on unequal inputs in both orders; for a negative reference the sign is still that of value - reference} -body {
    list [usfx::error_pct 110 100] [usfx::error_pct 90 100] [usfx::error_pct 100 110] \
        [usfx::error_pct -90 -100] [usfx::error_pct -110 -100] [usfx::error_pct 100 100]
} -match approx -result {10.0 -10.0 -9.0909090909 10.0 -10.0 0.0}

test rules-error-2 {the signed error refuses a reference of 0 (either form), and a value or reference that is empty, a word, inf or NaN, naming the caller and the word; never a number} -body {
    list [rules_error { usfx::error_pct 5 0 "table: SF=2" }] \
        [rules_error { usfx::error_pct 5 0.0 }] \
        [rules_error { usfx::error_pct 5 "" t }] \
        [rules_error { usfx::error_pct 5 x t }] \
        [rules_error { usfx::error_pct 5 inf t }] \
        [rules_error { usfx::error_pct "" 5 t }] \
        [rules_error { usfx::error_pct NaN 5 t }]
} -result {{{USFX ARGS} {table: SF=2: reference is 0: no relative error}} {{USFX ARGS} {signed error: reference is 0: no relative error}} {{USFX ARGS} {t: reference not a number: ""}} {{USFX ARGS} {t: reference not a number: "x"}} {{USFX ARGS} {t: reference not a number: "inf"}} {{USFX ARGS} {t: value not a number: ""}} {{USFX ARGS} {t: value not a number: "NaN"}}}

test rules-error-3 {bit for bit with the forms it replaced: 100.0 * (v - c) / c (the study's table, the report, the histograms, the fit) and the gates' 100.0 * (v - c) / |c|, on synthetic delays; the gates' error_pct is it} -body {
    expr {srand(26)}
    set bad {}
    for {set i 0} {$i < 2000} {incr i} {
        set c [expr {5.0 + 900.0 * rand()}]
        set v [expr {$c * (0.5 + rand())}]
        set e [usfx::error_pct $v $c]
        if {$e != 100.0 * ($v - $c) / $c || $e != 100.0 * (double($v) - double($c)) / abs($c)
            || $e != [dict get [usfx::fit::within_pct $v $c 5] error_pct]
            || $e != [dict get [usfx::fit::within $v $c 5 2] error_pct]} { lappend bad [list $v $c] }
    }
    set bad
} -result {}

test rules-error-4 {the Liberty gate's median is the same rule with abs(): the median of |error_pct| of each value against its reference, never signed (one value above and one below come out positive)} -body {
    set ref {{100 200} {400 800}}
    set got {{110 180} {400 900}}
    list [usfx::charlib::median_rel_error_pct $ref $got] \
        [usfx::median [lmap a [join $ref] b [join $got] {expr {abs([usfx::error_pct $b $a])}}]]
} -match approx -result {10.0 10.0}

# ---------------------------------------------------------------- the worse of two signed errors

test rules-worse-1 {worse: the error larger by size, with its sign, in both orders (negative and positive larger); a tie keeps the first; "" is none on either side} -body {
    list [usfx::fit::worse -7 5] [usfx::fit::worse 5 -7] [usfx::fit::worse 7 -5] [usfx::fit::worse -5 7] \
        [usfx::fit::worse 4 -4] [usfx::fit::worse -4 4] [usfx::fit::worse "" 3] [usfx::fit::worse 3 ""] \
        [usfx::fit::worse "" ""] [usfx::fit::worse 2.50 1]
} -result {-7 -7 7 7 4 -4 3 3 {} 2.50}

test rules-worse-2 {worse_than: b worse than a only when larger by size; the refusal of an error that is not a number (a word, inf, NaN), never a verdict} -body {
    list [usfx::fit::worse_than -7 5] [usfx::fit::worse_than 5 -7] [usfx::fit::worse_than 5 -5] \
        [usfx::fit::worse_than "" 5] [usfx::fit::worse_than 5 ""] \
        [rules_error { usfx::fit::worse_than x 5 }] [rules_error { usfx::fit::worse 5 inf }] \
        [rules_error { usfx::fit::worse NaN 5 }]
} -result {1 0 0 0 1 {{USFX FIT} {worse: error "x" is not a number}} {{USFX FIT} {worse: error "inf" is not a number}} {{USFX FIT} {worse: error "NaN" is not a number}}}

test rules-worse-3 {the callers hold it: hist::worst and flow::figure's worst over unequal errors in both orders} -body {
    package require usfx::flow
    set out {}
    foreach es {{3.0 -8.0 5.0} {5.0 -8.0 3.0} {-3.0 8.0 -5.0} {-5.0 8.0 -3.0}} {
        set checks [lmap e $es {list L$e [dict create pass 1 error_pct $e]}]
        lappend out [usfx::hist::worst $es] [dict get [usfx::flow::figure $checks 10% s] worst_pct]
    }
    set out
} -result {-8.0 -8.0 -8.0 -8.0 8.0 8.0 8.0 8.0}

# ---------------------------------------------------------------- a slew pair's extreme

test rules-extreme-1 {view_extreme: setup the largest, hold the smallest, on unequal values in both orders (min and max must not swap), negative values too; the value as given} -body {
    set j $::ru_job
    list [usfx::study::view_extreme $j setup {3 7} x] [usfx::study::view_extreme $j setup {7 3} x] \
        [usfx::study::view_extreme $j hold {3 7} x] [usfx::study::view_extreme $j hold {7 3} x] \
        [usfx::study::view_extreme $j setup {-2 -9} x] [usfx::study::view_extreme $j hold {-2 -9} x] \
        [usfx::study::view_extreme $j setup {1.50 1.2} x]
} -result {7 7 3 3 -2 -9 1.50}

test rules-extreme-2 {view_extreme refuses an empty list and a value that is not a number (empty, a word, inf), naming what; never a value} -body {
    list [rules_error { usfx::study::view_extreme $::ru_job setup {} "net N factors" }] \
        [rules_error { usfx::study::view_extreme $::ru_job hold {1 x} "net N factors" }] \
        [rules_error { usfx::study::view_extreme $::ru_job hold {1 {}} "net N factors" }] \
        [rules_error { usfx::study::view_extreme $::ru_job setup {inf 1} "net N factors" }]
} -result {{{USFX ARGS} {net N factors: no value to take the setup view's extreme of}} {{USFX ARGS} {net N factors: "x" is not a number}} {{USFX ARGS} {net N factors: "" is not a number}} {{USFX ARGS} {net N factors: "inf" is not a number}}}

# ru_row -- a synthetic points.csv row of the isobufsrc_1 net: direction, view, the slew
#   pair (victim aggressor), offset, coupled delay, noise.
proc ru_row {dir view vs as off delay noise} {
    dict create driver lpflow_isobufsrc_1 topology one_near length_um 100 edge rise \
        direction $dir view $view victim_slew_ps $vs aggressor_slew_ps $as offset_ps $off \
        delay_coupled_ps $delay noise $noise
}

test rules-extreme-3 {extreme_rows (and hist::extremes, report::extremes): each pair's row at the largest setup delay and the smallest hold delay, in both orders of the rows; a noise row beyond it left out; one row per pair} -body {
    set rows [list [ru_row opposite setup 50 50 -10 120 0] [ru_row opposite setup 50 50 0 150 0] \
        [ru_row opposite setup 50 50 10 190 1] [ru_row opposite setup 50 200 0 130 0] \
        [ru_row same hold 50 50 -10 80 0] [ru_row same hold 50 50 0 60 0] [ru_row same hold 50 50 10 40 1] \
        [ru_row same hold 50 200 -5 70 0] [ru_row same hold 50 200 5 75 0]]
    set out {}
    foreach order [list $rows [lreverse $rows]] {
        foreach cmd {usfx::study::extreme_rows usfx::hist::extremes usfx::report::extremes} {
            lappend out [lsort [lmap r [$cmd $::ru_job $order] {
                list [dict get $r direction] [dict get $r aggressor_slew_ps] [dict get $r offset_ps] [dict get $r delay_coupled_ps]
            }]]
        }
    }
    lsort -unique $out
} -result {{{opposite 200 0 130} {opposite 50 0 150} {same 200 -5 70} {same 50 0 60}}}

test rules-extreme-4 {the tie keeps the first row in the order given (either order), never both} -body {
    set rows [list [ru_row same hold 50 200 -5 70 0] [ru_row same hold 50 200 5 70 0]]
    list [dict get [lindex [usfx::study::extreme_rows $::ru_job $rows] 0] offset_ps] \
        [dict get [lindex [usfx::study::extreme_rows $::ru_job [lreverse $rows]] 0] offset_ps] \
        [llength [usfx::study::extreme_rows $::ru_job $rows]]
} -result {-5 5 1}

test rules-extreme-5 {extreme_rows: a pair whose every row is noise has no extreme row; no rows, no pairs} -body {
    list [llength [usfx::study::extreme_rows $::ru_job [list [ru_row opposite setup 50 50 0 150 1]]]] \
        [llength [usfx::study::extreme_rows $::ru_job {}]]
} -result {0 0}

# ---------------------------------------------------------------- one place: the scan

# rules_scan --
#   Purpose: where a rule's formula is written outside its own proc: every line (comment
#            lines aside) of every .tcl file under root/lib/usfx (::lib_sources) that
#            matches one of the patterns, unless it lies in one of the owner procs (from
#            a line `proc NAME` to the next line `}`) or is one of the allowed lines.
#   Arguments: root (a tree of the project's layout), patterns (regexps), owners (proc
#              names, fully qualified), allowed (regexps a whole line may match).
#   Result: list of "PATH:LINE" (PATH from lib/usfx), in file and line order.
proc rules_scan {root patterns owners {allowed {}}} {
    set hits {}
    foreach f [::lib_sources $root] {
        set rel [string range $f [string length [file join $root lib usfx]/] end]
        set fh [open $f]
        set lines [split [read $fh] \n]
        close $fh
        set in ""
        set n 0
        foreach line $lines {
            incr n
            if {[regexp {^proc\s+(\S+)} $line -> name]} { set in $name }
            if {![regexp {^\s*#} $line] && $in ni $owners
                && ![llength [lmap a $allowed {expr {[regexp $a $line] ? 1 : [continue]}}]]} {
                foreach p $patterns {
                    if {[regexp $p $line]} { lappend hits $rel:$n; break }
                }
            }
            if {[regexp {^\}} $line]} { set in "" }
        }
    }
    return $hits
}

# The rules' formulas and the one proc each may be written in.
set ::ru_scans {
    error {
        patterns {{\m100(\.0)?\s*\*\s*\(.*-.*\)\s*/} {-[^/]*\)\s*/[^*]*\*\s*100(\.0)?\M} {\m100(\.0)?\s*\*\s*\$\w+\s*/\s*abs\(}}
        owners ::usfx::error_pct allowed {}
    }
    fold {
        patterns {{cg_ff(_per_um)?\]\s*\+\s*([^+\]]*\*\s*)?\[dict get [^\]]*cc_ff} {\$cg\M\s*\+\s*(\S+\s*\*\s*)?\$cc\M}}
        owners ::usfx::wire::fold allowed {}
    }
    floor {
        patterns {{\m0\.95\M} {-\s*(\$cg\M|\[dict get [^\]]*cg_ff_per_um\])\s*/}}
        owners {::usfx::wire::zero_factor ::usfx::wire::floor_factor}
        allowed {{^\s*variable floor_share 0\.95$}}
    }
    extreme {
        patterns {{mathfunc::\[.*extreme}}
        owners {} allowed {}
    }
    worse {
        patterns {{abs\(\$\w+\)\s*>\s*abs\(}}
        owners ::usfx::fit::worse_than allowed {}
    }
}

test rules-scan-1 {each rule's formula is written in its own proc alone: no other line of any file under lib/usfx (at any depth) computes the signed % error, the fold Cg + SF*Cc, the zero factor or the floor's 0.95, a view's extreme by tcl::mathfunc, or the worse of two errors by abs() > abs()} -body {
    set out {}
    dict for {rule s} $::ru_scans {
        lappend out $rule [rules_scan $::usfx_root [dict get $s patterns] [dict get $s owners] [dict get $s allowed]]
    }
    set out
} -result {error {} fold {} floor {} extreme {} worse {}}

test rules-scan-2 {the floor's 0.95 is written once, in usfx::wire's floor_share, and the scan sees the lib files at every depth} -body {
    set n 0
    foreach f [::lib_sources] {
        set fh [open $f]
        foreach line [split [read $fh] \n] {
            if {![regexp {^\s*#} $line] && [regexp {\m0\.95\M} $line]} { incr n; set where [file tail $f] }
        }
        close $fh
    }
    list $n $where [expr {[llength [::lib_sources]] >= 30}]
} -result {1 wire.tcl 1}

test rules-scan-3 {a planted copy of each rule's formula in a file two folders deep is named by file and line, one per rule (the rest pass), while the same text inside the rule's own proc and in a comment passes} -setup {
    set root [file join [::tcltest::temporaryDirectory] rules-plant]
    file delete -force $root
    file mkdir [file join $root lib usfx deep er]
    set fh [open [file join $root lib usfx deep er planted.tcl] w]
    puts $fh {# planted.tcl -- synthetic copies of the rules' formulas.
proc ::usfx::error_pct {v c} {
    return [expr {100.0 * ($v - $c) / abs($c)}]
}
proc ::usfx::x::a {d c} {
    # set e [expr {100.0 * ($d - $c) / $c}]
    set e [expr {100.0 * ($d - $c) / $c}]
    set m [expr {abs(($b - $a) / double($a)) * 100.0}]
    set p [expr {100.0 * $err / abs($reference)}]
    set l [expr {$len * ([dict get $pu cg_ff_per_um] + $sf * [dict get $pu cc_ff_per_um])}]
    set o [expr {$x * ($cg + $f * $cc)}]
    set k [expr {-0.95 * [dict get $pu cg_ff_per_um] / [dict get $pu cc_ff_per_um]}]
    set z [expr {-$cg / $cc}]
    set s [tcl::mathfunc::[rule $job $view extreme] {*}$fs]
    if {$w eq "" || abs($e) > abs($w)} { set w $e }
}}
    close $fh
} -body {
    set out {}
    dict for {rule s} $::ru_scans {
        lappend out $rule [rules_scan $root [dict get $s patterns] [dict get $s owners] [dict get $s allowed]]
    }
    set out
} -cleanup {
    file delete -force $root
} -result {error {deep/er/planted.tcl:7 deep/er/planted.tcl:8 deep/er/planted.tcl:9} fold {deep/er/planted.tcl:10 deep/er/planted.tcl:11} floor {deep/er/planted.tcl:12 deep/er/planted.tcl:13} extreme deep/er/planted.tcl:14 worse deep/er/planted.tcl:15}

cleanupTests
