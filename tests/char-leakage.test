# char-leakage.test -- leakage power of every input state: the pure procs (states, when
# strings, the power sum and its sign convention, the judgement of one operating point),
# and the leakage the job wrote (its values against runs of their own: flow-libcheck.test).
source [file join [file dirname [info script]] common.tcl]
package require usfx::leakage

# The kit (::kit, tests/common.tcl): its decks load the tt section on its own, as the flow's do.
set ::kit_models leakage-models
set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-leakage-[pid]]

# The error code and message of a script that must fail.
proc leak_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}

# ---------------------------------------------------------------------------
# states and when
# ---------------------------------------------------------------------------

test leakage-states-1 {one input: two states} -body {
    usfx::leakage::states -inputs A -latch {}
} -result {{A 0} {A 1}}
test leakage-states-2 {two inputs, the first the most significant} -body {
    usfx::leakage::states -inputs {A SLEEP} -latch {}
} -result {{A 0 SLEEP 0} {A 0 SLEEP 1} {A 1 SLEEP 0} {A 1 SLEEP 1}}
test leakage-states-3 {the latch: a closed state is split by the held Q, an open one has Q = D} -body {
    usfx::leakage::states -inputs {D SLEEP_B} -latch {enable SLEEP_B data_in D output Q}
} -result {{D 0 SLEEP_B 0 Q 0} {D 0 SLEEP_B 0 Q 1} {D 0 SLEEP_B 1 Q 0} {D 1 SLEEP_B 0 Q 0} {D 1 SLEEP_B 0 Q 1} {D 1 SLEEP_B 1 Q 1}}
test leakage-states-4 {the latch's six when strings are the six the kit's tt Liberty lists} -body {
    set got [lmap s [usfx::leakage::states -inputs {D SLEEP_B} -latch {enable SLEEP_B data_in D output Q}] {
        usfx::leakage::when $s
    }]
    # sky130_fd_sc_hd__tt_025C_1v80.lib, cell lpflow_inputisolatch_1, in its order.
    set kit {D&SLEEP_B&Q !D&!SLEEP_B&!Q !D&SLEEP_B&!Q D&!SLEEP_B&Q D&!SLEEP_B&!Q !D&!SLEEP_B&Q}
    list [llength $got] [expr {[lsort $got] eq [lsort $kit]}]
} -result {6 1}
test leakage-states-5 {the latch's enable must be an input} -body {
    leak_error { usfx::leakage::states -inputs {D SLEEP_B} -latch {enable GATE data_in D output Q} }
} -result {{USFX ARGS} {leakage::states: latch enable GATE is not an input (D SLEEP_B)}}
test leakage-states-6 {the latch dict gives enable, data_in and output} -body {
    usfx::leakage::states -inputs {D SLEEP_B} -latch {enable SLEEP_B data_in D}
} -returnCodes error -result {leakage::states: latch {enable SLEEP_B data_in D} must give enable, data_in and output}
test leakage-states-7 {no inputs; a repeated input; -latch is required} -body {
    list [leak_error { usfx::leakage::states -inputs {} -latch {} }] \
        [leak_error { usfx::leakage::states -inputs {A A} -latch {} }] \
        [leak_error { usfx::leakage::states -inputs {A} }]
} -result {{{USFX ARGS} {leakage::states: no inputs}} {{USFX ARGS} {leakage::states: inputs {A A} repeat a pin}} {{USFX ARGS} {leakage::states: missing -latch}}}

test leakage-when-1 {pins in the state's order, ! for 0} -body {
    list [usfx::leakage::when {D 1 SLEEP_B 0 Q 1}] [usfx::leakage::when {A 0}] \
        [usfx::leakage::when {SLEEP 1 A 0}]
} -result {D&!SLEEP_B&Q !A SLEEP&!A}
test leakage-when-2 {a value that is not 0 or 1; an empty state} -body {
    list [leak_error { usfx::leakage::when {A 2} }] [leak_error { usfx::leakage::when {} }]
} -result {{{USFX ARGS} {leakage::when: pin A has value "2", not 0 or 1}} {{USFX ARGS} {leakage::when: empty state}}}

# ---------------------------------------------------------------------------
# Liberty functions and port roles
# ---------------------------------------------------------------------------

test leakage-logic-1 {the cells' functions, * + ^ and 0, on every state} -body {
    set out {}
    foreach fn {(A&!SLEEP) (A|SLEEP) {A * !B + 0} {A ^ B}} {
        lappend out [lmap s {{A 0 SLEEP 0 B 0} {A 0 SLEEP 1 B 1} {A 1 SLEEP 0 B 0} {A 1 SLEEP 1 B 1}} {
            usfx::leakage::logic $fn $s f
        }]
    }
    lappend out [usfx::leakage::logic !A {A 1} f] [usfx::leakage::logic A {A 1} f]
} -result {{0 0 1 0} {0 1 1 1} {0 0 1 0} {0 1 1 0} 0 1}
test leakage-logic-2 {a pin without a value; text that is not an expression} -body {
    list [leak_error { usfx::leakage::logic (A&!SLEEP) {A 1} {cell c output X} }] \
        [leak_error { usfx::leakage::logic {A B} {A 1 B 0} {cell c output X} }] \
        [leak_error { usfx::leakage::logic {A'} {A 1} {cell c output X} }]
} -result {{{USFX ARGS} {cell c output X: function "(A&!SLEEP)" names SLEEP, which has no value}} {{USFX ARGS} {cell c output X: function "A B" is not an expression}} {{USFX ARGS} {cell c output X: function "A'": cannot read "'"}}}

test leakage-roles-1 {each supply port is its own, at vdd or 0; inputs and outputs in port order} -body {
    list [usfx::charlib::roles c {A KAPWR VGND VNB VPB VPWR Y} Y] \
        [usfx::charlib::roles c {SHORT VGND VNB VPB VPWR} {}]
} -result {{supplies {KAPWR vdd VGND 0 VNB 0 VPB vdd VPWR vdd} inputs A outputs Y} {supplies {VGND 0 VNB 0 VPB vdd VPWR vdd} inputs SHORT outputs {}}}
test leakage-roles-2 {an output that is a supply or no port} -body {
    list [leak_error { usfx::charlib::roles c {A VGND VPWR X} VPWR }] \
        [leak_error { usfx::charlib::roles c {A VGND VPWR X} Y }]
} -result {{{USFX ARGS} {charlib: cell c: output VPWR is not a signal port (A VGND VPWR X)}} {{USFX ARGS} {charlib: cell c: output Y is not a signal port (A VGND VPWR X)}}}

# ---------------------------------------------------------------------------
# The power sum and its sign convention
# ---------------------------------------------------------------------------

set ::sup_v {VGND 0.0 VNB 0.0 VPB 1.8 VPWR 1.8}
test leakage-power-1 {the sum of V * I delivered over the supplies (nW from V and nA)} -body {
    usfx::leakage::power_nw $::sup_v {VGND -0.004 VNB -0.001 VPB 0.003 VPWR 0.002} what
} -match approx -result 0.009
test leakage-power-2 {sign: a supply that takes current lowers the sum; a 0 V source adds nothing, whatever it carries} -body {
    list [usfx::leakage::power_nw $::sup_v {VGND -0.002 VNB 0 VPB -0.001 VPWR 0.003} what] \
        [usfx::leakage::power_nw $::sup_v {VGND 5.0 VNB -7.0 VPB 0.0 VPWR 0.002} what] \
        [usfx::leakage::power_nw {KAPWR 1.8 VGND 0 VNB 0 VPB 1.8 VPWR 1.8} \
             {KAPWR 0.001 VGND -0.002 VNB 0 VPB 0.001 VPWR 0.0} what]
} -match approx -result {0.0036 0.0036 0.0036}
test leakage-power-3 {a negative power is an error naming the cell and state, never a value} -body {
    leak_error { usfx::leakage::power_nw $::sup_v {VGND 0.001 VNB 0 VPB -0.001 VPWR 0.0005} \
                     {cell lpflow_isobufsrc_1 state A&!SLEEP} }
} -result {{USFX CHAR} {cell lpflow_isobufsrc_1 state A&!SLEEP: leakage power -0.0009 nW is not positive}}
test leakage-power-4 {zero (a failed operating point's reading), a current that is no number (NaN, or 1e999, which reads as Inf) and currents whose power overflows} -body {
    list [leak_error { usfx::leakage::power_nw $::sup_v {VGND 0 VNB 0 VPB 0 VPWR 0} {cell c state A} }] \
        [leak_error { usfx::leakage::power_nw $::sup_v {VGND 0 VNB 0 VPB NaN VPWR 1} {cell c state A} }] \
        [leak_error { usfx::leakage::power_nw $::sup_v {VGND 0 VNB 0 VPB 1e999 VPWR 1} {cell c state A} }] \
        [leak_error { usfx::leakage::power_nw $::sup_v {VGND 0 VNB 0 VPB 1e308 VPWR 1e308} {cell c state A} }]
} -result {{{USFX CHAR} {cell c state A: leakage power 0 nW is not positive}} {{USFX CHAR} {cell c state A: supply VPB current "NaN" nA is not a number}} {{USFX CHAR} {cell c state A: supply VPB current "1e999" nA is not a number}} {{USFX CHAR} {cell c state A: leakage power inf nW is not positive}}}
test leakage-power-5 {supplies and currents must name the same ports} -body {
    leak_error { usfx::leakage::power_nw $::sup_v {VGND 0 VPB 1 VPWR 1} {cell c state A} }
} -result {{USFX ARGS} {cell c state A: supplies {VGND VNB VPB VPWR} and currents {VGND VPB VPWR} differ}}

test leakage-summary-1 {cell_leakage_power is the plain mean of the states} -body {
    set s [usfx::leakage::summary {{when !A value_nw 1.0 x 1} {when A value_nw 4.0 x 2}}]
    list [dict get $s leakage] [dict get $s cell_leakage_power_nw]
} -match approx -result {{{when !A value_nw 1.0} {when A value_nw 4.0}} 2.5}

# ---------------------------------------------------------------------------
# One operating point judged (synthetic waveforms: t = 0 is the operating point)
# ---------------------------------------------------------------------------

# A wave of the latch's deck: Q at q volts, currents (nA) constant, VPB's last value vpb_end.
proc latch_wave {q {vpb_end 0.004}} {
    dict create time_ps {0.0 10.0 100.0} pin_q [list $q $q $q] \
        isup_vgnd {-0.0043 -0.0043 -0.0043} isup_vnb {-0.0001 -0.0001 -0.0001} \
        isup_vpb [list 0.004 0.004 $vpb_end] isup_vpwr {0.0004 0.0004 0.0004} \
        iin_d {0.0 0.0 0.0} iin_sleep_b {0.0 0.0 0.0}
}
set ::where {leak.sp.tpl w0/deck.cir}
test leakage-judge-1 {a held state: power, currents and Q at the operating point} -body {
    set r [usfx::leakage::judge lpflow_inputisolatch_1 {D 0 SLEEP_B 0 Q 1} [latch_wave 1.8] \
               $::sup_v Q {Q IQ} 1.8 $::where]
    list [dict get $r when] [dict get $r value_nw] [dict get $r supply_na] [dict get $r input_na] \
        [dict get $r output_v]
} -match approx -result {!D&!SLEEP_B&Q 0.0079200 {VGND -0.0043 VNB -0.0001 VPB 0.004 VPWR 0.0004} {D 0.0 SLEEP_B 0.0} {Q 1.8}}
test leakage-judge-2 {Q not at its nodeset rail is an error naming the cell, the state and the deck} -body {
    leak_error { usfx::leakage::judge lpflow_inputisolatch_1 {D 0 SLEEP_B 0 Q 1} [latch_wave 2.1e-9] \
                     $::sup_v Q {} 1.8 $::where }
} -result {{USFX CHAR} {cell lpflow_inputisolatch_1 state !D&!SLEEP_B&Q: Q is 0.000 V, not at its nodeset rail 1.800 V (within 5% of VDD) (deck leak.sp.tpl w0/deck.cir)}}
test leakage-judge-3 {5% of VDD: 1.711 V holds a 1, 1.709 V does not} -body {
    list [dict get [usfx::leakage::judge c {D 1 SLEEP_B 1 Q 1} [latch_wave 1.711] $::sup_v Q {} 1.8 w] output_v] \
        [lindex [leak_error { usfx::leakage::judge c {D 1 SLEEP_B 1 Q 1} [latch_wave 1.709] $::sup_v Q {} 1.8 w }] 1]
} -match approx -result {{Q 1.711} {cell c state D&SLEEP_B&Q: Q is 1.709 V, not at its nodeset rail 1.800 V (within 5% of VDD) (deck w)}}
test leakage-judge-4 {a supply current that moved over the transient: not the operating point} -body {
    leak_error { usfx::leakage::judge c {D 0 SLEEP_B 0 Q 0} [latch_wave 0.0 0.00401] $::sup_v Q {} 1.8 w }
} -result {{USFX CHAR} {cell c state !D&!SLEEP_B&!Q: supply VPB delivers 0.004 nA at 0 ps and 0.00401 nA at 100 ps: the transient left the operating point (deck w)}}
test leakage-judge-5 {within the allowance (1e-3 of the value plus 1e-6 nA) the point stands} -body {
    dict get [usfx::leakage::judge c {D 0 SLEEP_B 0 Q 0} [latch_wave 0.0 0.004004] $::sup_v Q {} 1.8 w] value_nw
} -match approx -result 0.00792
test leakage-judge-6 {an output off its function's value; a negative power names the deck} -body {
    set w [dict create time_ps {0.0 100.0} pin_x {1.8 1.8} isup_vgnd {-1 -1} isup_vnb {0 0} \
               isup_vpb {0.5 0.5} isup_vpwr {0.5 0.5} iin_a {0 0} iin_sleep {0 0}]
    set bad [dict merge $w {pin_x {0.0 0.0} isup_vpb {-0.6 -0.6}}]
    list [leak_error { usfx::leakage::judge c {A 1 SLEEP 1} $w $::sup_v X {X (A&!SLEEP)} 1.8 w }] \
        [leak_error { usfx::leakage::judge c {A 1 SLEEP 1} $bad $::sup_v X {X (A&!SLEEP)} 1.8 w }] \
        [dict get [usfx::leakage::judge c {A 1 SLEEP 0} $w $::sup_v X {X (A&!SLEEP)} 1.8 w] value_nw]
} -match approx -result {{{USFX CHAR} {cell c state A&SLEEP: X is 1.800 V, not at its logic value 0 of (A&!SLEEP) (0.000 V, within 5% of VDD) (deck w)}} {{USFX CHAR} {cell c state A&SLEEP: leakage power -0.18 nW is not positive (deck w)}} 1.8}
test leakage-judge-7 {an output without a function must sit at a rail} -body {
    set w [dict create time_ps {0.0 100.0} pin_x {0.9 0.9} isup_vgnd {-1 -1} isup_vnb {0 0} \
               isup_vpb {0.5 0.5} isup_vpwr {0.5 0.5} iin_a {0 0}]
    leak_error { usfx::leakage::judge c {A 1} $w $::sup_v X {} 1.8 w }
} -result {{USFX CHAR} {cell c state A: X is 0.900 V, at neither rail (within 5% of VDD) (deck w)}}

# ---------------------------------------------------------------------------
# The held output's driver, the deck
# ---------------------------------------------------------------------------

set ::latch_text {* a latch-like cell: storage node s, Q by an inverter (two fingers)
.subckt lat D G VGND VNB VPB VPWR Q
X0 s G D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND s Q VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR s Q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 fb s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
.subckt nor A B VGND VNB VPB VPWR X
X0 m A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 X B m VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VGND B X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
}
test leakage-driver-1 {the held output's inverter input, fingers and either terminal order} -body {
    usfx::leakage::output_driver $::latch_text lat lat Q
} -result s
test leakage-driver-2 {an output not driven by one inverter cannot be held} -body {
    leak_error { usfx::leakage::output_driver $::latch_text nor nor X }
} -result {{USFX CHAR} {cell nor: output X is not driven by one inverter from an internal node (gates {A B}), so its held value cannot be set}}

test leakage-deck-1 {the deck: one source per supply and input, currents in nA, the latch's two nodesets} -body {
    set v [usfx::leakage::deck_values [dict create models_file m.lib corner tt netlist n.spice \
        subckt lat cell lat ports {D G VGND VNB VPB VPWR Q} outputs Q held {Q s} vdd_v 1.8 temp_c 25]]
    set text [usfx::deck::expand leak.sp.tpl [usfx::deck::read leak.sp.tpl] [dict merge $v {CONTROL {}}]]
    set keep {}
    foreach line [split $text \n] {
        if {[regexp {^(Vsup|Bsup|Vin|Bin|Xdut|\.nodeset|\.param [vn]_|\.option)} $line]} { lappend keep $line }
    }
    set keep
} -result {{.option gmin=1e-18 abstol=1e-15 reltol=1e-5} {.param v_d=0} {.param v_g=0} {.param n_q=0} {Vsup_vgnd sup_vgnd 0 0} {Bsup_vgnd isup_vgnd 0 V={-i(Vsup_vgnd)*1e9}} {Vsup_vnb sup_vnb 0 0} {Bsup_vnb isup_vnb 0 V={-i(Vsup_vnb)*1e9}} {Vsup_vpb sup_vpb 0 {vdd_v}} {Bsup_vpb isup_vpb 0 V={-i(Vsup_vpb)*1e9}} {Vsup_vpwr sup_vpwr 0 {vdd_v}} {Bsup_vpwr isup_vpwr 0 V={-i(Vsup_vpwr)*1e9}} {Vin_d pin_d 0 {v_d}} {Bin_d iin_d 0 V={-i(Vin_d)*1e9}} {Vin_g pin_g 0 {v_g}} {Bin_g iin_g 0 V={-i(Vin_g)*1e9}} {Xdut pin_d pin_g sup_vgnd sup_vnb sup_vpb sup_vpwr pin_q lat} {.nodeset v(pin_q)={n_q}} {.nodeset v(xdut.s)={vdd_v-n_q}}}

# ---------------------------------------------------------------------------
# Arguments of cell (the kit's netlist read, nothing simulated)
# ---------------------------------------------------------------------------

test leakage-cell-args-1 {ports that are not the netlist's} -constraints kit -body {
    set k [kit]
    leak_error { usfx::leakage::cell -kit $k -netlist [dict get $k cell_spice] -cell lpflow_isobufsrc_1 \
        -ports {SLEEP A VGND VNB VPB VPWR X} -outputs X -states {{A 0 SLEEP 0}} -dir $::scratch/x \
        -workers 1 -vdd_v 1.8 -temp_c 25 -corner tt }
} -result {{USFX ARGS} {leakage: cell lpflow_isobufsrc_1: ports {SLEEP A VGND VNB VPB VPWR X} are not the netlist's {A SLEEP VGND VNB VPB VPWR X}}}
test leakage-cell-args-2 {a state without every input} -constraints kit -body {
    set k [kit]
    leak_error { usfx::leakage::cell -kit $k -netlist [dict get $k cell_spice] -cell lpflow_isobufsrc_1 \
        -ports {A SLEEP VGND VNB VPB VPWR X} -outputs X -states {{A 0 SLEEP 0} {A 1}} -dir $::scratch/x \
        -workers 1 -vdd_v 1.8 -temp_c 25 -corner tt }
} -result {{USFX ARGS} {leakage: cell lpflow_isobufsrc_1: state A gives {A}, not the inputs and held outputs {A SLEEP}}}

# ---------------------------------------------------------------------------
# One ngspice run: the kit's plain netlists of four cells
# ---------------------------------------------------------------------------

# The leakage the CI sample's job wrote (extracted netlists; the job fails on a state that
# does not converge to its Q): its values against runs of their own in tests/flow-libcheck.test.
test leakage-job-1 {every cell of the job's Liberty: every state positive, the mean of its states; the bleeder's SHORT thousands of times its !SHORT; the latch's six states} -body {
    set out {}
    foreach c [dict get [::job] liberty cells] {
        set vals [lmap e [dict get $c leakage] {dict get $e value_nw}]
        set mean [expr {[::tcl::mathop::+ {*}$vals] / double([llength $vals])}]
        lappend out [string map {sky130_fd_sc_hd__lpflow_ {}} [dict get $c name]] [llength $vals] \
            [expr {[tcl::mathfunc::min {*}$vals] > 0 && abs([dict get $c cell_leakage_power_nw] - $mean) <= 1e-12 * $mean}]
        if {[string match *bleeder* [dict get $c name]]} {
            set b [dict create]
            foreach e [dict get $c leakage] { dict set b [dict get $e when] [dict get $e value_nw] }
            lappend out [expr {[dict get $b SHORT] > 1000.0 * [dict get $b !SHORT]}]
        }
        if {[string match *inputisolatch* [dict get $c name]]} {
            lappend out [lmap e [dict get $c leakage] {dict get $e when}]
        }
    }
    set out
} -result {inputiso0p_1 4 1 inputiso1p_1 4 1 isobufsrc_1 4 1 isobufsrc_8 4 1 clkbufkapwr_4 2 1 clkinvkapwr_1 2 1 inputisolatch_1 6 1 {!D&!SLEEP_B&!Q !D&!SLEEP_B&Q !D&SLEEP_B&!Q D&!SLEEP_B&!Q D&!SLEEP_B&Q D&SLEEP_B&Q} bleeder_1 2 1 1}

file delete -force $::scratch
file delete -force [file join [tcltest::temporaryDirectory] leakage-models]
cleanupTests
