# config.test -- usfx::config::validate refuses a job naming a driver outside the study,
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

cleanupTests
