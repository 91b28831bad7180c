* Usfx paper deck: {{TITLE}}
* Kahng, Muddu and Sarto's coupled lines (their Table 1), re-run on sky130: a victim line
* beside one aggressor line, or two (one on each side), each line N pi segments of the
* circuit's whole R and Cgnd, the coupling Ccoup of each aggressor spread along it; every
* line driven by the same inverter at one end and loaded by C_L at the other (the victim
* from its near end; the aggressors from the same end or the opposite one,
* usfx::paper::values writes the instances, the wires and the loads). The victim's input
* rises (its line falls) and each aggressor's input falls (its line rises): opposite
* switching, the paper's worst case. couple=1: the coupling capacitors are in place;
* couple=0: they are folded to ground, factor sf on the victim for each aggressor (sf *
* nagg * Ccoup), 1 on each aggressor.
* Units: parameters named *_ps, *_ff, *_ohm, *_v carry that unit; SPICE values are formed
* here, once: ps*1e-12 s, fF*1e-15 F. Ramps are the paper's slews, full 0-100% ramps.
.lib "{{MODELS_FILE}}" {{CORNER}}
{{INCLUDES}}
.temp {{TEMP_C}}

.param vdd_v={{VDD_V}}
.param nseg={{SEGMENTS}} nagg={{AGGRESSORS}} vin_t50_ps={{VIN_T50_PS}}
* Set by the control loop (alterparam); these are only start values.
.param r_ohm=100 cg_ff=100 cc_ff=100 cl_ff=100 victim_ramp_ps=100 aggressor_ramp_ps=100
.param offset_ps=0 couple=1 sf=1

.param r_seg={r_ohm/nseg}
.param cg_seg={cg_ff/nseg*1e-15}
.param cc_seg={cc_ff/nseg*1e-15}
.param cgv_seg={cg_seg + (1-couple)*sf*nagg*cc_seg}
.param cga_seg={cg_seg + (1-couple)*cc_seg}
.param ccx_seg={couple*cc_seg}
.param cl={cl_ff*1e-15}
* The earlier input's 50% time is vin_t50_ps: an aggressor ahead of the victim
* (offset < 0) moves both inputs later by -offset, so every ramp starts after 0.
.param tshift={max(0, -offset_ps)}
.param tv0={(vin_t50_ps + tshift - 0.5*victim_ramp_ps)*1e-12}
.param tvr={victim_ramp_ps*1e-12}
.param ta0={(vin_t50_ps + tshift + offset_ps - 0.5*aggressor_ramp_ps)*1e-12}
.param tar={aggressor_ramp_ps*1e-12}

Vdd vdd 0 {vdd_v}
Vvin vin 0 PWL(0 0 {tv0} 0 {tv0+tvr} {vdd_v})
Vain ain 0 PWL(0 {vdd_v} {ta0} {vdd_v} {ta0+tar} 0)

{{INSTANCES}}

{{WIRE}}

.control
{{CONTROL}}
.endc
.end
