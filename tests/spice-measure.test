# spice-measure.test -- crossings, thresholds, slew, delay, the (possibly non-monotonic) victim
# edge, settling and charge, on small synthetic waveforms (ps, V, A); the full-ramp rule
# (usfx::measure::full_ramp_per_ps) and every deck held to it at a slew derate other than 1.
source [file join [file dirname [info script]] common.tcl]
package require usfx::measure

# The error code and message of a script that must fail.
proc meas_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}

# The kit header's thresholds (20/50/80 %, derate 1), and an uneven set.
set ::m_th {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0
    slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}
set ::m_th_odd {delay_pct_rise 50.0 delay_pct_fall 40.0 slew_lower_pct_rise 10.0
    slew_lower_pct_fall 30.0 slew_upper_pct_rise 90.0 slew_upper_pct_fall 70.0 slew_derate 0.5}

# A 0 -> 1.8 V ramp over 100..200 ps and its mirror; a non-monotonic rise that crosses
# 0.9 V at 150 (rise), 250 (fall), 350 (rise).
set ::m_t    {0 100 200 300}
set ::m_rise {0 0 1.8 1.8}
set ::m_fall {1.8 1.8 0 0}
set ::m_tn   {0 100 200 300 400 500}
set ::m_vn   {0 0 1.8 0 1.8 1.8}

# ---------------------------------------------------------------- crossings

test measure-cross-1 {one rising crossing, interpolated} -body {
    usfx::measure::crossings $::m_t $::m_rise 0.45
} -match approx -result {{125.0 rise}}

test measure-cross-2 {one falling crossing} -body {
    usfx::measure::crossings $::m_t $::m_fall 0.45
} -match approx -result {{175.0 fall}}

test measure-cross-3 {several crossings in time order} -body {
    usfx::measure::crossings {0 10 20 30 40} {0 1 0 1 0} 0.5
} -result {{5.0 rise} {15.0 fall} {25.0 rise} {35.0 fall}}

test measure-cross-4 {no crossing} -body {
    usfx::measure::crossings $::m_t $::m_rise 2.0
} -result {}

test measure-cross-5 {a sample exactly on the level on a straight ramp counts once} -body {
    usfx::measure::crossings {0 1 2} {0 0.5 1} 0.5
} -match approx -result {{1.0 rise}}

test measure-cross-6 {a run of samples on the level counts once, when it leaves} -body {
    llength [usfx::measure::crossings {0 1 2 3} {0 0.5 0.5 1} 0.5]
} -result 1

test measure-cross-7 {touching the level and going back is no crossing} -body {
    usfx::measure::crossings {0 1 2} {0 0.5 0} 0.5
} -result {}

test measure-cross-8 {starting on the level and leaving it is no crossing} -body {
    usfx::measure::crossings {0 1 2} {0.5 1 1} 0.5
} -result {}

test measure-cross-9 {starting on the level, leaving up, then falling through} -body {
    usfx::measure::crossings {0 1 2} {0.5 1 0} 0.5
} -match approx -result {{1.5 fall}}

test measure-cross-10 {a sample exactly on the level where the waveform bends: the
        crossing is that sample's time} -body {
    usfx::measure::crossings {0 1 2} {0 0.5 0.6} 0.5
} -match approx -result {{1.0 rise}}

test measure-cross-11 {lengths differ} -body {
    meas_error { usfx::measure::crossings {0 1 2} {0 1} 0.5 }
} -result {{USFX MEAS} {waveform needs at least two samples and equal lengths}}

test measure-cross-12 {one sample} -body {
    meas_error { usfx::measure::crossings {0} {0} 0.5 }
} -result {{USFX MEAS} {waveform needs at least two samples and equal lengths}}

# ---------------------------------------------------------------- cross_time

test measure-ctime-1 {first and last rise, first fall, either} -body {
    list [usfx::measure::cross_time $::m_tn $::m_vn 0.9 rise first x] \
        [usfx::measure::cross_time $::m_tn $::m_vn 0.9 rise last x] \
        [usfx::measure::cross_time $::m_tn $::m_vn 0.9 fall first x] \
        [usfx::measure::cross_time $::m_tn $::m_vn 0.9 either last x]
} -match approx -result {150.0 350.0 250.0 350.0}

test measure-ctime-2 {no crossing in that direction} -body {
    meas_error { usfx::measure::cross_time $::m_t $::m_rise 0.9 fall first "point p victim" }
} -result {{USFX MEAS} {point p victim: no fall crossing of 0.9000 V}}

test measure-ctime-3 {no crossing at all} -body {
    usfx::measure::cross_time $::m_t $::m_rise 1.9 either last q
} -returnCodes error -result {q: no either crossing of 1.9000 V}

# ---------------------------------------------------------------- levels

test measure-levels-1 {20/50/80 % of 1.8 V} -body {
    usfx::measure::levels 1.8 $::m_th rise
} -match approx -result {delay_v 0.9 lower_v 0.36 upper_v 1.44}

test measure-levels-2 {per-edge thresholds} -body {
    list [usfx::measure::levels 2.0 $::m_th_odd rise] [usfx::measure::levels 2.0 $::m_th_odd fall]
} -match approx -result {{delay_v 1.0 lower_v 0.2 upper_v 1.8} {delay_v 0.8 lower_v 0.6 upper_v 1.4}}

# ---------------------------------------------------------------- slew

test measure-slew-1 {rise: 20-80 % of a 100 ps 0-100 % ramp is 60 ps} -body {
    usfx::measure::slew $::m_t $::m_rise 1.8 $::m_th rise first x
} -match approx -result 60.0

test measure-slew-2 {fall} -body {
    usfx::measure::slew $::m_t $::m_fall 1.8 $::m_th fall first x
} -match approx -result 60.0

test measure-slew-3 {derate and uneven thresholds: rise 10-90 %, fall 70-30 %, times 0.5} -body {
    list [usfx::measure::slew $::m_t $::m_rise 1.8 $::m_th_odd rise first x] \
        [usfx::measure::slew $::m_t $::m_fall 1.8 $::m_th_odd fall first x]
} -match approx -result {40.0 20.0}

test measure-slew-4 {first and last edge of a non-monotonic rise (the second is slower)} -body {
    set v {0 0 1.8 0 0 1.8 1.8}
    set t {0 100 200 300 400 600 700}
    list [usfx::measure::slew $t $v 1.8 $::m_th rise first x] [usfx::measure::slew $t $v 1.8 $::m_th rise last x]
} -match approx -result {60.0 120.0}

test measure-slew-5 {no crossing of the high threshold} -body {
    meas_error { usfx::measure::slew {0 100} {0 1.0} 1.8 $::m_th rise first "point p" }
} -result {{USFX MEAS} {point p (slew high): no rise crossing of 1.4400 V}}

test measure-slew-6 {thresholds crossed out of order} -body {
    # Starts between the thresholds, passes 80 % at 55 ps, then 20 % only at 220 ps.
    meas_error { usfx::measure::slew {0 100 200 300} {1.0 1.8 0 1.8} 1.8 $::m_th rise first "point p" }
} -result {{USFX MEAS} {point p: slew thresholds crossed out of order}}

# ---------------------------------------------------------------- delay

test measure-delay-1 {input 50 % at 150 ps to output 50 % at 350 ps} -body {
    usfx::measure::delay {0 100 200 300 400 500} {0 0 1.8 1.8 1.8 1.8} rise \
        {0 0 0 0 1.8 1.8} rise 1.8 $::m_th first x
} -match approx -result 200.0

test measure-delay-2 {inverting: falling output, first and last crossing} -body {
    set t   {0 100 200 300 400 500 600 700}
    set vin {0 0 1.8 1.8 1.8 1.8 1.8 1.8}
    set out {1.8 1.8 1.8 0 1.8 0 0 0}
    list [usfx::measure::delay $t $vin rise $out fall 1.8 $::m_th first x] \
        [usfx::measure::delay $t $vin rise $out fall 1.8 $::m_th last x]
} -match approx -result {100.0 300.0}

test measure-delay-3 {the input never switches} -body {
    meas_error { usfx::measure::delay $::m_t {0 0 0 0} rise $::m_rise rise 1.8 $::m_th first "point p" }
} -result {{USFX MEAS} {point p (input): no rise crossing of 0.9000 V}}

test measure-delay-4 {the output never switches} -body {
    meas_error { usfx::measure::delay $::m_t $::m_rise rise {0 0 0 0} rise 1.8 $::m_th first "point p" }
} -result {{USFX MEAS} {point p (output): no rise crossing of 0.9000 V}}

# ---------------------------------------------------------------- victim

test measure-victim-1 {a monotonic rise} -body {
    usfx::measure::victim $::m_t $::m_rise rise 1.8 $::m_th x
} -match approx -result {first_ps 150.0 last_ps 150.0 crossings 1}

test measure-victim-2 {a monotonic fall} -body {
    usfx::measure::victim $::m_t $::m_fall fall 1.8 $::m_th x
} -match approx -result {first_ps 150.0 last_ps 150.0 crossings 1}

test measure-victim-3 {non-monotonic rise: three crossings, first and last rising} -body {
    usfx::measure::victim $::m_tn $::m_vn rise 1.8 $::m_th x
} -match approx -result {first_ps 150.0 last_ps 350.0 crossings 3}

test measure-victim-4 {non-monotonic fall: three crossings} -body {
    usfx::measure::victim $::m_tn [lmap v $::m_vn {expr {1.8 - $v}}] fall 1.8 $::m_th x
} -match approx -result {first_ps 150.0 last_ps 350.0 crossings 3}

test measure-victim-5 {never crosses 50 %} -body {
    meas_error { usfx::measure::victim $::m_t {0 0.5 0.8 0.8} rise 1.8 $::m_th "point p victim" }
} -result {{USFX MEAS} {point p victim: the victim never crosses 0.9000 V (rise)}}

test measure-victim-6 {only crosses the other way} -body {
    meas_error { usfx::measure::victim $::m_t $::m_fall rise 1.8 $::m_th "point p victim" }
} -result {{USFX MEAS} {point p victim: the victim never crosses 0.9000 V (rise)}}

test measure-victim-7 {rises, then falls back and stays: ends on the wrong side} -body {
    meas_error { usfx::measure::victim $::m_t {0 1.8 0 0} rise 1.8 $::m_th "point p victim" }
} -result {{USFX MEAS} {point p victim: the victim ends on the wrong side of 0.9000 V}}

test measure-victim-8 {a fall pushed back up: ends on the wrong side} -body {
    meas_error { usfx::measure::victim $::m_t {1.8 0 1.8 1.8} fall 1.8 $::m_th "point p victim" }
} -result {{USFX MEAS} {point p victim: the victim ends on the wrong side of 0.9000 V}}

# ---------------------------------------------------------------- final_ok, charge

test measure-final-1 {settled within the tolerance, and exactly at it} -body {
    list [usfx::measure::final_ok {0 1.9} 2.0 0.25 x] [usfx::measure::final_ok {0 1.75} 2.0 0.25 x] \
        [usfx::measure::final_ok {2 0.25} 0.0 0.25 x]
} -result {1 1 1}

test measure-final-2 {not settled} -body {
    meas_error { usfx::measure::final_ok {0 1.5} 1.8 0.18 "point p victim" }
} -result {{USFX MEAS} {point p victim: ends at 1.500 V, not settled to 1.800 V}}

test measure-final-3 {just past the tolerance below a low rail} -body {
    usfx::measure::final_ok {1.8 0.2500001} 0.0 0.25 q
} -returnCodes error -result {q: ends at 0.250 V, not settled to 0.000 V}

test measure-charge-1 {trapezoid: 1 mA for 10 ps after a 10 ps ramp is 15 fC} -body {
    usfx::measure::charge {0 10 20} {0 1e-3 1e-3}
} -match approx -result 15.0

test measure-charge-2 {uneven steps and a sign change} -body {
    # 0.5*(2+(-1))*5 + 0.5*(-1+(-1))*15 mA*ps = 2.5 - 15 = -12.5 mA*ps = -12.5 fC
    usfx::measure::charge {100 105 120} {2e-3 -1e-3 -1e-3}
} -match approx -result -12.5

test measure-charge-3 {1 A over 1 ps is 1000 fC} -body {
    usfx::measure::charge {0 1} {1 1}
} -match approx -result 1000.0

# ---------------------------------------------------------------- the full-ramp rule

# The thresholds at a slew derate of 0.5 (a Liberty transition is half the 20-80% time, so
# the full edge is 2 * 100/60 ps per ps of transition), with the fall edge's thresholds
# other than the rise edge's (10-90%: 2 * 100/80).
set ::m_th_half [dict merge $::m_th {slew_derate 0.5 slew_lower_pct_fall 10.0 slew_upper_pct_fall 90.0}]

test measure-fullramp-1 {the rule: 100 / (upper - lower) / derate per ps of transition, each edge its own thresholds; full_ramp_ps is the slew times it} -body {
    list [usfx::measure::full_ramp_per_ps $::m_th] [usfx::measure::full_ramp_per_ps $::m_th_half] \
        [usfx::measure::full_ramp_per_ps $::m_th_half fall] \
        [usfx::measure::full_ramp_ps $::m_th_half 60] [usfx::measure::full_ramp_ps $::m_th_half 60 fall] \
        [usfx::measure::full_ramp_ps $::m_th 60]
} -match approx -result {1.6666666667 3.3333333333 2.5 200.0 150.0 100.0}

test measure-fullramp-2 {thresholds that make no edge are refused, never a default: a missing, non-numeric or infinite threshold, lower at upper, a derate of 0 or missing, an unknown edge, a slew of 0 or inf} -body {
    lmap th [list [dict remove $::m_th slew_derate] [dict remove $::m_th slew_upper_pct_rise] \
                 [dict replace $::m_th slew_lower_pct_rise x] [dict replace $::m_th slew_upper_pct_rise inf] \
                 [dict replace $::m_th slew_lower_pct_rise 80.0] [dict replace $::m_th slew_derate 0.0] \
                 [dict replace $::m_th slew_derate {}]] {
        lindex [meas_error { usfx::measure::full_ramp_per_ps $th }] 0
    } 
} -result {{USFX ARGS} {USFX ARGS} {USFX ARGS} {USFX ARGS} {USFX ARGS} {USFX ARGS} {USFX ARGS}}

test measure-fullramp-3 {a bad edge or slew is refused with its word} -body {
    list [meas_error { usfx::measure::full_ramp_per_ps $::m_th up }] \
        [lindex [meas_error { usfx::measure::full_ramp_ps $::m_th 0 }] 0] \
        [lindex [meas_error { usfx::measure::full_ramp_ps $::m_th inf }] 0] \
        [lindex [meas_error { usfx::measure::full_ramp_ps $::m_th {} }] 0]
} -result {{{USFX ARGS} {full ramp: edge: "up" is not one of rise, fall}} {USFX ARGS} {USFX ARGS} {USFX ARGS}}

package require usfx::charlib
package require usfx::seqchar
package require usfx::study
package require usfx::ramp
source [file join $::usfx_root tests cases net_context.tcl]

test measure-fullramp-decks-1 {at a slew derate of 0.5 the cell deck's ramps follow the rule: FULL_RISE and FULL_FALL (each edge its thresholds) and every point's ramp (arc, capacitance and max_capacitance points)} -body {
    set v [usfx::charlib::deck_values [dict create models_file M corner tt netlist N \
        subckt lib__c cell c ports {A SLEEP VGND VNB VPB VPWR X} outputs X vdd_v 1.8 \
        temp_c 25 thresholds $::m_th_half]]
    set pts [usfx::charlib::points c {A SLEEP} \
        {{related_pin A pin X side {SLEEP 0} index_1_ps {20 100} index_2_ff {5 80}}} \
        {SLEEP {A 1}} 1.8 $::m_th_half 100 2 1500]
    set bad {}
    foreach p $pts {
        lassign [dict get $p ramp_ps] t0 t1
        set want [usfx::measure::full_ramp_ps $::m_th_half [dict get $p slew_ps] [dict get $p in_edge]]
        if {abs(($t1 - $t0) - $want) > 1e-9 * $want} { lappend bad [list [dict get $p pt] [expr {$t1 - $t0}] $want] }
    }
    list [expr {[dict get $v FULL_RISE] == [usfx::measure::full_ramp_per_ps $::m_th_half rise]}] \
        [expr {[dict get $v FULL_FALL] == [usfx::measure::full_ramp_per_ps $::m_th_half fall]}] \
        [format %.6f [dict get $v FULL_RISE]] [format %.6f [dict get $v FULL_FALL]] \
        [llength $pts] [lsort -unique [lmap p $pts {dict get $p in_edge}]] $bad
} -result {1 1 3.333333 2.500000 44 {fall rise} {}}

test measure-fullramp-decks-2 {at a slew derate of 0.5 the latch deck's ramps (seqchar, through charlib's deck values) follow the rule on both edges} -body {
    lassign [usfx::seqchar::deck_values [dict create models_file M corner tt netlist N \
        subckt lib__l cell lpflow_inputisolatch_1 ports {D SLEEP_B VGND VNB VPB VPWR Q} \
        outputs Q vdd_v 1.8 temp_c 25 thresholds $::m_th_half] SLEEP_B D] values full
    list [expr {[usfx::seqchar::ramp_ps 300 rise $full] == [usfx::measure::full_ramp_ps $::m_th_half 300 rise]}] \
        [expr {abs([usfx::seqchar::ramp_ps 300 fall $full] - [usfx::measure::full_ramp_ps $::m_th_half 300 fall]) < 1e-9}] \
        [format %.3f [usfx::seqchar::ramp_ps 300 rise $full]] [format %.3f [usfx::seqchar::ramp_ps 300 fall $full]]
} -result {1 1 1000.000 750.000}

test measure-fullramp-decks-3 {at a slew derate of 0.5 the net deck's ramps (SLEW_FULL_FACTOR), the offsets' step (a quarter of the victim's 0-50% time) and centre, the ramp theory's T_R and the exact factor follow the rule (the exact factor moves with the derate)} -body {
    set th [dict replace $::net_thresholds slew_derate 0.5]
    set ctx [usfx::study::context -kit {models_file models/sky130.lib.spice} -job [usfx::config::job] \
        -driver lpflow_isobufsrc_1 -thresholds $th -perunit $::net_perunit -cells $::net_cells \
        -settle_ps_per_ff 40]
    set f [dict get $ctx values SLEW_FULL_FACTOR]
    # Victim 240 ps at the receiver pin: full edge 800 ps, T_R2 400 ps, step 100 ps.
    set offs [usfx::study::offsets $ctx {far_slew_ps 240 far_t50_ps 300} {agg_slew_ps 60 agg_t50_ps 100} opposite 3]
    set r [usfx::ramp::regions -victim_slew_ps 240 -aggressor_slew_ps 60 -offset_ps 0 \
        -direction opposite -slew_lower_pct 20 -slew_upper_pct 80 -slew_derate 0.5]
    list [expr {$f == [usfx::measure::full_ramp_per_ps $th]}] [format %.6f $f] \
        [format %.1f [expr {[lindex $offs 1] - [lindex $offs 0]}]] \
        [expr {abs(2.0 * [dict get $r tr2_ps] - [usfx::measure::full_ramp_ps $th 240]) < 1e-9}] \
        [format %.1f [dict get $r tr1_ps]] \
        [format %.1f [usfx::ramp::worst_offset_ps -victim_slew_ps 240 -aggressor_slew_ps 60 \
            -slew_lower_pct 20 -slew_upper_pct 80 -slew_derate 0.5]] \
        [lmap o $offs {format %.1f $o}] \
        [expr {[usfx::study::exact_factor $th {offset_ps 150 direction opposite} {far_slew_ps 240 far_t50_ps 300} {agg_slew_ps 60 agg_t50_ps 100}]
               == round([usfx::ramp::factor -victim_slew_ps 240 -aggressor_slew_ps 60 -offset_ps -50 -direction opposite \
                   -slew_lower_pct 20 -slew_upper_pct 80 -slew_derate 0.5] * 1e4) / 1e4}] \
        [expr {[usfx::study::exact_factor $th {offset_ps 150 direction opposite} {far_slew_ps 240 far_t50_ps 300} {agg_slew_ps 60 agg_t50_ps 100}]
               == [usfx::study::exact_factor $::net_thresholds {offset_ps 150 direction opposite} {far_slew_ps 240 far_t50_ps 300} {agg_slew_ps 60 agg_t50_ps 100}]}]
} -result {1 3.333333 100.0 1 100.0 -100.0 {0.0 100.0 200.0} 1 0}

test measure-fullramp-decks-4 {the ramp theory refuses a derate that makes no edge, and takes 1 where none is given} -body {
    set k {-victim_slew_ps 240 -aggressor_slew_ps 60 -slew_lower_pct 20 -slew_upper_pct 80}
    list [meas_error { usfx::ramp::worst_offset_ps {*}$k -slew_derate 0 }] \
        [meas_error { usfx::ramp::worst_offset_ps {*}$k -slew_derate x }] \
        [format %.1f [usfx::ramp::worst_offset_ps {*}$k]] \
        [format %.1f [usfx::ramp::worst_offset_ps {*}$k -slew_derate 1.0]]
} -result {{{USFX ARGS} {ramp::worst_offset_ps: -slew_derate: 0 is not above 0}} {{USFX ARGS} {ramp::worst_offset_ps: -slew_derate: not a number: "x"}} -50.0 -50.0}

test measure-fullramp-place-1 {the full-ramp factor is written in measure.tcl alone: no other file of lib/ or bin/ divides 100 by a threshold span or a slew by the span or by 0.6 (comments aside)} -body {
    set hits {}
    foreach f [concat [::lib_sources] [list [file join $::usfx_root bin usfx]]] {
        if {[file tail $f] eq "measure.tcl"} continue
        set fh [open $f]
        set n 0
        foreach line [split [read $fh] \n] {
            incr n
            if {[regexp {^\s*#} $line]} continue
            if {[regexp {100(\.0)?\s*/\s*\(?\s*\$(hi|span|upper)\M|/\s*\$span\M|/\s*0\.6\M} $line]} {
                lappend hits "[file tail $f]:$n"
            }
        }
        close $fh
    }
    set hits
} -result {}

cleanupTests
