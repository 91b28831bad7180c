* Usfx cell deck: {{TITLE}}
* One cell under test. Every input pin has its own PWL source; a pin either ramps
* (r_PIN=1: from in_from to in_to) or is held at its side value (r_PIN=0: s_PIN volts).
* The ramp starts at t0_ps; its full length is slew_ps / derate / ((upper-lower)/100),
* with the rise or fall slew thresholds of the kit's Liberty header, so that its
* 20-80% (upper-lower) time is the Liberty input transition slew_ps.
* The current into each input pin is written as the voltage of node cur_PIN (1 V = 1 A),
* by a B source reading the current of the pin's source (a 0-ohm drive).
* Every output carries load_ff. Supplies: VPWR, VPB, KAPWR at vdd_v; VGND, VNB at 0.
* Units: parameters named *_ps, *_ff, *_v carry that unit; SPICE values are formed
* here, once: ps*1e-12 s, fF*1e-15 F.
.lib "{{MODELS_FILE}}" {{CORNER}}
.include "{{NETLIST}}"
.temp {{TEMP_C}}

.param vdd_v={{VDD_V}}
.param full_rise={{FULL_RISE}} full_fall={{FULL_FALL}} t0_ps={{T0_PS}}
* Swept by the control loop (alterparam); these are only start values.
* pt numbers the point, so that every result names its own point; the circuit ignores it.
.param pt=0 slew_ps=100 load_ff=1 in_from=0 in_to=0
{{PIN_PARAMS}}
.param t0={t0_ps*1e-12}
.param tr={slew_ps*1e-12*(in_to > in_from ? full_rise : full_fall)}

Vvdd vdd 0 {vdd_v}

{{SOURCES}}

{{INSTANCE}}

{{LOADS}}

.control
{{CONTROL}}
.endc
.end
