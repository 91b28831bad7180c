# repo-structure.test -- rules of the code's shape that the issues set, checked on the source:
# the job dict is the only way to the configuration, the view rule lives in one place,
# `usfx point` goes through the study's stages, a point has one vocabulary, every lib file
# sits in its domain's folder, char/ holds one characterisation procedure a file, and each
# test file is named by the layer it tests and declares no constraint or proc another test
# file (or tests/common.tcl) declares.
source [file join [file dirname [info script]] common.tcl]
package require usfx::study
package require usfx::report
package require usfx::point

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
set ::sources [::lib_sources]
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
    set body [dict get [procs_of [readfile [file join $::usfx_root lib usfx study point.tcl]]] ::usfx::point::run]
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

# ---------------------------------------------------------------- the folders by domain

# Each domain's folder under lib/usfx and the files it holds (issue 26, step 1); "." is
# lib/usfx itself: the job (flow.tcl, which calls the stages), its configuration and its
# benchmark (bench.tcl, issue 27: it runs the job and times it).
set ::domains {
    core   {util.tcl par.tcl}
    kit    {kit.tcl cells.tcl refs.tcl layout.tcl stress.tcl wire.tcl}
    spice  {deck.tcl ngspice.tcl measure.tcl ramp.tcl}
    char   {charlib.tcl combinational.tcl pincap.tcl maxcap.tcl kitgate.tcl seqchar.tcl
            leakage.tcl receiver.tcl latchkit.tcl}
    study  {study.tcl fit.tcl lengths.tcl glitch.tcl paper.tcl point.tcl modelset.tcl}
    models {liberty.tcl spef.tcl sdf.tcl verilog.tcl sdc.tcl}
    sta    {sta.tcl}
    report {report.tcl hist.tcl plot.tcl}
    .      {flow.tcl config.tcl bench.tcl}
}

# ::pkg_sources --
#   Purpose: what lib/usfx/pkgIndex.tcl of a tree declares, read by evaluating it in an
#            interpreter of its own whose `package` only records `package ifneeded`.
#   Arguments: root (the tree's root).
#   Result: list of {package path} pairs, path relative to lib/usfx ("core/util.tcl"), in
#           the index's order. An index that is missing, fails, or declares a script that is
#           not one `source` of a file under lib/usfx is an error naming it.
proc ::pkg_sources {root} {
    set base [file join $root lib usfx]
    set index [file join $base pkgIndex.tcl]
    if {![file exists $index]} { error "pkgIndex.tcl: not there" }
    set i [interp create]
    set ::pkg_seen {}
    interp alias $i package {} apply {{args} {
        if {[lindex $args 0] ne "ifneeded" || [llength $args] != 4} { error "package $args: not an ifneeded" }
        lappend ::pkg_seen [lindex $args 1] [lindex $args 3]
    }}
    $i eval [list set dir $base]
    set rc [catch {$i eval [list source $index]} msg]
    interp delete $i
    if {$rc} { error "pkgIndex.tcl: $msg" }
    set out {}
    set n0 [llength [file split $base]]
    foreach {pkg script} $::pkg_seen {
        if {[llength $script] != 2 || [lindex $script 0] ne "source"} {
            error "pkgIndex.tcl: $pkg: not one source: $script"
        }
        set path [lindex $script 1]
        set parts [file split [file normalize $path]]
        if {[file join {*}[lrange $parts 0 $n0-1]] ne [file normalize $base]} {
            if {[string first $base/ $path] == 0} { set path [string range $path [string length $base/] end] }
            error "pkgIndex.tcl: $pkg: $path is not under lib/usfx"
        }
        lappend out [list $pkg [file join {*}[lrange $parts $n0 end]]]
    }
    return $out
}

# ::layout_check --
#   Purpose: the folders by domain on a tree: every .tcl file under lib/usfx (pkgIndex.tcl
#            aside) sits in its domain's folder of ::domains, every file of the table is
#            there, and pkgIndex.tcl names every file exactly once, each as usfx::NAME for
#            NAME.tcl, and no file that is not there.
#   Arguments: root (the tree's root: the project's, or a planted copy).
#   Result: list of the problems, each naming its file ("kit/extra.tcl: ..."); empty when
#           the tree holds.
proc ::layout_check {root} {
    set base [file join $root lib usfx]
    set n0 [llength [file split $base]]
    set home [dict create]
    dict for {d files} $::domains { foreach f $files { dict set home $f $d } }
    set bad {}
    set have {}
    foreach path [::lib_sources $root] {
        set rel [file join {*}[lrange [file split $path] $n0 end]]
        if {$rel eq "pkgIndex.tcl"} continue
        lappend have $rel
        set tail [file tail $rel]
        set dir [file dirname $rel]
        if {![dict exists $home $tail]} {
            lappend bad "$rel: no domain in the table"
        } elseif {$dir ne [dict get $home $tail]} {
            lappend bad "$rel: in [expr {$dir eq "." ? "lib/usfx itself" : "$dir/"}], its domain is [expr {[dict get $home $tail] eq "." ? "lib/usfx itself" : "[dict get $home $tail]/"}]"
        }
    }
    dict for {tail d} $home {
        set rel [expr {$d eq "." ? $tail : "$d/$tail"}]
        if {$rel ni $have} { lappend bad "$rel: not there" }
    }
    set named {}
    foreach pair [::pkg_sources $root] {
        lassign $pair pkg rel
        dict lappend named $rel $pkg
        if {$pkg ne "usfx::[file rootname [file tail $rel]]"} { lappend bad "pkgIndex.tcl: $pkg sources $rel" }
        if {$rel ni $have} { lappend bad "pkgIndex.tcl: $pkg: $rel is not there" }
    }
    foreach rel $have {
        if {![dict exists $named $rel]} {
            lappend bad "$rel: not in pkgIndex.tcl"
        } elseif {[llength [dict get $named $rel]] != 1} {
            lappend bad "$rel: named [llength [dict get $named $rel]] times in pkgIndex.tcl"
        }
    }
    return $bad
}

# A copy of the project's lib/ in a folder of its own under the tests' scratch folder, with
# change (a script run in that copy's lib/usfx) applied; layout_check's verdict on it, or
# its error.
#   check: the verdict run on the copy (default ::layout_check; ::char_check for char/).
proc ::layout_planted {name change {check ::layout_check}} {
    set root [file join [::tcltest::temporaryDirectory] structure-$name]
    file delete -force $root
    file mkdir $root
    file copy [file join $::usfx_root lib] [file join $root lib]
    set here [pwd]
    cd [file join $root lib usfx]
    set rc [catch {
        eval $change
        $check $root
    } out]
    cd $here
    file delete -force $root
    return [expr {$rc ? "error: $out" : $out}]
}
proc ::layout_edit {path map} {
    set text [readfile $path]
    set fh [open $path w]
    puts -nonewline $fh [string map $map $text]
    close $fh
}

test structure-layout-1 {every file of lib/usfx sits in its domain folder (the table of this file), every file of the table is there, and pkgIndex.tcl names each once as usfx::NAME} -body {
    list [::layout_check $::usfx_root] [llength [::pkg_sources $::usfx_root]] \
        [llength [concat {*}[dict values $::domains]]]
} -result {{} 40 40}

test structure-layout-2 {a file left loose in lib/usfx, or moved into a folder of another domain or one level deeper, is named} -body {
    list [::layout_planted loose {
        file rename core/util.tcl util.tcl
    }] [::layout_planted other {
        file rename sta/sta.tcl models/sta.tcl
        ::layout_edit pkgIndex.tcl {sta/sta.tcl models/sta.tcl}
    }] [::layout_planted top {
        file rename flow.tcl study/flow.tcl
        ::layout_edit pkgIndex.tcl {{ flow.tcl} { study/flow.tcl}}
    }] [::layout_planted deeper {
        file mkdir kit/wire
        file rename kit/wire.tcl kit/wire/wire.tcl
        ::layout_edit pkgIndex.tcl {kit/wire.tcl kit/wire/wire.tcl}
    }] [::layout_planted unknown {
        close [open spice/extra.tcl w]
    }]
} -result {{{util.tcl: in lib/usfx itself, its domain is core/} {core/util.tcl: not there} {pkgIndex.tcl: usfx::util: core/util.tcl is not there} {util.tcl: not in pkgIndex.tcl}} {{models/sta.tcl: in models/, its domain is sta/} {sta/sta.tcl: not there}} {{study/flow.tcl: in study/, its domain is lib/usfx itself} {flow.tcl: not there}} {{kit/wire/wire.tcl: in kit/wire/, its domain is kit/} {kit/wire.tcl: not there}} {{spice/extra.tcl: no domain in the table} {spice/extra.tcl: not in pkgIndex.tcl}}}

test structure-layout-3 {pkgIndex.tcl naming a file twice, leaving one out, naming one that is not there or under another package's name is named; a missing or garbled index is an error, never a pass} -body {
    list [::layout_planted twice {
        set fh [open pkgIndex.tcl a]
        puts $fh {package ifneeded usfx::util 0.2 [list source [file join $dir core/util.tcl]]}
        close $fh
    }] [::layout_planted left_out {
        ::layout_edit pkgIndex.tcl {{usfx::hist     report/hist.tcl} {}}
    }] [::layout_planted renamed {
        ::layout_edit pkgIndex.tcl {{usfx::hist     report/hist.tcl} {usfx::histo    report/hist.tcl}}
    }] [::layout_planted stale {
        ::layout_edit pkgIndex.tcl {report/hist.tcl hist.tcl}
    }] [::layout_planted missing {
        file delete pkgIndex.tcl
    }] [::layout_planted garbled {
        ::layout_edit pkgIndex.tcl {foreach for}
    }] [::layout_planted outside {
        ::layout_edit pkgIndex.tcl {report/hist.tcl ../hist.tcl}
    }]
} -result {{{core/util.tcl: named 2 times in pkgIndex.tcl}} {{report/hist.tcl: not in pkgIndex.tcl}} {{pkgIndex.tcl: usfx::histo sources report/hist.tcl}} {{pkgIndex.tcl: usfx::hist: hist.tcl is not there} {report/hist.tcl: not in pkgIndex.tcl}} {error: pkgIndex.tcl: not there} {error: pkgIndex.tcl: wrong # args: should be "for start test next command"} {error: pkgIndex.tcl: usfx::hist: ../hist.tcl is not under lib/usfx}}

test structure-layout-4 {every path a lib file finds relative to itself ([info script]) lands in the project's tree: the decks, the Magic script, ../shared/references, the root (with designs/)} -body {
    set users {}
    foreach f [::lib_sources] {
        if {[string match {*\[info script\]*} [readfile $f]]} { lappend users [file tail $f] }
    }
    set r [exec [info nameofexecutable] << [string map [list @LIB@ [list [file join $::usfx_root lib]]] {
        set auto_path [linsert $auto_path 0 @LIB@]
        foreach p {deck layout refs flow} { package require usfx::$p }
        puts [list $usfx::deck::dir $usfx::layout::magic_template $usfx::refs::home $usfx::flow::root]
    }]]
    lassign $r decks magic refs root
    list [lsort $users] [expr {$decks eq [file join $::usfx_root decks]}] [file exists [file join $decks net.sp.tpl]] \
        [expr {$magic eq [file join $::usfx_root decks layout extract.tcl]}] [file exists $magic] \
        [expr {$refs eq [file normalize [file join $::usfx_shared references]]}] [file isdirectory $refs] \
        [expr {$root eq $::usfx_root}] [file isdirectory [file join $root designs]]
} -result {{deck.tcl flow.tcl layout.tcl refs.tcl} 1 1 1 1 1 1 1 1}

# ---------------------------------------------------------------- char/: one file per procedure

# The characterisation procedures of char/ (issue 26, step 1, in the manner of CharLib's
# procedures/) and the file each lives in. A proc belongs to a procedure by its namespace
# (ns): the modules of their own (seqchar, leakage, receiver, latchkit) are one procedure
# each; in usfx::charlib by the names of procs, and every other usfx::charlib proc is the
# cell entry's (cell: the entry, its runner and what the procedures share).
set ::char_procedures {
    cell          {file charlib.tcl       ns ::usfx::charlib}
    combinational {file combinational.tcl ns ::usfx::charlib procs {Items points out_edge measure_arc assemble Curves}}
    pincap        {file pincap.tcl        ns ::usfx::charlib procs {clip measure_cap}}
    maxcap        {file maxcap.tcl        ns ::usfx::charlib procs {maxcap_loads maxcap_settle_ps output_limit round_down max_capacitance Check_transitions}}
    kitgate       {file kitgate.tcl       ns ::usfx::charlib procs {median_rel_error_pct kit_compare}}
    sequential    {file seqchar.tcl       ns ::usfx::seqchar}
    leakage       {file leakage.tcl       ns ::usfx::leakage}
    receiver      {file receiver.tcl      ns ::usfx::receiver}
    latchkit      {file latchkit.tcl      ns ::usfx::latchkit}
}

# ::char_procedure --
#   Purpose: the procedure of ::char_procedures a proc belongs to. Pure.
#   Arguments: name (fully qualified proc name).
#   Result: the procedure's name; empty for a proc of no procedure's namespace.
proc ::char_procedure {name} {
    set ns [namespace qualifiers $name]
    set tail [namespace tail $name]
    set home ""
    dict for {proc d} $::char_procedures {
        if {[dict get $d ns] ne $ns} continue
        if {[dict exists $d procs]} {
            if {$tail in [dict get $d procs]} { return $proc }
        } elseif {$home eq ""} {
            set home $proc
        }
    }
    return $home
}

# ::char_procs --
#   Purpose: the procs a source text defines, fully qualified: every line that starts with
#            `proc NAME` (indented or not), a relative NAME taken in the namespace of the
#            text's first `namespace eval`. Pure.
#   Arguments: text.
#   Result: list of names, in text order.
proc ::char_procs {text} {
    set ns ::
    regexp -line {^\s*namespace eval\s+(::\S+)} $text -> ns
    set out {}
    foreach line [split $text \n] {
        if {![regexp {^\s*proc\s+(\S+)} $line -> n]} continue
        if {![string match ::* $n]} { set n [string trimright $ns :]::$n }
        lappend out $n
    }
    return $out
}

# ::char_check --
#   Purpose: one procedure a file under lib/usfx/char: every .tcl file there holds the
#            procs of one procedure of ::char_procedures and is that procedure's file, no
#            proc belongs to no procedure, and every proc the table names is defined in its
#            procedure's file.
#   Arguments: root (the tree's root: the project's, or a planted copy).
#   Result: list of the problems, each naming its file ("char/maxcap.tcl: ...") and its
#           procs; empty when the tree holds. A char/ folder that is missing or holds no
#           .tcl file is an error, never a pass.
proc ::char_check {root} {
    set dir [file join $root lib usfx char]
    if {![file isdirectory $dir]} { error "lib/usfx/char: not there" }
    set files [lsort [glob -nocomplain -directory $dir -types f *.tcl]]
    if {![llength $files]} { error "lib/usfx/char: no .tcl file" }
    set bad {}
    set defined [dict create]
    foreach path $files {
        set f [file tail $path]
        set by [dict create]
        foreach name [::char_procs [readfile $path]] {
            dict set defined $name $f
            set p [::char_procedure $name]
            if {$p eq ""} {
                lappend bad "char/$f: $name belongs to no procedure"
                continue
            }
            dict lappend by $p [namespace tail $name]
        }
        if {[dict size $by] > 1} {
            set parts {}
            foreach p [lsort [dict keys $by]] { lappend parts "$p ([dict get $by $p])" }
            lappend bad "char/$f: procs of [dict size $by] procedures: [join $parts {, }]"
        } elseif {[dict size $by] == 1} {
            set p [lindex [dict keys $by] 0]
            if {[dict get $::char_procedures $p file] ne $f} {
                lappend bad "char/$f: procs of $p, whose file is [dict get $::char_procedures $p file]"
            }
        }
    }
    dict for {p d} $::char_procedures {
        if {![dict exists $d procs]} continue
        foreach tail [dict get $d procs] {
            set name [dict get $d ns]::$tail
            if {![dict exists $defined $name]} {
                lappend bad "$p: $name is not defined"
            } elseif {[dict get $defined $name] ne [dict get $d file]} {
                lappend bad "$p: $name is defined in char/[dict get $defined $name], not in [dict get $d file]"
            }
        }
    }
    return $bad
}

# ---------------------------------------------------------------- the test files (issue 26, step 1)
# Each test file is named LAYER-MODULE.test by the layer it tests: LAYER a folder of
# lib/usfx (a domain; MODULE then names one of its files, MODULE.tcl) or one of the layers
# that are no folder (::test_layers); and every constraint and proc is declared in one file
# of tests/ only (what several test files use lives in tests/common.tcl).

# The layers that are no folder of lib/usfx: the job's configuration (config.tcl), the job
# end to end and its command line (flow.tcl, bin/usfx), the repository's own rules.
set ::test_layers {config flow repo}

# ::test_names_check --
#   Purpose: the names of the test files of a folder against the layers of a tree.
#   Arguments: dir (a folder of test files: tests/ or a planted copy), root (the tree whose
#              lib/usfx gives the domains and their files).
#   Result: list of the problems, each naming its file; empty when every name holds. A folder
#           that is not there or holds no test file is an error, never a pass.
proc ::test_names_check {dir root} {
    if {![file isdirectory $dir]} { error "test files: $dir is not a folder" }
    set files [lsort [glob -nocomplain -tails -types f -directory $dir *.test]]
    if {![llength $files]} { error "test files: no *.test file in $dir" }
    set base [file join $root lib usfx]
    set domains [lsort [glob -nocomplain -tails -types d -directory $base *]]
    if {![llength $domains]} { error "test files: no domain folder under $base" }
    set layers [concat $domains $::test_layers]
    set bad {}
    foreach f $files {
        if {![regexp {^([a-z]+)-([a-z0-9_]+)\.test$} $f -> layer module]} {
            lappend bad "$f: not LAYER-MODULE.test, LAYER one of [join $layers {, }]"
        } elseif {$layer ni $layers} {
            lappend bad "$f: $layer is no layer ([join $layers {, }])"
        } elseif {$layer in $domains && ![file isfile [file join $base $layer $module.tcl]]} {
            lappend bad "$f: lib/usfx/$layer/ has no $module.tcl"
        }
    }
    return $bad
}

# ::char_move --
#   Purpose: in a planted copy, a multi-line proc's text (its header comments aside) moved
#            from one file to the end of another (made when it is not there).
#   Arguments: name (as the proc line writes it), from, to (paths from lib/usfx).
#   Result: empty; an error when from defines no such proc.
proc ::char_move {name from to} {
    set lines [split [readfile $from] \n]
    set i [lsearch -glob $lines "proc $name *"]
    if {$i < 0} { error "$from: no proc $name" }
    set j [lsearch -exact -start $i $lines "\}"]
    set fh [open $from w]
    puts -nonewline $fh [join [lreplace $lines $i $j] \n]
    close $fh
    set fh [open $to a]
    puts $fh \n[join [lrange $lines $i $j] \n]
    close $fh
}

test structure-char-1 {char/ holds one procedure a file: each file the procs of its procedure only (the cell entry, combinational, pincap, maxcap, kitgate, sequential, leakage, receiver, latchkit), every proc the table names in its file} -body {
    list [::char_check $::usfx_root] \
        [lsort [lmap f [glob -directory [file join $::usfx_root lib usfx char] *.tcl] {file tail $f}]] \
        [lsort [lmap {p d} $::char_procedures {dict get $d file}]]
} -result {{} {charlib.tcl combinational.tcl kitgate.tcl latchkit.tcl leakage.tcl maxcap.tcl pincap.tcl receiver.tcl seqchar.tcl} {charlib.tcl combinational.tcl kitgate.tcl latchkit.tcl leakage.tcl maxcap.tcl pincap.tcl receiver.tcl seqchar.tcl}}

test structure-char-2 {a file holding procs of two procedures is named with both, the other files pass: measure_cap moved into maxcap.tcl; an entry proc (cell_dict) into kitgate.tcl; a proc of usfx::seqchar into charlib.tcl} -body {
    list [::layout_planted char_maxcap_pincap {
        ::char_move ::usfx::charlib::measure_cap char/pincap.tcl char/maxcap.tcl
    } ::char_check] [::layout_planted char_entry_kitgate {
        ::char_move ::usfx::charlib::cell_dict char/charlib.tcl char/kitgate.tcl
    } ::char_check] [::layout_planted char_seq_entry {
        set fh [open char/charlib.tcl a]
        puts $fh "proc ::usfx::seqchar::Extra {} { return }"
        close $fh
    } ::char_check]
} -result {{{char/maxcap.tcl: procs of 2 procedures: maxcap (maxcap_loads maxcap_settle_ps output_limit round_down max_capacitance Check_transitions), pincap (measure_cap)} {pincap: ::usfx::charlib::measure_cap is defined in char/maxcap.tcl, not in pincap.tcl}} {{char/kitgate.tcl: procs of 2 procedures: cell (cell_dict), kitgate (median_rel_error_pct kit_compare)}} {{char/charlib.tcl: procs of 2 procedures: cell (start_ps rail_tol_v min_steps roles node cur_node full_per_ps deck_values params window point_name cell_dict run_cell Plan Simulate Measure measured coarse resolved refine Common CommonArgs arc pin_caps cell), sequential (Extra)}}}

test structure-char-3 {a procedure's file under another name, a procedure folded whole into the entry's file, a proc of the table gone, a proc in no procedure's namespace, a proc defined inside namespace eval: each named; a missing char/ folder or one without a .tcl file is an error, never a pass} -body {
    list [::layout_planted char_renamed {
        file rename char/kitgate.tcl char/gate.tcl
    } ::char_check] [::layout_planted char_folded {
        ::char_move ::usfx::charlib::clip char/pincap.tcl char/charlib.tcl
        ::char_move ::usfx::charlib::measure_cap char/pincap.tcl char/charlib.tcl
        file delete char/pincap.tcl
    } ::char_check] [::layout_planted char_gone {
        ::layout_edit char/maxcap.tcl {{proc ::usfx::charlib::round_down } {proc ::usfx::charlib::round_down_ff }}
    } ::char_check] [::layout_planted char_stranger {
        set fh [open char/leakage.tcl a]
        puts $fh "proc ::usfx::flow::Extra {} { return }"
        close $fh
    } ::char_check] [::layout_planted char_inside {
        set fh [open char/kitgate.tcl a]
        puts $fh "namespace eval ::usfx::charlib {\n    proc window {} { return }\n}"
        close $fh
    } ::char_check] [::layout_planted char_missing {
        file delete -force char
    } ::char_check] [::layout_planted char_empty {
        foreach f [glob char/*.tcl] { file delete $f }
    } ::char_check]
} -result {{{char/gate.tcl: procs of kitgate, whose file is kitgate.tcl} {kitgate: ::usfx::charlib::median_rel_error_pct is defined in char/gate.tcl, not in kitgate.tcl} {kitgate: ::usfx::charlib::kit_compare is defined in char/gate.tcl, not in kitgate.tcl}} {{char/charlib.tcl: procs of 2 procedures: cell (start_ps rail_tol_v min_steps roles node cur_node full_per_ps deck_values params window point_name cell_dict run_cell Plan Simulate Measure measured coarse resolved refine Common CommonArgs arc pin_caps cell), pincap (clip measure_cap)} {pincap: ::usfx::charlib::clip is defined in char/charlib.tcl, not in pincap.tcl} {pincap: ::usfx::charlib::measure_cap is defined in char/charlib.tcl, not in pincap.tcl}} {{char/maxcap.tcl: procs of 2 procedures: cell (round_down_ff), maxcap (maxcap_loads maxcap_settle_ps output_limit max_capacitance Check_transitions)} {maxcap: ::usfx::charlib::round_down is not defined}} {{char/leakage.tcl: ::usfx::flow::Extra belongs to no procedure}} {{char/kitgate.tcl: procs of 2 procedures: cell (window), kitgate (median_rel_error_pct kit_compare)}} {error: lib/usfx/char: not there} {error: lib/usfx/char: no .tcl file}}

# ::test_decls_check --
#   Purpose: every constraint (testConstraint NAME VALUE at the start of a line: a
#            declaration, not a query [testConstraint NAME]) and every proc (proc NAME at the
#            start of a line, any depth, a leading :: dropped) declared in more than one file of
#            a folder's *.test and *.tcl files (tests/common.tcl among them; a file may
#            declare one name again, as the stand-ins inside its tests do).
#   Arguments: dir (tests/ or a planted copy).
#   Result: sorted list of "constraint NAME: FILE, FILE" and "proc NAME: FILE, FILE"; empty
#           when each is declared in one file. A folder without common.tcl (every test file
#           sources it) is an error, never a pass.
proc ::test_decls_check {dir} {
    if {![file isfile [file join $dir common.tcl]]} { error "test files: no common.tcl in $dir" }
    set where [dict create]
    foreach path [lsort [glob -nocomplain -types f -directory $dir *.test *.tcl]] {
        set f [file tail $path]
        foreach line [split [readfile $path] \n] {
            if {[regexp {^\s*(?:::tcltest::)?testConstraint\s+(\S+)\s+\S} $line -> name]} {
                set key "constraint $name"
            } elseif {[regexp {^\s*proc\s+(\S+)} $line -> name]} {
                set key "proc [regsub {^::} $name {}]"
            } else continue
            if {![dict exists $where $key] || $f ni [dict get $where $key]} { dict lappend where $key $f }
        }
    }
    set bad {}
    dict for {key files} $where {
        if {[llength $files] > 1} { lappend bad "$key: [join $files {, }]" }
    }
    return [lsort $bad]
}

# A copy of tests/'s own files (no subfolder) in a folder of its own under the scratch
# folder, with change (a script run in that copy) applied; check (a command prefix taking
# the copy's folder) on it, or its error.
proc ::tests_planted {name change check} {
    set dir [file join [::tcltest::temporaryDirectory] tests-$name]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -types f -directory [file join $::usfx_root tests] *.test *.tcl] { file copy $f $dir }
    set here [pwd]
    cd $dir
    set rc [catch {
        eval $change
        {*}$check $dir
    } out]
    cd $here
    file delete -force $dir
    return [expr {$rc ? "error: $out" : $out}]
}
proc ::tests_names {dir} { ::test_names_check $dir $::usfx_root }

test structure-tests-1 {every test file is named LAYER-MODULE.test: a domain of lib/usfx and one of its files, or config, flow, repo} -body {
    list [::test_names_check [file join $::usfx_root tests] $::usfx_root] \
        [expr {[llength [glob -directory [file join $::usfx_root tests] *.test]] > 40}]
} -result {{} 1}

test structure-tests-2 {a test file copied under a bad name is named, alone: no layer prefix, a prefix that is no layer, a module that is no file of its domain (wire.tcl is kit's, not char's), a name of another shape; a file of a layer that is no folder passes} -body {
    set layers [join [concat [lsort [glob -tails -types d -directory [file join $::usfx_root lib usfx] *]] $::test_layers] {, }]
    set got [lmap {name} {wire.test sim-wire.test kit-cable.test char-wire.test Kit-wire.test kit-wire-2.test flow-wire.test repo-wire.test} {
        ::tests_planted names [list file copy kit-wire.test $name] ::tests_names
    }]
    list [string map [list $layers LAYERS] $got] [expr {[lsearch -exact [split $layers ", "] kit] >= 0}]
} -result {{{{wire.test: not LAYER-MODULE.test, LAYER one of LAYERS}} {{sim-wire.test: sim is no layer (LAYERS)}} {{kit-cable.test: lib/usfx/kit/ has no cable.tcl}} {{char-wire.test: lib/usfx/char/ has no wire.tcl}} {{Kit-wire.test: not LAYER-MODULE.test, LAYER one of LAYERS}} {{kit-wire-2.test: not LAYER-MODULE.test, LAYER one of LAYERS}} {} {}} 1}

test structure-tests-3 {no test file, no folder, or a tree without lib/usfx's domains is an error, never a pass} -body {
    list [::tests_planted empty {foreach f [glob *.test] { file delete $f }} ::tests_names] \
        [catch {::test_names_check [file join [::tcltest::temporaryDirectory] no-such-tests] $::usfx_root} m1] $m1 \
        [catch {::test_names_check [file join $::usfx_root tests] [file join [::tcltest::temporaryDirectory] no-such-root]} m2] \
        [string match {test files: no domain folder under *} $m2]
} -match glob -result {{error: test files: no \*.test file in *} 1 {test files: * is not a folder} 1 1}

test structure-tests-4 {every constraint and proc of the test files is declared in one file: what several use is in common.tcl alone} -body {
    set common [readfile [file join $::usfx_root tests common.tcl]]
    list [::test_decls_check [file join $::usfx_root tests]] \
        [lmap c {kit ngspice shared sim sta} {regexp -line "^testConstraint $c " $common}] \
        [lmap p {readfile write_text spec_value kit} {regexp -line "^proc ::$p " $common}]
} -result {{} {1 1 1 1 1} {1 1 1 1}}

test structure-tests-5 {a constraint or a proc declared again in another file is named with both files, alone: a reader or a constraint of common.tcl in a test file, a helper of one test file in a second, a name given with ::; a query of a constraint and a second declaration inside one file are not} -body {
    set plant {apply {{text} { set fh [open repo-planted.test w]; puts $fh $text; close $fh }}}
    list [::tests_planted reader [list {*}$plant "proc readfile {path} { return {} }"] ::test_decls_check] \
        [::tests_planted constraint [list {*}$plant "testConstraint kit 1"] ::test_decls_check] \
        [::tests_planted helper [list {*}$plant "    proc ::refs_plant {name edit} { return {} }"] ::test_decls_check] \
        [::tests_planted query [list {*}$plant "if {\[testConstraint kit\]} {}\nproc pl_once {} {}\nproc pl_once {} {}"] ::test_decls_check]
} -result {{{proc readfile: common.tcl, repo-planted.test}} {{constraint kit: common.tcl, repo-planted.test}} {{proc refs_plant: kit-refs.test, repo-planted.test}} {}}

test structure-tests-6 {a folder of test files without common.tcl is an error, never a pass} -body {
    ::tests_planted nocommon {file delete common.tcl} ::test_decls_check
} -match glob -result {error: test files: no common.tcl in *}

cleanupTests
