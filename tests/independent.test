# independent.test -- the main job's reported delays against independent ngspice runs.
#
# Nothing here comes from the job's deck generation or measurement code: the per-unit
# wire values are derived again from ../shared/references/skywater-pdk-rcx, the kit's
# Magic tech file and tech LEF by parsers of this file; the decks (driver and receiver
# instances, PWL sources, pi-segment RC, coupling) are written here; ngspice runs them
# directly, with its own `meas tran ... TRIG ... TARG ...`, at a step of 2 ps (the job
# steps at 10 ps). The job gives only what is under test: its result dict (its
# configuration, the extracted cell netlists it simulated) and the files it wrote
# (points.csv, SDF, max/min SPEF).
#
# Tolerance: 1% or 1 ps, whichever is larger (the job's sdf/path gates are 10%, its
# held-out gate 5% or 2 ps). The two paths model the same circuit with the same models,
# so the only differences are the time step (10 ps against 2 ps), the linear
# interpolation of crossings between time points, and the rounding of the written files
# (0.01 ps in points.csv, 0.001 ps in the SDF, 6 decimals of fF in the SPEF). Measured on
# the default job: at most 0.4 ps (0.4%), the largest on the 50 ps input slews of the
# min view, where a 10 ps step is coarsest. The errors this check exists to catch are
# far larger: a factor of 2 is 100%, a swapped rise/fall 8% or more on these nets, a
# first crossing for a last hundreds of ps, a missing coupling 30% or more; the mutation
# tests at the end prove that each of them fails the comparison. The SDF's INTERCONNECT
# entries (the wire alone, 0.15 to 6 ps) are held to 2% or 0.05 ps (measured: 0.01 ps),
# so that a factor of 2 on them fails too.
source [file join [file dirname [info script]] common.tcl]

testConstraint kit [expr {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
    && [file isdirectory [file join $::env(PDK_ROOT) sky130A]]}]
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]
testConstraint shared [file isdirectory [file join $::usfx_shared references skywater-pdk-rcx]]
testConstraint indep [expr {[testConstraint kit] && [testConstraint ngspice] && [testConstraint shared]}]

namespace eval ::indep {
    variable failed_before $::tcltest::numTests(Failed)
    # The tt corner of the job (Liberty PVT tt_025C_1v80): supply and temperature.
    variable vdd_v 1.8
    variable temp_c 25
    # Delay and slew thresholds (percent of VDD), as in the kit's Liberty header.
    variable delay_pct 50.0
    variable slew_lo_pct 20.0
    variable slew_hi_pct 80.0
    # Transient step (ps): not the job's 10 ps.
    variable step_ps 2
    variable tol_pct 1.0
    variable tol_ps 1.0
    variable wire_tol_pct 2.0
    variable wire_tol_ps 0.05
    # At most this many ngspice processes at once (the machine is shared).
    variable max_procs 2
    variable scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        usfx-independent-[pid]]
}

# ------------------------------------------------------------------ small helpers

# A file's text.
proc ::indep::read {path} {
    set fh [open $path]
    set text [::read $fh]
    close $fh
    return $text
}

# agree: 1 when the job's value is within the tolerance of the simulated one.
proc ::indep::agree {job sim {pct ""} {ps ""}} {
    if {$pct eq ""} { set pct $::indep::tol_pct }
    if {$ps eq ""} { set ps $::indep::tol_ps }
    expr {abs($job - $sim) <= max($pct / 100.0 * abs($sim), $ps)}
}

# check: "" when they agree, else a line naming what and both values.
proc ::indep::check {what job sim {pct ""} {ps ""}} {
    if {[::indep::agree $job $sim $pct $ps]} { return "" }
    format "%s: job %.3f ps, independent %.3f ps (%+.2f%%)" $what $job $sim \
        [expr {100.0 * ($job - $sim) / $sim}]
}

# ------------------------------------------- per-unit wire values, derived here again

# One RCX table: dict row -> column -> value (empty cells left out).
proc ::indep::tsv {name} {
    set path [file join $::usfx_shared references skywater-pdk-rcx $name]
    set lines [split [string map [list \r ""] [::indep::read $path]] \n]
    set cols [lrange [split [lindex $lines 0] \t] 1 end]
    set out [dict create]
    foreach line [lrange $lines 1 end] {
        set cells [split $line \t]
        foreach col $cols v [lrange $cells 1 end] {
            if {$col ne "" && [string trim $v] ne ""} {
                dict set out [string trim [lindex $cells 0]] [string trim $col] [string trim $v]
            }
        }
    }
    return $out
}

# The defaultsidewall CAP (aF/um) and OFFSET (um) of a layer in the first extraction
# style's first variant: the lines of the extract section are read in order, "variants"
# lines switch the variant list in force ("*" is every variant).
proc ::indep::sidewall {text types plane} {
    set in 0
    set want ""
    set active 1
    set hits {}
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {!$in} {
            if {$line eq "extract"} { set in 1 }
            continue
        }
        if {$line eq "end"} break
        switch -- [lindex $w 0] {
            style {
                if {$want ne ""} break
                set list [expr {[lindex $w 2] eq "variants" ? [lindex $w 3] : "()"}]
                set want [lindex [split $list ,] 0]
            }
            variants {
                set active [expr {[lindex $w 1] eq "*" || $want in [split [lindex $w 1] ,]}]
            }
            defaultsidewall {
                if {$active && [lindex $w 1] eq $types && [lindex $w 2] eq $plane} {
                    lappend hits [list [lindex $w 3] [expr {[llength $w] > 4 ? [lindex $w 4] : 0}]]
                }
            }
        }
    }
    if {[llength $hits] != 1} { error "tech file: [llength $hits] defaultsidewall $types $plane rules" }
    return [lindex $hits 0]
}

# WIDTH and the smallest spacing (width-0 entry of the SPACINGTABLE) of a LEF layer (um).
proc ::indep::lef {text layer} {
    if {![regexp "\nLAYER $layer\n(.*?)\nEND $layer\n" $text -> body]} { error "LEF: no layer $layer" }
    regexp {\n\s*WIDTH\s+([0-9.]+)\s*;} $body -> w
    regexp {SPACINGTABLE\s+PARALLELRUNLENGTH\s+0\s+WIDTH\s+0\s+([0-9.]+)} $body -> s
    list $w $s
}

# r (ohm/um), cg (fF/um: area over the layer beneath times width, plus the downward
# fringe of the one edge that faces no neighbour) and cc (fF/um: Magic's sidewall
# CAP / (space + OFFSET)) of a minimum-width wire at minimum space from its aggressor.
proc ::indep::perunit {layer under} {
    set names {poly Poly li1 {Local interconnect} met1 Metal1 met2 Metal2 met3 Metal3}
    set up [dict get $names $layer]
    set lo [dict get $names $under]
    set root [file join $::env(PDK_ROOT) sky130A]
    lassign [::indep::lef [::indep::read [file join $root libs.ref sky130_fd_sc_hd techlef \
        sky130_fd_sc_hd__nom.tlef]] $layer] w s
    regexp {\d+} $layer n
    lassign [::indep::sidewall [::indep::read [file join $root libs.tech magic sky130A.tech]] \
        allm$n metal$n] cap off
    set r [expr {[dict get [::indep::tsv resistance-values.tsv] $up "Resistivity (mohms/sq)"] / 1000.0 / $w}]
    set cg [expr {([dict get [::indep::tsv capacitance-parallel.tsv] $lo $up] * $w
        + [dict get [::indep::tsv capacitance-fringe-downward.tsv] $up $lo]) / 1000.0}]
    set cc [expr {$cap / ($s + $off) / 1000.0}]
    dict create r_ohm_per_um $r cg_ff_per_um $cg cc_ff_per_um $cc
}

# ------------------------------------------------------------- the job's outputs

# One key of the job's configuration (lengths, slews, cells, segments, ...).
proc ::indep::cfg {key} { dict get [::job] job $key }

# points.csv as a list of row dicts (values as written).
proc ::indep::rows {} {
    variable rows
    if {[info exists rows]} { return $rows }
    set j [::job]
    set path [expr {[dict exists $j files points] ? [dict get $j files points]
        : [file join [dict get $j out] points.csv]}]
    set lines [split [string trim [::indep::read $path]] \n]
    set head [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set d [dict create]
        foreach k $head v [split $line ,] { dict set d $k $v }
        lappend rows $d
    }
    return $rows
}

# The rows under test, chosen from the job's table by fixed rules:
#   opp.EDGE  the opposite-direction training row with the largest delay_coupled_ps
#             among non-noise rows (the setup extreme),
#   same.EDGE the same-direction training row with the smallest delay_coupled_ps
#             (the hold extreme),
#   held      the held-out same-direction row with the smallest delay_coupled_ps,
#   noise     the opposite-direction training row marked noise with the smallest
#             delay_coupled_ps: the job marks noise only where the victim crosses 50% more
#             than once, so its first and last crossings differ.
# Ties go to the first row in the file.
proc ::indep::picks {} {
    variable picks
    if {[info exists picks]} { return $picks }
    set picks [dict create]
    foreach {name dir held noise sense} {opp.rise opposite 0 0 max opp.fall opposite 0 0 max
            same.rise same 0 0 min same.fall same 0 0 min held same 1 0 min noise opposite 0 1 min} {
        set edge [lindex [split $name .] 1]
        set best ""
        foreach r [::indep::rows] {
            if {[dict get $r direction] ne $dir || [dict get $r heldout] != $held
                || [dict get $r noise] != $noise} continue
            if {$edge in {rise fall} && [dict get $r edge] ne $edge} continue
            set v [dict get $r delay_coupled_ps]
            if {$best eq "" || ($sense eq "max" ? $v > [dict get $best delay_coupled_ps]
                    : $v < [dict get $best delay_coupled_ps])} {
                set best $r
            }
        }
        if {$best eq ""} { error "points.csv has no row for $name" }
        dict set picks $name $best
    }
    return $picks
}

# The fitted factor of a length, edge and direction (one per net, view and edge; every
# row of the group must carry the same).
proc ::indep::fit {len edge dir} {
    set f {}
    foreach r [::indep::rows] {
        if {[dict get $r length_um] == $len && [dict get $r edge] eq $edge
            && [dict get $r direction] eq $dir} {
            lappend f [dict get $r sf_fit]
        }
    }
    set f [lsort -unique -real $f]
    if {[llength $f] != 1} { error "points.csv: $len um $edge $dir rows carry factors $f" }
    return [lindex $f 0]
}

# The SDF: dict iopath INST -> EDGE -> {min max}, wire DRIVER -> EDGE -> {min max}, in ps.
proc ::indep::sdf {} {
    set text [::indep::read [dict get [::job] files sdf]]
    if {![regexp {\(TIMESCALE\s+(\d+)\s*(ps|ns)\)} $text -> n unit]} { error "SDF: no TIMESCALE" }
    set scale [expr {$n * ($unit eq "ns" ? 1000.0 : 1.0)}]
    set t {\(([-0-9.]*):[-0-9.]*:([-0-9.]*)\)}
    set out [dict create]
    foreach {- inst body} [regexp -all -inline {\(INSTANCE\s+(\S+)\)\s*\(DELAY\s*\(ABSOLUTE((?:\s*\(IOPATH[^\n]*)+)} $text] {
        if {![regexp "\\(IOPATH A X\\s+$t\\s+$t\\)" $body -> r0 r1 f0 f1]} { error "SDF: $inst has no IOPATH A X" }
        dict set out iopath $inst rise [list [expr {$r0 * $scale}] [expr {$r1 * $scale}]]
        dict set out iopath $inst fall [list [expr {$f0 * $scale}] [expr {$f1 * $scale}]]
    }
    foreach {- from to r0 r1 f0 f1} [regexp -all -inline "\\(INTERCONNECT\\s+(\\S+)\\s+(\\S+)\\s+$t\\s+$t\\)" $text] {
        dict set out wire $from to $to
        dict set out wire $from rise [list [expr {$r0 * $scale}] [expr {$r1 * $scale}]]
        dict set out wire $from fall [list [expr {$f0 * $scale}] [expr {$f1 * $scale}]]
    }
    return $out
}

# A SPEF file: dict NET -> dict caps {node fF ...} res {{a b ohm} ...} total_ff conns.
# Coupling capacitors (two nodes) are refused: these SPEFs carry folded ground caps.
proc ::indep::spef {path} {
    set text [::indep::read $path]
    regexp {\*C_UNIT\s+(\S+)\s+(\S+)} $text -> cn cu
    regexp {\*R_UNIT\s+(\S+)\s+(\S+)} $text -> rn ru
    set cs [expr {$cn * [dict get {FF 1.0 PF 1000.0} $cu]}]
    set rs [expr {$rn * [dict get {OHM 1.0 KOHM 1000.0} $ru]}]
    set out [dict create]
    set net ""
    set sect ""
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        switch -glob -- [lindex $w 0] {
            *D_NET { set net [lindex $w 1]; set sect ""
                     dict set out $net [dict create total_ff [expr {[lindex $w 2] * $cs}] caps {} res {} conns {}] }
            *CONN - *CAP - *RES { set sect [lindex $w 0] }
            *END { set net ""; set sect "" }
            default {
                if {$net eq ""} continue
                switch -- $sect {
                    *CONN { dict with out $net { lappend conns [lindex $w 1] } }
                    *CAP {
                        if {[llength $w] != 3} { error "SPEF $net: coupling or malformed cap \"$line\"" }
                        dict with out $net { lappend caps [lindex $w 1] [expr {[lindex $w 2] * $cs}] }
                    }
                    *RES {
                        dict with out $net { lappend res [list [lindex $w 1] [lindex $w 2] [expr {[lindex $w 3] * $rs}]] }
                    }
                }
            }
        }
    }
    return $out
}

# The RC of one SPEF net as a chain from the driver pin to the receiver pin:
# dict r {ohm per resistor, from the driver} c {fF per node, driver node first}.
# A net that is not a single path through every resistor is an error.
proc ::indep::chain {net from to} {
    set res [dict get $net res]
    set caps [dict get $net caps]
    set node $from
    set r {}
    set c [list [dict get $caps $node]]
    set left $res
    while {$node ne $to} {
        set i [lsearch -index 0 -exact $left $node]
        set j [lsearch -index 1 -exact $left $node]
        if {($i < 0) == ($j < 0)} { error "SPEF: node $node is not on a single path" }
        set k [expr {$i >= 0 ? $i : $j}]
        set e [lindex $left $k]
        set node [lindex $e [expr {$i >= 0 ? 1 : 0}]]
        lappend r [lindex $e 2]
        lappend c [expr {[dict exists $caps $node] ? [dict get $caps $node] : 0.0}]
        set left [lreplace $left $k $k]
    }
    if {[llength $left]} { error "SPEF: [llength $left] resistors off the path $from -> $to" }
    if {[llength $c] != [dict size $caps]} { error "SPEF: caps on nodes off the path" }
    dict create r $r c $c
}

# --------------------------------------------------------------------- the decks

# The .subckt name and ports of an extracted netlist.
proc ::indep::subckt {path} {
    if {![regexp -line {^\.subckt\s+(\S+)\s+(.*)$} [::indep::read $path] -> name ports]} {
        error "$path: no .subckt line"
    }
    list $name [regexp -all -inline {\S+} $ports]
}

# One instance line of a cell: signal pins from conns, supplies and the isolation
# controls tied here (isobufsrc SLEEP=0 passes A; inputisolatch SLEEP_B=1 is transparent).
proc ::indep::inst {name cell conns} {
    set path [dict get [::job] cells $cell netlist]
    lassign [::indep::subckt $path] sub ports
    set tie {VPWR vdd VPB vdd KAPWR vdd VGND 0 VNB 0 SLEEP 0 SLEEP_B vdd}
    set nodes [lmap p $ports {
        if {[dict exists $conns $p]} { dict get $conns $p } elseif {[dict exists $tie $p]} {
            dict get $tie $p } else { error "$cell: no connection for pin $p" }
    }]
    return "$name [join $nodes] $sub"
}

# Deck head: the kit's models (tt), the extracted netlists the job simulated, temperature.
proc ::indep::head {title cells} {
    set t "* $title\n"
    append t ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt\n"
    foreach c [lsort -unique $cells] {
        append t ".include \"[dict get [::job] cells $c netlist]\"\n"
    }
    append t ".temp $::indep::temp_c\n"
    return $t
}

# The full input ramp (s) of a 20-80% slew with its 50% at t50 (ps).
proc ::indep::ramp {t50_ps slew_ps} {
    set full [expr {$slew_ps * 100.0 / ($::indep::slew_hi_pct - $::indep::slew_lo_pct)}]
    list [expr {($t50_ps - $full / 2.0) * 1e-12}] [expr {($t50_ps + $full / 2.0) * 1e-12}]
}

# Deck of one victim net alone: driver -> N-resistor chain with a ground cap on every
# node -> receiver. Parameters r1..rN (ohm), c0..cN (F), tv0 tv1 vfrom vto (victim input).
proc ::indep::net_deck {n} {
    set drv [::indep::cfg victim_driver]
    set rcv [::indep::cfg receiver]
    set t [::indep::head "Usfx independent check: victim net alone" [list $drv $rcv]]
    append t ".param [join [lmap i [::indep::iota 1 $n] {string cat r$i=1}]]\n"
    append t ".param [join [lmap i [::indep::iota 0 $n] {string cat c$i=1e-15}]]\n"
    append t ".param tv0=1e-9 tv1=1.1e-9 vfrom=0 vto=0\n"
    append t "Vdd vdd 0 $::indep::vdd_v\n"
    append t "Vin vin 0 PWL(0 {vfrom} {tv0} {vfrom} {tv1} {vto})\n"
    append t [::indep::inst Xdrv $drv {A vin X n0}] \n
    append t [::indep::inst Xrcv $rcv [list D n$n Q q]] \n
    foreach i [::indep::iota 1 $n] { append t "R$i n[expr {$i - 1}] n$i {r$i}\n" }
    foreach i [::indep::iota 0 $n] { append t "C$i n$i 0 {c$i}\n" }
    return $t
}

# Deck of the victim beside its aggressor: both wires N pi segments with ground caps,
# coupling caps between nodes of the same index. Parameters rs (ohm per segment),
# cge cgm cce ccm (F: ground and coupling caps at the end and middle nodes),
# tv0 tv1 vfrom vto and ta0 ta1 afrom ato (the two inputs).
proc ::indep::pair_deck {n} {
    set drv [::indep::cfg victim_driver]
    set agg [::indep::cfg aggressor_driver]
    set rcv [::indep::cfg receiver]
    set t [::indep::head "Usfx independent check: victim beside aggressor" [list $drv $agg $rcv]]
    append t ".param rs=1 cge=1e-15 cgm=1e-15 cce=1e-15 ccm=1e-15\n"
    append t ".param tv0=1e-9 tv1=1.1e-9 vfrom=0 vto=0 ta0=1e-9 ta1=1.1e-9 afrom=0 ato=0\n"
    append t "Vdd vdd 0 $::indep::vdd_v\n"
    append t "Vin vin 0 PWL(0 {vfrom} {tv0} {vfrom} {tv1} {vto})\n"
    append t "Vagg ain 0 PWL(0 {afrom} {ta0} {afrom} {ta1} {ato})\n"
    append t [::indep::inst Xdrv $drv {A vin X n0}] \n
    append t [::indep::inst Xrcv $rcv [list D n$n Q q]] \n
    append t [::indep::inst Xadrv $agg {A ain X m0}] \n
    append t [::indep::inst Xarcv $rcv [list D m$n Q mq]] \n
    foreach i [::indep::iota 1 $n] {
        append t "Rv$i n[expr {$i - 1}] n$i {rs}\nRa$i m[expr {$i - 1}] m$i {rs}\n"
    }
    foreach i [::indep::iota 0 $n] {
        set e [expr {$i == 0 || $i == $n ? "e" : "m"}]
        append t "Cgv$i n$i 0 {cg$e}\nCga$i m$i 0 {cg$e}\nCc$i n$i m$i {cc$e}\n"
    }
    return $t
}

proc ::indep::iota {a b} {
    set out {}
    for {set i $a} {$i <= $b} {incr i} { lappend out $i }
    return $out
}

# Run length (ps): past the victim input's full ramp and a late aggressor, a settling time
# of 600 ps plus 40 ps per fF of the victim's largest load. (Every point is checked to
# have settled at the end.)
proc ::indep::tstop {slew_ps offset_ps load_ff} {
    set end [expr {[lindex [::indep::ramp [::indep::cfg vin_t50_ps] $slew_ps] 1] * 1e12}]
    set t [expr {$end + max(0.0, $offset_ps) + 600 + 40.0 * $load_ff}]
    expr {int(ceil($t / 100.0)) * 100}
}

# The .control lines of one point: parameters, a transient, ngspice's own meas.
#   p: dict kind net|pair, params (name -> value), edge, tstop_ps, n.
proc ::indep::control {id p} {
    set E [expr {[dict get $p edge] eq "rise" ? "RISE" : "FALL"}]
    set v50 [expr {$::indep::vdd_v * $::indep::delay_pct / 100.0}]
    set n [dict get $p n]
    set s $::indep::step_ps
    set tstop [dict get $p tstop_ps]
    set t ""
    dict for {k v} [dict get $p params] { append t "alterparam $k=$v\n" }
    append t "reset\necho INDEP_BEGIN $id\n"
    append t "tran ${s}p ${tstop}p 0 ${s}p\n"
    set trig "TRIG v(vin) VAL=$v50 $E=1"
    append t "meas tran dfirst $trig TARG v(n$n) VAL=$v50 $E=1\n"
    append t "meas tran dlast $trig TARG v(n$n) VAL=$v50 $E=LAST\n"
    append t "meas tran ddrv $trig TARG v(n0) VAL=$v50 $E=1\n"
    append t "meas tran vend FIND v(n$n) AT=[expr {$tstop - $s}]p\n"
    append t "echo INDEP_END $id\ndestroy all\n"
    return $t
}

# A point of the victim net alone with a factor folded to ground: N pi segments of
# len * (cg + sf * cc) / N, half of it at each end node (len um, vs ps, sf).
proc ::indep::folded {len vs edge sf} {
    set pu [::indep::pu]
    set n [::indep::cfg segments]
    set cseg [expr {$len * ([dict get $pu cg_ff_per_um] + $sf * [dict get $pu cc_ff_per_um]) / $n}]
    set rseg [expr {$len * [dict get $pu r_ohm_per_um] / $n}]
    set r [lrepeat $n $rseg]
    set c [lmap i [::indep::iota 0 $n] {expr {$i == 0 || $i == $n ? $cseg / 2.0 : $cseg}}]
    ::indep::net_point $vs $edge $r $c
}
# A point of the victim net alone from its resistors r (ohm, from the driver) and node
# caps c (fF, driver node first): dict kind n edge params tstop_ps.
proc ::indep::net_point {vs edge r c} {
    set n [llength $r]
    lassign [::indep::ramp [::indep::cfg vin_t50_ps] $vs] tv0 tv1
    lassign [expr {$edge eq "rise" ? [list 0 $::indep::vdd_v] : [list $::indep::vdd_v 0]}] vf vt
    set params [dict create]
    foreach i [::indep::iota 1 $n] x $r { dict set params r$i $x }
    foreach i [::indep::iota 0 $n] x $c { dict set params c$i [format %.6e [expr {$x * 1e-15}]] }
    set params [dict merge $params [dict create tv0 $tv0 tv1 $tv1 vfrom $vf vto $vt]]
    set load [expr {max(1.0, [::tcl::mathop::+ {*}$c])}]
    dict create kind net n $n edge $edge params $params tstop_ps [::indep::tstop $vs 0 $load]
}
# The coupled point of a row of points.csv: both wires N pi segments, the aggressor's
# input edge opposite or equal to the victim's, its 50% offset_ps after the victim's.
proc ::indep::coupled {row} {
    set pu [::indep::pu]
    set n [::indep::cfg segments]
    dict with row {}
    set cg [expr {$length_um * [dict get $pu cg_ff_per_um] / $n}]
    set cc [expr {$length_um * [dict get $pu cc_ff_per_um] / $n}]
    set t50 [::indep::cfg vin_t50_ps]
    lassign [::indep::ramp $t50 $victim_slew_ps] tv0 tv1
    lassign [::indep::ramp [expr {$t50 + $offset_ps}] $aggressor_slew_ps] ta0 ta1
    lassign [expr {$edge eq "rise" ? [list 0 $::indep::vdd_v] : [list $::indep::vdd_v 0]}] vf vt
    lassign [expr {$direction eq "same" ? [list $vf $vt] : [list $vt $vf]}] af at
    set params [dict create rs [expr {$length_um * [dict get $pu r_ohm_per_um] / $n}] \
        cge [format %.6e [expr {$cg / 2.0 * 1e-15}]] cgm [format %.6e [expr {$cg * 1e-15}]] \
        cce [format %.6e [expr {$cc / 2.0 * 1e-15}]] ccm [format %.6e [expr {$cc * 1e-15}]] \
        tv0 $tv0 tv1 $tv1 vfrom $vf vto $vt ta0 $ta0 ta1 $ta1 afrom $af ato $at]
    set load [expr {$length_um * ([dict get $pu cg_ff_per_um] + 3.0 * [dict get $pu cc_ff_per_um])}]
    dict create kind pair n $n edge $edge params $params \
        tstop_ps [::indep::tstop $victim_slew_ps $offset_ps $load]
}

# The per-unit values of the job's layer over its under-layer, derived here (cached).
proc ::indep::pu {} {
    variable pu
    if {![info exists pu]} {
        set pu [::indep::perunit [::indep::cfg layer] [::indep::cfg under]]
    }
    return $pu
}

# ------------------------------------------------------------------- running

# Log of one deck -> dict ID -> dict dfirst dlast ddrv (ps) vend (V). A point that did not
# finish, printed an error or a failed meas, or has not settled is an error.
proc ::indep::parse {log deck ids points} {
    set sec [dict create]
    set cur ""
    foreach line [split $log \n] {
        if {[regexp {^INDEP_BEGIN (\S+)} $line -> id]} { set cur $id; dict set sec $id {}; continue }
        if {[regexp {^INDEP_END (\S+)} $line -> id]} { dict lappend sec $id INDEP_END; set cur ""; continue }
        if {$cur ne ""} { dict lappend sec $cur $line }
    }
    set out [dict create]
    foreach id $ids {
        if {![dict exists $sec $id] || [lindex [dict get $sec $id] end] ne "INDEP_END"} {
            error "$deck: point $id did not finish"
        }
        set lines [dict get $sec $id]
        foreach line $lines {
            if {[regexp -nocase {error|warning|failed|timestep too small|aborted|singular|Data Rows : 0} $line]} {
                error "$deck: point $id: ngspice said \"[string trim $line]\""
            }
        }
        set m [dict create]
        foreach k {dfirst dlast ddrv vend} {
            set hit [lsearch -inline -regexp $lines "^$k\\s+="]
            if {![regexp {=\s*(\S+)} $hit -> v] || ![string is double -strict $v]} {
                error "$deck: point $id: no meas $k"
            }
            dict set m $k [expr {$k eq "vend" ? $v : $v * 1e12}]
        }
        set rail [expr {[dict get $points $id edge] eq "rise" ? $::indep::vdd_v : 0.0}]
        if {abs([dict get $m vend] - $rail) > 0.05 * $::indep::vdd_v} {
            error "$deck: point $id: victim ends at [dict get $m vend] V, not settled"
        }
        dict set out $id $m
    }
    return $out
}

# Run the points (dict ID -> point): one deck for the coupled points and two for the
# victim-alone points (so that two processes share the work), at most max_procs ngspice
# processes at once, each in its own folder with a .spiceinit.
proc ::indep::simulate {points} {
    variable scratch
    variable done
    set pair [lmap {id p} $points {expr {[dict get $p kind] eq "pair" ? $id : [continue]}}]
    set net [lmap {id p} $points {expr {[dict get $p kind] eq "net" ? $id : [continue]}}]
    set half [expr {([llength $net] + 1) / 2}]
    set queue {}
    foreach {name kind ids} [list pair pair $pair net0 net [lrange $net 0 $half-1] \
            net1 net [lrange $net $half end]] {
        if {[llength $ids]} { lappend queue $name $kind $ids }
    }
    set n [::indep::cfg segments]
    set started 0
    set done {}
    while {[llength $queue] || $started > [llength $done] / 2} {
        while {$started - [llength $done] / 2 < $::indep::max_procs && [llength $queue]} {
            set queue [lassign $queue name kind ids]
            set dir [file join $scratch $name]
            file delete -force $dir
            file mkdir $dir
            set fh [open [file join $dir .spiceinit] w]
            puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
            close $fh
            set text [expr {$kind eq "pair" ? [::indep::pair_deck $n] : [::indep::net_deck $n]}]
            append text ".control\n"
            foreach id $ids { append text [::indep::control $id [dict get $points $id]] }
            append text "quit\n.endc\n.end\n"
            set fh [open [file join $dir deck.cir] w]
            puts -nonewline $fh $text
            close $fh
            set pipe [open |[list sh -c {cd "$1" && exec ngspice -b deck.cir > ngspice.log 2>&1} sh $dir] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::indep::reap $pipe $name $ids]
            incr started
        }
        vwait ::indep::done
    }
    set out [dict create]
    foreach {name ids} $done {
        set log [::indep::read [file join $scratch $name ngspice.log]]
        set out [dict merge $out [::indep::parse $log [file join $name deck.cir] $ids $points]]
    }
    return $out
}
# fileevent handler: a finished ngspice process.
proc ::indep::reap {pipe name ids} {
    ::read $pipe
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        lappend ::indep::done $name $ids
    }
}

# ---------------------------------------------------------- the points under test

# Every point, keyed by a readable ID. Rows: row.NAME (coupled), and the victim alone at
# factors 0, 3 and the row's fitted factor (net.LEN.VS.EDGE.SF). SDF: the victim alone
# at the fitted factors, largest training victim slew for max, smallest for min. SPEF:
# spef.VIEW (victim alone with the SPEF's RC) and two mutants.
proc ::indep::plan {} {
    variable plan
    if {[info exists plan]} { return $plan }
    set pts [dict create]
    dict for {name r} [::indep::picks] {
        dict set pts row.$name [::indep::coupled $r]
        set sfs [switch -- $name { held {list fit} noise {list} default {list 0 3 fit} }]
        set sfs [lmap sf $sfs {expr {$sf eq "fit" ? [dict get $r sf_fit] : $sf}}]
        foreach sf $sfs {
            set id [::indep::fid [dict get $r length_um] [dict get $r victim_slew_ps] [dict get $r edge] $sf]
            dict set pts $id [::indep::folded [dict get $r length_um] [dict get $r victim_slew_ps] [dict get $r edge] $sf]
        }
    }
    set vs [::indep::cfg victim_slews_ps]
    foreach len [::indep::cfg lengths_um] {
        foreach edge {rise fall} {
            foreach {tri vslew dir} [list max [tcl::mathfunc::max {*}$vs] opposite min [tcl::mathfunc::min {*}$vs] same] {
                set sf [::indep::fit $len $edge $dir]
                dict set pts [::indep::fid $len $vslew $edge $sf] [::indep::folded $len $vslew $edge $sf]
            }
        }
    }
    set cases [::indep::spef_cases]
    set ch [dict create]
    dict for {view s} $cases {
        dict with s {}
        dict set ch $view [::indep::chain [dict get [::indep::spef [dict get [::job] files spef_$view]] $net] $from $to]
        dict set pts spef.$view [::indep::net_point $vslew $edge [dict get $ch $view r] [dict get $ch $view c]]
    }
    # Mutants, at the max case's slew and edge: the max SPEF with its caps halved, and
    # the min SPEF (the hold factor) in its place.
    dict with cases max {}
    dict set pts spef.halved [::indep::net_point $vslew $edge [dict get $ch max r] \
        [lmap x [dict get $ch max c] {expr {$x / 2.0}}]]
    dict set pts spef.minformax [::indep::net_point $vslew $edge [dict get $ch min r] [dict get $ch min c]]
    dict set pts [::indep::fid $len $vslew $edge 0] [::indep::folded $len $vslew $edge 0]
    set plan $pts
    return $plan
}
# The ID of a folded point: net.LEN.VS.EDGE.SF (m for a minus sign).
proc ::indep::fid {len vs edge sf} {
    return net.[expr {int($len)}].[expr {int($vs)}].$edge.[string map {- m} [format %.4f $sf]]
}

# The SPEF cases: for the first length of the job, the max SPEF against the opposite row
# of the edge whose setup factor the SPEF must carry (the larger of the two), at the
# largest training victim slew; the min SPEF against the same-direction row of the edge
# with the smaller hold factor, at the smallest. Dict view -> net from to len edge vslew
# factor row.
proc ::indep::spef_cases {} {
    set out [dict create]
    set len [lindex [::indep::cfg lengths_um] 0]
    set tag [expr {int($len)}]um
    set vs [::indep::cfg victim_slews_ps]
    foreach {view dir pick vslew} [list max opposite max [tcl::mathfunc::max {*}$vs] \
            min same min [tcl::mathfunc::min {*}$vs]] {
        set best ""
        foreach edge {rise fall} {
            set f [::indep::fit $len $edge $dir]
            if {$best eq "" || ($pick eq "max" ? $f > [lindex $best 1] : $f < [lindex $best 1])} {
                set best [list $edge $f]
            }
        }
        lassign $best edge f
        set row ""
        foreach r [::indep::rows] {
            if {[dict get $r length_um] == $len && [dict get $r edge] eq $edge
                && [dict get $r direction] eq $dir && [dict get $r victim_slew_ps] == $vslew} {
                set row $r
                break
            }
        }
        dict set out $view [dict create net pin_$tag from drv_$tag:X to rcv_$tag:D len $len \
            edge $edge vslew $vslew factor $f row $row]
    }
    return $out
}

# Every simulated point, run once per test process; a failure is kept and raised again
# by every test that asks.
proc ::indep::results {} {
    variable results
    variable failure
    if {[info exists failure]} { return -code error -errorcode $failure(code) $failure(msg) }
    if {![info exists results]} {
        file mkdir $::indep::scratch
        if {[catch {::indep::simulate [::indep::plan]} msg opts]} {
            set failure(msg) $msg
            set failure(code) [dict get $opts -errorcode]
            return -code error -errorcode $failure(code) $msg
        }
        set results $msg
    }
    return $results
}
# One measurement of one simulated point: dfirst dlast ddrv (ps) or vend (V).
proc ::indep::sim {id key} { dict get [::indep::results] $id $key }
# The measured delay of a row: last crossing for opposite, first for same.
proc ::indep::rowsim {name} {
    set r [dict get [::indep::picks] $name]
    ::indep::sim row.$name [expr {[dict get $r direction] eq "opposite" ? "dlast" : "dfirst"}]
}

# ======================================================================== tests

test indep-perunit-1 {the job's per-unit wire values equal this file's own derivation} -constraints indep -body {
    set pu [::indep::pu]
    set bad {}
    foreach k {r_ohm_per_um cg_ff_per_um cc_ff_per_um} {
        set a [dict get [::job] perunit $k]
        set b [dict get $pu $k]
        if {abs($a - $b) > 1e-6 * abs($b)} { lappend bad "$k: job $a, here $b" }
    }
    set bad
} -result {}

test indep-setup-1 {the job ran the corner and thresholds this file assumes; cell ports match their netlists} -constraints indep -body {
    set j [::job]
    set th [dict get $j thresholds]
    set bad {}
    if {[dict get $j job corner] ne "tt"} { lappend bad "corner [dict get $j job corner]" }
    foreach {k v} [list delay_pct_rise $::indep::delay_pct delay_pct_fall $::indep::delay_pct \
            slew_lower_pct_rise $::indep::slew_lo_pct slew_upper_pct_rise $::indep::slew_hi_pct] {
        if {[dict get $th $k] != $v} { lappend bad "$k [dict get $th $k]" }
    }
    foreach c [list [::indep::cfg victim_driver] [::indep::cfg aggressor_driver] [::indep::cfg receiver]] {
        lassign [::indep::subckt [dict get $j cells $c netlist]] sub ports
        if {$ports ne [dict get $j cells $c ports]} { lappend bad "$c ports" }
    }
    set bad
} -result {}

test indep-coupled-1 {delay_coupled_ps of the setup, hold, held-out and noise rows: last crossing for opposite, first for same} -constraints indep -body {
    set bad {}
    dict for {name r} [::indep::picks] {
        lappend bad [::indep::check "$name delay_coupled_ps" [dict get $r delay_coupled_ps] [::indep::rowsim $name]]
    }
    lsearch -all -inline -not -exact $bad ""
} -result {}

test indep-folded-1 {delay_sf0_ps, delay_sf3_ps and delay_fit_ps of the chosen rows (victim alone, factor folded to ground)} -constraints indep -body {
    set bad {}
    dict for {name r} [::indep::picks] {
        if {$name eq "noise"} continue
        dict with r {}
        set cols [expr {$name eq "held" ? [list delay_fit_ps $sf_fit] : [list delay_sf0_ps 0 delay_sf3_ps 3 delay_fit_ps $sf_fit]}]
        foreach {col sf} $cols {
            lappend bad [::indep::check "$name $col" [dict get $r $col] \
                [::indep::sim [::indep::fid $length_um $victim_slew_ps $edge $sf] dfirst]]
        }
    }
    lsearch -all -inline -not -exact $bad ""
} -result {}

test indep-folded-2 {folded victims cross 50% once (first crossing = last)} -constraints indep -body {
    set bad {}
    dict for {id m} [::indep::results] {
        if {[string match row.* $id]} continue
        if {abs([dict get $m dfirst] - [dict get $m dlast]) > 1e-3} { lappend bad $id }
    }
    set bad
} -result {}

test indep-sdf-1 {SDF max and min: IOPATH, IOPATH + INTERCONNECT and INTERCONNECT against folded runs at the fitted factors} -constraints indep -body {
    set sdf [::indep::sdf]
    set vs [::indep::cfg victim_slews_ps]
    set bad {}
    set count 0
    foreach len [::indep::cfg lengths_um] {
        set inst drv_[expr {int($len)}]um
        foreach edge {rise fall} {
            foreach {tri i vslew dir} [list max 1 [tcl::mathfunc::max {*}$vs] opposite min 0 [tcl::mathfunc::min {*}$vs] same] {
                set id [::indep::fid $len $vslew $edge [::indep::fit $len $edge $dir]]
                set io [lindex [dict get $sdf iopath $inst $edge] $i]
                set wi [lindex [dict get $sdf wire $inst/X $edge] $i]
                set what "$len um $edge $tri"
                lappend bad [::indep::check "$what IOPATH" $io [::indep::sim $id ddrv]]
                lappend bad [::indep::check "$what path" [expr {$io + $wi}] [::indep::sim $id dfirst]]
                lappend bad [::indep::check "$what INTERCONNECT" $wi \
                    [expr {[::indep::sim $id dfirst] - [::indep::sim $id ddrv]}] \
                    $::indep::wire_tol_pct $::indep::wire_tol_ps]
                if {[dict get $sdf wire $inst/X to] ne "rcv_[expr {int($len)}]um/D"} { lappend bad "$what: wire ends at [dict get $sdf wire $inst/X to]" }
                incr count
            }
        }
    }
    list $count [lsearch -all -inline -not -exact $bad ""]
} -result {8 {}}

test indep-spef-1 {the SPEF node caps carry the fitted factor: max the larger setup factor, min the smaller hold factor} -constraints indep -body {
    set pu [::indep::pu]
    set bad {}
    foreach len [::indep::cfg lengths_um] {
        set tag [expr {int($len)}]um
        foreach {view dir pick} {max opposite max min same min} {
            set want [tcl::mathfunc::$pick {*}[lmap e {rise fall} {::indep::fit $len $e $dir}]]
            set net [dict get [::indep::spef [dict get [::job] files spef_$view]] pin_$tag]
            set ch [::indep::chain $net drv_$tag:X rcv_$tag:D]
            set c [::tcl::mathop::+ {*}[dict get $ch c]]
            set k [expr {($c / $len - [dict get $pu cg_ff_per_um]) / [dict get $pu cc_ff_per_um]}]
            set r [expr {[::tcl::mathop::+ {*}[dict get $ch r]] / $len}]
            if {abs($k - $want) > 1e-3} { lappend bad "$view $tag: factor [format %.4f $k], fit $want" }
            if {abs($r - [dict get $pu r_ohm_per_um]) > 1e-4 * $r} { lappend bad "$view $tag: r $r ohm/um" }
            if {abs([dict get $net total_ff] - $c) > 1e-3 * $c} { lappend bad "$view $tag: D_NET total [dict get $net total_ff], caps $c" }
            # The pi split: half a segment's cap at each end.
            set cs [dict get $ch c]
            # (The SPEF writes 6 decimals of fF.)
            if {abs(2.0 * [lindex $cs 0] - [lindex $cs 1]) > 1e-5 * [lindex $cs 1] + 2e-6
                || abs(2.0 * [lindex $cs end] - [lindex $cs 1]) > 1e-5 * [lindex $cs 1] + 2e-6} {
                lappend bad "$view $tag: end caps are not half a segment"
            }
        }
    }
    set bad
} -result {}

test indep-spef-2 {the SPEF's RC, simulated with the extracted driver and receiver, gives the row's delay_fit_ps} -constraints indep -body {
    set bad {}
    dict for {view s} [::indep::spef_cases] {
        dict with s {}
        if {$row eq ""} { lappend bad "$view: no row"; continue }
        lappend bad [::indep::check "$view SPEF against delay_fit_ps ($len um $edge, sf_fit [dict get $row sf_fit])" \
            [dict get $row delay_fit_ps] [::indep::sim spef.$view dfirst]]
    }
    lsearch -all -inline -not -exact $bad ""
} -result {}

# ------------------------------------------------------------- mutation tests
# Each applies a known error to the value under test and proves the comparison fails.

test indep-mutation-1 {a factor of 2 (or a half) on any compared value fails} -constraints indep -body {
    set pass {}
    dict for {name r} [::indep::picks] {
        set sim [::indep::rowsim $name]
        foreach m {2.0 0.5} {
            if {[::indep::agree [expr {$m * [dict get $r delay_coupled_ps]}] $sim]} { lappend pass "$name x$m" }
        }
        if {$name eq "noise"} continue
        set f [::indep::sim [::indep::fid [dict get $r length_um] [dict get $r victim_slew_ps] [dict get $r edge] [dict get $r sf_fit]] dfirst]
        foreach m {2.0 0.5} {
            if {[::indep::agree [expr {$m * [dict get $r delay_fit_ps]}] $f]} { lappend pass "$name fit x$m" }
        }
    }
    set pass
} -result {}

test indep-mutation-2 {a swapped edge fails: each row's value against the other edge's simulation} -constraints indep -body {
    set pass {}
    set p [::indep::picks]
    foreach {a b} {opp.rise opp.fall opp.fall opp.rise same.rise same.fall same.fall same.rise} {
        # The smallest same-direction delays of the two edges may coincide: both sit at
        # the bound where the receiver pin would cross ahead of the driver pin (noise).
        # A swap between equal values cannot be seen, so it is checked where they differ.
        set apart [expr {![::indep::agree [dict get $p $b delay_coupled_ps] [dict get $p $a delay_coupled_ps] \
            [expr {2 * $::indep::tol_pct}] [expr {2 * $::indep::tol_ps}]]}]
        if {($apart || [string match opp.* $a])
            && [::indep::agree [dict get $p $b delay_coupled_ps] [::indep::rowsim $a]]} { lappend pass "$a coupled" }
        # Folded at the same length, slew and factor: only the edge differs.
        set r [dict get $p $a]
        dict with r {}
        foreach {col sf} [list delay_sf0_ps 0 delay_sf3_ps 3] {
            set other [lindex [lmap x [::indep::rows] {
                expr {[dict get $x length_um] == $length_um && [dict get $x victim_slew_ps] == $victim_slew_ps
                      && [dict get $x edge] ne $edge ? [dict get $x $col] : [continue]}}] 0]
            if {$other eq "" || [::indep::agree $other [::indep::sim [::indep::fid $length_um $victim_slew_ps $edge $sf] dfirst]]} {
                lappend pass "$a $col"
            }
        }
    }
    set pass
} -result {}

test indep-mutation-3 {first crossing for last fails: the noise row's victim crosses 50% twice, the job's value is the last} -constraints indep -body {
    set r [dict get [::indep::picks] noise]
    list [::indep::agree [dict get $r delay_coupled_ps] [::indep::sim row.noise dlast]] \
        [::indep::agree [dict get $r delay_coupled_ps] [::indep::sim row.noise dfirst]]
} -result {1 0}

test indep-mutation-4 {a missing coupling fails: the coupled extremes against the wire without coupling caps (factor 0)} -constraints indep -body {
    set pass {}
    foreach name {opp.rise opp.fall same.rise same.fall} {
        set r [dict get [::indep::picks] $name]
        dict with r {}
        if {[::indep::agree $delay_coupled_ps [::indep::sim [::indep::fid $length_um $victim_slew_ps $edge 0] dfirst]]} {
            lappend pass $name
        }
    }
    set pass
} -result {}

test indep-mutation-5 {SDF min for max (and max for min), and rise for fall, fail} -constraints indep -body {
    set sdf [::indep::sdf]
    set vs [::indep::cfg victim_slews_ps]
    set pass {}
    foreach len [::indep::cfg lengths_um] {
        set inst drv_[expr {int($len)}]um
        foreach edge {rise fall} other {fall rise} {
            foreach {tri i vslew dir} [list max 1 [tcl::mathfunc::max {*}$vs] opposite min 0 [tcl::mathfunc::min {*}$vs] same] {
                set sim [::indep::sim [::indep::fid $len $vslew $edge [::indep::fit $len $edge $dir]] dfirst]
                set path [lmap e [list $edge $other] {
                    lmap j {0 1} {expr {[lindex [dict get $sdf iopath $inst $e] $j] + [lindex [dict get $sdf wire $inst/X $e] $j]}}
                }]
                if {[::indep::agree [lindex $path 0 [expr {1 - $i}]] $sim]} { lappend pass "$len $edge $tri: min/max swapped" }
                if {[::indep::agree [lindex $path 1 $i] $sim]} { lappend pass "$len $edge $tri: rise/fall swapped" }
            }
        }
    }
    set pass
} -result {}

test indep-mutation-6 {a SPEF with its caps halved, with the min view's factor, or without coupling (factor 0) fails} -constraints indep -body {
    set s [dict get [::indep::spef_cases] max]
    dict with s {}
    set want [dict get $row delay_fit_ps]
    list [::indep::agree $want [::indep::sim spef.max dfirst]] \
        [::indep::agree $want [::indep::sim spef.halved dfirst]] \
        [::indep::agree $want [::indep::sim spef.minformax dfirst]] \
        [::indep::agree $want [::indep::sim [::indep::fid $len $vslew $edge 0] dfirst]]
} -result {1 0 0 0}

test indep-mutation-7 {an SDF INTERCONNECT doubled or halved fails} -constraints indep -body {
    set sdf [::indep::sdf]
    set vs [::indep::cfg victim_slews_ps]
    set pass {}
    foreach len [::indep::cfg lengths_um] {
        set inst drv_[expr {int($len)}]um
        foreach edge {rise fall} {
            foreach {tri i vslew dir} [list max 1 [tcl::mathfunc::max {*}$vs] opposite min 0 [tcl::mathfunc::min {*}$vs] same] {
                set id [::indep::fid $len $vslew $edge [::indep::fit $len $edge $dir]]
                set sim [expr {[::indep::sim $id dfirst] - [::indep::sim $id ddrv]}]
                set wi [lindex [dict get $sdf wire $inst/X $edge] $i]
                foreach m {2.0 0.5} {
                    if {[::indep::agree [expr {$m * $wi}] $sim $::indep::wire_tol_pct $::indep::wire_tol_ps]} {
                        lappend pass "$len $edge $tri x$m"
                    }
                }
            }
        }
    }
    set pass
} -result {}

# The run folders stay for a look when a test of this file failed.
if {$::tcltest::numTests(Failed) == $::indep::failed_before} {
    file delete -force $::indep::scratch
} else {
    puts "independent.test: ngspice run folders kept in $::indep::scratch"
}
cleanupTests
