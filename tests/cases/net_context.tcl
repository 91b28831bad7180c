# net_context.tcl -- a study context built from small fake inputs, for spice-deck.test and
# study-study.test. No kit is read: the models file and the cell netlists are names only, the
# per-unit wire values are round numbers (Cc/Cg = 2.5, so -Cg/Cc = -0.4 and the folded
# wire's floor is -0.38), the thresholds are the kit header's 20/50/80 %.
package require usfx::config
package require usfx::study

# The three cells of the default job, with the kit's port orders.
set ::net_cells {
    lpflow_isobufsrc_1 {netlist cells/isobufsrc_1.spice
        subckt sky130_fd_sc_hd__lpflow_isobufsrc_1 ports {A SLEEP VGND VNB VPB VPWR X}}
    lpflow_isobufsrc_8 {netlist cells/isobufsrc_8.spice
        subckt sky130_fd_sc_hd__lpflow_isobufsrc_8 ports {A SLEEP VGND VNB VPB VPWR X}}
    lpflow_inputisolatch_1 {netlist cells/inputisolatch_1.spice
        subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 ports {D SLEEP_B VGND VNB VPB VPWR Q}}
}
set ::net_thresholds {delay_pct_rise 50.0 delay_pct_fall 50.0 slew_lower_pct_rise 20.0
    slew_lower_pct_fall 20.0 slew_upper_pct_rise 80.0 slew_upper_pct_fall 80.0 slew_derate 1.0}
# The base topology's values (usfx::wire::topology: one aggressor, driven from the
# victim's side): the aggressor's ground capacitance is the victim's, Cc one neighbour's.
set ::net_perunit {r_ohm_per_um 0.9 cg_ff_per_um 0.04 cc_ff_per_um 0.1 cga_ff_per_um 0.04
    cc_one_ff_per_um 0.1 aggressors 1 end near topology one_near}

# net_context --
#   Purpose: usfx::study::context of the isobufsrc_1 victim on the fake inputs above.
#   Arguments: job (default: the embedded default job, usfx::config::job), perunit
#              (default: above).
#   Result: the context dict (the victim settles at 40 ps per fF).
proc ::net_context {{job ""} {perunit ""}} {
    if {$job eq ""} { set job [usfx::config::job] }
    if {$perunit eq ""} { set perunit $::net_perunit }
    return [usfx::study::context -kit {models_file models/sky130.lib.spice} -job $job \
        -driver lpflow_isobufsrc_1 -thresholds $::net_thresholds \
        -perunit $perunit -cells $::net_cells -settle_ps_per_ff 40]
}
