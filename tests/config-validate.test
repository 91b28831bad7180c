# config-validate.test -- usfx::config::validate refuses a job naming a driver outside the study,
# and checking a job leaves the study's own list of drivers as it was.
source [file join [file dirname [info script]] common.tcl]
package require usfx::config

proc cfg_error {script} {
    if {[catch {uplevel 1 $script} msg opts]} { return [list [dict get $opts -errorcode] $msg] }
    return "no error"
}

test config-drivers-1 {a job naming a driver outside the study is refused, naming it and the study's drivers} -body {
    cfg_error {usfx::config::job {drivers {lpflow_isobufsrc_1 lpflow_bleeder_1}}}
} -result {{USFX ARGS} {job: drivers: lpflow_bleeder_1 is not a driver of the study (lpflow_inputiso0p_1, lpflow_inputiso1p_1, lpflow_isobufsrc_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4)}}

test config-drivers-2 {the check reads the study's list, not the job's: a job of one driver leaves the study's five, and a later job naming another of them is accepted} -body {
    set before $::usfx::config::drivers
    usfx::config::job {drivers {lpflow_isobufsrc_1} topologies {one_near all} glitch_drivers all glitch_bleeder_nets all}
    set after $::usfx::config::drivers
    set j [usfx::config::job {drivers {lpflow_clkbufkapwr_4} topologies {one_near all} glitch_drivers all glitch_bleeder_nets all}]
    list [expr {$before eq $after}] [llength $after] [dict get $j drivers] [dict get $j study_drivers]
} -result {1 5 lpflow_clkbufkapwr_4 {lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}}

test config-drivers-3 {an empty list of drivers and a driver named twice are refused} -body {
    list [cfg_error {usfx::config::job {drivers {}}}] \
        [cfg_error {usfx::config::job {drivers {lpflow_isobufsrc_1 lpflow_isobufsrc_1}}}]
} -result {{{USFX ARGS} {job: drivers is empty}} {{USFX ARGS} {job: drivers: a driver is named twice}}}

test config-slews-1 {a job slew just past max_transition (usfx::config's limit, the end of the characterised slews) is refused in each slew key, naming that key and the range; just inside passes; 0, a word and inf are refused} -body {
    set max [expr {1000.0 * [dict get [usfx::config::job] limits max_transition_ns]}]
    set r {}
    foreach {key other} {victim_slews_ps {} aggressor_slews_ps {} heldout_victim_slews_ps {} heldout_aggressor_slews_ps {}} {
        lappend r [cfg_error [list usfx::config::job [list $key [list 100 [expr {$max * 1.001}]]]]]
        lappend r [expr {[catch {usfx::config::job [list $key [list 100 [expr {$max * 0.999}]]]}] ? "refused" : "ok"}]
    }
    foreach v {0 x inf} { lappend r [lindex [cfg_error [list usfx::config::job [list victim_slews_ps [list $v]]]] 1] }
    set r
} -match glob -result {{{USFX ARGS} {job: victim_slews_ps: 1501.* ps is outside the accepted range: above 0 and at most 1500 ps (max_transition, where the characterised slews end)}} ok {{USFX ARGS} {job: aggressor_slews_ps: 1501.* ps is outside the accepted range: above 0 and at most 1500 ps (max_transition, where the characterised slews end)}} ok {{USFX ARGS} {job: heldout_victim_slews_ps: 1501.* ps is outside the accepted range: above 0 and at most 1500 ps (max_transition, where the characterised slews end)}} ok {{USFX ARGS} {job: heldout_aggressor_slews_ps: 1501.* ps is outside the accepted range: above 0 and at most 1500 ps (max_transition, where the characterised slews end)}} ok {job: victim_slews_ps: "0" is not a number above 0} {job: victim_slews_ps: "x" is not a number above 0} {job: victim_slews_ps: "inf" is not a number above 0}}

test config-corner-1 {an unknown corner and a planned one are refused in one line naming the accepted corner; tt is accepted} -body {
    list [cfg_error {usfx::config::job {corner xx}}] [cfg_error {usfx::config::job {corner ss}}] \
        [cfg_error {usfx::config::job {corner ff}}] [dict get [usfx::config::job {corner tt}] corner_settings pvt]
} -result {{{USFX ARGS} {corner "xx" is not a corner of Usfx (accepted: tt; planned: ss, ff)}} {{USFX CORNER} {corner ss is planned, not built yet (accepted: tt)}} {{USFX CORNER} {corner ff is planned, not built yet (accepted: tt)}} tt_025C_1v80}

cleanupTests
