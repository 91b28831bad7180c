# study-study.test -- the pure procs of the switch-factor study: instance lines, deck parameters
# of a point, blocks and grids, run lengths, the fold grid, offsets, refinement, extremes,
# and the measurements of one point on synthetic waveforms. No ngspice run.
source [file join [file dirname [info script]] common.tcl]
source [file join $::usfx_root tests cases net_context.tcl]
package require usfx::ramp

# The error code and message of a script that must fail.
proc st_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
# The context of tests/cases/net_context.tcl: VDD 1.80 V, Cg 0.04 fF/um, Cc 0.1 fF/um
# (-Cg/Cc = -0.4, floor -0.38), job vin_t50 1000 ps, settle 1000 ps + 40 ps/fF.
set ::st_ctx [net_context]
set ::st_job [dict get $::st_ctx job]
# A point of the isobufsrc_1 net (the context's driver): mode len vs as off edge dir sf.
proc st_pt {args} { usfx::study::pt lpflow_isobufsrc_1 {*}$args }

# ---------------------------------------------------------------- instance

test study-instance-1 {isobufsrc: A, SLEEP tied low, power pins, X, in the subckt's order} -body {
    usfx::study::instance Xvd lpflow_isobufsrc_1 sky130_fd_sc_hd__lpflow_isobufsrc_1 \
        {A SLEEP VGND VNB VPB VPWR X} vin v0
} -result {Xvd vin 0 0 0 vdd vdd v0 sky130_fd_sc_hd__lpflow_isobufsrc_1}

test study-instance-2 {inputisolatch: D, SLEEP_B tied high, Q} -body {
    usfx::study::instance Xvr lpflow_inputisolatch_1 sky130_fd_sc_hd__lpflow_inputisolatch_1 \
        {D SLEEP_B VGND VNB VPB VPWR Q} v10 vq
} -result {Xvr v10 vdd 0 0 vdd vdd vq sky130_fd_sc_hd__lpflow_inputisolatch_1}

test study-instance-3 {another pin order, with KAPWR} -body {
    usfx::study::instance X1 lpflow_isobufsrc_8 sub {VPWR X KAPWR A VGND SLEEP VNB VPB} in out
} -result {X1 vdd out vdd in 0 0 0 vdd sub}

test study-instance-4 {a cell without pin roles} -body {
    st_error { usfx::study::instance X1 lpflow_clkinvkapwr_1 sub {A KAPWR VGND VNB VPB VPWR Y} in out }
} -result {{USFX ARGS} {cell lpflow_clkinvkapwr_1: Usfx has no pin roles for it in a net deck}}

test study-instance-5 {the weak hold on a quiet victim: its VPWR pin on the wire, SHORT high, no input} -body {
    usfx::study::instance Xvd lpflow_bleeder_1 sub {SHORT VGND VNB VPB VPWR} vin v0
} -result {Xvd vdd 0 0 vdd v0 sub}

test study-instance-5 {a pin without a connection} -body {
    st_error { usfx::study::instance X1 lpflow_isobufsrc_1 sub {A SLEEP Z VGND VNB VPB VPWR X} in out }
} -result {{USFX ARGS} {cell lpflow_isobufsrc_1: pin Z has no connection in the net deck}}

test study-context-1 {the context's instances: drivers and both receivers} -body {
    split [dict get $::st_ctx values INSTANCES] \n
} -result {{Xvd vin 0 0 0 vdd vdd v0 sky130_fd_sc_hd__lpflow_isobufsrc_1} {Xad ain 0 0 0 vdd vdd a0 sky130_fd_sc_hd__lpflow_isobufsrc_8} {Xvr v10 vdd 0 0 vdd vdd vq sky130_fd_sc_hd__lpflow_inputisolatch_1} {Xar a10 vdd 0 0 vdd vdd aq sky130_fd_sc_hd__lpflow_inputisolatch_1}}

test study-context-2 {probes, far nodes, floor} -body {
    list [dict get $::st_ctx probes] [dict get $::st_ctx far] [dict get $::st_ctx afar] \
        [dict get $::st_ctx k_floor] [dict get $::st_ctx values SLEW_FULL_FACTOR]
} -match approx -result {{vin ain v0 v10 a0 a10} v10 a10 -0.38 1.6666666667}

test study-context-3 {a cell without a netlist} -body {
    st_error { usfx::study::context -kit {models_file m} -job $::st_job -driver lpflow_isobufsrc_1 \
        -thresholds $::net_thresholds -perunit $::net_perunit -settle_ps_per_ff 40 \
        -cells [dict remove $::net_cells lpflow_isobufsrc_8] }
} -result {{USFX ARGS} {study: no netlist for cell lpflow_isobufsrc_8}}

# ---------------------------------------------------------------- deck_params

# Expected vin_from vin_to ain_from ain_to per edge and direction (non-inverting drivers).
set ::st_levels {
    rise opposite {0 1.80 1.80 0}
    rise same     {0 1.80 0 1.80}
    rise quiet    {0 1.80 0 0}
    fall opposite {1.80 0 0 1.80}
    fall same     {1.80 0 1.80 0}
    fall quiet    {1.80 0 0 0}
}
set i 0
foreach {edge dir levels} $::st_levels {
    foreach {mode couple sf} {coupled 1 1 folded 0 2.5} {
        incr i
        test study-params-$i "deck parameters: $edge $dir $mode" -body {
            usfx::study::deck_params $::st_ctx [st_pt $mode 180 50 300 -12.5 $edge $dir $sf]
        } -result [concat {length_um 180 victim_slew_ps 50 aggressor_slew_ps 300 offset_ps -12.5} \
            [list vin_from [lindex $levels 0] vin_to [lindex $levels 1] \
                 ain_from [lindex $levels 2] ain_to [lindex $levels 3] couple $couple sf $sf]]
    }
}

test study-params-fold-1 {a folded factor at -Cg/Cc cannot be folded} -body {
    st_error { usfx::study::deck_params $::st_ctx [st_pt folded 100 50 20 0 rise quiet -0.4] }
} -result {{USFX FOLD} {point driver=lpflow_isobufsrc_1 mode=folded length_um=100 victim_slew_ps=50 aggressor_slew_ps=20 offset_ps=0 edge=rise direction=quiet sf=-0.4: factor -0.4 leaves a wire node capacitance <= 0 (Cg + sf*Cc); it cannot be folded}}

test study-params-fold-2 {below -Cg/Cc} -body {
    usfx::study::deck_params $::st_ctx [st_pt folded 180 400 20 0 fall quiet -1]
} -returnCodes error -result {point driver=lpflow_isobufsrc_1 mode=folded length_um=180 victim_slew_ps=400 aggressor_slew_ps=20 offset_ps=0 edge=fall direction=quiet sf=-1: factor -1 leaves a wire node capacitance <= 0 (Cg + sf*Cc); it cannot be folded}

test study-params-fold-3 {just above -Cg/Cc, and the floor, can be folded} -body {
    list [dict get [usfx::study::deck_params $::st_ctx [st_pt folded 100 50 20 0 rise quiet -0.399]] sf] \
        [dict get [usfx::study::deck_params $::st_ctx [st_pt folded 100 50 20 0 rise quiet -0.38]] sf]
} -result {-0.399 -0.38}

test study-params-fold-4 {the check is for folded points only} -body {
    dict get [usfx::study::deck_params $::st_ctx [st_pt coupled 100 50 20 0 rise opposite -1]] couple
} -result 1

test study-params-bad {an unknown edge, direction, mode} -body {
    list [st_error { usfx::study::deck_params $::st_ctx [st_pt folded 100 50 20 0 up quiet 1] }] \
        [st_error { usfx::study::deck_params $::st_ctx [st_pt folded 100 50 20 0 rise across 1] }] \
        [st_error { usfx::study::deck_params $::st_ctx [st_pt glued 100 50 20 0 rise quiet 1] }]
} -result {{{USFX ARGS} {point edge: "up" is not one of rise, fall}} {{USFX ARGS} {point direction: "across" is not one of opposite, same, quiet}} {{USFX ARGS} {point mode: "glued" is not one of coupled, folded}}}

test study-canon-1 {canon: deck parameters in the deck's order, as doubles} -body {
    usfx::study::canon [usfx::study::deck_params $::st_ctx [st_pt coupled 100 50 20 -7 fall same 1]]
} -result {100.0 50.0 20.0 -7.0 1.8 0.0 1.8 0.0 1.0 1.0}

# ---------------------------------------------------------------- grids, blocks

set ::st_keys {length_um victim_slew_ps aggressor_slew_ps offset_ps}
proc st_ds {rows} {
    lmap {l v a o} $rows {dict create length_um $l victim_slew_ps $v aggressor_slew_ps $a offset_ps $o}
}
# Every point a list of grids covers, as sorted rows.
proc st_cover {grids} {
    set out {}
    foreach g $grids {
        lassign $g sweep
        set pts [usfx::ngspice::block_points [dict create fixed {} sweep $sweep]]
        foreach p $pts { lappend out [dict get $p key] }
    }
    lsort $out
}

test study-grids-1 {a full grid is one sweep} -body {
    usfx::study::grids [st_ds {100 50 20 0  100 50 20 10  100 400 20 0  100 400 20 10}] $::st_keys
} -result {{{{length_um 100} {victim_slew_ps {50 400}} {aggressor_slew_ps 20} {offset_ps {0 10}}}}}

test study-grids-2 {three points that are not a grid: split on the first key with two values} -body {
    usfx::study::grids [st_ds {100 50 20 0  100 50 20 10  100 400 20 0}] $::st_keys
} -result {{{{length_um 100} {victim_slew_ps 50} {aggressor_slew_ps 20} {offset_ps {0 10}}}} {{{length_um 100} {victim_slew_ps 400} {aggressor_slew_ps 20} {offset_ps 0}}}}

test study-grids-3 {a scattered set: every point exactly once} -body {
    set rows {100 50 20 0  100 50 20 10  100 50 300 -5  180 50 20 0  180 400 300 7.5
              180 400 300 12.5  180 400 20 7.5  100 400 20 0}
    set g [usfx::study::grids [st_ds $rows] $::st_keys]
    set want [lsort [lmap {l v a o} $rows {list $l $v $a $o}]]
    list [expr {[st_cover $g] eq $want}] [llength [st_cover $g]]
} -result {1 8}

test study-grids-4 {duplicate points} -body {
    st_error { usfx::study::grids [st_ds {100 50 20 0  100 50 20 0}] $::st_keys }
} -result {{USFX SPICE} {study: duplicate points in a block}}

test study-blocks-1 {points grouped by their fixed parameters, each block with its run length} -body {
    set dp [lmap p [list [st_pt coupled 100 50 20 0 rise opposite 1] [st_pt coupled 100 50 20 10 rise opposite 1] \
        [st_pt folded 100 50 20 0 rise quiet 2] [st_pt coupled 180 50 20 0 rise opposite 1] \
        [st_pt coupled 100 50 20 10 rise opposite 1]] {usfx::study::deck_params $::st_ctx $p}]
    lmap b [usfx::study::blocks $::st_ctx $dp] {
        list [dict get $b fixed] [dict get $b sweep] [dict get $b tstep_ps] [dict get $b tstop_ps]
    }
} -result {{{vin_from 0 vin_to 1.80 ain_from 0 ain_to 0 couple 0 sf 2} {{length_um 100} {victim_slew_ps 50} {aggressor_slew_ps 20} {offset_ps 0}} 10 3000} {{vin_from 0 vin_to 1.80 ain_from 1.80 ain_to 0 couple 1 sf 1} {{length_um 100} {victim_slew_ps 50} {aggressor_slew_ps 20} {offset_ps {0 10}}} 10 3400} {{vin_from 0 vin_to 1.80 ain_from 1.80 ain_to 0 couple 1 sf 1} {{length_um 180} {victim_slew_ps 50} {aggressor_slew_ps 20} {offset_ps 0}} 10 4500}}

# ---------------------------------------------------------------- tstop_ps

# vin_t50 1000 + offset + 1000 + 40 ps/fF * len * (Cg + k Cc), k = 3 coupled, max(1, sf)
# folded; rounded up to 100 ps.
test study-tstop-1 {coupled: 100 um 34 fF -> 3360 -> 3400; 180 um 61.2 fF -> 4448 -> 4500} -body {
    list [usfx::study::tstop_ps $::st_ctx {couple 1 sf 1} {{length_um 100}} 0] \
        [usfx::study::tstop_ps $::st_ctx {couple 1 sf 1} {{length_um {100 180}}} 0]
} -result {3400 4500}

test study-tstop-2 {folded: grows with the factor (0.5 and 1 the same, 4 longer)} -body {
    lmap sf {-0.3 0.5 1 4} { usfx::study::tstop_ps $::st_ctx [list couple 0 sf $sf] {{length_um 100}} 0 }
} -result {2600 2600 2600 3800}

test study-tstop-3 {grows with the latest offset} -body {
    list [usfx::study::tstop_ps $::st_ctx {couple 1 sf 1} {{length_um 100}} 250] \
        [usfx::study::tstop_ps $::st_ctx {couple 0 sf 4} {{length_um 180}} 250]
} -result {3700 5500}

# ---------------------------------------------------------------- fold_grid

test study-fold-grid-1 {the job's grid with the floor below it} -body {
    usfx::study::fold_grid $::st_job [dict get $::st_ctx k_floor]
} -result {-0.38 -0.25 0 0.5 1 1.5 2 2.5 3 3.5 4}

test study-fold-grid-2 {holds 0 1 2 3 and starts at the floor} -body {
    set ks [usfx::study::fold_grid $::st_job [dict get $::st_ctx k_floor]]
    list [lmap k {0 1 2 3} {expr {[lsearch -exact -real $ks $k] >= 0}}] \
        [expr {[lindex $ks 0] == round([dict get $::st_ctx k_floor] * 1e4) / 1e4}]
} -result {{1 1 1 1} 1}

test study-fold-grid-3 {a floor above the grid's lowest factor replaces the factors below it} -body {
    usfx::study::fold_grid $::st_job -0.19
} -result {-0.19 0 0.5 1 1.5 2 2.5 3 3.5 4}

test study-fold-grid-4 {the job's factors sorted} -body {
    usfx::study::fold_grid [dict replace $::st_job fold_factors {3 1 0 2 -0.1}] [dict get $::st_ctx k_floor]
} -result {-0.38 -0.1 0 1 2 3}

test study-fold-grid-5 {a grid without 2} -body {
    st_error { usfx::study::fold_grid [dict replace $::st_job fold_factors {0 1 3}] [dict get $::st_ctx k_floor] }
} -result {{USFX FIT} {the fold factors lack 2}}

# ---------------------------------------------------------------- offsets

# Victim at the receiver pin: 20-80 % slew 240 ps (T_R2 = 200 ps, step 50 ps), 50 % at
# 300 ps; aggressor slew 60 ps (T_R1 = 50 ps), 50 % at 100 ps after its input.
set ::st_vic {far_slew_ps 240 far_t50_ps 300}
set ::st_agg {agg_slew_ps 60 agg_t50_ps 100}

test study-offsets-1 {opposite: centred on the ramp's worst offset moved to the input} -body {
    set node [usfx::ramp::worst_offset_ps -victim_slew_ps 240 -aggressor_slew_ps 60 \
        -slew_lower_pct 20 -slew_upper_pct 80]
    set offs [usfx::study::offsets $::st_ctx $::st_vic $::st_agg opposite 5]
    list $node [expr {$node + 300 - 100}] $offs
} -match approx -result {-50.0 150.0 {50.0 100.0 150.0 200.0 250.0}}

test study-offsets-2 {an even count straddles the centre (held-out grids fall between)} -body {
    usfx::study::offsets $::st_ctx $::st_vic $::st_agg opposite 4
} -result {75.0 125.0 175.0 225.0}

test study-offsets-3 {same: centred on the middle of the best-case span (-T_R2/2 at the node)} -body {
    usfx::study::offsets $::st_ctx $::st_vic $::st_agg same 5
} -result {0.0 50.0 100.0 150.0 200.0}

test study-offsets-4 {count and spacing follow the victim slew; rounded to 0.1 ps} -body {
    set offs [usfx::study::offsets $::st_ctx {far_slew_ps 100 far_t50_ps 0} {agg_slew_ps 60 agg_t50_ps 0} opposite 3]
    # T_R2 = 83.333 ps, step 20.833 ps, centre -50 ps.
    list [llength $offs] $offs
} -result {3 {-70.8 -50.0 -29.2}}

test study-offsets-5 {one offset is the centre} -body {
    usfx::study::offsets $::st_ctx $::st_vic $::st_agg opposite 1
} -result {150.0}

# ---------------------------------------------------------------- refine, extreme

# The runs of one slew pair, sorted by offset: rows offset delay noise -> {offset delay noise}.
proc st_R {rows} {
    set out {}
    foreach {off d noise} $rows { lappend out [list $off $d $noise] }
    lsort -real -index 0 $out
}
set ::st_what "net lpflow_isobufsrc_1 length_um=100 victim_slew_ps=50 aggressor_slew_ps=20 edge=rise opposite"
proc st_refine {view rows count} { usfx::study::refine $::st_job $view [st_R $rows] $count $::st_what }

test study-refine-1 {setup, best inside: between its neighbours, not repeating it} -body {
    st_refine setup {0 100 0 10 110 0 20 120 0 30 115 0 40 105 0} 3
} -result {15.0 25.0}

test study-refine-2 {towards a noise neighbour on the right} -body {
    st_refine setup {0 100 0 10 110 0 20 120 0 30 500 1} 3
} -result {22.5 25.0 27.5}

test study-refine-3 {towards a noise neighbour on the left} -body {
    st_refine setup {0 900 1 10 130 0 20 120 0} 3
} -result {2.5 5.0 7.5}

test study-refine-4 {best at the last offset: march outwards at 1, 2, 4 steps} -body {
    st_refine setup {0 100 0 10 110 0 20 130 0} 3
} -result {30.0 40.0 60.0}

test study-refine-5 {best at the first offset: march outwards at 1, 2, 4 steps} -body {
    st_refine setup {0 140 0 10 110 0 20 100 0} 3
} -result {-10.0 -20.0 -40.0}

test study-bracketed-1 {bracketed: neighbours on both sides, or a noise neighbour; not at an open end} -body {
    list [usfx::study::bracketed $::st_job setup [st_R {0 100 0 10 130 0 20 110 0}] x] \
        [usfx::study::bracketed $::st_job setup [st_R {0 100 0 10 130 0 20 900 1}] x] \
        [usfx::study::bracketed $::st_job setup [st_R {0 100 0 10 110 0 20 130 0}] x] \
        [usfx::study::bracketed $::st_job hold [st_R {0 80 0 10 90 0 20 95 0}] x]
} -result {1 1 0 0}

test study-refine-6 {hold: towards the smallest delay} -body {
    st_refine hold {-10 90 0 0 80 0 10 85 0 20 95 0} 3
} -result {-5.0 5.0}

test study-refine-7 {never repeats an offset, run or just made (0.1 ps rounding)} -body {
    st_refine setup {0 100 0 20 120 0 20.2 500 1} 3
} -result {20.1}

test study-refine-8 {the largest noise delay is ignored} -body {
    st_refine setup {0 100 0 10 900 1 20 120 0 30 110 0} 1
} -result {15.0}

test study-refine-9 {every offset noise: the search marches outward on both sides, 1, 2, 4 steps, to where the victim switches on its own; the extreme of such a pair is still no value} -body {
    list [st_refine hold {0 100 1 10 110 1 20 115 1} 3] [st_refine hold {0 100 1 10 110 1} 1] \
        [st_error { usfx::study::extreme $::st_job setup [st_R {0 100 1 10 110 1}] $::st_what }]
} -result {{-10.0 30.0 -20.0 40.0 -40.0 60.0} {-10.0 20.0} {{USFX MEAS} {net lpflow_isobufsrc_1 length_um=100 victim_slew_ps=50 aggressor_slew_ps=20 edge=rise opposite: every offset run is noise}}}

test study-refine-10 {a single run: a Usfx error naming the net, not a Tcl expression error} -body {
    st_error { st_refine setup {0 100 0} 3 }
} -result {{USFX MEAS} {net lpflow_isobufsrc_1 length_um=100 victim_slew_ps=50 aggressor_slew_ps=20 edge=rise opposite: one offset run cannot be refined (the job needs two or more offsets)}}

test study-extreme-1 {setup: the largest non-noise delay} -body {
    usfx::study::extreme $::st_job setup [st_R {0 100 0 10 900 1 20 120 0 30 110 0}] x
} -result 120

test study-extreme-3 {hold: the smallest} -body {
    usfx::study::extreme $::st_job hold [st_R {-10 90 0 0 80 0 10 85 0}] x
} -result 80

test study-extreme-5 {hold: a noise point (a glitch across 50% ahead of the driver) is left out} -body {
    usfx::study::extreme $::st_job hold [st_R {-20 15 1 -10 90 0 0 80 0 10 85 0}] x
} -result 80

test study-extreme-6 {all noise} -body {
    st_error { usfx::study::extreme $::st_job setup [st_R {0 100 1 10 130 1}] $::st_what }
} -result {{USFX MEAS} {net lpflow_isobufsrc_1 length_um=100 victim_slew_ps=50 aggressor_slew_ps=20 edge=rise opposite: every offset run is noise}}

test study-pairs-1 {by_pair: reduced points grouped by slew pair, sorted by offset; the pair's key from its point} -body {
    set R [dict create \
        [st_pt coupled 100 50 20 10 rise opposite 1] {delay_coupled_ps 120 noise 0} \
        [st_pt coupled 100 50 20 -5 rise opposite 1] {delay_coupled_ps 110 noise 1} \
        [st_pt coupled 100 400 20 0 rise opposite 1] {delay_coupled_ps 300 noise 0}]
    set b [usfx::study::by_pair $R]
    list [dict size $b] [dict get $b [usfx::study::pair lpflow_isobufsrc_1 100 rise opposite 50 20]]
} -result {2 {{-5 110 1} {10 120 0}}}

# ---------------------------------------------------------------- the view rule

test study-views-1 {the view rule, from the job's measurement keys (the spec's measure.*)} -body {
    usfx::study::views $::st_job
} -result {setup {direction opposite crossing last extreme max triple max} hold {direction same crossing first extreme min triple min}}

test study-views-2 {view_of, beyond} -body {
    list [usfx::study::view_of $::st_job opposite] [usfx::study::view_of $::st_job same] \
        [usfx::study::beyond $::st_job setup 2 1] [usfx::study::beyond $::st_job hold 2 1] \
        [st_error { usfx::study::view_of $::st_job quiet }]
} -result {setup hold 1 0 {{USFX ARGS} {no view bounds direction "quiet"}}}

# A raw measurement: first and last crossings, their count, the driver pin, the
# aggressor's start at the receiver pin.
proc st_m {first last n drv start} {
    dict create delay_first_ps $first delay_last_ps $last crossings $n drv_first_ps $drv agg_start_ps $start
}

test study-classify-1 {setup takes the last crossing, hold the first} -body {
    list [usfx::study::classify $::st_job [st_pt coupled 100 50 20 0 rise opposite 1] [st_m 90 140 3 50 20]] \
        [usfx::study::classify $::st_job [st_pt coupled 100 50 20 0 rise same 1] [st_m 70 75 1 50 20]]
} -result {{view setup delay_coupled_ps 140 noise 0} {view hold delay_coupled_ps 70 noise 0}}

test study-classify-2 {opposite: pushed back after the first crossing by a later aggressor is noise; a slow non-monotonic edge is not} -body {
    list [dict get [usfx::study::classify $::st_job [st_pt coupled 100 50 20 0 rise opposite 1] [st_m 90 140 3 50 95]] noise] \
        [dict get [usfx::study::classify $::st_job [st_pt coupled 100 50 20 0 rise opposite 1] [st_m 90 140 3 50 85]] noise] \
        [dict get [usfx::study::classify $::st_job [st_pt coupled 100 50 20 0 rise opposite 1] [st_m 90 90 1 50 95]] noise]
} -result {1 0 0}

test study-classify-3 {same: any re-crossing, or the receiver pin ahead of the driver pin, is noise} -body {
    list [dict get [usfx::study::classify $::st_job [st_pt coupled 100 50 20 0 rise same 1] [st_m 70 90 3 50 0]] noise] \
        [dict get [usfx::study::classify $::st_job [st_pt coupled 100 50 20 0 rise same 1] [st_m 49 49 1 50 0]] noise] \
        [dict get [usfx::study::classify $::st_job [st_pt coupled 100 50 20 0 rise same 1] [st_m 51 51 1 50 0]] noise]
} -result {1 1 0}

# ---------------------------------------------------------------- order

test study-order-1 {report order: driver (the job's order), length, edge, direction, slews, offset (numbers as numbers)} -body {
    set ps [list [st_pt coupled 180 50 20 0 fall opposite 1] [st_pt coupled 100 50 20 10 rise opposite 1] \
        [st_pt coupled 100 50 20 -5 rise opposite 1] [st_pt coupled 100 50 20 0 fall same 1] \
        [st_pt coupled 100 400 20 0 fall opposite 1] [st_pt coupled 100 50 20 0 fall opposite 1] \
        [usfx::study::pt lpflow_inputiso0p_1 coupled 300 50 20 0 rise opposite 1]]
    lmap p [lsort -command [list usfx::study::order [dict get $::st_job drivers]] $ps] {
        dict with p {}
        list [usfx::cells::short $driver] $length_um $edge $direction $victim_slew_ps $offset_ps
    }
} -result {{inputiso0p_1 300 rise opposite 50 0} {isobufsrc_1 100 fall opposite 50 0} {isobufsrc_1 100 fall opposite 400 0} {isobufsrc_1 100 fall same 50 0} {isobufsrc_1 100 rise opposite 50 -5} {isobufsrc_1 100 rise opposite 50 10} {isobufsrc_1 180 fall opposite 50 0}}

# ---------------------------------------------------------------- plan

test study-plan-1 {the plan of a two-driver, one-length job: folded points, pairs (training and held-out)} -body {
    set job [usfx::config::job {drivers {lpflow_isobufsrc_1 lpflow_clkbufkapwr_4} lengths {um {50}}
        victim_slews_ps {400} aggressor_slews_ps {20} edges {rise} directions {opposite same}}]
    set P [usfx::study::plan $job {{lpflow_isobufsrc_1 50} {lpflow_clkbufkapwr_4 80}} -0.38]
    set held [lmap {k v} [dict get $P pairs] {set v}]
    list [llength [dict get $P ks]] [llength [dict get $P folded]] [dict size [dict get $P pairs]] \
        [lsort -unique $held] [lindex [dict keys [dict get $P pairs]] 0]
} -result {11 52 8 {0 1} {driver lpflow_isobufsrc_1 length_um 50 edge rise direction opposite victim_slew_ps 400 aggressor_slew_ps 20}}

# ---------------------------------------------------------------- the hold view's models

# A study state after the search and fit of one net (isobufsrc_1, 100 um, rise), two
# training victim slews (50, 400) and aggressor slews (20, 300), held-out 150/100: the
# same-direction runs of each pair (offset delay noise) and the quiet victims at factor
# 0 (the uncoupled delay: 200 + vs/2 ps).
proc st_hold_state {} {
    set job [usfx::config::job {drivers {lpflow_isobufsrc_1} lengths {um {100}}
        victim_slews_ps {50 400} aggressor_slews_ps {20 300} edges {rise}
        heldout_victim_slews_ps {150} heldout_aggressor_slews_ps {100}}]
    set S [dict create job $job nets {{lpflow_isobufsrc_1 100}}]
    # speed-up at each training pair (ps): -40 -30 / -80 -60; the best run in the middle.
    foreach {vs as sp} {50 20 -40 50 300 -30 400 20 -80 400 300 -60 150 100 0} {
        set d0 [expr {200 + $vs / 2.0}]
        set pr [usfx::study::pair lpflow_isobufsrc_1 100 rise same $vs $as]
        set best [expr {$vs == 150 ? 170.0 : $d0 + $sp}]
        # A noise run faster than the best, which the model must not take.
        dict set S runs $pr [list [list -30.0 [expr {$best + 20}] 0] [list -20.0 $best 0] \
            [list -10.0 [expr {$best - 50}] 1] [list 0.0 [expr {$best + 5}] 0]]
        dict set S quiet lpflow_isobufsrc_1 100 $vs rise 0 delay_first_ps $d0
    }
    dict set S pairs {}
    return $S
}

test study-holdmodel-1 {hold model: per training pair the best non-noise run and its speed-up against the SF=0 delay} -body {
    set M [usfx::study::hold_model [st_hold_state]]
    lmap r [dict get $M table] {
        list [dict get $r victim_slew_ps] [dict get $r aggressor_slew_ps] [dict get $r offset_ps] \
            [dict get $r delay_best_ps] [dict get $r delay_sf0_ps] [dict get $r speedup_ps]
    }
} -match approx -result {{50 20 -20.0 185.0 225.0 -40.0} {50 300 -20.0 195.0 225.0 -30.0} {400 20 -20.0 320.0 400.0 -80.0} {400 300 -20.0 340.0 400.0 -60.0}}

test study-holdmodel-2 {hold model at the held-out pair: SF=0 delay there plus the speed-up interpolated bilinearly} -body {
    set M [usfx::study::hold_model [st_hold_state]]
    # speed-up at 150/100: at vs 50 -40 + 10*80/280, at vs 400 -80 + 20*80/280; then
    # 100/350 of the way from vs 50 to 400.
    set a [expr {-40 + 10 * 80 / 280.0}]
    set b [expr {-80 + 20 * 80 / 280.0}]
    set sp [expr {$a + ($b - $a) * 100 / 350.0}]
    set c [lindex [dict get $M checks] 0]
    list [llength [dict get $M checks]] [dict get $c victim_slew_ps] [dict get $c aggressor_slew_ps] \
        [dict get $c coupled_ps] [expr {[dict get $c model_ps] - (275.0 + $sp)}]
} -match approx -result {1 150 100 170.0 0.0}

test study-holdmodel-3 {a job without same-direction runs has no hold model} -body {
    set S [st_hold_state]
    dict set S job directions {opposite}
    usfx::study::hold_model $S
} -result {table {} checks {}}

test study-bestrun-1 {the SDF's min: the smallest best run over the aggressor slews at one victim slew, noise left out} -body {
    set b [usfx::study::best_run [st_hold_state] lpflow_isobufsrc_1 100 rise 400]
    list [dict get $b delay_ps] [dict get $b point]
} -result {320.0 {driver lpflow_isobufsrc_1 mode coupled length_um 100 victim_slew_ps 400 aggressor_slew_ps 20 offset_ps -20.0 edge rise direction same sf 1}}

test study-slewext-1 {the coupled extreme at one victim slew over the aggressor slews: smallest for hold} -body {
    usfx::study::slew_extreme [st_hold_state] lpflow_isobufsrc_1 100 rise hold 50
} -result 185.0

test study-modelpoints-1 {the model runs: the setup folds (fit and max SPEF factor) at the slowest victim slew; at the fastest the best non-noise runs of every pair (all three here), and the min SPEF's fold} -body {
    set S [st_hold_state]
    dict set S job directions {opposite same}
    dict set S fits lpflow_isobufsrc_1 100 setup rise factor 2.9
    dict set S spef_factors lpflow_isobufsrc_1 100 {max 3.1 min -0.38}
    lmap p [usfx::study::model_points $S] {
        dict with p {}
        list $mode $victim_slew_ps $aggressor_slew_ps $offset_ps $direction $sf
    }
} -result {{coupled 50 20 -20.0 same 1} {coupled 50 20 -30.0 same 1} {coupled 50 20 0.0 same 1} {coupled 50 300 -20.0 same 1} {coupled 50 300 -30.0 same 1} {coupled 50 300 0.0 same 1} {folded 400 20 0 quiet 2.9} {folded 400 20 0 quiet 3.1} {folded 50 20 0 quiet -0.38}}

test study-bestrun-2 {the SDF's min candidates: each pair's three best non-noise runs in order of delay} -body {
    set S [st_hold_state]
    set pr [usfx::study::pair lpflow_isobufsrc_1 100 rise same 50 20]
    dict set S runs $pr {{-40.0 190.0 0} {-30.0 180.0 0} {-20.0 170.0 0} {-10.0 160.0 1} {0.0 175.0 0}}
    lmap p [dict get [usfx::study::best_run $S lpflow_isobufsrc_1 100 rise 50] candidates] {
        list [dict get $p aggressor_slew_ps] [dict get $p offset_ps]
    }
} -result {{20 -20.0} {20 0.0} {20 -30.0} {300 -20.0} {300 0.0} {300 -30.0}}

# A model run of a same-direction point: first crossing (ps), driver pin (ps), crossings.
proc st_mrun {first drv n} {
    dict create delay_first_ps $first delay_last_ps $first crossings $n drv_first_ps $drv
}

test study-modelbest-1 {the SDF's min run: the smallest first crossing still not noise at the model step (not the slower run), in either order of the candidates} -body {
    set a [st_pt coupled 100 50 20 -20.0 rise same 1]
    set b [st_pt coupled 100 50 20 -30.0 rise same 1]
    set c [st_pt coupled 100 50 20 -40.0 rise same 1]
    # a, the study's best, crosses ahead of its driver pin at the model step: noise; c is
    # not noise and slower than b.
    set Mo [dict create $a [st_mrun 118.0 120.0 1] $b [st_mrun 125.0 110.0 1] $c [st_mrun 131.0 110.0 1]]
    set out {}
    foreach order [list [list $a $b $c] [list $c $b $a]] {
        lassign [usfx::study::model_best $::st_job $Mo $order] p m
        lappend out [dict get $p offset_ps] [dict get $m delay_first_ps]
    }
    set out
} -result {-30.0 125.0 -30.0 125.0}

test study-modelbest-2 {every candidate noise at the model step: an error naming them} -body {
    set a [st_pt coupled 100 50 20 -20.0 rise same 1]
    usfx::study::model_best $::st_job [dict create $a [st_mrun 118.0 120.0 1]] [list $a]
} -returnCodes error -result {the best non-noise runs of the hold view's pairs are all noise at the model step (5 ps): driver=lpflow_isobufsrc_1 mode=coupled length_um=100 victim_slew_ps=50 aggressor_slew_ps=20 offset_ps=-20.0 edge=rise direction=same sf=1}

# ---------------------------------------------------------------- measure_point

# Waveforms from piecewise-linear points (times on the 10 ps grid), sampled every 10 ps
# from 0 to 2000 ps.
proc st_pwl {pts} {
    set out {}
    for {set t 0} {$t <= 2000} {incr t 10} {
        set v [lindex $pts 1]
        foreach {t0 v0} $pts {t1 v1} [lrange $pts 2 end] {
            if {$t1 eq ""} { if {$t >= $t0} { set v $v0 }; break }
            if {$t >= $t0 && $t <= $t1} { set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / double($t1 - $t0)}]; break }
        }
        lappend out $v
    }
    return $out
}
proc st_wave {vin v0 v10 ain a10} {
    set t {}
    for {set i 0} {$i <= 2000} {incr i 10} { lappend t $i }
    dict create time_ps $t vin [st_pwl $vin] ain [st_pwl $ain] v0 [st_pwl $v0] \
        v10 [st_pwl $v10] a0 [st_pwl $a10] a10 [st_pwl $a10]
}
# measure_point, then the reduce stage (classify) on the same point.
proc st_reduced {p w} {
    set m [usfx::study::measure_point $::st_ctx $p $w]
    dict merge $m [usfx::study::classify $::st_job $p $m]
}
# Victim input 50 % at 1000 ps, driver pin at 1100 ps.
set ::st_vin {0 0 950 0 1050 1.8}
set ::st_v0  {0 0 1050 0 1150 1.8}

test study-mpoint-1 {a quiet folded rise: delays from the input's 50 %, slew at the receiver} -body {
    set w [st_wave $::st_vin $::st_v0 {0 0 1100 0 1300 1.8} {0 0} {0 0}]
    usfx::study::measure_point $::st_ctx [st_pt folded 100 50 20 0 rise quiet 1] $w
} -match approx -result {delay_first_ps 200.0 delay_last_ps 200.0 crossings 1 drv_first_ps 100.0 drv_last_ps 100.0 far_t50_ps 200.0 far_slew_ps 120.0}

test study-mpoint-2 {opposite: pushed back after its first crossing by a late aggressor is noise} -body {
    # Victim at the receiver: 50 % rising at 1200, falling at 1350, rising at 1450.
    # Aggressor falls: input 50 % at 1200; receiver pin leaves 80 % at 1290 (> 1200).
    set w [st_wave $::st_vin $::st_v0 {0 0 1100 0 1300 1.8 1400 0 1500 1.8} \
        {0 1.8 1150 1.8 1250 0} {0 1.8 1250 1.8 1450 0}]
    st_reduced [st_pt coupled 100 50 20 200 rise opposite 1] $w
} -match approx -result {delay_first_ps 200.0 delay_last_ps 450.0 crossings 3 drv_first_ps 100.0 drv_last_ps 100.0 far_t50_ps 450.0 far_slew_ps 60.0 agg_t50_ps 150.0 agg_slew_ps 120.0 agg_start_ps 290.0 view setup delay_coupled_ps 450.0 noise 1}

test study-mpoint-3 {opposite: the aggressor started before the first crossing: a slow delay} -body {
    set w [st_wave $::st_vin $::st_v0 {0 0 1100 0 1300 1.8 1400 0 1500 1.8} \
        {0 1.8 1150 1.8 1250 0} {0 1.8 1100 1.8 1300 0}]
    set m [st_reduced [st_pt coupled 100 50 20 200 rise opposite 1] $w]
    lmap k {noise delay_last_ps agg_t50_ps agg_start_ps} {dict get $m $k}
} -match approx -result {0 450.0 0.0 140.0}

test study-mpoint-6 {same: dragged across 50 % ahead of its driver and pulled back is noise} -body {
    # Victim at the receiver: rises across 50 % at 1050 (the rising aggressor drags it),
    # falls back at 1150, rises for good at 1250. Aggressor rises early.
    set w [st_wave $::st_vin $::st_v0 {0 0 1000 0 1100 1.8 1200 0 1300 1.8} \
        {0 0 900 0 1000 1.8} {0 0 950 0 1050 1.8}]
    set m [st_reduced [st_pt coupled 100 50 20 -50 rise same 1] $w]
    lmap k {crossings noise delay_first_ps} {dict get $m $k}
} -match approx -result {3 1 50.0}

test study-mpoint-7 {same: the receiver pin crossing before the driver pin is noise, after it a delay} -body {
    # Driver pin crosses 50 % at 1100. Receiver: once, at 1090 (dragged ahead) or 1110.
    set m1 [st_reduced [st_pt coupled 100 50 20 -50 rise same 1] \
        [st_wave $::st_vin $::st_v0 {0 0 1080 0 1100 1.8} {0 0 900 0 1000 1.8} {0 0 950 0 1050 1.8}]]
    set m2 [st_reduced [st_pt coupled 100 50 20 -50 rise same 1] \
        [st_wave $::st_vin $::st_v0 {0 0 1100 0 1120 1.8} {0 0 900 0 1000 1.8} {0 0 950 0 1050 1.8}]]
    list [dict get $m1 crossings] [dict get $m1 noise] [dict get $m2 noise] [dict get $m2 delay_first_ps]
} -match approx -result {1 1 0 110.0}

test study-mpoint-4 {a folded victim that crosses 50 % three times} -body {
    set w [st_wave $::st_vin $::st_v0 {0 0 1100 0 1300 1.8 1400 0 1500 1.8} {0 0} {0 0}]
    st_error { usfx::study::measure_point $::st_ctx [st_pt folded 100 50 20 0 rise quiet 3] $w }
} -result {{USFX MEAS} {point driver=lpflow_isobufsrc_1 mode=folded length_um=100 victim_slew_ps=50 aggressor_slew_ps=20 offset_ps=0 edge=rise direction=quiet sf=3: a folded victim crosses 50% 3 times}}

test study-mpoint-5 {a victim that has not settled by the end} -body {
    set w [st_wave $::st_vin $::st_v0 {0 0 1100 0 2000 1.5} {0 0} {0 0}]
    st_error { usfx::study::measure_point $::st_ctx [st_pt folded 100 50 20 0 rise quiet 1] $w }
} -result {{USFX MEAS} {point driver=lpflow_isobufsrc_1 mode=folded length_um=100 victim_slew_ps=50 aggressor_slew_ps=20 offset_ps=0 edge=rise direction=quiet sf=1 victim receiver pin: ends at 1.500 V, not settled to 1.800 V}}

cleanupTests
