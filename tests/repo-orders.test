# repo-orders.test -- both orders: every worst, least or greatest value Usfx judges, reports or
# writes, on synthetic unequal inputs given in both orders (of the data and, where a job
# lists them, of the job's own lists). Each test asserts the exact value, so it fails when
# a min and a max change places, and both orders must give that same value. Pure procs; no
# ngspice run (lengths::limits runs its sweep through a synthetic simulate stage).
source [file join [file dirname [info script]] common.tcl]
source [file join $::usfx_root tests cases net_context.tcl]
package require usfx::config
package require usfx::study
package require usfx::fit
package require usfx::flow
package require usfx::lengths
package require usfx::charlib
package require usfx::seqchar
package require usfx::hist
package require usfx::report
package require usfx::glitch

# The one net of every synthetic study state below.
set ::or_drv lpflow_isobufsrc_1
set ::or_len 100

# or_job --
#   Purpose: a job of the one net with the given keys replaced (usfx::config::job).
#   Arguments: override (dict of default-job keys).
#   Result: the job dict.
proc or_job {{override {}}} {
    usfx::config::job [dict merge [dict create drivers [list $::or_drv] lengths [list um [list $::or_len]] \
        edges {rise fall} directions {opposite same}] $override]
}

# or_runs --
#   Purpose: the runs of one slew pair ({offset delay noise}, sorted by offset) from delays
#            at offsets -10, 0, 10, ...; a delay written with a trailing ! is a noise run.
#   Arguments: delays (ps). Result: the runs.
proc or_runs {delays} {
    set out {}
    set off -10.0
    foreach d $delays {
        set noise [string match *! $d]
        lappend out [list $off [string trimright $d !] $noise]
        set off [expr {$off + 10.0}]
    }
    return $out
}

# or_state --
#   Purpose: a study state of the one net after its search: the runs of every slew pair.
#   Arguments: job, runs (dict {edge direction vs as} -> list of delays, as or_runs takes).
#   Result: S (job nets runs).
proc or_state {job runs} {
    set S [dict create job $job nets [list [list $::or_drv $::or_len]]]
    dict for {k ds} $runs {
        lassign $k edge dir vs as
        dict set S runs [usfx::study::pair $::or_drv $::or_len $edge $dir $vs $as] [or_runs $ds]
    }
    return $S
}

# The spec's max_transition (ps) and path gate (%), through the code's own reader.
set ::or_maxtr [usfx::ns2ps [dict get [or_job] limits max_transition_ns]]
set ::or_path_pct [dict get [or_job] gates path_delay_pct]

# ---------------------------------------------------------------- a slew pair's extreme

test orders-pair-1 {a slew pair's extreme and its offset: setup the largest delay, hold the smallest, whichever end of the offsets it lies at; a noise run beyond either is left out} -body {
    set out {}
    foreach ds {{130 110 90 140! 60!} {60! 140! 90 110 130}} {
        set runs [or_runs $ds]
        foreach view {setup hold} {
            set i [usfx::study::best [or_job] $view $runs x]
            lappend out $view [usfx::study::extreme [or_job] $view $runs x] [lindex $runs $i 0]
        }
    }
    set out
} -result {setup 130 -10.0 hold 90 10.0 setup 130 30.0 hold 90 10.0}

test orders-pair-2 {the hold model's table: each pair's best run and its offset, the smallest delay in either order of the offsets} -body {
    set job [or_job {victim_slews_ps {50} aggressor_slews_ps {20} edges {rise} directions {same}}]
    set out {}
    foreach ds {{180 170 190} {190 170 180} {170 180 190} {190 180 170}} {
        set S [or_state $job [dict create {rise same 50 20} $ds]]
        dict set S quiet $::or_drv $::or_len 50 rise 0 delay_first_ps 200.0
        set r [lindex [dict get [usfx::study::hold_model $S] table] 0]
        lappend out [dict get $r offset_ps] [dict get $r delay_best_ps] [dict get $r speedup_ps]
    }
    set out
} -match approx -result {0.0 170 -30.0 0.0 170 -30.0 -10.0 170 -30.0 10.0 170 -30.0}

# ---------------------------------------------------------------- the hold best run, model_best

# or_hold_state --
#   Purpose: a state whose same-direction pairs at victim slew 50 have their best runs at
#            185 ps (aggressor slew a) and 172 ps (aggressor slew b, beside a 172 ps noise
#            run).
#   Arguments: aslews (the job's aggressor slews, in its order), a, b (two of them).
#   Result: S (job nets runs).
proc or_hold_state {aslews a b} {
    set job [or_job [dict create victim_slews_ps {50} aggressor_slews_ps $aslews edges {rise} directions {same}]]
    or_state $job [dict create [list rise same 50 $a] {195 185 190} [list rise same 50 $b] {180 172! 172 176}]
}

test orders-bestrun-1 {the hold best run: the smallest best run over the aggressor slews, in either order of the job's slews and of the data} -body {
    set out {}
    foreach {aslews a b} {{20 300} 20 300  {20 300} 300 20  {300 20} 20 300  {300 20} 300 20} {
        set r [usfx::study::best_run [or_hold_state $aslews $a $b] $::or_drv $::or_len rise 50]
        lappend out [dict get $r delay_ps] [dict get $r point aggressor_slew_ps] [dict get $r point offset_ps]
    }
    set out
} -result {172 300 10.0 172 20 10.0 172 300 10.0 172 20 10.0}

# or_mrun --
#   Purpose: a model run of a same-direction point (one crossing); classify calls it noise
#            when the receiver pin crosses ahead of the driver pin.
#   Arguments: first (the receiver pin's first crossing, ps), drv (the driver pin's, ps).
#   Result: the measurement dict.
proc or_mrun {first drv} {
    dict create delay_first_ps $first delay_last_ps $first crossings 1 drv_first_ps $drv
}

test orders-modelbest-1 {model_best: the smallest first crossing of the candidates still not noise at the model step, in every order of the candidates; a faster noise run is left out} -body {
    set job [or_job]
    set a [usfx::study::pt $::or_drv coupled 100 50 20 -20.0 rise same 1]
    set b [usfx::study::pt $::or_drv coupled 100 50 20 -10.0 rise same 1]
    set c [usfx::study::pt $::or_drv coupled 100 50 300 0.0 rise same 1]
    set n [usfx::study::pt $::or_drv coupled 100 50 300 10.0 rise same 1]
    set Mo [dict create $a [or_mrun 131.0 100.0] $b [or_mrun 124.5 100.0] $c [or_mrun 127.0 100.0] \
        $n [or_mrun 99.0 100.0]]
    set out {}
    foreach order [list [list $a $b $c $n] [list $n $c $b $a] [list $b $a $n $c] [list $c $n $a $b]] {
        lassign [usfx::study::model_best $job $Mo $order] p m
        lappend out [dict get $p aggressor_slew_ps] [dict get $p offset_ps] [dict get $m delay_first_ps]
    }
    set out
} -result {20 -10.0 124.5 20 -10.0 124.5 20 -10.0 124.5 20 -10.0 124.5}

# ---------------------------------------------------------------- slew_extreme, both views

test orders-slewext-1 {slew_extreme: setup the largest of the pairs' extremes over the aggressor slews, hold the smallest, in either order of the job's slews and of the data} -body {
    set out {}
    foreach aslews {{20 300} {300 20}} {
        foreach {a b} {20 300 300 20} {
            set job [or_job [dict create victim_slews_ps {50} aggressor_slews_ps $aslews edges {fall}]]
            set S [or_state $job [dict create \
                [list fall opposite 50 $a] {210 240 230} [list fall opposite 50 $b] {250 262 255 300!} \
                [list fall same 50 $a] {160 150 155} [list fall same 50 $b] {175 168 171 120!}]]
            lappend out [usfx::study::slew_extreme $S $::or_drv $::or_len fall setup 50] \
                [usfx::study::slew_extreme $S $::or_drv $::or_len fall hold 50]
        }
    }
    set out
} -result {262 150 262 150 262 150 262 150}

# ---------------------------------------------------------------- the SPEF factor per net

# or_fit_state --
#   Purpose: a state ready for study::fit: folded curves linear in the factor (delay 200 +
#            vs/2 + 10 k ps) and, per edge and view, every training pair's runs with their
#            extreme at the delay of the factor given, so each fit recovers that factor.
#   Arguments: job, factors (dict view -> edge -> factor).
#   Result: S (job nets ks curves runs R).
proc or_fit_state {job factors} {
    set ks [usfx::study::fold_grid $job -0.38]
    set S [dict create job $job nets [list [list $::or_drv $::or_len]] ks $ks R {}]
    foreach edge [dict get $job edges] {
        foreach vs [dict get $job victim_slews_ps] {
            set d0 [expr {200.0 + $vs / 2.0}]
            dict set S curves $::or_drv $::or_len $vs $edge [dict create ks $ks ds [lmap k $ks {expr {$d0 + 10.0 * $k}}]]
            foreach as [dict get $job aggressor_slews_ps] {
                foreach view {setup hold} dir {opposite same} {
                    set t [expr {$d0 + 10.0 * [dict get $factors $view $edge]}]
                    # the extreme in the middle, the other runs beyond it the other way
                    set o [expr {$view eq "setup" ? -4.0 : 4.0}]
                    dict set S runs [usfx::study::pair $::or_drv $::or_len $edge $dir $vs $as] \
                        [or_runs [list [expr {$t + $o}] $t [expr {$t + 2 * $o}]]]
                }
            }
        }
    }
    return $S
}

test orders-spef-1 {the SPEF's one factor per net: the larger setup factor of the two edges for max, the smaller hold factor for min, where the larger comes first and where it comes second, in either order of the job's edges} -body {
    set out {}
    foreach edges {{rise fall} {fall rise}} {
        set job [or_job [dict create edges $edges fit_resolution 0.01]]
        foreach f {
            {setup {rise 2.6 fall 1.4} hold {rise -0.2 fall 0.3}}
            {setup {rise 1.4 fall 2.6} hold {rise 0.3 fall -0.2}}
        } {
            set S [usfx::study::fit [or_fit_state $job $f] $::net_thresholds]
            lappend out [dict get $S spef_factors $::or_drv $::or_len max] [dict get $S spef_factors $::or_drv $::or_len min]
        }
    }
    set out
} -match approx -result {2.6 -0.2 2.6 -0.2 2.6 -0.2 2.6 -0.2}

# ---------------------------------------------------------------- vmax, vmin, max_slew_ps

# or_model_state --
#   Purpose: a state ready for model_points and model_delays at victim slews 50 and 400
#            (in the job's order vslews), aggressor slew 20, held-out 150/100: the fitted
#            factors, the SPEF factors and every pair's runs.
#   Arguments: vslews (the job's training victim slews, 50 and 400 in either order).
#   Result: S (job nets runs fits spef_factors).
proc or_model_state {vslews} {
    set job [or_job [dict create victim_slews_ps $vslews aggressor_slews_ps {20} edges {rise}]]
    set runs [dict create]
    foreach vs {50 400} {
        set d0 [expr {200.0 + $vs / 2.0}]
        dict set runs [list rise opposite $vs 20] [list [expr {$d0 + 30}] [expr {$d0 + 40}] [expr {$d0 + 35}]]
        dict set runs [list rise same $vs 20] [list [expr {$d0 - 20}] [expr {$d0 - 30}] [expr {$d0 - 25}]]
    }
    set S [or_state $job $runs]
    dict set S fits $::or_drv $::or_len setup rise factor 2.9
    dict set S spef_factors $::or_drv $::or_len {max 3.1 min -0.38}
    return $S
}

test orders-vslew-1 {the model runs: the setup folds at the slowest training victim slew (vmax), the hold view's candidates and the min SPEF's fold at the fastest (vmin), in either order of the job's slews} -body {
    set out {}
    foreach vslews {{50 400} {400 50}} {
        lappend out [lmap p [usfx::study::model_points [or_model_state $vslews]] {
            list [dict get $p mode] [dict get $p victim_slew_ps] [dict get $p sf]
        }]
    }
    set out
} -result {{{coupled 50 1} {coupled 50 1} {coupled 50 1} {folded 400 2.9} {folded 400 3.1} {folded 50 -0.38}} {{coupled 50 1} {coupled 50 1} {coupled 50 1} {folded 400 2.9} {folded 400 3.1} {folded 50 -0.38}}}

# or_model_runs --
#   Purpose: the fitted and model runs of or_model_state's net: each folded run's delay
#            100 + vs/2 + 10 sf and driver pin 40 ps, its receiver-pin slew from slews;
#            each coupled run as its pair's runs give it, driver pin 40 ps, one crossing.
#   Arguments: S (or_model_state's), slews (dict victim slew -> receiver-pin slew, ps).
#   Result: list {F Mo} (the fitted folds, the model runs).
proc or_model_runs {S slews} {
    set Mo [dict create]
    foreach p [usfx::study::model_points $S] {
        dict with p {}
        if {$mode eq "folded"} {
            dict set Mo $p [dict create delay_first_ps [expr {100.0 + $victim_slew_ps / 2.0 + 10 * $sf}] drv_first_ps 40.0]
        } else {
            set pr [usfx::study::pair_of $p]
            set d [lindex [lsearch -inline -index 0 -real [dict get $S runs $pr] $offset_ps] 1]
            dict set Mo $p [dict create delay_first_ps $d delay_last_ps $d crossings 1 drv_first_ps 40.0]
        }
    }
    set F [dict create]
    foreach vs {50 400 150} {
        dict set F [usfx::study::pt $::or_drv folded $::or_len $vs 20 0 rise quiet 2.9] \
            [dict create far_slew_ps [dict get $slews $vs] delay_first_ps 1.0]
    }
    list $F $Mo
}

test orders-vslew-2 {what the models carry: the SDF's max a fold at the slowest training victim slew against the largest coupled run there, its min the smallest coupled run at the fastest; max_slew_ps the slowest receiver-pin slew over every victim slew, wherever it lies} -body {
    set out {}
    foreach vslews {{50 400} {400 50}} {
        foreach slews {{50 310 400 290 150 270} {50 270 400 290 150 310} {50 290 400 310 150 270}} {
            set S [or_model_state $vslews]
            lassign [or_model_runs $S $slews] F Mo
            set D [usfx::study::model_delays $S $F $Mo]
            set mx [dict get $D sdf $::or_drv $::or_len rise max]
            set mn [dict get $D sdf $::or_drv $::or_len rise min]
            lappend out [list [dict get $mx victim_slew_ps] [dict get $mx total_ps] [dict get $mn victim_slew_ps] \
                [dict get $mn total_ps] [lmap x [dict get $D paths] {dict get $x coupled_ps}] \
                [dict get $D max_slew_ps $::or_drv $::or_len]]
        }
    }
    set out
} -match approx -result {{400 329.0 50 195.0 {440.0 195.0} 310} {400 329.0 50 195.0 {440.0 195.0} 310} {400 329.0 50 195.0 {440.0 195.0} 310} {400 329.0 50 195.0 {440.0 195.0} 310} {400 329.0 50 195.0 {440.0 195.0} 310} {400 329.0 50 195.0 {440.0 195.0} 310}}

# ---------------------------------------------------------------- the table's worst error

# or_row --
#   Purpose: a points.csv row of the one net (setup view, rising, training pair vs/20).
#   Arguments: vs, off (ps), c (coupled delay), d2 d3 (the folds at 2 and 3), dx (the
#              exact factor's fold), dfit (the fitted factor's), noise (0|1).
#   Result: the row dict.
proc or_row {vs off c d2 d3 dx dfit {noise 0}} {
    dict create driver $::or_drv length_um $::or_len victim_slew_ps $vs aggressor_slew_ps 20 \
        offset_ps $off direction opposite edge rise delay_coupled_ps $c delay_sf2_ps $d2 delay_sf3_ps $d3 \
        delay_exact_ps $dx delay_fit_ps $dfit heldout 0 noise $noise view setup
}

test orders-table-1 {the switch-factor table: each pair's extreme the largest coupled run, and over the pairs the errors largest by size (2, 3, exact) and the worst point, whichever order the rows come in} -body {
    set job [or_job {victim_slews_ps {50 400} aggressor_slews_ps {20} edges {rise} directions {opposite}}]
    set S [dict create job $job nets [list [list $::or_drv $::or_len]] ks {-0.38 0 1 2 3 4}]
    dict set S fits $::or_drv $::or_len setup rise {factor 2.5 status fit wanted 2.5 rms_pct 1.0 worst_pct 2.0}
    # vs 50: the extreme 200 at offset 10 (a slower noise run, a faster run at 0); its
    # errors 2: -10%, 3: +4%, exact +1%, fit +3%. vs 400: the extreme 400 at -5; 2: -6%,
    # 3: +8%, exact -2%, fit -5%.
    set rows [list [or_row 50 0 190 180 208 202 206] [or_row 50 10 200 180 208 202 206] \
        [or_row 50 20 260 180 208 202 206 1] [or_row 400 -5 400 376 432 392 380]]
    set out {}
    foreach order [list $rows [lreverse $rows] [list {*}[lrange $rows 2 3] {*}[lrange $rows 0 1]]] {
        set r [lindex [usfx::study::table $S $order] 0]
        lappend out [lmap k {err_sf2_pct err_sf3_pct err_exact_pct worst_victim_slew_ps worst_offset_ps delay_coupled_ps err_folded_pct noise_points} {dict get $r $k}]
    }
    set out
} -match approx -result {{-10.0 8.0 -2.0 400 -5 400 -5.0 1} {-10.0 8.0 -2.0 400 -5 400 -5.0 1} {-10.0 8.0 -2.0 400 -5 400 -5.0 1}}

test orders-larger-1 {the worse of two signed errors (usfx::fit::worse, the one rule; study::larger was its copy): the value larger by size, with its sign, in either order; "" is none} -body {
    list [usfx::fit::worse -7 5] [usfx::fit::worse 5 -7] [usfx::fit::worse 7 -5] \
        [usfx::fit::worse -5 7] [usfx::fit::worse "" -3] [usfx::fit::worse -3 ""]
} -result {-7 -7 7 7 -3 -3}

# ---------------------------------------------------------------- flow::figure, fit::factor

test orders-figure-1 {flow::figure's worst: the error largest by size with its sign, in either order, negative or positive} -body {
    set out {}
    foreach es {{-0.6 0.4 0.1} {0.1 0.4 -0.6} {0.6 -0.4 -0.1} {-0.1 -0.4 0.6}} {
        set checks [lmap e $es {
            set e [expr {$e * $::or_path_pct}]
            list net$e [dict create pass [expr {abs($e) <= $::or_path_pct}] error_pct $e]
        }]
        set f [usfx::flow::figure $checks "$::or_path_pct%" gate.path_delay_pct]
        lappend out [dict get $f worst_pct] [dict get $f pass]
    }
    set out
} -match approx -result [list [expr {-0.6 * $::or_path_pct}] 1 [expr {-0.6 * $::or_path_pct}] 1 \
    [expr {0.6 * $::or_path_pct}] 1 [expr {0.6 * $::or_path_pct}] 1]

test orders-fitworst-1 {fit::factor's worst: the case error largest by size, with its sign, in either order of the cases (negative larger: the fit at the top; positive larger: at the floor)} -body {
    set curve {ks {0 1 2 3} ds {100 110 120 130}}
    set out {}
    foreach targets {{120 150} {150 120} {105 80} {80 105}} {
        set cases [lmap t $targets {dict replace $curve target_ps $t}]
        set f [usfx::fit::factor -cases $cases -resolution 0.01]
        lappend out [dict get $f factor] [format %.4f [dict get $f worst_pct]]
    }
    set out
} -match approx -result {3.0 -13.3333 3.0 -13.3333 0.0 25.0000 0.0 25.0000}

# ---------------------------------------------------------------- max_capacitance

# or_curve --
#   Purpose: a max_capacitance sweep curve.
#   Arguments: edge (output edge), loads (fF), trans (ps, each given as its distance from
#              the spec's max_transition), rp (related pin), slew (its input slew, ps).
#   Result: the curve dict.
proc or_curve {edge loads trans {rp A} {slew 1500}} {
    dict create related_pin $rp edge $edge slew_ps $slew loads_ff $loads \
        transition_ps [lmap t $trans {expr {$::or_maxtr + $t}}]
}

test orders-maxcap-1 {max_capacitance: the smallest load at which any curve reaches max_transition, in either order of the curves} -body {
    # rise reaches max_transition at 65 fF, fall at 62.5 fF, arc B's rise at 75 fF.
    set a [or_curve rise {50 60 70 80} {-300 -100 100 300}]
    set b [or_curve fall {50 60 70 80} {-500 -100 300 700}]
    set c [or_curve rise {50 60 70 80} {-500 -300 -100 100} B]
    lmap cs [list [list $a $b $c] [list $c $b $a] [list $b $c $a]] {
        set m [usfx::charlib::max_capacitance c X $cs $::or_maxtr 100]
        list [dict get $m max_capacitance_ff] [dict get $m max_capacitance_at edge] [dict get $m max_capacitance_at related_pin]
    }
} -result {{62.5 fall A} {62.5 fall A} {62.5 fall A}}

test orders-maxcap-2 {the top of max_capacitance: the largest index_2 load of the output's arcs, in either order of the arcs} -body {
    set lo [expr {$::or_maxtr - 1200}]
    set hi [expr {$::or_maxtr - 600}]
    set t1 [list related_pin A index_1_ps $::or_maxtr index_2_ff {10 90} \
        rise_transition [list [list $lo $hi]] fall_transition [list [list $lo $hi]]]
    set t2 [list related_pin B index_1_ps $::or_maxtr index_2_ff {10 120} \
        rise_transition [list [list $lo $hi]] fall_transition [list [list $lo $hi]]]
    # the sweep never reaches max_transition up to 120 fF
    set cs [list [or_curve rise {30 60 120} {-900 -600 -100}]]
    lmap ts [list [list $t1 $t2] [list $t2 $t1]] {
        usfx::charlib::output_limit c X $cs $ts $::or_maxtr
    }
} -result {{max_capacitance_ff 120.0 max_capacitance_at {limit index_2 load_ff 120}} {max_capacitance_ff 120.0 max_capacitance_at {limit index_2 load_ff 120}}}

# ---------------------------------------------------------------- L = min(L_cap, L_tr)

# or_sweep --
#   Purpose: the receiver-pin slews of a 4-point sweep up to 200 um (lengths 50 to 200),
#            both edges alike, for or_limits.
#   Arguments: ds (one per length: the slew's distance from the spec's max_transition, ps).
#   Result: dict length -> edge -> ps.
proc or_sweep {ds} {
    set out [dict create]
    foreach l {50.0 100.0 150.0 200.0} d $ds {
        dict set out $l [dict create rise [expr {$::or_maxtr + $d}] fall [expr {$::or_maxtr + $d}]]
    }
    return $out
}
# or_limits --
#   Purpose: lengths::limits of the one net with its sweep run by a synthetic simulate
#            stage: each folded run's receiver-pin slew from ::or_slews (dict length ->
#            edge -> ps); the study's simulate is put back afterwards.
#   Arguments: job, max_cap_ff (the driver's max_capacitance; the pin is 2 fF).
#   Result: the driver's limits dict (lengths::limits').
proc or_limits {job max_cap_ff} {
    rename ::usfx::study::simulate ::or_simulate_saved
    proc ::usfx::study::simulate {ctxs points dir workers tag} {
        set out [dict create]
        foreach p $points {
            dict set out $p [dict create far_slew_ps \
                [dict get $::or_slews [format %.1f [dict get $p length_um]] [dict get $p edge]]]
        }
        return $out
    }
    try {
        set r [usfx::lengths::limits -job $job -perunit $::net_perunit -ctxs [dict create $::or_drv {}] \
            -max_cap_ff [dict create $::or_drv $max_cap_ff] -pin_cap_ff 2.0 -dir unused -workers 1]
    } finally {
        rename ::usfx::study::simulate {}
        rename ::or_simulate_saved ::usfx::study::simulate
    }
    return [dict get $r $::or_drv]
}

test orders-lengths-1 {the transition sweep: at each length the slower edge, rise or fall, in either order of the job's edges} -body {
    # L_cap 200 um (68 fF at 0.34 fF/um, plus the 2 fF pin). The slower edge crosses
    # max_transition at 150 + 50 * 100/400 = 162.5 um; the faster would at 175.
    set out {}
    foreach edges {{rise fall} {fall rise}} {
        foreach {slow fast} {rise fall fall rise} {
            set ::or_slews [dict create]
            foreach l {50.0 100.0 150.0 200.0} d {-1100 -700 -100 300} {
                dict set ::or_slews $l $slow [expr {$::or_maxtr + $d}]
                dict set ::or_slews $l $fast [expr {$::or_maxtr + $d - 100}]
            }
            set r [or_limits [or_job [dict create edges $edges length_sweep_points 4]] 70.0]
            lappend out [dict get $r ltr_um] [expr {[lindex [dict get $r sweep] 2 1] - $::or_maxtr}]
        }
    }
    set out
} -match approx -result {162.5 -100.0 162.5 -100.0 162.5 -100.0 162.5 -100.0}

test orders-lengths-2 {L_max = min(L_cap, L_tr): L_tr when it is the shorter, L_cap when the transition never reaches max_transition, and L_cap when L_tr lies past it (the sweep's last length rounded up past L_cap)} -body {
    set job [or_job {length_sweep_points 4 lengths {fractions {0.4 0.8}}}]
    set out {}
    # L_tr 162.5 < L_cap 200
    set ::or_slews [or_sweep {-1100 -700 -100 300}]
    set r [or_limits $job 70.0]
    lappend out [dict get $r lmax_um] [dict get $r limit] {*}[dict get $r lengths_um]
    # never reached: L_cap
    set ::or_slews [or_sweep {-1100 -700 -400 -100}]
    set r [or_limits $job 70.0]
    lappend out [dict get $r lmax_um] [dict get $r limit] [dict get $r limited]
    # L_cap 199.96 um, its sweep's last length 200.0: L_tr 150 + 50 * 100/100.02 = 199.99 um
    set ::or_slews [or_sweep {-1100 -700 -100 0.02}]
    set r [or_limits $job [expr {2.0 + 0.34 * 199.96}]]
    lappend out [dict get $r lmax_um] [dict get $r limit] [dict get $r ltr_um]
} -match approx -result {162.5 max_transition 65 130 200.0 max_capacitance 0 199.96 max_capacitance 199.990002}

# ---------------------------------------------------------------- hist::extremes

# or_hrow --
#   Purpose: a points.csv row of the one net with its view and topology.
#   Arguments: dir (direction), view, vs (victim slew; aggressor slew 20), off (offset),
#              c (coupled delay), noise (0|1).
#   Result: the row dict.
proc or_hrow {dir view vs off c {noise 0}} {
    dict create driver $::or_drv topology one_near length_um $::or_len edge rise direction $dir \
        victim_slew_ps $vs aggressor_slew_ps 20 offset_ps $off delay_coupled_ps $c noise $noise view $view
}

test orders-hist-1 {hist::extremes (and report::extremes): each pair's row at the largest setup delay, the smallest hold delay, noise left out, in every order of the rows} -body {
    set rows [list [or_hrow opposite setup 50 0 120] [or_hrow opposite setup 50 10 140] \
        [or_hrow opposite setup 50 20 130] [or_hrow opposite setup 50 30 150 1] \
        [or_hrow same hold 50 0 90] [or_hrow same hold 50 10 80] [or_hrow same hold 50 20 85] \
        [or_hrow same hold 50 30 60 1] [or_hrow opposite setup 400 0 410] [or_hrow opposite setup 400 10 400]]
    set out {}
    foreach order [list $rows [lreverse $rows] [concat [lrange $rows 5 end] [lrange $rows 0 4]]] {
        foreach cmd {usfx::hist::extremes usfx::report::extremes} {
            lappend out [lsort [lmap r [$cmd [or_job] $order] {
                list [dict get $r direction] [dict get $r victim_slew_ps] [dict get $r offset_ps] [dict get $r delay_coupled_ps]
            }]]
        }
    }
    lsort -unique $out
} -result {{{opposite 400 0 410} {opposite 50 10 140} {same 50 10 80}}}

test orders-hist-2 {hist::worst: the error largest by size, with its sign, in either order} -body {
    list [usfx::hist::worst {-9.5 3 7}] [usfx::hist::worst {7 3 -9.5}] [usfx::hist::worst {9.5 -3 -7}] \
        [usfx::hist::worst {-7 -3 9.5}]
} -result {-9.5 -9.5 9.5 9.5}

# ---------------------------------------------------------------- min_pulse_width

test orders-mpw-1 {min_pulse_width: at each pulse transition the wider pulse of the two Q edges, whichever Q edge needs it and whichever order the searches come in; the search resolution the widest bracket} -body {
    set pins {enable SLEEP_B data D output Q}
    set arcs [dict create {1 0 0} {delay_ps 101 transition_ps 51} {0 0 0} {delay_ps 91 transition_ps 50}]
    set S {}
    foreach kind {setup hold} v {1 0} {
        foreach vv {1 0} {
            lappend S [dict create kind $kind v $vv i 0 j 0 state closed how bisect lo 0 hi 0.25 value [expr {10 + $vv}]]
        }
    }
    # at 500 ps Q falling needs the wider pulse (840 against 833), at 1500 ps Q rising
    # (2510 against 2500); one bracket 0.5 ps wide
    lappend S {kind mpw v 1 i 0 state closed how triangle lo 833 hi 833 value 833} \
        {kind mpw v 0 i 0 state closed how bisect lo 839.5 hi 840 value 840} \
        {kind mpw v 1 i 1 state closed how bisect lo 2509.75 hi 2510 value 2510} \
        {kind mpw v 0 i 1 state closed how bisect lo 2499.75 hi 2500 value 2500}
    set out {}
    foreach order [list $S [lreverse $S] [concat [lrange $S 4 end] [lrange $S 0 3]]] {
        set r [usfx::seqchar::assemble c $pins {10} {5} {10} {500 1500} $arcs $order 10 {rounds 3 simulations 40}]
        lappend out [dict get $r mpw rise_constraint] [dict get $r search resolution_ps]
    }
    set out
} -result {{840 2510} 0.5 {840 2510} 0.5 {840 2510} 0.5}

# ---------------------------------------------------------------- report::assume, the sentence

test orders-assume-1 {assume: the largest fitted setup factor rounded up to 0.1, in every order} -body {
    list [usfx::report::assume {2.61 3.04 2.2}] [usfx::report::assume {3.04 2.2 2.61}] \
        [usfx::report::assume {2.2 2.61 3.04}] [usfx::report::assume {-0.3 -0.12}] [usfx::report::assume {-0.12 -0.3}]
} -result {3.1 3.1 3.1 -0.1 -0.1}

test orders-sentence-1 {the sentence: the factor to assume, each edge's range, the habit's worst (most optimistic) and 3's largest error, the hold factor the runs want (the least) and the floor's worst error, the same in either order of the rows} -body {
    set rows [list \
        {view setup edge fall factor 2.579 fold_factor 2.579 wanted_factor 2.579 err_sf2_pct -8.5 err_sf3_pct 6.2} \
        {view setup edge rise factor 3.000 fold_factor 3.000 wanted_factor 3.000 err_sf2_pct -24.6 err_sf3_pct 0.1} \
        {view setup edge rise factor 2.979 fold_factor 2.979 wanted_factor 2.979 err_sf2_pct -25.8 err_sf3_pct 0.6} \
        {view hold factor below_floor fold_factor -0.373 floor -0.373 wanted_factor -0.512 fit_worst_pct 25.4} \
        {view hold factor below_floor fold_factor -0.373 floor -0.373 wanted_factor -0.45 fit_worst_pct 31.0}]
    set a [usfx::report::sentence lpflow_x {100 160} $rows]
    set b [usfx::report::sentence lpflow_x {100 160} [lreverse $rows]]
    list [expr {$a eq $b}] $a
} -result {1 {lpflow_x (100 and 160 um): for setup assume a switch factor of 3.0 (fitted, over its lengths: rise 2.98 to 3.00, fall 2.58); the habit, 2, is up to 26% optimistic at the worst offset and 3 at most 6% pessimistic; for hold no folded factor is safe: the coupled runs want -0.51, below the floor -0.373 a ground capacitance can carry, and the floor is still up to 31% optimistic; time hold with the SDF, whose min delays are the best coupled runs (hold_delays.csv at other slews), not with the min SPEF's fold.}}

test orders-sentence-2 {the sentence's hold factor when every hold fit is a fold: the smallest, rounded down, in either order} -body {
    set rows {{view hold factor 0.125 fold_factor 0.125} {view hold factor -0.356 fold_factor -0.356}}
    list [usfx::report::sentence d {10} $rows] [usfx::report::sentence d {10} [lreverse $rows]]
} -result {{d (10 um): for hold assume -0.36.} {d (10 um): for hold assume -0.36.}}

# ---------------------------------------------------------------- glitch peaks (vmax, vmin)

# or_gctx --
#   Purpose: glitch::measure's context: two segments, victim v0 v1 v2 (v2 the receiver
#            pin), aggressor a2, VDD 1.8 V.
#   Arguments: none. Result: the context dict.
proc or_gctx {} {
    dict create vdd_v 1.8 segments 2 far v2 afar a2 thresholds $::net_thresholds
}
# or_gwave --
#   Purpose: a synthetic run at level 1: a trough at the receiver pin 0.9 V below VDD and
#            an overshoot 0.05 V above it; Q dips 10 mV and overshoots 20 mV.
#   Arguments: over (after: the overshoots follow the trough; before: they come before
#              the aggressor's edge), s0 s1 (nodes v0 and v1 carry the receiver pin's
#              deviation times these).
#   Result: the waveform dict (time_ps v0 v1 v2 a2 vq).
proc or_gwave {over s0 s1} {
    set t {0 500 900 1000 1020 1100 1150 1220 4000}
    if {$over eq "after"} {
        set v2 {1.8 1.8 1.8 1.8 0.9 1.3 1.85 1.8 1.8}
    } else {
        set v2 {1.8 1.85 1.8 1.8 0.9 1.3 1.8 1.8 1.8}
    }
    set node {{v2 s} {lmap x $v2 {expr {1.8 - $s * (1.8 - $x)}}}}
    dict create time_ps $t v0 [apply $node $v2 $s0] v1 [apply $node $v2 $s1] v2 $v2 \
        a2 {1.8 1.8 1.8 1.8 0.9 0.0 0.0 0.0 0.0} vq [expr {$over eq "after"
            ? {1.8 1.8 1.8 1.8 1.79 1.8 1.82 1.8 1.8} : {1.8 1.82 1.8 1.8 1.79 1.8 1.8 1.8 1.8}}]
}

test orders-glitch-1 {a quiet victim held at 1: its peak the deepest trough (not the overshoot above VDD, before or after it), the worst node the deepest along the wire wherever it lies, Q's deviation its dip} -body {
    set out {}
    foreach over {after before} {
        foreach {s0 s1} {0.5 1.1 1.1 0.5} {
            set m [usfx::glitch::measure [or_gctx] {level 1} [or_gwave $over $s0 $s1] 0.8 950 p]
            lappend out [format %.3f [dict get $m peak_v]] [dict get $m worst_node] [format %.3f [dict get $m worst_peak_v]] \
                [format %.3f [dict get $m q_dev_v]]
        }
    }
    set out
} -result {0.900 v1 0.990 0.010 0.900 v0 0.990 0.010 0.900 v1 0.990 0.010 0.900 v0 0.990 0.010}

test orders-glitchjudge-1 {the glitch gate: a net's worst error the largest by size over its aggressor slews, with its sign, in either order; the one net past the limit is left out by name, the other kept} -body {
    set job [or_job]
    set lim [dict get $job gates glitch_peak_mv]
    set out {}
    foreach es {{-1.2 0.4} {0.4 -1.2} {1.2 -0.4} {-0.4 1.2}} {
        set rows {}
        foreach e $es as {20 300} {
            lappend rows [dict create driver $::or_drv length_um $::or_len holder $::or_drv level 0 \
                aggressor_slew_ps $as err_mv [expr {$e * $lim}]]
            lappend rows [dict create driver $::or_drv length_um 200 holder $::or_drv level 0 \
                aggressor_slew_ps $as err_mv [expr {0.5 * $e * $lim}]]
        }
        lassign [usfx::flow::glitch_judge $job [dict create rows $rows]] kept left
        lappend out [lsort -unique [lmap r $kept {dict get $r length_um}]] \
            [lmap l $left {list [dict get $l name] [expr {[dict get $l worst_mv] / $lim}]}]
    }
    set out
} -result {200 {{{pin_isobufsrc_1_100um held by isobufsrc_1 at 0} -1.2}} 200 {{{pin_isobufsrc_1_100um held by isobufsrc_1 at 0} -1.2}} 200 {{{pin_isobufsrc_1_100um held by isobufsrc_1 at 0} 1.2}} 200 {{{pin_isobufsrc_1_100um held by isobufsrc_1 at 0} 1.2}}}

# ---------------------------------------------------------------- smaller extremes

test orders-seqdev-1 {the latch's hold rule: Q's largest deviation from its level after the close, above or below it, in either order} -body {
    set t {0 100 200 300 400}
    list [usfx::seqchar::deviation $t {0.0 0.3 0.0 -0.5 0.0} 0.0 50] \
        [usfx::seqchar::deviation $t {0.0 -0.5 0.0 0.3 0.0} 0.0 50] \
        [usfx::seqchar::deviation $t {1.8 2.0 1.8 1.7 1.8} 1.8 50] \
        [usfx::seqchar::deviation $t {1.8 1.7 1.8 2.0 1.8} 1.8 50]
} -match approx -result {0.5 0.5 0.2 0.2}

test orders-methoderr-1 {the report's table of methods: the largest error by size of each method, in either order of the rows} -body {
    set r1 [dict create direction opposite noise 0 delay_coupled_ps 100.0 delay_sf0_ps 91.0 delay_sf1_ps 96.0 \
        delay_sf2_ps 104.0 delay_sf3_ps 112.0 delay_exact_ps 101.0 delay_fit_ps 99.0]
    set r2 [dict create direction opposite noise 0 delay_coupled_ps 200.0 delay_sf0_ps 160.0 delay_sf1_ps 204.0 \
        delay_sf2_ps 190.0 delay_sf3_ps 204.0 delay_exact_ps 194.0 delay_fit_ps 203.0]
    set rn [dict create direction opposite noise 1 delay_coupled_ps 100.0 delay_sf0_ps 10.0 delay_sf1_ps 10.0 \
        delay_sf2_ps 10.0 delay_sf3_ps 10.0 delay_exact_ps 10.0 delay_fit_ps 10.0]
    set a [usfx::report::method_errors [list $r1 $r2 $rn] opposite]
    set b [usfx::report::method_errors [list $rn $r2 $r1] opposite]
    list [expr {$a eq $b}] [lmap row $a {lindex $row 3}]
} -result {1 {20.0 4.0 5.0 12.0 3.0 1.5}}

test orders-slews-1 {the slews where they do not matter: a quiet aggressor's the smallest aggressor slew, the lone aggressor's victim the largest victim slew, over training and held-out, in either order} -body {
    set out {}
    foreach {vt at vh ah} {{50 400} {20 300} {150} {100}  {400 50} {300 20} {150} {100}
                           {150 400} {100 300} {50} {20}  {400 150} {300 100} {500} {200}} {
        set job [or_job [dict create victim_slews_ps $vt aggressor_slews_ps $at \
            heldout_victim_slews_ps $vh heldout_aggressor_slews_ps $ah]]
        lappend out [usfx::study::quiet_aslew $job] [usfx::study::lone_vslew $job]
    }
    set out
} -result {20 400 20 400 20 400 100 500}

test orders-inside-1 {inside: within the range of the slews, whichever order they come in} -body {
    list [usfx::study::inside 150 {50 400}] [usfx::study::inside 150 {400 50}] \
        [usfx::study::inside 450 {400 50}] [usfx::study::inside 40 {400 50}] [usfx::study::inside 50 {50}]
} -result {1 1 0 0 0}

test orders-spefnotes-1 {the SPEF header's range per driver: its most optimistic and most pessimistic fold against the coupled extremes, with the net each is at, in every order of the folds} -body {
    set job [or_job]
    set folds {}
    foreach {len edge fold} {100 rise 95.0 200 fall 103.0 300 rise 101.0} {
        lappend folds [dict create driver $::or_drv length_um $len edge $edge triple max topology one_near \
            factor 3.0 victim_slew_ps 400 fold_ps $fold coupled_ps 100.0]
    }
    set nets [list [list $::or_drv 100 one_near] [list $::or_drv 200 one_near] [list $::or_drv 300 one_near]]
    set out {}
    foreach order [list $folds [lreverse $folds] [list [lindex $folds 1] [lindex $folds 2] [lindex $folds 0]]] {
        set study [dict create ks {one_near {-0.38 0 1 2 3}} spef_folds $order]
        lappend out [lsearch -inline [usfx::report::spef_notes $job $study max $nets] "  $::or_drv:*"]
    }
    lsort -unique $out
} -result {{  lpflow_isobufsrc_1: -5.0% (100 um rise) to +3.0% (200 um fall)}}

test orders-leakage-1 {the report's leakage table: each cell's least and greatest state leakage, in either order of the states} -body {
    set out {}
    foreach vals {{1.5 0.25 3.2} {3.2 0.25 1.5} {0.25 3.2 1.5}} {
        set libd [dict create max_transition_ps $::or_maxtr cells [list [dict create name cell_x pins {} \
            leakage [lmap v $vals {dict create when A value_nw $v}] cell_leakage_power_nw 1.65]]]
        lappend out [lindex [regexp -inline -line {^.*cell_x\s+3\s.*$} [usfx::report::cells_text $libd x.lib {}]] 0]
    }
    lsort -unique [lmap l $out {regexp -all -inline {\S+} $l}]
} -result {{cell_x 3 0.25 3.2 1.65}}

cleanupTests
