# kit.test -- locating the kit ("nokit" errors) and reading the Liberty header thresholds.
source [file join [file dirname [info script]] common.tcl]
package require usfx::kit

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
} -returnCodes error -result {nokit: kit sky130A has no libs.tech/combined/sky130.lib.spice}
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

test kit-section-3 {the kit's tt section written into a run folder: the decks' models_file, the kit's own kept; the same lines as the kit's section, every include a file that exists} -body {
    set k [usfx::kit::locate -name sky130A -pdk_root $pdk]
    set d [file join [tcltest::temporaryDirectory] kit-section]
    set k2 [usfx::kit::models_section $k tt $d]
    set fh [open [dict get $k2 models_file]]
    set t [read $fh]
    close $fh
    set fh [open [dict get $k models_file]]
    set kt [read $fh]
    close $fh
    regexp {\n(\.lib tt\n.*?\n\.endl tt)\n} $kt -> sect
    set missing {}
    foreach {- p} [regexp -all -inline -line {^\.include "([^"]+)"} $t] {
        if {![file exists $p]} { lappend missing $p }
    }
    list [string equal [dict get $k2 kit_models_file] [dict get $k models_file]] \
        [llength [split [string trim $t] \n]] [llength [split $sect \n]] $missing \
        [expr {[string map [list "[file dirname [dict get $k models_file]]/" ""] [string map {\" ""} $t]] eq "$sect\n"}]
} -cleanup {
    file delete -force [file join [tcltest::temporaryDirectory] kit-section]
} -result {1 25 25 {} 1}

cleanupTests
