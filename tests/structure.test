# structure.test -- rules of the code's shape that the issues set, checked on the source:
# the job dict is the only way to the configuration, the view rule lives in one place,
# `usfx point` goes through the study's stages, and a point has one vocabulary.
source [file join [file dirname [info script]] common.tcl]
package require usfx::study
package require usfx::report
package require usfx::point

proc readfile {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }
# The procs of a source text: dict name -> body text (a proc runs to the next line that
# starts with "proc " or the end).
proc procs_of {text} {
    set out [dict create]
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^proc (\S+)} $line -> n]} { set name $n }
        if {$name ne ""} { dict append out $name "$line\n" }
    }
    return $out
}
set ::sources [lsort [glob [file join $::usfx_root lib usfx *.tcl]]]
lappend ::sources [file join $::usfx_root bin usfx]

test structure-config-1 {no module but config.tcl reads usfx::config's variables: they reach the stages in the job dict} -body {
    set bad {}
    foreach f $::sources {
        if {[file tail $f] eq "config.tcl"} continue
        set n 0
        foreach line [split [readfile $f] \n] {
            incr n
            if {[regexp {^\s*#} $line]} continue
            foreach {- name} [regexp -all -inline {::usfx::config::([A-Za-z_]+)} $line] {
                if {$name in {job sample corner validate}} continue
                lappend bad "[file tail $f]:$n $name"
            }
        }
    }
    set bad
} -result {}

test structure-view-1 {the view rule in one place: only classify picks a coupled point's crossing; delay_last_ps is only measured (the study's runs and the paper's)} -body {
    set bad {}
    foreach f $::sources {
        dict for {name body} [procs_of [readfile $f]] {
            set code [join [lmap l [split $body \n] {expr {[regexp {^\s*#} $l] ? [continue] : $l}}] \n]
            if {[string match *delay_last_ps* $code] && $name ni {::usfx::study::measure_point ::usfx::paper::measure}} {
                lappend bad "$name uses delay_last_ps"
            }
            if {[regexp {delay_\[rule} $code] && $name ne "::usfx::study::classify"} {
                lappend bad "$name picks a crossing"
            }
            if {[regexp {extreme\]|rule \S+ \S+ extreme} $code]
                && $name ni {::usfx::study::beyond ::usfx::study::fit}} {
                lappend bad "$name picks an extreme"
            }
        }
    }
    set bad
} -result {}

test structure-view-2 {the rule is the spec's: max delay = last crossing, min delay = first} -body {
    set j [usfx::config::job]
    list [usfx::study::rule $j setup crossing] [usfx::study::rule $j setup extreme] \
        [usfx::study::rule $j hold crossing] [usfx::study::rule $j hold extreme] \
        [dict get $j measure max_delay_crossing] [dict get $j measure min_delay_crossing]
} -result {last max first min last first}

test structure-point-1 {usfx point goes through the study's stages, not its own copy of the exact factor} -body {
    set body [dict get [procs_of [readfile [file join $::usfx_root lib usfx point.tcl]]] ::usfx::point::run]
    list [regexp {ramp::factor} $body] [regexp {study::simulate} $body] [regexp {study::reduce} $body] \
        [regexp {study::exact_factor} $body]
} -result {0 1 1 1}

test structure-vocabulary-1 {one vocabulary: a point's keys are points.csv's columns and the net deck's swept parameters} -body {
    set keys [lmap k $usfx::study::point_keys {expr {$k in {mode sf} ? [continue] : $k}}]
    set cols [dict keys $usfx::report::columns]
    list [lmap k $keys {expr {$k in $cols ? [continue] : $k}}] \
        [lmap k $usfx::study::sweep_keys {expr {$k in $keys ? [continue] : $k}}] \
        [lmap k $keys {expr {$k in [dict keys $usfx::point::columns] ? [continue] : $k}}]
} -result {{} {} {}}

cleanupTests
