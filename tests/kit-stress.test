# kit-stress.test -- the BSIM4 stress distances sa/sb of every transistor (lib/usfx/kit/stress.tcl):
# the pure geometry on layouts built here, the netlist annotation and its refusals, and the
# values Usfx wrote for the CI job's cells against an independent computation from the
# kit's GDS by another method (tests/sasb_gds.py, KLayout's region booleans in $PYTHON_EXE).
source [file join [file dirname [info script]] common.tcl]
package require usfx::stress

# The effective distance of slices {w sa} by the formula, computed here on its own:
# 1/(s_eff + L/2) = sum (w_i/W) / (s_i + L/2).
proc eff {L slices} {
    set W 0.0
    foreach s $slices { set W [expr {$W + [lindex $s 0]}] }
    set inv 0.0
    foreach s $slices { lassign $s w d; set inv [expr {$inv + ($w / $W) / ($d + $L / 2.0)}] }
    return [expr {1.0 / $inv - $L / 2.0}]
}

# A cell drawn here: gate G1 (x 10-13, y 0-10) on an n strip whose left part is jogged
# (x 0-10 below y 6, x 5-10 above it) and which runs on to x 20 through a second gate
# G2 (x 15-17); a p gate G3 (x 40-43, y 20-30) on a plain strip x 38-47.
set ::mag "magic\ntech sky130A\nmagscale 1 2\n<< scnmos >>\nrect 10 0 13 10\nrect 15 0 17 10\n<< scpmoshvt >>\nrect 40 20 43 30\n<< ndiff >>\nrect 0 0 10 6\nrect 5 6 10 10\nrect 13 0 15 10\nrect 17 0 20 10\n<< pdiffc >>\nrect 38 20 40 30\n<< pdiff >>\nrect 43 20 47 30\n<< end >>\n"

test stress-rects-1 {a .mag layout's rectangles by layer} -body {
    set r [usfx::stress::mag_rects $::mag c]
    list [lsort [dict keys $r]] [dict get $r scnmos]
} -result {{ndiff pdiff pdiffc scnmos scpmoshvt} {{10 0 13 10} {15 0 17 10}}}
test stress-rects-2 {a subcell or a garbled rect line is refused, naming the cell and line} -body {
    list [catch {usfx::stress::mag_rects "<< ndiff >>\nuse sub s1\n" c} a] $a \
        [catch {usfx::stress::mag_rects "<< ndiff >>\nrect 1 2 3\n" c} b] $b
} -result {1 {cell c: layout line 2 uses a subcell; sa/sb need a flat cell} 1 {cell c: layout line 2: not a rect of four integers: rect 1 2 3}}
test stress-rects-3 {an unknown device layer is refused} -body {
    usfx::stress::gates [dict create xnfetq {{0 0 1 1}}] c
} -returnCodes error -result {cell c: layer xnfetq is a device layer Usfx does not know}

test stress-gates-1 {gate regions: touching rectangles of one type join, the types apart} -body {
    set g [usfx::stress::gates [dict create scnmos {{0 0 3 5} {0 5 3 9} {10 0 13 9}} scpmoshvt {{0 9 3 12}}] c]
    lsort [lmap x $g {list [dict get $x type] [llength [dict get $x rects]]}]
} -result {{n 1} {n 2} {p 1}}

test stress-slices-1 {jogged diffusion: a slice per constant distance, through the neighbouring gate on the right} -body {
    set r [usfx::stress::mag_rects $::mag c]
    usfx::stress::slices {{10 0 13 10}} [usfx::stress::od_rects $r n]
} -result {{6 3 10 7} {4 3 5 7}}
test stress-effective-1 {the width-weighted effective distance, by the BSIM4 formula (scale 0.005 um)} -body {
    set e [usfx::stress::effective {{6 3 10 7} {4 3 5 7}} 0.005]
    list [format %.6f [dict get $e sa_um]] [format %.6f [expr {0.005 * [eff 3 {{6 10} {4 5}}]}]] \
        [format %.4f [dict get $e sb_um]] [format %.4f [dict get $e w_um]] [format %.4f [dict get $e l_um]]
} -result {0.036471 0.036471 0.0350 0.0500 0.0150}
test stress-effective-2 {min and max do not trade places: slices given in either order give one value, between the slices' own} -body {
    set a [dict get [usfx::stress::effective {{6 3 10 7} {4 3 5 7}} 1.0] sa_um]
    set b [dict get [usfx::stress::effective {{4 3 5 7} {6 3 10 7}} 1.0] sa_um]
    list [expr {abs($a - $b) < 1e-12}] [expr {$a > 5 && $a < 10}]
} -result {1 1}

test stress-gate-1 {a gate drawn along y (rotated) gives the same values as along x} -body {
    set r [usfx::stress::mag_rects $::mag c]
    set x [usfx::stress::of_gate [dict create type n rects {{10 0 13 10}}] $r 0.005 g]
    set rt [dict map {k v} $r {usfx::stress::Transpose $v}]
    set y [usfx::stress::of_gate [dict create type n rects {{0 10 10 13}}] $rt 0.005 g]
    list [dict get $x direction] [dict get $y direction] \
        [expr {abs([dict get $x sa_um] - [dict get $y sa_um]) < 1e-12 && abs([dict get $x sb_um] - [dict get $y sb_um]) < 1e-12}]
} -result {x y 1}
test stress-gate-2 {a gate whose diffusion ends at one of its edges is refused, not given a default} -body {
    usfx::stress::of_gate [dict create type n rects {{10 0 13 10}}] [dict create ndiff {{0 0 10 10}} scnmos {{10 0 13 10}}] 0.005 "cell c: device X1"
} -returnCodes error -result {cell c: device X1: its diffusion does not extend beyond it on two opposite sides}

# A netlist and .ext of the drawn cell.
set ::net ".subckt cc A B VGND VNB VPB VPWR Y\nX0 m1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.05 l=0.015\nX1 Y B m1 VNB sky130_fd_pr__nfet_01v8 w=0.05 l=0.01\nX2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.05 l=0.015\nC0 Y VGND 1f\n.ends\n"
set ::ext "device msubckt sky130_fd_pr__nfet_01v8 10 0 11 1 l=3 w=10 \"VNB\" \"A\" 3 0 \"VGND\" 10 0 \"m1\" 10 0\ndevice msubckt sky130_fd_pr__nfet_01v8 15 0 16 1 l=2 w=10 \"VNB\" \"B\" 3 0 \"m1\" 10 0 \"Y\" 10 0\ndevice msubckt sky130_fd_pr__pfet_01v8_hvt 40 20 41 21 l=3 w=10 \"VPB\" \"A\" 3 0 \"Y\" 10 0 \"VPWR\" 10 0\n"
test stress-annotate-1 {every transistor line gets its own sa/sb (um), found by its nodes; other lines unchanged} -body {
    set r [usfx::stress::annotate -text $::net -subckt cc -cell c -mag $::mag -ext $::ext -scale_um 0.004999999888]
    set t [dict get $r text]
    list [regexp -all -inline -line {^X\d .* sa=\S+ sb=\S+$} $t] [regexp -line {^C0 Y VGND 1f$} $t] \
        [lmap d [dict get $r devices] {format %.4f [dict get $d xc_um]}]
} -result {{{X0 m1 A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.05 l=0.015 sa=0.0365 sb=0.0350} {X1 Y B m1 VNB sky130_fd_pr__nfet_01v8 w=0.05 l=0.01 sa=0.0627 sb=0.0150} {X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.05 l=0.015 sa=0.0100 sb=0.0200}} 1 {0.0575 0.0800 0.2075}}
test stress-annotate-2 {refusals: a transistor no extracted device matches, one that already carries sa, one whose W differs from its layout gate's} -body {
    set a [list -subckt cc -cell c -mag $::mag -ext $::ext -scale_um 0.005]
    list [catch {usfx::stress::annotate -text [string map {{X1 Y B m1} {X1 Y B m9}} $::net] {*}$a} m1] $m1 \
        [catch {usfx::stress::annotate -text [string map [list "l=0.01\n" "l=0.01 sa=1\n"] $::net] {*}$a} m2] $m2 \
        [catch {usfx::stress::annotate -text [string map {{X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.05} {X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.06}} $::net] {*}$a} m3] $m3
} -result {1 {cell c: device X1 (sky130_fd_pr__nfet_01v8, gate B): no transistor of the extraction has these nodes} 1 {cell c: device X1 (sky130_fd_pr__nfet_01v8, gate B) already carries sa or sb} 1 {cell c: device X2 (sky130_fd_pr__pfet_01v8_hvt, gate A): w 0.06 differs from its layout gate's 0.0500 um}}
test stress-annotate-3 {a device outside every gate of the layout is refused} -body {
    usfx::stress::annotate -text $::net -subckt cc -cell c -mag $::mag \
        -ext [string map {{10 0 11 1} {30 0 31 1}} $::ext] -scale_um 0.005
} -returnCodes error -result {cell c: device X0 (sky130_fd_pr__nfet_01v8, gate A): no gate of the layout holds its location (30.5, 0.5)}

test stress-missing-1 {a transistor line without sa or without sb is named; R, C and subckt lines are not transistors} -body {
    usfx::stress::missing "X0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15 sa=1 sb=1\nX1 d g s b sky130_fd_pr__nfet_01v8 w=1 sa=1\nX2 d g s b sky130_fd_pr__pfet_01v8_hvt w=1\n+ sb=1\nR0 a b 1\nX3 a b c sky130_fd_sc_hd__inv_1\n"
} -result {X1 X2}

# --- the CI job's cells against the independent computation from the GDS -----------------

# sasb_gds.py's lines for one cell: list of {type xc yc l w sa sb}.
proc gds_sasb {cell} {
    if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { error "PYTHON_EXE is not set" }
    set err [file join [tcltest::temporaryDirectory] sasb-$cell.err]
    set rc [catch {exec $::env(PYTHON_EXE) [file join $::usfx_root tests sasb_gds.py] $cell 2> $err} out]
    set fh [open $err]
    set said [string trim [read $fh]]
    close $fh
    file delete $err
    if {$rc} { error "sasb_gds.py $cell: $out $said" }
    set rows {}
    foreach line [split $out \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[llength $line] != 7} { error "sasb_gds.py $cell: unparsed line: $line" }
        lappend rows $line
    }
    return $rows
}
# Usfx's and the GDS's values of one cell matched by gate centre (within 1 nm); each
# transistor of either side must be matched once. Result: list of mismatches, and the
# largest difference (um) of sa and sb over the cell.
proc compare_cell {cell tol_um} {
    set ours [dict get [job] cells $cell stress]
    set theirs [gds_sasb $cell]
    set bad {}
    set worst 0.0
    if {[llength $ours] != [llength $theirs]} { lappend bad "$cell: [llength $ours] transistors here, [llength $theirs] in the GDS" }
    foreach d $ours {
        set hit {}
        foreach t $theirs {
            if {abs([lindex $t 1] - [dict get $d xc_um]) < 0.001 && abs([lindex $t 2] - [dict get $d yc_um]) < 0.001} { lappend hit $t }
        }
        if {[llength $hit] != 1} { lappend bad "$cell [dict get $d name]: [llength $hit] gates of the GDS at its centre"; continue }
        lassign [lindex $hit 0] type xc yc l w sa sb
        foreach {k v} [list w_um $w l_um $l sa_um $sa sb_um $sb] {
            set e [expr {abs([dict get $d $k] - $v)}]
            if {$k in {sa_um sb_um}} { set worst [expr {max($worst, $e)}] }
            if {$e > $tol_um} { lappend bad "$cell [dict get $d name] $k: [format %.4f [dict get $d $k]] here, $v in the GDS" }
        }
    }
    return [list $bad $worst]
}
# Tolerance: the GDS script prints 4 decimals; 0.0002 um is two of its last digits.
test stress-gds-1 {a single-finger cell with jogged diffusion (isobufsrc_1): every transistor's W, L, sa, sb as the GDS gives them, within 0.0002 um} -body {
    lindex [compare_cell lpflow_isobufsrc_1 0.0002] 0
} -result {}
test stress-gds-2 {a cell with shared diffusion (isobufsrc_8, 36 transistors on two strips): every transistor as the GDS gives it, within 0.0002 um} -body {
    lindex [compare_cell lpflow_isobufsrc_8 0.0002] 0
} -result {}
test stress-gds-3 {the comparison sees a wrong value: isobufsrc_8 with one transistor's sa moved by 0.0003 um fails on that transistor alone} -body {
    set saved [job]
    set cells [dict get $saved cells]
    set st [dict get $cells lpflow_isobufsrc_8 stress]
    lset st 5 [dict replace [lindex $st 5] sa_um [expr {[dict get [lindex $st 5] sa_um] + 0.0003}]]
    dict set ::usfx_job cells lpflow_isobufsrc_8 stress $st
    set r [lindex [compare_cell lpflow_isobufsrc_8 0.0002] 0]
    list [llength $r] [string match "lpflow_isobufsrc_8 [dict get [lindex $st 5] name] sa_um:*" [lindex $r 0]]
} -cleanup {
    set ::usfx_job $saved
} -result {1 1}
test stress-gds-4 {the GDS script's bad input is one line naming it and a failure} -body {
    list [catch {exec $::env(PYTHON_EXE) [file join $::usfx_root tests sasb_gds.py] no_such_cell_9} m] \
        [string match "sasb_gds: *no_such_cell_9*" [lindex [split $m \n] 0]]
} -result {1 1}

test stress-job-1 {every transistor of every cell the job extracted carries sa and sb in its simulation and LVS netlists, each value above 0 and within the cell's width} -body {
    set bad {}
    dict for {c e} [dict get [job] cells] {
        foreach key {netlist lvs_netlist} {
            set fh [open [dict get $e $key]]
            set miss [usfx::stress::missing [read $fh]]
            close $fh
            if {[llength $miss]} { lappend bad "$c $key: $miss" }
        }
        foreach d [dict get $e stress] {
            foreach k {sa_um sb_um} {
                if {[dict get $d $k] <= 0 || [dict get $d $k] > [dict get $e width_um]} { lappend bad "$c [dict get $d name] $k [dict get $d $k]" }
            }
        }
    }
    set bad
} -result {}

cleanupTests
