# study-lengths.test -- the rule that sets each driver's sample lengths from its limits (pure
# procs of lib/usfx/study/lengths.tcl on synthetic numbers), each limit just past on both sides.
source [file join [file dirname [info script]] common.tcl]
package require usfx::lengths
package require usfx::config

proc le_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
# Per-unit values: Cg 0.04 fF/um, Cc 0.1 fF/um: at factor 3 a micron carries 0.34 fF.
set ::le_pu {r_ohm_per_um 0.9 cg_ff_per_um 0.04 cc_ff_per_um 0.1}

test lengths-cap-1 {L_cap: (max_cap - pin) / (Cg + 3 Cc)} -body {
    usfx::lengths::cap_limit_um drv $::le_pu 70.0 2.0 3
} -match approx -result 200.0

test lengths-cap-2 {the load at L_cap is max_capacitance; a micron more is over it} -body {
    set l [usfx::lengths::cap_limit_um drv $::le_pu 70.0 2.0 3]
    list [usfx::wire::limits $::le_pu -length_um $l -factor 3 -pin_cap_ff 2.0] \
        [expr {[usfx::wire::limits $::le_pu -length_um [expr {$l + 1}] -factor 3 -pin_cap_ff 2.0] > 70.0}]
} -match approx -result {70.0 1}

test lengths-cap-3 {a receiver pin that alone reaches max_capacitance} -body {
    le_error { usfx::lengths::cap_limit_um lpflow_x $::le_pu 2.0 2.0 3 }
} -result {{USFX LIMIT} {driver lpflow_x: the receiver pin (2.000 fF) alone reaches its max_capacitance 2.000 fF}}

test lengths-tr-1 {L_tr: the first crossing of max_transition, interpolated} -body {
    usfx::lengths::transition_limit_um drv {{50 500} {100 1000} {150 1600} {200 2000}} 1500
} -match approx -result {limited 1 length_um 141.6666666667}

test lengths-tr-2 {a sweep that stays within (at its end, exactly at the limit too): not limited} -body {
    list [usfx::lengths::transition_limit_um drv {{50 500} {100 1000} {200 1499.9}} 1500] \
        [usfx::lengths::transition_limit_um drv {{50 500} {100 1000} {200 1500}} 1500]
} -result {{limited 0} {limited 0}}

test lengths-tr-3 {just past the limit at the last point: limited just short of it} -body {
    set t [usfx::lengths::transition_limit_um drv {{100 1000} {200 1500.1}} 1500]
    list [dict get $t limited] [expr {[dict get $t length_um] < 200 && [dict get $t length_um] > 199.9}]
} -result {1 1}

test lengths-tr-4 {the shortest run already over the limit} -body {
    le_error { usfx::lengths::transition_limit_um lpflow_x {{20 1500.1} {40 1600}} 1500 }
} -result {{USFX LIMIT} {driver lpflow_x: the receiver-pin transition is 1500.1 ps at 20 um, the shortest run of the sweep, over max_transition 1500.0 ps}}

test lengths-pick-1 {fractions of L_max rounded down to 5 um} -body {
    usfx::lengths::pick drv {0.4 0.8} 213.7
} -result {85 170}

test lengths-pick-2 {a length on a 5 um step stays} -body {
    usfx::lengths::pick drv {0.5} 200.0
} -result {100}

test lengths-pick-3 {a length below 5 um, and two fractions that give one length} -body {
    list [le_error { usfx::lengths::pick lpflow_x {0.4} 12.0 }] \
        [le_error { usfx::lengths::pick lpflow_x {0.40 0.41} 100.0 }]
} -result {{{USFX LIMIT} {driver lpflow_x: fraction 0.4 of its longest run (12.0 um) is below 5 um}} {{USFX LIMIT} {driver lpflow_x: fractions 0.40, 0.41 of 100.0 um give the length 40 um twice}}}

test lengths-sweep-1 {the sweep: n lengths up to L_cap, both edges, the job's slowest victim slew, at the factor} -body {
    set job [usfx::config::job {length_sweep_points 4}]
    set pts [usfx::lengths::sweep_points $job lpflow_isobufsrc_1 200.0]
    list [llength $pts] [lsort -unique -real [lmap p $pts {dict get $p length_um}]] \
        [lsort -unique [lmap p $pts {dict get $p victim_slew_ps}]] [lsort -unique [lmap p $pts {dict get $p sf}]] \
        [lsort -unique [lmap p $pts {dict get $p direction}]]
} -result {8 {50.0 100.0 150.0 200.0} 400 3 quiet}

cleanupTests
