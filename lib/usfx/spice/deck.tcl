# deck.tcl -- SPICE deck templates with named placeholders.
#
# A template is a file in decks/ with placeholders {{NAME}} (capital letters, digits, _).
# Expansion fills every placeholder from a dict; a placeholder left without a value, or a
# value that names no placeholder, is an error naming the deck and the placeholder.

package require usfx::util

namespace eval ::usfx::deck {
    variable dir [file normalize [file join [file dirname [info script]] .. .. .. decks]]
}

# usfx::deck::read --
#   Purpose: read a template from decks/.
#   Arguments: name (file name in decks/, e.g. net.sp.tpl).
#   Result: the template text; {USFX DECK} if there is no such template.
proc ::usfx::deck::read {name} {
    variable dir
    set path [file join $dir $name]
    if {![file exists $path]} {
        ::usfx::fail DECK "deck $name: no such template in decks/"
    }
    set fh [open $path]
    set text [::read $fh]
    close $fh
    return $text
}

# usfx::deck::placeholders --
#   Purpose: the placeholder names of a template text, sorted, unique. Pure.
proc ::usfx::deck::placeholders {text} {
    set names {}
    foreach {- name} [regexp -all -inline {\{\{([A-Z0-9_]+)\}\}} $text] {
        lappend names $name
    }
    return [lsort -unique $names]
}

# usfx::deck::expand --
#   Purpose: fill a template. Pure.
#   Arguments: name (deck name for messages), text (template), values (dict NAME -> text).
#   Result: the expanded text. Errors {USFX DECK}: a placeholder without a value, a value
#           for no placeholder, or text left that still looks like a placeholder.
proc ::usfx::deck::expand {name text values} {
    set want [::usfx::deck::placeholders $text]
    foreach key $want {
        if {![dict exists $values $key]} {
            ::usfx::fail DECK "deck $name: placeholder {{$key}} has no value"
        }
    }
    foreach key [lsort [dict keys $values]] {
        if {$key ni $want} {
            ::usfx::fail DECK "deck $name: value $key names no placeholder"
        }
    }
    set map {}
    dict for {key value} $values { lappend map "{{$key}}" $value }
    set out [string map $map $text]
    if {[regexp {\{\{[^{}]*\}\}} $out left]} {
        ::usfx::fail DECK "deck $name: unexpanded placeholder $left"
    }
    return $out
}

package provide usfx::deck 0.1
