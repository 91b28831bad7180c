# config.tcl -- the embedded default job and the figures the code holds itself to.
#
# Nothing here is read from ../shared at run time. tests/spec.test proves that the values
# below agree with ../shared/spec/usfx.spec.

namespace eval ::usfx::config {
    # Corners: device models section, RC corner, Liberty PVT name, supply, temperature.
    variable corners {
        tt {models tt rc nom pvt tt_025C_1v80 vdd_v 1.80 temp_c 25}
        ss {models ss rc max pvt ss_100C_1v60 vdd_v 1.60 temp_c 100}
        ff {models ff rc min pvt ff_n40C_1v95 vdd_v 1.95 temp_c -40}
    }
    variable corners_now  {tt}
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

    # The default job: one macro pin net, driver -> coupled met2 -> receiver, beside one
    # aggressor driven from the same side.
    variable job {
        kit sky130A
        corner tt
        victim_driver lpflow_isobufsrc_1
        aggressor_driver lpflow_isobufsrc_8
        receiver lpflow_inputisolatch_1
        inverter lpflow_clkinvkapwr_1
        buffer lpflow_clkbufkapwr_4
        layer met2
        under poly
        segments 10
        tstep_ps 10
        settle_base_ps 1000
        settle_ps_per_ff 40
        vin_t50_ps 1000
        lengths_um {100 160}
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
    }
}

# usfx::config::corner --
#   Purpose: one corner's settings. Result: dict models rc pvt vdd_v temp_c.
#   Errors: {USFX ARGS} for a corner Usfx does not know; {USFX CORNER} for one not built yet.
proc ::usfx::config::corner {name} {
    variable corners
    variable corners_now
    if {![dict exists $corners $name]} {
        ::usfx::fail ARGS "corner \"$name\" is not one of [join [dict keys $corners] {, }]"
    }
    if {$name ni $corners_now} {
        ::usfx::fail CORNER "corner $name is planned, not built yet (now: [join $corners_now {, }])"
    }
    return [dict get $corners $name]
}

package require usfx::util
package provide usfx::config 0.1
