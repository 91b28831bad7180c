# core-util.test -- key-argument parser, number checks and unit conversions.
source [file join [file dirname [info script]] common.tcl]
package require usfx::util

test util-keys-1 {required key missing is an error naming it} -body {
    usfx::keys point {} {length required}
} -returnCodes error -result {point: missing -length}
test util-keys-2 {unknown key is an error naming it} -body {
    usfx::keys point {--bogus 1} {length required}
} -returnCodes error -result {point: unknown key -bogus}
test util-keys-3 {key without value} -body {
    usfx::keys point {--length} {length required}
} -returnCodes error -result {point: key -length needs a value}
test util-keys-4 {values and defaults} -body {
    usfx::keys point {--length 100 -x 2} {length required x required out {default results}}
} -result {length 100 x 2 out results}
test util-keys-5 {errorcode} -body {
    catch {usfx::keys p {-q 1} {}} msg opts
    dict get $opts -errorcode
} -result {USFX ARGS}
test util-number-1 {not a number} -body {
    usfx::number {length (um)} abc
} -returnCodes error -result {length (um): not a number: "abc"}
test util-number-2 {range} -body {
    usfx::number {length (um)} -1 {0 {}}
} -returnCodes error -result {length (um): -1 is below 0}
test util-units-1 {conversions} -body {
    list [usfx::ps2s 1] [usfx::ff2f 2] [usfx::ps2ns 1500] [usfx::ff2pf 82.4]
} -match approx -result {1e-12 2e-15 1.5 0.0824}
test util-fmt-1 {fixed format, no negative zero} -body {
    list [usfx::fmt 3 -0.0001] [usfx::fmt 2 1.005] [usfx::fmt 4 0.5]
} -result {0.000 1.00 0.5000}
test util-median-1 {the median of unequal values, odd and even counts, in either order; none is an error} -body {
    list [usfx::median {3 1 2}] [usfx::median {1 2 3}] [usfx::median {10 1 4 2}] [usfx::median {1 2 4 10}] \
        [catch {usfx::median {}} m] $m
} -result {2 2 3.0 3.0 1 {usfx::median: no values}}
test util-fail-data-1 {usfx::fail raises {USFX CODE}; with data its options carry it as -usfx, without data there is no -usfx} -body {
    catch {usfx::fail SPICE "point pt=3: no waveform" [dict create cell c point 3 deck "d w0/deck.cir"]} m1 o1
    catch {usfx::fail ARGS "bad"} m2 o2
    list [dict get $o1 -errorcode] $m1 [dict get $o1 -usfx] [dict get $o2 -errorcode] [dict exists $o2 -usfx]
} -result {{USFX SPICE} {point pt=3: no waveform} {cell c point 3 deck {d w0/deck.cir}} {USFX ARGS} 0}

test util-with-data-1 {usfx::with_data: a Usfx error keeps its class, text and errorinfo and gains the data (replacing data it had); a Tcl error is raised as it was, with no data; a result passes through} -body {
    proc ::wd_deep {} { usfx::fail MEAS "no crossing" {point old} }
    catch {usfx::with_data {cell c arc A->X} { ::wd_deep }} m1 o1
    catch {usfx::with_data {cell c} { expr {1 / 0} }} m2 o2
    list [dict get $o1 -errorcode] $m1 [dict get $o1 -usfx] [string match "*::wd_deep*" [dict get $o1 -errorinfo]] \
        [lindex [dict get $o2 -errorcode] 0] $m2 [dict exists $o2 -usfx] [usfx::with_data {cell c} { expr {6 * 7} }]
} -cleanup { rename ::wd_deep {} } -result {{USFX MEAS} {no crossing} {cell c arc A->X} 1 ARITH {divide by zero} 0 42}

cleanupTests
