# repo-grid.test -- every interpolation of Usfx and of its tests off the grid (issue 22, step 5):
# the hold delay model's bilinear lookup (usfx::fit::bilinear), the tests' Liberty table
# lookup (tests/libread.tcl: libread::bilinear, libread::lookup on a read Liberty),
# lengths::transition_limit_um and charlib::max_capacitance. Each is tested on a synthetic
# table of at least 3 x 3 whose corners all differ and whose cells each have their own
# slopes (no one plane or bilinear surface fits two cells), at points off the grid in both
# axes, in the first, a middle and the last interval, on grid points and beyond the ends.
# Expected values come from the bilinear (or linear) formula applied here to the cell the
# test names, never from the code under test. Limits come from usfx::config. Pure: no run.
# (flow-samples.test tests its own recomputation of the hold model on the same kind of table.)
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] libread.tcl]
package require usfx::config
package require usfx::fit
package require usfx::lengths
package require usfx::charlib

# The error code and message of a script that must fail ("no error" when it does not).
proc g_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}

# ---------------------------------------------------------------- the synthetic table

# x (3 points, unequally spaced) by y (4 points, unequally spaced); row i holds z at xs(i).
# Corners -48, -24, -98, -68 all differ; every cell has its own slopes.
set ::g_xs {50 150 400}
set ::g_ys {20 100 300 700}
set ::g_rows {{-48 -44 -31 -24} {-55 -40 -73 -51} {-98 -70 -79 -68}}

# The bilinear formula on cell (i, j) of the synthetic table (xs(i)..xs(i+1), ys(j)..
# ys(j+1)), at (x, y); u and v outside 0..1 continue the cell beyond it.
proc g_ref {i j x y {xs {}} {ys {}} {rows {}}} {
    if {$xs eq ""} { set xs $::g_xs; set ys $::g_ys; set rows $::g_rows }
    lassign [lrange $xs $i $i+1] x0 x1
    lassign [lrange $ys $j $j+1] y0 y1
    set z00 [lindex $rows $i $j]
    set z01 [lindex $rows $i $j+1]
    set z10 [lindex $rows $i+1 $j]
    set z11 [lindex $rows $i+1 $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    return [expr {$z00 * (1 - $u) * (1 - $v) + $z10 * $u * (1 - $v) + $z01 * (1 - $u) * $v + $z11 * $u * $v}]
}

# The points of every test: {x y i j} with (i, j) the cell that holds the point (the end
# cell beyond the grid). First interval in both axes, the last in both, each mixed, a
# middle one, below both ends and beyond both.
set ::g_points {
    100  60  0 0
    300  500 1 2
    100  500 0 2
    300  60  1 0
    200  200 1 1
    60   650 0 2
    390  25  1 0
    20   10  0 0
    500  900 1 2
}
# The grid points (exact values of the table).
set ::g_grid {150 100 -40 400 700 -68 50 20 -48 400 20 -98 50 700 -24}

# The table as usfx::fit::bilinear takes it: dict {x y} -> value.
proc g_zdict {xs ys rows} {
    set z [dict create]
    foreach x $xs row $rows {
        foreach y $ys v $row { dict set z [list $x $y] $v }
    }
    return $z
}
# The table with its axes swapped (rows per y).
proc g_transpose {rows} {
    set out {}
    for {set j 0} {$j < [llength [lindex $rows 0]]} {incr j} {
        lappend out [lmap r $rows {lindex $r $j}]
    }
    return $out
}
# Compare a lookup's values with the references: "" or the points that differ (rel 1e-9).
proc g_check {lookup} {
    set bad {}
    foreach {x y i j} $::g_points {
        set want [g_ref $i $j $x $y]
        set got [{*}$lookup $x $y]
        if {abs($got - $want) > 1e-9 * max(1.0, abs($want))} { lappend bad "($x, $y): $got, want $want" }
    }
    foreach {x y want} $::g_grid {
        set got [{*}$lookup $x $y]
        if {abs($got - $want) > 1e-9 * abs($want)} { lappend bad "grid ($x, $y): $got, want $want" }
    }
    return $bad
}

test grid-table-1 {the synthetic table: each cell has its own slopes (a point of the last cell, a middle one or a mixed one looked up in another cell differs by more than 5), so a wrong interval cannot pass} -body {
    set same {}
    foreach {x y i j} $::g_points {
        foreach ii {0 1} {
            foreach jj {0 1 2} {
                if {$ii == $i && $jj == $j} continue
                if {abs([g_ref $ii $jj $x $y] - [g_ref $i $j $x $y]) <= 5.0} { lappend same [list $x $y $ii $jj] }
            }
        }
    }
    list [llength $::g_xs] [llength $::g_ys] [llength [lsort -unique [list [lindex $::g_rows 0 0] \
        [lindex $::g_rows 0 end] [lindex $::g_rows end 0] [lindex $::g_rows end end]]]] $same
} -result {3 4 4 {}}

# ---------------------------------------------------------------- usfx::fit::bilinear

proc g_fit {x y} { usfx::fit::bilinear $::g_xs $::g_ys [g_zdict $::g_xs $::g_ys $::g_rows] $x $y grid }
proc g_fit_t {x y} {
    usfx::fit::bilinear $::g_ys $::g_xs [g_zdict $::g_ys $::g_xs [g_transpose $::g_rows]] $y $x grid
}

test grid-fit-1 {the hold delay model's lookup (usfx::fit::bilinear) on a 3 x 4 table: off the grid in both axes in the first, middle and last interval, below and beyond both ends, and on grid points, as the bilinear formula on the cell around each point} -body {
    g_check g_fit
} -result {}

test grid-fit-2 {the same table with its axes swapped (4 x 3) gives the same values at the swapped points: x and y never change places} -body {
    g_check g_fit_t
} -result {}

test grid-fit-3 {a grid value left out of a 3 x 4 table fails naming the point, wherever the point looked up lies} -body {
    set z [dict remove [g_zdict $::g_xs $::g_ys $::g_rows] {400 700}]
    list [g_error { usfx::fit::bilinear $::g_xs $::g_ys $z 100 60 "hold model of net n" }] \
        [g_error { usfx::fit::bilinear $::g_xs $::g_ys $z 300 500 "hold model of net n" }]
} -result {{{USFX FIT} {hold model of net n: the table has no value at (400, 700)}} {{USFX FIT} {hold model of net n: the table has no value at (400, 700)}}}

test grid-fit-4 {a non-numeric value in the cell around the point (the last one) is an error, never a value} -body {
    set z [dict replace [g_zdict $::g_xs $::g_ys $::g_rows] {150 300} x]
    list [catch { usfx::fit::bilinear $::g_xs $::g_ys $z 300 500 grid }] \
        [catch { usfx::fit::bilinear $::g_xs $::g_ys $z 100 500 grid }]
} -result {1 1}

test grid-fit-5 {garbled tables fail with {USFX FIT} naming what is wrong, wherever the point lies: a value that is not a number (outside the point's cell too), an empty, non-numeric or non-increasing axis, a point that is not a number} -body {
    set z [g_zdict $::g_xs $::g_ys $::g_rows]
    list [g_error { usfx::fit::bilinear $::g_xs $::g_ys [dict replace $z {150 300} x] 100 60 n }] \
        [g_error { usfx::fit::bilinear $::g_xs $::g_ys [dict replace $z {150 300} Inf] 100 60 n }] \
        [g_error { usfx::fit::bilinear {} $::g_ys $z 100 60 n }] \
        [g_error { usfx::fit::bilinear $::g_xs {x} $z 100 60 n }] \
        [g_error { usfx::fit::bilinear [lreverse $::g_xs] $::g_ys $z 100 60 n }] \
        [g_error { usfx::fit::bilinear $::g_xs $::g_ys $z 100 inf n }]
} -match glob -result {{{USFX FIT} {n: the table's value at (150, 300) is "x"}} {{USFX FIT} {n: the table's value at (150, 300) is "Inf"}} {{USFX FIT} {n: the table's x axis is empty}} {{USFX FIT} {n: the table's y axis has "x"}} {{USFX FIT} {n: the table's x axis does not increase at *}} {{USFX FIT} {n: the point ("100", "inf") is not a pair of numbers}}}

# ---------------------------------------------------------------- the tests' Liberty lookup

proc g_lib {x y} { libread::bilinear $::g_xs $::g_ys $::g_rows $x $y grid }
proc g_lib_t {x y} { libread::bilinear $::g_ys $::g_xs [g_transpose $::g_rows] $y $x grid }

test grid-libread-1 {the tests' bilinear lookup (libread::bilinear) on the 3 x 4 table: every point as the formula, in both axis orders} -body {
    list [g_check g_lib] [g_check g_lib_t]
} -result {{} {}}

test grid-libread-2 {the interval of a point: the first at and below the first point, the last at and beyond the last, a point on an inner grid value the interval below it} -body {
    lmap x {0 50 51 150 151 399 400 900} { libread::interval {50 150 400} $x t }
} -result {0 0 0 0 1 1 1 1}

# A synthetic Liberty in ns and pF: a 3 x 4 delay arc (index_1 the input transition,
# index_2 the load), a 3 x 3 hold arc (related and constrained transitions), a 3-point
# min_pulse_width; every value in ns, so the lookup is in ps after the reader's units.
proc g_liberty {} {
    set ns [lmap r $::g_rows {join [lmap v $r {format %g [expr {-$v / 1000.0}]}] ", "}]
    set text "library (g) \{
  time_unit : \"1ns\";
  capacitive_load_unit (1, pf);
  lu_table_template (d34) \{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; \}
  lu_table_template (c33) \{ variable_1 : related_pin_transition; variable_2 : constrained_pin_transition; \}
  lu_table_template (m3) \{ variable_1 : related_pin_transition; \}
  cell (c) \{
    area : 1;
    pin (A) \{ direction : input;
      timing () \{ related_pin : \"EN\"; timing_type : hold_falling;
        rise_constraint (c33) \{ index_1 (\"0.05, 0.15, 0.4\"); index_2 (\"0.02, 0.1, 0.3\");
          values (\"0.010, 0.030, 0.020\", \"0.050, 0.040, 0.090\", \"0.070, 0.110, 0.060\"); \}
      \}
    \}
    pin (EN) \{ direction : input;
      timing () \{ related_pin : \"EN\"; timing_type : min_pulse_width;
        rise_constraint (m3) \{ index_1 (\"0.05, 0.15, 0.4\"); values (\"0.200, 0.260, 0.230\"); \}
      \}
    \}
    pin (X) \{ direction : output;
      timing () \{ related_pin : \"A\"; timing_type : combinational;
        rise_transition (d34) \{ index_1 (\"0.05, 0.15, 0.4\"); index_2 (\"0.02, 0.1, 0.3, 0.7\");
          values (\"[join $ns {", "}]\"); \}
      \}
    \}
  \}
\}
"
    set path [file join [tcltest::temporaryDirectory] grid-synthetic.lib]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return [libread::read $path]
}
proc g_arc {lib pin} { lindex [dict get [libread::pin_of [libread::cell_of $lib c] $pin] timing] 0 }
# The delay arc's transition at (x ps, y fF), sign back to the synthetic table's.
proc g_lookup {x y} { expr {-[libread::lookup $::g_arc_x rise_transition $x $y]} }

test grid-libread-3 {a read Liberty's 3 x 4 delay table looked up off its grid (libread::lookup, ps and fF after the units): every point as the formula on the written values} -body {
    set lib [g_liberty]
    set ::g_arc_x [g_arc $lib X]
    list [dict get $::g_arc_x index_1_ps] [dict get $::g_arc_x index_2_ff] [g_check g_lookup]
} -match approx -result {{50.0 150.0 400.0} {20.0 100.0 300.0 700.0} {}}

test grid-libread-4 {a read 3 x 3 hold table (two transitions) and a 3-point pulse width, off the grid in both axes and in the last interval} -body {
    set lib [g_liberty]
    set h [g_arc $lib A]
    set m [g_arc $lib EN]
    set xs {50 150 400}
    set ys {20 100 300}
    set rows {{10 30 20} {50 40 90} {70 110 60}}
    set bad {}
    foreach {x y i j} {100 60 0 0 300 200 1 1 100 200 0 1 300 60 1 0 500 350 1 1} {
        set want [g_ref $i $j $x $y $xs $ys $rows]
        set got [libread::lookup $h rise_constraint $x $y]
        if {abs($got - $want) > 1e-9 * abs($want)} { lappend bad "hold ($x, $y): $got, want $want" }
    }
    # min_pulse_width 200, 260, 230 ps: at 300 ps (last interval) 260 - 30 * 150/250.
    foreach {x want} {100 230.0 300 242.0 400 230.0 450 224.0} {
        set got [libread::lookup $m rise_constraint $x]
        if {abs($got - $want) > 1e-9 * $want} { lappend bad "mpw $x: $got, want $want" }
    }
    list [dict exists $h index_2_ps] $bad
} -result {1 {}}

test grid-libread-5 {a lookup of garbled input fails, never a value: a table the arc lacks, a 2-D table without index_2's value, a non-numeric or infinite point, a value that is no number or infinite, an index that does not increase, an empty table, rows of another count} -body {
    set lib [g_liberty]
    set a [g_arc $lib X]
    set r {}
    lappend r [catch {libread::lookup $a cell_rise 100 60}]
    lappend r [catch {libread::lookup $a rise_transition 100}]
    lappend r [catch {libread::lookup $a rise_transition x 60}]
    lappend r [catch {libread::lookup $a rise_transition 100 inf}]
    lappend r [catch {libread::bilinear $::g_xs $::g_ys [lreplace $::g_rows 1 1 {-61 -47 x -58}] 100 60 t}]
    lappend r [catch {libread::bilinear $::g_xs $::g_ys [lreplace $::g_rows 1 1 {-61 -47 Inf -58}] 300 500 t}]
    lappend r [catch {libread::bilinear {50 400 150} $::g_ys $::g_rows 100 60 t}]
    lappend r [catch {libread::bilinear {} {} {} 100 60 t}]
    lappend r [catch {libread::bilinear $::g_xs $::g_ys [lrange $::g_rows 0 1] 100 60 t}]
    lappend r [catch {libread::bilinear $::g_xs $::g_ys [lreplace $::g_rows 2 2 {-90 -66 -83}] 100 60 t}]
    set r
} -result {1 1 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- lengths::transition_limit_um

# The receiver's max_transition (ps), as the code reads it.
set ::g_maxtr [expr {1000.0 * [dict get [usfx::config::job] limits max_transition_ns]}]
# A sweep of four lengths (unequal steps) whose slews cross max_transition in the interval
# named: each slew a fraction of the limit.
proc g_sweep {fracs} {
    lmap l {40 90 160 250} f $fracs { list $l [expr {$f * $::g_maxtr}] }
}
# The crossing on interval (a, b) of a sweep, by the linear formula.
proc g_cross {sweep k} {
    lassign [lindex $sweep $k] la sa
    lassign [lindex $sweep $k+1] lb sb
    expr {$la + ($lb - $la) * ($::g_maxtr - $sa) / ($sb - $sa)}
}

test grid-lengths-1 {L_tr off the grid: the crossing of max_transition (usfx::config) in the first, a middle and the last interval of an unequal four-length sweep, as the linear formula on that interval} -body {
    set out {}
    foreach {fracs k} {{0.5 1.3 1.6 2.0} 0 {0.2 0.6 1.4 2.0} 1 {0.2 0.5 0.8 1.2} 2} {
        set s [g_sweep $fracs]
        set t [usfx::lengths::transition_limit_um d $s $::g_maxtr]
        lappend out [list [dict get $t limited] [expr {abs([dict get $t length_um] - [g_cross $s $k]) < 1e-9}]]
    }
    set out
} -result {{1 1} {1 1} {1 1}}

test grid-lengths-2 {the sweep's last length just past max_transition is limited just below it; just inside, or exactly at it, it is not limited} -body {
    set past [usfx::lengths::transition_limit_um d [g_sweep {0.2 0.5 0.8 1.001}] $::g_maxtr]
    list [dict get $past limited] [expr {[dict get $past length_um] < 250 && [dict get $past length_um] > 249}] \
        [usfx::lengths::transition_limit_um d [g_sweep {0.2 0.5 0.8 0.999}] $::g_maxtr] \
        [usfx::lengths::transition_limit_um d [g_sweep {0.2 0.5 0.8 1.0}] $::g_maxtr]
} -result {1 1 {limited 0} {limited 0}}

test grid-lengths-3 {the shortest run just past max_transition fails naming the driver; just inside it is the first interval's crossing} -body {
    set in [g_sweep {0.999 1.3 1.6 2.0}]
    list [lindex [g_error { usfx::lengths::transition_limit_um lpflow_x [g_sweep {1.001 1.3 1.6 2.0}] $::g_maxtr }] 0] \
        [string match "driver lpflow_x: *" [lindex [g_error { usfx::lengths::transition_limit_um lpflow_x [g_sweep {1.001 1.3 1.6 2.0}] $::g_maxtr }] 1]] \
        [expr {abs([dict get [usfx::lengths::transition_limit_um d $in $::g_maxtr] length_um] - [g_cross $in 0]) < 1e-9}]
} -result {{USFX LIMIT} 1 1}

# ---------------------------------------------------------------- charlib::max_capacitance

# A max_capacitance sweep curve (as assemble gives): transitions as fractions of
# max_transition at the loads {40 70 110 160} fF (unequal steps).
proc g_curve {edge slew rp fracs} {
    dict create related_pin $rp edge $edge slew_ps $slew loads_ff {40 70 110 160} \
        transition_ps [lmap f $fracs {expr {$f * $::g_maxtr}}]
}
# The load where a curve reaches max_transition on its interval k, rounded down to 0.001
# fF (the rule's rounding), by the linear formula.
proc g_load {c k} {
    set l [dict get $c loads_ff]
    set t [dict get $c transition_ps]
    set c0 [lindex $l $k]
    set c1 [lindex $l $k+1]
    set t0 [lindex $t $k]
    set t1 [lindex $t $k+1]
    set x [expr {$c0 + ($::g_maxtr - $t0) / ($t1 - $t0) * ($c1 - $c0)}]
    return [expr {floor($x * 1000.0 + 1e-9) / 1000.0}]
}
# Three curves (three slews, both edges, two related pins) of four loads, corners all
# differ: A's rise at 1500 ps crosses in the last interval, the fall at 1000 ps later in
# the last interval, B's rise at 500 ps never.
set ::g_cA [g_curve rise 1500 A {0.60 0.77 0.93 1.13}]
set ::g_cB [g_curve fall 1000 A {0.53 0.67 0.87 1.07}]
set ::g_cC [g_curve rise 500 B {0.40 0.53 0.67 0.80}]
# A 3 x 3 transition table of the output's delay arc (index_1 slews, index_2 loads, corners
# all differ), every point within max_transition up to the loads the curves allow.
proc g_timing {{rise {}}} {
    set f [expr {$::g_maxtr / 1000.0}]
    if {$rise eq ""} { set rise {{0.2 0.5 0.9} {0.3 0.6 1.1} {0.4 0.7 1.2}} }
    dict create related_pin A index_1_ps {500 1000 1500} index_2_ff {20 80 200} \
        rise_transition [lmap r $rise {lmap v $r {expr {$v * 1000.0 * $f}}}] \
        fall_transition [lmap r {{0.25 0.55 0.95} {0.35 0.65 1.05} {0.45 0.75 1.15}} {lmap v $r {expr {$v * 1000.0 * $f}}}]
}

test grid-maxcap-1 {max_capacitance off the grid: the first crossing over three curves, in the last load interval of one, as the linear formula on that interval; the same in either order of the curves (min and max never change places)} -body {
    set want [g_load $::g_cA 2]
    set a [usfx::charlib::max_capacitance c X [list $::g_cA $::g_cB $::g_cC] $::g_maxtr 200 [list [g_timing]]]
    set b [usfx::charlib::max_capacitance c X [list $::g_cC $::g_cB $::g_cA] $::g_maxtr 200 [list [g_timing]]]
    list [expr {abs([dict get $a max_capacitance_ff] - $want) < 1e-9}] [expr {$a eq $b}] \
        [dict get $a max_capacitance_at] [expr {$want < [g_load $::g_cB 2]}]
} -result {1 1 {limit max_transition slew_ps 1500 edge rise related_pin A} 1}

test grid-maxcap-2 {one curve of three crosses first (the fall at 1000 ps, in a middle interval): it sets max_capacitance and is named, whichever place it has} -body {
    set cB [g_curve fall 1000 A {0.53 0.80 1.07 1.13}]
    set want [g_load $cB 1]
    lmap order [list [list $::g_cA $cB $::g_cC] [list $cB $::g_cC $::g_cA]] {
        set r [usfx::charlib::max_capacitance c X $order $::g_maxtr 200 [list [g_timing]]]
        list [expr {abs([dict get $r max_capacitance_ff] - $want) < 1e-9}] [dict get $r max_capacitance_at]
    }
} -result {{1 {limit max_transition slew_ps 1000 edge fall related_pin A}} {1 {limit max_transition slew_ps 1000 edge fall related_pin A}}}

test grid-maxcap-3 {a table point inside the limits (the 3 x 3 table's middle point) just past max_transition lowers max_capacitance just below its load and is named; just inside it does not} -body {
    set past [usfx::charlib::max_capacitance c X [list $::g_cA $::g_cB $::g_cC] $::g_maxtr 200 \
        [list [g_timing {{0.2 0.5 0.9} {0.3 1.001 1.1} {0.4 0.7 1.2}}]]]
    set in [usfx::charlib::max_capacitance c X [list $::g_cA $::g_cB $::g_cC] $::g_maxtr 200 \
        [list [g_timing {{0.2 0.5 0.9} {0.3 0.999 1.1} {0.4 0.7 1.2}}]]]
    list $past [dict get $in max_capacitance_at]
} -result {{max_capacitance_ff 79.999 max_capacitance_at {limit table slew_ps 1000 edge rise related_pin A load_ff 80}} {limit max_transition slew_ps 1500 edge rise related_pin A}}

test grid-maxcap-4 {the binding curve's last load just past max_transition gives a load just below it; just inside, the next curve's crossing, or the top when none reaches it} -body {
    set past [g_curve rise 1500 A {0.60 0.77 0.93 1.001}]
    set in [g_curve rise 1500 A {0.60 0.77 0.93 0.999}]
    set cC2 [g_curve fall 1000 A {0.40 0.53 0.67 0.80}]
    set r1 [usfx::charlib::max_capacitance c X [list $past $::g_cC] $::g_maxtr 200 [list [g_timing]]]
    set r2 [usfx::charlib::max_capacitance c X [list $in $::g_cB] $::g_maxtr 200 [list [g_timing]]]
    set r3 [usfx::charlib::max_capacitance c X [list $in $cC2] $::g_maxtr 160 [list [g_timing]]]
    list [expr {[dict get $r1 max_capacitance_ff] == [g_load $past 2]}] [expr {[dict get $r1 max_capacitance_ff] < 160}] \
        [expr {[dict get $r2 max_capacitance_ff] == [g_load $::g_cB 2]}] [dict get $r2 max_capacitance_at] $r3
} -result {1 1 1 {limit max_transition slew_ps 1000 edge fall related_pin A} {max_capacitance_ff 160.0 max_capacitance_at {limit index_2 load_ff 160}}}

test grid-maxcap-5 {a garbled transition table of the output's arc fails naming the arc and point, never read as within the limits: a missing row, a value left out, a non-numeric or infinite value, a missing table, an empty index} -body {
    set t [g_timing]
    set c [list $::g_cA $::g_cB $::g_cC]
    set cases [list \
        [dict replace $t rise_transition [lrange [dict get $t rise_transition] 0 1]] \
        [dict replace $t rise_transition [lreplace [dict get $t rise_transition] 1 1 {450 {} 1650}]] \
        [dict replace $t fall_transition [lreplace [dict get $t fall_transition] 0 0 {375 x 1425}]] \
        [dict replace $t rise_transition [lreplace [dict get $t rise_transition] 2 2 {600 1050 Inf}]] \
        [dict remove $t fall_transition] \
        [dict replace $t index_2_ff {}]]
    lmap bad $cases { g_error { usfx::charlib::max_capacitance c X $c $::g_maxtr 200 [list $bad] } }
} -result {{{USFX ARGS} {cell c output X: max_capacitance: arc A rise_transition has 2 rows, index_1 3 points}} {{USFX ARGS} {cell c output X: max_capacitance: arc A rise_transition at 1000 ps, 80 fF: not a number: ""}} {{USFX ARGS} {cell c output X: max_capacitance: arc A fall_transition at 500 ps, 80 fF: not a number: "x"}} {{USFX ARGS} {cell c output X: max_capacitance: arc A rise_transition at 1500 ps, 200 fF: not a number: "Inf"}} {{USFX ARGS} {cell c output X: max_capacitance: a delay arc has no fall_transition}} {{USFX ARGS} {cell c output X: max_capacitance: arc A has an empty index}}}

file delete [file join [tcltest::temporaryDirectory] grid-synthetic.lib]
cleanupTests
