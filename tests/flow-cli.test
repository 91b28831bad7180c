# flow-cli.test -- bin/usfx: ramp, point and the errors of its key parser.
source [file join [file dirname [info script]] common.tcl]

set usfx [file join $::usfx_root bin usfx]
proc usfx {args} {
    set rc [catch {exec tclsh $::usfx {*}$args 2>@1} out]
    regsub {\nchild process exited abnormally$} $out {} out
    return [list $rc $out]
}

test cli-ramp-1 {the paper's worst case: a fast aggressor ending as the victim crosses 50%} -body {
    usfx ramp --victim-slew 1200 --aggressor-slew 120 --offset -100 --direction opposite
} -result {0 3.000000}
test cli-ramp-2 {same direction, starting together: -1} -body {
    usfx ramp --victim-slew 1200 --aggressor-slew 120 --offset -900 --direction same
} -result {0 -1.000000}
test cli-ramp-3 {explicit thresholds need no kit} -body {
    set save $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
    set r [usfx ramp --victim-slew 1200 --aggressor-slew 120 --offset -100 --direction opposite \
        --slew-lower-pct 20 --slew-upper-pct 80]
    set ::env(PDK_ROOT) $save
    set r
} -result {0 3.000000}
test cli-ramp-4 {one threshold alone is refused} -body {
    usfx ramp --victim-slew 1200 --aggressor-slew 120 --offset -100 --direction opposite --slew-lower-pct 20
} -result {1 {usfx: usfx ramp: give both --slew-lower-pct and --slew-upper-pct, or neither}}
test cli-ramp-5 {a missing key is named} -body {
    usfx ramp --victim-slew 1200 --aggressor-slew 120 --direction opposite
} -result {1 {usfx: usfx ramp: missing -offset}}
test cli-ramp-6 {an unknown key is named} -body {
    usfx ramp --victim-slew 1200 --aggressor-slew 120 --offset 0 --direction opposite --speed 3
} -result {1 {usfx: usfx ramp: unknown key -speed}}
test cli-ramp-7 {a bad direction is named} -body {
    usfx ramp --victim-slew 1200 --aggressor-slew 120 --offset 0 --direction sideways
} -result {1 {usfx: usfx ramp: --direction: "sideways" is not one of opposite, same}}
test cli-cmd-1 {an unknown command} -body {
    usfx fly
} -result {1 {usfx: usage: usfx run|point|ramp|goldens|bench ... (unknown command "fly")}}
test cli-point-1 {every driver of the study has a net deck: clkbufkapwr_4 (no SLEEP pin, KAPWR at VPWR), a falling victim} -body {
    lassign [usfx point --driver lpflow_clkbufkapwr_4 --length 300 --victim-slew 400 --aggressor-slew 20 \
        --offset 100 --direction opposite --edge fall --out [file join [tcltest::temporaryDirectory] cli_point_clkbuf]] rc out
    set lines [split [string trim $out] \n]
    set d [dict create]
    foreach a [split [lindex $lines end-1] ,] b [split [lindex $lines end] ,] { dict set d $a $b }
    list $rc [dict get $d driver] [dict get $d edge] \
        [expr {[dict get $d delay_sf0_ps] < [dict get $d delay_sf1_ps] && [dict get $d delay_sf1_ps] < [dict get $d delay_sf3_ps]}] \
        [expr {[dict get $d sf_exact] >= -1 && [dict get $d sf_exact] <= 3}]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] cli_point_clkbuf]
} -result {0 lpflow_clkbufkapwr_4 fall 1 1}
test cli-run-1 {an unknown sample and an unknown key of run are refused by name} -body {
    list [usfx run --sample nightly --out [file join [tcltest::temporaryDirectory] cli_run]] \
        [usfx run --speed 3]
} -result {{1 {usfx: job: unknown sample "nightly" (known: ci)}} {1 {usfx: usfx run: unknown key -speed}}}
test cli-point-2 {a cell that is no driver of the study} -body {
    usfx point --driver lpflow_bleeder_1 --length 100 --victim-slew 50 --aggressor-slew 20 \
        --offset 200 --direction opposite
} -returnCodes ok -match glob -result {1 {usfx: point: driver lpflow_bleeder_1 is not a driver of the study*}}
test cli-point-3 {a negative length} -body {
    usfx point --driver lpflow_isobufsrc_1 --length -5 --victim-slew 50 --aggressor-slew 20 \
        --offset 200 --direction opposite
} -match glob -result {1 {usfx: usfx point: --length: -5 um is outside the accepted range: above 0 and at most * um (*)}}
test cli-point-4 {one point: a header and one row; coupled delay between the folds at 2 and 3 at this offset} -body {
    lassign [usfx point --driver lpflow_isobufsrc_1 --length 100 --victim-slew 50 \
        --aggressor-slew 20 --offset 200 --direction opposite --factor 2.5 \
        --out [file join [tcltest::temporaryDirectory] cli_point]] rc out
    set lines [split [string trim $out] \n]
    set h [split [lindex $lines end-1] ,]
    set v [split [lindex $lines end] ,]
    set d [dict create]
    foreach a $h b $v { dict set d $a $b }
    list $rc $h [dict get $d edge] [expr {[dict get $d delay_sf2_ps] < [dict get $d delay_coupled_ps]}] \
        [expr {[dict get $d delay_sf2_ps] < [dict get $d delay_folded_ps] && [dict get $d delay_folded_ps] < [dict get $d delay_sf3_ps]}]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] cli_point]
} -result {0 {driver topology length_um victim_slew_ps aggressor_slew_ps offset_ps direction edge delay_coupled_ps noise delay_sf0_ps delay_sf1_ps delay_sf2_ps delay_sf3_ps sf_exact factor delay_folded_ps} rise 1 1}
test cli-point-5 {a point in another topology (two aggressors driven from the far end): its row names it; an unknown topology is refused by name} -body {
    lassign [usfx point --driver lpflow_isobufsrc_1 --length 40 --victim-slew 400 --aggressor-slew 20 --offset 0 \
        --direction opposite --topology two_far --out [file join [tcltest::temporaryDirectory] cli_point_two]] rc out
    set lines [split [string trim $out] \n]
    set d [dict create]
    foreach a [split [lindex $lines end-1] ,] b [split [lindex $lines end] ,] { dict set d $a $b }
    list $rc [dict get $d topology] [expr {[dict get $d delay_sf0_ps] < [dict get $d delay_sf1_ps]}] \
        [usfx point --driver lpflow_isobufsrc_1 --length 40 --victim-slew 400 --aggressor-slew 20 --offset 0 \
            --direction opposite --topology three_far]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] cli_point_two]
} -result {0 two_far 1 {1 {usfx: usfx point: --topology: "three_far" is not one of one_near, one_far, two_near, two_far}}}
cleanupTests
