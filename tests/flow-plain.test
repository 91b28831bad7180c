# flow-plain.test -- the plain library: the Liberty's cells characterised on the kit's plain
# netlists (libs.ref's spice file: transistors only), held to the specification's gate for
# plain netlists (gate.liberty_median_plain_pct, read through usfx::config), written as a
# file of its own that OpenSTA and Yosys read; a cell that misses is left out of it whole
# and named in the job's left_out (a row of GAPS). The gate first on synthetic cells and
# tables, then on the CI sample's job.
source [file join [file dirname [info script]] common.tcl]
package require usfx::flow
source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] kitlib.tcl]

# The error code and message of a script that must fail ("no error" when it passes).
proc pl_error {script} {
    if {![catch {uplevel 1 $script} m o]} { return [list "no error" $m] }
    return [list [dict get $o -errorcode] $m]
}

set ::pl_job [usfx::config::job]
set ::pl_lim [usfx::flow::liberty_limit $::pl_job plain]

# ---------------------------------------------------------------- synthetic cells
# A synthetic kit table (3 x 3, every value different) and a cell whose A->X tables are
# it with errors planted per point: five of the nine points off by err (a fraction,
# signed: above or below the kit), four by twice err on the same side, so the median is
# err, not the worst point. tab: the table planted (the other three equal the kit's).
set ::pl_kit {{100.0 200.0 300.0} {150.0 260.0 380.0} {210.0 330.0 470.0}}
proc pl_table {err} {
    set k 0
    lmap row $::pl_kit {
        lmap v $row { expr {$v * (1.0 + ([incr k] % 2 ? $err : 2.0 * $err))} }
    }
}
proc pl_cell {name {errs {}}} {
    set t [dict create related_pin A timing_type combinational index_1_ps {10 100 1000} index_2_ff {1 10 100}]
    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        dict set t $tab [pl_table [expr {[dict exists $errs $tab] ? [dict get $errs $tab] : 0.0}]]
    }
    dict create name sky130_fd_sc_hd__$name pins [list [dict create name X direction output timing [list $t]]]
}
proc pl_arcs {cell} { return {{A->X combinational}} }
proc pl_lookup {cell pin rp type tab i1 i2} { return $::pl_kit }
# The plain gate over three cells a, b, c (b planted with errs), as the job's plain stage
# runs it (usfx::flow::gate_cells at the plain limit the job reads).
proc pl_gate {errs {lookup pl_lookup}} {
    set libd [dict create name L cells [list [pl_cell a] [pl_cell b $errs] [pl_cell c]]]
    list $libd [usfx::flow::gate_cells $libd sky130_fd_sc_hd $::pl_lim pl_arcs $lookup]
}

test plain-limit-1 {the plain gate's limit is the specification's gate.liberty_median_plain_pct through the code's reader (usfx::config), apart from the extracted one; another kind is refused} -body {
    list [expr {$::pl_lim == [dict get $::pl_job gates liberty_median_plain_pct]}] \
        [expr {$::pl_lim != [usfx::flow::liberty_limit $::pl_job extracted]}] \
        [expr {[usfx::flow::liberty_limit $::pl_job extracted] == [dict get $::pl_job gates liberty_median_extracted_pct]}] \
        [pl_error {usfx::flow::liberty_limit $::pl_job combined}]
} -result {1 1 1 {{USFX ARGS} {liberty gate: kind "combined" is not extracted or plain}}}

test plain-gate-1 {the plain gate, one cell of three planted: just past the limit above and below the kit fails and names that cell (left out of the plain library alone, left_out.liberty_plain.b), just inside passes, for each of the four tables} -body {
    set out {}
    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        foreach side {1 -1} {
            foreach o {1.001 0.999} {
                lassign [pl_gate [list $tab [expr {$side * $::pl_lim / 100.0 * $o}]]] libd g
                set kept [lmap c [dict get [usfx::flow::gated $libd $g sky130_fd_sc_hd] cells] {string range [dict get $c name] end end}]
                set left [lmap l [usfx::flow::left_out $::pl_job {} {} $g] {list [dict get $l id] [dict get $l file] [dict get $l kind]}]
                lappend out [list $tab $side $o [dict get $g b pass] [dict get $g b worst] $kept $left]
            }
        }
    }
    set bad {}
    foreach r $out {
        lassign $r tab side o pass worst kept left
        set want [expr {$o < 1 ? [list 1 {a b c} {}] : [list 0 {a c} {{left_out.liberty_plain.b liberty_plain cell}}]}]
        if {[list $pass $kept $left] ne $want || $worst ne "A->X combinational $tab"} { lappend bad $r }
    }
    list [llength $out] $bad
} -result {16 {}}

test plain-gate-2 {the plain gate is the median of a table, not its worst point: with four of nine points at twice the limit and five just inside, the cell passes; the median it reports is the planted one, above and below the kit} -body {
    lmap side {1 -1} {
        lassign [pl_gate [list cell_fall [expr {$side * $::pl_lim / 100.0 * 0.999}]]] libd g
        list [dict get $g b pass] [format %.4f [expr {[dict get $g b worst_pct] / $::pl_lim}]]
    }
} -result {{1 0.9990} {1 0.9990}}

test plain-gate-3 {the worst table of a plain cell is the largest median whichever table comes first: 1.2 and 0.5 times the limit in both orders give the same worst, and the cell fails on it} -body {
    set a [expr {1.2 * $::pl_lim / 100.0}]
    set b [expr {0.5 * $::pl_lim / 100.0}]
    lmap errs [list [list cell_rise $a fall_transition $b] [list cell_rise $b fall_transition $a]] {
        lassign [pl_gate $errs] libd g
        list [dict get $g b pass] [dict get $g b worst] [format %.4f [expr {[dict get $g b worst_pct] / $::pl_lim}]]
    }
} -result {{0 {A->X combinational cell_rise} 1.2000} {0 {A->X combinational fall_transition} 1.2000}}

test plain-gate-4 {the plain gate on garbled input is never a pass: a kit table missing, a value that is not a number, inf, an empty table, an arc only the kit has; a gate with no verdict on a cell stops the left-out list and the file by name} -body {
    proc pl_none {args} { usfx::fail KIT "kit: no table" }
    set c [pl_cell b]
    set p [lindex [dict get $c pins] 0]
    set t [lindex [dict get $p timing] 0]
    set out [list [lindex [pl_error {usfx::flow::gate_cells [dict create cells [list $c]] sky130_fd_sc_hd $::pl_lim pl_arcs pl_none}] 1]]
    foreach bad [list {{100.0 abc 300.0} {150.0 260.0 380.0} {210.0 330.0 470.0}} \
                      {{100.0 inf 300.0} {150.0 260.0 380.0} {210.0 330.0 470.0}} {}] {
        set x [dict replace $c pins [list [dict replace $p timing [list [dict replace $t cell_rise $bad]]]]]
        lappend out [lindex [pl_error {usfx::flow::gate_cells [dict create cells [list $x]] sky130_fd_sc_hd $::pl_lim pl_arcs pl_lookup}] 0]
    }
    proc pl_arcs2 {cell} { return {{A->X combinational} {SLEEP->X combinational}} }
    set g [usfx::flow::gate_cells [dict create cells [list $c]] sky130_fd_sc_hd $::pl_lim pl_arcs2 pl_lookup]
    lappend out [dict get $g b pass] [dict get $g b unmatched] \
        [dict get [lindex [usfx::flow::left_out $::pl_job {} {} $g] 0] id] \
        [pl_error {usfx::flow::left_out $::pl_job {} {} {b {worst x worst_pct 1.0 unmatched {}}}}] \
        [pl_error {usfx::flow::gated [dict create cells [list $c [pl_cell a]]] {b {pass 1}} sky130_fd_sc_hd}]
} -result {{kit: no table} {USFX ARGS} {USFX ARGS} {USFX ARGS} 0 {{SLEEP->X combinational: only in the kit}} left_out.liberty_plain.b {{USFX MODEL} {Liberty gate: cell b: no pass}} {{USFX MODEL} {Liberty gate: no verdict on cell a}}}

test plain-gate-5 {a plain cell that passes is a figure of what is written (liberty_plain.CELL at the plain limit, gate.liberty_median_plain_pct); one that misses has none and is left out} -body {
    lassign [pl_gate [list cell_rise [expr {$::pl_lim / 100.0 * 1.001}]]] libd g
    set f [usfx::flow::figures $::pl_job {} {} {} {} $g]
    list [lsort [dict keys $f]] [dict get $f liberty_plain.a limit] [dict get $f liberty_plain.a spec] \
        [lmap l [usfx::flow::left_out $::pl_job {} {} $g] {dict get $l gates}]
} -result [list {liberty_plain.a liberty_plain.c} "$::pl_lim% median" gate.liberty_median_plain_pct liberty_plain.b]

test plain-name-1 {the plain library's name is the extracted one's with plain after usfx_; another kind is refused} -body {
    set kit [dict create library sky130_fd_sc_hd]
    list [usfx::flow::library_name $kit $::pl_job extracted] [usfx::flow::library_name $kit $::pl_job plain] \
        [pl_error {usfx::flow::library_name $kit $::pl_job combined}]
} -result {usfx_sky130_fd_sc_hd__tt_025C_1v80 usfx_plain_sky130_fd_sc_hd__tt_025C_1v80 {{USFX ARGS} {library_name: kind "combined" is not extracted or plain}}}

# ---------------------------------------------------------------- the kit's plain netlists
set ::pl_kitd [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]

test plain-cells-1 {the plain cells are the kit's spice file, each cell's subckt with the kit's port order and its transistors, with the extracted layout's area and DC netlist (the leakage decks'); a cell the file lacks, or one without an extracted area, is refused by name} -body {
    set areas [dict create]
    foreach c [usfx::flow::liberty_cells $::pl_job] {
        dict set areas $c [dict create area_um2 [expr {[string length $c] * 1.25}] lvs_netlist $c.lvs.spice]
    }
    set pc [usfx::flow::plain_cells $::pl_kitd $::pl_job $areas]
    set text [readfile [dict get $::pl_kitd cell_spice]]
    set bad {}
    dict for {c e} $pc {
        set full sky130_fd_sc_hd__$c
        regexp -line "^\\.subckt $full (.*)\$" $text -> ports
        if {[dict get $e netlist] ne [dict get $::pl_kitd cell_spice] || [dict get $e lvs_netlist] ne "$c.lvs.spice"
            || [dict get $e subckt] ne $full || [dict get $e ports] ne [string trim $ports]
            || [dict get $e area_um2] != [dict get $areas $c area_um2] || [dict get $e devices] < 2} { lappend bad $c }
    }
    list [dict keys $pc] $bad \
        [pl_error {usfx::layout::plain -kit $::pl_kitd -cell lpflow_nosuch_1}] \
        [pl_error {usfx::flow::plain_cells $::pl_kitd $::pl_job [dict remove $areas lpflow_bleeder_1]}] \
        [pl_error {usfx::flow::plain_cells $::pl_kitd $::pl_job [dict set areas lpflow_bleeder_1 {area_um2 1.0}]}]
} -result {{lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4 lpflow_clkinvkapwr_1 lpflow_inputisolatch_1 lpflow_bleeder_1} {} {{USFX LAYOUT} {cell lpflow_nosuch_1: no subckt sky130_fd_sc_hd__lpflow_nosuch_1 in sky130_fd_sc_hd.spice}} {{USFX ARGS} {plain_cells: cell lpflow_bleeder_1 has no extracted layout (area_um2)}} {{USFX ARGS} {plain_cells: cell lpflow_bleeder_1 has no extracted layout (lvs_netlist)}}}

# ---------------------------------------------------------------- the CI sample's job
set J [::job]
set ::pl_full [dict create]
foreach c [usfx::flow::liberty_cells [dict get $J job]] { dict set ::pl_full $c sky130_fd_sc_hd__$c }

# What the decks of a run folder (run/DIR/CELL/.../deck.cir, every cell's) include as
# the cell's netlist: the number of cells, then each kind of deck (leakage: the DC
# operating points, under CELL/leakage; transient: the others) with the netlist it
# includes (kit: the kit's spice file; extracted: the cell's extracted netlist, the
# simulation one or for leakage the same transistors without R and C), once each.
proc pl_includes {dir} {
    set kinds {}
    set cells [glob -nocomplain -types d -tails -directory [file join [dict get $::J out] run $dir] *]
    foreach c $cells {
        set decks [exec find [file join [dict get $::J out] run $dir $c] -name deck.cir]
        if {![llength $decks]} { lappend kinds "$c: no deck" }
        foreach d $decks {
            set inc [lmap {- p} [regexp -all -inline -line {^\.include\s+"([^"]+)"} [readfile $d]] {set p}]
            set what [expr {[dict get $::pl_kitd cell_spice] in $inc ? "kit"
                : [file normalize [dict get $::J cells $c netlist]] in $inc
                  || [file normalize [dict get $::J cells $c lvs_netlist]] in $inc ? "extracted" : "$c: other"}]
            lappend kinds [expr {[string match */leakage/* $d] ? "leakage" : "transient"}]:$what
        }
    }
    list [llength $cells] {*}[lsort -unique $kinds]
}

test plain-job-1 {the job characterised every cell of the Liberty on its plain netlist (every transient deck includes the kit's spice file; the leakage decks the extracted DC netlist, usfx::flow::plain_cells says why) and gated each at the plain limit; the plain library is its own file, named in the style of the other, and holds exactly the cells that passed} -body {
    set f [dict get $J files]
    set lib [libread::read [dict get $f liberty_plain]]
    set passed [lmap {c g} [dict get $J liberty_gate_plain] {expr {[dict get $g pass] ? [dict get $::pl_full $c] : [continue]}}]
    list [dict keys [dict get $J liberty_gate_plain]] [file tail [dict get $f liberty_plain]] \
        [expr {[dict get $f liberty_plain] ne [dict get $f liberty]}] [dict get $lib name] \
        [expr {[lsort [dict keys [dict get $lib cells]]] eq [lsort $passed]}] \
        [pl_includes charlib_plain] [pl_includes charlib]
} -result {{lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4 lpflow_clkinvkapwr_1 lpflow_inputisolatch_1 lpflow_bleeder_1} usfx_plain_sky130_fd_sc_hd__tt_025C_1v80.lib 1 usfx_plain_sky130_fd_sc_hd__tt_025C_1v80 1 {8 leakage:extracted transient:kit} {8 leakage:extracted transient:extracted}}

test plain-job-2 {OpenSTA reads the plain library with no error and no warning; Yosys reads every cell of it and no other, with no warning; it maps designs/andnot_or_latch.v onto it exactly when the library holds a latch, and the job says why when not} -body {
    set d [file join [tcltest::temporaryDirectory] plain_tools]
    set f [dict get $J files liberty_plain]
    set r [usfx::sta::read_check -dir [file join $d sta] -liberty [list $f]]
    set y [usfx::sta::yosys_read -dir [file join $d yosys] -liberty [list $f]]
    set names [lsort [lmap c [dict get $J liberty_plain cells] {dict get $c name}]]
    set latch [expr {"sky130_fd_sc_hd__lpflow_inputisolatch_1" in $names}]
    set yp [dict get $J yosys_plain]
    list [regexp -nocase {warning|error} [dict get $r text]] [expr {[dict get $y cells] eq $names}] \
        [regexp -nocase {warning|error} [readfile [dict get $y log]]] \
        [expr {[dict get $yp yosys_read cells] eq $names}] \
        [expr {$latch ? [dict size [dict get $yp yosys]] > 0 && [dict get $yp unmapped] eq ""
                      : [dict get $yp yosys] eq "" && [string match "*holds no latch*" [dict get $yp unmapped]]}]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] plain_tools]
} -result {0 1 0 1 1}

test plain-job-2b {the plain characterisation of every cell (the latch too, whatever its gate) written as a library is read by OpenSTA and Yosys with no warning, and Yosys maps the small design onto it: the latch and an AND-NOT of it, every cell one of it (usfx::flow::write_liberty, as the job calls it)} -body {
    set d [file join [tcltest::temporaryDirectory] plain_all]
    file mkdir $d
    set w [usfx::flow::write_liberty [dict get $J characterised_plain] $d $d _all]
    set cells [dict keys [dict get $w yosys cells]]
    set names [lmap c [dict get $J characterised_plain cells] {dict get $c name}]
    set fn [dict create]
    foreach c [dict get $J characterised_plain cells] {
        foreach p [dict get $c pins] { if {[dict exists $p function]} { dict set fn [dict get $c name] [dict get $p function] } }
    }
    list [file tail [dict get $w file]] [dict get $w unmapped] [llength [dict get $w yosys_read cells]] \
        [expr {"sky130_fd_sc_hd__lpflow_inputisolatch_1" in $cells}] \
        [expr {"(A&!SLEEP)" in [lmap c $cells {expr {[dict exists $fn $c] ? [dict get $fn $c] : "-"}}]}] \
        [expr {[llength [lmap c $cells {expr {$c in $names ? $c : [continue]}}]] == [llength $cells]}]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] plain_all]
} -result {usfx_plain_sky130_fd_sc_hd__tt_025C_1v80.lib {} 8 1 1 1}

test plain-job-3 {what the plain gate left out is named in the job's left_out (left_out.liberty_plain.CELL, a row of GAPS section 1) and is not in the file; what it passed is in the file and a figure of what is written, met} -body {
    set lib [libread::read [dict get $J files liberty_plain]]
    set ids [lmap l [dict get $J left_out] {dict get $l id}]
    set bad {}
    dict for {c g} [dict get $J liberty_gate_plain] {
        set in [dict exists $lib cells [dict get $::pl_full $c]]
        set named [expr {"left_out.liberty_plain.$c" in $ids}]
        set fig [expr {[dict exists $J figures liberty_plain.$c] && [dict get $J figures liberty_plain.$c pass]}]
        if {[dict get $g pass] != $in || [dict get $g pass] == $named || [dict get $g pass] != $fig} { lappend bad $c }
    }
    set bad
} -result {}

test plain-job-4 {a plain cell that misses is left out of the file whole and named, the others written: the job's own plain characterisation with one cell of three planted just past the limit, gated, written and read back} -body {
    set d [file join [tcltest::temporaryDirectory] plain_left]
    file mkdir $d
    set lim [dict get $J job gates liberty_median_plain_pct]
    set three [lrange [dict get $J characterised_plain cells] 0 2]
    set libd [dict replace [dict get $J characterised_plain] cells $three]
    set g [dict create]
    foreach c $three w [list [expr {0.5 * $lim}] [expr {$lim * 1.001}] [expr {$lim * 0.999}]] {
        dict set g [string range [dict get $c name] 17 end] [dict create tables {} worst_pct $w worst "A->X combinational cell_rise" unmatched {} pass [expr {$w <= $lim}]]
    }
    set gated [usfx::flow::gated $libd $g sky130_fd_sc_hd]
    set path [usfx::liberty::write_file [file join $d plain.lib] $gated]
    set lib [libread::read $path]
    set miss [string range [dict get [lindex $three 1] name] 17 end]
    list [lsort [dict keys [dict get $lib cells]]] \
        [lmap l [usfx::flow::left_out [dict get $J job] {} {} $g] {list [dict get $l id] [dict get $l kind] [dict get $l file]}] \
        [expr {$miss eq "lpflow_inputiso1p_1"}]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] plain_left]
} -result {{sky130_fd_sc_hd__lpflow_inputiso0p_1 sky130_fd_sc_hd__lpflow_isobufsrc_1} {{left_out.liberty_plain.lpflow_inputiso1p_1 cell liberty_plain}} 1}

# The timing dict of an arc in a library dict (cell full name, output pin, related pin, type).
proc pl_arc {libd full pin rp type} {
    foreach c [dict get $libd cells] {
        if {[dict get $c name] ne $full} continue
        foreach p [dict get $c pins] {
            if {[dict get $p name] ne $pin || ![dict exists $p timing]} continue
            foreach t [dict get $p timing] {
                if {[dict get $t related_pin] eq $rp && [dict get $t timing_type] eq $type} { return $t }
            }
        }
    }
    error "pl_arc: no $type arc $rp->$pin of $full"
}

test plain-job-5 {the plain library is not the extracted one written twice: every delay and transition table of every delay arc differs from the extracted cell's at the same points (the files differ too), and the plain netlists are the faster (no wire R or C): their median cell_rise is below the extracted one's on every cell} -body {
    set bad {}
    set n 0
    foreach c [dict get $J characterised_plain cells] {
        foreach p [dict get $c pins] {
            if {[dict get $p direction] ne "output" || ![dict exists $p timing]} continue
            foreach t [dict get $p timing] {
                if {[dict get $t timing_type] ni {combinational rising_edge falling_edge}} continue
                set e [pl_arc [dict get $J characterised] [dict get $c name] [dict get $p name] [dict get $t related_pin] [dict get $t timing_type]]
                foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                    incr n
                    if {[join [dict get $t $tab]] eq [join [dict get $e $tab]]} { lappend bad "[dict get $c name] $tab same" }
                }
                set r [usfx::median [lmap a [join [dict get $t cell_rise]] b [join [dict get $e cell_rise]] {expr {$a / $b}}]]
                if {$r >= 1.0} { lappend bad "[dict get $c name] [dict get $t related_pin]: cell_rise plain/extracted $r" }
            }
        }
    }
    list [expr {$n >= 4 * 9}] [expr {[readfile [dict get $J files liberty_plain]] ne [readfile [dict get $J files liberty]]}] $bad
} -result {1 1 {}}

# One cell of the kit's Liberty read through tests/libread.tcl (a Liberty of the kit's
# header and that one cell group, in the run's temporary folder): the kit's tables as a
# test reads any Liberty, not through usfx::kit.
proc pl_kit_cell {full} {
    set text [kitlib::read_lib $::pl_kitd tt_025C_1v80]
    set first [regexp -indices -inline {\n\s*cell\s*\(} $text]
    if {![regexp -indices "\\n\\s*cell\\s*\\(\\s*\"?$full\"?\\s*\\)" $text at]} { error "the kit has no cell $full" }
    set open [string first "\{" $text [lindex $at 1]]
    set path [file join [tcltest::temporaryDirectory] plain_kit.lib]
    set fh [open $path w]
    puts $fh "[string range $text 0 [lindex $first 0 0]][string range $text [lindex $at 0] [kitlib::closing $text $open]]\n\}"
    close $fh
    set lib [libread::read $path]
    file delete $path
    return [libread::cell_of $lib $full]
}

# The position of a written index point in the kit's index, to the written file's
# rounding (4 decimals: 2.7414 fF for the kit's 2.74138), 1e-4 relative; -1 when it is
# none of its points (the nearest other point is more than 10% away).
proc pl_at {index x} {
    set k 0
    foreach v $index {
        if {abs($v - $x) <= 1e-4 * abs($x)} { return $k }
        incr k
    }
    return -1
}

test plain-job-6 {each plain cell's worst table is within 25% median exactly as the job's gate says, and the gate's median of one table recomputed here: isobufsrc_1's A->X cell_rise against the kit's read through tests/libread.tcl at the plain library's own index points (read from the written file), to 1e-6 from the characterisation's values and to the file's rounding from the written ones} -body {
    set lim [dict get $J job gates liberty_median_plain_pct]
    set bad {}
    dict for {c g} [dict get $J liberty_gate_plain] {
        set meds [lmap x [dict get $g tables] {dict get $x median_pct}]
        if {[llength $meds] && abs([tcl::mathfunc::max {*}$meds] - [dict get $g worst_pct]) > 1e-9} { lappend bad "$c worst" }
        if {[dict get $g pass] != ([dict get $g worst_pct] <= $lim && ![llength [dict get $g unmatched]])} { lappend bad "$c pass" }
    }
    set full sky130_fd_sc_hd__lpflow_isobufsrc_1
    set kc [pl_kit_cell $full]
    set ka [lindex [lmap pa [libread::arcs $kc] {expr {[lindex $pa 0] eq "X" && [dict get [lindex $pa 1] related_pin] eq "A" ? [lindex $pa 1] : [continue]}}] 0]
    set wa [lindex [lmap pa [libread::arcs [libread::cell_of [libread::read [dict get $J files liberty_plain]] $full]] {
        expr {[lindex $pa 0] eq "X" && [dict get [lindex $pa 1] related_pin] eq "A" ? [lindex $pa 1] : [continue]}}] 0]
    set ours [dict get [pl_arc [dict get $J characterised_plain] $full X A combinational] cell_rise]
    # The kit's values at the written table's index points (a subset of the kit's).
    set kit {}
    foreach x [dict get $wa index_1_ps] {
        set i [pl_at [dict get $ka index_1_ps] $x]
        set row {}
        foreach y [dict get $wa index_2_ff] {
            set j [pl_at [dict get $ka index_2_ff] $y]
            if {$i < 0 || $j < 0} { error "the written index point $x ps, $y fF is not the kit's" }
            lappend row [lindex [dict get $ka cell_rise] $i $j]
        }
        lappend kit $row
    }
    set med_dict [usfx::median [lmap a [join $ours] k [join $kit] {expr {abs($a / $k - 1.0) * 100.0}}]]
    set med_file [usfx::median [lmap a [join [dict get $wa cell_rise]] k [join $kit] {expr {abs($a / $k - 1.0) * 100.0}}]]
    set gate [lindex [lmap x [dict get $J liberty_gate_plain lpflow_isobufsrc_1 tables] {
        expr {[dict get $x arc] eq "A->X combinational" && [dict get $x table] eq "cell_rise" ? [dict get $x median_pct] : [continue]}}] 0]
    list $bad [expr {abs($med_dict - $gate) < 1e-6}] [expr {abs($med_file - $gate) < 0.05}] [expr {$gate <= $lim}] \
        [llength [join $kit]]
} -result {{} 1 1 1 12}

cleanupTests
