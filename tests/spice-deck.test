# spice-deck.test -- deck templates: placeholders, expansion and its errors, the net deck's
# placeholders against what usfx::study::context fills.
source [file join [file dirname [info script]] common.tcl]
package require usfx::deck
source [file join $::usfx_root tests cases net_context.tcl]

# The error code and message of a script that must fail.
proc deck_error {script} {
    if {![catch {uplevel 1 $script} msg opts]} { return "no error" }
    list [dict get $opts -errorcode] $msg
}

set ::deck_text "* {{TITLE}}\nR1 a b {{R_OHM}}\nC1 b 0 {{C_F}}\n* again {{TITLE}}\n"

# ---------------------------------------------------------------- placeholders

test deck-placeholders-1 {placeholders are listed sorted, once each} -body {
    usfx::deck::placeholders $::deck_text
} -result {C_F R_OHM TITLE}

test deck-placeholders-2 {only capitals, digits and _ make a placeholder; braces of SPICE
        expressions are not placeholders} -body {
    usfx::deck::placeholders "{r_seg} {{lower}} {{A-B}} {{X_1}} {{ SP }} {{2N}}"
} -result {2N X_1}

test deck-placeholders-3 {a text without placeholders} -body {
    usfx::deck::placeholders "R1 a b {r_ohm}\n"
} -result {}

# ---------------------------------------------------------------- expand

test deck-expand-1 {expand fills every occurrence} -body {
    usfx::deck::expand t.tpl $::deck_text {TITLE rc R_OHM 100 C_F 1e-15}
} -result "* rc\nR1 a b 100\nC1 b 0 1e-15\n* again rc\n"

test deck-expand-2 {a value may be several lines and keep SPICE braces} -body {
    usfx::deck::expand t.tpl "x\n{{BODY}}\ny" [dict create BODY ".param a={b*2}\n.param b=1"]
} -result "x\n.param a={b*2}\n.param b=1\ny"

test deck-expand-3 {a value is not expanded again (one pass)} -body {
    usfx::deck::expand t.tpl "{{A}} {{B}}" [dict create A "{{B}}" B 2]
} -returnCodes error -result {deck t.tpl: unexpanded placeholder {{B}}}

test deck-expand-4 {a placeholder without a value} -body {
    deck_error { usfx::deck::expand t.tpl $::deck_text {TITLE rc R_OHM 100} }
} -result {{USFX DECK} {deck t.tpl: placeholder {{C_F}} has no value}}

test deck-expand-5 {a value for no placeholder} -body {
    deck_error { usfx::deck::expand t.tpl $::deck_text {TITLE rc R_OHM 100 C_F 1 L_H 2} }
} -result {{USFX DECK} {deck t.tpl: value L_H names no placeholder}}

test deck-expand-6 {text left that looks like a placeholder (lower case)} -body {
    deck_error { usfx::deck::expand t.tpl "R1 a b {{R_OHM}} {{r_ohm}}" {R_OHM 1} }
} -result {{USFX DECK} {deck t.tpl: unexpanded placeholder {{r_ohm}}}}

test deck-expand-7 {a value that brings placeholder-like text} -body {
    deck_error { usfx::deck::expand t.tpl "R1 a b {{R_OHM}}" [dict create R_OHM "{{x}}"] }
} -result {{USFX DECK} {deck t.tpl: unexpanded placeholder {{x}}}}

test deck-expand-8 {a missing value is reported before an unused one} -body {
    usfx::deck::expand t.tpl "{{A}}" {B 1}
} -returnCodes error -result {deck t.tpl: placeholder {{A}} has no value}

# ---------------------------------------------------------------- read

test deck-read-1 {a template that is not there} -body {
    deck_error { usfx::deck::read no_such_deck.sp.tpl }
} -result {{USFX DECK} {deck no_such_deck.sp.tpl: no such template in decks/}}

test deck-read-2 {the net deck reads and has a .control section with {{CONTROL}}} -body {
    set text [usfx::deck::read net.sp.tpl]
    regexp {\n\.control\n\{\{CONTROL\}\}\n\.endc\n} $text
} -result 1

# ------------------------------------------- the net deck against usfx::study::context

test deck-net-1 {net.sp.tpl placeholders are exactly the context's values plus CONTROL} -body {
    set ctx [net_context]
    set have [usfx::deck::placeholders [usfx::deck::read net.sp.tpl]]
    set give [lsort [concat [dict keys [dict get $ctx values]] CONTROL]]
    list [expr {$have eq $give}] $have
} -result {1 {AGGRESSORS CC_FF_PER_UM CGA_FF_PER_UM CG_FF_PER_UM CONTROL CORNER INCLUDES INSTANCES MODELS_FILE R_OHM_PER_UM SEGMENTS SLEW_FULL_FACTOR TEMP_C TITLE VDD_V VIN_T50_PS WIRE}}

test deck-net-2 {the context's template is net.sp.tpl and expands with a control text} -body {
    set ctx [net_context]
    set text [usfx::deck::expand net.sp.tpl [dict get $ctx template] \
        [dict merge [dict get $ctx values] {CONTROL quit}]]
    list [regexp {\{\{} $text] [regexp {\n\.lib "models/sky130\.lib\.spice" tt\n} $text] \
        [regexp {\nXvd vin 0 0 0 vdd vdd v0 sky130_fd_sc_hd__lpflow_isobufsrc_1\n} $text] \
        [regexp {\n\.control\nquit\n\.endc\n} $text]
} -result {0 1 1 1}

test deck-net-3 {every parameter the study's control loop sets has a .param start value} -body {
    set text [usfx::deck::read net.sp.tpl]
    set defined {}
    foreach line [split $text \n] {
        if {![regexp {^\.param\s+(.*)$} $line -> rest]} continue
        foreach {- name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $rest] {
            lappend defined $name
        }
    }
    lmap p $::usfx::study::params {expr {$p in $defined ? [continue] : $p}}
} -result {}

cleanupTests
