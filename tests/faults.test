# faults.test -- the user's planted faults (issue 7). Each is an input this file builds
# from the CI sample's result (an altered study, deck context or netlist), never a branch
# of the production code, and each must be caught on the affected nets by a value outside
# its tolerance, not by a tool or simulator error, and NOT on another driver's nets:
#   (a) the hold view given +3 instead of its hold factor (lpflow_isobufsrc_1's nets):
#       the models stage writes the min SPEF with it; OpenSTA on that SPEF against the
#       fold the study measured for the min view (usfx::flow::carried) is far outside the
#       path gate (10%) on isobufsrc_1's nets and inside it on every other net. The SDF's
#       min, a coupled run, does not take a factor at all.
#   (b) same and opposite direction swapped in the study of lpflow_isobufsrc_1: its net
#       deck's aggressor is driven through an inverter and its probes are inverted copies
#       of the real aggressor wire, so the study sees the labelled direction while the
#       aggressor switches the other way; the study runs again on isobufsrc_1 and, as the
#       control, lpflow_inputiso1p_1 (clean deck);
#   (c) the channel length of lpflow_isobufsrc_1's pull-down (nfet) transistors doubled
#       in the extracted netlist the study simulates; the runs again as in (b).
#   For (b) and (c) the study's runner and reduce stage run the clean job's extreme
#   points of both drivers again with the fault planted, and the independent checks of
#   tests/indep.tcl (their own decks, on the netlists the layout step extracted, in the
#   direction a row is labelled with) replay the rows this gives: isobufsrc_1's values
#   are outside the tolerance (1% or 1 ps), inputiso1p_1's all inside.
# The runs here are small (see ::faults::rerun): 12 points in one runner call per fault.
source [file join [file dirname [info script]] common.tcl]
package require usfx::flow

testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
    && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint shared [file isdirectory [file join $::usfx_shared references skywater-pdk-rcx]]
testConstraint indep [expr {[testConstraint kit] && [testConstraint ngspice] && [testConstraint shared]}]

namespace eval ::faults {
    variable victim lpflow_isobufsrc_1
    variable control lpflow_inputiso1p_1
    variable dir [file join [tcltest::temporaryDirectory] faults]
}
set J [::job]

# The nets of the given drivers in the clean job.
proc ::faults::nets {J drivers} {
    lmap n [dict get $J nets] {expr {[lindex $n 0] in $drivers ? $n : [continue]}}
}

# The clean study with the hold view of one driver's nets given factor k: its hold fits
# (both edges) and the min SPEF's factor.
proc ::faults::hold_given {J drv k} {
    set S [dict get $J study]
    dict for {len byv} [dict get $S fits $drv] {
        foreach edge [dict keys [dict get $byv hold]] {
            dict set S fits $drv $len hold $edge factor $k
        }
        dict set S spef_factors $drv $len min $k
    }
    return $S
}

# Fault (b): the deck context of a driver with its aggressor switching against the label.
# The real aggressor wire is renamed b0..bN and driven from an inverted copy of its input;
# a0 and aN, the nodes the study probes, are inverted copies of b0 and bN.
proc ::faults::swapped {ctx} {
    set n [dict get $ctx segments]
    set v [dict get $ctx values]
    set inst [regsub -all {\ma(\d+)\M} [dict get $v INSTANCES] {b\1}]
    set inst [regsub {\main\M} $inst ainx]
    append inst "\nBswap_in ainx 0 V={vdd_v}-V(ain)\nBswap_a0 a0 0 V={vdd_v}-V(b0)\nBswap_a$n a$n 0 V={vdd_v}-V(b$n)"
    dict set v INSTANCES $inst
    dict set v WIRE [regsub -all {\ma(\d+)\M} [dict get $v WIRE] {b\1}]
    dict set ctx values $v
    return $ctx
}

# Fault (c): a copy of an extracted netlist with every nfet's channel length doubled.
# Result: the path of the copy.
proc ::faults::long_nfets {path out} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    set lines {}
    set n 0
    foreach line [split $text \n] {
        if {[regexp {sky130_fd_pr__nfet_} $line] && [regexp {\ml=([0-9.]+)\M} $line -> l]} {
            regsub {\ml=[0-9.]+\M} $line "l=[expr {2.0 * $l}]" line
            incr n
        }
        lappend lines $line
    }
    if {$n == 0} { error "$path: no nfet with a channel length" }
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    return $out
}

# The study's runner and reduce stage again, with the given cells (netlists) and a
# transform of the victim's deck context, on the points the clean job reports for the
# victim and the control driver: each slew pair's extreme coupled row of points.csv (its
# offset, in the direction it is labelled) and the victim alone at SF=0 beside it. The
# result as the independent checks read a job: the clean job's dict with these two drivers
# and their nets, and a points.csv of those rows carrying the delays this run measured
# (coupled: the view's crossing, usfx::study::classify; delay_sf0_ps: the fold at 0). Its
# cells stay the clean job's: the independent checks simulate the netlists the layout
# step extracted.
proc ::faults::rerun {J name cells transform} {
    variable victim
    variable control
    variable dir
    set drivers [list $victim $control]
    set job [dict get $J job]
    dict set job drivers $drivers
    set nets [::faults::nets $J $drivers]
    set out [file join $dir $name]
    set kit [usfx::kit::locate -name [dict get $job kit] -pdk_root $::env(PDK_ROOT)]
    set kit [usfx::kit::models_section $kit [dict get $job corner_settings models] [file join $out models]]
    set ctxs [usfx::flow::contexts $kit $job [dict get $J thresholds] [dict get $J perunit] \
        $cells [dict get $J liberty]]
    dict set ctxs $victim [{*}$transform [dict get $ctxs $victim]]
    # The extreme row of every slew pair of the two drivers (usfx::hist::extremes: the
    # view's extreme, noise left out).
    set rows [lmap r [usfx::hist::extremes $job [dict get $J study rows]] {
        expr {[dict get $r driver] in $drivers ? $r : [continue]}
    }]
    set a0 [usfx::study::quiet_aslew $job]
    set pts {}
    foreach r $rows {
        dict with r {}
        lappend pts [usfx::study::pt $driver coupled $length_um $victim_slew_ps $aggressor_slew_ps $offset_ps $edge $direction 1] \
            [usfx::study::pt $driver folded $length_um $victim_slew_ps $a0 0 $edge quiet 0]
    }
    file mkdir $out
    set M [usfx::study::simulate $ctxs [lsort -unique $pts] [file join $out run] [usfx::flow::cores] $name]
    set new {}
    foreach r $rows {
        dict with r {}
        set cp [usfx::study::pt $driver coupled $length_um $victim_slew_ps $aggressor_slew_ps $offset_ps $edge $direction 1]
        set c [usfx::study::classify $job $cp [dict get $M $cp]]
        dict set r delay_coupled_ps [dict get $c delay_coupled_ps]
        dict set r noise [dict get $c noise]
        dict set r delay_sf0_ps [dict get $M [usfx::study::pt $driver folded $length_um $victim_slew_ps $a0 0 $edge quiet 0] delay_first_ps]
        lappend new $r
    }
    set R [dict merge $J [dict create job $job nets $nets]]
    dict set R study rows $new
    dict set R files points [usfx::report::write_points [file join $out points.csv] $R]
    return $R
}


# The independent replay of a result: per driver, every row of its points.csv (a slew
# pair's extreme: its coupled delay, in the direction the row is labelled, and its
# uncoupled delay, delay_sf0_ps), each against this file's own run. Result: dict driver ->
# {checked N bad LINES}, each bad line naming the value and both numbers.
proc ::faults::replay {R} {
    catch {namespace delete ::indep}
    set ::usfx_job $R
    source [file join $::usfx_root tests indep.tcl]
    set pts [dict create]
    foreach r [::indep::rows] {
        dict with r {}
        dict set pts [::indep::cid $r] [::indep::coupled $r]
        dict set pts [::indep::fid $driver $length_um $victim_slew_ps $edge 0] \
            [::indep::folded $driver $length_um $victim_slew_ps $edge 0]
    }
    file mkdir $::indep::scratch
    set ::indep::results [::indep::simulate $pts]
    set out [dict create]
    foreach drv [::indep::cfg drivers] { dict set out $drv [dict create checked 0 bad {}] }
    foreach r [::indep::rows] {
        dict with r {}
        set what "[::indep::short $driver] $edge $direction $victim_slew_ps/$aggressor_slew_ps"
        dict with out $driver {
            incr checked 2
            lappend bad [::indep::check "$what delay_coupled_ps" $delay_coupled_ps [::indep::rowsim $r]] \
                [::indep::check "$what delay_sf0_ps" $delay_sf0_ps [::indep::foldsim $driver $length_um $victim_slew_ps $edge 0]]
            set bad [::indep::bad $bad]
        }
    }
    file delete -force $::indep::scratch
    return $out
}

# The verdict of a replay: how many of the victim's values are outside the tolerance
# (each bad line names the value and both numbers), of how many; the control's bad lines
# (none) and how many it had checked. The CI sample holds 8 slew pairs per driver (both
# edges and directions, the training and the held-out pair): 16 values each.
proc ::faults::verdict {rep} {
    variable victim
    variable control
    list [llength [dict get $rep $victim bad]] [dict get $rep $victim checked] \
        [dict get $rep $control bad] [dict get $rep $control checked]
}

# ---------------------------------------------------------------- (a) hold view at +3

test faults-hold-1 {(a) the hold view given +3 on isobufsrc_1's nets: the min SPEF misses the study's fold on those nets, by more than the path gate, and on no other net} -constraints indep -body {
    set R [dict merge $J [dict create out [file join $::faults::dir hold] \
        study [::faults::hold_given $J $::faults::victim 3]]]
    file mkdir [file join $::faults::dir hold run]
    set rc [catch {usfx::flow::models $R} msg opts]
    set named [lsort -unique [regexp -all -inline {pin_[a-z0-9_]+um} $msg]]
    set want [lmap n [::faults::nets $J [list $::faults::victim]] {dict get [usfx::flow::names {*}$n] net}]
    # Every error is the min SPEF's and past the gate (measured on the CI sample: +231%
    # rising, +33% falling, the fold at 3 against the floor's).
    set pcts [regexp -all -inline {\(\+[0-9.]+%} $msg]
    list $rc [dict get $opts -errorcode] [expr {$named eq [lsort $want]}] \
        [regexp -all {max SPEF} $msg] [llength $pcts] \
        [expr {[llength $pcts] && [tcl::mathfunc::min {*}[lmap p $pcts {string trim $p (+%}]] > [dict get $J job gates path_delay_pct]}]
} -result {1 {USFX MODEL} 1 0 2 1}

test faults-hold-2 {(a) without the fault every SPEF carries the study's fold (the check the fault trips is clean)} -constraints indep -body {
    usfx::flow::carried [dict get $J job] [dict get $J study] [dict get $J sta spef]
} -result {}

test faults-hold-3 {(a) the SDF's min is a coupled run: the hold factor does not reach it} -constraints indep -body {
    set S [::faults::hold_given $J $::faults::victim 3]
    string equal [usfx::sdf::text [usfx::flow::sdf_dict [dict get $J job] [dict get $J nets] [dict get $J cells] [dict get $S sdf]]] \
        [usfx::sdf::text [usfx::flow::sdf_dict [dict get $J job] [dict get $J nets] [dict get $J cells] [dict get $J study sdf]]]
} -result 1

# -------------------------------------------------- (b) directions swapped in the study

test faults-swap-1 {(b) same and opposite swapped in isobufsrc_1's study: each of its coupled extremes is caught by the independent replay, its uncoupled delays and every value of inputiso1p_1 (clean deck, same run) are not} -constraints indep -body {
    set R [::faults::rerun $J swap [dict get $J cells] ::faults::swapped]
    set ::faults::swap [::faults::replay $R]
    # The swap moves every coupled delay (measured: 5% to 336% off); the victim alone at
    # SF=0 does not see the aggressor, so its 8 uncoupled values agree.
    list {*}[::faults::verdict $::faults::swap] \
        [llength [lsearch -all -inline [dict get $::faults::swap $::faults::victim bad] *delay_coupled_ps*]]
} -result {8 16 {} 16 8}

# ------------------------------------------------ (c) pull-down channel length doubled

test faults-long-1 {(c) isobufsrc_1's nfet channel lengths doubled in the netlist its study simulates: caught by the independent replay on each of its values, on none of inputiso1p_1's} -constraints indep -body {
    set cells [dict get $J cells]
    set path [dict get $cells $::faults::victim netlist]
    dict set cells $::faults::victim netlist \
        [::faults::long_nfets $path [file join $::faults::dir long netlist [file tail $path]]]
    set R [::faults::rerun $J long $cells {apply {{c} {return $c}}}]
    set ::faults::long [::faults::replay $R]
    # Every value moves: the uncoupled delays by 11% to 19%, the coupled ones by 5% to 32%
    # (measured).
    ::faults::verdict $::faults::long
} -result {16 16 {} 16}

test faults-long-2 {(c) the altered netlist: every nfet's l doubled, nothing else} -body {
    set d [file join [tcltest::temporaryDirectory] faults-l]
    set in [file join $d in.spice]
    file mkdir $d
    set fh [open $in w]
    puts $fh "X1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nX2 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"
    close $fh
    set fh [open [::faults::long_nfets $in [file join $d out.spice]]]
    set t [read $fh]
    close $fh
    set t
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] faults-l]
} -result {X1 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.3
X2 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
}

file delete -force $::faults::dir
cleanupTests
