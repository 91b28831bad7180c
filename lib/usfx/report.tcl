# report.tcl -- points.csv and report.txt of the main job. Formatting only: fixed column
# order and number formats.

package require usfx::util
package require usfx::wire

namespace eval ::usfx::report {
    # points.csv: column name and number of decimals ("" for words and integers).
    variable columns {
        driver "" length_um 1 victim_slew_ps 1 aggressor_slew_ps 1 offset_ps 1
        direction "" edge "" delay_coupled_ps 2 delay_sf0_ps 2 delay_sf1_ps 2
        delay_sf2_ps 2 delay_sf3_ps 2 sf_exact 4 delay_exact_ps 2 sf_fit 3
        delay_fit_ps 2 heldout "" noise ""
    }
}

# usfx::report::points_text --
#   Purpose: the CSV of the coupled points, one row per point. Pure.
#   Arguments: driver (victim driver cell), rows (row dicts from usfx::study::run).
#   Result: CSV text with a header line. An empty delay_exact_ps means the exact factor
#           is below what a folded wire can carry (a node capacitance would be <= 0).
proc ::usfx::report::points_text {driver rows} {
    variable columns
    set out [join [dict keys $columns] ,]\n
    foreach r $rows {
        set cells {}
        dict for {col digits} $columns {
            set v [expr {$col eq "driver" ? $driver : [dict get $r $col]}]
            if {$digits ne "" && $v ne ""} { set v [::usfx::fmt $digits $v] }
            lappend cells $v
        }
        append out [join $cells ,]\n
    }
    return $out
}

# usfx::report::write_points -- write points.csv; returns the path.
proc ::usfx::report::write_points {path result} {
    return [::usfx::write_text $path [::usfx::report::points_text \
        [dict get $result job victim_driver] [dict get $result study rows]]]
}


# usfx::report::table --
#   Purpose: a plain text table with right-aligned columns. Pure.
#   Arguments: header (list), rows (list of lists).
proc ::usfx::report::table {header rows} {
    set w [lmap h $header {string length $h}]
    foreach r $rows {
        set i 0
        foreach c $r {
            lset w $i [expr {max([lindex $w $i], [string length $c])}]
            incr i
        }
    }
    set line {}
    foreach h $header x $w { lappend line [format "%${x}s" $h] }
    set out "  [join $line {  }]\n"
    foreach r $rows {
        set line {}
        foreach c $r x $w { lappend line [format "%${x}s" $c] }
        append out "  [join $line {  }]\n"
    }
    return $out
}

# usfx::report::histogram --
#   Purpose: a text histogram of values in fixed bins. Pure.
#   Arguments: values, edges (bin edges, increasing), unit (for labels).
#   Result: one line per bin, with the count and a bar (40 characters for the fullest
#           bin); values outside go to the end bins.
proc ::usfx::report::histogram {values edges unit} {
    set n [expr {[llength $edges] + 1}]
    set counts [lrepeat $n 0]
    foreach v $values {
        set i 0
        while {$i < [llength $edges] && $v >= [lindex $edges $i]} { incr i }
        lset counts $i [expr {[lindex $counts $i] + 1}]
    }
    set out ""
    set top [tcl::mathfunc::max {*}$counts]
    for {set i 0} {$i < $n} {incr i} {
        set lo [expr {$i == 0 ? "" : [lindex $edges [expr {$i - 1}]]}]
        set hi [expr {$i == $n - 1 ? "" : [lindex $edges $i]}]
        set label [expr {$lo eq "" ? "< $hi" : ($hi eq "" ? ">= $lo" : "$lo .. $hi")}]
        set bar [expr {$top > 0 ? int(round(40.0 * [lindex $counts $i] / $top)) : 0}]
        append out [format "  %16s %s  %4d %s\n" $label $unit [lindex $counts $i] \
            [string repeat # $bar]]
    }
    return $out
}

# usfx::report::method_errors --
#   Purpose: each method's error against the coupled delay, over the non-noise points of
#            one direction. Pure.
#   Result: list of rows {method n mean_abs_pct max_abs_pct mean_signed_pct}.
proc ::usfx::report::method_errors {rows direction} {
    set out {}
    foreach {method col} {sf=0 delay_sf0_ps sf=1 delay_sf1_ps sf=2 delay_sf2_ps sf=3 delay_sf3_ps
                          exact delay_exact_ps fitted delay_fit_ps} {
        set errs {}
        foreach r $rows {
            if {[dict get $r direction] ne $direction || [dict get $r noise]} continue
            if {[dict get $r $col] eq ""} continue
            set c [dict get $r delay_coupled_ps]
            lappend errs [expr {100.0 * ([dict get $r $col] - $c) / $c}]
        }
        if {![llength $errs]} {
            lappend out [list $method 0 - - -]
            continue
        }
        set sa 0.0; set ss 0.0; set mx 0.0
        foreach e $errs { set sa [expr {$sa + abs($e)}]; set ss [expr {$ss + $e}]; set mx [expr {max($mx, abs($e))}] }
        set n [llength $errs]
        lappend out [list $method $n [::usfx::fmt 1 [expr {$sa / $n}]] [::usfx::fmt 1 $mx] [::usfx::fmt 1 [expr {$ss / $n}]]]
    }
    return $out
}

# usfx::report::extremes --
#   Purpose: the row each view must bound, one per slew pair: the largest coupled delay of
#            the opposite-direction rows, the smallest of the same-direction rows, noise
#            rows left out. Pure.
proc ::usfx::report::extremes {rows} {
    set best [dict create]
    foreach r $rows {
        if {[dict get $r noise]} continue
        set k [list [dict get $r length_um] [dict get $r edge] [dict get $r direction] \
            [dict get $r victim_slew_ps] [dict get $r aggressor_slew_ps]]
        set c [dict get $r delay_coupled_ps]
        if {![dict exists $best $k]
            || ([dict get $r direction] eq "opposite" ? $c > [dict get $best $k delay_coupled_ps]
                                                      : $c < [dict get $best $k delay_coupled_ps])} {
            dict set best $k $r
        }
    }
    return [dict values $best]
}

# usfx::report::report_text --
#   Purpose: the short text report of a main job. Pure.
proc ::usfx::report::report_text {r} {
    set job [dict get $r job]
    set study [dict get $r study]
    set rows [dict get $study rows]
    set th [dict get $r thresholds]
    set out "Usfx report: coupling (switch) factors on a macro pin net\n"
    append out "kit [dict get $r kit], corner [dict get $r corner]; thresholds from the kit's Liberty header:\n"
    append out "  delay [::usfx::fmt 0 [dict get $th delay_pct_rise]]%, slew [::usfx::fmt 0 [dict get $th slew_lower_pct_rise]]-[::usfx::fmt 0 [dict get $th slew_upper_pct_rise]]%, slew derate [::usfx::fmt 2 [dict get $th slew_derate]]\n"
    append out "net: [dict get $job victim_driver] -> [dict get $job layer] over [dict get $job under], [dict get $job segments] pi segments -> [dict get $job receiver]\n"
    append out "aggressor: [dict get $job aggressor_driver] on a parallel wire at minimum spacing, same side\n\n"

    append out "1. Layout (Magic extraction with parasitic capacitance; Netgen LVS against the kit)\n"
    set t {}
    dict for {c e} [dict get $r cells] {
        lappend t [list $c [dict get $e devices] [dict get $e cap_count] [::usfx::fmt 3 [dict get $e area_um2]] [dict get $e lvs]]
    }
    append out [::usfx::report::table {cell transistors parasitic_caps area_um2 lvs} $t]\n

    append out "2. Wire (per unit length)\n"
    foreach line [::usfx::wire::derivation [dict get $r perunit]] { append out "  $line\n" }
    append out \n

    append out "3. Cell models ([file tail [dict get $r files liberty]]; OpenSTA reads it clean; Yosys maps designs/andnot_or_latch.v)\n"
    set t {}
    foreach c [dict get $r liberty cells] {
        foreach p [dict get $c pins] {
            if {[dict get $p direction] eq "input"} {
                lappend t [list [dict get $c name] [dict get $p name] input \
                    [::usfx::fmt 3 [dict get $p capacitance_ff]] - -]
            } else {
                set mc [expr {[dict exists $p max_capacitance_ff] ? [::usfx::fmt 2 [dict get $p max_capacitance_ff]] : "-"}]
                set senses [lmap tm [dict get $p timing] {string cat [dict get $tm related_pin] ":" [dict get $tm timing_sense]}]
                lappend t [list [dict get $c name] [dict get $p name] output - $mc [expr {[llength $senses] ? [join $senses] : "-"}]]
            }
        }
    }
    append out [::usfx::report::table {cell pin dir cap_ff max_cap_ff arcs} $t]
    append out "  Yosys cells: [dict get $r yosys cells]\n\n"

    append out "4. Fitted switch factors (one per net, view and edge; least squares on the training points)\n"
    set t {}
    dict for {len v} [dict get $study fits] {
        dict for {view e} $v {
            dict for {edge f} $e {
                lappend t [list $len $view $edge [::usfx::fmt 3 [dict get $f factor]] \
                    [::usfx::fmt 2 [dict get $f rms_pct]] [::usfx::fmt 2 [dict get $f worst_pct]] \
                    [expr {[dict get $f at_bound] ? "yes" : "no"}]]
            }
        }
    }
    append out [::usfx::report::table {length_um view edge factor rms_pct worst_pct at_bound} $t]
    append out "  SPEF: max view folds the larger setup factor of the two edges, min view the smaller hold factor.\n"
    dict for {len f} [dict get $study spef_factors] {
        append out "    $len um: max [::usfx::fmt 3 [dict get $f max]], min [::usfx::fmt 3 [dict get $f min]]\n"
    }
    append out "  at_bound = yes: the best factor is the lowest a folded wire can carry (Cg + k*Cc > 0 at\n"
    append out "  every node, k >= [::usfx::fmt 3 [lindex [dict get $study ks] 0]]); the coupled delays want less.\n\n"

    set nc [llength $rows]
    set nn [llength [lmap x $rows {expr {[dict get $x noise] ? 1 : [continue]}}]]
    set ext [::usfx::report::extremes $rows]
    append out "5. Methods against the coupled runs ($nc coupled points, $nn of them noise and left out)\n"
    append out "  At each slew pair's extreme offset (the delay a view must bound; [llength $ext] pairs):\n"
    foreach d {opposite same} {
        append out "  $d direction (delay = [expr {$d eq "opposite" ? "last" : "first"}] 50% crossing at the receiver pin)\n"
        append out [::usfx::report::table {method pairs mean_abs_pct max_abs_pct mean_signed_pct} \
            [::usfx::report::method_errors $ext $d]]
    }
    append out "  Over every offset run (the search runs many offsets far from the extreme):\n"
    foreach d {opposite same} {
        append out "  $d direction\n"
        append out [::usfx::report::table {method points mean_abs_pct max_abs_pct mean_signed_pct} \
            [::usfx::report::method_errors $rows $d]]
    }
    append out "  Fitted factor, error of the fitted fold against each coupled point's delay (%),\n"
    append out "  opposite direction: points at the extreme offsets are the ones the setup view must bound.\n"
    set errs {}
    foreach x $rows {
        if {[dict get $x direction] ne "opposite" || [dict get $x noise]} continue
        lappend errs [expr {100.0 * ([dict get $x delay_fit_ps] - [dict get $x delay_coupled_ps]) / [dict get $x delay_coupled_ps]}]
    }
    append out [::usfx::report::histogram $errs {-5 0 5 10 20 40 80} %]\n

    set ub [dict get $study unbracketed]
    append out "  Offset search: [expr {[llength $ub] ? "[llength $ub] slew pairs end with their extreme at the edge of the offsets run:" : "every slew pair's extreme is bracketed by the offsets run."}]\n"
    foreach u $ub { append out "    $u\n" }
    append out \n
    append out "6. Held-out check (fitted factors at slews and offsets the fit never saw)\n"
    set t {}
    foreach c [dict get $study heldout] {
        lappend t [list [dict get $c length_um] [dict get $c edge] [dict get $c view] \
            [::usfx::fmt 1 [dict get $c victim_slew_ps]] [::usfx::fmt 1 [dict get $c aggressor_slew_ps]] \
            [::usfx::fmt 3 [dict get $c factor]] [::usfx::fmt 1 [dict get $c coupled_ps]] \
            [::usfx::fmt 1 [dict get $c model_ps]] \
            [::usfx::fmt 1 [expr {100.0 * ([dict get $c model_ps] - [dict get $c coupled_ps]) / [dict get $c coupled_ps]}]]]
    }
    append out [::usfx::report::table {length_um edge view vslew_ps aslew_ps factor coupled_ps model_ps err_pct} $t]\n

    append out "  Plots: setup_delay_vs_offset.png, hold_delay_vs_offset.png (the coupled delay of the\n"
    append out "  slowest victim and fastest aggressor input against offset, with the folded delays).\n\n"
    append out "7. Models against the coupled extremes (SDF: folded runs; OpenSTA: Liberty + SPEF)\n"
    set t {}
    foreach p [dict get $study paths] {
        set len [dict get $p length_um]
        set tri [dict get $p triple]
        set a [dict get $r sta $tri $len ${tri}_[dict get $p edge]]
        set c [dict get $p coupled_ps]
        lappend t [list $len [dict get $p edge] $tri [::usfx::fmt 1 $c] [::usfx::fmt 1 [dict get $p sdf_ps]] \
            [::usfx::fmt 1 [expr {100.0 * ([dict get $p sdf_ps] - $c) / $c}]] [::usfx::fmt 1 $a] \
            [::usfx::fmt 1 [expr {100.0 * ($a - $c) / $c}]]]
    }
    append out [::usfx::report::table {length_um edge view coupled_ps sdf_ps sdf_err_pct sta_ps sta_err_pct} $t]\n

    append out "8. Figures\n"
    set t {}
    dict for {f v} [dict get $r figures] {
        lappend t [list $f [expr {[dict get $v pass] ? "met" : "NOT MET"}] \
            [::usfx::fmt 1 [dict get $v worst_pct]] [dict get $v limit]]
    }
    append out [::usfx::report::table {figure status worst_pct limit} $t]
    append out "  Figures not met are rows of GAPS (the project's gap list).\n"
    return $out
}

# usfx::report::write_report -- write report.txt; returns the path.
proc ::usfx::report::write_report {path result} {
    return [::usfx::write_text $path [::usfx::report::report_text $result]]
}

package provide usfx::report 0.1
