# core-par.test -- the job's pieces as tasks (usfx::par, issue 27 step 1): results in the
# order asked whatever order the tasks end in, a task awaiting another, errors raised as
# they were (class, text, -usfx data), the FIRST failure raised once every task has ended,
# the stop hooks run at once, and a task that never gives way. Pure: the tasks give way
# on Tcl's own timers (after N: the event loop fires them in the order of their delays,
# whatever the machine's speed), no process is started.
source [file join [file dirname [info script]] common.tcl]
package require usfx::par

# A task's body: give way until the event loop has fired a timer of ms, count, and return
# value (the order of ends goes into ::par_ends).
proc par_late {ms value} {
    set me [usfx::par::me]
    after $ms [list usfx::par::wake $me]
    usfx::par::pause
    lappend ::par_ends $value
    return $value
}

# A task's body that fails after ms with a Usfx error carrying data.
proc par_fail {ms text} {
    set me [usfx::par::me]
    after $ms [list usfx::par::wake $me]
    usfx::par::pause
    lappend ::par_ends fail:$text
    usfx::fail SPICE $text [dict create cell c point $text]
}

test par-order-1 {three tasks that end in the reverse of their start: the results come in the order asked, and the tasks did end reversed} -body {
    set ::par_ends {}
    set ids [list [usfx::par::start par_late 60 a] [usfx::par::start par_late 30 b] [usfx::par::start par_late 1 c]]
    list [usfx::par::all $ids] $::par_ends
} -result {{a b c} {c b a}}

test par-order-2 {the same tasks started in the other order: same results per task, ends by delay (min and max delays swapped, not the results)} -body {
    set ::par_ends {}
    set ids [list [usfx::par::start par_late 1 a] [usfx::par::start par_late 30 b] [usfx::par::start par_late 60 c]]
    list [usfx::par::all $ids] $::par_ends
} -result {{a b c} {a b c}}

test par-await-1 {a task awaiting another (a piece after what it needs) gets its result; awaited twice, the same result} -body {
    set ::par_ends {}
    set first [usfx::par::start par_late 30 x]
    set second [usfx::par::start apply {{id} { string cat [usfx::par::await $id] +y }} $first]
    list [usfx::par::await $second] [usfx::par::await $first] $::par_ends
} -result {x+y x x}

test par-await-4 {three tasks await one task (a piece that several need, as the base topology's nets): each is woken and gets its result} -body {
    set ::par_ends {}
    set first [usfx::par::start par_late 30 n]
    set ws [lmap k {1 2 3} {usfx::par::start apply {{id k} { string cat [usfx::par::await $id] $k }} $first $k}]
    usfx::par::all $ws
} -result {n1 n2 n3}

test par-await-2 {a task that never gives way ends inside start; await returns its result at once} -body {
    usfx::par::await [usfx::par::start expr {6 * 7}]
} -result 42

test par-await-3 {await of an unknown task is an error naming it} -body {
    catch {usfx::par::await no-such} m o
    list $m [dict get $o -errorcode]
} -result {{par::await: no task no-such} {USFX ARGS}}

test par-start-1 {start with no command is an error} -body {
    catch {usfx::par::start} m o
    list $m [dict get $o -errorcode]
} -result {{par::start: no command} {USFX ARGS}}

test par-fail-1 {one task of three fails: await raises its error as it was (class, text, -usfx data), once every task has ended} -body {
    set ::par_ends {}
    set ids [list [usfx::par::start par_late 60 a] [usfx::par::start par_fail 1 boom] [usfx::par::start par_late 30 c]]
    set code [catch {usfx::par::all $ids} m o]
    list $code $m [dict get $o -errorcode] [dict get $o -usfx] [lsort $::par_ends]
} -result {1 boom {USFX SPICE} {cell c point boom} {a c fail:boom}}

test par-fail-2 {two tasks fail: the FIRST to fail is raised, whichever is awaited first (the later one, in both orders)} -body {
    set out {}
    foreach {d1 d2} {1 40 40 1} {
        set ids [list [usfx::par::start par_fail $d1 one] [usfx::par::start par_fail $d2 two]]
        catch {usfx::par::await [lindex $ids 1]} m
        lappend out $m
    }
    set out
} -result {one two}

test par-fail-3 {after a failure the next job starts clean: its tasks run and return} -body {
    catch {usfx::par::await [usfx::par::start par_fail 1 once]}
    usfx::par::all [list [usfx::par::start par_late 1 p] [usfx::par::start par_late 2 q]]
} -result {p q}

test par-stop-1 {the stop hooks run at the first failure, with its reason, before the other tasks end; the others are not raised} -body {
    set ::par_stops {}
    usfx::par::on_stop {apply {{why} { lappend ::par_stops [list $why $::par_ends] }}}
    set ::par_ends {}
    set ids [list [usfx::par::start par_late 60 slow] [usfx::par::start par_fail 1 bad]]
    catch {usfx::par::all $ids} m
    list $m $::par_stops
} -cleanup {
    set ::usfx::par::stops [lrange $::usfx::par::stops 0 end-1]
} -result {bad {{{stopped: another part of the job failed: bad} fail:bad}}}

test par-stop-2 {a task awaiting a task that failed ends with {USFX STOPPED}; the first failure is what the job raises} -body {
    set bad [usfx::par::start par_fail 10 root]
    set waiter [usfx::par::start apply {{id} { usfx::par::await $id }} $bad]
    catch {usfx::par::await $waiter} m o
    list $m [dict get $o -errorcode]
} -result {root {USFX SPICE}}

cleanupTests
