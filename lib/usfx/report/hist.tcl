# hist.tcl -- histograms of each switch-factor (SF) method's error at the coupled
# extremes: one count per fixed error bin, per view, driver and method, as report text
# and as the gnuplot script of a figure. Pure procs; usfx::plot::histograms writes the
# data and runs gnuplot.
#
# The error of a method at a point is 100 * (method delay - coupled delay) / coupled
# delay, in %, signed: negative is optimistic for setup, positive optimistic for hold.

package require usfx::util
package require usfx::study
package require usfx::cells
# usfx::report requires this package; usfx::hist::text requires it back when it runs
# (for usfx::report::table), not here, so that neither load waits on the other.

namespace eval ::usfx::hist {
    # Method name -> its points.csv column (ps), in the one order of tables and plots.
    variable methods {
        SF=0 delay_sf0_ps SF=1 delay_sf1_ps SF=2 delay_sf2_ps SF=3 delay_sf3_ps
        {SF exact} delay_exact_ps {SF fitted} delay_fit_ps
    }
    # Bin edges (%): 11 edges, 12 bins; the ends are open.
    variable edges {-50 -20 -10 -5 0 5 10 20 50 100 200}
    # Each method's line in a plot: colour (apart on white, no yellow), dash type (dt 1
    # solid, the others real dashes with the terminal's dashed option), point type.
    variable styles {
        SF=0         {colour #0072b2 dt 2 pt 4}
        SF=1         {colour #009e73 dt 3 pt 6}
        SF=2         {colour #d55e00 dt 4 pt 8}
        SF=3         {colour #cc79a7 dt 5 pt 12}
        {SF exact}   {colour #e69f00 dt (18,6) pt 2}
        {SF fitted}  {colour #000000 dt 1 pt 7}
    }
    # The words of each view's heading: which delay a slew pair keeps, and the sign of
    # an optimistic error.
    variable words {
        setup {keeps "the largest" sign "negative = optimistic for setup"}
        hold  {keeps "the smallest" sign "positive = optimistic for hold"}
    }
}

# usfx::hist::methods --
#   Purpose: the methods compared with the coupled runs. Pure.
#   Arguments: none.
#   Result: dict method name -> row column (delay in ps), in the fixed order
#           SF=0, SF=1, SF=2, SF=3, SF exact, SF fitted.
proc ::usfx::hist::methods {} {
    variable methods
    return [list {*}$methods]
}

# usfx::hist::bins --
#   Purpose: the fixed bin edges of the error histograms. Pure.
#   Arguments: none.
#   Result: list of 11 increasing edges (%); they make 12 bins, the first below -50 and
#           the last at or above 200.
proc ::usfx::hist::bins {} {
    variable edges
    return $edges
}

# usfx::hist::bin_labels --
#   Purpose: one label per bin, in bin order. Pure.
#   Arguments: none.
#   Result: list of 12 labels (%): "< -50", "-50..-20", ..., "100..200", ">= 200".
proc ::usfx::hist::bin_labels {} {
    set e [bins]
    set out [list "< [lindex $e 0]"]
    foreach lo [lrange $e 0 end-1] hi [lrange $e 1 end] { lappend out "$lo..$hi" }
    lappend out ">= [lindex $e end]"
    return $out
}

# usfx::hist::bin_of --
#   Purpose: the bin of one value: the first bin whose upper edge is above it (a value
#            on an edge goes to the upper bin). Pure.
#   Arguments: v (%, a finite number).
#   Result: bin index 0..11; {USFX ARGS} for a value that is not a number.
proc ::usfx::hist::bin_of {v} {
    if {![::usfx::finite $v]} { ::usfx::fail ARGS "hist: error \"$v\" is not a number" }
    set e [bins]
    set i 0
    while {$i < [llength $e] && $v >= [lindex $e $i]} { incr i }
    return $i
}

# usfx::hist::counts --
#   Purpose: how many values fall in each bin. Pure.
#   Arguments: values (list of errors, %).
#   Result: list of 12 counts, in bin order.
proc ::usfx::hist::counts {values} {
    set out [lrepeat [expr {[llength [bins]] + 1}] 0]
    foreach v $values {
        set i [bin_of $v]
        lset out $i [expr {[lindex $out $i] + 1}]
    }
    return $out
}

# usfx::hist::worst --
#   Purpose: the error largest by size, with its sign. Pure.
#   Arguments: values (list of errors, %).
#   Result: that value, or "" for an empty list.
proc ::usfx::hist::worst {values} {
    set w ""
    foreach v $values { set w [::usfx::fit::worse $w $v] }
    return $w
}

# usfx::hist::errors --
#   Purpose: each method's signed error at each slew pair's extreme (usfx::hist::extremes:
#            the largest coupled delay for setup, the smallest for hold), training and
#            held-out pairs both, per driver in each topology. Pure.
#   Arguments: job (the job dict: drivers, topologies, base_topology, measure), rows
#              (points.csv row dicts with their view and topology).
#   Result: dict view -> key -> method -> list of errors (%), 100 * (method delay -
#           coupled) / coupled; a method value that is the empty string (no value) is
#           left out. Views setup then hold; keys in the job's topology order, drivers in
#           the job's order within each, only those with rows: the driver for the base
#           topology, {driver topology} for the others; every method of
#           usfx::hist::methods under each key.
proc ::usfx::hist::errors {job rows} {
    set ext [extremes $job $rows]
    set out [dict create]
    foreach view {setup hold} {
        foreach topo [dict keys [dict get $job topologies]] {
            foreach drv [dict get $job drivers] {
                set mine [lmap r $ext {
                    expr {[dict get $r view] eq $view && [dict get $r driver] eq $drv
                          && [dict get $r topology] eq $topo ? $r : [continue]}
                }]
                if {![llength $mine]} continue
                set key [expr {$topo eq [dict get $job base_topology] ? $drv : [list $drv $topo]}]
                dict for {m col} [methods] {
                    dict set out $view $key $m [method_errors $mine $col]
                }
            }
        }
    }
    return $out
}

# usfx::hist::label -- a key of usfx::hist::errors in words: the driver's short name,
#   with its topology when it is not the base. Pure.
proc ::usfx::hist::label {key} {
    lassign $key drv topo
    return [string trim "[::usfx::cells::short $drv] $topo"]
}

# usfx::hist::extremes --
#   Purpose: the row each slew pair keeps: the study's one rule for a pair's extreme over
#            rows (usfx::study::extreme_rows: the non-noise rows grouped by driver,
#            topology, length, edge, direction and slew pair, each group's row at its
#            view's extreme coupled delay, the largest for setup, the smallest for hold;
#            the first such row on a tie). Pure.
#   Arguments: job (measure), rows (row dicts with their view and topology).
#   Result: list of rows, one per slew pair, in the order the pairs first appear.
proc ::usfx::hist::extremes {job rows} {
    return [::usfx::study::extreme_rows $job $rows]
}

# usfx::hist::method_errors --
#   Purpose: one method's signed errors over rows. Pure.
#   Arguments: rows (row dicts), col (the method's delay column, ps).
#   Result: list of errors (%), rows whose column is the empty string left out.
proc ::usfx::hist::method_errors {rows col} {
    set out {}
    foreach r $rows {
        set d [dict get $r $col]
        if {$d eq ""} continue
        set c [dict get $r delay_coupled_ps]
        lappend out [::usfx::error_pct $d $c "method errors: $col"]
    }
    return $out
}

# usfx::hist::heading --
#   Purpose: the line above one view's table. Pure.
#   Arguments: job, view (setup | hold).
#   Result: one line of text, with its newline.
proc ::usfx::hist::heading {job view} {
    variable words
    set w [dict get $words $view]
    return "  $view view ([::usfx::study::rule $job $view direction] switching, [dict get $w keeps]\
        [::usfx::study::rule $job $view crossing] crossing per slew pair): signed error of each method at the\
        extreme, % ([dict get $w sign])\n"
}

# usfx::hist::text --
#   Purpose: the report text of the histograms: per view a heading and a table, one row
#            per driver and method: the number of slew pairs, the count in each bin and
#            the worst error (largest by size, signed, %, 1 decimal; "-" without
#            values). Pure.
#   Arguments: job, rows (points.csv row dicts).
#   Result: text.
proc ::usfx::hist::text {job rows} {
    package require usfx::report
    set header [concat {driver method n} [bin_labels] worst_pct]
    set out ""
    dict for {view bydrv} [errors $job $rows] {
        set t {}
        dict for {key bym} $bydrv {
            dict for {m errs} $bym {
                set w [worst $errs]
                lappend t [concat [list [label $key] $m [llength $errs]] [counts $errs] \
                    [list [expr {$w eq "" ? "-" : [::usfx::fmt 1 $w]}]]]
            }
        }
        append out [heading $job $view] [::usfx::report::table $header $t]
    }
    return $out
}

# usfx::hist::data --
#   Purpose: the data file of one panel: one line per bin, the bin index then the count
#            of each method. Pure.
#   Arguments: bym (dict method -> list of errors, %).
#   Result: text: a comment line naming the columns, then 12 lines.
proc ::usfx::hist::data {bym} {
    set out "# bin_index [join [lmap m [dict keys $bym] {string map {{ } _} $m}] { }] (slew pairs per bin)\n"
    set cols [lmap errs [dict values $bym] {counts $errs}]
    set n [llength [bin_labels]]
    for {set i 0} {$i < $n} {incr i} {
        append out [join [concat $i [lmap c $cols {lindex $c $i}]] " "]\n
    }
    return $out
}

# usfx::hist::quote --
#   Purpose: a gnuplot single-quoted string (a quote inside doubled). Pure.
#   Arguments: s (text). Result: the quoted string.
proc ::usfx::hist::quote {s} {
    return '[string map {' ''} $s]'
}

# usfx::hist::line --
#   Purpose: the plot clause of one method's counts in a panel. Pure.
#   Arguments: data (path of the panel's data file), col (its column, 2 for the first
#              method), m (method name).
#   Result: the clause; {USFX ARGS} for a method without a style.
proc ::usfx::hist::line {data col m} {
    variable styles
    if {![dict exists $styles $m]} { ::usfx::fail ARGS "hist: no plot style for method \"$m\"" }
    set s [dict get $styles $m]
    return "[quote $data] using 1:$col with linespoints lw 2 lc rgb '[dict get $s colour]'\
        dt [dict get $s dt] pt [dict get $s pt] ps 1.2 title [quote $m]"
}

# usfx::hist::script --
#   Purpose: the gnuplot script of one figure: two columns of panels, one per driver,
#            each the number of slew pairs per error bin, one line per method. Pure.
#   Arguments: png (output path), title, panels (list of dicts: title, data (path of the
#              data file, see usfx::hist::data), methods (names, in the data's column
#              order)).
#   Result: script text. The height is 300 px per row of panels, 500 at least.
proc ::usfx::hist::script {png title panels} {
    set r [expr {max(1, ([llength $panels] + 1) / 2)}]
    set s "set terminal pngcairo size 1400,[expr {max(500, 300 * $r)}] font ',9' noenhanced dashed\n"
    append s "set output [quote $png]\nset multiplot layout $r,2 title [quote $title]\n"
    append s "set xlabel 'error against the coupled extreme (%)'\nset ylabel 'slew pairs'\n"
    set i -1
    set tics [lmap l [bin_labels] {string cat [quote $l] " " [incr i]}]
    # Head room above the data for the key, which sits inside, top right.
    append s "set xrange \[-0.5:[expr {$i + 0.5}]\]\nset yrange \[0:*\]\nset offsets 0, 0, graph 0.7, 0\n"
    append s "set xtics rotate by -30 left ([join $tics {, }])\n"
    append s "set key inside top right font ',8' samplen 4 spacing 0.9 box opaque\nset grid\n"
    foreach p $panels {
        set col 1
        set plots [lmap m [dict get $p methods] {line [dict get $p data] [incr col] $m}]
        append s "set title [quote [dict get $p title]]\nplot [join $plots {, }]\n"
    }
    append s "unset multiplot\n"
    return $s
}

package provide usfx::hist 0.1
