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
cleanupTests
