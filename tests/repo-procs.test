# repo-procs.test -- procs short enough to read at once (issue 26, step 4): no proc of lib/usfx
# (every file, any depth) over 80 lines, but those on an explicit allow-list of procs still
# being split, which can only shrink.
source [file join [file dirname [info script]] common.tcl]

# The limit the issue sets (issue 26, step 4; not a figure of ../shared/spec/usfx.spec).
set ::proc_limit 80

# Procs allowed over the limit: file (under lib/usfx) -> proc -> reason. It is empty: every
# proc of issue 26's list was split (steps 2 and 4). An entry names one proc in one file:
# the same name over the limit in another file is not allowed. procs-length-2 fails for an
# entry no longer over the limit, so the list only shrinks.
set ::long_allowed {}

# A synthetic allow-list for the planted trees: one proc allowed in one file.
set ::planted_allowed {
    char/seqchar.tcl {
        ::usfx::seqchar::latch {a synthetic entry: allowed in char/seqchar.tcl only}
    }
}

# ::proc_lengths --
#   Purpose: every proc of a tree's lib/usfx (::lib_sources: every .tcl file, any depth)
#            with its length: a proc runs from its line "proc NAME ..." (at any indent,
#            inside a namespace eval too) to the line that closes its command (Tcl's own
#            info complete), both counted; a comment before it is not.
#   Arguments: root (the project's root, or a tree of its layout).
#   Result: list of {file name line lines}, file relative to lib/usfx. An error naming the
#           file and line for a proc that never closes, and an error for a tree with no
#           .tcl file or no proc (an empty scan is never a pass).
proc ::proc_lengths {root} {
    set base [file join $root lib usfx]
    set files [::lib_sources $root]
    if {![llength $files]} { error "proc_lengths: no .tcl file under $base" }
    set out {}
    foreach f $files {
        set rel [string range $f [string length $base/] end]
        set fh [open $f]
        set lines [split [read $fh] \n]
        close $fh
        set n [llength $lines]
        for {set i 0} {$i < $n} {incr i} {
            if {![regexp {^\s*proc\s+(\S+)} [lindex $lines $i] -> name]} continue
            set cmd [lindex $lines $i]
            set j $i
            while {![info complete $cmd\n]} {
                incr j
                if {$j >= $n} { error "proc_lengths: $rel:[expr {$i + 1}]: proc $name never closes" }
                append cmd \n[lindex $lines $j]
            }
            lappend out [list $rel $name [expr {$i + 1}] [expr {$j - $i + 1}]]
            set i $j
        }
    }
    if {![llength $out]} { error "proc_lengths: no proc under $base" }
    return $out
}

# ::long_procs --
#   Purpose: the procs over the limit that the allow-list does not name (in their file).
#   Arguments: root, limit (lines), allowed (file -> proc -> reason).
#   Result: list of "FILE:LINE NAME: N lines (limit L)".
proc ::long_procs {root limit allowed} {
    set out {}
    foreach p [::proc_lengths $root] {
        lassign $p rel name line len
        if {$len <= $limit || [dict exists $allowed $rel $name]} continue
        lappend out "$rel:$line $name: $len lines (limit $limit)"
    }
    return $out
}

# ::stale_allowed --
#   Purpose: the allow-list's entries that no longer need to be there: the proc is not in
#            its file any more, or not over the limit.
#   Arguments: root, limit, allowed (as ::long_procs).
#   Result: list of "FILE NAME: ..." (what to take off the list).
proc ::stale_allowed {root limit allowed} {
    set len [dict create]
    foreach p [::proc_lengths $root] {
        lassign $p rel name line n
        dict set len $rel $name $n
    }
    set out {}
    dict for {rel procs} $allowed {
        dict for {name why} $procs {
            if {![dict exists $len $rel $name]} {
                lappend out "$rel $name: not in the file: take it off the list"
            } elseif {[dict get $len $rel $name] <= $limit} {
                lappend out "$rel $name: [dict get $len $rel $name] lines, within $limit: take it off the list"
            }
        }
    }
    return $out
}

# ::proc_text --
#   Purpose: a synthetic proc of exactly n lines (its proc line and closing brace
#            counted), each body line a plain set, indented by pre.
#   Arguments: name, n (>= 2), pre (the indent, "" at the top level).
#   Result: the text, with a comment line before it and a newline after.
proc ::proc_text {name n {pre ""}} {
    set t "$pre# $name -- synthetic, [expr {$n}] lines.\n$pre[list proc $name {} ] \{\n"
    for {set i 2} {$i < $n} {incr i} { append t "$pre    set x$i \{$i\}\n" }
    return "$t$pre\}\n"
}

# ::planted_tree --
#   Purpose: a copy of the project's lib/usfx in a fresh folder with files added or
#            appended to (a planted case).
#   Arguments: name (the folder under the tests' temporary folder), plants (list of
#              {file text}: file under lib/usfx, any depth; text appended, the file made
#              with its folders when not there).
#   Result: the copy's root.
proc ::planted_tree {name plants} {
    set root [file join [temporaryDirectory] $name]
    file delete -force $root
    file mkdir [file join $root lib]
    file copy [file join $::usfx_root lib usfx] [file join $root lib usfx]
    foreach {rel text} $plants {
        set f [file join $root lib usfx $rel]
        file mkdir [file dirname $f]
        set fh [open $f a]
        puts -nonewline $fh $text
        close $fh
    }
    return $root
}

test procs-length-1 {no proc of lib/usfx (every file, any depth) is over 80 lines, but the allow-list's (each in its file)} -body {
    ::long_procs $::usfx_root $::proc_limit $::long_allowed
} -result {}

test procs-length-2 {the allow-list only shrinks: each entry is still in its file and still over 80 lines (an entry that is not is named, to be taken off)} -body {
    ::stale_allowed $::usfx_root $::proc_limit $::long_allowed
} -result {}

test procs-length-3 {planted long procs in a copy of lib/usfx are named by file, line and length: 81 lines (just past) at the top level two folders deep, and inside a namespace eval in report/report.tcl; an allowed name in a file the list does not give it; 80 lines (just inside) passes} -cleanup {
    file delete -force [file join [temporaryDirectory] procs-planted]
} -body {
    set root [::planted_tree procs-planted [list \
        report/report.tcl "\nnamespace eval ::usfx::report {\n[::proc_text ::usfx::report::planted_nested 81 {    }]}\n" \
        models/deep/er/planted.tcl "[::proc_text ::usfx::planted_top 81]\n[::proc_text ::usfx::planted_inside 80]\n[::proc_text ::usfx::seqchar::latch 81]"]]
    set bad [::long_procs $root $::proc_limit $::planted_allowed]
    lmap b $bad {regsub {:[0-9]+ } $b {:N }}
} -result {{models/deep/er/planted.tcl:N ::usfx::planted_top: 81 lines (limit 80)} {models/deep/er/planted.tcl:N ::usfx::seqchar::latch: 81 lines (limit 80)} {report/report.tcl:N ::usfx::report::planted_nested: 81 lines (limit 80)}}

test procs-length-4 {the length counts the proc line to its closing brace, at the line the proc starts: a synthetic tree of 3, 80 and 81 lines after a 1-line proc} -cleanup {
    file delete -force [file join [temporaryDirectory] procs-count]
} -body {
    set root [file join [temporaryDirectory] procs-count]
    file delete -force $root
    file mkdir [file join $root lib usfx sub]
    set fh [open [file join $root lib usfx sub a.tcl] w]
    puts -nonewline $fh "proc ::one {} {}\n[::proc_text ::three 3][::proc_text ::eighty 80 {  }][::proc_text ::eightyone 81]"
    close $fh
    list [::proc_lengths $root] [::long_procs $root $::proc_limit {}]
} -result {{{sub/a.tcl ::one 1 1} {sub/a.tcl ::three 3 3} {sub/a.tcl ::eighty 7 80} {sub/a.tcl ::eightyone 88 81}} {{sub/a.tcl:88 ::eightyone: 81 lines (limit 80)}}}

test procs-length-5 {a stale allow-list entry is named: a proc split under the limit, a proc gone, an entry for a file that is not there} -body {
    set allowed [dict merge $::long_allowed {
        report/report.tcl {::usfx::report::report_text {split}}
        models/spef.tcl {::usfx::spef::gone {gone}}
        nowhere.tcl {::usfx::nowhere {no file}}
    }]
    regsub -all {[0-9]+ lines} [::stale_allowed $::usfx_root $::proc_limit $allowed] {N lines}
} -result {{report/report.tcl ::usfx::report::report_text: N lines, within 80: take it off the list} {models/spef.tcl ::usfx::spef::gone: not in the file: take it off the list} {nowhere.tcl ::usfx::nowhere: not in the file: take it off the list}}

test procs-length-6 {garbled or missing input is an error, never a pass: a proc that never closes (named by file and line), a tree with no .tcl file, a tree with .tcl files and no proc} -cleanup {
    file delete -force [file join [temporaryDirectory] procs-bad]
} -body {
    set root [file join [temporaryDirectory] procs-bad]
    set out {}
    file delete -force $root
    file mkdir [file join $root lib usfx core]
    set fh [open [file join $root lib usfx core open.tcl] w]
    puts $fh "# a file\nproc ::fine {} { return 1 }\nproc ::open_ended {x} \{\n    set y \{\n    return \$y\n\}"
    close $fh
    lappend out [list [catch {::long_procs $root $::proc_limit {}} msg] $msg]
    file delete -force [file join $root lib usfx core open.tcl]
    lappend out [list [catch {::proc_lengths $root} msg] [string match "proc_lengths: no .tcl file under *" $msg]]
    set fh [open [file join $root lib usfx core empty.tcl] w]
    puts $fh "# no proc here\nset x 1"
    close $fh
    lappend out [list [catch {::proc_lengths $root} msg] [string match "proc_lengths: no proc under *" $msg]]
} -result {{1 {proc_lengths: core/open.tcl:3: proc ::open_ended never closes}} {1 1} {1 1}}

cleanupTests
