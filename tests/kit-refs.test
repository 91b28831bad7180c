# kit-refs.test -- the reference documents read when Usfx runs (usfx::refs): a document found
# by its title, a table by its section's title, and every way a planted copy of the kit's
# "Parasitic Layout Extraction" can lack what usfx::wire::reference reads (the folder, the
# document, a section, its table, a row, a column, a number) failing with one {USFX REF}
# line that names it. No file name of a reference is written here: the planted copy is
# made from whatever file of ../shared/references has that title.
source [file join [file dirname [info script]] common.tcl]
package require usfx::refs
package require usfx::wire

set ::refs_title "Parasitic Layout Extraction"
set ::refs_planted {}

# A copy of the folder that holds the document titled title, in a fresh scratch folder,
# with edit (a script run with the variables doc, the copy's document path, and dir, its
# folder) applied. Result: the scratch references folder.
proc refs_plant {name edit} {
    set src [file dirname [usfx::refs::find $::refs_title]]
    set root [file join [::tcltest::temporaryDirectory] refs-$name]
    file delete -force $root
    file mkdir $root
    set dir [file join $root [file tail $src]]
    file copy $src $dir
    set doc [file join $dir [file tail [usfx::refs::find $::refs_title]]]
    apply [list {doc dir} $edit] $doc $dir
    lappend ::refs_planted $root
    return $root
}
# The table file a section names (as the document writes it), in the copy's folder.
proc refs_table_file {doc section} {
    foreach {t body} [usfx::refs::Sections [readfile $doc]] {
        if {$t ne $section} continue
        foreach line $body {
            if {[regexp {^\s+:file:\s*(\S+)} $line -> f]} {
                return [file join [file dirname $doc] [file tail $f]]
            }
        }
    }
    error "no table in section $section"
}
# Run script with the references read from dir; result: the error code and message, or
# "ok VALUE".
proc refs_with {dir script} {
    usfx::refs::use $dir
    set rc [catch {uplevel 1 $script} msg opts]
    usfx::refs::use ""
    if {$rc} { return [list [dict get $opts -errorcode] $msg] }
    return [list ok $msg]
}

test refs-find-1 {the kit's extraction document is found by its title; an unknown title fails naming it} -body {
    set path [usfx::refs::find $::refs_title]
    list [usfx::refs::Title $path] [catch {usfx::refs::find "No Such Document"} msg opts] \
        [dict get $opts -errorcode] $msg
} -result {{Parasitic Layout Extraction} 1 {USFX REF} {references: no document titled "No Such Document" in ../shared/references}}

test refs-find-2 {the paper is read by its title too} -body {
    package require usfx::paper
    usfx::refs::Title [usfx::refs::find $::usfx::paper::title]
    string range [string trim [usfx::paper::document]] 0 58
} -result {On Switch Factor Based Analysis of Coupled RC Interconnects}

test refs-value-1 {values as the document writes them, with their citation: one per table the wire reads} -body {
    set ref [usfx::wire::reference met2 poly]
    list [dict get $ref sheet_mohm_sq] [dict get $ref area_af_um2] [dict get $ref fringe_af_um] \
        [dict get $ref fringe_source]
} -result {125 24.4968 41.222 {"Parasitic Layout Extraction", section "Basic Capacitance - Fringe Downward", row "Metal2", column "Poly", aF/um per edge}}

test refs-value-2 {the reference values of every layer over every layer beneath are the tables' cells, read by a separate path} -body {
    set doc [usfx::refs::find $::refs_title]
    set bad {}
    set n 0
    foreach {what section} {sheet "Resistance Values" area "Basic Capacitance - Parallel" fringe "Basic Capacitance - Fringe Downward"} {
        set lines [split [string trim [readfile [refs_table_file $doc $section]]] \n]
        set cols [split [lindex $lines 0] \t]
        foreach l [lrange $lines 1 end] {
            set cells [split $l \t]
            foreach c [lrange $cols 1 end] v [lrange $cells 1 end] {
                dict set cell($what) [lindex $cells 0] $c $v
            }
        }
    }
    set names {poly Poly li1 {Local interconnect} met1 Metal1 met2 Metal2 met3 Metal3 met4 Metal4 met5 Metal5}
    foreach layer [usfx::wire::layers] {
        foreach under [usfx::wire::layers $layer] {
            set up [dict get $names $layer]
            set lo [dict get $names $under]
            set ref [usfx::wire::reference $layer $under]
            foreach {key want} [list sheet_mohm_sq [dict get $cell(sheet) $up "Resistivity (mohms/sq)"] \
                    area_af_um2 [dict get $cell(area) $lo $up] fringe_af_um [dict get $cell(fringe) $up $lo]] {
                if {[dict get $ref $key] ne $want} { lappend bad "$layer/$under $key [dict get $ref $key] != $want" }
            }
            incr n
        }
    }
    list $n $bad
} -result {21 {}}

test refs-missing-1 {no references folder: the wire's reference values fail naming the folder} -body {
    refs_with [file join [::tcltest::temporaryDirectory] refs-none] { usfx::wire::reference met2 poly }
} -result {{USFX REF} {references: "Parasitic Layout Extraction": the folder of the references ../shared/references is not there}}

test refs-missing-2 {the document is not in the folder (its title changed)} -body {
    set d [refs_plant retitled {
        write_text $doc [string map {"Parasitic Layout Extraction" "Parasitic Extraction"} [readfile $doc]]
    }]
    refs_with $d { usfx::wire::reference met2 poly }
} -result {{USFX REF} {references: no document titled "Parasitic Layout Extraction" in ../shared/references}}

test refs-missing-3 {a section renamed} -body {
    set d [refs_plant section {
        write_text $doc [string map {"Basic Capacitance - Parallel\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~" "Parallel\n~~~~~~~~"} [readfile $doc]]
    }]
    refs_with $d { usfx::wire::reference met2 poly }
} -result {{USFX REF} {references: "Parasitic Layout Extraction", section "Basic Capacitance - Parallel": no such section}}

test refs-missing-4 {a section's table file removed} -body {
    set d [refs_plant nofile {
        file delete [refs_table_file $doc "Basic Capacitance - Fringe Downward"]
    }]
    lindex [refs_with $d { usfx::wire::reference met2 poly }] 1
} -match regexp -result {^references: "Parasitic Layout Extraction", section "Basic Capacitance - Fringe Downward": its table \(\S+\) is not beside the document$}

test refs-missing-5 {a row removed: the layer it names fails, another layer still reads} -body {
    set d [refs_plant norow {
        set f [refs_table_file $doc "Resistance Values"]
        write_text $f [regsub -line {^Metal2\t.*\n} [readfile $f] ""]
    }]
    list [refs_with $d { usfx::wire::reference met2 poly }] \
        [lindex [refs_with $d { dict get [usfx::wire::reference met3 poly] sheet_mohm_sq }] 0]
} -result {{{USFX REF} {references: "Parasitic Layout Extraction", section "Resistance Values", row "Metal2", column "Resistivity (mohms/sq)": no such row}} ok}

test refs-missing-6 {a column renamed} -body {
    set d [refs_plant nocol {
        set f [refs_table_file $doc "Basic Capacitance - Parallel"]
        set t [readfile $f]
        set head [lindex [split $t \n] 0]
        write_text $f [string map [list $head [string map {Metal2 Metal-2} $head]] $t]
    }]
    refs_with $d { usfx::wire::reference met2 poly }
} -result {{USFX REF} {references: "Parasitic Layout Extraction", section "Basic Capacitance - Parallel", row "Poly", column "Metal2": no such column}}

test refs-garbled-1 {a cell that is not a number, and an empty cell, fail naming row and column} -body {
    set d [refs_plant garbled {
        set f [refs_table_file $doc "Basic Capacitance - Fringe Downward"]
        set t [readfile $f]
        set t [regsub -line {^(Metal2\t)[0-9.]+} $t "\\1forty-one"]
        write_text $f [regsub -line {^(Metal3\t)[0-9.]+} $t "\\1"]
    }]
    list [refs_with $d { usfx::wire::reference met2 poly }] [refs_with $d { usfx::wire::reference met3 poly }]
} -result {{{USFX REF} {references: "Parasitic Layout Extraction", section "Basic Capacitance - Fringe Downward", row "Metal2", column "Poly": "forty-one" is not a number (aF/um per edge)}} {{USFX REF} {references: "Parasitic Layout Extraction", section "Basic Capacitance - Fringe Downward", row "Metal3", column "Poly": "" is not a number (aF/um per edge)}}}

test refs-garbled-2 {a table row with more cells than its header, and a row twice} -body {
    list [catch {usfx::refs::ParseTable "a\tb\nx\t1\t2\n" \t T} m1] $m1 \
        [catch {usfx::refs::ParseTable "a\tb\nx\t1\nx\t2\n" \t T} m2] $m2
} -result {1 {T: line 2 has 3 cells, the header 2} 1 {T: row "x" twice}}

test refs-sections-1 {sections: titles under =, - and ~ lines, bodies up to the next title; a short underline is not a title} -body {
    set s [usfx::refs::Sections "Doc\n===\nintro\nA b\n---\none\ntwo\nLong title\n~~~\nC\n~\nthree\n"]
    lmap {t b} $s { list $t [join $b |] }
} -result {{Doc intro} {{A b} {one|two|Long title|~~~}} {C three|}}

foreach d $::refs_planted { file delete -force $d }
cleanupTests
