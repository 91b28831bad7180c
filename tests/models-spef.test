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

# ---------------------------------------------------------------- the CI job's SPEFs written again
# The SPEF writer's caller (usfx::flow::net_models) on the CI job's saved result: no new
# simulation. The written files: the nets the job wrote (R written) with the left-out entries
# named in the headers (R left_out: the glitch entries added after the SPEFs were written name
# no SPEF, so net_models passes none of them on); the candidates: every net, nothing left out.

# ::spef_again --
#   Purpose: the SPEFs net_models writes from a result into a fresh folder, against the
#            job's own files of the same keys.
#   Arguments: R, which (written|candidates), theirs (dict spef_max|spef_min -> path: the
#              job's files).
#   Result: list, per view (max, min): {key same} (byte for byte), {key differs: line N ...}
#           (the first differing line), {key absent} (neither writes it) or {key only_ours} /
#           {key only_theirs}. A file of theirs that is not there is an error.
proc ::spef_again {R which theirs} {
    set dir [file join [temporaryDirectory] spef-again-$which]
    file delete -force $dir
    file mkdir $dir
    try {
        return [::spef_compare $R $which $theirs $dir]
    } finally {
        file delete -force $dir
    }
}

# ::spef_compare --
#   Purpose: ::spef_again's work: net_models into the folder dir, each view compared.
#   Arguments: R, which, theirs (as ::spef_again), dir (an empty folder; ::spef_again
#              deletes it after).
#   Result: as ::spef_again.
proc ::spef_compare {R which theirs dir} {
    if {$which eq "written"} {
        set ours [usfx::flow::net_models $dir $R [dict get $R written] [dict get $R left_out]]
    } else {
        set ours [usfx::flow::net_models $dir $R \
            [dict map {f spec} $::usfx::flow::net_files {dict get $R nets}] {}]
    }
    set out {}
    foreach key {spef_max spef_min} {
        set o [dict exists $ours $key]
        set t [dict exists $theirs $key]
        if {!$o && !$t} { lappend out [list $key absent]; continue }
        if {!$t} { lappend out [list $key only_ours]; continue }
        if {!$o} { lappend out [list $key only_theirs]; continue }
        set want [split [::sample_text [dict get $theirs $key]] \n]
        set got [split [::sample_text [dict get $ours $key]] \n]
        set d same
        for {set i 0} {$i < max([llength $want], [llength $got])} {incr i} {
            if {[lindex $want $i] ne [lindex $got $i] || ($i >= [llength $want]) != ($i >= [llength $got])} {
                set d "differs: line [expr {$i + 1}]: want {[lindex $want $i]} got {[lindex $got $i]}"
                break
            }
        }
        lappend out [list $key $d]
    }
    return $out
}

# ::spef_keys --
#   Purpose: the SPEF entries of a files dict (the job's files or candidates).
#   Arguments: files (dict KEY -> path).
#   Result: the dict's spef_* entries.
proc ::spef_keys {files} {
    return [dict filter $files key spef_*]
}

test spef-again-1 {the CI job's written SPEFs, written again from its result by the writer's caller, equal the job's files byte for byte, and the same views are written (at least one: an empty comparison is no pass)} -setup {
    package require usfx::flow
} -body {
    set J [::job]
    set r [::spef_again $J written [::spef_keys [dict get $J files]]]
    list [lmap x $r {expr {[lindex $x 1] in {same absent} ? [continue] : $x}}] \
        [expr {[llength [lsearch -all -index 1 $r same]] > 0}]
} -result {{} 1}

test spef-again-2 {the CI job's candidate SPEFs (every net, max and min, run/candidates) written again equal the job's byte for byte} -setup {
    package require usfx::flow
} -body {
    set J [::job]
    ::spef_again $J candidates [::spef_keys [dict get $J candidates]]
} -result {{spef_max same} {spef_min same}}

test spef-again-3 {the comparison sees one net's factor moved by 1e-3 of itself, up or down, for the job's first net and its last (the candidates' max view): the first line that differs is that net's *D_NET total} -setup {
    package require usfx::flow
} -body {
    set J [::job]
    set job [dict get $J job]
    set out {}
    set all [dict get $J nets]
    foreach net [list [lindex $all 0] [lindex $all end]] {
        lassign $net drv len topo
        set f [dict get $J study spef_factors $topo $drv $len max]
        foreach k {1e-3 -1e-3} {
            set R $J
            dict set R study spef_factors $topo $drv $len max [expr {$f * (1 + $k)}]
            set d [lindex [::spef_again $R candidates [::spef_keys [dict get $J candidates]]] 0 1]
            set name [dict get [usfx::flow::names $job $net] net]
            lappend out [expr {[string match "differs: line * want {\\*D_NET $name *} got {\\*D_NET $name *}" $d] ? "named" : $d}]
        }
    }
    set out
} -result {named named named named}

test spef-again-4 {a result without a key the writer reads is an error, never a file: topology_perunit, study, nets} -setup {
    package require usfx::flow
} -body {
    set out {}
    foreach key {topology_perunit study nets} {
        set R [::job]
        dict unset R $key
        lappend out [list $key [catch {::spef_again $R candidates [::spef_keys [dict get [::job] candidates]]} msg] \
            [string match *$key* $msg]]
    }
    set out
} -result {{topology_perunit 1 1} {study 1 1} {nets 1 1}}

test spef-again-5 {a file of the job's that is not there is an error, never a pass} -setup {
    package require usfx::flow
} -body {
    ::spef_again [::job] candidates [dict create spef_max [file join [temporaryDirectory] no-such.spef] \
        spef_min [file join [temporaryDirectory] no-such.spef]]
} -returnCodes error -match glob -result {couldn't open*no-such.spef*}

cleanupTests
