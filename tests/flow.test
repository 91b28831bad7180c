# flow.test -- the main job end to end: its outputs, the tools reading them, the study's
# figures against the gap list, the limits, the hold view, and the planted unit fault.
source [file join [file dirname [info script]] common.tcl]
package require usfx::flow
source [file join [file dirname [info script]] kitlib.tcl]

set J [::job]
set out [dict get $J out]
proc readfile {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# ---------------------------------------------------------------- outputs and tools
test flow-files-1 {every model and report is written} -body {
    set missing {}
    dict for {k f} [dict get $J files] {
        if {![file exists $f] || [file size $f] == 0} { lappend missing $k }
    }
    set missing
} -result {}

test flow-sta-1 {OpenSTA reads the Liberty, the netlist, both SPEF and the SDF: no error, no warning} -body {
    set f [dict get $J files]
    set r [usfx::sta::read_check -dir [file join [tcltest::temporaryDirectory] flow_sta] \
        -liberty [list [dict get $f liberty]] -verilog [dict get $f verilog] -top usfx_pin_nets \
        -spef [dict get $f spef_max] -spef_min [dict get $f spef_min] -sdf [dict get $f sdf] \
        -commands "report_checks -unconstrained -path_delay min_max -format end"]
    regexp -nocase {warning|error} [dict get $r text]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] flow_sta]
} -result 0

test flow-yosys-1 {Yosys maps the small design with the written library: the latch and an AND-NOT of the library, every cell one of it} -body {
    set f [dict get $J files]
    set y [usfx::sta::yosys_map -dir [file join [tcltest::temporaryDirectory] flow_yosys] \
        -liberty [list [dict get $f liberty]] \
        -design [list [file join $::usfx_root designs andnot_or_latch.v]] -top andnot_or_latch]
    set cells [dict keys [dict get $y cells]]
    set fn [dict create]
    foreach c [dict get $J liberty cells] {
        foreach p [dict get $c pins] {
            if {[dict exists $p function]} { dict set fn [dict get $c name] [dict get $p function] }
        }
    }
    set fns [lmap c $cells {expr {[dict exists $fn $c] ? [dict get $fn $c] : [continue]}}]
    list [expr {"sky130_fd_sc_hd__lpflow_inputisolatch_1" in $cells}] [expr {"(A&!SLEEP)" in $fns}] \
        [expr {[llength $fns] == [llength $cells]}]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] flow_yosys]
} -result {1 1 1}

test flow-plots-1 {the job draws its four plots as PNG: delay against offset and the error histograms, per view} -body {
    lmap k {plot_setup plot_hold hist_setup hist_hold} {
        set fh [open [dict get $J files $k] rb]
        set magic [read $fh 8]
        close $fh
        expr {$magic eq "\x89PNG\r\n\x1a\n"}
    }
} -result {1 1 1 1}

test flow-plots-2 {the error histograms in the report: per view, a row per driver and method (SF=0..3, SF exact, SF fitted), the counts of slew pairs per bin} -body {
    set t [readfile [dict get $J files report]]
    set n 0
    foreach view {setup hold} {
        foreach drv [dict get $J job drivers] {
            foreach m {SF=0 SF=1 SF=2 SF=3 {SF exact} {SF fitted}} {
                if {[regexp -line "^\\s+[regsub {^lpflow_} $drv {}]\\s+$m\\s+\\d+\\s+\\d+" $t]} { incr n }
            }
        }
    }
    list $n [regexp {setup view \(opposite switching} $t] [regexp {hold view \(same switching} $t]
} -result {60 1 1}

test flow-lvs-1 {every extracted cell matched LVS: the five drivers, the receiver, the inverter, the bleeder} -body {
    set bad {}
    dict for {c e} [dict get $J cells] {
        if {[dict get $e lvs] ne "match"} { lappend bad $c }
    }
    list [lsort [dict keys [dict get $J cells]]] $bad
} -result {{lpflow_bleeder_1 lpflow_clkbufkapwr_4 lpflow_clkinvkapwr_1 lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_inputisolatch_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8} {}}

test flow-thresholds-1 {the job measured with the kit header's thresholds} -body {
    dict get $J thresholds
} -result {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0 slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}

# ---------------------------------------------------------------- points.csv
set csv [split [string trim [readfile [dict get $J files points]]] \n]
set head [split [lindex $csv 0] ,]
set rows [lmap line [lrange $csv 1 end] {
    set d [dict create]
    foreach k $head v [split $line ,] { dict set d $k $v }
    set d
}]

test flow-points-1 {points.csv has the issue's columns, in order, then edge and noise where they belong} -body {
    set head
} -result {driver length_um victim_slew_ps aggressor_slew_ps offset_ps direction edge delay_coupled_ps delay_sf0_ps delay_sf1_ps delay_sf2_ps delay_sf3_ps sf_exact delay_exact_ps sf_fit delay_fit_ps heldout noise}

test flow-points-2 {the CI sample holds every driver at one length and one training slew pair, both edges and directions, and the held-out pair} -body {
    set keys [dict create]
    set lens [dict create]
    foreach r $rows {
        dict set keys [list [dict get $r driver] [dict get $r edge] [dict get $r direction] [dict get $r heldout] \
            [dict get $r victim_slew_ps] [dict get $r aggressor_slew_ps]] 1
        dict set lens [dict get $r driver] [dict get $r length_um] 1
    }
    set per [dict create]
    dict for {k -} $keys { dict incr per [lindex $k 0] }
    list [dict keys $per] [lsort -unique [dict values $per]] [lsort -unique [lmap {d l} $lens {dict size $l}]] \
        [lsort -unique [lmap k [dict keys $keys] {lrange $k 3 5}]]
} -result {{lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4} 8 1 {{0 400.0 20.0} {1 150.0 100.0}}}

test flow-points-3 {folded delays grow with the factor on every row} -body {
    set bad 0
    foreach r $rows {
        if {!([dict get $r delay_sf0_ps] < [dict get $r delay_sf1_ps]
              && [dict get $r delay_sf1_ps] < [dict get $r delay_sf2_ps]
              && [dict get $r delay_sf2_ps] < [dict get $r delay_sf3_ps])} { incr bad }
    }
    set bad
} -result 0

test flow-points-4 {exact factors lie within the ramp bounds [-1, 3]; empty exact delays only below the fold floor} -body {
    set bad 0
    set floor [lindex [dict get $J study ks] 0]
    foreach r $rows {
        set s [dict get $r sf_exact]
        if {$s < -1 - 1e-9 || $s > 3 + 1e-9} { incr bad }
        if {([dict get $r delay_exact_ps] eq "") != ($s <= $floor)} { incr bad }
    }
    set bad
} -result 0

test flow-points-5 {opposite switching at each pair's worst offset: between the folds at 0 and at the grid's top, and past the habit (2) on every rising victim} -body {
    set worst [dict create]
    foreach r $rows {
        if {[dict get $r direction] ne "opposite" || [dict get $r noise]} continue
        set k [list [dict get $r driver] [dict get $r length_um] [dict get $r edge] [dict get $r victim_slew_ps] [dict get $r aggressor_slew_ps]]
        if {![dict exists $worst $k] || [dict get $r delay_coupled_ps] > [dict get $worst $k delay_coupled_ps]} {
            dict set worst $k $r
        }
    }
    set bad {}
    dict for {k r} $worst {
        set c [dict get $r delay_coupled_ps]
        # The study's curves are keyed by the job's numbers (points.csv writes them with a decimal).
        set byl [dict get $J study curves [dict get $r driver]]
        set len [lindex [lmap l [dict keys $byl] {expr {$l == [dict get $r length_um] ? $l : [continue]}}] 0]
        set vs [lindex [lmap v [dict keys [dict get $byl $len]] {expr {$v == [dict get $r victim_slew_ps] ? $v : [continue]}}] 0]
        set curve [dict get $byl $len $vs [dict get $r edge]]
        if {$c <= [dict get $r delay_sf0_ps] || $c >= [lindex [dict get $curve ds] end]} { lappend bad $k }
        if {[dict get $r edge] eq "rise" && $c <= [dict get $r delay_sf2_ps]} { lappend bad "$k below 2" }
    }
    list [dict size $worst] $bad
} -result {20 {}}

test flow-offsets-1 {every slew pair's extreme is bracketed by the offsets the job ran} -body {
    dict get $J study unbracketed
} -result {}

# ---------------------------------------------------------------- the switch-factor table
set tcsv [split [string trim [readfile [dict get $J files switch_factors]]] \n]
set thead [split [lindex $tcsv 0] ,]
set trows [lmap line [lrange $tcsv 1 end] {
    set d [dict create]
    foreach k $thead v [split $line ,] { dict set d $k $v }
    set d
}]

test flow-table-1 {switch_factors.csv: its columns, one row per driver x length x edge x view} -body {
    set keys [lsort -unique [lmap r $trows {list [dict get $r driver] [dict get $r length_um] [dict get $r edge] [dict get $r view]}]]
    list $thead [llength $trows] [llength $keys]
} -result {{driver length_um edge view factor floor wanted_factor fit_rms_pct fit_worst_pct err_sf2_pct err_sf3_pct err_exact_pct worst_victim_slew_ps worst_aggressor_slew_ps worst_offset_ps delay_coupled_ps delay_folded_ps err_folded_pct noise_points coupled_points} 20 20}

test flow-table-2 {each row agrees with points.csv: the factor is the rows' sf_fit (or below_floor at the floor), the 2 and 3 errors and the worst point are the training extremes', the noise count the rows'} -body {
    set bad {}
    set floor [lindex [dict get $J study ks] 0]
    foreach t $trows {
        dict with t {}
        set dir [expr {$view eq "setup" ? "opposite" : "same"}]
        set mine [lmap r $rows {expr {[dict get $r driver] eq $driver && [dict get $r length_um] == $length_um
            && [dict get $r edge] eq $edge && [dict get $r direction] eq $dir ? $r : [continue]}}]
        set sff [lsort -unique [lmap r $mine {dict get $r sf_fit}]]
        if {$factor eq "below_floor"} {
            if {abs($sff - $floor) > 1e-3} { lappend bad "$driver $length_um $edge $view: below_floor but sf_fit $sff" }
            if {$wanted_factor >= $floor} { lappend bad "$driver $length_um $edge $view: wants $wanted_factor, not below the floor" }
        } elseif {abs($sff - $factor) > 1e-9} { lappend bad "$driver $length_um $edge $view: factor $factor, sf_fit $sff" }
        set ext {}
        foreach r $mine {
            if {[dict get $r noise] || [dict get $r heldout]} continue
            if {$ext eq "" || ($view eq "setup" ? [dict get $r delay_coupled_ps] > [dict get $ext delay_coupled_ps]
                                                : [dict get $r delay_coupled_ps] < [dict get $ext delay_coupled_ps])} { set ext $r }
        }
        set c [dict get $ext delay_coupled_ps]
        foreach {col k} {err_sf2_pct 2 err_sf3_pct 3} {
            set e [expr {100.0 * ([dict get $ext delay_sf${k}_ps] - $c) / $c}]
            if {abs($e - [set $col]) > 0.02} { lappend bad "$driver $length_um $edge $view: $col [set $col], points.csv $e" }
        }
        # The worst point: a training row at the extreme (ties within points.csv's 0.01 ps
        # rounding may pick either), at its offset, with its delays.
        set at [lmap r $mine {expr {![dict get $r noise] && ![dict get $r heldout]
            && abs([dict get $r delay_coupled_ps] - $c) <= 0.011 && [dict get $r offset_ps] == $worst_offset_ps ? $r : [continue]}}]
        if {![llength $at] || abs($delay_coupled_ps - [dict get [lindex $at 0] delay_coupled_ps]) > 0.01
            || abs($delay_folded_ps - [dict get [lindex $at 0] delay_fit_ps]) > 0.01} {
            lappend bad "$driver $length_um $edge $view: worst point differs from points.csv"
        }
        set n [llength [lmap r $mine {expr {[dict get $r noise] ? 1 : [continue]}}]]
        if {$n != $noise_points || [llength $mine] != $coupled_points} { lappend bad "$driver $length_um $edge $view: noise $noise_points/$coupled_points, points.csv $n/[llength $mine]" }
    }
    set bad
} -result {}

test flow-table-3 {report.txt opens with the switch-factor table and one plain sentence per driver} -body {
    set text [readfile [dict get $J files report]]
    set first [lindex [regexp -all -inline -line {^\d+\. .*$} $text] 0]
    set sentences [lmap d [dict get $J job drivers] {
        regexp -- "\n  $d \\(\[0-9 and]+ um\\): for setup assume a switch factor of \[0-9.]+ " $text
    }]
    list $first $sentences
} -result {{1. Switch factors (switch_factors.csv; one row per driver, length, edge and view)} {1 1 1 1 1}}

test flow-table-4 {the sentence: the setup factor to assume is the largest fit rounded up to 0.1; below the floor it says no fold is safe for hold} -body {
    set rows [list \
        {view setup edge fall factor 2.579 fold_factor 2.579 wanted_factor 2.579 err_sf2_pct -8.5 err_sf3_pct 6.2} \
        {view setup edge rise factor 3.000 fold_factor 3.000 wanted_factor 3.000 err_sf2_pct -24.6 err_sf3_pct 0.1} \
        {view setup edge rise factor 2.979 fold_factor 2.979 wanted_factor 2.979 err_sf2_pct -25.8 err_sf3_pct 0.6} \
        {view hold factor below_floor fold_factor -0.373 floor -0.373 wanted_factor -0.512 fit_worst_pct 25.4}]
    usfx::report::sentence lpflow_x {100 160} $rows
} -result {lpflow_x (100 and 160 um): for setup assume a switch factor of 3.0 (fitted, over its lengths: rise 2.98 to 3.00, fall 2.58); the habit, 2, is up to 26% optimistic at the worst offset and 3 at most 6% pessimistic; for hold no folded factor is safe: the coupled runs want -0.51, below the floor -0.373 a ground capacitance can carry, and the floor is still up to 25% optimistic; time hold with the SDF, whose min delays are the best coupled runs (hold_delays.csv at other slews), not with the min SPEF's fold.}

test flow-table-5 {assume: rounds up to 0.1, never below the largest fit} -body {
    list [usfx::report::assume {2.579 3.000}] [usfx::report::assume {2.601}] [usfx::report::assume {2.6}]
} -result {3.0 2.7 2.6}

# ---------------------------------------------------------------- sample lengths

test flow-lengths-1 {each driver's lengths follow its own limits: 40% of min(L_cap, L_tr), rounded down to 5 um, recomputed here from the job's Liberty and sweep} -body {
    set pu [dict get $J perunit]
    set pin [usfx::flow::pin_cap_ff [dict get $J liberty] [dict get $J cells [dict get $J job receiver] subckt] D]
    set maxtr [expr {1000.0 * [dict get $J job limits max_transition_ns]}]
    set bad {}
    dict for {drv l} [dict get $J limits] {
        set mc [usfx::flow::max_cap_ff [dict get $J liberty] [dict get $J cells $drv subckt]]
        set lcap [expr {($mc - $pin) / ([dict get $pu cg_ff_per_um] + 3.0 * [dict get $pu cc_ff_per_um])}]
        set ltr ""
        foreach a [lrange [dict get $l sweep] 0 end-1] b [lrange [dict get $l sweep] 1 end] {
            lassign $a la sa
            lassign $b lb sb
            if {$sb > $maxtr && $ltr eq ""} { set ltr [expr {$la + ($lb - $la) * ($maxtr - $sa) / ($sb - $sa)}] }
        }
        set lmax [expr {$ltr eq "" ? $lcap : min($lcap, $ltr)}]
        set want [expr {int(floor(0.4 * $lmax / 5.0)) * 5}]
        if {abs($lcap - [dict get $l lcap_um]) > 1e-6 * $lcap || [dict get $l lengths_um] ne $want} {
            lappend bad "$drv: L_cap [dict get $l lcap_um] (here $lcap), lengths [dict get $l lengths_um] (here $want)"
        }
        if {[lindex [dict get $l sweep] end 0] < $lcap - 0.05} { lappend bad "$drv: the sweep stops short of L_cap" }
    }
    list [dict size [dict get $J limits]] $bad
} -result {5 {}}

test flow-lengths-2 {the nets the study ran are the rule's} -body {
    set want {}
    foreach drv [dict get $J job drivers] {
        foreach len [dict get $J limits $drv lengths_um] { lappend want [list $drv $len] }
    }
    expr {$want eq [dict get $J nets]}
} -result 1

# ---------------------------------------------------------------- figures and the gap list
proc gap_ids {} {
    set ids {}
    foreach line [split [readfile [file join $::usfx_root GAPS]] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set f [lmap x [split [string map {" | " \x1f} $line] \x1f] {string trim $x}]
        if {[llength $f] != 5} { error "GAPS: a row needs 5 fields: $line" }
        lappend ids [lindex $f 0]
    }
    return $ids
}

test flow-gaps-1 {every row of GAPS has five fields and a unique id} -body {
    set ids [gap_ids]
    expr {[llength $ids] == [llength [lsort -unique $ids]]}
} -result 1

test flow-gaps-2 {a figure the job judges unmet is in GAPS, and a met one is not} -body {
    set wrong {}
    set ids [gap_ids]
    dict for {f v} [dict get $J figures] {
        if {[dict get $v pass] == ($f in $ids)} { lappend wrong "$f pass=[dict get $v pass]" }
    }
    set wrong
} -result {}

test flow-gaps-3 {the figures the job judges: the held-out checks of the folds per view and driver, the Liberty gate per cell, SDF, OpenSTA with the SDF and OpenSTA on the SPEF alone per side (the SDF's hold delay model has no held-out check in the CI sample: its one training pair brackets no held-out slew; samples.test recomputes the full matrix's)} -body {
    lsort [dict keys [dict get $J figures]]
} -result {heldout.hold.lpflow_clkbufkapwr_4 heldout.hold.lpflow_inputiso0p_1 heldout.hold.lpflow_inputiso1p_1 heldout.hold.lpflow_isobufsrc_1 heldout.hold.lpflow_isobufsrc_8 heldout.setup.lpflow_clkbufkapwr_4 heldout.setup.lpflow_inputiso0p_1 heldout.setup.lpflow_inputiso1p_1 heldout.setup.lpflow_isobufsrc_1 heldout.setup.lpflow_isobufsrc_8 liberty.lpflow_bleeder_1 liberty.lpflow_clkbufkapwr_4 liberty.lpflow_clkinvkapwr_1 liberty.lpflow_inputiso0p_1 liberty.lpflow_inputiso1p_1 liberty.lpflow_inputisolatch_1 liberty.lpflow_isobufsrc_1 liberty.lpflow_isobufsrc_8 sdf.max sdf.min spef.max spef.min sta.max sta.min}

test flow-gaps-6 {the full matrix's figures (samples/report.txt) agree with GAPS too: unmet ones have a row, met ones none} -body {
    set text [readfile [file join $::usfx_root samples report.txt]]
    set at [string first "Figures\n" $text]
    set wrong {}
    set n 0
    foreach line [split [string range $text $at end] \n] {
        if {![regexp {^\s+(\S+)\s+(met|NOT MET)\s} $line -> f status]} continue
        incr n
        if {($status eq "met") == ($f in [gap_ids])} { lappend wrong "$f $status" }
    }
    list [expr {$n > 0}] $wrong
} -result {1 {}}

# The timing dict of one arc of a characterised cell (the job's characterised dict,
# written or left out).
proc arc_of {J full pin rp type} {
    foreach c [dict get $J characterised cells] {
        if {[dict get $c name] ne $full} continue
        foreach p [dict get $c pins] {
            if {[dict get $p name] ne $pin} continue
            foreach t [dict get $p timing] {
                if {[dict get $t related_pin] eq $rp && [dict get $t timing_type] eq $type} { return $t }
            }
        }
    }
    error "arc_of: $full has no $type arc $rp->$pin"
}
test flow-gaps-4 {the Liberty gate, recomputed here with the tests' own kit reader (tests/kitlib.tcl): every delay and transition table of every delay arc of every characterised cell, the same medians as the job's to 1e-6, and a cell is written exactly when its worst table is within 10% median} -body {
    set kit [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]
    set lt [kitlib::read_lib $kit tt_025C_1v80]
    set lib [readfile [dict get $J files liberty]]
    set bad {}
    set n 0
    dict for {cell g} [dict get $J liberty_gate] {
        set full sky130_fd_sc_hd__$cell
        set k 0
        set worst 0.0
        foreach t [dict get $g tables] {
            lassign [split [lindex [dict get $t arc] 0] >] rp pin
            set rp [string trimright $rp -]
            set kt [kitlib::table $lt $full $pin $rp [dict get $t table] [lindex [dict get $t arc] 1]]
            set arc [arc_of $J $full $pin $rp [lindex [dict get $t arc] 1]]
            set ref [kitlib::at $kt [dict get $arc index_1_ps] [dict get $arc index_2_ff]]
            set e [usfx::charlib::median_rel_error_pct $ref [dict get $arc [dict get $t table]]]
            if {abs($e - [dict get $t median_pct]) > 1e-6} { lappend bad "$cell [dict get $t arc] [dict get $t table]: $e here, [dict get $t median_pct] in the job" }
            set worst [expr {max($worst, $e)}]
            incr k
            incr n
        }
        set written [regexp "cell \\(\"$full\"\\)" $lib]
        if {$written != ($worst <= $limit)} { lappend bad "$cell: worst $worst, written $written" }
    }
    list [expr {$n >= 44}] $bad [expr {"liberty.extracted" in [gap_ids]}]
} -setup {
    set limit [dict get $J job gates liberty_median_extracted_pct]
} -result {1 {} 0}

test flow-libgate-1 {a cell that misses the Liberty gate is left out of the library whole, the others kept in order; the nets it drives, or all when it is the receiver, are left out of the models} -body {
    set libd [dict create name L cells [list [dict create name sky130_fd_sc_hd__a] [dict create name sky130_fd_sc_hd__b] [dict create name sky130_fd_sc_hd__r]]]
    set gate [dict create a {pass 1} b {pass 0} r {pass 1}]
    set w [usfx::flow::gated $libd $gate sky130_fd_sc_hd]
    set cells [dict create a {subckt sky130_fd_sc_hd__a} b {subckt sky130_fd_sc_hd__b} r {subckt sky130_fd_sc_hd__r}]
    set nets {{a 10} {b 10} {b 20} {a 30}}
    list [lmap c [dict get $w cells] {dict get $c name}] \
        [usfx::flow::modelled {receiver r} $nets $cells $w] \
        [usfx::flow::modelled {receiver b} $nets $cells $w]
} -result {{sky130_fd_sc_hd__a sky130_fd_sc_hd__r} {{{a 10} {a 30}} {{b 10} {b 20}}} {{} {{a 10} {b 10} {b 20} {a 30}}}}

test flow-libgate-2 {the Liberty gate is a figure per cell: met within 10% median, unmet past it, with its worst table; a left-out net has no path figure and no fold check (it stands on GAPS through its cell)} -body {
    set lg [dict create a {tables {} worst_pct 9.99 worst {A->X combinational cell_rise} pass 1} \
                        b {tables {} worst_pct 10.01 worst {A->X combinational rise_transition} pass 0}]
    set f [usfx::flow::figures [dict get $J job] [dict get $J study] [dict get $J sta] $lg]
    set first [lindex [dict get $J nets] 0]
    set g [usfx::flow::figures [dict get $J job] [dict get $J study] [dict get $J sta] {} [list $first]]
    set sta [dict get $J sta]
    dict unset sta spef max [lindex $first 0]
    list [dict get $f liberty.a pass] [dict get $f liberty.b pass] [dict get $f liberty.b detail] \
        [string match "*[usfx::study::short [lindex $first 0]] [lindex $first 1]um*" [dict get $g sta.max detail]] \
        [llength [usfx::flow::carried [dict get $J job] [dict get $J study] [dict create max [dict get $sta spef max] min [dict get $sta spef min]] [list $first]]]
} -result {1 0 {worst table A->X combinational rise_transition: median 10.0%} 0 0}

test flow-libgate-3 {the job's Liberty gate judged every cell of the Liberty's list, and the written library holds exactly those that pass} -body {
    set written [lmap c [dict get $J liberty cells] {dict get $c name}]
    set passed [lmap c [usfx::flow::liberty_cells [dict get $J job]] {
        expr {[dict get $J liberty_gate $c pass] ? "sky130_fd_sc_hd__$c" : [continue]}
    }]
    list [lsort [dict keys [dict get $J liberty_gate]]] [expr {$written eq $passed}]
} -result {{lpflow_bleeder_1 lpflow_clkbufkapwr_4 lpflow_clkinvkapwr_1 lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_inputisolatch_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8} 1}

test flow-gaps-5 {the rows for work not built yet: no glitch figure and no ss/ff corner exist} -body {
    list [dict exists [dict get $J figures] glitch.peak] \
        [catch {usfx::config::corner ss}] [catch {usfx::config::corner ff}] \
        [expr {"glitch.peak" in [gap_ids] && "corner.ss" in [gap_ids] && "corner.ff" in [gap_ids]}]
} -result {0 1 1 1}

# ---------------------------------------------------------------- limits
test flow-limit-1 {a sample net's load just above the driver's max_capacitance fails, just below passes} -body {
    list [usfx::flow::check_load drv 100 3 82.407 82.408] \
        [catch {usfx::flow::check_load drv 100 3 82.409 82.408} m] $m
} -result {1 1 {net of drv, 100 um: load 82.409 fF at factor 3 exceeds its max_capacitance 82.408 fF}}

test flow-limit-2 {every sample net stays within its driver's max_capacitance at the setup bound and the fit} -body {
    set pu [dict get $J perunit]
    set rcv [dict get $J cells [dict get $J job receiver] subckt]
    set pin [usfx::flow::pin_cap_ff [dict get $J liberty] $rcv D]
    set over {}
    dict for {drv byl} [dict get $J study spef_factors] {
        set maxcap [usfx::flow::max_cap_ff [dict get $J liberty] [dict get $J cells $drv subckt]]
        dict for {len f} $byl {
            foreach k [list 3 [dict get $f max]] {
                if {[usfx::wire::limits $pu -length_um $len -factor $k -pin_cap_ff $pin] > $maxcap} { lappend over $drv/$len/$k }
            }
        }
    }
    set over
} -result {}

test flow-limit-3 {a transition just above max_transition fails, just below passes} -body {
    list [usfx::flow::check_slew drv 100 1499.9 1500.0] \
        [catch {usfx::flow::check_slew drv 180 1500.1 1500.0} m] $m
} -result {1 1 {net of drv, 180 um: transition 1500.1 ps at the receiver pin exceeds max_transition 1500.0 ps}}

test flow-limit-4 {every sample net's receiver-pin transition is within max_transition} -body {
    set over {}
    set n 0
    dict for {drv byl} [dict get $J study max_slew_ps] {
        dict for {len s} $byl {
            incr n
            if {$s > 1000.0 * [dict get $J job limits max_transition_ns]} { lappend over $drv/$len }
        }
    }
    list $n $over
} -result {5 {}}

# ---------------------------------------------------------------- gates just past their limits
test flow-gate-path-1 {the path gate (10%): just past on each side fails, just inside passes} -body {
    set g [dict get $J job gates path_delay_pct]
    lmap v [list [expr {100 + $g + 1e-6}] [expr {100 + $g - 1e-6}] [expr {100 - $g - 1e-6}] [expr {100 - $g + 1e-6}]] {
        dict get [usfx::fit::within_pct $v 100.0 $g] pass
    }
} -result {0 1 0 1}

test flow-gate-heldout-1 {the held-out gate (5% or 2 ps): relative bound just past on each side} -body {
    set g [dict get $J job gates]
    set p [dict get $g heldout_delay_pct]
    set a [dict get $g heldout_delay_ps]
    set ref 1000.0
    set b [expr {$ref * $p / 100.0}]
    lmap v [list [expr {$ref + $b + 1e-6}] [expr {$ref + $b - 1e-6}] [expr {$ref - $b - 1e-6}] [expr {$ref - $b + 1e-6}]] {
        dict get [usfx::fit::within $v $ref $p $a] pass
    }
} -result {0 1 0 1}

test flow-gate-heldout-2 {the held-out gate (5% or 2 ps): absolute bound just past on each side} -body {
    set g [dict get $J job gates]
    set p [dict get $g heldout_delay_pct]
    set a [dict get $g heldout_delay_ps]
    set ref 20.0
    lmap v [list [expr {$ref + $a + 1e-6}] [expr {$ref + $a - 1e-6}] [expr {$ref - $a - 1e-6}] [expr {$ref - $a + 1e-6}]] {
        dict get [usfx::fit::within $v $ref $p $a] pass
    }
} -result {0 1 0 1}

test flow-figures-1 {figures judge a model 10.01% off as unmet and 9.99% as met, on each side, for the SDF, OpenSTA with it and OpenSTA on the SPEF alone} -body {
    set study [dict create heldout {} hold_model {checks {}} paths [list \
        [dict create driver d length_um 100 edge rise triple max sdf_ps 110.01 coupled_ps 100.0] \
        [dict create driver d length_um 100 edge rise triple min sdf_ps 90.01 coupled_ps 100.0]]]
    set arr [dict create sta [dict create max {d {100 {max_rise 89.99}}} min {d {100 {min_rise 109.99}}}] \
        spef [dict create max {d {100 {max_rise 110.01}}} min {d {100 {min_rise 89.99}}}]]
    set f [usfx::flow::figures [dict get $J job] $study $arr]
    lmap k {sdf.max sdf.min sta.max sta.min spef.max spef.min} {dict get $f $k pass}
} -result {0 1 0 1 0 0}

test flow-figures-2 {the held-out check of the SDF's hold delay model: a figure per driver, 5% or 2 ps, just past fails} -body {
    set study [dict create heldout {} paths {} hold_model [dict create checks [list \
        [dict create driver lpflow_isobufsrc_1 length_um 70 edge rise coupled_ps 100.0 model_ps 105.01] \
        [dict create driver lpflow_isobufsrc_8 length_um 430 edge fall coupled_ps 100.0 model_ps 95.01]]]]
    set f [usfx::flow::figures [dict get $J job] $study {}]
    list [dict keys $f] [dict get $f heldout.sdf_min.lpflow_isobufsrc_1 pass] [dict get $f heldout.sdf_min.lpflow_isobufsrc_8 pass]
} -result {{heldout.sdf_min.lpflow_isobufsrc_1 heldout.sdf_min.lpflow_isobufsrc_8} 0 1}

# ---------------------------------------------------------------- the hold view

test flow-hold-1 {the SDF's min is each net and edge's best coupled run at the fastest training victim slew (points.csv), its max the fold at the fitted setup factor at the slowest} -body {
    set vt [dict get $J job victim_slews_ps]
    set bad {}
    foreach p [dict get $J study paths] {
        set best ""
        foreach r [csv_list [dict get $J files points]] {
            if {[dict get $r driver] ne [dict get $p driver] || [dict get $r length_um] != [dict get $p length_um]
                || [dict get $r edge] ne [dict get $p edge] || [dict get $r noise] || [dict get $r heldout]} continue
            if {[dict get $p triple] eq "min"} {
                if {[dict get $r direction] ne "same" || [dict get $r victim_slew_ps] != [tcl::mathfunc::min {*}$vt]} continue
                if {$best eq "" || [dict get $r delay_coupled_ps] < $best} { set best [dict get $r delay_coupled_ps] }
            } else {
                if {[dict get $r direction] ne "opposite" || [dict get $r victim_slew_ps] != [tcl::mathfunc::max {*}$vt]} continue
                if {$best eq "" || [dict get $r delay_coupled_ps] > $best} { set best [dict get $r delay_coupled_ps] }
            }
        }
        if {abs($best - [dict get $p coupled_ps]) > 0.006} { lappend bad "[dict get $p driver] [dict get $p edge] [dict get $p triple]: $best against [dict get $p coupled_ps]" }
        set s [dict get $J study sdf [dict get $p driver] [dict get $p length_um] [dict get $p edge] [dict get $p triple]]
        set src [expr {[dict get $p triple] eq "min" ? "coupled" : "fold"}]
        if {[dict get $s source] ne $src} { lappend bad "[dict get $p driver] [dict get $p triple]: source [dict get $s source]" }
        if {abs([dict get $s drv_ps] + [dict get $s wire_ps] - [dict get $p sdf_ps]) > 1e-9} { lappend bad "[dict get $p driver]: split" }
    }
    list [llength [dict get $J study paths]] $bad
} -result {20 {}}

test flow-hold-2 {hold_delays.csv: one row per net, edge and training slew pair; its best delay is the pair's smallest same-direction row of points.csv, its uncoupled delay the rows' delay_sf0_ps, the speed-up their difference} -body {
    set hd [csv_list [dict get $J files hold_delays]]
    set pts [csv_list [dict get $J files points]]
    set bad {}
    foreach h $hd {
        set best ""
        set d0 ""
        foreach r $pts {
            if {[dict get $r driver] ne [dict get $h driver] || [dict get $r length_um] != [dict get $h length_um]
                || [dict get $r edge] ne [dict get $h edge] || [dict get $r direction] ne "same"
                || [dict get $r victim_slew_ps] != [dict get $h victim_slew_ps]
                || [dict get $r aggressor_slew_ps] != [dict get $h aggressor_slew_ps]} continue
            set d0 [dict get $r delay_sf0_ps]
            if {[dict get $r noise]} continue
            if {$best eq "" || [dict get $r delay_coupled_ps] < [dict get $best delay_coupled_ps]} { set best $r }
        }
        # The offset: one of the rows at the best delay (ties at 0.01 ps exist).
        set offs [lmap r $pts {expr {[dict get $r driver] eq [dict get $h driver] && [dict get $r length_um] == [dict get $h length_um]
            && [dict get $r edge] eq [dict get $h edge] && [dict get $r direction] eq "same" && ![dict get $r noise]
            && [dict get $r victim_slew_ps] == [dict get $h victim_slew_ps] && [dict get $r aggressor_slew_ps] == [dict get $h aggressor_slew_ps]
            && abs([dict get $r delay_coupled_ps] - [dict get $h delay_best_ps]) <= 0.006 ? [dict get $r offset_ps] : [continue]}}]
        if {abs([dict get $best delay_coupled_ps] - [dict get $h delay_best_ps]) > 0.006
            || [lsearch -exact -real $offs [dict get $h offset_ps]] < 0
            || abs($d0 - [dict get $h delay_sf0_ps]) > 0.006
            || abs([dict get $h delay_best_ps] - [dict get $h delay_sf0_ps] - [dict get $h speedup_ps]) > 0.011} {
            lappend bad $h
        }
    }
    list [llength $hd] $bad
} -result {10 {}}

test flow-hold-6 {hold_delays.csv names the run the SDF's min carries: one row per net and edge, at the fastest training victim slew, with the study's offset and aggressor slew} -body {
    set hd [csv_list [dict get $J files hold_delays]]
    set vs [tcl::mathfunc::min {*}[dict get $J job victim_slews_ps]]
    set bad {}
    set n 0
    foreach net [dict get $J nets] {
        lassign $net drv len
        foreach edge {rise fall} {
            set m [dict get $J study sdf $drv $len $edge min]
            set h [lmap r $hd {expr {[dict get $r driver] eq $drv && [dict get $r length_um] == $len
                && [dict get $r edge] eq $edge && [dict get $r sdf_offset_ps] ne "" ? $r : [continue]}}]
            incr n [llength $h]
            set h [lindex $h 0]
            if {[dict get $h victim_slew_ps] != $vs || [dict get $h aggressor_slew_ps] != [dict get $m aggressor_slew_ps]
                || abs([dict get $h sdf_offset_ps] - [dict get $m offset_ps]) > 0.06} { lappend bad "$drv $edge" }
        }
    }
    list $n $bad
} -result {10 {}}

test flow-hold-3 {the CI sample's one training slew pair brackets no held-out slew: the hold delay model has no held-out check here (a table is not judged outside its slews)} -body {
    list [dict get $J job victim_slews_ps] [dict get $J job aggressor_slews_ps] [dict get $J study hold_model checks]
} -result {400 20 {}}

test flow-hold-4 {the min SPEF's header: a floor, not a bound, with its measured optimism per driver; the max SPEF's its one factor per net} -body {
    set t [readfile [dict get $J files spef_min]]
    set m [readfile [dict get $J files spef_max]]
    set drivers [lmap l [split $t \n] {expr {[regexp {^//   (lpflow_\S+): [-+][0-9.]+% } $l -> d] ? $d : [continue]}}]
    list [regexp {// .*FLOOR, NOT A BOUND} $t] [expr {$drivers eq [dict get $J job drivers]}] \
        [regexp {// Time hold with usfx_pin_nets.sdf} $t] [regexp {// Usfx max view \(setup\)} $m]
} -result {1 1 1 1}

test flow-hold-5 {the SPEFs' notes: per driver, the range of the study's folds against the coupled extremes, each end with its net and edge} -body {
    set folds [list \
        [dict create driver a length_um 10 edge rise triple min factor -0.373 victim_slew_ps 50 fold_ps 120.0 coupled_ps 100.0] \
        [dict create driver a length_um 10 edge fall triple min factor -0.373 victim_slew_ps 50 fold_ps 110.0 coupled_ps 100.0] \
        [dict create driver b length_um 20 edge rise triple min factor -0.373 victim_slew_ps 50 fold_ps 95.0 coupled_ps 100.0] \
        [dict create driver a length_um 10 edge rise triple max factor 3.0 victim_slew_ps 400 fold_ps 101.0 coupled_ps 100.0] \
        [dict create driver a length_um 10 edge fall triple max factor 3.0 victim_slew_ps 400 fold_ps 130.0 coupled_ps 100.0]]
    set study [dict create ks {-0.373 0 1} spef_folds $folds]
    set job [dict create drivers {a b}]
    list [lrange [usfx::report::spef_notes $job $study min] end-2 end] [lindex [usfx::report::spef_notes $job $study max] end]
} -result {{{  a: +10.0% (10 um fall) to +20.0% (10 um rise)} {  b: -5.0% (20 um rise) to -5.0% (20 um rise)} {Time hold with usfx_pin_nets.sdf: its min delays are the best coupled runs, not a fold.}} {  a: +1.0% (10 um rise) to +30.0% (10 um fall)}}

test flow-carried-1 {each SPEF must carry the study's fold: OpenSTA 10.01% off it is named with both delays, 9.99% passes, on each side} -body {
    set folds [list \
        [dict create driver lpflow_isobufsrc_1 length_um 70 edge rise triple max factor 3.013 victim_slew_ps 400 fold_ps 100.0 coupled_ps 90.0] \
        [dict create driver lpflow_isobufsrc_1 length_um 70 edge fall triple min factor -0.373 victim_slew_ps 400 fold_ps 100.0 coupled_ps 90.0]]
    set spef [dict create max {lpflow_isobufsrc_1 {70 {max_rise 110.01}}} min {lpflow_isobufsrc_1 {70 {min_fall 90.01}}}]
    set a [usfx::flow::carried [dict get $J job] [dict create spef_folds $folds] $spef]
    set spef [dict create max {lpflow_isobufsrc_1 {70 {max_rise 109.99}}} min {lpflow_isobufsrc_1 {70 {min_fall 89.99}}}]
    set b [usfx::flow::carried [dict get $J job] [dict create spef_folds $folds] $spef]
    list $a $b
} -result {{{max SPEF, net pin_isobufsrc_1_70um rise: OpenSTA 110.0 ps against the study's fold at SF 3.013, 100.0 ps (+10.0%, limit 10%)}} {{min SPEF, net pin_isobufsrc_1_70um fall: OpenSTA 90.0 ps against the study's fold at SF -0.373, 100.0 ps (-10.0%, limit 10%)}}}

# ---------------------------------------------------------------- planted faults (tests build them)
test flow-fault-1 {Cc written in pF instead of fF (a per-unit dict the test builds) is caught on every net by the fold check of the max SPEF, not by a tool error} -body {
    set d [file join [tcltest::temporaryDirectory] fault_cc_pf]
    file mkdir $d
    set job [dict get $J job]
    set nets [dict get $J nets]
    set pu [dict get $J perunit]
    dict set pu cc_ff_per_um [usfx::ff2pf [dict get $pu cc_ff_per_um]]
    set fac [dict create]
    dict for {drv byl} [dict get $J study spef_factors] {
        dict for {len f} $byl { dict set fac $drv $len [dict get $f max] }
    }
    set spef [usfx::spef::write_file [file join $d max.spef] \
        [usfx::flow::spef_dict $job $nets $pu $fac max {}]]
    set vt [dict get $job victim_slews_ps]
    set arr [usfx::flow::sta_arrivals [file join $d sta] [dict get $J files liberty] \
        [dict get $J files verilog] $spef max [tcl::mathfunc::max {*}$vt] $job $nets]
    set miss [usfx::flow::carried $job [dict get $J study] [dict create max $arr min [dict get $J sta spef min]]]
    set caught [lsort -unique [lmap m $miss {regexp -inline {pin_\S+ (?:rise|fall)} $m}]]
    list [llength $caught] [expr {2 * [llength $nets]}] [lsearch -all -inline -not -glob $miss {max SPEF*}]
} -cleanup {
    file delete -force $d
} -result {10 10 {}}

test flow-fault-2 {without a fault every SPEF carries the study's fold on every net (the check the faults trip is clean)} -body {
    usfx::flow::carried [dict get $J job] [dict get $J study] [dict get $J sta spef]
} -result {}

test flow-fault-3 {the flow has no fault branch: -fault is an unknown key} -body {
    usfx::flow::run -out x -pdk_root x -workers 1 -fault cc_pf
} -returnCodes error -match glob -result {flow::run: unknown key -fault*}

cleanupTests
