# ngspice.tcl -- the one layer that runs ngspice.
#
# A job is one deck plus a list of blocks. A block sets some parameters once (fixed) and
# sweeps up to four more with nested ngspice foreach loops (sweep); every point runs one
# transient, writes its probe waveforms with wrdata and prints its meas results.
# Blocks are shared among workers, one ngspice process per worker, each in its own run
# folder with a .spiceinit that sets num_threads=1. The deck and its models load once per
# worker. ngspice exits 0 whatever happens, so every point is judged by its own output:
# a point that is missing, printed an error, failed a meas or wrote no waveform is an
# error naming the point and the worker's deck; never a default value.

package require usfx::util
package require usfx::deck

namespace eval ::usfx::ngspice {
    # Lines that condemn a point when they appear in its part of the log.
    variable bad_patterns {
        {(?i)\merror\M}
        {(?i)\mfailed\M}
        {(?i)timestep too small}
        {(?i)simulation\(s\) aborted}
        {(?i)singular matrix}
        {No\. of Data Rows : 0}
        {(?i)\mwarning\M}
    }
    variable loopvars {pa pb pc pd}
}

# usfx::ngspice::spiceinit --
#   Purpose: text of the .spiceinit written into every run folder. Pure.
proc ::usfx::ngspice::spiceinit {} {
    return "* Usfx run folder: one thread per ngspice run, the kit's BSIM compatibility mode\nset num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
}

# usfx::ngspice::block_points --
#   Purpose: the points of a block in the order the nested loops run them. Pure.
#   Arguments: block dict (fixed, sweep = list of {param values}).
#   Result: list of dicts param -> value (fixed and swept together), each with key
#           "key" = the list of swept values that names the point in the log.
proc ::usfx::ngspice::block_points {block} {
    set points [list [dict create]]
    foreach {param values} [join [dict get $block sweep]] {
        set next {}
        foreach p $points {
            foreach v $values {
                lappend next [dict merge $p [dict create $param $v]]
            }
        }
        set points $next
    }
    set out {}
    foreach p $points {
        set key [dict values $p]
        lappend out [dict merge [dict get $block fixed] $p [dict create key $key]]
    }
    return $out
}

# usfx::ngspice::control_text --
#   Purpose: the .control lines of one worker. Pure.
#   Arguments: blocks (list of {index block}), params (every parameter a block must set),
#              probes (node names to write), meas (list of {name spec} for `meas tran`).
#   Result: control text. {USFX SPICE} if a block does not set every parameter exactly
#           once, sweeps more than four, or a swept value is not a plain number.
proc ::usfx::ngspice::control_text {blocks params probes meas} {
    variable loopvars
    set vecs [join [lmap p $probes {string cat "v(" $p ")"}] " "]
    set out "set wr_singlescale\nset wr_vecnames\noption numdgt=9\n"
    foreach {index block} [join $blocks] {
        set fixed [dict get $block fixed]
        set sweep [dict get $block sweep]
        if {[llength $sweep] > [llength $loopvars]} {
            ::usfx::fail SPICE "block $index: sweeps [llength $sweep] parameters, at most [llength $loopvars]"
        }
        set set [concat [dict keys $fixed] [lmap s $sweep {lindex $s 0}]]
        foreach p $params {
            if {[llength [lsearch -all -exact $set $p]] != 1} {
                ::usfx::fail SPICE "block $index: parameter $p must be set exactly once"
            }
        }
        foreach p $set {
            if {$p ni $params} { ::usfx::fail SPICE "block $index: unknown parameter $p" }
        }
        append out "* block $index\n"
        set depth 0
        set names {}
        foreach s $sweep {
            lassign $s p values
            foreach v $values { ::usfx::ngspice::plain "block $index: $p" $v }
            set var [lindex $loopvars $depth]
            append out "[string repeat { } $depth]foreach $var [join $values { }]\n"
            lappend names $var
            incr depth
        }
        set pad [string repeat " " $depth]
        set tag [join [concat b$index [lmap n $names {string cat "\$" $n}]] " "]
        set file [join [concat b$index [lmap n $names {string cat "\$" $n}]] "+"]
        # Everything a point does is inside its section of the log, so that what ngspice
        # says while setting its parameters (an unknown name, a bad PWL) condemns it.
        append out "${pad}echo USFX_BEGIN $tag\n"
        dict for {p v} $fixed {
            ::usfx::ngspice::plain "block $index: $p" $v
            append out "${pad}alterparam $p=$v\n"
        }
        set i 0
        foreach s $sweep {
            append out "${pad}alterparam [lindex $s 0]=\$[lindex $names $i]\n"
            incr i
        }
        append out "${pad}reset\n"
        # The transient runs half a step past tstop_ps: ngspice 45 can fail "Timestep too
        # small" at the very end of a run whose stop is a whole number of maximum steps (its
        # time, summed step by step, stops a hair short of the end; seen on 13.5 ns net runs
        # at 10 ps); half a step more leaves a normal last step. The waveform still must
        # reach tstop_ps (collect).
        set stop [expr {[dict get $block tstop_ps] + 0.5 * [dict get $block tstep_ps]}]
        append out "${pad}tran [dict get $block tstep_ps]p ${stop}p 0 [dict get $block tstep_ps]p\n"
        foreach m $meas {
            append out "${pad}meas tran [lindex $m 0] [lindex $m 1]\n"
        }
        append out "${pad}wrdata wave+$file $vecs\n"
        append out "${pad}echo USFX_END $tag\n"
        append out "${pad}destroy all\n"
        for {set d [expr {$depth - 1}]} {$d >= 0} {incr d -1} {
            append out "[string repeat { } $d]end\n"
        }
    }
    append out "quit\n"
    return $out
}

# usfx::ngspice::plain --
#   Purpose: a parameter value must be a plain finite number. Pure.
#   Result: the value; {USFX SPICE} naming what otherwise.
proc ::usfx::ngspice::plain {what v} {
    if {![::usfx::finite $v]} {
        ::usfx::fail SPICE "$what: not a number: \"$v\""
    }
    return $v
}

# usfx::ngspice::cost --
#   Purpose: the work of a block: its points times its time steps (tstop / tstep), which
#            is what a transient's cost follows (see ../shared/notes/ngspice-here.md). Pure.
proc ::usfx::ngspice::cost {block} {
    return [expr {[llength [::usfx::ngspice::block_points $block]] * double([dict get $block tstop_ps]) / [dict get $block tstep_ps]}]
}

# usfx::ngspice::assign --
#   Purpose: share blocks among workers, the costliest first onto the least loaded
#            (cost: usfx::ngspice::cost). Pure.
#   Result: list (one per worker that has work) of lists of {index block}.
proc ::usfx::ngspice::assign {blocks workers} {
    set sized {}
    set i 0
    foreach b $blocks {
        lappend sized [list $i [::usfx::ngspice::cost $b] $b]
        incr i
    }
    set load [lrepeat $workers 0.0]
    set work [lrepeat $workers {}]
    foreach s [lsort -real -decreasing -index 1 $sized] {
        lassign $s index n b
        set w 0
        for {set k 1} {$k < $workers} {incr k} {
            if {[lindex $load $k] < [lindex $load $w]} { set w $k }
        }
        lset load $w [expr {[lindex $load $w] + $n}]
        set list [lindex $work $w]
        lappend list [list $index $b]
        lset work $w $list
    }
    return [lmap w $work {if {$w eq {}} continue; lsort -integer -index 0 $w}]
}

# usfx::ngspice::parse_log --
#   Purpose: cut a worker's log into points and judge each. Pure.
#   Arguments: log (text), where (deck path for messages), blocks (list of {index block}),
#              meas (names expected per point).
#   Result: dict "bINDEX KEY..." -> dict meas {name seconds}.
#           Errors {USFX SPICE} name the point (its parameters) and the deck.
proc ::usfx::ngspice::parse_log {log where blocks meas} {
    variable bad_patterns
    set sections [dict create]
    set cur ""
    foreach line [split $log \n] {
        if {[regexp {^USFX_BEGIN (.*)$} $line -> tag]} {
            set cur [string trim $tag]
            dict set sections $cur {}
            continue
        }
        if {[regexp {^USFX_END (.*)$} $line -> tag]} {
            if {[string trim $tag] ne $cur} {
                ::usfx::fail SPICE "$where: log out of order at USFX_END $tag"
            }
            dict set sections $cur [list {*}[dict get $sections $cur] USFX_END]
            set cur ""
            continue
        }
        if {$cur ne ""} {
            dict lappend sections $cur $line
        }
    }
    set out [dict create]
    foreach {index block} [join $blocks] {
        foreach p [::usfx::ngspice::block_points $block] {
            set tag [join [concat b$index [dict get $p key]] " "]
            set name [::usfx::ngspice::point_name $p]
            if {![dict exists $sections $tag]} {
                ::usfx::fail SPICE "point $name: did not run (deck $where)"
            }
            set lines [dict get $sections $tag]
            if {[lindex $lines end] ne "USFX_END"} {
                ::usfx::fail SPICE "point $name: did not finish (deck $where)"
            }
            set lines [::usfx::ngspice::end_artifact $lines [dict get $block tstop_ps]]
            foreach line $lines {
                foreach pat $bad_patterns {
                    if {[regexp $pat $line]} {
                        ::usfx::fail SPICE "point $name: ngspice said \"[string trim $line]\" (deck $where)"
                    }
                }
            }
            set values [dict create]
            foreach m $meas {
                set found 0
                foreach line $lines {
                    if {[regexp "^${m}\\s+=\\s+(\\S+)" $line -> v]} {
                        if {![::usfx::finite $v]} {
                            ::usfx::fail SPICE "point $name: meas $m gave \"$v\" (deck $where)"
                        }
                        dict set values $m $v
                        set found 1
                        break
                    }
                }
                if {!$found} {
                    ::usfx::fail SPICE "point $name: meas $m did not appear (deck $where)"
                }
            }
            dict set out $tag [dict create meas $values]
        }
    }
    return $out
}

# usfx::ngspice::end_artifact --
#   Purpose: drop ngspice 45's end-of-run artifact from a point's log lines. Pure. The
#            transient runs half a step past tstop_ps (control_text); ngspice can still end
#            it with "Timestep too small; time = T" at T at or past tstop_ps, its own stop
#            (a last step of 1e-24 s left by its time sum), followed by "tran
#            simulation(s) aborted". Seen at 1 ps steps on 3080.5 ps runs and at 10 ps on
#            13.5 ns ones, with the waveform complete. That pair of lines is dropped when T
#            is at or past tstop_ps; any earlier failure stays and condemns the point (and
#            collect still checks that the waveform reaches tstop_ps).
#   Arguments: lines (the point's log lines), tstop_ps (the end the point needs, ps).
#   Result: the lines without the artifact.
proc ::usfx::ngspice::end_artifact {lines tstop_ps} {
    set out {}
    set drop 0
    foreach line $lines {
        if {[regexp {(?i)timestep too small; time = (\S+),} $line -> t]
            && [::usfx::finite $t] && [::usfx::s2ps $t] >= $tstop_ps} {
            set drop 1
            continue
        }
        if {$drop && [regexp {(?i)simulation\(s\) aborted} $line]} {
            set drop 0
            continue
        }
        lappend out $line
    }
    return $out
}

# usfx::ngspice::point_name --
#   Purpose: a point's parameters as one readable word list, for messages. Pure.
proc ::usfx::ngspice::point_name {p} {
    set words {}
    dict for {k v} $p {
        if {$k eq "key"} continue
        lappend words $k=$v
    }
    return [join $words " "]
}

# usfx::ngspice::parse_wave --
#   Purpose: read the text of one wrdata file (wr_singlescale, wr_vecnames). Pure.
#   Arguments: text, probes (node names, in the file's order), where (for messages),
#              optional until_ps: rows past it are not read (the half step a run goes past
#              its tstop_ps, where ngspice 45's end-of-run artifact can repeat a time; see
#              end_artifact).
#   Result: dict time_ps {...} and one key per probe with volts; time strictly increasing.
proc ::usfx::ngspice::parse_wave {text probes where {until_ps {}}} {
    set lines [split [string trim $text] \n]
    set head [lindex $lines 0]
    set want [concat time [lmap p $probes {string cat "v(" $p ")"}]]
    if {[regexp -all -inline {\S+} $head] ne $want} {
        ::usfx::fail SPICE "$where: waveform header \"$head\" is not \"$want\""
    }
    set t {}
    set cols [lrepeat [llength $probes] {}]
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != [llength $want]} {
            ::usfx::fail SPICE "$where: waveform row has [llength $row] values, not [llength $want]"
        }
        foreach x $row {
            if {![::usfx::finite $x]} { ::usfx::fail SPICE "$where: waveform value \"$x\" is not a number" }
        }
        set ti [::usfx::s2ps [lindex $row 0]]
        # 1 fs of slack: a row at until_ps itself reads back a hair past it (4.0e-09 s).
        if {$until_ps ne "" && $ti > $until_ps + 1e-3} break
        if {[llength $t] && $ti <= [lindex $t end]} {
            ::usfx::fail SPICE "$where: waveform time does not increase at [lindex $row 0] s"
        }
        lappend t $ti
        set i 0
        foreach v [lrange $row 1 end] {
            lset cols $i end+1 [expr {double($v)}]
            incr i
        }
    }
    if {[llength $t] < 2} {
        ::usfx::fail SPICE "$where: waveform has no data rows"
    }
    set out [dict create time_ps $t]
    foreach p $probes c $cols { dict set out $p $c }
    return $out
}

# usfx::ngspice::run --
#   Purpose: run a job: write one deck per worker, run them in parallel, judge every point.
#   Arguments: -dir RUNDIR, -name DECKNAME (template name, for messages), -template TEXT,
#              -values DICT (every placeholder but CONTROL, which is filled here per
#              worker), -blocks LIST,
#              -params LIST (every swept/fixed parameter), -probes LIST, -meas LIST of
#              {name spec}, -workers N.
#   Result: list of point dicts: params (dict), meas (dict name -> seconds),
#           wave (dict time_ps and probes in V). Errors as parse_log; a worker that
#           cannot start is {USFX SPICE} naming its deck.
proc ::usfx::ngspice::run {args} {
    set o [::usfx::keys ngspice::run $args {
        dir required name required template required values required blocks required params required
        probes required meas required workers required}]
    dict with o {}
    set deck [dict create tag "" name $name template $template values $values blocks $blocks]
    return [lindex [::usfx::ngspice::run_decks -dir $dir -decks [list $deck] -params $params \
        -probes $probes -meas $meas -workers $workers] 0]
}

# usfx::ngspice::point_blocks --
#   Purpose: blocks of numbered points: one block per point, every parameter fixed (its
#            values), with its own tstop_ps and tstep_ps. Pure.
proc ::usfx::ngspice::point_blocks {points} {
    return [lmap p $points {
        dict create fixed [dict get $p values] sweep {} tstop_ps [dict get $p tstop_ps] tstep_ps [dict get $p tstep_ps]
    }]
}

# usfx::ngspice::run_round --
#   Purpose: one round of numbered points on one deck template, one ngspice::run call:
#            each point is a block of its own (every parameter fixed), the points shared
#            among the workers, in the round's folder dir/rROUND. The one runner of the
#            cell characterisers that search in rounds (usfx::seqchar, usfx::receiver).
#   Arguments: -cell (for messages), -dir, -round, -name (template in decks/), -values
#              (its placeholders), -points (list of dicts pt (0, 1, ... in order), what
#              (the point in words), values (its parameters, pt among them), tstop_ps,
#              tstep_ps), -params, -probes, -workers.
#   Result: list {points where}: the points, each with its wave; where: dict pt -> deck
#           (NAME rROUND/wK/deck.cir). An ngspice error is passed on with its error code
#           and the point (or the cell) and the round in front; a point without a result
#           is {USFX SPICE}.
proc ::usfx::ngspice::run_round {args} {
    set o [::usfx::keys ngspice::run_round $args {cell required dir required round required
        name required values required points required params required probes required workers required}]
    dict with o {}
    set blocks [::usfx::ngspice::point_blocks $points]
    set where [dict create]
    set w 0
    foreach wb [::usfx::ngspice::assign $blocks [expr {max(1, int($workers))}]] {
        foreach ib $wb { dict set where [lindex $ib 0] "$name r$round/w$w/deck.cir" }
        incr w
    }
    if {[catch {
        ::usfx::ngspice::run -dir [file join $dir r$round] -name $name \
            -template [::usfx::deck::read $name] -values $values -blocks $blocks \
            -params $params -probes $probes -meas {} -workers $workers
    } res opts]} {
        set prefix "cell $cell round $round"
        if {[regexp {pt=(\d+)} $res -> n] && $n < [llength $points]} {
            set prefix "cell $cell [dict get [lindex $points $n] what] round $round"
        }
        # The runner names a deck inside the round's folder: put the round in front.
        set res [string map [list "deck $name w" "deck $name r$round/w"] $res]
        return -code error -errorcode [dict get $opts -errorcode] "$prefix: $res"
    }
    foreach one $res {
        set n [expr {int([dict get $one params pt])}]
        set p [lindex $points $n]
        dict set p wave [dict get $one wave]
        lset points $n $p
    }
    foreach p $points {
        if {![dict exists $p wave]} {
            ::usfx::fail SPICE "cell $cell [dict get $p what]: no result came back (deck [dict get $where [dict get $p pt]])"
        }
    }
    return [list $points $where]
}

# usfx::ngspice::run_decks --
#   Purpose: run several decks that share parameters and probes (e.g. one net deck per
#            victim driver) on one pool of workers: each deck's blocks are shared among
#            its own worker folders (at least one, more in proportion to its points), and
#            at most `workers` ngspice processes run at once. Every point is judged by its
#            own output, as in run.
#   Arguments: -dir RUNDIR, -decks LIST (dicts tag (sub-folder name; "" for none), name,
#              template, values, blocks), -params, -probes, -meas, -workers N.
#   Result: list, one per deck in order, of point lists as run gives.
proc ::usfx::ngspice::run_decks {args} {
    set o [::usfx::keys ngspice::run_decks $args {
        dir required decks required params required probes required meas required workers required}]
    dict with o {}
    set workers [expr {max(1, int($workers))}]
    set total 0.0
    foreach d $decks {
        foreach b [dict get $d blocks] { set total [expr {$total + [::usfx::ngspice::cost $b]}] }
    }
    # Tasks: {deck index, worker folder, blocks}; a deck gets folders in proportion to its
    # share of the work (usfx::ngspice::cost).
    set tasks {}
    set k 0
    foreach d $decks {
        set n 0.0
        foreach b [dict get $d blocks] { set n [expr {$n + [::usfx::ngspice::cost $b]}] }
        set share [expr {$total > 0 ? max(1, int(round(double($workers) * $n / $total))) : 1}]
        set w 0
        foreach wb [::usfx::ngspice::assign [dict get $d blocks] $share] {
            set wdir [file join $dir {*}[expr {[dict get $d tag] eq "" ? {} : [list [dict get $d tag]]}] w$w]
            set where "[dict get $d name] [string range $wdir [string length $dir/] end]/deck.cir"
            set size 0.0
            foreach ib $wb { set size [expr {$size + [::usfx::ngspice::cost [lindex $ib 1]]}] }
            lappend tasks [dict create deck $k wdir $wdir where $where blocks $wb size $size]
            incr w
        }
        incr k
    }
    # Largest tasks first, so the pool ends together.
    set tasks [lsort -command {apply {{a b} {expr {[dict get $b size] > [dict get $a size] ? 1 : ([dict get $b size] < [dict get $a size] ? -1 : 0)}}}} $tasks]
    foreach t $tasks {
        set d [lindex $decks [dict get $t deck]]
        ::usfx::ngspice::write_worker [dict get $t wdir] [dict get $d name] [dict get $d template] \
            [dict get $d values] [dict get $t blocks] $params $probes $meas
    }
    ::usfx::ngspice::pool [lmap t $tasks {dict get $t wdir}] $workers
    set results [lrepeat [llength $decks] {}]
    foreach t $tasks {
        set r [::usfx::ngspice::collect [dict get $t wdir] [dict get $t where] [dict get $t blocks] $probes $meas]
        set i [dict get $t deck]
        lset results $i [concat [lindex $results $i] $r]
    }
    return $results
}

# usfx::ngspice::write_worker --
#   Purpose: a worker folder: .spiceinit (one thread) and the deck with its control lines.
proc ::usfx::ngspice::write_worker {wdir name template values blocks params probes meas} {
    file delete -force $wdir
    file mkdir $wdir
    set fh [open [file join $wdir .spiceinit] w]
    puts -nonewline $fh [::usfx::ngspice::spiceinit]
    close $fh
    set ctl [::usfx::ngspice::control_text $blocks $params $probes $meas]
    set text [::usfx::deck::expand $name $template [dict merge $values [dict create CONTROL $ctl]]]
    set fh [open [file join $wdir deck.cir] w]
    puts -nonewline $fh $text
    close $fh
}

# usfx::ngspice::pool --
#   Purpose: run `ngspice -b deck.cir` (line-buffered) in each folder, at most `workers` at once; each
#            writes ngspice.log in its folder. Returns when all have ended.
#            {USFX SPICE} naming the tool when ngspice (or sh, stdbuf) is not on PATH,
#            before any run, and naming the folder if one cannot start.
proc ::usfx::ngspice::pool {wdirs workers} {
    variable done
    variable running 0
    # Without the tool every worker's log would only say that no point ran.
    foreach exe {ngspice stdbuf sh} {
        if {[auto_execok $exe] eq ""} {
            ::usfx::fail SPICE "ngspice: $exe not found on PATH ([llength $wdirs] decks not run, first [file tail [lindex $wdirs 0]])"
        }
    }
    set done [dict create]
    set queue $wdirs
    while {[llength $queue] || $running > 0} {
        while {[llength $queue] && $running < $workers} {
            set wdir [lindex $queue 0]
            set queue [lrange $queue 1 end]
            # Line-buffered output (coreutils' stdbuf): ngspice writes its echo markers to
            # stdout and its warnings to stderr; with stdout block-buffered into the log, a
            # warning could land in an earlier point's section and condemn the wrong point.
            set cmd [list sh -c "cd [list $wdir] && exec stdbuf -oL -eL ngspice -b deck.cir > ngspice.log 2>&1"]
            if {[catch {open |$cmd r} pipe]} {
                ::usfx::fail SPICE "deck in [file tail $wdir]: ngspice did not start: $pipe"
            }
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ::usfx::ngspice::_drain $pipe $wdir]
            incr running
        }
        vwait ::usfx::ngspice::done
    }
}

# usfx::ngspice::collect --
#   Purpose: judge every point of one worker folder by its log and read its waveforms.
#   Result: list of point dicts as run gives.
proc ::usfx::ngspice::collect {wdir where wb probes meas} {
    set fh [open [file join $wdir ngspice.log]]
    set log [::read $fh]
    close $fh
    set parsed [::usfx::ngspice::parse_log $log $where $wb [lmap m $meas {lindex $m 0}]]
    set results {}
    foreach {index block} [join $wb] {
        foreach p [::usfx::ngspice::block_points $block] {
            set key [dict get $p key]
            set tag [join [concat b$index $key] " "]
            set file [file join $wdir wave+[join [concat b$index $key] +]]
            if {![file exists $file]} {
                ::usfx::fail SPICE "point [::usfx::ngspice::point_name $p]: no waveform written (deck $where)"
            }
            set fh [open $file]
            set wave [::usfx::ngspice::parse_wave [::read $fh] $probes "point [::usfx::ngspice::point_name $p] (deck $where)" \
                [dict get $block tstop_ps]]
            close $fh
            set last [lindex [dict get $wave time_ps] end]
            if {$last < [dict get $block tstop_ps] - [dict get $block tstep_ps]} {
                ::usfx::fail SPICE "point [::usfx::ngspice::point_name $p]: transient stopped at $last ps (deck $where)"
            }
            dict unset p key
            lappend results [dict create params $p meas [dict get $parsed $tag meas] wave $wave]
        }
    }
    return $results
}

proc ::usfx::ngspice::_drain {pipe tag} {
    variable done
    variable running
    read $pipe
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        incr running -1
        dict set done $tag 1
    }
}

package provide usfx::ngspice 0.1
