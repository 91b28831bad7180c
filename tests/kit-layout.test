# kit-layout.test -- Magic extraction and Netgen LVS of the lpflow cells (real tools),
# and the pure netlist/report procs behind them.
source [file join [file dirname [info script]] common.tcl]
package require usfx::kit
package require usfx::layout

set cases [file join $::usfx_root tests cases layout]
# Netlists taken from the kit (with one planted LVS fault each): tests/fixtures.
set fixtures [file join $::usfx_root tests fixtures layout]
set cells {lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_inputisolatch_1 lpflow_clkinvkapwr_1}

# Run folders go under the system's temporary folder, removed at the end.
close [file tempfile probe]
file delete $probe
set work [file join [file dirname $probe] usfx-layout-test-[pid]]
file delete -force $work
file mkdir $work

proc layout_kit {} {
    if {![info exists ::layout_kit]} {
        set ::layout_kit [usfx::kit::locate -name sky130A -pdk_root $::env(PDK_ROOT)]
    }
    return $::layout_kit
}

# Extraction and LVS of the four cells, once, two at a time.
proc layout_all_cells {} {
    if {![info exists ::layout_all]} {
        set t0 [clock milliseconds]
        set ::layout_all [usfx::layout::extract_all -kit [layout_kit] -cells $::cells \
            -dir [file join $::work all] -workers 2]
        set ::layout_all_ms [expr {[clock milliseconds] - $t0}]
    }
    return $::layout_all
}

# One cell extracted on its own (for the LVS faults and ngspice).
proc layout_isobuf1 {} {
    if {![info exists ::layout_iso1]} {
        set ::layout_iso1 [usfx::layout::extract -kit [layout_kit] -cell lpflow_isobufsrc_1 \
            -dir [file join $::work iso1]]
    }
    return $::layout_iso1
}

# SIZE W BY H of a macro in the kit's cell LEF, as {W H} in um.
proc layout_lef_size {full} {
    set lef [file join [dict get [layout_kit] dir] libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    set fh [open $lef]
    set text [read $fh]
    close $fh
    set at [string first "MACRO $full\n" $text]
    regexp -start $at {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> w h
    return [list $w $h]
}

# --- pure procs ------------------------------------------------------------

# The full name of a cell (layout-name-1, layout-name-2): usfx::cells::full_name, the one
# table of cell knowledge's, tests/kit-cells.test cells-name-1 and cells-name-2.

set demo {* demo
.SUBCKT top_a B A
+ VDD VSS
M1 B A VSS VSS nfet_01v8 w=0.42 l=0.15
.ENDS top_a
.subckt top_b A Y VGND VPWR
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
C0 A Y 0.1f
C1 Y VGND 0.2f
.ends
}
test layout-ports-1 {ports of a subckt, continuation joined, CDL case} -body {
    list [usfx::layout::subckt_ports $demo top_a demo.spice a] \
         [usfx::layout::subckt_ports $demo top_b demo.spice b]
} -result {{B A VDD VSS} {A Y VGND VPWR}}
test layout-ports-2 {missing subckt names the cell and file} -body {
    usfx::layout::subckt_ports $demo top_c demo.spice c
} -returnCodes error -result {cell c: no subckt top_c in demo.spice}
test layout-ports-3 {set_ports rewrites the .subckt line into the kit's order} -body {
    set t [usfx::layout::set_ports $demo top_a {A B VSS VDD} a]
    list [usfx::layout::subckt_ports $t top_a x a] [lrange [split $t \n] 1 2]
} -result {{A B VSS VDD} {{.subckt top_a A B VSS VDD} {M1 B A VSS VSS nfet_01v8 w=0.42 l=0.15}}}
test layout-ports-4 {set_ports leaves a netlist in order alone} -body {
    expr {[usfx::layout::set_ports $demo top_b {A Y VGND VPWR} b] eq $demo}
} -result 1
test layout-ports-5 {ports that differ as sets are an error naming the cell} -body {
    usfx::layout::set_ports $demo top_b {A Y VGND VPWR KAPWR} b
} -returnCodes error -result {cell b: extracted ports {A Y VGND VPWR} differ from the kit's {A Y VGND VPWR KAPWR}}
test layout-count-1 {transistors and capacitors} -body {
    list [usfx::layout::count_elements $demo top_b b] [usfx::layout::count_elements $demo top_a a]
} -result {{devices 2 caps 2 resistors 0} {devices 1 caps 0 resistors 0}}
test layout-box-1 {abutment box in um and um^2} -body {
    usfx::layout::box_size {0 0 460 544} 0.004999999888241291
} -result {width_um 2.3 height_um 2.72 area_um2 6.256}
test layout-magiclog-1 {a Magic script error names the cell and log} -body {
    usfx::layout::parse_magic_log "x\nUSFX-ERROR bad thing\n" c1 magic.log
} -returnCodes error -result {cell c1: Magic failed: bad thing (see magic.log)}
test layout-magiclog-2 {no abutment box} -body {
    usfx::layout::parse_magic_log "USFX-CELL a\nUSFX-BBOX \nUSFX-SCALE 0.005\nUSFX-DONE\n" c1 magic.log
} -returnCodes error -result {cell c1: layout has no FIXED_BBOX (abutment box) (see magic.log)}
test layout-report-1 {report verdicts} -body {
    set ok "Netlists match uniquely.\n\nFinal result: Circuits match uniquely.\n.\n"
    set prop "Netlists match uniquely with property errors.\nnfet:5 vs. nfet:1:\n w circuit1: 0.65   circuit2: 0.55   (delta=16.7%, cutoff=1%)\n\nFinal result: Circuits match uniquely.\nProperty errors were found.\n"
    set net "NET mismatches: Class fragments follow (with fanout counts):\nCircuit 1: c |Circuit 2: c\n\n----\nNet: A       |Net: A   \nNetlists do not match.\n\nFinal result: Netlists do not match.\n"
    list [dict get [usfx::layout::parse_lvs_report $ok] status] \
         [dict get [usfx::layout::parse_lvs_report $prop] first] \
         [dict get [usfx::layout::parse_lvs_report $net] first]
} -result {match {w circuit1: 0.65 circuit2: 0.55 (delta=16.7%, cutoff=1%)} {NET mismatches: Net: A |Net: A}}
test layout-report-2 {a report without verdict is a tool error} -body {
    catch {usfx::layout::parse_lvs_report "Reading netlist\n"} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{Netgen report has no "Final result:" line} {USFX TOOL}}

# --- Magic and Netgen ------------------------------------------------------

set expect_devices {
    lpflow_isobufsrc_1 6 lpflow_isobufsrc_8 36 lpflow_inputisolatch_1 16 lpflow_clkinvkapwr_1 3
}
foreach cell $cells {
    test layout-cell-$cell "extraction and LVS of $cell match the kit" -body {
        set r [dict get [layout_all_cells] $cell]
        set full sky130_fd_sc_hd__$cell
        set kitports [usfx::layout::subckt_ports \
            [usfx::layout::read_text [dict get [layout_kit] cell_spice]] $full kit $cell]
        set simports [usfx::layout::subckt_ports \
            [usfx::layout::read_text [dict get $r netlist]] $full sim $cell]
        set lvsports [usfx::layout::subckt_ports \
            [usfx::layout::read_text [dict get $r lvs_netlist]] $full lvs $cell]
        lassign [layout_lef_size $full] w h
        list [dict get $r subckt] [dict get $r lvs] \
            [expr {[dict get $r ports] eq $kitports && $simports eq $kitports
                   && $lvsports eq $kitports}] \
            [expr {[dict get $r cap_count] > 0 && [dict get $r res_count] > 0}] [dict get $r devices] \
            [expr {abs([dict get $r area_um2] - $w * $h) < 1e-6}] \
            [file tail [file dirname [dict get $r netlist]]] \
            [file tail [dict get $r report]]
    } -result [list sky130_fd_sc_hd__$cell match 1 1 [dict get $expect_devices $cell] 1 \
                   $cell sky130_fd_sc_hd__$cell.lvs.rpt]
}
test layout-ports-kapwr {clkinvkapwr_1 keeps KAPWR and VPWR in the kit's order} -body {
    dict get [layout_all_cells] lpflow_clkinvkapwr_1 ports
} -result {A KAPWR VGND VNB VPB VPWR Y}
test layout-kit-1 {extraction writes nothing into the kit's layout folder} -body {
    layout_all_cells
    set left {}
    foreach cell $cells {
        set ext [file join [dict get [layout_kit] mag_dir] sky130_fd_sc_hd__$cell.ext]
        if {[file exists $ext]} { lappend left [file tail $ext] }
    }
    set left
} -result {}
test layout-lvs-1 {LVS of one extraction against the kit, by itself} -body {
    set r [usfx::layout::lvs -kit [layout_kit] -cell lpflow_isobufsrc_1 \
        -netlist [dict get [layout_isobuf1] lvs_netlist] -dir [file join $work iso1]]
    list [dict get $r cell] [dict get $r status] [file exists [dict get $r report]]
} -result {lpflow_isobufsrc_1 match 1}

foreach {fault first} {
    wide    {w circuit1: 0.65 circuit2: 0.55 (delta=16.7%, cutoff=1%)}
    missing {sky130_fd_pr__nfet_01v8 (3) |sky130_fd_pr__nfet_01v8 (2) **Mismatch**}
    wiring  {NET mismatches: Net: A |Net: A}
} {
    test layout-fault-$fault "planted LVS fault ($fault) is an LVS error" -body {
        usfx::layout::lvs -kit [layout_kit] -cell lpflow_isobufsrc_1 \
            -netlist [dict get [layout_isobuf1] lvs_netlist] -dir [file join $work fault_$fault] \
            -reference [file join $fixtures isobufsrc_1_$fault.spice]
    } -returnCodes error -result "LVS mismatch for cell lpflow_isobufsrc_1 (see sky130_fd_sc_hd__lpflow_isobufsrc_1.lvs.rpt): $first"
}
test layout-fault-code {an LVS mismatch carries {USFX LVS}} -body {
    catch {usfx::layout::lvs -kit [layout_kit] -cell lpflow_isobufsrc_1 \
        -netlist [dict get [layout_isobuf1] lvs_netlist] -dir [file join $work fault_code] \
        -reference [file join $fixtures isobufsrc_1_wide.spice]} msg opts
    dict get $opts -errorcode
} -result {USFX LVS}

test layout-missing-1 {a cell the kit has no layout for} -body {
    catch {usfx::layout::extract -kit [layout_kit] -cell lpflow_nosuch_1 -dir [file join $work nosuch]} msg opts
    list $msg [dict get $opts -errorcode]
} -result {{cell lpflow_nosuch_1: the kit has no layout sky130_fd_sc_hd__lpflow_nosuch_1.mag} {USFX LAYOUT}}
test layout-missing-2 {a reference file without the cell} -body {
    usfx::layout::lvs -kit [layout_kit] -cell lpflow_isobufsrc_8 \
        -netlist [dict get [layout_isobuf1] lvs_netlist] -dir [file join $work nosuch] \
        -reference [file join $fixtures isobufsrc_1_wide.spice]
} -returnCodes error -result {cell lpflow_isobufsrc_8: no subckt sky130_fd_sc_hd__lpflow_isobufsrc_8 in isobufsrc_1_wide.spice}
test layout-missing-3 {extract_all raises the failing cell's error after the others} -body {
    catch {usfx::layout::extract_all -kit [layout_kit] -cells {lpflow_clkinvkapwr_1 lpflow_nosuch_1} \
        -dir [file join $work all_bad] -workers 2} msg opts
    list $msg [dict get $opts -errorcode] \
        [file exists [file join $work all_bad lpflow_clkinvkapwr_1 sky130_fd_sc_hd__lpflow_clkinvkapwr_1.lvs.rpt]]
} -result {{cell lpflow_nosuch_1: the kit has no layout sky130_fd_sc_hd__lpflow_nosuch_1.mag} {USFX LAYOUT} 1}
test layout-args-1 {missing key} -body {
    usfx::layout::extract -kit {} -cell lpflow_isobufsrc_1
} -returnCodes error -result {layout::extract: missing -dir}

# --- the R networks against the layout --------------------------------------------------
#
# For every (net, gate) path of a cell that tests/rnet_gds.py finds in the kit's GDS (a 2-D
# solve of the net's met1, li1, contacts and poly from its pin to the gate's centre line,
# with the kit's documented sheet and contact resistances), the effective resistance of
# the extracted network between the port node NET and the gate's terminal node (found in
# the .res.ext by its location) must be within rnet_tol of it. Measured 2026-12-17 on
# isobufsrc_1 and isobufsrc_8: -7.4% to -0.3% (Magic puts little resistance on the
# crossing of the wide poly bar and none on current spreading); the bound 15% is twice
# the worst, and still catches a network that is missing (no gate node), every resistor
# doubled (+85% and more) or halved (-50% and less), or a dropped contact (-41%).
set ::rnet_tol_pct 15.0

# Effective resistance between node from (grounded) and node to of the R elements res
# ({a b ohm} ...) restricted to net's nodes (NET and NET.*), by Gaussian elimination.
proc rnet_reff {res net from to} {
    set ix [dict create]
    set mine {}
    foreach r $res {
        lassign $r a b v
        if {$a eq $b || !($a eq $net || [string match $net.* $a])} continue
        lappend mine $r
        foreach n [list $a $b] { if {$n ne $from && ![dict exists $ix $n]} { dict set ix $n [dict size $ix] } }
    }
    if {![dict exists $ix $to]} { return "" }
    set n [dict size $ix]
    set G {}
    for {set i 0} {$i < $n} {incr i} {
        set row [lrepeat [expr {$n + 1}] 0.0]
        if {$i == [dict get $ix $to]} { lset row $n 1.0 }
        lappend G $row
    }
    foreach r $mine {
        lassign $r a b v
        set g [expr {1.0 / $v}]
        set i [expr {$a eq $from ? -1 : [dict get $ix $a]}]
        set j [expr {$b eq $from ? -1 : [dict get $ix $b]}]
        if {$i >= 0} { lset G $i $i [expr {[lindex $G $i $i] + $g}] }
        if {$j >= 0} { lset G $j $j [expr {[lindex $G $j $j] + $g}] }
        if {$i >= 0 && $j >= 0} {
            lset G $i $j [expr {[lindex $G $i $j] - $g}]
            lset G $j $i [expr {[lindex $G $j $i] - $g}]
        }
    }
    for {set k 0} {$k < $n} {incr k} {
        set p [lindex $G $k $k]
        if {$p <= 0} { return "" }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set m [expr {[lindex $G $i $k] / $p}]
            if {$m == 0} continue
            for {set j $k} {$j <= $n} {incr j} { lset G $i $j [expr {[lindex $G $i $j] - $m * [lindex $G $k $j]}] }
        }
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $G $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} { set s [expr {$s - [lindex $G $i $j] * $x($j)}] }
        set x($i) [expr {$s / [lindex $G $i $i]}]
    }
    return $x([dict get $ix $to])
}
# The paths of one extracted cell against the GDS. netlist: the simulation netlist's text
# (its R lines); resext: the .res.ext text (gate nodes and node locations); scale: um per
# layout unit. Result: list of {net type xc yc layout_ohm network_ohm error_pct|missing}.
proc rnet_paths {cell netlist resext scale} {
    set res {}
    foreach line [split $netlist \n] {
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)\s*$} $line -> a b v]} { lappend res [list $a $b $v] }
    }
    foreach line [split $resext \n] {
        switch -- [lindex $line 0] {
            rnode  { if {![info exists loc([lindex $line 1])]} { set loc([lindex $line 1]) [lrange $line 4 5] } }
            device { set isgate([lindex $line 8]) 1 }
        }
    }
    set err [file join $::work rnet-$cell.err]
    set rows [lrange [split [string trim [exec $::env(PYTHON_EXE) [file join $::usfx_root tests rnet_gds.py] $cell 2> $err]] \n] 1 end]
    if {![llength $rows]} { error "rnet_gds.py $cell: no path" }
    set out {}
    foreach row $rows {
        if {[llength $row] != 6} { error "rnet_gds.py $cell: unparsed line: $row" }
        lassign $row net type xc yc nc rl
        set hit {}
        foreach name [array names isgate] {
            if {($name eq $net || [string match $net.* $name]) && [info exists loc($name)]} {
                lassign $loc($name) x y
                if {abs($x * $scale - $xc) < 0.003 && abs($y * $scale - $yc) < 0.003} { lappend hit $name }
            }
        }
        set rm [expr {[llength $hit] == 1 ? [rnet_reff $res $net $net [lindex $hit 0]] : ""}]
        lappend out [list $net $type $xc $yc $rl $rm [expr {$rm eq "" ? "missing" : 100.0 * ($rm / $rl - 1.0)}]]
    }
    return $out
}
# The paths outside the bound (or missing), as "NET TYPE XC YC ERROR".
proc rnet_misses {paths} {
    set out {}
    foreach p $paths {
        lassign $p net type xc yc rl rm e
        if {$e eq "missing" || abs($e) > $::rnet_tol_pct} {
            lappend out "$net $type $xc $yc [expr {$e eq "missing" ? $e : [format %+.1f%% $e]}]"
        }
    }
    return $out
}
proc rnet_inputs {cell} {
    set r [dict get [layout_all_cells] $cell]
    set dir [file dirname [dict get $r netlist]]
    set full sky130_fd_sc_hd__$cell
    regexp -line {^USFX-SCALE\s+(\S+)} [usfx::layout::read_text [file join $dir magic.log]] -> scale
    return [list [usfx::layout::read_text [dict get $r netlist]] \
        [usfx::layout::read_text [file join $dir $full.res.ext]] [expr {round($scale * 1e6) / 1e6}]]
}
foreach cell {lpflow_isobufsrc_1 lpflow_isobufsrc_8} n {4 20} {
    test layout-rnet-$cell "the R network of $cell is there and matches the layout: every pin-to-gate path of the GDS ($n) within 15% of the extracted network" -body {
        lassign [rnet_inputs $cell] net resext scale
        set p [rnet_paths $cell $net $resext $scale]
        list [llength $p] [rnet_misses $p]
    } -result [list $n {}]
}
test layout-rnet-bound {the bound: a path 15.01% above or below the layout fails and is named, 14.99% above or below passes and is not} -body {
    rnet_misses {{A n 1 1 100.0 115.01 15.01} {A p 1 2 100.0 84.99 -15.01} {B n 2 1 100.0 114.99 14.99} {B p 2 2 100.0 85.01 -14.99}}
} -result {{A n 1 1 +15.0%} {A p 1 2 -15.0%}}
test layout-rnet-faults {the check sees a wrong network (isobufsrc_1): every resistor doubled fails every path; no R element fails every path as missing; SLEEP's resistors alone 1.2x fail SLEEP's two paths, A's pass} -body {
    lassign [rnet_inputs lpflow_isobufsrc_1] net resext scale
    proc scaled {text f {only {}}} {
        set out {}
        foreach line [split $text \n] {
            if {[regexp {^(R\S*\s+(\S+)\s+\S+\s+)([0-9.eE+-]+)\s*$} $line -> head a v]
                && ($only eq "" || [string match $only* $a])} {
                set line "$head[expr {$v * $f}]"
            }
            lappend out $line
        }
        return [join $out \n]
    }
    set doubled [rnet_misses [rnet_paths lpflow_isobufsrc_1 [scaled $net 2.0] $resext $scale]]
    set none [rnet_misses [rnet_paths lpflow_isobufsrc_1 [regsub -all -line {^R.*$} $net {}] $resext $scale]]
    set sleep [rnet_misses [rnet_paths lpflow_isobufsrc_1 [scaled $net 1.2 SLEEP] $resext $scale]]
    list [llength $doubled] [lmap m $none {lindex $m end}] [lsort -unique [lmap m $sleep {lindex $m 0}]] [llength $sleep]
} -result {4 {missing missing missing missing} SLEEP 2}

# --- ngspice on the simulation netlists ------------------------------------

test layout-sim-1 {extracted netlists with parasitic R and C and sa/sb run in ngspice (op) with the kit's tt models section} -body {
    set dir [file join $work sim]
    file mkdir $dir
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1"
    close $fh
    set fh [open [file join $cases op_cells.cir]]
    set deck [read $fh]
    close $fh
    set deck [string map [list \
        @LIB@    "\"[dict get [usfx::kit::models_section [layout_kit] tt $dir] models_file]\"" \
        @ISOBUF@ "\"[dict get [layout_isobuf1] netlist]\"" \
        @LATCH@  "\"[dict get [layout_all_cells] lpflow_inputisolatch_1 netlist]\"" \
        @CLKINV@ "\"[dict get [layout_all_cells] lpflow_clkinvkapwr_1 netlist]\""] $deck]
    set fh [open [file join $dir op.cir] w]
    puts -nonewline $fh $deck
    close $fh
    set here [pwd]
    cd $dir
    try {
        set out [exec ngspice -b op.cir 2>@1]
    } finally {
        cd $here
    }
    set v {}
    foreach node {x1 q2 y3} {
        if {![regexp "v\\($node\\) = (\\S+)" $out -> value]} { return "no v($node) in:\n$out" }
        lappend v [expr {abs($value - 1.8) < 0.01}]
    }
    list $v [regexp -nocase -line {^.*error.*$} $out]
} -result {{1 1 1} 0}

file delete -force $work
cleanupTests
