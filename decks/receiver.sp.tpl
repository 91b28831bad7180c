* Usfx receiver deck: {{TITLE}}
* The receiver latch alone (usfx::receiver), transparent: SLEEP_B tied to VDD, Q follows D.
* D is driven by one piecewise-linear source whose breakpoints are deck parameters, set
* per point by the control loop: it starts at d_v0 volts and passes through (d_tJ ps,
* d_vJ V), J = 1..4. A DC point holds one level (every breakpoint at it); a glitch point
* leaves the quiet rail and comes back (usfx::receiver::pulse). Q carries no load.
* Supplies: VPWR, VPB at vdd_v; VGND, VNB at 0.
* Units: d_tJ are ps, d_vJ volts; SPICE values are formed here, once: ps*1e-12 s.
.lib "{{MODELS_FILE}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}

.param vdd_v={{VDD_V}}
* Set by the control loop (alterparam); these are only start values that make a valid PWL.
* pt numbers the point, so that every result names its own point; the circuit ignores it.
{{PARAMS}}

Vvdd vdd 0 {vdd_v}

{{SOURCE}}

{{INSTANCE}}

.control
{{CONTROL}}
.endc
.end
