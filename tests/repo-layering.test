# repo-layering.test -- no module reads or writes another module's variables (issue 26, step
# 3): every file under lib/usfx (in its domain folder, at any depth) and bin/usfx reach
# another module's knowledge through its procs (usfx::cells::role, usfx::cells::plan,
# usfx::charlib::rail_tol_v, ...), never through `$::usfx::NS::name`, `set ::usfx::NS::name`
# or the like. usfx::config's own rule (the job dict is the only way to it) is
# tests/repo-structure.test's structure-config-1. Pure: reads the source only.
source [file join [file dirname [info script]] common.tcl]

# layering_files --
#   Purpose: the sources the rule covers: every .tcl file under dir (lib/usfx), at any
#            depth, and the command line (bin/usfx) when given.
#   Arguments: dir, extra (further files).
#   Result: sorted list of paths.
proc layering_files {dir {extra {}}} {
    set out {}
    set todo [list $dir]
    while {[llength $todo]} {
        set todo [lassign $todo d]
        foreach f [glob -nocomplain -directory $d -types f *.tcl] { lappend out $f }
        foreach s [glob -nocomplain -directory $d -types d *] { lappend todo $s }
    }
    return [lsort [concat $out $extra]]
}

# layering_namespace --
#   Purpose: the namespace a source text belongs to: that of its first `namespace eval`
#            (every lib file opens its module's), :: for a text with none (bin/usfx).
#   Result: a fully qualified namespace.
proc layering_namespace {text} {
    if {[regexp -line {^\s*namespace eval\s+(::\S+)} $text -> ns]} { return $ns }
    return ::
}

# layering_reads --
#   Purpose: the variable accesses of a source text that reach a namespace of Usfx other
#            than the text's own: `$::usfx::NS::name` (or `${...}`), and `::usfx::NS::name`
#            after set, lappend, append, incr, unset, info exists, variable, upvar (with
#            or without a level), array SUB or dict SUB, and `namespace upvar ::usfx::NS`.
#            Comment lines are skipped; a call of a proc (`[::usfx::NS::proc ...]`) is not
#            an access.
#   Arguments: name (the file's name, for the result), text.
#   Result: list of "name:LINE VARIABLE", in line order.
proc layering_reads {name text} {
    set own [layering_namespace $text]
    set bad {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        set vars {}
        # `namespace upvar NS` names a namespace, not a variable: read apart.
        regsub -all {namespace\s+upvar} $line namespace_upvar line
        foreach {- v} [regexp -all -inline {\$\{?(::usfx(?:::\w+)+)} $line] { lappend vars $v }
        foreach {- v} [regexp -all -inline {(?:^|[\s\[;\{])(?:set|lappend|append|incr|unset|info\s+exists|variable|upvar(?:\s+#?\d+)?|array\s+\w+|dict\s+\w+)\s+(::usfx(?:::\w+)+)} $line] {
            lappend vars $v
        }
        foreach {- ns} [regexp -all -inline {namespace_upvar\s+(::usfx(?:::\w+)*)} $line] {
            lappend vars ${ns}::*
        }
        foreach v $vars {
            set ns [namespace qualifiers $v]
            if {$ns ne $own} { lappend bad "$name:$n $v" }
        }
    }
    return $bad
}


test layering-1 {no file under lib/usfx (at any depth) nor bin/usfx reads or writes a variable of another module's namespace} -body {
    set files [layering_files [file join $::usfx_root lib usfx] [list [file join $::usfx_root bin usfx]]]
    set bad {}
    foreach f $files {
        set rel [string range $f [string length $::usfx_root/] end]
        lappend bad {*}[layering_reads $rel [readfile $f]]
    }
    list [expr {[llength $files] >= 30}] $bad
} -result {1 {}}

test layering-2 {the scan sees each kind of access to another module's variable, names its file and line, and passes the module's own variables, proc calls and comments} -body {
    set text {namespace eval ::usfx::flow {
    variable root .
}
proc ::usfx::flow::a {cell} {
    # $::usfx::study::roles in a comment is no access
    set r [dict get $::usfx::study::roles $cell]
    set s [::usfx::study::role $cell input]
    set t ${::usfx::charlib::rail_tol}
    set ::usfx::charlib::t0_ps 10
    if {[info exists ::usfx::seqchar::mpw_long_ps]} { lappend ::usfx::paper::columns x }
    upvar #0 ::usfx::lengths::step_um u
    namespace upvar ::usfx::study roles q
    dict set ::usfx::report::x k v
    set ::usfx::flow::stages {0 0}
    return [list $::usfx::flow::root $::usfx::root]
}}
    layering_reads flow.tcl $text
} -result {{flow.tcl:6 ::usfx::study::roles} {flow.tcl:8 ::usfx::charlib::rail_tol} {flow.tcl:9 ::usfx::charlib::t0_ps} {flow.tcl:10 ::usfx::seqchar::mpw_long_ps} {flow.tcl:10 ::usfx::paper::columns} {flow.tcl:11 ::usfx::lengths::step_um} {flow.tcl:12 ::usfx::study::*} {flow.tcl:13 ::usfx::report::x} {flow.tcl:15 ::usfx::root}}

test layering-3 {a text with no namespace of its own (bin/usfx) may read no module's variable; util's namespace ::usfx is a module too} -body {
    list [layering_namespace "set x 1\n"] \
        [layering_reads usfx "set a \[usfx::flow::cores\]\nputs \$::usfx::flow::root\n"] \
        [layering_reads util.tcl "namespace eval ::usfx {\n    variable root x\n}\nset y \$::usfx::root\nset z \$::usfx::kit::dir\n"]
} -result {:: {{usfx:2 ::usfx::flow::root}} {{util.tcl:5 ::usfx::kit::dir}}}

test layering-4 {the scan walks every folder under lib/usfx: a file two folders down is read, a file that is not .tcl is not} -setup {
    set d [file join [tcltest::temporaryDirectory] layering-tree]
    file delete -force $d
    file mkdir [file join $d char seq]
    foreach f {top.tcl char/cell.tcl char/seq/latch.tcl char/notes.txt} {
        set fh [open [file join $d $f] w]
        puts $fh "namespace eval ::usfx::[file rootname [file tail $f]] {}\nset x \$::usfx::study::roles"
        close $fh
    }
} -body {
    set bad {}
    foreach f [layering_files $d] {
        lappend bad {*}[layering_reads [string range $f [string length $d/] end] [readfile $f]]
    }
    set bad
} -cleanup {
    file delete -force $d
} -result {{char/cell.tcl:2 ::usfx::study::roles} {char/seq/latch.tcl:2 ::usfx::study::roles} {top.tcl:2 ::usfx::study::roles}}

# The accessors the modules read each other through return the owner's own values.
package require usfx::cells
package require usfx::study
package require usfx::charlib
package require usfx::seqchar
package require usfx::paper
package require usfx::lengths

test layering-accessors-1 {the accessors give the owner's values: a cell's pin roles, a plan's presence, the ramp start, the rail tolerance, the step count, the long pulse, the paper's columns, the length step} -body {
    list [usfx::cells::role lpflow_inputisolatch_1 input] [usfx::cells::role lpflow_inputisolatch_1 output] \
        [usfx::cells::role lpflow_inputisolatch_1 ties] [usfx::cells::role lpflow_isobufsrc_8 output] \
        [usfx::cells::has_plan lpflow_isobufsrc_1] [usfx::cells::has_plan inv_16] \
        [expr {[usfx::charlib::start_ps] == $::usfx::charlib::t0_ps}] \
        [expr {[usfx::charlib::rail_tol_v 1.8] == $::usfx::charlib::rail_tol * 1.8}] \
        [expr {[usfx::charlib::min_steps] == $::usfx::charlib::min_steps_per_transition}] \
        [expr {[usfx::seqchar::long_pulse_ps] == $::usfx::seqchar::mpw_long_ps}] \
        [expr {[usfx::paper::table_columns] eq $::usfx::paper::columns}] \
        [expr {[usfx::lengths::round_um] == $::usfx::lengths::step_um}]
} -result {D Q {SLEEP_B 1} X 1 0 1 1 1 1 1 1}

test layering-accessors-2 {usfx::cells::role refuses a cell without pin roles and a key that is no role, naming them} -body {
    set out {}
    foreach {c k} {lpflow_nosuch_1 input lpflow_isobufsrc_1 supply} {
        catch {usfx::cells::role $c $k} msg opts
        lappend out [dict get $opts -errorcode] $msg
    }
    set out
} -result {{USFX ARGS} {cell lpflow_nosuch_1: Usfx has no pin roles for it in a net deck} {USFX ARGS} {cell lpflow_isobufsrc_1: pin role: "supply" is not one of input, output, ties}}

cleanupTests
