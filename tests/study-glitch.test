# study-glitch.test -- quiet victims (usfx::glitch): the seeds' passive RC hold reproduced, the
# glitch model and its inverse, the holder tables, the verdict and the gate at their
# edges, the measurements on planted waveforms, and, on the CI sample, the glitch runs,
# the model held to them, the verdicts and the repairs, replayed by the test's own decks.
source [file join [file dirname [info script]] common.tcl]
package require usfx::glitch
package require usfx::flow

# ---------------------------------------------------------------- the seeds' passive case
# The lesson "Crosstalk and signal integrity" (../shared/references/seeds), section "A
# quiet victim can still move": its holds, its ngspice peaks and its table of the decaying
# victim, read from the document (never retyped).
proc lesson {} {
    set t [readfile [file join $::usfx_shared references seeds openroad-lesson-crosstalk-signal-integrity.txt]]
    if {![regexp {Weak hold: (\d+) kΩ} $t -> weak] || ![regexp {Strong hold: (\d+) kΩ} $t -> strong]} {
        error "lesson: no weak and strong hold"
    }
    if {![regexp {peaks ([0-9.]+) V and ([0-9.]+) V} $t -> pw ps]} { error "lesson: no ngspice peaks" }
    set rows [dict create]
    foreach line [split $t \n] {
        if {[regexp {^\| (\d+) (ps|s) \| ([0-9.]+) (V|mV|µV|nV|pV|fV) \| ([0-9.]+) (V|mV|µV|nV|pV|fV) \|$} $line -> time tu a au b bu]} {
            set scale {V 1.0 mV 1e-3 µV 1e-6 nV 1e-9 pV 1e-12 fV 1e-15}
            dict set rows [expr {$tu eq "s" ? 0 : $time}] [list [expr {$a * [dict get $scale $au]}] [expr {$b * [dict get $scale $bu]}]]
        }
    }
    if {![dict size $rows]} { error "lesson: no table of the decaying victim" }
    dict create weak_ohm [expr {$weak * 1000.0}] strong_ohm [expr {$strong * 1000.0}] \
        peak_weak_v $pw peak_strong_v $ps rows $rows
}
# The lesson's aggressor: a 5 ps (0-100%) edge that begins at 200 ps (its table's victim
# is 0 V at 200 ps and has decayed to its 300 ps value 100 ps after the edge began).
set ::edge_ps 5.0
set ::edge_at_ps 200

test glitch-seeds-1 {the seeds' passive case in closed form: 0.600 V floating, the lesson's 0.590 V and 0.510 V peaks for its 10 kOhm and 1 kOhm holds} -body {
    set L [lesson]
    set v [spec_value glitch.example_vdd_v]
    set cc [spec_value glitch.example_cc_ff]
    set cg [spec_value glitch.example_cg_ff]
    list [format %.3f [usfx::glitch::rc_peak $v $cc $cg "" 0]] \
        [expr {[format %.3f [usfx::glitch::rc_peak $v $cc $cg [dict get $L weak_ohm] $::edge_ps]] == [dict get $L peak_weak_v]}] \
        [expr {[format %.3f [usfx::glitch::rc_peak $v $cc $cg [dict get $L strong_ohm] $::edge_ps]] == [dict get $L peak_strong_v]}]
} -result [list [format %.3f [spec_value glitch.example_peak_v]] 1 1]

test glitch-seeds-2 {the seeds' passive case: the decay of each hold 100 ps after the edge began, against the lesson's table (1% of the value)} -body {
    set L [lesson]
    set v [spec_value glitch.example_vdd_v]
    set cc [spec_value glitch.example_cc_ff]
    set cg [spec_value glitch.example_cg_ff]
    lassign [dict get $L rows [expr {$::edge_at_ps + 100}]] weak strong
    set a [usfx::glitch::rc_wave $v $cc $cg [dict get $L weak_ohm] $::edge_ps 100]
    set b [usfx::glitch::rc_wave $v $cc $cg [dict get $L strong_ohm] $::edge_ps 100]
    list [expr {abs($a - $weak) <= 0.01 * $weak}] [expr {abs($b - $strong) <= 0.01 * $strong}] [format %.1f [expr {$a * 1000}]]
} -result {1 1 313.2}

# The same passive circuit in ngspice, written here: an ideal aggressor edge through Cc
# onto a victim held through R, with Cg to ground.
proc passive_deck {r_ohm dir} {
    set v [spec_value glitch.example_vdd_v]
    set t "* the seeds' RC hold\n.param r=$r_ohm\n"
    append t "Va a 0 PWL(0 0 ${::edge_at_ps}p 0 [expr {$::edge_at_ps + $::edge_ps}]p $v)\n"
    append t "Cc a v [spec_value glitch.example_cc_ff]f\nCg v 0 [spec_value glitch.example_cg_ff]f\nRh v 0 {r}\n"
    append t ".control\nset num_threads=1\ntran 0.05p 1n 0 0.05p\nmeas tran pk MAX v(v)\n"
    append t "meas tran v300 FIND v(v) AT=[expr {$::edge_at_ps + 100}]p\nquit\n.endc\n.end\n"
    file mkdir $dir
    set fh [open [file join $dir deck.cir] w]; puts -nonewline $fh $t; close $fh
    set log [exec sh -c {cd "$1" && ngspice -b deck.cir 2>&1} sh $dir]
    if {![regexp -line {^pk\s+=\s+(\S+)} $log -> pk] || ![regexp -line {^v300\s+=\s+(\S+)} $log -> v300]} {
        error "passive deck: no meas in the log: $log"
    }
    list $pk $v300
}
test glitch-seeds-3 {the seeds' passive case in ngspice: the lesson's peaks (to its 3 decimals) and its 100 ps decay (1%), and the closed form within 1 mV of the run} -body {
    set L [lesson]
    set dir [file join [tcltest::temporaryDirectory] glitch_passive]
    set out {}
    foreach {k pkey tcol} {weak_ohm peak_weak_v 0 strong_ohm peak_strong_v 1} {
        lassign [passive_deck [dict get $L $k] $dir] pk v300
        set ref [lindex [dict get $L rows [expr {$::edge_at_ps + 100}]] $tcol]
        set cf [usfx::glitch::rc_peak [spec_value glitch.example_vdd_v] [spec_value glitch.example_cc_ff] \
            [spec_value glitch.example_cg_ff] [dict get $L $k] $::edge_ps]
        lappend out [expr {[format %.3f $pk] == [dict get $L $pkey]}] [expr {abs($v300 - $ref) <= 0.01 * $ref}] \
            [expr {abs($cf - $pk) < 1e-3}]
    }
    set out
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] glitch_passive]
} -result {1 1 1 1 1 1}

test glitch-seeds-4 {the lesson's document is read, not retyped: a copy without its peaks is an error, not a pass} -body {
    set t [readfile [file join $::usfx_shared references seeds openroad-lesson-crosstalk-signal-integrity.txt]]
    regsub {peaks [0-9.]+ V and [0-9.]+ V} $t {peaks} t
    set f [file join [tcltest::temporaryDirectory] lesson_garbled.txt]
    set fh [open $f w]; puts -nonewline $fh $t; close $fh
    set keep $::usfx_shared
    set ::usfx_shared [file join [tcltest::temporaryDirectory] shared_garbled]
    file mkdir [file join $::usfx_shared references seeds]
    file copy -force $f [file join $::usfx_shared references seeds openroad-lesson-crosstalk-signal-integrity.txt]
    list [catch {lesson} m] $m
} -cleanup {
    set ::usfx_shared $keep
    file delete -force [file join [tcltest::temporaryDirectory] shared_garbled] $f
} -result {1 {lesson: no ngspice peaks}}

# ---------------------------------------------------------------- the model
test glitch-model-1 {no hold: the charge-sharing bound; no resistance: no glitch; a slower edge, a smaller glitch, a weaker hold a larger one} -body {
    set a [usfx::glitch::rc_peak 1.8 10 5 "" 0]
    set b [usfx::glitch::rc_peak 1.8 10 5 1000 50]
    set c [usfx::glitch::rc_peak 1.8 10 5 1000 100]
    set d [usfx::glitch::rc_peak 1.8 10 5 2000 50]
    list [format %.4f $a] [usfx::glitch::rc_peak 1.8 10 5 0 50] [expr {$c < $b && $b < $d && $d < $a}]
} -result {1.2000 0.0 1}

test glitch-model-2 {hold_r inverts the model: the resistance back from its own peak, with the wire's half taken off} -body {
    set rc [dict create cc_ff 20.0 cg_ff 9.0 r_wire_ohm 300.0]
    lmap r {200 1500 7000} {
        set pk [usfx::glitch::rc_peak 1.8 20.0 9.0 [expr {$r + 150.0}] 120.0]
        format %.3f [usfx::glitch::hold_r 1.8 $rc 120.0 $pk "test"]
    }
} -result {200.000 1500.000 7000.000}

test glitch-model-3 {hold_r refuses a peak no resistance gives: at or past the bound, at or below 0, or below the wire's own half} -body {
    set rc [dict create cc_ff 20.0 cg_ff 9.0 r_wire_ohm 300.0]
    set bound [usfx::glitch::rc_peak 1.8 20.0 9.0 "" 0]
    set low [usfx::glitch::rc_peak 1.8 20.0 9.0 100.0 120.0]
    list [catch {usfx::glitch::hold_r 1.8 $rc 120.0 $bound t} m1] [lindex $::errorCode 1] \
        [catch {usfx::glitch::hold_r 1.8 $rc 120.0 0 t} m2] \
        [catch {usfx::glitch::hold_r 1.8 $rc 120.0 $low t} m3] [string match "*wire's own half*" $m3]
} -result {1 FIT 1 1 1}

test glitch-model-4 {r_at: off the grid inside, in the last interval, the end values beyond; a table whose points all differ} -body {
    set tab {{0.2 1900.0} {0.35 2100.0} {0.6 1700.0}}
    list [usfx::glitch::r_at $tab 0.275] [usfx::glitch::r_at $tab 0.5] [usfx::glitch::r_at $tab 0.1] \
        [usfx::glitch::r_at $tab 0.9] [usfx::glitch::r_at $tab 0.35]
} -match approx -result {2000.0 1860.0 1900.0 1700.0 2100.0}

test glitch-model-5 {r_at refuses an unsorted table (either order of two points) and an empty one} -body {
    list [catch {usfx::glitch::r_at {{0.5 1.0} {0.2 2.0}} 0.3}] [catch {usfx::glitch::r_at {{0.2 2.0} {0.2 1.0}} 0.3}] \
        [catch {usfx::glitch::r_at {} 0.3} m] $m
} -result {1 1 1 {glitch::r_at: the holder's table is empty}}

test glitch-model-6 {model_peak with a constant R_hold is the closed form with R_hold + R_wire/2; with a table it sits on the table's R at its own peak} -body {
    set rc [dict create cc_ff 30.0 cg_ff 12.0 r_wire_ohm 400.0]
    set a [usfx::glitch::model_peak 1.8 $rc {{0.1 2000.0} {0.9 2000.0}} 150.0]
    set b [usfx::glitch::rc_peak 1.8 30.0 12.0 2200.0 150.0]
    set tab {{0.2 1000.0} {0.8 4000.0}}
    set c [usfx::glitch::model_peak 1.8 $rc $tab 150.0]
    set d [usfx::glitch::rc_peak 1.8 30.0 12.0 [expr {[usfx::glitch::r_at $tab $c] + 200.0}] 150.0]
    list [expr {abs($a - $b) < 1e-9}] [expr {abs($c - $d) < 1e-9}]
} -result {1 1}

test glitch-model-7 {net_rc: the net's lumped Cc, Cg with the receiver's pin, and the wire's R} -body {
    dict values [usfx::glitch::net_rc {r_ohm_per_um 0.9 cg_ff_per_um 0.04 cc_ff_per_um 0.11} 100 1.5]
} -match approx -result {11.0 5.5 90.0}

# ---------------------------------------------------------------- the verdict
test glitch-verdict-1 {crosses: level 0 just above the threshold fails, just below passes; level 1 (the trough) the same, by 1 uV} -body {
    set th 0.8243
    list [usfx::glitch::crosses 0 [expr {$th + 1e-6}] $th 1.8] [usfx::glitch::crosses 0 [expr {$th - 1e-6}] $th 1.8] \
        [usfx::glitch::crosses 1 [expr {1.8 - $th + 1e-6}] $th 1.8] [usfx::glitch::crosses 1 [expr {1.8 - $th - 1e-6}] $th 1.8]
} -result {1 0 1 0}

# ---------------------------------------------------------------- measurements
# A planted glitch at the receiver pin: level 0, up by pk over 20 ps from 1000 ps, down
# linearly over 200 ps.
proc planted {pk {end 0.0}} {
    set t {0 1000 1020 1220 3000}
    set v [list 0.0 0.0 $pk $end $end]
    list $t $v
}
test glitch-measure-1 {width at half height and time past a level on a planted glitch} -body {
    lassign [planted 1.0] t v
    list [usfx::glitch::width_ps $t $v 1.0 p] [usfx::glitch::past_ps $t $v 0 0.8] \
        [usfx::glitch::past_ps $t [lmap x $v {expr {1.8 - $x}}] 1 1.0] [usfx::glitch::past_ps $t $v 0 1.1]
} -match approx -result {110.0 44.0 44.0 0.0}

test glitch-measure-2 {a glitch that does not fall back below half its height has no width: an error, not a value} -body {
    lassign [planted 1.0 0.6] t v
    list [catch {usfx::glitch::width_ps $t $v 1.0 p} m] $m
} -result {1 {p: the glitch does not fall back below half its height (0.5000 V)}}

# A context and waveforms for glitch::measure: two segments, victim v0 v1 v2, aggressor a2.
proc mctx {} {
    dict create vdd_v 1.8 segments 2 far v2 afar a2 \
        thresholds {delay_pct_rise 50 delay_pct_fall 50 slew_lower_pct_rise 20 slew_upper_pct_rise 80
            slew_lower_pct_fall 20 slew_upper_pct_fall 80 slew_derate 1.0}
}
proc mwave {pre end} {
    set t {0 500 900 1000 1020 1100 1220 4000}
    set v2 [list 0.0 $pre 0.0 0.0 0.9 0.5 $end $end]
    set v1 [lmap x $v2 {expr {0.9 * $x}}]
    dict create time_ps $t v0 [lmap x $v2 {expr {0.5 * $x}}] v1 $v1 v2 $v2 \
        a2 {0.0 0.0 0.0 0.0 0.9 1.8 1.8 1.8} vq {0.0 0.0 0.0 0.0 0.01 0.0 0.0 0.0}
}
test glitch-measure-3 {measure on a planted run: peak at the receiver pin, worst node, aggressor edge at the wire, Q} -body {
    set m [usfx::glitch::measure [mctx] {level 0} [mwave 0.0 0.0] 0.8 950 p]
    list [dict get $m peak_v] [dict get $m worst_node] [format %.2f [dict get $m aslew_wire_ps]] [dict get $m q_flips] \
        [format %.1f [dict get $m past_ps]]
} -result {0.9 v2 60.00 0 22.2}

test glitch-measure-4 {measure refuses a victim off its rail before the edge, and one not settled at the end} -body {
    list [catch {usfx::glitch::measure [mctx] {level 0} [mwave 0.2 0.0] 0.8 950 p} m1] [string match "*not held*" $m1] \
        [catch {usfx::glitch::measure [mctx] {level 0} [mwave 0.0 0.3] 0.8 950 p} m2] [string match "*not settled*" $m2] \
        [lindex $::errorCode 1]
} -result {1 1 1 1 MEAS}

test glitch-measure-5 {the worst wire node is the largest peak along the wire, wherever it is and whichever order the nodes come in} -body {
    set w [mwave 0.0 0.0]
    set out {}
    foreach big {v0 v1} {
        set w2 $w
        dict set w2 $big [lmap x [dict get $w v2] {expr {1.1 * $x}}]
        set m [usfx::glitch::measure [mctx] {level 0} $w2 0.8 950 p]
        lappend out [dict get $m worst_node] [format %.3f [dict get $m worst_peak_v]] [dict get $m peak_v]
    }
    set out
} -result {v0 0.990 0.9 v1 0.990 0.9}

test glitch-noise-1 {the switch-factor table's worst quiet glitch is the largest of the net's own driver's runs and its verdict fails on any failing run, in either order; another holder's runs do not count} -body {
    set t [list [dict create driver d topology one_near length_um 10 edge rise view setup]]
    set a [dict create driver d length_um 10 holder d level 0 peak_v 0.3 verdict pass]
    set b [dict create driver d length_um 10 holder d level 1 peak_v 0.9 verdict fail]
    set c [dict create driver d length_um 10 holder w level 0 peak_v 1.0 verdict fail]
    set out {}
    foreach rows [list [list $a $b $c] [list $c $b $a] [list $a $c]] {
        set x [lindex [usfx::flow::with_noise $t [dict create rows $rows] one_near] 0]
        lappend out [dict get $x glitch_peak_v] [dict get $x noise]
    }
    set out
} -result {0.9 fail 0.9 fail 0.3 pass}

# ---------------------------------------------------------------- the gate
# Rows of three nets for glitch_judge: the middle one's model err_mv given.
proc jrows {err} {
    set out {}
    foreach {drv len e} [list lpflow_isobufsrc_1 75 3.0 lpflow_isobufsrc_8 430 $err lpflow_clkbufkapwr_4 485 -4.0] {
        foreach as {20 100} {
            lappend out [dict create driver $drv length_um $len holder $drv level 0 aggressor_slew_ps $as \
                err_mv [expr {$as == 20 ? $e : 0.5 * $e}]]
        }
    }
    return $out
}
test glitch-gate-1 {the glitch gate (25 mV): one net of three just past on each side is left out and named, just inside is kept} -body {
    set job [usfx::config::job]
    set lim [dict get $job gates glitch_peak_mv]
    lmap e [list [expr {$lim + 1e-6}] [expr {$lim - 1e-6}] [expr {-$lim - 1e-6}] [expr {-$lim + 1e-6}]] {
        lassign [usfx::flow::glitch_judge $job [dict create rows [jrows $e]]] rows left
        list [llength $rows] [lmap l $left {dict get $l id}]
    }
} -result {{4 left_out.glitch.pin_isobufsrc_8_430um.isobufsrc_8.q0} {6 {}} {4 left_out.glitch.pin_isobufsrc_8_430um.isobufsrc_8.q0} {6 {}}}

test glitch-gate-2 {the worst error of a left-out net is the larger by size, whichever aggressor slew comes first} -body {
    set job [usfx::config::job]
    set out {}
    foreach order {{20 100} {100 20}} {
        set rows {}
        foreach as $order {
            lappend rows [dict create driver lpflow_isobufsrc_8 length_um 430 holder lpflow_isobufsrc_8 level 1 \
                aggressor_slew_ps $as err_mv [expr {$as == 20 ? -40.0 : 30.0}]]
        }
        lassign [usfx::flow::glitch_judge $job [dict create rows $rows]] kept left
        lappend out [dict get [lindex $left 0] worst_mv]
    }
    set out
} -result {-40.0 -40.0}

test glitch-gate-3 {every row left out: the file is named as not written} -body {
    lassign [usfx::flow::glitch_judge [usfx::config::job] [dict create rows [lrange [jrows 30.0] 2 3]]] rows left
    list [llength $rows] [lmap l $left {dict get $l id}]
} -result {0 {left_out.glitch.pin_isobufsrc_8_430um.isobufsrc_8.q0 left_out.file.glitch.csv}}

# ---------------------------------------------------------------- the CI sample's runs
set J [::job]
source [file join $::usfx_root tests indep.tcl]
set G [dict get $J glitch]
proc grows {args} {
    lmap r [dict get $::G rows] {
        set ok 1
        foreach {k v} $args { if {[dict get $r $k] ne $v} { set ok 0 } }
        expr {$ok ? $r : [continue]}
    }
}

test glitch-job-1 {the CI sample's glitch runs: its driver-held net at 0 and 1 and its bleeder-held net at 0, at every aggressor slew of the job} -body {
    set as [lsort -real -unique [concat [dict get $J job aggressor_slews_ps] [dict get $J job heldout_aggressor_slews_ps]]]
    set out {}
    foreach {drv holder level} {lpflow_isobufsrc_1 lpflow_isobufsrc_1 0 lpflow_isobufsrc_1 lpflow_isobufsrc_1 1
                                lpflow_clkbufkapwr_4 lpflow_bleeder_1 0} {
        lappend out [lsort -real [lmap r [grows driver $drv holder $holder level $level] {dict get $r aggressor_slew_ps}]]
    }
    list [llength [dict get $G rows]] [expr {[lindex $out 0] eq $as && [lindex $out 1] eq $as && [lindex $out 2] eq $as}]
} -result {6 1}

test glitch-job-2 {each holder's table: one reference net per glitch_ref_um, none a length of the matrix, R_hold from the model's own inverse} -body {
    set lens [lmap n [dict get $J nets] {lindex $n 1}]
    set bad {}
    set pin [dict get $J pin_cap_ff]
    dict for {h byl} [dict get $G holders] {
        dict for {level rs} $byl {
            if {[lsort -real [lmap r $rs {dict get $r length_um}]] ne [lsort -real [dict get $J job glitch_ref_um]]} { lappend bad "$h $level lengths" }
            foreach r $rs {
                if {[dict get $r length_um] in $lens} { lappend bad "$h $level: [dict get $r length_um] um is a net" }
                set rc [usfx::glitch::net_rc [dict get $J perunit] [dict get $r length_um] $pin]
                set pk [usfx::glitch::rc_peak 1.8 [dict get $rc cc_ff] [dict get $rc cg_ff] \
                    [expr {[dict get $r r_hold_ohm] + 0.5 * [dict get $rc r_wire_ohm]}] \
                    [expr {[dict get $r aslew_wire_ps] / 0.6}]]
                if {abs($pk - [dict get $r peak_v]) > 1e-6} { lappend bad "$h $level [dict get $r length_um]: $pk" }
            }
        }
    }
    list [lsort [dict keys [dict get $G holders]]] $bad
} -result {{lpflow_bleeder_1 lpflow_isobufsrc_1} {}}

# The model evaluated here from the written files alone (glitch.csv, glitch_holders.csv):
# its own fixed-point solve of V = Vcs*(tau/T)*(1 - exp(-T/tau)), tau = (R(V) + Rw/2)*C.
proc own_model {pu pin row tab} {
    set L [dict get $row length_um]
    set cc [expr {$L * [dict get $pu cc_ff_per_um]}]
    set cg [expr {$L * [dict get $pu cg_ff_per_um] + $pin}]
    set rw [expr {$L * [dict get $pu r_ohm_per_um]}]
    set T [expr {[dict get $row aslew_wire_ps] * 100.0 / 60.0}]
    set v 0.1
    for {set i 0} {$i < 200} {incr i} {
        set r [lindex $tab 0 1]
        if {$v >= [lindex $tab end 0]} { set r [lindex $tab end 1] }
        for {set k 1} {$k < [llength $tab]} {incr k} {
            lassign [lindex $tab [expr {$k - 1}]] x0 y0
            lassign [lindex $tab $k] x1 y1
            if {$v > $x0 && $v <= $x1} { set r [expr {$y0 + ($y1 - $y0) * ($v - $x0) / ($x1 - $x0)}] }
        }
        set tau [expr {($r + $rw / 2.0) * ($cc + $cg) * 1e-3}]
        set vn [expr {1.8 * $cc / ($cc + $cg) * $tau / $T * (1 - exp(-$T / $tau))}]
        set v [expr {0.5 * ($v + $vn)}]
    }
    return $v
}
test glitch-job-3 {the written glitch model, evaluated here from glitch.csv and glitch_holders.csv alone, within 25 mV of every run (the gate) and within 0.5 mV of the file's own model} -body {
    set tabs [dict create]
    foreach h [::csv_list [dict get $J files glitch_holders]] {
        dict lappend tabs [list [dict get $h holder] [dict get $h level]] [list [dict get $h peak_v] [dict get $h r_hold_ohm]]
    }
    set bad {}
    set n 0
    foreach r [::csv_list [dict get $J files glitch]] {
        incr n
        set m [own_model [dict get $J perunit] [dict get $J pin_cap_ff] $r [lsort -real -index 0 [dict get $tabs [list [dict get $r holder] [dict get $r level]]]]]
        if {abs($m - [dict get $r worst_peak_v]) > 0.025} { lappend bad "[dict get $r holder] [dict get $r length_um]: gate" }
        if {abs($m - [dict get $r model_v]) > 0.0005} { lappend bad "[dict get $r holder] [dict get $r length_um]: [format %.4f $m] against [dict get $r model_v]" }
    }
    list $n $bad [dict get $J figures glitch.peak pass]
} -result {6 {} 1}

test glitch-job-4 {the verdicts: each row's against the receiver's threshold, recomputed here; the bleeder-held 485 um net fails, the driver-held one passes; the switch-factor table carries the net's worst quiet glitch and verdict} -body {
    set th [dict get $J receiver threshold_v]
    set bad {}
    foreach r [dict get $G rows] {
        set low [expr {[dict get $r level] ? 1.8 - [dict get $r peak_v] : [dict get $r peak_v]}]
        set f [expr {[dict get $r level] ? $low < $th : $low > $th}]
        if {($f ? "fail" : "pass") ne [dict get $r verdict]} { lappend bad [dict get $r holder]/[dict get $r level] }
    }
    set base [dict get $J job base_topology]
    set sf [lmap x [::csv_list [dict get $J files switch_factors]] {
        expr {[dict get $x driver] eq "lpflow_isobufsrc_1" && [dict get $x topology] eq $base ? "[dict get $x noise] [expr {[dict get $x glitch_peak_v] > 0.5}]" : [continue]}
    }]
    # The other drivers' nets and every other topology's: no quiet run, no verdict.
    set others [lsort -unique [lmap x [::csv_list [dict get $J files switch_factors]] {
        expr {[dict get $x driver] ne "lpflow_isobufsrc_1" || [dict get $x topology] ne $base ? "[dict get $x noise]/[dict get $x glitch_peak_v]" : [continue]}
    }]]
    list $bad [lsort -unique [lmap r [grows holder lpflow_bleeder_1] {dict get $r verdict}]] \
        [lsort -unique [lmap r [grows holder lpflow_isobufsrc_1] {dict get $r verdict}]] [lsort -unique $sf] $others
} -result {{} fail pass {{pass 1}} /}

test glitch-job-5 {the repair of the failing net: a shorter length the bleeder keeps below the threshold, the next one above it, and the driver that keeps the net's own length below} -body {
    set th [dict get $J receiver threshold_v]
    set f [lindex [dict get $G fixes] 0]
    list [llength [dict get $G fixes]] [dict get $f holder] \
        [expr {[dict get $f safe_um] > 0 && [dict get $f safe_um] < [dict get $f unsafe_um] && [dict get $f unsafe_um] <= 485}] \
        [expr {[dict get $f unsafe_um] - [dict get $f safe_um] <= 485.0 / 2 ** [dict get $J job fix_rounds] + 1}] \
        [expr {[dict get $f safe_peak_v] < $th && [dict get $f unsafe_peak_v] > $th}] \
        [lmap h [dict get $f holders] {list [lindex $h 0] [lindex $h 2]}]
} -result {1 lpflow_bleeder_1 1 1 1 {{lpflow_isobufsrc_1 pass}}}

test glitch-job-6 {the report gives the noise verdict before the switch factors, and the left-out glitch nets (none here) would stand in section 11} -body {
    set t [readfile [dict get $J files report]]
    set a [string first "0. Noise on quiet victims" $t]
    set b [string first "FAILS NOISE" $t]
    set c [string first "1. Switch factors" $t]
    list [expr {$a >= 0 && $a < $b && $b < $c}] [regexp {glitch\.peak\s+met} $t]
} -result {1 1}

# glitch_figure on copies of the job's written files, one thing changed in each.
proc figure_on {edit_g edit_h} {
    set dir [file join [tcltest::temporaryDirectory] glitch_fig]
    file mkdir $dir
    set g [file join $dir glitch.csv]
    set h [file join $dir glitch_holders.csv]
    foreach {src dst edit} [list [dict get $::J files glitch] $g $edit_g [dict get $::J files glitch_holders] $h $edit_h] {
        set lines [split [string trim [readfile $src]] \n]
        set lines [apply [list {lines} $edit] $lines]
        set fh [open $dst w]; puts $fh [join $lines \n]; close $fh
    }
    set r [usfx::flow::glitch_figure [dict get $::J job] [dict get $::J perunit] [dict get $::J pin_cap_ff] \
        [dict get $::J thresholds] $g $h]
    file delete -force $dir
    return $r
}
# A line of a CSV with one column's cell replaced.
proc set_cell {lines row col value} {
    set head [split [lindex $lines 0] ,]
    set i [lsearch -exact $head $col]
    set cells [split [lindex $lines $row] ,]
    lset cells $i $value
    lset lines $row [join $cells ,]
    return $lines
}
test glitch-figure-1 {the gate on the written files: as written it passes; one row's peak moved just past 25 mV either way fails naming that row alone, just inside passes} -body {
    set out [list [dict get [figure_on {set lines} {set lines}] pass]]
    # The model of the second row as the gate evaluates it from the files.
    set row [lindex [::csv_list [dict get $J files glitch]] 1]
    set tab {}
    foreach h [::csv_list [dict get $J files glitch_holders]] {
        if {[dict get $h holder] eq [dict get $row holder] && [dict get $h level] == [dict get $row level]} {
            lappend tab [list [dict get $h peak_v] [dict get $h r_hold_ohm]]
        }
    }
    set m [usfx::glitch::model_peak 1.8 [usfx::glitch::net_rc [dict get $J perunit] [dict get $row length_um] [dict get $J pin_cap_ff]] \
        [lsort -real -index 0 $tab] [usfx::measure::full_ramp_ps [dict get $J thresholds] [dict get $row aslew_wire_ps]]]
    foreach d {0.02501 0.02499 -0.02501 -0.02499} {
        set f [figure_on "set_cell \$lines 2 worst_peak_v [format %.7f [expr {$m - $d}]]" {set lines}]
        lappend out [dict get $f pass] [llength [split [dict get $f detail] {;}]]
    }
    set out
} -result {1 0 1 1 1 0 1 1 1}

test glitch-figure-2 {garbled or missing input fails the gate, never passes: a non-numeric peak, a holder with no table, no row, no file} -body {
    set a [catch {figure_on {set_cell $lines 1 worst_peak_v x} {set lines}} m]
    set b [dict get [figure_on {set lines} {lmap l $lines {expr {[string match lpflow_bleeder_1,* $l] ? [continue] : $l}}}] pass]
    set c [dict get [figure_on {lrange $lines 0 0} {set lines}] pass]
    set d [catch {usfx::flow::glitch_figure [dict get $J job] [dict get $J perunit] [dict get $J pin_cap_ff] \
        [dict get $J thresholds] /nonexistent/glitch.csv [dict get $J files glitch_holders]} m2]
    list $a [string match "*worst_peak_v \"x\" is not a number*" $m] $b $c $d $m2
} -result {1 1 0 0 1 {cannot read glitch.csv}}

# The test's own deck of a quiet victim (tests/indep.tcl's instances, models and wire
# values): the holder on n0, the aggressor's edge toward the other rail with its 50% at
# the job's vin_t50_ps; the peak deviation at the receiver pin and the aggressor's
# 20-80% transition at its receiver pin.
proc quiet_deck {holder level len as} {
    set pu [::indep::pu]
    set n [::indep::cfg segments]
    set agg [::indep::cfg aggressor_driver]
    set rcv [::indep::cfg receiver]
    set vdd $::indep::vdd_v
    set t [::indep::head "glitch replay: $holder at $level, $len um" [list $holder $agg $rcv]]
    append t "Vdd vdd 0 $vdd\nVin vin 0 [expr {$level ? $vdd : 0}]\n"
    if {$holder eq [::indep::cfg weak_hold]} {
        append t [::indep::inst Xhold $holder {VPWR n0 SHORT vdd}] \n
    } else {
        append t [::indep::inst Xhold $holder {A vin X n0}] \n
    }
    append t [::indep::inst Xrcv $rcv [list D n$n Q q]] \n
    lassign [::indep::ramp [::indep::cfg vin_t50_ps] $as] ta0 ta1
    lassign [expr {$level ? [list $vdd 0] : [list 0 $vdd]}] af at
    append t "Vagg ain 0 PWL(0 $af $ta0 $af $ta1 $at)\n"
    append t [::indep::inst Xadrv $agg {A ain X m0}] \n
    append t [::indep::inst Xarcv $rcv [list D m$n Q mq]] \n
    set rs [expr {$len * [dict get $pu r_ohm_per_um] / $n}]
    set cg [expr {$len * [dict get $pu cg_ff_per_um] / $n}]
    set cc [expr {$len * [dict get $pu cc_ff_per_um] / $n}]
    foreach i [::indep::iota 1 $n] { append t "Rv$i n[expr {$i - 1}] n$i $rs\nRa$i m[expr {$i - 1}] m$i $rs\n" }
    foreach i [::indep::iota 0 $n] {
        set k [expr {$i == 0 || $i == $n ? 0.5 : 1.0}]
        append t "Cgv$i n$i 0 [expr {$k * $cg}]f\nCga$i m$i 0 [expr {$k * $cg}]f\nCc$i n$i m$i [expr {$k * $cc}]f\n"
    }
    set stop [expr {int([::indep::cfg vin_t50_ps] + 2000 + 40.0 * $len * ([dict get $pu cg_ff_per_um] + [dict get $pu cc_ff_per_um])) + 1}]
    lassign [expr {$level ? [list FALL 1.44 0.36] : [list RISE 0.36 1.44]}] E a b
    append t ".control\nset num_threads=1\ntran 1p ${stop}p 0 1p\n"
    append t "meas tran pk [expr {$level ? "MIN" : "MAX"}] v(n$n)\n"
    append t "meas tran as TRIG v(m$n) VAL=$a $E=LAST TARG v(m$n) VAL=$b $E=LAST\nquit\n.endc\n.end\n"
    set dir [file join $::indep::scratch glitch_[::indep::short $holder]_${level}_$len]
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"; close $fh
    set fh [open [file join $dir deck.cir] w]; puts -nonewline $fh $t; close $fh
    set log [exec sh -c {cd "$1" && ngspice -b deck.cir 2>&1} sh $dir]
    if {[regexp -nocase -line {^.*(error|failed|aborted|singular).*$} $log line]} { error "$dir: ngspice said \"$line\"" }
    if {![regexp -line {^pk\s+=\s+(\S+)} $log -> pk] || ![regexp -line {^as\s+=\s+(\S+)} $log -> asw]} {
        error "$dir: no meas in the log"
    }
    list [expr {$level ? $vdd - $pk : $pk}] [expr {$asw * 1e12}]
}
test glitch-indep-1 {each kind of glitch row replayed by the test's own deck (1 ps step): the peak within 2 mV, the aggressor's edge at the wire within 1 ps} -body {
    set bad {}
    foreach {holder level} {lpflow_isobufsrc_1 0 lpflow_isobufsrc_1 1 lpflow_bleeder_1 0} {
        set r [lindex [grows holder $holder level $level aggressor_slew_ps 20.0] 0]
        if {$r eq ""} { set r [lindex [grows holder $holder level $level] 0] }
        lassign [quiet_deck $holder $level [dict get $r length_um] [dict get $r aggressor_slew_ps]] pk asw
        if {abs($pk - [dict get $r peak_v]) > 0.002} { lappend bad "$holder $level peak: job [dict get $r peak_v], here $pk" }
        if {abs($asw - [dict get $r aslew_wire_ps]) > 1.0} { lappend bad "$holder $level edge: job [dict get $r aslew_wire_ps], here $asw" }
    }
    set bad
} -cleanup {
    file delete -force $::indep::scratch
} -result {}

test glitch-indep-2 {the repair's runs replayed by the test's own deck (within 2 mV): the bleeder at the safe length and at the next one (glitch-job-5 holds them to either side of the threshold), and the driver that holds the net's own length below it} -body {
    set th [dict get $J receiver threshold_v]
    set f [lindex [dict get $G fixes] 0]
    set as [dict get $f aggressor_slew_ps]
    lassign [quiet_deck [dict get $f holder] [dict get $f level] [dict get $f safe_um] $as] a
    lassign [quiet_deck [dict get $f holder] [dict get $f level] [dict get $f unsafe_um] $as] b
    lassign [quiet_deck [lindex [dict get $f holders] 0 0] [dict get $f level] [dict get $f length_um] $as] c
    list [expr {abs($a - [dict get $f safe_peak_v]) <= 0.002}] [expr {abs($b - [dict get $f unsafe_peak_v]) <= 0.002}] \
        [expr {abs($c - [lindex [dict get $f holders] 0 1]) <= 0.002 && $c < $th}]
} -cleanup {
    file delete -force $::indep::scratch
} -result {1 1 1}

cleanupTests
