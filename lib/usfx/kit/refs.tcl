# refs.tcl -- the reference documents beside the project (../shared/references), read when
# Usfx runs: a document is found by its title (its first non-blank line, as the references'
# index gives it), a table by the title of the document's section that holds it. No file
# name of a reference is written in Usfx's code; a value used from a reference is read here
# every time, never retyped.
#
# Errors: {USFX REF} naming the document, its section, row and column, whichever is missing.

package require usfx::util

namespace eval ::usfx::refs {
    # The folder of the references: ../shared/references beside the project. A test points
    # it at a planted copy (usfx::refs::use).
    variable home [file normalize [file join [file dirname [info script]] .. .. .. .. shared references]]
    variable dir $home
    # Cache: document title -> path; {title section} -> table dict.
    variable found {}
    variable tables {}
}

# usfx::refs::use --
#   Purpose: read the references from another folder (a test's planted copy), or from
#            ../shared/references again when dir is "". Clears what was read before.
#   Arguments: dir (folder, or "").
#   Result: the folder now used.
proc ::usfx::refs::use {dir} {
    variable home
    set ::usfx::refs::found {}
    set ::usfx::refs::tables {}
    set ::usfx::refs::dir [expr {$dir eq "" ? $home : [file normalize $dir]}]
}

# usfx::refs::Title --
#   Purpose: a document's title: its first non-blank line, trimmed. Pure on the text.
#   Arguments: path.
#   Result: the title, or "" when the file cannot be read or is empty.
proc ::usfx::refs::Title {path} {
    if {[catch {open $path} fh]} { return "" }
    set title ""
    while {[gets $fh line] >= 0} {
        if {[string trim $line] ne ""} { set title [string trim $line]; break }
    }
    close $fh
    return $title
}

# usfx::refs::find --
#   Purpose: the path of the reference document whose title is title (files directly in
#            the references folder or one folder below it).
#   Arguments: title.
#   Result: path; {USFX REF} when the folder or the document is not there, or when two
#           documents have that title.
proc ::usfx::refs::find {title} {
    variable dir
    variable found
    if {[dict exists $found $title]} { return [dict get $found $title] }
    if {![file isdirectory $dir]} {
        ::usfx::fail REF "references: \"$title\": the folder of the references ../shared/references is not there"
    }
    set hits {}
    foreach path [lsort [concat [glob -nocomplain -types f -directory $dir *] \
                              [glob -nocomplain -types f -directory $dir */*]]] {
        if {[Title $path] eq $title} { lappend hits $path }
    }
    if {[llength $hits] == 0} {
        ::usfx::fail REF "references: no document titled \"$title\" in ../shared/references"
    }
    if {[llength $hits] > 1} {
        ::usfx::fail REF "references: [llength $hits] documents titled \"$title\" in ../shared/references"
    }
    dict set found $title [lindex $hits 0]
    return [lindex $hits 0]
}

# usfx::refs::text --
#   Purpose: the whole text of the document titled title.
#   Arguments: title.
#   Result: text.
proc ::usfx::refs::text {title} {
    set path [find $title]
    set fh [open $path]
    set t [read $fh]
    close $fh
    return $t
}

# usfx::refs::Sections --
#   Purpose: the sections of a reStructuredText document: each title (a line underlined by
#            a line of one repeated punctuation character at least as long) and the lines
#            of its body, up to the next title. Pure.
#   Arguments: text.
#   Result: list of title, body lines, title, body lines, ... (a title may repeat).
proc ::usfx::refs::Sections {text} {
    set lines [split [string map [list \r ""] $text] \n]
    set out {}
    set title ""
    set body {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        set next [lindex $lines [expr {$i + 1}]]
        if {[string trim $line] ne "" && [regexp {^([=\-~^"'`#*+])\1*$} $next] \
                && [string length $next] >= [string length [string trimright $line]]} {
            if {$title ne ""} { lappend out $title $body }
            set title [string trim $line]
            set body {}
            incr i
            continue
        }
        lappend body $line
    }
    if {$title ne ""} { lappend out $title $body }
    return $out
}

# usfx::refs::ParseTable --
#   Purpose: a delimited table (tab or comma) with one header row and the row names in its
#            first column. Pure.
#   Arguments: text, delim (a character), where (names the table in messages).
#   Result: dict corner (the header's first cell), columns (the header's other cells),
#           rows (row name -> dict column -> cell text; empty cells are kept as "").
#   Errors: {USFX REF} for an empty table, a row with more cells than the header, or a
#           repeated row name.
proc ::usfx::refs::ParseTable {text delim where} {
    set rows [lmap l [split [string map [list \r ""] $text] \n] {
        if {[string trim $l] eq ""} continue
        set l
    }]
    if {![llength $rows]} { ::usfx::fail REF "$where: the table is empty" }
    set head [split [lindex $rows 0] $delim]
    set cols [lrange $head 1 end]
    set body {}
    set n 1
    foreach l [lrange $rows 1 end] {
        incr n
        set cells [split $l $delim]
        if {[llength $cells] > [llength $head]} {
            ::usfx::fail REF "$where: line $n has [llength $cells] cells, the header [llength $head]"
        }
        set name [string trim [lindex $cells 0]]
        if {[dict exists $body $name]} { ::usfx::fail REF "$where: row \"$name\" twice" }
        set row {}
        foreach c $cols v [lrange $cells 1 end] {
            if {$c eq ""} continue
            dict set row [string trim $c] [string trim $v]
        }
        dict set body $name $row
    }
    return [dict create corner [string trim [lindex $head 0]] \
        columns [lmap c $cols {string trim $c}] rows $body]
}

# usfx::refs::table --
#   Purpose: the table of one section of a reStructuredText reference document: the
#            section's one csv-table directive, its :file: read beside the document (the
#            references keep the document's tables in its own folder) with its :delim:
#            (U+0009: tab; default comma).
#   Arguments: title (the document's), section (the section's title).
#   Result: dict as ParseTable gives, plus where ("TITLE, section SECTION").
#   Errors: {USFX REF} naming the document and section when the section, its table or the
#           table's file is missing.
proc ::usfx::refs::table {title section} {
    variable tables
    set key [list $title $section]
    if {[dict exists $tables $key]} { return [dict get $tables $key] }
    set where "\"$title\", section \"$section\""
    set path [find $title]
    set hits {}
    foreach {t body} [Sections [text $title]] {
        if {$t eq $section} { lappend hits $body }
    }
    if {[llength $hits] != 1} {
        ::usfx::fail REF "references: $where: [expr {[llength $hits] ? "[llength $hits] sections of that title" : "no such section"}]"
    }
    set file ""
    set delim ,
    set directives 0
    foreach line [lindex $hits 0] {
        if {[regexp {^\.\.\s+csv-table::} $line]} { incr directives }
        if {$directives == 1 && [regexp {^\s+:file:\s*(\S+)} $line -> f]} { set file $f }
        if {$directives == 1 && [regexp {^\s+:delim:\s*(\S+)} $line -> d]} {
            set delim [expr {$d eq "U+0009" || $d eq "tab" ? "\t" : $d}]
        }
    }
    if {$directives != 1 || $file eq ""} {
        ::usfx::fail REF "references: $where: [expr {$directives > 1 ? "$directives tables" : "no table with a :file:"}]"
    }
    # The references keep the document's tables beside it, without the docs' own folders.
    set tpath [file join [file dirname $path] [file tail $file]]
    if {[catch {open $tpath} fh]} {
        ::usfx::fail REF "references: $where: its table ([file tail $file]) is not beside the document"
    }
    set t [read $fh]
    close $fh
    set out [ParseTable $t $delim "references: $where"]
    dict set out where $where
    dict set tables $key $out
    return $out
}

# usfx::refs::value --
#   Purpose: one number of a table (from usfx::refs::table). Pure.
#   Arguments: tbl, row, column (names as the table writes them), unit (for messages).
#   Result: the cell's text (a number, as the document writes it).
#   Errors: {USFX REF} naming the document, section, row and column when the row or column
#           is missing or the cell is empty or not a number.
proc ::usfx::refs::value {tbl row column unit} {
    set where "references: [dict get $tbl where], row \"$row\", column \"$column\""
    if {![dict exists $tbl rows $row]} { ::usfx::fail REF "$where: no such row" }
    if {$column ni [dict get $tbl columns]} { ::usfx::fail REF "$where: no such column" }
    set v ""
    if {[dict exists $tbl rows $row $column]} { set v [dict get $tbl rows $row $column] }
    if {![string is double -strict $v]} {
        ::usfx::fail REF "$where: \"$v\" is not a number ($unit)"
    }
    return $v
}

# usfx::refs::source --
#   Purpose: the citation of one value: document title, section, row, column and unit. Pure.
#   Arguments: tbl, row, column, unit.
#   Result: one line of text.
proc ::usfx::refs::source {tbl row column unit} {
    return "[dict get $tbl where], row \"$row\", column \"$column\", $unit"
}

package provide usfx::refs 0.1
