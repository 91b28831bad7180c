# charlib.test -- cell characterisation: pure procs, the accuracy gate against the kit's
# shipped tt tables, and an independent ngspice check (its own deck, ngspice's own meas).
source [file join [file dirname [info script]] common.tcl]
package require usfx::charlib
source [file join [file dirname [info script]] kitlib.tcl]

testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
    && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint sim [expr {[testConstraint kit] && [testConstraint ngspice]}]

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-charlib-[pid]]
set ::pvt tt_025C_1v80
# The thresholds of the kit's header, as the code reads them (20/50/80 %, derate 1).
set ::thr_sample {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0
    slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}

# The spec's figure for one key (../shared/spec/usfx.spec), as a list of words.
proc spec_value {key} {
    set fh [open [file join $::usfx_shared spec usfx.spec]]
    set text [read $fh]
    close $fh
    foreach line [split $text \n] {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq ""} continue
        if {[lindex $line 0] eq $key} { return [lrange $line 1 end] }
    }
    error "spec has no $key"
}

# ---------------------------------------------------------------------------
# Pure procs
# ---------------------------------------------------------------------------

test charlib-gate-1 {median relative error: odd and even counts, absolute} -body {
    list [usfx::charlib::median_rel_error_pct {{100 100 100}} {{101 90 130}}] \
         [usfx::charlib::median_rel_error_pct {100 100 100 100} {101 90 130 97}]
} -match approx -result {10.0 6.5}
test charlib-gate-2 {10.01% median error fails the gate} -body {
    usfx::charlib::median_gate {{100 200} {300 400}} {{110.01 220.02} {330.03 440.04}} \
        {cell c arc A->X cell_rise}
} -returnCodes error -result {cell c arc A->X cell_rise: median relative error 10.01% is above 10.0%}
test charlib-gate-3 {9.99% median error passes} -body {
    usfx::charlib::median_gate {{100 200} {300 400}} {{109.99 219.98} {329.97 439.96}} what
} -match approx -result 9.99
test charlib-gate-4 {-10.01% (values too small) fails the gate} -body {
    catch {usfx::charlib::median_gate {100 200 300} {89.99 179.98 269.97} what} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{what: median relative error 10.01% is above 10.0%} {USFX GATE}}
test charlib-gate-5 {-9.99% passes} -body {
    usfx::charlib::median_gate {100 200 300} {90.01 180.02 270.03} what
} -match approx -result 9.99
test charlib-gate-6 {the median, not the worst point, is gated} -body {
    usfx::charlib::median_gate {100 100 100} {200 101 99} what
} -match approx -result 1.0
test charlib-gate-7 {shape mismatch} -body {
    usfx::charlib::median_rel_error_pct {{1 2} {3 4}} {1 2 3 4}
} -returnCodes error -result {charlib::median_rel_error_pct: tables differ in shape}
test charlib-gate-8 {the code's gates agree with the spec} -body {
    list [expr {$usfx::charlib::gate_median_pct == [spec_value gate.liberty_median_extracted_pct]}] \
         [expr {$usfx::charlib::gate_median_plain_pct == [spec_value gate.liberty_median_plain_pct]}]
} -result {1 1}

test charlib-plan-1 {index constants: kit index points, loads up to max_capacitance} -body {
    list [dict get [usfx::charlib::plan lpflow_isobufsrc_1] slews_ps] \
         [dict get [usfx::charlib::plan lpflow_isobufsrc_1] loads_ff] \
         [dict get [usfx::charlib::plan lpflow_clkinvkapwr_1] loads_ff]
} -result {{23.0506 122.4745 650.7428} {2.741377 15.0303 82.40744} {3.630168 26.35624 191.3552}}
test charlib-plan-2 {unknown cell} -body {
    usfx::charlib::plan inv_1
} -returnCodes error -result {charlib: no plan for cell inv_1 (plans: lpflow_isobufsrc_1, lpflow_clkinvkapwr_1, lpflow_inputisolatch_1)}

test charlib-roles-1 {supplies, inputs and outputs in port order} -body {
    usfx::charlib::roles c {A KAPWR VGND VNB VPB VPWR Y} Y
} -result {supplies {KAPWR vdd VGND 0 VNB 0 VPB vdd VPWR vdd} inputs A outputs Y}
test charlib-roles-2 {an output that is no port} -body {
    usfx::charlib::roles c {A VGND VPWR Y} X
} -returnCodes error -result {charlib: cell c: output X is not a port (A VGND VPWR Y)}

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
        {SLEEP {A 1}} 1.8 $::thr_sample 100 2]
    list [llength $pts] [dict get [lindex $pts 0] values] [dict get [lindex $pts 2] in_edge] \
        [dict get [lindex $pts end] values] {*}[dict get [lindex $pts 0] ramp_ps]
} -match approx -result {6 {r_a 1 s_a 0 r_sleep 0 s_sleep 0 pt 0 slew_ps 20 load_ff 5 in_from 0 in_to 1.8} fall {r_a 0 s_a 1.8 r_sleep 1 s_sleep 0 pt 5 slew_ps 100 load_ff 2 in_from 1.8 in_to 0} 50 83.333333333}
test charlib-points-2 {an input without a side value} -body {
    usfx::charlib::points c {A SLEEP} {{related_pin A pin X side {} index_1_ps 20 index_2_ff 5}} \
        {} 1.8 $::thr_sample 100 2
} -returnCodes error -result {charlib: cell c arc A->X: input SLEEP has no side value}
test charlib-points-3 {a side value that is not a logic value} -body {
    usfx::charlib::points c {A SLEEP} {} {A {SLEEP 0.5}} 1.8 $::thr_sample 100 2
} -returnCodes error -result {charlib: cell c pin A capacitance: side value of SLEEP is "0.5", not 0 or 1}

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
    set r [usfx::charlib::assemble c {{related_pin A pin Y index_1_ps 1 index_2_ff 1}} {} $pts {0 d 1 d}]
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
    usfx::charlib::assemble c {{related_pin A pin Y index_1_ps 1 index_2_ff 1}} {} $pts \
        {0 {cell.sp.tpl w0/deck.cir} 1 {cell.sp.tpl w1/deck.cir}}
} -returnCodes error -result {cell c arc A->Y input fall slew_ps=1 load_ff=1: output falls, so the arc is not negative_unate (deck cell.sp.tpl w1/deck.cir)}

test charlib-celldict-1 {cell dict in the Liberty writer's shape} -body {
    usfx::charlib::cell_dict -name lib__c -area_um2 3.75 \
        -caps {A {capacitance_ff 2 rise_capacitance_ff 2.1 fall_capacitance_ff 1.9}} \
        -outputs {{name Y function !A timing {{related_pin A index_2_ff {1 5 20}}}}} \
        -latch {}
} -result {name lib__c area_um2 3.75 pins {{name A direction input capacitance_ff 2 rise_capacitance_ff 2.1 fall_capacitance_ff 1.9} {name Y direction output function !A max_capacitance_ff 20 timing {{related_pin A index_2_ff {1 5 20}}}}}}

# ---------------------------------------------------------------------------
# Simulation: characterise on the kit's plain netlist (until the extracted one is
# passed by the flow), compare with the kit's tables and with an independent run.
# ---------------------------------------------------------------------------

set ::cells {lpflow_isobufsrc_1 lpflow_clkinvkapwr_1 lpflow_inputisolatch_1}
set ::areas {lpflow_isobufsrc_1 6.256 lpflow_clkinvkapwr_1 3.7536 lpflow_inputisolatch_1 13.7632}

proc kit {} {
    if {![info exists ::kit]} {
        set ::kit [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]
        set ::thr [usfx::kit::thresholds $::kit $::pvt]
    }
    return $::kit
}
proc kitlib {} {
    if {![info exists ::kitlib]} { set ::kitlib [kitlib::read_lib [kit] $::pvt] }
    return $::kitlib
}
# The ports of a cell in the kit's netlist, in order.
proc kit_ports {cell} {
    set fh [open [dict get [kit] cell_spice]]
    set text [read $fh]
    close $fh
    if {![regexp -line "^\\.subckt [dict get [kit] library]__$cell\\s+(.*)$" $text -> ports]} {
        error "no subckt $cell"
    }
    return [string trim $ports]
}
# The characterised cell dict (run once per cell; seconds kept in ::char_seconds).
proc characterised {cell} {
    if {![info exists ::char($cell)]} {
        set t0 [clock milliseconds]
        set ::char($cell) [usfx::charlib::cell -kit [kit] -netlist [dict get [kit] cell_spice] \
            -cell $cell -ports [kit_ports $cell] -dir [file join $::scratch char $cell] \
            -workers 2 -thresholds $::thr -area_um2 [dict get $::areas $cell]]
        set ::char_seconds($cell) [expr {([clock milliseconds] - $t0) / 1000.0}]
    }
    return $::char($cell)
}
proc pin_of {cdict name} {
    foreach p [dict get $cdict pins] {
        if {[dict get $p name] eq $name} { return $p }
    }
    error "no pin $name"
}
# Median errors of the four tables of a cell's first arc against the kit: dict table -> pct.
proc kit_errors {cell out} {
    set t [lindex [dict get [pin_of [characterised $cell] $out] timing] 0]
    set full [dict get [kit] library]__$cell
    set out_e {}
    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        set kt [kitlib::table [kitlib] $full $out [dict get $t related_pin] $tab]
        set ref [kitlib::at $kt [dict get $t index_1_ps] [dict get $t index_2_ff]]
        dict set out_e $tab [usfx::charlib::median_gate $ref [dict get $t $tab] \
            "cell $cell arc [dict get $t related_pin]->$out $tab" $usfx::charlib::gate_median_plain_pct]
    }
    return $out_e
}

test charlib-sim-1 {isobufsrc_1: the arc A->X, its sense from the simulation, pins and limits} -constraints sim -body {
    set c [characterised lpflow_isobufsrc_1]
    set x [pin_of $c X]
    set t [lindex [dict get $x timing] 0]
    list [lmap p [dict get $c pins] {dict get $p name}] [dict get $x function] \
        [dict get $x max_capacitance_ff] [dict get $t timing_sense] \
        [llength [dict get $t cell_rise]] [llength [lindex [dict get $t fall_transition] 0]]
} -result {{A SLEEP X} (A&!SLEEP) 82.40744 positive_unate 3 3}
test charlib-sim-2 {clkinvkapwr_1: negative unate, max_capacitance = largest load} -constraints sim -body {
    set c [characterised lpflow_clkinvkapwr_1]
    set y [pin_of $c Y]
    list [dict get $y function] [dict get $y max_capacitance_ff] \
        [dict get [lindex [dict get $y timing] 0] timing_sense]
} -result {!A 191.3552 negative_unate}
test charlib-sim-3 {inputisolatch_1: latch, pin caps, Q = IQ} -constraints sim -body {
    set c [characterised lpflow_inputisolatch_1]
    list [dict get $c latch] [lmap p [dict get $c pins] {dict get $p name}] \
        [dict get [pin_of $c Q] function]
} -result {{enable SLEEP_B data_in D} {D SLEEP_B Q} IQ}
test charlib-sim-4 {the kit's sense agrees with the simulated one} -constraints sim -body {
    lmap {cell out} {lpflow_isobufsrc_1 X lpflow_clkinvkapwr_1 Y} {
        set t [lindex [dict get [pin_of [characterised $cell] $out] timing] 0]
        expr {[dict get $t timing_sense] eq [dict get [kitlib::table [kitlib] \
            [dict get [kit] library]__$cell $out A cell_rise] timing_sense]}
    }
} -result {1 1}

# Gate (a), plain netlist: the kit's netlist has no diffusion or wiring capacitance, so the
# spec gates it at gate.liberty_median_plain_pct; the extracted netlist is gated at
# gate_median_pct (gate.liberty_median_extracted_pct) by the flow.
test charlib-kit-1 {isobufsrc_1: median error of each table against the kit (plain netlist)} -constraints sim -body {
    set e [kit_errors lpflow_isobufsrc_1 X]
    set ::kit_errors(lpflow_isobufsrc_1) $e
    dict keys $e
} -result {cell_rise cell_fall rise_transition fall_transition}
test charlib-kit-2 {clkinvkapwr_1: median error of each table against the kit (plain netlist)} -constraints sim -body {
    set e [kit_errors lpflow_clkinvkapwr_1 Y]
    set ::kit_errors(lpflow_clkinvkapwr_1) $e
    dict keys $e
} -result {cell_rise cell_fall rise_transition fall_transition}

# --- Independent check -------------------------------------------------------
# A separate deck written here (not decks/cell.sp.tpl), measured by ngspice's own
# `meas` (TRIG/TARG for delay and transition, INTEG for charge), not by measure.tcl.
# One ngspice run per cell holds independent copies of the cell: one for timing (input
# up, then down, at one point off the index grid) and one per input pin for capacitance.

# The check point: the kit's 3rd index_1 point and 4th index_2 point, off our 3x3 grid.
proc check_point {cell} {
    return [dict get {
        lpflow_isobufsrc_1   {53.1329 6.419012}
        lpflow_clkinvkapwr_1 {53.1329 9.781492}
    } $cell]
}
# Bilinear interpolation of a table (rows = index_1) at x (index_1), y (index_2).
proc bilinear {idx1 idx2 rows x y} {
    set i 0
    while {$i < [llength $idx1] - 2 && $x > [lindex $idx1 [expr {$i + 1}]]} { incr i }
    set j 0
    while {$j < [llength $idx2] - 2 && $y > [lindex $idx2 [expr {$j + 1}]]} { incr j }
    set u [expr {($x - [lindex $idx1 $i]) / double([lindex $idx1 $i+1] - [lindex $idx1 $i])}]
    set v [expr {($y - [lindex $idx2 $j]) / double([lindex $idx2 $j+1] - [lindex $idx2 $j])}]
    expr {(1 - $u) * (1 - $v) * [lindex $rows $i $j] + (1 - $u) * $v * [lindex $rows $i $j+1]
          + $u * (1 - $v) * [lindex $rows $i+1 $j] + $u * $v * [lindex $rows $i+1 $j+1]}
}
# Tolerance (percent) of each table at the check point: the error bilinear interpolation
# on the same 3x3 sub-grid makes on the kit's own 7x7 table at that point (the curvature
# of the table between our index points), plus 3% for the different models' curvature
# and numerics (step, interpolation of samples: measured below 0.2%).
proc tolerances {cell out} {
    set pl [usfx::charlib::plan $cell]
    lassign [check_point $cell] x y
    set tol {}
    foreach tab {cell_rise cell_fall rise_transition fall_transition} {
        set kt [kitlib::table [kitlib] [dict get [kit] library]__$cell $out A $tab]
        set exact [lindex [kitlib::at $kt [list $x] [list $y]] 0 0]
        set sub [kitlib::at $kt [dict get $pl slews_ps] [dict get $pl loads_ff]]
        set b [bilinear [dict get $pl slews_ps] [dict get $pl loads_ff] $sub $x $y]
        dict set tol $tab [expr {abs($b - $exact) / $exact * 100.0 + 3.0}]
    }
    return $tol
}
# Capacitance tolerance (percent): both integrate the same current over the same window
# of the same ramp; only the numerics differ (measured below 0.1%).
set ::cap_tol_pct 1.0

# The check deck of a cell. Every copy of the cell starts from its own operating point
# and sees one input edge at t1: copies tr/tf (timing: input rises/falls) and
# cr_PIN/cf_PIN (capacitance of PIN: rises/falls).
proc check_deck {cell} {
    set kit [kit]
    set pl [usfx::charlib::plan $cell]
    set vdd 1.8
    set ports [kit_ports $cell]
    set full [dict get $kit library]__$cell
    set supplies {VPWR vdd VPB vdd KAPWR vdd VGND 0 VNB 0}
    set outs [dict keys [dict get $pl outputs]]
    set t1 200
    # Output edges at the check point end within 300 ps; capacitance ramps last 204 ps.
    set tstop 1500
    # This deck uses one level per threshold for both edges: the kit's are symmetric.
    foreach k {delay_pct slew_lower_pct slew_upper_pct} {
        if {[dict get $::thr ${k}_rise] != [dict get $::thr ${k}_fall]} {
            error "check deck: $k differs for rise and fall"
        }
    }
    set full_ramp [expr {100.0 / ([dict get $::thr slew_upper_pct_rise] - [dict get $::thr slew_lower_pct_rise]) / [dict get $::thr slew_derate]}]
    set lo [expr {$vdd * [dict get $::thr slew_lower_pct_rise] / 100.0}]
    set hi [expr {$vdd * [dict get $::thr slew_upper_pct_rise] / 100.0}]
    set mid [expr {$vdd * [dict get $::thr delay_pct_rise] / 100.0}]
    set d "* independent check of $cell\n.lib \"[dict get $kit models_file]\" tt\n"
    append d ".include \"[dict get $kit cell_spice]\"\n.temp 25\nVsup vdd 0 $vdd\n"
    set meas {}
    set copies {}
    foreach a [dict get $pl arcs] {
        lassign [check_point $cell] slew load
        foreach e {r f} {
            lappend copies t$e $e [dict get $a related_pin] [dict get $a side] $slew $load
        }
    }
    dict for {pin side} [dict get $pl caps] {
        foreach e {r f} {
            lappend copies c${e}_[string tolower $pin] $e $pin $side \
                $usfx::charlib::cap_slew_ps $usfx::charlib::cap_load_ff
        }
    }
    foreach {tag e pin side slew load} $copies {
        set nodes {}
        foreach p $ports {
            if {[dict exists $supplies $p]} {
                lappend nodes [dict get $supplies $p]
            } else {
                lappend nodes ${tag}_[string tolower $p]
            }
        }
        append d "X$tag [join $nodes { }] $full\n"
        foreach o $outs { append d "C$tag ${tag}_[string tolower $o] 0 ${load}f\n" }
        set t2 [expr {$t1 + $slew * $full_ramp}]
        lassign [expr {$e eq "r" ? [list 0 $vdd] : [list $vdd 0]}] v0 v1
        set in ${tag}_[string tolower $pin]
        append d "V$tag $in 0 PWL(0 $v0 ${t1}p $v0 ${t2}p $v1)\n"
        dict for {sp sv} $side {
            append d "V${tag}_[string tolower $sp] ${tag}_[string tolower $sp] 0 [expr {$sv ? $vdd : 0}]\n"
        }
        if {[string match t* $tag]} {
            set out ${tag}_[string tolower [lindex $outs 0]]
            # d: input to output at the delay level; s: lower to upper slew level, whose
            # sign gives the output's direction (negative for a falling output).
            lappend meas \
                "${tag}_v0 FIND v($out) AT=[expr {$t1 - 10}]p" \
                "${tag}_v1 FIND v($out) AT=[expr {$tstop - 10}]p" \
                "${tag}_d TRIG v($in) VAL=$mid CROSS=1 TARG v($out) VAL=$mid CROSS=1" \
                "${tag}_s TRIG v($out) VAL=$lo CROSS=1 TARG v($out) VAL=$hi CROSS=1"
        } else {
            lappend meas "${tag}_q INTEG i(V$tag) FROM=${t1}p TO=${t2}p"
        }
    }
    append d ".control\ntran 0.5p ${tstop}p 0 0.5p\n"
    foreach m $meas { append d "meas tran $m\n" }
    append d "quit\n.endc\n.end\n"
    return $d
}
# Run a check deck; result dict meas name -> value (SI units). A failed meas is an error.
proc check_run {cell} {
    set dir [file join $::scratch check $cell]
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $fh
    set text [check_deck $cell]
    set fh [open [file join $dir check.cir] w]
    puts -nonewline $fh $text
    close $fh
    set log [exec sh -c "cd '$dir' && ngspice -b check.cir 2>&1"]
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^meas tran (\S+)} $line -> name]} continue
        if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> v] || ![string is double -strict $v]} {
            error "check $cell: meas $name failed"
        }
        dict set out $name $v
    }
    return $out
}
# The independent values: dict timing_sense cell_rise cell_fall rise_transition
# fall_transition (ps) and caps: pin -> rise/fall/mean capacitance (fF).
proc independent {cell} {
    if {[info exists ::indep($cell)]} { return $::indep($cell) }
    set m [check_run $cell]
    set out {}
    if {[dict exists $m tr_v0]} {
        foreach tag {tr tf} {
            set up [expr {[dict get $m ${tag}_v1] > [dict get $m ${tag}_v0]}]
            set edge [expr {$up ? "rise" : "fall"}]
            if {[dict exists $out cell_$edge]} {
                error "check $cell: the output ${edge}s for both input edges"
            }
            dict set out cell_$edge [usfx::s2ps [dict get $m ${tag}_d]]
            dict set out ${edge}_transition [expr {abs([usfx::s2ps [dict get $m ${tag}_s]]) * [dict get $::thr slew_derate]}]
            if {$tag eq "tr"} {
                dict set out timing_sense [expr {$up ? "positive_unate" : "negative_unate"}]
            }
        }
    }
    dict for {pin -} [dict get [usfx::charlib::plan $cell] caps] {
        set l [string tolower $pin]
        # i(V) runs into the source's + node: the current into the pin is -i(V).
        set r [expr {-[usfx::f2ff [dict get $m cr_${l}_q]] / 1.8}]
        set f [expr {[usfx::f2ff [dict get $m cf_${l}_q]] / 1.8}]
        dict set out caps $pin [dict create rise_capacitance_ff $r fall_capacitance_ff $f \
            capacitance_ff [expr {($r + $f) / 2.0}]]
    }
    set ::indep($cell) $out
    return $out
}
# Every comparison of a characterised cell dict with the independent values: list of
# {what got ref error_pct tolerance_pct}.
proc comparisons {cell cdict ind tol} {
    set out {}
    set pl [usfx::charlib::plan $cell]
    dict for {out_pin -} [dict get $pl outputs] {
        foreach t [dict get [pin_of $cdict $out_pin] timing] {
            set same [expr {[dict get $t timing_sense] eq [dict get $ind timing_sense]}]
            lappend out [list "timing_sense [dict get $t timing_sense]" $same 1 \
                             [expr {$same ? 0 : 100}] 0]
            lassign [check_point $cell] x y
            foreach tab {cell_rise cell_fall rise_transition fall_transition} {
                set got [bilinear [dict get $t index_1_ps] [dict get $t index_2_ff] [dict get $t $tab] $x $y]
                set ref [dict get $ind $tab]
                lappend out [list $tab $got $ref [expr {($got - $ref) / $ref * 100.0}] [dict get $tol $tab]]
            }
        }
    }
    dict for {pin c} [dict get $ind caps] {
        foreach key {rise_capacitance_ff fall_capacitance_ff capacitance_ff} {
            set got [dict get [pin_of $cdict $pin] $key]
            set ref [dict get $c $key]
            lappend out [list "$pin $key" $got $ref [expr {($got - $ref) / $ref * 100.0}] $::cap_tol_pct]
        }
    }
    return $out
}
# Every disagreement beyond its tolerance, in words.
proc disagreements {cell cdict ind tol} {
    set bad {}
    foreach c [comparisons $cell $cdict $ind $tol] {
        lassign $c what got ref e t
        if {abs($e) > $t} {
            lappend bad [format "%s: %.4f vs %.4f (%+.2f%%, tolerance %.2f%%)" $what $got $ref $e $t]
        }
    }
    return $bad
}
proc tol_of {cell} {
    set pl [usfx::charlib::plan $cell]
    if {![llength [dict get $pl arcs]]} { return {} }
    return [tolerances $cell [lindex [dict keys [dict get $pl outputs]] 0]]
}

foreach cell $::cells {
    test charlib-indep-$cell "$cell: characterised values agree with an independent ngspice run" -constraints sim -body {
        disagreements $cell [characterised $cell] [independent $cell] [tol_of $cell]
    } -result {}
}
test charlib-indep-tol {the timing tolerances stay well below a factor of 2} -constraints sim -body {
    set worst 0
    foreach {cell out} {lpflow_isobufsrc_1 X lpflow_clkinvkapwr_1 Y} {
        dict for {tab v} [tolerances $cell $out] { set worst [expr {max($worst, $v)}] }
    }
    expr {$worst < 12.0}
} -result 1

# The check catches the faults it is there for: each mutation of a characterised cell
# must disagree with the independent run.
proc mutate {cdict how} {
    set pins {}
    foreach p [dict get $cdict pins] {
        if {[dict get $p direction] eq "output"} {
            set ts {}
            foreach t [dict get $p timing] {
                switch -- $how {
                    double_cell_rise - double_cell_fall - double_rise_transition - double_fall_transition {
                        set tab [string range $how 7 end]
                        dict set t $tab [lmap row [dict get $t $tab] {lmap v $row {expr {2 * $v}}}]
                    }
                    swap_rise_fall {
                        set cr [dict get $t cell_rise]
                        set rt [dict get $t rise_transition]
                        dict set t cell_rise [dict get $t cell_fall]
                        dict set t cell_fall $cr
                        dict set t rise_transition [dict get $t fall_transition]
                        dict set t fall_transition $rt
                    }
                    swap_delays {
                        set cr [dict get $t cell_rise]
                        dict set t cell_rise [dict get $t cell_fall]
                        dict set t cell_fall $cr
                    }
                    swap_sense {
                        dict set t timing_sense [expr {[dict get $t timing_sense] eq "positive_unate" ? "negative_unate" : "positive_unate"}]
                    }
                }
                lappend ts $t
            }
            dict set p timing $ts
        } else {
            switch -- $how {
                double_caps {
                    foreach k {capacitance_ff rise_capacitance_ff fall_capacitance_ff} {
                        dict set p $k [expr {2 * [dict get $p $k]}]
                    }
                }
                swap_caps {
                    set r [dict get $p rise_capacitance_ff]
                    dict set p rise_capacitance_ff [dict get $p fall_capacitance_ff]
                    dict set p fall_capacitance_ff $r
                }
            }
        }
        lappend pins $p
    }
    dict set cdict pins $pins
    return $cdict
}
foreach cell {lpflow_isobufsrc_1 lpflow_clkinvkapwr_1} {
    test charlib-mutant-$cell "$cell: the independent check catches every mutation" -constraints sim -body {
        set missed {}
        foreach how {double_cell_rise double_cell_fall double_rise_transition
                     double_fall_transition swap_rise_fall swap_delays swap_sense
                     double_caps swap_caps} {
            set bad [disagreements $cell [mutate [characterised $cell] $how] \
                         [independent $cell] [tol_of $cell]]
            if {![llength $bad]} { lappend missed $how }
        }
        set missed
    } -result {}
}

test charlib-time-1 {characterising the two timing cells with 2 workers stays under a minute} -constraints sim -body {
    set s [expr {$::char_seconds(lpflow_isobufsrc_1) + $::char_seconds(lpflow_clkinvkapwr_1)}]
    expr {$s < 60.0 ? 1 : "$s s"}
} -result 1

test charlib-err-1 {a netlist without the cell names the cell, point and deck} -constraints sim -body {
    set dir [file join $::scratch bad]
    file mkdir $dir
    set fh [open [file join $dir empty.spice] w]
    puts $fh "* no cells here"
    close $fh
    catch {usfx::charlib::arc -kit [kit] -netlist [file join $dir empty.spice] \
        -cell lpflow_clkinvkapwr_1 -ports [kit_ports lpflow_clkinvkapwr_1] \
        -related_pin A -pin Y -side {} -index_1_ps 100 -index_2_ff 5 \
        -dir [file join $dir run] -workers 1 -thresholds $::thr} msg opts
    list [dict get $opts -errorcode] \
        [string match "cell lpflow_clkinvkapwr_1 arc A->Y input rise slew_ps=100 load_ff=5: point *(deck cell.sp.tpl w0/deck.cir)" $msg]
} -result {{USFX SPICE} 1}

# Results for the report: the median errors against the kit and the run times.
if {[array exists ::kit_errors]} {
    foreach cell [lsort [array names ::kit_errors]] {
        puts [::tcltest::outputChannel] "charlib: $cell median error vs kit (plain netlist): [dict map {k v} $::kit_errors($cell) {format %.2f%% $v}]"
    }
}
foreach cell [lsort [array names ::indep]] {
    set words {}
    foreach c [comparisons $cell $::char($cell) $::indep($cell) [tol_of $cell]] {
        lassign $c what got ref e t
        if {[string match timing_sense* $what]} continue
        lappend words [format "%s %+.2f%% (tol %.1f%%)" $what $e $t]
    }
    puts [::tcltest::outputChannel] "charlib: $cell vs independent run: [join $words {, }]"
}
foreach cell [lsort [array names ::char_seconds]] {
    puts [::tcltest::outputChannel] "charlib: $cell characterised in $::char_seconds($cell) s"
}

file delete -force $::scratch
cleanupTests
