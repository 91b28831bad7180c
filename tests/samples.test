# samples.test -- what a fresh CI sample writes against what samples/ holds.
#
# samples/ holds the small outputs of the full matrix (`bin/usfx run`); samples/ci/ those
# of the fixed CI sample (`bin/usfx run --sample ci`, the job the tests run). Two checks:
#  - the CI sample writes samples/ci/ again: the same text, numbers within a small
#    tolerance (the writers' formats are fixed; ngspice runs are deterministic on one
#    machine, a few digits may move on another). A regression shows here first.
#  - the CI sample's points are points of the full matrix: every row of its points.csv is
#    a row of samples/points.csv (same driver, length, slews, offset, direction, edge),
#    with the same coupled and folded delays, exact factor and noise class. (The fitted
#    factors differ: the sample fits one slew pair, the matrix four.)
source [file join [file dirname [info script]] common.tcl]

set J [::job]
proc readfile {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# samecontent --
#   Compare two texts token by token: numbers within rel 1e-3 (or abs 0.01), other tokens
#   exactly. Result: "" or the first difference.
proc samecontent {a b} {
    set re {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[^-+0-9.\s]+|\S}
    set ta [regexp -all -inline $re $a]
    set tb [regexp -all -inline $re $b]
    if {[llength $ta] != [llength $tb]} { return "token count [llength $ta] != [llength $tb]" }
    set i 0
    foreach x $ta y $tb {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {abs($x - $y) > max(0.01, 1e-3 * abs($y))} { return "token $i: $x != $y" }
        } elseif {$x ne $y} {
            return "token $i: \"$x\" != \"$y\""
        }
        incr i
    }
    return ""
}

foreach name {usfx_sky130_fd_sc_hd__tt_025C_1v80.lib usfx_pin_nets.v usfx_pin_nets_max.spef
              usfx_pin_nets_min.spef usfx_pin_nets.sdf points.csv switch_factors.csv report.txt} {
    test samples-ci-$name "the CI sample writes samples/ci/$name again" -body {
        samecontent [readfile [file join [dict get $J out] $name]] \
            [readfile [file join $::usfx_root samples ci $name]]
    } -result {}
}

# A points.csv as a dict: point key -> row dict.
proc csv_rows {path} {
    set lines [split [string trim [readfile $path]] \n]
    set head [split [lindex $lines 0] ,]
    set out [dict create]
    foreach line [lrange $lines 1 end] {
        set d [dict create]
        foreach k $head v [split $line ,] { dict set d $k $v }
        dict set out [lmap k {driver length_um victim_slew_ps aggressor_slew_ps offset_ps direction edge} {dict get $d $k}] $d
    }
    return $out
}
# The columns that belong to a point alone (not to the fit), and their tolerance.
set ::point_cols {delay_coupled_ps delay_sf0_ps delay_sf1_ps delay_sf2_ps delay_sf3_ps sf_exact delay_exact_ps noise}

# rows_agree --
#   The rows of a sample's points.csv against the full matrix's: "" or the first that is
#   missing or differs (numbers within rel 1e-3 or abs 0.01).
proc rows_agree {sample full} {
    set n 0
    dict for {k r} $sample {
        if {![dict exists $full $k]} { return "point $k is not a point of the full matrix" }
        foreach col $::point_cols {
            set a [dict get $r $col]
            set b [dict get $full $k $col]
            if {[string is double -strict $a] && [string is double -strict $b]} {
                if {abs($a - $b) > max(0.01, 1e-3 * abs($b))} { return "point $k: $col $a != $b" }
            } elseif {$a ne $b} {
                return "point $k: $col \"$a\" != \"$b\""
            }
        }
        incr n
    }
    return ""
}

test samples-matrix-1 {every point of the CI sample is a point of the full matrix (samples/points.csv), with the same delays, exact factor and noise class} -body {
    set s [csv_rows [dict get $J files points]]
    set f [csv_rows [file join $::usfx_root samples points.csv]]
    list [expr {[dict size $s] > 0}] [rows_agree $s $f]
} -result {1 {}}

test samples-matrix-2 {the comparison sees a moved delay, a changed noise class and a point the matrix lacks} -body {
    set f [dict create {d 1 2 3 4 opposite rise} {delay_coupled_ps 100.0 delay_sf0_ps 1 delay_sf1_ps 1 delay_sf2_ps 1 delay_sf3_ps 1 sf_exact 1 delay_exact_ps "" noise 0}]
    set a [dict create {d 1 2 3 4 opposite rise} {delay_coupled_ps 100.2 delay_sf0_ps 1 delay_sf1_ps 1 delay_sf2_ps 1 delay_sf3_ps 1 sf_exact 1 delay_exact_ps "" noise 0}]
    set b [dict create {d 1 2 3 4 opposite rise} {delay_coupled_ps 100.0 delay_sf0_ps 1 delay_sf1_ps 1 delay_sf2_ps 1 delay_sf3_ps 1 sf_exact 1 delay_exact_ps "" noise 1}]
    set c [dict create {d 1 2 3 5 opposite rise} {delay_coupled_ps 100.0}]
    list [rows_agree $f $f] [rows_agree $a $f] [rows_agree $b $f] [rows_agree $c $f]
} -result {{} {point d 1 2 3 4 opposite rise: delay_coupled_ps 100.2 != 100.0} {point d 1 2 3 4 opposite rise: noise 1 != 0} {point d 1 2 3 5 opposite rise is not a point of the full matrix}}

test samples-matrix-3 {samples/ holds the full matrix: every driver at two lengths, the training pairs and the held-out pair} -body {
    set f [csv_rows [file join $::usfx_root samples points.csv]]
    set nets [dict create]
    set pairs [dict create]
    dict for {k r} $f {
        dict set nets [lrange $k 0 1] 1
        dict set pairs [lrange $k 2 3] 1
    }
    set per [dict create]
    dict for {n -} $nets { dict incr per [lindex $n 0] }
    list [dict keys $per] [lsort -unique [dict values $per]] [lsort [dict keys $pairs]]
} -result {{lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} 2 {{150.0 100.0} {400.0 20.0} {400.0 300.0} {50.0 20.0} {50.0 300.0}}}

test samples-compare-1 {the comparison sees a changed number and a changed word} -body {
    list [samecontent "a 1.000 b" "a 1.000 b"] [samecontent "a 100.2 b" "a 100.0 b"] \
        [samecontent "a 1.000 c" "a 1.000 b"] [samecontent "x 20.009" "x 20.0"]
} -result {{} {token 1: 100.2 != 100.0} {token 2: "c" != "b"} {}}
cleanupTests
