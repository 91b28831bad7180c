# report-plot.test -- the plots and histograms the job names are each its own view's
# (usfx::plot::check_views): on the CI sample's result, on synthetic files (each way an
# entry can be wrong, for each kind and view), and against the mutant that survived a
# review of the tests by random code mutants (tests/faults/plot_views.patch: the delay
# plots drawn for the hold view twice), applied to a copy of lib/ that draws the CI
# sample's plots again and must be caught; the unpatched copy is the control.
source [file join [file dirname [info script]] common.tcl]
package require usfx::plot

proc pwrite {path bytes} {
    file mkdir [file dirname $path]
    set fh [open $path wb]
    puts -nonewline $fh $bytes
    close $fh
    return $path
}
set ::ptmp [file join [::tcltest::temporaryDirectory] plot]
file delete -force $::ptmp

# Four synthetic files with different bytes, named by their views. Result: files dict.
proc pfiles {dir} {
    set out {}
    foreach kind {plot hist} name {delay_vs_offset error_histogram} {
        foreach view {setup hold} {
            dict set out ${kind}_$view [pwrite [file join $::ptmp $dir ${view}_$name.png] "$kind $view"]
        }
    }
    return $out
}
proc pcheck {files} {
    if {[catch {usfx::plot::check_views $files} msg opts]} { return [list [dict get $opts -errorcode] $msg] }
    return ok
}

test plot-views-1 {the CI sample's result: each plot and histogram it names is its own view's} -body {
    pcheck [dict get [job] files]
} -result ok

test plot-views-2 {synthetic: control passes; each entry missing, not there, under the other view's name, or a copy of the other view fails naming it} -body {
    set f [pfiles views2]
    set out [list [pcheck $f]]
    foreach key {plot_setup plot_hold hist_setup hist_hold} {
        lappend out [pcheck [dict remove $f $key]]
    }
    lappend out [pcheck [dict replace $f hist_hold [file join $::ptmp views2 nothere.png]]]
    # plot_setup naming the hold plot (the mutant's result), and both orders of a swap.
    lappend out [pcheck [dict replace $f plot_setup [dict get $f plot_hold]]]
    lappend out [pcheck [dict replace $f hist_setup [dict get $f hist_hold] hist_hold [dict get $f hist_setup]]]
    # The same bytes under each view's own name.
    pwrite [dict get $f hist_hold] [string map {hold setup} "hist hold"]
    lappend out [pcheck $f]
} -result {ok {{USFX PLOT} {plot: the result names no plot_setup}} {{USFX PLOT} {plot: the result names no plot_hold}} {{USFX PLOT} {plot: the result names no hist_setup}} {{USFX PLOT} {plot: the result names no hist_hold}} {{USFX PLOT} {plot: hist_hold: nothere.png is not there}} {{USFX PLOT} {plot: plot_setup names hold_delay_vs_offset.png, not a setup file}} {{USFX PLOT} {plot: hist_setup names hold_error_histogram.png, not a setup file}} {{USFX PLOT} {plot: hist_setup and hist_hold have the same bytes}}}

# A copy of lib/ with patch applied (none: unpatched), in its own folder; the CI sample's
# study drawn again with it (figures and histograms) into that folder's out/, then the
# copy's check_views. Result: the check's verdict, or the patch's failure.
proc pdraw {name patch} {
    set root [file join $::ptmp $name]
    file mkdir $root
    file copy [file join $::usfx_root lib] [file join $root lib]
    if {$patch ne ""} {
        # Exactly, as tests/repo-faults.test applies its patches: no fuzz, no offset.
        if {[catch {exec patch -p1 -F0 -d $root -i $patch} msg] || [regexp {fuzz|offset} $msg]} {
            return "patch does not apply exactly: $msg"
        }
    }
    set R [job]
    set in [pwrite [file join $root in.tcldict] [list study [dict get $R studies [dict get $R job base_topology]] \
        job [dict get $R job] rows [dict get $R study rows]]]
    set script [pwrite [file join $root draw.tcl] [string map [list @LIB@ [list [file join $root lib]] @IN@ [list $in] @ROOT@ [list $root]] {
        set auto_path [linsert $auto_path 0 @LIB@]
        package require usfx::plot
        set fh [open @IN@]; set in [read $fh]; close $fh
        set out [file join @ROOT@ out]
        file mkdir $out
        set p [usfx::plot::figures -dir [file join @ROOT@ run] -out $out -study [dict get $in study] -job [dict get $in job]]
        set h [usfx::plot::histograms -dir [file join @ROOT@ run] -out $out -job [dict get $in job] -rows [dict get $in rows]]
        set files [dict create plot_setup [lindex $p 0] plot_hold [lindex $p 1] hist_setup [lindex $h 0] hist_hold [lindex $h 1]]
        if {[catch {usfx::plot::check_views $files} m o]} { puts "[dict get $o -errorcode]: $m" } else { puts ok }
    }]]
    string trim [exec [info nameofexecutable] $script 2>@1]
}

test plot-fault-1 {the patch's first line says it is a deliberate test bug} -body {
    set fh [open [file join $::usfx_root tests faults plot_views.patch]]
    set first [gets $fh]
    close $fh
    string match "Deliberate test bug: *" $first
} -result 1

test plot-fault-2 {control: the unpatched copy draws the CI sample's plots, each its own view's} -body {
    pdraw unpatched ""
} -result ok

test plot-fault-3 {the surviving mutant (hold drawn twice) is caught: plot_setup names the hold plot} -body {
    pdraw plot_views [file join $::usfx_root tests faults plot_views.patch]
} -result {USFX PLOT: plot: plot_setup names hold_delay_vs_offset.png, not a setup file}

file delete -force $::ptmp
cleanupTests
