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

# Progress, stop and resume (issue 28):
# - Progress: each run_decks call (a sweep) counts its points as their end markers arrive
#   and says "N of M points" on the progress channel (usfx::ngspice::progress; none by
#   default, stderr when usfx::flow::run is not quiet) at most once every 5% of the sweep.
# - A clean stop: each ngspice's pid is written into its worker folder (ngspice.pid) and
#   told to a guard (usfx::ngspice::guard: a small bash reading a pipe from this process);
#   when this process ends, by a signal (SIGINT, SIGTERM) or an error, the pipe closes and
#   the guard ends every ngspice still running by its pid.
# - Resume: every point that ends with a clean log is kept in the sweep's folder,
#   DIR/points/KEY.log (its part of the log) and KEY.wave (its wrdata file), KEY the sha1
#   of the worker deck without its control lines, the contents of the files it includes,
#   the .spiceinit and the point's own control lines (usfx::ngspice::point_key). A sweep
#   that finds a point kept runs only the others; every point, run now or kept, is read
#   and judged from the same text, so a resumed sweep returns exactly what a whole one does.

package require usfx::util
package require usfx::par
package require usfx::deck
package require sha1

namespace eval ::usfx::ngspice {
    # Where progress lines go: a channel, or "" for none (usfx::ngspice::progress).
    variable progress ""
    # Where the pool runs ngspice: "local" (this machine) or "slurm ?PARTITION?" (one Slurm
    # job array per sweep; usfx::ngspice::backend).
    variable backend local
    # Digests of included files: path -> {mtime size digest} (usfx::ngspice::deck_digest).
    variable file_digests [dict create]
    # The sweeps under way (several at once when the job's tasks overlap, usfx::par): id ->
    # dict label total done shown (5% steps said) cache params probes meas tasks and the
    # worker folders' open sections and points (usfx::ngspice::Watch).
    variable sweeps [dict create]
    variable sweep_seq 0
    # The pools under way, every task's together (usfx::ngspice::pool): id -> dict workers
    # guard watch left (folders not ended yet) error (why it stopped; "" while well) owner
    # (the coroutine waiting on it; "" outside every task); the folders waiting to start,
    # {priority pool wdir} by priority, then in the order given; the ngspice processes
    # running now, every pool's.
    variable pools [dict create]
    variable pool_seq 0
    variable queue {}
    variable running 0
    # Set when a pool outside every task has something new (vwait).
    variable tick 0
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
#           Errors {USFX SPICE} name the point (its parameters) and the deck; a point's
#           carry -usfx {point (its name) params deck} (usfx::fail with its data).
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
            set data [dict create point $name params [dict remove $p key] deck $where]
            if {![dict exists $sections $tag]} {
                ::usfx::fail SPICE "point $name: did not run (deck $where)" $data
            }
            set lines [dict get $sections $tag]
            if {[lindex $lines end] ne "USFX_END"} {
                ::usfx::fail SPICE "point $name: did not finish (deck $where)" $data
            }
            set lines [::usfx::ngspice::end_artifact $lines [dict get $block tstop_ps]]
            foreach line $lines {
                foreach pat $bad_patterns {
                    if {[regexp $pat $line]} {
                        ::usfx::fail SPICE "point $name: ngspice said \"[string trim $line]\" (deck $where)" $data
                    }
                }
            }
            set values [dict create]
            foreach m $meas {
                set found 0
                foreach line $lines {
                    if {[regexp "^${m}\\s+=\\s+(\\S+)" $line -> v]} {
                        if {![::usfx::finite $v]} {
                            ::usfx::fail SPICE "point $name: meas $m gave \"$v\" (deck $where)" $data
                        }
                        dict set values $m $v
                        set found 1
                        break
                    }
                }
                if {!$found} {
                    ::usfx::fail SPICE "point $name: meas $m did not appear (deck $where)" $data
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

# usfx::ngspice::run_points --
#   Purpose: THE runner of the cell characterisers (usfx::charlib, usfx::seqchar,
#            usfx::leakage, usfx::receiver): numbered points on one deck template, each a
#            block of its own (every parameter fixed), shared among the workers of one
#            pool (run_decks' machinery: resume, progress). The runner alone knows which
#            worker ran which point: each point comes back with the deck and folder that
#            ran it.
#   Arguments: -cell (for messages), -dir (the run folder decks are named from), -sub (a
#              folder under dir the run goes into, e.g. r2; "" for none), -name (deck name
#              for messages; the template in decks/ unless -template), -template (text;
#              optional), -values (its placeholders), -points (list of dicts pt (a whole
#              number naming the point, one per point), what (the point in words), values (its parameters, pt among
#              them), tstop_ps, tstep_ps, optional arc (the arc or procedure, for error
#              data)), -params, -probes, -meas (default none), -workers, -label (words
#              after a point in messages, e.g. "round 2"; default none).
#   Result: the points in order, each with these keys added (a simulated point): meas
#           (dict name -> seconds), wave (dict time_ps and probes in V), deck (the
#           worker deck that ran it, "NAME SUB/wK/deck.cir" from dir; a point kept from an
#           earlier run names its kept file, "kept point points/KEY of LABEL"), folder
#           (the worker folder, or the folder of kept points).
#           Errors: a {USFX ...} error is passed on with its error code and "cell CELL
#           [WHAT] [LABEL]: " in front (WHAT when it is a point's); a failing point's
#           options carry -usfx {cell arc point pt deck folder} (point: its what). Any
#           other error is passed on unchanged.
proc ::usfx::ngspice::run_points {args} {
    set o [::usfx::keys ngspice::run_points $args {cell required dir required sub {default {}}
        name required template optional values required points required params required
        probes required meas {default {}} workers required label {default {}}}]
    dict with o {}
    if {![info exists template]} { set template [::usfx::deck::read $name] }
    set deck [dict create tag "" name $name template $template values $values \
        blocks [::usfx::ngspice::point_blocks $points]]
    try {
        set res [lindex [::usfx::ngspice::Run [file join $dir {*}$sub] $dir [list $deck] \
            $params $probes $meas $workers] 0]
    } trap {USFX} {msg opts} {
        set prefix [string trim "cell $cell $label"]
        set data [expr {[dict exists $opts -usfx] ? [dict get $opts -usfx] : {}}]
        set k [lsearch -exact [lmap p $points {dict get $p pt}] \
            [expr {[dict exists $data params pt] ? int([dict get $data params pt]) : ""}]]
        if {$k >= 0} {
            set p [lindex $points $k]
            set prefix [string trim "cell $cell [dict get $p what] $label"]
            set data [dict create cell $cell arc [expr {[dict exists $p arc] ? [dict get $p arc] : ""}] \
                point [dict get $p what] pt [dict get $p pt] deck [dict get $data deck] \
                folder [expr {[dict exists $data folder] ? [dict get $data folder] : ""}]]
        }
        return -code error -errorcode [dict get $opts -errorcode] -usfx $data "$prefix: $msg"
    }
    return [lmap p $points r $res {
        dict merge $p [dict create meas [dict get $r meas] wave [dict get $r wave] \
            deck [dict get $r deck] folder [dict get $r folder]]
    }]
}

# usfx::ngspice::run_decks --
#   Purpose: run several decks that share parameters and probes (e.g. one net deck per
#            victim driver) on one pool of workers: each deck's blocks are shared among
#            its own worker folders (at least one, more in proportion to its points), and
#            at most `workers` ngspice processes run at once. Every point is judged by its
#            own output, as in run. Points kept in DIR/points by an earlier call on the
#            same decks (a stopped or failed run started again) are not run again: a block
#            with some of its points kept runs the others as blocks of one point each
#            (usfx::ngspice::Single); every point, run now or kept, comes back from its
#            kept text (usfx::ngspice::Read). Progress: one line when the sweep starts and
#            at most one per 5% of its points (usfx::ngspice::Watch).
#   Arguments: -dir RUNDIR, -decks LIST (dicts tag (sub-folder name; "" for none), name,
#              template, values, blocks), -params, -probes, -meas, -workers N.
#   Result: list, one per deck in order, of point lists as run gives, each in the order
#           of its blocks and their points (usfx::ngspice::block_points).
proc ::usfx::ngspice::run_decks {args} {
    set o [::usfx::keys ngspice::run_decks $args {
        dir required decks required params required probes required meas required workers required}]
    dict with o {}
    return [lmap list [::usfx::ngspice::Run $dir $dir $decks $params $probes $meas $workers] {
        lmap r $list { dict remove $r deck folder }
    }]
}

# usfx::ngspice::Run (internal) --
#   Purpose: run_decks' work: plan the points (kept or to run), share them among worker
#            folders, run the pool, gather every point.
#   Arguments: dir (the sweep's folder), base (the folder deck names count from: dir, or
#              a folder above it), decks, params, probes, meas, workers.
#   Result: as run_decks, each point dict with deck and folder too (usfx::ngspice::Gather).
proc ::usfx::ngspice::Run {dir base decks params probes meas workers} {
    variable sweeps
    variable sweep_seq
    set workers [expr {max(1, int($workers))}]
    set cache [file join $dir points]
    set plan [::usfx::ngspice::Plan $decks $params $probes $meas $cache]
    set tasks [::usfx::ngspice::Tasks $dir $base $decks $plan $workers]
    foreach t $tasks {
        set d [lindex $decks [dict get $t deck]]
        ::usfx::ngspice::write_worker [dict get $t wdir] [dict get $d name] [dict get $d template] \
            [dict get $d values] [dict get $t blocks] $params $probes $meas
    }
    set names [lsort -unique [lmap d $decks {dict get $d name}]]
    set label "[join [lrange [file split $dir] end-1 end] /] ([join $names {, }])"
    set id [incr sweep_seq]
    dict set sweeps $id [dict create label $label \
        total [dict get $plan npoints] done [dict get $plan nkept] shown -1 cache $cache \
        params $params probes $probes meas $meas tasks [dict create] open [dict create]]
    foreach t $tasks {
        dict set sweeps $id tasks [dict get $t wdir] [dict create tags [dict get $t tags] stops [dict get $t stops]]
    }
    try {
        ::usfx::ngspice::Said $id [dict get $plan nkept]
        if {[llength $tasks]} {
            ::usfx::ngspice::pool [lmap t $tasks {dict get $t wdir}] $workers [list ::usfx::ngspice::Watch $id]
        }
    } finally {
        dict unset sweeps $id
    }
    return [::usfx::ngspice::Gather $tasks $plan $cache $probes $meas $label]
}

# usfx::ngspice::Plan (internal) --
#   Purpose: the sweep's points: each point's key (usfx::ngspice::point_key), which are
#            kept in cache, and the blocks still to run. Pure but for the look at cache.
#   Arguments: decks, params, probes, meas, cache.
#   Result: dict (the plan) decks (one per deck: dict digest, points (list of {key block
#           point} in order), run (the blocks to run: whole, or single points of a block
#           partly kept)), npoints, nkept, memo (dict {digest single-point block} -> key).
proc ::usfx::ngspice::Plan {decks params probes meas cache} {
    set out {}
    set npoints 0
    set nkept 0
    set memo [dict create]
    foreach d $decks {
        set digest [::usfx::ngspice::deck_digest [dict get $d name] [dict get $d template] [dict get $d values]]
        set pts {}
        set torun {}
        foreach b [dict get $d blocks] {
            set bp [::usfx::ngspice::block_points $b]
            set missing {}
            foreach p $bp {
                set k [::usfx::ngspice::point_key $digest $b $p $params $probes $meas]
                dict set memo [list $digest [::usfx::ngspice::Single $b $p]] $k
                lappend pts [list $k $b $p]
                incr npoints
                if {[::usfx::ngspice::kept $cache $k]} { incr nkept } else { lappend missing $p }
            }
            if {[llength $missing] == [llength $bp]} {
                lappend torun $b
            } else {
                foreach p $missing { lappend torun [::usfx::ngspice::Single $b $p] }
            }
        }
        lappend out [dict create digest $digest points $pts run $torun]
    }
    return [dict create decks $out npoints $npoints nkept $nkept memo $memo]
}

# usfx::ngspice::Tasks (internal) --
#   Purpose: the worker folders of a sweep: a deck gets folders in proportion to its share
#            of the work (usfx::ngspice::cost), its blocks shared among them (assign). Pure.
#   Arguments: dir, base (deck names count from it), decks, plan (usfx::ngspice::Plan),
#              workers.
#   Result: list, largest first, of dicts (a task) deck (its index), wdir (the worker
#           folder), where ("NAME REL/deck.cir", REL the folder from base: what messages
#           and results name), blocks ({index block} list), size (cost), tags (dict log
#           tag -> point key), stops (dict log tag -> tstop_ps).
proc ::usfx::ngspice::Tasks {dir base decks plan workers} {
    set total 0.0
    foreach d [dict get $plan decks] {
        foreach b [dict get $d run] { set total [expr {$total + [::usfx::ngspice::cost $b]}] }
    }
    set tasks {}
    set k 0
    foreach d $decks pd [dict get $plan decks] {
        set n 0.0
        foreach b [dict get $pd run] { set n [expr {$n + [::usfx::ngspice::cost $b]}] }
        set share [expr {$total > 0 ? max(1, int(round(double($workers) * $n / $total))) : 1}]
        set w 0
        foreach wb [::usfx::ngspice::assign [dict get $pd run] $share] {
            set wdir [file join $dir {*}[expr {[dict get $d tag] eq "" ? {} : [list [dict get $d tag]]}] w$w]
            set where "[dict get $d name] [string range $wdir [string length $base/] end]/deck.cir"
            set size 0.0
            set tags [dict create]
            set stops [dict create]
            foreach ib $wb {
                lassign $ib index b
                set size [expr {$size + [::usfx::ngspice::cost $b]}]
                foreach p [::usfx::ngspice::block_points $b] {
                    set tag [join [concat b$index [dict get $p key]] " "]
                    dict set tags $tag [dict get $plan memo [list [dict get $pd digest] [::usfx::ngspice::Single $b $p]]]
                    dict set stops $tag [dict get $b tstop_ps]
                }
            }
            lappend tasks [dict create deck $k wdir $wdir where $where blocks $wb size $size tags $tags stops $stops]
            incr w
        }
        incr k
    }
    # Largest tasks first, so the pool ends together.
    return [lsort -command {apply {{a b} {expr {[dict get $b size] > [dict get $a size] ? 1 : ([dict get $b size] < [dict get $a size] ? -1 : 0)}}}} $tasks]
}

# usfx::ngspice::Gather (internal) --
#   Purpose: every point of a sweep after its pool: each point run now judged by its
#            worker's log (errors name that deck), kept, and read back (collect); then
#            every point of every deck, a kept one from its kept text (Read).
#   Arguments: tasks (Tasks), plan (Plan), cache, probes, meas, label (the sweep's, for a
#              kept point's name).
#   Result: as run_decks, each point dict with deck and folder (collect, Read).
proc ::usfx::ngspice::Gather {tasks plan cache probes meas label} {
    set got [dict create]
    foreach t $tasks {
        foreach {key r} [::usfx::ngspice::collect [dict get $t wdir] [dict get $t where] [dict get $t blocks] \
                             $probes $meas [dict get $t tags] $cache] {
            dict set got $key $r
        }
    }
    set results {}
    foreach pd [dict get $plan decks] {
        set list {}
        foreach e [dict get $pd points] {
            lassign $e key b p
            if {![dict exists $got $key]} {
                dict set got $key [::usfx::ngspice::Read $cache $key $b $p $probes $meas \
                    "kept point [file join points $key] of $label"]
            }
            lappend list [dict get $got $key]
        }
        lappend results $list
    }
    return $results
}

# usfx::ngspice::Single (internal) --
#   Purpose: one point of a block as a block of its own: every parameter fixed, in the
#            point's order (the block's fixed ones, then its swept ones), with the block's
#            tstop_ps and tstep_ps. Pure.
proc ::usfx::ngspice::Single {block p} {
    return [dict create fixed [dict remove $p key] sweep {} \
        tstop_ps [dict get $block tstop_ps] tstep_ps [dict get $block tstep_ps]]
}

# usfx::ngspice::deck_digest --
#   Purpose: what a deck's points depend on besides their own parameters: the sha1 of the
#            worker deck without its control lines (the template with its values, CONTROL
#            empty), the .spiceinit, and the contents of every file an .include or .lib
#            line of it names (one level: the model section file and the cell netlists;
#            files that cannot be read count as their path alone), each in its canonical
#            form (usfx::ngspice::Canonical: Magic writes the same cell's elements in
#            another order, under other names, from one extraction to the next). A file's
#            digest is remembered for its path, modification time and size.
#   Arguments: name (template name, for messages), template, values.
#   Result: 40 hex digits.
proc ::usfx::ngspice::deck_digest {name template values} {
    variable file_digests
    set text [::usfx::deck::expand $name $template [dict merge $values [dict create CONTROL ""]]]
    set parts [list $text [::usfx::ngspice::spiceinit]]
    foreach {- path} [regexp -all -inline -line -nocase {^\s*\.(?:include|lib)\s+"?([^"\s]+)"?} $text] {
        set fd "unreadable"
        if {![catch {file stat $path st}]} {
            set stamp [list $st(mtime) $st(size)]
            if {[dict exists $file_digests $path] && [lrange [dict get $file_digests $path] 0 1] eq $stamp} {
                set fd [lindex [dict get $file_digests $path] 2]
            } elseif {![catch {open $path r} fh]} {
                set fd [::sha1::sha1 -hex [::usfx::ngspice::Canonical [read $fh]]]
                close $fh
                dict set file_digests $path [list {*}$stamp $fd]
            }
        }
        lappend parts "$path $fd"
    }
    return [::sha1::sha1 -hex [join $parts \n]]
}

# usfx::ngspice::Canonical (internal) --
#   Purpose: a netlist's text as the circuit it describes, for its digest: continuation
#            lines joined to their element, words one space apart, each element line
#            without its name (its first word), the lines sorted. Comments and control lines stay as they are (sorted
#            with the rest). Pure.
proc ::usfx::ngspice::Canonical {text} {
    set lines {}
    foreach line [split [string map {"\r" ""} $text] \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines]} {
            lset lines end "[lindex $lines end] $rest"
            continue
        }
        lappend lines $line
    }
    set out {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp {^[A-Za-z]} $line] && [llength $words] > 1} { lset words 0 element }
        lappend out [join $words " "]
    }
    return [join [lsort $out] \n]
}

# usfx::ngspice::point_key --
#   Purpose: the name a point is kept under: the sha1 of its deck's digest and the control
#            lines that run it alone (usfx::ngspice::Single through control_text: its
#            parameters, time step and stop, probes and meas). Pure.
#   Arguments: digest (deck_digest), block, p (one of block_points), params, probes, meas.
#   Result: 40 hex digits.
proc ::usfx::ngspice::point_key {digest block p params probes meas} {
    set ctl [::usfx::ngspice::control_text [list [list 0 [::usfx::ngspice::Single $block $p]]] $params $probes $meas]
    return [::sha1::sha1 -hex "$digest\n$ctl"]
}

# usfx::ngspice::kept --
#   Purpose: whether a point is kept in a cache folder (its log is written last).
proc ::usfx::ngspice::kept {cache key} {
    return [file exists [file join $cache $key.log]]
}

# usfx::ngspice::Keep (internal) --
#   Purpose: keep one point that ended: its wrdata file as KEY.wave (a hard link, or a
#            copy), then its part of the
#            log (the lines between its markers) as KEY.log, each written under a
#            temporary name and renamed, so a point is kept whole or not at all.
#   Arguments: cache, key, wave (the worker's wrdata file), lines.
#   Result: 1 when kept; 0 when the waveform is missing.
proc ::usfx::ngspice::Keep {cache key wave lines} {
    if {![file exists $wave]} { return 0 }
    file mkdir $cache
    set base [file join $cache $key]
    # A second name for the worker's file where the file system allows (no second copy).
    file delete $base.wave.tmp
    if {[catch {file link -hard $base.wave.tmp $wave}]} { file copy -force $wave $base.wave.tmp }
    file rename -force $base.wave.tmp $base.wave
    set fh [open $base.log.tmp w]
    puts -nonewline $fh [join $lines \n]
    close $fh
    file rename -force $base.log.tmp $base.log
    return 1
}

# usfx::ngspice::Read (internal) --
#   Purpose: one point from its kept text, judged as a worker's point is (parse_log on its
#            part of the log, parse_wave and the run's end on its waveform).
#   Arguments: cache, key, block (the point's block), p (the point), probes, meas, where
#              (for messages).
#   Result: dict params meas wave (as run gives) deck (where: the kept point's name)
#           folder (cache); {USFX SPICE} as parse_log and collect, with -usfx {point params
#           deck folder}.
proc ::usfx::ngspice::Read {cache key block p probes meas where} {
    set base [file join $cache $key]
    set fh [open $base.log]
    set lines [::read $fh]
    close $fh
    set one [::usfx::ngspice::Single $block $p]
    try {
        set parsed [::usfx::ngspice::parse_log "USFX_BEGIN b0\n$lines\nUSFX_END b0\n" $where [list [list 0 $one]] \
            [lmap m $meas {lindex $m 0}]]
        set r [::usfx::ngspice::Point $base.wave $p $block $probes [dict get $parsed b0 meas] $where]
    } trap {USFX SPICE} {msg opts} {
        # The kept point is the point of the block (its own parameters), in the cache.
        set data [dict create point [::usfx::ngspice::point_name $p] params [dict remove $p key] \
            deck $where folder $cache]
        return -code error -errorcode [dict get $opts -errorcode] -usfx $data $msg
    }
    return [dict merge $r [dict create deck $where folder $cache]]
}

# usfx::ngspice::Point (internal) --
#   Purpose: a point's result from its wrdata file: the waveform read up to the block's
#            tstop_ps and reaching it within a step.
#   Result: dict params (the point's parameters) meas wave; {USFX SPICE} naming the
#           point when the file is missing, unreadable or ends early, with -usfx {point
#           params deck} (usfx::fail with its data).
proc ::usfx::ngspice::Point {file p block probes meas where} {
    set name [::usfx::ngspice::point_name $p]
    set data [dict create point $name params [dict remove $p key] deck $where]
    if {![file exists $file]} {
        ::usfx::fail SPICE "point $name: no waveform written (deck $where)" $data
    }
    set fh [open $file]
    set text [::read $fh]
    close $fh
    try {
        set wave [::usfx::ngspice::parse_wave $text $probes "point $name (deck $where)" [dict get $block tstop_ps]]
    } trap {USFX SPICE} {msg} {
        ::usfx::fail SPICE $msg $data
    }
    set last [lindex [dict get $wave time_ps] end]
    if {$last < [dict get $block tstop_ps] - [dict get $block tstep_ps]} {
        ::usfx::fail SPICE "point $name: transient stopped at $last ps (deck $where)" $data
    }
    return [dict create params [dict remove $p key] meas $meas wave $wave]
}

# usfx::ngspice::progress --
#   Purpose: where progress lines go (usfx::ngspice::say): a channel, or "" for none.
#   Arguments: optional chan; without it, only the current setting is returned.
#   Result: the setting.
proc ::usfx::ngspice::progress {args} {
    variable progress
    if {[llength $args] > 1} { ::usfx::fail ARGS "ngspice::progress: one channel or none" }
    if {[llength $args]} { set progress [lindex $args 0] }
    return $progress
}

# usfx::ngspice::say --
#   Purpose: one progress line on the progress channel, "usfx: TEXT"; nothing when there is
#            none.
proc ::usfx::ngspice::say {text} {
    variable progress
    if {$progress eq ""} return
    puts $progress "usfx: $text"
    flush $progress
}

# usfx::ngspice::Said (internal) --
#   Purpose: the sweep's progress line when its points done reach a new 5% step (and the
#            first line, step -1 -> the start): "sweep LABEL: N of M points (P%)", with
#            how many were kept from an earlier run on the first line.
#   Arguments: id (the sweep's, in sweeps), kept (points kept, for the first line).
proc ::usfx::ngspice::Said {id {kept 0}} {
    variable sweeps
    if {![dict exists $sweeps $id]} return
    set total [dict get $sweeps $id total]
    set done [dict get $sweeps $id done]
    set step [expr {$total > 0 ? $done * 20 / $total : 20}]
    set shown [dict get $sweeps $id shown]
    if {$shown >= 0 && $step <= $shown} return
    set pct [expr {$total > 0 ? $done * 100 / $total : 100}]
    set text "sweep [dict get $sweeps $id label]: $done of $total points ($pct%)"
    if {$shown < 0 && $kept > 0} { append text ", $kept kept from an earlier run" }
    dict set sweeps $id shown $step
    ::usfx::ngspice::say $text
}

# usfx::ngspice::Watch (internal) --
#   Purpose: a worker's output line as it arrives (the pool's watcher): the lines of the
#            point under way are gathered; at its end marker the point is counted for
#            progress and, when its part of the log holds nothing that condemns it
#            (parse_log), kept (usfx::ngspice::Keep). A point that cannot be kept is left
#            for collect to judge.
#   Arguments: id (the sweep's), wdir (the worker folder), line.
proc ::usfx::ngspice::Watch {id wdir line} {
    variable sweeps
    if {![dict exists $sweeps $id]} return
    if {[regexp {^USFX_BEGIN (.*)$} $line -> tag]} {
        dict set sweeps $id open $wdir [list [string trim $tag]]
        return
    }
    if {![dict exists $sweeps $id open $wdir]} return
    set cur [dict get $sweeps $id open $wdir]
    if {![regexp {^USFX_END (.*)$} $line -> tag]} {
        dict set sweeps $id open $wdir [lappend cur $line]
        return
    }
    dict unset sweeps $id open $wdir
    set tag [string trim $tag]
    if {$tag ne [lindex $cur 0]} return
    dict set sweeps $id done [expr {[dict get $sweeps $id done] + 1}]
    ::usfx::ngspice::Said $id
    set sw [dict get $sweeps $id]
    if {![dict exists $sw tasks $wdir tags $tag]} return
    set key [dict get $sw tasks $wdir tags $tag]
    set lines [lrange $cur 1 end]
    # The point's own judgement of its log lines (a block of one point with no parameter:
    # only its meas names and tstop_ps matter to parse_log).
    catch {
        set one [dict create fixed {} sweep {} tstop_ps [dict get $sw tasks $wdir stops $tag] tstep_ps 1]
        set m [lmap x [dict get $sw meas] {lindex $x 0}]
        ::usfx::ngspice::parse_log "USFX_BEGIN b0\n[join $lines \n]\nUSFX_END b0\n" $wdir [list [list 0 $one]] $m
        set file [file join $wdir wave+[join [split $tag " "] +]]
        ::usfx::ngspice::Keep [dict get $sw cache] $key $file $lines
    }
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

# usfx::ngspice::command --
#   Purpose: the command a worker runs in its folder, on either backend: ngspice in batch on
#            deck.cir, line-buffered (coreutils' stdbuf), so that its echo markers (stdout)
#            and its warnings (stderr) come through one stream line by line and a warning
#            lands in the section of the point that printed it. Pure.
#   Result: the command line (sh words).
proc ::usfx::ngspice::command {} {
    return "stdbuf -oL -eL ngspice -b deck.cir"
}

# usfx::ngspice::guard --
#   Purpose: the guard of a pool: a bash that reads "+PID" (an ngspice started) and "-PID"
#            (it ended) from a pipe this process writes, ignoring SIGINT, SIGTERM and
#            SIGHUP, and "j+JOBID" (a Slurm job submitted) and "j-JOBID" (it ended); when
#            the pipe closes (this process ends, by a signal or an error, or the pool
#            closes it) it cancels every Slurm job still listed (scancel), sends SIGTERM to
#            every pid still listed, and SIGKILL to any still there 2 s later. Tcl's own
#            pipes are closed on exec, so no ngspice holds the guard's pipe open.
#   Result: the pipe (a channel open for writing).
proc ::usfx::ngspice::guard {} {
    set script {
trap '' INT TERM HUP
declare -A live
declare -A jobs
while read -r w; do
    case "$w" in
        +*) live[${w#+}]=1 ;;
        -*) unset "live[${w#-}]" ;;
        j+*) jobs[${w#j+}]=1 ;;
        j-*) unset "jobs[${w#j-}]" ;;
    esac
done
[ ${#jobs[@]} -gt 0 ] && scancel "${!jobs[@]}" 2>/dev/null
pids=("${!live[@]}")
[ ${#pids[@]} -eq 0 ] && exit 0
kill -TERM "${pids[@]}" 2>/dev/null
for i in $(seq 20); do
    alive=0
    for p in "${pids[@]}"; do kill -0 "$p" 2>/dev/null && alive=1; done
    [ $alive -eq 0 ] && exit 0
    sleep 0.1
done
kill -KILL "${pids[@]}" 2>/dev/null
exit 0
}
    set fh [open |[list bash -c $script 2>@ stderr] w]
    fconfigure $fh -buffering line
    return $fh
}

# usfx::ngspice::pool --
#   Purpose: run `ngspice -b deck.cir` (line-buffered) in each folder; each writes
#            ngspice.log (its output and errors, in order) and ngspice.pid in its folder,
#            and its pid is told to the pool's guard (usfx::ngspice::guard), which ends
#            every ngspice of the pool still running if this process ends before they do.
#            Returns when all have ended. Pools of the job's tasks (usfx::par) run side by
#            side: their folders wait in one queue, by their task's priority
#            (usfx::par::priority, lower first) and then in the order given, and a folder starts
#            while fewer ngspice than its pool's `workers` run, counting every pool's
#            (usfx::ngspice::Fill); inside a task the pool gives way while it waits
#            (usfx::par::pause), outside every task it waits in the event loop.
#   Arguments: wdirs, workers, optional watch: a command called with the folder and each
#              line of its output as it arrives (run_decks: progress and keeping points).
#            Under the Slurm backend (usfx::ngspice::backend) the same folders run as one
#            Slurm job array instead (usfx::ngspice::SlurmPool).
#   Result: ""; {USFX SPICE} naming the tool when ngspice (or sh, stdbuf, bash) is not on
#           PATH, before any run, and naming the folder if one cannot start (the ones
#           started are ended by the guard); {USFX STOPPED} when another task of the job
#           failed meanwhile (usfx::ngspice::stop_all).
proc ::usfx::ngspice::pool {wdirs workers {watch {}}} {
    variable backend
    variable pools
    variable pool_seq
    variable queue
    if {[lindex $backend 0] eq "slurm"} {
        return [::usfx::ngspice::SlurmPool $wdirs $workers $watch [lindex $backend 1]]
    }
    # Without the tool every worker's log would only say that no point ran.
    foreach exe {ngspice stdbuf sh bash} {
        if {[auto_execok $exe] eq ""} {
            ::usfx::fail SPICE "ngspice: $exe not found on PATH ([llength $wdirs] decks not run, first [file tail [lindex $wdirs 0]])"
        }
    }
    set id [incr pool_seq]
    dict set pools $id [dict create workers $workers guard [::usfx::ngspice::guard] watch $watch \
        left [llength $wdirs] error {} owner [::usfx::par::me]]
    # Waiting folders in order of their task's priority (lower first), then of arrival.
    set prio [::usfx::par::priority]
    foreach w $wdirs { lappend queue [list $prio $id $w] }
    set queue [lsort -integer -index 0 $queue]
    try {
        ::usfx::ngspice::Fill
        while {[dict get $pools $id left] > 0 && [dict get $pools $id error] eq ""} {
            ::usfx::par::pause ::usfx::ngspice::tick
        }
        set why [dict get $pools $id error]
        if {$why ne ""} { return -code error -errorcode [lindex $why 0] [lindex $why 1] }
    } finally {
        # On an error the guard ends what still runs; otherwise nothing is listed.
        set queue [lmap e $queue {expr {[lindex $e 1] == $id ? [continue] : $e}}]
        catch {close [dict get $pools $id guard]}
        dict unset pools $id
    }
    return ""
}

# usfx::ngspice::Fill (internal) --
#   Purpose: start the waiting folders, in queue order, while fewer ngspice run (every
#            pool's) than the folder's pool allows; a folder that cannot start stops its
#            pool (its error, told to its owner).
proc ::usfx::ngspice::Fill {} {
    variable queue
    variable pools
    variable running
    set rest {}
    foreach e $queue {
        lassign $e prio id wdir
        if {![dict exists $pools $id] || [dict get $pools $id error] ne ""} continue
        if {$running >= [dict get $pools $id workers]} {
            lappend rest $e
            continue
        }
        if {[catch {::usfx::ngspice::Start $id $wdir} msg]} {
            ::usfx::ngspice::Stop $id [list {USFX SPICE} $msg]
        }
    }
    set queue $rest
}

# usfx::ngspice::Start (internal) --
#   Purpose: start ngspice in one folder of pool id: its pid to the pool's guard and into
#            ngspice.pid, its output drained into ngspice.log (usfx::ngspice::_drain).
#   Result: ""; an error naming the folder when it cannot start.
proc ::usfx::ngspice::Start {id wdir} {
    variable pools
    variable running
    # Line-buffered output (coreutils' stdbuf): ngspice writes its echo markers to stdout
    # and its warnings to stderr; both come through one pipe, line by line, so a warning
    # lands in the section of the point that printed it.
    set cmd [list sh -c "cd [list $wdir] && exec [::usfx::ngspice::command] 2>&1"]
    if {[catch {open |$cmd r} pipe]} {
        error "deck in [file tail $wdir]: ngspice did not start: $pipe"
    }
    # sh and stdbuf exec ngspice: the pipe's one pid is ngspice's.
    set pid [pid $pipe]
    puts [dict get $pools $id guard] "+$pid"
    set fh [open [file join $wdir ngspice.pid] w]
    puts $fh $pid
    close $fh
    set log [open [file join $wdir ngspice.log] w]
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list ::usfx::ngspice::_drain $id $pipe $wdir $log $pid]
    incr running
    return ""
}

# usfx::ngspice::Stop (internal) --
#   Purpose: stop pool id with a reason ({errorcode message}): its waiting folders are
#            dropped, its guard closed (which ends its ngspice still running) and its
#            owner woken to raise the reason. The first reason stays.
proc ::usfx::ngspice::Stop {id why} {
    variable pools
    if {![dict exists $pools $id] || [dict get $pools $id error] ne ""} return
    dict set pools $id error $why
    catch {close [dict get $pools $id guard]}
    ::usfx::ngspice::Woken $id
}

# usfx::ngspice::stop_all --
#   Purpose: stop every pool under way (a task of the job failed: usfx::par::on_stop),
#            each raising {USFX STOPPED} with the reason.
proc ::usfx::ngspice::stop_all {reason} {
    variable pools
    foreach id [dict keys $pools] { ::usfx::ngspice::Stop $id [list {USFX STOPPED} $reason] }
}

# usfx::ngspice::Woken (internal) -- wake the owner of pool id (or a pool waiting
#   outside every task).
proc ::usfx::ngspice::Woken {id} {
    variable pools
    variable tick
    if {[dict exists $pools $id] && [dict get $pools $id owner] ne ""} {
        ::usfx::par::wake [dict get $pools $id owner]
    } else {
        incr tick
    }
}

# usfx::ngspice::collect --
#   Purpose: judge every point of one worker folder by its log (parse_log; errors name the
#            worker's deck), keep each (usfx::ngspice::Keep, where the pool's watcher did
#            not) and read it back from what is kept (usfx::ngspice::Point).
#   Arguments: wdir, where (its deck, for messages), wb (its blocks), probes, meas, tags
#              (dict tag -> key of its points), cache.
#   Result: dict key -> point dict as run gives, with deck (where) and folder (wdir);
#           a point's error carries -usfx {point params deck folder}.
proc ::usfx::ngspice::collect {wdir where wb probes meas tags cache} {
    set fh [open [file join $wdir ngspice.log]]
    set log [::read $fh]
    close $fh
    try {
        set parsed [::usfx::ngspice::parse_log $log $where $wb [lmap m $meas {lindex $m 0}]]
        set sections [::usfx::ngspice::Sections $log]
        set results [dict create]
        foreach {index block} [join $wb] {
            foreach p [::usfx::ngspice::block_points $block] {
                set tag [join [concat b$index [dict get $p key]] " "]
                set key [dict get $tags $tag]
                set file [file join $wdir wave+[join [concat b$index [dict get $p key]] +]]
                if {![::usfx::ngspice::kept $cache $key]} {
                    ::usfx::ngspice::Keep $cache $key $file [dict get $sections $tag]
                }
                if {[::usfx::ngspice::kept $cache $key]} { set file [file join $cache $key.wave] }
                set r [::usfx::ngspice::Point $file $p $block $probes [dict get $parsed $tag meas] $where]
                dict set results $key [dict merge $r [dict create deck $where folder $wdir]]
            }
        }
    } trap {USFX SPICE} {msg opts} {
        # A point's error names its worker folder too.
        if {[dict exists $opts -usfx]} { dict set opts -usfx folder $wdir }
        return -options $opts $msg
    }
    return $results
}

# usfx::ngspice::Sections (internal) --
#   Purpose: a worker's log cut at its markers: dict tag -> the lines between
#            USFX_BEGIN TAG and USFX_END TAG. Pure.
proc ::usfx::ngspice::Sections {log} {
    set out [dict create]
    set cur ""
    foreach line [split $log \n] {
        if {[regexp {^USFX_BEGIN (.*)$} $line -> tag]} {
            set cur [string trim $tag]
            dict set out $cur {}
        } elseif {[regexp {^USFX_END } $line]} {
            set cur ""
        } elseif {$cur ne ""} {
            dict lappend out $cur $line
        }
    }
    return $out
}

# usfx::ngspice::_drain --
#   Purpose: a worker's output as it arrives: each line into its ngspice.log and to its
#            pool's watcher; at its end the pipe and log are closed, the guard told the pid
#            has ended, the pool's count of folders left lowered, its owner woken and the
#            next waiting folders started (usfx::ngspice::Fill).
proc ::usfx::ngspice::_drain {id pipe wdir log pid} {
    variable pools
    variable running
    set watch [expr {[dict exists $pools $id] ? [dict get $pools $id watch] : ""}]
    while {[gets $pipe line] >= 0} {
        puts $log $line
        # A watcher that fails stops its pool with the error (never a pool that waits on).
        if {$watch ne "" && [catch {{*}$watch $wdir $line} msg]} {
            ::usfx::ngspice::Stop $id [list {USFX SPICE} "deck in [file tail $wdir]: watching its output: $msg"]
        }
    }
    if {[eof $pipe]} {
        fconfigure $pipe -blocking 1
        catch {close $pipe}
        close $log
        incr running -1
        if {[dict exists $pools $id]} {
            catch {puts [dict get $pools $id guard] "-$pid"}
            dict set pools $id left [expr {[dict get $pools $id left] - 1}]
            ::usfx::ngspice::Woken $id
        }
        ::usfx::ngspice::Fill
    }
}

# usfx::ngspice::backend --
#   Purpose: where the pool (usfx::ngspice::pool) runs ngspice: "local" (this machine, at
#            most `workers` ngspice at once) or "slurm ?PARTITION?" (each sweep one Slurm job
#            array, at most `workers` tasks at once: usfx::ngspice::SlurmPool). The same
#            decks, points and judgement either way: only where ngspice runs changes.
#   Arguments: optional spec; without it, only the current setting is returned.
#   Result: the setting; {USFX ARGS} for a spec that is neither.
proc ::usfx::ngspice::backend {args} {
    variable backend
    if {[llength $args] > 1} { ::usfx::fail ARGS "ngspice::backend: one setting or none" }
    if {[llength $args]} {
        set spec [lindex $args 0]
        if {[catch {llength $spec} n] || !(($spec eq "local")
                || ([lindex $spec 0] eq "slurm" && $n <= 2 && [lindex $spec 1] ne "-"))} {
            ::usfx::fail ARGS "ngspice::backend: \"$spec\" is neither local nor slurm ?PARTITION?"
        }
        set backend $spec
    }
    return $backend
}

# usfx::ngspice::SlurmPool (internal) --
#   Purpose: the pool's Slurm backend: the worker folders run as ONE Slurm job array
#            (sbatch --wait --array=0-(N-1)%WORKERS, usfx::ngspice::SlurmSubmit), task i
#            running `ngspice -b deck.cir` in folder i and writing its ngspice.log there as
#            the local pool does (usfx::ngspice::SlurmScript). When the array has ended,
#            every task is checked (usfx::ngspice::SlurmCheck) and each folder's log is
#            read line by line into the watcher: progress lines and keeping points come
#            at the sweep's end, coarser than locally; collect then judges every point from
#            the log as it does a local run's.
#   Arguments: wdirs, workers, watch (as pool), partition ("" for the cluster's default).
#   Result: ""; {USFX SPICE} as SlurmSubmit and SlurmCheck.
proc ::usfx::ngspice::SlurmPool {wdirs workers watch partition} {
    foreach exe {sbatch scancel stdbuf} {
        if {[auto_execok $exe] eq ""} {
            ::usfx::fail SPICE "ngspice: $exe not found on PATH (Slurm backend; [llength $wdirs] decks not run, first [file tail [lindex $wdirs 0]])"
        }
    }
    set wdirs [lmap w $wdirs {file normalize $w}]
    set jdir [file join [::usfx::ngspice::SlurmHome $wdirs] slurm]
    file delete -force $jdir
    file mkdir $jdir
    set fh [open [file join $jdir job.sh] w]
    puts -nonewline $fh [::usfx::ngspice::SlurmScript $wdirs]
    close $fh
    lassign [::usfx::ngspice::SlurmSubmit $jdir [llength $wdirs] $workers $partition] job rc said
    ::usfx::ngspice::SlurmCheck $jdir $wdirs $job $rc $said
    if {$watch ne ""} {
        foreach wdir $wdirs {
            set fh [open [file join $wdir ngspice.log]]
            set log [::read $fh]
            close $fh
            if {[string index $log end] eq "\n"} { set log [string range $log 0 end-1] }
            foreach line [split $log \n] { {*}$watch $wdir $line }
        }
    }
    return ""
}

# usfx::ngspice::SlurmHome (internal) --
#   Purpose: the folder a sweep's Slurm job lives in: the deepest folder holding every
#            worker folder. Pure.
#   Arguments: wdirs (absolute). Result: the folder.
proc ::usfx::ngspice::SlurmHome {wdirs} {
    set common [file split [file dirname [lindex $wdirs 0]]]
    foreach w $wdirs {
        set parts [file split [file dirname $w]]
        set n 0
        while {$n < [llength $common] && [lindex $common $n] eq [lindex $parts $n]} { incr n }
        set common [lrange $common 0 [expr {$n - 1}]]
    }
    return [file join {*}$common]
}

# usfx::ngspice::SlurmScript --
#   Purpose: the job script of a sweep's Slurm array: it lists the worker folders; task i
#            enters folder i, checks that it holds deck.cir and that ngspice and stdbuf are
#            on the job's PATH, writes its pid into ngspice.pid and runs `ngspice -b
#            deck.cir` line-buffered, stdout and stderr in order into ngspice.log, as the
#            local pool does; it ends its output with "usfx-task: ngspice ended" and exits
#            0 whatever ngspice's status (each point is judged by the log, as locally). A
#            task that cannot run says "usfx-task: ..." naming its folder and exits 2. Pure.
#   Arguments: wdirs (absolute paths, in task order).
#   Result: the script's text.
proc ::usfx::ngspice::SlurmScript {wdirs} {
    set list [join [lmap w $wdirs {string cat "    '" [string map {' '\\''} $w] "'"}] \n]
    return "#!/bin/bash
# Usfx: one Slurm array task per worker folder of this sweep (usfx::ngspice::SlurmScript).
folders=(
$list
)
i=\${SLURM_ARRAY_TASK_ID:-}
case \"\$i\" in ''|*\[!0-9\]*) echo \"usfx-task: no array task id (\$i)\"; exit 2 ;; esac
d=\${folders\[\$i\]:-}
\[ -n \"\$d\" \] || { echo \"usfx-task: task \$i has no folder\"; exit 2; }
cd \"\$d\" 2>/dev/null || { echo \"usfx-task: folder \$d cannot be entered\"; exit 2; }
\[ -f deck.cir \] || { echo \"usfx-task: no deck.cir in \$d\"; exit 2; }
for exe in ngspice stdbuf; do
    command -v \$exe >/dev/null 2>&1 || { echo \"usfx-task: \$exe not on the job's PATH for \$d\"; exit 2; }
done
[::usfx::ngspice::command] >ngspice.log 2>&1 &
echo \$! >ngspice.pid
wait \$!
echo \"usfx-task: ngspice ended (\$?) in \$d\"
exit 0
"
}

# usfx::ngspice::SlurmSubmit (internal) --
#   Purpose: submit a sweep's job array and wait for its end: sbatch --wait --parsable
#            --array=0-(N-1)%WORKERS, one CPU a task, never requeued (a task whose launch
#            fails ends failed, where Slurm would otherwise hold it and sbatch wait on it
#            for ever), each task's output in JDIR/task-I.out, the job's id in JDIR/job.id;
#            the id is told to the pool's guard (usfx::ngspice::guard), which cancels the
#            job if this process ends first. Inside a task (usfx::par) the wait gives way to
#            the other tasks.
#   Arguments: jdir (holds job.sh), n (tasks), workers, partition ("" for the default).
#   Result: list {job rc said}: the job's id ("" when none was given), sbatch's exit (0 or
#           1) and what it printed.
proc ::usfx::ngspice::SlurmSubmit {jdir n workers partition} {
    set cmd [list stdbuf -oL sbatch --parsable --wait --array=0-[expr {$n - 1}]%$workers \
        --job-name=usfx --ntasks=1 --cpus-per-task=1 --no-requeue --chdir=$jdir \
        --output=[file join $jdir task-%a.out]]
    if {$partition ne ""} { lappend cmd --partition=$partition }
    lappend cmd [file join $jdir job.sh]
    set guard [::usfx::ngspice::guard]
    set job ""
    set said {}
    try {
        set fh [open |[concat $cmd [list 2>@1]] r]
        # Inside a task (usfx::par) the wait gives way, so other tasks' arrays run too.
        set me [::usfx::par::me]
        if {$me ne ""} {
            fconfigure $fh -blocking 0
            fileevent $fh readable [list ::usfx::par::wake $me]
        }
        while {1} {
            while {[gets $fh line] >= 0} {
                lappend said $line
                if {$job eq "" && [regexp {^(\d+)(;\S*)?$} $line -> job]} {
                    puts $guard "j+$job"
                    set jf [open [file join $jdir job.id] w]
                    puts $jf $job
                    close $jf
                }
            }
            if {[eof $fh] || $me eq ""} break
            ::usfx::par::pause
        }
        fconfigure $fh -blocking 1
        set rc [catch {close $fh}]
        if {$job ne ""} { puts $guard "j-$job" }
    } finally {
        catch {close $guard}
    }
    return [list $job $rc [join $said \n]]
}

# usfx::ngspice::SlurmCheck (internal) --
#   Purpose: a sweep's Slurm array after it ended: submitted, every task ran ngspice (its
#            output ends with "usfx-task: ngspice ended") and left ngspice.log in its
#            folder, and sbatch ended well. Never a skip.
#   Arguments: jdir, wdirs (in task order), job, rc, said (SlurmSubmit's result).
#   Result: ""; {USFX SPICE} naming the folder of the first task that did not run ngspice
#           (with the last line of its output) or left no log, or naming jdir when sbatch
#           submitted nothing or exited non-zero.
proc ::usfx::ngspice::SlurmCheck {jdir wdirs job rc said} {
    set last [lindex [split [string trim $said] \n] end]
    if {$job eq ""} {
        ::usfx::fail SPICE "Slurm: sbatch submitted no job array for [llength $wdirs] decks in $jdir: $last"
    }
    set i 0
    foreach wdir $wdirs {
        set out [file join $jdir task-$i.out]
        set text ""
        if {![catch {open $out} fh]} {
            set text [::read $fh]
            close $fh
        }
        if {![regexp -line {^usfx-task: ngspice ended } $text]} {
            set why [lindex [split [string trim $text] \n] end]
            if {$why eq ""} { set why "no output" }
            ::usfx::fail SPICE "deck in $wdir: Slurm task $i of job $job did not run ngspice: $why"
        }
        if {![file exists [file join $wdir ngspice.log]]} {
            ::usfx::fail SPICE "deck in $wdir: Slurm task $i of job $job left no ngspice.log"
        }
        incr i
    }
    if {$rc} {
        ::usfx::fail SPICE "Slurm: job $job in $jdir: sbatch exited non-zero: $last"
    }
    return ""
}

::usfx::par::on_stop ::usfx::ngspice::stop_all

package provide usfx::ngspice 0.1
