# point.tcl -- one point of the net study from the command line: the coupled run, the
# folds at the fixed factors and at a given factor, and the exact linear-ramp factor.

package require usfx::util
package require usfx::kit
package require usfx::config
package require usfx::layout
package require usfx::wire
package require usfx::study
package require usfx::ramp
package require usfx::measure
package require usfx::cells

namespace eval ::usfx::point {
    variable columns {
        driver "" topology "" length_um 1 victim_slew_ps 1 aggressor_slew_ps 1 offset_ps 1 direction ""
        edge "" delay_coupled_ps 2 noise "" delay_sf0_ps 2 delay_sf1_ps 2 delay_sf2_ps 2
        delay_sf3_ps 2 sf_exact 4 factor 4 delay_folded_ps 2
    }
}

# usfx::point::bounds --
#   Purpose: the accepted ranges of a point's numbers, known before any simulation (no
#            cell of the point is characterised): read from the kit's Liberty (its index
#            breakpoints, never a value), the wire's per-unit values in the topology and
#            the job's figures (usfx::config). Every bound is a limit of the point's own
#            net deck or of what the study characterises:
#              slews (victim, at the driver's input; aggressor, at the aggressor driver's):
#                above 0 and at most the least of max_transition (the spec's limit), the
#                last index_1 slew of that driver's tables in the kit's Liberty (where
#                its characterised range ends), and the deck's start: the deck puts the
#                earlier input's 50% at vin_t50_ps and every ramp must start at or after
#                0, so 0.5 x the full ramp (the 20-80% slew x 100/(80-20) / derate) is at
#                most vin_t50_ps;
#              length: above 0 and at most the longest run whose load at the job's
#                length_factor (the setup bound 3: L x (Cg + 3 Cc)) stays within the
#                driver's tables' last load (index_2's top in the kit's Liberty): the
#                driver's characterised max_capacitance never exceeds it (usfx::charlib),
#                so every net of the study is shorter (its length limit also counts the
#                receiver's pin), and a deck's length and run time stay bounded;
#              with a length: factor: above -Cg/Cc (a fold at or below it leaves a wire
#                node capacitance <= 0) and at most the factor whose folded load reaches
#                the same last load; offset: |offset| at most the net's settling time at
#                that load (settle_base_ps + settle_ps_per_ff x L x (Cg + 3 Cc)): past it
#                the victim has settled before the aggressor's input crosses 50%, or the
#                aggressor's run before the victim's starts.
#            Pure but for the kit's files.
#   Arguments: kit (usfx::kit::locate's), job (usfx::config::job), driver, topology,
#              optional length_um (a length already checked; empty: no factor and offset
#              bounds).
#   Result: dict vslew_max_ps vslew_why aslew_max_ps aslew_why length_max_um length_why
#           last_load_ff cg_ff_per_um cc_ff_per_um [factor_min factor_max offset_max_ps].
proc ::usfx::point::bounds {kit job driver topology {length_um {}}} {
    set pvt [dict get $job corner_settings pvt]
    set th [::usfx::kit::thresholds $kit $pvt]
    set maxtr [::usfx::ns2ps [dict get $job limits max_transition_ns]]
    set start [expr {2.0 * [dict get $job vin_t50_ps] / [::usfx::measure::full_ramp_per_ps $th]}]
    set out [dict create]
    foreach {who cell} [list v $driver a [dict get $job aggressor_driver]] {
        set bp [::usfx::point::Breakpoints $kit $pvt $cell]
        set top [lindex [dict get $bp index_1_ps] end]
        set cands [list $maxtr "max_transition [::usfx::fmt 0 $maxtr] ps" \
            $top "the last input slew of $cell's tables in the kit's Liberty, where its characterised range ends" \
            $start "the deck's start: the input's whole ramp, the slew x 100/([::usfx::fmt 0 [dict get $th slew_upper_pct_rise]] - [::usfx::fmt 0 [dict get $th slew_lower_pct_rise]]) / derate [dict get $th slew_derate], centred on vin_t50_ps [dict get $job vin_t50_ps] ps, starts at or after 0"]
        lassign [::usfx::point::least $cands] best bwhy
        dict set out ${who}slew_max_ps $best
        dict set out ${who}slew_why $bwhy
        if {$who eq "v"} { set last [lindex [dict get $bp index_2_ff] end] }
    }
    set ts [dict get $job topology_settings $topology]
    set pu [::usfx::wire::topology [::usfx::wire::perunit -kit $kit -layer [dict get $job layer] \
        -under [dict get $job under]] $topology [dict get $ts aggressors] [dict get $ts end]]
    set cg [dict get $pu cg_ff_per_um]
    set cc [dict get $pu cc_ff_per_um]
    set f [dict get $job length_factor]
    dict set out last_load_ff $last
    dict set out cg_ff_per_um $cg
    dict set out cc_ff_per_um $cc
    dict set out length_max_um [::usfx::wire::max_length_um $pu -max_cap_ff $last -factor $f]
    dict set out length_why "the longest $topology run whose load at factor $f, L x (Cg + $f Cc), stays within\
        $driver's tables' last load [::usfx::fmt 3 $last] fF in the kit's Liberty, which its characterised max_capacitance never exceeds"
    if {$length_um ne ""} {
        dict set out factor_min [::usfx::wire::zero_factor point::bounds $pu]
        dict set out factor_max [expr {($last / $length_um - $cg) / $cc}]
        dict set out offset_max_ps [expr {[dict get $job settle_base_ps]
            + [dict get $job settle_ps_per_ff] * $length_um * [::usfx::wire::folded_per_um point::bounds $pu $f]}]
    }
    return $out
}

# usfx::point::least --
#   Purpose: the least of several bounds, with the reason of the one that binds (the
#            first of equal ones). Pure.
#   Arguments: cands (list of value reason ...; at least one pair).
#   Result: {value reason}; {USFX ARGS} for an empty list or a bound that is not a number.
proc ::usfx::point::least {cands} {
    if {![llength $cands] || [llength $cands] % 2} {
        ::usfx::fail ARGS "point::least: \"$cands\" is not value-reason pairs"
    }
    set best ""
    foreach {v why} $cands {
        if {![::usfx::finite $v]} { ::usfx::fail ARGS "point::least: bound \"$v\" ($why) is not a number" }
        if {$best eq "" || $v < $best} { set best $v; set bwhy $why }
    }
    return [list [expr {double($best)}] $bwhy]
}

# usfx::point::Breakpoints (internal) --
#   Purpose: the kit's index breakpoints of a cell's first delay arc (usfx::cells::plan).
#   Result: as usfx::kit::breakpoints.
proc ::usfx::point::Breakpoints {kit pvt cell} {
    set a [lindex [dict get [::usfx::cells::plan $cell] arcs] 0]
    return [::usfx::kit::breakpoints -kit $kit -pvt $pvt -cell $cell -pin [dict get $a pin] \
        -timing_type combinational -related_pin [dict get $a related_pin]]
}

# usfx::point::check --
#   Purpose: every input of a point checked before anything runs or is made (the dry
#            validation of `usfx point`): the driver, the topology, the corner, the
#            direction and edge by name, and every number against usfx::point::bounds.
#   Arguments: -kit (usfx::kit::locate's) -corner -driver -topology -length_um -vslew_ps
#              -aslew_ps -offset_ps -direction -edge -factor (as usfx::point::run).
#   Result: dict job (the one-net job's base: usfx::config::job at the corner) bounds
#           (usfx::point::bounds at the length). {USFX ARGS} (or the corner's {USFX
#           CORNER}) in one line naming the first bad value and what is accepted.
proc ::usfx::point::check {args} {
    set o [::usfx::keys point::check $args {kit required corner {default tt} driver required
        topology required length_um required vslew_ps required aslew_ps required
        offset_ps required direction required edge required factor required}]
    dict with o {}
    set c "usfx point"
    if {[catch {::usfx::config::corner $corner} msg opts]} {
        ::usfx::fail [lindex [dict get $opts -errorcode] 1] "$c: --corner: $msg"
    }
    set job [::usfx::config::job [dict create corner $corner]]
    set drivers [dict get $job study_drivers]
    if {$driver ni $drivers} {
        ::usfx::fail ARGS "point: driver $driver is not a driver of the study (accepted: [join $drivers {, }])"
    }
    ::usfx::oneof "$c: --topology" $topology [dict keys [dict get $job topology_settings]]
    ::usfx::oneof "$c: --direction" $direction {opposite same}
    ::usfx::oneof "$c: --edge" $edge {rise fall}
    set b [::usfx::point::bounds $kit $job $driver $topology]
    ::usfx::within "$c: --victim-slew" $vslew_ps ps [list above 0 upto [dict get $b vslew_max_ps]] [dict get $b vslew_why]
    ::usfx::within "$c: --aggressor-slew" $aslew_ps ps [list above 0 upto [dict get $b aslew_max_ps]] [dict get $b aslew_why]
    set len [::usfx::within "$c: --length" $length_um um [list above 0 upto [dict get $b length_max_um]] [dict get $b length_why]]
    set b [::usfx::point::bounds $kit $job $driver $topology $len]
    ::usfx::within "$c: --offset" $offset_ps ps [list from [expr {-[dict get $b offset_max_ps]}] upto [dict get $b offset_max_ps]] \
        "the net's settling time at $length_um um: settle_base_ps + settle_ps_per_ff x L x (Cg + [dict get $job length_factor] Cc); past it one edge is over before the other starts"
    if {$factor ne ""} {
        ::usfx::within "$c: --factor" $factor "" [list above [dict get $b factor_min] upto [dict get $b factor_max]] \
            "above -Cg/Cc a fold leaves every wire node capacitance > 0; at most, its folded load at $length_um um reaches $driver's tables' last load [::usfx::fmt 3 [dict get $b last_load_ff]] fF"
    }
    return [dict create job $job bounds $b]
}

# usfx::point::job --
#   Purpose: the one-net job of a point (usfx::config::job): its driver at its length,
#            slews, edge and direction, in the base topology and the point's. Pure.
#   Arguments: corner, driver, topology, length_um, vslew_ps, aslew_ps, edge, direction
#              (checked by usfx::point::check).
#   Result: the job dict.
proc ::usfx::point::job {corner driver topology length_um vslew_ps aslew_ps edge direction} {
    # The one-net job runs no held-out point; its held-out pair (half the victim slew)
    # only has to differ from the training pair (the default 150/100 ps pair would
    # refuse a point at exactly those slews).
    set base [dict get [::usfx::config::job] base_topology]
    return [::usfx::config::job [dict create corner $corner drivers [list $driver] lengths [list um [list $length_um]] \
        victim_slews_ps [list $vslew_ps] aggressor_slews_ps [list $aslew_ps] \
        heldout_victim_slews_ps [list [expr {$vslew_ps / 2.0}]] heldout_aggressor_slews_ps [list $aslew_ps] \
        edges [list $edge] directions [list $direction] \
        topologies [dict create $base [list $driver] $topology [list $driver]]]]
}

# usfx::point::run --
#   Purpose: simulate one point of a victim net: any driver of the study, length, slews,
#            offset and direction, through the study's own stages (plan a one-net job,
#            simulate, reduce, exact factor). Every input is checked first
#            (usfx::point::check), before any folder is made.
#   Arguments: -pdk_root -out DIR -workers N -driver CELL -topology T (a topology of the
#              study: one_near, one_far, two_near, two_far) -length_um -vslew_ps
#              -aslew_ps -offset_ps -direction opposite|same -edge rise|fall -factor K (or
#              empty: no extra fold) [-corner C] (default tt).
#   Result: dict with the columns of usfx::point::columns (delay_coupled_ps by the view
#           rule: the last 50% crossing for opposite, the first for same; factor and
#           delay_folded_ps only with a factor).
proc ::usfx::point::run {args} {
    set o [::usfx::keys point::run $args {pdk_root required out required workers required
        driver required topology required length_um required vslew_ps required aslew_ps required
        offset_ps required direction required edge required factor required corner {default tt}}]
    dict with o {}
    set workers [::usfx::count "usfx point: --workers" $workers]
    set out [::usfx::out_dir "usfx point: --out" $out]
    set kit [::usfx::kit::locate -name [dict get [::usfx::config::job] kit] -pdk_root $pdk_root]
    ::usfx::point::check -kit $kit -corner $corner -driver $driver -topology $topology -length_um $length_um \
        -vslew_ps $vslew_ps -aslew_ps $aslew_ps -offset_ps $offset_ps -direction $direction -edge $edge \
        -factor $factor
    set job [::usfx::point::job $corner $driver $topology $length_um $vslew_ps $aslew_ps $edge $direction]
    set th [::usfx::kit::thresholds $kit [dict get $job corner_settings pvt]]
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
