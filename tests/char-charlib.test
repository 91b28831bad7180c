# char-charlib.test -- cell characterisation: pure procs, and runs on the kit's plain netlist at
# the corners of the kit's index grid (senses, the max_capacitance rule, a cell without
# outputs, errors naming the point and deck). The job's written Liberty, every entry type,
# is checked against independent simulations in tests/flow-libcheck.test.
source [file join [file dirname [info script]] common.tcl]
package require usfx::charlib

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-charlib-[pid]]
set ::pvt tt_025C_1v80
# The kit (::kit, tests/common.tcl): its decks load the tt section on its own, as the flow's
# do; ::thr, its header thresholds at ::pvt.
set ::kit_models charlib-models
set ::kit_pvt $::pvt
# The thresholds of the kit's header, as the code reads them (20/50/80 %, derate 1).
set ::thr_sample {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0
    slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}

# ---------------------------------------------------------------------------
# Pure procs
# ---------------------------------------------------------------------------

test charlib-gate-1 {median relative error: odd and even counts, absolute} -body {
    list [usfx::charlib::median_rel_error_pct {{100 100 100}} {{101 90 130}}] \
         [usfx::charlib::median_rel_error_pct {100 100 100 100} {101 90 130 97}]
} -match approx -result {10.0 6.5}
test charlib-gate-7 {shape mismatch} -body {
    usfx::charlib::median_rel_error_pct {{1 2} {3 4}} {1 2 3 4}
} -returnCodes error -result {charlib::median_rel_error_pct: tables differ in shape}
# A cell dict with two delay arcs (2 x 2 tables) and a setup arc; the kit's tables come
# from kit_ref (every table equal to ref), and got = ref scaled per table by kit_scale.
set ::kg_ref {{100.0 200.0} {300.0 400.0}}
proc kg_table {f} { lmap row $::kg_ref {lmap v $row {expr {$v * $f}}} }
proc kg_cell {scales} {
    set arcs {}
    foreach rp {A B} {
        set t [dict create related_pin $rp timing_type combinational index_1_ps {10 20} index_2_ff {1 2}]
        foreach tab {cell_rise cell_fall rise_transition fall_transition} {
            dict set t $tab [kg_table [expr {[dict exists $scales $rp:$tab] ? [dict get $scales $rp:$tab] : 1.0}]]
        }
        lappend arcs $t
    }
    set setup [dict create related_pin A timing_type setup_falling rise_constraint {{1 1} {1 1}}]
    return [dict create name c pins [list [dict create name A direction input timing [list $setup]] \
        [dict create name X direction output timing $arcs]]]
}
proc kg_lookup {pin rp type tab i1 i2} {
    if {$type ni {combinational rising_edge falling_edge}} { error "kg_lookup: asked for $type" }
    return $::kg_ref
}
set ::kg_arcs {{A->X combinational} {B->X combinational}}
proc kg {scales {arcs {}}} {
    if {$arcs eq ""} { set arcs $::kg_arcs }
    set r [usfx::charlib::kit_compare [kg_cell $scales] kg_lookup $arcs 10.0]
    list [dict get $r pass] [dict get $r worst] [format %.2f [dict get $r worst_pct]] [llength [dict get $r tables]]
}
test charlib-kitgate-1 {the Liberty gate of a cell: one table at a 9.99% median passes, at 10.01% fails, above and below the kit; constraint arcs are not compared} -body {
    list [kg {B:rise_transition 1.0999}] [kg {B:rise_transition 1.1001}] \
         [kg {B:rise_transition 0.9001}] [kg {B:rise_transition 0.8999}]
} -result {{1 {B->X combinational rise_transition} 9.99 8} {0 {B->X combinational rise_transition} 10.01 8} {1 {B->X combinational rise_transition} 9.99 8} {0 {B->X combinational rise_transition} 10.01 8}}
test charlib-kitgate-2 {one table of eight misses and the rest pass: the cell fails on it; the worst is the largest median whichever arc comes first} -body {
    list [kg {A:cell_fall 1.02 B:cell_rise 1.12 B:fall_transition 1.05}] \
         [kg {A:cell_fall 1.12 B:cell_rise 1.02 B:fall_transition 1.05}]
} -result {{0 {B->X combinational cell_rise} 12.00 8} {0 {A->X combinational cell_fall} 12.00 8}}
test charlib-kitgate-3 {a kit table that cannot be read fails the cell's gate with the kit's error, never a pass; a cell with no delay arc passes only where the kit's has none either} -body {
    set c [kg_cell {}]
    proc kg_none {args} { usfx::fail KIT "kit: no table" }
    list [catch {usfx::charlib::kit_compare $c kg_none $::kg_arcs 10.0} m] $m \
        [usfx::charlib::kit_compare [dict create name b pins {}] kg_lookup {} 10.0] \
        [dict get [usfx::charlib::kit_compare [dict create name b pins {}] kg_lookup {{A->X combinational}} 10.0] pass]
} -result {1 {kit: no table} {tables {} worst_pct 0.0 worst {} unmatched {} pass 1} 0}
test charlib-kitgate-4 {an arc the kit has and Usfx not, or Usfx has and the kit not, fails the gate by name, whatever the tables' medians} -body {
    set r [usfx::charlib::kit_compare [kg_cell {}] kg_lookup {{A->X combinational} {C->X combinational}} 10.0]
    list [dict get $r pass] [dict get $r unmatched] [llength [dict get $r tables]]
} -result {0 {{B->X combinational: only in Usfx} {C->X combinational: only in the kit}} 4}
test charlib-kitgate-5 {the median of a table, not its worst point, is gated: one point 100% off of four passes, three points 10.01% off fail} -body {
    set c [kg_cell {}]
    set p [lindex [dict get $c pins] 1]
    set t [lindex [dict get $p timing] 0]
    dict set t cell_rise {{200.0 200.0} {300.0 400.0}}
    set one [dict replace $c pins [list [lindex [dict get $c pins] 0] [dict replace $p timing [list $t [lindex [dict get $p timing] 1]]]]]
    dict set t cell_rise {{110.01 220.02} {330.03 400.0}}
    set three [dict replace $c pins [list [lindex [dict get $c pins] 0] [dict replace $p timing [list $t [lindex [dict get $p timing] 1]]]]]
    lmap x [list $one $three] {
        set r [usfx::charlib::kit_compare $x kg_lookup $::kg_arcs 10.0]
        list [dict get $r pass] [format %.2f [dict get $r worst_pct]]
    }
} -result {{1 0.00} {0 10.01}}

test charlib-plan-1 {plans hold every arc that can switch an output, with its side values, and no index} -body {
    lmap c {lpflow_isobufsrc_1 lpflow_inputisolatch_1 lpflow_bleeder_1} {
        set pl [usfx::cells::plan $c]
        list [dict get $pl arcs] [dict exists $pl slews_ps] [dict exists $pl loads_ff]
    }
} -result {{{{related_pin A pin X side {SLEEP 0}} {related_pin SLEEP pin X side {A 1}}} 0 0} {{{related_pin D pin Q side {SLEEP_B 1}}} 0 0} {{} 0 0}}
test charlib-plan-2 {unknown cell} -body {
    usfx::cells::plan inv_1
} -returnCodes error -result {cells: no plan for cell inv_1 (plans: lpflow_isobufsrc_1, lpflow_isobufsrc_8, lpflow_inputiso0p_1, lpflow_inputiso1p_1, lpflow_clkinvkapwr_1, lpflow_clkbufkapwr_4, lpflow_inputisolatch_1, lpflow_bleeder_1)}
test charlib-plan-3 {the three other driver plans: functions, both arcs, caps} -body {
    lmap c {lpflow_isobufsrc_8 lpflow_inputiso0p_1 lpflow_inputiso1p_1} {
        set pl [usfx::cells::plan $c]
        list [dict get $pl outputs] [dict get $pl arcs] [dict get $pl caps]
    }
} -result {{{X {(A&!SLEEP)}} {{related_pin A pin X side {SLEEP 0}} {related_pin SLEEP pin X side {A 1}}} {A {SLEEP 0} SLEEP {A 1}}} {{X {(A&!SLEEP)}} {{related_pin A pin X side {SLEEP 0}} {related_pin SLEEP pin X side {A 1}}} {A {SLEEP 0} SLEEP {A 1}}} {{X {(A|SLEEP)}} {{related_pin A pin X side {SLEEP 0}} {related_pin SLEEP pin X side {A 0}}} {A {SLEEP 0} SLEEP {A 0}}}}
test charlib-plan-4 {the kit's breakpoints: 7 x 7 delay tables, 3 x 3 setup/hold, 3 pulse widths (values never read)} -constraints kit -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]
    list [usfx::kit::breakpoints -kit $k -pvt $::pvt -cell lpflow_isobufsrc_1 -pin X \
              -timing_type combinational -related_pin SLEEP] \
         [usfx::kit::breakpoints -kit $k -pvt $::pvt -cell lpflow_inputisolatch_1 -pin D \
              -timing_type hold_falling] \
         [usfx::kit::breakpoints -kit $k -pvt $::pvt -cell lpflow_inputisolatch_1 -pin SLEEP_B \
              -timing_type min_pulse_width]
} -result {{index_1_ps {10.0 23.0506 53.1329 122.474 282.311 650.743 1500.0} index_2_ff {0.5 1.17076 2.74138 6.41901 15.0303 35.1939 82.4074}} {index_1_ps {10.0 500.0 1500.0} index_2_ps {10.0 500.0 1500.0}} {index_1_ps {10.0 500.0 1500.0}}}
test charlib-plan-5 {a timing group the kit does not have is an error naming it} -constraints kit -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]
    usfx::kit::breakpoints -kit $k -pvt $::pvt -cell lpflow_bleeder_1 -pin SHORT -timing_type combinational
} -returnCodes error -result {kit sky130A Liberty tt_025C_1v80: cell lpflow_bleeder_1 pin SHORT combinational: no such timing group}
test charlib-pg-1 {pg pins from the supply ports; the kapwr cells relate their pins to KAPWR} -body {
    list [usfx::cells::pg_pins c {A KAPWR VGND VNB VPB VPWR Y}] \
        [dict get [usfx::cells::pg_pins c {SHORT VGND VNB VPB VPWR}] related_power_pin]
} -result {{pg_pins {{name KAPWR pg_type backup_power voltage_name KAPWR} {name VGND pg_type primary_ground related_bias_pin VNB voltage_name VGND} {name VNB pg_type pwell physical_connection device_layer voltage_name VNB} {name VPB pg_type nwell physical_connection device_layer voltage_name VPB} {name VPWR pg_type primary_power related_bias_pin VPB voltage_name VPWR}} related_power_pin KAPWR related_ground_pin VGND} VPWR}
test charlib-pg-2 {a cell without a ground rail} -body {
    usfx::cells::pg_pins c {A VPWR Y}
} -returnCodes error -result {cells: cell c: ports (A VPWR Y) lack a power (VPWR or KAPWR) or ground (VGND) rail}

test charlib-roles-1 {supplies, inputs and outputs in port order} -body {
    usfx::charlib::roles c {A KAPWR VGND VNB VPB VPWR Y} Y
} -result {supplies {KAPWR vdd VGND 0 VNB 0 VPB vdd VPWR vdd} inputs A outputs Y}
test charlib-roles-2 {an output that is no port, or a supply} -body {
    list [catch {usfx::charlib::roles c {A VGND VPWR Y} X} m1] $m1 [catch {usfx::charlib::roles c {A VGND VPWR Y} VPWR} m2] $m2
} -result {1 {charlib: cell c: output X is not a signal port (A VGND VPWR Y)} 1 {charlib: cell c: output VPWR is not a signal port (A VGND VPWR Y)}}

test charlib-deck-1 {deck values: instance in port order, sources, loads, ramp factors} -body {
    set v [usfx::charlib::deck_values [dict create models_file M corner tt netlist N \
        subckt lib__c cell c ports {A SLEEP VGND VNB VPB VPWR X} outputs X vdd_v 1.8 \
        temp_c 25 thresholds $::thr_sample]]
    list [dict get $v INSTANCE] [dict get $v LOADS] [dict get $v PIN_PARAMS] \
        [dict get $v FULL_RISE] [lindex [split [dict get $v SOURCES] \n] 1]
} -match approx -result {{Xdut pin_a pin_sleep 0 0 vdd vdd pin_x lib__c} {Cload_x pin_x 0 {load_ff*1e-15}} {.param r_a=0 s_a=0
.param r_sleep=0 s_sleep=0} 1.6666666666666667 {Vin_a pin_a 0 PWL(0 {f_a} {t0} {f_a} {t0+tr} {e_a})}}
test charlib-deck-2 {the template expands with every placeholder filled} -body {
    set v [usfx::charlib::deck_values [dict create models_file M corner tt netlist N \
        subckt lib__c cell c ports {A VGND VPWR Y} outputs Y vdd_v 1.8 temp_c 25 \
        thresholds $::thr_sample]]
    set text [usfx::deck::expand cell.sp.tpl [usfx::deck::read cell.sp.tpl] \
                  [dict merge $v {CONTROL quit}]]
    list [regexp {Bcur_a cur_a 0 V=\{-i\(Vin_a\)\}} $text] [regexp {\{\{} $text]
} -result {1 0}

test charlib-points-1 {points: every input set, side values in volts, both edges} -body {
    set pts [usfx::charlib::points c {A SLEEP} \
        {{related_pin A pin X side {SLEEP 0} index_1_ps {20 100} index_2_ff {5}}} \
        {SLEEP {A 1}} 1.8 $::thr_sample 100 2 {}]
    list [llength $pts] [dict get [lindex $pts 0] values] [dict get [lindex $pts 2] in_edge] \
        [dict get [lindex $pts end] values] {*}[dict get [lindex $pts 0] ramp_ps]
} -match approx -result {6 {r_a 1 s_a 0 r_sleep 0 s_sleep 0 pt 0 slew_ps 20 load_ff 5 in_from 0 in_to 1.8} fall {r_a 0 s_a 1.8 r_sleep 1 s_sleep 0 pt 5 slew_ps 100 load_ff 2 in_from 1.8 in_to 0} 50 83.333333333}
test charlib-points-2 {an input without a side value} -body {
    usfx::charlib::points c {A SLEEP} {{related_pin A pin X side {} index_1_ps 20 index_2_ff 5}} \
        {} 1.8 $::thr_sample 100 2 {}
} -returnCodes error -result {charlib: cell c arc A->X: input SLEEP has no side value}
test charlib-points-3 {a side value that is not a logic value} -body {
    usfx::charlib::points c {A SLEEP} {} {A {SLEEP 0.5}} 1.8 $::thr_sample 100 2 {}
} -returnCodes error -result {charlib: cell c pin A capacitance: side value of SLEEP is "0.5", not 0 or 1}

test charlib-points-4 {max_capacitance sweep: after the tables, at the largest slew, both edges, settle by load} -body {
    set pts [usfx::charlib::points c {A SLEEP} \
        {{related_pin A pin X side {SLEEP 0} index_1_ps {20 100} index_2_ff {5 80}}} \
        {} 1.8 $::thr_sample 100 2 1500]
    set sw [lrange $pts 8 end]
    set first [lindex $sw 0]
    set last [lindex $sw end]
    list [llength $pts] [lsort -unique [lmap p $sw {dict get $p kind}]] \
        [lsort -unique [lmap p $sw {dict get $p slew_ps}]] \
        [dict get $first in_edge] [dict get $first i] [dict get $first j] [dict get $first load_ff] \
        [dict get $first what] [dict get $first tstep_ps] [dict get $first tstop_ps] \
        [dict get $last in_edge] [dict get $last j] [dict get $last load_ff] [dict get $last tstop_ps]
} -match approx -result {42 maxcap 100 rise 1 0 20.0 {arc A->X max_capacitance sweep} 5.25 1842.75 fall 16 80.0 5220.0}
test charlib-points-5 {no max_capacitance sweep without a max_transition; a bad one} -body {
    set a {{related_pin A pin X side {SLEEP 0} index_1_ps {20 100} index_2_ff {5 80}}}
    list [llength [usfx::charlib::points c {A SLEEP} $a {} 1.8 $::thr_sample 100 2 {}]] \
        [catch {usfx::charlib::points c {A SLEEP} $a {} 1.8 $::thr_sample 100 2 0} msg] $msg
} -result {8 1 {charlib: cell c: max_transition 0 ps is not positive}}
test charlib-maxcap-loads-1 {the sweep: top/4 up to top at ratio 2^(1/8), 17 loads, nothing above the top} -body {
    set l [usfx::charlib::maxcap_loads 80]
    set r [lsort -unique [lmap a [lrange $l 0 end-1] b [lrange $l 1 end] {format %.4f [expr {$b / $a}]}]]
    list [llength $l] [lindex $l 0] [lindex $l 8] [lindex $l end] $r
} -result {17 20.0 40.0 80.0 1.0905}

# A synthetic point: input rises 0->1.8 V over 100-200 ps, output falls 1.8->0 over
# 300-500 ps. Delay 50%-50% = 400 - 150 = 250 ps; output 80->20% = 460 - 340 = 120 ps.
set ::wave_t  {0 100 200 300 500 1000}
set ::wave {time_ps {0 100 200 300 500 1000} pin_a {0 0 1.8 1.8 1.8 1.8} pin_y {1.8 1.8 1.8 1.8 0 0}}
test charlib-measure-1 {delay and transition of an arc point} -body {
    usfx::charlib::measure_arc $::wave pin_a pin_y rise 1.8 $::thr_sample what
} -match approx -result {out_edge fall delay_ps 250.0 transition_ps 120.0}
test charlib-measure-2 {an output that does not switch is an error naming the point} -body {
    usfx::charlib::measure_arc [dict replace $::wave pin_y {1.8 1.8 1.8 1.8 1.8 1.8}] \
        pin_a pin_y rise 1.8 $::thr_sample {cell c arc A->Y input rise slew_ps=1 load_ff=2}
} -returnCodes error -result {cell c arc A->Y input rise slew_ps=1 load_ff=2: output goes from 1.800 V to 1.800 V, not rail to rail}
test charlib-measure-3 {capacitance: charge in the ramp window only, per edge sign} -body {
    # 1 uA during 100-200 ps = 0.1 fC; the current before and after the window is not
    # counted.
    set w {time_ps {0 99 150 300 1000} cur_a {0 1e-6 1e-6 1e-6 1e-6}}
    list [usfx::charlib::measure_cap $w cur_a rise {100 200} 1.0 what] \
         [catch {usfx::charlib::measure_cap $w cur_a fall {100 200} 1.0 what} msg] $msg
} -match approx -result {0.1 1 {what: charge into the pin 0.1000 fC has the wrong sign}}
test charlib-clip-1 {clip interpolates both window ends} -body {
    concat {*}[usfx::charlib::clip {0 10 20} {0 10 30} 5 15]
} -match approx -result {5 10 15 5.0 10 20.0}

test charlib-assemble-1 {tables by output edge, sense from the simulation} -body {
    set pts {}
    set k 0
    foreach ie {rise fall} oe {fall rise} d {10 20} {
        lappend pts [dict create pt $k kind arc item 0 in_edge $ie i 0 j 0 slew_ps 1 load_ff 1 \
            m [dict create out_edge $oe delay_ps $d transition_ps [expr {$d / 2}]]]
        incr k
    }
    set r [usfx::charlib::assemble c {{related_pin A pin Y index_1_ps 1 index_2_ff 1}} {} [lmap p $pts {dict set p deck d}] {}]
    lindex [dict get $r arcs] 0
} -result {related_pin A timing_sense negative_unate timing_type combinational index_1_ps 1 index_2_ff 1 cell_rise 20 cell_fall 10 rise_transition 10 fall_transition 5}
test charlib-assemble-2 {an arc whose output edge does not follow its input is an error} -body {
    set pts {}
    set k 0
    foreach ie {rise fall} oe {fall fall} {
        lappend pts [dict create pt $k kind arc item 0 in_edge $ie i 0 j 0 slew_ps 1 load_ff 1 \
            m [dict create out_edge $oe delay_ps 1 transition_ps 1]]
        incr k
    }
    usfx::charlib::assemble c {{related_pin A pin Y index_1_ps 1 index_2_ff 1}} {} \
        [lmap p $pts d {{cell.sp.tpl w0/deck.cir} {cell.sp.tpl w1/deck.cir}} {dict set p deck $d}] {}
} -returnCodes error -result {cell c arc A->Y input fall slew_ps=1 load_ff=1: output falls, so the arc is not negative_unate (deck cell.sp.tpl w1/deck.cir)}

test charlib-coarse-1 {the step rule: a transition spanning fewer than 10 steps runs again at a twentieth of it; capacitance points are left out} -body {
    set pts [list \
        {pt 0 kind arc tstep_ps 10 tstop_ps 1000 m {transition_ps 100.0}} \
        {pt 1 kind arc tstep_ps 10 tstop_ps 1000 m {transition_ps 99.99}} \
        {pt 2 kind maxcap tstep_ps 1 tstop_ps 1000 m {transition_ps 6.357}} \
        {pt 3 kind cap tstep_ps 10 tstop_ps 1000 m 1.5}]
    usfx::charlib::coarse $pts
} -match approx -result {{1 4.99} {2 0.317}}
test charlib-refine-1 {a refined point keeps its end, in whole steps, and drops its measurement} -body {
    usfx::charlib::refine {pt 1 kind arc tstep_ps 10 tstop_ps 1000 m {transition_ps 99.99}} 4.99
} -match approx -result {pt 1 kind arc tstep_ps 4.99 tstop_ps 1002.99}

# Sweep points of an inverting arc (A->Y): transitions 10 ps per fF of load, the rising
# output (input fall) 1.5x the falling one.
proc sweep_points {loads {first_pt 2}} {
    set pts {}
    set k $first_pt
    foreach ie {rise fall} oe {fall rise} f {10.0 15.0} {
        set j 0
        foreach c $loads {
            lappend pts [dict create pt $k kind maxcap item 0 what {arc A->Y max_capacitance sweep} \
                in_edge $ie i 0 j $j slew_ps 100 load_ff $c \
                m [dict create out_edge $oe delay_ps 1 transition_ps [expr {$f * $c}]]]
            incr k
            incr j
        }
    }
    return $pts
}
test charlib-assemble-3 {the sweep points give the output's max_capacitance, tables are untouched} -body {
    set pts {}
    set k 0
    foreach j {0 1} c {5 200} {
        foreach ie {rise fall} oe {fall rise} {
            lappend pts [dict create pt $k kind arc item 0 in_edge $ie i 0 j $j slew_ps 100 load_ff $c \
                m [dict create out_edge $oe delay_ps 10 transition_ps 20]]
            incr k
        }
    }
    lappend pts {*}[sweep_points {50 100 150 200} 4]
    set r [usfx::charlib::assemble c {{related_pin A pin Y index_1_ps 100 index_2_ff {5 200}}} {} $pts 1500]
    list [dict get $r max_caps] [dict get [lindex [dict get $r arcs] 0] rise_transition] \
        [llength [dict get $r sweeps Y]]
} -result {{Y {max_capacitance_ff 100.0 max_capacitance_at {limit max_transition slew_ps 100 edge rise related_pin A}}} {{20 20}} 2}
test charlib-assemble-4 {a sweep point whose output edge breaks the arc's sense is an error naming it} -body {
    set pts {}
    foreach ie {rise fall} oe {fall rise} k {0 1} {
        lappend pts [dict create pt $k kind arc item 0 in_edge $ie i 0 j 0 slew_ps 100 load_ff 5 \
            m [dict create out_edge $oe delay_ps 10 transition_ps 20]]
    }
    set sw [sweep_points {50 100}]
    lset sw 3 [dict replace [lindex $sw 3] m {out_edge fall delay_ps 1 transition_ps 1}]
    usfx::charlib::assemble c {{related_pin A pin Y index_1_ps 100 index_2_ff 5}} {} \
        [lmap p [concat $pts $sw] d {d d d d d {cell.sp.tpl w1/deck.cir}} {dict set p deck $d}] 1500
} -returnCodes error -result {cell c arc A->Y max_capacitance sweep input fall slew_ps=100 load_ff=100: output falls, so the arc is not negative_unate (deck cell.sp.tpl w1/deck.cir)}

# The max_capacitance rule on synthetic curves: max_transition 1500 ps, index_2's top 100 fF.
proc curve {edge loads trans {rp A} {slew 1500}} {
    dict create related_pin $rp edge $edge slew_ps $slew loads_ff $loads transition_ps $trans
}
test charlib-maxcap-1 {a bracket inside the sweep: linear between its two loads, rounded down to 0.001 fF} -body {
    # 1400 ps at 60 fF, 1700 ps at 70 fF: 1500 ps at 60 + 10/3 = 63.3333 fF.
    usfx::charlib::max_capacitance c X [list [curve rise {50 60 70 80} {1200 1400 1700 2000}]] 1500 100
} -result {max_capacitance_ff 63.333 max_capacitance_at {limit max_transition slew_ps 1500 edge rise related_pin A}}
test charlib-maxcap-2 {a sweep point exactly at max_transition is that load} -body {
    usfx::charlib::max_capacitance c X [list [curve fall {50 82.407 90} {1200 1500 1600}]] 1500 100
} -result {max_capacitance_ff 82.407 max_capacitance_at {limit max_transition slew_ps 1500 edge fall related_pin A}}
test charlib-maxcap-3 {whichever edge reaches it first, over every arc; the first bracket of a curve} -body {
    # rise: 1500 at 65 fF; fall: 1500 first at 62.5 fF (it dips below again after 70 fF);
    # arc B's rise: 1500 at 75 fF.
    usfx::charlib::max_capacitance c X [list \
        [curve rise {50 60 70 80} {1200 1400 1600 1800}] \
        [curve fall {50 60 70 80} {1000 1400 1800 1400}] \
        [curve rise {50 60 70 80} {1000 1200 1400 1600} B]] 1500 100
} -result {max_capacitance_ff 62.5 max_capacitance_at {limit max_transition slew_ps 1500 edge fall related_pin A}}
test charlib-maxcap-4 {already at or over max_transition at the lowest load: an error naming the cell, output and curve} -body {
    usfx::charlib::max_capacitance c X [list [curve rise {50 60 70} {1200 1400 1600}] \
        [curve fall {50 60 70} {1500 1600 1700}]] 1500 100
} -returnCodes error -result {cell c output X: max_capacitance is below the sweep: the fall transition (arc A->X, slew 1500.0 ps) is already 1500.0 ps at the lowest load 50.000 fF, at or over max_transition 1500.0 ps}
test charlib-maxcap-5 {no curve reaches max_transition up to index_2's top: the top (no extrapolation above it)} -body {
    list [usfx::charlib::max_capacitance c X [list [curve rise {50 60 70} {1200 1300 1499.9}]] 1500 70] \
         [usfx::charlib::max_capacitance c X [list [curve rise {50 60 70} {1200 1400 1600}]] 1500 62.5]
} -result {{max_capacitance_ff 70.0 max_capacitance_at {limit index_2 load_ff 70}} {max_capacitance_ff 62.5 max_capacitance_at {limit index_2 load_ff 62.5}}}
test charlib-maxcap-7 {a table point inside the limits over max_transition (a smaller slew) lowers max_capacitance just below its load} -body {
    set t {related_pin A index_1_ps {500 1500} index_2_ff {10 50 100}
        rise_transition {{300 1600 2400} {400 1400 2200}} fall_transition {{100 200 300} {100 200 300}}}
    # the 1500 ps sweep reaches 1500 ps at 60 fF; the 500 ps row is over it at 50 fF.
    list [usfx::charlib::output_limit c X [list [curve rise {50 60 70} {1400 1500 1600}]] [list $t] 1500] \
         [usfx::charlib::output_limit c X [list [curve rise {50 60 70} {1400 1500 1600}]] \
              [list [dict replace $t rise_transition {{300 1500 2400} {400 1400 2200}}]] 1500]
} -result {{max_capacitance_ff 49.999 max_capacitance_at {limit table slew_ps 500 edge rise related_pin A load_ff 50}} {max_capacitance_ff 60.0 max_capacitance_at {limit max_transition slew_ps 1500 edge rise related_pin A}}}
test charlib-maxcap-6 {rounding down to 0.001 fF keeps exact multiples} -body {
    list [usfx::charlib::round_down 82.4079999 0.001] [usfx::charlib::round_down 82.407 0.001] \
        [usfx::charlib::round_down 0.3 0.001] [usfx::charlib::round_down 221.1 0.001]
} -result {82.407 82.407 0.3 221.1}

set ::pg_c [usfx::cells::pg_pins c {A VGND VNB VPB VPWR Y}]
set ::leak_c {leakage {{when A value_nw 1.5} {when !A value_nw 0.5}} cell_leakage_power_nw 1.0}
test charlib-celldict-1 {cell dict in the Liberty writer's shape: pg pins, leakage, rails on every signal pin} -body {
    set d [usfx::charlib::cell_dict -name lib__c -area_um2 3.75 \
        -caps {A {capacitance_ff 2 rise_capacitance_ff 2.1 fall_capacitance_ff 1.9}} \
        -outputs {{name Y function !A max_capacitance_ff 17.125
            max_capacitance_at {limit max_transition slew_ps 650 edge rise related_pin A}
            timing {{related_pin A index_2_ff {1 5 20}}}}} \
        -latch {} -pg $::pg_c -leakage $::leak_c]
    list [dict get $d pins] [dict get $d leakage] [dict get $d cell_leakage_power_nw] \
        [lmap p [dict get $d pg_pins] {dict get $p name}]
} -result {{{name A direction input capacitance_ff 2 rise_capacitance_ff 2.1 fall_capacitance_ff 1.9 related_power_pin VPWR related_ground_pin VGND} {name Y direction output function !A max_capacitance_ff 17.125 max_capacitance_at {limit max_transition slew_ps 650 edge rise related_pin A} related_power_pin VPWR related_ground_pin VGND timing {{related_pin A index_2_ff {1 5 20}}}}} {{when A value_nw 1.5} {when !A value_nw 0.5}} 1.0 {VGND VNB VPB VPWR}}
test charlib-celldict-2 {an output with timing but no max_capacitance is an error, not the largest load} -body {
    usfx::charlib::cell_dict -name lib__c -area_um2 3.75 -caps {} -pg $::pg_c -leakage $::leak_c \
        -outputs {{name Y function !A timing {{related_pin A index_2_ff {1 5 20}}}}}
} -returnCodes error -result {charlib::cell_dict: cell lib__c output Y has timing but no max_capacitance_ff}
test charlib-cell-args-1 {charlib::cell needs the library's max_transition (no silent default)} -body {
    catch {usfx::charlib::cell -kit {} -netlist n -cell lpflow_isobufsrc_1 -ports {} -dir d \
        -workers 1 -vdd_v 1.8 -temp_c 25 -thresholds {} -corner tt -area_um2 1} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{USFX ARGS} {charlib::cell: missing -max_transition_ps}}
test charlib-celldict-3 {a latch: its enable is a clock, its data pin holds the constraint arcs} -body {
    set d [usfx::charlib::cell_dict -name lib__l -area_um2 3.75 -pg $::pg_c -leakage $::leak_c \
        -caps {D {capacitance_ff 2 rise_capacitance_ff 2.1 fall_capacitance_ff 1.9}
               EN {capacitance_ff 2 rise_capacitance_ff 2.1 fall_capacitance_ff 1.9}} \
        -outputs {{name Q function IQ timing {}}} -latch {enable EN data_in D} \
        -input_timing {D {{timing_type setup_falling}}}]
    lmap p [dict get $d pins] {list [dict get $p name] [dict exists $p clock] [dict exists $p timing]}
} -result {{D 0 1} {EN 1 0} {Q 0 1}}
test charlib-celldict-4 {constraint arcs on a pin that is no input} -body {
    usfx::charlib::cell_dict -name lib__l -area_um2 3.75 -pg $::pg_c -leakage $::leak_c -caps {} \
        -outputs {} -input_timing {Q {{timing_type setup_falling}}}
} -returnCodes error -result {charlib::cell_dict: cell lib__l: constraint arcs on Q, which is not an input}

# ---------------------------------------------------------------------------
# Simulation on the kit's plain netlist, at the corners of the kit's index grid (positions
# 1 and 7): senses from the simulation, the max_capacitance rule on real curves, a cell
# without outputs. The Liberty the flow writes (extracted netlists, every entry type) is
# checked against independent simulations in tests/flow-libcheck.test.
# ---------------------------------------------------------------------------

# The ports of a cell in the kit's netlist, in order.
proc kit_ports {cell} {
    set fh [open [dict get [kit] cell_spice]]
    set text [read $fh]
    close $fh
    return [usfx::layout::subckt_ports $text [dict get [kit] library]__$cell "kit netlist" $cell]
}
# The combinational part of a cell's plan (arcs, caps, sweep) on the kit's plain netlist at
# the first and last kit index points, run once per cell.
proc corners {cell} {
    if {![info exists ::corners($cell)]} {
        set pl [usfx::cells::plan $cell]
        set arcs {}
        foreach a [dict get $pl arcs] {
            set bp [usfx::kit::breakpoints -kit [kit] -pvt $::pvt -cell $cell -pin [dict get $a pin] \
                -timing_type combinational -related_pin [dict get $a related_pin]]
            lappend arcs [dict merge $a [dict create \
                index_1_ps [lmap i {0 6} {lindex [dict get $bp index_1_ps] $i}] \
                index_2_ff [lmap i {0 6} {lindex [dict get $bp index_2_ff] $i}]]]
        }
        set ::corners($cell) [usfx::charlib::run_cell -kit [kit] -netlist [dict get [kit] cell_spice] \
            -cell $cell -ports [kit_ports $cell] -outputs [dict keys [dict get $pl outputs]] \
            -arcs $arcs -caps [dict get $pl caps] -dir [file join $::scratch corners $cell] -workers 2 \
            -vdd_v 1.8 -temp_c 25 -thresholds $::thr -corner tt \
            -max_transition_ps [expr {[llength $arcs] ? $::max_tr_ps : ""}]]
        dict set ::corners($cell) plan_arcs $arcs
    }
    return $::corners($cell)
}
set ::max_tr_ps [expr {1000.0 * [lindex [spec_value limit.max_transition_ns] 0]}]

test charlib-sim-1 {isobufsrc_1: A->X positive, SLEEP->X negative unate; max_capacitance below index_2's top, set by a rising X at the largest slew} -constraints sim -body {
    set r [corners lpflow_isobufsrc_1]
    set x [dict get $r max_caps X]
    list [lmap t [dict get $r arcs] {list [dict get $t related_pin] [dict get $t timing_sense]}] \
        [expr {[dict get $x max_capacitance_ff] < 82.4074}] [dict get $x max_capacitance_at] \
        [lsort [dict keys [dict get $r caps]]]
} -result {{{A positive_unate} {SLEEP negative_unate}} 1 {limit max_transition slew_ps 1500.0 edge rise related_pin SLEEP} {A SLEEP}}
test charlib-sim-2 {inputiso1p_1: both arcs positive unate (X = A|SLEEP); clkinvkapwr_1 negative unate} -constraints sim -body {
    list [lmap t [dict get [corners lpflow_inputiso1p_1] arcs] {dict get $t timing_sense}] \
         [lmap t [dict get [corners lpflow_clkinvkapwr_1] arcs] {dict get $t timing_sense}]
} -result {{positive_unate positive_unate} negative_unate}
test charlib-sim-3 {the max_capacitance of each output is the rule applied to its own curves} -constraints sim -body {
    set bad {}
    foreach cell {lpflow_isobufsrc_1 lpflow_inputiso1p_1 lpflow_clkinvkapwr_1} {
        set r [corners $cell]
        dict for {pin m} [dict get $r max_caps] {
            set again [usfx::charlib::output_limit $cell $pin [dict get $r sweeps $pin] [dict get $r arcs] $::max_tr_ps]
            if {$again ne $m} { lappend bad "$cell $pin: $m != $again" }
            # No grid point inside the limits has a transition above max_transition.
            foreach t [dict get $r arcs] {
                foreach edge {rise fall} {
                    foreach s [dict get $t index_1_ps] row [dict get $t ${edge}_transition] {
                        foreach c [dict get $t index_2_ff] v $row {
                            if {$c <= [dict get $m max_capacitance_ff] && $v > $::max_tr_ps} {
                                lappend bad "$cell $pin $edge $s ps $c fF: $v ps"
                            }
                        }
                    }
                }
            }
        }
    }
    set bad
} -result {}
test charlib-sim-4 {the bleeder: no output, its SHORT pin's capacitance} -constraints sim -body {
    set c [dict get [corners lpflow_bleeder_1] caps SHORT]
    list [dict get [corners lpflow_bleeder_1] arcs] [expr {[dict get $c capacitance_ff] > 0.5 && [dict get $c capacitance_ff] < 10}]
} -result {{} 1}

test charlib-err-1 {a netlist without the cell names the cell, point and deck} -constraints sim -body {
    set dir [file join $::scratch bad]
    file mkdir $dir
    set fh [open [file join $dir empty.spice] w]
    puts $fh "* no cells here"
    close $fh
    catch {usfx::charlib::arc -kit [kit] -netlist [file join $dir empty.spice] \
        -cell lpflow_clkinvkapwr_1 -ports [kit_ports lpflow_clkinvkapwr_1] \
        -related_pin A -pin Y -side {} -index_1_ps 100 -index_2_ff 5 \
        -dir [file join $dir run] -workers 1 -vdd_v 1.8 -temp_c 25 -corner tt \
        -thresholds $::thr} msg opts
    list [dict get $opts -errorcode] \
        [string match "cell lpflow_clkinvkapwr_1 arc A->Y input rise slew_ps=100 load_ff=5: point *(deck cell.sp.tpl w0/deck.cir)" $msg]
} -result {{USFX SPICE} 1}

file delete -force $::scratch
file delete -force [file join [tcltest::temporaryDirectory] charlib-models]
cleanupTests
