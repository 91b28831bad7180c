# models-spef.test -- the SPEF writer: golden text and refused inputs.
source [file join [file dirname [info script]] common.tcl]
package require usfx::spef

# The SPEFDICT of the case with one key of its only net replaced.
proc spef_with {key value} {
    set s [dict get [two_inst] spef]
    set net [lindex [dict get $s nets] 0]
    dict set net $key $value
    dict set s nets [list $net]
    return $s
}

test spef-golden-1 {text of the two-instance net equals the committed sample} -body {
    string equal [usfx::spef::text [dict get [two_inst] spef]] \
        [readfile [file join $::usfx_root tests cases two_inst.spef]]
} -result 1

test spef-total-1 {the *D_NET total is the sum of the ground caps} -body {
    set t [usfx::spef::text [spef_with caps {{u_drv:X 1.25} {1 2.5} {pin_net:2 0.125} {u_rcv:D 4}}]]
    regexp -line {^\*D_NET pin_net (\S+)$} $t -> total
    set total
} -result 7.875000

test spef-nodes-1 {internal nodes are written net:N; no *RES without resistors} -body {
    set t [usfx::spef::text [spef_with res {}]]
    list [regexp -line {^2 pin_net:1 12.250000$} $t] [regexp {\*RES} $t]
} -result {1 0}

test spef-comments-1 {header comments: each line written "// line" after the units, before *PORTS} -body {
    set s [dict get [two_inst] spef]
    dict set s comments {{a floor, not a bound} {  lpflow_x: +37.4% (140 um fall)}}
    set t [usfx::spef::text $s]
    set i [string first "*L_UNIT 1 HENRY\n// a floor, not a bound\n//   lpflow_x: +37.4% (140 um fall)\n" $t]
    list [expr {$i > 0}] [regexp -all -line {^//} $t]
} -result {1 2}

test spef-comments-2 {a comment line with a newline is refused} -body {
    set s [dict get [two_inst] spef]
    dict set s comments [list "one\ntwo"]
    usfx::spef::text $s
} -returnCodes error -result {spef: a comment line holds a newline: "one
two"}

test spef-bad-1 {a zero cap is refused, naming net and node} -body {
    usfx::spef::text [spef_with caps {{u_drv:X 2.5} {1 0} {u_rcv:D 3.125}}]
} -returnCodes error -result {spef: net pin_net node 1: cap (fF) 0 is not > 0}

test spef-bad-2 {a negative cap is refused, naming net and node} -body {
    usfx::spef::text [spef_with caps {{u_drv:X 2.5} {1 12.25} {u_rcv:D -0.5}}]
} -returnCodes error -result {spef: net pin_net node u_rcv:D: cap (fF) -0.5 is not > 0}

test spef-bad-3 {a cap that is not a number is refused} -body {
    usfx::spef::text [spef_with caps {{u_drv:X Inf}}]
} -returnCodes error -result {spef: net pin_net node u_drv:X: cap (fF) is not a finite number: "Inf"}

test spef-bad-4 {a resistance <= 0 is refused} -body {
    usfx::spef::text [spef_with res {{u_drv:X 1 0.0}}]
} -returnCodes error -result {spef: net pin_net nodes u_drv:X 1: resistance (ohm) 0.0 is not > 0}

test spef-bad-5 {a node that is neither a conn nor an internal node is refused} -body {
    usfx::spef::text [spef_with res {{u_drv:X u_other:A 10}}]
} -returnCodes error -result {spef: net pin_net node u_other:A: not a conn of the net nor an internal node pin_net:N}

test spef-bad-6 {an instance conn must be inst:pin} -body {
    usfx::spef::text [spef_with conns {{kind I pin u_drv dir O}}]
} -returnCodes error -result {spef: net pin_net conn u_drv: an instance pin is written inst:pin}

test spef-bad-7 {errorcode is {USFX SPEF}} -body {
    catch {usfx::spef::text [spef_with caps {}]} msg opts
    list [dict get $opts -errorcode] $msg
} -result {{USFX SPEF} {spef: net pin_net has no caps}}

cleanupTests
