# char-receiver.test -- the receiver latch as a noise receiver (usfx::receiver): the glitch's
# PWL breakpoints, the flip judge on synthetic waveforms (just past VDD/2 on each side, for
# each level), a missing or garbled waveform, the DC judge, the threshold's bracket and the
# bisection's order; then the CI sample's own characterisation of its extracted latch,
# checked against decks the test writes itself (not through Usfx's code): a .dc sweep for
# the threshold, and every finite immunity point played back just below (h = lo_v, Q must
# not cross VDD/2) and just above (h = hi_v, Q must cross).
# Run folders go under tcltest's temporary directory (build/tests-tmp with tests/all.tcl).
source [file join [file dirname [info script]] common.tcl]
package require usfx::receiver
package require usfx::kit
package require usfx::config


set ::scratch [file join [tcltest::temporaryDirectory] receiver-test]
file delete -force $::scratch

# The error code and message of a script that must fail.
proc rc_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
# The kit header's thresholds (20/50/80 %): a full ramp is 1/0.6 of the 20-80% time.
set ::thr {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0
    slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}
set ::F [expr {20 * 100.0 / 60.0}]

# The times (ps) at which a PWL (list of {t v}) passes level lv, in order (linear pieces).
proc passes {pairs lv} {
    set out {}
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        lassign [lindex $pairs $k-1] t0 v0
        lassign [lindex $pairs $k] t1 v1
        if {$v0 == $v1} continue
        if {($v0 - $lv) * ($v1 - $lv) <= 0 && $v1 != $lv} {
            lappend out [expr {$t0 + ($t1 - $t0) * ($lv - $v0) / double($v1 - $v0)}]
        }
    }
    return $out
}
# Width between the 50% points of a glitch, its peak deviation from the rail, and whether
# its times increase strictly.
proc shape {pairs rail} {
    set peak 0.0
    foreach p $pairs { set peak [expr {max($peak, abs([lindex $p 1] - $rail))}] }
    set mid [expr {$rail + ([lindex $pairs 2 1] > $rail ? 1 : -1) * $peak / 2.0}]
    set x [passes $pairs $mid]
    set inc 1
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        if {[lindex $pairs $k 0] <= [lindex $pairs $k-1 0]} { set inc 0 }
    }
    list [llength $x] [expr {[lindex $x end] - [lindex $x 0]}] $peak $inc
}
# A waveform of Q: 0..2000 ps every 5 ps, at rail, with a triangular bump between 400 and
# 800 ps reaching peak (V); list {t q}.
proc bump {rail peak} {
    set t {}
    set q {}
    for {set k 0} {$k <= 400} {incr k} {
        set x [expr {5.0 * $k}]
        set a [expr {$x < 400 || $x > 800 ? 0.0 : 1.0 - abs($x - 600) / 200.0}]
        lappend t $x
        lappend q [expr {$rail + ($peak - $rail) * $a}]
    }
    list $t $q
}

# ---------------------------------------------------------------- the glitch

test receiver-full-1 {the full edge from the 20-80% slew and the header's thresholds (usfx::measure::full_ramp_ps), with the slew derate other than 1} -body {
    list [usfx::measure::full_ramp_ps $::thr 20] \
        [usfx::measure::full_ramp_ps [dict merge $::thr {slew_lower_pct_rise 10.0 slew_upper_pct_rise 90.0}] 30] \
        [usfx::measure::full_ramp_ps [dict merge $::thr {slew_derate 0.5}] 20] \
        [catch {usfx::measure::full_ramp_ps $::thr 0}] [catch {usfx::measure::full_ramp_ps $::thr x}]
} -match approx -result {33.3333333333 37.5 66.6666666667 1 1}

test receiver-pulse-1 {level 0: up from 0 V by h, width between the 50% points, flat top w - F} -body {
    set p [usfx::receiver::pulse 0 0.9 250 $::F 100 1.8]
    list {*}[shape $p 0.0] [lindex $p 0] [lindex $p end 1] [expr {[lindex $p 3 0] - [lindex $p 2 0]}]
} -match approx -result {2 250.0 0.9 1 {0.0 0.0} 0.0 216.666666667}

test receiver-pulse-2 {level 1: down from VDD by h, width between the 50% points} -body {
    set p [usfx::receiver::pulse 1 1.2 1000 $::F 100 1.8]
    list {*}[shape $p 1.8] [lindex $p 0] [lindex $p end 1] [lindex $p 2 1]
} -match approx -result {2 1000.0 1.2 1 {0.0 1.8} 1.8 0.6}

test receiver-pulse-3 {the breakpoints themselves, both levels} -body {
    list [usfx::receiver::pulse 0 1.0 100 20 50 1.8] [usfx::receiver::pulse 1 1.8 100 20 50 1.8]
} -match approx -result {{{0.0 0.0} {50.0 0.0} {70.0 1.0} {150.0 1.0} {170.0 0.0}} {{0.0 1.8} {50.0 1.8} {70.0 0.0} {150.0 0.0} {170.0 1.8}}}

test receiver-pulse-4 {no flat top (w = F): the edges meet, times still increase, width F} -body {
    set p [usfx::receiver::pulse 1 1.0 $::F $::F 100 1.8]
    shape $p 1.8
} -match approx -result {2 33.3333333333 1.0 1}

test receiver-pulse-5 {a width below the full edge, a height past VDD and a bad level are refused} -body {
    list [rc_error { usfx::receiver::pulse 0 1.0 30 $::F 100 1.8 }] \
        [rc_error { usfx::receiver::pulse 0 1.9 100 $::F 100 1.8 }] \
        [rc_error { usfx::receiver::pulse 2 1.0 100 $::F 100 1.8 }]
} -result {{{USFX ARGS} {receiver: glitch width 30.000 ps is below its full edge 33.333 ps}} {{USFX ARGS} {receiver: glitch height (V): 1.9 is above 1.8}} {{USFX ARGS} {receiver: level "2" is not 0 or 1}}}

test receiver-pwl-1 {the deck parameters of a glitch} -body {
    usfx::receiver::pwl_values [usfx::receiver::pulse 0 1.0 100 20 50 1.8] x
} -result {d_v0 0.0 d_t1 50.0 d_v1 0.0 d_t2 70.0 d_v2 1.0 d_t3 150.0 d_v3 1.0 d_t4 170.0 d_v4 0.0}

# ---------------------------------------------------------------- the flip judge

test receiver-judge-1 {level 0: Q just past VDD/2 flips, just short of it does not} -body {
    set out {}
    foreach peak {0.901 0.899} {
        lassign [bump 0.0 $peak] t q
        lappend out [usfx::receiver::judge 0 $t $q 300 1.8 "p"]
    }
    set out
} -result {1 0}

test receiver-judge-2 {level 1: Q just past VDD/2 (below it) flips, just short of it does not} -body {
    set out {}
    foreach peak {0.899 0.901} {
        lassign [bump 1.8 $peak] t q
        lappend out [usfx::receiver::judge 1 $t $q 300 1.8 "p"]
    }
    set out
} -result {1 0}

test receiver-judge-3 {Q must be quiet before the glitch begins; a flip counts at or after it} -body {
    # Q's bump between 400 and 800 ps: with the glitch beginning at 900 ps, Q is not at its
    # quiet rail before the glitch, an error naming the point; beginning at 300 ps, a flip.
    lassign [bump 0.0 1.0] t q
    list [rc_error { usfx::receiver::judge 0 $t $q 900 1.8 "pt 3 (deck d)" }] \
        [usfx::receiver::judge 0 $t $q 300 1.8 p]
} -result {{{USFX MEAS} {pt 3 (deck d): Q is 0.100 V at 420.0 ps, before the glitch: not at its quiet rail 0.000 V (within 0.090 V)}} 1}

test receiver-judge-4 {a missing or garbled waveform is an error, never a verdict} -body {
    lassign [bump 0.0 1.0] t q
    set qbad $q
    lset qbad 200 nan
    set tbad $t
    lset tbad 100 [lindex $t 99]
    list [rc_error { usfx::receiver::judge 0 {} {} 100 1.8 w }] \
        [rc_error { usfx::receiver::judge 0 $t [lrange $q 0 end-1] 100 1.8 w }] \
        [rc_error { usfx::receiver::judge 0 $t $qbad 100 1.8 w }] \
        [rc_error { usfx::receiver::judge 0 $tbad $q 100 1.8 w }] \
        [rc_error { usfx::receiver::judge 0 {0 5 "a b"} {0 0 0} 1 1.8 w }] \
        [rc_error { usfx::receiver::judge 0 [lrange $t 0 10] [lrange $q 0 10] 100 1.8 w }]
} -result {{{USFX MEAS} {w: the waveform has 0 times and 0 values of Q (two or more, as many each)}} {{USFX MEAS} {w: the waveform has 401 times and 400 values of Q (two or more, as many each)}} {{USFX MEAS} {w: the waveform holds "1000.0" ps, "nan" V: not numbers}} {{USFX MEAS} {w: the waveform's time does not increase at 495.0 ps}} {{USFX MEAS} {w: the waveform holds "a b" ps, "0" V: not numbers}} {{USFX MEAS} {w: the waveform ends at 50.0 ps, before the glitch begins at 100 ps}}}

test receiver-judge-5 {Q that does not start at, or end back at, its quiet rail is an error naming the point} -body {
    lassign [bump 1.8 0.0] t q
    set late $q
    lset late end 1.6
    set early $q
    lset early 0 1.6
    list [rc_error { usfx::receiver::judge 1 $t $late 300 1.8 "cell c immunity level 1 (deck r2/w0)" }] \
        [rc_error { usfx::receiver::judge 1 $t $early 300 1.8 "cell c immunity level 1 (deck r2/w0)" }] \
        [rc_error { usfx::receiver::judge 0 $t $q 300 1.8 x }]
} -result {{{USFX MEAS} {cell c immunity level 1 (deck r2/w0): Q ends at 1.600 V, not back at its quiet rail 1.800 V (within 0.090 V)}} {{USFX MEAS} {cell c immunity level 1 (deck r2/w0): Q is 1.600 V at 0.0 ps, before the glitch: not at its quiet rail 1.800 V (within 0.090 V)}} {{USFX MEAS} {x: Q is 1.800 V at 0.0 ps, before the glitch: not at its quiet rail 0.000 V (within 0.090 V)}}}

# ---------------------------------------------------------------- DC points and the threshold

test receiver-dc-1 {Q of a DC point is its operating point; the last sample must agree within 1 mV} -body {
    list [usfx::receiver::dc_level {0 5 100} {0.70 0.7004 0.7009} p] \
        [rc_error { usfx::receiver::dc_level {0 5 100} {0.70 0.70 0.7011} "transfer D=0.8 V (deck r1/w0)" }] \
        [rc_error { usfx::receiver::dc_level {0} {0.7} p }]
} -result {0.7 {{USFX MEAS} {transfer D=0.8 V (deck r1/w0): Q is 0.700000 V at the operating point and 0.701100 V at 100 ps: the constant transient left it by more than 0.0010 V}} {{USFX MEAS} {p: the waveform has 1 times and 1 values of Q (two or more, as many each)}}}

test receiver-grid-1 {round 0 spans 0..VDD in threshold_points intervals; later rounds the interior} -body {
    list [usfx::receiver::grid 0 1.8 4] [usfx::receiver::interior 0.72 0.9 4]
} -match approx -result {{0.0 0.45 0.9 1.35 1.8} {0.765 0.81 0.855}}

test receiver-bracket-1 {the adjacent pair across VDD/2, and the interpolated threshold} -body {
    set g {{0 0.0} {0.45 0.01} {0.9 1.7} {1.35 1.8} {1.8 1.8}}
    set br [usfx::receiver::bracket $g 1.8 x {a b c d e}]
    list $br [usfx::receiver::crossing $br 1.8]
} -match approx -result {{{0.45 0.01} {0.9 1.7}} 0.686982248521}

test receiver-bracket-2 {Q crossing VDD/2 twice, or never, over a grid is an error naming the grid and decks} -body {
    list [rc_error { usfx::receiver::bracket {{0 0} {0.5 1.8} {1 0.1} {1.5 1.8}} 1.8 "cell c threshold round 0" {r0/w0 r0/w0 r0/w1 r0/w1} }] \
        [lindex [rc_error { usfx::receiver::bracket {{0 0} {0.5 0.2} {1 0.5}} 1.8 g {a a a} }] 0]
} -result {{{USFX MEAS} {cell c threshold round 0: Q crosses VDD/2 = 0.900 V 3 times over D (D:Q in V: 0.0000:0.0000 0.5000:1.8000 1.0000:0.1000 1.5000:1.8000), not once (decks r0/w0, r0/w1)}} {USFX MEAS}}

# ---------------------------------------------------------------- the bisection

test receiver-narrow-1 {a flip keeps the lower half, no flip the upper: lo never flips, hi flips} -body {
    list [usfx::receiver::narrow {0 1.8} 1] [usfx::receiver::narrow {0 1.8} 0] \
        [lindex [rc_error { usfx::receiver::narrow {1.8 0} 1 }] 0]
} -match approx -result {{0 0.9} {0.9 1.8} {USFX ARGS}}

test receiver-narrow-2 {ten rounds against a known flip height keep lo below it and hi at or above it} -body {
    # The glitch flips Q from 1.2345 V up; each round bisects as characterise does.
    set br {0.0 1.8}
    for {set k 0} {$k < 10} {incr k} {
        set mid [expr {([lindex $br 0] + [lindex $br 1]) / 2.0}]
        set br [usfx::receiver::narrow $br [expr {$mid >= 1.2345}]]
    }
    lassign $br lo hi
    list [expr {$lo < 1.2345}] [expr {$hi >= 1.2345}] [expr {$hi - $lo}]
} -match approx -result {1 1 0.0017578125}

test receiver-searches-1 {level 0 widths ascending, then level 1; each starts at [0, VDD]} -body {
    lmap s [usfx::receiver::searches {500 100 250} 1.8] {
        list [dict get $s level] [dict get $s width_ps] [dict get $s lo] [dict get $s hi]
    }
} -result {{0 100 0.0 1.8} {0 250 0.0 1.8} {0 500 0.0 1.8} {1 100 0.0 1.8} {1 250 0.0 1.8} {1 500 0.0 1.8}}

test receiver-liberty-1 {the Liberty tables: only widths with a finite point, low = level 0, high = level 1} -body {
    usfx::receiver::noise_immunity {
        {level 0 width_ps 100 flips 1 height_v 1.6 lo_v 1.5 hi_v 1.6}
        {level 0 width_ps 250 flips 1 height_v 1.1 lo_v 1.0 hi_v 1.1}
        {level 1 width_ps 100 flips 0 height_v {} lo_v {} hi_v {}}
        {level 1 width_ps 250 flips 1 height_v 1.7 lo_v 1.6 hi_v 1.7}
    }
} -result {low {widths_ps {100 250} heights_v {1.6 1.1}} high {widths_ps 250 heights_v 1.7}}

test receiver-args-1 {a job width below the glitch's full edge is refused before any run} -body {
    set job [usfx::config::job [usfx::config::sample ci]]
    dict set job immunity_widths_ps {20 100 250}
    rc_error { usfx::receiver::characterise -kit {models_file M} -job $job \
        -cells [dict create lpflow_inputisolatch_1 [dict create netlist [info script] subckt S \
            ports {D SLEEP_B VGND VNB VPB VPWR Q}]] -thresholds $::thr -dir [file join $::scratch args] -workers 1 }
} -result {{USFX ARGS} {receiver: cell lpflow_inputisolatch_1: immunity width 20 ps is below the glitch's full edge 33.333 ps (slew 20 ps)}}

# ---------------------------------------------------------------- end to end, checked independently

# The test's own ngspice runs: a deck text in a folder of its own, run once; the log text.
proc own_run {name text} {
    set dir [file join $::scratch own $name]
    file delete -force $dir
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $fh
    set fh [open [file join $dir deck.cir] w]
    puts -nonewline $fh $text
    close $fh
    set t0 [clock milliseconds]
    exec sh -c {cd "$1" && exec ngspice -b deck.cir > ngspice.log 2>&1} sh $dir
    puts "receiver: own deck $name ran [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    set fh [open [file join $dir ngspice.log]]
    set log [read $fh]
    close $fh
    return $log
}
# One value NAME = X from a log; an error when it is missing or failed.
proc own_meas {log name} {
    if {![regexp -line "^${name}\\s+=\\s+(\\S+)" $log -> v] || ![string is double -strict $v]} {
        error "own deck: $name not measured"
    }
    return $v
}
# The receiver's instance in the test's own decks: D on node d, Q on q, SLEEP_B and the
# power pins at VDD, the ground pins at 0.
proc own_instance {name d q entry} {
    set nodes [lmap p [dict get $entry ports] {
        switch -- $p { D { set d } Q { set q } SLEEP_B - VPWR - VPB { string cat vdd } VGND - VNB { string cat 0 }
            default { error "own deck: no connection for $p" } }
    }]
    return "$name [join $nodes] [dict get $entry subckt]"
}
proc own_head {title entry} {
    set models [::tt_models [file join $::env(PDK_ROOT) sky130A libs.tech ngspice sky130.lib.spice] \
        [file join $::scratch own models_tt.lib] corners/tt.spice]
    return "* $title\n.lib \"$models\" tt\n.include \"[dict get $entry netlist]\"\n.temp 25\nVvdd vdd 0 1.8\n"
}

# The job's own characterisation (the CI sample, ::job): the result the flow wrote into the
# Liberty and the glitch verdicts, checked here against the test's own decks.
proc run_characterise {} {
    set ::rcv_entry [dict get [::job] cells [dict get [::job] job receiver]]
    set ::rcv_job [dict get [::job] job]
    return [dict get [::job] receiver]
}

test receiver-run-1 {the CI sample's characterisation of its latch: the result's shape} -body {
    set r [run_characterise]
    puts "receiver: threshold [dict get $r threshold_v] V"
    foreach i [dict get $r immunity] { puts "receiver: $i" }
    set tr [dict get $r transfer]
    set ds [lmap p $tr {lindex $p 0}]
    lassign [dict get $r threshold_bracket_v] blo bhi
    list [lsort [dict keys $r]] [llength $tr] [expr {$ds eq [lsort -real $ds]}] \
        [expr {[lindex $ds 0] == 0 && [lindex $ds end] == 1.8}] \
        [expr {$blo < [dict get $r threshold_v] && [dict get $r threshold_v] < $bhi && $bhi - $blo < 0.0002}] \
        [dict get $r slew_ps] \
        [lmap i [dict get $r immunity] {list [dict get $i level] [dict get $i width_ps]}]
} -result {{immunity slew_ps threshold_bracket_v threshold_v transfer} 38 1 1 1 20 {{0 100} {0 250} {0 500} {0 1000} {0 2000} {1 100} {1 250} {1 500} {1 1000} {1 2000}}}

test receiver-run-2 {the threshold against the test's own .dc sweep of D: within 2 mV} -body {
    set r [run_characterise]
    set e $::rcv_entry
    set deck [own_head "receiver threshold: D swept, SLEEP_B at VDD" $e]
    append deck "Vd d 0 0\n[own_instance Xr d q $e]\n.dc Vd 0 1.8 0.0005\n"
    append deck ".meas dc dthr find v(d) when v(q)=0.9\n.meas dc dtwo find v(d) when v(q)=0.9 cross=2\n.end\n"
    set log [own_run dc $deck]
    set own [own_meas $log dthr]
    # Q crosses VDD/2 once over the sweep: the second crossing is not found.
    set once [expr {![regexp -line {^dtwo\s+=\s+\S*[0-9]} $log]}]
    puts "receiver: own .dc threshold $own V, Usfx [dict get $r threshold_v] V"
    list $once [expr {abs($own - [dict get $r threshold_v]) <= 0.002}]
} -result {1 1}

test receiver-run-3 {every finite immunity point played back by the test's own deck: h = lo_v does not cross VDD/2, h = hi_v does} -body {
    set r [run_characterise]
    set e $::rcv_entry
    set vdd 1.8
    set slew [dict get $::rcv_job immunity_slew_ps]
    set step [dict get $::rcv_job model_tstep_ps]
    # The glitch of the definition, from the test's own arithmetic: a full edge of
    # slew / 0.6 (20-80%), the 50% points w apart, starting at 150 ps.
    set F [expr {$slew / 0.6}]
    set t0 150.0
    set deck [own_head "receiver immunity playback: one latch per glitch" $e]
    set runs {}
    set stop 0.0
    set n 0
    foreach i [dict get $r immunity] {
        if {![dict get $i flips]} continue
        foreach side {lo_v hi_v} {
            set h [dict get $i $side]
            set lv [dict get $i level]
            set q0 [expr {$lv ? $vdd : 0.0}]
            set p [expr {$lv ? $vdd - $h : $h}]
            set w [dict get $i width_ps]
            set t [list $t0 [expr {$t0 + $F}] [expr {$t0 + $w}] [expr {$t0 + $w + $F}]]
            append deck "Vd$n d$n 0 PWL(0 $q0 [lindex $t 0]p $q0 [lindex $t 1]p $p [lindex $t 2]p $p [lindex $t 3]p $q0)\n"
            append deck "[own_instance Xr$n d$n q$n $e]\n"
            append deck ".meas tran ext$n [expr {$lv ? "min" : "max"}] v(q$n) from=${t0}p\n"
            lappend runs [list $n $lv $w $side $h]
            set stop [expr {max($stop, [lindex $t 3] + 1000.0)}]
            incr n
        }
    }
    append deck ".tran ${step}p ${stop}p 0 ${step}p\n.end\n"
    set log [own_run playback $deck]
    set out {}
    foreach run $runs {
        lassign $run k lv w side h
        set x [own_meas $log ext$k]
        set crosses [expr {$lv ? $x < $vdd / 2.0 : $x > $vdd / 2.0}]
        puts "receiver: playback level $lv width $w $side [format %.6f $h] V: Q extreme [format %.4f $x] V"
        if {$crosses != ($side eq "hi_v")} { lappend out [list level $lv width $w $side $h extreme $x] }
    }
    list [expr {$n > 0}] $out
} -result {1 {}}

test receiver-liberty-2 {the job's Liberty carries the curve on the latch's D pin: noise_immunity_low the level-0 points, _high the level-1 points, widths in ns, heights in V} -body {
    set r [run_characterise]
    set fh [open [dict get [::job] files liberty]]
    set t [read $fh]
    close $fh
    set out {}
    foreach {side level} {low 0 high 1} {
        set re [string map [list SIDE $side] {noise_immunity_SIDE \("[^"]+"\) \{\s*index_1 \("([^"]*)"\);\s*values \("([^"]*)"\);}]
        if {![regexp -- $re $t -> idx vals]} {
            lappend out "no noise_immunity_$side"
            continue
        }
        set want {}
        foreach i [dict get $r immunity] {
            if {[dict get $i level] == $level && [dict get $i flips]} { lappend want [list [dict get $i width_ps] [dict get $i height_v]] }
        }
        set got [lmap w [split $idx ,] h [split $vals ,] {list [expr {[string trim $w] * 1000.0}] [string trim $h]}]
        if {[llength $got] != [llength $want]} { lappend out "$side: [llength $got] points, [llength $want] in the result"; continue }
        foreach g $got w $want {
            if {abs([lindex $g 0] - [lindex $w 0]) > 1e-3 || abs([lindex $g 1] - [lindex $w 1]) > 1e-6} { lappend out "$side: $g against $w" }
        }
    }
    set out
} -result {}

file delete -force $::scratch
cleanupTests
