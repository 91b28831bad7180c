# par.tcl -- the job's independent pieces run side by side in one Tcl process (issue 27,
# step 1): each piece is a task, a Tcl coroutine; a task that waits for its ngspice runs
# (usfx::ngspice::pool) yields, so the other tasks' runs fill the cores meanwhile. Nothing
# here runs a process or counts cores: the runner's pool keeps at most `workers` ngspice
# running across every task; this module only starts, wakes and awaits the tasks.
#
#   set t [usfx::par::start CMD ARG ...]   a task running the command (it starts at once
#                                          and runs until it first waits)
#   usfx::par::await $t                    its result, or its error with its options
#   usfx::par::all {t1 t2 ...}             every result, in the given order
#   usfx::par::pause                       inside a task: give way until woken
#                                          (usfx::par::wake); outside: one pass of
#                                          the event loop's waiting (vwait)
#
# Every result is the task's own: no task reads another's state but through its result,
# so what a job computes does not depend on the order in which its tasks end (nor on the
# number of workers). When a task fails, the pieces still running are stopped at once
# (the hooks registered with usfx::par::on_stop: the runner ends its ngspice) and the
# first await raises the FIRST failure, its text and options (the -usfx data among them)
# as they were, once every task has ended; the tasks stopped because of it are not named.

package require usfx::util

namespace eval ::usfx::par {
    # Tasks: id -> dict state (running|done) waiters (coroutines to wake at its end) and,
    # when done, code result opts.
    variable tasks [dict create]
    variable seq 0
    # The first task that failed ("" when none), and the hooks that stop the others.
    variable failed ""
    variable stops {}
    # Set at each task's end, for a waiter outside every task (vwait).
    variable tick 0
}

# usfx::par::start --
#   Purpose: start a task: the command (a list: a command and its arguments) runs as a
#            coroutine of its own, now, until it first gives way (usfx::par::pause).
#   Arguments: ?-priority N? (a whole number: lower goes first where the task's work
#              waits in a queue, usfx::ngspice::pool; default the priority of the task
#              that starts it, 0 outside every task), the command and its arguments.
#   Result: the task's id (for await).
proc ::usfx::par::start {args} {
    variable tasks
    variable seq
    set prio [::usfx::par::priority]
    if {[lindex $args 0] eq "-priority"} {
        set prio [::usfx::count "par::start: -priority" [lindex $args 1]]
        set args [lrange $args 2 end]
    }
    if {![llength $args]} { ::usfx::fail ARGS "par::start: no command" }
    set id [incr seq]
    dict set tasks $id [dict create state running waiters {} priority $prio]
    coroutine ::usfx::par::task$id ::usfx::par::Body $id $args
    return $id
}

# usfx::par::priority --
#   Purpose: the priority of the task this code runs in (usfx::par::start), 1 outside
#            every task.
proc ::usfx::par::priority {} {
    variable tasks
    set me [info coroutine]
    if {[regexp {^::usfx::par::task(\d+)$} $me -> id] && [dict exists $tasks $id]} {
        return [dict get $tasks $id priority]
    }
    return 1
}

# usfx::par::Body (internal) --
#   Purpose: a task's coroutine: run its command, keep what it gave (result or error and
#            options), wake whatever awaits it; on the first failure of any task, run the
#            stop hooks (usfx::par::on_stop) so the others end soon.
proc ::usfx::par::Body {id cmd} {
    variable tasks
    variable failed
    variable stops
    variable tick
    set code [catch {{*}$cmd} result opts]
    dict set tasks $id code $code
    dict set tasks $id result $result
    dict set tasks $id opts $opts
    dict set tasks $id state done
    if {$code == 1 && $failed eq ""} {
        set failed $id
        foreach hook $stops { catch {{*}$hook "stopped: another part of the job failed: $result"} }
    }
    foreach w [dict get $tasks $id waiters] { ::usfx::par::wake $w }
    incr tick
    return
}

# usfx::par::wake --
#   Purpose: wake a coroutine that gave way (usfx::par::pause), from the event loop (so
#            never while it runs); nothing when it has ended meanwhile. A wake it does not
#            need is harmless: every place that gives way checks again what it waits for.
#   Arguments: coro (its fully qualified name; "" for none).
proc ::usfx::par::wake {coro} {
    if {$coro eq ""} return
    after 0 [list ::usfx::par::Resume $coro]
}

# usfx::par::Resume (internal) -- resume a coroutine if it still exists.
proc ::usfx::par::Resume {coro} {
    if {[llength [info commands $coro]]} { $coro }
}

# usfx::par::pause --
#   Purpose: wait for something another piece will do: inside a task, give way (yield)
#            until woken (usfx::par::wake); outside every task, one vwait on tick
#            (woken at any task's end). Callers check again what they wait for.
#   Arguments: optional var: outside a task, the variable to vwait on instead of tick.
proc ::usfx::par::pause {{var ::usfx::par::tick}} {
    if {[info coroutine] ne ""} {
        yield
    } else {
        vwait $var
    }
}

# usfx::par::me -- the coroutine this code runs in ("" outside every task).
proc ::usfx::par::me {} { return [info coroutine] }

# usfx::par::await --
#   Purpose: a task's result: wait for its end (giving way inside a task, vwait outside),
#            return its result or raise its error as it was raised. When any task has
#            failed, wait until every task has ended and raise the first failure instead.
#   Arguments: id (from start).
#   Result: the task's result.
proc ::usfx::par::await {id} {
    variable tasks
    variable failed
    if {![dict exists $tasks $id]} { ::usfx::fail ARGS "par::await: no task $id" }
    while {[dict get $tasks $id state] ne "done" && $failed eq ""} {
        set me [info coroutine]
        if {$me ne "" && $me ni [dict get $tasks $id waiters]} {
            dict set tasks $id waiters [linsert [dict get $tasks $id waiters] end $me]
        }
        ::usfx::par::pause
    }
    if {$failed ne ""} {
        set t [::usfx::par::Failure]
    } else {
        set t [dict get $tasks $id]
    }
    if {[dict get $t code] == 1} {
        return -options [dict get $t opts] [dict get $t result]
    }
    return [dict get $t result]
}

# usfx::par::Failure (internal) --
#   Purpose: after a failure: outside every task, wait until every task has ended (their
#            runs were stopped) and forget them; inside a task, raise {USFX STOPPED} (its
#            own end then wakes whoever awaits it).
#   Result: the first failed task's dict (code result opts), for await to raise.
proc ::usfx::par::Failure {} {
    variable tasks
    variable failed
    if {[info coroutine] ne ""} {
        return -code error -errorcode {USFX STOPPED} "stopped: another part of the job failed"
    }
    while {[llength [dict keys [dict filter $tasks script {k v} {expr {[dict get $v state] ne "done"}}]]]} {
        vwait ::usfx::par::tick
    }
    set t [dict get $tasks $failed]
    set tasks [dict create]
    set failed ""
    return $t
}

# usfx::par::forget --
#   Purpose: forget the tasks that have ended (their results are kept until then, so a
#            task may be awaited more than once: a piece that two others need).
proc ::usfx::par::forget {} {
    variable tasks
    set tasks [dict filter $tasks script {k v} {expr {[dict get $v state] ne "done"}}]
    return
}

# usfx::par::all --
#   Purpose: await several tasks. Result: their results, in the order given.
proc ::usfx::par::all {ids} {
    return [lmap id $ids { ::usfx::par::await $id }]
}

# usfx::par::on_stop --
#   Purpose: register a hook run (with one argument, the reason) when a task fails, to
#            stop what the other tasks have under way (the runner registers its own).
proc ::usfx::par::on_stop {cmd} {
    variable stops
    if {$cmd ni $stops} { lappend stops $cmd }
    return
}

package provide usfx::par 0.1
