# spice-ngspice.test -- the ngspice runner: block points, control text, load sharing, log and
# waveform parsing, kept points' keys and progress lines (pure), and small real runs of an
# RC deck (tests/cases/rc.sp.tpl).
source [file join [file dirname [info script]] common.tcl]
package require usfx::ngspice

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-ngspice-[pid]]

# The error code and message of a script that must fail.
proc ng_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
# A block that sweeps parameter a over 1..n (fixed b).
proc ng_block {n} {
    set vals {}
    for {set i 1} {$i <= $n} {incr i} { lappend vals $i }
    dict create fixed {b 0} sweep [list [list a $vals]] tstep_ps 10 tstop_ps 1000
}

# ---------------------------------------------------------------- block_points

test ngspice-points-1 {nested loops: the first swept parameter outermost; fixed first,
        then swept, then key} -body {
    usfx::ngspice::block_points {fixed {c 7} sweep {{a {1 2}} {b {3 4 5}}} tstep_ps 10 tstop_ps 100}
} -result {{c 7 a 1 b 3 key {1 3}} {c 7 a 1 b 4 key {1 4}} {c 7 a 1 b 5 key {1 5}} {c 7 a 2 b 3 key {2 3}} {c 7 a 2 b 4 key {2 4}} {c 7 a 2 b 5 key {2 5}}}

test ngspice-points-2 {a block without sweep is one point with an empty key} -body {
    usfx::ngspice::block_points {fixed {a 1 b 2} sweep {} tstep_ps 10 tstop_ps 100}
} -result {{a 1 b 2 key {}}}

test ngspice-points-3 {swept values are kept as written (they name the point in the log)} -body {
    lmap p [usfx::ngspice::block_points {fixed {} sweep {{o {-12.5 0.0 1e2}}} tstep_ps 1 tstop_ps 2}] {
        dict get $p key
    }
} -result {-12.5 0.0 1e2}

test ngspice-points-4 {point_name: the parameters without the key} -body {
    usfx::ngspice::point_name {c 7 a 1 b 3 key {1 3}}
} -result {c=7 a=1 b=3}

# ---------------------------------------------------------------- spiceinit, control_text

test ngspice-spiceinit-1 {one thread per ngspice run} -body {
    regexp -line {^set num_threads=1$} [usfx::ngspice::spiceinit]
} -result 1

test ngspice-control-1 {the control text of one block with two sweeps} -body {
    usfx::ngspice::control_text [list [list 4 {fixed {c 1} sweep {{a {1 2}} {b {3 4}}} tstep_ps 10 tstop_ps 2000}]] \
        {a b c} {x y} {{m1 {WHEN v(x)=0.5 RISE=1}}}
} -result {set wr_singlescale
set wr_vecnames
option numdgt=9
* block 4
foreach pa 1 2
 foreach pb 3 4
  echo USFX_BEGIN b4 $pa $pb
  alterparam c=1
  alterparam a=$pa
  alterparam b=$pb
  reset
  tran 10p 2005.0p 0 10p
  meas tran m1 WHEN v(x)=0.5 RISE=1
  wrdata wave+b4+$pa+$pb v(x) v(y)
  echo USFX_END b4 $pa $pb
  destroy all
 end
end
quit
}

test ngspice-control-2 {a block without sweep: no loop, tag b0} -body {
    usfx::ngspice::control_text [list [list 0 {fixed {a 1} sweep {} tstep_ps 5 tstop_ps 50}]] {a} {x} {}
} -result {set wr_singlescale
set wr_vecnames
option numdgt=9
* block 0
echo USFX_BEGIN b0
alterparam a=1
reset
tran 5p 52.5p 0 5p
wrdata wave+b0 v(x)
echo USFX_END b0
destroy all
quit
}

test ngspice-control-3 {a parameter set twice (fixed and swept)} -body {
    ng_error { usfx::ngspice::control_text [list [list 3 {fixed {a 1 b 2} sweep {{a {1 2}}} tstep_ps 1 tstop_ps 2}]] {a b} {x} {} }
} -result {{USFX SPICE} {block 3: parameter a must be set exactly once}}

test ngspice-control-4 {a parameter swept twice} -body {
    ng_error { usfx::ngspice::control_text [list [list 3 {fixed {b 2} sweep {{a {1 2}} {a {3}}} tstep_ps 1 tstop_ps 2}]] {a b} {x} {} }
} -result {{USFX SPICE} {block 3: parameter a must be set exactly once}}

test ngspice-control-5 {a parameter not set} -body {
    ng_error { usfx::ngspice::control_text [list [list 3 {fixed {a 1} sweep {} tstep_ps 1 tstop_ps 2}]] {a b} {x} {} }
} -result {{USFX SPICE} {block 3: parameter b must be set exactly once}}

test ngspice-control-6 {a parameter the deck does not know} -body {
    ng_error { usfx::ngspice::control_text [list [list 3 {fixed {a 1 z 2} sweep {} tstep_ps 1 tstop_ps 2}]] {a} {x} {} }
} -result {{USFX SPICE} {block 3: unknown parameter z}}

test ngspice-control-7 {more than four sweeps} -body {
    ng_error { usfx::ngspice::control_text [list [list 3 {fixed {} sweep {{a 1} {b 1} {c 1} {d 1} {e 1}} tstep_ps 1 tstop_ps 2}]] {a b c d e} {x} {} }
} -result {{USFX SPICE} {block 3: sweeps 5 parameters, at most 4}}

test ngspice-control-8 {four sweeps are allowed (loop variables pa..pd)} -body {
    set t [usfx::ngspice::control_text [list [list 0 {fixed {} sweep {{a 1} {b 2} {c 3} {d 4}} tstep_ps 1 tstop_ps 2}]] {a b c d} {x} {}]
    regexp -line {^   foreach pd 4$} $t
} -result 1

test ngspice-control-9 {a fixed value that is not a number: the message} -body {
    usfx::ngspice::control_text [list [list 3 {fixed {a x} sweep {} tstep_ps 1 tstop_ps 2}]] {a} {x} {}
} -returnCodes error -result {block 3: a: not a number: "x"}

test ngspice-control-10 {a swept value that is not a number: the message} -body {
    usfx::ngspice::control_text [list [list 3 {fixed {} sweep {{a {1 2x}}} tstep_ps 1 tstop_ps 2}]] {a} {x} {}
} -returnCodes error -result {block 3: a: not a number: "2x"}

test ngspice-control-11 {a value that is not a number is a {USFX SPICE} error, as documented} -body {
    ng_error { usfx::ngspice::control_text [list [list 3 {fixed {} sweep {{a {1 2x}}} tstep_ps 1 tstop_ps 2}]] {a} {x} {} }
} -result {{USFX SPICE} {block 3: a: not a number: "2x"}}

# ---------------------------------------------------------------- assign

test ngspice-assign-1 {largest first onto the least loaded: 6+3 and 4+3+2 points} -body {
    set blocks [lmap n {2 6 3 3 4} {ng_block $n}]
    set plan [usfx::ngspice::assign $blocks 2]
    lmap w $plan {
        set n 0
        foreach ib $w { incr n [llength [usfx::ngspice::block_points [lindex $ib 1]]] }
        list [lmap ib $w {lindex $ib 0}] $n
    }
} -result {{{1 3} 9} {{0 2 4} 9}}

test ngspice-assign-2 {every block once, with its own dict} -body {
    set blocks [lmap n {5 1 2 2 1 3} {ng_block $n}]
    set plan [usfx::ngspice::assign $blocks 3]
    set seen {}
    foreach w $plan {
        foreach ib $w {
            lassign $ib i b
            if {$b ne [lindex $blocks $i]} { error "block $i changed" }
            lappend seen $i
        }
    }
    list [lsort -integer $seen] [lmap w $plan {
        tcl::mathop::+ {*}[lmap ib $w {llength [usfx::ngspice::block_points [lindex $ib 1]]}]
    }]
} -result {{0 1 2 3 4 5} {5 5 4}}

test ngspice-assign-3 {more workers than blocks: only workers with work} -body {
    llength [usfx::ngspice::assign [lmap n {3 1} {ng_block $n}] 4]
} -result 2

test ngspice-assign-5 {blocks weigh by points times time steps: one long run against many short ones} -body {
    set long [dict create fixed {b 0} sweep {{a {1 2}}} tstep_ps 10 tstop_ps 20000]
    set blocks [list $long {*}[lmap n {5 5 5} {ng_block $n}]]
    lmap w [usfx::ngspice::assign $blocks 2] {lmap ib $w {lindex $ib 0}}
} -result {0 {1 2 3}}

test ngspice-assign-4 {one worker takes every block, in index order} -body {
    lmap ib [lindex [usfx::ngspice::assign [lmap n {1 4 2} {ng_block $n}] 1] 0] {lindex $ib 0}
} -result {0 1 2}

# ---------------------------------------------------------------- parse_log

set ::ng_blocks [list [list 0 {fixed {c 1} sweep {{a {1 2}}} tstep_ps 10 tstop_ps 100}]]
# One point's section of a log, with extra lines inside.
proc ng_section {a extra {end 1}} {
    set s "Reset re-loads circuit * t\nUSFX_BEGIN b0 $a\nDoing analysis at TEMP = 27.000000\n"
    append s "No. of Data Rows : 214\n"
    foreach line $extra { append s $line\n }
    append s "tb                  =  ${a}.5e-10\n"
    if {$end} { append s "USFX_END b0 $a\n" }
    return $s
}

test ngspice-log-1 {a good log: every point with its meas} -body {
    usfx::ngspice::parse_log "[ng_section 1 {}][ng_section 2 {}]quit\n" w0/deck.cir $::ng_blocks {tb}
} -result {{b0 1} {meas {tb 1.5e-10}} {b0 2} {meas {tb 2.5e-10}}}

test ngspice-log-2 {blocks without meas: empty meas dicts} -body {
    usfx::ngspice::parse_log "[ng_section 1 {}][ng_section 2 {}]" w0/deck.cir $::ng_blocks {}
} -result {{b0 1} {meas {}} {b0 2} {meas {}}}

test ngspice-log-3 {a point that did not run} -body {
    ng_error { usfx::ngspice::parse_log [ng_section 1 {}] w0/deck.cir $::ng_blocks {tb} }
} -result {{USFX SPICE} {point c=1 a=2: did not run (deck w0/deck.cir)}}

test ngspice-log-4 {a point that did not finish (log ends inside it)} -body {
    ng_error { usfx::ngspice::parse_log "[ng_section 1 {}][ng_section 2 {} 0]" w0/deck.cir $::ng_blocks {tb} }
} -result {{USFX SPICE} {point c=1 a=2: did not finish (deck w0/deck.cir)}}

test ngspice-log-5 {a point that did not finish (the next one began)} -body {
    ng_error { usfx::ngspice::parse_log "[ng_section 1 {} 0][ng_section 2 {}]" w0/deck.cir $::ng_blocks {tb} }
} -result {{USFX SPICE} {point c=1 a=1: did not finish (deck w0/deck.cir)}}

test ngspice-log-6 {an end marker for another point} -body {
    ng_error { usfx::ngspice::parse_log "USFX_BEGIN b0 1\nUSFX_END b0 2\n" w0/deck.cir $::ng_blocks {tb} }
} -result {{USFX SPICE} {w0/deck.cir: log out of order at USFX_END b0 2}}

test ngspice-log-7 {a meas that did not appear} -body {
    ng_error { usfx::ngspice::parse_log "[ng_section 1 {}][ng_section 2 {}]" w0/deck.cir $::ng_blocks {tb tc} }
} -result {{USFX SPICE} {point c=1 a=1: meas tc did not appear (deck w0/deck.cir)}}

test ngspice-log-8 {a meas that is not a number} -body {
    ng_error { usfx::ngspice::parse_log "[ng_section 1 {{tc                  =  none}}][ng_section 2 {}]" w0/deck.cir $::ng_blocks {tb tc} }
} -result {{USFX SPICE} {point c=1 a=1: meas tc gave "none" (deck w0/deck.cir)}}

test ngspice-log-9 {a meas of nan is not a number} -body {
    ng_error { usfx::ngspice::parse_log "[ng_section 1 {{tc                  =  nan}}][ng_section 2 {{tc = 1e-9}}]" w0/deck.cir $::ng_blocks {tb tc} }
} -result {{USFX SPICE} {point c=1 a=1: meas tc gave "nan" (deck w0/deck.cir)}}

# Each bad pattern condemns the point whose section it is in, and only that one.
set ::ng_bad {
    error   {Error: measure  tb  when(WHEN) : out of interval}
    failed  {meas tran tb when v(b)=5 rise=1 failed!}
    step    {doAnalyses: TRAN:  Timestep too small; time = 5.2e-11, timestep = 1.25e-22: trouble with node "v3"}
    aborted {tran simulation(s) aborted}
    singular {singular matrix:  check nodes v1 and v1}
    rows0   {No. of Data Rows : 0}
    warning {Warning: v(zz): no such vector}
}
set i 0
foreach {kind line} $::ng_bad {
    incr i
    test ngspice-log-bad-$i "a $kind line in the second point" -body {
        ng_error { usfx::ngspice::parse_log "[ng_section 1 {}][ng_section 2 [list $line]]" w0/deck.cir $::ng_blocks {tb} }
    } -result [list {USFX SPICE} "point c=1 a=2: ngspice said \"$line\" (deck w0/deck.cir)"]
}

test ngspice-log-bad-upper {patterns ignore case} -body {
    ng_error { usfx::ngspice::parse_log "[ng_section 1 {{  ERROR: x}}][ng_section 2 {}]" w0/deck.cir $::ng_blocks {tb} }
} -result {{USFX SPICE} {point c=1 a=1: ngspice said "ERROR: x" (deck w0/deck.cir)}}

test ngspice-log-outside {bad lines outside every section do not condemn a point} -body {
    dict keys [usfx::ngspice::parse_log "Warning: model check\nError: x\n[ng_section 1 {}][ng_section 2 {}]Error: after\n" w0/deck.cir $::ng_blocks {tb}]
} -result {{b0 1} {b0 2}}

test ngspice-log-words {words that only contain the patterns do not condemn a point} -body {
    dict keys [usfx::ngspice::parse_log "[ng_section 1 {{No. of Data Rows : 1001} {errors_ps = 3}}][ng_section 2 {}]" w0/deck.cir $::ng_blocks {tb}]
} -result {{b0 1} {b0 2}}

# ngspice 45's end-of-run artifact: "Timestep too small" at (or past) the point's tstop_ps
# (100 ps in ng_blocks), then "simulation(s) aborted"; dropped there, condemning earlier.
test ngspice-log-end-1 {the artifact at tstop is not a failure; the same lines 0.1 ps earlier are} -body {
    set at {{doAnalyses: TRAN:  Timestep too small; time = 1.0e-10, timestep = 1.25e-24: trouble with node "v"} {tran simulation(s) aborted}}
    set early {{doAnalyses: TRAN:  Timestep too small; time = 9.99e-11, timestep = 1.25e-24: trouble with node "v"} {tran simulation(s) aborted}}
    list [dict keys [usfx::ngspice::parse_log "[ng_section 1 $at][ng_section 2 {}]" w0/deck.cir $::ng_blocks {tb}]] \
        [ng_error { usfx::ngspice::parse_log "[ng_section 1 $early][ng_section 2 {}]" w0/deck.cir $::ng_blocks {tb} }]
} -result {{{b0 1} {b0 2}} {{USFX SPICE} {point c=1 a=1: ngspice said "doAnalyses: TRAN:  Timestep too small; time = 9.99e-11, timestep = 1.25e-24: trouble with node "v"" (deck w0/deck.cir)}}}
test ngspice-log-end-2 {an abort without the artifact before it still condemns the point} -body {
    ng_error { usfx::ngspice::parse_log "[ng_section 1 {{tran simulation(s) aborted}}][ng_section 2 {}]" w0/deck.cir $::ng_blocks {tb} }
} -result {{USFX SPICE} {point c=1 a=1: ngspice said "tran simulation(s) aborted" (deck w0/deck.cir)}}

# ---------------------------------------------------------------- parse_wave
test ngspice-wave-7 {rows past until_ps are not read (a repeated time in the half step past tstop)} -body {
    set w [usfx::ngspice::parse_wave "time v(a)\n0 0\n1.0000000000000001e-11 1\n1.5e-11 2\n1.5e-11 2\n" {a} w 10]
    concat [dict keys $w] [dict get $w time_ps] [dict get $w a]
} -match approx -result {time_ps a 0.0 10.0 0.0 1.0}
test ngspice-wave-8 {a row 2 fs past until_ps is not read} -body {
    usfx::ngspice::parse_wave "time v(a)\n0 0\n1e-11 1\n1.0002e-11 2\n" {a} w 10
} -match approx -result {time_ps {0.0 10.0} a {0.0 1.0}}

test ngspice-wave-1 {a wrdata file: times in ps, one list per probe} -body {
    usfx::ngspice::parse_wave " time  v(a)  v(b) \n 0.000000000e+00 0.0 0.0 \n 1.0e-11 0.5 0.25\n 2.5e-11 1.0 0.75\n" {a b} w
} -match approx -result {time_ps {0.0 10.0 25.0} a {0.0 0.5 1.0} b {0.0 0.25 0.75}}

test ngspice-wave-2 {a header that does not match the probes} -body {
    ng_error { usfx::ngspice::parse_wave "time v(a) v(c)\n0 0 0\n1e-12 1 1\n" {a b} "point x=1 (deck d)" }
} -result {{USFX SPICE} {point x=1 (deck d): waveform header "time v(a) v(c)" is not "time v(a) v(b)"}}

test ngspice-wave-3 {a header with the probes in another order} -body {
    ng_error { usfx::ngspice::parse_wave "time v(b) v(a)\n0 0 0\n1e-12 1 1\n" {a b} w }
} -result {{USFX SPICE} {w: waveform header "time v(b) v(a)" is not "time v(a) v(b)"}}

test ngspice-wave-4 {a ragged row} -body {
    ng_error { usfx::ngspice::parse_wave "time v(a) v(b)\n0 0 0\n1e-12 1\n" {a b} w }
} -result {{USFX SPICE} {w: waveform row has 2 values, not 3}}

test ngspice-wave-5 {no data rows} -body {
    ng_error { usfx::ngspice::parse_wave "time v(a) v(b)\n" {a b} w }
} -result {{USFX SPICE} {w: waveform has no data rows}}

test ngspice-wave-6 {one data row is not a waveform} -body {
    ng_error { usfx::ngspice::parse_wave "time v(a)\n0 0\n" {a} w }
} -result {{USFX SPICE} {w: waveform has no data rows}}

# ---------------------------------------------------------------- real runs (RC deck)

proc ng_rc_template {} {
    set fh [open [file join $::usfx_root tests cases rc.sp.tpl]]
    set text [read $fh]
    close $fh
    return $text
}
# 50% crossing (ps) of an RC low-pass driven by a 0->1 ramp over 100..200 ps, tau in ps.
proc ng_rc_t50 {tau} {
    set v [list apply {{tau t} {
        if {$t <= 100.0} { return 0.0 }
        set u [expr {min($t, 200.0) - 100.0}]
        set vr [expr {($u - $tau * (1 - exp(-$u / $tau))) / 100.0}]
        if {$t <= 200.0} { return $vr }
        return [expr {1.0 - (1.0 - $vr) * exp(-($t - 200.0) / $tau)}]
    }} $tau]
    set lo 100.0
    set hi 5000.0
    for {set i 0} {$i < 60} {incr i} {
        set m [expr {0.5 * ($lo + $hi)}]
        if {[{*}$v $m] < 0.5} { set lo $m } else { set hi $m }
    }
    return $lo
}
# Block 0 (2 points) and block 1 (4 points, a negative and a decimal swept value); with two
# workers block 1 goes to w0 and block 0 to w1.
proc ng_rc_blocks {r_big} {
    list [dict create fixed {c_ff 100 dr_ohm 0} sweep [list [list r_ohm [list 1000 $r_big]]] \
              tstep_ps 10 tstop_ps 2000] \
         {fixed {r_ohm 500} sweep {{c_ff {50.0 200}} {dr_ohm {-250 0}}} tstep_ps 10 tstop_ps 2000}
}

# ---------------------------------------------------------------- kept points: keys, progress (pure)

test ngspice-key-1 {a point's key is the same in its swept block and as a block of its own, and changes with a parameter value, the time step, the stop, the probes, the meas and the deck} -body {
    set b {fixed {c_ff 100 dr_ohm 0} sweep {{r_ohm {1000 2000}}} tstep_ps 10 tstop_ps 2000}
    set p [lindex [usfx::ngspice::block_points $b] 1]
    set one [usfx::ngspice::Single $b $p]
    set q [lindex [usfx::ngspice::block_points $one] 0]
    set d [usfx::ngspice::deck_digest rc.sp.tpl [ng_rc_template] {TITLE k VHI_V 1}]
    set d2 [usfx::ngspice::deck_digest rc.sp.tpl [ng_rc_template] {TITLE k VHI_V 1.5}]
    set prm {r_ohm dr_ohm c_ff}
    set m {{tb {WHEN v(b)=0.5 RISE=1}}}
    set k [usfx::ngspice::point_key $d $b $p $prm {a b} $m]
    set others [list \
        [usfx::ngspice::point_key $d $b [lindex [usfx::ngspice::block_points $b] 0] $prm {a b} $m] \
        [usfx::ngspice::point_key $d [dict replace $b tstep_ps 5] $p $prm {a b} $m] \
        [usfx::ngspice::point_key $d [dict replace $b tstop_ps 3000] $p $prm {a b} $m] \
        [usfx::ngspice::point_key $d $b $p $prm {b} $m] \
        [usfx::ngspice::point_key $d $b $p $prm {a b} {}] \
        [usfx::ngspice::point_key $d2 $b $p $prm {a b} $m]]
    list [expr {$k eq [usfx::ngspice::point_key $d $one $q $prm {a b} $m]}] [regexp {^[0-9a-f]{40}$} $k] \
        [llength [lsort -unique [concat [list $k] $others]]]
} -result {1 1 7}

test ngspice-key-2 {a deck's digest follows the contents of the files it includes (same path), and a file it cannot read counts as its path} -setup {
    file mkdir $::scratch
} -body {
    set f [file join $::scratch inc.sp]
    set tpl "* t\n.include \"{{NET}}\"\n.control\n{{CONTROL}}\n.endc\n.end\n"
    set fh [open $f w]; puts $fh "R1 a b 1k"; close $fh
    file mtime $f 1000000000
    set d1 [usfx::ngspice::deck_digest t $tpl [list NET $f]]
    set fh [open $f w]; puts $fh "R1 a b 2k"; close $fh
    file mtime $f 1000000100
    set d2 [usfx::ngspice::deck_digest t $tpl [list NET $f]]
    set d3 [usfx::ngspice::deck_digest t $tpl [list NET $f]]
    set d4 [usfx::ngspice::deck_digest t $tpl [list NET [file join $::scratch none.sp]]]
    list [expr {$d1 ne $d2}] [expr {$d2 eq $d3}] [expr {$d4 ne $d2}]
} -result {1 1 1}

test ngspice-key-3 {an included netlist with the same elements in another order under other names (as Magic writes one cell from one extraction to the next) keeps the deck's digest; a changed value, node or continuation changes it} -setup {
    file mkdir $::scratch
} -body {
    set tpl "* t\n.include \"{{NET}}\"\n.control\n{{CONTROL}}\n.endc\n.end\n"
    set out {}
    set i 0
    foreach text {
        ".subckt c A X\nC0 X VGND 0.17f\nC1 A X 0.04f\nR0 A X.t1 10\n+ m=1\n.ends\n"
        ".subckt c A X\nC0 A X 0.04f\nC1 X VGND 0.17f\nR5 A X.t1 10 m=1\n.ends\n"
        ".subckt c A X\nC0 A X 0.05f\nC1 X VGND 0.17f\nR5 A X.t1 10 m=1\n.ends\n"
        ".subckt c A X\nC0 A X 0.04f\nC1 X VPWR 0.17f\nR5 A X.t1 10 m=1\n.ends\n"
        ".subckt c A X\nC0 A X 0.04f\nC1 X VGND 0.17f\nR5 A X.t1 10 m=2\n.ends\n"
    } {
        set f [file join $::scratch canon[incr i].sp]
        set fh [open $f w]; puts -nonewline $fh $text; close $fh
        lappend out [usfx::ngspice::deck_digest t [string map [list {{{NET}}} $f] $tpl] {}]
    }
    # The path is part of the deck's text: compare the included files' parts alone.
    set parts [lmap f [lsort [glob -directory $::scratch canon*.sp]] {
        set fh [open $f]; set t [read $fh]; close $fh
        sha1::sha1 -hex [usfx::ngspice::Canonical $t]
    }]
    list [expr {[lindex $parts 0] eq [lindex $parts 1]}] [llength [lsort -unique $parts]] \
        [llength [lsort -unique $out]]
} -result {1 4 5}

# The progress lines of a sweep of total points, done counted one by one from kept.
proc ng_said {total kept} {
    set f [file join $::scratch said.txt]
    file mkdir $::scratch
    set fh [open $f w]
    set prev [usfx::ngspice::progress $fh]
    dict set ::usfx::ngspice::sweeps said [dict create label x total $total done $kept shown -1]
    usfx::ngspice::Said said $kept
    for {set i $kept} {$i < $total} {incr i} {
        dict set ::usfx::ngspice::sweeps said done [expr {[dict get $::usfx::ngspice::sweeps said done] + 1}]
        usfx::ngspice::Said said
    }
    dict unset ::usfx::ngspice::sweeps said
    usfx::ngspice::progress $prev
    close $fh
    set fh [open $f]; set t [read $fh]; close $fh
    split [string trim $t] \n
}

test ngspice-progress-1 {a sweep of 1000 points: a line to start and one per 5% (21), not one per point} -body {
    set l [ng_said 1000 0]
    list [llength $l] [lindex $l 0] [lindex $l 1] [lindex $l end]
} -result {21 {usfx: sweep x: 0 of 1000 points (0%)} {usfx: sweep x: 50 of 1000 points (5%)} {usfx: sweep x: 1000 of 1000 points (100%)}}

test ngspice-progress-2 {a sweep of 3 points: each point is past a 5% step, so a line each; a sweep with 600 of 1000 kept starts at 60% and says so} -body {
    set l [ng_said 1000 600]
    list [ng_said 3 0] [llength $l] [lindex $l 0]
} -result {{{usfx: sweep x: 0 of 3 points (0%)} {usfx: sweep x: 1 of 3 points (33%)} {usfx: sweep x: 2 of 3 points (66%)} {usfx: sweep x: 3 of 3 points (100%)}} 9 {usfx: sweep x: 600 of 1000 points (60%), 600 kept from an earlier run}}

test ngspice-progress-3 {no progress channel: nothing is said} -body {
    set prev [usfx::ngspice::progress ""]
    dict set ::usfx::ngspice::sweeps said [dict create label x total 2 done 0 shown -1]
    set r [usfx::ngspice::Said said]
    dict unset ::usfx::ngspice::sweeps said
    usfx::ngspice::progress $prev
    list $r [usfx::ngspice::progress]
} -result {{} {}}

test ngspice-run-1 {an RC deck on two workers: every point comes back with meas and waves} -constraints ngspice -setup {
    file delete -force [file join $::scratch ok]
} -body {
    set res [usfx::ngspice::run -dir [file join $::scratch ok] -name rc.sp.tpl \
        -template [ng_rc_template] -values {TITLE {two blocks} VHI_V 1} \
        -blocks [ng_rc_blocks 2000] -params {r_ohm dr_ohm c_ff} -probes {a b} \
        -meas {{tb {WHEN v(b)=0.5 RISE=1}}} -workers 2]
    set out {}
    foreach p $res {
        set pr [dict get $p params]
        set tau [expr {([dict get $pr r_ohm] + [dict get $pr dr_ohm]) * [dict get $pr c_ff] * 1e-3}]
        set tb_ps [usfx::s2ps [dict get $p meas tb]]
        set w [dict get $p wave]
        lappend out [list [lsort [dict keys $pr]] [dict keys $w] \
            [expr {[lindex [dict get $w time_ps] end] >= 1990.0}] \
            [expr {[llength [dict get $w a]] == [llength [dict get $w time_ps]]}] \
            [expr {abs([lindex [dict get $w a] end] - 1.0) < 1e-9}] \
            [expr {abs($tb_ps - [ng_rc_t50 $tau]) < 1.0}]]
    }
    list [llength $res] [lsort -unique $out] \
        [lsort [lmap p $res {list [dict get $p params r_ohm] [dict get $p params dr_ohm] [dict get $p params c_ff]}]] \
        [lsort [glob -tails -directory [file join $::scratch ok] w*]] \
        [file exists [file join $::scratch ok w0 .spiceinit]]
} -result {6 {{{c_ff dr_ohm r_ohm} {time_ps a b} 1 1 1 1}} {{1000 0 100} {2000 0 100} {500 -250 200} {500 -250 50.0} {500 0 200} {500 0 50.0}} {w0 w1} 1}

test ngspice-run-2 {a point whose meas fails is an error naming it and its worker's deck} -constraints ngspice -setup {
    file delete -force [file join $::scratch bad]
} -body {
    # r_ohm = 100 kohm: tau = 10 ns, v(b) never reaches 0.5 V within 2 ns.
    set r [catch {usfx::ngspice::run -dir [file join $::scratch bad] -name rc.sp.tpl \
        -template [ng_rc_template] -values {TITLE {one slow point} VHI_V 1} \
        -blocks [ng_rc_blocks 100000] -params {r_ohm dr_ohm c_ff} -probes {a b} \
        -meas {{tb {WHEN v(b)=0.5 RISE=1}}} -workers 2} msg opts]
    list $r [dict get $opts -errorcode] \
        [string match {point c_ff=100 dr_ohm=0 r_ohm=100000: ngspice said "*" (deck rc.sp.tpl w1/deck.cir)} $msg]
} -result {1 {USFX SPICE} 1}

test ngspice-run-3 {a meas that never crosses fails every point of its block} -constraints ngspice -setup {
    file delete -force [file join $::scratch never]
} -body {
    usfx::ngspice::run -dir [file join $::scratch never] -name rc.sp.tpl \
        -template [ng_rc_template] -values {TITLE never VHI_V 1} \
        -blocks [list {fixed {c_ff 100 dr_ohm 0} sweep {{r_ohm {1000 2000}}} tstep_ps 10 tstop_ps 1000}] \
        -params {r_ohm dr_ohm c_ff} -probes {a b} -meas {{tb {WHEN v(b)=5 RISE=1}}} -workers 2
} -returnCodes error -match glob -result {point c_ff=100 dr_ohm=0 r_ohm=1000: ngspice said "*" (deck rc.sp.tpl w0/deck.cir)}

test ngspice-run-4 {a template placeholder without a value is a deck error before any run} -constraints ngspice -body {
    ng_error { usfx::ngspice::run -dir [file join $::scratch nodeck] -name rc.sp.tpl \
        -template [ng_rc_template] -values {TITLE x} \
        -blocks [list {fixed {c_ff 100 dr_ohm 0 r_ohm 1} sweep {} tstep_ps 10 tstop_ps 100}] \
        -params {r_ohm dr_ohm c_ff} -probes {a b} -meas {} -workers 1 }
} -result {{USFX DECK} {deck rc.sp.tpl: placeholder {{VHI_V}} has no value}}

test ngspice-run-5 {what ngspice says while a point's parameters are set (an unknown name) condemns that point: every alterparam is inside its section of the log} -constraints ngspice -body {
    usfx::ngspice::run -dir [file join $::scratch unknown] -name rc.sp.tpl \
        -template [ng_rc_template] -values {TITLE unknown VHI_V 1} \
        -blocks [list {fixed {c_ff 100 dr_ohm 0 bogus_ohm 5} sweep {{r_ohm {1000 2000}}} tstep_ps 10 tstop_ps 1000}] \
        -params {r_ohm dr_ohm c_ff bogus_ohm} -probes {a b} -meas {} -workers 1
} -returnCodes error -match glob -result {point c_ff=100 dr_ohm=0 bogus_ohm=5 r_ohm=1000: ngspice said "*bogus_ohm*" (deck rc.sp.tpl w0/deck.cir)}

# ---------------------------------------------------------------- the pool under tasks
# The runner's pool when the job's pieces run side by side (issue 27, step 1;
# usfx::ngspice::pool under usfx::par tasks): the pools of several tasks share one cap on
# the ngspice running, a task's runs start while another task's still run (the overlap), a
# waiting folder of a lower priority number goes first, and a task that fails stops the
# others' ngspice at once. A stand-in `ngspice` on PATH logs its start and end in one
# shared file and, where its folder holds a file `wait`, waits (at most a count of polls)
# for the marker that file names; nothing is simulated.
package require usfx::par

set ::pool_top [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] usfx-pool-[pid]]
file delete -force $::pool_top
file mkdir [file join $::pool_top bin]
set ::pool_log [file join $::pool_top events.log]
::write_text [file join $::pool_top bin ngspice] [string map [list @LOG@ $::pool_log] {#!/bin/bash
me=$(basename "$PWD")
echo "start $me" >> @LOG@
echo "stand-in ngspice in $me"
touch "../started-$me"
if [ -f wait ]; then
    m=$(cat wait); n=0
    while [ ! -e "../$m" ] && [ $n -lt 100 ]; do sleep 0.05; n=$((n+1)); done
    if [ -e "../$m" ]; then echo "saw $m $me" >> @LOG@; else echo "waited in vain $me" >> @LOG@; fi
fi
[ -f nap ] && sleep "$(cat nap)"
echo "end $me" >> @LOG@
}]
file attributes [file join $::pool_top bin ngspice] -permissions 0755

# pool_folders --
#   Purpose: fresh worker folders named NAMES under the test's folder, each with the
#            settings given (dict name -> dict wait MARKER nap SECONDS), and an empty log.
#   Result: the folders' paths.
proc pool_folders {names {settings {}}} {
    set out {}
    foreach n $names {
        set d [file join $::pool_top $n]
        file delete -force $d [file join $::pool_top started-$n]
        file mkdir $d
        ::write_text [file join $d deck.cir] "* stand-in\n"
        if {[dict exists $settings $n]} {
            dict for {k v} [dict get $settings $n] { ::write_text [file join $d $k] "$v\n" }
        }
        lappend out $d
    }
    return $out
}

# pool_run --
#   Purpose: run a script with the stand-in first on PATH and a fresh event log.
#   Result: {script's result, the log's lines}.
proc pool_run {script} {
    file delete -force $::pool_log
    set path $::env(PATH)
    set ::env(PATH) [file join $::pool_top bin]:$path
    try {
        set r [uplevel 1 $script]
    } finally {
        set ::env(PATH) $path
    }
    set lines {}
    if {[file exists $::pool_log]} { set lines [split [string trim [readfile $::pool_log]] \n] }
    return [list $r $lines]
}

# pool_most -- the most stand-ins running at once in an event log.
proc pool_most {lines} {
    set n 0
    set most 0
    foreach l $lines {
        switch -- [lindex $l 0] { start { incr n } end { incr n -1 } }
        set most [expr {max($most, $n)}]
    }
    return $most
}

test pool-overlap-1 {two tasks' pools at 2 workers: task b's folder starts while task a's first still runs (a0 waits for b0 and sees it)} -body {
    set a [pool_folders {a0 a1} {a0 {wait started-b0}}]
    set b [pool_folders {b0 b1}]
    lassign [pool_run {
        usfx::par::all [list [usfx::par::start usfx::ngspice::pool $a 2] [usfx::par::start usfx::ngspice::pool $b 2]]
    }] r lines
    list $r [lsearch -inline -all $lines saw*] [pool_most $lines]
} -result {{{} {}} {{saw started-b0 a0}} 2}

test pool-overlap-2 {control: the same folders in one task, one pool after the other: a0 waits for b0 in vain (no overlap without tasks)} -body {
    set a [pool_folders {a0 a1} {a0 {wait started-b0}}]
    set b [pool_folders {b0 b1}]
    # a0 waits its whole count of polls (about 5 s) for a folder that starts only after it.
    lassign [pool_run {
        usfx::ngspice::pool $a 2
        usfx::ngspice::pool $b 2
    }] r lines
    lsearch -inline -all $lines waited*
} -result {{waited in vain a0}}

test pool-cap-1 {three tasks of three folders each at 2 workers: never more than 2 stand-ins at once, all 9 run} -body {
    set ids {}
    foreach t {p q r} {
        set fs [pool_folders [list ${t}0 ${t}1 ${t}2] [dict create ${t}0 {nap 0.2} ${t}1 {nap 0.2} ${t}2 {nap 0.2}]]
        lappend ids $fs
    }
    lassign [pool_run {
        usfx::par::all [lmap fs $ids {usfx::par::start usfx::ngspice::pool $fs 2}]
    }] r lines
    list [pool_most $lines] [llength [lsearch -all $lines start*]] [llength [lsearch -all $lines end*]]
} -result {2 9 9}

test pool-cap-2 {a pool's own cap holds against the others: a pool at 1 worker never starts while another task's stand-in runs} -body {
    set wide [pool_folders {w0 w1} {w0 {nap 0.3} w1 {nap 0.3}}]
    set one [pool_folders {n0}]
    lassign [pool_run {
        usfx::par::all [list [usfx::par::start usfx::ngspice::pool $wide 2] [usfx::par::start usfx::ngspice::pool $one 1]]
    }] r lines
    # n0 starts only once w0 and w1 have both ended.
    set i [lsearch $lines {start n0}]
    list [expr {$i > [lsearch $lines {end w0}] && $i > [lsearch $lines {end w1}]}] [pool_most $lines]
} -result {1 2}

test pool-priority-1 {at 1 worker a task of priority 1 started after one of priority 4 runs before the latter's second folder; in the other order, arrival decides} -body {
    set out {}
    foreach {plo phi} {4 1 1 4} {
        set lo [pool_folders {lo0 lo1} {lo0 {nap 0.2}}]
        set hi [pool_folders {hi0}]
        lassign [pool_run {
            usfx::par::all [list [usfx::par::start -priority $plo usfx::ngspice::pool $lo 1] \
                [usfx::par::start -priority $phi usfx::ngspice::pool $hi 1]]
        }] r lines
        lappend out [lmap l [lsearch -all -inline $lines start*] {lindex $l 1}]
    }
    set out
} -result {{lo0 hi0 lo1} {lo0 lo1 hi0}}

test pool-stop-1 {a task that fails stops another task's ngspice at once (its stand-in never ends), and the job raises the failure, not the stop} -body {
    set a [pool_folders {s0} {s0 {wait never-made}}]
    lassign [pool_run {
        set ids [list [usfx::par::start usfx::ngspice::pool $a 2] \
            [usfx::par::start apply {{} { after 300 [list usfx::par::wake [usfx::par::me]]; usfx::par::pause; usfx::fail MEAS "planted: a piece failed" }}]]
        catch {usfx::par::all $ids} m o
        list $m [dict get $o -errorcode]
    }] r lines
    list $r $lines [dict size $::usfx::ngspice::pools] $::usfx::ngspice::queue
} -result {{{planted: a piece failed} {USFX MEAS}} {{start s0}} 0 {}}

test pool-stop-2 {outside every task a pool that is stopped (usfx::ngspice::stop_all) raises {USFX STOPPED} with the reason and ends its ngspice} -body {
    set a [pool_folders {t0} {t0 {wait never-made}}]
    lassign [pool_run {
        after 300 {usfx::ngspice::stop_all "planted: stop"}
        list [catch {usfx::ngspice::pool $a 2} m o] $m [dict get $o -errorcode]
    }] r lines
    list $r $lines
} -result {{1 {planted: stop} {USFX STOPPED}} {{start t0}}}

test pool-watch-1 {a watcher that fails stops its pool with an error naming the folder (never a pool that waits on)} -body {
    set a [pool_folders {v0}]
    lassign [pool_run {
        list [catch {usfx::ngspice::pool $a 2 {apply {{w l} { error "planted watcher bug" }}}} m o] $m [dict get $o -errorcode]
    }] r lines
    set r
} -result {1 {deck in v0: watching its output: planted watcher bug} {USFX SPICE}}

test pool-workers-1 {the same RC sweep (six points in blocks of unequal size) at 1, 2 and 3 workers, each in two tasks at once with another sweep: every point's meas and waves are the same, bit for bit (results do not depend on the number of workers nor on which worker ran a point)} -constraints ngspice -body {
    set got {}
    foreach w {1 2 3} {
        set dir [file join $::pool_top rc$w]
        set other [file join $::pool_top rcx$w]
        file delete -force $dir $other
        set ids [list [usfx::par::start usfx::ngspice::run -dir $dir -name rc.sp.tpl \
            -template [ng_rc_template] -values {TITLE {workers} VHI_V 1} \
            -blocks [ng_rc_blocks 2000] -params {r_ohm dr_ohm c_ff} -probes {a b} \
            -meas {{tb {WHEN v(b)=0.5 RISE=1}}} -workers $w] \
            [usfx::par::start usfx::ngspice::run -dir $other -name rc.sp.tpl \
            -template [ng_rc_template] -values {TITLE {other} VHI_V 1} \
            -blocks [ng_rc_blocks 3000] -params {r_ohm dr_ohm c_ff} -probes {a b} \
            -meas {{tb {WHEN v(b)=0.5 RISE=1}}} -workers $w]]
        lappend got [lindex [usfx::par::all $ids] 0]
        lappend folders [llength [glob -directory $dir w*]]
    }
    list [llength [lindex $got 0]] [expr {[lindex $got 0] eq [lindex $got 1]}] \
        [expr {[lindex $got 0] eq [lindex $got 2]}] $folders
} -result {6 1 1 {1 2 2}}

file delete -force $::pool_top

file delete -force $::scratch
cleanupTests
