* Usfx latch deck: {{TITLE}}
* One latch under test (usfx::seqchar). Its enable and data pins are each driven by a
* piecewise-linear source whose breakpoints are deck parameters, set per point by the
* control loop: source ROLE (en = the enable pin, dat = the data pin) starts at ROLE_v0
* volts and passes through (ROLE_tJ ps, ROLE_vJ V), J = 1, 2, ... The breakpoints come
* from usfx::seqchar::pwl: every edge's 20-80% time (the slew thresholds of the kit's
* Liberty header) is its Liberty transition; breakpoints a point does not use keep the
* last level and lie past the end of the run.
* The output carries load_ff. Supplies: VPWR, VPB, KAPWR at vdd_v; VGND, VNB at 0.
* Units: parameters named *_ff, *_v carry that unit, ROLE_tJ are ps, ROLE_vJ volts; SPICE
* values are formed here, once: ps*1e-12 s, fF*1e-15 F.
.lib "{{MODELS_FILE}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}

.param vdd_v={{VDD_V}}
* Set by the control loop (alterparam); these are only start values that make valid PWLs.
* pt numbers the point, so that every result names its own point; the circuit ignores it.
.param pt=0 load_ff=1
{{PARAMS}}

Vvdd vdd 0 {vdd_v}

{{SOURCES}}

{{INSTANCE}}

{{LOADS}}

.control
{{CONTROL}}
.endc
.end
