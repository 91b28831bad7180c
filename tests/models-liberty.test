# models-liberty.test -- the Liberty writer: golden text, refused inputs, and OpenSTA and Yosys
# reading a written library with power pins (sta and yosys on PATH; their run folders
# go to a scratch folder outside the repo).
source [file join [file dirname [info script]] common.tcl]
package require usfx::liberty
package require usfx::sta

# The small libraries of tests/cases (sourced inside a proc: their variables stay local):
# lib_small without power pins (::lib_case, tests/common.tcl), lib_pg with pg_pins, leakage
# and min_pulse_width.
proc pg_case {} { source [file join $::usfx_root tests cases lib_pg.tcl] }
# Replace the value at a path of cells / pins / timing inside a LIBDICT.
#   ci pi ti: indexes of cell, pin, timing; key: timing key; value: new value.
proc set_timing {lib ci pi ti key value} {
    set cells [dict get $lib cells]
    set cell [lindex $cells $ci]
    set pins [dict get $cell pins]
    set pin [lindex $pins $pi]
    set tims [dict get $pin timing]
    set tim [lindex $tims $ti]
    dict set tim $key $value
    lset tims $ti $tim
    dict set pin timing $tims
    lset pins $pi $pin
    dict set cell pins $pins
    lset cells $ci $cell
    dict set lib cells $cells
    return $lib
}
proc set_pin {lib ci pi key value} {
    set cells [dict get $lib cells]
    set cell [lindex $cells $ci]
    set pins [dict get $cell pins]
    set pin [lindex $pins $pi]
    if {$value eq "-unset-"} { dict unset pin $key } else { dict set pin $key $value }
    lset pins $pi $pin
    dict set cell pins $pins
    lset cells $ci $cell
    dict set lib cells $cells
    return $lib
}

# Replace (or with -unset- remove) a key of cell ci.
proc set_lib_cell {lib ci key value} {
    set cells [dict get $lib cells]
    set cell [lindex $cells $ci]
    if {$value eq "-unset-"} { dict unset cell $key } else { dict set cell $key $value }
    lset cells $ci $cell
    dict set lib cells $cells
    return $lib
}
# Replace (or remove) a key of entry ei of the list-of-dicts key lkey (pg_pins,
# leakage) of cell ci.
proc set_entry {lib ci lkey ei key value} {
    set cell [lindex [dict get $lib cells] $ci]
    set entries [dict get $cell $lkey]
    set e [lindex $entries $ei]
    if {$value eq "-unset-"} { dict unset e $key } else { dict set e $key $value }
    lset entries $ei $e
    return [set_lib_cell $lib $ci $lkey $entries]
}

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-liberty-test-[pid]]
file delete -force $::scratch
file mkdir $::scratch

# Golden texts are compared as text: a failure prints both.
test liberty-golden-1 {text of the small library equals the committed sample} -body {
    usfx::liberty::text [lib_case]
} -result [readfile [file join $::usfx_root tests cases lib_small.lib]]

test liberty-golden-2 {write_file writes the same text} -setup {
    # Scratch outside the repo.
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $tmp usfx-liberty-[pid].lib]
} -body {
    usfx::liberty::write_file $path [lib_case]
    string equal [readfile $path] [usfx::liberty::text [lib_case]]
} -cleanup {
    file delete $path
} -result 1

test liberty-units-1 {ps and fF are written as ns and pF; one template per size} -body {
    set t [usfx::liberty::text [lib_case]]
    list [regexp {index_1 \("0.0100000, 0.1000000, 0.5000000"\)} $t] \
        [regexp {capacitance : 0.0016200;} $t] \
        [regexp {default_max_transition : 1.5000000;} $t] \
        [regexp -all {lu_table_template} $t] \
        [regexp {latch \("IQ","IQ_N"\) \{\s+enable : "SLEEP_B";\s+data_in : "D";} $t]
} -result {1 1 1 3 1}

test liberty-bad-1 {a row with the wrong number of values is refused} -body {
    usfx::liberty::text [set_timing [lib_case] 0 2 0 cell_rise \
        {{61.2 80.4} {75.3 94.8 155.1} {121.7 142.0 203.6}}]
} -returnCodes error -result {liberty: cell usfx_isobufsrc_1 pin X arc A table cell_rise: row 1 has 2 values, index_2 has 3 points}

test liberty-bad-2 {a table with the wrong number of rows is refused} -body {
    usfx::liberty::text [set_timing [lib_case] 0 2 0 fall_transition \
        {{18.7 32.9 83.5} {21.2 34.8 84.9}}]
} -returnCodes error -result {liberty: cell usfx_isobufsrc_1 pin X arc A table fall_transition: 2 rows, index_1 has 3 points}

test liberty-bad-3 {an index not strictly increasing is refused} -body {
    usfx::liberty::text [set_timing [lib_case] 0 2 0 index_2_ff {1 5 5}]
} -returnCodes error -result {liberty: cell usfx_isobufsrc_1 pin X arc A index_2: index not strictly increasing at 5}

test liberty-bad-4 {a value that is not finite is refused} -body {
    usfx::liberty::text [set_timing [lib_case] 0 2 0 cell_fall \
        {{82.5 97.1 138.2} {98.9 NaN 154.7} {160.3 176.5 219.0}}]
} -returnCodes error -result {liberty: cell usfx_isobufsrc_1 pin X arc A table cell_fall row 2: not a finite number: "NaN"}

test liberty-bad-5 {an unknown timing_sense is refused} -body {
    usfx::liberty::text [set_timing [lib_case] 1 1 0 timing_sense positive]
} -returnCodes error -result {liberty: cell usfx_inv_1 pin Y arc A: timing_sense "positive" is not one of positive_unate, negative_unate, non_unate}

test liberty-bad-6 {a related_pin that is not a pin of the cell is refused} -body {
    usfx::liberty::text [set_timing [lib_case] 1 1 0 related_pin B]
} -returnCodes error -result {liberty: cell usfx_inv_1 pin Y arc B: related_pin is not a pin of the cell}

test liberty-bad-7 {an output pin without function is refused} -body {
    usfx::liberty::text [set_pin [lib_case] 1 1 function -unset-]
} -returnCodes error -result {liberty: cell usfx_inv_1 pin Y has no function}

test liberty-bad-8 {a latch enable that is not an input pin is refused} -body {
    set lib [lib_case]
    set cells [dict get $lib cells]
    set cell [lindex $cells 3]
    dict set cell latch {enable Q data_in D}
    lset cells 3 $cell
    dict set lib cells $cells
    usfx::liberty::text $lib
} -returnCodes error -result {liberty: cell usfx_inputisolatch_1 latch: enable "Q" is not an input pin of the cell}

test liberty-bad-9 {a missing threshold is refused} -body {
    set lib [lib_case]
    dict unset lib thresholds slew_derate
    usfx::liberty::text $lib
} -returnCodes error -result {liberty: library usfx_small_tt_025C_1v80 thresholds has no slew_derate}

test liberty-bad-10 {errorcode is {USFX LIBERTY}} -body {
    catch {usfx::liberty::text [set_timing [lib_case] 0 2 0 index_1_ps {10 100}]} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{USFX LIBERTY} {liberty: cell usfx_isobufsrc_1 pin X arc A table cell_rise: 3 rows, index_1 has 2 points}}


# --- Power pins, leakage, min_pulse_width (tests/cases/lib_pg.tcl) ---------------------
# Cells: 0 usfx_clkbufkapwr_1 (pg_pins KAPWR VGND VNB VPB VPWR; pins A X),
# 1 usfx_inputisolatch_1 (pg_pins VGND VNB VPB VPWR; pins D SLEEP_B Q),
# 2 usfx_bleeder_1 (pins SHORT).

test liberty-pg-golden-1 {text of the power-pin library equals the committed sample} -body {
    usfx::liberty::text [pg_case]
} -result [readfile [file join $::usfx_root tests cases lib_pg.lib]]

test liberty-pg-order-1 {header: define once, voltage_map after the thresholds, a 1-D template} -body {
    set t [usfx::liberty::text [pg_case]]
    list [regexp -all {define\(violation_delay_degrade_pct, timing, string\);} $t] \
        [regexp {slew_derate_from_library : 1.0000000;\n    voltage_map \("VPWR", 1.8000000\);\n    voltage_map \("KAPWR", 1.8000000\);\n    voltage_map \("VGND", 0.0000000\);\n    voltage_map \("VPB", 1.8000000\);\n    voltage_map \("VNB", 0.0000000\);\n    default_max_transition} $t] \
        [regexp {lu_table_template \("constraint_template_3"\) \{\n        variable_1 : related_pin_transition;\n        index_1 \("1, 2, 3"\);\n    \}} $t] \
        [regexp {lu_table_template \("constraint_template_2x2"\)} $t]
} -result {1 1 1 1}

test liberty-pg-order-2 {cell: area, cell_leakage_power, leakage_power, latch, pg_pin, pins} -body {
    set t [usfx::liberty::text [pg_case]]
    set c [string range $t [string first {cell ("usfx_inputisolatch_1")} $t] end]
    set at {}
    foreach w {{area :} {cell_leakage_power :} {leakage_power ()} {latch (} {pg_pin (} {pin ("D")}} {
        lappend at [string first $w $c]
    }
    list [expr {[lsort -integer $at] eq $at && -1 ni $at}] \
        [regexp {when : "D&!SLEEP_B&Q";} $c] \
        [regexp {pin \("SLEEP_B"\) \{\n            direction : input;\n            clock : true;\n[^\}]*max_transition : 1.5000000;\n            related_ground_pin : "VGND";\n            related_power_pin : "VPWR";\n            timing \(\) \{\n                related_pin : "SLEEP_B";\n                timing_type : min_pulse_width;\n                violation_delay_degrade_pct : 10.0000000;\n                rise_constraint \("constraint_template_3"\) \{\n                    index_1 \("0.0100000, 0.5000000, 1.5000000"\);\n                    values \("0.3115000, 0.8333000, 2.5000000"\);} $c]
} -result {1 1 1}

test liberty-pg-order-3 {KAPWR is backup_power and the related power pin of the buffer's pins} -body {
    set t [usfx::liberty::text [pg_case]]
    list [regexp {pg_pin \("KAPWR"\) \{\n            pg_type : backup_power;\n            voltage_name : "KAPWR";\n        \}} $t] \
        [regexp -all {related_power_pin : "KAPWR";} $t] \
        [regexp {pg_pin \("VNB"\) \{\n            pg_type : pwell;\n            voltage_name : "VNB";\n            physical_connection : device_layer;} $t]
} -result {1 2 1}

test liberty-pg-edge-1 {rising_edge and falling_edge non_unate arcs on the latch output are written} -body {
    set lib [pg_case]
    set r [regexp {timing_sense : non_unate;\n                timing_type : rising_edge;} [usfx::liberty::text $lib]]
    set lib [set_timing $lib 1 2 1 timing_type falling_edge]
    list $r [regexp {related_pin : "SLEEP_B";\n                timing_sense : non_unate;\n                timing_type : falling_edge;} [usfx::liberty::text $lib]]
} -result {1 1}

test liberty-pg-latch-1 {a latch state output (function IQ) may still have no timing arc} -body {
    regexp {pin \("Q"\) \{\n            direction : output;\n            function : "IQ";\n            max_capacitance : 0.1620000;\n            max_transition : 1.5000000;\n            related_ground_pin : "VGND";\n            related_power_pin : "VPWR";\n        \}} \
        [usfx::liberty::text [set_pin [pg_case] 1 2 timing {}]]
} -result 1

test liberty-pg-bleeder-1 {an input-only cell alone makes a library} -body {
    set lib [pg_case]
    dict set lib cells [list [lindex [dict get $lib cells] 2]]
    set t [usfx::liberty::text $lib]
    list [regexp {cell \("usfx_bleeder_1"\)} $t] [regexp {timing|lu_table_template|define} $t] \
        [regexp -all {\n        pg_pin \(} $t] [regexp -all {\n        pin \(} $t]
} -result {1 0 4 1}

test liberty-pg-compat-1 {cells without pg_pins beside a voltage_map are written as before} -body {
    set lib [lib_case]
    dict set lib voltage_map {{VPWR 1.8} {VGND 0}}
    set t [usfx::liberty::text $lib]
    set old [readfile [file join $::usfx_root tests cases lib_small.lib]]
    list [regexp -all {voltage_map} $t] \
        [string equal [string map [list "    voltage_map (\"VPWR\", 1.8000000);\n    voltage_map (\"VGND\", 0.0000000);\n" ""] $t] $old]
} -result {2 1}

test liberty-pg-bad-1 {a library with pg_pins needs a voltage_map} -body {
    set lib [pg_case]
    dict unset lib voltage_map
    usfx::liberty::text $lib
} -returnCodes error -result {liberty: library usfx_pg_tt_025C_1v80 has no voltage_map}

test liberty-pg-bad-2 {a voltage_map entry that is not a pair is refused} -body {
    set lib [pg_case]
    dict set lib voltage_map {{VPWR 1.8} {VGND 0 x}}
    usfx::liberty::text $lib
} -returnCodes error -result {liberty: library usfx_pg_tt_025C_1v80 voltage_map: entry "VGND 0 x" is not a {NAME VOLTS} pair}

test liberty-pg-bad-3 {a voltage_map name given twice is refused} -body {
    set lib [pg_case]
    dict set lib voltage_map {{VPWR 1.8} {VPWR 1.8}}
    usfx::liberty::text $lib
} -returnCodes error -result {liberty: library usfx_pg_tt_025C_1v80 voltage_map: VPWR given twice}

test liberty-pg-bad-4 {a voltage_map voltage that is not a number is refused} -body {
    set lib [pg_case]
    dict set lib voltage_map {{VPWR high}}
    usfx::liberty::text $lib
} -returnCodes error -result {liberty: library usfx_pg_tt_025C_1v80 voltage_map VPWR: not a finite number: "high"}

test liberty-pg-bad-5 {a pg_pin voltage_name not in the voltage_map is refused} -body {
    usfx::liberty::text [set_entry [pg_case] 0 pg_pins 0 voltage_name VDD]
} -returnCodes error -result {liberty: cell usfx_clkbufkapwr_1 pg_pin KAPWR: voltage_name "VDD" is not a name of the library's voltage_map}

test liberty-pg-bad-6 {an empty pg_pins is refused} -body {
    usfx::liberty::text [set_lib_cell [pg_case] 2 pg_pins {}]
} -returnCodes error -result {liberty: cell usfx_bleeder_1: pg_pins is empty}

test liberty-pg-bad-7 {an unknown pg_type is refused} -body {
    usfx::liberty::text [set_entry [pg_case] 0 pg_pins 0 pg_type power]
} -returnCodes error -result {liberty: cell usfx_clkbufkapwr_1 pg_pin KAPWR: pg_type "power" is not one of primary_power, primary_ground, backup_power, nwell, pwell}

test liberty-pg-bad-8 {a related_bias_pin that is not another pg_pin is refused} -body {
    list [catch {usfx::liberty::text [set_entry [pg_case] 1 pg_pins 3 related_bias_pin VPWR]} m1] $m1 \
        [catch {usfx::liberty::text [set_entry [pg_case] 1 pg_pins 3 related_bias_pin VNW]} m2] $m2
} -result {1 {liberty: cell usfx_inputisolatch_1 pg_pin VPWR: related_bias_pin "VPWR" is not another pg_pin of the cell} 1 {liberty: cell usfx_inputisolatch_1 pg_pin VPWR: related_bias_pin "VNW" is not another pg_pin of the cell}}

test liberty-pg-bad-9 {an unknown physical_connection is refused} -body {
    usfx::liberty::text [set_entry [pg_case] 1 pg_pins 1 physical_connection well]
} -returnCodes error -result {liberty: cell usfx_inputisolatch_1 pg_pin VNB: physical_connection "well" is not one of device_layer, routing_pin}

test liberty-pg-bad-10 {a pg_pin given twice or named like a signal pin is refused} -body {
    list [catch {usfx::liberty::text [set_entry [pg_case] 1 pg_pins 1 name VGND]} m1] $m1 \
        [catch {usfx::liberty::text [set_entry [pg_case] 2 pg_pins 0 name SHORT]} m2] $m2
} -result {1 {liberty: cell usfx_inputisolatch_1: pg_pin VGND given twice} 1 {liberty: cell usfx_bleeder_1 pg_pin SHORT: also a signal pin of the cell}}

test liberty-pg-bad-11 {a pg_pin with an unknown key is refused} -body {
    usfx::liberty::text [set_entry [pg_case] 1 pg_pins 3 voltage_v 1.8]
} -returnCodes error -result {liberty: cell usfx_inputisolatch_1 pg_pin VPWR: unknown key voltage_v (allowed: name, pg_type, voltage_name, related_bias_pin, physical_connection)}

test liberty-pg-bad-12 {a pg_pin or leakage entry that is not a dict is refused} -body {
    list [catch {usfx::liberty::text [set_lib_cell [pg_case] 2 pg_pins {{name VGND pg_type}}]} m1] $m1 \
        [catch {usfx::liberty::text [set_lib_cell [pg_case] 2 leakage {SHORT 1.0 !SHORT}]} m2] $m2
} -result {1 {liberty: cell usfx_bleeder_1: pg_pin entry "name VGND pg_type" is not a dict} 1 {liberty: cell usfx_bleeder_1 leakage 1: "SHORT" is not a dict}}

test liberty-pg-bad-13 {a cell with pg_pins needs leakage} -body {
    usfx::liberty::text [set_lib_cell [pg_case] 2 leakage -unset-]
} -returnCodes error -result {liberty: cell usfx_bleeder_1 has no leakage}

test liberty-pg-bad-14 {leakage states need cell_leakage_power_nw} -body {
    usfx::liberty::text [set_lib_cell [pg_case] 2 cell_leakage_power_nw -unset-]
} -returnCodes error -result {liberty: cell usfx_bleeder_1 has no cell_leakage_power_nw}

test liberty-pg-bad-15 {an empty when is refused} -body {
    usfx::liberty::text [set_entry [pg_case] 1 leakage 2 when " "]
} -returnCodes error -result {liberty: cell usfx_inputisolatch_1 leakage 3: when is empty}

test liberty-pg-bad-16 {a when naming a word that is not a signal pin is refused} -body {
    list [catch {usfx::liberty::text [set_entry [pg_case] 1 leakage 3 when D&!SLEEP_B&VPWR]} m1] $m1 \
        [catch {usfx::liberty::text [set_entry [pg_case] 1 leakage 3 when D+Q]} m2] $m2 \
        [catch {usfx::liberty::text [set_entry [pg_case] 1 leakage 3 when D&1]} m3] $m3
} -result {1 {liberty: cell usfx_inputisolatch_1 leakage 4: when "D&!SLEEP_B&VPWR": "VPWR" is neither a signal pin of the cell nor one of ! & | ( )} 1 {liberty: cell usfx_inputisolatch_1 leakage 4: when "D+Q": "+" is neither a signal pin of the cell nor one of ! & | ( )} 1 {liberty: cell usfx_inputisolatch_1 leakage 4: when "D&1": "1" is neither a signal pin of the cell nor one of ! & | ( )}}

test liberty-pg-bad-17 {a when that is not a well-formed expression is refused} -body {
    set out {}
    foreach w {D& (D|Q {D Q} D|Q) !} {
        catch {usfx::liberty::text [set_entry [pg_case] 1 leakage 0 when $w]} m
        lappend out $m
    }
    join $out \n
} -returnCodes ok -result {liberty: cell usfx_inputisolatch_1 leakage 1: when "D&": ends where a pin is expected
liberty: cell usfx_inputisolatch_1 leakage 1: when "(D|Q": "(" not closed
liberty: cell usfx_inputisolatch_1 leakage 1: when "D Q": unexpected "Q"
liberty: cell usfx_inputisolatch_1 leakage 1: when "D|Q)": unexpected ")"
liberty: cell usfx_inputisolatch_1 leakage 1: when "!": ends where a pin is expected}

test liberty-pg-bad-18 {a leakage value that is not finite, or an unknown leakage key, is refused} -body {
    list [catch {usfx::liberty::text [set_entry [pg_case] 2 leakage 1 value_nw inf]} m1] $m1 \
        [catch {usfx::liberty::text [set_entry [pg_case] 2 leakage 1 value_uw 1.0]} m2] $m2
} -result {1 {liberty: cell usfx_bleeder_1 leakage 2 value: not a finite number: "inf"} 1 {liberty: cell usfx_bleeder_1 leakage 2: unknown key value_uw (allowed: when, value_nw)}}

test liberty-pg-bad-19 {a signal pin of a cell with pg_pins needs its related power and ground pins} -body {
    list [catch {usfx::liberty::text [set_pin [pg_case] 2 0 related_power_pin -unset-]} m1] $m1 \
        [catch {usfx::liberty::text [set_pin [pg_case] 1 2 related_ground_pin -unset-]} m2] $m2
} -result {1 {liberty: cell usfx_bleeder_1 pin SHORT has no related_power_pin} 1 {liberty: cell usfx_inputisolatch_1 pin Q has no related_ground_pin}}

test liberty-pg-bad-20 {a related pin of the wrong pg_type, or not a pg_pin, is refused} -body {
    set out {}
    foreach {ci pi key v} {0 1 related_power_pin VGND 0 0 related_power_pin VPB
                           1 0 related_ground_pin VPWR 2 0 related_ground_pin VSS} {
        catch {usfx::liberty::text [set_pin [pg_case] $ci $pi $key $v]} m
        lappend out $m
    }
    join $out \n
} -result {liberty: cell usfx_clkbufkapwr_1 pin X: related_power_pin "VGND" is not a pg_pin of the cell of type primary_power or backup_power
liberty: cell usfx_clkbufkapwr_1 pin A: related_power_pin "VPB" is not a pg_pin of the cell of type primary_power or backup_power
liberty: cell usfx_inputisolatch_1 pin D: related_ground_pin "VPWR" is not a pg_pin of the cell of type primary_ground
liberty: cell usfx_bleeder_1 pin SHORT: related_ground_pin "VSS" is not a pg_pin of the cell of type primary_ground}

test liberty-pg-bad-21 {a related power pin on a cell without pg_pins is refused} -body {
    usfx::liberty::text [set_pin [lib_case] 1 0 related_power_pin VPWR]
} -returnCodes error -result {liberty: cell usfx_inv_1 pin A: related_power_pin "VPWR" is not a pg_pin of the cell of type primary_power or backup_power}

test liberty-pg-bad-22 {a min_pulse_width arc must be related to its own pin} -body {
    usfx::liberty::text [set_timing [pg_case] 1 1 0 related_pin D]
} -returnCodes error -result {liberty: cell usfx_inputisolatch_1 pin SLEEP_B arc D: min_pulse_width: related_pin must be the pin itself (SLEEP_B)}

test liberty-pg-bad-23 {a min_pulse_width table that does not match index_1 is refused} -body {
    list [catch {usfx::liberty::text [set_timing [pg_case] 1 1 0 fall_constraint {205.0 610.4}]} m1] $m1 \
        [catch {usfx::liberty::text [set_timing [pg_case] 1 1 0 rise_constraint {{311.5 833.3 2500.0}}]} m2] $m2 \
        [catch {usfx::liberty::text [set_timing [pg_case] 1 1 0 rise_constraint {311.5 NaN 2500.0}]} m3] $m3
} -result {1 {liberty: cell usfx_inputisolatch_1 pin SLEEP_B arc SLEEP_B table fall_constraint: 2 values, index_1 has 3 points} 1 {liberty: cell usfx_inputisolatch_1 pin SLEEP_B arc SLEEP_B table rise_constraint: 1 values, index_1 has 3 points} 1 {liberty: cell usfx_inputisolatch_1 pin SLEEP_B arc SLEEP_B table rise_constraint point 2: not a finite number: "NaN"}}

test liberty-pg-bad-24 {a min_pulse_width arc needs one of its tables, and one index only} -body {
    set tim {related_pin SLEEP_B timing_type min_pulse_width index_1_ps {10 500 1500}}
    list [catch {usfx::liberty::text [set_pin [pg_case] 1 1 timing [list $tim]]} m1] $m1 \
        [catch {usfx::liberty::text [set_timing [pg_case] 1 1 0 index_2_ps {10 500}]} m2] $m2
} -result {1 {liberty: cell usfx_inputisolatch_1 pin SLEEP_B arc SLEEP_B: min_pulse_width has neither rise_constraint nor fall_constraint} 1 {liberty: cell usfx_inputisolatch_1 pin SLEEP_B arc SLEEP_B: min_pulse_width has one index only: index_2 given}}

test liberty-pg-bad-25 {a min_pulse_width arc on an output pin is refused} -body {
    set tim {related_pin Q timing_type min_pulse_width index_1_ps {10} rise_constraint {100}}
    usfx::liberty::text [set_pin [pg_case] 1 2 timing [list $tim]]
} -returnCodes error -result {liberty: cell usfx_inputisolatch_1 pin Q: min_pulse_width belongs on an input pin}

test liberty-pg-bad-26 {violation_delay_degrade_pct: constraint arcs only, a number} -body {
    list [catch {usfx::liberty::text [set_timing [pg_case] 1 2 0 violation_delay_degrade_pct 10]} m1] $m1 \
        [catch {usfx::liberty::text [set_timing [pg_case] 1 0 1 violation_delay_degrade_pct ten]} m2] $m2
} -result {1 {liberty: cell usfx_inputisolatch_1 pin Q arc D: violation_delay_degrade_pct is for constraint arcs only, not combinational} 1 {liberty: cell usfx_inputisolatch_1 pin D arc SLEEP_B violation_delay_degrade_pct: not a finite number: "ten"}}

test liberty-pg-bad-27 {errorcode of a power-pin error is {USFX LIBERTY}} -body {
    catch {usfx::liberty::text [set_lib_cell [pg_case] 0 pg_pins {}]} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{USFX LIBERTY} {liberty: cell usfx_clkbufkapwr_1: pg_pins is empty}}

# --- OpenSTA and Yosys read the written power-pin library -------------------------------

test liberty-pg-sta-1 {OpenSTA reads the power-pin library and links the latch and the bleeder, no error or warning} -constraints sta -body {
    set lib [usfx::liberty::write_file [file join $::scratch lib_pg.lib] [pg_case]]
    set r [usfx::sta::read_check -dir [file join $::scratch sta_pg] -liberty [list $lib] \
               -verilog [file join $::usfx_root tests cases lib_pg.v] -top pg_case \
               -commands {report_lib_cell usfx_pg_tt_025C_1v80/usfx_inputisolatch_1
report_lib_cell usfx_pg_tt_025C_1v80/usfx_bleeder_1
create_clock -name clk -period 10 [get_ports en]
set_clock_transition 0.5 [get_clocks clk]
report_check_types -min_pulse_width -verbose
report_power}]
    set t [dict get $r text]
    # Arcs: setup, hold and width on the latch; SLEEP_B's high pulse at 500 ps slew
    # 833.3 ps (rise_constraint); the bleeder's leakage (50932.86 nW) in the power report.
    list [regexp {SLEEP_B -> D\n  setup} $t] [regexp {SLEEP_B -> D\n  hold} $t] \
        [regexp {SLEEP_B -> SLEEP_B\n  width} $t] [regexp {Latch En to Q} $t] \
        [regexp {VPWR power} $t] [regexp {SHORT input} $t] \
        [regexp {0.83   required pulse width \(high\)} $t] [regexp {5.09e-05} $t]
} -result {1 1 1 1 1 1 1 1}

test liberty-pg-sta-2 {OpenSTA reads a falling_edge non_unate latch arc with no warning} -constraints sta -body {
    # A falling enable edge goes with *_rising checks on D (OpenSTA warns otherwise:
    # "latch enable falling_edge is inconsistent with SLEEP_B -> D setup_falling check").
    set lib [set_timing [pg_case] 1 2 1 timing_type falling_edge]
    set lib [set_timing $lib 1 0 0 timing_type setup_rising]
    set lib [set_timing $lib 1 0 1 timing_type hold_rising]
    set lib [usfx::liberty::write_file [file join $::scratch lib_pg_fall.lib] $lib]
    set r [usfx::sta::read_check -dir [file join $::scratch sta_pg_fall] -liberty [list $lib] \
               -verilog [file join $::usfx_root tests cases lib_pg.v] -top pg_case \
               -commands {report_lib_cell usfx_pg_tt_025C_1v80/usfx_inputisolatch_1}]
    regexp {SLEEP_B -> Q\n  Latch En to Q\n  v -> \^\n  v -> v} [dict get $r text]
} -result 1

test liberty-pg-yosys-1 {Yosys reads the power-pin library (read_liberty -lib) without error or warning} -constraints yosys -body {
    set lib [usfx::liberty::write_file [file join $::scratch lib_pg_yosys.lib] [pg_case]]
    set log [file join $::scratch yosys_pg.log]
    set rc [catch {exec yosys -q -l $log -p "read_liberty -lib $lib" 2>@1} out]
    list $rc $out [regexp -nocase {error|warning} [readfile $log]]
} -result {0 {} 0}

# --- Noise immunity tables (usfx::receiver's curve) on an input pin ----------------------

# The power-pin library with noise immunity tables on the latch's D (cell 1, pin 0): low
# at five widths, high at four (its narrowest width had no finite point).
set ::noise_tabs {low {widths_ps {100 250 500 1000 2000} heights_v {1.68 1.11 0.967 0.893 0.854}}
    high {widths_ps {250 500 1000 2000} heights_v {1.726 1.2 1.06 1.005}}}
proc noise_case {{tabs {}}} {
    if {$tabs eq ""} { set tabs $::noise_tabs }
    set_pin [pg_case] 1 0 noise_immunity $tabs
}
# A Liberty text without its noise groups: every group that opens on a line
# noise_lut_template (...) { or noise_immunity_SIDE (...) {, up to its closing brace.
proc strip_noise {text} {
    set out {}
    set close ""
    foreach line [split $text \n] {
        if {$close ne ""} {
            if {$line eq $close} { set close "" }
            continue
        }
        if {[regexp {^(\s*)noise_(lut_template|immunity_(low|high)) \(} $line -> pad]} {
            set close "$pad\}"
            continue
        }
        lappend out $line
    }
    return [join $out \n]
}

test liberty-noise-1 {noise immunity tables: in the pin after its timing groups, widths in ns, heights in V; templates after the lu_table_templates} -body {
    set t [usfx::liberty::text [noise_case]]
    # The expected text with < and > for the braces (a Tcl word holds only balanced ones).
    set low [string map {< \{ > \}} {            noise_immunity_low ("noise_template_5") <
                index_1 ("0.1000000, 0.2500000, 0.5000000, 1.0000000, 2.0000000");
                values ("1.6800000, 1.1100000, 0.9670000, 0.8930000, 0.8540000");
            >
            noise_immunity_high ("noise_template_4") <
                index_1 ("0.2500000, 0.5000000, 1.0000000, 2.0000000");
                values ("1.7260000, 1.2000000, 1.0600000, 1.0050000");
            >
        >
        pin ("SLEEP_B") <}]
    set tpl [string map {< \{ > \}} {    noise_lut_template ("noise_template_4") <
        variable_1 : input_noise_width;
        index_1 ("1, 2, 3, 4");
    >
    noise_lut_template ("noise_template_5") <
        variable_1 : input_noise_width;
        index_1 ("1, 2, 3, 4, 5");
    >
    cell ("usfx_clkbufkapwr_1") <}]
    set d [string first {pin ("D")} $t]
    set dt [string range $t $d end]
    list [expr {[string first $low $t] > $d}] \
        [expr {[string last "timing () \{" [string range $dt 0 [string first noise_immunity_low $dt]]] > 0}] \
        [expr {[string first $tpl $t] > [string last lu_table_template $t]}] \
        [regexp -all {noise_lut_template} $t] [regexp -all {noise_immunity_} $t]
} -result {1 1 1 2 2}

test liberty-noise-2 {a pin without noise_immunity is written as before: the tables only add their groups} -body {
    expr {[strip_noise [usfx::liberty::text [noise_case]]] eq [usfx::liberty::text [pg_case]]}
} -result 1

test liberty-noise-3 {one side alone: its group and its one template} -body {
    set t [usfx::liberty::text [noise_case {high {widths_ps {500 1000} heights_v {1.2 1.06}}}]]
    list [regexp -all {noise_immunity_low} $t] [regexp -all {noise_immunity_high \("noise_template_2"\)} $t] \
        [regexp -all {noise_lut_template \("noise_template_2"\)} $t] [regexp -all {noise_lut_template} $t]
} -result {0 1 1 1}

test liberty-noise-bad-1 {noise_immunity on an output pin, an unknown side or key, an empty dict are refused} -body {
    set out {}
    foreach {pin tabs} {
        2 {low {widths_ps {100} heights_v {1.6}}}
        0 {mid {widths_ps {100} heights_v {1.6}}}
        0 {low {widths_ps {100} heights_v {1.6} unit V}}
        0 {}
    } {
        catch {usfx::liberty::text [set_pin [pg_case] 1 $pin noise_immunity $tabs]} msg opts
        lappend out [list [dict get $opts -errorcode] $msg]
    }
    set out
} -result {{{USFX LIBERTY} {liberty: cell usfx_inputisolatch_1 pin Q: noise_immunity belongs on an input pin}} {{USFX LIBERTY} {liberty: cell usfx_inputisolatch_1 pin D noise_immunity: unknown key mid (allowed: low, high)}} {{USFX LIBERTY} {liberty: cell usfx_inputisolatch_1 pin D noise_immunity low: unknown key unit (allowed: widths_ps, heights_v)}} {{USFX LIBERTY} {liberty: cell usfx_inputisolatch_1 pin D noise_immunity: not a dict of low and/or high tables}}}

test liberty-noise-bad-2 {widths not increasing or empty, heights not finite or of another count are refused} -body {
    set out {}
    foreach tabs {
        {low {widths_ps {250 100} heights_v {1.1 1.6}}}
        {low {widths_ps {} heights_v {}}}
        {high {widths_ps {100 250} heights_v {1.6 nan}}}
        {high {widths_ps {100 250} heights_v {1.6}}}
        {high {heights_v {1.6}}}
    } {
        catch {usfx::liberty::text [noise_case $tabs]} msg
        lappend out $msg
    }
    set out
} -result {{liberty: cell usfx_inputisolatch_1 pin D noise_immunity low index_1: index not strictly increasing at 100} {liberty: cell usfx_inputisolatch_1 pin D noise_immunity low index_1: empty index} {liberty: cell usfx_inputisolatch_1 pin D noise_immunity high height 2: not a finite number: "nan"} {liberty: cell usfx_inputisolatch_1 pin D noise_immunity high: 1 heights, index_1 has 2 widths} {liberty: cell usfx_inputisolatch_1 pin D noise_immunity high has no widths_ps}}

test liberty-noise-sta-1 {OpenSTA reads the library with noise immunity tables, no error or warning} -constraints sta -body {
    set lib [usfx::liberty::write_file [file join $::scratch lib_noise.lib] [noise_case]]
    set r [usfx::sta::read_check -dir [file join $::scratch sta_noise] -liberty [list $lib] \
               -verilog [file join $::usfx_root tests cases lib_pg.v] -top pg_case \
               -commands {report_lib_cell usfx_pg_tt_025C_1v80/usfx_inputisolatch_1}]
    list [regexp {D -> Q\n  Latch D to Q} [dict get $r text]] [regexp -nocase {error|warning} [dict get $r text]]
} -result {1 0}

test liberty-noise-yosys-1 {Yosys reads the library with noise immunity tables (read_liberty -lib) without error or warning} -constraints yosys -body {
    set lib [usfx::liberty::write_file [file join $::scratch lib_noise_yosys.lib] [noise_case]]
    set log [file join $::scratch yosys_noise.log]
    set rc [catch {exec yosys -q -l $log -p "read_liberty -lib $lib" 2>@1} out]
    list $rc $out [regexp -nocase {error|warning} [readfile $log]]
} -result {0 {} 0}

file delete -force $::scratch
cleanupTests
