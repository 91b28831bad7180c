# repo-words.test -- the files speak in Usfx's terms: no file says a person did something, no
# claim of a check stands where the check is not done in full, and every row of GAPS names
# the run that measured it. Read from the files git tracks (text files only: the
# samples, fixtures and cases are outputs and inputs, not prose).
source [file join [file dirname [info script]] common.tcl]

# The tracked prose and source files: list of repo-relative paths.
proc tracked {} {
    set out {}
    foreach f [split [string trim [exec git -C $::usfx_root ls-files]] \n] {
        if {[regexp {^(samples|tests/fixtures|tests/cases)/|\.(png|patch|gds|mag|spice|lib|spef|sdf|v)$} $f]} continue
        lappend out $f
    }
    return $out
}
# The phrases that say a person did something, and the claims that need a check done in
# full (README.md names what flow-independent.test replays instead).
set ::person_re {(?i)\m(by hand|hand-?made|someone|somebody|the user's|we|our|ourselves)\M|\mI (am|have|had|did|was|planted|ran|found|think|used|made|wrote|chose)\M}
set ::claim_re {(?i)\m(verified|every figure)\M}
# This file names the phrases it looks for; the runner's planted files are not prose.
set ::self {tests/repo-words.test}

# The lines of text that match re: list of "file:line: text".
proc matches {files re} {
    set out {}
    foreach f $files {
        if {$f in $::self} continue
        set n 0
        foreach line [split [readfile [file join $::usfx_root $f]] \n] {
            incr n
            if {[regexp $re $line]} { lappend out "$f:$n: [string trim $line]" }
        }
    }
    return $out
}

test words-person-1 {no tracked file says a person did something ("by hand", "hand-made", "someone", "the user's", we, our, I did)} -body {
    matches [tracked] $::person_re
} -result {}

test words-person-2 {the search sees each phrase: planted lines are found, line by line, and a plain line is not} -body {
    set f [file join [::tcltest::temporaryDirectory] words-planted.txt]
    set fh [open $f w]
    puts $fh "the victim's driver pin\nwaveforms made by hand\nhand-made curves\nuntil someone handles it\nthe user's limit\nwe ran it\nI planted a bug\nthe SPEF's kind I conn"
    close $fh
    set ::self {}
    set hits [lmap m [matches [list [file tail $f]] $::person_re] {lindex [split $m :] 1}]
    set ::self {tests/repo-words.test}
    set hits
} -setup {
    set keep $::usfx_root
    set ::usfx_root [::tcltest::temporaryDirectory]
} -cleanup {
    set ::usfx_root $keep
    file delete $f
} -result {2 3 4 5 6 7}

test words-claim-1 {"verified" and "every figure" stand nowhere in README.md and GAPS: they say which rows a replay covers} -body {
    matches {README.md GAPS} $::claim_re
} -result {}

test words-gaps-1 {every row of GAPS names the run that measured it: section 1 the full matrix or the CI sample, section 3 the CI sample or the full matrix, section 2 says what is not built} -body {
    set bad {}
    set sec 0
    foreach line [split [readfile [file join $::usfx_root GAPS]] \n] {
        if {[regexp {^## ([123])\.} $line -> sec]} continue
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set f [lmap x [split $line |] {string trim $x}]
        set m [lindex $f 3]
        switch -- $sec {
            1 { if {![regexp {^(full matrix|CI sample)\M} $m]} { lappend bad [lindex $f 0] } }
            2 { if {![string match "not built*" $m]} { lappend bad [lindex $f 0] } }
            3 { if {![regexp {\m(CI sample|full matrix)\M} $m]} { lappend bad [lindex $f 0] } }
            default { lappend bad "outside a section: [lindex $f 0]" }
        }
    }
    set bad
} -result {}

test words-readme-1 {every time README.md gives in minutes names the commit it was measured at} -body {
    set text [regsub -all {\s+} [readfile [file join $::usfx_root README.md]] { }]
    set bad {}
    foreach s [regexp -all -inline {[^;.]*\m[0-9.]+ minutes\M[^;]*} $text] {
        if {[regexp {within 40 minutes|hard limit|budget} $s]} continue
        if {![regexp {\m[0-9a-f]{7}\M} $s]} { lappend bad [string trim $s] }
    }
    set bad
} -result {}

test words-fixtures-1 {every file taken from elsewhere sits in tests/fixtures and says on its first line that it was taken, and from where; none sits in tests/cases} -body {
    set bad {}
    foreach f [split [string trim [exec git -C $::usfx_root ls-files tests/fixtures tests/cases]] \n] {
        set fh [open [file join $::usfx_root $f]]
        set first [gets $fh]
        close $fh
        set taken [regexp {\mTaken from\M} $first]
        if {[string match tests/fixtures/* $f] && !($taken && [regexp {\mfrom \S} $first])} { lappend bad "$f: first line does not say where it was taken from" }
        if {[string match tests/cases/* $f] && ($taken || [regexp {from the kit's} $first])} { lappend bad "$f: taken from elsewhere, in tests/cases" }
    }
    set bad
} -result {}

cleanupTests
