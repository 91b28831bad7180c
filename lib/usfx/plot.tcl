# plot.tcl -- PNG plots of the study with gnuplot: the victim's delay against the
# aggressor's offset, with the folded delays at 0..3 and at the fitted factor.
#
# The data and the gnuplot script are written as text (pure procs make them); one thin
# proc runs gnuplot.

package require usfx::util

namespace eval ::usfx::plot {}

# usfx::plot::series --
#   Purpose: the coupled points of one slew pair, sorted by offset. Pure.
#   Arguments: rows (points.csv row dicts), len, edge, direction, vslew, aslew.
#   Result: list of {offset_ps delay_ps noise}.
proc ::usfx::plot::series {rows len edge direction vslew aslew} {
    set out {}
    foreach r $rows {
        if {[dict get $r length_um] != $len || [dict get $r edge] ne $edge
            || [dict get $r direction] ne $direction || [dict get $r victim_slew_ps] != $vslew
            || [dict get $r aggressor_slew_ps] != $aslew} continue
        lappend out [list [dict get $r offset_ps] [dict get $r delay_coupled_ps] [dict get $r noise]]
    }
    return [lsort -real -index 0 $out]
}

# usfx::plot::script --
#   Purpose: the gnuplot script of one figure: a 2x2 grid (lengths x edges), each panel
#            the coupled delay against offset (noise points apart) and horizontal lines at
#            the folded delays. Pure.
#   Arguments: png (output path), title, panels (list of dicts: title, data (path of the
#              data file: offset delay noise), lines (list of {label delay_ps})).
#   Result: script text.
proc ::usfx::plot::script {png title panels} {
    set s "set terminal png size 1200,900 font ',10' noenhanced\nset output '$png'\n"
    append s "set multiplot layout 2,2 title '$title'\n"
    append s "set xlabel 'aggressor offset (ps, input 50% minus victim input 50%)'\n"
    append s "set ylabel 'victim delay to receiver pin (ps)'\nset key outside right\nset grid\n"
    foreach p $panels {
        append s "set title '[dict get $p title]'\nunset arrow\nunset label\n"
        set plots [list "'[dict get $p data]' using 1:(\$3==0?\$2:1/0) with linespoints pt 7 title 'coupled'" \
            "'[dict get $p data]' using 1:(\$3==1?\$2:1/0) with points pt 6 title 'noise (left out)'"]
        foreach l [dict get $p lines] {
            lassign $l label d
            lappend plots "[::usfx::fmt 3 $d] with lines dt 2 title '$label'"
        }
        append s "plot [join $plots {, }]\n"
    }
    append s "unset multiplot\n"
    return $s
}

# usfx::plot::figures --
#   Purpose: write the data and scripts of the study's figures and run gnuplot on them.
#   Arguments: -dir DIR (run folder for data and scripts), -out DIR (where the PNGs go),
#              -study STUDY (from usfx::study::run), -job JOB.
#   Result: list of PNG paths. {USFX TOOL} if gnuplot is missing or fails.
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
    foreach view {setup hold} d {opposite same} {
        set panels {}
        foreach len [dict get $job lengths_um] {
            foreach edge [dict get $job edges] {
                set data [file join $dir ${view}_${len}_${edge}.dat]
                set fh [open $data w]
                puts $fh "# offset_ps delay_ps noise ($d direction, victim $edge, $len um)"
                foreach s [::usfx::plot::series $rows $len $edge $d $vs $as] { puts $fh [join $s " "] }
                close $fh
                set curve [dict get $study curves $len $vs $edge]
                set lines {}
                foreach k {0 1 2 3} {
                    set i [lsearch -exact -real [dict get $curve ks] $k]
                    lappend lines [list "folded k=$k" [lindex [dict get $curve ds] $i]]
                }
                set f [dict get $study fits $len $view $edge]
                foreach r $rows {
                    if {[dict get $r length_um] == $len && [dict get $r edge] eq $edge
                        && [dict get $r direction] eq $d && [dict get $r victim_slew_ps] == $vs} {
                        lappend lines [list "fitted k=[::usfx::fmt 3 [dict get $f factor]]" [dict get $r delay_fit_ps]]
                        break
                    }
                }
                lappend panels [dict create title "$len um, victim $edge" data $data lines $lines]
            }
        }
        set png [file join $out ${view}_delay_vs_offset.png]
        set title "$view view: [dict get $job victim_driver] victim, [dict get $job aggressor_driver] aggressor $d, victim slew $vs ps, aggressor slew $as ps"
        set gp [file join $dir $view.gp]
        set fh [open $gp w]
        puts -nonewline $fh [::usfx::plot::script $png $title $panels]
        close $fh
        if {[catch {exec {*}$exe $gp 2>@1} msg]} {
            ::usfx::fail TOOL "plot: gnuplot failed on $gp: $msg"
        }
        if {![file exists $png]} { ::usfx::fail TOOL "plot: gnuplot wrote no $png" }
        lappend pngs $png
    }
    return $pngs
}

package provide usfx::plot 0.1
