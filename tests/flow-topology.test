# flow-topology.test -- the wire topologies of the study (one aggressor or two, driven from the
# victim's side or from the far end): their per-unit values, their net decks, the CI
# sample's nets in every topology through the models, the folds its SPEF carries, and
# its coupled extremes replayed by the test's own decks.
source [file join [file dirname [info script]] common.tcl]
package require usfx::flow
source [file join $::usfx_root tests cases net_context.tcl]

proc tp_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}
set J [::job]
source [file join $::usfx_root tests indep.tcl]

# ---------------------------------------------------------------- per-unit values
test topo-wire-1 {one aggressor: the victim's values are the one-neighbour wire's; two: the victim's Cg is its area term alone, its coupling twice, each aggressor's Cg the one-neighbour value} -body {
    set pu [dict get $J perunit]
    set one [usfx::wire::topology $pu one_near 1 near]
    set two [usfx::wire::topology $pu two_far 2 far]
    set area [expr {[dict get $pu area_af_um2] * [dict get $pu width_um] / 1000.0}]
    list [expr {[dict get $one cg_ff_per_um] == [dict get $pu cg_ff_per_um] && [dict get $one cc_ff_per_um] == [dict get $pu cc_ff_per_um]}] \
        [expr {abs([dict get $two cg_ff_per_um] - $area) < 1e-12}] \
        [expr {abs([dict get $two cc_ff_per_um] - 2 * [dict get $pu cc_ff_per_um]) < 1e-12}] \
        [expr {[dict get $two cga_ff_per_um] == [dict get $pu cg_ff_per_um] && [dict get $two cc_one_ff_per_um] == [dict get $pu cc_ff_per_um]}] \
        [dict get $two aggressors] [dict get $two end]
} -result {1 1 1 1 2 far}

test topo-wire-2 {a topology with three aggressors, or driven from the middle, is refused} -body {
    set pu [dict get $J perunit]
    list [tp_error {usfx::wire::topology $pu x 3 near}] [lindex [tp_error {usfx::wire::topology $pu x 1 middle}] 0]
} -result {{{USFX WIRE} {wire::topology x: 3 aggressors (one or two: one on each side)}} {USFX ARGS}}

test topo-wire-3 {the coupled wires: one aggressor as before (5N+3 elements), a second one built and coupled the same way on the victim's other side (8N+5); the same prefix twice is refused} -body {
    set one [usfx::wire::pair_netlist -segments 10]
    set two [usfx::wire::pair_netlist -segments 10 -aggressor2_prefix b]
    list [llength $one] [llength $two] [llength [lmap l $one {expr {$l in $two ? [continue] : $l}}]] \
        [llength [lsearch -all -regexp $two {^Ccv_b_\d+ v\d+ b\d+ }]] \
        [lindex [tp_error {usfx::wire::pair_netlist -segments 2 -aggressor2_prefix a}] 0]
} -result {53 85 0 11 {USFX WIRE}}

# ---------------------------------------------------------------- decks
proc tctx {topo aggs end} {
    set pu [dict merge $::net_perunit [dict create aggressors $aggs end $end topology $topo \
        cg_ff_per_um [expr {$aggs == 2 ? 0.01 : 0.04}] cc_ff_per_um [expr {$aggs * 0.1}]]]
    ::net_context "" $pu
}
test topo-deck-1 {each topology's deck: the aggressor's driver at the victim's side or the far end, its receiver at the other; a second aggressor on the other side; the victim's own Cg, each aggressor's Cg, one aggressor's Cc and their count} -body {
    set out {}
    foreach {t a e} {one_near 1 near one_far 1 far two_near 2 near two_far 2 far} {
        set v [dict get [tctx $t $a $e] values]
        set inst [lmap l [split [dict get $v INSTANCES] \n] {lrange $l 0 0}]
        set ad [lsearch -inline -regexp [split [dict get $v INSTANCES] \n] {^Xad }]
        lappend out [list $t $inst [lindex $ad 1] [lindex $ad end-1] [dict get $v AGGRESSORS] [dict get $v CG_FF_PER_UM] \
            [dict get $v CGA_FF_PER_UM] [dict get $v CC_FF_PER_UM]]
    }
    set out
} -result {{one_near {Xvd Xad Xvr Xar} ain a0 1 0.04 0.04 0.1} {one_far {Xvd Xad Xvr Xar} ain a10 1 0.04 0.04 0.1} {two_near {Xvd Xad Xbd Xvr Xar Xbr} ain a0 2 0.01 0.04 0.1} {two_far {Xvd Xad Xbd Xvr Xar Xbr} ain a10 2 0.01 0.04 0.1}}

test topo-deck-2 {the aggressor's timing is read beside the victim's receiver pin in every topology (the far-driven aggressor's driver pin); a context without topology values is refused} -body {
    list [dict get [tctx one_far 1 far] afar] [dict get [tctx two_near 2 near] afar] \
        [tp_error {::net_context "" {r_ohm_per_um 0.9 cg_ff_per_um 0.04 cc_ff_per_um 0.1}}]
} -result {a10 a10 {{USFX ARGS} {study::context: lpflow_isobufsrc_1: the per-unit values have no aggressors (usfx::wire::topology gives them)}}}

test topo-job-1 {the jobs' topologies: the matrix runs every topology for every driver, the CI sample each topology at least once; one_near (the base) cannot be left out; an unknown topology or driver is refused} -body {
    list [dict get [usfx::config::job] topologies] \
        [lsort -unique [lmap n [dict get $J nets] {lindex $n 2}]] \
        [tp_error {usfx::config::job {topologies {one_far all}}}] \
        [lindex [tp_error {usfx::config::job {topologies {one_near all three_near all}}}] 1] \
        [lindex [tp_error {usfx::config::job {topologies {one_near all one_far {lpflow_x}}}}] 1]
} -result {{one_near all one_far all two_near all two_far all} {one_far one_near two_far two_near} {{USFX ARGS} {job: topologies: the base topology one_near is not among them}} {job: topologies: three_near is not a topology of the study (one_near, one_far, two_near, two_far)} {job: topologies one_far: lpflow_x is not a driver of the job (lpflow_inputiso0p_1, lpflow_inputiso1p_1, lpflow_isobufsrc_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4)}}

test topo-job-2 {every net of every topology is in the run folder's candidates (the Verilog, both SPEFs, the SDF), named with its topology but for the base; the switch-factor table and points.csv carry the topology} -body {
    set v [readfile [dict get $J candidates verilog]]
    set bad {}
    foreach n [dict get $J nets] {
        set nm [usfx::flow::names [dict get $J job] $n]
        if {[lindex $n 2] ne "one_near" && ![string match *_[lindex $n 2] [dict get $nm net]]} { lappend bad "name [dict get $nm net]" }
        if {[string first [dict get $nm net] $v] < 0} { lappend bad "verilog [dict get $nm net]" }
        foreach f {spef_max spef_min sdf} {
            if {[string first [dict get $nm [expr {$f eq "sdf" ? "drv" : "net"}]] [readfile [dict get $J candidates $f]]] < 0} { lappend bad "$f [dict get $nm net]" }
        }
    }
    list $bad [lsort -unique [lmap r [::csv_list [dict get $J files switch_factors]] {dict get $r topology}]] \
        [lsort -unique [lmap r [::csv_list [dict get $J files points]] {dict get $r topology}]]
} -result {{} {one_far one_near two_far two_near} {one_far one_near two_far two_near}}

test topo-fold-1 {the max SPEF of every net of every topology folds its fitted factor on each aggressor's Cc: node caps sum to L*(Cg + SF*n*Cc), Cg and Cc derived here from the RCX tables and the tech files} -body {
    set pu [::indep::pu]
    set names {poly Poly li1 {Local interconnect} met1 Metal1 met2 Metal2 met3 Metal3}
    set w [expr {[lindex [::indep::lef [::indep::read [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]] [::indep::cfg layer]] 0]}]
    set area [expr {[dict get [::indep::tsv capacitance-parallel.tsv] [dict get $names [::indep::cfg under]] [dict get $names [::indep::cfg layer]]] * $w / 1000.0}]
    set spef [::indep::spef [dict get $J candidates spef_max]]
    set bad {}
    foreach n [dict get $J nets] {
        lassign $n drv len topo
        set ts [dict get $J job topology_settings $topo]
        set cg [expr {[dict get $ts aggressors] == 2 ? $area : [dict get $pu cg_ff_per_um]}]
        set cc [expr {[dict get $ts aggressors] * [dict get $pu cc_ff_per_um]}]
        set k [tcl::mathfunc::max {*}[lmap r [::csv_list [dict get $J files switch_factors]] {
            expr {[dict get $r driver] eq $drv && [dict get $r length_um] == $len && [dict get $r topology] eq $topo && [dict get $r view] eq "setup" ? [dict get $r factor] : [continue]}
        }]]
        set net [dict get $spef [dict get [usfx::flow::names [dict get $J job] $n] net]]
        set c [::tcl::mathop::+ {*}[lmap {node v} [dict get $net caps] {set v}]]
        set want [expr {$len * ($cg + $k * $cc)}]
        if {abs($c - $want) > 1e-3 * $want + 1e-3} { lappend bad "$drv $len $topo: [format %.4f $c] fF, want [format %.4f $want]" }
    }
    set bad
} -result {}

# The test's own deck of a coupled point in any topology (tests/indep.tcl's instances,
# models and per-unit values, the victim's Cg and Cc following the topology as
# topo-fold-1 derives them): aggressors driven from the victim's side or the far end.
proc own_coupled {row} {
    set pu [::indep::pu]
    set n [::indep::cfg segments]
    set agg [::indep::cfg aggressor_driver]
    set rcv [::indep::cfg receiver]
    set ts [dict get $::J job topology_settings [dict get $row topology]]
    set aggs [lrange {a b} 0 [expr {[dict get $ts aggressors] - 1}]]
    set far [expr {[dict get $ts end] eq "far"}]
    set names {poly Poly li1 {Local interconnect} met1 Metal1 met2 Metal2 met3 Metal3}
    set w [lindex [::indep::lef [::indep::read [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]] [::indep::cfg layer]] 0]
    set area [expr {[dict get [::indep::tsv capacitance-parallel.tsv] [dict get $names [::indep::cfg under]] [dict get $names [::indep::cfg layer]]] * $w / 1000.0}]
    set cgv [expr {[llength $aggs] == 2 ? $area : [dict get $pu cg_ff_per_um]}]
    dict with row {}
    set vdd $::indep::vdd_v
    set t [::indep::head "topology replay: $driver $topology $length_um um" [list $driver $agg $rcv]]
    append t "Vdd vdd 0 $vdd\n"
    lassign [::indep::ramp [::indep::cfg vin_t50_ps] $victim_slew_ps] tv0 tv1
    lassign [::indep::ramp [expr {[::indep::cfg vin_t50_ps] + $offset_ps}] $aggressor_slew_ps] ta0 ta1
    set shift [expr {max(0.0, -$offset_ps) * 1e-12}]
    lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] vf vt
    lassign [expr {$direction eq "same" ? [list $vf $vt] : [list $vt $vf]}] af at
    append t "Vin vin 0 PWL(0 $vf [expr {$tv0 + $shift}] $vf [expr {$tv1 + $shift}] $vt)\n"
    append t "Vagg ain 0 PWL(0 $af [expr {$ta0 + $shift}] $af [expr {$ta1 + $shift}] $at)\n"
    append t [::indep::inst Xdrv $driver {A vin X n0}] \n [::indep::inst Xrcv $rcv [list D n$n Q q]] \n
    foreach g $aggs {
        append t [::indep::inst X${g}drv $agg [list A ain X $g[expr {$far ? $n : 0}]]] \n
        append t [::indep::inst X${g}rcv $rcv [list D $g[expr {$far ? 0 : $n}] Q ${g}q]] \n
    }
    set rs [expr {$length_um * [dict get $pu r_ohm_per_um] / $n}]
    for {set i 0} {$i <= $n} {incr i} {
        set k [expr {$i == 0 || $i == $n ? 0.5 : 1.0}]
        if {$i > 0} { append t "Rv$i n[expr {$i - 1}] n$i $rs\n" }
        append t "Cgv$i n$i 0 [expr {$k * $length_um * $cgv / $n}]f\n"
        foreach g $aggs {
            if {$i > 0} { append t "R$g$i $g[expr {$i - 1}] $g$i $rs\n" }
            append t "Cg$g$i $g$i 0 [expr {$k * $length_um * [dict get $pu cg_ff_per_um] / $n}]f\n"
            append t "Cc$g$i n$i $g$i [expr {$k * $length_um * [dict get $pu cc_ff_per_um] / $n}]f\n"
        }
    }
    set v50 [expr {$vdd / 2.0}]
    set E [expr {$edge eq "rise" ? "RISE" : "FALL"}]
    set which [expr {$direction eq "same" ? 1 : "LAST"}]
    set stop [expr {int([::indep::cfg vin_t50_ps] + abs($offset_ps) + $victim_slew_ps * 2 + 2500 + 60.0 * $length_um * ($cgv + 6 * [dict get $pu cc_ff_per_um]))}]
    append t ".control\nset num_threads=1\ntran 2p ${stop}p 0 2p\n"
    append t "meas tran d TRIG v(vin) VAL=$v50 $E=1 TARG v(n$n) VAL=$v50 $E=$which\nquit\n.endc\n.end\n"
    set dir [file join $::indep::scratch topo_[dict get $row topology]_${edge}_$direction]
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]; puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"; close $fh
    set fh [open [file join $dir deck.cir] w]; puts -nonewline $fh $t; close $fh
    set log [exec sh -c {cd "$1" && ngspice -b deck.cir 2>&1} sh $dir]
    if {[regexp -nocase -line {^.*(error|failed|aborted|singular).*$} $log line]} { error "$dir: ngspice said \"$line\"" }
    if {![regexp -line {^d\s+=\s+(\S+)} $log -> d]} { error "$dir: no delay measured" }
    return [expr {$d * 1e12}]
}
test topo-indep-1 {the coupled extremes of every topology but the base (each edge's opposite-direction training extreme, the setup view) replayed by the test's own deck: within 1% or 1 ps} -body {
    set rows [::csv_list [dict get $J files points]]
    set bad {}
    set n 0
    foreach topo {one_far two_near two_far} {
        foreach edge {rise fall} {
            set best ""
            foreach r $rows {
                if {[dict get $r topology] ne $topo || [dict get $r edge] ne $edge || [dict get $r direction] ne "opposite"
                    || [dict get $r noise] || [dict get $r heldout]} continue
                if {$best eq "" || [dict get $r delay_coupled_ps] > [dict get $best delay_coupled_ps]} { set best $r }
            }
            if {$best eq ""} { lappend bad "$topo $edge: no row"; continue }
            incr n
            set d [own_coupled $best]
            if {![::indep::agree [dict get $best delay_coupled_ps] $d]} {
                lappend bad "$topo $edge: job [dict get $best delay_coupled_ps] ps, here [format %.2f $d] ps"
            }
        }
    }
    list $n $bad
} -cleanup {
    file delete -force $::indep::scratch
} -result {6 {}}

test topo-report-1 {the report counts the coupled and folded points of each topology and gives the job's wall time; section 1's table has the topology} -body {
    set t [readfile [dict get $J files report]]
    set ok {}
    foreach topo [dict keys [dict get $J job topologies]] {
        lappend ok [regexp -line "^\\s+$topo\\s+\\d+\\s+\\d+\\s+\\d+\\s*$" $t]
    }
    list $ok [regexp {wall time [0-9.]+ minutes on \d+ workers} $t] [regexp -line {^\s+driver\s+topology\s+len_um\s+edge\s+view\s+factor} $t]
} -result {{1 1 1 1} 1 1}

cleanupTests
