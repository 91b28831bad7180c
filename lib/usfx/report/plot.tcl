# plot.tcl -- PNG plots of the study with gnuplot: the victim's delay against the
# aggressor's offset, with the folded delays at 0..3 and at the fitted factor.
#
# The data and the gnuplot script are written as text (pure procs make them); one thin
# proc runs gnuplot.

package require usfx::util
package require usfx::study

namespace eval ::usfx::plot {}

# usfx::plot::series --
#   Purpose: the coupled points of one slew pair, sorted by offset. Pure.
#   Arguments: rows (points.csv row dicts), driver, len, edge, direction, vslew, aslew.
#   Result: list of {offset_ps delay_ps noise}.
proc ::usfx::plot::series {rows driver len edge direction vslew aslew} {
    set out {}
    foreach r $rows {
        if {[dict get $r driver] ne $driver || [dict get $r length_um] != $len || [dict get $r edge] ne $edge
            || [dict get $r direction] ne $direction || [dict get $r victim_slew_ps] != $vslew
            || [dict get $r aggressor_slew_ps] != $aslew} continue
        lappend out [list [dict get $r offset_ps] [dict get $r delay_coupled_ps] [dict get $r noise]]
    }
    return [lsort -real -index 0 $out]
}

# usfx::plot::script --
#   Purpose: the gnuplot script of one figure: a grid of panels (one row per driver, one
#            column per edge), each the coupled delay against offset (noise points apart)
#            and dashed horizontal lines at the folded delays. Pure.
#   Arguments: png (output path), title, rows, cols (grid), panels (list of dicts: title,
#              data (path of the data file: offset delay noise), lines (list of {label
#              delay_ps})).
#   Result: script text.
proc ::usfx::plot::script {png title rows cols panels} {
    set h [expr {max(500, 320 * $rows)}]
    set s "set terminal pngcairo size 1400,$h font ',9' noenhanced dashed\nset output '$png'\n"
    append s "set multiplot layout $rows,$cols title '$title'\n"
    append s "set xlabel 'aggressor offset (ps, input 50% minus victim input 50%)'\n"
    append s "set ylabel 'victim delay to receiver pin (ps)'\nset key outside right\nset grid\n"
    # Colours that stay apart on white (those of the error histograms for SF=0..3), the
    # fitted SF last.
    set colours {#0072b2 #009e73 #d55e00 #cc79a7 #e69f00}
    foreach p $panels {
        append s "set title '[dict get $p title]'\nunset arrow\nunset label\n"
        set plots [list "'[dict get $p data]' using 1:(\$3==0?\$2:1/0) with linespoints pt 7 lc rgb '#000000' title 'coupled'" \
            "'[dict get $p data]' using 1:(\$3==1?\$2:1/0) with points pt 6 lc rgb '#999999' title 'noise (left out)'"]
        set i 0
        foreach l [dict get $p lines] {
            lassign $l label d
            lappend plots "[::usfx::fmt 3 $d] with lines dt 2 lw 1.5 lc rgb '[lindex $colours $i]' title '$label'"
            incr i
        }
        append s "plot [join $plots {, }]\n"
    }
    append s "unset multiplot\n"
    return $s
}

# usfx::plot::figures --
#   Purpose: write the data and scripts of the study's figures and run gnuplot on them.
#            One PNG per view, a panel per driver and edge at the driver's longest net,
#            the slowest training victim slew and the fastest training aggressor slew.
#   Arguments: -dir DIR (run folder for data and scripts), -out DIR (where the PNGs go),
#              -study STUDY (from usfx::study::run), -job JOB.
#   Result: list of PNG paths (setup, hold). {USFX TOOL} if gnuplot is missing or fails.
proc ::usfx::plot::figures {args} {
    set o [::usfx::keys plot::figures $args {dir required out required study required job required}]
    dict with o {}
    file mkdir $dir
    set exe [auto_execok gnuplot]
    if {$exe eq ""} { ::usfx::fail TOOL "plot: gnuplot is not on PATH (Debian package gnuplot-nox)" }
    set rows [dict get $study rows]
    set vs [tcl::mathfunc::max {*}[dict get $job victim_slews_ps]]
    set as [tcl::mathfunc::min {*}[dict get $job aggressor_slews_ps]]
    set pngs {}
    foreach view {setup hold} {
        set d [::usfx::study::rule $job $view direction]
        set panels {}
        set longest [dict create]
        foreach net [dict get $study nets] {
            lassign $net drv len
            if {![dict exists $longest $drv] || $len > [dict get $longest $drv]} { dict set longest $drv $len }
        }
        dict for {drv len} $longest {
            foreach edge [dict get $job edges] {
                set data [file join $dir ${view}_${drv}_${len}_${edge}.dat]
                set fh [open $data w]
                puts $fh "# offset_ps delay_ps noise ($d direction, $drv victim $edge, $len um)"
                foreach s [::usfx::plot::series $rows $drv $len $edge $d $vs $as] { puts $fh [join $s " "] }
                close $fh
                set curve [dict get $study curves $drv $len $vs $edge]
                set lines {}
                foreach k [dict get $job sf_fixed] {
                    set i [lsearch -exact -real [dict get $curve ks] $k]
                    lappend lines [list "folded, SF=$k" [lindex [dict get $curve ds] $i]]
                }
                if {$d in [dict get $job directions]} {
                    set f [dict get $study fits $drv $len $view $edge]
                    foreach r $rows {
                        if {[dict get $r driver] eq $drv && [dict get $r length_um] == $len && [dict get $r edge] eq $edge
                            && [dict get $r direction] eq $d && [dict get $r victim_slew_ps] == $vs} {
                            lappend lines [list "folded, SF fitted ([::usfx::fmt 3 [dict get $f factor]])" [dict get $r delay_fit_ps]]
                            break
                        }
                    }
                }
                lappend panels [dict create title "$drv, $len um, victim $edge" data $data lines $lines]
            }
        }
        set png [file join $out ${view}_delay_vs_offset.png]
        set title "$view view: victim beside [dict get $job aggressor_driver] switching $d, victim slew $vs ps, aggressor slew $as ps"
        set gp [file join $dir $view.gp]
        set fh [open $gp w]
        puts -nonewline $fh [::usfx::plot::script $png $title [dict size $longest] [llength [dict get $job edges]] $panels]
        close $fh
        if {[catch {exec {*}$exe $gp 2>@1} msg]} {
            ::usfx::fail TOOL "plot: gnuplot failed on $gp: $msg"
        }
        if {![file exists $png]} { ::usfx::fail TOOL "plot: gnuplot wrote no $png" }
        lappend pngs $png
    }
    return $pngs
}

# usfx::plot::histograms --
#   Purpose: the figures of usfx::hist: per view a PNG of each switch-factor (SF)
#            method's error at each slew pair's extreme, a panel per driver (the number
#            of slew pairs per error bin, one line per method). Writes one data file per
#            view and driver and one script per view into DIR, runs gnuplot on them.
#   Arguments: -dir DIR (run folder for data and scripts), -out DIR (where the PNGs go),
#              -job JOB (drivers, measure), -rows ROWS (points.csv row dicts).
#   Result: list of PNG paths, OUT/setup_error_histogram.png then
#           OUT/hold_error_histogram.png (a view without rows has none). {USFX TOOL} if
#           gnuplot is missing, fails or writes no PNG; {USFX ARGS} without any row to plot.
proc ::usfx::plot::histograms {args} {
    package require usfx::hist
    set o [::usfx::keys plot::histograms $args {dir required out required job required rows required}]
    dict with o {}
    set errs [::usfx::hist::errors $job $rows]
    if {![dict size $errs]} { ::usfx::fail ARGS "plot: no non-noise coupled rows to draw histograms of" }
    set exe [auto_execok gnuplot]
    if {$exe eq ""} { ::usfx::fail TOOL "plot: gnuplot is not on PATH (Debian package gnuplot-nox)" }
    file mkdir $dir $out
    set pngs {}
    dict for {view bydrv} $errs {
        set panels {}
        dict for {key bym} $bydrv {
            set data [::usfx::write_text [file join $dir ${view}_[join $key _]_hist.dat] [::usfx::hist::data $bym]]
            set n [tcl::mathfunc::max {*}[lmap e [dict values $bym] {llength $e}]]
            lappend panels [dict create title "[join $key {, }], $n slew pairs" \
                data $data methods [dict keys $bym]]
        }
        set png [file join $out ${view}_error_histogram.png]
        set title "$view view: error of each switch-factor (SF) method at each slew pair's extreme, per driver and topology"
        set gp [::usfx::write_text [file join $dir ${view}_hist.gp] [::usfx::hist::script $png $title $panels]]
        file delete $png
        if {[catch {exec {*}$exe $gp 2>@1} msg]} {
            ::usfx::fail TOOL "plot: gnuplot failed on $gp: $msg"
        }
        if {![file exists $png]} { ::usfx::fail TOOL "plot: gnuplot wrote no $png" }
        lappend pngs $png
    }
    return $pngs
}

# usfx::plot::check_views --
#   Purpose: the plots and histograms a result names are each its own view's: for each
#            kind (plot: the delay against offset; hist: the error histogram) the setup
#            and the hold entry both name a file that exists, whose name begins with its
#            own view, and the two views' files differ in their bytes.
#   Arguments: files (the result's files dict: plot_setup plot_hold hist_setup hist_hold).
#   Result: ""; {USFX PLOT} naming the first entry that is missing, not there, under
#           another view's name, or the same as the other view's.
proc ::usfx::plot::check_views {files} {
    foreach kind {plot hist} {
        set bytes {}
        foreach view {setup hold} {
            set key ${kind}_$view
            if {![dict exists $files $key] || [dict get $files $key] eq ""} {
                ::usfx::fail PLOT "plot: the result names no $key"
            }
            set path [dict get $files $key]
            if {![file isfile $path]} { ::usfx::fail PLOT "plot: $key: [file tail $path] is not there" }
            if {![string match ${view}_* [file tail $path]]} {
                ::usfx::fail PLOT "plot: $key names [file tail $path], not a $view file"
            }
            set fh [open $path rb]
            dict set bytes $view [read $fh]
            close $fh
        }
        if {[dict get $bytes setup] eq [dict get $bytes hold]} {
            ::usfx::fail PLOT "plot: ${kind}_setup and ${kind}_hold have the same bytes"
        }
    }
    return ""
}

package provide usfx::plot 0.1
