# stress.tcl -- BSIM4 stress (LOD) distances sa and sb of every transistor of a cell,
# computed from the cell's Magic layout (.mag), and written on each device line of its
# extracted netlist.
#
# Definition (BSIM4's length-of-diffusion model): sa and sb are the distances from each
# edge of a gate to the end of its diffusion (OD) on that side, along the gate's length,
# through shared diffusion: the OD of a gate is the union of its type's diffusion,
# diffusion contacts and gates, so a neighbouring gate on the same strip does not end
# it. sa is the side at the smaller coordinate (left, or bottom), sb the other; BSIM4's
# stress terms are symmetric in the two. Where the distance varies along the gate's
# width, the width is cut into slices w_i of constant distance and the effective value
# follows 1/(sa_eff + L/2) = sum_i (w_i/W) / (sa_i + L/2) (the same for sb).
# Units: the .mag file's internal units inside (integers), um out. sa and sb are written
# in um like w and l: the kit's ngspice models set `.option scale=1.0u`, which scales sa
# and sb too (measured: pfet_01v8_hvt W 1 um, tt, 25 C, Idsat 179 uA at sa=sb=0.2).
# Pure procs but write_netlist; errors are {USFX LAYOUT} naming the cell and device.

package require usfx::util

namespace eval ::usfx::stress {
    # Magic layers of sky130A's technology that a transistor's gate or its diffusion is
    # drawn on, by type. Any other layer named like a device (*mos*, *fet*) is an error.
    variable gate_layers {
        n {scnmos nmos nmoslvt nshort}
        p {scpmoshvt scpmos pmos pmoshvt pmoslvt}
    }
    variable diff_layers {
        n {ndiff ndiffc}
        p {pdiff pdiffc}
    }
}

# usfx::stress::mag_rects --
#   Purpose: the rectangles of a Magic .mag text, by layer. Pure.
#   Arguments: text (.mag), cell (short name, for messages).
#   Result: dict layer -> list of {x1 y1 x2 y2} (internal units). A cell that uses
#           subcells, or a rect line that is not four integers, is {USFX LAYOUT}.
proc ::usfx::stress::mag_rects {text cell} {
    set out [dict create]
    set layer ""
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^<<\s*(\S+)\s*>>} $line -> layer]} continue
        if {[regexp {^use\s} $line]} {
            ::usfx::fail LAYOUT "cell $cell: layout line $n uses a subcell; sa/sb need a flat cell"
        }
        if {[regexp {^rect\s} $line]} {
            if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x1 y1 x2 y2]} {
                ::usfx::fail LAYOUT "cell $cell: layout line $n: not a rect of four integers: $line"
            }
            dict lappend out $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $out
}

# usfx::stress::ext_devices --
#   Purpose: the transistors of a Magic .ext or .res.ext text. Pure.
#   Arguments: text.
#   Result: list of dicts model x y (a point inside the gate, internal units), bulk,
#           gate, terms (the two source/drain node names, as written).
proc ::usfx::stress::ext_devices {text} {
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s(.*)$} $line \
                  -> model x1 y1 x2 y2 rest]} continue
        set names [regexp -all -inline {"[^"]*"} $rest]
        set names [lmap q $names {string range $q 1 end-1}]
        if {[llength $names] < 4} continue
        lappend out [dict create model $model x [expr {($x1 + $x2) / 2.0}] y [expr {($y1 + $y2) / 2.0}] \
            bulk [lindex $names 0] gate [lindex $names 1] terms [lrange $names 2 3]]
    }
    return $out
}

# usfx::stress::layer_type --
#   Purpose: which transistor type a device layer belongs to, or "" for a layer that is
#            no gate. A layer named like a device but not known is {USFX LAYOUT}. Pure.
proc ::usfx::stress::layer_type {layer cell} {
    variable gate_layers
    dict for {type names} $gate_layers {
        if {$layer in $names} { return $type }
    }
    if {[regexp {mos|fet} $layer]} {
        ::usfx::fail LAYOUT "cell $cell: layer $layer is a device layer Usfx does not know"
    }
    return ""
}

# usfx::stress::gates --
#   Purpose: the gate regions of a cell: rectangles of the gate layers joined where they
#            touch or overlap. Pure.
#   Arguments: rects (mag_rects), cell.
#   Result: list of dicts type (n|p) rects (list of {x1 y1 x2 y2}).
proc ::usfx::stress::gates {rects cell} {
    set all {}
    dict for {layer list} $rects {
        set type [layer_type $layer $cell]
        if {$type eq ""} continue
        foreach r $list { lappend all [list $type $r] }
    }
    # Union-find over touching rectangles of one type.
    set n [llength $all]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $all $i] ti ri
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $all $j] tj rj
            if {$ti ne $tj || ![Touch $ri $rj]} continue
            set a [Root up $i]
            set b [Root up $j]
            if {$a != $b} { set up($b) $a }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict lappend groups [Root up $i] [lindex $all $i]
    }
    set out {}
    foreach members [dict values $groups] {
        lappend out [dict create type [lindex $members 0 0] rects [lmap m $members {lindex $m 1}]]
    }
    return $out
}
proc ::usfx::stress::Root {arr i} {
    upvar 1 $arr up
    while {$up($i) != $i} { set i $up($i) }
    return $i
}
# Two rectangles share an edge of positive length or overlap.
proc ::usfx::stress::Touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {($ox >= 0 && $oy > 0) || ($ox > 0 && $oy >= 0)}]
}

# usfx::stress::od_rects --
#   Purpose: the rectangles of the OD (active) of one transistor type: its diffusion,
#            diffusion contacts and gates. Pure.
proc ::usfx::stress::od_rects {rects type} {
    variable gate_layers
    variable diff_layers
    set out {}
    foreach layer [concat [dict get $diff_layers $type] [dict get $gate_layers $type]] {
        if {[dict exists $rects $layer]} { lappend out {*}[dict get $rects $layer] }
    }
    return $out
}

# usfx::stress::slices --
#   Purpose: the distances from a gate to the ends of its OD, slice by slice across its
#            width, with the gate's length along x. Pure.
#   Arguments: gate (list of rects), od (list of rects, the gate included).
#   Result: list of {w l sa sb} (internal units), one per slice of constant distances;
#           empty when some slice has no OD beyond the gate on one side (then the length
#           is not along x). A gate cut in two along x is {USFX ARGS}.
proc ::usfx::stress::slices {gate od} {
    set ylo [tcl::mathfunc::min {*}[lmap r $gate {lindex $r 1}]]
    set yhi [tcl::mathfunc::max {*}[lmap r $gate {lindex $r 3}]]
    set ys [list $ylo $yhi]
    foreach r [concat $gate $od] {
        foreach y [list [lindex $r 1] [lindex $r 3]] {
            if {$y > $ylo && $y < $yhi} { lappend ys $y }
        }
    }
    set ys [lsort -real -unique $ys]
    set out {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set ym [expr {($ya + $yb) / 2.0}]
        set g [Spans $gate $ym]
        if {![llength $g]} continue
        if {[llength $g] > 1} { ::usfx::fail ARGS "gate cut in two along its length at y $ym" }
        lassign [lindex $g 0] g1 g2
        set sa 0
        set sb 0
        foreach s [Spans $od $ym] {
            lassign $s s1 s2
            if {$s1 <= $g1 && $s2 >= $g2} {
                set sa [expr {$g1 - $s1}]
                set sb [expr {$s2 - $g2}]
            }
        }
        if {$sa <= 0 || $sb <= 0} { return {} }
        lappend out [list [expr {$yb - $ya}] [expr {$g2 - $g1}] $sa $sb]
    }
    return $out
}
# The x spans of the rectangles that cover height y, merged where they touch.
proc ::usfx::stress::Spans {rects y} {
    set iv {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$y > $y1 && $y < $y2} { lappend iv [list $x1 $x2] }
    }
    set out {}
    foreach s [lsort -real -index 0 $iv] {
        if {[llength $out] && [lindex $s 0] <= [lindex $out end 1]} {
            lset out end 1 [expr {max([lindex $out end 1], [lindex $s 1])}]
        } else {
            lappend out $s
        }
    }
    return $out
}
proc ::usfx::stress::Transpose {rects} {
    return [lmap r $rects {lassign $r x1 y1 x2 y2; list $y1 $x1 $y2 $x2}]
}

# usfx::stress::effective --
#   Purpose: the width-weighted effective sa and sb of a gate's slices. Pure.
#   Arguments: slices ({w l sa sb} ...), scale_um (um per internal unit).
#   Result: dict w_um l_um sa_um sb_um (l the width-weighted mean length).
proc ::usfx::stress::effective {slices scale_um} {
    set W 0.0
    set lw 0.0
    foreach s $slices {
        lassign $s w l
        set W [expr {$W + $w}]
        set lw [expr {$lw + $w * $l}]
    }
    set L [expr {$lw / $W}]
    set ia 0.0
    set ib 0.0
    foreach s $slices {
        lassign $s w l sa sb
        set ia [expr {$ia + ($w / $W) / ($sa + $L / 2.0)}]
        set ib [expr {$ib + ($w / $W) / ($sb + $L / 2.0)}]
    }
    return [dict create w_um [expr {$W * $scale_um}] l_um [expr {$L * $scale_um}] \
        sa_um [expr {(1.0 / $ia - $L / 2.0) * $scale_um}] \
        sb_um [expr {(1.0 / $ib - $L / 2.0) * $scale_um}]]
}

# usfx::stress::of_gate --
#   Purpose: sa and sb of one gate region: its length along x (vertical poly) or, if the
#            OD does not extend beyond it on both sides that way, along y. Pure.
#   Arguments: gate (dict type rects), rects (mag_rects), scale_um, where (for messages).
#   Result: as effective, plus direction x|y and xc_um yc_um (the centre of the gate's
#           bounding box). A gate whose OD does not extend beyond it on
#           two opposite sides is {USFX LAYOUT}.
proc ::usfx::stress::of_gate {gate rects scale_um where} {
    set od [od_rects $rects [dict get $gate type]]
    set g [dict get $gate rects]
    if {[catch {slices $g $od} s]} { ::usfx::fail LAYOUT "$where: $s" }
    set dir x
    if {![llength $s]} {
        if {[catch {slices [Transpose $g] [Transpose $od]} s]} { ::usfx::fail LAYOUT "$where: $s" }
        set dir y
    }
    if {![llength $s]} {
        ::usfx::fail LAYOUT "$where: its diffusion does not extend beyond it on two opposite sides"
    }
    set xs [concat {*}[lmap r $g {list [lindex $r 0] [lindex $r 2]}]]
    set ys [concat {*}[lmap r $g {list [lindex $r 1] [lindex $r 3]}]]
    return [dict merge [effective $s $scale_um] [dict create direction $dir \
        xc_um [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 * $scale_um}] \
        yc_um [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0 * $scale_um}]]]
}

# usfx::stress::locate --
#   Purpose: the gate region holding a point. Pure.
#   Result: index into gates, or {USFX LAYOUT} naming where when none or two do.
proc ::usfx::stress::locate {gates x y where} {
    set hit {}
    set i 0
    foreach g $gates {
        foreach r [dict get $g rects] {
            lassign $r x1 y1 x2 y2
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { lappend hit $i; break }
        }
        incr i
    }
    if {[llength $hit] != 1} {
        ::usfx::fail LAYOUT "$where: [expr {[llength $hit] ? "[llength $hit] gates hold" : "no gate of the layout holds"}] its location ($x, $y)"
    }
    return [lindex $hit 0]
}

# usfx::stress::device_key --
#   Purpose: the key that names a transistor by its model and nodes: model, gate, bulk
#            and the two source/drain nodes in sorted order. Pure.
proc ::usfx::stress::device_key {model gate bulk terms} {
    return [list $model $gate $bulk [lsort $terms]]
}

# usfx::stress::annotate --
#   Purpose: write sa= and sb= (um) on every transistor line of a subckt. Pure.
#   Arguments: -text NETLIST -subckt NAME -cell SHORT -mag MAGTEXT -ext EXTTEXT (the
#              .res.ext, or the .ext, that named the netlist's nodes) -scale_um U.
#   Result: dict text (the netlist, each X line of a *fet* model with sa=.. sb=.. at its
#           end) devices (list of dicts name model w_um l_um sa_um sb_um direction
#           xc_um yc_um x y, in netlist order). A device line whose nodes match no transistor of the
#           .ext, a transistor outside every gate, a device line that already carries
#           sa or sb, or a W or L that differs from the layout's gate by more than
#           one grid unit is {USFX LAYOUT} naming the cell and device.
#           Transistors with the same key (parallel, all nodes shared) take the
#           matching .ext devices in order: any order gives the same circuit.
proc ::usfx::stress::annotate {args} {
    set o [::usfx::keys stress::annotate $args {text required subckt required cell required
        mag required ext required scale_um required}]
    dict with o {}
    # Magic gives its scale as a float (0.004999999888 for 5 nm): snap it to the 1 pm grid.
    set scale_um [expr {round($scale_um * 1e6) / 1e6}]
    set rects [mag_rects $mag $cell]
    set gates [gates $rects $cell]
    set pool [dict create]
    foreach d [ext_devices $ext] {
        dict lappend pool [device_key [dict get $d model] [dict get $d gate] [dict get $d bulk] \
            [dict get $d terms]] $d
    }
    set out {}
    set devices {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [lindex $words 1] eq $subckt} { set inside 1 }
        if {$head eq ".ends"} { set inside 0 }
        if {!$inside || ![string match -nocase x* $head] || [llength $words] < 6
            || ![string match -nocase *fet* [lindex $words 5]]} {
            lappend out $line
            continue
        }
        lassign $words name dn gn sn bn model
        set where "cell $cell: device $name ($model, gate $gn)"
        if {[regexp -nocase {\ms[ab]\s*=} $line]} {
            ::usfx::fail LAYOUT "$where already carries sa or sb"
        }
        set key [device_key $model $gn $bn [list $dn $sn]]
        if {![dict exists $pool $key] || ![llength [dict get $pool $key]]} {
            ::usfx::fail LAYOUT "$where: no transistor of the extraction has these nodes"
        }
        set rest [lassign [dict get $pool $key] d]
        dict set pool $key $rest
        set gi [locate $gates [dict get $d x] [dict get $d y] $where]
        set s [of_gate [lindex $gates $gi] $rects $scale_um "$where: gate at ([dict get $d x], [dict get $d y])"]
        foreach {k p} {w_um w l_um l} {
            if {![regexp -nocase "\\m$p=(\\S+)" $line -> v]
                || abs($v - [dict get $s $k]) > 1.01 * $scale_um} {
                ::usfx::fail LAYOUT "$where: $p [expr {[info exists v] ? $v : {missing}}] differs from its layout gate's [::usfx::fmt 4 [dict get $s $k]] um"
            }
            unset -nocomplain v
        }
        set sa [format %.4f [dict get $s sa_um]]
        set sb [format %.4f [dict get $s sb_um]]
        lappend out "$line sa=$sa sb=$sb"
        lappend devices [dict merge [dict create name $name model $model x [dict get $d x] y [dict get $d y]] $s]
    }
    return [dict create text [join $out \n] devices $devices]
}

# usfx::stress::missing --
#   Purpose: the transistor lines of a netlist text that lack one of the keys (default
#            sa and sb). Pure.
#   Result: list of device names (empty when every transistor carries them all).
proc ::usfx::stress::missing {text {keys {sa sb}}} {
    set out {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6
            || ![string match -nocase *fet* [lindex $words 5]]} continue
        foreach k $keys {
            if {![regexp -nocase "\\m$k\\s*=" $line]} { lappend out [lindex $words 0]; break }
        }
    }
    return $out
}

package provide usfx::stress 0.1
