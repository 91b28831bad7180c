# gates.test -- every gate of the flow at its edges (issue 22, steps 1 to 3): a case just
# past each limit on each side and of each kind that must fail and one just inside that
# must pass; input removed or garbled that must fail, by name; one item of many planted
# just past while the rest pass, the failure naming that item. Pure unit tests on
# synthetic dicts, logs and waveforms; the limits are the code's own (usfx::config::job,
# which tests/spec.test holds to ../shared/spec/usfx.spec), the just-past values computed
# from them. Two tests run a synthetic `sta` (a shell script printing a log), and two run
# tclsh with a PATH that lacks OpenSTA or ngspice; no test runs ngspice or the job.
source [file join [file dirname [info script]] common.tcl]
package require usfx::config
package require usfx::flow
package require usfx::lengths
package require usfx::sta
package require usfx::ngspice
package require usfx::charlib
package require usfx::glitch
package require usfx::measure
package require usfx::fit
package require usfx::study
package require usfx::seqchar
package require usfx::receiver

set ::job [usfx::config::job]
set ::gates [dict get $::job gates]
set ::base [dict get $::job base_topology]
set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] usfx-gates-test-[pid]]
file delete -force $::scratch
file mkdir $::scratch

# ga_error --
#   Purpose: the error code and message of a script that must fail ("no error" when it
#            does not). Arguments: script (run in the caller). Result: list or word.
proc ga_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}

# ga_just --
#   Purpose: a value just past (out 1) or just inside (out 0) a bound, on one side of a
#            reference: ref + side * bound * (1 +/- 1e-3). Pure.
#   Arguments: ref, bound (the distance the gate allows), side (1 above, -1 below), out.
proc ga_just {ref bound side out} {
    expr {$ref + $side * $bound * ($out ? 1.001 : 0.999)}
}

# ---------------------------------------------------------------- synthetic nets
# Three nets of the base topology (drivers a, b, c at 10, 20, 30 um) whose every model
# equals its coupled extreme: held-out checks at ref ps, paths at 500 ps, the SPEF folds
# at 500 ps. ga_set replaces one value of net b (one item of many).
proc ga_syn {{ref 1000.0}} {
    set heldout {}
    set hm {}
    set paths {}
    set folds {}
    set arr [dict create]
    foreach {d len} {a 10 b 20 c 30} {
        foreach edge {rise fall} {
            foreach view {setup hold} {
                lappend heldout [dict create driver $d length_um $len topology $::base edge $edge view $view coupled_ps $ref model_ps $ref]
            }
            lappend hm [dict create driver $d length_um $len topology $::base edge $edge coupled_ps $ref model_ps $ref]
            foreach tri {max min} {
                lappend paths [dict create driver $d length_um $len topology $::base edge $edge triple $tri sdf_ps 500.0 coupled_ps 500.0]
                lappend folds [dict create driver $d length_um $len topology $::base edge $edge triple $tri factor 2.0 victim_slew_ps 400 fold_ps 500.0 coupled_ps 500.0]
                foreach kind {sta spef} { dict set arr $kind $tri $d $len $::base ${tri}_$edge 500.0 }
            }
        }
    }
    list [dict create heldout $heldout hold_model [dict create checks $hm] paths $paths spef_folds $folds] $arr
}
set ::nets [list [list a 10 $::base] [list b 20 $::base] [list c 30 $::base]]
# The job with the synthetic nets' drivers (the figures are per driver of the job).
set ::sjob [dict replace $::job drivers {a b c}]

# ga_set --
#   Purpose: net b's value of one gate on one edge (and view or triple) set to v; v
#            "none" removes the entry. Pure.
#   Arguments: syn (ga_syn's {study arr}), gate (heldout.setup|hold|hold_model, sdf.*,
#              sta.*, spef.*, fold.max|min), edge, key (the entry's key: model_ps,
#              coupled_ps, sdf_ps, fold_ps; "arrival" for OpenSTA's), v.
#   Result: {study arr}.
proc ga_set {syn gate edge key v} {
    lassign $syn study arr
    lassign [split $gate .] kind side
    set hit {apply {{e side kind edge} {
        expr {[dict get $e driver] eq "b" && [dict get $e edge] eq $edge
              && ($kind ne "heldout" || $side eq "hold_model" || [dict get $e view] eq $side)
              && ($kind eq "heldout" || [dict get $e triple] eq $side)}
    }}}
    set upd [list apply {{e key v} { expr {$v eq "none" ? [dict remove $e $key] : [dict replace $e $key $v]} }}]
    switch -- $kind {
        heldout {
            set path [expr {$side eq "hold_model" ? {hold_model checks} : {heldout}}]
            dict set study {*}$path [lmap e [dict get $study {*}$path] {
                expr {[{*}$hit $e $side $kind $edge] ? [{*}$upd $e $key $v] : $e}
            }]
        }
        sdf - sta - spef {
            if {$key eq "arrival"} {
                if {$v eq "none"} {
                    dict unset arr $kind $side b 20 $::base ${side}_$edge
                } else {
                    dict set arr $kind $side b 20 $::base ${side}_$edge $v
                }
                return [list $study $arr]
            }
            dict set study paths [lmap e [dict get $study paths] {
                expr {[{*}$hit $e $side $kind $edge] ? [{*}$upd $e $key $v] : $e}
            }]
        }
        fold {
            dict set study spef_folds [lmap e [dict get $study spef_folds] {
                expr {[{*}$hit $e $side $kind $edge] ? [{*}$upd $e $key $v] : $e}
            }]
        }
    }
    list $study $arr
}

# ga_verdicts --
#   Purpose: the pass of each net's figure on one gate (usfx::flow::verdict), as a list
#            a b c, and net b's detail. Pure.
proc ga_verdicts {syn gate} {
    lassign $syn study arr
    set out {}
    foreach net $::nets {
        set v [usfx::flow::verdict $::job $study $arr $net [list $gate]]
        lappend out [dict get $v pass]
        if {[lindex $net 0] eq "b"} { set detail [dict get $v detail] }
    }
    list $out $detail
}

# ---------------------------------------------------------------- held-out gate (5% or 2 ps)

test gates-heldout-1 {held-out gate, relative term (at 1000 ps, where 5% is past 2 ps): just past above and below fails net b alone, just inside passes, for each held-out gate and edge} -body {
    set p [dict get $::gates heldout_delay_pct]
    set out {}
    foreach gate {heldout.setup heldout.hold heldout.hold_model} {
        foreach edge {rise fall} {
            foreach side {1 -1} {
                foreach o {1 0} {
                    lappend out [lindex [ga_verdicts [ga_set [ga_syn 1000.0] $gate $edge model_ps \
                        [ga_just 1000.0 [expr {1000.0 * $p / 100.0}] $side $o]] $gate] 0]
                }
            }
        }
    }
    lsort -unique $out
} -result {{1 0 1} {1 1 1}}

test gates-heldout-2 {held-out gate, the pass-or-fail pattern per case: 12 failing (past) and 12 passing (inside), net b only} -body {
    set p [dict get $::gates heldout_delay_pct]
    set n [dict create]
    foreach gate {heldout.setup heldout.hold heldout.hold_model} {
        foreach edge {rise fall} {
            foreach side {1 -1} {
                foreach o {1 0} {
                    set r [ga_verdicts [ga_set [ga_syn 1000.0] $gate $edge model_ps \
                        [ga_just 1000.0 [expr {1000.0 * $p / 100.0}] $side $o]] $gate]
                    dict lappend n [expr {$o ? "past" : "inside"}] [lindex $r 0]
                }
            }
        }
    }
    list [lsort -unique [dict get $n past]] [llength [dict get $n past]] [lsort -unique [dict get $n inside]]
} -result {{{1 0 1}} 12 {{1 1 1}}}

test gates-heldout-3 {held-out gate, absolute term (at 10 ps, where 5% is 0.5 ps): 2 ps just past above and below fails net b alone, just inside passes} -body {
    set a [dict get $::gates heldout_delay_ps]
    set out {}
    foreach gate {heldout.setup heldout.hold heldout.hold_model} {
        foreach side {1 -1} {
            foreach o {1 0} {
                lappend out [lindex [ga_verdicts [ga_set [ga_syn 10.0] $gate fall model_ps [ga_just 10.0 $a $side $o]] $gate] 0]
            }
        }
    }
    set out
} -result {{1 0 1} {1 1 1} {1 0 1} {1 1 1} {1 0 1} {1 1 1} {1 0 1} {1 1 1} {1 0 1} {1 1 1} {1 0 1} {1 1 1}}

test gates-heldout-4 {held-out gate: "5% or 2 ps" is the larger bound: past one term but within the other passes, past both fails} -body {
    set p [dict get $::gates heldout_delay_pct]
    set a [dict get $::gates heldout_delay_ps]
    # At 20 ps: 1.5 ps is past 5% (1 ps) but within 2 ps. At 1000 ps: 40 ps is past 2 ps
    # but within 5% (50 ps). At 20 ps, 2.002 ps is past both.
    set ref1 [expr {0.5 * $a / ($p / 100.0) * 2}]
    list [dict get [usfx::fit::within [expr {$ref1 + 0.75 * $a}] $ref1 $p $a] pass] \
        [dict get [usfx::fit::within [expr {1000.0 - 0.8 * 1000.0 * $p / 100.0}] 1000.0 $p $a] pass] \
        [dict get [usfx::fit::within [expr {$ref1 + 1.001 * $a}] $ref1 $p $a] pass] \
        [dict get [usfx::fit::within [expr {$ref1 - 1.001 * $a}] $ref1 $p $a] pass]
} -result {1 1 0 0}

test gates-heldout-5 {the failing held-out check is named: gate, limit, net and edge, with its error} -body {
    set p [dict get $::gates heldout_delay_pct]
    lindex [ga_verdicts [ga_set [ga_syn 1000.0] heldout.setup fall model_ps [ga_just 1000.0 [expr {10.0 * $p}] -1 1]] heldout.setup] 1
} -result {heldout.setup (5% or 2 ps) 20um rise: 0.0%, 20um fall: -5.0%}

# ---------------------------------------------------------------- whole paths (10%)

test gates-path-1 {path gate: just past 10% above and below fails net b alone, just inside passes, for the SDF, OpenSTA with it and each SPEF, on each edge} -body {
    set g [dict get $::gates path_delay_pct]
    set out [dict create]
    foreach gate {sdf.max sdf.min sta.max sta.min spef.max spef.min} {
        set key [expr {[string match sdf.* $gate] ? "sdf_ps" : "arrival"}]
        foreach edge {rise fall} {
            foreach side {1 -1} {
                foreach o {1 0} {
                    set r [ga_verdicts [ga_set [ga_syn] $gate $edge $key [ga_just 500.0 [expr {5.0 * $g}] $side $o]] $gate]
                    dict lappend out [expr {$o ? "past" : "inside"}] [lindex $r 0]
                }
            }
        }
    }
    list [lsort -unique [dict get $out past]] [llength [dict get $out past]] [lsort -unique [dict get $out inside]]
} -result {{{1 0 1}} 24 {{1 1 1}}}

test gates-path-2 {path gate: the failing net and edge is named with its error and the limit} -body {
    set g [dict get $::gates path_delay_pct]
    list [lindex [ga_verdicts [ga_set [ga_syn] spef.min rise arrival [ga_just 500.0 [expr {5.0 * $g}] 1 1]] spef.min] 1] \
        [lindex [ga_verdicts [ga_set [ga_syn] sdf.max fall sdf_ps [ga_just 500.0 [expr {5.0 * $g}] -1 1]] sdf.max] 1]
} -result {{spef.min (10%) b 20um rise: 10.0%, b 20um fall: 0.0%} {sdf.max (10%) b 20um rise: 0.0%, b 20um fall: -10.0%}}

# ---------------------------------------------------------------- figures: one of many, no drop

# ga_written --
#   Purpose: every net written in every file. Pure.
proc ga_written {} {
    dict create spef_max $::nets spef_min $::nets sdf $::nets hold_delays $::nets
}

test gates-figures-1 {the figures on what is written: one net of three just past its gate (each gate, each side, the held-out gate on each term) fails that figure alone, whose detail names the net and edge with its error; just inside every figure passes} -body {
    set hp [dict get $::gates heldout_delay_pct]
    set ha [dict get $::gates heldout_delay_ps]
    set pp [dict get $::gates path_delay_pct]
    set cases {}
    foreach gate {heldout.setup heldout.hold heldout.hold_model} {
        # Relative term at 1000 ps (5% is past 2 ps), absolute term at 10 ps (2 ps is past 5%).
        lappend cases $gate model_ps 1000.0 [expr {10.0 * $hp}] $gate model_ps 10.0 $ha
    }
    foreach gate {sdf.max sdf.min} { lappend cases $gate sdf_ps 500.0 [expr {5.0 * $pp}] }
    foreach gate {sta.max sta.min spef.max spef.min} { lappend cases $gate arrival 500.0 [expr {5.0 * $pp}] }
    set out {}
    foreach {gate key ref bound} $cases {
        set fig [expr {[string match heldout.* $gate] ? "$gate.b" : $gate}]
        foreach side {1 -1} {
            foreach o {1 0} {
                set v [ga_just $ref $bound $side $o]
                lassign [ga_set [ga_syn $ref] $gate rise $key $v] study arr
                set f [usfx::flow::figures $::sjob $study $arr {} [ga_written]]
                set bad [lsort [dict keys [dict filter $f script {k x} {expr {![dict get $x pass]}}]]]
                set named "*20um rise: [format %.1f [expr {100.0 * ($v - $ref) / $ref}]]%*"
                if {$o} {
                    lappend out [expr {$bad eq [list $fig] && [string match $named [dict get $f $fig detail]] ? "ok" : "$gate $ref $side: $bad"}]
                } else {
                    lappend out [expr {$bad eq {} ? "ok" : "$gate $ref $side inside: $bad"}]
                }
            }
        }
    }
    list [lsort -unique $out] [llength $out]
} -result {ok 48}

test gates-figures-2 {a written net with no check on a gate fails that gate's figure by name (it is never dropped while the other nets pass)} -body {
    lassign [ga_syn] study arr
    dict set study hold_model checks [lmap c [dict get $study hold_model checks] {expr {[dict get $c driver] eq "b" ? [continue] : $c}}]
    dict set study paths [lmap c [dict get $study paths] {expr {[dict get $c driver] eq "c" && [dict get $c triple] eq "max" ? [continue] : $c}}]
    set f [usfx::flow::figures $::sjob $study $arr {} [ga_written]]
    list [dict get $f heldout.hold_model.b pass] [dict get $f heldout.hold_model.b detail] \
        [dict get $f heldout.hold_model.a pass] [dict get $f sdf.max pass] [dict get $f sdf.max detail] [dict get $f sdf.min pass]
} -result {0 {pin_b_20um: no check} 1 0 {a 10um rise: 0.0%, a 10um fall: 0.0%, b 20um rise: 0.0%, b 20um fall: 0.0%, pin_c_30um: no check} 1}

test gates-figures-3 {a net with a check on one edge only fails for the other edge, by name} -body {
    lassign [ga_syn] study arr
    dict set study heldout [lmap c [dict get $study heldout] {expr {[dict get $c driver] eq "b" && [dict get $c edge] eq "fall" ? [continue] : $c}}]
    dict set study paths [lmap c [dict get $study paths] {expr {[dict get $c driver] eq "b" && [dict get $c edge] eq "rise" ? [continue] : $c}}]
    set v [usfx::flow::verdict $::job $study $arr {b 20 one_near} {heldout.setup sdf.max}]
    list [dict get $v pass] [dict get $v failed] [dict get $v detail]
} -result {0 {heldout.setup sdf.max} {heldout.setup (5% or 2 ps) 20um rise: 0.0%, 20um fall: no check; sdf.max (10%) b 20um fall: 0.0%, b 20um rise: no check}}

test gates-figures-4 {an empty list of checks fails the figure ("no check"), never passes} -body {
    set f [usfx::flow::figure {} "10%" gate.path_delay_pct sdf.max]
    list [dict get $f pass] [dict get $f detail] [dict get $f worst_pct]
} -result {0 {no check} {}}

test gates-figures-5 {figure's worst is the largest error by size, in either order and of either sign} -body {
    set c1 [list x [dict create pass 1 error_pct 3.0]]
    set c2 [list y [dict create pass 1 error_pct -7.0]]
    set c3 [list z [dict create pass 1 error_pct 5.0]]
    list [dict get [usfx::flow::figure [list $c1 $c2 $c3] 10% s] worst_pct] \
        [dict get [usfx::flow::figure [list $c3 $c2 $c1] 10% s] worst_pct] \
        [dict get [usfx::flow::figure [list $c1 $c3] 10% s] worst_pct] \
        [dict get [usfx::flow::figure [list $c3 $c1] 10% s] worst_pct]
} -result {-7.0 -7.0 5.0 5.0}

# ---------------------------------------------------------------- garbled input to the gates

test gates-garbled-1 {a study value missing, empty, a word, inf or nan stops the gate with {USFX MODEL} naming the gate, the net and edge and the key} -body {
    set out {}
    foreach {gate key} {heldout.setup model_ps heldout.hold_model coupled_ps sdf.max sdf_ps sta.min coupled_ps} {
        foreach v {none "" abc inf nan} {
            lassign [ga_set [ga_syn] $gate fall $key $v] study arr
            lappend out [ga_error {usfx::flow::checks $::job $study $arr $gate {b 20 one_near}}]
        }
    }
    lsort -unique [lmap e $out {list [lindex $e 0] [regsub {"[^"]*"} [lindex $e 1] V]}]
} -result {{{USFX MODEL} {gate heldout.hold_model, net b 20um fall: coupled_ps V is not a number}} {{USFX MODEL} {gate heldout.hold_model, net b 20um fall: no coupled_ps}} {{USFX MODEL} {gate heldout.setup, net b 20um fall: model_ps V is not a number}} {{USFX MODEL} {gate heldout.setup, net b 20um fall: no model_ps}} {{USFX MODEL} {gate sdf.max, net b 20um fall: no sdf_ps}} {{USFX MODEL} {gate sdf.max, net b 20um fall: sdf_ps V is not a number}} {{USFX MODEL} {gate sta.min, net b 20um fall: coupled_ps V is not a number}} {{USFX MODEL} {gate sta.min, net b 20um fall: no coupled_ps}}}

test gates-garbled-2 {an arrival OpenSTA did not give, or gave as inf, nan or a word, fails the check of that net and edge (never a pass), and the judge leaves that net alone out} -body {
    set out {}
    foreach v {none inf -inf nan abc ""} {
        set syn [ga_set [ga_syn] spef.max fall arrival $v]
        lappend out [ga_verdicts $syn spef.max]
        lassign $syn study arr
        set j [usfx::flow::judge $::job $study $arr $::nets [dict create a {subckt A} b {subckt B} c {subckt C} \
            [dict get $::job receiver] {subckt R}] [dict create cells {{name A} {name B} {name C} {name R}}]]
        lappend out [dict get $j spef_max written]
    }
    set out
} -result {{{1 0 1} {spef.max (10%) b 20um rise: 0.0%, b 20um fall: no arrival from OpenSTA}} {{a 10 one_near} {c 30 one_near}} {{1 0 1} {spef.max (10%) b 20um rise: 0.0%, b 20um fall: OpenSTA's arrival is "inf", not a number}} {{a 10 one_near} {c 30 one_near}} {{1 0 1} {spef.max (10%) b 20um rise: 0.0%, b 20um fall: OpenSTA's arrival is "-inf", not a number}} {{a 10 one_near} {c 30 one_near}} {{1 0 1} {spef.max (10%) b 20um rise: 0.0%, b 20um fall: OpenSTA's arrival is "nan", not a number}} {{a 10 one_near} {c 30 one_near}} {{1 0 1} {spef.max (10%) b 20um rise: 0.0%, b 20um fall: OpenSTA's arrival is "abc", not a number}} {{a 10 one_near} {c 30 one_near}} {{1 0 1} {spef.max (10%) b 20um rise: 0.0%, b 20um fall: OpenSTA's arrival is "", not a number}} {{a 10 one_near} {c 30 one_near}}}

test gates-garbled-3 {a check that is no verdict stops the figure by name: not a pair, no pass, a pass not 0 or 1, an error that is not a number, a passing check with no error, a missing input that does not say what} -body {
    lmap c [list {x} {x {error_pct 1.0}} {x {pass yes error_pct 1.0}} {x {pass 0 error_pct inf}} \
            {x {pass 1 error_pct ""}} {x {pass 0 error_pct ""}}] {
        ga_error {usfx::flow::figure [list [list ok {pass 1 error_pct 0.5}] $c] 10% s sdf.max}
    }
} -result {{{USFX MODEL} {figure sdf.max (10%): a check is not {label gate}: "x"}} {{USFX MODEL} {figure sdf.max (10%): check x has no verdict (pass and error_pct): "error_pct 1.0"}} {{USFX MODEL} {figure sdf.max (10%): check x: pass "yes" is not 0 or 1}} {{USFX MODEL} {figure sdf.max (10%): check x: error "inf" is not a number}} {{USFX MODEL} {figure sdf.max (10%): check x has no error measured and does not say what is missing}} {{USFX MODEL} {figure sdf.max (10%): check x has no error measured and does not say what is missing}}}

test gates-garbled-4 {a coupled extreme of 0 ps is no reference for a path: stopped by name} -body {
    lassign [ga_set [ga_syn] sdf.max rise coupled_ps 0.0] study arr
    ga_error {usfx::flow::checks $::job $study $arr sdf.max {b 20 one_near}}
} -result {{USFX MODEL} {gate sdf.max, net b 20um rise: coupled_ps is 0, no delay to hold a model to}}

# ---------------------------------------------------------------- the SPEF fold check (10%)

test gates-fold-1 {the SPEF fold check: one net of three just past 10% above or below, on each view and edge, is the one line, naming its view, net and edge; just inside there is none} -body {
    set g [dict get $::gates path_delay_pct]
    set out {}
    foreach tri {max min} {
        foreach edge {rise fall} {
            foreach side {1 -1} {
                foreach o {1 0} {
                    lassign [ga_set [ga_syn] spef.$tri $edge arrival [ga_just 500.0 [expr {5.0 * $g}] $side $o]] study arr
                    set lines [usfx::flow::carried $::job $study [dict get $arr spef]]
                    lappend out [expr {$o ? [llength $lines] == 1 && [string match "$tri SPEF, net pin_b_20um $edge: OpenSTA*" [lindex $lines 0]] : [llength $lines] == 0}]
                }
            }
        }
    }
    list [lsort -unique $out] [llength $out]
} -result {1 16}

test gates-fold-2 {the SPEF fold check on the study's side: the fold just past (above and below) the arrival is named too} -body {
    set g [dict get $::gates path_delay_pct]
    lmap side {1 -1} {
        lassign [ga_set [ga_syn] fold.min fall fold_ps [expr {500.0 / (1 + $side * 1.001 * $g / 100.0)}]] study arr
        usfx::flow::carried $::job $study [dict get $arr spef]
    }
} -result {{{min SPEF, net pin_b_20um fall: OpenSTA 500.0 ps against the study's fold at SF 2.000, 454.5 ps (+10.0%, limit 10%)}} {{min SPEF, net pin_b_20um fall: OpenSTA 500.0 ps against the study's fold at SF 2.000, 555.6 ps (-10.0%, limit 10%)}}}

test gates-fold-3 {the SPEF fold check on garbled input: no fold at all, a fold without its arrival or with inf, a fold whose delay is not a number, an arrival with no fold: each a line naming it} -body {
    lassign [ga_syn] study arr
    set out [list [usfx::flow::carried $::job [dict create spef_folds {}] [dict get $arr spef]]]
    lappend out [usfx::flow::carried $::job $study [dict create]]
    foreach {gate key v} {spef.max arrival none spef.max arrival inf fold.max fold_ps abc fold.max fold_ps none} {
        lassign [ga_set [ga_syn] $gate rise $key $v] study arr
        lappend out [usfx::flow::carried $::job $study [dict get $arr spef]]
    }
    lrange $out 0 0
    list [lindex $out 0] [llength [lindex $out 1]] [lrange $out 2 end]
} -result {{{the study has no SPEF fold to hold the SPEFs to}} 12 {{{max SPEF, net pin_b_20um rise: no arrival from OpenSTA}} {{max SPEF, net pin_b_20um rise: OpenSTA's arrival is "inf", not a number}} {{max SPEF, net pin_b_20um rise: the study's fold is "abc" ps at SF "2.0", not a number}} {{a fold of the study has no fold_ps: driver b length_um 20 topology one_near edge rise triple max factor 2.0 victim_slew_ps 400 coupled_ps 500.0} {max SPEF, net pin_b_20um rise: no fold of the study to hold OpenSTA's arrival to}}}}

# ---------------------------------------------------------------- the kit median gates (Liberty)

# ga_cell --
#   Purpose: a synthetic cell with one arc A->X whose cell_rise is the kit's table (3 x 3,
#            corners unequal) times scale, and the kit's other tables. Pure.
proc ga_cell {name scale} {
    set ref {{100.0 200.0 300.0} {150.0 260.0 380.0} {210.0 330.0 470.0}}
    set tab [lmap row $ref {lmap v $row {expr {$v * $scale}}}]
    set t [dict create related_pin A timing_type combinational index_1_ps {1 2 3} index_2_ff {1 2 3} \
        cell_rise $tab cell_fall $ref rise_transition $ref fall_transition $ref]
    dict create name sky130_fd_sc_hd__$name pins [list [dict create name X direction output timing [list $t]]]
}
proc ga_kit {args} { return {{100.0 200.0 300.0} {150.0 260.0 380.0} {210.0 330.0 470.0}} }

test gates-kit-1 {the kit median gate, at the extracted limit and at the plain one: one cell of three just past its median limit above or below the kit is left out of the Liberty alone; just inside, all three are kept} -body {
    set out {}
    foreach key {liberty_median_extracted_pct liberty_median_plain_pct} {
        set lim [dict get $::gates $key]
        foreach side {1 -1} {
            foreach o {1 0} {
                set s [expr {1.0 + $side * $lim / 100.0 * ($o ? 1.001 : 0.999)}]
                set libd [dict create name L cells {}]
                set lg [dict create]
                foreach {c sc} [list a [expr {1.0 + 0.5 * $lim / 100.0}] b $s c [expr {1.0 - 0.5 * $lim / 100.0}]] {
                    set cell [ga_cell $c $sc]
                    dict lappend libd cells $cell
                    dict set lg $c [usfx::charlib::kit_compare $cell ga_kit {{A->X combinational}} $lim]
                }
                lappend out [lmap c [dict get [usfx::flow::gated $libd $lg sky130_fd_sc_hd] cells] {string range [dict get $c name] end end}]
            }
        }
    }
    set out
} -result {{a c} {a b c} {a c} {a b c} {a c} {a b c} {a c} {a b c}}

test gates-kit-2 {the kit median gate on garbled input: a kit value that is not a number, an empty table, a cell the gate has no verdict on} -body {
    proc ga_kit_bad {args} { return {{100.0 abc 300.0} {150.0 260.0 380.0} {210.0 330.0 470.0}} }
    proc ga_kit_empty {args} { return {} }
    set lim [dict get $::gates liberty_median_extracted_pct]
    list [lindex [ga_error {usfx::charlib::kit_compare [ga_cell a 1.0] ga_kit_bad {{A->X combinational}} $lim}] 0] \
        [lindex [ga_error {usfx::charlib::kit_compare [ga_cell a 1.0] ga_kit_empty {{A->X combinational}} $lim}] 0] \
        [ga_error {usfx::flow::gated [dict create cells [list [ga_cell a 1.0] [ga_cell b 1.0]]] {a {pass 1}} sky130_fd_sc_hd}]
} -result {{USFX ARGS} {USFX ARGS} {{USFX MODEL} {Liberty gate: no verdict on cell b}}}

# ---------------------------------------------------------------- max_capacitance and max_transition

set ::pu {r_ohm_per_um 0.9 cg_ff_per_um 0.04 cc_ff_per_um 0.1}
set ::maxtr_ps [expr {1000.0 * [dict get $::job limits max_transition_ns]}]

test gates-limit-1 {max_capacitance and max_transition: just above fails by name, just below and at the limit pass (the limits are maxima: one side)} -body {
    set mc 50.0
    list [ga_error {usfx::flow::check_load d 100 3 [expr {$mc * 1.001}] $mc}] \
        [usfx::flow::check_load d 100 3 [expr {$mc * 0.999}] $mc] [usfx::flow::check_load d 100 3 $mc $mc] \
        [ga_error {usfx::flow::check_slew d 100 [expr {$::maxtr_ps * 1.001}] $::maxtr_ps}] \
        [usfx::flow::check_slew d 100 [expr {$::maxtr_ps * 0.999}] $::maxtr_ps] [usfx::flow::check_slew d 100 $::maxtr_ps $::maxtr_ps]
} -result {{{USFX LIMIT} {net of d, 100 um: load 50.050 fF at factor 3 exceeds its max_capacitance 50.000 fF}} 1 1 {{USFX LIMIT} {net of d, 100 um: transition 1501.5 ps at the receiver pin exceeds max_transition 1500.0 ps}} 1 1}

test gates-limit-2 {max_capacitance and max_transition on garbled input: empty, a word, inf, nan, each named} -body {
    set out {}
    foreach v {"" abc inf nan} {
        lappend out [ga_error {usfx::flow::check_load d 100 3 $v 50.0}] [ga_error {usfx::flow::check_slew d 100 $v 1500.0}] \
            [lindex [ga_error {usfx::flow::check_load d 100 3 10.0 $v}] 0]
    }
    set out
} -result {{{USFX LIMIT} {net of d, 100 um: load (fF) at factor 3 "" is not a number}} {{USFX LIMIT} {net of d, 100 um: transition (ps) at the receiver pin "" is not a number}} {USFX LIMIT} {{USFX LIMIT} {net of d, 100 um: load (fF) at factor 3 "abc" is not a number}} {{USFX LIMIT} {net of d, 100 um: transition (ps) at the receiver pin "abc" is not a number}} {USFX LIMIT} {{USFX LIMIT} {net of d, 100 um: load (fF) at factor 3 "inf" is not a number}} {{USFX LIMIT} {net of d, 100 um: transition (ps) at the receiver pin "inf" is not a number}} {USFX LIMIT} {{USFX LIMIT} {net of d, 100 um: load (fF) at factor 3 "nan" is not a number}} {{USFX LIMIT} {net of d, 100 um: transition (ps) at the receiver pin "nan" is not a number}} {USFX LIMIT}}

# ga_limits --
#   Purpose: check_limits on three nets (a, b, c at 100 um, pin 2 fF): each net's load at
#            its fitted factor 2 is 26 fF; b's max_capacitance and transition are set
#            from bcap and bslew. Result: what check_limits gives (1, or the error).
proc ga_limits {bcap bslew} {
    set nl [dict create nets {{a 100} {b 100} {c 100}} pin_cap_ff 2.0 \
        max_cap_ff [dict create a 40.0 b $bcap c 40.0]]
    set study [dict create spef_factors {a {100 {max 2.0}} b {100 {max 2.0}} c {100 {max 2.0}}} \
        max_slew_ps [dict create a {100 1000.0} b [list 100 $bslew] c {100 1000.0}]]
    ga_error {usfx::flow::check_limits $::job $::pu $nl $study}
}

test gates-limit-3 {check_limits, one net of three: its load just past its driver's max_capacitance, or its transition just past max_transition, fails naming that net; just inside, all pass} -body {
    set load [usfx::wire::limits $::pu -length_um 100 -factor 2.0 -pin_cap_ff 2.0]
    list [ga_limits [expr {$load / 1.001}] 1000.0] [ga_limits [expr {$load / 0.999}] 1000.0] \
        [ga_limits 40.0 [expr {$::maxtr_ps * 1.001}]] [ga_limits 40.0 [expr {$::maxtr_ps * 0.999}]]
} -result {{{USFX LIMIT} {net of b, 100 um: load 26.000 fF at factor 2.0 exceeds its max_capacitance 25.974 fF}} {no error} {{USFX LIMIT} {net of b, 100 um: transition 1501.5 ps at the receiver pin exceeds max_transition 1500.0 ps}} {no error}}

test gates-limit-4 {check_limits on garbled input: no net, a net without a fitted factor or a transition, a factor that is not a number} -body {
    set nl [dict create nets {{a 100}} pin_cap_ff 2.0 max_cap_ff {a 40.0}]
    list [ga_error {usfx::flow::check_limits $::job $::pu [dict replace $nl nets {}] {}}] \
        [ga_error {usfx::flow::check_limits $::job $::pu $nl {max_slew_ps {a {100 1000.0}}}}] \
        [ga_error {usfx::flow::check_limits $::job $::pu $nl {spef_factors {a {100 {max 2.0}}}}}] \
        [ga_error {usfx::flow::check_limits $::job $::pu $nl {spef_factors {a {100 {max inf}}} max_slew_ps {a {100 1000.0}}}}]
} -result {{{USFX LIMIT} {limits: no net to check}} {{USFX LIMIT} {net of a, 100 um: the study gives no fitted setup factor (spef_factors max)}} {{USFX LIMIT} {net of a, 100 um: the study gives no receiver-pin transition (max_slew_ps)}} {{USFX LIMIT} {net of a, 100 um: fitted setup factor "inf" is not a number}}}

# ---------------------------------------------------------------- lengths::limits

# ga_lengths --
#   Purpose: the length rule (lengths::plan, then decide on synthetic sweep runs) for
#            three drivers a, b, c (max_capacitance 70 fF, pin 2 fF: L_cap 200 um at
#            factor 3); each run's transition is slope ps per um of its length, the
#            falling edge 10% slower; b's slope is given. Result: decide's dict or the
#            error.
proc ga_lengths {bslope {bcap 70.0} {pin 2.0}} {
    set job [dict replace $::job length_sweep_points 4]
    set mc [dict create a 70.0 b $bcap c 70.0]
    if {[catch {usfx::lengths::plan $job $::pu {a b c} $mc $pin} pl opts]} { return [list [dict get $opts -errorcode] $pl] }
    set M [dict create]
    dict for {drv pts} [dict get $pl pts] {
        set slope [expr {$drv eq "b" ? $bslope : 2.0}]
        foreach p $pts {
            set s [expr {$slope * [dict get $p length_um] * ([dict get $p edge] eq "fall" ? 1.1 : 1.0)}]
            dict set M $p far_slew_ps $s
        }
    }
    if {[catch {usfx::lengths::decide $job $mc $pin $pl $M} r opts]} { return [list [dict get $opts -errorcode] $r] }
    return $r
}

test gates-lengths-1 {lengths: one driver of three whose shortest run (50 um, falling) is just past max_transition fails naming it; just inside, it is limited by max_transition and the others by max_capacitance} -body {
    # b's slowest run at 50 um is slope * 50 * 1.1 ps.
    set past [expr {$::maxtr_ps * 1.001 / 55.0}]
    set inside [expr {$::maxtr_ps * 0.999 / 55.0}]
    set r [ga_lengths $inside]
    list [ga_lengths $past] [dict get $r a limit] [dict get $r b limit] [dict get $r c limit] \
        [expr {[dict get $r b lmax_um] > 50 && [dict get $r b lmax_um] < 50.1}]
} -result {{{USFX LIMIT} {driver b: the receiver-pin transition is 1501.5 ps at 50.0 um, the shortest run of the sweep, over max_transition 1500.0 ps}} max_capacitance max_transition max_capacitance 1}

test gates-lengths-2 {lengths: the slower edge limits; a sweep whose longest run (200 um, falling) is just past max_transition is limited just short of L_cap, just inside it is not limited} -body {
    set past [expr {$::maxtr_ps * 1.001 / 220.0}]
    set inside [expr {$::maxtr_ps * 0.999 / 220.0}]
    set p [ga_lengths $past]
    set i [ga_lengths $inside]
    list [dict get $p b limit] [expr {[dict get $p b lmax_um] < 200 && [dict get $p b lmax_um] > 199.5}] \
        [dict get $i b limit] [dict get $i b limited] [dict get $i b lengths_um] [dict get $i a lengths_um]
} -result {max_transition 1 max_capacitance 0 {80 160} {80 160}}

test gates-lengths-3 {lengths: one driver of three whose max_capacitance is just past the receiver pin alone fails naming it} -body {
    set f [dict get $::job length_factor]
    list [ga_lengths 2.0 [expr {2.0 * 0.999}]] [ga_lengths 2.0 2.0] \
        [expr {[usfx::lengths::cap_limit_um b $::pu [expr {2.0 * 1.001}] 2.0 $f] > 0}]
} -result {{{USFX LIMIT} {driver b: the receiver pin (2.000 fF) alone reaches its max_capacitance 1.998 fF}} {{USFX LIMIT} {driver b: the receiver pin (2.000 fF) alone reaches its max_capacitance 2.000 fF}} 1}

test gates-lengths-4 {lengths on garbled input: an empty sweep, a run without its transition, a transition inf or a word, lengths out of order, a driver without max_capacitance} -body {
    set job [dict replace $::job length_sweep_points 2]
    set pl [usfx::lengths::plan $job $::pu {b} {b 70.0} 2.0]
    set pts [dict get $pl pts b]
    set M [dict create]
    foreach p $pts { dict set M $p far_slew_ps 100.0 }
    list [ga_error {usfx::lengths::transition_limit_um b {} 1500.0}] \
        [ga_error {usfx::lengths::decide $job {b 70.0} 2.0 $pl [dict remove $M [lindex $pts 1]]}] \
        [ga_error {usfx::lengths::decide $job {b 70.0} 2.0 $pl [dict replace $M [lindex $pts 2] {far_slew_ps inf}]}] \
        [ga_error {usfx::lengths::transition_limit_um b {{50 100} {100 abc}} 1500.0}] \
        [ga_error {usfx::lengths::transition_limit_um b {{100 100} {50 200}} 1500.0}] \
        [ga_error {usfx::lengths::plan $job $::pu {a b} {b 70.0} 2.0}]
} -result {{{USFX LIMIT} {driver b: the transition sweep has no run}} {{USFX LIMIT} {driver b: the sweep's run at 100.0 um (fall) gave no receiver-pin transition}} {{USFX LIMIT} {driver b: the sweep's run at 200.0 um (rise): transition "inf" ps is not a number}} {{USFX LIMIT} {driver b: sweep run at "100" um: transition "abc" ps is not a number}} {{USFX LIMIT} {driver b: the sweep's lengths do not increase at 50 um}} {{USFX LIMIT} {driver a: no max_capacitance}}}

test gates-lengths-5 {lengths: the slower edge's transition is the one judged, whichever edge it is and in either order of the runs} -body {
    set job [dict replace $::job length_sweep_points 1]
    set pl [usfx::lengths::plan $job $::pu {b} {b 70.0} 2.0]
    lassign [dict get $pl pts b] p1 p2
    set out {}
    foreach {s1 s2} {900.0 1200.0 1200.0 900.0} {
        set M [dict create $p1 [list far_slew_ps $s1] $p2 [list far_slew_ps $s2]]
        lappend out [dict get [usfx::lengths::decide $job {b 70.0} 2.0 $pl $M] b sweep]
        set pl2 [dict set pl pts b [list $p2 $p1]]
        lappend out [dict get [usfx::lengths::decide $job {b 70.0} 2.0 $pl2 $M] b sweep]
    }
    set out
} -result {{{200.0 1200.0}} {{200.0 1200.0}} {{200.0 1200.0}} {{200.0 1200.0}}}

# ---------------------------------------------------------------- OpenSTA's report (sta.tcl)

# ga_sta --
#   Purpose: report_arrivals on a synthetic `sta` (a shell script that prints log and
#            exits 0) for the given pins. Result: the arrivals, or the error code and
#            message with the scratch folder cut out.
proc ga_sta {log pins} {
    foreach f {x.lib x.v} { close [open [file join $::scratch $f] w] }
    set exe [file join $::scratch fake_sta]
    set fh [open $exe w]
    puts $fh "#!/bin/sh\ncat <<'USFX_EOF'\n$log\nUSFX_EOF"
    close $fh
    file attributes $exe -permissions 0755
    set saved $::usfx::sta::sta_exe
    set ::usfx::sta::sta_exe $exe
    try {
        set args [list -dir [file join $::scratch sta] -liberty [list [file join $::scratch x.lib]] \
            -verilog [file join $::scratch x.v] -top t -pins $pins]
        set r [ga_error {usfx::sta::report_arrivals {*}$args}]
        if {$r eq "no error"} { set r [usfx::sta::report_arrivals {*}$args] }
    } finally {
        set ::usfx::sta::sta_exe $saved
    }
    string map [list $::scratch SCRATCH] $r
}

test gates-sta-1 {report_arrivals: three pins read from a synthetic log} -body {
    ga_sta "Startpoint: a\nUSFX_ARRIVAL p1/D 10 11 12 13\nUSFX_ARRIVAL p2/D 20 21 22 23.5\nUSFX_ARRIVAL p3/D 30 31 32 33" {p1/D p2/D p3/D}
} -match approx -result {p1/D {min_rise 10.0 min_fall 11.0 max_rise 12.0 max_fall 13.0} p2/D {min_rise 20.0 min_fall 21.0 max_rise 22.0 max_fall 23.5} p3/D {min_rise 30.0 min_fall 31.0 max_rise 32.0 max_fall 33.0}}

test gates-sta-2 {report_arrivals, one pin of three: inf, -inf, nan or a word in each of its four arrivals fails naming that pin and that arrival} -body {
    set out {}
    foreach v {inf -inf nan abc} {
        foreach i {0 1 2 3} {
            set vals {20 21 22 23}
            lset vals $i $v
            lappend out [lindex [ga_sta "USFX_ARRIVAL p1/D 10 11 12 13\nUSFX_ARRIVAL p2/D [join $vals { }]\nUSFX_ARRIVAL p3/D 30 31 32 33" {p1/D p2/D p3/D}] 1]
        }
    }
    lsort -unique [lmap m $out {regsub {\(.*\)} $m V}]
} -result {{sta: SCRATCH/sta/sta.log: pin p2/D has no max_fall arrival V} {sta: SCRATCH/sta/sta.log: pin p2/D has no max_rise arrival V} {sta: SCRATCH/sta/sta.log: pin p2/D has no min_fall arrival V} {sta: SCRATCH/sta/sta.log: pin p2/D has no min_rise arrival V}}

test gates-sta-3 {report_arrivals on a garbled report: a missing arrival, an unparsed arrival line, a pin reported twice, one not asked for; the log's error line} -body {
    list [ga_sta "USFX_ARRIVAL p1/D 10 11 12 13\nUSFX_ARRIVAL p3/D 30 31 32 33" {p1/D p2/D p3/D}] \
        [ga_sta "USFX_ARRIVAL p1/D 10 11 12 13\nUSFX_ARRIVAL p2/D 20 21 22\nUSFX_ARRIVAL p3/D 30 31 32 33" {p1/D p2/D p3/D}] \
        [ga_sta "USFX_ARRIVAL p1/D 10 11 12 13\nUSFX_ARRIVAL p1/D 10 11 12 13" {p1/D}] \
        [ga_sta "USFX_ARRIVAL p1/D 10 11 12 13\nUSFX_ARRIVAL q/D 10 11 12 13" {p1/D}] \
        [ga_sta "Error: x.lib line 3, syntax error\nUSFX_ARRIVAL p1/D 10 11 12 13" {p1/D}]
} -result {{{USFX STA} {sta: SCRATCH/sta/sta.log: no arrival reported for pin p2/D}} {{USFX STA} {sta: SCRATCH/sta/sta.log: unparsed arrival line "USFX_ARRIVAL p2/D 20 21 22"}} {{USFX STA} {sta: SCRATCH/sta/sta.log: pin p1/D reported twice}} {{USFX STA} {sta: SCRATCH/sta/sta.log: an arrival for pin q/D, which was not asked for}} {{USFX STA} {sta: SCRATCH/sta/sta.log: Error: x.lib line 3, syntax error}}}

test gates-sta-4 {OpenSTA's inputs: a Liberty, netlist, SPEF or SDF file that is not there fails naming it, before the tool runs} -body {
    foreach f {x.lib x.v} { close [open [file join $::scratch $f] w] }
    set base [list -dir [file join $::scratch sta4] -liberty [list [file join $::scratch x.lib]] -verilog [file join $::scratch x.v] -top t]
    set out {}
    foreach {key v} [list liberty [list [file join $::scratch x.lib] [file join $::scratch none.lib]] verilog [file join $::scratch none.v] \
            spef [file join $::scratch none.spef] sdf [file join $::scratch none.sdf]] {
        lappend out [string map [list $::scratch SCRATCH] [ga_error {usfx::sta::read_check {*}[dict replace $base -$key $v]}]]
    }
    set out
} -result {{{USFX STA} {sta: -liberty file SCRATCH/none.lib is not there}} {{USFX STA} {sta: -verilog file SCRATCH/none.v is not there}} {{USFX STA} {sta: -spef file SCRATCH/none.spef is not there}} {{USFX STA} {sta: -sdf file SCRATCH/none.sdf is not there}}}

# ga_child --
#   Purpose: run a Tcl script in a fresh tclsh whose PATH is a folder holding only
#            links to the given tools (so every other tool is missing). Result: what it
#            prints.
proc ga_child {tools script} {
    set bin [file join $::scratch bin-[join $tools -]]
    file mkdir $bin
    foreach t $tools {
        set p [lindex [auto_execok $t] 0]
        if {$p eq ""} { error "ga_child: $t is not on this PATH" }
        if {![file exists [file join $bin $t]]} { file link -symbolic [file join $bin $t] $p }
    }
    set f [file join $::scratch child.tcl]
    set fh [open $f w]
    puts $fh "lappend auto_path [list [file join $::usfx_root lib]]\n$script"
    close $fh
    set saved $::env(PATH)
    set ::env(PATH) $bin
    try {
        set out [exec [info nameofexecutable] $f 2>@1]
    } finally {
        set ::env(PATH) $saved
    }
    string map [list $::scratch SCRATCH] $out
}

test gates-tool-1 {OpenSTA not on PATH: reading the models fails {USFX STA} naming it} -body {
    ga_child {} {
        package require usfx::sta
        catch {usfx::sta::read_check -dir [file join [file dirname [info script]] sta_none] -liberty x.lib} m o
        puts [list [dict get $o -errorcode] $m]
    }
} -result {{USFX STA} {sta: sta not found on PATH}}

test gates-tool-2 {ngspice not on PATH (sh and stdbuf are): a run fails {USFX SPICE} naming it before any deck runs} -body {
    ga_child {sh stdbuf} {
        package require usfx::ngspice
        set d [file join [file dirname [info script]] ng_none]
        catch {usfx::ngspice::run -dir $d -name rc -template "* rc\n{{CONTROL}}" -values {} \
            -blocks {{fixed {a 1} sweep {} tstep_ps 10 tstop_ps 100}} -params {a} -probes {out} -meas {} -workers 1} m o
        puts [list [dict get $o -errorcode] $m]
    }
} -result {{USFX SPICE} {ngspice: ngspice not found on PATH (1 decks not run, first w0)}}

# ---------------------------------------------------------------- ngspice's log reader

test gates-log-1 {a log without its measurement, one point of three: fails naming that point and the meas; with it every point reads} -body {
    set blocks [list [list 0 {fixed {b 0} sweep {{a {1 2 3}}} tstep_ps 10 tstop_ps 1000}]]
    set log ""
    foreach a {1 2 3} {
        append log "USFX_BEGIN b0 $a\n"
        if {$a != 2} { append log "tdel                =  1.5e-10 targ=  1e-09 trig=  8.5e-10\n" }
        append log "USFX_END b0 $a\n"
    }
    set good [string map {"USFX_BEGIN b0 2\n" "USFX_BEGIN b0 2\ntdel = 2e-10\n"} $log]
    list [ga_error {usfx::ngspice::parse_log $log deck.cir $blocks {tdel}}] \
        [dict size [usfx::ngspice::parse_log $good deck.cir $blocks {tdel}]]
} -result {{{USFX SPICE} {point b=0 a=2: meas tdel did not appear (deck deck.cir)}} 3}

test gates-log-2 {a measurement of inf, nan or a word in one point of three fails naming that point} -body {
    set blocks [list [list 0 {fixed {b 0} sweep {{a {1 2 3}}} tstep_ps 10 tstop_ps 1000}]]
    lmap v {inf nan abc} {
        set log ""
        foreach a {1 2 3} { append log "USFX_BEGIN b0 $a\ntdel = [lindex [list 1e-10 $v] [expr {$a == 3}]]\nUSFX_END b0 $a\n" }
        ga_error {usfx::ngspice::parse_log $log deck.cir $blocks {tdel}}
    }
} -result {{{USFX SPICE} {point b=0 a=3: meas tdel gave "inf" (deck deck.cir)}} {{USFX SPICE} {point b=0 a=3: meas tdel gave "nan" (deck deck.cir)}} {{USFX SPICE} {point b=0 a=3: meas tdel gave "abc" (deck deck.cir)}}}

# ---------------------------------------------------------------- the rail and settle rules

test gates-rail-1 {the cell output's rail rule (charlib rail_tol of VDD): a start or end just past the tolerance, above or below its rail, fails; just inside passes} -body {
    set vdd [dict get $::job corner_settings vdd_v]
    set tol [expr {$::usfx::charlib::rail_tol * $vdd}]
    set out {}
    # A rising output: from 0 to VDD; each end moved just past / just inside, each side.
    foreach end {0 1} {
        foreach side {1 -1} {
            foreach o {1 0} {
                set v [list 0.0 0.9 $vdd]
                set i [expr {$end ? 2 : 0}]
                lset v $i [ga_just [lindex $v $i] $tol $side $o]
                lappend out [expr {[catch {usfx::charlib::out_edge $v $vdd p} m] ? "fail" : $m}]
            }
        }
    }
    set out
} -result {fail rise fail rise fail rise fail rise}

# ga_gwave --
#   Purpose: a synthetic glitch run at level 0 on a net of two segments: the receiver
#            pin (v2) is pre V before the aggressor's edge (at 950 ps) and end V at the
#            end, peak 0.9 V. Pure.
proc ga_gwave {pre end} {
    set t {0 500 900 1000 1020 1100 1220 4000}
    set v2 [list 0.0 $pre 0.0 0.0 0.9 0.5 $end $end]
    dict create time_ps $t v0 [lmap x $v2 {expr {0.5 * $x}}] v1 [lmap x $v2 {expr {0.9 * $x}}] v2 $v2 \
        a2 {0.0 0.0 0.0 0.0 0.9 1.8 1.8 1.8} vq {0.0 0.0 0.0 0.0 0.01 0.0 0.0 0.0}
}
proc ga_gctx {} {
    dict create vdd_v 1.8 segments 2 far v2 afar a2 \
        thresholds {delay_pct_rise 50 delay_pct_fall 50 slew_lower_pct_rise 20 slew_upper_pct_rise 80
            slew_lower_pct_fall 20 slew_upper_pct_fall 80 slew_derate 1.0}
}

test gates-settle-1 {the study's settle rule (study::measure_point: the victim's receiver pin ends within 10% of VDD of its rail): an end just past it above or below its rail, rising or falling, fails naming the point; just inside passes} -body {
    set vdd [dict get $::job corner_settings vdd_v]
    # The tolerance is a literal in study::measure_point (study.tcl), not a variable.
    set tol [expr {0.1 * $vdd}]
    set ctx [dict replace [ga_gctx] vdd_v $vdd far v2]
    set out {}
    foreach edge {rise fall} {
        set rail [expr {$edge eq "rise" ? $vdd : 0.0}]
        set from [expr {$vdd - $rail}]
        foreach side {1 -1} {
            foreach o {1 0} {
                set end [ga_just $rail $tol $side $o]
                set w [dict create time_ps {0 100 200 300 500 3000} vin [list $from $from $rail $rail $rail $rail] \
                    v0 [list $from $from $rail $rail $rail $rail] v2 [list $from $from $from $from $end $end]]
                set r [catch {usfx::study::measure_point $ctx [dict create edge $edge mode folded direction quiet] $w} m]
                lappend out [expr {$r ? [string match "point *victim receiver pin: ends at*not settled*" $m] ? "settle" : $m : "pass"}]
            }
        }
    }
    set out
} -result {settle pass settle pass settle pass settle pass}

test gates-rail-2 {the latch's rail rules (seqchar, charlib rail_tol of VDD): Q settled at a rail at the end, and held at its old rail before the edge under test, each just past above and below fails by name, just inside passes} -body {
    set vdd [dict get $::job corner_settings vdd_v]
    set tol [expr {$::usfx::charlib::rail_tol * $vdd}]
    set out {}
    foreach side {1 -1} {
        foreach o {1 0} {
            set end [ga_just $vdd $tol $side $o]
            lappend out [expr {[catch {usfx::seqchar::final_state [list 0.0 $end] 1 $vdd q} m] ? [string match "q: Q ends at*settled at neither rail" $m] ? "final" : $m : $m}]
        }
    }
    foreach side {1 -1} {
        foreach o {1 0} {
            set q [list 0.0 [ga_just 0.0 $tol $side $o] 0.0 $vdd]
            lappend out [expr {[catch {usfx::seqchar::held {0 100 200 300} $q 1 250 $vdd q} m] ? [string match "q: Q leaves*" $m] ? "held" : $m : "pass"}]
        }
    }
    set out
} -result {final new final new held pass held pass}

test gates-rail-3 {the receiver's flip rule (charlib rail_tol of VDD): Q at its quiet rail before the glitch and back at it at the end, each just past above and below fails by name, just inside passes} -body {
    set vdd [dict get $::job corner_settings vdd_v]
    set tol [expr {$::usfx::charlib::rail_tol * $vdd}]
    set out {}
    foreach at {before end} {
        foreach side {1 -1} {
            foreach o {1 0} {
                set q {0.0 0.0 0.0 0.3 0.0}
                lset q [expr {$at eq "before" ? 1 : 4}] [ga_just 0.0 $tol $side $o]
                set r [catch {usfx::receiver::judge 0 {0 100 200 300 400} $q 150 $vdd g} m]
                lappend out [expr {$r ? [string match "g: Q *not*at its quiet rail*" $m] ? $at : $m : "pass"}]
            }
        }
    }
    set out
} -result {before pass before pass end pass end pass}

test gates-settle-2 {the glitch run's rules (glitch rail_tol and settle_tol of VDD): held at its rail before the edge and settled at the end, each just past above and below fails by name, just inside passes} -body {
    set held [expr {$::usfx::glitch::rail_tol * 1.8}]
    set settle [expr {$::usfx::glitch::settle_tol * 1.8}]
    set out {}
    foreach side {1 -1} {
        foreach o {1 0} {
            set r [catch {usfx::glitch::measure [ga_gctx] {level 0} [ga_gwave [ga_just 0.0 $held $side $o] 0.0] 0.8 950 p} m]
            lappend out [expr {$r ? [string match "p: the victim is not held*" $m] ? "held" : $m : "pass"}]
        }
    }
    foreach side {1 -1} {
        foreach o {1 0} {
            set r [catch {usfx::glitch::measure [ga_gctx] {level 0} [ga_gwave 0.0 [ga_just 0.0 $settle $side $o]] 0.8 950 p} m]
            lappend out [expr {$r ? [string match "p: the victim has not settled*" $m] ? "settle" : $m : "pass"}]
        }
    }
    set out
} -result {held pass held pass settle pass settle pass}

file delete -force $::scratch
cleanupTests
