# samplecmp.tcl -- the samples comparison of tests/flow-samples.test: what a fresh CI sample
# writes against samples/ci/, and its points, glitch runs and Liberty values against the
# full matrix's in samples/. Pure procs on texts, rows and read Liberties, sourced by
# flow-samples.test and by tests/repo-tolerance.test, which holds the verdicts at their edges (just
# past each side and each term fails, just inside passes; a garbled value fails naming
# it; one row, point or cell of many fails naming that item).
source [file join [file dirname [info script]] libread.tcl]

# The tolerance of a number written afresh against the committed one: 1e-3 of the
# committed value or 0.01 in the file's unit (ps, fF, nW, %), whichever is larger (the
# writers' formats are fixed; ngspice runs are deterministic on one machine, a few digits
# may move on another); glitch peaks (V) and holding resistances 1e-3 or 1e-4 (0.1 mV).
set ::sample_rel 1e-3
set ::sample_abs 0.01
set ::sample_glitch_abs 1e-4

# sample_cmp --
#   Purpose: the samples comparison's verdict on one value.
#   Arguments: a (written afresh), b (committed), abs (the absolute term; sample_abs by
#              default).
#   Result: "" when they agree: both finite numbers with |a - b| <= max(abs, sample_rel *
#           |b|), or both the same word (an empty cell is a word); else the reason:
#           "A != B" for two numbers, "\"A\" is not a finite number" for inf or nan on
#           either side, "\"A\" != \"B\"" otherwise.
proc sample_cmp {a b {abs ""}} {
    if {$abs eq ""} { set abs $::sample_abs }
    set num 0
    foreach v [list $a $b] {
        if {![string is double -strict $v]} continue
        if {[catch {expr {abs($v) < Inf}} fin] || !$fin} { return "\"$v\" is not a finite number" }
        incr num
    }
    if {$num == 2} {
        if {abs($a - $b) <= max($abs, $::sample_rel * abs($b))} { return "" }
        return "$a != $b"
    }
    if {$a eq $b} { return "" }
    return "\"$a\" != \"$b\""
}

# samecontent --
#   Purpose: two texts token by token: numbers by sample_cmp, other tokens exactly. The
#            job's wall time (report section 7) is a measured time that moves from run to
#            run and machine to machine; it is the one line left out.
#   Arguments: a (written afresh), b (committed).
#   Result: "" or the first difference, naming the token; an empty text is a difference.
proc samecontent {a b} {
    set a [regsub -all -line {^  wall time .*$} $a ""]
    set b [regsub -all -line {^  wall time .*$} $b ""]
    set re {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[^-+0-9.\s]+|\S}
    set ta [regexp -all -inline $re $a]
    set tb [regexp -all -inline $re $b]
    if {![llength $ta] || ![llength $tb]} { return "empty text" }
    if {[llength $ta] != [llength $tb]} { return "token count [llength $ta] != [llength $tb]" }
    set i 0
    foreach x $ta y $tb {
        set d [sample_cmp $x $y]
        if {$d ne ""} { return "token $i: $d" }
        incr i
    }
    return ""
}

# csv_rows --
#   Purpose: a points.csv as a dict. Arguments: path.
#   Result: point key {driver topology length_um victim_slew_ps aggressor_slew_ps
#           offset_ps direction edge} -> row dict (values as written).
proc csv_rows {path} {
    set lines [split [string trim [::sample_text $path]] \n]
    set head [split [lindex $lines 0] ,]
    set out [dict create]
    foreach line [lrange $lines 1 end] {
        set d [dict create]
        foreach k $head v [split $line ,] { dict set d $k $v }
        dict set out [lmap k {driver topology length_um victim_slew_ps aggressor_slew_ps offset_ps direction edge} {
            if {![dict exists $d $k]} { error "$path: no column $k" }
            dict get $d $k
        }] $d
    }
    return $out
}
# The columns that belong to a point alone (not to the fit).
set ::point_cols {delay_coupled_ps delay_sf0_ps delay_sf1_ps delay_sf2_ps delay_sf3_ps sf_exact delay_exact_ps noise}

# same_rows --
#   Purpose: keyed rows of a sample against the full matrix's, column by column
#            (sample_cmp).
#   Arguments: sample, full (dicts key -> row dict), cols, what (names a row: "point"),
#              abs (sample_cmp's absolute term), where ("of the full matrix" or the like).
#   Result: "" or the first row that is missing or differs, naming it and its column; a
#           sample without rows, or a row without a column, is a difference.
proc same_rows {sample full cols what abs where} {
    if {![dict size $sample]} { return "no ${what}s to compare" }
    dict for {k r} $sample {
        if {![dict exists $full $k]} { return "$what $k is not $where" }
        foreach col $cols {
            foreach {side row} [list sample $r full [dict get $full $k]] {
                if {![dict exists $row $col]} { return "$what $k: no $col in the $side" }
            }
            set d [sample_cmp [dict get $r $col] [dict get $full $k $col] $abs]
            if {$d ne ""} { return "$what $k: $col $d" }
        }
    }
    return ""
}

# rows_agree --
#   Purpose: the rows of a sample's points.csv (csv_rows) against the full matrix's.
#   Result: "" or the first point that is missing or differs in a point column.
proc rows_agree {sample full} {
    same_rows $sample $full $::point_cols point $::sample_abs "a point of the full matrix"
}

# keyed --
#   Purpose: a CSV file as a dict keyed by the values of some columns.
#   Arguments: path, keys (column names). Result: key values -> row dict.
proc keyed {path keys} {
    set out [dict create]
    foreach r [::csv_list $path] {
        dict set out [lmap k $keys {
            if {![dict exists $r $k]} { error "$path: no column $k" }
            dict get $r $k
        }] $r
    }
    return $out
}
# same_cols --
#   Purpose: glitch rows (keyed) of the CI sample against the full matrix's, in the given
#            columns, within 1e-3 or 1e-4 (sample_glitch_abs).
#   Result: "" or the first row that is missing or differs, naming it.
proc same_cols {sample full cols what} {
    same_rows $sample $full $cols $what $::sample_glitch_abs "one of the full matrix's"
}

# near --
#   Purpose: 1 when a agrees with b by sample_cmp (a garbled value never agrees), else 0.
proc near {a b} { expr {[sample_cmp $a $b] eq ""} }
# at --
#   Purpose: the position of x in an index (within rel 1e-6), or -1.
proc at {index x} {
    set k 0
    foreach v $index {
        if {abs($v - $x) <= 1e-6 * abs($x)} { return $k }
        incr k
    }
    return -1
}
# subset_disagreements --
#   Every value of the library sub that is not the value of the library full at the same
#   index points: list of "cell pin what: got X, full Y" (or a missing cell, pin, arc or
#   index point; a library without cells is one line saying so).
proc subset_disagreements {sub full} {
    if {![dict exists $sub cells] || ![dict size [dict get $sub cells]]} { return [list "no cells to compare"] }
    set bad {}
    dict for {cn c} [dict get $sub cells] {
        if {![dict exists $full cells $cn]} { lappend bad "cell $cn: not in the full Liberty"; continue }
        set fc [dict get $full cells $cn]
        foreach k {area_um2 cell_leakage_nw} {
            if {[dict exists $c $k] && ![near [dict get $c $k] [dict get $fc $k]]} {
                lappend bad "$cn $k: got [dict get $c $k], full [dict get $fc $k]"
            }
        }
        foreach l [dict get $c leakage] fl [dict get $fc leakage] {
            if {[dict get $l when] ne [dict get $fl when] || ![near [dict get $l value_nw] [dict get $fl value_nw]]} {
                lappend bad "$cn leakage [dict get $l when]: got [dict get $l value_nw], full [dict get $fl when] [dict get $fl value_nw]"
            }
        }
        foreach p [dict get $c pins] {
            set pn [dict get $p name]
            set fp [libread::pin_of $fc $pn]
            foreach k {capacitance_ff rise_capacitance_ff fall_capacitance_ff max_capacitance_ff} {
                if {[dict exists $p $k] && ![near [dict get $p $k] [dict get $fp $k]]} {
                    lappend bad "$cn $pn $k: got [dict get $p $k], full [dict get $fp $k]"
                }
            }
            foreach t [dict get $p timing] {
                set what "$cn $pn arc [dict get $t related_pin] [dict get $t timing_type]"
                set ft {}
                foreach x [dict get $fp timing] {
                    if {[dict get $x related_pin] eq [dict get $t related_pin]
                        && [dict get $x timing_type] eq [dict get $t timing_type]} { set ft $x }
                }
                if {$ft eq ""} { lappend bad "$what: not in the full Liberty"; continue }
                foreach k {timing_sense} {
                    if {[dict exists $t $k] && [dict get $t $k] ne [dict get $ft $k]} {
                        lappend bad "$what $k: [dict get $t $k], full [dict get $ft $k]"
                    }
                }
                set i2 [expr {[dict exists $t index_2_ff] ? "index_2_ff" : "index_2_ps"}]
                foreach tab {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
                    if {![dict exists $t $tab]} continue
                    set two [dict exists $t $i2]
                    foreach x [dict get $t index_1_ps] row [dict get $t $tab] {
                        set i [at [dict get $ft index_1_ps] $x]
                        if {$i < 0} { lappend bad "$what $tab: index_1 $x ps is no point of the full table"; continue }
                        if {!$two} {
                            set v [lindex [dict get $ft $tab] $i]
                            if {![near $row $v]} { lappend bad "$what $tab at $x: got $row, full $v" }
                            continue
                        }
                        foreach y [dict get $t $i2] v $row {
                            set j [at [dict get $ft $i2] $y]
                            if {$j < 0} { lappend bad "$what $tab: index_2 $y is no point of the full table"; continue }
                            set fv [lindex [dict get $ft $tab] $i $j]
                            if {![near $v $fv]} { lappend bad "$what $tab at $x, $y: got $v, full $fv" }
                        }
                    }
                }
            }
        }
    }
    return $bad
}
