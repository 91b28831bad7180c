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
        driver "" topology "" length_um 1 victim_slew_ps 1 aggressor_slew_ps 1 offset_ps 1 direction ""
        edge "" delay_coupled_ps 2 noise "" delay_sf0_ps 2 delay_sf1_ps 2 delay_sf2_ps 2
        delay_sf3_ps 2 sf_exact 4 factor 4 delay_folded_ps 2
    }
}

# usfx::point::run --
#   Purpose: simulate one point of a victim net: any driver of the study, length, slews,
#            offset and direction, through the study's own stages (plan a one-net job,
#            simulate, reduce, exact factor).
#   Arguments: -pdk_root -out DIR -workers N -driver CELL -topology T (a topology of the
#              study: one_near, one_far, two_near, two_far) -length_um -vslew_ps -aslew_ps
#              -offset_ps -direction opposite|same -edge rise|fall -factor K (or empty:
#              no extra fold).
#   Result: dict with the columns of usfx::point::columns (delay_coupled_ps by the view
#           rule: the last 50% crossing for opposite, the first for same; factor and
#           delay_folded_ps only with a factor).
proc ::usfx::point::run {args} {
    set o [::usfx::keys point::run $args {pdk_root required out required workers required
        driver required topology required length_um required vslew_ps required aslew_ps required
        offset_ps required direction required edge required factor required}]
    dict with o {}
    set drivers [dict get [::usfx::config::job] study_drivers]
    if {$driver ni $drivers} {
        ::usfx::fail ARGS "point: driver $driver is not a driver of the study ([join $drivers {, }])"
    }
    set len [::usfx::number "point: length (um)" $length_um {0 {}}]
    if {$len <= 0} { ::usfx::fail ARGS "point: length (um) $length_um is not above 0" }
    ::usfx::number "point: victim slew (ps)" $vslew_ps {0 {}}
    ::usfx::number "point: aggressor slew (ps)" $aslew_ps {0 {}}
    ::usfx::number "point: offset (ps)" $offset_ps
    ::usfx::oneof "point: direction" $direction {opposite same}
    ::usfx::oneof "point: edge" $edge {rise fall}
    if {$factor ne ""} { ::usfx::number "point: factor" $factor }
    set base [dict get [::usfx::config::job] base_topology]
    set job [::usfx::config::job [dict create drivers [list $driver] lengths [list um [list $length_um]] \
        victim_slews_ps [list $vslew_ps] aggressor_slews_ps [list $aslew_ps] \
        edges [list $edge] directions [list $direction] \
        topologies [dict create $base [list $driver] $topology [list $driver]]]]
    set kit [::usfx::kit::locate -name [dict get $job kit] -pdk_root $pdk_root]
    set th [::usfx::kit::thresholds $kit [dict get $job corner_settings pvt]]
    set out [file normalize $out]
    set kit [::usfx::kit::models_section $kit [dict get $job corner_settings models] [file join $out models]]
    set names [lsort -unique [list $driver [dict get $job aggressor_driver] [dict get $job receiver]]]
    set cells [::usfx::layout::extract_all -kit $kit -cells $names -dir [file join $out layout] -workers $workers]
    set ts [dict get $job topology_settings $topology]
    set pu [::usfx::wire::topology [::usfx::wire::perunit -kit $kit -layer [dict get $job layer] -under [dict get $job under]] \
        $topology [dict get $ts aggressors] [dict get $ts end]]
    # No Liberty is characterised here: the victim settles by the job's conservative
    # settle_ps_per_ff (the weakest driver's), checked on every point.
    set ctxs [dict create $driver [::usfx::study::context -kit $kit -job $job -driver $driver \
        -thresholds $th -perunit $pu -cells $cells -settle_ps_per_ff [dict get $job settle_ps_per_ff]]]
    set pt ::usfx::study::pt
    set cp [$pt $driver coupled $length_um $vslew_ps $aslew_ps $offset_ps $edge $direction 1]
    set ap [$pt $driver folded $length_um $vslew_ps $aslew_ps 0 $edge $direction 1]
    set fold [lmap k [dict get $job sf_fixed] {$pt $driver folded $length_um $vslew_ps $aslew_ps 0 $edge quiet $k}]
    set pts [concat [list $cp $ap] $fold]
    if {$factor ne ""} { lappend pts [$pt $driver folded $length_um $vslew_ps $aslew_ps 0 $edge quiet $factor] }
    set M [::usfx::study::simulate $ctxs [lsort -unique $pts] [file join $out study] $workers point]
    set c [dict get [::usfx::study::reduce $job [dict create $cp [dict get $M $cp]]] $cp]
    set q [dict get $M [$pt $driver folded $length_um $vslew_ps $aslew_ps 0 $edge quiet 1]]
    set row [dict create driver $driver topology $topology length_um $length_um victim_slew_ps $vslew_ps \
        aggressor_slew_ps $aslew_ps offset_ps $offset_ps direction $direction edge $edge \
        delay_coupled_ps [dict get $c delay_coupled_ps] noise [dict get $c noise]]
    foreach k [dict get $job sf_fixed] {
        dict set row delay_sf${k}_ps [dict get $M [$pt $driver folded $length_um $vslew_ps $aslew_ps 0 $edge quiet $k] delay_first_ps]
    }
    dict set row sf_exact [::usfx::study::exact_factor $th $cp $q [dict get $M $ap]]
    if {$factor ne ""} {
        dict set row factor $factor
        dict set row delay_folded_ps [dict get $M [$pt $driver folded $length_um $vslew_ps $aslew_ps 0 $edge quiet $factor] delay_first_ps]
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
