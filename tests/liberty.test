# liberty.test -- the Liberty writer: golden text and refused inputs.
source [file join [file dirname [info script]] common.tcl]
package require usfx::liberty

# The small library of tests/cases (sourced inside a proc: its variables stay local).
proc lib_case {} { source [file join $::usfx_root tests cases lib_small.tcl] }
proc read_text {path} {
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}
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

test liberty-golden-1 {text of the small library equals the committed sample} -body {
    string equal [usfx::liberty::text [lib_case]] \
        [read_text [file join $::usfx_root tests cases lib_small.lib]]
} -result 1

test liberty-golden-2 {write_file writes the same text} -setup {
    # Scratch outside the repo.
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set path [file join $tmp usfx-liberty-[pid].lib]
} -body {
    usfx::liberty::write_file $path [lib_case]
    string equal [read_text $path] [usfx::liberty::text [lib_case]]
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

cleanupTests
