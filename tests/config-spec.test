# config-spec.test -- the figures the code uses agree with ../shared/spec/usfx.spec; the SDC.
#
# Every key of the spec is either compared here (table ::code below, filled from
# usfx::config, usfx::kit and the SDC text) or named in ::elsewhere with the test file that
# compares it. A new spec key, or a new figure in config that the spec lacks, fails the
# suite until it is compared here or named in ::elsewhere. Numbers compare numerically and
# exactly (1.80 == 1.8, 1.8000000001 != 1.8); words compare as strings. The spec-one tests
# plant one differing key among agreeing ones (each key in turn, above and below) and
# the comparison must name that key alone.
# The sdc-* tests check lib/usfx/models/sdc.tcl, and that OpenSTA (sta on PATH) reads its text
# on tests/cases/two_inst.v with tests/cases/lib_small.lib without a warning.
source [file join [file dirname [info script]] common.tcl]
package require usfx::config
package require usfx::kit
package require usfx::layout
package require usfx::sdc
package require usfx::sta

# --- the spec file -------------------------------------------------------------------

# spec_parse --
#   Purpose: parse spec text: one "key value ..." per line, "#" starts a comment.
#   Arguments: text, source (name for messages).
#   Result: dict key -> list of value words. {USFX SPEC} for a key without value or a
#           key given twice, naming the line.
proc spec_parse {text source} {
    set out [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line {}]]
        if {![llength $words]} continue
        set key [lindex $words 0]
        if {[llength $words] < 2} {
            ::usfx::fail SPEC "$source line $n: key $key has no value"
        }
        if {[dict exists $out $key]} {
            ::usfx::fail SPEC "$source line $n: key $key is given twice"
        }
        dict set out $key [lrange $words 1 end]
    }
    return $out
}

set ::spec_file [file join $::usfx_shared spec usfx.spec]
set ::spec [spec_parse [readfile $::spec_file] usfx.spec]

# spec_same --
#   Purpose: 1 if two lists of words are equal: same length, numbers equal as doubles
#            (exactly), other words equal as strings.
proc spec_same {a b} {
    if {[llength $a] != [llength $b]} { return 0 }
    foreach x $a y $b {
        if {[string is double -strict $x] && [string is double -strict $y]} {
            if {double($x) != double($y)} { return 0 }
        } elseif {$x ne $y} {
            return 0
        }
    }
    return 1
}

# compare_spec --
#   Purpose: compare one value the code uses with the spec's (::spec).
#   Arguments: key (spec key), value (list of words as the code holds it).
#   Result: "" if they agree, else one line naming the key and both values.
proc compare_spec {key value} {
    if {![dict exists $::spec $key]} {
        return "spec has no key $key"
    }
    set want [dict get $::spec $key]
    if {[spec_same $want $value]} { return "" }
    return "$key: spec has {$want}, code has {$value}"
}

# --- what the code uses: spec key -> {where value} --------------------------------------

set ::code [dict create]
proc code {key where value} { dict set ::code $key [list $where $value] }

set cfg ::usfx::config
set kitname [dict get [usfx::config::job] kit]
code kit "config job kit" $kitname
foreach k {library models_file} {
    code $k "usfx::kit::known $kitname $k" [dict get $::usfx::kit::known $kitname $k]
}
code models_file.alternative "usfx::kit::known $kitname models_alternative" \
    [dict get $::usfx::kit::known $kitname models_alternative]
code extract.parasitics "usfx::layout::parasitics" $::usfx::layout::parasitics
code extract.stress "usfx::layout::stress_keys" $::usfx::layout::stress_keys
dict for {c d} [set ${cfg}::corners] {
    dict for {k v} $d { code corner.$c.$k "config corners $c $k" $v }
}
code corners.now  "config corners_now"  [set ${cfg}::corners_now]
code corners.next "config corners_next" [set ${cfg}::corners_next]
dict for {k v} [set ${cfg}::thresholds_expected] { code threshold.$k "config thresholds_expected $k" $v }
code cells.drivers   "config drivers"   [set ${cfg}::drivers]
code cells.receiver  "config receiver"  [set ${cfg}::receiver]
code cells.weak_hold "config weak_hold" [set ${cfg}::weak_hold]
code sf.setup_bound  "config sf_setup_bound" [set ${cfg}::sf_setup_bound]
code sf.hold_bound   "config sf_hold_bound"  [set ${cfg}::sf_hold_bound]
code sf.fixed        "config sf_fixed"       [set ${cfg}::sf_fixed]
dict for {k v} [set ${cfg}::gates] { code gate.$k "config gates $k" $v }
code ci.max_minutes "config ci_max_minutes" [set ${cfg}::ci_max_minutes]
foreach {var prefix} {sdc sdc derate derate limits limit measure measure} {
    dict for {k v} [set ${cfg}::$var] { code $prefix.$k "config $var $k" $v }
}
unset cfg kitname

# Groups of the table, one test each; a test below checks they cover the table.
set ::groups {
    kit       {kit library models_file models_file.alternative extract.*}
    corner    {corner.*}
    corners   {corners.*}
    threshold {threshold.*}
    cells     {cells.*}
    sf        {sf.*}
    gate      {gate.*}
    ci        {ci.*}
    sdc       {sdc.*}
    derate    {derate.*}
    limit     {limit.*}
    measure   {measure.*}
}

# Spec keys compared in another test file (the file must name the key).
set ::elsewhere {
    ramp.worst_factor       tests/spice-ramp.test
    ramp.best_factor        tests/spice-ramp.test
    ramp.k_example_tr1_ps   tests/spice-ramp.test
    ramp.k_example_tr2_ps   tests/spice-ramp.test
    ramp.k_example_factor   tests/spice-ramp.test
    glitch.example_vdd_v    tests/spice-ramp.test
    glitch.example_cc_ff    tests/spice-ramp.test
    glitch.example_cg_ff    tests/spice-ramp.test
    glitch.example_peak_v   tests/spice-ramp.test
}

# compare_keys --
#   Purpose: compare_spec on every table key that matches one of the patterns.
#   Result: list of mismatch lines (empty if all agree), each naming where the code holds it.
proc compare_keys {patterns} {
    set bad {}
    dict for {key wv} $::code {
        set hit 0
        foreach p $patterns { if {[string match $p $key]} { set hit 1 } }
        if {!$hit} continue
        lassign $wv where value
        set msg [compare_spec $key $value]
        if {$msg ne ""} { lappend bad "$msg ($where)" }
    }
    return $bad
}

# --- the spec parser and compare_spec --------------------------------------------------

test spec-parse-1 {comments, blank lines and spacing; values are word lists} -body {
    spec_parse "# head\n\n  a.b   1.80  # note\nc   x y\tz\n" t
} -result {a.b 1.80 c {x y z}}

test spec-parse-2 {a key without value is refused} -body {
    spec_parse "a 1\nb   # nothing\n" t
} -returnCodes error -result {t line 2: key b has no value}

test spec-parse-3 {a key given twice is refused} -body {
    spec_parse "a 1\nb 2\na 3\n" t
} -returnCodes error -result {t line 3: key a is given twice}

test spec-parse-4 {the spec file parses and holds the keys this file relies on} -body {
    lmap k {kit corner.tt.vdd_v sdc.clock_period_ns derate.late} { dict exists $::spec $k }
} -result {1 1 1 1}

# with_spec --
#   Purpose: run a script with ::spec set to a given dict (restored afterwards), so the
#            tests of the comparison itself do not depend on the spec file's figures.
proc with_spec {spec script} {
    set saved $::spec
    set ::spec $spec
    try {
        uplevel 1 $script
    } finally {
        set ::spec $saved
    }
}
set ::test_spec {v.vdd_v 1.80 v.period_ns 10.0 v.minutes 60 v.list {0 1 2 3} v.name vclk v.pair {ss ff}}

test spec-compare-1 {numbers compare numerically: other spellings of the same value pass} -body {
    with_spec $::test_spec {
        list [compare_spec v.vdd_v 1.8] [compare_spec v.vdd_v 1.800] [compare_spec v.period_ns 10] \
            [compare_spec v.minutes 60.0] [compare_spec v.list {0 1.0 2 3e0}] [compare_spec v.name vclk]
    }
} -result {{} {} {} {} {} {}}

test spec-compare-2 {a value off by a tiny amount fails (exact comparison)} -body {
    with_spec $::test_spec {
        list [compare_spec v.vdd_v 1.8000000001] [compare_spec v.period_ns 10.000000000001] \
            [compare_spec v.minutes 59.99999999]
    }
} -result {{v.vdd_v: spec has {1.80}, code has {1.8000000001}} {v.period_ns: spec has {10.0}, code has {10.000000000001}} {v.minutes: spec has {60}, code has {59.99999999}}}

test spec-compare-3 {words, case, order, list length and a missing key fail} -body {
    with_spec $::test_spec {
        list [compare_spec v.name VCLK] [compare_spec v.list {0 1 2}] \
            [compare_spec v.pair {ff ss}] [compare_spec v.vdd_v {}] [compare_spec no.such_key 1]
    }
} -result {{v.name: spec has {vclk}, code has {VCLK}} {v.list: spec has {0 1 2 3}, code has {0 1 2}} {v.pair: spec has {ss ff}, code has {ff ss}} {v.vdd_v: spec has {1.80}, code has {}} {spec has no key no.such_key}}

# nudge --
#   Purpose: a value changed a little: the first word, a number times (1 + 1e-9) (or
#            1e-9 for 0), a word with "x" appended.
proc nudge {value} {
    set w [lindex $value 0]
    if {[string is double -strict $w]} {
        set w [expr {$w == 0 ? 1e-9 : $w * (1 + 1e-9)}]
    } else {
        append w x
    }
    return [lreplace $value 0 0 $w]
}

test spec-compare-4 {every comparison of the table catches a small change and an extra word} -body {
    set missed {}
    dict for {key wv} $::code {
        # The code's own value, changed: the comparison must report it.
        set value [lindex $wv 1]
        foreach changed [list [nudge $value] [concat $value 0]] {
            with_spec [dict create $key $changed] {
                if {![llength [compare_keys [list $key]]]} { lappend missed "$key {$changed}" }
            }
        }
    }
    set missed
} -result {}

# shift --
#   Purpose: a value changed a little on one side: the first word, a number times
#            (1 + sign * 1e-9) (or sign * 1e-9 for 0), a word with "x" appended (sign 1)
#            or its last letter dropped (sign -1; "x" for a one-letter word).
#   Arguments: value (list of words), sign (1 or -1).
proc shift {value sign} {
    set w [lindex $value 0]
    if {[string is double -strict $w]} {
        set w [expr {$w == 0 ? $sign * 1e-9 : $w * (1 + $sign * 1e-9)}]
    } elseif {$sign > 0} {
        append w x
    } else {
        set w [expr {[string length $w] > 1 ? [string range $w 0 end-1] : "x"}]
    }
    return [lreplace $value 0 0 $w]
}
# code_spec --
#   Purpose: a spec that says exactly what the code holds (the table ::code): every
#            comparison agrees, so a planted change is the only difference.
proc code_spec {} {
    set out [dict create]
    dict for {key wv} $::code { dict set out $key [lindex $wv 1] }
    return $out
}

test spec-one-1 {one key of many: in each group, each key in turn changed above and below (the rest agreeing) fails, and the comparison names that key alone} -body {
    set base [code_spec]
    set bad {}
    set n 0
    dict for {name pats} $::groups {
        foreach key [dict keys $base] {
            set hit 0
            foreach p $pats { if {[string match $p $key]} { set hit 1 } }
            if {!$hit} continue
            foreach sign {1 -1} {
                incr n
                with_spec [dict replace $base $key [shift [dict get $base $key] $sign]] {
                    set lines [compare_keys $pats]
                }
                if {[llength $lines] != 1 || ![string match "$key: spec has *" [lindex $lines 0]]} {
                    lappend bad "$name $key $sign: $lines"
                }
            }
        }
    }
    with_spec $base { set clean [lmap {name pats} $::groups {compare_keys $pats}] }
    list [expr {$n == 2 * [dict size $base]}] [lsort -unique $clean] $bad
} -result {1 {{}} {}}

test spec-one-2 {corner-RC pairs: one corner's RC corner changed (the others agreeing) fails naming that corner alone; the corners' RC pairs swapped fail naming both} -body {
    set base [code_spec]
    with_spec [dict replace $base corner.ss.rc nom] { set one [compare_keys {corner.*}] }
    with_spec [dict replace $base corner.ss.rc [dict get $base corner.ff.rc] corner.ff.rc [dict get $base corner.ss.rc]] {
        set two [compare_keys {corner.*}]
    }
    list $one $two
} -result {{{corner.ss.rc: spec has {nom}, code has {max} (config corners ss rc)}} {{corner.ss.rc: spec has {min}, code has {max} (config corners ss rc)} {corner.ff.rc: spec has {max}, code has {min} (config corners ff rc)}}}

test spec-garbled-1 {a garbled spec fails naming the key: a value that is not a number, inf, an empty value, a missing key; a missing spec file is an error naming it} -body {
    set base [code_spec]
    set out {}
    foreach v {abc inf {}} {
        with_spec [dict replace $base derate.late $v] { lappend out [compare_keys {derate.*}] }
    }
    with_spec [dict remove $base derate.late] { lappend out [compare_keys {derate.*}] }
    lappend out [catch {readfile [file join $::usfx_shared spec no_such.spec]} msg] [string match {*no_such.spec*no such file*} $msg]
} -result {{{derate.late: spec has {abc}, code has {1.00} (config derate late)}} {{derate.late: spec has {inf}, code has {1.00} (config derate late)}} {{derate.late: spec has {}, code has {1.00} (config derate late)}} {{spec has no key derate.late (config derate late)}} 1 1}

# --- completeness ----------------------------------------------------------------------

test spec-complete-1 {every spec key is compared here or in the named test file} -body {
    lmap key [dict keys $::spec] {
        if {[dict exists $::code $key] || [dict exists $::elsewhere $key]} continue
        set key
    }
} -result {}

test spec-complete-2 {every figure the code holds (table) has a spec key} -body {
    lmap key [dict keys $::code] {
        if {[dict exists $::spec $key]} continue
        list $key [lindex [dict get $::code $key] 0]
    }
} -result {}

test spec-complete-3 {each key covered elsewhere is in the spec and named in its test file} -body {
    set bad {}
    dict for {key file} $::elsewhere {
        set path [file join $::usfx_root $file]
        if {![dict exists $::spec $key]} {
            lappend bad "$key: not in the spec"
        } elseif {![file exists $path]} {
            lappend bad "$key: no file $file"
        } elseif {![regexp "(^|\[^A-Za-z0-9_.\])[string map {. \\.} $key](\$|\[^A-Za-z0-9_.\])" [readfile $path]]} {
            lappend bad "$key: $file does not name it"
        }
    }
    set bad
} -result {}

test spec-complete-4 {the groups below cover every key of the table} -body {
    set pats [concat {*}[dict values $::groups]]
    lmap key [dict keys $::code] {
        set hit 0
        foreach p $pats { if {[string match $p $key]} { set hit 1 } }
        if {$hit} continue
        set key
    }
} -result {}

# Variables of usfx::config: those read into the table above, and those with no spec key
# (the default job, whose kit is compared above, and the Liberty index, the project's own
# choice). A new config variable fails until it is placed in one of the two lists.
set ::config_compared {corners corners_now corners_next thresholds_expected drivers receiver
    weak_hold sf_setup_bound sf_hold_bound sf_fixed gates ci_max_minutes sdc derate limits measure}
# topologies, base_topology: the wire topologies of the study (the brief's, not the spec's
# figures; tests/flow-topology.test holds them).
set ::config_not_in_spec {default_job ci_sample ci_alternative_drivers liberty_index topologies base_topology}

test spec-job-1 {the job dict every stage takes carries the compared figures unchanged (no module reads usfx::config's variables)} -body {
    set j [usfx::config::job]
    set bad {}
    foreach v {gates limits sdc derate measure sf_setup_bound sf_hold_bound sf_fixed} {
        if {[dict get $j $v] ne [set ::usfx::config::$v]} { lappend bad $v }
    }
    if {[dict get $j study_drivers] ne $::usfx::config::drivers} { lappend bad drivers }
    if {[dict get $j corner_settings] ne [dict get $::usfx::config::corners [dict get $j corner]]} { lappend bad corner }
    if {[dict get $j drivers] ne $::usfx::config::drivers} { lappend bad "default job drivers" }
    if {[dict get $j receiver] ne $::usfx::config::receiver} { lappend bad receiver }
    if {[dict get $j length_factor] != $::usfx::config::sf_setup_bound} { lappend bad length_factor }
    set bad
} -result {}

test spec-complete-5 {every variable of usfx::config is compared or named as outside the spec} -body {
    lmap v [lsort [info vars ::usfx::config::*]] {
        set v [namespace tail $v]
        if {$v in $::config_compared || $v in $::config_not_in_spec} continue
        set v
    }
} -result {}

# --- the comparisons -------------------------------------------------------------------

dict for {name pats} $::groups {
    test spec-$name-1 "the code's $name figures agree with the spec" -body {
        compare_keys $pats
    } -result {}
}

# Thresholds of the kit's shipped Liberty header (tt PVT), read by usfx::kit::thresholds.
testConstraint jobkit [expr {[info exists ::env(PDK_ROOT)] && ![catch {
    usfx::kit::locate -name [dict get [usfx::config::job] kit] -pdk_root $::env(PDK_ROOT)
}]}]

test spec-threshold-2 {the kit's tt Liberty header gives the spec's thresholds} -constraints jobkit -body {
    set kit [usfx::kit::locate -name [dict get [usfx::config::job] kit] -pdk_root $::env(PDK_ROOT)]
    set th [usfx::kit::thresholds $kit [dict get $::usfx::config::corners tt pvt]]
    set bad {}
    foreach {key from} {threshold.delay_pct delay_pct threshold.slew_lower_pct slew_lower_pct
                        threshold.slew_upper_pct slew_upper_pct} {
        foreach edge {rise fall} {
            set msg [compare_spec $key [dict get $th ${from}_$edge]]
            if {$msg ne ""} { lappend bad "$msg (kit header ${from}_$edge)" }
        }
    }
    set bad
} -result {}

# --- the SDC text ----------------------------------------------------------------------

# sdc_parse --
#   Purpose: read back the SDC that usfx::sdc::text writes; every line must be understood.
#   Arguments: text.
#   Result: dict spec {SPECKEY VALUE ...} inputs {PORT ...} outputs {PORT ...}; spec keys
#           sdc.clock_name sdc.clock_period_ns sdc.input_delay_ns sdc.output_delay_ns
#           derate.late derate.early limit.max_transition_ns, where present. An error
#           names a line not understood, a delay on another clock, or ports whose
#           delays differ.
proc sdc_parse {text} {
    set spec [dict create]
    set ports [dict create inputs {} outputs {}]
    set delays [dict create inputs {} outputs {}]
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {[regexp {^create_clock -name (\S+) -period (\S+)$} $line -> name period]} {
            dict set spec sdc.clock_name $name
            dict set spec sdc.clock_period_ns $period
        } elseif {[regexp {^set_(input|output)_delay (\S+) -clock (\S+) \[get_ports \{(\S+)\}\]$} \
                       $line -> io d clk port]} {
            if {![dict exists $spec sdc.clock_name] || $clk ne [dict get $spec sdc.clock_name]} {
                error "sdc line $n: delay on clock $clk, not the one created before"
            }
            dict lappend ports ${io}s $port
            dict lappend delays ${io}s $d
        } elseif {[regexp {^set_timing_derate -(late|early) (\S+)$} $line -> side f]} {
            dict set spec derate.$side $f
        } elseif {[regexp {^set_max_transition (\S+) \[current_design\]$} $line -> tr]} {
            dict set spec limit.max_transition_ns $tr
        } else {
            error "sdc line $n not understood: $line"
        }
    }
    foreach {io key} {inputs sdc.input_delay_ns outputs sdc.output_delay_ns} {
        set ds [lsort -unique -real [dict get $delays $io]]
        if {[llength $ds] > 1} { error "sdc: $io have different delays: $ds" }
        if {[llength $ds]} { dict set spec $key [lindex [dict get $delays $io] 0] }
    }
    return [dict create spec $spec inputs [dict get $ports inputs] outputs [dict get $ports outputs]]
}

# sdc_compare --
#   Purpose: compare the figures in an SDC text with the spec: every sdc.* and derate.*
#            key of the spec must be there, and limit.max_transition_ns.
#   Result: list of mismatch lines.
proc sdc_compare {text} {
    set got [dict get [sdc_parse $text] spec]
    set bad {}
    set want [concat [dict keys $::spec sdc.*] [dict keys $::spec derate.*] limit.max_transition_ns]
    foreach key $want {
        if {![dict exists $got $key]} { lappend bad "SDC text has no $key"; continue }
        set msg [compare_spec $key [dict get $got $key]]
        if {$msg ne ""} { lappend bad "$msg (SDC text)" }
    }
    dict for {key -} $got {
        if {$key ni $want} { lappend bad "SDC text has $key, which is not compared" }
    }
    return $bad
}

set ::ports {inputs {a sleep en} outputs {q}}
set ::spec_job [usfx::config::job]
set ::sdc_text [usfx::sdc::text -job $::spec_job -ports $::ports]
set ::sdc_config [list $::usfx::config::sdc $::usfx::config::derate $::usfx::config::limits]

test spec-sdctext-1 {the figures in the SDC text agree with the spec} -body {
    sdc_compare $::sdc_text
} -result {}

test spec-sdctext-2 {the SDC text holds the ports given, in order} -body {
    set p [sdc_parse $::sdc_text]
    list [dict get $p inputs] [dict get $p outputs]
} -result {{a sleep en} q}

test spec-sdctext-3 {a changed period, derate or max transition in the SDC text fails} -body {
    # Against a spec that says exactly what the text says, so only the change shows.
    with_spec [dict get [sdc_parse $::sdc_text] spec] {
        list [sdc_compare $::sdc_text] \
            [sdc_compare [string map {{-period 10.000} {-period 10.001}} $::sdc_text]] \
            [sdc_compare [string map {{-early 1.000} {-early 0.999}} $::sdc_text]] \
            [sdc_compare [string map {{set_max_transition 1.500} {set_max_transition 1.499}} $::sdc_text]] \
            [sdc_compare [regsub -line {^set_timing_derate -late.*\n} $::sdc_text {}]]
    }
} -result {{} {{sdc.clock_period_ns: spec has {10.000}, code has {10.001} (SDC text)}} {{derate.early: spec has {1.000}, code has {0.999} (SDC text)}} {{limit.max_transition_ns: spec has {1.500}, code has {1.499} (SDC text)}} {{SDC text has no derate.late}}}

test spec-one-3 {the SDC text: each of its figures in turn changed above and below in the spec (the rest agreeing) fails naming that key alone, and one missing from the text fails naming it} -body {
    set base [dict get [sdc_parse $::sdc_text] spec]
    set bad {}
    dict for {key v} $base {
        foreach sign {1 -1} {
            with_spec [dict replace $base $key [shift $v $sign]] { set lines [sdc_compare $::sdc_text] }
            if {[llength $lines] != 1 || ![string match "$key: spec has *(SDC text)" [lindex $lines 0]]} {
                lappend bad "$key $sign: $lines"
            }
        }
    }
    with_spec $base {
        set clean [sdc_compare $::sdc_text]
        set gone [sdc_compare [regsub -line {^set_max_transition .*\n} $::sdc_text {}]]
    }
    list [lsort [dict keys $base]] $clean $bad $gone
} -result {{derate.early derate.late limit.max_transition_ns sdc.clock_name sdc.clock_period_ns sdc.input_delay_ns sdc.output_delay_ns} {} {} {{SDC text has no limit.max_transition_ns}}}

test spec-sdctext-4 {a line the parser does not know, or delays that differ, are errors} -body {
    list [catch {sdc_parse "create_clock -name vclk -period 10\nset_load 1 \[get_ports {q}\]\n"} m1] $m1 \
        [catch {sdc_parse [string map {{0.000 -clock vclk [get_ports {en}]} {0.100 -clock vclk [get_ports {en}]}} $::sdc_text]} m2] $m2
} -result {1 {sdc line 2 not understood: set_load 1 [get_ports {q}]} 1 {sdc: inputs have different delays: 0.000 0.100}}

test sdc-text-1 {the SDC for the two-instance case} -body {
    set ::sdc_text
} -result {# SDC written by Usfx (lib/usfx/sdc.tcl). Units: ns (the Liberty's time_unit).
create_clock -name vclk -period 10.000
set_input_delay 0.000 -clock vclk [get_ports {a}]
set_input_delay 0.000 -clock vclk [get_ports {sleep}]
set_input_delay 0.000 -clock vclk [get_ports {en}]
set_output_delay 0.000 -clock vclk [get_ports {q}]
set_timing_derate -late 1.000
set_timing_derate -early 1.000
set_max_transition 1.500 [current_design]
}

test sdc-text-2 {no ports: clock, derates and limit only} -body {
    usfx::sdc::text -job $::spec_job -ports {inputs {} outputs {}}
} -result {# SDC written by Usfx (lib/usfx/sdc.tcl). Units: ns (the Liberty's time_unit).
create_clock -name vclk -period 10.000
set_timing_derate -late 1.000
set_timing_derate -early 1.000
set_max_transition 1.500 [current_design]
}

test sdc-text-3 {-ports is required} -body {
    usfx::sdc::text
} -returnCodes error -result {usfx::sdc::text: missing -ports}

test sdc-text-4 {-ports needs both keys} -body {
    usfx::sdc::text -job $::spec_job -ports {inputs {a}}
} -returnCodes error -result {usfx::sdc::text: -ports has no key outputs}

test sdc-text-5 {-ports with an unknown key} -body {
    usfx::sdc::text -job $::spec_job -ports {inputs {a} outputs {} inouts {b}}
} -returnCodes error -result {usfx::sdc::text: -ports has unknown key inouts (keys: inputs, outputs)}

test sdc-text-6 {a bus bit is not a plain port name} -body {
    usfx::sdc::text -job $::spec_job -ports {inputs {d[0]} outputs {}}
} -returnCodes error -result {usfx::sdc::text: port "d[0]" is not a plain name (letters, digits, _)}

test sdc-text-7 {a port named twice} -body {
    usfx::sdc::text -job $::spec_job -ports {inputs {a} outputs {q a}}
} -returnCodes error -result {usfx::sdc::text: port a is named twice (in inputs and outputs)}

test sdc-text-8 {a config value the fixed format would round is refused} -body {
    lassign $::sdc_config s d l
    dict set s clock_period_ns 10.0004
    usfx::sdc::Text $s $d $l $::ports
} -returnCodes error -result {usfx::sdc::text: sdc clock_period_ns: 10.0004 does not fit the format (3 digits after the point)}

test sdc-text-9 {a zero derate is refused} -body {
    lassign $::sdc_config s d l
    dict set d early 0
    usfx::sdc::Text $s $d $l $::ports
} -returnCodes error -result {usfx::sdc::text: derate early: 0.000 is not above 0}

test sdc-text-10 {a config without a key is refused, naming it} -body {
    lassign $::sdc_config s d l
    usfx::sdc::Text $s $d {} $::ports
} -returnCodes error -result {usfx::sdc::text: config limits has no max_transition_ns}

# --- OpenSTA reads the SDC -------------------------------------------------------------

set ::scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
                   usfx-spec-test-[pid]]
file delete -force $::scratch
file mkdir $::scratch
set ::sta_case [list -liberty [list [file join $::usfx_root tests cases lib_small.lib]] \
                    -verilog [file join $::usfx_root tests cases two_inst.v] -top two_inst]

# read_sdc --
#   Purpose: OpenSTA reads the two-instance case and an SDC text, writes the SDC back
#            (write_sdc) and reports the max slew check. Result: dict as read_check plus
#            written (the text of write_sdc).
proc read_sdc {name text} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set sdc [write_text [file join $dir in.sdc] $text]
    set out [file join $dir out.sdc]
    set r [usfx::sta::read_check -dir $dir {*}$::sta_case -commands [join [list \
        [list read_sdc $sdc] [list write_sdc $out] {report_check_types -max_slew -verbose}] \n]]
    dict set r written [readfile $out]
    return $r
}

test sdc-sta-1 {OpenSTA reads the SDC with no warning and keeps clock, delays and limit} -constraints sta -body {
    set r [read_sdc sta1 $::sdc_text]
    set w [dict get $r written]
    list [regexp {create_clock -name vclk -period 10\.0+ *\n} $w] \
        [regexp -all {set_input_delay 0\.0+ -clock \[get_clocks \{vclk\}\]} $w] \
        [regexp -all {set_output_delay 0\.0+ -clock \[get_clocks \{vclk\}\]} $w] \
        [regexp {set_max_transition 1\.50* \[current_design\]} $w] \
        [regexp {max slew\s+1\.50} [dict get $r text]]
} -result {1 3 1 1 1}

test sdc-sta-2 {OpenSTA takes the derates (a derate of 1.05 is written back)} -constraints sta -body {
    lassign $::sdc_config s d l
    dict set d late 1.05
    dict set d early 0.95
    set w [dict get [read_sdc sta2 [usfx::sdc::Text $s $d $l $::ports]] written]
    list [regexp {set_timing_derate -late 1\.050*\n} $w] [regexp {set_timing_derate -early 0\.950*\n} $w]
} -result {1 1}

test sdc-sta-3 {a port the design lacks fails the log check} -constraints sta -body {
    catch {read_sdc sta3 [usfx::sdc::text -job $::spec_job -ports {inputs {a nosuch} outputs {q}}]} msg opts
    list [dict get $opts -errorcode] [string match -nocase {sta: *sta.log: Warning*nosuch*} $msg]
} -result {{USFX STA} 1}

file delete -force $::scratch
cleanupTests
