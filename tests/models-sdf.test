# models-sdf.test -- the SDF writer: golden text and refused inputs.
source [file join [file dirname [info script]] common.tcl]
package require usfx::sdf

test sdf-golden-1 {text of the two-instance delays equals the committed sample} -body {
    string equal [usfx::sdf::text [dict get [two_inst] sdf]] \
        [readfile [file join $::usfx_root tests cases two_inst.sdf]]
} -result 1

test sdf-triple-1 {triples are (min::max) with an empty typ, ps with 3 decimals} -body {
    set t [usfx::sdf::text {design d cells {{celltype c inst u iopaths {{from A to X rise {1 2.5} fall {-0.0001 3}}}}}}]
    regexp -line {^\s*\(IOPATH A X (.*)\)$} $t -> triples
    set triples
} -result {(1.000::2.500) (0.000::3.000)}

test sdf-triple-2 {no interconnect cell without interconnects; edge on from} -body {
    set t [usfx::sdf::text {design d cells {{celltype c inst u iopaths {{from {posedge EN} to Q rise {1 2} fall {1 2}}}}}}]
    list [regexp {INTERCONNECT} $t] [regexp {\(IOPATH \(posedge EN\) Q } $t] [regexp -all -line {^\s*\(CELL$} $t]
} -result {0 1 1}

test sdf-bad-1 {min above max is refused} -body {
    usfx::sdf::text {design d interconnects {{from u1/X to u2/A rise {9 4} fall {1 2}}}}
} -returnCodes error -result {sdf: interconnect u1/X -> u2/A rise: min 9 is above max 4}

test sdf-bad-2 {a delay that is not a pair is refused} -body {
    usfx::sdf::text {design d cells {{celltype c inst u iopaths {{from A to X rise {1 2 3} fall {1 2}}}}}}
} -returnCodes error -result {sdf: instance u iopath A -> X rise: need {min max}, got "1 2 3"}

test sdf-bad-3 {a delay that is not finite is refused} -body {
    usfx::sdf::text {design d cells {{celltype c inst u iopaths {{from A to X rise {1 2} fall {nan 2}}}}}}
} -returnCodes error -result {sdf: instance u iopath A -> X fall: not a finite number: "nan"}

test sdf-bad-4 {a bad pin name is refused} -body {
    usfx::sdf::text {design d interconnects {{from u1:X to u2/A rise {1 2} fall {1 2}}}}
} -returnCodes error -result {sdf: interconnect: bad pin "u1:X" (inst/pin or port)}

test sdf-bad-5 {errorcode is {USFX SDF}} -body {
    catch {usfx::sdf::text {design d cells {{celltype c inst u iopaths {{from A to X rise {1 2}}}}}}} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{USFX SDF} {sdf: instance u iopath A -> X has no fall}}

cleanupTests
