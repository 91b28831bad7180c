# config.tcl -- the embedded default job and the figures the code holds itself to.
#
# Nothing here is read from ../shared at run time. tests/config-spec.test proves that the values
# below agree with ../shared/spec/usfx.spec.

namespace eval ::usfx::config {
    # Corners: device models section, RC corner, Liberty PVT name, supply, temperature.
    variable corners {
        tt {models tt rc nom pvt tt_025C_1v80 vdd_v 1.80 temp_c 25}
        ss {models ss rc max pvt ss_100C_1v60 vdd_v 1.60 temp_c 100}
        ff {models ff rc min pvt ff_n40C_1v95 vdd_v 1.95 temp_c -40}
    }
    variable corners_now  {tt}

    # Wire topologies of the study (the brief's coupled pi-segment wires with one and two
    # aggressors, drivers on the same or the opposite side): how many aggressor wires run
    # beside the victim at minimum spacing (one on one side, or one on each side) and the
    # end they are driven from (near: the victim's driver side; far: the receiver's side).
    # one_near is the base: the quiet victims and the delay plots run on its nets.
    variable topologies {
        one_near {aggressors 1 end near}
        one_far  {aggressors 1 end far}
        two_near {aggressors 2 end near}
        two_far  {aggressors 2 end far}
    }
    variable base_topology one_near
    variable corners_next {ss ff}

    # Thresholds the kit's Liberty header is expected to give (percent of VDD). The code
    # reads the real ones from the header; a test checks they are these.
    variable thresholds_expected {delay_pct 50 slew_lower_pct 20 slew_upper_pct 80}

    # Cells of the study.
    variable drivers  {lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}
    variable receiver lpflow_inputisolatch_1
    variable weak_hold lpflow_bleeder_1

    # Switch-factor bounds for linear ramps, and the fixed factors every point is folded at.
    variable sf_setup_bound 3
    variable sf_hold_bound -1
    variable sf_fixed {0 1 2 3}

    # Accuracy gates. "a% or b ps" is the larger of the two bounds.
    variable gates {
        heldout_delay_pct 5
        heldout_delay_ps 2
        glitch_peak_mv 25
        path_delay_pct 10
        liberty_median_extracted_pct 10
        liberty_median_plain_pct 25
        widened_max_factor 2
    }
    variable ci_max_minutes 60

    # Sign-off constraints for the macro pin nets.
    variable sdc {clock_name vclk clock_period_ns 10.0 input_delay_ns 0.0 output_delay_ns 0.0}
    variable derate {late 1.00 early 1.00}
    variable limits {max_transition_ns 1.5 default_max_transition_ns 1.5}
    # Measurement conventions: which crossing of a non-monotonic victim counts.
    variable measure {max_delay_crossing last min_delay_crossing first}

    # The Liberty's index points (liberty_grid): for each index, "all" the kit's own
    # breakpoints (usfx::kit::breakpoints: 7 x 7 delay tables, 3 x 3 setup/hold, 3
    # pulse-width points), or the 1-based positions of a fixed subset of them. The CI
    # sample takes a subset that keeps the largest slew and load, so its max_capacitance
    # is the full job's, and the slews and loads the study's nets run at (index_1 points
    # 2, 4, 6 and 7, index_2 points 3, 5 and 7: OpenSTA interpolates the CI sample's models
    # there as closely as the full job's); tests/flow-samples.test compares its values with the
    # committed full Liberty at those points.
    # The default job: the boundary matrix. Every driver of the study drives a victim pin
    # net (driver -> coupled met2 -> receiver) beside one aggressor driven from the same
    # side; each driver's sample lengths follow from its own limits (see lengths.tcl):
    # the fractions of the longest run whose load at factor length_factor stays within the
    # driver's characterised max_capacitance and whose receiver-pin transition stays
    # within max_transition. `bin/usfx run` runs it; usfx::config::job validates it.
    # model_tstep_ps: the step of the runs whose delays the SDF carries (the driver's and
    # the wire's; study::model_points). The wire's is a difference of two crossings, under
    # 1 ps in the hold view of a strong driver: on isobufsrc_8's 430 um net at the hold
    # floor it is 0.861 ps at the study's 10 ps step, 0.788 ps at 5 ps, 0.797 ps at 2 ps
    # and 0.793 ps at 0.5 ps; over the 15 folded runs of that net's independent deck the
    # 5 ps step stays within 0.03 ps of the 0.5 ps one (10 ps: up to 0.07 ps). The SDF's
    # min is a coupled run beside a 20 ps aggressor edge: on isobufsrc_8's 430 um net
    # (falling, CI sample, offset 76.9 ps) its wire delay is 2.825 ps at 5 ps and 2.850 ps
    # at 2 ps; the neighbouring run 1.1 ps earlier gives 2.98 ps, which is why the SDF's
    # run is named in hold_delays.csv (sdf_offset_ps).
    # Settling of a net run after its last input: settle_base_ps plus, per fF of the
    # victim's load, settle_transitions x max_transition / the driver's characterised
    # max_capacitance (the flow), or settle_ps_per_ff where no Liberty is characterised
    # (`usfx point`; the weakest driver's value). Every point is checked to have settled.
    # models: the model set of every run: discrete (the kit's discrete models, the
    # specification's models_file: the set-up that reproduces the kit's tables) or
    # combined (its models_file.alternative, run on request: bin/usfx run --models
    # combined, usfx::flow::alternative). lengths: {fractions {F ...}} of each driver's
    # limit, {um {L ...}} for every driver, or {per_driver {DRIVER {L ...} ...}}.
    variable default_job {
        kit sky130A
        corner tt
        models discrete
        drivers {lpflow_inputiso0p_1 lpflow_inputiso1p_1 lpflow_isobufsrc_1 lpflow_isobufsrc_8 lpflow_clkbufkapwr_4}
        aggressor_driver lpflow_isobufsrc_8
        receiver lpflow_inputisolatch_1
        inverter lpflow_clkinvkapwr_1
        buffer lpflow_clkbufkapwr_4
        weak_hold lpflow_bleeder_1
        liberty_grid {index_1 all index_2 all constraint all mpw all}
        layer met2
        under poly
        segments 10
        tstep_ps 10
        model_tstep_ps 5
        settle_base_ps 1000
        settle_ps_per_ff 40
        settle_transitions 2
        vin_t50_ps 1000
        lengths {fractions {0.4 0.8}}
        length_factor 3
        length_sweep_points 12
        victim_slews_ps {50 400}
        aggressor_slews_ps {20 300}
        offsets 5
        edges {rise fall}
        directions {opposite same}
        heldout_victim_slews_ps {150}
        heldout_aggressor_slews_ps {100}
        heldout_offsets 4
        refine_rounds 3
        refine_points 3
        fold_factors {-0.25 0 0.5 1 1.5 2 2.5 3 3.5 4}
        fit_resolution 0.001
        topologies {one_near all one_far all two_near all two_far all}
        paper_driver inv_16
        paper_rows {table2 all table3 all}
        paper_offsets 9
        glitch_drivers all
        glitch_bleeder_nets all
        glitch_ref_um {100 300 900}
        glitch_settle_ps_per_ff 30
        fix_rounds 7
        threshold_points 10
        threshold_rounds 3
        immunity_widths_ps {100 250 500 1000 2000}
        immunity_slew_ps 20
        immunity_rounds 10
    }

    # Quiet victims (usfx::glitch, usfx::receiver). glitch_drivers: the drivers whose nets
    # are run quiet, held by their own driver at 0 and at 1, the aggressor switching at
    # every aggressor slew of the job (training and held-out); glitch_bleeder_nets: the
    # drivers whose nets are run quiet at 0 held by the weak hold (the bleeder on the
    # victim's driver pin, no driver), once per length; "all" is every driver of the job.
    # glitch_ref_um: the lengths of the reference nets on which each holder's effective
    # holding resistance is characterised (none of them a length of the matrix, so every
    # net of a job is a check the glitch model was never tuned on).
    # glitch_settle_ps_per_ff: how long a glitch run goes on after the aggressor's edge,
    # per fF of the victim's load (the bleeder holds at about 7 kOhm, 7 ps per fF; every
    # run is checked to have settled). fix_rounds: bisection rounds (runs) of the length
    # at which a net that fails noise stays below the receiver's threshold.
    # threshold_points, threshold_rounds: the receiver's DC transfer (D to Q, transparent),
    # a grid of that many intervals over 0..VDD, then rounds of as many inside the
    # interval where Q crosses VDD/2. immunity_widths_ps: the glitch widths (50% to 50%
    # of its height) of the receiver's noise immunity curve, each bisected for the
    # height that flips Q in immunity_rounds rounds; immunity_slew_ps: the 20-80% time of
    # the glitch's edges.
    # topologies: the wire topologies the job runs, each with the drivers whose nets run
    # in it ("all": every driver of the job); one_near, the base, must be among them.
    # paper_driver, paper_rows, paper_offsets: the paper's Tables 2 and 3 re-run
    # (usfx::paper): the sky130 hd inverter that drives every line (inv_16, the hd
    # library's largest inverter, the nearest to the paper's (56, 23) um inverters), the
    # rows of each table ("all", or row numbers), and the first offsets of each row's
    # search (then the study's refine rounds).
    # The fixed sample CI runs (tests/common.tcl): every driver at one length (the first
    # fraction of the default job's rule, so its nets are nets of the full matrix) and one
    # training slew pair (both edges, both directions), with the held-out pair. Its points
    # are points of the full matrix: tests/flow-samples.test compares them with samples/.
    # The CI sample's run on the alternative model set (bin/usfx run --sample ci --models
    # combined): these drivers only, each at its length in the discrete run.
    variable ci_alternative_drivers {lpflow_isobufsrc_1}
    variable ci_sample {
        lengths {fractions {0.4}}
        victim_slews_ps {400}
        aggressor_slews_ps {20}
        liberty_grid {index_1 {2 4 6 7} index_2 {3 5 7} constraint {2} mpw {2}}
        topologies {one_near all one_far {lpflow_isobufsrc_1} two_near {lpflow_isobufsrc_1} two_far {lpflow_isobufsrc_1}}
        paper_rows {table2 {4} table3 {4}}
        glitch_drivers {lpflow_isobufsrc_1}
        glitch_bleeder_nets {lpflow_clkbufkapwr_4}
    }
}

# usfx::config::alternative_drivers --
#   Purpose: the drivers of a sample's run on the alternative model set (bin/usfx run
#            --models combined): the CI sample's ci_alternative_drivers, every driver of
#            the job (empty) otherwise. Pure.
#   Arguments: name (the sample: "" or ci).
proc ::usfx::config::alternative_drivers {name} {
    variable ci_alternative_drivers
    switch -- $name {
        ""      { return {} }
        ci      { return $ci_alternative_drivers }
        default { ::usfx::fail ARGS "job: unknown sample \"$name\" (known: ci)" }
    }
}

# usfx::config::job --
#   Purpose: the one job dict every stage of a run takes: the default job with the given
#            keys replaced, validated once, with the figures the code holds itself to
#            (corner settings, gates, limits, SDC, derates, measurement rule, switch-factor
#            bounds) added, so that no other module reads ::usfx::config.
#   Arguments: override (dict of default-job keys to replace; may be empty).
#   Result: the job dict, made here and only here: every key of default_job (validated;
#           default_job's comments say what each is), and the keys added from the
#           specification's figures: corner_settings (usfx::config::corner's dict),
#           topology_settings (topology -> aggressors end), base_topology, gates, limits,
#           sdc, derate, measure, sf_setup_bound, sf_hold_bound, sf_fixed (as the namespace
#           variables of the same names) and study_drivers (the study's drivers).
#           {USFX ARGS} naming a bad or unknown key.
proc ::usfx::config::job {{override {}}} {
    variable default_job
    foreach key [dict keys $override] {
        if {![dict exists $default_job $key]} {
            ::usfx::fail ARGS "job: unknown key $key"
        }
    }
    set job [::usfx::config::validate [dict merge $default_job $override]]
    variable gates
    variable limits
    variable sdc
    variable derate
    variable measure
    variable sf_setup_bound
    variable sf_hold_bound
    variable sf_fixed
    variable drivers
    dict set job corner_settings [::usfx::config::corner [dict get $job corner]]
    variable topologies
    variable base_topology
    dict set job topology_settings [dict map {t sel} [dict get $job topologies] {dict get $topologies $t}]
    dict set job base_topology $base_topology
    foreach v {gates limits sdc derate measure sf_setup_bound sf_hold_bound sf_fixed} {
        dict set job $v [set $v]
    }
    dict set job study_drivers $drivers
    return $job
}

# usfx::config::sample --
#   Purpose: the keys a named sample replaces in the default job ("" is the default job
#            itself; ci is the fixed sample CI runs).
#   Result: dict; {USFX ARGS} naming an unknown sample.
proc ::usfx::config::sample {name} {
    variable ci_sample
    switch -- $name {
        ""      { return {} }
        ci      { return $ci_sample }
        default { ::usfx::fail ARGS "job: unknown sample \"$name\" (known: ci)" }
    }
}

# usfx::config::validate --
#   Purpose: check a job dict's keys and values once, before any stage runs. Pure.
#   Arguments: job (dict with exactly the keys of default_job).
#   Result: the job; {USFX ARGS} "job: KEY ..." naming the first bad key and value.
proc ::usfx::config::validate {job} {
    variable default_job
    foreach key [dict keys $default_job] {
        if {![dict exists $job $key]} { ::usfx::fail ARGS "job: missing key $key" }
    }
    foreach key [dict keys $job] {
        if {![dict exists $default_job $key]} { ::usfx::fail ARGS "job: unknown key $key" }
    }
    Selection $job
    Numbers $job
    Choices $job
    return $job
}

# usfx::config::Selection (internal) --
#   Purpose: validate's check of what the job selects: its drivers (among the study's,
#            each once), the Liberty grid's positions, its topologies (the base one among
#            them, each with drivers of the job) and the glitch drivers and bleeder nets.
#   Arguments: job (every key present).
#   Result: ""; {USFX ARGS} naming the key, the value and what is accepted.
proc ::usfx::config::Selection {job} {
    # The study's drivers, read before `dict with` makes the job's keys local variables
    # (the job's drivers among them).
    set study_drivers $::usfx::config::drivers
    dict with job {}
    if {![llength $drivers]} { ::usfx::fail ARGS "job: drivers is empty" }
    foreach d $drivers {
        if {$d ni $study_drivers} {
            ::usfx::fail ARGS "job: drivers: $d is not a driver of the study ([join $study_drivers {, }])"
        }
    }
    if {[llength [lsort -unique $drivers]] != [llength $drivers]} {
        ::usfx::fail ARGS "job: drivers: a driver is named twice"
    }
    if {[llength $liberty_grid] % 2 || [lsort [dict keys $liberty_grid]] ne {constraint index_1 index_2 mpw}} {
        ::usfx::fail ARGS "job: liberty_grid: \"$liberty_grid\" does not give exactly index_1, index_2, constraint and mpw"
    }
    dict for {k v} $liberty_grid {
        if {$v eq "all"} continue
        if {![llength $v]} { ::usfx::fail ARGS "job: liberty_grid $k: no positions" }
        set prev 0
        foreach n $v {
            if {![string is integer -strict $n] || $n <= $prev} {
                ::usfx::fail ARGS "job: liberty_grid $k: \"$v\" is neither all nor increasing positions from 1"
            }
            set prev $n
        }
    }
    if {[llength $topologies] % 2 || ![llength $topologies]} {
        ::usfx::fail ARGS "job: topologies: \"$topologies\" is not a list of topologies, each with its drivers"
    }
    dict for {t sel} $topologies {
        if {![dict exists $::usfx::config::topologies $t]} {
            ::usfx::fail ARGS "job: topologies: $t is not a topology of the study ([join [dict keys $::usfx::config::topologies] {, }])"
        }
        if {$sel eq "all"} continue
        if {![llength $sel]} { ::usfx::fail ARGS "job: topologies $t: no driver (all, or drivers of the job)" }
        foreach d $sel {
            if {$d ni $drivers} { ::usfx::fail ARGS "job: topologies $t: $d is not a driver of the job ([join $drivers {, }])" }
        }
    }
    if {![dict exists $topologies $::usfx::config::base_topology]} {
        ::usfx::fail ARGS "job: topologies: the base topology $::usfx::config::base_topology is not among them"
    }
    foreach key {glitch_drivers glitch_bleeder_nets} {
        if {[set $key] eq "all"} continue
        if {![llength [set $key]]} { ::usfx::fail ARGS "job: $key is empty (all, or drivers of the job)" }
        foreach d [set $key] {
            if {$d ni $drivers} { ::usfx::fail ARGS "job: $key: $d is not a driver of the job ([join $drivers {, }])" }
        }
    }
    return ""
}

# usfx::config::Numbers (internal) --
#   Purpose: validate's check of the job's numbers: increasing positive lists (glitch
#            reference lengths, noise widths, three or more), the paper's rows, the counts,
#            the positive values, every slew within max_transition (the spec's limit, where
#            the characterised slews end) and the held-out slew pairs apart from the
#            training ones.
#   Arguments: job (every key present).
#   Result: ""; {USFX ARGS} naming the key, the value and the accepted range.
proc ::usfx::config::Numbers {job} {
    set max_slew_ps [::usfx::ns2ps [dict get $::usfx::config::limits max_transition_ns]]
    dict with job {}
    foreach key {glitch_ref_um immunity_widths_ps} {
        if {![llength [set $key]]} { ::usfx::fail ARGS "job: $key is empty" }
        set prev 0
        foreach v [set $key] {
            Positive $key $v
            if {$v <= $prev} { ::usfx::fail ARGS "job: $key: \"[set $key]\" is not increasing" }
            set prev $v
        }
    }
    if {[llength $immunity_widths_ps] < 3} {
        ::usfx::fail ARGS "job: immunity_widths_ps: a noise immunity curve needs three widths or more, not [llength $immunity_widths_ps]"
    }
    if {[llength $paper_rows] % 2 || [lsort [dict keys $paper_rows]] ni {table2 table3 {table2 table3}}} {
        ::usfx::fail ARGS "job: paper_rows: \"$paper_rows\" is not table2 and/or table3, each all or row numbers"
    }
    dict for {t rows} $paper_rows {
        if {$rows eq "all"} continue
        if {![llength $rows]} { ::usfx::fail ARGS "job: paper_rows $t: no row" }
        foreach n $rows { Count "paper_rows $t" $n }
    }
    foreach key {segments offsets heldout_offsets refine_rounds refine_points length_sweep_points fix_rounds threshold_points threshold_rounds immunity_rounds paper_offsets} {
        Count $key [set $key]
    }
    if {$offsets < 2} { ::usfx::fail ARGS "job: offsets: $offsets is below 2 (the search refines between runs)" }
    foreach key {tstep_ps model_tstep_ps settle_base_ps settle_ps_per_ff settle_transitions vin_t50_ps fit_resolution length_factor glitch_settle_ps_per_ff immunity_slew_ps} {
        Positive $key [set $key]
    }
    foreach key {victim_slews_ps aggressor_slews_ps heldout_victim_slews_ps heldout_aggressor_slews_ps} {
        if {![llength [set $key]]} { ::usfx::fail ARGS "job: $key is empty" }
        foreach v [set $key] {
            Positive $key $v
            if {$v > $max_slew_ps} {
                ::usfx::fail ARGS "job: $key: $v ps is outside the accepted range: above 0 and at most [::usfx::fmt 0 $max_slew_ps] ps (max_transition, where the characterised slews end)"
            }
        }
    }
    foreach vs $heldout_victim_slews_ps {
        foreach as $heldout_aggressor_slews_ps {
            if {[lsearch -exact -real $victim_slews_ps $vs] >= 0 && [lsearch -exact -real $aggressor_slews_ps $as] >= 0} {
                ::usfx::fail ARGS "job: the held-out slew pair $vs/$as ps is also a training pair"
            }
        }
    }
    return ""
}

# usfx::config::Choices (internal) --
#   Purpose: validate's check of the job's words and lists: fold factors that are
#            numbers, edges and directions of the study, the lengths' form, the models'
#            kind.
#   Arguments: job (every key present).
#   Result: ""; {USFX ARGS} naming the key and the value.
proc ::usfx::config::Choices {job} {
    dict with job {}
    foreach v $fold_factors {
        if {![::usfx::finite $v]} { ::usfx::fail ARGS "job: fold_factors: not a number: \"$v\"" }
    }
    foreach e $edges { ::usfx::oneof "job: edges" $e {rise fall} }
    foreach d $directions { ::usfx::oneof "job: directions" $d {opposite same} }
    if {![llength $edges] || ![llength $directions]} { ::usfx::fail ARGS "job: edges and directions must not be empty" }
    if {[llength $lengths] != 2 || [lindex $lengths 0] ni {fractions um per_driver}} {
        ::usfx::fail ARGS "job: lengths: \"$lengths\" is neither {fractions {F ...}}, {um {L ...}} nor {per_driver {DRIVER {L ...} ...}}"
    }
    lassign $lengths how vals
    if {![llength $vals]} { ::usfx::fail ARGS "job: lengths: no $how given" }
    if {$how eq "per_driver"} {
        if {[llength $vals] % 2} { ::usfx::fail ARGS "job: lengths per_driver: \"$vals\" is not DRIVER {L ...} pairs" }
        foreach d $drivers {
            if {![dict exists $vals $d] || ![llength [dict get $vals $d]]} {
                ::usfx::fail ARGS "job: lengths per_driver: no length for $d"
            }
            foreach v [dict get $vals $d] { Positive "lengths per_driver $d" $v }
        }
    } else {
        foreach v $vals {
            Positive "lengths $how" $v
            if {$how eq "fractions" && $v > 1} { ::usfx::fail ARGS "job: lengths fractions: $v is above 1" }
        }
    }
    ::usfx::oneof "job: models" $models {discrete combined}
    return ""
}

# usfx::config::Count, Positive (internal) -- a job value must be an integer >= 1, or a
#   number > 0. Result: the value; {USFX ARGS} naming the key otherwise.
proc ::usfx::config::Count {key v} {
    if {![string is integer -strict $v] || $v < 1} {
        ::usfx::fail ARGS "job: $key: \"$v\" is not an integer >= 1"
    }
    return $v
}
proc ::usfx::config::Positive {key v} {
    if {![::usfx::finite $v] || $v <= 0} {
        ::usfx::fail ARGS "job: $key: \"$v\" is not a number above 0"
    }
    return $v
}

# usfx::config::corner --
#   Purpose: one corner's settings. Result: dict models rc pvt vdd_v temp_c.
#   Errors: {USFX ARGS} for a corner Usfx does not know; {USFX CORNER} for one not built yet.
proc ::usfx::config::corner {name} {
    variable corners
    variable corners_now
    set planned [lmap c [dict keys $corners] {expr {$c in $corners_now ? [continue] : $c}}]
    if {![dict exists $corners $name]} {
        ::usfx::fail ARGS "corner \"$name\" is not a corner of Usfx (accepted: [join $corners_now {, }]; planned: [join $planned {, }])"
    }
    if {$name ni $corners_now} {
        ::usfx::fail CORNER "corner $name is planned, not built yet (accepted: [join $corners_now {, }])"
    }
    return [dict get $corners $name]
}

package require usfx::util
package provide usfx::config 0.1
