* Usfx net deck: {{TITLE}}
* A victim pin net (driver -> coupled pi-segment met2 wire -> receiver) beside one
* aggressor wire, or two (one on each side), each driven from the victim's side or from the
* far end (usfx::study::context writes the instances and the wires). couple=1: the coupling
* capacitors are in place; couple=0: they are folded to ground, factor sf on the victim (on
* each aggressor's coupling: sf * nagg * Cc), 1 on each aggressor. The victim's ground
* capacitance counts the edges that face no aggressor, each aggressor's its free edge.
* Units: parameters named *_ps, *_ff, *_um, *_v carry that unit; SPICE values are formed
* here, once: ps*1e-12 s, fF*1e-15 F.
.lib "{{MODELS_FILE}}" {{CORNER}}
{{INCLUDES}}
.temp {{TEMP_C}}

.param vdd_v={{VDD_V}}
.param nseg={{SEGMENTS}}
.param r_ohm_per_um={{R_OHM_PER_UM}} cg_ff_per_um={{CG_FF_PER_UM}} cga_ff_per_um={{CGA_FF_PER_UM}}
.param cc_ff_per_um={{CC_FF_PER_UM}} nagg={{AGGRESSORS}}
.param slew_full={{SLEW_FULL_FACTOR}} vin_t50_ps={{VIN_T50_PS}}
* Swept by the control loop (alterparam); these are only start values.
.param length_um=100 victim_slew_ps=100 aggressor_slew_ps=100 offset_ps=0
.param vin_from=0 vin_to=0 ain_from=0 ain_to=0 couple=1 sf=1

.param r_seg={r_ohm_per_um*length_um/nseg}
.param cg_seg={cg_ff_per_um*length_um/nseg*1e-15}
.param cc_seg={cc_ff_per_um*length_um/nseg*1e-15}
.param cgv_seg={cg_seg + (1-couple)*sf*nagg*cc_seg}
.param cga_seg={cga_ff_per_um*length_um/nseg*1e-15 + (1-couple)*cc_seg}
.param ccx_seg={couple*cc_seg}
* The earlier input's 50% time is vin_t50_ps: an aggressor ahead of the victim
* (offset < 0) moves both inputs later by -offset, so every ramp starts after 0.
.param tshift={max(0, -offset_ps)}
.param tv0={(vin_t50_ps + tshift - 0.5*slew_full*victim_slew_ps)*1e-12}
.param tvr={slew_full*victim_slew_ps*1e-12}
.param ta0={(vin_t50_ps + tshift + offset_ps - 0.5*slew_full*aggressor_slew_ps)*1e-12}
.param tar={slew_full*aggressor_slew_ps*1e-12}

Vdd vdd 0 {vdd_v}
Vvin vin 0 PWL(0 {vin_from} {tv0} {vin_from} {tv0+tvr} {vin_to})
Vain ain 0 PWL(0 {ain_from} {ta0} {ain_from} {ta0+tar} {ain_to})

{{INSTANCES}}

{{WIRE}}

.control
{{CONTROL}}
.endc
.end
