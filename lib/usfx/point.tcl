# point.tcl -- one point of the net study from the command line: the coupled run, the
# folds at the fixed factors and at a given factor, and the exact linear-ramp factor.

package require usfx::util
package require usfx::kit
package require usfx::config
package require usfx::layout
package require usfx::wire
package require usfx::study
package require usfx::ramp

namespace eval ::usfx::point {
    variable columns {
        driver "" length_um 1 victim_slew_ps 1 aggressor_slew_ps 1 offset_ps 1 direction ""
        edge "" delay_coupled_ps 2 noise "" delay_sf0_ps 2 delay_sf1_ps 2 delay_sf2_ps 2
        delay_sf3_ps 2 sf_exact 4 factor 4 delay_folded_ps 2
    }
}

# usfx::point::run --
#   Purpose: simulate one point of the default net with another driver, length, slews,
#            offset and direction.
#   Arguments: -pdk_root -out DIR -workers N -driver CELL -length_um -vslew_ps -aslew_ps
#              -offset_ps -direction opposite|same -edge rise|fall -factor K (or empty:
#              no extra fold).
#   Result: dict with the columns of usfx::point::columns (delay_coupled_ps is the last
#           50% crossing for opposite, the first for same; factor and delay_folded_ps
#           only with a factor).
proc ::usfx::point::run {args} {
    set o [::usfx::keys point::run $args {pdk_root required out required workers required
        driver required length_um required vslew_ps required aslew_ps required
        offset_ps required direction required edge required factor required}]
    dict with o {}
    set roles [dict keys $::usfx::study::roles]
    if {$driver ni $::usfx::config::drivers} {
        ::usfx::fail ARGS "point: driver $driver is not a driver of the study ([join $::usfx::config::drivers {, }])"
    }
    if {$driver ni $roles} {
        ::usfx::fail ARGS "point: driver $driver has no net deck yet (now: [join [lsearch -all -inline $roles *isobufsrc*] {, }])"
    }
    set len [::usfx::number "point: length (um)" $length_um {0 {}}]
    if {$len <= 0} { ::usfx::fail ARGS "point: length (um) $length_um is not above 0" }
    ::usfx::number "point: victim slew (ps)" $vslew_ps {0 {}}
    ::usfx::number "point: aggressor slew (ps)" $aslew_ps {0 {}}
    ::usfx::number "point: offset (ps)" $offset_ps
    ::usfx::oneof "point: direction" $direction {opposite same}
    ::usfx::oneof "point: edge" $edge {rise fall}
    if {$factor ne ""} { ::usfx::number "point: factor" $factor }
    set job [dict merge $::usfx::config::job [dict create victim_driver $driver lengths_um [list $length_um]]]
    set corner [::usfx::config::corner [dict get $job corner]]
    set kit [::usfx::kit::locate -name [dict get $job kit] -pdk_root $pdk_root]
    set th [::usfx::kit::thresholds $kit [dict get $corner pvt]]
    set out [file normalize $out]
    set names [lsort -unique [list $driver [dict get $job aggressor_driver] [dict get $job receiver]]]
    set cells [::usfx::layout::extract_all -kit $kit -cells $names -dir [file join $out layout] -workers $workers]
    set pu [::usfx::wire::perunit -kit $kit -layer [dict get $job layer] -under [dict get $job under]]
    set ctx [::usfx::study::context -kit $kit -job $job -corner $corner -thresholds $th \
        -perunit $pu -cells $cells]
    set a0 $aslew_ps
    set pts [list [::usfx::study::pt coupled $length_um $vslew_ps $aslew_ps $offset_ps $edge $direction 1] \
        [::usfx::study::pt folded $length_um $vslew_ps $aslew_ps 0 $edge $direction 1]]
    foreach k {0 1 2 3} { lappend pts [::usfx::study::pt folded $length_um $vslew_ps $a0 0 $edge quiet $k] }
    if {$factor ne ""} { lappend pts [::usfx::study::pt folded $length_um $vslew_ps $a0 0 $edge quiet $factor] }
    set M [::usfx::study::simulate $ctx [lsort -unique $pts] [file join $out study] $workers point]
    set c [dict get $M [lindex $pts 0]]
    set a [dict get $M [lindex $pts 1]]
    set q [dict get $M [::usfx::study::pt folded $length_um $vslew_ps $a0 0 $edge quiet 1]]
    set sfe [::usfx::ramp::factor -victim_slew_ps [dict get $q far_slew_ps] \
        -aggressor_slew_ps [dict get $a agg_slew_ps] \
        -offset_ps [expr {$offset_ps + [dict get $a agg_t50_ps] - [dict get $q far_t50_ps]}] \
        -direction $direction -slew_lower_pct [dict get $th slew_lower_pct_rise] \
        -slew_upper_pct [dict get $th slew_upper_pct_rise]]
    set row [dict create driver $driver length_um $length_um victim_slew_ps $vslew_ps \
        aggressor_slew_ps $aslew_ps offset_ps $offset_ps direction $direction edge $edge \
        delay_coupled_ps [dict get $c [expr {$direction eq "opposite" ? "delay_last_ps" : "delay_first_ps"}]] \
        noise [dict get $c noise]]
    foreach k {0 1 2 3} {
        dict set row delay_sf${k}_ps [dict get $M [::usfx::study::pt folded $length_um $vslew_ps $a0 0 $edge quiet $k] delay_first_ps]
    }
    dict set row sf_exact $sfe
    if {$factor ne ""} {
        dict set row factor $factor
        dict set row delay_folded_ps [dict get $M [::usfx::study::pt folded $length_um $vslew_ps $a0 0 $edge quiet $factor] delay_first_ps]
    }
    return $row
}

# usfx::point::csv --
#   Purpose: a header line and one CSV row of a point. Pure.
proc ::usfx::point::csv {row} {
    variable columns
    set head {}
    set vals {}
    dict for {col digits} $columns {
        if {![dict exists $row $col]} continue
        lappend head $col
        set v [dict get $row $col]
        if {$digits ne ""} { set v [::usfx::fmt $digits $v] }
        lappend vals $v
    }
    return "[join $head ,]\n[join $vals ,]\n"
}

package provide usfx::point 0.1
