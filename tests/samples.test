# samples.test -- a fresh main job writes what samples/ holds: the same text, numbers within
# a small tolerance (the writers' formats are fixed; ngspice runs are deterministic on one
# machine, a few digits may move on another). A regression shows here first.
source [file join [file dirname [info script]] common.tcl]

set J [::job]
proc readfile {path} { set fh [open $path]; set t [read $fh]; close $fh; return $t }

# samecontent --
#   Compare two texts token by token: numbers within rel 1e-3 (or abs 0.01), other tokens
#   exactly. Result: "" or the first difference.
proc samecontent {a b} {
    set re {[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?|[^-+0-9.\s]+|\S}
    set ta [regexp -all -inline $re $a]
    set tb [regexp -all -inline $re $b]
    if {[llength $ta] != [llength $tb]} { return "token count [llength $ta] != [llength $tb]" }
    set i 0
    foreach x $ta y $tb {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {abs($x - $y) > max(0.01, 1e-3 * abs($y))} { return "token $i: $x != $y" }
        } elseif {$x ne $y} {
            return "token $i: \"$x\" != \"$y\""
        }
        incr i
    }
    return ""
}

foreach name {usfx_sky130_fd_sc_hd__tt_025C_1v80.lib usfx_pin_nets.v usfx_pin_nets_max.spef
              usfx_pin_nets_min.spef usfx_pin_nets.sdf points.csv report.txt} {
    test samples-$name "a fresh run writes samples/$name again" -body {
        samecontent [readfile [file join [dict get $J out] $name]] \
            [readfile [file join $::usfx_root samples $name]]
    } -result {}
}

test samples-compare-1 {the comparison sees a changed number and a changed word} -body {
    list [samecontent "a 1.000 b" "a 1.000 b"] [samecontent "a 100.2 b" "a 100.0 b"] \
        [samecontent "a 1.000 c" "a 1.000 b"] [samecontent "x 20.009" "x 20.0"]
} -result {{} {token 1: 100.2 != 100.0} {token 2: "c" != "b"} {}}
cleanupTests
