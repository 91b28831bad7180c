# study-paper.test -- the paper's Tables 2 and 3 re-run (usfx::paper): the document read, not
# retyped (a copy without a table is an error), the rows a job selects, the CI sample's
# re-run rows against the test's own decks of the same lines, and the report's section.
source [file join [file dirname [info script]] common.tcl]
package require usfx::paper
package require usfx::config

proc pp_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
set ::doc_text [readfile [file join $::usfx_shared references seeds kahng-muddu-sarto-switch-factor-coupled-rc.txt]]

test paper-parse-1 {the document's Table 1 (four circuits, the load of circuit 4 its own), Table 2 (seven rows, one aggressor, both sides) and Table 3 (six rows, two aggressors)} -body {
    set d [usfx::paper::parse $::doc_text]
    set c [dict get $d circuits]
    set t2 [lmap r [dict get $d rows] {expr {[dict get $r table] == 2 ? $r : [continue]}}]
    set t3 [lmap r [dict get $d rows] {expr {[dict get $r table] == 3 ? $r : [continue]}}]
    list [dict keys $c] [expr {[dict get $c 4 cl_ff] != [dict get $c 1 cl_ff]}] [llength $t2] [llength $t3] \
        [lsort -unique [lmap r $t2 {dict get $r aggressors}]] [lsort -unique [lmap r $t3 {dict get $r aggressors}]] \
        [lsort -unique [lmap r [dict get $d rows] {dict get $r side}]]
} -result {{1 2 3 4} 1 7 6 1 2 {far near}}

# The same numbers read a second way here: a table's rows are the document's lines that
# begin with the circuit number and a driver location.
test paper-parse-2 {every row's numbers are the document's own line, read again here} -body {
    set d [usfx::paper::parse $::doc_text]
    set bad {}
    foreach r [dict get $d rows] {
        set want "[dict get $r circuit]\t[dict get $r driver_loc]\t[dict get $r victim_slew_ps]/[dict get $r aggressor_slew_ps]\t[dict get $r paper_coupled_ps]\t[dict get $r paper_sf1_ps]\t[dict get $r paper_sf2_ps]\t[dict get $r paper_sf3_ps]"
        if {[string first $want $::doc_text] < 0} { lappend bad $want }
    }
    dict for {n c} [dict get $d circuits] {
        set line [lsearch -inline -regexp [split $::doc_text \n] "^$n\\*?\\t[dict get $c width_um]\\t"]
        if {[lrange [split $line \t] 4 6] ne [list [dict get $c r_ohm] [dict get $c cg_ff] [dict get $c cc_ff]]} { lappend bad "circuit $n" }
    }
    set bad
} -result {}

test paper-parse-3 {a copy without Table 3, with Table 2's columns renamed, or without the loads is an error naming what is missing, never a pass} -body {
    set a [regsub {Circuits\tDriver Loc\.} $::doc_text {Circuit list} t3]
    set b [regsub {Coupled RC\tSF=1} $::doc_text {Coupled\tSF1} t2]
    set c [regsub {C_L = 91.5\$? fF due to} $::doc_text {C_L due to} tl]
    list $a $b $c [pp_error {usfx::paper::parse $t3}] [lindex [pp_error {usfx::paper::parse $t2}] 1] \
        [lindex [pp_error {usfx::paper::parse $tl}] 1]
} -result [list 1 1 1 {{USFX REF} {paper "On Switch Factor Based Analysis of Coupled RC Interconnects": no Table 3}} \
    {paper "On Switch Factor Based Analysis of Coupled RC Interconnects": Table 2's columns are not Coupled RC, SF=1, SF=2, SF=3} \
    {paper "On Switch Factor Based Analysis of Coupled RC Interconnects": Table 1's caption gives no C_L for all cases}]

test paper-select-1 {a job's rows: all, or row numbers per table; a row a table does not have is refused} -body {
    set d [usfx::paper::parse $::doc_text]
    list [llength [usfx::paper::select $d {table2 all table3 all}]] \
        [lmap r [usfx::paper::select $d {table2 {4} table3 {4}}] {usfx::paper::name $r}] \
        [pp_error {usfx::paper::select $d {table3 {7}}}]
} -result {13 {table2_row4 table3_row4} {{USFX ARGS} {job: paper_rows: table3 has no row 7}}}

test paper-job-1 {the default job re-runs every row, the CI sample one row of each table, with the hd library's largest inverter} -body {
    list [dict get [usfx::config::job] paper_rows] [dict get [usfx::config::job [usfx::config::sample ci]] paper_rows] \
        [dict get [usfx::config::job] paper_driver]
} -result {{table2 all table3 all} {table2 {4} table3 {4}} inv_16}

# ---------------------------------------------------------------- the CI sample's rows
set J [::job]
set P [dict get $J paper]

test paper-run-1 {the CI sample's rows: their ratios are coupled / SF=3, the paper's and Usfx's; every search found its worst offset inside what it ran} -body {
    set bad {}
    foreach r [dict get $P rows] {
        if {abs([dict get $r usfx_ratio] - [dict get $r usfx_coupled_ps] / [dict get $r usfx_sf3_ps]) > 1e-9} { lappend bad ratio }
        if {abs([dict get $r paper_ratio] - double([dict get $r paper_coupled_ps]) / [dict get $r paper_sf3_ps]) > 1e-9} { lappend bad paper }
        if {!([dict get $r usfx_sf1_ps] < [dict get $r usfx_sf2_ps] && [dict get $r usfx_sf2_ps] < [dict get $r usfx_sf3_ps])} { lappend bad order }
    }
    list [lmap r [dict get $P rows] {usfx::paper::name $r}] $bad
} -result {{table2_row4 table3_row4} {}}

# The test's own deck of one paper line set: the victim and its aggressor(s) as N pi
# segments of the circuit's R and C, the coupling spread along; inverters from the job's
# extracted netlist; loads C_L; the victim's input rising, the aggressors' falling.
proc own_paper {row mode x} {
    set doc [usfx::paper::parse $::doc_text]
    set c [dict get $doc circuits [dict get $row circuit]]
    set n [dict get $::J job segments]
    set e [dict get $::J cells [dict get $::J job paper_driver]]
    set models [::tt_models [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice] \
        [file join [tcltest::temporaryDirectory] paper_own models_tt.lib] corners/tt.spice]
    set inv {apply {{e name a y} {
        set nodes [lmap p [dict get $e ports] {switch -- $p { A { set a } Y { set y } VPWR - VPB { string cat vdd } default { string cat 0 } }}]
        return "$name [join $nodes] [dict get $e subckt]"
    }}}
    set vs [dict get $row victim_slew_ps]
    set as [dict get $row aggressor_slew_ps]
    set t50 [dict get $::J job vin_t50_ps]
    set off [expr {$mode eq "coupled" ? $x : 0}]
    set shift [expr {max(0, -$off)}]
    set t "* paper replay\n.lib \"$models\" tt\n.include \"[dict get $e netlist]\"\n.temp 25\nVdd vdd 0 1.8\n"
    append t "Vv vin 0 PWL(0 0 [expr {$t50 + $shift - $vs / 2.0}]p 0 [expr {$t50 + $shift + $vs / 2.0}]p 1.8)\n"
    append t "Va ain 0 PWL(0 1.8 [expr {$t50 + $shift + $off - $as / 2.0}]p 1.8 [expr {$t50 + $shift + $off + $as / 2.0}]p 0)\n"
    append t "[{*}$inv $e Xv vin v0]\nClv v$n 0 [dict get $c cl_ff]f\n"
    set aggs [lrange {a b} 0 [expr {[dict get $row aggressors] - 1}]]
    set far [expr {[dict get $row side] eq "far"}]
    set sf [expr {$mode eq "folded" ? $x : 0}]
    set cpl [expr {$mode eq "coupled"}]
    set rs [expr {[dict get $c r_ohm] / double($n)}]
    set cg [expr {[dict get $c cg_ff] / double($n)}]
    set cc [expr {[dict get $c cc_ff] / double($n)}]
    foreach w $aggs {
        append t "[{*}$inv $e X$w ain ${w}[expr {$far ? $n : 0}]]\nCl$w ${w}[expr {$far ? 0 : $n}] 0 [dict get $c cl_ff]f\n"
    }
    for {set i 0} {$i <= $n} {incr i} {
        set k [expr {$i == 0 || $i == $n ? 0.5 : 1.0}]
        if {$i > 0} { append t "Rv$i v[expr {$i - 1}] v$i $rs\n" }
        append t "Cgv$i v$i 0 [expr {$k * ($cg + (1 - $cpl) * $sf * [llength $aggs] * $cc)}]f\n"
        foreach w $aggs {
            if {$i > 0} { append t "R$w$i $w[expr {$i - 1}] $w$i $rs\n" }
            append t "Cg$w$i $w$i 0 [expr {$k * ($cg + (1 - $cpl) * $cc)}]f\n"
            if {$cpl} { append t "Cc$w$i v$i $w$i [expr {$k * $cc}]f\n" }
        }
    }
    set stop [expr {int($t50 + abs($off) + 4000 + max($vs, $as))}]
    append t ".control\nset num_threads=1\ntran 1p ${stop}p 0 1p\n"
    append t "meas tran d TRIG v(vin) VAL=0.9 RISE=1 TARG v(v$n) VAL=0.9 FALL=LAST\nquit\n.endc\n.end\n"
    set dir [file join [tcltest::temporaryDirectory] paper_own [usfx::paper::name $row]_$mode]
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"; close $fh
    set fh [open [file join $dir deck.cir] w]; puts -nonewline $fh $t; close $fh
    set log [exec sh -c {cd "$1" && ngspice -b deck.cir 2>&1} sh $dir]
    if {![regexp -line {^d\s+=\s+(\S+)} $log -> d]} { error "$dir: no delay measured" }
    return [expr {$d * 1e12}]
}
test paper-run-2 {each CI row replayed by the test's own deck (1 ps step): the coupled delay at the row's worst offset and the fold at SF=3 within 1% or 1 ps} -body {
    set bad {}
    foreach r [dict get $P rows] {
        set c [own_paper $r coupled [dict get $r worst_offset_ps]]
        set f [own_paper $r folded 3]
        if {abs($c - [dict get $r usfx_coupled_ps]) > max(1.0, 0.01 * $c)} { lappend bad "[usfx::paper::name $r] coupled: job [dict get $r usfx_coupled_ps], here $c" }
        if {abs($f - [dict get $r usfx_sf3_ps]) > max(1.0, 0.01 * $f)} { lappend bad "[usfx::paper::name $r] SF=3: job [dict get $r usfx_sf3_ps], here $f" }
    }
    set bad
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] paper_own]
} -result {}

test paper-report-1 {the report's section 12 and paper_tables.csv carry every re-run row beside the paper's} -body {
    set t [readfile [dict get $J files report]]
    set csv [::csv_list [dict get $J files paper_tables]]
    set doc [usfx::paper::parse $::doc_text]
    set want [lmap r [usfx::paper::select $doc [dict get $J job paper_rows]] {list [dict get $r table] [dict get $r row] [dict get $r paper_coupled_ps]}]
    list [regexp {\n12\. The paper's Tables 2 and 3 re-run} $t] [llength $csv] \
        [expr {[lmap r $csv {list [dict get $r table] [dict get $r row] [dict get $r paper_coupled_ps]}] eq $want}]
} -result {1 2 1}

cleanupTests
