# kit-kit.test -- locating the kit ("nokit" errors) and reading the Liberty header thresholds.
source [file join [file dirname [info script]] common.tcl]
package require usfx::kit
package require usfx::layout

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]

test kit-nokit-1 {an unknown kit is called nokit} -body {
    usfx::kit::locate -name nokit -pdk_root $pdk
} -returnCodes error -result {nokit: unknown kit "nokit" (Usfx knows sky130A)}
test kit-nokit-2 {an empty PDK root} -body {
    usfx::kit::locate -name sky130A -pdk_root {}
} -returnCodes error -result {nokit: PDK_ROOT is not set; kit sky130A cannot be found}
test kit-nokit-3 {a PDK root without the kit} -setup {
    set d [file join [tcltest::temporaryDirectory] emptypdk]
    file mkdir $d
} -body {
    usfx::kit::locate -name sky130A -pdk_root $d
} -cleanup {
    file delete -force $d
} -returnCodes error -result {nokit: kit sky130A not found: no folder sky130A under PDK_ROOT}
test kit-nokit-4 {a kit folder that lacks a file Usfx reads} -setup {
    set d [file join [tcltest::temporaryDirectory] halfpdk]
    file mkdir [file join $d sky130A]
} -body {
    usfx::kit::locate -name sky130A -pdk_root $d
} -cleanup {
    file delete -force $d
} -returnCodes error -result {nokit: kit sky130A has no libs.tech/ngspice/sky130.lib.spice}
test kit-nokit-5 {errors carry the code USFX KIT and one line} -body {
    catch {usfx::kit::locate -name nokit -pdk_root $pdk} msg opts
    list [dict get $opts -errorcode] [llength [split $msg \n]]
} -result {{USFX KIT} 1}
test kit-nokit-6 {the command line says nokit too} -body {
    set env(PDK_ROOT) [file join [tcltest::temporaryDirectory] nowhere]
    catch {exec tclsh [file join $::usfx_root bin usfx] ramp --victim-slew 100 \
        --aggressor-slew 50 --offset 0 --direction opposite} msg
    set env(PDK_ROOT) $pdk
    set msg
} -result {usfx: nokit: kit sky130A not found: no folder sky130A under PDK_ROOT}

set header {
library ("x") {
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    cell ("a") { slew_upper_threshold_pct_rise : 70.0; }
}
}
test kit-thresholds-1 {header thresholds, cell groups ignored} -body {
    usfx::kit::parse_thresholds $header h.lib
} -result {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0 slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}
test kit-thresholds-2 {a missing threshold is an error naming it} -body {
    usfx::kit::parse_thresholds [string map {slew_derate_from_library nothing} $header] h.lib
} -returnCodes error -result {h.lib: Liberty header has no slew_derate_from_library}
test kit-thresholds-3 {input and output delay thresholds must agree} -body {
    usfx::kit::parse_thresholds [string map {{output_threshold_pct_rise : 50.0} {output_threshold_pct_rise : 40.0}} $header] h.lib
} -returnCodes error -result {h.lib: input and output delay thresholds differ for rise}
test kit-thresholds-4 {the kit's own header} -constraints {} -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    usfx::kit::thresholds $k tt_025C_1v80
} -result {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0 slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}
test kit-liberty-1 {a PVT the kit does not ship} -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    usfx::kit::liberty $k tt_999C_9v99
} -returnCodes error -result {nokit: kit sky130A has no Liberty for tt_999C_9v99}
test kit-section-1 {a corner section as a library of its own: its lines only, includes made absolute, quotes and a section name kept} -body {
    set text ".lib ff\n.include other.spice\n.endl ff\n* tt below\n.lib tt\n.param a=1\n.include continuous/m.spice\n.INCLUDE \"corners/tt.spice\"\n.lib \"../x.lib\" sec\n.endl tt\n.lib ss\n.endl ss\n"
    usfx::kit::section_text $text tt /kit/combined k.lib
} -result {.lib tt
.param a=1
.include "/kit/combined/continuous/m.spice"
.INCLUDE "/kit/combined/corners/tt.spice"
.lib "/kit/x.lib" sec
.endl tt
}

test kit-section-2 {a corner the library has no section for, or one never closed} -body {
    list [catch {usfx::kit::section_text ".lib ss\n.endl ss\n" tt /k k.lib} a] $a \
        [catch {usfx::kit::section_text ".lib tt\n.param a=1\n" tt /k k.lib} b] $b
} -result {1 {nokit: k.lib has no complete section "tt" (.lib tt ... .endl)} 1 {nokit: k.lib has no complete section "tt" (.lib tt ... .endl)}}

test kit-section-3 {the kit's tt section written into a run folder: the decks' models_file (the kit's discrete models, libs.tech/ngspice), the kit's own kept; the section's own lines, only the MOSFET include kept (the others a comment each), every include a file that exists} -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    set d [file join [tcltest::temporaryDirectory] kit-section]
    set k2 [usfx::kit::models_section $k tt $d]
    set fh [open [dict get $k2 models_file]]
    set t [read $fh]
    close $fh
    set missing {}
    set inc {}
    foreach {- p} [regexp -all -inline -line {^\.include "([^"]+)"} $t] {
        if {![file exists $p]} { lappend missing $p }
        lappend inc [usfx::kit::relative $k $p]
    }
    list [usfx::kit::relative $k [dict get $k2 kit_models_file]] $inc $missing \
        [llength [regexp -all -inline -line {^\* left out} $t]] [regexp -all -inline -line {^\.param.*$} $t]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] kit-section]
} -result {libs.tech/ngspice/sky130.lib.spice libs.tech/ngspice/corners/tt.spice {} 3 {{.param mc_mm_switch=0} {.param mc_pr_switch=0}}}

test kit-section-4 {an include to keep that the section lacks is nokit, naming it} -body {
    usfx::kit::section_text ".lib tt\n.include a.spice\n.endl tt\n" tt /k k.lib {corners/tt.spice}
} -returnCodes error -result {nokit: k.lib section "tt" has no include corners/tt.spice}

test kit-section-5 {the written section (MOSFETs only) and the kit's whole tt section give the same transient on an extracted cell (isobufsrc_1 without parasitics, A rising, 5 fF)} -setup {
    set d [file join [tcltest::temporaryDirectory] kit-section5]
    file mkdir $d
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    set k2 [usfx::kit::models_section $k tt $d]
    set whole [file join $d whole.lib]
    set fh [open $whole w]
    set kfh [open [dict get $k models_file]]
    puts -nonewline $fh [usfx::kit::section_text [read $kfh] tt [file dirname [dict get $k models_file]] k]
    close $kfh
    close $fh
    set cellsp [file join $d cell.sp]
    set fh [open $cellsp w]
    puts $fh [usfx::layout::subckt_text [usfx::layout::read_text [dict get $k cell_spice]] \
        sky130_fd_sc_hd__lpflow_isobufsrc_1 spice isobufsrc_1]
    close $fh
    proc run_deck {d lib cellsp tag} {
        set deck [file join $d $tag.cir]
        set fh [open $deck w]
        puts $fh "* kit-section-5 $tag\n.lib \"$lib\" tt\n.include \"$cellsp\"\n.temp 25\nVd vdd 0 1.8\nVa a 0 PWL(0 0 100p 0 200p 1.8)\nVs s 0 0\nX1 a s 0 0 vdd vdd x sky130_fd_sc_hd__lpflow_isobufsrc_1\nC1 x 0 5f\n.control\nset num_threads=1\ntran 1p 1n\nmeas tran d trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1\necho USFXD \$&d\n.endc\n.end"
        close $fh
        set out [exec ngspice -b $deck 2>@1]
        if {![regexp {USFXD (\S+)} $out -> v]} { error "kit-section-5: no delay from $tag: $out" }
        return $v
    }
} -body {
    set a [run_deck $d [dict get $k2 models_file] $cellsp kept]
    set b [run_deck $d $whole $cellsp whole]
    list [expr {$a > 0}] [expr {$a == $b}]
} -cleanup {
    file delete -force $d
} -result {1 1}

test kit-table-1 {a kit table's values at some of its points, in ps: the latch's SLEEP_B->Q rising_edge cell_rise at its first and last points; a point off the kit's index is a {USFX KIT} error naming it} -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    set t [usfx::kit::table -kit $k -pvt tt_025C_1v80 -cell lpflow_inputisolatch_1 -pin Q \
        -related_pin SLEEP_B -timing_type rising_edge -table cell_rise]
    list [llength [dict get $t values_ps]] [usfx::kit::at $t {10.0 1500.0} {0.5 162.058} here] \
        [catch {usfx::kit::at $t {11.0} {0.5} here} m opts] $m [dict get $opts -errorcode]
} -match glob -result {7 {{220.551 1283.329*} {398.4779 1459.0749}} 1 {here index_1: 11.0 is not a point of the kit's index (*)} {USFX KIT}}

test kit-table-2 {a table or arc the kit does not have names the cell, arc and table} -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    catch {usfx::kit::table -kit $k -pvt tt_025C_1v80 -cell lpflow_isobufsrc_1 -pin X \
        -related_pin D -timing_type combinational -table cell_rise} m
    set m
} -result {kit sky130A Liberty tt_025C_1v80: cell lpflow_isobufsrc_1 pin X D->X combinational cell_rise: no such timing group}

test kit-arcs-1 {the kit's delay arcs of each cell Usfx writes (usfx::kit::arcs), against the tests' own reader: every timing group of a delay type on any pin, with its related pin} -body {
    source [file join [file dirname [info script]] kitlib.tcl]
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    set lib [kitlib::read_lib $k tt_025C_1v80]
    set types {combinational rising_edge falling_edge}
    set bad {}
    set n 0
    foreach c {lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4
               lpflow_clkinvkapwr_1 lpflow_inputisolatch_1 lpflow_bleeder_1} {
        set ct [kitlib::cell_text $lib sky130_fd_sc_hd__$c]
        set want {}
        foreach {- pin} [regexp -all -inline {\mpin\s*\(\s*"?([A-Z_0-9]+)"?\s*\)} $ct] {
            foreach t [kitlib::groups [kitlib::group $ct pin $pin] timing] {
                regexp {timing_type\s*:\s*"?(\w+)} $t -> type
                regexp {related_pin\s*:\s*"([^"]+)"} $t -> rp
                if {$type in $types} { lappend want "$rp->$pin $type" }
            }
        }
        set got [usfx::kit::arcs -kit $k -pvt tt_025C_1v80 -cell $c -types $types]
        incr n [llength $got]
        if {[lsort $got] ne [lsort $want]} { lappend bad "$c: $got, the reader $want" }
    }
    list $n $bad
} -result {12 {}}

test kit-arcs-2 {a cell the kit does not have is a {USFX KIT} error naming it} -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    list [catch {usfx::kit::arcs -kit $k -pvt tt_025C_1v80 -cell lpflow_nosuch_1 -types combinational} m o] $m [dict get $o -errorcode]
} -result {1 {kit sky130A Liberty tt_025C_1v80: cell lpflow_nosuch_1: no such cell} {USFX KIT}}

cleanupTests
