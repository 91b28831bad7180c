# fit.tcl -- fitting a per-net switch factor and the gates that judge it. Pure procs.
#
# A folded curve is the victim's delay (ps) as a function of the switch factor k folded to
# ground, simulated at a grid of k. The fit looks for the one k per net and view that
# makes the folded delays match the coupled targets (least squares of relative error),
# within the factors the folded network can represent.

package require usfx::util

namespace eval ::usfx::fit {}

# usfx::fit::interp --
#   Purpose: linear interpolation of y(x) on a strictly increasing grid.
#   Arguments: xs, ys, x, what (message). Result: y at x; {USFX FIT} outside the grid.
proc ::usfx::fit::interp {xs ys x what} {
    set n [llength $xs]
    if {$n < 2 || $n != [llength $ys]} {
        ::usfx::fail FIT "$what: a curve needs two or more points"
    }
    set eps 1e-9
    if {$x < [lindex $xs 0] - $eps || $x > [lindex $xs end] + $eps} {
        ::usfx::fail FIT "$what: $x is outside [lindex $xs 0]..[lindex $xs end]"
    }
    for {set i 1} {$i < $n - 1 && [lindex $xs $i] < $x} {incr i} {}
    set x0 [lindex $xs [expr {$i - 1}]]
    set x1 [lindex $xs $i]
    set y0 [lindex $ys [expr {$i - 1}]]
    set y1 [lindex $ys $i]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# usfx::fit::factor --
#   Purpose: the factor that best matches folded delays to coupled targets.
#   Arguments: -cases LIST: each a dict ks (factor grid), ds (folded delays, ps),
#              target_ps (coupled delay); -resolution (factor step of the search).
#              Every case must share the same factor range.
#   Result: dict factor, rms_pct (rms relative error at the factor, %), worst_pct,
#           at_bound (1 if the best factor is the grid's first or last: the true
#           optimum may lie beyond what the folded network can represent).
proc ::usfx::fit::factor {args} {
    lassign [::usfx::fit::Inputs fit::factor $args] cases res lo hi
    lassign [::usfx::fit::Search $cases $lo $hi $res 0] bestk best
    set worst 0.0
    foreach c $cases {
        set d [::usfx::fit::interp [dict get $c ks] [dict get $c ds] $bestk "fit"]
        set t [dict get $c target_ps]
        set e [::usfx::error_pct $d $t "fit"]
        set worst [worse $worst $e]
    }
    set at_bound [expr {abs($bestk - $lo) < 0.5 * $res || abs($bestk - $hi) < 0.5 * $res}]
    return [dict create factor $bestk \
        rms_pct [expr {100.0 * sqrt($best / [llength $cases])}] \
        worst_pct $worst at_bound $at_bound]
}

# usfx::fit::worse_than --
#   Purpose: the one rule for the worse of two signed errors: is error b worse than error
#            a, larger by size (a tie keeps a)? "" is no error: b "" is never worse, and
#            any b is worse than an a of "". Pure.
#   Arguments: b, a (signed errors, any unit: %, ps, mV; or "").
#   Result: 1 or 0; {USFX FIT} naming the word for an error that is neither "" nor a
#           finite number.
proc ::usfx::fit::worse_than {b a} {
    foreach v [list $b $a] {
        if {$v ne "" && ![::usfx::finite $v]} { ::usfx::fail FIT "worse: error \"$v\" is not a number" }
    }
    if {$b eq ""} { return 0 }
    return [expr {$a eq "" || abs($b) > abs($a)}]
}

# usfx::fit::worse --
#   Purpose: the worse of two signed errors, with its sign (usfx::fit::worse_than: larger
#            by size, a tie keeps a; "" is none, on either side). Pure.
#   Arguments: a, b (signed errors or "").
#   Result: a or b, as given.
proc ::usfx::fit::worse {a b} {
    if {[worse_than $b $a]} { return $b }
    return $a
}

# usfx::fit::extrapolate --
#   Purpose: y(x) on a strictly increasing grid, linear inside and continued linearly
#            beyond either end along the end segment's slope. Pure.
#   Arguments: xs, ys, x. Result: y at x.
proc ::usfx::fit::extrapolate {xs ys x} {
    if {$x < [lindex $xs 0]} {
        lassign [lrange $xs 0 1] x0 x1
        lassign [lrange $ys 0 1] y0 y1
    } elseif {$x > [lindex $xs end]} {
        lassign [lrange $xs end-1 end] x0 x1
        lassign [lrange $ys end-1 end] y0 y1
    } else {
        return [::usfx::fit::interp $xs $ys $x "extrapolate"]
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# usfx::fit::line --
#   Purpose: y(x) through the points of a grid: one point is a constant; two or more are
#            joined linearly and continued linearly beyond either end (extrapolate).
#            Pure.
#   Arguments: xs (strictly increasing), ys, x. Result: y at x.
proc ::usfx::fit::line {xs ys x} {
    if {[llength $xs] == 1} { return [lindex $ys 0] }
    return [::usfx::fit::extrapolate $xs $ys $x]
}

# usfx::fit::bilinear --
#   Purpose: a table z(x, y) on a full grid, at a point: linear in y at each x of the
#            grid, then linear in x (usfx::fit::line each way: a single grid value is a
#            constant, beyond the grid the end segment continues). Pure.
#   Arguments: xs, ys (strictly increasing grid values), z (dict {x y} -> value for every
#              grid point), x, y, what (for the message).
#   Result: z at (x, y); {USFX FIT} naming what when a grid point has no value or one
#           that is not a finite number, an axis is empty, not finite or not strictly
#           increasing, or x or y is not a finite number.
proc ::usfx::fit::bilinear {xs ys z x y what} {
    foreach {name axis} [list x $xs y $ys] {
        if {![llength $axis]} { ::usfx::fail FIT "$what: the table's $name axis is empty" }
        set prev ""
        foreach v $axis {
            if {![::usfx::finite $v]} { ::usfx::fail FIT "$what: the table's $name axis has \"$v\"" }
            if {$prev ne "" && $v <= $prev} {
                ::usfx::fail FIT "$what: the table's $name axis does not increase at $v"
            }
            set prev $v
        }
    }
    if {![::usfx::finite $x] || ![::usfx::finite $y]} {
        ::usfx::fail FIT "$what: the point (\"$x\", \"$y\") is not a pair of numbers"
    }
    dict for {k v} $z {
        if {![::usfx::finite $v]} { ::usfx::fail FIT "$what: the table's value at ([join $k {, }]) is \"$v\"" }
    }
    set col {}
    foreach xi $xs {
        set zs {}
        foreach yi $ys {
            if {![dict exists $z [list $xi $yi]]} {
                ::usfx::fail FIT "$what: the table has no value at ($xi, $yi)"
            }
            lappend zs [dict get $z [list $xi $yi]]
        }
        lappend col [::usfx::fit::line $ys $zs $y]
    }
    return [::usfx::fit::line $xs $col $x]
}

# usfx::fit::wanted --
#   Purpose: the factor the coupled targets want when the best fold lies at an end of the
#            grid: the same least-squares search as factor, over the grid's range widened
#            by its own span on each side, each curve continued linearly beyond its ends
#            (extrapolate). Below the grid's floor no ground capacitance can carry it: the
#            number says how far the coupled runs are from any fold, not a factor to fold.
#   Arguments: -cases, -resolution (as factor).
#   Result: the factor (the widened range's end when even that is not enough).
proc ::usfx::fit::wanted {args} {
    lassign [::usfx::fit::Inputs fit::wanted $args] cases res lo hi
    set span [expr {$hi - $lo}]
    return [lindex [::usfx::fit::Search $cases [expr {$lo - $span}] [expr {$hi + $span}] $res 1] 0]
}

# usfx::fit::Inputs (internal) --
#   Purpose: the keys both fits take, checked once: -cases (each a dict ks ds target_ps,
#            every case on the same factor range, every target above 0) and -resolution.
#   Result: list {cases resolution lo hi} (lo, hi: the cases' factor range).
#           {USFX ARGS} for a bad key, {USFX FIT} for bad cases.
proc ::usfx::fit::Inputs {cmd argl} {
    set o [::usfx::keys $cmd $argl {cases required resolution required}]
    set cases [dict get $o cases]
    set res [::usfx::number "fit resolution" [dict get $o resolution] {1e-6 1}]
    if {![llength $cases]} { ::usfx::fail FIT "fit: no cases" }
    set ks [dict get [lindex $cases 0] ks]
    set lo [lindex $ks 0]
    set hi [lindex $ks end]
    foreach c $cases {
        if {[lindex [dict get $c ks] 0] != $lo || [lindex [dict get $c ks] end] != $hi} {
            ::usfx::fail FIT "fit: cases cover different factor ranges"
        }
        if {[dict get $c target_ps] <= 0} {
            ::usfx::fail FIT "fit: target delay [dict get $c target_ps] ps is not positive"
        }
    }
    return [list $cases $res $lo $hi]
}

# usfx::fit::Search (internal) --
#   Purpose: the least-squares search both fits share: the factor on a grid of step res
#            over [lo, hi] with the smallest sum of squared relative errors of the cases'
#            curves (interpolated; continued linearly beyond their ends when extend is 1)
#            against their targets. Pure.
#   Result: list {factor sum}.
proc ::usfx::fit::Search {cases lo hi res extend} {
    set n [expr {int(round(($hi - $lo) / $res))}]
    set best {}
    set bestk {}
    for {set i 0} {$i <= $n} {incr i} {
        set k [expr {$lo + ($hi - $lo) * $i / double($n)}]
        set s 0.0
        foreach c $cases {
            set d [expr {$extend ? [::usfx::fit::extrapolate [dict get $c ks] [dict get $c ds] $k]
                                 : [::usfx::fit::interp [dict get $c ks] [dict get $c ds] $k "fit"]}]
            set t [dict get $c target_ps]
            set s [expr {$s + (($d - $t) / $t) ** 2}]
        }
        if {$best eq "" || $s < $best} { set best $s; set bestk $k }
    }
    return [list $bestk $best]
}

# usfx::fit::within --
#   Purpose: the accuracy gate "a% or b ps, the larger": is a model value close enough to
#            its reference?
#   Arguments: value, reference, pct, ps.
#   Result: dict pass 0|1, error_ps, error_pct, bound_ps (the larger of the two bounds).
proc ::usfx::fit::within {value reference pct ps} {
    set err [expr {double($value) - double($reference)}]
    set bound [expr {max(abs($reference) * $pct / 100.0, double($ps))}]
    set epct [expr {$reference != 0 ? [::usfx::error_pct $value $reference within] : 0.0}]
    return [dict create pass [expr {abs($err) <= $bound}] error_ps $err \
        error_pct $epct bound_ps $bound]
}

# usfx::fit::within_pct --
#   Purpose: the relative accuracy gate "within a%": is a model value close enough?
#   Arguments: value, reference (nonzero), pct.
#   Result: dict pass 0|1, error_pct.
proc ::usfx::fit::within_pct {value reference pct} {
    if {$reference == 0} { ::usfx::fail FIT "within_pct: reference is 0" }
    set e [::usfx::error_pct $value $reference within_pct]
    return [dict create pass [expr {abs($e) <= $pct}] error_pct $e]
}

package provide usfx::fit 0.1
