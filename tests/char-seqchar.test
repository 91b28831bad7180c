# char-seqchar.test -- the latch's sequential arcs (usfx::seqchar): stimulus and PWL
# breakpoints, deck values, the pass predicates on synthetic waveforms (a pass and a fail
# just past each limit, for each D edge), the bracket errors, and what a timing engineer
# expects of a latch, on the Liberty the job wrote (its values against independent runs:
# tests/flow-libcheck.test).
source [file join [file dirname [info script]] common.tcl]
package require usfx::seqchar
package require usfx::charlib
package require usfx::kit

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-seqchar-[pid]]

# The error code and message of a script that must fail.
proc sq_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
# The kit header's thresholds (20/50/80 %, derate 1): a full ramp is 1/0.6 of the
# transition.
set ::thr {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0
    slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}
set ::full [dict create rise [expr {1 / 0.6}] fall [expr {1 / 0.6}]]
set ::pins {enable SLEEP_B data D output Q}
set ::ports {D SLEEP_B VGND VNB VPB VPWR Q}
# Every number of a nested list, in order (approx compares flat lists).
proc flat {x} {
    if {[llength $x] == 1 && [lindex $x 0] eq $x} { return [list $x] }
    set out {}
    foreach e $x { lappend out {*}[flat $e] }
    return $out
}
# A waveform from {t v t v ...} breakpoints: list {t_list v_list}.
proc pw {args} {
    set t {}
    set v {}
    foreach {a b} $args { lappend t $a; lappend v $b }
    list $t $v
}
# A 20 ps ramp of D or the enable with its 50% at 1000 ps (rise or fall).
proc edge1000 {e} {
    lindex [expr {$e eq "rise" ? [pw 0 0 990 0 1010 1.8 3000 1.8] : [pw 0 1.8 990 1.8 1010 0 3000 0]}] 1
}
# Q going to v with its 50% at tq (a 20 ps ramp), sampled on the same times as other
# signals are interpolated: its own breakpoints.
proc q_to {v tq} {
    if {$v} { return [pw 0 0 [expr {$tq - 10}] 0 [expr {$tq + 10}] 1.8 3000 1.8] }
    return [pw 0 1.8 [expr {$tq - 10}] 1.8 [expr {$tq + 10}] 0 3000 0]
}
# Resample a waveform at times ts (linear): the volts.
proc at_times {w ts} {
    lassign $w t v
    set out {}
    foreach x $ts {
        for {set k 1} {$k < [llength $t]} {incr k} {
            if {[lindex $t $k] >= $x} break
        }
        set t0 [lindex $t $k-1]; set t1 [lindex $t $k]
        set v0 [lindex $v $k-1]; set v1 [lindex $v $k]
        lappend out [expr {$v0 + ($v1 - $v0) * ($x - $t0) / double($t1 - $t0)}]
    }
    return $out
}
# A common time axis: 0..3000 ps every 0.5 ps.
set ::ts {}
for {set k 0} {$k <= 6000} {incr k} { lappend ::ts [expr {$k * 0.5}] }
proc on_ts {w} { at_times $w $::ts }

# ---------------------------------------------------------------- ramps, stimulus

test seqchar-ramp-1 {full ramps and the triangle pulse: the kit's min_pulse_width at 500 and 1500 ps} -body {
    list [usfx::seqchar::ramp_ps 500 rise $::full] [usfx::seqchar::triangle_ps 10 $::full] \
        [usfx::seqchar::triangle_ps 500 $::full] [usfx::seqchar::triangle_ps 1500 $::full]
} -match approx -result {833.333333333 16.6666666667 833.333333333 2500.0}

test seqchar-stim-1 {enable arc, D rising: close fast, D fast, then the enable rises with s} -body {
    set s [usfx::seqchar::stimulus arc {v 1 s_ps 50} $::full 1.8]
    flat [list [dict get $s en v0] [dict get $s en edges] [dict get $s dat v0] [dict get $s dat edges] \
        [dict get $s held_until_ps] [dict get $s end_ps]]
} -match approx -result {1.8 100.0 116.666666667 0.0 933.333333333 1016.66666667 1.8 0.0 516.666666667 533.333333333 1.8 933.333333333 1016.66666667}

test seqchar-stim-2 {setup: D's 50% is setup ps before the enable's falling 50%} -body {
    set s [usfx::seqchar::stimulus setup {v 1 s_ps 10 d_ps 500 offset_ps 100} $::full 1.8]
    set c [lindex [dict get $s en edges] 0]
    set d [lindex [dict get $s dat edges] 0]
    flat [list $c $d [dict get $s dat v0] [dict get $s t_close_ps] [dict get $s held_until_ps] [dict get $s end_ps] \
        [expr {([lindex $c 0] + [lindex $c 1]) / 2 - ([lindex $d 0] + [lindex $d 1]) / 2}]]
} -match approx -result {608.333333333 625.0 0.0 100.0 933.333333333 1.8 0.0 616.666666667 100.0 933.333333333 100.0}

test seqchar-stim-3 {hold, D falling: D's 50% is hold ps after the enable's falling 50% (negative: before)} -body {
    set s [usfx::seqchar::stimulus hold {v 0 s_ps 500 d_ps 10 offset_ps -50} $::full 1.8]
    set c [lindex [dict get $s en edges] 0]
    set d [lindex [dict get $s dat edges] 0]
    flat [list $c $d [dict get $s dat v0] [dict get $s t_close_ps] \
        [expr {([lindex $d 0] + [lindex $d 1]) / 2 - ([lindex $c 0] + [lindex $c 1]) / 2}]]
} -match approx -result {100.0 933.333333333 0.0 458.333333333 475.0 0.0 1.8 516.666666667 -50.0}

test seqchar-stim-4 {pulse width at the triangle: close, then the pulse's rise 400 ps after D, its fall where the rise ends} -body {
    set s [usfx::seqchar::stimulus mpw {v 1 s_ps 500 offset_ps 833.3333333333334} $::full 1.8]
    flat [list [dict get $s en edges] [dict get $s held_until_ps] [dict get $s end_ps] [dict exists $s settled_by_ps]]
} -match approx -result {100.0 116.666666667 0.0 933.333333333 1766.66666667 1.8 1766.66666667 2600.0 0.0 933.333333333 2600.0 0}

test seqchar-stim-5 {the long reference pulse says when Q must have settled (its fall begins)} -body {
    set s [usfx::seqchar::stimulus mpwref {v 0 s_ps 10 offset_ps 2016.6666666666667} $::full 1.8]
    flat [list [lindex [dict get $s en edges] 2] [dict get $s settled_by_ps] [dict get $s dat v0]]
} -match approx -result {2950.0 2966.66666667 0.0 2950.0 1.8}

test seqchar-stim-6 {a pulse below its triangle is refused} -body {
    sq_error {usfx::seqchar::stimulus mpw {v 1 s_ps 500 offset_ps 833} $::full 1.8}
} -result {{USFX ARGS} {seqchar: pulse width 833.000 ps is below the triangle 833.333 ps of transition 500 ps}}

test seqchar-stim-7 {unknown kind} -body {
    sq_error {usfx::seqchar::stimulus clock {v 1} $::full 1.8}
} -result {{USFX ARGS} {seqchar: unknown point kind clock}}

# ---------------------------------------------------------------- PWL breakpoints

test seqchar-pwl-1 {triangle: the fall's first breakpoint moves to its middle, on the line} -body {
    set s [usfx::seqchar::stimulus mpw {v 1 s_ps 500 offset_ps 833.3333333333334} $::full 1.8]
    flat [usfx::seqchar::pwl [dict get $s en] 3 4000 what]
} -match approx -result {100.0 1.8 116.666666667 0.0 933.333333333 0.0 1766.66666667 1.8 2183.33333333 0.9 2600.0 0.0}

test seqchar-pwl-2 {unused edges keep the level past the end of the run} -body {
    set s [usfx::seqchar::stimulus setup {v 1 s_ps 10 d_ps 500 offset_ps 100} $::full 1.8]
    flat [usfx::seqchar::pwl [dict get $s en] 3 1633.5 what]
} -match approx -result {608.333333333 1.8 625.0 0.0 3633.5 0.0 4133.5 0.0 4633.5 0.0 5133.5 0.0}

test seqchar-pwl-3 {times strictly increase in every stimulus} -body {
    set bad {}
    foreach {kind p} {arc {v 0 s_ps 1500} dref {v 1 d_ps 10} setup {v 0 s_ps 1500 d_ps 10 offset_ps -3000}
                      hold {v 1 s_ps 10 d_ps 1500 offset_ps 3000} mpw {v 0 s_ps 10 offset_ps 16.666666666666664}
                      mpwref {v 1 s_ps 1500 offset_ps 4500}} {
        set s [usfx::seqchar::stimulus $kind $p $::full 1.8]
        set stop [expr {[dict get $s end_ps] + 700}]
        set prev 0
        foreach role {en dat} n {3 1} {
            set prev 0
            foreach b [usfx::seqchar::pwl [dict get $s $role] $n $stop $kind] {
                if {[lindex $b 0] <= $prev} { lappend bad "$kind $role [lindex $b 0]" }
                set prev [lindex $b 0]
            }
        }
    }
    set bad
} -result {}

test seqchar-pwl-4 {an edge past the end of the run} -body {
    sq_error {usfx::seqchar::pwl {v0 0 edges {{100 933.3333 1.8}}} 1 900 {point x}}
} -result {{USFX ARGS} {seqchar: point x: edge 100.000-933.333 ps is not inside 0-900.000 ps}}
test seqchar-pwl-5 {overlapping edges} -body {
    sq_error {usfx::seqchar::pwl {v0 0 edges {{100 200 1.8} {150 250 0}}} 3 900 {point x}}
} -result {{USFX ARGS} {seqchar: point x: edge 150.000-250.000 ps overlaps the one before}}
test seqchar-pwl-6 {more edges than the deck's source has} -body {
    sq_error {usfx::seqchar::pwl {v0 0 edges {{100 200 1.8} {300 400 0}}} 1 900 {point x}}
} -result {{USFX ARGS} {seqchar: point x: 2 edges, the deck's source has 1}}

# ---------------------------------------------------------------- deck values, points

proc sq_deck_values {} {
    usfx::seqchar::deck_values [dict create models_file MODELS corner tt netlist NET.spice \
        subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 cell lpflow_inputisolatch_1 ports $::ports \
        outputs Q vdd_v 1.8 temp_c 25 thresholds $::thr] SLEEP_B D
}
test seqchar-deck-1 {deck values: one PWL source per role, parameters in ps, SPICE units formed in the deck} -body {
    lassign [sq_deck_values] values full
    list [dict get $values SOURCES] [dict get $values PARAMS] [dict get $values INSTANCE] \
        [dict get $values LOADS] [dict get $values CORNER] [dict get $values TEMP_C]
} -result {{Ven pin_sleep_b 0 PWL(0 {en_v0} {en_t1*1e-12} {en_v1} {en_t2*1e-12} {en_v2} {en_t3*1e-12} {en_v3} {en_t4*1e-12} {en_v4} {en_t5*1e-12} {en_v5} {en_t6*1e-12} {en_v6})
Vdat pin_d 0 PWL(0 {dat_v0} {dat_t1*1e-12} {dat_v1} {dat_t2*1e-12} {dat_v2})} {.param en_v0=0 en_t1=1000 en_v1=0 en_t2=2000 en_v2=0 en_t3=3000 en_v3=0 en_t4=4000 en_v4=0 en_t5=5000 en_v5=0 en_t6=6000 en_v6=0
.param dat_v0=0 dat_t1=1000 dat_v1=0 dat_t2=2000 dat_v2=0} {Xdut pin_d pin_sleep_b 0 0 vdd vdd pin_q sky130_fd_sc_hd__lpflow_inputisolatch_1} {Cload_q pin_q 0 {load_ff*1e-15}} tt 25}
test seqchar-deck-2 {the ramps' full length per ps of transition comes from charlib's deck values} -body {
    lindex [sq_deck_values] 1
} -match approx -result {rise 1.66666666667 fall 1.66666666667}
test seqchar-deck-3 {decks/latch.sp.tpl takes exactly these values and CONTROL} -body {
    set text [usfx::deck::expand latch.sp.tpl [usfx::deck::read latch.sp.tpl] \
        [dict merge [lindex [sq_deck_values] 0] {CONTROL quit}]]
    list [regexp {\{\{} $text] [regexp -line {^\.lib "MODELS" tt$} $text] [regexp -line {^\.temp 25$} $text]
} -result {0 1 1}

test seqchar-point-1 {a point sets every deck parameter; the run ends charlib's settling time after the last edge} -body {
    set p [usfx::seqchar::point 7 setup {v 1 s_ps 10 d_ps 500 offset_ps 100 load_ff 5} $::full 1.8 {point x}]
    list [expr {[lsort [dict keys [dict get $p values]]] eq [lsort [usfx::seqchar::params]]}] \
        [dict get $p values pt] [dict get $p values load_ff] [dict get $p tstop_ps] [dict get $p tstep_ps] \
        [dict get $p values dat_t2] [dict get $p values en_t3]
} -match approx -result {1 7 5 1633.5 1.5 933.333333333 3633.5}
test seqchar-point-2 {blocks (usfx::ngspice::point_blocks, the round runner's): one per point, every parameter fixed} -body {
    set p [usfx::seqchar::point 0 dref {v 0 d_ps 10 load_ff 5} $::full 1.8 {point x}]
    set b [lindex [usfx::ngspice::point_blocks [list $p]] 0]
    list [dict get $b sweep] [dict get $b tstop_ps] [dict get $b tstep_ps] [dict size [dict get $b fixed]]
} -result {{} 817.5 1.5 20}

# ---------------------------------------------------------------- rules

test seqchar-rule-1 {push-out limit and hold limit} -body {
    list [usfx::seqchar::limit_ps 200 10] [usfx::seqchar::hold_limit_v 10 1.8]
} -match approx -result {220.0 0.18}
test seqchar-rule-2 {settled: within 5% of VDD of a rail, new or held} -body {
    list [usfx::seqchar::final_state {0 1.711} 1 1.8 w] [usfx::seqchar::final_state {0 0.089} 1 1.8 w] \
        [usfx::seqchar::final_state {0 0.089} 0 1.8 w] [sq_error {usfx::seqchar::final_state {0 1.709} 1 1.8 {point x}}]
} -result {new held new {{USFX MEAS} {point x: Q ends at 1.709 V, settled at neither rail}}}
test seqchar-rule-3 {held: Q within 5% of VDD of rail(!v) until the edge under test} -body {
    lassign [pw 0 0 500 0.089 600 0.5 700 0] t vq
    list [usfx::seqchar::held $t $vq 1 500 1.8 w] [sq_error {usfx::seqchar::held $t $vq 1 650 1.8 {point x}}]
} -result {1 {{USFX MEAS} {point x: Q leaves 0.000 V before the edge under test (at 600.0 ps it is 0.500 V)}}}

# ---------------------------------------------------------------- setup predicate

# D's edge v at 1000 ps; reference 100 ps: the limit is 110 ps.
proc setup_at {v tq} {
    usfx::seqchar::judge_setup $::ts [on_ts [list {0 990 1010 3000} [edge1000 [usfx::seqchar::dir $v]]]] \
        [on_ts [q_to $v $tq]] $v 100.0 1.8 $::thr 10 {point x}
}
test seqchar-setup-1 {D rising: 109.9 ps passes, 110.1 ps fails} -body {
    list [dict get [setup_at 1 1109.9] pass] [dict get [setup_at 1 1110.1] pass] \
        [dict get [setup_at 1 1110.1] delay_ps] [dict get [setup_at 1 1110.1] limit_ps]
} -match approx -result {1 0 110.1 110.0}
test seqchar-setup-2 {D falling: 109.9 ps passes, 110.1 ps fails} -body {
    list [dict get [setup_at 0 1109.9] pass] [dict get [setup_at 0 1110.1] pass]
} -result {1 0}
test seqchar-setup-3 {Q held (the latch closed first) fails, for each edge} -body {
    lmap v {1 0} {
        set r [usfx::seqchar::judge_setup $::ts [on_ts [list {0 990 1010 3000} [edge1000 [usfx::seqchar::dir $v]]]] \
            [on_ts [pw 0 [expr {$v ? 0 : 1.8}] 3000 [expr {$v ? 0 : 1.8}]]] $v 100.0 1.8 $::thr 10 w]
        list [dict get $r pass] [dict get $r state]
    }
} -result {{0 held} {0 held}}
test seqchar-setup-4 {the delay runs to Q's LAST crossing: an early crossing that falls back does not pass} -body {
    set q [on_ts [pw 0 0 1040 0 1060 1.8 1070 1.8 1090 0 1100.1 0 1120.1 1.8 3000 1.8]]
    set r [usfx::seqchar::judge_setup $::ts [on_ts [list {0 990 1010 3000} [edge1000 rise]]] $q 1 100.0 1.8 $::thr 10 w]
    list [dict get $r pass] [dict get $r delay_ps]
} -match approx -result {0 110.1}
test seqchar-setup-5 {a Q that has not settled is an error naming the point} -body {
    sq_error {usfx::seqchar::judge_setup $::ts [on_ts [list {0 990 1010 3000} [edge1000 rise]]] \
        [on_ts [pw 0 0 1100 0 1200 0.9 3000 0.9]] 1 100.0 1.8 $::thr 10 {point x}}
} -result {{USFX MEAS} {point x: Q ends at 0.900 V, settled at neither rail}}

# ---------------------------------------------------------------- hold predicate

# The enable falls with its 50% at 1000 ps; Q is held at rail(!v) with one bump of dv
# toward v at 1500 ps; limit 10% of 1.8 V = 0.18 V.
proc hold_bump {v dv {at 1500}} {
    set r [expr {$v ? 0.0 : 1.8}]
    set b [expr {$v ? $r + $dv : $r - $dv}]
    usfx::seqchar::judge_hold $::ts [on_ts [list {0 990 1010 3000} [edge1000 fall]]] \
        [on_ts [pw 0 $r [expr {$at - 50}] $r $at $b [expr {$at + 50}] $r 3000 $r]] $v 1.8 $::thr 10 {point x}
}
test seqchar-hold-1 {D rising (Q held low): a 0.1799 V bump passes, 0.1801 V fails} -body {
    list [dict get [hold_bump 1 0.1799] pass] [dict get [hold_bump 1 0.1801] pass] \
        [dict get [hold_bump 1 0.1801] deviation_v] [dict get [hold_bump 1 0.1801] limit_v]
} -match approx -result {1 0 0.1801 0.18}
test seqchar-hold-2 {D falling (Q held high): a 0.1799 V dip passes, 0.1801 V fails} -body {
    list [dict get [hold_bump 0 0.1799] pass] [dict get [hold_bump 0 0.1801] pass]
} -result {1 0}
test seqchar-hold-3 {only the run after the enable's falling 50% counts} -body {
    list [dict get [hold_bump 1 0.5 900] pass] [dict get [hold_bump 1 0.5 1100] pass]
} -result {1 0}
test seqchar-hold-4 {Q that takes D after the close fails (state new)} -body {
    set r [usfx::seqchar::judge_hold $::ts [on_ts [list {0 990 1010 3000} [edge1000 fall]]] \
        [on_ts [q_to 0 1500]] 0 1.8 $::thr 10 w]
    list [dict get $r pass] [dict get $r state]
} -result {0 new}
test seqchar-hold-5 {a Q that has not settled is an error} -body {
    sq_error {hold_bump_unsettled}
} -setup {
    proc hold_bump_unsettled {} {
        usfx::seqchar::judge_hold $::ts [on_ts [list {0 990 1010 3000} [edge1000 fall]]] \
            [on_ts [pw 0 0 1500 0 1600 1.0 3000 1.0]] 1 1.8 $::thr 10 {point x}
    }
} -result {{USFX MEAS} {point x: Q ends at 1.000 V, settled at neither rail}}

# ---------------------------------------------------------------- pulse-width predicate

# The enable rises with its 50% at 1000 ps; long-pulse delay 200 ps: the limit is 220 ps.
proc mpw_at {v tq} {
    usfx::seqchar::judge_mpw $::ts [on_ts [list {0 990 1010 3000} [edge1000 rise]]] \
        [on_ts [q_to $v $tq]] $v 200.0 1.8 $::thr 10 {point x}
}
test seqchar-mpw-1 {Q rising: 219.9 ps passes, 220.1 ps fails} -body {
    list [dict get [mpw_at 1 1219.9] pass] [dict get [mpw_at 1 1220.1] pass] [dict get [mpw_at 1 1220.1] delay_ps]
} -match approx -result {1 0 220.1}
test seqchar-mpw-2 {Q falling: 219.9 ps passes, 220.1 ps fails} -body {
    list [dict get [mpw_at 0 1219.9] pass] [dict get [mpw_at 0 1220.1] pass]
} -result {1 0}
test seqchar-mpw-3 {a pulse too short to move Q fails} -body {
    set r [usfx::seqchar::judge_mpw $::ts [on_ts [list {0 990 1010 3000} [edge1000 rise]]] \
        [on_ts [pw 0 1.8 3000 1.8]] 0 200.0 1.8 $::thr 10 w]
    list [dict get $r pass] [dict get $r state]
} -result {0 held}
test seqchar-mpw-4 {the long pulse: its delay, and Q not settled before it falls is an error} -body {
    set en [on_ts [pw 0 0 990 0 1010 1.8 1500 1.8 1520 0 3000 0]]
    list [usfx::seqchar::judge_mpwref $::ts $en [on_ts [q_to 1 1200]] 1 1490 1.8 $::thr w] \
        [sq_error {usfx::seqchar::judge_mpwref $::ts $en [on_ts [q_to 1 1495]] 1 1490 1.8 $::thr {point x}}]
} -match approx -result {200.0 {{USFX MEAS} {point x: Q is not settled at its new rail before the long pulse falls (off by 1.350 V)}}}
test seqchar-mpw-5 {the reference D -> Q delay of the open latch, and a Q that does not follow} -body {
    set d [on_ts [list {0 990 1010 3000} [edge1000 fall]]]
    list [usfx::seqchar::judge_dref $::ts $d [on_ts [q_to 0 1150]] 0 1.8 $::thr w] \
        [sq_error {usfx::seqchar::judge_dref $::ts $d [on_ts [pw 0 1.8 3000 1.8]] 0 1.8 $::thr {point x}}]
} -match approx -result {150.0 {{USFX MEAS} {point x: Q does not follow D through the open latch}}}

# ---------------------------------------------------------------- searches

set ::sname [usfx::seqchar::search_name {kind setup v 1 s_ps 10 d_ps 500} $::pins]
test seqchar-search-1 {names: arc type, pin, edge, transitions} -body {
    list $::sname [usfx::seqchar::search_name {kind hold v 0 s_ps 500 d_ps 10} $::pins] \
        [usfx::seqchar::point_what {kind mpw v 1 s_ps 500} 833.3333333 $::pins]
} -result {{setup_falling D rise SLEEP_B_ps=10 D_ps=500} {hold_falling D fall SLEEP_B_ps=500 D_ps=10} {min_pulse_width SLEEP_B high pulse (Q rise) SLEEP_B_ps=500 width_ps=833.333}}
test seqchar-search-2 {ranges: the two ramps' half lengths plus the margin; pulses from the triangle} -body {
    flat [list [usfx::seqchar::ranges setup 10 500 $::full] [usfx::seqchar::ranges hold 1500 1500 $::full] \
        [usfx::seqchar::ranges mpw 500 {} $::full] [usfx::seqchar::grid -4 4 4]]
} -match approx -result {-925.0 925.0 -3000.0 3000.0 833.333333333 1833.33333333 -4.0 -2.0 0.0 2.0 4.0}
test seqchar-search-3 {searches: setup and hold for every transition pair and D edge, pulses for both Q edges} -body {
    set S [usfx::seqchar::searches {10 500} {500} $::full]
    list [llength $S] [lmap s $S {dict get $s kind}] [dict get [lindex $S 3] i] [dict get [lindex $S 3] j] \
        [dict get [lindex $S 3] s_ps] [dict get [lindex $S 3] d_ps] [dict get [lindex $S 3] v]
} -result {18 {setup setup setup setup setup setup setup setup hold hold hold hold hold hold hold hold mpw mpw} 0 1 10 500 0}
test seqchar-bracket-1 {the adjacent fail/pass pair} -body {
    usfx::seqchar::bracket w setup_ps {-10 -5 0 5 10} {0 0 1 1 1} {d0 d1 d2 d3 d4}
} -result {-5 0}
test seqchar-bracket-2 {the low end passes: an error naming the cell, search, offset and deck} -body {
    sq_error {usfx::seqchar::bracket "cell lpflow_inputisolatch_1 $::sname" setup_ps {-10 -5 0 5 10} {1 1 1 1 1} {d0 d1 d2 d3 d4}}
} -result {{USFX CHAR} {cell lpflow_inputisolatch_1 setup_falling D rise SLEEP_B_ps=10 D_ps=500: the low end of the bracket, setup_ps=-10.000, passes; it must fail (deck d0)}}
test seqchar-bracket-3 {the high end fails} -body {
    sq_error {usfx::seqchar::bracket "cell lpflow_inputisolatch_1 $::sname" setup_ps {-10 -5 0 5 10} {0 0 0 0 0} {d0 d1 d2 d3 d4}}
} -result {{USFX CHAR} {cell lpflow_inputisolatch_1 setup_falling D rise SLEEP_B_ps=10 D_ps=500: the high end of the bracket, setup_ps=10.000, fails; it must pass (deck d4)}}
test seqchar-bracket-4 {verdicts that change back are not a bracket} -body {
    sq_error {usfx::seqchar::bracket "cell c hold_falling D fall" hold_ps {-10 -5 0 5 10} {0 1 0 1 1} {d0 d1 d2 d3 d4}}
} -result {{USFX CHAR} {cell c hold_falling D fall: not monotonic: hold_ps=-5.000 passes but hold_ps=0.000 fails (deck d2)}}
test seqchar-bracket-5 {a passing triangle closes a pulse search at the triangle; a failing one brackets} -body {
    set s {id 0 kind mpw v 1 s_ps 500 lo 833.3 hi 1833.3 state open}
    list [dict get [usfx::seqchar::coarse_result $s {{833.3 1 d0} {1333.3 1 d1} {1833.3 1 d2}} w] value] \
        [dict get [usfx::seqchar::coarse_result $s {{833.3 1 d0} {1333.3 1 d1} {1833.3 1 d2}} w] state] \
        [dict get [usfx::seqchar::coarse_result $s {{833.3 0 d0} {1333.3 1 d1} {1833.3 1 d2}} w] state] \
        [dict get [usfx::seqchar::coarse_result $s {{833.3 0 d0} {1333.3 1 d1} {1833.3 1 d2}} w] hi]
} -result {833.3 closed open 1333.3}
test seqchar-bracket-6 {a passing low end of a setup search is an error, not a value} -body {
    sq_error {usfx::seqchar::coarse_result {id 0 kind setup v 1 s_ps 10 d_ps 10 state open} {{-500 1 d0} {500 1 d1}} w}
} -result {{USFX CHAR} {w: the low end of the bracket, setup_ps=-500.000, passes; it must fail (deck d0)}}
test seqchar-narrow-1 {bisection keeps the half that still brackets} -body {
    flat [list [usfx::seqchar::narrow {-5 0} 1] [usfx::seqchar::narrow {-5 0} 0]]
} -match approx -result {-5 -2.5 -2.5 0}

# ---------------------------------------------------------------- assembly, arguments

test seqchar-assemble-1 {the result dict: Liberty's names, rows of index_1, the larger pulse of the two Q edges} -body {
    set arcs [dict create]
    foreach v {1 0} { foreach i {0 1} {
        dict set arcs [list $v $i 0] [dict create delay_ps [expr {100 * $v + 10 * $i + 1}] transition_ps [expr {50 + $v}]]
    } }
    set S {}
    foreach kind {setup hold} { foreach v {1 0} { foreach i {0 1} { foreach j {0 1} {
        lappend S [dict create kind $kind v $v i $i j $j state closed how bisect lo 0 hi 0.25 \
            value [expr {($kind eq "setup" ? 1000 : -1000) + 100 * $v + 10 * $i + $j}]]
    } } } }
    lappend S {kind mpw v 1 i 0 state closed how triangle lo 833 hi 833 value 833} \
        {kind mpw v 0 i 0 state closed how bisect lo 839.5 hi 840 value 840}
    usfx::seqchar::assemble c $::pins {10 20} {5} {10 500} {500} $arcs $S 10 {rounds 3 simulations 40}
} -result {enable_arc {related_pin SLEEP_B timing_sense non_unate timing_type rising_edge index_1_ps {10 20} index_2_ff 5 cell_rise {101 111} cell_fall {1 11} rise_transition {51 51} fall_transition {50 50}} setup {related_pin SLEEP_B timing_type setup_falling index_1_ps {10 500} index_2_ps {10 500} rise_constraint {{1100 1101} {1110 1111}} fall_constraint {{1000 1001} {1010 1011}} violation_delay_degrade_pct 10} hold {related_pin SLEEP_B timing_type hold_falling index_1_ps {10 500} index_2_ps {10 500} rise_constraint {{-900 -899} {-890 -889}} fall_constraint {{-1000 -999} {-990 -989}} violation_delay_degrade_pct 10} mpw {related_pin SLEEP_B timing_type min_pulse_width index_1_ps 500 rise_constraint 840 violation_delay_degrade_pct 10} search {rounds 3 simulations 40 resolution_ps 0.5}}
test seqchar-assemble-2 {a missing table point is an error naming the cell and table} -body {
    sq_error {usfx::seqchar::assemble c $::pins {10} {5} {10} {10} {} {} 10 {rounds 1 simulations 1}}
} -result {{USFX CHAR} {cell c rising_edge SLEEP_B cell_rise: no value at index_1 point 0, index_2 point 0}}

proc sq_latch_args {args} {
    set a [list -kit {models_file M} -netlist [info script] -cell lpflow_inputisolatch_1 \
        -subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 -ports $::ports -enable SLEEP_B -data D \
        -output Q -dir [file join $::scratch args] -workers 2 -vdd_v 1.8 -temp_c 25 -thresholds $::thr \
        -corner tt -index_1_ps {50} -index_2_ff {5} -constraint_index_ps {10 500} -mpw_index_ps {500} \
        -constraint_load_ff 5 -degrade_pct 10 -rounds 10]
    dict for {k v} $args { dict set a $k $v }
    return $a
}
test seqchar-args-1 {every key is required} -body {
    set a [sq_latch_args]
    dict unset a -rounds
    sq_error {usfx::seqchar::latch {*}$a}
} -result {{USFX ARGS} {seqchar::latch: missing -rounds}}
test seqchar-args-2 {rounds are a count} -body {
    sq_error {usfx::seqchar::latch {*}[sq_latch_args -rounds 2.5]}
} -result {{USFX ARGS} {seqchar: cell lpflow_inputisolatch_1: -rounds "2.5" is not a count}}
test seqchar-args-3 {the enable and data pins must be the cell's signal inputs} -body {
    sq_error {usfx::seqchar::latch {*}[sq_latch_args -enable GATE]}
} -result {{USFX ARGS} {seqchar: cell lpflow_inputisolatch_1: the signal inputs (D SLEEP_B) are not -enable GATE and -data D}}
test seqchar-args-4 {an empty index is refused} -body {
    sq_error {usfx::seqchar::latch {*}[sq_latch_args -mpw_index_ps {}]}
} -result {{USFX ARGS} {seqchar: cell lpflow_inputisolatch_1: -mpw_index_ps is empty}}

# ---------------------------------------------------------------- simulation

# What a timing engineer expects of the latch, on the Liberty the CI sample's job wrote
# (extracted netlist; the enable arc on the sample's subset, setup and hold at 500/500 ps)
# and on the committed full Liberty (3 x 3 setup and hold, 3 pulse widths): no second
# characterisation here. tests/flow-libcheck.test checks the values against runs of its own.
source [file join [file dirname [info script]] libread.tcl]
proc sq_latch_dict {} {
    foreach c [dict get [::job] liberty cells] {
        if {[string match *lpflow_inputisolatch_1 [dict get $c name]]} { return $c }
    }
    error "the job's Liberty has no latch"
}
proc sq_timing {cd pin type} {
    foreach p [dict get $cd pins] {
        if {[dict get $p name] ne $pin} continue
        foreach t [dict get $p timing] {
            if {[dict get $t timing_type] eq $type} { return $t }
        }
    }
    error "no $type arc on $pin"
}
test seqchar-job-1 {the CI sample's latch: a non_unate rising_edge moving Q both ways, a setup/hold window of positive width for each D edge, the 500 ps pulse width its full ramp} -body {
    set cd [sq_latch_dict]
    set ea [sq_timing $cd Q rising_edge]
    set su [sq_timing $cd D setup_falling]
    set ho [sq_timing $cd D hold_falling]
    set mp [sq_timing $cd SLEEP_B min_pulse_width]
    set out [list [dict get $ea timing_sense] \
        [lmap tab {cell_rise cell_fall rise_transition fall_transition} {
            expr {[tcl::mathfunc::min {*}[join [dict get $ea $tab]]] > 0}}] \
        [dict get $su index_1_ps] [dict get $su index_2_ps] [dict get $su violation_delay_degrade_pct]]
    foreach tab {rise_constraint fall_constraint} {
        lappend out [lmap rs [dict get $su $tab] rh [dict get $ho $tab] {
            lmap s $rs h $rh {expr {$s + $h > 0}}
        }]
    }
    set m [lindex [dict get $mp rise_constraint] 0]
    lappend out [dict get $mp index_1_ps] [expr {abs($m - 500 / 0.6) < 1e-6 ? "triangle" : ($m > 500 / 0.6 ? "wider" : "narrower")}]
} -result {non_unate {1 1 1 1} 500.0 500.0 10.0 1 1 500.0 triangle}
test seqchar-job-2 {the full Liberty's 3 x 3 constraints: a slower D needs more setup and less hold, a slower enable less setup and more hold; windows of positive width} -body {
    set lib [libread::read [file join $::usfx_root samples usfx_sky130_fd_sc_hd__tt_025C_1v80.lib]]
    set cd [libread::cell_of $lib sky130_fd_sc_hd__lpflow_inputisolatch_1]
    set d [libread::pin_of $cd D]
    foreach t [dict get $d timing] { set [dict get $t timing_type] $t }
    set bad {}
    foreach tab {rise_constraint fall_constraint} {
        set s [dict get $setup_falling $tab]
        set h [dict get $hold_falling $tab]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                if {[lindex $s $i $j] + [lindex $h $i $j] <= 0} { lappend bad "$tab $i $j: window" }
                if {$j > 0 && !([lindex $s $i $j] > [lindex $s $i $j-1])} { lappend bad "$tab $i $j: setup with D" }
                if {$j > 0 && !([lindex $h $i $j] < [lindex $h $i $j-1])} { lappend bad "$tab $i $j: hold with D" }
                if {$i > 0 && !([lindex $s $i $j] < [lindex $s $i-1 $j])} { lappend bad "$tab $i $j: setup with SLEEP_B" }
                if {$i > 0 && !([lindex $h $i $j] > [lindex $h $i-1 $j])} { lappend bad "$tab $i $j: hold with SLEEP_B" }
            }
        }
    }
    list [dict get $setup_falling index_1_ps] [dict get $hold_falling index_2_ps] $bad
} -match approx -result {{10.0 500.0 1500.0} {10.0 500.0 1500.0} {}}

file delete -force $::scratch
cleanupTests
