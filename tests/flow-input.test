# flow-input.test -- bad input refused up front (issue 28, step 4): every command of bin/usfx,
# run as a child process, refuses each bad input in one line "usfx: ..." naming the bad
# value and the accepted range, exits 1, prints no Tcl trace and makes no output folder;
# every command with a missing and an unknown key. The refusals come before any
# simulation (and, for `usfx run`, before bin/needs), so no case here runs ngspice. The
# pass cases just inside each limit run the same checks dry (usfx::point::check,
# usfx::count, usfx::out_dir), in this process.
source [file join [file dirname [info script]] common.tcl]
package require usfx::util
package require usfx::config
package require usfx::point

set usfx [file join $::usfx_root bin usfx]
set tmp [tcltest::temporaryDirectory]

# A child run of bin/usfx. Result: {rc stdout stderr}. `usfx run` runs without a kit
# (PDK_ROOT empty): its refusals need none, and an input that slipped past them stops at
# bin/needs in one line (a different line, so the test fails) instead of running the job.
proc child {args} {
    set errf [file join $::tmp input-stderr.txt]
    set rc 0
    set save $::env(PDK_ROOT)
    if {[lindex $args 0] eq "run"} { set ::env(PDK_ROOT) "" }
    set bad [catch {exec [info nameofexecutable] $::usfx {*}$args 2> $errf} out opts]
    set ::env(PDK_ROOT) $save
    if {$bad} {
        set ec [dict get $opts -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "not-a-child-status"}]
        regsub {\n?child process exited abnormally$} $out {} out
    }
    set fh [open $errf]
    set err [read $fh]
    close $fh
    file delete $errf
    return [list $rc $out $err]
}

# A refusal as a list: exit code, count of stderr lines, whether stderr shows a Tcl trace,
# whether stdout is empty, and the one line.
proc refused {args} {
    lassign [child {*}$args] rc out err
    set lines [split [string trimright $err \n] \n]
    set trace [expr {[string match "*while executing*" $err] || [string match "*invoked from within*" $err]}]
    return [list $rc [llength $lines] $trace [expr {$out eq ""}] [lindex $lines 0]]
}

# A fresh output path under the test folder (not made).
proc fresh {name} {
    set p [file join $::tmp input-out-$name]
    file delete -force $p
    return $p
}

# One point's command-line keys with one or more replaced (dict of key -> value; an
# empty value is passed as an empty word).
set point_base {--driver lpflow_isobufsrc_1 --length 100 --victim-slew 50 --aggressor-slew 20
    --offset 200 --direction opposite --edge rise --factor 2.5}
proc point_refused {changes} {
    set out [fresh point]
    set r [refused point {*}[dict merge $::point_base $changes] --out $out]
    return [list {*}$r [file exists $out]]
}
set ramp_base {--victim-slew 1200 --aggressor-slew 120 --offset -100 --direction opposite}
proc ramp_refused {changes} { refused ramp {*}[dict merge $::ramp_base $changes] }

# The dry check of a point (usfx::point::check) with the same inputs: "ok" or its error.
set kit [usfx::kit::locate -name [dict get [usfx::config::job] kit] -pdk_root $::env(PDK_ROOT)]
set dry_base {-driver lpflow_isobufsrc_1 -topology one_near -length_um 100 -vslew_ps 50 -aslew_ps 20
    -offset_ps 200 -direction opposite -edge rise -factor 2.5}
proc dry {changes} {
    if {[catch {usfx::point::check -kit $::kit {*}[dict merge $::dry_base $changes]} msg]} { return $msg }
    return ok
}
# The point's bounds as the code gives them (its readers: usfx::config, the kit, the wire).
proc bounds {{driver lpflow_isobufsrc_1} {topology one_near} {length 100}} {
    usfx::point::bounds $::kit [usfx::config::job] $driver $topology $length
}
set B [bounds]

# --- where the bounds come from -------------------------------------------------------

test input-bounds-1 {the slew bound is the least of max_transition (usfx::config), the driver's last index_1 slew in the kit's Liberty and the deck's start (2 x vin_t50_ps / the full-ramp factor); the length bound is the driver's last index_2 load over Cg + length_factor Cc} -body {
    set job [usfx::config::job]
    set maxtr [expr {1000.0 * [dict get $job limits max_transition_ns]}]
    set pvt [dict get $job corner_settings pvt]
    set th [usfx::kit::thresholds $kit $pvt]
    set start [expr {2.0 * [dict get $job vin_t50_ps] / [usfx::measure::full_ramp_per_ps $th]}]
    set bad {}
    foreach drv [dict get $job drivers] {
        foreach t [dict keys [dict get $job topology_settings]] {
            set b [bounds $drv $t]
            foreach {who cell} [list v $drv a [dict get $job aggressor_driver]] {
                set bp [usfx::point::Breakpoints $kit $pvt $cell]
                set want [expr {min($maxtr, [lindex [dict get $bp index_1_ps] end], $start)}]
                if {abs([dict get $b ${who}slew_max_ps] - $want) > 1e-9} { lappend bad "$drv $t ${who}slew" }
            }
            set ts [dict get $job topology_settings $t]
            set pu [usfx::wire::topology [usfx::wire::perunit -kit $kit -layer [dict get $job layer] \
                -under [dict get $job under]] $t [dict get $ts aggressors] [dict get $ts end]]
            set last [lindex [dict get [usfx::point::Breakpoints $kit $pvt $drv] index_2_ff] end]
            set want [expr {$last / ([dict get $pu cg_ff_per_um] + [dict get $job length_factor] * [dict get $pu cc_ff_per_um])}]
            if {abs([dict get $b length_max_um] - $want) > 1e-9 * $want} { lappend bad "$drv $t length" }
            set fmin [expr {-[dict get $pu cg_ff_per_um] / [dict get $pu cc_ff_per_um]}]
            if {abs([dict get $b factor_min] - $fmin) > 1e-12} { lappend bad "$drv $t factor_min" }
            set fmax [expr {($last / 100.0 - [dict get $pu cg_ff_per_um]) / [dict get $pu cc_ff_per_um]}]
            if {abs([dict get $b factor_max] - $fmax) > 1e-9 * abs($fmax)} { lappend bad "$drv $t factor_max" }
            set omax [expr {[dict get $job settle_base_ps] + [dict get $job settle_ps_per_ff] * 100.0
                * ([dict get $pu cg_ff_per_um] + [dict get $job length_factor] * [dict get $pu cc_ff_per_um])}]
            if {abs([dict get $b offset_max_ps] - $omax) > 1e-9 * $omax} { lappend bad "$drv $t offset" }
        }
    }
    set bad
} -result {}

test input-bounds-2 {the bounds refuse no net of the full matrix (samples/switch_factors.csv: every driver, length and topology) and no slew of the default job} -body {
    set bad {}
    foreach row [csv_list [file join $::usfx_root samples switch_factors.csv]] {
        set b [bounds [dict get $row driver] [dict get $row topology]]
        if {[dict get $row length_um] > [dict get $b length_max_um]} {
            lappend bad "[dict get $row driver] [dict get $row topology] [dict get $row length_um]"
        }
    }
    set job [usfx::config::job]
    foreach key {victim_slews_ps heldout_victim_slews_ps} {
        foreach v [dict get $job $key] { if {$v > [dict get $B vslew_max_ps]} { lappend bad "$key $v" } }
    }
    foreach key {aggressor_slews_ps heldout_aggressor_slews_ps} {
        foreach v [dict get $job $key] { if {$v > [dict get $B aslew_max_ps]} { lappend bad "$key $v" } }
    }
    set bad
} -result {}

test input-bounds-3 {the least of the slew bounds, on unequal bounds in both orders, with the reason of the one that binds} -body {
    list [usfx::point::least {1500 a 1200 b 1300 c}] [usfx::point::least {1300 c 1200 b 1500 a}] \
        [usfx::point::least {1200 b 1500 a}] [usfx::point::least {1500 a 1200 b}]
} -result {{1200.0 b} {1200.0 b} {1200.0 b} {1200.0 b}}

test input-bounds-4 {the slew bound follows the deck's start when it binds and max_transition when it does not (vin_t50_ps 500 and 2000), and a garbled bound list is refused} -body {
    set lo [usfx::point::bounds $kit [usfx::config::job {vin_t50_ps 500}] lpflow_isobufsrc_1 one_near]
    set hi [usfx::point::bounds $kit [usfx::config::job {vin_t50_ps 2000}] lpflow_isobufsrc_1 one_near]
    list [dict get $lo vslew_max_ps] [string match "the deck's start*" [dict get $lo vslew_why]] \
        [dict get $hi vslew_max_ps] [string match "max_transition*" [dict get $hi vslew_why]] \
        [catch {usfx::point::least {}}] [catch {usfx::point::least {x a}}] [catch {usfx::point::least {1 a 2}}]
} -result {600.0 1 1500.0 1 1 1 1}

# --- slews -------------------------------------------------------------------------

foreach {key dkey bkey} {--victim-slew -vslew_ps vslew_max_ps --aggressor-slew -aslew_ps aslew_max_ps} {
    test input-slew${key}-1 "$key: at and just past each side (0, -1e-3 ps; the bound x (1 + 1e-3)) refused in one line naming it and the range, no folder made" -body {
        set max [dict get $B $bkey]
        set r {}
        foreach v [list 0 -0.001 [expr {$max * 1.001}]] {
            lappend r [point_refused [list $key $v]]
        }
        set r
    } -match glob -result [list \
        [list 1 1 0 1 "usfx: usfx point: $key: 0 ps is outside the accepted range: above 0 and at most 1200 ps (*)" 0] \
        [list 1 1 0 1 "usfx: usfx point: $key: -0.001 ps is outside the accepted range: above 0 and at most 1200 ps (*)" 0] \
        [list 1 1 0 1 "usfx: usfx point: $key: 1201.* ps is outside the accepted range: above 0 and at most 1200 ps (the deck's start*)" 0]]
    test input-slew${key}-2 "$key: just inside each side passes the dry check (1e-3 ps, the bound x (1 - 1e-3), the bound)" -body {
        set max [dict get $B $bkey]
        lmap v [list 0.001 [expr {$max * 0.999}] $max] { dry [list $dkey $v] }
    } -result {ok ok ok}
    test input-slew${key}-3 "$key: a missing, non-numeric, infinite or overflowing value is refused, never run" -body {
        lmap v {{} abc inf nan 1e400 0x10} { lindex [point_refused [list $key $v]] 4 }
    } -match glob -result [lmap v {{} abc inf nan 1e400 0x10} {
        set _ "usfx: usfx point: $key: \"$v\" is not a number (accepted: above 0 and at most 1200 ps)*"
    }]
}

# --- lengths, offsets, factors ------------------------------------------------------

test input-length-1 {--length: 0, -1e-3 um and the driver's bound x (1 + 1e-3) refused in one line with the range, and 1e9 um (the length that once asked ngspice for 5 GB); no folder made} -body {
    set max [dict get $B length_max_um]
    lmap v [list 0 -0.001 [expr {$max * 1.001}] 1e9] { point_refused [list --length $v] }
} -match glob -result [list \
    {1 1 0 1 {usfx: usfx point: --length: 0 um is outside the accepted range: above 0 and at most 213.734 um (the longest one_near run whose load at factor 3*lpflow_isobufsrc_1's tables' last load 82.407 fF*)} 0} \
    {1 1 0 1 {usfx: usfx point: --length: -0.001 um is outside the accepted range: above 0 and at most 213.734 um (*)} 0} \
    {1 1 0 1 {usfx: usfx point: --length: 213.94* um is outside the accepted range: above 0 and at most 213.734 um (*)} 0} \
    {1 1 0 1 {usfx: usfx point: --length: 1e9 um is outside the accepted range: above 0 and at most 213.734 um (*)} 0}]

test input-length-2 {--length: just inside each side passes the dry check; another driver and topology have their own bound (clkbufkapwr_4 in two_far)} -body {
    set max [dict get $B length_max_um]
    set b2 [bounds lpflow_clkbufkapwr_4 two_far]
    set m2 [dict get $b2 length_max_um]
    list {*}[lmap v [list 0.001 [expr {$max * 0.999}] $max] { dry [list -length_um $v -factor {} -offset_ps 0] }] \
        [dry [list -driver lpflow_clkbufkapwr_4 -topology two_far -length_um [expr {$m2 * 0.999}] -factor {} -offset_ps 0]] \
        [string match "*--length*" [dry [list -driver lpflow_clkbufkapwr_4 -topology two_far -length_um [expr {$m2 * 1.001}] -factor {} -offset_ps 0]]] \
        [expr {$m2 != $max}]
} -result {ok ok ok ok 1 1}

test input-length-3 {--length: missing, non-numeric and infinite values refused} -body {
    lmap v {{} abc inf -inf} { lindex [point_refused [list --length $v]] 4 }
} -match glob -result {{usfx: usfx point: --length: "" is not a number (accepted: above 0 and at most 213.734 um)*} {usfx: usfx point: --length: "abc" is not a number*} {usfx: usfx point: --length: "inf" is not a number*} {usfx: usfx point: --length: "-inf" is not a number*}}

test input-offset-1 {--offset: just past the net's settling time on each side refused in one line with the range; just inside each side passes dry} -body {
    set m [dict get $B offset_max_ps]
    list [point_refused [list --offset [expr {-$m * 1.001}]]] [point_refused [list --offset [expr {$m * 1.001}]]] \
        {*}[lmap v [list [expr {-$m * 0.999}] [expr {$m * 0.999}] [expr {-$m}] $m] { dry [list -offset_ps $v] }] \
        [lindex [point_refused {--offset 1e12}] 4] [lindex [point_refused {--offset nan}] 4]
} -match glob -result {{1 1 0 1 {usfx: usfx point: --offset: -2544.78* ps is outside the accepted range: from -2542.24 and at most 2542.24 ps (the net's settling time at 100 um*)} 0} {1 1 0 1 {usfx: usfx point: --offset: 2544.78* ps is outside the accepted range: from -2542.24 and at most 2542.24 ps (*)} 0} ok ok ok ok {usfx: usfx point: --offset: 1e12 ps is outside the accepted range*} {usfx: usfx point: --offset: "nan" is not a number*}}

test input-factor-1 {--factor: at and just past -Cg/Cc, and just past the factor whose folded load reaches the driver's last load, refused in one line with the range; just inside each side passes dry} -body {
    set lo [dict get $B factor_min]
    set hi [dict get $B factor_max]
    set d [expr {1e-3 * abs($lo)}]
    list [lindex [point_refused [list --factor $lo]] 4] [lindex [point_refused [list --factor [expr {$lo - $d}]]] 4] \
        [point_refused [list --factor [expr {$hi * 1.001}]]] \
        {*}[lmap v [list [expr {$lo + $d}] [expr {$hi * 0.999}] $hi] { dry [list -factor $v] }] \
        [lindex [point_refused {--factor x}] 4]
} -match glob -result {{usfx: usfx point: --factor: -0.392933* is outside the accepted range: above -0.392934 and at most 6.85892 (above -Cg/Cc*)} {usfx: usfx point: --factor: -0.39332* is outside the accepted range: above -0.392934 and at most 6.85892 (*)} {1 1 0 1 {usfx: usfx point: --factor: 6.8657* is outside the accepted range: above -0.392934 and at most 6.85892 (*lpflow_isobufsrc_1's tables' last load 82.407 fF)} 0} ok ok ok {usfx: usfx point: --factor: "x" is not a number*}}

test input-point-1 {one bad input among good ones: the refusal names that input only (each key in turn, the others inside their ranges)} -body {
    set r {}
    foreach {key v} {--victim-slew 5000 --aggressor-slew 5000 --length 5000 --offset 50000 --factor 500} {
        set line [lindex [point_refused [list $key $v]] 4]
        set named [lmap k {--victim-slew --aggressor-slew --length --offset --factor} {
            expr {[string first "$k:" $line] >= 0 ? $k : [continue]}
        }]
        lappend r $key $named
    }
    set r
} -result {--victim-slew --victim-slew --aggressor-slew --aggressor-slew --length --length --offset --offset --factor --factor}

test input-point-2 {a point at the default job's held-out slews (150/100 ps) is a valid one-net job (once refused: "the held-out slew pair is also a training pair"); its job runs the point's slews} -body {
    set j [usfx::point::job tt lpflow_isobufsrc_1 one_near 100 150 100 rise opposite]
    list [dry {-vslew_ps 150 -aslew_ps 100}] [dict get $j victim_slews_ps] [dict get $j aggressor_slews_ps] [dict get $j drivers]
} -result {ok 150 100 lpflow_isobufsrc_1}

# --- names: driver, corner, topology, direction, edge -------------------------------

test input-names-1 {an unknown driver, corner, topology, direction or edge is refused in one line naming it and what is accepted; no folder made} -body {
    lmap ch {
        {--driver lpflow_bleeder_1} {--driver {}} {--corner xx} {--corner ss}
        {--topology three_far} {--direction sideways} {--edge up}
    } { point_refused $ch }
} -result [list \
    {1 1 0 1 {usfx: point: driver lpflow_bleeder_1 is not a driver of the study (accepted: lpflow_inputiso0p_1, lpflow_inputiso1p_1, lpflow_isobufsrc_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4)} 0} \
    {1 1 0 1 {usfx: point: driver  is not a driver of the study (accepted: lpflow_inputiso0p_1, lpflow_inputiso1p_1, lpflow_isobufsrc_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4)} 0} \
    {1 1 0 1 {usfx: usfx point: --corner: corner "xx" is not a corner of Usfx (accepted: tt; planned: ss, ff)} 0} \
    {1 1 0 1 {usfx: usfx point: --corner: corner ss is planned, not built yet (accepted: tt)} 0} \
    {1 1 0 1 {usfx: usfx point: --topology: "three_far" is not one of one_near, one_far, two_near, two_far} 0} \
    {1 1 0 1 {usfx: usfx point: --direction: "sideways" is not one of opposite, same} 0} \
    {1 1 0 1 {usfx: usfx point: --edge: "up" is not one of rise, fall} 0}]

test input-names-2 {usfx run: an unknown corner, sample or model set is refused before bin/needs, no folder made} -body {
    set out [fresh run]
    list {*}[lmap ch {{--corner xx} {--corner ff} {--sample nightly} {--models mixed}} {
        refused run {*}$ch --out $out
    }] [file exists $out]
} -result [list \
    {1 1 0 1 {usfx: usfx run: --corner: corner "xx" is not a corner of Usfx (accepted: tt; planned: ss, ff)}} \
    {1 1 0 1 {usfx: usfx run: --corner: corner ff is planned, not built yet (accepted: tt)}} \
    {1 1 0 1 {usfx: job: unknown sample "nightly" (known: ci)}} \
    {1 1 0 1 {usfx: usfx run: --models: "mixed" is not one of discrete, combined}} 0]

# --- --out and --workers --------------------------------------------------------------

test input-out-1 {--out at an existing file, under one, or in a place that takes no new file (/proc, for every user) is refused in one line, no trace, for run and point; the file is left as it was} -body {
    set f [file join $tmp input-a-file.txt]
    usfx::write_text $f "a file\n"
    set r {}
    foreach cmd {run point} {
        set extra [expr {$cmd eq "point" ? $point_base : {}}]
        foreach p [list $f [file join $f sub] /proc/usfx-input-test] {
            lappend r [refused $cmd {*}$extra --out $p]
        }
    }
    set fh [open $f]
    lappend r [read $fh] [file exists /proc/usfx-input-test]
    close $fh
    set r
} -cleanup {
    file delete [file join $tmp input-a-file.txt]
} -match glob -result [list \
    {1 1 0 1 {usfx: usfx run: --out: */input-a-file.txt is an existing file, not a folder (accepted: an existing folder that can be written, or a new one in such a folder)}} \
    {1 1 0 1 {usfx: usfx run: --out: */input-a-file.txt/sub lies under */input-a-file.txt, an existing file, not a folder (accepted: *)}} \
    {1 1 0 1 {usfx: usfx run: --out: /proc/usfx-input-test cannot be written: /proc takes no new file (accepted: *)}} \
    {1 1 0 1 {usfx: usfx point: --out: */input-a-file.txt is an existing file, not a folder (accepted: *)}} \
    {1 1 0 1 {usfx: usfx point: --out: */input-a-file.txt/sub lies under */input-a-file.txt, an existing file, not a folder (accepted: *)}} \
    {1 1 0 1 {usfx: usfx point: --out: /proc/usfx-input-test cannot be written: /proc takes no new file (accepted: *)}} \
    "a file\n" 0]

test input-out-2 {usfx::out_dir passes an existing folder and a new path in one (making nothing, leaving no probe), and refuses an empty path} -body {
    set new [fresh new/deeper]
    file delete -force [file join $tmp input-out-new]
    set before [lsort [glob -nocomplain -directory $tmp -tails *]]
    list [expr {[usfx::out_dir w $tmp] eq [file normalize $tmp]}] [expr {[usfx::out_dir w $new] eq [file normalize $new]}] \
        [file exists [file join $tmp input-out-new]] [expr {[lsort [glob -nocomplain -directory $tmp -tails *]] eq $before}] \
        [catch {usfx::out_dir w ""} m] $m
} -result {1 1 0 1 1 {w: an empty path (accepted: an existing folder that can be written, or a new one in such a folder)}}

test input-workers-1 {--workers that is not a whole number from 1 (1.5, 0, -2, abc, empty, 0x10, 1e3) is refused for run and point, before anything is made} -body {
    set out [fresh workers]
    set r {}
    foreach w {1.5 0 -2 abc {} 0x10 1e3} {
        lappend r [lindex [refused run --workers $w --out $out] 4]
    }
    lappend r [lindex [refused point {*}$point_base --workers 1.5 --out $out] 4] [file exists $out]
} -result [list {*}[lmap w {1.5 0 -2 abc {} 0x10 1e3} {
        set _ "usfx: usfx run: --workers: \"$w\" is not a whole number from 1 (accepted: 1, 2, 3, ...)"
    }] {usfx: usfx point: --workers: "1.5" is not a whole number from 1 (accepted: 1, 2, 3, ...)} 0]

test input-workers-2 {usfx::count passes 1, +3, 012 (decimal) and 64; refuses 0 and 2.0} -body {
    list [usfx::count w 1] [usfx::count w +3] [usfx::count w 012] [usfx::count w 64] \
        [catch {usfx::count w 0}] [catch {usfx::count w 2.0}]
} -result {1 3 12 64 1 1}

# --- usfx ramp ---------------------------------------------------------------------

test input-ramp-1 {usfx ramp: slews at or below 0 and garbled numbers refused in one line with the range; just above 0 runs} -body {
    set r {}
    foreach key {--victim-slew --aggressor-slew} {
        foreach v {0 -0.001 abc inf 1e400} { lappend r [ramp_refused [list $key $v]] }
    }
    lappend r [lindex [child ramp {*}[dict merge $ramp_base {--victim-slew 0.001}]] 0]
} -result [list \
    {1 1 0 1 {usfx: usfx ramp: --victim-slew: 0 ps is outside the accepted range: above 0 ps}} \
    {1 1 0 1 {usfx: usfx ramp: --victim-slew: -0.001 ps is outside the accepted range: above 0 ps}} \
    {1 1 0 1 {usfx: usfx ramp: --victim-slew: "abc" is not a number (accepted: above 0 ps)}} \
    {1 1 0 1 {usfx: usfx ramp: --victim-slew: "inf" is not a number (accepted: above 0 ps)}} \
    {1 1 0 1 {usfx: usfx ramp: --victim-slew: "1e400" is not a number (accepted: above 0 ps)}} \
    {1 1 0 1 {usfx: usfx ramp: --aggressor-slew: 0 ps is outside the accepted range: above 0 ps}} \
    {1 1 0 1 {usfx: usfx ramp: --aggressor-slew: -0.001 ps is outside the accepted range: above 0 ps}} \
    {1 1 0 1 {usfx: usfx ramp: --aggressor-slew: "abc" is not a number (accepted: above 0 ps)}} \
    {1 1 0 1 {usfx: usfx ramp: --aggressor-slew: "inf" is not a number (accepted: above 0 ps)}} \
    {1 1 0 1 {usfx: usfx ramp: --aggressor-slew: "1e400" is not a number (accepted: above 0 ps)}} \
    0]

test input-ramp-2 {usfx ramp: thresholds outside (0, 100) or not increasing, a derate at 0, and a derate without thresholds (once silently replaced by the kit's) are refused} -body {
    lmap ch {
        {--slew-lower-pct 0 --slew-upper-pct 80} {--slew-lower-pct 20 --slew-upper-pct 100}
        {--slew-lower-pct 20 --slew-upper-pct 20} {--slew-lower-pct 20 --slew-upper-pct 80 --slew-derate 0}
        {--slew-derate 0.5} {--offset x} {--direction sideways}
    } { lindex [ramp_refused $ch] 4 }
} -result {{usfx: usfx ramp: --slew-lower-pct: 0 % is outside the accepted range: above 0 and below 100 %} {usfx: usfx ramp: --slew-upper-pct: 100 % is outside the accepted range: above 20 and below 100 % (above the lower threshold)} {usfx: usfx ramp: --slew-upper-pct: 20 % is outside the accepted range: above 20 and below 100 % (above the lower threshold)} {usfx: usfx ramp: --slew-derate: 0 is outside the accepted range: above 0} {usfx: usfx ramp: --slew-derate goes with --slew-lower-pct and --slew-upper-pct (without them all three are the kit's)} {usfx: usfx ramp: --offset: "x" is not a number (accepted: any number ps)} {usfx: usfx ramp: --direction: "sideways" is not one of opposite, same}}

# --- every command: a missing key and an unknown key --------------------------------

test input-keys-1 {usfx point: each required key left out in turn is named; an unknown key is named; no folder made} -body {
    set out [fresh keys]
    set r {}
    foreach key {driver length victim-slew aggressor-slew offset direction} {
        lappend r [lindex [refused point {*}[dict remove $point_base --$key] --out $out] 4]
    }
    lappend r [lindex [refused point {*}$point_base --speed 3 --out $out] 4] [file exists $out]
} -result [list {*}[lmap key {driver length victim-slew aggressor-slew offset direction} {
        set _ "usfx: usfx point: missing -$key"
    }] {usfx: usfx point: unknown key -speed} 0]

test input-keys-2 {usfx ramp: each required key left out in turn is named; an unknown key is named} -body {
    set r {}
    foreach key {victim-slew aggressor-slew offset direction} {
        lappend r [lindex [refused ramp {*}[dict remove $ramp_base --$key]] 4]
    }
    lappend r [lindex [refused ramp {*}$ramp_base --speed 3] 4]
} -result [list {*}[lmap key {victim-slew aggressor-slew offset direction} {
        set _ "usfx: usfx ramp: missing -$key"
    }] {usfx: usfx ramp: unknown key -speed}]

test input-keys-3 {usfx run (no required key): a key left without its value, a stray word and an unknown key are named, before bin/needs} -body {
    set out [fresh run-keys]
    list [refused run --sample ci --out] [refused run --out $out --workers] [refused run stray --out $out] \
        [refused run --speed 3 --out $out] [file exists $out]
} -result {{1 1 0 1 {usfx: usfx run: key -out needs a value}} {1 1 0 1 {usfx: usfx run: key -workers needs a value}} {1 1 0 1 {usfx: usfx run: unexpected argument "stray"}} {1 1 0 1 {usfx: usfx run: unknown key -speed}} 0}

test input-empty-1 {usfx run: an optional key given an empty value (--out, --corner, --against) is refused, never taken for its default} -body {
    list [lindex [refused run --out ""] 4] [lindex [refused run --corner ""] 4] \
        [lindex [refused run --models combined --against "" --out [fresh empty]] 4] [file exists [fresh empty]]
} -result {{usfx: usfx run: --out: an empty path (accepted: an existing folder that can be written, or a new one in such a folder)} {usfx: usfx run: --corner: corner "" is not a corner of Usfx (accepted: tt; planned: ss, ff)} {usfx: usfx run --models combined: no discrete run to compare with:  (run bin/usfx run first, or give --against RESULT)} 0}

test input-against-1 {usfx run --models combined: a missing or garbled --against result is refused in one line, no folder made} -body {
    set out [fresh against]
    set g [file join $tmp input-garbled.tcldict]
    usfx::write_text $g "nets {} out x job {a b c}\n"
    set h [file join $tmp input-half.tcldict]
    usfx::write_text $h "garbage \{\n"
    list [refused run --models combined --against [file join $tmp no-such-result.tcldict] --out $out] \
        [refused run --models combined --against $g --out $out] [refused run --models combined --against $h --out $out] \
        [file exists $out]
} -cleanup {
    file delete [file join $tmp input-garbled.tcldict] [file join $tmp input-half.tcldict]
} -match glob -result {{1 1 0 1 {usfx: usfx run --models combined: no discrete run to compare with: */no-such-result.tcldict (*)}} {1 1 0 1 {usfx: usfx run --models combined: --against */input-garbled.tcldict is not a run's result.tcldict (*)}} {1 1 0 1 {usfx: usfx run --models combined: --against */input-half.tcldict is not a run's result.tcldict (*)}} 0}

# --- no Tcl trace from any error ----------------------------------------------------

test input-trace-1 {an error that is no Usfx error (planted in a child: usfx::ramp::factor raising a plain Tcl error) prints one line, "usfx: internal error: ...", exit 1, no trace} -body {
    set script [file join $tmp input-plant.tcl]
    usfx::write_text $script [string map [list @ROOT@ $::usfx_root @USFX@ $::usfx] {
        lappend auto_path [file join {@ROOT@} lib]
        package require usfx::ramp
        proc ::usfx::ramp::factor {args} { error "planted failure\nsecond line" }
        set argv {ramp --victim-slew 100 --aggressor-slew 20 --offset 0 --direction opposite --slew-lower-pct 20 --slew-upper-pct 80}
        set argv0 {@USFX@}
        source {@USFX@}
    }]
    set errf [file join $tmp input-plant.err]
    set rc [catch {exec [info nameofexecutable] $script 2> $errf} out opts]
    set fh [open $errf]
    set err [read $fh]
    close $fh
    list [lindex [dict get $opts -errorcode] 2] $err
} -cleanup {
    file delete [file join $tmp input-plant.tcl] [file join $tmp input-plant.err]
} -result {1 {usfx: internal error: planted failure
}}

test input-jobslew-1 {a job's slew whose ramp would start before time 0 in the net deck is refused naming it; the largest accepted is taken, just past it is not} -body {
    package require usfx::flow
    set th {delay_pct_rise 50 delay_pct_fall 50 slew_lower_pct_rise 20 slew_lower_pct_fall 20 slew_upper_pct_rise 80 slew_upper_pct_fall 80 slew_derate 1.0}
    set job [usfx::config::job]
    # vin_t50 1000 ps, full ramp = slew / 0.6: the largest slew 1200 ps; 1201.2 is 1e-3 past it.
    set most [expr {2.0 * [dict get $job vin_t50_ps] * 0.6}]
    set r {}
    foreach {key v} [list victim_slews_ps $most aggressor_slews_ps 1201.2 heldout_victim_slews_ps 1201.2] {
        set j [dict replace $job $key [list $v]]
        lappend r [expr {[catch {usfx::flow::check_slews $j $th} m] ? $m : "ok"}]
    }
    set r
} -result {ok {job: aggressor_slews_ps: 1201.2 ps would start its ramp before time 0 in the net deck (accepted: above 0 and at most 1200.0 ps, with the inputs' 50% at 1000 ps)} {job: heldout_victim_slews_ps: 1201.2 ps would start its ramp before time 0 in the net deck (accepted: above 0 and at most 1200.0 ps, with the inputs' 50% at 1000 ps)}}

cleanupTests
