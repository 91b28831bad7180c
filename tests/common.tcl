# common.tcl -- shared set-up for Usfx tests: paths, packages, float matching.
package require tcltest 2.5
namespace import ::tcltest::*
set ::usfx_root [file normalize [file join [file dirname [info script]] ..]]
if {[lsearch -exact $::auto_path [file join $::usfx_root lib]] < 0} {
    lappend ::auto_path [file join $::usfx_root lib]
}
# The shared folder beside the project's root: references, spec, notes.
set ::usfx_shared [file normalize [file join $::usfx_root .. shared]]

# Float matching: "-match approx" compares lists of numbers with relative 1e-6
# (or absolute 1e-12 near zero); words must be equal.
proc ::approx_match {expected actual} {
    if {[llength $expected] != [llength $actual]} { return 0 }
    foreach e $expected a $actual {
        if {[string is double -strict $e] && [string is double -strict $a]} {
            set tol [expr {max(1e-12, 1e-6 * abs($e))}]
            if {abs($e - $a) > $tol} { return 0 }
        } elseif {$e ne $a} {
            return 0
        }
    }
    return 1
}
customMatch approx ::approx_match
